# ---------------------------------------------------------------------------
# test_edge_windows.py    windows and steps of each edge and sweep
# ---------------------------------------------------------------------------

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import scaling_audit.characterise as characterise
from scaling_audit import sweeps
from scaling_audit.benches import run
from scaling_audit.arcs import Arc, SideState
from scaling_audit.cache import Cache, ngspice_version
from scaling_audit.benches.bench import ArcPlan, Bench, CharacteriseError, edge_windows
from scaling_audit.benches.run import render_bench, run_with_rerun
from scaling_audit.benches.settings import (RERUN_FACTOR, START, TAIL, WINDOW_DELAY, WINDOW_MIN, WINDOW_SLEW,
                                            time_step)
from scaling_audit.characterise import ArcTask, characterise_arc
from scaling_audit.planning import plan_corner
from scaling_audit.shipped_tables import arc_expected, shipped_cell, step_corner, window_corner
from scaling_audit.sweeps import sweep_sizing
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.liberty.read import read_header
from scaling_audit.table import Table, lookup

REPOSITORY = Path(__file__).resolve().parent.parent
NETLISTS = REPOSITORY / "netlists" / "extracted"
HEADER_40PCT = REPOSITORY / "tests" / "cases" / "header_40pct.lib"

# Moves a cost lever may make in a written entry
MOVE_ABSOLUTE = 0.1e-12
MOVE_RELATIVE = 0.002


# ---------------------------------------------------------------------------
# Sizing of each edge
# ---------------------------------------------------------------------------

SLEWS = np.array([0.1, 0.5, 1.5])
LOADS = np.array([0.01, 0.05, 0.2])


def table(scale: float) -> Table:
    """Table whose corners all differ, growing in both axes."""
    values = scale * (1.0 + np.add.outer(2.0 * SLEWS, 7.0 * LOADS))
    return Table(SLEWS, LOADS, values)


def sized_plan(senses, slow: str) -> ArcPlan:
    """Plan whose slow output edge has three times the delay and twice the slew of the other."""
    fast = "fall" if slow == "rise" else "rise"
    expected = {f"cell_{slow}": table(3.0), f"cell_{fast}": table(1.0),
                f"{slow}_transition": table(2.0), f"{fast}_transition": table(1.0)}
    states = tuple(SideState({"S": n}, sense) for n, sense in enumerate(senses))
    timing_sense = {("negative",): "negative_unate", ("positive",): "positive_unate"}.get(tuple(senses), "non_unate")
    arc = Arc("cell", "A", "Y", timing_sense, "combinational", states)
    return ArcPlan("cell", arc, SLEWS, LOADS, expected)


def rule(plan: ArcPlan, out: str, slew: float, load: float, unit: float) -> tuple[float, float]:
    """Window of one output edge, and the step of the faster edge."""
    delay = lookup(plan.expected[f"cell_{out}"], slew, load) * unit
    settle = lookup(plan.expected[f"{out}_transition"], slew, load) * unit
    fastest = min(lookup(plan.expected[f"{edge}_transition"], slew, load) for edge in ("rise", "fall")) * unit
    return max(WINDOW_MIN, WINDOW_DELAY * delay + WINDOW_SLEW * settle), time_step(fastest)


@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_negative_arc_sizes_the_input_rise_on_the_output_fall(slow):
    header = read_header(HEADER_40PCT)
    plan = sized_plan(["negative"], slow)
    windows, steps = edge_windows(plan, header)
    assert windows.shape == (1, 2, 3, 3)
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert (windows[0, 0, i, j], steps[0, 0, i, j]) == pytest.approx(
                rule(plan, "fall", slew, load, header.time_unit), rel=1e-12)
            assert (windows[0, 1, i, j], steps[0, 1, i, j]) == pytest.approx(
                rule(plan, "rise", slew, load, header.time_unit), rel=1e-12)

    # The input edge that gives the slow output edge has the longer window, and both keep the fast edge's step
    slow_input = 1 if slow == "rise" else 0
    assert np.all(windows[0, slow_input] > windows[0, 1 - slow_input])
    assert np.array_equal(steps[0, 0], steps[0, 1])
    assert steps[0, 0, 0, 0] == time_step(table(1.0).values[0, 0] * header.time_unit)


