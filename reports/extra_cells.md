<!-- ---------------------------------------------------------------------------
  extra_cells.md    sdfxtp_1, a2111oi_2 and fa_1 outside the CI sample
---------------------------------------------------------------------------- -->

# Cells outside the CI sample

## 1 Run

sdfxtp_1, a2111oi_2 and fa_1 are characterised by the same flow as the written library, but their cost keeps them out of CI (`reports/ci_stage_times.md`, section 3). They were run once at commit 6c25ebc with the commands below, on six cores of a machine whose other two cores ran CI at the same time, so the core-s figures are high by an unknown share. They were not run at ss_085C_1v52, and `signoff` has not judged them, so all three stay on the pending list.

```
scaling-audit liberty tt_025C_1v80 --cells sdfxtp_1 a2111oi_2 fa_1 --jobs 6 --build build/extra
scaling-audit unseen tt_025C_1v80 --jobs 6 --build build/extra
```

## 2 Refinement

Every arc met the quarter bound, and no arc or cell was left out. The table gives the grids and the cost of each arc.

| cell | arc | states | kit grid | written grid | added slews | added loads | check points | edge runs | decks | cached | core-s | core-ms per edge |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__sdfxtp_1 | CLK_Q_non_unate | 4 | 7x7 | 8x7 | 1 | 0 | 146 | 1560 | 2 | 0 | 1436.0 | 921 |
| sky130_fd_sc_hd__a2111oi_2 | A1_Y_negative_unate | 1 | 7x7 | 13x8 | 6 | 1 | 326 | 750 | 3 | 0 | 136.7 | 182 |
| sky130_fd_sc_hd__a2111oi_2 | A2_Y_negative_unate | 1 | 7x7 | 12x8 | 5 | 1 | 296 | 690 | 3 | 0 | 143.4 | 208 |
| sky130_fd_sc_hd__a2111oi_2 | B1_Y_negative_unate | 3 | 7x7 | 13x9 | 6 | 2 | 389 | 2628 | 2 | 0 | 520.2 | 198 |
| sky130_fd_sc_hd__a2111oi_2 | C1_Y_negative_unate | 3 | 7x7 | 14x9 | 7 | 2 | 423 | 2832 | 3 | 0 | 595.7 | 210 |
| sky130_fd_sc_hd__a2111oi_2 | D1_Y_negative_unate | 3 | 7x7 | 15x11 | 8 | 4 | 573 | 3732 | 3 | 0 | 738.7 | 198 |
| sky130_fd_sc_hd__fa_1 | A_COUT_positive_unate | 2 | 7x7 | 11x7 | 4 | 0 | 224 | 1092 | 3 | 0 | 253.6 | 232 |
| sky130_fd_sc_hd__fa_1 | B_COUT_positive_unate | 2 | 7x7 | 11x8 | 4 | 1 | 266 | 1260 | 4 | 0 | 290.7 | 231 |
| sky130_fd_sc_hd__fa_1 | CIN_COUT_positive_unate | 2 | 7x7 | 10x9 | 3 | 2 | 274 | 1292 | 2 | 0 | 262.8 | 203 |
| sky130_fd_sc_hd__fa_1 | A_SUM_positive_unate | 2 | 7x7 | 9x7 | 2 | 0 | 172 | 884 | 2 | 0 | 204.4 | 231 |
| sky130_fd_sc_hd__fa_1 | A_SUM_negative_unate | 2 | 7x7 | 8x9 | 1 | 2 | 206 | 1020 | 2 | 0 | 259.3 | 254 |
| sky130_fd_sc_hd__fa_1 | B_SUM_positive_unate | 2 | 7x7 | 9x7 | 2 | 0 | 172 | 884 | 2 | 0 | 209.0 | 236 |
| sky130_fd_sc_hd__fa_1 | B_SUM_negative_unate | 2 | 7x7 | 8x8 | 1 | 1 | 176 | 900 | 2 | 0 | 232.6 | 258 |
| sky130_fd_sc_hd__fa_1 | CIN_SUM_positive_unate | 2 | 7x7 | 11x7 | 4 | 0 | 224 | 1092 | 3 | 0 | 248.1 | 227 |
| sky130_fd_sc_hd__fa_1 | CIN_SUM_negative_unate | 2 | 7x7 | 8x7 | 1 | 0 | 146 | 780 | 2 | 0 | 223.8 | 287 |

Simulated 21396 edge runs in 5755 core-s, 269 core-ms per edge run, model loads included.

## 3 Against the shipped tables

The report compares every entry at a kit index point with the shipped tt_025C_1v80 table. The median is of the absolute relative error.

| group | entries | median abs % | worst %  |
|-------|--------:|-------------:|---------:|
| delay |   1,470 |          6.6 |   +387.9 |
| slew  |   1,470 |          7.3 |    +17.6 |

## 4 Unseen points

The unseen-point gate passed on all 4,192 entries, with the error of each entry as a share of the larger of 5% and 2 ps.

| share      | entries |
|------------|--------:|
| 0.0 to 0.1 |    3610 |
| 0.1 to 0.2 |     532 |
| 0.2 to 0.3 |      50 |
| 0.3 to 0.4 |       0 |
| 0.4 to 0.5 |       0 |
| 0.5 to 0.6 |       0 |
| 0.6 to 0.7 |       0 |
| 0.7 to 0.8 |       0 |
| 0.8 to 0.9 |       0 |
| 0.9 to 1.0 |       0 |
| over 1.0   |       0 |

The five worst entries are listed below as the gate printed them.

```
  cell                         arc                    table                 slew      load      table    ngspice  error ps  share
  sky130_fd_sc_hd__a2111oi_2   A1_Y_negative_unate    cell_fall          0.33758  0.021577    0.21103    0.21417    -3.136   0.29
  sky130_fd_sc_hd__a2111oi_2   B1_Y_negative_unate    cell_fall          0.33758 0.0098053    0.12458    0.12631    -1.738   0.28
  sky130_fd_sc_hd__a2111oi_2   C1_Y_negative_unate    cell_fall          0.14645 0.0098053   0.083863   0.084932    -1.069   0.25
  sky130_fd_sc_hd__a2111oi_2   A1_Y_negative_unate    cell_fall          0.33758 0.0098053    0.16533    0.16743    -2.103   0.25
  sky130_fd_sc_hd__a2111oi_2   B1_Y_negative_unate    cell_fall          0.14645 0.0098053   0.087373   0.088453    -1.080   0.24
```
