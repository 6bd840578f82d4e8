# ---------------------------------------------------------------------------
# test_synth.py    Yosys mapping and equivalence proof tests
# ---------------------------------------------------------------------------

import argparse
import json
import re
import shutil
from pathlib import Path

import pytest

from scaling_audit import synth
from scaling_audit.synth import LibraryCell, SynthError, add_arguments, check_cells, is_inverter, library_cells, map_and_prove, prove, read_statistics, run, run_script, temporary_base

REPOSITORY = Path(__file__).resolve().parent.parent
SAMPLE = REPOSITORY / "liberty" / "ss_085C_1v52.lib"
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
MUX = "sky130_fd_sc_hd__mux2i_1"
INSTANCE = re.compile(r"^\s*(\S+)\s+\S+\s*\($", re.M)


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return map_and_prove(SAMPLE, tmp_path_factory.mktemp("mapped"))


def _instance(text: str, cell: str) -> re.Match:
    """First instance of CELL with its pin connections."""
    found = re.search(rf"^\s*{cell} \S+ \((?:\n\s*\.\w+\([^)]*\),?)+\n\s*\);", text, re.M)
    assert found, f"no {cell} instance in the mapped netlist"
    return found


def _pins(block: str) -> dict[str, str]:
    return dict(re.findall(r"\.(\w+)\(([^)]*)\)", block))


def _connect(block: str, pins: dict[str, str]) -> str:
    for pin, net in pins.items():
        block, replaced = re.subn(rf"\.{pin}\([^)]*\)", f".{pin}({net})", block)
        assert replaced == 1
    return block


def _edited(result, tmp_path, cell, change) -> Path:
    """Copy of the mapped netlist with the pins of one CELL instance reconnected."""
    text = result.netlist.read_text()
    found = _instance(text, cell)
    block = found.group(0)
    edited = _connect(block, change(_pins(block)))
    assert edited != block
    path = tmp_path / "edited.v"
    path.write_text(text[:found.start()] + edited + text[found.end():])
    return path


def _without_cell(text: str, cell: str) -> str:
    start = text.index(f'  cell ("{cell}")')
    following = text.find('\n  cell ("', start + 1)
    end = following + 1 if following >= 0 else text.rindex("}")
    return text[:start] + text[end:]


# ---------------------------------------------------------------------------
# Committed sample
# ---------------------------------------------------------------------------

def test_sample_maps_and_proves(mapped):
    cells = library_cells(SAMPLE)
    assert set(mapped.counts) <= set(cells)
    assert len(mapped.counts) > 1
    assert all(count > 0 for count in mapped.counts.values())
    assert "SUCCESS!" in mapped.prove_log.read_text()


def test_netlist_instances_match_the_counts(mapped):
    text = mapped.netlist.read_text()
    instances = INSTANCE.findall(text)
    assert len(instances) == mapped.total
    assert {name: instances.count(name) for name in set(instances)} == mapped.counts
    assert "$" not in "".join(instances)


def test_run_prints_counts_and_proof(tmp_path, capsys):
    (tmp_path / "liberty").mkdir()
    shutil.copy(SAMPLE, tmp_path / "liberty" / "ss_085C_1v52.lib")
    parser = argparse.ArgumentParser()
    add_arguments(parser)
    assert run(parser.parse_args(["--build", str(tmp_path)])) == 0
    printed = capsys.readouterr().out
    assert "proved equal to the RTL" in printed and NAND in printed
    assert (tmp_path / "synth" / "ss_085C_1v52" / "audit_logic.v").is_file()


def test_arguments_and_defaults():
    parser = argparse.ArgumentParser()
    add_arguments(parser)
    args = parser.parse_args([])
    assert args.name == "ss_085C_1v52"
    assert Path(args.build) == REPOSITORY / "build"
    assert parser.parse_args(["tt_025C_1v80"]).name == "tt_025C_1v80"
    assert set(vars(args)) == {"name", "build"}


