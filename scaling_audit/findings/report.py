# ---------------------------------------------------------------------------
# report.py    error judging, histograms and worst points
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..corners import TEMP_HIGH, TEMP_LOW

# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

FLOOR     = 2e-12      # smallest bound (s)
SHARE     = 0.05       # bound as a share of the direct run
PS_BELOW  = 40e-12     # errors of direct values under this are shown in ps (s)


def bound(direct):
    """Allowed error: the larger of 2 ps and 5% of the direct run, in seconds."""
    return np.maximum(FLOOR, SHARE * np.abs(np.asarray(direct, dtype=float)))


def share(predicted, direct):
    """Signed error, predicted minus direct, as a share of the bound."""
    direct = np.asarray(direct, dtype=float)
    return (np.asarray(predicted, dtype=float) - direct) / bound(direct)


def shown_error(predicted: float, direct: float) -> str:
    """Error in ps where the direct value is under 40 ps in magnitude, else in % of it."""
    error = predicted - direct
    if abs(direct) < PS_BELOW:
        return f"{error * 1e12:+.2f} ps"
    return f"{100.0 * error / abs(direct):+.2f} %"


@dataclass(frozen=True)
class Judgement:
    error:  float   # s, predicted minus direct
    bound:  float   # s
    share:  float   # signed error over bound
    shown:  str

    @property
    def within(self) -> bool:
        return abs(self.error) <= self.bound


def judge(predicted: float, direct: float) -> Judgement:
    if not (math.isfinite(predicted) and math.isfinite(direct)):
        raise ValueError(f"cannot judge {predicted!r} against {direct!r}")
    limit = float(bound(direct))
    return Judgement(predicted - direct, limit, (predicted - direct) / limit, shown_error(predicted, direct))


# ---------------------------------------------------------------------------
# Histogram
# ---------------------------------------------------------------------------

# Bin edges of the error magnitude as a share of the bound; errors over 1.0
# on either side get a bin of their own.
EDGES = (0.25, 0.5, 1.0)

BIN_LABELS = (
    "below -1",
    "-1 to -0.5",
    "-0.5 to -0.25",
    "-0.25 to 0",
    "0 to 0.25",
    "0.25 to 0.5",
    "0.5 to 1",
    "above 1",
)

BAR_WIDTH = 40


def histogram(shares) -> np.ndarray:
    """Counts per bin of BIN_LABELS; a bin holds magnitudes up to and including its upper edge."""
    values = np.asarray(shares, dtype=float).ravel()
    if not np.all(np.isfinite(values)):
        raise ValueError("histogram of a non-finite share")
    magnitude = np.searchsorted(EDGES, np.abs(values), side="left")
    middle = len(EDGES) + 1
    bins = np.where(values < 0, middle - 1 - magnitude, middle + magnitude)
    return np.bincount(bins, minlength=len(BIN_LABELS))


def binned(values, edges) -> np.ndarray:
    """Counts below the first edge, between each pair of edges and above the last; a bin holds its upper edge."""
    values = np.asarray(values, dtype=float).ravel()
    if not np.all(np.isfinite(values)):
        raise ValueError("histogram of a non-finite value")
    return np.bincount(np.searchsorted(np.asarray(edges, dtype=float), values, side="left"),
                       minlength=len(edges) + 1)


def bin_labels(edges, unit: str) -> tuple[str, ...]:
    edges = [f"{edge:g}" for edge in edges]
    inner = [f"{low} to {high}" for low, high in zip(edges, edges[1:])]
    return (f"below {edges[0]} {unit}",) + tuple(inner) + (f"above {edges[-1]} {unit}",)


