# ---------------------------------------------------------------------------
# write.py    Liberty text of a characterised corner
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..corners import Corner
from .read import Cell, Header


class WriteError(Exception):
    pass


# Supply pins of every sky130_fd_sc_hd cell
PG_PINS = (
    ("VGND", "primary_ground", "VGND"),
    ("VNB",  "pwell",          "VNB"),
    ("VPB",  "nwell",          "VPB"),
    ("VPWR", "primary_power",  "VPWR"),
)

UNITS = {1e-9: '"1ns"', 1e-12: '"1ps"'}


@dataclass
class WrittenArc:
    related_pin:  str
    output_pin:   str
    timing_sense: str
    slews:        np.ndarray
    loads:        np.ndarray
    tables:       dict[str, np.ndarray]   # cell_rise, cell_fall, rise_transition, fall_transition
    timing_type:  str = "combinational"
    when:         str | None = None       # Liberty condition, with sdf_cond its SDF form
    sdf_cond:     str | None = None


@dataclass
class WrittenConstraint:
    pin:          str                     # constrained input
    related_pin:  str                     # clock
    timing_type:  str                     # setup_rising or hold_rising
    clock_slews:  np.ndarray              # index_1, related_pin_transition
    data_slews:   np.ndarray              # index_2, constrained_pin_transition
    tables:       dict[str, np.ndarray]   # rise_constraint, fall_constraint: [clock slew, data slew]


@dataclass
class WrittenCell:
    cell:         Cell                    # shipped structure: pins, directions, functions
    area:         float                   # from the LEF
    capacitances: dict[str, tuple[float, float]]   # input and three-state pins: rise, fall
    arcs:         list[WrittenArc]
    constraints:  list[WrittenConstraint] = field(default_factory=list)


# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

def conditions(states: list[dict[str, int]]) -> tuple[str, str]:
    """Liberty when and SDF condition that hold in exactly the given side-input states."""
    if not states or any(not state for state in states):
        raise WriteError("a condition needs side-input states, each naming a pin")
    when = " | ".join("(" + "&".join(pin if level else f"!{pin}" for pin, level in sorted(state.items())) + ")"
                      for state in states)
    sdf = " || ".join("(" + " && ".join(f"{pin} == 1'b{level}" for pin, level in sorted(state.items())) + ")"
                      for state in states)
    return when, sdf


# ---------------------------------------------------------------------------
# LEF area
# ---------------------------------------------------------------------------

def lef_areas(lef: Path) -> dict[str, float]:
    areas, macro = {}, None
    for line in lef.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            areas[macro] = float(words[1]) * float(words[3].rstrip(";"))
        elif macro and len(words) >= 2 and words[0] == "END" and words[1] == macro:
            macro = None
    return areas


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def number(value: float) -> str:
    if not np.isfinite(value):
        raise WriteError(f"non-finite value {value}")
    return f"{value:.7g}"


def index_text(values) -> str:
    return '"' + ", ".join(number(v) for v in values) + '"'


def unit_text(seconds: float) -> str:
    if seconds not in UNITS:
        raise WriteError(f"time unit {seconds} s has no Liberty spelling here")
    return UNITS[seconds]


class Writer:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def line(self, text: str = "") -> None:
        self.lines.append("  " * self.depth + text if text else "")

    def open(self, text: str) -> None:
        self.line(text + " {")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.line("}")

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


