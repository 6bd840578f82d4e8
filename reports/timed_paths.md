<!-- ---------------------------------------------------------------------------
  timed_paths.md    whole paths in OpenSTA, SDF and ngspice
---------------------------------------------------------------------------- -->

# Timed paths

## 1 Run

Every figure below comes from the CI run of commit d5e78a8 recorded in `reports/ci_stage_times.md`, which ran `scaling-audit paths tt_025C_1v80` and `scaling-audit paths ss_085C_1v52` on the libraries it had just written. The tables are copied from the reports that the two commands wrote. Each path was timed by OpenSTA on the written Liberty with the SPEF wires, timed again in a fresh OpenSTA process from the SDF that it wrote, and run in ngspice on the extracted netlists with the same wires. Each corner took two decks and two OpenSTA runs, 28.2 core-s at tt_025C_1v80 and 25.9 core-s at ss_085C_1v52. The error is OpenSTA's delay less ngspice's, over ngspice's.

The design is `sta/paths/timed_paths.v` with the wires of `sta/paths/timed_paths.spef`. The met2 figures of the kit's technology LEF give 0.893 ohm and 0.0779 fF per um. The long wire is 2,000 um in 20 sections (1,786 ohm and 155.8 fF), and ebufn_4's external load is 10 um of wire and one inv_1 input, about 3.2 fF beside Z's own 9.4 fF.

## 2 tt_025C_1v80

A path passes when OpenSTA lies within 10% of ngspice and the SDF delay within 0.1 ps of OpenSTA.

| path | start edge | OpenSTA ps | SDF ps | ngspice ps | error % | SDF - OpenSTA ps | result |
|---|---|---:|---:|---:|---:|---:|---|
| chain_a0 | rise | 312.46 | 312.46 | 314.77 | -0.73 | -0.0010 | pass |
| chain_a0 | fall | 448.44 | 448.44 | 442.82 | +1.27 | +0.0000 | pass |
| chain_s | rise | 510.09 | 510.09 | 507.99 | +0.41 | +0.0000 | pass |
| chain_s | fall | 455.97 | 455.97 | 458.68 | -0.59 | +0.0000 | pass |
| register | rise | 487.16 | 487.16 | 483.32 | +0.79 | +0.0000 | pass |
| register | fall | 448.81 | 448.80 | 448.94 | -0.03 | -0.0010 | pass |
| long_wire | rise | 330.19 | 330.19 | 342.22 | -3.52 | -0.0010 | pass |
| long_wire | fall | 330.34 | 330.34 | 332.20 | -0.56 | +0.0000 | pass |
| three_state | rise | 109.14 | 109.14 | 107.87 | +1.18 | +0.0000 | pass |
| three_state | fall | 147.10 | 147.10 | 145.66 | +0.99 | +0.0000 | pass |

Worst against ngspice: long_wire rise, -3.52%. Worst SDF read-back: chain_a0 rise, -0.0010 ps.

