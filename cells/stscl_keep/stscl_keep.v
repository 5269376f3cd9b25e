// ----------------------------------------------------------------------------
// stscl_keep.v                     STSCL state keeper, no logic function
// ----------------------------------------------------------------------------
module stscl_keep (
    inout  Q,
    inout  Q_N,
    input  VBP,
    input  VBPL,
    input  VBN,
    input  VBN0,
    input  CK,
    input  CKB,
    inout  VDD,
    inout  VSS
);
endmodule
