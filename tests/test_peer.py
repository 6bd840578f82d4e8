# ---------------------------------------------------------------------------
# test_peer.py    klayout-pex peer parsing, pairing and report tests
# ---------------------------------------------------------------------------

import shutil
import stat
from pathlib import Path

import pytest

from scaling_audit.extract import peer
from scaling_audit.extract.peer import (PeerError, capacitance_fF, compare_circuits, kpex_version, main,
                                        net_totals, pair_nets, read_circuit)

CASES = Path(__file__).resolve().parent / "cases"
MAGIC = CASES / "peer_magic.spice"
KPEX = CASES / "peer_kpex.spice"


@pytest.fixture
def magic():
    return read_circuit(MAGIC, "peer_cell")


@pytest.fixture
def kpex():
    return read_circuit(KPEX, "peer_cell")


# ---------------------------------------------------------------------------
# Reading and summing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("0.5f", 0.5), ("2p", 2000.0), ("3e-15", 3.0), ("0.2e-15", 0.2),
                                         ("1.5F", 1.5), ("40a", 0.04)])
def test_capacitance_values(text, value):
    assert capacitance_fF(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "1.0x", "1.0meg", "one", "1..0f"])
def test_garbled_capacitance_fails(text):
    with pytest.raises(PeerError, match="capacitance"):
        capacitance_fF(text)


def test_magic_totals(magic):
    assert magic.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [device.model for device in magic.devices].count("sky130_fd_pr__nfet_01v8") == 2
    assert net_totals(magic) == pytest.approx({"A": 0.75, "VGND": 0.5, "a_10_20#": 0.375, "VNB": 1.0,
                                               "Y": 1.125, "VPB": 2.0, "VPWR": 2.0})


def test_kpex_totals_join_lines_and_unescape(kpex):
    assert kpex.ports == ["VPB", "VPWR", "A", "Y", "VGND", "sky130_gnd"]
    assert kpex.devices[0].channel == ("$7", "VPWR") and kpex.devices[0].width == 1.0
    assert net_totals(kpex) == pytest.approx({"A": 0.6, "VGND": 0.4, "$7": 0.3, "sky130_gnd": 0.8,
                                              "Y": 0.9, "VPB": 1.5, "VPWR": 1.5})


def test_net_without_capacitor_totals_zero(edited_copy):
    path = edited_copy(MAGIC, "C4 VPB VPWR 2f\n", "")
    totals = net_totals(read_circuit(path, "peer_cell"))
    assert totals["VPB"] == 0.0 and totals["VPWR"] == 0.0


@pytest.mark.parametrize("old, new, message", [
    (".ends\n", "", "no complete .subckt"),
    ("C4 VPB VPWR 2f", "R4 VPB VPWR 20", "not a transistor or capacitor"),
    ("C4 VPB VPWR 2f", "C4 VPB VPWR 2 f", "not a transistor or capacitor"),
    ("C4 VPB VPWR 2f", "C4 VPB VPWR 2q", "capacitance"),
    ("X3 Y a_10_20# VPWR VPB", "X3 Y a_10_20# VPWR", "four terminals"),
    ("w=0.42 l=0.15", "l=0.15", "no w="),
    ("w=0.42 l=0.15", "w=wide l=0.15", "not a number"),
    (".subckt peer_cell", ".subckt other_cell", "expected peer_cell"),
    (".ends\n", ".ends\nC9 A Y 1f\n", "outside the .subckt"),
])
def test_garbled_netlist_fails(edited_copy, old, new, message):
    with pytest.raises(PeerError, match=message):
        read_circuit(edited_copy(MAGIC, old, new), "peer_cell")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PeerError, match="netlist missing"):
        read_circuit(tmp_path / "none.spice", "peer_cell")


# ---------------------------------------------------------------------------
# Pairing
# ---------------------------------------------------------------------------

def test_nets_pair_through_transistors(magic, kpex):
    pairs, only_magic, only_peer = pair_nets(magic, kpex)
    assert sorted(pairs) == sorted([(["A"], ["A"]), (["VGND"], ["VGND"]), (["VNB"], ["sky130_gnd"]),
                                    (["VPB"], ["VPB"]), (["VPWR"], ["VPWR"]), (["Y"], ["Y"]),
                                    (["a_10_20#"], ["$7"])])
    assert only_magic == [] and only_peer == []


