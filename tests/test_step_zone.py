# ---------------------------------------------------------------------------
# test_step_zone.py    fine-step zone of the flip-flop bench
# ---------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from scaling_audit.benches import sequential
from scaling_audit.benches.bench import Bench, ZoneError, check_zone, expected_windows
from scaling_audit.benches.run import render_bench, run_levels
from scaling_audit.benches.sequential import clock_edge_at, edge_zone
from scaling_audit.benches.settings import STEP_LIMIT, ZONE_START
from scaling_audit.characterise import ArcTask, characterise_arc
from scaling_audit.planning import plan_corner
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.liberty.read import Thresholds
from scaling_audit.rawfile import read_raw

from conftest import NETLISTS, small_plan, within

THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def bench_of(corner: str, cell: str, slews, loads, folder: Path, zoned: bool = True) -> Bench:
    kit, header, plan = small_plan(cell, corner, slews, loads)
    windows, steps = expected_windows(plan, header, len(plan.arc.side_states))
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    return Bench(plan, parse_corner(corner), header, netlist, kit.model_library(), folder, windows, steps,
                 np.ones(windows.shape, dtype=bool), zoned=zoned)


# ---------------------------------------------------------------------------
# Zone placement
# ---------------------------------------------------------------------------

def test_zone_only_on_flip_flops_with_a_fine_step(tmp_path):
    gate = bench_of("tt_025C_1v80", "inv_1", [0.01], [0.0005], tmp_path)
    assert edge_zone(gate, 0, 0, 0) is None

    flop = bench_of("tt_025C_1v80", "dfxtp_1", [0.01, 1.5], [0.0005, 0.162058], tmp_path)
    assert flop.steps[0, 1, 1] == STEP_LIMIT
    assert edge_zone(flop, 0, 1, 1) is None
    assert edge_zone(replace(flop, zoned=False), 0, 1, 0) is None

    # The zone lies inside the measured window and holds the expected edge
    rise, fall = flop.ramps()
    edge = clock_edge_at(rise[1], fall[1], flop.windows[0, 1, 0])
    start, stop = edge_zone(flop, 0, 1, 0)
    assert start == edge + ZONE_START * rise[1]
    assert start < stop <= edge + rise[1] + flop.windows[0, 1, 0]
    unit = flop.header.time_unit
    expected = edge + 0.5 * rise[1] + flop.plan.expected["cell_rise"].values[-1, 0] * unit
    assert start < expected < stop


def test_zone_dropped_where_the_uniform_step_is_cheaper(tmp_path, monkeypatch):
    flop = bench_of("tt_025C_1v80", "dfxtp_1", [0.01], [0.0005], tmp_path)
    assert edge_zone(flop, 0, 0, 0) is not None
    monkeypatch.setattr(sequential, "ZONE_OVERHEAD", 1e6)
    assert edge_zone(flop, 0, 0, 0) is None


def test_deck_limits_follow_the_zones(tmp_path):
    flop = bench_of("tt_025C_1v80", "dfxtp_1", [0.01], [0.0005, 0.162058], tmp_path)
    for number, deck in enumerate(render_bench(flop)):
        text = deck.read_text()
        assert f"let limits[0] = {STEP_LIMIT:.12g}" in text
        assert f"let limits[1] = {flop.steps[0, 0, 1]:.12g}" in text
        assert "let zone_from[1] = 1\n" in text
        assert text.count("tran $&hnow $&stop 0 $&hmax") == 1


# ---------------------------------------------------------------------------
# Zone guard
# ---------------------------------------------------------------------------

def falling_output(at: float):
    """Output falling from 1 V to 0 V in 100 ps, its delay level crossed at the given time."""
    time = np.linspace(0.0, 2e-9, 2001)
    return time, np.clip(0.5 - (time - at) / 100e-12, 0.0, 1.0)


def test_guard_passes_just_inside_the_zone():
    time, wave = falling_output(1e-9)
    # Slew levels cross 30 ps either side of the delay level
    check_zone(time, wave, 1.0, THRESHOLDS, "fall", 0.0, 2e-9, (0.96e-9, 1.04e-9), 9.9e-12)


@pytest.mark.parametrize("zone, guard", [((0.96e-9, 1.04e-9), 10.1e-12), ((0.9e-9, 1.0401e-9), 10.2e-12)],
                         ids=["start", "end"])
def test_guard_fails_just_past_either_end(zone, guard):
    time, wave = falling_output(1e-9)
    with pytest.raises(ZoneError, match="outside the fine-step zone"):
        check_zone(time, wave, 1.0, THRESHOLDS, "fall", 0.0, 2e-9, zone, guard)


