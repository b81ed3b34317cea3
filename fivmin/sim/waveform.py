# Waveform measurements
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

RISE, FALL = "rise", "fall"
DIRECTIONS = (RISE, FALL)

PASS, LATE, WRONG, NO_EDGE, ERROR = "pass", "late", "wrong", "no edge", "error"
OUTCOMES = (PASS, LATE, WRONG, NO_EDGE, ERROR)

RAIL_BAND_PCT = 10.0
# Slack on the window ends, in units of the last place of the data's end times.
WINDOW_SLACK_ULP = 4


class MeasureError(Exception):
    """Garbled input to a measurement (never a result about the cell)."""


# --------------------------------------------------------------------------
# Input checks


def _waveform(time, *values):
    """Checked float arrays: 1-D, non-empty, equal length, finite, time increasing."""
    arrays = []
    for name, array in zip(("time",) + tuple(f"value {i}" for i in range(len(values))), (time,) + values):
        try:
            array = np.asarray(array, dtype=float)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{name} is not numeric: {error}") from None
        if array.ndim != 1:
            raise MeasureError(f"{name} must be a 1-D array, got {array.ndim} dimensions")
        if array.size == 0:
            raise MeasureError(f"{name} is empty")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} holds NaN or infinite values")
        arrays.append(array)
    length = arrays[0].size
    for name, array in zip(tuple(f"value {i}" for i in range(len(values))), arrays[1:]):
        if array.size != length:
            raise MeasureError(f"{name} has {array.size} samples, time has {length}")
    if length > 1 and not np.all(np.diff(arrays[0]) > 0):
        raise MeasureError("time is not strictly increasing")
    return arrays


def _scalar(x, name):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} = {x!r} is not a number") from None
    if not math.isfinite(x):
        raise MeasureError(f"{name} = {x} is not finite")
    return x


def _pct(x, name):
    x = _scalar(x, name)
    if not 0.0 <= x <= 100.0:
        raise MeasureError(f"{name} = {x} % is outside 0..100 %")
    return x


def _vdd(vdd):
    vdd = _scalar(vdd, "vdd")
    if vdd <= 0.0:
        raise MeasureError(f"vdd = {vdd} V is not positive")
    return vdd


def _direction(direction, allow_none=False):
    if direction is None and allow_none:
        return None
    if direction not in DIRECTIONS:
        raise MeasureError(f"direction {direction!r} is not {RISE!r} or {FALL!r}")
    return direction


def _rail(level, vdd):
    """The rail voltage, which must be 0 or vdd (to rounding)."""
    level = _scalar(level, "level")
    tolerance = 1e-9 * vdd
    if abs(level) <= tolerance:
        return 0.0
    if abs(level - vdd) <= tolerance:
        return vdd
    raise MeasureError(f"level = {level} V is not a rail (0 or vdd = {vdd} V)")


def _window(t, start, stop):
    """The closed window [lo, hi], checked against and clipped to the data."""
    lo = t[0] if start is None else _scalar(start, "start")
    hi = t[-1] if stop is None else _scalar(stop, "stop")
    slack = WINDOW_SLACK_ULP * float(np.spacing(max(abs(t[0]), abs(t[-1]))))
    if lo < t[0] - slack or hi > t[-1] + slack:
        raise MeasureError(f"window [{lo:.6g}, {hi:.6g}] s lies outside the data [{t[0]:.6g}, {t[-1]:.6g}] s")
    if lo > hi:
        raise MeasureError(f"window start {lo:.6g} s is after its stop {hi:.6g} s")
    return max(lo, float(t[0])), min(hi, float(t[-1]))


def _band(band_pct, vdd, name="band_pct"):
    return _pct(band_pct, name) / 100.0 * vdd


def _rail_band(band_pct, vdd):
    band = _band(band_pct, vdd)
    if band >= 0.5 * vdd:
        raise MeasureError(f"band_pct = {band_pct} % lets the bands of both rails overlap")
    return band


def _rail_level(value, vdd, band):
    if abs(value - vdd) <= band:
        return 1
    if abs(value) <= band:
        return 0
    return None


# --------------------------------------------------------------------------
# Crossings (internal: arrays already checked)


def _segment_time(t0, v0, t1, v1, level):
    """Time where the line through (t0, v0) and (t1, v1) equals level, kept in [t0, t1]."""
    if v1 == v0:
        return t0
    t = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    return min(max(t, t0), t1)


