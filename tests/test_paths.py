# ---------------------------------------------------------------------------
# test_paths.py    timed-path gate, SPEF conversion and side states
# ---------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from scaling_audit import paths
from scaling_audit.arcs import SideState
from scaling_audit.kit import open_kit
from scaling_audit.library import states_path, states_text
from scaling_audit.liberty.read import read_cells, read_header
from scaling_audit.liberty.write import WrittenArc
from scaling_audit.measure import MeasureError
from scaling_audit.paths import (BOUND, PathResult, PathsError, Stage, TimedPath, parse_report, read_states,
                                 read_verilog, stage_state, worst)
from scaling_audit.rawfile import read_raw
from scaling_audit.simulate import run_deck
from scaling_audit.spef import SpefError, read_spef, spice_lines
from scaling_audit.table import lookup

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SAMPLE = ROOT / "liberty" / "ss_085C_1v52.lib"
PS = 1e-12


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

def result(name, sta_ps, spice_ps, sdf_ps=None, failure=""):
    sdf = sta_ps if sdf_ps is None else sdf_ps
    return PathResult(name, "rise", sta_ps * PS, sdf * PS, None if spice_ps is None else spice_ps * PS,
                      failure=failure)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_path_in_both_orders(order):
    # 8% over against 9% under: the larger magnitude wins whatever its sign
    over, under = result("over", 108.0, 100.0), result("under", 91.0, 100.0)
    picked = worst([over, under] if order == 0 else [under, over])
    assert picked.name == "under"
    assert picked.error == pytest.approx(-0.09)


@pytest.mark.parametrize("order", [0, 1])
def test_failed_run_is_worst_in_both_orders(order):
    large, failed = result("large", 109.0, 100.0), result("failed", 100.0, None, failure="ngspice: no raw file")
    assert worst([large, failed] if order == 0 else [failed, large]).name == "failed"


def test_worst_of_nothing_fails():
    with pytest.raises(PathsError, match="no path result"):
        worst([])


@pytest.mark.parametrize("sta, passed", [(109.9, True), (110.1, False), (90.1, True), (89.9, False)])
def test_bound_just_inside_and_just_past(sta, passed):
    assert BOUND == 0.10
    assert result("edge", sta, 100.0).passed is passed


@pytest.mark.parametrize("sdf, passed", [(100.09, True), (100.11, False), (99.89, False)])
def test_sdf_read_back_bound(sdf, passed):
    assert result("edge", 100.0, 100.0, sdf).passed is passed


def test_gate_with_no_result_or_a_failure_fails():
    assert not paths.GateResult("tt_025C_1v80", []).passed
    assert not paths.GateResult("tt_025C_1v80", [result("edge", 100.0, 100.0, failure="x")]).passed


# ---------------------------------------------------------------------------
# OpenSTA report
# ---------------------------------------------------------------------------

REPORT = """\
Startpoint: two_in (input port)
Endpoint: two_out (output port)
Path Group: path delay
Path Type: max

Fanout         Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------------
                                  0.000000    0.000000 ^ input external delay
     1    0.002330    0.070000    0.000000    0.000000 ^ two_in (in)
                      0.070000    0.000000    0.000000 ^ two_inv/A (sky130_fd_sc_hd__inv_1)
     1    0.006390    0.055320    0.078916    0.078916 v two_inv/Y (sky130_fd_sc_hd__inv_1)
                      0.055320    0.000000    0.078916 v two_nand/A (sky130_fd_sc_hd__nand2_1)
     1    0.009000    0.179588    0.172034    0.250950 ^ two_nand/Y (sky130_fd_sc_hd__nand2_1)
                      0.179588    0.000000    0.250950 ^ two_out (out)
                                              0.250950   data arrival time
""".splitlines()


def test_report_stages_and_delay():
    report = parse_report("two", "rise", REPORT)
    assert report.delay("two_inv/A", "two_nand/Y") == pytest.approx(0.250950)
    stages = report.stages("two_inv/A", "two_nand/Y")
    assert [(s.instance, s.input_edge, s.output_edge) for s in stages] == [("two_inv", "rise", "fall"),
                                                                          ("two_nand", "fall", "rise")]
    assert stages[1].slew == pytest.approx(0.055320) and stages[1].load == pytest.approx(0.009)


