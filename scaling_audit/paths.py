# ---------------------------------------------------------------------------
# paths.py    whole timed paths against ngspice
# ---------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks
from .benches.bench import subckt_ports
from .benches.sequential import clock_period
from .benches.settings import DATA_STEP, START, TAIL, WINDOW_DELAY, WINDOW_MIN, WINDOW_SLEW, time_step
from .corners import parse_corner
from .kit import Kit, open_kit
from .library import states_path
from .repository import REPOSITORY
from .liberty.read import Header, read_header
from .measure import MeasureError, crossings, settled
from .rawfile import RawFileError, read_raw
from .simulate import run_all, run_deck
from .spef import (WIRE_LAYER, WIRE_LEF, Parasitics, SpefError, Wire, read_spef, spef_text, spice_lines,
                   wire_layer)

DESIGN_DIR = REPOSITORY / "sta" / "paths"
DESIGN     = DESIGN_DIR / "timed_paths.v"
SDC        = DESIGN_DIR / "timed_paths.sdc"
SPEF       = DESIGN_DIR / "timed_paths.spef"
SCRIPT     = DESIGN_DIR / "report_paths.tcl"
TOP        = "timed_paths"

# The specification's bound over whole timed paths, and the SDF read-back bound
BOUND            = 0.10
SDF_BOUND        = 0.1e-12    # s

class PathsError(Exception):
    pass


# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class TimedPath:
    name:     str
    group:    str                # paths of one group share a deck
    start:    str                # INST/PIN driven by the start ramp, or the launch clock pin
    end:      str                # INST/PIN whose arrival is compared
    request:  str                # report_checks arguments, {edge} filled with rise or fall
    launch:   str = ""           # clock port and data port of a register path


PATHS = (
    TimedPath("chain_a0", "combinational", "chain_a0_inv/A", "chain_a0_load0/A",
              "-{edge}_from [get_ports chain_a0_in] -through [get_pins chain_a0_load0/A] -to [get_ports chain_a0_out]"),
    TimedPath("chain_s", "combinational", "chain_s_inv/A", "chain_s_load0/A",
              "-{edge}_from [get_ports chain_s_in] -through [get_pins chain_s_load0/A] -to [get_ports chain_s_out]"),
    TimedPath("register", "register", "register_launch/CLK", "register_capture/D",
              "-unconstrained -from [get_pins register_launch/CLK] -{edge}_through [get_pins register_launch/Q] "
              "-to [get_pins register_capture/D]", launch="clk register_d"),
    TimedPath("long_wire", "combinational", "long_wire_buf/A", "long_wire_load/A",
              "-{edge}_from [get_ports long_wire_in] -through [get_pins long_wire_load/A] -to [get_ports long_wire_out]"),
    TimedPath("three_state", "combinational", "three_state_buf/A", "three_state_load/A",
              "-{edge}_from [get_ports three_state_in] -through [get_pins three_state_load/A] "
              "-to [get_ports three_state_out]"),
)

EDGES = ("rise", "fall")


def wires() -> list[Wire]:
    """Routed nets of the design; every net between two cells of a path is a wire."""
    found = []
    for chain, pin in (("chain_a0", "A0"), ("chain_s", "S")):
        found += [
            Wire(f"{chain}_n1", f"{chain}_inv:Y", (f"{chain}_nand:A",), 10.0, 1),
            Wire(f"{chain}_n2", f"{chain}_nand:Y", (f"{chain}_mux:{pin}",), 10.0, 1),
            Wire(f"{chain}_n3", f"{chain}_mux:Y", (f"{chain}_buf:A",), 10.0, 1),
            Wire(f"{chain}_n4", f"{chain}_buf:X", tuple(f"{chain}_load{i}:A" for i in range(4)), 15.0, 1),
        ]
    found += [
        Wire("register_q", "register_launch:Q", ("register_inv:A",), 10.0, 1),
        Wire("register_n1", "register_inv:Y", ("register_mux:A1",), 10.0, 1),
        Wire("register_n2", "register_mux:Y", ("register_capture:D",), 10.0, 1),
        Wire("long_wire_n1", "long_wire_buf:X", ("long_wire_load:A",), 2000.0, 20),
        Wire("three_state_n1", "three_state_buf:Z", ("three_state_load:A",), 10.0, 1),
    ]
    return found


# ---------------------------------------------------------------------------
# Structural Verilog
# ---------------------------------------------------------------------------

@dataclass
class Instance:
    name:        str
    cell:        str
    connections: dict[str, str]      # pin -> net, "1'b0", "1'b1" or "" when open


@dataclass
class Netlist:
    module:    str
    inputs:    list[str]
    outputs:   list[str]
    instances: dict[str, Instance]

    def instance(self, name: str) -> Instance:
        if name not in self.instances:
            raise PathsError(f"design has no instance {name}")
        return self.instances[name]


CONSTANTS = {"1'b0": 0, "1'b1": 1}
IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"


