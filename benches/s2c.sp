s2c: levels, delay, Z transition, supply currents and edge energy of the converter
* ----------------------------------------------------------------------------
* s2c.sp                           converter with a register D pin on Z
* ----------------------------------------------------------------------------

* s2c_wave.txt columns: time, d, d_n, z, the converter's O, the plain
* inverter's output p, then the supply currents of the converter, the
* register and the plain inverter

* The D pin edge is under a nanosecond, against a step limit of half a
* nanosecond at 10 nA. Gear integration with trtol=1 lets the step follow
* it, where the default trapezoidal rule rang by 0.15 V on Z after each edge.
.option method=gear trtol=1

* Every time scales with 10n/iss. A half-period is at least four converter
* delays, so the supply currents settle before the next edge.
.param half   = {4u*10n/iss}
.param edge   = {half/2000}
.param steps  = 8000
.param tmax   = {half/steps}
.param tstop  = {5*half}
.csparam tmax   = {tmax}
.csparam tstop  = {tstop}
.csparam supply = {vdd}
.csparam tail   = {iss}
.csparam vmid   = {vdd/2}
.csparam vlow   = {0.2*vdd}
.csparam vhigh  = {0.8*vdd}

* supplies, converter, register and plain inverter each on their own
vvdd    vdd    0      {vdd}
vvdds   vdds   0      {vdd}
vvddr   vddr   0      {vdd}
vvddi   vddi   0      {vdd}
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

* plain minimum inverter on a copy of O
bcopy   ocopy  0      v=v(xdut.o)
xpp     p ocopy vddi vddi sg13_lv_pmos w=0.15u l=0.13u
xpn     p ocopy vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* Lone copies of the output stage's limits MLP and MLN, drains at half the
* supply, take their gates from a second bias cell, so that their gate
* capacitance stays off the lines of the converter.
irefl   vdd    irefl  {iss}
xbiasl  irefl vswref vbpc vbplc vbnc vbn0c ck ckb vdd vss stscl_bias
vlimp   limp   0      {vdd/2}
vlimn   limn   0      {vdd/2}
xlimp   limp vbpc vdd vdd sg13_lv_pmos w=2u l=0.13u
xlimn   limn vbnc vss vss sg13_lv_nmos w=3u l=0.5u

.control
set wr_singlescale
set wr_vecnames

* limits
op
let limit_p_ratio = i(vlimp) / tail
let limit_n_ratio = -i(vlimn) / tail
print limit_p_ratio limit_n_ratio

* transient
tran $&tmax $&tstop 0 $&tmax
let din    = v(d) - v(d_n)
let is2c   = -i(vvdds)
let ireg   = -i(vvddr)
let iplain = -i(vvddi)

* second edge of each sense
meas tran in_rise   when din=0 rise=2
meas tran in_fall1  when din=0 fall=1
meas tran in_fall   when din=0 fall=2
meas tran z_rise    when v(z)=$&vmid rise=2
meas tran z_fall    when v(z)=$&vmid fall=2
meas tran slew_rise trig v(z) val=$&vlow  rise=2 targ v(z) val=$&vhigh rise=2
meas tran slew_fall trig v(z) val=$&vhigh fall=2 targ v(z) val=$&vlow  fall=2

* Each edge window ends at 90% of its half-period, where the static
* current is read.
let rise_end = in_rise + 0.9 * (in_fall - in_rise)
let fall_end = in_fall + 0.9 * (tstop - in_fall)
meas tran static_high find  is2c   at=$&rise_end
meas tran static_low  find  is2c   at=$&fall_end
meas tran plain_high  find  iplain at=$&rise_end
meas tran plain_low   find  iplain at=$&fall_end
meas tran supply_avg  avg   is2c   from=$&in_fall1 to=$&in_fall
meas tran reg_avg     avg   ireg   from=$&in_fall1 to=$&in_fall
meas tran q_rise      integ is2c   from=$&in_rise  to=$&rise_end
meas tran q_fall      integ is2c   from=$&in_fall  to=$&fall_end
meas tran qp_rise     integ iplain from=$&in_rise  to=$&rise_end
meas tran qp_fall     integ iplain from=$&in_fall  to=$&fall_end

* figures
let delay_rise_ns  = (z_rise - in_rise) * 1e9
let delay_fall_ns  = (z_fall - in_fall) * 1e9
let trans_rise_ns  = slew_rise * 1e9
let trans_fall_ns  = slew_fall * 1e9
let static_high_na = static_high * 1e9
let static_low_na  = static_low * 1e9
let supply_na      = supply_avg * 1e9
let reg_supply_na  = reg_avg * 1e9
let energy_rise_fj = (q_rise - static_high * (rise_end - in_rise)) * supply * 1e15
let energy_fall_fj = (q_fall - static_low * (fall_end - in_fall)) * supply * 1e15
let plain_rise_fj  = (qp_rise - plain_high * (rise_end - in_rise)) * supply * 1e15
let plain_fall_fj  = (qp_fall - plain_low * (fall_end - in_fall)) * supply * 1e15
print delay_rise_ns delay_fall_ns trans_rise_ns trans_fall_ns
print static_high_na static_low_na supply_na reg_supply_na
print energy_rise_fj energy_fall_fj plain_rise_fj plain_fall_fj

wrdata s2c_wave.txt v(d) v(d_n) v(z) v(xdut.o) v(p) is2c ireg iplain
.endc
.end
