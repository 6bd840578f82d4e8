<!-- ----------------------------------------------------------------------------
  flip_flop_start.md    start state of the flip-flop benches
---------------------------------------------------------------------------- -->

# Flip-flop start state

## 1 Design

A flip-flop bench must start its measured clock edge from the state that a clocked flip-flop is in. Four benches were run on dfxtp_1 and sdfxtp_1 (every side state of the CLK to Q arc) at tt_025C_1v80 and ss_085C_1v52, at the first, middle and last clock slew and load of the shipped CLK to Q table that sizes each bench (tt_025C_1v80 its own, ss_085C_1v52 that of ss_100C_1v60). The table below lists them.

| bench | start | transient | commit |
|---|---|---|---|
| first edge, 5 ns | DC solution as ngspice finds it, clock low | a first clock edge stores the level opposite to the captured one, the data toggles at the clock's fall, the clock stays low for the larger of 5 ns and the point's window, then the measured edge | cd8fc29 |
| first edge, 50 ns (reference) | as above | as above with a low time of at least 50 ns | cd8fc29 with CLOCK_SETTLE set to 50e-9 s |
| DC start | DC solution with the clock low, the data at the captured level and the slave's storage nodes set to the opposite level | the measured clock ramp alone | 82ec432 on branch seq |
| first edge from the stored level (adopted) | DC solution with the clock low, the data at the opposite level and the storage nodes set to it | as first edge, 5 ns | 94083ac |

Every run was made with `reports/flip_flop_start/reference.py run`, which characterises the 3 by 3 grid through the product's own `characterise_arc` without the cache. `reference.py table` prints the tables below from its records, and `reference.py fixture` wrote the 50 ns records to `tests/cases/sequential_reference.json`, which `tests/test_sequential.py` checks the product against.

## 2 CLK to Q against the reference

The limit is the larger of 0.1 ps and 0.2% of the reference's CLK to Q. The first table gives the adopted bench, the second the DC start, the third the earlier bench with its 5 ns low time.

| cell | corner | edges | edges beyond the limit | largest CLK to Q difference (ps) | at (Q edge, slew, load) | limit there (ps) | largest slew difference (ps) |
|---|---|---:|---:|---:|---|---:|---:|
| dfxtp_1 | tt_025C_1v80 | 18 | 0 | 0.129 | Q rise, 0.01 ns, 0.162058 pF | 2.94 | 0.044 |
| dfxtp_1 | ss_085C_1v52 | 18 | 0 | 0.494 | Q fall, 0.01 ns, 0.346384 pF | 4.75 | 0.107 |
| sdfxtp_1 | tt_025C_1v80 | 72 | 0 | 0.114 | Q rise, 0.01 ns, 0.00902701 pF | 0.68 | 0.044 |
| sdfxtp_1 | ss_085C_1v52 | 72 | 0 | 0.379 | Q rise, 0.223607 ns, 0.0131458 pF | 1.55 | 0.106 |

| cell | corner | edges | edges beyond the limit | largest CLK to Q difference (ps) | at (Q edge, slew, load) | limit there (ps) | largest slew difference (ps) |
|---|---|---:|---:|---:|---|---:|---:|
| dfxtp_1 | tt_025C_1v80 | 18 | 0 | 0.570 | Q rise, 0.122474 ns, 0.0005 pF | 0.63 | 0.047 |
| dfxtp_1 | ss_085C_1v52 | 18 | 4 | 1.939 | Q rise, 0.223607 ns, 0.346384 pF | 9.46 | 0.104 |
| sdfxtp_1 | tt_025C_1v80 | 72 | 2 | 0.628 | Q rise, 0.122474 ns, 0.162974 pF | 3.03 | 0.048 |
| sdfxtp_1 | ss_085C_1v52 | 72 | 16 | 2.029 | Q rise, 0.223607 ns, 0.345622 pF | 9.44 | 0.104 |

