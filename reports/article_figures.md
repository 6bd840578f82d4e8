<!-- ----------------------------------------------------------------------------
  article_figures.md    the reference article's figures on our cells
---------------------------------------------------------------------------- -->

# Article figures on the audited cells

## 1 Run

The report holds two runs of the full sample. The first, `scaling-audit audit --finding slew-tail --sample full` at commit ca1ac1048e44, made the rows of clkbuf_8, mux2i_1, a2111oi_2 and fa_1 in sections 3 and 4. The second, `scaling-audit audit --finding slew-tail --sample full --cells ebufn_4 sdfxtp_1` at commit c48f9037ddf9, made the rows of ebufn_4 and sdfxtp_1. It took 8 decks and 282 transients, with 406 core-s of ngspice CPU time against 439 core-s estimated, in 290 s of wall time on two ngspice processes, and left 0 holes. Both counts include the wire decks of the two cells, because the threshold pair needs one far-end waveform of each figure arc. Their per-arc rows are the same to the printed digit as those that the slew-tail report gives from its own run of the two cells.

The report recomputes the figures of the article "Cell models for VDSM timing sign-off" on the audited cells with the article's own definitions, and they gate nothing. The article's values were measured on its own 180-nm technology and are quoted as they stand. The copy comes from a scan, so its Table 1 carries damaged characters.

Each arc runs at tt_025C_1v80 on a lumped load of 0.01 pF with an input slew of 0.1 ns, on the side state of the largest delay at the corner itself. The supplies are 1.710, 1.728, 1.746, 1.764, 1.782, 1.800 V at 25 C, and the temperatures are 25 C and 55 C at 1.800 V. ebufn_4 runs from A with TE_B low. Its load capacitor is the 0.01 pF alone, because the extracted netlist already holds Z's own capacitance, and the shipped tables size its windows at that load plus Z's shipped pin capacitance. sdfxtp_1 runs CLK to Q on the flip-flop bench of the characterisation, and 0.1 ns is its clock slew. The arcs of ebufn_4 and sdfxtp_1 run in the full sample only, to keep the CI sample within its allowance of 300 core-s.

## 2 Definitions

The table gives each figure as it is computed here.

| figure | definition |
|---|---|
| supply drop | slew at 1.710 V over slew at 1.800 V, less 1 |
| line error | largest distance of the slew from the line through both ends of the drop, over the direct slew |
| temperature spread | slew at 55 C over slew at 25 C, less 1 |
| threshold pair | one far-end waveform at the header's pair, and at the article's 40% to 80% pair scaled to the header's span |

## 3 Supply and temperature

The table gives the figures per arc and output edge. The last four rows come from the second run.

| cell | arc | edge | side state | slew (ps) | supply drop | line error | temperature spread |
|---|---|---|---|---:|---:|---:|---:|
| a2111oi_2 | A1_Y_negative_unate | rise | A2=1 B1=0 C1=0 D1=0 | 354.66 | +11.1% | 0.37% | -2.3% |
| a2111oi_2 | A1_Y_negative_unate | fall | A2=1 B1=0 C1=0 D1=0 | 78.68 | +4.6% | 0.19% | +8.2% |
| mux2i_1 | A0_Y_negative_unate | rise | A1=1 S=0 | 274.82 | +10.5% | 0.35% | -2.8% |
| mux2i_1 | A0_Y_negative_unate | fall | A1=0 S=0 | 93.50 | +6.5% | 0.22% | +7.0% |
| fa_1 | A_COUT_positive_unate | rise | B=0 CIN=1 | 127.29 | +9.3% | 0.33% | -1.8% |
| fa_1 | A_COUT_positive_unate | fall | B=0 CIN=1 | 116.45 | +7.5% | 0.24% | +2.4% |
| clkbuf_8 | A_X_positive_unate | rise | - | 32.94 | +8.1% | 0.28% | +1.6% |
| clkbuf_8 | A_X_positive_unate | fall | - | 31.31 | +6.9% | 0.26% | +1.9% |
| ebufn_4 | A_Z_positive_unate | rise | TE_B=0 | 84.42 | +10.2% | 0.35% | -1.9% |
| ebufn_4 | A_Z_positive_unate | fall | TE_B=0 | 45.52 | +7.6% | 0.25% | +3.1% |
| sdfxtp_1 | CLK_Q_non_unate | rise | D toggled, SCD=1 SCE=0 | 121.04 | +9.5% | 0.32% | -2.8% |
| sdfxtp_1 | CLK_Q_non_unate | fall | SCD toggled, D=0 SCE=1 | 56.21 | +6.8% | 0.24% | +3.9% |

## 4 Threshold pair

Each waveform is the far end of one arc on 2000 um of met2 into inv_1, with the slowest input slew of the sample and a far-end rise. The table gives its slew at the header's pair and at the article's 40% to 80% pair scaled to the header's span. The clkbuf_8 row comes from the first run, which printed it as a table of its own, and the last two rows from the second run.

| cell | arc | wire (um) | input slew (ns) | header pair | header (ps) | article, scaled (ps) | difference (ps) |
|---|---|---:|---:|---|---:|---:|---:|
| clkbuf_8 | A_X_positive_unate | 2000 | 0.8 | 20% to 80% | 314.91 | 355.44 | 40.53 |
| ebufn_4 | A_Z_positive_unate | 2000 | 0.8 | 20% to 80% | 943.30 | 1020.78 | 77.48 |
| sdfxtp_1 | CLK_Q_non_unate | 2000 | 0.8 | 20% to 80% | 1739.16 | 1882.76 | 143.60 |

## 5 The article's values

The table quotes the article beside the place it is read from.

| figure | article | where |
|---|---|---|
| supply drop | 15 percent change in slew for a 5 percent variation in voltage | Supply Voltage Variations, text of Figure 3 |
| line error | as much as 10 percent error from the dashed linear reference | Supply Voltage Variations, text of Figure 3 |
| temperature spread | more than 7 percent variation in slew for temperatures that vary by as much as 30 C; Table 1 first row '-2 112', last row '130 143' | Temperature Variations, text and Table 1 |
| threshold pair | 50 picoseconds in slew variation between the global 80 to 20 percent thresholds and the 80 to 40 percent pair | Waveform Shapes, text of Figure 1 |
