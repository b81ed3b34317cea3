# Second bisection tests
import math
import re
import resource
from types import SimpleNamespace

import numpy as np
import pytest

from fivmin.liberty import second
from fivmin.cells import CAPTURE, DFRBP_1, NO_CHANGE, RISE
from fivmin.liberty.constraint import REFERENCE_CHANGE
from fivmin.sim.rules import PUSH_OUT

PS = 1e-12
VDD = 1.2
HAIR = 1e-9
LIMITS = (5.0, 2 * PS)
SETUP = DFRBP_1.constraints[0]
HOLD = DFRBP_1.constraints[2]
REMOVAL = DFRBP_1.constraints[5]
CLOCK_HIGH = DFRBP_1.constraints[6]
CLOCK_LOW = DFRBP_1.constraints[7]
HEADER = SimpleNamespace(input_pct={"rise": 50.0, "fall": 50.0}, output_pct={"rise": 50.0, "fall": 50.0},
                         slew_lower_pct={"rise": 20.0, "fall": 20.0}, slew_upper_pct={"rise": 80.0, "fall": 80.0},
                         slew_derate=1.0)
BASE = SimpleNamespace(delay=45 * PS, transition=43 * PS)
CAPTURE_WINDOW = second.Window(CAPTURE, VDD, RISE, None, 1e-9, 3e-9)
STEADY_WINDOW = second.Window(NO_CHANGE, VDD, None, 0, 1e-9, 3e-9)
RELEASE_SLEWS = (18.6 * PS, 70 * PS, 160 * PS, 300 * PS, 516.36 * PS, 850 * PS, 1263 * PS, 1800 * PS, 2507.4 * PS)
KIT_INDEX = (18.6 * PS, 516.36 * PS, 1263 * PS, 2507.4 * PS)


def captured(delay, worst=0.05, timed=1.2e-9):
    return {"input": timed, "output": timed + delay, "entry": timed + delay + 20 * PS, "worst": worst,
            "high": VDD, "low": 0.0, "end": VDD}


# Rule


@pytest.mark.parametrize("share, passed", [(1 + HAIR, False), (1 - HAIR, True)])
def test_delay_just_past_the_push_out_limit(share, passed):
    reference = 200 * PS
    verdict = second.judge(captured((1 + PUSH_OUT) * reference * share), CAPTURE_WINDOW, reference)
    print(f"delay at {share:.9f} of the limit: {verdict}")
    assert verdict.passed is passed


@pytest.mark.parametrize("share, passed", [(1 + HAIR, False), (1 - HAIR, True)])
def test_band_just_past_its_edge(share, passed):
    verdict = second.judge(captured(200 * PS, worst=second.BAND * VDD * share), CAPTURE_WINDOW, 200 * PS)
    print(f"worst at {share:.9f} of the band: {verdict}")
    assert verdict.passed is passed


@pytest.mark.parametrize("share, passed", [(1.0, True), (1 + HAIR, False)], ids=["at the stop", "past the stop"])
def test_output_crossing_at_the_window_stop(share, passed):
    stop = CAPTURE_WINDOW.stop
    figures = captured(200 * PS, timed=stop - 200 * PS)

    # Keep the band entry inside the window, so that only the output crossing decides
    figures["output"] = stop * share
    figures["entry"] = stop
    verdict = second.judge(figures, CAPTURE_WINDOW, 200 * PS)
    assert verdict.passed is passed
    if not passed:
        assert "never crosses" in verdict.detail


def test_output_that_never_moves_fails():
    figures = {"input": 1.2e-9, "output": second.NO_CROSSING, "entry": second.NO_CROSSING, "worst": -1.0,
               "high": 0.0, "low": 0.0, "end": 0.0}
    verdict = second.judge(figures, CAPTURE_WINDOW, 200 * PS)
    print(f"still output: {verdict}")
    assert not verdict.passed


def test_edge_that_never_enters_the_band_fails():
    figures = captured(200 * PS)
    figures["entry"] = second.NO_CROSSING
    verdict = second.judge(figures, CAPTURE_WINDOW, 200 * PS)
    print(f"edge short of the rail: {verdict}")
    assert not verdict.passed


def test_long_skew_trial_gives_its_delay():
    verdict = second.judge(captured(200 * PS), CAPTURE_WINDOW)
    print(f"long-skew trial: {verdict}")
    assert verdict.passed and verdict.delay == pytest.approx(200 * PS)