def test_guard_ignores_crossings_outside_the_measured_window():
    time, wave = falling_output(1e-9)
    check_zone(time, wave, 1.0, THRESHOLDS, "fall", 1.2e-9, 2e-9, (1.5e-9, 1.6e-9), 1e-12)


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_no_step_inside_the_zone_is_longer_than_the_fine_step(tmp_path):
    flop = bench_of("tt_025C_1v80", "dfxtp_1", [1.5], [0.0005], tmp_path)
    start, stop = edge_zone(flop, 0, 0, 0)
    step = flop.steps[0, 0, 0]
    run = run_levels(render_bench(flop), [0], tmp_path)
    assert run.failure(0) is None, run.failure(0)
    plots = read_raw(run.points[0])
    assert len(plots) == 2
    for plot in plots:
        time = np.real(plot["time"])
        inside = (time[:-1] >= start) & (time[1:] <= stop)
        assert inside.sum() > 100
        assert np.max(np.diff(time)[inside]) <= step * 1.001
        # Outside the zone the step grows well past the fine one
        assert np.max(np.diff(time)) > 4 * step


def uniform_run(monkeypatch, task):
    """One run of a task with no zone anywhere."""
    with monkeypatch.context() as patch:
        patch.setattr(sequential, "edge_zone", lambda *args: None)
        return characterise_arc(task)


@pytest.mark.ngspice
def test_edge_outside_the_zone_runs_again_with_the_uniform_step(tmp_path, monkeypatch):
    kit, header, plan = small_plan("dfxtp_1", "tt_025C_1v80", [0.01], [0.0005])
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()

    def task(folder):
        return ArcTask(plan, parse_corner("tt_025C_1v80"), header, netlist, kit.model_library(), tmp_path / folder,
                       None, "ngspice")

    uniform = uniform_run(monkeypatch, task("uniform"))
    original = edge_zone

    def early(bench, state, slew, load):
        zone = original(bench, state, slew, load)
        return None if zone is None else (zone[0] - 2e-9, zone[0] - 1.5e-9)

    monkeypatch.setattr(sequential, "edge_zone", early)
    result = characterise_arc(task("run"))
    assert not result.holes and not uniform.holes, result.holes + uniform.holes
    assert result.runs == 2

    # The re-run holds the idle zone source that the uniform run also holds
    assert np.allclose(result.delay, uniform.delay, rtol=0, atol=1e-15)
    assert np.allclose(result.transition, uniform.transition, rtol=0, atol=1e-15)


@pytest.mark.ngspice
def test_tables_stay_within_a_tenth_of_a_picosecond_of_the_uniform_step(tmp_path, monkeypatch):
    """dfxtp_1 CLK to Q on a 3 by 3 grid at both CI corners, zoned against the uniform step."""
    slews = {"tt_025C_1v80": [0.01, 0.122474, 1.5], "ss_085C_1v52": [0.01, 0.223607, 5.0]}
    loads = {"tt_025C_1v80": [0.0005, 0.00900162, 0.162058], "ss_085C_1v52": [0.0005, 0.0131603, 0.263224]}

    def task(corner, folder):
        kit, header, plan = small_plan("dfxtp_1", corner, slews[corner], loads[corner])
        netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
        return ArcTask(plan, parse_corner(corner), header, netlist, kit.model_library(), tmp_path / folder / corner,
                       None, "ngspice")

    corners = list(slews)
    with ThreadPoolExecutor(2) as pool:
        zoned = dict(zip(corners, pool.map(lambda corner: characterise_arc(task(corner, "zoned")), corners)))
    with monkeypatch.context() as patch:
        patch.setattr(sequential, "edge_zone", lambda *args: None)
        with ThreadPoolExecutor(2) as pool:
            uniform = dict(zip(corners, pool.map(lambda corner: characterise_arc(task(corner, "uniform")), corners)))

    count = 0
    for corner in corners:
        new, old = zoned[corner], uniform[corner]
        assert not new.holes and not old.holes, new.holes + old.holes
        for kind in ("delay", "transition"):
            assert np.all(within(getattr(new, kind), getattr(old, kind))), \
                (corner, kind, np.max(np.abs(getattr(new, kind) - getattr(old, kind))))
        bench = bench_of(corner, "dfxtp_1", slews[corner], loads[corner], tmp_path)
        count += sum(edge_zone(bench, 0, i, j) is not None for i in range(3) for j in range(3))
    # The comparison covers zoned and uniform points
    assert 6 <= count < 18


def test_capacitance_point_keeps_the_uniform_step(tmp_path):
    kit = open_kit()
    header, _, plans = plan_corner(kit, parse_corner("tt_025C_1v80"), ["dfxtp_1"])
    plan = plans[0]
    assert plan.charge_point == (float(plan.slews[3]), float(plan.loads[0]))
    windows, steps = expected_windows(plan, header, 1)
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    bench = Bench(plan, parse_corner("tt_025C_1v80"), header, netlist, kit.model_library(), tmp_path, windows, steps,
                  np.ones(windows.shape, dtype=bool))
    assert edge_zone(bench, 0, 3, 0) is None
    assert edge_zone(bench, 0, 2, 0) is not None
    assert edge_zone(bench, 0, 3, 1) is not None

    # A refinement round's grid keeps the point
    round_plan = replace(plan, slews=plan.slews[2:5], loads=plan.loads[:2])
    bench = replace(bench, plan=round_plan, windows=windows[:, 2:5, :2], steps=steps[:, 2:5, :2])
    assert edge_zone(bench, 0, 1, 0) is None
    assert edge_zone(bench, 0, 0, 0) is not None
