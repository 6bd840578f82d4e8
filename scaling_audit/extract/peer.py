# ---------------------------------------------------------------------------
# peer.py    klayout-pex 2.5D extraction beside Magic's
# ---------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from scaling_audit.extract import COMMITTED_DIR, EXTRACTED, ROOT
from scaling_audit.kit import KitError, open_kit

KPEX       = ROOT / "build" / "peer-venv" / "bin" / "kpex"
RUN_DIR    = ROOT / "build" / "peer"
REPORT     = ROOT / "build" / "reports" / "extraction_peer.md"
ENV_SCRIPT = "extract/peer_env.sh"

# klayout-pex calls the substrate node sky130_gnd, where Magic uses the VNB label
SUBSTRATE = {"sky130_gnd": "VNB"}

# KLayout's sky130 LVS deck extracts the latch pass devices as plain nfets
SAME_DEVICE = {"sky130_fd_pr__special_nfet_01v8": "sky130_fd_pr__nfet_01v8"}

SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12, "a": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class PeerError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    gate: str
    channel: tuple[str, str]
    body: str
    width: float
    length: float


@dataclass
class Circuit:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    capacitors: list[tuple[str, str, float]] = field(default_factory=list)

    def nets(self) -> set[str]:
        names = set(self.ports)
        for device in self.devices:
            names.update((device.gate, device.body, *device.channel))
        for first, second, _ in self.capacitors:
            names.update((first, second))
        return names


@dataclass
class Row:
    magic: list[str]
    peer: list[str]
    magic_fF: float | None
    peer_fF: float | None

    @property
    def ratio(self) -> float | None:
        if self.magic_fF is None or self.peer_fF is None or self.magic_fF == 0:
            return None
        return self.peer_fF / self.magic_fF


@dataclass
class CellResult:
    cell: str
    rows: list[Row] = field(default_factory=list)
    magic_total: float = 0.0
    peer_total: float = 0.0
    magic_version: str | None = None
    error: str | None = None


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

def capacitance_fF(text: str) -> float:
    """A SPICE capacitance value in fF; a bare number is in farads."""
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise PeerError(f"capacitance '{text}' is not a number with a known scale")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def _node(word: str) -> str:
    return word.replace("\\", "")


def _size(parameters: dict[str, str], key: str, where: str) -> float:
    if key not in parameters:
        raise PeerError(f"{where}: device has no {key}=")
    try:
        return float(parameters[key])
    except ValueError:
        raise PeerError(f"{where}: {key}={parameters[key]} is not a number in um") from None


def read_circuit(path: Path, name: str) -> Circuit:
    """Transistors and capacitors of one subcircuit in a Magic or klayout-pex netlist."""
    path = Path(path)
    if not path.is_file():
        raise PeerError(f"{name}: netlist missing: {path}")
    lines: list[tuple[int, str]] = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    circuit: Circuit | None = None
    ended = False
    for number, line in lines:
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and circuit is None:
            if len(words) < 2 or words[1] != name:
                raise PeerError(f"{where}: subcircuit {words[1:2]}, expected {name}")
            circuit = Circuit(name, [_node(word) for word in words[2:] if "=" not in word])
        elif circuit is None or ended:
            raise PeerError(f"{where}: line outside the .subckt {name}: {line}")
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(positional) != 5:
                raise PeerError(f"{where}: expected four terminals and a model: {line}")
            drain, gate, source, body, model = positional
            model = SAME_DEVICE.get(model, model)
            circuit.devices.append(Device(words[0], model, _node(gate), (_node(drain), _node(source)),
                                          _node(body), _size(parameters, "w", where),
                                          _size(parameters, "l", where)))
        elif keyword.startswith("c") and len(words) == 4:
            try:
                value = capacitance_fF(words[3])
            except PeerError as error:
                raise PeerError(f"{where}: {error}") from None
            circuit.capacitors.append((_node(words[1]), _node(words[2]), value))
        else:
            raise PeerError(f"{where}: not a transistor or capacitor line: {line}")
    if circuit is None or not ended:
        raise PeerError(f"{path}: no complete .subckt {name} ... .ends")
    return circuit


