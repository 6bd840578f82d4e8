# ---------------------------------------------------------------------------
# test_full.py    corner selection of the full run
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from scaling_audit import full
from scaling_audit.benches.bench import ArcResult
from scaling_audit.characterise import ArcOutcome
from scaling_audit.planning import CornerResult, plan_corner
from scaling_audit.corners import parse_corner
from scaling_audit.full import (CornerRun, FullRunError, Medians, attribution_medians, median_percent,
                                select_corners, signoff_include, written_medians)
from scaling_audit.kit import open_kit
from scaling_audit.library import LibraryRun
from scaling_audit.refine import Refined
from scaling_audit.table import lookup

ROOT = Path("/project")
NETLISTS = Path(__file__).resolve().parent.parent / "netlists" / "extracted"


def written(name: str, both: float | None, delay: float = 4.0, slew: float = 5.0, **more) -> CornerRun:
    kit = None if both is None else Medians(both, delay, slew, 1080)
    return CornerRun(name, ROOT / "build" / "full" / name / "liberty" / f"{name}.lib", written=["inv"], kit=kit,
                     **more)


# ---------------------------------------------------------------------------
# Medians on both sides of the bound
# ---------------------------------------------------------------------------

MEDIANS = [
    written("tt_025C_1v80", 9.99),                        # kept
    written("tt_100C_1v80", 10.01),                       # just past
    written("ss_n40C_1v60", 10.0),                        # at the bound: kept
    written("ff_n40C_1v95", 9.5, delay=19.1, slew=6.9),   # delays alone past, kept as signoff gates
    written("ss_100C_1v40", 10.02, older=Medians(4.5, 4.1, 3.2, 196)),
]


@pytest.mark.parametrize("order", [1, -1])
def test_medians_on_both_sides_of_the_bound_in_both_orders(order):
    selection = select_corners(MEDIANS[::order])
    assert set(selection.kept) == {"tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"}
    keys = [key for key, _ in selection.rows]
    assert keys == ["full:liberty:ss_100C_1v40/present", "full:liberty:tt_100C_1v80/present"]
    reasons = dict(selection.rows)
    assert "kit median 10.0% (delay 4.0%, slew 5.0%) over 1080" in reasons["full:liberty:tt_100C_1v80/present"]
    assert ("libs.tech/ngspice, for attribution only: 4.5% (delay 4.1%, slew 3.2%) over 196 entries"
            in reasons["full:liberty:ss_100C_1v40/present"])


def test_delay_and_slew_swapped_give_the_same_verdict():
    first = select_corners([written("tt_100C_1v80", 10.5, delay=12.0, slew=9.0)])
    second = select_corners([written("tt_100C_1v80", 10.5, delay=9.0, slew=12.0)])
    assert not first.kept and not second.kept
    assert [key for key, _ in first.rows] == [key for key, _ in second.rows]


def test_operating_point_has_no_kit_median_and_is_kept():
    selection = select_corners([written("ss_085C_1v52", None)])
    assert list(selection.kept) == ["ss_085C_1v52"] and not selection.rows


def test_shipped_corner_without_a_median_is_left_out():
    selection = select_corners([written("tt_100C_1v80", None)])
    assert not selection.kept
    assert "no kit median" in selection.rows[0][1]


def test_corner_listed_twice_fails():
    with pytest.raises(FullRunError, match="twice"):
        select_corners([written("tt_025C_1v80", 1.0), written("tt_025C_1v80", 1.0)])


# ---------------------------------------------------------------------------
# Failed points
# ---------------------------------------------------------------------------

def test_corner_whose_liberty_cannot_be_written_is_named_and_never_replaced():
    failed = CornerRun("ss_100C_1v40", None, error="sky130_fd_sc_hd__mux2i_1: 3 failed points")
    every_cell = CornerRun("ss_n40C_1v28", ROOT / "x.lib", written=[], failed={"inv": "slew 8.86: ngspice"})
    selection = select_corners([written("tt_025C_1v80", 5.0), failed, every_cell])
    assert list(selection.kept) == ["tt_025C_1v80"]
    reasons = dict(selection.rows)
    assert "mux2i_1: 3 failed points" in reasons["full:liberty:ss_100C_1v40/present"]
    assert "every cell has failed points" in reasons["full:liberty:ss_n40C_1v28/present"]

    text = signoff_include(["sky130_fd_sc_hd__inv_1"], selection, ROOT, "test")
    assert 'name = "tt_025C_1v80"' in text and 'lib  = ["build/full/tt_025C_1v80/liberty/tt_025C_1v80.lib"]' in text
    assert 'name = "ss_100C_1v40"' not in text and 'name = "ss_n40C_1v28"' not in text
    assert "libs.ref" not in text and "sky130_fd_sc_hd__tt" not in text
    assert text.count("lib  =") == 1


def test_cell_with_failed_points_is_listed_at_a_kept_corner():
    run = written("tt_100C_1v80", 5.0, failed={"sky130_fd_sc_hd__mux2i_1": "A1_Y slew 8.8604: ngspice"},
                  counts={"sky130_fd_sc_hd__mux2i_1": 3})
    selection = select_corners([run])
    assert list(selection.kept) == ["tt_100C_1v80"]
    assert selection.rows == [("full:liberty:sky130_fd_sc_hd__mux2i_1/tt_100C_1v80/present",
                               "3 failed points at tt_100C_1v80, first: A1_Y slew 8.8604: ngspice")]


