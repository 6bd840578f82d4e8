# ---------------------------------------------------------------------------
# test_near_zero.py    negative and near-zero entry finding
# ---------------------------------------------------------------------------

import re
import shutil
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from scaling_audit import shipped_tables, sweeps
from scaling_audit.findings import near_zero, scaffold, summary as audit_summary
from scaling_audit.findings.scaffold import FindingError
from scaling_audit.findings.shipped import DELAY_KINDS, read_corner, read_delays
from scaling_audit.kit import OLDER_MODELS, Kit, KitError, OlderModels, open_kit, short
from scaling_audit.liberty.read import read_cells, read_header
from scaling_audit.benches.bench import CharacteriseError, output_edge
from scaling_audit.shipped_tables import liberty_pin_capacitance
from conftest import FileKit, hand_deck

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"
NETLISTS = REPOSITORY / "netlists" / "extracted"

PS = 1e-12
CORNER = "ff_n40C_1v95"
CELLS = ["small_inv", "small_tbuf"]


# ---------------------------------------------------------------------------
# Fakes
# ---------------------------------------------------------------------------

class CaseKit(FileKit):
    """Kit whose one shipped corner is a small Liberty file in tests/cases.

    Its Z capacitance is the one in that file unless z gives another.
    """

    def __init__(self, z=None, **files):
        super().__init__({CORNER: CASES / "near_zero_ff_n40C_1v95.lib", **files})
        self.z = z


OLDER = CaseKit()


@pytest.fixture(autouse=True)
def costly_case_cells(monkeypatch):
    """The made-up cells cost 10 s a transient, so their grids are walked rather than run whole."""
    monkeypatch.setattr(near_zero, "TRANSIENT_COST", {**near_zero.TRANSIENT_COST, "small_inv": 10.0,
                                                      "small_tbuf": 10.0})


@pytest.fixture(autouse=True)
def case_kit_z(monkeypatch):
    """The kit's Z of a case kit, read from its one corner, because it has no other corner to interpolate."""
    kit_pin_capacitance = shipped_tables.kit_pin_capacitance

    def lookup(kit, process, cell, pin, temp, supply, unit):
        if not isinstance(kit, CaseKit):
            return kit_pin_capacitance(kit, process, cell, pin, temp, supply, unit)
        if kit.z is not None:
            return kit.z
        shipped = read_cells(kit.liberty(CORNER), [cell])[cell]
        return liberty_pin_capacitance(shipped, pin)

    monkeypatch.setattr(shipped_tables, "kit_pin_capacitance", lookup)


@dataclass
class Deck:
    temps:      tuple
    supplies:   tuple
    delay:      np.ndarray
    holes:      list
    transients: int = 0


# Direct cell_fall of small_inv (input rise) at chosen points, in ps; every other point gives 100 ps
FALLS = {
    (0.1, 0.0005): 1.0,       # shipped +15.0: missed
    (0.6, 0.0005): -9.0,      # shipped -10.0: confirmed, 1.0 ps apart
    (0.6, 0.005): 4.0,        # shipped +1.5: refuted, 2.5 ps apart
    (1.5, 0.0005): -100.0,    # shipped -120.0: refuted
    (1.5, 0.005): -58.5,      # shipped -60.0: confirmed
}


class FakeDeck:
    """Direct delays of 100 ps plus 2 ps per fF of load, FALLS where given, 50 ps less with the older library."""

    def __init__(self, hole_at=None, silent_nan=False, falls=None):
        self.calls = []
        self.hole_at = hole_at
        self.silent_nan = silent_nan
        self.falls = FALLS if falls is None else falls

    def __call__(self, kit, process, temps, supplies, cell, arc, slews, loads, netlists, build, wanted):
        self.calls.append(dict(kit=kit, cell=cell, slews=list(slews), loads=list(loads), wanted=wanted.copy(),
                               supplies=tuple(supplies)))
        delay = np.full((1, len(supplies), len(arc.side_states), 2, len(slews), len(loads)), np.nan)
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                delay[0, :, :, :, i, j] = (100 + 2000 * load) * PS
                delay[0, :, :, 0, i, j] = self.falls.get((slew, load), 100 + 2000 * load) * PS
        if kit is OLDER:
            delay -= 50 * PS
        delay[0][:, :, :, ~wanted[0]] = np.nan
        holes = []
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                if (slew, load) == self.hole_at and wanted[0, i, j]:
                    delay[0, :, :, :, i, j] = np.nan
                    if not self.silent_nan:
                        holes.append(f"{cell} slew {slew} load {load}: made-up failure")
        return Deck(tuple(temps), tuple(supplies), delay, holes, int(2 * wanted.sum() * len(supplies)))


def run_case(deck=None, kit=None, corners=(CORNER,)):
    return near_zero.run_finding(kit or CaseKit(), "full", Path("/nonexistent"), NETLISTS, deck=deck or FakeDeck(),
                                 older=OLDER, cells=CELLS, corners=list(corners), announce=lambda text: None)


def inverter_walks(result):
    return [walk for walk in result.walked if walk[1] == "small_inv"]


def entry(result, kind, slew, load, cell="small_inv", timing_type="combinational"):
    found = [e for e in result.entries + result.misses
             if (e.cell, e.kind, e.slew, e.load, e.timing_type) == (cell, kind, slew, load, timing_type)]
    assert len(found) == 1, found
    return found[0]


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("shipped, direct, verdict", [
    (0.35, -0.4, "confirmed"),         # opposite signs, 0.75 ps apart
    (-0.4, 0.35, "confirmed"),
    (-207.6, -120.0, "refuted"),       # far below zero, so no percentage may save it
    (-120.0, -207.6, "refuted"),
    (1.0, 2.9, "confirmed"),           # 1.9 ps apart, both orders
    (2.9, 1.0, "confirmed"),
    (1.0, 3.1, "refuted"),             # 2.1 ps apart, both orders
    (3.1, 1.0, "refuted"),
    (-10.0, -8.1, "confirmed"),
    (-8.1, -10.0, "confirmed"),
    (-10.0, -7.9, "refuted"),
    (-7.9, -10.0, "refuted"),
    (0.9, -1.0, "confirmed"),          # across zero, 1.9 ps
    (-1.0, 1.1, "refuted"),            # across zero, 2.1 ps
])
def test_classify_just_inside_and_past_two_ps(shipped, direct, verdict):
    assert near_zero.classify(shipped * PS, direct * PS) == verdict


def test_near_zero_and_missed_at_two_ps():
    assert near_zero.near_zero(1.9 * PS) and near_zero.near_zero(-300 * PS)
    assert not near_zero.near_zero(2.1 * PS)
    assert near_zero.missed(2.1 * PS, 1.9 * PS)
    assert near_zero.missed(31.7 * PS, -22.0 * PS)
    assert not near_zero.missed(1.9 * PS, -5.0 * PS)
    assert not near_zero.missed(2.1 * PS, 2.1 * PS)


