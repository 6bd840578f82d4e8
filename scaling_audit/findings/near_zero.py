# ---------------------------------------------------------------------------
# near_zero.py    negative and near-zero delay entries against direct runs
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import shipped_tables, sweeps
from ..arcs import THREE_STATE_TYPES, ArcError, worst_over_states
from ..benches import three_state
from ..benches.bench import CharacteriseError, edges_per_point
from ..benches.settings import DECK_TRANSIENTS, EDGES
from ..cells import AUDITED
from ..corners import SHIPPED, CornerError
from ..decks import DeckError
from ..kit import OLDER_MODELS, KitError, older_kit, short
from ..liberty.read import Header, LibertyError, max_capacitance, max_transition
from ..measure import MeasureError
from ..rawfile import RawFileError
from ..simulate import SimulationError, run_all
from ..table import TableError
from . import report
from .scaffold import (COMMAND_ERRORS, MAPPING, MODEL_LOAD, TRANSIENT_COST, FindingError, banner, children_seconds,
                       command_text, kind_sources, run_command, write_reports)
from .shipped import ShippedArc, ShippedCorner, read_delays, shipped_file

LIMIT        = 2e-12       # near zero below this, and confirmed within it (s)
SWITCH_STEP  = 0.010       # shift of the input switching point (V)
WORST        = 5
FULL_ALLOWANCE = 10000.0   # core-s of the full sample

# The older library loads in about 27 s
OLDER_LOAD   = 27.0

DISABLE_REASON = "not comparable: the kit does not state its definition of the three-state disable delay"

UNSEARCHED_REASON = ("not searched: the kit does not state its definition of the three-state disable delay, so its "
                     "entries are not comparable")

BELOW_Z_REASON = ("at or below the kit's Z capacitance at the corner, so the deck would hold no external load; the "
                  "row's walk starts at the first load above it")

KIT_Z_RULE = ("An entry of a three-state output runs with the deck load equal to its index load less the kit's own "
              "Z capacitance at the entry's corner, the load that the written library's decks place.")

# Histogram bins of shipped minus direct (ps)
DIFFERENCE_EDGES  = (-20.0, -10.0, -5.0, -2.0, 0.0, 2.0, 5.0, 10.0, 20.0)
DIFFERENCE_LABELS = report.bin_labels(DIFFERENCE_EDGES, "ps")


def default_cells() -> list[str]:
    return list(AUDITED) + list(MAPPING)


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

def near_zero(delay: float) -> bool:
    return delay < LIMIT


def classify(shipped: float, direct: float) -> str:
    """confirmed where the direct run lies within 2 ps of the shipped entry, else refuted."""
    if not (np.isfinite(shipped) and np.isfinite(direct)):
        raise FindingError(f"cannot judge a shipped {shipped!r} s against a direct {direct!r} s")
    return "confirmed" if abs(shipped - direct) <= LIMIT else "refuted"


def missed(shipped: float, direct: float) -> bool:
    """True where the direct run lies below 2 ps and the shipped entry does not."""
    if not (np.isfinite(shipped) and np.isfinite(direct)):
        raise FindingError(f"cannot judge a shipped {shipped!r} s against a direct {direct!r} s")
    return near_zero(direct) and not near_zero(shipped)


def sign(value: float) -> str:
    return "-" if value < 0 else "+"


def ramp_seconds(header: Header, slew: float, input_edge: str) -> float:
    """0 to 100% length of the straight input ramp of a table slew."""
    thresholds = header.thresholds
    lower = getattr(thresholds, f"slew_lower_{input_edge}")
    upper = getattr(thresholds, f"slew_upper_{input_edge}")
    return slew * header.time_unit * thresholds.derate / (upper - lower)


def sensitivity(header: Header, slew: float, input_edge: str, vdd: float) -> float:
    """Delay change in seconds when the input's switching point moves by 10 mV.

    On the deck's straight ramp the input crosses a level 10 mV higher or lower
    exactly ramp x 10 mV / VDD later or earlier, whatever the cell.
    """
    if not vdd > 0:
        raise FindingError(f"supply {vdd!r} V is not positive")
    return ramp_seconds(header, slew, input_edge) * SWITCH_STEP / vdd


# ---------------------------------------------------------------------------
# Legal range
# ---------------------------------------------------------------------------

def legal_limits(corner: ShippedCorner, shipped: ShippedArc) -> tuple[float, float]:
    """Largest slew and load of an arc's legal range at a corner, in library units."""
    arc = shipped.arc
    try:
        cell = corner.cells[shipped.cell]
        return (max_transition(corner.header, cell, arc.related_pin),
                max_capacitance(corner.header, cell, arc.output_pin))
    except (KeyError, LibertyError) as error:
        raise FindingError(f"shipped corner {corner.name}: {short(shipped.cell)} {shipped.name}: the legal range "
                           f"can't be read: {error}") from None


def outside_range(slew: float, load: float, limits: tuple[float, float]) -> str:
    """The limits a point lies past, empty where it is inside; a point exactly at a limit is inside."""
    slew_limit, load_limit = limits
    past = []
    if slew > slew_limit:
        past.append("slew")
    if load > load_limit:
        past.append("load")
    return ", ".join(past)


def range_mark(entry) -> str:
    return f"outside ({entry.outside})" if entry.outside else "inside"


# ---------------------------------------------------------------------------
# Entries
# ---------------------------------------------------------------------------

@dataclass
class Entry:
    """One table entry; slew and load in library units, delays in seconds."""
    corner:  str
    cell:    str
    arc:     str
    kind:    str
    slew:    float
    load:    float
    shipped: float
    timing_type: str = "combinational"
    status:  str = "not run in this sample"
    direct:  float = float("nan")
    state:   str = ""
    input_edge: str = ""
    older:   float = float("nan")
    sensitivity: float = float("nan")
    outside: str = ""                  # limits the entry lies past, empty inside the legal range

    @property
    def key(self) -> tuple:
        return (self.corner, self.cell, self.arc, self.kind, self.slew, self.load)

    @property
    def difference(self) -> float:
        return self.shipped - self.direct


def listed_entries(corner: ShippedCorner) -> list[Entry]:
    """Every delay entry of a corner below 2 ps, negative ones included, marked against the legal range."""
    unit = corner.header.time_unit
    found = []
    for (cell, label), shipped in sorted(corner.arcs.items()):
        limits = legal_limits(corner, shipped)
        for kind, table in sorted(shipped.tables.items()):
            for i, j in zip(*np.nonzero(table.values * unit < LIMIT)):
                entry = Entry(corner.name, cell, label, kind, float(table.index_1[i]), float(table.index_2[j]),
                              float(table.values[i, j]) * unit, shipped.arc.timing_type)
                entry.outside = outside_range(entry.slew, entry.load, limits)
                if shipped.arc.timing_type == "three_state_disable":
                    entry.status = DISABLE_REASON
                found.append(entry)
    return found


def worst_entries(entries, count: int = WORST) -> list[Entry]:
    """Entries of largest shipped minus direct in magnitude; ties go to the smaller key."""
    return sorted(entries, key=lambda entry: (-abs(entry.difference), entry.key))[:count]


def pads(result) -> list[tuple[str, str, Entry | None, int]]:
    """Refuted entry of largest |direct - shipped| inside the legal range of each arc, None where there is none.

    Each row also counts the arc's refuted entries outside the range. Disable
    arcs are left out as not comparable.
    """
    found = []
    arcs = sorted({(entry.cell, entry.arc) for entry in result.entries if entry.status != DISABLE_REASON})
    for cell, arc in arcs:
        refuted = [entry for entry in result.entries if (entry.cell, entry.arc) == (cell, arc)
                   and entry.status == "refuted"]
        inside = worst_entries([entry for entry in refuted if not entry.outside], 1)
        found.append((cell, arc, inside[0] if inside else None, sum(bool(entry.outside) for entry in refuted)))
    return found