def histogram_lines(counts, indent: str = "", labels=BIN_LABELS, heading: str = "share of bound") -> list[str]:
    counts = [int(count) for count in counts]
    if len(counts) != len(labels):
        raise ValueError(f"{len(counts)} counts for {len(labels)} bins")
    largest = max(counts) if counts else 0
    width = max(len(label) for label in labels + (heading,))
    lines = [f"{indent}{heading:<{width}}  {'points':>7}"]
    for label, count in zip(labels, counts):
        bar = "#" * (0 if largest == 0 else math.ceil(BAR_WIDTH * count / largest))
        lines.append(f"{indent}{label:<{width}}  {count:7d}  {bar}")
    return lines


def write_histogram_png(path: Path, title: str, series: dict[str, np.ndarray], labels=BIN_LABELS,
                        xlabel: str = "error as a share of the bound (larger of 2 ps and 5% of the direct run)") -> Path:
    """Bar chart of the bins, one stacked colour per series."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(9, 4.5))
    positions = np.arange(len(labels))
    base = np.zeros(len(labels))
    for label in sorted(series):
        counts = np.asarray(series[label], dtype=float)
        axes.bar(positions, counts, bottom=base, label=label)
        base += counts
    axes.set_xticks(positions, labels, rotation=30, ha="right")
    axes.set_xlabel(xlabel)
    axes.set_ylabel("points")
    axes.set_title(title)
    if series:
        axes.legend(fontsize="small")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


# ---------------------------------------------------------------------------
# Temperatures
# ---------------------------------------------------------------------------

def celsius(temp: float) -> str:
    """A temperature as printed, flagged where it lies outside the kit's -40 to 125 C."""
    text = f"{temp:g} C"
    return text if TEMP_LOW <= temp <= TEMP_HIGH else f"{text} extrapolated"


# ---------------------------------------------------------------------------
# Worst points
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    """One judged point; slew and load in library units, values in seconds."""
    cell:      str
    arc:       str
    kind:      str
    process:   str
    temp:      float
    supply_mv: int
    slew:      float
    load:      float
    predicted: float
    direct:    float
    pair:      str = ""

    @property
    def edge(self) -> str:
        return "rise" if "rise" in self.kind else "fall"

    @property
    def quantity(self) -> str:
        return "delay" if self.kind.startswith("cell_") else "slew"

    @property
    def judgement(self) -> Judgement:
        return judge(self.predicted, self.direct)

    @property
    def key(self) -> tuple:
        return (self.cell, self.arc, self.kind, self.process, self.temp, self.pair,
                self.supply_mv, self.slew, self.load)


def worst(rows, count: int = 5) -> list[Row]:
    """Rows of largest error magnitude over the bound; ties go to the smaller key."""
    return sorted(rows, key=lambda row: (-abs(row.judgement.share), row.key))[:count]


WORST_HEADING = (f"{'edge':<5} {'value':<6} {'slew':>9} {'load':>9} {'supply':>7} {'temp':>6} "
                 f"{'predicted':>10} {'direct':>10} {'error':>11} {'share':>7}  pair")


def worst_lines(rows: list[Row], indent: str = "") -> list[str]:
    lines = [indent + WORST_HEADING]
    for row in rows:
        judged = row.judgement
        lines.append(
            f"{indent}{row.edge:<5} {row.quantity:<6} {row.slew:9.5g} {row.load:9.5g} "
            f"{row.supply_mv / 1000:7.3f} {row.temp:6.1f} {row.predicted * 1e12:10.2f} {row.direct * 1e12:10.2f} "
            f"{judged.shown:>11} {judged.share:+7.2f}  {row.pair}"
            + ("" if TEMP_LOW <= row.temp <= TEMP_HIGH else "  extrapolated"))
    return lines


# ---------------------------------------------------------------------------
# Command ending
# ---------------------------------------------------------------------------

def finish(name: str, result, folder: Path, command: str, write_outputs, report_lines, revision: str) -> int:
    """Write a finding's files, print its report and fail on any hole."""
    written = write_outputs(result, folder, command, revision)
    print("\n".join(report_lines(result)))
    print("")
    for path in written:
        print(f"wrote {path}")
    if result.holes:
        print(f"{name} finding: {len(result.holes)} holes, named above")
        return 1
    return 0
