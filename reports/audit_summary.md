<!-- ----------------------------------------------------------------------------
  summary.md    the four findings per cell and arc
---------------------------------------------------------------------------- -->

# Findings per cell and arc

## 1 Run

This page was made by `scaling-audit audit --summary` at commit 488839be7d47 from the summaries of the four findings, every one made at that commit. The table gives the command behind each summary.

| finding | summary | command |
|---|---|---|
| supply | supply/supply_interpolation.md | `scaling-audit audit --finding supply --sample ci` |
| temperature | temperature/temperature_slope.md | `scaling-audit audit --finding temperature --sample ci` |
| near-zero | near_zero/near_zero.md | `scaling-audit audit --finding near-zero --sample ci` |
| slew-tail | slew_tail/slew_tail.md | `scaling-audit audit --finding slew-tail --sample ci` |

## 2 Headline figures

The flow share is the worst error of the user's flow over the arc's points as a share of the larger of 2 ps and 5% of the direct run, with the error itself beside it. The slopes are the median cell_rise and cell_fall slopes of each process. The near-zero columns count the arc's confirmed and refuted entries and give the pad that covers its worst refuted entry inside the legal range, over the entries that the sample named in section 1 judged, at tt_025C_1v80, ff_n40C_1v95 only. The full sample (Negative and near-zero entries, section 5) refutes larger differences at corners that the CI sample does not run. The slew-tail columns give the arc's largest hidden tail and receiver delay difference. A dash marks a figure that a finding does not give for the arc. The table gives one row per cell and arc.

| cell | arc | flow worst share | flow worst error | ss cell_rise %/C | ss cell_fall %/C | tt cell_rise %/C | tt cell_fall %/C | near-zero confirmed | near-zero refuted | near-zero pad (ps) | hidden tail (ps) | receiver delay difference |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| a2111oi_2 | A1_Y_negative_unate | - | - | - | - | - | - | 0 | 0 | - | 2635.12 | +14.13 ps |
| a2111oi_2 | A2_Y_negative_unate | - | - | - | - | - | - | 0 | 0 | - | - | - |
| a2111oi_2 | B1_Y_negative_unate | - | - | - | - | - | - | 0 | 0 | - | - | - |
| a2111oi_2 | C1_Y_negative_unate | - | - | - | - | - | - | 0 | 0 | - | - | - |
| a2111oi_2 | D1_Y_negative_unate | - | - | - | - | - | - | 0 | 2 | 31.46 | - | - |
| clkbuf_8 | A_X_positive_unate | +10.01 | +50.06 % | -0.0583 | -0.1344 | +0.0148 | -0.0746 | - | - | - | 359.57 | +12.16 % |
| ebufn_4 | A_Z_positive_unate | - | - | - | - | - | - | - | - | - | 823.06 | +9.70 % |
| ebufn_4 | TE_B_Z_negative_unate | - | - | - | - | - | - | 0 | 0 | - | - | - |
| fa_1 | A_COUT_positive_unate | - | - | - | - | - | - | - | - | - | 1367.99 | +5.07 % |
| fa_1 | CIN_SUM_positive_unate | - | - | - | - | - | - | 0 | 0 | - | - | - |
| inv_1 | A_Y_negative_unate | - | - | -0.2693 | +0.0685 | -0.1249 | +0.0530 | 0 | 6 | 17.74 | - | - |
| mux2i_1 | A0_Y_negative_unate | +19.54 | +97.70 % | -0.3018 | +0.1045 | -0.1412 | +0.0883 | 0 | 0 | - | 2537.34 | +12.56 ps |
| mux2i_1 | A1_Y_negative_unate | +17.84 | +89.19 % | -0.3005 | +0.1045 | -0.1407 | +0.0883 | 0 | 0 | - | - | - |
| mux2i_1 | S_Y_negative_unate | +14.49 | +72.46 % | -0.2910 | +0.1661 | -0.1240 | +0.1246 | 0 | 0 | - | - | - |
| mux2i_1 | S_Y_positive_unate | +13.51 | +67.55 % | -0.2515 | -0.0761 | -0.0781 | +0.0122 | - | - | - | - | - |
| nand2_1 | A_Y_negative_unate | - | - | - | - | - | - | 0 | 5 | 57.93 | - | - |
| nand2_1 | B_Y_negative_unate | - | - | - | - | - | - | 0 | 5 | 56.43 | - | - |

## 3 Derates

A derate is the direct delay over the predicted one, taken over every judged cell_rise and cell_fall point of a supply family. The late derate must be applied for setup and the early derate for hold. Where the direct delay lies below 40 ps a pad in ps takes the place of the ratio. The figures are copied from section 4 of the supply summary.

### 3.1 a2111oi_2 A1_Y_negative_unate

