# ---------------------------------------------------------------------------
# test_settled_start.py    edges measured from the DC solution
# ---------------------------------------------------------------------------

import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from scaling_audit.benches import bench, combinational, sequential, settings
from scaling_audit.benches.bench import ArcPlan, ArcResult, Bench, expected_windows
from scaling_audit.benches.run import measure_point, render_bench, run_with_rerun
from scaling_audit.characterise import ArcTask, characterise_arc
from scaling_audit.planning import plan_corner
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.simulate import run_deck
from scaling_audit.benches.sequential import clock_period

pytestmark = pytest.mark.ngspice

REPOSITORY = Path(__file__).resolve().parent.parent
NETLISTS = REPOSITORY / "netlists" / "extracted"
CORNER = "tt_025C_1v80"
LONG_START = 2e-9
HAND_STEP = 0.1e-12


def one_point_plan(cell: str, related: str, assignment: dict, ramp: float, load: float):
    """Plan of one side state and one point, the slew given as a 0 to 100% ramp in seconds."""
    kit = open_kit()
    header, _, plans = plan_corner(kit, parse_corner(CORNER), [cell])
    plan = next(p for p in plans if p.arc.related_pin == related
                and any(state.assignment == assignment for state in p.arc.side_states))
    state = next(state for state in plan.arc.side_states if state.assignment == assignment)
    thresholds = header.thresholds
    slew = ramp * (thresholds.slew_upper_fall - thresholds.slew_lower_fall) / thresholds.derate / header.time_unit
    arc = replace(plan.arc, side_states=(state,))
    return kit, header, ArcPlan(plan.cell, arc, np.array([slew]), np.array([load]), plan.expected)


def bench_point(folder: Path, kit, header, plan, supplies=()):
    corner = parse_corner(CORNER)
    windows, steps = expected_windows(plan, header, 1)
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    bench = Bench(plan, corner, header, netlist, kit.model_library(), folder, windows, steps,
                  np.ones(windows.shape, dtype=bool), supplies)
    run = run_deck(render_bench(bench), [0])
    assert run.failure(0) is None, run.failure(0)
    return measure_point(run.points[0], bench, 0, 0, 0, corner.vdd)


# ---------------------------------------------------------------------------
# Hand-written deck
# ---------------------------------------------------------------------------

