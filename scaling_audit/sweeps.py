# ---------------------------------------------------------------------------
# sweeps.py    direct runs of an arc over temperature and supply
# ---------------------------------------------------------------------------

import hashlib
import shutil
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .arcs import Arc
from .benches.bench import (ArcPlan, ArcResult, Bench, CharacteriseError, cell_netlist, edge_windows,
                            edges_per_point, expected_windows, own_steps, per_edge)
from .benches.run import run_with_rerun
from .benches.settings import DECK_TRANSIENTS
from .characterise import TABLE_EDGE, worst_tables
from .corners import Corner
from .kit import Kit
from .liberty.read import Cell, Header
from . import shipped_tables
from .shipped_tables import (arc_expected, process_temperatures, shipped_cell, step_corner, three_state_outputs,
                      window_corner)


@dataclass
class DirectResult:
    supplies: list[float]
    slews:    np.ndarray
    loads:    np.ndarray
    values:   dict[str, np.ndarray]   # kind -> [supply, slew, load], library time units
    states:   dict[str, np.ndarray]
    holes:    list[str] = field(default_factory=list)
    seconds:  float = 0.0


def sizing_cells(kit: Kit, process: str, temps, supply: float, cell: str) -> list[tuple[Header, Cell]]:
    """Shipped header and cell of every corner whose tables size the windows of a sweep.

    One shipped temperature sizes its own sweep. Any other sweep takes the
    largest window and the finest step over every shipped temperature of the
    process at the sweep's lowest supply, because a run between or beyond the
    shipped temperatures has no table of its own.
    """
    shipped = process_temperatures(process)
    chosen = [temps[0]] if len(temps) == 1 and temps[0] in shipped else shipped
    return [shipped_cell(kit, window_corner(process, temp, supply), cell) for temp in chosen]


def sweep_sizing(kit: Kit, process: str, temp: float, supply: float, cell: str, arc: Arc, slews,
                 loads) -> tuple[np.ndarray, np.ndarray]:
    """Window and step of each transient of one sweep, [state, input edge, slew, load].

    Windows come from window_corner and steps from step_corner. A temperature
    with no shipped corner takes the largest window and the finest step over
    every shipped temperature of the process.
    """
    shipped = process_temperatures(process)
    chosen = [temp] if temp in shipped else shipped
    windows, steps = None, None
    for corner_temp in chosen:
        sized = []
        for name in (window_corner(process, corner_temp, supply), step_corner(process, corner_temp, supply)):
            header, other = shipped_cell(kit, name, cell)
            try:
                sized.append(edge_windows(ArcPlan(other.name, arc, slews, loads, arc_expected(other, arc)), header))
            except CharacteriseError as error:
                raise CharacteriseError(f"{kit.liberty(name)}: {error}") from None
        more, finer = sized[0][0], sized[1][1]
        windows = more if windows is None else np.maximum(windows, more)
        steps = finer if steps is None else np.minimum(steps, finer)
    return windows, steps


def sweep_own_steps(kit: Kit, process: str, temp: float, supply: float, cell: str, arc: Arc, slews,
                    loads) -> np.ndarray:
    """Step of each transient's own output edge in one sweep, from step_corner as in sweep_sizing."""
    shipped = process_temperatures(process)
    steps = None
    for corner_temp in ([temp] if temp in shipped else shipped):
        name = step_corner(process, corner_temp, supply)
        header, other = shipped_cell(kit, name, cell)
        found = own_steps(ArcPlan(other.name, arc, slews, loads, arc_expected(other, arc)), header)
        steps = found if steps is None else np.minimum(steps, found)
    return steps


