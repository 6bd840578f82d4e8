# ---------------------------------------------------------------------------
# test_first_period.py    clock low time of the flip-flop benches
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

import scaling_audit.characterise as characterise
from scaling_audit.characterise import CLOCK_SETTLE, ArcPlan, ArcTask, characterise_arc, expected_windows, plan_corner
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit

REPOSITORY = Path(__file__).resolve().parent.parent
NETLISTS = REPOSITORY / "netlists" / "extracted"


def test_low_time_is_the_settle_time_whatever_the_window():
    for window in (0.5e-9, CLOCK_SETTLE, 18e-9):
        low = characterise.clock_period(0.2e-9, 0.3e-9, window) - 0.2e-9 - window - 0.3e-9
        assert low == pytest.approx(CLOCK_SETTLE)


def test_clock_to_q_ignores_a_doubled_period_at_a_window_past_the_settle_time(tmp_path, monkeypatch):
    """dfxtp_1 at ss_085C_1v52, slew 0.0794 ns and load 0.263 pF, whose window is about 18 ns.

    The clock stays low for CLOCK_SETTLE alone after a first edge whose output
    took most of that window to settle, so a doubled period must keep CLK to Q
    within 0.1 ps.
    """
    kit = open_kit()
    corner = parse_corner("ss_085C_1v52")
    header, _, plans = plan_corner(kit, corner, ["dfxtp_1"])
    plan = ArcPlan(plans[0].cell, plans[0].arc, plans[0].slews[2:3], plans[0].loads[-1:], plans[0].expected)
    windows, _ = expected_windows(plan, header, len(plan.arc.side_states))
    assert np.all(windows > 3 * CLOCK_SETTLE)
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()

    def run(folder):
        return characterise_arc(ArcTask(plan, corner, header, netlist, kit.model_library(), tmp_path / folder,
                                        None, "ngspice"))

    single = run("single")
    original = characterise.clock_period
    monkeypatch.setattr(characterise, "clock_period", lambda rise, fall, window: 2 * original(rise, fall, window))
    double = run("double")
    assert not single.holes and not double.holes, single.holes + double.holes
    assert np.all(np.isfinite(single.delay))
    assert np.max(np.abs(single.delay - double.delay)) < 0.1e-12
