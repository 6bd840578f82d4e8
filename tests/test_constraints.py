# ---------------------------------------------------------------------------
# test_constraints.py    setup and hold search, tables and Liberty groups
# ---------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from scaling_audit import constraints
from scaling_audit.constraints import (RESOLUTION, SHARE, Bench, ConstraintError, Probe, Search, largest_constraint,
                                       measure_probe, run_search)
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.liberty.read import LibertyError, read_cells
from scaling_audit.liberty.write import WriteError, WrittenArc, WrittenCell, WrittenConstraint, lef_areas
from scaling_audit.measure import MeasureError
from scaling_audit.refine import refine

from conftest import assert_opensta_reads, typical_cell, write_sample

PS = 1e-12
REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"


# ---------------------------------------------------------------------------
# Search on made-up pushout curves
# ---------------------------------------------------------------------------

def exponential(root: float, tau: float, dead: float):
    """Pushout that falls by e every tau and reaches the share at root; no capture below dead."""
    def pushout(offset):
        if offset < dead:
            return None
        return SHARE * math.exp(-(offset - root) / tau)
    return pushout


@pytest.mark.parametrize("root, tau, dead, guess", [
    (73.25, 25.0, 30.0, 51.0),       # setup, gentle curve, guess 22 ps early
    (-31.55, 1.5, -35.1, -28.5),     # hold, steep curve next to failed captures
    (500.0, 100.0, 300.0, 100.0),    # guess 400 ps off
])
def test_search_stops_inside_resolution(root, tau, dead, guess):
    search = Search(guess * PS, 20 * PS, -2000 * PS, 2000 * PS)
    value = run_search(search, exponential(root * PS, tau * PS, dead * PS))
    fail, ok = search.bracket()
    assert ok - fail <= RESOLUTION
    assert fail < root * PS <= ok
    assert value == ok
    assert 0 <= value - root * PS <= RESOLUTION
    assert len(search.tried) <= 16


def test_search_done_just_inside_and_outside_resolution():
    search = Search(0.0, 20 * PS, -1e-9, 1e-9)
    search.record(0.0, 0.2)
    search.record(RESOLUTION * 1.02, 0.05)
    assert not search.done
    with pytest.raises(ConstraintError, match="not reached"):
        search.value
    search.record(RESOLUTION * 0.98, 0.09)
    assert search.done
    assert search.value == RESOLUTION * 0.98


def test_failed_capture_counts_as_beyond_the_share():
    search = Search(0.0, 20 * PS, -1e-9, 1e-9)
    search.record(-5 * PS, None)
    search.record(5 * PS, 0.0)
    assert search.bracket() == (-5 * PS, 5 * PS)
    search.record(0.0, SHARE * 1.001)
    assert search.bracket() == (0.0, 5 * PS)


def test_curve_that_never_reaches_the_share_fails():
    search = Search(0.0, 20 * PS, -300 * PS, 300 * PS)
    with pytest.raises(ConstraintError, match="never reaches the share"):
        run_search(search, lambda offset: 0.5 * SHARE)
    assert min(search.tried) == pytest.approx(-300 * PS)


def test_curve_that_never_settles_fails():
    search = Search(0.0, 20 * PS, -300 * PS, 300 * PS)
    with pytest.raises(ConstraintError, match="stays beyond"):
        run_search(search, lambda offset: None)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_garbled_pushout_fails(bad):
    search = Search(0.0, 20 * PS, -1e-9, 1e-9)
    with pytest.raises(ConstraintError, match="pushout"):
        search.record(0.0, bad)


def test_search_limits_must_be_usable():
    with pytest.raises(ConstraintError, match="not usable"):
        Search(0.0, 20 * PS, 1e-9, -1e-9)


def bent(root: float, tau: float, bend: float, dead: float):
    """Pushout whose log falls faster with the offset below the root, as measured CLK to Q curves do."""
    def pushout(offset):
        if offset < dead:
            return None
        x = offset - root
        return SHARE * math.exp(-x / tau + (x / bend) ** 2)
    return pushout