def deck_groups(temps, supplies, per_sweep: int, limit: int = DECK_TRANSIENTS) -> list[tuple[tuple, tuple]]:
    """Temperatures and supplies of each deck, so that no deck holds more than limit transients.

    A deck sweeps every supply of its group at every temperature of it, so
    whole temperatures are grouped while all supplies fit, and the supplies are
    split otherwise.
    """
    temps, supplies = tuple(temps), tuple(supplies)
    if not temps or not supplies:
        raise CharacteriseError("a sweep needs a temperature and a supply")
    if per_sweep > limit:
        raise CharacteriseError(f"one temperature and supply take {per_sweep} transients, more than {limit}")
    fit = max(1, limit // max(per_sweep, 1))
    if fit >= len(supplies):
        count = fit // len(supplies)
        return [(temps[n:n + count], supplies) for n in range(0, len(temps), count)]
    return [((temp,), supplies[n:n + fit]) for temp in temps for n in range(0, len(supplies), fit)]


@dataclass
class DeckResult:
    plan:       ArcPlan
    header:     Header
    temps:      tuple[float, ...]
    supplies:   tuple[float, ...]
    # [temperature, supply, state, input edge, slew, load], seconds
    delay:      np.ndarray
    transition: np.ndarray
    holes:      list[str] = field(default_factory=list)
    transients: int = 0
    seconds:    float = 0.0


def direct_deck(kit: Kit, process: str, temps, supplies, cell: str, arc: Arc, slews, loads, netlists: Path,
                build: Path, wanted: np.ndarray | None = None) -> DeckResult:
    """One deck of an arc over temperatures and supplies, with the wanted [state, slew, load] points."""
    temps = tuple(float(temp) for temp in temps)
    supplies = tuple(float(volts) for volts in supplies)
    if not temps or not supplies:
        raise CharacteriseError("no temperature or supply to run")
    sizing = sizing_cells(kit, process, temps, min(supplies), cell)
    header, shipped = sizing[0]
    nstates = len(arc.side_states)
    slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
    plans = [ArcPlan(other.name, arc, slews, loads, arc_expected(other, arc)) for _, other in sizing]

    # The kit's index of a three-state output counts the pin's own capacitance, so each
    # sweep's deck load is the index less the kit's value at that temperature and supply
    offsets = ()
    if arc.output_pin in three_state_outputs(shipped):
        offsets = tuple(shipped_tables.kit_pin_capacitance(kit, process, cell, arc.output_pin, temp, vdd, header.capacitance_unit)
                        for temp in temps for vdd in supplies)
    windows, steps = expected_windows(plans[0], header, nstates)
    for other_plan, (other_header, _) in zip(plans[1:], sizing[1:]):
        more, finer = expected_windows(other_plan, other_header, nstates)
        windows, steps = np.maximum(windows, more), np.minimum(steps, finer)
    plan = plans[0]

    shape = (nstates, len(slews), len(loads))
    wanted = np.ones(shape, dtype=bool) if wanted is None else np.asarray(wanted, dtype=bool)
    if wanted.shape != shape:
        raise CharacteriseError(f"wanted points have shape {wanted.shape}, not {shape}")

    label = "_".join(f"{temp:g}" for temp in temps)
    name = f"{process}_{min(supplies):.3f}V_to_{max(supplies):.3f}V_{len(supplies)}_at_{label}C"
    corner = Corner(name, process, temps[0], min(supplies))
    netlist = cell_netlist(netlists, shipped.name)
    marks = hashlib.sha256(wanted.tobytes() + repr((slews.tolist(), loads.tolist())).encode()).hexdigest()[:10]
    folder = build / "runs" / "direct" / f"{shipped.name}__{plan.name}" / f"{name}_{marks}"
    # Each sweep gets its own windows and steps. The shared ones keep the
    # lowest supply's windows, so a flip-flop is clocked as before, and take
    # the finest step of any sweep, which three-state benches and fine-step
    # zones still use
    sized = [sweep_sizing(kit, process, temp, vdd, cell, arc, slews, loads) for temp in temps for vdd in supplies]
    edge_window = np.stack([window for window, _ in sized])
    edge_step = np.stack([step for _, step in sized])
    steps = np.minimum(steps, np.min(edge_step, axis=(0, 2)))
    bench = Bench(plan, corner, header, netlist, kit.model_library(), folder, windows, steps, wanted, supplies, temps,
                  offsets)
    if per_edge(arc):
        own = np.stack([sweep_own_steps(kit, process, temp, vdd, cell, arc, slews, loads)
                        for temp in temps for vdd in supplies])
        bench = replace(bench, edge_windows=edge_window, edge_steps=edge_step, own_steps=own)
    if bench.transients > DECK_TRANSIENTS:
        raise CharacteriseError(f"{shipped.name} {plan.name}: one deck of {bench.transients} transients, "
                                f"more than {DECK_TRANSIENTS}")

    edges = (nstates, 2, len(slews), len(loads))
    results = [ArcResult(plan, np.full(edges, np.nan), np.full(edges, np.nan), np.full(edges, np.nan))
               for _ in range(bench.sweeps)]
    began = time.monotonic()
    run_with_rerun(bench, results)
    found = DeckResult(plan, header, temps, supplies,
                       np.stack([result.delay for result in results]).reshape((len(temps), len(supplies)) + edges),
                       np.stack([result.transition for result in results]).reshape((len(temps), len(supplies)) + edges),
                       transients=bench.transients, seconds=time.monotonic() - began)
    for result in results:
        found.holes += result.holes
    if not found.holes:
        shutil.rmtree(folder, ignore_errors=True)
    return found


def direct_runs(kit: Kit, process: str, temp: float, supplies: list[float], cell: str, arc: Arc,
                slews: np.ndarray, loads: np.ndarray, netlists: Path, build: Path) -> DirectResult:
    """Worst-state tables of one arc at every supply of a sweep, in decks of at most DECK_TRANSIENTS transients."""
    if not supplies:
        raise CharacteriseError("no supply to run")
    per_sweep = edges_per_point(arc) * len(arc.side_states) * len(slews) * len(loads)
    decks_run = [direct_deck(kit, process, group_temps, group_supplies, cell, arc, slews, loads, netlists, build)
                 for group_temps, group_supplies in deck_groups((temp,), supplies, per_sweep)]
    first = decks_run[0]
    plan, header = first.plan, first.header
    direct = DirectResult([volts for deck in decks_run for volts in deck.supplies], plan.slews, plan.loads, {}, {},
                          seconds=sum(deck.seconds for deck in decks_run))
    for deck in decks_run:
        direct.holes += deck.holes
    if direct.holes:
        return direct

    tables = []
    for deck in decks_run:
        for v in range(len(deck.supplies)):
            result = ArcResult(plan, deck.delay[0, v], deck.transition[0, v], np.full(deck.delay.shape[2:], np.nan))
            tables.append(worst_tables(result, header))
    for kind in TABLE_EDGE:
        direct.values[kind] = np.stack([table.tables[kind] for table in tables])
        direct.states[kind] = np.stack([table.states[kind] for table in tables])
    return direct
