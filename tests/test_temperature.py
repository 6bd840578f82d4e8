# ---------------------------------------------------------------------------
# test_temperature.py    temperature slope and inversion finding
# ---------------------------------------------------------------------------

import json
import threading
from dataclasses import dataclass, replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from scaling_audit.arcs import SideState, build_arcs
from scaling_audit.corners import parse_corner
from scaling_audit.findings import summary as audit_summary, temperature
from scaling_audit.findings.scaffold import FindingError
from scaling_audit.kit import open_kit
from scaling_audit.table import lookup
from scaling_audit import sweeps
from scaling_audit.benches.bench import CharacteriseError
from scaling_audit.library import LibraryRun
from scaling_audit.library_report import report_text
from scaling_audit.shipped_tables import corner_library
from scaling_audit.sweeps import deck_groups
from conftest import FileKit

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"

PS = 1e-12
KEY = ("small_buf", "A_X_positive_unate")


# ---------------------------------------------------------------------------
# Fakes
# ---------------------------------------------------------------------------

class CaseKit(FileKit):
    """Kit whose shipped ss corners are the small Liberty files in tests/cases."""

    def __init__(self, **replaced):
        super().__init__({name: CASES / f"supply_{name}.lib"
                          for name in ("ss_n40C_1v28", "ss_n40C_1v44", "ss_n40C_1v60", "ss_n40C_1v76")})
        self.files["ss_100C_1v60"] = CASES / "temperature_ss_100C_1v60.lib"
        self.files.update(replaced)


@dataclass
class Deck:
    temps:      tuple
    supplies:   tuple
    delay:      np.ndarray
    transition: np.ndarray
    holes:      list
    transients: int = 0
    seconds:    float = 0.0


def made_up_delay(temp, supply, slew, load):
    """Delay in seconds, linear in temperature, with a slope that turns sign at 1.52 V."""
    base = (30 + 500 * slew + 4000 * load) * PS * (1.6 / supply) ** 2
    return base * (1 + 0.004 * (supply - 1.52) * (temp - 25))


class FakeDeck:
    def __init__(self, drop=None, beyond=0.0, states=(1.0,)):
        self.calls = []
        self.drop = drop
        self.beyond = beyond
        self.states = states

    def __call__(self, kit, process, temps, supplies, cell, arc, slews, loads, netlists, build, wanted):
        self.calls.append(dict(process=process, temps=tuple(temps), supplies=tuple(supplies), wanted=wanted.copy()))
        t = np.asarray(temps)[:, None, None, None, None, None]
        v = np.asarray(supplies)[None, :, None, None, None, None]
        s = np.asarray(slews)[None, None, None, None, :, None]
        c = np.asarray(loads)[None, None, None, None, None, :]
        factor = np.asarray(self.states)[None, None, :, None, None, None]
        delay = made_up_delay(t, v, s, c) * factor * np.ones((1, 1, 1, 2, 1, 1))
        # Runs beyond the kit's range get an offset, which no slope may see
        delay = delay + np.where((t < -40) | (t > 125), self.beyond, 0.0)
        delay = np.where(np.moveaxis(wanted[None, None, :, None], 3, 3), delay, np.nan)
        kept = [n for n, temp in enumerate(temps) if temp != self.drop]
        return Deck(tuple(temps[n] for n in kept), tuple(supplies), delay[kept], 1.5 * delay[kept], [],
                    2 * len(kept) * len(supplies) * int(wanted.sum()), 1.0)


TEST_SAMPLE = temperature.Sample("test", ("small_buf",), (("ss", 1.44), ("ss", 1.60)), "diagonal", False, False)
BEYOND_SAMPLE = temperature.Sample("beyond", ("small_buf",), (("ss", 1.44), ("ss", 1.60)), "diagonal", True, False)


@pytest.fixture(autouse=True)
def test_samples(monkeypatch):
    monkeypatch.setitem(temperature.SAMPLES, "test", TEST_SAMPLE)
    monkeypatch.setitem(temperature.SAMPLES, "beyond", BEYOND_SAMPLE)