@pytest.mark.parametrize("root, tau, bend, dead, guess", [
    (73.23, 28.0, 40.0, 31.0, 78.0),        # setup of a rising D at (0.01, 0.01) ns
    (-33.56, 15.0, 20.0, -70.0, -40.0),     # hold of a falling D
    (254.54, 30.0, 60.0, 150.0, 240.0),
])
def test_search_on_a_bent_curve_closes_in_few_probes(root, tau, bend, dead, guess):
    search = Search(guess * PS, 20 * PS, -2000 * PS, 2000 * PS)
    value = run_search(search, bent(root * PS, tau * PS, bend * PS, dead * PS))
    assert 0 <= value - root * PS <= RESOLUTION
    assert search.rounds <= 4
    assert len(search.tried) <= 3 + 2 * 3


def test_close_round_spans_just_under_the_resolution():
    # Probes on an exact exponential predict the crossing exactly, so the pair straddles it
    pushout = exponential(10 * PS, 5 * PS, -100 * PS)
    search = Search(0.0, 20 * PS, -1e-9, 1e-9)
    for offset in (8 * PS, 9.9 * PS, 10.4 * PS):
        search.record(offset, pushout(offset))
    low, high = search.next_offsets()
    assert high - low <= RESOLUTION
    assert high - low == pytest.approx(constraints.CLOSE * RESOLUTION)
    assert low < 10 * PS < high


@pytest.mark.parametrize("shrink, thirds", [(0.51, True), (0.49, False)])
def test_thirds_after_two_rounds_that_did_not_halve(shrink, thirds):
    pushout = exponential(10 * PS, 5 * PS, -100 * PS)
    search = Search(0.0, 20 * PS, -1e-9, 1e-9)
    for offset in (0.0, 20 * PS):
        search.record(offset, pushout(offset))
    width = 20 * PS
    search.widths = [width / shrink ** 2 * 1.0001, width / shrink]
    search.rounds = 2
    offsets = search.next_offsets()
    assert (offsets == pytest.approx([width / 3, 2 * width / 3], abs=1e-18)) == thirds


@pytest.mark.parametrize("points", [
    [(-1.0, 0.5), (0.5, -0.25), (2.0, 3.5)],
    [(2.0, 3.5), (-1.0, 0.5), (0.5, -0.25)],
])
def test_parabola_crossing_by_hand(points):
    # y = x^2 - 0.5 crosses 0 at sqrt(0.5) = 0.70711 between 0.5 and 2
    assert constraints.parabola_crossing(points, 0.0, 0.5, 2.0) == pytest.approx(math.sqrt(0.5), rel=1e-12)
    # Both crossings inside the interval give no answer, and so does a parabola that never reaches the target
    assert constraints.parabola_crossing(points, 0.0, -2.0, 2.0) is None
    assert constraints.parabola_crossing(points, -1.0, 0.5, 2.0) is None


def test_parabola_of_three_points_on_a_line():
    points = [(0.0, 1.0), (1.0, 0.0), (3.0, -2.0)]
    assert constraints.parabola_crossing(points, 0.5, 0.0, 1.0) == pytest.approx(0.5, rel=1e-12)


# ---------------------------------------------------------------------------
# Largest constraint over side states
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ({0: 30.0, 1: 45.0}, (45.0, 1)),
    ({0: 45.0, 1: 30.0}, (45.0, 0)),
    ({0: -20.0, 1: -35.0}, (-20.0, 0)),
    ({0: -35.0, 1: -20.0}, (-20.0, 1)),
])
def test_largest_constraint_over_states(values, expected):
    assert largest_constraint(values) == expected


@pytest.mark.parametrize("values", [{}, {0: math.nan, 1: 1.0}, {0: "1.0"}, {0: None}])
def test_largest_constraint_refuses_garbled_values(values):
    with pytest.raises(ConstraintError):
        largest_constraint(values)


# ---------------------------------------------------------------------------
# Refinement floor
# ---------------------------------------------------------------------------

def bent_measure(bend_ps: float):
    """Constraint tables linear but for a bend of bend_ps at the middle of the first axis."""
    def measure(points):
        found = {}
        for slew, load in points:
            extra = bend_ps * 1e-3 * max(0.0, 1.0 - abs(slew - 0.5) / 0.5)
            base = 0.02 + 0.01 * slew + 0.005 * load
            found[(slew, load)] = {kind: base + extra for kind in constraints.KINDS}
        return found
    return measure


