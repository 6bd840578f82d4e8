# ---------------------------------------------------------------------------
# test_measure.py    crossing, delay, slew and settling tests
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scaling_audit.liberty.read import Thresholds, read_header
from scaling_audit.measure import MeasureError, crossings, levels, measure_edge, settled
from conftest import apply_fault, copy_test, tree_copy

REPOSITORY = Path(__file__).resolve().parent.parent
HEADER_40PCT = REPOSITORY / "tests" / "cases" / "header_40pct.lib"
FAULT = REPOSITORY / "tests" / "faults" / "fixed_half_threshold.patch"

NS = 1e-9

# Every fraction differs, so a field taken from the wrong edge or pin changes the answer
DISTINCT = Thresholds(
    input_rise=0.35, input_fall=0.45,
    output_rise=0.55, output_fall=0.65,
    slew_lower_rise=0.20, slew_upper_rise=0.80,
    slew_lower_fall=0.25, slew_upper_fall=0.75,
    derate=0.8,
)


def pwl(points, stop, count=2001):
    """Sample a piecewise-linear waveform, given as (ns, V) corners, on a uniform grid."""
    time = np.linspace(0.0, stop * NS, count)
    corners_t = [t * NS for t, _ in points]
    corners_v = [v for _, v in points]
    return time, np.interp(time, corners_t, corners_v)


def ns(value):
    """Expected time in nanoseconds, compared to 1 part in 1e9."""
    return pytest.approx(value * NS, rel=1e-9, abs=0)


def header_thresholds():
    return read_header(HEADER_40PCT).thresholds


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def test_crossings_of_a_known_pulse():
    # Corners 0 V at 0 and 1 ns, 1.8 V at 3 and 4 ns, 0 V at 6 ns; level 0.45 V
    #   rise: 1 + (0.45 - 0) / (1.8 - 0) x (3 - 1) = 1 + 0.25 x 2 = 1.5 ns
    #   fall: 4 + (0.45 - 1.8) / (0 - 1.8) x (6 - 4) = 4 + 0.75 x 2 = 5.5 ns
    time = np.array([0.0, 1.0, 3.0, 4.0, 6.0]) * NS
    wave = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    found = crossings(time, wave, 0.45)
    assert [direction for _, direction in found] == ["rise", "fall"]
    assert found[0][0] == ns(1.5)
    assert found[1][0] == ns(5.5)


def test_crossing_on_a_sample():
    time = np.array([0.0, 1.0, 2.0]) * NS
    found = crossings(time, [0.0, 0.9, 1.8], 0.9)
    assert found == [(ns(1.0), "rise")]


def test_no_crossing():
    time = np.array([0.0, 1.0, 2.0]) * NS
    assert crossings(time, [0.0, 0.8, 0.89], 0.9) == []


@pytest.mark.parametrize("time, wave, message", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], "does not increase"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], "does not increase"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], "not all finite"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "shapes differ"),
    ([0.0], [0.0], "at least 2"),
    ([0.0, 1.0], [0.0, 1.0 + 1.0j], "complex"),
], ids=["repeated-time", "backward-time", "nan", "length", "one-sample", "complex"])
def test_garbled_samples(time, wave, message):
    with pytest.raises(MeasureError, match=message):
        crossings(time, wave, 0.5)


# ---------------------------------------------------------------------------
# Header with 40% delay and 30/70% slew thresholds
# ---------------------------------------------------------------------------

# Input rises 0 to 1.8 V from 1.0 to 2.0 ns and falls from 6.0 to 6.5 ns.
# Output falls 1.8 to 0 V from 1.5 to 3.5 ns and rises from 6.2 to 7.2 ns.
INPUT_PULSE = [(0.0, 0.0), (1.0, 0.0), (2.0, 1.8), (6.0, 1.8), (6.5, 0.0), (9.0, 0.0)]
OUTPUT_PULSE = [(0.0, 1.8), (1.5, 1.8), (3.5, 0.0), (6.2, 0.0), (7.2, 1.8), (9.0, 1.8)]


