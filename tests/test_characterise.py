# Table selection tests
import re

import pytest

from fivmin.liberty import characterise
from fivmin.sim import deck, waveform
from fivmin.sim import kit as kitmod
from fivmin.cells import DFRBP_1, FALL, RISE


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit()


def event(state, out_dir, delay, transition=1e-11, outcome=waveform.PASS):
    return {"state": state, "out_dir": out_dir, "outcome": outcome, "detail": "", "delay": delay,
            "transition": transition}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_event_is_slowest_in_either_order(order):
    events = [event("CLK=0", "fall", 2.0e-10, 3e-11), event("CLK=1", "fall", 2.5e-10, 4e-11)]
    chosen, reason = characterise.worst_event([events[index] for index in order], "fall")
    assert reason == ""
    assert chosen["state"] == "CLK=1" and chosen["transition"] == 4e-11


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_delay_and_transition_are_taken_separately(order):
    events = [event("CLK=0", "rise", 3.0e-10, 5e-11), event("CLK=1", "rise", 2.0e-10, 9e-11)]
    chosen, _ = characterise.worst_event([events[index] for index in order], "rise")
    assert chosen["delay"] == 3.0e-10 and chosen["state"] == "CLK=0"
    assert chosen["transition"] == 9e-11 and chosen["transition_state"] == "CLK=1"


def test_worst_event_ignores_other_direction():
    events = [event("D=1", "rise", 9e-10), event("D=0", "fall", 1e-10)]
    chosen, _ = characterise.worst_event(events, "fall")
    assert chosen["delay"] == 1e-10


@pytest.mark.parametrize("outcome", [waveform.LATE, waveform.WRONG, waveform.NO_EDGE])
def test_worst_event_refuses_a_failed_edge(outcome):
    events = [event("CLK=0", "fall", 2e-10), event("CLK=1", "fall", 1e-10, outcome=outcome)]
    chosen, reason = characterise.worst_event(events, "fall")
    assert chosen is None and outcome in reason


def test_worst_event_refuses_a_missing_figure():
    chosen, reason = characterise.worst_event([event("CLK=0", "rise", None)], "rise")
    assert chosen is None and reason
    chosen, reason = characterise.worst_event([], "rise")
    assert chosen is None and "no rise edge" in reason


def charge(rise, fall, sign_rise=1.0, sign_fall=-1.0):
    return {"charge_rise": rise, "charge_fall": fall, "sign_rise": sign_rise, "sign_fall": sign_fall}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_capacitance_in_either_order(order):
    per_state = [({"CLK": 0, "D": 0}, charge(3.0e-15, 4.0e-15)), ({"CLK": 1, "D": 0}, charge(3.5e-15, 2.0e-15))]
    chosen, reason = characterise.largest_capacitance([per_state[index] for index in order], 0.5)
    assert reason == ""
    assert chosen["rise"] == pytest.approx(7.0e-15) and chosen["rise_state"] == "CLK=1 D=0"
    assert chosen["fall"] == pytest.approx(8.0e-15) and chosen["fall_state"] == "CLK=0 D=0"
    assert len(chosen["states"]) == 2


@pytest.mark.parametrize("signs", [(-1.0, -1.0), (1.0, 1.0), (0.0, -1.0)])
def test_largest_capacitance_refuses_charge_the_wrong_way(signs):
    per_state = [({"D": 0}, charge(1e-15, 1e-15)), ({"D": 1}, charge(2e-15, 2e-15, *signs))]
    chosen, reason = characterise.largest_capacitance(per_state, 1.2)
    assert chosen is None and "D=1" in reason and "wrong way" in reason


def test_largest_capacitance_refuses_missing_input():
    chosen, reason = characterise.largest_capacitance([], 1.2)
    assert chosen is None and "no side state" in reason
    garbled = charge(1e-15, 1e-15)
    del garbled["sign_fall"]
    with pytest.raises(characterise.CharacterisationError, match="sign_fall"):
        characterise.largest_capacitance([({"D": 0}, garbled)], 1.2)
    with pytest.raises(characterise.CharacterisationError):
        characterise.largest_capacitance([({"D": 0}, None)], 1.2)


class RecordingPool:
    """Keeps the jobs it is given and answers each with an ngspice error, so nothing runs."""

    def __init__(self):
        self.jobs = []

    def run(self, jobs, title):
        self.jobs += jobs
        return [{"status": "error", "message": "not run"} for _ in jobs]


def pwl_ramps(text):
    """(duration, direction) of each change of every piecewise-linear source in a deck, by node."""
    ramps = {}
    for match in re.finditer(r"^v(\S+) \1 0 pwl\((.*)\)$", text, re.MULTILINE):
        values = [float(x) for x in match.group(2).split()]
        points = list(zip(values[0::2], values[1::2]))
        ramps[match.group(1)] = [(t1 - t0, RISE if v1 > v0 else FALL)
                                 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]
    return ramps


def input_edges(arc):
    """(direction, measured) of each input change of an arc's sequence, by node; events that change nothing are skipped."""
    levels = dict(arc.initial)
    edges = {deck.node(pin): [] for pin in levels}
    for event in arc.sequence:
        if levels[event.pin] != event.level:
            edges[deck.node(event.pin)].append((RISE if event.level else FALL, event.measured is not None))
            levels[event.pin] = event.level
    return edges


