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
.param half   = {20u*10n/iss}
.param edge   = {half/1000}
.param tmax   = {half/4000}
.param tstop  = {5*half}
.csparam half  = {half}
.csparam tmax  = {tmax}
.csparam tstop = {tstop}
vvdd    vdd    0      {vdd}
vvddut  vdddut 0      {vdd}
vvss    vss    0      0
vck     ck     0      0
vckb    ckb    0      0
iref    vdd    iref   {iss}
vswref  vswref 0      {vdd-0.3}
xbias   iref vswref vbp vbpl vbn vbn0 ck ckb vdd vss stscl_bias
va      a      0      pulse({vdd-0.3} {vdd} {half} {edge} {edge} {half-edge} {2*half})
van     a_n    0      pulse({vdd} {vdd-0.3} {half} {edge} {edge} {half-edge} {2*half})
xdrv    a a_n d d_n vbp vbpl vbn vbn0 ck ckb vdd    vss stscl_buf
xdut    d d_n y y_n vbp vbpl vbn vbn0 ck ckb vdddut vss stscl_buf
xload   y y_n z z_n vbp vbpl vbn vbn0 ck ckb vdd    vss stscl_buf
xn      nd ng ns vdd vss stscl_nfit
vnd     nd     0      {vdd/2}
vng     ng     0      0
vns     ns     0      0
.option abstol=1e-15
.csparam sweep_end={vdd}
.control
set wr_singlescale
set wr_vecnames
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
dc vng 0 $&sweep_end 5m
let id = -i(vnd)
wrdata nfit_sweep.txt id
.endc
.param vdd=1.2
.param iss=10n
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
