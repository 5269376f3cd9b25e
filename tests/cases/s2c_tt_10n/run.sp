* run at tt, 1.2 V, 25 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 25
.param vdd=1.2
.param iss=10n
.include cells.spice
.option method=gear trtol=1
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
vvdd    vdd    0      {vdd}
vvdds   vdds   0      {vdd}
vvddr   vddr   0      {vdd}
vvddi   vddi   0      {vdd}
vvss    vss    0      0
vck     ck     0      0
vckb    ckb    0      {vdd}
iref    vdd    iref   {iss}
vswref  vswref 0      {vdd-0.3}
xbias   iref vswref vbp vbpl vbn vbn0 ck ckb vdd vss stscl_bias
va      a      0      pulse({vdd-0.3} {vdd} {half} {edge} {edge} {half-edge} {2*half})
van     a_n    0      pulse({vdd} {vdd-0.3} {half} {edge} {edge} {half-edge} {2*half})
xdrv    a a_n d d_n vbp vbpl vbn vbn0 ck ckb vdd  vss stscl_buf
xdut    d d_n z vbp vbpl vbn vbn0 ck ckb vdds vss stscl_s2c
xreg    q q_n ck z vddr vddr vss sg13g2_dfrbp_1
bcopy   ocopy  0      v=v(xdut.o)
xpp     p ocopy vddi vddi sg13_lv_pmos w=0.15u l=0.13u
xpn     p ocopy vss  vss  sg13_lv_nmos w=0.15u l=0.13u
irefl   vdd    irefl  {iss}
xbiasl  irefl vswref vbpc vbplc vbnc vbn0c ck ckb vdd vss stscl_bias
vlimp   limp   0      {vdd/2}
vlimn   limn   0      {vdd/2}
xlimp   limp vbpc vdd vdd sg13_lv_pmos w=1u l=0.13u
xlimn   limn vbnc vss vss sg13_lv_nmos w=3u l=0.5u
.control
set wr_singlescale
set wr_vecnames
op
let limit_p_ratio = i(vlimp) / tail
let limit_n_ratio = -i(vlimn) / tail
print limit_p_ratio limit_n_ratio
tran $&tmax $&tstop 0 $&tmax
let din    = v(d) - v(d_n)
let is2c   = -i(vvdds)
let ireg   = -i(vvddr)
let iplain = -i(vvddi)
meas tran in_rise   when din=0 rise=2
meas tran in_fall1  when din=0 fall=1
meas tran in_fall   when din=0 fall=2
meas tran z_rise    when v(z)=$&vmid rise=2
meas tran z_fall    when v(z)=$&vmid fall=2
meas tran slew_rise trig v(z) val=$&vlow  rise=2 targ v(z) val=$&vhigh rise=2
meas tran slew_fall trig v(z) val=$&vhigh fall=2 targ v(z) val=$&vlow  fall=2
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
.param vdd=1.2
.param iss=10n
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
