# ---------------------------------------------------------------------------
# spef.py    SPEF wires, their kit figures and SPICE form
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .decks import spice_number
from .kit import Kit


class SpefError(Exception):
    pass


# ---------------------------------------------------------------------------
# Wire figures from the kit's technology LEF
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Layer:
    name:          str
    source:        str     # file the figures were read from
    width:         float   # um
    sheet:         float   # ohm per square
    area:          float   # pF per um^2 (CPERSQDIST)
    edge:          float   # pF per um of each edge (EDGECAPACITANCE)

    @property
    def ohms_per_um(self) -> float:
        return self.sheet / self.width

    @property
    def farads_per_um(self) -> float:
        return (self.area * self.width + 2.0 * self.edge) * 1e-12


# Wire layer: OpenLane's DATA_WIRE_RC_LAYER for sky130A, at minimum width
WIRE_LAYER = "met2"
WIRE_LEF   = "sky130_fd_sc_hd__nom.tlef"


def wire_layer(kit: Kit):
    return read_layer(kit.reference / "techlef" / WIRE_LEF, WIRE_LAYER)


def read_layer(lef: Path, name: str) -> Layer:
    """Minimum-width figures of one routing layer of a technology LEF."""
    if not lef.is_file():
        raise SpefError(f"technology LEF missing: {lef}")
    text = lef.read_text(errors="replace")
    block = re.search(rf"^\s*LAYER\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if block is None:
        raise SpefError(f"{lef}: no LAYER {name}")
    body = re.sub(r"#.*", "", block.group(1))

    def figure(pattern: str, label: str) -> float:
        match = re.search(pattern + r"\s+([-+0-9.eE]+)\s*;", body, re.MULTILINE)
        if match is None:
            raise SpefError(f"{lef}: LAYER {name} has no {label}")
        value = float(match.group(1))
        if not (math.isfinite(value) and value > 0):
            raise SpefError(f"{lef}: LAYER {name} {label} {value} is not positive")
        return value

    return Layer(name, str(lef), figure(r"^\s*WIDTH", "WIDTH"), figure(r"RESISTANCE\s+RPERSQ", "RESISTANCE RPERSQ"),
                 figure(r"CAPACITANCE\s+CPERSQDIST", "CAPACITANCE CPERSQDIST"),
                 figure(r"EDGECAPACITANCE", "EDGECAPACITANCE"))


# ---------------------------------------------------------------------------
# Parasitic nets
# ---------------------------------------------------------------------------

@dataclass
class Net:
    name:        str
    total:       float                                      # F, as the *D_NET line states it
    pins:        dict[str, str] = field(default_factory=dict)   # node -> I, O or B
    ports:       set[str] = field(default_factory=set)
    capacitors:  list[tuple[str, float]] = field(default_factory=list)              # node, F
    resistors:   list[tuple[str, str, float]] = field(default_factory=list)         # node, node, ohm

    @property
    def capacitance(self) -> float:
        return sum(value for _, value in self.capacitors)

    @property
    def resistance(self) -> float:
        return sum(value for _, _, value in self.resistors)

    @property
    def nodes(self) -> set[str]:
        found = set(self.pins) | self.ports
        found |= {node for node, _ in self.capacitors}
        for first, second, _ in self.resistors:
            found |= {first, second}
        return found


@dataclass
class Parasitics:
    design:    str
    delimiter: str
    nets:      dict[str, Net]


UNITS = {"S": 1.0, "MS": 1e-3, "US": 1e-6, "NS": 1e-9, "PS": 1e-12, "FS": 1e-15,
         "F": 1.0, "MF": 1e-3, "UF": 1e-6, "NF": 1e-9, "PF": 1e-12, "FF": 1e-15,
         "OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6, "HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}


def _number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SpefError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise SpefError(f"{where}: {text} is not a non-negative finite value")
    return value


def read_spef(path: Path) -> Parasitics:
    """Nets of a SPEF file with ground capacitors and resistors; coupling capacitors are refused."""
    if not path.is_file():
        raise SpefError(f"SPEF file missing: {path}")
    lines = path.read_text(errors="replace").splitlines()
    header, names, nets = {}, {}, {}
    current, section = None, None

    def resolve(token: str) -> str:
        return re.sub(r"\*\d+", lambda match: names.get(match.group(0), match.group(0)), token)

    for number, raw in enumerate(lines, 1):
        where = f"{path.name}:{number}"
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0]
        if keyword == "*NAME_MAP":
            section = "names"
        elif keyword == "*D_NET":
            if current is not None:
                raise SpefError(f"{where}: *D_NET {words[1:2]} begins before *END of {current.name}")
            if len(words) != 3:
                raise SpefError(f"{where}: *D_NET needs a name and a total capacitance")
            unit = header.get("C_UNIT")
            if unit is None:
                raise SpefError(f"{where}: *D_NET before *C_UNIT")
            current = Net(resolve(words[1]), _number(words[2], where) * unit)
            if current.name in nets:
                raise SpefError(f"{where}: net {current.name} appears twice")
            section = None
        elif keyword in ("*CONN", "*CAP", "*RES"):
            if current is None:
                raise SpefError(f"{where}: {keyword} outside a *D_NET")
            section = keyword
        elif keyword == "*END":
            if current is None:
                raise SpefError(f"{where}: *END without a *D_NET")
            nets[current.name] = current
            current, section = None, None
        elif keyword in ("*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"):
            if len(words) != 3 or words[2].upper() not in UNITS:
                raise SpefError(f"{where}: unit line '{line}' is not understood")
            header[keyword[1:]] = _number(words[1], where) * UNITS[words[2].upper()]
        elif keyword == "*DELIMITER":
            header["DELIMITER"] = words[1] if len(words) == 2 else ""
        elif section == "names" and keyword.startswith("*") and keyword[1:].isdigit():
            names[keyword] = words[1]
        elif section == "*CONN":
            if keyword == "*I" and len(words) >= 3:
                current.pins[resolve(words[1])] = words[2]
            elif keyword == "*P" and len(words) >= 3:
                current.ports.add(resolve(words[1]))
            elif keyword != "*N":
                raise SpefError(f"{where}: connection line '{line}' is not understood")
        elif section == "*CAP":
            if len(words) == 3:
                current.capacitors.append((resolve(words[1]), _number(words[2], where) * header["C_UNIT"]))
            elif len(words) == 4:
                raise SpefError(f"{where}: coupling capacitor '{line}' is not supported")
            else:
                raise SpefError(f"{where}: capacitor line '{line}' is not understood")
        elif section == "*RES":
            if len(words) != 4:
                raise SpefError(f"{where}: resistor line '{line}' is not understood")
            if "R_UNIT" not in header:
                raise SpefError(f"{where}: resistor before *R_UNIT")
            current.resistors.append((resolve(words[1]), resolve(words[2]),
                                      _number(words[3], where) * header["R_UNIT"]))
        elif keyword.startswith("*") and section is None and current is None:
            continue
        else:
            raise SpefError(f"{where}: line '{line}' is not understood")

    if current is not None:
        raise SpefError(f"{path.name}: net {current.name} has no *END")
    content = [line.strip() for line in lines if line.split("//", 1)[0].strip()]
    if not content or not content[0].startswith("*SPEF"):
        raise SpefError(f"{path.name}: no *SPEF line at the top")
    delimiter = header.get("DELIMITER")
    if delimiter is None:
        raise SpefError(f"{path.name}: no *DELIMITER")
    design = next((line.split(None, 1)[1].strip().strip('"') for line in lines if line.startswith("*DESIGN ")), "")
    for net in nets.values():
        _check_net(net, path.name)
    return Parasitics(design, delimiter, nets)


