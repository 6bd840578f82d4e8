* CLK to Q check: dfxtp_1 clocked twice with a long low time between the edges
* ---------------------------------------------------------------------------
* dfxtp_1_long_low.sp    hand-written CLK to Q deck of one dfxtp_1 point
* ---------------------------------------------------------------------------
* The test fills MODELS, NETLIST, VDD, HALF, TEMP, RAMP, LOAD, STEP and STOP.
* The first clock edge stores the level opposite to the one D then takes, the
* clock stays low for 20 ns, and the second edge is measured with meas.

.lib "MODELS" tt
.include "NETLIST"

vpwr vpwr 0 VDD
vclk clk 0 pulse(0 VDD 100p RAMP RAMP 1n 21n)
vd d 0 pwl(0 0 2n 0 2.05n 0)
x1 clk d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
c1 q 0 LOAD

.control
set num_threads=1
option temp=TEMP

* Q rise: D low through the first edge, high from 2 ns
alter @vd[pwl] = [ 0 0 2n 0 2.05n VDD ]
tran STEP STOP 0 STEP
meas tran rise trig v(clk) val=HALF rise=2 targ v(q) val=HALF rise=1
set up = $&rise
destroy all

* Q fall: D high through the first edge, low from 2 ns
alter @vd[pwl] = [ 0 VDD 2n VDD 2.05n 0 ]
tran STEP STOP 0 STEP
meas tran fall trig v(clk) val=HALF rise=2 targ v(q) val=HALF fall=1
echo "result $up $&fall"
quit
.endc
.end