def test_pairing_ignores_line_order(tmp_path, magic, kpex):
    lines = MAGIC.read_text().splitlines(True)
    devices = [line for line in lines if line.startswith("X")]
    shuffled = tmp_path / "shuffled.spice"
    shuffled.write_text("".join(line for line in lines if not line.startswith("X")).replace(
        ".ends", "".join(reversed(devices)) + ".ends"))
    assert compare_circuits(read_circuit(shuffled, "peer_cell"), kpex) == compare_circuits(magic, kpex)


def test_comparison_rows(magic, kpex):
    result = compare_circuits(magic, kpex)
    rows = {row.magic[0]: row for row in result.rows}
    assert rows["a_10_20#"].magic_fF == pytest.approx(0.375)
    assert rows["a_10_20#"].peer_fF == pytest.approx(0.3)
    assert rows["VNB"].ratio == pytest.approx(0.8)
    assert result.magic_total == pytest.approx(3.875)
    assert result.peer_total == pytest.approx(3.0)


def test_net_in_one_netlist_is_listed(edited_copy, magic):
    kpex = read_circuit(edited_copy(KPEX, "Cext_5 VPB VPWR 1.5f", "Cext_5 VPB VPWR 1.5f\nCext_6 \\$9 VGND 0.3f"),
                        "peer_cell")
    result = compare_circuits(magic, kpex)
    lonely = [row for row in result.rows if not row.magic]
    assert [(row.peer, row.peer_fF, row.ratio) for row in lonely] == [(["$9"], pytest.approx(0.3), None)]
    assert next(row for row in result.rows if row.magic == ["VGND"]).peer_fF == pytest.approx(0.7)


def test_changed_device_leaves_its_nets_unpaired(edited_copy, magic):
    kpex = read_circuit(edited_copy(KPEX, "l=0.15 w=0.36", "l=0.15 w=0.5"), "peer_cell")
    pairs, only_magic, only_peer = pair_nets(magic, kpex)
    assert "a_10_20#" in only_magic and "$7" in only_peer
    assert (["A"], ["A"]) in pairs


def test_indistinguishable_nets_form_a_group(tmp_path):
    stacks = {"magic": ("A B VGND VNB Y", "X0 Y A n1 VNB", "X1 n1 B VGND VNB", "X2 Y A n2 VNB",
                        "X3 n2 B VGND VNB", "C0 n1 VGND 1f", "C1 n2 VGND 3f", "C2 Y VGND 1f"),
              "peer":  ("A B VGND Y sky130_gnd", "X$1 Y A m7 sky130_gnd", "X$2 m7 B VGND sky130_gnd",
                        "X$3 m8 A Y sky130_gnd", "X$4 VGND B m8 sky130_gnd", "Cext_1 m7 VGND 2f",
                        "Cext_2 m8 VGND 1f", "Cext_3 Y VGND 1f")}
    circuits = {}
    for side, (ports, *lines) in stacks.items():
        body = [line + " sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" if line[0] == "X" else line for line in lines]
        path = tmp_path / f"{side}.spice"
        path.write_text("\n".join([f".subckt stack {ports}", *body, ".ends", ""]))
        circuits[side] = read_circuit(path, "stack")
    result = compare_circuits(circuits["magic"], circuits["peer"])
    group = next(row for row in result.rows if len(row.magic) > 1)
    assert group.magic == ["n1", "n2"] and group.peer == ["m7", "m8"]
    assert group.magic_fF == pytest.approx(4.0) and group.peer_fF == pytest.approx(3.0)


# ---------------------------------------------------------------------------
# Runs and report
# ---------------------------------------------------------------------------

