<!-- ---------------------------------------------------------------------------
  constraint_cost.md    cost of the setup and hold search of dfxtp_1
---------------------------------------------------------------------------- -->

# Cost of the setup and hold search

## 1 Design

A searched constraint point is a set of probe transients, each a data edge at one offset from the measured clock edge, and the search brackets the offset at which CLK to Q has grown by 10% to 0.05 ps. Two changes of `scaling_audit/constraints.py` and the constraint bench lower its cost, and a third lets every kit point of ss_085C_1v52 run.

The probe transient holds the fine step h only in two zones and lets ngspice grow the step to 20 ps elsewhere. The zones are held by idle pulse sources whose breakpoints lie 1.8 h apart, as in the clock-to-output benches. The table below gives the zones.

| zone            | start                                                                                   | end                                                              |
|-----------------|-----------------------------------------------------------------------------------------|------------------------------------------------------------------|
| measured edge   | 30% of the measured clock ramp, or 10% of a data ramp before the data crossing if that is earlier | clock crossing plus twice the expected CLK to Q, 2 output slews and 10 h |
| clock fall      | start of the first clock fall, where hold probes and nominal runs toggle the data        | 300 ps after the clock is low                                    |

The zone start is moved earlier where fewer than 2.5 breakpoint spacings would lie before the clock crossing (clock slew 0.01 ns at ss_085C_1v52). A run fails if its clock crossing lies within 2 spacings of a zone end, and a search fails if its nominal CLK to Q grown by twice the share would reach past the zone less 2 spacings. A probe whose Q edge falls after the zone is then pushed out by more than 20%, so it fails the share whatever the coarse step does to its edge.

Once the search has bracketed the crossing, it fits a parabola in log pushout through the straddling pair and the nearest third probe, and probes either side of the parabola's crossing at half its distance from the straight line's crossing, at least 0.98 of half the resolution apart. The first round holds three probes instead of four, and the search falls back to thirds of the bracket only after two rounds in a row that did not halve it.

The clock stays low one data ramp longer before the measured edge. Without this, a 5 ns data ramp at ss_085C_1v52 (8.3 ns from 0 to 100%) left no offset at all between the clock's fall and the measured edge, so the kit points (0.01, 2.5) and (0.01, 5) ns and (2.5, 5) ns could not be searched there.

## 2 Accuracy of the zones

Each probe below was run at the value that ed36433 searched and 1 ps short of it (`probes.py`), and the constraint was read where CLK to Q crosses 110% of the nominal run between the two. The table gives the largest change of that constraint against the uniform step of 0b7184f, over the four kinds at the tt points (0.01, 0.01), (0.01, 1.5), (1.5, 0.01) and (1.5, 1.5) ns and the ss points (0.01, 0.01), (5, 0.01) and (5, 5) ns, with the processor time of the deck of 36 (tt) or 28 (ss) transients. The same uniform deck took 112.6 and 96.1 s in two runs with identical results, so these times carry about 15% of machine load.

| variant                                                        | corner       | largest change | where                    | processor s (uniform) |
|----------------------------------------------------------------|--------------|---------------:|--------------------------|----------------------:|
| zone from 20% of the clock ramp or the data ramp's start, fall zone 300 ps | tt_025C_1v80 |        0.16 ps | hold, D fall, (1.5, 1.5) | 84.7 (112.6)          |
| zone from 30% or 10% of a data ramp, fall zone 100 ps          | tt_025C_1v80 |        0.43 ps | hold, D fall, (1.5, 1.5) | 64.2 (112.6)          |
| zone from 30% or 10% of a data ramp, fall zone 300 ps (kept)   | tt_025C_1v80 |        0.16 ps | hold, D fall, (1.5, 1.5) | 68.8 (112.6)          |
| zone from 20% of the clock ramp or the data ramp's start, fall zone 300 ps | ss_085C_1v52 |        0.33 ps | hold, D fall, (5, 5)     | 68.8 (82.4)           |
| zone from 30% or 10% of a data ramp, fall zone 300 ps (kept)   | ss_085C_1v52 |        0.33 ps | hold, D fall, (5, 5)     | 68.5 (82.4)           |

