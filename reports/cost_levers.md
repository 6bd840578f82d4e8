<!-- ---------------------------------------------------------------------------
  cost_levers.md    neighbour grid and flip-flop clock low time, measured
---------------------------------------------------------------------------- -->

# Cost levers of the full run

## 1 Design

Two levers of the full run were built and measured against the code before them. The first seeds each corner's refinement with the written grid of another corner of the same process. The first corner of each process that the run characterises from its kit index seeds every later corner of that process, and a seeded corner seeds none, so that no grid carries the points of a whole chain of corners. Each point that the neighbour added to its kit index is placed at the same fraction of the matching interval of this corner's kit index, so this corner's kit points stay in the grid. Seeds count against the 16 added points of each axis, and an arc that gives up on a seeded grid refines again from its kit index, so a seed can never leave an arc out. An operating point, whose index is clipped to its bracketing corners, starts from its kit index wherever its index length differs from the neighbour's. The second lever held the clock of the flip-flop benches low for 5 ns alone after the first edge, where today's bench holds it low for the larger of 5 ns and the measured window.

A lever may move no written entry by more than the larger of 0.1 ps and 0.2%. Core-s is the wall time of each deck's ngspice run and measurement, with one run a core, and includes one model load a deck. The machine was shared with other sessions (load average 6 to 10), so core-s of runs made at different times differs by up to 17% for the same decks, and the transient and deck counts are the figures that no load changes.

## 2 Neighbour grid

### 2.1 Full run, one corner after the other

Both runs characterised inv_1, nand2_1 and mux2i_1 at tt_025C_1v80 and then tt_100C_1v80 into empty build folders on two ngspice processes, the first from a clone of commit ed36433 (no seeds, 13:29 to 13:50 UTC) and the second from a clone of commit 89705d5 (seeds, 13:51 to 14:10 UTC).

```
scaling-audit audit --full --corners tt_025C_1v80 tt_100C_1v80 --cells inv_1 nand2_1 mux2i_1 --no-signoff --jobs 2
```

The table below gives the tt_100C_1v80 arcs of both runs, summed per cell, from the library reports. Rounds count refinement rounds summed over the cell's arcs, and the rounds of the run without seeds were read by replaying its characterisation from its cache.

| cell    | edge runs before | edge runs after | decks before | decks after | rounds before | rounds after | core-s before | core-s after |
|---------|-----------------:|----------------:|-------------:|------------:|--------------:|-------------:|--------------:|-------------:|
| inv_1   |            2,056 |           2,170 |            3 |           4 |             3 |            2 |            42 |           70 |
| nand2_1 |            2,352 |           3,032 |            6 |           6 |             6 |            4 |            73 |          101 |
| mux2i_1 |            5,168 |           5,320 |           15 |           8 |            11 |            4 |           471 |          351 |
| total   |            9,576 |          10,522 |           24 |           18 |            20 |           10 |           586 |          523 |

tt_025C_1v80 ran the same 10,368 edge runs in 24 decks in both runs, with 539 core-s in the first and 628 in the second, which shows how far the shared load moved the core-s. The seeded grids end finer than those the corner reaches alone in nand2_1 (15x15 and 14x13 against 13x12 twice) and mux2i_1 A1 (14x10 against 13x10), because tt_025C_1v80 needed more points there, and in inv_1 (16x18 against 15x18), where one slew was added to the seeded 15x18 grid. Every interval of a finer grid is checked. The seeds save the check points of the earlier rounds and most model loads, and they cost the check points of the intervals that this corner does not need.

The table below compares the two tt_100C_1v80 libraries and their unseen-point gates.

| figure                                                             | before        | after         |
|--------------------------------------------------------------------|---------------|---------------|
| entries at the index points both libraries hold                    | 3,676         | 3,676         |
| largest change at those points (`python3 -m scaling_audit.movement --shared`) | -             | 0.0000 ps     |
| unseen-point entries                                               | 3,484         | 3,940         |
| unseen-point worst share of the bound                              | 0.31          | 0.29          |
| kit median of the written entries, delay and slew                  | 6.3%          | 6.4%          |
| Liberty, attribution and unseen points, wall time                  | 706 s         | 530 s         |

Every shared point ran the same transient and gave the same value to the last printed digit. The kit median moves because it is taken over every written entry, and the seeded grid holds more of them.

### 2.2 Side by side

The two runs below started together at 14:31 UTC from a clone of commit 9abd513, one ngspice process each, on a shared cache of tt_025C_1v80 made by `scaling-audit liberty tt_025C_1v80 --cells inv_1 nand2_1 mux2i_1 --jobs 2` at the same commit, so that both read the first corner from the cache and shared one load on the second. The processor time is that of the ngspice processes of tt_100C_1v80 alone.