def slowest(values: dict[int, float]) -> tuple[float, int]:
    """Largest delay over side states and the state that gives it, as the written tables take it."""
    try:
        return worst_over_states(values)
    except ArcError as error:
        raise FindingError(str(error)) from None


# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Sample:
    name:   str
    runs:   tuple[tuple[str, str], ...] | None    # (corner, cell) whose listed entries run; None runs all
    search: tuple[tuple[str, str], ...] | None    # (corner, cell) searched for missed entries; None searches all


# The listed sample runs every listed entry and searches the cheap combinational
# cells at the ff and tt corners, where the negative entries lie, because the
# full sample's search is about twice its allowance
CHEAP_CELLS = ("inv_1", "nand2_1", "mux2i_1", "clkbuf_8")
LISTED_SEARCH = tuple((corner, cell) for corner in SHIPPED if not corner.startswith("ss_") for cell in CHEAP_CELLS)

# a2111oi_2's D1 grid at tt would take about 60 core-s more, so CI runs its two entries alone
SAMPLES = {
    "ci":     Sample("ci", (("ff_n40C_1v95", "inv_1"), ("ff_n40C_1v95", "nand2_1"), ("tt_025C_1v80", "a2111oi_2")),
                     (("ff_n40C_1v95", "inv_1"), ("ff_n40C_1v95", "nand2_1"))),
    "listed": Sample("listed", None, LISTED_SEARCH),
    "full":   Sample("full", None, None),
}


def runs_here(sample: Sample, corner: str, cell: str) -> bool:
    return sample.runs is None or (corner, short(cell)) in sample.runs


def searched_here(sample: Sample, corner: str, cell: str) -> bool:
    return sample.search is None or (corner, short(cell)) in sample.search


# ---------------------------------------------------------------------------
# Direct runs
# ---------------------------------------------------------------------------

@dataclass
class Group:
    """Points of one arc over corners of one process and temperature, run in one deck with one model library.

    The deck sweeps the corners' supplies, so the model library is loaded once
    for all of them.
    """
    corners: list[ShippedCorner]       # one process and temperature, rising supply
    arcs:    list[ShippedArc]          # the arc at each corner
    models:  str                       # combined or OLDER_MODELS
    slews:   np.ndarray
    loads:   np.ndarray
    mask:    np.ndarray                # [slew, load]
    delay:   np.ndarray | None = None  # [corner, state, input edge, slew, load], s
    holes:   list[str] = field(default_factory=list)

    @property
    def shipped(self) -> ShippedArc:
        return self.arcs[0]

    @property
    def process(self) -> str:
        return self.corners[0].corner.process

    @property
    def temp(self) -> float:
        return self.corners[0].corner.temp

    @property
    def supplies(self) -> tuple[float, ...]:
        return tuple(corner.vdd for corner in self.corners)

    @property
    def nstates(self) -> int:
        return len(self.shipped.arc.side_states)

    @property
    def per_point(self) -> int:
        return edges_per_point(self.shipped.arc) * self.nstates * len(self.corners)

    @property
    def transients(self) -> int:
        return self.per_point * int(np.count_nonzero(self.mask))

    @property
    def broken(self) -> bool:
        return bool(self.holes)

    @property
    def where(self) -> str:
        names = "+".join(corner.name for corner in self.corners)
        return f"{names} {short(self.shipped.cell)} {self.shipped.name} ({self.models})"


def shared_index(shipped: ShippedArc) -> tuple[np.ndarray, np.ndarray]:
    tables = list(shipped.tables.values())
    first = tables[0]
    for table in tables[1:]:
        if not (np.array_equal(table.index_1, first.index_1) and np.array_equal(table.index_2, first.index_2)):
            raise FindingError(f"{short(shipped.cell)} {shipped.name}: cell_rise and cell_fall have different "
                               "indices, so one run can't give both")
    return np.asarray(first.index_1, dtype=float), np.asarray(first.index_2, dtype=float)


def families(members: list[tuple[ShippedCorner, ShippedArc]]) -> list[list[tuple[ShippedCorner, ShippedArc]]]:
    """Corners of one arc with the same process, temperature and index, in rising supply."""
    found: dict[tuple, list] = {}
    for corner, shipped in members:
        slews, loads = shared_index(shipped)
        key = (corner.corner.process, corner.corner.temp, tuple(slews), tuple(loads))
        found.setdefault(key, []).append((corner, shipped))
    return [sorted(found[key], key=lambda member: member[0].vdd) for key in sorted(found)]


def split_rows(group: Group, limit: int = DECK_TRANSIENTS) -> list[Group]:
    """The group cut by slew rows so that no deck holds more than limit transients; empty rows are dropped."""
    per_point = group.per_point
    pieces, rows, held = [], [], 0
    for i in range(len(group.slews)):
        count = per_point * int(np.count_nonzero(group.mask[i]))
        if count == 0:
            continue
        if count > limit:
            raise FindingError(f"{group.where}: one slew row takes {count} transients, more than {limit}")
        if held + count > limit:
            pieces.append(rows)
            rows, held = [], 0
        rows.append(i)
        held += count
    if rows:
        pieces.append(rows)
    return [replace(group, slews=group.slews[rows], mask=group.mask[rows], delay=None, holes=[]) for rows in pieces]


def entry_group(corners: list[ShippedCorner], arcs: list[ShippedArc], models: str, entries: list[Entry]) -> Group:
    slews = np.array(sorted({entry.slew for entry in entries}))
    loads = np.array(sorted({entry.load for entry in entries}))
    mask = np.zeros((len(slews), len(loads)), dtype=bool)
    for entry in entries:
        mask[np.searchsorted(slews, entry.slew), np.searchsorted(loads, entry.load)] = True
    return Group(list(corners), list(arcs), models, slews, loads, mask)


def grid_group(corner: ShippedCorner, shipped: ShippedArc) -> Group:
    slews, loads = shared_index(shipped)
    return Group([corner], [shipped], "combined", slews, loads, np.ones((len(slews), len(loads)), dtype=bool))


def measured_edges(arc) -> list[int]:
    """Input edges a deck measures: both, or for a three-state enable arc the enabling edge alone."""
    if arc.timing_type in THREE_STATE_TYPES:
        return [EDGES.index(three_state.enabling_input(arc))]
    return list(range(len(EDGES)))


def take_outcome(group: Group, outcome) -> None:
    """Check one deck's result and keep its delays at the group's corners."""
    temps = tuple(float(temp) for temp in getattr(outcome, "temps", ()))
    supplies = tuple(float(volts) for volts in getattr(outcome, "supplies", ()))
    if temps != (group.temp,) or len(supplies) != len(group.supplies) or \
            any(abs(got - wanted) > 1e-9 for got, wanted in zip(supplies, group.supplies)):
        raise FindingError(f"{group.where}: direct runs gave {temps} C and {supplies} V, "
                           f"not {group.temp:g} C and {group.supplies} V")
    shape = (1, len(group.corners), group.nstates, 2, len(group.slews), len(group.loads))
    delay = np.asarray(getattr(outcome, "delay", None), dtype=float)
    if delay.shape != shape:
        raise FindingError(f"{group.where}: direct delays have shape {delay.shape}, not {shape}")
    group.holes += [f"{group.where}: {hole}" for hole in getattr(outcome, "holes", [])]
    inside = delay[0][:, :, measured_edges(group.shipped.arc)][..., group.mask]
    if not group.holes and not np.all(np.isfinite(inside)):
        raise FindingError(f"{group.where}: direct runs gave a non-finite delay but named no hole")
    group.delay = delay[0]


def sources_of(arc, kind: str) -> list[tuple[int, int]]:
    """(side state, input edge) pairs that give a kind and that a deck measures."""
    edges = measured_edges(arc)
    found = [(state, edge) for state, edge in kind_sources(arc)[kind] if edge in edges]
    if not found:
        raise FindingError(f"{arc.cell}: no measured side state gives {kind}")
    return found


