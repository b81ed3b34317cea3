# Second-method comparisons
import math
import re
import string
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from fivmin.liberty import characterise
from fivmin.sim import deck, jobs, rawfile, waveform
from fivmin.cells import DFRBP_1, FALL, RISE
from fivmin.sim.kit import load_kit

CASES = Path(__file__).parent / "cases"

CAPACITANCE_VDD = 1.20
AC_FREQUENCY = 1e6
AC_AMPLITUDE = 0.01
# The charge over a full swing averages the pin's C(V) from rail to rail, while
# the small-signal run sees C at VDD/2 only, where the first stage behind the pin
# switches and its gain multiplies the gate-drain (Miller) capacitance.  The
# bound still fails a factor of 2 either way.
CAPACITANCE_RATIO_LIMIT = 0.35
SWING_POINTS = 49
SWING_TOLERANCE = 0.05

HELD_VDD = 0.40
HELD_WINDOW_START = 700e-9
HELD_LEVEL = (0.60, 0.75)
OPEN_PULL = "1g"
SETTLE_TOLERANCE = 0.01
RAIL_BAND = 0.10

STEP_VDD = 0.50
STEP_TOLERANCE = 0.01
TRAN_LINE = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)


def say(text):
    print(text, flush=True)


def relative(value, reference):
    return abs(value / reference - 1.0)


# --------------------------------------------------------------------------
# Pin capacitance: charge over a swing against a small-signal run


def ac_capacitance(kit, folder, cell, pin, corner, state, bias=None):
    """Small-signal input capacitance of a pin in one side state at one bias (default mid supply)."""
    bias = corner.vdd / 2 if bias is None else bias
    node = deck.node(pin)
    source = f"v{node}"
    holds = [f"v{deck.node(other)} {deck.node(other)} 0 {level * corner.vdd}"
             for other, level in state.items()]
    text = string.Template((CASES / "compare_capacitance_ac.sp").read_text()).substitute(
        cell=cell.name, pin=pin, vdd=corner.vdd, temperature=corner.temperature, source=source, node=node,
        bias=bias, amplitude=AC_AMPLITUDE, holds="\n".join(holds),
        ports=" ".join(deck.node(port) for port in cell.ports), frequency=AC_FREQUENCY,
    )
    raw = jobs.run_deck(text, folder, kit, name=f"ac_{node}")
    current = rawfile.read_vectors(raw, [f"i({source})"])[f"i({source})"]
    assert np.iscomplexobj(current) and current.size == 1, f"{pin}: AC raw file holds {current!r}"

    # Current into the pin is the negative of the source's branch current
    return float(-current[0].imag / (2 * math.pi * AC_FREQUENCY * AC_AMPLITUDE))


def charge_over_swing(tmp_path):
    """Rise and fall capacitance of every input as fivmin measures them."""
    kit = load_kit()
    corner = deck.Corner(CAPACITANCE_VDD)
    pool = jobs.Pool(tmp_path / "build", workers=2, kit=kit, stream=sys.stdout)
    base = characterise.timebase(pool, kit, corner)
    grid = characterise.corner_grid(kit, base)
    charges, misses = characterise.pin_capacitances(pool, kit, DFRBP_1, corner, base, grid)
    assert not misses, misses
    return kit, corner, charges


def swing_state(charges, pin):
    """The side state that set the rise capacitance, and its own mean of rise and fall."""
    text = charges[pin][f"{RISE}_state"]
    state = next(state for state in DFRBP_1.capacitance_states[pin] if characterise.state_text(state) == text)
    figures = next(entry for entry in charges[pin]["states"] if entry["state"] == text)
    return state, (figures[RISE] + figures[FALL]) / 2


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss: at VDD/2 the first stage behind the pin switches and the "
                   "Miller effect makes the small-signal figure about 5 times the charge over a swing")
def test_pin_capacitance_against_small_signal(tmp_path):
    began = time.monotonic()
    kit, corner, charges = charge_over_swing(tmp_path)

    # Compare each pin with its AC figure
    ratios = {}
    for pin in ("CLK", "D"):
        state, swing = swing_state(charges, pin)
        small = ac_capacitance(kit, tmp_path / f"ac_{pin.lower()}", DFRBP_1, pin, corner, state)
        assert small > 0, f"{pin}: small-signal capacitance {small:.4g} F is not positive"
        ratios[pin] = small / swing
        say(f"{pin} ({characterise.state_text(state)}): charge over swing {swing * 1e15:.4f} fF, "
            f"AC at {corner.vdd / 2:g} V {small * 1e15:.4f} fF, ratio {ratios[pin]:.3f}")
    say(f"capacitance comparison took {time.monotonic() - began:.1f} s")

    outside = {pin: ratio for pin, ratio in ratios.items() if abs(ratio - 1.0) > CAPACITANCE_RATIO_LIMIT}
    assert not outside, (f"AC over charge-swing capacitance outside 1 +- {CAPACITANCE_RATIO_LIMIT}: "
                         + ", ".join(f"{pin} {ratio:.3f}" for pin, ratio in outside.items()))


