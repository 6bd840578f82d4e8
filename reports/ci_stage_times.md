<!-- ---------------------------------------------------------------------------
  ci_stage_times.md    wall time of each CI stage on two cores
---------------------------------------------------------------------------- -->

# CI stage times

## 1 Run

The times below come from one run of `.ci/run` on a clean clone of commit 3cbbc30, started with an empty HOME and held to two cores by `taskset -c 0,1`, on a machine with eight. The run ended with `SIGNOFF PASS`. The table gives each stage's wall time as the script printed it.

| stage        | wall time (s) | what runs                                                        |
|--------------|--------------:|------------------------------------------------------------------|
| install      |             0 | Debian packages already present                                  |
| unit-tests   |           108 | `pip install -e '.[test]'` and 265 tests                         |
| extract      |             4 | Magic re-extraction and netgen comparison of four cells          |
| tt_025C_1v80 |            99 | 980 edge runs on two ngspice processes                           |
| ss_085C_1v52 |           112 | 980 edge runs on two ngspice processes                           |
| opensta      |             1 | `sta/read_models.tcl` on both written files                      |
| pending      |             1 | pending list printed and checked                                 |
| signoff      |            14 | `signoff run signoff/audit.toml`                                 |
| total        |           339 |                                                                  |

## 2 Cost per edge run

An edge run is one side state at one grid point for one input edge, so one transient carries two. The figures include the model load of each deck (about 10 s, one per arc), which dominates at these grid sizes.

| corner       | edge runs | core-s | core-ms per edge run |
|--------------|----------:|-------:|---------------------:|
| tt_025C_1v80 |       980 |    173 |                  176 |
| ss_085C_1v52 |       980 |    193 |                  197 |

The run used 339 s of the 3,600 s that CI allows on two cores. The next cells and the refined grids are sized from these figures.
