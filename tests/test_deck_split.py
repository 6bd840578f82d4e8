# ---------------------------------------------------------------------------
# test_deck_split.py    arc decks cut at the transient limit
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

import scaling_audit.characterise as characterise
from scaling_audit.benches.bench import ArcPlan, ArcResult, CharacteriseError
from scaling_audit.benches.settings import DECK_TRANSIENTS
from scaling_audit.characterise import ArcTask, characterise_arc, deck_parts
from scaling_audit.planning import plan_corner
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.benches.run import run_with_rerun

# ---------------------------------------------------------------------------
# Parts of a sweep
# ---------------------------------------------------------------------------

def check_parts(wanted: np.ndarray, per_point: int, limit: int = DECK_TRANSIENTS) -> list[np.ndarray]:
    parts = deck_parts(wanted, per_point, limit)
    total = np.zeros(wanted.shape, dtype=int)
    for part in parts:
        assert np.count_nonzero(part) * per_point <= limit
        total += part
    assert np.array_equal(total, wanted.astype(int))
    sizes = [int(np.count_nonzero(part)) for part in parts]
    assert max(sizes) - min(sizes) <= 1
    return parts


def test_sweep_over_the_limit_is_split_into_decks_that_give_the_same_points():
    # 21 x 21 grid less its diagonal: 420 points of 3 states and 2 edges, 2,520 transients
    wanted = ~np.eye(21, dtype=bool)
    parts = check_parts(wanted, 6)
    assert len(parts) == math.ceil(420 / (1000 // 6)) == 3


def test_deck_just_over_the_limit_takes_a_second_deck():
    # 166 points of 6 transients fill 996; one more point needs a second deck
    assert len(check_parts(np.ones((1, 166), dtype=bool), 6)) == 1
    assert len(check_parts(np.ones((1, 167), dtype=bool), 6)) == 2


def test_near_equal_parts_never_pass_the_limit():
    # 333 points in two equal halves would hold 167 points, 1,002 transients
    parts = check_parts(np.ones((9, 37), dtype=bool), 6)
    assert len(parts) == 3


def test_point_larger_than_a_deck_or_no_point_fails():
    with pytest.raises(CharacteriseError, match="more than 1000"):
        deck_parts(np.ones((2, 2), dtype=bool), 1002)
    with pytest.raises(CharacteriseError, match="no point"):
        deck_parts(np.zeros((2, 2), dtype=bool), 2)


# ---------------------------------------------------------------------------
# Split arc against one deck
# ---------------------------------------------------------------------------

def fake_deck(decks: list):
    """Deck runner whose values come from the point's slew, load, state and edge."""

    def run(task, wanted, folder):
        plan = task.plan
        nstates = len(plan.arc.side_states)
        shape = (nstates, 2, len(plan.slews), len(plan.loads))
        values = np.full(shape, np.nan)
        for s in range(nstates):
            for e in range(2):
                grid = 1e-12 * (plan.slews[:, None] * 100 + plan.loads[None, :] * 1000 + 7 * s + 3 * e)
                values[s, e] = np.where(wanted, grid, np.nan)
        decks.append(int(np.count_nonzero(wanted)) * nstates * 2)
        return ArcResult(plan, values, values * 0.5, values * 2, simulated=int(np.count_nonzero(wanted)))

    return run


def test_split_arc_gives_the_values_of_one_deck(monkeypatch):
    kit = open_kit()
    _, _, plans = plan_corner(kit, parse_corner("tt_025C_1v80"), ["mux2i_1"])
    plan = next(p for p in plans if p.arc.related_pin == "A1")
    dense = ArcPlan(plan.cell, plan.arc, np.linspace(0.01, 1.5, 20), np.linspace(0.0005, 0.2, 20), plan.expected)
    wanted = np.ones((20, 20), dtype=bool)
    wanted[3, 5] = wanted[17, 0] = False
    task = ArcTask(dense, parse_corner("tt_025C_1v80"), None, Path("x"), Path("y"), Path("z"), None, "v", wanted)

    split_decks, whole_decks = [], []
    monkeypatch.setattr(characterise, "characterise_deck", fake_deck(split_decks))
    split = characterise_arc(task)
    monkeypatch.setattr(characterise, "characterise_deck", fake_deck(whole_decks))
    monkeypatch.setattr(characterise, "deck_parts", lambda w, n, limit=10 ** 6: deck_parts(w, n, limit))
    whole = characterise_arc(task)

    # 398 points of two states and two edges: 1,592 transients in two decks
    assert whole_decks == [1592]
    assert len(split_decks) == 2 and all(count <= 1000 for count in split_decks) and sum(split_decks) == 1592
    for name in ("delay", "transition", "charge"):
        assert np.array_equal(getattr(split, name), getattr(whole, name), equal_nan=True)
    assert np.all(np.isnan(split.delay[:, :, 3, 5])) and np.all(np.isfinite(split.delay[:, :, 3, 6]))
    assert split.simulated == whole.simulated == 398


# ---------------------------------------------------------------------------
# Interrupted run picked up from the cache
# ---------------------------------------------------------------------------

class Stopped(Exception):
    pass


@pytest.mark.ngspice
def test_interrupted_run_simulates_only_the_rest(tmp_path, monkeypatch, capsys):
    """inv_1 on 2 x 2 points, one point a deck: the pool stops after two decks, the second run runs two."""
    from scaling_audit.cache import Cache, ngspice_version
    from scaling_audit.simulate import Progress, run_all

    kit = open_kit()
    corner = parse_corner("tt_025C_1v80")
    header, _, plans = plan_corner(kit, corner, ["inv_1"])
    plan = ArcPlan(plans[0].cell, plans[0].arc, np.array([0.05, 0.2]), np.array([0.002, 0.01]),
                   plans[0].expected)
    netlist = (Path(__file__).resolve().parent.parent / "netlists" / "extracted" / f"{plan.cell}.spice").resolve()

    def task(folder, progress=None):
        return ArcTask(plan, corner, header, netlist, kit.model_library(), tmp_path / folder,
                       Cache(tmp_path / "cache"), ngspice_version(), progress=progress)

    original = run_with_rerun
    counted = {"decks": 0, "stop": None}

    def counting(bench, results):
        counted["decks"] += 1
        if counted["stop"] is not None and counted["decks"] > counted["stop"]:
            raise Stopped(f"pool stopped before deck {counted['decks']}")
        original(bench, results)

    monkeypatch.setattr(characterise, "run_with_rerun", counting)
    monkeypatch.setattr(characterise, "deck_parts", lambda w, n, limit=2: deck_parts(w, n, limit))

    # First run: stopped once two decks have run
    counted["stop"] = 2
    with pytest.raises(Stopped):
        run_all([task("first", Progress("first run"))], characterise_arc, workers=2)
    assert counted["decks"] > 2

    # Second run: the two stored decks come from the cache
    counted.update(decks=0, stop=None)
    capsys.readouterr()
    second = run_all([task("second", Progress("second run"))], characterise_arc, workers=2)[0]
    assert counted["decks"] == 2
    assert not second.holes and second.simulated == 2 and not second.from_cache
    assert "second run: 4 of 4 decks planned so far done, 2 from the cache" in capsys.readouterr().out

    # The same four points in one deck, without the cache
    monkeypatch.setattr(characterise, "deck_parts", lambda w, n, limit=1000: deck_parts(w, n, limit))
    counted.update(decks=0)
    whole = characterise_arc(ArcTask(plan, corner, header, netlist, kit.model_library(), tmp_path / "whole",
                                     None, ngspice_version()))
    assert counted["decks"] == 1 and not whole.holes
    assert np.all(np.isfinite(second.delay)) and np.all(np.isfinite(second.transition))
    assert np.max(np.abs(second.delay - whole.delay)) < 0.01e-12
    assert np.max(np.abs(second.transition - whole.transition)) < 0.01e-12
