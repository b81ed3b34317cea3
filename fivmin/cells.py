# Cell table
import re
from dataclasses import dataclass, field, replace
from itertools import product

RISE, FALL = "rise", "fall"
CAPTURE, NO_CHANGE, PULSE = "capture", "no change", "pulse"
BEFORE, AFTER, WIDTH = "before", "after", "width"


class CellError(ValueError):
    """A cell definition whose ports, functions, arcs or sequences do not fit together."""


@dataclass(frozen=True)
class Event:
    """One input change of a delay sequence; a measured one names its output edge."""
    pin: str
    level: int
    measured: str | None = None
    state: str = ""
    moves: bool = False


@dataclass(frozen=True)
class Arc:
    """A delay arc: the related pin's edge moves one output, over every side state."""
    related: str
    output: str
    timing_type: str
    timing_sense: str
    sequence: tuple
    initial: dict
    when: str = ""

    @property
    def name(self):
        """related->output, with the arc's condition in brackets where it has one."""
        base = f"{self.related}->{self.output}"
        return f"{base}[{self.when}]" if self.when else base

    def edges(self):
        return sorted({event.measured for event in self.sequence if event.measured})


@dataclass(frozen=True)
class Constraint:
    """A constraint table: the constrained pin's edge placed at a skew from the related pin's edge.

    placement is BEFORE (setup, recovery), AFTER (hold, removal) or WIDTH (a
    pulse of the constrained pin).  A capture or pulse is timed from the edge
    `timed` (pin, direction); no change holds the output at `rail`.  The
    related pin moves in the direction of `timed` unless related_edge names
    another, as where a latch's capture is timed from its data edge.  lead
    names the setup table whose entry at the same point places the pin's
    move to the held level, for a hold searched after a late move; such a
    trial watches its output for the tail of tail_rule.
    """
    pin: str
    related: str
    timing_type: str
    table: str
    rule: str
    placement: str
    level: int
    output: str
    out_dir: str | None
    rail: int | None
    timed: tuple
    initial: dict
    prelude: tuple = ()
    related_edge: str = ""
    state: str = ""
    returns: bool = False
    lead: str = ""
    tail_rule: str = ""

    @property
    def name(self):
        """The table's name, with the side state where a table is searched in more than one."""
        return f"{self.table_name}/{self.state}" if self.state else self.table_name

    @property
    def table_name(self):
        return f"{self.pin}/{self.timing_type}/{self.table}"

    @property
    def related_dir(self):
        """Direction of the related pin's test edge: its own field, else the timed edge's."""
        return self.related_edge or self.timed[1]

    @property
    def kind(self):
        return self.timing_type.removesuffix("_rising").removesuffix("_falling")


@dataclass(frozen=True)
class Cell:
    """A cell of the table.  held gives the level of each input that use cases 1 and 2 hold still (a scan
    flop's SCE, SCD and SET_B); attributes and pin_attributes are extra Liberty attributes as (name, value).
    test_cell gives a scan cell's function without its scan mux: next_state, and signal_type by pin."""
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    clock: str
    functions: dict
    state_group: dict
    capacitance_states: dict
    arcs: tuple = field(default=())
    constraints: tuple = field(default=())
    held: dict = field(default_factory=dict)
    attributes: tuple = field(default=())
    pin_attributes: dict = field(default_factory=dict)
    test_cell: dict = field(default_factory=dict)


def _clock_sequence(first_edge, second_edge):
    """Release reset, then store 1 and 0, each on a rising clock edge."""
    return (
        Event("RESET_B", 1),
        Event("D", 1),
        Event("CLK", 1, measured=first_edge, state="D=1", moves=True),
        Event("CLK", 0),
        Event("D", 0),
        Event("CLK", 1, measured=second_edge, state="D=0", moves=True),
    )


def _reset_sequence(output_edge):
    """RESET_B falling from a stored 1, once for each CLK and D side state."""
    sequence = [Event("RESET_B", 1)]
    clock = 0
    for clock_state, data_state in product((0, 1), (0, 1)):
        if clock:
            sequence.append(Event("CLK", 0))
        sequence += [Event("D", 1), Event("CLK", 1, moves=True)]
        clock = 1
        if clock_state == 0:
            sequence.append(Event("CLK", 0))
            clock = 0
        sequence += [
            Event("D", data_state),
            Event("RESET_B", 0, measured=output_edge, state=f"CLK={clock_state} D={data_state}", moves=True),
            Event("RESET_B", 1),
        ]
    return tuple(sequence)


