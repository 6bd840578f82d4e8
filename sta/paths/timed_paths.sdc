# ---------------------------------------------------------------------------
# timed_paths.sdc    clocks, start slews and path limits
# ---------------------------------------------------------------------------

# Launch clock, propagated so that the port's slew reaches the flip-flop
create_clock -name clk -period 20 [get_ports clk]
set_propagated_clock [all_clocks]

# Slew at each path start (ns)
set_input_transition 0.06 [get_ports chain_a0_in]
set_input_transition 0.15 [get_ports chain_s_in]
set_input_transition 0.10 [get_ports clk]
set_input_transition 0.08 [get_ports long_wire_in]
set_input_transition 0.04 [get_ports three_state_in]

# Combinational paths end at output ports so that their last input pin is on a timed path
set_max_delay 10 -from [get_ports chain_a0_in]    -to [get_ports chain_a0_out]
set_max_delay 10 -from [get_ports chain_s_in]     -to [get_ports chain_s_out]
set_max_delay 10 -from [get_ports long_wire_in]   -to [get_ports long_wire_out]
set_max_delay 10 -from [get_ports three_state_in] -to [get_ports three_state_out]
