* {{title}}
* ---------------------------------------------------------------------------
* slew_ramp.sp    receiving cells driven by straight ramps
* ---------------------------------------------------------------------------

.lib "{{model_library}}" {{section}}
{{includes}}

* supplies
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* thermometer: 1 V across 1 kohm, tc1 0.001 from 27 C
vtherm therm 0 1
rtherm therm 0 1k tc1=0.001

* one ramp source and receiver per branch
{{branches}}

.control
set num_threads=1
set filetype=binary
option temp={{temp}}

* ramp values
{{vectors}}
let start   = {{start}}
let vnow    = {{vdd}}
let npoints = {{npoints}}

* one transient a point, each from its own DC solution
let k = 0
while k < npoints
  let hnow = steps[k]
  let stop = stops[k]
  let from = levels_from[k]
  let to   = levels_to[k]
{{ramp_alters}}
  echo point $&k
  save {{saved}}
  tran $&hnow $&stop 0 $&hnow
  write point_$&k {{saved}}
  setplot const
  destroy all
  let k = k + 1
end
quit
.endc
.end
