# Constraint deck tests
import dataclasses
import re

import pytest

from fivmin.liberty import characterise, constraint
from fivmin.sim import deck
from fivmin.sim import kit as kitmod
from fivmin.cells import AFTER, BEFORE, DFRBP_1, DLHRQ_1, DLLRQ_1, FALL, RISE, SDFBBP_1, SLGCP_1, WIDTH
from fivmin.liberty.constraint import SearchError

PS = 1e-12
# Source times are written to 9 digits, so crossings agree to well under a femtosecond
TIME_TOLERANCE = 1e-15

BASE = deck.Timebase(delay=50e-12, transition=40e-12, nominal_transition=40e-12)
CORNER = deck.Corner(1.2)
VDD = CORNER.vdd

CONSTRAINED_SLEW = 30 * PS
RELATED_SLEW = 75 * PS
AUX_SLEW = 45 * PS

# A late history moves its pin twice in the test block, so the placement tests take the other tables
BY_PLACEMENT = {placement: [item for item in DFRBP_1.constraints if item.placement == placement and not item.lead]
                for placement in (BEFORE, AFTER, WIDTH)}
# Setup entry that places a late history's move; every skew below comes after it
LEAD = 200 * PS


def ids(items):
    return [item.name for item in items]


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit()


def build(kit, item, skew, constrained=CONSTRAINED_SLEW, related=RELATED_SLEW, aux=AUX_SLEW):
    return constraint.trial_job(kit, DFRBP_1, item, CORNER, BASE, constrained, related, skew, aux,
                                lead=LEAD if item.lead else None)


# Waveform parsing


def sources(text):
    """Time and level pairs of every PWL source, by pin name."""
    waves = {}
    for line in text.splitlines():
        match = re.fullmatch(r"v(\w+) (\w+) 0 pwl\((.*)\)", line.strip())
        if match:
            assert match.group(1) == match.group(2), line
            numbers = [float(number) for number in match.group(3).split()]
            assert len(numbers) % 2 == 0, line
            waves[match.group(1)] = list(zip(numbers[0::2], numbers[1::2]))
    return waves


def edges(pairs):
    """Segments that change level, as (start, stop, from, to)."""
    return [(t0, t1, v0, v1) for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]) if v0 != v1]


def crossing(segment, level=VDD / 2):
    t0, t1, v0, v1 = segment
    assert min(v0, v1) <= level <= max(v0, v1), f"segment {segment} does not cross {level} V"
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def prelude_counts(item):
    """Edges the prelude puts on each pin."""
    levels, counts = dict(item.initial), {pin: 0 for pin in item.initial}
    for event in item.prelude:
        if levels[event.pin] != event.level:
            counts[event.pin] += 1
            levels[event.pin] = event.level
    return counts


def split_edges(item, waves):
    """Prelude edges of every pin, and the test edges of the constrained and related pins."""
    counts = prelude_counts(item)
    prelude, test = [], {}
    for pin in item.initial:
        found = edges(waves[deck.node(pin)])
        prelude += found[:counts[pin]]
        test[pin] = found[counts[pin]:]
    return prelude, test


# Setup, recovery, hold and removal placement


def test_ramp_is_slew_over_six_tenths(kit):
    for direction in ("rise", "fall"):
        assert deck.ramp_time(CONSTRAINED_SLEW, kit.header, direction) == pytest.approx(CONSTRAINED_SLEW / 0.6)


@pytest.mark.parametrize("skew", [40 * PS, 0.0, -40 * PS], ids=["positive", "zero", "negative"])
@pytest.mark.parametrize("item", BY_PLACEMENT[BEFORE] + BY_PLACEMENT[AFTER],
                         ids=ids(BY_PLACEMENT[BEFORE] + BY_PLACEMENT[AFTER]))
def test_skew_places_pin_against_clock(kit, item, skew):
    # Setup and recovery count the pin ahead of the clock, hold and removal behind it
    ahead = item.placement == BEFORE
    job = build(kit, item, skew)
    _, test = split_edges(item, sources(job.deck))
    assert len(test[item.pin]) == 1 and len(test[item.related]) == 1
    pin_edge, clock_edge = test[item.pin][0], test[item.related][0]
    print(f"{item.name} skew {skew / PS:g} ps: {item.pin} at {crossing(pin_edge) / PS:.3f} ps, "
          f"{item.related} at {crossing(clock_edge) / PS:.3f} ps")

    measured = crossing(clock_edge) - crossing(pin_edge) if ahead else crossing(pin_edge) - crossing(clock_edge)
    assert measured == pytest.approx(skew, abs=TIME_TOLERANCE)
    if skew < 0:
        assert (crossing(pin_edge) > crossing(clock_edge)) is ahead
    assert clock_edge[3] == VDD and clock_edge[2] == 0.0
    assert pin_edge[3] == item.level * VDD


