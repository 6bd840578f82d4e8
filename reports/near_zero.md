<!-- ----------------------------------------------------------------------------
  near_zero.md    negative and near-zero entries against direct runs
---------------------------------------------------------------------------- -->

# Negative and near-zero entries

## 1 Run

The figures below were made by `scaling-audit audit --finding near-zero --sample full` at commit bb68873325c4. It read every cell_rise and cell_fall entry, three-state enable and disable entries included, of a2111oi_2, mux2i_1, fa_1, ebufn_4, sdfxtp_1, clkbuf_8, inv_1, nand2_1, dfxtp_1 in 16 shipped corners and listed 443 entries below 2 ps. It ran 191 of them and searched 416 arcs of one corner each for missed entries, in 503 decks over 6 rounds and 37392 transients. The ngspice CPU time was 14743 core-s against 11261 core-s estimated before the run and the full sample's allowance of 10000 core-s. The run left 0 holes.

An entry is confirmed where the slowest side state of a direct run at its own corner, slew and load lies within 2 ps of it, and refuted otherwise. A missed entry is a grid point that the direct run puts below 2 ps while the shipped table does not. The direct runs use the combined model library. Each listed entry is run again with `libs.tech/ngspice`, for attribution only, and that column is named `libs.tech/ngspice` wherever it appears. The sensitivity is the delay change when the input's switching point moves by 10 mV, which on the straight input ramp is the ramp time times 10 mV over VDD. Three-state disable entries are listed apart as not comparable, because the kit does not state its definition of that delay. An entry of a three-state output runs with the deck load equal to its index load less the kit's own Z capacitance at the entry's corner, the load that the written library's decks place.

## 2 Counts

The table gives the entries of each cell and corner.

| cell | corner | listed | confirmed | refuted | missed | outside the sample | holes | disable, apart |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| a2111oi_2 | tt_025C_1v80 | 2 | 0 | 2 | 0 | 0 | 0 | 0 |
| a2111oi_2 | tt_100C_1v80 | 2 | 0 | 2 | 0 | 0 | 0 | 0 |
| a2111oi_2 | ff_n40C_1v56 | 3 | 0 | 3 | 0 | 0 | 0 | 0 |
| a2111oi_2 | ff_n40C_1v65 | 9 | 0 | 9 | 0 | 0 | 0 | 0 |
| a2111oi_2 | ff_n40C_1v76 | 17 | 0 | 17 | 0 | 0 | 0 | 0 |
| a2111oi_2 | ff_n40C_1v95 | 35 | 0 | 35 | 0 | 0 | 0 | 0 |
| a2111oi_2 | ff_100C_1v65 | 13 | 0 | 13 | 0 | 0 | 0 | 0 |
| a2111oi_2 | ff_100C_1v95 | 32 | 0 | 32 | 0 | 0 | 0 | 0 |
| ebufn_4 | ss_n40C_1v28 | 0 | 0 | 0 | 0 | 0 | 0 | 21 |
| ebufn_4 | ss_n40C_1v35 | 0 | 0 | 0 | 0 | 0 | 0 | 21 |
| ebufn_4 | ss_n40C_1v40 | 0 | 0 | 0 | 0 | 0 | 0 | 21 |
| ebufn_4 | ss_n40C_1v44 | 0 | 0 | 0 | 0 | 0 | 0 | 21 |
| ebufn_4 | ss_n40C_1v60 | 0 | 0 | 0 | 0 | 0 | 0 | 21 |
| ebufn_4 | ss_n40C_1v76 | 0 | 0 | 0 | 0 | 0 | 0 | 14 |
| ebufn_4 | ss_100C_1v40 | 0 | 0 | 0 | 0 | 0 | 0 | 21 |
| ebufn_4 | ss_100C_1v60 | 0 | 0 | 0 | 0 | 0 | 0 | 14 |
| ebufn_4 | tt_025C_1v80 | 0 | 0 | 0 | 0 | 0 | 0 | 14 |
| ebufn_4 | ff_n40C_1v56 | 0 | 0 | 0 | 0 | 0 | 0 | 21 |
| ebufn_4 | ff_n40C_1v65 | 0 | 0 | 0 | 0 | 0 | 0 | 21 |
| ebufn_4 | ff_n40C_1v76 | 0 | 0 | 0 | 0 | 0 | 0 | 21 |
| ebufn_4 | ff_n40C_1v95 | 0 | 0 | 0 | 0 | 0 | 0 | 21 |
| ebufn_4 | ff_100C_1v95 | 3 | 0 | 3 | 0 | 0 | 0 | 0 |
| fa_1 | ff_100C_1v95 | 2 | 0 | 2 | 0 | 0 | 0 | 0 |
| inv_1 | ss_100C_1v60 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| inv_1 | tt_025C_1v80 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| inv_1 | tt_100C_1v80 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| inv_1 | ff_n40C_1v56 | 1 | 0 | 1 | 0 | 0 | 0 | 0 |
| inv_1 | ff_n40C_1v65 | 2 | 0 | 2 | 0 | 0 | 0 | 0 |
| inv_1 | ff_n40C_1v76 | 4 | 0 | 4 | 0 | 0 | 0 | 0 |
| inv_1 | ff_n40C_1v95 | 6 | 0 | 6 | 0 | 0 | 0 | 0 |
| inv_1 | ff_100C_1v95 | 3 | 0 | 3 | 1 | 0 | 0 | 0 |
| mux2i_1 | ff_n40C_1v65 | 4 | 0 | 4 | 0 | 0 | 0 | 0 |
| mux2i_1 | ff_n40C_1v76 | 8 | 0 | 8 | 0 | 0 | 0 | 0 |
| mux2i_1 | ff_n40C_1v95 | 13 | 0 | 13 | 0 | 0 | 0 | 0 |
| mux2i_1 | ff_100C_1v65 | 1 | 0 | 1 | 0 | 0 | 0 | 0 |
| mux2i_1 | ff_100C_1v95 | 7 | 0 | 7 | 0 | 0 | 0 | 0 |
| nand2_1 | ff_n40C_1v56 | 1 | 0 | 1 | 0 | 0 | 0 | 0 |
| nand2_1 | ff_n40C_1v65 | 3 | 0 | 3 | 0 | 0 | 0 | 0 |
| nand2_1 | ff_n40C_1v76 | 6 | 0 | 6 | 0 | 0 | 0 | 0 |
| nand2_1 | ff_n40C_1v95 | 10 | 0 | 10 | 0 | 0 | 0 | 0 |
| nand2_1 | ff_100C_1v95 | 4 | 0 | 4 | 0 | 0 | 0 | 0 |

The table gives, per cell and corner, the slew and load region of the negative shipped entries and of the negative direct delays on the searched points.

