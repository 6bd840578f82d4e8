.. ---------------------------------------------------------------------------
.. design_review.rst    faults found in the plan and their fixes
.. ---------------------------------------------------------------------------

=============
Design review
=============

1  First review
===============

The plan was reviewed before any design work. The reviewers had no part in
it and got only the specification and the architecture, with the
measurements that the architecture quotes. They worked concrete cases through
it at the worst corners, with real loads and parasitics, recomputed its
budgets, and reported only faults that they could show with a failing case.
The architecture was then fixed. Sections cited below are those of the
architecture.

Table 1 lists every fault (R1 to R11) and the one finding that was not taken
(N1), as the repository stands now. A part that is not built yet stands on
``signoff/pending`` under the key given in the last column.

.. list-table:: Table 1. Faults of the first review
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Shipped-corner tables kept the kit's 7 by 7 grid. a2111oi_2 D1 to Y
       fall at tt_025C_1v80 and 0.5 fF reads 47.8, 40.3 and -16.0 ps at input
       slews of 0.28, 0.65 and 1.5 ns. The table gives 12.2 ps at 1.08 ns
       where a direct run gives about 19 ps, a 7 ps miss at the between point
       that ``signoff`` checks.
     - High
     - Every written table is refined from the kit index, which stays a
       subset of the refined one (section 7). Fixed: an axis gains points
       wherever its interpolation misses a fresh run by more than a quarter
       of the bound, at the midpoints of every interval on the grid lines and
       on the middle lines (``refine.refine``). An interval that misses by a
       ratio r is cut into ceil(sqrt(r)) pieces at once. An arc that still
       misses after 16 added points on an axis is left out and listed.
     - ``tests/test_refine.py`` (a bend gains points in its interval only, a
       flat table gains none, just past and just inside the quarter bound),
       and ``signoff run`` between points at both CI corners.
   * - R2
     - Shipped load axes differ between corners, so an entry-by-entry
       comparison mixes grid and supply. The clkbuf_8 A to X load axis ends
       at 0.936 pF at ss_n40C_1v44 and at 1.453 pF at ss_n40C_1v60, which
       puts a 20% grid error into a supply error.
     - High
     - Findings are computed at named evaluation points, every table is read
       with the lookup rule of OpenSTA, and extrapolated points are kept out
       (sections 2 and 8). Fixed in the supply finding, which reads each
       shipped table at the lower corner's index points inside the upper
       corner's range and at the geometric midpoints between them.
     - ``tests/test_table.py`` for the lookup rule,
       ``tests/test_supply.py::test_flow_reads_both_tables_at_the_same_points_when_load_axes_differ``
       and the fault ``swapped_supply_corners`` in ``signoff/audit.toml``.
   * - R3
     - The CI budget counted 2,000 edge runs per corner against 4,214, and
       3 ns windows against 6.3 ns at ss. The operating point alone needed
       about 2,300 to 3,900 core-s.
     - High
     - Cost is counted as edge runs times window. CI signs off the two locked
       corners tt_025C_1v80 and ss_085C_1v52, and the other shipped corners
       go to the full run (section 11).
     - The CI run. ``.ci/run`` prints the wall time of every stage, and the
       times are recorded in ``reports/ci_stage_times.md``.
   * - R4
     - The ebufn_4 disable arc could not be measured. With a resistor to the
       opposite rail and a 50% threshold the delay grows by 0.16 ns per kohm
       into 0.225 pF, and a window sized from the kit's 48 ps never reaches
       it, so every entry is a hole.
     - High
     - The disable delay is taken from the current that the cell drives into
       the load, the window is sized from the resistor and capacitor, and one
       point is compared with a second simulation (section 5). Fixed with the
       sensor of S3 in ``scaling_audit/three_state.py``. ebufn_4 is written
       at both CI corners, its disable arcs with delay tables and scalar zero
       transitions.
     - ``tests/test_three_state.py::test_disable_against_the_direct_current_at_the_smallest_load``
       (a second simulation that reads the rail currents in 0 V sources),
       ``test_disable_does_not_grow_with_the_output_capacitance_share``, and
       the unseen-point gate on the disable tables at both CI corners.
       ``signoff`` does not simulate disable arcs.
   * - R5
     - sdfxtp_1 CLK to Q started from no defined state. With CLK low at the
       operating point the slave latch holds whatever the DC solution found,
       so the D level equal to it gives no Q edge and half of the tables are
       holes.
     - High
     - Each transient clocks in the opposite level first and measures only
       the second clock edge. A run whose Q does not change is a failed point
       (section 5). Fixed: a transient has three rising clock edges a period
       apart, the toggled data pin changes as the clock falls, and the second
       and third edges give Q rising and falling (``decks/sequential.sp``).
       Since F1 each measured edge has a transient of its own, in which the
       first clock edge stores the opposite level and the second is measured.
       dfxtp_1 is written at both CI corners. sdfxtp_1 uses the same bench
       with SCE held and D or SCD toggled, and is not in the CI sample.
     - ``tests/test_characterise.py::test_clock_to_q_without_a_q_edge_is_refused``,
       ``tests/test_characterise.py::test_clock_to_q_at_one_point``, and the
       dfxtp_1 CLK to Q tables that ``signoff run`` checks at both corners.
       sdfxtp_1 stands as ``unbuilt:cell-sdfxtp_1``.
   * - R6
     - Yosys cannot map a design with the six audited cells alone. ABC stops
       with "Cannot find inverter gate", and ``dfflibmap`` does not use
       sdfxtp_1.
     - High
     - inv_1, nand2_1 and dfxtp_1 join every written library, and the timed
       path is a structural design through the audited cells (sections 1
       and 9). Fixed for mapping: all three are written, and
       ``scaling-audit map`` maps ``synth/audit_logic.v``, whose outputs are
       registered, onto each written library (``dfflibmap`` and ``abc``) and
       proves the mapped netlist equal to the RTL by induction from all-zero
       registers.
     - ``tests/test_synth.py`` and the CI stages ``map-tt`` and ``map-ss``.
   * - R7
     - Near-zero entries were judged by sign and percentage. A kit entry of
       +0.35 ps against a direct -0.4 ps was refuted although the two are
       0.75 ps apart, and -207.6 ps against -120 ps was confirmed.
     - Medium
     - An entry below 2 ps is confirmed where the direct run lies within
       2 ps of it and refuted otherwise, because the specification judges
       near-zero delays on the 2 ps figure alone. Both values and their signs
       are reported, in ps. Fixed in the near-zero finding.
     - ``tests/test_near_zero.py::test_classify_just_inside_and_past_two_ps``
       (both signs, both directions of the difference, the two cases above)
       and the finding's CI sample.
   * - R8
     - The ebufn_4 load axis counts the capacitance of Z. The kit axis starts
       at 0.0057039 pF, which is 0.0005 pF plus the 0.0052039 pF of Z, so a
       deck loaded with the index value counts Z twice and its first entry is
       about 30 ps slow.
     - Medium
     - The load capacitor of the deck is the index value minus the written
       pin capacitance (section 5). Fixed for every ebufn_4 bench
       (``characterise.ArcPlan.deck_loads``). The written index keeps the
       kit's external loads, each point being the kit's index value less the
       kit's Z capacitance plus the written one, because the written Z
       (9.4 fF at tt_025C_1v80) is larger than the kit's first index point.
     - ``tests/test_three_state.py::test_deck_load_plus_z_capacitance_is_the_index``
       (three-state and A to Z decks), ``tests/test_unseen.py::test_three_state_gate_plans``,
       ``tests/test_three_state.py::test_deck_load_just_either_side_of_the_output_capacitance``.
   * - R9
     - Refinement to half the bound per axis left no room for measurement
       error. At a cell centre the two axis errors add, and a 0.5 ps crossing
       resolution can add up to 2 ps to a slew.
     - Medium
     - Refinement works to a quarter of the bound per axis, with checks along
       the middle lines too (section 7). At a point on a middle line the axis
       is judged alone: the two fresh neighbours along the axis are averaged
       and compared with the fresh run there, so the two axis errors, which
       add at a cell centre, are each held to a quarter. Crossings are
       resolved to 0.1 ps where the transition is under 40 ps (section 5).
       The time step comes from the shipped output slew S at the point: the
       smaller of S / 25, 20 ps and the step whose interpolation error on an
       exponential edge is 0.1 ps (S under 40 ps) or 0.5 ps
       (``characterise.time_step``).
     - ``tests/test_characterise.py::test_fast_edge_resolved_to_a_tenth_of_a_picosecond``
       (inv_1 at the least slew and load against a 0.02 ps step), the
       time-step comparison in ``reports/first_cells.md``, and the
       unseen-point gate in CI (``scaling-audit unseen``,
       ``tests/test_unseen.py``).
   * - R10
     - The timed path compared worst-state tables with one arbitrary side
       state. a2111oi_2 B1 with A1 = A2 = 0 has a pull-up about 14% stronger
       than in the recorded worst state.
     - Medium
     - The side inputs of each stage are set to the state recorded for the
       entries that OpenSTA used (section 9). Fixed. ``scaling-audit
       liberty`` writes the side state of every table entry beside each
       Liberty (``NAME.states.json``), and each path deck takes the state of
       the entry nearest to the slew and load that OpenSTA reports.
     - The timed-path gate ``scaling-audit paths`` in the CI stages
       ``paths-tt`` and ``paths-ss`` (every path within 10% of ngspice), and
       ``tests/test_paths.py``.
   * - R11
     - The slew formula had the wrong sign and an inverted derate. Upper
       minus lower crossing is negative on a falling edge, and with a derate
       of 0.5 the ramp would be off by a factor of 4.
     - Low
     - Fixed. The ramp lasts S x D / (U - L) (``characterise.Bench.ramps``),
       and the slew is the absolute time between the slew crossings divided
       by the derate (``measure.measure_edge``).
     - ``tests/test_measure.py::test_header_40pct`` (40% delay, 30/70% slew,
       derate 0.5), the fault ``fixed_half_threshold`` in
       ``signoff/audit.toml``, and
       ``tests/test_characterise.py::test_ramp_length``.
   * - N1
     - Not taken. The finding held that a temperature set inside a deck does
       not take effect without a ``reset``, and rested on an ambiguous
       wording in the quoted measurements. A run on fa_1 with ``option temp``
       and no ``reset`` gave thermometer currents of 1.0718, 1.0020 and
       0.9107 mA at -40, 25 and 125 C, as predicted, and delays that moved
       with temperature.
     - None
     - No fix, because ``option temp`` takes effect without a ``reset`` and a
       later ``reset`` undoes it. Decks set ``option temp`` with no
       ``reset``, the temperature of every plot is read back from the
       thermometer, and a plot more than 0.1 C off is refused.
     - ``tests/test_characterise.py::test_reset_after_option_temp_is_refused``


