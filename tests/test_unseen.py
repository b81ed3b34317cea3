# Unseen-point places and verdict tests
import pytest

from fivmin.liberty import constraint
from fivmin.cells import DFRBP_1, WIDTH
from fivmin.liberty.constraint import SearchError, bound, class_verdicts

LIMITS = (5.0, 2e-12)
PS = 1e-12
SLEWS = (10 * PS, 40 * PS, 100 * PS, 300 * PS, 700 * PS)
SETUP = DFRBP_1.constraints[0]
PULSE = next(item for item in DFRBP_1.constraints if item.placement == WIDTH)


def row(table, direct, error, kind="setup", failed="", place=(0, 0)):
    """An unseen row with the specification's bound at its direct value."""
    limit = None if direct is None else bound(direct * PS, LIMITS) / PS
    return {"class": kind, "table": table, "row": place[0], "column": place[1], "direct_ps": direct,
            "error_ps": error, "bound_ps": limit, "error": failed}


# Places


def test_unseen_places_are_every_diagonal_cell_and_two_corner_cells():
    places = constraint.unseen_places(SETUP, SLEWS)
    cells = [cell for cell, _, _ in places]
    print(f"{len(SLEWS)} index points: cells {cells}")
    assert cells == [(0, 0), (1, 1), (2, 2), (3, 3), (0, 3), (3, 0)]
    for (row_index, column_index), constrained, related in places:
        assert constrained == pytest.approx((SLEWS[row_index] + SLEWS[row_index + 1]) / 2)
        assert related == pytest.approx((SLEWS[column_index] + SLEWS[column_index + 1]) / 2)


def test_unseen_places_of_a_pulse_width_are_every_interval():
    places = constraint.unseen_places(PULSE, SLEWS)
    assert [cell for cell, _, _ in places] == [(0, 0), (1, 0), (2, 0), (3, 0)]
    assert all(related is None for _, _, related in places)
    assert [constrained for _, constrained, _ in places] == pytest.approx([25 * PS, 70 * PS, 200 * PS, 500 * PS])


def test_two_point_index_has_one_unseen_cell():
    assert [cell for cell, _, _ in constraint.unseen_places(SETUP, SLEWS[:2])] == [(0, 0)]


def test_survey_places_are_every_cell():
    cells = [cell for cell, _, _ in constraint.survey_places(SETUP, SLEWS)]
    assert len(cells) == 16 and len(set(cells)) == 16
    assert [cell for cell, _, _ in constraint.survey_places(PULSE, SLEWS)] == [(0, 0), (1, 0), (2, 0), (3, 0)]


# Bounds


@pytest.mark.parametrize("value, expected", [(100 * PS, 5 * PS), (-100 * PS, 5 * PS), (39.9 * PS, 2 * PS),
                                             (0.0, 2 * PS), (-2e-9, 100 * PS)])
def test_bound_is_the_specification_at_the_point(value, expected):
    assert bound(value, LIMITS) == pytest.approx(expected)


# Verdicts


def test_class_within_its_bound_passes():
    verdicts = class_verdicts([row("D/setup_rising/rise_constraint", 120.0, 1.5)], {"setup"}, LIMITS)
    print(verdicts, flush=True)
    assert verdicts["setup"]["passed"] and verdicts["setup"]["worst_ps"] == 1.5


@pytest.mark.parametrize("error, passed", [(6.0, True), (-6.0, True), (6.01, False), (-6.01, False)])
def test_error_just_past_the_bound_is_left_out(error, passed):
    # 5 % of 120 ps is 6 ps
    verdicts = class_verdicts([row("D/hold_rising/fall_constraint", 120.0, error, kind="hold")], {"hold"}, LIMITS)
    print(f"error {error} ps: {verdicts['hold']}")
    assert verdicts["hold"]["passed"] is passed


