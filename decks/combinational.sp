* {{title}}
* ---------------------------------------------------------------------------
* combinational.sp    delay and slew bench of one combinational arc
* ---------------------------------------------------------------------------

.lib "{{model_library}}" {{section}}
.include "{{netlist}}"

* supplies
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* thermometer: 1 V across 1 kohm, tc1 0.001 from 27 C
vtherm therm 0 1
rtherm therm 0 1k tc1=0.001

* stimulus
vin {{related_net}} 0 pulse(0 {{vdd}} 0 1p 1p 1n 1)
{{side_sources}}

* breakpoints of the fine-step zone, set per transient
vzone zone 0 pulse(0 0 1 1p 1p 1p 3p 1)
rzone zone 0 1k

* cell and load
xdut {{ports}} {{cell}}
cload {{output_net}} 0 1f

.control
set num_threads=1
set filetype=binary

* sweep values
* compose takes a short list only, and indexed let assigns one element, so
* every vector is built element by element with one spare entry at its end
* (a single value would make a scalar, which can't be indexed)
{{vectors}}
let start     = {{start}}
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

            * Input rise from the DC solution at the low level, on the window
            * of the output edge it gives. A transient with a zone runs on its
            * own edge's step and holds the point's fine step by breakpoints
            * zone spacing apart; the zone's pulse source changes no voltage, and
            * without a zone it starts after the stop time and the fine step
            * holds throughout. The stop is set by the bench a whole number of
            * maximum steps past the last breakpoint, half a step off the grid
            * that ngspice settles on, because a last step of round-off length
            * ends in 'timestep too small'
            let hnow = rise_steps[k]
            if rise_zone_count[k] > 0
              let hmax = rise_limits[k]
              let zfrom = rise_zone_from[k]
              let zgap = rise_zone_spacing[k]
              let zperiod = 4 * zgap
              let zcount = rise_zone_count[k]
              alter @vzone[pulse] = [ 0 0 $&zfrom $&zgap $&zgap $&zgap $&zperiod $&zcount ]
            else
              let hmax = hnow
              alter @vzone[pulse] = [ 0 0 1 1e-12 1e-12 1e-12 3e-12 1 ]
            end
            let stop = rise_stops[k]
            alter @vin[pulse] = [ 0 $&vnow $&start $&rise $&fall 1 2 ]
            echo point $&k
            save {{saved}}
            tran $&hnow $&stop 0 $&hmax
            write point_$&k {{saved}}
            setplot const
            destroy all

            * Input fall from the DC solution at the high level, appended as
            * the point's second plot
            let hnow = fall_steps[k]
            if fall_zone_count[k] > 0
              let hmax = fall_limits[k]
              let zfrom = fall_zone_from[k]
              let zgap = fall_zone_spacing[k]
              let zperiod = 4 * zgap
              let zcount = fall_zone_count[k]
              alter @vzone[pulse] = [ 0 0 $&zfrom $&zgap $&zgap $&zgap $&zperiod $&zcount ]
            else
              let hmax = hnow
              alter @vzone[pulse] = [ 0 0 1 1e-12 1e-12 1e-12 3e-12 1 ]
            end
            let stop = fall_stops[k]
            alter @vin[pulse] = [ $&vnow 0 $&start $&fall $&rise 1 2 ]
            save {{saved}}
            tran $&hnow $&stop 0 $&hmax
            set appendwrite
            write point_$&k {{saved}}
            unset appendwrite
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
