# Table interpolation tests
import numpy as np
import pytest

from fivmin.liberty import constraint, tables

SLEWS = (1.0, 2.0, 4.0)
LOADS = (10.0, 20.0, 50.0, 100.0)
# Every entry differs, and no plane fits them
TABLE = np.array([[1.0, 2.0, 4.5, 7.0],
                  [1.5, 3.1, 5.0, 9.0],
                  [2.5, 3.9, 7.5, 13.0]])


def by_hand(row, column, x, y):
    a, b = TABLE[row, column], TABLE[row, column + 1]
    c, d = TABLE[row + 1, column], TABLE[row + 1, column + 1]
    return (1 - x) * (1 - y) * a + (1 - x) * y * b + x * (1 - y) * c + x * y * d


def test_grid_points_come_back():
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            assert tables.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(TABLE[row, column])


def test_off_grid_in_both_axes():
    # Slew 1.5 is half way in the first interval, load 30 a third of the way in the second
    assert tables.bilinear(SLEWS, LOADS, TABLE, 1.5, 30.0) == pytest.approx(by_hand(0, 1, 0.5, 1 / 3))


def test_last_interval_in_both_axes():
    # Slew 3.0 is half way in the last interval, load 90 four fifths of the way in the last
    assert tables.bilinear(SLEWS, LOADS, TABLE, 3.0, 90.0) == pytest.approx(by_hand(1, 2, 0.5, 0.8))


def test_axes_are_not_swapped():
    square = np.array([[0.0, 10.0], [1.0, 11.0]])
    assert tables.bilinear((0.0, 1.0), (0.0, 1.0), square, 0.25, 0.0) == pytest.approx(0.25)
    assert tables.bilinear((0.0, 1.0), (0.0, 1.0), square, 0.0, 0.25) == pytest.approx(2.5)


@pytest.mark.parametrize("slew, load", [(0.999, 20.0), (4.001, 20.0), (2.0, 9.99), (2.0, 100.01)])
def test_point_just_outside_fails(slew, load):
    with pytest.raises(tables.TableError, match="outside the table"):
        tables.bilinear(SLEWS, LOADS, TABLE, slew, load)


def test_garbled_tables_fail():
    with pytest.raises(tables.TableError, match="does not fit"):
        tables.bilinear(SLEWS, LOADS, TABLE[:, :3], 2.0, 20.0)
    holed = TABLE.copy()
    holed[1, 1] = np.nan
    with pytest.raises(tables.TableError, match="unmeasured"):
        tables.bilinear(SLEWS, LOADS, holed, 2.0, 20.0)


# A pulse-width table: every entry differs and no line fits them
WIDTH_INDEX = (0.02, 0.5, 1.25, 2.5)
WIDTHS = np.array([110.0, 160.0, 290.0, 520.0])

# A 4 x 4 constraint table crossing zero, every entry different
CONSTRAINT_INDEX = (0.0186, 0.516, 1.263, 2.507)
CONSTRAINTS = np.array([[112.0, 40.0, 1.5, -37.0],
                        [272.0, 186.0, 141.0, 98.0],
                        [392.0, 300.0, 248.0, 199.0],
                        [515.0, 413.0, 357.0, 307.0]])


def test_linear_comes_back_on_the_grid():
    for value, expected in zip(WIDTH_INDEX, WIDTHS):
        assert tables.linear(WIDTH_INDEX, WIDTHS, value) == pytest.approx(expected)


def test_linear_off_the_grid_and_in_the_last_interval():
    # Index 0.26 lies half way in the first interval, 2.0 three fifths of the way in the last
    assert tables.linear(WIDTH_INDEX, WIDTHS, 0.26) == pytest.approx(135.0)
    assert tables.linear(WIDTH_INDEX, WIDTHS, 2.0) == pytest.approx(290.0 + 0.6 * 230.0)


@pytest.mark.parametrize("value", [0.0199, 2.5001])
def test_linear_refuses_a_point_outside(value):
    with pytest.raises(tables.TableError, match="outside the table"):
        tables.linear(WIDTH_INDEX, WIDTHS, value)


def test_linear_refuses_garbled_tables():
    with pytest.raises(tables.TableError, match="does not fit"):
        tables.linear(WIDTH_INDEX, WIDTHS[:3], 1.0)
    holed = WIDTHS.copy()
    holed[2] = np.nan
    with pytest.raises(tables.TableError, match="unmeasured"):
        tables.linear(WIDTH_INDEX, holed, 1.0)


def test_constraint_table_off_the_grid_in_both_axes():
    # Constrained 0.2673 and related 0.2673 sit half way in the first intervals
    value = constraint.interpolate(CONSTRAINTS, CONSTRAINT_INDEX, 0.2673, 0.2673)
    assert value == pytest.approx((112.0 + 40.0 + 272.0 + 186.0) / 4)


def test_constraint_table_rows_are_the_constrained_pin():
    # A quarter along the constrained axis moves down the first column only
    constrained = 0.0186 + 0.25 * (0.516 - 0.0186)
    value = constraint.interpolate(CONSTRAINTS, CONSTRAINT_INDEX, constrained, 0.0186)
    assert value == pytest.approx(112.0 + 0.25 * (272.0 - 112.0))


def test_constraint_table_last_interval():
    constrained = 1.263 + 0.5 * (2.507 - 1.263)
    related = 1.263 + 0.8 * (2.507 - 1.263)
    expected = (0.5 * 0.2 * 248.0 + 0.5 * 0.8 * 199.0 + 0.5 * 0.2 * 357.0 + 0.5 * 0.8 * 307.0)
    assert constraint.interpolate(CONSTRAINTS, CONSTRAINT_INDEX, constrained, related) == pytest.approx(expected)


def test_constraint_table_refuses_a_point_outside():
    with pytest.raises(tables.TableError, match="outside the table"):
        constraint.interpolate(CONSTRAINTS, CONSTRAINT_INDEX, 2.6, 1.0)
    with pytest.raises(tables.TableError, match="outside the table"):
        constraint.interpolate(CONSTRAINTS, CONSTRAINT_INDEX, 1.0, 0.01)


def test_pulse_width_table_reads_one_axis():
    assert constraint.interpolate(WIDTHS, WIDTH_INDEX, 0.26, None) == pytest.approx(135.0)
