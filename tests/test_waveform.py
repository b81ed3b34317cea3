# Tests of the waveform measurements
import math
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.interpolate import make_interp_spline
from scipy.optimize import brentq

from fivmin.sim import waveform as wf
from fivmin.sim.waveform import (
    FALL, LATE, NO_EDGE, PASS, RISE, WRONG, MeasureError, Thresholds, classify_edge, classify_steady, crossings,
    delay, first_crossing, settle_time, transition, value_at, worst_deviation,
)

NS = 1e-9
FS = 1e-15
VDD = 1.2


def say(text):
    print(text, flush=True)


def pwl(*points):
    """Piecewise-linear waveform from (time in ns, volts) corner points."""
    t = np.array([p[0] for p in points], dtype=float) * NS
    v = np.array([p[1] for p in points], dtype=float)
    return t, v


def resample(t, v, step, offset):
    """The same piecewise-linear waveform on a grid that misses its corners."""
    grid = np.arange(t[0] + offset, t[-1], step)
    grid = np.concatenate(([t[0]], grid, [t[-1]]))
    return grid, np.interp(grid, t, v)


def on_grid(t, *waves):
    return [np.interp(t, *w) for w in waves]


# Two edges with different slews, both on one time axis (0 .. 20 ns):
#   edge 1: input rises 0 -> 1.2 V over 1..2 ns, output falls 1.2 -> 0 V over 3..5 ns
#   edge 2: input falls 1.2 -> 0 V over 10..10.5 ns, output rises 0 -> 1.2 V over 11..14 ns
VIN = pwl((0, 0), (1, 0), (2, VDD), (10, VDD), (10.5, 0), (20, 0))
VOUT = pwl((0, VDD), (3, VDD), (5, 0), (11, 0), (14, VDD), (20, VDD))
T_ALL = np.union1d(VIN[0], VOUT[0])
VIN_V, VOUT_V = on_grid(T_ALL, VIN, VOUT)

# By hand.  A ramp from t0 to t1 crosses p % of its swing at t0 + p/100 (t1 - t0),
# counted from the rail it leaves.
IN_RISE_50 = 1 * NS + 0.5 * (1 * NS)            # 1.5 ns
OUT_FALL_50 = 3 * NS + 0.5 * (2 * NS)           # 4.0 ns
DELAY_1 = OUT_FALL_50 - IN_RISE_50              # 2.5 ns
OUT_FALL_80 = 3 * NS + 0.2 * (2 * NS)           # 80 % of VDD reached at 3.4 ns
OUT_FALL_20 = 3 * NS + 0.8 * (2 * NS)           # 20 % of VDD reached at 4.6 ns
TRAN_1 = OUT_FALL_20 - OUT_FALL_80              # 1.2 ns
IN_FALL_50 = 10 * NS + 0.5 * (0.5 * NS)         # 10.25 ns
OUT_RISE_50 = 11 * NS + 0.5 * (3 * NS)          # 12.5 ns
DELAY_2 = OUT_RISE_50 - IN_FALL_50              # 2.25 ns
TRAN_2 = (11 * NS + 0.8 * 3 * NS) - (11 * NS + 0.2 * 3 * NS)   # 13.4 - 11.6 = 1.8 ns
TRAN_IN_RISE = 0.6 * (1 * NS)                   # 0.6 ns
TRAN_IN_FALL = 0.6 * (0.5 * NS)                 # 0.3 ns


# ---------------------------------------------------------------- delay, transition


@pytest.mark.parametrize("grid", ["corners", "resampled"])
def test_delay_and_transition_by_hand(grid):
    t, vin, vout = T_ALL, VIN_V, VOUT_V
    if grid == "resampled":
        t, vin = resample(T_ALL, VIN_V, 0.1 * NS, 0.037 * NS)
        vout = np.interp(t, T_ALL, VOUT_V)
    assert DELAY_1 == pytest.approx(2.5 * NS, abs=FS) and DELAY_2 == pytest.approx(2.25 * NS, abs=FS)
    d1 = delay(t, vin, vout, VDD, RISE, FALL, start=0.0, stop=8 * NS)
    d2 = delay(t, vin, vout, VDD, FALL, RISE, start=8 * NS, stop=20 * NS)
    assert d1 == pytest.approx(DELAY_1, abs=FS)
    assert d2 == pytest.approx(DELAY_2, abs=FS)
    assert transition(t, vout, VDD, FALL, stop=8 * NS) == pytest.approx(TRAN_1, abs=FS)
    assert transition(t, vout, VDD, RISE, start=8 * NS) == pytest.approx(TRAN_2, abs=FS)
    assert transition(t, vin, VDD, RISE) == pytest.approx(TRAN_IN_RISE, abs=FS)
    assert transition(t, vin, VDD, FALL) == pytest.approx(TRAN_IN_FALL, abs=FS)


