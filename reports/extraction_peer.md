<!-- ---------------------------------------------------------------------------
  extraction_peer.md    Magic and klayout-pex capacitance per net
---------------------------------------------------------------------------- -->

# Extraction peer: Magic and klayout-pex

## 1 Method

Every cell was extracted by Magic 8.3.629 (the committed netlists) and by klayout-pex 0.6.12 with its 2.5D engine in CC mode from the kit's library GDS, with the sky130A technology that klayout-pex ships. The total capacitance of a net is the sum of every capacitor that touches it. The ratio is the klayout-pex total over the Magic total.

klayout-pex names its own internal nets, so nets are paired through the transistors they connect. The klayout-pex substrate node (sky130_gnd) is paired with Magic's VNB. Nets that the transistors can't tell apart are compared as one group. A net that could not be paired is listed with one total only.

This comparison gates nothing. It was produced by the following command.

    scaling-audit peer

This copy was made with `python3 -m scaling_audit.extract.peer --jobs 2`, the module behind `scaling-audit peer`, from the working tree of the repository.

## 2 Results

### 2.1 sky130_fd_sc_hd__inv_1

The table gives the total capacitance per net of sky130_fd_sc_hd__inv_1 in fF. Counting every capacitor once, the cell holds 1.563 fF in Magic and 1.111 fF in klayout-pex.

| Net (Magic) | Net (klayout-pex) | Magic fF | klayout-pex fF | Ratio |
|---|---|---:|---:|---:|
| A | A | 0.319 | 0.300 | 0.94 |
| VGND | VGND | 0.439 | 0.386 | 0.88 |
| VNB | sky130_gnd | 1.018 | 0.679 | 0.67 |
| VPB | VPB | 0.481 | 0.140 | 0.29 |
| VPWR | VPWR | 0.480 | 0.414 | 0.86 |
| Y | Y | 0.389 | 0.302 | 0.78 |

### 2.2 sky130_fd_sc_hd__nand2_1

The table gives the total capacitance per net of sky130_fd_sc_hd__nand2_1 in fF. Counting every capacitor once, the cell holds 1.974 fF in Magic and 1.460 fF in klayout-pex.

| Net (Magic) | Net (klayout-pex) | Magic fF | klayout-pex fF | Ratio |
|---|---|---:|---:|---:|
| A | A | 0.342 | 0.343 | 1.00 |
| B | B | 0.357 | 0.357 | 1.00 |
| VGND | VGND | 0.473 | 0.405 | 0.86 |
| VNB | sky130_gnd | 1.089 | 0.738 | 0.68 |
| VPB | VPB | 0.482 | 0.129 | 0.27 |
| VPWR | VPWR | 0.639 | 0.528 | 0.83 |
| Y | Y | 0.555 | 0.407 | 0.73 |
| a_113_47# | $8 | 0.011 | 0.012 | 1.03 |

### 2.3 sky130_fd_sc_hd__clkbuf_8

The table gives the total capacitance per net of sky130_fd_sc_hd__clkbuf_8 in fF. Counting every capacitor once, the cell holds 6.615 fF in Magic and 4.837 fF in klayout-pex.

| Net (Magic) | Net (klayout-pex) | Magic fF | klayout-pex fF | Ratio |
|---|---|---:|---:|---:|
| A | A | 0.640 | 0.670 | 1.05 |
| VGND | VGND | 1.539 | 1.282 | 0.83 |
| VNB | sky130_gnd | 3.066 | 2.006 | 0.65 |
| VPB | VPB | 1.548 | 0.426 | 0.28 |
| VPWR | VPWR | 1.930 | 1.556 | 0.81 |
| X | X | 2.053 | 1.470 | 0.72 |
| a_110_47# | $3 | 2.456 | 2.264 | 0.92 |

### 2.4 sky130_fd_sc_hd__mux2i_1

The table gives the total capacitance per net of sky130_fd_sc_hd__mux2i_1 in fF. Counting every capacitor once, the cell holds 5.068 fF in Magic and 3.591 fF in klayout-pex.

| Net (Magic) | Net (klayout-pex) | Magic fF | klayout-pex fF | Ratio |
|---|---|---:|---:|---:|
| A0 | A0 | 0.349 | 0.343 | 0.98 |
| A1 | A1 | 0.475 | 0.417 | 0.88 |
| S | S | 0.715 | 0.690 | 0.96 |
| VGND | VGND | 1.039 | 0.863 | 0.83 |
| VNB | sky130_gnd | 2.261 | 1.445 | 0.64 |
| VPB | VPB | 1.165 | 0.335 | 0.29 |
| VPWR | VPWR | 1.118 | 0.923 | 0.83 |
| Y | Y | 0.324 | 0.221 | 0.68 |
| a_193_47# | $4 | 0.405 | 0.264 | 0.65 |
| a_204_297# | $13 | 0.035 | 0.037 | 1.06 |
| a_27_297# | $10 | 0.861 | 0.599 | 0.70 |
| a_27_47# | $3 | 0.426 | 0.299 | 0.70 |
| a_283_205# | $5 | 0.964 | 0.747 | 0.77 |