def slowest_at(group, kind: str, i: int, j: int, member: int = 0) -> tuple[float, int, str]:
    """Slowest delay of a kind over the arc's side states at one point, its state and input edge."""
    sources = dict(sources_of(group.shipped.arc, kind))
    values = {state: float(group.delay[member, state, edge, i, j]) for state, edge in sources.items()}
    missing = [group.shipped.arc.side_states[state].label for state, value in values.items()
               if not np.isfinite(value)]
    if missing:
        raise FindingError(f"{group.where}: no direct {kind} at slew {group.slews[i]:g}, load {group.loads[j]:g} "
                           f"for side state {', '.join(missing)}")
    value, state = slowest(values)
    return value, state, EDGES[sources[state]]


# ---------------------------------------------------------------------------
# Search for missed entries
# ---------------------------------------------------------------------------

def next_load(row: np.ndarray) -> tuple[int | None, bool]:
    """Next load to run along one slew row, None where the walk ends, and whether the row dipped.

    row holds the delays [load, source] of every state and edge, NaN where not
    run. The walk goes on while some delay is below 2 ps. The first load where
    none is needs one more load, and the row ends where every delay rises to
    it. Where one does not, the row is walked to its last load.
    """
    row = np.asarray(row, dtype=float)
    count = len(row)
    known = [bool(np.all(np.isfinite(values))) for values in row]
    for k in range(count):
        if not known[k]:
            return k, False
        if np.any(row[k] < LIMIT):
            continue
        if k + 1 == count:
            return None, False
        if not known[k + 1]:
            return k + 1, False
        if np.all(row[k + 1] > row[k]):
            return None, False
        rest = [m for m in range(k + 2, count) if not known[m]]
        return (rest[0] if rest else None), True
    return None, False


def whole_grid(walk, cost: float) -> bool:
    """True where the grid past the first two loads costs less than two more model loads.

    Such an arc runs its whole grid in one deck, because each further round
    of the walk loads the model library again.
    """
    per_point = edges_per_point(walk.arcs[0].arc) * len(walk.arcs[0].arc.side_states) * len(walk.corners)
    rest = per_point * len(walk.slews) * max(0, len(walk.loads) - 2)
    return rest * cost <= 2 * MODEL_LOAD


def kit_z(kit, corner: ShippedCorner, cell: str, pin: str) -> float:
    """The kit's capacitance of a three-state output at a shipped corner, in the corner's capacitance unit."""
    where = f"{short(cell)} {pin} at {corner.name}"
    try:
        value = shipped_tables.kit_pin_capacitance(kit, corner.corner.process, short(cell), pin, corner.corner.temp,
                                                 corner.vdd, corner.header.capacitance_unit)
    except (CharacteriseError, KitError, LibertyError, TableError, CornerError) as error:
        raise FindingError(f"{where}: no kit Z capacitance, so the search can't place its deck loads: "
                           f"{error}") from None
    if not (np.isfinite(value) and value > 0):
        raise FindingError(f"{where}: kit Z capacitance {value!r} is not a positive capacitance, so the search "
                           "can't place its deck loads")
    return float(value)


def first_above(loads: np.ndarray, z: float) -> int:
    """Column of the first index load above a three-state output's own capacitance, len(loads) where none is."""
    above = np.flatnonzero(np.asarray(loads, dtype=float) > z)
    return int(above[0]) if len(above) else len(loads)


@dataclass
class Walk:
    """Search of one arc for missed entries over the corners of one deck family.

    Delay at a fixed slew and side state rises with load, so each slew row
    runs from its smallest load until next_load ends it, in rounds of decks.
    """
    corners: list[ShippedCorner]
    arcs:    list[ShippedArc]
    slews:   np.ndarray
    loads:   np.ndarray
    delay:   np.ndarray                # [corner, state, input edge, slew, load], s; NaN where not run
    mask:    np.ndarray                # [slew, load] run
    holes:   list[str] = field(default_factory=list)
    models:  str = "combined"
    whole:   bool = False              # the first round runs the whole grid
    first:   int = 0                   # index column of loads[0]; the columns before it are not run
    below:   list = field(default_factory=list)    # (corner, index load, kit Z) not run, library units

    @classmethod
    def of(cls, members: list[tuple[ShippedCorner, ShippedArc]], zs: list[float] | None = None) -> "Walk":
        """Walk of one family; zs gives the kit's Z of each member of a three-state output."""
        corners = [corner for corner, _ in members]
        arcs = [shipped for _, shipped in members]
        slews, index = shared_index(arcs[0])
        first, below = 0, []
        if zs is not None:
            if len(zs) != len(members):
                raise FindingError(f"{short(arcs[0].cell)} {arcs[0].name}: {len(zs)} Z capacitances for "
                                   f"{len(members)} corners")
            starts = {first_above(index, z) for z in zs}
            if len(starts) > 1:
                raise FindingError(f"{short(arcs[0].cell)} {arcs[0].name}: the corners of one deck start at "
                                   f"different loads, {sorted(starts)}")
            first = starts.pop()
            below = [(corner.name, float(load), float(z)) for corner, z in zip(corners, zs) for load in index[:first]]
        loads = index[first:]
        nstates = len(arcs[0].arc.side_states)
        walk = cls(corners, arcs, slews, loads, np.full((len(corners), nstates, 2, len(slews), len(loads)), np.nan),
                   np.zeros((len(slews), len(loads)), dtype=bool), first=first, below=below)
        walk.whole = whole_grid(walk, TRANSIENT_COST.get(short(walk.shipped.cell), max(TRANSIENT_COST.values())))
        return walk

    shipped = Group.shipped
    where = Group.where

    @property
    def broken(self) -> bool:
        # Only the points of whole decks are kept, so every kept point stands
        return False

    @property
    def failed(self) -> bool:
        return bool(self.holes)

    def row(self, member: int, i: int) -> np.ndarray:
        """Delays [load, source] of every kind's sources along one slew row."""
        pairs = sorted({pair for kind in self.shipped.tables for pair in sources_of(self.shipped.arc, kind)})
        return np.stack([self.delay[member, state, edge, i, :] for state, edge in pairs], axis=1)

    def wanted(self) -> np.ndarray:
        mask = np.zeros(self.mask.shape, dtype=bool)
        if self.failed or not len(self.loads):
            return mask
        if self.whole and not self.mask.any():
            return ~mask
        for member in range(len(self.corners)):
            for i in range(len(self.slews)):
                if not self.mask[i].any():
                    # Every row needs its second load, to go on or to confirm, so the first round takes both
                    mask[i, :2] = True
                    continue
                load, _ = next_load(self.row(member, i))
                if load is not None:
                    mask[i, load] = True
        return mask & ~self.mask

    def groups(self) -> list[Group]:
        wanted = self.wanted()
        if not wanted.any():
            return []
        return split_rows(Group(self.corners, self.arcs, self.models, self.slews, self.loads, wanted))

    def take(self, group: Group) -> None:
        if group.holes:
            self.holes += group.holes
            return
        for row, slew in enumerate(group.slews):
            i = int(np.flatnonzero(self.slews == slew)[0])
            columns = np.flatnonzero(group.mask[row])
            self.delay[:, :, :, i, columns] = group.delay[:, :, :, row, columns]
            self.mask[i, columns] = True

    def dipped(self) -> list[tuple[str, float]]:
        """(corner, slew) of the rows whose delay did not rise at the confirming load."""
        return [(corner.name, float(self.slews[i])) for member, corner in enumerate(self.corners)
                for i in range(len(self.slews)) if self.mask[i].any() and next_load(self.row(member, i))[1]]


# ---------------------------------------------------------------------------
# Whole finding
# ---------------------------------------------------------------------------

