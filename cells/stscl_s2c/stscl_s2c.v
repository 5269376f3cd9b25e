// ----------------------------------------------------------------------------
// stscl_s2c.v                      STSCL to CMOS converter, Z = A
// ----------------------------------------------------------------------------
module stscl_s2c (
    input  A,
    input  A_N,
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
    assign Z = A;
endmodule