@pytest.mark.parametrize("skew", [25 * PS, -25 * PS], ids=["positive", "negative"])
@pytest.mark.parametrize("item", BY_PLACEMENT[BEFORE] + BY_PLACEMENT[AFTER],
                         ids=ids(BY_PLACEMENT[BEFORE] + BY_PLACEMENT[AFTER]))
def test_edge_ramps_follow_their_slews(kit, item, skew):
    job = build(kit, item, skew)
    prelude, test = split_edges(item, sources(job.deck))
    (pin_edge,), (clock_edge,) = test[item.pin], test[item.related]
    print(f"{item.name}: {len(prelude)} prelude edges")

    # Check the test edges
    assert pin_edge[1] - pin_edge[0] == pytest.approx(CONSTRAINED_SLEW / 0.6, abs=TIME_TOLERANCE)
    assert clock_edge[1] - clock_edge[0] == pytest.approx(RELATED_SLEW / 0.6, abs=TIME_TOLERANCE)

    # Check the prelude edges
    assert len(prelude) == sum(prelude_counts(item).values())
    for start, stop, _, _ in prelude:
        assert stop - start == pytest.approx(AUX_SLEW / 0.6, abs=TIME_TOLERANCE)


# Pulse width placement

@pytest.mark.parametrize("width", [
    300 * PS,
    20 * PS,
    100 * PS,
    100 * PS * (1 + 1e-15),
    100 * PS * (1 - 1e-15),
], ids=["wide", "runt", "at ramp", "just over the ramp", "just under the ramp"])
@pytest.mark.parametrize("item", BY_PLACEMENT[WIDTH], ids=ids(BY_PLACEMENT[WIDTH]))
def test_pulse_crossings_are_width_apart(kit, item, width):
    slew = 60 * PS
    ramp = slew / 0.6
    job = build(kit, item, width, constrained=slew)
    waves = sources(job.deck)
    prelude, test = split_edges(item, waves)
    pulse = test[item.pin]
    assert len(pulse) == 2
    first, second = crossing(pulse[0]), crossing(pulse[1])
    print(f"{item.name} width {width / PS:g} ps: crossings at {first / PS:.3f} and {second / PS:.3f} ps")

    assert second - first == pytest.approx(width, abs=TIME_TOLERANCE)

    # Check both slopes against the constrained ramp
    for start, stop, low, high in pulse:
        assert abs(high - low) / (stop - start) == pytest.approx(VDD / ramp, rel=1e-6)

    # Check the prelude edges
    for start, stop, _, _ in prelude:
        assert stop - start == pytest.approx(AUX_SLEW / 0.6, abs=TIME_TOLERANCE)

    # Check the source times
    pairs = waves[deck.node(item.pin)]
    times = [time for time, _ in pairs]
    assert all(later > earlier for earlier, later in zip(times, times[1:])), f"{item.pin}: {pairs}"

    # Check how far the pulse swings from its home rail
    home = (1 - item.level) * VDD
    swing = abs(pulse[0][3] - home)
    if width < ramp * (1 - 1e-9):
        assert pulse[0][1] == pulse[1][0]
        assert 0.5 * VDD < swing < VDD
    elif width < ramp:
        # A width a rounding error under the ramp peaks at the far rail
        assert 0.5 * VDD < swing <= VDD
    else:
        assert swing == VDD


@pytest.mark.parametrize("width", [0.0, -10 * PS])
@pytest.mark.parametrize("item", BY_PLACEMENT[WIDTH], ids=ids(BY_PLACEMENT[WIDTH]))
def test_pulse_width_must_be_positive(kit, item, width):
    with pytest.raises(SearchError):
        build(kit, item, width)


# Thresholds of 30 % and 60 % differ in both edges, where 30 % and 70 % would put a rise and a fall
# at the same share of their ramps
UNEQUAL_INPUT = {RISE: 30.0, FALL: 60.0}
PULSE_START = 1000 * PS
FIRST_RAMP = 100 * PS
SECOND_RAMP = 50 * PS