def test_unmeasured_edges_ramp_in_the_smallest_slew(kit):
    # All slews differ, so the slew of the edges that are not measured tells slews[0] from the others
    grid = characterise.Grid(slews=(20e-12, 80e-12, 300e-12), loads=(5e-15, 40e-15))
    corner = deck.Corner(1.2)
    base = deck.Timebase(delay=50e-12, transition=40e-12, nominal_transition=40e-12)
    pool = RecordingPool()
    models = characterise.delay_tables(pool, kit, DFRBP_1, corner, base, grid)

    places = [(group, slew) for group in characterise.arc_groups(DFRBP_1) for slew in grid.slews for _ in grid.loads]
    assert len(pool.jobs) == len(places)
    for job, (group, slew) in zip(pool.jobs, places):
        arc = group[0]
        title = job.deck.splitlines()[0]
        assert f" {arc.name} " in title and f"slew {slew:.6g} s" in title, title
        ramps, edges = pwl_ramps(job.deck), input_edges(arc)
        assert set(ramps) == set(edges), job.name
        measured_edges = sum(measured for pin_edges in edges.values() for _, measured in pin_edges)
        assert all(len(job.args["arcs"][member.name]["windows"]) == measured_edges for member in group)
        for node, pin_edges in edges.items():
            assert [direction for _, direction in ramps[node]] == [direction for direction, _ in pin_edges], job.name
            for (duration, direction), (_, measured) in zip(ramps[node], pin_edges):
                # Deck times carry nine significant digits
                expected = deck.ramp_time(slew if measured else grid.slews[0], kit.header, direction)
                assert duration == pytest.approx(expected, rel=1e-4), (job.name, node, direction, measured)
    # Nothing ran, so every table point is a miss
    assert all(len(model.misses) == len(grid.slews) * len(grid.loads) for model in models.values())


def test_arcs_sharing_a_stimulus_share_a_deck():
    groups = characterise.arc_groups(DFRBP_1)
    assert [[arc.name for arc in group] for group in groups] == [["CLK->Q", "CLK->Q_N"], ["RESET_B->Q", "RESET_B->Q_N"]]


def test_every_output_carries_the_load(kit):
    base = deck.Timebase(delay=50e-12, transition=40e-12, nominal_transition=40e-12)
    group = characterise.arc_groups(DFRBP_1)[0]
    job = characterise.delay_job(kit, DFRBP_1, group, deck.Corner(1.2), base, 20e-12, 7e-15, 20e-12)
    loads = re.findall(r"^c(\S+) \1 0 (\S+)$", job.deck, re.MULTILINE)
    assert sorted(loads) == [("q", "7e-15"), ("q_n", "7e-15")]


class CalibrationPool:
    """Answers calibration decks: an edge is found only in a window of at least `needed` seconds."""

    def __init__(self, needed, status="ok"):
        self.needed, self.status, self.windows = needed, status, []

    def run(self, jobs, title=""):
        stop = float(re.search(r"^tran \S+ (\S+)", jobs[0].deck, re.MULTILINE).group(1))
        self.windows.append(stop)
        if self.status != "ok":
            return [{"status": "error", "message": "ngspice failed"}]
        # A delay of a hundredth of the window it needs, so the refined window holds it too
        value = self.needed / 100 if stop >= self.needed else None
        return [{"status": "ok", "figures": {"delay_rise": value, "transition_rise": value,
                                             "delay_fall": value, "transition_fall": value}}]


@pytest.mark.parametrize("needed, windows", [(2e-6, [2e-6]), (16e-6, [2e-6, 16e-6]), (128e-6, [2e-6, 16e-6, 128e-6])])
def test_calibration_window_grows_while_an_edge_is_missing(kit, needed, windows):
    print(f"an inverter that needs {needed * 1e6:g} us: first windows {windows}", flush=True)
    pool = CalibrationPool(needed)
    characterise.calibrate(pool, kit, deck.Corner(0.2))
    assert pool.windows[:-1] == pytest.approx(windows)


def test_calibration_stops_after_its_tries(kit):
    print("an inverter slower than the third window fails the calibration", flush=True)
    pool = CalibrationPool(1.0)
    with pytest.raises(characterise.CharacterisationError, match="calibration at tt_0p20V_25C failed"):
        characterise.calibrate(pool, kit, deck.Corner(0.2))
    assert len(pool.windows) == characterise.CALIBRATION_TRIES


def test_calibration_never_retries_an_ngspice_failure(kit):
    print("an ngspice failure is not retried with a wider window", flush=True)
    pool = CalibrationPool(2e-6, status="error")
    with pytest.raises(characterise.CharacterisationError):
        characterise.calibrate(pool, kit, deck.Corner(0.2))
    assert len(pool.windows) == 1


@pytest.mark.parametrize("load, factor", [(1e-15, 1.0), (23.4e-15, 2.34), (300e-15, 3.0)])
def test_delay_deck_steps_with_its_load(kit, load, factor):
    print(f"a delay deck at {load * 1e15:g} fF steps at most {factor:g} times the corner's step", flush=True)
    from fivmin.cells import DFRBP_1
    base = deck.Timebase(delay=45e-12, transition=43e-12, nominal_transition=43e-12)
    group = characterise.arc_groups(DFRBP_1)[0]
    job = characterise.delay_job(kit, DFRBP_1, group, deck.Corner(1.2), base, 0.1e-9, load, 0.1e-9)
    line = next(line for line in job.deck.splitlines() if line.startswith("tran "))
    step, _, _, max_step = (float(value) for value in line.split()[1:])
    assert max_step == pytest.approx(factor * base.max_step, rel=1e-5)
    assert step == pytest.approx(max_step / 10, rel=1e-5)
