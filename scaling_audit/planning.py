# ---------------------------------------------------------------------------
# planning.py    arcs and grids of a corner, and its characterisation
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cache as result_cache
from .arcs import build_arcs
from .benches import three_state
from .benches.bench import ArcPlan, CharacteriseError, cell_netlist
from .benches.capacitance import capacitance_bench
from .characterise import ArcOutcome, ArcTask, refine_arc
from .corners import Corner, bracketing, index_source, is_shipped, parse_corner
from .kit import Kit
from .liberty.read import Cell, Header
from .shipped_tables import arc_expected, clipped_index, corner_library, external_loads, three_state_outputs
from .simulate import Progress, run_all


def plan_corner(kit: Kit, corner: Corner, cells: list[str], offsets: dict[str, dict[str, float]] | None = None,
                library: tuple[Header, dict[str, Cell]] | None = None) -> tuple[Header, dict[str, Cell], list[ArcPlan]]:
    """Arcs of every cell at a corner, with the index grid each table is written on.

    A three-state output's index keeps the kit's external loads: each point is
    the kit's index value less the kit's pin capacitance plus the written one
    (offsets, cell to pin to capacitance in library units).
    """
    offsets = offsets or {}
    header, shipped = library or corner_library(kit, index_source(corner), cells)
    brackets = []
    if not is_shipped(corner.name):
        brackets = [corner_library(kit, name, cells)[1] for name in bracketing(corner)]

    plans = []
    for short in cells:
        cell = shipped[kit.cell_name(short)]
        for arc in build_arcs(cell):
            expected = arc_expected(cell, arc)
            slews = expected["cell_rise"].index_1
            loads = external_loads(cell, arc, expected["cell_rise"].index_2)
            if brackets:
                others = [(bracket[cell.name], arc_expected(bracket[cell.name], arc)["cell_rise"])
                          for bracket in brackets]
                slews = clipped_index(slews, [table.index_1 for _, table in others])
                loads = clipped_index(loads, [external_loads(other, arc, table.index_2) for other, table in others])
            offset = 0.0
            if arc.output_pin in three_state_outputs(cell):
                if arc.output_pin not in offsets.get(cell.name, {}):
                    raise CharacteriseError(f"{cell.name}: three-state pin {arc.output_pin} has no written capacitance")
                offset = offsets[cell.name][arc.output_pin]
            slews, loads = np.asarray(slews), np.asarray(loads) + offset
            middle = (float(slews[len(slews) // 2]), float(loads[0]))
            plans.append(ArcPlan(cell.name, arc, slews, loads, expected, offset, middle))
    return header, shipped, plans


# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------

@dataclass
class CornerResult:
    corner:   Corner
    header:   Header
    library:  dict[str, Cell]
    outcomes: list[ArcOutcome]
    # Pins with no delay arc: cell -> pin -> (rise, fall) in library units
    capacitances: dict[str, dict[str, tuple[float, float]]] = field(default_factory=dict)
    # Three-state outputs with the driver off: cell -> pin -> capacitance in library units
    outputs: dict[str, dict[str, float]] = field(default_factory=dict)

    @property
    def holes(self) -> list[str]:
        return [hole for outcome in self.outcomes for hole in outcome.holes]


def arc_tasks(kit: Kit, corner: Corner, plans: list[ArcPlan], header: Header, netlists: Path, build: Path,
              use_cache: bool = True) -> list[ArcTask]:
    model = kit.model_library()
    store = result_cache.Cache(build / "cache") if use_cache else None
    version = result_cache.ngspice_version()
    progress = Progress(f"{corner.name} arc decks")
    tasks = []
    for plan in plans:
        netlist = cell_netlist(netlists, plan.cell)
        folder = build / "runs" / corner.name / f"{plan.cell}__{plan.name}"
        tasks.append(ArcTask(plan, corner, header, netlist, model, folder, store, version, progress=progress))
    return tasks


def output_capacitances(kit: Kit, corner: Corner, header: Header, library: dict[str, Cell], netlists: Path,
                        build: Path, workers: int | None = None) -> dict[str, dict[str, float]]:
    """Capacitance of every three-state output with its driver off, cell to pin, in library units."""
    cells = [cell for cell in library.values() if three_state_outputs(cell)]

    def bench(cell):
        netlist = cell_netlist(netlists, cell.name)
        pin = three_state_outputs(cell)[0]
        folder = build / "runs" / corner.name / f"{cell.name}__{pin}_capacitance"
        return cell.name, pin, three_state.z_capacitance(kit, corner, header, cell, netlist, folder)

    found = {}
    for name, pin, capacitance in run_all(cells, bench, workers, f"{corner.name} three-state capacitance benches"):
        found[name] = {pin: capacitance}
    return found


def characterise_corner(kit: Kit, corner_name: str, cells: list[str], netlists: Path, build: Path,
                        workers: int | None = None) -> CornerResult:
    corner = parse_corner(corner_name)
    header, library = corner_library(kit, index_source(corner), cells)
    outputs = output_capacitances(kit, corner, header, library, netlists, build, workers)
    header, library, plans = plan_corner(kit, corner, cells, outputs, (header, library))
    tasks = arc_tasks(kit, corner, plans, header, netlists, build)
    outcomes = run_all(tasks, refine_arc, workers, f"{corner.name} arcs")
    result = CornerResult(corner, header, library, outcomes, outputs=outputs)

    # Inputs that relate to no delay arc get a bench of their own
    jobs = []
    for cell in library.values():
        related = {plan.arc.related_pin for plan in plans if plan.cell == cell.name}
        pins = sorted(name for name, pin in cell.pins.items() if pin.direction == "input" and name not in related)
        if pins:
            cell_plans = [plan for plan in plans if plan.cell == cell.name]
            slew = float(cell_plans[0].slews[len(cell_plans[0].slews) // 2])
            netlist = cell_netlist(netlists, cell.name)
            jobs.append((cell, pins, slew, netlist))

    def bench(job):
        cell, pins, slew, netlist = job
        return cell.name, capacitance_bench(kit, corner, header, cell, pins, slew, netlist,
                                            build / "runs" / corner.name / f"{cell.name}__capacitance")

    for name, found in run_all(jobs, bench, workers, f"{corner.name} capacitance benches"):
        result.capacitances[name] = found
    return result