def finding(tmp_path, kit=None, deck=None, sample="test"):
    return temperature.run_finding(kit or CaseKit(), sample, tmp_path / "build", tmp_path / "netlists",
                                   deck=deck or FakeDeck(), announce=lambda text: None)


def figures(result, kind="cell_rise"):
    [found] = [found for found in result.figures if found.kind == kind]
    return found


# ---------------------------------------------------------------------------
# Inversion and worst points
# ---------------------------------------------------------------------------

def test_inversion_on_a_falling_and_a_rising_pair():
    assert temperature.inverts(311 * PS, 298 * PS)
    assert not temperature.inverts(298 * PS, 311 * PS)


@pytest.mark.parametrize("cold, hot, inverted", [
    (150.0, 147.9, True),     # 2.1 ps, 1.4%
    (150.0, 148.1, False),    # 1.9 ps, 1.3%
    (400.0, 395.9, True),     # 4.1 ps, 1.025%
    (400.0, 396.1, False),    # 3.9 ps, 0.975%
])
def test_inversion_limits(cold, hot, inverted):
    assert temperature.inverts(cold * PS, hot * PS) is inverted


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_worst_temperature_both_orders(order):
    temps = np.array([-40.0, 25.0, 125.0])
    # [temperature, point]: three points peak at -40 C and one at 125 C
    delays = np.array([[90.0, 61.0, 40.0, 20.0],
                       [80.0, 60.0, 39.0, 25.0],
                       [70.0, 55.0, 38.0, 30.0]]) * PS
    worst = temperature.worst_temperature(temps[order], delays[order])
    assert (worst.temps, worst.peaks, worst.points) == ((-40.0,), 3, 4)
    assert temperature.worst_text(worst) == "-40 C (3 of 4 points)"

    # Two points each at -40 and 125 C: both are named
    tied = np.array([[2.0, 1.0, 2.0, 1.0],
                     [1.0, 2.0, 1.0, 0.0],
                     [0.0, 3.0, 0.0, 2.0]]) * PS
    tied = temperature.worst_temperature(temps[order], tied[order])
    assert temperature.worst_text(tied) == "-40 and 125 C (2 of 4 points each)"
    spread = temperature.worst_temperature(temps[order], (1.0 + np.eye(3))[order] * PS)
    assert temperature.worst_text(spread) == "-40, 25 and 125 C (1 of 3 points each)"


def kind_changes(kind, supplies, slopes):
    """Sign changes of one kind whose points have the given slopes (ps/C) at each supply."""
    found = SimpleNamespace(slope=np.asarray(slopes, dtype=float)[:, None, :] * PS,
                            mask=np.ones((1, len(slopes[0])), dtype=bool))
    medians = [temperature.median_slope(found, v) for v in range(len(supplies))]
    return temperature.sign_changes("ff", kind, supplies, medians)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_sign_change_per_kind_both_orders(order):
    supplies = [1.65, 1.95]
    rise = [[-3.0, -2.0], [-1.0, -0.5]]
    fall = [[1.0, 2.0], [3.0, 4.0]]

    # Pooled, the median turns from -0.5 to +1.25 ps/C, which neither kind does
    pooled = [np.median(rise[v] + fall[v]) for v in range(2)]
    assert pooled == [-0.5, 1.25]
    assert kind_changes("cell_rise", supplies[order], rise[order]) == []
    assert kind_changes("cell_fall", supplies[order], fall[order]) == []

    # A fall slope that does turn is found between the same supplies in either order
    turning = [[-0.2, -0.1], [0.3, 0.4]]
    [change] = kind_changes("cell_fall", supplies[order], turning[order])
    assert (change.kind, change.low, change.high) == ("cell_fall", 1.65, 1.95)
    assert (change.low_slope / PS, change.high_slope / PS) == (pytest.approx(-0.15), pytest.approx(0.35))


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_kit_ratio_by_hand(order):
    # Medians 0.21 and 0.10 ps/C
    kit = np.array([0.30, 0.12, 0.21])[order]
    direct = np.array([0.10, 0.07, 0.14])[order]
    assert temperature.kit_ratio(kit, direct)[0] == pytest.approx(2.1)
    assert temperature.ratio_text(kit, direct) == "2.10"

    # A direct median of zero gives a dash and the reason
    flat = np.array([-0.1, 0.0, 0.2])[order]
    assert temperature.kit_ratio(kit, flat) == (None, "direct median zero")
    assert temperature.ratio_text(kit, flat) == "- (direct median zero)"
    assert temperature.ratio_text([], []) == "-"

    # A point without a kit pair, as the per-point file writes it, is left out
    assert temperature.ratio_text([0.30, None], [0.10, None]) == "3.00"


