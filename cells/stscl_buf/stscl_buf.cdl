* ----------------------------------------------------------------------------
* stscl_buf.cdl                    STSCL buffer, Y = A
* ----------------------------------------------------------------------------
.SUBCKT stscl_buf A A_N Y Y_N VBP VBPL VBN VBN0 CK CKB VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O VBP:I VBPL:I VBN:I VBN0:I CK:I CKB:I VDD:B VSS:B

* tail
MT  CS  VBN VSS VSS sg13_lv_nmos m=1 w=1u l=2u ng=1

* differential pair
MA  Y_N A   CS  VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MAN Y   A_N CS  VSS sg13_lv_nmos m=1 w=500n l=130n ng=1

* loads, each bulk tied to its own drain
MLN Y_N VBP VDD Y_N sg13_lv_pmos m=1 w=300n l=700n ng=1
MLP Y   VBP VDD Y   sg13_lv_pmos m=1 w=300n l=700n ng=1
.ENDS
