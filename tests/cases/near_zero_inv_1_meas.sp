* near-zero check: inv_1 A rise to Y fall, measured with meas
* ---------------------------------------------------------------------------
* near_zero_inv_1_meas.sp    hand-written delay deck of one inv_1 entry
* ---------------------------------------------------------------------------
* The test fills MODELS, NETLIST, VDD, HALF, SHIFTED, TEMP, RAMP_END, LOAD
* and STOP. The input starts low, so the transient starts from the DC
* solution with Y high.

.lib "MODELS" ff
.include "NETLIST"

vpwr vpwr 0 VDD
va a 0 pwl(0 0 100p 0 RAMP_END VDD)
x1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
c1 y 0 LOAD

.control
set num_threads=1
option temp=TEMP
tran 0.2p STOP 0 0.2p
meas tran delay trig v(a) val=HALF rise=1 targ v(y) val=HALF fall=1
meas tran shifted trig v(a) val=SHIFTED rise=1 targ v(y) val=HALF fall=1
echo "result $&delay $&shifted"
quit
.endc
.end