@pytest.mark.parametrize("error, passed", [(2.0, True), (2.01, False)])
def test_floor_rules_near_zero(error, passed):
    verdicts = class_verdicts([row("D/hold_rising/rise_constraint", -3.0, error, kind="hold")], {"hold"}, LIMITS)
    assert verdicts["hold"]["passed"] is passed


ON_THE_BOUND = pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending miss:verdict-rounding): "
                                                     "floating-point rounding puts an error of the bound itself over it")


@pytest.mark.parametrize("table, direct, passed", [pytest.param(8.476141043647736, 6.4761410436477345, True,
                                                                marks=ON_THE_BOUND),
                                                   (8.476142043647736, 6.4761410436477345, False),
                                                   (-8.65095, -11.1509, False)])
def test_error_of_the_bound_itself_passes_despite_rounding(table, direct, passed):
    # The first pair, D-late 0,0 of the scan flop's D hold rise at 1.20 V, differs by 2.0000000000000018
    error = table - direct
    verdict = class_verdicts([row("D/hold_rising/rise_constraint", direct, error, kind="hold")], {"hold"},
                             LIMITS)["hold"]
    print(f"table {table} ps, direct {direct} ps, error {error!r} ps: passed {verdict['passed']}")
    assert verdict["passed"] is passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_taken_against_each_point_bound_in_either_order(order):
    # 8 ps is 0.8 of the bound at 200 ps, while 2.5 ps is over the 2 ps bound near zero
    rows = [row("D/setup_rising/rise_constraint", 200.0, 8.0, place=(1, 1)),
            row("D/setup_rising/fall_constraint", 10.0, -2.5, place=(0, 3))]
    verdict = class_verdicts([rows[index] for index in order], {"setup"}, LIMITS)["setup"]
    assert verdict["worst_ps"] == -2.5 and verdict["table"] == "D/setup_rising/fall_constraint"
    assert verdict["place"] == [0, 3]
    assert not verdict["passed"] and "-2.500 ps" in verdict["reason"] and "1 of 2" in verdict["reason"]


def test_one_point_over_fails_the_class():
    rows = [row("CLK/min_pulse_width/rise_constraint", 200.0, 1.0, kind="min_pulse_width", place=(index, 0))
            for index in range(3)]
    rows.append(row("CLK/min_pulse_width/fall_constraint", 200.0, -10.5, kind="min_pulse_width", place=(2, 0)))
    verdict = class_verdicts(rows, {"min_pulse_width"}, LIMITS)["min_pulse_width"]
    assert not verdict["passed"] and verdict["points"] == 4


def test_failed_search_and_missing_point_fail():
    rows = [row("D/setup_rising/rise_constraint", None, None, failed="ngspice error"),
            row("RESET_B/removal_rising/rise_constraint", -100.0, 0.5, kind="removal")]
    verdicts = class_verdicts(rows, {"setup", "removal", "min_pulse_width"}, LIMITS)
    assert not verdicts["setup"]["passed"] and "ngspice error" in verdicts["setup"]["reason"]
    assert verdicts["removal"]["passed"]
    assert not verdicts["min_pulse_width"]["passed"] and "no unseen point" in verdicts["min_pulse_width"]["reason"]


@pytest.mark.parametrize("key", ["error_ps", "direct_ps"])
def test_garbled_row_fails(key):
    garbled = row("D/setup_rising/rise_constraint", 100.0, 1.0)
    del garbled[key]
    with pytest.raises(SearchError, match=key):
        class_verdicts([garbled], {"setup"}, LIMITS)


def test_bound_comes_from_the_direct_value_not_the_row():
    # A row that states a wide bound is still held to 5 % of its direct value
    wide = row("D/setup_rising/rise_constraint", 120.0, 7.0)
    wide["bound_ps"] = 50.0
    verdict = class_verdicts([wide], {"setup"}, LIMITS)["setup"]
    assert not verdict["passed"] and verdict["bound_ps"] == pytest.approx(6.0)
