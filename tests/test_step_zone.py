# ---------------------------------------------------------------------------
# test_step_zone.py    fine-step zone of the flip-flop bench
# ---------------------------------------------------------------------------

import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from scaling_audit.benches import sequential
from scaling_audit.benches.bench import Bench, ZoneError, check_zone, expected_windows
from scaling_audit.benches.run import render_bench
from scaling_audit.benches.sequential import clock_edge_at, edge_zone
from scaling_audit.benches.settings import STEP_LIMIT, ZONE_START
from scaling_audit.characterise import ArcTask, characterise_arc
from scaling_audit.planning import plan_corner
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.liberty.read import Thresholds
from scaling_audit.rawfile import read_raw
from scaling_audit.simulate import run_deck

from conftest import NETLISTS, small_plan, within

UNIFORM = Path(__file__).resolve().parent / "cases" / "sequential_uniform_step.json"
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
    text = render_bench(flop).read_text()
    for edge in ("rise", "fall"):
        assert f"let {edge}_limits[0] = {STEP_LIMIT:.12g}" in text
        assert f"let {edge}_limits[1] = {flop.steps[0, 0, 1]:.12g}" in text
    assert "let zone_from[1] = 1\n" in text
    assert text.count("tran $&hnow $&stop 0 $&hmax") == 2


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
    run = run_deck(render_bench(flop), [0])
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


@pytest.mark.ngspice
def test_edge_outside_the_zone_runs_again_with_the_uniform_step(tmp_path, monkeypatch):
    kit, header, plan = small_plan("dfxtp_1", "tt_025C_1v80", [0.01], [0.0005])
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    task = ArcTask(plan, parse_corner("tt_025C_1v80"), header, netlist, kit.model_library(), tmp_path / "run",
                   None, "ngspice")
    original = edge_zone

    def early(bench, state, slew, load):
        zone = original(bench, state, slew, load)
        return None if zone is None else (zone[0] - 2e-9, zone[0] - 1.5e-9)

    monkeypatch.setattr(sequential, "edge_zone", early)
    result = characterise_arc(task)
    assert not result.holes, result.holes
    assert result.runs == 2

    # The zone's idle source and its resistor add a node, so the uniform run
    # matches the one of commit 763139c to round-off, not bit for bit
    uniform = json.loads(UNIFORM.read_text())["corners"]["tt_025C_1v80"]
    assert np.allclose(result.delay[0, :, 0, 0], uniform["delay"][0][0], rtol=0, atol=1e-15)
    assert np.allclose(result.transition[0, :, 0, 0], uniform["transition"][0][0], rtol=0, atol=1e-15)


@pytest.mark.ngspice
def test_tables_stay_within_a_tenth_of_a_picosecond_of_the_uniform_step(tmp_path):
    """dfxtp_1 CLK to Q on a 3 by 3 grid at both CI corners against the uniform-step values of commit 763139c."""
    uniform = json.loads(UNIFORM.read_text())

    def run(corner):
        values = uniform["corners"][corner]
        kit, header, plan = small_plan("dfxtp_1", corner, values["slews"], values["loads"])
        netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
        task = ArcTask(plan, parse_corner(corner), header, netlist, kit.model_library(), tmp_path / corner, None,
                       "ngspice")
        return characterise_arc(task)

    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(uniform["corners"], pool.map(run, uniform["corners"])))
    zoned = 0
    for corner, result in results.items():
        assert not result.holes, result.holes
        values = uniform["corners"][corner]
        for kind in ("delay", "transition"):
            new = getattr(result, kind)[0].transpose(1, 2, 0)
            old = np.array(values[kind])
            assert new.shape == old.shape
            assert np.all(within(new, old)), (corner, kind, np.max(np.abs(new - old)))
        bench = bench_of(corner, "dfxtp_1", values["slews"], values["loads"], tmp_path)
        zoned += sum(edge_zone(bench, 0, i, j) is not None for i in range(3) for j in range(3))
    # The comparison covers zoned and uniform points
    assert 6 <= zoned < 18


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
