<!-- ----------------------------------------------------------------------------
  temperature.md    temperature slope and inversion of the first four cells
---------------------------------------------------------------------------- -->

# Temperature slope and inversion

## 1 Runs

The full sample of the temperature finding was run on four of the nine cells, as two commands on the code of commit 763139c. The table gives both runs. Each generated summary names the commit that was checked out when it was written (864d74a for the second run), because the revision was read at the end of a run until commit 5f8bb38. The code that ran was that of 763139c in both, so the first pass ran every side state at every supply of the process, where the finding now runs it at the lowest and highest supply only.

| command | cells | decks | transients | core-s | estimated core-s | holes |
|---|---|---:|---:|---:|---:|---:|
| `scaling-audit audit --finding temperature --sample full --cells inv_1 --jobs 2` | inv_1 | 8 | 4,288 | 161 | 341 | 0 |
| `scaling-audit audit --finding temperature --sample full --cells nand2_1 clkbuf_8 mux2i_1 --jobs 2` | nand2_1, clkbuf_8, mux2i_1 | 56 | 29,888 | 3,637 | 2,504 | 0 |

Both runs cover every shipped supply (ss 1.28, 1.35, 1.40, 1.44, 1.60 and 1.76 V, tt 1.80 V, ff 1.56, 1.65, 1.76 and 1.95 V) at -55, -40, -20, 0, 25, 55, 85, 100, 125 and 150 C, on a 4 by 4 subset of each arc's evaluation points. The runs at -55 and 150 C are flagged extrapolated and left out of every slope. The second run shared the machine with other work (load average 9 to 14 on 8 cores), so its CPU time is higher than on a quiet machine.

## 2 Slopes against the kit

A slope is the least-squares fit of the delay over -40 to 125 C on the side state that is slowest at the point. The kit slope is read from the two shipped tables at one supply (ss 1.40 and 1.60 V at -40 and 100 C, tt 1.80 V at 25 and 100 C, ff 1.65 and 1.95 V at -40 and 100 C), and the direct slope beside it is taken over the same two temperatures. The table gives, per arc and process, the median fitted slope of each delay kind and the median of the kit slope less the direct one.

| cell | arc | process | cell_rise ps/C | %/C | kit - direct %/C | cell_fall ps/C | %/C | kit - direct %/C |
|---|---|---|---:|---:|---:|---:|---:|---:|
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

The kit's two-temperature slopes follow the direct ones closely: no median difference exceeds 0.085 %/C, and the largest sit on the cell_fall delays at ss. The median slope of the rise delays is negative on every arc and process.

## 3 Inversion

A point inverts where its delay at 125 C lies below that at -40 C by more than 2 ps and 1%. The table gives, per arc, the number of supplies of each process with at least one inverted point, and the supply where the median delay slope over all points of the arc changes sign, narrowed by three bisection decks at 10 mV steps.

| cell | arc | supplies with inverted points | median slope changes sign |
|---|---|---|---|
| clkbuf_8 | A_X_positive_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | ff between 1.760 and 1.790 V |
| inv_1 | A_Y_negative_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | ff between 1.730 and 1.740 V |
| mux2i_1 | A0_Y_negative_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | ff between 1.920 and 1.950 V |
| mux2i_1 | A1_Y_negative_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | none |
| mux2i_1 | S_Y_negative_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | ff between 1.790 and 1.810 V |
| mux2i_1 | S_Y_positive_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | none |
| nand2_1 | A_Y_negative_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | ff between 1.640 and 1.650 V |
| nand2_1 | B_Y_negative_unate | ss 6 of 6, tt 1 of 1, ff 4 of 4 | ff between 1.790 and 1.810 V |

Every arc has inverted points at every supply run. At ss and tt the median slope stays negative over the whole range, and at ff it turns positive at the upper supplies for six of the eight arcs. The median pools both delay kinds over all points, and the fall delays of these arcs mostly rise with temperature, so the median turns positive where they outweigh the falling rise delays.

## 4 Not run

a2111oi_2, fa_1, sdfxtp_1 and dfxtp_1 were not run. Their estimates are about 5,700, 10,000, 4,600 and 4,100 core-s. The second run above took 1.45 times its estimate, and the flip-flop bench costs about 1.37 core-s an edge against the estimate's 0.8, so the rest would take about 37,000 core-s, and the whole sample about four times its allowance of 10,000 core-s. The fa_1 A to COUT rise arc at 1.60 V, which the issue names as a candidate, is among them. ebufn_4 is left out because its direct runs do not place the kit's own Z capacitance of each supply and temperature. Each stands on the pending list.
