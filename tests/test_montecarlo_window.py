# Monte Carlo short-window tests
import csv
import io
from types import SimpleNamespace

import numpy as np
import pytest

from fivmin.sim import deck, measure, waveform
from fivmin.montecarlo import distributions as montecarlo
from fivmin.sim import kit as kitmod
from fivmin.cells import DFRBP_1, FALL, INV_1, RISE
from fivmin.montecarlo.distributions import MonteCarloError

NS = 1e-9
VDD = 1.2
CELL = DFRBP_1.name
LIMITS = {"input": {RISE: 50.0, FALL: 50.0}, "output": {RISE: 50.0, FALL: 50.0},
          "lower": {RISE: 20.0, FALL: 20.0}, "upper": {RISE: 80.0, FALL: 80.0}, "derate": 1.0}

# 40 calibration delays of 25 ps make a 1 ns short window
BASE = deck.Timebase(delay=25e-12, transition=60e-12, nominal_transition=40e-12)
SHORT_S = montecarlo.short_window(BASE)
LONG_S = 10 * NS
LONGER_S = montecarlo.RERUN_FACTOR * LONG_S
LIMIT_S = LONG_S

# CPU seconds of one deck by window, exact in binary so that sums compare exactly
CPU = {SHORT_S: 1.0, LONG_S: 4.0, LONGER_S: 16.0}

STUCK = "stuck"
BACK = "back"
RAMP = 0.1 * NS


def say(text):
    print(text, flush=True)


def band_edge(vdd):
    """The default band as capture_edges computes it; vdd - band and vdd + band must be exact."""
    band = waveform.RAIL_BAND_PCT / 100.0 * vdd
    assert vdd - (vdd - band) == band and (vdd + band) - vdd == band
    return band


# --------------------------------------------------------------------------
# Hold rule on synthetic arrays

HOLD_VDD = 2.5
CROSSING = 1.5 * NS
HOLD_WINDOW = 8 * NS
STEP = 1e-12


def hold_capture(level, rails=None):
    """A capture on a CLK rise at 1..2 ns (50 % at 1.5 ns), watched for 8 ns, held over the last 4 ns."""
    return {"out_dir": RISE if level else FALL, "start": 0.0, "stop": CROSSING + HOLD_WINDOW,
            "hold": CROSSING + HOLD_WINDOW / 2, "level": level,
            "rails": montecarlo.output_rails(DFRBP_1, level) if rails is None else rails}


def settling(old, new, enter, end, vdd):
    """Corner points of an output that leaves old at 3 ns and reaches the band edge of new at enter."""
    band = band_edge(vdd)
    edge = new - band if new > old else new + band
    return [(0.0, old), (3 * NS, old), (enter, edge), (enter + STEP, new), (end, new)]


def on_grid(*waves):
    """Every waveform sampled on the union of their corner times."""
    time = np.unique(np.concatenate([[point[0] for point in wave] for wave in waves]))
    return time, [np.interp(time, [point[0] for point in wave], [point[1] for point in wave]) for wave in waves]


def hold_arrays(level, enter, vdd=HOLD_VDD, outputs=("Q", "Q_N"), q_n=None):
    """CLK, then Q settling to level and Q_N to its complement, both reaching the band edge at enter."""
    end = CROSSING + HOLD_WINDOW + 1 * NS
    clock = [(0.0, 0.0), (1 * NS, 0.0), (2 * NS, vdd), (end, vdd)]
    waves = {"Q": settling((1 - level) * vdd, level * vdd, enter, end, vdd),
             "Q_N": settling(level * vdd, (1 - level) * vdd, enter, end, vdd) if q_n is None else q_n}
    time, values = on_grid(clock, *(waves[pin] for pin in outputs))
    return time, values[0], dict(zip(outputs, values[1:]))