Every other kind and point of the kept variant lies within 0.035 ps at tt_025C_1v80 and within 0.083 ps at ss_085C_1v52, except setup of a falling D at (0.01, 0.01) ns at ss_085C_1v52 (0.14 ps). The uniform bench of 0b7184f reproduces the values of ed36433 within 0.064 ps at tt_025C_1v80. At ss_085C_1v52 it moves hold of a rising and a falling D at (5, 5) ns by -0.14 and -0.27 ps, because its clock stays low 8.3 ns longer there (section 3). The changes concentrate on hold of a falling D, whose pushout curve is as gentle as a setup curve (0.9 ps of CLK to Q per ps of offset at (1.5, 1.5) ns), so that a CLK to Q change of 0.15 ps moves the constraint by as much. The uniform-step bench is itself not settled to that level, as section 3 shows.

## 3 Settling time

Doubling the clock's least low time from 5 to 10 ns on the uniform-step bench of 0b7184f moved the constraints of section 2 at tt_025C_1v80 by up to 0.23 ps (hold of a falling D at (0.01, 1.5) ns), by 0.17 ps at (1.5, 1.5) ns and by 0.05 ps for setup of a rising D at (0.01, 0.01) ns. A shorter settling time is therefore not usable, and the present 5 ns misses the search resolution by up to 4.6 times. The nominal CLK to Q moved by 0.05 ps, within the architecture's rule of 0.1 ps, but the probes 1 ps past the share moved by up to 2.9 ps. Longer low times were not run, and the cost of a longer low time with the zones, which run the settling on the coarse step, was not measured.

## 4 Probes per search

The searches of the first run of section 7 were replayed on monotone curves through their own probes, with the same first guess and span, once with the search of ed36433 and once with the present one. The table gives the mean over the searches.

| corner       | searches | probes, ed36433 | probes, present | rounds, ed36433 | rounds, present |
|--------------|---------:|----------------:|----------------:|----------------:|----------------:|
| tt_025C_1v80 |       16 |           13.12 |           10.06 |            5.56 |            4.56 |
| ss_085C_1v52 |       12 |           15.17 |           12.00 |            6.58 |            5.50 |

The searches that remain long are those at the largest slews, whose first span is 5% of the ramps (417 to 833 ps at ss_085C_1v52) and whose failing side holds only failed captures, so the parabola cannot be fitted until late.

## 5 Cost of the first round