def _moved(constraints):
    """Each hold table again with its pin moving to the held level as the last prelude event.

    A hold depends on the pin's history: a pin that reached its level just
    before the edge needs more hold than one at rest since the operating
    point.  The side state starts the pin at the other level, so that
    merge_states takes the greater entry of the two.
    """
    added = []
    for item in constraints:
        if not item.timing_type.startswith("hold") or item.state:
            continue
        held = 1 - item.level
        prelude = tuple(event for event in item.prelude if event.pin != item.pin)
        if item.prelude and item.prelude[-1] == Event(item.pin, held) and prelude == item.prelude[:-1]:
            continue
        initial = {**item.initial, item.pin: item.level}
        added.append(replace(item, initial=initial, prelude=prelude + (Event(item.pin, held),),
                             state=f"{item.pin}-moved"))
    return tuple(constraints) + tuple(added)


def _late(constraints):
    """Each hold table again with its pin moving to the held level at the setup entry of the same point.

    The side state is the setup table's trial of that move, with the hold
    edge added after the related edge: it is judged by the setup table's
    rule against that setup trial at its entry, and watched for the hold
    table's tail.
    """
    setups = {(item.pin, item.related, item.level): item for item in constraints
              if item.timing_type.startswith("setup") and not item.state}
    added = []
    for item in constraints:
        if not item.timing_type.startswith("hold") or item.state:
            continue
        setup = setups.get((item.pin, item.related, 1 - item.level))
        if setup is None or setup.related_dir != item.related_dir:
            raise CellError(f"{item.name}: no setup table moves {item.pin} to {1 - item.level} against the same "
                            f"{item.related} edge")
        added.append(replace(setup, timing_type=item.timing_type, table=item.table, placement=AFTER, level=item.level,
                             state=f"{item.pin}-late", lead=setup.table_name, tail_rule=item.rule))
    return tuple(constraints) + tuple(added)


_RESET = {"CLK": 0, "D": 0, "RESET_B": 0}
# D is high from the start wherever the prelude needs it, which saves an event in every trial
_RESET_D = {"CLK": 0, "D": 1, "RESET_B": 0}
_STORE_ONE = (Event("RESET_B", 1), Event("CLK", 1), Event("CLK", 0))
_CLOCK_RISE = ("CLK", RISE)

DFRBP_1_CONSTRAINTS = _late(_moved((
    Constraint("D", "CLK", "setup_rising", "rise_constraint", CAPTURE, BEFORE, 1, "Q", RISE, None,
               _CLOCK_RISE, _RESET, (Event("RESET_B", 1),)),
    Constraint("D", "CLK", "setup_rising", "fall_constraint", CAPTURE, BEFORE, 0, "Q", FALL, None,
               _CLOCK_RISE, _RESET_D, _STORE_ONE),
    Constraint("D", "CLK", "hold_rising", "rise_constraint", CAPTURE, AFTER, 1, "Q", FALL, None,
               _CLOCK_RISE, _RESET_D, _STORE_ONE + (Event("D", 0),)),
    Constraint("D", "CLK", "hold_rising", "fall_constraint", CAPTURE, AFTER, 0, "Q", RISE, None,
               _CLOCK_RISE, _RESET_D, (Event("RESET_B", 1),)),
    Constraint("RESET_B", "CLK", "recovery_rising", "rise_constraint", CAPTURE, BEFORE, 1, "Q", RISE, None,
               _CLOCK_RISE, _RESET_D),
    Constraint("RESET_B", "CLK", "removal_rising", "rise_constraint", NO_CHANGE, AFTER, 1, "Q", None, 0,
               _CLOCK_RISE, _RESET_D),
    Constraint("CLK", "CLK", "min_pulse_width", "rise_constraint", CAPTURE, WIDTH, 1, "Q", RISE, None,
               _CLOCK_RISE, _RESET_D, (Event("RESET_B", 1),)),
    Constraint("CLK", "CLK", "min_pulse_width", "fall_constraint", CAPTURE, WIDTH, 0, "Q", RISE, None,
               _CLOCK_RISE, _RESET, (Event("RESET_B", 1), Event("CLK", 1), Event("D", 1))),
    Constraint("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", CAPTURE, WIDTH, 0, "Q", FALL, None,
               ("RESET_B", FALL), _RESET_D, _STORE_ONE),
    # With CLK high the slave latch is open, and the reset pulse must be longer there at 1.20 V
    Constraint("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", CAPTURE, WIDTH, 0, "Q", FALL, None,
               ("RESET_B", FALL), _RESET_D, _STORE_ONE[:2], state="CLK=1"),
)))


