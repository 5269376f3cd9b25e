* ----------------------------------------------------------------------------
* fa_slice.cdl                     one bit of the pipelined adder
* ----------------------------------------------------------------------------
.SUBCKT fa_slice A A_N B B_N CI CI_N CO CO_N Z VBP VBPL VBN VBN0 CK CKB VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I CO:O CO_N:O Z:O VBP:I VBPL:I VBN:I VBN0:I CK:I CKB:I VDD:B VSS:B

* clocked full adder
XFA   A     A_N   B     B_N   CI    CI_N  S     S_N   CO    CO_N  VBP   VBPL  VBN   VBN0  CK    CKB   VDD   VSS   stscl_fa

* buffer on the sum
XBUF  S     S_N   Y     Y_N   VBP   VBPL  VBN   VBN0  CK    CKB   VDD   VSS   stscl_buf

* converter to the register
XS2C  Y     Y_N   Z     VBP   VBPL  VBN   VBN0  CK    CKB   VDD   VSS   stscl_s2c
.ENDS