def unequal_pulse(kit, level, width):
    header = dataclasses.replace(kit.header, input_pct=UNEQUAL_INPUT)
    points = []
    end = constraint._pulse_points(points, PULSE_START, width, FIRST_RAMP, SECOND_RAMP, header, level, VDD)
    return points, end


@pytest.mark.parametrize("width", [300 * PS, 50 * PS], ids=["wide", "runt"])
@pytest.mark.parametrize("level", [1, 0], ids=["high", "low"])
def test_pulse_edges_cross_their_own_thresholds(kit, level, width):
    points, end = unequal_pulse(kit, level, width)
    home = (1 - level) * VDD
    assert points[0][1] == home and points[-1] == (end, home)

    # Find each edge at the threshold of its direction
    first_dir, second_dir = (RISE, FALL) if level else (FALL, RISE)
    first_edge, second_edge = edges(points)
    first = crossing(first_edge, UNEQUAL_INPUT[first_dir] / 100 * VDD)
    second = crossing(second_edge, UNEQUAL_INPUT[second_dir] / 100 * VDD)
    assert first == pytest.approx(PULSE_START, abs=TIME_TOLERANCE)
    assert second - first == pytest.approx(width, abs=TIME_TOLERANCE)


@pytest.mark.parametrize("level, expected", [
    # Rise from 1000 - 0.3 * 100 ps, fall from 1300 - 0.4 * 50 ps
    (1, [(970, 0.0), (1070, VDD), (1280, VDD), (1330, 0.0)]),
    # Fall from 1000 - 0.4 * 100 ps, rise from 1300 - 0.3 * 50 ps
    (0, [(960, VDD), (1060, 0.0), (1285, 0.0), (1335, VDD)]),
], ids=["high", "low"])
def test_wide_pulse_points_by_hand(kit, level, expected):
    points, end = unequal_pulse(kit, level, 300 * PS)
    assert len(points) == len(expected)
    for (time, value), (expected_ps, expected_value) in zip(points, expected):
        assert time == pytest.approx(expected_ps * PS, abs=TIME_TOLERANCE)
        assert value == expected_value
    assert end == points[-1][0]


# Sources of every constraint


SKEWS = [-150 * PS, 0.0, 1 * PS, 50 * PS, 2e-9]


def source_cases():
    for item in DFRBP_1.constraints:
        for skew in SKEWS:
            if item.placement == WIDTH and skew <= 0:
                continue
            yield pytest.param(item, skew, id=f"{item.name} {skew / PS:g} ps")


@pytest.mark.parametrize("item, skew", list(source_cases()))
def test_sources_are_monotonic_and_on_rails(kit, item, skew):
    waves = sources(build(kit, item, skew).deck)
    assert sorted(waves) == sorted(deck.node(pin) for pin in DFRBP_1.inputs)
    for pin, pairs in waves.items():
        print(f"{item.name} skew {skew / PS:g} ps: {pin} has {len(pairs)} points")
        times = [time for time, _ in pairs]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), f"{pin}: {pairs}"
        assert all(0.0 <= level <= VDD for _, level in pairs), f"{pin}: {pairs}"


# Deck contents


@pytest.mark.parametrize("item", DFRBP_1.constraints, ids=ids(DFRBP_1.constraints))
def test_deck_loads_outputs_and_writes_vectors(kit, item):
    text = build(kit, item, 20 * PS).deck
    lines = text.splitlines()

    assert lines[0].startswith("* fivmin constraint:")
    assert "set num_threads=1" in lines
    assert " m=" not in text

    # Check the output loads
    assert characterise.output_loads(DFRBP_1, constraint.LOAD) in text
    for output in DFRBP_1.outputs:
        node = deck.node(output)
        (load,) = [line for line in lines if line.split()[:3] == [f"c{node}", node, "0"]]
        assert float(load.split()[3]) == pytest.approx(constraint.LOAD)

    # Check the written vectors
    (write,) = [line for line in lines if line.startswith("write ")]
    vectors = write.split()[2:]
    assert f"v({deck.node(item.output)})" in vectors
    assert f"v({deck.node(item.timed[0])})" in vectors

    # Check the transient step
    (tran,) = [line for line in lines if line.startswith("tran ")]
    arguments = [float(value) for value in tran.split()[1:]]
    assert arguments[3] == pytest.approx(constraint.STEP_FRACTION * BASE.transition)


