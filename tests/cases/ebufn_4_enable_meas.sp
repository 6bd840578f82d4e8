* three-state enable check: ebufn_4 TE_B fall to Z rise, measured with meas
* ---------------------------------------------------------------------------
* ebufn_4_enable_meas.sp    hand-written enable delay deck of one ebufn_4 point
* ---------------------------------------------------------------------------
* The test fills MODELS, NETLIST, VDD, TEMP, RAMP_END, PULL, LOAD, TRIG, TARG
* and STOP. A is held high and TE_B starts high, so the DC solution has Z
* released and held at ground by the pull resistor.

.lib "MODELS" ff
.include "NETLIST"
.temp TEMP

vpwr vpwr 0 VDD
vte te_b 0 pwl(0 VDD 100p VDD RAMP_END 0)
x1 vpwr te_b 0 0 vpwr vpwr z sky130_fd_sc_hd__ebufn_4
c1 z 0 LOAD
r1 z 0 PULL

.control
set num_threads=1
tran 0.2p STOP 0 0.2p
meas tran delay trig v(te_b) val=TRIG fall=1 targ v(z) val=TARG rise=1
echo "result $&delay"
quit
.endc
.end
