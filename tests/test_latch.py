# ---------------------------------------------------------------------------
# test_latch.py    slave-latch storage nodes traced from the output
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from scaling_audit.benches.bench import subckt_ports
from scaling_audit.benches.latch import LatchError, storage_nodes
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit

NETLISTS = Path(__file__).resolve().parent.parent / "netlists" / "extracted"
PREFIX = "sky130_fd_sc_hd__"

RAIL_BAND = 0.01          # held node within this share of the supply from its rail
METASTABLE_BAND = 0.1     # metastable node at least this share of the supply from either rail


def netlist_of(cell: str) -> Path:
    return NETLISTS / f"{PREFIX}{cell}.spice"


def edited(folder: Path, cell: str, edits: list[tuple[str, str, int]]) -> Path:
    """Copy of a cell's netlist with each pattern replaced exactly the given number of times."""
    text = netlist_of(cell).read_text()
    for pattern, new, count in edits:
        text, made = re.subn(pattern, new, text, flags=re.MULTILINE)
        assert made == count, f"{pattern!r} replaced {made} times, not {count}"
    path = folder / netlist_of(cell).name
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Trace
# ---------------------------------------------------------------------------

NODES = {
    "dfxtp_1":  (("a_1059_315#", False), ("a_891_413#", True)),
    "sdfxtp_1": (("a_1520_315#", False), ("a_1349_413#", True)),
}


@pytest.mark.parametrize("cell", sorted(NODES))
def test_storage_nodes_of_flip_flops(cell):
    found = storage_nodes(netlist_of(cell), PREFIX + cell, "Q")
    assert (found.cell, found.output, found.nodes) == (PREFIX + cell, "Q", NODES[cell])


@pytest.mark.parametrize("cell", sorted(NODES))
def test_renamed_nets_give_renamed_nodes(tmp_path, cell):
    text = netlist_of(cell).read_text()
    internal = sorted(set(re.findall(r"a_\d+_\d+#", text)))
    renamed = {name: f"net{number}" for number, name in enumerate(reversed(internal), 1)}
    path = tmp_path / netlist_of(cell).name
    path.write_text(re.sub(r"a_\d+_\d+#", lambda match: renamed[match.group()], text))

    found = storage_nodes(path, PREFIX + cell, "Q")
    assert found.nodes == tuple((renamed[net], same) for net, same in NODES[cell])


def test_nodeset_line_holds_the_output_level():
    found = storage_nodes(netlist_of("dfxtp_1"), PREFIX + "dfxtp_1", "Q")
    assert found.paths("XDUT") == ["xdut.a_1059_315#", "xdut.a_891_413#"]
    assert found.levels(0, 1.52) == [("a_1059_315#", 1.52), ("a_891_413#", 0.0)]
    assert found.nodeset("xdut", 1, 1.28) == ".nodeset v(xdut.a_1059_315#)=0 v(xdut.a_891_413#)=1.28"
    with pytest.raises(LatchError, match="not 0 or 1"):
        found.levels(2, 1.28)


# Each break is made on a copy of dfxtp_1
BREAKS = [
    ("missing cell", [(r"^\.subckt sky130_fd_sc_hd__dfxtp_1 ", ".subckt sky130_fd_sc_hd__dfxtp_2 ", 1)],
     "no complete .subckt sky130_fd_sc_hd__dfxtp_1"),
    ("output without inverter", [(r"^X0 Q a_1059_315# ", "X0 Q a_891_413# ", 1)],
     "no inverter drives output Q"),
    ("inverter input undriven", [(r"^X5 VGND a_891_413# ", "X5 VGND a_634_159# ", 1)],
     "a_1059_315#, the input of the Q inverter, has no driving inverter"),
    ("keeper removed", [(r"^X(3|7|10|23) .*\n", "", 4)],
     "no stage gated by a_1059_315# feeds back into a_891_413#"),
    ("keeper output moved", [(r"^(X10|X23) (\S+ \S+) a_891_413# ", r"\1 \2 a_900_400# ", 2)],
     "no stage gated by a_1059_315# feeds back into a_891_413#"),
]


@pytest.mark.parametrize("edits, message", [case[1:] for case in BREAKS], ids=[case[0] for case in BREAKS])
def test_broken_latch_is_an_error(tmp_path, edits, message):
    path = edited(tmp_path, "dfxtp_1", edits)
    with pytest.raises(LatchError, match=re.escape(message)):
        storage_nodes(path, PREFIX + "dfxtp_1", "Q")


# ---------------------------------------------------------------------------
# DC operating point in ngspice
# ---------------------------------------------------------------------------

