# ---------------------------------------------------------------------------
# test_refine.py    index refinement on known tables
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from scaling_audit.refine import KINDS, RefineError, axis_limit, refine

NS = 1e-9
SLEWS = np.array([0.01, 0.1, 0.4, 1.0])
LOADS = np.array([0.001, 0.01, 0.1])


def measuring(function):
    """A measure callback that evaluates function(slew, load) for every table kind."""
    calls = []

    def measure(points):
        calls.append(list(points))
        return {point: {kind: function(*point) for kind in KINDS} for point in points}

    measure.calls = calls
    return measure


def bump(low, high, height):
    """Zero outside (low, high) and at both ends, height at the middle."""
    def shape(slew):
        if not low < slew < high:
            return 0.0
        return height * 4.0 * (slew - low) * (high - slew) / (high - low) ** 2
    return shape


def test_flat_table_gains_no_point():
    # Bilinear in slew and load, so every midpoint is exact
    measure = measuring(lambda s, l: 0.05 + 0.3 * s + 2.0 * l + 1.5 * s * l)
    result = refine(SLEWS, LOADS, measure, NS)
    assert result.ok
    assert result.added_slews == [] and result.added_loads == []
    assert list(result.slews) == list(SLEWS) and list(result.loads) == list(LOADS)
    assert result.rounds == 1


def test_bend_gains_points_in_its_interval_only():
    # A 20 ps bump between the slews 0.1 and 0.4 on a 1 ns delay, far past the 12.5 ps quarter bound
    shape = bump(0.1, 0.4, 0.02)
    result = refine(SLEWS, LOADS, measuring(lambda s, l: 1.0 + 0.2 * s + shape(s)), NS)
    assert result.ok
    assert result.added_loads == []
    assert result.added_slews and all(0.1 < slew < 0.4 for slew in result.added_slews)
    assert set(SLEWS) <= set(result.slews)


def bump_height(ratio):
    # Midpoint error e on a 1 ns base: e / (0.25 x 0.05 x (1 + e)) = ratio
    quarter = 0.25 * 0.05
    return quarter * ratio / (1.0 - quarter * ratio)


def test_just_past_the_quarter_bound_adds_a_point():
    height = bump_height(1.01)
    shape = bump(0.4, 1.0, height)
    assert height > axis_limit(1.0 + height, NS)
    result = refine(SLEWS, LOADS, measuring(lambda s, l: 1.0 + shape(s)), NS)
    assert result.added_slews == [0.7]


def test_just_inside_the_quarter_bound_adds_none():
    height = bump_height(0.99)
    shape = bump(0.4, 1.0, height)
    assert height < axis_limit(1.0 + height, NS)
    result = refine(SLEWS, LOADS, measuring(lambda s, l: 1.0 + shape(s)), NS)
    assert result.added_slews == [] and result.ok


def test_near_zero_delay_is_judged_on_half_a_picosecond():
    # On a 1 ps delay the quarter bound is 0.5 ps, not 1.25% of 1 ps
    assert axis_limit(1e-3, NS) == pytest.approx(0.5e-3)
    assert axis_limit(1.0, NS) == pytest.approx(0.0125)


def test_load_bend_gains_load_points():
    result = refine(SLEWS, LOADS, measuring(lambda s, l: 0.1 + 5.0 * np.sqrt(l)), NS)
    assert result.ok and result.added_loads and result.added_slews == []


def test_limit_on_added_points_gives_the_arc_up():
    # A kink that no finite refinement meets: a step of 100 ps inside one interval
    result = refine(SLEWS, LOADS, measuring(lambda s, l: 1.0 + (0.1 if s > 0.55 else 0.0)), NS, max_added=3)
    assert not result.ok
    worst = result.worst()
    assert worst.where == "slew" and 0.4 < worst.slew < 1.0


def test_missing_measurement_fails():
    def measure(points):
        return {point: {kind: 1.0 for kind in KINDS} for point in points[1:]}
    with pytest.raises(RefineError, match="no value"):
        refine(SLEWS, LOADS, measure, NS)


def test_too_short_axis_fails():
    with pytest.raises(RefineError):
        refine([0.1], LOADS, measuring(lambda s, l: 1.0), NS)
