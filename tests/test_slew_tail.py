# ---------------------------------------------------------------------------
# test_slew_tail.py    slew tail on RC wires and the article figures
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from scaling_audit.rawfile import RawFileError
from scaling_audit.arcs import build_arcs
from scaling_audit.cells import AUDITED
from scaling_audit.benches import wire
from scaling_audit.benches.wire import Ladder, Point, Tail, WireError, kit_ladders, read_plots, tail_figures
from scaling_audit.findings import slew_tail, summary
from scaling_audit.findings.scaffold import FindingError, arc_label
from scaling_audit.findings.slew_tail import FindingResult, SlewFigures, line_error, worst_differences, worst_tails
from scaling_audit.kit import open_kit
from scaling_audit.liberty.read import read_header
from scaling_audit.measure import MeasureError
from scaling_audit.table import lookup
from scaling_audit import sweeps
from scaling_audit.benches.bench import CharacteriseError, subckt_ports
from scaling_audit.benches.run import measure_point, render_bench
from scaling_audit.shipped_tables import corner_library, matching_timing

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"
NETLISTS = REPOSITORY / "netlists" / "extracted"

PS = 1e-12
VDD = 1.8
TAU = 100e-12


def kit_header():
    return read_header(open_kit().liberty(wire.CORNER))


# ---------------------------------------------------------------------------
# Tail of known waveforms
# ---------------------------------------------------------------------------

def rc_step(edge: str, stop: float = 20 * TAU, begin: float = 50e-12):
    time = np.linspace(0.0, stop, 200001)
    rise = np.where(time > begin, 1.0 - np.exp(-(time - begin) / TAU), 0.0)
    return time, VDD * (rise if edge == "rise" else 1.0 - rise)


def test_rc_step_from_80_to_98_percent_takes_rc_ln_10():
    header = kit_header()
    assert header.thresholds.slew_upper_rise == pytest.approx(0.8)
    time, wave = rc_step("rise")
    tail = tail_figures(time, wave, VDD, header.thresholds, "rise", 0.0, time[-1])

    # By hand: slew is tau ln 4, and the ramp covers 80 to 98% in 0.18 / 0.6 of it
    assert tail.beyond(0.98) == pytest.approx(TAU * math.log(10.0), rel=1e-4)
    assert tail.beyond(0.95) == pytest.approx(TAU * math.log(4.0), rel=1e-4)
    assert tail.slew == pytest.approx(TAU * math.log(4.0), rel=1e-4)
    assert tail.hidden(0.98) == pytest.approx(TAU * (math.log(10.0) - 0.3 * math.log(4.0)), rel=1e-4)


def test_tail_follows_the_header_thresholds_and_derate_on_a_fall():
    # Made-up header: fall thresholds 30 and 70%, derate 0.5
    thresholds = read_header(CASES / "header_good.lib").thresholds
    time, wave = rc_step("fall")
    tail = tail_figures(time, wave, VDD, thresholds, "fall", 0.0, time[-1])

    # The fall passes 70% of the supply first and 30% last, which is 70% of its swing
    assert tail.beyond(0.98) == pytest.approx(TAU * math.log(0.3 / 0.02), rel=1e-4)
    assert tail.slew == pytest.approx(TAU * math.log(0.7 / 0.3) / 0.5, rel=1e-4)
    ramp = (0.98 - 0.7) / 0.4 * TAU * math.log(0.7 / 0.3)
    assert tail.hidden(0.98) == pytest.approx(TAU * math.log(15.0) - ramp, rel=1e-4)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_straight_ramp_hides_no_tail(edge):
    header = kit_header()
    time = np.linspace(0.0, 1e-9, 10001)
    rise = np.clip((time - 100e-12) / 500e-12, 0.0, 1.0)
    wave = VDD * (rise if edge == "rise" else 1.0 - rise)
    tail = tail_figures(time, wave, VDD, header.thresholds, edge, 0.0, time[-1])
    assert tail.slew == pytest.approx(300e-12, rel=1e-9)
    assert tail.hidden(0.98) == pytest.approx(0.0, abs=1e-16)
    assert tail.hidden(0.95) == pytest.approx(0.0, abs=1e-16)
    assert tail.ramp_length() == pytest.approx(500e-12, rel=1e-9)
    assert tail.narrow == pytest.approx(tail.slew, rel=1e-9)


def test_far_end_that_never_reaches_98_percent_fails():
    header = kit_header()
    time, wave = rc_step("rise", stop=3.5 * TAU)
    with pytest.raises(MeasureError, match=r"reaches only 95\.\d+% of its swing by .* never 98%"):
        tail_figures(time, wave, VDD, header.thresholds, "rise", 0.0, time[-1])