# ---------------------------------------------------------------------------
# Wrong netlists
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    lambda pins: {"S": "enable" if pins["S"] != "enable" else "select"},
    lambda pins: {"A0": pins["A1"], "A1": pins["A0"]},
], ids=["mux_select_moved", "mux_data_swapped"])
def test_wrong_netlist_fails_the_proof(mapped, tmp_path, change):
    wrong = _edited(mapped, tmp_path, MUX, change)
    with pytest.raises(SynthError, match="prove.ys failed"):
        prove(SAMPLE, wrong, tmp_path / "proof")
    assert "FAIL!" in (tmp_path / "proof" / "prove.log").read_text()


def test_nand_inputs_swapped_still_proves(mapped, tmp_path):
    # a NAND is symmetric, so this edit keeps the function
    swapped = _edited(mapped, tmp_path, NAND, lambda pins: {"A": pins["B"], "B": pins["A"]})
    log = prove(SAMPLE, swapped, tmp_path / "proof")
    assert "SUCCESS!" in log.read_text()


def test_netlist_with_a_foreign_cell_fails_the_proof(mapped, tmp_path):
    text = mapped.netlist.read_text()
    found = _instance(text, NAND)
    path = tmp_path / "foreign.v"
    path.write_text(text[:found.start()] + found.group(0).replace(NAND, "sky130_fd_sc_hd__nand3_1")
                    + text[found.end():])
    with pytest.raises(SynthError, match="prove.ys failed"):
        prove(SAMPLE, path, tmp_path / "proof")


def test_proof_log_without_success_fails(mapped, tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "yosys"
    fake.write_text('#!/bin/sh\necho "SAT proof finished - model found: FAIL!" > "$3"\nexit 0\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(SynthError, match="does not report a finished proof"):
        prove(SAMPLE, mapped.netlist, tmp_path / "proof")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SynthError, match="mapped netlist missing"):
        prove(SAMPLE, tmp_path / "absent.v", tmp_path)


# ---------------------------------------------------------------------------
# Libraries
# ---------------------------------------------------------------------------

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SynthError, match="Liberty file missing"):
        map_and_prove(tmp_path / "nokit.lib", tmp_path / "out")
    with pytest.raises(SynthError, match="Liberty file missing"):
        prove(tmp_path / "nokit.lib", tmp_path / "absent.v", tmp_path / "out")


def test_run_without_library_returns_one(tmp_path, capsys):
    parser = argparse.ArgumentParser()
    add_arguments(parser)
    assert run(parser.parse_args(["nokit", "--build", str(tmp_path)])) == 1
    assert "Liberty file missing" in capsys.readouterr().out


def test_garbled_liberty_fails(tmp_path):
    text = SAMPLE.read_text()
    path = tmp_path / "garbled.lib"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(SynthError, match="does not parse"):
        map_and_prove(path, tmp_path / "out")


def test_library_without_cells_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("empty") {\n  time_unit : "1ns";\n}\n')
    with pytest.raises(SynthError, match="no cell"):
        library_cells(path)


def test_pin_without_direction_fails(tmp_path):
    text = SAMPLE.read_text()
    start = text.index('  cell ("sky130_fd_sc_hd__nand2_1")')
    position = text.index('direction : "input";', start)
    path = tmp_path / "nodirection.lib"
    path.write_text(text[:position] + text[position + len('direction : "input";'):])
    with pytest.raises(SynthError, match="has no direction"):
        library_cells(path)


def test_library_without_inverter_fails_mapping(tmp_path):
    path = tmp_path / "noinv.lib"
    path.write_text(_without_cell(SAMPLE.read_text(), INV))
    cells = library_cells(path)
    assert INV not in cells and NAND in cells and MUX in cells
    with pytest.raises(SynthError, match="no inverter"):
        map_and_prove(path, tmp_path / "out")

    # Yosys on its own refuses the same library
    with pytest.raises(SynthError, match="map.ys failed"):
        run_script("map", {"liberty": path, "rtl": synth.RTL, "netlist": tmp_path / "y.v",
                           "statistics": tmp_path / "y.json"}, tmp_path / "yosys")