def test_report_line_that_cannot_be_parsed_fails():
    lines = [line.replace("0.006390", "0.0063x0") for line in REPORT]
    assert lines != REPORT
    with pytest.raises(PathsError, match="can't be parsed"):
        parse_report("two", "rise", lines)


@pytest.mark.parametrize("lines, message", [
    (["No paths found."], "printed no path"),
    (REPORT[:-1], "no data arrival time"),
])
def test_report_without_a_path_fails(lines, message):
    with pytest.raises(PathsError, match=message):
        parse_report("two", "rise", lines)


def test_log_without_a_marked_path_fails():
    lines = ["begin path two rise", *REPORT, "end path two rise"]
    two = TimedPath("two", "combinational", "two_inv/A", "two_out", "")
    with pytest.raises(PathsError, match="no report of path two fall"):
        paths.parse_log(lines, (two,))


# ---------------------------------------------------------------------------
# OpenSTA runs
# ---------------------------------------------------------------------------

TWO = (TimedPath("two", "combinational", "two_inv/A", "two_nand/Y",
                 "-{edge}_from [get_ports two_in] -to [get_ports two_out]"),)


def run_two(folder):
    return paths.run_sta(SAMPLE, "lumped", None, folder, TWO, design=CASES / "paths_two_stage.v",
                         sdc=CASES / "paths_two_stage.sdc", top="two_stage")