def _flop(name, ports, outputs, functions):
    """A rising-edge flop with an active-low reset, and the arcs of each of its outputs."""
    arcs = []
    for output in outputs:
        rises = functions[output] == "IQ"
        arcs.append(Arc("CLK", output, "rising_edge", "non_unate",
                        _clock_sequence(RISE, FALL) if rises else _clock_sequence(FALL, RISE), dict(_RESET)))
        arcs.append(Arc("RESET_B", output, "clear" if rises else "preset",
                        "positive_unate" if rises else "negative_unate",
                        _reset_sequence(FALL if rises else RISE), dict(_RESET)))
    return Cell(
        name=name,
        ports=ports,
        inputs=("CLK", "D", "RESET_B"),
        outputs=outputs,
        clock="CLK",
        functions=functions,
        state_group={"kind": "ff", "variables": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D",
                     "clear": "!RESET_B"},
        capacitance_states={
            "CLK": ({"D": 0, "RESET_B": 1}, {"D": 1, "RESET_B": 1}),
            "D": ({"CLK": 0, "RESET_B": 1}, {"CLK": 1, "RESET_B": 1}),
            "RESET_B": tuple({"CLK": clock, "D": data} for clock, data in product((0, 1), (0, 1))),
        },
        arcs=tuple(sorted(arcs, key=lambda arc: (arc.related != "CLK", outputs.index(arc.output)))),
        constraints=DFRBP_1_CONSTRAINTS,
    )


DFRBP_1 = _flop("sg13g2_dfrbp_1", ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"), ("Q", "Q_N"),
                {"Q": "IQ", "Q_N": "IQN"})
DFRBPQ_2 = _flop("sg13g2_dfrbpq_2", ("Q", "CLK", "D", "RESET_B", "VDD", "VSS"), ("Q",), {"Q": "IQ"})


# Latches


def _latch_sequences(enable, on):
    """Enable, data and reset sequences of a latch whose enable is transparent at level on."""
    off = 1 - on
    state = f"{enable}={on}"
    open_edge = RISE if on else FALL
    store_one = (Event("D", 1), Event(enable, on, moves=True), Event(enable, off))
    enabling = (
        Event("RESET_B", 1),
        Event("D", 1),
        Event(enable, on, measured=RISE, state="D=1", moves=True),
        Event(enable, off),
        Event("D", 0),
        Event(enable, on, measured=FALL, state="D=0", moves=True),
    )
    data = (
        Event("RESET_B", 1),
        Event(enable, on),
        Event("D", 1, measured=RISE, state=state, moves=True),
        Event("D", 0, measured=FALL, state=state, moves=True),
    )
    # Q is high before each reset: stored with the latch opaque and D either way, or passed with it transparent,
    # where the release lets D through again
    reset = [Event("RESET_B", 1)]
    for data_state in (0, 1):
        reset += list(store_one) + [
            Event("D", data_state),
            Event("RESET_B", 0, measured=FALL, state=f"{enable}={off} D={data_state}", moves=True),
            Event("RESET_B", 1),
        ]
    reset += [
        Event(enable, on, moves=True),
        Event("RESET_B", 0, measured=FALL, state=f"{enable}={on} D=1", moves=True),
        Event("RESET_B", 1, measured=RISE, state=f"{enable}={on} D=1", moves=True),
    ]
    return open_edge, enabling, data, tuple(reset)