@dataclass
class FindingResult:
    sample:   str
    cells:    list[str]
    corners:  list[str]
    entries:  list[Entry] = field(default_factory=list)
    misses:   list[Entry] = field(default_factory=list)
    negative_direct: list[Entry] = field(default_factory=list)   # grid points the direct run puts below zero
    searched: set = field(default_factory=set)     # (corner, cell, arc) searched for missed entries
    walked:   list = field(default_factory=list)   # (corner, cell, arc, points run, grid points)
    dips:     list = field(default_factory=list)   # (corner, cell, arc, slew) walked to the last load
    below_z:  list = field(default_factory=list)   # (corner, cell, arc, index load, kit Z) not run
    three_state: set = field(default_factory=set)  # (cell, arc) of three-state outputs searched
    failed:   list = field(default_factory=list)   # (corner, cell, arc) whose search failed
    unsearched: list = field(default_factory=list)     # (corner, cell, arc, reason) not searched
    holes:    list[str] = field(default_factory=list)
    decks:    int = 0
    rounds:   int = 0
    transients: int = 0
    core_seconds: float = 0.0
    estimate: float = 0.0


@dataclass
class Plan:
    result:  FindingResult
    shipped: dict[str, ShippedCorner]
    walks:   list[Walk]
    groups:  list[Group]          # listed entries of arcs not searched, and every one with the older library
    pending: list[Entry]          # listed entries of searched arcs, run alone where the walk does not reach them


def estimate_seconds(tasks) -> tuple[int, int, float]:
    decks, transients, seconds = 0, 0, 0.0
    for task in tasks:
        cost = TRANSIENT_COST.get(short(task.shipped.cell), max(TRANSIENT_COST.values()))
        load = OLDER_LOAD if task.models == OLDER_MODELS else MODEL_LOAD
        decks += 1
        transients += task.transients
        seconds += load + task.transients * cost
    return decks, transients, seconds


def plan_estimate(plan: Plan) -> tuple[int, int, float]:
    """Estimate of the first round, with two loads a searched row, and of the listed entries past it."""
    return estimate_seconds(planned_tasks(plan))


def estimate_by_cell(plan: Plan) -> dict[str, float]:
    found: dict[str, list] = {}
    for task in planned_tasks(plan):
        found.setdefault(short(task.shipped.cell), []).append(task)
    return {cell: estimate_seconds(tasks)[2] for cell, tasks in sorted(found.items())}


def planned_tasks(plan: Plan) -> list[Group]:
    first = [group for walk in plan.walks for group in walk.groups()]
    reached = {(corner.name, walk.shipped.cell, walk.shipped.name, float(slew), float(load))
               for walk, group in ((walk, group) for walk in plan.walks for group in walk.groups())
               for corner in group.corners
               for i, slew in enumerate(group.slews) for load in group.loads[group.mask[i]]}
    beyond = [entry for entry in plan.pending
              if (entry.corner, entry.cell, entry.arc, entry.slew, entry.load) not in reached]
    late = []
    by_arc: dict[tuple, list[Entry]] = {}
    for entry in beyond:
        by_arc.setdefault((entry.corner, entry.cell, entry.arc), []).append(entry)
    for (name, cell, label), entries in by_arc.items():
        corner = plan.shipped[name]
        late += split_rows(entry_group([corner], [corner.arcs[(cell, label)]], "combined", entries))
    return first + plan.groups + late


def z_starts(kit, family: list[tuple[ShippedCorner, ShippedArc]]) -> list[tuple[list, list[float] | None]]:
    """A family cut by the first load above the kit's Z, with each member's Z; whole and None where not three-state.

    The kit's Z moves with supply, so corners of one index can start their
    walks at different loads and then run in separate decks.
    """
    if not family[0][1].three_state:
        return [(family, None)]
    pin = family[0][1].arc.output_pin
    parts: dict[int, tuple[list, list[float]]] = {}
    for corner, arc in family:
        z = kit_z(kit, corner, arc.cell, pin)
        part = parts.setdefault(first_above(shared_index(arc)[1], z), ([], []))
        part[0].append((corner, arc))
        part[1].append(z)
    return [parts[first] for first in sorted(parts)]


def plan_finding(kit, sample: str, cells=None, corners=None) -> Plan:
    """Listed entries of every corner read, the searches and the groups a sample runs."""
    if sample not in SAMPLES:
        raise FindingError(f"unknown sample '{sample}' (known: {', '.join(SAMPLES)})")
    chosen = SAMPLES[sample]
    cells = default_cells() if cells is None else list(cells)
    corners = list(SHIPPED) if corners is None else list(corners)
    if not cells or not corners:
        raise FindingError("no cells or corners to read")
    names = [kit.cell_name(cell) for cell in cells]
    result = FindingResult(sample, names, corners)

    # Shipped entries
    shipped: dict[str, ShippedCorner] = {}
    for name in corners:
        shipped[name] = read_delays(shipped_file(kit, name), name, names)
        result.entries += listed_entries(shipped[name])

    listed: dict[tuple[str, str, str], list[Entry]] = {}
    for entry in result.entries:
        if entry.status == "not run in this sample" and runs_here(chosen, entry.corner, entry.cell):
            listed.setdefault((entry.corner, entry.cell, entry.arc), []).append(entry)

    # Arcs by cell and arc over the corners
    members: dict[tuple[str, str], list[tuple[ShippedCorner, ShippedArc]]] = {}
    for name, corner in shipped.items():
        for key, arc in sorted(corner.arcs.items()):
            members.setdefault(key, []).append((corner, arc))

    walks, groups, pending = [], [], []
    for (cell, label), pairs in sorted(members.items()):
        disable = pairs[0][1].arc.timing_type == "three_state_disable"
        if disable:
            result.unsearched += [(corner.name, cell, label, UNSEARCHED_REASON) for corner, _ in pairs]
        searched = [(corner, arc) for corner, arc in pairs if not disable and searched_here(chosen, corner.name, cell)]
        for family in families(searched):
            for part, zs in z_starts(kit, family):
                walks.append(Walk.of(part, zs))
                if zs is not None:
                    result.three_state.add((cell, label))
            for corner, arc in family:
                pending += listed.get((corner.name, cell, label), [])
                result.searched.add((corner.name, cell, label))
        unsearched = [(corner, arc) for corner, arc in pairs
                      if (disable or not searched_here(chosen, corner.name, cell))
                      and (corner.name, cell, label) in listed]
        for family in families(unsearched):
            entries = [entry for corner, _ in family for entry in listed[(corner.name, cell, label)]]
            groups += split_rows(entry_group([corner for corner, _ in family], [arc for _, arc in family],
                                             "combined", entries))
        with_entries = [(corner, arc) for corner, arc in pairs if (corner.name, cell, label) in listed]
        for family in families(with_entries):
            entries = [entry for corner, _ in family for entry in listed[(corner.name, cell, label)]]
            groups += split_rows(entry_group([corner for corner, _ in family], [arc for _, arc in family],
                                             OLDER_MODELS, entries))

    plan = Plan(result, shipped, walks, groups, pending)
    result.estimate = plan_estimate(plan)[2]
    return plan


RUN_ERRORS = (CharacteriseError, DeckError, MeasureError, RawFileError, SimulationError)


@dataclass
class FailedDeck:
    """Outcome of a deck that raised, so that its points are holes with the reason."""
    temps:    tuple
    supplies: tuple
    delay:    np.ndarray
    holes:    list[str]
    transients: int = 0


def failed_deck(group: Group, reason: str) -> FailedDeck:
    shape = (1, len(group.corners), group.nstates, 2, len(group.slews), len(group.loads))
    return FailedDeck((group.temp,), group.supplies, np.full(shape, np.nan), [f"deck failed: {reason}"])


