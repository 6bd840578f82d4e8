<!-- ---------------------------------------------------------------------------
  step_control.md    time-step control of the edge benches and its cost
---------------------------------------------------------------------------- -->

# Step control of the edge benches

## 1 Design

Every measured edge is one ngspice transient from the DC solution, and ngspice holds one maximum step over a transient. Up to commit 763139c that step was the fine step h of the point (the least of 20 ps, the expected output slew over 25 and sqrt(8 x resolution x 0.72 x slew)) over the whole window, so a flip-flop transient spent most of its points on the first clock edge and the 5 ns of settling before the measured edge.

The flip-flop bench now runs with the 20 ps limit over the transient and holds the fine step only in a zone from a fifth of the way up the measured clock ramp to past the expected output edge. The zone is held by an idle pulse source, which changes no voltage and sets breakpoints 1.8 h apart. After each breakpoint ngspice cuts the step to a tenth of the one before and at most doubles it, so the longest step inside the zone is 0.53 of the spacing (0.96 h), at about 2.5 accepted points per h. Outside the zone ngspice's own truncation-error control chooses the step with the default tolerances. The zone and the fallbacks are set as follows.

| rule                          | setting                                                                                       |
|-------------------------------|-----------------------------------------------------------------------------------------------|
| zone start                    | 20% of the measured clock ramp, where the clock is still below the nfet threshold             |
| zone end                      | input threshold crossing plus the larger expected delay, plus 2 expected slews, a quarter of the delay and 10 h |
| zone kept                     | where 2.5 points per h in the zone plus 1,000 points stay below 0.7 of the uniform run's points |
| uniform step instead          | h above 10 ps, the point whose charge gives the pin capacitance, and every rerun             |
| guard                         | an output crossing of the delay or slew levels within 2 spacings of the zone's ends, or outside it, runs the point again with the uniform step |

The expected delay and slew come from the shipped tables that size the windows. The thresholds, the windows, the refinement bound and the unseen-point gate are unchanged. The combinational and three-state benches are unchanged, and their decks for inv_1, mux2i_1 and ebufn_4 at tt_025C_1v80 render byte for byte as before.

## 2 Where the points go

The table below counts accepted time points per transient at commit 763139c on one side state, at the least and largest kit slew and load (`phases.py` in `reports/step_control/`). The output starts to move where it leaves its rail by 1% of the supply toward the other, and the edge ends where it last enters the 1% band of the other rail. For dfxtp_1 the first clock edge and the settling before the measured edge are counted apart.

| cell    | corner       | slew (ns) | load (pF) | h (ps) | points | before | edge | after | first clock edge | settling    |
|---------|--------------|----------:|----------:|-------:|-------:|-------:|-----:|------:|-----------------:|-------------|
| inv_1   | tt_025C_1v80 |      0.01 |    0.0005 |   0.31 |    564 |    228 |  131 |   204 |                  |             |
| inv_1   | tt_025C_1v80 |       1.5 |    0.0005 |   5.48 |    628 |    221 |   80 |   327 |                  |             |
| inv_1   | tt_025C_1v80 |       1.5 |    0.1813 |  20.00 |    533 |     83 |  196 |   253 |                  |             |
| fa_1    | tt_025C_1v80 |      0.01 |    0.0005 |   1.16 |    711 |    104 |  247 |   359 |                  |             |
| fa_1    | tt_025C_1v80 |       1.5 |    0.0005 |   2.05 |  1,998 |    901 |   82 | 1,014 |                  |             |
| fa_1    | ss_085C_1v52 |         5 |    0.0005 |   4.78 |  2,687 |  1,289 |   72 | 1,326 |                  |             |
| inv_1   | ss_085C_1v52 |         5 |    0.3258 |  20.00 |  1,546 |    266 |  556 |   723 |                  |             |
| dfxtp_1 | tt_025C_1v80 |      0.01 |    0.0005 |   0.68 |  8,976 |    395 |   89 |   270 |              828 | 7,393 (82%) |
| dfxtp_1 | tt_025C_1v80 |       1.5 |    0.0005 |   0.68 | 21,075 |  2,540 |   89 | 2,342 |            5,044 | 11,059 (52%) |
| dfxtp_1 | tt_025C_1v80 |       1.5 |    0.1621 |  20.00 |  1,559 |     90 |  154 |   270 |              519 | 526 (34%)   |
| dfxtp_1 | ss_085C_1v52 |      0.01 |    0.0005 |   1.22 |  5,871 |    428 |   80 |   338 |              887 | 4,138 (70%) |
| dfxtp_1 | ss_085C_1v52 |         5 |    0.0005 |   1.23 | 29,033 |  4,698 |   80 | 4,286 |            9,105 | 10,863 (37%) |
| dfxtp_1 | ss_085C_1v52 |         5 |    0.2632 |  20.00 |  4,300 |    294 |  384 |   748 |            1,435 | 1,438 (33%) |

