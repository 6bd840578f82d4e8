# ---------------------------------------------------------------------------
# test_state_pruning.py    refinement on the slowest side states
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

import scaling_audit.characterise as characterise
from scaling_audit import movement, unseen
from scaling_audit.arcs import Arc, SideState
from scaling_audit.benches.bench import ArcPlan, ArcResult, CharacteriseError
from scaling_audit.characterise import ArcTask, prunable, refine_arc, slowest_states, worst_tables
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.liberty.read import read_header
from scaling_audit.refine import KINDS, refine

REPOSITORY = Path(__file__).resolve().parent.parent
HEADER = read_header(REPOSITORY / "tests" / "cases" / "header_40pct.lib")
SAMPLE = REPOSITORY / "liberty" / "ss_085C_1v52.lib"
NETLISTS = REPOSITORY / "netlists" / "extracted"

SLEWS = np.array([0.01, 0.1, 0.4, 1.0])
LOADS = np.array([0.001, 0.01, 0.1])


# ---------------------------------------------------------------------------
# Fake arc runs
# ---------------------------------------------------------------------------

def leader(slew, load):
    # Bent in slew, so refinement adds points
    return 0.02 + 0.3 * slew ** 1.5 + 3.0 * load


def late_at_high_load(slew, load):
    return leader(slew, load) - 0.004 + 0.1 * load


def never_slowest(slew, load):
    return 0.8 * leader(slew, load)


def task_of(functions, tmp_path) -> ArcTask:
    states = tuple(SideState({"S": number}, "negative") for number in range(len(functions)))
    arc = Arc("cell", "A", "Y", "negative_unate", "combinational", states)
    plan = ArcPlan("cell", arc, SLEWS, LOADS, {})
    return ArcTask(plan, parse_corner("tt_025C_1v80"), HEADER, tmp_path / "cell.spice", tmp_path / "models",
                   tmp_path / "runs", None, "fake")


def faking(monkeypatch, functions):
    """characterise_arc replaced by functions of (slew, load) in ns, one a side state; the slew is twice the delay."""
    calls = []

    def run(task):
        plan = task.plan
        states = task.run_states()
        points = [(float(plan.slews[i]), float(plan.loads[j])) for i, j in np.argwhere(task.wanted)]
        calls.append((points, states))
        shape = (len(functions), 2, len(plan.slews), len(plan.loads))
        delay = np.full(shape, np.nan)
        for s in states:
            for i, j in np.argwhere(task.wanted):
                delay[s, :, i, j] = functions[s](plan.slews[i], plan.loads[j]) * HEADER.time_unit
        result = ArcResult(plan, delay, 2.0 * delay, np.where(np.isfinite(delay), 1e-15, np.nan))
        result.simulated = len(points)
        return result

    monkeypatch.setattr(characterise, "characterise_arc", run)
    return calls


def every_state(functions):
    """Measure callback of refine that takes the largest over every state, as before pruning."""
    def measure(points):
        found = {}
        for point in points:
            worst = max(function(*point) for function in functions)
            found[point] = {kind: worst * (1.0 if kind.startswith("cell_") else 2.0) for kind in KINDS}
        return found
    return measure


KIT_GRID = {(float(s), float(l)) for s in SLEWS for l in LOADS}


# ---------------------------------------------------------------------------
# Refinement
# ---------------------------------------------------------------------------

def test_kit_grid_runs_every_state_and_refinement_the_slowest(monkeypatch, tmp_path):
    functions = [leader, late_at_high_load, never_slowest]
    calls = faking(monkeypatch, functions)
    outcome = refine_arc(task_of(functions, tmp_path))

    assert outcome.states == (0, 1)
    assert set(calls[0][0]) == KIT_GRID and calls[0][1] == (0, 1, 2)
    assert len(calls) > 2
    for points, states in calls[1:]:
        assert states == (0, 1)
        assert not set(points) & KIT_GRID

    # Pruning a state that is slowest nowhere leaves every table as it was
    before = refine(SLEWS, LOADS, every_state(functions), HEADER.time_unit)
    assert outcome.refined.added_slews and np.array_equal(outcome.refined.slews, before.slews)
    assert np.array_equal(outcome.refined.loads, before.loads)
    for kind in KINDS:
        assert np.array_equal(outcome.refined.tables[kind], before.tables[kind])

    pruned = sum(len(points) for points, _ in calls[1:])
    assert outcome.edge_runs == 2 * (3 * len(KIT_GRID) + 2 * pruned)


def test_single_state_arc_runs_grid_and_checks_in_one_deck_set(monkeypatch, tmp_path):
    calls = faking(monkeypatch, [leader])
    outcome = refine_arc(task_of([leader], tmp_path))
    assert outcome.states is None
    assert set(calls[0][0]) > KIT_GRID and calls[0][1] == (0,)