@pytest.mark.parametrize("level", [1, 0])
@pytest.mark.parametrize("outputs", [("Q",), ("Q", "Q_N")], ids=["Q", "Q and Q_N"])
@pytest.mark.parametrize("late_steps, held", [(0, True), (1, False)], ids=["at half the window", "one step later"])
def test_hold_rule_just_inside_and_past_its_limit(level, outputs, late_steps, held):
    capture = hold_capture(level, {pin: rail for pin, rail in montecarlo.output_rails(DFRBP_1, level).items()
                                   if pin in outputs})
    enter = capture["hold"] + late_steps * STEP
    time, clock, levels = hold_arrays(level, enter, outputs=outputs)
    edge = measure.capture_edges(time, clock, levels, HOLD_VDD, "Q", [capture], LIMIT_S, LIMITS)["captures"][0]
    say(f"level {level}, outputs {'/'.join(outputs)} enter the band {late_steps} steps after the hold start: "
        f"held {edge['held']} ({edge['hold_detail']}), outcome {edge['outcome']}")

    # Check the edge itself passes either way, so that only the hold rule differs
    assert edge["outcome"] == waveform.PASS and edge["captured"] == level
    assert edge["held"] is held
    if not held:
        assert edge["hold_detail"].startswith("Q leaves the band")


def glitched_q_n(at):
    """Q_N falling to 0 V by 3.5 ns, then a spike to twice the band at `at`."""
    band = band_edge(HOLD_VDD)
    end = CROSSING + HOLD_WINDOW + 1 * NS
    settled = settling(HOLD_VDD, 0.0, 3.5 * NS, end, HOLD_VDD)
    return settled[:-1] + [(at, 0.0), (at + STEP, 2 * band), (at + 2 * STEP, 0.0), (end, 0.0)]


def test_second_output_that_leaves_its_band_spoils_the_hold():
    capture = hold_capture(1)
    late, early = capture["hold"] + 1 * NS, capture["hold"] - 1 * NS

    # Check Q_N alone spoils it in the last half
    time, clock, levels = hold_arrays(1, 3.5 * NS, q_n=glitched_q_n(late))
    assert np.interp(late + STEP, time, levels["Q_N"]) == 2 * band_edge(HOLD_VDD)
    edge = measure.capture_edges(time, clock, levels, HOLD_VDD, "Q", [capture], LIMIT_S, LIMITS)["captures"][0]
    say(f"Q_N glitch at {late / NS:g} ns: held {edge['held']} ({edge['hold_detail']})")
    assert edge["outcome"] == waveform.PASS
    assert edge["held"] is False and edge["hold_detail"].startswith("Q_N leaves the band of 0 V")

    # Check Q alone still holds when the rails name only Q
    only_q = hold_capture(1, {"Q": 1})
    edge = measure.capture_edges(time, clock, levels, HOLD_VDD, "Q", [only_q], LIMIT_S, LIMITS)["captures"][0]
    say(f"rails name Q only: held {edge['held']} ({edge['hold_detail']})")
    assert edge["held"] is True

    # Check a glitch in the first half does not count
    time, clock, levels = hold_arrays(1, 3.5 * NS, q_n=glitched_q_n(early))
    assert np.interp(early + STEP, time, levels["Q_N"]) == 2 * band_edge(HOLD_VDD)
    edge = measure.capture_edges(time, clock, levels, HOLD_VDD, "Q", [capture], LIMIT_S, LIMITS)["captures"][0]
    say(f"Q_N glitch at {early / NS:g} ns, before the hold span: held {edge['held']} ({edge['hold_detail']})")
    assert edge["held"] is True


def without(capture, name):
    return {key: value for key, value in capture.items() if key != name}


GARBLED_CAPTURES = {
    "rails name an output the deck did not write": lambda: dict(hold_capture(1), rails={"Q": 1, "QB": 0}),
    "no rails": lambda: without(hold_capture(1), "rails"),
    "no hold": lambda: without(hold_capture(1), "hold"),
    "empty rails": lambda: dict(hold_capture(1), rails={}),
    "rail 2": lambda: dict(hold_capture(1), rails={"Q": 2, "Q_N": 0}),
    "rail 0.5": lambda: dict(hold_capture(1), rails={"Q": 1, "Q_N": 0.5}),
    "rail None": lambda: dict(hold_capture(1), rails={"Q": None, "Q_N": 0}),
    "rail as text": lambda: dict(hold_capture(1), rails={"Q": "1", "Q_N": 0}),
}


