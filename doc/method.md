<!-- ---------------------------------------------------------------------------
  method.md    characterisation method of the written tables
---------------------------------------------------------------------------- -->

# Characterisation method

## 1 Design

Every arc of a cell is characterised at one corner in ngspice on the cell's extracted netlist. A written table starts from the kit's index and gains points until bilinear interpolation between them meets a quarter of the bound. Each entry is the worst over the arc's side states. The delay and slew thresholds, the slew derate and the units are read from the shipped Liberty header of the same process, and the shipped tables give the expected delay and slew that size every window and step. Points are run in decks of many transients with one model load a deck, and each deck is cached.

Two limits recur below. The bound of a written entry is the larger of 5% and 2 ps, as the unseen-point gate applies it. The movement limit is the larger of 0.1 ps and 0.2%, and no change of method, a cost lever included, may move a written entry by more than that.

The modules that hold the method are listed in the scaling-audit README, section 6.

## 2 Index grids and refinement

Each written table starts from the kit index of its corner (scaling-audit README, section 7), which stays a subset of the refined index. Fresh runs are placed at the midpoint of every interval, on the grid lines and on the middle lines between them. Refinement follows the rules below.

| rule           | setting                                                                                              |
|----------------|------------------------------------------------------------------------------------------------------|
| miss           | interpolation misses the fresh run by more than a quarter of the bound (the larger of 1.25% and 0.5 ps) |
| middle line    | the axis is judged alone, against the average of its two fresh neighbours along it                    |
| cut            | an interval that misses by a ratio r is cut into ceil(sqrt(r)) pieces in one step                     |
| limit          | 16 added points on either axis                                                                        |

The axis is judged alone on a middle line because the two axis errors add at a cell centre. An arc that still misses at the limit is left out of the Liberty and listed on the pending list with its measured error.

## 3 Side states

The kit grid of an arc runs every side state. Its check points and added index points run only on the states that give the largest delay or slew of either edge at some kit grid point. An arc whose every state is the only one to give some output edge cannot lose a state, so its kit grid and first check points run in one deck set. This covers every single-state arc and ebufn_4's enable and disable arcs. Elsewhere the kit grid runs in decks of its own, which costs one more deck set per arc.

The unseen-point gate runs every state. A pruned state that overtakes the leader between two grid points leaves the refined entries there low by that gap, and only the gate sees it.

## 4 Load axis and three-state outputs