def operating_point(folder: Path, cell: str, corner_name: str, instances: dict[str, dict[str, int]],
                    nodesets: list[str], probes: list[str]) -> dict[str, float]:
    """Probed voltages at the DC solution of one deck of several instances of a cell, the clock held low.

    Each instance has its own input nets, driven at the given levels, and its
    output on the net named after it and the pin.
    """
    kit, corner = open_kit(), parse_corner(corner_name)
    netlist = netlist_of(cell).resolve()
    shared = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "CLK": "0"}
    lines = [f"* storage-node start of {cell} at {corner.name}",
             f'.lib "{kit.model_library()}" {corner.process}',
             f'.include "{netlist}"',
             f"vpwr vpwr 0 {corner.vdd}"]
    ports = subckt_ports(netlist, PREFIX + cell)
    for instance, pins in instances.items():
        assert set(ports) - set(shared) - set(pins) == {"Q"}, f"{instance}: inputs {sorted(pins)} of {ports}"
        lines += [f"v{instance}_{pin} {instance}_{pin} 0 {level * corner.vdd}".lower() for pin, level in pins.items()]
        lines.append(f"{instance} {' '.join(shared.get(port, f'{instance}_{port}') for port in ports)} "
                     f"{PREFIX}{cell}".lower())
    lines += nodesets
    lines += [".control", "set num_threads=1", f"option temp={corner.temp}", "op",
              "print " + " ".join(f"v({probe})" for probe in probes), "quit", ".endc", ".end"]

    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    found = {name: float(value) for name, value in re.findall(r"^v\((\S+)\)\s*=\s*(\S+)\s*$", run.stdout, re.MULTILINE)}
    assert run.returncode == 0 and set(found) == set(probes), run.stdout[-2000:] + run.stderr[-2000:]
    return found


CORNERS = ("ss_n40C_1v28", "ss_085C_1v52")

# Cell, data pin and held pins of each bench, every other input opposite the data
BENCHES = {
    "dfxtp_1":           ("dfxtp_1", "D", {}),
    "sdfxtp_1-SCE_low":  ("sdfxtp_1", "D", {"SCE": 0}),
    "sdfxtp_1-SCE_high": ("sdfxtp_1", "SCD", {"SCE": 1}),
}


def bench_pins(cell: str, data_pin: str, held: dict[str, int], data: int) -> dict[str, int]:
    inputs = [port for port in subckt_ports(netlist_of(cell), PREFIX + cell)
              if port not in ("CLK", "Q", "VPWR", "VPB", "VGND", "VNB")]
    return {pin: held.get(pin, data if pin == data_pin else 1 - data) for pin in inputs}


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_nodeset_holds_each_stored_level(tmp_path, bench, corner):
    cell, data_pin, held = BENCHES[bench]
    vdd = parse_corner(corner).vdd
    nodes = storage_nodes(netlist_of(cell), PREFIX + cell, "Q")
    cases = {(data, level): f"xdata{data}_level{level}" for data in (0, 1) for level in (0, 1)}

    instances = {instance: bench_pins(cell, data_pin, held, data) for (data, _), instance in cases.items()}
    nodesets = [nodes.nodeset(instance, level, vdd) for (_, level), instance in cases.items()]
    probes = [path for instance in cases.values() for path in [f"{instance}_q"] + nodes.paths(instance)]
    found = operating_point(tmp_path, cell, corner, instances, nodesets, probes)

    missed = []
    for (data, level), instance in cases.items():
        wanted = [(f"{instance}_q", level * vdd)]
        wanted += [(path, volts) for path, (_, volts) in zip(nodes.paths(instance), nodes.levels(level, vdd))]
        missed += [f"data {data}, level {level}: {path} at {found[path]:.4f} V, not {volts:.4f} V"
                   for path, volts in wanted if abs(found[path] - volts) > RAIL_BAND * vdd]
    assert not missed, "\n".join(missed)


Q_ALONE = [pytest.param(0, id="data_0"),
           pytest.param(1, id="data_1", marks=pytest.mark.xfail(
               strict=False, reason="measured with D high: a_1059_315# 1.28 V, a_891_413# 0 V and Q 0 V for Q "
                                    "set to either level, so the slave settles on its rails, not the metastable "
                                    "point, and still ignores the nodeset on Q"))]


@pytest.mark.ngspice
@pytest.mark.parametrize("data", Q_ALONE)
def test_nodeset_on_q_alone_leaves_the_latch_metastable(tmp_path, data):
    corner = "ss_n40C_1v28"
    vdd = parse_corner(corner).vdd
    nodes = storage_nodes(netlist_of("dfxtp_1"), PREFIX + "dfxtp_1", "Q")
    cases = {level: f"xdata{data}_level{level}" for level in (0, 1)}

    instances = {instance: bench_pins("dfxtp_1", "D", {}, data) for instance in cases.values()}
    nodesets = [f".nodeset v({instance}_q)={level * vdd}" for level, instance in cases.items()]
    probes = [path for instance in cases.values() for path in nodes.paths(instance)]
    found = operating_point(tmp_path, "dfxtp_1", corner, instances, nodesets, probes)

    railed = [f"{path} at {found[path]:.4f} V" for path in probes
              if min(found[path], vdd - found[path]) <= METASTABLE_BAND * vdd]
    assert not railed, "\n".join(railed)


def test_start_holds_the_low_node_and_guesses_the_high_one():
    nodes = storage_nodes(NETLISTS / "sky130_fd_sc_hd__dfxtp_1.spice", "sky130_fd_sc_hd__dfxtp_1", "Q")
    assert nodes.start("xdut", 1, 1.56).splitlines() == [".ic v(xdut.a_1059_315#)=0",
                                                         ".nodeset v(xdut.a_891_413#)=1.56"]
    assert nodes.start("xdut", 0, 1.56).splitlines() == [".nodeset v(xdut.a_1059_315#)=1.56",
                                                         ".ic v(xdut.a_891_413#)=0"]
