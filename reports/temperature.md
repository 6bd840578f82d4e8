<!-- ----------------------------------------------------------------------------
  temperature.md    temperature slope and inversion of the audited cells
---------------------------------------------------------------------------- -->

# Temperature slope and inversion

## 1 Runs

The figures below come from two runs of the full sample, and every row of sections 2 and 3 names its run. Both covered every shipped supply (ss 1.28, 1.35, 1.40, 1.44, 1.60 and 1.76 V, tt 1.80 V, ff 1.56, 1.65, 1.76 and 1.95 V) at -55, -40, -20, 0, 25, 55, 85, 100, 125 and 150 C, on a 4 by 4 subset of each arc's evaluation points. The runs at -55 and 150 C are flagged extrapolated and left out of every slope. The table gives the runs and their cost against the allowance of the full sample, 10,000 core-s.

| run | command and commit | decks | transients | core-s | estimated core-s | holes |
|---|---|---:|---:|---:|---:|---:|
| R1 | `scaling-audit audit --finding temperature --sample full --cells a2111oi_2 mux2i_1 fa_1 ebufn_4 sdfxtp_1 clkbuf_8 --jobs 8` at f1be74d | 194 | 84,736 | 20,492 | 25,784 | 5 |
| R2 | `scaling-audit audit --finding temperature --sample full --cells dfxtp_1 sdfxtp_1 a2111oi_2 --jobs 6` at 94083ac | 64 | 29,824 | 14,795 | 15,074 | 0 |

R1 ran with each transient sized on its own output edge and each sweep on its own corners (`reports/edge_windows.md`), before the fine-step zone of gate benches (`reports/gate_zone.md`). It took about 95 minutes of wall time on a machine shared with the near-zero finding's full sample, a CI run and helpers' runs (load average 8 to 16 on 8 cores). R2 ran the arcs that R1 left without figures or did not run, with the gate zone, the stop placed off ngspice's step grid, the zone pulse of four spacings and the flip-flop bench that sets its stored level at the DC solution (Characterisation method, sections 6 and 7). It took about 80 minutes of wall time beside a CI run and helpers' tests (load average about 7 on 8 cores). The CPU time of each run is an upper value for a quiet machine, and each is over the allowance, which stands on the pending list. The rows of a2111oi_2 and sdfxtp_1 are R2's and replace R1's, and dfxtp_1 is R2's alone. The command's own summary and text report, written to `findings/temperature/` under its build folder, were read for the tables below, which `reports/temperature/compact.py` printed from each run's summary.

## 2 Slopes against the kit

A slope is the least-squares fit of the delay over -40 to 125 C on the side state that is slowest at the point. The kit slope is read from the two shipped tables at one supply (ss 1.40 and 1.60 V at -40 and 100 C, tt 1.80 V at 25 and 100 C, ff 1.65 and 1.95 V at -40 and 100 C), and the direct slope beside it is taken over the same two temperatures. The table gives, per arc and process, the median fitted slope of each delay kind and the median of the kit slope less the direct one. A dash marks an arc and process without figures (section 4).

