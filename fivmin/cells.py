# Cell table
import re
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
    `timed` (pin, direction); no change holds the output at `rail`.  The
    related pin moves in the direction of `timed` unless related_edge names
    another, as where a latch's capture is timed from its data edge.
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
    # With CLK high the slave latch is open, and the reset pulse must be longer there at 1.20 V
    Constraint("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", CAPTURE, WIDTH, 0, "Q", FALL, None,
               ("RESET_B", FALL), _RESET_D, _STORE_ONE[:2], state="CLK=1"),
)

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
    return (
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
    )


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

CELLS = {cell.name: cell for cell in (DFRBP_1, DFRBPQ_2, DLHRQ_1, DLLRQ_1, INV_1)}


def get_cell(name, netlist_ports=None):
    """A cell of the table, checked; netlist_ports, where given, are the kit's subcircuit ports in order."""
    try:
        cell = CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; known: {', '.join(sorted(CELLS))}") from None
    check_cell(cell, netlist_ports)
    return cell


# Definition check


class CellError(ValueError):
    """A cell definition whose ports, functions, arcs or sequences do not fit together."""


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
    if set(cell.capacitance_states) != set(cell.inputs):
        raise CellError(f"{where}: capacitance states cover {sorted(cell.capacitance_states)}, not every input")
    for pin, states in cell.capacitance_states.items():
        for state in states:
            known(state, f"capacitance state of {pin}")
    return cell
