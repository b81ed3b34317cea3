# Deck building tests
import pytest

from fivmin.sim import deck, kit as kitmod
from fivmin.cells import DFRBP_1, FALL, RISE, Event


@pytest.fixture(scope="module")
def header():
    return kitmod.load_kit().header


def test_corner_names():
    assert deck.corner_name(1.2) == "tt_1p20V_25C"
    assert deck.corner_name(0.5) == "tt_0p50V_25C"
    assert deck.corner_name(0.45) == "tt_0p45V_25C"
    assert deck.corner_name(0.425) == "tt_0p425V_25C"
    assert deck.corner_name(0.475) != deck.corner_name(0.47)
    assert deck.Corner(0.4).name == "tt_0p40V_25C"


def test_ramp_is_slew_over_threshold_span(header):
    # 20 % to 80 % thresholds: the full ramp is the slew divided by 0.6
    assert deck.ramp_time(0.6e-9, header, RISE) == pytest.approx(1.0e-9)
    assert deck.ramp_time(0.3e-9, header, FALL) == pytest.approx(0.5e-9)


def test_timebase_scales():
    base = deck.Timebase(delay=2e-9, transition=1.5e-9, nominal_transition=0.05e-9)
    assert base.slew_scale == pytest.approx(30.0)
    # A twentieth of the calibration transition
    assert base.max_step == pytest.approx(0.075e-9)
    assert base.settle(20e-15) > base.settle(10e-15) > base.settle(0.0)


def test_render_needs_every_field():
    with pytest.raises(KeyError):
        deck.render("calibrate", vdd=1.2)


def test_templates_have_title_and_one_thread():
    for name in ("calibrate", "delay", "capacitance", "constraint"):
        text = deck.load_template(name).template
        assert text.startswith("* fivmin "), name
        assert "set num_threads=1" in text, name
        assert " m=" not in text.lower(), name


def test_schedule_places_measured_edges(header):
    base = deck.Timebase(delay=1e-10, transition=1e-10, nominal_transition=1e-10)
    arc = DFRBP_1.arcs[0]
    plan = deck.schedule(arc.sequence, arc.initial, 1.2, header, 0.3e-9, 0.1e-12, base, 0.02e-9)
    print(f"stop {plan.stop:.3e} s, {len(plan.windows)} windows", flush=True)

    # Expect two measured clock edges in order, each inside the run
    assert [window["out_dir"] for window in plan.windows] == [RISE, FALL]
    first, second = plan.windows
    assert first["pin"] == "CLK" and first["in_dir"] == RISE
    assert first["stop"] <= second["start"] < second["stop"] < plan.stop

    # Check each source is a monotonic piecewise-linear wave within the rails
    for pin, source in plan.sources.items():
        values = [float(x) for x in source.split("pwl(")[1].rstrip(")").split()]
        times, levels = values[0::2], values[1::2]
        assert times == sorted(times), pin
        assert all(0.0 <= level <= 1.2 for level in levels), pin


def test_schedule_skips_events_that_change_nothing(header):
    base = deck.Timebase(delay=1e-10, transition=1e-10, nominal_transition=1e-10)
    sequence = (Event("D", 0), Event("D", 1, measured=RISE), Event("D", 1))
    plan = deck.schedule(sequence, {"D": 0}, 1.0, header, 0.1e-9, 0.0, base, 0.1e-9)
    assert len(plan.windows) == 1
    values = plan.sources["D"].split("pwl(")[1].rstrip(")").split()
    assert len(values) == 2 * 3


def test_every_sequence_starts_with_reset_asserted():
    # The first event waits only START_DELAYS, which holds only when the operating point fixes the stored value:
    # reset or set asserted, or a latch open (the clock gate's latch while CLK is low)
    from fivmin.cells import CELLS

    for cell in CELLS.values():
        for item in cell.arcs + cell.constraints:
            where = (cell.name, getattr(item, "name", item))
            asserted = [pin for pin in ("RESET_B", "SET_B") if item.initial.get(pin) == 0]
            if "RESET_B" in item.initial:
                assert len(asserted) == 1, where
            elif cell.state_group.get("kind") == "latch":
                enable = cell.state_group["enable"]
                pin, open_level = (enable[1:], 0) if enable.startswith("!") else (enable, 1)
                assert item.initial[pin] == open_level, where
            else:
                assert not item.initial, where


def test_load_step_grows_with_the_load_to_its_limit():
    print("a delay deck's maximum step: the corner's up to 10 fF, then with the load, at most three times", flush=True)
    base = deck.Timebase(delay=1e-10, transition=40e-12, nominal_transition=40e-12)
    assert base.load_step(1e-15) == base.max_step
    assert base.load_step(deck.CALIBRATION_LOAD) == base.max_step
    assert base.load_step(15e-15) == pytest.approx(1.5 * base.max_step)
    assert base.load_step(29.9e-15) == pytest.approx(2.99 * base.max_step)
    assert base.load_step(30.1e-15) == pytest.approx(deck.LOAD_STEP_LIMIT * base.max_step)
    assert base.load_step(300e-15) == pytest.approx(3 * base.max_step)