def test_two_stage_path_equals_two_lookups_by_hand(tmp_path):
    reports = run_two(tmp_path)
    cells = read_cells(SAMPLE, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"])
    inverter, nand = cells["sky130_fd_sc_hd__inv_1"], cells["sky130_fd_sc_hd__nand2_1"]
    first = next(t for t in inverter.timings if t.related_pin == "A")
    second = next(t for t in nand.timings if t.related_pin == "A")

    # Start slew 0.07 ns; 4 fF of wire on the inner net, 9 fF on the output port
    for edge, inner, outer in (("rise", "fall", "rise"), ("fall", "rise", "fall")):
        load = getattr(nand.pins["A"], f"{inner}_capacitance") + 0.004
        delay = lookup(first.table(f"cell_{inner}"), 0.07, load)
        slew = lookup(first.table(f"{inner}_transition"), 0.07, load)
        delay += lookup(second.table(f"cell_{outer}"), slew, 0.009)
        report = reports[("two", edge)]
        assert report.delay("two_inv/A", "two_nand/Y") == pytest.approx(delay, abs=0.1e-3)
        assert report.point("two_inv/Y").edge == inner and report.point("two_nand/Y").edge == outer


def test_missing_spef_sdf_or_liberty_fails(tmp_path):
    with pytest.raises(PathsError, match="SPEF file missing"):
        paths.run_sta(SAMPLE, "spef", tmp_path / "absent.spef", tmp_path)
    with pytest.raises(PathsError, match="SDF file missing"):
        paths.run_sta(SAMPLE, "sdf", tmp_path / "absent.sdf", tmp_path)
    with pytest.raises(PathsError, match="Liberty file missing"):
        paths.run_sta(tmp_path / "absent.lib", "sdf", tmp_path / "absent.sdf", tmp_path)
    with pytest.raises(SpefError, match="SPEF file missing"):
        read_spef(tmp_path / "absent.spef")


def test_opensta_warning_fails(tmp_path):
    # An SDC naming a port that the design lacks makes OpenSTA warn
    sdc = tmp_path / "warn.sdc"
    sdc.write_text((CASES / "paths_two_stage.sdc").read_text() + "set_load 0.001 [get_ports no_such_port]\n")
    with pytest.raises(PathsError, match="complained"):
        paths.run_sta(SAMPLE, "lumped", None, tmp_path, TWO, design=CASES / "paths_two_stage.v", sdc=sdc,
                      top="two_stage")


def sdf_round_trip(folder):
    timed = paths.run_sta(SAMPLE, "spef", paths.SPEF, folder, sdf_out=folder / "timed_paths.sdf")
    back = paths.run_sta(SAMPLE, "sdf", folder / "timed_paths.sdf", folder)
    gaps = {}
    for path in paths.PATHS:
        for edge in paths.EDGES:
            gaps[(path.name, edge)] = (back[(path.name, edge)].delay(path.start, path.end)
                                       - timed[(path.name, edge)].delay(path.start, path.end)) * 1e3
    return gaps


def test_sdf_read_back_matches_every_path(tmp_path):
    # mux2i_1's two S to Y arcs carry conditions, so the SDF holds two COND
    # IOPATH lines and the read-back keeps them apart
    gaps = sdf_round_trip(tmp_path)
    assert all(abs(gap) <= 0.1 for gap in gaps.values()), gaps


# ---------------------------------------------------------------------------
# Design files
# ---------------------------------------------------------------------------

def test_committed_spef_is_the_generator_output():
    kit = open_kit()
    assert paths.SPEF.read_text() == paths.design_spef(kit, read_verilog(paths.DESIGN))


def test_wire_figures_from_the_kit():
    # met2 at 0.14 um: 0.125 / 0.14 ohm/um; 16.9423e-6 x 0.14 + 2 x 37.759e-6 pF/um
    layer = paths.wire_layer(open_kit())
    assert layer.ohms_per_um == pytest.approx(0.892857, rel=1e-5)
    assert layer.farads_per_um == pytest.approx(77.890e-18, rel=1e-4)


def test_long_wire_has_ten_or_more_segments_and_small_three_state_load():
    parasitics = read_spef(paths.SPEF)
    assert len(parasitics.nets["long_wire_n1"].resistors) >= 10
    # External load of ebufn_4: the wire and one inv_1 input, below 5 fF
    pin = read_cells(SAMPLE, ["sky130_fd_sc_hd__inv_1"])["sky130_fd_sc_hd__inv_1"].pins["A"].capacitance
    assert parasitics.nets["three_state_n1"].capacitance + pin * 1e-12 < 5e-15


def test_verilog_missing_or_garbled_fails(tmp_path):
    with pytest.raises(PathsError, match="missing"):
        read_verilog(tmp_path / "absent.v")
    garbled = tmp_path / "garbled.v"
    garbled.write_text("module top (a);\n input a;\n sky130_fd_sc_hd__inv_1 u (.A(a) .Y());\nendmodule\n")
    with pytest.raises(PathsError, match="not .PIN"):
        read_verilog(garbled)
    garbled.write_text("module top (a, b);\n input a;\n sky130_fd_sc_hd__inv_1 u (.A(a), .Y(b));\nendmodule\n")
    with pytest.raises(PathsError, match="no direction"):
        read_verilog(garbled)


def test_deck_adds_no_capacitance_at_the_three_state_output():
    kit = open_kit()
    netlist = read_verilog(paths.DESIGN)
    parasitics = read_spef(paths.SPEF)
    three_state = [path for path in paths.PATHS if path.name == "three_state"]
    circuit = paths.build_circuit(netlist, parasitics, ROOT / "netlists" / "extracted", kit,
                                  paths.members(netlist, three_state))
    capacitors = [line.split() for line in circuit.lines if line.startswith("c")]
    total = sum(float(fields[3]) for fields in capacitors)
    assert total == pytest.approx(parasitics.nets["three_state_n1"].capacitance, rel=1e-9)
    assert any(line.startswith("xthree_state_buf ") for line in circuit.lines)


# ---------------------------------------------------------------------------
# SPEF to SPICE
# ---------------------------------------------------------------------------

def spice_totals(lines):
    totals = {}
    net = None
    for line in lines:
        if line.startswith("* net "):
            net = line.split()[2]
            totals[net] = [0.0, 0.0]
        elif line.startswith("rw_"):
            totals[net][0] += float(line.split()[3])
        elif line.startswith("cw_"):
            totals[net][1] += float(line.split()[3])
    return totals


def test_spice_holds_the_spef_totals_of_every_net():
    parasitics = read_spef(paths.SPEF)
    lines, _ = spice_lines(parasitics)
    totals = spice_totals(lines)
    assert set(totals) == set(parasitics.nets)
    for name, net in parasitics.nets.items():
        assert totals[name][0] == pytest.approx(net.resistance, rel=1e-9)
        assert totals[name][1] == pytest.approx(net.capacitance, rel=1e-9)
        assert net.capacitance == pytest.approx(net.total, rel=1e-6)


ELMORE_DRIVER = 5000.0     # ohm
ELMORE_LOAD   = 50e-15     # F


@pytest.mark.ngspice
def test_converted_wire_matches_elmore_by_hand(tmp_path):
    # The ngspice 50% delay of a step through a driver resistance is compared
    # with ln 2 x Elmore. The uniform ladder's Elmore delay at its far end is
    # Rd (Cw + CL) + Rw (Cw / 2 + CL), exact for equal pi sections. ln 2 x
    # Elmore is a single-pole estimate: the driver dominates here and it lies
    # 2.4% under ngspice, while the bare ladder alone gives 0.38 RC against
    # 0.35 RC, 9% apart
    parasitics = read_spef(paths.SPEF)
    net = parasitics.nets["long_wire_n1"]
    lines, nodes = spice_lines(parasitics, ["long_wire_n1"])
    wire_r, wire_c = 2000.0 * 0.125 / 0.14, 2000.0 * (16.9423e-6 * 0.14 + 2 * 37.759e-6) * 1e-12
    assert net.resistance == pytest.approx(wire_r, rel=1e-5) and net.capacitance == pytest.approx(wire_c, rel=1e-5)
    elmore = ELMORE_DRIVER * (wire_c + ELMORE_LOAD) + wire_r * (wire_c / 2 + ELMORE_LOAD)

    near, far = nodes["long_wire_buf:X"], nodes["long_wire_load:A"]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "* converted wire against Elmore",
        "vstep drive 0 pwl(0 0 10p 0 10.1p 1)",
        f"rdrive drive {near} {ELMORE_DRIVER}",
        *lines,
        f"cload {far} 0 {ELMORE_LOAD}",
        ".control",
        "set num_threads=1",
        "echo point 0",
        "tran 0.2p 3n",
        f"write point_0 v({far})",
        "quit",
        ".endc",
        ".end",
    ]) + "\n")
    run = run_deck(deck, [0])
    assert run.failure(0) is None, run.failure(0)
    plot = read_raw(run.points[0])[0]
    time, wave = np.real(plot["time"]), np.real(plot[f"v({far})"])
    crossing = np.interp(0.5, wave, time) - 10.05e-12
    assert crossing == pytest.approx(math.log(2) * elmore, rel=0.05)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("*C_UNIT 1 FF\n", ""), "before \\*C_UNIT"),
    (lambda text: text.replace("*END\n", "", 1), "begins before \\*END"),
    (lambda text: re.sub(r"(\n1 chain_a0_inv:Y chain_a0_nand:A) \S+", r"\1", text, count=1), "not understood"),
    (lambda text: text.replace("0.389450", "0.38x450", 1), "not a number"),
    (lambda text: text.replace("1 chain_a0_inv:Y chain_a0_nand:A", "1 chain_a0_inv:Y chain_a0_n1:9", 1),
     "not joined"),
    (lambda text: text.replace("*D_NET chain_a0_n1 0.778899", "*D_NET chain_a0_n1 0.9", 1), "capacitors hold"),
    (lambda text: text.replace("2 chain_a0_nand:A 0.389450", "2 chain_a0_nand:A chain_a0_inv:Y 0.1", 1),
     "coupling"),
])
def test_garbled_spef_fails(tmp_path, change, message):
    garbled = tmp_path / "garbled.spef"
    garbled.write_text(change(paths.SPEF.read_text()))
    with pytest.raises(SpefError, match=message):
        read_spef(garbled)


