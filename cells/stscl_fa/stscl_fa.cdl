* ----------------------------------------------------------------------------
* stscl_fa.cdl                     clocked STSCL full adder
* ----------------------------------------------------------------------------
.SUBCKT stscl_fa A A_N B B_N CI CI_N S S_N CO CO_N VBP VBPL VBN VBN0 CK CKB VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I S:O S_N:O CO:O CO_N:O VBP:I VBPL:I VBN:I VBN0:I CK:I CKB:I VDD:B VSS:B

* -------------------------------------------------------------------- sum ---

* sum tail and clock switch
MST   STL   VBN   VSS   VSS   sg13_lv_nmos m=1 w=1u   l=2u   ng=1
MSK   ST    CK    STL   VSS   sg13_lv_nmos m=1 w=150n l=130n ng=1

* sum tree, CI level
MSC1  SC1   CI    ST    VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1
MSC0  SC0   CI_N  ST    VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1

* sum tree, B level
MSB11 SE    B     SC1   VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1
MSB10 SO    B_N   SC1   VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1
MSB01 SO    B     SC0   VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1
MSB00 SE    B_N   SC0   VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1

* sum tree, A level
MSAE1 SIN   A     SE    VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1
MSAE0 SI    A_N   SE    VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1
MSAO1 SI    A     SO    VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1
MSAO0 SIN   A_N   SO    VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1

* sum output switches
* They cut the tree from S and S_N in hold. Without them the floating tree
* nodes share charge with the held outputs when the inputs change, and at
* ss the keeper loses the state.
MSO   S     CK    SI    VSS   sg13_lv_nmos m=1 w=150n l=130n ng=1
MSON  S_N   CK    SIN   VSS   sg13_lv_nmos m=1 w=150n l=130n ng=1

* sum loads and supply switches
* The switches sit in the VDD well. In an output well, the source at VDD
* would forward-bias the well by the swing and feed the low output in hold.
MSL   S     VBP   SP    S     sg13_lv_pmos m=1 w=300n l=700n ng=1
MSLN  S_N   VBP   SPN   S_N   sg13_lv_pmos m=1 w=300n l=700n ng=1
MSH   SP    CKB   VDD   VDD   sg13_lv_pmos m=1 w=150n l=130n ng=1
MSHN  SPN   CKB   VDD   VDD   sg13_lv_pmos m=1 w=150n l=130n ng=1

* sum keeper
XKS   S     S_N   VBP   VBPL  VBN   VBN0  CK    CKB   VDD   VSS   stscl_keep

* ------------------------------------------------------------------ carry ---

* carry tail and clock switch
MCT   CTL   VBN   VSS   VSS   sg13_lv_nmos m=1 w=1u   l=2u   ng=1
MCK   CT    CK    CTL   VSS   sg13_lv_nmos m=1 w=150n l=130n ng=1

* carry tree, A level
MCA1  CA1   A     CT    VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1
MCA0  CA0   A_N   CT    VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1

* carry tree, B level
MCB11 CIN   B     CA1   VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1
MCB10 CX    B_N   CA1   VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1
MCB01 CX    B     CA0   VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1
MCB00 CIP   B_N   CA0   VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1

* carry tree, CI level
MCC1  CIN   CI    CX    VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1
MCC0  CIP   CI_N  CX    VSS   sg13_lv_nmos m=1 w=500n l=130n ng=1

* carry output switches
MCO   CO    CK    CIP   VSS   sg13_lv_nmos m=1 w=150n l=130n ng=1
MCON  CO_N  CK    CIN   VSS   sg13_lv_nmos m=1 w=150n l=130n ng=1

* carry loads and supply switches
MCL   CO    VBP   CP    CO    sg13_lv_pmos m=1 w=300n l=700n ng=1
MCLN  CO_N  VBP   CPN   CO_N  sg13_lv_pmos m=1 w=300n l=700n ng=1
MCH   CP    CKB   VDD   VDD   sg13_lv_pmos m=1 w=150n l=130n ng=1
MCHN  CPN   CKB   VDD   VDD   sg13_lv_pmos m=1 w=150n l=130n ng=1

* carry keeper
XKC   CO    CO_N  VBP   VBPL  VBN   VBN0  CK    CKB   VDD   VSS   stscl_keep
.ENDS
