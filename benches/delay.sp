delay: carry and sum delay and supply current of the clocked STSCL full adder held in evaluation
* ----------------------------------------------------------------------------
* delay.sp                         carry and sum delay at ISS, 10*ISS and VDD2
* ----------------------------------------------------------------------------

* delay_wave.txt columns: time, then ci, ci_n, co, co_n of the adder under
* test in each of three setups, in this order: m (vdd, iss), l (vdd2, iss)
* and d (vdd, iss_decade), then s, s_n and the supply current ifa of the
* adder under test of the m setup
* nfit_sweep.txt columns: gate voltage, drain current of the slope device

* A run that sets no tail current takes the deck's own iss of 10 nA, so the
* d setup runs at 100 nA there. A run that sets iss overrides it, and the d
* setup then runs at ten times that current.
.param iss        = 10n
.param iss_decade = {10*iss}
.param vdd2       = 0.8

* In each setup CI rises at start, falls one half-period later and rises
* again after another, with A high and B low, so CO follows CI and S
* follows CI inverted. The half-period is about 30 carry delays of the
* extracted adder at iss, so each output settles fully, and the d setup
* runs ten times faster. Every time scales with 10n/iss, and the step
* limit is about a sixteenth of the carry delay of the d setup.
.param half   = {15u*10n/iss}
.param halfd  = {half/10}
.param start  = {half/4}
.param startd = {halfd/4}
.param edge   = {half/1000}
.param tmax   = {half/4000}
.param tstop  = {start + 3*half}
.csparam tmax  = {tmax}
.csparam tstop = {tstop}

* ----------------------------------------------------------- m: vdd, iss ---

vvddm   vddm   0      {vdd}
vvddfa  vddfa  0      {vdd}
vckm    ckm    0      {vdd}
irefm   vddm   irefm  {iss}
vswm    vswm   0      {vdd-0.3}
xbiasm  irefm vswm vbpm vbplm vbnm vbn0m ckm 0 vddm 0 stscl_bias

vpm     pm     0      pwl(0 {vdd-0.3} {start} {vdd-0.3} {start+edge} {vdd} {start+half} {vdd} {start+half+edge} {vdd-0.3} {start+2*half} {vdd-0.3} {start+2*half+edge} {vdd})
vpnm    pnm    0      pwl(0 {vdd} {start} {vdd} {start+edge} {vdd-0.3} {start+half} {vdd-0.3} {start+half+edge} {vdd} {start+2*half} {vdd} {start+2*half+edge} {vdd-0.3})
vhm     hm     0      {vdd}
vlm     lm     0      {vdd-0.3}

* driver, adder under test on its own supply, next bit as load, and the
* sum buffer of the bit slice on S
xdrvm   pm pnm cim cinm vbpm vbplm vbnm vbn0m ckm 0 vddm 0 stscl_buf
xdutm   hm lm lm hm cim cinm sm snm com conm vbpm vbplm vbnm vbn0m ckm 0 vddfa 0 stscl_fa
xloadm  hm lm lm hm com conm zsm zsnm zcm zcnm vbpm vbplm vbnm vbn0m ckm 0 vddm 0 stscl_fa
xsumm   sm snm ysm ysnm vbpm vbplm vbnm vbn0m ckm 0 vddm 0 stscl_buf

* ---------------------------------------------------------- l: vdd2, iss ---

vvddl   vddl   0      {vdd2}
vckl    ckl    0      {vdd2}
irefl   vddl   irefl  {iss}
vswl    vswl   0      {vdd2-0.3}
xbiasl  irefl vswl vbpl vbpll vbnl vbn0l ckl 0 vddl 0 stscl_bias

vpl     pl     0      pwl(0 {vdd2-0.3} {start} {vdd2-0.3} {start+edge} {vdd2} {start+half} {vdd2} {start+half+edge} {vdd2-0.3} {start+2*half} {vdd2-0.3} {start+2*half+edge} {vdd2})
vpnl    pnl    0      pwl(0 {vdd2} {start} {vdd2} {start+edge} {vdd2-0.3} {start+half} {vdd2-0.3} {start+half+edge} {vdd2} {start+2*half} {vdd2} {start+2*half+edge} {vdd2-0.3})
vhl     hl     0      {vdd2}
vll     ll     0      {vdd2-0.3}

xdrvl   pl pnl cil cinl vbpl vbpll vbnl vbn0l ckl 0 vddl 0 stscl_buf
xdutl   hl ll ll hl cil cinl sl snl col conl vbpl vbpll vbnl vbn0l ckl 0 vddl 0 stscl_fa
xloadl  hl ll ll hl col conl zsl zsnl zcl zcnl vbpl vbpll vbnl vbn0l ckl 0 vddl 0 stscl_fa

* ---------------------------------------------------- d: vdd, iss_decade ---

vvddd   vddd   0      {vdd}
vckd    ckd    0      {vdd}
irefd   vddd   irefd  {iss_decade}
vswd    vswd   0      {vdd-0.3}
xbiasd  irefd vswd vbpd vbpld vbnd vbn0d ckd 0 vddd 0 stscl_bias

vpd     pd     0      pwl(0 {vdd-0.3} {startd} {vdd-0.3} {startd+edge} {vdd} {startd+halfd} {vdd} {startd+halfd+edge} {vdd-0.3} {startd+2*halfd} {vdd-0.3} {startd+2*halfd+edge} {vdd})
vpnd    pnd    0      pwl(0 {vdd} {startd} {vdd} {startd+edge} {vdd-0.3} {startd+halfd} {vdd-0.3} {startd+halfd+edge} {vdd} {startd+2*halfd} {vdd} {startd+2*halfd+edge} {vdd-0.3})
vhd     hd     0      {vdd}
vld     ld     0      {vdd-0.3}

xdrvd   pd pnd cid cind vbpd vbpld vbnd vbn0d ckd 0 vddd 0 stscl_buf
xdutd   hd ld ld hd cid cind sd snd cod cond vbpd vbpld vbnd vbn0d ckd 0 vddd 0 stscl_fa
xloadd  hd ld ld hd cod cond zsd zsnd zcd zcnd vbpd vbpld vbnd vbn0d ckd 0 vddd 0 stscl_fa

* ---------------------------------------------------------- slope device ---

xn      nd ng ns vddm 0 stscl_nfit
vnd     nd     0      {vdd/2}
vng     ng     0      0
vns     ns     0      0
.csparam sweep_end = {vdd}

.control
set wr_singlescale
set wr_vecnames

* transient
tran $&tmax $&tstop 0 $&tmax
let ifa = -i(vvddfa)
wrdata delay_wave.txt v(cim) v(cinm) v(com) v(conm) v(cil) v(cinl) v(col) v(conl) v(cid) v(cind) v(cod) v(cond) v(sm) v(snm) ifa

* slope sweep
* The nfit sweep reaches below 1 pA, so abstol is set far below it, after
* the transient, which keeps the default.
option abstol=1e-15
dc vng 0 $&sweep_end 5m
let id = -i(vnd)
wrdata nfit_sweep.txt id
.endc
.end
