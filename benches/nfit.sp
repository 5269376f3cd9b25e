nfit: subthreshold sweep of the differential-pair NMOS
* ----------------------------------------------------------------------------
* nfit.sp                          gate sweep for the nn fit
* ----------------------------------------------------------------------------

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* device under test
xn  d g s vdd vss stscl_nfit
vd  d 0 {vdd/2}
vg  g 0 0
vs  s 0 0

* The default abstol of 1 pA left single-point kinks of about 1% in the
* current near the low end of the fit window, so it is set far below it.
.option abstol=1e-15
.csparam sweep_end={vdd}

.control
dc vg 0 $&sweep_end 5m
let id = -i(vd)
set wr_singlescale
set wr_vecnames
wrdata nfit_sweep.txt id
.endc
.end
