# ---------------------------------------------------------------------------
# test_three_state.py    enable, disable and released-output benches
# ---------------------------------------------------------------------------

import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from scaling_audit.benches import three_state
from scaling_audit.arcs import build_arcs
from scaling_audit.benches.bench import ArcPlan, Bench, CharacteriseError, UnsettledError, expected_windows
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.liberty import read
from scaling_audit.liberty.read import Cell, Pin, Timing, read_header
from scaling_audit.measure import MeasureError, crossings
from scaling_audit.rawfile import RawFileError, read_raw
from scaling_audit.simulate import run_deck
from scaling_audit.table import Table
from scaling_audit.benches.run import render_bench
from scaling_audit.benches.settings import START
from scaling_audit.shipped_tables import arc_expected

REPOSITORY = Path(__file__).resolve().parent.parent
NETLIST = REPOSITORY / "netlists" / "extracted" / "sky130_fd_sc_hd__ebufn_4.spice"
HEADER_40PCT = REPOSITORY / "tests" / "cases" / "header_40pct.lib"
CORNER = "tt_025C_1v80"

# Load outside the cell at the smallest point (pF)
SMALLEST_OUTSIDE = 0.0005


# ---------------------------------------------------------------------------
# Shipped cell
# ---------------------------------------------------------------------------

def shipped_ebufn():
    """ebufn_4 at tt with its pins and two-dimensional tables.

    The reader refuses the scalar template of the shipped disable transitions,
    so the cell's groups are read here one by one and the scalar tables skipped.
    """
    kit = open_kit()
    path = kit.liberty(CORNER)
    header = read_header(path)
    layout = read._layout(path)
    name = kit.cell_name("ebufn_4")
    start, end = layout.cells[name]
    group = parse_liberty("library (slice) { " + layout.text[start:end] + "\n}").get_group("cell")
    pins, timings = {}, []
    for pin_group in group.get_groups("pin"):
        pin = read._plain(pin_group.args[0])
        pins[pin] = read._pin(pin_group, pin, pin)
        for timing in pin_group.get_groups("timing"):
            tables = {}
            for kind in read.TABLE_KINDS:
                found = timing.get_groups(kind)
                if found and read._plain(found[0].args[0]) != "scalar":
                    tables[kind] = read._table(found[0], header, kind)
            timings.append(Timing(name, pin, read._optional_string(timing, "related_pin", pin),
                                  read._optional_string(timing, "timing_sense", pin),
                                  read._optional_string(timing, "timing_type", pin),
                                  read._optional_string(timing, "when", pin), tables))
    return kit, header, Cell(name, 0.0, None, pins, timings)


def make_bench(kit, header, cell, timing_type, slews, loads, folder, offset):
    arc = next(arc for arc in build_arcs(cell) if arc.timing_type == timing_type)
    plan = ArcPlan(cell.name, arc, np.asarray(slews, dtype=float), np.asarray(loads, dtype=float),
                   three_state.expected_tables(cell, arc), offset)
    windows, steps = expected_windows(plan, header, len(arc.side_states))
    return Bench(plan, parse_corner(CORNER), header, NETLIST, kit.model_library(), folder, windows, steps,
                 np.ones(windows.shape, dtype=bool))