@pytest.mark.parametrize("values", [(float("nan"), 1 * PS), (1 * PS, float("inf"))])
def test_classify_refuses_a_missing_value(values):
    with pytest.raises(FindingError):
        near_zero.classify(*values)
    with pytest.raises(FindingError):
        near_zero.missed(*values)


def test_slowest_state_in_both_orders():
    assert near_zero.slowest({0: -5 * PS, 1: 3 * PS}) == (3 * PS, 1)
    assert near_zero.slowest({0: 3 * PS, 1: -5 * PS}) == (3 * PS, 0)
    assert near_zero.slowest({0: -40 * PS, 1: -12 * PS, 2: -30 * PS}) == (-12 * PS, 1)
    with pytest.raises(FindingError):
        near_zero.slowest({0: 1 * PS, 1: float("nan")})


def made_up(shipped, direct, load):
    return near_zero.Entry(CORNER, "small_inv", "A_Y_negative_unate", "cell_fall", 1.5, load,
                           shipped * PS, status="refuted", direct=direct * PS)


def test_worst_five_in_both_orders():
    entries = [made_up(-10, -10 + gap, 0.001 * n) for n, gap in enumerate((3, -45, 7, 12, -2.5, 60, 0.5), 1)]
    for order in (entries, entries[::-1]):
        worst = near_zero.worst_entries(order)
        assert [round(e.difference / PS, 3) for e in worst] == [-60, 45, -12, -7, -3]
    tied = [made_up(0, 5, 0.002), made_up(0, -5, 0.001)]
    assert [e.load for e in near_zero.worst_entries(tied)] == [0.001, 0.002]
    assert [e.load for e in near_zero.worst_entries(tied[::-1])] == [0.001, 0.002]


# ---------------------------------------------------------------------------
# Legal range and pads
# ---------------------------------------------------------------------------

CASE = CASES / "near_zero_ff_n40C_1v95.lib"


def marks(path) -> dict[tuple[float, float], str]:
    corner = read_delays(path, CORNER, ["small_inv"])
    return {(e.slew, e.load): e.outside for e in near_zero.listed_entries(corner)}


@pytest.mark.parametrize("limit, outside", [("1.5001", ""), ("1.5", ""), ("1.4999", "slew")])
def test_legal_range_at_max_transition(edited_copy, limit, outside):
    # small_inv A carries its own max_transition, which the entries at 1.5 ns meet
    path = edited_copy(CASE, "            max_transition : 1.5;", f"            max_transition : {limit};")
    assert marks(path) == {(0.6, 0.0005): "", (0.6, 0.005): "", (1.5, 0.0005): outside, (1.5, 0.005): outside}


@pytest.mark.parametrize("limit, outside", [("0.0050001", ""), ("0.005", ""), ("0.0049999", "load")])
def test_legal_range_at_max_capacitance(edited_copy, limit, outside):
    path = edited_copy(CASE, "max_capacitance : 0.05;", f"max_capacitance : {limit};")
    assert marks(path) == {(0.6, 0.0005): "", (0.6, 0.005): outside, (1.5, 0.0005): "", (1.5, 0.005): outside}


def test_legal_range_past_both_limits(edited_copy):
    pins = ('max_transition : 1.5;\n        }\n        pin ("Y") {\n            direction : "output";\n'
            '            function : "(!A)";\n            max_capacitance : 0.05;')
    path = edited_copy(CASE, pins, pins.replace("1.5;", "1.4;").replace("0.05;", "0.004;"))
    assert marks(path) == {(0.6, 0.0005): "", (0.6, 0.005): "load", (1.5, 0.0005): "slew",
                           (1.5, 0.005): "slew, load"}


def test_pad_takes_the_largest_refuted_entry_inside_the_range():
    small, large = made_up(-10, 15, 0.001), made_up(-10, -40, 0.002)
    beyond = made_up(-10, 90, 0.003)
    beyond.outside = "slew"
    confirmed = made_up(-10, -9, 0.004)
    confirmed.status = "confirmed"
    lone = replace(made_up(-10, 80, 0.001), arc="B_Y_negative_unate", outside="load")
    disable = replace(made_up(-10, 200, 0.001), arc="TE_B_Z_positive_unate", status=near_zero.DISABLE_REASON)
    for entries in ([small, large, beyond, confirmed, lone, disable], [disable, lone, confirmed, beyond, large, small]):
        result = near_zero.FindingResult("full", ["small_inv"], [CORNER], entries=entries)
        assert near_zero.pads(result) == [("small_inv", "A_Y_negative_unate", large, 1),
                                          ("small_inv", "B_Y_negative_unate", None, 1)]
        summary = near_zero.summary_markdown(result, "made-up command", "0000000")
        assert "| small_inv | A_Y_negative_unate | 30.00 | ff_n40C_1v95 | cell_fall | 1.5 | 2 | -10.00 | -40.00 | 1 |" \
            in summary
        assert "| small_inv | B_Y_negative_unate | - | - | - | - | - | - | - | 1 |" in summary
        assert "TE_B_Z_positive_unate | " not in summary.split("## 4")[1].split("## 5")[0]


def test_pad_leaves_out_the_entries_past_max_transition(edited_copy):
    # With the limit below 1.5 ns the 20 ps refuted entry lies outside, so the 2.5 ps one sets the pad
    path = edited_copy(CASE, "            max_transition : 1.5;", "            max_transition : 1.4999;")
    result = run_case(kit=CaseKit(ff_n40C_1v95=path))
    (pad,) = [row for row in near_zero.pads(result) if row[0] == "small_inv"]
    assert (pad[2].slew, pad[2].load, pad[3]) == (0.6, 0.005, 1)
    assert abs(pad[2].difference) == pytest.approx(2.5 * PS)
    lines = near_zero.report_lines(result)
    assert any(re.search(r"cell_fall +1\.5 +0\.5 .* outside \(slew\) ", line) for line in lines)
    assert any(re.search(r"small_inv +A_Y_negative_unate +2\.50 +1 +ff_n40C_1v95 cell_fall slew 0\.6", line)
               for line in lines)
    assert any(re.search(r"small_inv +ff_n40C_1v95( +\d+){7} +2 +0$", line) for line in lines)


@pytest.mark.parametrize("old, named", [
    ("    default_max_transition : 1.5;\n",
     "small_tbuf A_Z_positive_unate: the legal range can't be read: .*pin A: no max_transition, and the library "
     "has no default_max_transition"),
    ("            max_capacitance : 0.05;\n",
     "small_inv A_Y_negative_unate: the legal range can't be read: .*pin Y: no max_capacitance"),
])
def test_missing_limit_fails_by_name(edited_copy, old, named):
    deck = FakeDeck()
    with pytest.raises(FindingError, match=f"shipped corner {CORNER}: {named}"):
        run_case(deck, kit=CaseKit(ff_n40C_1v95=edited_copy(CASE, old, "")))
    assert deck.calls == []


# ---------------------------------------------------------------------------
# Sensitivity
# ---------------------------------------------------------------------------

