# ---------------------------------------------------------------------------
# test_supply.py    supply-interpolation finding
# ---------------------------------------------------------------------------

import argparse
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from scaling_audit import sweeps
from scaling_audit.corners import parse_corner
from scaling_audit.findings import report, scaffold, shipped, summary, supply
from scaling_audit.findings.scaffold import FindingError
from scaling_audit.liberty.read import TABLE_KINDS
from scaling_audit.table import Table, lookup
from conftest import FileKit, apply_fault, copy_test, tree_copy

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"
GARBLED = CASES / "supply_garbled.lib"
FAULT = REPOSITORY / "tests" / "faults" / "swapped_supply_corners.patch"

PS = 1e-12
CORNERS = ("ss_n40C_1v28", "ss_n40C_1v44", "ss_n40C_1v60", "ss_n40C_1v76")


# ---------------------------------------------------------------------------
# Fakes
# ---------------------------------------------------------------------------

class CaseKit(FileKit):
    """Kit whose shipped corners are the small Liberty files in tests/cases."""

    def missing(self, corner: str) -> str:
        return f"kit file missing: {CASES / f'supply_{corner}.lib'}"


def case_kit(**replaced) -> CaseKit:
    files = {name: CASES / f"supply_{name}.lib" for name in CORNERS}
    files.update(replaced)
    return CaseKit({name: path for name, path in files.items() if path is not None})


@dataclass
class Direct:
    values:   dict
    holes:    list
    supplies: list | None = None


# Per-kind factor of the made-up direct runs
SCALE = {"cell_rise": 1.0, "cell_fall": 0.8, "rise_transition": 1.5, "fall_transition": 1.3}


def made_up_delay(supply, slew, load):
    """A delay in ns that bends with supply, so linear interpolation misses a little."""
    return (0.03 + 0.5 * slew + 4.0 * load) * (1.6 / supply) ** 2


class FakeDirect:
    def __init__(self, hole=None, named=True, tables=True):
        self.calls = []
        self.hole = hole
        self.named = named
        self.tables = tables

    def __call__(self, kit, process, temp, supplies, cell, arc, slews, loads, netlists, build):
        self.calls.append(dict(process=process, temp=temp, supplies=list(supplies), cell=cell, arc=arc,
                               slews=np.array(slews), loads=np.array(loads)))
        grid = made_up_delay(np.asarray(supplies)[:, None, None], np.asarray(slews)[None, :, None],
                             np.asarray(loads)[None, None, :])
        values = {kind: grid * factor for kind, factor in SCALE.items()}
        holes = []
        if self.hole is not None:
            for kind in values:
                values[kind][self.hole] = np.nan
            if self.named:
                holes.append(f"{cell} supply {supplies[self.hole[0]]:.2f} V: output did not settle")
        return Direct(values if self.tables else {}, holes)


def finding(tmp_path: Path, kit=None, direct=None):
    return supply.run_finding(kit or case_kit(), "ci", tmp_path / "build", tmp_path / "netlists",
                              direct=direct or FakeDirect(), cells=["small_buf"])


def blocks_of(result, method, kind="cell_rise"):
    return [block for block in result.blocks if block.method == method and block.kind == kind]


# ---------------------------------------------------------------------------
# Families, supplies and points
# ---------------------------------------------------------------------------

def test_supply_steps_every_20_mV():
    steps = supply.supply_steps(1440, 1600)
    assert steps == [1440, 1460, 1480, 1500, 1520, 1540, 1560, 1580, 1600]
    assert len(steps) == 9
    assert supply.supply_steps(1650, 1760) == [1650, 1660, 1680, 1700, 1720, 1740, 1760]
    with pytest.raises(FindingError, match="rising"):
        supply.supply_steps(1600, 1440)