def _latch_constraints(enable, on):
    """Setup, hold, recovery and removal against the closing enable edge, and both pulse widths."""
    off = 1 - on
    close = (enable, FALL if on else RISE)
    suffix = "_falling" if on else "_rising"
    opened = {enable: off, "D": 0, "RESET_B": 0}
    opened_d = {enable: off, "D": 1, "RESET_B": 0}
    transparent = (Event("RESET_B", 1), Event(enable, on))
    stored_one = (Event("RESET_B", 1), Event(enable, on), Event(enable, off))
    return _late(_moved((
        Constraint("D", enable, "setup" + suffix, "rise_constraint", CAPTURE, BEFORE, 1, "Q", RISE, None,
                   ("D", RISE), opened, transparent, close[1]),
        Constraint("D", enable, "setup" + suffix, "fall_constraint", CAPTURE, BEFORE, 0, "Q", FALL, None,
                   ("D", FALL), opened_d, transparent, close[1]),
        Constraint("D", enable, "hold" + suffix, "rise_constraint", NO_CHANGE, AFTER, 1, "Q", None, 0,
                   close, opened, transparent),
        Constraint("D", enable, "hold" + suffix, "fall_constraint", NO_CHANGE, AFTER, 0, "Q", None, 1,
                   close, opened_d, transparent),
        Constraint("RESET_B", enable, "recovery" + suffix, "rise_constraint", CAPTURE, BEFORE, 1, "Q", RISE, None,
                   ("RESET_B", RISE), opened_d, (Event(enable, on),), close[1]),
        Constraint("RESET_B", enable, "removal" + suffix, "rise_constraint", NO_CHANGE, AFTER, 1, "Q", None, 0,
                   close, opened_d, (Event(enable, on),)),
        Constraint(enable, enable, "min_pulse_width", "rise_constraint" if on else "fall_constraint", CAPTURE,
                   WIDTH, on, "Q", RISE, None, (enable, RISE if on else FALL), opened_d, (Event("RESET_B", 1),)),
        Constraint("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", CAPTURE, WIDTH, 0, "Q", FALL, None,
                   ("RESET_B", FALL), opened_d, stored_one),
    )))


def _latch(name, enable, on):
    """A latch with an active-low reset, transparent while enable is at level on."""
    open_edge, enabling, data, reset = _latch_sequences(enable, on)
    initial = {enable: 1 - on, "D": 0, "RESET_B": 0}
    return Cell(
        name=name,
        ports=("Q", "D", enable, "RESET_B", "VDD", "VSS"),
        inputs=(enable, "D", "RESET_B"),
        outputs=("Q",),
        clock=enable,
        functions={"Q": "IQ"},
        state_group={"kind": "latch", "variables": ("IQ", "IQN"), "enable": enable if on else f"!{enable}",
                     "data_in": "D", "clear": "!RESET_B"},
        capacitance_states={
            enable: ({"D": 0, "RESET_B": 1}, {"D": 1, "RESET_B": 1}),
            "D": ({enable: 0, "RESET_B": 1}, {enable: 1, "RESET_B": 1}),
            "RESET_B": tuple({enable: level, "D": data_state} for level, data_state in product((0, 1), (0, 1))),
        },
        arcs=(
            Arc(enable, "Q", "rising_edge" if open_edge == RISE else "falling_edge", "non_unate", enabling,
                dict(initial)),
            Arc("D", "Q", "combinational", "positive_unate", data, dict(initial)),
            Arc("RESET_B", "Q", "clear", "positive_unate", reset, dict(initial)),
        ),
        constraints=_latch_constraints(enable, on),
    )


DLHRQ_1 = _latch("sg13g2_dlhrq_1", "GATE", 1)
DLLRQ_1 = _latch("sg13g2_dllrq_1", "GATE_N", 0)


# Scan flop with set and reset

_SCAN_INPUTS = ("CLK", "D", "RESET_B", "SCD", "SCE", "SET_B")
# Reset asserted and set released, the scan mux on D
_SCAN_RESET = {"CLK": 0, "D": 0, "RESET_B": 0, "SCD": 0, "SCE": 0, "SET_B": 1}


def _scan_state(**levels):
    return {**_SCAN_RESET, **levels}


def _scan_clock_sequence(data, other, first_edge, second_edge):
    """Release reset, then store 1 and 0 through the data pin that SCE selects, with the other data pin at
    either level."""
    sequence = [Event("RESET_B", 1)]
    for level in (0, 1):
        sequence += [
            Event(other, level),
            Event(data, 1),
            Event("CLK", 1, measured=first_edge, state=f"{data}=1 {other}={level}", moves=True),
            Event("CLK", 0),
            Event(data, 0),
            Event("CLK", 1, measured=second_edge, state=f"{data}=0 {other}={level}", moves=True),
            Event("CLK", 0),
        ]
    return tuple(sequence)


