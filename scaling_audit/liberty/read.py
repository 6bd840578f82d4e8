# ---------------------------------------------------------------------------
# read.py    library header and selected cells from Liberty
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit

from scaling_audit.table import Table, TableError


class LibertyError(Exception):
    pass


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    input_rise:      float
    input_fall:      float
    output_rise:     float
    output_fall:     float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate:          float


@dataclass(frozen=True)
class Template:
    name:      str
    variables: tuple[str, ...]
    indices:   tuple[np.ndarray | None, ...]


@dataclass(frozen=True)
class Header:
    path:                    Path
    name:                    str
    thresholds:              Thresholds
    time_unit:               float
    capacitance_unit:        float
    voltage_unit:            float
    current_unit:            float
    leakage_power_unit:      float
    pulling_resistance_unit: float
    nom_voltage:             float
    nom_temperature:         float
    nom_process:             float
    default_max_transition:  float | None = None
    templates:               dict[str, Template] = field(default_factory=dict, compare=False, repr=False)


@dataclass(frozen=True)
class Pin:
    name:             str
    direction:        str
    function:         str | None
    capacitance:      float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    three_state:      str | None
    max_transition:   float | None
    max_capacitance:  float | None
    clock:            bool


@dataclass(frozen=True)
class Timing:
    cell:         str
    output_pin:   str
    related_pin:  str
    timing_sense: str | None
    timing_type:  str | None
    when:         str | None
    tables:       dict[str, Table]
    scalars:      dict[str, float] = field(default_factory=dict)   # tables on the predefined scalar template

    def table(self, kind: str) -> Table:
        if kind not in self.tables:
            raise LibertyError(f"{self.cell}: timing {self.related_pin} -> {self.output_pin} "
                               f"has no {kind} table")
        return self.tables[kind]


@dataclass(frozen=True)
class Cell:
    name:      str
    area:      float
    footprint: str | None
    pins:      dict[str, Pin]
    timings:   list[Timing]
    ff:        dict[str, str] | None = None
    latch:     dict[str, str] | None = None


TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Template variables of delay and transition tables
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

# Setup and hold tables, over clock slew (index_1) and data slew (index_2)
CONSTRAINT_KINDS    = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES    = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
RELATED_VARIABLE    = "related_pin_transition"
CONSTRAINED_VARIABLE = "constrained_pin_transition"


# ---------------------------------------------------------------------------
# Slicing
# ---------------------------------------------------------------------------

# One match per brace or comment, skipping plain text and strings before it.
# The quantifiers are possessive because an unterminated string would
# otherwise backtrack without end.
_BRACE = re.compile(r'(?:[^{}"/]++|"[^"\\]*+(?:\\.[^"\\]*+)*+"|/(?!\*))*+(?:([{}])|/\*.*?\*/)', re.S)
_CELL_HEAD = re.compile(r'\bcell\s*\(\s*"?([^"()\s]+)"?\s*\)\s*$')
_LIBRARY_HEAD = re.compile(r'\blibrary\s*\(\s*"?([^"()\s]+)"?\s*\)\s*$')


@dataclass(frozen=True)
class _Layout:
    text:   str
    header: str                               # library text with every cell group cut out
    cells:  dict[str, tuple[int, int]]   # name -> (start, end)


def _layout(path: Path) -> _Layout:
    status = path.stat()
    return _scan(str(path), status.st_mtime_ns, status.st_size)


@lru_cache(maxsize=4)
def _scan(path: str, mtime: int, size: int) -> _Layout:
    text = Path(path).read_text()
    depth = 0
    position = 0
    previous = 0
    library_open = None
    library_close = None
    open_cell = None
    cells = {}

    for match in _BRACE.finditer(text):
        if match.start() != position:
            raise LibertyError(f"{path}: line {text.count(chr(10), 0, match.start()) + 1}: "
                               "unterminated string or comment")
        position = match.end()
        brace = match.group(1)
        if brace is None:
            continue
        where = match.start(1)

        if brace == "{":
            if depth == 0:
                if library_open is not None:
                    raise LibertyError(f"{path}: more than one top-level group")
                if not _LIBRARY_HEAD.search(text, previous, where):
                    raise LibertyError(f"{path}: top-level group is not a library")
                library_open = where
            elif depth == 1:
                head = _CELL_HEAD.search(text, previous, where)
                if head:
                    open_cell = (head.group(1), head.start())
            depth += 1
        else:
            depth -= 1
            if depth < 0:
                raise LibertyError(f"{path}: line {text.count(chr(10), 0, where) + 1}: unmatched '}}'")
            if depth == 1 and open_cell is not None:
                name, start = open_cell
                if name in cells:
                    raise LibertyError(f"{path}: cell {name} is defined twice")
                cells[name] = (start, where + 1)
                open_cell = None
            elif depth == 0:
                library_close = where
        previous = where + 1

    if re.search(r'[{}"]|/\*', text[position:]):
        raise LibertyError(f"{path}: unterminated string or comment near the end")
    if depth != 0 or library_open is None:
        raise LibertyError(f"{path}: library group is not closed")
    if text[library_close + 1:].strip(" \t\r\n;"):
        raise LibertyError(f"{path}: text after the library group")

    pieces = []
    cursor = 0
    for start, end in sorted(cells.values()):
        pieces.append(text[cursor:start])
        cursor = end
    pieces.append(text[cursor:library_close + 1])
    return _Layout(text, "".join(pieces), cells)


