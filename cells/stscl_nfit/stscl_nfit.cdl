* ----------------------------------------------------------------------------
* stscl_nfit.cdl                   differential-pair NMOS for the slope fit
* ----------------------------------------------------------------------------
.SUBCKT stscl_nfit D G S VDD VSS
*.PININFO D:B G:I S:B VDD:B VSS:B
MN D G S VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
.ENDS