def run_finding(kit, sample: str, build: Path, netlists: Path, deck=None, older=None, cells=None,
                corners=None, workers: int | None = None, announce=print) -> FindingResult:
    if deck is None:
        deck = sweeps.direct_deck
    older = older_kit(kit) if older is None else older
    plan = plan_finding(kit, sample, cells, corners)
    result = plan.result
    decks, transients, seconds = plan_estimate(plan)
    announce(f"near-zero finding, sample {sample}: {len(result.entries)} entries listed in {len(result.corners)} "
             f"corners, about {decks} decks, {transients} transients and {seconds:.0f} core-s estimated before the "
             "run, with two loads a searched slew row")
    announce("near-zero finding, estimate per cell: " + ", ".join(
        f"{cell} {cost:.0f} core-s" for cell, cost in estimate_by_cell(plan).items()))
    if sample == "full" and seconds > FULL_ALLOWANCE:
        announce(f"near-zero finding: the estimate is above the full sample's {FULL_ALLOWANCE:.0f} core-s")

    def one(task):
        library = older if task.models == OLDER_MODELS else kit
        folder = Path(build) / ("older" if task.models == OLDER_MODELS else "")
        wanted = np.broadcast_to(task.mask, (task.nstates,) + task.mask.shape).copy()
        try:
            return deck(library, task.process, (task.temp,), task.supplies, short(task.shipped.cell),
                        task.shipped.arc, task.slews, task.loads, Path(netlists), folder, wanted)
        except RUN_ERRORS as error:
            return failed_deck(task, str(error))

    def take(group: Group, outcome) -> None:
        take_outcome(group, outcome)
        result.decks += 1
        result.transients += int(getattr(outcome, "transients", 0))
        result.holes += group.holes

    began = children_seconds()
    done: list[Group] = []
    owners = {}
    tasks = list(plan.groups)
    for walk in plan.walks:
        for group in walk.groups():
            owners[id(group)] = walk
            tasks.append(group)

    # Rounds until every walk has ended
    while tasks:
        result.rounds += 1
        outcomes = run_all(tasks, one, workers, f"near-zero decks, round {result.rounds}")
        for task, outcome in zip(tasks, outcomes):
            take(task, outcome)
            if id(task) in owners:
                owners[id(task)].take(task)
            else:
                done.append(task)
        tasks, owners = [], {}
        for walk in plan.walks:
            for group in walk.groups():
                owners[id(group)] = walk
                tasks.append(group)

    # Listed entries that no walk reached run as their own groups
    late = []
    by_arc: dict[tuple, list[Entry]] = {}
    for entry in plan.pending:
        if not any(point_of(walk, entry) for walk in plan.walks):
            by_arc.setdefault((entry.corner, entry.cell, entry.arc), []).append(entry)
    for (name, cell, label), entries in sorted(by_arc.items()):
        corner = plan.shipped[name]
        late += split_rows(entry_group([corner], [corner.arcs[(cell, label)]], "combined", entries))
    if late:
        result.rounds += 1
        for group, outcome in zip(late, run_all(late, one, workers, "near-zero decks, listed entries past the walk")):
            take(group, outcome)
            done.append(group)
    result.core_seconds = children_seconds() - began

    for walk in plan.walks:
        result.below_z += [(name, walk.shipped.cell, walk.shipped.name, load, z) for name, load, z in walk.below]
        if walk.failed:
            for corner in walk.corners:
                key = (corner.name, walk.shipped.cell, walk.shipped.name)
                result.searched.discard(key)
                result.failed.append(key)
            continue
        for member, corner in enumerate(walk.corners):
            result.walked.append((corner.name, walk.shipped.cell, walk.shipped.name, int(walk.mask.sum()),
                                  walk.mask.size))
        result.dips += [(name, walk.shipped.cell, walk.shipped.name, slew) for name, slew in walk.dipped()]
    judge_entries(result, plan.walks + done, plan.shipped)
    return result


def point_of(source, entry: Entry) -> tuple[int, int, int] | None:
    """Corner, slew and load index of an entry in a group or walk, where it was run."""
    members = [number for number, corner in enumerate(source.corners) if corner.name == entry.corner]
    i = np.flatnonzero(source.slews == entry.slew)
    j = np.flatnonzero(source.loads == entry.load)
    if members and len(i) and len(j) and source.mask[i[0], j[0]] and \
            (source.shipped.cell, source.shipped.name) == (entry.cell, entry.arc):
        return members[0], int(i[0]), int(j[0])
    return None


def judge_entries(result: FindingResult, sources: list, shipped: dict[str, ShippedCorner]) -> None:
    """Verdicts of the listed entries, and the missed ones of every finished search."""
    by_arc: dict[tuple[str, str, str, str], list] = {}
    for source in sources:
        for corner in source.corners:
            by_arc.setdefault((corner.name, source.shipped.cell, source.shipped.name, source.models), []).append(source)

    def found(entry: Entry, models: str):
        for source in by_arc.get((entry.corner, entry.cell, entry.arc, models), []):
            point = point_of(source, entry)
            if point is not None:
                return source, point
        return None, None

    for entry in result.entries:
        source, point = found(entry, "combined")
        if source is None:
            continue
        if source.broken:
            entry.status = "hole: the direct run failed, named under holes"
            continue
        member, i, j = point
        entry.direct, state, entry.input_edge = slowest_at(source, entry.kind, i, j, member)
        entry.state = source.shipped.arc.side_states[state].label
        entry.status = classify(entry.shipped, entry.direct)
        corner = shipped[entry.corner]
        entry.sensitivity = sensitivity(corner.header, entry.slew, entry.input_edge, corner.vdd)
        source, point = found(entry, OLDER_MODELS)
        if source is not None and not source.broken:
            member, i, j = point
            entry.older = slowest_at(source, entry.kind, i, j, member)[0]

    # Missed and negative points of the finished searches
    for walk in sources:
        if not isinstance(walk, Walk) or walk.failed:
            continue
        for member, corner in enumerate(walk.corners):
            unit = corner.header.time_unit
            arc = walk.arcs[member]
            limits = legal_limits(corner, arc)
            for kind, table in sorted(arc.tables.items()):
                for i, j in zip(*np.nonzero(walk.mask)):
                    value = float(table.values[i, j + walk.first]) * unit
                    direct, state, edge = slowest_at(walk, kind, i, j, member)
                    point = Entry(corner.name, arc.cell, arc.name, kind, float(walk.slews[i]), float(walk.loads[j]),
                                  value, arc.arc.timing_type, "missed", direct, arc.arc.side_states[state].label,
                                  edge)
                    if direct < 0:
                        result.negative_direct.append(point)
                    if missed(value, direct):
                        point.sensitivity = sensitivity(corner.header, point.slew, edge, corner.vdd)
                        point.outside = outside_range(point.slew, point.load, limits)
                        result.misses.append(point)

    result.misses.sort(key=lambda entry: entry.key)
    result.negative_direct.sort(key=lambda entry: entry.key)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

STATUSES = ("confirmed", "refuted")


def region(entries: list[Entry]) -> str:
    if not entries:
        return "none"
    slews = [entry.slew for entry in entries]
    loads = [entry.load for entry in entries]
    return (f"{len(entries)} at slew {min(slews):.4g} to {max(slews):.4g} ns, "
            f"load {min(loads) * 1e3:.4g} to {max(loads) * 1e3:.4g} fF")


def negative_regions(result: FindingResult) -> list[tuple[str, str, str, str]]:
    """Cell, corner and the region of its negative shipped entries and negative direct points."""
    found = []
    order = {name: number for number, name in enumerate(SHIPPED)}
    pairs = {(short(entry.cell), entry.corner) for entry in result.entries + result.negative_direct}
    for cell, corner in sorted(pairs, key=lambda pair: (pair[0], order.get(pair[1], len(order)))):
        shipped = [entry for entry in result.entries if (short(entry.cell), entry.corner) == (cell, corner)
                   and entry.shipped < 0 and entry.status != DISABLE_REASON]
        direct = [entry for entry in result.negative_direct if (short(entry.cell), entry.corner) == (cell, corner)]
        searched = any(name == corner and short(full) == cell for name, full, _ in result.searched)
        if shipped or searched:
            found.append((cell, corner, region(shipped), region(direct) if searched else "not searched"))
    return found