def test_sensitivity_against_hand_calculation():
    # 0.650743 ns between 20 and 80% is a 1.084572 ns ramp; 10 mV of 1.95 V is 5.5619 ps of it
    header = read_header(CASES / "near_zero_ff_n40C_1v95.lib")
    value = near_zero.sensitivity(header, 0.650743, "rise", 1.95)
    assert value == pytest.approx(0.650743e-9 / 0.6 * 0.010 / 1.95, rel=1e-12)
    assert value == pytest.approx(5.5619e-12, abs=0.0001e-12)
    with pytest.raises(FindingError):
        near_zero.sensitivity(header, 0.65, "rise", 0.0)


# ---------------------------------------------------------------------------
# Whole finding on made-up tables
# ---------------------------------------------------------------------------

def test_listing_verdicts_and_missed_entries():
    deck = FakeDeck()
    result = run_case(deck)
    assert result.holes == []

    assert entry(result, "cell_fall", 0.6, 0.0005).status == "confirmed"
    assert entry(result, "cell_fall", 1.5, 0.005).status == "confirmed"
    assert entry(result, "cell_fall", 0.6, 0.005).status == "refuted"
    refuted = entry(result, "cell_fall", 1.5, 0.0005)
    assert refuted.status == "refuted"
    assert refuted.direct == pytest.approx(-100 * PS) and refuted.older == pytest.approx(-150 * PS)
    assert refuted.input_edge == "rise" and refuted.difference == pytest.approx(-20 * PS)
    assert refuted.sensitivity == pytest.approx(1.5e-9 / 0.6 * 0.010 / 1.95)

    assert [(e.slew, e.load, e.status) for e in result.misses] == [(0.1, 0.0005, "missed")]
    assert result.misses[0].shipped == pytest.approx(15 * PS)
    assert {(e.slew, e.load) for e in result.negative_direct} == {(0.6, 0.0005), (1.5, 0.0005), (1.5, 0.005)}

    # Three-state entries: disable apart with its reason, enable run at its index load with both model libraries
    disable = [e for e in result.entries if e.timing_type == "three_state_disable"]
    assert len(disable) == 9 and all(e.status == near_zero.DISABLE_REASON for e in disable)
    assert "does not state its definition" in near_zero.DISABLE_REASON
    enable = entry(result, "cell_rise", 1.5, 0.0055, "small_tbuf", "three_state_enable")
    assert enable.status == "refuted" and enable.state == "A=1" and enable.input_edge == "fall"
    assert enable.direct == pytest.approx((100 + 2000 * 0.0055) * PS)
    assert enable.older == pytest.approx((50 + 2000 * 0.0055) * PS)
    # The enable entry is reached by the search of its arc, which starts at the first load above Z's 5 fF
    tbuf = [call for call in deck.calls if call["cell"] == "small_tbuf"]
    older = [call for call in tbuf if call["kit"] is OLDER]
    assert len(older) == 1 and older[0]["loads"] == [0.0055] and older[0]["slews"] == [1.5]
    walked = [call for call in tbuf if call["kit"] is not OLDER]
    assert len(walked) == 2 and all(call["loads"] == [0.0055, 0.01, 0.055] for call in walked)
    assert all(call["wanted"][:, :, 2].sum() == 0 for call in walked)
    assert result.below_z == []

    # Walk of the grid in two rounds, one run of the listed points with the older library
    inv = [call for call in deck.calls if call["cell"] == "small_inv"]
    older = [call for call in inv if call["kit"] is OLDER]
    assert len(older) == 1 and older[0]["slews"] == [0.6, 1.5] and older[0]["loads"] == [0.0005, 0.005]
    walked = [call["wanted"][0] for call in inv if call["kit"] is not OLDER]
    assert [mask.tolist() for mask in walked] == [[[True, True, False]] * 3, [[False, False, True]] * 3]
    assert result.rounds == 2 and result.dips == []
    assert inverter_walks(result) == [(CORNER, "small_inv", "A_Y_negative_unate", 9, 9)]

    count = near_zero.counts(result)[("small_inv", CORNER)]
    assert (count.listed, count.confirmed, count.refuted, count.missed, count.waiting) == (4, 2, 2, 1, 0)
    assert near_zero.counts(result)[("small_tbuf", CORNER)].apart == 9
    assert near_zero.counts(result)[("small_tbuf", CORNER)].refuted == 1

    lines = near_zero.report_lines(result)
    assert any("worst 2 confirmed" in line for line in lines)
    assert any(re.search(r"small_inv\s+ff_n40C_1v95\s+4\s+2\s+2\s+1\s+0", line) for line in lines)


# ---------------------------------------------------------------------------
# Walk along the load axis
# ---------------------------------------------------------------------------

NAN = float("nan")


def walk_to_end(values):
    """Loads a row runs, each from the delays known so far, and whether it dipped."""
    values = np.asarray(values, dtype=float) * PS
    row = np.full(values.shape, NAN)
    order = []
    while True:
        load, dipped = near_zero.next_load(row)
        if load is None:
            return order, dipped
        order.append(load)
        row[load] = values[load]


@pytest.mark.parametrize("values, loads, dipped", [
    ([[5, 7], [6, 8], [9, 9], [12, 11]], [0, 1], False),                  # stops after the confirming load
    ([[7, 5], [8, 6], [9, 9], [11, 12]], [0, 1], False),                  # sources in the other order
    ([[-3, 4], [1.9, 6], [2.0, 8], [4, 10], [5, 11]], [0, 1, 2, 3], False),   # 2.0 ps is at the limit, 1.9 below
    ([[4, -3], [6, 1.9], [8, 2.0], [10, 4], [11, 5]], [0, 1, 2, 3], False),
    ([[5, 7], [4.5, 8], [6, 9], [7, 10]], [0, 1, 2, 3], True),            # a row that dips keeps walking
    ([[7, 5], [8, 5], [9, 6], [10, 7]], [0, 1, 2, 3], True),              # equal is not a rise
    ([[-30], [-20], [-10], [1.9]], [0, 1, 2, 3], False),                  # below 2 ps to its last load
    ([[-30], [-20], [3]], [0, 1, 2], False),                              # at 2 ps only on its last load
])
def test_walk_of_one_row(values, loads, dipped):
    assert walk_to_end(values) == (loads, dipped)


def test_walk_stops_on_a_grid_above_two_ps():
    deck = FakeDeck(falls={})
    result = run_case(deck)
    walked = [call["wanted"][0] for call in deck.calls if call["cell"] == "small_inv" and call["kit"] is not OLDER]
    assert [mask.tolist() for mask in walked] == [[[True, True, False]] * 3]
    assert inverter_walks(result) == [(CORNER, "small_inv", "A_Y_negative_unate", 6, 9)]
    assert result.misses == [] and result.rounds == 1