@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_positive_arc_sizes_the_input_rise_on_the_output_rise(slow):
    header = read_header(HEADER_40PCT)
    plan = sized_plan(["positive"], slow)
    windows, steps = edge_windows(plan, header)
    unit = header.time_unit
    assert (windows[0, 0, 2, 1], steps[0, 0, 2, 1]) == pytest.approx(rule(plan, "rise", 1.5, 0.05, unit), rel=1e-12)
    assert (windows[0, 1, 0, 2], steps[0, 1, 0, 2]) == pytest.approx(rule(plan, "fall", 0.1, 0.2, unit), rel=1e-12)


def test_non_unate_states_follow_their_own_sense():
    header = read_header(HEADER_40PCT)
    plan = sized_plan(["positive", "negative"], "rise")
    windows, _ = edge_windows(plan, header)
    assert np.array_equal(windows[0, 0], windows[1, 1])
    assert np.array_equal(windows[0, 1], windows[1, 0])
    assert np.all(windows[0, 0] > windows[0, 1])


def test_window_off_the_grid_in_the_last_interval():
    header = read_header(HEADER_40PCT)
    plan = replace(sized_plan(["negative"], "rise"), slews=np.array([1.2]), loads=np.array([0.15]))
    windows, _ = edge_windows(plan, header)
    # cell_fall at (1.2, 0.15) is 1 + 2.4 + 1.05 = 4.45 and fall_transition the same, both in ns
    assert windows[0, 0, 0, 0] == pytest.approx((1.5 + 3.5) * 4.45e-9 * header.time_unit / 1e-9, rel=1e-12)


def test_missing_table_fails_with_its_name():
    header = read_header(HEADER_40PCT)
    plan = sized_plan(["negative"], "rise")
    del plan.expected["cell_fall"]
    with pytest.raises(CharacteriseError, match="cell_fall"):
        edge_windows(plan, header)


def test_edge_sizing_of_the_wrong_shape_fails():
    header = read_header(HEADER_40PCT)
    plan = sized_plan(["negative"], "rise")
    windows, steps = edge_windows(plan, header)
    bench = Bench(plan, parse_corner("tt_025C_1v80"), header, Path("x"), Path("y"), Path("z"),
                  np.ones((1, 3, 3)), np.ones((1, 3, 3)), np.ones((1, 3, 3), dtype=bool), (1.7, 1.8),
                  edge_windows=windows[None], edge_steps=steps[None])
    with pytest.raises(CharacteriseError, match="edge_windows"):
        bench.edge_sizing()


def captured_bench(tmp_path, monkeypatch, cell="inv_1"):
    kit = open_kit()
    corner = parse_corner("tt_025C_1v80")
    header, _, plans = plan_corner(kit, corner, [cell])
    plan = plans[0]
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    captured = []
    monkeypatch.setattr(characterise, "run_with_rerun", lambda bench, results: captured.append(bench))
    characterise_arc(ArcTask(plan, corner, header, netlist, kit.model_library(), tmp_path / "run", None, "none"))
    return captured[0]


def test_corner_bench_keeps_the_shared_step(tmp_path, monkeypatch):
    bench = captured_bench(tmp_path, monkeypatch)
    assert np.array_equal(bench.edge_steps[0, :, 0], bench.steps)
    assert np.array_equal(bench.edge_steps[0, :, 1], bench.steps)
    assert np.array_equal(np.maximum(bench.edge_windows[0, :, 0], bench.edge_windows[0, :, 1]) <= bench.windows,
                          np.ones(bench.windows.shape, dtype=bool))
    assert np.any(bench.edge_windows[0, :, 0] != bench.edge_windows[0, :, 1])


