* ----------------------------------------------------------------------------
* stscl_buf_row2.cdl             two buffers abutted side by side  
* ----------------------------------------------------------------------------
.SUBCKT stscl_buf_row2 A0 A_N0 Y0 Y_N0 A1 A_N1 Y1 Y_N1 VBP VBPL VBN VBN0 CK CKB VDD VSS
X0 A0 A_N0 Y0 Y_N0 VBP VBPL VBN VBN0 CK CKB VDD VSS stscl_buf
X1 A1 A_N1 Y1 Y_N1 VBP VBPL VBN VBN0 CK CKB VDD VSS stscl_buf
.ENDS