def test_no_cell_to_sign_off_fails():
    with pytest.raises(FullRunError):
        signoff_include([], select_corners([]), ROOT, "test")


# ---------------------------------------------------------------------------
# Medians by hand
# ---------------------------------------------------------------------------

def test_median_percent_by_hand():
    # |-20%|, 5%, 10%: the median is 10%
    assert median_percent([-0.2, 0.05, 0.1]) == pytest.approx(10.0)
    assert median_percent([-0.2, 0.05, 0.1, 0.3]) == pytest.approx(15.0)
    with pytest.raises(FullRunError, match="no entry"):
        median_percent([])
    with pytest.raises(FullRunError, match="not finite"):
        median_percent([0.1, float("nan")])


def scaled_outcome(plan, delay_factor: float, slew_factor: float) -> ArcOutcome:
    """Refined tables on a grid off the kit's, each entry the kit's read there times a factor."""
    slews = np.sort(np.concatenate([plan.slews, (plan.slews[:-1] + plan.slews[1:]) / 2]))
    loads = np.array(plan.loads)
    tables = {}
    for kind, table in plan.expected.items():
        factor = delay_factor if kind.startswith("cell_") else slew_factor
        tables[kind] = np.array([[lookup(table, slew, load) * factor for load in loads] for slew in slews])
    return ArcOutcome(plan, Refined(slews, loads, tables, {}))


def test_written_medians_take_every_written_entry_of_written_arcs_only():
    kit = open_kit()
    corner = parse_corner("tt_100C_1v80")
    header, library, plans = plan_corner(kit, corner, ["inv_1", "nand2_1"])
    inv = next(plan for plan in plans if plan.cell.endswith("inv_1"))
    nand = next(plan for plan in plans if plan.cell.endswith("nand2_1"))
    # inv_1 written 8% slow in delay and 12% fast in slew; nand2_1 left out at 50%
    result = CornerResult(corner, header, library, [scaled_outcome(inv, 1.08, 0.88), scaled_outcome(nand, 1.5, 1.5)])
    run = LibraryRun("tt_100C_1v80", Path("x.lib"), result, written=[inv.cell], arcs=[(inv.cell, inv.name)])
    found = written_medians(run)
    assert found.delay == pytest.approx(8.0) and found.slew == pytest.approx(12.0)
    # Equal counts of 8% and 12%: the median of both is their mean
    assert found.both == pytest.approx(10.0)
    assert found.entries == 4 * (2 * len(inv.slews) - 1) * len(inv.loads)


def test_written_medians_match_signoff_on_a_mixed_list():
    # signoff's median of delays and slews together lies between the two group medians
    errors = {"delay": [0.19, 0.2, 0.18, 0.01], "slew": [0.05, 0.06, 0.07, 0.08]}
    from scaling_audit.full import medians
    found = medians(errors)
    assert found.delay == pytest.approx(18.5) and found.slew == pytest.approx(6.5)
    assert found.both == pytest.approx(7.5) and found.entries == 8


@pytest.mark.ngspice
def test_attribution_medians_from_the_kit_grid(monkeypatch):
    """Worst-state tables of a run 10% slow in delay and 20% fast in slew give medians of 10% and 20%."""
    kit = open_kit()
    corner = parse_corner("tt_100C_1v80")
    header, library, plans = plan_corner(kit, corner, ["inv_1"])
    unit = header.time_unit

    def fake(task):
        plan = task.plan
        shape = (1, 2, len(plan.slews), len(plan.loads))
        delay, transition = np.zeros(shape), np.zeros(shape)
        grid = np.meshgrid(plan.slews, plan.loads, indexing="ij")
        # inv_1: the input rise gives the output fall
        for edge, (cell, slew) in enumerate((("cell_fall", "fall_transition"), ("cell_rise", "rise_transition"))):
            delay[0, edge] = np.vectorize(lambda s, l: lookup(plan.expected[cell], s, l))(*grid) * 1.1 * unit
            transition[0, edge] = np.vectorize(lambda s, l: lookup(plan.expected[slew], s, l))(*grid) * 0.8 * unit
        return ArcResult(plan, delay, transition, np.ones(shape))

    monkeypatch.setattr(full, "characterise_arc", fake)
    result = CornerResult(corner, header, library, [])
    found = attribution_medians(kit, result, ["inv_1"], NETLISTS, Path("/nonexistent"), workers=1)
    assert found.delay == pytest.approx(10.0) and found.slew == pytest.approx(20.0)
    assert found.both == pytest.approx(15.0)
    assert found.entries == 4 * len(plans[0].slews) * len(plans[0].loads)


def test_generated_include_validates_with_full_toml(tmp_path):
    """signoff reads the committed full.toml, the locked limits and a generated include as one configuration."""
    import shutil
    import subprocess
    repository = Path(__file__).resolve().parent.parent
    (tmp_path / "signoff").mkdir()
    for name in ("full.toml", "full.limits.toml"):
        shutil.copy(repository / "signoff" / name, tmp_path / "signoff" / name)
    selection = select_corners([written("tt_100C_1v80", 5.0), CornerRun("ss_100C_1v40", None, error="x")])
    include = tmp_path / "build" / "full" / "signoff.toml"
    include.parent.mkdir(parents=True)
    include.write_text(signoff_include(["sky130_fd_sc_hd__inv_1"], selection, ROOT, "test"))
    done = subprocess.run(["signoff", "validate", "signoff/full.toml"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "valid" in done.stdout