def _scan_async_sequence(pin, output_edge):
    """pin (RESET_B or SET_B) falling from the opposite stored value, for each CLK, SCE and data level.

    The stored value is made by the other asynchronous pin, so that no clock edge is needed; D and SCD
    carry the same level, so the mux passes it whichever way SCE points.
    """
    other = "SET_B" if pin == "RESET_B" else "RESET_B"
    sequence = [Event("RESET_B", 1)]
    clock = 0
    for clock_state, scan, data in product((0, 1), (0, 1), (0, 1)):
        sequence += [Event("SCE", scan), Event("D", data), Event("SCD", data)]
        if clock_state != clock:
            sequence.append(Event("CLK", clock_state, moves=True))
            clock = clock_state
        # Store the opposite value after the clock moved, which could capture the data
        sequence += [
            Event(other, 0, moves=True),
            Event(other, 1, moves=True),
            Event(pin, 0, measured=output_edge, state=f"CLK={clock_state} SCE={scan} D=SCD={data}", moves=True),
            Event(pin, 1, moves=True),
        ]
    return tuple(sequence)


def _scan_captures(data, scan):
    """Setup and hold of one data pin of the scan mux, with SCE at scan and the other data pin at the level
    that Q must not capture."""
    other = "SCD" if data == "D" else "D"
    low = _scan_state(SCE=scan)
    high = _scan_state(SCE=scan, **{data: 1})
    release = (Event("RESET_B", 1),)
    store_one = (Event("RESET_B", 1), Event("CLK", 1), Event("CLK", 0))
    return (
        Constraint(data, "CLK", "setup_rising", "rise_constraint", CAPTURE, BEFORE, 1, "Q", RISE, None,
                   _CLOCK_RISE, low, release),
        Constraint(data, "CLK", "setup_rising", "fall_constraint", CAPTURE, BEFORE, 0, "Q", FALL, None,
                   _CLOCK_RISE, _scan_state(SCE=scan, **{data: 1, other: 1}), store_one),
        Constraint(data, "CLK", "hold_rising", "rise_constraint", CAPTURE, AFTER, 1, "Q", FALL, None,
                   _CLOCK_RISE, high, store_one + (Event(data, 0), Event(other, 1))),
        Constraint(data, "CLK", "hold_rising", "fall_constraint", CAPTURE, AFTER, 0, "Q", RISE, None,
                   _CLOCK_RISE, high, release),
    )


def _select_captures():
    """Setup and hold of SCE: D and SCD differ, so the edge of SCE decides what Q captures."""
    d_high = _scan_state(D=1)
    scd_high = _scan_state(SCD=1)
    release = (Event("RESET_B", 1),)
    return (
        # SCE rising selects SCD, high
        Constraint("SCE", "CLK", "setup_rising", "rise_constraint", CAPTURE, BEFORE, 1, "Q", RISE, None,
                   _CLOCK_RISE, scd_high, release),
        # SCE falling selects D, high
        Constraint("SCE", "CLK", "setup_rising", "fall_constraint", CAPTURE, BEFORE, 0, "Q", RISE, None,
                   _CLOCK_RISE, _scan_state(D=1, SCE=1), release),
        # D, high, is captured and SCE then rises toward SCD, low
        Constraint("SCE", "CLK", "hold_rising", "rise_constraint", CAPTURE, AFTER, 1, "Q", RISE, None,
                   _CLOCK_RISE, d_high, release),
        # SCD, high, is captured and SCE then falls toward D, low
        Constraint("SCE", "CLK", "hold_rising", "fall_constraint", CAPTURE, AFTER, 0, "Q", RISE, None,
                   _CLOCK_RISE, _scan_state(SCD=1, SCE=1), release),
    )


_SET = _scan_state(RESET_B=1, SET_B=0)
_STORE_ONE_SCAN = (Event("RESET_B", 1), Event("CLK", 1), Event("CLK", 0))

