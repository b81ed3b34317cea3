# Predicted first bracket tests
import pytest

from fivmin.liberty import constraint
from fivmin.cells import DFRBP_1, WIDTH
from fivmin.liberty.constraint import FIRST_HALF_WIDTH, STOP_WIDTH, Search, SearchError, predict

from test_constraint_driver import REFERENCE, SETUP, TITLE, TOLERANCE, assert_found, make_job, threshold_pool

PS = 1e-12
LEAST = FIRST_HALF_WIDTH * STOP_WIDTH
PULSE = next(item for item in DFRBP_1.constraints if item.placement == WIDTH)


# One prediction


@pytest.mark.parametrize("values, step", [((100 * PS, 300 * PS), 200 * PS), ((300 * PS, 100 * PS), -200 * PS)],
                         ids=["rising", "falling"])
def test_equal_intervals_repeat_the_step(values, step):
    centre, half, predicted = predict(3e-9, [(1e-9, values[0]), (2e-9, values[1])])
    print(f"values {values}: centre {centre / PS:.3f} ps, half-width {half / PS:.3f} ps")
    assert predicted == pytest.approx(step)
    assert centre == pytest.approx(values[1] + step)
    assert half == pytest.approx(abs(step) / 4)


@pytest.mark.parametrize("slews, ratio", [((1e-9, 2e-9, 5e-9), 3.0), ((1e-9, 4e-9, 5e-9), 1 / 3)],
                         ids=["wider next", "narrower next"])
@pytest.mark.parametrize("values", [(1000 * PS, 1600 * PS), (1600 * PS, 1000 * PS)], ids=["up", "down"])
def test_unequal_intervals_scale_the_step(slews, ratio, values):
    centre, half, step = predict(slews[2], [(slews[0], values[0]), (slews[1], values[1])])
    expected = (values[1] - values[0]) * ratio
    print(f"slews {slews}, values {values}: step {step / PS:.3f} ps against {expected / PS:.3f} ps")
    assert step == pytest.approx(expected)
    assert centre == pytest.approx(values[1] + expected)
    assert half == pytest.approx(max(LEAST, abs(expected) / 4))


def test_small_step_keeps_32_stop_widths():
    centre, half, step = predict(3e-9, [(1e-9, 10 * PS), (2e-9, 14 * PS)])
    assert step == pytest.approx(4 * PS) and half == pytest.approx(LEAST)


@pytest.mark.parametrize("miss, half", [(40 * PS, 80 * PS), (-40 * PS, 80 * PS), (3 * PS, LEAST)])
def test_last_miss_sets_the_half_width(miss, half):
    _, found, _ = predict(3e-9, [(1e-9, 0.0), (2e-9, 1e-9)], last_miss=miss)
    assert found == pytest.approx(half)


def test_one_neighbour_centres_on_it():
    assert predict(2e-9, [(1e-9, 123 * PS)]) == (123 * PS, pytest.approx(LEAST), None)


def test_one_neighbour_takes_the_parallel_step():
    centre, half, step = predict(2e-9, [(1e-9, 123 * PS)], parallel_step=-400 * PS)
    assert (centre, half, step) == (pytest.approx(-277 * PS), pytest.approx(100 * PS), -400 * PS)


def test_row_before_takes_priority_over_the_line():
    centre, half, step = predict(3e-9, [(1e-9, 0.0), (2e-9, 100 * PS)], parallel_step=300 * PS)
    assert (centre, half, step) == (pytest.approx(400 * PS), pytest.approx(75 * PS), 300 * PS)


def test_no_neighbour_starts_at_zero():
    assert predict(2e-9, []) == (0.0, pytest.approx(LEAST), None)


@pytest.mark.parametrize("cold, half", [(2e-9, 2e-9), (1 * PS, LEAST)], ids=["wide", "below the least"])
def test_cold_half_width_where_no_step_predicts(cold, half):
    assert predict(2e-9, [], cold=cold) == (0.0, pytest.approx(half), None)
    assert predict(2e-9, [(1e-9, 5e-9)], cold=cold) == (5e-9, pytest.approx(half), None)
    assert predict(3e-9, [(1e-9, 0.0), (2e-9, 1e-9)], cold=cold)[1] == pytest.approx(250 * PS)


@pytest.mark.parametrize("slews", [(2e-9, 1e-9, 3e-9), (1e-9, 3e-9, 2e-9), (1e-9, 1e-9, 2e-9)],
                         ids=["falling", "beyond", "repeated"])
def test_slews_out_of_order_fail(slews):
    with pytest.raises(SearchError, match="do not rise"):
        predict(slews[2], [(slews[0], 0.0), (slews[1], 1e-9)])


# Places of a table


def test_rows_predict_along_the_row_and_the_first_column_down():
    slews = (1e-9, 2e-9, 4e-9, 8e-9)
    places = {place.index: place for place in constraint._points(SETUP, slews)}
    assert places[(0, 0)].line == ()
    assert places[(0, 1)].line == (((0, 0), 1e-9),) and places[(0, 1)].parallel is None
    assert places[(2, 1)].line == (((2, 0), 1e-9),) and places[(2, 1)].parallel == ((1, 0), (1, 1))
    assert places[(2, 3)].line == (((2, 1), 2e-9), ((2, 2), 4e-9)) and places[(2, 3)].line_slew == 8e-9
    assert places[(2, 3)].parallel == ((1, 2), (1, 3)) and places[(0, 3)].parallel is None
    assert places[(3, 0)].line == (((1, 0), 2e-9), ((2, 0), 4e-9)) and places[(3, 0)].line_slew == 8e-9
    pulse = [place.line for place in constraint._points(PULSE, slews)]
    assert pulse == [(), (((0,), 1e-9),), (((0,), 1e-9), ((1,), 2e-9)), (((1,), 2e-9), ((2,), 4e-9))]


