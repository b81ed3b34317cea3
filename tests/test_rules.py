# Constraint pass rule tests
import math

import numpy as np
import pytest

from fivmin.cells import CAPTURE, NO_CHANGE, PULSE
from fivmin.sim.rules import (
    PULSE_TOLERANCE, PUSH_OUT, RuleError, Verdict, capture_figures, judge, pulse_figures, steady_figures,
)
from fivmin.sim.waveform import DEFAULT_THRESHOLDS, ERROR, FALL, LATE, NO_EDGE, PASS, RISE, WRONG, MeasureError

NS = 1e-9
VDD = 1.2
TIME = np.arange(10001) * 1e-12
START, STOP = 1 * NS, TIME[-1]

# Times below in ns
T_IN = 2.0
RAMP = 0.2
DELAY = 0.5
WIDTH = 1.0


def wave(*corners):
    """Samples on TIME of straight segments through (ns, volts) corners, flat past both ends."""
    return np.interp(TIME, [corner[0] * NS for corner in corners], [corner[1] for corner in corners])


def level(share, direction):
    """Volts at a share of the way from the rail an output leaves to the rail it goes to."""
    return share * VDD if direction == RISE else (1.0 - share) * VDD


def edge_corners(t50, direction, share=1.0):
    return [(0.0, level(0.0, direction)), (t50 - RAMP / 2, level(0.0, direction)),
            (t50 + RAMP / 2, level(share, direction))]


VIN = wave((0.0, 0.0), (T_IN - RAMP / 2, 0.0), (T_IN + RAMP / 2, VDD))


def report(name, figures, verdict=None):
    shown = {key: figures.get(key) for key in ("outcome", "delay", "width")}
    print(f"{name}: {shown} {'' if verdict is None else verdict.outcome} {figures.get('detail', '')}", flush=True)


# --------------------------------------------------------------------------
# Capture


def capture_of(vout, direction, stop=STOP):
    return capture_figures(TIME, VIN, vout, VDD, RISE, direction, START, stop, thresholds=DEFAULT_THRESHOLDS)


def capture(direction, delay=DELAY, after=(), stop=STOP):
    """Capture figures of an output edge `delay` ns after the input, then (ns, share) corners."""
    corners = edge_corners(T_IN + delay, direction) + [(t, level(share, direction)) for t, share in after]
    return capture_of(wave(*corners), direction, stop)


def capture_verdict(direction, name, **options):
    figures = capture(direction, **options)
    verdict = judge(CAPTURE, figures, capture(direction))
    report(f"capture {direction} {name}", figures, verdict)
    return verdict


@pytest.mark.parametrize("direction", [RISE, FALL])
def test_clean_capture_passes(direction):
    reference = capture(direction)
    assert reference["outcome"] == PASS
    assert reference["delay"] == pytest.approx(DELAY * NS, rel=1e-9)
    assert judge(CAPTURE, reference, reference) == Verdict(True, PASS, reference["detail"])


@pytest.mark.parametrize("direction", [RISE, FALL])
@pytest.mark.parametrize("factor, passed", [(1.09, True), (1.11, False), (1.2, False), (0.8, True)])
def test_capture_push_out(direction, factor, passed):
    verdict = capture_verdict(direction, f"delay x {factor}", delay=factor * DELAY)
    assert verdict.passed is passed
    assert verdict.outcome == (PASS if passed else LATE)


def test_push_out_limit_is_ten_percent():
    assert PUSH_OUT == pytest.approx(0.10)


@pytest.mark.parametrize("direction", [RISE, FALL])
def test_capture_bump_inside_band_passes(direction):
    verdict = capture_verdict(direction, "8 % bump", after=[(4.0, 1.0), (4.1, 0.92), (4.2, 1.0)])
    assert verdict.passed


@pytest.mark.parametrize("direction", [RISE, FALL])
def test_capture_glitch_fails(direction):
    verdict = capture_verdict(direction, "30 % glitch", after=[(4.0, 1.0), (4.1, 0.7), (4.2, 1.0)])
    assert not verdict.passed
    assert verdict.outcome == WRONG


@pytest.mark.parametrize("direction", [RISE, FALL])
def test_capture_truncated_fails(direction):
    # Cut the window where the edge is 60 % of the way to its rail
    t60 = T_IN + DELAY - RAMP / 2 + 0.6 * RAMP
    verdict = capture_verdict(direction, "window ends mid-edge", stop=t60 * NS)
    assert not verdict.passed
    assert verdict.outcome == NO_EDGE


