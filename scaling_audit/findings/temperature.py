# ---------------------------------------------------------------------------
# temperature.py    temperature slope and inversion of every arc
# ---------------------------------------------------------------------------

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import sweeps
from ..benches.bench import edges_per_point
from ..cells import AUDITED
from ..characterise import TABLE_EDGE
from ..corners import SHIPPED, TEMP_HIGH, TEMP_LOW, CornerError, parse_corner
from ..kit import short
from ..liberty.read import TABLE_KINDS
from ..simulate import run_all
from ..sweeps import deck_groups
from . import report
from .scaffold import (COMMAND_ERRORS, MAPPING, MODEL_LOAD, TRANSIENT_COST, FindingError, banner, children_seconds,
                       closing_lines, command_text, input_edges, kind_sources, run_command, write_reports)
from .shipped import (DELAY_KINDS, ShippedCorner, arc_in, evaluation_points, outside, read_at, read_corner,
                      sample_positions, shipped_file, spread_positions)

TEMPS        = (-40.0, -20.0, 0.0, 25.0, 55.0, 85.0, 100.0, 125.0)    # fitted (C)
ENDS         = (-40.0, 125.0)      # first pass, and the inversion's coldest and hottest
BEYOND       = (-55.0, 150.0)      # run by the full sample, flagged extrapolated (C)
DROP_FLOOR   = 2e-12               # inversion needs a fall of more than this (s)
DROP_SHARE   = 0.01                # and more than this share of the cold delay
SEARCH_STEPS = 3                   # decks of each sign-change bisection
SEARCH_STEP_MV = 10                # bisection supplies are whole multiples of this
WORST        = 5
FULL_ALLOWANCE = 10000.0           # core-s of the full sample

# Histogram bins (%/C)
SLOPE_EDGES      = (-0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2, 0.4)
DIFFERENCE_EDGES = (-0.1, -0.05, -0.02, 0.0, 0.02, 0.05, 0.1)
SLOPE_LABELS      = report.bin_labels(SLOPE_EDGES, "%/C")
DIFFERENCE_LABELS = report.bin_labels(DIFFERENCE_EDGES, "%/C")


def default_cells() -> list[str]:
    return list(AUDITED + MAPPING)


def in_range(temp: float) -> bool:
    return TEMP_LOW <= temp <= TEMP_HIGH


# ---------------------------------------------------------------------------
# Shipped supplies and temperatures
# ---------------------------------------------------------------------------

def shipped_corners(process: str) -> list:
    corners = [parse_corner(name) for name in SHIPPED if name.startswith(process + "_")]
    if not corners:
        raise FindingError(f"no shipped {process} corner")
    return corners


def shipped_supplies(process: str) -> list[float]:
    return sorted({corner.vdd for corner in shipped_corners(process)})


def kit_pairs(process: str) -> dict[float, tuple[str, str]]:
    """Supply to its coldest and hottest shipped corner, wherever two temperatures share a supply."""
    found = {}
    for vdd in shipped_supplies(process):
        same = sorted((corner for corner in shipped_corners(process) if corner.vdd == vdd), key=lambda c: c.temp)
        if len(same) > 1:
            found[vdd] = (same[0].name, same[-1].name)
    return found


def point_corners(process: str) -> tuple[str, str]:
    """Corners whose tables give a process's evaluation points.

    These are the lowest and highest supply at the coldest shipped temperature,
    or, where that temperature ships one supply, that corner and the same
    supply at the hottest temperature.
    """
    corners = shipped_corners(process)
    cold = min(corner.temp for corner in corners)
    family = sorted((corner for corner in corners if corner.temp == cold), key=lambda c: c.vdd)
    if len(family) > 1:
        return family[0].name, family[-1].name
    hot = max(corner.temp for corner in corners)
    other = [corner for corner in corners if corner.temp == hot and corner.vdd == family[0].vdd]
    if hot == cold or not other:
        raise FindingError(f"{process}: one shipped corner, so there are no evaluation points")
    return family[0].name, other[0].name