def test_rerun_doubles_the_window_of_each_edge(tmp_path, monkeypatch):
    bench = captured_bench(tmp_path, monkeypatch)
    monkeypatch.undo()
    runs = []

    def run_bench(bench, results, final, only=None):
        runs.append(bench)
        return [], ([] if final else [(0, 0, 1, 1)])

    monkeypatch.setattr(run, "run_bench", run_bench)
    run_with_rerun(bench, [])
    assert len(runs) == 2
    assert np.array_equal(runs[1].edge_windows, RERUN_FACTOR * bench.edge_windows)
    assert np.array_equal(runs[1].edge_steps, bench.edge_steps)
    assert runs[1].wanted.sum() == 1 and runs[1].wanted[0, 1, 1]


# ---------------------------------------------------------------------------
# Sizing of each sweep
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("supply, windows, steps", [
    (1.50, "ss_n40C_1v44", "ss_n40C_1v60"),
    (1.60, "ss_n40C_1v60", "ss_n40C_1v60"),
    (1.20, "ss_n40C_1v28", "ss_n40C_1v28"),    # below every shipped supply
    (1.90, "ss_n40C_1v76", "ss_n40C_1v76"),    # above every shipped supply
    (1.45, "ss_n40C_1v44", "ss_n40C_1v60"),
])
def test_sweep_corners(supply, windows, steps):
    assert window_corner("ss", -40.0, supply) == windows
    assert step_corner("ss", -40.0, supply) == steps


def test_sweep_corner_of_an_unshipped_temperature_fails():
    with pytest.raises(CharacteriseError, match="0 C"):
        step_corner("ss", 0.0, 1.5)


def kit_arc(cell="inv_1"):
    kit = open_kit()
    _, _, plans = plan_corner(kit, parse_corner("ss_n40C_1v28"), [cell])
    return kit, plans[0].arc, np.array([0.05, 0.5]), np.array([0.002, 0.02])


def sized_at(kit, corner: str, arc, slews, loads):
    header, cell = shipped_cell(kit, corner, "inv_1")
    plan = ArcPlan(cell.name, arc, slews, loads, arc_expected(cell, arc))
    return edge_windows(plan, header)


def test_sweep_sizing_takes_windows_from_below_and_steps_from_above():
    kit, arc, slews, loads = kit_arc()
    windows, steps = sweep_sizing(kit, "ss", -40.0, 1.50, "inv_1", arc, slews, loads)
    assert np.array_equal(windows, sized_at(kit, "ss_n40C_1v44", arc, slews, loads)[0])
    assert np.array_equal(steps, sized_at(kit, "ss_n40C_1v60", arc, slews, loads)[1])

    # The slower table gives the longer window, the faster the finer step
    assert np.all(windows > sized_at(kit, "ss_n40C_1v60", arc, slews, loads)[0])
    assert np.all(steps <= sized_at(kit, "ss_n40C_1v44", arc, slews, loads)[1])


def test_sweep_sizing_beyond_the_shipped_supplies():
    kit, arc, slews, loads = kit_arc()
    low, low_steps = sweep_sizing(kit, "ss", -40.0, 1.10, "inv_1", arc, slews, loads)
    assert np.array_equal(low, sized_at(kit, "ss_n40C_1v28", arc, slews, loads)[0])
    assert np.array_equal(low_steps, sized_at(kit, "ss_n40C_1v28", arc, slews, loads)[1])
    high, high_steps = sweep_sizing(kit, "ss", -40.0, 1.95, "inv_1", arc, slews, loads)
    assert np.array_equal(high, sized_at(kit, "ss_n40C_1v76", arc, slews, loads)[0])
    assert np.array_equal(high_steps, sized_at(kit, "ss_n40C_1v76", arc, slews, loads)[1])


