* ----------------------------------------------------------------------------
* stscl_add8.cdl                   8-bit two-phase pipelined ripple-carry adder
* ----------------------------------------------------------------------------
.SUBCKT stscl_add8 A0 A_N0 B0 B_N0 Z0 A1 A_N1 B1 B_N1 Z1 A2 A_N2 B2 B_N2 Z2 A3 A_N3 B3 B_N3 Z3 A4
+ A_N4 B4 B_N4 Z4 A5 A_N5 B5 B_N5 Z5 A6 A_N6 B6 B_N6 Z6 A7 A_N7 B7 B_N7 Z7 CI CI_N CO CO_N CK CKB
+ IREF VSWREF VDD VSS
*.PININFO A0:I A_N0:I B0:I B_N0:I Z0:O A1:I A_N1:I B1:I B_N1:I Z1:O A2:I A_N2:I B2:I B_N2:I Z2:O A3:I A_N3:I B3:I B_N3:I Z3:O A4:I A_N4:I B4:I B_N4:I Z4:O A5:I A_N5:I B5:I B_N5:I Z5:O A6:I A_N6:I B6:I B_N6:I Z6:O A7:I A_N7:I B7:I B_N7:I Z7:O CI:I CI_N:I CO:O CO_N:O CK:I CKB:I IREF:I VSWREF:I VDD:B VSS:B

* bias
XBIAS IREF VSWREF VBP VBPL VBN VBN0 CK CKB VDD VSS stscl_bias

* slices, bit i evaluating on CK for even i and on CKB for odd i
XS0 A0 A_N0 B0 B_N0 CI CI_N C1 C_N1 Z0 VBP VBPL VBN VBN0 CK  CKB VDD VSS fa_slice
XS1 A1 A_N1 B1 B_N1 C1 C_N1 C2 C_N2 Z1 VBP VBPL VBN VBN0 CKB CK  VDD VSS fa_slice
XS2 A2 A_N2 B2 B_N2 C2 C_N2 C3 C_N3 Z2 VBP VBPL VBN VBN0 CK  CKB VDD VSS fa_slice
XS3 A3 A_N3 B3 B_N3 C3 C_N3 C4 C_N4 Z3 VBP VBPL VBN VBN0 CKB CK  VDD VSS fa_slice
XS4 A4 A_N4 B4 B_N4 C4 C_N4 C5 C_N5 Z4 VBP VBPL VBN VBN0 CK  CKB VDD VSS fa_slice
XS5 A5 A_N5 B5 B_N5 C5 C_N5 C6 C_N6 Z5 VBP VBPL VBN VBN0 CKB CK  VDD VSS fa_slice
XS6 A6 A_N6 B6 B_N6 C6 C_N6 C7 C_N7 Z6 VBP VBPL VBN VBN0 CK  CKB VDD VSS fa_slice
XS7 A7 A_N7 B7 B_N7 C7 C_N7 CO CO_N Z7 VBP VBPL VBN VBN0 CKB CK  VDD VSS fa_slice
.ENDS