def net_totals(circuit: Circuit) -> dict[str, float]:
    """Sum of every capacitor touching each net, in fF."""
    totals = {net: 0.0 for net in circuit.nets()}
    for first, second, value in circuit.capacitors:
        totals[first] += value
        if second != first:
            totals[second] += value
    return totals


# ---------------------------------------------------------------------------
# Net pairing
# ---------------------------------------------------------------------------

def _refine(circuits: list[Circuit], aliases: list[dict[str, str]]) -> list[dict[str, int]]:
    """Colour refinement of nets through the transistors, shared by both circuits.

    Ports keep a colour of their own name throughout, so a difference in one
    place spreads no further than the next port. Every other net starts with
    one common colour, and transistors with their model, W and L. Each round a
    transistor takes the colours of its gate, channel and body nets, and a net
    those of the transistor terminals on it, until no class splits further.
    """
    ports = [{net: ("port", alias.get(net, net)) for net in circuit.ports}
             for circuit, alias in zip(circuits, aliases)]
    nets = [{net: port.get(net, ("net",)) for net in circuit.nets()} for circuit, port in zip(circuits, ports)]
    devices = [{index: ("fet", device.model, round(device.width, 4), round(device.length, 4))
                for index, device in enumerate(circuit.devices)} for circuit in circuits]

    def compress(maps):
        table = {signature: number for number, signature in
                 enumerate(sorted({value for colour in maps for value in colour.values()}, key=repr))}
        return [{key: table[value] for key, value in colour.items()} for colour in maps], len(table)

    nets, net_count = compress(nets)
    devices, device_count = compress(devices)
    anchored = [{net: nets[side][net] for net in port} for side, port in enumerate(ports)]
    limit = sum(len(colour) for colour in nets) + sum(len(colour) for colour in devices) + 1
    for _ in range(limit):
        devices, new_device_count = compress(
            [{index: (devices[side][index], net[device.gate], tuple(sorted(net[end] for end in device.channel)),
                      net[device.body])
              for index, device in enumerate(circuit.devices)}
             for side, (circuit, net) in enumerate(zip(circuits, nets))])

        signatures = []
        for side, circuit in enumerate(circuits):
            touching: dict[str, list] = {net: [] for net in nets[side]}
            for index, device in enumerate(circuit.devices):
                colour = devices[side][index]
                touching[device.gate].append((colour, "gate"))
                touching[device.body].append((colour, "body"))
                for end in device.channel:
                    touching[end].append((colour, "channel"))
            signatures.append({net: ("port", anchored[side][net]) if net in anchored[side]
                               else (nets[side][net], tuple(sorted(items))) for net, items in touching.items()})
        nets, new_net_count = compress(signatures)

        if (new_net_count, new_device_count) == (net_count, device_count):
            break
        net_count, device_count = new_net_count, new_device_count
    return nets


def pair_nets(magic: Circuit, peer: Circuit) -> tuple[list[tuple[list[str], list[str]]], list[str], list[str]]:
    """Pairs of net groups, Magic nets left unpaired and klayout-pex nets left unpaired.

    A group holds more than one net when the transistors can't tell its nets
    apart; its capacitance is then compared as a sum. A net that touches no
    transistor and is not a port has nothing to pair it by.
    """
    colours = _refine([magic, peer], [{}, SUBSTRATE])
    attached = []
    for circuit in (magic, peer):
        touched = set(circuit.ports)
        for device in circuit.devices:
            touched.update((device.gate, device.body, *device.channel))
        attached.append(touched)

    groups: dict[int, tuple[list[str], list[str]]] = {}
    only_magic: list[str] = []
    only_peer: list[str] = []
    for side, lonely in ((0, only_magic), (1, only_peer)):
        for net, colour in colours[side].items():
            if net in attached[side]:
                groups.setdefault(colour, ([], []))[side].append(net)
            else:
                lonely.append(net)

    pairs = []
    for magic_nets, peer_nets in groups.values():
        if len(magic_nets) == len(peer_nets):
            pairs.append((sorted(magic_nets), sorted(peer_nets)))
        else:
            only_magic.extend(magic_nets)
            only_peer.extend(peer_nets)
    pairs.sort(key=lambda pair: (pair[0][0] not in magic.ports, pair[0]))
    return pairs, sorted(only_magic), sorted(only_peer)


