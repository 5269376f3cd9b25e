hold: held swing of the clocked STSCL full adder after 100 us of stopped clock
* ----------------------------------------------------------------------------
* hold.sp                          full adder hold in both polarities
* ----------------------------------------------------------------------------

* hold_wave.txt columns: time, ck, ckb, then s, s_n, co, co_n of xhi (held
* high, inputs 111 then 000), then s, s_n, co, co_n of xlo (held low, inputs
* 000 then 111), then the input levels up and dn, then the bias lines vbn,
* vbp and vbpl, then the supply currents ihi and ilo of xhi and xlo
* nfit_sweep.txt columns: gate voltage, drain current of the slope device

* The adder evaluates until teval, when the clock stops in hold, and the
* inputs change to the opposite state 100 ns (at 10 nA) later. The run ends
* exactly 100 us after the clock stopped, whatever the tail current, so the
* last sample is the held state. The evaluation and the edges scale with
* 10n/iss, and the step limit is a fixed fraction of the hold.
.param teval  = {1u*10n/iss}
.param tedge  = {1n*10n/iss}
.param tflip  = {teval + 100n*10n/iss}
.param tslope = {10n*10n/iss}
.param thold  = 100u
.param tstop  = {teval + thold}
.param tmax   = {thold/4000}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

* supplies and clocks
vvdd   vdd    0      {vdd}
vvddhi vddhi  0      {vdd}
vvddlo vddlo  0      {vdd}
vvss   vss    0      0
vck    ck     0      pwl(0 {vdd} {teval} {vdd} {teval+tedge} 0)
vckb   ckb    0      pwl(0 0 {teval} 0 {teval+tedge} {vdd})

* bias
iref   vdd    iref   {iss}
vswref vswref 0      {vdd-0.3}
xbias  iref vswref vbp vbpl vbn vbn0 ck ckb vdd vss stscl_bias

* input levels, swapped after the clock has stopped
vup    up     0      pwl(0 {vdd}     {tflip} {vdd}     {tflip+tslope} {vdd-0.3})
vdn    dn     0      pwl(0 {vdd-0.3} {tflip} {vdd-0.3} {tflip+tslope} {vdd})

* adders under test, one for each held polarity, each on its own supply
xhi    up dn up dn up dn shi shi_n cohi cohi_n vbp vbpl vbn vbn0 ck ckb vddhi vss stscl_fa
xlo    dn up dn up dn up slo slo_n colo colo_n vbp vbpl vbn vbn0 ck ckb vddlo vss stscl_fa

* slope device
xn     nd ng ns vdd vss stscl_nfit
vnd    nd     0      {vdd/2}
vng    ng     0      0
vns    ns     0      0

* The keeper runs on 100 pA at ISS = 10 nA and the nfit sweep reaches below
* 1 pA, so abstol is set far below both.
.option abstol=1e-15
.csparam sweep_end={vdd}

.control
set wr_singlescale
set wr_vecnames

* evaluation and hold
tran $&tmax $&tstop 0 $&tmax
let ihi = -i(vvddhi)
let ilo = -i(vvddlo)
wrdata hold_wave.txt v(ck) v(ckb) v(shi) v(shi_n) v(cohi) v(cohi_n) v(slo) v(slo_n) v(colo) v(colo_n) v(up) v(dn) v(vbn) v(vbp) v(vbpl) ihi ilo

* slope sweep
dc vng 0 $&sweep_end 5m
let id = -i(vnd)
wrdata nfit_sweep.txt id
.endc
.end