def test_state_slowest_between_grid_points_is_missed(monkeypatch, tmp_path):
    # The hazard named at refine_arc: a state 5 ps slower inside the first
    # slew interval only, and level with the leader at its ends, is pruned, so
    # the refined entry there holds the leader's value. The unseen-point gate
    # runs every state and sees it
    def inside(slew, load):
        bump = max(0.0, (slew - 0.01) * (0.1 - slew)) / (0.045 ** 2) * 0.005
        return leader(slew, load) - 1e-6 + bump

    functions = [leader, inside]
    faking(monkeypatch, functions)
    outcome = refine_arc(task_of(functions, tmp_path))
    assert outcome.states == (0,)
    middle = (0.055, 0.01)
    assert outcome.known[middle]["cell_rise"] == pytest.approx(leader(*middle))
    assert inside(*middle) - leader(*middle) == pytest.approx(0.005, rel=1e-3)


def test_states_that_each_give_an_edge_alone_run_together(monkeypatch, tmp_path):
    # A three-state enable arc with Z driven high in one state and low in the
    # other: each state is the only one of its edge, so none can be pruned
    states = (SideState({"A": 1}, "positive"), SideState({"A": 0}, "negative"))
    arc = Arc("cell", "TE_B", "Z", "negative_unate", "three_state_enable", states)
    assert not prunable(arc)
    assert prunable(Arc("cell", "TE_B", "Z", "negative_unate", "three_state_enable", states + (states[0],)))
    assert not prunable(Arc("cell", "A", "Y", "negative_unate", "combinational", states[1:]))
    assert prunable(Arc("cell", "A", "Y", "negative_unate", "combinational", (states[1], states[1])))


def test_failed_kit_grid_point_leaves_the_arc_unrefined(monkeypatch, tmp_path):
    functions = [leader, late_at_high_load]
    faking(monkeypatch, functions)
    fake = characterise.characterise_arc

    def failing(task):
        result = fake(task)
        result.holes.append("cell A_Y state S=1: Timestep too small")
        return result

    monkeypatch.setattr(characterise, "characterise_arc", failing)
    outcome = refine_arc(task_of(functions, tmp_path))
    assert outcome.refined is None and outcome.holes == ["cell A_Y state S=1: Timestep too small"]


# ---------------------------------------------------------------------------
# Slowest states and worst tables
# ---------------------------------------------------------------------------

def entry(values, states):
    found = {kind: value for kind, value in zip(KINDS, values)}
    found.update({f"{kind}_state": state for kind, state in zip(KINDS, states)})
    return found


@pytest.mark.parametrize("first, second, kept", [(0, 1, (0, 1)), (1, 1, (1,)), (0, 0, (0,))])
def test_slowest_states_over_points_and_kinds(first, second, kept):
    values = {(0.1, 0.01): entry((1.0, 1.0, 1.0, 1.0), (first, first, first, first)),
              (0.2, 0.01): entry((1.0, 1.0, 1.0, 1.0), (first, first, second, first))}
    assert slowest_states(values) == kept


def test_slowest_state_of_a_kind_not_measured_is_ignored():
    values = {(0.1, 0.01): entry((1.0, np.nan, 1.0, np.nan), (0, 2, 0, 2))}
    assert slowest_states(values) == (0,)
    with pytest.raises(CharacteriseError):
        slowest_states({(0.1, 0.01): entry((np.nan,) * 4, (0, 0, 0, 0))})


def two_states(first: float, second: float) -> ArcResult:
    states = (SideState({"S": 0}, "negative"), SideState({"S": 1}, "negative"))
    arc = Arc("cell", "A", "Y", "negative_unate", "combinational", states)
    shape = (2, 2, 1, 1)
    delay = np.ones(shape) * 1e-11
    delay[0, 0, 0, 0], delay[1, 0, 0, 0] = first, second
    plan = ArcPlan("cell", arc, np.array([0.1]), np.array([0.01]), {})
    return ArcResult(plan, delay, np.ones(shape) * 2e-11, np.ones(shape))


@pytest.mark.parametrize("first, second, run, state", [(30e-12, np.nan, (0,), 0), (np.nan, 30e-12, (1,), 1),
                                                       (20e-12, 30e-12, (0, 1), 1), (30e-12, 20e-12, (0, 1), 0)])
def test_worst_tables_over_the_states_run(first, second, run, state):
    tables = worst_tables(two_states(first, second), HEADER, run=run)
    assert tables.tables["cell_fall"][0, 0] == pytest.approx(0.030)
    assert tables.states["cell_fall"][0, 0] == state


def test_hole_in_a_state_run_fails():
    with pytest.raises(CharacteriseError, match="holes"):
        worst_tables(two_states(np.nan, 30e-12), HEADER, run=(0, 1))


