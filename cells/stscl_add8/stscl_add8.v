// ----------------------------------------------------------------------------
// stscl_add8.v                     8-bit two-phase pipelined adder, latch model
// ----------------------------------------------------------------------------
module stscl_add8 (
    input  A0,
    input  A_N0,
    input  B0,
    input  B_N0,
    output Z0,
    input  A1,
    input  A_N1,
    input  B1,
    input  B_N1,
    output Z1,
    input  A2,
    input  A_N2,
    input  B2,
    input  B_N2,
    output Z2,
    input  A3,
    input  A_N3,
    input  B3,
    input  B_N3,
    output Z3,
    input  A4,
    input  A_N4,
    input  B4,
    input  B_N4,
    output Z4,
    input  A5,
    input  A_N5,
    input  B5,
    input  B_N5,
    output Z5,
    input  A6,
    input  A_N6,
    input  B6,
    input  B_N6,
    output Z6,
    input  A7,
    input  A_N7,
    input  B7,
    input  B_N7,
    output Z7,
    input  CI,
    input  CI_N,
    output CO,
    output CO_N,
    input  CK,
    input  CKB,
    input  IREF,
    input  VSWREF,
    inout  VDD,
    inout  VSS
);
    reg [7:0] sum;
    reg [7:0] held;
    reg [8:1] carry;
    wire [7:0] a = {A7, A6, A5, A4, A3, A2, A1, A0};
    wire [7:0] b = {B7, B6, B5, B4, B3, B2, B1, B0};
    wire [8:0] carry_in = {carry, CI};

    // bit i is transparent while its own clock is high: CK for even i, CKB for odd i
    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : bit_latch
            wire open = (i % 2 == 0) ? CK : CKB;
            always @*
                if (open) begin
                    sum[i]     = a[i] ^ b[i] ^ carry_in[i];
                    carry[i+1] = (a[i] & b[i]) | (carry_in[i] & (a[i] ^ b[i]));
                end

            // Z passes the adder, the sum buffer and the converter, so at the
            // least data period it settles only in the hold phase. It is
            // unknown while the bit evaluates and takes the sum at the fall of
            // the bit's clock. The update is nonblocking, so a register on the
            // bit's own clock samples the held sum before the unknown.
            always @(open)
                held[i] <= open ? 1'bx : sum[i];
        end
    endgenerate

    assign {Z7, Z6, Z5, Z4, Z3, Z2, Z1, Z0} = held;
    assign CO   = carry[8];
    assign CO_N = ~carry[8];
endmodule
