<!-- ----------------------------------------------------------------------------
  slew_tail.md    far-end slew tail on RC wires
---------------------------------------------------------------------------- -->

# Slew tail on RC wires

## 1 Run

The report holds two runs of the full sample. The first, `scaling-audit audit --finding slew-tail --sample full` at commit ca1ac1048e44, drove the combinational arcs of a2111oi_2, mux2i_1, fa_1 and clkbuf_8. It took 42 decks and 1134 transients, with 665 core-s of ngspice CPU time against 583 core-s estimated, and left 0 holes. The second, `scaling-audit audit --finding slew-tail --sample full --cells ebufn_4 sdfxtp_1` at commit 6e033f77e8c6, drove the three arcs of ebufn_4 and sdfxtp_1 that drive a wire. It took 6 decks and 162 transients, with 262 core-s against 327 core-s estimated, in 250 s of wall time on two ngspice processes, and left 0 holes. Section 4 and the first 19 rows of section 3 come from the first run, the last three rows of section 3 from the second, and both runs used the wires of section 2.

Each arc drives a 10-section met2 line into a receiving cell at tt_025C_1v80, over every side state, and each point keeps the state of the latest far-end arrival for its far-end edge. ebufn_4 drives the wire from A with TE_B low, and from its enable arc, which starts with Z released and the wire held at the opposite level through 1 kohm. The hold is let go in 1 ps as the enable ramp begins. The disable arc TE_B_Z_positive_unate is not run, because it releases Z and the wire's edge is then set by whatever else holds the net. The windows of ebufn_4 are sized from the shipped tables at the wire and receiver capacitance plus Z's shipped pin capacitance, which the kit's index counts, and the deck adds nothing for Z, because the extracted netlist already holds it. CLK to Q of sdfxtp_1 runs on the flip-flop bench of the characterisation. The first clock edge sets the opposite level, the data pin toggles as the clock falls, and the measured clock edge follows at least 5 ns of clock low.

The hidden tail is the time from the upper slew threshold to 98% of the swing, less the same time on a straight ramp of the measured slew. The receiver is run twice, once on the far-end waveform and once on that ramp in place of the wire, and the delay difference is the first less the second.

## 2 Wires

The table gives each wire, read from `sky130_fd_sc_hd__nom.tlef` at the minimum width of met2. Every receiver output carries 5 fF.

| length (um) | R (ohm) | C (fF) |
|---:|---:|---:|
| 500 | 446.4 | 38.94 |
| 1000 | 892.9 | 77.89 |
| 2000 | 1785.7 | 155.78 |

## 3 Arcs

The table gives, per arc, the largest hidden tail and the largest receiver delay difference in magnitude over its points. The last three rows come from the second run.

| cell | arc | points | hidden tail (ps) | share of slew | delay difference (ps) | % |
|---|---|---:|---:|---:|---:|---:|
| a2111oi_2 | A1_Y_negative_unate | 36 | 2635.12 | 75% | -16.53 | -7.5 |
| a2111oi_2 | A2_Y_negative_unate | 36 | 2631.31 | 74% | 13.65 | +6.8 |
| a2111oi_2 | B1_Y_negative_unate | 36 | 2631.33 | 74% | 16.20 | +7.9 |
| a2111oi_2 | C1_Y_negative_unate | 36 | 2631.33 | 74% | 17.12 | +8.5 |
| a2111oi_2 | D1_Y_negative_unate | 36 | 2631.33 | 74% | 17.96 | +9.0 |
| mux2i_1 | A0_Y_negative_unate | 36 | 2537.36 | 73% | -15.20 | -7.0 |
| mux2i_1 | A1_Y_negative_unate | 36 | 2533.47 | 73% | -15.56 | -7.2 |
| mux2i_1 | S_Y_negative_unate | 36 | 2537.34 | 73% | 12.57 | +68.7 |
| mux2i_1 | S_Y_positive_unate | 36 | 2533.43 | 73% | 12.54 | +68.2 |
| fa_1 | A_COUT_positive_unate | 36 | 1368.03 | 78% | 4.98 | +5.1 |
| fa_1 | B_COUT_positive_unate | 36 | 1368.02 | 78% | 4.97 | +5.1 |
| fa_1 | CIN_COUT_positive_unate | 36 | 1368.02 | 78% | 4.94 | +5.1 |
| fa_1 | A_SUM_positive_unate | 36 | 1368.51 | 77% | 4.99 | +5.2 |
| fa_1 | A_SUM_negative_unate | 36 | 1368.49 | 78% | 7.19 | +3.4 |
| fa_1 | B_SUM_positive_unate | 36 | 1368.50 | 77% | 4.91 | +5.1 |
| fa_1 | B_SUM_negative_unate | 36 | 1368.54 | 78% | 6.94 | +3.3 |
| fa_1 | CIN_SUM_positive_unate | 36 | 1368.51 | 77% | 4.99 | +5.2 |
| fa_1 | CIN_SUM_negative_unate | 36 | 1368.54 | 78% | 6.69 | +3.2 |
| clkbuf_8 | A_X_positive_unate | 36 | 359.57 | 114% | 26.62 | +12.2 |
| ebufn_4 | A_Z_positive_unate | 36 | 823.07 | 86% | 18.58 | +9.7 |
| ebufn_4 | TE_B_Z_negative_unate | 36 | 823.06 | 86% | 19.31 | +10.2 |
| sdfxtp_1 | CLK_Q_non_unate | 36 | 1368.07 | 78% | 14.26 | +7.3 |

## 4 Worst points

The table gives the five largest hidden tails over every arc of the first run. No point of the second run enters it, because its largest hidden tail is 1368.07 ps (sdfxtp_1 CLK_Q_non_unate into clkbuf_8 on 2000 um at an input slew of 0.2 ns, far-end rise).

| cell | arc | receiver | wire (um) | input slew (ns) | far edge | slew (ps) | hidden (ps) | receiver wire (ps) | receiver ramp (ps) |
|---|---|---|---:|---:|---|---:|---:|---:|---:|
| a2111oi_2 | A1_Y_negative_unate | clkbuf_8 | 2000 | 0.05 | rise | 3536.79 | 2635.12 | 332.91 | 329.92 |
| a2111oi_2 | A1_Y_negative_unate | clkbuf_8 | 2000 | 0.8 | rise | 3536.82 | 2635.10 | 332.85 | 329.92 |
| a2111oi_2 | A1_Y_negative_unate | clkbuf_8 | 2000 | 0.2 | rise | 3536.82 | 2635.10 | 332.79 | 329.92 |
| a2111oi_2 | D1_Y_negative_unate | clkbuf_8 | 2000 | 0.2 | rise | 3573.73 | 2631.33 | 332.41 | 329.64 |
| a2111oi_2 | B1_Y_negative_unate | clkbuf_8 | 2000 | 0.05 | rise | 3573.70 | 2631.33 | 332.40 | 329.64 |
