# ---------------------------------------------------------------------------
# test_liberty_read.py    Liberty header and cell reader
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from scaling_audit.cells import CELLS
from scaling_audit.kit import KitError, open_kit
from scaling_audit.liberty import LibertyError, read_cells, read_header
from scaling_audit.liberty.read import TABLE_KINDS, read_library

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "header_good.lib"
SMALL = CASES / "liberty_cells.lib"


# ---------------------------------------------------------------------------
# Shipped library
# ---------------------------------------------------------------------------

def test_shipped_typical_header():
    header = read_header(open_kit().liberty("tt_025C_1v80"))
    limits = header.thresholds
    assert header.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert (limits.input_rise, limits.input_fall) == pytest.approx((0.5, 0.5))
    assert (limits.output_rise, limits.output_fall) == pytest.approx((0.5, 0.5))
    assert (limits.slew_lower_rise, limits.slew_upper_rise) == pytest.approx((0.2, 0.8))
    assert (limits.slew_lower_fall, limits.slew_upper_fall) == pytest.approx((0.2, 0.8))
    assert limits.derate == pytest.approx(1.0)
    assert header.time_unit == pytest.approx(1e-9)
    assert header.capacitance_unit == pytest.approx(1e-12)
    assert header.voltage_unit == pytest.approx(1.0)
    assert header.current_unit == pytest.approx(1e-3)
    assert header.leakage_power_unit == pytest.approx(1e-9)
    assert header.pulling_resistance_unit == pytest.approx(1e3)
    assert header.nom_voltage == pytest.approx(1.8)
    assert header.nom_temperature == pytest.approx(25.0)


def test_shipped_slow_cells_load():
    kit = open_kit()
    header, cells = read_library(kit, "ss_100C_1v60", CELLS)
    assert header.nom_temperature == pytest.approx(100.0)
    assert header.nom_voltage == pytest.approx(1.6)
    assert sorted(cells) == sorted(kit.cell_name(cell) for cell in CELLS)
    for cell in cells.values():
        assert cell.area > 0
        outputs = [pin for pin in cell.pins.values() if pin.direction == "output"]
        assert outputs and all(pin.function for pin in outputs)
        assert cell.timings
        for timing in cell.timings:
            # Setup and hold carry their two constraint tables, pulse width none
            if timing.timing_type in ("setup_rising", "hold_rising"):
                assert sorted(timing.tables) == ["fall_constraint", "rise_constraint"]
                continue
            if timing.timing_type not in (None, "combinational", "rising_edge", "three_state_enable",
                                          "three_state_disable"):
                assert not timing.tables
                continue
            if timing.timing_type == "three_state_disable":
                # A released output's transitions are scalar
                assert sorted(timing.tables) == ["cell_fall", "cell_rise"]
                assert sorted(timing.scalars) == ["fall_transition", "rise_transition"]
            else:
                assert sorted(timing.tables) == sorted(TABLE_KINDS)
            for table in timing.tables.values():
                assert table.dimensions == 2
                assert len(table.index_1) >= 2 and len(table.index_2) >= 2
                assert np.all(np.diff(table.index_1) > 0) and np.all(np.diff(table.index_2) > 0)
                assert table.shape == (len(table.index_1), len(table.index_2))