# Measurement window


@pytest.mark.parametrize("skew", [-40 * PS, 40 * PS])
@pytest.mark.parametrize("item", DFRBP_1.constraints, ids=ids(DFRBP_1.constraints))
def test_window_spans_test_edges(kit, item, skew):
    if item.placement == WIDTH:
        skew = abs(skew)
    job = build(kit, item, skew)
    prelude, test = split_edges(item, sources(job.deck))
    tested = [segment for segments in test.values() for segment in segments]
    start, stop = job.args["start"], job.args["stop"]
    print(f"{item.name} skew {skew / PS:g} ps: window {start / PS:.1f} to {stop / PS:.1f} ps")

    if prelude:
        assert start >= max(end for _, end, _, _ in prelude)
    assert start <= min(begin for begin, _, _, _ in tested)
    assert stop > max(end for _, end, _, _ in tested)

    # Check that the transient runs past the window
    (tran,) = [line for line in job.deck.splitlines() if line.startswith("tran ")]
    assert float(tran.split()[2]) > stop


# Long skew


@pytest.mark.parametrize("slews", [(20 * PS, 2.5e-9), (2.5e-9, 20 * PS), (0.5e-9, 1.2e-9)])
@pytest.mark.parametrize("item", DFRBP_1.constraints, ids=ids(DFRBP_1.constraints))
def test_long_skew_outlasts_both_ramps(kit, item, slews):
    constrained, related = slews
    skew = constraint.long_skew(BASE, kit.header, constrained, related)
    assert skew > constrained / 0.6 + related / 0.6


# Unseen points


@pytest.mark.parametrize("item", DFRBP_1.constraints, ids=ids(DFRBP_1.constraints))
def test_unseen_places_lie_inside_their_cells(kit, item):
    slews = constraint.constraint_slews(kit, BASE)
    for (row, column), constrained, related in constraint.unseen_places(item, slews):
        assert slews[row] < constrained < slews[row + 1]
        if item.placement == WIDTH:
            assert related is None
        else:
            assert slews[column] < related < slews[column + 1]


@pytest.mark.parametrize("placement", [WIDTH, BEFORE])
def test_prelude_that_leaves_the_pin_at_its_test_level_fails(kit, placement):
    # A prelude ending with CLK high leaves no rising test edge for CLK
    from dataclasses import replace

    from fivmin.cells import Event

    item = next(item for item in DFRBP_1.constraints if item.placement == placement and item.level == 1)
    stuck = replace(item, prelude=item.prelude + (Event(item.pin, 1),))
    with pytest.raises(SearchError, match="the prelude leaves"):
        build(kit, stuck, 100 * PS)


# Latch placement and references


LATCH_ITEMS = [(cell, item) for cell in (DLHRQ_1, DLLRQ_1) for item in cell.constraints
               if item.placement != WIDTH and not item.lead]


@pytest.mark.parametrize("skew", [40 * PS, -40 * PS], ids=["positive", "negative"])
@pytest.mark.parametrize("cell, item", LATCH_ITEMS, ids=[f"{cell.name}-{item.name}" for cell, item in LATCH_ITEMS])
def test_latch_skew_is_taken_against_the_closing_edge(kit, cell, item, skew):
    job = constraint.trial_job(kit, cell, item, CORNER, BASE, CONSTRAINED_SLEW, RELATED_SLEW, skew, AUX_SLEW)
    _, test = split_edges(item, sources(job.deck))
    pin_edge, enable_edge = test[item.pin][0], test[item.related][0]
    closing = FALL if cell is DLHRQ_1 else RISE
    print(f"{cell.name} {item.name} skew {skew / PS:g} ps: {item.related} {closing} at "
          f"{crossing(enable_edge) / PS:.3f} ps", flush=True)
    assert (enable_edge[3] > enable_edge[2]) is (closing == RISE)
    ahead = item.placement == BEFORE
    measured = crossing(enable_edge) - crossing(pin_edge) if ahead else crossing(pin_edge) - crossing(enable_edge)
    assert measured == pytest.approx(skew, abs=TIME_TOLERANCE)