@pytest.mark.parametrize("high, low, passed", [
    (second.BAND * VDD * (1 - HAIR), 0.0, True),
    (second.BAND * VDD * (1 + HAIR), 0.0, False),
    (0.0, -second.BAND * VDD * (1 + HAIR), False),
])
def test_steady_output_just_past_its_band(high, low, passed):
    figures = {name: 0.0 for name in second.FIGURES} | {"high": high, "low": low}
    verdict = second.judge(figures, STEADY_WINDOW)
    print(f"high {high:.9g} V, low {low:.9g} V: {verdict}")
    assert verdict.passed is passed


def test_garbled_figures_are_refused():
    figures = captured(200 * PS)
    figures["output"] = None
    with pytest.raises(second.SecondError):
        second.judge(figures, CAPTURE_WINDOW, 200 * PS)
    print("a missing figure is refused")


# Bisection


def bisect(oracle, centre, half_width, **options):
    search = second.Bisection(centre, half_width, **options)
    trials = 0
    while not search.done:
        skews = search.wanted()
        trials += len(skews)
        search.give([oracle(skew) for skew in skews])
    return search, trials


@pytest.mark.parametrize("step, centre, half_width", [
    (117.3 * PS, 117.6 * PS, 5.9 * PS),
    (117.3 * PS, 0.0, 180 * PS),
    (-40 * PS, 60 * PS, 3 * PS),
    (300 * PS, -2 * PS, 2 * PS),
])
def test_result_lies_within_the_stop_width_of_the_step(step, centre, half_width):
    search, trials = bisect(lambda skew: skew >= step, centre, half_width)
    print(f"step {step / PS:g} ps: result {search.value / PS:.4f} ps after {trials} trials")
    assert step <= search.value <= step + second.STOP_WIDTH * (1 + 1e-6)
    assert search.high - search.low <= second.STOP_WIDTH * (1 + 1e-6)


def test_width_search_stays_above_its_floor():
    tried = []
    search, _ = bisect(lambda skew: tried.append(skew) or skew >= 30 * PS, 10 * PS, 40 * PS, floor=second.STOP_WIDTH)
    print(f"pulse width {search.value / PS:.4f} ps, shortest tried {min(tried) / PS:.4f} ps")
    assert min(tried) >= second.STOP_WIDTH
    assert 30 * PS <= search.value <= 30 * PS + second.STOP_WIDTH * (1 + 1e-6)


def test_width_that_passes_at_the_floor_fails():
    with pytest.raises(second.SecondError, match="floor"):
        bisect(lambda skew: True, 10 * PS, 40 * PS, floor=second.STOP_WIDTH)
    print("a pulse width that passes at the floor is refused")


def test_reversed_bracket_fails():
    with pytest.raises(second.SecondError, match="short end"):
        bisect(lambda skew: skew < 0, 0.0, 10 * PS)
    print("a short end that passes with a failing long end is refused")


@pytest.mark.parametrize("verdicts", [["pass", True], [True], [True, False, True], [1, 0]])
def test_garbled_verdicts_fail(verdicts):
    search = second.Bisection(0.0, 10 * PS)
    with pytest.raises(second.SecondError, match="verdicts"):
        search.give(verdicts)
    print(f"verdicts {verdicts!r} refused")


@pytest.mark.parametrize("answer", [True, False])
def test_no_bracket_within_the_doubling_limit_fails(answer):
    with pytest.raises(second.SecondError, match="no bracket after 3 doublings"):
        bisect(lambda skew: answer, 0.0, 10 * PS, doublings=3)
    print(f"every trial {'passing' if answer else 'failing'}: no bracket after 3 doublings")


# Measurement reader


PRINTED = """tran done
window_high          =  1.200000e+00 at=  2.000000e-09
second_input = 1.857548440576810e-09
second_output = 2.058373571194447e-09
second_entry = 2.102829991774148e-09
second_worst = 1.095361367883882e-01
second_high = 1.200000000000000e+00
second_low = -3.000190000000000e-02
second_end = 1.200000000000000e+00
"""


def test_printed_measurements_are_read(tmp_path):
    (tmp_path / "deck.log").write_text(PRINTED)
    figures = second.read_trial(tmp_path / "out.raw", code="any")
    print(f"figures: {figures}")
    assert figures["output"] == pytest.approx(2.058373571194447e-09, rel=1e-15)
    assert set(figures) == set(second.FIGURES)