### 2.5 sky130_fd_sc_hd__a2111oi_2

The table gives the total capacitance per net of sky130_fd_sc_hd__a2111oi_2 in fF. Counting every capacitor once, the cell holds 7.356 fF in Magic and 5.373 fF in klayout-pex.

| Net (Magic) | Net (klayout-pex) | Magic fF | klayout-pex fF | Ratio |
|---|---|---:|---:|---:|
| A1 | A1 | 0.958 | 0.871 | 0.91 |
| A2 | A2 | 0.571 | 0.560 | 0.98 |
| B1 | B1 | 0.585 | 0.572 | 0.98 |
| C1 | C1 | 0.917 | 0.862 | 0.94 |
| D1 | D1 | 0.532 | 0.544 | 1.02 |
| VGND | VGND | 1.506 | 1.269 | 0.84 |
| VNB | sky130_gnd | 3.129 | 1.939 | 0.62 |
| VPB | VPB | 1.655 | 0.457 | 0.28 |
| VPWR | VPWR | 1.520 | 1.248 | 0.82 |
| Y | Y | 1.740 | 1.255 | 0.72 |
| a_115_297#, a_287_297# | $15, $16 | 0.046 | 0.048 | 1.05 |
| a_28_297# | $11 | 0.703 | 0.494 | 0.70 |
| a_467_297# | $12 | 0.799 | 0.567 | 0.71 |
| a_684_47#, a_923_47# | $10, $9 | 0.053 | 0.058 | 1.09 |

### 2.6 sky130_fd_sc_hd__fa_1

The table gives the total capacitance per net of sky130_fd_sc_hd__fa_1 in fF. Counting every capacitor once, the cell holds 12.443 fF in Magic and 8.841 fF in klayout-pex.

| Net (Magic) | Net (klayout-pex) | Magic fF | klayout-pex fF | Ratio |
|---|---|---:|---:|---:|
| A | A | 3.073 | 2.263 | 0.74 |
| B | B | 2.664 | 2.099 | 0.79 |
| CIN | CIN | 2.166 | 1.731 | 0.80 |
| COUT | COUT | 0.365 | 0.274 | 0.75 |
| SUM | SUM | 0.420 | 0.323 | 0.77 |
| VGND | VGND | 2.116 | 1.694 | 0.80 |
| VNB | sky130_gnd | 4.361 | 2.818 | 0.65 |
| VPB | VPB | 2.755 | 1.182 | 0.43 |
| VPWR | VPWR | 2.109 | 1.707 | 0.81 |
| a_1091_413# | $21 | 0.005 | 0.005 | 1.12 |
| a_1091_47# | $13 | 0.006 | 0.007 | 1.27 |
| a_1163_413# | $20 | 0.008 | 0.008 | 1.08 |
| a_1163_47# | $14 | 0.010 | 0.011 | 1.07 |
| a_208_413# | $19 | 0.007 | 0.007 | 1.03 |
| a_208_47# | $12 | 0.009 | 0.010 | 1.05 |
| a_382_413# | $15 | 0.346 | 0.233 | 0.67 |
| a_382_47# | $5 | 0.329 | 0.234 | 0.71 |
| a_738_413# | $16 | 0.317 | 0.218 | 0.69 |
| a_738_47# | $6 | 0.331 | 0.239 | 0.72 |
| a_76_199# | $4 | 2.349 | 1.721 | 0.73 |
| a_995_47# | $7 | 1.142 | 0.897 | 0.79 |

### 2.7 sky130_fd_sc_hd__ebufn_4

The table gives the total capacitance per net of sky130_fd_sc_hd__ebufn_4 in fF. Counting every capacitor once, the cell holds 8.545 fF in Magic and 6.035 fF in klayout-pex.

