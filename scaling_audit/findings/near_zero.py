# ---------------------------------------------------------------------------
# near_zero.py    negative and near-zero delay entries against direct runs
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import characterise
from ..arcs import ArcError, build_arcs, worst_over_states
from ..cells import AUDITED
from ..characterise import DECK_TRANSIENTS, EDGES, CharacteriseError, matching_timing
from ..corners import SHIPPED, CornerError, parse_corner
from ..kit import Kit, KitError, open_kit
from ..liberty.read import Header, LibertyError, read_cells, read_header
from ..library import REPOSITORY, source_revision
from ..simulate import run_all
from ..table import TableError
from . import report
from .supply import FindingError, arc_label, short
from .temperature import MAPPING, MODEL_LOAD, TRANSIENT_COST, children_seconds, kind_sources

LIMIT        = 2e-12       # near zero below this, and confirmed within it (s)
SWITCH_STEP  = 0.010       # shift of the input switching point (V)
DELAY_KINDS  = ("cell_rise", "cell_fall")
WORST        = 5
FULL_ALLOWANCE = 10000.0   # core-s of the full sample

# The older library carries its own ss, tt and ff fits and loads in about 27 s
OLDER_MODELS = "libs.tech/ngspice"
OLDER_LOAD   = 27.0

DISABLE_REASON = "not comparable: the kit does not state its definition of the three-state disable delay"

# Direct runs of a three-state output need its own capacitance at each corner,
# which they do not measure yet
NOT_RUN_REASON = ("not run: direct runs of a three-state output need its own capacitance at each corner, "
                  "which they do not measure yet")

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
# Shipped delay tables
# ---------------------------------------------------------------------------

@dataclass
class ShippedArc:
    cell:   str
    name:   str
    arc:    object
    tables: dict          # delay kind to Table; a three-state arc may hold one
    three_state: bool = False    # the output pin is a three-state one


@dataclass
class DelayCorner:
    name:   str
    path:   Path
    header: Header
    arcs:   dict[tuple[str, str], ShippedArc]

    @property
    def vdd(self) -> float:
        return parse_corner(self.name).vdd


def read_delays(path, corner_name: str, cells: list[str]) -> DelayCorner:
    """Delay tables of every arc of the named cells in one shipped file."""
    path = Path(path)
    corner = parse_corner(corner_name)
    try:
        header = read_header(path)
        library = read_cells(path, cells)
    except LibertyError as error:
        raise FindingError(f"shipped corner {corner_name}: {error}") from None
    if abs(header.nom_voltage - corner.vdd) > 1e-6 or abs(header.nom_temperature - corner.temp) > 1e-6:
        raise FindingError(f"{path}: nom_voltage {header.nom_voltage:g} and nom_temperature "
                           f"{header.nom_temperature:g} are not those of {corner.name}")

    arcs = {}
    for name in cells:
        cell = library[name]
        try:
            for arc in build_arcs(cell):
                timing = matching_timing(cell, arc)
                tables = {kind: timing.tables[kind] for kind in DELAY_KINDS if kind in timing.tables}
                if not tables:
                    raise FindingError(f"timing {arc.related_pin} -> {arc.output_pin} has no delay table")
                for kind, table in tables.items():
                    if table.index_2 is None:
                        raise FindingError(f"{arc_label(arc)} {kind} has no load index, so its entries "
                                           "have no slew and load")
                label = arc_label(arc)
                if (cell.name, label) in arcs:
                    raise FindingError(f"arc {label} is found twice")
                arcs[(cell.name, label)] = ShippedArc(cell.name, label, arc, tables,
                                                      cell.pins[arc.output_pin].three_state is not None)
        except (ArcError, CharacteriseError, LibertyError, FindingError) as error:
            raise FindingError(f"{path}: cell {cell.name}: {error}") from None
    return DelayCorner(corner_name, path, header, arcs)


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

    @property
    def key(self) -> tuple:
        return (self.corner, self.cell, self.arc, self.kind, self.slew, self.load)

    @property
    def difference(self) -> float:
        return self.shipped - self.direct


