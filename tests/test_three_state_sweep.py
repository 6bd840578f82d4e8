# ---------------------------------------------------------------------------
# test_three_state_sweep.py    kit Z capacitance and loads of direct sweeps
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from scaling_audit import shipped_tables, sweeps
from scaling_audit.benches import three_state
from scaling_audit.arcs import build_arcs
from scaling_audit.benches.bench import ArcPlan, Bench, CharacteriseError
from scaling_audit.shipped_tables import (arc_expected, corner_library, corner_value, kit_pin_capacitance,
                                          matching_timing)
from scaling_audit.corners import SHIPPED, parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.liberty.read import read_cells, read_header
from scaling_audit.benches.run import render_bench
from conftest import hand_deck

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"
NETLISTS = REPOSITORY / "netlists" / "extracted"
PS = 1e-12

# ---------------------------------------------------------------------------
# Interpolation between shipped corners
# ---------------------------------------------------------------------------

# Made-up corners of one process, every value different
MADE_UP = {
    (-40.0, 1.28): 4.10, (-40.0, 1.44): 4.50, (-40.0, 1.60): 4.70,
    (25.0, 1.44): 4.90, (25.0, 1.60): 5.30,
    (100.0, 1.40): 5.60, (100.0, 1.60): 6.20,
}


def test_corner_value_at_the_corners():
    for (temp, supply), value in MADE_UP.items():
        assert corner_value(MADE_UP, temp, supply) == pytest.approx(value, abs=1e-12)


def test_corner_value_off_the_grid_in_supply():
    # -40 C, 1.36 V: halfway from 1.28 to 1.44 V
    assert corner_value(MADE_UP, -40.0, 1.36) == pytest.approx(4.30, abs=1e-12)
    # 100 C, 1.45 V: a quarter of the way from 1.40 to 1.60 V
    assert corner_value(MADE_UP, 100.0, 1.45) == pytest.approx(5.75, abs=1e-12)


def test_corner_value_off_the_grid_in_temperature():
    # 1.60 V at -7.5 C: halfway from -40 to 25 C
    assert corner_value(MADE_UP, -7.5, 1.60) == pytest.approx(5.00, abs=1e-12)


def test_corner_value_in_the_last_interval_of_both_axes():
    # 1.52 V lies in the last supply interval at every temperature:
    # -40 C 4.60, 25 C 5.10, 100 C 5.60 + 0.6 x 0.6 = 5.96.
    # 62.5 C lies halfway in the last temperature interval, 25 to 100 C
    assert corner_value(MADE_UP, 62.5, 1.52) == pytest.approx((5.10 + 5.96) / 2, abs=1e-12)


def test_corner_value_holds_the_end_values_outside_the_shipped_range():
    # Below 1.28 V at -40 C, and below 1.44 V at 25 C
    assert corner_value(MADE_UP, -40.0, 1.10) == pytest.approx(4.10, abs=1e-12)
    assert corner_value(MADE_UP, 25.0, 1.30) == pytest.approx(4.90, abs=1e-12)
    # Above 100 C at 1.50 V: 5.60 + 0.5 x 0.6
    assert corner_value(MADE_UP, 150.0, 1.50) == pytest.approx(5.90, abs=1e-12)
    # Below -40 C and above 1.60 V
    assert corner_value(MADE_UP, -55.0, 1.80) == pytest.approx(4.70, abs=1e-12)


def test_corner_value_fails_without_corners_or_on_a_missing_value():
    with pytest.raises(CharacteriseError, match="no shipped corner"):
        corner_value({}, 25.0, 1.8)
    with pytest.raises(CharacteriseError, match="not a number"):
        corner_value({**MADE_UP, (25.0, 1.80): float("nan")}, 25.0, 1.8)


# ---------------------------------------------------------------------------
# Kit Z capacitance read from the shipped files
# ---------------------------------------------------------------------------

HEADER = (CASES / "supply_ss_n40C_1v44.lib").read_text().split("    cell (")[0]

TRI_CELL = '''
    cell ("tri") {
        area : 5.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
CAPACITANCE        }
    }
}
'''


class TriKit:
    """Kit whose ss corners each hold a made-up three-state cell with its own Z capacitance."""

    def __init__(self, folder: Path, values: dict[str, float | None]):
        self.files = {}
        for name, value in values.items():
            line = f"            capacitance : {value};\n" if value is not None else ""
            path = folder / f"{name}.lib"
            path.write_text(HEADER + TRI_CELL.replace("CAPACITANCE", line))
            self.files[name] = path

    def liberty(self, corner: str) -> Path:
        return self.files[corner]

    def cell_name(self, cell: str) -> str:
        return cell


