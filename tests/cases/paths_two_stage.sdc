# ---------------------------------------------------------------------------
# paths_two_stage.sdc    start slew and lumped loads of the hand check
# ---------------------------------------------------------------------------

set_input_transition 0.07 [get_ports two_in]
set_load 0.004 [get_nets two_n1]
set_load 0.009 [get_ports two_out]
set_max_delay 10 -from [get_ports two_in] -to [get_ports two_out]