The gates spend a few hundred points per transient, most of them before and after the edge, and a slow input ramp into a small load doubles that. A flip-flop point with a fine step spends 37 to 82% of its points on settling and most of the rest on the two clock ramps. With the zone (`phases.py phases_final2 dfxtp_1 1` on this branch), the dfxtp_1 points at the least load take 1,767 and 6,036 points at tt_025C_1v80 and 1,999 and 11,116 at ss_085C_1v52, of which 327 to 1,266 go to the first clock edge and the settling. The points at the largest load, whose h is the 20 ps limit, are unchanged.

## 3 Candidates on sample points

Each candidate ran one arc of each cell (inv_1 A, nand2_1 B, clkbuf_8 A, mux2i_1 S positive, fa_1 A to COUT, dfxtp_1 CLK) at the first, fourth and seventh kit slew and load, every side state, both edges (`candidates.py`, `zone_run.py`, `compare.py`). Each entry gives the largest change of delay or slew against the uniform step of 763139c as a multiple of the bound (the larger of 0.1 ps and 0.2%), then the accepted points as a share of the uniform run's.

| candidate                                 | corner       | inv_1       | nand2_1     | clkbuf_8    | mux2i_1     | fa_1        | dfxtp_1     |
|-------------------------------------------|--------------|-------------|-------------|-------------|-------------|-------------|-------------|
| uniform h/4 (reference)                   | tt_025C_1v80 | 0.31 / 3.90 | 0.53 / 3.88 | 0.38 / 3.93 | 0.45 / 3.94 | 0.34 / 3.93 | 0.43 / 3.98 |
| limit 20 ps, default tolerances           | tt_025C_1v80 | 38 / 0.47   | 40 / 0.50   | 64 / 0.31   | 48 / 0.28   | 55 / 0.31   | 77 / 0.12   |
| limit 20 ps, trtol 1, reltol 1e-4         | tt_025C_1v80 | 34 / 0.48   | 15 / 0.52   | 12 / 0.33   | 13 / 0.29   | 33 / 0.32   | 23 / 0.13   |
| limit 20 ps, chgtol 1e-18, trtol 1        | tt_025C_1v80 | 7.2 / 0.56  | 5.5 / 0.61  | 7.0 / 0.41  | 4.0 / 0.38  | 5.5 / 0.44  | 4.2 / 0.18  |
| zone around the expected edge             | tt_025C_1v80 | 0.12 / 1.85 | 0.48 / 1.92 | 0.44 / 1.29 | 0.48 / 1.51 | 0.25 / 1.98 | 0.57 / 0.28 |
| uniform h/4 (reference)                   | ss_085C_1v52 | 1.40 / 3.93 | 1.66 / 3.93 | 0.45 / 3.95 | 0.76 / 3.95 | 0.97 / 3.96 | 0.34 / 3.98 |
| limit 20 ps, default tolerances           | ss_085C_1v52 | 28 / 0.82   | 27 / 0.86   | 44 / 0.54   | 29 / 0.51   | 28 / 0.54   | 48 / 0.25   |
| limit 20 ps, trtol 1, reltol 1e-4         | ss_085C_1v52 | 28 / 0.82   | 25 / 0.86   | 17 / 0.55   | 17 / 0.52   | 27 / 0.54   | 31 / 0.25   |
| limit 20 ps, chgtol 1e-18, trtol 1        | ss_085C_1v52 | 8.1 / 0.86  | 4.8 / 0.90  | 5.7 / 0.58  | 2.8 / 0.57  | 7.3 / 0.60  | 4.2 / 0.29  |
| zone around the expected edge             | ss_085C_1v52 | 0.70 / 1.77 | 0.21 / 1.82 | 0.21 / 1.64 | 0.22 / 1.45 | 0.48 / 1.44 | 0.51 / 0.49 |

Truncation-error control alone misses the bound by factors of 3 to 77 even with a charge tolerance of 1e-18 C, because linear interpolation between its points misses the threshold crossings. The zone meets the bound everywhere, but on the gates it costs more points than it saves, since their edges fill most of the window. The zone rows of this table used a spacing of 2.25 h and started at the input threshold crossing plus the lesser expected delay, less the margin. The reference run of h/4 moves inv_1 and nand2_1 at ss_085C_1v52 by up to 1.66 times the bound from the uniform step, so the uniform step of 763139c is not within the bound of the finer run at every point either. A short first clock period was not run. With the zone, the first clock edge and the settling take 10 to 19% of the points of a flip-flop transient with a fine step, and 67% at the largest load, where h is the 20 ps limit and the transient holds 1,143 to 4,300 points.

## 4 Full tables of dfxtp_1

The written grids of dfxtp_1 (8 by 7 at tt_025C_1v80, 9 by 7 at ss_085C_1v52) came from `scaling-audit liberty NAME --cells dfxtp_1 --jobs 1` at commit 763139c. `table_compare.py` ran each grid without refinement once with the source of 763139c and once with the zone of commit 258e1df, at the same time and with one ngspice process each. The second ran from a copy of 790321b with the same two changes of the zone's start and margin that 258e1df makes. The table gives the largest change of every delay and slew over both edges, as a multiple of the bound in parentheses, and the cost. No point of either grid left the zone.

