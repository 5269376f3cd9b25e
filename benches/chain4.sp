chain4: carry chain of four clocked full adders at a data period of 3*td
* ----------------------------------------------------------------------------
* chain4.sp                        four-adder carry chain, equalised or not
* ----------------------------------------------------------------------------

* td_wave.txt columns: time, ci, ci_n, co, co_n of the adder held in
* evaluation
* chain_wave.txt columns: time, ck, ckb, ci0, ci0_n, then co, co_n of
* stages 0 to 3 of the equalised chain, s, s_n of its stages 0 to 3, the
* equaliser pulse of its stage 1, then co, co_n and s, s_n of stages 0 to 3
* of the chain without equalisers
* nfit_sweep.txt columns: gate voltage, drain current of the slope device

* The bench runs in two steps, because ngspice fixes a source's period when
* it reads the deck. The first transient measures td on an adder held in
* evaluation and loaded by a second one; the clock and carry sources of the
* chains are then set to a data period of 3*td and the chains run. The
* half-period of the first step is about eight carry delays of the extracted
* adder, so each edge starts from a settled swing.
.param iss     = 10n
.param vsw     = 0.30
.param vswkeep = 0.30
.param weq     = 0.6u
.param leq     = 2u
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

* ---------------------------------------------------------- chains, step two ---

* Held still during the first step and set by the control block before the
* second.
vck     ck      0       pulse(0 0 0 1n 1n 1u 2u)
vckb    ckb     0       pulse({vdd} {vdd} 0 1n 1n 1u 2u)
vci     ci0     0       pulse({lo} {lo} 0 1n 1n 1u 2u)
vcin    ci0_n   0       pulse({vdd} {vdd} 0 1n 1n 1u 2u)

* One adder with its equaliser: the pulse net EQN is low from the rise of
* CKE until the slow inverter has switched, and one pmos joins each output
* pair while it is low.
.subckt fa_eq A A_N B B_N CI CI_N S S_N CO CO_N VBP VBPL VBN VBN0 CKE CKH VDD VSS
xfa     A A_N B B_N CI CI_N S S_N CO CO_N VBP VBPL VBN VBN0 CKE CKH VDD VSS stscl_fa
XID     EQD     CKE     VDD     VDD     sg13_lv_pmos w=150n l={leq} ng=1 m=1
XIS     EQD     CKE     VSS     VSS     sg13_lv_nmos w=150n l={leq} ng=1 m=1
XNP1    EQN     CKE     VDD     VDD     sg13_lv_pmos w=150n l=130n  ng=1 m=1
XNP2    EQN     EQD     VDD     VDD     sg13_lv_pmos w=150n l=130n  ng=1 m=1
XNN1    EQN     CKE     EQM     VSS     sg13_lv_nmos w=150n l=130n  ng=1 m=1
XNN2    EQM     EQD     VSS     VSS     sg13_lv_nmos w=150n l=130n  ng=1 m=1
XES     S       EQN     S_N     VDD     sg13_lv_pmos w={weq} l=130n ng=1 m=1
XEC     CO      EQN     CO_N    VDD     sg13_lv_pmos w={weq} l=130n ng=1 m=1
.ends

* A and B are held at 1 and 0, so each carry follows its carry input. Stages
* 0 and 2 evaluate while CK is high, stages 1 and 3 while CKB is high. Each
* sum drives a buffer, as in the bit slice, and the last carry a fifth adder.
xe0     hi lo lo hi ci0 ci0_n es0 es0_n ec1 ec1_n vbp vbpl vbn vbn0 ck ckb vdd vss fa_eq
xe1     hi lo lo hi ec1 ec1_n es1 es1_n ec2 ec2_n vbp vbpl vbn vbn0 ckb ck vdd vss fa_eq
xe2     hi lo lo hi ec2 ec2_n es2 es2_n ec3 ec3_n vbp vbpl vbn vbn0 ck ckb vdd vss fa_eq
xe3     hi lo lo hi ec3 ec3_n es3 es3_n ec4 ec4_n vbp vbpl vbn vbn0 ckb ck vdd vss fa_eq
xeload  hi lo lo hi ec4 ec4_n ezs ezs_n ezc ezc_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_fa
xeb0    es0 es0_n eb0 eb0_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_buf
xeb1    es1 es1_n eb1 eb1_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_buf
xeb2    es2 es2_n eb2 eb2_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_buf
xeb3    es3 es3_n eb3 eb3_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_buf

xp0     hi lo lo hi ci0 ci0_n ps0 ps0_n pc1 pc1_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_fa
xp1     hi lo lo hi pc1 pc1_n ps1 ps1_n pc2 pc2_n vbp vbpl vbn vbn0 ckb ck vdd vss stscl_fa
xp2     hi lo lo hi pc2 pc2_n ps2 ps2_n pc3 pc3_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_fa
xp3     hi lo lo hi pc3 pc3_n ps3 ps3_n pc4 pc4_n vbp vbpl vbn vbn0 ckb ck vdd vss stscl_fa
xpload  hi lo lo hi pc4 pc4_n pzs pzs_n pzc pzc_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_fa
xpb0    ps0 ps0_n pb0 pb0_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_buf
xpb1    ps1 ps1_n pb1 pb1_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_buf
xpb2    ps2 ps2_n pb2 pb2_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_buf
xpb3    ps3 ps3_n pb3 pb3_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_buf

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
wrdata chain_wave.txt v(ck) v(ckb) v(ci0) v(ci0_n) v(ec1) v(ec1_n) v(ec2) v(ec2_n) v(ec3) v(ec3_n) v(ec4) v(ec4_n) v(es0) v(es0_n) v(es1) v(es1_n) v(es2) v(es2_n) v(es3) v(es3_n) v(xe1.eqn) v(pc1) v(pc1_n) v(pc2) v(pc2_n) v(pc3) v(pc3_n) v(pc4) v(pc4_n) v(ps0) v(ps0_n) v(ps1) v(ps1_n) v(ps2) v(ps2_n) v(ps3) v(ps3_n)

* slope sweep
dc vng 0 $&sweep_end 5m
let id = -i(vnd)
wrdata nfit_sweep.txt id
.endc
.end
