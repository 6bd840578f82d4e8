# ---------------------------------------------------------------------------
# test_sequential.py    flip-flop bench from the stored state
# ---------------------------------------------------------------------------

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from scaling_audit import sweeps
from scaling_audit.benches import sequential
from scaling_audit.benches.bench import ArcResult, Bench, StartError, check_start, edge_windows, expected_windows, own_steps
from scaling_audit.benches.settings import STEP_LIMIT, TAIL
from scaling_audit.benches.run import render_bench, run_bench, run_levels
from scaling_audit.cache import Cache, ngspice_version
from scaling_audit.characterise import ArcTask, characterise_arc
from scaling_audit.corners import parse_corner
from scaling_audit.findings import temperature
from scaling_audit.findings.shipped import arc_in, evaluation_points, read_corner
from scaling_audit.kit import open_kit
from scaling_audit.rawfile import read_raw

from conftest import CASES, NETLISTS, hand_deck, small_plan, within

REFERENCE = CASES / "sequential_reference.json"


def flop_bench(cell: str, corner: str, slews, loads, folder: Path) -> Bench:
    kit, header, plan = small_plan(cell, corner, slews, loads)
    nstates = len(plan.arc.side_states)
    windows, steps = expected_windows(plan, header, nstates)
    edge_window, edge_step = edge_windows(plan, header)
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    return Bench(plan, parse_corner(corner), header, netlist, kit.model_library(), folder, windows, steps,
                 np.ones(windows.shape, dtype=bool), edge_windows=edge_window[None], edge_steps=edge_step[None],
                 own_steps=own_steps(plan, header)[None])


def run_flop(cell: str, corner: str, slews, loads, folder: Path):
    kit, header, plan = small_plan(cell, corner, slews, loads)
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    return characterise_arc(ArcTask(plan, parse_corner(corner), header, netlist, kit.model_library(), folder, None,
                                    "ngspice"))


# ---------------------------------------------------------------------------
# Start check
# ---------------------------------------------------------------------------

def test_start_within_one_percent_passes_and_just_past_fails():
    plot = {"v(q)": np.array([0.0127, 0.5]), "v(xdut.a)": np.array([1.2673, 1.28])}
    check_start(plot, [("v(q)", 0.0), ("v(xdut.a)", 1.28)], 1.28, "point")
    plot["v(q)"][0] = 0.0129
    with pytest.raises(StartError, match="v\\(q\\) starts at 0.0129 V"):
        check_start(plot, [("v(q)", 0.0), ("v(xdut.a)", 1.28)], 1.28, "point")


def test_metastable_start_is_refused():
    """Slave nodes at 0.54 and 0.56 V, as a nodeset on Q alone left them at ss_n40C_1v28."""
    plot = {"v(q)": np.array([0.0]), "v(xdut.a)": np.array([0.54]), "v(xdut.b)": np.array([0.56])}
    with pytest.raises(StartError, match="v\\(xdut.a\\) starts at 0.5400 V"):
        check_start(plot, [("v(q)", 0.0), ("v(xdut.a)", 0.0), ("v(xdut.b)", 1.28)], 1.28, "point")


@pytest.mark.parametrize("plot", [{}, {"v(q)": np.array([])}, {"v(q)": np.array([np.nan])}],
                         ids=["missing", "empty", "nan"])
def test_missing_or_garbled_start_fails(plot):
    with pytest.raises(Exception, match="v\\(q\\)"):
        check_start(plot, [("v(q)", 0.0)], 1.8, "point")


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_one_deck_a_stored_level(tmp_path):
    bench = flop_bench("dfxtp_1", "tt_025C_1v80", [0.01, 1.5], [0.0005, 0.162058], tmp_path)
    decks = render_bench(bench)
    assert [deck.parent.name for deck in decks] == ["q_rise", "q_fall"]
    nodes = sequential.latch_nodes(bench)
    for number, deck in enumerate(decks):
        text = deck.read_text()
        assert nodes.start("xdut", number, 1.8) in text
        assert text.count("tran $&hnow $&stop 0 $&hmax") == 1
        before, after = ("0", "$&vnow") if number == 0 else ("$&vnow", "0")
        assert f"alter @vdata_d[pwl] = [ 0 {before} $&toggle {before} $&toggled {after} ]" in text


