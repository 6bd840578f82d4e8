# ---------------------------------------------------------------------------
# test_gate_zone.py    fine-step zone of the gate bench
# ---------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from scaling_audit.benches import combinational
from scaling_audit.benches.bench import ArcPlan, Bench, CharacteriseError, edge_windows, expected_windows, own_steps
from scaling_audit.benches.combinational import gate_zone
from scaling_audit.benches.run import render_bench
from scaling_audit.benches.settings import START, TAIL, ZONE_COST
from scaling_audit.characterise import ArcTask, characterise_arc
from scaling_audit.planning import plan_corner
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.rawfile import read_raw
from scaling_audit.simulate import run_deck
from scaling_audit.shipped_tables import arc_expected, shipped_cell
from scaling_audit.sweeps import sweep_own_steps, sweep_sizing

from conftest import NETLISTS, within


def plan_of(corner: str, cell: str, pin: str, slews=None, loads=None, sense: str | None = None):
    kit = open_kit()
    header, _, plans = plan_corner(kit, parse_corner(corner), [cell])
    plan = next(plan for plan in plans if plan.arc.related_pin == pin
                and (sense is None or plan.arc.timing_sense == sense))
    if slews is not None:
        plan = replace(plan, slews=np.asarray(slews, dtype=float), loads=np.asarray(loads, dtype=float))
    return kit, header, plan


def bench_of(corner: str, cell: str, pin: str, folder: Path, slews=None, loads=None) -> Bench:
    kit, header, plan = plan_of(corner, cell, pin, slews, loads)
    windows, steps = expected_windows(plan, header, len(plan.arc.side_states))
    edge_window, edge_step = edge_windows(plan, header)
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    return Bench(plan, parse_corner(corner), header, netlist, kit.model_library(), folder, windows, steps,
                 np.ones(windows.shape, dtype=bool), edge_windows=edge_window[None], edge_steps=edge_step[None],
                 own_steps=own_steps(plan, header)[None])


def task_of(corner: str, cell: str, pin: str, folder: Path, slews, loads, sense: str | None = None) -> ArcTask:
    kit, header, plan = plan_of(corner, cell, pin, slews, loads, sense)
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    return ArcTask(plan, parse_corner(corner), header, netlist, kit.model_library(), folder, None, "ngspice")


# ---------------------------------------------------------------------------
# Zone placement
# ---------------------------------------------------------------------------

def test_zone_ends_by_hand(tmp_path):
    # a2111oi_2 B1 at tt_025C_1v80, 0.01 ns and 0.5 fF, the input fall that gives the slow output rise.
    # Shipped: cell_fall 22.4121 ps, fall_transition 29.4299 ps (the fast edge), rise_transition 202.0838 ps,
    # cell_rise 270.8506 ps.
    # Input ramp 0.01 / 0.6 = 16.6667 ps, fine step 29.4299 / 25 = 1.17720 ps, own step 202.0838 / 25 = 8.08335 ps.
    # Start 50 + 0.2 x 16.6667 = 53.3333 ps.
    # End 50 + 16.6667 + 22.4121 + 2 x 29.4299 + 0.25 x 22.4121 + 10 x 1.17720 = 165.3136 ps.
    bench = bench_of("tt_025C_1v80", "a2111oi_2", "B1", tmp_path)
    assert bench.edge_steps[0, 0, 1, 0, 0] == pytest.approx(1.17720e-12, rel=1e-5)
    assert bench.own_steps[0, 0, 1, 0, 0] == pytest.approx(8.08335e-12, rel=1e-5)
    start, stop = gate_zone(bench, 0, 0, 1, 0, 0)
    assert start == pytest.approx(53.3333e-12, rel=1e-5)
    assert stop == pytest.approx(165.3136e-12, rel=1e-5)

    # The input rise gives the fast fall, which runs on the fine step throughout
    assert gate_zone(bench, 0, 0, 0, 0, 0) is None


def test_zone_only_where_it_can_apply(tmp_path):
    bench = bench_of("tt_025C_1v80", "a2111oi_2", "B1", tmp_path)
    assert gate_zone(replace(bench, zoned=False), 0, 0, 1, 0, 0) is None
    assert gate_zone(replace(bench, own_steps=None), 0, 0, 1, 0, 0) is None

    # The point whose charge gives the pin capacitance keeps the uniform step
    assert gate_zone(bench, 0, 0, 1, 0, 0) is not None
    point = (float(bench.plan.slews[0]), float(bench.plan.loads[0]))
    moved = replace(bench, plan=replace(bench.plan, charge_point=point))
    assert gate_zone(moved, 0, 0, 1, 0, 0) is None
    assert gate_zone(moved, 0, 0, 1, 0, 1) is not None

    # Flip-flop benches keep their own zone
    flop = bench_of("tt_025C_1v80", "dfxtp_1", "CLK", tmp_path)
    assert gate_zone(flop, 0, 0, 0, 0, 0) is None