def library_text(name: str, corner: Corner, header: Header, cells: list[WrittenCell],
                 comments: list[str]) -> str:
    threshold = header.thresholds
    out = Writer()
    out.line("/*")
    for comment in comments:
        out.line(f"   {comment}")
    out.line("*/")
    out.open(f'library ("{name}")')

    # Units and thresholds
    out.line('delay_model : "table_lookup";')
    out.line(f"time_unit : {unit_text(header.time_unit)};")
    out.line('voltage_unit : "1V";')
    out.line('current_unit : "1mA";')
    out.line('pulling_resistance_unit : "1kohm";')
    out.line('leakage_power_unit : "1nW";')
    if abs(header.capacitance_unit - 1e-12) > 1e-18:
        raise WriteError(f"capacitance unit {header.capacitance_unit} F is not 1 pF")
    out.line('capacitive_load_unit (1, "pf");')
    for edge in ("rise", "fall"):
        out.line(f"input_threshold_pct_{edge} : {number(getattr(threshold, 'input_' + edge) * 100)};")
        out.line(f"output_threshold_pct_{edge} : {number(getattr(threshold, 'output_' + edge) * 100)};")
        out.line(f"slew_lower_threshold_pct_{edge} : {number(getattr(threshold, 'slew_lower_' + edge) * 100)};")
        out.line(f"slew_upper_threshold_pct_{edge} : {number(getattr(threshold, 'slew_upper_' + edge) * 100)};")
    out.line(f"slew_derate_from_library : {number(threshold.derate)};")

    # Operating point
    out.line(f"nom_process : 1;")
    out.line(f"nom_temperature : {number(corner.temp)};")
    out.line(f"nom_voltage : {number(corner.vdd)};")
    out.open(f'operating_conditions ("{corner.name}")')
    out.line("process : 1;")
    out.line(f"temperature : {number(corner.temp)};")
    out.line(f"voltage : {number(corner.vdd)};")
    out.close()
    out.line(f'default_operating_conditions : "{corner.name}";')
    for pin, _, _ in PG_PINS:
        level = 0.0 if pin in ("VGND", "VNB") else corner.vdd
        out.line(f'voltage_map ("{pin}", {number(level)});')

    # Table templates
    templates = {}
    for cell in cells:
        for arc in cell.arcs:
            key = (tuple(arc.slews), tuple(arc.loads))
            if key not in templates:
                templates[key] = f"delay_template_{len(templates) + 1}"
    for (slews, loads), template in templates.items():
        out.open(f'lu_table_template ("{template}")')
        out.line('variable_1 : "input_net_transition";')
        out.line('variable_2 : "total_output_net_capacitance";')
        out.line(f"index_1 ({index_text(slews)});")
        out.line(f"index_2 ({index_text(loads)});")
        out.close()

    # Constraint templates, clock slew first as in the kit
    for cell in cells:
        for constraint in cell.constraints:
            key = ("constraint", tuple(constraint.clock_slews), tuple(constraint.data_slews))
            if key not in templates:
                templates[key] = f"constraint_template_{sum(1 for k in templates if k[0] == 'constraint') + 1}"
                out.open(f'lu_table_template ("{templates[key]}")')
                out.line('variable_1 : "related_pin_transition";')
                out.line('variable_2 : "constrained_pin_transition";')
                out.line(f"index_1 ({index_text(constraint.clock_slews)});")
                out.line(f"index_2 ({index_text(constraint.data_slews)});")
                out.close()

    for cell in cells:
        cell_text(out, cell, templates)
    out.close()
    return out.text()


CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def constraint_text(out: Writer, cell: str, constraint: WrittenConstraint, templates: dict) -> None:
    if constraint.timing_type not in ("setup_rising", "hold_rising"):
        raise WriteError(f"{cell}: {constraint.timing_type} of {constraint.pin} is not written")
    template = templates[("constraint", tuple(constraint.clock_slews), tuple(constraint.data_slews))]
    out.open("timing ()")
    out.line(f'related_pin : "{constraint.related_pin}";')
    out.line(f'timing_type : "{constraint.timing_type}";')
    for kind in CONSTRAINT_TABLES:
        if kind not in constraint.tables:
            raise WriteError(f"{cell}: {constraint.timing_type} of {constraint.pin} has no {kind} table")
        values = np.asarray(constraint.tables[kind], dtype=float)
        if values.shape != (len(constraint.clock_slews), len(constraint.data_slews)):
            raise WriteError(f"{cell}: {kind} of {constraint.pin} has shape {values.shape}, not "
                             f"{len(constraint.clock_slews)} by {len(constraint.data_slews)}")
        out.open(f'{kind} ("{template}")')
        out.line(f"index_1 ({index_text(constraint.clock_slews)});")
        out.line(f"index_2 ({index_text(constraint.data_slews)});")
        out.line("values (" + ", \\\n".join(index_text(row) for row in values) + ");")
        out.close()
    out.close()


