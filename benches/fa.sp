fa: output swings of the clocked STSCL full adder held in evaluation
* ----------------------------------------------------------------------------
* fa.sp                            full adder swing in all eight input states
* ----------------------------------------------------------------------------

* fa_states.txt columns: sel, a, a_n, b, b_n, ci, ci_n, s, s_n, co, co_n
* nfit_sweep.txt columns: gate voltage, drain current of the slope device

* supplies, clocks held in evaluation
vvdd   vdd    0      {vdd}
vvss   vss    0      0
vck    ck     0      {vdd}
vckb   ckb    0      0

* bias
iref   vdd    iref   {iss}
vswref vswref 0      {vdd-0.3}
xbias  iref vswref vbp vbpl vbn vbn0 ck ckb vdd vss stscl_bias

* The input state is sel = 4*A + 2*B + CI, each input high at vdd and low
* at vdd-0.3.
vsel   sel    0      0
bbita  bita   0      v = floor(v(sel)/4 + 0.001)
bbitb  bitb   0      v = floor(v(sel)/2 + 0.001) - 2*floor(v(sel)/4 + 0.001)
bbitc  bitc   0      v = v(sel) - 2*floor(v(sel)/2 + 0.001)
ba     a      0      v = {vdd-0.3} + 0.3*v(bita)
ban    a_n    0      v = {vdd} - 0.3*v(bita)
bb     b      0      v = {vdd-0.3} + 0.3*v(bitb)
bbn    b_n    0      v = {vdd} - 0.3*v(bitb)
bci    ci     0      v = {vdd-0.3} + 0.3*v(bitc)
bcin   ci_n   0      v = {vdd} - 0.3*v(bitc)

* adder under test
xfa    a a_n b b_n ci ci_n s s_n co co_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_fa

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
dc vsel 0 7 1
wrdata fa_states.txt v(a) v(a_n) v(b) v(b_n) v(ci) v(ci_n) v(s) v(s_n) v(co) v(co_n)

* slope sweep
dc vng 0 $&sweep_end 5m
let id = -i(vnd)
wrdata nfit_sweep.txt id
.endc
.end
