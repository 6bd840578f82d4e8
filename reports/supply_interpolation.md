<!-- ----------------------------------------------------------------------------
  supply_interpolation.md    shipped supply corners against direct runs
---------------------------------------------------------------------------- -->

# Supply interpolation

## 1 Run

The figures below were made by `scaling-audit audit --finding supply --sample ci` at commit d5e78a8f02c3. It covered mux2i_1, clkbuf_8 on ss -40 C 1.44 to 1.60 V, with direct runs at both corner supplies and every 20 mV between, in 5 calls and with 0 holes.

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
| clkbuf_8 | A_X_positive_unate | factor | 216 | 206 | 108 | +25.91 | rise slew, slew 0.1332 ns, load 0.01155 pF, 1.56 V, -40 C, +129.55 % |
| mux2i_1 | A0_Y_negative_unate | flow | 324 | 222 | 0 | +19.54 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +97.70 % |
| mux2i_1 | A0_Y_negative_unate | nonlinear | 252 | 35 | 0 | +1.41 | rise slew, slew 5 ns, load 0.06028 pF, 1.52 V, -40 C, +7.07 % |
| mux2i_1 | A0_Y_negative_unate | kit | 72 | 45 | 0 | +19.54 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +97.70 % |
| mux2i_1 | A0_Y_negative_unate | factor | 216 | 212 | 108 | +28.04 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +140.22 % |
| mux2i_1 | A1_Y_negative_unate | flow | 324 | 292 | 0 | +17.84 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +89.19 % |
| mux2i_1 | A1_Y_negative_unate | nonlinear | 252 | 38 | 0 | +1.43 | rise slew, slew 5 ns, load 0.06028 pF, 1.52 V, -40 C, +7.16 % |
| mux2i_1 | A1_Y_negative_unate | kit | 72 | 65 | 0 | +17.84 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +89.19 % |
| mux2i_1 | A1_Y_negative_unate | factor | 216 | 194 | 108 | +25.73 | rise slew, slew 0.1332 ns, load 0.003683 pF, 1.60 V, -40 C, +128.67 % |
| mux2i_1 | S_Y_negative_unate | flow | 324 | 219 | 0 | +14.49 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +72.46 % |
| mux2i_1 | S_Y_negative_unate | nonlinear | 252 | 34 | 0 | +1.33 | rise slew, slew 5 ns, load 0.06028 pF, 1.52 V, -40 C, +6.67 % |
| mux2i_1 | S_Y_negative_unate | kit | 72 | 45 | 0 | +14.49 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +72.46 % |
| mux2i_1 | S_Y_negative_unate | factor | 216 | 210 | 108 | +19.44 | fall delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +97.20 % |
| mux2i_1 | S_Y_positive_unate | flow | 324 | 309 | 0 | +13.51 | rise delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +67.55 % |
| mux2i_1 | S_Y_positive_unate | nonlinear | 252 | 35 | 0 | +1.23 | rise slew, slew 0.1332 ns, load 0.06028 pF, 1.52 V, -40 C, +6.16 % |
| mux2i_1 | S_Y_positive_unate | kit | 72 | 67 | 0 | +13.51 | rise delay, slew 5 ns, load 0.0005 pF, 1.60 V, -40 C, +67.55 % |
| mux2i_1 | S_Y_positive_unate | factor | 216 | 211 | 108 | +25.85 | rise slew, slew 0.1332 ns, load 0.003683 pF, 1.60 V, -40 C, +129.27 % |
