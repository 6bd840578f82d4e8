<!-- ---------------------------------------------------------------------------
  first_cells.md    first four cells against the kit and ngspice
---------------------------------------------------------------------------- -->

# First cells

## 1 Runs

inv_1, nand2_1, clkbuf_8, mux2i_1, dfxtp_1 and ebufn_4 were extracted from layout, characterised at tt_025C_1v80 and at the operating point ss_085C_1v52 on refined grids, with every measured edge started from the DC solution of its starting level, and written to Liberty. Unless a line says otherwise, every figure below comes from the CI run of commit d5e78a8 recorded in `reports/ci_stage_times.md`. No arc or cell was left out of either written library.

## 2 Sign-off

`signoff run signoff/audit.toml` ended with `SIGNOFF OPEN`. Its items are summarised below.

| check     | items passed | figure                                                                                     |
|-----------|-------------:|--------------------------------------------------------------------------------------------|
| liberty   |     44 of 44 | OpenSTA and Yosys read both files; pins, conditions and senses agree                       |
| logic     |     12 of 12 | every cell's extracted netlist follows its function at both corners                       |
| arcs      |   173 of 198 | delay and slew at one grid point and one point between, capacitance roughly; the 25 open items are ebufn_4's |
| reference |       1 of 1 | median error 7.62% over 5,736 entries at tt_025C_1v80 (at most 10); ebufn_4 furthest at 18.1% |
| rebuilt   |       1 of 1 | `liberty/ss_085C_1v52.lib` agrees with the rebuilt file                                   |
| faults    |       3 of 3 | `fixed_half_threshold`, `swapped_supply_corners` and `fa_1_long_pulldown` each fail on a value |

The 25 open arcs items are ebufn_4 delays and slews that `signoff` simulates with its load capacitor equal to the index value beside Z's own capacitance, so Z is counted twice against OpenSTA. Read at the deck's load plus the written Z capacitance, the written tables lie within 0.71 of the bound of every one of them, and each stands on the pending list as a 'tool:' row with its figures. `signoff` does not simulate the disable arcs. The kit comparison is made at tt_025C_1v80 only, because the kit ships no corner at ss, 1.52 V and 85 C.

## 3 Against the shipped tables

The report of `scaling-audit liberty tt_025C_1v80` compares every written entry with the shipped table of the same corner, read at the same index point. ebufn_4's disable arcs are left out, because the kit does not state its definition of that delay. The median is of the absolute relative error.

| group | entries | median abs % | worst %  |
|-------|--------:|-------------:|---------:|
| delay |   1,078 |          6.2 |   -170.6 |
| slew  |   1,078 |          9.2 |    +54.5 |

The worst delay entry is inv_1 A to Y fall at 1.5 ns input slew and 0.5 fF. The shipped table gives +31.7 ps, and the extracted netlist gives about -22 ps in ngspice, so the kit entry and the direct run differ in sign as well as size. The negative and near-zero finding will take up such entries. ebufn_4 lies furthest from the kit, in this report and in `signoff`'s. Its Z measures 9.4 fF with the driver off against the kit's 5.2 fF, so the kit's first load points lie below Z alone, and `signoff` reads the written tables there by extrapolation.

## 4 Time step

The maximum time step of each transient follows from the output slew S that the shipped table gives at the point. It is the smallest of S / 25, 20 ps and the step whose interpolation error on an exponential edge is 0.1 ps (S under 40 ps) or 0.5 ps (elsewhere). The tt_025C_1v80 tables built at commit 9ca2732 with this rule (`scaling-audit liberty tt_025C_1v80 --jobs 4 --build build/step25`) were read at every kit index point and compared with the same tables built with the fixed step of commit b50209b (0.1 ps where S is under 40 ps, 0.5 ps elsewhere).

| entries                 | count | largest difference | median difference |
|-------------------------|------:|-------------------:|------------------:|
| under 40 ps             |   159 |           0.038 ps |          0.011 ps |
| 40 ps and over          | 1,409 |              0.68% |             0.02% |

The rule cut the first build of the two corners from several minutes of wall time on six processes to about 30 s each. `tests/test_characterise.py::test_fast_edge_resolved_to_a_tenth_of_a_picosecond` checks the fastest inv_1 edge against a 0.02 ps step on every CI run.