def slope_row(kit_percent, slew):
    return temperature.SlopeRow("cell", "A_X", "cell_rise", "ss", 1.60, slew, 0.01, "-", 0.0, 0.0,
                                kit_percent, 0.10, (-40.0, 100.0))


def test_worst_slopes_both_orders():
    # Kit minus direct of +0.02, -0.05 and +0.04 %/C: -0.05 is the worst
    rows = [slope_row(0.12, 0.1), slope_row(0.05, 0.2), slope_row(0.14, 0.3)]
    for order in (rows, rows[::-1]):
        picked = temperature.worst_slopes(order, 2)
        assert [row.slew for row in picked] == [0.2, 0.3]
        assert picked[0].difference == pytest.approx(-0.05)


def test_slowest_state_both_orders():
    # [temperature, supply, state, edge, slew, load]: state 1 is slower at one point, state 0 at the other
    delay = np.zeros((2, 1, 2, 2, 1, 2))
    delay[:, :, 0, :, 0, 0], delay[:, :, 1, :, 0, 0] = 100 * PS, 120 * PS
    delay[:, :, 0, :, 0, 1], delay[:, :, 1, :, 0, 1] = 130 * PS, 110 * PS
    mask = np.ones((1, 2), dtype=bool)
    assert temperature.slowest_states(delay, mask).tolist() == [[1, 0]]
    assert temperature.slowest_states(delay[:, :, ::-1], mask).tolist() == [[0, 1]]


def two_state_corners(monkeypatch):
    """Shipped corners whose buffer arc carries a second, made-up side state."""
    original = temperature.read_corner

    def read(path, name, cells):
        corner = original(path, name, cells)
        for shipped in corner.arcs.values():
            extra = SideState({"B": 1}, "positive")
            shipped.arc = replace(shipped.arc, side_states=shipped.arc.side_states + (extra,))
        return corner

    monkeypatch.setattr(temperature, "read_corner", read)


@pytest.mark.parametrize("factors, slowest", [((1.0, 1.2), 1), ((1.2, 1.0), 0)])
def test_first_pass_picks_the_slower_state(tmp_path, monkeypatch, factors, slowest):
    two_state_corners(monkeypatch)
    deck = FakeDeck(states=factors)
    result = finding(tmp_path, deck=deck)
    first = [call for call in deck.calls if call["temps"] == temperature.ENDS]
    assert len(first) == 1 and first[0]["wanted"].sum(axis=0)[first[0]["wanted"][0]].tolist() == [2, 2, 2]
    later = [call for call in deck.calls if call is not first[0]]
    assert later and all(call["wanted"][slowest].sum() == 3 and not call["wanted"][1 - slowest].any()
                         for call in later)
    assert {temp for call in later for temp in call["temps"]} == set(temperature.TEMPS) - set(temperature.ENDS)
    [run] = result.runs
    assert run.states[run.mask].tolist() == [slowest] * 3
    found = figures(result)
    assert set(found.states) == {run.shipped.arc.side_states[slowest].label}
    assert found.values[0, 1, 0, 0] == pytest.approx(made_up_delay(-40.0, 1.60, found.slews[0], found.loads[0])
                                                     * max(factors), rel=1e-12)


class MiddleSupplyDeck(FakeDeck):
    """Second side state slower than the first at 1.44 V only."""

    def __call__(self, kit, process, temps, supplies, cell, arc, slews, loads, netlists, build, wanted):
        found = super().__call__(kit, process, temps, supplies, cell, arc, slews, loads, netlists, build, wanted)
        factor = np.where(np.isclose(np.asarray(found.supplies), 1.44), 1.3, 0.9)
        found.delay[:, :, 1] *= factor[None, :, None, None, None]
        return found


