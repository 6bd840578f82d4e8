<!-- ---------------------------------------------------------------------------
  gate_zone.md    fine-step zone of the gate benches and its cost
---------------------------------------------------------------------------- -->

# Fine-step zone of the gate benches

## 1 Design

A gate point runs an input rise and an input fall, each transient on the window of its own output edge. Up to commit bb68873 both ran on the step of the point's faster output edge over their whole length, because a step taken from each edge's own slew moved cell_rise of nand2_1 and mux2i_1 at tt_025C_1v80 by up to 1.11 ps (Windows and steps of each edge and sweep, section 1). A slow edge therefore ran its whole window on the fast edge's step.

A transient whose own output edge is slower than the point's faster edge now runs on its own edge's step (`time_step` of its own shipped slew) and holds the fine step, that of the faster edge, in a zone over the input ramp and the internal stages. The zone is held as in the flip-flop bench, by an idle pulse source whose breakpoints lie 1.8 fine steps apart (Step control of the edge benches, section 1). The rules are set out in the following table.

| rule                  | setting                                                                                          |
|-----------------------|--------------------------------------------------------------------------------------------------|
| zone start            | 20% of the input ramp                                                                            |
| zone end              | end of the input ramp plus the faster edge's expected delay, 2 of its expected slews, a quarter of its delay and 10 fine steps |
| zone kept             | where the zone at 2.5 points per fine step plus the rest of the transient at its own step stays below 0.7 of the uniform run's maximum steps |
| fine step throughout  | the faster edge's transient, the point whose charge gives the pin capacitance, three-state benches and every rerun |
| guard                 | an output crossing of a delay or slew level before the zone start plus 2 spacings runs the point again with the fine step throughout |

The expected delays and slews come from the shipped tables that size the windows. In a deck swept over temperature and supply, each sweep's own step is taken from the same shipped corners as its fine step. A crossing after the zone needs no guard, because the step there is the one that resolves the transient's own edge. The zone source is present in every gate deck, so a transient without a zone differs from commit bb68873 only by round-off.

The zone rests on the internal stages switching while the input ramps or soon after, no later than the faster output edge would, whichever edge the output makes. At mux2i_1 S to Y (0.01 ns, 0.0096 pF), with a zone on every transient that can take one, cell_rise lies 0.063 ps below a run with a 0.05 ps step for the negative unate arc and 0.007 ps below it for the positive unate arc, against 0.189 and 0.104 ps for the fine step throughout. Every other value of the point lies within 0.02 ps of the run on the fine step throughout.

## 2 Where the zone pays

The zone costs more points per unit time than the fine step, so it pays only where the own step is several fine steps and the window is long against the input ramp. The table below gives the accepted time points of zoned transients against the same transients on the fine step throughout, grouped by the share of the uniform run's maximum steps that the keep rule estimates. A zone was placed on every transient that can take one (`points.py` with a gain limit of 1e9).

| arc                          | corner       | estimated share | transients | points, fine step | points, zone | ratio |
|------------------------------|--------------|-----------------|-----------:|------------------:|-------------:|------:|
| a2111oi_2 B1 to Y, 7 by 7    | ss_085C_1v52 | below 0.5       |         36 |            35,100 |       18,153 |  0.52 |
| a2111oi_2 B1 to Y, 7 by 7    | ss_085C_1v52 | 0.5 to 0.7      |         24 |            24,588 |       19,839 |  0.81 |
| a2111oi_2 B1 to Y, 7 by 7    | ss_085C_1v52 | 0.7 to 1        |         27 |            26,325 |       31,647 |  1.20 |
| a2111oi_2 B1 to Y, 7 by 7    | ss_085C_1v52 | above 1         |         30 |            18,747 |       40,485 |  2.16 |
| mux2i_1 A0 to Y, 7 by 7      | tt_025C_1v80 | 0.7 to 1        |         10 |             3,804 |        5,368 |  1.41 |
| mux2i_1 A0 to Y, 7 by 7      | tt_025C_1v80 | above 1         |         70 |            29,752 |       67,330 |  2.26 |
| inv_1 A to Y, 7 by 7         | tt_025C_1v80 | above 1         |         40 |            15,256 |       39,537 |  2.59 |

The estimate runs low, by a factor of about 1.3 to 1.7 judged from the middle of each band, and the zones it puts below 0.7 are the ones that save points, so the limit is kept at 0.7. No transient of inv_1, nand2_1, clkbuf_8 or mux2i_1 is estimated below 0.96 at tt_025C_1v80 or below 1.25 at ss_085C_1v52, because their own step is at most 2.7 fine steps and the zone would cover at least 27% of the window. The CI cells therefore keep the fine step throughout. On a2111oi_2 at ss_085C_1v52 the rule keeps zones on 0 to 63 of the 98 to 294 transients of each arc's kit grid, at the four least slews and the six least loads, where the slow rise through the series pfets lasts many times the fast fall.

## 3 Accuracy

Each comparison below ran the same points once on the fine step throughout and once with the zones. The table gives, over every side state and edge, the change of a delay and of a slew that comes nearest the bound (the larger of 0.1 ps and 0.2%), with its multiple of the bound in parentheses.

