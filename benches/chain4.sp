chain4: carry chain of four clocked full adders at a data period of 3*td
* ----------------------------------------------------------------------------
* chain4.sp                        four-adder carry chain of equalised adders
* ----------------------------------------------------------------------------

* td_wave.txt columns: time, ci, ci_n, co, co_n of the adder held in
* evaluation
* chain_wave.txt columns: time, ck, ckb, ci0, ci0_n, then co, co_n of
* stages 0 to 3, s, s_n of stages 0 to 3 and the equaliser pulse EQN inside
* stage 1
* nfit_sweep.txt columns: gate voltage, drain current of the slope device

* The bench runs in two steps, because ngspice fixes a source's period when
* it reads the deck. The first transient measures td on an adder held in
* evaluation and loaded by a second one; the clock and carry sources of the
* chain are then set to a data period of 3*td and the chain runs. The
* half-period of the first step is about eight carry delays of the extracted
* adder, so each edge starts from a settled swing.
.param iss     = 10n
.param vsw     = 0.30
.param vswkeep = 0.30
.param tdhalf  = {6u*10n/iss}
.param tdmax   = {tdhalf/2000}
.param tdstop  = {3*tdhalf}
.param tdedge  = {tdhalf/1000}
.param lo      = {vdd-vsw}
.csparam tdmax  = {tdmax}
.csparam tdstop = {tdstop}
.csparam vddc   = {vdd}
.csparam loc    = {lo}

* ---------------------------------------------------------------- supplies ---

vvdd    vdd     0       {vdd}
vvss    vss     0       0
vhi     hi      0       {vdd}
vlo     lo      0       {lo}

* The gates take their load bias at the set point vsw and the keepers theirs
* at vswkeep, from two bias cells on one reference current each.
iref    vdd     iref    {iss}
vswref  vswref  0       {vdd-vsw}
xbias   iref vswref vbp vbplg vbn vbn0 ck ckb vdd vss stscl_bias
irefk   vdd     irefk   {iss}
vswrefk vswrefk 0       {vdd-vswkeep}
xbiask  irefk vswrefk vbpk vbpl vbnk vbn0k ck ckb vdd vss stscl_bias

* ------------------------------------------------------------ td, step one ---

vtp     tp      0       pwl(0 {lo} {tdhalf} {lo} {tdhalf+tdedge} {vdd} {2*tdhalf} {vdd} {2*tdhalf+tdedge} {lo})
vtpn    tpn     0       pwl(0 {vdd} {tdhalf} {vdd} {tdhalf+tdedge} {lo} {2*tdhalf} {lo} {2*tdhalf+tdedge} {vdd})
xtdrv   tp tpn tci tcin vbp vbpl vbn vbn0 hi vss vdd vss stscl_buf
xtdut   hi lo lo hi tci tcin ts tsn tco tcon vbp vbpl vbn vbn0 hi vss vdd vss stscl_fa
xtload  hi lo lo hi tco tcon tzs tzsn tzc tzcn vbp vbpl vbn vbn0 hi vss vdd vss stscl_fa

* ----------------------------------------------------------- chain, step two ---

* Held still during the first step and set by the control block before the
* second.
vck     ck      0       pulse(0 0 0 1n 1n 1u 2u)
vckb    ckb     0       pulse({vdd} {vdd} 0 1n 1n 1u 2u)
vci     ci0     0       pulse({lo} {lo} 0 1n 1n 1u 2u)
vcin    ci0_n   0       pulse({vdd} {vdd} 0 1n 1n 1u 2u)

* A and B are held at 1 and 0, so each carry follows its carry input. Stages
* 0 and 2 evaluate while CK is high, stages 1 and 3 while CKB is high. Each
* sum drives a buffer, as in the bit slice, and the last carry a fifth adder.
xs0     hi lo lo hi ci0 ci0_n s0 s0_n c1 c1_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_fa
xs1     hi lo lo hi c1 c1_n s1 s1_n c2 c2_n vbp vbpl vbn vbn0 ckb ck vdd vss stscl_fa
xs2     hi lo lo hi c2 c2_n s2 s2_n c3 c3_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_fa
xs3     hi lo lo hi c3 c3_n s3 s3_n c4 c4_n vbp vbpl vbn vbn0 ckb ck vdd vss stscl_fa
xload   hi lo lo hi c4 c4_n zs zs_n zc zc_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_fa
xb0     s0 s0_n b0 b0_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_buf
xb1     s1 s1_n b1 b1_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_buf
xb2     s2 s2_n b2 b2_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_buf
xb3     s3 s3_n b3 b3_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_buf

* -------------------------------------------------------------- slope device ---

xn      nd ng ns vdd vss stscl_nfit
vnd     nd      0       {vdd/2}
vng     ng      0       0
vns     ns      0       0

* The keepers run on 100 pA at ISS = 10 nA and the nfit sweep reaches below
* 1 pA, so abstol is set far below both.
.option abstol=1e-15
.csparam sweep_end={vdd}

.control
set wr_singlescale
set wr_vecnames

* step one: td of the held adder, from CI to CO, both edges
tran $&tdmax $&tdstop 0 $&tdmax
let tdin  = v(tci) - v(tcin)
let tdout = v(tco) - v(tcon)
meas tran rise_in  when tdin=0  rise=1
meas tran rise_out when tdout=0 rise=1
meas tran fall_in  when tdin=0  fall=1
meas tran fall_out when tdout=0 fall=1
let td = ((rise_out - rise_in) + (fall_out - fall_in)) / 2
let td_ns     = td * 1e9
let period_ns = 3 * td_ns
print td_ns period_ns
wrdata td_wave.txt v(tci) v(tcin) v(tco) v(tcon)

* step two: clocks at a data period of 3*td, CI0 toggling in the hold of
* stage 0, so every stage evaluates from the opposite full swing
let period = 3 * td
let half   = period / 2
let edge   = 100e-12
let width  = half - edge
let ciat   = period + half / 4
let ciw    = period - edge
let cip    = 2 * period
alter @vck[pulse]  = [ 0 $&vddc $&half $&edge $&edge $&width $&period ]
alter @vckb[pulse] = [ $&vddc 0 $&half $&edge $&edge $&width $&period ]
alter @vci[pulse]  = [ $&loc $&vddc $&ciat $&edge $&edge $&ciw $&cip ]
alter @vcin[pulse] = [ $&vddc $&loc $&ciat $&edge $&edge $&ciw $&cip ]
let tstep = period / 400
let tstop = 8 * period
tran $&tstep $&tstop 0 $&tstep
wrdata chain_wave.txt v(ck) v(ckb) v(ci0) v(ci0_n) v(c1) v(c1_n) v(c2) v(c2_n) v(c3) v(c3_n) v(c4) v(c4_n) v(s0) v(s0_n) v(s1) v(s1_n) v(s2) v(s2_n) v(s3) v(s3_n) v(xs1.eqn)

* slope sweep
dc vng 0 $&sweep_end 5m
let id = -i(vnd)
wrdata nfit_sweep.txt id
.endc
.end