The load axis is the total net capacitance, as OpenSTA counts it, so a three-state output's own capacitance is part of every load index value. ebufn_4's Z is measured with the driver off (9.4 fF at tt_025C_1v80 against the kit's 5.2 fF) and written on the pin. The written index keeps the kit's external loads. Each written point is the kit's index value less the kit's Z capacitance plus the written one, and the deck's load capacitor is the index value less the written Z capacitance. The kit comparison reads the shipped tables at the written points and leaves the disable arcs out, because the kit does not state its definition of that delay.

A three-state bench runs one transient a point from the DC solution. The enable transient starts with Z released and held at the far rail by a resistor of a hundred times the driver's own resistance. The disable transient starts with Z driven against a resistor equal to the driver's resistance, the slope of the shipped enable delay table of the driven edge, at the corner whose kit index the tables start from (section 2), over its two largest loads at its smallest slew. The disable delay ends when the channel current of the output stack's transistors on the driving rail falls to 10% of its value before the edge, and the window of a disable point covers ln 10 times the resistor and the total load. A disable arc carries delay tables and scalar zero transitions.

## 5 Settled start and windows

Every measured edge starts from the DC solution of its own starting level, one edge a transient, because the internal nodes of series stacks keep moving for nanoseconds after the output has settled. A delay bench runs an input rise and an input fall as two transients of one point. A point whose operating point fails is a failed point with its reason.

The window of an output edge is 1.5 times its shipped delay plus 3.5 times its shipped slew, and at least 100 ps. Each bench uses it as follows.

| bench                              | window of each transient                                                        |
|------------------------------------|---------------------------------------------------------------------------------|
| gate                               | its own output edge                                                             |
| flip-flop                          | its own output edge for the end of the transient, and the larger window of the point for the clock period and the fine-step zone |
| three-state                        | one window for the point                                                        |
| slew-tail figure bench             | one window over sweeps and edges                                                |

A deck swept over temperature and supply sizes each sweep on its own. Its windows come from the shipped corner at or below the sweep's supply (the lowest where it lies below all), and its steps from the one at or above (the highest where it lies above all). Where the sweep's temperature is not shipped, the window is the largest and the step the finest over every shipped temperature of the process. The shared window of such a deck is taken at its lowest supply, and its shared step is the finest of any sweep, which the three-state benches and the fine-step zones use.

A point that has not settled runs once more with every window doubled.

## 6 Steps and fine-step zones

The maximum step of a transient is set from the expected output slew S of an edge, as follows.

| setting                        | value                                                                           |
|--------------------------------|---------------------------------------------------------------------------------|
| fine step h                    | the least of 20 ps, S / 25 and sqrt(8 x r x 0.72 x S)                           |
| crossing resolution r          | 0.1 ps where S is under 40 ps, 0.5 ps otherwise                                 |
| step of a gate point           | h of the faster output edge, on both transients unless a zone is kept           |

Both transients of a gate point take the faster edge's step, because a cell's internal stage switches as fast as its fast edge whichever edge the output makes. A step taken from each edge's own slew moved cell_rise of nand2_1 and mux2i_1 at tt_025C_1v80 by up to 1.11 ps (Windows and steps of each edge and sweep, section 1).

A transient stops a whole number of maximum steps and 0.618 of a step past its last breakpoint, the last corner of any of its sources, at or after the end of its window plus 5 ps. ngspice 45 ends a transient only on a step that lands within 100 ulps of the stop and takes any rest as one more step, and a rest of 6e-23 to 1e-19 s did not converge ('timestep too small'). Where the maximum step is fine enough that the truncation error never limits it, ngspice's steps follow its breakpoints alone: past a breakpoint it steps a tenth of the step it had to cut there and doubles up to the maximum step. Its grid then lies at fractions 0.1 r (2^k - 1) of a step past whole steps, r being the cut step over the maximum one: half a step where the breakpoint is met on a full step, and whole steps after a 16.67 ps ramp under a 20 ps limit. The golden share of a step is reached by no such ratio of short decimals. Every value that a control block hands to ngspice through `$&` is printed to six significant digits, so the stop is computed from printed values, and a stop that printing would move by more than a tenth of a step is refused. The earlier placement, half a step off a grid counted from zero, fell within round-off of ngspice's grid at a2111oi_2 C1 to Y at ss, -40 C, 1.76 V in the temperature finding's first pass, and whole steps past the last breakpoint left a last step of 0.00016 of the maximum one on mux2i_1 S to Y at tt_025C_1v80 (`tests/test_stop_time.py`). A transient whose output still moves at its last breakpoint starts its step grid at a time of its own, so its stop can still fall within 1e-18 s of a step by chance, with a probability of about 1e-18 s over the maximum step.

A fine-step zone holds h over part of a transient and leaves the rest to a coarser limit. It is held by an idle pulse source, which changes no voltage and sets breakpoints 1.8 h apart. Each period of the pulse holds three corners a spacing apart and ends a spacing before the next, because a period of three spacings, printed to six digits apart from the spacing, left the end of one period and the start of the next 2e-18 s apart. ngspice then stepped a tenth of that and stopped with 'timestep too small' (sdfxtp_1 CLK to Q at ff, -40 C, 1.56 V, `tests/test_sequential.py`, `test_temperature_holes_of_sdfxtp_1_at_ff_run`). After each breakpoint ngspice cuts the step to a tenth of the one before and at most doubles it, so the longest step inside the zone is 0.53 of the spacing (0.96 h), at about 2.5 accepted points per h.

A gate transient whose own output edge is slower than the point's faster edge runs on its own edge's step and holds the faster edge's h in a zone. The zone rests on the internal stages switching while the input ramps or soon after, no later than the faster output edge would. Its rules are listed below.

| rule                  | setting                                                                                          |
|-----------------------|--------------------------------------------------------------------------------------------------|
| zone start            | 20% of the input ramp                                                                            |
| zone end              | end of the input ramp plus the faster edge's expected delay, 2 of its expected slews, a quarter of its delay and 10 h |
| zone kept             | where the zone at 2.5 points per h plus the rest of the transient at its own step stays below 0.7 of the uniform run's maximum steps |
| h throughout          | the faster edge's transient, the point whose charge gives the related pin's capacitance, three-state benches and every re-run |
| guard                 | an output crossing of a delay or slew level before the zone start plus 2 spacings runs the point again with h throughout |

A crossing after the zone needs no guard, because the step there resolves the transient's own edge. The keep rule estimates low by a factor of about 1.3 to 1.7, and the zones that it places below 0.7 are the ones that save points. No transient of inv_1, nand2_1, clkbuf_8 or mux2i_1 is estimated below 0.96 at tt_025C_1v80 or below 1.25 at ss_085C_1v52, so no CI transient takes a gate zone. Zones are kept on a2111oi_2 at ss_085C_1v52, at the least slews and loads, where the slow rise through the series pfets lasts many times the fast fall (Fine-step zone of the gate benches, section 2).

## 7 Flip-flop benches

A flip-flop transient starts from the DC solution with the clock low, the data input at the level opposite to the one the measured edge captures and the slave latch holding that level. A first clock edge stores the same level again, so Q keeps it, and every internal node of both latches has seen a clock cycle. The data input then takes the captured level while the clock is low, the clock stays low for the larger of 5 ns and the point's window, and the next rising clock edge is measured. The two stored levels are set in decks of their own, because the lines that set them are netlist lines.

The stored level is set on the slave's two storage nodes, traced in the extracted netlist and never named (`benches/latch.py`). The output inverter is the nfet and pfet that join Q to the rails with one shared gate, the first node. The first node must be driven by an inverter, whose gate is the second node, and must feed back into the second through a stage that it gates. A break in that chain is an error. For dfxtp_1 the nodes are a_1059_315# (inverted from Q) and a_891_413# (the level of Q). A nodeset on Q alone steers nothing, because Q's inverter feeds nothing back: at ss_n40C_1v28 with D low it left dfxtp_1's storage nodes at the latch's metastable point (0.56 and 0.54 V). The node at the low level is held by `.ic` at 0 V through the whole operating point and the other is given a `.nodeset` at the supply. A nodeset alone is only a first guess, and where the direct solution failed ngspice's gmin stepping gave it up and landed on the other level (sdfxtp_1 at ff, -40 C, SCE and D high). Q and both storage nodes must start within 1% of the supply of their rails, and Q must leave its rail at the measured edge, or the point fails with that reason.

The DC solution alone does not give the state of a clocked flip-flop. Nodes between the series devices of the clocked inverters are cut off from both rails with the clock low, so their DC voltages are set by leakage, while a clock cycle leaves them at other voltages for tens of microseconds (a_561_413# of dfxtp_1 at 1.80 V in the DC solution and at 1.09 V 50 ns after a clock cycle). A bench that measured the clock edge straight from the DC solution gave CLK to Q up to 2.0 ps faster than the first-edge bench run with a 50 ns low time, beyond the larger of 0.1 ps and 0.2% at 22 of 180 edges of dfxtp_1 and sdfxtp_1 at the CI corners, 20 of them at ss_085C_1v52, and searched constraints of dfxtp_1 up to 8.7 ps smaller. It was not adopted (Flip-flop start state, sections 2 to 4). With the first edge, CLK to Q of both cells lies within that limit of the 50 ns run at every edge of both CI corners (Flip-flop start state, section 2), and `tests/test_sequential.py`, `test_clock_to_q_within_the_long_low_reference`, checks dfxtp_1 against it in CI.

The transient runs under ngspice's 20 ps step limit and holds h only in a zone around the measured edge. Outside the zone ngspice's own truncation-error control chooses the step with the default tolerances. The zone follows the rules below.

| rule                  | setting                                                                                       |
|-----------------------|-----------------------------------------------------------------------------------------------|
| zone start            | 20% of the measured clock ramp, where the clock is still below the nfet threshold             |
| zone end              | input threshold crossing plus the larger expected delay, 2 expected slews, a quarter of the delay and 10 h |
| zone kept             | where 2.5 points per h in the zone plus 1,000 points stay below 0.7 of the uniform run's points |
| uniform step          | h above 10 ps, the point whose charge gives the clock pin's capacitance, and every re-run     |
| guard                 | an output crossing of the delay or slew levels within 2 spacings of either zone end, or outside the zone, runs the point again with the uniform step |

The point whose charge gives CLK's capacitance keeps the uniform step, because the coarse step through the first clock fall moves that charge by up to 3%. The zone was compared with the uniform step on dfxtp_1 at tt_025C_1v80 and ss_085C_1v52 only (Step control of the edge benches, section 5). Its start assumes that the nfet threshold exceeds a fifth of the supply, so every other corner needs the same comparison.

## 8 Setup and hold

With `--constraints`, setup_rising and hold_rising groups are written on each input that the next state depends on. Their rise_constraint and fall_constraint tables lie over clock slew (index_1) and data slew (index_2) from the kit's constraint index. A constraint is the offset between the data and clock edges at the input threshold at which CLK to Q has grown by 10% over its value with the data settled about 5 ns before. It is found to 0.05 ps. A probe whose Q does not switch once and settle counts as beyond 10%. Each entry is the largest over the side states, with Q loaded by the first load of its CLK to Q index.

A probe transient stores the opposite level on a 50 ps clock edge and measures the next edge after the clock has been low for 5 ns and one data ramp. Without the added data ramp a 5 ns data ramp at ss_085C_1v52 left no offset between the clock's fall and the measured edge. The probe runs under the 20 ps step limit and holds h in the two zones below.

| zone            | start                                                                                   | end                                                              |
|-----------------|-----------------------------------------------------------------------------------------|------------------------------------------------------------------|
| measured edge   | 30% of the measured clock ramp, or 10% of a data ramp before the data crossing if that is earlier | clock crossing plus twice the expected CLK to Q, 2 output slews and 10 h |
| clock fall      | start of the first clock fall, where hold probes and nominal runs toggle the data        | 300 ps after the clock is low                                    |

The zone start is moved earlier where fewer than 2.5 breakpoint spacings would lie before the clock crossing. A run fails if its clock crossing lies within 2 spacings of a zone end. A search fails if its nominal CLK to Q, grown by twice the share, would reach past the zone less 2 spacings. A probe whose Q edge falls after the zone is then pushed out by more than 20%, so it fails the share whatever the coarse step does to its edge.

The search brackets the offset and then fits a parabola in log pushout through the straddling pair and the nearest third probe. The next probes lie either side of the parabola's crossing, at half its distance from the straight line's crossing, and at least 0.98 of half the resolution apart. The first round holds three probes, and the search falls back to thirds of the bracket only after two rounds in a row that did not halve it.

Constraint tables are refined like delay tables, but a miss must also exceed 0.2 ps, four times the resolution. CI does not pass the option, because the first refinement round of dfxtp_1 D took 4,496 processor s at the two CI corners together, 4.5 times the allowance of 1,000 core-s (Cost of the setup and hold search, sections 5 and 6).

## 9 Deck splitting and the cache

No deck of `liberty` or `unseen` holds more than 1,000 transients. Each round's points are cut in grid order into near-equal decks, which run side by side within the `--jobs` processes. Each deck is cached under its own SHA-256 key over the expanded deck, the model library, the ngspice version, the thresholds and the code that measures its points. An interrupted run therefore simulates only the decks it had not finished. Each finished deck prints its corner's count of decks done against those planned so far.

## 10 Timed paths

The timed-path design holds five paths, each timed from both edges at its start. They are listed below.

| path                  | stages                                                                                 |
|-----------------------|----------------------------------------------------------------------------------------|
| chain_a0, chain_s     | inv_1, nand2_1, mux2i_1 and clkbuf_8 chains, through A0 and through S, into four inv_1 inputs |
| register              | dfxtp_1 CLK to Q through inv_1 and mux2i_1 to a second D                               |
| long_wire             | clkbuf_8 into 2 mm of met2 in 20 sections                                              |
| three_state           | ebufn_4 A to Z into about 3.2 fF outside Z                                             |

The wire figures come from the kit's technology LEF, and `scaling-audit paths --write-spef` regenerates the SPEF. `scaling-audit liberty` writes `NAME.states.json` beside each Liberty with the side state of every table entry. Each path deck sets a stage's side inputs to the state of the entry nearest to the slew and load that OpenSTA reports. Where two arcs share a pin pair, as mux2i_1's S to Y in both senses, each is written with its side states as `when` and `sdf_cond`. The SDF then holds two COND lines, and OpenSTA's read-back keeps the arcs apart.

## 11 Temperature finding

The temperature finding sweeps the temperatures inside each deck, and no deck holds more than 1,000 transients. A first pass runs every side state at -40 and 125 C at the lowest and highest supply of each process. Each evaluation point then runs the state with the largest mean delay over both edges there, which the report names. A slope is the least-squares fit over -40 to 125 C, in ps/C and in %/C of the mean delay.

Where the kit ships two temperatures at one supply (ss 1.40 and 1.60 V, tt 1.80 V, ff 1.65 and 1.95 V), both shipped tables are read at the point with OpenSTA's rule. The kit slope is set beside the direct slope over the same two temperatures. A point inverts where its delay at 125 C lies below that at -40 C by more than 2 ps and 1%. Every temperature outside -40 to 125 C is printed with the flag `extrapolated` and left out of every slope.

Rise and fall delays are judged apart, because on one arc they often move with heat in opposite directions. The worst temperature of an arc, delay kind and supply is the fitted temperature at which most of its points reach their largest delay, given with the count of those points, and temperatures that tie are all named. The sign change of the median slope is sought per kind, and its bisection decks run only the side states that give that kind. The kit ratio is the median kit slope over the median direct slope of the same points, and a direct median of zero gives a dash with the reason. A dash also stands for every figure of an arc and process that a hole leaves without data. Beside its summary the finding writes `temperature_points.json` with, per arc, kind, process and supply, the points' values at the fitted temperatures, their slopes and their kit and direct slopes, so that a later summary needs no ngspice run.

The two samples are set out below.

| sample | cells and points                                                                                      |
|--------|-------------------------------------------------------------------------------------------------------|
| CI     | inv_1, mux2i_1 and clkbuf_8 at ss 1.40 and 1.60 V and tt 1.80 V, three points per arc                  |
| full   | the other cells too on a 4 by 4 subset of points, with -55 and 150 C added and each sign change of the median slope narrowed by up to three bisection decks |

On the six audited cells the full sample ran at f1be74d in 20,492 core-s, about twice its allowance, with five holes (Temperature slope and inversion, section 1).

## 12 Three-state outputs in the findings

The supply and temperature findings run ebufn_4 from A with TE_B low and from its enable arc. The disable arc is listed apart, because the kit does not state its definition of that delay. Each state of the enable arc gives its own output edge, so every state runs and no first pass picks one. Neither the temperature nor the supply CI sample holds ebufn_4, because it would add about 94 core-s to the temperature stage and 137 core-s to the supply stage.

A direct run compared with a shipped entry at load index L places L less the kit's Z capacitance at the run's temperature and supply. The kit's index counts Z, and the extracted netlist already holds the cell's own Z, so this is the load that the written library's decks place. The kit's Z is read from every shipped Liberty file of the process and runs from 4.661 fF at ss_n40C_1v28 to 5.313 fF at ff_n40C_1v95. Between shipped corners it is linear in supply between the shipped corners of the process at each shipped temperature, then linear in temperature between the shipped temperatures. Outside the shipped range it is held at the end value. Every temperature and supply of a deck therefore has its own load capacitors.

## 13 Near-zero finding

The near-zero finding reads every cell_rise and cell_fall entry, three-state enable entries included, of the six audited cells and of inv_1, nand2_1 and dfxtp_1 in the sixteen shipped corners, and lists every entry below 2 ps. Each listed entry is run at its own corner, slew and load over every side state of its arc, and the slowest state is taken as in the written tables. An entry is confirmed where the direct run lies within 2 ps of it and refuted otherwise. A missed entry is a grid point that the direct run puts below 2 ps while the shipped table does not.

Each listed entry is run once more with the older `libs.tech/ngspice` model library, for attribution only. Its sensitivity is the delay change when the input's switching point moves by 10 mV. On the deck's straight ramp that is the 0 to 100% ramp time times 10 mV over the supply (5.56 ps for a 0.65 ns table slew at 1.95 V).

Three-state disable entries are listed apart as not comparable, because the kit does not state its definition of that delay. An entry of ebufn_4's three-state output runs with the deck load equal to its index load less the kit's own Z capacitance at the entry's corner (section 12). ebufn_4's A to Z and enable arcs are searched like the others. An index load at or below the kit's Z at the corner has no external load, so each row's walk starts at the first load above it, and the report names the skipped loads.

Every listed and missed entry is marked against the legal range of its arc at its corner. It lies outside where its slew is above the max_transition of the related input pin, or above the library's default_max_transition where that pin has none, or where its load is above the max_capacitance of the output pin, each read from the corner's shipped Liberty. An entry exactly at a limit is inside. A limit that cannot be read stops the finding before any deck runs, with the corner, arc and pin named. The pad of an arc is the largest |direct - shipped| over its refuted entries inside the range, given in ps with the entry that sets it, because no legal path reads an entry outside the range.

Missed entries are searched along each slew row from its smallest load while some side state is below 2 ps, and one load past the first where none is. The row ends there if every delay rises, and is otherwise walked to its last load and named. An arc whose grid past its first two loads costs less than two model loads runs whole in one deck. The samples are set out below.

| sample | listed entries run                                         | searched for missed entries                                    |
|--------|------------------------------------------------------------|----------------------------------------------------------------|
| CI     | inv_1 and nand2_1 at ff_n40C_1v95, the two a2111oi_2 D1 entries at tt_025C_1v80 | the whole grids of inv_1 and nand2_1 at ff_n40C_1v95 |
| listed | every listed entry                                         | inv_1, nand2_1, mux2i_1 and clkbuf_8 at the ff and tt corners   |
| full   | every listed entry                                         | every arc but the three-state disable arc, in every corner      |

The full sample ran at bb68873 in 14,743 core-s against 11,261 core-s estimated and its allowance of 10,000 core-s. It confirmed none of the 191 entries run and found four missed entries, all inv_1 A to Y cell_fall at the smallest load (Negative and near-zero entries, section 8).

## 14 Slew-tail finding

The slew-tail finding runs at tt_025C_1v80. Each arc drives a met2 line at minimum width, built as ten pi sections from the kit's technology LEF. The line figures are listed below.

| length (um) | resistance (ohm) | capacitance (fF) |
|------------:|-----------------:|-----------------:|
|         500 |              446 |             38.9 |
|        1000 |              893 |             77.9 |
|        2000 |             1786 |            155.8 |

These follow from 0.893 ohm and 0.0779 fF per um. The line ends at inv_1, and a second branch of the same deck ends at clkbuf_8, each receiver loaded with 5 fF. Every side state runs, and each point keeps the state whose far end crosses the delay threshold last. The hidden tail is the time from the upper slew threshold to 98% of the swing, less the same time on a straight ramp of the measured slew. A second deck drives each receiver with that ramp in place of the wire, and the delay difference is the receiver's delay on the real waveform less its delay on the ramp. The difference is given in % of the ramp's delay where that delay is at least 40 ps in magnitude, and in ps elsewhere. A far-end slew above the max_transition of the receiver's input pin (1.5 ns on A of both receivers at tt_025C_1v80) is flagged, because no legal path drives the receiver with it.

ebufn_4 drives the wire from A with TE_B low, and from its enable arc. The enable arc starts with Z released and the wire held at the opposite level through 1 kohm until the enable ramp begins. The disable arc is not run, because it releases Z. The windows of ebufn_4 are sized from the shipped tables at the wire and receiver capacitance plus Z's shipped pin capacitance, which the kit's index counts. The deck adds nothing for Z, because the extracted netlist holds it. sdfxtp_1 CLK to Q runs on the flip-flop bench of the characterisation.

The samples are set out below.

| sample | driving arcs                                               | input slews (ns)   |
|--------|------------------------------------------------------------|--------------------|
| CI     | one arc of each combinational cell, and ebufn_4 A to Z      | 0.05 and 0.5       |
| full   | all 22 driving arcs                                        | 0.05, 0.2 and 0.8  |

The reference article's figures are recomputed with a 0.1 ns input slew into a 10 fF capacitor on one arc of each combinational cell in both samples. The full sample adds ebufn_4 A to Z with TE_B low and sdfxtp_1 CLK to Q, whose input slew is the clock's. ebufn_4's capacitor is the 10 fF alone, because the extracted netlist holds Z's own capacitance, and Z's shipped capacitance enters only the table lookup that sizes the windows. The threshold pair is read on one far-end waveform of clkbuf_8 and, in the full sample, of each of the two added arcs. The figures are printed beside the article's values and gate nothing.

## 15 Cost levers

A cost lever stays in the product only if it saves at least 10% where it is used and moves no written entry by more than the movement limit. The levers that stay are listed below with the run that measured each.

| lever                                   | where it is used                                                                 | measured gain where it is used                                                                 | run (report, section, commits)                                       |
|-----------------------------------------|----------------------------------------------------------------------------------|------------------------------------------------------------------------------------------------|----------------------------------------------------------------------|
| edge windows per output edge and sweep  | every gate and flip-flop transient, and every sweep of a direct deck              | a2111oi_2 B1 to Y temperature deck at ss from 263 to 105 core-s, and the a2111oi_2 first pass from 6.60 M to 2.91 M maximum steps | Windows and steps of each edge and sweep, section 2, ed36433 against f3f7d20 |
| flip-flop fine-step zone                | flip-flop points whose h is at most 10 ps and whose zone passes the keep rule      | dfxtp_1 from 1,824 to 909 core-ms per edge at tt_025C_1v80 and from 1,562 to 1,096 at ss_085C_1v52 | Step control of the edge benches, section 4, 763139c against 258e1df |
| gate fine-step zone                     | slower-edge gate transients that pass the keep rule, such as a2111oi_2 at ss      | a2111oi_2 B1 to Y temperature deck at ss from 101 to 70 core-s, and the a2111oi_2 first pass from 7.71 M to 4.29 M maximum steps | Fine-step zone of the gate benches, section 4, bb68873 against 48c72fd |
| state pruning                           | check points and added index points of arcs with a state that is never slowest   | a2111oi_2 B1, C1 and D1 to Y at tt_025C_1v80 from 9,192 to 3,652 transients, and the five arcs that pruning could touch from 5,568 to about 2,400 core-s once scaled to the load of the first run | Refinement on the slowest side states, section 2, 817d72c against bea6859 |
| constraint probe zones                  | every setup and hold probe                                                        | probe deck from 112.6 to 68.8 processor s at tt_025C_1v80 and from 82.4 to 68.5 at ss_085C_1v52 | Cost of the setup and hold search, section 2, 0b7184f and a667dea |
| parabola on the pushout curve           | every setup and hold search                                                       | mean probes per search from 13.12 to 10.06 at tt_025C_1v80 and from 15.17 to 12.00 at ss_085C_1v52 | Cost of the setup and hold search, section 4, ed36433 against 0b7184f |

The CI gates have rise and fall edges of similar length, so per-edge windows shorten their windows by 8% only, and the machine's load hid any saving. State pruning saves nothing on arcs that keep every state, such as mux2i_1 A0 and A1 to Y and every arc of fa_1, and costs them one deck set more. The probe deck times of the constraint zones carry about 15% of machine load, so their gain at ss_085C_1v52 lies near the spread of the measurement.

A lever that no CI transient takes is exercised only by its unit tests. The tests of each lever are listed below.

| lever                                   | unit tests                                                                                                                       |
|-----------------------------------------|----------------------------------------------------------------------------------------------------------------------------------|
| edge windows per output edge and sweep  | `tests/test_edge_windows.py`, among them `test_sweep_sizing_takes_windows_from_below_and_steps_from_above` and `test_per_edge_windows_do_not_move_the_tables` |
| flip-flop fine-step zone                | `tests/test_step_zone.py`, among them `test_no_step_inside_the_zone_is_longer_than_the_fine_step`, `test_edge_outside_the_zone_runs_again_with_the_uniform_step` and `test_tables_stay_within_a_tenth_of_a_picosecond_of_the_uniform_step` |
| gate fine-step zone                     | `tests/test_gate_zone.py`, among them `test_zone_kept_only_below_the_gain_limit`, `test_no_step_inside_the_zone_is_longer_than_the_fine_step` and `test_tables_stay_within_the_bound_of_the_uniform_step` |
| state pruning                           | `tests/test_state_pruning.py`, among them `test_kit_grid_runs_every_state_and_refinement_the_slowest`, `test_unseen_gate_runs_every_state` and `test_pruned_run_keeps_the_tables_of_the_run_before` |
| constraint probe zones                  | `tests/test_constraints.py`, among them `test_zone_of_a_nominal_run_and_of_a_slow_data_ramp`, `test_toggle_zone_covers_the_clock_fall`, `test_nominal_edge_must_leave_room_in_the_zone` and `test_clock_crossing_must_lie_inside_the_zone` |
| parabola on the pushout curve           | `tests/test_constraints.py`, among them `test_parabola_crossing_by_hand`, `test_search_on_a_bent_curve_closes_in_few_probes` and `test_thirds_after_two_rounds_that_did_not_halve` |

No CI transient takes a gate zone (section 6), and CI does not search constraints (section 8), so `tests/test_gate_zone.py` and `tests/test_constraints.py` are the only checks of those levers in CI. dfxtp_1 takes the flip-flop zone at both CI corners.

The neighbour grid seeds left the product after commit b239669, because their measured gain was about 5% of processor time at the one pair of corners measured (tt_025C_1v80 seeding tt_100C_1v80), below the 10% that a lever must show where it is used.