@dataclass
class Count:
    listed:    int = 0
    confirmed: int = 0
    refuted:   int = 0
    missed:    int = 0
    apart:     int = 0     # three-state disable, not comparable
    waiting:   int = 0     # outside the sample
    holes:     int = 0
    listed_outside: int = 0     # comparable listed entries outside the legal range
    missed_outside: int = 0


def counts(result: FindingResult) -> dict[tuple[str, str], Count]:
    found: dict[tuple[str, str], Count] = {}
    for entry in result.entries:
        count = found.setdefault((short(entry.cell), entry.corner), Count())
        if entry.status == DISABLE_REASON:
            count.apart += 1
            continue
        count.listed += 1
        count.listed_outside += bool(entry.outside)
        if entry.status in STATUSES:
            setattr(count, entry.status, getattr(count, entry.status) + 1)
        elif entry.status.startswith("hole"):
            count.holes += 1
        else:
            count.waiting += 1
    for entry in result.misses:
        count = found.setdefault((short(entry.cell), entry.corner), Count())
        count.missed += 1
        count.missed_outside += bool(entry.outside)
    order = {name: number for number, name in enumerate(SHIPPED)}
    return dict(sorted(found.items(), key=lambda item: (item[0][0], order.get(item[0][1], len(order)))))


def ps(value: float) -> str:
    return "-" if not np.isfinite(value) else f"{value * 1e12:+.2f}"


ENTRY_HEADING = (f"{'corner':<13} {'cell':<10} {'arc':<26} {'kind':<9} {'slew':>8} {'load fF':>8} "
                 f"{'shipped':>9} {'direct':>9} {'signs':>5} {'diff':>8} {'ngspice':>9} {'ps/10mV':>7}  "
                 f"{'range':<21} side state")


def entry_lines(entries: list[Entry], indent: str = "") -> list[str]:
    lines = [indent + ENTRY_HEADING]
    for entry in entries:
        signs = f"{sign(entry.shipped)}/{sign(entry.direct)}" if np.isfinite(entry.direct) else "-"
        difference = ps(entry.difference) if np.isfinite(entry.direct) else "-"
        lines.append(f"{indent}{entry.corner:<13} {short(entry.cell):<10} {entry.arc:<26} {entry.kind:<9} "
                     f"{entry.slew:8.4g} {entry.load * 1e3:8.4g} {ps(entry.shipped):>9} {ps(entry.direct):>9} "
                     f"{signs:>5} {difference:>8} {ps(entry.older):>9} "
                     f"{'-' if not np.isfinite(entry.sensitivity) else f'{entry.sensitivity * 1e12:.2f}':>7}  "
                     f"{range_mark(entry):<21} {entry.state or '-'}")
    return lines


def differences(result: FindingResult) -> tuple[dict[str, np.ndarray], dict[str, np.ndarray]]:
    """Histogram counts of shipped minus direct (ps) per cell, of the judged entries and the missed ones."""
    judged: dict[str, np.ndarray] = {}
    for entry in result.entries:
        if entry.status in STATUSES:
            label = short(entry.cell)
            judged[label] = judged.get(label, 0) + report.binned([entry.difference * 1e12], DIFFERENCE_EDGES)
    missing: dict[str, np.ndarray] = {}
    for entry in result.misses:
        label = short(entry.cell)
        missing[label] = missing.get(label, 0) + report.binned([entry.difference * 1e12], DIFFERENCE_EDGES)
    return judged, missing


def explanation() -> list[str]:
    return [
        f"listed: every cell_rise and cell_fall entry below {LIMIT * 1e12:g} ps, three-state enable entries "
        "included; three-state disable entries are counted apart as not comparable, because the kit does not "
        "state its definition of that delay",
        "three-state: the deck load of a three-state output's entry is its index load less the kit's own Z "
        "capacitance at the entry's corner, the load that the written library's decks place",
        f"direct: the slowest side state at the entry's own corner, slew and load, combined model library; "
        f"confirmed within {LIMIT * 1e12:g} ps of the shipped entry, refuted otherwise",
        f"missed: a grid point that the direct run puts below {LIMIT * 1e12:g} ps while the shipped entry is not; "
        f"each slew row is walked from its smallest load while some state is below {LIMIT * 1e12:g} ps, "
        "and ends one load past the first where none is, if every delay rises to it",
        f"ngspice: the same run with {OLDER_MODELS}, for attribution only",
        f"ps/10mV: delay change when the input's switching point moves by {SWITCH_STEP * 1e3:g} mV, "
        "ramp x 10 mV / VDD on the straight 0 to 100% input ramp",
        "diff: shipped - direct, in ps; signs: shipped/direct",
        "range: outside where the slew lies above the related input pin's max_transition (the library's "
        "default_max_transition where the pin has none) or the load above the output pin's max_capacitance, as "
        "the corner's shipped Liberty gives them; a point exactly at a limit is inside",
        "pad: per arc, the largest |direct - shipped| over its refuted entries inside the legal range",
    ]


def cost_line(result: FindingResult) -> str:
    text = (f"{result.decks} decks in {result.rounds} rounds, {result.transients} transients, "
            f"{result.core_seconds:.0f} core-s of ngspice CPU time, estimated {result.estimate:.0f} core-s "
            "before the run with two loads a searched slew row")
    if result.sample == "full":
        text += f"; the full sample's allowance is {FULL_ALLOWANCE:.0f} core-s"
    return text


def search_summary(result: FindingResult) -> list[tuple[str, str, int, int, int]]:
    """Cell, corner, arcs walked, points run and grid points of the finished searches."""
    found: dict[tuple[str, str], list[int]] = {}
    for corner, cell, _, run, total in result.walked:
        figures = found.setdefault((short(cell), corner), [0, 0, 0])
        figures[0] += 1
        figures[1] += run
        figures[2] += total
    order = {name: number for number, name in enumerate(SHIPPED)}
    return [(cell, corner, *figures) for (cell, corner), figures in
            sorted(found.items(), key=lambda item: (item[0][0], order.get(item[0][1], len(order))))]


def search_lines(result: FindingResult) -> list[str]:
    lines = ["", "search for missed entries, per cell and corner",
             f"  {'cell':<10} {'corner':<13} {'arcs':>4} {'run':>5} {'grid':>5} {'skipped':>7}"]
    for cell, corner, arcs, run, total in search_summary(result):
        lines.append(f"  {cell:<10} {corner:<13} {arcs:4d} {run:5d} {total:5d} {total - run:7d}")
    lines.append("  skipped: grid points past the load where every state's delay was at or above "
                 f"{LIMIT * 1e12:g} ps and rose at the next load")
    if result.dips:
        lines.append(f"  rows walked to their last load, because a delay did not rise at the confirming load "
                     f"({len(result.dips)}):")
        lines += [f"    {corner} {short(cell)} {arc} slew {slew:.4g}" for corner, cell, arc, slew in result.dips]
    else:
        lines.append("  rows walked to their last load, because a delay did not rise at the confirming load: none")
    if result.below_z:
        lines.append(f"  index loads not searched, {BELOW_Z_REASON} ({len(result.below_z)}):")
        lines += [f"    {corner} {short(cell)} {arc} load {load * 1e3:.4g} fF, kit Z {z * 1e3:.4g} fF"
                  for corner, cell, arc, load, z in result.below_z]
    for corner, cell, arc in result.failed:
        lines.append(f"  search failed, no missed entry given: {corner} {short(cell)} {arc} (holes named below)")
    for reason in sorted({reason for *_, reason in result.unsearched}):
        held = [(corner, short(cell), arc) for corner, cell, arc, why in result.unsearched if why == reason]
        arcs = sorted({f"{cell} {arc}" for _, cell, arc in held})
        lines.append(f"  {', '.join(arcs)} in {len({corner for corner, _, _ in held})} corners {reason}")
    return lines


def pad_text(entry: Entry | None) -> str:
    return "-" if entry is None else f"{abs(entry.difference) * 1e12:.2f}"