def hand_slew(folder: Path, kit, header, plan, input_edge: str, ramp: float, load: float) -> float:
    """Output slew of one edge from a plain deck that holds the input at its starting level from DC."""
    cell = plan.cell
    netlist = (NETLISTS / f"{cell}.spice").resolve()
    vdd = parse_corner(CORNER).vdd
    ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlist.read_text(), re.MULTILINE | re.IGNORECASE)
    assert ports, netlist
    supplies = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    nodes = [supplies.get(port, port.lower()) for port in ports.group(1).split()]

    state = plan.arc.side_states[0]
    begin, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    output_rises = (input_edge == "rise") == (state.sense == "positive")
    thresholds = header.thresholds
    if output_rises:
        lower, upper, direction = thresholds.slew_lower_rise, thresholds.slew_upper_rise, "rise"
    else:
        lower, upper, direction = thresholds.slew_upper_fall, thresholds.slew_lower_fall, "fall"

    pin = plan.arc.related_pin.lower()
    lines = [
        f"* hand deck {cell} {plan.arc.related_pin} {input_edge}",
        f'.lib "{kit.model_library()}" tt',
        f'.include "{netlist}"',
        f"vdd vdd 0 {vdd}",
        f"vin {pin} 0 pwl(0 {begin} 100p {begin} {100e-12 + ramp} {end})",
    ]
    lines += [f"v{name.lower()} {name.lower()} 0 {level * vdd}" for name, level in state.assignment.items()]
    lines += [
        f"xdut {' '.join(nodes)} {cell}",
        f"cload {plan.arc.output_pin.lower()} 0 {load}",
        ".control",
        "set num_threads=1",
        f"tran {HAND_STEP} 2n 0 {HAND_STEP}",
        f"meas tran first when v({plan.arc.output_pin.lower()})={lower * vdd} {direction}=1",
        f"meas tran second when v({plan.arc.output_pin.lower()})={upper * vdd} {direction}=1",
        "quit",
        ".endc",
        ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hand.sp").write_text("\n".join(lines) + "\n")
    output = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = dict(re.findall(r"^(first|second)\s*=\s*(\S+)", output, re.MULTILINE))
    assert len(found) == 2, output[-2000:]
    return (float(found["second"]) - float(found["first"])) / thresholds.derate


# ---------------------------------------------------------------------------
# Bench against a hand deck, and hold independence
# ---------------------------------------------------------------------------

# The nand2_1 B rise follows B held low, while the node between the two
# pull-down devices charges towards VPWR less a threshold. The a2111oi_2 A1
# fall pulls Y up through four series devices, whose inner nodes sit low
# after A1 was high.
EDGES = [
    ("sky130_fd_sc_hd__mux2i_1", "A1", {"A0": 0, "S": 1}, "fall", 15.8e-12, 1.14e-15),
    ("sky130_fd_sc_hd__nand2_1", "B", {"A": 1}, "rise", 15.8e-12, 1.32e-15),
    ("sky130_fd_sc_hd__a2111oi_2", "A1", {"A2": 1, "B1": 0, "C1": 0, "D1": 0}, "fall", 15.8e-12, 1.10e-15),
]


@pytest.mark.parametrize("cell, related, assignment, input_edge, ramp, load", EDGES,
                         ids=[edge[0].split("__")[1] for edge in EDGES])
def test_edge_from_dc_matches_a_hand_deck_and_ignores_the_hold(tmp_path, monkeypatch, cell, related, assignment,
                                                               input_edge, ramp, load):
    kit, header, plan = one_point_plan(cell.split("__")[1], related, assignment, ramp, load * 1e12)
    short = bench_point(tmp_path / "short", kit, header, plan)
    for module in (bench, combinational):
        monkeypatch.setattr(module, "START", LONG_START)
    long = bench_point(tmp_path / "long", kit, header, plan)
    hand = hand_slew(tmp_path / "hand", kit, header, plan, input_edge, ramp, load)

    edge = settings.EDGES.index(input_edge)
    assert short.transition[edge] == pytest.approx(hand, rel=0.005)
    for number in range(2):
        assert abs(short.transition[number] - long.transition[number]) < 0.1e-12
        assert abs(short.delay[number] - long.delay[number]) < 0.1e-12


# ---------------------------------------------------------------------------
# Operating point that can't be found
# ---------------------------------------------------------------------------

def test_failed_operating_point_is_a_failed_point(tmp_path):
    """A netlist copy whose DC solution exists at 1.7 V and not at 1.8 V: only the 1.8 V point fails."""
    kit, header, plan = one_point_plan("inv_1", "A", {}, 20e-12, 0.005)
    original = (NETLISTS / f"{plan.cell}.spice").read_text()
    # Node xbad carries v = c + v^2 with c = 1000 x (VPWR - 1.75), which has a root only when c <= 0.25
    broken = re.sub(r"^\.ends", "bbad 0 xbad i = (v(VPWR) - 1.75) * 1000 + v(xbad) * v(xbad)\n"
                                "rbad xbad 0 1\n.ends", original, count=1, flags=re.MULTILINE | re.IGNORECASE)
    assert broken != original
    netlist = tmp_path / f"{plan.cell}.spice"
    netlist.write_text(broken)

    corner = parse_corner(CORNER)
    windows, steps = expected_windows(plan, header, 1)
    bench = Bench(plan, corner, header, netlist, kit.model_library(), tmp_path / "run", windows, steps,
                  np.ones(windows.shape, dtype=bool), (1.7, 1.8))
    shape = (1, 2, 1, 1)
    results = [ArcResult(plan, np.full(shape, np.nan), np.full(shape, np.nan), np.full(shape, np.nan))
               for _ in bench.swept]
    run_with_rerun(bench, results)

    assert not results[0].holes, results[0].holes
    assert np.all(np.isfinite(results[0].delay))
    assert len(results[1].holes) == 1
    assert "1.800 V" in results[1].holes[0]
    assert "operating point" in results[1].holes[0]
    assert np.all(np.isnan(results[1].delay))


# ---------------------------------------------------------------------------
# Flip-flop period
# ---------------------------------------------------------------------------

def test_clock_to_q_ignores_a_doubled_period(tmp_path, monkeypatch):
    kit = open_kit()
    header, _, plans = plan_corner(kit, parse_corner(CORNER), ["dfxtp_1"])
    plan = ArcPlan(plans[0].cell, plans[0].arc, np.array([0.1]), np.array([0.005]), plans[0].expected)
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()

    def run(folder):
        return characterise_arc(ArcTask(plan, parse_corner(CORNER), header, netlist, kit.model_library(),
                                        tmp_path / folder, None, "ngspice"))

    single = run("single")
    original = clock_period
    monkeypatch.setattr(sequential, "clock_period", lambda rise, fall, window: 2 * original(rise, fall, window))
    double = run("double")
    assert not single.holes and not double.holes, single.holes + double.holes
    assert np.max(np.abs(single.delay - double.delay)) < 0.1e-12
