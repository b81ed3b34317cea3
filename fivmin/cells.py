# Cell table
from dataclasses import dataclass, field
from itertools import product

RISE, FALL = "rise", "fall"
CAPTURE, NO_CHANGE, PULSE = "capture", "no change", "pulse"
BEFORE, AFTER, WIDTH = "before", "after", "width"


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

    @property
    def name(self):
        return f"{self.related}->{self.output}"

    def edges(self):
        return sorted({event.measured for event in self.sequence if event.measured})


@dataclass(frozen=True)
class Constraint:
    """A constraint table: the constrained pin's edge placed at a skew from the related pin's edge.

    placement is BEFORE (setup, recovery), AFTER (hold, removal) or WIDTH (a
    pulse of the constrained pin).  A capture or pulse is timed from the edge
    `timed` (pin, direction); no change holds the output at `rail`.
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

    @property
    def name(self):
        return f"{self.pin}/{self.timing_type}/{self.table}"

    @property
    def kind(self):
        return self.timing_type.removesuffix("_rising").removesuffix("_falling")


@dataclass(frozen=True)
class Cell:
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


_RESET = {"CLK": 0, "D": 0, "RESET_B": 0}
# D is high from the start wherever the prelude needs it, which saves an event in every trial
_RESET_D = {"CLK": 0, "D": 1, "RESET_B": 0}
_STORE_ONE = (Event("RESET_B", 1), Event("CLK", 1), Event("CLK", 0))
_CLOCK_RISE = ("CLK", RISE)

DFRBP_1_CONSTRAINTS = (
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
)

DFRBP_1 = Cell(
    name="sg13g2_dfrbp_1",
    ports=("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"),
    inputs=("CLK", "D", "RESET_B"),
    outputs=("Q", "Q_N"),
    clock="CLK",
    functions={"Q": "IQ", "Q_N": "IQN"},
    state_group={"kind": "ff", "variables": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
    capacitance_states={
        "CLK": ({"D": 0, "RESET_B": 1}, {"D": 1, "RESET_B": 1}),
        "D": ({"CLK": 0, "RESET_B": 1}, {"CLK": 1, "RESET_B": 1}),
        "RESET_B": tuple({"CLK": clock, "D": data} for clock, data in product((0, 1), (0, 1))),
    },
    arcs=(
        Arc("CLK", "Q", "rising_edge", "non_unate", _clock_sequence(RISE, FALL), {"CLK": 0, "D": 0, "RESET_B": 0}),
        Arc("CLK", "Q_N", "rising_edge", "non_unate", _clock_sequence(FALL, RISE), {"CLK": 0, "D": 0, "RESET_B": 0}),
        Arc("RESET_B", "Q", "clear", "positive_unate", _reset_sequence(FALL), {"CLK": 0, "D": 0, "RESET_B": 0}),
        Arc("RESET_B", "Q_N", "preset", "negative_unate", _reset_sequence(RISE), {"CLK": 0, "D": 0, "RESET_B": 0}),
    ),
    constraints=DFRBP_1_CONSTRAINTS,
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

CELLS = {cell.name: cell for cell in (DFRBP_1, INV_1)}


def get_cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; known: {', '.join(sorted(CELLS))}") from None