# --------------------------------------------------------------------------
# Settle time and outcome with Q held off the rail


def clock_and_output(kit, folder, text):
    raw = jobs.run_deck(text, folder, kit, name="held")
    vectors = rawfile.read_vectors(raw, ["time", "v(clk)", "v(q)"])
    return vectors["time"], vectors["v(clk)"], vectors["v(q)"]


def settle_from_samples(time_axis, clock, output, vdd, start):
    """CLK mid crossing to Q last entering the top band, read off the samples."""
    after = np.flatnonzero((time_axis >= start) & (clock >= 0.5 * vdd))
    assert after.size, "CLK never reaches half the supply"
    k = int(after[0])
    assert k > 0 and clock[k - 1] < 0.5 * vdd, "CLK is above half the supply at the window start"
    clock_time = np.interp(0.5 * vdd, clock[k - 1:k + 1], time_axis[k - 1:k + 1])

    # Take the last sample outside the band after the clock crossing
    edge = (1.0 - RAIL_BAND) * vdd
    outside = np.flatnonzero((time_axis > clock_time) & (np.abs(output - vdd) > RAIL_BAND * vdd))
    assert outside.size, "Q is inside the band from the clock crossing on"
    j = int(outside[-1])
    assert j + 1 < time_axis.size, "Q ends outside the band"
    assert output[j] < edge <= output[j + 1], "Q does not enter the band from below"
    entered = time_axis[j] + (edge - output[j]) / (output[j + 1] - output[j]) * (time_axis[j + 1] - time_axis[j])
    return entered - clock_time


@pytest.mark.ngspice
def test_settle_time_with_output_held_off_the_rail(tmp_path):
    began = time.monotonic()
    kit = load_kit()
    thresholds = waveform.Thresholds.from_header(kit.header)
    held_text = (CASES / "compare_held_output.sp").read_text()
    open_text, count = re.subn(r"^\.param pull=\S+$", f".param pull={OPEN_PULL}", held_text, flags=re.MULTILINE)
    assert count == 1, "the held-output deck has no single .param pull line"

    # Classify the edge with the pull-down in place
    time_axis, clock, output = clock_and_output(kit, tmp_path / "held", held_text)
    held = waveform.classify_edge(time_axis, clock, output, HELD_VDD, RISE, RISE,
                                  HELD_WINDOW_START, time_axis[-1], thresholds=thresholds)
    level = output[-1] / HELD_VDD
    say(f"held: {held.outcome}, settle {held.settle}, Q ends at {100 * level:.2f} % of the supply; {held.detail}")
    assert HELD_LEVEL[0] <= level <= HELD_LEVEL[1], f"Q ends at {100 * level:.2f} % of the supply"
    assert held.outcome == waveform.NO_EDGE, held.detail
    assert held.settle is None

    # Classify it again with the pull-down opened
    time_axis, clock, output = clock_and_output(kit, tmp_path / "open", open_text)
    opened = waveform.classify_edge(time_axis, clock, output, HELD_VDD, RISE, RISE,
                                    HELD_WINDOW_START, time_axis[-1], thresholds=thresholds)
    say(f"open: {opened.outcome}, settle {opened.settle}, Q ends at {output[-1]:.5f} V; {opened.detail}")
    assert opened.outcome == waveform.PASS, opened.detail
    assert opened.settle is not None
    assert abs(output[-1] - HELD_VDD) <= RAIL_BAND * HELD_VDD, f"Q ends at {output[-1]:.4g} V"
    assert abs(opened.final - HELD_VDD) <= RAIL_BAND * HELD_VDD, f"final level {opened.final:.4g} V"

    # Read the settle time off the samples with numpy
    from_samples = settle_from_samples(time_axis, clock, output, HELD_VDD, HELD_WINDOW_START)
    say(f"open: settle {opened.settle * 1e9:.6f} ns (fivmin), {from_samples * 1e9:.6f} ns (from samples), "
        f"difference {100 * relative(opened.settle, from_samples):.2e} %; took {time.monotonic() - began:.1f} s")
    assert relative(opened.settle, from_samples) < SETTLE_TOLERANCE


