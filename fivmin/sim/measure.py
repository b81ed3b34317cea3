# Deck measurements
import numpy as np

from . import rawfile, rules, waveform


def thresholds(header):
    """Header thresholds in the plain form that a job carries."""
    return {
        "input": dict(header.input_pct),
        "output": dict(header.output_pct),
        "lower": dict(header.slew_lower_pct),
        "upper": dict(header.slew_upper_pct),
        "derate": header.slew_derate,
    }


def _transition(time, value, vdd, direction, start, stop, limits):
    # Liberty's table value times the derate is the threshold-to-threshold time
    measured = waveform.transition(time, value, vdd, direction, start, stop,
                                   lower_pct=limits["lower"][direction],
                                   upper_pct=limits["upper"][direction])
    return None if measured is None else measured / limits["derate"]


def calibration(raw, vdd, limits):
    """Delay and transition of the second inverter of the chain."""
    vectors = rawfile.read_vectors(raw, ["time", "v(b)", "v(y)"])
    time, driver, output = vectors["time"], vectors["v(b)"], vectors["v(y)"]
    figures = {}
    for out_dir, in_dir in ((waveform.RISE, waveform.FALL), (waveform.FALL, waveform.RISE)):
        figures[f"delay_{out_dir}"] = waveform.delay(
            time, driver, output, vdd, in_dir, out_dir,
            in_pct=limits["input"][in_dir], out_pct=limits["output"][out_dir])
        figures[f"transition_{out_dir}"] = _transition(time, output, vdd, out_dir, None, None, limits)
    return figures


def delay_events(raw, vdd, output, windows, limits):
    """Outcome, delay and transition of every measured edge of a delay deck."""
    names = sorted({f"v({window['pin'].lower()})" for window in windows} | {f"v({output.lower()})"})
    vectors = rawfile.read_vectors(raw, ["time"] + names)
    time = vectors["time"]
    vout = vectors[f"v({output.lower()})"]
    events = []
    for window in windows:
        vin = vectors[f"v({window['pin'].lower()})"]
        in_dir, out_dir = window["in_dir"], window["out_dir"]
        result = waveform.classify_edge(time, vin, vout, vdd, in_dir, out_dir, window["start"], window["stop"])
        delay = waveform.delay(time, vin, vout, vdd, in_dir, out_dir, window["start"], window["stop"],
                               in_pct=limits["input"][in_dir], out_pct=limits["output"][out_dir])
        transition = _transition(time, vout, vdd, out_dir, window["start"], window["stop"], limits)
        events.append({
            "state": window["state"], "in_dir": in_dir, "out_dir": out_dir,
            "outcome": result.outcome, "detail": result.detail,
            "delay": delay, "transition": transition,
        })
    return {"events": events}


def arc_events(raw, vdd, arcs, limits):
    """delay_events of every arc that one deck measures, by arc name."""
    return {"arcs": {name: delay_events(raw, vdd, arc["output"], arc["windows"], limits) for name, arc in arcs.items()}}


def pin_charge(raw, vdd, node, source, windows):
    """Charge drawn from a pin's source over each full swing."""
    vectors = rawfile.read_vectors(raw, ["time", f"v({node})", f"i({source})"])
    time, current = vectors["time"], vectors[f"i({source})"]
    figures = {}
    for direction, (start, stop) in windows.items():
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 3:
            raise waveform.MeasureError(f"capacitance window {start}..{stop} holds too few points")
        # A source delivering charge into the pin shows a negative branch current
        charge = -np.trapezoid(current[inside], time[inside])
        figures[f"charge_{direction}"] = float(abs(charge))
        figures[f"sign_{direction}"] = float(np.sign(charge))
    return figures


def _thresholds(limits):
    return waveform.Thresholds(
        input_pct_rise=limits["input"]["rise"], input_pct_fall=limits["input"]["fall"],
        output_pct_rise=limits["output"]["rise"], output_pct_fall=limits["output"]["fall"],
        slew_lower_pct_rise=limits["lower"]["rise"], slew_lower_pct_fall=limits["lower"]["fall"],
        slew_upper_pct_rise=limits["upper"]["rise"], slew_upper_pct_fall=limits["upper"]["fall"],
        slew_derate=limits["derate"],
    )


