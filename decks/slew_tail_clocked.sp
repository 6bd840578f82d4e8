* {{title}}
* ---------------------------------------------------------------------------
* slew_tail_clocked.sp    flip-flop clocking RC ladders into receiving cells
* ---------------------------------------------------------------------------

.lib "{{model_library}}" {{section}}
{{includes}}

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

* one driver, ladder and receiver per branch
{{branches}}

.control
set num_threads=1
set filetype=binary
option temp={{temp}}

* sweep values
{{vectors}}
let start    = {{start}}
let dstep    = {{data_step}}
let tail     = {{tail}}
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
      let wnow = windows[k]
      let hnow = steps[k]
      let period = periods[k]

      * Two rising clock edges a period apart, as in the characterisation
      * bench: the first clocks in the level opposite to the measured one, the
      * data pin toggles as the clock falls, and the clock then stays low for
      * the settling time before the measured edge. The stop lies half a step
      * off the step grid to avoid 'timestep too small' at the last step
      let toggle = start + rise + wnow
      let toggled = toggle + dstep
      let stop = (ceil((start + period + rise + wnow + tail) / hnow) + 0.5) * hnow
      alter @vin[pulse] = [ 0 $&vnow $&start $&rise $&fall $&wnow $&period ]

      * Data toggled up from the DC solution
{{data_up}}
      echo point $&k
      save {{saved}}
      tran $&hnow $&stop 0 $&hnow
      write point_$&k {{saved}}
      setplot const
      destroy all

      * Data toggled down, appended as the point's second plot
{{data_down}}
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
