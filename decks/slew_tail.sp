* {{title}}
* ---------------------------------------------------------------------------
* slew_tail.sp    cell driving RC ladders into receiving cells
* ---------------------------------------------------------------------------

.lib "{{model_library}}" {{section}}
{{includes}}

* supplies
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* thermometer: 1 V across 1 kohm, tc1 0.001 from 27 C
vtherm therm 0 1
rtherm therm 0 1k tc1=0.001

* stimulus
vin {{related_net}} 0 pulse(0 {{vdd}} 0 1p 1p 1n 1)
{{side_sources}}

* one driver, ladder and receiver per branch
{{branches}}

.control
set num_threads=1
set filetype=binary
option temp={{temp}}

* sweep values
{{vectors}}
let start    = {{start}}
let vnow     = {{vdd}}
let nstates  = {{nstates}}
let nlengths = {{nlengths}}
let nslews   = {{nslews}}

* sweep
let ist = 0
while ist < nstates
{{side_alters}}
  let il = 0
  while il < nlengths
    let rnow = sections_r[il]
    let cend = sections_end[il]
    let cmid = sections_inner[il]
{{ladder_alters}}
    let ir = 0
    while ir < nslews
      let k = (ist * nlengths + il) * nslews + ir
      let rise = rises[ir]
      let fall = falls[ir]
      let hnow = steps[k]

      * Each edge starts from its own DC solution. The stop is set by the
      * bench a whole number of maximum steps past the end of the ramp, half
      * a step off the grid that ngspice settles on, because a last step of
      * round-off length ends in 'timestep too small'
      let stop = rise_stops[k]
      alter @vin[pulse] = [ 0 $&vnow $&start $&rise $&fall 1 2 ]
      echo point $&k
      save {{saved}}
      tran $&hnow $&stop 0 $&hnow
      write point_$&k {{saved}}
      setplot const
      destroy all

      let stop = fall_stops[k]
      alter @vin[pulse] = [ $&vnow 0 $&start $&fall $&rise 1 2 ]
      save {{saved}}
      tran $&hnow $&stop 0 $&hnow
      set appendwrite
      write point_$&k {{saved}}
      unset appendwrite
      setplot const
      destroy all
      let ir = ir + 1
    end
    let il = il + 1
  end
  let ist = ist + 1
end
quit
.endc
.end