def test_header_40pct():
    thresholds = header_thresholds()
    time, v_in = pwl(INPUT_PULSE, 9.0)
    _, v_out = pwl(OUTPUT_PULSE, 9.0)

    # Falling output, levels 0.4 x 1.8 = 0.72 V, 0.3 x 1.8 = 0.54 V and 0.7 x 1.8 = 1.26 V
    #   input at 0.72 V:  1.0 + 0.72 / 1.8 x 1.0         = 1.4 ns
    #   output at 0.72 V: 1.5 + (1.8 - 0.72) / 1.8 x 2.0 = 2.7 ns, delay 2.7 - 1.4 = 1.3 ns
    #   output at 1.26 V: 1.5 + (1.8 - 1.26) / 1.8 x 2.0 = 2.1 ns
    #   output at 0.54 V: 1.5 + (1.8 - 0.54) / 1.8 x 2.0 = 2.9 ns, slew (2.9 - 2.1) / 0.5 = 1.6 ns
    fall = measure_edge(time, v_in, v_out, 1.8, thresholds, "rise", "fall", 1.0 * NS, 5.0 * NS)
    assert fall.delay == ns(1.3)
    assert fall.slew == ns(1.6)
    assert fall.t_in == ns(1.4)
    assert fall.t_out == ns(2.7)

    # Rising output
    #   input at 0.72 V:  6.0 + (1.8 - 0.72) / 1.8 x 0.5 = 6.3 ns
    #   output at 0.72 V: 6.2 + 0.72 / 1.8 x 1.0         = 6.6 ns, delay 6.6 - 6.3 = 0.3 ns
    #   output at 0.54 V: 6.2 + 0.54 / 1.8 x 1.0         = 6.5 ns
    #   output at 1.26 V: 6.2 + 1.26 / 1.8 x 1.0         = 6.9 ns, slew (6.9 - 6.5) / 0.5 = 0.8 ns
    rise = measure_edge(time, v_in, v_out, 1.8, thresholds, "fall", "rise", 6.0 * NS, 9.0 * NS)
    assert rise.delay == ns(0.3)
    assert rise.slew == ns(0.8)
    assert rise.t_in == ns(6.3)
    assert rise.t_out == ns(6.6)


def test_header_levels():
    level = levels(header_thresholds(), 1.8, "rise", "fall")
    assert (level.input, level.output, level.lower, level.upper) == pytest.approx((0.72, 0.72, 0.54, 1.26), rel=1e-12)


def test_negative_delay_kept():
    # Slow input ramp 1.0 to 3.0 ns, fast output fall 1.2 to 1.4 ns
    #   input at 0.72 V:  1.0 + 0.72 / 1.8 x 2.0         = 1.8 ns
    #   output at 0.72 V: 1.2 + (1.8 - 0.72) / 1.8 x 0.2 = 1.32 ns, delay 1.32 - 1.8 = -0.48 ns
    #   slew: 1.26 V at 1.26 ns, 0.54 V at 1.34 ns, (1.34 - 1.26) / 0.5 = 0.16 ns
    time, v_in = pwl([(0.0, 0.0), (1.0, 0.0), (3.0, 1.8), (5.0, 1.8)], 5.0)
    _, v_out = pwl([(0.0, 1.8), (1.2, 1.8), (1.4, 0.0), (5.0, 0.0)], 5.0)
    edge = measure_edge(time, v_in, v_out, 1.8, header_thresholds(), "rise", "fall", 1.0 * NS, 5.0 * NS)
    assert edge.delay == ns(-0.48)
    assert edge.slew == ns(0.16)

    # A window opened after the output crossing (1.32 ns) loses the edge
    with pytest.raises(MeasureError, match="output never crosses 0.72 V"):
        measure_edge(time, v_in, v_out, 1.8, header_thresholds(), "rise", "fall", 1.33 * NS, 5.0 * NS)


# ---------------------------------------------------------------------------
# Every threshold field on its own edge
# ---------------------------------------------------------------------------

# Supply 1 V; input rises 1 to 2 ns and falls 5 to 6 ns; output falls 2 to 4 ns and rises 6 to 8 ns
DISTINCT_INPUT = [(0.0, 0.0), (1.0, 0.0), (2.0, 1.0), (5.0, 1.0), (6.0, 0.0), (9.0, 0.0)]
DISTINCT_OUTPUT = [(0.0, 1.0), (2.0, 1.0), (4.0, 0.0), (6.0, 0.0), (8.0, 1.0), (9.0, 1.0)]


