<!-- ---------------------------------------------------------------------------
  refinement.md    added index points, their cost and the unseen-point gate
---------------------------------------------------------------------------- -->

# Refinement and unseen points

## 1 Run

Every figure below comes from one run of `.ci/run` on a clean clone of commit d5e78a8, started with an empty HOME and held to two cores by `taskset -c 0,1`, while the other six cores of the machine ran the cells outside the CI sample. The tables are copied from the reports that `scaling-audit liberty` and `scaling-audit unseen` wrote in that run. Core-s counts the wall time of each arc's ngspice runs and measurement, with each run on one core, and includes one model load of about 10 s per deck. Every measured edge starts from the DC solution of its starting level.

## 2 tt_025C_1v80

The table gives, per arc, the kit grid, the written grid, the points that refinement added to each axis, the check points it ran and what they cost. An edge run is one side state at one point for one input edge, and an enable or disable arc runs one edge a point.

| cell | arc | states | kit grid | written grid | added slews | added loads | check points | edge runs | decks | cached | core-s | core-ms per edge |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A_Y_negative_unate | 1 | 7x7 | 15x18 | 8 | 11 | 991 | 2080 | 3 | 0 | 60.2 | 29 |
| sky130_fd_sc_hd__nand2_1 | A_Y_negative_unate | 1 | 7x7 | 14x15 | 7 | 8 | 759 | 1616 | 3 | 0 | 62.5 | 39 |
| sky130_fd_sc_hd__nand2_1 | B_Y_negative_unate | 1 | 7x7 | 13x13 | 6 | 6 | 601 | 1300 | 3 | 0 | 57.2 | 44 |
| sky130_fd_sc_hd__clkbuf_8 | A_X_positive_unate | 1 | 7x7 | 10x9 | 3 | 2 | 274 | 646 | 2 | 0 | 96.6 | 150 |
| sky130_fd_sc_hd__mux2i_1 | A0_Y_negative_unate | 2 | 7x7 | 13x10 | 6 | 3 | 439 | 1952 | 2 | 0 | 115.6 | 59 |
| sky130_fd_sc_hd__mux2i_1 | A1_Y_negative_unate | 2 | 7x7 | 14x10 | 7 | 3 | 464 | 2052 | 3 | 0 | 134.0 | 65 |
| sky130_fd_sc_hd__mux2i_1 | S_Y_negative_unate | 1 | 7x7 | 12x10 | 5 | 3 | 388 | 874 | 3 | 0 | 69.3 | 79 |
| sky130_fd_sc_hd__mux2i_1 | S_Y_positive_unate | 1 | 7x7 | 10x7 | 3 | 0 | 198 | 494 | 2 | 0 | 58.0 | 117 |
| sky130_fd_sc_hd__dfxtp_1 | CLK_Q_non_unate | 1 | 7x7 | 8x7 | 1 | 0 | 146 | 390 | 2 | 0 | 401.8 | 1030 |
| sky130_fd_sc_hd__ebufn_4 | A_Z_positive_unate | 1 | 7x7 | 10x9 | 3 | 2 | 287 | 672 | 2 | 0 | 86.1 | 128 |
| sky130_fd_sc_hd__ebufn_4 | TE_B_Z_negative_unate | 2 | 7x7 | 11x10 | 4 | 3 | 363 | 824 | 2 | 0 | 111.7 | 136 |
| sky130_fd_sc_hd__ebufn_4 | TE_B_Z_positive_unate | 2 | 7x7 | 15x7 | 8 | 0 | 328 | 754 | 3 | 0 | 144.3 | 191 |

Simulated 13654 edge runs in 1397 core-s, 102 core-ms per edge run, model loads included.

## 3 ss_085C_1v52

The same table at the operating point, whose index comes from ss_100C_1v60 clipped to the range of its four bracketing corners.

