# ---------------------------------------------------------------------------
# test_neighbour_grid.py    refinement seeded from a neighbouring corner
# ---------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from scaling_audit import full, neighbour
from scaling_audit.arcs import Arc, SideState
from scaling_audit.characterise import ArcPlan
from scaling_audit.refine import KINDS, RefineError, Refined, refine, refine_seeded

NS = 1e-9
SLEWS = np.array([0.01, 0.1, 0.4, 1.0])
LOADS = np.array([0.001, 0.01, 0.1])


def measuring(function):
    calls = []

    def measure(points):
        calls.append(list(points))
        return {point: {kind: function(*point) for kind in KINDS} for point in points}

    measure.calls = calls
    return measure


def bent(slew, load):
    # Bent in slew and in load, so refinement adds points on both axes
    return 0.02 + 0.3 * slew ** 1.5 + 0.5 * np.sqrt(load)


# ---------------------------------------------------------------------------
# Placing a neighbour's points
# ---------------------------------------------------------------------------

def test_added_point_keeps_its_fraction_of_the_interval():
    # 0.25 of the way along [0.1, 0.5] lands 0.25 of the way along [0.2, 0.6]
    found = neighbour.placed([0.0, 0.1, 0.5], [0.0, 0.1, 0.2, 0.5], [0.0, 0.2, 0.6])
    assert found == pytest.approx([0.3])