def ss_values() -> dict[str, float]:
    names = [name for name in SHIPPED if name.startswith("ss_")]
    return {name: round(0.004 + 0.0001 * number, 6) for number, name in enumerate(names)}


def test_kit_pin_capacitance_reads_each_shipped_file(tmp_path):
    shipped_tables._sizing.clear()
    values = ss_values()
    kit = TriKit(tmp_path, values)
    corners = {(parse_corner(name).temp, parse_corner(name).vdd): value for name, value in values.items()}
    for name, value in values.items():
        corner = parse_corner(name)
        assert kit_pin_capacitance(kit, "ss", "tri", "Z", corner.temp, corner.vdd, 1e-12) == pytest.approx(value)
    assert kit_pin_capacitance(kit, "ss", "tri", "Z", 25.0, 1.52, 1e-12) == \
        pytest.approx(corner_value(corners, 25.0, 1.52), abs=1e-15)


def test_missing_z_capacitance_in_a_shipped_file_fails(tmp_path):
    shipped_tables._sizing.clear()
    values = {**ss_values(), "ss_100C_1v60": None}
    kit = TriKit(tmp_path, values)
    with pytest.raises(CharacteriseError, match=r"ss_100C_1v60\.lib.*has no shipped capacitance"):
        kit_pin_capacitance(kit, "ss", "tri", "Z", -40.0, 1.44, 1e-12)


def test_kit_z_capacitance_of_ebufn_4_lies_between_its_corners():
    kit = open_kit()
    cell = kit.cell_name("ebufn_4")
    shipped = {name: read_cells(kit.liberty(name), [cell])[cell].pins["Z"].capacitance
               for name in ("ss_n40C_1v44", "ss_n40C_1v60")}
    middle = kit_pin_capacitance(kit, "ss", "ebufn_4", "Z", -40.0, 1.52, 1e-12)
    assert middle == pytest.approx((shipped["ss_n40C_1v44"] + shipped["ss_n40C_1v60"]) / 2, abs=1e-12)


# ---------------------------------------------------------------------------
# Per-sweep loads
# ---------------------------------------------------------------------------

def ebufn_bench(tmp_path, arc_type, loads, offsets, temps=(-40.0, 100.0), supplies=(1.44, 1.60)):
    kit = open_kit()
    header, library = corner_library(kit, "ss_n40C_1v44", ["ebufn_4"])
    cell = library[kit.cell_name("ebufn_4")]
    arc = next(arc for arc in build_arcs(cell) if arc.timing_type == arc_type)
    plan = ArcPlan(cell.name, arc, np.array([0.05]), np.asarray(loads), arc_expected(cell, arc))
    shape = (len(arc.side_states), 1, len(loads))
    corner = parse_corner("ss_n40C_1v44")
    return Bench(plan, corner, header, NETLISTS / f"{cell.name}.spice", kit.model_library(), tmp_path / arc_type,
                 np.full(shape, 1e-9), np.full(shape, 1e-12), np.ones(shape, dtype=bool), supplies, temps, offsets)


def deck_vector(text: str, name: str) -> list[float]:
    size = int(re.search(rf"^let {name} = vector\((\d+)\) \* 0$", text, re.MULTILINE).group(1))
    values = [0.0] * size
    for index, value in re.findall(rf"^let {name}\[(\d+)\] = (\S+)$", text, re.MULTILINE):
        values[int(index)] = float(value)
    return values[:-1]


@pytest.mark.parametrize("arc_type, render", [("combinational", render_bench),
                                              ("three_state_enable", three_state.render_three_state)])
def test_every_sweep_has_its_own_loads(tmp_path, arc_type, render):
    # Sweeps in deck order: -40 C 1.44 V, -40 C 1.60 V, 100 C 1.44 V, 100 C 1.60 V
    offsets = (0.0047, 0.0049, 0.0051, 0.0053)
    bench = ebufn_bench(tmp_path, arc_type, [0.008, 0.02], offsets)
    text = render(bench).read_text()
    expected = [(load - offset) * 1e-12 for offset in offsets for load in (0.008, 0.02)]
    assert deck_vector(text, "loads") == pytest.approx(expected, rel=1e-9)
    assert "let kload = (it * nsupplies + iv) * nloads + il" in text
    assert "let cnow = loads[kload]" in text