def _check_net(net: Net, where: str) -> None:
    if not net.pins and not net.ports:
        raise SpefError(f"{where}: net {net.name} connects nothing")
    if abs(net.capacitance - net.total) > 1e-3 * max(net.total, 1e-18):
        raise SpefError(f"{where}: net {net.name} states {net.total:.6g} F but its capacitors hold "
                        f"{net.capacitance:.6g} F")

    # Every pin must reach every other through the resistors
    ends = set(net.pins) | net.ports
    if len(ends) > 1:
        links = {}
        for first, second, _ in net.resistors:
            links.setdefault(first, set()).add(second)
            links.setdefault(second, set()).add(first)
        start = next(iter(sorted(ends)))
        seen, todo = {start}, [start]
        while todo:
            for other in links.get(todo.pop(), ()):
                if other not in seen:
                    seen.add(other)
                    todo.append(other)
        apart = sorted(ends - seen)
        if apart:
            raise SpefError(f"{where}: net {net.name}: {', '.join(apart)} not joined to {start} by resistors")


# ---------------------------------------------------------------------------
# SPICE form
# ---------------------------------------------------------------------------

def spice_node(node: str, delimiter: str) -> str:
    """ngspice node of a SPEF node: p_INST_PIN for a pin, w_NET_N for an inner node."""
    if delimiter and delimiter in node:
        owner, tail = node.rsplit(delimiter, 1)
        prefix = "w_" if tail.isdigit() else "p_"
        text = f"{prefix}{owner}_{tail}"
    else:
        text = f"p_{node}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text).lower()