def test_swapped_edges_do_not_measure():
    t, vin, vout = T_ALL, VIN_V, VOUT_V
    # In edge 1's window there is no input fall and no output rise.
    assert delay(t, vin, vout, VDD, FALL, FALL, stop=8 * NS) is None
    assert delay(t, vin, vout, VDD, RISE, RISE, stop=8 * NS) is None
    assert transition(t, vout, VDD, RISE, stop=8 * NS) is None
    # Over the whole record the first output rise is edge 2's: input rise at 1.5 ns to 12.5 ns.
    assert delay(t, vin, vout, VDD, RISE, RISE) == pytest.approx(OUT_RISE_50 - IN_RISE_50, abs=FS)


def test_delay_thresholds_other_than_50():
    t, vin, vout = T_ALL, VIN_V, VOUT_V
    # Input 30 % rising: 1 + 0.3 * 1 = 1.3 ns; output 70 % falling: 3 + 0.3 * 2 = 3.6 ns.
    expected = (3 * NS + 0.3 * 2 * NS) - (1 * NS + 0.3 * 1 * NS)   # 2.3 ns
    got = delay(t, vin, vout, VDD, RISE, FALL, stop=8 * NS, in_pct=30, out_pct=70)
    assert got == pytest.approx(expected, abs=FS)
    # 10 % / 90 % slew thresholds on the falling output: 4.8 - 3.2 = 1.6 ns.
    got = transition(t, vout, VDD, FALL, stop=8 * NS, lower_pct=10, upper_pct=90)
    assert got == pytest.approx((3 * NS + 0.9 * 2 * NS) - (3 * NS + 0.1 * 2 * NS), abs=FS)


def test_derate_multiplies():
    t, vout = T_ALL, VOUT_V
    assert transition(t, vout, VDD, FALL, stop=8 * NS, derate=0.5) == pytest.approx(0.5 * TRAN_1, abs=FS)
    assert transition(t, vout, VDD, RISE, start=8 * NS, derate=0.5) == pytest.approx(0.9 * NS, abs=FS)
    assert transition(t, vout, VDD, RISE, start=8 * NS, derate=2.0) == pytest.approx(3.6 * NS, abs=FS)


def test_delay_is_from_first_input_crossing_after_start():
    # Two input rises; the output follows the second.  With start before the
    # first input rise the delay counts from the first one.
    t_in, v_in = pwl((0, 0), (1, 0), (2, VDD), (3, VDD), (4, 0), (6, 0), (7, VDD), (20, VDD))
    t_out, v_out = pwl((0, VDD), (8, VDD), (9, 0), (20, 0))
    t = np.union1d(t_in, t_out)
    vin, vout = np.interp(t, t_in, v_in), np.interp(t, t_out, v_out)
    assert delay(t, vin, vout, VDD, RISE, FALL) == pytest.approx(8.5 * NS - 1.5 * NS, abs=FS)
    assert delay(t, vin, vout, VDD, RISE, FALL, start=5 * NS) == pytest.approx(8.5 * NS - 6.5 * NS, abs=FS)


def test_delay_output_before_input_is_not_measured():
    # Output falls (4 ns) before the input rises (6.5 ns): no output fall after the input.
    t = np.array([0, 3, 5, 6, 7, 10]) * NS
    vin = np.array([0, 0, 0, 0, VDD, VDD])
    vout = np.array([VDD, VDD, 0, 0, 0, 0])
    assert delay(t, vin, vout, VDD, RISE, FALL) is None


# ---------------------------------------------------------------- crossings


def test_crossing_is_linear_between_bracketing_samples():
    # Coarse, uneven grid with strong curvature: a smooth interpolant would differ by far more than rounding.
    t = np.array([0.0, 1.0, 3.0, 4.0, 7.0, 7.5]) * NS
    v = np.array([0.0, 0.3, 0.9, 1.1, 0.2, 0.1])
    level = 0.5
    rise = 1 * NS + (0.5 - 0.3) / (0.9 - 0.3) * (2 * NS)    # 1 + (0.2 / 0.6) * 2 = 1.6667 ns
    fall = 4 * NS + (1.1 - 0.5) / (1.1 - 0.2) * (3 * NS)    # 4 + (0.6 / 0.9) * 3 = 6.0 ns
    got = crossings(t, v, level)
    assert got.shape == (2,)
    assert got[0] == pytest.approx(rise, rel=1e-12, abs=0)
    assert got[1] == pytest.approx(fall, rel=1e-12, abs=0)
    assert first_crossing(t, v, level, RISE) == pytest.approx(rise, rel=1e-12, abs=0)
    assert first_crossing(t, v, level, FALL) == pytest.approx(fall, rel=1e-12, abs=0)
    # A second method: brentq on SciPy's linear interpolant over each bracketing interval.
    line = make_interp_spline(t, v - level, k=1)
    assert got[0] == pytest.approx(brentq(line, t[1], t[2], xtol=1e-25), abs=1e-24)
    assert got[1] == pytest.approx(brentq(line, t[3], t[4], xtol=1e-25), abs=1e-24)
    # A cubic through the same samples crosses elsewhere: the test tells them apart.
    cubic = make_interp_spline(t, v - level, k=3)
    assert abs(brentq(cubic, t[1], t[2]) - rise) > 1e-12


