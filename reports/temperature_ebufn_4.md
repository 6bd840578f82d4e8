<!-- ----------------------------------------------------------------------------
  temperature_ebufn_4.md    temperature slope of ebufn_4, full sample
---------------------------------------------------------------------------- -->

# Temperature slope

## 1 Run

The figures below were made by `scaling-audit audit --finding temperature --sample full --cells ebufn_4` at commit ab0ad100e2aa. It covered ebufn_4 at ss 1.28, 1.35, 1.40, 1.44, 1.60, 1.76 V; tt 1.80 V; ff 1.56, 1.65, 1.76, 1.95 V, with direct runs at -55 C extrapolated, -40 C, -20 C, 0 C, 25 C, 55 C, 85 C, 100 C, 125 C, 150 C extrapolated. It ran 13 decks and 7808 transients in 1941 core-s of ngspice CPU time, against 2198 core-s estimated, and left 0 holes.

A slope is the least-squares fit over -40, -20, 0, 25, 55, 85, 100, 125 C of the delay of the side state that is slowest at the point, and %/C is taken of the mean delay over those temperatures. The runs at -55 C extrapolated, 150 C extrapolated are left out of every slope. The kit slope is read from the two shipped tables at one supply, and the direct slope beside it is taken over the same two temperatures. A point inverts where its delay at 125 C is lower than at -40 C by more than 2 ps and 1%.

## 2 Arcs

The table gives, per arc and table kind, the fitted points, the median slope, the median difference of the kit slope from the direct one and the worst such point.

