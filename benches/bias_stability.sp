stscl_bias stability bench
* ----------------------------------------------------------------------------
* bias_stability.sp                stscl_bias step response under slice load
* ----------------------------------------------------------------------------

.option reltol=1e-5

* ---------------------------------------------------------------- supplies ---

* The swing reference steps by 10 mV at one window, IREF by 10% at two.
.param window = {5e-12/iss}
VDD    vdd     0       {vdd}
VSW    vdd     vswref  pwl(0 0.3 {window} 0.3 {window+1n} 0.31)
IREF   vdd     iref    pwl(0 {iss} {2*window} {iss} {2*window+1n} {1.1*iss})

* ------------------------------------------------------------- bias cell ---

xbias  iref vswref vbp vbpl vbn vbn0 0 0 vdd 0 stscl_bias

* ------------------------------------------------------ eight-slice load ---

* Each line carries 32 gates (8 slices of 4) of the devices it drives,
* every gate with its own keeper, and 80 um of Metal2.
VLOAD  vdd     low     0.3
XLN    vdd     vbn     0       0     sg13_lv_nmos w=1u   l=2u   ng=1 m=32
XLP    low     vbp     vdd     low   sg13_lv_pmos w=300n l=700n ng=1 m=64
XLN0   low     vbn0    0       0     sg13_lv_nmos w=300n l=130n ng=1 m=32
XLPL   low     vbpl    vdd     low   sg13_lv_pmos w=150n l=2u   ng=1 m=64
CWN    vbn     0       8f
CWP    vbp     0       8f
CWN0   vbn0    0       8f
CWPL   vbpl    0       8f

* ------------------------------------------------------------- transient ---

.csparam window = {window}
.tran {window/2000} {3.01*window} 0 {window/2000}

.control
run

* Each line's step, its overshoot past the new level in percent of the
* step, and the time after which it stays within 10% of the step.
let index = vector(length(time))

* swing step
let t0 = window
let t1 = 2 * window
foreach line vbp vbpl
  let inside = (time gt t0) * (time le t1)
  let before = v($line)[vecmax((time le t0) * index)]
  let after  = v($line)[vecmax((time le t1) * index)]
  let top    = vecmax(inside * v($line) - (1 - inside) * 10)
  let bottom = -vecmax(-inside * v($line) - (1 - inside) * 10)
  let rise   = after - before
  let over   = (rise gt 0) * (top - after) + (rise le 0) * (after - bottom)
  let pct    = 100 * over / abs(rise)
  let band   = inside * (abs(v($line) - after) gt 0.1 * abs(rise))
  let settle = 1e6 * (vecmax(band * time) - t0)
  let mv     = 1e3 * rise
  echo "swing_{$line}_step_mv = $&mv"
  echo "swing_{$line}_overshoot_pct = $&pct"
  echo "swing_{$line}_settle_us = $&settle"
end

* reference step
let t0 = 2 * window
let t1 = 3 * window
foreach line vbp vbpl vbn vbn0
  let inside = (time gt t0) * (time le t1)
  let before = v($line)[vecmax((time le t0) * index)]
  let after  = v($line)[vecmax((time le t1) * index)]
  let top    = vecmax(inside * v($line) - (1 - inside) * 10)
  let bottom = -vecmax(-inside * v($line) - (1 - inside) * 10)
  let rise   = after - before
  let over   = (rise gt 0) * (top - after) + (rise le 0) * (after - bottom)
  let pct    = 100 * over / abs(rise)
  let band   = inside * (abs(v($line) - after) gt 0.1 * abs(rise))
  let settle = 1e6 * (vecmax(band * time) - t0)
  let mv     = 1e3 * rise
  echo "reference_{$line}_step_mv = $&mv"
  echo "reference_{$line}_overshoot_pct = $&pct"
  echo "reference_{$line}_settle_us = $&settle"
end
.endc

.end