| cell | arc | process | run | cell_rise ps/C | %/C | kit - direct %/C | cell_fall ps/C | %/C | kit - direct %/C |
|---|---|---|---|---:|---:|---:|---:|---:|---:|
| a2111oi_2 | A1_Y_negative_unate | ss | R2 | -2.6308 | -0.3412 | -0.0024 | +0.1612 | +0.1483 | +0.0415 |
| a2111oi_2 | A1_Y_negative_unate | tt | R2 | -0.6006 | -0.1424 | +0.0098 | +0.1087 | +0.1324 | -0.0069 |
| a2111oi_2 | A1_Y_negative_unate | ff | R2 | -0.6608 | -0.1568 | -0.0106 | +0.1188 | +0.1393 | -0.0133 |
| a2111oi_2 | A2_Y_negative_unate | ss | R2 | -3.0604 | -0.3495 | -0.0018 | +0.1676 | +0.1499 | +0.0430 |
| a2111oi_2 | A2_Y_negative_unate | tt | R2 | -0.6669 | -0.1426 | +0.0119 | +0.0990 | +0.1342 | -0.0138 |
| a2111oi_2 | A2_Y_negative_unate | ff | R2 | -0.7354 | -0.1598 | -0.0079 | +0.0737 | +0.1325 | -0.0337 |
| a2111oi_2 | B1_Y_negative_unate | ss | R2 | -3.0287 | -0.3614 | -0.0008 | +0.0531 | +0.0813 | +0.0259 |
| a2111oi_2 | B1_Y_negative_unate | tt | R2 | -0.6737 | -0.1495 | +0.0168 | +0.0397 | +0.0745 | -0.0120 |
| a2111oi_2 | B1_Y_negative_unate | ff | R2 | -0.7220 | -0.1707 | +0.0008 | +0.0370 | +0.0888 | -0.0225 |
| a2111oi_2 | C1_Y_negative_unate | ss | R2 | -2.8505 | -0.3762 | -0.0028 | +0.0477 | +0.0739 | +0.0325 |
| a2111oi_2 | C1_Y_negative_unate | tt | R2 | -0.6681 | -0.1550 | +0.0154 | +0.0372 | +0.0705 | -0.0030 |
| a2111oi_2 | C1_Y_negative_unate | ff | R2 | -0.6786 | -0.1756 | +0.0041 | +0.0341 | +0.0842 | -0.0161 |
| a2111oi_2 | D1_Y_negative_unate | ss | R2 | -2.6092 | -0.4123 | -0.0045 | +0.0242 | +0.0404 | +0.0267 |
| a2111oi_2 | D1_Y_negative_unate | tt | R2 | -0.6136 | -0.1620 | +0.0164 | +0.0235 | +0.0592 | -0.0059 |
| a2111oi_2 | D1_Y_negative_unate | ff | R2 | -0.5815 | -0.1842 | +0.0113 | +0.0229 | +0.0687 | -0.0162 |
| clkbuf_8 | A_X_positive_unate | ss | R1 | -0.3628 | -0.0910 | -0.0090 | -0.8118 | -0.1719 | -0.0033 |
| clkbuf_8 | A_X_positive_unate | tt | R1 | -0.0567 | -0.0265 | -0.0013 | -0.1022 | -0.0749 | +0.0071 |
| clkbuf_8 | A_X_positive_unate | ff | R1 | -0.0026 | -0.0022 | -0.0124 | -0.0729 | -0.0505 | -0.0250 |
| dfxtp_1 | CLK_Q_non_unate | ss | R2 | -2.1083 | -0.1970 | +0.0095 | -1.4572 | -0.1555 | +0.0745 |
| dfxtp_1 | CLK_Q_non_unate | tt | R2 | -0.2590 | -0.0521 | +0.0191 | -0.0362 | -0.0116 | +0.0268 |
| dfxtp_1 | CLK_Q_non_unate | ff | R2 | -0.1463 | -0.0326 | -0.0013 | +0.0304 | +0.0101 | +0.0145 |
| ebufn_4 | A_Z_positive_unate | ss | R1 | -0.7635 | -0.1974 | +0.0014 | -0.9914 | -0.1895 | +0.0306 |
| ebufn_4 | A_Z_positive_unate | tt | R1 | -0.1576 | -0.0636 | +0.0105 | -0.1055 | -0.0661 | +0.0049 |
| ebufn_4 | A_Z_positive_unate | ff | R1 | -0.1232 | -0.0450 | -0.0160 | -0.0616 | -0.0371 | -0.0230 |
| ebufn_4 | TE_B_Z_negative_unate | ss | R1 | -1.1878 | -0.3054 | -0.0094 | -0.7241 | -0.1910 | +0.0380 |
| ebufn_4 | TE_B_Z_negative_unate | tt | R1 | -0.4194 | -0.1466 | +0.0253 | -0.0686 | -0.0626 | +0.0073 |
| ebufn_4 | TE_B_Z_negative_unate | ff | R1 | -0.4595 | -0.1568 | -0.0187 | -0.0586 | -0.0450 | -0.0187 |
| fa_1 | A_COUT_positive_unate | ss | R1 | -0.5190 | -0.0926 | +0.0228 | -3.4676 | -0.2256 | +0.0042 |
| fa_1 | A_COUT_positive_unate | tt | R1 | -0.1057 | -0.0280 | +0.0130 | -0.3102 | -0.0678 | +0.0153 |
| fa_1 | A_COUT_positive_unate | ff | R1 | -0.0583 | -0.0198 | +0.0007 | -0.3793 | -0.0806 | -0.0073 |
| fa_1 | A_SUM_negative_unate | ss | R1 | -4.7859 | -0.2616 | +0.0043 | -1.5440 | -0.1304 | +0.0036 |
| fa_1 | A_SUM_negative_unate | tt | R1 | -0.6541 | -0.0898 | +0.0169 | +0.0380 | +0.0084 | +0.0112 |
| fa_1 | A_SUM_negative_unate | ff | R1 | -0.7491 | -0.0944 | -0.0085 | -0.0294 | -0.0059 | +0.0180 |
| fa_1 | A_SUM_positive_unate | ss | R1 | -0.4955 | -0.1053 | +0.0563 | -3.7222 | -0.2230 | +0.0000 |
| fa_1 | A_SUM_positive_unate | tt | R1 | -0.1369 | -0.0410 | +0.0299 | -0.3246 | -0.0629 | +0.0139 |
| fa_1 | A_SUM_positive_unate | ff | R1 | -0.0583 | -0.0230 | -0.0098 | -0.4119 | -0.0788 | -0.0128 |
| fa_1 | B_COUT_positive_unate | ss | R1 | -0.6394 | -0.1065 | +0.0234 | -3.1695 | -0.2202 | +0.0036 |
| fa_1 | B_COUT_positive_unate | tt | R1 | -0.1311 | -0.0367 | +0.0102 | -0.2891 | -0.0683 | +0.0145 |
| fa_1 | B_COUT_positive_unate | ff | R1 | -0.0868 | -0.0234 | +0.0223 | -0.3414 | -0.0703 | +0.0022 |
| fa_1 | B_SUM_negative_unate | ss | R1 | -4.4974 | -0.2613 | +0.0043 | -1.7571 | -0.1425 | -0.0019 |
| fa_1 | B_SUM_negative_unate | tt | R1 | -0.5829 | -0.0814 | +0.0156 | -0.0186 | -0.0044 | +0.0098 |
| fa_1 | B_SUM_negative_unate | ff | R1 | -0.7035 | -0.0857 | -0.0098 | -0.0746 | -0.0130 | +0.0355 |
| fa_1 | B_SUM_positive_unate | ss | R1 | -0.5311 | -0.1092 | +0.0540 | -3.5741 | -0.2223 | +0.0005 |
| fa_1 | B_SUM_positive_unate | tt | R1 | -0.1505 | -0.0458 | +0.0376 | -0.3193 | -0.0637 | +0.0145 |
| fa_1 | B_SUM_positive_unate | ff | R1 | -0.0687 | -0.0249 | -0.0049 | -0.3962 | -0.0715 | -0.0025 |
| fa_1 | CIN_COUT_positive_unate | ss | R1 | -0.6576 | -0.1033 | +0.0219 | -3.0141 | -0.2173 | +0.0052 |
| fa_1 | CIN_COUT_positive_unate | tt | R1 | -0.1219 | -0.0335 | +0.0085 | -0.2729 | -0.0695 | +0.0158 |
| fa_1 | CIN_COUT_positive_unate | ff | R1 | -0.0297 | -0.0114 | +0.0123 | -0.3275 | -0.0726 | +0.0104 |
| fa_1 | CIN_SUM_negative_unate | ss | R1 | -4.2222 | -0.2567 | +0.0054 | -1.7281 | -0.1426 | -0.0021 |
| fa_1 | CIN_SUM_negative_unate | tt | R1 | -0.5483 | -0.0782 | +0.0167 | -0.0171 | -0.0041 | +0.0093 |
| fa_1 | CIN_SUM_negative_unate | ff | R1 | -0.6325 | -0.0852 | +0.0075 | -0.0228 | -0.0066 | +0.0141 |
| fa_1 | CIN_SUM_positive_unate | ss | R1 | -0.6249 | -0.1175 | +0.0671 | -3.6651 | -0.2316 | +0.0005 |
| fa_1 | CIN_SUM_positive_unate | tt | R1 | -0.1620 | -0.0493 | +0.0542 | -0.3359 | -0.0713 | +0.0143 |
| fa_1 | CIN_SUM_positive_unate | ff | R1 | -0.0907 | -0.0291 | -0.0230 | -0.3741 | -0.0713 | +0.0107 |
| mux2i_1 | A0_Y_negative_unate | ss | R1 | -1.6405 | -0.3627 | +0.0085 | +0.0694 | +0.0821 | +0.0765 |
| mux2i_1 | A0_Y_negative_unate | tt | R1 | -0.4911 | -0.1468 | +0.0203 | +0.1122 | +0.1191 | +0.0089 |
| mux2i_1 | A0_Y_negative_unate | ff | R1 | -0.4714 | -0.1545 | -0.0001 | +0.1162 | +0.1298 | -0.0088 |
| mux2i_1 | A1_Y_negative_unate | ss | R1 | -1.6767 | -0.3603 | -0.0136 | +0.0712 | +0.0827 | +0.0845 |
| mux2i_1 | A1_Y_negative_unate | tt | R1 | -0.4949 | -0.1468 | +0.0081 | +0.1128 | +0.1194 | +0.0075 |
| mux2i_1 | A1_Y_negative_unate | ff | R1 | -0.4775 | -0.1551 | -0.0095 | +0.1166 | +0.1294 | -0.0130 |
| mux2i_1 | S_Y_negative_unate | ss | R1 | -1.6410 | -0.3247 | +0.0097 | +0.1615 | +0.1315 | +0.0385 |
| mux2i_1 | S_Y_negative_unate | tt | R1 | -0.5099 | -0.1461 | +0.0118 | +0.1005 | +0.1375 | +0.0015 |
| mux2i_1 | S_Y_negative_unate | ff | R1 | -0.4986 | -0.1434 | -0.0212 | +0.0909 | +0.1229 | -0.0140 |
| mux2i_1 | S_Y_positive_unate | ss | R1 | -1.6018 | -0.2917 | +0.0074 | -0.3658 | -0.1213 | +0.0669 |
| mux2i_1 | S_Y_positive_unate | tt | R1 | -0.2862 | -0.1035 | +0.0154 | +0.0107 | +0.0088 | +0.0122 |
| mux2i_1 | S_Y_positive_unate | ff | R1 | -0.1927 | -0.0742 | -0.0186 | +0.0165 | +0.0150 | -0.0116 |
| sdfxtp_1 | CLK_Q_non_unate | ss | R2 | -2.1542 | -0.1995 | +0.0104 | -1.4586 | -0.1562 | +0.0744 |
| sdfxtp_1 | CLK_Q_non_unate | tt | R2 | -0.2608 | -0.0525 | +0.0197 | -0.0379 | -0.0122 | +0.0271 |
| sdfxtp_1 | CLK_Q_non_unate | ff | R2 | -0.1468 | -0.0333 | -0.0020 | +0.0290 | +0.0095 | +0.0146 |

