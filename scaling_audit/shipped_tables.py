# ---------------------------------------------------------------------------
# shipped_tables.py    shipped tables that size benches and deck loads
# ---------------------------------------------------------------------------

import math

import numpy as np

from .arcs import Arc
from .benches import three_state
from .benches.bench import CharacteriseError, arc_name
from .corners import SHIPPED, parse_corner
from .kit import Kit
from .liberty.read import Cell, Header, read_cells, read_header
from .table import Table


def clipped_index(index: np.ndarray, others: list[np.ndarray]) -> np.ndarray:
    """Index clipped to the range that every other index shares."""
    low = max(float(np.min(axis)) for axis in others)
    high = min(float(np.max(axis)) for axis in others)
    if not low < high:
        raise CharacteriseError(f"bracketing indices share no range ({low:g} to {high:g})")
    points = np.unique(np.clip(np.asarray(index, dtype=float), low, high))
    if len(points) < 2:
        raise CharacteriseError("clipped index keeps fewer than two points")
    return points


def corner_library(kit: Kit, corner_name: str, cells: list[str]) -> tuple[Header, dict[str, Cell]]:
    path = kit.liberty(corner_name)
    return read_header(path), read_cells(path, [kit.cell_name(cell) for cell in cells])


def matching_timing(cell: Cell, arc: Arc):
    for timing in cell.timings:
        if (timing.output_pin == arc.output_pin and arc.related_pin in timing.related_pin.split()
                and (timing.timing_type or "combinational") == arc.timing_type
                and timing.timing_sense == arc.timing_sense and timing.when == arc.when):
            return timing
    raise CharacteriseError(f"{cell.name}: no shipped timing group for {arc_name(arc)}")


def three_state_outputs(cell: Cell) -> list[str]:
    return sorted(name for name, pin in cell.pins.items() if pin.three_state is not None)


def liberty_pin_capacitance(cell: Cell, pin: str) -> float:
    capacitance = cell.pins[pin].capacitance
    if capacitance is None or not (math.isfinite(capacitance) and capacitance >= 0):
        raise CharacteriseError(f"{cell.name}: three-state pin {pin} has no shipped capacitance")
    return capacitance


def external_loads(cell: Cell, arc: Arc, loads) -> np.ndarray:
    """Load index less the shipped capacitance of a three-state output, which the kit's index holds."""
    loads = np.asarray(loads, dtype=float)
    if arc.output_pin in three_state_outputs(cell):
        return loads - liberty_pin_capacitance(cell, arc.output_pin)
    return loads


def arc_expected(cell: Cell, arc: Arc) -> dict[str, Table]:
    """Shipped tables that size an arc's windows; a three-state pin pair takes its enable tables."""
    if three_state.is_three_state(arc):
        return three_state.expected_tables(cell, arc)
    timing = matching_timing(cell, arc)
    return {kind: timing.table(kind) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


# ---------------------------------------------------------------------------
# Corners of a sweep
# ---------------------------------------------------------------------------

def window_corner(process: str, temp: float, supply: float) -> str:
    """Shipped corner of the same process and temperature whose tables size the windows of a sweep.

    The highest shipped supply at or below the sweep's lowest is the slowest
    table that still bounds it; below every shipped supply the lowest is taken.
    """
    family = [parse_corner(name) for name in SHIPPED if name.startswith(process + "_")]
    family = [corner for corner in family if corner.temp == temp]
    if not family:
        raise CharacteriseError(f"no shipped {process} corner at {temp:g} C")
    below = [corner for corner in family if corner.vdd <= supply + 1e-9]
    chosen = max(below, key=lambda c: c.vdd) if below else min(family, key=lambda c: c.vdd)
    return chosen.name


def step_corner(process: str, temp: float, supply: float) -> str:
    """Shipped corner of the same process and temperature whose tables size the steps of a sweep.

    The lowest shipped supply at or above the sweep's is the fastest table that
    still bounds it; above every shipped supply the highest is taken.
    """
    family = [parse_corner(name) for name in SHIPPED if name.startswith(process + "_")]
    family = [corner for corner in family if corner.temp == temp]
    if not family:
        raise CharacteriseError(f"no shipped {process} corner at {temp:g} C")
    above = [corner for corner in family if corner.vdd >= supply - 1e-9]
    chosen = min(above, key=lambda c: c.vdd) if above else max(family, key=lambda c: c.vdd)
    return chosen.name


def process_temperatures(process: str) -> list[float]:
    temps = sorted({parse_corner(name).temp for name in SHIPPED if name.startswith(process + "_")})
    if not temps:
        raise CharacteriseError(f"no shipped {process} corner")
    return temps


_sizing: dict[tuple[str, str], tuple[Header, Cell]] = {}


def shipped_cell(kit: Kit, corner_name: str, cell: str) -> tuple[Header, Cell]:
    path = str(kit.liberty(corner_name))
    if (path, cell) not in _sizing:
        header, library = corner_library(kit, corner_name, [cell])
        _sizing[(path, cell)] = header, library[kit.cell_name(cell)]
    return _sizing[(path, cell)]


def corner_value(values: dict[tuple[float, float], float], temp: float, supply: float) -> float:
    """Value at a temperature and supply from its values at the shipped (temperature, supply) corners.

    The value is linear in supply between the shipped corners at each shipped
    temperature, then linear in temperature between the shipped temperatures,
    and held at the end value outside the shipped range of either.
    """
    if not values:
        raise CharacteriseError("no shipped corner to interpolate between")
    for (corner_temp, corner_vdd), value in values.items():
        if not math.isfinite(value):
            raise CharacteriseError(f"value {value!r} at {corner_temp:g} C {corner_vdd:.3f} V is not a number")
    temps = sorted({corner_temp for corner_temp, _ in values})
    at_temps = []
    for corner_temp in temps:
        row = sorted((vdd, value) for (other, vdd), value in values.items() if other == corner_temp)
        at_temps.append(float(np.interp(supply, [vdd for vdd, _ in row], [value for _, value in row])))
    return float(np.interp(temp, temps, at_temps))


def kit_pin_capacitance(kit: Kit, process: str, cell: str, pin: str, temp: float, supply: float,
                        unit: float) -> float:
    """The kit's capacitance of a three-state output at a temperature and supply, in the given unit.

    Read from every shipped corner of the process and taken between them by
    corner_value's rule.
    """
    values = {}
    for name in SHIPPED:
        corner = parse_corner(name)
        if corner.process != process:
            continue
        header, shipped = shipped_cell(kit, name, cell)
        if header.capacitance_unit != unit:
            raise CharacteriseError(f"{kit.liberty(name)}: capacitance unit {header.capacitance_unit:g} F, "
                                    f"not {unit:g} F")
        if pin not in shipped.pins:
            raise CharacteriseError(f"{kit.liberty(name)}: {shipped.name} has no pin {pin}")
        try:
            values[(corner.temp, corner.vdd)] = liberty_pin_capacitance(shipped, pin)
        except CharacteriseError as error:
            raise CharacteriseError(f"{kit.liberty(name)}: {error}") from None
    if not values:
        raise CharacteriseError(f"no shipped {process} corner")
    return corner_value(values, temp, supply)
