* {{title}}
* ---------------------------------------------------------------------------
* capacitance.sp    input charge over swing of pins with no delay arc
* ---------------------------------------------------------------------------

.lib "{{model_library}}" {{section}}
.include "{{netlist}}"

* supplies
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* thermometer: 1 V across 1 kohm, tc1 0.001 from 27 C
vtherm therm 0 1
rtherm therm 0 1k tc1=0.001

* inputs, all low until driven
{{sources}}

* cell, unloaded
xdut {{ports}} {{cell}}

.control
set num_threads=1
set filetype=binary
option temp={{temp}}

* one pin at a time rises and falls on a ramp while the others stay low
{{runs}}
quit
.endc
.end