def test_families_and_neighbouring_pairs():
    found = {family.label: family for family in supply.families()}
    assert sorted(found) == ["ff -40 C", "ff 100 C", "ss -40 C", "ss 100 C"]
    pairs = [(pair.low.name, pair.high.name) for pair in supply.supply_pairs(found["ss -40 C"])]
    assert pairs == [("ss_n40C_1v28", "ss_n40C_1v35"), ("ss_n40C_1v35", "ss_n40C_1v40"),
                     ("ss_n40C_1v40", "ss_n40C_1v44"), ("ss_n40C_1v44", "ss_n40C_1v60"),
                     ("ss_n40C_1v60", "ss_n40C_1v76")]
    assert [len(supply.supply_pairs(found[label])) for label in ("ss 100 C", "ff -40 C", "ff 100 C")] == [1, 3, 1]
    assert (found["ff -40 C"].lowest.name, found["ff -40 C"].highest.name) == ("ff_n40C_1v56", "ff_n40C_1v95")


def test_evaluation_points_from_lower_index_inside_upper():
    lower = Table([0.01, 0.1, 1.0], [0.001, 0.01, 0.1], np.ones((3, 3)))
    upper = Table([0.01, 0.2, 0.8], [0.001, 0.02, 0.06], np.ones((3, 3)))
    slews, loads = shipped.evaluation_points(lower, upper)
    assert slews == pytest.approx([0.01, math.sqrt(0.01 * 0.1), 0.1], rel=1e-12)
    assert loads == pytest.approx([0.001, math.sqrt(0.001 * 0.01), 0.01], rel=1e-12)


def test_evaluation_points_need_an_overlap():
    lower = Table([0.01, 0.1], [0.5, 0.9], np.ones((2, 2)))
    upper = Table([0.01, 0.1], [0.001, 0.2], np.ones((2, 2)))
    with pytest.raises(FindingError, match="lies inside"):
        shipped.evaluation_points(lower, upper)


def test_outside_flags_each_axis():
    table = Table([0.1, 1.0], [0.01, 0.1], np.ones((2, 2)))
    flags = shipped.outside(table, [0.05, 0.1, 1.0, 1.01], [0.01, 0.1, 0.2])
    assert flags.tolist() == [[True, True, True], [False, False, True], [False, False, True], [True, True, True]]


def test_sample_positions_first_middle_last():
    assert shipped.sample_positions(13) == [0, 5, 12]
    assert shipped.sample_positions(5) == [0, 1, 4]
    assert shipped.sample_positions(3) == [0, 1, 2]
    assert shipped.sample_positions(1) == [0]


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

LOWER = Table([0.1, 0.4, 1.0], [0.01, 0.03, 0.09],
              [[0.10, 0.14, 0.26],
               [0.18, 0.30, 0.50],
               [0.27, 0.45, 0.80]])
UPPER = Table([0.1, 0.4, 1.0], [0.01, 0.03, 0.09],
              [[0.07, 0.10, 0.18],
               [0.12, 0.20, 0.34],
               [0.18, 0.31, 0.55]])


def test_flow_interpolation_off_grid():
    # Last interval of both axes: slew 0.55 is u = 0.25 past 0.4, load 0.075 is v = 0.75 past 0.03.
    # Lower: 0.1875 x 0.30 + 0.5625 x 0.50 + 0.0625 x 0.45 + 0.1875 x 0.80 = 0.515625
    # Upper: 0.1875 x 0.20 + 0.5625 x 0.34 + 0.0625 x 0.31 + 0.1875 x 0.55 = 0.35125
    # At 1.50 V, 60 of 160 mV up: 0.515625 + 0.375 x (0.35125 - 0.515625) = 0.453984375
    values = supply.flow_prediction(LOWER, UPPER, 1440, 1600, [0.55], [0.075], [1440, 1500, 1600])
    assert values.shape == (3, 1, 1)
    assert values[:, 0, 0] == pytest.approx([0.515625, 0.453984375, 0.35125], rel=1e-12)


