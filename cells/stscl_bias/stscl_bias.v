// ----------------------------------------------------------------------------
// stscl_bias.v                     bias generator, no logic function
// ----------------------------------------------------------------------------
module stscl_bias (
    input  IREF,
    input  VSWREF,
    output VBP,
    output VBPL,
    output VBN,
    output VBN0,
    input  CK,
    input  CKB,
    inout  VDD,
    inout  VSS
);
endmodule