def read_verilog(path: Path) -> Netlist:
    """One flat module of cell instances with named connections."""
    if not path.is_file():
        raise PathsError(f"Verilog netlist missing: {path}")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    header = re.search(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if header is None:
        raise PathsError(f"{path}: no module ... endmodule")
    module, body = header.group(1), header.group(3)
    ports = [name.strip() for name in header.group(2).split(",") if name.strip()]
    netlist = Netlist(module, [], [], {})

    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = re.fullmatch(rf"(input|output|wire)\s+({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)", statement)
        if declaration:
            names = [name.strip() for name in declaration.group(2).split(",")]
            if declaration.group(1) == "input":
                netlist.inputs += names
            elif declaration.group(1) == "output":
                netlist.outputs += names
            continue
        instance = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement)
        if instance is None:
            raise PathsError(f"{path}: statement '{statement[:60]}' is not understood")
        connections = {}
        for item in [part.strip() for part in instance.group(3).split(",")]:
            pin = re.fullmatch(rf"\.({IDENTIFIER})\s*\(\s*({IDENTIFIER}|1'b[01])?\s*\)", item)
            if pin is None:
                raise PathsError(f"{path}: connection '{item}' of {instance.group(2)} is not .PIN(NET)")
            connections[pin.group(1)] = pin.group(2) or ""
        if instance.group(2) in netlist.instances:
            raise PathsError(f"{path}: instance {instance.group(2)} appears twice")
        netlist.instances[instance.group(2)] = Instance(instance.group(2), instance.group(1), connections)

    undeclared = set(ports) - set(netlist.inputs) - set(netlist.outputs)
    if undeclared:
        raise PathsError(f"{path}: ports {', '.join(sorted(undeclared))} have no direction")
    if not netlist.instances:
        raise PathsError(f"{path}: module {module} holds no instance")
    return netlist


# ---------------------------------------------------------------------------
# SPEF of the design
# ---------------------------------------------------------------------------

def design_spef(kit: Kit, netlist: Netlist) -> str:
    layer = wire_layer(kit)
    comment = [
        f"timed_paths.spef: generated by scaling-audit paths --write-spef; do not edit.",
        f"Wires are {layer.name} at its minimum width, the layer that the sky130A OpenLane configuration",
        "names as DATA_WIRE_RC_LAYER, with figures from the kit's technology LEF",
        f"{Path(layer.source).name}: WIDTH {layer.width:g} um, RESISTANCE RPERSQ {layer.sheet:g} ohm,",
        f"CAPACITANCE CPERSQDIST {layer.area:g} pF/um2, EDGECAPACITANCE {layer.edge:g} pF/um.",
        f"That is {layer.ohms_per_um:.6f} ohm/um and {layer.farads_per_um * 1e15:.6f} fF/um, every branch a",
        "ladder of pi sections from the driver pin to one load pin.",
    ]
    cells = {name: instance.cell for name, instance in netlist.instances.items()}
    return spef_text(netlist.module, wires(), layer, cells, comment)


# ---------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------

@dataclass
class PinPoint:
    pin:     str              # INST/PIN, or a port name
    cell:    str              # cell name, or "in" / "out" for a port
    edge:    str              # rise or fall
    time:    float            # arrival, report units
    slew:    float | None
    load:    float | None     # net capacitance on an output pin line


@dataclass
class Stage:
    instance:    str
    cell:        str
    input_pin:   str
    output_pin:  str
    input_edge:  str
    output_edge: str
    slew:        float        # at the input pin, report units
    load:        float        # on the output net, report units
    delay:       float        # input pin to output pin, report units


@dataclass
class ReportedPath:
    name:   str
    edge:   str
    points: list[PinPoint]

    def point(self, pin: str) -> PinPoint:
        found = [point for point in self.points if point.pin == pin]
        if len(found) != 1:
            raise PathsError(f"path {self.name} {self.edge}: pin {pin} appears {len(found)} times in the report")
        return found[0]

    def delay(self, start: str, end: str) -> float:
        return self.point(end).time - self.point(start).time

    def stages(self, start: str, end: str) -> list[Stage]:
        names = [point.pin for point in self.points]
        first, last = names.index(self.point(start).pin), names.index(self.point(end).pin)
        inside = self.points[first:last + 1]
        found = []
        for before, after in zip(inside, inside[1:]):
            owner, owned = before.pin.split("/")[0], after.pin.split("/")[0]
            if "/" in before.pin and "/" in after.pin and owner == owned:
                if after.load is None or before.slew is None:
                    raise PathsError(f"path {self.name} {self.edge}: stage {owner} has no slew or load in the report")
                found.append(Stage(owner, before.cell, before.pin.split("/")[1], after.pin.split("/")[1],
                                   before.edge, after.edge, before.slew, after.load, after.time - before.time))
        return found


EDGE_MARK = {"^": "rise", "v": "fall"}
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
PIN_LINE = re.compile(rf"^\s*((?:{NUMBER}\s+)*)([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$")
PLAIN_LINES = (
    re.compile(rf"^\s*(?:{NUMBER}\s+)+[\^v]\s+input external delay\s*$"),
    re.compile(rf"^\s*(?:{NUMBER}\s+)+clock \S+ \((?:rise|fall) edge\)\s*$"),
    re.compile(rf"^\s*(?:{NUMBER}\s+)+clock network delay \((?:ideal|propagated)\)\s*$"),
)