2  Second review
================

A second review worked four cases from the specification and the
architecture by reading alone. All four hold for the plan as written. S4 is
fixed and tested, and S2 is fixed with the unseen-point gate. S1 and S3
concern parts that are not built yet, so no simulation could show them, and
their rules are written into the pending rows of those parts. Table 2 lists
them in the same form as table 1, with the rule that a part not yet built
must follow.

.. list-table:: Table 2. Cases of the second review
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - The written Liberty gives dfxtp_1 and sdfxtp_1 CLK to Q only, with no
       setup or hold arcs, and the CI budget has no runs for them. A
       register-to-register path of 12 ns under a 10 ns clock then shows no
       violation in OpenSTA, because D is not a constrained endpoint, and
       hold violations vanish in the same way. The file still reads, maps
       and passes every delay check.
     - High
     - Setup and hold of D, SCD and SCE of both flip-flops are characterised
       as constraint arcs at every written corner, with their runs in the CI
       budget. The measurement and the groups are built and read back in
       OpenSTA, and the CI libraries are still without them, because one
       refinement round of dfxtp_1 costs several times the CI allowance.
     - ``tests/test_constraints.py::test_constraint_groups_read_back_and_open_in_opensta``
       and ``test_setup_brackets_direct_runs``. The CI libraries and the
       register path stand as ``unbuilt:constraints-setup-hold`` and
       ``unbuilt:timed-path-register``.
   * - S2
     - The unseen-point check proves the library at the cell centres that
       refinement already ran, possibly from the same cache entries. Where
       the delay has an inflection inside an interval, the bilinear error is
       0% at the centre and 6% at the quarter points. Refinement adds
       nothing and the check passes while the library misses 5% at points
       that no fit used.
     - High
     - Fixed. The unseen-point gate runs at 0.3 of every slew interval and
       0.7 of every load interval of the written grid, where no grid point
       and no refinement check lies, and runs without the cache
       (``unseen.SLEW_FRACTION``, ``unseen.LOAD_FRACTION``).
     - ``tests/test_unseen.py`` and the CI stages ``unseen-tt`` and
       ``unseen-ss``.
   * - S3
     - Z of ebufn_4 is high with 10 kohm to ground, 5 fF of the cell's own Z
       capacitance and 20 fF in total. When the driver turns off the
       resistor still draws V/R, and a quarter of it comes from the Z
       capacitance through the 0 V sensor. The reading starts at 25% and
       reaches 10% only after RC ln 2.5, about 183 ps late. Every total below
       ten times the Z capacitance is affected, and a comparison point at a
       large load does not show it.
     - High
     - The disable delay is taken from the channel current of the output
       transistors, or from the sensed current less the displacement current
       of Z, and the second-simulation comparison is made at the smallest
       load. Fixed with the channel current of the stack transistors on the
       driving rail (``three_state.drive_current``).
     - ``tests/test_three_state.py::test_disable_against_the_direct_current_at_the_smallest_load``,
       which also shows a sensor between Z and the load missing the bound
       at that load.
   * - S4
     - The cache key covered the deck, models, ngspice version, thresholds
       and derate, but not the code that turns a waveform into a measured
       point. After a fault in ``measure.py`` is corrected, every key still
       matches and the old delays return into the findings, the Liberty and
       the full-run report. CI starts from an empty cache and does not show
       it.
     - Medium
     - Fixed. The key includes the SHA-256 of ``rawfile.py``,
       ``measure.py``, ``cache.py``, ``characterise.py``, ``decks.py`` and
       the deck template (``characterise.CODE_FILES``,
       ``cache.deck_key``).
     - ``tests/test_cache.py::test_code_file_changes_key`` and
       ``tests/test_cache.py::test_default_code_files_are_in_key``


