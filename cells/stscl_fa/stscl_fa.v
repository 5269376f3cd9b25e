// ----------------------------------------------------------------------------
// stscl_fa.v                       clocked STSCL full adder, in evaluation
// ----------------------------------------------------------------------------
module stscl_fa (
    input  A,
    input  A_N,
    input  B,
    input  B_N,
    input  CI,
    input  CI_N,
    output S,
    output S_N,
    output CO,
    output CO_N,
    input  VBP,
    input  VBPL,
    input  VBN,
    input  VBN0,
    input  CK,
    input  CKB,
    inout  VDD,
    inout  VSS
);
    assign S    = A ^ B ^ CI;
    assign S_N  = ~S;
    assign CO   = (A & B) | (CI & (A ^ B));
    assign CO_N = ~CO;
endmodule
