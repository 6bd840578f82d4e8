<!-- ---------------------------------------------------------------------------
  model_libraries.md    the two sky130 model libraries against the kit
---------------------------------------------------------------------------- -->

# Model libraries

## 1 Observation

The audit runs every deck with the combined model library (`libs.tech/combined/sky130.lib.spice`), which is also the library that `signoff` simulates with. At ss and -40 C the combined library gives far shorter delays than the shipped sky130_fd_sc_hd tables, and the older `libs.tech/ngspice/sky130.lib.spice` lies much closer to them. The kit-offset column of the supply finding (`reports/supply_interpolation.md`) therefore shows the gap between the shipped tables and the combined library, not an error of the decks.

## 2 Runs

Each delay below comes from one hand-written ngspice deck, run once with each library and otherwise unchanged. The deck is given in section 3. The cell is the extracted `netlists/extracted/sky130_fd_sc_hd__mux2i_1.spice`, at ss, -40 C and 1.60 V, with A0 rising on a 5 ns (20 to 80%) ramp into 0.5 fF and S low. Delays are measured at 50% with `meas`.

| A1   | combined library (ps) | ngspice library (ps) | shipped ss_n40C_1v60 table (ps) |
|------|----------------------:|---------------------:|--------------------------------:|
| 0    |                 477.5 |                822.7 |                           944.0 |
| 1    |                 332.8 |                661.8 |                           944.0 |

The shipped entry is the table of A0 to Y fall, which holds the worst side state. At tt_025C_1v80 the two libraries lie closer together. With the same kind of deck, inv_1 A to Y rise at 0.01 ns and 0.181 pF gave 1358 ps (combined, extracted netlist), 1351 ps (combined, kit schematic), 1217 ps (ngspice library) and 1038 ps in the shipped table.

## 3 Deck

The deck below was run as `ngspice -b` with `$PDK_ROOT` written out, LIBRARY set to `combined` or `ngspice`, and `va1` at 0 or 1.6 V. It is not part of any CI stage.

```
* mux2i A0 fall check
.lib "$PDK_ROOT/sky130A/libs.tech/LIBRARY/sky130.lib.spice" ss
.include "netlists/extracted/sky130_fd_sc_hd__mux2i_1.spice"
vpwr vpwr 0 1.6
va0 a0 0 pwl(0 0 0.1n 0 8.4333n 1.6 30n 1.6)
va1 a1 0 0
vs s 0 0
x1 a0 a1 s 0 0 vpwr vpwr y sky130_fd_sc_hd__mux2i_1
c1 y 0 0.5f
.control
option temp=-40
tran 1p 30n
meas tran d1 trig v(a0) val=0.8 rise=1 targ v(y) val=0.8 fall=1
quit
.endc
.end
```
