# Constraint pass rules
import math
from dataclasses import dataclass

import numpy as np

from ..cells import CAPTURE, FALL, NO_CHANGE, PULSE, RISE
from . import waveform

PUSH_OUT = 0.10
PULSE_TOLERANCE = 0.10


class RuleError(Exception):
    """A trial result that a rule cannot judge."""


@dataclass
class Verdict:
    passed: bool
    outcome: str
    detail: str


def capture_figures(time, vin, vout, vdd, in_dir, out_dir, start, stop, thresholds=waveform.DEFAULT_THRESHOLDS,
                    band_pct=waveform.RAIL_BAND_PCT):
    """Outcome and delay of a capture; an output that leaves the new rail once it got there is wrong."""
    edge = waveform.classify_edge(time, vin, vout, vdd, in_dir, out_dir, start, stop, thresholds=thresholds,
                                  band_pct=band_pct)
    figures = {"outcome": edge.outcome, "delay": edge.delay, "detail": edge.detail}
    if edge.outcome != waveform.PASS:
        return figures

    # Find the first entry into the new rail's band
    rail = vdd if out_dir == RISE else 0.0
    band = band_pct / 100.0 * vdd
    edge_level = rail - band if out_dir == RISE else rail + band
    t_in = waveform.first_crossing(time, vin, thresholds.input(in_dir) / 100.0 * vdd, in_dir, start, stop)
    entry = waveform.first_crossing(time, vout, edge_level, out_dir, t_in, stop)
    if entry is None:
        raise waveform.MeasureError("a passing capture never enters the band of its new rail")

    # Refuse a return out of the band after that
    time, vout = np.asarray(time, float), np.asarray(vout, float)
    after = (time > entry) & (time <= stop)
    deviation = np.abs(vout[after] - rail)
    if deviation.size and deviation.max() > band:
        worst = int(np.argmax(deviation))
        figures["outcome"] = waveform.WRONG
        figures["detail"] = (f"reaches the new rail, then leaves its {band_pct:g} % band by "
                             f"{100 * deviation[worst] / vdd:.3g} % of the supply at {time[after][worst] * 1e9:.6g} ns")
    return figures


def steady_figures(time, vout, vdd, rail, start, stop, band_pct=waveform.RAIL_BAND_PCT):
    """Outcome of an output that must stay at its rail over the whole window."""
    result = waveform.classify_steady(time, vout, vdd, rail * vdd, start, stop, band_pct=band_pct)
    return {"outcome": result.outcome, "detail": result.detail}


def pulse_figures(time, vin, vout, vdd, in_dir, out_dir, start, stop, thresholds=waveform.DEFAULT_THRESHOLDS,
                  band_pct=waveform.RAIL_BAND_PCT):
    """Delay to the leading edge and width of an output pulse that must end back at its starting rail."""
    t_in = waveform.first_crossing(time, vin, thresholds.input(in_dir) / 100.0 * vdd, in_dir, start, stop)
    back = FALL if out_dir == RISE else RISE
    level_out = thresholds.output(out_dir) / 100.0 * vdd
    level_back = thresholds.output(back) / 100.0 * vdd
    if t_in is None:
        return {"outcome": waveform.NO_EDGE, "delay": None, "width": None, "detail": "input never crosses"}
    leading = waveform.first_crossing(time, vout, level_out, out_dir, t_in, stop)
    if leading is None:
        return {"outcome": waveform.NO_EDGE, "delay": None, "width": None, "detail": "output never pulses"}
    trailing = waveform.first_crossing(time, vout, level_back, back, leading, stop)
    if trailing is None:
        return {"outcome": waveform.WRONG, "delay": leading - t_in, "width": None,
                "detail": "output pulse does not end in the window"}

    # Expect the pulse to reach the far rail and end at the starting one
    far, home = (vdd, 0.0) if out_dir == RISE else (0.0, vdd)
    band = band_pct / 100.0 * vdd
    _, peak = waveform.worst_deviation(time, vout, home, leading, trailing)
    final = waveform.value_at(time, vout, stop)
    figures = {"delay": leading - t_in, "width": trailing - leading}
    if abs(abs(peak) - abs(far - home)) > band:
        return {**figures, "outcome": waveform.WRONG,
                "detail": f"pulse peaks {100 * abs(peak) / vdd:.3g} % of the supply from its starting rail"}
    if abs(final - home) > band:
        return {**figures, "outcome": waveform.WRONG, "detail": f"ends at {final:.4g} V, off its starting rail"}

    # Refuse a sag in the pulse or a bump after it
    far_edge = far - band if out_dir == RISE else far + band
    home_edge = home + band if out_dir == RISE else home - band
    top = waveform.crossings(time, vout, far_edge, None, leading, trailing)
    tail = waveform.crossings(time, vout, home_edge, None, trailing, stop)
    if len(top) != 2:
        return {**figures, "outcome": waveform.WRONG,
                "detail": f"pulse leaves the {band_pct:g} % band of its far rail before it ends"}
    if len(tail) != 1:
        return {**figures, "outcome": waveform.WRONG,
                "detail": f"output leaves the {band_pct:g} % band of its starting rail after the pulse"}
    return {**figures, "outcome": waveform.PASS,
            "detail": f"pulse of {(trailing - leading) * 1e9:.6g} ns after {(leading - t_in) * 1e9:.6g} ns"}


def _number(figures, key):
    value = figures.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise RuleError(f"trial figure {key} = {value!r} is not a finite number")
    return float(value)


def judge(rule, figures, reference=None, push_out=PUSH_OUT):
    """Pass or fail of one trial under its table's rule, against the long-skew trial's figures.

    push_out is the share by which the delay may exceed the long-skew delay.
    """
    if not isinstance(figures, dict) or figures.get("outcome") not in waveform.OUTCOMES:
        raise RuleError(f"garbled trial result {figures!r}")
    outcome, detail = figures["outcome"], figures.get("detail", "")
    if rule == NO_CHANGE:
        return Verdict(outcome == waveform.PASS, outcome, detail)
    if rule not in (CAPTURE, PULSE):
        raise RuleError(f"unknown pass rule {rule!r}")
    if outcome != waveform.PASS:
        return Verdict(False, outcome, detail)

    # Bound the push-out, and for a pulse its width too
    if not isinstance(reference, dict):
        raise RuleError(f"{rule} needs the long-skew trial's figures, got {reference!r}")
    if not isinstance(push_out, (int, float)) or isinstance(push_out, bool) or not 0 < push_out < 1:
        raise RuleError(f"push-out limit {push_out!r} is not a share between 0 and 1")
    delay, limit = _number(figures, "delay"), (1 + push_out) * _number(reference, "delay")
    if delay > limit:
        return Verdict(False, waveform.LATE, f"delay {delay * 1e12:.4g} ps is over {limit * 1e12:.4g} ps")
    if rule == PULSE:
        width, long_width = _number(figures, "width"), _number(reference, "width")
        if abs(width - long_width) > PULSE_TOLERANCE * long_width:
            return Verdict(False, waveform.WRONG,
                           f"pulse width {width * 1e12:.4g} ps against {long_width * 1e12:.4g} ps at long skew")
    return Verdict(True, outcome, detail)
