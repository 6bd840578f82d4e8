# ---------------------------------------------------------------------------
# characterise.py    one arc on its grid, through the cache
# ---------------------------------------------------------------------------

import math
import shutil
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import cache as result_cache
from .arcs import THREE_STATE_TYPES, Arc, three_state_edge
from .benches.bench import (ArcPlan, ArcResult, Bench, CharacteriseError, edge_windows, edges_per_point,
                            expected_windows, output_edge, own_steps, per_edge)
from .benches.run import render_bench, run_with_rerun
from .benches.settings import DECK_TRANSIENTS, EDGES
from .corners import Corner
from .liberty.read import Header, Thresholds
from .refine import Refined, refine
from .simulate import Progress, run_all, slot

PACKAGE = Path(__file__).resolve().parent


def code_files(package: Path = PACKAGE) -> list[Path]:
    """Code between a deck and its stored points beside the cache's own: every bench module and deck template.

    Taken from the folders rather than listed, so that a new bench module or
    template joins every cache key without a second list to keep.
    """
    found = sorted((package / "benches").glob("*.py")) + sorted((package.parent / "decks").glob("*.sp"))
    found += [package / name for name in ("characterise.py", "decks.py")]
    if not any(path.parent.name == "benches" for path in found):
        raise CharacteriseError(f"no bench module under {package / 'benches'}")
    return found


def measurement_settings(header: Header, corner: Corner) -> dict:
    thresholds = header.thresholds
    return {
        "thresholds": {name: getattr(thresholds, name) for name in Thresholds.__dataclass_fields__},
        "time_unit": header.time_unit,
        "capacitance_unit": header.capacitance_unit,
        "corner": corner.name,
    }


# ---------------------------------------------------------------------------
# One arc at one corner
# ---------------------------------------------------------------------------

@dataclass
class ArcTask:
    plan:     ArcPlan
    corner:   Corner
    header:   Header
    netlist:  Path
    model:    Path
    folder:   Path
    store:    result_cache.Cache | None    # None runs without the cache
    version:  str
    wanted:   np.ndarray | None = None     # [slew, load]; None runs the whole grid
    progress: Progress | None = None
    states:   tuple[int, ...] | None = None  # side states run; None runs every state

    def run_states(self) -> tuple[int, ...]:
        count = len(self.plan.arc.side_states)
        if self.states is None:
            return tuple(range(count))
        states = tuple(sorted(set(self.states)))
        if not states or states[0] < 0 or states[-1] >= count:
            raise CharacteriseError(f"{self.plan.cell} {self.plan.name}: side states {self.states} "
                                    f"are not among its {count}")
        return states


def deck_parts(wanted: np.ndarray, per_point: int, limit: int = DECK_TRANSIENTS) -> list[np.ndarray]:
    """Wanted [slew, load] points cut in grid order into near-equal decks of at most limit transients."""
    wanted = np.asarray(wanted, dtype=bool)
    if per_point > limit:
        raise CharacteriseError(f"one point takes {per_point} transients, more than {limit}")
    points = np.argwhere(wanted)
    if not len(points):
        raise CharacteriseError("no point to run")
    fit = limit // per_point
    parts = []
    for chunk in np.array_split(points, math.ceil(len(points) / fit)):
        mask = np.zeros(wanted.shape, dtype=bool)
        mask[tuple(chunk.T)] = True
        parts.append(mask)
    return parts


def characterise_deck(task: ArcTask, wanted: np.ndarray, folder: Path) -> ArcResult:
    """One deck of an arc's points [slew, load], read from the cache where it holds the deck."""
    plan, corner, header = task.plan, task.corner, task.header
    nstates = len(plan.arc.side_states)
    shape = (nstates, 2, len(plan.slews), len(plan.loads))
    result = ArcResult(plan, np.full(shape, np.nan), np.full(shape, np.nan), np.full(shape, np.nan))

    windows, steps = expected_windows(plan, header, nstates)
    chosen = np.zeros(nstates, dtype=bool)
    chosen[list(task.run_states())] = True
    points = chosen[:, None, None] & np.asarray(wanted, dtype=bool)[None, :, :]
    bench = Bench(plan, corner, header, task.netlist, task.model, folder, windows, steps, points)
    if per_edge(plan.arc):
        windows, edge_steps = edge_windows(plan, header)
        bench = replace(bench, edge_windows=windows[None], edge_steps=edge_steps[None],
                        own_steps=own_steps(plan, header)[None])
    deck = render_bench(bench)
    key = None
    if task.store is not None:
        key = result_cache.deck_key(deck, task.version, measurement_settings(header, corner), code_files=code_files())
        stored = task.store.load(key)
        if stored is not None:
            result.delay, result.transition, result.charge = stored["delay"], stored["transition"], stored["charge"]
            result.from_cache = True
            if task.progress is not None:
                task.progress.finish(cached=True)
            return result

    with slot():
        began = time.monotonic()
        run_with_rerun(bench, [result])
        result.seconds = time.monotonic() - began
    result.simulated = int(np.count_nonzero(wanted))

    if not result.holes:
        if key is not None:
            task.store.store(key, {"delay": result.delay, "transition": result.transition, "charge": result.charge})
        shutil.rmtree(folder, ignore_errors=True)
    if task.progress is not None:
        task.progress.finish()
    return result