| cell | arc | process | kind | points | median ps/C | median %/C | kit - direct median %/C | worst point |
|---|---|---|---|---:|---:|---:|---:|---|
| ebufn_4 | A_Z_positive_unate | ss | cell_rise | 96 | -0.7635 | -0.1974 | +0.0014 | 1.60 V, slew 0.63 ns, load 0.005853 pF, kit -0.0481 against -0.0738 %/C |
| ebufn_4 | A_Z_positive_unate | ss | cell_fall | 96 | -0.9928 | -0.1895 | +0.0307 | 1.40 V, slew 0.01 ns, load 0.09622 pF, kit -0.0758 against -0.1439 %/C |
| ebufn_4 | A_Z_positive_unate | ss | rise_transition | 96 | -0.7619 | -0.3446 | -0.0084 | 1.60 V, slew 0.63 ns, load 0.005853 pF, kit -0.0542 against -0.0155 %/C |
| ebufn_4 | A_Z_positive_unate | ss | fall_transition | 96 | +0.0126 | +0.0127 | +0.0519 | 1.40 V, slew 0.63 ns, load 0.005853 pF, kit -0.0832 against -0.2136 %/C |
| ebufn_4 | TE_B_Z_negative_unate | ss | cell_rise | 96 | -1.1875 | -0.3054 | -0.0095 | 1.60 V, slew 0.63 ns, load 0.005853 pF, kit -0.2769 against -0.3022 %/C |
| ebufn_4 | TE_B_Z_negative_unate | ss | cell_fall | 96 | -0.7238 | -0.1910 | +0.0374 | 1.40 V, slew 0.01 ns, load 0.02992 pF, kit -0.1360 against -0.2169 %/C |
| ebufn_4 | TE_B_Z_negative_unate | ss | rise_transition | 96 | -0.7114 | -0.3277 | -0.0057 | 1.40 V, slew 0.63 ns, load 0.005853 pF, kit -0.1847 against -0.1081 %/C |
| ebufn_4 | TE_B_Z_negative_unate | ss | fall_transition | 96 | +0.0489 | +0.0721 | +0.0306 | 1.40 V, slew 0.04729 ns, load 0.005853 pF, kit +0.0322 against -0.0588 %/C |
| ebufn_4 | A_Z_positive_unate | tt | cell_rise | 16 | -0.1576 | -0.0636 | +0.0104 | 1.80 V, slew 1.5 ns, load 0.005704 pF, kit -0.0146 against -0.0523 %/C |
| ebufn_4 | A_Z_positive_unate | tt | cell_fall | 16 | -0.1055 | -0.0661 | +0.0049 | 1.80 V, slew 0.01 ns, load 0.009005 pF, kit -0.0274 against -0.0479 %/C |
| ebufn_4 | A_Z_positive_unate | tt | rise_transition | 16 | -0.0591 | -0.0364 | +0.0278 | 1.80 V, slew 0.2823 ns, load 0.2249 pF, kit -0.0614 against -0.1003 %/C |
| ebufn_4 | A_Z_positive_unate | tt | fall_transition | 16 | +0.0765 | +0.1146 | -0.0027 | 1.80 V, slew 0.01 ns, load 0.005704 pF, kit +0.0591 against +0.0111 %/C |
| ebufn_4 | TE_B_Z_negative_unate | tt | cell_rise | 16 | -0.4194 | -0.1466 | +0.0253 | 1.80 V, slew 1.5 ns, load 0.005704 pF, kit -1.0931 against -1.2829 %/C |
| ebufn_4 | TE_B_Z_negative_unate | tt | cell_fall | 16 | -0.0686 | -0.0626 | +0.0073 | 1.80 V, slew 0.01 ns, load 0.009005 pF, kit -0.0054 against -0.0351 %/C |
| ebufn_4 | TE_B_Z_negative_unate | tt | rise_transition | 16 | -0.0153 | -0.0296 | +0.0311 | 1.80 V, slew 0.01 ns, load 0.005704 pF, kit +0.0621 against +0.0157 %/C |
| ebufn_4 | TE_B_Z_negative_unate | tt | fall_transition | 16 | +0.0761 | +0.1461 | -0.0152 | 1.80 V, slew 0.01 ns, load 0.2249 pF, kit +0.1602 against +0.1976 %/C |
| ebufn_4 | A_Z_positive_unate | ff | cell_rise | 64 | -0.1232 | -0.0450 | -0.0160 | 1.95 V, slew 1.5 ns, load 0.006452 pF, kit +0.4150 against +0.1746 %/C |
| ebufn_4 | A_Z_positive_unate | ff | cell_fall | 64 | -0.0616 | -0.0371 | -0.0230 | 1.95 V, slew 0.01 ns, load 0.006452 pF, kit -0.0090 against +0.0348 %/C |
| ebufn_4 | A_Z_positive_unate | ff | rise_transition | 64 | -0.0721 | -0.0548 | +0.0058 | 1.65 V, slew 1.5 ns, load 0.01136 pF, kit +0.0024 against +0.0510 %/C |
| ebufn_4 | A_Z_positive_unate | ff | fall_transition | 64 | +0.0902 | +0.1117 | -0.0220 | 1.65 V, slew 1.5 ns, load 0.006452 pF, kit -0.0304 against +0.0462 %/C |
| ebufn_4 | TE_B_Z_negative_unate | ff | cell_rise | 64 | -0.4595 | -0.1568 | -0.0187 | 1.95 V, slew 1.5 ns, load 0.006452 pF, kit -6.5721 against -8.6789 %/C |
| ebufn_4 | TE_B_Z_negative_unate | ff | cell_fall | 64 | -0.0586 | -0.0450 | -0.0188 | 1.65 V, slew 1.5 ns, load 0.006452 pF, kit -0.3429 against -0.3800 %/C |
| ebufn_4 | TE_B_Z_negative_unate | ff | rise_transition | 64 | -0.0225 | -0.0340 | +0.0061 | 1.65 V, slew 1.5 ns, load 0.04831 pF, kit +0.0467 against +0.0757 %/C |
| ebufn_4 | TE_B_Z_negative_unate | ff | fall_transition | 64 | +0.0789 | +0.1326 | -0.0337 | 1.95 V, slew 0.2823 ns, load 0.1928 pF, kit +0.1536 against +0.2070 %/C |

## 3 Inversion

The table gives the supplies at which each arc inverts and where its median delay slope changes sign.

| cell | arc | inverts at | median slope changes sign |
|---|---|---|---|
| ebufn_4 | A_Z_positive_unate | ff 1.56 V (27 points); ff 1.65 V (25 points); ff 1.76 V (21 points); ff 1.95 V (14 points); ss 1.28 V (32 points); ss 1.35 V (32 points); ss 1.40 V (32 points); ss 1.44 V (32 points); ss 1.60 V (31 points); ss 1.76 V (24 points); tt 1.80 V (25 points) | ff between 1.810 and 1.840 V (-0.0054 and +0.0054 ps/C), 3 bisection decks |
| ebufn_4 | TE_B_Z_negative_unate | ff 1.56 V (28 points); ff 1.65 V (27 points); ff 1.76 V (25 points); ff 1.95 V (21 points); ss 1.28 V (32 points); ss 1.35 V (32 points); ss 1.40 V (32 points); ss 1.44 V (32 points); ss 1.60 V (29 points); ss 1.76 V (28 points); tt 1.80 V (27 points) | none |

These arcs are listed apart and have no figure.

| cell | arc | reason |
|---|---|---|
| ebufn_4 | TE_B_Z_positive_unate (three_state_disable) | not compared, because the kit does not state its definition of the disable delay |
