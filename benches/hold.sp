hold: held swing of the clocked STSCL full adder after 100 us of stopped clock, unloaded and loaded
* ----------------------------------------------------------------------------
* hold.sp                          full adder hold in both polarities
* ----------------------------------------------------------------------------

* hold_wave.txt columns: time, ck, ckb, then s, s_n, co, co_n of each adder
* under test in the order xhi, xlo, xhio, xloo, xhis, xlos, then the input
* levels up and dn, then the bias lines vbn, vbp and vbpl, then the supply
* currents ihi and ilo of xhi and xlo. The adders named hi evaluate inputs
* 111 and then see 000; those named lo evaluate 000 and then see 111.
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

* adders under test with nothing on their outputs, one for each held
* polarity, each on its own supply
xhi    up dn up dn up dn shi shi_n cohi cohi_n vbp vbpl vbn vbn0 ck ckb vddhi vss stscl_fa
xlo    dn up dn up dn up slo slo_n colo colo_n vbp vbpl vbn vbn0 ck ckb vddlo vss stscl_fa

* adders under test loaded as the chain loads them: S drives A and CO drives
* CI of a load adder, whose B is held at 1. The load of xhio and xloo runs on
* the opposite phase and starts to evaluate at the hold edge; the load of xhis
* and xlos runs on the same phase and stops with it.
vbh    bh     0      {vdd}
vbl    bl     0      {vdd-0.3}
xhio   up dn up dn up dn shio shio_n cohio cohio_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_fa
xloo   dn up dn up dn up sloo sloo_n coloo coloo_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_fa
xhis   up dn up dn up dn shis shis_n cohis cohis_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_fa
xlos   dn up dn up dn up slos slos_n colos colos_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_fa
xlhio  shio shio_n bh bl cohio cohio_n lshio lshio_n lcohio lcohio_n vbp vbpl vbn vbn0 ckb ck vdd vss stscl_fa
xlloo  sloo sloo_n bh bl coloo coloo_n lsloo lsloo_n lcoloo lcoloo_n vbp vbpl vbn vbn0 ckb ck vdd vss stscl_fa
xlhis  shis shis_n bh bl cohis cohis_n lshis lshis_n lcohis lcohis_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_fa
xllos  slos slos_n bh bl colos colos_n lslos lslos_n lcolos lcolos_n vbp vbpl vbn vbn0 ck ckb vdd vss stscl_fa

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
wrdata hold_wave.txt v(ck) v(ckb) v(shi) v(shi_n) v(cohi) v(cohi_n) v(slo) v(slo_n) v(colo) v(colo_n) v(shio) v(shio_n) v(cohio) v(cohio_n) v(sloo) v(sloo_n) v(coloo) v(coloo_n) v(shis) v(shis_n) v(cohis) v(cohis_n) v(slos) v(slos_n) v(colos) v(colos_n) v(up) v(dn) v(vbn) v(vbp) v(vbpl) ihi ilo

* slope sweep
dc vng 0 $&sweep_end 5m
let id = -i(vnd)
wrdata nfit_sweep.txt id
.endc
.end