@pytest.mark.parametrize("garble", list(GARBLED_CAPTURES))
def test_garbled_hold_capture_raises(garble):
    time, clock, levels = hold_arrays(1, 3.5 * NS)
    with pytest.raises(waveform.MeasureError) as error:
        measure.capture_edges(time, clock, levels, HOLD_VDD, "Q", [GARBLED_CAPTURES[garble]()], LIMIT_S, LIMITS)
    say(f"{garble}: {error.value}")


def test_rails_naming_an_output_of_a_one_output_deck_raise():
    time, clock, levels = hold_arrays(1, 3.5 * NS, outputs=("Q",))
    with pytest.raises(waveform.MeasureError, match="Q_N") as error:
        measure.capture_edges(time, clock, levels, HOLD_VDD, "Q", [hold_capture(1)], LIMIT_S, LIMITS)
    say(f"Q_N rail on a deck that wrote Q only: {error.value}")


# --------------------------------------------------------------------------
# Output rails


@pytest.mark.parametrize("level", [1, 0])
def test_output_rails_follow_the_state_variables(level):
    rails = montecarlo.output_rails(DFRBP_1, level)
    say(f"{CELL} after capturing {level}: {rails}")
    assert rails == {"Q": level, "Q_N": 1 - level}


def test_output_without_a_state_variable_has_no_rail():
    with pytest.raises(MonteCarloError, match="Y") as error:
        montecarlo.output_rails(INV_1, 1)
    say(f"{INV_1.name}: {error.value}")


def test_sample_job_carries_rails_and_hold_span():
    kit = kitmod.load_kit()
    window = 4 * NS
    job = montecarlo.sample_job(kit, DFRBP_1, deck.Corner(0.5), BASE, window, montecarlo.samples(CELL, 50)[1],
                                LIMIT_S)
    captures = job.args["captures"]
    say(f"{job.name}: outputs {job.args['outputs']}, captures {captures}")
    assert job.args["outputs"] == ["Q", "Q_N"]
    assert [capture["rails"] for capture in captures] == [{"Q": 1, "Q_N": 0}, {"Q": 0, "Q_N": 1}]
    for capture in captures:
        assert capture["stop"] - capture["hold"] == pytest.approx(window / 2, rel=1e-12)
        assert capture["start"] < capture["hold"] < capture["stop"]
    assert "v(q_n)" in job.deck


# --------------------------------------------------------------------------
# Sample flow with a fake pool


def q_points(points, crossing, old, new, behaviour):
    """Append Q's corners for one capture; return Q's level after it."""
    if behaviour == STUCK:
        return old
    kind, delay = behaviour if isinstance(behaviour, tuple) else (None, behaviour)
    middle = crossing + delay
    points += [(middle - RAMP / 2, old), (middle + RAMP / 2, new)]
    if kind == BACK:
        points += [(middle + 2 * RAMP, new), (middle + 3 * RAMP, old)]
        return old
    return new