```
python3 -m scaling_audit.neighbour tt_025C_1v80 tt_100C_1v80 --cells inv_1 nand2_1 mux2i_1 --build DIR [--kit-start]
```

The table below gives each cell's figures at tt_100C_1v80, from the kit index (before) and seeded (after).

| cell    | edge runs before | edge runs after | decks before | decks after | rounds before | rounds after | core-s before | core-s after |
|---------|-----------------:|----------------:|-------------:|------------:|--------------:|-------------:|--------------:|-------------:|
| inv_1   |            2,056 |           2,170 |            3 |           4 |             3 |            2 |            58 |           67 |
| nand2_1 |            2,352 |           3,032 |            6 |           6 |             6 |            4 |           107 |          115 |
| mux2i_1 |            5,168 |           5,320 |           15 |           8 |            11 |            4 |           382 |          338 |
| total   |            9,576 |          10,522 |           24 |           18 |            20 |           10 |           547 |          520 |

The seeded corner took 484 s of ngspice processor time against 512 s, and 528 s of wall time against 554 s. Both libraries hold the same values at the 3,676 entries that both grids hold (`tests/cases/neighbour_grid/`), and the grids are those of the full runs of section 2.1.

### 2.3 Verdict

The seeds save 6 of 24 model loads and half of the refinement rounds, and cost 10% more edge runs, so at this pair they save about 5% of the processor time (28 s of 512 s). They pay where the neighbour's grid is what this corner needs (mux2i_1, 11% less) and cost where it is finer (inv_1 and nand2_1, 7 to 15% more). The lever is kept, because the run moves no shared entry and the unseen-point gate passes with a smaller worst share. Only this pair of corners was measured. The gain at a pair whose grids differ more, such as ss_n40C_1v28 seeding ss_100C_1v60, is not known, and the full run's report names the seeding corner of each corner beside its core-s.

## 3 Flip-flop clock low time

Both runs characterised dfxtp_1 side by side on one ngspice process each, from a clone of commit ed36433 (low time the larger of 5 ns and the window) and from a clone of commit fe3d4c0 (low time 5 ns), at tt_025C_1v80 from 14:10 to 14:15 UTC and at ss_085C_1v52 from 14:18 to 14:25 UTC.

```
scaling-audit liberty CORNER --cells dfxtp_1 --jobs 1
```

The table below gives the cost of each run and the largest change of a written entry (`python3 -m scaling_audit.movement`, at every index point and interval midpoint).

| corner       | edge runs | core-s before | core-s after | largest change | entry                                        | share of the limit |
|--------------|----------:|--------------:|-------------:|---------------:|----------------------------------------------|-------------------:|
| tt_025C_1v80 |       390 |           268 |          263 |       -0.04 ps | cell_rise, slew 0.01 ns, load 0.162 pF       |               0.01 |
| ss_085C_1v52 |       442 |           397 |          402 |       -0.33 ps | cell_fall, slew 0.01 ns, load 0.263 pF       |               0.09 |

Both grids were the same before and after. The shorter low time saved nothing that the shared load lets one see. Outside the fine-step zone the bench runs on the 20 ps step limit and ngspice's own step control, so a quiet low clock probably costs few points, but the points of that phase were not counted. The lever only shortens the points whose window exceeds 5 ns (the two largest kit loads at ss_085C_1v52 and the largest at tt_025C_1v80). At ss_085C_1v52 it moved CLK to Q by 0.33 ps where the low time fell from about 18 ns to 5 ns, within the table limit of 3.9 ps at that 1.95 ns entry but more than the 0.1 ps that a doubled period may move the measured edge (architecture, section 5, Decks and simulation). The lever was therefore reverted (commit 9abd513).

A first clock edge on a fixed fast ramp, with a fixed high time, would also remove the two slow clock ramps of the first period at the largest slews. It needs a PWL clock in the sequential deck in place of the pulse source, and was not built. Counted in simulated time over the kit grid points of dfxtp_1, it would shorten the transients to 0.73 of today's at tt_025C_1v80 and 0.54 at ss_085C_1v52, but the points that the quiet parts cost, and so the saving in core-s, were not measured.

## 4 Seeds removed

The neighbour grid seeds and their cost-study command (`python3 -m scaling_audit.neighbour`) left the product after commit b239669. Their gain of about 5% of processor time at the one pair of corners measured (section 2.3) lies below the 10% that a lever must show where it is used (Characterisation method, section 15), so every corner of the full run starts from its kit index. The code stands in the history at commit b239669 (`scaling_audit/neighbour.py`).