def pad_lines(result: FindingResult, indent: str = "") -> list[str]:
    lines = [indent + f"{'cell':<10} {'arc':<26} {'pad ps':>8}  {'out':>3}  worst refuted entry inside"]
    for cell, arc, worst, outside in pads(result):
        where = "-" if worst is None else (f"{worst.corner} {worst.kind} slew {worst.slew:.4g} load "
                                           f"{worst.load * 1e3:.4g} fF, shipped {ps(worst.shipped)} direct "
                                           f"{ps(worst.direct)}")
        lines.append(f"{indent}{short(cell):<10} {arc:<26} {pad_text(worst):>8}  {outside:3d}  {where}")
    lines.append(f"{indent}out: refuted entries of the arc outside the legal range, left out of the pad")
    return lines


def report_lines(result: FindingResult) -> list[str]:
    lines = [
        f"near-zero entries, sample {result.sample}: {len(result.cells)} cells in {len(result.corners)} shipped "
        f"corners, {len(result.entries)} entries below {LIMIT * 1e12:g} ps",
        "cost: " + cost_line(result),
        f"holes: {len(result.holes)}",
    ] + explanation()

    lines += ["", "counts per cell and corner",
              f"  {'cell':<10} {'corner':<13} {'listed':>6} {'confirmed':>9} {'refuted':>7} {'missed':>6} "
              f"{'no sample':>9} {'holes':>5} {'disable':>7} {'out listed':>10} {'out missed':>10}"]
    for (cell, corner), count in counts(result).items():
        lines.append(f"  {cell:<10} {corner:<13} {count.listed:6d} {count.confirmed:9d} {count.refuted:7d} "
                     f"{count.missed:6d} {count.waiting:9d} {count.holes:5d} {count.apart:7d} "
                     f"{count.listed_outside:10d} {count.missed_outside:10d}")
    lines.append("  no sample: outside this sample; disable: listed apart; out: listed or missed entries outside "
                 "the legal range")
    searched = sorted({(corner, short(cell)) for corner, cell, _ in result.searched})
    lines.append("  missed entries were searched at: " +
                 (", ".join(f"{cell} {corner}" for corner, cell in searched) or "no corner in this sample"))
    if result.sample != "full":
        lines.append("  every other listed entry was not run in this sample")
    lines += search_lines(result)

    lines += ["", "negative delays, per cell and corner"]
    for cell, corner, shipped, direct in negative_regions(result):
        lines.append(f"  {cell:<10} {corner:<13} shipped {shipped}; direct {direct}")

    judged, missing = differences(result)
    for title, series in (("shipped - direct of the judged entries", judged),
                          ("shipped - direct of the missed entries", missing)):
        total = sum(series.values()) if series else np.zeros(len(DIFFERENCE_LABELS), dtype=int)
        lines += ["", title] + report.histogram_lines(total, "  ", DIFFERENCE_LABELS, "shipped - direct")

    for status in ("confirmed", "refuted"):
        chosen = worst_entries([entry for entry in result.entries if entry.status == status])
        lines += ["", f"worst {len(chosen)} {status}"] + entry_lines(chosen, "  ")
    chosen = worst_entries(result.misses)
    lines += ["", f"worst {len(chosen)} missed"] + entry_lines(chosen, "  ")
    lines += ["", "pad per arc, refuted entries inside the legal range"] + pad_lines(result, "  ")

    judged_entries = [entry for entry in result.entries if entry.status in STATUSES]
    if judged_entries:
        lines += ["", "every judged entry"] + entry_lines(judged_entries, "  ")
    if result.misses:
        lines += ["", "every missed entry"] + entry_lines(result.misses, "  ")
    apart = [entry for entry in result.entries if entry.status == DISABLE_REASON]
    lines += ["", f"three-state disable entries ({len(apart)}), {DISABLE_REASON}"]
    lines += [f"  {entry.corner} {short(entry.cell)} {entry.arc} {entry.kind} slew {entry.slew:.4g} "
              f"load {entry.load * 1e3:.4g} fF {ps(entry.shipped)} ps {range_mark(entry)}" for entry in apart]
    waiting = [entry for entry in result.entries if entry.status == "not run in this sample"]
    if waiting:
        lines += ["", f"listed entries not run in this sample ({len(waiting)})"] + entry_lines(waiting, "  ")
    if result.holes:
        lines += ["", f"holes ({len(result.holes)}), no verdict given:"] + [f"  {hole}" for hole in result.holes]
    return lines


def markdown_entries(entries: list[Entry], verdict: bool = True) -> list[str]:
    heading = ("| corner | cell | arc | kind | slew (ns) | load (fF) | shipped | direct | shipped - direct | "
               + ("verdict | " if verdict else "") + f"{OLDER_MODELS} | ps per 10 mV | legal range | side state |")
    lines = [heading, "|---|---|---|---|---:|---:|---:|---:|---:|" + ("---|" if verdict else "")
             + "---:|---:|---|---|"]
    for entry in entries:
        figure = f"{entry.sensitivity * 1e12:.2f}" if np.isfinite(entry.sensitivity) else "-"
        lines.append(f"| {entry.corner} | {short(entry.cell)} | {entry.arc} | {entry.kind} | {entry.slew:.4g} | "
                     f"{entry.load * 1e3:.4g} | {ps(entry.shipped)} | {ps(entry.direct)} | {ps(entry.difference)} | "
                     + (f"{entry.status} | " if verdict else "")
                     + f"{ps(entry.older)} | {figure} | {range_mark(entry)} | {entry.state} |")
    return lines


