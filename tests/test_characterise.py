# ---------------------------------------------------------------------------
# test_characterise.py    benches, worst states and a second simulation
# ---------------------------------------------------------------------------

import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from scaling_audit import decks
from scaling_audit.arcs import Arc, SideState
from scaling_audit.cache import Cache, ngspice_version
from scaling_audit.benches.bench import ArcPlan, ArcResult, Bench, CharacteriseError, expected_windows
from scaling_audit.benches.run import render_bench
from scaling_audit.characterise import ArcTask, characterise_arc, worst_tables
from scaling_audit.planning import plan_corner
from scaling_audit.shipped_tables import clipped_index
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.liberty.read import read_header

from conftest import NETLISTS, small_plan

HEADER_40PCT = Path(__file__).resolve().parent / "cases" / "header_40pct.lib"


# ---------------------------------------------------------------------------
# Ramp and index
# ---------------------------------------------------------------------------

def test_ramp_length():
    # 40% delay, 30/70% slew, derate 0.5: a 0.2 ns table slew spans
    # 0.2 x 0.5 = 0.1 ns between thresholds, so the ramp lasts 0.1 / (0.7 - 0.3) = 0.25 ns
    header = read_header(HEADER_40PCT)
    _, _, plan = small_plan(slews=(0.2,))
    bench = Bench(plan, parse_corner("tt_025C_1v80"), header, Path("x"), Path("y"), Path("z"),
                  np.zeros((1, 1, 1)), np.zeros((1, 1, 1)), np.ones((1, 1, 1), dtype=bool))
    rise, fall = bench.ramps()
    assert rise[0] == pytest.approx(0.25e-9 * header.time_unit / 1e-9, rel=1e-12)
    assert fall[0] == pytest.approx(rise[0], rel=1e-12)


def test_clipped_index_keeps_the_shared_range():
    # Shared range is 0.02 to 1.2: 0.01 clips up, 1.5 clips down
    index = np.array([0.01, 0.05, 0.5, 1.5])
    others = [np.array([0.02, 0.4, 1.5]), np.array([0.01, 0.3, 1.2])]
    assert list(clipped_index(index, others)) == [0.02, 0.05, 0.5, 1.2]


def test_clipped_index_with_no_shared_range_fails():
    with pytest.raises(CharacteriseError):
        clipped_index(np.array([0.1, 1.0]), [np.array([0.1, 0.2]), np.array([0.3, 0.4])])


# ---------------------------------------------------------------------------
# Worst side state
# ---------------------------------------------------------------------------

def two_state_result(first: float, second: float) -> ArcResult:
    states = (SideState({"S": 0}, "negative"), SideState({"S": 1}, "negative"))
    arc = Arc("cell", "A", "Y", "negative_unate", "combinational", states)
    plan = ArcPlan("cell", arc, np.array([0.1]), np.array([0.01]), {})
    shape = (2, 2, 1, 1)
    delay = np.ones(shape) * 1e-11
    delay[0, 0, 0, 0] = first
    delay[1, 0, 0, 0] = second
    return ArcResult(plan, delay, np.ones(shape) * 2e-11, np.ones(shape))


@pytest.mark.parametrize("first, second, state", [(30e-12, 20e-12, 0), (20e-12, 30e-12, 1)])
def test_worst_state_picks_the_larger_in_both_orders(first, second, state):
    header = read_header(HEADER_40PCT)
    tables = worst_tables(two_state_result(first, second), header)
    # Input rise of a negative arc is the output fall
    assert tables.tables["cell_fall"][0, 0] == pytest.approx(30e-12 / header.time_unit)
    assert tables.states["cell_fall"][0, 0] == state


def test_worst_state_with_a_hole_fails():
    header = read_header(HEADER_40PCT)
    result = two_state_result(30e-12, np.nan)
    with pytest.raises(CharacteriseError):
        worst_tables(result, header)


# ---------------------------------------------------------------------------
# Thermometer
# ---------------------------------------------------------------------------