| cell | corner | shipped negative | direct negative |
|---|---|---|---|
| a2111oi_2 | tt_025C_1v80 | 2 at slew 1.5 to 1.5 ns, load 0.5 to 1.1 fF | none |
| a2111oi_2 | tt_100C_1v80 | 2 at slew 1.5 to 1.5 ns, load 0.5 to 1.109 fF | none |
| a2111oi_2 | ff_n40C_1v56 | 3 at slew 1.5 to 1.5 ns, load 0.5 to 2.283 fF | none |
| a2111oi_2 | ff_n40C_1v65 | 9 at slew 1.5 to 1.5 ns, load 0.5 to 5.328 fF | none |
| a2111oi_2 | ff_n40C_1v76 | 17 at slew 0.6507 to 1.5 ns, load 0.5 to 13.07 fF | 2 at slew 1.5 to 1.5 ns, load 0.5 to 1.131 fF |
| a2111oi_2 | ff_n40C_1v95 | 33 at slew 0.2823 to 1.5 ns, load 0.5 to 15.03 fF | 13 at slew 0.6507 to 1.5 ns, load 0.5 to 6.419 fF |
| a2111oi_2 | ff_100C_1v65 | 13 at slew 0.6507 to 1.5 ns, load 0.5 to 5.86 fF | none |
| a2111oi_2 | ff_100C_1v95 | 31 at slew 0.6507 to 1.5 ns, load 0.5 to 15.8 fF | 11 at slew 0.6507 to 1.5 ns, load 0.5 to 6.664 fF |
| ebufn_4 | ss_n40C_1v28 | none | none |
| ebufn_4 | ss_n40C_1v35 | none | none |
| ebufn_4 | ss_n40C_1v40 | none | none |
| ebufn_4 | ss_n40C_1v44 | none | none |
| ebufn_4 | ss_n40C_1v60 | none | none |
| ebufn_4 | ss_n40C_1v76 | none | none |
| ebufn_4 | ss_100C_1v40 | none | none |
| ebufn_4 | ss_100C_1v60 | none | none |
| ebufn_4 | tt_025C_1v80 | none | none |
| ebufn_4 | ff_n40C_1v56 | none | none |
| ebufn_4 | ff_n40C_1v65 | none | none |
| ebufn_4 | ff_n40C_1v76 | none | none |
| ebufn_4 | ff_n40C_1v95 | none | none |
| ebufn_4 | ff_100C_1v95 | 3 at slew 1.5 to 1.5 ns, load 5.754 to 9.569 fF | 3 at slew 1.5 to 1.5 ns, load 5.754 to 9.569 fF |
| fa_1 | ff_100C_1v95 | 2 at slew 1.5 to 1.5 ns, load 0.5 to 1.378 fF | none |
| inv_1 | ss_100C_1v60 | none | 1 at slew 5 to 5 ns, load 0.5 to 0.5 fF |
| inv_1 | tt_025C_1v80 | none | 1 at slew 1.5 to 1.5 ns, load 0.5 to 0.5 fF |
| inv_1 | tt_100C_1v80 | none | 1 at slew 1.5 to 1.5 ns, load 0.5 to 0.5 fF |
| inv_1 | ff_n40C_1v56 | none | none |
| inv_1 | ff_n40C_1v65 | 2 at slew 1.5 to 1.5 ns, load 0.5 to 1.339 fF | none |
| inv_1 | ff_n40C_1v76 | 4 at slew 0.6507 to 1.5 ns, load 0.5 to 3.721 fF | 2 at slew 1.5 to 1.5 ns, load 0.5 to 1.364 fF |
| inv_1 | ff_n40C_1v95 | 5 at slew 0.6507 to 1.5 ns, load 0.5 to 3.899 fF | 5 at slew 0.6507 to 1.5 ns, load 0.5 to 3.899 fF |
| inv_1 | ff_100C_1v95 | 3 at slew 0.6507 to 1.5 ns, load 0.5 to 1.408 fF | 4 at slew 0.6507 to 1.5 ns, load 0.5 to 3.963 fF |
| mux2i_1 | ff_n40C_1v65 | 4 at slew 1.5 to 1.5 ns, load 0.5 to 1.136 fF | none |
| mux2i_1 | ff_n40C_1v76 | 7 at slew 1.5 to 1.5 ns, load 0.5 to 2.721 fF | none |
| mux2i_1 | ff_n40C_1v95 | 13 at slew 0.6507 to 1.5 ns, load 0.5 to 2.913 fF | 6 at slew 1.5 to 1.5 ns, load 0.5 to 1.207 fF |
| mux2i_1 | ff_100C_1v65 | 1 at slew 1.5 to 1.5 ns, load 0.5 to 0.5 fF | none |
| mux2i_1 | ff_100C_1v95 | 7 at slew 1.5 to 1.5 ns, load 0.5 to 3 fF | none |
| nand2_1 | ff_n40C_1v56 | 1 at slew 1.5 to 1.5 ns, load 0.5 to 0.5 fF | none |
| nand2_1 | ff_n40C_1v65 | 3 at slew 1.5 to 1.5 ns, load 0.5 to 1.318 fF | none |
| nand2_1 | ff_n40C_1v76 | 6 at slew 0.6507 to 1.5 ns, load 0.5 to 3.613 fF | 1 at slew 1.5 to 1.5 ns, load 0.5 to 0.5 fF |
| nand2_1 | ff_n40C_1v95 | 10 at slew 0.6507 to 1.5 ns, load 0.5 to 3.812 fF | 6 at slew 0.6507 to 1.5 ns, load 0.5 to 3.812 fF |
| nand2_1 | ff_100C_1v95 | 4 at slew 1.5 to 1.5 ns, load 0.5 to 1.394 fF | 3 at slew 1.5 to 1.5 ns, load 0.5 to 1.394 fF |

## 3 Shipped minus direct

The histograms give shipped minus direct in ps, of the judged entries and of the missed ones, over every cell. The PNG histograms beside the text report hold the same counts per cell.

```
judged entries
  shipped - direct   points
  below -20 ps          178  ########################################
  -20 to -10              4  #
  -10 to -5               3  #
  -5 to -2                0  
  -2 to 0                 0  
  0 to 2                  0  
  2 to 5                  1  #
  5 to 10                 0  
  10 to 20                5  ##
  above 20 ps             0  
```

```
missed entries
  shipped - direct   points
  below -20 ps            0  
  -20 to -10              0  
  -10 to -5               0  
  -5 to -2                0  
  -2 to 0                 0  
  0 to 2                  0  
  2 to 5                  0  
  5 to 10                 1  ##############
  10 to 20                0  
  above 20 ps             3  ########################################
```

## 4 Worst entries

The table gives the worst 0 confirmed entries by the size of shipped minus direct, in ps.

| corner | cell | arc | kind | slew (ns) | load (fF) | shipped | direct | shipped - direct | verdict | libs.tech/ngspice | ps per 10 mV | side state |
|---|---|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|

The table gives the worst 5 refuted entries by the size of shipped minus direct, in ps.

| corner | cell | arc | kind | slew (ns) | load (fF) | shipped | direct | shipped - direct | verdict | libs.tech/ngspice | ps per 10 mV | side state |
|---|---|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|
| ff_100C_1v95 | fa_1 | CIN_SUM_positive_unate | cell_rise | 1.5 | 1.378 | -5.92 | +199.16 | -205.08 | refuted | +146.89 | 12.82 | A=1 B=1 |
| ff_100C_1v95 | fa_1 | CIN_SUM_positive_unate | cell_rise | 1.5 | 0.5 | -14.76 | +188.21 | -202.97 | refuted | +138.84 | 12.82 | A=1 B=1 |
| ff_n40C_1v65 | mux2i_1 | A1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -44.28 | +114.38 | -158.66 | refuted | -21.64 | 15.15 | A0=0 S=1 |
| ff_n40C_1v65 | mux2i_1 | A1_Y_negative_unate | cell_fall | 1.5 | 1.136 | -18.70 | +134.19 | -152.89 | refuted | -5.12 | 15.15 | A0=0 S=1 |
| ff_n40C_1v56 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 2.283 | -4.90 | +138.80 | -143.70 | refuted | +4.92 | 16.03 | A1=1 A2=0 B1=0 C1=0 |

The table gives the worst 4 missed entries, in ps. A missed entry is not run with `libs.tech/ngspice`.

| corner | cell | arc | kind | slew (ns) | load (fF) | shipped | direct | shipped - direct | libs.tech/ngspice | ps per 10 mV | side state |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| ss_100C_1v60 | inv_1 | A_Y_negative_unate | cell_fall | 5 | 0.5 | +526.38 | -7.02 | +533.40 | - | 52.08 | - |
| tt_100C_1v80 | inv_1 | A_Y_negative_unate | cell_fall | 1.5 | 0.5 | +56.94 | -5.32 | +62.26 | - | 13.89 | - |
| tt_025C_1v80 | inv_1 | A_Y_negative_unate | cell_fall | 1.5 | 0.5 | +31.75 | -22.40 | +54.15 | - | 13.89 | - |
| ff_100C_1v95 | inv_1 | A_Y_negative_unate | cell_fall | 1.5 | 3.963 | +4.65 | -2.42 | +7.07 | - | 12.82 | - |

## 5 Judged entries

The table gives every judged entry in ps, with the `libs.tech/ngspice` value for attribution only.

