<!-- ---------------------------------------------------------------------------
  extra_cells.md    sdfxtp_1, a2111oi_2 and fa_1 outside the CI sample
---------------------------------------------------------------------------- -->

# Cells outside the CI sample

## 1 Run

sdfxtp_1, a2111oi_2 and fa_1 are characterised by the same flow as the written library, with every measured edge started from the DC solution of its starting level, but their cost keeps them out of CI (`reports/ci_stage_times.md`, section 3). They were run at commit b230432 with the commands below, each corner on three cores of a machine whose other two cores ran CI at the same time. `signoff run signoff/extra.toml` then judged both libraries at commit d5e78a8, whose characterisation code is that of b230432.

```
scaling-audit liberty tt_025C_1v80 --cells sdfxtp_1 a2111oi_2 fa_1 --jobs 3 --build build/extra
scaling-audit liberty ss_085C_1v52 --cells sdfxtp_1 a2111oi_2 fa_1 --jobs 3 --build build/extra
scaling-audit unseen tt_025C_1v80 --jobs 3 --build build/extra
scaling-audit unseen ss_085C_1v52 --jobs 3 --build build/extra
signoff run signoff/extra.toml
```

The sign-off ended `SIGNOFF PASS` with 26 liberty, 8 logic and 264 arcs items and a kit median of 6.27% at tt_025C_1v80. It notes that sdfxtp_1 carries no setup or hold arcs. The three cells stay on the pending list until a full run covers them.

## 2 Refinement at tt_025C_1v80

Every arc met the quarter bound, and no arc or cell was left out. The table gives the grids and the cost of each arc.

| cell | arc | states | kit grid | written grid | added slews | added loads | check points | edge runs | decks | cached | core-s | core-ms per edge |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__sdfxtp_1 | CLK_Q_non_unate | 4 | 7x7 | 8x7 | 1 | 0 | 146 | 1560 | 2 | 0 | 2603.0 | 1669 |
| sky130_fd_sc_hd__a2111oi_2 | A1_Y_negative_unate | 1 | 7x7 | 13x8 | 6 | 1 | 326 | 750 | 3 | 0 | 136.4 | 182 |
| sky130_fd_sc_hd__a2111oi_2 | A2_Y_negative_unate | 1 | 7x7 | 12x8 | 5 | 1 | 296 | 690 | 3 | 0 | 142.9 | 207 |
| sky130_fd_sc_hd__a2111oi_2 | B1_Y_negative_unate | 3 | 7x7 | 13x9 | 6 | 2 | 389 | 2628 | 2 | 0 | 500.4 | 190 |
| sky130_fd_sc_hd__a2111oi_2 | C1_Y_negative_unate | 3 | 7x7 | 14x9 | 7 | 2 | 423 | 2832 | 3 | 0 | 570.4 | 201 |
| sky130_fd_sc_hd__a2111oi_2 | D1_Y_negative_unate | 3 | 7x7 | 15x11 | 8 | 4 | 573 | 3732 | 3 | 0 | 728.8 | 195 |
| sky130_fd_sc_hd__fa_1 | A_COUT_positive_unate | 2 | 7x7 | 11x7 | 4 | 0 | 224 | 1092 | 3 | 0 | 257.7 | 236 |
| sky130_fd_sc_hd__fa_1 | B_COUT_positive_unate | 2 | 7x7 | 11x8 | 4 | 1 | 266 | 1260 | 4 | 0 | 321.5 | 255 |
| sky130_fd_sc_hd__fa_1 | CIN_COUT_positive_unate | 2 | 7x7 | 10x9 | 3 | 2 | 274 | 1292 | 2 | 0 | 270.0 | 209 |
| sky130_fd_sc_hd__fa_1 | A_SUM_positive_unate | 2 | 7x7 | 9x7 | 2 | 0 | 172 | 884 | 2 | 0 | 211.4 | 239 |
| sky130_fd_sc_hd__fa_1 | A_SUM_negative_unate | 2 | 7x7 | 8x9 | 1 | 2 | 206 | 1020 | 2 | 0 | 242.6 | 238 |
| sky130_fd_sc_hd__fa_1 | B_SUM_positive_unate | 2 | 7x7 | 9x7 | 2 | 0 | 172 | 884 | 2 | 0 | 194.7 | 220 |
| sky130_fd_sc_hd__fa_1 | B_SUM_negative_unate | 2 | 7x7 | 8x8 | 1 | 1 | 176 | 900 | 2 | 0 | 195.1 | 217 |
| sky130_fd_sc_hd__fa_1 | CIN_SUM_positive_unate | 2 | 7x7 | 11x7 | 4 | 0 | 224 | 1092 | 3 | 0 | 227.5 | 208 |
| sky130_fd_sc_hd__fa_1 | CIN_SUM_negative_unate | 2 | 7x7 | 8x7 | 1 | 0 | 146 | 780 | 2 | 0 | 181.1 | 232 |

