# scaling-audit

## 1 Design

scaling-audit audits how the shipped sky130_fd_sc_hd Liberty corners follow supply and temperature, against ngspice runs on cells extracted from layout. Magic extracts each cell from the kit's layout, and netgen compares the result with the kit's schematic. Generated ngspice decks sweep side state, load and input slew for every arc with one model load per deck, and the measurements use the delay and slew thresholds, slew derate and units read from the shipped Liberty header of the same process. Measured points are cached under a SHA-256 key over the expanded deck, the model library, the ngspice version, the thresholds and the code that measures them. From these points the tool writes a Liberty file for a shipped corner or for an operating point that the user names, and the machine's sign-off command judges that file against the kit's tables and fresh transistor-level runs.

The written library holds inv_1, nand2_1, clkbuf_8, mux2i_1, dfxtp_1 and ebufn_4, and sdfxtp_1, a2111oi_2 and fa_1 are characterised by the same flow outside CI. All nine cells of the audit are extracted and compared with the kit's schematics. Every other part of the audit stands on the pending list (section 8).

## 2 Set-up

On a fresh machine with the tools of section 3 in place, the first command below installs the package and runs the main job on its built-in default, and the second installs the test dependencies and runs the tests.

```
python3 -m pip install -e . && scaling-audit liberty
python3 -m pip install -e '.[test]' && python3 -m pytest -q
```

The tests run spread over every core with pytest-xdist, because many of them wait on one ngspice process each. The default characterises inv_1, nand2_1, clkbuf_8, mux2i_1, dfxtp_1 and ebufn_4 at the operating point ss_085C_1v52, and writes `build/liberty/ss_085C_1v52.lib` and the short report `build/reports/ss_085C_1v52.md`. CI runs `.ci/run`, which installs the Debian packages it uses, makes a virtual environment `build/venv` inside its clone (an editable install into the shared interpreter would repoint every other clone on the machine), runs the second command in it, re-extracts the cells, compares their capacitance with klayout-pex in its own Python 3.12 environment, writes the Liberty of both corners, has OpenSTA read them, maps the RTL design with each and proves it, runs the unseen-point gate and the timed-path gate at both corners, runs the CI samples of the supply, temperature, near-zero and slew-tail findings, prints the pending list and runs `signoff run signoff/audit.toml`. Everything under `build/` is generated and never committed.

## 3 Tools

The tools below must be on the PATH, and the PDK must be installed under `$PDK_ROOT`.

| tool                   | version        | used for                                                       |
|------------------------|----------------|----------------------------------------------------------------|
| ngspice                | 45             | transistor-level runs of every deck                            |
| Magic                  | 8.3            | extraction from the kit's layout                               |
| netgen                 | 1.5            | comparison of each extracted netlist with the kit's schematic  |
| OpenSTA (`sta`)        | 3.1            | reading every written Liberty, timing paths, SPEF and SDF      |
| Yosys                  | 0.69           | mapping a design with a written library                        |
| sky130A PDK            | `$PDK_ROOT`    | `sky130_fd_sc_hd` cells and `libs.tech/combined` models        |
| Python                 | 3.11           | the package, with numpy and liberty-parser                     |
| `signoff`              | as installed   | the machine's sign-off command                                 |

A build is signed off only when the last line of `signoff run signoff/audit.toml` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, and such a build is not signed off.

## 4 Commands

The command line has eight subcommands, and `audit` computes one finding at a time or, with `--full`, the full run. Each check fails with a non-zero exit status.