def test_points_on_the_kit_index_are_not_seeds():
    assert neighbour.placed([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [0.0, 1.5, 3.0]) == []


def test_points_of_the_first_and_last_interval():
    found = neighbour.placed([1.0, 2.0, 4.0], [1.0, 1.5, 2.0, 3.5, 4.0], [1.0, 3.0, 7.0])
    assert found == pytest.approx([2.0, 6.0])


def test_point_outside_the_neighbour_index_fails():
    with pytest.raises(neighbour.NeighbourError, match="outside"):
        neighbour.placed([0.0, 1.0], [0.0, 1.0, 1.2], [0.0, 2.0])


def test_index_of_another_length_fails():
    with pytest.raises(neighbour.NeighbourError, match="do not match"):
        neighbour.placed([0.0, 1.0, 2.0], [0.0, 0.5, 1.0, 2.0], [0.0, 2.0])


def test_index_out_of_order_fails():
    with pytest.raises(neighbour.NeighbourError, match="increasing"):
        neighbour.placed([0.0, 2.0, 1.0], [0.0, 0.5, 2.0, 1.0], [0.0, 1.0, 2.0])


def plan_of(cell="cell", sense="negative_unate", slews=SLEWS, loads=LOADS):
    arc = Arc(cell, "A", "Y", sense, "combinational", (SideState({}, "negative"),))
    return ArcPlan(cell, arc, np.asarray(slews), np.asarray(loads), {})


def outcome_of(plan, slews, loads, ok=True, holes=()):
    refined = Refined(np.asarray(slews), np.asarray(loads), {})
    if not ok:
        refined.misses = ["a miss"]
    return SimpleNamespace(plan=plan, refined=refined, holes=list(holes))


def test_seeds_match_the_arc_by_cell_name_and_type():
    then = plan_of()
    grids = neighbour.corner_grids("tt_025C_1v80", [outcome_of(then, [0.01, 0.05, 0.1, 0.4, 1.0],
                                                               [0.001, 0.01, 0.055, 0.1])])
    now = plan_of(loads=[0.002, 0.02, 0.2])
    slews, loads = neighbour.seeds(now, grids)
    assert slews == pytest.approx([0.05]) and loads == pytest.approx([0.11])
    assert neighbour.seeds(plan_of(cell="other"), grids) is None
    assert neighbour.seeds(plan_of(sense="positive_unate"), grids) is None


def test_clipped_index_of_an_operating_point_takes_no_seed():
    then = plan_of()
    grids = neighbour.corner_grids("ss_100C_1v60", [outcome_of(then, [0.01, 0.05, 0.1, 0.4, 1.0], LOADS)])
    assert neighbour.seeds(plan_of(slews=[0.01, 0.1, 0.4]), grids) is None


def test_arc_that_gave_up_or_failed_seeds_nothing():
    outcomes = [outcome_of(plan_of(cell="given_up"), SLEWS, LOADS, ok=False),
                outcome_of(plan_of(cell="failed"), SLEWS, LOADS, holes=["slew 0.1: ngspice"]),
                SimpleNamespace(plan=plan_of(cell="none"), refined=None, holes=["x"]),
                outcome_of(plan_of(cell="kept"), SLEWS, LOADS)]
    assert [key[0] for key in neighbour.corner_grids("tt_025C_1v80", outcomes)] == ["kept"]


# ---------------------------------------------------------------------------
# Seeded refinement
# ---------------------------------------------------------------------------

def test_seeded_grid_needs_fewer_rounds_and_ends_on_the_same_grid():
    cold = refine(SLEWS, LOADS, measuring(bent), NS)
    assert cold.ok and cold.rounds >= 2 and cold.added_slews and cold.added_loads
    seeded = refine(SLEWS, LOADS, measuring(bent), NS, seeds=(cold.added_slews, cold.added_loads))
    assert seeded.ok and seeded.rounds == 1 and seeded.seeded == len(cold.added_slews) + len(cold.added_loads)
    assert list(seeded.slews) == list(cold.slews) and list(seeded.loads) == list(cold.loads)
    assert seeded.added_slews == sorted(cold.added_slews) and seeded.added_loads == sorted(cold.added_loads)
    for kind in KINDS:
        assert np.array_equal(seeded.tables[kind], cold.tables[kind])
    assert seeded.checked < cold.checked


def test_seed_outside_the_axis_fails():
    with pytest.raises(RefineError, match="outside"):
        refine(SLEWS, LOADS, measuring(bent), NS, seeds=([1.5], []))


def test_more_seeds_than_the_limit_fail():
    with pytest.raises(RefineError, match="exceed"):
        refine(SLEWS, LOADS, measuring(bent), NS, max_added=2, seeds=([0.2, 0.3, 0.5], []))


def test_seeds_count_against_the_limit_and_a_seeded_give_up_runs_again_from_the_index():
    # A bump between 0.1 and 0.4 needs points there; three seeds elsewhere fill the limit
    def bump(slew, load):
        return 1.0 + (0.02 * 4.0 * (slew - 0.1) * (0.4 - slew) / 0.09 if 0.1 < slew < 0.4 else 0.0)

    seeds = ([0.5, 0.6, 0.7], [])
    alone = refine(SLEWS, LOADS, measuring(bump), NS, max_added=3, seeds=seeds)
    assert not alone.ok and alone.seeded == 3
    again = refine_seeded(SLEWS, LOADS, measuring(bump), NS, seeds, max_added=3)
    assert again.ok and again.restarted and again.seeded == 0
    assert again.rounds > 1 and all(0.1 < slew < 0.4 for slew in again.added_slews)


def test_no_seed_is_the_plain_refinement():
    plain = refine(SLEWS, LOADS, measuring(bent), NS)
    for seeds in (None, ([], [])):
        found = refine_seeded(SLEWS, LOADS, measuring(bent), NS, seeds)
        assert not found.restarted and found.seeded == 0
        assert list(found.slews) == list(plain.slews) and found.rounds == plain.rounds


# ---------------------------------------------------------------------------
# Full run order
# ---------------------------------------------------------------------------

def test_each_corner_is_seeded_by_the_first_unseeded_corner_of_its_process(monkeypatch, tmp_path):
    seen = []

    def run_corner(kit, older, name, cells, netlists, folder, workers, command, seed=None):
        seen.append((name, None if seed is None else seed.name))
        grids = {} if name == "ff_n40C_1v56" else {("cell", "arc", "combinational"): "grid"}
        return full.CornerRun(name, grids=grids, seeded_from=None if seed is None else seed.name)

    monkeypatch.setattr(full, "run_corner", run_corner)
    monkeypatch.setattr(full, "open_kit", lambda name: SimpleNamespace(cell_name=lambda cell: cell))
    monkeypatch.setattr(full, "older_kit", lambda kit: None)
    monkeypatch.setattr(full, "source_revision", lambda: "test")
    monkeypatch.setattr(full, "REPOSITORY", tmp_path)
    corners = ["tt_025C_1v80", "ff_n40C_1v56", "ss_n40C_1v28", "tt_100C_1v80", "ff_n40C_1v65", "ff_n40C_1v76",
               "ff_n40C_1v95", "ss_085C_1v52"]
    args = SimpleNamespace(corners=corners, cells=["inv_1"], build=str(tmp_path / "build"), kit="sky130hd",
                           netlists=str(tmp_path), jobs=1, no_signoff=True)
    full.run(args)
    # ff_n40C_1v56 wrote no grid, so ff_n40C_1v65 starts from its kit index and seeds the later ff corners
    assert seen == [("tt_025C_1v80", None), ("ff_n40C_1v56", None), ("ss_n40C_1v28", None),
                    ("tt_100C_1v80", "tt_025C_1v80"), ("ff_n40C_1v65", None), ("ff_n40C_1v76", "ff_n40C_1v65"),
                    ("ff_n40C_1v95", "ff_n40C_1v65"), ("ss_085C_1v52", "ss_n40C_1v28")]


# ---------------------------------------------------------------------------
# Same deck, same value
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_seeded_arc_keeps_the_values_of_the_kit_index_points(tmp_path):
    """inv_1 A to Y at tt_100C_1v80 on three kit points an axis, refined from the bare index and seeded.

    Every point that both grids hold must keep its value to the movement limit.
    """
    from dataclasses import replace

    from scaling_audit.cache import ngspice_version
    from scaling_audit.characterise import ArcTask, plan_corner, refine_arc
    from scaling_audit.corners import parse_corner
    from scaling_audit.kit import open_kit
    from scaling_audit.movement import Movement

    kit = open_kit()
    corner = parse_corner("tt_100C_1v80")
    header, _, plans = plan_corner(kit, corner, ["inv_1"])
    plan = replace(plans[0], slews=plans[0].slews[2:5], loads=plans[0].loads[2:5])
    netlist = (Path(__file__).resolve().parent.parent / "netlists" / "extracted" / f"{plan.cell}.spice").resolve()
    seeds = ([float(plan.slews[0] + plan.slews[1]) / 2.0], [float(plan.loads[1] * 0.6 + plan.loads[2] * 0.4)])

    found = {}
    for name, seed in (("cold", None), ("seeded", seeds)):
        task = ArcTask(plan, corner, header, netlist, kit.model_library(), tmp_path / name, None,
                       ngspice_version(), seeds=seed)
        outcome = refine_arc(task)
        assert not outcome.holes and outcome.refined.ok, outcome.holes
        found[name] = outcome.refined
    assert found["seeded"].seeded == 2 and found["cold"].seeded == 0

    shared = sorted(set(found["cold"].known) & set(found["seeded"].known))
    assert len(shared) >= 9
    for point in shared:
        for kind in KINDS:
            move = Movement("inv_1", "A_Y", kind, *point, found["cold"].known[point][kind],
                            found["seeded"].known[point][kind], header.time_unit)
            assert move.ratio <= 1.0, (point, kind, move.change_ps)


# ---------------------------------------------------------------------------
# Controlled runs from the kit index and seeded
# ---------------------------------------------------------------------------

RUNS = Path(__file__).resolve().parent / "cases" / "neighbour_grid"
SAMPLE = Path(__file__).resolve().parent.parent / "liberty" / "ss_085C_1v52.lib"
CELLS = [f"sky130_fd_sc_hd__{cell}" for cell in ("inv_1", "nand2_1", "mux2i_1")]


# Written side by side at commit 9abd513 by python3 -m scaling_audit.neighbour
# tt_025C_1v80 tt_100C_1v80 --cells inv_1 nand2_1 mux2i_1, with and without --kit-start
def test_seeded_corner_keeps_every_entry_that_both_grids_hold():
    from scaling_audit import movement

    found = movement.table_movements(RUNS / "tt_100C_1v80_kit.lib", RUNS / "tt_100C_1v80_seeded.lib", CELLS,
                                     shared=True)
    assert len(found) == 3676 and len({(item.cell, item.arc) for item in found}) == 7
    assert max(item.ratio for item in found) <= 1.0


def test_shared_comparison_catches_an_entry_just_past_the_limit(tmp_path):
    from scaling_audit import movement

    text = SAMPLE.read_text()
    assert text.count("0.04016541") == 1
    for new, beyond in (("0.04026651", True), ("0.04026441", False)):
        path = tmp_path / "after.lib"
        path.write_text(text.replace("0.04016541", new))
        found = movement.table_movements(SAMPLE, path, ["sky130_fd_sc_hd__inv_1"], shared=True)
        assert (max(item.ratio for item in found) > 1.0) == beyond


def test_tables_without_a_shared_index_value_fail():
    from scaling_audit import movement

    with pytest.raises(movement.MovementError, match="share no index value"):
        movement.shared_points([0.1, 0.2], [0.15, 0.3])
