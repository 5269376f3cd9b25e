* ----------------------------------------------------------------------------
* stscl_bias.cdl                   STSCL bias generator
* ----------------------------------------------------------------------------
.SUBCKT stscl_bias IREF VSWREF VBP VBPL VBN VBN0 CK CKB VDD VSS
*.PININFO IREF:I VSWREF:I VBP:O VBPL:O VBN:O VBN0:O CK:I CKB:I VDD:B VSS:B

* VBN, gate tail replica
* IREF flows through an on pair device into a gate tail, so the tail drain
* sits where it sits in a gate. A plain diode, with its drain 0.65 V lower,
* sets the gate tails 60% high at tt and 10 nA by drain-induced barrier
* lowering.
MNT  CSN   VBN    VSS   VSS   sg13_lv_nmos m=1 w=1u    l=2u    ng=1
MNP  IREF  VDD    CSN   VSS   sg13_lv_nmos m=1 w=500n  l=130n  ng=1

* level shift to VBN
MNS  VBN   CSN    IREF  VDD   sg13_lv_pmos m=1 w=500n  l=500n  ng=1
MND  VBN   VBN    VSS   VSS   sg13_lv_nmos m=1 w=1u    l=130n  ng=1

* feed-forward capacitor
* MNF keeps the VBN loop stable with capacitance on the IREF pin. It is a
* pmos because an nmos of this size leaks more gate current than MND sinks.
MNF  IREF  VBN    IREF  VDD   sg13_lv_pmos m=1 w=1u    l=4u    ng=1

* ISS copy
MCT  CSC   VBN    VSS   VSS   sg13_lv_nmos m=1 w=1u    l=2u    ng=1
MCP  PB    VDD    CSC   VSS   sg13_lv_nmos m=1 w=500n  l=130n  ng=1

* ten-to-one pmos mirror
MCD  PB    PB     VDD   VDD   sg13_lv_pmos m=1 w=5u    l=2u    ng=10
MCO  NK    PB     VDD   VDD   sg13_lv_pmos m=1 w=500n  l=2u    ng=1

* VBN0, ten keeper tails
* MKS holds NK about one swing below VDD, where a keeper tail drain sits.
MKT  NK    VBN0   VSS   VSS   sg13_lv_nmos m=1 w=3u    l=130n  ng=10
MKS  VBN0  CSC    NK    VDD   sg13_lv_pmos m=1 w=150n  l=130n  ng=1
MKD  VBN0  VBN0   VSS   VSS   sg13_lv_nmos m=1 w=300n  l=130n  ng=1

* VBP, gate half replica
MGL  REPG  VBP    VDD   REPG  sg13_lv_pmos m=1 w=300n  l=700n  ng=1
MGP  REPG  VDD    CSG   VSS   sg13_lv_nmos m=1 w=500n  l=130n  ng=1
MGT  CSG   VBN    VSS   VSS   sg13_lv_nmos m=1 w=1u    l=2u    ng=1

* VBP amplifier
MGA  OAG   REPG   TG    VSS   sg13_lv_nmos m=1 w=500n  l=500n  ng=1
MGB  VBP   VSWREF TG    VSS   sg13_lv_nmos m=1 w=500n  l=500n  ng=1
MGS  TG    VBN    VSS   VSS   sg13_lv_nmos m=1 w=500n  l=2u    ng=1
MGM  OAG   OAG    VDD   VDD   sg13_lv_pmos m=1 w=500n  l=2u    ng=1
MGO  VBP   OAG    VDD   VDD   sg13_lv_pmos m=1 w=500n  l=2u    ng=1

* VBP compensation
MGC  VDD   VBP    VDD   VDD   sg13_lv_pmos m=1 w=3.5u  l=3.5u  ng=1

* VBPL, keeper half replica
* The on keeper pair device runs in triode, so the tail drain is taken at
* REPK and the pair device is left out.
MLL  REPK  VBPL   VDD   REPK  sg13_lv_pmos m=1 w=150n  l=2u    ng=1
MLT  REPK  VBN0   VSS   VSS   sg13_lv_nmos m=1 w=300n  l=130n  ng=1

* VBPL amplifier
MLA  OAK   REPK   TK    VSS   sg13_lv_nmos m=1 w=500n  l=500n  ng=1
MLB  VBPL  VSWREF TK    VSS   sg13_lv_nmos m=1 w=500n  l=500n  ng=1
MLS  TK    VBN0   VSS   VSS   sg13_lv_nmos m=1 w=300n  l=130n  ng=1
MLM  OAK   OAK    VDD   VDD   sg13_lv_pmos m=1 w=1u    l=2u    ng=1
MLO  VBPL  OAK    VDD   VDD   sg13_lv_pmos m=1 w=1u    l=2u    ng=1

* VBPL compensation
MLC  VDD   VBPL   VDD   VDD   sg13_lv_pmos m=1 w=5u    l=5u    ng=1
.ENDS
