* stop time hole: a2111oi_2 C1 fall to Y rise at ss, -40 C, 1.76 V
* ---------------------------------------------------------------------------
* stop_time_hole.sp    one input-fall transient of the temperature first pass
* ---------------------------------------------------------------------------
* The test fills MODELS, NETLIST and STOP. A1, A2, B1 and D1 are held low,
* the slew is 0.01 ns and the load 1.66071 fF. The ramp and the maximum step
* are the six-digit values that the arc bench hands to ngspice.

.lib "MODELS" ss
.include "NETLIST"

* supplies
vpwr vpwr 0 1.76
vgnd vgnd 0 0

* stimulus
vin n_c1 0 pulse(1.76 0 5e-11 1.66667e-11 1.66667e-11 1 2)
vside_a1 n_a1 0 0
vside_a2 n_a2 0 0
vside_b1 n_b1 0 0
vside_d1 n_d1 0 0

* cell and load
xdut n_a1 n_a2 n_b1 n_c1 n_d1 vgnd vgnd vpwr vpwr n_y sky130_fd_sc_hd__a2111oi_2
cload n_y 0 1.66071e-15

.control
set num_threads=1
set filetype=binary
option temp=-40
echo point 0
save v(n_c1) v(n_y)
tran 9.0062e-13 STOP 0 9.0062e-13
write point_0 v(n_c1) v(n_y)
quit
.endc
.end