# --------------------------------------------------------------------------
# Maximum time step


def halve_max_step(text):
    match = TRAN_LINE.search(text)
    assert match and len(TRAN_LINE.findall(text)) == 1, "the delay deck has no single tran line"
    step, stop, max_step = match.groups()
    finer = f"tran {step} {stop} 0 {float(max_step) / 2:.6g}"
    return text[:match.start()] + finer + text[match.end():], float(max_step)


@pytest.mark.ngspice
def test_delay_insensitive_to_max_step(tmp_path):
    began = time.monotonic()
    kit = load_kit()
    corner = deck.Corner(STEP_VDD)
    pool = jobs.Pool(tmp_path / "build", workers=2, kit=kit, stream=sys.stdout)
    base = characterise.timebase(pool, kit, corner)
    grid = characterise.corner_grid(kit, base)
    arc = next(arc for arc in DFRBP_1.arcs if arc.name == "CLK->Q")

    # Build the smallest point as fivmin does, then with half its maximum step
    job = characterise.delay_job(kit, DFRBP_1, (arc,), corner, base, grid.slews[0], grid.loads[0], grid.slews[0])
    finer_text, max_step = halve_max_step(job.deck)
    assert relative(max_step, deck.STEP_FRACTION * base.transition) < 1e-5, \
        f"deck maximum step {max_step:.6g} s is not {deck.STEP_FRACTION} of the transition {base.transition:.6g} s"
    finer = jobs.Job(f"{job.name} half step", finer_text, job.measure, job.args)
    say(f"{job.name}: maximum step {max_step * 1e12:.4g} ps and {max_step / 2 * 1e12:.4g} ps")
    results = pool.run([job, finer], title="maximum step")
    for result in results:
        assert result["status"] == "ok", f"{result['name']}: {result.get('message')}\n{result.get('log_tail')}"

    # Compare delay and transition of each output edge
    changes = {}
    for out_dir in (RISE, FALL):
        coarse, reason = characterise.worst_event(results[0]["figures"]["arcs"][arc.name]["events"], out_dir)
        assert coarse is not None, reason
        fine, reason = characterise.worst_event(results[1]["figures"]["arcs"][arc.name]["events"], out_dir)
        assert fine is not None, reason
        for figure in ("delay", "transition"):
            changes[f"{figure} {out_dir}"] = relative(coarse[figure], fine[figure])
            say(f"{out_dir} {figure}: {coarse[figure] * 1e12:.4f} ps, half step {fine[figure] * 1e12:.4f} ps, "
                f"change {100 * changes[f'{figure} {out_dir}']:.4f} %")
    say(f"maximum step comparison took {time.monotonic() - began:.1f} s")

    moved = {name: change for name, change in changes.items() if change >= STEP_TOLERANCE}
    assert not moved, "moved by 1 % or more: " + ", ".join(f"{name} {100 * change:.3f} %"
                                                          for name, change in moved.items())


@pytest.mark.ngspice
def test_pin_capacitance_against_small_signal_over_the_swing(tmp_path):
    began = time.monotonic()
    kit, corner, charges = charge_over_swing(tmp_path)

    # Average the small-signal C(V) from rail to rail, which is the charge over a swing divided by the swing
    biases = np.linspace(0.0, corner.vdd, SWING_POINTS)
    for pin in ("CLK", "D"):
        state, swing = swing_state(charges, pin)
        curve = np.array([ac_capacitance(kit, tmp_path / f"swing_{pin.lower()}_{index}", DFRBP_1, pin, corner,
                                         state, bias)
                          for index, bias in enumerate(biases)])
        assert (curve > 0).all(), f"{pin}: a small-signal capacitance is not positive"
        average = np.trapezoid(curve, biases) / corner.vdd
        say(f"{pin} ({characterise.state_text(state)}): charge over swing {swing * 1e15:.4f} fF, small-signal average over {SWING_POINTS} "
            f"biases {average * 1e15:.4f} fF, ratio {average / swing:.4f}")
        assert relative(average, swing) < SWING_TOLERANCE, \
            f"{pin}: averaged small-signal {average * 1e15:.4f} fF against charge over swing {swing * 1e15:.4f} fF"
    say(f"capacitance comparison over the swing took {time.monotonic() - began:.1f} s")
