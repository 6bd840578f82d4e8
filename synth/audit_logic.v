// ---------------------------------------------------------------------------
// audit_logic.v    operand select, parity and compare
// ---------------------------------------------------------------------------

module audit_logic (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       select,
    input  wire       enable,
    output wire [3:0] result,
    output wire       parity,
    output wire       equal
);

    wire [3:0] chosen;

    // operand select
    assign chosen = select ? b : a;

    // inverted result, forced low when disabled
    assign result = enable ? ~chosen : 4'b0000;

    // parity and compare
    assign parity = ^chosen;
    assign equal  = (a == b) & enable;

endmodule
