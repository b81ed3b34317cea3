# Grid survey tests
import numpy as np
import pytest

from fivmin import characterise, survey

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
            assert survey.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(TABLE[row, column])


def test_off_grid_in_both_axes():
    # Slew 1.5 is half way in the first interval, load 30 a third of the way in the second
    assert survey.bilinear(SLEWS, LOADS, TABLE, 1.5, 30.0) == pytest.approx(by_hand(0, 1, 0.5, 1 / 3))


def test_last_interval_in_both_axes():
    # Slew 3.0 is half way in the last interval, load 90 four fifths of the way in the last
    assert survey.bilinear(SLEWS, LOADS, TABLE, 3.0, 90.0) == pytest.approx(by_hand(1, 2, 0.5, 0.8))


def test_axes_are_not_swapped():
    square = np.array([[0.0, 10.0], [1.0, 11.0]])
    assert survey.bilinear((0.0, 1.0), (0.0, 1.0), square, 0.25, 0.0) == pytest.approx(0.25)
    assert survey.bilinear((0.0, 1.0), (0.0, 1.0), square, 0.0, 0.25) == pytest.approx(2.5)


@pytest.mark.parametrize("slew, load", [(0.999, 20.0), (4.001, 20.0), (2.0, 9.99), (2.0, 100.01)])
def test_point_just_outside_fails(slew, load):
    with pytest.raises(survey.SurveyError, match="outside the table"):
        survey.bilinear(SLEWS, LOADS, TABLE, slew, load)


def test_garbled_tables_fail():
    with pytest.raises(survey.SurveyError, match="does not fit"):
        survey.bilinear(SLEWS, LOADS, TABLE[:, :3], 2.0, 20.0)
    holed = TABLE.copy()
    holed[1, 1] = np.nan
    with pytest.raises(survey.SurveyError, match="unmeasured"):
        survey.bilinear(SLEWS, LOADS, holed, 2.0, 20.0)


def test_midpoints_cover_every_cell():
    grid = characterise.Grid(slews=SLEWS, loads=LOADS)
    points = survey.midpoints(grid)
    assert len(points) == 2 * 3
    assert points[-1] == (1, 2, 3.0, 75.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_row_in_either_order(order):
    rows = [{"corner": "c", "arc": "a", "table": "t", "of_bound": 0.4},
            {"corner": "c", "arc": "a", "table": "t", "of_bound": 0.9}]
    assert survey.worst_rows([rows[index] for index in order])[0]["of_bound"] == 0.9


def test_limits_from_the_locked_file(tmp_path):
    assert survey.read_limits() == (5.0, 2e-12)
    broken = tmp_path / "limits.toml"
    broken.write_text("[limits]\narc_error_pct = 5\n")
    with pytest.raises(survey.SurveyError, match="arc_error"):
        survey.read_limits(broken)
    with pytest.raises(survey.SurveyError):
        survey.read_limits(tmp_path / "absent.toml")