def test_thermometer_reading():
    # 1 V over 1 kohm x (1 + 0.001 x (125 - 27)) = 1.098 kohm gives 0.91075 mA
    assert decks.thermometer_temperature(-1.0 / 1098.0) == pytest.approx(125.0, abs=1e-9)
    with pytest.raises(decks.DeckError):
        decks.check_temperature(-1.0 / 1098.0, 124.8)
    decks.check_temperature(-1.0 / 1098.0, 124.95)


@pytest.mark.ngspice
def test_reset_after_option_temp_is_refused(tmp_path):
    kit = open_kit()
    text = "\n".join([
        "* thermometer with a reset after option temp",
        f'.lib "{kit.model_library()}" tt',
        "vtherm therm 0 1",
        "rtherm therm 0 1k tc1=0.001",
        ".control",
        "option temp=85",
        "reset",
        "op",
        "print i(vtherm)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"

    # Refused as text
    with pytest.raises(decks.DeckError, match="reset"):
        decks.check_control(text)

    # Refused by the thermometer when run
    deck = tmp_path / "reset.sp"
    deck.write_text(text)
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    match = re.search(r"i\(vtherm\)\s*=\s*(\S+)", output)
    assert match, output[-2000:]
    with pytest.raises(decks.DeckError, match="thermometer"):
        decks.check_temperature(float(match.group(1)), 85.0)


def test_deck_loads_the_model_library_once():
    with pytest.raises(decks.DeckError, match="exactly once"):
        decks.check_control('.lib "a" tt\n.lib "a" ss\n')


def test_template_value_missing_or_unused_fails():
    with pytest.raises(decks.DeckError, match="needs 'b'"):
        decks.render("{{a}} {{b}}", {"a": 1})
    with pytest.raises(decks.DeckError, match="not used"):
        decks.render("{{a}}", {"a": 1, "c": 2})


# ---------------------------------------------------------------------------
# Second simulation
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_delay_against_ngspice_meas(tmp_path):
    """One inv_1 point measured from the raw file and by ngspice's own meas on the same deck."""
    kit, header, plan = small_plan()
    corner = parse_corner("tt_025C_1v80")
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    result = characterise_arc(ArcTask(plan, corner, header, netlist, kit.model_library(), tmp_path / "run",
                                      Cache(tmp_path / "cache"), ngspice_version()))
    assert not result.holes, result.holes

    # Same deck, with a meas line after each of the two transients
    windows, steps = expected_windows(plan, header, 1)
    bench = Bench(plan, corner, header, netlist, kit.model_library(), tmp_path / "meas",
                  windows, steps, np.ones(windows.shape, dtype=bool))
    deck = render_bench(bench)
    half = 0.5 * corner.vdd
    rise_meas = f"            meas tran rise_in_fall_out trig v(n_a) val={half} rise=1 targ v(n_y) val={half} fall=1\n"
    fall_meas = f"            meas tran fall_in_rise_out trig v(n_a) val={half} fall=1 targ v(n_y) val={half} rise=1\n"
    text = deck.read_text()
    first = "            write point_"
    second = "            set appendwrite\n"
    assert text.count(first) == 2 and text.count(second) == 1
    text = text.replace(second, fall_meas + second)
    text = text.replace(first, rise_meas + first, 1)
    deck.write_text(text)
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True).stdout
    found = dict(re.findall(r"^(rise_in_fall_out|fall_in_rise_out)\s*=\s*(\S+)", output, re.MULTILINE))
    assert len(found) == 2, output[-2000:]

    # Tables thresholds are 50%, so meas and the raw-file measurement must agree to 0.05 ps
    assert header.thresholds.input_rise == header.thresholds.output_fall == 0.5
    assert result.delay[0, 0, 0, 0] == pytest.approx(float(found["rise_in_fall_out"]), abs=0.05e-12)
    assert result.delay[0, 1, 0, 0] == pytest.approx(float(found["fall_in_rise_out"]), abs=0.05e-12)

    # A swapped edge would differ by far more than that
    assert abs(float(found["rise_in_fall_out"]) - float(found["fall_in_rise_out"])) > 1e-12


# ---------------------------------------------------------------------------
# Time step
# ---------------------------------------------------------------------------

def test_time_step_limits():
    from scaling_audit.benches.settings import EDGE_SAMPLES, STEP_LIMIT, time_step
    # 20 ps edge: sqrt(8 x 0.1 ps x 14.4 ps) = 3.39 ps, 20 / 25 = 0.8 ps, so 0.8 ps
    assert time_step(20e-12) == pytest.approx(20e-12 / EDGE_SAMPLES)
    # Just past 40 ps the coarse resolution applies, and the edge limit still binds
    assert time_step(41e-12) == pytest.approx(41e-12 / EDGE_SAMPLES)
    assert time_step(5e-9) == STEP_LIMIT


@pytest.mark.ngspice
def test_fast_edge_resolved_to_a_tenth_of_a_picosecond(tmp_path, monkeypatch):
    """inv_1 at the least slew and load, with the chosen step and with a 0.02 ps step."""
    from scaling_audit.benches import bench as bench_module
    kit, header, plan = small_plan(slews=(0.01,), loads=(0.0005,))
    corner = parse_corner("tt_025C_1v80")
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()

    def run(folder):
        return characterise_arc(ArcTask(plan, corner, header, netlist, kit.model_library(), tmp_path / folder,
                                        Cache(tmp_path / f"{folder}_cache"), ngspice_version()))

    chosen = run("chosen")
    monkeypatch.setattr(bench_module, "time_step", lambda slew: 0.02e-12)
    fine = run("fine")
    assert not chosen.holes and not fine.holes
    assert np.max(chosen.transition) < 40e-12
    assert np.max(np.abs(chosen.delay - fine.delay)) < 0.1e-12
    assert np.max(np.abs(chosen.transition - fine.transition)) < 0.1e-12


# ---------------------------------------------------------------------------
# Re-run of unsettled points
# ---------------------------------------------------------------------------

def run_with_window(tmp_path, monkeypatch, window):
    import scaling_audit.characterise as characterise
    kit, header, plan = small_plan(slews=(0.01,), loads=(0.02,))
    corner = parse_corner("tt_025C_1v80")
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    original, original_edges = characterise.expected_windows, characterise.edge_windows

    def fixed(plan, header, nstates):
        windows, steps = original(plan, header, nstates)
        return np.full(windows.shape, window), steps

    def fixed_edges(plan, header):
        windows, steps = original_edges(plan, header)
        return np.full(windows.shape, window), steps

    monkeypatch.setattr(characterise, "expected_windows", fixed)
    monkeypatch.setattr(characterise, "edge_windows", fixed_edges)
    return characterise_arc(ArcTask(plan, corner, header, netlist, kit.model_library(), tmp_path / "run",
                                    Cache(tmp_path / "cache"), ngspice_version()))


@pytest.mark.ngspice
def test_unsettled_point_is_run_again_with_twice_the_window(tmp_path, monkeypatch):
    # inv_1 into 20 fF has a rise slew near 200 ps and needs about 2.8 slews past
    # its 50% crossing to come within 1% of the rail, so 500 ps is short and 1 ns is not
    result = run_with_window(tmp_path, monkeypatch, 500e-12)
    assert result.runs == 2
    assert not result.holes, result.holes
    assert np.all(np.isfinite(result.delay))


@pytest.mark.ngspice
def test_point_still_unsettled_after_the_rerun_is_a_hole(tmp_path, monkeypatch):
    result = run_with_window(tmp_path, monkeypatch, 30e-12)
    assert result.runs == 2
    assert len(result.holes) == 1 and "not within 1%" in result.holes[0]
    assert np.all(np.isnan(result.delay))


# ---------------------------------------------------------------------------
# Flip-flop clock arcs
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_clock_to_q_at_one_point(tmp_path):
    """dfxtp_1 CLK to Q: each Q edge comes from its own transient and lands near the kit's table."""
    kit, header, plan = small_plan(cell="dfxtp_1", slews=(0.1,), loads=(0.005,))
    corner = parse_corner("tt_025C_1v80")
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    result = characterise_arc(ArcTask(plan, corner, header, netlist, kit.model_library(), tmp_path / "run",
                                      None, ngspice_version()))
    assert not result.holes, result.holes
    tables = worst_tables(result, header)
    for kind in ("cell_rise", "cell_fall"):
        shipped = plan.expected[kind]
        from scaling_audit.table import lookup
        assert tables.tables[kind][0, 0] == pytest.approx(lookup(shipped, 0.1, 0.005), rel=0.25)


@pytest.mark.ngspice
def test_clock_to_q_without_a_q_edge_is_refused(tmp_path):
    """D held low instead of toggled: Q never rises at the measured edge, so the point is a hole."""
    kit, header, plan = small_plan(cell="dfxtp_1", slews=(0.1,), loads=(0.005,))
    held = SideState({"D": 0}, "positive", None)
    arc = replace(plan.arc, side_states=(held,))
    plan = ArcPlan(plan.cell, arc, plan.slews, plan.loads, plan.expected)
    corner = parse_corner("tt_025C_1v80")
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    result = characterise_arc(ArcTask(plan, corner, header, netlist, kit.model_library(), tmp_path / "run",
                                      None, ngspice_version()))
    assert len(result.holes) == 1
    assert np.all(np.isnan(result.delay))


@pytest.mark.parametrize("cell, related, output", [("fa_1", "A", "SUM"), ("a2111oi_2", "B1", "Y")])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_state_of_the_kit_arcs(cell, related, output, reverse):
    """Unequal delays over the real side states of fa_1 and a2111oi_2 pick the larger, in both orders."""
    kit = open_kit()
    header, _, plans = plan_corner(kit, parse_corner("tt_025C_1v80"), [cell])
    plan = next(p for p in plans if p.arc.related_pin == related and p.arc.output_pin == output)
    states = len(plan.arc.side_states)
    assert states >= 2
    small = ArcPlan(plan.cell, plan.arc, np.array([0.1]), np.array([0.01]), plan.expected)
    delays = np.arange(1, states + 1, dtype=float) * 10e-12
    if reverse:
        delays = delays[::-1]
    shape = (states, 2, 1, 1)
    delay = np.broadcast_to(delays[:, None, None, None], shape).copy()
    result = ArcResult(small, delay, np.full(shape, 5e-12), np.ones(shape))
    tables = worst_tables(result, header)
    worst = int(np.argmax(delays))
    edge = "cell_rise" if plan.arc.side_states[worst].sense == "positive" else "cell_fall"
    assert tables.tables[edge][0, 0] == pytest.approx(delays.max() / header.time_unit)
    assert tables.states[edge][0, 0] == worst


# ---------------------------------------------------------------------------
# Slow ramp at ss_100C_1v40
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_mux2i_1_slow_ramp_point_at_ss_100C_1v40(tmp_path):
    """A1 to Y at slew 8.8604 ns and load 0.062214 pF, the point that stopped with 'Timestep too small'.

    At commit 170c3b7 one transient held both input edges, and its stop time
    fell 2.5e-21 s past the settled step grid. That last step was too short for
    the charge of the gates on S to converge, so ngspice cut it to 2.5e-23 s
    and stopped on the branch of the S side source, in both side states.
    """
    kit = open_kit()
    header, _, plans = plan_corner(kit, parse_corner("ss_100C_1v40"), ["mux2i_1"])
    plan = next(p for p in plans if p.arc.related_pin == "A1")
    # Refined points: 5/6 of the last slew interval, 3/4 of the fifth load interval
    slew = plan.slews[5] + (plan.slews[6] - plan.slews[5]) * 5 / 6
    load = plan.loads[4] + (plan.loads[5] - plan.loads[4]) * 3 / 4
    assert slew == pytest.approx(8.8604, abs=1e-4) and load == pytest.approx(0.062214, abs=1e-6)
    point = replace(plan, slews=np.array([slew]), loads=np.array([load]))
    assert [state.label for state in point.arc.side_states] == ["A0=0 S=1", "A0=1 S=1"]

    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    result = characterise_arc(ArcTask(point, parse_corner("ss_100C_1v40"), header, netlist, kit.model_library(),
                                      tmp_path / "run", None, ngspice_version()))
    assert not result.holes, result.holes
    assert result.runs == 1
    assert np.all(np.isfinite(result.delay)) and np.all(result.delay > 0)
    assert np.all(np.isfinite(result.transition)) and np.all(result.transition > 0)
