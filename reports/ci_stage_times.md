<!-- ---------------------------------------------------------------------------
  ci_stage_times.md    wall time of each CI stage on two cores
---------------------------------------------------------------------------- -->

# CI stage times

## 1 Run

The times below come from one run of `.ci/run` on a clean clone of commit d5e78a8, started with an empty HOME and no PYENV_ROOT and held to two cores by `taskset -c 0,1`, on a machine with eight. The other six cores ran the cells outside the CI sample (`reports/extra_cells.md`) for the first half of the run and other work later, so the figures are somewhat high. The run ended with `SIGNOFF OPEN`, whose only open items are the 25 ebufn_4 arcs items that stand on the pending list as 'tool:' rows. The table gives each stage's wall time as the script printed it.

| stage        | wall time (s) | what runs                                                                 |
|--------------|--------------:|---------------------------------------------------------------------------|
| install      |             0 | Debian packages already present                                           |
| venv         |             6 | `build/venv` with the system site packages                                |
| unit-tests   |           334 | `pip install -e '.[test]'` into the venv and 515 tests                    |
| extract      |            11 | Magic re-extraction and netgen comparison of nine cells                   |
| peer-venv    |            19 | klayout-pex into its own Python 3.12 environment                          |
| peer         |            73 | klayout-pex on nine cells and the capacitance comparison                  |
| tt_025C_1v80 |           728 | six cells, refined grids, 13,654 edge runs                                |
| ss_085C_1v52 |           901 | six cells, refined grids, 16,868 edge runs                                |
| opensta      |             0 | `sta/read_models.tcl` on both written files                               |
| map-tt       |             2 | Yosys mapping and proof on the tt_025C_1v80 library                       |
| map-ss       |             3 | Yosys mapping and proof on the ss_085C_1v52 library                       |
| unseen-tt    |           164 | 5,040 table entries run afresh                                            |
| unseen-ss    |           206 | 6,260 table entries run afresh                                            |
| paths-tt     |            17 | five paths in both edges, OpenSTA, SDF read-back and ngspice              |
| paths-ss     |            17 | the same at the operating point                                           |
| supply       |            79 | supply finding on its CI sample                                           |
| pending      |             2 | pending list printed and checked                                          |
| signoff      |            27 | `signoff run signoff/audit.toml`                                          |
| total        |         2,589 |                                                                           |

## 2 Cost per edge run

An edge run is one side state at one simulated point for one input edge. Since every measured edge starts from the DC solution of its starting level, each edge is a transient of its own. The table sets the characterisation of this run beside that of the CI run of commit 0a809ca, whose transients carried two edges. The figures include the model load of each deck (about 10 s).

| corner       | cells                             | edge runs before | core-s before | core-ms per edge before | edge runs after | core-s after | core-ms per edge after |
|--------------|-----------------------------------|-----------------:|--------------:|------------------------:|----------------:|-------------:|-----------------------:|
| tt_025C_1v80 | inv_1, nand2_1, clkbuf_8, mux2i_1 |           10,862 |           553 |                      51 |          11,014 |          653 |                     59 |
| tt_025C_1v80 | dfxtp_1                           |              390 |           217 |                     557 |             390 |          402 |                  1,030 |
| tt_025C_1v80 | ebufn_4                           |                - |             - |                       - |           2,250 |          342 |                    152 |
| ss_085C_1v52 | inv_1, nand2_1, clkbuf_8, mux2i_1 |           13,496 |           720 |                      53 |          13,840 |          694 |                     50 |
| ss_085C_1v52 | dfxtp_1                           |              442 |           343 |                     777 |             442 |          470 |                  1,063 |
| ss_085C_1v52 | ebufn_4                           |                - |             - |                       - |           2,586 |          505 |                    195 |

The two runs shared their machines with different loads. A controlled comparison on one machine at one time, with the same commands before and after the change at tt_025C_1v80, gave 55 core-ms per edge run both times for inv_1, nand2_1 and mux2i_1 (10,216 and 10,368 edge runs) and 727 against 1,368 core-ms for dfxtp_1 (390 edge runs). The settled start is therefore cost-neutral for the gates. It is not for the flip-flops, whose transients now hold the clock low for at least 5 ns at the step of the fastest output edge before the measured edge, because CLK to Q still moved by 0.3 to 0.56 ps when a shorter period was doubled.

