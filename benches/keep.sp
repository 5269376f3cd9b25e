keep: held swing and supply current of a lone STSCL keeper after 100 us in both polarities
* ----------------------------------------------------------------------------
* keep.sp                          keeper hold from a set state
* ----------------------------------------------------------------------------

* keep_wave.txt columns: time, q and q_n of xhi (set with Q high), q and q_n
* of xlo (set with Q low), then the supply currents ihi and ilo of xhi and xlo
* nfit_sweep.txt columns: gate voltage, drain current of the slope device

* The initial condition sets each keeper at the STSCL levels and releases it
* at time 0. The hold lasts 100 us whatever the tail current, and the step
* limit is a fixed fraction of it.
.param thold  = 100u
.param tmax   = {thold/4000}
.csparam thold = {thold}
.csparam tmax  = {tmax}

* supplies, clocks in hold
vvdd   vdd    0      {vdd}
vvddhi vddhi  0      {vdd}
vvddlo vddlo  0      {vdd}
vvss   vss    0      0
vck    ck     0      0
vckb   ckb    0      {vdd}

* bias
iref   vdd    iref   {iss}
vswref vswref 0      {vdd-0.3}
xbias  iref vswref vbp vbpl vbn vbn0 ck ckb vdd vss stscl_bias

* keepers under test, each on its own supply
xhi    qhi qhi_n vbp vbpl vbn vbn0 ck ckb vddhi vss stscl_keep
xlo    qlo qlo_n vbp vbpl vbn vbn0 ck ckb vddlo vss stscl_keep
.ic v(qhi)={vdd} v(qhi_n)={vdd-0.3} v(qlo)={vdd-0.3} v(qlo_n)={vdd}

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

* hold
tran $&tmax $&thold 0 $&tmax
let ihi = -i(vvddhi)
let ilo = -i(vvddlo)
wrdata keep_wave.txt v(qhi) v(qhi_n) v(qlo) v(qlo_n) ihi ilo

* slope sweep
dc vng 0 $&sweep_end 5m
let id = -i(vnd)
wrdata nfit_sweep.txt id
.endc
.end
