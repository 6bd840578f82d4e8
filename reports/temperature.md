<!-- ----------------------------------------------------------------------------
  temperature.md    temperature slope and inversion of five cells
---------------------------------------------------------------------------- -->

# Temperature slope and inversion

## 1 Runs

The full sample of the temperature finding was run on five of the nine cells in the three runs of the table below, and on ebufn_4 in a run of its own (`reports/temperature_ebufn_4.md`). The first two ran the code of commit 763139c, whose first pass ran every side state at every supply of the process. Their generated summaries name the commit that was checked out when they were written (864d74a for the second run), because the revision was read at the end of a run until commit 5f8bb38. The third ran the code of commit c30d06e, whose first pass ran at the lowest and highest supply of each process only. Its second pass left the end temperatures out on the other supplies, so the three arcs of a2111oi_2 with three side states (B1, C1 and D1 to Y) have slopes at ss 1.28 and 1.76 V, tt 1.80 V and ff 1.56 and 1.95 V only, and the ss kit comparison, whose supplies are 1.40 and 1.60 V, is empty for them. The finding dropped those points without a word. Commit 70536d1 runs the end temperatures on every supply and fails on a point without a delay, and the three arcs were not run again.

| command | cells | decks | transients | core-s | estimated core-s | holes |
|---|---|---:|---:|---:|---:|---:|
| `scaling-audit audit --finding temperature --sample full --cells inv_1 --jobs 2` | inv_1 | 8 | 4,288 | 161 | 341 | 0 |
| `scaling-audit audit --finding temperature --sample full --cells nand2_1 clkbuf_8 mux2i_1 --jobs 2` | nand2_1, clkbuf_8, mux2i_1 | 56 | 29,888 | 3,637 | 2,504 | 0 |
| `scaling-audit audit --finding temperature --sample full --cells a2111oi_2 --jobs 4` | a2111oi_2 | 37 | 19,136 | 9,466 | 5,722 | 0 |

Both runs cover every shipped supply (ss 1.28, 1.35, 1.40, 1.44, 1.60 and 1.76 V, tt 1.80 V, ff 1.56, 1.65, 1.76 and 1.95 V) at -55, -40, -20, 0, 25, 55, 85, 100, 125 and 150 C, on a 4 by 4 subset of each arc's evaluation points. The runs at -55 and 150 C are flagged extrapolated and left out of every slope. The second and third runs shared the machine with other work (load average 7 to 14 on 8 cores), so their CPU time is higher than on a quiet machine.

## 2 Slopes against the kit

A slope is the least-squares fit of the delay over -40 to 125 C on the side state that is slowest at the point. The kit slope is read from the two shipped tables at one supply (ss 1.40 and 1.60 V at -40 and 100 C, tt 1.80 V at 25 and 100 C, ff 1.65 and 1.95 V at -40 and 100 C), and the direct slope beside it is taken over the same two temperatures. The table gives, per arc and process, the median fitted slope of each delay kind and the median of the kit slope less the direct one.

