<!-- ----------------------------------------------------------------------------
  supply_interpolation.md    shipped supply corners against direct runs
---------------------------------------------------------------------------- -->

# Supply interpolation

## 1 Run

The figures below were made by `scaling-audit audit --finding supply --sample ci` at commit 3ff1fe7d4088. It covered mux2i_1, clkbuf_8 on ss -40 C 1.44 to 1.60 V, with direct runs at both corner supplies and every 20 mV between, in 5 calls and with 0 holes.

An error is the predicted value minus the direct ngspice run. It is judged against the larger of 2 ps and 5% of the direct run, so a share above 1 misses. Points outside a shipped table's own index are extrapolated and are left out.

## 2 Single scaling factor

The factor K of a family is the median over every entry of (t_high / t_low - 1) / (V_high - V_low) between its end corners, and predicts t(V) = t_low (1 + K (V - V_low)). The table gives each family's factor.

| family | end corners | K (1/V) | entries |
|---|---|---:|---:|
| ss -40 C | ss_n40C_1v28, ss_n40C_1v76 | -1.3789 | 700 |

## 3 Errors

The methods are the user's flow (`flow`), the direct runs at the corners interpolated the same way (`nonlinear`), each shipped table at its own supply (`kit`) and the single factor (`factor`). The table gives, per arc and method, the judged points, those over the bound and the worst one.

| cell | arc | method | points | over bound | extrapolated | worst share | worst point |
|---|---|---|---:|---:|---:|---:|---|
| clkbuf_8 | A_X_positive_unate | flow | 324 | 274 | 0 | +10.01 | rise slew, slew 5 ns, load 0.9361 pF, 1.52 V, -40 C, +50.06 % |
| clkbuf_8 | A_X_positive_unate | nonlinear | 252 | 12 | 0 | +1.10 | rise slew, slew 0.1332 ns, load 0.9361 pF, 1.52 V, -40 C, +5.51 % |
| clkbuf_8 | A_X_positive_unate | kit | 72 | 59 | 0 | +8.80 | rise slew, slew 5 ns, load 0.9361 pF, 1.60 V, -40 C, +43.99 % |
| clkbuf_8 | A_X_positive_unate | factor | 216 | 206 | 108 | +25.93 | rise slew, slew 0.1332 ns, load 0.01155 pF, 1.56 V, -40 C, +129.67 % |
| mux2i_1 | A0_Y_negative_unate | flow | 324 | 222 | 0 | +19.54 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +97.70 % |
| mux2i_1 | A0_Y_negative_unate | nonlinear | 252 | 35 | 0 | +1.41 | rise slew, slew 5 ns, load 0.06028 pF, 1.52 V, -40 C, +7.07 % |
| mux2i_1 | A0_Y_negative_unate | kit | 72 | 45 | 0 | +19.54 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +97.70 % |
| mux2i_1 | A0_Y_negative_unate | factor | 216 | 212 | 108 | +28.04 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +140.21 % |
| mux2i_1 | A1_Y_negative_unate | flow | 324 | 292 | 0 | +17.84 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +89.19 % |
| mux2i_1 | A1_Y_negative_unate | nonlinear | 252 | 38 | 0 | +1.43 | rise slew, slew 5 ns, load 0.06028 pF, 1.52 V, -40 C, +7.16 % |
| mux2i_1 | A1_Y_negative_unate | kit | 72 | 65 | 0 | +17.84 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +89.19 % |
| mux2i_1 | A1_Y_negative_unate | factor | 216 | 194 | 108 | +25.74 | rise slew, slew 0.1332 ns, load 0.003683 pF, 1.60 V, -40 C, +128.68 % |
| mux2i_1 | S_Y_negative_unate | flow | 324 | 219 | 0 | +14.49 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +72.46 % |
| mux2i_1 | S_Y_negative_unate | nonlinear | 252 | 34 | 0 | +1.33 | rise slew, slew 5 ns, load 0.06028 pF, 1.52 V, -40 C, +6.67 % |
| mux2i_1 | S_Y_negative_unate | kit | 72 | 45 | 0 | +14.49 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +72.46 % |
| mux2i_1 | S_Y_negative_unate | factor | 216 | 210 | 108 | +19.44 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +97.20 % |
| mux2i_1 | S_Y_positive_unate | flow | 324 | 309 | 0 | +13.51 | rise delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +67.55 % |
| mux2i_1 | S_Y_positive_unate | nonlinear | 252 | 35 | 0 | +1.23 | rise slew, slew 0.1332 ns, load 0.06028 pF, 1.52 V, -40 C, +6.16 % |
| mux2i_1 | S_Y_positive_unate | kit | 72 | 67 | 0 | +13.51 | rise delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +67.55 % |
| mux2i_1 | S_Y_positive_unate | factor | 216 | 211 | 108 | +25.86 | rise slew, slew 0.1332 ns, load 0.003683 pF, 1.60 V, -40 C, +129.28 % |