def parse_report(name: str, edge: str, lines: list[str]) -> ReportedPath:
    """Pin lines of one full report_checks path, from its column header to the data arrival time."""
    try:
        begin = next(i for i, line in enumerate(lines) if line.split()[:2] == ["Fanout", "Cap"])
    except StopIteration:
        text = " ".join(line.strip() for line in lines if line.strip())[:120]
        raise PathsError(f"path {name} {edge}: OpenSTA printed no path ({text or 'nothing'})") from None
    points = []
    for line in lines[begin + 2:]:
        if not line.strip():
            continue
        if re.search(r"data arrival time\s*$", line):
            break
        match = PIN_LINE.match(line)
        if match is None:
            if any(pattern.match(line) for pattern in PLAIN_LINES):
                continue
            raise PathsError(f"path {name} {edge}: OpenSTA line '{line.strip()}' can't be parsed")
        numbers = [float(value) for value in match.group(1).split()]
        if len(numbers) == 5:
            _, load, slew, _, arrival = numbers
        elif len(numbers) == 3:
            load, (slew, _, arrival) = None, numbers
        else:
            raise PathsError(f"path {name} {edge}: OpenSTA line '{line.strip()}' has {len(numbers)} numbers, "
                             "3 or 5 were expected")
        points.append(PinPoint(match.group(3), match.group(4), EDGE_MARK[match.group(2)], arrival, slew, load))
    else:
        raise PathsError(f"path {name} {edge}: OpenSTA report has no data arrival time")
    if not points:
        raise PathsError(f"path {name} {edge}: OpenSTA report holds no pin")
    return ReportedPath(name, edge, points)


WARNING = re.compile(r"warning|error", re.IGNORECASE)


def sta_binary() -> str:
    path = shutil.which("sta")
    if path is None:
        raise PathsError("OpenSTA (sta) is not on PATH")
    return path


