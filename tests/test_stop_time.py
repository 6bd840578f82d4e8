# ---------------------------------------------------------------------------
# test_stop_time.py    transient stops clear of ngspice's step grid
# ---------------------------------------------------------------------------

from dataclasses import replace

import numpy as np
import pytest

from scaling_audit import decks, sweeps
from scaling_audit.benches.bench import Bench, edge_windows, expected_windows, own_steps
from scaling_audit.benches.combinational import gate_zone, transient_stop
from scaling_audit.benches.run import render_bench
from scaling_audit.benches.settings import EDGES, START, TAIL
from scaling_audit.corners import parse_corner
from scaling_audit.findings import temperature
from scaling_audit.kit import open_kit
from scaling_audit.planning import plan_corner
from scaling_audit.rawfile import read_raw
from scaling_audit.simulate import run_deck

from conftest import CASES, NETLISTS

# a2111oi_2 C1 fall at ss, -40 C, 1.76 V, slew 0.01 ns, load 1.66071 fF
HOLE_RAMP   = 1e-11 / 0.6
HOLE_WINDOW = 1.81804647103e-09
HOLE_STEP   = 9.0062e-13
OLD_STOP    = 1.89085e-09


def last_step_share(time: np.ndarray, stop: float, step: float) -> float:
    """Last step of a transient in maximum steps, once it has reached its stop."""
    assert time[-1] == pytest.approx(stop, rel=1e-9), f"transient ends at {time[-1]:.6g} s, not {stop:.6g} s"
    return float(time[-1] - time[-2]) / step


# ---------------------------------------------------------------------------
# Rule
# ---------------------------------------------------------------------------

def test_stop_lies_a_golden_share_off_whole_steps_past_the_last_breakpoint():
    last = decks.printed(START) + decks.printed(HOLE_RAMP)
    end = START + HOLE_RAMP + HOLE_WINDOW + TAIL
    stop = decks.stop_time(last, end, HOLE_STEP)
    assert stop == decks.printed(stop)
    assert end - HOLE_STEP / 10 <= stop < end + HOLE_STEP
    steps = (stop - last) / HOLE_STEP
    assert abs(steps - np.floor(steps) - decks.STOP_FRACTION) < 0.01


def test_end_on_a_stop_and_just_past_it():
    last = decks.printed(START) + decks.printed(HOLE_RAMP)
    on = last + (1 + decks.STOP_FRACTION) * HOLE_STEP
    assert decks.stop_time(last, on, HOLE_STEP) == decks.printed(on)
    assert decks.stop_time(last, on + 1e-6 * HOLE_STEP, HOLE_STEP) == decks.printed(on + HOLE_STEP)
    assert decks.stop_time(last, last, HOLE_STEP) == decks.printed(last + decks.STOP_FRACTION * HOLE_STEP)


@pytest.mark.parametrize("step, fails", [(4.1e-12, False), (3.9e-12, True)])
def test_six_digit_print_within_a_tenth_of_a_step(step, fails):
    # 1.0000004 us prints as 1 us, 0.4 ps early: 0.098 of the first step, 0.103 of the second
    exact = 1.0000004e-6
    last = exact - decks.STOP_FRACTION * step
    if fails:
        with pytest.raises(decks.DeckError, match="more than 0.1"):
            decks.stop_time(last, last, step)
    else:
        assert decks.stop_time(last, last, step) == 1e-6


def test_corner_between_the_end_and_the_stop_moves_the_last_breakpoint():
    step = 20e-12
    stop = decks.stop_past([50e-12, 66.6667e-12], 1e-9, step)
    late = stop - 0.2 * step
    moved = decks.stop_past([50e-12, 66.6667e-12, late], 1e-9, step)
    assert moved == decks.stop_time(late, 1e-9, step) and moved > stop
    assert not any(late < corner <= moved for corner in [50e-12, 66.6667e-12, late])


def test_no_breakpoint_before_the_end_fails():
    with pytest.raises(decks.DeckError, match="no breakpoint"):
        decks.stop_past([2e-9], 1e-9, 20e-12)


@pytest.mark.parametrize("step", [float("nan"), 0.0, -1e-12])
def test_step_that_is_no_step_fails(step):
    with pytest.raises(decks.DeckError):
        decks.stop_time(1e-10, 1e-9, step)


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

def hole_run(folder, stop: float):
    folder.mkdir()
    kit = open_kit()
    text = (CASES / "stop_time_hole.sp").read_text()
    netlist = (NETLISTS / "sky130_fd_sc_hd__a2111oi_2.spice").resolve()
    fields = {"MODELS": str(kit.model_library()), "NETLIST": str(netlist), "STOP": decks.spice_number(stop)}
    for name, value in fields.items():
        text = text.replace(name, value)
    deck = folder / "deck.sp"
    deck.write_text(text)
    return run_deck(deck, [0])


@pytest.mark.ngspice
def test_hole_stop_ends_in_timestep_too_small(tmp_path):
    run = hole_run(tmp_path / "old", OLD_STOP)
    assert "timestep too small" in (run.failure(0) or "").lower(), run.failure(0)


