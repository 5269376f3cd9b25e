buf: output swing of the STSCL buffer in both input states
* ----------------------------------------------------------------------------
* buf.sp                           buffer swing and nn sweep, one run
* ----------------------------------------------------------------------------

* supplies
vvdd   vdd    0 {vdd}
vvss   vss    0 0
vck    ck     0 0
vckb   ckb    0 0

* bias
iref   vdd    iref   {iss}
vswref vswref 0      {vdd-0.3}
xbias  iref vswref vbp vbpl vbn vbn0 ck ckb vdd vss stscl_bias

* Input levels follow sel: A low at sel 0, A high at sel 1.
vhigh  high   0      {vdd}
vlow   low    0      {vdd-0.3}
vsel   sel    0      0
ea     a      low    sel 0  0.3
ean    a_n    high   sel 0 -0.3

* buffer under test
xbuf   a a_n y y_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_buf

* slope device
xn     nd ng ns vdd vss stscl_nfit
vnd    nd     0      {vdd/2}
vng    ng     0      0
vns    ns     0      0

* The default abstol of 1 pA left single-point kinks of about 1% in the
* current near the low end of the fit window, so it is set far below it.
.option abstol=1e-15
.csparam sweep_end={vdd}

.control
set wr_singlescale
set wr_vecnames

* input states
dc vsel 0 1 1
wrdata buf_states.txt v(a) v(a_n) v(y) v(y_n) v(vbp)

* slope sweep
dc vng 0 $&sweep_end 5m
let id = -i(vnd)
wrdata nfit_sweep.txt id
.endc
.end