def test_zone_follows_the_faster_edge_in_either_order(tmp_path):
    bench = bench_of("tt_025C_1v80", "a2111oi_2", "B1", tmp_path)
    plan = bench.plan
    swap = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
            "fall_transition": "rise_transition"}
    swapped = replace(plan, expected={kind: plan.expected[swap[kind]] for kind in swap})
    edge_window, edge_step = edge_windows(swapped, bench.header)
    other = replace(bench, plan=swapped, edge_windows=edge_window[None], edge_steps=edge_step[None],
                    own_steps=own_steps(swapped, bench.header)[None])

    # The input rise now gives the slow edge, and its zone is the input fall's before
    assert gate_zone(other, 0, 0, 1, 0, 0) is None
    assert gate_zone(other, 0, 0, 0, 0, 0) == pytest.approx(gate_zone(bench, 0, 0, 1, 0, 0), rel=1e-12)


def test_garbled_sizing_fails_clearly(tmp_path):
    bench = bench_of("tt_025C_1v80", "a2111oi_2", "B1", tmp_path)
    with pytest.raises(CharacteriseError, match="own_steps has shape"):
        gate_zone(replace(bench, own_steps=bench.own_steps[:, :, :, :2]), 0, 0, 1, 0, 0)
    plan = replace(bench.plan, expected={kind: table for kind, table in bench.plan.expected.items()
                                         if kind != "rise_transition"})
    with pytest.raises(CharacteriseError, match="no shipped rise_transition table"):
        own_steps(plan, bench.header)


@pytest.mark.parametrize("factor, kept", [(1.0001, True), (0.9999, False)], ids=["inside", "past"])
def test_zone_kept_only_below_the_gain_limit(tmp_path, monkeypatch, factor, kept):
    bench = bench_of("tt_025C_1v80", "a2111oi_2", "B1", tmp_path)
    start, stop = gate_zone(bench, 0, 0, 1, 0, 0)
    step, own = bench.edge_steps[0, 0, 1, 0, 0], bench.own_steps[0, 0, 1, 0, 0]
    length = START + bench.ramps()[1][0] + bench.window(0, 1, 0, 0) + TAIL
    share = ((length - stop + start) / own + ZONE_COST * (stop - start) / step) / (length / step)
    assert 0.3 < share < 0.45
    monkeypatch.setattr(combinational, "GATE_ZONE_GAIN", share * factor)
    assert (gate_zone(bench, 0, 0, 1, 0, 0) is not None) == kept


def test_deck_limits_follow_the_zones(tmp_path):
    bench = bench_of("tt_025C_1v80", "a2111oi_2", "B1", tmp_path, [0.01, 1.5], [0.0005])
    zones = [gate_zone(bench, 0, 0, 1, i, 0) for i in range(2)]
    assert zones[0] is not None and zones[1] is None
    text = render_bench(bench).read_text()
    assert f"let fall_limits[0] = {bench.own_steps[0, 0, 1, 0, 0]:.12g}" in text
    assert f"let fall_zone_from[0] = {zones[0][0]:.12g}" in text
    assert "let fall_zone_count[0] = " in text

    # A transient without a zone takes no line of the zone vectors
    for edge, k in (("fall", 1), ("rise", 0), ("rise", 1)):
        for name in ("limits", "zone_from", "zone_spacing", "zone_count"):
            assert f"let {edge}_{name}[{k}] =" not in text
    assert text.count("tran $&hnow $&stop 0 $&hmax") == 2


def test_swept_bench_slices_its_own_steps(tmp_path):
    bench = bench_of("tt_025C_1v80", "a2111oi_2", "B1", tmp_path)
    stacked = replace(bench, supplies=(1.7, 1.8), edge_windows=np.concatenate([bench.edge_windows] * 2),
                      edge_steps=np.concatenate([bench.edge_steps] * 2),
                      own_steps=np.concatenate([bench.own_steps, 2 * bench.own_steps]))
    assert np.array_equal(stacked.at(1).own_steps[0], 2 * bench.own_steps[0])


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_no_step_inside_the_zone_is_longer_than_the_fine_step(tmp_path):
    bench = bench_of("tt_025C_1v80", "a2111oi_2", "B1", tmp_path, [0.01], [0.0005])
    start, stop = gate_zone(bench, 0, 0, 1, 0, 0)
    step, own = bench.edge_steps[0, 0, 1, 0, 0], bench.own_steps[0, 0, 1, 0, 0]
    bench = replace(bench, wanted=np.array([[[True]], [[False]], [[False]]]))
    run = run_deck(render_bench(bench), [0])
    assert run.failure(0) is None, run.failure(0)
    plots = read_raw(run.points[0])
    assert len(plots) == 2

    # Input fall, the zoned transient
    time = np.real(plots[1]["time"])
    inside = (time[:-1] >= start) & (time[1:] <= stop)
    assert inside.sum() > 50
    assert np.max(np.diff(time)[inside]) <= step * 1.001
    # Past the zone the step grows to the own edge's
    after = time[:-1] >= stop
    assert np.max(np.diff(time)[after]) > 3 * step
    assert np.max(np.diff(time)) <= own * 1.001

    # Input rise, on the fine step throughout
    time = np.real(plots[0]["time"])
    assert np.max(np.diff(time)) <= step * 1.001