# ---------------------------------------------------------------------------
# ngspice measurement
# ---------------------------------------------------------------------------

STUCK_REPORT = [
    "Fanout         Cap        Slew       Delay        Time   Description",
    "-----",
    "                      0.070000    0.000000    0.000000 ^ u1/A (sky130_fd_sc_hd__inv_1)",
    "     1    0.002000    0.050000    0.050000    0.050000 v u1/Y (sky130_fd_sc_hd__inv_1)",
    "                      0.050000    0.000000    0.050000 v u2/A (sky130_fd_sc_hd__inv_1)",
    "                                              0.050000   data arrival time",
]


def ramp(time, at, rising):
    wave = np.clip((time - at) / 0.1e-9, 0, 1) * 1.8
    return wave if rising else 1.8 - wave


@pytest.mark.parametrize("stuck", ["u1/Y", "u2/A"])
def test_path_that_never_crosses_fails(stuck):
    time = np.linspace(0, 1e-9, 401)
    plot = {"time": time, "v(p_u1_a)": ramp(time, 0.1e-9, True), "v(p_u1_y)": ramp(time, 0.15e-9, False),
            "v(p_u2_a)": ramp(time, 0.15e-9, False)}
    plot[f"v(p_{stuck.replace('/', '_').lower()})"] = np.full_like(time, 1.8)
    report = parse_report("two", "rise", STUCK_REPORT)
    timed = TimedPath("two", "combinational", "u1/A", "u2/A", "")
    circuit = paths.Circuit([], {"u1/A": "p_u1_a", "u1/Y": "p_u1_y", "u2/A": "p_u2_a"}, [], set())
    header = read_header(SAMPLE)
    message = "u1/Y never crosses" if stuck == "u1/Y" else "end pin u2/A has not settled"
    with pytest.raises(MeasureError, match=message):
        paths.measure_path(plot, timed, report, circuit, header, 1.8, (0.05e-9, 0.9e-9))

    # Both moving: the end arrives 50 ps after the start, both at 50%
    plot[f"v(p_{stuck.replace('/', '_').lower()})"] = ramp(time, 0.15e-9, False)
    arrivals = paths.measure_path(plot, timed, report, circuit, header, 1.8, (0.05e-9, 0.9e-9))
    assert arrivals["u2/A"] == pytest.approx(50e-12, abs=0.01e-12)