def summary_markdown(result: FindingResult, command: str, revision: str) -> str:
    limit = f"{LIMIT * 1e12:g} ps"
    run = [entry for entry in result.entries if entry.status in STATUSES or entry.status.startswith("hole")]
    lines = banner("near_zero.md", "negative and near-zero entries against direct runs") + [
        "# Negative and near-zero entries",
        "",
        "## 1 Run",
        "",
        f"The figures below were made by `{command}` at commit {revision}. It read every cell_rise and cell_fall "
        f"entry, three-state enable and disable entries included, of "
        f"{', '.join(short(cell) for cell in result.cells)} in {len(result.corners)} shipped corners and listed "
        f"{len(result.entries)} entries below {limit}. It ran {len(run)} of them and searched "
        f"{len(result.walked)} arcs of one corner each for missed entries, in {result.decks} decks over "
        f"{result.rounds} rounds and {result.transients} transients. The ngspice CPU time was "
        f"{result.core_seconds:.0f} core-s against {result.estimate:.0f} core-s estimated before the run"
        + (f" and the full sample's allowance of {FULL_ALLOWANCE:.0f} core-s" if result.sample == "full" else "")
        + f". The run left {len(result.holes)} holes.",
        "",
        f"An entry is confirmed where the slowest side state of a direct run at its own corner, slew and load lies "
        f"within {limit} of it, and refuted otherwise. A missed entry is a grid point that the direct run "
        f"puts below {limit} while the shipped table does not. The direct runs use the combined model "
        f"library. Each listed entry is run again with `{OLDER_MODELS}`, for attribution only, and that column is "
        f"named `{OLDER_MODELS}` wherever it appears. The sensitivity is the delay change when the input's "
        f"switching point moves by {SWITCH_STEP * 1e3:g} mV, which on the straight input ramp is the ramp time "
        "times 10 mV over VDD. Three-state disable entries are listed apart as not comparable, because the kit does "
        "not state its definition of that delay. " + KIT_Z_RULE,
        "",
        "An entry lies outside the legal range where its slew is above the max_transition of the arc's related "
        "input pin, or above the library's default_max_transition where that pin has none, or where its load is "
        "above the max_capacitance of the output pin, each as the corner's shipped Liberty gives it. An entry "
        "exactly at a limit is inside. No legal path reads an entry outside the range, so such entries are marked "
        "in every table and left out of the pads of section 4.",
        "",
        "## 2 Counts",
        "",
        "The table gives the entries of each cell and corner. The last two columns count the listed and the missed "
        "entries that lie outside the legal range.",
        "",
        "| cell | corner | listed | confirmed | refuted | missed | outside the sample | holes | disable, apart | "
        "listed, outside the range | missed, outside the range |",
        "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for (cell, corner), count in counts(result).items():
        lines.append(f"| {cell} | {corner} | {count.listed} | {count.confirmed} | {count.refuted} | {count.missed} | "
                     f"{count.waiting} | {count.holes} | {count.apart} | {count.listed_outside} | "
                     f"{count.missed_outside} |")
    lines += ["", "The table gives, per cell and corner, the slew and load region of the negative shipped entries "
              "and of the negative direct delays on the searched points.", "",
              "| cell | corner | shipped negative | direct negative |", "|---|---|---|---|"]
    for cell, corner, shipped, direct in negative_regions(result):
        lines.append(f"| {cell} | {corner} | {shipped} | {direct} |")

    judged, missing = differences(result)
    lines += ["", "## 3 Shipped minus direct", "",
              "The histograms give shipped minus direct in ps, of the judged entries and of the missed ones, over "
              "every cell. The PNG histograms beside the text report hold the same counts per cell.", ""]
    for title, series in (("judged entries", judged), ("missed entries", missing)):
        total = sum(series.values()) if series else np.zeros(len(DIFFERENCE_LABELS), dtype=int)
        lines += ["```", title] + report.histogram_lines(total, "  ", DIFFERENCE_LABELS, "shipped - direct") + \
            ["```", ""]

    lines += ["## 4 Worst entries and pads", ""]
    for status in ("confirmed", "refuted"):
        chosen = worst_entries([entry for entry in result.entries if entry.status == status])
        lines += [f"The table gives the worst {len(chosen)} {status} entries by the size of shipped minus direct, "
                  "in ps.", ""] + markdown_entries(chosen) + [""]
    chosen = worst_entries(result.misses)
    lines += [f"The table gives the worst {len(chosen)} missed entries, in ps. A missed entry is not run with "
              f"`{OLDER_MODELS}`.", ""] + markdown_entries(chosen, verdict=False) + [""]
    lines += ["The table gives, per arc, the pad that covers its worst refuted entry inside the legal range, which "
              "is the largest |direct - shipped| over those entries, in ps, and the entry that sets it. A dash marks "
              "an arc with no refuted entry inside the range in this run. The last column counts the refuted "
              "entries outside the range, which the pad leaves out.", "",
              "| cell | arc | pad (ps) | corner | kind | slew (ns) | load (fF) | shipped | direct | "
              "refuted, outside the range |",
              "|---|---|---:|---|---|---:|---:|---:|---:|---:|"]
    for cell, arc, worst, outside in pads(result):
        if worst is None:
            lines.append(f"| {short(cell)} | {arc} | - | - | - | - | - | - | - | {outside} |")
            continue
        lines.append(f"| {short(cell)} | {arc} | {pad_text(worst)} | {worst.corner} | {worst.kind} | "
                     f"{worst.slew:.4g} | {worst.load * 1e3:.4g} | {ps(worst.shipped)} | {ps(worst.direct)} | "
                     f"{outside} |")
    lines.append("")

    lines += ["## 5 Judged entries", "",
              f"The table gives every judged entry in ps, with the `{OLDER_MODELS}` value for attribution only.", ""]
    lines += markdown_entries([entry for entry in result.entries if entry.status in STATUSES])

    lines += ["", "## 6 Search for missed entries", "",
              f"Delay at a fixed slew and side state rises with load, so each slew row of an arc is walked from its "
              f"smallest load while some state's direct delay is below {limit}. At the first load where none is, "
              "one more load is run, and the row ends there if every state's delay rises to it. A row whose delay "
              "does not rise is walked to its last load and named below. The points past the end of a row are "
              "skipped, and listed entries that no walk reached were run on their own. The table gives the points "
              "run and skipped per cell and corner.", "",
              "| cell | corner | arcs | points run | grid points | skipped |", "|---|---|---:|---:|---:|---:|"]
    for cell, corner, arcs, points, total in search_summary(result):
        lines.append(f"| {cell} | {corner} | {arcs} | {points} | {total} | {total - points} |")
    lines.append("")
    if result.dips:
        lines += [f"These {len(result.dips)} rows did not rise at the confirming load and were walked to their last "
                  "load.", ""]
        lines += [f"- {corner} {short(cell)} {arc}, slew {slew:.4g} ns" for corner, cell, arc, slew in result.dips]
    else:
        lines.append("Every walked row rose at its confirming load, so no row was walked to its last load for a dip.")
    if any((cell, arc) in result.three_state for _, cell, arc in result.searched):
        rule = ("A three-state output's index load counts the pin's own capacitance, so its deck load is the "
                "index load less the kit's Z capacitance at the corner. An index load at or below that Z has no "
                "external load to run, and each row's walk then starts at the first load above it.")
        if result.below_z:
            lines += ["", rule + f" These {len(result.below_z)} index loads were not searched for that reason.", ""]
            lines += [f"- {corner} {short(cell)} {arc}, load {load * 1e3:.4g} fF, kit Z {z * 1e3:.4g} fF"
                      for corner, cell, arc, load, z in result.below_z]
        else:
            lines += ["", rule + " No searched index load lay at or below the kit's Z, so every load of these arcs "
                      "was searched."]
    if result.failed:
        lines += ["", "The search of these arcs failed, so they give no missed entry.", ""]
        lines += [f"- {corner} {short(cell)} {arc}" for corner, cell, arc in result.failed]

    lines += ["", "## 7 Not run", ""]
    apart = [entry for entry in result.entries if entry.status == DISABLE_REASON]
    if apart:
        lines.append(f"The {len(apart)} three-state disable entries below {limit} are counted apart in section 2 "
                     "and not run, because the kit does not state its definition of the disable delay.")
    for reason in sorted({reason for *_, reason in result.unsearched}):
        held = [(corner, short(cell), arc) for corner, cell, arc, why in result.unsearched if why == reason]
        arcs = sorted({f"{cell} {arc}" for _, cell, arc in held})
        lines += ["", f"{', '.join(arcs)} in {len({corner for corner, _, _ in held})} corners were {reason}."]
    waiting = [entry for entry in result.entries if entry.status == "not run in this sample"]
    if waiting:
        lines += ["", f"{len(waiting)} listed entries lie outside this sample and were not run."]
    if result.holes:
        lines += ["", "These runs failed, and their entries have no verdict.", ""]
        lines += [f"- {hole}" for hole in result.holes]
    return "\n".join(lines) + "\n"


def write_outputs(result: FindingResult, folder: Path, command: str, revision: str) -> list[Path]:
    folder = Path(folder)
    text, summary = write_reports(result, folder, command, revision, report_lines, "near_zero.md", summary_markdown)
    judged, missing = differences(result)
    return [text, summary,
            report.write_histogram_png(folder / "judged.png", f"near-zero entries, sample {result.sample}", judged,
                                       DIFFERENCE_LABELS, "shipped minus direct (ps)"),
            report.write_histogram_png(folder / "missed.png", f"missed near-zero entries, sample {result.sample}",
                                       missing, DIFFERENCE_LABELS, "shipped minus direct (ps)")]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def run(args) -> int:
    cells = list(args.cells) if args.cells else None
    corners = list(args.corners) if getattr(args, "corners", None) else None
    command = command_text("near-zero", args.sample, cells, corners)
    if corners is not None:
        unknown = [name for name in corners if name not in SHIPPED]
        if unknown or len(set(corners)) != len(corners):
            print(f"near-zero finding: --corners takes each shipped corner once, not {' '.join(corners)}")
            return 1

    def compute(kit, build):
        return run_finding(kit, args.sample, build, Path(args.netlists), cells=cells, corners=corners,
                           workers=args.jobs)

    return run_command("near-zero", args, command, compute, COMMAND_ERRORS + (CornerError,), write_outputs,
                       report_lines)
