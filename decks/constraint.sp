* {{title}}
* ---------------------------------------------------------------------------
* constraint.sp    setup and hold bench of one flip-flop input
* ---------------------------------------------------------------------------

.lib "{{model_library}}" {{section}}
.include "{{netlist}}"

* supplies
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* thermometer: 1 V across 1 kohm, tc1 0.001 from 27 C
vtherm therm 0 1
rtherm therm 0 1k tc1=0.001

* clock, constrained pin and held side pins
vclk {{clock_net}} 0 pulse(0 {{vdd}} 0 1p 1p 1n 2n)
vdata {{data_net}} 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)
{{side_sources}}

* cell and load
xdut {{ports}} {{cell}}
cload {{output_net}} 0 {{load}}

.control
set num_threads=1
set filetype=binary
option temp={{temp}}

* one transient a probe; every vector carries one spare entry at its end
{{vectors}}
let vnow  = {{vdd}}
let start = {{start}}
let count = {{count}}

let k = 0
while k < count
{{side_alters}}
  let rise   = rises[k]
  let fall   = falls[k]
  let wnow   = windows[k]
  let hnow   = steps[k]
  let period = periods[k]
  let stop   = stops[k]
  alter @vclk[pulse] = [ 0 $&vnow $&start $&rise $&fall $&wnow $&period ]

  * Level a from the DC solution through the first clock edge, b from the
  * clock's fall, c after the probed edge
  let a  = first[k] * vnow
  let b  = second[k] * vnow
  let c  = third[k] * vnow
  let t1 = toggles[k]
  let t2 = toggled[k]
  let t3 = edges[k]
  let t4 = edged[k]
  alter @vdata[pwl] = [ 0 $&a $&t1 $&a $&t2 $&b $&t3 $&b $&t4 $&c ]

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