def chosen_points(slews, loads, layout: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Slews, loads and the [slew, load] mask of the points a sample runs."""
    if layout == "diagonal":
        rows, columns = sample_positions(len(slews)), sample_positions(len(loads))
        mask = np.zeros((len(rows), len(columns)), dtype=bool)
        for k in range(max(len(rows), len(columns))):
            mask[min(k, len(rows) - 1), min(k, len(columns) - 1)] = True
    elif layout == "grid":
        rows, columns = spread_positions(len(slews), 4), spread_positions(len(loads), 4)
        mask = np.ones((len(rows), len(columns)), dtype=bool)
    else:
        raise FindingError(f"unknown point layout '{layout}'")
    return np.asarray(slews)[rows], np.asarray(loads)[columns], mask


# ---------------------------------------------------------------------------
# Figures of one point
# ---------------------------------------------------------------------------

def fitted_slope(temps, delays) -> float:
    """Least-squares slope of delay against temperature, in seconds per degree."""
    temps = np.asarray(temps, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if len(temps) < 2 or len(temps) != len(delays):
        raise FindingError(f"a slope needs two or more temperatures with a delay each, got {len(temps)} "
                           f"temperatures and {len(delays)} delays")
    if not np.all(np.isfinite(delays)):
        raise FindingError("a slope over a missing delay")
    centred = temps - temps.mean()
    return float(np.sum(centred * (delays - delays.mean())) / np.sum(centred ** 2))


def percent_per_degree(slope, delays) -> float:
    """A slope as a share of the mean delay it was taken over, in % per degree."""
    mean = float(np.mean(delays))
    return float("nan") if mean == 0 else 100.0 * slope / abs(mean)


def inverts(cold: float, hot: float) -> bool:
    """True where the delay falls from the coldest to the hottest run by more than 2 ps and 1%."""
    if not (np.isfinite(cold) and np.isfinite(hot)):
        raise FindingError(f"inversion of a missing delay ({cold!r}, {hot!r})")
    drop = cold - hot
    return drop > DROP_FLOOR and drop > DROP_SHARE * abs(cold)


def single_sources(arc) -> bool:
    """True where each table kind has one source, so every side state runs and none is chosen."""
    return all(len(sources) == 1 for sources in kind_sources(arc).values())


def slowest_states(delay: np.ndarray, mask: np.ndarray) -> np.ndarray:
    """Side state of each [slew, load] point with the largest mean delay over both edges.

    delay is [temperature, supply, state, input edge, slew, load] from the
    first pass. Ties go to the lower state number.
    """
    mean = np.mean(delay, axis=(0, 1, 3))
    chosen = np.full(mask.shape, -1, dtype=int)
    for i, j in zip(*np.nonzero(mask)):
        scores = mean[:, i, j]
        if not np.all(np.isfinite(scores)):
            raise FindingError(f"first pass has no delay of some side state at point {i}, {j}")
        chosen[i, j] = int(np.argmax(scores))
    return chosen


# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Sample:
    name:     str
    cells:    tuple[str, ...] | None                  # None takes default_cells()
    supplies: tuple[tuple[str, float], ...] | None    # None takes every shipped supply of every process
    layout:   str                                     # diagonal: three points; grid: 4 by 4
    beyond:   bool                                    # also run the flagged temperatures
    search:   bool                                    # bisect supplies where the median slope turns


SAMPLES = {
    "ci":   Sample("ci", ("inv_1", "mux2i_1", "clkbuf_8"), (("ss", 1.40), ("ss", 1.60), ("tt", 1.80)),
                   "diagonal", False, False),
    "full": Sample("full", None, None, "grid", True, True),
}


def sample_supplies(sample: Sample) -> dict[str, list[float]]:
    if sample.supplies is None:
        return {process: shipped_supplies(process) for process in ("ss", "tt", "ff")}
    found: dict[str, list[float]] = {}
    for process, vdd in sample.supplies:
        if vdd not in shipped_supplies(process):
            raise FindingError(f"sample {sample.name} names {process} {vdd:.2f} V, which is not shipped")
        found.setdefault(process, []).append(vdd)
    return {process: sorted(values) for process, values in found.items()}


def run_temperatures(sample: Sample) -> list[float]:
    return sorted(TEMPS + (BEYOND if sample.beyond else ()))


# ---------------------------------------------------------------------------
# Plan and runs
# ---------------------------------------------------------------------------

@dataclass
class ArcRun:
    """Direct runs of one arc on one process."""
    cell:     str
    arc:      str
    shipped:  object                 # ShippedArc of the point corner
    process:  str
    supplies: list[float]
    temps:    list[float]
    slews:    np.ndarray
    loads:    np.ndarray
    mask:     np.ndarray             # [slew, load]
    states:   np.ndarray | None = None    # [slew, load] chosen side state
    # [temperature, supply, state, input edge, slew, load], seconds
    delay:      np.ndarray | None = None
    transition: np.ndarray | None = None
    holes:    list[str] = field(default_factory=list)

    @property
    def where(self) -> str:
        return f"{short(self.cell)} {self.arc} {self.process}"

    @property
    def nstates(self) -> int:
        return len(self.shipped.arc.side_states)

    @property
    def chooses(self) -> bool:
        """Whether a first pass picks one side state a point."""
        return not single_sources(self.shipped.arc)

    def source(self, kind: str, i: int, j: int) -> tuple[int, int]:
        """Side state and input edge that give a kind at a point."""
        sources = kind_sources(self.shipped.arc)[kind]
        if not self.chooses:
            return sources[0]
        state = int(self.states[i, j])
        edges = dict(sources)
        if state not in edges:
            raise FindingError(f"{self.where}: chosen state {self.shipped.arc.side_states[state].label} "
                               f"gives no {kind}")
        return state, edges[state]


@dataclass
class DeckJob:
    run:      ArcRun
    temps:    tuple[float, ...]
    supplies: tuple[float, ...]
    wanted:   np.ndarray             # [state, slew, load]


def deck_jobs(run: ArcRun, temps, wanted: np.ndarray, supplies=None) -> list[DeckJob]:
    supplies = run.supplies if supplies is None else supplies
    per_sweep = edges_per_point(run.shipped.arc) * int(np.count_nonzero(wanted))
    return [DeckJob(run, group_temps, group_supplies, wanted)
            for group_temps, group_supplies in deck_groups(temps, supplies, per_sweep)]


def all_states(run: ArcRun) -> np.ndarray:
    return np.broadcast_to(run.mask, (run.nstates,) + run.mask.shape).copy()


def chosen_wanted(run: ArcRun) -> np.ndarray:
    if not run.chooses:
        return all_states(run)
    wanted = np.zeros((run.nstates,) + run.mask.shape, dtype=bool)
    for i, j in zip(*np.nonzero(run.mask)):
        wanted[run.states[i, j], i, j] = True
    return wanted


def first_temps(run: ArcRun) -> list[float]:
    return list(ENDS) if run.chooses else []


def first_supplies(run: ArcRun) -> list[float]:
    """Lowest and highest supply of the process, where the first pass runs."""
    return sorted({run.supplies[0], run.supplies[-1]})


def middle_supplies(run: ArcRun) -> list[float]:
    """Supplies that the first pass leaves out, which run its temperatures in the second."""
    if not first_temps(run):
        return []
    return [volts for volts in run.supplies if volts not in first_supplies(run)]


def second_temps(run: ArcRun) -> list[float]:
    done = first_temps(run)
    return [temp for temp in run.temps if temp not in done]


class Counter:
    def __init__(self):
        self.decks = 0
        self.transients = 0
        self.seconds = 0.0


def take_deck(job: DeckJob, outcome, counter: Counter) -> None:
    """Check one deck's result and store it in its arc's arrays."""
    run = job.run
    where = f"{run.where} {', '.join(report.celsius(temp) for temp in job.temps)}"
    temps = tuple(float(temp) for temp in getattr(outcome, "temps", ()))
    if temps != tuple(job.temps):
        missing = [report.celsius(temp) for temp in job.temps if temp not in temps]
        raise FindingError(f"{where}: direct runs gave temperatures {[report.celsius(t) for t in temps]}, "
                           f"so there is no run at {', '.join(missing) or 'the asked order'}")
    supplies = tuple(float(volts) for volts in getattr(outcome, "supplies", ()))
    if len(supplies) != len(job.supplies) or not np.allclose(supplies, job.supplies, rtol=0, atol=1e-9):
        raise FindingError(f"{where}: direct runs swept {list(supplies)} V, not {list(job.supplies)} V")
    shape = (len(job.temps), len(job.supplies), run.nstates, 2, len(run.slews), len(run.loads))
    holes = [f"{run.where}: {hole}" for hole in getattr(outcome, "holes", [])]
    rows = [run.temps.index(temp) for temp in job.temps]
    columns = [run.supplies.index(volts) for volts in job.supplies]
    for name in ("delay", "transition"):
        values = np.asarray(getattr(outcome, name), dtype=float)
        if values.shape != shape:
            raise FindingError(f"{where}: direct {name} values have shape {values.shape}, not {shape}")
        inside = np.moveaxis(values, 3, 2)[:, :, input_edges(run.shipped.arc)][:, :, :, job.wanted]
        if not holes and not np.all(np.isfinite(inside)):
            raise FindingError(f"{where}: direct runs gave a non-finite {name} but named no hole")
        store = getattr(run, name)
        for a, row in enumerate(rows):
            for b, column in enumerate(columns):
                for edge in range(2):
                    store[row, column][:, edge][job.wanted] = values[a, b, :, edge][job.wanted]
    run.holes += holes
    counter.decks += 1
    counter.transients += int(getattr(outcome, "transients", 0))
    counter.seconds += float(getattr(outcome, "seconds", 0.0))


def run_decks(jobs: list[DeckJob], deck, kit, netlists: Path, build: Path, workers, label: str,
              counter: Counter) -> None:
    def one(job: DeckJob):
        run = job.run
        return deck(kit, run.process, job.temps, job.supplies, run.cell, run.shipped.arc, run.slews, run.loads,
                    netlists, build, job.wanted)

    for job, outcome in zip(jobs, run_all(jobs, one, workers, label)):
        take_deck(job, outcome, counter)


# ---------------------------------------------------------------------------
# Figures of one arc
# ---------------------------------------------------------------------------

@dataclass
class Figures:
    """Figures of one arc, table kind and process, each [supply, slew, load]."""
    cell:      str
    arc:       str
    kind:      str
    process:   str
    supplies:  list[float]
    temps:     list[float]
    slews:     np.ndarray
    loads:     np.ndarray
    mask:      np.ndarray
    states:    list[str]             # chosen side state label per masked point
    values:    np.ndarray            # [temperature, supply, slew, load], s
    slope:     np.ndarray            # s/C
    percent:   np.ndarray            # %/C
    kit:       np.ndarray            # s/C, NaN without a kit pair
    kit_percent:    np.ndarray
    direct:    np.ndarray            # s/C over the kit pair's temperatures
    direct_percent: np.ndarray
    kit_outside: np.ndarray          # point outside either shipped table's index
    inverted:  np.ndarray
    kit_temps: dict[float, tuple[float, float]] = field(default_factory=dict)

    @property
    def fitted(self) -> np.ndarray:
        return np.isfinite(self.slope) & self.mask[None]

    @property
    def compared(self) -> np.ndarray:
        return np.isfinite(self.kit) & np.isfinite(self.direct) & ~self.kit_outside & self.mask[None]


def figures_of(run: ArcRun, kind: str, shipped: dict[str, ShippedCorner], unit: float) -> Figures:
    source = run.delay if kind.startswith("cell_") else run.transition
    shape = (len(run.supplies), len(run.slews), len(run.loads))
    values = np.full((len(run.temps),) + shape, np.nan)
    labels = []
    for i, j in zip(*np.nonzero(run.mask)):
        state, edge = run.source(kind, i, j)
        labels.append(run.shipped.arc.side_states[state].label)
        values[:, :, i, j] = source[:, :, state, edge, i, j]

    fitted = [k for k, temp in enumerate(run.temps) if in_range(temp)]
    fit_temps = [run.temps[k] for k in fitted]
    slope = np.full(shape, np.nan)
    percent = np.full(shape, np.nan)
    inverted = np.zeros(shape, dtype=bool)
    cold, hot = run.temps.index(ENDS[0]), run.temps.index(ENDS[1])
    for v in range(len(run.supplies)):
        for i, j in zip(*np.nonzero(run.mask)):
            delays = values[fitted, v, i, j]
            if not np.all(np.isfinite(delays)):
                missing = [report.celsius(run.temps[k]) for k in fitted if not np.isfinite(values[k, v, i, j])]
                raise FindingError(f"{run.where} {kind} at {run.supplies[v]:.2f} V, slew {run.slews[i]:.5g}, "
                                   f"load {run.loads[j]:.5g}: no delay at {', '.join(missing)} and no hole named")
            slope[v, i, j] = fitted_slope(fit_temps, delays)
            percent[v, i, j] = percent_per_degree(slope[v, i, j], delays)
            if kind in DELAY_KINDS:
                inverted[v, i, j] = inverts(values[cold, v, i, j], values[hot, v, i, j])

    kit = np.full(shape, np.nan)
    kit_percent = np.full(shape, np.nan)
    direct = np.full(shape, np.nan)
    direct_percent = np.full(shape, np.nan)
    kit_outside = np.zeros(shape, dtype=bool)
    kit_temps = {}
    pairs = kit_pairs(run.process)
    key = (run.cell, run.arc)
    for v, vdd in enumerate(run.supplies):
        if vdd not in pairs:
            continue
        cold_corner, hot_corner = shipped[pairs[vdd][0]], shipped[pairs[vdd][1]]
        t_cold, t_hot = cold_corner.corner.temp, hot_corner.corner.temp
        kit_temps[vdd] = (t_cold, t_hot)
        cold_table = arc_in(cold_corner, key).tables[kind]
        hot_table = arc_in(hot_corner, key).tables[kind]
        low = read_at(cold_table, run.slews, run.loads) * unit
        high = read_at(hot_table, run.slews, run.loads) * unit
        kit[v] = np.where(run.mask, (high - low) / (t_hot - t_cold), np.nan)
        kit_percent[v] = np.where(run.mask, 100.0 * kit[v] / np.abs(0.5 * (low + high)), np.nan)
        kit_outside[v] = outside(cold_table, run.slews, run.loads) | outside(hot_table, run.slews, run.loads)
        if t_cold not in run.temps or t_hot not in run.temps:
            raise FindingError(f"{run.where}: no direct run at {t_cold:g} or {t_hot:g} C for the kit slope")
        first, second = values[run.temps.index(t_cold), v], values[run.temps.index(t_hot), v]
        direct[v] = (second - first) / (t_hot - t_cold)
        direct_percent[v] = 100.0 * direct[v] / np.abs(0.5 * (first + second))
    return Figures(run.cell, run.arc, kind, run.process, list(run.supplies), list(run.temps), run.slews, run.loads,
                   run.mask, labels, values, slope, percent, kit, kit_percent, direct, direct_percent, kit_outside,
                   inverted, kit_temps)


@dataclass
class SignChange:
    process:  str
    kind:     str
    low:      float     # V
    high:     float
    low_slope:  float   # s/C
    high_slope: float
    searched: int = 0   # bisection decks run


@dataclass(frozen=True)
class SlopeRow:
    """One point of the kit comparison, slopes in s/C and %/C."""
    cell:     str
    arc:      str
    kind:     str
    process:  str
    supply:   float
    slew:     float
    load:     float
    state:    str
    kit:      float
    direct:   float
    kit_percent:    float
    direct_percent: float
    temps:    tuple[float, float]
    delays:   tuple[tuple[float, float], ...] = ()    # (temperature, delay) of every run

    @property
    def difference(self) -> float:
        return self.kit_percent - self.direct_percent

    @property
    def key(self) -> tuple:
        return (self.cell, self.arc, self.kind, self.process, self.supply, self.slew, self.load)


def worst_slopes(rows, count: int = WORST) -> list[SlopeRow]:
    """Rows of largest kit against direct difference in %/C; ties go to the smaller key."""
    return sorted(rows, key=lambda row: (-abs(row.difference), row.key))[:count]


def slope_rows(found: Figures) -> list[SlopeRow]:
    """Points of one figure set beside the kit, with the direct value at every temperature run."""
    rows = []
    points = list(zip(*np.nonzero(found.mask)))
    for v, vdd in enumerate(found.supplies):
        for number, (i, j) in enumerate(points):
            if not found.compared[v, i, j]:
                continue
            delays = tuple((temp, float(found.values[k, v, i, j])) for k, temp in enumerate(found.temps))
            rows.append(SlopeRow(found.cell, found.arc, found.kind, found.process, vdd, float(found.slews[i]),
                                 float(found.loads[j]), found.states[number], float(found.kit[v, i, j]),
                                 float(found.direct[v, i, j]), float(found.kit_percent[v, i, j]),
                                 float(found.direct_percent[v, i, j]), found.kit_temps[vdd], delays))
    return rows


# ---------------------------------------------------------------------------
# Figures of one kind
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class WorstTemperature:
    temps:  tuple[float, ...]        # tied temperatures, coldest first
    peaks:  int                      # points that peak at each of them
    points: int


def worst_temperature(temps, delays) -> WorstTemperature:
    """Temperature at which most points of one arc, kind and supply reach their largest delay.

    delays is [temperature, point]. Each point peaks at the temperature of its
    largest delay, the coldest of equal ones. The arc is worst at the
    temperature where the most points peak, which is the corner to sign it off
    at, and the count of those points tells how far the others agree. Every
    temperature that ties for the most points is given.
    """
    temps = np.asarray(temps, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 2 or delays.shape[0] != len(temps) or delays.shape[1] == 0:
        raise FindingError(f"a worst temperature needs a delay at each of {len(temps)} temperatures for one or more "
                           f"points, got shape {delays.shape}")
    if not np.all(np.isfinite(delays)):
        raise FindingError("a worst temperature over a missing delay")
    order = np.argsort(temps, kind="stable")
    temps, delays = temps[order], delays[order]
    peaks = np.bincount(np.argmax(delays, axis=0), minlength=len(temps))
    most = int(peaks.max())
    return WorstTemperature(tuple(float(temp) for temp in temps[peaks == most]), most, delays.shape[1])


def worst_temperatures(found: Figures) -> dict[float, WorstTemperature]:
    """Supply to the worst fitted temperature of one figure set."""
    fitted = [k for k, temp in enumerate(found.temps) if in_range(temp)]
    temps = [found.temps[k] for k in fitted]
    return {vdd: worst_temperature(temps, found.values[fitted, v][:, found.mask])
            for v, vdd in enumerate(found.supplies)}


def median_slope(found: Figures, supply_index: int) -> float:
    """Median fitted slope over the points of one figure set at one supply."""
    values = found.slope[supply_index][found.mask]
    values = values[np.isfinite(values)]
    return float(np.median(values)) if values.size else float("nan")


def sign_changes(process: str, kind: str, supplies, medians) -> list[SignChange]:
    """Neighbouring supplies between which the median slope of one kind changes sign, lowest first."""
    pairs = sorted(zip((float(volts) for volts in supplies), (float(median) for median in medians)),
                   key=lambda pair: pair[0])
    found = []
    for (low, low_slope), (high, high_slope) in zip(pairs, pairs[1:]):
        if np.isfinite(low_slope) and np.isfinite(high_slope) and np.sign(low_slope) != np.sign(high_slope):
            found.append(SignChange(process, kind, low, high, low_slope, high_slope))
    return found


def kit_ratio(kit, direct) -> tuple[float | None, str]:
    """Median kit slope over median direct slope of the same points, or None and the reason.

    A point missing either slope (None or NaN) is not beside the kit and is left out.
    """
    kit = np.asarray(kit, dtype=float)
    direct = np.asarray(direct, dtype=float)
    if kit.shape != direct.shape:
        raise FindingError(f"kit ratio over {kit.size} kit and {direct.size} direct slopes")
    both = np.isfinite(kit) & np.isfinite(direct)
    kit, direct = kit[both], direct[both]
    if kit.size == 0:
        return None, "no kit pair"
    below = float(np.median(direct))
    if below == 0:
        return None, "direct median zero"
    return float(np.median(kit)) / below, ""


def ratio_text(kit, direct) -> str:
    ratio, reason = kit_ratio(kit, direct)
    if ratio is not None:
        return f"{ratio:.2f}"
    return "-" if reason == "no kit pair" else f"- ({reason})"


def inverted_at(found: Figures) -> list[tuple[float, int]]:
    """Supplies with inverted points of one figure set, and the count at each."""
    counts = found.inverted.sum(axis=(1, 2))
    return [(vdd, int(count)) for vdd, count in zip(found.supplies, counts) if count]


# ---------------------------------------------------------------------------
# Whole finding
# ---------------------------------------------------------------------------

@dataclass
class FindingResult:
    sample:    str
    cells:     list[str]
    supplies:  dict[str, list[float]]
    temps:     list[float]
    runs:      list[ArcRun] = field(default_factory=list)
    figures:   list[Figures] = field(default_factory=list)
    # (cell, arc, process, kind) of every delay figure set, empty where the median keeps its sign
    changes:   dict[tuple[str, str, str, str], list[SignChange]] = field(default_factory=dict)
    searched:  bool = False
    holes:     list[str] = field(default_factory=list)
    counter:   Counter = field(default_factory=Counter)
    first_decks: int = 0
    core_seconds: float = 0.0
    estimate:  float = 0.0
    apart:     dict[tuple[str, str], str] = field(default_factory=dict)


def estimate_seconds(runs: list[ArcRun], short_names: dict[str, str], search: bool) -> tuple[int, int, float]:
    """Decks, transients and core-s of a plan, with one side state a point after the first pass.

    The search is counted as one sign change a process with more than one
    supply, each bisection deck over the fitted temperatures.
    """
    decks, transients, seconds = 0, 0, 0.0
    for run in runs:
        cost = TRANSIENT_COST.get(short_names[run.cell], max(TRANSIENT_COST.values()))
        points = int(np.count_nonzero(run.mask))
        edges = edges_per_point(run.shipped.arc)
        kept = edges * points * (1 if run.chooses else run.nstates)
        passes = [(first_temps(run), first_supplies(run), edges * points * run.nstates),
                  (second_temps(run), run.supplies, kept),
                  (first_temps(run) if middle_supplies(run) else [], middle_supplies(run), kept)]
        if search and len(run.supplies) > 1:
            passes += [([temp for temp in run.temps if in_range(temp)], [run.supplies[0]], kept)] * SEARCH_STEPS
        for temps, supplies, per_sweep in passes:
            if not temps:
                continue
            count = len(deck_groups(temps, supplies, per_sweep))
            decks += count
            transients += per_sweep * len(temps) * len(supplies)
            seconds += count * MODEL_LOAD + per_sweep * len(temps) * len(supplies) * cost
    return decks, transients, seconds


def run_finding(kit, sample: str, build: Path, netlists: Path, deck=None, cells=None,
                workers: int | None = None, announce=print) -> FindingResult:
    if sample not in SAMPLES:
        raise FindingError(f"unknown sample '{sample}' (known: {', '.join(SAMPLES)})")
    chosen = SAMPLES[sample]
    if deck is None:
        deck = sweeps.direct_deck
    cells = list(chosen.cells or default_cells()) if cells is None else list(cells)
    if not cells:
        raise FindingError("no cells to audit")
    names = [kit.cell_name(cell) for cell in cells]
    short_names = dict(zip(names, cells))
    supplies = sample_supplies(chosen)
    temps = run_temperatures(chosen)

    # Shipped tables
    shipped: dict[str, ShippedCorner] = {}
    wanted_corners = []
    for process, values in supplies.items():
        wanted_corners += list(point_corners(process))
        wanted_corners += [name for vdd in values for name in kit_pairs(process).get(vdd, ())]
    for name in dict.fromkeys(wanted_corners):
        shipped[name] = read_corner(shipped_file(kit, name), name, names)
    units = {(corner.header.time_unit, corner.header.capacitance_unit) for corner in shipped.values()}
    if len(units) != 1:
        raise FindingError(f"shipped corners differ in time or capacitance unit: {sorted(units)}")

    # Evaluation points of each arc and process
    result = FindingResult(sample, names, supplies, temps)
    for corner in shipped.values():
        result.apart.update(corner.apart)
    for process, values in supplies.items():
        low_name, high_name = point_corners(process)
        low, high = shipped[low_name], shipped[high_name]
        for key in sorted(low.arcs):
            low_arc, high_arc = arc_in(low, key), arc_in(high, key)
            try:
                slews, loads = evaluation_points(low_arc.tables["cell_rise"], high_arc.tables["cell_rise"])
            except FindingError as error:
                raise FindingError(f"{process}: {key[0]} {key[1]}: {error}") from None
            slews, loads, mask = chosen_points(slews, loads, chosen.layout)
            nstates = len(low_arc.arc.side_states)
            edges = (len(temps), len(values), nstates, 2, len(slews), len(loads))
            result.runs.append(ArcRun(key[0], key[1], low_arc, process, list(values), list(temps), slews, loads,
                                      mask, None, np.full(edges, np.nan), np.full(edges, np.nan)))

    decks, transients, seconds = estimate_seconds(result.runs, short_names, chosen.search)
    result.estimate = seconds
    announce(f"temperature finding, sample {sample}: about {decks} decks, {transients} transients and "
             f"{seconds:.0f} core-s estimated before the run")
    if sample == "full" and seconds > FULL_ALLOWANCE:
        announce(f"temperature finding: the estimate is above the full sample's {FULL_ALLOWANCE:.0f} core-s")

    began = children_seconds()
    counter = result.counter

    # First pass: every side state at the end temperatures and supplies
    jobs = [job for run in result.runs if first_temps(run)
            for job in deck_jobs(run, first_temps(run), all_states(run), first_supplies(run))]
    run_decks(jobs, deck, kit, netlists, build, workers, "temperature first-pass decks", counter)
    result.first_decks = counter.decks
    for run in result.runs:
        if run.holes:
            continue
        if first_temps(run):
            ends = [run.temps.index(temp) for temp in ENDS]
            columns = [run.supplies.index(volts) for volts in first_supplies(run)]
            run.states = slowest_states(run.delay[ends][:, columns], run.mask)
        else:
            run.states = np.where(run.mask, 0, -1)

    # Second pass: the chosen state at the other temperatures, and at the end
    # temperatures on the supplies that the first pass left out
    jobs = [job for run in result.runs if not run.holes and second_temps(run)
            for job in deck_jobs(run, second_temps(run), chosen_wanted(run))]
    jobs += [job for run in result.runs if not run.holes and middle_supplies(run)
             for job in deck_jobs(run, first_temps(run), chosen_wanted(run), middle_supplies(run))]
    run_decks(jobs, deck, kit, netlists, build, workers, "temperature decks", counter)

    unit = next(iter(shipped.values())).header.time_unit
    for run in result.runs:
        result.holes += run.holes
        if run.holes:
            continue
        result.figures += [figures_of(run, kind, shipped, unit) for kind in TABLE_KINDS]

    # Sign changes of each delay kind's median slope between neighbouring supplies
    result.searched = chosen.search
    searches = []
    runs = {(run.cell, run.arc, run.process): run for run in result.runs}
    for found in result.figures:
        if found.kind not in DELAY_KINDS:
            continue
        medians = [median_slope(found, v) for v in range(len(found.supplies))]
        changes = sign_changes(found.process, found.kind, found.supplies, medians)
        result.changes[(found.cell, found.arc, found.process, found.kind)] = changes
        if chosen.search:
            searches += [(runs[(found.cell, found.arc, found.process)], change) for change in changes]

    def search(item):
        run, change = item
        return bisect(run, change, deck, kit, netlists, build, shipped, unit)

    for found in run_all(searches, search, workers, "temperature sign-change searches"):
        result.holes += found.holes
        counter.decks += found.decks
        counter.transients += found.transients
        counter.seconds += found.seconds

    result.core_seconds = children_seconds() - began
    return result


@dataclass
class SearchOutcome:
    holes:      list[str] = field(default_factory=list)
    decks:      int = 0
    transients: int = 0
    seconds:    float = 0.0


def kind_wanted(run: ArcRun, kind: str) -> np.ndarray:
    """[state, slew, load] of the side state that gives one kind at each point."""
    wanted = np.zeros((run.nstates,) + run.mask.shape, dtype=bool)
    for i, j in zip(*np.nonzero(run.mask)):
        wanted[run.source(kind, i, j)[0], i, j] = True
    return wanted


def bisect(run: ArcRun, change: SignChange, deck, kit, netlists: Path, build: Path, shipped, unit) -> SearchOutcome:
    """Narrow a sign change of one kind's median slope by direct runs at supplies between, a fixed number of decks."""
    outcome = SearchOutcome()
    fitted = [temp for temp in run.temps if in_range(temp)]
    for _ in range(SEARCH_STEPS):
        middle_mv = round((change.low + change.high) / 2 * 1000 / SEARCH_STEP_MV) * SEARCH_STEP_MV
        middle = middle_mv / 1000.0
        if not change.low < middle < change.high:
            break
        probe = ArcRun(run.cell, run.arc, run.shipped, run.process, [middle], fitted, run.slews, run.loads,
                       run.mask, run.states,
                       np.full((len(fitted), 1) + run.delay.shape[2:], np.nan),
                       np.full((len(fitted), 1) + run.delay.shape[2:], np.nan))
        counter = Counter()
        for job in deck_jobs(probe, fitted, kind_wanted(probe, change.kind)):
            take_deck(job, deck(kit, run.process, job.temps, job.supplies, run.cell, run.shipped.arc, run.slews,
                                run.loads, netlists, build, job.wanted), counter)
        outcome.decks += counter.decks
        outcome.transients += counter.transients
        outcome.seconds += counter.seconds
        if probe.holes:
            outcome.holes += probe.holes
            break
        slopes = []
        for i, j in zip(*np.nonzero(run.mask)):
            state, edge = run.source(change.kind, i, j)
            slopes.append(fitted_slope(fitted, probe.delay[:, 0, state, edge, i, j]))
        slope = float(np.median(slopes))
        change.searched += 1
        if np.sign(slope) == np.sign(change.low_slope):
            change.low, change.low_slope = middle, slope
        else:
            change.high, change.high_slope = middle, slope
    return outcome


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def volts(values) -> str:
    return ", ".join(f"{value:.2f}" for value in values)


def arc_keys(result: FindingResult) -> list[tuple[str, str]]:
    return sorted({(found.cell, found.arc) for found in result.figures} |
                  {(run.cell, run.arc) for run in result.runs})


def inversions(result: FindingResult, key) -> dict[tuple[str, float], list[tuple]]:
    """(process, supply) to the inverted points of an arc: kind, slew, load, cold and hot delay."""
    found: dict[tuple[str, float], list[tuple]] = {}
    for figures in result.figures:
        if (figures.cell, figures.arc) != key or figures.kind not in DELAY_KINDS:
            continue
        cold, hot = figures.temps.index(ENDS[0]), figures.temps.index(ENDS[1])
        for v, i, j in zip(*np.nonzero(figures.inverted)):
            found.setdefault((figures.process, figures.supplies[v]), []).append(
                (figures.kind, float(figures.slews[i]), float(figures.loads[j]),
                 float(figures.values[cold, v, i, j]), float(figures.values[hot, v, i, j])))
    return dict(sorted(found.items()))


def change_text(result: FindingResult, change: SignChange) -> str:
    text = (f"between {change.low:.3f} and {change.high:.3f} V "
            f"({change.low_slope * 1e12:+.4f} and {change.high_slope * 1e12:+.4f} ps/C)")
    if result.searched:
        return text + f", {change.searched} bisection decks"
    return text + ", between shipped supplies (no bisection in this sample)"


def changes_text(result: FindingResult, key) -> str:
    """Sign changes of one arc, process and delay kind; a dash where it has no figures."""
    if key not in result.changes:
        return "-"
    return "; ".join(change_text(result, change) for change in result.changes[key]) or "none"


def points_text(count: int) -> str:
    return f"{count} point" + ("" if count == 1 else "s")


def inverted_text(found: Figures | None) -> str:
    if found is None:
        return "-"
    return "; ".join(f"{vdd:.2f} V ({points_text(count)})" for vdd, count in inverted_at(found)) or "none"


def worst_text(worst: WorstTemperature) -> str:
    names = [f"{temp:g}" for temp in worst.temps]
    temps = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    each = " each" if len(names) > 1 else ""
    return f"{temps} C ({worst.peaks} of {points_text(worst.points)}{each})"


def ordered_runs(result: FindingResult) -> list[ArcRun]:
    processes = list(result.supplies)
    return sorted(result.runs, key=lambda run: (short(run.cell), run.arc, processes.index(run.process)))


def run_figures(result: FindingResult, run: ArcRun) -> dict[str, Figures]:
    return {found.kind: found for found in result.figures
            if (found.cell, found.arc, found.process) == (run.cell, run.arc, run.process)}


def compared_slopes(found: Figures) -> tuple[np.ndarray, np.ndarray]:
    """Kit and direct slopes of the points beside the kit, s/C."""
    return found.kit[found.compared], found.direct[found.compared]


def report_lines(result: FindingResult) -> list[str]:
    counter = result.counter
    fitted = [temp for temp in result.temps if in_range(temp)]
    flagged = [temp for temp in result.temps if not in_range(temp)]
    lines = [
        f"temperature slope, sample {result.sample}: {len(result.cells)} cells, {len(result.runs)} arc and process "
        f"runs, supplies " + "; ".join(f"{process} {volts(values)} V" for process, values in result.supplies.items()),
        f"temperatures run: {', '.join(report.celsius(temp) for temp in result.temps)}",
        f"slopes are fitted over {', '.join(f'{temp:g}' for temp in fitted)} C"
        + (f"; {', '.join(report.celsius(temp) for temp in flagged)} are left out of every slope" if flagged else ""),
        f"cost: {counter.decks} decks ({result.first_decks} in the first pass), {counter.transients} transients, "
        f"{result.core_seconds:.0f} core-s of ngspice CPU time ({counter.seconds:.0f} s of deck wall time), "
        f"estimated {result.estimate:.0f} core-s before the run",
        f"holes: {len(result.holes)}",
        "slope: least squares over the fitted temperatures, in ps/C and in %/C of the mean delay over them",
        "kit: (hot table - cold table) / (hot - cold temperature), both read at the point with OpenSTA's rule, "
        "beside the direct slope over the same two temperatures; kit / direct is the median kit slope over the "
        "median direct slope of those points",
        f"inversion: the delay at {ENDS[1]:g} C is lower than at {ENDS[0]:g} C by more than "
        f"{DROP_FLOOR * 1e12:g} ps and {DROP_SHARE * 100:g}%",
        "worst temperature: the fitted temperature at which most points of a delay kind and supply reach their "
        "largest delay, with the count of those points",
        "sign change: the median slope of each delay kind apart, between neighbouring supplies",
        "side state: the one with the largest mean delay over both edges at "
        f"{ENDS[0]:g} and {ENDS[1]:g} C and the lowest and highest supply of the process, at each point; "
        "an arc whose states each give other table kinds (an enable arc) runs every state",
    ]
    if not result.searched:
        lines.append("sign-change bisection: not run in this sample")

    for key in arc_keys(result):
        cell, arc = key
        runs = [run for run in ordered_runs(result) if (run.cell, run.arc) == key]
        lines += ["", f"{short(cell)} {arc}"]
        for run in runs:
            if run.states is None:
                continue
            for i, j in zip(*np.nonzero(run.mask)):
                labels = sorted({run.shipped.arc.side_states[run.source(kind, i, j)[0]].label for kind in TABLE_EDGE})
                lines.append(f"  {run.process} slew {run.slews[i]:.5g} load {run.loads[j]:.5g}: side state"
                             f"{'s' if len(labels) > 1 else ''} {', '.join(labels)}")

        # Delay kinds apart
        for run in runs:
            own = run_figures(result, run)
            if not own:
                lines.append(f"  {run.process}: no figures, because the arc has a hole on this process")
                continue
            for kind in DELAY_KINDS:
                found = own.get(kind)
                if found is None:
                    lines.append(f"  {run.process} {kind}: no figures")
                    continue
                change = changes_text(result, (run.cell, run.arc, run.process, kind))
                lines.append(f"  {run.process} {kind}: inverts at {inverted_text(found)}; "
                             f"median slope changes sign: {change}")
                lines.append("    worst temperature: " + "; ".join(
                    f"{vdd:.2f} V {worst_text(worst)}" for vdd, worst in worst_temperatures(found).items()))

        inverted = inversions(result, key)
        steepest = sorted(((process, vdd) + point for (process, vdd), points in inverted.items()
                           for point in points), key=lambda row: -(row[5] - row[6]))[:WORST]
        if steepest:
            lines.append(f"  steepest {len(steepest)} inversions")
        for process, vdd, kind, slew, load, cold, hot in steepest:
            lines.append(f"    {process} {vdd:.2f} V {kind} slew {slew:.5g} load {load:.5g}: "
                         f"{cold * 1e12:.1f} ps at {ENDS[0]:g} C, {hot * 1e12:.1f} ps at {ENDS[1]:g} C")

        for figures in [found for found in result.figures if (found.cell, found.arc) == key]:
            slopes = figures.percent[figures.fitted]
            compared = figures.compared
            lines += ["", f"  {figures.process} {figures.kind}: {int(figures.fitted.sum())} points fitted, "
                          f"{int(compared.sum())} beside the kit, "
                          f"{int((figures.kit_outside & figures.mask[None] & np.isfinite(figures.kit)).sum())} "
                          "outside a shipped index left out of the kit comparison"]
            if slopes.size:
                ps = figures.slope[figures.fitted] * 1e12
                lines.append(f"    slope median {np.median(ps):+.4f} ps/C ({np.median(slopes):+.4f} %/C), "
                             f"from {ps.min():+.4f} to {ps.max():+.4f} ps/C")
                lines += report.histogram_lines(report.binned(slopes, SLOPE_EDGES), "    ", SLOPE_LABELS, "slope")
            if compared.any():
                difference = figures.kit_percent[compared] - figures.direct_percent[compared]
                lines += report.histogram_lines(report.binned(difference, DIFFERENCE_EDGES), "    ",
                                                DIFFERENCE_LABELS, "kit - direct")
                kit, direct = compared_slopes(figures)
                lines.append(f"    kit / direct {ratio_text(kit, direct)}: median kit {np.median(kit) * 1e12:+.4f} "
                             f"ps/C, median direct {np.median(direct) * 1e12:+.4f} ps/C")
                rows = worst_slopes(slope_rows(figures))
                lines += ["", f"    worst {len(rows)} against the kit"] + worst_lines(rows, "    ")
    return lines + closing_lines(result, "left out of every figure")


WORST_HEADING = (f"{'supply':>7} {'slew':>9} {'load':>9} {'temps':>11} {'kit ps/C':>9} {'direct':>9} "
                 f"{'kit %/C':>8} {'direct':>8} {'diff':>8}  side state")


def worst_lines(rows: list[SlopeRow], indent: str = "") -> list[str]:
    lines = [indent + WORST_HEADING]
    for row in rows:
        temps = f"{row.temps[0]:g} to {row.temps[1]:g}"
        lines.append(f"{indent}{row.supply:7.2f} {row.slew:9.5g} {row.load:9.5g} {temps:>11} "
                     f"{row.kit * 1e12:+9.4f} {row.direct * 1e12:+9.4f} {row.kit_percent:+8.4f} "
                     f"{row.direct_percent:+8.4f} {row.difference:+8.4f}  {row.state}")
        if row.delays:
            quantity = "delays" if row.kind.startswith("cell_") else "slews"
            lines.append(f"{indent}        {quantity}: " + ", ".join(
                f"{report.celsius(temp)} {delay * 1e12:.1f} ps" for temp, delay in row.delays))
    return lines


def arc_row(found: Figures | None) -> list[str]:
    """Points, median slope, kit difference, kit ratio and worst point of one figure set, dashes without one."""
    if found is None or not found.fitted.any():
        return ["-"] * 6
    compared = found.compared
    difference, ratio, worst = "-", "-", "-"
    if compared.any():
        difference = f"{np.median(found.kit_percent[compared] - found.direct_percent[compared]):+.4f}"
        ratio = ratio_text(*compared_slopes(found))
        row = worst_slopes(slope_rows(found), 1)[0]
        worst = (f"{row.supply:.2f} V, slew {row.slew:.4g} ns, load {row.load:.4g} pF, "
                 f"kit {row.kit_percent:+.4f} against {row.direct_percent:+.4f} %/C")
    fitted = found.fitted
    return [str(int(fitted.sum())), f"{np.median(found.slope[fitted]) * 1e12:+.4f}",
            f"{np.median(found.percent[fitted]):+.4f}", difference, ratio, worst]


def summary_markdown(result: FindingResult, command: str, revision: str) -> str:
    counter = result.counter
    fitted = [temp for temp in result.temps if in_range(temp)]
    flagged = [report.celsius(temp) for temp in result.temps if not in_range(temp)]
    lines = banner("temperature_slope.md", "temperature slope and inversion against the kit") + [
        "# Temperature slope",
        "",
        "## 1 Run",
        "",
        f"The figures below were made by `{command}` at commit {revision}. It covered "
        f"{', '.join(short(cell) for cell in result.cells)} at "
        + "; ".join(f"{process} {volts(values)} V" for process, values in result.supplies.items())
        + f", with direct runs at {', '.join(report.celsius(temp) for temp in result.temps)}. "
        f"It ran {counter.decks} decks and {counter.transients} transients in {result.core_seconds:.0f} core-s of "
        f"ngspice CPU time, against {result.estimate:.0f} core-s estimated, and left {len(result.holes)} holes.",
        "",
        f"A slope is the least-squares fit over {', '.join(f'{temp:g}' for temp in fitted)} C of the delay of the "
        "side state that is slowest at the point, and %/C is taken of the mean delay over those temperatures. "
        + (f"The runs at {', '.join(flagged)} are left out of every slope. " if flagged else "")
        + "The kit slope is read from the two shipped tables at one supply, and the direct slope beside it is taken "
        "over the same two temperatures. The kit ratio is the median kit slope over the median direct slope of the "
        f"same points. A point inverts where its delay at {ENDS[1]:g} C is lower than at {ENDS[0]:g} C by more "
        f"than {DROP_FLOOR * 1e12:g} ps and {DROP_SHARE * 100:g}%.",
        "",
        "Every delay kind is judged apart, because the rise and fall delays of one arc often move with heat in "
        "opposite directions. A dash marks a figure without data, where the arc has a hole on that process. "
        f"The per-point slopes and delays behind these tables are written beside this summary as `{POINTS_FILE}`.",
        "",
        "## 2 Arcs",
        "",
        "The table gives, per arc and table kind, the fitted points, the median slope, the median difference of the "
        "kit slope from the direct one, the kit ratio and the worst point against the kit.",
        "",
        "| cell | arc | process | kind | points | median ps/C | median %/C | kit - direct median %/C | kit / direct "
        "| worst point |",
        "|---|---|---|---|---:|---:|---:|---:|---:|---|",
    ]
    for run in ordered_runs(result):
        own = run_figures(result, run)
        for kind in TABLE_KINDS:
            lines.append(f"| {short(run.cell)} | {run.arc} | {run.process} | {kind} | "
                         + " | ".join(arc_row(own.get(kind))) + " |")
    lines += [
        "",
        "## 3 Worst temperature",
        "",
        f"An arc is worst at the temperature, of {', '.join(f'{temp:g}' for temp in fitted)} C, at which most of "
        "its points reach their largest delay, and the count of those points follows it. The table gives it per "
        "arc, supply and delay kind.",
        "",
        "| cell | arc | process | supply (V) | " + " | ".join(DELAY_KINDS) + " |",
        "|---|---|---|---:|" + "---|" * len(DELAY_KINDS),
    ]
    for run in ordered_runs(result):
        own = run_figures(result, run)
        worst = {kind: worst_temperatures(own[kind]) for kind in DELAY_KINDS if kind in own}
        for vdd in run.supplies:
            cells = [worst_text(worst[kind][vdd]) if kind in worst else "-" for kind in DELAY_KINDS]
            lines.append(f"| {short(run.cell)} | {run.arc} | {run.process} | {vdd:.2f} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "## 4 Inversion",
        "",
        "The table gives, per arc, process and delay kind, the supplies with inverted points and the supplies "
        "between which the median slope of that kind changes sign.",
        "",
        "| cell | arc | process | kind | inverts at | median slope changes sign |",
        "|---|---|---|---|---|---|",
    ]
    for run in ordered_runs(result):
        own = run_figures(result, run)
        for kind in DELAY_KINDS:
            change = changes_text(result, (run.cell, run.arc, run.process, kind))
            lines.append(f"| {short(run.cell)} | {run.arc} | {run.process} | {kind} | "
                         f"{inverted_text(own.get(kind))} | {change} |")
    if result.apart:
        lines += ["", "These arcs are listed apart and have no figure.", "",
                  "| cell | arc | reason |", "|---|---|---|"]
        lines += [f"| {short(cell)} | {arc} | {reason} |" for (cell, arc), reason in sorted(result.apart.items())]
    if result.holes:
        lines += ["", "## 5 Holes", "", "These points failed and are left out of every figure.", ""]
        lines += [f"- {hole}" for hole in result.holes]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Per-point file
# ---------------------------------------------------------------------------

POINTS_FILE = "temperature_points.json"


def rounded(values) -> list:
    """Six significant digits, None for a missing value."""
    return [float(f"{value:.6g}") if np.isfinite(value) else None for value in np.ravel(values)]


def points_record(result: FindingResult, command: str, revision: str) -> dict:
    """Per-point figures of every arc, kind, process and supply, in ps, ps/C, ns and pF.

    Each row holds its points' delays (or slews) at the fitted temperatures,
    their slopes, and at a supply the kit ships at two temperatures the kit and
    direct slopes of the points beside the kit, None elsewhere. That is enough
    to remake the worst temperature, the sign changes and the kit ratio.
    """
    fitted = [temp for temp in result.temps if in_range(temp)]
    rows, without = [], []
    for run in ordered_runs(result):
        own = run_figures(result, run)
        if not own:
            without.append({"cell": short(run.cell), "arc": run.arc, "process": run.process})
            continue
        for kind in TABLE_KINDS:
            found = own[kind]
            rows_at = [k for k, temp in enumerate(found.temps) if in_range(temp)]
            points = list(zip(*np.nonzero(found.mask)))
            for v, vdd in enumerate(found.supplies):
                row = {"cell": short(run.cell), "arc": run.arc, "process": run.process, "kind": kind, "supply": vdd,
                       "points": [rounded([found.slews[i], found.loads[j]]) for i, j in points],
                       "states": found.states,
                       "values": [rounded(found.values[rows_at, v, i, j] * 1e12) for i, j in points],
                       "slopes": rounded(found.slope[v][found.mask] * 1e12)}
                if vdd in found.kit_temps:
                    compared = found.compared[v][found.mask]
                    row["kit_temperatures"] = list(found.kit_temps[vdd])
                    row["kit"] = rounded(np.where(compared, found.kit[v][found.mask], np.nan) * 1e12)
                    row["direct"] = rounded(np.where(compared, found.direct[v][found.mask], np.nan) * 1e12)
                rows.append(row)
    return {"command": command, "revision": revision, "sample": result.sample,
            "units": {"slew": "ns", "load": "pF", "values": "ps", "slopes": "ps/C"},
            "temperatures": fitted, "rows": rows, "without_figures": without}


def write_outputs(result: FindingResult, folder: Path, command: str, revision: str) -> list[Path]:
    folder = Path(folder)
    text, summary = write_reports(result, folder, command, revision, report_lines, "temperature_slope.md",
                                  summary_markdown)
    points = folder / POINTS_FILE
    points.write_text(json.dumps(points_record(result, command, revision), separators=(",", ":")) + "\n")

    slopes: dict[str, np.ndarray] = {}
    differences: dict[str, np.ndarray] = {}
    for found in result.figures:
        label = f"{short(found.cell)} {found.arc}"
        counts = report.binned(found.percent[found.fitted], SLOPE_EDGES)
        slopes[label] = slopes.get(label, 0) + counts
        compared = found.compared
        counts = report.binned(found.kit_percent[compared] - found.direct_percent[compared], DIFFERENCE_EDGES)
        differences[label] = differences.get(label, 0) + counts
    return [text, summary, points,
            report.write_histogram_png(folder / "slope.png", f"temperature slope, sample {result.sample}", slopes,
                                       SLOPE_LABELS, "least-squares slope over -40 to 125 C (%/C of the mean delay)"),
            report.write_histogram_png(folder / "kit_difference.png",
                                       f"kit slope minus direct slope, sample {result.sample}", differences,
                                       DIFFERENCE_LABELS, "kit minus direct slope over the kit's two temperatures (%/C)")]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def run(args) -> int:
    cells = list(args.cells) if args.cells else None

    def compute(kit, build):
        return run_finding(kit, args.sample, build, Path(args.netlists), cells=cells, workers=args.jobs)

    return run_command("temperature", args, command_text("temperature", args.sample, cells), compute,
                       COMMAND_ERRORS + (CornerError,), write_outputs, report_lines)
