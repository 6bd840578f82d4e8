# ---------------------------------------------------------------------------
# test_library.py    pending list, Liberty text and pin capacitance
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from scaling_audit import repository
from scaling_audit.cache import Cache, ngspice_version
from scaling_audit.characterise import ArcOutcome, ArcTask, characterise_arc, pin_capacitance, point_values
from scaling_audit.refine import Refined
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.liberty.read import read_cells, read_header
from scaling_audit.liberty.write import WriteError, WrittenArc, WrittenCell, conditions, lef_areas
from scaling_audit.pending import PendingError, accuracy_rows, left_out, read_pending
from scaling_audit.repository import source_revision

from conftest import (NETLISTS, assert_opensta_reads, made_up_tables, small_plan, typical_cell, write_ebufn,
                      write_sample)

# ---------------------------------------------------------------------------
# Pending list
# ---------------------------------------------------------------------------

def test_pending_rows_and_left_out_parts(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n"
                    "unbuilt:cell-fa_1   not built\n"
                    "left-out-arc:tt_025C_1v80:sky130_fd_sc_hd__nand2_1:B_Y_negative_unate  6.1% between points\n"
                    "left-out-cell:ss_085C_1v52:sky130_fd_sc_hd__inv_1  holes\n")
    rows = read_pending(path)
    assert len(rows) == 3
    arcs, cells = left_out(rows, "tt_025C_1v80")
    assert arcs == {("sky130_fd_sc_hd__nand2_1", "B_Y_negative_unate")} and cells == set()
    arcs, cells = left_out(rows, "ss_085C_1v52")
    assert arcs == set() and cells == {"sky130_fd_sc_hd__inv_1"}
    assert accuracy_rows(rows) == []


def test_pending_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("unbuilt:cell-fa_1\n")
    with pytest.raises(PendingError, match="no reason"):
        read_pending(path)


def test_pending_missing_or_garbled_key_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read_pending(tmp_path / "absent")
    path = tmp_path / "pending"
    path.write_text("left-out-arc:tt_025C_1v80:cell  no arc named\n")
    with pytest.raises(PendingError):
        left_out(read_pending(path), "tt_025C_1v80")


@pytest.mark.parametrize("key", ["audit:reference", "audit:arcs:sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/rise",
                                 "gate:unseen", "audit:unseen-points"])
def test_accuracy_rows_are_found(key):
    assert accuracy_rows([("unbuilt:timed-paths", "not built"), (key, "missed")]) == [key]


EBUFN_ARCS = "audit:arcs:sky130_fd_sc_hd__ebufn_4/tt_025C_1v80/delay/A-Z/rise"


def test_tool_row_of_an_arcs_item_is_accepted():
    rows = [(EBUFN_ARCS, "tool: the deck loads Z with 9.9 fF where OpenSTA counts 0.5 fF beside Z")]
    assert accuracy_rows(rows) == []


@pytest.mark.parametrize("key, reason", [
    (EBUFN_ARCS, "misses by 17% at the first load"),
    (EBUFN_ARCS, "see tool: the deck"),
    ("audit:reference", "tool: the kit median"),
    ("audit:arcs", "tool: no item named"),
])
def test_other_accuracy_rows_are_refused(key, reason):
    assert accuracy_rows([(key, reason)]) == [key]


# ---------------------------------------------------------------------------
# Liberty text
# ---------------------------------------------------------------------------

def test_written_library_reads_back(tmp_path):
    kit = open_kit()
    header, cell = typical_cell(kit, "sky130_fd_sc_hd__inv_1")
    slews, loads = np.array([0.01, 0.1, 1.0]), np.array([0.001, 0.01, 0.1])
    tables = made_up_tables()
    arc = WrittenArc("A", "Y", "negative_unate", slews, loads, tables)
    area = lef_areas(kit.lef())["sky130_fd_sc_hd__inv_1"]
    written = WrittenCell(cell, area, {"A": (0.0021, 0.0023)}, [arc])
    path = write_sample(tmp_path / "sample.lib", "ss_085C_1v52", header, [written])

    back = read_cells(path, ["sky130_fd_sc_hd__inv_1"])["sky130_fd_sc_hd__inv_1"]
    assert back.area == pytest.approx(1.38 * 2.72)
    assert back.pins["A"].rise_capacitance == pytest.approx(0.0021)
    assert back.pins["A"].fall_capacitance == pytest.approx(0.0023)
    timing = back.timings[0]
    assert np.allclose(timing.tables["cell_fall"].values, tables["cell_fall"])
    assert np.allclose(timing.tables["fall_transition"].index_2, loads)
    assert read_header(path).thresholds == header.thresholds

    # OpenSTA reads it without a word
    assert_opensta_reads(path)