def test_sweep_sizing_between_shipped_temperatures_takes_every_one():
    kit, arc, slews, loads = kit_arc()
    windows, steps = sweep_sizing(kit, "ss", 0.0, 1.50, "inv_1", arc, slews, loads)
    cold = sized_at(kit, "ss_n40C_1v44", arc, slews, loads)[0], sized_at(kit, "ss_n40C_1v60", arc, slews, loads)[1]
    hot = sized_at(kit, "ss_100C_1v40", arc, slews, loads)[0], sized_at(kit, "ss_100C_1v60", arc, slews, loads)[1]
    assert np.array_equal(windows, np.maximum(cold[0], hot[0]))
    assert np.array_equal(steps, np.minimum(cold[1], hot[1]))
    assert not np.array_equal(cold[0], hot[0])


def test_direct_deck_measures_each_sweep_on_its_own_windows(tmp_path, monkeypatch):
    kit, arc, slews, loads = kit_arc()
    captured = []

    def capture(bench, results):
        captured.append(bench)
        raise KeyError("captured")

    monkeypatch.setattr(sweeps, "run_with_rerun", capture)
    with pytest.raises(KeyError):
        sweeps.direct_deck(kit, "ss", (-40.0,), (1.28, 1.76), "inv_1", arc, slews, loads, NETLISTS, tmp_path)
    bench = captured[0]
    for number, supply in enumerate((1.28, 1.76)):
        windows, steps = sweep_sizing(kit, "ss", -40.0, supply, "inv_1", arc, slews, loads)
        seen = bench.at(number)
        assert seen.swept == (supply,)
        assert np.array_equal(seen.edge_sizing()[0][0], windows)
        assert np.array_equal(seen.edge_sizing()[1][0], steps)
        assert seen.window(0, 1, 1, 1) == windows[0, 1, 1, 1]

    # The 1.76 V sweep runs shorter windows than the 1.28 V one
    assert np.all(bench.edge_windows[1] < bench.edge_windows[0])

    # Its transients stop on that sweep's windows
    deck = render_bench(bench).read_text()
    last = bench.flat(0, 1, 1, sweep=1)
    found = re.search(rf"^let fall_stops\[{last}\] = (\S+)$", deck, re.MULTILINE)
    assert found, f"fall_stops[{last}] missing from the deck"
    end = START + bench.ramps()[1][1] + bench.edge_windows[1, 0, 1, 1, 1] + TAIL
    assert float(found.group(1)) == pytest.approx(end, abs=bench.edge_steps[1, 0, 1, 1, 1])


# ---------------------------------------------------------------------------
# Tables on shared and on per-edge windows
# ---------------------------------------------------------------------------

def shared_and_per_edge(tmp_path, monkeypatch, cell: str, pin: str, corner: str = "tt_025C_1v80"):
    kit = open_kit()
    header, _, plans = plan_corner(kit, parse_corner(corner), [cell])
    plan = next(plan for plan in plans if plan.arc.related_pin == pin)
    plan = replace(plan, slews=plan.slews[[1, -2]], loads=plan.loads[[1, -2]])
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()

    def run(folder):
        return characterise_arc(ArcTask(plan, parse_corner(corner), header, netlist, kit.model_library(),
                                        tmp_path / folder, Cache(tmp_path / f"{folder}_cache"), ngspice_version()))

    per_edge = run("per_edge")
    with monkeypatch.context() as patch:
        patch.setattr(characterise, "per_edge", lambda arc: False)
        shared = run("shared")
    assert not per_edge.holes and not shared.holes, per_edge.holes + shared.holes
    return shared, per_edge


@pytest.mark.ngspice
@pytest.mark.parametrize("cell, pin", [("inv_1", "A"), ("mux2i_1", "S"), ("a2111oi_2", "B1")])
def test_per_edge_windows_do_not_move_the_tables(tmp_path, monkeypatch, cell, pin):
    shared, per_edge = shared_and_per_edge(tmp_path, monkeypatch, cell, pin)
    for name in ("delay", "transition"):
        before, after = getattr(shared, name), getattr(per_edge, name)
        assert np.all(np.isfinite(before)) and np.all(np.isfinite(after))
        limit = np.maximum(MOVE_ABSOLUTE, MOVE_RELATIVE * np.abs(before))
        assert np.all(np.abs(after - before) <= limit), np.max(np.abs(after - before))