3  Review of the first results
==============================

After the first cells had landed, the plan was changed in four places and
reviewed again by one reviewer with no part in the changes. Table 3 lists its
faults. R13, R15 and R16 are built in part. Their
rules are written into the pending rows of those parts.

.. list-table:: Table 3. Faults of the review of the first results
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R12
     - An ebufn_4 row on the pending list would break the pending rule. The
       first written load point is 9.9 fF in total. The project's deck places
       0.5 fF beside Z's own 9.4 fF, ``signoff``'s deck places 9.9 fF beside
       it, and the two differ by 17% at six of seven load points.
     - High
     - A ``signoff`` arcs item may stand on the pending list only with a
       reason that starts with 'tool:', gives the deck load that ``signoff``
       used and the load that OpenSTA counts, and names the own checks that
       stand in. ``scaling-audit pending`` accepts exactly those rows
       (``library.accuracy_rows``). Such a run ends SIGNOFF OPEN.
     - ``tests/test_library.py::test_tool_row_of_an_arcs_item_is_accepted``
       and ``test_other_accuracy_rows_are_refused``. The stand-in checks are
       the unseen-point gate and the timed path ``three_state`` through
       ebufn_4 A to Z into 3.2 fF outside Z, both at both CI corners.
   * - R13
     - The full run could not fit its time. The temperature finding over 8
       temperatures, 11 supplies and 49 points needs about 89,000 core-s, and
       one deck for fa_1 at ss would hold about 106,000 transients.
     - High
     - Decks are split at 1,000 transients, each finding's full sample has a
       core-s allowance, and the temperature finding runs the slowest side
       state of each point on a 4 by 4 subset (section 11). Built for the
       direct runs of the findings (``characterise.deck_groups``) and for the
       temperature finding. The fix does not reach its allowance: the full
       temperature sample of the six audited cells ran at f1be74d in 20,492
       core-s against 10,000, because the arcs have one to four side states,
       so choosing one saves little. Decks of
       ``scaling-audit liberty`` and ``unseen`` are split at 1,000
       transients as well (``characterise.deck_parts``), and share the
       ``--jobs`` process limit. The flip-flop bench holds the fine step
       only around the measured edge, which halves dfxtp_1's cost per edge
       at tt_025C_1v80 and cuts it by 30% at ss_085C_1v52 with every written
       delay and slew within 0.27 of the bound (``reports/step_control.md``).
       A gate transient whose own edge is slower than the point's faster
       edge runs on its own edge's step and holds the fine step only in a
       zone over the input ramp, where that saves points, because a step per
       edge alone moved written entries by up to 1.11 ps (F6). This cuts the
       maximum steps of the a2111oi_2 temperature first pass from 7.71 M to
       4.29 M and the core-s of its B1 to Y deck at ss from 101 to 70, with
       every delay and slew within 0.60 of the bound
       (``reports/gate_zone.md``). No transient of the CI cells takes a
       zone. Seeding the later corners of each process with the written
       grid of its first corner saved 5% of the processor time at
       tt_100C_1v80 (``reports/cost_levers.md``), below the 10% a lever must
       show where it is used, so it left the product with its tests after
       commit b239669. A 5 ns low time alone in the flip-flop
       benches saved nothing, moved CLK to Q by 0.33 ps and was reverted.
     - ``tests/test_temperature.py::test_large_sweep_is_split_into_decks``,
       ``test_first_pass_picks_the_slower_state``,
       ``test_first_pass_runs_at_the_end_supplies_only``,
       ``tests/test_deck_split.py::test_sweep_over_the_limit_is_split_into_decks_that_give_the_same_points``,
       ``test_split_arc_gives_the_values_of_one_deck`` and
       ``test_interrupted_run_simulates_only_the_rest``,
       ``tests/test_step_zone.py::test_tables_stay_within_a_tenth_of_a_picosecond_of_the_uniform_step``,
       ``test_no_step_inside_the_zone_is_longer_than_the_fine_step`` and
       ``test_edge_outside_the_zone_runs_again_with_the_uniform_step``,
       ``tests/test_gate_zone.py::test_no_step_inside_the_zone_is_longer_than_the_fine_step``,
       ``test_edge_outside_the_zone_runs_again_with_the_uniform_step``,
       ``test_tables_stay_within_the_bound_of_the_uniform_step``. The rest of the full
       sample stands as ``unbuilt:finding-temperature`` and
       ``unbuilt:full-run``.
   * - R14
     - The CI budget table was out of date. Weighted by the measured costs per
       cell, the tt row was about 3,000 core-s rather than 620, and the
       constraints of dfxtp_1 alone would add about 2,200 core-s.
     - Medium
     - Section 11 gives the measured run and an allowance for each coming
       part, and every landing that adds a stage records its time.
     - ``reports/ci_stage_times.md``, renewed with the runs of each landing,
       which set ebufn_4, the settled start, the timed paths and the CI
       samples of the temperature, near-zero and slew-tail findings against
       their allowances. Its section 5 gives the run of c30d06e, 4,150 s on
       two shared cores, which misses the 3,600 s and stands as
       ``unbuilt:ci-two-core-budget``. The slew-tail sample with ebufn_4 A to
       Z took 228 core-s against 300, and the article's figures of ebufn_4
       and sdfxtp_1 run in the full sample only
       (``tests/test_slew_tail.py::test_new_figure_arcs_run_in_the_full_sample_only``).
   * - R15
     - A setup and hold bisection to 0.5 ps would be as coarse as the
       refinement threshold of dfxtp_1's constraints, which are all under
       40 ps, and could drive refinement to its cap.
     - Medium
     - A bracketed search on the pushout curve to 0.05 ps, and refinement
       of constraint tables only where a miss exceeds 0.2 ps, four times that
       resolution. Built (``scaling-audit liberty --constraints``) and not in
       CI: the kit's 3 by 3 constraint grid of dfxtp_1 at tt_025C_1v80 misses
       79 of its 80 checks, by up to 41 times the quarter bound, so
       refinement to the delay bound would cost about 25 times the first
       round (``reports/constraints.md``). Probes now step finely only in
       zones and close on a parabola of the pushout curve. At 4f39c94 the
       first round costs 4,496 core-s at both CI corners, and refinement is
       projected at about 115,000 (``reports/constraint_cost.md``, sections
       5 and 6).
     - ``tests/test_constraints.py::test_search_on_a_bent_curve_closes_in_few_probes``,
       ``test_search_of_a_point_on_made_up_curves``,
       ``test_nominal_edge_must_leave_room_in_the_zone``,
       ``test_clock_crossing_must_lie_inside_the_zone``,
       ``test_every_ss_kit_point_leaves_room_for_the_shipped_value``,
       ``test_setup_brackets_direct_runs``,
       ``test_search_stops_inside_resolution``,
       ``test_search_done_just_inside_and_outside_resolution``,
       ``test_refinement_floor_just_past_the_miss`` and
       ``test_refinement_floor_is_four_resolutions``. The CI libraries stand
       as ``unbuilt:constraints-setup-hold``.
   * - R16
     - The near-zero finding would measure the model library, and its CI
       sample would be empty at ss.
     - Medium
     - Each listed entry is also run with ``libs.tech/ngspice`` for
       attribution, with its sensitivity in ps per 10 mV of switching point,
       and the CI sample is taken at ff_n40C_1v95 plus a2111oi_2 D1 at tt.
       Fixed in the near-zero finding. Its listed sample ran at bc81d3f
       (``reports/near_zero.md``). The full sample, ebufn_4's A to Z and
       enable arcs included, ran at bb68873 in 14,743 core-s against its
       10,000 and stands as ``unbuilt:near-zero-full-allowance``.
     - ``tests/test_near_zero.py::test_sensitivity_against_hand_calculation``,
       ``test_negative_entry_by_hand_written_meas_deck``,
       ``test_walk_of_one_row``, ``test_failed_walk_deck_fails_the_search``,
       ``test_three_state_walk_starts_above_the_kit_z``,
       ``test_enable_search_compares_the_same_edge``,
       ``test_missing_or_garbled_kit_z_fails_the_search``,
       ``test_search_of_ebufn_4_on_the_real_deck``, the runs of
       ``reports/near_zero.md``, section 10 (3d09b72), and the CI stage
       ``near-zero``.
   * - R17
     - SDF with four decimal digits could fail a 0.1 ps check on rounding
       alone.
     - Low
     - SDF is written with six digits (``write_sdf -digits 6``) and read
       back in a fresh OpenSTA process. mux2i_1's two S to Y arcs carry their
       side states as ``when`` and ``sdf_cond``, because without a condition
       the read-back gave both arcs the last IOPATH and the S path came back
       up to 54 ps short at tt_025C_1v80.
     - The timed-path gate (SDF delay within 0.1 ps of OpenSTA on every
       path), ``tests/test_paths.py::test_sdf_read_back_matches_every_path``
       and ``tests/test_library.py::test_conditions_of_side_states``.