def _root(t0, t1, v0, v1, level):
    """Crossing of the straight line between two samples that bracket the level."""
    slope = (v1 - v0) / (t1 - t0)
    return brentq(lambda x: v0 + slope * (x - t0) - level, t0, t1, xtol=1e-24, rtol=4 * np.finfo(float).eps)


def _all_crossings(t, v, level):
    """Every crossing of level: (times, rising flags), in time order."""
    side = np.sign(v - level)
    off = np.flatnonzero(side)  # samples not exactly on the level
    if off.size < 2:
        return np.empty(0), np.empty(0, dtype=bool)
    a, b = off[:-1], off[1:]
    changed = side[a] != side[b]
    a, b = a[changed], b[changed]
    rising = side[a] < 0
    adjacent = b == a + 1
    line = np.array([_root(t[i], t[j], v[i], v[j], level) if j == i + 1 else t[i + 1]
                     for i, j in zip(a, b)], dtype=float)
    # Samples between a and b lie exactly on the level: the first of them is
    # the time the waveform reaches it.
    on_level = t[np.minimum(a + 1, t.size - 1)]
    times = np.where(adjacent, line, on_level)
    return times, rising


def _crossings(t, v, level, direction, lo, hi):
    times, rising = _all_crossings(t, v, level)
    keep = (times >= lo) & (times <= hi)
    if direction == RISE:
        keep &= rising
    elif direction == FALL:
        keep &= ~rising
    return times[keep]


def _first(times):
    return float(times[0]) if times.size else None


def _last(times):
    return float(times[-1]) if times.size else None


def _value_at(t, v, when):
    return float(np.interp(when, t, v))


def _window_samples(t, v, lo, hi):
    """The samples strictly inside [lo, hi] with interpolated samples at lo and hi."""
    inside = (t > lo) & (t < hi)
    if lo == hi:
        return np.array([lo]), np.array([_value_at(t, v, lo)])
    tw = np.concatenate(([lo], t[inside], [hi]))
    vw = np.concatenate(([_value_at(t, v, lo)], v[inside], [_value_at(t, v, hi)]))
    return tw, vw


def _edge_span(t, v, near, far, direction, lo, hi, after):
    """Near-to-far threshold time of the first edge whose far crossing is at/after `after`.

    The far crossing is the first one in [after, hi]; the near crossing is the
    last one in [lo, far crossing], so an edge that starts, turns back and
    starts again is measured from its final start.
    """
    far_time = _first(_crossings(t, v, far, direction, after, hi))
    if far_time is None:
        return None
    near_time = _last(_crossings(t, v, near, direction, lo, far_time))
    if near_time is None:
        return None
    return far_time - near_time


def _slew_levels(vdd, direction, lower_pct, upper_pct):
    lower_pct = _pct(lower_pct, "lower_pct")
    upper_pct = _pct(upper_pct, "upper_pct")
    if not lower_pct < upper_pct:
        raise MeasureError(f"lower threshold {lower_pct} % is not below upper threshold {upper_pct} %")
    lower, upper = lower_pct / 100.0 * vdd, upper_pct / 100.0 * vdd
    return (lower, upper) if direction == RISE else (upper, lower)


def _derate(derate):
    derate = _scalar(derate, "derate")
    if derate <= 0.0:
        raise MeasureError(f"derate = {derate} is not positive")
    return derate


def _settle(t, v, rail, band, lo, hi):
    """Settle time to rail (internal; see settle_time)."""
    tw, vw = _window_samples(t, v, lo, hi)
    deviation = np.abs(vw - rail)
    if deviation[-1] > band:
        return None
    outside = np.flatnonzero(deviation > band)
    if outside.size == 0:
        return float(lo)
    k = int(outside[-1])  # the last sample outside; k + 1 exists and is inside
    edge = rail + band if vw[k] > rail else rail - band
    return _segment_time(tw[k], vw[k], tw[k + 1], vw[k + 1], edge)


# --------------------------------------------------------------------------
# Public measurements


def rail_level(value, vdd, band_pct=RAIL_BAND_PCT):
    """1 or 0 for a value within band_pct % of the supply of VDD or VSS (exactly on the band edge is
    inside), else None."""
    vdd = _vdd(vdd)
    return _rail_level(_scalar(value, "value"), vdd, _rail_band(band_pct, vdd))