| corner | cell | arc | kind | slew (ns) | load (fF) | shipped | direct | shipped - direct | verdict | libs.tech/ngspice | ps per 10 mV | side state |
|---|---|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|
| tt_025C_1v80 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -15.98 | +13.62 | -29.60 | refuted | -10.11 | 13.89 | A1=1 A2=0 B1=0 C1=0 |
| tt_025C_1v80 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 1.1 | -8.11 | +23.35 | -31.46 | refuted | -0.95 | 13.89 | A1=1 A2=0 B1=0 C1=0 |
| tt_100C_1v80 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -23.45 | +9.80 | -33.24 | refuted | -14.73 | 13.89 | A1=1 A2=0 B1=0 C1=0 |
| tt_100C_1v80 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 1.109 | -14.00 | +19.08 | -33.08 | refuted | -5.96 | 13.89 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v56 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -33.16 | +108.62 | -141.78 | refuted | -21.38 | 16.03 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v56 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 1.068 | -23.21 | +118.90 | -142.11 | refuted | -12.45 | 16.03 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v56 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 2.283 | -4.90 | +138.80 | -143.70 | refuted | +4.92 | 16.03 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v56 | inv_1 | A_Y_negative_unate | cell_fall | 1.5 | 0.5 | +1.03 | +61.39 | -60.36 | refuted | -64.38 | 16.03 | - |
| ff_n40C_1v56 | nand2_1 | A_Y_negative_unate | cell_fall | 1.5 | 0.5 | -3.28 | +98.15 | -101.43 | refuted | -36.50 | 16.03 | B=1 |
| ff_n40C_1v65 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -10.26 | +118.60 | -128.86 | refuted | -9.77 | 15.15 | A1=1 A2=0 C1=0 D1=0 |
| ff_n40C_1v65 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 1.1 | -3.30 | +125.63 | -128.93 | refuted | -3.61 | 15.15 | A1=1 A2=0 C1=0 D1=0 |
| ff_n40C_1v65 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -34.55 | +88.87 | -123.42 | refuted | -36.31 | 15.15 | A1=1 A2=0 B1=0 D1=0 |
| ff_n40C_1v65 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 1.1 | -26.97 | +96.83 | -123.80 | refuted | -29.35 | 15.15 | A1=1 A2=0 B1=0 D1=0 |
| ff_n40C_1v65 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 2.421 | -10.91 | +113.18 | -124.08 | refuted | -15.22 | 15.15 | A1=1 A2=0 B1=0 D1=0 |
| ff_n40C_1v65 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -85.79 | +44.41 | -130.21 | refuted | -74.15 | 15.15 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v65 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 1.1 | -76.31 | +54.57 | -130.88 | refuted | -65.60 | 15.15 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v65 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 2.421 | -56.19 | +74.89 | -131.08 | refuted | -48.45 | 15.15 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v65 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 5.328 | -20.73 | +112.62 | -133.35 | refuted | -16.13 | 15.15 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v65 | inv_1 | A_Y_negative_unate | cell_fall | 1.5 | 0.5 | -42.29 | +0.13 | -42.42 | refuted | -112.36 | 15.15 | - |
| ff_n40C_1v65 | inv_1 | A_Y_negative_unate | cell_fall | 1.5 | 1.339 | -14.60 | +35.05 | -49.65 | refuted | -83.69 | 15.15 | - |
| ff_n40C_1v65 | mux2i_1 | A0_Y_negative_unate | cell_fall | 1.5 | 0.5 | -38.74 | +96.54 | -135.28 | refuted | -36.01 | 15.15 | A1=0 S=0 |
| ff_n40C_1v65 | mux2i_1 | A0_Y_negative_unate | cell_fall | 1.5 | 1.136 | -14.34 | +117.59 | -131.93 | refuted | -18.59 | 15.15 | A1=0 S=0 |
| ff_n40C_1v65 | mux2i_1 | A1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -44.28 | +114.38 | -158.66 | refuted | -21.64 | 15.15 | A0=0 S=1 |
| ff_n40C_1v65 | mux2i_1 | A1_Y_negative_unate | cell_fall | 1.5 | 1.136 | -18.70 | +134.19 | -152.89 | refuted | -5.12 | 15.15 | A0=0 S=1 |
| ff_n40C_1v65 | nand2_1 | A_Y_negative_unate | cell_fall | 1.5 | 0.5 | -48.94 | +35.11 | -84.06 | refuted | -86.19 | 15.15 | B=1 |
| ff_n40C_1v65 | nand2_1 | A_Y_negative_unate | cell_fall | 1.5 | 1.318 | -19.06 | +70.08 | -89.14 | refuted | -58.10 | 15.15 | B=1 |
| ff_n40C_1v65 | nand2_1 | B_Y_negative_unate | cell_fall | 1.5 | 0.5 | -17.14 | +80.38 | -97.52 | refuted | -51.42 | 15.15 | A=1 |
| ff_n40C_1v76 | a2111oi_2 | A1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -2.56 | +110.30 | -112.86 | refuted | -24.81 | 14.20 | A2=1 B1=0 C1=0 D1=0 |
| ff_n40C_1v76 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -63.21 | +51.63 | -114.84 | refuted | -64.16 | 14.20 | A1=1 A2=0 C1=0 D1=0 |
| ff_n40C_1v76 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 1.131 | -57.38 | +58.47 | -115.86 | refuted | -58.46 | 14.20 | A1=1 A2=0 C1=0 D1=0 |
| ff_n40C_1v76 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 2.557 | -43.28 | +72.90 | -116.19 | refuted | -46.31 | 14.20 | A1=1 A2=0 C1=0 D1=0 |
| ff_n40C_1v76 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 5.781 | -14.59 | +102.15 | -116.74 | refuted | -21.10 | 14.20 | A1=1 A2=0 C1=0 D1=0 |
| ff_n40C_1v76 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -88.47 | +22.45 | -110.92 | refuted | -89.83 | 14.20 | A1=1 A2=0 B1=0 D1=0 |
| ff_n40C_1v76 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 1.131 | -81.38 | +30.14 | -111.53 | refuted | -83.48 | 14.20 | A1=1 A2=0 B1=0 D1=0 |
| ff_n40C_1v76 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 2.557 | -66.15 | +46.28 | -112.44 | refuted | -69.84 | 14.20 | A1=1 A2=0 B1=0 D1=0 |
| ff_n40C_1v76 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 5.781 | -35.75 | +78.56 | -114.31 | refuted | -42.38 | 14.20 | A1=1 A2=0 B1=0 D1=0 |
| ff_n40C_1v76 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -22.15 | +33.88 | -56.02 | refuted | -18.10 | 6.16 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v76 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.6507 | 1.131 | -16.23 | +39.65 | -55.88 | refuted | -13.19 | 6.16 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v76 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.6507 | 2.557 | -4.57 | +51.59 | -56.16 | refuted | -2.98 | 6.16 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v76 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -137.17 | -19.47 | -117.70 | refuted | -124.09 | 14.20 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v76 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 1.131 | -128.86 | -9.93 | -118.93 | refuted | -116.51 | 14.20 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v76 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 2.557 | -109.58 | +9.80 | -119.38 | refuted | -100.43 | 14.20 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v76 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 5.781 | -75.28 | +47.65 | -122.93 | refuted | -68.94 | 14.20 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v76 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 13.07 | -11.91 | +113.64 | -125.56 | refuted | -12.29 | 14.20 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v76 | inv_1 | A_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -8.94 | +9.60 | -18.54 | refuted | -39.31 | 6.16 | - |
| ff_n40C_1v76 | inv_1 | A_Y_negative_unate | cell_fall | 1.5 | 0.5 | -79.30 | -56.41 | -22.89 | refuted | -153.39 | 14.20 | - |
| ff_n40C_1v76 | inv_1 | A_Y_negative_unate | cell_fall | 1.5 | 1.364 | -55.69 | -25.75 | -29.94 | refuted | -129.03 | 14.20 | - |
| ff_n40C_1v76 | inv_1 | A_Y_negative_unate | cell_fall | 1.5 | 3.721 | -4.87 | +36.15 | -41.03 | refuted | -78.35 | 14.20 | - |
| ff_n40C_1v76 | mux2i_1 | A0_Y_negative_unate | cell_fall | 1.5 | 0.5 | -77.29 | +32.90 | -110.19 | refuted | -86.07 | 14.20 | A1=0 S=0 |
| ff_n40C_1v76 | mux2i_1 | A0_Y_negative_unate | cell_fall | 1.5 | 1.166 | -56.15 | +52.80 | -108.94 | refuted | -70.09 | 14.20 | A1=0 S=0 |
| ff_n40C_1v76 | mux2i_1 | A0_Y_negative_unate | cell_fall | 1.5 | 2.721 | -14.53 | +93.11 | -107.64 | refuted | -37.43 | 14.20 | A1=0 S=0 |
| ff_n40C_1v76 | mux2i_1 | A1_Y_negative_unate | cell_fall | 0.6507 | 0.5 | +0.83 | +78.02 | -77.19 | refuted | +14.64 | 6.16 | A0=0 S=1 |
| ff_n40C_1v76 | mux2i_1 | A1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -84.48 | +49.91 | -134.39 | refuted | -72.74 | 14.20 | A0=0 S=1 |
| ff_n40C_1v76 | mux2i_1 | A1_Y_negative_unate | cell_fall | 1.5 | 1.166 | -62.64 | +68.80 | -131.43 | refuted | -57.48 | 14.20 | A0=0 S=1 |
| ff_n40C_1v76 | mux2i_1 | A1_Y_negative_unate | cell_fall | 1.5 | 2.721 | -19.09 | +107.23 | -126.32 | refuted | -26.11 | 14.20 | A0=0 S=1 |
| ff_n40C_1v76 | mux2i_1 | S_Y_negative_unate | cell_fall | 1.5 | 0.5 | -6.95 | +71.91 | -78.85 | refuted | -52.60 | 14.20 | A0=0 A1=1 |
| ff_n40C_1v76 | nand2_1 | A_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -6.25 | +32.62 | -38.87 | refuted | -22.42 | 6.16 | B=1 |
| ff_n40C_1v76 | nand2_1 | A_Y_negative_unate | cell_fall | 1.5 | 0.5 | -86.29 | -23.28 | -63.01 | refuted | -128.03 | 14.20 | B=1 |
| ff_n40C_1v76 | nand2_1 | A_Y_negative_unate | cell_fall | 1.5 | 1.344 | -61.09 | +8.14 | -69.23 | refuted | -103.73 | 14.20 | B=1 |
| ff_n40C_1v76 | nand2_1 | A_Y_negative_unate | cell_fall | 1.5 | 3.613 | -8.17 | +74.14 | -82.31 | refuted | -51.66 | 14.20 | B=1 |
| ff_n40C_1v76 | nand2_1 | B_Y_negative_unate | cell_fall | 1.5 | 0.5 | -65.30 | +7.01 | -72.31 | refuted | -104.94 | 14.20 | A=1 |
| ff_n40C_1v76 | nand2_1 | B_Y_negative_unate | cell_fall | 1.5 | 1.344 | -40.27 | +37.02 | -77.30 | refuted | -80.50 | 14.20 | A=1 |
| ff_n40C_1v95 | a2111oi_2 | A1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -72.38 | +20.22 | -92.60 | refuted | -97.86 | 12.82 | A2=1 B1=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | A1_Y_negative_unate | cell_fall | 1.5 | 1.171 | -66.02 | +27.16 | -93.18 | refuted | -92.06 | 12.82 | A2=1 B1=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | A1_Y_negative_unate | cell_fall | 1.5 | 2.741 | -52.06 | +42.67 | -94.74 | refuted | -79.21 | 12.82 | A2=1 B1=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | A1_Y_negative_unate | cell_fall | 1.5 | 6.419 | -22.19 | +75.47 | -97.66 | refuted | -51.97 | 12.82 | A2=1 B1=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | A2_Y_negative_unate | cell_fall | 1.5 | 0.5 | -72.90 | +28.24 | -101.14 | refuted | -83.90 | 12.82 | A1=1 B1=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | A2_Y_negative_unate | cell_fall | 1.5 | 1.171 | -66.58 | +34.85 | -101.44 | refuted | -78.19 | 12.82 | A1=1 B1=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | A2_Y_negative_unate | cell_fall | 1.5 | 2.741 | -52.74 | +49.51 | -102.25 | refuted | -65.44 | 12.82 | A1=1 B1=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | A2_Y_negative_unate | cell_fall | 1.5 | 6.419 | -22.22 | +80.46 | -102.68 | refuted | -38.40 | 12.82 | A1=1 B1=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -12.67 | +30.98 | -43.65 | refuted | -16.61 | 5.56 | A1=1 A2=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 0.6507 | 1.171 | -8.45 | +35.03 | -43.48 | refuted | -13.14 | 5.56 | A1=1 A2=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 0.6507 | 2.741 | +0.35 | +44.05 | -43.70 | refuted | -5.41 | 5.56 | A1=1 A2=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -133.07 | -35.68 | -97.39 | refuted | -133.32 | 12.82 | A1=1 A2=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 1.171 | -127.26 | -29.62 | -97.63 | refuted | -128.53 | 12.82 | A1=1 A2=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 2.741 | -113.52 | -16.11 | -97.41 | refuted | -117.48 | 12.82 | A1=1 A2=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 6.419 | -84.65 | +12.35 | -97.00 | refuted | -93.47 | 12.82 | A1=1 A2=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 15.03 | -29.41 | +68.20 | -97.61 | refuted | -45.36 | 12.82 | A1=1 A2=0 C1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -29.69 | +16.22 | -45.91 | refuted | -30.50 | 5.56 | A1=1 A2=0 B1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 0.6507 | 1.171 | -25.19 | +20.67 | -45.86 | refuted | -26.73 | 5.56 | A1=1 A2=0 B1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 0.6507 | 2.741 | -15.74 | +30.42 | -46.16 | refuted | -18.32 | 5.56 | A1=1 A2=0 B1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -161.46 | -63.05 | -98.41 | refuted | -158.07 | 12.82 | A1=1 A2=0 B1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 1.171 | -154.91 | -56.19 | -98.71 | refuted | -152.69 | 12.82 | A1=1 A2=0 B1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 2.741 | -140.43 | -41.23 | -99.20 | refuted | -140.37 | 12.82 | A1=1 A2=0 B1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 6.419 | -110.29 | -9.99 | -100.30 | refuted | -114.22 | 12.82 | A1=1 A2=0 B1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 15.03 | -53.22 | +49.77 | -102.99 | refuted | -62.91 | 12.82 | A1=1 A2=0 B1=0 D1=0 |
| ff_n40C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.2823 | 0.5 | -1.43 | +21.39 | -22.82 | refuted | -0.51 | 2.41 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.2823 | 1.171 | +1.98 | +24.84 | -22.86 | refuted | +2.49 | 2.41 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -56.27 | -6.77 | -49.50 | refuted | -50.26 | 5.56 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.6507 | 1.171 | -50.94 | -1.41 | -49.53 | refuted | -45.88 | 5.56 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.6507 | 2.741 | -39.43 | +10.09 | -49.52 | refuted | -36.24 | 5.56 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.6507 | 6.419 | -16.74 | +33.16 | -49.90 | refuted | -16.42 | 5.56 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -207.56 | -99.41 | -108.15 | refuted | -188.51 | 12.82 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 1.171 | -199.30 | -91.26 | -108.04 | refuted | -182.05 | 12.82 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 2.741 | -181.84 | -73.58 | -108.27 | refuted | -168.11 | 12.82 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 6.419 | -147.69 | -37.81 | -109.88 | refuted | -138.79 | 12.82 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 15.03 | -84.38 | +27.80 | -112.18 | refuted | -83.02 | 12.82 | A1=1 A2=0 B1=0 C1=0 |
| ff_n40C_1v95 | inv_1 | A_Y_negative_unate | cell_fall | 0.2823 | 0.5 | +0.47 | +6.92 | -6.45 | refuted | -13.41 | 2.41 | - |
| ff_n40C_1v95 | inv_1 | A_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -32.85 | -25.05 | -7.80 | refuted | -65.42 | 5.56 | - |
| ff_n40C_1v95 | inv_1 | A_Y_negative_unate | cell_fall | 0.6507 | 1.396 | -19.36 | -9.08 | -10.28 | refuted | -51.98 | 5.56 | - |
| ff_n40C_1v95 | inv_1 | A_Y_negative_unate | cell_fall | 1.5 | 0.5 | -121.41 | -116.13 | -5.28 | refuted | -198.67 | 12.82 | - |
| ff_n40C_1v95 | inv_1 | A_Y_negative_unate | cell_fall | 1.5 | 1.396 | -102.90 | -92.67 | -10.22 | refuted | -179.49 | 12.82 | - |
| ff_n40C_1v95 | inv_1 | A_Y_negative_unate | cell_fall | 1.5 | 3.899 | -59.55 | -41.81 | -17.74 | refuted | -137.09 | 12.82 | - |
| ff_n40C_1v95 | mux2i_1 | A0_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -19.70 | +27.59 | -47.28 | refuted | -25.56 | 5.56 | A1=0 S=0 |
| ff_n40C_1v95 | mux2i_1 | A0_Y_negative_unate | cell_fall | 0.6507 | 1.207 | -7.74 | +39.15 | -46.89 | refuted | -16.04 | 5.56 | A1=0 S=0 |
| ff_n40C_1v95 | mux2i_1 | A0_Y_negative_unate | cell_fall | 1.5 | 0.5 | -112.25 | -42.56 | -69.69 | refuted | -146.01 | 12.82 | A1=0 S=0 |
| ff_n40C_1v95 | mux2i_1 | A0_Y_negative_unate | cell_fall | 1.5 | 1.207 | -96.57 | -25.30 | -71.27 | refuted | -131.97 | 12.82 | A1=0 S=0 |
| ff_n40C_1v95 | mux2i_1 | A0_Y_negative_unate | cell_fall | 1.5 | 2.913 | -62.82 | +11.17 | -73.99 | refuted | -102.13 | 12.82 | A1=0 S=0 |
| ff_n40C_1v95 | mux2i_1 | A1_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -22.06 | +36.98 | -59.04 | refuted | -17.90 | 5.56 | A0=0 S=1 |
| ff_n40C_1v95 | mux2i_1 | A1_Y_negative_unate | cell_fall | 0.6507 | 1.207 | -9.79 | +48.08 | -57.87 | refuted | -8.76 | 5.56 | A0=0 S=1 |
| ff_n40C_1v95 | mux2i_1 | A1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -119.83 | -27.50 | -92.34 | refuted | -133.84 | 12.82 | A0=0 S=1 |
| ff_n40C_1v95 | mux2i_1 | A1_Y_negative_unate | cell_fall | 1.5 | 1.207 | -104.18 | -11.01 | -93.17 | refuted | -120.47 | 12.82 | A0=0 S=1 |
| ff_n40C_1v95 | mux2i_1 | A1_Y_negative_unate | cell_fall | 1.5 | 2.913 | -68.85 | +23.94 | -92.79 | refuted | -91.75 | 12.82 | A0=0 S=1 |
| ff_n40C_1v95 | mux2i_1 | S_Y_negative_unate | cell_fall | 1.5 | 0.5 | -75.24 | -22.55 | -52.69 | refuted | -123.01 | 12.82 | A0=0 A1=1 |
| ff_n40C_1v95 | mux2i_1 | S_Y_negative_unate | cell_fall | 1.5 | 1.207 | -62.21 | -7.12 | -55.09 | refuted | -110.01 | 12.82 | A0=0 A1=1 |
| ff_n40C_1v95 | mux2i_1 | S_Y_negative_unate | cell_fall | 1.5 | 2.913 | -32.36 | +25.72 | -58.08 | refuted | -82.06 | 12.82 | A0=0 A1=1 |
| ff_n40C_1v95 | nand2_1 | A_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -29.97 | -2.68 | -27.29 | refuted | -48.29 | 5.56 | B=1 |
| ff_n40C_1v95 | nand2_1 | A_Y_negative_unate | cell_fall | 0.6507 | 1.381 | -15.28 | +14.43 | -29.71 | refuted | -34.51 | 5.56 | B=1 |
| ff_n40C_1v95 | nand2_1 | A_Y_negative_unate | cell_fall | 1.5 | 0.5 | -125.10 | -80.98 | -44.12 | refuted | -170.54 | 12.82 | B=1 |
| ff_n40C_1v95 | nand2_1 | A_Y_negative_unate | cell_fall | 1.5 | 1.381 | -103.86 | -56.24 | -47.62 | refuted | -150.88 | 12.82 | B=1 |
| ff_n40C_1v95 | nand2_1 | A_Y_negative_unate | cell_fall | 1.5 | 3.812 | -59.04 | -1.11 | -57.93 | refuted | -106.72 | 12.82 | B=1 |
| ff_n40C_1v95 | nand2_1 | B_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -22.59 | +5.36 | -27.95 | refuted | -39.95 | 5.56 | A=1 |
| ff_n40C_1v95 | nand2_1 | B_Y_negative_unate | cell_fall | 0.6507 | 1.381 | -8.28 | +21.50 | -29.78 | refuted | -26.35 | 5.56 | A=1 |
| ff_n40C_1v95 | nand2_1 | B_Y_negative_unate | cell_fall | 1.5 | 0.5 | -114.69 | -70.78 | -43.91 | refuted | -158.95 | 12.82 | A=1 |
| ff_n40C_1v95 | nand2_1 | B_Y_negative_unate | cell_fall | 1.5 | 1.381 | -95.39 | -46.65 | -48.74 | refuted | -139.30 | 12.82 | A=1 |
| ff_n40C_1v95 | nand2_1 | B_Y_negative_unate | cell_fall | 1.5 | 3.812 | -49.75 | +6.68 | -56.43 | refuted | -95.08 | 12.82 | A=1 |
| ff_100C_1v65 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -24.34 | +100.80 | -125.14 | refuted | -18.73 | 15.15 | A1=1 A2=0 C1=0 D1=0 |
| ff_100C_1v65 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 1.136 | -17.68 | +107.61 | -125.29 | refuted | -13.12 | 15.15 | A1=1 A2=0 C1=0 D1=0 |
| ff_100C_1v65 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 2.58 | -6.15 | +122.32 | -128.47 | refuted | -0.87 | 15.15 | A1=1 A2=0 C1=0 D1=0 |
| ff_100C_1v65 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -55.33 | +67.89 | -123.23 | refuted | -49.39 | 15.15 | A1=1 A2=0 B1=0 D1=0 |
| ff_100C_1v65 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 1.136 | -48.00 | +75.53 | -123.53 | refuted | -43.14 | 15.15 | A1=1 A2=0 B1=0 D1=0 |
| ff_100C_1v65 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 2.58 | -32.40 | +91.86 | -124.26 | refuted | -29.47 | 15.15 | A1=1 A2=0 B1=0 D1=0 |
| ff_100C_1v65 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 5.86 | -0.61 | +125.35 | -125.97 | refuted | -1.12 | 15.15 | A1=1 A2=0 B1=0 D1=0 |
| ff_100C_1v65 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -7.12 | +54.12 | -61.24 | refuted | -0.45 | 6.57 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v65 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.6507 | 1.136 | -1.25 | +60.14 | -61.39 | refuted | +4.67 | 6.57 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v65 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -112.13 | +19.78 | -131.91 | refuted | -90.14 | 15.15 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v65 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 1.136 | -103.13 | +29.21 | -132.34 | refuted | -82.73 | 15.15 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v65 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 2.58 | -84.24 | +49.00 | -133.24 | refuted | -66.77 | 15.15 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v65 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 5.86 | -47.01 | +88.05 | -135.05 | refuted | -34.30 | 15.15 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v65 | mux2i_1 | A1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -5.88 | +128.37 | -134.25 | refuted | -1.30 | 15.15 | A0=0 S=1 |
| ff_100C_1v95 | a2111oi_2 | A1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -42.24 | +58.56 | -100.80 | refuted | -57.94 | 12.82 | A2=1 B1=0 C1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | A1_Y_negative_unate | cell_fall | 1.5 | 1.185 | -35.70 | +65.72 | -101.42 | refuted | -51.86 | 12.82 | A2=1 B1=0 C1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | A1_Y_negative_unate | cell_fall | 1.5 | 2.811 | -21.66 | +81.91 | -103.57 | refuted | -38.44 | 12.82 | A2=1 B1=0 C1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | A2_Y_negative_unate | cell_fall | 1.5 | 0.5 | -73.24 | +34.37 | -107.61 | refuted | -74.18 | 12.82 | A1=1 B1=0 C1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | A2_Y_negative_unate | cell_fall | 1.5 | 1.185 | -66.87 | +41.09 | -107.96 | refuted | -68.37 | 12.82 | A1=1 B1=0 C1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | A2_Y_negative_unate | cell_fall | 1.5 | 2.811 | -52.32 | +56.40 | -108.72 | refuted | -55.19 | 12.82 | A1=1 B1=0 C1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | A2_Y_negative_unate | cell_fall | 1.5 | 6.664 | -20.26 | +89.36 | -109.63 | refuted | -26.38 | 12.82 | A1=1 B1=0 C1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -9.11 | +40.57 | -49.68 | refuted | -5.84 | 5.56 | A1=1 A2=0 C1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 0.6507 | 1.185 | -5.01 | +44.66 | -49.67 | refuted | -2.34 | 5.56 | A1=1 A2=0 C1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -127.62 | -19.13 | -108.49 | refuted | -118.82 | 12.82 | A1=1 A2=0 C1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 1.185 | -121.61 | -13.59 | -108.01 | refuted | -113.99 | 12.82 | A1=1 A2=0 C1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 2.811 | -107.99 | -0.65 | -107.35 | refuted | -102.99 | 12.82 | A1=1 A2=0 C1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 6.664 | -77.97 | +28.03 | -106.01 | refuted | -78.41 | 12.82 | A1=1 A2=0 C1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | B1_Y_negative_unate | cell_fall | 1.5 | 15.8 | -17.10 | +86.93 | -104.03 | refuted | -27.25 | 12.82 | A1=1 A2=0 C1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -26.83 | +24.28 | -51.11 | refuted | -21.67 | 5.56 | A1=1 A2=0 B1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 0.6507 | 1.185 | -22.37 | +28.73 | -51.10 | refuted | -17.94 | 5.56 | A1=1 A2=0 B1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 0.6507 | 2.811 | -12.14 | +38.79 | -50.93 | refuted | -9.31 | 5.56 | A1=1 A2=0 B1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -162.87 | -49.77 | -113.11 | refuted | -148.04 | 12.82 | A1=1 A2=0 B1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 1.185 | -156.20 | -43.48 | -112.72 | refuted | -142.79 | 12.82 | A1=1 A2=0 B1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 2.811 | -141.25 | -29.14 | -112.11 | refuted | -130.63 | 12.82 | A1=1 A2=0 B1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 6.664 | -109.74 | +2.13 | -111.87 | refuted | -104.04 | 12.82 | A1=1 A2=0 B1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | C1_Y_negative_unate | cell_fall | 1.5 | 15.8 | -46.48 | +65.01 | -111.48 | refuted | -49.41 | 12.82 | A1=1 A2=0 B1=0 D1=0 |
| ff_100C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.2823 | 0.5 | +1.51 | +26.04 | -24.54 | refuted | +4.63 | 2.41 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -56.96 | -1.14 | -55.82 | refuted | -44.35 | 5.56 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.6507 | 1.185 | -51.46 | +4.14 | -55.61 | refuted | -40.00 | 5.56 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.6507 | 2.811 | -39.60 | +15.90 | -55.50 | refuted | -30.11 | 5.56 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 0.6507 | 6.664 | -15.18 | +40.41 | -55.59 | refuted | -9.16 | 5.56 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -218.26 | -89.82 | -128.44 | refuted | -185.57 | 12.82 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 1.185 | -210.12 | -82.59 | -127.54 | refuted | -179.38 | 12.82 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 2.811 | -192.28 | -66.07 | -126.21 | refuted | -165.39 | 12.82 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 6.664 | -155.36 | -30.64 | -124.72 | refuted | -135.18 | 12.82 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v95 | a2111oi_2 | D1_Y_negative_unate | cell_fall | 1.5 | 15.8 | -86.03 | +38.53 | -124.56 | refuted | -75.28 | 12.82 | A1=1 A2=0 B1=0 C1=0 |
| ff_100C_1v95 | ebufn_4 | TE_B_Z_negative_unate | cell_rise | 1.5 | 5.754 | -147.44 | -158.27 | +10.83 | refuted | -155.34 | 12.82 | A=1 |
| ff_100C_1v95 | ebufn_4 | TE_B_Z_negative_unate | cell_rise | 1.5 | 6.722 | -125.20 | -137.29 | +12.09 | refuted | -136.11 | 12.82 | A=1 |
| ff_100C_1v95 | ebufn_4 | TE_B_Z_negative_unate | cell_rise | 1.5 | 9.569 | -71.75 | -84.36 | +12.61 | refuted | -87.87 | 12.82 | A=1 |
| ff_100C_1v95 | fa_1 | CIN_SUM_positive_unate | cell_rise | 1.5 | 0.5 | -14.76 | +188.21 | -202.97 | refuted | +138.84 | 12.82 | A=1 B=1 |
| ff_100C_1v95 | fa_1 | CIN_SUM_positive_unate | cell_rise | 1.5 | 1.378 | -5.92 | +199.16 | -205.08 | refuted | +146.89 | 12.82 | A=1 B=1 |
| ff_100C_1v95 | inv_1 | A_Y_negative_unate | cell_fall | 0.6507 | 0.5 | -4.72 | -7.72 | +3.00 | refuted | -44.13 | 5.56 | - |
| ff_100C_1v95 | inv_1 | A_Y_negative_unate | cell_fall | 1.5 | 0.5 | -52.18 | -70.13 | +17.95 | refuted | -144.66 | 12.82 | - |
| ff_100C_1v95 | inv_1 | A_Y_negative_unate | cell_fall | 1.5 | 1.408 | -35.32 | -49.55 | +14.22 | refuted | -127.77 | 12.82 | - |
| ff_100C_1v95 | mux2i_1 | A0_Y_negative_unate | cell_fall | 1.5 | 0.5 | -41.52 | +10.62 | -52.14 | refuted | -93.19 | 12.82 | A1=0 S=0 |
| ff_100C_1v95 | mux2i_1 | A0_Y_negative_unate | cell_fall | 1.5 | 1.225 | -27.33 | +27.25 | -54.58 | refuted | -79.39 | 12.82 | A1=0 S=0 |
| ff_100C_1v95 | mux2i_1 | A1_Y_negative_unate | cell_fall | 1.5 | 0.5 | -48.38 | +27.54 | -75.92 | refuted | -79.25 | 12.82 | A0=0 S=1 |
| ff_100C_1v95 | mux2i_1 | A1_Y_negative_unate | cell_fall | 1.5 | 1.225 | -34.17 | +43.37 | -77.54 | refuted | -66.11 | 12.82 | A0=0 S=1 |
| ff_100C_1v95 | mux2i_1 | A1_Y_negative_unate | cell_fall | 1.5 | 3 | -0.81 | +78.47 | -79.28 | refuted | -36.91 | 12.82 | A0=0 S=1 |
| ff_100C_1v95 | mux2i_1 | S_Y_negative_unate | cell_fall | 1.5 | 0.5 | -28.72 | +9.23 | -37.95 | refuted | -82.30 | 12.82 | A0=0 A1=1 |
| ff_100C_1v95 | mux2i_1 | S_Y_negative_unate | cell_fall | 1.5 | 1.225 | -16.07 | +23.72 | -39.79 | refuted | -70.15 | 12.82 | A0=0 A1=1 |
| ff_100C_1v95 | nand2_1 | A_Y_negative_unate | cell_fall | 1.5 | 0.5 | -33.37 | -4.94 | -28.43 | refuted | -90.29 | 12.82 | B=1 |
| ff_100C_1v95 | nand2_1 | A_Y_negative_unate | cell_fall | 1.5 | 1.394 | -14.16 | +17.82 | -31.97 | refuted | -72.02 | 12.82 | B=1 |
| ff_100C_1v95 | nand2_1 | B_Y_negative_unate | cell_fall | 1.5 | 0.5 | -50.74 | -23.44 | -27.29 | refuted | -103.70 | 12.82 | A=1 |
| ff_100C_1v95 | nand2_1 | B_Y_negative_unate | cell_fall | 1.5 | 1.394 | -32.19 | -1.97 | -30.21 | refuted | -86.02 | 12.82 | A=1 |