def deck_result(window, rise, fall):
    """A sample deck's result measured by capture_edges from CLK, Q and Q_N built for this window.

    rise and fall say what Q does after each CLK crossing: a delay to a full swing, STUCK to stay put,
    or (BACK, delay) to swing and return.
    """
    first_start = 1 * NS
    first_crossing = first_start + RAMP / 2
    first_stop = first_crossing + window
    second_start = first_stop + 1 * NS
    second_crossing = second_start + RAMP / 2
    second_stop = second_crossing + window
    end = second_stop + RAMP

    clock = [(0.0, 0.0), (first_start, 0.0), (first_start + RAMP, VDD), (first_stop, VDD),
             (first_stop + RAMP, 0.0), (second_start, 0.0), (second_start + RAMP, VDD), (end, VDD)]
    q = [(0.0, 0.0)]
    level = q_points(q, first_crossing, 0.0, VDD, rise)
    assert q[-1][0] < first_stop
    level = q_points(q, second_crossing, level, 0.0, fall)
    assert q[-1][0] < second_stop
    q.append((end, level))
    time, (clk, q_wave) = on_grid(clock, q)

    captures = []
    for out_dir, level, start, crossing, stop in ((RISE, 1, first_start, first_crossing, first_stop),
                                                  (FALL, 0, second_start, second_crossing, second_stop)):
        captures.append({"out_dir": out_dir, "start": start, "stop": stop, "hold": crossing + window / 2,
                         "level": level, "rails": montecarlo.output_rails(DFRBP_1, level)})
    figures = measure.capture_edges(time, clk, {"Q": q_wave, "Q_N": VDD - q_wave}, VDD, "Q", captures,
                                    LIMIT_S, LIMITS)
    return {"status": "ok", "figures": figures, "cpu_s": CPU[window]}


def error_result():
    return {"status": "error", "figures": None, "message": "ngspice failed on deck.sp (exit 1)"}


class FakePool:
    """Hands back canned results by sample label and window, and keeps every call."""

    def __init__(self, script):
        self.script = script
        self.calls = []
        self.said = []
        self.results = {}

    def run(self, jobs, title="simulations", quiet=False):
        self.calls.append((title, [(job.sample.label, job.window) for job in jobs]))
        say(f"{title}: {[job.name for job in jobs]}")
        results = []
        for job in jobs:
            decks = self.script[job.sample.label]
            assert job.window in decks, f"{job.name} was not expected"
            result = dict(decks[job.window](), name=job.name)
            self.results[(job.sample.label, job.window)] = result
            results.append(result)
        return results

    def say(self, text):
        self.said.append(text)
        say(text)


def fake_job(kit, cell, corner, base, window, sample, limit):
    return SimpleNamespace(name=f"{cell.name} {corner.name} sample {sample.label} window {window * 1e9:.4g} ns",
                           window=window, sample=sample)


def run_flow(monkeypatch, script, short=SHORT_S, window=LONG_S):
    """measure_samples over the samples in script, in its order; rows by sample label."""
    monkeypatch.setattr(montecarlo, "sample_job", fake_job)
    kit = SimpleNamespace(header=SimpleNamespace(time_unit="1ns", time_scale=1e-9))
    chosen = montecarlo.samples(CELL, 50)[:len(script)]
    assert [sample.label for sample in chosen] == list(script)
    pool = FakePool(script)
    rows = montecarlo.measure_samples(pool, kit, DFRBP_1, deck.Corner(VDD), BASE, window, chosen, LIMIT_S,
                                      "test", short)
    by_sample = {}
    for row in rows:
        by_sample.setdefault(row["sample"], []).append(row)
        say(f"  sample {row['sample']} {row['edge']}: judged in {row['judged_in']}, reruns {row['reruns']}, "
            f"window {row['window']:.4g} ns, delay {row['delay']}, outcome {row['outcome']}, cpu {row['cpu_s']}")
    assert all(len(pair) == 2 for pair in by_sample.values())
    return pool, by_sample


def planned(rise, fall):
    """A stage of a script: the deck result, built for the stage's window when the pool runs it."""
    return lambda window: (lambda: deck_result(window, rise, fall))


def fast(delay):
    return planned(delay, delay)


def failing(window):
    return error_result


def stages(short=None, long=None, longer=None):
    """What the pool hands back for one sample, by window."""
    return {window: make(window) for window, make in ((SHORT_S, short), (LONG_S, long), (LONGER_S, longer))
            if make is not None}


