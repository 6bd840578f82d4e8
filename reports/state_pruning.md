<!-- ---------------------------------------------------------------------------
  state_pruning.md    refinement on the slowest side states
---------------------------------------------------------------------------- -->

# Refinement on the slowest side states

## 1 Design

The kit grid of every arc runs every side state. The states that give the largest delay or slew of either edge at some kit grid point are kept, and the check points and added index points of the arc run only on them. The unseen-point gate still runs every state at 0.3 of each slew interval and 0.7 of each load interval of the written grid. A pruned state that overtakes the leader between two grid points, by crossing its curve and crossing back inside one interval, leaves the refined entries there low by that gap, and only the gate sees it.

An arc whose every state is the only one to give some output edge cannot lose a state, so its kit grid and first check points run in one deck set as before. This covers every single-state arc and ebufn_4's enable and disable arcs (Z driven high in one state and low in the other). Elsewhere the kit grid runs in decks of its own, which costs one more deck set per arc.

## 2 Controlled comparison

Both libraries were written by the command below at tt_025C_1v80 on three ngspice processes into empty build folders, the first from an export of commit 817d72c (every state everywhere) and the second from an export of commit bea6859 (pruning). The runs followed each other on the shared 8-core machine, from 08:50 to 09:45 UTC and from 09:51 to 10:16 UTC.

```
scaling-audit liberty tt_025C_1v80 --cells inv_1 nand2_1 clkbuf_8 mux2i_1 dfxtp_1 ebufn_4 a2111oi_2 --jobs 3
```

The table below sums the library reports per cell. A transient is one edge run, and core-s is the wall time of the ngspice runs of each deck with one run per core, model loads included.

| cell      | transients before | core-s before | transients after | core-s after |
|-----------|------------------:|--------------:|-----------------:|-------------:|
| inv_1     |             2,080 |           130 |            2,080 |          116 |
| nand2_1   |             2,916 |           214 |            2,916 |          197 |
| clkbuf_8  |               646 |           168 |              646 |          198 |
| mux2i_1   |             5,372 |           898 |            5,372 |          817 |
| dfxtp_1   |               390 |         1,281 |              390 |          682 |
| ebufn_4   |             2,250 |           886 |            2,250 |          581 |
| a2111oi_2 |            10,632 |         5,673 |            5,092 |        1,247 |
| total     |            24,286 |         9,250 |           18,746 |        3,838 |

The load of the other sessions fell between the runs (load average about 13 during the first and 5 to 9 during the second), so core-s alone overstates the saving. The twelve arcs whose decks are the same in both runs took 3,683 core-s before and 2,322 after for the same 11,090 transients, a ratio of 0.63. The five arcs that pruning could touch took 5,568 core-s before and 1,515 after, or about 2,400 core-s scaled by that ratio, for 13,196 and 7,656 transients. mux2i_1 kept both states of A0 and A1 to Y, because each is slowest somewhere on the kit grid, so its transients are unchanged and each of the two arcs ran one more deck. a2111oi_2 kept one of three states on B1, C1 and D1 to Y, whose transients fell from 9,192 to 3,652.

fa_1 was run after these, by the same command with `--cells fa_1 --jobs 1` from the same two exports, both runs side by side from 10:25 to 11:03 UTC, so that they shared one load. Each of its nine arcs kept both side states, because each state is slowest at some kit grid point for some table, so pruning saved nothing there and cost one more deck per arc.

| cell | transients before | core-s before | transients after | core-s after |
|------|------------------:|--------------:|-----------------:|-------------:|
| fa_1 |             9,204 |         2,203 |            9,204 |        2,241 |

## 3 Tables

`python3 -m scaling_audit.movement` read both libraries at every index point and every interval midpoint of the earlier run's tables, 30,946 entries over the seven cells and 9,204 over fa_1, and found no change at all. The Liberty files and side-state files of both pairs are also byte for byte the same (`cmp`). The a2111oi_2 and fa_1 tables of both runs are kept in `tests/cases/state_pruning/`, where a unit test holds them to the larger of 0.1 ps and 0.2%.

## 4 Unseen points

The a2111oi_2 part of the pruned library, cut out as above, was placed alone under a build folder and gated with `scaling-audit unseen tt_025C_1v80 --jobs 1` from the export of commit bea6859, with every side state at every gate point. All 2,004 entries passed, and the worst lay at 0.29 of the larger of 5% and 2 ps (A1 to Y cell_fall at slew 0.33758 ns and load 0.021577 pF, 3.1 ps below ngspice). B1 and C1 to Y, two of the pruned arcs, came next at 0.28 and 0.25. The gate took 419 s of wall time on one process. The other six cells were not gated again, because their tables are the same as those of the run before.

## 5 Not done

No corner other than tt_025C_1v80 was run, and sdfxtp_1, whose CLK to Q has four side states at about 1.6 s an edge, was not run. The refined grid of one corner used as the starting grid of its neighbours was not built.
