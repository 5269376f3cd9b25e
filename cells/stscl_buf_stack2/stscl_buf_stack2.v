// ----------------------------------------------------------------------------
// stscl_buf_stack2.v               two buffers stacked without flipping
// ----------------------------------------------------------------------------
module stscl_buf_stack2 (
    input  A0,
    input  A_N0,
    output Y0,
    output Y_N0,
    input  A1,
    input  A_N1,
    output Y1,
    output Y_N1,
    input  VBP,
    input  VBPL,
    input  VBN,
    input  VBN0,
    input  CK,
    input  CKB,
    inout  VDD,
    inout  VSS
);
    assign Y0   = A0;
    assign Y_N0 = ~A0;
    assign Y1   = A1;
    assign Y_N1 = ~A1;
endmodule
