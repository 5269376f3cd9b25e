slice: carry and Z delays, supply current and rate of the bit slice held in evaluation
* ----------------------------------------------------------------------------
* slice.sp                         bit slice delays, supply and nn sweep
* ----------------------------------------------------------------------------

* slice_wave.txt columns: time, a, a_n, co, co_n, the inner sum s, s_n and
* buffered sum y, y_n, then z and the supply current islice of the slice
* under test
* nfit_sweep.txt columns: gate voltage, drain current of the slope device

* A run that sets no tail current takes the deck's own iss of 10 nA.
.param iss    = 10n

* The Z edge at the register's D pin is under a nanosecond. Gear integration
* with trtol=1 lets the step follow it, as in the converter bench.
.option method=gear trtol=1

* A rises at start, falls one half-period later and rises again after
* another, with B high and CI low, so CO follows A and S, and with it Z,
* follows A inverted. The half-period is about seven Z delays of the
* extracted slice at iss, so every output and the supply current settle.
* Every time scales with 10n/iss, so both tail currents take the same
* number of steps. The step limit is set by the converter's edges: with
* half as many steps the charge of each Z edge was not resolved, and the
* supply current of the slice came out 2% low.
.param half   = {15u*10n/iss}
.param start  = {half/4}
.param edge   = {half/1000}
.param steps  = 16000
.param tmax   = {half/steps}
.param tstop  = {start + 3*half}
.csparam tmax  = {tmax}
.csparam tstop = {tstop}

* supplies, the slice under test on its own, clocks held in evaluation, the
* register's clock held low
vvdd    vdd    0      {vdd}
vvdds   vdds   0      {vdd}
vvss    vss    0      0
vck     ck     0      {vdd}
vckb    ckb    0      0
vclk    clk    0      0

* bias
iref    vdd    iref   {iss}
vswref  vswref 0      {vdd-0.3}
xbias   iref vswref vbp vbpl vbn vbn0 ck ckb vdd vss stscl_bias

* operand levels
vp      p      0      pulse({vdd-0.3} {vdd} {start} {edge} {edge} {half-edge} {2*half})
vpn     pn     0      pulse({vdd} {vdd-0.3} {start} {edge} {edge} {half-edge} {2*half})
vh      h      0      {vdd}
vl      l      0      {vdd-0.3}

* driver, slice under test, next bit on CO and register on Z
xdrv    p pn a a_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_buf
xdut    a a_n h l l h co co_n z vbp vbpl vbn vbn0 ck ckb vdds vss fa_slice
xload   h l l h co co_n zco zcon zz vbp vbpl vbn vbn0 ck ckb vdd vss fa_slice
xreg    q q_n clk z vdd vdd vss sg13g2_dfrbp_1

* slope device
xn      nd ng ns vdd vss stscl_nfit
vnd     nd     0      {vdd/2}
vng     ng     0      0
vns     ns     0      0
.csparam sweep_end = {vdd}

.control
set wr_singlescale
set wr_vecnames

* transient
tran $&tmax $&tstop 0 $&tmax
let islice = -i(vvdds)
wrdata slice_wave.txt v(a) v(a_n) v(co) v(co_n) v(xdut.s) v(xdut.s_n) v(xdut.y) v(xdut.y_n) v(z) islice

* slope sweep
* The nfit sweep reaches below 1 pA, so abstol is set far below it, after
* the transient, which keeps the default.
option abstol=1e-15
dc vng 0 $&sweep_end 5m
let id = -i(vnd)
wrdata nfit_sweep.txt id
.endc
.end
