# Deck measurement tests
import numpy as np
import pytest

from fivmin.sim import jobs, measure, waveform

DECK = """* fivmin charge test
vp p 0 pwl(0 0 1n 0 2n 0.5 5n 0.5 6n 0)
cp p 0 2f
.control
set num_threads=1
set filetype=binary
tran 1p 8n 0 10p
write out.raw v(p) i(vp)
.endc
.end
"""

NS = 1e-9
# 10 % of 2.5 V is 0.25 V, so both band edges are exact
EXACT_VDD = 2.5
LIMITS = {"input": {"rise": 50.0, "fall": 50.0}, "output": {"rise": 50.0, "fall": 50.0},
          "lower": {"rise": 20.0, "fall": 20.0}, "upper": {"rise": 80.0, "fall": 80.0}, "derate": 1.0}


def say(text):
    print(text, flush=True)


def test_pin_charge_of_a_known_capacitor(tmp_path):
    raw = jobs.run_deck(DECK, tmp_path)
    figures = measure.pin_charge(raw, 0.5, "p", "vp", {"rise": (0.5e-9, 4e-9), "fall": (4e-9, 8e-9)})
    print(figures, flush=True)

    # Expect Q = C V = 2 fF x 0.5 V, into the pin on the rise and out on the fall
    assert figures["charge_rise"] == pytest.approx(1e-15, rel=1e-3)
    assert figures["charge_fall"] == pytest.approx(1e-15, rel=1e-3)
    assert figures["sign_rise"] > 0 > figures["sign_fall"]


def test_pin_charge_needs_points_in_its_window(tmp_path):
    raw = jobs.run_deck(DECK, tmp_path)
    with pytest.raises(waveform.MeasureError):
        measure.pin_charge(raw, 0.5, "p", "vp", {"rise": (9e-9, 10e-9)})


def test_pin_charge_needs_its_vectors(tmp_path):
    raw = jobs.run_deck(DECK, tmp_path)
    with pytest.raises(Exception, match="v\\(q\\)"):
        measure.pin_charge(raw, 0.5, "q", "vp", {"rise": (0.5e-9, 4e-9)})


def final_capture(level, final, vdd=EXACT_VDD):
    """capture_edges on a CLK rise at 1..2 ns and Q swinging from the other rail to final at 3..5 ns."""
    start = (1 - level) * vdd
    time = np.array([0.0, 1.0, 2.0, 3.0, 5.0, 20.0]) * NS
    clock = np.array([0.0, 0.0, vdd, vdd, vdd, vdd])
    q = np.array([start, start, start, start, final, final])
    capture = {"out_dir": "rise" if level else "fall", "start": 0.0, "stop": 20 * NS, "hold": 10.75 * NS,
               "level": level, "rails": {"Q": level}}
    return measure.capture_edges(time, clock, {"Q": q}, vdd, "Q", [capture], None, LIMITS)["captures"][0]


@pytest.mark.parametrize("level, rail", [(1, EXACT_VDD), (0, 0.0)])
@pytest.mark.parametrize("side", [-1.0, 1.0], ids=["below", "above"])
def test_captured_value_on_and_past_the_band_edge(level, rail, side):
    band = waveform.RAIL_BAND_PCT / 100.0 * EXACT_VDD
    assert EXACT_VDD - (EXACT_VDD - band) == band and (EXACT_VDD + band) - EXACT_VDD == band
    on = rail + side * band
    past = float(np.nextafter(on, side * np.inf))
    assert abs(on - rail) == band and abs(past - rail) > band
    for final, captured in ((on, level), (past, None)):
        edge = final_capture(level, final)
        say(f"Q ends at {final!r} V, {abs(final - rail)!r} V from the {rail:g} V rail: captured {edge['captured']}, "
            f"held {edge['held']}, outcome {edge['outcome']}")
        assert edge["final"] == final
        assert edge["captured"] == captured
        assert edge["held"] is (captured is not None)


@pytest.mark.parametrize("in_dir", [waveform.RISE, waveform.FALL])
def test_capture_timed_from_either_enable_edge(in_dir):
    print(f"a capture timed from a {in_dir} of its related pin measures from that crossing", flush=True)
    time = np.linspace(0, 10e-9, 2001)
    ramp = np.clip((time - 1e-9) / 1e-9, 0, 1)
    enable = ramp if in_dir == waveform.RISE else 1 - ramp
    q = np.clip((time - 3e-9) / 2e-9, 0, 1)
    capture = {"out_dir": waveform.RISE, "in_dir": in_dir, "start": 0.5e-9, "stop": 10e-9, "hold": 8e-9,
               "rails": {"Q": 1}}
    edge = measure.capture_edges(time, enable, {"Q": q}, 1.0, "Q", [capture], None, LIMITS)["captures"][0]
    assert edge["outcome"] == waveform.PASS
    assert edge["delay"] == pytest.approx(2.5e-9, abs=1e-12)


def test_capture_with_a_garbled_edge_direction_fails():
    time = np.linspace(0, 10e-9, 201)
    capture = {"out_dir": waveform.RISE, "in_dir": "up", "start": 0.0, "stop": 10e-9, "hold": 8e-9,
               "rails": {"Q": 1}}
    with pytest.raises(waveform.MeasureError, match="neither rise nor fall"):
        measure.capture_edges(time, time, {"Q": time}, 1.0, "Q", [capture], None, LIMITS)