@pytest.mark.parametrize("floor_ps, refined", [(1.21, False), (1.19, True)])
def test_refinement_floor_just_past_the_miss(floor_ps, refined):
    # A 1.2 ps bend at the middle of [0, 1] misses the straight table by 1.2 ps,
    # above the quarter bound of 0.5 ps
    result = refine([0.0, 1.0], [0.0, 1.0], bent_measure(1.2), 1e-9, kinds=constraints.KINDS,
                    floor=floor_ps * 1e-3)
    assert bool(result.added_slews) == refined
    assert result.ok


def test_refinement_floor_is_four_resolutions():
    assert constraints.REFINE_FLOOR == pytest.approx(4 * RESOLUTION)
    assert constraints.REFINE_FLOOR < 0.5 * PS


# ---------------------------------------------------------------------------
# Bench levels and measurement
# ---------------------------------------------------------------------------

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def dfxtp_plan():
    from scaling_audit.planning import plan_corner
    kit = open_kit()
    corner = parse_corner(CORNER)
    header, library, plans = plan_corner(kit, corner, ["dfxtp_1"])
    return header, constraints.plan_constraints(kit, corner, library, plans)[0]


def test_plan_follows_the_kit_constraint_index(dfxtp_plan):
    header, plan = dfxtp_plan
    assert plan.pin == "D" and plan.clock == "CLK" and plan.output == "Q"
    assert np.allclose(plan.clock_slews, [0.01, 0.5, 1.5])
    assert np.allclose(plan.data_slews, [0.01, 0.5, 1.5])
    assert plan.load == pytest.approx(0.0005)


@pytest.mark.parametrize("kind, edge, levels, q_from, q_to", [
    ("setup", "rise", (0, 0, 1), 0, 1),
    ("setup", "fall", (1, 1, 0), 1, 0),
    ("hold", "rise", (1, 0, 1), 1, 0),
    ("hold", "fall", (0, 1, 0), 0, 1),
])
def test_probe_levels(dfxtp_plan, kind, edge, levels, q_from, q_to):
    header, plan = dfxtp_plan
    bench = Bench(plan, parse_corner(CORNER), header)
    probe = Probe(0, 0.01, 0.01, kind, edge, 40 * PS)
    timing = bench.timing(probe)
    assert timing.levels == levels
    assert (timing.q_from, timing.q_to) == (q_from, q_to)

    # The data edge crosses its threshold the offset before or after the clock
    crossing = timing.edge_at + 0.5 * timing.ramp
    sign = -1 if kind == "setup" else 1
    assert crossing == pytest.approx(timing.clock_at + sign * 40 * PS, abs=1e-16)


def test_probe_outside_the_bench_fails(dfxtp_plan):
    header, plan = dfxtp_plan
    bench = Bench(plan, parse_corner(CORNER), header)
    low, high = bench.limits(0.01, 0.01, "setup", "rise")
    with pytest.raises(ConstraintError, match="outside"):
        bench.timing(Probe(0, 0.01, 0.01, "setup", "rise", high + 1 * PS))
    with pytest.raises(ConstraintError, match="not setup, hold or nominal"):
        bench.timing(Probe(0, 0.01, 0.01, "recovery", "rise", 0.0))


# ---------------------------------------------------------------------------
# Fine-step zone and clock low time
# ---------------------------------------------------------------------------