No median difference of the kit slope from the direct one exceeds 0.085 %/C, but on the cell_fall delays at ss that is as large as the slope itself. On mux2i_1 A1 to Y at ss the fitted cell_fall slope is +0.0827 %/C and the kit's lies 0.0845 %/C above the direct one, so the kit's slope is about twice the direct one there, and A0 to Y is alike. The median slope of the rise delays is negative on every arc and process, and the cell_fall delays of dfxtp_1 and sdfxtp_1 CLK to Q at ss fall with heat as well.

## 3 Inversion

A point inverts where its delay at 125 C lies below that at -40 C by more than 2 ps and 1%. The table gives, per arc, the number of supplies of each process with at least one inverted point, out of six at ss, one at tt and four at ff. It also gives the supply where the median delay slope over all points of the arc, rise and fall pooled, changes sign, narrowed by three bisection decks.

| cell | arc | run | supplies with inverted points | median slope changes sign |
|---|---|---|---|---|
| a2111oi_2 | A1_Y_negative_unate | R2 | ss 6, tt 1, ff 4 | ff between 1.900 and 1.920 V (-0.0026 and +0.0009 ps/C), 3 bisection decks |
| a2111oi_2 | A2_Y_negative_unate | R2 | ss 6, tt 1, ff 4 | none |
| a2111oi_2 | B1_Y_negative_unate | R2 | ss 6, tt 1, ff 4 | none |
| a2111oi_2 | C1_Y_negative_unate | R2 | ss 6, tt 1, ff 4 | none |
| a2111oi_2 | D1_Y_negative_unate | R2 | ss 6, tt 1, ff 4 | none |
| clkbuf_8 | A_X_positive_unate | R1 | ss 6, tt 1, ff 4 | ff between 1.760 and 1.790 V (-0.0133 and +0.0003 ps/C), 3 bisection decks |
| dfxtp_1 | CLK_Q_non_unate | R2 | ss 6, tt 1, ff 3 | ff between 1.790 and 1.810 V (-0.0123 and +0.0014 ps/C), 3 bisection decks |
| ebufn_4 | A_Z_positive_unate | R1 | ss 6, tt 1, ff 4 | ff between 1.810 and 1.840 V (-0.0054 and +0.0054 ps/C), 3 bisection decks |
| ebufn_4 | TE_B_Z_negative_unate | R1 | ss 6, tt 1, ff 4 | none |
| fa_1 | A_COUT_positive_unate | R1 | ss 6, tt 1, ff 4 | none |
| fa_1 | A_SUM_negative_unate | R1 | ss 6, tt 1, ff 4 | none |
| fa_1 | A_SUM_positive_unate | R1 | ss 6, tt 1, ff 4 | none |
| fa_1 | B_COUT_positive_unate | R1 | ss 6, tt 1, ff 4 | none |
| fa_1 | B_SUM_negative_unate | R1 | ss 6, tt 1, ff 4 | none |
| fa_1 | B_SUM_positive_unate | R1 | ss 6, tt 1, ff 4 | none |
| fa_1 | CIN_COUT_positive_unate | R1 | ss 6, tt 1, ff 4 | none |
| fa_1 | CIN_SUM_negative_unate | R1 | ss 6, tt 1, ff 4 | none |
| fa_1 | CIN_SUM_positive_unate | R1 | ss 6, tt 1, ff 4 | none |
| mux2i_1 | A0_Y_negative_unate | R1 | ss 6, tt 1, ff 4 | ff between 1.920 and 1.950 V (-0.0014 and +0.0003 ps/C), 3 bisection decks |
| mux2i_1 | A1_Y_negative_unate | R1 | ss 6, tt 1, ff 4 | none |
| mux2i_1 | S_Y_negative_unate | R1 | ss 6, tt 1, ff 4 | ff between 1.790 and 1.810 V (-0.0029 and +0.0004 ps/C), 3 bisection decks |
| mux2i_1 | S_Y_positive_unate | R1 | ss 6, tt 1, ff 4 | none |
| sdfxtp_1 | CLK_Q_non_unate | R2 | ss 6, tt 1, ff 3 | ff between 1.790 and 1.810 V (-0.0148 and +0.0014 ps/C), 3 bisection decks |

