# ---------------------------------------------------------------------------
# test_slew_tail.py    slew tail on RC wires and the article figures
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from scaling_audit import characterise
from scaling_audit.arcs import build_arcs
from scaling_audit.findings import slew_tail
from scaling_audit.findings.slew_tail import (Ladder, Point, Tail, FindingResult, SlewFigures, kit_ladders,
                                              line_error, read_plots, tail_figures, worst_differences, worst_tails)
from scaling_audit.findings.supply import FindingError, arc_label
from scaling_audit.kit import open_kit
from scaling_audit.liberty.read import read_header
from scaling_audit.measure import MeasureError

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"
NETLISTS = REPOSITORY / "netlists" / "extracted"

PS = 1e-12
VDD = 1.8
TAU = 100e-12


def kit_header():
    return read_header(open_kit().liberty(slew_tail.CORNER))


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
    with pytest.raises(FindingError, match="met2 has no EDGECAPACITANCE"):
        kit_ladders(kit)


def test_ladder_holds_the_layer_figures():
    layer = SimpleNamespace(name="met2", source="made up", width=0.2, sheet=0.1, area=1e-5, edge=2e-5,
                            ohms_per_um=0.5, farads_per_um=6e-17)
    ladder = slew_tail.ladders(layer, (1000.0,))[0]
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
                           chosen, header.thresholds)
    written = slew_tail.write_outputs(result, tmp_path, "scaling-audit audit --finding slew-tail --sample ci", "abc")
    assert [path.name for path in written] == ["report.txt", "slew_tail.md", "article_figures.md",
                                              "hidden_tail.png", "receiver_delay.png"]
    text = (tmp_path / "report.txt").read_text()
    assert "worst hidden tails" in text and "worst receiver delay differences" in text
    article = (tmp_path / "article_figures.md").read_text()
    assert "155 C extrapolated" in article
    assert "Supply Voltage Variations" in article and "Table 1" in article and "Waveform Shapes" in article
    assert "| header, 20% to 80% |" in article
    assert "--sample ci` at commit abc" in (tmp_path / "slew_tail.md").read_text()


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


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_receiver_delay_difference_against_a_meas_deck(tmp_path):
    kit = open_kit()
    header, library = characterise.corner_library(kit, slew_tail.CORNER, ["clkbuf_8", "inv_1"])
    cell = library[kit.cell_name("clkbuf_8")]
    arc = next(arc for arc in build_arcs(cell) if arc_label(arc) == "A_X_positive_unate")
    wires = kit_ladders(kit, (1000.0,))
    receivers = {name: slew_tail.receiver_capacitance(library, kit, name) for name in slew_tail.RECEIVERS}
    plan = slew_tail.plan_arc(cell, arc, (0.05,), wires, header, receivers)
    outcome = slew_tail.run_wire_deck(plan, wires, kit, NETLISTS, header, tmp_path)
    assert outcome.holes == []
    points, holes = slew_tail.slowest_points(plan, outcome)
    assert holes == []
    groups = slew_tail.ramp_groups(points)
    assert slew_tail.run_ramp_deck(groups, kit, NETLISTS, header, tmp_path / "ramp", "check") == []

    # Far-end fall into inv_1, the point of the larger difference
    chosen = next(p for p in points if p.receiver == "inv_1" and p.input_edge == "fall")
    assert chosen.tail.edge == "fall"
    time, wave = chosen.waveform
    tail = chosen.tail
    begin = tail.ramp[0.0]
    ramp = f"0 {VDD} {begin:.6e} {VDD} {begin + tail.ramp_length():.6e} 0"
    inv = (NETLISTS / "sky130_fd_sc_hd__inv_1.spice").resolve()
    ports = characterise.subckt_ports(inv, "sky130_fd_sc_hd__inv_1")
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    thresholds = header.thresholds
    deck = MEAS_DECK.format(
        models=kit.model_library(), inv=inv, vdd=VDD, load=slew_tail.RECEIVER_LOAD,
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
    plan = slew_tail.ArcPlan("sky130_fd_sc_hd__a2111oi_2", None, "B1_Y_negative_unate", tuple(range(56)),
                             windows, windows)
    slew_tail.check_deck_size(plan, 1008)
    with pytest.raises(FindingError, match="1008 transients in one deck, more than 1007"):
        slew_tail.check_deck_size(plan, 1007)