| cell | arc | process | cell_rise ps/C | %/C | kit - direct %/C | cell_fall ps/C | %/C | kit - direct %/C |
|---|---|---|---:|---:|---:|---:|---:|---:|
| a2111oi_2 | A1_Y_negative_unate | ss | -2.6313 | -0.3414 | -0.0024 | +0.1612 | +0.1483 | +0.0413 |
| a2111oi_2 | A1_Y_negative_unate | tt | -0.6006 | -0.1424 | +0.0097 | +0.1087 | +0.1324 | -0.0071 |
| a2111oi_2 | A1_Y_negative_unate | ff | -0.6608 | -0.1568 | -0.0106 | +0.1188 | +0.1393 | -0.0132 |
| a2111oi_2 | A2_Y_negative_unate | ss | -3.0583 | -0.3495 | -0.0019 | +0.1676 | +0.1499 | +0.0428 |
| a2111oi_2 | A2_Y_negative_unate | tt | -0.6669 | -0.1426 | +0.0119 | +0.0990 | +0.1342 | -0.0142 |
| a2111oi_2 | A2_Y_negative_unate | ff | -0.7354 | -0.1599 | -0.0079 | +0.0737 | +0.1325 | -0.0341 |
| a2111oi_2 | B1_Y_negative_unate | ss | -4.2837 | -0.3494 | - | +0.0530 | +0.0815 | - |
| a2111oi_2 | B1_Y_negative_unate | tt | -0.6737 | -0.1495 | +0.0168 | +0.0397 | +0.0745 | -0.0120 |
| a2111oi_2 | B1_Y_negative_unate | ff | -0.7712 | -0.1719 | +0.0009 | +0.0485 | +0.1002 | -0.0220 |
| a2111oi_2 | C1_Y_negative_unate | ss | -3.9847 | -0.3682 | - | +0.0469 | +0.0740 | - |
| a2111oi_2 | C1_Y_negative_unate | tt | -0.6681 | -0.1550 | +0.0155 | +0.0372 | +0.0705 | -0.0035 |
| a2111oi_2 | C1_Y_negative_unate | ff | -0.7174 | -0.1753 | +0.0064 | +0.0443 | +0.1005 | -0.0094 |
| a2111oi_2 | D1_Y_negative_unate | ss | -3.4503 | -0.3687 | - | +0.0244 | +0.0378 | - |
| a2111oi_2 | D1_Y_negative_unate | tt | -0.6139 | -0.1622 | +0.0164 | +0.0235 | +0.0591 | -0.0061 |
| a2111oi_2 | D1_Y_negative_unate | ff | -0.6102 | -0.1760 | +0.0128 | +0.0337 | +0.0897 | -0.0096 |
| clkbuf_8 | A_X_positive_unate | ss | -0.3629 | -0.0911 | -0.0089 | -0.8122 | -0.1719 | -0.0033 |
| clkbuf_8 | A_X_positive_unate | tt | -0.0567 | -0.0265 | -0.0013 | -0.1022 | -0.0749 | +0.0071 |
| clkbuf_8 | A_X_positive_unate | ff | -0.0026 | -0.0022 | -0.0124 | -0.0729 | -0.0505 | -0.0251 |
| inv_1 | A_Y_negative_unate | ss | -1.0783 | -0.3180 | +0.0289 | +0.0313 | +0.0566 | +0.0490 |
| inv_1 | A_Y_negative_unate | tt | -0.3792 | -0.1288 | +0.0174 | +0.0625 | +0.0849 | +0.0121 |
| inv_1 | A_Y_negative_unate | ff | -0.2779 | -0.0986 | -0.0448 | +0.0735 | +0.0985 | +0.0058 |
| mux2i_1 | A0_Y_negative_unate | ss | -1.6413 | -0.3628 | +0.0084 | +0.0696 | +0.0823 | +0.0761 |
| mux2i_1 | A0_Y_negative_unate | tt | -0.4911 | -0.1468 | +0.0203 | +0.1122 | +0.1191 | +0.0087 |
| mux2i_1 | A0_Y_negative_unate | ff | -0.4714 | -0.1545 | -0.0001 | +0.1162 | +0.1298 | -0.0088 |
| mux2i_1 | A1_Y_negative_unate | ss | -1.6766 | -0.3603 | -0.0136 | +0.0714 | +0.0828 | +0.0844 |
| mux2i_1 | A1_Y_negative_unate | tt | -0.4949 | -0.1468 | +0.0078 | +0.1127 | +0.1194 | +0.0068 |
| mux2i_1 | A1_Y_negative_unate | ff | -0.4771 | -0.1551 | -0.0095 | +0.1166 | +0.1294 | -0.0130 |
| mux2i_1 | S_Y_negative_unate | ss | -1.6399 | -0.3245 | +0.0092 | +0.1616 | +0.1315 | +0.0386 |
| mux2i_1 | S_Y_negative_unate | tt | -0.5099 | -0.1461 | +0.0118 | +0.1005 | +0.1375 | +0.0014 |
| mux2i_1 | S_Y_negative_unate | ff | -0.4985 | -0.1434 | -0.0212 | +0.0910 | +0.1229 | -0.0140 |
| mux2i_1 | S_Y_positive_unate | ss | -1.6010 | -0.2917 | +0.0073 | -0.3659 | -0.1213 | +0.0668 |
| mux2i_1 | S_Y_positive_unate | tt | -0.2860 | -0.1035 | +0.0154 | +0.0107 | +0.0088 | +0.0122 |
| mux2i_1 | S_Y_positive_unate | ff | -0.1927 | -0.0742 | -0.0186 | +0.0165 | +0.0150 | -0.0112 |
| nand2_1 | A_Y_negative_unate | ss | -1.0951 | -0.3104 | +0.0142 | +0.0936 | +0.0927 | +0.0389 |
| nand2_1 | A_Y_negative_unate | tt | -0.3751 | -0.1269 | +0.0114 | +0.1889 | +0.1308 | +0.0147 |
| nand2_1 | A_Y_negative_unate | ff | -0.2815 | -0.0967 | -0.0467 | +0.1768 | +0.1465 | -0.0024 |
| nand2_1 | B_Y_negative_unate | ss | -1.1471 | -0.2953 | +0.0155 | +0.0961 | +0.0958 | +0.0424 |
| nand2_1 | B_Y_negative_unate | tt | -0.3823 | -0.1270 | +0.0154 | +0.0696 | +0.0960 | +0.0124 |
| nand2_1 | B_Y_negative_unate | ff | -0.2845 | -0.0938 | -0.0447 | +0.1183 | +0.1261 | -0.0076 |

