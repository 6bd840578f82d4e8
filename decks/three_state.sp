* {{title}}
* ---------------------------------------------------------------------------
* three_state.sp    disable or enable bench of one three-state output
* ---------------------------------------------------------------------------

.lib "{{model_library}}" {{section}}
.include "{{netlist}}"

* supplies
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* thermometer: 1 V across 1 kohm, tc1 0.001 from 27 C
vtherm therm 0 1
rtherm therm 0 1k tc1=0.001

* enable pin and held data pins
vin {{related_net}} 0 pulse(0 {{vdd}} 0 1p 1p 1n 2)
{{side_sources}}

* cell, load and the resistor to the rail opposite the driven level
xdut {{ports}} {{cell}}
cload {{output_net}} 0 1f
rpull {{output_net}} pull 1k
vpull pull 0 0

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
      let level = pulls[ist] * vnow
      alter vpull dc = $&level
      let rnow = pull_ohms[ist]
      alter rpull r = $&rnow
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

            * The stop is set by the bench a whole number of maximum steps past
            * the end of the ramp, half a step off the grid that ngspice
            * settles on, because a last step of round-off length ends in
            * 'timestep too small'
            let hnow = steps[k]
            let stop = stops[k]
            alter @vin[pulse] = [ {{edge_from}} {{edge_to}} $&start $&{{edge_ramp}} $&{{edge_other}} 1 2 ]
            echo point $&k
            save {{saved}}
            tran $&hnow $&stop 0 $&hnow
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