def test_an_empty_offset_list_takes_the_plans_offset(tmp_path):
    bench = ebufn_bench(tmp_path, "combinational", [0.008, 0.02], ())
    bench.plan.load_offset = 0.005
    assert bench.deck_loads() == pytest.approx(np.array([[0.003, 0.015]] * 4) * 1e-12, rel=1e-9)


def test_a_deck_load_below_zero_fails(tmp_path):
    # 0.0052 pF of index against 0.0053 pF of Z at 100 C and 1.60 V
    bench = ebufn_bench(tmp_path, "combinational", [0.0052, 0.02], (0.0047, 0.0049, 0.0051, 0.0053))
    with pytest.raises(CharacteriseError, match=r"at 100 C 1\.600 V: load index 0\.0052 is below the output's own "
                                                r"capacitance 0\.0053, so the deck load would be negative"):
        bench.deck_loads()
    with pytest.raises(CharacteriseError, match="4 sweeps"):
        ebufn_bench(tmp_path, "combinational", [0.008], (0.0047,)).deck_loads()


def test_direct_deck_loads_each_sweep_with_the_kit_z_there(tmp_path, monkeypatch):
    kit = open_kit()
    cell = kit.cell_name("ebufn_4")
    _, library = corner_library(kit, "ss_n40C_1v44", ["ebufn_4"])
    arc = next(arc for arc in build_arcs(library[cell]) if arc.timing_type == "three_state_enable")
    seen = []
    monkeypatch.setattr(sweeps, "run_with_rerun", lambda bench, results: seen.append(bench))
    temps, supplies = (-40.0, 25.0), (1.44, 1.52)
    sweeps.direct_deck(kit, "ss", temps, supplies, "ebufn_4", arc, [0.05], [0.008], NETLISTS, tmp_path)
    [bench] = seen
    z = {(temp, vdd): kit_pin_capacitance(kit, "ss", "ebufn_4", "Z", temp, vdd, 1e-12)
         for temp in temps for vdd in supplies}
    assert len(set(z.values())) == 4
    assert bench.deck_loads()[:, 0] == pytest.approx([(0.008 - z[key]) * 1e-12 for key in z], rel=1e-9)
    shipped = read_cells(kit.liberty("ss_n40C_1v44"), [cell])[cell].pins["Z"].capacitance
    assert bench.deck_loads()[0, 0] == pytest.approx((0.008 - shipped) * 1e-12, rel=1e-9)


# ---------------------------------------------------------------------------
# Second simulation of one A to Z point
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_a_to_z_against_a_hand_written_meas_deck(tmp_path):
    # ss, -40 C, 1.52 V, between the shipped 1.44 and 1.60 V corners; the load
    # index is the second point of ss_n40C_1v44, and the deck places the index
    # less the kit's Z there, taken halfway between the two corners' values
    kit = open_kit()
    cell = kit.cell_name("ebufn_4")
    lower = read_cells(kit.liberty("ss_n40C_1v44"), [cell])[cell]
    upper = read_cells(kit.liberty("ss_n40C_1v60"), [cell])[cell]
    arc = next(arc for arc in build_arcs(lower) if arc.related_pin == "A")
    index = float(matching_timing(lower, arc).table("cell_rise").index_2[1])
    slew = 0.05
    found = sweeps.direct_deck(kit, "ss", (-40.0,), (1.52,), "ebufn_4", arc, [slew], [index], NETLISTS,
                                     tmp_path / "build")
    assert found.holes == []
    direct = float(found.delay[0, 0, 0, 0, 0, 0])

    header = read_header(kit.liberty("ss_n40C_1v44"))
    load = (index - (lower.pins["Z"].capacitance + upper.pins["Z"].capacitance) / 2) * 1e-12
    ramp = slew * 1e-9 / (0.8 - 0.2)
    assert header.thresholds.slew_lower_rise == 0.2 and header.thresholds.slew_upper_rise == 0.8
    fields = {
        "MODELS": str(kit.model_library()), "NETLIST": str(NETLISTS / f"{cell}.spice"),
        "RAMP_END": f"{100e-12 + ramp:.6e}", "HALF": "0.76", "VDD": "1.52", "TEMP": "-40",
        "LOAD": f"{load:.6e}", "STOP": f"{100e-12 + ramp + 1.5e-9:.6e}",
    }
    [hand] = hand_deck(tmp_path, "ebufn_4_meas.sp", fields)
    assert abs(hand - direct) <= 0.5 * PS, f"hand {hand / PS:.3f} ps, project {direct / PS:.3f} ps"
