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
vclk {{clock_net}} 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0 5n 0)
vdata {{data_net}} 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)
{{side_sources}}

* breakpoints of the fine-step zone, set per probe
vzone zone 0 pulse(0 0 1 1p 1p 1p 3p 1)
rzone zone 0 1k
vtoggle toggle 0 pulse(0 0 1 1p 1p 1p 3p 1)
rtoggle toggle 0 1k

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
let count = {{count}}

let k = 0
while k < count
{{side_alters}}
  let hnow = steps[k]
  let stop = stops[k]

  * A quick first edge stores the opposite level, and the measured edge
  * follows on the table's ramp after the clock has been low for the settling
  * time
  let c0 = clock0[k]
  let c1 = clock1[k]
  let c2 = clock2[k]
  let c3 = clock3[k]
  let c4 = clock4[k]
  let c5 = clock5[k]
  alter @vclk[pwl] = [ 0 0 $&c0 0 $&c1 $&vnow $&c2 $&vnow $&c3 0 $&c4 0 $&c5 $&vnow ]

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

  * The fine step hnow holds only inside the zone, whose idle pulse source
  * sets breakpoints zone_spacing apart; outside it the step may grow to the
  * limit. Without a zone the pulse starts after the stop time
  let hmax = limits[k]
  let zfrom = zone_from[k]
  let zgap = zone_spacing[k]
  let zperiod = 4 * zgap
  let zcount = zone_count[k]
  alter @vzone[pulse] = [ 0 0 $&zfrom $&zgap $&zgap $&zgap $&zperiod $&zcount ]
  let tfrom = toggle_from[k]
  let tcount = toggle_count[k]
  alter @vtoggle[pulse] = [ 0 0 $&tfrom $&zgap $&zgap $&zgap $&zperiod $&tcount ]

  echo point $&k
  save {{saved}}
  tran $&hnow $&stop 0 $&hmax
  write point_$&k {{saved}}
  setplot const
  destroy all
  let k = k + 1
end
quit
.endc
.end