| comparison                                                          | zoned transients | largest delay change | largest slew change | over the bound |
|---------------------------------------------------------------------|-----------------:|---------------------:|--------------------:|---------------:|
| `scaling-audit liberty tt_025C_1v80`, 6,030 written entries         |         0        | 0.0001 ps (0.00)     | 0.0001 ps (0.00)    |              0 |
| `scaling-audit liberty ss_085C_1v52`, 7,366 written entries         |         0        | 0.0001 ps (0.00)     | 0.0001 ps (0.00)    |              0 |
| a2111oi_2 B1 to Y temperature deck at ss (-40 and 125 C, 1.28 and 1.76 V) | 168 of 384 | 0.173 ps (0.24) | 0.248 ps (0.60) | 0 |
| a2111oi_2 A2, B1, C1 and D1 at ss_085C_1v52, 4 by 4 points          |   136 of 320     | 0.781 ps (0.26)      | 0.194 ps (0.43)     |              0 |
| inv_1, nand2_1, clkbuf_8 and mux2i_1 at tt_025C_1v80, 3 by 3 points, every possible zone | 50 of 180 | 0.066 ps (0.32) | 0.024 ps (0.21) | 0 |

The liberty rows wrote the same grids and the same input capacitances before and after, and the tt_025C_1v80 run of commit fe89333 gave the same figures as that of 48c72fd. The 3 by 3 points are the first, fourth and seventh kit slew and load, and the 4 by 4 points the first four kit slews and the first, fourth, fifth and sixth kit load.

## 4 Cost

Maximum steps are the stop time over the maximum step summed over the transients of each deck's first run, with a zone counted at the fine step and the rest of its transient at the own step. The table below gives them, with the measured core-s.

| run                                                                 | transients | max steps before | max steps after | core-s before | core-s after |
|---------------------------------------------------------------------|-----------:|-----------------:|----------------:|--------------:|-------------:|
| temperature full sample, a2111oi_2 first pass (10 decks)            |      9,920 |        7,711,550 |       4,292,071 |               |              |
| B1 to Y at ss (-40 and 125 C, 1.28 and 1.76 V), one deck a supply  |        384 |                  |                 |           101 |           70 |
| `scaling-audit liberty tt_025C_1v80`, CI cells                      |     13,654 |        7,042,881 |       7,042,881 |         1,313 |        1,224 |
| the same at commit fe89333                                          |     13,654 |        7,042,881 |       7,042,881 |         1,313 |        1,202 |
| `scaling-audit liberty ss_085C_1v52`, CI cells, side by side        |     16,868 |                  |                 |         1,620 |        1,705 |

With a zone on every transient that can take one the a2111oi_2 first pass would take 3,679,997 maximum steps, and with each edge's own step and no zone 3,040,617. The first-pass sample of the temperature finding has grown since the figures of Windows and steps of each edge and sweep, section 2, which counted 2,880 transients. The temperature deck ran both versions on two processes each, one after the other, with 69 and 45 s of wall time. The liberty core-s are the user and system time of the command and its children from `/usr/bin/time` (839, 698 and 681 s wall). No transient of the CI cells takes a zone, so the tt_025C_1v80 difference comes from the machine's load, which was not held equal (load average 8.4 as the first run started and 2.9 just after the second ended). The two ss_085C_1v52 runs ran side by side with one process each (1,627 and 1,712 s wall). Their difference of 5% lies within the spread of repeated runs of one deck under the same load, which for mux2i_1 A0 to Y at ss_085C_1v52 (196 transients) took 15.7 to 20.5 core-s before and 17.0 to 21.1 core-s after.

## 5 Runs

The scripts are in `reports/gate_zone/` and `reports/edge_windows/`, and each runs from the source tree in the current directory. They import the package as it stood at the commits in the table, before its modules were laid out anew after commit b239669, and do not run against a later tree. Commit 48c72fd made the zone, and commit fe89333 leaves out the zone vectors of transients without a zone, which brings such decks back near their former size (21,847 against 20,193 bytes for the deck of section 4) and changes no setting of any transient. The table lists the runs, made on this machine with at most two ngspice processes. FOLDER stands for a fresh build folder of each run.

| run                                   | command                                                                                   | commit  |
|---------------------------------------|-------------------------------------------------------------------------------------------|---------|
| liberty before                        | `step_count.py liberty tt_025C_1v80 --build FOLDER --jobs 2`                    | bb68873 |
| liberty after                         | `step_count.py liberty tt_025C_1v80 --build FOLDER --jobs 2`                     | 48c72fd |
| liberty before and after, ss          | `scaling-audit liberty ss_085C_1v52 --build BUILD --jobs 1`, side by side                 | bb68873, 48c72fd |
| table moves                           | `compare_tables.py BEFORE AFTER`                                                          | 48c72fd |
| step counts                           | `step_count.py temperature a2111oi_2`                                                     | bb68873, 48c72fd |
| a2111oi_2 deck                        | `temperature_deck.py BUILD OUT`                                                           | bb68873, 48c72fd |
| gate arcs with and without zones      | `zone_compare.py ss_085C_1v52 a2111oi_2 --pins A2,B1,C1,D1 --slews 0,1,2,3 --loads 0,3,4,5 --modes uniform,zone` and `zone_compare.py tt_025C_1v80 inv_1 nand2_1 clkbuf_8 mux2i_1 --modes uniform,forced` | 48c72fd |
| accepted points                       | `points.py ss_085C_1v52 a2111oi_2 B1 0,...,6 0,...,6 1e9`, and the same for mux2i_1 A0 and inv_1 A at tt_025C_1v80 | 48c72fd |
| mux2i_1 reference point               | `reference_point.py mux2i_1 S 0.01 0.00958505`                                            | 48c72fd |
| one deck's spread                     | `deck_cost.py ss_085C_1v52 mux2i_1 A0 OUT`, four runs before and four after, two at a time| bb68873, 48c72fd, fe89333 |
| liberty after, final                  | `step_count.py liberty tt_025C_1v80 --build FOLDER --jobs 2`                    | fe89333 |