@pytest.mark.parametrize("direction", [RISE, FALL])
def test_capture_stalled_edge_fails(direction):
    corners = edge_corners(9.5, direction, share=0.6)
    figures = capture_of(wave(*corners), direction)
    verdict = judge(CAPTURE, figures, capture(direction))
    report(f"capture {direction} stalled at 60 %", figures, verdict)
    assert not verdict.passed
    assert verdict.outcome == NO_EDGE


@pytest.mark.parametrize("direction", [RISE, FALL])
@pytest.mark.parametrize("order", ["small first", "large first"])
def test_capture_reports_worst_excursion_in_either_order(direction, order):
    shares = (0.8, 0.6) if order == "small first" else (0.6, 0.8)
    after = [(4.0, 1.0), (4.1, shares[0]), (4.2, 1.0), (6.0, 1.0), (6.1, shares[1]), (6.2, 1.0)]
    verdict = capture_verdict(direction, f"two excursions, {order}", after=after)
    large_at = 6.1 if order == "small first" else 4.1
    assert verdict.outcome == WRONG
    assert "by 40 %" in verdict.detail
    assert f"at {large_at:g} ns" in verdict.detail


# --------------------------------------------------------------------------
# No change

# 10 % of 1.25 V is exactly 0.125 V in binary, so the band edge can be hit exactly
STEADY_VDD = 1.25
BAND = 0.125


def steady(vout, rail, start=START, stop=STOP, time=TIME):
    figures = steady_figures(time, vout, STEADY_VDD, rail, start, stop)
    verdict = judge(NO_CHANGE, figures)
    report(f"no change rail {rail}", figures, verdict)
    return verdict


def flat(rail):
    return np.full(TIME.size, rail * STEADY_VDD)


def spike(rail, index, offset):
    """Flat rail with one sample `offset` volts off it, towards the other rail."""
    vout = flat(rail)
    vout[index] = rail * STEADY_VDD + (offset if rail == 0 else -offset)
    return vout


def bump(rail, share, centre=5.0):
    home = rail * STEADY_VDD
    top = home + (share if rail == 0 else -share) * STEADY_VDD
    return wave((0.0, home), (centre - 0.1, home), (centre, top), (centre + 0.1, home))


def test_band_is_exact():
    assert 10.0 / 100.0 * STEADY_VDD == BAND


@pytest.mark.parametrize("rail", [0, 1])
def test_flat_output_passes(rail):
    verdict = steady(flat(rail), rail)
    assert verdict.passed
    assert verdict.outcome == PASS


@pytest.mark.parametrize("rail", [0, 1])
def test_small_bump_passes(rail):
    assert steady(bump(rail, 0.05), rail).passed


@pytest.mark.parametrize("rail", [0, 1])
def test_glitch_fails(rail):
    verdict = steady(bump(rail, 0.30), rail)
    assert not verdict.passed
    assert verdict.outcome == WRONG


@pytest.mark.parametrize("rail", [0, 1])
def test_bump_at_band_edge_passes(rail):
    assert steady(spike(rail, 5000, BAND), rail).passed


@pytest.mark.parametrize("rail", [0, 1])
@pytest.mark.parametrize("past", ["one ulp", "1 mV"])
def test_bump_just_past_band_fails(rail, past):
    vout = spike(rail, 5000, BAND if past == "one ulp" else BAND + 1e-3)
    if past == "one ulp":
        vout[5000] = np.nextafter(vout[5000], (1 - rail) * STEADY_VDD)
    verdict = steady(vout, rail)
    assert not verdict.passed
    assert verdict.outcome == WRONG


@pytest.mark.parametrize("rail", [0, 1])
def test_window_past_data_raises(rail):
    with pytest.raises(MeasureError):
        steady(flat(rail), rail, stop=STOP + 1e-12)

    # Data that ends at 8 ns against a window to 10 ns
    with pytest.raises(MeasureError):
        steady(flat(rail)[:8001], rail, stop=10 * NS, time=TIME[:8001])


@pytest.mark.parametrize("rail", [0, 1])
def test_glitch_in_last_sample_fails(rail):
    verdict = steady(spike(rail, TIME.size - 1, 0.3 * STEADY_VDD), rail)
    assert not verdict.passed
    assert verdict.outcome == WRONG