SDFBBP_1_CONSTRAINTS = _late(_moved(_scan_captures("D", 0) + _scan_captures("SCD", 1) + _select_captures() + (
    Constraint("RESET_B", "CLK", "recovery_rising", "rise_constraint", CAPTURE, BEFORE, 1, "Q", RISE, None,
               _CLOCK_RISE, _scan_state(D=1)),
    Constraint("RESET_B", "CLK", "removal_rising", "rise_constraint", NO_CHANGE, AFTER, 1, "Q", None, 0,
               _CLOCK_RISE, _scan_state(D=1)),
    Constraint("SET_B", "CLK", "recovery_rising", "rise_constraint", CAPTURE, BEFORE, 1, "Q", FALL, None,
               _CLOCK_RISE, _SET),
    Constraint("SET_B", "CLK", "removal_rising", "rise_constraint", NO_CHANGE, AFTER, 1, "Q", None, 1,
               _CLOCK_RISE, _SET),
    Constraint("CLK", "CLK", "min_pulse_width", "rise_constraint", CAPTURE, WIDTH, 1, "Q", RISE, None,
               _CLOCK_RISE, _scan_state(D=1), (Event("RESET_B", 1),)),
    Constraint("CLK", "CLK", "min_pulse_width", "fall_constraint", CAPTURE, WIDTH, 0, "Q", RISE, None,
               _CLOCK_RISE, _SCAN_RESET, (Event("RESET_B", 1), Event("CLK", 1), Event("D", 1))),
    Constraint("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", CAPTURE, WIDTH, 0, "Q", FALL, None,
               ("RESET_B", FALL), _scan_state(D=1), _STORE_ONE_SCAN),
    Constraint("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", CAPTURE, WIDTH, 0, "Q", FALL, None,
               ("RESET_B", FALL), _scan_state(D=1), _STORE_ONE_SCAN[:2], state="CLK=1"),
    Constraint("SET_B", "SET_B", "min_pulse_width", "fall_constraint", CAPTURE, WIDTH, 0, "Q", RISE, None,
               ("SET_B", FALL), _SCAN_RESET, (Event("RESET_B", 1),)),
    Constraint("SET_B", "SET_B", "min_pulse_width", "fall_constraint", CAPTURE, WIDTH, 0, "Q", RISE, None,
               ("SET_B", FALL), _SCAN_RESET, (Event("RESET_B", 1), Event("CLK", 1)), state="CLK=1"),
)))


def _scan_arcs():
    arcs = []
    for output, rises in (("Q", True), ("Q_N", False)):
        edges = (RISE, FALL) if rises else (FALL, RISE)
        arcs.append(Arc("CLK", output, "rising_edge", "non_unate", _scan_clock_sequence("D", "SCD", *edges),
                        dict(_SCAN_RESET), when="!SCE"))
        arcs.append(Arc("CLK", output, "rising_edge", "non_unate",
                        (Event("SCE", 1),) + _scan_clock_sequence("SCD", "D", *edges), dict(_SCAN_RESET),
                        when="SCE"))
    for output, rises in (("Q", True), ("Q_N", False)):
        arcs.append(Arc("RESET_B", output, "clear" if rises else "preset",
                        "positive_unate" if rises else "negative_unate",
                        _scan_async_sequence("RESET_B", FALL if rises else RISE), dict(_SCAN_RESET)))
        arcs.append(Arc("SET_B", output, "preset" if rises else "clear",
                        "negative_unate" if rises else "positive_unate",
                        _scan_async_sequence("SET_B", RISE if rises else FALL), dict(_SCAN_RESET)))
    return tuple(arcs)


def _levels(pin, states):
    """Capacitance states of pin: each dict of the others' levels, over the scan flop's inactive defaults."""
    defaults = {"CLK": 0, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 0, "SET_B": 1}
    return tuple({other: state.get(other, level) for other, level in defaults.items() if other != pin}
                 for state in states)


