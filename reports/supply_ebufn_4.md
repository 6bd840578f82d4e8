<!-- ----------------------------------------------------------------------------
  supply_ebufn_4.md    supply interpolation of ebufn_4, CI-sized sample
---------------------------------------------------------------------------- -->

# Supply interpolation

## 1 Run

The figures below were made by `scaling-audit audit --finding supply --sample ci --cells ebufn_4` at commit ab0ad100e2aa. It covered ebufn_4 on ss -40 C 1.44 to 1.60 V, with direct runs at both corner supplies and every 20 mV between, in 2 calls and with 0 holes.

An error is the predicted value minus the direct ngspice run. It is judged against the larger of 2 ps and 5% of the direct run, so a share above 1 misses. Points outside a shipped table's own index are extrapolated and are left out.

## 2 Single scaling factor

The factor K of a family is the median over every entry of (t_high / t_low - 1) / (V_high - V_low) between its end corners, and predicts t(V) = t_low (1 + K (V - V_low)). The table gives each family's factor.

| family | end corners | K (1/V) | entries |
|---|---|---:|---:|
| ss -40 C | ss_n40C_1v28, ss_n40C_1v76 | -1.4749 | 240 |

## 3 Errors

The methods are the user's flow (`flow`), the direct runs at the corners interpolated the same way (`nonlinear`), each shipped table at its own supply (`kit`) and the single factor (`factor`). The table gives, per arc and method, the judged points, those over the bound and the worst one.

| cell | arc | method | points | over bound | extrapolated | worst share | worst point |
|---|---|---|---:|---:|---:|---:|---|
| ebufn_4 | A_Z_positive_unate | flow | 324 | 292 | 0 | +9.52 | rise slew, slew 0.01 ns, load 0.2093 pF, 1.52 V, -40 C, +47.60 % |
| ebufn_4 | A_Z_positive_unate | nonlinear | 252 | 32 | 0 | +1.26 | rise slew, slew 0.01 ns, load 0.006232 pF, 1.52 V, -40 C, +6.30 % |
| ebufn_4 | A_Z_positive_unate | kit | 72 | 64 | 0 | +9.12 | rise delay, slew 5 ns, load 0.006232 pF, 1.60 V, -40 C, +45.61 % |
| ebufn_4 | A_Z_positive_unate | factor | 216 | 213 | 108 | +31.91 | rise slew, slew 0.1332 ns, load 0.02204 pF, 1.58 V, -40 C, +159.54 % |
| ebufn_4 | TE_B_Z_negative_unate | flow | 324 | 279 | 0 | +10.48 | rise delay, slew 0.01 ns, load 0.006232 pF, 1.54 V, -40 C, +52.42 % |
| ebufn_4 | TE_B_Z_negative_unate | nonlinear | 252 | 36 | 0 | +1.35 | rise slew, slew 5 ns, load 0.2093 pF, 1.52 V, -40 C, +6.76 % |
| ebufn_4 | TE_B_Z_negative_unate | kit | 72 | 60 | 0 | +9.46 | rise delay, slew 0.01 ns, load 0.006232 pF, 1.60 V, -40 C, +47.29 % |
| ebufn_4 | TE_B_Z_negative_unate | factor | 216 | 195 | 108 | +32.12 | rise slew, slew 0.1332 ns, load 0.02204 pF, 1.58 V, -40 C, +160.61 % |

These arcs are listed apart and have no column.

| cell | arc | reason |
|---|---|---|
| ebufn_4 | TE_B_Z_positive_unate (three_state_disable) | not compared, because the kit does not state its definition of the disable delay |
