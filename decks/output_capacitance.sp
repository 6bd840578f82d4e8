* {{title}}
* ---------------------------------------------------------------------------
* output_capacitance.sp    charge over swing of a released three-state output
* ---------------------------------------------------------------------------

.lib "{{model_library}}" {{section}}
.include "{{netlist}}"

* supplies
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* thermometer: 1 V across 1 kohm, tc1 0.001 from 27 C
vtherm therm 0 1
rtherm therm 0 1k tc1=0.001

* enable pins at the releasing level, other inputs held per state
{{sources}}

* output driven by a ramp source
vout {{output_net}} 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)

* cell, no other load
xdut {{ports}} {{cell}}

.control
set num_threads=1
set filetype=binary
option temp={{temp}}

* one state at a time: the output rises and falls on a ramp
{{runs}}
quit
.endc
.end