def test_library_without_mux_still_proves(tmp_path):
    path = tmp_path / "nomux.lib"
    path.write_text(_without_cell(SAMPLE.read_text(), MUX))
    result = map_and_prove(path, tmp_path / "out")
    assert MUX not in result.counts and INV in result.counts and NAND in result.counts


def test_inverter_recognised():
    assert is_inverter(LibraryCell("i", ("A",), {"Y": "(!A)"}))
    assert is_inverter(LibraryCell("i", ("A",), {"Y": "A'"}))
    assert not is_inverter(LibraryCell("b", ("A",), {"X": "(A)"}))
    assert not is_inverter(LibraryCell("n", ("A", "B"), {"Y": "(!A) | (!B)"}))
    assert not is_inverter(LibraryCell("i", ("A",), {"Y": "(!B)"}))
    assert not is_inverter(LibraryCell("i", ("A",), {"Y": None}))


def test_sample_cells_and_functions():
    cells = library_cells(SAMPLE)
    assert is_inverter(cells[INV])
    assert not any(is_inverter(cells[name]) for name in cells if name != INV)
    assert cells[MUX].inputs == ("A0", "A1", "S")


# ---------------------------------------------------------------------------
# Cell counts and statistics
# ---------------------------------------------------------------------------

def test_cell_counts_checked():
    cells = {INV: None, NAND: None}
    check_cells({INV: 2, NAND: 1}, cells)
    with pytest.raises(SynthError, match="no cell"):
        check_cells({}, cells)
    with pytest.raises(SynthError, match="no cell"):
        check_cells({INV: 0}, cells)
    with pytest.raises(SynthError, match="not in the library"):
        check_cells({INV: 2, "$_NOT_": 1}, cells)
    with pytest.raises(SynthError, match="not a count"):
        check_cells({INV: "2"}, cells)
    with pytest.raises(SynthError, match="not a count"):
        check_cells({INV: -1, NAND: 3}, cells)


def test_statistics_read_and_refused(tmp_path):
    path = tmp_path / "stat.json"
    path.write_text(json.dumps({"modules": {"\\audit_logic": {"num_cells_by_type": {INV: 3},
                                                              "area": 11.25}}}))
    assert read_statistics(path, path) == ({INV: 3}, 11.25)

    path.write_text(json.dumps({"modules": {"\\other": {"num_cells_by_type": {INV: 3}, "area": 1}}}))
    with pytest.raises(SynthError, match="unreadable"):
        read_statistics(path, path)
    path.write_text('{"modules": ')
    with pytest.raises(SynthError, match="unreadable"):
        read_statistics(path, path)
    with pytest.raises(SynthError, match="no statistics"):
        read_statistics(tmp_path / "absent.json", path)


# ---------------------------------------------------------------------------
# Tool and temporary folder
# ---------------------------------------------------------------------------

def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SynthError, match="yosys is not on PATH"):
        map_and_prove(SAMPLE, tmp_path / "out")


def test_temporary_base_length_limit(tmp_path, monkeypatch):
    short = "/" + "s" * 19
    monkeypatch.setattr(synth.tempfile, "gettempdir", lambda: short)
    assert temporary_base(tmp_path) == Path(short)

    monkeypatch.setattr(synth.tempfile, "gettempdir", lambda: short + "s")
    assert temporary_base(tmp_path) == tmp_path / "tmp"
    assert (tmp_path / "tmp").is_dir()


def test_maps_without_terminal_type_and_long_temporary_folder(tmp_path, monkeypatch):
    # before COLUMNS was set this case stalled in ABC
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.setenv("COLUMNS", "80")
    monkeypatch.setattr(synth.tempfile, "gettempdir", lambda: str(tmp_path / ("s" * 40)))
    folder = tmp_path / ("folder_" * 12)
    assert len(str(temporary_base(folder))) > 80
    result = map_and_prove(SAMPLE, folder)
    assert result.total > 0