def test_state_outside_the_arc_is_refused(tmp_path):
    task = task_of([leader, leader], tmp_path)
    task.states = (0, 2)
    with pytest.raises(CharacteriseError, match="not among"):
        task.run_states()


# ---------------------------------------------------------------------------
# Unseen-point gate
# ---------------------------------------------------------------------------

class Stop(Exception):
    pass


@pytest.mark.ngspice
def test_unseen_gate_runs_every_state(monkeypatch, tmp_path):
    (tmp_path / "liberty").mkdir()
    shutil.copy(SAMPLE, tmp_path / "liberty" / SAMPLE.name)
    found = []

    def capture(tasks, function, workers=None, label=""):
        found.extend(tasks)
        raise Stop()

    monkeypatch.setattr(unseen, "run_all", capture)
    with pytest.raises(Stop):
        unseen.run_gate(open_kit(), "ss_085C_1v52", tmp_path, NETLISTS)
    several = [task for task in found if len(task.plan.arc.side_states) > 1]
    assert several
    for task in found:
        assert task.states is None
        assert task.run_states() == tuple(range(len(task.plan.arc.side_states)))


# ---------------------------------------------------------------------------
# Table movement
# ---------------------------------------------------------------------------

INV = "sky130_fd_sc_hd__inv_1"
MUX = "sky130_fd_sc_hd__mux2i_1"


def test_same_library_does_not_move():
    found = movement.table_movements(SAMPLE, SAMPLE, [INV, MUX])
    assert found and all(item.ratio == 0.0 for item in found)


def test_fixed_points_hold_the_index_and_midpoints():
    assert movement.fixed_points([0.1, 0.3, 1.0]).tolist() == pytest.approx([0.1, 0.2, 0.3, 0.65, 1.0])


# A 40.2 ps entry is held to 0.1 ps, and a 6.56 ns entry to 0.2% (13.1 ps)
@pytest.mark.parametrize("old, new, beyond", [
    ("0.04016541", "0.04026651", True), ("0.04016541", "0.04006431", True),
    ("0.04016541", "0.04026441", False), ("0.04016541", "0.04006641", False),
    ("6.555069", "6.568190", True), ("6.555069", "6.541948", True),
    ("6.555069", "6.568150", False), ("6.555069", "6.541988", False)])
def test_entry_just_past_the_movement_limit(edited_copy, old, new, beyond):
    found = movement.table_movements(SAMPLE, edited_copy(SAMPLE, old, new), [INV])
    worst = max(found, key=lambda item: item.ratio)
    assert (worst.ratio > 1.0) == beyond
    assert worst.kind == "cell_rise"
    assert abs(worst.change_ps) == pytest.approx(abs(float(new) - float(old)) * 1000, rel=1e-6)


def test_arc_missing_from_the_later_run_fails(edited_copy):
    path = edited_copy(SAMPLE, 'related_pin : "A";\n        timing_sense : "negative_unate";\n'
                               '        timing_type : "combinational";\n        cell_rise ("delay_template_1") {\n'
                               '          index_1 ("0.01, 0.0281727',
                       'related_pin : "B";\n        timing_sense : "negative_unate";\n'
                       '        timing_type : "combinational";\n        cell_rise ("delay_template_1") {\n'
                       '          index_1 ("0.01, 0.0281727')
    with pytest.raises(movement.MovementError, match="one run only"):
        movement.table_movements(SAMPLE, path, [INV])


def test_other_time_unit_fails(edited_copy):
    path = edited_copy(SAMPLE, 'time_unit : "1ns";', 'time_unit : "1ps";')
    with pytest.raises(movement.MovementError, match="time unit"):
        movement.table_movements(SAMPLE, path, [INV])


# ---------------------------------------------------------------------------
# Controlled runs before and after pruning
# ---------------------------------------------------------------------------

RUNS = REPOSITORY / "tests" / "cases" / "state_pruning"


# Written by the same command at commit 817d72c (every state) and with
# pruning, which ran a2111oi_2's B1, C1 and D1 to Y on one of their three states
# and kept both states of every fa_1 arc
@pytest.mark.parametrize("corner, cell, arcs", [("tt_025C_1v80", "a2111oi_2", 5), ("tt_025C_1v80", "fa_1", 9)])
def test_pruned_run_keeps_the_tables_of_the_run_before(corner, cell, arcs):
    found = movement.table_movements(RUNS / f"{corner}_{cell}_before.lib", RUNS / f"{corner}_{cell}_after.lib",
                                     [f"sky130_fd_sc_hd__{cell}"])
    assert len({item.arc for item in found}) == arcs
    assert max(item.ratio for item in found) <= 1.0