def check_rows(pair, judged, reruns, window, delays, cpu_s):
    rise, fall = pair
    assert (rise["edge"], fall["edge"]) == (RISE, FALL)
    for row, delay in zip(pair, delays):
        assert row["judged_in"] == judged and row["reruns"] == reruns, row
        assert row["window"] == pytest.approx(window / NS, rel=1e-12)
        assert row["cpu_s"] == cpu_s
        if delay is None:
            assert row["delay"] is None
        else:
            assert row["outcome"] == waveform.PASS, row["detail"]
            assert row["delay"] == pytest.approx(delay / NS, rel=1e-9)


def test_held_samples_are_judged_in_the_short_window(monkeypatch):
    script = {"nominal": stages(short=fast(0.1 * NS)), "0": stages(short=fast(0.12 * NS)),
              "1": stages(short=planned(0.1 * NS, 0.14 * NS))}
    pool, rows = run_flow(monkeypatch, script)
    assert pool.calls == [("test short window", [(label, SHORT_S) for label in script])]
    check_rows(rows["nominal"], montecarlo.SHORT, 0, SHORT_S, (0.1 * NS, 0.1 * NS), 1.0)
    check_rows(rows["0"], montecarlo.SHORT, 0, SHORT_S, (0.12 * NS, 0.12 * NS), 1.0)
    check_rows(rows["1"], montecarlo.SHORT, 0, SHORT_S, (0.1 * NS, 0.14 * NS), 1.0)
    assert any("3 samples judged in the 1 ns window, 0 run again in 10 ns" in text for text in pool.said)


def test_output_still_at_its_old_rail_goes_to_the_long_window(monkeypatch):
    # Sample 0's Q has not moved by the end of the short window after the first capture
    script = {"nominal": stages(short=fast(0.1 * NS)),
              "0": stages(short=planned(STUCK, 0.1 * NS), long=planned(3 * NS, 0.2 * NS))}
    pool, rows = run_flow(monkeypatch, script)
    short = pool.results[("0", SHORT_S)]["figures"]["captures"][0]
    say(f"sample 0 in the short window: {short['outcome']}, held {short['held']} ({short['hold_detail']})")
    assert short["held"] is False and short["outcome"] == waveform.NO_EDGE
    assert short["hold_detail"].startswith("Q leaves the band of 1.2 V")
    assert pool.calls[1] == ("test long window", [("0", LONG_S)])
    check_rows(rows["nominal"], montecarlo.SHORT, 0, SHORT_S, (0.1 * NS, 0.1 * NS), 1.0)
    check_rows(rows["0"], montecarlo.LONG, 1, LONG_S, (3 * NS, 0.2 * NS), 5.0)
    assert any("1 samples judged in the 1 ns window, 1 run again in 10 ns" in text for text in pool.said)


def test_one_capture_not_held_reruns_the_whole_sample(monkeypatch):
    # The first capture holds in the short window, the second does not; the long deck has other delays
    script = {"nominal": stages(short=planned(0.1 * NS, STUCK), long=planned(0.2 * NS, 3 * NS))}
    pool, rows = run_flow(monkeypatch, script)
    first, second = pool.results[("nominal", SHORT_S)]["figures"]["captures"]
    say(f"short deck: first capture held {first['held']}, second held {second['held']}")
    assert first["held"] is True and second["held"] is False
    assert [call[1] for call in pool.calls] == [[("nominal", SHORT_S)], [("nominal", LONG_S)]]
    check_rows(rows["nominal"], montecarlo.LONG, 1, LONG_S, (0.2 * NS, 3 * NS), 5.0)


def test_output_at_the_wrong_rail_goes_to_the_long_window(monkeypatch):
    script = {"nominal": stages(short=planned((BACK, 0.1 * NS), 0.1 * NS), long=fast(0.2 * NS))}
    pool, rows = run_flow(monkeypatch, script)
    first = pool.results[("nominal", SHORT_S)]["figures"]["captures"][0]
    say(f"short deck: {first['outcome']} ({first['detail']}), held {first['held']}")
    assert first["outcome"] == waveform.WRONG and first["held"] is False
    check_rows(rows["nominal"], montecarlo.LONG, 1, LONG_S, (0.2 * NS, 0.2 * NS), 5.0)