def test_crossing_in_last_interval_and_at_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    assert first_crossing(t, [0.0, 0.1, 0.2, 1.0], 0.6, RISE) == pytest.approx(2.5 * NS, rel=1e-12)
    # A sample exactly on the level between the two sides is the crossing.
    assert first_crossing(t, [0.0, 0.6, 1.2, 1.2], 0.6, RISE) == 1.0 * NS
    # Several samples on the level: the first of them (the time the level is reached).
    assert first_crossing(t, [0.0, 0.6, 0.6, 1.2], 0.6, RISE) == 1.0 * NS
    # Touching the level and turning back is no crossing.
    assert first_crossing(t, [0.0, 0.6, 0.0, 0.0], 0.6, RISE) is None
    assert first_crossing(t, [0.0, 0.6, 0.6, 0.0], 0.6, None) is None
    # The first sample on the level: the waveform was never on the other side.
    assert first_crossing(t, [0.6, 1.0, 1.2, 1.2], 0.6, RISE) is None


def test_window_is_closed():
    t = np.array([0.0, 1.0, 2.0]) * NS
    v = [0.0, 0.6, 1.2]
    assert crossings(t, v, 0.6, RISE, start=1 * NS).tolist() == [1 * NS]
    assert crossings(t, v, 0.6, RISE, stop=1 * NS).tolist() == [1 * NS]
    assert first_crossing(t, v, 0.3, RISE, start=0.5 * NS + 1e-18) is None
    assert first_crossing(t, v, 0.3, RISE, stop=0.5 * NS - 1e-18) is None


@pytest.mark.parametrize("a, b", [(0.8, 1.2), (1.2, 0.8)])
def test_first_crossing_of_two_pulses_in_both_orders(a, b):
    t, v = pwl((0, 0), (1, 0), (2, a), (3, 0), (5, 0), (6, b), (7, 0), (9, 0))
    level = 0.6
    # Ramps from 0 reach 0.6 V at t0 + 0.6 / peak (ns); they leave it at t_peak + (1 - 0.6 / peak).
    first_a = 1 * NS + 0.6 / a * NS
    first_b = 5 * NS + 0.6 / b * NS
    got = crossings(t, v, level)
    expected = [first_a, 2 * NS + (1 - 0.6 / a) * NS, first_b, 6 * NS + (1 - 0.6 / b) * NS]
    assert got == pytest.approx(expected, abs=FS)
    assert first_crossing(t, v, level, RISE) == pytest.approx(first_a, abs=FS)
    assert first_crossing(t, v, level, RISE, start=4 * NS) == pytest.approx(first_b, abs=FS)
    assert first_crossing(t, v, level, FALL) == pytest.approx(expected[1], abs=FS)


@pytest.mark.parametrize("order", ["runt first", "full first"])
def test_transition_takes_first_complete_edge(order):
    # A runt rise to 0.7 V crosses 20 % (0.24 V) but not 80 % (0.96 V).
    if order == "runt first":
        # full edge 4..5 ns: 4.2 .. 4.8 ns
        t, v = pwl((0, 0), (1, 0), (2, 0.7), (3, 0), (4, 0), (5, VDD), (9, VDD))
        expected = 0.6 * NS
    else:
        # full edge 1..3 ns: 1.4 .. 2.6 ns, then a fall and a runt
        t, v = pwl((0, 0), (1, 0), (3, VDD), (4, VDD), (5, 0), (6, 0), (7, 0.7), (8, 0), (9, 0))
        expected = 1.2 * NS
    assert transition(t, v, VDD, RISE) == pytest.approx(expected, abs=FS)


@pytest.mark.parametrize("slews", [(1, 3), (3, 1)])
def test_transition_of_two_full_edges_picks_the_first(slews):
    s1, s2 = slews
    t, v = pwl((0, 0), (1, 0), (1 + s1, VDD), (5, VDD), (6, 0), (7, 0), (7 + s2, VDD), (12, VDD))
    assert transition(t, v, VDD, RISE) == pytest.approx(0.6 * s1 * NS, abs=FS)
    assert transition(t, v, VDD, RISE, start=6.5 * NS) == pytest.approx(0.6 * s2 * NS, abs=FS)


# ---------------------------------------------------------------- settle