def characterise_arc(task: ArcTask) -> ArcResult:
    """Wanted points of an arc in decks of at most DECK_TRANSIENTS transients, run side by side."""
    plan = task.plan
    nstates = len(plan.arc.side_states)
    shape = (nstates, 2, len(plan.slews), len(plan.loads))
    result = ArcResult(plan, np.full(shape, np.nan), np.full(shape, np.nan), np.full(shape, np.nan))

    wanted = np.ones((len(plan.slews), len(plan.loads)), dtype=bool)
    if task.wanted is not None:
        wanted = np.asarray(task.wanted, dtype=bool)
    parts = deck_parts(wanted, len(task.run_states()) * edges_per_point(plan.arc))
    if task.progress is not None:
        task.progress.plan(len(parts))
    if len(parts) == 1:
        found = [characterise_deck(task, parts[0], task.folder)]
    else:
        # Inside a run_all these decks share its slots; called alone they run one at a time
        found = run_all(list(enumerate(parts)),
                        lambda part: characterise_deck(task, part[1], task.folder / f"deck_{part[0]}"), workers=1)

    for mask, part in zip(parts, found):
        for name in ("delay", "transition", "charge"):
            merged = getattr(result, name)
            merged[:, :, mask] = getattr(part, name)[:, :, mask]
        result.holes += part.holes
        result.runs += part.runs
        result.seconds += part.seconds
        result.simulated += part.simulated
    result.from_cache = all(part.from_cache for part in found)
    if not result.holes:
        shutil.rmtree(task.folder, ignore_errors=True)
    return result


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

@dataclass
class ArcTables:
    """Worst-over-state tables of one arc in library units, with the state of each entry."""
    plan:   ArcPlan
    tables: dict[str, np.ndarray]
    states: dict[str, np.ndarray]


TABLE_EDGE = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise", "fall_transition": "fall"}


def state_inputs(arc: Arc, edge: str) -> list[tuple[int, str]]:
    """Side states that give an output edge, each with the input edge that gives it."""
    edges = EDGES
    if arc.timing_type in THREE_STATE_TYPES:
        # An enable or disable arc holds only its own edge of the related pin
        edges = (three_state_edge(arc),)
    found = []
    for s, state in enumerate(arc.side_states):
        input_edge = next((e for e in edges if output_edge(state, e) == edge), None)
        if input_edge is not None:
            found.append((s, input_edge))
    return found


def prunable(arc: Arc) -> bool:
    """Whether some side state gives no output edge alone, so that it may be slowest nowhere."""
    alone = set()
    for edge in EDGES:
        givers = state_inputs(arc, edge)
        if len(givers) == 1:
            alone.add(givers[0][0])
    return any(state not in alone for state in range(len(arc.side_states)))


def worst_tables(result: ArcResult, header: Header, wanted: np.ndarray | None = None,
                 run: tuple[int, ...] | None = None) -> ArcTables:
    """Each entry the largest over the side states run (all by default), delay and slew apart, in library time units.

    Points outside wanted stay NaN; a hole inside it is an error.
    """
    plan = result.plan
    tables, chosen = {}, {}
    for kind, edge in TABLE_EDGE.items():
        source = result.delay if kind.startswith("cell_") else result.transition
        members, rows = [], []
        for s, input_edge in state_inputs(plan.arc, edge):
            if run is None or s in run:
                members.append(s)
                rows.append(source[s, EDGES.index(input_edge)])
        if not rows:
            raise CharacteriseError(f"{plan.cell} {plan.name}: no side state gives {kind}")
        stack = np.stack(rows)
        inside = np.ones(stack.shape[1:], dtype=bool) if wanted is None else np.asarray(wanted, dtype=bool)
        if not np.all(np.isfinite(stack[:, inside])):
            raise CharacteriseError(f"{plan.cell} {plan.name}: {kind} has holes")
        index = np.argmax(np.where(np.isfinite(stack), stack, -np.inf), axis=0)
        values = np.take_along_axis(stack, index[None], axis=0)[0] / header.time_unit
        tables[kind] = np.where(inside, values, np.nan)
        chosen[kind] = np.asarray(members)[index]
    return ArcTables(plan, tables, chosen)


def largest(values: np.ndarray) -> float:
    """Largest finite value, NaN where an arc measures no such edge (a three-state arc's other edge)."""
    finite = values[np.isfinite(values)]
    return float(np.max(finite)) if finite.size else math.nan