def value_at(time, value, when):
    """The waveform's value at time `when` (linear between samples, inside the data)."""
    t, v = _waveform(time, value)
    when, _ = _window(t, when, when)
    return _value_at(t, v, when)


def crossings(time, value, level, direction=None, start=None, stop=None):
    """All times in [start, stop] where value crosses level (volts), in time order.

    direction is RISE, FALL or None (both).  Returns a float numpy array, empty
    when there is none.
    """
    t, v = _waveform(time, value)
    level = _scalar(level, "level")
    direction = _direction(direction, allow_none=True)
    lo, hi = _window(t, start, stop)
    return _crossings(t, v, level, direction, lo, hi)


def first_crossing(time, value, level, direction, start=None, stop=None):
    """The first crossing of level in [start, stop] in direction, or None (never 0)."""
    return _first(crossings(time, value, level, direction, start, stop))


def delay(time, vin, vout, vdd, in_dir, out_dir, start=None, stop=None, in_pct=50.0, out_pct=50.0):
    """From the input's first in_pct crossing (in_dir) at/after start to the output's
    first out_pct crossing (out_dir) at/after that input crossing, within stop.

    None when either crossing is missing.  An output that crosses before the
    input (a negative delay) is therefore not measured: the next output
    crossing after the input's is used, or None if there is none.
    """
    t, vi, vo = _waveform(time, vin, vout)
    vdd = _vdd(vdd)
    in_dir, out_dir = _direction(in_dir), _direction(out_dir)
    in_level = _pct(in_pct, "in_pct") / 100.0 * vdd
    out_level = _pct(out_pct, "out_pct") / 100.0 * vdd
    lo, hi = _window(t, start, stop)
    t_in = _first(_crossings(t, vi, in_level, in_dir, lo, hi))
    if t_in is None:
        return None
    t_out = _first(_crossings(t, vo, out_level, out_dir, t_in, hi))
    if t_out is None:
        return None
    return t_out - t_in


def transition(time, value, vdd, direction, start=None, stop=None, lower_pct=20.0, upper_pct=80.0, derate=1.0):
    """Transition time of the first complete edge in direction within [start, stop].

    The edge ends at the first crossing of its far threshold (upper for RISE,
    lower for FALL) at/after start and begins at the last crossing of its near
    threshold before that.  The threshold-to-threshold time is multiplied by
    derate (Liberty's slew_derate_from_library).  None when either crossing is
    missing in the window.
    """
    t, v = _waveform(time, value)
    vdd = _vdd(vdd)
    direction = _direction(direction)
    near, far = _slew_levels(vdd, direction, lower_pct, upper_pct)
    derate = _derate(derate)
    lo, hi = _window(t, start, stop)
    span = _edge_span(t, v, near, far, direction, lo, hi, lo)
    return None if span is None else span * derate


def settle_time(time, value, vdd, level, start, stop=None, band_pct=10.0):
    """First time t >= start after which value stays within band_pct % of vdd of
    the rail `level` (0 or vdd) until stop (default: the end of the data).

    The waveform is linear between samples, so the settle time is the exact
    time it last enters the band; it is start when it is inside the band over
    the whole window.  None when the value at stop is outside the band.
    """
    t, v = _waveform(time, value)
    vdd = _vdd(vdd)
    rail = _rail(level, vdd)
    band = _band(band_pct, vdd)
    lo, hi = _window(t, start, stop)
    return _settle(t, v, rail, band, lo, hi)


def worst_deviation(time, value, level, start=None, stop=None):
    """(time, value - level) at the greatest |value - level| in [start, stop].

    Between samples the waveform is a line, so the greatest deviation is at a
    sample or a window end.  Of equal deviations the earliest is returned.
    """
    t, v = _waveform(time, value)
    level = _scalar(level, "level")
    lo, hi = _window(t, start, stop)
    tw, vw = _window_samples(t, v, lo, hi)
    deviation = vw - level
    k = int(np.argmax(np.abs(deviation)))  # argmax returns the first of equal maxima
    return float(tw[k]), float(deviation[k])


# --------------------------------------------------------------------------
# Outcomes