def _parse(path: Path, text: str, where: str, line_offset: int = 0) -> Group:
    try:
        return parse_liberty(text)
    except Exception as error:
        line = getattr(error, "line_num", None)
        detail = getattr(error, "e", error)
        at = f"line {line + line_offset + 1}: " if line is not None else ""
        raise LibertyError(f"{path}: {where}: {at}parse error: {detail!r}") from None


# ---------------------------------------------------------------------------
# Attribute values
# ---------------------------------------------------------------------------

def _plain(value) -> str:
    return value.value if isinstance(value, EscapedString) else str(value)


def _one(group: Group, name: str, where: str):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise LibertyError(f"{where}: attribute {name} is given {len(values)} times")
    return values[0] if values else None


def _number(value, name: str, where: str) -> float:
    if isinstance(value, bool) or value is None:
        raise LibertyError(f"{where}: attribute {name} is missing")
    if isinstance(value, (int, float)):
        number = float(value)
    else:
        try:
            number = float(_plain(value).strip())
        except ValueError:
            raise LibertyError(f"{where}: attribute {name} is not a number: '{_plain(value)}'") from None
    if not math.isfinite(number):
        raise LibertyError(f"{where}: attribute {name} is not finite: {value}")
    return number


def _required_number(group: Group, name: str, where: str) -> float:
    return _number(_one(group, name, where), name, where)


def _optional_number(group: Group, name: str, where: str) -> float | None:
    value = _one(group, name, where)
    return None if value is None else _number(value, name, where)


def _optional_string(group: Group, name: str, where: str) -> str | None:
    value = _one(group, name, where)
    return None if value is None else _plain(value)


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}
_UNIT_TEXT = re.compile(r"^\s*([0-9.eE+-]+)\s*([A-Za-z]+)\s*$")


def _unit(group: Group, name: str, base: str, where: str) -> float:
    value = _one(group, name, where)
    if value is None:
        raise LibertyError(f"{where}: attribute {name} is missing")
    text = f"{value.value}{value.unit}" if isinstance(value, WithUnit) else _plain(value)
    match = _UNIT_TEXT.match(text)
    if match:
        count, unit = match.groups()
        if unit.lower().endswith(base.lower()):
            prefix = unit[: len(unit) - len(base)]
            try:
                scale = float(count)
            except ValueError:
                scale = None
            if prefix in _PREFIX and scale is not None and math.isfinite(scale) and scale > 0:
                return scale * _PREFIX[prefix]
    raise LibertyError(f"{where}: attribute {name} is not a {base} unit: '{text}'")


def _capacitance_unit(group: Group, where: str) -> float:
    name = "capacitive_load_unit"
    value = _one(group, name, where)
    if value is None:
        raise LibertyError(f"{where}: attribute {name} is missing")
    if not isinstance(value, list) or len(value) != 2:
        raise LibertyError(f"{where}: attribute {name} must be (number, \"pf\" or \"ff\"): {value}")
    scale = _number(value[0], name, where)
    unit = _plain(value[1]).strip().lower()
    prefix = unit[:-1] if unit.endswith("f") else None
    if prefix not in ("f", "p", "n", "u", "m", "") or scale <= 0:
        raise LibertyError(f"{where}: attribute {name} has unknown unit '{_plain(value[1])}'")
    return scale * _PREFIX[prefix]


def _index(values, name: str, where: str) -> np.ndarray:
    rows = _rows(values, name, where)
    if len(rows) != 1:
        raise LibertyError(f"{where}: {name} must be one list, found {len(rows)}")
    return np.array(rows[0])