The first refinement round of dfxtp_1 D (the kit's 3 by 3 grid, then its 16 check points, four tables) was run at both CI corners with two ngspice processes and no result cache (`first_round.py`). The machine ran other work at the same time (load average 4 to 11 on 8 cores), so the processor times lie above those of an idle machine. The table gives the cost.

| corner       | stage        | points | transients | decks | rounds | processor s | wall s |
|--------------|--------------|-------:|-----------:|------:|-------:|------------:|-------:|
| tt_025C_1v80 | kit grid     |      9 |        386 |    15 |      9 |         722 |    432 |
| tt_025C_1v80 | check points |     16 |        470 |    14 |      8 |       1,377 |    769 |
| ss_085C_1v52 | kit grid     |      9 |        420 |    16 |      9 |       1,059 |    678 |
| ss_085C_1v52 | check points |     16 |        587 |    18 |     10 |       1,339 |    744 |
| both         | first round  |     50 |      1,863 |    63 |     36 |       4,496 |  2,623 |

The same round at feed272 took 1,058 transients at tt_025C_1v80, about 3,500 processor s (Setup and hold of dfxtp_1: first runs and cost, sections 1 and 4), and at ed36433 it cannot run at ss_085C_1v52 (section 1). At the tt points of section 2, ed36433 spent 224 transients and 730 processor s on four points, 3.3 s a transient with its model loads, against 2.45 s in the round above.

The searched values at the kit points that both runs share differ from those of ed36433 as follows. At tt_025C_1v80 the largest change is 0.23 ps (hold of a falling D at (1.5, 1.5) ns, -363.53 then -363.76 ps), the next 0.09 ps, and every value at (0.01, 0.01) ns lies within 0.041 ps (setup of a rising D 73.235 then 73.274 ps). At ss_085C_1v52 the largest change is 0.57 ps (hold of a falling D at (5, 5) ns, -1080.71 then -1081.27 ps), then 0.22 ps (hold of a rising D at the same point) and 0.16 ps (setup of a falling D at (0.01, 0.01) ns, 269.69 then 269.85 ps), and the other values at (0.01, 0.01) ns lie within 0.064 ps. Each change beyond 0.05 ps lies within the resolution plus the changes of the same value in section 2, where the zone accounts for up to 0.16 ps at tt_025C_1v80 and 0.33 ps at ss_085C_1v52, and the longer low time for up to 0.27 ps at ss_085C_1v52 (5, 5) ns.

The check points miss the 3 by 3 tables as at ed36433 (79 of 80 checks at tt_025C_1v80, worst setup of a rising D at (0.255, 0.01) ns, 36.8 ps read against 16.3 ps searched). At ss_085C_1v52 they miss 77 of 80 checks, the worst hold of a rising D at (3.75, 1.255) ns, 55.1 ps read against -18.5 ps searched. A one-sided check, which would accept a table value above the searched one, still leaves 39 misses at tt_025C_1v80 (up to 17.1 ps) and 37 at ss_085C_1v52 (up to 75.5 ps), and the full bound (the larger of 5% and 2 ps) is missed 60 and 41 times.

## 6 Against the allowance

The first round at both CI corners took 4,496 processor s against the allowance of 1,000 core-s, 4.5 times it. The kit grid alone took 1,781 s, 1.8 times it, and the kit grid at tt_025C_1v80 alone, 722 s, is the only part that fits.

The misses of the first round would split the axes into 13 by 10 points at tt_025C_1v80 and 15 by 16 at ss_085C_1v52. The second round would then search about 463 and 890 new points (the new grid points and the check points of the new grid), at the 86 and 84 processor s a point of the check points above, so about 40,000 and 75,000 s, or 115 times the allowance, before any third round.

A decision is needed on what CI carries. Either the CI libraries carry the searched kit grids without refinement, with the misses of the first round listed, at an allowance of about 1,800 core-s (kit grid at both corners) or 4,500 core-s (with the check points), or they carry the kit grid at tt_025C_1v80 only (722 core-s) and ss_085C_1v52 joins the full run. Refinement to the quarter bound is out of reach of any CI allowance near the present one and belongs to the full run, at about 115,000 core-s for its second round at these two corners.

## 7 Runs

The scripts are in `reports/constraint_cost/` and run on the source tree named by `SOURCE_ROOT`. They import the package as it stood at the commits in the table, before its modules were laid out anew after commit b239669, and do not run against a later tree. The table lists the runs behind the figures.

| run                               | commit  | command                                                                                      |
|-----------------------------------|---------|----------------------------------------------------------------------------------------------|
| searches at chosen points          | ed36433 | `JOBS=2 points.py tt_025C_1v80 OUT 0.01,0.01 0.01,1.5 1.5,0.01 1.5,1.5`, `points.py ss_085C_1v52 OUT 0.01,0.01 5,0.01 5,5` |
| probes of section 2 and 3          | 0b7184f | `probes.py CORNER OUT VARIANT SPECS`, VARIANT `uniform`, `uniform+settle=10e-9`, `zoned`, `zoned+toggle=100e-12`, `zoned+start=0.2+lead=0.5`; SPECS from `specs.py` on the first run's output |
| kept zone at ss_085C_1v52          | a667dea | `probes.py ss_085C_1v52 OUT zoned SPECS`                                                     |
| replay of section 4                | ed36433, 0b7184f | `replay.py TREE OUT` on the first run's output, TREE at each commit                   |
| first round at tt_025C_1v80        | 0b7184f | `JOBS=2 first_round.py tt_025C_1v80 OUT`                                                      |
| first round at ss_085C_1v52        | a667dea | `JOBS=2 first_round.py ss_085C_1v52 OUT`                                                      |
