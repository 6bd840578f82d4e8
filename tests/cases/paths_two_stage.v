// ---------------------------------------------------------------------------
// paths_two_stage.v    two cells with lumped loads for a hand check
// ---------------------------------------------------------------------------

module two_stage (two_in, two_out);
    input  two_in;
    output two_out;
    wire   two_n1;

    sky130_fd_sc_hd__inv_1   two_inv  (.A(two_in), .Y(two_n1));
    sky130_fd_sc_hd__nand2_1 two_nand (.A(two_n1), .B(1'b1), .Y(two_out));
endmodule