def test_reference_slew_follows_the_timed_pin():
    print("a capture timed from its own pin takes its reference at the constrained slew, else the related", flush=True)
    by_name = {item.name: item for item in DLHRQ_1.constraints}
    setup = by_name["D/setup_falling/rise_constraint"]
    recovery = by_name["RESET_B/recovery_falling/rise_constraint"]
    width = by_name["GATE/min_pulse_width/rise_constraint"]
    flop_setup = DFRBP_1.constraints[0]
    for item in (setup, recovery, width):
        assert constraint.reference_slew(item, 1.0, 2.0) == 1.0
        assert constraint.reference_trial_slews(item, 3.0, 0.5) == (3.0, 0.5)
    assert constraint.reference_slew(flop_setup, 1.0, 2.0) == 2.0
    assert constraint.reference_trial_slews(flop_setup, 3.0, 0.5) == (0.5, 3.0)


# Late history placement


LATE_ITEMS = [(cell, item) for cell in (DFRBP_1, DLHRQ_1, DLLRQ_1, SLGCP_1, SDFBBP_1) for item in cell.constraints
              if item.lead]


def late_job(kit, cell, item, skew, lead):
    return constraint.trial_job(kit, cell, item, CORNER, BASE, CONSTRAINED_SLEW, RELATED_SLEW, skew, AUX_SLEW,
                                lead=lead)


@pytest.mark.parametrize("skew, lead", [(40 * PS, 60 * PS), (-20 * PS, 120 * PS), (300 * PS, -150 * PS)],
                         ids=["after", "before", "negative-lead"])
@pytest.mark.parametrize("cell, item", LATE_ITEMS, ids=[f"{cell.name}-{item.name}" for cell, item in LATE_ITEMS])
def test_late_move_sits_at_its_lead_and_test_edge_at_its_skew(kit, cell, item, skew, lead):
    job = late_job(kit, cell, item, skew, lead)
    _, test = split_edges(item, sources(job.deck))
    move, back = test[item.pin]
    related_edge = test[item.related][0]
    held = 1 - item.level
    print(f"{cell.name} {item.name} lead {lead / PS:g} ps, skew {skew / PS:g} ps: {item.pin} at "
          f"{crossing(move) / PS:.3f} and {crossing(back) / PS:.3f} ps, {item.related} at "
          f"{crossing(related_edge) / PS:.3f} ps", flush=True)
    assert (move[2], move[3]) == (item.level * VDD, held * VDD)
    assert (back[2], back[3]) == (held * VDD, item.level * VDD)
    assert crossing(related_edge) - crossing(move) == pytest.approx(lead, abs=TIME_TOLERANCE)
    assert crossing(back) - crossing(related_edge) == pytest.approx(skew, abs=TIME_TOLERANCE)
    assert job.args["start"] <= move[0] and job.args["stop"] > back[1]


@pytest.mark.parametrize("cell, item", LATE_ITEMS[:2] + LATE_ITEMS[4:5],
                         ids=[f"{cell.name}-{item.name}" for cell, item in LATE_ITEMS[:2] + LATE_ITEMS[4:5]])
def test_late_test_edge_at_or_before_its_move_is_refused(kit, cell, item):
    print(f"{item.name}: a test edge at the move, or 1 ps before it, has no pulse to end", flush=True)
    for skew in (-60 * PS, -61 * PS):
        with pytest.raises(SearchError, match="comes before the move"):
            late_job(kit, cell, item, skew, 60 * PS)


@pytest.mark.parametrize("lead", [None, float("nan")], ids=["none", "nan"])
def test_late_history_without_a_lead_is_refused(kit, lead):
    item = LATE_ITEMS[0][1]
    with pytest.raises(SearchError, match="entry places the move"):
        late_job(kit, DFRBP_1, item, 40 * PS, lead)


def test_late_history_watches_for_its_hold_tables_tail(kit):
    print("a latch's late trial is watched for the no-change tail of its hold table, a flop's for the capture "
          "tail", flush=True)
    for cell, delays in ((DFRBP_1, constraint.CAPTURE_TAIL_DELAYS), (DLHRQ_1, constraint.STEADY_TAIL_DELAYS)):
        item = next(item for item in cell.constraints if item.lead)
        job = late_job(kit, cell, item, 40 * PS, 60 * PS)
        _, test = split_edges(item, sources(job.deck))
        last = max(segment[1] for segments in test.values() for segment in segments)
        print(f"  {cell.name} {item.name}: {(job.args['stop'] - last) / BASE.delay:.2f} delays after the last edge")
        assert job.args["stop"] - last == pytest.approx(delays * BASE.delay, abs=TIME_TOLERANCE)
