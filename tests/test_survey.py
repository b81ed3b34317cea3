# Grid survey tests
import pytest

from fivmin import characterise, survey

SLEWS = (1.0, 2.0, 4.0)
LOADS = (10.0, 20.0, 50.0, 100.0)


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