## 6 Search for missed entries

Delay at a fixed slew and side state rises with load, so each slew row of an arc is walked from its smallest load while some state's direct delay is below 2 ps. At the first load where none is, one more load is run, and the row ends there if every state's delay rises to it. A row whose delay does not rise is walked to its last load and named below. The points past the end of a row are skipped, and listed entries that no walk reached were run on their own. The table gives the points run and skipped per cell and corner.

| cell | corner | arcs | points run | grid points | skipped |
|---|---|---:|---:|---:|---:|
| a2111oi_2 | ss_n40C_1v28 | 5 | 140 | 245 | 105 |
| a2111oi_2 | ss_n40C_1v35 | 5 | 140 | 245 | 105 |
| a2111oi_2 | ss_n40C_1v40 | 5 | 140 | 245 | 105 |
| a2111oi_2 | ss_n40C_1v44 | 5 | 140 | 245 | 105 |
| a2111oi_2 | ss_n40C_1v60 | 5 | 140 | 245 | 105 |
| a2111oi_2 | ss_n40C_1v76 | 5 | 140 | 245 | 105 |
| a2111oi_2 | ss_100C_1v40 | 5 | 140 | 245 | 105 |
| a2111oi_2 | ss_100C_1v60 | 5 | 140 | 245 | 105 |
| a2111oi_2 | tt_025C_1v80 | 5 | 140 | 245 | 105 |
| a2111oi_2 | tt_100C_1v80 | 5 | 140 | 245 | 105 |
| a2111oi_2 | ff_n40C_1v56 | 5 | 140 | 245 | 105 |
| a2111oi_2 | ff_n40C_1v65 | 5 | 140 | 245 | 105 |
| a2111oi_2 | ff_n40C_1v76 | 5 | 142 | 245 | 103 |
| a2111oi_2 | ff_n40C_1v95 | 5 | 153 | 245 | 92 |
| a2111oi_2 | ff_100C_1v65 | 5 | 140 | 245 | 105 |
| a2111oi_2 | ff_100C_1v95 | 5 | 153 | 245 | 92 |
| clkbuf_8 | ss_n40C_1v28 | 1 | 49 | 49 | 0 |
| clkbuf_8 | ss_n40C_1v35 | 1 | 49 | 49 | 0 |
| clkbuf_8 | ss_n40C_1v40 | 1 | 49 | 49 | 0 |
| clkbuf_8 | ss_n40C_1v44 | 1 | 49 | 49 | 0 |
| clkbuf_8 | ss_n40C_1v60 | 1 | 49 | 49 | 0 |
| clkbuf_8 | ss_n40C_1v76 | 1 | 49 | 49 | 0 |
| clkbuf_8 | ss_100C_1v40 | 1 | 49 | 49 | 0 |
| clkbuf_8 | ss_100C_1v60 | 1 | 49 | 49 | 0 |
| clkbuf_8 | tt_025C_1v80 | 1 | 49 | 49 | 0 |
| clkbuf_8 | tt_100C_1v80 | 1 | 49 | 49 | 0 |
| clkbuf_8 | ff_n40C_1v56 | 1 | 49 | 49 | 0 |
| clkbuf_8 | ff_n40C_1v65 | 1 | 49 | 49 | 0 |
| clkbuf_8 | ff_n40C_1v76 | 1 | 49 | 49 | 0 |
| clkbuf_8 | ff_n40C_1v95 | 1 | 49 | 49 | 0 |
| clkbuf_8 | ff_100C_1v65 | 1 | 49 | 49 | 0 |
| clkbuf_8 | ff_100C_1v95 | 1 | 49 | 49 | 0 |
| dfxtp_1 | ss_n40C_1v28 | 1 | 14 | 49 | 35 |
| dfxtp_1 | ss_n40C_1v35 | 1 | 14 | 49 | 35 |
| dfxtp_1 | ss_n40C_1v40 | 1 | 14 | 49 | 35 |
| dfxtp_1 | ss_n40C_1v44 | 1 | 14 | 49 | 35 |
| dfxtp_1 | ss_n40C_1v60 | 1 | 14 | 49 | 35 |
| dfxtp_1 | ss_n40C_1v76 | 1 | 14 | 49 | 35 |
| dfxtp_1 | ss_100C_1v40 | 1 | 14 | 49 | 35 |
| dfxtp_1 | ss_100C_1v60 | 1 | 14 | 49 | 35 |
| dfxtp_1 | tt_025C_1v80 | 1 | 14 | 49 | 35 |
| dfxtp_1 | tt_100C_1v80 | 1 | 14 | 49 | 35 |
| dfxtp_1 | ff_n40C_1v56 | 1 | 14 | 49 | 35 |
| dfxtp_1 | ff_n40C_1v65 | 1 | 14 | 49 | 35 |
| dfxtp_1 | ff_n40C_1v76 | 1 | 14 | 49 | 35 |
| dfxtp_1 | ff_n40C_1v95 | 1 | 14 | 49 | 35 |
| dfxtp_1 | ff_100C_1v65 | 1 | 14 | 49 | 35 |
| dfxtp_1 | ff_100C_1v95 | 1 | 14 | 49 | 35 |
| ebufn_4 | ss_n40C_1v28 | 2 | 98 | 98 | 0 |
| ebufn_4 | ss_n40C_1v35 | 2 | 98 | 98 | 0 |
| ebufn_4 | ss_n40C_1v40 | 2 | 98 | 98 | 0 |
| ebufn_4 | ss_n40C_1v44 | 2 | 98 | 98 | 0 |
| ebufn_4 | ss_n40C_1v60 | 2 | 98 | 98 | 0 |
| ebufn_4 | ss_n40C_1v76 | 2 | 98 | 98 | 0 |
| ebufn_4 | ss_100C_1v40 | 2 | 98 | 98 | 0 |
| ebufn_4 | ss_100C_1v60 | 2 | 98 | 98 | 0 |
| ebufn_4 | tt_025C_1v80 | 2 | 98 | 98 | 0 |
| ebufn_4 | tt_100C_1v80 | 2 | 98 | 98 | 0 |
| ebufn_4 | ff_n40C_1v56 | 2 | 98 | 98 | 0 |
| ebufn_4 | ff_n40C_1v65 | 2 | 98 | 98 | 0 |
| ebufn_4 | ff_n40C_1v76 | 2 | 98 | 98 | 0 |
| ebufn_4 | ff_n40C_1v95 | 2 | 98 | 98 | 0 |
| ebufn_4 | ff_100C_1v65 | 2 | 98 | 98 | 0 |
| ebufn_4 | ff_100C_1v95 | 2 | 98 | 98 | 0 |
| fa_1 | ss_n40C_1v28 | 9 | 126 | 441 | 315 |
| fa_1 | ss_n40C_1v35 | 9 | 126 | 441 | 315 |
| fa_1 | ss_n40C_1v40 | 9 | 126 | 441 | 315 |
| fa_1 | ss_n40C_1v44 | 9 | 126 | 441 | 315 |
| fa_1 | ss_n40C_1v60 | 9 | 126 | 441 | 315 |
| fa_1 | ss_n40C_1v76 | 9 | 126 | 441 | 315 |
| fa_1 | ss_100C_1v40 | 9 | 126 | 441 | 315 |
| fa_1 | ss_100C_1v60 | 9 | 126 | 441 | 315 |
| fa_1 | tt_025C_1v80 | 9 | 126 | 441 | 315 |
| fa_1 | tt_100C_1v80 | 9 | 126 | 441 | 315 |
| fa_1 | ff_n40C_1v56 | 9 | 126 | 441 | 315 |
| fa_1 | ff_n40C_1v65 | 9 | 126 | 441 | 315 |
| fa_1 | ff_n40C_1v76 | 9 | 126 | 441 | 315 |
| fa_1 | ff_n40C_1v95 | 9 | 126 | 441 | 315 |
| fa_1 | ff_100C_1v65 | 9 | 126 | 441 | 315 |
| fa_1 | ff_100C_1v95 | 9 | 126 | 441 | 315 |
| inv_1 | ss_n40C_1v28 | 1 | 49 | 49 | 0 |
| inv_1 | ss_n40C_1v35 | 1 | 49 | 49 | 0 |
| inv_1 | ss_n40C_1v40 | 1 | 49 | 49 | 0 |
| inv_1 | ss_n40C_1v44 | 1 | 49 | 49 | 0 |
| inv_1 | ss_n40C_1v60 | 1 | 49 | 49 | 0 |
| inv_1 | ss_n40C_1v76 | 1 | 49 | 49 | 0 |
| inv_1 | ss_100C_1v40 | 1 | 49 | 49 | 0 |
| inv_1 | ss_100C_1v60 | 1 | 49 | 49 | 0 |
| inv_1 | tt_025C_1v80 | 1 | 49 | 49 | 0 |
| inv_1 | tt_100C_1v80 | 1 | 49 | 49 | 0 |
| inv_1 | ff_n40C_1v56 | 1 | 49 | 49 | 0 |
| inv_1 | ff_n40C_1v65 | 1 | 49 | 49 | 0 |
| inv_1 | ff_n40C_1v76 | 1 | 49 | 49 | 0 |
| inv_1 | ff_n40C_1v95 | 1 | 49 | 49 | 0 |
| inv_1 | ff_100C_1v65 | 1 | 49 | 49 | 0 |
| inv_1 | ff_100C_1v95 | 1 | 49 | 49 | 0 |
| mux2i_1 | ss_n40C_1v28 | 4 | 196 | 196 | 0 |
| mux2i_1 | ss_n40C_1v35 | 4 | 196 | 196 | 0 |
| mux2i_1 | ss_n40C_1v40 | 4 | 196 | 196 | 0 |
| mux2i_1 | ss_n40C_1v44 | 4 | 196 | 196 | 0 |
| mux2i_1 | ss_n40C_1v60 | 4 | 196 | 196 | 0 |
| mux2i_1 | ss_n40C_1v76 | 4 | 196 | 196 | 0 |
| mux2i_1 | ss_100C_1v40 | 4 | 196 | 196 | 0 |
| mux2i_1 | ss_100C_1v60 | 4 | 196 | 196 | 0 |
| mux2i_1 | tt_025C_1v80 | 4 | 196 | 196 | 0 |
| mux2i_1 | tt_100C_1v80 | 4 | 196 | 196 | 0 |
| mux2i_1 | ff_n40C_1v56 | 4 | 196 | 196 | 0 |
| mux2i_1 | ff_n40C_1v65 | 4 | 196 | 196 | 0 |
| mux2i_1 | ff_n40C_1v76 | 4 | 196 | 196 | 0 |
| mux2i_1 | ff_n40C_1v95 | 4 | 196 | 196 | 0 |
| mux2i_1 | ff_100C_1v65 | 4 | 196 | 196 | 0 |
| mux2i_1 | ff_100C_1v95 | 4 | 196 | 196 | 0 |
| nand2_1 | ss_n40C_1v28 | 2 | 98 | 98 | 0 |
| nand2_1 | ss_n40C_1v35 | 2 | 98 | 98 | 0 |
| nand2_1 | ss_n40C_1v40 | 2 | 98 | 98 | 0 |
| nand2_1 | ss_n40C_1v44 | 2 | 98 | 98 | 0 |
| nand2_1 | ss_n40C_1v60 | 2 | 98 | 98 | 0 |
| nand2_1 | ss_n40C_1v76 | 2 | 98 | 98 | 0 |
| nand2_1 | ss_100C_1v40 | 2 | 98 | 98 | 0 |
| nand2_1 | ss_100C_1v60 | 2 | 98 | 98 | 0 |
| nand2_1 | tt_025C_1v80 | 2 | 98 | 98 | 0 |
| nand2_1 | tt_100C_1v80 | 2 | 98 | 98 | 0 |
| nand2_1 | ff_n40C_1v56 | 2 | 98 | 98 | 0 |
| nand2_1 | ff_n40C_1v65 | 2 | 98 | 98 | 0 |
| nand2_1 | ff_n40C_1v76 | 2 | 98 | 98 | 0 |
| nand2_1 | ff_n40C_1v95 | 2 | 98 | 98 | 0 |
| nand2_1 | ff_100C_1v65 | 2 | 98 | 98 | 0 |
| nand2_1 | ff_100C_1v95 | 2 | 98 | 98 | 0 |
| sdfxtp_1 | ss_n40C_1v28 | 1 | 14 | 49 | 35 |
| sdfxtp_1 | ss_n40C_1v35 | 1 | 14 | 49 | 35 |
| sdfxtp_1 | ss_n40C_1v40 | 1 | 14 | 49 | 35 |
| sdfxtp_1 | ss_n40C_1v44 | 1 | 14 | 49 | 35 |
| sdfxtp_1 | ss_n40C_1v60 | 1 | 14 | 49 | 35 |
| sdfxtp_1 | ss_n40C_1v76 | 1 | 14 | 49 | 35 |
| sdfxtp_1 | ss_100C_1v40 | 1 | 14 | 49 | 35 |
| sdfxtp_1 | ss_100C_1v60 | 1 | 14 | 49 | 35 |
| sdfxtp_1 | tt_025C_1v80 | 1 | 14 | 49 | 35 |
| sdfxtp_1 | tt_100C_1v80 | 1 | 14 | 49 | 35 |
| sdfxtp_1 | ff_n40C_1v56 | 1 | 14 | 49 | 35 |
| sdfxtp_1 | ff_n40C_1v65 | 1 | 14 | 49 | 35 |
| sdfxtp_1 | ff_n40C_1v76 | 1 | 14 | 49 | 35 |
| sdfxtp_1 | ff_n40C_1v95 | 1 | 14 | 49 | 35 |
| sdfxtp_1 | ff_100C_1v65 | 1 | 14 | 49 | 35 |
| sdfxtp_1 | ff_100C_1v95 | 1 | 14 | 49 | 35 |

