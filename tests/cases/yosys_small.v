// ---------------------------------------------------------------------------
// yosys_small.v : parity, compare and select for mapping tests
// ---------------------------------------------------------------------------

module yosys_small (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       enable,
    input  wire       select,
    output wire       parity,
    output wire       equal,
    output wire       greater,
    output wire       enable_out,
    output wire [1:0] chosen,
    output wire       idle
);
    wire [3:0] same = ~(a ^ b);

    assign parity     = ^a;
    assign equal      = &same & enable;
    assign greater    = (a[3] & ~b[3])
                      | (same[3] & a[2] & ~b[2])
                      | (same[3] & same[2] & a[1] & ~b[1])
                      | (same[3] & same[2] & same[1] & a[0] & ~b[0]);
    assign enable_out = enable;
    assign chosen     = select ? b[1:0] : a[1:0];
    assign idle       = ~((a[0] & b[0]) | (a[1] & b[1]) | select);
endmodule