def test_shipped_cell_missing():
    path = open_kit().liberty("tt_025C_1v80")
    with pytest.raises(LibertyError, match=r"tt_025C_1v80\.lib: cell sky130_fd_sc_hd__nokit_1 is not in the file"):
        read_cells(path, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nokit_1"])


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        open_kit("nokit")


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

def test_header_units_and_thresholds():
    header = read_header(GOOD)
    limits = header.thresholds
    assert header.name == "header_good"
    assert (limits.input_rise, limits.input_fall) == pytest.approx((0.45, 0.55))
    assert (limits.output_rise, limits.output_fall) == pytest.approx((0.40, 0.60))
    assert (limits.slew_lower_rise, limits.slew_upper_rise) == pytest.approx((0.10, 0.90))
    assert (limits.slew_lower_fall, limits.slew_upper_fall) == pytest.approx((0.30, 0.70))
    assert limits.derate == pytest.approx(0.5)
    assert header.time_unit == pytest.approx(1e-12)
    assert header.capacitance_unit == pytest.approx(1e-15)
    assert header.voltage_unit == pytest.approx(1e-3)
    assert header.current_unit == pytest.approx(1e-6)
    assert header.leakage_power_unit == pytest.approx(1e-12)
    assert header.pulling_resistance_unit == pytest.approx(1.0)
    assert header.nom_temperature == pytest.approx(-12.5)
    assert header.nom_voltage == pytest.approx(1500.0)


def test_header_missing_threshold():
    path = CASES / "header_no_slew_upper_fall.lib"
    with pytest.raises(LibertyError, match=r"header_no_slew_upper_fall\.lib: attribute slew_upper_threshold_pct_fall is missing"):
        read_header(path)


def test_header_garbled_derate():
    path = CASES / "header_bad_derate.lib"
    with pytest.raises(LibertyError, match=r"header_bad_derate\.lib: attribute slew_derate_from_library is not a number"):
        read_header(path)


@pytest.mark.parametrize("attribute", ["nom_voltage", "nom_temperature", "nom_process", "time_unit",
                                       "voltage_unit", "current_unit", "leakage_power_unit",
                                       "pulling_resistance_unit", "capacitive_load_unit",
                                       "input_threshold_pct_rise", "output_threshold_pct_fall"])
def test_header_missing_attribute(tmp_path, attribute):
    text = GOOD.read_text()
    lines = [line for line in text.splitlines() if line.strip().startswith(attribute)]
    assert len(lines) == 1
    path = tmp_path / "header_variant.lib"
    path.write_text(text.replace(lines[0] + "\n", ""))
    with pytest.raises(LibertyError, match=f"attribute {attribute} is missing"):
        read_header(path)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ps";', 'time_unit : "1parsec";', "time_unit is not a s unit"),
    ('time_unit : "1ps";', 'time_unit : "1pV";', "time_unit is not a s unit"),
    ('voltage_unit : "1mV";', 'voltage_unit : "1xV";', "voltage_unit is not a V unit"),
    ('capacitive_load_unit(1.0, "ff");', 'capacitive_load_unit(1.0, "fH");', "capacitive_load_unit has unknown unit"),
    ("nom_voltage : 1500.0;", "nom_voltage : 1.5x;", "nom_voltage is not a number"),
])
def test_header_garbled_units(edited_copy, old, new, message):
    with pytest.raises(LibertyError, match=message):
        read_header(edited_copy(GOOD, old, new))


def test_header_threshold_limits(edited_copy):
    # 0 < percent < 100, lower slew threshold below upper, derate above 0
    with pytest.raises(LibertyError, match="input_threshold_pct_rise = 100.0 is outside"):
        read_header(edited_copy(GOOD, "input_threshold_pct_rise : 45.0;", "input_threshold_pct_rise : 100.0;"))
    with pytest.raises(LibertyError, match="output_threshold_pct_rise = 0.0 is outside"):
        read_header(edited_copy(GOOD, "output_threshold_pct_rise : 40.0;", "output_threshold_pct_rise : 0.0;"))
    with pytest.raises(LibertyError, match="slew_lower_threshold_pct_fall is not below"):
        read_header(edited_copy(GOOD, "slew_lower_threshold_pct_fall : 30.0;", "slew_lower_threshold_pct_fall : 70.0;"))
    with pytest.raises(LibertyError, match="slew_derate_from_library = 0.0 is not positive"):
        read_header(edited_copy(GOOD, "slew_derate_from_library : 0.5;", "slew_derate_from_library : 0.0;"))

    # Just inside each limit
    header = read_header(edited_copy(GOOD, "slew_lower_threshold_pct_fall : 30.0;", "slew_lower_threshold_pct_fall : 69.9;"))
    assert header.thresholds.slew_lower_fall == pytest.approx(0.699)


def test_header_repeated_attribute(edited_copy):
    path = edited_copy(GOOD, "nom_process : 1.0;", "nom_process : 1.0;\n    nom_process : 2.0;")
    with pytest.raises(LibertyError, match="nom_process is given 2 times"):
        read_header(path)


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="Liberty file missing"):
        read_header(tmp_path / "absent.lib")


def test_unbalanced_braces(tmp_path):
    path = tmp_path / "open.lib"
    path.write_text(GOOD.read_text().rstrip().removesuffix("}"))
    with pytest.raises(LibertyError, match="library group is not closed"):
        read_header(path)


def test_unterminated_string(edited_copy):
    with pytest.raises(LibertyError, match="unterminated string"):
        read_header(edited_copy(GOOD, 'voltage_unit : "1mV";', 'voltage_unit : "1mV;'))


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def test_small_inverter():
    cell = read_cells(SMALL, ["small_inv"])["small_inv"]
    assert cell.area == pytest.approx(2.5)
    assert cell.footprint == "small_inv"
    assert cell.ff is None and cell.latch is None

    pin = cell.pins["A"]
    assert (pin.direction, pin.function, pin.clock) == ("input", None, False)
    assert (pin.capacitance, pin.rise_capacitance, pin.fall_capacitance) == pytest.approx((0.25, 0.5, 0.125))
    assert pin.max_transition == pytest.approx(3.0) and pin.max_capacitance is None
    assert cell.pins["Y"].function == "!A"
    assert cell.pins["Y"].max_capacitance == pytest.approx(2.0)

    (timing,) = cell.timings
    assert (timing.output_pin, timing.related_pin) == ("Y", "A")
    assert (timing.timing_sense, timing.timing_type, timing.when) == ("negative_unate", "combinational", None)
    rise = timing.table("cell_rise")
    assert rise.index_1.tolist() == [0.1, 0.2, 0.4]
    assert rise.index_2.tolist() == [0.01, 0.03]
    assert rise.values.tolist() == [[11, 12], [21, 22], [31, 32]]

    # cell_fall carries no index, so the template supplies it
    fall = timing.table("cell_fall")
    assert fall.index_1.tolist() == [1, 2, 3] and fall.index_2.tolist() == [1, 2]