# ---------------------------------------------------------------------------
# Side states
# ---------------------------------------------------------------------------

# Every entry its own state, so each lookup names exactly one entry
LABELS = [[f"s{3 * i + j}" for j in range(3)] for i in range(3)]


def sidecar(tmp_path, text=None):
    liberty = tmp_path / "corner.lib"
    liberty.write_text("")
    document = {"cells": {"cell": {"A_Y_negative_unate": {
        "related_pin": "A", "output_pin": "Y", "timing_sense": "negative_unate", "timing_type": "combinational",
        "states": {f"s{k}": {"assignment": {"B": k % 2}, "toggled": None} for k in range(9)},
        "slews": [0.01, 0.1, 1.0], "loads": [0.001, 0.01, 0.1],
        "tables": {"cell_rise": LABELS, "cell_fall": LABELS, "rise_transition": LABELS, "fall_transition": LABELS},
    }}}}
    states_path(liberty).write_text(json.dumps(document) if text is None else text)
    return liberty


def stage(slew, load):
    return Stage("u", "cell", "A", "Y", "fall", "rise", slew, load, 0.0)


@pytest.mark.parametrize("slew, load, label", [
    (0.04, 0.004, "s0"),     # off the grid in both axes, nearer the first point of each
    (0.07, 0.007, "s4"),     # off the grid in both axes, nearer the second point of each
    (0.8, 0.09, "s8"),       # last interval of both axes
    (0.6, 0.02, "s7"),       # last slew interval, second load interval
    (0.02, 0.06, "s2"),      # first slew interval, last load interval
])
def test_state_of_the_nearest_entry(tmp_path, slew, load, label):
    states = read_states(sidecar(tmp_path))
    chosen = stage_state(states, stage(slew, load))
    assert chosen.label == label
    assert chosen.assignment == {"B": int(label[1]) % 2}
    assert chosen.mixed


def test_state_on_a_grid_point_in_a_uniform_table(tmp_path):
    uniform = sidecar(tmp_path)
    document = json.loads(states_path(uniform).read_text())
    for kind, table in document["cells"]["cell"]["A_Y_negative_unate"]["tables"].items():
        for row in table:
            row[:] = ["s3"] * len(row)
    states_path(uniform).write_text(json.dumps(document))
    chosen = stage_state(read_states(uniform), stage(0.1, 0.01))
    assert (chosen.label, chosen.slew, chosen.load, chosen.mixed) == ("s3", 0.1, 0.01, False)


