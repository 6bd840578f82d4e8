# ---------------------------------------------------------------------------
# latch.py    storage nodes of a flip-flop's slave latch
# ---------------------------------------------------------------------------

from collections import deque
from dataclasses import dataclass
from pathlib import Path

from .. import decks
from . import bench

HIGH_RAILS = ("VPWR", "VPB")
LOW_RAILS  = ("VGND", "VNB")


class LatchError(Exception):
    pass


@dataclass(frozen=True)
class StorageNodes:
    cell:   str
    output: str                               # output pin of the cell
    nodes:  tuple[tuple[str, bool], ...]      # net and whether it follows the output, output side first

    def paths(self, instance: str) -> list[str]:
        """ngspice names of the nodes inside an instance, in lower case."""
        return [f"{instance}.{net}".lower() for net, _ in self.nodes]

    def levels(self, level: int, vdd: float) -> list[tuple[str, float]]:
        """Net and volts of each node while the output holds level."""
        if level not in (0, 1):
            raise LatchError(f"{self.cell}: stored level {level!r} is not 0 or 1")
        if not vdd > 0:
            raise LatchError(f"{self.cell}: supply {vdd!r} V is not positive")
        return [(net, vdd if (level == 1) == same else 0.0) for net, same in self.nodes]

    def nodeset(self, instance: str, level: int, vdd: float) -> str:
        """Nodeset line that holds the output of an instance at level.

        A nodeset on the output alone leaves the DC solution where it was,
        because the output inverter feeds nothing back into the latch.
        """
        pairs = zip(self.paths(instance), self.levels(level, vdd))
        return ".nodeset " + " ".join(f"v({path})={decks.spice_number(volts)}" for path, (_, volts) in pairs)

    def start(self, instance: str, level: int, vdd: float) -> str:
        """Lines that set the stored level for every DC solution of a deck: .ic on the low node, .nodeset on the high.

        A nodeset is only the first guess. Where the direct solution fails,
        ngspice falls back on gmin stepping, which gave up the nodeset and
        landed on the other level (sdfxtp_1 at ff, -40 C, with SCE high and D
        high). An .ic holds its node through the whole operating point and
        lets it go at the start of the transient, and 0 V is the low rail at
        every supply that a deck sweeps.
        """
        lines = []
        for path, (_, volts) in zip(self.paths(instance), self.levels(level, vdd)):
            lines.append(f".ic v({path})=0" if volts == 0 else f".nodeset v({path})={decks.spice_number(volts)}")
        return "\n".join(lines)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Transistor:
    name:   str
    drain:  str
    gate:   str
    source: str
    kind:   str     # "n" or "p"

    @property
    def channel(self) -> tuple[str, str]:
        return self.drain, self.source


def subckt_lines(netlist: Path, cell: str) -> tuple[list[str], list[str]]:
    try:
        return bench.subckt_lines(netlist, cell)
    except bench.CharacteriseError as error:
        raise LatchError(str(error)) from None


def transistors(netlist: Path, cell: str) -> tuple[list[str], list[Transistor]]:
    ports, lines = subckt_lines(netlist, cell)
    found = []
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "C":
            continue
        if kind != "X" or len(words) < 6:
            raise LatchError(f"{netlist}: {cell}: line '{line[:60]}' is not a transistor or capacitor")
        model = words[5].lower()
        if "nfet" in model:
            found.append(Transistor(words[0], words[1], words[2], words[3], "n"))
        elif "pfet" in model:
            found.append(Transistor(words[0], words[1], words[2], words[3], "p"))
        else:
            raise LatchError(f"{netlist}: {cell}: {words[0]} of model {words[5]} is not a transistor")
    return ports, found


# ---------------------------------------------------------------------------
# Trace
# ---------------------------------------------------------------------------

def inverter_input(devices: list[Transistor], cell: str, net: str) -> str | None:
    """Shared gate of the inverter whose channels join net to the rails, or None."""
    def joins(device, rails):
        drain, source = device.channel
        return (drain == net and source in rails) or (source == net and drain in rails)

    pull_downs = {device.gate for device in devices if device.kind == "n" and joins(device, LOW_RAILS)}
    pull_ups = {device.gate for device in devices if device.kind == "p" and joins(device, HIGH_RAILS)}
    gates = (pull_downs & pull_ups) - {net, *HIGH_RAILS, *LOW_RAILS}
    if len(gates) > 1:
        raise LatchError(f"{cell}: {net} is driven by more than one inverter (inputs {', '.join(sorted(gates))})")
    return gates.pop() if gates else None


def feeds_back(devices: list[Transistor], start: str, target: str, blocked: set[str]) -> bool:
    """Whether a device gated by start reaches target through channels alone, clear of the rails and blocked nets."""
    stopped = {*HIGH_RAILS, *LOW_RAILS, *blocked}
    queue = deque({net for device in devices if device.gate == start for net in device.channel} - stopped)
    seen = set(queue)
    while queue:
        net = queue.popleft()
        if net == target:
            return True
        for device in devices:
            drain, source = device.channel
            if net not in (drain, source):
                continue
            other = source if net == drain else drain
            if other not in stopped and other not in seen:
                seen.add(other)
                queue.append(other)
    return False


def storage_nodes(netlist: Path, cell: str, output_pin: str) -> StorageNodes:
    """Storage nodes of the latch behind an output, traced back through its output inverter.

    The inverter's input is the first node. It must be driven by a second
    inverter, whose input is the second node, and it must gate a stage whose
    channels reach the second node without passing a rail.
    """
    ports, devices = transistors(Path(netlist), cell)
    if output_pin not in ports:
        raise LatchError(f"{netlist}: {cell}: {output_pin} is not a port")

    # output inverter
    inverted = inverter_input(devices, cell, output_pin)
    if inverted is None:
        raise LatchError(f"{cell}: no inverter drives output {output_pin}")

    # inverter behind it
    same = inverter_input(devices, cell, inverted)
    if same is None:
        raise LatchError(f"{cell}: {inverted}, the input of the {output_pin} inverter, has no driving inverter")
    if same in (output_pin, inverted):
        raise LatchError(f"{cell}: {inverted} is driven from {same}, which is not a storage node")

    # feedback stage
    if not feeds_back(devices, inverted, same, {inverted, output_pin}):
        raise LatchError(f"{cell}: no stage gated by {inverted} feeds back into {same}")

    return StorageNodes(cell, output_pin, ((inverted, False), (same, True)))