def test_listed_entry_past_the_walk_runs_alone():
    # A copy of the case file whose small_inv fall at 0.1 ns and 50 fF is 1 ps
    kit = CaseKit(ff_n40C_1v95=CASES / "near_zero_late_ff_n40C_1v95.lib")
    deck = FakeDeck(falls={})
    result = run_case(deck, kit=kit)
    combined = [call for call in deck.calls if call["cell"] == "small_inv" and call["kit"] is not OLDER]
    assert len(combined) == 2 and combined[1]["slews"] == [0.1] and combined[1]["loads"] == [0.05]
    late = entry(result, "cell_fall", 0.1, 0.05)
    assert late.status == "refuted" and late.direct == pytest.approx(200 * PS)
    assert inverter_walks(result) == [(CORNER, "small_inv", "A_Y_negative_unate", 6, 9)] and result.rounds == 2


def test_failed_walk_deck_fails_the_search():
    # The hole sits on the third load, which only the second round runs
    result = run_case(FakeDeck(hole_at=(1.5, 0.05)))
    assert result.holes and "made-up failure" in result.holes[0]
    key = (CORNER, "small_inv", "A_Y_negative_unate")
    assert key in result.failed and key not in result.searched
    assert result.misses == [] and inverter_walks(result) == []
    lines = near_zero.report_lines(result)
    assert any("search failed" in line and "small_inv" in line for line in lines)
    # Entries on the first round's points keep their verdicts
    assert entry(result, "cell_fall", 1.5, 0.0005).status == "refuted"


def test_failed_first_round_ends_no_walk_early():
    deck = FakeDeck(hole_at=(0.1, 0.0005))
    result = run_case(deck)
    key = (CORNER, "small_inv", "A_Y_negative_unate")
    assert key in result.failed and result.misses == []
    combined = [call for call in deck.calls if call["cell"] == "small_inv" and call["kit"] is not OLDER]
    assert combined[0]["wanted"][0].tolist() == [[True, True, False]] * 3

    # No second round of the walk; the listed entries run alone and keep their verdicts
    assert len(combined) == 2 and combined[1]["slews"] == [0.6, 1.5] and combined[1]["loads"] == [0.0005, 0.005]
    assert entry(result, "cell_fall", 1.5, 0.0005).status == "refuted"


class RaisingDeck(FakeDeck):
    def __call__(self, kit, process, temps, supplies, cell, arc, slews, loads, netlists, build, wanted):
        if cell == "small_inv" and kit is not OLDER and len(self.calls) > 0:
            self.calls.append(dict(kit=kit, cell=cell))
            raise CharacteriseError("made-up deck failure")
        return super().__call__(kit, process, temps, supplies, cell, arc, slews, loads, netlists, build, wanted)


def test_raising_deck_is_a_hole():
    result = run_case(RaisingDeck())
    assert any("deck failed: made-up deck failure" in hole for hole in result.holes)
    assert (CORNER, "small_inv", "A_Y_negative_unate") in result.failed


def test_families_sweep_supplies_in_rising_order():
    low = read_delays(CASES / "near_zero_ff_n40C_1v95.lib", CORNER, ["small_inv"])
    high = replace(low, corner=replace(low.corner, name="ff_n40C_2v10", vdd=2.1))
    other = replace(low, corner=replace(low.corner, name="ff_100C_1v95", temp=100.0))
    arc = ("small_inv", "A_Y_negative_unate")
    for order in ([high, low, other], [other, low, high]):
        found = near_zero.families([(corner, corner.arcs[arc]) for corner in order])
        assert sorted([corner.name for corner, _ in family] for family in found) == \
            [["ff_100C_1v95"], [CORNER, "ff_n40C_2v10"]]
    group = near_zero.Walk.of([(low, low.arcs[arc]), (high, high.arcs[arc])]).groups()[0]
    assert group.supplies == (1.95, 2.1) and group.transients == 2 * 2 * 6
    outcome = Deck((-40.0,), (1.95,), np.zeros((1, 1, 1, 2, 3, 3)), [])
    with pytest.raises(FindingError, match="direct runs gave"):
        near_zero.take_outcome(group, outcome)


def test_cheap_grid_runs_whole():
    corner = read_delays(CASES / "near_zero_ff_n40C_1v95.lib", CORNER, ["small_inv"])
    walk = near_zero.Walk.of([(corner, corner.arcs[("small_inv", "A_Y_negative_unate")])])
    # One slew row past the first two loads is 2 x 3 x 1 = 6 transients; two model loads are 16 s
    assert near_zero.whole_grid(walk, 16 / 6) and not near_zero.whole_grid(walk, 16 / 6 * 1.01)
    assert not walk.whole
    walk.whole = True
    assert walk.groups()[0].mask.all()


def test_sparse_rows_are_dropped_from_decks():
    corner = read_delays(CASES / "near_zero_ff_n40C_1v95.lib", CORNER, ["small_inv"])
    group = near_zero.grid_group(corner, corner.arcs[("small_inv", "A_Y_negative_unate")])
    group.mask[:] = False
    group.mask[0, 2] = group.mask[2, 0] = True
    pieces = near_zero.split_rows(group)
    assert len(pieces) == 1 and list(pieces[0].slews) == [0.1, 1.5] and pieces[0].transients == 4


def test_outputs_are_written(tmp_path):
    written = near_zero.write_outputs(run_case(), tmp_path, "scaling-audit audit --finding near-zero", "abc1234")
    assert {path.name for path in written} == {"report.txt", "near_zero.md", "judged.png", "missed.png"}
    summary = (tmp_path / "near_zero.md").read_text()
    assert "abc1234" in summary and "| libs.tech/ngspice |" in summary and "| ps per 10 mV |" in summary
    source = audit_summary.read_source("near-zero", tmp_path / audit_summary.SOURCES["near-zero"].name, "abc1234")
    assert audit_summary.near_zero_figures(source) == ({
        ("small_inv", "A_Y_negative_unate"): {"confirmed": 2, "refuted": 2, "pad": "20.00"},
        ("small_tbuf", "TE_B_Z_negative_unate"): {"confirmed": 0, "refuted": 1, "pad": "110.00"}}, [CORNER])
    for section in ("## 2 Counts", "## 3 Shipped minus direct", "## 4 Worst entries", "## 6 Search for missed",
                    "## 7 Not run"):
        assert section in summary
    assert "The table gives the worst 2 confirmed entries" in summary
    assert "| legal range |" in summary and "| inside |" in summary
    assert "| small_inv | A_Y_negative_unate | 20.00 | ff_n40C_1v95 | cell_fall | 1.5 | 0.5 | -120.00 | -100.00 | 0 |" \
        in summary
    assert all(path.stat().st_size > 0 for path in written)


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

def test_missing_corner_fails():
    with pytest.raises(FindingError, match="shipped corner ff_n40C_1v76"):
        run_case(corners=(CORNER, "ff_n40C_1v76"))