@pytest.mark.parametrize("peaks", [(1.5, 1.35), (1.35, 1.5)])
def test_settle_is_the_last_entry_into_the_band(peaks):
    p1, p2 = peaks
    # Band of 10 % of 1.2 V around 1.2 V: 1.08 .. 1.32 V.
    t, v = pwl((0, 0), (3, 0), (5, VDD), (6, p1), (7, VDD), (8, p2), (9, VDD), (12, VDD))
    # Last entry: from p2 at 8 ns down to 1.2 V at 9 ns, through 1.32 V.
    expected = 8 * NS + (p2 - 1.32) / (p2 - VDD) * NS
    assert settle_time(t, v, VDD, VDD, 0.0) == pytest.approx(expected, abs=FS)
    # Stopping before the second excursion leaves the band (at 7.2 ns the value
    # is 1.2 + 0.2 * (p2 - 1.2) <= 1.26 V): the first one's exit is the settle.
    expected_first = 6 * NS + (p1 - 1.32) / (p1 - VDD) * NS
    assert settle_time(t, v, VDD, VDD, 0.0, stop=7.2 * NS) == pytest.approx(expected_first, abs=FS)


def test_settle_edges():
    t, v = pwl((0, VDD), (3, VDD), (5, 0), (12, 0))
    # Falling to 0: enters the band (0.12 V) at 3 + 0.9 * 2 = 4.8 ns.
    assert settle_time(t, v, VDD, 0.0, 0.0) == pytest.approx(4.8 * NS, abs=FS)
    # Inside the band for the whole window: the window start.
    assert settle_time(t, v, VDD, 0.0, 6 * NS) == 6 * NS
    # Not inside the band at the end: None, never 0.
    assert settle_time(t, v, VDD, 0.0, 0.0, stop=4 * NS) is None
    assert settle_time(t, v, VDD, VDD, 0.0) is None
    # An undershoot below the lower edge of the band counts too: -0.2 V at 7 ns, back at 8 ns.
    t, v = pwl((0, VDD), (3, VDD), (5, 0), (7, -0.2), (8, 0), (12, 0))
    assert settle_time(t, v, VDD, 0.0, 0.0) == pytest.approx(7 * NS + (0.2 - 0.12) / 0.2 * NS, abs=FS)


# ---------------------------------------------------------------- missing and garbled


def test_missing_edges_are_none_never_zero():
    t, v = pwl((0, 0), (1, 0), (2, 0.5), (9, 0.5))
    assert first_crossing(t, v, 0.6, RISE) is None
    assert first_crossing(t, v, 0.3, FALL) is None
    assert crossings(t, v, 0.6).size == 0
    assert transition(t, v, VDD, RISE) is None            # reaches 20 % but not 80 %
    assert delay(t, v, v, VDD, RISE, RISE) is None        # no 50 % input crossing
    vin = np.interp(t, *pwl((0, 0), (1, 0), (2, VDD), (9, VDD)))
    assert delay(t, vin, v, VDD, RISE, RISE) is None      # input crosses, output does not
    # The edge starts before the window: its 20 % crossing is missing.
    assert transition(t, vin, VDD, RISE, start=1.5 * NS) is None


def test_value_at():
    t, v = pwl((0, 0), (1, 0.3), (3, 0.9))
    assert value_at(t, v, 2 * NS) == pytest.approx(0.6, abs=1e-15)
    assert value_at(t, v, 3 * NS) == 0.9
    with pytest.raises(MeasureError):
        value_at(t, v, 3.1 * NS)


GOOD_T = np.array([0.0, 1.0, 2.0, 3.0]) * NS
GOOD_V = np.array([0.0, 0.0, VDD, VDD])


@pytest.mark.parametrize("time, value", [
    (GOOD_T, GOOD_V[:3]),                                   # different lengths
    (GOOD_T[:3], GOOD_V),
    (GOOD_T, np.array([0.0, np.nan, VDD, VDD])),            # NaN in the value
    (np.array([0.0, np.nan, 2.0, 3.0]) * NS, GOOD_V),       # NaN in time
    (GOOD_T, np.array([0.0, np.inf, VDD, VDD])),            # infinite
    (np.array([0.0, 1.0, 1.0, 3.0]) * NS, GOOD_V),          # time repeats
    (np.array([0.0, 2.0, 1.0, 3.0]) * NS, GOOD_V),          # time goes back
    (np.array([]), np.array([])),                           # empty
    (GOOD_T.reshape(2, 2), GOOD_V.reshape(2, 2)),           # not 1-D
    (GOOD_T, ["a", "b", "c", "d"]),                         # not numbers
])
def test_garbled_arrays_raise(time, value):
    with pytest.raises(MeasureError):
        crossings(time, value, 0.6)
    with pytest.raises(MeasureError):
        transition(time, value, VDD, RISE)
    with pytest.raises(MeasureError):
        settle_time(time, value, VDD, VDD, None)
    with pytest.raises(MeasureError):
        classify_steady(time, value, VDD, 0.0, None, None)
    with pytest.raises(MeasureError):
        classify_edge(time, value, value, VDD, RISE, RISE, None, None)