@pytest.fixture
def fake_kpex(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "kpex"
    tool.parent.mkdir()
    shutil.copyfile(CASES / "peer_fake_kpex.py", tool)
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setattr(peer, "RUN_DIR", tmp_path / "runs")
    monkeypatch.setenv("PEER_FAKE_NETLIST", str(CASES / "peer_inv_1_kpex.spice"))
    return tool


def test_missing_tool_fails(tmp_path, capsys):
    with pytest.raises(PeerError, match="klayout-pex is not installed"):
        kpex_version(tmp_path / "kpex")
    assert main(["--kpex", str(tmp_path / "kpex"), "--cells", "inv_1", "--report", str(tmp_path / "r.md")]) == 1
    assert "klayout-pex is not installed" in capsys.readouterr().err
    assert not (tmp_path / "r.md").exists()


def test_run_writes_report(fake_kpex, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PEER_FAKE_MODE", "ok")
    report = tmp_path / "peer.md"
    assert main(["--kpex", str(fake_kpex), "--cells", "inv_1", "--report", str(report)]) == 0
    text = report.read_text()
    assert "gates nothing" in text
    assert "klayout-pex 0.0.0" in text
    assert "scaling-audit peer --cells inv_1" in text
    assert "| VNB | sky130_gnd | 1.018 | 0.200 | 0.20 |" in text
    assert "| Y | Y | 0.389 | 0.200 | 0.51 |" in text
    assert "Every net was paired and every run finished." in text
    assert "sky130_fd_sc_hd__inv_1 6 rows" in capsys.readouterr().out


@pytest.mark.parametrize("mode, message", [("fail", "klayout-pex failed (exit 1)"),
                                           ("silent", "klayout-pex failed (exit 0)")])
def test_failed_run_is_named(fake_kpex, tmp_path, monkeypatch, capsys, mode, message):
    monkeypatch.setenv("PEER_FAKE_MODE", mode)
    report = tmp_path / "peer.md"
    assert main(["--kpex", str(fake_kpex), "--cells", "inv_1", "--report", str(report)]) == 1
    assert message in capsys.readouterr().err
    text = report.read_text()
    assert "because a run failed" in text
    assert "| sky130_fd_sc_hd__inv_1 | sky130_fd_sc_hd__inv_1: " + message in text


def test_missing_magic_netlist_is_named(fake_kpex, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PEER_FAKE_MODE", "ok")
    kit = peer.open_kit("sky130hd")
    result = peer.compare_cell(fake_kpex, kit, "inv_1", tmp_path / "runs", committed_dir=tmp_path)
    assert result.error is not None and "netlist missing" in result.error


def test_unpaired_net_is_reported(fake_kpex, edited_copy, tmp_path, monkeypatch, capsys):
    netlist = edited_copy(CASES / "peer_inv_1_kpex.spice", "Cext_4", "Cext_5 \\$3 VGND 0.5f\nCext_4")
    monkeypatch.setenv("PEER_FAKE_MODE", "ok")
    monkeypatch.setenv("PEER_FAKE_NETLIST", str(netlist))
    report = tmp_path / "peer.md"
    assert main(["--kpex", str(fake_kpex), "--cells", "inv_1", "--report", str(report)]) == 0
    assert "| sky130_fd_sc_hd__inv_1 | klayout-pex | $3 | 0.500 |" in report.read_text()
    assert "unpaired nets $3" in capsys.readouterr().out


def test_unknown_kit_fails(fake_kpex, tmp_path, capsys):
    assert main(["--kit", "nokit", "--kpex", str(fake_kpex), "--report", str(tmp_path / "r.md")]) == 1
    assert "nokit" in capsys.readouterr().err


def test_magic_netlist_without_generator_line_fails(fake_kpex, tmp_path, monkeypatch):
    monkeypatch.setenv("PEER_FAKE_MODE", "ok")
    committed = tmp_path / "committed"
    committed.mkdir()
    text = (peer.COMMITTED_DIR / "sky130_fd_sc_hd__inv_1.spice").read_text()
    (committed / "sky130_fd_sc_hd__inv_1.spice").write_text(text.split("\n", 1)[1])
    kit = peer.open_kit("sky130hd")
    result = peer.compare_cell(fake_kpex, kit, "inv_1", tmp_path / "runs", committed_dir=committed)
    assert result.error is not None and "no generator line" in result.error