def cell_text(out: Writer, written: WrittenCell, templates: dict) -> None:
    cell = written.cell
    out.open(f'cell ("{cell.name}")')
    out.line(f"area : {number(written.area)};")
    for pin, kind, voltage in PG_PINS:
        out.open(f'pg_pin ("{pin}")')
        out.line(f'pg_type : "{kind}";')
        out.line(f'voltage_name : "{voltage}";')
        out.close()

    if cell.ff:
        names = ", ".join(f'"{name.strip()}"' for name in cell.ff["names"].split(","))
        out.open(f"ff ({names})")
        out.line(f'clocked_on : "{cell.ff["clocked_on"]}";')
        out.line(f'next_state : "{cell.ff["next_state"]}";')
        out.close()

    for name in sorted(cell.pins):
        pin = cell.pins[name]
        out.open(f'pin ("{name}")')
        out.line(f'direction : "{pin.direction}";')
        if pin.clock:
            out.line('clock : "true";')
        out.line('related_power_pin : "VPWR";')
        out.line('related_ground_pin : "VGND";')
        if pin.direction == "input":
            if name not in written.capacitances:
                raise WriteError(f"{cell.name}: input {name} has no measured capacitance")
            rise, fall = written.capacitances[name]
            out.line(f"capacitance : {number((rise + fall) / 2)};")
            out.line(f"rise_capacitance : {number(rise)};")
            out.line(f"fall_capacitance : {number(fall)};")
            for constraint in written.constraints:
                if constraint.pin == name:
                    constraint_text(out, cell.name, constraint, templates)
        if pin.function is not None and pin.direction == "output":
            out.line(f'function : "{pin.function}";')
        if pin.three_state is not None:
            if name not in written.capacitances:
                raise WriteError(f"{cell.name}: three-state pin {name} has no measured capacitance")
            out.line(f'three_state : "{pin.three_state}";')
            out.line(f"capacitance : {number(sum(written.capacitances[name]) / 2)};")
        for arc in written.arcs:
            if arc.output_pin != name:
                continue
            out.open("timing ()")
            out.line(f'related_pin : "{arc.related_pin}";')
            out.line(f'timing_sense : "{arc.timing_sense}";')
            out.line(f'timing_type : "{arc.timing_type}";')
            if (arc.when is None) != (arc.sdf_cond is None):
                raise WriteError(f"{cell.name}: {arc.related_pin} to {name} has a when without an sdf_cond")
            if arc.when is not None:
                out.line(f'when : "{arc.when}";')
                out.line(f'sdf_cond : "{arc.sdf_cond}";')
            template = templates[(tuple(arc.slews), tuple(arc.loads))]
            kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
            if arc.timing_type == "three_state_disable":
                kinds = kinds[:2]
            for kind in kinds:
                if kind not in arc.tables:
                    raise WriteError(f"{cell.name}: {arc.related_pin} to {name} has no {kind} table")
                values = arc.tables[kind]
                out.open(f'{kind} ("{template}")')
                out.line(f"index_1 ({index_text(arc.slews)});")
                out.line(f"index_2 ({index_text(arc.loads)});")
                rows = [index_text(row) for row in values]
                out.line("values (" + ", \\\n" .join(rows) + ");")
                out.close()
            if arc.timing_type == "three_state_disable":
                # A released output has no transition. OpenSTA warns on a
                # disable arc without one, so it is written as a scalar zero
                for kind in ("rise_transition", "fall_transition"):
                    out.open(f'{kind} ("scalar")')
                    out.line('values ("0");')
                    out.close()
            out.close()
        out.close()
    out.close()
