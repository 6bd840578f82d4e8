# scaling-audit

## 1 Design

scaling-audit audits how the shipped sky130_fd_sc_hd Liberty corners follow supply and temperature, against ngspice runs on cells extracted from layout. Magic extracts each cell from the kit's layout, and netgen compares the result with the kit's schematic. Generated ngspice decks sweep side state, load and input slew for every arc, with one model load per deck, and every measured point is cached. From these points the tool writes a Liberty file for a shipped corner or for an operating point that the user names, and the machine's sign-off command judges that file against the kit's tables and fresh transistor-level runs.

The written library holds inv_1, nand2_1, clkbuf_8, mux2i_1, dfxtp_1 and ebufn_4, and sdfxtp_1, a2111oi_2 and fa_1 are characterised by the same flow outside CI. All nine cells of the audit are extracted and compared with the kit's schematics. Every other part of the audit stands on the pending list (section 8).

## 2 Set-up

`PDK_ROOT` must name the folder that holds the sky130A PDK, and the tools of section 3 must be installed. The audit reads the kit files below.

| path under `$PDK_ROOT/sky130A`                                    | used for                                                   |
|-------------------------------------------------------------------|------------------------------------------------------------|
| `libs.ref/sky130_fd_sc_hd` (`lib`, `mag`, `spice`, `lef`, `techlef`, `gds`) | shipped Liberty corners, layout, schematic netlist, LEF and wire figures |
| `libs.tech/combined/sky130.lib.spice`                             | the model library of every deck                            |
| `libs.tech/magic`, `libs.tech/netgen`                             | extraction and comparison set-up                           |
| `libs.tech/ngspice`                                               | the older model library, for attribution only              |

The package is installed into a virtual environment inside the clone, as CI does, because an editable install into the shared interpreter would repoint every other clone on the machine. The first two commands below make and activate it. The third installs the package and runs the main job on its built-in default, and the fourth installs the test dependencies and runs the tests.

```
python3 -m venv --system-site-packages build/venv
. build/venv/bin/activate
python3 -m pip install -e . && scaling-audit liberty
python3 -m pip install -e '.[test]' && python3 -m pytest -q
```

The default characterises inv_1, nand2_1, clkbuf_8, mux2i_1, dfxtp_1 and ebufn_4 at the operating point ss_085C_1v52, and writes `build/liberty/ss_085C_1v52.lib` and the short report `build/reports/ss_085C_1v52.md`. At commit d7cff43 it took 508 s of wall time on 8 cores, as the ss_085C_1v52 stage of a `.ci/run` (CI stage times, section 7). A first check of the set-up characterises one cell.

```
scaling-audit liberty tt_025C_1v80 --cells inv_1 --build build/smoke --jobs 2
```

At commit b239669 this took 44 s of wall time on a shared 8-core machine (load average about 5), for 2,080 edge runs of inv_1 on a 15 by 18 written grid.

The tests of the fourth command run spread over every core with pytest-xdist, because many of them wait on one ngspice process each. The unit tests that need no ngspice run in about a minute with the command below (772 tests in 37 s on 8 cores at commit 7602304).

```
python3 -m pytest -m "not ngspice"
```

CI runs `.ci/run`, which installs the Debian packages it uses, makes the virtual environment `build/venv` inside its clone, runs the fourth command in it, re-extracts the cells, compares their capacitance with klayout-pex in its own Python 3.12 environment, writes the Liberty of both corners, has OpenSTA read them, maps the RTL design with each and proves it, runs the unseen-point gate and the timed-path gate at both corners, runs the CI samples of the supply, temperature, near-zero and slew-tail findings, prints the pending list and runs `signoff run signoff/audit.toml`. Everything under `build/` is generated and never committed.

## 3 Tools

The tools below must be on the PATH.

| tool                   | version        | used for                                                       |
|------------------------|----------------|----------------------------------------------------------------|
| ngspice                | 45             | transistor-level runs of every deck                            |
| Magic                  | 8.3            | extraction from the kit's layout                               |
| netgen                 | 1.5            | comparison of each extracted netlist with the kit's schematic  |
| OpenSTA (`sta`)        | 3.1            | reading every written Liberty, timing paths, SPEF and SDF      |
| Yosys                  | 0.69           | mapping a design with a written library                        |
| sky130A PDK            | `$PDK_ROOT`    | the kit files of section 2                                     |
| Python                 | 3.11 or later  | the package, with numpy and liberty-parser                     |
| `signoff`              | as installed   | the machine's sign-off command                                 |

A build is signed off only when the last line of `signoff run signoff/audit.toml` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, and such a build is not signed off. Today the run ends `SIGNOFF OPEN`, because the pending list holds the 'tool:' rows of section 8 and parts of the specification that are not built yet.

## 4 Commands

The command line has eight subcommands, and `audit` computes one finding at a time, the full run with `--full`, or with `--summary` one page of the four findings. Each check fails with a non-zero exit status.