# Searches in a line


def line_searches(slews):
    keys = [f"point {index}" for index in range(len(slews))]
    searches = []
    for index, slew in enumerate(slews):
        line = tuple((keys[before], slews[before]) for before in (index - 2, index - 1) if before >= 0)
        searches.append(Search(keys[index], SETUP, slew, slew, dict(REFERENCE), line=line, line_slew=slew))
    return keys, searches


def test_straight_line_searches_start_on_the_prediction():
    slews = (1e-9, 2e-9, 4e-9, 5e-9)
    keys, searches = line_searches(slews)
    thresholds = {key: 1000 * PS * slew / 1e-9 + 0.13 * PS for key, slew in zip(keys, slews)}
    pool = threshold_pool(thresholds)
    constraint.run_searches(pool, searches, make_job, TITLE)

    for search in searches:
        print(f"{search.key}: centre {search.centre / PS:.3f} ps, half-width {search.half_width / PS:.3f} ps, "
              f"{len(search.trials)} trials, found {search.value / PS:.3f} ps")
        assert_found(search, thresholds[search.key])
    third, fourth = searches[2], searches[3]
    assert third.centre == pytest.approx(searches[1].value + 2 * (searches[1].value - searches[0].value))
    assert third.half_width == pytest.approx(abs(third.step) / 4)
    assert fourth.half_width == pytest.approx(max(LEAST, 2 * abs(third.missed)))
    assert pool.skews(fourth.key)[:2] == pytest.approx([fourth.centre - fourth.half_width,
                                                        fourth.centre + fourth.half_width], abs=TOLERANCE)


def test_prediction_outside_the_final_bracket_still_brackets_by_doubling():
    slews = (1e-9, 2e-9, 3e-9)
    keys, searches = line_searches(slews)
    # The line bends back, so the third entry lies far below its prediction
    thresholds = {keys[0]: 0.0, keys[1]: 1000 * PS, keys[2]: -3000 * PS}
    pool = threshold_pool(thresholds)
    constraint.run_searches(pool, searches, make_job, TITLE)

    third = searches[2]
    first_low = pool.skews(third.key)[0]
    print(f"third: prediction {third.centre / PS:.1f} ps, first low end {first_low / PS:.1f} ps, "
          f"found {third.value / PS:.3f} ps after {len(third.trials)} trials")
    assert first_low > thresholds[keys[2]]
    assert_found(third, thresholds[keys[2]])


def test_failed_neighbour_is_left_out_of_the_prediction():
    slews = (1e-9, 2e-9, 3e-9)
    keys, searches = line_searches(slews)
    thresholds = {keys[0]: 0.0, keys[2]: 50 * PS}
    pool = threshold_pool(thresholds, {keys[1]: lambda skew: {"status": "error", "message": "ngspice failed"}})
    constraint.run_searches(pool, searches, make_job, TITLE)

    assert searches[1].error and searches[2].step is None
    assert searches[2].centre == pytest.approx(searches[0].value)
    assert_found(searches[2], thresholds[keys[2]])


def test_parallel_search_waits_for_both_lines():
    slews = (1e-9, 2e-9)
    row_above = [Search(("a", 0), SETUP, 1e-9, 1e-9, dict(REFERENCE)),
                 Search(("a", 1), SETUP, 1e-9, 2e-9, dict(REFERENCE), line=((("a", 0), 1e-9),), line_slew=2e-9)]
    row = [Search(("b", 0), SETUP, 2e-9, 1e-9, dict(REFERENCE), line=((("a", 0), 1e-9),), line_slew=2e-9),
           Search(("b", 1), SETUP, 2e-9, 2e-9, dict(REFERENCE), line=((("b", 0), slews[0]),), line_slew=slews[1],
                  parallel=(("a", 0), ("a", 1)))]
    thresholds = {("a", 0): 0.0, ("a", 1): 400 * PS, ("b", 0): 100 * PS, ("b", 1): 500 * PS}
    pool = threshold_pool(thresholds)
    constraint.run_searches(pool, row_above + row, make_job, TITLE)

    last = row[1]
    print(f"b 1: centre {last.centre / PS:.3f} ps, step {last.step / PS:.3f} ps")
    assert min(pool.rounds(("b", 1))) > max(pool.rounds(("a", 1)))
    assert last.step == pytest.approx(row_above[1].value - row_above[0].value)
    assert last.centre == pytest.approx(row[0].value + last.step)
    assert_found(last, thresholds[("b", 1)])


def test_search_that_fails_to_start_lets_its_neighbour_start():
    # A first bracket wholly below the floor fails before any trial runs
    failed = Search("below", SETUP, 1e-9, 1e-9, dict(REFERENCE), centre=-1e-9, half_width=LEAST, floor=STOP_WIDTH)
    after = Search("after", SETUP, 2e-9, 2e-9, dict(REFERENCE), line=(("below", 1e-9),), line_slew=2e-9)
    pool = threshold_pool({"below": 0.0, "after": 30 * PS})
    constraint.run_searches(pool, [failed, after], make_job, TITLE)

    print(f"below: {failed.error}; after: {len(after.trials)} trials")
    assert "below the floor" in failed.error and not failed.trials
    assert after.centre == 0.0
    assert_found(after, 30 * PS)