def point_values(result: ArcResult, header: Header, wanted: np.ndarray, run: tuple[int, ...] | None = None) -> dict:
    """Worst-state values of every wanted point over the states run, keyed by (slew, load) in library units."""
    tables = worst_tables(result, header, wanted, run)
    charge = result.charge
    points = {}
    for i, slew in enumerate(result.plan.slews):
        for j, load in enumerate(result.plan.loads):
            if not wanted[i, j]:
                continue
            values = {kind: float(tables.tables[kind][i, j]) for kind in TABLE_EDGE}
            values.update({f"{kind}_state": int(tables.states[kind][i, j]) for kind in TABLE_EDGE})
            values["charge_rise"] = largest(charge[:, 0, i, j])
            values["charge_fall"] = largest(charge[:, 1, i, j])
            points[(float(slew), float(load))] = values
    return points


def pin_capacitance(outcomes: list, pin: str, vdd: float, header: Header) -> tuple[float, float]:
    """Rise and fall capacitance of an input, charge over swing at the middle kit slew and least load.

    A three-state arc measures one edge of its related pin, so each edge is
    taken from the arcs that ran it.
    """
    rise, fall, related = [], [], False
    for outcome in outcomes:
        plan = outcome.plan
        if plan.arc.related_pin != pin:
            continue
        related = True
        point = plan.charge_point or (float(plan.slews[len(plan.slews) // 2]), float(plan.loads[0]))
        values = outcome.known.get(point)
        if values is None:
            raise CharacteriseError(f"{plan.cell} pin {pin}: no capacitance run at slew {point[0]:g}, load {point[1]:g}")
        rise += [values["charge_rise"]] if np.isfinite(values["charge_rise"]) else []
        fall += [values["charge_fall"]] if np.isfinite(values["charge_fall"]) else []
    if not related:
        raise CharacteriseError(f"pin {pin} is the related pin of no arc")
    if not (rise and fall):
        raise CharacteriseError(f"pin {pin}: no arc measured its {'rise' if not rise else 'fall'} charge")
    return max(rise) / vdd / header.capacitance_unit, max(fall) / vdd / header.capacitance_unit


# ---------------------------------------------------------------------------
# Refinement
# ---------------------------------------------------------------------------

@dataclass
class ArcOutcome:
    plan:       ArcPlan
    refined:    Refined | None = None
    holes:      list[str] = field(default_factory=list)
    runs:       int = 0
    cached:     int = 0
    seconds:    float = 0.0
    edge_runs:  int = 0
    states:     tuple[int, ...] | None = None    # side states of refinement and check points; None is every state

    @property
    def known(self) -> dict:
        return {} if self.refined is None else self.refined.known


class HolesError(Exception):
    pass


def slowest_states(values: dict) -> tuple[int, ...]:
    """Side states that give some point's largest delay or slew of either edge (point_values entries)."""
    found = set()
    for entry in values.values():
        for kind in TABLE_EDGE:
            if math.isfinite(entry[kind]):
                found.add(entry[f"{kind}_state"])
    if not found:
        raise CharacteriseError("no measured point names a slowest side state")
    return tuple(sorted(found))


def refine_arc(task: ArcTask) -> ArcOutcome:
    """Characterise one arc on its kit index over every side state, and refine every axis on the slowest.

    Refinement and check points run only on the side states that are slowest
    at some kit grid point, for delay or slew of either edge. A pruned state
    can still be the slowest inside an interval where its curve crosses the
    leader's and crosses back before the next grid point; the entries refined
    there are then low by that gap, and only the unseen-point gate, which runs
    every state, sees it.
    """
    outcome = ArcOutcome(task.plan)
    plan = task.plan
    rounds = 0

    def measure(points, states=None):
        nonlocal rounds
        rounds += 1
        slews = np.array(sorted({s for s, _ in points}))
        loads = np.array(sorted({l for _, l in points}))
        wanted = np.zeros((len(slews), len(loads)), dtype=bool)
        for slew, load in points:
            wanted[np.searchsorted(slews, slew), np.searchsorted(loads, load)] = True
        sub = replace(task, plan=replace(plan, slews=slews, loads=loads), wanted=wanted,
                      folder=task.folder / f"round_{rounds}", states=states)
        result = characterise_arc(sub)
        outcome.runs += result.runs
        outcome.cached += int(result.from_cache)
        outcome.seconds += result.seconds
        outcome.edge_runs += result.simulated * len(sub.run_states()) * edges_per_point(plan.arc)
        if result.holes:
            outcome.holes += result.holes
            raise HolesError(result.holes[0])
        return point_values(result, task.header, wanted, sub.run_states())

    try:
        kit_grid = {}
        if prunable(plan.arc):
            kit_grid = measure([(float(s), float(l)) for s in plan.slews for l in plan.loads])
            outcome.states = slowest_states(kit_grid)

        def refinement(points):
            found = {point: kit_grid[point] for point in points if point in kit_grid}
            rest = [point for point in points if point not in kit_grid]
            if rest:
                found.update(measure(rest, outcome.states))
            return found

        outcome.refined = refine(plan.slews, plan.loads, refinement, task.header.time_unit)
    except HolesError:
        outcome.refined = None
    return outcome