def run_sta(liberty: Path, mode: str, parasitics: Path | None, folder: Path, paths=PATHS,
            sdf_out: Path | None = None, design: Path = DESIGN, sdc: Path = SDC,
            top: str = TOP) -> dict[tuple[str, str], ReportedPath]:
    """One OpenSTA process: every path and edge reported with the SPEF, the SDF read back, or lumped loads."""
    files = [("Liberty", liberty), ("design", design), ("SDC", sdc)]
    if mode != "lumped":
        files.append(("SPEF" if mode == "spef" else "SDF", parasitics))
    for label, path in files:
        if path is None or not Path(path).is_file():
            raise PathsError(f"{label} file missing: {path}")
    liberty, design, sdc = (Path(path).resolve() for path in (liberty, design, sdc))
    parasitics = None if parasitics is None else Path(parasitics).resolve()
    sdf_out = None if sdf_out is None else Path(sdf_out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    folder = folder.resolve()
    requests = folder / f"requests_{mode}.tcl"
    requests.write_text("".join(f"report_edge {path.name} {edge} {path.request.format(edge=edge)}\n"
                                for path in paths for edge in EDGES))
    environment = {**os.environ, "PATHS_LIBERTY": str(liberty), "PATHS_DESIGN": str(design), "PATHS_SDC": str(sdc),
                   "PATHS_MODE": mode, "PATHS_PARASITICS": str(parasitics or ""), "PATHS_REQUESTS": str(requests),
                   "PATHS_TOP": top}
    if sdf_out is not None:
        environment["PATHS_SDF_OUT"] = str(sdf_out)
    log = folder / f"sta_{mode}.log"
    with open(log, "w") as stream:
        status = subprocess.run([sta_binary(), "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT, env=environment).returncode
    lines = log.read_text(errors="replace").splitlines()
    complaints = [line.strip() for line in lines if WARNING.search(line)]
    if complaints:
        raise PathsError(f"OpenSTA ({mode}) complained: {complaints[0]} ({len(complaints)} lines, see {log})")
    if status != 0:
        raise PathsError(f"OpenSTA ({mode}) exited with status {status}, see {log}")
    if sdf_out is not None and not sdf_out.is_file():
        raise PathsError(f"OpenSTA wrote no SDF at {sdf_out}")
    return parse_log(lines, paths, mode)


def parse_log(lines: list[str], paths=PATHS, mode: str = "spef") -> dict[tuple[str, str], ReportedPath]:
    reports = {}
    for path in paths:
        for edge in EDGES:
            try:
                first = lines.index(f"begin path {path.name} {edge}")
                last = lines.index(f"end path {path.name} {edge}", first)
            except ValueError:
                raise PathsError(f"OpenSTA ({mode}) log holds no report of path {path.name} {edge}") from None
            reports[(path.name, edge)] = parse_report(path.name, edge, lines[first + 1:last])
    return reports


# ---------------------------------------------------------------------------
# Side states of the written entries
# ---------------------------------------------------------------------------

def read_states(liberty: Path) -> dict:
    path = states_path(liberty)
    if not path.is_file():
        raise PathsError(f"side-state sidecar missing: {path} (scaling-audit liberty writes it beside the Liberty)")
    try:
        document = json.loads(path.read_text())
        cells = document["cells"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise PathsError(f"{path}: not a side-state sidecar ({error})") from None
    if not isinstance(cells, dict):
        raise PathsError(f"{path}: 'cells' is not a table")
    return cells


def nearest(axis, value: float) -> int:
    axis = np.asarray(axis, dtype=float)
    return int(np.argmin(np.abs(axis - value)))


@dataclass(frozen=True)
class StageState:
    arc:        str
    kind:       str
    label:      str
    assignment: dict
    slew:       float           # grid entry taken, report units
    load:       float
    mixed:      bool            # the four entries around the point come from more than one state
    transition: str             # state of the same entry of the output slew table


def stage_state(states: dict, stage: Stage) -> StageState:
    """State of the written entry nearest to the stage's slew and load, for the delay table of its edge."""
    arcs = states.get(stage.cell)
    if arcs is None:
        raise PathsError(f"side-state sidecar has no cell {stage.cell}")
    same = "positive_unate" if stage.input_edge == stage.output_edge else "negative_unate"
    found = [(name, arc) for name, arc in arcs.items()
             if arc.get("related_pin") == stage.input_pin and arc.get("output_pin") == stage.output_pin
             and arc.get("timing_sense") in (same, "non_unate")]
    if len(found) != 1:
        raise PathsError(f"side-state sidecar holds {len(found)} arcs of {stage.cell} {stage.input_pin} to "
                         f"{stage.output_pin} for a {stage.input_edge} to {stage.output_edge} stage")
    name, arc = found[0]
    kind = f"cell_{stage.output_edge}"
    try:
        slews, loads, table = arc["slews"], arc["loads"], arc["tables"][kind]
        i, j = nearest(slews, stage.slew), nearest(loads, stage.load)
        label = table[i][j]
        transition = arc["tables"][f"{stage.output_edge}_transition"][i][j]
        assignment = arc["states"][label]["assignment"]
        low_i = max(0, int(np.searchsorted(slews, stage.slew)) - 1)
        low_j = max(0, int(np.searchsorted(loads, stage.load)) - 1)
        around = {table[a][b] for a in (low_i, min(low_i + 1, len(slews) - 1))
                  for b in (low_j, min(low_j + 1, len(loads) - 1))}
    except (KeyError, IndexError, TypeError) as error:
        raise PathsError(f"side-state sidecar entry of {stage.cell} {name} {kind} is garbled ({error})") from None
    return StageState(name, kind, label, dict(assignment), float(slews[i]), float(loads[j]), len(around) > 1,
                      transition)


# ---------------------------------------------------------------------------
# ngspice deck
# ---------------------------------------------------------------------------

SUPPLY_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


def port_node(port: str) -> str:
    return "n_" + port.lower()


@dataclass
class Circuit:
    lines:     list[str]
    nodes:     dict[str, str]        # INST/PIN -> ngspice node
    netlists:  list[Path]
    ports:     set[str]              # input ports that the instances use


def members(netlist: Netlist, paths) -> set[str]:
    """Instances of a group of paths, named after their path."""
    found = {name for name in netlist.instances if any(name.startswith(path.name + "_") for path in paths)}
    if not found:
        raise PathsError(f"no instance belongs to paths {', '.join(path.name for path in paths)}")
    return found


def build_circuit(netlist: Netlist, parasitics: Parasitics, netlists: Path, kit: Kit,
                  chosen: set[str] | None = None) -> Circuit:
    """Cell instances on the extracted netlists, with their SPEF nets as resistors and capacitors."""
    chosen = set(netlist.instances) if chosen is None else chosen
    delimiter = parasitics.delimiter
    nets = []
    for net in parasitics.nets.values():
        inside = {pin.split(delimiter)[0] in chosen for pin in net.pins}
        if len(inside) > 1:
            raise PathsError(f"SPEF net {net.name} joins instances inside and outside the simulated paths")
        if inside == {True}:
            nets.append(net.name)
    wire_lines, spef_nodes = spice_lines(parasitics, nets)
    pin_nodes, lines, files, ports = {}, [], {}, set()
    for name, instance in netlist.instances.items():
        if name not in chosen:
            continue
        path = (netlists / f"{kit.cell_name(instance.cell)}.spice").resolve()
        if not path.is_file():
            raise PathsError(f"extracted netlist missing: {path}")
        files[instance.cell] = path
        nodes = []
        for port in subckt_ports(path, instance.cell):
            if port in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[port])
                continue
            if port not in instance.connections:
                raise PathsError(f"instance {name} leaves {instance.cell} pin {port} unconnected in the netlist")
            net = instance.connections[port]
            if net in CONSTANTS:
                node = "vpwr" if CONSTANTS[net] else "vgnd"
            elif net == "":
                node = f"open_{name}_{port}".lower()
            elif net in parasitics.nets:
                key = f"{name}{delimiter}{port}"
                if key not in parasitics.nets[net].pins:
                    raise PathsError(f"SPEF net {net} does not connect {name}/{port}")
                node = spef_nodes[key]
            else:
                node = port_node(net)
                if net in netlist.inputs:
                    ports.add(net)
            pin_nodes[f"{name}/{port}"] = node
            nodes.append(node)
        lines.append(f"x{name} {' '.join(nodes)} {instance.cell}")

    # Every SPEF pin must belong to the netlist
    for net in parasitics.nets.values():
        for pin in net.pins:
            owner, port = pin.split(delimiter)
            if netlist.instances.get(owner) is None or netlist.instances[owner].connections.get(port) != net.name:
                raise PathsError(f"SPEF net {net.name} names {pin}, which the netlist does not connect to it")
    return Circuit(lines + [""] + wire_lines, pin_nodes, sorted(files.values()), ports)


@dataclass
class Transient:
    index:   int
    edge:    str
    stop:    float
    step:    float
    # path name -> (measured window start, stop)
    windows: dict[str, tuple[float, float]] = field(default_factory=dict)


@dataclass
class Deck:
    group:      str
    paths:      list[TimedPath]
    text:       str
    transients: list[Transient]
    saved:      list[str]


def ramp_length(slew: float, header: Header, edge: str) -> float:
    """0 to 100% ramp of a table slew, in seconds."""
    thresholds = header.thresholds
    lower = getattr(thresholds, f"slew_lower_{edge}")
    upper = getattr(thresholds, f"slew_upper_{edge}")
    return slew * header.time_unit * thresholds.derate / (upper - lower)


def path_window(report: ReportedPath, timed: TimedPath, header: Header) -> float:
    """Settling time after the start ramp, from the reported delay and the slowest slew on the path."""
    delay = max(report.delay(timed.start, timed.end), 0.0) * header.time_unit
    slew = max(point.slew or 0.0 for point in report.points) * header.time_unit
    return max(WINDOW_MIN, WINDOW_DELAY * delay + WINDOW_SLEW * slew)


def side_levels(netlist: Netlist, stages: list[Stage], states: list[StageState]) -> dict[str, int]:
    """Port levels that set every stage's side inputs to its entry's state; a contradicting tie is an error."""
    levels = {}
    for stage, state in zip(stages, states):
        instance = netlist.instance(stage.instance)
        for pin, level in state.assignment.items():
            net = instance.connections.get(pin)
            if net is None:
                raise PathsError(f"{stage.instance} has no pin {pin} for state {state.label}")
            if net in CONSTANTS:
                if CONSTANTS[net] != level:
                    raise PathsError(f"{stage.instance}/{pin} is tied to {net}, but the entry OpenSTA uses was "
                                     f"measured with {state.label}")
            elif net in netlist.inputs:
                if levels.get(net, level) != level:
                    raise PathsError(f"port {net} is wanted at both levels on one edge")
                levels[net] = level
            else:
                raise PathsError(f"{stage.instance}/{pin} is driven by net {net}, so state {state.label} can't be set")
    return levels


def read(value: float) -> float:
    """A value as ngspice reads it from the deck, written to twelve digits."""
    return float(decks.spice_number(value))


def pulse_corners(delay: float, rise: float, fall: float, width: float, period: float, count: int) -> list[float]:
    """Breakpoints of a pulse source over its first count periods, from the values written to the deck."""
    delay, rise, fall, width, period = (read(value) for value in (delay, rise, fall, width, period))
    return [delay + number * period + offset for number in range(count)
            for offset in (0.0, rise, rise + width, rise + width + fall)]


def render_deck(group: str, paths: list[TimedPath], plans: dict, netlist: Netlist, circuit: Circuit,
                header: Header, corner, kit: Kit, folder: Path) -> Deck:
    """One deck for a group of paths, one transient per start edge, every edge from its DC solution."""
    vdd = corner.vdd
    number = decks.spice_number
    drive = {}       # port -> source kind
    for timed in paths:
        if timed.launch:
            clock, data = timed.launch.split()
            drive[clock], drive[data] = "clock", "data"
        else:
            net = netlist.instance(timed.start.split("/")[0]).connections[timed.start.split("/")[1]]
            if net not in netlist.inputs:
                raise PathsError(f"path {timed.name} starts at {timed.start}, which no input port drives")
            drive[net] = "start"
    sources = []
    for port in [port for port in netlist.inputs if port in circuit.ports]:
        kind = drive.get(port, "held")
        if kind in ("start", "clock"):
            sources.append(f"v{port.lower()} {port_node(port)} 0 pulse(0 {number(vdd)} 0 1p 1p 1n 2n)")
        elif kind == "data":
            sources.append(f"v{port.lower()} {port_node(port)} 0 pwl(0 0 1n 0 2n 0)")
        else:
            sources.append(f"v{port.lower()} {port_node(port)} 0 0")

    saved_nodes = sorted({circuit.nodes[point.pin] for timed in paths for edge in EDGES
                          for point in plans[(timed.name, edge)].report.points if "/" in point.pin})
    saved = " ".join(f"v({node})" for node in saved_nodes) + " i(vtherm)"

    runs, transients = [], []
    for index, edge in enumerate(EDGES):
        step = min(plans[(timed.name, edge)].step for timed in paths)
        transient = Transient(index, edge, 0.0, step)
        lines = []
        held = {}
        corners = []
        for timed in paths:
            plan = plans[(timed.name, edge)]
            for port, level in plan.levels.items():
                if held.get(port, level) != level:
                    raise PathsError(f"port {port} is wanted at both levels in the {edge} transient")
                held[port] = level
            if timed.launch:
                clock, data = timed.launch.split()
                rise, fall = plan.ramp, ramp_length(plan.slew, header, "fall")
                period = clock_period(rise, fall, plan.window)

                # The data pin toggles once the first clock fall has ended. A toggle
                # on the clock's own fall corner, as the arc bench places it, lands
                # a few ulps off that corner when both are written out as numbers,
                # and ngspice stops on the pair with 'timestep too small'
                toggle = START + rise + plan.window + fall + DATA_STEP
                before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
                lines += [
                    f"alter @v{clock.lower()}[pulse] = [ 0 {number(vdd)} {number(START)} {number(rise)} "
                    f"{number(fall)} {number(plan.window)} {number(period)} ]",
                    f"alter @v{data.lower()}[pwl] = [ 0 {number(before)} {number(toggle)} {number(before)} "
                    f"{number(toggle + DATA_STEP)} {number(after)} ]",
                ]
                corners += pulse_corners(START, rise, fall, plan.window, period, 3)
                corners += [read(toggle), read(toggle + DATA_STEP)]
                begin = START + period
            else:
                port = netlist.instance(timed.start.split("/")[0]).connections[timed.start.split("/")[1]]
                low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
                other = ramp_length(plan.slew, header, "fall" if edge == "rise" else "rise")
                lines.append(f"alter @v{port.lower()}[pulse] = [ {number(low)} {number(high)} {number(START)} "
                             f"{number(plan.ramp)} {number(other)} 1 2 ]")
                corners += pulse_corners(START, plan.ramp, other, 1.0, 2.0, 1)
                begin = START
            transient.windows[timed.name] = (begin, begin + plan.ramp + plan.window)
        # Held ports that no stage of this edge names go back to ground
        for port in sorted(port for port in circuit.ports if drive.get(port, "held") == "held"):
            lines.append(f"alter v{port.lower()} dc = {number(held.get(port, 0) * vdd)}")
        unheld = set(held) - {port for port in circuit.ports if drive.get(port, "held") == "held"}
        if unheld:
            raise PathsError(f"side states need ports {', '.join(sorted(unheld))}, which the deck drives otherwise")
        end = max(stop for _, stop in transient.windows.values()) + TAIL
        transient.stop = decks.stop_past(corners, end, read(step))
        runs += lines + [
            f"echo point {index}",
            f"save {saved}",
            f"tran {number(step)} {number(transient.stop)} 0 {number(step)}",
            f"write point_{index} {saved}",
            "setplot const",
            "destroy all",
            "",
        ]
        transients.append(transient)

    values = dict(
        title=f"scaling-audit timed paths {group} {corner.name}",
        model_library=kit.model_library(), section=corner.process,
        includes="\n".join(f'.include "{path}"' for path in circuit.netlists),
        vdd=number(vdd), temp=number(corner.temp), sources="\n".join(sources),
        circuit="\n".join(circuit.lines), runs="\n".join(runs),
    )
    text = decks.write_deck(folder, "timed_path", values).read_text()
    return Deck(group, paths, text, transients, saved_nodes)


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def single_crossing(time, wave, level: float, edge: str, start: float, stop: float, label: str) -> float:
    found = [(t, direction) for t, direction in crossings(time, wave, level) if start <= t <= stop]
    if not found:
        raise MeasureError(f"{label} never crosses {level:.4g} V between {start:.6g} s and {stop:.6g} s")
    if len(found) > 1:
        raise MeasureError(f"{label} crosses {level:.4g} V {len(found)} times between {start:.6g} s and {stop:.6g} s")
    if found[0][1] != edge:
        raise MeasureError(f"{label} crosses {level:.4g} V in a {found[0][1]}, a {edge} was expected")
    return found[0][0]


def measure_path(plot: dict, timed: TimedPath, report: ReportedPath, circuit: Circuit, header: Header,
                 vdd: float, window: tuple[float, float]) -> dict[str, float]:
    """Arrival of every pin of a path after its start pin's crossing, in seconds."""
    time_axis = np.real(plot["time"])
    begin, stop = window
    if time_axis[-1] < stop:
        raise MeasureError(f"path {timed.name}: transient ends at {time_axis[-1]:.4g} s before {stop:.4g} s")
    thresholds = header.thresholds
    arrivals = {}
    for point in report.points:
        if "/" not in point.pin:
            continue
        node = circuit.nodes[point.pin]
        try:
            wave = np.real(plot[f"v({node})"])
        except KeyError:
            raise MeasureError(f"path {timed.name}: vector v({node}) of {point.pin} missing") from None
        if point.pin == timed.end:
            initial = 0.0 if point.edge == "rise" else vdd
            if not settled(time_axis, wave, initial, vdd, begin):
                raise MeasureError(f"path {timed.name}: end pin {point.pin} is at "
                                   f"{np.interp(begin, time_axis, wave):.3f} V before the edge, not {initial:.3f} V")
            if not settled(time_axis, wave, vdd - initial, vdd, stop):
                raise MeasureError(f"path {timed.name}: end pin {point.pin} has not settled {stop:.4g} s")
        # A pin line with a net load is a driver, timed at the output threshold
        direction = "input" if point.load is None else "output"
        level = getattr(thresholds, f"{direction}_{point.edge}") * vdd
        arrivals[point.pin] = single_crossing(time_axis, wave, level, point.edge, begin, stop,
                                              f"path {timed.name} {point.pin}")
    start = arrivals[timed.start]
    return {pin: value - start for pin, value in arrivals.items()}


# ---------------------------------------------------------------------------
# Gate
# ---------------------------------------------------------------------------

@dataclass
class EdgePlan:
    report:  ReportedPath
    stages:  list[Stage]
    states:  list[StageState]
    levels:  dict[str, int]
    slew:    float        # start slew, report units
    ramp:    float        # s
    window:  float        # s
    step:    float        # s


@dataclass
class PathResult:
    name:     str
    edge:     str
    sta:      float                 # s
    sdf:      float                 # s
    spice:    float | None          # s
    stages:   list[Stage] = field(default_factory=list)
    states:   list[StageState] = field(default_factory=list)
    arrivals: dict[str, tuple[float, float | None]] = field(default_factory=dict)   # pin -> (OpenSTA, ngspice), s
    failure:  str = ""

    @property
    def error(self) -> float:
        if self.spice is None or self.spice == 0:
            return math.inf
        return (self.sta - self.spice) / abs(self.spice)

    @property
    def sdf_error(self) -> float:
        return abs(self.sdf - self.sta)

    @property
    def passed(self) -> bool:
        return not self.failure and abs(self.error) <= BOUND and self.sdf_error <= SDF_BOUND


def worst(results: list[PathResult]) -> PathResult:
    """Path and edge with the largest error against ngspice; a failed run is worst of all."""
    if not results:
        raise PathsError("no path result to judge")
    return max(results, key=lambda result: (bool(result.failure), abs(result.error)))


@dataclass
class GateResult:
    corner:   str
    results:  list[PathResult]
    seconds:  float = 0.0       # ngspice and OpenSTA, core-s
    decks:    int = 0
    layer:    str = ""

    @property
    def passed(self) -> bool:
        return bool(self.results) and all(result.passed for result in self.results)


def plan_edges(reports: dict, states: dict, netlist: Netlist, header: Header, paths=PATHS) -> dict:
    plans = {}
    for timed in paths:
        for edge in EDGES:
            report = reports[(timed.name, edge)]
            stages = report.stages(timed.start, timed.end)
            if not stages:
                raise PathsError(f"path {timed.name} {edge}: no stage between {timed.start} and {timed.end}")
            chosen = [stage_state(states, stage) for stage in stages]
            levels = side_levels(netlist, stages, chosen)
            start = report.point(timed.start)
            ramp = ramp_length(start.slew, header, start.edge)
            slews = [point.slew * header.time_unit for point in report.points if point.slew]
            plans[(timed.name, edge)] = EdgePlan(report, stages, chosen, levels, start.slew, ramp,
                                                 path_window(report, timed, header), time_step(min(slews)))
    return plans


def run_gate(kit: Kit, name: str, build: Path, netlists: Path, workers: int | None = 2,
             spef: Path = SPEF, paths=PATHS) -> GateResult:
    corner = parse_corner(name)
    liberty = build / "liberty" / f"{name}.lib"
    if not liberty.is_file():
        raise PathsError(f"written Liberty missing: {liberty}")
    header = read_header(liberty)
    states = read_states(liberty)
    netlist = read_verilog(DESIGN)
    try:
        parasitics = read_spef(spef)
    except SpefError as error:
        raise PathsError(str(error)) from None
    folder = build / "paths" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    began = time.monotonic()

    # OpenSTA with the SPEF, then a fresh process with the SDF it wrote
    sdf = folder / "timed_paths.sdf"
    timed = run_sta(liberty, "spef", spef, folder, paths, sdf_out=sdf)
    annotated = run_sta(liberty, "sdf", sdf, folder, paths)
    sta_seconds = time.monotonic() - began

    plans = plan_edges(timed, states, netlist, header, paths)

    groups = {}
    for path in paths:
        groups.setdefault(path.group, []).append(path)
    circuits = {group: build_circuit(netlist, parasitics, netlists, kit, members(netlist, grouped))
                for group, grouped in groups.items()}
    rendered = [render_deck(group, grouped, plans, netlist, circuits[group], header, corner, kit, folder / group)
                for group, grouped in groups.items()]

    def simulate(deck: Deck):
        started = time.monotonic()
        run = run_deck(folder / deck.group / "deck.sp", [transient.index for transient in deck.transients])
        return deck, run, time.monotonic() - started

    runs = run_all(rendered, simulate, workers, f"{name} timed-path decks")
    result = GateResult(name, [], sta_seconds + sum(seconds for _, _, seconds in runs), len(rendered),
                        f"{WIRE_LAYER} of {WIRE_LEF}")
    for deck, run, _ in runs:
        for transient in deck.transients:
            reason = run.failure(transient.index)
            plot = None
            if reason is None:
                try:
                    plots = read_raw(run.points[transient.index])
                    if len(plots) != 1:
                        raise RawFileError(f"{len(plots)} plots, one was written")
                    plot = plots[0]
                    decks.check_temperature(float(np.real(plot["i(vtherm)"])[0]), corner.temp)
                except (RawFileError, decks.DeckError, KeyError) as error:
                    reason = str(error)
            for timed_path in deck.paths:
                plan = plans[(timed_path.name, transient.edge)]
                report = plan.report
                sta = report.delay(timed_path.start, timed_path.end) * header.time_unit
                back = annotated[(timed_path.name, transient.edge)]
                sdf_delay = back.delay(timed_path.start, timed_path.end) * header.time_unit
                entry = PathResult(timed_path.name, transient.edge, sta, sdf_delay, None, plan.stages, plan.states)
                if [(p.pin, p.edge) for p in back.points] != [(p.pin, p.edge) for p in report.points]:
                    entry.failure = "the SDF run reports other pins or edges than the SPEF run"
                if reason is not None:
                    entry.failure = entry.failure or f"ngspice: {reason}"
                else:
                    try:
                        arrivals = measure_path(plot, timed_path, report, circuits[deck.group], header, corner.vdd,
                                                transient.windows[timed_path.name])
                        entry.spice = arrivals[timed_path.end]
                        start = report.point(timed_path.start).time
                        entry.arrivals = {point.pin: ((point.time - start) * header.time_unit,
                                                      arrivals.get(point.pin))
                                          for point in report.points if "/" in point.pin}
                    except MeasureError as error:
                        entry.failure = entry.failure or str(error)
                result.results.append(entry)
    order = {(path.name, edge): index for index, (path, edge) in enumerate((p, e) for p in paths for e in EDGES)}
    result.results.sort(key=lambda entry: order[(entry.name, entry.edge)])
    return result


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report_lines(result: GateResult) -> list[str]:
    lines = [f"# Timed paths at {result.corner}", ""]
    lines.append(f"Made by `scaling-audit paths {result.corner}`. Each path of `sta/paths/timed_paths.v` was timed by OpenSTA on the written Liberty with the "
                 f"SPEF wires ({result.layer}), timed again in a fresh OpenSTA process from the SDF it wrote, "
                 f"and run in ngspice on the extracted netlists with the same wires. {result.decks} decks and "
                 f"two OpenSTA runs took {result.seconds:.1f} core-s.")
    lines += ["", "## 1 Paths", "",
              f"A path passes when OpenSTA lies within {BOUND:.0%} of ngspice and the SDF delay within "
              f"{SDF_BOUND * 1e12:.1f} ps of OpenSTA.", "",
              "| path | start edge | OpenSTA ps | SDF ps | ngspice ps | error % | SDF - OpenSTA ps | result |",
              "|---|---|---:|---:|---:|---:|---:|---|"]
    for entry in result.results:
        spice = "-" if entry.spice is None else f"{entry.spice * 1e12:.2f}"
        error = "-" if entry.spice is None else f"{entry.error * 100:+.2f}"
        verdict = "pass" if entry.passed else ("fail: " + entry.failure if entry.failure else "fail")
        lines.append(f"| {entry.name} | {entry.edge} | {entry.sta * 1e12:.2f} | {entry.sdf * 1e12:.2f} | {spice} | "
                     f"{error} | {(entry.sdf - entry.sta) * 1e12:+.4f} | {verdict} |")
    if result.results:
        bad = worst(result.results)
        back = max(result.results, key=lambda entry: entry.sdf_error)
        lines += ["", f"Worst against ngspice: {bad.name} {bad.edge}, "
                      + (bad.failure if bad.failure else f"{bad.error * 100:+.2f}%") + ". "
                      f"Worst SDF read-back: {back.name} {back.edge}, {(back.sdf - back.sta) * 1e12:+.4f} ps."]
    lines += ["", "## 2 Stages", "",
              "Each stage gives the slew and load that OpenSTA reports, the side state of the nearest written "
              "entry of its delay table (marked * where the four entries around the point come from more "
              "than one state, and followed by the slew table's state where that differs), and the arrival "
              "at its output pin from the path start in both tools.", "",
              "| path | edge | stage | cell | arc | slew ns | load pF | state | OpenSTA ps | ngspice ps |",
              "|---|---|---|---|---|---:|---:|---|---:|---:|"]
    for entry in result.results:
        for stage, state in zip(entry.stages, entry.states):
            pin = f"{stage.instance}/{stage.output_pin}"
            sta, spice = entry.arrivals.get(pin, (None, None))
            lines.append(f"| {entry.name} | {entry.edge} | {stage.instance} | {stage.cell.split('__')[-1]} | "
                         f"{stage.input_pin} {stage.input_edge} to {stage.output_pin} {stage.output_edge} | "
                         f"{stage.slew:.6f} | {stage.load:.6f} | {state.label}{'*' if state.mixed else ''}"
                         f"{'' if state.transition == state.label else f' (slew {state.transition})'} | "
                         f"{'-' if sta is None else f'{sta * 1e12:.2f}'} | "
                         f"{'-' if spice is None else f'{spice * 1e12:.2f}'} |")
    lines += ["", "PASS" if result.passed else "FAIL"]
    return lines


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def add_arguments(parser) -> None:
    parser.add_argument("name", nargs="?", default="ss_085C_1v52", help="corner name (default ss_085C_1v52)")
    parser.add_argument("--kit", default="sky130hd")
    parser.add_argument("--build", default=str(REPOSITORY / "build"))
    parser.add_argument("--netlists", default=str(REPOSITORY / "netlists" / "extracted"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default 2)")
    parser.add_argument("--write-spef", action="store_true", help=f"write {SPEF.relative_to(REPOSITORY)} and stop")


def run(args) -> int:
    kit = open_kit(args.kit)
    if args.write_spef:
        SPEF.write_text(design_spef(kit, read_verilog(DESIGN)))
        print(f"wrote {SPEF}")
        return 0
    build = Path(args.build)
    try:
        result = run_gate(kit, args.name, build, Path(args.netlists), args.jobs)
    except PathsError as error:
        print(f"timed paths at {args.name}: {error}")
        return 1
    lines = report_lines(result)
    report = build / "reports" / f"{args.name}_paths.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {report}")
    return 0 if result.passed else 1