| cell | corner | edges | edges beyond the limit | largest CLK to Q difference (ps) | at (Q edge, slew, load) | limit there (ps) | largest slew difference (ps) |
|---|---|---:|---:|---:|---|---:|---:|
| dfxtp_1 | tt_025C_1v80 | 18 | 0 | 0.346 | Q rise, 0.01 ns, 0.162058 pF | 2.94 | 0.027 |
| dfxtp_1 | ss_085C_1v52 | 18 | 0 | 0.321 | Q rise, 0.01 ns, 0.346384 pF | 9.27 | 0.060 |
| sdfxtp_1 | tt_025C_1v80 | 72 | 0 | 0.132 | Q rise, 0.01 ns, 0.00902701 pF | 0.68 | 0.026 |
| sdfxtp_1 | ss_085C_1v52 | 72 | 0 | 0.471 | Q rise, 0.01 ns, 0.0131458 pF | 1.36 | 0.065 |

The DC start misses the reference at 22 of 180 edges. Its Q rise comes about 2 ps early at ss_085C_1v52 wherever the clock slew is 0.22 ns or less, and its Q fall agrees. The adopted bench lies within the limit at every edge.

## 3 Why the DC solution is not the clocked state

With the clock low, the nodes between the series devices of the clocked inverters in both latches are cut off from both rails. Their DC voltages are set by leakage alone, and a clock cycle leaves them at other voltages, from which they drift back over tens of microseconds. A nodeset cannot hold them, because the DC solution fixes each of them. The table gives the nodes of dfxtp_1 at tt_025C_1v80 that differ between the DC solution of the DC-start constraint probes and the earlier probe's state 50 ns after its clock cycle, read from one-point decks of both benches (a_561_413# with D high drifted from 1.0842 V at 1 ns to 1.0850 V at 50 ns).

| probe | node | DC solution (V) | 50 ns after the clock cycle (V) |
|---|---|---:|---:|
| setup_fall | a_561_413# | 1.799 | 1.092 |
| setup_fall | a_1017_47# | 1.393 | 1.262 |
| hold_fall | a_561_413# | 1.799 | 2.088 |
| hold_fall | a_975_413# | 0.496 | 0.637 |
| setup_rise | a_592_47# | 0.012 | 0.780 |
| setup_rise | a_975_413# | 0.496 | 0.637 |
| hold_rise | a_592_47# | 0.012 | -0.201 |
| hold_rise | a_1017_47# | 1.393 | 1.262 |

One point shows how the state after a clock edge builds up: dfxtp_1 Q rise at ss_085C_1v52, clock slew 0.223607 ns, load 0.5 fF, in hand-written decks with a uniform 1.2246 ps step. From the DC solution with the clock low CLK to Q is 617.86 ps, as the DC-start bench gives. From the DC solution with the clock high, a clock fall and a low time of 0.3, 1 and 5 ns it is 613.41, 618.27 and 619.26 ps. The first-edge bench gives 619.90 ps with 5 ns and 619.78 ps with 50 ns. A full clock cycle before the measured edge is therefore kept.

## 4 Constraint probes from the DC solution

The setup and hold probes were also built to start from the DC solution, with the data at its level before the probed edge and the slave set to the stored level (branch constraint, 0930e48). The same search found dfxtp_1 D at tt_025C_1v80 with a load of 0.5 fF as follows, against the first-edge probes of cd8fc29 with a 50 ns low time.

