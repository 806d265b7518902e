// ---------------------------------------------------------------------------
// yosys_small.v : parity and compare for mapping tests
// ---------------------------------------------------------------------------

module yosys_small (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       enable,
    output wire       parity,
    output wire       equal,
    output wire       greater,
    output wire       enable_out
);
    wire [3:0] same = ~(a ^ b);

    assign parity     = ^a;
    assign equal      = &same & enable;
    assign greater    = (a[3] & ~b[3])
                      | (same[3] & a[2] & ~b[2])
                      | (same[3] & same[2] & a[1] & ~b[1])
                      | (same[3] & same[2] & same[1] & a[0] & ~b[0]);
    assign enable_out = enable;
endmodule
