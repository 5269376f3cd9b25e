// ----------------------------------------------------------------------------
// fa_slice.v                       one bit of the adder, in evaluation
// ----------------------------------------------------------------------------
module fa_slice (
    input  A,
    input  A_N,
    input  B,
    input  B_N,
    input  CI,
    input  CI_N,
    output CO,
    output CO_N,
    output Z,
    input  VBP,
    input  VBPL,
    input  VBN,
    input  VBN0,
    input  CK,
    input  CKB,
    inout  VDD,
    inout  VSS
);
    assign Z    = A ^ B ^ CI;
    assign CO   = (A & B) | (CI & (A ^ B));
    assign CO_N = ~CO;
endmodule