| command                           | action                                                                                                                        |
|-----------------------------------|-------------------------------------------------------------------------------------------------------------------------------|
| `scaling-audit liberty [NAME]`    | characterises the cells at corner or operating point NAME (default ss_085C_1v52) on refined grids and writes `build/liberty/NAME.lib` and `build/reports/NAME.md`; with `--constraints` it also searches the setup and hold of every flip-flop input |
| `scaling-audit unseen [NAME]`     | runs every written table of NAME afresh at 0.3 of each slew interval and 0.7 of each load interval, without the cache, and fails when an entry misses the larger of 5% and 2 ps |
| `scaling-audit paths [NAME]`      | times the paths of `sta/paths/timed_paths.v` in OpenSTA on the written Liberty of NAME with the SPEF wires, again in a fresh process from the SDF it wrote, and in ngspice on the extracted netlists, writes `build/reports/NAME_paths.md`, and fails when a path misses ngspice by more than 10% or the SDF delay misses OpenSTA by more than 0.1 ps |
| `scaling-audit map [NAME]`        | maps `synth/audit_logic.v` with Yosys onto the written library of NAME and proves the mapped netlist equal to the RTL          |
| `scaling-audit extract [--check]` | extracts the cells into `netlists/extracted/` and compares each with the kit's schematic, or with `--check` re-extracts into `build/extract/` and fails on any difference from the committed netlists |
| `scaling-audit audit --finding supply [--sample ci\|full]` | compares linear interpolation between shipped supply corners, and the other three columns of the supply finding, with direct runs every 20 mV, and writes text and PNG histograms under `build/findings/supply/` |
| `scaling-audit audit --finding temperature [--sample ci\|full]` | runs every arc at -40, -20, 0, 25, 55, 85, 100 and 125 C at the shipped supplies, fits the delay slope of each point, sets the kit's two-temperature slope beside it, reports inversion and the supply where the median slope changes sign, and writes text and PNG histograms under `build/findings/temperature/` |
| `scaling-audit audit --finding near-zero [--sample ci\|listed\|full]` | lists every cell_rise and cell_fall entry below 2 ps of the nine cells in the sixteen shipped corners, runs each at its own corner, slew and load on the slowest side state, confirms it within 2 ps or refutes it, runs it again with `libs.tech/ngspice` for attribution, walks each slew row of the searched grids for entries that the direct run puts below 2 ps, and writes text and PNG histograms under `build/findings/near_zero/`; `--corners` narrows it to the named shipped corners |
| `scaling-audit audit --finding slew-tail [--sample ci\|full] [--cells CELL ...]` | drives the output arcs of a2111oi_2, mux2i_1, fa_1, clkbuf_8, ebufn_4 (A to Z and the TE_B enable arc) and sdfxtp_1 (CLK to Q), or of the named cells, through ten-section met2 wires of 500, 1000 and 2000 um into inv_1 and clkbuf_8 at tt_025C_1v80, reports the far end's tail past the upper slew threshold against a straight ramp of the same slew and the receivers' delay on the real waveform against that ramp, recomputes the reference article's figures beside its values, and writes text and PNG histograms under `build/findings/slew_tail/` |
| `scaling-audit audit --full [--corners ...] [--cells ...]` | characterises the nine cells at the sixteen shipped corners and ss_085C_1v52 into `build/full/CORNER`, runs the unseen-point gate at each, keeps each shipped corner whose kit median is at most 10%, writes `build/full/signoff.toml`, `pending_rows` and `report.md`, and runs `signoff run signoff/full.toml` |
| `scaling-audit peer`              | extracts the nine cells with klayout-pex (after `bash extract/peer_env.sh`) and writes the capacitance per net of both extractors to `build/reports/extraction_peer.md`; it gates nothing |
| `scaling-audit pending`           | prints `signoff/pending` and fails when an accuracy check stands on it                                                        |

`liberty` and `unseen` take `--jobs`, the number of ngspice processes run at once, which defaults to the number of cores, and `liberty` takes `--cells`. Cells that CI does not characterise are run by the same command with their names, for example `scaling-audit liberty tt_025C_1v80 --cells sdfxtp_1 --build build/extra`, and `signoff run signoff/extra.toml` judges them from `build/extra`. They stay on the pending list until a full run covers them.

## 5 Table grids

Each written table starts from a kit index (section 7). An axis gains points wherever its interpolation misses a fresh run by more than a quarter of the bound (1.25% or 0.5 ps, whichever is larger). The fresh runs lie at the midpoints of every interval, on the grid lines and on the middle lines between them. On a middle line the axis is judged alone, against the average of its two fresh neighbours, because the two axis errors add at a cell centre. An interval that misses by a ratio r is cut into ceil(sqrt(r)) pieces in one step. An arc that still misses after 16 added points on either axis is left out of the Liberty and listed on the pending list with its measured error. In the full run, the first corner of each process that starts from its kit index seeds every later corner of that process. Each point that it added is placed at the same fraction of the matching interval of the later corner's kit index. Seeds count as added points, and an arc that gives up on a seeded grid is refined again from its kit index. An operating point whose clipped index differs in length starts from its kit index. At tt_100C_1v80 seeded from tt_025C_1v80 this saved about 5% of the processor time of inv_1, nand2_1 and mux2i_1, and no value changed at the index points that both grids hold (`reports/cost_levers.md`). The kit grid of an arc runs every side state. Its check points and added index points run only on the states that give the largest delay or slew of either edge at some kit grid point, unless every state is the only one to give some output edge. The unseen-point gate runs every state, so a pruned state that is slowest between grid points fails it there. No deck of `liberty` or `unseen` holds more than 1,000 transients. Each round's points are cut in grid order into near-equal decks, each cached under its own key and run side by side within `--jobs` processes, so an interrupted run simulates only the decks it had not finished. Each finished deck prints its corner's count of decks done against those planned so far.

