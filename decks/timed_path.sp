* {{title}}
* ---------------------------------------------------------------------------
* timed_path.sp    whole timed paths of the structural design
* ---------------------------------------------------------------------------

.lib "{{model_library}}" {{section}}
{{includes}}

* supplies
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* thermometer: 1 V across 1 kohm, tc1 0.001 from 27 C
vtherm therm 0 1
rtherm therm 0 1k tc1=0.001

* ports
{{sources}}

* cells and wires
{{circuit}}

.control
set num_threads=1
set filetype=binary
option temp={{temp}}

* One transient per start edge. ngspice steps on a grid of the maximum step
* once the paths have settled, and a stop time on that grid can end in
* 'timestep too small', so each stop lies half a step off it
{{runs}}
quit
.endc
.end