4  Faults found in the landed work
==================================

Table 4 lists faults that were shown in the landed work itself, with the
failing case as it was measured.

.. list-table:: Table 4. Faults found after landing
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - F1
     - The benches measured the second edge of a transient after a hold of a
       few output slews, while the internal nodes of series stacks were still
       moving. mux2i_1 at tt_025C_1v80 with S high and A0 low, A1 falling on
       a 15.8 ps ramp into 1.14 fF, gave a Y rise slew of 97.1 ps after a
       0.35 ns hold, 101.7 ps after 1.8 ns and 115.9 ps from the DC solution,
       and the written table gave 97.7 ps. DC-started runs at 60 random
       points per corner put 8 of 192 values at tt_025C_1v80 and 10 of 192
       at ss_085C_1v52 outside 5% or 2 ps of the written tables.
     - High
     - Every measured edge starts from the DC solution of its own starting
       level, one edge a transient (``decks/combinational.sp``,
       ``decks/sequential.sp``, ``decks/three_state.sp``). A flip-flop
       transient stores the opposite level, holds the clock low for at least
       5 ns and measures the next clock edge, because CLK to Q still moved
       by 0.3 to 0.56 ps when a shorter period was doubled. A point whose
       operating point fails is a failed point with its reason.
     - ``tests/test_settled_start.py``: the case above on mux2i_1, a nand2_1
       edge and an a2111oi_2 edge against a hand-written DC-started deck
       within 0.5% and independent of the hold within 0.1 ps; CLK to Q of
       dfxtp_1 within 0.1 ps when the period is doubled; a failed operating
       point. Both CI libraries were rebuilt and passed the unseen-point gate.
   * - F2
     - A long run named the commit that was checked out when it ended, not
       the code it ran. The full temperature sample of nand2_1, clkbuf_8 and
       mux2i_1 ran the code of 763139c for 48 minutes, while other branches
       were merged, and its summary named 864d74a.
     - Medium
     - ``library.source_revision`` keeps its first answer for the whole
       process, and the command line takes it before any run starts.
       ``reports/temperature.md`` names the code that ran.
     - ``tests/test_library.py::test_source_revision_is_taken_once_a_process``.
   * - F3
     - The near-zero finding measured Z's own capacitance at each ebufn_4
       enable entry's corner and took it off the index load. At
       ff_100C_1v95 it measured 10.23 fF, above all three index loads (5.75,
       6.72 and 9.57 fF), so none of the entries could run.
     - Medium
     - The kit's index counts the kit's own Z capacitance, so every direct
       run compared with a shipped entry places the index less the kit's Z
       at its temperature and supply, the load that the written library's
       decks place. The three entries now run and are refuted.
     - ``tests/test_near_zero.py::test_direct_deck_places_the_index_less_the_kit_z``,
       ``test_enable_entries_run_on_the_kit_z_with_both_model_libraries``,
       ``test_enable_entry_with_no_kit_z_fails`` and
       ``test_enable_entry_by_hand_written_meas_deck`` (-158.270 ps from the
       bench against -158.336 ps from a hand-written deck at ff_100C_1v95).
   * - F4
     - Refinement ran every side state at every check point, so a2111oi_2 at
       tt_025C_1v80 spent 9,192 transients on B1, C1 and D1 to Y, where one
       state is the slowest at every kit grid point.
     - Medium
     - Check points and added index points run on the states that are the
       slowest at some kit grid point, and the unseen-point gate keeps every
       state. The seven-cell libraries before and after are byte for byte
       the same.
     - ``tests/test_state_pruning.py`` and ``reports/state_pruning.md``
       (a2111oi_2 gated on every state, worst at 0.29 of the bound).
   * - F5
     - The temperature finding's first pass ran at the lowest and highest
       supply only, and its second pass ran the other temperatures, so the
       supplies between lost their runs at -40 and 125 C on every arc with
       more than one side state. The slope code passed over such points
       without a word, and the full run of a2111oi_2 at c30d06e gave its B1,
       C1 and D1 arcs slopes at the end supplies only.
     - High
     - The second pass runs the end temperatures on the supplies the first
       pass left out, and a point without a delay and without a named hole
       fails the finding.
     - ``tests/test_temperature.py::test_first_pass_runs_at_the_end_supplies_only``
       and ``test_supply_left_without_end_temperatures_fails``.
   * - F6
     - Both transients of a point ran on the larger window of their two
       edges, and a direct deck sized every sweep from its lowest supply, so
       the a2111oi_2 temperature sample spent about 4,100 maximum steps a
       transient, most of them in the long window of the slow rise at the
       fast fall's step.
     - Medium
     - Each transient ends on its own output edge's window, and each sweep
       of a direct deck is sized on its own corners. The step stays the
       faster edge's, because a step per edge moved written entries of
       nand2_1 and mux2i_1 by up to 1.11 ps, except outside a fine-step zone
       over the input ramp where that zone saves points (R13). The a2111oi_2 first pass fell
       from 6.60 M to 2.91 M maximum steps, and all 6,030 delay and slew
       entries of the CI cells at tt_025C_1v80 stayed equal.
     - ``tests/test_edge_windows.py`` and ``reports/edge_windows.md``,
       sections 2 and 3.