def test_garbled_arguments_raise():
    t, v = GOOD_T, GOOD_V
    cases = [
        lambda: delay(t, v, v, VDD, RISE, RISE, in_pct=100.1),          # threshold > 100
        lambda: delay(t, v, v, VDD, RISE, RISE, out_pct=-0.1),          # threshold < 0
        lambda: delay(t, v, v, VDD, RISE, RISE, in_pct=float("nan")),
        lambda: transition(t, v, VDD, RISE, upper_pct=101),
        lambda: transition(t, v, VDD, RISE, lower_pct=80, upper_pct=20),  # lower above upper
        lambda: transition(t, v, VDD, RISE, derate=0.0),
        lambda: transition(t, v, VDD, RISE, derate=float("nan")),
        lambda: settle_time(t, v, VDD, VDD, 0.0, band_pct=101),
        lambda: settle_time(t, v, VDD, 1.0, 0.0),                        # level not a rail
        lambda: crossings(t, v, float("nan")),
        lambda: crossings(t, v, 0.6, direction="up"),
        lambda: first_crossing(t, v, 0.6, RISE, start=-1 * NS),          # window before the data
        lambda: first_crossing(t, v, 0.6, RISE, stop=4 * NS),            # window after the data
        lambda: first_crossing(t, v, 0.6, RISE, start=2 * NS, stop=1 * NS),
        lambda: transition(t, v, 0.0, RISE),                             # no supply
        lambda: transition(t, v, -1.2, RISE),
        lambda: classify_edge(t, v, v, VDD, RISE, RISE, 0.0, 3 * NS, limit=-1 * NS),
        lambda: classify_edge(t, v, v, VDD, RISE, RISE, 0.0, 3 * NS, band_pct=50),
        lambda: classify_edge(t, v, v, VDD, RISE, "sideways", 0.0, 3 * NS),
        lambda: classify_edge(t, v, v, VDD, RISE, RISE, 0.0, 3 * NS, thresholds={"input": 50}),
        lambda: classify_steady(t, v, VDD, 0.6, 0.0, 3 * NS),            # level not a rail
        lambda: Thresholds(input_pct_rise=101),
        lambda: Thresholds(slew_lower_pct_fall=80, slew_upper_pct_fall=80),
        lambda: Thresholds(slew_derate=-1),
    ]
    for i, case in enumerate(cases):
        with pytest.raises(MeasureError):
            case()
            pytest.fail(f"case {i} did not raise")


def test_window_end_rounding_is_accepted():
    t = np.array([0.0, 1.0, 3e-8 / NS]) * NS
    v = [0.0, 0.6, 1.2]
    stop = t[-1] + np.spacing(t[-1])     # one unit in the last place past the data
    assert first_crossing(t, v, 0.3, RISE, stop=stop) == pytest.approx(0.5 * NS, abs=FS)


# ---------------------------------------------------------------- outcomes


def edge(vdd, out_points, in_points=None, **kwargs):
    """Classify an expected output rise after an input rise at 1..2 ns (50 % at 1.5 ns)."""
    in_points = in_points or ((0, 0), (1, 0), (2, vdd), (20, vdd))
    t_in, v_in = pwl(*in_points)
    t_out, v_out = pwl(*out_points)
    t = np.union1d(t_in, t_out)
    vin, vout = np.interp(t, t_in, v_in), np.interp(t, t_out, v_out)
    kwargs.setdefault("out_dir", RISE)
    return classify_edge(t, vin, vout, vdd, RISE, kwargs.pop("out_dir"), 0.0, 20 * NS, **kwargs)


def test_pass_carries_hand_calculated_figures():
    r = edge(VDD, ((0, 0), (3, 0), (5, VDD), (20, VDD)), limit=10 * NS)
    assert r.outcome == PASS
    assert r.delay == pytest.approx(4.0 * NS - 1.5 * NS, abs=FS)
    assert r.transition == pytest.approx(0.6 * 2 * NS, abs=FS)
    # Settles into 1.08 V at 3 + 0.9 * 2 = 4.8 ns, 3.3 ns after the input's 1.5 ns.
    assert r.settle == pytest.approx(3.3 * NS, abs=FS)
    assert r.final == VDD
    assert "settles" in r.detail
    # Falling output after a rising input, with the kit-like header taken apart by direction.
    r = edge(VDD, ((0, VDD), (3, VDD), (4, 0), (20, 0)), out_dir=FALL)
    assert r.outcome == PASS
    assert r.delay == pytest.approx(3.5 * NS - 1.5 * NS, abs=FS)
    assert r.transition == pytest.approx(0.6 * NS, abs=FS)
    assert r.settle == pytest.approx(3.9 * NS - 1.5 * NS, abs=FS)


def test_limit_of_zero_is_accepted_and_a_negative_one_is_not():
    out = ((0, 0), (3, 0), (5, VDD), (20, VDD))      # settles 3.3 ns after the input
    r = edge(VDD, out, limit=0.0)
    say(f"limit 0: {r.outcome}, settle {r.settle / NS:.6g} ns ({r.detail})")
    assert r.outcome == LATE
    assert r.settle == pytest.approx(3.3 * NS, abs=FS)
    below = float(np.nextafter(0.0, -1.0))
    with pytest.raises(MeasureError) as error:
        edge(VDD, out, limit=below)
    say(f"limit {below!r}: {error.value}")