SDFBBP_1 = Cell(
    name="sg13g2_sdfbbp_1",
    ports=("Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"),
    inputs=_SCAN_INPUTS,
    outputs=("Q", "Q_N"),
    clock="CLK",
    functions={"Q": "IQ", "Q_N": "IQN"},
    # With SET_B and RESET_B both low, Q is high and Q_N low (tests/test_scan_flop.py simulates it)
    state_group={"kind": "ff", "variables": ("IQ", "IQN"), "clocked_on": "CLK",
                 "next_state": "(SCE*SCD)+(!SCE*D)", "clear": "!RESET_B", "preset": "!SET_B",
                 "clear_preset_var1": "H", "clear_preset_var2": "L"},
    capacitance_states={
        "CLK": _levels("CLK", ({"D": 0}, {"D": 1}, {"SCE": 1, "SCD": 1})),
        "D": _levels("D", ({"CLK": 0}, {"CLK": 1})),
        "RESET_B": _levels("RESET_B", ({"CLK": 0, "D": 0}, {"CLK": 0, "D": 1}, {"CLK": 1, "D": 0},
                                       {"CLK": 1, "D": 1})),
        "SCD": _levels("SCD", ({"CLK": 0, "SCE": 1}, {"CLK": 1, "SCE": 1})),
        "SCE": _levels("SCE", ({"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}, {"CLK": 1, "D": 0, "SCD": 1})),
        "SET_B": _levels("SET_B", ({"CLK": 0, "D": 0}, {"CLK": 0, "D": 1}, {"CLK": 1, "D": 0},
                                   {"CLK": 1, "D": 1})),
    },
    arcs=_scan_arcs(),
    constraints=SDFBBP_1_CONSTRAINTS,
    held={"SCD": 0, "SCE": 0, "SET_B": 1},
    test_cell={"next_state": "D", "signal_type": {"SCD": "test_scan_in", "SCE": "test_scan_enable",
                                                  "Q": "test_scan_out", "Q_N": "test_scan_out_inverted"}},
)


# Integrated clock gate

_GATE_IDLE = {"CLK": 0, "GATE": 0, "SCE": 0}
_GATE_CLOCK = ("CLK", RISE)


def _gate_enables(pin):
    """Setup and hold of one enable against CLK rising: a pulse where GCLK must pulse, else no change."""
    low, high = dict(_GATE_IDLE), {**_GATE_IDLE, pin: 1}
    return (
        Constraint(pin, "CLK", "setup_rising", "rise_constraint", PULSE, BEFORE, 1, "GCLK", RISE, None,
                   _GATE_CLOCK, low, returns=True),
        Constraint(pin, "CLK", "setup_rising", "fall_constraint", NO_CHANGE, BEFORE, 0, "GCLK", None, 0,
                   _GATE_CLOCK, high, returns=True),
        Constraint(pin, "CLK", "hold_rising", "rise_constraint", NO_CHANGE, AFTER, 1, "GCLK", None, 0,
                   _GATE_CLOCK, low, returns=True),
        Constraint(pin, "CLK", "hold_rising", "fall_constraint", PULSE, AFTER, 0, "GCLK", RISE, None,
                   _GATE_CLOCK, high, returns=True),
    )


def _gate_sequence():
    """CLK rising and falling with the gate enabled by GATE, by SCE and by both."""
    sequence = []
    for gate, scan in ((1, 0), (0, 1), (1, 1)):
        state = f"GATE={gate} SCE={scan}"
        sequence += [
            Event("GATE", gate),
            Event("SCE", scan),
            Event("CLK", 1, measured=RISE, state=state, moves=True),
            Event("CLK", 0, measured=FALL, state=state, moves=True),
        ]
    return tuple(sequence)


SLGCP_1 = Cell(
    name="sg13g2_slgcp_1",
    ports=("GCLK", "CLK", "GATE", "SCE", "VDD", "VSS"),
    inputs=("CLK", "GATE", "SCE"),
    outputs=("GCLK",),
    clock="CLK",
    functions={"GCLK": "CLK*IQ"},
    state_group={"kind": "latch", "variables": ("IQ", "IQN"), "enable": "!CLK", "data_in": "GATE+SCE"},
    capacitance_states={
        "CLK": ({"GATE": 0, "SCE": 0}, {"GATE": 1, "SCE": 0}),
        "GATE": ({"CLK": 0, "SCE": 0}, {"CLK": 1, "SCE": 0}),
        "SCE": ({"CLK": 0, "GATE": 0}, {"CLK": 1, "GATE": 0}),
    },
    arcs=(Arc("CLK", "GCLK", "combinational", "positive_unate", _gate_sequence(), dict(_GATE_IDLE)),),
    constraints=_late(_moved(_gate_enables("GATE") + _gate_enables("SCE"))),
    held={"SCE": 0},
    attributes=(("clock_gating_integrated_cell", "latch_posedge_precontrol"),),
    pin_attributes={"CLK": (("clock_gate_clock_pin", "true"),), "GATE": (("clock_gate_enable_pin", "true"),),
                    "SCE": (("clock_gate_test_pin", "true"),), "GCLK": (("clock_gate_out_pin", "true"),)},
)

INV_1 = Cell(
    name="sg13g2_inv_1",
    ports=("Y", "A", "VDD", "VSS"),
    inputs=("A",),
    outputs=("Y",),
    clock="",
    functions={"Y": "!A"},
    state_group={},
    capacitance_states={"A": ({},)},
)

CELLS = {cell.name: cell for cell in (DFRBP_1, DFRBPQ_2, SDFBBP_1, DLHRQ_1, DLLRQ_1, SLGCP_1, INV_1)}


def get_cell(name, netlist_ports=None):
    """A cell of the table, checked; netlist_ports, where given, are the kit's subcircuit ports in order."""
    try:
        cell = CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; known: {', '.join(sorted(CELLS))}") from None
    check_cell(cell, netlist_ports)
    return cell


# Definition check


POWER_PORTS = ("VDD", "VSS")
STATE_KEYS = ("clocked_on", "next_state", "clear", "preset", "enable", "data_in")


def names_in(expression):
    """Pin and variable names of a Liberty function such as "!RESET_B" or "IQ"."""
    return re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expression)


def check_cell(cell, netlist_ports=None):
    """Refuse a definition whose pieces name a pin the cell lacks, or whose ports differ from the netlist's."""
    where = cell.name
    signals = set(cell.inputs) | set(cell.outputs)
    if len(set(cell.ports)) != len(cell.ports):
        raise CellError(f"{where}: a port is listed twice in {cell.ports}")
    missing = [pin for pin in (*cell.inputs, *cell.outputs, *POWER_PORTS) if pin not in cell.ports]
    extra = [port for port in cell.ports if port not in signals and port not in POWER_PORTS]
    if missing or extra:
        raise CellError(f"{where}: ports {cell.ports} lack {missing} or hold pins that are neither input nor "
                        f"output {extra}")
    if netlist_ports is not None and tuple(port.upper() for port in netlist_ports) != tuple(cell.ports):
        raise CellError(f"{where}: ports {' '.join(cell.ports)} differ from the kit netlist's "
                        f"{' '.join(netlist_ports)}")

    # Functions and the state group
    variables = set(cell.state_group.get("variables", ()))
    for output in cell.outputs:
        if output not in cell.functions:
            raise CellError(f"{where}: output {output} has no function")
        unknown = [name for name in names_in(cell.functions[output]) if name not in variables | set(cell.inputs)]
        if unknown:
            raise CellError(f"{where}: function of {output} names unknown {', '.join(unknown)}")
    for key in STATE_KEYS:
        unknown = [name for name in names_in(cell.state_group.get(key, "")) if name not in cell.inputs]
        if unknown:
            raise CellError(f"{where}: {key} of the {cell.state_group.get('kind')} group names unknown "
                            f"{', '.join(unknown)}")
    if cell.clock and cell.clock not in cell.inputs:
        raise CellError(f"{where}: clock {cell.clock} is not an input")

    # Arcs, constraints and capacitance states
    def known(pins, what):
        unknown = [pin for pin in pins if pin not in cell.inputs]
        if unknown:
            raise CellError(f"{where}: {what} names unknown input {', '.join(unknown)}")

    for item in cell.arcs + cell.constraints:
        what = item.name
        known([item.related], what)
        if item.output not in cell.outputs:
            raise CellError(f"{where}: {what} measures unknown output {item.output}")
        if set(item.initial) != set(cell.inputs):
            raise CellError(f"{where}: {what} starts from {sorted(item.initial)}, not every input")
        events = item.sequence if isinstance(item, Arc) else item.prelude
        known([event.pin for event in events], what)
        if isinstance(item, Constraint):
            known([item.pin, item.timed[0]], what)
            edge = {"_rising": RISE, "_falling": FALL}.get(item.timing_type[item.timing_type.rfind("_"):])
            if edge is not None and item.related_dir != edge:
                raise CellError(f"{where}: {what} is timed against a {item.related_dir} edge of {item.related}")
            if item.lead and item.lead not in {other.name for other in cell.constraints
                                               if other.timing_type.startswith("setup")}:
                raise CellError(f"{where}: {what} moves its pin at the entry of {item.lead}, which is no setup "
                                f"table of the cell")
    known(list(cell.held), "held")
    if cell.test_cell:
        unknown = [name for name in names_in(cell.test_cell.get("next_state", "")) if name not in cell.inputs]
        unknown += [pin for pin in cell.test_cell.get("signal_type", {}) if pin not in signals]
        if unknown or not cell.test_cell.get("next_state"):
            raise CellError(f"{where}: test_cell names unknown {', '.join(unknown) or 'nothing'}, or has no next_state")
    unknown = [pin for pin in cell.pin_attributes if pin not in signals]
    if unknown:
        raise CellError(f"{where}: pin attributes name unknown pin {', '.join(unknown)}")
    if set(cell.capacitance_states) != set(cell.inputs):
        raise CellError(f"{where}: capacitance states cover {sorted(cell.capacitance_states)}, not every input")
    for pin, states in cell.capacitance_states.items():
        for state in states:
            known(state, f"capacitance state of {pin}")
    return cell