def test_distinct_thresholds_falling_output():
    # input_rise 0.35:  1 + 0.35          = 1.35 ns
    # output_fall 0.65: 2 + 0.35 x 2      = 2.7 ns, delay 1.35 ns
    # slew_upper_fall 0.75 at 2 + 0.25 x 2 = 2.5 ns, slew_lower_fall 0.25 at 2 + 0.75 x 2 = 3.5 ns
    # slew (3.5 - 2.5) / 0.8 = 1.25 ns
    time, v_in = pwl(DISTINCT_INPUT, 9.0)
    _, v_out = pwl(DISTINCT_OUTPUT, 9.0)
    edge = measure_edge(time, v_in, v_out, 1.0, DISTINCT, "rise", "fall", 1.0 * NS, 5.0 * NS)
    assert edge.t_in == ns(1.35)
    assert edge.t_out == ns(2.7)
    assert edge.delay == ns(1.35)
    assert edge.slew == ns(1.25)


def test_distinct_thresholds_rising_output():
    # input_fall 0.45:  5 + 0.55          = 5.55 ns
    # output_rise 0.55: 6 + 0.55 x 2      = 7.1 ns, delay 1.55 ns
    # slew_lower_rise 0.2 at 6.4 ns, slew_upper_rise 0.8 at 7.6 ns, slew (7.6 - 6.4) / 0.8 = 1.5 ns
    time, v_in = pwl(DISTINCT_INPUT, 9.0)
    _, v_out = pwl(DISTINCT_OUTPUT, 9.0)
    edge = measure_edge(time, v_in, v_out, 1.0, DISTINCT, "fall", "rise", 5.0 * NS, 9.0 * NS)
    assert edge.t_in == ns(5.55)
    assert edge.t_out == ns(7.1)
    assert edge.delay == ns(1.55)
    assert edge.slew == ns(1.5)


# ---------------------------------------------------------------------------
# Failed points
# ---------------------------------------------------------------------------

def test_output_never_crosses():
    time, v_in = pwl(INPUT_PULSE, 9.0)
    v_out = np.full_like(time, 1.8)
    with pytest.raises(MeasureError, match="output never crosses 0.72 V"):
        measure_edge(time, v_in, v_out, 1.8, header_thresholds(), "rise", "fall", 1.0 * NS, 5.0 * NS)


def test_input_never_crosses():
    time, v_out = pwl(OUTPUT_PULSE, 9.0)
    v_in = np.full_like(time, 0.71)
    with pytest.raises(MeasureError, match="input never crosses 0.72 V"):
        measure_edge(time, v_in, v_out, 1.8, header_thresholds(), "rise", "fall", 1.0 * NS, 5.0 * NS)


def test_output_double_crossing():
    # Output falls through 0.72 V at 2.7 ns, bounces to 1.0 V at 3.0 ns and falls again
    time, v_in = pwl(INPUT_PULSE, 9.0)
    _, v_out = pwl([(0.0, 1.8), (1.5, 1.8), (2.9, 0.54), (3.0, 1.0), (3.5, 0.0), (9.0, 0.0)], 9.0)
    with pytest.raises(MeasureError, match="output crosses 0.72 V 3 times"):
        measure_edge(time, v_in, v_out, 1.8, header_thresholds(), "rise", "fall", 1.0 * NS, 5.0 * NS)


def test_output_wrong_direction():
    # Output rises inside the window where the arc expects a fall
    time, v_in = pwl(INPUT_PULSE, 9.0)
    _, v_out = pwl([(0.0, 0.0), (1.5, 0.0), (3.5, 1.8), (9.0, 1.8)], 9.0)
    with pytest.raises(MeasureError, match="output crosses 0.72 V in a rise .* a fall was expected"):
        measure_edge(time, v_in, v_out, 1.8, header_thresholds(), "rise", "fall", 1.0 * NS, 5.0 * NS)


def test_input_wrong_direction():
    time, v_in = pwl(INPUT_PULSE, 9.0)
    _, v_out = pwl(OUTPUT_PULSE, 9.0)
    with pytest.raises(MeasureError, match="input crosses 0.72 V in a rise .* a fall was expected"):
        measure_edge(time, v_in, v_out, 1.8, header_thresholds(), "fall", "fall", 1.0 * NS, 5.0 * NS)


