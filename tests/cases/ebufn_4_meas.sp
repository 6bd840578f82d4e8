* three-state sweep check: ebufn_4 A rise to Z rise, measured with meas
* ---------------------------------------------------------------------------
* ebufn_4_meas.sp    hand-written delay deck of one ebufn_4 point
* ---------------------------------------------------------------------------
* The test fills MODELS, NETLIST, VDD, HALF, TEMP, RAMP_END, LOAD and STOP.
* TE_B is held low, so Z is driven and follows A.

.lib "MODELS" ss
.include "NETLIST"

vpwr vpwr 0 VDD
va a 0 pwl(0 0 100p 0 RAMP_END VDD)
x1 a 0 0 0 vpwr vpwr z sky130_fd_sc_hd__ebufn_4
c1 z 0 LOAD

.control
set num_threads=1
option temp=TEMP
tran 0.2p STOP 0 0.2p
meas tran delay trig v(a) val=HALF rise=1 targ v(z) val=HALF rise=1
echo "result $&delay"
quit
.endc
.end