| clock, data slew (ns) | kind | 50 ns reference (ns) | DC start (ns) | difference (ps) | kit (ns) |
|---|---|---:|---:|---:|---:|
| 0.01, 0.01 | setup_rise | 0.07331 | 0.07321 | -0.106 | 0.0508 |
| 0.01, 0.01 | setup_fall | 0.11377 | 0.10778 | -5.986 | 0.1033 |
| 0.01, 0.01 | hold_rise | -0.03158 | -0.03196 | -0.386 | -0.0285 |
| 0.01, 0.01 | hold_fall | -0.03389 | -0.03669 | -2.800 | -0.0468 |
| 0.01, 1.5 | setup_rise | 0.25467 | 0.25464 | -0.029 | 0.2435 |
| 0.01, 1.5 | setup_fall | 0.66667 | 0.65998 | -6.690 | 0.6207 |
| 0.01, 1.5 | hold_rise | -0.16475 | -0.16603 | -1.279 | -0.1858 |
| 0.01, 1.5 | hold_fall | -0.49785 | -0.50656 | -8.706 | -0.5178 |
| 1.5, 0.01 | setup_rise | -0.00605 | -0.00626 | -0.218 | -0.0454 |
| 1.5, 0.01 | setup_fall | -0.06248 | -0.06817 | -5.689 | -0.0967 |
| 1.5, 0.01 | hold_rise | 0.02491 | 0.02450 | -0.412 | 0.0579 |
| 1.5, 0.01 | hold_fall | 0.12893 | 0.12514 | -3.784 | 0.1409 |
| 1.5, 1.5 | setup_rise | 0.13545 | 0.13509 | -0.360 | 0.1106 |
| 1.5, 1.5 | setup_fall | 0.47535 | 0.46764 | -7.707 | 0.4036 |
| 1.5, 1.5 | hold_rise | -0.09918 | -0.09981 | -0.639 | -0.0896 |
| 1.5, 1.5 | hold_fall | -0.36455 | -0.37294 | -8.389 | -0.3349 |

Every falling-data constraint moved by 2.8 to 8.7 ps, 174 times the 0.05 ps search resolution at most, and the setup constraints became smaller, which is the optimistic direction. The DC start took 72.7 core-s of ngspice time a searched point against 113.7 for the reference, of which about 120 of its 291 core-s were model loads of its two decks a round. It was not adopted. The setup and hold probes keep their first clock edge and the low time whose settling stands on the pending list.

## 5 Cost

The table gives the ngspice processor time of each run over its edges. A bench of the DC start and of the adopted bench runs two decks, one a stored level, so each of its runs here holds two model loads of about 7.6 s where the earlier bench holds one, which is about 0.4 core-s an edge at 18 edges.

| cell | corner | first edge, 5 ns (core-ms per edge) | first edge, 50 ns | DC start | adopted |
|---|---|---:|---:|---:|---:|
| dfxtp_1 | tt_025C_1v80 | 1,341 | 3,473 | 1,410 | 1,659 |
| dfxtp_1 | ss_085C_1v52 | 1,632 | 2,386 | 1,551 | 2,061 |
| sdfxtp_1 | tt_025C_1v80 | 1,172 | 3,625 | 682 | 1,187 |
| sdfxtp_1 | ss_085C_1v52 | 1,645 | 3,172 | 949 | 1,810 |

The runs shared the machine with other work (load average 6 to 8 on 8 cores), so differences of 20% are within the spread. The adopted bench costs what the earlier one cost, and the saving that the DC start promised is not taken.

## 6 Setting the stored level

A nodeset on both storage nodes set the stored level in the DC solution of dfxtp_1 and sdfxtp_1 at ss_n40C_1v28 and ss_085C_1v52 (`tests/test_latch.py`). In a deck of many points, ngspice's direct solution failed for sdfxtp_1 at ff, -40 C, with SCE and D high, and its gmin stepping gave up the nodeset and landed on the other level at 1.56 and 1.95 V. The node at the low level is therefore held by `.ic` at 0 V, which holds through the whole operating point and gmin stepping, and the other node gets a `.nodeset` at the supply. Run again with that change, all sixteen points of the deck started at their level.

The same deck showed a second hazard. A fine-step zone's pulse source had a period of three spacings, printed to six digits apart from the spacing, which left the end of one period 2e-18 s from the start of the next. ngspice stepped a tenth of that gap after the first corner and stopped with 'timestep too small' at the zone's breakpoints. The pulse now holds three corners a spacing apart and a fourth spacing to the next period (`tests/test_sequential.py`, `test_temperature_holes_of_sdfxtp_1_at_ff_run`).