## 3 Budget

The run used 2,589 s of the 3,600 s that CI allows on two cores. The table sets each part added since commit 0a809ca against its allowance in core-s, counted from the characterisation and gate reports of this run.

| part                                      | allowance | measured | source of the measured figure                                  |
|-------------------------------------------|----------:|---------:|----------------------------------------------------------------|
| ebufn_4 at both corners                   |       600 |      847 | characterisation core-s of its three arcs, without its unseen points and Z benches |
| settled start of every edge               |         0 |      311 | dfxtp_1 characterisation core-s, after less before             |
| timed paths, SPEF and SDF                 |       200 |       54 | `scaling-audit paths` reports, both corners                    |

ebufn_4 and the settled start of the flip-flops together take about 560 core-s more than their allowances, and the timed paths about 150 core-s less. At 2,589 s the run leaves 1,011 s of wall time, about 2,000 core-s, for the parts not built yet (temperature 300, near-zero 200, slew tail and article figures 300, setup and hold of dfxtp_1 1,000), so the margin of the allowance table shrinks from 700 to about 200 core-s. sdfxtp_1, a2111oi_2 and fa_1 cost 6,784 core-s at tt_025C_1v80 and 8,043 core-s at ss_085C_1v52 (`reports/extra_cells.md`), far beyond that margin, so they are run outside CI and stay on the pending list.

## 4 Findings added later

The temperature, near-zero and slew-tail findings joined CI after that run. A second run of `.ci/run` on a clean clone of commit 0f6d969, which holds all three, was started the same way and held to two cores while another CI run used the other six for its first half. It took 2,673 s in all and ended with `SIGNOFF OPEN` on the same 25 'tool:' items. The table gives the three new stages, their allowances, and their ngspice CPU time measured on the command alone.

| stage       | allowance (core-s) | measured (core-s) | wall time at 0f6d969 on 2 cores (s) |
|-------------|-------------------:|------------------:|------------------------------------:|
| temperature |                300 |               197 |                                  84 |
| near-zero   |                200 |        145 to 172 |                                  86 |
| slew-tail   |                300 |               131 |                                  72 |

In that run the characterisation stages took 627 s (tt_025C_1v80) and 804 s (ss_085C_1v52) and the unit tests 402 s, against 728, 901 and 334 s in the run of section 1, so the two runs differ by a few minutes in either direction with the load on the other cores. The 2,673 s leave 927 s of the 3,600 s, about 1,850 core-s, beside the 1,000 core-s allowance of the setup and hold of dfxtp_1.

## 5 Run of c30d06e

A run of `.ci/run` on a clean clone of commit c30d06e, which holds the per-sweep loads of three-state outputs, the split of characterisation decks at 1,000 transients, the fine-step zone of the flip-flop bench and the slew-tail arcs of ebufn_4 and sdfxtp_1, was started the same way and held to two cores by `taskset -c 0,1`. The other six cores ran the full temperature sample of a2111oi_2 and unit-test runs for most of it, so the figures are high. It ended with exit status 0 and `SIGNOFF OPEN` on the same 25 'tool:' items. The table gives each stage's wall time as the script printed it.

| stage        | wall time (s) |
|--------------|--------------:|
| install      |             1 |
| venv         |             7 |
| unit-tests   |           916 |
| extract      |            10 |
| peer-venv    |            19 |
| peer         |            93 |
| tt_025C_1v80 |           847 |
| ss_085C_1v52 |         1,147 |
| opensta      |             0 |
| map-tt       |             4 |
| map-ss       |             2 |
| unseen-tt    |           207 |
| unseen-ss    |           271 |
| paths-tt     |            26 |
| paths-ss     |            31 |
| supply       |           130 |
| temperature  |           128 |
| near-zero    |           137 |
| slew-tail    |           129 |
| pending      |             3 |
| signoff      |            42 |
| total        |         4,150 |