def test_thresholds_from_header_by_direction():
    header = SimpleNamespace(
        input_pct={"rise": 30.0, "fall": 60.0}, output_pct={"rise": 40.0, "fall": 70.0},
        slew_lower_pct={"rise": 10.0, "fall": 25.0}, slew_upper_pct={"rise": 90.0, "fall": 75.0},
        slew_derate=0.5,
    )
    th = Thresholds.from_header(header)
    assert (th.input(RISE), th.input(FALL), th.output(RISE), th.output(FALL)) == (30.0, 60.0, 40.0, 70.0)
    assert (th.slew_lower(RISE), th.slew_upper(RISE), th.slew_lower(FALL), th.slew_upper(FALL)) == (10, 90, 25, 75)
    r = edge(VDD, ((0, 0), (3, 0), (5, VDD), (20, VDD)), thresholds=th)
    # Input 30 % at 1.3 ns; output 40 % at 3.8 ns; 10..90 % is 3.2..4.8 ns, derated by 0.5.
    assert r.outcome == PASS
    assert r.delay == pytest.approx(3.8 * NS - 1.3 * NS, abs=FS)
    assert r.transition == pytest.approx(0.5 * 1.6 * NS, abs=FS)
    assert r.settle == pytest.approx(4.8 * NS - 1.3 * NS, abs=FS)


def test_settle_just_past_the_limit():
    out = ((0, 0), (3, 0), (5, VDD), (20, VDD))      # settle 3.3 ns after the input
    assert edge(VDD, out, limit=3.3 * NS + FS).outcome == PASS
    late = edge(VDD, out, limit=3.3 * NS - FS)
    assert late.outcome == LATE
    assert late.settle == pytest.approx(3.3 * NS, abs=FS)
    assert "later than the limit" in late.detail


@pytest.mark.parametrize("vdd", [1.2, 0.4])
def test_final_level_just_inside_and_outside_the_band(vdd):
    inside = edge(vdd, ((0, 0), (3, 0), (5, 0.901 * vdd), (20, 0.901 * vdd)))
    outside = edge(vdd, ((0, 0), (3, 0), (5, 0.899 * vdd), (20, 0.899 * vdd)))
    assert inside.outcome == PASS
    assert outside.outcome == NO_EDGE
    assert outside.final == pytest.approx(0.899 * vdd)
    assert "between the rails" in outside.detail
    # The same at the low rail for an expected fall.
    inside = edge(vdd, ((0, vdd), (3, vdd), (5, 0.099 * vdd), (20, 0.099 * vdd)), out_dir=FALL)
    outside = edge(vdd, ((0, vdd), (3, vdd), (5, 0.101 * vdd), (20, 0.101 * vdd)), out_dir=FALL)
    assert (inside.outcome, outside.outcome) == (PASS, NO_EDGE)


# Supplies and bands whose edges need no rounding: 10 % of 2.5 V is 0.25 V and
# 12.5 % of 1.0 V is 0.125 V, so vdd - band and vdd + band are exact.
EXACT_BANDS = [(2.5, 10.0), (1.0, 12.5)]


def band_edge(vdd, band_pct):
    """The band as classify_edge computes it; the levels vdd - band and vdd + band must be exact."""
    band = band_pct / 100.0 * vdd
    assert vdd - (vdd - band) == band and (vdd + band) - vdd == band
    return band


@pytest.mark.parametrize("vdd, band_pct", EXACT_BANDS)
def test_final_level_exactly_on_the_band_edge_is_at_the_expected_rail(vdd, band_pct):
    band = band_edge(vdd, band_pct)
    for out_dir, rail, level, start in ((RISE, vdd, vdd - band, 0.0), (FALL, 0.0, band, vdd)):
        r = edge(vdd, ((0, start), (3, start), (5, level), (20, level)), out_dir=out_dir, band_pct=band_pct)
        assert r.final == level and abs(r.final - rail) == band
        assert r.outcome == PASS, (out_dir, r.detail)
        # The output reaches the band edge at 5 ns, 3.5 ns after the input's 50 % at 1.5 ns.
        assert r.settle == pytest.approx(3.5 * NS, abs=FS)
        # One unit in the last place further from the rail is outside the band.
        past = float(np.nextafter(level, start))
        r = edge(vdd, ((0, start), (3, start), (5, past), (20, past)), out_dir=out_dir, band_pct=band_pct)
        assert r.final == past and abs(r.final - rail) > band
        assert r.outcome == NO_EDGE and "between the rails" in r.detail, out_dir


