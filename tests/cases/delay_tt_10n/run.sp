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
.param iss        = 10n
.param iss_decade = {10*iss}
.param vdd2       = 0.8
.param half   = {15u*10n/iss}
.param halfd  = {half/10}
.param start  = {half/4}
.param startd = {halfd/4}
.param edge   = {half/1000}
.param tmax   = {half/4000}
.param tstop  = {start + 3*half}
.csparam tmax  = {tmax}
.csparam tstop = {tstop}
vvddm   vddm   0      {vdd}
vckm    ckm    0      {vdd}
irefm   vddm   irefm  {iss}
vswm    vswm   0      {vdd-0.3}
xbiasm  irefm vswm vbpm vbplm vbnm vbn0m ckm 0 vddm 0 stscl_bias
vpm     pm     0      pwl(0 {vdd-0.3} {start} {vdd-0.3} {start+edge} {vdd} {start+half} {vdd} {start+half+edge} {vdd-0.3} {start+2*half} {vdd-0.3} {start+2*half+edge} {vdd})
vpnm    pnm    0      pwl(0 {vdd} {start} {vdd} {start+edge} {vdd-0.3} {start+half} {vdd-0.3} {start+half+edge} {vdd} {start+2*half} {vdd} {start+2*half+edge} {vdd-0.3})
vhm     hm     0      {vdd}
vlm     lm     0      {vdd-0.3}
xdrvm   pm pnm cim cinm vbpm vbplm vbnm vbn0m ckm 0 vddm 0 stscl_buf
xdutm   hm lm lm hm cim cinm sm snm com conm vbpm vbplm vbnm vbn0m ckm 0 vddm 0 stscl_fa
xloadm  hm lm lm hm com conm zsm zsnm zcm zcnm vbpm vbplm vbnm vbn0m ckm 0 vddm 0 stscl_fa
vvddl   vddl   0      {vdd2}
vckl    ckl    0      {vdd2}
irefl   vddl   irefl  {iss}
vswl    vswl   0      {vdd2-0.3}
xbiasl  irefl vswl vbpl vbpll vbnl vbn0l ckl 0 vddl 0 stscl_bias
vpl     pl     0      pwl(0 {vdd2-0.3} {start} {vdd2-0.3} {start+edge} {vdd2} {start+half} {vdd2} {start+half+edge} {vdd2-0.3} {start+2*half} {vdd2-0.3} {start+2*half+edge} {vdd2})
vpnl    pnl    0      pwl(0 {vdd2} {start} {vdd2} {start+edge} {vdd2-0.3} {start+half} {vdd2-0.3} {start+half+edge} {vdd2} {start+2*half} {vdd2} {start+2*half+edge} {vdd2-0.3})
vhl     hl     0      {vdd2}
vll     ll     0      {vdd2-0.3}
xdrvl   pl pnl cil cinl vbpl vbpll vbnl vbn0l ckl 0 vddl 0 stscl_buf
xdutl   hl ll ll hl cil cinl sl snl col conl vbpl vbpll vbnl vbn0l ckl 0 vddl 0 stscl_fa
xloadl  hl ll ll hl col conl zsl zsnl zcl zcnl vbpl vbpll vbnl vbn0l ckl 0 vddl 0 stscl_fa
vvddd   vddd   0      {vdd}
vckd    ckd    0      {vdd}
irefd   vddd   irefd  {iss_decade}
vswd    vswd   0      {vdd-0.3}
xbiasd  irefd vswd vbpd vbpld vbnd vbn0d ckd 0 vddd 0 stscl_bias
vpd     pd     0      pwl(0 {vdd-0.3} {startd} {vdd-0.3} {startd+edge} {vdd} {startd+halfd} {vdd} {startd+halfd+edge} {vdd-0.3} {startd+2*halfd} {vdd-0.3} {startd+2*halfd+edge} {vdd})
vpnd    pnd    0      pwl(0 {vdd} {startd} {vdd} {startd+edge} {vdd-0.3} {startd+halfd} {vdd-0.3} {startd+halfd+edge} {vdd} {startd+2*halfd} {vdd} {startd+2*halfd+edge} {vdd-0.3})
vhd     hd     0      {vdd}
vld     ld     0      {vdd-0.3}
xdrvd   pd pnd cid cind vbpd vbpld vbnd vbn0d ckd 0 vddd 0 stscl_buf
xdutd   hd ld ld hd cid cind sd snd cod cond vbpd vbpld vbnd vbn0d ckd 0 vddd 0 stscl_fa
xloadd  hd ld ld hd cod cond zsd zsnd zcd zcnd vbpd vbpld vbnd vbn0d ckd 0 vddd 0 stscl_fa
.control
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata delay_wave.txt v(cim) v(cinm) v(com) v(conm) v(cil) v(cinl) v(col) v(conl) v(cid) v(cind) v(cod) v(cond)
.endc
.param vdd=1.2
.param iss=10n
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
