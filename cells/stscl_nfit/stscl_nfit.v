// ----------------------------------------------------------------------------
// stscl_nfit.v                     test NMOS, no logic function
// ----------------------------------------------------------------------------
module stscl_nfit (
    inout  D,
    input  G,
    inout  S,
    inout  VDD,
    inout  VSS
);
endmodule