def test_zone_of_a_nominal_run_and_of_a_slow_data_ramp(dfxtp_plan):
    header, plan = dfxtp_plan
    bench = Bench(plan, parse_corner(CORNER), header)
    nominal = bench.timing(Probe(0, 0.5, None, "nominal", "rise"))
    start, stop = nominal.zone
    assert start == pytest.approx(nominal.second + constraints.ZONE_START * nominal.rise, abs=1e-18)
    delay, slew = bench.expected(0.5)
    assert stop == pytest.approx(nominal.clock_at + (1 + constraints.ZONE_PUSHOUT) * delay
                                 + constraints.ZONE_SLEWS * slew + constraints.ZONE_STEPS * nominal.step, abs=1e-18)
    assert stop < nominal.stop

    # A 1.5 ns data ramp (2.5 ns long) 250 ps ahead of the clock opens the zone on the data ramp
    setup = bench.timing(Probe(0, 0.01, 1.5, "setup", "rise", 250 * PS))
    crossing = setup.edge_at + 0.5 * setup.ramp
    assert setup.ramp == pytest.approx(2.5e-9)
    assert setup.zone[0] == pytest.approx(max(setup.edge_at, crossing - constraints.ZONE_LEAD * setup.ramp), abs=1e-18)
    assert setup.zone[0] < setup.second


def test_toggle_zone_covers_the_clock_fall(dfxtp_plan, tmp_path):
    header, plan = dfxtp_plan
    probe = Probe(0, 0.01, 0.01, "hold", "rise", -30 * PS)
    zoned = Bench(plan, parse_corner(CORNER), header).timing(probe)
    assert zoned.toggled == (zoned.clock[2], zoned.clock[3] + constraints.TOGGLE_ZONE)
    assert zoned.clock[2] == zoned.toggle
    assert zoned.toggled[1] < zoned.zone[0]
    assert Bench(plan, parse_corner(CORNER), header, zoned=False).timing(probe).toggled is None


def test_zone_leaves_room_before_a_short_clock_ramp():
    # At ss_085C_1v52 the guard of a 1.22 ps step is 4.4 ps, more than the 3.3 ps between
    # 30% and 50% of a 0.01 ns clock ramp, so the zone starts earlier on that ramp
    from scaling_audit.planning import plan_corner
    kit = open_kit()
    corner = parse_corner("ss_085C_1v52")
    header, library, plans = plan_corner(kit, corner, ["dfxtp_1"])
    bench = Bench(constraints.plan_constraints(kit, corner, library, plans)[0], corner, header)
    short = bench.timing(Probe(0, 0.01, None, "nominal", "rise"))
    assert short.zone[0] == pytest.approx(short.clock_at - constraints.ZONE_ROOM * constraints.ZONE_SPACING * short.step,
                                          abs=1e-18)
    assert short.clock_at - short.zone[0] > bench.guard(0.01)
    long = bench.timing(Probe(0, 0.255, None, "nominal", "rise"))
    assert long.zone[0] == pytest.approx(long.second + constraints.ZONE_START * long.rise, abs=1e-18)


def test_clock_stays_low_one_data_ramp_longer(dfxtp_plan):
    header, plan = dfxtp_plan
    bench = Bench(plan, parse_corner(CORNER), header)
    nominal = bench.timing(Probe(0, 0.01, None, "nominal", "rise"))
    slow = bench.timing(Probe(0, 0.01, 1.5, "setup", "fall", 600 * PS))
    assert slow.second - nominal.second == pytest.approx(2.5e-9, abs=1e-18)
    assert slow.clock[:4] == nominal.clock[:4]


def test_every_ss_kit_point_leaves_room_for_the_shipped_value():
    # At ss_085C_1v52 a 5 ns data ramp is 8.3 ns long, longer than the clock's settling time
    from scaling_audit.planning import plan_corner
    kit = open_kit()
    corner = parse_corner("ss_085C_1v52")
    header, library, plans = plan_corner(kit, corner, ["dfxtp_1"])
    plan = constraints.plan_constraints(kit, corner, library, plans)[0]
    bench = Bench(plan, corner, header)
    for clock in plan.clock_slews:
        for data in plan.data_slews:
            for kind in constraints.KINDS:
                group, edge = kind.split("_")
                low, high = bench.limits(clock, data, group, edge)
                shipped = constraints.guess(plan, kind, clock, data, header.time_unit)
                assert low + 100 * PS < shipped < high - 100 * PS, (clock, data, kind)


