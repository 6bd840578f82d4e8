# ---------------------------------------------------------------------------
# supply.py    supply interpolation between shipped corners
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import sweeps
from ..cells import AUDITED
from ..corners import SHIPPED, Corner, parse_corner
from ..kit import short
from ..liberty.read import TABLE_KINDS
from ..simulate import run_all
from ..table import Table
from . import report
from .scaffold import COMMAND_ERRORS, FindingError, banner, closing_lines, command_text, run_command, write_reports
from .shipped import (DELAY_KINDS, ShippedCorner, arc_in, evaluation_points, outside, read_at, read_corner,
                      sample_positions, shipped_file, spread_positions)

STEP_MV = 20       # direct-run supply step (mV)
RATIO_FLOOR = 40e-12   # least direct delay of a derate's ratio; below it the pad is in ps (s)
WORST   = 5        # worst points listed per arc and method
GRID    = 4        # points per axis of the grid layout

METHODS = {
    "flow":      "shipped tables read at the point, linear in supply",
    "nonlinear": "direct runs at the corner supplies, linear in supply",
    "kit":       "shipped table against the direct run at its own supply",
    "factor":    "one scaling factor per family from its end corners",
}


def default_cells() -> list[str]:
    return list(AUDITED)


# ---------------------------------------------------------------------------
# Families and supply pairs
# ---------------------------------------------------------------------------

def millivolts(corner: Corner) -> int:
    return round(corner.vdd * 1000)


@dataclass(frozen=True)
class Family:
    process: str
    temp:    float
    corners: tuple[Corner, ...]    # rising supply

    @property
    def label(self) -> str:
        return f"{self.process} {report.celsius(self.temp)}"

    @property
    def lowest(self) -> Corner:
        return self.corners[0]

    @property
    def highest(self) -> Corner:
        return self.corners[-1]


@dataclass(frozen=True)
class Pair:
    family: Family
    low:    Corner
    high:   Corner

    @property
    def low_mv(self) -> int:
        return millivolts(self.low)

    @property
    def high_mv(self) -> int:
        return millivolts(self.high)

    @property
    def supplies_mv(self) -> list[int]:
        return supply_steps(self.low_mv, self.high_mv)

    @property
    def label(self) -> str:
        return f"{self.family.label} {self.low_mv / 1000:.2f} to {self.high_mv / 1000:.2f} V"


def families() -> list[Family]:
    """Shipped process and temperature groups with more than one supply."""
    groups: dict[tuple[str, float], list[Corner]] = {}
    for name in SHIPPED:
        corner = parse_corner(name)
        groups.setdefault((corner.process, corner.temp), []).append(corner)
    return [Family(process, temp, tuple(sorted(corners, key=millivolts)))
            for (process, temp), corners in groups.items() if len(corners) > 1]


def supply_pairs(family: Family) -> list[Pair]:
    return [Pair(family, low, high) for low, high in zip(family.corners, family.corners[1:])]