def test_no_edge_in_the_long_window_is_rerun_four_times_as_long(monkeypatch):
    script = {"nominal": stages(short=fast(0.1 * NS)),
              "0": stages(short=planned(STUCK, STUCK), long=planned(STUCK, 0.2 * NS), longer=planned(3 * NS, 0.3 * NS))}
    pool, rows = run_flow(monkeypatch, script)
    assert [call[1] for call in pool.calls] == [[("nominal", SHORT_S), ("0", SHORT_S)], [("0", LONG_S)],
                                                [("0", LONGER_S)]]
    check_rows(rows["0"], montecarlo.LONGER, 2, LONGER_S, (3 * NS, 0.3 * NS), 21.0)
    check_rows(rows["nominal"], montecarlo.SHORT, 0, SHORT_S, (0.1 * NS, 0.1 * NS), 1.0)


@pytest.mark.parametrize("short", [None, LONG_S, 2 * LONG_S], ids=["no short window", "equal", "longer"])
def test_no_short_stage_when_the_short_window_is_not_shorter(monkeypatch, short):
    script = {"nominal": stages(long=fast(0.2 * NS)),
              "0": stages(long=planned(STUCK, 0.2 * NS), longer=planned(3 * NS, 0.3 * NS))}
    pool, rows = run_flow(monkeypatch, script, short=short)
    say(f"short window {short}: windows run {[call[1] for call in pool.calls]}")
    assert [call[1] for call in pool.calls] == [[("nominal", LONG_S), ("0", LONG_S)], [("0", LONGER_S)]]
    check_rows(rows["nominal"], montecarlo.LONG, 0, LONG_S, (0.2 * NS, 0.2 * NS), 4.0)
    check_rows(rows["0"], montecarlo.LONGER, 1, LONGER_S, (3 * NS, 0.3 * NS), 20.0)


def test_ngspice_error_in_the_short_window_goes_to_the_long_window(monkeypatch):
    script = {"nominal": stages(short=failing, long=fast(0.2 * NS))}
    pool, rows = run_flow(monkeypatch, script)
    assert [call[1] for call in pool.calls] == [[("nominal", SHORT_S)], [("nominal", LONG_S)]]
    check_rows(rows["nominal"], montecarlo.LONG, 1, LONG_S, (0.2 * NS, 0.2 * NS), 4.0)


def test_ngspice_error_in_the_long_window_is_not_rerun(monkeypatch):
    script = {"nominal": stages(short=planned(STUCK, STUCK), long=failing)}
    pool, rows = run_flow(monkeypatch, script)
    assert len(pool.calls) == 2
    for row in rows["nominal"]:
        assert row["outcome"] == waveform.ERROR and row["judged_in"] == montecarlo.LONG and row["reruns"] == 1
        assert row["detail"] == "ngspice failed on deck.sp (exit 1)"


def test_cpu_time_is_the_sum_over_the_sample_decks(monkeypatch):
    script = {"nominal": stages(short=fast(0.1 * NS)),
              "0": stages(short=planned(STUCK, 0.1 * NS), long=fast(0.2 * NS)),
              "1": stages(short=planned(STUCK, STUCK), long=planned(STUCK, STUCK), longer=fast(3 * NS))}
    pool, rows = run_flow(monkeypatch, script)
    expected = {"nominal": CPU[SHORT_S], "0": CPU[SHORT_S] + CPU[LONG_S],
                "1": CPU[SHORT_S] + CPU[LONG_S] + CPU[LONGER_S]}
    for label, total in expected.items():
        say(f"sample {label}: cpu {[row['cpu_s'] for row in rows[label]]}, decks sum to {total}")
        assert [row["cpu_s"] for row in rows[label]] == [total, total]