@pytest.mark.parametrize("change", [
    ("second_output = 2.058373571194447e-09", "second_output = 2.05837.3e-09"),
    ("second_output = 2.058373571194447e-09", "second_output = nan"),
    ("second_output = 2.058373571194447e-09\n", ""),
    ("second_entry = 2.102829991774148e-09\n", "second_entry = 2.1e-09\nsecond_entry = 2.2e-09\n"),
])
def test_garbled_or_missing_measurement_raises(tmp_path, change):
    (tmp_path / "deck.log").write_text(PRINTED.replace(*change))
    with pytest.raises(second.MeasurementError):
        second.read_trial(tmp_path / "out.raw", code="any")
    print(f"refused: {change[1].strip() or 'a missing line'}")


def test_missing_log_raises(tmp_path):
    with pytest.raises(second.MeasurementError):
        second.read_trial(tmp_path / "out.raw", code="any")
    print("a missing log is refused")


# Stimulus


def crossings(points, level):
    times, values = np.array(points).T
    found = []
    for index in range(1, len(times)):
        low, high = sorted((values[index - 1], values[index]))
        if low < level <= high and values[index] != values[index - 1]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


@pytest.mark.parametrize("constraint", [CLOCK_HIGH, CLOCK_LOW])
@pytest.mark.parametrize("width", [5 * PS, 200 * PS])
def test_pulse_crossings_lie_a_width_apart(constraint, width):
    plan = second.stimulus(constraint, VDD, HEADER, BASE, 100 * PS, 100 * PS, 20 * PS, width)
    first, last = crossings(plan.points[constraint.pin], VDD / 2)[-2:]
    print(f"{constraint.name} width {width / PS:g} ps: crossings {(last - first) / PS:.9f} ps apart")
    assert last - first == pytest.approx(width, rel=1e-9)


@pytest.mark.parametrize("constraint, sign", [(SETUP, -1), (HOLD, 1), (REMOVAL, 1)])
@pytest.mark.parametrize("skew", [-150 * PS, 0.0, 80 * PS])
def test_edges_lie_a_skew_apart(constraint, sign, skew):
    plan = second.stimulus(constraint, VDD, HEADER, BASE, 100 * PS, 300 * PS, 20 * PS, skew)
    pin = crossings(plan.points[constraint.pin], VDD / 2)[-1]
    related = crossings(plan.points[constraint.related], VDD / 2)[-1]
    print(f"{constraint.name} skew {skew / PS:g} ps: constrained minus related {(pin - related) / PS:.6f} ps")
    assert pin - related == pytest.approx(sign * skew, abs=1e-18)
    assert plan.start <= min(pin, related) and plan.stop > max(pin, related)


# Grid points and verdicts


def test_grid_points_at_the_kit_index():
    assert second.grid_points(SETUP, RELEASE_SLEWS, KIT_INDEX, 1.0) == [(0, 0), (4, 6)]
    assert second.grid_points(CLOCK_HIGH, RELEASE_SLEWS, KIT_INDEX, 1.0) == [(0,), (4,)]
    scaled = tuple(slew * 32.2 for slew in RELEASE_SLEWS)
    assert second.grid_points(SETUP, scaled, KIT_INDEX, 32.2) == [(0, 0), (4, 6)]
    print("grid points (0, 0) and (4, 6) found at both scales")


@pytest.mark.parametrize("slews", [
    RELEASE_SLEWS[:4] + RELEASE_SLEWS[5:],
    tuple(slew * (1 + 3e-6) for slew in RELEASE_SLEWS),
])
def test_grid_points_missing_from_the_index_raise(slews):
    with pytest.raises(second.SecondError, match="no index point"):
        second.grid_points(SETUP, slews, KIT_INDEX, 1.0)
    print("an index without the kit's point is refused")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("share, agrees", [(1 - HAIR, True), (1 + HAIR, False)])
def test_verdict_just_past_a_tenth_of_the_bound(order, share, agrees):
    value = 200 * PS
    tenth = second.bound(value, LIMITS) / 10
    table = value + order * tenth * share
    difference, limit, verdict = second.agreement(table, value, LIMITS)
    print(f"table {table / PS:.9f} ps, second {value / PS:g} ps: difference {difference / PS:+.9f} ps, "
          f"tenth {limit / PS:.6f} ps, agrees {verdict}")
    assert verdict is agrees
    assert difference == pytest.approx(order * tenth * share, rel=1e-6)
    assert limit == pytest.approx(1 * PS)