@pytest.mark.ngspice
def test_hole_runs_to_a_stop_past_the_ramp_end(tmp_path):
    stop = decks.stop_time(START + decks.printed(HOLE_RAMP), START + HOLE_RAMP + HOLE_WINDOW + TAIL, HOLE_STEP)
    run = hole_run(tmp_path / "new", stop)
    assert run.failure(0) is None, run.failure(0)
    time = np.real(read_raw(run.points[0])[0]["time"])
    assert 0.05 <= last_step_share(time, stop, HOLE_STEP) <= 1.0


@pytest.mark.ngspice
def test_temperature_first_pass_at_the_hole(tmp_path):
    kit = open_kit()
    cell = kit.cell_name("a2111oi_2")
    low_name, high_name = temperature.point_corners("ss")
    low = temperature.read_corner(temperature.shipped_file(kit, low_name), low_name, [cell])
    high = temperature.read_corner(temperature.shipped_file(kit, high_name), high_name, [cell])
    key = (cell, "C1_Y_negative_unate")
    low_arc, high_arc = temperature.arc_in(low, key), temperature.arc_in(high, key)
    slews, loads = temperature.evaluation_points(low_arc.tables["cell_rise"], high_arc.tables["cell_rise"])
    slews, loads, _ = temperature.chosen_points(slews, loads, "grid")
    assert slews[0] == pytest.approx(0.01) and loads[1] == pytest.approx(0.00166071, rel=1e-5)

    wanted = np.zeros((len(low_arc.arc.side_states), len(slews), len(loads)), dtype=bool)
    wanted[:, 0, 1] = True
    found = sweeps.direct_deck(kit, "ss", (-40.0, 125.0), (1.28, 1.76), cell, low_arc.arc, slews, loads, NETLISTS,
                               tmp_path, wanted)
    assert not found.holes, found.holes
    assert np.all(np.isfinite(found.delay[:, :, :, :, 0, 1]))


def gate_bench(kit, corner, header, plan, folder) -> Bench:
    nstates = len(plan.arc.side_states)
    windows, steps = expected_windows(plan, header, nstates)
    edge_window, edge_step = edge_windows(plan, header)
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    return Bench(plan, corner, header, netlist, kit.model_library(), folder, windows, steps,
                 np.ones(windows.shape, dtype=bool), edge_windows=edge_window[None], edge_steps=edge_step[None],
                 own_steps=own_steps(plan, header)[None])


def last_step_shares(bench: Bench, slew: int, loads) -> list[float]:
    """Last step of every transient at the given points, in maximum steps, after one run of the bench's deck."""
    nstates = len(bench.plan.arc.side_states)
    run = run_deck(render_bench(bench), [bench.flat(s, slew, j) for s in range(nstates) for j in loads])
    shares = []
    for state in range(nstates):
        for load in loads:
            index = bench.flat(state, slew, load)
            assert run.failure(index) is None, run.failure(index)
            plots = read_raw(run.points[index])
            assert len(plots) == len(EDGES)
            for edge, plot in enumerate(plots):
                zone = gate_zone(bench, 0, state, edge, slew, load)
                limit = bench.own_steps if zone else bench.edge_steps
                step = decks.printed(limit[0, state, edge, slew, load])
                stop = transient_stop(bench, 0, state, edge, slew, load, zone)
                shares.append(last_step_share(np.real(plot["time"]), stop, step))
    return shares


@pytest.mark.ngspice
def test_mux2i_1_slow_ramp_transients_reach_their_stops(tmp_path):
    # A1 to Y at ss_100C_1v40, slew 8.8604 ns and load 0.062214 pF
    kit = open_kit()
    corner = parse_corner("ss_100C_1v40")
    header, _, plans = plan_corner(kit, corner, ["mux2i_1"])
    plan = next(p for p in plans if p.arc.related_pin == "A1")
    slew = plan.slews[5] + (plan.slews[6] - plan.slews[5]) * 5 / 6
    load = plan.loads[4] + (plan.loads[5] - plan.loads[4]) * 3 / 4
    plan = replace(plan, slews=np.array([slew]), loads=np.array([load]))
    shares = last_step_shares(gate_bench(kit, corner, header, plan, tmp_path), 0, [0])
    assert len(shares) == 2 * len(plan.arc.side_states)
    assert min(shares) >= 0.05 and max(shares) <= 1.0, shares


@pytest.mark.ngspice
def test_short_ramp_under_the_step_limit_keeps_its_last_step(tmp_path):
    """mux2i_1 S to Y at tt_025C_1v80 on a 16.67 ps ramp, where ngspice's grid falls on whole steps past the ramp."""
    kit = open_kit()
    corner = parse_corner("tt_025C_1v80")
    header, _, plans = plan_corner(kit, corner, ["mux2i_1"])
    plan = next(p for p in plans if p.arc.related_pin == "S")
    plan = replace(plan, slews=np.array([0.01]))
    shares = last_step_shares(gate_bench(kit, corner, header, plan, tmp_path), 0, range(len(plan.loads)))
    assert len(shares) == 2 * len(plan.arc.side_states) * len(plan.loads)
    assert min(shares) >= 0.05, sorted(shares)[:4]