Simulated 21396 edge runs in 6784 core-s, 317 core-ms per edge run, model loads included.

Simulated 21396 edge runs in 6784 core-s, 317 core-ms per edge run, model loads included.

## 3 Refinement at ss_085C_1v52

The same table at the operating point. No arc or cell was left out.

| cell | arc | states | kit grid | written grid | added slews | added loads | check points | edge runs | decks | cached | core-s | core-ms per edge |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__sdfxtp_1 | CLK_Q_non_unate | 4 | 7x7 | 9x7 | 2 | 0 | 172 | 1768 | 2 | 0 | 2797.8 | 1582 |
| sky130_fd_sc_hd__a2111oi_2 | A1_Y_negative_unate | 1 | 7x7 | 15x8 | 8 | 1 | 386 | 870 | 3 | 0 | 154.0 | 177 |
| sky130_fd_sc_hd__a2111oi_2 | A2_Y_negative_unate | 1 | 7x7 | 13x8 | 6 | 1 | 326 | 750 | 3 | 0 | 153.0 | 204 |
| sky130_fd_sc_hd__a2111oi_2 | B1_Y_negative_unate | 3 | 7x7 | 16x8 | 9 | 1 | 416 | 2790 | 3 | 0 | 579.2 | 208 |
| sky130_fd_sc_hd__a2111oi_2 | C1_Y_negative_unate | 3 | 7x7 | 16x9 | 9 | 2 | 478 | 3162 | 3 | 0 | 619.8 | 196 |
| sky130_fd_sc_hd__a2111oi_2 | D1_Y_negative_unate | 3 | 7x7 | 17x10 | 10 | 3 | 578 | 3762 | 3 | 0 | 753.0 | 200 |
| sky130_fd_sc_hd__fa_1 | A_COUT_positive_unate | 2 | 7x7 | 11x9 | 4 | 2 | 321 | 1480 | 3 | 0 | 398.4 | 269 |
| sky130_fd_sc_hd__fa_1 | B_COUT_positive_unate | 2 | 7x7 | 12x9 | 5 | 2 | 355 | 1616 | 4 | 0 | 476.3 | 295 |
| sky130_fd_sc_hd__fa_1 | CIN_COUT_positive_unate | 2 | 7x7 | 12x9 | 5 | 2 | 355 | 1616 | 3 | 0 | 410.1 | 254 |
| sky130_fd_sc_hd__fa_1 | A_SUM_positive_unate | 2 | 7x7 | 10x7 | 3 | 0 | 198 | 988 | 2 | 0 | 282.3 | 286 |
| sky130_fd_sc_hd__fa_1 | A_SUM_negative_unate | 2 | 7x7 | 8x8 | 1 | 1 | 176 | 900 | 2 | 0 | 259.6 | 288 |
| sky130_fd_sc_hd__fa_1 | B_SUM_positive_unate | 2 | 7x7 | 11x8 | 4 | 1 | 279 | 1312 | 3 | 0 | 313.0 | 239 |
| sky130_fd_sc_hd__fa_1 | B_SUM_negative_unate | 2 | 7x7 | 8x8 | 1 | 1 | 176 | 900 | 2 | 0 | 270.5 | 301 |
| sky130_fd_sc_hd__fa_1 | CIN_SUM_positive_unate | 2 | 7x7 | 12x7 | 5 | 0 | 250 | 1196 | 4 | 0 | 311.7 | 261 |
| sky130_fd_sc_hd__fa_1 | CIN_SUM_negative_unate | 2 | 7x7 | 9x7 | 2 | 0 | 172 | 884 | 2 | 0 | 264.1 | 299 |