def test_verdict_takes_the_floor_for_small_values():
    difference, tenth, agrees = second.agreement(-0.35 * PS, -0.1 * PS, LIMITS)
    print(f"small values: difference {difference / PS:+.3f} ps, tenth {tenth / PS:.3f} ps, agrees {agrees}")
    assert tenth == pytest.approx(0.2 * PS) and not agrees


# Searches on a stand-in pool


class StepPool:
    """Answers trials from the skew in their name: no capture below the step, a delay from delay_of above it."""
    SKEW = re.compile(r" skew (\S+)$")

    def __init__(self, step, delay_of):
        self.step, self.delay_of = step, delay_of
        self.runs = 0

    def run(self, jobs, title="", quiet=False):
        self.runs += len(jobs)
        results = []
        for job in jobs:
            skew = float(self.SKEW.search(job.name).group(1))
            if skew <= self.step:
                figures = {"input": 1.2e-9, "output": second.NO_CROSSING, "entry": second.NO_CROSSING,
                           "worst": -1.0, "high": 0.0, "low": 0.0, "end": 0.0}
            else:
                figures = captured(self.delay_of(skew))
            results.append({"status": "ok", "figures": figures, "cpu_s": 0.0})
        return results

    def say(self, text):
        print(text)


def test_point_settles_its_reference_then_bisects():
    step, settled, tail = 100 * PS, 200 * PS, 0.1 * PS

    # Push the delay out near the step, and by 1 % more below 0.5 ns
    def delay_of(skew):
        return settled * (1 + tail / (skew - step)) * (1.01 if skew < 0.5e-9 else 1.0)
    pool = StepPool(step, delay_of)
    window = second.Window(CAPTURE, VDD, RISE, None, 1e-9, 3e-9)
    point = second.Point(("setup", (0, 0)), SETUP, 20 * PS, 20 * PS, 110 * PS, 6 * PS, first_skew=0.3e-9)

    def make(point, skew):
        return SimpleNamespace(name=f"trial skew {skew:.12g}"), window
    second.run_points(pool, [point], make, "stand-in")
    print(f"reference {point.reference}, value {point.value / PS:.4f} ps, {point.trials} trials, error {point.error!r}")

    # Expect the reference at 0.6 ns and the entry where the delay reaches the push-out limit
    limit = (1 + PUSH_OUT) * delay_of(0.6e-9) / (settled * 1.01)
    expected = step + tail / (limit - 1)
    assert not point.error
    assert point.reference["skew"] == pytest.approx(0.6e-9)
    assert point.reference["change"] < REFERENCE_CHANGE
    assert point.trials == pool.runs
    assert expected <= point.value <= expected + second.STOP_WIDTH * (1 + 1e-6)


def test_failed_trial_leaves_an_error():
    class BrokenPool(StepPool):
        def run(self, jobs, title="", quiet=False):
            return [{"status": "error", "figures": None, "message": "ngspice failed"} for _ in jobs]
    point = second.Point(("setup", (0, 0)), SETUP, 20 * PS, 20 * PS, 110 * PS, 6 * PS, first_skew=0.3e-9)
    window = second.Window(CAPTURE, VDD, RISE, None, 1e-9, 3e-9)
    second.run_points(BrokenPool(0, None), [point], lambda point, skew: (SimpleNamespace(name="x"), window), "broken")
    print(f"error: {point.error}")
    assert point.error and point.value is None


# ngspice


@pytest.mark.ngspice
def test_setup_first_entry_at_1p20V(tmp_path):
    from fivmin.liberty import characterise
    from fivmin.sim import deck
    from fivmin.sim import kit as kitmod
    from fivmin.sim.jobs import Pool

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    kit = kitmod.load_kit()
    pool = Pool(tmp_path, workers=2, kit=kit)
    corner = deck.Corner(1.2, kit.header.nom_temperature)
    base = characterise.timebase(pool, kit, corner)
    slew = kit.constraint_index[0] * base.slew_scale
    aux_slew = kit.slew_index[0] * base.slew_scale

    # Bisect without the table, from zero
    point = second.search_point(pool, kit, DFRBP_1, SETUP, corner, base, slew, slew, aux_slew, 0.0, 4 * base.delay)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    value = "none" if point.value is None else f"{point.value / PS:.3f} ps"
    print(f"{SETUP.name} (0, 0) at 1.20 V: {value}, reference {point.reference}, {point.trials} trials, "
          f"{cpu:.1f} ngspice CPU s with calibration, error {point.error!r}")
    assert not point.error
    assert math.isfinite(point.value) and 0 < point.value < 500 * PS