Each stage gives the slew and load that OpenSTA reports, the side state of the nearest written entry of its delay table (marked * where the four entries around the point come from more than one state, and followed by the slew table's state where that differs), and the arrival at its output pin from the path start in both tools.

| path | edge | stage | cell | arc | slew ns | load pF | state | OpenSTA ps | ngspice ps |
|---|---|---|---|---|---:|---:|---|---:|---:|
| chain_a0 | rise | chain_a0_inv | inv_1 | A rise to Y fall | 0.060000 | 0.003262 | - | 40.13 | 37.90 |
| chain_a0 | rise | chain_a0_nand | nand2_1 | A fall to Y rise | 0.025177 | 0.003221 | B=1 | 96.44 | 93.34 |
| chain_a0 | rise | chain_a0_mux | mux2i_1 | A0 rise to Y fall | 0.050679 | 0.005026 | A1=0 S=0 (slew A1=1 S=0) | 166.45 | 163.44 |
| chain_a0 | rise | chain_a0_buf | clkbuf_8 | A fall to X fall | 0.061147 | 0.014364 | - | 312.42 | 314.73 |
| chain_a0 | fall | chain_a0_inv | inv_1 | A fall to Y rise | 0.060000 | 0.003262 | - | 68.17 | 65.73 |
| chain_a0 | fall | chain_a0_nand | nand2_1 | A rise to Y fall | 0.048198 | 0.003220 | B=1 | 118.24 | 115.98 |
| chain_a0 | fall | chain_a0_mux | mux2i_1 | A0 fall to Y rise | 0.036534 | 0.005027 | A1=1 S=0 (slew A1=0 S=0) | 278.98 | 279.68 |
| chain_a0 | fall | chain_a0_buf | clkbuf_8 | A rise to X rise | 0.199846 | 0.014364 | - | 448.40 | 442.78 |
| chain_s | rise | chain_s_inv | inv_1 | A rise to Y fall | 0.150000 | 0.003262 | - | 57.23 | 53.93 |
| chain_s | rise | chain_s_nand | nand2_1 | A fall to Y rise | 0.042616 | 0.005731 | B=1 | 140.12 | 133.59 |
| chain_s | rise | chain_s_mux | mux2i_1 | S rise to Y rise | 0.076189 | 0.005027 | A0=1 A1=0 | 350.74 | 345.60 |
| chain_s | rise | chain_s_buf | clkbuf_8 | A rise to X rise | 0.170208 | 0.014364 | - | 510.05 | 507.95 |
| chain_s | fall | chain_s_inv | inv_1 | A fall to Y rise | 0.150000 | 0.003262 | - | 107.37 | 105.50 |
| chain_s | fall | chain_s_nand | nand2_1 | A rise to Y fall | 0.062191 | 0.005721 | B=1 | 175.96 | 169.08 |
| chain_s | fall | chain_s_mux | mux2i_1 | S fall to Y fall | 0.054273 | 0.005026 | A0=1 A1=0 | 311.50 | 307.92 |
| chain_s | fall | chain_s_buf | clkbuf_8 | A fall to X fall | 0.057800 | 0.014364 | - | 455.93 | 458.64 |
| register | rise | register_launch | dfxtp_1 | CLK rise to Q rise | 0.100000 | 0.003202 | D toggled, - | 327.31 | 325.53 |
| register | rise | register_inv | inv_1 | A rise to Y fall | 0.049713 | 0.003470 | - | 365.38 | 362.63 |
| register | rise | register_mux | mux2i_1 | A1 fall to Y rise | 0.023650 | 0.002606 | A0=1 S=1 (slew A0=0 S=1) | 487.14 | 483.30 |
| register | fall | register_launch | dfxtp_1 | CLK rise to Q fall | 0.100000 | 0.003202 | D toggled, - | 334.46 | 332.30 |
| register | fall | register_inv | inv_1 | A fall to Y rise | 0.028399 | 0.003453 | - | 390.00 | 386.54 |
| register | fall | register_mux | mux2i_1 | A1 rise to Y fall | 0.049365 | 0.002606 | A0=0 S=1 (slew A0=1 S=1) | 448.79 | 448.92 |
| long_wire | rise | long_wire_buf | clkbuf_8 | A rise to X rise | 0.080000 | 0.158203 | - | 198.33 | 190.82 |
| long_wire | fall | long_wire_buf | clkbuf_8 | A fall to X fall | 0.080000 | 0.158202 | - | 200.73 | 197.77 |
| three_state | rise | three_state_buf | ebufn_4 | A rise to Z rise | 0.040000 | 0.012577 | TE_B=0 | 109.12 | 107.85 |
| three_state | fall | three_state_buf | ebufn_4 | A fall to Z fall | 0.040000 | 0.012577 | TE_B=0 | 147.07 | 145.64 |

PASS

## 3 ss_085C_1v52

A path passes when OpenSTA lies within 10% of ngspice and the SDF delay within 0.1 ps of OpenSTA.

| path | start edge | OpenSTA ps | SDF ps | ngspice ps | error % | SDF - OpenSTA ps | result |
|---|---|---:|---:|---:|---:|---:|---|
| chain_a0 | rise | 530.77 | 530.77 | 544.56 | -2.53 | -0.0010 | pass |
| chain_a0 | fall | 784.01 | 784.01 | 783.50 | +0.07 | +0.0000 | pass |
| chain_s | rise | 887.45 | 887.45 | 893.39 | -0.66 | -0.0010 | pass |
| chain_s | fall | 754.57 | 754.57 | 777.12 | -2.90 | +0.0010 | pass |
| register | rise | 877.01 | 877.01 | 872.53 | +0.51 | +0.0000 | pass |
| register | fall | 818.69 | 818.68 | 823.12 | -0.54 | -0.0020 | pass |
| long_wire | rise | 497.57 | 497.57 | 509.04 | -2.25 | +0.0010 | pass |
| long_wire | fall | 490.24 | 490.24 | 498.32 | -1.62 | +0.0000 | pass |
| three_state | rise | 181.00 | 181.00 | 178.82 | +1.22 | +0.0000 | pass |
| three_state | fall | 242.21 | 242.21 | 240.27 | +0.81 | +0.0000 | pass |

Worst against ngspice: chain_s fall, -2.90%. Worst SDF read-back: register fall, -0.0020 ps.

Each stage gives the slew and load that OpenSTA reports, the side state of the nearest written entry of its delay table (marked * where the four entries around the point come from more than one state, and followed by the slew table's state where that differs), and the arrival at its output pin from the path start in both tools.

| path | edge | stage | cell | arc | slew ns | load pF | state | OpenSTA ps | ngspice ps |
|---|---|---|---|---|---:|---:|---|---:|---:|
| chain_a0 | rise | chain_a0_inv | inv_1 | A rise to Y fall | 0.060000 | 0.003169 | - | 57.34 | 54.38 |
| chain_a0 | rise | chain_a0_nand | nand2_1 | A fall to Y rise | 0.032641 | 0.003128 | B=1 | 147.00 | 146.63 |
| chain_a0 | rise | chain_a0_mux | mux2i_1 | A0 rise to Y fall | 0.079848 | 0.004866 | A1=0 S=0 (slew A1=1 S=0) | 271.07 | 271.88 |
| chain_a0 | rise | chain_a0_buf | clkbuf_8 | A fall to X fall | 0.108292 | 0.013991 | - | 530.73 | 544.53 |
| chain_a0 | fall | chain_a0_inv | inv_1 | A fall to Y rise | 0.060000 | 0.003169 | - | 97.39 | 93.52 |
| chain_a0 | fall | chain_a0_nand | nand2_1 | A rise to Y fall | 0.074550 | 0.003127 | B=1 | 186.98 | 185.87 |
| chain_a0 | fall | chain_a0_mux | mux2i_1 | A0 fall to Y rise | 0.063168 | 0.004867 | A1=1 S=0 (slew A1=0 S=0) | 464.73 | 469.30 |
| chain_a0 | fall | chain_a0_buf | clkbuf_8 | A rise to X rise | 0.314088 | 0.013991 | - | 783.97 | 783.46 |
| chain_s | rise | chain_s_inv | inv_1 | A rise to Y fall | 0.150000 | 0.003169 | - | 91.98 | 87.72 |
| chain_s | rise | chain_s_nand | nand2_1 | A fall to Y rise | 0.048747 | 0.005543 | B=1 | 218.99 | 210.57 |
| chain_s | rise | chain_s_mux | mux2i_1 | S rise to Y rise | 0.118415 | 0.004867 | A0=1 A1=0 | 585.73 | 581.00 |
| chain_s | rise | chain_s_buf | clkbuf_8 | A rise to X rise | 0.275483 | 0.013991 | - | 887.41 | 893.35 |
| chain_s | fall | chain_s_inv | inv_1 | A fall to Y rise | 0.150000 | 0.003169 | - | 144.11 | 140.65 |
| chain_s | fall | chain_s_nand | nand2_1 | A rise to Y fall | 0.077847 | 0.005529 | B=1 | 258.60 | 252.74 |
| chain_s | fall | chain_s_mux | mux2i_1 | S fall to Y fall | 0.092645 | 0.004866 | A0=1 A1=0 | 500.05 | 505.68 |
| chain_s | fall | chain_s_buf | clkbuf_8 | A fall to X fall | 0.098398 | 0.013991 | - | 754.53 | 777.09 |
| register | rise | register_launch | dfxtp_1 | CLK rise to Q rise | 0.100000 | 0.003108 | D toggled, - | 598.55 | 595.66 |
| register | rise | register_inv | inv_1 | A rise to Y fall | 0.082430 | 0.003379 | - | 666.93 | 663.14 |
| register | rise | register_mux | mux2i_1 | A1 fall to Y rise | 0.036740 | 0.002540 | A0=1 S=1 (slew A0=0 S=1) | 876.99 | 872.51 |
| register | fall | register_launch | dfxtp_1 | CLK rise to Q fall | 0.100000 | 0.003108 | D toggled, - | 621.29 | 618.42 |
| register | fall | register_inv | inv_1 | A fall to Y rise | 0.045289 | 0.003356 | - | 713.65 | 710.95 |
| register | fall | register_mux | mux2i_1 | A1 rise to Y fall | 0.077537 | 0.002540 | A0=0 S=1 (slew A0=1 S=1) | 818.67 | 823.10 |
| long_wire | rise | long_wire_buf | clkbuf_8 | A rise to X rise | 0.080000 | 0.158109 | - | 365.39 | 359.74 |
| long_wire | fall | long_wire_buf | clkbuf_8 | A fall to X fall | 0.080000 | 0.158109 | - | 358.34 | 354.94 |
| three_state | rise | three_state_buf | ebufn_4 | A rise to Z rise | 0.040000 | 0.012637 | TE_B=0 | 180.97 | 178.80 |
| three_state | fall | three_state_buf | ebufn_4 | A fall to Z fall | 0.040000 | 0.012637 | TE_B=0 | 242.19 | 240.25 |

PASS