def test_garbled_corner_fails():
    # The file holds nom_voltage 1.95, so it can't be the 1.76 V corner
    kit = CaseKit(ff_n40C_1v76=CASES / "near_zero_ff_n40C_1v95.lib")
    with pytest.raises(FindingError, match="nom_voltage 1.95"):
        run_case(kit=kit, corners=("ff_n40C_1v76",))
    kit = CaseKit(ff_n40C_1v95=CASES / "supply_garbled.lib")
    with pytest.raises(FindingError, match="shipped corner ff_n40C_1v95"):
        run_case(kit=kit)


def test_shared_reader_keeps_the_wanted_kinds():
    path = CASES / "near_zero_ff_n40C_1v95.lib"
    corner = read_corner(path, CORNER, CELLS, DELAY_KINDS, every_kind=False)
    inverter = corner.arcs[("small_inv", "A_Y_negative_unate")]
    assert set(inverter.tables) == {"cell_rise", "cell_fall"} and not inverter.three_state
    assert corner.arcs[("small_tbuf", "TE_B_Z_negative_unate")].three_state
    assert corner.name == CORNER and corner.vdd == 1.95 and set(corner.cells) == set(CELLS)
    assert set(read_corner(path, CORNER, ["small_inv"]).arcs[("small_inv", "A_Y_negative_unate")].tables) \
        == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    with pytest.raises(FindingError, match="has no made_up_kind table"):
        read_corner(path, CORNER, ["small_inv"], ("cell_rise", "made_up_kind"))
    with pytest.raises(FindingError, match="has no made_up_kind table"):
        read_corner(path, CORNER, ["small_inv"], ("made_up_kind",), every_kind=False)


def test_table_without_index_fails():
    kit = CaseKit(ff_n40C_1v95=CASES / "near_zero_no_index.lib")
    with pytest.raises(FindingError, match="index_1 is neither in the table nor in template"):
        run_case(kit=kit)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        open_kit("nokit")


def test_failed_direct_run_gives_no_verdict():
    result = run_case(FakeDeck(hole_at=(1.5, 0.0005)))
    assert result.holes and "made-up failure" in result.holes[0]
    failed = entry(result, "cell_fall", 1.5, 0.0005)
    assert failed.status.startswith("hole") and not np.isfinite(failed.direct)
    assert all(e.status.startswith("hole") for e in result.entries if e.cell == "small_inv")
    assert near_zero.counts(result)[("small_inv", CORNER)].holes == 4


def test_unnamed_failure_fails():
    with pytest.raises(FindingError, match="non-finite delay but named no hole"):
        run_case(FakeDeck(hole_at=(1.5, 0.0005), silent_nan=True))


# ---------------------------------------------------------------------------
# Second simulation
# ---------------------------------------------------------------------------

# The negative entry nearest to confirmation among those run: shipped -4.72 ps
MEASURED = ("ff_100C_1v95", "inv_1", 0.650743, 0.0005)


@pytest.fixture(scope="module")
def negative_entry(tmp_path_factory):
    """Shipped entry, its direct run through the project's decks and the kit's header."""
    kit = open_kit()
    corner_name, cell, slew, load = MEASURED
    corner = read_delays(kit.liberty(corner_name), corner_name, [kit.cell_name(cell)])
    listed = [e for e in near_zero.listed_entries(corner) if (e.kind, e.slew, e.load) == ("cell_fall", slew, load)]
    assert len(listed) == 1 and listed[0].shipped < 0
    shipped = corner.arcs[(listed[0].cell, listed[0].arc)]
    group = near_zero.Group([corner], [shipped], "combined", np.array([slew]), np.array([load]),
                            np.ones((1, 1), dtype=bool))
    outcome = sweeps.direct_deck(kit, "ff", (100.0,), (1.95,), cell, shipped.arc, group.slews, group.loads,
                                       NETLISTS, tmp_path_factory.mktemp("direct"),
                                       np.ones((group.nstates, 1, 1), dtype=bool))
    near_zero.take_outcome(group, outcome)
    assert group.holes == []
    direct, _, edge = near_zero.slowest_at(group, "cell_fall", 0, 0)
    return kit, corner, listed[0], direct, edge


@pytest.mark.ngspice
def test_negative_entry_by_hand_written_meas_deck(negative_entry, tmp_path):
    kit, corner, entry_found, direct, edge = negative_entry
    assert direct < 0 and edge == "rise"
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    vdd = 1.95
    ramp = near_zero.ramp_seconds(corner.header, entry_found.slew, edge)
    fields = {
        "MODELS": str(kit.model_library()),
        "NETLIST": str(NETLISTS / "sky130_fd_sc_hd__inv_1.spice"),
        "RAMP_END": f"{100e-12 + ramp:.6e}",
        "SHIFTED": f"{vdd / 2 + near_zero.SWITCH_STEP:.4f}",
        "HALF": f"{vdd / 2:.4f}",
        "VDD": f"{vdd:.2f}",
        "TEMP": "100",
        "LOAD": f"{entry_found.load * 1e-12:.6e}",
        "STOP": f"{100e-12 + ramp + 1e-9:.6e}",
    }
    hand, shifted = hand_deck(tmp_path, "near_zero_inv_1_meas.sp", fields)

    assert abs(hand - direct) <= 0.5 * PS, f"hand {hand / PS:.3f} ps, project {direct / PS:.3f} ps"

    # Moving the input threshold 10 mV up on a rising ramp shortens the delay by the sensitivity
    figure = near_zero.sensitivity(corner.header, entry_found.slew, edge, vdd)
    assert hand - shifted == pytest.approx(figure, abs=0.02 * PS)
    assert figure == pytest.approx(5.56 * PS, abs=0.01 * PS)


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="no negative entry run so far is confirmed: the nearest, inv_1 A to Y fall at "
                                       "ff_100C_1v95, 0.6507 ns and 0.5 fF, is -4.72 ps shipped against -7.72 ps direct")
def test_negative_entry_is_confirmed(negative_entry):
    _, _, entry_found, direct, _ = negative_entry
    assert near_zero.classify(entry_found.shipped, direct) == "confirmed"


# ---------------------------------------------------------------------------
# Enable entries on the kit's Z rule
# ---------------------------------------------------------------------------

# ebufn_4's three listed enable entries: TE_B to Z rise at 1.5 ns
ENABLE_CORNER = "ff_100C_1v95"
ENABLE_LOADS  = (0.0057536, 0.00672244, 0.00956856)
ENABLE_ARC    = "TE_B_Z_negative_unate"


def shipped_z(kit, corner: str) -> float:
    cell = kit.cell_name("ebufn_4")
    return read_cells(kit.liberty(corner), [cell])[cell].pins["Z"].capacitance


def filled_runs(seen: list, delay: float):
    """Stand-in for the ngspice runs: keeps each bench and gives every point the same delay."""
    def run(bench, results):
        seen.append(bench)
        for result in results:
            result.delay[:] = delay
            result.transition[:] = 20 * PS
    return run


