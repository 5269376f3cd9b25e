buf_timing: delay and supply current of an STSCL buffer with a fanout of one
* ----------------------------------------------------------------------------
* buf_timing.sp                    buffer delay, supply current and nn sweep
* ----------------------------------------------------------------------------

* Every time scales with 10n/iss, so both tail currents take the same number
* of steps. The half-period is about 300 stage delays, so each output settles
* fully, and the step limit is about a twelfth of one.
.param half   = {20u*10n/iss}
.param edge   = {half/1000}
.param tmax   = {half/4000}
.param tstop  = {5*half}
.csparam half  = {half}
.csparam tmax  = {tmax}
.csparam tstop = {tstop}

* supplies
vvdd    vdd    0      {vdd}
vvddut  vdddut 0      {vdd}
vvss    vss    0      0
vck     ck     0      0
vckb    ckb    0      0

* bias
iref    vdd    iref   {iss}
vswref  vswref 0      {vdd-0.3}
xbias   iref vswref vbp vbpl vbn vbn0 ck ckb vdd vss stscl_bias

* A rises at half, 3*half and falls at 2*half, 4*half.
va      a      0      pulse({vdd-0.3} {vdd} {half} {edge} {edge} {half-edge} {2*half})
van     a_n    0      pulse({vdd} {vdd-0.3} {half} {edge} {edge} {half-edge} {2*half})

* driver, buffer under test on its own supply, load
xdrv    a a_n d d_n vbp vbpl vbn vbn0 ck ckb vdd    vss stscl_buf
xdut    d d_n y y_n vbp vbpl vbn vbn0 ck ckb vdddut vss stscl_buf
xload   y y_n z z_n vbp vbpl vbn vbn0 ck ckb vdd    vss stscl_buf

* slope device
xn      nd ng ns vdd vss stscl_nfit
vnd     nd     0      {vdd/2}
vng     ng     0      0
vns     ns     0      0

* The default abstol of 1 pA left single-point kinks of about 1% in the
* current near the low end of the fit window, so it is set far below it.
.option abstol=1e-15
.csparam sweep_end={vdd}

.control
set wr_singlescale
set wr_vecnames

* transient
tran $&tmax $&tstop 0 $&tmax
let din  = v(d) - v(d_n)
let dout = v(y) - v(y_n)
let idut = -i(vvddut)
meas tran rise_in   when din=0  rise=2
meas tran rise_out  when dout=0 rise=2
meas tran fall_in   when din=0  fall=2
meas tran fall_out  when dout=0 fall=2
meas tran supply    avg  idut   from=$&half to=$&tstop
let delay_rise_ns = (rise_out - rise_in) * 1e9
let delay_fall_ns = (fall_out - fall_in) * 1e9
let delay_ns      = (delay_rise_ns + delay_fall_ns) / 2
let supply_na     = supply * 1e9
print delay_rise_ns delay_fall_ns delay_ns supply_na
wrdata timing_wave.txt v(d) v(d_n) v(y) v(y_n) idut

* slope sweep
dc vng 0 $&sweep_end 5m
let id = -i(vnd)
wrdata nfit_sweep.txt id
.endc
.end
