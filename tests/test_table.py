# ---------------------------------------------------------------------------
# test_table.py    table lookup against hand calculations
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from scaling_audit.table import Table, TableError, lookup, lookup_many

# Slew index 1, 2, 4 and load index 10, 20, 40, with corners 1, 4, 5, 12
GRID = Table(
    index_1=np.array([1.0, 2.0, 4.0]),
    index_2=np.array([10.0, 20.0, 40.0]),
    values=np.array([
        [1.0, 2.0,  4.0],
        [3.0, 5.0,  8.0],
        [5.0, 7.0, 12.0],
    ]),
)


# ---------------------------------------------------------------------------
# Two-dimensional
# ---------------------------------------------------------------------------

def test_grid_points():
    assert lookup(GRID, 1.0, 10.0) == pytest.approx(1.0)
    assert lookup(GRID, 2.0, 20.0) == pytest.approx(5.0)
    assert lookup(GRID, 4.0, 40.0) == pytest.approx(12.0)


def test_inside_first_interval():
    # u = (1.5-1)/(2-1) = 0.5, v = (15-10)/(20-10) = 0.5
    # 0.25*1 + 0.25*2 + 0.25*3 + 0.25*5 = 2.75
    assert lookup(GRID, 1.5, 15.0) == pytest.approx(2.75)


def test_inside_last_interval():
    # u = (3-2)/(4-2) = 0.5, v = (30-20)/(40-20) = 0.5
    # 0.25*5 + 0.25*8 + 0.25*7 + 0.25*12 = 8.0
    assert lookup(GRID, 3.0, 30.0) == pytest.approx(8.0)


def test_uneven_fractions():
    # Slews 1 and 2, loads 20 and 40: u = (1.25-1)/1 = 0.25, v = (35-20)/20 = 0.75
    # 0.75*0.25*2 + 0.75*0.75*4 + 0.25*0.25*5 + 0.25*0.75*8
    # = 0.375 + 2.25 + 0.3125 + 1.5 = 4.4375
    assert lookup(GRID, 1.25, 35.0) == pytest.approx(4.4375)


def test_past_last_point_both_axes():
    # Last intervals: u = (5-2)/(4-2) = 1.5, v = (50-20)/(40-20) = 1.5
    # (-0.5)(-0.5)*5 + (-0.5)(1.5)*8 + (1.5)(-0.5)*7 + (1.5)(1.5)*12
    # = 1.25 - 6 - 5.25 + 27 = 17.0
    assert lookup(GRID, 5.0, 50.0) == pytest.approx(17.0)


def test_below_first_point_both_axes():
    # First intervals: u = (0.5-1)/(2-1) = -0.5, v = (5-10)/(20-10) = -0.5
    # (1.5)(1.5)*1 + (1.5)(-0.5)*2 + (-0.5)(1.5)*3 + (-0.5)(-0.5)*5
    # = 2.25 - 1.5 - 2.25 + 1.25 = -0.25
    assert lookup(GRID, 0.5, 5.0) == pytest.approx(-0.25)


def test_below_on_slew_past_on_load():
    # Slews 1 and 2, loads 20 and 40: u = (0.5-1)/1 = -0.5, v = (50-20)/20 = 1.5
    # (1.5)(-0.5)*2 + (1.5)(1.5)*4 + (-0.5)(-0.5)*5 + (-0.5)(1.5)*8
    # = -1.5 + 9 + 1.25 - 6 = 2.75
    assert lookup(GRID, 0.5, 50.0) == pytest.approx(2.75)


def test_past_on_slew_only():
    # Slews 2 and 4, loads 10 and 20: u = (6-2)/(4-2) = 2, v = 0
    # (1-2)*3 + 2*5 = 7
    assert lookup(GRID, 6.0, 10.0) == pytest.approx(7.0)


def test_many_matches_single():
    slews = np.array([0.5, 1.5, 3.0, 5.0])
    loads = np.array([5.0, 15.0, 30.0, 50.0])
    expected = [lookup(GRID, slew, load) for slew, load in zip(slews, loads)]
    assert lookup_many(GRID, slews, loads) == pytest.approx(expected)


# ---------------------------------------------------------------------------
# One-dimensional
# ---------------------------------------------------------------------------

def test_one_dimensional_on_load():
    ramp = Table(np.array([1.0, 2.0, 4.0]), None, np.array([10.0, 20.0, 50.0]), axis="load")
    # Slew is ignored. Inside: 20 + (3-2)/(4-2)*(50-20) = 35
    assert lookup(ramp, 99.0, 3.0) == pytest.approx(35.0)
    # Past: 20 + (6-2)/2*30 = 80, below: 10 + (0-1)/1*10 = 0
    assert lookup(ramp, 0.0, 6.0) == pytest.approx(80.0)
    assert lookup(ramp, 0.0, 0.0) == pytest.approx(0.0)


def test_one_dimensional_on_slew():
    ramp = Table(np.array([1.0, 3.0]), None, np.array([2.0, 6.0]))
    # 2 + (4-1)/(3-1)*4 = 8
    assert lookup(ramp, 4.0, 123.0) == pytest.approx(8.0)


# ---------------------------------------------------------------------------
# Bad tables
# ---------------------------------------------------------------------------

def test_single_point_axis_fails():
    table = Table(np.array([1.0]), np.array([10.0, 20.0]), np.array([[1.0, 2.0]]))
    with pytest.raises(TableError, match="index_1 has a single point"):
        lookup(table, 1.0, 15.0)


def test_single_point_load_axis_fails():
    table = Table(np.array([1.0, 2.0]), np.array([10.0]), np.array([[1.0], [2.0]]))
    with pytest.raises(TableError, match="index_2 has a single point"):
        lookup(table, 1.5, 10.0)


def test_unsorted_index_fails():
    with pytest.raises(TableError, match="index_1 is not strictly increasing"):
        Table(np.array([1.0, 4.0, 2.0]), np.array([10.0, 20.0]), np.ones((3, 2)))
    with pytest.raises(TableError, match="index_2 is not strictly increasing"):
        Table(np.array([1.0, 2.0]), np.array([20.0, 20.0]), np.ones((2, 2)))


def test_shape_mismatch_fails():
    with pytest.raises(TableError, match="rows have 2 entries, index_2 has 3"):
        Table(np.array([1.0, 2.0]), np.array([1.0, 2.0, 3.0]), np.ones((2, 2)))
    with pytest.raises(TableError, match="values have 3 rows, index_1 has 2"):
        Table(np.array([1.0, 2.0]), np.array([1.0, 2.0]), np.ones((3, 2)))


def test_nan_value_fails():
    values = np.ones((2, 2))
    values[1, 0] = np.nan
    with pytest.raises(TableError, match="non-finite"):
        Table(np.array([1.0, 2.0]), np.array([1.0, 2.0]), values)


def test_nan_point_fails():
    with pytest.raises(TableError, match="not finite"):
        lookup(GRID, np.nan, 10.0)