Simulated 23994 edge runs in 8043 core-s, 335 core-ms per edge run, model loads included.

Simulated 23994 edge runs in 8043 core-s, 335 core-ms per edge run, model loads included.

A flip-flop edge costs about 1.6 s, because each transient holds the clock low for at least 5 ns at the step of the fastest output edge before the measured edge.

## 4 Against the shipped tables

The report of the tt_025C_1v80 run compares every written entry with the shipped table, read at the same index point. The median is of the absolute relative error.

| group | entries | median abs % | worst % |
|---|---|---|---|
| delay | 1470 | 6.2 | +387.9 |
| slew | 1470 | 7.3 | +17.6 |

## 5 Unseen points

The unseen-point gate passed at both corners, with the error of each entry as a share of the larger of 5% and 2 ps.

| share      | tt_025C_1v80 | ss_085C_1v52 |
|------------|-------------:|-------------:|
| 0.0 to 0.1 |         3616 |         4071 |
| 0.1 to 0.2 |          526 |          636 |
| 0.2 to 0.3 |           50 |           56 |
| 0.3 to 0.4 |            0 |            1 |
| 0.4 to 0.5 |            0 |            0 |
| 0.5 to 0.6 |            0 |            0 |
| 0.6 to 0.7 |            0 |            0 |
| 0.7 to 0.8 |            0 |            0 |
| 0.8 to 0.9 |            0 |            0 |
| 0.9 to 1.0 |            0 |            0 |
| over 1.0   |            0 |            0 |

The five worst entries at each corner are listed below as the gate printed them.

```
unseen points of tt_025C_1v80: 4192 entries, error as a share of the larger of 5% and 2 ps
  cell                         arc                    table                 slew      load      table    ngspice  error ps  share
  sky130_fd_sc_hd__a2111oi_2   A1_Y_negative_unate    cell_fall          0.33758  0.021577    0.21103    0.21417    -3.136   0.29
  sky130_fd_sc_hd__a2111oi_2   B1_Y_negative_unate    cell_fall          0.33758 0.0098053    0.12458    0.12631    -1.738   0.28
  sky130_fd_sc_hd__a2111oi_2   C1_Y_negative_unate    cell_fall          0.14645 0.0098053   0.083863   0.084932    -1.069   0.25
  sky130_fd_sc_hd__a2111oi_2   A1_Y_negative_unate    cell_fall          0.33758 0.0098053    0.16533    0.16743    -2.103   0.25
  sky130_fd_sc_hd__a2111oi_2   B1_Y_negative_unate    cell_fall          0.14645 0.0098053   0.087373   0.088453    -1.080   0.24

unseen points of ss_085C_1v52: 4764 entries, error as a share of the larger of 5% and 2 ps
  cell                         arc                    table                 slew      load      table    ngspice  error ps  share
  sky130_fd_sc_hd__a2111oi_2   B1_Y_negative_unate    cell_fall           2.0973  0.016209    0.58208    0.59118    -9.095   0.31
  sky130_fd_sc_hd__a2111oi_2   A1_Y_negative_unate    cell_fall           2.0973  0.016209    0.72918    0.73948   -10.301   0.28
  sky130_fd_sc_hd__a2111oi_2   C1_Y_negative_unate    cell_fall           2.0973 0.0064634    0.42748    0.43335    -5.877   0.27
  sky130_fd_sc_hd__a2111oi_2   C1_Y_negative_unate    cell_fall           2.0973  0.076302    0.98402    0.99732   -13.297   0.27
  sky130_fd_sc_hd__a2111oi_2   B1_Y_negative_unate    cell_fall           2.0973  0.076302          1      1.013   -13.018   0.26
```