The kit's two-temperature slopes follow the direct ones closely: no median difference exceeds 0.085 %/C, and the largest sit on the cell_fall delays at ss. A dash marks an arc and process with no point beside the kit. The median slope of the rise delays is negative on every arc and process.

## 3 Inversion

A point inverts where its delay at 125 C lies below that at -40 C by more than 2 ps and 1%. The table gives, per arc, the number of supplies of each process with at least one inverted point, and the supply where the median delay slope over all points of the arc changes sign, narrowed by three bisection decks at 10 mV steps.

| cell | arc | supplies with inverted points | median slope changes sign |
|---|---|---|---|
| a2111oi_2 | A1_Y_negative_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | ff between 1.900 and 1.920 V |
| a2111oi_2 | A2_Y_negative_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | none |
| a2111oi_2 | B1_Y_negative_unate | ss 2 of 2 run, tt 1 of 1, ff 2 of 2 run | none over the supplies run |
| a2111oi_2 | C1_Y_negative_unate | ss 2 of 2 run, tt 1 of 1, ff 2 of 2 run | none over the supplies run |
| a2111oi_2 | D1_Y_negative_unate | ss 2 of 2 run, tt 1 of 1, ff 2 of 2 run | none over the supplies run |
| clkbuf_8 | A_X_positive_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | ff between 1.760 and 1.790 V |
| inv_1 | A_Y_negative_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | ff between 1.730 and 1.740 V |
| mux2i_1 | A0_Y_negative_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | ff between 1.920 and 1.950 V |
| mux2i_1 | A1_Y_negative_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | none |
| mux2i_1 | S_Y_negative_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | ff between 1.790 and 1.810 V |
| mux2i_1 | S_Y_positive_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | none |
| nand2_1 | A_Y_negative_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | ff between 1.640 and 1.650 V |
| nand2_1 | B_Y_negative_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | ff between 1.790 and 1.810 V |

Every arc has inverted points at every supply run. At ss and tt the median slope stays negative over the whole range, and at ff it turns positive at the upper supplies for seven of the thirteen arcs. The median pools both delay kinds over all points, and the fall delays of these arcs mostly rise with temperature, so the median turns positive where they outweigh the falling rise delays.

## 4 Not run

fa_1, sdfxtp_1 and dfxtp_1 were not run. Their estimates are about 10,000, 4,600 and 4,100 core-s, and the a2111oi_2 run took 1.65 times its estimate, so the rest would take about 25,000 core-s. With the 13,264 core-s of the three runs above and the 1,941 core-s of ebufn_4, the whole sample comes to about four times its allowance of 10,000 core-s. The fa_1 A to COUT rise arc at 1.60 V, which fell from 311 ps at -40 C to 298 ps at 125 C in a first trial, is among them. Each stands on the pending list.
