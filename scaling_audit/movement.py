# ---------------------------------------------------------------------------
# movement.py    written tables of two runs at fixed points
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .liberty.read import read_cells, read_header
from .table import lookup

# Largest change a cost lever may make to a written entry
MOVE_PS      = 0.1
MOVE_PERCENT = 0.2

WORST_COUNT = 10


class MovementError(Exception):
    pass


@dataclass(frozen=True)
class Movement:
    cell:      str
    arc:       str
    kind:      str
    slew:      float     # library time units
    load:      float     # library capacitance units
    before:    float     # library time units
    after:     float
    time_unit: float     # seconds

    @property
    def limit(self) -> float:
        """The larger of 0.2% of the earlier entry and 0.1 ps."""
        return max(MOVE_PERCENT / 100.0 * abs(self.before), MOVE_PS * 1e-12 / self.time_unit)

    @property
    def ratio(self) -> float:
        return abs(self.after - self.before) / self.limit

    @property
    def change_ps(self) -> float:
        return (self.after - self.before) * self.time_unit * 1e12


def fixed_points(axis) -> np.ndarray:
    """Every index value of an axis and the midpoint of every interval."""
    axis = np.asarray(axis, dtype=float)
    return np.sort(np.concatenate([axis, (axis[:-1] + axis[1:]) / 2.0]))


def shared_points(first, second) -> np.ndarray:
    """Index values that two axes both hold; fewer than one is an error."""
    found = np.intersect1d(np.asarray(first, dtype=float), np.asarray(second, dtype=float))
    if not len(found):
        raise MovementError("the two tables share no index value")
    return found


def timing_label(timing) -> str:
    parts = [timing.related_pin, timing.output_pin, timing.timing_sense or "-", timing.timing_type or "combinational"]
    if timing.when:
        parts.append(timing.when)
    return " ".join(parts)


def timings_by_label(cell, path: Path) -> dict:
    found = {}
    for timing in cell.timings:
        label = timing_label(timing)
        if label in found:
            raise MovementError(f"{path}: {cell.name} holds two timing groups {label}")
        found[label] = timing
    return found


def table_movements(before: Path, after: Path, cells: list[str], shared: bool = False) -> list[Movement]:
    """Both runs' tables read at the index points and interval midpoints of the earlier run's tables.

    Every arc and table of the earlier run must be in the later one, and the
    later run may hold no other. Shared compares only the index points that
    both tables hold, where two runs on different grids ran the same deck.
    """
    header = read_header(before)
    if not math.isclose(read_header(after).time_unit, header.time_unit):
        raise MovementError(f"{before} and {after} differ in their time unit")
    old_cells, new_cells = read_cells(before, cells), read_cells(after, cells)
    movements = []
    for name in cells:
        old = timings_by_label(old_cells[name], before)
        new = timings_by_label(new_cells[name], after)
        if set(old) != set(new):
            missing = sorted(set(old) ^ set(new))
            raise MovementError(f"{name}: timing groups {missing} are in one run only")
        for label, timing in old.items():
            if set(timing.tables) != set(new[label].tables):
                raise MovementError(f"{name} {label}: tables {sorted(timing.tables)} against "
                                    f"{sorted(new[label].tables)}")
            for kind, table in timing.tables.items():
                if table.index_2 is None:
                    raise MovementError(f"{name} {label} {kind}: table has one axis")
                other = new[label].tables[kind]
                slews, loads = fixed_points(table.index_1), fixed_points(table.index_2)
                if shared:
                    slews, loads = shared_points(table.index_1, other.index_1), shared_points(table.index_2,
                                                                                              other.index_2)
                for slew in slews:
                    for load in loads:
                        movements.append(Movement(name, label, kind, float(slew), float(load),
                                                  lookup(table, slew, load), lookup(other, slew, load),
                                                  header.time_unit))
    if not movements:
        raise MovementError(f"{before}: no table to compare")
    return movements


def report_lines(movements: list[Movement]) -> list[str]:
    moved = [movement for movement in movements if movement.ratio > 1.0]
    lines = [f"{len(movements)} entries compared, {len(moved)} moved by more than the larger of "
             f"{MOVE_PERCENT:g}% and {MOVE_PS:g} ps"]
    lines.append(f"  {'cell':28s} {'arc':32s} {'table':16s} {'slew':>9s} {'load':>9s} "
                 f"{'before':>10s} {'after':>10s} {'change ps':>10s} {'share':>6s}")
    for movement in sorted(movements, key=lambda m: m.ratio, reverse=True)[:WORST_COUNT]:
        lines.append(f"  {movement.cell:28s} {movement.arc:32s} {movement.kind:16s} {movement.slew:9.5g} "
                     f"{movement.load:9.5g} {movement.before:10.5g} {movement.after:10.5g} "
                     f"{movement.change_ps:10.4f} {movement.ratio:6.2f}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m scaling_audit.movement")
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("--cells", nargs="+", required=True, help="full cell names")
    parser.add_argument("--shared", action="store_true", help="compare only the index points both tables hold")
    args = parser.parse_args(argv)
    movements = table_movements(Path(args.before), Path(args.after), args.cells, args.shared)
    print("\n".join(report_lines(movements)))
    return 0 if all(movement.ratio <= 1.0 for movement in movements) else 1


if __name__ == "__main__":
    sys.exit(main())