@pytest.mark.parametrize("short", [SHORT_S, None], ids=["short and long", "long only"])
def test_sample_whose_every_deck_failed_has_no_cpu_time(monkeypatch, short):
    # A failed deck reports no CPU time, so the row must not claim zero
    script = {"nominal": stages(short=failing, long=failing) if short else stages(long=failing)}
    pool, rows = run_flow(monkeypatch, script, short=short)
    say(f"cpu_s of a sample whose {len(pool.calls)} decks failed: {[row['cpu_s'] for row in rows['nominal']]}")
    assert [row["outcome"] for row in rows["nominal"]] == [waveform.ERROR, waveform.ERROR]
    assert [row["cpu_s"] for row in rows["nominal"]] == [None, None]


# --------------------------------------------------------------------------
# Hold verdict of a result


def held_result(*verdicts):
    captures = []
    for out_dir, verdict in zip((RISE, FALL), verdicts):
        edge = {"out_dir": out_dir, "outcome": waveform.PASS}
        if verdict is not None:
            edge["held"] = verdict
        captures.append(edge)
    return {"status": "ok", "figures": {"captures": captures}, "cpu_s": 1.0, "name": "sample 0 window 1 ns"}


@pytest.mark.parametrize("verdicts, held", [((True, True), True), ((True, False), False), ((False, True), False),
                                            ((False, False), False)])
def test_held_needs_both_captures(verdicts, held):
    say(f"captures held {verdicts}: sample held {montecarlo.held(held_result(*verdicts))}")
    assert montecarlo.held(held_result(*verdicts)) is held


def test_failed_deck_is_not_held():
    assert montecarlo.held(error_result()) is False


@pytest.mark.parametrize("verdicts", [(True, None), (None, None), (True,), (True, True, True), (True, "yes")],
                         ids=["one without held", "none with held", "one capture", "three captures", "held as text"])
def test_garbled_result_has_no_hold_verdict(verdicts):
    result = held_result(*verdicts)
    if len(verdicts) == 3:
        result["figures"]["captures"].append(dict(result["figures"]["captures"][0]))
    with pytest.raises(MonteCarloError) as error:
        montecarlo.held(result)
    say(f"{verdicts}: {error.value}")


# --------------------------------------------------------------------------
# Judging window in samples.csv


def test_judging_windows_round_trip(monkeypatch, tmp_path):
    script = {"nominal": stages(short=fast(0.1 * NS)),
              "0": stages(short=planned(STUCK, 0.1 * NS), long=fast(0.2 * NS)),
              "1": stages(short=planned(STUCK, STUCK), long=planned(STUCK, STUCK), longer=fast(3 * NS))}
    pool, rows = run_flow(monkeypatch, script)
    written = [row for pair in rows.values() for row in pair]
    back = montecarlo.read_samples(montecarlo.write_samples(tmp_path / "samples.csv", written, "ns"), "ns")
    say(f"judged_in read back: {[row['judged_in'] for row in back]}")
    assert [row["judged_in"] for row in back] == [montecarlo.SHORT] * 2 + [montecarlo.LONG] * 2 + \
        [montecarlo.LONGER] * 2
    assert [row["reruns"] for row in back] == [0, 0, 1, 1, 2, 2]


@pytest.mark.parametrize("value", ["", "Short", "medium", "long x2", "longx4", " long"])
def test_unknown_judging_window_fails(monkeypatch, tmp_path, value):
    script = {"nominal": stages(short=fast(0.1 * NS))}
    pool, rows = run_flow(monkeypatch, script)
    path = montecarlo.write_samples(tmp_path / "samples.csv", rows["nominal"], "ns")
    lines = path.read_text().splitlines()
    column = montecarlo.SAMPLE_COLUMNS.index("judged_in")
    fields = next(csv.reader([lines[1]]))
    assert fields[column] == montecarlo.SHORT
    fields[column] = value
    buffer = io.StringIO()
    csv.writer(buffer, lineterminator="").writerow(fields)
    lines[1] = buffer.getvalue()
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MonteCarloError, match="judging window") as error:
        montecarlo.read_samples(path, "ns")
    say(f"judged_in {value!r}: {error.value}")
