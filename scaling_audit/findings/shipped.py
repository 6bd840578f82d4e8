# ---------------------------------------------------------------------------
# shipped.py    shipped Liberty tables read by kind
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..arcs import Arc, ArcError, build_arcs
from ..benches.bench import CharacteriseError
from ..corners import Corner, parse_corner
from ..kit import KitError
from ..liberty.read import TABLE_KINDS, Cell, Header, LibertyError, read_cells, read_header
from ..shipped_tables import matching_timing
from ..table import Table, lookup_many
from .scaffold import FindingError, arc_label

DELAY_KINDS = ("cell_rise", "cell_fall")

# Arcs listed apart and never compared
NOT_COMPARED = {
    "three_state_disable": "not compared, because the kit does not state its definition of the disable delay",
}


# ---------------------------------------------------------------------------
# Shipped tables
# ---------------------------------------------------------------------------

@dataclass
class ShippedArc:
    cell:   str
    name:   str
    arc:    Arc
    tables: dict[str, Table]
    three_state: bool = False    # the output pin is a three-state one


@dataclass
class ShippedCorner:
    corner: Corner
    path:   Path
    header: Header
    arcs:   dict[tuple[str, str], ShippedArc]
    apart:  dict[tuple[str, str], str] = field(default_factory=dict)    # arcs left out, with the reason
    cells:  dict[str, Cell] = field(default_factory=dict)

    @property
    def name(self) -> str:
        return self.corner.name

    @property
    def vdd(self) -> float:
        return self.corner.vdd


def _named(path: Path, error: Exception, cell: str | None = None) -> str:
    message = str(error)
    if str(path) in message:
        return message
    return f"{path}: cell {cell}: {message}" if cell else f"{path}: {message}"


def read_corner(path, corner_name: str, cells: list[str], kinds=TABLE_KINDS, every_kind: bool = True,
                compared_only: bool = True) -> ShippedCorner:
    """Header, arcs and the wanted tables of every arc of the named cells in one shipped file.

    With every_kind false an arc keeps the wanted kinds it holds, at least one;
    a three-state disable arc may hold a delay table alone. With compared_only
    the arcs that no direct run compares are set apart with their reason.
    """
    path = Path(path)
    corner = parse_corner(corner_name)
    try:
        header = read_header(path)
        library = read_cells(path, cells)
    except LibertyError as error:
        raise FindingError(_named(path, error)) from None

    if abs(header.nom_voltage - corner.vdd) > 1e-6 or abs(header.nom_temperature - corner.temp) > 1e-6:
        raise FindingError(f"{path}: nom_voltage {header.nom_voltage:g} and nom_temperature "
                           f"{header.nom_temperature:g} are not those of {corner.name}")

    arcs, apart = {}, {}
    for name in cells:
        cell = library[name]
        try:
            for arc in build_arcs(cell):
                if compared_only and arc.timing_type in NOT_COMPARED:
                    apart[(cell.name, f"{arc_label(arc)} ({arc.timing_type})")] = NOT_COMPARED[arc.timing_type]
                    continue
                timing = matching_timing(cell, arc)
                if every_kind:
                    tables = {kind: timing.table(kind) for kind in kinds}
                else:
                    tables = {kind: timing.tables[kind] for kind in kinds if kind in timing.tables}
                    if not tables:
                        raise FindingError(f"timing {arc.related_pin} -> {arc.output_pin} has no "
                                           f"{' or '.join(kinds)} table")
                shipped = ShippedArc(cell.name, arc_label(arc), arc, tables,
                                     cell.pins[arc.output_pin].three_state is not None)
                key = (cell.name, shipped.name)
                if key in arcs:
                    raise FindingError(f"arc {shipped.name} is found twice")
                arcs[key] = shipped
        except (ArcError, CharacteriseError, LibertyError, FindingError) as error:
            raise FindingError(_named(path, error, cell.name)) from None
    return ShippedCorner(corner, path, header, arcs, apart, library)