def test_missing_or_garbled_sidecar_fails(tmp_path):
    with pytest.raises(PathsError, match="sidecar missing"):
        read_states(tmp_path / "absent.lib")
    with pytest.raises(PathsError, match="not a side-state sidecar"):
        read_states(sidecar(tmp_path, "{ not json"))
    states = read_states(sidecar(tmp_path, json.dumps({"cells": {"cell": {"A_Y_negative_unate": {
        "related_pin": "A", "output_pin": "Y", "timing_sense": "negative_unate", "slews": [0.1], "loads": [0.1],
        "tables": {}}}}})))
    with pytest.raises(PathsError, match="garbled"):
        stage_state(states, stage(0.1, 0.1))
    with pytest.raises(PathsError, match="no cell"):
        stage_state(states, Stage("u", "other", "A", "Y", "fall", "rise", 0.1, 0.1, 0.0))


def test_tie_that_contradicts_the_state_fails():
    netlist = paths.Netlist("top", ["a", "side"], [], {"u": paths.Instance("u", "cell", {"A": "a", "B": "1'b1"})})
    state = paths.StageState("A_Y", "cell_rise", "B=0", {"B": 0}, 0.1, 0.1, False, "B=0")
    with pytest.raises(PathsError, match="tied to 1'b1"):
        paths.side_levels(netlist, [stage(0.1, 0.1)], [state])
    netlist.instances["u"].connections["B"] = "side"
    assert paths.side_levels(netlist, [stage(0.1, 0.1)], [state]) == {"side": 0}


def test_sidecar_names_the_state_of_every_written_entry():
    states = (SideState({"B": 0}, "negative"), SideState({"B": 1}, "negative"))
    arc = SimpleNamespace(side_states=states, related_pin="A", output_pin="Y", timing_sense="negative_unate")
    slews, loads = np.array([0.01, 0.1]), np.array([0.001, 0.01, 0.1])
    known = {}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            known[(float(slew), float(load))] = {"cell_rise_state": (i + j) % 2, "cell_fall_state": 1,
                                                 "rise_transition_state": 0, "fall_transition_state": i}
    outcome = SimpleNamespace(plan=SimpleNamespace(cell="cell", arc=arc), refined=object(), known=known)
    tables = {kind: np.zeros((2, 3)) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    written = SimpleNamespace(cell=SimpleNamespace(name="cell"),
                              arcs=[WrittenArc("A", "Y", "negative_unate", slews, loads, tables)])
    document = json.loads(states_text("corner.lib", [written], [outcome]))
    entry = document["cells"]["cell"]["A_Y_negative_unate"]
    assert entry["slews"] == [0.01, 0.1] and entry["loads"] == [0.001, 0.01, 0.1]
    assert entry["tables"]["cell_rise"] == [["B=0", "B=1", "B=0"], ["B=1", "B=0", "B=1"]]
    assert entry["tables"]["fall_transition"] == [["B=0"] * 3, ["B=1"] * 3]
    assert entry["states"]["B=1"]["assignment"] == {"B": 1}
    assert document["liberty"] == "corner.lib"


# ---------------------------------------------------------------------------
# Gate inputs
# ---------------------------------------------------------------------------

def sample_build(tmp_path, states=None):
    (tmp_path / "liberty").mkdir(parents=True)
    liberty = tmp_path / "liberty" / "ss_085C_1v52.lib"
    liberty.write_text(SAMPLE.read_text())
    if states is not None:
        states_path(liberty).write_text(states)
    return tmp_path


def test_gate_without_sidecar_spef_or_liberty_fails(tmp_path):
    kit, netlists = open_kit(), ROOT / "netlists" / "extracted"
    with pytest.raises(PathsError, match="written Liberty missing"):
        paths.run_gate(kit, "ss_085C_1v52", tmp_path, netlists)
    build = sample_build(tmp_path / "no_sidecar")
    with pytest.raises(PathsError, match="sidecar missing"):
        paths.run_gate(kit, "ss_085C_1v52", build, netlists)
    build = sample_build(tmp_path / "no_spef", json.dumps({"cells": {}}))
    with pytest.raises(PathsError, match="SPEF file missing"):
        paths.run_gate(kit, "ss_085C_1v52", build, netlists, spef=tmp_path / "absent.spef")


def test_command_fails_when_the_gate_cannot_run(tmp_path, capsys):
    from scaling_audit.cli import main
    assert main(["paths", "ss_085C_1v52", "--build", str(tmp_path)]) == 1
    assert "written Liberty missing" in capsys.readouterr().out