Every walked row rose at its confirming load, so no row was walked to its last load for a dip.

A three-state output's index load counts the pin's own capacitance, so its deck load is the index load less the kit's Z capacitance at the corner. An index load at or below that Z has no external load to run, and each row's walk then starts at the first load above it. No searched index load lay at or below the kit's Z, so every load of these arcs was searched.

## 7 Not run

The 252 three-state disable entries below 2 ps are counted apart in section 2 and not run, because the kit does not state its definition of the disable delay.

ebufn_4 TE_B_Z_positive_unate in 16 corners were not searched: the kit does not state its definition of the three-state disable delay, so its entries are not comparable.

## 8 Samples and cost

Sections 1 to 7 are the summary that `scaling-audit audit --finding near-zero --sample full --jobs 3` wrote at commit bb68873, copied unchanged. This section and the two after it are added by hand, and each names its run.

The full sample lists every entry below 2 ps of the nine cells in the sixteen shipped corners, runs each listed entry with both model libraries, and searches every arc but ebufn_4's disable arc in every corner. It took 503 decks over 6 rounds and 37,392 transients, 14,743 core-s of ngspice CPU time against 11,261 core-s estimated and the allowance of 10,000 core-s, and left no hole. It is 1.47 times its allowance, and stands on the pending list for that. Its run began on a machine shared with the temperature finding's full sample and helpers' runs, at a load average of 8 to 16 on 8 cores, and was held stopped for 20 minutes while other work ran. CPU time does not count the stop, but a loaded machine raises it, so the figure is an upper value for a quiet machine rather than a measurement of one. The gate benches sized each transient on its own output edge (`reports/edge_windows.md`), and the fine-step zone of gate benches (`reports/gate_zone.md`) was not yet in this commit.