| corner       | edge runs | largest delay change | largest slew change | over the bound | core-s before | core-s after | core-ms per edge before | core-ms per edge after |
|--------------|----------:|---------------------:|--------------------:|---------------:|--------------:|-------------:|------------------------:|-----------------------:|
| tt_025C_1v80 |       112 | 0.073 ps (0.06)      | 0.033 ps (0.15)     |              0 |         204.3 |        101.8 |                   1,824 |                    909 |
| ss_085C_1v52 |       126 | 0.137 ps (0.05)      | 0.039 ps (0.27)     |              0 |         196.8 |        138.1 |                   1,562 |                  1,096 |

Two earlier versions were compared the same way. The first started the zone at the input threshold crossing plus the lesser expected delay, less the margin, which left the whole clock ramp to the coarse step. On the tt_025C_1v80 grid it moved 12 delays at the second and third slews (0.023 and 0.053 ns) by up to 1.17 ps, 2.07 times the bound, where the sample points of section 3 had shown no change. A uniform run of h/4 at those points lies within 0.03 ps of the uniform step of 763139c, so the first version was wrong there. The second started the zone with the clock ramp and kept half the delay as margin. It met the bound (0.15 of it at tt_025C_1v80, 0.26 at ss_085C_1v52, every delay within 0.044 ps of the h/4 run at the points above) at 1,041 and 1,330 core-ms per edge against 1,885 and 1,620 before. The present version cuts the zone at both ends.

The coarse step through the first clock fall moves the clock-fall charge by up to 3% at the fastest slews, against 0.33% for the h/4 run, so the one point whose charge gives CLK's capacitance keeps the uniform step. The charge of every other point feeds nothing.

`scaling-audit liberty NAME --cells dfxtp_1 --jobs 1` on this branch wrote the same grids as at 763139c. The table below gives the changes of the written tables, with the largest change as a multiple of the bound in parentheses.

| corner       | written grid | edge runs | largest delay change | largest slew change | CLK and D capacitance | CPU core-s before | CPU core-s after |
|--------------|--------------|----------:|---------------------:|--------------------:|-----------------------|------------------:|-----------------:|
| tt_025C_1v80 | 8 by 7       |       390 | 0.073 ps (0.06)      | 0.032 ps (0.15)     | unchanged             |               641 |              337 |
| ss_085C_1v52 | 9 by 7       |       442 | 0.137 ps (0.05)      | 0.039 ps (0.27)     | unchanged             |               664 |              503 |

Refinement added the same points and ran the same check points in both. The CPU time, from `/usr/bin/time` around each command, includes the capacitance bench of D. The runs before and after were not made at the same time, so section 4's comparison is the controlled one.

## 5 Cost per cell

The other CI cells keep their decks, so their tables and cost per edge are those of 763139c. The table gives the cost per edge run of each CI cell, from the controlled comparison of section 4 for dfxtp_1.

| cell                                 | tt_025C_1v80 before | tt_025C_1v80 after | ss_085C_1v52 before | ss_085C_1v52 after |
|--------------------------------------|--------------------:|-------------------:|--------------------:|-------------------:|
| inv_1, nand2_1, clkbuf_8, mux2i_1    |           unchanged |          unchanged |           unchanged |          unchanged |
| ebufn_4                              |           unchanged |          unchanged |           unchanged |          unchanged |
| dfxtp_1 (core-ms per edge)           |               1,824 |                909 |               1,562 |              1,096 |

The figures count the CPU time of every ngspice run, including one model load of about 10 s per deck, while the machine ran other work on all eight cores (load average about 12), so they lie above those of an idle machine. The gates' decks are unchanged because no candidate of section 3 met the bound with fewer points on them, and the gates make about half of the CI characterisation's cost. The zone was compared only at the two CI corners, and the clock stays below the nfet threshold for the first fifth of its ramp only as long as that threshold exceeds a fifth of the supply, so the full run must repeat the comparison at each other corner.

## 6 Runs

The scripts behind the figures are in `reports/step_control/`, and each runs on the source tree named by `SOURCE_ROOT`. They import the package as it stood at the commits in the table, before its modules were laid out anew after commit b239669, and do not run against a later tree. The table lists the runs.

| run                                                     | commit            | command                                                                                          |
|---------------------------------------------------------|-------------------|--------------------------------------------------------------------------------------------------|
| points per phase                                        | 763139c, 258e1df  | `python3 reports/step_control/phases.py phases` and `phases.py phases_final2 dfxtp_1 1`          |
| candidates on sample points                             | 763139c, 045f01b  | `candidates.py today,ref4,c20,...`, `zone_run.py zone`, `compare.py today NAMES`                 |
| h/4 reference at the points of section 4               | 790321b           | `reference.py ref4 tt_025C_1v80 OUT SLEWS LOADS` and `reference.py from_edge ...`               |
| written grids and liberty before                        | 763139c           | `scaling-audit liberty NAME --cells dfxtp_1 --jobs 1`                                            |
| full tables and cost                                    | 763139c, 258e1df  | `table_compare.py BEFORE AFTER NAME dfxtp_1 LIBERTY WORK`                                        |
| liberty after                                           | 258e1df           | `scaling-audit liberty NAME --cells dfxtp_1 --jobs 1`                                            |
