* {{title}}
* ---------------------------------------------------------------------------
* sequential.sp    clock-to-output bench of one flip-flop arc
* ---------------------------------------------------------------------------

.lib "{{model_library}}" {{section}}
.include "{{netlist}}"

* supplies
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* thermometer: 1 V across 1 kohm, tc1 0.001 from 27 C
vtherm therm 0 1
rtherm therm 0 1k tc1=0.001

* clock, toggled data pins and held side pins
vin {{related_net}} 0 pulse(0 {{vdd}} 0 1p 1p 1n 2n)
{{data_sources}}
{{side_sources}}

* breakpoints of the fine-step zone, set per point
vzone zone 0 pulse(0 0 1 1p 1p 1p 3p 1)
rzone zone 0 1k

* cell and load
xdut {{ports}} {{cell}}
cload {{output_net}} 0 1f

* Stored level at the DC solution, the one that the first clock edge stores.
* With the clock low the slave latch holds, so its two storage nodes are
* set; a nodeset on Q alone steers nothing
{{nodeset}}

.control
set num_threads=1
set filetype=binary

* sweep values
* compose takes a short list only, and indexed let assigns one element, so
* every vector is built element by element with one spare entry at its end
* (a single value would make a scalar, which can't be indexed)
{{vectors}}
let start     = {{start}}
let dstep     = {{data_step}}
let ntemps    = {{ntemps}}
let nsupplies = {{nsupplies}}
let nstates   = {{nstates}}
let nloads    = {{nloads}}
let nslews    = {{nslews}}

* sweep
let it = 0
while it < ntemps
  let tnow = temps[it]
  option temp=$&tnow
  let iv = 0
  while iv < nsupplies
    let vnow = supplies[iv]
    alter vpwr dc = $&vnow
    let ist = 0
    while ist < nstates
{{side_alters}}
      let il = 0
      while il < nloads
        let kload = (it * nsupplies + iv) * nloads + il
        let cnow = loads[kload]
        alter cload c = $&cnow
        let ir = 0
        while ir < nslews
          let k = ((it * nsupplies + iv) * nstates + ist) * nloads * nslews + il * nslews + ir
          if wanted[k] > 0
            let rise = rises[ir]
            let fall = falls[ir]
            let wnow = windows[k]
            let period = periods[k]

            * Two rising clock edges a period apart in each transient. The first
            * clocks in the stored level again, so Q keeps it, and every
            * internal node of both latches has seen a clock cycle before the
            * measured edge. The data pin toggles as the clock falls, far from
            * either rising edge. The clock follows the shared window wnow, and
            * each transient ends on the window of its own output edge
            let toggle = start + rise + wnow
            let toggled = toggle + dstep
            alter @vin[pulse] = [ 0 $&vnow $&start $&rise $&fall $&wnow $&period ]

            * The maximum step is the transient's fine step only where no zone
            * is set. A zone holds the fine step by breakpoints zone_spacing
            * apart under the coarse limit, and its pulse source changes no
            * voltage; without a zone the pulse starts after the stop time
            let zfrom = zone_from[k]
            let zgap = zone_spacing[k]
            let zperiod = 4 * zgap
            let zcount = zone_count[k]
            alter @vzone[pulse] = [ 0 0 $&zfrom $&zgap $&zgap $&zgap $&zperiod $&zcount ]

            * The data pin takes the level that the measured edge captures
            * while the clock is low
            let hnow = steps[k]
            let hmax = limits[k]
            let stop = stops[k]
{{data_alters}}
            echo point $&k
            save {{saved}}
            tran $&hnow $&stop 0 $&hmax
            write point_$&k {{saved}}
            setplot const
            destroy all
          end
          let ir = ir + 1
        end
        let il = il + 1
      end
      let ist = ist + 1
    end
    let iv = iv + 1
  end
  let it = it + 1
end
quit
.endc
.end