The supply finding gives no derate for this arc.

### 3.2 a2111oi_2 A2_Y_negative_unate

The supply finding gives no derate for this arc.

### 3.3 a2111oi_2 B1_Y_negative_unate

The supply finding gives no derate for this arc.

### 3.4 a2111oi_2 C1_Y_negative_unate

The supply finding gives no derate for this arc.

### 3.5 a2111oi_2 D1_Y_negative_unate

The supply finding gives no derate for this arc.

### 3.6 clkbuf_8 A_X_positive_unate

The table gives the derates of this arc per supply family and method.

| family | method | points | late | late point | setup | early | early point | hold | late pad (ps) | late pad point | early pad (ps) | early pad point |
|---|---|---:|---:|---|---|---:|---|---|---:|---|---:|---|
| ss -40 C | flow | 162 | 0.9982 | cell_fall, slew 5 ns, load 0.0005 pF, 1.44 V | pessimistic | 0.6719 | cell_rise, slew 0.01 ns, load 0.9361 pF, 1.52 V | optimistic | - | - | - | - |
| ss -40 C | factor | 108 | 1.1254 | cell_fall, slew 5 ns, load 0.01155 pF, 1.60 V | optimistic | 0.4811 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.58 V | optimistic | - | - | - | - |

### 3.7 ebufn_4 A_Z_positive_unate

The supply finding gives no derate for this arc.

### 3.8 ebufn_4 TE_B_Z_negative_unate

The supply finding gives no derate for this arc.

### 3.9 fa_1 A_COUT_positive_unate

The supply finding gives no derate for this arc.

### 3.10 fa_1 CIN_SUM_positive_unate

The supply finding gives no derate for this arc.

### 3.11 inv_1 A_Y_negative_unate

The supply finding gives no derate for this arc.

### 3.12 mux2i_1 A0_Y_negative_unate

The table gives the derates of this arc per supply family and method.

| family | method | points | late | late point | setup | early | early point | hold | late pad (ps) | late pad point | early pad (ps) | early pad point |
|---|---|---:|---:|---|---|---:|---|---|---:|---|---:|---|
| ss -40 C | flow | 162 | 1.0938 | cell_rise, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | 0.5058 | cell_fall, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | -10.89 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V | -15.96 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.46 V |
| ss -40 C | factor | 108 | 1.1687 | cell_rise, slew 5 ns, load 0.003683 pF, 1.60 V | optimistic | 0.4163 | cell_fall, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | -11.90 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V | -22.25 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.46 V |

### 3.13 mux2i_1 A1_Y_negative_unate

The table gives the derates of this arc per supply family and method.

| family | method | points | late | late point | setup | early | early point | hold | late pad (ps) | late pad point | early pad (ps) | early pad point |
|---|---|---:|---:|---|---|---:|---|---|---:|---|---:|---|
| ss -40 C | flow | 162 | 1.0102 | cell_rise, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | 0.5286 | cell_fall, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | -11.58 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V | -14.96 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.52 V |
| ss -40 C | factor | 108 | 1.0877 | cell_rise, slew 5 ns, load 0.003683 pF, 1.60 V | optimistic | 0.4424 | cell_rise, slew 0.01 ns, load 0.003683 pF, 1.60 V | optimistic | -12.42 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V | -19.03 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.52 V |

### 3.14 mux2i_1 S_Y_negative_unate

The table gives the derates of this arc per supply family and method.

| family | method | points | late | late point | setup | early | early point | hold | late pad (ps) | late pad point | early pad (ps) | early pad point |
|---|---|---:|---:|---|---|---:|---|---|---:|---|---:|---|
| ss -40 C | flow | 162 | 1.0814 | cell_rise, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | 0.5799 | cell_fall, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | -13.89 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V | -13.89 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V |
| ss -40 C | factor | 108 | 1.1583 | cell_rise, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | 0.5071 | cell_fall, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | -14.10 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V | -14.10 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V |

### 3.15 mux2i_1 S_Y_positive_unate

The table gives the derates of this arc per supply family and method.

| family | method | points | late | late point | setup | early | early point | hold | late pad (ps) | late pad point | early pad (ps) | early pad point |
|---|---|---:|---:|---|---|---:|---|---|---:|---|---:|---|
| ss -40 C | flow | 162 | 1.2004 | cell_fall, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | 0.5969 | cell_rise, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | - | - | - | - |
| ss -40 C | factor | 108 | 1.2212 | cell_fall, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | 0.4544 | cell_rise, slew 0.01 ns, load 0.003683 pF, 1.58 V | optimistic | - | - | - | - |

### 3.16 nand2_1 A_Y_negative_unate

The supply finding gives no derate for this arc.

### 3.17 nand2_1 B_Y_negative_unate

The supply finding gives no derate for this arc.
