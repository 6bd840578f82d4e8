# ---------------------------------------------------------------------------
# test_unseen.py    gate points, worst points and the bound
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from scaling_audit.kit import open_kit
from scaling_audit.liberty.read import read_cells
from scaling_audit.unseen import (GateError, GatePoint, GateResult, gate_axis, gate_plans, report_lines,
                                  worst_points)

from conftest import write_ebufn

NS = 1e-9


def point(table, fresh, kind="cell_rise", cell="cell"):
    return GatePoint(cell, "A_Y_negative_unate", kind, 0.1, 0.01, table, fresh, NS)


def test_gate_axis_fractions():
    # 0.01 + 0.3 x (0.11 - 0.01) = 0.04, 0.11 + 0.3 x (0.51 - 0.11) = 0.23
    assert np.allclose(gate_axis([0.01, 0.11, 0.51], 0.3), [0.04, 0.23])
    with pytest.raises(GateError):
        gate_axis([0.1], 0.3)
    with pytest.raises(GateError):
        gate_axis([0.2, 0.1], 0.3)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_in_both_orders(order):
    # Near zero: 1.5 ps off a 1 ps delay is 0.75 of the 2 ps bound.
    # Large: 30 ps off 1 ns is 0.6 of the 50 ps bound, larger in ps but smaller as a share
    near_zero = point(0.0025, 0.001, cell="near_zero")
    large = point(1.03, 1.0, cell="large")
    points = [near_zero, large] if order == 0 else [large, near_zero]
    worst = worst_points(points)
    assert worst[0].cell == "near_zero"
    assert worst[0].ratio == pytest.approx(0.75)
    assert worst[1].ratio == pytest.approx(0.6)


@pytest.mark.parametrize("error_ps, passed", [(1.9, True), (2.1, False)])
def test_near_zero_delay_judged_on_two_picoseconds(error_ps, passed):
    # A 0.5 ps delay: 5% is 0.025 ps, so 2 ps alone decides
    fresh = 0.0005
    result = GateResult("corner", [point(fresh + error_ps * 1e-3, fresh)])
    assert result.passed is passed


def test_negative_error_counts_by_its_size():
    assert point(0.95, 1.0).ratio == pytest.approx(1.0)
    assert point(-0.003, -0.001).ratio == pytest.approx(1.0)


def test_garbled_point_fails():
    with pytest.raises(GateError):
        point(float("nan"), 1.0)
    with pytest.raises(GateError):
        point(1.0, "1.0")


def test_missing_points_or_holes_fail_the_gate():
    assert not GateResult("corner").passed
    assert not GateResult("corner", [point(1.0, 1.0)], ["cell A: no raw file written"]).passed
    with pytest.raises(GateError):
        worst_points([])


def test_report_names_the_worst_point():
    lines = report_lines(GateResult("corner", [point(1.0, 1.0), point(1.2, 1.0, cell="far")]))
    assert any(line.strip().startswith("far") for line in lines)
    assert lines[-1].endswith("FAIL")


def test_three_state_gate_plans(tmp_path):
    # Written Z of 9.4 fF: the deck load at the first gate point is 0.7 of the
    # way from 0.01 to 0.05 pF, less Z
    path = write_ebufn(tmp_path)
    library = read_cells(path, ["sky130_fd_sc_hd__ebufn_4"])
    kit = open_kit()
    shipped = read_cells(kit.liberty("tt_025C_1v80"), ["sky130_fd_sc_hd__ebufn_4"])
    plans = {(plan.arc.timing_type, plan.arc.related_pin): (plan, written) for plan, written in
             gate_plans(library, path, shipped)}
    assert sorted(plans) == [("combinational", "A"), ("three_state_disable", "TE_B"),
                             ("three_state_enable", "TE_B")]
    for plan, _ in plans.values():
        assert plan.load_offset == pytest.approx(0.0094)
        assert plan.deck_loads(1e-12)[0] == pytest.approx((0.038 - 0.0094) * 1e-12)
    assert sorted(plans["three_state_disable", "TE_B"][1]) == ["cell_fall", "cell_rise"]
    assert len(plans["three_state_enable", "TE_B"][1]) == 4

    # The fixture of both three-state arcs comes from the shipped enable
    # tables, as in characterisation, and not from the written ones
    enable = next(timing for timing in shipped["sky130_fd_sc_hd__ebufn_4"].timings
                  if timing.timing_type == "three_state_enable")
    for timing_type in ("three_state_disable", "three_state_enable"):
        expected = plans[timing_type, "TE_B"][0].expected
        assert np.allclose(expected["cell_rise"].values, enable.tables["cell_rise"].values)
        assert not np.allclose(expected["cell_rise"].values[:3, :3],
                               plans["three_state_enable", "TE_B"][1]["cell_rise"].values)

    # Without the shipped tables the gate can't build the fixture
    with pytest.raises(GateError, match="shipped tables"):
        gate_plans(library, path)
