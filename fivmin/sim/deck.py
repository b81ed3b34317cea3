# Deck building
import string
from dataclasses import dataclass
from importlib import resources

from ..cells import FALL, RISE

SETTLE_DELAYS = 12.0
# Every sequence starts with reset asserted, which the operating point settles, so the first event waits little
START_DELAYS = 2.0
SETTLE_PER_LOAD = 3.0
CALIBRATION_LOAD = 10e-15
STEP_FRACTION = 0.05
# A delay deck's maximum step grows with its load, to three times the calibration one from 30 fF on. The
# worst shift that scripts/step_probe.py found at the first slew: a step three times as long moved the
# transitions of sg13g2_dfrbpq_2 at 23.4 fF and 1.20 V by 0.39 % (2.34 times is used there, 0.15 % at twice),
# its delays at 39 fF and 0.50 V by 0.21 %, against a tenth of the 5 % bound. It moved no entry of the
# sg13g2_dfrbp_1 tables by more than 0.11 % at 1.20 V and 0.18 % at 0.50 V
LOAD_STEP_LIMIT = 3.0


def load_template(name):
    text = resources.files("fivmin.sim").joinpath("decks", f"{name}.sp").read_text()
    return string.Template(text)


def render(name, **fields):
    """Fill a deck template; a field left unset is an error."""
    return load_template(name).substitute(**{key: str(value) for key, value in fields.items()})


def corner_name(vdd, temperature=25.0):
    """Kit-style corner name, with a third digit only where the supply needs it."""
    millivolts = round(vdd * 1000)
    fraction = f"{millivolts % 1000:03d}"
    if fraction.endswith("0"):
        fraction = fraction[:2]
    return f"tt_{millivolts // 1000}p{fraction}V_{temperature:g}C"


@dataclass(frozen=True)
class Corner:
    vdd: float
    temperature: float = 25.0
    section: str = "mos_tt"

    @property
    def name(self):
        return corner_name(self.vdd, self.temperature)


@dataclass(frozen=True)
class Timebase:
    """A corner's calibration figures and the scales drawn from them."""
    delay: float
    transition: float
    nominal_transition: float

    @property
    def slew_scale(self):
        return self.transition / self.nominal_transition

    @property
    def max_step(self):
        return STEP_FRACTION * self.transition

    def load_step(self, load):
        """Maximum step of a delay deck with this load: the corner's, grown with the load up to LOAD_STEP_LIMIT."""
        return self.max_step * min(LOAD_STEP_LIMIT, max(1.0, load / CALIBRATION_LOAD))

    def settle(self, load):
        """Generous wait for an output to reach its rail through a load."""
        return self.delay * (SETTLE_DELAYS + SETTLE_PER_LOAD * load / CALIBRATION_LOAD)


def ramp_time(slew, header, direction):
    """Full 0 to 100 % time of a straight ramp whose threshold time is the slew."""
    span = (header.slew_upper_pct[direction] - header.slew_lower_pct[direction]) / 100.0
    return slew * header.slew_derate / span


def node(pin):
    return pin.lower()


@dataclass
class Schedule:
    """Piecewise-linear sources and the measured windows of a sequence."""
    sources: dict
    windows: list
    stop: float


def place_events(sequence, initial, vdd, header, slew, load, timebase, aux_slew, first=None, gap=None):
    """Place each event of a sequence in turn; return the points of every pin, the measured windows and the end.

    first is the wait before the first event and gap the wait after an event
    that moves no output; both default to the generous settle times.
    """
    levels = dict(initial)
    points = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}
    windows = []
    now = timebase.settle(load) if first is None else first
    quiet = timebase.settle(0.0) if gap is None else gap

    for event in sequence:
        if levels[event.pin] == event.level:
            continue
        direction = RISE if event.level else FALL
        edge_slew = slew if event.measured else aux_slew
        ramp = ramp_time(edge_slew, header, direction)
        points[event.pin].append((now, levels[event.pin] * vdd))
        points[event.pin].append((now + ramp, event.level * vdd))
        levels[event.pin] = event.level

        if event.moves:
            length = ramp + timebase.settle(load)
        else:
            length = ramp + quiet
        if event.measured:
            windows.append({
                "pin": event.pin, "in_dir": direction, "out_dir": event.measured,
                "start": now, "stop": now + length, "state": event.state,
            })
        now += length
    return points, windows, now


def pwl_source(pin, pairs):
    text = " ".join(f"{time:.9g} {value:.6g}" for time, value in pairs)
    return f"v{node(pin)} {node(pin)} 0 pwl({text})"


def schedule(sequence, initial, vdd, header, slew, load, timebase, aux_slew, first=None):
    """Place each event of a sequence and build its sources."""
    points, windows, now = place_events(sequence, initial, vdd, header, slew, load, timebase, aux_slew, first=first)
    sources = {pin: pwl_source(pin, pairs) for pin, pairs in points.items()}
    # End a little after the last window so that rounding never cuts it
    return Schedule(sources=sources, windows=windows, stop=now + 0.1 * timebase.settle(0.0))
