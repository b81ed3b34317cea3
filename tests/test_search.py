# Constraint search tests
import math

import pytest

from fivmin.liberty.constraint import (
    FIRST_HALF_WIDTH, MAX_DOUBLINGS, STOP_WIDTH, SearchError, bisect, narrow, step_limit,
)

PS = 1e-12


def drive(search, passes, trials):
    """Run a search with a trial function, recording every skew tried; returns the last bracket."""
    skews = next(search)
    try:
        while True:
            trials.extend(skews)
            skews = search.send([passes(skew) for skew in skews])
    except StopIteration as done:
        return done.value


def above(threshold):
    return lambda skew: skew >= threshold


# Normal searches


@pytest.mark.parametrize("threshold", [3.3 * PS, -0.17 * PS, -200 * PS, 3e-9])
def test_search_finds_threshold(threshold):
    trials = []
    fail_end, pass_end = drive(bisect(0.0), above(threshold), trials)
    print(f"threshold {threshold:.3g} s: {len(trials)} trials, bracket {fail_end:.6g} to {pass_end:.6g} s")

    assert fail_end < threshold <= pass_end
    assert pass_end - threshold <= STOP_WIDTH
    assert narrow(pass_end - fail_end)


def test_first_bracket_is_centre_plus_minus_half_width():
    search = bisect(10 * PS)
    assert next(search) == [10 * PS - FIRST_HALF_WIDTH * STOP_WIDTH, 10 * PS + FIRST_HALF_WIDTH * STOP_WIDTH]


# No bracket


@pytest.mark.parametrize("verdict", [True, False], ids=["always passes", "always fails"])
@pytest.mark.parametrize("doublings", [MAX_DOUBLINGS, 3])
def test_no_bracket_fails_after_doublings(verdict, doublings):
    trials = []
    with pytest.raises(SearchError, match="no bracket"):
        drive(bisect(0.0, doublings=doublings), lambda skew: verdict, trials)
    print(f"verdict {verdict}, {doublings} doublings: {len(trials)} trials")
    assert len(trials) == 2 + doublings


# Step limit


def test_step_limit_reached_fails():
    trials = []
    with pytest.raises(SearchError, match="step limit 2"):
        drive(bisect(0.0, half_width=16 * PS, limit=2), above(7.3 * PS), trials)
    print(f"limit 2: {len(trials)} trials")
    assert len(trials) == 2 + 2


def test_step_limit_is_one_more_than_needed():
    assert step_limit(64 * STOP_WIDTH) == 7
    assert step_limit(65 * STOP_WIDTH) == 8

    # Six halvings leave exactly one stop width, which is where the search stops
    for stop in (2.0 ** -41, STOP_WIDTH):
        for threshold in (-31 * stop, 3.3 * stop, 31.9 * stop):
            trials = []
            fail_end, pass_end = drive(bisect(0.0, stop=stop, half_width=32 * stop), above(threshold), trials)
            print(f"64 stop widths, threshold {threshold / stop:.3g} stops: {len(trials) - 2} halvings")
            assert len(trials) - 2 == 6 == step_limit(64 * stop, stop) - 1
            assert pass_end - fail_end == pytest.approx(stop, rel=1e-9)


@pytest.mark.parametrize("width, stop", [(0.0, STOP_WIDTH), (-PS, STOP_WIDTH), (math.nan, STOP_WIDTH),
                                         (PS, 0.0), (PS, -STOP_WIDTH), (PS, math.nan)])
def test_step_limit_refuses_non_positive(width, stop):
    with pytest.raises(SearchError):
        step_limit(width, stop)


# Stop width


@pytest.mark.parametrize("width, expected", [(1.01 * STOP_WIDTH, 3), (STOP_WIDTH, 2), (0.98 * STOP_WIDTH, 2)])
def test_first_bracket_near_stop_width(width, expected):
    trials = []
    fail_end, pass_end = drive(bisect(0.0, half_width=width / 2), above(0.1 * PS), trials)
    print(f"first bracket {width / PS:.4g} ps: {len(trials)} trials")

    assert len(trials) == expected
    assert narrow(pass_end - fail_end)
    assert fail_end < 0.1 * PS <= pass_end


# Non-monotonic trials


def test_short_end_passing_long_end_failing_fails():
    trials = []
    with pytest.raises(SearchError, match="short end"):
        drive(bisect(0.0), lambda skew: skew < 0.0, trials)
    assert len(trials) == 2


# Garbled verdicts


@pytest.mark.parametrize("verdicts", [True, None, "pass", {True, False}, [], [True], [True, False, True],
                                      [1, 1], [False, None], ["fail", "pass"], [0, 1]])
def test_garbled_first_verdicts_fail(verdicts):
    search = bisect(0.0)
    next(search)
    with pytest.raises(SearchError, match="verdicts"):
        search.send(verdicts)


@pytest.mark.parametrize("verdicts", [True, [], [True, False], [1], [None], ["pass"]])
def test_garbled_halving_verdict_fails(verdicts):
    search = bisect(0.0)
    next(search)
    middle = search.send([False, True])
    assert middle == [0.0]
    with pytest.raises(SearchError, match="verdicts"):
        search.send(verdicts)


# Floor for pulse widths


@pytest.mark.parametrize("centre, threshold", [(0.0, 5 * PS), (0.0, 100 * PS), (50 * PS, 2 * PS),
                                               (50 * PS, 0.7 * PS)])
def test_floor_bounds_every_trial(centre, threshold):
    trials = []
    fail_end, pass_end = drive(bisect(centre, floor=STOP_WIDTH), above(threshold), trials)
    print(f"centre {centre:.3g} s, threshold {threshold:.3g} s: {len(trials)} trials, lowest {min(trials):.3g} s")

    assert min(trials) >= STOP_WIDTH
    assert fail_end >= STOP_WIDTH
    assert fail_end < threshold <= pass_end
    assert narrow(pass_end - fail_end)


@pytest.mark.parametrize("centre", [0.0, 50 * PS, 3e-9])
def test_passing_at_floor_fails(centre):
    trials = []
    with pytest.raises(SearchError, match="floor"):
        drive(bisect(centre, floor=STOP_WIDTH), lambda skew: True, trials)
    print(f"centre {centre:.3g} s: {len(trials)} trials before the floor")
    assert min(trials) == STOP_WIDTH


def test_first_bracket_below_floor_fails():
    with pytest.raises(SearchError, match="floor"):
        next(bisect(-100 * PS, floor=STOP_WIDTH))