def _rows(values, name: str, where: str) -> list[list[float]]:
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where}: {name} is empty or not a list")
    rows = []
    for entry in values:
        text = _plain(entry).replace("\\\n", " ")
        try:
            row = [float(item) for item in text.split(",")]
        except ValueError:
            raise LibertyError(f"{where}: {name} holds a non-number in \"{text.strip()}\"") from None
        rows.append(row)
    return rows


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

THRESHOLD_ATTRIBUTES = {
    "input_rise":      "input_threshold_pct_rise",
    "input_fall":      "input_threshold_pct_fall",
    "output_rise":     "output_threshold_pct_rise",
    "output_fall":     "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
}


def _header(path: Path, library: Group) -> Header:
    where = str(path)
    fractions = {}
    for key, name in THRESHOLD_ATTRIBUTES.items():
        percent = _required_number(library, name, where)
        if not 0.0 < percent < 100.0:
            raise LibertyError(f"{where}: attribute {name} = {percent} is outside 0..100 %")
        fractions[key] = percent / 100.0
    for edge in ("rise", "fall"):
        if fractions[f"slew_lower_{edge}"] >= fractions[f"slew_upper_{edge}"]:
            raise LibertyError(f"{where}: slew_lower_threshold_pct_{edge} is not below "
                               f"slew_upper_threshold_pct_{edge}")
    derate = _required_number(library, "slew_derate_from_library", where)
    if derate <= 0:
        raise LibertyError(f"{where}: attribute slew_derate_from_library = {derate} is not positive")

    templates = {}
    for group in library.get_groups("lu_table_template"):
        name = _plain(group.args[0]) if group.args else ""
        at = f"{where}: lu_table_template {name}"
        variables = []
        indices = []
        for number in (1, 2, 3):
            variable = _optional_string(group, f"variable_{number}", at)
            if variable is None:
                break
            variables.append(variable)
            index = _one(group, f"index_{number}", at)
            indices.append(None if index is None else _index(index, f"index_{number}", at))
        templates[name] = Template(name, tuple(variables), tuple(indices))

    return Header(
        path=path,
        name=_plain(library.args[0]) if library.args else "",
        thresholds=Thresholds(derate=derate, **fractions),
        time_unit=_unit(library, "time_unit", "s", where),
        capacitance_unit=_capacitance_unit(library, where),
        voltage_unit=_unit(library, "voltage_unit", "V", where),
        current_unit=_unit(library, "current_unit", "A", where),
        leakage_power_unit=_unit(library, "leakage_power_unit", "W", where),
        pulling_resistance_unit=_unit(library, "pulling_resistance_unit", "ohm", where),
        nom_voltage=_required_number(library, "nom_voltage", where),
        nom_temperature=_required_number(library, "nom_temperature", where),
        nom_process=_required_number(library, "nom_process", where),
        default_max_transition=_optional_number(library, "default_max_transition", where),
        templates=templates,
    )


def read_header(path) -> Header:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file missing")
    layout = _layout(path)
    return _header(path, _parse(path, layout.header, "library header"))


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def _template_of(group: Group, header: Header, where: str):
    template_name = _plain(group.args[0]) if group.args else ""
    template = header.templates.get(template_name)
    if template is None:
        raise LibertyError(f"{where}: template '{template_name}' is not in the library header")
    return template_name, template


def _indices_and_rows(group: Group, template_name: str, template, where: str) -> tuple[list, list]:
    """Each index of the table, its own or the template's, and its value rows."""
    indices = []
    for number in range(1, len(template.variables) + 1):
        own = _one(group, f"index_{number}", where)
        index = template.indices[number - 1] if own is None else _index(own, f"index_{number}", where)
        if index is None:
            raise LibertyError(f"{where}: index_{number} is neither in the table nor in template '{template_name}'")
        indices.append(index)
    raw = _one(group, "values", where)
    if raw is None:
        raise LibertyError(f"{where}: values are missing")
    return indices, _rows(raw, "values", where)