The table gives the runs of this finding and their ngspice CPU time.

| run | commit | decks | estimated (core-s) | measured (core-s) | allowance (core-s) |
|---|---|---:|---:|---:|---:|
| `--sample full --jobs 3` | bb68873 | 503 | 11,261 | 14,743 | 10,000 |
| `--sample listed --jobs 4` | bc81d3f | 140 | 2,794 | 5,076 | none |
| `--sample full --jobs 4`, stopped | 27187e9 | 32 of 453 | 10,438 for all | 1,999 for the 32 | 10,000 |
| `--sample ci --jobs 1` | bc81d3f | 8 | 161 | 292 | 200 |

No listed entry is confirmed. All 191 entries that were run lie more than 2 ps from the direct run, and for 178 of them the direct run lies more than 20 ps above the shipped entry, so the kit's near-zero and negative entries do not stand against the extracted cells. The search found four missed entries, all inv_1 A to Y cell_fall at the smallest load, where the direct run is negative and the shipped table is not. Among them is the case of the specification at tt_025C_1v80 (1.5 ns, 0.5 fF), 31.75 ps in the shipped table and -22.40 ps in the direct run.

## 9 Enable entries on the kit's Z rule

ebufn_4's three enable entries were run alone by `scaling-audit audit --finding near-zero --sample listed --cells ebufn_4 --jobs 2` at commit e678e2d. With `--cells ebufn_4` the listed sample runs only these three entries, because ebufn_4's other 252 entries below 2 ps are disable entries, listed apart, and no three-state arc is searched. The run took 2 decks and 12 transients, 63 core-s of ngspice CPU time against 40 core-s estimated, and 60 s of wall time, and left no hole. Each entry ran at ff_100C_1v95 with the combined model library and once more with `libs.tech/ngspice`, both on the kit's Z rule, so the deck load is the index load less the kit's Z of 5.254 fF at that corner.