def test_direct_deck_places_the_index_less_the_kit_z(tmp_path, monkeypatch):
    kit = open_kit()
    cells = [kit.cell_name("ebufn_4"), kit.cell_name("inv_1")]
    corner = read_delays(kit.liberty(ENABLE_CORNER), ENABLE_CORNER, cells)
    enable = corner.arcs[(cells[0], ENABLE_ARC)].arc
    inverter = corner.arcs[(cells[1], "A_Y_negative_unate")].arc
    seen = []
    monkeypatch.setattr(sweeps, "run_with_rerun", lambda bench, results: seen.append(bench))
    for cell, arc, loads in (("ebufn_4", enable, ENABLE_LOADS), ("inv_1", inverter, ENABLE_LOADS),
                             ("ebufn_4", enable, (0.0052,))):
        sweeps.direct_deck(kit, "ff", (100.0,), (1.95,), cell, arc, [1.5], loads, NETLISTS, tmp_path)
    z_bench, inverter_bench, short_bench = seen

    # 5.254 fF of Z in the shipped file, and a different value at 1.65 V
    assert shipped_z(kit, ENABLE_CORNER) == pytest.approx(0.005254, abs=1e-9)
    assert abs(shipped_z(kit, "ff_100C_1v65") - 0.005254) > 1e-5
    assert z_bench.deck_loads()[0] * 1e15 == pytest.approx([0.4996, 1.46844, 4.31456], abs=1e-5)
    assert inverter_bench.deck_loads()[0] == pytest.approx(np.array(ENABLE_LOADS) * 1e-12, rel=1e-12)
    with pytest.raises(CharacteriseError, match="the deck load would be negative"):
        short_bench.deck_loads()
    with pytest.raises(TypeError):
        sweeps.direct_deck(kit, "ff", (100.0,), (1.95,), "ebufn_4", enable, [1.5], ENABLE_LOADS, NETLISTS,
                                 tmp_path, load_offset=0.005)


def test_enable_entries_run_on_the_kit_z_with_both_model_libraries(tmp_path, monkeypatch):
    kit = open_kit()
    seen = []
    monkeypatch.setattr(sweeps, "run_with_rerun", filled_runs(seen, 50 * PS))
    # The listed sample runs ebufn_4's listed entries and does not search it
    result = near_zero.run_finding(kit, "listed", tmp_path, NETLISTS, cells=["ebufn_4"], corners=[ENABLE_CORNER],
                                   announce=lambda text: None)
    assert result.holes == []

    enables = [e for e in result.entries if e.timing_type == "three_state_enable"]
    assert [(e.arc, e.kind, e.slew, e.load) for e in enables] == [(ENABLE_ARC, "cell_rise", 1.5, load)
                                                                  for load in ENABLE_LOADS]
    assert all(e.status == "refuted" and e.direct == pytest.approx(50 * PS) and e.older == pytest.approx(50 * PS)
               for e in enables)
    assert sorted(bench.model.parent.name for bench in seen) == ["combined", "ngspice"]
    z = shipped_z(kit, ENABLE_CORNER)
    for bench in seen:
        assert bench.deck_loads()[0] == pytest.approx((np.array(ENABLE_LOADS) - z) * 1e-12, rel=1e-9)
    assert near_zero.KIT_Z_RULE in near_zero.summary_markdown(result, "made-up command", "0000000")


def test_enable_entry_with_no_kit_z_fails(tmp_path, monkeypatch):
    no_z, copy = kit_with_z(tmp_path, "")

    class NoZOlder(type(no_z), OlderModels):
        pass

    seen = []
    monkeypatch.setattr(sweeps, "run_with_rerun", filled_runs(seen, 50 * PS))
    fields = (no_z.name, no_z.pdk_root, no_z.pdk, no_z.library)
    result = near_zero.run_finding(no_z, "listed", tmp_path / "build", NETLISTS, older=NoZOlder(*fields),
                                   cells=["ebufn_4"], corners=[ENABLE_CORNER], announce=lambda text: None)
    assert seen == []
    assert len(result.holes) == 2
    assert all(re.search(rf"deck failed: {re.escape(str(copy))}: .*three-state pin Z has no shipped capacitance",
                         hole) for hole in result.holes)
    assert near_zero.counts(result)[("ebufn_4", ENABLE_CORNER)].holes == 3


@pytest.mark.ngspice
def test_enable_entry_by_hand_written_meas_deck(tmp_path):
    # TE_B fall to Z rise at 1.5 ns and the first load index, the A=1 state
    kit = open_kit()
    cell = kit.cell_name("ebufn_4")
    corner = read_delays(kit.liberty(ENABLE_CORNER), ENABLE_CORNER, [cell])
    arc = corner.arcs[(cell, ENABLE_ARC)].arc
    rising = [number for number, state in enumerate(arc.side_states)
              if output_edge(state, "fall") == "rise"]
    assert rising == [1] and arc.side_states[1].assignment == {"A": 1}
    slew, index = 1.5, ENABLE_LOADS[0]
    wanted = np.array([[[False]], [[True]]])
    found = sweeps.direct_deck(kit, "ff", (100.0,), (1.95,), "ebufn_4", arc, [slew], [index], NETLISTS,
                                     tmp_path / "build", wanted)
    assert found.holes == []
    assert np.isnan(found.delay[0, 0, 1, 0, 0, 0])
    direct = float(found.delay[0, 0, 1, 1, 0, 0])
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    # Pull resistor: a hundred times the driver's resistance, which is the
    # slope of the shipped enable cell_rise over the two largest loads at the
    # smallest slew, the same table the bench reads
    header = read_header(kit.liberty(ENABLE_CORNER))
    shipped = read_cells(kit.liberty(ENABLE_CORNER), [cell])[cell]
    enable = next(timing for timing in shipped.timings
                  if timing.related_pin == "TE_B" and timing.timing_type == "three_state_enable")
    table = enable.table("cell_rise")
    slope = (table.values[0, -1] - table.values[0, -2]) / (table.index_2[-1] - table.index_2[-2])
    pull = 100 * slope * header.time_unit / header.capacitance_unit
    assert pull == pytest.approx(309.15e3, rel=1e-3)

    vdd = 1.95
    thresholds = header.thresholds
    ramp = slew * header.time_unit * thresholds.derate / (thresholds.slew_upper_fall - thresholds.slew_lower_fall)
    load = (index - shipped.pins["Z"].capacitance) * header.capacitance_unit
    fields = {
        "MODELS": str(kit.model_library()),
        "NETLIST": str(NETLISTS / f"{cell}.spice"),
        "RAMP_END": f"{100e-12 + ramp:.6e}",
        "PULL": f"{pull:.6e}",
        "TRIG": f"{thresholds.input_fall * vdd:.6f}",
        "TARG": f"{thresholds.output_rise * vdd:.6f}",
        "VDD": f"{vdd:.2f}",
        "TEMP": "100",
        "LOAD": f"{load:.6e}",
        "STOP": f"{100e-12 + ramp + 1.5e-9:.6e}",
    }
    [hand] = hand_deck(tmp_path, "ebufn_4_enable_meas.sp", fields)
    assert abs(hand - direct) <= 0.5 * PS, f"hand {hand / PS:.3f} ps, project {direct / PS:.3f} ps"