@pytest.mark.parametrize("rail", [0, 1])
def test_window_ends_are_inclusive(rail):
    glitch = 0.3 * STEADY_VDD
    assert not steady(spike(rail, 6000, glitch), rail, stop=TIME[6000]).passed
    assert not steady(spike(rail, 1000, glitch), rail, start=TIME[1000]).passed

    # Glitches one sample outside the window
    assert steady(spike(rail, 6001, glitch), rail, stop=TIME[6000]).passed
    assert steady(spike(rail, 999, glitch), rail, start=TIME[1000]).passed


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_steady_reports_greatest_deviation_in_either_order(order):
    shares = (0.2, 0.4) if order == "small first" else (0.4, 0.2)
    vout = np.maximum(bump(0, shares[0], centre=4.0), bump(0, shares[1], centre=6.0))
    figures = steady_figures(TIME, vout, STEADY_VDD, 0, START, STOP)
    report(f"no change, two glitches, {order}", figures)
    assert figures["outcome"] == WRONG
    assert f"at {6.0 if order == 'small first' else 4.0:g} ns" in figures["detail"]


# --------------------------------------------------------------------------
# Pulse


def pulse_of(vout, direction, stop=STOP):
    return pulse_figures(TIME, VIN, vout, VDD, RISE, direction, START, stop, thresholds=DEFAULT_THRESHOLDS)


def pulse(direction, delay=DELAY, width=WIDTH, stop=STOP):
    lead = T_IN + delay
    trail = lead + width
    corners = edge_corners(lead, direction) + [(trail - RAMP / 2, level(1.0, direction)),
                                               (trail + RAMP / 2, level(0.0, direction))]
    return pulse_of(wave(*corners), direction, stop)


def pulse_verdict(direction, name, figures):
    verdict = judge(PULSE, figures, pulse(direction))
    report(f"pulse {direction} {name}", figures, verdict)
    return verdict


@pytest.mark.parametrize("direction", [RISE, FALL])
def test_clean_pulse_passes(direction):
    reference = pulse(direction)
    assert reference["outcome"] == PASS
    assert reference["delay"] == pytest.approx(DELAY * NS, rel=1e-9)
    assert reference["width"] == pytest.approx(WIDTH * NS, rel=1e-9)
    assert pulse_verdict(direction, "clean", reference).passed


@pytest.mark.parametrize("direction", [RISE, FALL])
@pytest.mark.parametrize("share, passed", [(0.6, False), (0.89, False), (0.91, True), (1.09, True), (1.11, False)])
def test_pulse_width(direction, share, passed):
    verdict = pulse_verdict(direction, f"width x {share}", pulse(direction, width=share * WIDTH))
    assert verdict.passed is passed
    assert verdict.outcome == (PASS if passed else WRONG)


def test_pulse_tolerance_is_ten_percent():
    assert PULSE_TOLERANCE == pytest.approx(0.10)


@pytest.mark.parametrize("direction", [RISE, FALL])
def test_runt_pulse_fails(direction):
    lead = T_IN + DELAY
    corners = [(0.0, level(0.0, direction)), (lead - 0.1, level(0.0, direction)), (lead + 0.3, level(0.6, direction)),
               (lead + 0.7, level(0.0, direction))]
    figures = pulse_of(wave(*corners), direction)
    verdict = pulse_verdict(direction, "runt to 60 %", figures)
    assert not verdict.passed
    assert verdict.outcome == WRONG


@pytest.mark.parametrize("direction", [RISE, FALL])
def test_pulse_that_sags_fails(direction):
    # The top sags to 60 %, still above the output threshold, half way through
    lead = T_IN + DELAY
    trail = lead + WIDTH
    corners = edge_corners(lead, direction) + [(lead + 0.4, level(1.0, direction)), (lead + 0.5, level(0.6, direction)),
                                               (lead + 0.6, level(1.0, direction)), (trail - RAMP / 2, level(1.0, direction)),
                                               (trail + RAMP / 2, level(0.0, direction))]
    verdict = pulse_verdict(direction, "sag to 60 %", pulse_of(wave(*corners), direction))
    assert not verdict.passed and verdict.outcome == WRONG
    assert "far rail" in verdict.detail