The table gives the three entries, loads in fF and delays in ps. Every one is TE_B to Z cell_rise (TE_B_Z_negative_unate) at a 1.5 ns slew, and its slowest side state is A=1.

| index load (fF) | deck load (fF) | shipped | direct | shipped - direct | verdict | libs.tech/ngspice | ps per 10 mV |
|---:|---:|---:|---:|---:|---|---:|---:|
| 5.754 | 0.500 | -147.44 | -158.27 | +10.83 | refuted | -155.34 | 12.82 |
| 6.722 | 1.468 | -125.20 | -137.29 | +12.09 | refuted | -136.11 | 12.82 |
| 9.569 | 4.315 | -71.75 | -84.36 | +12.61 | refuted | -87.87 | 12.82 |

The direct run puts all three entries below zero as the kit does, and about 11 to 13 ps lower, which is close to the delay change of one 10 mV shift of the input switching point. The older model library gives values within 4 ps of the combined one. No hand-written deck was run for an enable entry at this corner.

## 10 Search of ebufn_4

From commit 3d09b72 the full sample searches ebufn_4's A to Z arc and its enable arc (TE_B_Z_negative_unate) like the combinational arcs, and leaves the disable arc out as not comparable. The deck load is the index load less the kit's Z at the corner. An index load at or below that Z has no external load, so each row's walk starts at the first load above it and the skipped loads are named in the report. In every shipped corner the first index load of ebufn_4 lies 0.4995 to 0.5004 fF above the kit's Z, so no load is skipped. The listed sample still searches only inv_1, nand2_1, mux2i_1 and clkbuf_8. The full sample at bb68873 searched ebufn_4 in all sixteen corners (section 6).

