<!-- ---------------------------------------------------------------------------
  ci_stage_times.md    wall time of each CI stage on two cores
---------------------------------------------------------------------------- -->

# CI stage times

## 1 Run

The times below come from one run of `.ci/run` on a clean clone of commit 0a809ca, started with an empty HOME and held to two cores by `taskset -c 0,1`, on a machine with eight whose other cores were lightly used. The run ended with `SIGNOFF PASS`. The table gives each stage's wall time as the script printed it.

| stage        | wall time (s) | what runs                                                                 |
|--------------|--------------:|---------------------------------------------------------------------------|
| install      |             0 | Debian packages already present                                           |
| unit-tests   |           241 | `pip install -e '.[test]'` and 451 tests                                  |
| extract      |            10 | Magic re-extraction and netgen comparison of nine cells                   |
| peer-venv    |            18 | klayout-pex into its own Python 3.12 environment                          |
| peer         |            71 | klayout-pex on nine cells and the capacitance comparison                  |
| tt_025C_1v80 |           492 | five cells, refined grids, 11,252 edge runs                               |
| ss_085C_1v52 |           696 | five cells, refined grids, 13,938 edge runs                               |
| opensta      |             1 | `sta/read_models.tcl` on both written files                               |
| map-tt       |             2 | Yosys mapping and proof on the tt_025C_1v80 library                       |
| map-ss       |             2 | Yosys mapping and proof on the ss_085C_1v52 library                       |
| unseen-tt    |           104 | 4,188 table entries run afresh                                            |
| unseen-ss    |           177 | 5,200 table entries run afresh                                            |
| supply       |           109 | supply finding on its CI sample                                           |
| pending      |             2 | pending list printed and checked                                          |
| signoff      |            25 | `signoff run signoff/audit.toml`                                          |
| total        |         1,950 |                                                                           |

## 2 Cost per edge run

An edge run is one side state at one simulated point for one input edge, so one transient carries two. The figures include the model load of each deck (about 10 s).

| corner       | edge runs | core-s | core-ms per edge run | dfxtp_1 core-ms per edge run |
|--------------|----------:|-------:|---------------------:|-----------------------------:|
| tt_025C_1v80 |    11,252 |    770 |                   68 |                          557 |
| ss_085C_1v52 |    13,938 |  1,063 |                   76 |                          777 |

## 3 Budget

The run used 1,950 s of the 3,600 s that CI allows on two cores. A flip-flop edge costs about ten times a gate edge, because each transient carries three clock periods at the step of its fastest output edge. The CI sample is therefore the five written cells. sdfxtp_1 (four side states), a2111oi_2 (22 side-state edges) and fa_1 (36) would each add more than the remaining margin at two corners, so they are run by `scaling-audit liberty NAME --cells ...` outside CI and stay on the pending list.