5  Review of the second results
===============================

The review of the second results reported the faults of Table 5 against the
flip-flop benches, power, the CI share of setup and hold and the full run.
Rows that are not listed are open, and their parts stand on the pending list.

.. list-table:: Table 5. Faults of the review of the second results
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R18
     - A nodeset on Q does not set a flip-flop's stored state. Q is driven
       by an inverter and feeds nothing back into the slave latch, so with
       D low at ss_n40C_1v28 a nodeset on Q alone left dfxtp_1's storage
       nodes at the latch's metastable point (0.56 and 0.54 V).
     - High
     - The flip-flop bench sets the slave's two storage nodes, traced back
       from Q through its output inverter in the extracted netlist: the low
       one by ``.ic`` at 0 V, which holds through gmin stepping, the other by
       ``.nodeset``, one deck a stored level. Q and both nodes must start
       within 1% of their rails, and Q must leave its rail at the measured
       edge, or the point fails with that reason. The first clock edge stays,
       because the DC solution leaves the clocked inverters' inner nodes at
       leakage values that no clock cycle gives, and CLK to Q from it missed
       the 50 ns reference by up to 2.0 ps. The master loop for clock-high
       leakage states belongs to the power work and is not built.
     - ``tests/test_latch.py::test_storage_nodes_of_flip_flops``,
       ``test_renamed_nets_give_renamed_nodes``,
       ``test_broken_latch_is_an_error``,
       ``test_nodeset_holds_each_stored_level`` (dfxtp_1 and sdfxtp_1 with
       SCE high and low at ss_n40C_1v28 and ss_085C_1v52),
       ``test_nodeset_on_q_alone_leaves_the_latch_metastable``,
       ``test_start_holds_the_low_node_and_guesses_the_high_one``;
       ``tests/test_sequential.py::test_q_and_storage_nodes_start_at_each_stored_level``,
       ``test_nodeset_of_the_captured_level_is_a_failed_point``,
       ``test_metastable_start_is_refused``,
       ``test_temperature_holes_of_sdfxtp_1_at_ff_run`` and
       ``test_clock_to_q_within_the_long_low_reference``.