@dataclass(frozen=True)
class Thresholds:
    """Liberty header thresholds in percent of the supply, and the slew derate."""

    input_pct_rise: float = 50.0
    input_pct_fall: float = 50.0
    output_pct_rise: float = 50.0
    output_pct_fall: float = 50.0
    slew_lower_pct_rise: float = 20.0
    slew_lower_pct_fall: float = 20.0
    slew_upper_pct_rise: float = 80.0
    slew_upper_pct_fall: float = 80.0
    slew_derate: float = 1.0

    def __post_init__(self):
        for name in (
            "input_pct_rise", "input_pct_fall", "output_pct_rise", "output_pct_fall",
            "slew_lower_pct_rise", "slew_lower_pct_fall", "slew_upper_pct_rise", "slew_upper_pct_fall",
        ):
            _pct(getattr(self, name), name)
        for direction in DIRECTIONS:
            if not self.slew_lower(direction) < self.slew_upper(direction):
                raise MeasureError(f"slew lower threshold ({direction}) is not below the upper one")
        _derate(self.slew_derate)

    @classmethod
    def from_header(cls, header):
        """From a kit header (fivmin.sim.kit.Header: dicts keyed by 'rise' and 'fall')."""
        return cls(
            input_pct_rise=header.input_pct[RISE], input_pct_fall=header.input_pct[FALL],
            output_pct_rise=header.output_pct[RISE], output_pct_fall=header.output_pct[FALL],
            slew_lower_pct_rise=header.slew_lower_pct[RISE], slew_lower_pct_fall=header.slew_lower_pct[FALL],
            slew_upper_pct_rise=header.slew_upper_pct[RISE], slew_upper_pct_fall=header.slew_upper_pct[FALL],
            slew_derate=header.slew_derate,
        )

    def input(self, direction):
        return self.input_pct_rise if _direction(direction) == RISE else self.input_pct_fall

    def output(self, direction):
        return self.output_pct_rise if _direction(direction) == RISE else self.output_pct_fall

    def slew_lower(self, direction):
        return self.slew_lower_pct_rise if _direction(direction) == RISE else self.slew_lower_pct_fall

    def slew_upper(self, direction):
        return self.slew_upper_pct_rise if _direction(direction) == RISE else self.slew_upper_pct_fall


DEFAULT_THRESHOLDS = Thresholds()


@dataclass
class EdgeResult:
    """Outcome of one expected edge or steady interval.

    delay: input's threshold crossing to the output's (s), whenever both exist.
    transition: derated slew of the output edge that makes that crossing (s).
    settle: from the input's threshold crossing to the time the output last
        enters the band of the expected rail (s); PASS and LATE only.
    final: output voltage at stop (V).
    Consumers pick figures by outcome: a NO_EDGE or WRONG result may still
    carry the delay of a crossing that did happen.
    """

    outcome: str
    delay: float | None
    transition: float | None
    settle: float | None
    final: float | None
    detail: str


def _ns(x):
    return f"{x * 1e9:.6g} ns"


def _pct_of(x, vdd):
    return f"{100.0 * x / vdd:.4g} % of the supply"


