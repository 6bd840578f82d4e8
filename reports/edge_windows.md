<!-- ---------------------------------------------------------------------------
  edge_windows.md    windows and steps of each edge and sweep, and their cost
---------------------------------------------------------------------------- -->

# Windows and steps of each edge and sweep

## 1 Design

A delay bench runs two transients a point, the input rise and the input fall. Up to commit ed36433 both ran on one window and one maximum step, the window from the larger of the two shipped delays and slews and the step from the smaller slew. A deck swept over temperature and supply sized every sweep from the shipped tables at its lowest supply. For a2111oi_2 B1 to Y at ss the window was 8 to 25 ns, set by the slow rise through four series pfets, while the step was 1.4 to 6 ps, set by the fast fall.

Each transient now ends on the window of the output edge it gives, 1.5 times that edge's shipped delay plus 3.5 times its shipped slew, and at least 100 ps. Both transients of a point keep the step of the faster output edge, as before. In a deck swept over temperature and supply, each sweep is sized on its own, as the following table sets out.

| bench                          | window of each transient                                   | step                                                   |
|--------------------------------|------------------------------------------------------------|--------------------------------------------------------|
| gate, one corner               | its own output edge                                        | faster output edge of the point                        |
| flip-flop, one corner          | its own output edge for the end of the transient; the larger window for the clock period and the fine-step zone | faster output edge, zone as before |
| three-state                    | one window for the point, as before                        | as before                                              |
| direct deck, each sweep        | its own output edge, from the shipped supply at or below the sweep's (the lowest below all) | faster output edge, from the shipped supply at or above the sweep's (the highest above all) |
| direct deck, unshipped temperature | largest over every shipped temperature of the process  | finest over every shipped temperature of the process   |
| slew-tail figure bench         | one window over sweeps and edges, as before                | as before                                              |

The shared window of a direct deck is still taken at its lowest supply, so a flip-flop is clocked as before. Its shared step is the finest of any sweep, which the three-state benches and the fine-step zones use. An unsettled point runs once more with every window doubled, as before. The kit-Z load offsets of three-state outputs are unchanged.

A step taken from each edge's own slew was tried first (commit 687d34e) and dropped. It moved eight cell_rise entries of nand2_1 and mux2i_1 at tt_025C_1v80 by 0.48 to 1.11 ps, past the larger of 0.1 ps and 0.2%. At mux2i_1 S to Y (negative unate, 0.01 ns, 0.0096 pF) cell_rise was 1.30 ps below a run with a 0.05 ps step, against 0.19 ps for the shared step. The cell's internal stage switches as fast as its fast edge whichever edge the output makes, so the step of the slow edge alone is too coarse.

## 2 Cost

Maximum steps are the stop time over the maximum step, summed over the transients of each deck's first run. The table below gives them and the measured core-s before and after.

| run                                                                 | transients | max steps before | max steps after | core-s before | core-s after |
|---------------------------------------------------------------------|-----------:|-----------------:|----------------:|--------------:|-------------:|
| temperature full sample, a2111oi_2 first pass (9 decks)             |      2,880 |        6,598,189 |       2,907,151 |               |              |
| the same, B1 to Y at ss (-40 and 125 C, 1.28 and 1.76 V)            |        384 |        1,581,676 |         577,242 |               |              |
| B1 to Y at ss as above, one deck a supply, run in ngspice           |        384 |                  |                 |           263 |          105 |
| `scaling-audit liberty tt_025C_1v80`, CI cells                      |     13,654 |        7,683,577 |       7,042,881 |         1,324 |        1,390 |

The a2111oi_2 figures come from `reports/edge_windows/step_count.py temperature a2111oi_2`, which captures each bench of the temperature finding's full sample without running ngspice. The real deck ran with `temperature_deck.py` on two processes, whose values were equal to the last bit before and after, because the step was the same and only the transients' ends moved. Its core-s are the ngspice children's user and system time (190 s and 74 s wall). The liberty row ran `step_count.py liberty tt_025C_1v80 --jobs 3` on a clean build folder (534 s and 543 s wall). The CI gates have rise and fall edges of similar length, so the windows shrink by 8% only, and the core-s of the second run were taken while other work held the machine's load near 8, against near 2 for the first, so no saving is shown for the CI cells. The temperature full sample was about 40,000 core-s against 10,000. A 2.3 times cut in maximum steps and 2.5 times in core-s on the measured deck would leave it near 16,000 core-s, an estimate that was not run.

With the per-edge step of commit 687d34e the first pass took 898,134 maximum steps. That is the cost that a fine step held only around each gate's edge, as in the flip-flop bench, could reach.

## 3 Table moves

Both liberty runs wrote every cell_rise, cell_fall, rise_transition and fall_transition entry of the six CI cells at tt_025C_1v80 on the same grids, and all 6,030 entries are equal (`compare_tables.py`). The written input capacitances moved, because a transient's charge is summed up to its own stop time, which is now shorter on the faster edge. The table below lists every capacitance that changed.

| cell     | pin | before (pF) | after (pF) | change  |
|----------|-----|------------:|-----------:|--------:|
| clkbuf_8 | A   |  0.00424751 | 0.00424747 | -0.001% |
| mux2i_1  | A0  |  0.0024417  | 0.0024417  | below the written digits |
| mux2i_1  | A1  |  0.00268271 | 0.00268179 | -0.034% |
| mux2i_1  | S   |  0.00494697 | 0.0049459  | -0.022% |
| ebufn_4  | A   |  0.00264546 | 0.00264525 | -0.008% |

## 4 Runs

Every figure above comes from the runs below, on this machine with at most three ngspice processes. FOLDER stands for a fresh build folder of each run. The scripts in `reports/edge_windows/` import the package as it stood at the commits in the table, before its modules were laid out anew after commit b239669, and do not run against a later tree.

| run                           | command                                                                       | commit  |
|-------------------------------|-------------------------------------------------------------------------------|---------|
| liberty before                | `scaling-audit liberty tt_025C_1v80 --build FOLDER --jobs 3`        | ed36433 |
| liberty after                 | `step_count.py liberty tt_025C_1v80 --build FOLDER --jobs 3`        | f3f7d20 |
| liberty, per-edge step        | `step_count.py liberty tt_025C_1v80 --build FOLDER --jobs 3`         | 687d34e |
| step counts                   | `step_count.py temperature a2111oi_2`                                         | ed36433, 687d34e, f3f7d20 |
| a2111oi_2 deck                | `temperature_deck.py`                                                         | ed36433, f3f7d20 |
| mux2i_1 reference point       | `reference_point.py mux2i_1 S 0.01 0.00958505`                                | 687d34e |