The search was run on ebufn_4 alone at two ff corners by `scaling-audit audit --finding near-zero --sample full --cells ebufn_4 --corners CORNER --jobs 2` at commit 3d09b72. Both grids cost less past their first two loads than two model loads, so each arc ran its whole 7 by 7 grid in one deck. The table gives the runs. The machine was shared with other work, at a load average of about 9.

| corner | decks | transients | estimated (core-s) | measured (core-s) | wall (s) | holes | missed | negative direct points |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| ff_100C_1v95 | 3 | 202 | 83 | 109 | 80 | 0 | 0 | 3 |
| ff_n40C_1v95 | 2 | 196 | 55 | 53 | 56 | 0 | 0 | 0 |

Neither corner has a missed entry. At ff_100C_1v95 the only direct points below 2 ps are the three listed enable entries of section 9, with the same direct values (-158.27, -137.29 and -84.36 ps), and the third deck is their run with `libs.tech/ngspice`. At ff_n40C_1v95 no direct point of either arc lies below 2 ps, and its 21 entries below 2 ps are all disable entries. Taking 8 core-s for each combined model load and 27 core-s for the older one, the runs give 0.19 and 0.33 core-s a transient against the 0.2 core-s of the estimate.

The estimate of the full sample at 3d09b72 is 11,261 core-s in 482 decks. The search of ebufn_4 takes 32 of those decks and 883 core-s, and without it the sample is 10,387 core-s in 451 decks, because ebufn_4's three listed enable entries then run in a deck of their own. Both figures lie above the allowance of 10,000 core-s.