def test_load_first_template_is_transposed():
    cell = read_cells(SMALL, ["small_buf"])["small_buf"]
    (timing,) = cell.timings
    rise = timing.table("cell_rise")
    # Template rows are loads 1, 2 and columns slews 1, 2, 3
    assert rise.index_1.tolist() == [1, 2, 3]
    assert rise.index_2.tolist() == [1, 2]
    assert rise.values.tolist() == [[1, 4], [2, 5], [3, 6]]

    fall = timing.table("cell_fall")
    assert fall.dimensions == 1 and fall.axis == "load"
    assert fall.values.tolist() == [1, 3, 7, 15]
    assert cell.pins["A"].clock is True

    with pytest.raises(LibertyError, match="small_buf: timing A -> X has no rise_transition table"):
        timing.table("rise_transition")


def test_flop_group():
    cell = read_cells(SMALL, ["small_flop"])["small_flop"]
    assert cell.ff == {"names": "IQ, IQN", "next_state": "D", "clocked_on": "CLK"}
    assert cell.timings == []


def test_short_value_row():
    with pytest.raises(LibertyError, match=r"liberty_cells\.lib: cell small_short_row: pin Y: timing from A: "
                                           r"cell_rise: value row 2 has 1 entries for 2 index_2 points"):
        read_cells(SMALL, ["small_short_row"])


def test_extra_value_row():
    with pytest.raises(LibertyError, match=r"liberty_cells\.lib: cell small_extra_row: pin Y: timing from A: "
                                           r"fall_transition: 4 value rows for 3 index_1 points"):
        read_cells(SMALL, ["small_extra_row"])


def test_garbled_value():
    with pytest.raises(LibertyError, match=r"cell small_bad_number: .* cell_fall: values holds a non-number"):
        read_cells(SMALL, ["small_bad_number"])


def test_unsorted_index():
    with pytest.raises(LibertyError, match=r"cell small_unsorted: .* cell_rise: index_1 is not strictly increasing"):
        read_cells(SMALL, ["small_unsorted"])


def test_cell_missing():
    with pytest.raises(LibertyError, match=r"liberty_cells\.lib: cell small_nand is not in the file"):
        read_cells(SMALL, ["small_inv", "small_nand"])


def test_cell_parse_error_names_line(tmp_path):
    text = SMALL.read_text()
    path = tmp_path / "broken.lib"
    path.write_text(text.replace('area : 2.5;', 'area : : 2.5;'))
    line = text.splitlines().index("        area : 2.5;") + 1
    with pytest.raises(LibertyError, match=f"cell small_inv: line {line}: parse error"):
        read_cells(path, ["small_inv"])


def test_unterminated_comment(edited_copy):
    with pytest.raises(LibertyError, match="unterminated string or comment"):
        read_header(edited_copy(GOOD, "nom_process : 1.0;", "nom_process : 1.0; /* left open"))


def scalar_cell(values: str) -> str:
    """The small library with one more cell whose timing holds a scalar transition."""
    text = SMALL.read_text().rstrip()
    assert text.endswith("}")
    cell = f"""
    cell ("small_scalar") {{
        area : 1.0;
        pin ("A") {{ direction : "input"; capacitance : 0.002; }}
        pin ("Z") {{
            direction : "output";
            function : "A";
            timing () {{
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                rise_transition ("scalar") {{ values ({values}); }}
            }}
        }}
    }}
"""
    return text[:-1] + cell + "}\n"


def test_scalar_table_is_read_as_one_value(tmp_path):
    path = tmp_path / "scalar.lib"
    path.write_text(scalar_cell('"0.25"'))
    (timing,) = read_cells(path, ["small_scalar"])["small_scalar"].timings
    assert timing.scalars == {"rise_transition": 0.25}
    assert timing.tables == {}


def test_scalar_table_with_two_values_fails(tmp_path):
    path = tmp_path / "scalar.lib"
    path.write_text(scalar_cell('"0.25, 0.5"'))
    with pytest.raises(LibertyError, match="rise_transition"):
        read_cells(path, ["small_scalar"])
