# ---------------------------------------------------------------------------
# table.py    NLDM tables and OpenSTA-style lookup
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


class TableError(ValueError):
    pass


# Axis meaning of a one-dimensional table
AXES = ("slew", "load")


@dataclass(frozen=True, eq=False)
class Table:
    """Delay or slew table over input slew (index_1) and load (index_2) in library units.

    A one-dimensional table keeps its only index in index_1, and axis tells
    whether that index is slew or load.
    """

    index_1: np.ndarray
    index_2: np.ndarray | None
    values:  np.ndarray
    axis:    str = "slew"

    def __post_init__(self):
        index_1 = _axis(self.index_1, "index_1")
        index_2 = None if self.index_2 is None else _axis(self.index_2, "index_2")
        values = np.asarray(self.values, dtype=float)
        if self.axis not in AXES:
            raise TableError(f"axis must be one of {AXES}, not '{self.axis}'")

        if index_2 is None:
            if values.shape != (len(index_1),):
                raise TableError(f"values have shape {values.shape}, index_1 has {len(index_1)} points")
        else:
            if values.ndim != 2 or values.shape[0] != len(index_1):
                raise TableError(f"values have {values.shape[0] if values.ndim else 0} rows, "
                                 f"index_1 has {len(index_1)} points")
            if values.shape[1] != len(index_2):
                raise TableError(f"values rows have {values.shape[1]} entries, index_2 has {len(index_2)} points")
        if not np.all(np.isfinite(values)):
            raise TableError("values hold a non-finite entry")

        object.__setattr__(self, "index_1", index_1)
        object.__setattr__(self, "index_2", index_2)
        object.__setattr__(self, "values", values)

    @property
    def dimensions(self) -> int:
        return 1 if self.index_2 is None else 2

    @property
    def shape(self) -> tuple[int, ...]:
        return self.values.shape


def _axis(index, name: str) -> np.ndarray:
    array = np.asarray(index, dtype=float)
    if array.ndim != 1 or len(array) == 0:
        raise TableError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise TableError(f"{name} holds a non-finite entry")
    if np.any(np.diff(array) <= 0):
        raise TableError(f"{name} is not strictly increasing: {array.tolist()}")
    return array


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

def _interval(index: np.ndarray, points: np.ndarray, name: str) -> tuple[np.ndarray, np.ndarray]:
    """Lower interval index and fractional position, extrapolating from the outer pair."""
    if len(index) < 2:
        raise TableError(f"{name} has a single point, so there is no interval to interpolate on")
    if not np.all(np.isfinite(points)):
        raise TableError(f"{name} lookup point is not finite")

    # Points off either end use the first or last interval, so the fraction
    # falls below 0 or above 1 and the result is extrapolated, never clamped.
    lower = np.clip(np.searchsorted(index, points, side="right") - 1, 0, len(index) - 2)
    low = index[lower]
    high = index[lower + 1]
    return lower, (points - low) / (high - low)


def lookup_many(table: Table, slew, load) -> np.ndarray:
    slews = np.asarray(slew, dtype=float)
    loads = np.asarray(load, dtype=float)
    slews, loads = np.broadcast_arrays(slews, loads)

    if table.index_2 is None:
        points = slews if table.axis == "slew" else loads
        lower, fraction = _interval(table.index_1, points, "index_1")
        y0 = table.values[lower]
        y1 = table.values[lower + 1]
        return (1 - fraction) * y0 + fraction * y1

    row, u = _interval(table.index_1, slews, "index_1")
    column, v = _interval(table.index_2, loads, "index_2")
    y00 = table.values[row, column]
    y01 = table.values[row, column + 1]
    y10 = table.values[row + 1, column]
    y11 = table.values[row + 1, column + 1]
    return (1 - u) * (1 - v) * y00 + (1 - u) * v * y01 + u * (1 - v) * y10 + u * v * y11


def lookup(table: Table, slew: float, load: float) -> float:
    return float(lookup_many(table, slew, load))