def test_window_stop_around_last_crossing():
    # The last crossing of the falling edge is the 0.54 V slew level at 2.9 ns
    time, v_in = pwl(INPUT_PULSE, 9.0)
    _, v_out = pwl(OUTPUT_PULSE, 9.0)
    edge = measure_edge(time, v_in, v_out, 1.8, header_thresholds(), "rise", "fall", 1.0 * NS, 2.901 * NS)
    assert edge.slew == ns(1.6)
    with pytest.raises(MeasureError, match=r"output \(slew lower\) never crosses 0.54 V"):
        measure_edge(time, v_in, v_out, 1.8, header_thresholds(), "rise", "fall", 1.0 * NS, 2.899 * NS)


def test_window_outside_simulation():
    time, v_in = pwl(INPUT_PULSE, 9.0)
    _, v_out = pwl(OUTPUT_PULSE, 9.0)
    with pytest.raises(MeasureError, match="lies outside the simulated"):
        measure_edge(time, v_in, v_out, 1.8, header_thresholds(), "rise", "fall", 1.0 * NS, 9.001 * NS)
    with pytest.raises(MeasureError, match="not before its stop"):
        measure_edge(time, v_in, v_out, 1.8, header_thresholds(), "rise", "fall", 5.0 * NS, 5.0 * NS)


@pytest.mark.parametrize("change, message", [
    ({"slew_lower_fall": 0.7}, "not in increasing order"),
    ({"slew_upper_fall": 0.3}, "not in increasing order"),
    ({"output_fall": 1.0}, "between 0 and 1"),
    ({"input_rise": 0.0}, "between 0 and 1"),
    ({"derate": 0.0}, "outside"),
    ({"derate": 1.001}, "outside"),
], ids=["lower-equals-upper", "upper-below-lower", "output-one", "input-zero", "derate-zero", "derate-above-one"])
def test_bad_thresholds(change, message):
    thresholds = Thresholds(**{**header_thresholds().__dict__, **change})
    with pytest.raises(MeasureError, match=message):
        levels(thresholds, 1.8, "rise", "fall")


@pytest.mark.parametrize("vdd, input_edge, output_edge, message", [
    (1.8, "up", "fall", "input edge must be rise or fall"),
    (1.8, "rise", "Fall", "output edge must be rise or fall"),
    (0.0, "rise", "fall", "not positive"),
])
def test_bad_arguments(vdd, input_edge, output_edge, message):
    with pytest.raises(MeasureError, match=message):
        levels(header_thresholds(), vdd, input_edge, output_edge)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("target, value, expected", [
    (0.0, 0.0179, True),
    (0.0, 0.0181, False),
    (0.0, -0.0181, False),
    (1.8, 1.8 - 0.0179, True),
    (1.8, 1.8 - 0.0181, False),
    (1.8, 1.8 + 0.0181, False),
])
def test_settled_band(target, value, expected):
    # Band is 1% of 1.8 V = 18 mV; the value is reached at 2 ns on a ramp from 1.0 V at 1 ns
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    wave = np.array([1.0, 1.0, value, value])
    assert settled(time, wave, target, 1.8, 2.5 * NS) is expected
    assert settled(time, wave, target, 1.8, 1.5 * NS) is False


def test_settled_outside_simulation():
    time = np.array([0.0, 1.0]) * NS
    with pytest.raises(MeasureError, match="lies outside the simulated"):
        settled(time, [0.0, 0.0], 0.0, 1.8, 1.001 * NS)


# ---------------------------------------------------------------------------
# Planted fault: fixed 50% delay threshold
# ---------------------------------------------------------------------------

def _run_header_test(folder: Path) -> subprocess.CompletedProcess:
    return copy_test(folder, "tests/test_measure.py", "header_40pct")


def test_fixed_half_threshold_fault_fails_on_value(tmp_path):
    tree_copy(tmp_path)

    # The copy, not the working tree, must be the package under test
    where = subprocess.run([sys.executable, "-c", "import scaling_audit.measure as m; print(m.__file__)"],
                           cwd=tmp_path, capture_output=True, text=True, check=True)
    assert Path(where.stdout.strip()).is_relative_to(tmp_path)

    clean = _run_header_test(tmp_path)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert "1 passed" in clean.stdout

    apply_fault(tmp_path, FAULT)

    faulty = _run_header_test(tmp_path)
    assert faulty.returncode == 1, faulty.stdout + faulty.stderr
    assert "1 failed" in faulty.stdout
    assert "MeasureError" not in faulty.stdout

    # At 50% the falling edge's delay is 2.5 - 1.5 = 1.0 ns against the expected 1.3 ns
    assert "E       assert" in faulty.stdout
    assert "== 1.3e-09 ±" in faulty.stdout