def test_ci_sample_plan():
    plan = near_zero.plan_finding(open_kit(), "ci")
    result = plan.result
    run = {(e.corner, short(e.cell), e.arc.split("_")[0])
           for e in result.entries if e.status == "not run in this sample"
           and near_zero.runs_here(near_zero.SAMPLES["ci"], e.corner, e.cell)}
    assert run == {("ff_n40C_1v95", "inv_1", "A"), ("ff_n40C_1v95", "nand2_1", "A"),
                   ("ff_n40C_1v95", "nand2_1", "B"), ("tt_025C_1v80", "a2111oi_2", "D1")}
    assert len(plan.walks) == 3 and all([c.name for c in walk.corners] == ["ff_n40C_1v95"] for walk in plan.walks)
    assert len(plan.groups) == 5 and result.estimate < 200
    assert not any("ebufn_4" in group.shipped.cell for group in plan.groups)
    assert sum(group.models == OLDER_MODELS for group in plan.groups) == 4


def test_listed_sample_plan():
    plan = near_zero.plan_finding(open_kit(), "listed")
    searched = {(corner.name, short(walk.shipped.cell)) for walk in plan.walks for corner in walk.corners}
    assert {cell for _, cell in searched} == set(near_zero.CHEAP_CELLS)
    assert {corner for corner, _ in searched} == {name for name in near_zero.SHIPPED if not name.startswith("ss_")}
    assert all(walk.whole for walk in plan.walks)
    combined = {(e.corner, e.cell, e.arc, e.slew, e.load) for group in plan.groups if group.models == "combined"
                for e in plan.result.entries if near_zero.point_of(group, e)}
    runnable = [e for e in plan.result.entries if e.timing_type == "combinational"]
    assert all((e.corner, e.cell, e.arc, e.slew, e.load) in combined or e in plan.pending for e in runnable)
    enables = [group for group in plan.groups if group.shipped.arc.timing_type == "three_state_enable"]
    assert sorted(group.models for group in enables) == ["combined", OLDER_MODELS]
    for group in enables:
        assert [corner.name for corner in group.corners] == [ENABLE_CORNER]
        assert group.loads * 1e3 == pytest.approx([5.754, 6.722, 9.569], abs=0.001)


def test_decks_are_cut_at_the_transient_limit():
    corner = read_delays(CASES / "near_zero_ff_n40C_1v95.lib", CORNER, ["small_inv"])
    arc = corner.arcs[("small_inv", "A_Y_negative_unate")]
    group = near_zero.grid_group(corner, arc)
    assert group.transients == 18
    pieces = near_zero.split_rows(group, limit=12)
    assert [list(piece.slews) for piece in pieces] == [[0.1, 0.6], [1.5]]
    assert all(piece.transients <= 12 for piece in pieces)
    with pytest.raises(FindingError, match="one slew row takes 6 transients"):
        near_zero.split_rows(group, limit=5)


# ---------------------------------------------------------------------------
# Search of three-state outputs
# ---------------------------------------------------------------------------

TBUF_ARCS = ("A_Z_positive_unate", "TE_B_Z_negative_unate")


@pytest.mark.parametrize("z, first", [
    (0.0054999, 0),       # first index load 5.5 fF just above Z
    (0.0055, 1),          # at Z, so no external load
    (0.0055001, 1),       # just below Z
    (0.0099999, 1),
    (0.0100001, 2),
])
def test_three_state_walk_starts_above_the_kit_z(z, first):
    deck = FakeDeck(falls={})
    result = run_case(deck, kit=CaseKit(z=z))
    index = [0.0055, 0.01, 0.055]
    walked = [call for call in deck.calls if call["cell"] == "small_tbuf" and call["kit"] is not OLDER
              and len(call["slews"]) == 3]
    assert len(walked) == 2
    for call in walked:
        assert call["loads"] == index[first:]
        # The first round runs the first two loads above Z of every row
        assert call["wanted"].any(axis=(0, 1)).tolist() == [True, True, False][:3 - first]
    assert sorted(result.below_z) == sorted((CORNER, "small_tbuf", arc, load, z)
                                            for arc in TBUF_ARCS for load in index[:first])
    assert ("small_tbuf", "TE_B_Z_positive_unate") not in {(cell, arc) for _, cell, arc in result.searched}

    # Skipped loads are named with the reason in both reports
    lines = "\n".join(near_zero.report_lines(result))
    summary = near_zero.summary_markdown(result, "made-up command", "0000000")
    for load in index[:first]:
        assert f"small_tbuf TE_B_Z_negative_unate load {load * 1e3:.4g} fF, kit Z {z * 1e3:.4g} fF" in lines
        assert f"- {CORNER} small_tbuf A_Z_positive_unate, load {load * 1e3:.4g} fF" in summary
    if first:
        assert "at or below the kit's Z capacitance" in lines
    else:
        assert "No searched index load lay at or below the kit's Z" in summary

    # The listed enable entry at 5.5 fF is reached by the walk only where its load is above Z
    enable = entry(result, "cell_rise", 1.5, 0.0055, "small_tbuf", "three_state_enable")
    assert enable.direct == pytest.approx((100 + 2000 * 0.0055) * PS)
    alone = [call for call in deck.calls if call["cell"] == "small_tbuf" and call["kit"] is not OLDER
             and call["loads"] == [0.0055]]
    assert len(alone) == (1 if first else 0)


def test_three_state_grid_with_no_load_above_z():
    deck = FakeDeck(falls={})
    result = run_case(deck, kit=CaseKit(z=0.06))
    assert not any(call["cell"] == "small_tbuf" and len(call["loads"]) > 1 for call in deck.calls)
    assert len(result.below_z) == 6
    walks = [walk for walk in result.walked if walk[1] == "small_tbuf"]
    assert sorted(walks) == [(CORNER, "small_tbuf", arc, 0, 0) for arc in TBUF_ARCS]


class StateDeck(FakeDeck):
    """small_tbuf's enable arc gives rising Z (state A=1) and falling Z (A=0) their own direct delays (ps)."""

    def __init__(self, rising, falling):
        super().__init__(falls={})
        self.rising, self.falling = rising, falling

    def __call__(self, kit, process, temps, supplies, cell, arc, slews, loads, netlists, build, wanted):
        deck = super().__call__(kit, process, temps, supplies, cell, arc, slews, loads, netlists, build, wanted)
        if cell == "small_tbuf" and arc.timing_type == "three_state_enable":
            for number, state in enumerate(arc.side_states):
                edge = output_edge(state, "fall")
                deck.delay[0, :, number, 1] = np.where(wanted[number], (self.rising if edge == "rise"
                                                                         else self.falling) * PS, np.nan)
        return deck


