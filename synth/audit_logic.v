// ---------------------------------------------------------------------------
// audit_logic.v    operand select, parity and compare, registered
// ---------------------------------------------------------------------------

module audit_logic (
    input  wire       clk,
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       select,
    input  wire       enable,
    output reg  [3:0] result,
    output reg        parity,
    output reg        equal
);

    wire [3:0] chosen;

    // operand select
    assign chosen = select ? b : a;

    // output registers: inverted result forced low when disabled, parity and compare
    always @(posedge clk) begin
        result <= enable ? ~chosen : 4'b0000;
        parity <= ^chosen;
        equal  <= (a == b) & enable;
    end

endmodule
