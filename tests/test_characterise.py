# Table selection tests
import pytest

from fivmin import characterise, waveform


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