@pytest.mark.ngspice
def test_edge_outside_the_zone_runs_again_with_the_uniform_step(tmp_path, monkeypatch):
    task = task_of("tt_025C_1v80", "a2111oi_2", "B1", tmp_path / "late", [0.01], [0.0005])
    original = gate_zone

    def late(bench, sweep, state, edge, slew, load):
        zone = original(bench, sweep, state, edge, slew, load)
        return None if zone is None else (zone[1] + 200e-12, zone[1] + 300e-12)

    monkeypatch.setattr(combinational, "gate_zone", late)
    result = characterise_arc(task)
    assert not result.holes, result.holes
    assert result.runs == 2

    monkeypatch.setattr(combinational, "gate_zone", original)
    monkeypatch.setattr(combinational, "GATE_ZONE_GAIN", 0.0)
    uniform = characterise_arc(replace(task, folder=tmp_path / "uniform"))
    assert uniform.runs == 1
    assert np.array_equal(result.delay, uniform.delay)
    assert np.array_equal(result.transition, uniform.transition)


@pytest.mark.ngspice
@pytest.mark.parametrize("cell, pin, sense", [("inv_1", "A", None), ("mux2i_1", "S", "positive_unate")])
def test_tables_stay_within_the_bound_of_the_uniform_step(tmp_path, monkeypatch, cell, pin, sense):
    """Zones on every transient that can take one, against the uniform step, at 2 by 2 points."""
    _, _, plan = plan_of("tt_025C_1v80", cell, pin, sense=sense)
    slews, loads = plan.slews[[0, 2]], plan.loads[[1, 4]]
    task = task_of("tt_025C_1v80", cell, pin, tmp_path / "zone", slews, loads, sense)
    monkeypatch.setattr(combinational, "GATE_ZONE_GAIN", 1e9)
    bench = bench_of("tt_025C_1v80", cell, pin, tmp_path, slews, loads)
    zoned = sum(gate_zone(bench, 0, s, e, i, j) is not None for s in range(len(plan.arc.side_states))
                for e in range(2) for i in range(2) for j in range(2))
    assert zoned >= 4
    zone = characterise_arc(task)
    monkeypatch.setattr(combinational, "GATE_ZONE_GAIN", 0.0)
    uniform = characterise_arc(replace(task, folder=tmp_path / "uniform"))
    assert not zone.holes and not uniform.holes
    for kind in ("delay", "transition"):
        new, old = getattr(zone, kind), getattr(uniform, kind)
        assert np.all(within(new, old)), (kind, np.max(np.abs(new - old)))


# ---------------------------------------------------------------------------
# Swept decks
# ---------------------------------------------------------------------------

def own_at(kit, corner: str, arc, slews, loads):
    header, cell = shipped_cell(kit, corner, "a2111oi_2")
    return own_steps(ArcPlan(cell.name, arc, slews, loads, arc_expected(cell, arc)), header)


def test_sweep_own_steps_come_from_the_step_corners():
    kit = open_kit()
    _, _, plan = plan_of("ss_n40C_1v28", "a2111oi_2", "B1")
    arc, slews, loads = plan.arc, np.array([0.01, 0.5]), np.array([0.001, 0.02])
    found = sweep_own_steps(kit, "ss", -40.0, 1.50, "a2111oi_2", arc, slews, loads)
    assert np.array_equal(found, own_at(kit, "ss_n40C_1v60", arc, slews, loads))
    _, fine = sweep_sizing(kit, "ss", -40.0, 1.50, "a2111oi_2", arc, slews, loads)
    assert np.all(found >= fine)
    assert np.any(found > 2 * fine)

    # Between shipped temperatures the finest of every one
    found = sweep_own_steps(kit, "ss", 0.0, 1.50, "a2111oi_2", arc, slews, loads)
    cold, hot = own_at(kit, "ss_n40C_1v60", arc, slews, loads), own_at(kit, "ss_100C_1v60", arc, slews, loads)
    assert np.array_equal(found, np.minimum(cold, hot))
    assert not np.array_equal(cold, hot)