The run took 550 s more than the 3,600 s that CI allows on two cores. The unit tests, at 720 tests run one after the other, grew from 402 to 916 s and account for most of it. They now run spread over the cores with pytest-xdist: 752 tests at commit 3590057 took 209 s on six cores and 386 s on four, and an earlier tree took 689 s on two cores shared with the same load, so the gain on two cores is about 230 s and the run stays above the limit by about 300 s on this shared machine. The characterisation of both corners took 3,538 core-s of ngspice time (1,492 and 2,046), against 3,066 at d5e78a8, with dfxtp_1 lower by 127 core-s at tt_025C_1v80 and the same at ss_085C_1v52 and the other cells higher under the heavier load. The setup and hold of dfxtp_1 are not in CI (`reports/constraints.md`). The table gives the findings' ngspice CPU time against their allowances.

| stage       | allowance (core-s) | measured (core-s) |
|-------------|-------------------:|------------------:|
| temperature |                300 |               225 |
| near-zero   |                200 |               234 |
| slew-tail   |                300 |               228 |

The near-zero sample measured 234 core-s against its 200, on the same 8 decks and 350 transients that measured 145 to 172 core-s at 0f6d969, so the load explains part of it. The two-core time of the final commit was not measured, and the budget stands on the pending list.

## 6 Run of fe27464

A run of `.ci/run` on a clean clone of commit fe27464, with an empty HOME and no PYENV_ROOT and not held to fewer cores, shared the machine with the temperature finding's full sample on eight processes and the near-zero finding's on three (load average 13 to 17 on 8 cores). It ended with `SIGNOFF OPEN` on the 25 ebufn_4 'tool:' items (arcs 173 of 198, faults 4 of 4). This commit holds the windows per edge and per sweep, the cheaper constraint probes, the neighbour grid and the fine-step zone of gate benches, none of which adds a CI stage. The table gives each stage's wall time as the script printed it.

| stage        | wall time (s) |
|--------------|--------------:|
| unit-tests   |           406 |
| peer         |            71 |
| tt_025C_1v80 |           638 |
| ss_085C_1v52 |           838 |
| unseen-tt    |           136 |
| unseen-ss    |           168 |
| paths-tt     |            33 |
| paths-ss     |            27 |
| supply       |            84 |
| temperature  |            98 |
| near-zero    |            99 |
| slew-tail    |            64 |
| signoff      |            52 |
| other stages |            68 |
| total        |         2,782 |

The load makes these times an upper value for eight free cores. A two-core run of commit 12f9fe4 (`taskset -c 0,1`) was started beside it and had not ended when this section was written, so the two-core budget stays on the pending list.

## 7 Runs of b239669 and d7cff43

The package was laid out anew between these two commits, with no change of method (Package layout, section 3). Both runs of `.ci/run` were made on clean clones with an empty HOME and no PYENV_ROOT, on eight cores, and both ended with exit status 0 and `SIGNOFF OPEN` on the 25 ebufn_4 'tool:' items (arcs 173 of 198, faults 4 of 4). The run of b239669 shared the machine with unit-test runs of other work (load average up to 15), and the run of d7cff43 shared it only with a few short test runs of two processes, so the gap between them is mostly load. The table gives each stage's wall time as the script printed it, beside the run of section 6.

| stage        | fe27464 (s) | b239669 (s) | d7cff43 (s) |
|--------------|------------:|------------:|------------:|
| unit-tests   |         406 |         276 |         213 |
| peer         |          71 |          45 |          32 |
| tt_025C_1v80 |         638 |         419 |         361 |
| ss_085C_1v52 |         838 |         757 |         508 |
| unseen-tt    |         136 |          74 |          72 |
| unseen-ss    |         168 |         104 |         101 |
| paths-tt     |          33 |          24 |          26 |
| paths-ss     |          27 |          21 |          24 |
| supply       |          84 |          51 |          58 |
| temperature  |          98 |          55 |          63 |
| near-zero    |          99 |          56 |          53 |
| slew-tail    |          64 |          44 |          40 |
| signoff      |          52 |          40 |          39 |
| other stages |          68 |          49 |          37 |
| total        |       2,782 |       2,014 |       1,627 |

Every stage of d7cff43 is at or below its time at fe27464. Against b239669, the supply and temperature stages took 7 and 8 s longer. The supply sample's 936 transients took 205 core-s of ngspice CPU time at d7cff43 against 193 at b239669, a spread that repeated runs of one deck also show. The unit tests of d7cff43 number 828 against 845, because the 19 tests of the neighbour seeds left with them and two cache-key tests joined. The two-core time was not measured, and the budget stays on the pending list.
