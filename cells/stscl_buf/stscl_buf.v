// ----------------------------------------------------------------------------
// stscl_buf.v                      STSCL buffer, Y = A
// ----------------------------------------------------------------------------
module stscl_buf (
    input  A,
    input  A_N,
    output Y,
    output Y_N,
    input  VBP,
    input  VBPL,
    input  VBN,
    input  VBN0,
    input  CK,
    input  CKB,
    inout  VDD,
    inout  VSS
);
    assign Y   = A;
    assign Y_N = ~A;
endmodule