def arc_in(corner: ShippedCorner, key: tuple[str, str]) -> ShippedArc:
    if key not in corner.arcs:
        raise FindingError(f"{corner.path}: cell {key[0]}: no arc {key[1]}")
    return corner.arcs[key]


def shipped_file(kit, name: str) -> Path:
    """The kit's Liberty file of a shipped corner."""
    try:
        return kit.liberty(name)
    except KitError as error:
        raise FindingError(f"shipped corner {name}: {error}") from None


def read_delays(path, corner_name: str, cells: list[str]) -> ShippedCorner:
    """Delay tables of every arc of the named cells in one shipped file."""
    try:
        corner = read_corner(path, corner_name, cells, DELAY_KINDS, every_kind=False, compared_only=False)
    except FindingError as error:
        raise FindingError(f"shipped corner {corner_name}: {error}") from None
    for (cell, label), shipped in corner.arcs.items():
        for kind, table in shipped.tables.items():
            if table.index_2 is None:
                raise FindingError(f"shipped corner {corner_name}: {corner.path}: cell {cell}: {label} {kind} has "
                                   "no load index, so its entries have no slew and load")
    return corner


# ---------------------------------------------------------------------------
# Evaluation points
# ---------------------------------------------------------------------------

def evaluation_axis(lower, upper) -> np.ndarray:
    """Lower index points inside the upper index's range, with the geometric midpoints between them."""
    lower = np.asarray(lower, dtype=float)
    upper = np.asarray(upper, dtype=float)
    kept = lower[(lower >= upper[0]) & (lower <= upper[-1])]
    if len(kept) == 0:
        raise FindingError(f"no index point of {lower.tolist()} lies inside {upper[0]:g} to {upper[-1]:g}")
    if np.any(kept <= 0):
        raise FindingError(f"index {kept.tolist()} has a point at or below zero, so it has no geometric midpoint")
    axis = np.empty(2 * len(kept) - 1)
    axis[0::2] = kept
    axis[1::2] = np.sqrt(kept[:-1] * kept[1:])
    return axis


def evaluation_points(lower: Table, upper: Table) -> tuple[np.ndarray, np.ndarray]:
    """Slew and load axes of the product grid on which both corner tables are compared."""
    if lower.index_2 is None or upper.index_2 is None:
        raise FindingError("evaluation points need tables over slew and load")
    return evaluation_axis(lower.index_1, upper.index_1), evaluation_axis(lower.index_2, upper.index_2)


def sample_positions(count: int) -> list[int]:
    """First and last point and the geometric midpoint nearest the middle."""
    if count < 3:
        return list(range(count))
    middle = count // 2
    if middle % 2 == 0:
        middle -= 1
    return [0, middle, count - 1]


def spread_positions(count: int, wanted: int) -> list[int]:
    """Up to wanted positions spread evenly from the first to the last."""
    return sorted({int(round(position)) for position in np.linspace(0, count - 1, wanted)})


def read_at(table: Table, slews, loads) -> np.ndarray:
    """Table read with OpenSTA's rule on the product grid, [slew, load]."""
    return lookup_many(table, np.asarray(slews, dtype=float)[:, None], np.asarray(loads, dtype=float)[None, :])


def outside(table: Table, slews, loads) -> np.ndarray:
    """Grid points outside the table's own index, [slew, load]."""
    slews = np.asarray(slews, dtype=float)[:, None]
    loads = np.asarray(loads, dtype=float)[None, :]
    shape = (slews.shape[0], loads.shape[1])
    if table.index_2 is None:
        points = slews if table.axis == "slew" else loads
        return np.broadcast_to((points < table.index_1[0]) | (points > table.index_1[-1]), shape)
    slew_out = (slews < table.index_1[0]) | (slews > table.index_1[-1])
    load_out = (loads < table.index_2[0]) | (loads > table.index_2[-1])
    return slew_out | load_out