| command                           | action                                                                                                                        |
|-----------------------------------|-------------------------------------------------------------------------------------------------------------------------------|
| `scaling-audit liberty [NAME]`    | characterises the cells at corner or operating point NAME (default ss_085C_1v52) on refined grids and writes `build/liberty/NAME.lib` and `build/reports/NAME.md`; with `--constraints` it also searches the setup and hold of every flip-flop input |
| `scaling-audit unseen [NAME]`     | runs every written table of NAME afresh at 0.3 of each slew interval and 0.7 of each load interval, without the cache, and fails when an entry misses the larger of 5% and 2 ps |
| `scaling-audit paths [NAME]`      | times the paths of `sta/paths/timed_paths.v` in OpenSTA on the written Liberty of NAME with the SPEF wires, again in a fresh process from the SDF it wrote, and in ngspice on the extracted netlists, writes `build/reports/NAME_paths.md`, and fails when a path misses ngspice by more than 10% or the SDF delay misses OpenSTA by more than 0.1 ps |
| `scaling-audit map [NAME]`        | maps `synth/audit_logic.v` with Yosys onto the written library of NAME and proves the mapped netlist equal to the RTL          |
| `scaling-audit extract [--check]` | extracts the cells into `netlists/extracted/` and compares each with the kit's schematic, or with `--check` re-extracts into `build/extract/` and fails on any difference from the committed netlists |
| `scaling-audit audit --finding supply [--sample ci\|full]` | compares linear interpolation between shipped supply corners, and the other three columns of the supply finding, with direct runs every 20 mV, and writes text and PNG histograms under `build/findings/supply/` |
| `scaling-audit audit --finding temperature [--sample ci\|full]` | runs every arc at -40, -20, 0, 25, 55, 85, 100 and 125 C at the shipped supplies, fits the delay slope of each point, sets the kit's two-temperature slope beside it, reports inversion, the worst temperature of each arc, delay kind and supply, and the supplies where each kind's median slope changes sign, and writes text, PNG histograms and the per-point figures as JSON under `build/findings/temperature/` |
| `scaling-audit audit --finding near-zero [--sample ci\|listed\|full]` | lists every cell_rise and cell_fall entry below 2 ps of the nine cells in the sixteen shipped corners, runs each at its own corner, slew and load on the slowest side state, confirms it within 2 ps or refutes it, runs it again with `libs.tech/ngspice` for attribution, walks each slew row of the searched grids for entries that the direct run puts below 2 ps, marks the entries outside the max_transition and max_capacitance of the shipped corner, gives each arc the pad that covers its worst refuted entry inside them, and writes text and PNG histograms under `build/findings/near_zero/`; `--corners` narrows it to the named shipped corners |
| `scaling-audit audit --finding slew-tail [--sample ci\|full] [--cells CELL ...]` | drives the output arcs of a2111oi_2, mux2i_1, fa_1, clkbuf_8, ebufn_4 (A to Z and the TE_B enable arc) and sdfxtp_1 (CLK to Q), or of the named cells, through ten-section met2 wires of 500, 1000 and 2000 um into inv_1 and clkbuf_8 at tt_025C_1v80, reports the far end's tail past the upper slew threshold against a straight ramp of the same slew, flags far-end slews above the receiver's max_transition, and gives the receivers' delay on the real waveform against that ramp, recomputes the reference article's figures beside its values, and writes text and PNG histograms under `build/findings/slew_tail/` |
| `scaling-audit audit --full [--corners ...] [--cells ...]` | characterises the nine cells at the sixteen shipped corners and ss_085C_1v52 into `build/full/CORNER`, runs the unseen-point gate at each, keeps each shipped corner whose kit median is at most 10%, writes `build/full/signoff.toml`, `pending_rows` and `report.md`, and runs `signoff run signoff/full.toml` |
| `scaling-audit audit --summary [--revision COMMIT]` | reads the summaries of the four findings under `build/findings/`, refuses one that is missing or was made at another commit than COMMIT (default: the checkout's), and writes `build/findings/summary.md` with one row of headline figures per cell and arc and the supply derates of each arc |
| `scaling-audit peer`              | extracts the nine cells with klayout-pex (after `bash extract/peer_env.sh`) and writes the capacitance per net of both extractors to `build/reports/extraction_peer.md`; it gates nothing |
| `scaling-audit pending`           | prints `signoff/pending` and fails when an accuracy check stands on it                                                        |

`liberty` and `unseen` take `--jobs`, the number of ngspice processes run at once, which defaults to the number of cores, and `liberty` takes `--cells`. Cells that CI does not characterise are run by the same command with their names, for example `scaling-audit liberty tt_025C_1v80 --cells sdfxtp_1 --build build/extra`, and `signoff run signoff/extra.toml` judges them from `build/extra`. They stay on the pending list until a full run covers them.

## 5 Characterisation method

The characterisation method, from index grids and refinement to fine-step zones, the benches of the timed paths and findings and the cost levers, is set out in the datasheet Characterisation method in `doc/`.

## 6 Repository layout

Each folder holds one kind of file.

| path                  | contents                                                                 |
|-----------------------|--------------------------------------------------------------------------|
| `scaling_audit/`      | the package and its command line                                         |
| `decks/`              | SPICE deck templates, one per bench kind                                 |
| `extract/`            | Magic and netgen Tcl scripts                                             |
| `netlists/extracted/` | extracted netlists, committed with a header naming their generator       |
| `sta/`                | OpenSTA Tcl that reads every written Liberty, and the timed-path design in `sta/paths/` |
| `synth/`              | the RTL design that Yosys maps, and the mapping and proof scripts        |
| `signoff/`            | `audit.toml`, `full.toml`, the locked limits files and `pending`         |
| `liberty/`            | small committed Liberty samples, each naming the run that made it        |
| `reports/`            | short committed reports, each naming the run that made it                |
| `doc/`                | the design review and the characterisation method datasheet              |
| `tests/`              | unit tests, with `cases/` for inputs written here, `fixtures/` for files taken from elsewhere and `faults/` for deliberate-bug patches |
| `.ci/`                | `run`, the CI script                                                     |

The package is laid out as the method reads, from the benches up. In the table below, a module imports only modules listed below it, never one above, and no finding imports another.

| module                                        | holds                                                                        |
|-----------------------------------------------|------------------------------------------------------------------------------|
| `cli.py`                                      | the command line                                                             |
| `full.py`                                     | the full run over every shipped corner                                       |
| `findings/`                                   | one module per finding, with `shipped.py` (shipped tables by kind), `scaffold.py` (the run of a finding), `report.py` (histograms and worst points) and `summary.py` (one page of the four findings) |
| `paths.py`, `unseen.py`, `synth.py`           | the timed-path, unseen-point and mapping gates                               |
| `library.py`, `library_report.py`             | one corner from characterisation to Liberty file, and its short report       |
| `constraints.py`                              | setup and hold searched on the pushout of CLK to Q                           |
| `planning.py`                                 | the arcs and index grids of a corner, and the corner's characterisation      |
| `sweeps.py`                                   | direct runs over temperature and supply sweeps, for the findings             |
| `characterise.py`                             | one arc on its grid: decks through the cache, worst side state, refinement   |
| `shipped_tables.py`                           | the shipped tables that size windows, steps and deck loads                   |
| `benches/run.py`                              | one bench run with its re-runs                                               |
| `benches/combinational.py`, `sequential.py`, `three_state.py`, `capacitance.py`, `wire.py` | one bench kind each: deck rendering and the measurement of one point |
| `benches/bench.py`                            | the arc plan and bench record every kind shares, nets and ports, window and step sizing |
| `benches/settings.py`                         | windows, steps, zones and limits of every bench                              |
| `benches/latch.py`                            | the storage nodes of a flip-flop's slave latch, traced back from its output, and the lines that set them |
| `refine.py`, `arcs.py`, `liberty/`, `extract/`, `spef.py`, `movement.py` | refinement, arcs and side states, Liberty reading and writing, extraction, SPEF, and the table comparison of two runs |
| `cache.py`, `simulate.py`, `rawfile.py`, `measure.py`, `decks.py`, `table.py`, `corners.py`, `kit.py`, `cells.py` | result cache, ngspice runs, raw files, threshold crossings, deck templates, interpolation, corner names, kit paths and cell lists |
| `repository.py`, `pending.py`                 | the checkout and its commit, and the pending list                            |

## 7 Corners

A corner name follows the kit as `PROCESS_TEMPC_VOLTvMILLI`, and a user's operating point is named the same way (ss_085C_1v52 is ss devices at 85 C and 1.52 V). CI signs off the two corners below, which are locked in `signoff/audit.limits.toml`.

| corner       | role            | table index                                                                                                   |
|--------------|-----------------|---------------------------------------------------------------------------------------------------------------|
| tt_025C_1v80 | shipped corner  | its own kit index                                                                                             |
| ss_085C_1v52 | operating point | the index of ss_100C_1v60, clipped to the range shared by ss_n40C_1v40, ss_n40C_1v60, ss_100C_1v40 and ss_100C_1v60 |

The full run signs off every corner of the locked `signoff/full.limits.toml` with `signoff/full.toml`, which includes that file and the generated `build/full/signoff.toml` (the cells and the Liberty of every kept corner). A shipped corner is kept when the median absolute error of all its written delay and slew entries, against the shipped table read at each entry's slew and load, is at most 10%, as `signoff`'s reference check computes it. Any other corner is left out as `full:liberty:CORNER/present` with its medians and those of the kit grid run once with `libs.tech/ngspice`, for attribution only.

## 8 Pending list

`signoff/pending` holds every part of the specification not yet built and every figure not yet met, one row each with its reason. Parts that no `signoff` check names use the key `unbuilt:PART`. CI prints the list.

No accuracy check may stand on the list, and `scaling-audit pending` fails when one does. The one exception is a `signoff` arcs item that fails because `signoff`'s own deck is wrong for the design. Its reason starts with 'tool:', states what was seen in `signoff`'s deck and names the own checks that stand in. `signoff`'s ebufn_4 decks load Z with the index value beside Z's own capacitance, so they count Z twice against OpenSTA, and the 25 ebufn_4 items that fail for that reason stand on the list in this form. Each row gives the written table read at the deck's load plus Z, which lies within the bound of `signoff`'s ngspice value.