def test_first_pass_runs_at_the_end_supplies_only(tmp_path, monkeypatch):
    two_state_corners(monkeypatch)
    monkeypatch.setitem(temperature.SAMPLES, "three", replace(TEST_SAMPLE, name="three",
                                                              supplies=(("ss", 1.28), ("ss", 1.44), ("ss", 1.60))))
    deck = MiddleSupplyDeck(states=(1.0, 1.0))
    result = finding(tmp_path, deck=deck, sample="three")
    first = [call for call in deck.calls if call["temps"] == temperature.ENDS and call["wanted"].all(axis=0).any()]
    assert [call["supplies"] for call in first] == [(1.28, 1.60)]

    # The middle supply runs the end temperatures on the chosen state in the second pass
    middle = [call for call in deck.calls if call["temps"] == temperature.ENDS and call not in first]
    assert [call["supplies"] for call in middle] == [(1.44,)]
    assert all(call["supplies"] == (1.28, 1.44, 1.60) for call in deck.calls if call not in first + middle)

    # State 1 is slower on the mean over all three supplies, but not at the two ends
    [run] = result.runs
    assert run.states[run.mask].tolist() == [0, 0, 0]
    assert not middle[0]["wanted"][1].any()

    # Every supply has a slope at every point
    found = figures(result)
    assert np.isfinite(found.slope[:, found.mask]).all()


def test_supply_left_without_end_temperatures_fails(tmp_path, monkeypatch):
    # Without the second pass at the end temperatures, the middle supply has no run at -40 or 125 C
    two_state_corners(monkeypatch)
    monkeypatch.setitem(temperature.SAMPLES, "three", replace(TEST_SAMPLE, name="three",
                                                              supplies=(("ss", 1.28), ("ss", 1.44), ("ss", 1.60))))
    monkeypatch.setattr(temperature, "middle_supplies", lambda run: [])
    with pytest.raises(FindingError, match="at 1.44 V.*no delay at -40 C, 125 C and no hole named"):
        finding(tmp_path, deck=FakeDeck(states=(1.0, 1.0)), sample="three")


# ---------------------------------------------------------------------------
# Slopes against hand calculations
# ---------------------------------------------------------------------------

def test_slope_by_hand(tmp_path):
    found = figures(finding(tmp_path))
    v, i, j = 1, 0, 0
    slew, load = found.slews[i], found.loads[j]

    # Two direct runs of the made-up cell at 1.60 V: the delay is linear in temperature
    cold = made_up_delay(-40.0, 1.60, slew, load)
    hot = made_up_delay(125.0, 1.60, slew, load)
    by_hand = (hot - cold) / 165.0
    assert by_hand > 0
    assert found.slope[v, i, j] == pytest.approx(by_hand, rel=1e-9)
    assert found.values[found.temps.index(-40.0), v, i, j] == pytest.approx(cold, rel=1e-12)

    # At 1.44 V the made-up slope is negative, and the point inverts where the drop passes both limits
    cold = made_up_delay(-40.0, 1.44, slew, load)
    hot = made_up_delay(125.0, 1.44, slew, load)
    assert found.slope[0, i, j] == pytest.approx((hot - cold) / 165.0, rel=1e-9)
    assert found.slope[0, i, j] < 0
    assert found.inverted[0, i, j] == (cold - hot > 2 * PS and cold - hot > 0.01 * cold)


def test_fitted_slope_of_two_runs():
    assert temperature.fitted_slope([-40.0, 125.0], [311 * PS, 298 * PS]) == pytest.approx(-13 * PS / 165, rel=1e-12)


