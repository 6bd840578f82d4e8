# ---------------------------------------------------------------------------
# unseen.py    written tables against fresh runs no fit used
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .arcs import build_arcs
from . import constraints
from .benches.bench import ArcPlan, arc_name, cell_netlist
from .characterise import ArcTask, characterise_arc, worst_tables
from .corners import index_source, parse_corner
from .kit import Kit
from .liberty.read import read_cells, read_header
from .planning import plan_corner
from .refine import BOUND_PERCENT, BOUND_PS
from .cache import ngspice_version
from .shipped_tables import arc_expected, corner_library, liberty_pin_capacitance, three_state_outputs
from .simulate import Progress, run_all
from .table import lookup

# Fractions of every slew and load interval where the gate runs. They differ from
# each other and from 0.5, so no gate point is a grid point or a refinement check.
SLEW_FRACTION = 0.3
LOAD_FRACTION = 0.7

HISTOGRAM_EDGES = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
WORST_COUNT = 5


class GateError(Exception):
    pass


@dataclass(frozen=True)
class GatePoint:
    cell:      str
    arc:       str
    kind:      str
    slew:      float     # library time units
    load:      float     # library capacitance units
    table:     float     # library time units
    fresh:     float
    time_unit: float     # seconds

    def __post_init__(self):
        for name in ("slew", "load", "table", "fresh", "time_unit"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise GateError(f"{self.cell} {self.arc} {self.kind}: {name} is {value!r}")

    @property
    def error(self) -> float:
        return abs(self.table - self.fresh)

    @property
    def limit(self) -> float:
        """The larger of 5% of the fresh run and 2 ps."""
        return max(BOUND_PERCENT / 100.0 * abs(self.fresh), BOUND_PS * 1e-12 / self.time_unit)

    @property
    def ratio(self) -> float:
        return self.error / self.limit

    @property
    def error_ps(self) -> float:
        return (self.table - self.fresh) * self.time_unit * 1e12

    @property
    def edge(self) -> str:
        return "rise" if "rise" in self.kind else "fall"


@dataclass
class GateResult:
    name:    str
    points:  list[GatePoint] = field(default_factory=list)
    holes:   list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return bool(self.points) and not self.holes and all(point.ratio <= 1.0 for point in self.points)


# ---------------------------------------------------------------------------
# Points and report
# ---------------------------------------------------------------------------

def gate_axis(axis, fraction: float) -> np.ndarray:
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or len(axis) < 2 or np.any(np.diff(axis) <= 0):
        raise GateError(f"index {axis} is not an increasing axis of two or more points")
    return axis[:-1] + fraction * np.diff(axis)


def worst_points(points: list[GatePoint], count: int = WORST_COUNT) -> list[GatePoint]:
    """Points with the largest error against their bound, worst first."""
    if not points:
        raise GateError("no gate points to rank")
    return sorted(points, key=lambda point: point.ratio, reverse=True)[:count]


def histogram_text(points: list[GatePoint]) -> list[str]:
    ratios = np.array([point.ratio for point in points])
    counts, _ = np.histogram(np.minimum(ratios, HISTOGRAM_EDGES[-1]), bins=HISTOGRAM_EDGES)
    beyond = int(np.sum(ratios > 1.0))
    counts[-1] -= beyond
    widest = max(max(counts), beyond, 1)
    lines = []
    for low, high, number in zip(HISTOGRAM_EDGES[:-1], HISTOGRAM_EDGES[1:], counts):
        lines.append(f"  {low:3.1f} to {high:3.1f}  {number:6d}  {'#' * round(40 * number / widest)}")
    lines.append(f"  over 1.0    {beyond:6d}  {'#' * round(40 * beyond / widest)}")
    return lines


def report_lines(result: GateResult) -> list[str]:
    lines = [f"unseen points of {result.name}: {len(result.points)} entries, "
             f"error as a share of the larger of {BOUND_PERCENT:g}% and {BOUND_PS:g} ps"]
    if result.points:
        lines += histogram_text(result.points)
        lines.append("worst points:")
        lines.append(f"  {'cell':28s} {'arc':22s} {'table':16s} {'slew':>9s} {'load':>9s} "
                     f"{'table':>10s} {'ngspice':>10s} {'error ps':>9s} {'share':>6s}")
        for point in worst_points(result.points):
            lines.append(f"  {point.cell:28s} {point.arc:22s} {point.kind:16s} {point.slew:9.5g} {point.load:9.5g} "
                         f"{point.table:10.5g} {point.fresh:10.5g} {point.error_ps:9.3f} {point.ratio:6.2f}")
    for hole in result.holes:
        lines.append(f"hole: {hole}")
    lines.append(f"unseen-point gate: {'pass' if result.passed else 'FAIL'}")
    return lines


# ---------------------------------------------------------------------------
# Fresh runs
# ---------------------------------------------------------------------------

def gate_plans(library: dict, path: Path, shipped: dict | None = None) -> list[tuple[ArcPlan, dict]]:
    """Gate points of every written arc, with the written tables they are compared with.

    A three-state output's written capacitance is part of every load index
    value, so its deck loads are the index less that capacitance. Disable arcs
    are compared on their delays alone. The fixture resistors of a three-state
    bench come from the shipped tables that characterisation used (shipped,
    cell name to cell), because the disable delay depends on them.
    """
    plans = []
    for cell in library.values():
        outputs = three_state_outputs(cell)
        for arc in build_arcs(cell):
            kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
            if arc.timing_type == "three_state_disable":
                kinds = kinds[:2]
            timing = next((t for t in cell.timings if t.related_pin == arc.related_pin
                           and t.output_pin == arc.output_pin and t.timing_sense == arc.timing_sense
                           and (t.timing_type or "combinational") == arc.timing_type), None)
            if timing is None:
                raise GateError(f"{path}: {cell.name} has no timing group for {arc_name(arc)}")
            written = {kind: timing.table(kind) for kind in kinds}
            offset = liberty_pin_capacitance(cell, arc.output_pin) if arc.output_pin in outputs else 0.0
            slews = gate_axis(written["cell_rise"].index_1, SLEW_FRACTION)
            loads = gate_axis(written["cell_rise"].index_2, LOAD_FRACTION)
            source = cell
            if arc.output_pin in outputs:
                if shipped is None or cell.name not in shipped:
                    raise GateError(f"{cell.name}: three-state arcs need the shipped tables of their fixture")
                source = shipped[cell.name]
            plans.append((ArcPlan(cell.name, arc, slews, loads, arc_expected(source, arc), offset), written))
    return plans


def written_library(kit: Kit, name: str, build: Path):
    """Path, corner, header and cells of build/liberty/NAME.lib."""
    path = build / "liberty" / f"{name}.lib"
    if not path.is_file():
        raise GateError(f"written library missing: {path}")
    header = read_header(path)
    return path, parse_corner(name), header, read_cells(path, [kit.cell_name(cell) for cell in written_cells(path)])


def run_gate(kit: Kit, name: str, build: Path, netlists: Path, workers: int | None = None) -> GateResult:
    """Run every written table of build/liberty/NAME.lib at its gate points, without the cache."""
    path, corner, header, library = written_library(kit, name, build)
    model = kit.model_library()
    version = ngspice_version()

    tasks, compared = [], []
    progress = Progress(f"unseen {name} decks")
    three_state = [cell.name for cell in library.values() if three_state_outputs(cell)]
    shipped = corner_library(kit, index_source(corner), three_state)[1] if three_state else {}
    for plan, written in gate_plans(library, path, shipped):
        netlist = cell_netlist(netlists, plan.cell)
        folder = build / "unseen" / name / f"{plan.cell}__{plan.name}"
        tasks.append(ArcTask(plan, corner, header, netlist, model, folder, None, version, progress=progress))
        compared.append(written)
    if not tasks:
        raise GateError(f"{path}: no arc to check")

    result = GateResult(name)
    for task, written_tables, fresh in zip(tasks, compared, run_all(tasks, characterise_arc, workers, f"unseen {name} arcs")):
        plan = task.plan
        if fresh.holes:
            result.holes += fresh.holes
            continue
        tables = worst_tables(fresh, header)
        for kind, written in written_tables.items():
            for i, slew in enumerate(plan.slews):
                for j, load in enumerate(plan.loads):
                    result.points.append(GatePoint(plan.cell, plan.name, kind, float(slew), float(load),
                                                   float(lookup(written, slew, load)),
                                                   float(tables.tables[kind][i, j]), header.time_unit))
    return result


def written_cells(path: Path) -> list[str]:
    cells = []
    for line in path.read_text().splitlines():
        words = line.strip().split('"')
        if line.strip().startswith("cell (") and len(words) >= 2:
            cells.append(words[1])
    if not cells:
        raise GateError(f"{path}: no cell group")
    return cells


# ---------------------------------------------------------------------------
# Setup and hold tables
# ---------------------------------------------------------------------------

def run_constraint_gate(kit: Kit, name: str, build: Path, netlists: Path, workers: int | None = None,
                        result: GateResult | None = None) -> GateResult:
    """Search every written setup and hold table of NAME afresh at its gate points, without the cache.

    The gate points lie at 0.3 of every clock slew interval and 0.7 of every
    data slew interval, and each search runs to the resolution of the written
    tables.
    """
    path, corner, header, library = written_library(kit, name, build)
    flops = [cell for cell in library.values() if cell.ff]
    result = result or GateResult(name)
    if not flops:
        raise GateError(f"{path}: no flip-flop to check")
    shipped_header, shipped, plans = plan_corner(kit, corner, [cell.name for cell in flops])
    model = kit.model_library()
    version = ngspice_version()
    for plan in constraints.plan_constraints(kit, corner, shipped, plans):
        written = {}
        for timing in library[plan.cell].timings:
            if timing.output_pin == plan.pin and timing.timing_type in constraints.GROUPS:
                for edge, table in constraints.TABLES.items():
                    if table in timing.tables:
                        written[constraints.kind_name(timing.timing_type, edge)] = timing.tables[table]
        missing = [kind for kind in constraints.KINDS if kind not in written]
        if missing:
            raise GateError(f"{path}: {plan.cell} pin {plan.pin} has no written {', '.join(missing)} table")
        clocks = gate_axis(written["setup_rise"].index_1, SLEW_FRACTION)
        datas = gate_axis(written["setup_rise"].index_2, LOAD_FRACTION)
        netlist = cell_netlist(netlists, plan.cell)
        runner = constraints.Runner(constraints.Bench(plan, corner, header), netlist, model,
                                    build / "unseen" / name / f"{plan.cell}__{plan.name}", None, version, workers)
        points = [(float(clock), float(data)) for clock in clocks for data in datas]
        try:
            found = constraints.search_points(runner, points)
        except constraints.ConstraintError as error:
            result.holes.append(str(error))
            continue
        for (clock, data), values in found.items():
            for kind in constraints.KINDS:
                result.points.append(GatePoint(plan.cell, plan.name, kind, clock, data,
                                               float(lookup(written[kind], clock, data)), float(values[kind]),
                                               header.time_unit))
        print(f"unseen {name} constraints of {plan.cell} {plan.pin}: {runner.cost.transients} transients, "
              f"{runner.cost.seconds:.0f} core-s", flush=True)
    return result
