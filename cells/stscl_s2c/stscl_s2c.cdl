* ----------------------------------------------------------------------------
* stscl_s2c.cdl                    STSCL to CMOS converter, Z = A
* ----------------------------------------------------------------------------
.SUBCKT stscl_s2c A A_N Z VBP VBPL VBN VBN0 CK CKB VDD VSS
*.PININFO A:I A_N:I Z:O VBP:I VBPL:I VBN:I VBN0:I CK:I CKB:I VDD:B VSS:B

* tail and input pair
* A steers the tail into XB, whose mirror pulls O low; the output stage
* inverts twice more, so Z follows A.
MT   CS   VBN  VSS  VSS  sg13_lv_nmos m=1 w=1u    l=2u    ng=1
MA   XA   A_N  CS   VSS  sg13_lv_nmos m=1 w=500n  l=130n  ng=1
MAN  XB   A    CS   VSS  sg13_lv_nmos m=1 w=500n  l=130n  ng=1

* pmos mirrors, twice the tail current into O
MPA  XA   XA   VDD  VDD  sg13_lv_pmos m=1 w=1u    l=500n  ng=1
MPB  XB   XB   VDD  VDD  sg13_lv_pmos m=1 w=1u    l=500n  ng=1
MPO  O    XA   VDD  VDD  sg13_lv_pmos m=1 w=2u    l=500n  ng=1
MPM  XN   XB   VDD  VDD  sg13_lv_pmos m=1 w=1u    l=500n  ng=1

* nmos mirror, twice the tail current out of O
MND  XN   XN   VSS  VSS  sg13_lv_nmos m=1 w=500n  l=500n  ng=1
MNO  O    XN   VSS  VSS  sg13_lv_nmos m=1 w=1u    l=500n  ng=1

* starved inverter with regenerative bypass
* MLP and MLN limit the current that starts each edge of Y. Once W has
* begun to follow, MFP or MFN bypasses the limit and Y snaps. A bypass
* stays on after its edge, but the input device in series with it is then
* off, so no static current flows.
MLP  SP   VBP  VDD  VDD  sg13_lv_pmos m=1 w=2u    l=130n  ng=1
MFP  SP   W    VDD  VDD  sg13_lv_pmos m=1 w=300n  l=130n  ng=1
MEP  Y    O    SP   VDD  sg13_lv_pmos m=1 w=300n  l=130n  ng=1
MEN  Y    O    SN   VSS  sg13_lv_nmos m=1 w=150n  l=130n  ng=1
MFN  SN   W    VSS  VSS  sg13_lv_nmos m=1 w=150n  l=130n  ng=1
MLN  SN   VBN  VSS  VSS  sg13_lv_nmos m=1 w=3u    l=500n  ng=1

* feedback inverter, lightly loaded so that the loop snaps
MWP  W    Y    VDD  VDD  sg13_lv_pmos m=1 w=300n  l=130n  ng=1
MWN  W    Y    VSS  VSS  sg13_lv_nmos m=1 w=150n  l=130n  ng=1

* output inverter
MZP  Z    W    VDD  VDD  sg13_lv_pmos m=1 w=600n  l=130n  ng=1
MZN  Z    W    VSS  VSS  sg13_lv_nmos m=1 w=300n  l=130n  ng=1
.ENDS