def _table(group: Group, header: Header, where: str) -> Table:
    template_name, template = _template_of(group, header, where)
    if len(template.variables) not in (1, 2):
        raise LibertyError(f"{where}: template '{template_name}' has {len(template.variables)} variables")
    indices, rows = _indices_and_rows(group, template_name, template, where)

    try:
        if len(template.variables) == 1:
            if len(rows) != 1:
                raise LibertyError(f"{where}: one-dimensional table has {len(rows)} value rows")
            axis = {SLEW_VARIABLE: "slew", LOAD_VARIABLE: "load"}.get(template.variables[0])
            if axis is None:
                raise LibertyError(f"{where}: template variable '{template.variables[0]}' is not slew or load")
            return Table(indices[0], None, np.array(rows[0]), axis=axis)

        if len(rows) != len(indices[0]):
            raise LibertyError(f"{where}: {len(rows)} value rows for {len(indices[0])} index_1 points")
        for number, row in enumerate(rows, start=1):
            if len(row) != len(indices[1]):
                raise LibertyError(f"{where}: value row {number} has {len(row)} entries "
                                   f"for {len(indices[1])} index_2 points")
        values = np.array(rows)
        if template.variables == (SLEW_VARIABLE, LOAD_VARIABLE):
            return Table(indices[0], indices[1], values)
        if template.variables == (LOAD_VARIABLE, SLEW_VARIABLE):
            return Table(indices[1], indices[0], values.T)
        raise LibertyError(f"{where}: template variables {template.variables} are not slew and load")
    except TableError as error:
        raise LibertyError(f"{where}: {error}") from None


def _constraint_table(group: Group, header: Header, where: str) -> Table:
    """Setup or hold table, returned with the clock slew on index_1 and the data slew on index_2."""
    template_name, template = _template_of(group, header, where)
    order = {(RELATED_VARIABLE, CONSTRAINED_VARIABLE): False, (CONSTRAINED_VARIABLE, RELATED_VARIABLE): True}
    if template.variables not in order:
        raise LibertyError(f"{where}: template variables {template.variables} are not the related and "
                           "constrained pin transitions")
    indices, rows = _indices_and_rows(group, template_name, template, where)
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise LibertyError(f"{where}: values are not {len(indices[0])} rows of {len(indices[1])}")
    try:
        if order[template.variables]:
            return Table(indices[1], indices[0], np.array(rows).T)
        return Table(indices[0], indices[1], np.array(rows))
    except TableError as error:
        raise LibertyError(f"{where}: {error}") from None


def _scalar(group: Group, where: str) -> float:
    """The one value of a table on Liberty's predefined scalar template."""
    raw = _one(group, "values", where)
    if raw is None:
        raise LibertyError(f"{where}: values are missing")
    rows = _rows(raw, "values", where)
    if len(rows) != 1 or len(rows[0]) != 1:
        raise LibertyError(f"{where}: a scalar table holds {sum(len(row) for row in rows)} values, not one")
    return float(rows[0][0])


def _pin(group: Group, name: str, where: str) -> Pin:
    direction = _optional_string(group, "direction", where)
    if direction is None:
        raise LibertyError(f"{where}: attribute direction is missing")
    clock = _optional_string(group, "clock", where)
    if clock not in (None, "true", "false"):
        raise LibertyError(f"{where}: attribute clock is neither true nor false: '{clock}'")
    return Pin(
        name=name,
        direction=direction,
        function=_optional_string(group, "function", where),
        capacitance=_optional_number(group, "capacitance", where),
        rise_capacitance=_optional_number(group, "rise_capacitance", where),
        fall_capacitance=_optional_number(group, "fall_capacitance", where),
        three_state=_optional_string(group, "three_state", where),
        max_transition=_optional_number(group, "max_transition", where),
        max_capacitance=_optional_number(group, "max_capacitance", where),
        # A pin without the clock attribute is not a clock in Liberty
        clock=clock == "true",
    )


def _timing(group: Group, cell: str, pin: str, header: Header, where: str) -> Timing:
    related = _optional_string(group, "related_pin", where)
    if related is None:
        raise LibertyError(f"{where}: timing group has no related_pin")
    where = f"{where}: timing from {related}"
    tables, scalars = {}, {}
    for kind in TABLE_KINDS:
        found = group.get_groups(kind)
        if len(found) > 1:
            raise LibertyError(f"{where}: {kind} is given {len(found)} times")
        if found and found[0].args and _plain(found[0].args[0]) == "scalar":
            scalars[kind] = _scalar(found[0], f"{where}: {kind}")
        elif found:
            tables[kind] = _table(found[0], header, f"{where}: {kind}")
    if _optional_string(group, "timing_type", where) in CONSTRAINT_TYPES:
        for kind in CONSTRAINT_KINDS:
            found = group.get_groups(kind)
            if len(found) > 1:
                raise LibertyError(f"{where}: {kind} is given {len(found)} times")
            if found:
                tables[kind] = _constraint_table(found[0], header, f"{where}: {kind}")
    return Timing(
        cell=cell,
        output_pin=pin,
        related_pin=related,
        timing_sense=_optional_string(group, "timing_sense", where),
        timing_type=_optional_string(group, "timing_type", where),
        when=_optional_string(group, "when", where),
        tables=tables,
        scalars=scalars,
    )