@pytest.mark.parametrize("direction", [RISE, FALL])
def test_bump_after_the_pulse_fails(direction):
    # A second bump to 42 % stays under the output threshold and returns before the window ends
    lead = T_IN + DELAY
    trail = lead + WIDTH
    corners = edge_corners(lead, direction) + [(trail - RAMP / 2, level(1.0, direction)),
                                               (trail + RAMP / 2, level(0.0, direction)),
                                               (trail + 1.0, level(0.0, direction)), (trail + 1.2, level(0.42, direction)),
                                               (trail + 1.4, level(0.0, direction))]
    verdict = pulse_verdict(direction, "bump to 42 % after", pulse_of(wave(*corners), direction))
    assert not verdict.passed and verdict.outcome == WRONG
    assert "after the pulse" in verdict.detail


@pytest.mark.parametrize("direction", [RISE, FALL])
@pytest.mark.parametrize("factor, passed", [(1.09, True), (1.11, False), (2.0, False)])
def test_late_full_width_pulse(direction, factor, passed):
    # A late enable on a clock gate still gives a pulse of the clock's full high time
    verdict = pulse_verdict(direction, f"delay x {factor}", pulse(direction, delay=factor * DELAY))
    assert verdict.passed is passed
    assert verdict.outcome == (PASS if passed else LATE)


@pytest.mark.parametrize("direction", [RISE, FALL])
def test_pulse_without_end_fails(direction):
    figures = pulse_of(wave(*edge_corners(T_IN + DELAY, direction)), direction)
    verdict = pulse_verdict(direction, "never ends", figures)
    assert not verdict.passed
    assert verdict.outcome == WRONG


@pytest.mark.parametrize("direction", [RISE, FALL])
def test_pulse_truncated_fails(direction):
    verdict = pulse_verdict(direction, "window ends mid-pulse", pulse(direction, stop=(T_IN + DELAY + WIDTH / 2) * NS))
    assert not verdict.passed
    assert verdict.outcome == WRONG


@pytest.mark.parametrize("direction", [RISE, FALL])
def test_pulse_missing_fails(direction):
    figures = pulse_of(wave((0.0, level(0.0, direction))), direction)
    verdict = pulse_verdict(direction, "no pulse", figures)
    assert not verdict.passed
    assert verdict.outcome == NO_EDGE


# --------------------------------------------------------------------------
# Garbled input to judge

GOOD = {"outcome": PASS, "delay": DELAY * NS, "width": WIDTH * NS, "detail": ""}


@pytest.mark.parametrize("rule", [CAPTURE, NO_CHANGE, PULSE])
@pytest.mark.parametrize("figures", [None, [], "pass", {}, {"delay": 1e-9}, {"outcome": "maybe"},
                                     {"outcome": None}], ids=repr)
def test_garbled_figures_raise(rule, figures):
    with pytest.raises(RuleError):
        judge(rule, figures, GOOD)


NUMBERS = [("delay", None), ("delay", math.nan), ("delay", math.inf), ("delay", "1e-9"), ("delay", True)]


@pytest.mark.parametrize("rule, key, value", [(CAPTURE, key, value) for key, value in NUMBERS]
                         + [(PULSE, key, value) for key, value in NUMBERS + [("width", None), ("width", math.nan)]])
def test_passing_figures_without_numbers_raise(rule, key, value):
    figures = {**GOOD, key: value}
    with pytest.raises(RuleError):
        judge(rule, figures, GOOD)
    with pytest.raises(RuleError):
        judge(rule, GOOD, figures)


@pytest.mark.parametrize("rule", [CAPTURE, PULSE])
@pytest.mark.parametrize("reference", [None, {}, "reference"], ids=repr)
def test_missing_reference_raises(rule, reference):
    with pytest.raises(RuleError):
        judge(rule, GOOD, reference)


@pytest.mark.parametrize("outcome", [PASS, WRONG, ERROR])
def test_unknown_rule_raises(outcome):
    with pytest.raises(RuleError, match="unknown pass rule"):
        judge("setup", {**GOOD, "outcome": outcome}, GOOD)


@pytest.mark.parametrize("rule", [CAPTURE, PULSE])
@pytest.mark.parametrize("outcome", [LATE, WRONG, NO_EDGE, ERROR])
def test_failed_trial_fails_without_reference(rule, outcome):
    assert judge(rule, {"outcome": outcome, "detail": "x"}) == Verdict(False, outcome, "x")