def test_stop_follows_the_measured_window(tmp_path):
    bench = flop_bench("dfxtp_1", "tt_025C_1v80", [0.01, 1.5], [0.0005, 0.162058], tmp_path)
    rise, fall = bench.ramps()
    for number in (0, 1):
        for i in range(2):
            for j in range(2):
                stop = sequential.transient_stop(bench, 0, 0, number, i, j)
                edge = sequential.clock_edge_at(rise[i], fall[i], bench.windows[0, i, j])
                end = edge + rise[i] + bench.window(0, number, i, j)
                assert end < stop < end + TAIL + 2 * STEP_LIMIT


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("corner", ["ss_n40C_1v28", "ss_085C_1v52"])
@pytest.mark.parametrize("cell", ["dfxtp_1", "sdfxtp_1"])
def test_q_and_storage_nodes_start_at_each_stored_level(cell, corner, tmp_path):
    """Where a nodeset on Q alone can land on the latch's metastable point, both storage nodes steer the start."""
    bench = flop_bench(cell, corner, [0.01], [0.0005], tmp_path)
    if cell == "sdfxtp_1":
        assert {state.assignment.get("SCE") for state in bench.plan.arc.side_states} == {0, 1}
    nodes = sequential.latch_nodes(bench)
    run = run_levels(render_bench(bench), list(range(len(bench.plan.arc.side_states))), tmp_path)
    vdd = bench.corner.vdd
    for state in range(len(bench.plan.arc.side_states)):
        index = bench.flat(state, 0, 0)
        assert run.failure(index) is None, run.failure(index)
        plots = read_raw(run.points[index])
        for number, plot in enumerate(plots):
            q = float(np.real(plot["v(n_q)"])[0])
            assert abs(q - number * vdd) <= 0.01 * vdd
            for path, (_, volts) in zip(nodes.paths("xdut"), nodes.levels(number, vdd)):
                assert abs(float(np.real(plot[f"v({path})"])[0]) - volts) <= 0.01 * vdd
            # Q keeps its level through the first clock edge and switches at the measured one
            assert abs(float(np.real(plot["v(n_q)"])[-1]) - (1 - number) * vdd) <= 0.01 * vdd


@pytest.mark.ngspice
def test_nodeset_of_the_captured_level_is_a_failed_point(tmp_path, monkeypatch):
    """The Q rise deck told to store the captured level: the start check names Q, and no value is written."""
    bench = flop_bench("dfxtp_1", "tt_025C_1v80", [0.01], [0.0005], tmp_path)
    nodes = sequential.latch_nodes(bench)
    decks = render_bench(bench)
    text = decks[0].read_text()
    decks[0].write_text(text.replace(nodes.start("xdut", 0, 1.8), nodes.start("xdut", 1, 1.8)))
    monkeypatch.setattr(sequential, "render", lambda _: decks)
    shape = (1, 2, 1, 1)
    result = ArcResult(bench.plan, np.full(shape, np.nan), np.full(shape, np.nan), np.full(shape, np.nan))
    run_bench(bench, [result], final=True)
    assert np.all(np.isnan(result.delay))
    assert len(result.holes) == 1 and "v(n_q) starts at" in result.holes[0], result.holes