def listed_entries(corner: DelayCorner) -> list[Entry]:
    """Every delay entry of a corner below 2 ps, negative ones included."""
    unit = corner.header.time_unit
    found = []
    for (cell, label), shipped in sorted(corner.arcs.items()):
        for kind, table in sorted(shipped.tables.items()):
            for i, j in zip(*np.nonzero(table.values * unit < LIMIT)):
                entry = Entry(corner.name, cell, label, kind, float(table.index_1[i]), float(table.index_2[j]),
                              float(table.values[i, j]) * unit, shipped.arc.timing_type)
                if shipped.arc.timing_type == "three_state_disable":
                    entry.status = DISABLE_REASON
                elif shipped.three_state:
                    entry.status = NOT_RUN_REASON
                found.append(entry)
    return found


def worst_entries(entries, count: int = WORST) -> list[Entry]:
    """Entries of largest shipped minus direct in magnitude; ties go to the smaller key."""
    return sorted(entries, key=lambda entry: (-abs(entry.difference), entry.key))[:count]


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
    search: tuple[tuple[str, str], ...] | None    # (corner, cell) whose whole grids run; None searches all


# a2111oi_2's D1 grid at tt would take about 60 core-s more, so CI runs its two entries alone
SAMPLES = {
    "ci":   Sample("ci", (("ff_n40C_1v95", "inv_1"), ("ff_n40C_1v95", "nand2_1"), ("tt_025C_1v80", "a2111oi_2")),
                   (("ff_n40C_1v95", "inv_1"), ("ff_n40C_1v95", "nand2_1"))),
    "full": Sample("full", None, None),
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
    """Points of one arc at one corner run in one deck with one model library."""
    corner:  DelayCorner
    shipped: ShippedArc
    models:  str                 # combined or OLDER_MODELS
    slews:   np.ndarray
    loads:   np.ndarray
    mask:    np.ndarray          # [slew, load]
    delay:   np.ndarray | None = None    # [state, input edge, slew, load], s
    holes:   list[str] = field(default_factory=list)

    @property
    def nstates(self) -> int:
        return len(self.shipped.arc.side_states)

    @property
    def transients(self) -> int:
        return 2 * self.nstates * int(np.count_nonzero(self.mask))

    @property
    def where(self) -> str:
        return f"{self.corner.name} {short(self.shipped.cell)} {self.shipped.name} ({self.models})"


def shared_index(shipped: ShippedArc) -> tuple[np.ndarray, np.ndarray]:
    tables = list(shipped.tables.values())
    first = tables[0]
    for table in tables[1:]:
        if not (np.array_equal(table.index_1, first.index_1) and np.array_equal(table.index_2, first.index_2)):
            raise FindingError(f"{short(shipped.cell)} {shipped.name}: cell_rise and cell_fall have different "
                               "indices, so one run can't give both")
    return first.index_1, first.index_2


def split_rows(group: Group, limit: int = DECK_TRANSIENTS) -> list[Group]:
    """The group cut by slew rows so that no deck holds more than limit transients."""
    if group.transients <= limit:
        return [group]
    per_row = 2 * group.nstates * len(group.loads)
    if per_row > limit:
        raise FindingError(f"{group.where}: one slew row takes {per_row} transients, more than {limit}")
    rows = max(1, limit // per_row)
    return [Group(group.corner, group.shipped, group.models, group.slews[n:n + rows], group.loads,
                  group.mask[n:n + rows]) for n in range(0, len(group.slews), rows)]


def entry_group(corner: DelayCorner, shipped: ShippedArc, models: str, entries: list[Entry]) -> Group:
    slews = np.array(sorted({entry.slew for entry in entries}))
    loads = np.array(sorted({entry.load for entry in entries}))
    mask = np.zeros((len(slews), len(loads)), dtype=bool)
    for entry in entries:
        mask[np.searchsorted(slews, entry.slew), np.searchsorted(loads, entry.load)] = True
    return Group(corner, shipped, models, slews, loads, mask)


def grid_group(corner: DelayCorner, shipped: ShippedArc) -> Group:
    slews, loads = shared_index(shipped)
    return Group(corner, shipped, "combined", np.asarray(slews), np.asarray(loads),
                 np.ones((len(slews), len(loads)), dtype=bool))


def take_outcome(group: Group, outcome) -> None:
    """Check one deck's result and keep its delays at the group's corner."""
    corner = parse_corner(group.corner.name)
    temps = tuple(float(temp) for temp in getattr(outcome, "temps", ()))
    supplies = tuple(float(volts) for volts in getattr(outcome, "supplies", ()))
    if temps != (corner.temp,) or len(supplies) != 1 or abs(supplies[0] - corner.vdd) > 1e-9:
        raise FindingError(f"{group.where}: direct runs gave {temps} C and {supplies} V, "
                           f"not {corner.temp:g} C and {corner.vdd:g} V")
    shape = (1, 1, group.nstates, 2, len(group.slews), len(group.loads))
    delay = np.asarray(getattr(outcome, "delay", None), dtype=float)
    if delay.shape != shape:
        raise FindingError(f"{group.where}: direct delays have shape {delay.shape}, not {shape}")
    group.holes += [f"{group.where}: {hole}" for hole in getattr(outcome, "holes", [])]
    inside = np.moveaxis(delay[0, 0], 1, 0)[:, :, group.mask]
    if not group.holes and not np.all(np.isfinite(inside)):
        raise FindingError(f"{group.where}: direct runs gave a non-finite delay but named no hole")
    group.delay = delay[0, 0]


def slowest_at(group: Group, kind: str, i: int, j: int) -> tuple[float, int, str]:
    """Slowest delay of a kind over the arc's side states at one point, its state and input edge."""
    sources = dict(kind_sources(group.shipped.arc)[kind])
    values = {state: float(group.delay[state, edge, i, j]) for state, edge in sources.items()}
    missing = [group.shipped.arc.side_states[state].label for state, value in values.items()
               if not np.isfinite(value)]
    if missing:
        raise FindingError(f"{group.where}: no direct {kind} at slew {group.slews[i]:g}, load {group.loads[j]:g} "
                           f"for side state {', '.join(missing)}")
    value, state = slowest(values)
    return value, state, EDGES[sources[state]]


class OlderModels(Kit):
    """The kit with the older libs.tech/ngspice model library in place of the combined one."""

    def model_library(self) -> Path:
        return self._existing(self.tech / "ngspice" / "sky130.lib.spice")


def older_kit(kit):
    if not isinstance(kit, Kit):
        raise FindingError(f"kit {kit!r} has no model library to swap")
    return OlderModels(kit.name, kit.pdk_root, kit.pdk, kit.library)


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
    holes:    list[str] = field(default_factory=list)
    decks:    int = 0
    transients: int = 0
    core_seconds: float = 0.0
    estimate: float = 0.0


def estimate_seconds(groups: list[Group]) -> tuple[int, int, float]:
    decks, transients, seconds = 0, 0, 0.0
    for group in groups:
        cost = TRANSIENT_COST.get(short(group.shipped.cell), max(TRANSIENT_COST.values()))
        load = OLDER_LOAD if group.models == OLDER_MODELS else MODEL_LOAD
        decks += 1
        transients += group.transients
        seconds += load + group.transients * cost
    return decks, transients, seconds


def plan_finding(kit, sample: str, cells=None, corners=None) -> tuple[FindingResult, list[Group], dict]:
    """Listed entries of every corner read, and the groups a sample runs, with its estimate."""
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
    shipped: dict[str, DelayCorner] = {}
    for name in corners:
        try:
            path = kit.liberty(name)
        except KitError as error:
            raise FindingError(f"shipped corner {name}: {error}") from None
        shipped[name] = read_delays(path, name, names)
        result.entries += listed_entries(shipped[name])

    # Groups: the listed entries with each library, and the grids searched for missed entries
    groups: list[Group] = []
    listed: dict[tuple[str, str, str], list[Entry]] = {}
    for entry in result.entries:
        if entry.status == "not run in this sample" and runs_here(chosen, entry.corner, entry.cell):
            listed.setdefault((entry.corner, entry.cell, entry.arc), []).append(entry)
    for name, corner in shipped.items():
        for (cell, label), arc in sorted(corner.arcs.items()):
            if arc.three_state:
                continue
            key = (name, cell, label)

            # The grid holds every listed point of the arc, so its combined run judges them too
            if searched_here(chosen, name, cell):
                groups += split_rows(grid_group(corner, arc))
                result.searched.add(key)
            elif key in listed:
                groups += split_rows(entry_group(corner, arc, "combined", listed[key]))
            if key in listed:
                groups += split_rows(entry_group(corner, arc, OLDER_MODELS, listed[key]))

    result.estimate = estimate_seconds(groups)[2]
    return result, groups, shipped


def run_finding(kit, sample: str, build: Path, netlists: Path, deck=None, older=None, cells=None,
                corners=None, workers: int | None = None, announce=print) -> FindingResult:
    if deck is None:
        deck = getattr(characterise, "direct_deck", None)
        if deck is None:
            raise FindingError("scaling_audit.characterise has no direct_deck, so no direct run can be made")
    older = older_kit(kit) if older is None else older
    result, groups, shipped = plan_finding(kit, sample, cells, corners)
    corners = result.corners
    decks, transients, seconds = estimate_seconds(groups)
    announce(f"near-zero finding, sample {sample}: {len(result.entries)} entries listed in {len(corners)} corners, "
             f"about {decks} decks, {transients} transients and {seconds:.0f} core-s estimated before the run")
    if sample == "full" and seconds > FULL_ALLOWANCE:
        announce(f"near-zero finding: the estimate is above the full sample's {FULL_ALLOWANCE:.0f} core-s")

    def one(group: Group):
        corner = parse_corner(group.corner.name)
        wanted = np.broadcast_to(group.mask, (group.nstates,) + group.mask.shape).copy()
        library = older if group.models == OLDER_MODELS else kit
        folder = Path(build) / ("older" if group.models == OLDER_MODELS else "")
        return deck(library, corner.process, (corner.temp,), (corner.vdd,), short(group.shipped.cell),
                    group.shipped.arc, group.slews, group.loads, Path(netlists), folder, wanted)

    began = children_seconds()
    for group, outcome in zip(groups, run_all(groups, one, workers, "near-zero decks")):
        take_outcome(group, outcome)
        result.decks += 1
        result.transients += int(getattr(outcome, "transients", 0))
        result.holes += group.holes
    result.core_seconds = children_seconds() - began

    judge_entries(result, groups, shipped)
    return result


def point_of(group: Group, entry: Entry) -> tuple[int, int] | None:
    i = np.flatnonzero(group.slews == entry.slew)
    j = np.flatnonzero(group.loads == entry.load)
    if len(i) and len(j) and group.mask[i[0], j[0]]:
        return int(i[0]), int(j[0])
    return None


def judge_entries(result: FindingResult, groups: list[Group], shipped: dict[str, DelayCorner]) -> None:
    """Verdicts of the listed entries, and the missed ones of every searched grid."""
    by_arc: dict[tuple[str, str, str, str], list[Group]] = {}
    for group in groups:
        by_arc.setdefault((group.corner.name, group.shipped.cell, group.shipped.name, group.models), []).append(group)

    def found(entry: Entry, models: str):
        for group in by_arc.get((entry.corner, entry.cell, entry.arc, models), []):
            point = point_of(group, entry)
            if point is not None:
                return group, point
        return None, None

    for entry in result.entries:
        group, point = found(entry, "combined")
        if group is None:
            continue
        if group.holes:
            entry.status = "hole: the direct run failed, named under holes"
            continue
        entry.direct, state, entry.input_edge = slowest_at(group, entry.kind, *point)
        entry.state = group.shipped.arc.side_states[state].label
        entry.status = classify(entry.shipped, entry.direct)
        corner = shipped[entry.corner]
        entry.sensitivity = sensitivity(corner.header, entry.slew, entry.input_edge, corner.vdd)
        group, point = found(entry, OLDER_MODELS)
        if group is not None and not group.holes:
            entry.older = slowest_at(group, entry.kind, *point)[0]

    # Missed and negative points of the searched grids
    for group in groups:
        if group.models != "combined" or group.holes or \
                (group.corner.name, group.shipped.cell, group.shipped.name) not in result.searched:
            continue
        unit = group.corner.header.time_unit
        for kind, table in sorted(group.shipped.tables.items()):
            for i, j in zip(*np.nonzero(group.mask)):
                row = int(np.flatnonzero(table.index_1 == group.slews[i])[0])
                column = int(np.flatnonzero(table.index_2 == group.loads[j])[0])
                value = float(table.values[row, column]) * unit
                direct, state, edge = slowest_at(group, kind, i, j)
                point = Entry(group.corner.name, group.shipped.cell, group.shipped.name, kind,
                              float(group.slews[i]), float(group.loads[j]), value, group.shipped.arc.timing_type,
                              "missed", direct, group.shipped.arc.side_states[state].label, edge)
                if direct < 0:
                    result.negative_direct.append(point)
                if missed(value, direct):
                    header = group.corner.header
                    point.sensitivity = sensitivity(header, point.slew, edge, group.corner.vdd)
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
    not_run:   int = 0     # three-state outputs, which direct runs can't drive yet
    waiting:   int = 0     # outside the sample
    holes:     int = 0


def counts(result: FindingResult) -> dict[tuple[str, str], Count]:
    found: dict[tuple[str, str], Count] = {}
    for entry in result.entries:
        count = found.setdefault((short(entry.cell), entry.corner), Count())
        if entry.status == DISABLE_REASON:
            count.apart += 1
            continue
        count.listed += 1
        if entry.status in STATUSES:
            setattr(count, entry.status, getattr(count, entry.status) + 1)
        elif entry.status.startswith("hole"):
            count.holes += 1
        elif entry.status == NOT_RUN_REASON:
            count.not_run += 1
        else:
            count.waiting += 1
    for entry in result.misses:
        found.setdefault((short(entry.cell), entry.corner), Count()).missed += 1
    order = {name: number for number, name in enumerate(SHIPPED)}
    return dict(sorted(found.items(), key=lambda item: (item[0][0], order.get(item[0][1], len(order)))))


def ps(value: float) -> str:
    return "-" if not np.isfinite(value) else f"{value * 1e12:+.2f}"


ENTRY_HEADING = (f"{'corner':<13} {'cell':<10} {'arc':<26} {'kind':<9} {'slew':>8} {'load fF':>8} "
                 f"{'shipped':>9} {'direct':>9} {'signs':>5} {'diff':>8} {'ngspice':>9} {'ps/10mV':>7}  side state")


def entry_lines(entries: list[Entry], indent: str = "") -> list[str]:
    lines = [indent + ENTRY_HEADING]
    for entry in entries:
        signs = f"{sign(entry.shipped)}/{sign(entry.direct)}" if np.isfinite(entry.direct) else "-"
        difference = ps(entry.difference) if np.isfinite(entry.direct) else "-"
        lines.append(f"{indent}{entry.corner:<13} {short(entry.cell):<10} {entry.arc:<26} {entry.kind:<9} "
                     f"{entry.slew:8.4g} {entry.load * 1e3:8.4g} {ps(entry.shipped):>9} {ps(entry.direct):>9} "
                     f"{signs:>5} {difference:>8} {ps(entry.older):>9} "
                     f"{'-' if not np.isfinite(entry.sensitivity) else f'{entry.sensitivity * 1e12:.2f}':>7}  "
                     f"{entry.state or '-'}")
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
        f"direct: the slowest side state at the entry's own corner, slew and load, combined model library; "
        f"confirmed within {LIMIT * 1e12:g} ps of the shipped entry, refuted otherwise",
        f"missed: a grid point that the direct run puts below {LIMIT * 1e12:g} ps while the shipped entry is not",
        f"ngspice: the same run with {OLDER_MODELS}, for attribution only",
        f"ps/10mV: delay change when the input's switching point moves by {SWITCH_STEP * 1e3:g} mV, "
        "ramp x 10 mV / VDD on the straight 0 to 100% input ramp",
        "diff: shipped - direct, in ps; signs: shipped/direct",
    ]


def report_lines(result: FindingResult) -> list[str]:
    lines = [
        f"near-zero entries, sample {result.sample}: {len(result.cells)} cells in {len(result.corners)} shipped "
        f"corners, {len(result.entries)} entries below {LIMIT * 1e12:g} ps",
        f"cost: {result.decks} decks, {result.transients} transients, {result.core_seconds:.0f} core-s of ngspice "
        f"CPU time, estimated {result.estimate:.0f} core-s before the run",
        f"holes: {len(result.holes)}",
    ] + explanation()

    lines += ["", "counts per cell and corner",
              f"  {'cell':<10} {'corner':<13} {'listed':>6} {'confirmed':>9} {'refuted':>7} {'missed':>6} "
              f"{'no sample':>9} {'not run':>7} {'holes':>5} {'disable':>7}"]
    for (cell, corner), count in counts(result).items():
        lines.append(f"  {cell:<10} {corner:<13} {count.listed:6d} {count.confirmed:9d} {count.refuted:7d} "
                     f"{count.missed:6d} {count.waiting:9d} {count.not_run:7d} {count.holes:5d} {count.apart:7d}")
    lines.append("  no sample: outside this sample; not run: three-state output; disable: listed apart")
    searched = sorted({(corner, short(cell)) for corner, cell, _ in result.searched})
    lines.append("  missed entries were searched at: " +
                 (", ".join(f"{cell} {corner}" for corner, cell in searched) or "no corner in this sample"))
    if result.sample != "full":
        lines.append("  every other listed entry was not run in this sample")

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

    judged_entries = [entry for entry in result.entries if entry.status in STATUSES]
    if judged_entries:
        lines += ["", "every judged entry"] + entry_lines(judged_entries, "  ")
    if result.misses:
        lines += ["", "every missed entry"] + entry_lines(result.misses, "  ")
    apart = [entry for entry in result.entries if entry.status == DISABLE_REASON]
    lines += ["", f"three-state disable entries ({len(apart)}), {DISABLE_REASON}"]
    lines += [f"  {entry.corner} {short(entry.cell)} {entry.arc} {entry.kind} slew {entry.slew:.4g} "
              f"load {entry.load * 1e3:.4g} fF {ps(entry.shipped)} ps" for entry in apart]
    reasons = sorted({entry.status for entry in result.entries if entry.status.startswith("not run:")})
    for reason in reasons:
        held = [entry for entry in result.entries if entry.status == reason]
        lines += ["", f"{len(held)} entries {reason}"]
        lines += [f"  {entry.corner} {short(entry.cell)} {entry.arc} {entry.kind} slew {entry.slew:.4g} "
                  f"load {entry.load * 1e3:.4g} fF {ps(entry.shipped)} ps" for entry in held]
    waiting = [entry for entry in result.entries if entry.status == "not run in this sample"]
    if waiting:
        lines += ["", f"listed entries not run in this sample ({len(waiting)})"] + entry_lines(waiting, "  ")
    if result.holes:
        lines += ["", f"holes ({len(result.holes)}), no verdict given:"] + [f"  {hole}" for hole in result.holes]
    return lines


def summary_markdown(result: FindingResult, command: str, revision: str) -> str:
    rule = "-" * 76
    run = [entry for entry in result.entries if entry.status in STATUSES or entry.status.startswith("hole")]
    lines = [
        f"<!-- {rule}",
        "  near_zero.md    negative and near-zero entries against direct runs",
        f"{rule} -->",
        "",
        "# Negative and near-zero entries",
        "",
        "## 1 Run",
        "",
        f"The figures below were made by `{command}` at commit {revision}. It read every cell_rise and cell_fall "
        f"entry of {', '.join(short(cell) for cell in result.cells)} in {len(result.corners)} shipped corners and "
        f"listed {len(result.entries)} entries below {LIMIT * 1e12:g} ps. It ran {len(run)} of them and searched "
        f"{len(result.searched)} arc grids for missed entries, in {result.decks} decks and {result.transients} "
        f"transients, with {result.core_seconds:.0f} core-s of ngspice CPU time against {result.estimate:.0f} "
        f"core-s estimated, and left {len(result.holes)} holes.",
        "",
        f"An entry is confirmed where the slowest side state of a direct run at its own corner, slew and load lies "
        f"within {LIMIT * 1e12:g} ps of it, and refuted otherwise. A missed entry is a grid point that the direct run "
        f"puts below {LIMIT * 1e12:g} ps while the shipped table does not. The direct runs use the combined model "
        f"library. Each listed entry is run again with `{OLDER_MODELS}` for attribution only. The sensitivity is the "
        f"delay change when the input's switching point moves by {SWITCH_STEP * 1e3:g} mV, which on the straight "
        "input ramp is the ramp time times 10 mV over VDD. Three-state disable entries are listed apart as not "
        "comparable, because the kit does not state its definition of that delay.",
        "",
        "## 2 Counts",
        "",
        "The table gives the entries of each cell and corner.",
        "",
        "| cell | corner | listed | confirmed | refuted | missed | outside the sample | three-state, not run | "
        "holes | disable, apart |",
        "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for (cell, corner), count in counts(result).items():
        lines.append(f"| {cell} | {corner} | {count.listed} | {count.confirmed} | {count.refuted} | {count.missed} | "
                     f"{count.waiting} | {count.not_run} | {count.holes} | {count.apart} |")
    lines += ["", "The table gives, per cell and corner, the slew and load region of the negative shipped entries "
              "and of the negative direct delays on the searched grids.", "",
              "| cell | corner | shipped negative | direct negative |", "|---|---|---|---|"]
    for cell, corner, shipped, direct in negative_regions(result):
        lines.append(f"| {cell} | {corner} | {shipped} | {direct} |")
    lines += [
        "",
        "## 3 Judged entries",
        "",
        f"The table gives every judged entry in ps, with the `{OLDER_MODELS}` value for attribution only.",
        "",
        "| corner | cell | arc | kind | slew (ns) | load (fF) | shipped | direct | shipped - direct | verdict | "
        f"{OLDER_MODELS} | ps per 10 mV | side state |",
        "|---|---|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|",
    ]
    for entry in result.entries:
        if entry.status in STATUSES:
            lines.append(f"| {entry.corner} | {short(entry.cell)} | {entry.arc} | {entry.kind} | {entry.slew:.4g} | "
                         f"{entry.load * 1e3:.4g} | {ps(entry.shipped)} | {ps(entry.direct)} | "
                         f"{ps(entry.difference)} | {entry.status} | {ps(entry.older)} | "
                         f"{entry.sensitivity * 1e12:.2f} | {entry.state} |")
    lines += ["", "## 4 Missed entries", "", "The table gives the worst missed entries in ps.", "",
              "| corner | cell | arc | kind | slew (ns) | load (fF) | shipped | direct | side state |",
              "|---|---|---|---|---:|---:|---:|---:|---|"]
    for entry in worst_entries(result.misses):
        lines.append(f"| {entry.corner} | {short(entry.cell)} | {entry.arc} | {entry.kind} | {entry.slew:.4g} | "
                     f"{entry.load * 1e3:.4g} | {ps(entry.shipped)} | {ps(entry.direct)} | {entry.state} |")
    if result.holes:
        lines += ["", "## 5 Holes", "", "These runs failed, and their entries have no verdict.", ""]
        lines += [f"- {hole}" for hole in result.holes]
    return "\n".join(lines) + "\n"


def write_outputs(result: FindingResult, folder: Path, command: str, revision: str) -> list[Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = folder / "report.txt"
    text.write_text("\n".join(report_lines(result)) + "\n")
    summary = folder / "near_zero.md"
    summary.write_text(summary_markdown(result, command, revision))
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
    command = f"scaling-audit audit --finding near-zero --sample {args.sample}"
    cells = list(args.cells) if args.cells else None
    if cells is not None:
        command += " --cells " + " ".join(cells)
    build = Path(args.build)
    try:
        kit = open_kit(args.kit)
        result = run_finding(kit, args.sample, build, Path(args.netlists), cells=cells, workers=args.jobs)
    except (KitError, FindingError, CharacteriseError, TableError, CornerError) as error:
        print(f"near-zero finding: {error}")
        return 1

    return report.finish("near-zero", result, build / "findings" / "near_zero", command, write_outputs, report_lines,
                         source_revision())