def test_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "point_0"
    good = (CASES / "rc_raw_binary.raw").read_bytes()
    raw.write_bytes(good[: len(good) // 2])
    with pytest.raises(MeasureError, match="point_0"):
        read_plots(raw, 2)


def test_missing_wire_figure_fails():
    kit = SimpleNamespace(reference=CASES / "slew_tail_kit")
    with pytest.raises(WireError, match="met2 has no EDGECAPACITANCE"):
        kit_ladders(kit)


def test_ladder_holds_the_layer_figures():
    layer = SimpleNamespace(name="met2", source="made up", width=0.2, sheet=0.1, area=1e-5, edge=2e-5,
                            ohms_per_um=0.5, farads_per_um=6e-17)
    ladder = wire.ladders(layer, (1000.0,))[0]
    assert ladder.resistance == pytest.approx(500.0)
    assert ladder.capacitance == pytest.approx(60e-15)
    assert ladder.ends == pytest.approx(3e-15)


# ---------------------------------------------------------------------------
# Worst points and the line error
# ---------------------------------------------------------------------------

def point(receiver: str, hidden: float, difference: float) -> Point:
    tail = Tail("rise", 0.0, 100 * PS, 50 * PS, 100 * PS, {0.95: 200 * PS, 0.98: 100 * PS + 30 * PS + hidden},
                {0.95: 125 * PS, 0.98: 130 * PS, 0.0: -33 * PS, 1.0: 133 * PS}, 100 * PS)
    return Point("sky130_fd_sc_hd__clkbuf_8", "A_X_positive_unate", receiver, 1000.0, 0.05, "rise", "-", tail,
                 80 * PS, 60 * PS + difference, 30 * PS, 60 * PS, 30 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_points_in_both_orders(order):
    small, large = point("inv_1", 10 * PS, -9 * PS), point("clkbuf_8", 40 * PS, 2 * PS)
    points = [small, large][::order]
    assert worst_tails(points, 1) == [large]
    assert worst_differences(points, 1) == [small]
    assert worst_tails(points) == [large, small]


def test_worst_points_tie_goes_to_the_smaller_key():
    first, second = point("clkbuf_8", 10 * PS, 3 * PS), point("inv_1", 10 * PS, -3 * PS)
    assert worst_tails([second, first], 1) == [first]
    assert worst_differences([second, first], 1) == [first]


@pytest.mark.parametrize("order", [1, -1])
def test_line_error_in_both_orders(order):
    supplies = [1.71, 1.74, 1.77, 1.80][::order]
    slews = [100.0, 95.0, 92.0, 85.0][::order]
    # Line through the ends: 100, 95, 90, 85; worst |92 - 90| / 92
    assert line_error(supplies, slews) == pytest.approx(100 * 2 / 92)


def test_line_error_refuses_too_few_points():
    with pytest.raises(FindingError, match="three or more"):
        line_error([1.71, 1.80], [100.0, 85.0])


def test_article_figures_of_made_up_slews():
    slews = np.array([[110.0, 104.0, 100.0], [115.0, 109.0, 107.0]]) * PS
    figures = SlewFigures("cell", "arc", "rise", "-", (1.71, 1.755, 1.80), (25.0, 55.0), slews)
    assert figures.drop == pytest.approx(10.0)
    assert figures.spread == pytest.approx(7.0)
    assert figures.fit_error == pytest.approx(100 * 1 / 104)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def test_report_names_its_sections(tmp_path):
    header = kit_header()
    ladder = Ladder(1000.0, 89.3, 3.9e-15, 7.8e-15, "made up")
    chosen = point("inv_1", 40 * PS, 2 * PS)
    result = FindingResult("ci", [ladder], (0.05,), [("clkbuf_8", "A_X_positive_unate")], [chosen],
                           [SlewFigures("clkbuf_8", "A_X_positive_unate", "rise", "-", (1.71, 1.755, 1.80),
                                        (25.0, 155.0), np.array([[1.1, 1.04, 1.0], [1.2, 1.1, 1.05]]) * 30 * PS)],
                           [chosen], header.thresholds, max_transitions=LIMITS)
    written = slew_tail.write_outputs(result, tmp_path, "scaling-audit audit --finding slew-tail --sample ci", "abc")
    assert [path.name for path in written] == ["report.txt", "slew_tail.md", "article_figures.md",
                                              "hidden_tail.png", "receiver_delay.png"]
    text = (tmp_path / "report.txt").read_text()
    assert "worst hidden tails" in text and "worst receiver delay differences" in text
    article = (tmp_path / "article_figures.md").read_text()
    assert "155 C extrapolated" in article
    assert "Supply Voltage Variations" in article and "Table 1" in article and "Waveform Shapes" in article
    assert "| clkbuf_8 | A_X_positive_unate | 1000 | 0.05 | 20% to 80% | 100.00 | 100.00 | 0.00 |" in article
    assert "--sample ci` at commit abc" in (tmp_path / "slew_tail.md").read_text()
    source = summary.read_source("slew-tail", tmp_path / summary.SOURCES["slew-tail"].name, "abc")
    assert summary.slew_tail_figures(source) == {("clkbuf_8", "A_X_positive_unate"): ("40.00", "+3.33 %")}


# Receivers' max_transition in the made-up reports (s)
LIMITS = {"inv_1": 100 * PS, "clkbuf_8": 1500 * PS}


@pytest.mark.parametrize("ramp, shown", [
    (39.99, "+2.00 ps"),
    (-39.99, "+2.00 ps"),
    (40.0, "+5.00 %"),
    (80.0, "+2.50 %"),
])
def test_delay_difference_in_ps_below_40_ps_and_in_percent_from_it(ramp, shown):
    chosen = replace(point("inv_1", 10 * PS, 0.0), wire_delay=(ramp + 2) * PS, ramp_delay=ramp * PS)
    assert slew_tail.difference_text(chosen) == shown
    result = FindingResult("ci", [Ladder(1000.0, 89.3, 3.9e-15, 7.8e-15, "made up")], (0.05,),
                           [("clkbuf_8", "A_X_positive_unate")], [chosen], max_transitions=LIMITS)
    summary = slew_tail.summary_markdown(result, "made-up command", "abc")
    assert f"| clkbuf_8 | A_X_positive_unate | 1 | 0 | 10.00 | 10% | {shown} | {ramp:.2f} |" in summary
    assert f"2.00 {shown:>10}" in "\n".join(slew_tail.report_lines(result))


@pytest.mark.parametrize("slew, above", [(99.99, False), (100.0, False), (100.01, True)])
def test_far_end_slew_flagged_past_the_receiver_max_transition(slew, above):
    chosen = point("inv_1", 10 * PS, 0.0)
    chosen.tail = replace(chosen.tail, slew=slew * PS)
    assert slew_tail.above_limit(chosen, LIMITS) is above
    result = FindingResult("ci", [Ladder(1000.0, 89.3, 3.9e-15, 7.8e-15, "made up")], (0.05,),
                           [("clkbuf_8", "A_X_positive_unate")], [chosen], max_transitions=LIMITS)
    summary = slew_tail.summary_markdown(result, "made-up command", "abc")
    assert f"| clkbuf_8 | A_X_positive_unate | 1 | {int(above)} |" in summary
    assert f"| inv_1 | 1000 | 0.05 | rise | {slew:.2f} | {'yes' if above else 'no'} |" in summary
    lines = slew_tail.report_lines(result)
    assert any(re.search(rf"inv_1 +1000 +0\.05 rise rise +{slew:.2f} {'above' if above else '- '}", line)
               for line in lines)
    with pytest.raises(FindingError, match="receiver inv_1 has no max_transition"):
        slew_tail.above_limit(chosen, {"clkbuf_8": 1500 * PS})


def test_receiver_max_transition_from_the_shipped_corner():
    kit = open_kit()
    header, library = corner_library(kit, wire.CORNER, list(wire.RECEIVERS))
    for receiver in wire.RECEIVERS:
        assert slew_tail.receiver_max_transition(library, kit, receiver, header) == pytest.approx(1.5e-9)

    # Without the pin's own value the library default is taken, and without both the receiver is named
    name = kit.cell_name("inv_1")
    bare = {name: replace(library[name], pins={**library[name].pins,
                                               "A": replace(library[name].pins["A"], max_transition=None)})}
    assert slew_tail.receiver_max_transition(bare, kit, "inv_1", replace(header, default_max_transition=0.75)) \
        == pytest.approx(0.75e-9)
    with pytest.raises(FindingError, match="receiver inv_1: .*pin A: no max_transition, and the library has no "
                                           "default_max_transition"):
        slew_tail.receiver_max_transition(bare, kit, "inv_1", replace(header, default_max_transition=None))


# ---------------------------------------------------------------------------
# Second simulation
# ---------------------------------------------------------------------------

MEAS_DECK = """* slew tail check: inv_1 on the recorded far end and on its ramp
.lib "{models}" tt
.include "{inv}"
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vwire a_wire 0 pwl({wire})
vramp a_ramp 0 pwl({ramp})
xwire {wire_ports} sky130_fd_sc_hd__inv_1
xramp {ramp_ports} sky130_fd_sc_hd__inv_1
cwire y_wire 0 {load}
cramp y_ramp 0 {load}
.tran {step} {stop}
.meas tran d_wire trig v(a_wire) val={input_level} {edge}=1 targ v(y_wire) val={output_level} {out}=1
.meas tran d_ramp trig v(a_ramp) val={input_level} {edge}=1 targ v(y_ramp) val={output_level} {out}=1
.control
set num_threads=1
run
.endc
.end
"""


@pytest.mark.ngspice
def test_receiver_delay_difference_against_a_meas_deck(tmp_path):
    kit = open_kit()
    header, library = corner_library(kit, wire.CORNER, ["clkbuf_8", "inv_1"])
    cell = library[kit.cell_name("clkbuf_8")]
    arc = next(arc for arc in build_arcs(cell) if arc_label(arc) == "A_X_positive_unate")
    wires = kit_ladders(kit, (1000.0,))
    receivers = {name: slew_tail.receiver_capacitance(library, kit, name) for name in wire.RECEIVERS}
    plan = slew_tail.plan_arc(cell, arc, (0.05,), wires, header, receivers)
    outcome = wire.run_wire_deck(plan, wires, kit, NETLISTS, header, tmp_path)
    assert outcome.holes == []
    points, holes = slew_tail.slowest_points(plan, outcome)
    assert holes == []
    groups = wire.ramp_groups(points)
    assert wire.run_ramp_deck(groups, kit, NETLISTS, header, tmp_path / "ramp", "check") == []

    # Far-end fall into inv_1, the point of the larger difference
    chosen = next(p for p in points if p.receiver == "inv_1" and p.input_edge == "fall")
    assert chosen.tail.edge == "fall"
    time, wave = chosen.waveform
    tail = chosen.tail
    begin = tail.ramp[0.0]
    ramp = f"0 {VDD} {begin:.6e} {VDD} {begin + tail.ramp_length():.6e} 0"
    inv = (NETLISTS / "sky130_fd_sc_hd__inv_1.spice").resolve()
    ports = subckt_ports(inv, "sky130_fd_sc_hd__inv_1")
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    thresholds = header.thresholds
    deck = MEAS_DECK.format(
        models=kit.model_library(), inv=inv, vdd=VDD, load=wire.RECEIVER_LOAD,
        wire=" ".join(f"{t:.6e} {v:.6f}" for t, v in zip(time, wave)), ramp=ramp,
        wire_ports=" ".join(nodes.get(p, {"A": "a_wire", "Y": "y_wire"}.get(p)) for p in ports),
        ramp_ports=" ".join(nodes.get(p, {"A": "a_ramp", "Y": "y_ramp"}.get(p)) for p in ports),
        step="0.2p", stop=f"{time[-1]:.6e}", input_level=thresholds.input_fall * VDD,
        output_level=thresholds.output_rise * VDD, edge="fall", out="rise")
    (tmp_path / "meas.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "meas.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = {name: float(value) for name, value in
             re.findall(r"^(d_wire|d_ramp)\s*=\s*([-+0-9.eE]+)", run.stdout, re.MULTILINE)}
    assert set(found) == {"d_wire", "d_ramp"}, run.stdout[-2000:]

    assert chosen.wire_delay == pytest.approx(found["d_wire"], abs=0.5 * PS)
    assert chosen.ramp_delay == pytest.approx(found["d_ramp"], abs=0.5 * PS)
    assert chosen.difference == pytest.approx(found["d_wire"] - found["d_ramp"], abs=0.5 * PS)
    assert abs(chosen.difference) > 5 * PS


def test_wire_deck_over_the_transient_limit_is_refused():
    windows = np.ones((3, 3, 56))
    plan = wire.WirePlan("sky130_fd_sc_hd__a2111oi_2", None, "B1_Y_negative_unate", tuple(range(56)),
                             windows, windows)
    slew_tail.check_deck_size(plan, 1008)
    with pytest.raises(FindingError, match="1008 transients in one deck, more than 1007"):
        slew_tail.check_deck_size(plan, 1007)


# ---------------------------------------------------------------------------
# Three-state and flip-flop drivers
# ---------------------------------------------------------------------------

def test_finding_drives_exactly_the_audited_cells():
    assert sorted(slew_tail.DRIVERS) == sorted(AUDITED)
    assert "dfxtp_1" not in slew_tail.DRIVERS


def test_cells_outside_the_finding_are_refused():
    assert slew_tail.check_cells(["sdfxtp_1", "ebufn_4"]) == ("ebufn_4", "sdfxtp_1")
    with pytest.raises(FindingError, match="cells dfxtp_1 are not driving cells of this finding"):
        slew_tail.check_cells(["ebufn_4", "dfxtp_1"])
    with pytest.raises(FindingError, match=r"cells \(none\) are not driving cells"):
        slew_tail.check_cells([])


def test_command_refuses_a_cell_outside_the_finding(capsys):
    args = SimpleNamespace(sample="full", cells=["nokit_cell"], build="/nonexistent", kit="sky130hd",
                           netlists=str(NETLISTS), jobs=1)
    assert slew_tail.run(args) == 1
    assert "nokit_cell are not driving cells" in capsys.readouterr().out


def full_plans(cells):
    kit = open_kit()
    result, header, plans, figures, library = slew_tail.plan_finding(kit, "full", cells)
    return kit, result, header, {plan.label: plan for plan in plans}, figures, library


def test_ebufn_4_runs_a_to_z_and_the_enable_arc_but_not_the_disable_arc():
    _, result, _, plans, figures, _ = full_plans(("ebufn_4",))
    assert {label: plan.kind for label, plan in plans.items()} == {"A_Z_positive_unate": "combinational",
                                                                   "TE_B_Z_negative_unate": "enable"}
    assert len(result.skipped) == 1
    assert result.skipped[0].startswith("ebufn_4 TE_B_Z_positive_unate is not run, because a disable arc releases")
    assert [arc_label(arc) for _, arc in figures] == ["A_Z_positive_unate"]
    assert figures[0][1].side_states[0].assignment == {"TE_B": 0}


def test_three_state_window_lookup_counts_the_shipped_pin_capacitance():
    kit, result, header, plans, _, library = full_plans(("ebufn_4",))
    cell = library[kit.cell_name("ebufn_4")]
    plan = plans["A_Z_positive_unate"]
    assert plan.own == pytest.approx(0.005204)

    # By hand at the longest wire and the slowest input: wire and receiver plus Z's shipped 5.204 fF
    ladder, slew = result.wires[-1], plan.slews[-1]
    receiver = max(slew_tail.receiver_capacitance(library, kit, name) for name in wire.RECEIVERS) * 1e-12
    load = (ladder.capacitance + receiver) * 1e12 + 0.005204
    timing = matching_timing(cell, plan.arc)
    delay = max(lookup(timing.table(kind), slew, load) for kind in ("cell_rise", "cell_fall")) * 1e-9
    slews = [lookup(timing.table(kind), slew, load) * 1e-9 for kind in ("rise_transition", "fall_transition")]
    elmore = ladder.resistance * (ladder.capacitance / 2 + receiver)
    window = 1.5 * delay + 3.5 * max(slews) + 10 * elmore + 300e-12
    assert plan.windows[0, -1, -1] == pytest.approx(window, rel=1e-12)

    # Plain gates keep their lookup load
    _, _, _, others, _, _ = full_plans(("clkbuf_8",))
    assert others["A_X_positive_unate"].own == 0.0


def test_enable_bench_holds_the_wire_at_the_opposite_level(tmp_path):
    kit, result, header, plans, _, _ = full_plans(("ebufn_4",))
    plan = plans["TE_B_Z_negative_unate"]
    assert [state.label for state in plan.arc.side_states] == ["A=0", "A=1"]
    assert plan.input_edges() == ("fall",)
    assert [plan.far_edge(s, 0) for s in range(2)] == ["fall", "rise"]
    assert plan.transients == plan.windows.size

    deck = wire.render_wire_deck(plan, result.wires, kit, NETLISTS, header, tmp_path).read_text()
    assert "bhold_inv_1 near_inv_1 hold i = v(near_inv_1, hold) * v(let_go) / 1000" in deck
    assert "vlet let_go 0 pwl(0 1 5e-11 1 5.1e-11 0)" in deck
    assert "let holds[0] = 1\n" in deck and "let holds[1]" not in deck
    assert "let von      = 0 * vnow" in deck and "let voff     = 1 * vnow" in deck
    assert "vside_a n_a 0 0" in deck and deck.count("tran ") == 1


def test_clocked_bench_clocks_data_up_then_down(tmp_path):
    kit, result, header, plans, _, _ = full_plans(("sdfxtp_1",))
    plan = plans["CLK_Q_non_unate"]
    assert plan.kind == "clocked" and plan.input_edges() == ("rise", "rise")
    assert [(plan.far_edge(s, 0), plan.far_edge(s, 1)) for s in range(4)] == [("rise", "fall")] * 4
    assert plan.transients == 2 * plan.windows.size

    deck = wire.render_wire_deck(plan, result.wires, kit, NETLISTS, header, tmp_path).read_text()
    assert "vdata_d n_d 0 pwl(0 0 1n 0 2n 0)" in deck and "vdata_scd n_scd 0 pwl(0 0 1n 0 2n 0)" in deck
    assert "vside_sce n_sce 0 0" in deck and "vside_d " not in deck

    # First point: the clock stays low 5 ns before the measured edge
    rise, fall = wire.ramp_seconds(header, plan.slews)
    window = plan.windows[0, 0, 0]
    period = float(re.search(r"^let periods\[0\] = (\S+)$", deck, re.MULTILINE).group(1))
    assert period == pytest.approx(rise[0] + window + fall[0] + 5e-9, rel=1e-9)


@pytest.mark.parametrize("cell, label, plots", [("ebufn_4", "TE_B_Z_negative_unate", 1),
                                                ("sdfxtp_1", "CLK_Q_non_unate", 2)])
def test_raw_file_with_the_wrong_plot_count_fails(tmp_path, cell, label, plots):
    kit, result, header, plans, _, _ = full_plans((cell,))
    raw = tmp_path / "point_0"
    shutil.copy(CASES / "rc_raw_binary.raw", raw)
    with pytest.raises(MeasureError, match=f"point_0: 3 plots, {plots} expected"):
        wire.measure_wire_point(raw, plans[label], 0, 1000.0, 0, 1e-9, header, VDD)


def test_garbled_raw_file_of_the_clocked_bench_fails(tmp_path):
    kit, result, header, plans, _, _ = full_plans(("sdfxtp_1",))
    raw = tmp_path / "point_0"
    good = (CASES / "rc_raw_binary.raw").read_bytes()
    raw.write_bytes(good[: len(good) // 3])
    with pytest.raises(MeasureError, match="point_0"):
        wire.measure_wire_point(raw, plans["CLK_Q_non_unate"], 0, 1000.0, 0, 1e-9, header, VDD)


def test_missing_driver_netlist_fails(tmp_path):
    kit, result, header, plans, _, _ = full_plans(("sdfxtp_1",))
    with pytest.raises(CharacteriseError, match="netlist missing: .*sky130_fd_sc_hd__sdfxtp_1.spice"):
        wire.render_wire_deck(plans["CLK_Q_non_unate"], result.wires, kit, tmp_path, header, tmp_path / "deck")


def far_point(state: str, edge: str, arrival: float) -> Point:
    tail = Tail(edge, 0.0, 100 * PS, 50 * PS, 100 * PS, {0.95: 200 * PS, 0.98: 230 * PS},
                {0.95: 125 * PS, 0.98: 130 * PS, 0.0: -33 * PS, 1.0: 133 * PS}, 100 * PS)
    return Point("sky130_fd_sc_hd__ebufn_4", "TE_B_Z_negative_unate", "inv_1", 1000.0, 0.05, "fall", state, tail,
                 arrival, 60 * PS, 30 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_state_is_picked_within_each_far_edge(order):
    # Three states: two drive a fall, one a rise that arrives earliest of all
    states = [("A=0", "fall", 90 * PS), ("A=1", "rise", 40 * PS), ("A=2", "fall", 120 * PS)][::order]
    plan = SimpleNamespace(windows=np.zeros((3, 1, 1)), cell="sky130_fd_sc_hd__ebufn_4",
                           label="TE_B_Z_negative_unate", slews=(0.05,))
    outcome = wire.WireOutcome(points={(s, 0, 0): [far_point(*state)] for s, state in enumerate(states)})
    chosen, holes = slew_tail.slowest_points(plan, outcome)
    assert holes == []
    assert sorted((point.tail.edge, point.state) for point in chosen) == [("fall", "A=2"), ("rise", "A=1")]


# ---------------------------------------------------------------------------
# Second simulation of the clocked and enable benches
# ---------------------------------------------------------------------------

HAND_DECK = """* slew tail check: {driver_cell} on a ten-section wire into inv_1
.lib "{models}" tt
.include "{driver}"
.include "{inv}"
vpwr vpwr 0 1.8
vgnd vgnd 0 0
{sources}
xdrv {driver_ports} {driver_cell}
{ladder}
xrx {rx_ports} sky130_fd_sc_hd__inv_1
cout y 0 5e-15
{initial}
.temp 25
.tran 2p {stop}
.meas tran t_in when v({related})=0.9 {in_edge}={in_count}
.meas tran t_mid when v(far)=0.9 {far_edge}=1
.meas tran t_first when v(far)={first} {far_edge}=1
.meas tran t_last when v(far)={last} {far_edge}=1
.meas tran t_98 when v(far)={v98} {far_edge}=1
.control
set num_threads=1
run
.endc
.end
"""


def bench_point(tmp_path, cell_name: str, label: str, state: int):
    """Plot 0 into inv_1 of one side state on 1000 um at an input slew of 0.2 ns, from the wire bench."""
    kit = open_kit()
    header, library = corner_library(kit, wire.CORNER, [cell_name, "clkbuf_8", "inv_1"])
    thresholds = header.thresholds
    assert (thresholds.slew_lower_rise, thresholds.slew_upper_rise, thresholds.derate) == (0.2, 0.8, 1.0)
    cell = library[kit.cell_name(cell_name)]
    arc = next(arc for arc in build_arcs(cell) if arc_label(arc) == label)
    arc = replace(arc, side_states=(arc.side_states[state],))
    wires = kit_ladders(kit, (1000.0,))
    receivers = {name: slew_tail.receiver_capacitance(library, kit, name) for name in wire.RECEIVERS}
    plan = slew_tail.plan_arc(cell, arc, (0.2,), wires, header, receivers)
    outcome = wire.run_wire_deck(plan, wires, kit, NETLISTS, header, tmp_path / "bench")
    assert outcome.holes == []
    chosen = outcome.points[(0, 0, 0)][0]
    assert chosen.receiver == "inv_1"
    return kit, cell, plan, wires[0], chosen


def hand_run(tmp_path, kit, cell: str, wire: Ladder, sources: str, pins: dict, initial: str, stop: float,
             related: str, in_edge: str, in_count: int, far_edge: str) -> dict:
    driver = (NETLISTS / f"{cell}.spice").resolve()
    inv = (NETLISTS / "sky130_fd_sc_hd__inv_1.spice").resolve()
    rails = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    nodes = ["near"] + [f"w{n}" for n in range(1, 10)] + ["far"]
    ladder = [f"r{n} {nodes[n]} {nodes[n + 1]} {wire.section}" for n in range(10)]
    ladder += [f"c{n} {name} 0 {wire.ends if n in (0, 10) else wire.inner}" for n, name in enumerate(nodes)]
    levels = (0.2, 0.8, 0.98) if far_edge == "rise" else (0.8, 0.2, 0.02)
    deck = HAND_DECK.format(
        driver_cell=cell, models=kit.model_library(), driver=driver, inv=inv, sources=sources,
        driver_ports=" ".join(rails.get(port, pins.get(port)) for port in subckt_ports(driver, cell)),
        ladder="\n".join(ladder),
        rx_ports=" ".join(rails.get(port, {"A": "far", "Y": "y"}.get(port))
                          for port in subckt_ports(inv, "sky130_fd_sc_hd__inv_1")),
        initial=initial, stop=f"{stop:.6e}", related=related, in_edge=in_edge, in_count=in_count,
        far_edge=far_edge, first=levels[0] * VDD, last=levels[1] * VDD, v98=levels[2] * VDD)
    (tmp_path / "hand.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = {name: float(value) for name, value in
             re.findall(r"^(t_\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.MULTILINE)}
    assert set(found) == {"t_in", "t_mid", "t_first", "t_last", "t_98"}, run.stdout[-2000:]
    return found


def check_against_hand(chosen: Point, found: dict):
    tail = chosen.tail
    slew = found["t_last"] - found["t_first"]
    assert tail.slew == pytest.approx(slew, abs=1 * PS)
    assert tail.beyond(0.98) == pytest.approx(found["t_98"] - found["t_last"], abs=1 * PS)
    assert chosen.hidden == pytest.approx(found["t_98"] - found["t_last"] - 0.18 / 0.6 * slew, abs=1 * PS)
    assert chosen.arrival == pytest.approx(found["t_mid"] - found["t_in"], abs=1 * PS)


@pytest.mark.ngspice
def test_clocked_bench_against_a_hand_written_deck(tmp_path):
    kit, cell, plan, wire, chosen = bench_point(tmp_path, "sdfxtp_1", "CLK_Q_non_unate", 0)
    assert plan.arc.side_states[0].label == "D toggled, SCD=0 SCE=0"
    assert (chosen.input_edge, chosen.tail.edge) == ("rise", "rise")

    # Clock high for the window, low for it and 5 ns more; D rises in 50 ps as the clock falls
    ramp, window = 0.2e-9 / 0.6, plan.windows[0, 0, 0]
    period = ramp + window + ramp + max(window, 5e-9)
    toggle = 50e-12 + ramp + window
    sources = (f"vclk n_clk 0 pulse(0 1.8 50p {ramp:.6e} {ramp:.6e} {window:.6e} {period:.6e})\n"
               f"vd n_d 0 pwl(0 0 {toggle:.6e} 0 {toggle + 50e-12:.6e} 1.8)\nvscd n_scd 0 0\nvsce n_sce 0 0")
    pins = {"CLK": "n_clk", "D": "n_d", "SCD": "n_scd", "SCE": "n_sce", "Q": "near"}
    found = hand_run(tmp_path, kit, cell.name, wire, sources, pins, "", 50e-12 + period + ramp + window,
                     "n_clk", "rise", 2, "rise")
    check_against_hand(chosen, found)


@pytest.mark.ngspice
def test_enable_bench_against_a_hand_written_deck(tmp_path):
    kit, cell, plan, wire, chosen = bench_point(tmp_path, "ebufn_4", "TE_B_Z_negative_unate", 0)
    assert plan.arc.side_states[0].label == "A=0"
    assert (chosen.input_edge, chosen.tail.edge) == ("fall", "fall")

    # The wire starts at the supply from an initial condition instead of a hold
    ramp, window = 0.2e-9 / 0.6, plan.windows[0, 0, 0]
    sources = f"vte n_te_b 0 pulse(1.8 0 50p {ramp:.6e} {ramp:.6e} 1 2)\nva n_a 0 0"
    pins = {"A": "n_a", "TE_B": "n_te_b", "Z": "near"}
    initial = ".ic " + " ".join(f"v({name})=1.8" for name in ["near"] + [f"w{n}" for n in range(1, 10)] + ["far"])
    found = hand_run(tmp_path, kit, cell.name, wire, sources, pins, initial, 50e-12 + ramp + window,
                     "n_te_b", "fall", 1, "fall")
    check_against_hand(chosen, found)


# ---------------------------------------------------------------------------
# Article figures of ebufn_4 and sdfxtp_1
# ---------------------------------------------------------------------------

def figure_arc(cell_name: str, label: str):
    kit = open_kit()
    header, library = corner_library(kit, wire.CORNER, [cell_name])
    cell = library[kit.cell_name(cell_name)]
    return kit, cell, next(arc for arc in build_arcs(cell) if arc_label(arc) == label)


def test_new_figure_arcs_run_in_the_full_sample_only():
    kit = open_kit()
    assert slew_tail.SAMPLES["ci"].figures == slew_tail.FIGURE_ARCS
    _, _, _, ci, _ = slew_tail.plan_finding(kit, "ci")
    assert sorted(short_label(item) for item in ci) == sorted(slew_tail.FIGURE_ARCS)
    _, _, _, full, _ = slew_tail.plan_finding(kit, "full")
    assert sorted(short_label(item) for item in full) == sorted(slew_tail.FIGURE_ARCS + slew_tail.FULL_FIGURE_ARCS)
    assert slew_tail.pair_arcs(slew_tail.SAMPLES["ci"]) == [("clkbuf_8", None)]
    assert slew_tail.pair_arcs(slew_tail.SAMPLES["full"], ("sdfxtp_1",)) == [("sdfxtp_1", "CLK_Q_non_unate")]


def short_label(item) -> tuple[str, str]:
    cell, arc = item
    return cell.name.removeprefix("sky130_fd_sc_hd__"), arc_label(arc)


def test_three_state_figure_deck_loads_the_figure_load_alone(tmp_path):
    kit, _, arc = figure_arc("ebufn_4", "A_Z_positive_unate")
    bench = slew_tail.figure_bench(kit, arc, NETLISTS, tmp_path)
    assert bench.temperatures == (25.0, 55.0) and len(bench.swept) == 6 and bench.transients == 24

    # By hand: 55 C has no table, so both shipped tt temperatures size the window, each at 10 fF plus its own Z
    windows = []
    for corner in ("tt_025C_1v80", "tt_100C_1v80"):
        shipped = corner_library(kit, corner, ["ebufn_4"])[1][kit.cell_name("ebufn_4")]
        load = 0.01 + shipped.pins["Z"].capacitance
        timing = matching_timing(shipped, arc)
        delay = max(lookup(timing.table(kind), 0.1, load) for kind in ("cell_rise", "cell_fall")) * 1e-9
        slews = [lookup(timing.table(kind), 0.1, load) * 1e-9 for kind in ("rise_transition", "fall_transition")]
        windows.append(max(100e-12, 1.5 * delay + 3.5 * max(slews)))
    assert bench.windows[0, 0, 0] == pytest.approx(max(windows), rel=1e-12)
    assert bench.plan.loads[0] == pytest.approx(0.015204)

    deck = render_bench(bench).read_text()
    assert "let loads[0] = 1e-14\n" in deck and "let rises[0] = 1.66666666667e-10\n" in deck
    assert "let state_te_b = vector(2) * 0\n" in deck and "let state_te_b[0]" not in deck


def test_figure_deck_with_a_missing_netlist_fails(tmp_path):
    kit, _, arc = figure_arc("ebufn_4", "A_Z_positive_unate")
    with pytest.raises(CharacteriseError, match="netlist missing: .*sky130_fd_sc_hd__ebufn_4.spice"):
        slew_tail.figure_bench(kit, arc, tmp_path, tmp_path / "build")
    _, cell, arc = figure_arc("sdfxtp_1", "CLK_Q_non_unate")
    with pytest.raises(CharacteriseError, match="netlist missing: .*sky130_fd_sc_hd__sdfxtp_1.spice"):
        slew_tail.figure_deck(kit, cell, arc, tmp_path, tmp_path / "build")


def test_garbled_raw_file_of_the_figure_deck_fails(tmp_path):
    kit, _, arc = figure_arc("ebufn_4", "A_Z_positive_unate")
    bench = slew_tail.figure_bench(kit, arc, NETLISTS, tmp_path)
    raw = tmp_path / "point_0"
    good = (CASES / "rc_raw_binary.raw").read_bytes()
    raw.write_bytes(good[: len(good) // 2])
    with pytest.raises(RawFileError):
        measure_point(raw, bench, 0, 0, 0, VDD)


def figure_outcome(arc, delays, holes=()):
    """Made-up lumped-load outcome: per state, delay in ps of both input edges; slews 10 ps above them."""
    delay = np.zeros((1, 3, len(delays), 2, 1, 1))
    for state, pair in enumerate(delays):
        delay[:, :, state, :, 0, 0] = np.asarray(pair) * PS
    transition = delay + 10 * PS
    transition[0, :, :, :, 0, 0] *= np.array([1.1, 1.05, 1.0])[:, None, None]
    return SimpleNamespace(delay=delay, transition=transition, supplies=(1.71, 1.755, 1.80), temps=(25.0,),
                           holes=list(holes))


@pytest.mark.parametrize("order", [1, -1])
def test_figure_state_is_the_one_of_the_largest_delay_in_both_orders(order):
    kit, cell, arc = figure_arc("sdfxtp_1", "CLK_Q_non_unate")
    states = [(300.0, 250.0), (310.0, 240.0)]
    arc = replace(arc, side_states=tuple(arc.side_states[:2][::order]))
    figures = slew_tail.slew_figures(figure_outcome(arc, states[::order]), cell.name, arc, kit)
    assert [figure.edge for figure in figures] == ["rise", "fall"]

    # Rise from plot 0 of the larger 310 ps, fall from plot 1 of the larger 250 ps
    assert figures[0].slews[0, -1] == pytest.approx(320 * PS)
    assert figures[1].slews[0, -1] == pytest.approx(260 * PS)
    assert figures[0].drop == pytest.approx(10.0)


def test_figure_outcome_with_a_hole_fails():
    kit, cell, arc = figure_arc("ebufn_4", "A_Z_positive_unate")
    outcome = figure_outcome(arc, [(100.0, 90.0)], ["ebufn_4 A_Z 1.710 V: point_0: garbled"])
    with pytest.raises(FindingError, match="article run: ebufn_4 A_Z 1.710 V: point_0: garbled"):
        slew_tail.slew_figures(outcome, cell.name, arc, kit)


FIGURE_DECK = """* article figure check: {cell} on a lumped 10 fF
.lib "{models}" tt
.include "{netlist}"
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{sources}
xdut {ports} {cell}
cz {output} 0 10f
.temp 25
.tran 0.5p {stop}
.meas tran r_first when v({output})={low} rise=1
.meas tran r_last when v({output})={high} rise=1
.meas tran f_first when v({output})={high} fall=1
.meas tran f_last when v({output})={low} fall=1
.control
set num_threads=1
run
.endc
.end
"""


def hand_slews(folder: Path, kit, cell: str, vdd: float, sources: str, pins: dict, output: str, stop: float) -> dict:
    netlist = (NETLISTS / f"{cell}.spice").resolve()
    rails = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    deck = FIGURE_DECK.format(cell=cell, models=kit.model_library(), netlist=netlist, vdd=vdd, sources=sources,
                              ports=" ".join(rails.get(port, pins.get(port))
                                             for port in subckt_ports(netlist, cell)),
                              output=output, stop=f"{stop:.6e}", low=0.2 * vdd, high=0.8 * vdd)
    folder.mkdir()
    (folder / "hand.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True)
    found = {name: float(value) for name, value in
             re.findall(r"^([rf]_\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.MULTILINE)}
    assert set(found) == {"r_first", "r_last", "f_first", "f_last"}, run.stdout[-2000:]
    return {"rise": found["r_last"] - found["r_first"], "fall": found["f_last"] - found["f_first"]}


@pytest.mark.ngspice
def test_ebufn_4_supply_drop_against_a_hand_written_deck(tmp_path):
    kit, cell, arc = figure_arc("ebufn_4", "A_Z_positive_unate")
    bench = slew_tail.figure_bench(kit, arc, NETLISTS, tmp_path, temps=(25.0,), supplies=(1.71, 1.80))
    outcome = slew_tail.run_figure_bench(bench)
    assert outcome.holes == []
    figures = {figure.edge: figure for figure in slew_tail.slew_figures(outcome, cell.name, arc, kit)}

    # A rises at 50 ps and falls at 2 ns, each over 0.1 ns / 0.6, with TE_B low
    ramp = 0.1e-9 / 0.6
    hand = {}
    for vdd in (1.71, 1.80):
        sources = (f"va n_a 0 pwl(0 0 50p 0 {50e-12 + ramp:.6e} {vdd} 2n {vdd} {2e-9 + ramp:.6e} 0)\n"
                   "vte n_te_b 0 0")
        pins = {"A": "n_a", "TE_B": "n_te_b", "Z": "n_z"}
        hand[vdd] = hand_slews(tmp_path / f"hand_{vdd:.3f}", kit, cell.name, vdd, sources, pins, "n_z", 4e-9)
    for edge in ("rise", "fall"):
        figure = figures[edge]
        assert figure.slews[0, 0] == pytest.approx(hand[1.71][edge], abs=0.5 * PS)
        assert figure.slews[0, -1] == pytest.approx(hand[1.80][edge], abs=0.5 * PS)
        drop = 100.0 * (hand[1.71][edge] / hand[1.80][edge] - 1.0)
        assert drop > 2.0
        assert figure.drop == pytest.approx(drop, abs=0.5)
    assert hand[1.80]["rise"] > 1.2 * hand[1.80]["fall"]


@pytest.mark.ngspice
def test_sdfxtp_1_figure_slews_against_a_hand_written_deck(tmp_path):
    kit, cell, arc = figure_arc("sdfxtp_1", "CLK_Q_non_unate")
    arc = replace(arc, side_states=(arc.side_states[0],))
    assert arc.side_states[0].label == "D toggled, SCD=0 SCE=0"
    outcome = sweeps.direct_deck(kit, "tt", (25.0,), (1.80,), "sdfxtp_1", arc, [0.1], [0.01], NETLISTS,
                                       tmp_path)
    assert outcome.holes == []
    figures = {figure.edge: figure for figure in slew_tail.slew_figures(outcome, cell.name, arc, kit)}

    # Clock edges at 50 ps and 7.55 ns, low for over 5 ns before the second; D toggles at 3 ns, up for the Q
    # rise and down for the Q fall
    ramp = 0.1e-9 / 0.6
    clock = f"vclk n_clk 0 pulse(0 1.8 50p {ramp:.6e} {ramp:.6e} 1.5n 7.5n)"
    found = {}
    for edge, (before, after) in (("rise", (0.0, 1.8)), ("fall", (1.8, 0.0))):
        sources = f"{clock}\nvd n_d 0 pwl(0 {before} 3n {before} 3.05n {after})\nvscd n_scd 0 0\nvsce n_sce 0 0"
        slews = hand_slews(tmp_path / edge, kit, cell.name, 1.80, sources,
                           {"CLK": "n_clk", "D": "n_d", "SCD": "n_scd", "SCE": "n_sce", "Q": "n_q"}, "n_q", 9.5e-9)
        found[edge] = slews[edge]
    for edge in ("rise", "fall"):
        assert figures[edge].slews[0, -1] == pytest.approx(found[edge], abs=0.5 * PS)
    assert abs(found["rise"] - found["fall"]) > 2 * PS


@pytest.mark.parametrize("sample, expected", [
    ("ci", "The figure arcs of ebufn_4 and sdfxtp_1 run in the full sample only, to keep the CI sample within its "
           "allowance, so this run has none of them."),
    ("full", "The figure arcs of ebufn_4 and sdfxtp_1 run in the full sample only, to keep the CI sample within "
             "its allowance.")])
def test_report_says_where_the_new_figure_arcs_run(sample, expected):
    result = FindingResult(sample, [], (0.05,))
    assert slew_tail.figure_notes(result) == [expected]
    assert slew_tail.figure_notes(replace(result, cells=("clkbuf_8",))) == []