The load axis is the total net capacitance, as OpenSTA counts it, so a three-state output's own capacitance is part of every load index value. ebufn_4's Z is measured with the driver off (9.4 fF at tt_025C_1v80 against the kit's 5.2 fF) and written on the pin. Its written index keeps the kit's external loads: each point is the kit's index value less the kit's Z capacitance plus the written one, and the deck's load capacitor is the index value less the written Z capacitance. The kit comparison reads the shipped tables at the written points, and leaves the disable arcs out because the kit does not state its definition of that delay.

Every measured edge starts from the DC solution of its own starting level, one edge a transient, because the internal nodes of series stacks keep moving for nanoseconds after the output has settled. A delay bench runs an input rise and an input fall as two transients of one point. Each transient ends on the window of the output edge it gives (1.5 times that edge's shipped delay plus 3.5 times its shipped slew, at least 100 ps), and both take the step of the point's faster output edge, because a cell's internal stage switches as fast as its fast edge whichever edge the output makes. A flip-flop bench keeps the larger window of the two for its clock period and fine-step zone, and a three-state bench one window a point. A deck swept over temperature and supply sizes each sweep on its own, its windows from the shipped corner at or below its supply and its steps from the one at or above, over every shipped temperature of the process where its own temperature has none (`reports/edge_windows.md`). A flip-flop transient first stores the opposite level, holds the clock low for at least 5 ns and measures the next rising clock edge, so that CLK to Q moves by less than 0.1 ps when that period is doubled. Within that transient ngspice's 20 ps step limit holds except in a zone from a fifth of the measured clock ramp to past the expected output edge, where breakpoints 1.8 fine steps apart keep every step below the fine step. A point whose output edge crosses a threshold outside the zone runs again with the fine step throughout, as does the point whose charge gives the clock pin's capacitance. A gate transient whose output edge is slower than the point's other edge runs on the step of its own edge, and holds the faster edge's step only in a zone from a fifth of the input ramp to past the end of the ramp plus the faster edge's expected delay, two of its slews, a quarter of its delay and ten fine steps. The zone is kept only where its estimated points, 2.5 per fine step inside it, stay below 0.7 of the uniform run's maximum steps, which no transient of the CI cells meets at either CI corner. A point whose output crosses a delay or slew level before the zone starts runs again with the fine step throughout, as does the point whose charge gives the related pin's capacitance (`reports/gate_zone.md`). A point whose operating point fails is a failed point with its reason.

With `--constraints`, setup_rising and hold_rising groups are written on each input the next state depends on, with rise_constraint and fall_constraint tables over clock slew (index_1) and data slew (index_2) from the kit's constraint index. A constraint is the offset between data and clock edges at the input threshold at which CLK to Q has grown by 10% over its value with the data settled about 5 ns before, found to 0.05 ps. A probe whose Q does not switch once and settle counts as beyond 10%. Each entry is the largest over the side states, with Q loaded by the first load of its CLK to Q index. A transient stores the opposite level on a 50 ps clock edge and measures the next edge after the clock has been low for 5 ns and one data ramp. Within a probe ngspice's 20 ps step limit holds except from 30% of the measured clock ramp, or 10% of a data ramp before the data crossing if that is earlier, to twice the expected CLK to Q past the clock crossing, and for 300 ps from the first clock fall. Constraint tables are refined like delay tables, but a miss must also exceed 0.2 ps. CI does not pass the option, because the first refinement round of dfxtp_1 costs 2,098 core-s at tt_025C_1v80 and 2,398 at ss_085C_1v52 (`reports/constraint_cost.md`, section 5).

A three-state bench runs one transient a point from the DC solution. The enable transient starts with Z released and held at the far rail by a resistor a hundred times the driver's own resistance. The disable transient starts with Z driven against a resistor equal to the driver's resistance, and the disable delay ends when the channel current of the output stack toward the driven level falls to 10% of its value before the edge. The window of a disable point covers ln 10 times the resistor and the total load. A disable arc carries delay tables and scalar zero transitions.

The timed-path design holds five paths, each timed from both edges at its start: two inv_1, nand2_1, mux2i_1 and clkbuf_8 chains (through A0 and through S) into four inv_1 inputs, dfxtp_1 CLK to Q through inv_1 and mux2i_1 to a second D, clkbuf_8 into 2 mm of met2 in 20 sections, and ebufn_4 A to Z into about 3.2 fF outside Z. The wire figures come from the kit's technology LEF, and `scaling-audit paths --write-spef` regenerates the SPEF. `scaling-audit liberty` writes `NAME.states.json` beside each Liberty with the side state of every table entry, and each path deck sets a stage's side inputs to the state of the entry nearest to the slew and load that OpenSTA reports. Where two arcs share a pin pair, as mux2i_1's S to Y in both senses, each is written with its side states as `when` and `sdf_cond`, so that the SDF holds two COND lines and OpenSTA's read-back keeps the arcs apart.

The temperature finding sweeps the temperatures inside each deck, and no deck holds more than 1,000 transients. A first pass runs every side state at -40 and 125 C at the lowest and highest supply of each process, and each evaluation point then runs the state with the largest mean delay over both edges there, which the report names. A slope is the least-squares fit over -40 to 125 C, in ps/C and in %/C of the mean delay. Where the kit ships two temperatures at one supply (ss 1.40 and 1.60 V, tt 1.80 V, ff 1.65 and 1.95 V), both shipped tables are read at the point with OpenSTA's rule, and the kit slope is set beside the direct slope over the same two temperatures. A point inverts where its delay at 125 C lies below that at -40 C by more than 2 ps and 1%. Every temperature outside -40 to 125 C is printed with the flag `extrapolated` and left out of every slope. The CI sample covers inv_1, mux2i_1 and clkbuf_8 at ss 1.40 and 1.60 V and tt 1.80 V on three points per arc. The full sample covers a 4 by 4 subset of points of the other cells too, adds -55 and 150 C and narrows each sign change of the median slope with up to three bisection decks. On the six audited cells it ran at f1be74d in 20,492 core-s, about twice its allowance, with five holes (`reports/temperature.md`). Neither CI sample holds ebufn_4, because it would add about 94 core-s to the temperature stage and 137 core-s to the supply stage.

The supply and temperature findings run ebufn_4 from A with TE_B low and from its enable arc. The disable arc is listed apart, because the kit does not state its definition of that delay. Each state of the enable arc gives its own output edge, so every state runs and no first pass picks one. A direct run compared with a shipped entry at load index L places L less the kit's Z capacitance at the run's temperature and supply, because the kit's index counts Z and the extracted netlist already holds the cell's own Z. This is the load that the written library's decks place. The kit's Z is read from every shipped Liberty file of the process and runs from 4.661 fF at ss_n40C_1v28 to 5.313 fF at ff_n40C_1v95. Between shipped corners it is linear in supply between the shipped corners of the process at each shipped temperature, then linear in temperature between the shipped temperatures, and held at the end value outside the shipped range. Every temperature and supply of a deck therefore has its own load capacitors.

The near-zero finding reads every cell_rise and cell_fall entry, three-state enable entries included, of the six audited cells and of inv_1, nand2_1 and dfxtp_1 in the sixteen shipped corners, and lists every entry below 2 ps. Each listed entry is run at its own corner, slew and load over every side state of its arc, and the slowest state is taken as in the written tables. An entry is confirmed where the direct run lies within 2 ps of it and refuted otherwise, and a missed entry is a grid point that the direct run puts below 2 ps while the shipped table does not. Each listed entry is run once more with the older `libs.tech/ngspice` model library, for attribution only. Its sensitivity is the delay change when the input's switching point moves by 10 mV, which on the deck's straight ramp is the 0 to 100% ramp time times 10 mV over the supply (5.56 ps for a 0.65 ns table slew at 1.95 V). Three-state disable entries are listed apart as not comparable, because the kit does not state its definition of that delay, and an entry of ebufn_4's three-state output runs with the deck load equal to its index load less the kit's own Z capacitance at the entry's corner, the load that the written library's decks place. ebufn_4's A to Z and enable arcs are searched like the others. An index load at or below the kit's Z at the corner has no external load, so each row's walk starts at the first load above it and the skipped loads are named in the report. The CI sample runs the inv_1 and nand2_1 entries at ff_n40C_1v95, whose whole grids are searched for missed entries, and the two a2111oi_2 D1 entries at tt_025C_1v80. Missed entries are searched along each slew row from its smallest load while some side state is below 2 ps, and one load past the first where none is. The row ends there if every delay rises, and is otherwise walked to its last load and named. An arc whose grid past its first two loads costs less than two model loads runs whole in one deck. The listed sample runs every listed entry and searches inv_1, nand2_1, mux2i_1 and clkbuf_8 at the ff and tt corners. The full sample searches every arc but the three-state disable arc in every corner. It ran at bb68873 in 14,743 core-s against 11,261 core-s estimated and its allowance of 10,000 core-s, found no confirmed entry among the 191 run and four missed entries, all inv_1 A to Y cell_fall at the smallest load (`reports/near_zero.md`).

The slew-tail finding runs at tt_025C_1v80. Each arc drives a met2 line at minimum width, built as ten pi sections from the kit's technology LEF (0.893 ohm and 0.0779 fF per um, so 446, 893 and 1786 ohm and 38.9, 77.9 and 155.8 fF at 500, 1000 and 2000 um). The line ends at inv_1, and a second branch of the same deck ends at clkbuf_8, each receiver loaded with 5 fF. Every side state runs, and each point keeps the state whose far end crosses the delay threshold last. The hidden tail is the time from the upper slew threshold to 98% of the swing, less the same time on a straight ramp of the measured slew. A second deck drives each receiver with that ramp in place of the wire, and the delay difference is the receiver's delay on the real waveform less its delay on the ramp. ebufn_4 drives the wire from A with TE_B low, and from its enable arc, which starts with Z released and the wire held at the opposite level through 1 kohm until the enable ramp begins. The disable arc is not run, because it releases Z. The windows of ebufn_4 are sized from the shipped tables at the wire and receiver capacitance plus Z's shipped pin capacitance, which the kit's index counts, and the deck adds nothing for Z, because the extracted netlist holds it. sdfxtp_1 CLK to Q runs on the flip-flop bench of the characterisation. The CI sample runs one arc of each combinational cell and ebufn_4 A to Z at input slews of 0.05 and 0.5 ns, and the full sample runs all 22 driving arcs at 0.05, 0.2 and 0.8 ns. The reference article's figures are recomputed with a 0.1 ns input slew into a 10 fF capacitor on one arc of each combinational cell in both samples, and in the full sample also on ebufn_4 A to Z with TE_B low and sdfxtp_1 CLK to Q, whose input slew is the clock's. ebufn_4's capacitor is the 10 fF alone, because the extracted netlist holds Z's own capacitance, and Z's shipped capacitance enters only the table lookup that sizes the windows. The threshold pair is read on one far-end waveform of clkbuf_8 and, in the full sample, of each of the two added arcs. The figures are printed beside the article's values and gate nothing.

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
| `doc/`                | the design review                                                        |
| `tests/`              | unit tests, with `cases/` for inputs written here, `fixtures/` for files taken from elsewhere and `faults/` for deliberate-bug patches |
| `.ci/`                | `run`, the CI script                                                     |

## 7 Corners

A corner name follows the kit as `PROCESS_TEMPC_VOLTvMILLI`, and a user's operating point is named the same way (ss_085C_1v52 is ss devices at 85 C and 1.52 V). CI signs off the two corners below, which are locked in `signoff/audit.limits.toml`.

| corner       | role            | table index                                                                                                   |
|--------------|-----------------|---------------------------------------------------------------------------------------------------------------|
| tt_025C_1v80 | shipped corner  | its own kit index                                                                                             |
| ss_085C_1v52 | operating point | the index of ss_100C_1v60, clipped to the range shared by ss_n40C_1v40, ss_n40C_1v60, ss_100C_1v40 and ss_100C_1v60 |

The full run signs off every corner of the locked `signoff/full.limits.toml` with `signoff/full.toml`, which includes that file and the generated `build/full/signoff.toml` (the cells and the Liberty of every kept corner). A shipped corner is kept when the median absolute error of all its written delay and slew entries, against the shipped table read at each entry's slew and load, is at most 10%, as `signoff`'s reference check computes it. Any other corner is left out as `full:liberty:CORNER/present` with its medians and those of the kit grid run once with `libs.tech/ngspice`, for attribution only.

## 8 Pending list

`signoff/pending` holds every part of the specification not yet built and every figure not yet met, one row each with its reason. Parts that no `signoff` check names use the key `unbuilt:PART`. CI prints the list.

No accuracy check may stand on the list, and `scaling-audit pending` fails when one does. The one exception is a `signoff` arcs item that fails because `signoff`'s own deck is wrong for the design. Its reason starts with 'tool:', states what was seen in `signoff`'s deck and names the own checks that stand in. `signoff`'s ebufn_4 decks load Z with the index value beside Z's own capacitance, so they count Z twice against OpenSTA, and the 25 ebufn_4 items that fail for that reason stand on the list in this form. Each row gives the written table read at the deck's load plus Z, which lies within the bound of `signoff`'s ngspice value. With such rows `signoff run` ends `SIGNOFF OPEN`, and the build is not signed off.