## 4 Derates

A derate is the direct delay over the predicted one. It is taken over every judged cell_rise and cell_fall point of a family at every supply run, the corner supplies included. The late derate is the largest ratio. Above 1 the method under-predicts the delay there, which is optimistic for setup, so the late derate must be applied to its delays. The early derate is the smallest ratio. Below 1 the method over-predicts the delay, which is optimistic for hold. A ratio is taken only where the direct delay is at least 40 ps. Below that the pad is the direct delay less the predicted one in ps, late the largest and early the smallest, because a ratio to a delay of a few picoseconds, or to a negative shipped entry, means nothing.

### 4.1 ss -40 C

The table gives the derates of ss -40 C from 1.44 to 1.60 V.

| cell | arc | method | points | late | late point | setup | early | early point | hold | late pad (ps) | late pad point | early pad (ps) | early pad point |
|---|---|---|---:|---:|---|---|---:|---|---|---:|---|---:|---|
| clkbuf_8 | A_X_positive_unate | flow | 162 | 0.9982 | cell_fall, slew 5 ns, load 0.0005 pF, 1.44 V | pessimistic | 0.6719 | cell_rise, slew 0.01 ns, load 0.9361 pF, 1.52 V | optimistic | - | - | - | - |
| clkbuf_8 | A_X_positive_unate | factor | 108 | 1.1254 | cell_fall, slew 5 ns, load 0.01155 pF, 1.60 V | optimistic | 0.4811 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.58 V | optimistic | - | - | - | - |
| mux2i_1 | A0_Y_negative_unate | flow | 162 | 1.0938 | cell_rise, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | 0.5058 | cell_fall, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | -10.89 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V | -15.96 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.46 V |
| mux2i_1 | A0_Y_negative_unate | factor | 108 | 1.1687 | cell_rise, slew 5 ns, load 0.003683 pF, 1.60 V | optimistic | 0.4163 | cell_fall, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | -11.90 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V | -22.25 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.46 V |
| mux2i_1 | A1_Y_negative_unate | flow | 162 | 1.0102 | cell_rise, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | 0.5286 | cell_fall, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | -11.58 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V | -14.96 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.52 V |
| mux2i_1 | A1_Y_negative_unate | factor | 108 | 1.0877 | cell_rise, slew 5 ns, load 0.003683 pF, 1.60 V | optimistic | 0.4424 | cell_rise, slew 0.01 ns, load 0.003683 pF, 1.60 V | optimistic | -12.42 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V | -19.03 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.52 V |
| mux2i_1 | S_Y_negative_unate | flow | 162 | 1.0814 | cell_rise, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | 0.5799 | cell_fall, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | -13.89 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V | -13.89 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V |
| mux2i_1 | S_Y_negative_unate | factor | 108 | 1.1583 | cell_rise, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | 0.5071 | cell_fall, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | -14.10 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V | -14.10 | cell_fall, slew 0.01 ns, load 0.0005 pF, 1.60 V |
| mux2i_1 | S_Y_positive_unate | flow | 162 | 1.2004 | cell_fall, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | 0.5969 | cell_rise, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | - | - | - | - |
| mux2i_1 | S_Y_positive_unate | factor | 108 | 1.2212 | cell_fall, slew 5 ns, load 0.0005 pF, 1.60 V | optimistic | 0.4544 | cell_rise, slew 0.01 ns, load 0.003683 pF, 1.58 V | optimistic | - | - | - | - |