Every arc has inverted points at every supply run but dfxtp_1 and sdfxtp_1 CLK to Q at ff 1.95 V, where none of their points inverts. fa_1 A to COUT, the known candidate at 1.60 V, inverts at 26 of its 32 point and kind pairs there. At ss and tt the pooled median slope stays negative over the whole range. At ff it turns positive at the upper supplies for seven of the 24 arcs, but the medians on either side are at most 0.015 ps/C in size and come from rise and fall slopes of opposite sign, so the pooled change is no crossover of either delay kind. Both runs predate the finding's per-kind sign change, worst temperature and kit ratio, which wait for the next run of the full sample.

## 4 Holes

R2 left no hole. R1 lost five first-pass points, which left a2111oi_2 C1 to Y at ss and sdfxtp_1 CLK to Q at ff without figures; R2 ran every one of them. The table gives them.

| cell and arc | process | temperature and supply | side state | slew (ns) | load (pF) |
|---|---|---|---|---:|---:|
| a2111oi_2 C1 to Y | ss | -40 C, 1.76 V | A1=0 A2=0 B1=0 D1=0 | 0.01 | 0.0016607 |
| a2111oi_2 C1 to Y | ss | -40 C, 1.76 V | A1=0 A2=1 B1=0 D1=0 | 0.01 | 0.0016607 |
| a2111oi_2 C1 to Y | ss | -40 C, 1.76 V | A1=1 A2=0 B1=0 D1=0 | 0.01 | 0.0016607 |
| sdfxtp_1 CLK to Q | ff | -40 C, 1.95 V | SCD toggled, D=1 SCE=1 | 0.053133 | 0.0005 |
| sdfxtp_1 CLK to Q | ff | 125 C, 1.95 V | D toggled, SCD=0 SCE=0 | 0.053133 | 0.0005 |

The a2111oi_2 points stopped 114 ulps short of a stop placed half a step off a grid counted from zero, which fell on ngspice's own grid; replayed at f1be74d they fail the same way, and the stop now lies clear of that grid (Characterisation method, section 6). The sdfxtp_1 points were not replayed at f1be74d. The bench of 94083ac first failed at the same two points on two hazards that R1's bench shared: the zone pulse's period of three spacings, printed apart from the spacing, left two of its corners 2e-18 s apart, and gmin stepping gave up the nodesets of the stored level (Flip-flop start state, section 6). Both are fixed in R2's bench.

## 5 Not run

The mapping cells inv_1 and nand2_1 were in neither run. They ran in the full sample at commit 763139c, and their figures stand in the version of this report at commit ed36433. ebufn_4's earlier run of its own (`reports/temperature_ebufn_4.md`, ab0ad10) is superseded by R1.