@pytest.mark.ngspice
def test_clock_to_q_against_a_long_low_clock(tmp_path):
    """The second simulation: a hand-written deck clocked twice, 20 ns apart, measured with meas."""
    kit, header, plan = small_plan("dfxtp_1", "tt_025C_1v80", [0.01], [0.0005])
    result = run_flop("dfxtp_1", "tt_025C_1v80", [0.01], [0.0005], tmp_path / "bench")
    assert not result.holes, result.holes
    ramp = float(flop_bench("dfxtp_1", "tt_025C_1v80", [0.01], [0.0005], tmp_path).ramps()[0][0])
    rise, fall = hand_deck(tmp_path, "dfxtp_1_long_low.sp", {
        "MODELS": str(kit.model_library()), "NETLIST": str((NETLISTS / f"{plan.cell}.spice").resolve()),
        "VDD": "1.8", "HALF": "0.9", "TEMP": "25", "RAMP": f"{ramp:.9g}", "LOAD": "0.5f", "STEP": "0.5p",
        "STOP": "22n"})
    # Q rise and Q fall differ by about 15 ps here, so a swapped edge misses by far more than 1 ps
    assert result.delay[0, 0, 0, 0] == pytest.approx(rise, abs=1e-12)
    assert result.delay[0, 1, 0, 0] == pytest.approx(fall, abs=1e-12)
    assert abs(rise - fall) > 5e-12


@pytest.mark.ngspice
def test_clock_to_q_within_the_long_low_reference(tmp_path):
    """dfxtp_1 at both CI corners against the first-edge bench of commit cd8fc29 run with a 50 ns low time.

    The fixture also holds sdfxtp_1, whose four side states cost four times
    as much; its comparison stands in the report on the flip-flop start state.
    """
    reference = json.loads(REFERENCE.read_text())
    jobs = [("dfxtp_1", corner) for corner in reference["cells"]["dfxtp_1"]]

    def run(job):
        cell, corner = job
        values = reference["cells"][cell][corner]
        return run_flop(cell, corner, values["slews"], values["loads"], tmp_path / cell / corner)

    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))
    for (cell, corner), result in results.items():
        assert not result.holes, result.holes
        values = reference["cells"][cell][corner]
        old = np.array(values["delay"])
        assert result.delay.shape == old.shape
        assert np.all(within(result.delay, old)), (cell, corner, np.max(np.abs(result.delay - old)))


@pytest.mark.ngspice
def test_temperature_holes_of_sdfxtp_1_at_ff_run(tmp_path):
    """The first pass of the temperature finding at sdfxtp_1's two holes: ff, -40 and 125 C, 1.56 and 1.95 V."""
    kit = open_kit()
    low_name, high_name = temperature.point_corners("ff")
    name = kit.cell_name("sdfxtp_1")
    low = read_corner(kit.liberty(low_name), low_name, [name])
    high = read_corner(kit.liberty(high_name), high_name, [name])
    key = next(key for key in sorted(low.arcs) if key[1].startswith("CLK_"))
    slews, loads = evaluation_points(arc_in(low, key).tables["cell_rise"], arc_in(high, key).tables["cell_rise"])
    slews, loads, _ = temperature.chosen_points(slews, loads, "grid")
    assert slews[1] == pytest.approx(0.053133, abs=1e-6) and loads[0] == pytest.approx(0.0005)
    arc = arc_in(low, key).arc
    wanted = np.zeros((len(arc.side_states), len(slews), len(loads)), dtype=bool)
    wanted[:, 1, 0] = True
    supplies = temperature.shipped_supplies("ff")
    found = sweeps.direct_deck(kit, "ff", (-40.0, 125.0), (supplies[0], supplies[-1]), name, arc, slews, loads,
                               NETLISTS, tmp_path, wanted)
    assert not found.holes, found.holes
    assert np.all(np.isfinite(found.delay[:, :, :, :, 1, 0]))


@pytest.mark.ngspice
def test_flip_flop_point_from_the_cache(tmp_path):
    """Both decks of a bench make one cache key, and the second run reads the first one's values."""
    kit, header, plan = small_plan("dfxtp_1", "tt_025C_1v80", [0.01], [0.0005])
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    store = Cache(tmp_path / "cache")

    def run(folder):
        return characterise_arc(ArcTask(plan, parse_corner("tt_025C_1v80"), header, netlist, kit.model_library(),
                                        tmp_path / folder, store, ngspice_version()))

    first, second = run("first"), run("second")
    assert not first.holes and not first.from_cache
    assert second.from_cache
    assert np.array_equal(first.delay, second.delay) and np.array_equal(first.transition, second.transition)
