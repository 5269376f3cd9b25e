s2c: levels, delay, Z transition and supply currents of the converter
* ----------------------------------------------------------------------------
* s2c.sp                           converter with a register D pin on Z
* ----------------------------------------------------------------------------

* The tool passes this kit include through unchanged, so sg13g2_dfrbp_1
* comes from the kit's own standard-cell netlist.
.include sg13g2_stdcell.spice

* Every time scales with 10n/iss. A half-period is about six converter
* delays, and the step limit is a four-thousandth of it.
.param half   = {2u*10n/iss}
.param edge   = {half/1000}
.param tmax   = {half/4000}
.param tstop  = {5*half}
.csparam half  = {half}
.csparam tmax  = {tmax}
.csparam tstop = {tstop}

* supplies, converter and register each on their own
vvdd    vdd    0      {vdd}
vvdds   vdds   0      {vdd}
vvddr   vddr   0      {vdd}
vvss    vss    0      0
vck     ck     0      0
vckb    ckb    0      {vdd}

* bias
iref    vdd    iref   {iss}
vswref  vswref 0      {vdd-0.3}
xbias   iref vswref vbp vbpl vbn vbn0 ck ckb vdd vss stscl_bias

* A rises at half, 3*half and falls at 2*half, 4*half.
va      a      0      pulse({vdd-0.3} {vdd} {half} {edge} {edge} {half-edge} {2*half})
van     a_n    0      pulse({vdd} {vdd-0.3} {half} {edge} {edge} {half-edge} {2*half})

* driver, converter, register with its clock held low and reset off
xdrv    a a_n d d_n vbp vbpl vbn vbn0 ck ckb vdd  vss stscl_buf
xdut    d d_n z vbp vbpl vbn vbn0 ck ckb vdds vss stscl_s2c
xreg    q q_n ck z vddr vddr vss sg13g2_dfrbp_1

.control
set wr_singlescale
set wr_vecnames

tran $&tmax $&tstop 0 $&tmax
let din  = v(d) - v(d_n)
let is2c = -i(vvdds)
let ireg = -i(vvddr)

* columns: time v(d) v(d_n) v(z) is2c ireg
wrdata s2c_wave.txt v(d) v(d_n) v(z) is2c ireg
.endc
.end