def supply_steps(low_mv: int, high_mv: int, step: int = STEP_MV) -> list[int]:
    """Both corner supplies and every multiple of the step between them, in mV."""
    if not (isinstance(low_mv, int) and isinstance(high_mv, int)) or low_mv >= high_mv:
        raise FindingError(f"supply pair {low_mv} to {high_mv} mV is not two rising whole millivolts")
    first = (low_mv // step + 1) * step
    return [low_mv] + list(range(first, high_mv, step)) + [high_mv]


# ---------------------------------------------------------------------------
# Predictions
# ---------------------------------------------------------------------------

def interpolate_supply(low, high, low_mv: int, high_mv: int, supply_mv):
    """Linear in supply between the values at the two corner supplies."""
    fraction = (np.asarray(supply_mv, dtype=float) - low_mv) / (high_mv - low_mv)
    return low + fraction * (np.asarray(high) - np.asarray(low))


def flow_prediction(lower: Table, upper: Table, low_mv: int, high_mv: int, slews, loads,
                    supplies_mv) -> np.ndarray:
    """Both corner tables read at the points, then linear in supply, [supply, slew, load]."""
    low = read_at(lower, slews, loads)[None]
    high = read_at(upper, slews, loads)[None]
    return interpolate_supply(low, high, low_mv, high_mv, np.asarray(supplies_mv)[:, None, None])


@dataclass(frozen=True)
class Factor:
    """K per volt: the median over every entry of (t_high / t_low - 1) / (V_high - V_low)."""
    family:  str
    low:     Corner
    high:    Corner
    value:   float
    entries: int

    def predict(self, t_low, supplies_mv) -> np.ndarray:
        volts = (np.asarray(supplies_mv, dtype=float) - millivolts(self.low)) / 1000.0
        return np.asarray(t_low)[None] * (1.0 + self.value * volts[:, None, None])


def scaling_factor(family: Family, lowest: ShippedCorner, highest: ShippedCorner) -> Factor:
    """One factor per family from its end corners.

    Entries are every entry of the lowest-supply table whose index point lies
    inside the highest-supply table's range, of every kind and audited arc,
    with t_high read there with OpenSTA's rule. Entries with t_low at or below
    zero have no ratio and are left out.
    """
    span = (millivolts(highest.corner) - millivolts(lowest.corner)) / 1000.0
    ratios = []
    for key in sorted(lowest.arcs):
        low_arc = lowest.arcs[key]
        high_arc = arc_in(highest, key)
        for kind in TABLE_KINDS:
            low_table = low_arc.tables[kind]
            high_table = high_arc.tables[kind]
            if low_table.index_2 is None or high_table.index_2 is None:
                raise FindingError(f"{lowest.path}: cell {key[0]}: {key[1]} {kind} is not over slew and load")
            rows = (low_table.index_1 >= high_table.index_1[0]) & (low_table.index_1 <= high_table.index_1[-1])
            columns = (low_table.index_2 >= high_table.index_2[0]) & (low_table.index_2 <= high_table.index_2[-1])
            t_low = low_table.values[np.ix_(rows, columns)]
            t_high = read_at(high_table, low_table.index_1[rows], low_table.index_2[columns])
            usable = t_low > 0
            ratios.extend(((t_high[usable] / t_low[usable] - 1.0) / span).tolist())
    if not ratios:
        raise FindingError(f"{family.label}: no positive entry of {lowest.corner.name} inside "
                           f"{highest.corner.name}'s index, so there is no scaling factor")
    return Factor(family.label, lowest.corner, highest.corner, float(np.median(ratios)), len(ratios))


# ---------------------------------------------------------------------------
# Comparison blocks
# ---------------------------------------------------------------------------

@dataclass
class Block:
    """Predictions of one method for one arc, table kind and pair, in seconds, [supply, slew, load]."""
    method:       str
    cell:         str
    arc:          str
    kind:         str
    pair:         Pair
    supplies_mv:  np.ndarray
    slews:        np.ndarray
    loads:        np.ndarray
    predicted:    np.ndarray
    direct:       np.ndarray
    extrapolated: np.ndarray

    @property
    def missing(self) -> np.ndarray:
        return ~(np.isfinite(self.direct) & np.isfinite(self.predicted))

    @property
    def usable(self) -> np.ndarray:
        return ~self.extrapolated & ~self.missing

    def shares(self) -> np.ndarray:
        usable = self.usable
        return report.share(self.predicted[usable], self.direct[usable])

    def rows(self, count: int) -> list[report.Row]:
        """Usable points of largest error share, ties to the lower supply, slew and load."""
        usable = self.usable
        magnitude = np.full(self.predicted.shape, -1.0)
        magnitude[usable] = np.abs(self.shares())
        flat = magnitude.ravel()
        order = np.argsort(-flat, kind="stable")[:count]
        rows = []
        for position in order:
            if flat[position] < 0:
                break
            s, i, j = np.unravel_index(position, self.predicted.shape)
            rows.append(report.Row(
                cell=self.cell, arc=self.arc, kind=self.kind, process=self.pair.family.process,
                temp=self.pair.family.temp, supply_mv=int(self.supplies_mv[s]),
                slew=float(self.slews[i]), load=float(self.loads[j]),
                predicted=float(self.predicted[s, i, j]), direct=float(self.direct[s, i, j]),
                pair=f"{self.pair.low.name} to {self.pair.high.name}"))
        return rows


def _direct_values(outcome, kind: str, shape: tuple, where: str) -> np.ndarray:
    values = getattr(outcome, "values", None)
    if not isinstance(values, dict) or kind not in values:
        raise FindingError(f"{where}: direct runs gave no {kind} values")
    array = np.asarray(values[kind], dtype=float)
    if array.shape != shape:
        raise FindingError(f"{where}: direct {kind} values have shape {array.shape}, not {shape}")
    return array


def arc_axes(pair: Pair, key: tuple[str, str], lower: ShippedCorner, upper: ShippedCorner,
             layout: str) -> tuple[np.ndarray, np.ndarray]:
    """Slews and loads at which one arc of a pair is run."""
    try:
        slews, loads = evaluation_points(arc_in(lower, key).tables["cell_rise"],
                                         arc_in(upper, key).tables["cell_rise"])
    except FindingError as error:
        raise FindingError(f"{pair.label}: {key[0]} {key[1]}: {error}") from None
    return chosen_axes(slews, loads, layout)


def shipped_predictions(pair: Pair, key: tuple[str, str], lower: ShippedCorner, upper: ShippedCorner,
                        lowest: ShippedCorner, factor: Factor, kind: str, slews, loads,
                        supplies) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """Flow and factor values of one table kind in library units, with their extrapolated points."""
    lower_table = arc_in(lower, key).tables[kind]
    upper_table = arc_in(upper, key).tables[kind]
    lowest_table = arc_in(lowest, key).tables[kind]
    flow = flow_prediction(lower_table, upper_table, pair.low_mv, pair.high_mv, slews, loads, supplies)
    scaled = factor.predict(read_at(lowest_table, slews, loads), supplies)
    return {"flow":   (flow, (outside(lower_table, slews, loads) | outside(upper_table, slews, loads))[None]),
            "factor": (scaled, outside(lowest_table, slews, loads)[None])}


def compare_arc(pair: Pair, key: tuple[str, str], lower: ShippedCorner, upper: ShippedCorner,
                lowest: ShippedCorner, factor: Factor, direct, kit, netlists: Path, build: Path,
                layout: str) -> tuple[list[Block], list[str]]:
    """Direct runs of one arc over a pair's supplies and the four methods' predictions."""
    low_arc = arc_in(lower, key)
    high_arc = arc_in(upper, key)
    where = f"{pair.label}: {key[0]} {key[1]}"
    slews, loads = arc_axes(pair, key, lower, upper, layout)

    supplies = np.array(pair.supplies_mv)
    outcome = direct(kit, pair.family.process, pair.family.temp, [int(mv) / 1000.0 for mv in supplies],
                     low_arc.cell, low_arc.arc, slews, loads, netlists, build)
    holes = [f"{where}: {hole}" for hole in getattr(outcome, "holes", [])]
    swept = getattr(outcome, "supplies", None)
    if swept is not None and not np.allclose(swept, supplies / 1000.0, rtol=0, atol=1e-9):
        raise FindingError(f"{where}: direct runs swept {list(swept)} V, not the requested supplies")

    # A run with holes may return no tables at all, and then the arc drops out of this pair
    if holes and not getattr(outcome, "values", None):
        return [], holes
    shape = (len(supplies), len(slews), len(loads))
    unit = lower.header.time_unit

    measured = {kind: _direct_values(outcome, kind, shape, where) for kind in TABLE_KINDS}
    finite = all(np.all(np.isfinite(values)) for values in measured.values())
    if not holes and not finite:
        raise FindingError(f"{where}: direct runs gave a non-finite value but named no hole")
    if holes and finite:
        raise FindingError(f"{where}: direct runs named {len(holes)} holes but left no value out, "
                           "so the failed points can't be told apart")

    blocks = []
    corners = np.array([0, len(supplies) - 1])
    for kind in TABLE_KINDS:
        truth = measured[kind] * unit
        lower_table = low_arc.tables[kind]
        upper_table = high_arc.tables[kind]
        lower_out = outside(lower_table, slews, loads)
        upper_out = outside(upper_table, slews, loads)

        def block(method, chosen, predicted, extrapolated):
            full = np.broadcast_to(extrapolated, predicted.shape).copy()
            return Block(method, low_arc.cell, low_arc.name, kind, pair, supplies[chosen], slews, loads,
                         predicted, truth[chosen], full)

        everywhere = np.arange(len(supplies))
        shipped = shipped_predictions(pair, key, lower, upper, lowest, factor, kind, slews, loads, supplies)
        flow, flow_out = shipped["flow"]
        blocks.append(block("flow", everywhere, flow * unit, flow_out))

        # Both ends equal the direct runs by construction, so only the supplies between are judged
        inner = np.arange(1, len(supplies) - 1)
        if len(inner):
            nonlinear = interpolate_supply(truth[0][None], truth[-1][None], pair.low_mv, pair.high_mv,
                                           supplies[inner][:, None, None])
            blocks.append(block("nonlinear", inner, nonlinear, np.zeros((1,) + shape[1:], dtype=bool)))

        kit_values = np.stack([read_at(lower_table, slews, loads), read_at(upper_table, slews, loads)]) * unit
        blocks.append(block("kit", corners, kit_values, np.stack([lower_out, upper_out])))

        scaled, scaled_out = shipped["factor"]
        blocks.append(block("factor", everywhere, scaled * unit, scaled_out))
    return blocks, holes


# ---------------------------------------------------------------------------
# Samples and the whole finding
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Sample:
    name:     str
    cells:    tuple[str, ...] | None                  # None takes default_cells()
    families: tuple[tuple[str, float], ...] | None    # None takes every family
    pairs:    tuple[tuple[int, int], ...] | None      # supply pairs in mV; None takes every pair
    layout:   str                                     # three: first, middle and last; grid: 4 by 4


SAMPLES = {
    "ci":   Sample("ci", ("mux2i_1", "clkbuf_8"), (("ss", -40.0),), ((1440, 1600),), "three"),
    "full": Sample("full", None, None, None, "grid"),
}


def chosen_axes(slews, loads, layout: str) -> tuple[np.ndarray, np.ndarray]:
    """Slews and loads of the evaluation points that a sample runs."""
    if layout == "three":
        rows, columns = sample_positions(len(slews)), sample_positions(len(loads))
    elif layout == "grid":
        rows, columns = spread_positions(len(slews), GRID), spread_positions(len(loads), GRID)
    else:
        raise FindingError(f"unknown point layout '{layout}'")
    return np.asarray(slews)[rows], np.asarray(loads)[columns]


@dataclass
class FindingResult:
    sample:  str
    cells:   list[str]
    pairs:   list[Pair]
    factors: dict[str, Factor]
    blocks:  list[Block] = field(default_factory=list)
    holes:   list[str] = field(default_factory=list)
    calls:   int = 0
    apart:   dict[tuple[str, str], str] = field(default_factory=dict)


def chosen_pairs(sample: Sample) -> list[Pair]:
    pairs = []
    for family in families():
        if sample.families is not None and (family.process, family.temp) not in sample.families:
            continue
        for pair in supply_pairs(family):
            if sample.pairs is None or (pair.low_mv, pair.high_mv) in sample.pairs:
                pairs.append(pair)
    found = {(pair.low_mv, pair.high_mv) for pair in pairs}
    for low_mv, high_mv in sample.pairs or ():
        if (low_mv, high_mv) not in found:
            raise FindingError(f"sample {sample.name} names the supply pair {low_mv} to {high_mv} mV, "
                               "which no chosen family ships")
    if not pairs:
        raise FindingError(f"sample {sample.name} holds no shipped supply pair")
    return pairs


def run_finding(kit, sample: str, build: Path, netlists: Path, direct=None, cells=None,
                workers: int | None = None) -> FindingResult:
    if sample not in SAMPLES:
        raise FindingError(f"unknown sample '{sample}' (known: {', '.join(SAMPLES)})")
    if direct is None:
        direct = sweeps.direct_runs
    cells = list(SAMPLES[sample].cells or default_cells()) if cells is None else list(cells)
    if not cells:
        raise FindingError("no cells to audit")
    names = [kit.cell_name(cell) for cell in cells]
    pairs = chosen_pairs(SAMPLES[sample])

    shipped: dict[str, ShippedCorner] = {}

    def corner(name: str) -> ShippedCorner:
        if name not in shipped:
            shipped[name] = read_corner(shipped_file(kit, name), name, names)
        return shipped[name]

    result = FindingResult(sample, names, pairs, {})
    tasks = []
    for pair in pairs:
        family = pair.family
        lowest, highest = corner(family.lowest.name), corner(family.highest.name)
        lower, upper = corner(pair.low.name), corner(pair.high.name)
        for other in (upper, lowest, highest):
            if (other.header.time_unit, other.header.capacitance_unit) != \
                    (lower.header.time_unit, lower.header.capacitance_unit):
                raise FindingError(f"{other.path}: time or capacitance unit differs from {lower.path}")
        if family.label not in result.factors:
            result.factors[family.label] = scaling_factor(family, lowest, highest)

        result.apart.update(lower.apart)
        for key in sorted(lower.arcs):
            tasks.append((pair, key, lower, upper, lowest, result.factors[family.label], direct,
                          kit, Path(netlists), Path(build), SAMPLES[sample].layout))

    # One deck per call, so calls run side by side like the characterisation's decks
    for blocks, holes in run_all(tasks, lambda task: compare_arc(*task), workers, "supply decks"):
        result.calls += 1
        result.blocks += blocks
        result.holes += holes
    return result


# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

DERATED = ("flow", "factor")


@dataclass(frozen=True)
class Point:
    """One delay point; slew and load in library units."""
    cell:      str
    arc:       str
    kind:      str
    slew:      float
    load:      float
    supply_mv: int

    @property
    def place(self) -> str:
        return f"{self.kind}, slew {self.slew:.4g} ns, load {self.load:.4g} pF, {self.supply_mv / 1000:.2f} V"

    def __str__(self) -> str:
        return f"{short(self.cell)} {self.arc} {self.place}"


def verdict(ratio: float, optimistic_above: bool) -> str:
    if ratio == 1.0:
        return "exact"
    return "optimistic" if (ratio > 1.0) == optimistic_above else "pessimistic"


@dataclass(frozen=True)
class Derate:
    """Largest (late) and smallest (early) direct over predicted delay, with their points."""
    late:     float
    late_at:  Point
    early:    float
    early_at: Point

    @property
    def setup(self) -> str:
        return verdict(self.late, optimistic_above=True)

    @property
    def hold(self) -> str:
        return verdict(self.early, optimistic_above=False)


def delay_points(cell: str, arc: str, kind: str, slews, loads, supplies_mv, chosen: np.ndarray) -> list[Point]:
    """Points of the chosen [supply, slew, load] entries, in the order of a boolean index."""
    return [Point(cell, arc, kind, float(slews[i]), float(loads[j]), int(supplies_mv[s]))
            for s, i, j in zip(*np.nonzero(chosen))]


def positive(predicted, points) -> None:
    """Fail on the first predicted delay at or below zero, where direct over predicted means nothing."""
    bad = np.flatnonzero(np.asarray(predicted, dtype=float).ravel() <= 0)
    if len(bad):
        raise FindingError(f"{points[bad[0]]}: predicted delay {float(np.ravel(predicted)[bad[0]]) * 1e12:.4g} ps "
                           "is at or below zero, so direct over predicted means nothing")


def derate(predicted, direct, points) -> Derate:
    """Late and early derate over matching predicted and direct delays in seconds; ties go to the first point."""
    predicted = np.asarray(predicted, dtype=float).ravel()
    direct = np.asarray(direct, dtype=float).ravel()
    if predicted.shape != direct.shape or len(points) != predicted.size:
        raise FindingError(f"a derate over {predicted.size} predicted delays, {direct.size} direct delays "
                           f"and {len(points)} points")
    if predicted.size == 0:
        raise FindingError("a derate needs at least one point")

    for name, values in (("predicted", predicted), ("direct", direct)):
        bad = np.flatnonzero(~np.isfinite(values))
        if len(bad):
            raise FindingError(f"{points[bad[0]]}: {name} delay is {values[bad[0]]!r}, so it has no ratio")
    positive(predicted, points)
    return Derate(*extremes(direct / predicted, points))


def extremes(values: np.ndarray, points) -> tuple[float, object, float, object]:
    """Largest value and its point, then smallest and its point; ties go to the first point."""
    late, early = int(np.argmax(values)), int(np.argmin(values))
    return float(values[late]), points[late], float(values[early]), points[early]


@dataclass(frozen=True)
class Pad:
    """Largest (late) and smallest (early) direct less predicted delay in seconds, with their points."""
    late:     float
    late_at:  Point
    early:    float
    early_at: Point


def pad(predicted, direct, points) -> Pad:
    """Late and early pad over matching predicted and direct delays in seconds; ties go to the first point."""
    difference = np.asarray(direct, dtype=float).ravel() - np.asarray(predicted, dtype=float).ravel()
    if len(points) != difference.size or difference.size == 0:
        raise FindingError(f"a pad over {difference.size} delays and {len(points)} points")
    bad = np.flatnonzero(~np.isfinite(difference))
    if len(bad):
        raise FindingError(f"{points[bad[0]]}: delay difference is {difference[bad[0]]!r}")
    return Pad(*extremes(difference, points))


@dataclass(frozen=True)
class ArcDerate:
    cell:    str
    arc:     str
    method:  str
    points:  int
    derate:  Derate | None     # over the points whose direct delay is at least RATIO_FLOOR
    pads:    Pad | None        # over the rest, in seconds


def family_derates(result: FindingResult) -> dict[str, list[ArcDerate]]:
    """Derates of the flow and the factor per family, cell and arc over every judged delay point."""
    gathered: dict[tuple[str, str, str, str], tuple[list, list, list]] = {}
    for block in result.blocks:
        if block.method not in DERATED or block.kind not in DELAY_KINDS:
            continue
        usable = block.usable
        predicted, direct, points = gathered.setdefault(
            (block.pair.family.label, block.cell, block.arc, block.method), ([], [], []))
        predicted.append(block.predicted[usable])
        direct.append(block.direct[usable])
        points += delay_points(block.cell, block.arc, block.kind, block.slews, block.loads, block.supplies_mv, usable)

    labels = list(dict.fromkeys(pair.family.label for pair in result.pairs))
    order = {method: number for number, method in enumerate(DERATED)}
    found: dict[str, list[ArcDerate]] = {}
    for (family, cell, arc, method) in sorted(gathered, key=lambda key: (labels.index(key[0]), key[1], key[2],
                                                                          order[key[3]])):
        predicted, direct, points = gathered[(family, cell, arc, method)]
        if not points:
            raise FindingError(f"{family} {method} derate of {short(cell)} {arc}: no judged delay point")
        predicted, direct = np.concatenate(predicted), np.concatenate(direct)

        # A ratio to a delay of a few picoseconds means nothing, so points whose
        # direct delay lies below RATIO_FLOOR get a pad in ps instead
        ratio = direct >= RATIO_FLOOR
        inside = [point for point, kept in zip(points, ratio) if kept]
        outside = [point for point, kept in zip(points, ratio) if not kept]
        try:
            bounds = derate(predicted[ratio], direct[ratio], inside) if inside else None
            pads = pad(predicted[~ratio], direct[~ratio], outside) if outside else None
        except FindingError as error:
            raise FindingError(f"{family} {method} derate: {error}") from None
        found.setdefault(family, []).append(ArcDerate(cell, arc, method, len(points), bounds, pads))
    return found


def family_span(result: FindingResult, label: str) -> str:
    family = next(pair.family for pair in result.pairs if pair.family.label == label)
    chosen = [pair for pair in result.pairs if pair.family is family]
    return f"{chosen[0].low_mv / 1000:.2f} to {chosen[-1].high_mv / 1000:.2f} V"


def derate_lines(result: FindingResult) -> list[str]:
    found = family_derates(result)
    lines = ["", "derates: direct over predicted cell_rise and cell_fall delay at every judged point of a family, "
                 "corner supplies included",
             "late above 1 under-predicts (optimistic for setup), early below 1 over-predicts (optimistic for hold)"]
    if not found:
        return lines + ["  no delay point was judged, so there is no derate"]

    heading = ("cell", "arc", "method", "points", "bound", "ratio", "verdict", "point")
    for label, rows in found.items():
        table = []
        for row in rows:
            bounds, pads = row.derate, row.pads
            if bounds is not None:
                table.append((short(row.cell), row.arc, row.method, str(row.points), "late", f"{bounds.late:.4f}",
                              bounds.setup, bounds.late_at.place))
                table.append(("", "", "", "", "early", f"{bounds.early:.4f}", bounds.hold, bounds.early_at.place))
            if pads is not None:
                first = bounds is None
                table.append((short(row.cell) if first else "", row.arc if first else "", row.method if first else "",
                              str(row.points) if first else "", "late pad", f"{pads.late * 1e12:+.2f} ps", "",
                              pads.late_at.place))
                table.append(("", "", "", "", "early pad", f"{pads.early * 1e12:+.2f} ps", "", pads.early_at.place))
        widths = [max(len(entry[column]) for entry in [heading] + table) for column in range(len(heading))]
        lines += ["", f"derates {label}, {family_span(result, label)}"]
        for entry in [heading] + table:
            cells = [text.rjust(width) if column in (3, 5) else text.ljust(width)
                     for column, (text, width) in enumerate(zip(entry, widths))]
            lines.append(("  " + "  ".join(cells)).rstrip())
    return lines


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

@dataclass
class Tally:
    counts:       np.ndarray
    extrapolated: int = 0
    missing:      int = 0
    rows:         list = field(default_factory=list)

    @property
    def judged(self) -> int:
        return int(self.counts.sum())

    @property
    def over(self) -> int:
        return int(self.counts[0] + self.counts[-1])


def tallies(result: FindingResult) -> dict[tuple[str, str, str], Tally]:
    """Histogram, left-out counts and worst points per cell, arc and method."""
    found: dict[tuple[str, str, str], Tally] = {}
    for block in result.blocks:
        key = (block.cell, block.arc, block.method)
        tally = found.setdefault(key, Tally(np.zeros(len(report.BIN_LABELS), dtype=int)))
        tally.counts += report.histogram(block.shares())
        tally.extrapolated += int(np.sum(block.extrapolated & ~block.missing))
        tally.missing += int(np.sum(block.missing))
        tally.rows = report.worst(tally.rows + block.rows(WORST), WORST)
    order = {method: number for number, method in enumerate(METHODS)}
    return dict(sorted(found.items(), key=lambda item: (item[0][0], item[0][1], order[item[0][2]])))


def report_lines(result: FindingResult) -> list[str]:
    lines = [f"supply interpolation, sample {result.sample}: {len(result.pairs)} supply pairs, "
             f"{len(result.cells)} cells, {result.calls} direct-run calls, {len(result.holes)} holes",
             "error = predicted - direct, as a share of the larger of 2 ps and 5% of the direct run; "
             "shown in ps where the direct value is under 40 ps, else in %",
             ""]
    for pair in result.pairs:
        lines.append(f"pair {pair.label}: supplies {', '.join(f'{mv / 1000:.2f}' for mv in pair.supplies_mv)} V")
    for factor in result.factors.values():
        lines.append(f"factor {factor.family}: K = {factor.value:.4f} /V from {factor.low.name} and "
                     f"{factor.high.name}, median of {factor.entries} entries")

    current = None
    for (cell, arc, method), tally in tallies(result).items():
        if (cell, arc) != current:
            current = (cell, arc)
            lines += ["", f"{short(cell)} {arc}"]
        lines += ["", f"  {method}: {METHODS[method]}",
                  f"    {tally.judged} points judged, {tally.over} over the bound, "
                  f"{tally.extrapolated} extrapolated and {tally.missing} without a direct value left out"]
        lines += report.histogram_lines(tally.counts, "    ")
        if tally.rows:
            lines += ["", f"    worst {len(tally.rows)}"] + report.worst_lines(tally.rows, "    ")

    lines += derate_lines(result)
    return lines + closing_lines(result, "left out of every column")


def summary_markdown(result: FindingResult, command: str, revision: str) -> str:
    lines = banner("supply_interpolation.md", "shipped supply corners against direct runs") + [
        "# Supply interpolation",
        "",
        "## 1 Run",
        "",
        f"The figures below were made by `{command}` at commit {revision}. "
        f"It covered {', '.join(short(cell) for cell in result.cells)} on "
        f"{', '.join(pair.label for pair in result.pairs)}, with direct runs at both corner supplies "
        f"and every {STEP_MV} mV between, in {result.calls} calls and with {len(result.holes)} holes.",
        "",
        "An error is the predicted value minus the direct ngspice run. It is judged against the larger of "
        "2 ps and 5% of the direct run, so a share above 1 misses. Points outside a shipped table's own "
        "index are extrapolated and are left out.",
        "",
        "## 2 Single scaling factor",
        "",
        "The factor K of a family is the median over every entry of (t_high / t_low - 1) / (V_high - V_low) "
        "between its end corners, and predicts t(V) = t_low (1 + K (V - V_low)). The table gives each family's factor.",
        "",
        "| family | end corners | K (1/V) | entries |",
        "|---|---|---:|---:|",
    ]
    for factor in result.factors.values():
        lines.append(f"| {factor.family} | {factor.low.name}, {factor.high.name} | {factor.value:.4f} | {factor.entries} |")
    lines += [
        "",
        "## 3 Errors",
        "",
        "The methods are the user's flow (`flow`), the direct runs at the corners interpolated the same way "
        "(`nonlinear`), each shipped table at its own supply (`kit`) and the single factor (`factor`). "
        "The table gives, per arc and method, the judged points, those over the bound and the worst one.",
        "",
        "| cell | arc | method | points | over bound | extrapolated | worst share | worst point |",
        "|---|---|---|---:|---:|---:|---:|---|",
    ]
    for (cell, arc, method), tally in tallies(result).items():
        if tally.rows:
            row = tally.rows[0]
            judged = row.judgement
            point = (f"{row.edge} {row.quantity}, slew {row.slew:.4g} ns, load {row.load:.4g} pF, "
                     f"{row.supply_mv / 1000:.2f} V, {report.celsius(row.temp)}, {judged.shown}")
            share = f"{judged.share:+.2f}"
        else:
            point, share = "-", "-"
        lines.append(f"| {short(cell)} | {arc} | {method} | {tally.judged} | {tally.over} | "
                     f"{tally.extrapolated} | {share} | {point} |")
    if result.apart:
        lines += ["", "These arcs are listed apart and have no column.", "",
                  "| cell | arc | reason |", "|---|---|---|"]
        lines += [f"| {short(cell)} | {arc} | {reason} |" for (cell, arc), reason in sorted(result.apart.items())]

    lines += [
        "",
        "## 4 Derates",
        "",
        "A derate is the direct delay over the predicted one. It is taken over every judged cell_rise and "
        "cell_fall point of a family at every supply run, the corner supplies included. "
        "The late derate is the largest ratio. Above 1 the method under-predicts the delay there, which is "
        "optimistic for setup, so the late derate must be applied to its delays. The early derate is the "
        "smallest ratio. Below 1 the method over-predicts the delay, which is optimistic for hold. "
        "A ratio is taken only where the direct delay is at least 40 ps. Below that the pad is the direct "
        "delay less the predicted one in ps, late the largest and early the smallest, because a ratio to a "
        "delay of a few picoseconds, or to a negative shipped entry, means nothing.",
    ]
    found = family_derates(result)
    if not found:
        lines += ["", "No delay point was judged, so there is no derate."]
    for number, (label, rows) in enumerate(found.items(), start=1):
        lines += [
            "",
            f"### 4.{number} {label}",
            "",
            f"The table gives the derates of {label} from {family_span(result, label)}.",
            "",
            "| cell | arc | method | points | late | late point | setup | early | early point | hold "
            "| late pad (ps) | late pad point | early pad (ps) | early pad point |",
            "|---|---|---|---:|---:|---|---|---:|---|---|---:|---|---:|---|",
        ]
        for row in rows:
            bounds, pads = row.derate, row.pads
            ratios = (f"{bounds.late:.4f} | {bounds.late_at.place} | {bounds.setup} | {bounds.early:.4f} | "
                      f"{bounds.early_at.place} | {bounds.hold}") if bounds else "- | - | - | - | - | -"
            padded = (f"{pads.late * 1e12:+.2f} | {pads.late_at.place} | {pads.early * 1e12:+.2f} | "
                      f"{pads.early_at.place}") if pads else "- | - | - | -"
            lines.append(f"| {short(row.cell)} | {row.arc} | {row.method} | {row.points} | {ratios} | {padded} |")
    return "\n".join(lines) + "\n"


def write_outputs(result: FindingResult, folder: Path, command: str, revision: str) -> list[Path]:
    folder = Path(folder)
    written = list(write_reports(result, folder, command, revision, report_lines, "supply_interpolation.md",
                                 summary_markdown))

    found = tallies(result)
    for method, description in METHODS.items():
        series = {f"{short(cell)} {arc}": tally.counts for (cell, arc, name), tally in found.items() if name == method}
        written.append(report.write_histogram_png(folder / f"{method}.png",
                                                  f"supply interpolation, {method}: {description}", series))
    return written


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def run(args) -> int:
    cells = list(args.cells) if args.cells else None

    def compute(kit, build):
        result = run_finding(kit, args.sample, build, Path(args.netlists), cells=cells, workers=args.jobs)

        # Derates are taken once here, so a failing one is reported by the command
        # before any file is written instead of breaking off the reports
        family_derates(result)
        return result

    return run_command("supply", args, command_text("supply", args.sample, cells), compute, COMMAND_ERRORS,
                       write_outputs, report_lines)