def _sequential(group: Group) -> dict[str, str]:
    record = {"names": ", ".join(_plain(arg) for arg in group.args)}
    for attribute in group.attributes:
        record[attribute.name] = _plain(attribute.value)
    return record


def _cell(group: Group, header: Header, path: Path) -> Cell:
    name = _plain(group.args[0])
    where = f"{path}: cell {name}"
    for kind in ("bus", "bundle"):
        if group.get_groups(kind):
            raise LibertyError(f"{where}: {kind} groups are not read")

    pins = {}
    timings = []
    for pin_group in group.get_groups("pin"):
        for argument in pin_group.args:
            pin_name = _plain(argument)
            at = f"{where}: pin {pin_name}"
            if pin_name in pins:
                raise LibertyError(f"{at}: pin is defined twice")
            pins[pin_name] = _pin(pin_group, pin_name, at)
            for timing_group in pin_group.get_groups("timing"):
                timings.append(_timing(timing_group, name, pin_name, header, at))

    sequential = {}
    for kind in ("ff", "latch"):
        found = group.get_groups(kind)
        if len(found) > 1:
            raise LibertyError(f"{where}: {len(found)} {kind} groups")
        sequential[kind] = _sequential(found[0]) if found else None

    footprint = _optional_string(group, "cell_footprint", where)
    return Cell(
        name=name,
        area=_required_number(group, "area", where),
        footprint=footprint,
        pins=pins,
        timings=timings,
        ff=sequential["ff"],
        latch=sequential["latch"],
    )


def _read(path: Path, cells) -> tuple[Header, dict[str, Cell]]:
    if isinstance(cells, str):
        cells = [cells]
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file missing")
    layout = _layout(path)
    header = _header(path, _parse(path, layout.header, "library header"))

    found = {}
    for name in cells:
        if name not in layout.cells:
            raise LibertyError(f"{path}: cell {name} is not in the file")
        start, end = layout.cells[name]
        wrapped = "library (slice) { " + layout.text[start:end] + "\n}"
        library = _parse(path, wrapped, f"cell {name}", layout.text.count("\n", 0, start))
        found[name] = _cell(library.get_group("cell"), header, path)
    return header, found


def read_cells(path, cells: list[str]) -> dict[str, Cell]:
    return _read(path, cells)[1]


def read_library(kit, corner: str, cells) -> tuple[Header, dict[str, Cell]]:
    names = [kit.cell_name(cell) for cell in ([cells] if isinstance(cells, str) else cells)]
    return _read(kit.liberty(corner), names)


# ---------------------------------------------------------------------------
# Design limits
# ---------------------------------------------------------------------------

def _limit_pin(header: Header, cell: Cell, pin: str) -> Pin:
    if pin not in cell.pins:
        raise LibertyError(f"{header.path}: cell {cell.name}: pin {pin} is not in the cell")
    return cell.pins[pin]


def _positive(value: float, name: str, where: str) -> float:
    if not value > 0:
        raise LibertyError(f"{where}: {name} {value:g} is not positive")
    return value


def max_transition(header: Header, cell: Cell, pin: str) -> float:
    """A pin's max_transition, else the library's default_max_transition, in the library's time unit."""
    found = _limit_pin(header, cell, pin)
    where = f"{header.path}: cell {cell.name}: pin {pin}"
    if found.max_transition is not None:
        return _positive(found.max_transition, "max_transition", where)
    if header.default_max_transition is None:
        raise LibertyError(f"{where}: no max_transition, and the library has no default_max_transition")
    return _positive(header.default_max_transition, "default_max_transition", where)


def max_capacitance(header: Header, cell: Cell, pin: str) -> float:
    """A pin's own max_capacitance, in the library's capacitance unit."""
    found = _limit_pin(header, cell, pin)
    where = f"{header.path}: cell {cell.name}: pin {pin}"
    if found.max_capacitance is None:
        raise LibertyError(f"{where}: no max_capacitance")
    return _positive(found.max_capacitance, "max_capacitance", where)