def test_flow_reads_both_tables_at_the_same_points_when_load_axes_differ(tmp_path):
    result = finding(tmp_path)
    lower = shipped.read_corner(CASES / "supply_ss_n40C_1v44.lib", "ss_n40C_1v44", ["small_buf"])
    upper = shipped.read_corner(CASES / "supply_ss_n40C_1v60.lib", "ss_n40C_1v60", ["small_buf"])
    key = ("small_buf", "A_X_positive_unate")
    assert lower.arcs[key].tables["cell_rise"].index_2.tolist() != upper.arcs[key].tables["cell_rise"].index_2.tolist()

    [flow] = blocks_of(result, "flow")
    assert flow.slews == pytest.approx([0.01, math.sqrt(0.001), 0.1], rel=1e-12)
    assert flow.loads == pytest.approx([0.001, math.sqrt(1e-5), 0.01], rel=1e-12)
    for kind in TABLE_KINDS:
        [flow] = blocks_of(result, "flow", kind)
        for i, slew in enumerate(flow.slews):
            for j, load in enumerate(flow.loads):
                low = lookup(lower.arcs[key].tables[kind], slew, load) * 1e-9
                high = lookup(upper.arcs[key].tables[kind], slew, load) * 1e-9
                assert flow.predicted[0, i, j] == pytest.approx(low, rel=1e-12)
                assert flow.predicted[-1, i, j] == pytest.approx(high, rel=1e-12)
                assert flow.predicted[4, i, j] == pytest.approx(low + 0.5 * (high - low), rel=1e-12)
        assert not flow.extrapolated.any()


def test_nonlinear_column_is_direct_runs_between_their_ends(tmp_path):
    direct = FakeDirect()
    result = finding(tmp_path, direct=direct)
    [nonlinear] = blocks_of(result, "nonlinear", "cell_fall")
    assert nonlinear.supplies_mv.tolist() == [1460, 1480, 1500, 1520, 1540, 1560, 1580]
    slew, load = nonlinear.slews[2], nonlinear.loads[1]
    low, high = made_up_delay(1.44, slew, load), made_up_delay(1.60, slew, load)
    expected = (low + (1500 - 1440) / 160 * (high - low)) * SCALE["cell_fall"] * 1e-9
    assert nonlinear.predicted[2, 2, 1] == pytest.approx(expected, rel=1e-12)
    assert nonlinear.direct[2, 2, 1] == pytest.approx(made_up_delay(1.50, slew, load) * 0.8e-9, rel=1e-12)


def test_kit_column_only_at_corner_supplies(tmp_path):
    result = finding(tmp_path)
    [kit] = blocks_of(result, "kit", "rise_transition")
    assert kit.supplies_mv.tolist() == [1440, 1600]
    [flow] = blocks_of(result, "flow", "rise_transition")
    assert kit.predicted == pytest.approx(flow.predicted[[0, -1]], rel=1e-12)


def scaled_corner(name: str, factor: float, first=0.2) -> shipped.ShippedCorner:
    values = np.array([[first, 0.3], [0.4, 0.5]])
    tables = {kind: Table([0.1, 1.0], [0.01, 0.1], values * factor) for kind in TABLE_KINDS}
    arc = shipped.ShippedArc("cell", "A_X_positive_unate", None, tables)
    return shipped.ShippedCorner(parse_corner(name), Path(f"{name}.lib"), None, {("cell", arc.name): arc})


def test_scaling_factor_definition():
    family = next(family for family in supply.families() if family.label == "ss -40 C")
    # Every entry halves from 1.28 to 1.76 V: K = (0.5 - 1) / 0.48 per volt
    factor = supply.scaling_factor(family, scaled_corner("ss_n40C_1v28", 1.0), scaled_corner("ss_n40C_1v76", 0.5))
    assert factor.value == pytest.approx(-0.5 / 0.48, rel=1e-12)
    assert factor.entries == 16
    t = factor.predict(np.array([[0.2]]), [1280, 1520])
    assert t[:, 0, 0] == pytest.approx([0.2, 0.2 * (1 - 0.5 / 0.48 * 0.24)], rel=1e-12)

    # An entry at or below zero has no ratio
    low = scaled_corner("ss_n40C_1v28", 1.0, first=-0.01)
    factor = supply.scaling_factor(family, low, scaled_corner("ss_n40C_1v76", 0.5))
    assert factor.entries == 12