def test_kit_slope_matches_hand_calculation(tmp_path):
    found = figures(finding(tmp_path))
    v = found.supplies.index(1.60)
    i, j = 0, 0
    assert (found.slews[i], found.loads[j]) == (pytest.approx(0.01), pytest.approx(0.002))
    # Both shipped tables hold slew 0.01 ns; the load 0.002 pF lies 0.001 / 0.019 into the first interval:
    # cold 0.05707 + (0.1154 - 0.05707) x 0.001 / 0.019, hot 0.06106 + (0.1235 - 0.06106) x 0.001 / 0.019
    cold = 0.05707 + (0.1154 - 0.05707) * 0.001 / 0.019
    hot = 0.06106 + (0.1235 - 0.06106) * 0.001 / 0.019
    by_hand = (hot - cold) * 1e-9 / 140.0
    assert found.kit[v, i, j] == pytest.approx(by_hand, rel=1e-9)
    assert found.kit_percent[v, i, j] == pytest.approx(100 * (hot - cold) / 140.0 / ((hot + cold) / 2), rel=1e-9)
    assert found.kit_temps[1.60] == (-40.0, 100.0)

    direct = (made_up_delay(100.0, 1.60, 0.01, 0.002) - made_up_delay(-40.0, 1.60, 0.01, 0.002)) / 140.0
    assert found.direct[v, i, j] == pytest.approx(direct, rel=1e-9)

    # 1.44 V ships one temperature, so there is no kit slope there
    assert np.isnan(found.kit[found.supplies.index(1.44)]).all()
    cold_table = temperature.read_corner(CASES / "supply_ss_n40C_1v60.lib", "ss_n40C_1v60", ["small_buf"])
    assert lookup(cold_table.arcs[KEY].tables["cell_rise"], 0.01, 0.002) == pytest.approx(cold, rel=1e-12)


# ---------------------------------------------------------------------------
# Runs beyond the kit's range
# ---------------------------------------------------------------------------

def test_beyond_temperatures_are_flagged_and_left_out_of_slopes(tmp_path):
    plain = figures(finding(tmp_path / "plain"))
    flagged = figures(finding(tmp_path / "flagged", deck=FakeDeck(beyond=500 * PS), sample="beyond"))
    assert flagged.temps[0] == -55.0 and flagged.temps[-1] == 150.0
    assert flagged.slope[flagged.fitted] == pytest.approx(plain.slope[plain.fitted], rel=1e-12)
    text = "\n".join(temperature.report_lines(temperature.run_finding(
        CaseKit(), "beyond", tmp_path, tmp_path, deck=FakeDeck(beyond=500 * PS), announce=lambda text: None)))
    assert "-55 C extrapolated" in text and "150 C extrapolated" in text
    assert "are left out of every slope" in text
    assert " -55 C " not in text.replace("-55 C extrapolated", "")


def test_extrapolated_operating_point_is_said_in_the_liberty_report():
    corner = parse_corner("ss_150C_1v60")
    run = LibraryRun("ss_150C_1v60", Path("x.lib"), SimpleNamespace(corner=corner, outcomes=[]))
    assert "ss_150C_1v60 lies outside -40 to 125 C, so every table in it is extrapolated" in \
        report_text(run, "scaling-audit liberty ss_150C_1v60")
    inside = LibraryRun("ss_085C_1v52", Path("x.lib"),
                                SimpleNamespace(corner=parse_corner("ss_085C_1v52"), outcomes=[]))
    assert "extrapolated" not in report_text(inside, "scaling-audit liberty ss_085C_1v52")


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_missing_temperature_run_fails(tmp_path):
    with pytest.raises(FindingError, match="no run at 125 C"):
        finding(tmp_path, deck=FakeDeck(drop=125.0))


def test_garbled_shipped_table_fails(tmp_path):
    garbled = CASES / "supply_garbled.lib"
    with pytest.raises(FindingError) as caught:
        finding(tmp_path, kit=CaseKit(ss_n40C_1v60=garbled))
    assert str(garbled) in str(caught.value) and "value row 2 has 2 entries" in str(caught.value)


def test_temperature_that_parses_badly_fails(tmp_path):
    bad = CASES / "temperature_bad_nom_temperature.lib"
    with pytest.raises(FindingError) as caught:
        finding(tmp_path, kit=CaseKit(ss_100C_1v60=bad))
    assert str(bad) in str(caught.value) and "nom_temperature" in str(caught.value)


