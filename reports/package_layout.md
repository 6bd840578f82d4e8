<!-- ---------------------------------------------------------------------------
  package_layout.md    checks of the package laid out anew
---------------------------------------------------------------------------- -->

# Package layout

## 1 Design

The package is laid out as the method reads. Each bench kind has a module of its own under `scaling_audit/benches/` (combinational, sequential, three-state, capacitance and wire), beside the arc plan and bench record they share (`bench.py`), the bench settings (`settings.py`) and one bench run with its re-runs (`run.py`). One arc on its grid stays in `characterise.py`, the corner's arcs and grids move to `planning.py`, and the direct runs over temperature and supply that only the findings use move to `sweeps.py`. The shipped tables that size windows, steps and deck loads are read in `shipped_tables.py`, and the repository facts, the pending list and the library report each have a small module. The findings import none of each other and share a reader of shipped tables by kind (`findings/shipped.py`) and a run scaffold (`findings/scaffold.py`). The scaling-audit README, section 6, lists every module.

The cache key's list of measuring code is taken from the folders, every module under `scaling_audit/benches/` and every deck template, with `characterise.py` and `decks.py`, so a new or edited bench module moves every key. The neighbour grid seeds left the product, because their measured gain was about 5% (Cost levers of the full run, section 4). Their 19 unit tests left with them.

## 2 Imports

The unit test `tests/test_layout.py` reads every module's imports and fails on an import circle, on a finding that imports another and on a bench module that imports anything above the benches. A deliberate import of `planning` into a copy of `benches/bench.py` was found as the circle bench, planning, bench by the same reader. No module imports inside a function to break a circle.

## 3 Same results

The layout change moves no number. The table lists what was compared between commit b239669, before the change, and the commits after it. The runs of b239669 and d7cff43 are the two `.ci/run` runs of CI stage times, section 7.

| comparison                                                        | runs                                   | result                                               |
|-------------------------------------------------------------------|----------------------------------------|------------------------------------------------------|
| `build/liberty/tt_025C_1v80.lib` and `ss_085C_1v52.lib`           | `.ci/run` at b239669 and d7cff43        | equal byte for byte but for the line naming the commit |
| the same, characterised alone with `--jobs 3`                     | `scaling-audit liberty` at 7e9b29d      | equal byte for byte but for the line naming the commit |
| side states of every written entry (`.states.json`)               | `.ci/run` at b239669 and d7cff43        | equal byte for byte                                   |
| unseen-point reports of both corners                              | `.ci/run` at b239669 and d7cff43        | equal byte for byte                                   |
| timed-path reports of both corners                                | `.ci/run` at b239669 and d7cff43        | equal but for the core-s of the run                   |
| text reports of the four findings' CI samples                     | `.ci/run` at b239669 and d7cff43        | equal but for the lines naming the commit and the cost |
| 18 arc decks of inv_1, mux2i_1, dfxtp_1 and ebufn_4 at both CI corners, every gate, flip-flop, enable and disable bench | rendered by the code of b239669 and of 7e9b29d | equal byte for byte once the checkout path is masked |

## 4 Repeated code

The repeated code that the change found and merged is one deck writer (`decks.write_deck`), one netlist lookup of a cell, one sum of kit errors shared by the library report and the full run, one reader of a timing group's condition, one entry for an arc left out of the library, and in the tests the case kits, the hand-written decks and the fault runs on a copy of the tree, shared through `tests/conftest.py`. At commit 5304880 the pairs of six or more alike lines left in `scaling_audit/` are six: the Bench and ArcTask records, two unrelated counters of constraints and near-zero, the error classes of the wire bench and the timed paths, and three report blocks of the findings of the same shape with different content.