def spice_lines(parasitics: Parasitics, nets: list[str] | None = None) -> tuple[list[str], dict[str, str]]:
    """Resistors and grounded capacitors of the named nets, and the SPICE node of every SPEF node."""
    lines, nodes = [], {}
    chosen = sorted(parasitics.nets) if nets is None else nets
    for name in chosen:
        if name not in parasitics.nets:
            raise SpefError(f"net {name} is not in the SPEF")
        net = parasitics.nets[name]
        tag = re.sub(r"[^A-Za-z0-9_]", "_", name).lower()
        for node in sorted(net.nodes):
            spice = spice_node(node, parasitics.delimiter)
            if spice in nodes.values() and nodes.get(node) != spice:
                raise SpefError(f"SPEF nodes {node} and another both map to ngspice node {spice}")
            nodes[node] = spice
        lines.append(f"* net {name}")
        for index, (first, second, ohms) in enumerate(net.resistors, 1):
            if ohms <= 0:
                raise SpefError(f"net {name}: resistor {index} of {ohms} ohm can't be simulated")
            lines.append(f"rw_{tag}_{index} {nodes[first]} {nodes[second]} {spice_number(ohms)}")
        for index, (node, farads) in enumerate(net.capacitors, 1):
            lines.append(f"cw_{tag}_{index} {nodes[node]} 0 {spice_number(farads)}")
    return lines, nodes


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Wire:
    """Routed net: one branch from the driver pin to each load pin, of the given length."""
    net:      str
    driver:   str                       # INST:PIN
    loads:    tuple[str, ...]           # INST:PIN
    length:   float                     # um per branch
    segments: int                       # pi sections per branch


def wire_elements(wire: Wire, layer: Layer) -> tuple[list[tuple[str, float]], list[tuple[str, str, float]]]:
    """Pi-section ladder of every branch: nodes with their capacitance in F, and resistors in ohm."""
    if wire.segments < 1 or not wire.length > 0:
        raise SpefError(f"wire {wire.net}: {wire.segments} segments of {wire.length} um can't be built")
    capacitance = {wire.driver: 0.0}
    resistors = []
    resistance = layer.ohms_per_um * wire.length / wire.segments
    section = layer.farads_per_um * wire.length / wire.segments
    inner = 0
    for load in wire.loads:
        previous = wire.driver
        for index in range(wire.segments):
            if index == wire.segments - 1:
                node = load
            else:
                inner += 1
                node = f"{wire.net}:{inner}"
            capacitance[previous] = capacitance.get(previous, 0.0) + section / 2
            capacitance[node] = capacitance.get(node, 0.0) + section / 2
            resistors.append((previous, node, resistance))
            previous = node
    return list(capacitance.items()), resistors


def spef_text(design: str, wires: list[Wire], layer: Layer, cells: dict[str, str], comment: list[str]) -> str:
    """SPEF of the wires in fF and ohm; cells maps each instance to its cell for the *D lines."""
    lines = [f"// {line}" if line else "//" for line in comment]
    lines += [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE "not recorded"',
        '*VENDOR "scaling-audit"',
        '*PROGRAM "scaling-audit paths --write-spef"',
        '*VERSION "1"',
        '*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
    ]
    for wire in wires:
        capacitors, resistors = wire_elements(wire, layer)
        total = sum(value for _, value in capacitors)
        lines += [f"*D_NET {wire.net} {total * 1e15:.6f}", "", "*CONN"]
        for pin, direction in [(wire.driver, "O")] + [(load, "I") for load in wire.loads]:
            instance = pin.split(":")[0]
            if instance not in cells:
                raise SpefError(f"wire {wire.net}: instance {instance} has no cell")
            lines.append(f"*I {pin} {direction} *D {cells[instance]}")
        lines += ["", "*CAP"]
        lines += [f"{index} {node} {value * 1e15:.6f}" for index, (node, value) in enumerate(capacitors, 1)]
        lines += ["", "*RES"]
        lines += [f"{index} {first} {second} {value:.6f}" for index, (first, second, value) in enumerate(resistors, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)