def test_unnamed_hole_fails(tmp_path):
    def holed(*args):
        outcome = FakeDeck()(*args)
        outcome.delay[0, 0, 0, 0, 0, 0] = np.nan
        return outcome

    with pytest.raises(FindingError, match="named no hole"):
        finding(tmp_path, deck=holed)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_large_sweep_is_split_into_decks():
    supplies = (1.28, 1.35, 1.40, 1.44, 1.60, 1.76)
    groups = deck_groups(temperature.TEMPS, supplies, 200)
    # 9,600 transients in all: each temperature takes two decks, five supplies and one
    assert [(len(temps), len(volts)) for temps, volts in groups] == [(1, 5), (1, 1)] * 8
    covered = sorted((temp, vdd) for temps, volts in groups for temp in temps for vdd in volts)
    assert covered == sorted((temp, vdd) for temp in temperature.TEMPS for vdd in supplies)

    groups = deck_groups(temperature.TEMPS, supplies, 50)
    assert [len(temps) for temps, _ in groups] == [3, 3, 2]
    assert all(50 * len(temps) * len(volts) <= 1000 for temps, volts in groups)

    with pytest.raises(CharacteriseError, match="more than 1000"):
        deck_groups(temperature.TEMPS, supplies, 1002)


@pytest.mark.ngspice
def test_direct_deck_sweeps_temperatures_in_one_deck(tmp_path):
    kit = open_kit("sky130hd")
    cell = kit.cell_name("inv_1")
    _, shipped = corner_library(kit, "tt_025C_1v80", ["inv_1"])
    [arc] = build_arcs(shipped[cell])
    found = sweeps.direct_deck(kit, "tt", (-40.0, 125.0), (1.80,), "inv_1", arc, [0.05], [0.005],
                                     REPOSITORY / "netlists" / "extracted", tmp_path)
    assert found.holes == []
    assert found.delay.shape == (2, 1, 1, 2, 1, 1) and found.transients == 4
    cold, hot = found.delay[0, 0, 0, :, 0, 0], found.delay[1, 0, 0, :, 0, 0]
    assert np.all(np.isfinite(cold)) and np.all(np.isfinite(hot))
    # The shipped tt tables move the same ways from 25 to 100 C at this point: the output fall
    # (input rise) from 44.8 to 47.5 ps, the output rise from 63.4 to 59.1 ps
    assert hot[0] > cold[0] and hot[1] < cold[1]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def test_report_and_png(tmp_path):
    result = finding(tmp_path)
    text = "\n".join(temperature.report_lines(result))
    assert "worst 3 against the kit" in text
    for kind in ("cell_rise", "cell_fall"):
        assert f"ss {kind}: inverts at 1.44 V (3 points); median slope changes sign: between 1.440 and 1.600 V" in text
    assert "worst temperature: 1.44 V -40 C (3 of 3 points); 1.60 V 125 C (3 of 3 points)" in text
    written = temperature.write_outputs(result, tmp_path / "out", "scaling-audit audit --finding temperature", "abc")
    assert sorted(path.name for path in written) == ["kit_difference.png", "report.txt", "slope.png",
                                                      "temperature_points.json", "temperature_slope.md"]
    assert (tmp_path / "out" / "slope.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    summary = (tmp_path / "out" / "temperature_slope.md").read_text()
    assert "at commit abc" in summary
    path = tmp_path / "out" / audit_summary.SOURCES["temperature"].name
    slopes, processes = audit_summary.temperature_figures(audit_summary.read_source("temperature", path, "abc"))
    assert processes == ["ss"]
    assert slopes == {("small_buf", "A_X_positive_unate"): {("ss", "cell_rise"): "-0.0002",
                                                            ("ss", "cell_fall"): "-0.0002"}}
    assert "| small_buf | A_X_positive_unate | ss | 1.44 | -40 C (3 of 3 points) | -40 C (3 of 3 points) |" in summary

    # The kit ratio of the cell_rise row by hand: only 1.60 V ships two temperatures, -40 and 100 C
    found = figures(result)
    v = found.supplies.index(1.60)
    cold = temperature.read_corner(CASES / "supply_ss_n40C_1v60.lib", "ss_n40C_1v60", ["small_buf"])
    hot = temperature.read_corner(CASES / "temperature_ss_100C_1v60.lib", "ss_100C_1v60", ["small_buf"])
    points = [(found.slews[i], found.loads[j]) for i, j in zip(*np.nonzero(found.mask))]
    kit = [(lookup(hot.arcs[KEY].tables["cell_rise"], slew, load)
            - lookup(cold.arcs[KEY].tables["cell_rise"], slew, load)) * 1e-9 / 140.0 for slew, load in points]
    direct = [(made_up_delay(100.0, 1.60, slew, load) - made_up_delay(-40.0, 1.60, slew, load)) / 140.0
              for slew, load in points]
    ratio = np.median(kit) / np.median(direct)
    assert 1.5 < ratio < 2.5
    [row] = [line for line in summary.splitlines() if "| ss | cell_rise | 6 |" in line]
    assert f"| {ratio:.2f} |" in row

    # The per-point file remakes the figures without ngspice
    record = json.loads((tmp_path / "out" / "temperature_points.json").read_text())
    [point_row] = [row for row in record["rows"] if row["kind"] == "cell_rise" and row["supply"] == 1.60]
    remade = temperature.worst_temperature(record["temperatures"], np.transpose(point_row["values"]))
    assert remade == temperature.worst_temperatures(found)[1.60]
    assert temperature.ratio_text(point_row["kit"], point_row["direct"]) == f"{ratio:.2f}"
    assert point_row["slopes"] == pytest.approx(found.slope[v][found.mask] / PS, rel=1e-5)


def test_bisection_narrows_each_kind(tmp_path, monkeypatch):
    monkeypatch.setitem(temperature.SAMPLES, "search", replace(TEST_SAMPLE, name="search", search=True))
    deck = FakeDeck()
    result = finding(tmp_path, deck=deck, sample="search")

    # The made-up slope of both kinds is zero at 1.52 V, so each kind probes 1.52, 1.48 and 1.50 V
    probes = [call["supplies"] for call in deck.calls if len(call["supplies"]) == 1]
    assert sorted(probes) == sorted([(1.52,), (1.48,), (1.50,)] * 2)
    [run] = result.runs
    for kind in ("cell_rise", "cell_fall"):
        [change] = result.changes[(run.cell, run.arc, "ss", kind)]
        assert (change.kind, change.low, change.high, change.searched) == (kind, 1.50, 1.52, 3)


class HoledDeck(FakeDeck):
    """Every run fails and names its hole, as a stopped transient does."""

    def __call__(self, *args):
        found = super().__call__(*args)
        found.delay[:] = np.nan
        found.transition[:] = np.nan
        found.holes = ["ss -40 C 1.60 V slew 0.01 load 0.002: Timestep too small"]
        return found


def test_row_without_data_prints_a_dash(tmp_path, monkeypatch):
    # A hole in the first pass leaves the arc without a chosen side state on that process
    two_state_corners(monkeypatch)
    deck = HoledDeck()
    result = finding(tmp_path, deck=deck)
    assert [call["temps"] for call in deck.calls] == [temperature.ENDS]
    assert result.holes and not result.figures
    summary = temperature.summary_markdown(result, "scaling-audit audit --finding temperature", "abc")
    rows = [line for line in summary.splitlines() if line.startswith("| small_buf |")]
    assert len(rows) == 4 + 2 + 2
    for row in rows:
        cells = [cell.strip() for cell in row.strip("|").split("|")][3:]
        assert "0" not in cells and "none" not in cells
        assert set(cells) - {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "1.44", "1.60"} == {"-"}
    assert "ss: no figures, because the arc has a hole on this process" in "\n".join(temperature.report_lines(result))
    record = temperature.points_record(result, "", "")
    assert record["rows"] == [] and record["without_figures"] == [{"cell": "small_buf", "arc": KEY[1],
                                                                    "process": "ss"}]


# ---------------------------------------------------------------------------
# Three-state output
# ---------------------------------------------------------------------------

class ThreeStateDeck(FakeDeck):
    """Enable arcs measure one input edge, and the other slot stays empty as on the real bench."""

    lock = threading.Lock()

    def __call__(self, kit, process, temps, supplies, cell, arc, slews, loads, netlists, build, wanted):
        # Decks run on threads, so the call just recorded is this one's only while the lock is held
        with self.lock:
            found = super().__call__(kit, process, temps, supplies, cell, arc, slews, loads, netlists, build, wanted)
            self.calls[-1]["arc"] = arc
        # The output rise (state A=1) is made 10% slower than the fall, so a swapped source shows
        high = np.array([state.assignment.get("A", 0) for state in arc.side_states], dtype=float)
        found.delay *= (1.0 + 0.1 * high)[None, None, :, None, None, None]
        found.transition *= (1.0 + 0.1 * high)[None, None, :, None, None, None]
        if arc.timing_type == "three_state_enable":
            found.delay[:, :, :, 0] = np.nan
            found.transition[:, :, :, 0] = np.nan
        return found


def test_ebufn_4_enable_arc_runs_every_state_and_the_disable_arc_is_listed_apart(tmp_path, monkeypatch):
    monkeypatch.setitem(temperature.SAMPLES, "ebufn", replace(TEST_SAMPLE, name="ebufn", cells=("ebufn_4",)))
    deck = ThreeStateDeck()
    result = finding(tmp_path, kit=open_kit(), deck=deck, sample="ebufn")
    assert result.holes == []
    assert {call["arc"].timing_type for call in deck.calls} == {"combinational", "three_state_enable"}

    # No first pass: A to Z has one state, and each enable state gives its own output edge
    assert all(call["temps"] != temperature.ENDS for call in deck.calls)
    enable = [call for call in deck.calls if call["arc"].timing_type == "three_state_enable"]
    assert enable and all(call["wanted"].shape[0] == 2 and call["wanted"][0].sum() == 3
                          and (call["wanted"][1] == call["wanted"][0]).all() for call in enable)

    run = next(run for run in result.runs if run.arc == "TE_B_Z_negative_unate")
    assert run.source("cell_rise", 0, 0) == (1, 1) and run.source("cell_fall", 0, 0) == (0, 1)
    rise = next(found for found in result.figures if found.arc == run.arc and found.kind == "cell_rise")
    fall = next(found for found in result.figures if found.arc == run.arc and found.kind == "cell_fall")
    assert set(rise.states) == {"A=1"} and set(fall.states) == {"A=0"}
    i, j = 0, 0
    expected = made_up_delay(-40.0, 1.60, rise.slews[i], rise.loads[j])
    assert rise.values[0, 1, i, j] == pytest.approx(1.1 * expected, rel=1e-12)
    assert fall.values[0, 1, i, j] == pytest.approx(expected, rel=1e-12)

    # Estimated transients: one edge a state and point for the enable arc
    decks, transients, _ = temperature.estimate_seconds([run], {run.cell: "ebufn_4"}, False)
    points = int(run.mask.sum())
    assert transients == points * 2 * len(run.temps) * len(run.supplies)

    assert list(result.apart) == [(run.cell, "TE_B_Z_positive_unate (three_state_disable)")]
    text = "\n".join(temperature.report_lines(result))
    assert "side states A=0, A=1" in text
    assert "ebufn_4 TE_B_Z_positive_unate (three_state_disable): not compared" in text


def test_enable_arc_deck_with_a_missing_enable_value_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(temperature.SAMPLES, "ebufn", replace(TEST_SAMPLE, name="ebufn", cells=("ebufn_4",)))

    class Missing(ThreeStateDeck):
        def __call__(self, *args):
            found = super().__call__(*args)
            if args[5].timing_type == "three_state_enable":
                found.delay[0, 0, 0, 1] = np.nan
            return found

    with pytest.raises(FindingError, match="non-finite delay but named no hole"):
        finding(tmp_path, kit=open_kit(), deck=Missing(), sample="ebufn")
