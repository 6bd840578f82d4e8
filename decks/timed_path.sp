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

* One transient per start edge. Each stop lies a whole number of maximum
* steps past the last corner of any source, half a step off the grid that
* ngspice settles on, because a last step of round-off length ends in
* 'timestep too small'
{{runs}}
quit
.endc
.end