| cell | arc | states | kit grid | written grid | added slews | added loads | check points | edge runs | decks | cached | core-s | core-ms per edge |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A_Y_negative_unate | 1 | 7x7 | 17x17 | 10 | 10 | 1066 | 2230 | 3 | 0 | 59.2 | 27 |
| sky130_fd_sc_hd__nand2_1 | A_Y_negative_unate | 1 | 7x7 | 17x15 | 10 | 8 | 934 | 1966 | 3 | 0 | 64.1 | 33 |
| sky130_fd_sc_hd__nand2_1 | B_Y_negative_unate | 1 | 7x7 | 17x14 | 10 | 7 | 868 | 1834 | 3 | 0 | 53.8 | 29 |
| sky130_fd_sc_hd__clkbuf_8 | A_X_positive_unate | 1 | 7x7 | 13x10 | 6 | 3 | 439 | 976 | 3 | 0 | 112.8 | 116 |
| sky130_fd_sc_hd__mux2i_1 | A0_Y_negative_unate | 2 | 7x7 | 16x10 | 9 | 3 | 553 | 2408 | 3 | 0 | 123.6 | 51 |
| sky130_fd_sc_hd__mux2i_1 | A1_Y_negative_unate | 2 | 7x7 | 16x11 | 9 | 4 | 639 | 2752 | 3 | 0 | 143.4 | 52 |
| sky130_fd_sc_hd__mux2i_1 | S_Y_negative_unate | 1 | 7x7 | 15x10 | 8 | 3 | 515 | 1128 | 3 | 0 | 76.8 | 68 |
| sky130_fd_sc_hd__mux2i_1 | S_Y_positive_unate | 1 | 7x7 | 11x7 | 4 | 0 | 224 | 546 | 3 | 0 | 60.6 | 111 |
| sky130_fd_sc_hd__dfxtp_1 | CLK_Q_non_unate | 1 | 7x7 | 9x7 | 2 | 0 | 172 | 442 | 2 | 0 | 469.7 | 1063 |
| sky130_fd_sc_hd__ebufn_4 | A_Z_positive_unate | 1 | 7x7 | 12x9 | 5 | 2 | 342 | 782 | 3 | 0 | 136.1 | 174 |
| sky130_fd_sc_hd__ebufn_4 | TE_B_Z_negative_unate | 2 | 7x7 | 13x11 | 6 | 4 | 476 | 1050 | 3 | 0 | 172.5 | 164 |
| sky130_fd_sc_hd__ebufn_4 | TE_B_Z_positive_unate | 2 | 7x7 | 15x7 | 8 | 0 | 328 | 754 | 3 | 0 | 196.1 | 260 |

Simulated 16868 edge runs in 1669 core-s, 99 core-ms per edge run, model loads included.

## 4 Unseen points

The gate ran every written table at 0.3 of each slew interval and 0.7 of each load interval, without the cache. Disable arcs are judged on their delays. The histograms give the error of each entry as a share of the larger of 5% and 2 ps, so a share above 1.0 would fail.

| share      | tt_025C_1v80 | ss_085C_1v52 |
|------------|-------------:|-------------:|
| 0.0 to 0.1 |         4254 |         5279 |
| 0.1 to 0.2 |          710 |          900 |
| 0.2 to 0.3 |           73 |           81 |
| 0.3 to 0.4 |            3 |            0 |
| 0.4 to 0.5 |            0 |            0 |
| 0.5 to 0.6 |            0 |            0 |
| 0.6 to 0.7 |            0 |            0 |
| 0.7 to 0.8 |            0 |            0 |
| 0.8 to 0.9 |            0 |            0 |
| 0.9 to 1.0 |            0 |            0 |
| over 1.0   |            0 |            0 |

The five worst entries at each corner are listed below as the gate printed them.

```
unseen points of tt_025C_1v80: 5040 entries, error as a share of the larger of 5% and 2 ps
  cell                         arc                    table                 slew      load      table    ngspice  error ps  share
  sky130_fd_sc_hd__ebufn_4     TE_B_Z_positive_unate  cell_rise          0.14645    0.1871   0.071207   0.072579    -1.373   0.38
  sky130_fd_sc_hd__ebufn_4     TE_B_Z_positive_unate  cell_rise          0.25434    0.1871   0.089388   0.088037     1.351   0.31
  sky130_fd_sc_hd__mux2i_1     A0_Y_negative_unate    cell_fall          0.33758 0.0048758     0.1384    0.14053    -2.135   0.30
  sky130_fd_sc_hd__ebufn_4     TE_B_Z_negative_unate  cell_rise          0.77813  0.017853     0.2977    0.30173    -4.027   0.27
  sky130_fd_sc_hd__mux2i_1     A0_Y_negative_unate    cell_fall          0.14645 0.0048758    0.10039    0.10175    -1.356   0.27

unseen points of ss_085C_1v52: 6260 entries, error as a share of the larger of 5% and 2 ps
  cell                         arc                    table                 slew      load      table    ngspice  error ps  share
  sky130_fd_sc_hd__mux2i_1     A0_Y_negative_unate    cell_fall           2.0973 0.0026891    0.44467    0.45089    -6.224   0.28
  sky130_fd_sc_hd__clkbuf_8    A_X_positive_unate     cell_rise          0.80168  0.024465    0.51868    0.52586    -7.172   0.27
  sky130_fd_sc_hd__mux2i_1     A0_Y_negative_unate    cell_fall           2.0973  0.033549     1.1295      1.145   -15.464   0.27
  sky130_fd_sc_hd__nand2_1     A_Y_negative_unate     rise_transition   0.093794 0.0011773   0.051977   0.051291     0.686   0.27
  sky130_fd_sc_hd__mux2i_1     A1_Y_negative_unate    cell_fall           2.0973  0.033549     1.1419     1.1572   -15.288   0.26
```
