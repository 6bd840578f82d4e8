# ---------------------------------------------------------------------------
# refine.py    index points added where the bound between points needs them
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from .table import Table, lookup

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# The specification's arc bound, and the share of it each axis may use
BOUND_PERCENT = 5.0
BOUND_PS      = 2.0
AXIS_SHARE    = 0.25

# Added points per axis before an arc is given up
MAX_ADDED = 16


class RefineError(Exception):
    pass


@dataclass
class Check:
    slew:  float
    load:  float
    where: str           # 'slew' or 'load': the axis whose interpolation is checked
    kind:  str
    table: float
    fresh: float
    limit: float

    @property
    def error(self) -> float:
        return abs(self.table - self.fresh)

    @property
    def misses(self) -> bool:
        return self.error > self.limit


@dataclass
class Refined:
    slews:        np.ndarray
    loads:        np.ndarray
    tables:       dict[str, np.ndarray]
    known:        dict = field(default_factory=dict, repr=False)
    added_slews:  list[float] = field(default_factory=list)
    added_loads:  list[float] = field(default_factory=list)
    rounds:       int = 0
    checked:      int = 0
    misses:       list[Check] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.misses

    def worst(self) -> Check | None:
        return max(self.misses, key=lambda check: check.error / check.limit, default=None)


def axis_limit(fresh: float, time_unit: float) -> float:
    """A quarter of the larger of 5% and 2 ps, in library time units."""
    return AXIS_SHARE * max(BOUND_PERCENT / 100.0 * abs(fresh), BOUND_PS * 1e-12 / time_unit)


def midpoints(axis: np.ndarray) -> np.ndarray:
    return (axis[:-1] + axis[1:]) / 2.0


def check_points(slews: np.ndarray, loads: np.ndarray) -> list[tuple[float, float]]:
    """Midpoints of every interval along every grid line, and every cell centre."""
    points = [(float(s), float(l)) for s in midpoints(slews) for l in loads]
    points += [(float(s), float(l)) for s in slews for l in midpoints(loads)]
    points += [(float(s), float(l)) for s in midpoints(slews) for l in midpoints(loads)]
    return points


def axis_checks(slews: np.ndarray, loads: np.ndarray, tables: dict, known: dict, time_unit: float,
                kinds=KINDS, floor: float = 0.0) -> list[Check]:
    """Interpolation error of each axis at every midpoint, on grid lines and on middle lines.

    On a grid line the table itself is read. On the middle line of an interval
    the two fresh neighbours along the axis are averaged instead, so that each
    axis is judged alone at a cell centre, where the two axis errors add.
    """
    slew_mid, load_mid = midpoints(slews), midpoints(loads)
    checks = []

    def add(slew, load, where, kind, estimate):
        fresh = known[(slew, load)][kind]
        checks.append(Check(slew, load, where, kind, estimate, fresh, max(floor, axis_limit(fresh, time_unit))))

    for kind in kinds:
        for i, slew in enumerate(slew_mid):
            for load in loads:
                add(float(slew), float(load), "slew", kind, lookup(tables[kind], slew, load))
            for j, load in enumerate(load_mid):
                ends = [known[(float(slews[i + k]), float(load))][kind] for k in (0, 1)]
                add(float(slew), float(load), "slew", kind, (ends[0] + ends[1]) / 2.0)
        for j, load in enumerate(load_mid):
            for slew in slews:
                add(float(slew), float(load), "load", kind, lookup(tables[kind], slew, load))
            for i, slew in enumerate(slew_mid):
                ends = [known[(float(slew), float(loads[j + k]))][kind] for k in (0, 1)]
                add(float(slew), float(load), "load", kind, (ends[0] + ends[1]) / 2.0)
    return checks


def grid_values(known: dict, slews: np.ndarray, loads: np.ndarray, kind: str) -> np.ndarray:
    values = np.empty((len(slews), len(loads)))
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            point = (float(slew), float(load))
            if point not in known:
                raise RefineError(f"no measured value at slew {slew:g}, load {load:g}")
            values[i, j] = known[point][kind]
    return values


def split_points(axis: np.ndarray, misses: list[Check], coordinate: str) -> list[float]:
    """Points that split every interval holding a miss into pieces small enough to meet the limit.

    The bilinear error of a smooth table falls with the square of the interval,
    so an interval that misses by a ratio r is cut into ceil(sqrt(r)) pieces,
    and at least into halves.
    """
    ratios: dict[int, float] = {}
    for check in misses:
        if check.where != coordinate:
            continue
        value = getattr(check, coordinate)
        interval = int(np.searchsorted(axis, value)) - 1
        ratios[interval] = max(ratios.get(interval, 0.0), check.error / check.limit)
    points = []
    for interval, ratio in ratios.items():
        low, high = float(axis[interval]), float(axis[interval + 1])
        pieces = max(2, math.ceil(math.sqrt(ratio)))
        points += [low + (high - low) * k / pieces for k in range(1, pieces)]
    return sorted(points)


def refine(slews, loads, measure, time_unit: float, max_added: int = MAX_ADDED, kinds=KINDS,
           floor: float = 0.0, staged: bool = False) -> Refined:
    """Add index points until the table meets a quarter of the bound at every check point.

    measure(points) takes a list of (slew, load) and returns a dict from each
    point to its values by table kind, in library units. A miss no larger than
    floor (library time units) adds no point, which keeps a searched value's
    own resolution from driving the refinement. Staged, each round measures its
    grid points before its check points, so a search can start the checks from
    the grid.
    """
    slews = np.array(sorted(float(s) for s in slews))
    loads = np.array(sorted(float(l) for l in loads))
    if len(slews) < 2 or len(loads) < 2:
        raise RefineError("refinement needs at least two points on each axis")
    known: dict = {}

    def run(points):
        wanted = [point for point in points if point not in known]
        if wanted:
            found = measure(wanted)
            missing = [point for point in wanted if point not in found]
            if missing:
                raise RefineError(f"measurement returned no value at {missing[0]}")
            known.update(found)

    base = len(slews) * len(loads)
    result = Refined(slews, loads, {}, known)

    while True:
        result.rounds += 1
        points = check_points(slews, loads)
        grid = [(float(s), float(l)) for s in slews for l in loads]
        if staged:
            run(grid)
            run(points)
        else:
            run(grid + points)
        tables = {kind: Table(slews, loads, grid_values(known, slews, loads, kind)) for kind in kinds}
        checks = axis_checks(slews, loads, tables, known, time_unit, kinds, floor)
        result.checked = len(known) - base
        misses = [check for check in checks if check.misses]

        new_slews = split_points(slews, misses, "slew")
        new_loads = split_points(loads, misses, "load")
        if not misses or (len(result.added_slews) + len(new_slews) > max_added
                          or len(result.added_loads) + len(new_loads) > max_added):
            result.slews, result.loads = slews, loads
            result.tables = {kind: table.values for kind, table in tables.items()}
            result.misses = misses
            return result

        result.added_slews += new_slews
        result.added_loads += new_loads
        slews = np.array(sorted(set(slews.tolist()) | set(new_slews)))
        loads = np.array(sorted(set(loads.tolist()) | set(new_loads)))