@pytest.mark.parametrize("rising, falling, kind, shipped", [
    (1.0, 50.0, "cell_rise", 30.0),      # shipped enable at 0.1 ns and 5.5 fF: cell_rise 30 ps, cell_fall 40 ps
    (50.0, 1.0, "cell_fall", 40.0),
])
def test_enable_search_compares_the_same_edge(rising, falling, kind, shipped):
    result = run_case(StateDeck(rising, falling))
    found = [e for e in result.misses if e.cell == "small_tbuf" and (e.slew, e.load) == (0.1, 0.0055)]
    assert [(e.arc, e.kind) for e in found] == [("TE_B_Z_negative_unate", kind)]
    assert found[0].shipped == pytest.approx(shipped * PS) and found[0].direct == pytest.approx(1.0 * PS)
    assert found[0].state == ("A=1" if kind == "cell_rise" else "A=0") and found[0].input_edge == "fall"

    # The other edge at the same point is judged on its own value and is not missed
    other = "cell_fall" if kind == "cell_rise" else "cell_rise"
    assert not any(e.kind == other and (e.slew, e.load) == (0.1, 0.0055) for e in result.misses)
    listed = entry(result, "cell_rise", 1.5, 0.0055, "small_tbuf", "three_state_enable")
    assert listed.direct == pytest.approx(rising * PS) and listed.state == "A=1"


@pytest.mark.parametrize("z", [0.0, float("nan"), -0.001])
def test_unusable_kit_z_fails_the_plan(z):
    deck = FakeDeck()
    with pytest.raises(FindingError, match=r"small_tbuf Z at ff_n40C_1v95: .*(not a positive capacitance|not a "
                                           r"number)"):
        run_case(deck, kit=CaseKit(z=z))
    assert deck.calls == []


def kit_with_z(tmp_path, replacement):
    """The real kit with ebufn_4's Z capacitance line at ff_100C_1v95 replaced."""
    kit = open_kit()
    cell = kit.cell_name("ebufn_4")
    text = kit.liberty(ENABLE_CORNER).read_text()
    pin = text.index('pin ("Z")', text.index(f'cell ("{cell}")'))
    line = text.index("capacitance : 0.0052540000;", pin)
    assert line - pin < 100
    copy = tmp_path / f"{kit.library}__{ENABLE_CORNER}.lib"
    copy.write_text(text[:line] + replacement + text[line + len("capacitance : 0.0052540000;"):])

    class Changed(Kit):
        def liberty(self, corner: str) -> Path:
            return copy if corner == ENABLE_CORNER else super().liberty(corner)

    return Changed(kit.name, kit.pdk_root, kit.pdk, kit.library), copy


@pytest.mark.parametrize("replacement, reason", [
    ("", "three-state pin Z has no shipped capacitance"),
    ("capacitance : 0.00525x;", "capacitance"),
])
def test_missing_or_garbled_kit_z_fails_the_search(tmp_path, replacement, reason):
    kit, copy = kit_with_z(tmp_path, replacement)
    with pytest.raises(FindingError) as error:
        near_zero.plan_finding(kit, "full", cells=["ebufn_4"], corners=["ff_n40C_1v95"])
    text = str(error.value)
    assert text.startswith("ebufn_4 Z at ff_n40C_1v95: no kit Z capacitance, so the search can't place its deck "
                           "loads: ")
    assert str(copy) in text and reason in text


def test_search_of_ebufn_4_on_the_real_deck(tmp_path, monkeypatch):
    # A made-up kit Z just above the first index load moves the walk's start to the second load
    kit = open_kit()
    z = ENABLE_LOADS[0] + 1e-7
    monkeypatch.setattr(shipped_tables, "kit_pin_capacitance", lambda *args: z)
    seen = []
    filled = filled_runs(seen, 50 * PS)

    def rendered(bench, results):
        # The deck's load capacitors are placed as the real rendering places them, before any run
        bench.deck_loads()
        filled(bench, results)

    monkeypatch.setattr(sweeps, "run_with_rerun", rendered)
    result = near_zero.run_finding(kit, "full", tmp_path, NETLISTS, cells=["ebufn_4"], corners=[ENABLE_CORNER],
                                   announce=lambda text: None)

    searched = [bench for bench in seen if bench.model.parent.name == "combined" and bench.wanted.shape[2] == 6]
    assert sorted(bench.plan.name for bench in searched) == list(TBUF_ARCS)
    for bench in searched:
        assert bench.deck_loads()[0] == pytest.approx((np.array(bench.plan.loads) - z) * 1e-12, rel=1e-9)
        assert bench.plan.loads[0] == pytest.approx(ENABLE_LOADS[1], abs=1e-9)
    assert sorted((arc, load) for _, _, arc, load, _ in result.below_z) == \
        [(arc, pytest.approx(ENABLE_LOADS[0], abs=1e-9)) for arc in TBUF_ARCS]
    assert ("ff_100C_1v95", kit.cell_name("ebufn_4"), "TE_B_Z_positive_unate") not in result.searched

    # The listed entry at the first load has no external load, so its own deck fails and gives a hole
    first = entry(result, "cell_rise", 1.5, ENABLE_LOADS[0], kit.cell_name("ebufn_4"), "three_state_enable")
    assert first.status.startswith("hole")
    assert any("the deck load would be negative" in hole for hole in result.holes)
    second = entry(result, "cell_rise", 1.5, ENABLE_LOADS[1], kit.cell_name("ebufn_4"), "three_state_enable")
    assert second.status == "refuted" and second.direct == pytest.approx(50 * PS)


def test_estimate_counts_the_searched_three_state_arcs():
    # ebufn_4 at ff_100C_1v95 runs both searched arcs whole, 7 x 7 points of one transient a state, and its
    # three listed enable entries on two states with the older library
    plan = near_zero.plan_finding(open_kit(), "full", cells=["ebufn_4"], corners=[ENABLE_CORNER])
    tasks = sorted((task.shipped.name, task.models, task.transients) for task in near_zero.planned_tasks(plan))
    assert tasks == [("A_Z_positive_unate", "combined", 98), ("TE_B_Z_negative_unate", "combined", 98),
                     ("TE_B_Z_negative_unate", OLDER_MODELS, 6)]
    cost = near_zero.TRANSIENT_COST["ebufn_4"]
    hand = 2 * (scaffold.MODEL_LOAD + 98 * cost) + near_zero.OLDER_LOAD + 6 * cost
    assert near_zero.plan_estimate(plan) == (3, 202, pytest.approx(hand))
    assert near_zero.estimate_by_cell(plan) == {"ebufn_4": pytest.approx(hand)}
    assert all(walk.whole and walk.first == 0 for walk in plan.walks)


def test_corners_option(capsys):
    from argparse import Namespace
    from scaling_audit import findings
    args = Namespace(finding="supply", corners=["ff_n40C_1v95"])
    assert findings.run(args) == 2
    assert "--corners is not taken" in capsys.readouterr().out
    args = Namespace(finding="near-zero", sample="full", cells=["ebufn_4"], corners=["ff_n40C_9v99"], kit="sky130hd",
                     build="/nonexistent", netlists=str(NETLISTS), jobs=1)
    assert findings.run(args) == 1
    assert "--corners takes each shipped corner once" in capsys.readouterr().out
