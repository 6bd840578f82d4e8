* {{title}}
* ---------------------------------------------------------------------------
* slew_tail_enable.sp    three-state output enabled onto RC ladders
* ---------------------------------------------------------------------------

.lib "{{model_library}}" {{section}}
{{includes}}

* supplies
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* thermometer: 1 V across 1 kohm, tc1 0.001 from 27 C
vtherm therm 0 1
rtherm therm 0 1k tc1=0.001

* enable pin and held side pins
vin {{related_net}} 0 pulse(0 {{vdd}} 0 1p 1p 1n 1)
{{side_sources}}

* The released output and its wire are held at the level opposite to the
* driven one through 1 kohm from the DC solution, and the hold is let go in
* 1 ps as the enable ramp begins, so the edge starts from the rail and the
* hold draws no current while the cell drives
vhold hold 0 0
vlet let_go 0 pwl(0 1 {{start}} 1 {{let_go}} 0)

* one driver, ladder, hold and receiver per branch
{{branches}}

.control
set num_threads=1
set filetype=binary
option temp={{temp}}

* sweep values
{{vectors}}
let start    = {{start}}
let vnow     = {{vdd}}
let von      = {{enabled}} * vnow
let voff     = {{disabled}} * vnow
let nstates  = {{nstates}}
let nlengths = {{nlengths}}
let nslews   = {{nslews}}

* sweep
let ist = 0
while ist < nstates
{{side_alters}}
  let level = holds[ist] * vnow
  alter vhold dc = $&level
  let il = 0
  while il < nlengths
    let rnow = sections_r[il]
    let cend = sections_end[il]
    let cmid = sections_inner[il]
{{ladder_alters}}
    let ir = 0
    while ir < nslews
      let k = (ist * nlengths + il) * nslews + ir
      let ramp = ramps[ir]
      let hnow = steps[k]

      * The stop is set by the bench a whole number of maximum steps past
      * the last corner of the enable ramp and the hold, half a step off the
      * grid that ngspice settles on, because a last step of round-off
      * length ends in 'timestep too small'
      let stop = stops[k]
      alter @vin[pulse] = [ $&voff $&von $&start $&ramp $&ramp 1 2 ]
      echo point $&k
      save {{saved}}
      tran $&hnow $&stop 0 $&hnow
      write point_$&k {{saved}}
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