| Net (Magic) | Net (klayout-pex) | Magic fF | klayout-pex fF | Ratio |
|---|---|---:|---:|---:|
| A | A | 0.465 | 0.410 | 0.88 |
| TE_B | TE_B | 0.986 | 0.953 | 0.97 |
| VGND | VGND | 1.724 | 1.390 | 0.81 |
| VNB | sky130_gnd | 3.413 | 2.138 | 0.63 |
| VPB | VPB | 1.817 | 0.505 | 0.28 |
| VPWR | VPWR | 1.776 | 1.446 | 0.81 |
| Z | Z | 1.315 | 0.899 | 0.68 |
| a_214_47# | $4 | 1.508 | 1.140 | 0.76 |
| a_27_47# | $2 | 1.904 | 1.629 | 0.86 |
| a_320_309# | $10 | 1.173 | 0.865 | 0.74 |
| a_393_47# | $5 | 1.008 | 0.694 | 0.69 |

### 2.8 sky130_fd_sc_hd__sdfxtp_1

The table gives the total capacitance per net of sky130_fd_sc_hd__sdfxtp_1 in fF. Counting every capacitor once, the cell holds 15.075 fF in Magic and 10.641 fF in klayout-pex.

| Net (Magic) | Net (klayout-pex) | Magic fF | klayout-pex fF | Ratio |
|---|---|---:|---:|---:|
| CLK | CLK | 0.491 | 0.428 | 0.87 |
| D | D | 0.460 | 0.400 | 0.87 |
| Q | Q | 0.358 | 0.274 | 0.77 |
| SCD | SCD | 0.517 | 0.432 | 0.83 |
| SCE | SCE | 1.129 | 0.915 | 0.81 |
| VGND | VGND | 2.699 | 2.154 | 0.80 |
| VNB | sky130_gnd | 5.643 | 3.645 | 0.65 |
| VPB | VPB | 3.474 | 1.413 | 0.41 |
| VPWR | VPWR | 2.895 | 2.262 | 0.78 |
| a_1026_413# | $24 | 0.014 | 0.014 | 0.96 |
| a_1030_47# | $19 | 0.012 | 0.012 | 1.01 |
| a_1092_183# | $16 | 1.004 | 0.750 | 0.75 |
| a_1349_413# | $9 | 0.977 | 0.788 | 0.81 |
| a_1433_413# | $25 | 0.016 | 0.016 | 1.01 |
| a_1478_47# | $20 | 0.014 | 0.016 | 1.10 |
| a_1520_315# | $10 | 1.179 | 0.975 | 0.83 |
| a_193_47# | $5 | 2.638 | 1.842 | 0.70 |
| a_27_47# | $4 | 3.022 | 2.286 | 0.76 |
| a_299_47# | $6 | 1.391 | 1.013 | 0.73 |
| a_467_369# | $22 | 0.021 | 0.022 | 1.05 |
| a_483_47# | $17 | 0.008 | 0.008 | 1.06 |
| a_556_369# | $7 | 1.078 | 0.746 | 0.69 |
| a_640_369# | $23 | 0.018 | 0.018 | 0.95 |
| a_657_47# | $18 | 0.007 | 0.007 | 1.08 |
| a_933_413# | $8 | 1.084 | 0.847 | 0.78 |

### 2.9 sky130_fd_sc_hd__dfxtp_1

The table gives the total capacitance per net of sky130_fd_sc_hd__dfxtp_1 in fF. Counting every capacitor once, the cell holds 11.539 fF in Magic and 8.107 fF in klayout-pex.

| Net (Magic) | Net (klayout-pex) | Magic fF | klayout-pex fF | Ratio |
|---|---|---:|---:|---:|
| CLK | CLK | 0.493 | 0.431 | 0.88 |
| D | D | 0.627 | 0.502 | 0.80 |
| Q | Q | 0.374 | 0.280 | 0.75 |
| VGND | VGND | 1.970 | 1.638 | 0.83 |
| VNB | sky130_gnd | 4.403 | 2.853 | 0.65 |
| VPB | VPB | 2.716 | 1.114 | 0.41 |
| VPWR | VPWR | 2.285 | 1.786 | 0.78 |
| a_1017_47# | $15 | 0.012 | 0.012 | 1.04 |
| a_1059_315# | $9 | 1.207 | 0.999 | 0.83 |
| a_193_47# | $5 | 2.430 | 1.696 | 0.70 |
| a_27_47# | $4 | 2.950 | 2.131 | 0.72 |
| a_381_47# | $6 | 0.462 | 0.313 | 0.68 |
| a_466_413# | $7 | 1.096 | 0.854 | 0.78 |
| a_561_413# | $17 | 0.016 | 0.016 | 1.02 |
| a_592_47# | $14 | 0.015 | 0.016 | 1.08 |
| a_634_159# | $13 | 0.964 | 0.717 | 0.74 |
| a_891_413# | $8 | 1.045 | 0.839 | 0.80 |
| a_975_413# | $18 | 0.015 | 0.016 | 1.06 |

## 3 Exceptions

Every net was paired and every run finished.