def constraint_trial(raw, vdd, rule, output, out_dir, rail, timed, start, stop, limits):
    """Figures of one constraint trial under its rule; the verdict is drawn later against the long-skew trial."""
    pin, in_dir = timed
    names = sorted({f"v({pin.lower()})", f"v({output.lower()})"})
    vectors = rawfile.read_vectors(raw, ["time"] + names)
    time, vin, vout = vectors["time"], vectors[f"v({pin.lower()})"], vectors[f"v({output.lower()})"]
    thresholds = _thresholds(limits)
    if rule == rules.NO_CHANGE:
        return rules.steady_figures(time, vout, vdd, rail, start, stop)
    if rule == rules.CAPTURE:
        return rules.capture_figures(time, vin, vout, vdd, in_dir, out_dir, start, stop, thresholds)
    if rule == rules.PULSE:
        return rules.pulse_figures(time, vin, vout, vdd, in_dir, out_dir, start, stop, thresholds)
    raise waveform.MeasureError(f"unknown pass rule {rule!r}")


def captures(raw, vdd, related, output, outputs, captures, limit, limits):
    """Outcome, delay, transition, settle time and captured value of each capture of a Monte Carlo sample,
    and whether every output held its rail over the capture's hold span."""
    names = [f"v({pin.lower()})" for pin in [related] + list(outputs)]
    vectors = rawfile.read_vectors(raw, ["time"] + names)
    levels = {pin: vectors[name] for pin, name in zip(outputs, names[1:])}
    return capture_edges(vectors["time"], vectors[names[0]], levels, vdd, output, captures, limit, limits)


def capture_edges(time, vin, levels, vdd, output, captures, limit, limits):
    """captures on arrays: levels holds each output's waveform by pin name.

    A capture is timed from the related pin's edge in_dir, rising where it
    names none (a clock); a latch opened by a low enable names a fall.
    """
    vout = levels[output]
    edges = []
    for capture in captures:
        in_dir = capture.get("in_dir", waveform.RISE)
        if in_dir not in (waveform.RISE, waveform.FALL):
            raise waveform.MeasureError(f"capture edge direction {in_dir!r} is neither rise nor fall")
        result = waveform.classify_edge(time, vin, vout, vdd, in_dir, capture["out_dir"], capture["start"],
                                        capture["stop"], limit=limit, thresholds=_thresholds(limits))
        held, hold_detail = _held(time, levels, vdd, capture)
        edges.append({"out_dir": capture["out_dir"], "outcome": result.outcome, "detail": result.detail,
                      "delay": result.delay, "settle": result.settle,
                      "transition": _transition(time, vout, vdd, capture["out_dir"], capture["start"],
                                                capture["stop"], limits),
                      "final": result.final, "captured": waveform.rail_level(result.final, vdd),
                      "held": held, "hold_detail": hold_detail})
    return {"captures": edges}


def _held(time, levels, vdd, capture):
    """Whether every output named in the capture's rails stays within the band of its rail from hold to stop."""
    if "rails" not in capture or "hold" not in capture:
        raise waveform.MeasureError("a capture without its output rails or hold span cannot be judged")
    rails = capture["rails"]
    if not rails:
        raise waveform.MeasureError("a capture names no output to hold")
    missing = sorted(set(rails) - set(levels))
    if missing:
        raise waveform.MeasureError(f"hold rails name outputs {', '.join(missing)} that the deck did not write")
    for pin in sorted(rails):
        rail = rails[pin]
        if rail not in (0, 1):
            raise waveform.MeasureError(f"hold rail of {pin} is {rail!r}, not 0 or 1")
        result = waveform.classify_steady(time, levels[pin], vdd, rail * vdd, capture["hold"], capture["stop"])
        if result.outcome != waveform.PASS:
            return False, f"{pin} leaves the band of {rail * vdd:g} V: {result.detail}"
    return True, f"{', '.join(sorted(rails))} held their rails"