def classify_edge(time, vin, vout, vdd, in_dir, out_dir, start, stop, limit=None,
                  thresholds=DEFAULT_THRESHOLDS, band_pct=RAIL_BAND_PCT):
    """Outcome of an expected output edge in the window [start, stop].

    The input's reference is its first threshold crossing in in_dir in the
    window (t_in).  The output is expected to go to the rail out_dir leads to
    (vdd for RISE, 0 for FALL); its threshold is the output threshold for
    out_dir; "at a rail" means within band_pct % of the supply of it at stop.

    * input never crosses: WRONG if the output crosses its threshold in the
      window (it moved without cause), else NO_EDGE;
    * output at stop between the rails (outside the band of both): NO_EDGE;
    * output at stop at the expected rail: NO_EDGE if it did not cross its
      threshold in out_dir at/after t_in (nothing happened after the input),
      else PASS if it settles (settle_time from t_in) no later than limit
      after t_in (limit None: no limit; exactly limit is PASS), else LATE;
    * output at stop at the other rail: WRONG if it crossed its threshold in
      either direction at/after t_in (it moved, and ended wrong), else NO_EDGE
      (it stayed at its starting rail).
    """
    t, vi, vo = _waveform(time, vin, vout)
    vdd = _vdd(vdd)
    in_dir, out_dir = _direction(in_dir), _direction(out_dir)
    if not isinstance(thresholds, Thresholds):
        raise MeasureError(f"thresholds must be a Thresholds, got {type(thresholds).__name__}")
    band = _rail_band(band_pct, vdd)
    if limit is not None:
        limit = _scalar(limit, "limit")
        if limit < 0.0:
            raise MeasureError(f"limit = {limit} s is negative")
    lo, hi = _window(t, start, stop)

    in_level = thresholds.input(in_dir) / 100.0 * vdd
    mid = thresholds.output(out_dir) / 100.0 * vdd
    expected = vdd if out_dir == RISE else 0.0
    final = _value_at(t, vo, hi)
    level = _rail_level(final, vdd, band)
    at_expected = level == (1 if out_dir == RISE else 0)
    at_other = level == (0 if out_dir == RISE else 1)
    where = f"ends at {final:.4g} V ({_pct_of(final, vdd)})"

    t_in = _first(_crossings(t, vi, in_level, in_dir, lo, hi))
    if t_in is None:
        moved = _first(_crossings(t, vo, mid, None, lo, hi))
        if moved is not None:
            return EdgeResult(WRONG, None, None, None, final,
                              f"input never crosses {thresholds.input(in_dir):g} % {in_dir} "
                              f"but the output crosses {thresholds.output(out_dir):g} % at {_ns(moved)}; {where}")
        return EdgeResult(NO_EDGE, None, None, None, final,
                          f"input never crosses {thresholds.input(in_dir):g} % {in_dir} "
                          f"and the output never crosses {thresholds.output(out_dir):g} %; {where}")

    t_out = _first(_crossings(t, vo, mid, out_dir, t_in, hi))
    delay_value = None if t_out is None else t_out - t_in
    transition_value = None
    if t_out is not None:
        near, far = _slew_levels(vdd, out_dir, thresholds.slew_lower(out_dir), thresholds.slew_upper(out_dir))
        span = _edge_span(t, vo, near, far, out_dir, lo, hi, t_out)
        transition_value = None if span is None else span * thresholds.slew_derate

    def result(outcome, settle, detail):
        return EdgeResult(outcome, delay_value, transition_value, settle, final, detail)

    if not at_expected and not at_other:
        crossed = "" if t_out is None else f"after crossing {thresholds.output(out_dir):g} % {out_dir}, "
        return result(NO_EDGE, None, f"output stops between the rails: {crossed}{where}")

    if at_expected:
        if t_out is None:
            return result(NO_EDGE, None,
                          f"output does not cross {thresholds.output(out_dir):g} % {out_dir} after the input "
                          f"at {_ns(t_in)}; {where}, the expected rail")
        settled = _settle(t, vo, expected, band, t_in, hi)
        settle = settled - t_in
        if limit is None or settle <= limit:
            bound = "no limit" if limit is None else f"limit {_ns(limit)}"
            return result(PASS, settle, f"settles {_ns(settle)} after the input ({bound}); {where}")
        return result(LATE, settle, f"settles {_ns(settle)} after the input, later than the limit "
                                    f"{_ns(limit)}; {where}")

    moved = _first(_crossings(t, vo, mid, None, t_in, hi))
    if moved is not None:
        how = "crosses and comes back" if t_out is not None else "moves the wrong way"
        return result(WRONG, None, f"output {how}: {where}, the wrong rail")
    return result(NO_EDGE, None, f"output stays at its starting rail and never crosses "
                                 f"{thresholds.output(out_dir):g} %; {where}")


def classify_steady(time, vout, vdd, level, start, stop, band_pct=RAIL_BAND_PCT):
    """PASS if vout stays within band_pct % of the supply of rail `level` over the
    whole window [start, stop] (exactly band_pct is inside), else WRONG.  The
    detail names the greatest deviation (the earliest of equal ones)."""
    t, v = _waveform(time, vout)
    vdd = _vdd(vdd)
    rail = _rail(level, vdd)
    band = _band(band_pct, vdd)
    lo, hi = _window(t, start, stop)
    tw, vw = _window_samples(t, v, lo, hi)
    deviation = vw - rail
    k = int(np.argmax(np.abs(deviation)))
    final = float(vw[-1])
    worst = f"greatest deviation {deviation[k]:+.4g} V ({_pct_of(abs(deviation[k]), vdd)}) at {_ns(tw[k])}"
    if abs(deviation[k]) <= band:
        return EdgeResult(PASS, None, None, None, final, f"stays within {band_pct:g} % of {rail:g} V; {worst}")
    return EdgeResult(WRONG, None, None, None, final, f"glitch beyond {band_pct:g} % of {rail:g} V; {worst}")