def test_uniform_bench_writes_no_zone(dfxtp_plan, tmp_path):
    header, plan = dfxtp_plan
    netlist = (REPOSITORY / "netlists" / "extracted" / f"{plan.cell}.spice").resolve()
    probe = Probe(0, 0.01, 0.01, "setup", "rise", 80 * PS)
    zoned = Bench(plan, parse_corner(CORNER), header)
    uniform = Bench(plan, parse_corner(CORNER), header, zoned=False)
    assert uniform.timing(probe).zone is None
    for bench, limit in ((zoned, constraints.STEP_LIMIT), (uniform, zoned.timing(probe).step)):
        text = constraints.render(bench, [probe], netlist, open_kit().model_library(), tmp_path / str(limit)).read_text()
        assert "tran $&hnow $&stop 0 $&hmax" in text
        assert written_vector(text, "limits")[0] == pytest.approx(limit, rel=1e-6)


def written_vector(text: str, name: str) -> list[float]:
    found = {}
    for index, value in re.findall(rf"^let {name}\[(\d+)\] = (\S+)$", text, re.MULTILINE):
        found[int(index)] = float(value)
    return [found[n] for n in sorted(found)]


class CurveRunner:
    """Stands in for the ngspice runner: CLK to Q grows on a made-up pushout curve of each kind."""

    def __init__(self, bench, delay, roots, tau=20 * PS):
        self.bench, self.delay, self.roots, self.tau = bench, delay, roots, tau
        self.nominal, self.found, self.transients = {}, {}, 0

    def run(self, probes):
        self.transients += len(probes)
        delays = []
        for probe in probes:
            if probe.kind == "nominal":
                delays.append(self.delay)
                continue
            root = self.roots[f"{probe.kind}_{probe.edge}"]
            x = probe.offset - root
            delays.append(None if x < -30 * PS else self.delay * (1 + SHARE * math.exp(-x / self.tau + (x / (60 * PS)) ** 2)))
        return delays


def test_search_of_a_point_on_made_up_curves(dfxtp_plan):
    header, plan = dfxtp_plan
    bench = Bench(plan, parse_corner(CORNER), header)
    roots = {"setup_rise": 73.23 * PS, "setup_fall": 113.74 * PS, "hold_rise": -31.53 * PS, "hold_fall": -33.56 * PS}
    runner = CurveRunner(bench, 272 * PS, roots)
    found = constraints.search_points(runner, [(0.01, 0.01)])[(0.01, 0.01)]
    for kind, root in roots.items():
        assert 0 <= found[kind] * header.time_unit - root <= RESOLUTION
    assert runner.transients <= 2 + 4 * 9


@pytest.mark.parametrize("excess, fails", [(1.001, True), (0.999, False)])
def test_nominal_edge_must_leave_room_in_the_zone(dfxtp_plan, excess, fails):
    header, plan = dfxtp_plan
    bench = Bench(plan, parse_corner(CORNER), header)
    delay = bench.reach(0.01) / (1 + 2 * SHARE) * excess
    runner = CurveRunner(bench, delay, {"setup_rise": 73.23 * PS})
    if fails:
        with pytest.raises(ConstraintError, match="fine-step zone"):
            constraints.search_points(runner, [(0.01, 0.01)], kinds=("setup_rise",))
    else:
        constraints.search_points(runner, [(0.01, 0.01)], kinds=("setup_rise",))