def run_points(bench):
    deck = three_state.render_three_state(bench)
    nstates, nslews, nloads = bench.shape
    points = [(s, i, j) for s in range(nstates) for i in range(nslews) for j in range(nloads)]
    run = run_deck(deck, [bench.flat(s, i, j) for s, i, j in points])
    results = {}
    for s, i, j in points:
        index = bench.flat(s, i, j)
        assert run.failure(index) is None, run.failure(index)
        results[s, i, j] = three_state.measure_three_state(run.points[index], bench, s, i, j, bench.corner.vdd)
    return deck, run, results


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Z's capacitance, then both states at the middle slew and the smallest and largest loads."""
    folder = tmp_path_factory.mktemp("three_state")
    kit, header, cell = shipped_ebufn()
    capacitance = three_state.z_capacitance(kit, parse_corner(CORNER), header, cell, NETLIST, folder / "z")
    enable = three_state.expected_tables(cell, next(arc for arc in build_arcs(cell) if arc.timing_type ==
                                                    "three_state_enable"))["cell_rise"]
    slew = float(enable.index_1[len(enable.index_1) // 2])
    loads = [capacitance + SMALLEST_OUTSIDE, float(enable.index_2[-1])]
    bench = make_bench(kit, header, cell, "three_state_disable", [slew], loads, folder / "bench", capacitance)
    deck, run, results = run_points(bench)
    enable = make_bench(kit, header, cell, "three_state_enable", [slew], loads, folder / "enable", capacitance)
    _, _, enabled = run_points(enable)
    return dict(kit=kit, header=header, cell=cell, capacitance=capacitance, bench=bench, deck=deck, run=run,
                results=results, enabled=enabled, folder=folder)


def state_index(bench, level):
    return next(s for s, state in enumerate(bench.plan.arc.side_states) if state.assignment["A"] == level)


# ---------------------------------------------------------------------------
# Output stack and its current
# ---------------------------------------------------------------------------

def test_output_stack_of_ebufn():
    devices = three_state.output_stack(NETLIST, "sky130_fd_sc_hd__ebufn_4", "Z")
    on_supply = sorted(device.name for device in devices if device.rail == "VPWR")
    on_ground = sorted(device.name for device in devices if device.rail == "VGND")
    # The TE_B-gated p-channel and the inverted-TE_B n-channel transistors of the layout
    assert on_supply == ["X12", "X13", "X4", "X5"]
    assert on_ground == ["X1", "X16", "X17", "X2"]
    assert all(device.polarity == -1 for device in devices if device.rail == "VPWR")
    assert all(device.polarity == 1 for device in devices if device.rail == "VGND")


def test_output_stack_refuses_an_unknown_element(tmp_path):
    text = NETLIST.read_text().replace(".ends", "R1 Z VGND 1k\n.ends")
    netlist = tmp_path / "resistor.spice"
    netlist.write_text(text)
    with pytest.raises(three_state.ThreeStateError, match="not a transistor or capacitor"):
        three_state.output_stack(netlist, "sky130_fd_sc_hd__ebufn_4", "Z")


def test_output_stack_needs_the_subcircuit(tmp_path):
    netlist = tmp_path / "cut.spice"
    netlist.write_text("\n".join(line for line in NETLIST.read_text().splitlines() if not line.startswith(".ends")))
    with pytest.raises(three_state.ThreeStateError, match="no complete .subckt"):
        three_state.output_stack(netlist, "sky130_fd_sc_hd__ebufn_4", "Z")


def current_plot(values):
    """Plot-like mapping of device vectors."""
    plot = {}
    for device, (current, voltage) in values.items():
        plot[f"i({device.vector}[id])"] = np.array([current])
        plot[f"v({device.vector}[vds])"] = np.array([voltage])
    return plot


def test_drive_current_signs():
    # A p-channel transistor listed with the rail as drain and one with it as
    # source, both conducting from the supply, and a ground one sinking
    drain_on_rail = three_state.Device("X1", "VPWR", "mid", "pfet", -1, "VPWR")
    source_on_rail = three_state.Device("X2", "mid", "VPWR", "pfet", -1, "VPWR")
    ground = three_state.Device("X3", "low", "VGND", "nfet", 1, "VGND")
    plot = current_plot({drain_on_rail: (2e-6, -0.3), source_on_rail: (3e-6, 0.3), ground: (7e-6, 0.4)})
    devices = [drain_on_rail, source_on_rail, ground]
    assert three_state.drive_current(plot, devices, True, "p")[0] == pytest.approx(5e-6)
    assert three_state.drive_current(plot, devices, False, "n")[0] == pytest.approx(7e-6)

    # Current flowing back into the supply counts against the drive
    plot = current_plot({drain_on_rail: (2e-6, 0.3), source_on_rail: (3e-6, 0.3), ground: (7e-6, 0.4)})
    assert three_state.drive_current(plot, devices, True, "p")[0] == pytest.approx(1e-6)


def test_drive_current_with_a_missing_vector_fails():
    device = three_state.Device("X1", "VPWR", "mid", "pfet", -1, "VPWR")
    plot = current_plot({device: (1e-6, -0.3)})
    del plot[f"v({device.vector}[vds])"]
    with pytest.raises(MeasureError, match="missing"):
        three_state.drive_current(plot, [device], True, "p")


# ---------------------------------------------------------------------------
# Release time and checks
# ---------------------------------------------------------------------------

TIME = np.linspace(0.0, 100e-12, 1001)


def test_release_time_of_a_single_fall():
    current = np.interp(TIME, [0, 20e-12, 40e-12, 100e-12], [1e-4, 1e-4, 0.0, 0.0])
    at, before = three_state.release_time(TIME, current, 10e-12, 90e-12, "x")
    assert before == pytest.approx(1e-4)
    assert at == pytest.approx(38e-12, abs=1e-15)


def test_release_time_after_a_rebound_is_the_last_fall():
    current = np.interp(TIME, [0, 20e-12, 30e-12, 40e-12, 50e-12, 60e-12, 100e-12],
                        [1e-4, 1e-4, 0.0, 0.0, 5e-5, 0.0, 0.0])
    at, _ = three_state.release_time(TIME, current, 10e-12, 90e-12, "x")
    assert at == pytest.approx(58e-12, abs=1e-15)


@pytest.mark.parametrize("left, settled", [(0.099, True), (0.101, False)])
def test_release_time_just_either_side_of_a_tenth(left, settled):
    current = np.interp(TIME, [0, 20e-12, 40e-12, 100e-12], [1e-4, 1e-4, left * 1e-4, left * 1e-4])
    if settled:
        three_state.release_time(TIME, current, 10e-12, 90e-12, "x")
    else:
        with pytest.raises(UnsettledError, match="still"):
            three_state.release_time(TIME, current, 10e-12, 90e-12, "x")


def test_release_time_without_drive_fails():
    with pytest.raises(MeasureError, match="before the edge"):
        three_state.release_time(TIME, np.zeros_like(TIME), 10e-12, 90e-12, "x")


@pytest.mark.parametrize("ratio, passes", [(1.019, True), (0.981, True), (1.021, False), (0.979, False)])
def test_fixture_current_just_either_side_of_two_percent(ratio, passes):
    if passes:
        three_state.check_fixture(ratio * 1e-4, 1e-4, "x")
    else:
        with pytest.raises(MeasureError, match="not the resistor's"):
            three_state.check_fixture(ratio * 1e-4, 1e-4, "x")


@pytest.mark.parametrize("after, passes", [(0.49, True), (0.51, False)])
def test_release_just_either_side_of_halfway(after, passes):
    # From 1.0 V toward ground
    if passes:
        three_state.check_released(1.0, after, 0.0, "x")
    else:
        with pytest.raises(UnsettledError, match="not been released"):
            three_state.check_released(1.0, after, 0.0, "x")


# ---------------------------------------------------------------------------
# Fixture sizing and capacitance pick
# ---------------------------------------------------------------------------

def small_table(slope_ns_per_pf):
    loads = np.array([0.01, 0.1])
    return Table(np.array([0.05, 0.5]), loads, np.array([[0.02 + slope_ns_per_pf * load for load in loads]] * 2))


def test_driver_resistance_from_the_load_slope():
    header = read_header(HEADER_40PCT)
    # 2 ns per pF is 2 kohm
    assert three_state.driver_ohms(small_table(2.0), header) == pytest.approx(2000.0, rel=1e-9)
    with pytest.raises(three_state.ThreeStateError, match="does not grow"):
        three_state.driver_ohms(small_table(0.0), header)


def ebufn_cell():
    def pin(name, direction, function=None, three=None):
        return Pin(name, direction, function, None, None, None, three, None, None, False)

    tables = {kind: small_table(2.0) for kind in three_state.TABLE_KINDS}
    pins = {"A": pin("A", "input"), "TE_B": pin("TE_B", "input"), "Z": pin("Z", "output", "(A)", "(TE_B)")}
    timings = [Timing("ebufn", "Z", "A", "positive_unate", "combinational", None, tables),
               Timing("ebufn", "Z", "TE_B", "negative_unate", "three_state_enable", None, tables),
               Timing("ebufn", "Z", "TE_B", "positive_unate", "three_state_disable", None, {})]
    return Cell("ebufn", 1.0, None, pins, timings)


def synthetic_bench(loads, offset):
    cell = ebufn_cell()
    arc = next(arc for arc in build_arcs(cell) if arc.timing_type == "three_state_disable")
    plan = ArcPlan("ebufn", arc, np.array([0.1]), np.asarray(loads), three_state.expected_tables(cell, arc), offset)
    shape = (2, 1, len(loads))
    return Bench(plan, parse_corner(CORNER), read_header(HEADER_40PCT), Path("n"), Path("m"), Path("f"),
                 np.full(shape, 1e-9), np.full(shape, 1e-12), np.ones(shape, dtype=bool))


def test_deck_load_just_either_side_of_the_output_capacitance():
    fixed = three_state.fixture(synthetic_bench([0.0051, 0.1], 0.005))
    assert fixed.deck_loads[0, 0] == pytest.approx(0.0001e-12, rel=1e-6)
    with pytest.raises(CharacteriseError, match="below the output's own capacitance"):
        three_state.fixture(synthetic_bench([0.0049, 0.1], 0.005))


def test_fixture_resistors_follow_the_driven_level():
    fixed = three_state.fixture(synthetic_bench([0.01], 0.0))
    bench = synthetic_bench([0.01], 0.0)
    high = [state.assignment["A"] == 1 for state in bench.plan.arc.side_states]
    assert list(fixed.high) == high
    assert list(fixed.disable_ohms) == pytest.approx([2000.0, 2000.0])
    assert list(fixed.enable_ohms) == pytest.approx([200000.0, 200000.0])
    assert (fixed.first, fixed.second) == ("rise", "fall")


@pytest.mark.parametrize("first, second", [((3e-3, 5e-3), (4e-3, 2e-3)), ((4e-3, 2e-3), (3e-3, 5e-3))])
def test_capacitance_pick_takes_the_larger_mean_in_both_orders(first, second):
    assert three_state.pick_capacitance({"A=0": first, "A=1": second}) == pytest.approx(4e-3)


@pytest.mark.parametrize("bad", [(-1e-3, 2e-3), (float("nan"), 2e-3), (2e-3,)])
def test_capacitance_pick_refuses_a_bad_state(bad):
    with pytest.raises(three_state.ThreeStateError, match="not a positive capacitance"):
        three_state.pick_capacitance({"A=0": (1e-3, 1e-3), "A=1": bad})


def test_capacitance_pick_needs_a_state():
    with pytest.raises(three_state.ThreeStateError, match="no state"):
        three_state.pick_capacitance({})


def test_released_states_of_ebufn():
    assert three_state.released_states(ebufn_cell(), "Z") == [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]


# ---------------------------------------------------------------------------
# Simulated points
# ---------------------------------------------------------------------------

def rail_sensed_netlist(devices, folder: Path) -> Path:
    """Copy of the netlist with a 0 V source in the rail connection of every stack transistor on a rail."""
    names = {device.name: device for device in devices}
    lines = []
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        device = names.get(words[0]) if words else None
        if device is None:
            lines.append(line)
            continue
        node = f"sense_{device.name.lower()}"
        position = 1 if words[1] == device.rail else 3
        words[position] = node
        lines.append(" ".join(words))
        if device.rail == "VPWR":
            lines.append(f"vsense_{device.name.lower()} VPWR {node} 0")
        else:
            lines.append(f"vsense_{device.name.lower()} {node} VGND 0")
    path = folder / "rail_sensed.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def direct_run(measured, state, load_index):
    """Second simulation of one disable point, sensing currents with 0 V sources.

    The stack's current is read in the sources placed in the rail connections of
    a copy of the netlist; a source between Z and the load reads what the cell
    drives into the resistor and capacitor, Z's own discharge included.
    """
    bench = measured["bench"]
    folder = measured["folder"] / f"direct_{state}_{load_index}"
    folder.mkdir()
    fixed = three_state.fixture(bench)
    devices = three_state.output_stack(NETLIST, bench.plan.cell, "Z")
    netlist = rail_sensed_netlist(devices, folder)
    high = bool(fixed.high[state])
    rail = "VPWR" if high else "VGND"
    sensors = [f"i(v.xdut.vsense_{device.name.lower()})" for device in devices if device.rail == rail]
    rise, _ = bench.ramps()
    start = START
    vdd = bench.corner.vdd
    saved = " ".join(["v(n_te_b)", "v(n_z)", "i(vload)"] + sensors)
    deck = "\n".join([
        "* second simulation of a disable point",
        f'.lib "{bench.model}" {bench.corner.process}',
        f'.include "{netlist}"',
        f"vpwr vpwr 0 {vdd}",
        "vgnd vgnd 0 0",
        f"va n_a 0 {vdd * bench.plan.arc.side_states[state].assignment['A']}",
        f"vte n_te_b 0 pwl(0 0 {start} 0 {start + rise[0]} {vdd})",
        "xdut n_a n_te_b vgnd vgnd vpwr vpwr n_z sky130_fd_sc_hd__ebufn_4",
        "vload n_z n_load 0",
        f"cload n_load 0 {fixed.deck_loads[0, load_index]}",
        f"rpull n_load pull {fixed.disable_ohms[state]}",
        f"vpull pull 0 {0.0 if high else vdd}",
        ".control",
        f"option temp={bench.corner.temp}",
        f"save {saved}",
        f"tran 0.2p {start + rise[0] + fixed.disable_windows[state, 0, load_index]} 0 0.2p",
        f"write direct.raw {saved}",
        "quit",
        ".endc",
        ".end",
    ])
    (folder / "direct.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, check=True, capture_output=True)
    plot = read_raw(folder / "direct.raw")[0]
    time = np.real(plot["time"])
    sign = 1.0 if high else -1.0
    t_in = next(t for t, _ in crossings(time, np.real(plot["v(n_te_b)"]), 0.5 * vdd))

    def delay(current):
        stop = float(time[-1])
        at, _ = three_state.release_time(time, current, start, stop, "direct")
        return at - t_in

    stack = sum(np.real(plot[name]) for name in sensors)
    return delay(stack), delay(sign * np.real(plot["i(vload)"]))


@pytest.mark.ngspice
def test_disable_against_the_direct_current_at_the_smallest_load(measured):
    # A=0: the n-channel side, whose enable transistors switch behind an
    # inverter, so the TE_B ramp's coupling into the sensed source terminals is
    # small; the p-channel side reads that coupling in its sources
    bench = measured["bench"]
    state = state_index(bench, 0)
    product = measured["results"][state, 0, 0].delay[0]
    stack, load = direct_run(measured, state, 0)
    bound = max(2e-12, 0.1 * abs(stack))
    assert abs(product - stack) <= bound

    # A sensor between Z and the load also reads Z's own discharge, so it lands
    # outside the bound at this load
    assert abs(load - stack) > bound


@pytest.mark.ngspice
def test_deck_load_plus_z_capacitance_is_the_index(measured):
    bench = measured["bench"]
    match = re.search(r"^let loads\[0\] = (\S+)$", measured["deck"].read_text(), re.MULTILINE)
    deck_load = float(match.group(1))
    unit = bench.header.capacitance_unit
    assert deck_load + measured["capacitance"] * unit == pytest.approx(bench.plan.loads[0] * unit, rel=1e-9)
    assert deck_load == pytest.approx(SMALLEST_OUTSIDE * unit, rel=1e-6)

    # The A to Z bench loads Z the same way
    arc = next(arc for arc in build_arcs(measured["cell"]) if arc.related_pin == "A")
    plan = replace(bench.plan, arc=arc, expected=arc_expected(measured["cell"], arc))
    windows, steps = expected_windows(plan, bench.header, len(arc.side_states))
    combinational = replace(bench, plan=plan, folder=measured["folder"] / "a_to_z", windows=windows, steps=steps,
                            wanted=np.ones(windows.shape, dtype=bool))
    text = render_bench(combinational).read_text()
    assert float(re.search(r"^let loads\[0\] = (\S+)$", text, re.MULTILINE).group(1)) == pytest.approx(deck_load)


@pytest.mark.ngspice
def test_disable_does_not_grow_with_the_output_capacitance_share(measured):
    # Z's own capacitance is about nine tenths of the smallest load and a small
    # share of the largest, which a sensor fooled by its discharge would show
    bench = measured["bench"]
    assert measured["capacitance"] / bench.plan.loads[0] > 0.9
    for state in range(2):
        small = measured["results"][state, 0, 0]
        large = measured["results"][state, 0, 1]
        assert abs(small.delay[0] - large.delay[0]) <= max(2e-12, 0.1 * abs(large.delay[0]))
        assert small.transition[0] == 0.0 and large.transition[0] == 0.0

        # The enable delay does grow with the load
        assert measured["enabled"][state, 0, 1].delay[1] > 2 * measured["enabled"][state, 0, 0].delay[1]


@pytest.mark.ngspice
def test_each_bench_measures_its_own_edge(measured):
    # TE_B rises to disable and falls to enable; the other slot stays empty
    for state in range(2):
        disabled, enabled = measured["results"][state, 0, 0], measured["enabled"][state, 0, 0]
        assert np.isfinite(disabled.delay[0]) and np.isnan(disabled.delay[1])
        assert np.isnan(enabled.delay[0]) and np.isfinite(enabled.delay[1])
        assert enabled.transition[1] > 0 and enabled.charge[1] > 0


@pytest.mark.ngspice
def test_a_missing_vector_fails(measured, tmp_path):
    wanted = np.zeros(measured["bench"].shape, dtype=bool)
    wanted[0, 0, 0] = True
    bench = replace(measured["bench"], folder=tmp_path, wanted=wanted)
    deck = three_state.render_three_state(bench)
    device = three_state.output_stack(NETLIST, bench.plan.cell, "Z")[0]
    text = deck.read_text()
    dropped = re.sub(r"^(\s*write .*?) " + re.escape(f"{device.vector}[vds]"), r"\1", text, flags=re.MULTILINE)
    assert dropped != text
    deck.write_text(dropped)
    index = bench.flat(0, 0, 0)
    run = run_deck(deck, [index])
    assert run.failure(index) is None
    with pytest.raises(MeasureError, match=r"vector .*\[vds\].* missing"):
        three_state.measure_three_state(run.points[index], bench, 0, 0, 0, bench.corner.vdd)


@pytest.mark.ngspice
def test_a_garbled_raw_file_fails(measured, tmp_path):
    bench = measured["bench"]
    index = bench.flat(0, 0, 0)
    source = measured["run"].points.get(index)
    assert source is not None and source.is_file()
    content = source.read_bytes()

    # Cut inside the plot's data
    cut = tmp_path / "cut"
    cut.write_bytes(content[: len(content) // 2])
    with pytest.raises(RawFileError, match="binary data holds"):
        three_state.measure_three_state(cut, bench, 0, 0, 0, bench.corner.vdd)

    # The plot written twice
    twice = tmp_path / "twice"
    twice.write_bytes(content + content)
    with pytest.raises(MeasureError, match="2 plots"):
        three_state.measure_three_state(twice, bench, 0, 0, 0, bench.corner.vdd)