@pytest.mark.parametrize("vdd, band_pct", EXACT_BANDS)
def test_final_level_exactly_on_the_band_edge_is_at_the_other_rail(vdd, band_pct):
    band = band_edge(vdd, band_pct)
    # The output crosses, then comes back to the band edge of the rail it started from.
    for out_dir, start, far, level in ((RISE, 0.0, vdd, band), (FALL, vdd, 0.0, vdd - band)):
        points = ((0, start), (3, start), (4, far), (6, far), (7, level), (20, level))
        r = edge(vdd, points, out_dir=out_dir, band_pct=band_pct)
        assert r.final == level and abs(r.final - start) == band
        assert r.outcome == WRONG and "comes back" in r.detail, (out_dir, r.detail)
        past = float(np.nextafter(level, far))
        points = ((0, start), (3, start), (4, far), (6, far), (7, past), (20, past))
        r = edge(vdd, points, out_dir=out_dir, band_pct=band_pct)
        assert r.final == past and abs(r.final - start) > band
        assert r.outcome == NO_EDGE and "between the rails" in r.detail, out_dir


@pytest.mark.parametrize("vdd, band_pct", EXACT_BANDS)
def test_rail_level_inside_on_and_past_the_band_edge(vdd, band_pct):
    band = band_edge(vdd, band_pct)
    for rail, level in ((vdd, 1), (0.0, 0)):
        for value, expected in ((rail, level), (rail - band / 2, level), (rail + band / 2, level),
                                (rail - band, level), (rail + band, level),
                                (float(np.nextafter(rail - band, -np.inf)), None),
                                (float(np.nextafter(rail + band, np.inf)), None)):
            found = wf.rail_level(value, vdd, band_pct)
            say(f"{value!r} V against the {rail:g} V rail, band {band:g} V: {found}")
            assert found == expected, (value, rail)
    assert wf.rail_level(vdd / 2, vdd, band_pct) is None


def test_rail_level_uses_the_default_band():
    vdd = 2.5
    band = band_edge(vdd, wf.RAIL_BAND_PCT)
    assert wf.rail_level(vdd - band, vdd) == 1 and wf.rail_level(band, vdd) == 0
    assert wf.rail_level(float(np.nextafter(vdd - band, 0.0)), vdd) is None
    assert wf.rail_level(float(np.nextafter(band, vdd)), vdd) is None


@pytest.mark.parametrize("value, vdd, band_pct", [
    ("high", VDD, 10.0), (float("nan"), VDD, 10.0), (float("inf"), VDD, 10.0), (None, VDD, 10.0),
    (VDD, VDD, 50.0), (VDD, VDD, 60.0), (VDD, VDD, -1.0), (VDD, VDD, float("nan")),
    (VDD, 0.0, 10.0), (VDD, -1.2, 10.0), (VDD, "vdd", 10.0),
])
def test_rail_level_garbled_input_raises(value, vdd, band_pct):
    with pytest.raises(MeasureError) as error:
        wf.rail_level(value, vdd, band_pct)
    say(f"rail_level({value!r}, {vdd!r}, {band_pct!r}): {error.value}")


def test_stuck_at_68_percent_is_no_edge():
    vdd = 0.4
    r = edge(vdd, ((0, 0), (3, 0), (5, 0.68 * vdd), (20, 0.68 * vdd)), limit=100 * NS)
    assert r.outcome == NO_EDGE
    assert r.settle is None
    assert r.final == pytest.approx(0.68 * vdd)
    assert "68 %" in r.detail
    # It did cross 50 % at 3 + (0.5 / 0.68) * 2 ns; the delay of that crossing is kept.
    assert r.delay == pytest.approx(3 * NS + 0.5 / 0.68 * 2 * NS - 1.5 * NS, abs=FS)


def test_no_edge_cases():
    # Never moves: stays at its starting rail, which is the wrong one.
    r = edge(VDD, ((0, 0), (20, 0)))
    assert r.outcome == NO_EDGE and r.delay is None and "starting rail" in r.detail
    # Already at the expected rail: no edge after the input.
    r = edge(VDD, ((0, VDD), (20, VDD)))
    assert r.outcome == NO_EDGE and r.delay is None
    # Neither input nor output moves.
    r = edge(VDD, ((0, 0), (20, 0)), in_points=((0, 0), (20, 0)))
    assert r.outcome == NO_EDGE and "input never crosses" in r.detail
    # Output rises only before the input does (and stays): not a response to it.
    r = edge(VDD, ((0, 0), (0.2, 0), (0.5, VDD), (20, VDD)))
    assert r.outcome == NO_EDGE and r.delay is None


def test_wrong_cases():
    # Crosses and comes back to the start rail.
    r = edge(VDD, ((0, 0), (3, 0), (4, VDD), (6, VDD), (7, 0), (20, 0)))
    assert r.outcome == WRONG and r.settle is None and "comes back" in r.detail
    assert r.delay == pytest.approx(3.5 * NS - 1.5 * NS, abs=FS)
    # Moves the wrong way: starts high, falls to 0 while a rise is expected.
    r = edge(VDD, ((0, VDD), (3, VDD), (4, 0), (20, 0)))
    assert r.outcome == WRONG and "wrong way" in r.detail
    # Input never crosses, output does.
    r = edge(VDD, ((0, 0), (3, 0), (4, VDD), (20, VDD)), in_points=((0, 0), (20, 0)))
    assert r.outcome == WRONG and "input never crosses" in r.detail


