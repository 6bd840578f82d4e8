// ---------------------------------------------------------------------------
// timed_paths.v    structural paths through the written cells
// ---------------------------------------------------------------------------

module timed_paths (
    chain_a0_in, chain_a1, chain_a0_out,
    chain_s_in, chain_s_out,
    clk, register_d, register_a0,
    long_wire_in, long_wire_out,
    three_state_in, three_state_out
);
    input  chain_a0_in, chain_a1, chain_s_in;
    input  clk, register_d, register_a0;
    input  long_wire_in, three_state_in;
    output chain_a0_out, chain_s_out, long_wire_out, three_state_out;

    wire chain_a0_n1, chain_a0_n2, chain_a0_n3, chain_a0_n4;
    wire chain_s_n1, chain_s_n2, chain_s_n3, chain_s_n4;
    wire register_q, register_n1, register_n2;
    wire long_wire_n1, three_state_n1;

    // Chain through mux2i_1 A0; A1 is held by the testbench
    sky130_fd_sc_hd__inv_1    chain_a0_inv   (.A(chain_a0_in), .Y(chain_a0_n1));
    sky130_fd_sc_hd__nand2_1  chain_a0_nand  (.A(chain_a0_n1), .B(1'b1), .Y(chain_a0_n2));
    sky130_fd_sc_hd__mux2i_1  chain_a0_mux   (.A0(chain_a0_n2), .A1(chain_a1), .S(1'b0), .Y(chain_a0_n3));
    sky130_fd_sc_hd__clkbuf_8 chain_a0_buf   (.A(chain_a0_n3), .X(chain_a0_n4));
    sky130_fd_sc_hd__inv_1    chain_a0_load0 (.A(chain_a0_n4), .Y(chain_a0_out));
    sky130_fd_sc_hd__inv_1    chain_a0_load1 (.A(chain_a0_n4), .Y());
    sky130_fd_sc_hd__inv_1    chain_a0_load2 (.A(chain_a0_n4), .Y());
    sky130_fd_sc_hd__inv_1    chain_a0_load3 (.A(chain_a0_n4), .Y());

    // Chain through mux2i_1 S with A0 high and A1 low
    sky130_fd_sc_hd__inv_1    chain_s_inv    (.A(chain_s_in), .Y(chain_s_n1));
    sky130_fd_sc_hd__nand2_1  chain_s_nand   (.A(chain_s_n1), .B(1'b1), .Y(chain_s_n2));
    sky130_fd_sc_hd__mux2i_1  chain_s_mux    (.A0(1'b1), .A1(1'b0), .S(chain_s_n2), .Y(chain_s_n3));
    sky130_fd_sc_hd__clkbuf_8 chain_s_buf    (.A(chain_s_n3), .X(chain_s_n4));
    sky130_fd_sc_hd__inv_1    chain_s_load0  (.A(chain_s_n4), .Y(chain_s_out));
    sky130_fd_sc_hd__inv_1    chain_s_load1  (.A(chain_s_n4), .Y());
    sky130_fd_sc_hd__inv_1    chain_s_load2  (.A(chain_s_n4), .Y());
    sky130_fd_sc_hd__inv_1    chain_s_load3  (.A(chain_s_n4), .Y());

    // Register to register; the capture clock is held low, as in the D capacitance bench,
    // and the written dfxtp_1 has no setup arc, so the path ends unconstrained at D
    sky130_fd_sc_hd__dfxtp_1  register_launch  (.CLK(clk), .D(register_d), .Q(register_q));
    sky130_fd_sc_hd__inv_1    register_inv     (.A(register_q), .Y(register_n1));
    sky130_fd_sc_hd__mux2i_1  register_mux     (.A0(register_a0), .A1(register_n1), .S(1'b1), .Y(register_n2));
    sky130_fd_sc_hd__dfxtp_1  register_capture (.CLK(1'b0), .D(register_n2), .Q());

    // Long distributed wire
    sky130_fd_sc_hd__clkbuf_8 long_wire_buf  (.A(long_wire_in), .X(long_wire_n1));
    sky130_fd_sc_hd__inv_1    long_wire_load (.A(long_wire_n1), .Y(long_wire_out));

    // Three-state buffer, always enabled, into a small load
    sky130_fd_sc_hd__ebufn_4  three_state_buf  (.A(three_state_in), .TE_B(1'b0), .Z(three_state_n1));
    sky130_fd_sc_hd__inv_1    three_state_load (.A(three_state_n1), .Y(three_state_out));
endmodule