def test_factor_column_flags_points_outside_the_lowest_table(tmp_path):
    result = finding(tmp_path)
    [factor] = blocks_of(result, "factor")
    # The 1.28 V case table starts its load axis at 0.002 pF, above the first point
    assert factor.loads[0] == pytest.approx(0.001)
    assert factor.extrapolated[:, :, 0].all()
    assert not factor.extrapolated[:, :, 1:].any()
    tally = supply.tallies(result)[("small_buf", "A_X_positive_unate", "factor")]
    assert tally.extrapolated == 4 * 9 * 3
    assert tally.judged == 4 * 9 * 6


# ---------------------------------------------------------------------------
# Judging and reporting
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("apart, within", [(1.9, True), (2.1, False)])
def test_judging_near_zero_both_orders(apart, within):
    # Opposite signs on a near-zero delay: +0.4 ps against 0.4 - apart
    first, second = 0.4 * PS, (0.4 - apart) * PS
    for predicted, direct in ((first, second), (second, first)):
        judged = report.judge(predicted, direct)
        assert judged.bound == pytest.approx(2 * PS)
        assert abs(judged.error) == pytest.approx(apart * PS, rel=1e-9)
        assert judged.within is within
        assert judged.shown.endswith(" ps")
        assert (abs(judged.share) > 1.0) is not within


def test_judging_above_the_floor_in_percent():
    assert report.judge(104.9 * PS, 100 * PS).within
    assert not report.judge(105.1 * PS, 100 * PS).within
    assert report.judge(105.1 * PS, 100 * PS).shown == "+5.10 %"
    assert report.judge(39.0 * PS, 39.9 * PS).shown == "-0.90 ps"
    with pytest.raises(ValueError):
        report.judge(float("nan"), 1 * PS)


def row(share_ps: float, slew: float, direct: float = 0.0) -> report.Row:
    return report.Row("cell", "A_X", "cell_rise", "ss", -40.0, 1500, slew, 0.01, direct + share_ps * PS, direct)


def test_worst_picks_largest_magnitude_both_orders():
    # Errors of +1.6 ps, -2.4 ps and +2.2 ps on a zero delay: -2.4 ps is the worst
    rows = [row(1.6, 0.1), row(-2.4, 0.2), row(2.2, 0.3)]
    for order in (rows, rows[::-1]):
        picked = report.worst(order, 2)
        assert [r.slew for r in picked] == [0.2, 0.3]
        assert picked[0].judgement.share == pytest.approx(-1.2)


def test_worst_tie_is_deterministic():
    rows = [row(2.0, 0.3), row(-2.0, 0.1)]
    assert report.worst(rows, 1)[0].slew == 0.1
    assert report.worst(rows[::-1], 1)[0].slew == 0.1


def test_histogram_bins_at_the_bound():
    counts = report.histogram([1.0, 1.0001, -1.0, -1.0001, 0.0, -0.1, 0.25, 0.2501])
    assert dict(zip(report.BIN_LABELS, counts.tolist())) == {
        "below -1": 1, "-1 to -0.5": 1, "-0.5 to -0.25": 0, "-0.25 to 0": 1,
        "0 to 0.25": 2, "0.25 to 0.5": 1, "0.5 to 1": 1, "above 1": 1}
    with pytest.raises(ValueError):
        report.histogram([np.nan])


