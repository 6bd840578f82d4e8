# Setup and hold of dfxtp_1: first runs and cost

The measurement of `scaling_audit/constraints.py` was run on dfxtp_1 at tt_025C_1v80 through its first refinement round, and at ss_085C_1v52 at two single points. The machine was shared while these runs were made (load about 12 on 8 cores), so wall times are inflated and processor times are given where they were read. Nothing here was run in CI.

## 1 Runs

The table below names each run and what it gave.

| run | command and commit | result |
|---|---|---|
| A | `scaling-audit liberty tt_025C_1v80 --jobs 2` at feed272, where constraints ran by default | first refinement round of D: 25 points (kit 3x3 and 16 check points), 4 tables, 1,058 transients in 30 decks and 17 rounds, 55 min on 2 processes; stopped in the second round, whose grid stage alone held 944 probes |
| B | one point (0.01, 0.01 ns) at tt_025C_1v80, one process, feed272 bench | 42 transients in 5 decks, 173 processor s |
| C | points (0.01, 0.01) and (5, 5 ns) at ss_085C_1v52, one process, 6462eae | 46 transients in 6 decks, 150 processor s; 70 transients in 11 decks, 397 processor s |
| D | model load alone, dfxtp_1 at tt | 8.7 processor s |

With 8.7 s a model load, a transient costs about 3.1 processor s at tt and small slews, 2.1 s at ss and small slews and 4.3 s at ss with 5 ns slews. A search takes 10 to 11 probes on average, the two nominal runs of each clock slew included.

## 2 Values at the kit's index

The first round of run A gives the constraints below at the kit's points, in ps, beside the shipped tt_025C_1v80 tables (clock slew, data slew in ns).

| table | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---:|---:|---:|---:|
| setup, D rise | 73.2 (kit 50.8) | 254.5 (243.5) | -6.0 (-45.4) | 135.5 (110.6) |
| setup, D fall | 113.7 (103.3) | 666.6 (620.7) | -62.6 (-96.7) | 475.2 (403.6) |
| hold, D rise | -31.5 (-28.5) | -164.6 (-185.8) | 25.0 (57.9) | -99.0 (-89.6) |
| hold, D fall | -33.6 (-46.8) | -496.9 (-517.8) | 129.2 (141.0) | -363.5 (-334.9) |

At the point (0.01, 0.01) a hand-written deck (`tests/test_constraints.py`) gives CLK to Q of 272.02 ps with D settled, 297.40 ps (+9.33%) with D 75.23 ps ahead of the clock and 301.31 ps (+10.77%) with D 71.23 ps ahead, so the searched 73.23 ps lies between the two.

The first round's check points miss the 3x3 table in 79 of its 80 checks. The worst is setup of a rising D at clock slew 0.255 ns and data slew 0.01 ns, 36.8 ps read from the table against 16.3 ps searched, 41 times the quarter bound of 0.5 ps. Refinement therefore grows each axis to about ten points.

## 3 Sign-off of the first round

The first-round tables were written by a script outside the package, although their check points miss, only to see how the tools take the groups. OpenSTA read that tt_025C_1v80 file with no complaint, and `scaling-audit map tt_025C_1v80` mapped and proved the RTL design with it. `signoff run` on a configuration of dfxtp_1 alone (tt_025C_1v80 from that file, ss_085C_1v52 from a dfxtp_1 library without constraints) passed all 24 arcs items, among them the four constraint items at tt_025C_1v80: setup of D at CLK 10 ps and D 500 ps is 183.4 ps (rise) and 335.4 ps (fall), and the cell works at 192.6 and 352.1 ps and is disturbed at 128.4 and 234.7 ps; hold is -126.2 and -236.7 ps, working at -117.6 and -224.8 ps and disturbed at -167.9 and -307.7 ps. The liberty check still noted setup and hold of D as left out, from the ss file, and the note went away when the same groups were pasted into that file for `--only liberty`.

## 4 Cost against the allowance

The allowance for dfxtp_1's constraints at both CI corners is 1,000 core-s. The first refinement round at tt_025C_1v80 alone takes about 1,058 x 3.1 + 30 x 8.7, or 3,500 processor s, and ss_085C_1v52 about as much, so the kit grid with its check points is about 7 times the allowance before any point is added. Refined to the bound of the delay tables, each table grows to about 10 by 10 points, roughly 25 times the transients of the first round.

The largest lever is the bound that drives refinement. Setup and hold are judged by `signoff` as working at the stated value and disturbed 30% short of it, and a larger value is safe, so a bound for constraint tables that is one-sided, or wider than a quarter of 5% or 2 ps, would keep the tables near the kit's grid. The next levers are fewer probes a search (first guesses from the searched neighbours, as the check points already have) and a cheaper transient (the 0.68 ps step of a 17 ps Q edge runs through the 5 ns settling time). A trial that limited the fine step to the edges with forced time points took as long as the fixed step (15.9 s in both decks), because ngspice cuts the step after every forced point.