def write_raw(path: Path, names: list[str], columns: list[np.ndarray]) -> None:
    lines = ["Title: made-up probe", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    kinds = {"t": "time", "i": "current", "v": "voltage"}
    lines += [f"\t{n}\t{name}\t{kinds[name[0]]}" for n, name in enumerate(names)]
    lines.append("Values:")
    for row in range(len(columns[0])):
        lines.append(f" {row}\t{columns[0][row]:.15e}")
        lines += [f"\t{column[row]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def made_up_probe(bench, probe, delay, path):
    """Raw file of a probe whose clock follows the bench and whose Q crosses mid-supply delay after the clock."""
    timing = bench.timing(probe)
    vdd = bench.corner.vdd
    time = np.unique(np.concatenate([np.linspace(0, timing.stop, 4001), np.array(timing.clock),
                                     timing.clock_at + delay + np.array([-1, 0, 1]) * 5 * PS]))
    clock = np.interp(time, timing.clock, [0, vdd, vdd, 0, 0, vdd])
    start, finish = timing.q_from * vdd, timing.q_to * vdd
    q = np.interp(time, [0, timing.clock_at + delay - 5 * PS, timing.clock_at + delay + 5 * PS, timing.stop],
                  [start, start, finish, finish])
    current = -1.0 / (1e3 * (1 + 1e-3 * (bench.corner.temp - 27)))
    names = [f"v({constraints.net(pin)})" for pin in (bench.plan.clock, bench.plan.pin, bench.plan.output)]
    write_raw(path, ["time"] + names + ["i(vtherm)"],
              [time, clock, np.zeros_like(time), q, np.full_like(time, current)])
    return path


def test_measure_probe_on_a_made_up_run(dfxtp_plan, tmp_path):
    header, plan = dfxtp_plan
    bench = Bench(plan, parse_corner(CORNER), header)
    probe = Probe(0, 0.01, 0.01, "setup", "rise", 80 * PS)
    raw = made_up_probe(bench, probe, 283.5 * PS, tmp_path / "probe.raw")
    assert measure_probe(raw, bench, probe) == pytest.approx(283.5 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("inside", [0.999, 1.001])
def test_clock_crossing_must_lie_inside_the_zone(dfxtp_plan, tmp_path, monkeypatch, inside):
    header, plan = dfxtp_plan
    bench = Bench(plan, parse_corner(CORNER), header)
    probe = Probe(0, 0.5, None, "nominal", "rise")
    timing = bench.timing(probe)
    raw = made_up_probe(bench, probe, 300 * PS, tmp_path / "probe.raw")

    # Move the zone start so that the clock crossing lies just inside or just outside its guard
    room = (timing.clock_at - timing.second - bench.guard(0.5)) / timing.rise
    monkeypatch.setattr(constraints, "ZONE_START", room * inside)
    monkeypatch.setattr(constraints, "ZONE_ROOM", 0.0)
    if inside < 1:
        assert measure_probe(raw, bench, probe) == pytest.approx(300 * PS, abs=0.01 * PS)
    else:
        with pytest.raises(MeasureError, match="outside the fine-step zone"):
            measure_probe(raw, bench, probe)


def test_missing_raw_vector_fails(dfxtp_plan, tmp_path):
    header, plan = dfxtp_plan
    bench = Bench(plan, parse_corner(CORNER), header)
    raw = tmp_path / "empty"
    raw.write_bytes(b"")
    with pytest.raises(Exception):
        measure_probe(raw, bench, Probe(0, 0.01, 0.01, "setup", "rise", 40 * PS))


# ---------------------------------------------------------------------------
# Liberty groups
# ---------------------------------------------------------------------------

def written_flop(tmp_path, constraint_tables=None):
    kit = open_kit()
    header, cell = typical_cell(kit, "sky130_fd_sc_hd__dfxtp_1")
    slews, loads = np.array([0.01, 0.1, 1.0]), np.array([0.001, 0.01, 0.1])
    values = np.arange(9, dtype=float).reshape(3, 3) / 100 + 0.1
    tables = {"cell_rise": values, "cell_fall": values * 2, "rise_transition": values / 3, "fall_transition": values / 4}
    arc = WrittenArc("CLK", "Q", "non_unate", slews, loads, tables, "rising_edge")
    clock_slews, data_slews = np.array([0.01, 0.5, 1.5]), np.array([0.01, 0.4, 1.5])
    setup = np.array([[0.07, 0.16, 0.24], [-0.02, 0.08, 0.15], [-0.05, 0.05, 0.11]])
    tables = constraint_tables or {"rise_constraint": setup, "fall_constraint": setup * 2}
    written = [WrittenConstraint("D", "CLK", "setup_rising", clock_slews, data_slews, tables),
               WrittenConstraint("D", "CLK", "hold_rising", clock_slews, data_slews,
                                 {kind: -values for kind, values in tables.items()})]
    area = lef_areas(kit.lef())[cell.name]
    flop = WrittenCell(cell, area, {"CLK": (0.0017, 0.0018), "D": (0.0016, 0.0017)}, [arc], written)
    return write_sample(tmp_path / "flop.lib", CORNER, header, [flop]), setup


def test_constraint_groups_read_back_and_open_in_opensta(tmp_path):
    path, setup = written_flop(tmp_path)
    text = path.read_text()
    assert 'variable_1 : "related_pin_transition";' in text
    assert 'variable_2 : "constrained_pin_transition";' in text

    cell = read_cells(path, ["sky130_fd_sc_hd__dfxtp_1"])["sky130_fd_sc_hd__dfxtp_1"]
    timing = {t.timing_type: t for t in cell.timings if t.output_pin == "D"}
    assert sorted(timing) == ["hold_rising", "setup_rising"]
    table = timing["setup_rising"].tables["rise_constraint"]
    assert np.allclose(table.index_1, [0.01, 0.5, 1.5])
    assert np.allclose(table.index_2, [0.01, 0.4, 1.5])
    assert np.allclose(table.values, setup)
    assert np.allclose(timing["hold_rising"].tables["fall_constraint"].values, -2 * setup)

    assert_opensta_reads(path)


def test_constraint_table_of_wrong_shape_is_refused(tmp_path):
    with pytest.raises(WriteError, match="shape"):
        written_flop(tmp_path, {"rise_constraint": np.zeros((2, 3)), "fall_constraint": np.zeros((3, 3))})
    with pytest.raises(WriteError, match="no fall_constraint"):
        written_flop(tmp_path, {"rise_constraint": np.zeros((3, 3))})


def test_transposed_constraint_template_is_read(tmp_path):
    path, setup = written_flop(tmp_path)
    text = path.read_text()
    text = text.replace('variable_1 : "related_pin_transition";', 'variable_1 : "PLACEHOLDER";')
    text = text.replace('variable_2 : "constrained_pin_transition";', 'variable_2 : "related_pin_transition";')
    text = text.replace('variable_1 : "PLACEHOLDER";', 'variable_1 : "constrained_pin_transition";')
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(text)
    cell = read_cells(swapped, ["sky130_fd_sc_hd__dfxtp_1"])["sky130_fd_sc_hd__dfxtp_1"]
    table = next(t for t in cell.timings if t.timing_type == "setup_rising").tables["rise_constraint"]
    # index_1 now holds the data slews as written, so the reader swaps them back
    assert np.allclose(table.index_1, [0.01, 0.4, 1.5])
    assert np.allclose(table.values, setup.T)


def test_constraint_template_with_other_variables_fails(tmp_path):
    path, _ = written_flop(tmp_path)
    text = path.read_text().replace('variable_2 : "constrained_pin_transition";',
                                    'variable_2 : "total_output_net_capacitance";')
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text)
    with pytest.raises(LibertyError, match="related and constrained"):
        read_cells(garbled, ["sky130_fd_sc_hd__dfxtp_1"])


# ---------------------------------------------------------------------------
# Searched setup against direct runs of a hand-written deck
# ---------------------------------------------------------------------------

HAND_VDD   = 1.8
HAND_STEP  = 0.25e-12
HAND_LOW   = 6e-9       # clock low before the measured edge (s)
HAND_EARLY = 2e-9       # data edge of the settled run (s)


def hand_clock_to_q(folder: Path, ramp: float, offsets: list[float | None]) -> list[float | None]:
    """CLK to Q rise of dfxtp_1 at tt_025C_1v80 for a D rise that crosses mid-supply each offset before
    the second clock edge (None: long before), or None where Q does not rise cleanly."""
    kit = open_kit()
    cell = "sky130_fd_sc_hd__dfxtp_1"
    netlist = (REPOSITORY / "netlists" / "extracted" / f"{cell}.spice").resolve()
    first, high = 0.1e-9, 0.5e-9
    second = first + ramp + high + ramp + HAND_LOW
    clock_at = second + ramp / 2
    stop = second + 1.2e-9
    lines = [
        f"* hand deck {cell} setup of D",
        f'.lib "{kit.model_library()}" tt',
        f'.include "{netlist}"',
        f"vpwr vpwr 0 {HAND_VDD}",
        f"vclk clk 0 pwl(0 0 {first} 0 {first + ramp} {HAND_VDD} {first + ramp + high} {HAND_VDD} "
        f"{first + 2 * ramp + high} 0 {second} 0 {second + ramp} {HAND_VDD})",
        "vd d 0 pwl(0 0 1n 0 2n 0)",
        f"xdut clk d 0 0 vpwr vpwr q {cell}",
        "cload q 0 0.5f",
        ".control",
        "set num_threads=1",
        "option temp=25",
    ]
    for number, offset in enumerate(offsets):
        begin = HAND_EARLY if offset is None else clock_at - offset - ramp / 2
        lines += [
            f"alter @vd[pwl] = [ 0 0 {begin} 0 {begin + ramp} {HAND_VDD} ]",
            f"tran {HAND_STEP} {stop} 0 {HAND_STEP}",
            f"meas tran delay trig v(clk) val={HAND_VDD / 2} rise=2 targ v(q) val={HAND_VDD / 2} rise=1",
            f"meas tran ending find v(q) at={stop - 1e-12}",
            f"meas tran falls when v(q)={HAND_VDD / 2} fall=1",
            f'echo "run {number} delay $&delay ending $&ending"',
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hand.sp").write_text("\n".join(lines) + "\n")
    output = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = []
    for number in range(len(offsets)):
        match = re.search(rf"^run {number} delay (\S+) ending (\S+)$", output, re.MULTILINE)
        if match is None:
            # A failed measure leaves its vector unset, and echo prints nothing for the run
            found.append(None)
            continue
        delay, ending = float(match.group(1)), float(match.group(2))
        found.append(delay if ending > 0.99 * HAND_VDD else None)
    return found


@pytest.mark.ngspice
def test_setup_brackets_direct_runs(dfxtp_plan, tmp_path):
    from scaling_audit.cache import ngspice_version
    header, plan = dfxtp_plan
    kit = open_kit()
    corner = parse_corner(CORNER)
    netlist = (REPOSITORY / "netlists" / "extracted" / f"{plan.cell}.spice").resolve()
    runner = constraints.Runner(Bench(plan, corner, header), netlist, kit.model_library(), tmp_path / "search",
                                None, ngspice_version(), 1)
    clock = data = 0.01
    setup = constraints.search_points(runner, [(clock, data)], kinds=("setup_rise",))[(clock, data)]["setup_rise"]
    setup *= header.time_unit
    assert 0 < setup < 0.3e-9

    ramp = constraints.ramp(header, clock, "rise")
    settled, late, early = hand_clock_to_q(tmp_path / "hand", ramp, [None, setup - 2 * PS, setup + 2 * PS])
    assert settled is not None and settled > 0
    assert early is not None and early / settled - 1 <= SHARE
    assert late is None or late / settled - 1 > SHARE


def test_deck_of_more_than_a_thousand_probes_is_refused(dfxtp_plan, tmp_path):
    header, plan = dfxtp_plan
    bench = Bench(plan, parse_corner(CORNER), header)
    netlist = (REPOSITORY / "netlists" / "extracted" / f"{plan.cell}.spice").resolve()
    probes = [Probe(0, 0.01, 0.01, "setup", "rise", 40 * PS)] * 1001
    with pytest.raises(ConstraintError, match="more than 1000"):
        constraints.render(bench, probes, netlist, open_kit().model_library(), tmp_path)
    deck = constraints.render(bench, probes[:3], netlist, open_kit().model_library(), tmp_path)
    text = deck.read_text()
    assert text.count(".lib ") == 1
    assert "let count = 3" in text


@pytest.mark.ngspice
def test_gate_refuses_a_library_without_hold(tmp_path):
    from scaling_audit.unseen import GateError, run_constraint_gate
    path, _ = written_flop(tmp_path)
    text = path.read_text()
    start = text.index('timing_type : "hold_rising";')
    begin = text.rindex("timing ()", 0, start)
    depth, end = 0, begin
    for end in range(begin, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0 and text[end] == "}":
            break
    folder = tmp_path / "build" / "liberty"
    folder.mkdir(parents=True)
    (folder / f"{CORNER}.lib").write_text(text[:begin] + text[end + 1:])
    with pytest.raises(GateError, match="no written hold_rise"):
        run_constraint_gate(open_kit(), CORNER, tmp_path / "build", REPOSITORY / "netlists" / "extracted")