def compare_circuits(magic: Circuit, peer: Circuit) -> CellResult:
    magic_totals, peer_totals = net_totals(magic), net_totals(peer)
    pairs, only_magic, only_peer = pair_nets(magic, peer)
    result = CellResult(magic.name)
    for magic_nets, peer_nets in pairs:
        result.rows.append(Row(magic_nets, peer_nets, sum(magic_totals[net] for net in magic_nets),
                               sum(peer_totals[net] for net in peer_nets)))
    result.rows.extend(Row([net], [], magic_totals[net], None) for net in only_magic)
    result.rows.extend(Row([], [net], None, peer_totals[net]) for net in only_peer)
    result.magic_total = sum(value for _, _, value in magic.capacitors)
    result.peer_total = sum(value for _, _, value in peer.capacitors)
    return result


# ---------------------------------------------------------------------------
# klayout-pex runs
# ---------------------------------------------------------------------------

def kpex_version(kpex: Path) -> str:
    kpex = Path(kpex)
    if not kpex.is_file():
        raise PeerError(f"klayout-pex is not installed: {kpex} is missing (run {ENV_SCRIPT})")
    process = subprocess.run([str(kpex), "--version"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    words = process.stdout.split()
    if process.returncode != 0 or not words:
        raise PeerError(f"klayout-pex at {kpex} does not run (exit {process.returncode}):"
                        f" {(process.stdout + process.stderr).strip()[-400:]}")
    return words[-1]


def library_gds(kit) -> Path:
    path = kit.reference / "gds" / f"{kit.library}.gds"
    if not path.is_file():
        raise PeerError(f"kit file missing: {path}")
    return path


def run_kpex(kpex: Path, kit, cell: str, work: Path) -> Path:
    """Extract one cell from the library GDS with the 2.5D engine and return its netlist."""
    name = kit.cell_name(cell)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{name}.spice"
    log = work / f"{name}.log"
    netlist.unlink(missing_ok=True)
    command = [str(kpex), "extract", "--pdk", kit.pdk, "--gds", str(library_gds(kit)), "--cell", name,
               "--2.5D", "--mode", "CC", "--threads", "1", "--out-dir", str(work / name),
               "--out-netlist", str(netlist)]
    with log.open("w") as handle:
        process = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, stdout=handle,
                                 stderr=subprocess.STDOUT)
    if process.returncode != 0 or not netlist.is_file():
        tail = "\n".join(log.read_text(errors="replace").strip().splitlines()[-10:])
        raise PeerError(f"{name}: klayout-pex failed (exit {process.returncode}), log {log}:\n{tail}")
    return netlist


def compare_cell(kpex: Path, kit, cell: str, work: Path, committed_dir: Path = COMMITTED_DIR) -> CellResult:
    name = kit.cell_name(cell)
    committed = Path(committed_dir) / f"{name}.spice"
    try:
        magic = read_circuit(committed, name)
        header = re.match(r"\* Generated by .*\(Magic ([^)\s]+)\)", committed.read_text())
        if header is None:
            raise PeerError(f"{name}: {committed} has no generator line naming the Magic version")
        peer = read_circuit(run_kpex(kpex, kit, cell, work), name)
        result = compare_circuits(magic, peer)
        result.magic_version = header.group(1)
        return result
    except (PeerError, KitError, OSError) as error:
        return CellResult(name, error=str(error))


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def _value(value: float | None, digits: int = 3) -> str:
    return "–" if value is None else f"{value:.{digits}f}"


def report_text(results: list[CellResult], peer_version: str, command: str) -> str:
    versions = sorted({result.magic_version for result in results if result.error is None})
    magic_version = f"Magic {', '.join(versions)}" if versions else "Magic (no netlist was read)"
    lines = [
        "<!-- " + "-" * 75,
        "  extraction_peer.md    Magic and klayout-pex capacitance per net",
        "-" * 76 + " -->",
        "",
        "# Extraction peer: Magic and klayout-pex",
        "",
        "## 1 Method",
        "",
        f"Every cell was extracted by {magic_version} (the committed netlists) and by klayout-pex"
        f" {peer_version} with its 2.5D engine in CC mode from the kit's library GDS, with the sky130A"
        " technology that klayout-pex ships. The total capacitance of a net is the sum of every capacitor"
        " that touches it. The ratio is the klayout-pex total over the Magic total.",
        "",
        "klayout-pex names its own internal nets, so nets are paired through the transistors they connect."
        " The klayout-pex substrate node (sky130_gnd) is paired with Magic's VNB. Nets that the transistors"
        " can't tell apart are compared as one group. A net that could not be paired is listed with one"
        " total only.",
        "",
        "This comparison gates nothing. It was produced by the following command.",
        "",
        f"    {command}",
        "",
        "## 2 Results",
        "",
    ]
    number = 0
    for result in results:
        if result.error is not None:
            continue
        number += 1
        lines += [f"### 2.{number} {result.cell}", "",
                  f"The table gives the total capacitance per net of {result.cell} in fF."
                  f" Counting every capacitor once, the cell holds {result.magic_total:.3f} fF in Magic and"
                  f" {result.peer_total:.3f} fF in klayout-pex.", "",
                  "| Net (Magic) | Net (klayout-pex) | Magic fF | klayout-pex fF | Ratio |",
                  "|---|---|---:|---:|---:|"]
        for row in result.rows:
            lines.append(f"| {', '.join(row.magic) or '–'} | {', '.join(row.peer) or '–'} "
                         f"| {_value(row.magic_fF)} | {_value(row.peer_fF)} | {_value(row.ratio, 2)} |")
        lines.append("")

    unpaired = [(result.cell, row) for result in results if result.error is None for row in result.rows
                if not row.magic or not row.peer]
    failed = [result for result in results if result.error is not None]
    lines += ["## 3 Exceptions", ""]
    if not unpaired and not failed:
        lines += ["Every net was paired and every run finished.", ""]
    if unpaired:
        lines += ["The following nets are present in one extraction only or could not be paired.", "",
                  "| Cell | Extractor | Net | Total fF |", "|---|---|---|---:|"]
        for cell, row in unpaired:
            extractor, net, value = (("Magic", row.magic[0], row.magic_fF) if row.magic
                                     else ("klayout-pex", row.peer[0], row.peer_fF))
            lines.append(f"| {cell} | {extractor} | {net} | {_value(value)} |")
        lines.append("")
    if failed:
        lines += ["The following cells have no comparison because a run failed.", "",
                  "| Cell | Failure |", "|---|---|"]
        for result in failed:
            lines.append(f"| {result.cell} | {' '.join(result.error.split())[:300]} |")
        lines.append("")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--kit", default="sky130hd", help="kit name (default sky130hd)")
    parser.add_argument("--cells", nargs="+", default=list(EXTRACTED), metavar="CELL",
                        help="cells to compare (default: every cell in netlists/extracted/)")
    parser.add_argument("--kpex", default=str(KPEX), help=f"klayout-pex command (default: the one {ENV_SCRIPT} installs)")
    parser.add_argument("--jobs", type=int, default=1, help="klayout-pex runs at once (default 1)")
    parser.add_argument("--report", default=str(REPORT), help="report to write")


def run(args: argparse.Namespace) -> int:
    try:
        kit = open_kit(args.kit)
        version = kpex_version(Path(args.kpex))
        library_gds(kit)
    except (KitError, PeerError) as error:
        print(f"peer: FAIL {error}", file=sys.stderr)
        return 1
    if args.jobs < 1:
        print(f"peer: FAIL --jobs must be at least 1, not {args.jobs}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda cell: compare_cell(Path(args.kpex), kit, cell, RUN_DIR), args.cells))

    command = "scaling-audit peer " + " ".join(["--cells", *args.cells]) if args.cells != list(EXTRACTED) \
        else "scaling-audit peer"
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(results, version, command))

    for result in results:
        if result.error is None:
            single = [net for row in result.rows if not row.magic or not row.peer for net in row.magic + row.peer]
            note = f", unpaired nets {' '.join(single)}" if single else ""
            print(f"peer: {result.cell} {len(result.rows)} rows{note}")
        else:
            print(f"peer: FAIL {result.error}", file=sys.stderr)
    print(f"peer: wrote {report}")
    return 1 if any(result.error is not None for result in results) else 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="scaling-audit peer",
                                     description="Compare Magic's extracted capacitance with klayout-pex's")
    add_arguments(parser)
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