# ---------------------------------------------------------------------------
# Pin capacitance against a second simulation
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_capacitance_against_ngspice_integral(tmp_path):
    """inv_1 input charge at one point, from the bench and from ngspice's own integral."""
    kit, header, plan = small_plan(slews=(0.1,), loads=(0.005,))
    corner = parse_corner("tt_025C_1v80")
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    result = characterise_arc(ArcTask(plan, corner, header, netlist, kit.model_library(), tmp_path / "run",
                                      Cache(tmp_path / "cache"), ngspice_version()))
    known = point_values(result, header, np.ones((1, 1), dtype=bool))
    outcome = ArcOutcome(plan, Refined(plan.slews, plan.loads, {}, known))
    rise, fall = pin_capacitance([outcome], "A", corner.vdd, header)

    # Separate deck: a 0.1 ns ramp (20 to 80%) is 1/6 ns from 0 to 100%
    ramp = 0.1e-9 / 0.6
    deck = tmp_path / "cap.sp"
    deck.write_text("\n".join([
        "* inv_1 input charge",
        f'.lib "{kit.model_library()}" tt',
        f'.include "{netlist}"',
        "vpwr vpwr 0 1.8",
        f"vin a 0 pwl(0 0 50p 0 {50e-12 + ramp} 1.8 3n 1.8 {3e-9 + ramp} 0 6n 0)",
        "xdut a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1",
        "cload y 0 5f",
        ".control",
        "option temp=25",
        "tran 0.2p 6n",
        "meas tran qrise integ i(vin) from=50p to=3n",
        "meas tran qfall integ i(vin) from=3n to=6n",
        "quit",
        ".endc",
        ".end",
    ]) + "\n")
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    found = dict(re.findall(r"^(qrise|qfall)\s*=\s*(\S+)", output, re.MULTILINE))
    assert len(found) == 2, output[-2000:]
    rise_pf = -float(found["qrise"]) / 1.8 / 1e-12
    fall_pf = float(found["qfall"]) / 1.8 / 1e-12

    # A factor of 2 or a swapped edge is far outside 2%
    assert rise == pytest.approx(rise_pf, rel=0.02)
    assert fall == pytest.approx(fall_pf, rel=0.02)
    assert 0.001 < rise < 0.005


def test_three_state_pin_is_written(tmp_path):
    path = write_ebufn(tmp_path)
    back = read_cells(path, ["sky130_fd_sc_hd__ebufn_4"])["sky130_fd_sc_hd__ebufn_4"]
    assert back.pins["Z"].three_state == "(TE_B)"
    assert back.pins["Z"].capacitance == pytest.approx(0.0094)
    disable = next(timing for timing in back.timings if timing.timing_type == "three_state_disable")
    assert sorted(disable.tables) == ["cell_fall", "cell_rise"]
    assert disable.scalars == {"rise_transition": 0.0, "fall_transition": 0.0}
    assert np.allclose(disable.tables["cell_fall"].values, made_up_tables()["cell_fall"])
    assert_opensta_reads(path)

    # A three-state pin with no measured capacitance is refused
    with pytest.raises(WriteError, match="three-state pin Z"):
        write_ebufn(tmp_path, {"A": (0.0025, 0.0024), "TE_B": (0.0075, 0.0063)})


def test_conditions_of_side_states():
    assert conditions([{"A1": 0, "A0": 1}]) == ("(A0&!A1)", "(A0 == 1'b1 && A1 == 1'b0)")
    when, sdf = conditions([{"A": 1, "B": 0}, {"A": 0, "B": 1}])
    assert when == "(A&!B) | (!A&B)"
    assert sdf == "(A == 1'b1 && B == 1'b0) || (A == 1'b0 && B == 1'b1)"
    for bad in ([], [{}]):
        with pytest.raises(WriteError, match="side-input states"):
            conditions(bad)


def test_select_arcs_of_the_sample_carry_their_states():
    sample = Path(__file__).resolve().parent.parent / "liberty" / "ss_085C_1v52.lib"
    cell = read_cells(sample, ["sky130_fd_sc_hd__mux2i_1"])["sky130_fd_sc_hd__mux2i_1"]
    select = {timing.timing_sense: timing.when for timing in cell.timings if timing.related_pin == "S"}
    assert select == {"positive_unate": "(A0&!A1)", "negative_unate": "(!A0&A1)"}
    assert all(timing.when is None for timing in cell.timings if timing.related_pin != "S")


def test_source_revision_is_taken_once_a_process(monkeypatch):
    answers = iter(["aaaaaaaaaaaa\n", "", "bbbbbbbbbbbb\n", ""])
    monkeypatch.setattr(repository.subprocess, "run",
                        lambda *args, **kwargs: SimpleNamespace(stdout=next(answers)))
    source_revision.cache_clear()
    try:
        assert source_revision() == "aaaaaaaaaaaa"
        # A commit made while a run goes on does not rename its code
        assert source_revision() == "aaaaaaaaaaaa"
    finally:
        source_revision.cache_clear()