def test_outcome_uses_the_input_edge_direction():
    # Expected input fall, but the input only rises: no reference edge.
    t, vin = pwl((0, 0), (1, 0), (2, VDD), (20, VDD))
    vout = np.interp(t, *pwl((0, 0), (20, 0)))
    assert classify_edge(t, vin, vout, VDD, FALL, RISE, 0.0, 20 * NS).outcome == NO_EDGE


@pytest.mark.parametrize("rail, sign", [(0.0, 1.0), (VDD, -1.0)])
def test_steady_glitch_just_inside_and_outside(rail, sign):
    for height, outcome in ((0.099, PASS), (0.101, WRONG)):
        t, v = pwl((0, rail), (2, rail), (2.5, rail + sign * height * VDD), (3, rail), (10, rail))
        r = classify_steady(t, v, VDD, rail, 0.0, 10 * NS)
        assert r.outcome == outcome, (rail, height)
        assert r.final == rail and r.delay is None and r.settle is None
        assert "2.5 ns" in r.detail


@pytest.mark.parametrize("vdd, band_pct", EXACT_BANDS)
@pytest.mark.parametrize("at_vdd, sign", [(False, 1.0), (False, -1.0), (True, 1.0), (True, -1.0)])
def test_steady_glitch_exactly_on_the_band_edge(vdd, band_pct, at_vdd, sign):
    band = band_edge(vdd, band_pct)
    rail = vdd if at_vdd else 0.0
    level = rail + sign * band
    past = float(np.nextafter(level, sign * np.inf))
    assert abs(level - rail) == band and abs(past - rail) > band
    for peak, outcome in ((level, PASS), (past, WRONG)):
        t, v = pwl((0, rail), (2, rail), (2.5, peak), (3, rail), (10, rail))
        r = classify_steady(t, v, vdd, rail, 0.0, 10 * NS, band_pct=band_pct)
        assert r.outcome == outcome, (rail, sign, peak)


@pytest.mark.parametrize("heights", [(0.2, 0.3), (0.3, 0.2)])
def test_worst_deviation_both_orders(heights):
    h1, h2 = heights
    t, v = pwl((0, 0), (2, 0), (2.5, h1), (3, 0), (5, 0), (5.5, -h2), (6, 0), (10, 0))
    when, dev = worst_deviation(t, v, 0.0)
    if h1 > h2:
        assert (when, dev) == (2.5 * NS, h1)
    else:
        assert (when, dev) == (5.5 * NS, -h2)
    r = classify_steady(t, v, VDD, 0.0, 0.0, 10 * NS)
    assert r.outcome == WRONG
    assert f"{2.5 if h1 > h2 else 5.5:g} ns" in r.detail
    # Equal deviations: the earliest.
    t, v = pwl((0, 0), (2, 0), (2.5, 0.2), (3, 0), (5, 0), (5.5, -0.2), (6, 0), (10, 0))
    assert worst_deviation(t, v, 0.0) == (2.5 * NS, 0.2)
    # Outside the window the glitch does not count.
    assert classify_steady(t, v, VDD, 0.0, 3 * NS, 5 * NS).outcome == PASS


def test_outcome_names():
    assert (wf.PASS, wf.LATE, wf.WRONG, wf.NO_EDGE, wf.ERROR) == ("pass", "late", "wrong", "no edge", "error")
    assert (wf.RISE, wf.FALL) == ("rise", "fall")
    assert math.isclose(wf.RAIL_BAND_PCT, 10.0)


def test_rail_level_exactly_one_tolerance_from_the_supply():
    # Choose a supply whose tolerance of 1e-9 of it is a whole number of its last-place units, so that a level
    # one tolerance away is representable and the difference is exact
    tolerance = round(1.2e-9 / 2**-52) * 2**-52
    vdd = tolerance / 1e-9
    assert 1e-9 * vdd == tolerance
    t = np.array([0.0, 1 * NS, 2 * NS])
    high, low = np.full(3, vdd), np.zeros(3)
    say(f"vdd {vdd!r} V, tolerance {tolerance!r} V")
    for level, wave, rail in ((vdd + tolerance, high, vdd), (vdd - tolerance, high, vdd),
                              (tolerance, low, 0.0), (-tolerance, low, 0.0)):
        assert abs(level - rail) == tolerance
        steady = classify_steady(t, wave, vdd, level, 0.0, 2 * NS)
        assert steady.outcome == PASS and f"of {rail:g} V" in steady.detail, level
        assert settle_time(t, wave, vdd, level, 0.0) == 0.0

        # One unit in the last place further from the rail is no rail
        past = float(np.nextafter(level, np.inf if level > rail else -np.inf))
        assert abs(past - rail) > tolerance
        with pytest.raises(MeasureError):
            classify_steady(t, wave, vdd, past, 0.0, 2 * NS)
        with pytest.raises(MeasureError):
            settle_time(t, wave, vdd, past, 0.0)