def test_report_and_png(tmp_path):
    result = finding(tmp_path)
    text = "\n".join(supply.report_lines(result))
    for method in supply.METHODS:
        assert f"  {method}: " in text
    assert "worst 5" in text
    written = supply.write_outputs(result, tmp_path / "out", "scaling-audit audit --finding supply", "abc123")
    names = sorted(path.name for path in written)
    assert names == ["factor.png", "flow.png", "kit.png", "nonlinear.png", "report.txt", "supply_interpolation.md"]
    assert (tmp_path / "out" / "flow.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "at commit abc123" in (tmp_path / "out" / "supply_interpolation.md").read_text()
    source = summary.read_source("supply", tmp_path / "out" / summary.SOURCES["supply"].name, "abc123")
    flow, derates = summary.supply_figures(source)
    assert flow == {("small_buf", "A_X_positive_unate"): ("+10.82", "+54.09 %")}
    assert [(family, row["method"], row["late"]) for family, row in derates[("small_buf", "A_X_positive_unate")]] == \
        [("ss -40 C", "flow", "0.9449"), ("ss -40 C", "factor", "0.8099")]


# ---------------------------------------------------------------------------
# Whole finding and failures
# ---------------------------------------------------------------------------

def test_ci_sample_calls(tmp_path):
    direct = FakeDirect()
    result = finding(tmp_path, direct=direct)
    assert len(direct.calls) == 1 == result.calls
    call = direct.calls[0]
    assert (call["process"], call["temp"], call["cell"]) == ("ss", -40.0, "small_buf")
    assert call["supplies"] == [1.44, 1.46, 1.48, 1.50, 1.52, 1.54, 1.56, 1.58, 1.60]
    assert call["arc"].related_pin == "A" and call["arc"].output_pin == "X"
    assert len(call["slews"]) == 3 and len(call["loads"]) == 3
    assert result.holes == []
    assert sorted(result.factors) == ["ss -40 C"]


def test_garbled_table_names_file_and_cell(tmp_path):
    with pytest.raises(FindingError) as caught:
        shipped.read_corner(GARBLED, "ss_n40C_1v44", ["small_buf"])
    assert str(GARBLED) in str(caught.value)
    assert "cell small_buf" in str(caught.value)
    assert "value row 2 has 2 entries" in str(caught.value)

    with pytest.raises(FindingError) as caught:
        finding(tmp_path, kit=case_kit(ss_n40C_1v44=GARBLED))
    assert str(GARBLED) in str(caught.value) and "cell small_buf" in str(caught.value)


def test_missing_shipped_file_fails(tmp_path):
    with pytest.raises(FindingError, match=r"ss_n40C_1v60: kit file missing: .*supply_ss_n40C_1v60\.lib"):
        finding(tmp_path, kit=case_kit(ss_n40C_1v60=None))


def test_wrong_corner_file_fails(tmp_path):
    with pytest.raises(FindingError, match="are not those of ss_n40C_1v60"):
        finding(tmp_path, kit=case_kit(ss_n40C_1v60=CASES / "supply_ss_n40C_1v44.lib"))


def test_hole_is_named_and_left_out(tmp_path):
    result = finding(tmp_path, direct=FakeDirect(hole=(3, 1, 2)))
    assert len(result.holes) == 1 and "output did not settle" in result.holes[0]
    assert "ss -40 C 1.44 to 1.60 V" in result.holes[0]
    [flow] = blocks_of(result, "flow")
    assert flow.missing.sum() == 1 and flow.missing[3, 1, 2]
    tally = supply.tallies(result)[("small_buf", "A_X_positive_unate", "flow")]
    assert tally.missing == 4 and tally.judged == 4 * 9 * 9 - 4


def test_hole_without_tables_drops_the_arc(tmp_path):
    result = finding(tmp_path, direct=FakeDirect(hole=(3, 1, 2), tables=False))
    assert len(result.holes) == 1 and "output did not settle" in result.holes[0]
    assert result.blocks == []
    assert "output did not settle" in "\n".join(supply.report_lines(result))


def test_unnamed_hole_fails(tmp_path):
    with pytest.raises(FindingError, match="named no hole"):
        finding(tmp_path, direct=FakeDirect(hole=(0, 0, 0), named=False))


def test_direct_shape_mismatch_fails(tmp_path):
    def short(*args):
        values = FakeDirect()(*args).values
        return Direct({kind: array[:-1] for kind, array in values.items()}, [])

    with pytest.raises(FindingError, match=r"have shape \(8, 3, 3\), not \(9, 3, 3\)"):
        finding(tmp_path, direct=short)


def test_direct_supplies_must_match(tmp_path):
    def shifted(*args):
        outcome = FakeDirect()(*args)
        outcome.supplies = [volts + 0.001 for volts in args[3]]
        return outcome

    with pytest.raises(FindingError, match="not the requested supplies"):
        finding(tmp_path, direct=shifted)


def test_unknown_sample_fails(tmp_path):
    with pytest.raises(FindingError, match="unknown sample"):
        supply.run_finding(case_kit(), "most", tmp_path, tmp_path, direct=FakeDirect())


def command_args(tmp_path, **changed):
    parser = argparse.ArgumentParser()
    scaffold.add_arguments(parser)
    args = parser.parse_args(["--cells", "small_buf", "--build", str(tmp_path / "build")])
    for name, value in changed.items():
        setattr(args, name, value)
    return args


def test_command_fails_on_a_hole_and_takes_direct_runs_at_call_time(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(scaffold, "open_kit", lambda name: case_kit())
    monkeypatch.setattr(sweeps, "direct_runs", FakeDirect(hole=(0, 0, 0)), raising=False)
    assert supply.run(command_args(tmp_path)) == 1
    printed = capsys.readouterr().out
    assert "output did not settle" in printed and "1 holes" in printed
    assert (tmp_path / "build" / "findings" / "supply" / "flow.png").is_file()

    monkeypatch.setattr(sweeps, "direct_runs", FakeDirect(), raising=False)
    assert supply.run(command_args(tmp_path)) == 0


def test_command_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(scaffold, "open_kit", lambda name: case_kit(ss_n40C_1v76=None))
    monkeypatch.setattr(sweeps, "direct_runs", FakeDirect(), raising=False)
    assert supply.run(command_args(tmp_path)) == 1
    assert "supply_ss_n40C_1v76.lib" in capsys.readouterr().out


def test_command_fails_on_an_unknown_kit(tmp_path, capsys):
    assert supply.run(command_args(tmp_path, kit="nokit")) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Planted fault: supply corners swapped in the interpolator
# ---------------------------------------------------------------------------

def _run_flow_test(folder: Path) -> subprocess.CompletedProcess:
    return copy_test(folder, "tests/test_supply.py", "test_flow_interpolation_off_grid")


def test_swapped_supply_corners_fault_fails_on_value(tmp_path):
    tree_copy(tmp_path)

    clean = _run_flow_test(tmp_path)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert "1 passed" in clean.stdout

    apply_fault(tmp_path, FAULT)

    faulty = _run_flow_test(tmp_path)
    assert faulty.returncode == 1, faulty.stdout + faulty.stderr
    assert "FAILED tests/test_supply.py::test_flow_interpolation_off_grid - assert" in faulty.stdout

    # Swapped, 1.50 V reads 0.35125 + 0.375 x 0.164375 = 0.412890625
    assert "0.412890625" in faulty.stdout


def test_ebufn_4_runs_a_to_z_and_enable_and_lists_the_disable_apart(tmp_path):
    from scaling_audit.kit import open_kit
    direct = FakeDirect()
    result = supply.run_finding(open_kit(), "ci", tmp_path / "build", tmp_path / "netlists", direct=direct,
                                cells=["ebufn_4"])
    assert sorted((call["arc"].related_pin, call["arc"].timing_type) for call in direct.calls) == \
        [("A", "combinational"), ("TE_B", "three_state_enable")]
    assert result.holes == []
    assert {block.arc for block in result.blocks} == {"A_Z_positive_unate", "TE_B_Z_negative_unate"}
    [(cell, arc)] = result.apart
    assert arc == "TE_B_Z_positive_unate (three_state_disable)"
    assert "kit does not state its definition" in result.apart[(cell, arc)]
    assert "arcs listed apart (1):" in "\n".join(supply.report_lines(result))
    assert "| ebufn_4 | TE_B_Z_positive_unate (three_state_disable) |" in supply.summary_markdown(result, "c", "r")


# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

def point(supply_mv: int, kind: str = "cell_rise") -> supply.Point:
    return supply.Point("small_buf", "A_X_positive_unate", kind, 0.2, 0.004, supply_mv)


def test_derate_picks_largest_and_smallest_both_orders():
    predicted = np.array([100.0, 80.0, 50.0]) * PS
    direct = np.array([95.0, 92.0, 51.0]) * PS
    points = [point(1460), point(1480), point(1500)]
    for order in ([0, 1, 2], [2, 1, 0]):
        bounds = supply.derate(predicted[order], direct[order], [points[n] for n in order])
        assert bounds.late == pytest.approx(92.0 / 80.0, rel=1e-12)
        assert bounds.late_at.supply_mv == 1480 and bounds.setup == "optimistic"
        assert bounds.early == pytest.approx(0.95, rel=1e-12)
        assert bounds.early_at.supply_mv == 1460 and bounds.hold == "optimistic"

    # Direct below predicted everywhere: no setup risk, and the early derate is the one to apply
    bounds = supply.derate(predicted, predicted * np.array([0.9, 0.7, 0.8]), points)
    assert (bounds.late, bounds.setup) == (pytest.approx(0.9), "pessimistic")
    assert (bounds.early, bounds.hold) == (pytest.approx(0.7), "optimistic")


@pytest.mark.parametrize("value", [0.0, -1.5 * PS])
def test_derate_fails_on_a_predicted_delay_at_or_below_zero(value):
    predicted = np.array([40.0 * PS, value, 30.0 * PS])
    points = [point(1460), point(1480, "cell_fall"), point(1500)]
    with pytest.raises(FindingError) as caught:
        supply.derate(predicted, np.full(3, 35.0 * PS), points)
    assert "small_buf A_X_positive_unate cell_fall, slew 0.2 ns, load 0.004 pF, 1.48 V" in str(caught.value)
    assert "at or below zero" in str(caught.value)


def test_flow_derate_by_hand():
    low_table = Table([0.1, 1.0], [0.01, 0.09], [[0.11, 0.23], [0.37, 0.52]])
    high_table = Table([0.1, 1.0], [0.01, 0.09], [[0.08, 0.17], [0.26, 0.39]])
    family = next(family for family in supply.families() if family.label == "ss -40 C")
    pair = supply.Pair(family, parse_corner("ss_n40C_1v44"), parse_corner("ss_n40C_1v60"))

    # Entries 0.37 ns at 1.44 V and 0.26 ns at 1.60 V; flow at 1.48 V is 0.37 - 0.25 x 0.11 = 0.3425 ns
    # and at 1.56 V 0.37 - 0.75 x 0.11 = 0.2875 ns, against direct runs of 0.36 and 0.27 ns
    supplies = np.array([1480, 1560])
    predicted = supply.flow_prediction(low_table, high_table, 1440, 1600, [1.0], [0.01], supplies) * 1e-9
    direct = np.array([0.36, 0.27]).reshape(2, 1, 1) * 1e-9

    def block(kind, truth):
        return supply.Block("flow", "small_buf", "A_X_positive_unate", kind, pair, supplies, np.array([1.0]),
                            np.array([0.01]), predicted, truth, np.zeros(predicted.shape, dtype=bool))

    # A transition block far off the prediction must not move a delay derate
    result = supply.FindingResult("ci", ["small_buf"], [pair], {},
                                  [block("cell_rise", direct), block("rise_transition", 10 * direct)])
    [found] = supply.family_derates(result)["ss -40 C"]
    assert (found.method, found.points) == ("flow", 2)
    assert found.derate.late == pytest.approx(0.36 / 0.3425, rel=1e-12)
    assert found.derate.late_at == supply.Point("small_buf", "A_X_positive_unate", "cell_rise", 1.0, 0.01, 1480)
    assert found.derate.early == pytest.approx(0.27 / 0.2875, rel=1e-12)
    assert found.derate.early_at.supply_mv == 1560
    assert (found.derate.setup, found.derate.hold) == ("optimistic", "optimistic")

    markdown = supply.summary_markdown(result, "c", "r")
    assert "| small_buf | A_X_positive_unate | flow | 2 | 1.0511 | cell_rise, slew 1 ns, load 0.01 pF, 1.48 V | " \
           "optimistic | 0.9391 | cell_rise, slew 1 ns, load 0.01 pF, 1.56 V | optimistic |" in markdown
    assert "## 3 Errors" in markdown and "### 4.1 ss -40 C" in markdown
    assert "derates ss -40 C, 1.44 to 1.60 V" in "\n".join(supply.report_lines(result))


def test_full_sample_families_cells_and_points(tmp_path):
    from scaling_audit.kit import open_kit
    full = supply.SAMPLES["full"]
    shipped_supplies = {}
    for pair in supply.chosen_pairs(full):
        found = shipped_supplies.setdefault(pair.family.label, [pair.low_mv])
        found.append(pair.high_mv)
    assert shipped_supplies == {"ss -40 C": [1280, 1350, 1400, 1440, 1600, 1760], "ss 100 C": [1400, 1600],
                                "ff -40 C": [1560, 1650, 1760, 1950], "ff 100 C": [1650, 1950]}
    assert full.cells is None
    assert supply.default_cells() == ["a2111oi_2", "mux2i_1", "fa_1", "ebufn_4", "sdfxtp_1", "clkbuf_8"]

    direct = FakeDirect()
    result = supply.run_finding(open_kit(), "full", tmp_path / "build", tmp_path / "netlists", direct=direct,
                                cells=["clkbuf_8"])
    assert len(direct.calls) == 10
    assert all(len(call["slews"]) == 4 and len(call["loads"]) == 4 for call in direct.calls)
    assert {tuple(round(volts * 1000) for volts in call["supplies"]) for call in direct.calls} == \
        {tuple(pair.supplies_mv) for pair in supply.chosen_pairs(full)}
    derates = supply.family_derates(result)
    assert list(derates) == ["ss -40 C", "ss 100 C", "ff -40 C", "ff 100 C"]
    assert [[row.method for row in rows] for rows in derates.values()] == [["flow", "factor"]] * 4


def test_pad_below_the_ratio_floor_and_ratio_above_it():
    points = [supply.Point("cell", "A_Y", "cell_fall", 1.5, 0.0005, 1950 + 20 * n) for n in range(4)]
    # Below 40 ps a negative shipped entry takes a pad, never a ratio
    pads = supply.pad([-137e-12, 5e-12], [-120e-12, 2e-12], points[:2])
    assert pads.late == pytest.approx(17e-12) and pads.late_at == points[0]
    assert pads.early == pytest.approx(-3e-12) and pads.early_at == points[1]
    swapped = supply.pad([5e-12, -137e-12], [2e-12, -120e-12], points[:2][::-1])
    assert swapped.late_at == points[0] and swapped.early_at == points[1]
    # At and above it a shipped delay at or below zero fails with its point
    with pytest.raises(supply.FindingError, match="1.95 V: predicted delay 0 ps"):
        supply.derate([0.0, 50e-12], [40e-12, 60e-12], points[:2])


def test_ci_sample_keeps_its_cells_and_the_full_sample_takes_ebufn_4():
    assert supply.SAMPLES["ci"].cells == ("mux2i_1", "clkbuf_8")
    assert supply.SAMPLES["full"].cells is None
    assert "ebufn_4" in supply.default_cells()
