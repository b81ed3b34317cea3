# Second constraint bisection
import csv
import hashlib
import json
import math
import re
import string
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from ..cells import AFTER, BEFORE, CAPTURE, FALL, NO_CHANGE, RISE, WIDTH
from ..sim import waveform
from ..sim.deck import Corner
from ..sim.jobs import Job
from ..sim.rules import PUSH_OUT
from . import characterise, writer
from .constraint import SearchError, bound, reference_change, reference_converged

TEMPLATE = "second"
LOG_NAME = "deck.log"
STOP_WIDTH = 0.05e-12
# Bracket ends carry rounding, so a width within a part in 10^9 of the stop width counts as at it
ROUNDING = 1e-9
MAX_DOUBLINGS = 12
MAX_ROUNDS = 200
LOAD = 10e-15
STEP_FRACTION = 1 / 20
BAND = 0.10
LEAD_DELAYS = 3.0
GAP_DELAYS = 15.0
CAPTURE_TAIL_DELAYS = 12.0
# An output that must not move is watched longer, because a late move would pass unseen; at 0.50 V a
# removal trial near its entry flips Q long after the test edges
STEADY_TAIL_DELAYS = 160.0
MARGIN_DELAYS = 2.0
REFERENCE_DELAYS = 15.0
REFERENCE_DOUBLINGS = 10
# The deck reports a crossing that its window does not hold at this time, far past any window
NO_CROSSING = 1.0
INDEX_MATCH = 1e-6
# A pulse whose ramps come within a part in 10^6 of a ramp of each other is drawn as a triangle,
# so that no two PWL times of one source print alike
RUNT_SEPARATION = 1e-6
FIGURES = ("input", "output", "entry", "worst", "high", "low", "end")
PRINTED = re.compile(r"^second_(\w+) = (\S+)\s*$")
COLUMNS = ("corner", "table", "class", "row", "column", "constrained_ns", "related_ns", "table_ps", "second_ps",
           "difference_ps", "tenth_ps", "agrees", "reference_ns", "reference_skew_ns", "reference_change", "trials",
           "error")


class SecondError(Exception):
    """A trial, search or comparison of the second method that cannot decide."""


class MeasurementError(waveform.MeasureError):
    """The deck's printed measurements are missing or garbled.

    It derives from MeasureError because the job pool stores that as a failed
    trial instead of stopping the whole run.
    """


def code_digest():
    """Digest of this module and its deck template, so that a change never reuses a stored trial."""
    digest = hashlib.sha256()
    digest.update(Path(__file__).read_bytes())
    digest.update(resources.files("fivmin.sim").joinpath("decks", f"{TEMPLATE}.sp").read_bytes())
    return digest.hexdigest()[:16]


# Stimulus


def ramp_time(slew, header, direction):
    """Rail-to-rail time of a straight edge whose derated slew-threshold time is the slew."""
    span = (header.slew_upper_pct[direction] - header.slew_lower_pct[direction]) / 100.0
    return slew * header.slew_derate / span


def threshold_share(header, direction):
    """Share of a straight edge's ramp that has passed when it crosses the input threshold."""
    share = header.input_pct[direction] / 100.0
    return share if direction == RISE else 1.0 - share


def _direction(level):
    return RISE if level else FALL


@dataclass
class Stimulus:
    """Source points of every pin, the test window and the end of the run."""
    points: dict
    start: float
    stop: float
    end: float


def _pulse(points, first_start, width, ramp_first, ramp_second, level, vdd, header):
    """A pulse whose threshold crossings are `width` apart; a short one is a triangle short of the far rail."""
    home, far = (1 - level) * vdd, level * vdd
    first_cross = first_start + ramp_first * threshold_share(header, _direction(level))
    second_start = first_cross + width - ramp_second * threshold_share(header, _direction(1 - level))
    first_end, second_end = first_start + ramp_first, second_start + ramp_second

    # Keep a flat top where the ramps do not meet
    if second_start > first_end + RUNT_SEPARATION * ramp_first:
        points += [(first_start, home), (first_end, far), (second_start, far), (second_end, home)]
        return second_end

    # Meet the two ramps where their lines cross
    meet = (first_start / ramp_first + second_end / ramp_second) / (1 / ramp_first + 1 / ramp_second)
    share = min(1.0, (meet - first_start) / ramp_first)
    points += [(first_start, home), (meet, home + share * (far - home)), (second_end, home)]
    return second_end


def stimulus(constraint, vdd, header, base, constrained_slew, related_slew, aux_slew, skew):
    """Prelude events from the initial levels, then the test edges at the skew."""
    levels = dict(constraint.initial)
    points = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}
    gap = GAP_DELAYS * base.delay
    now = LEAD_DELAYS * base.delay

    # Play the prelude
    for event in constraint.prelude:
        if levels[event.pin] == event.level:
            continue
        ramp = ramp_time(aux_slew, header, _direction(event.level))
        points[event.pin] += [(now, levels[event.pin] * vdd), (now + ramp, event.level * vdd)]
        levels[event.pin] = event.level
        now += ramp + gap

    # Check both test edges have somewhere to go
    if levels[constraint.pin] == constraint.level:
        raise SecondError(f"{constraint.name}: the prelude leaves {constraint.pin} at its test level")
    pin_dir = _direction(constraint.level)
    pin_ramp = ramp_time(constrained_slew, header, pin_dir)
    start = now

    # Place a pulse for a width table
    if constraint.placement == WIDTH:
        if not skew > 0:
            raise SecondError(f"{constraint.name}: pulse width {skew!r} s is not positive")
        back_ramp = ramp_time(constrained_slew, header, _direction(1 - constraint.level))
        end = _pulse(points[constraint.pin], now, skew, pin_ramp, back_ramp, constraint.level, vdd, header)

    # Place the constrained and related edges around the related threshold crossing
    else:
        related, related_dir = constraint.timed
        if related != constraint.related:
            raise SecondError(f"{constraint.name}: timed pin {related} is not the related pin {constraint.related}")
        related_level = 1 if related_dir == RISE else 0
        if levels[related] == related_level:
            raise SecondError(f"{constraint.name}: the prelude leaves {related} at its test level")
        related_ramp = ramp_time(related_slew, header, related_dir)
        if constraint.placement == BEFORE:
            pin_cross = -skew
        elif constraint.placement == AFTER:
            pin_cross = skew
        else:
            raise SecondError(f"{constraint.name}: unknown placement {constraint.placement!r}")
        pin_start = pin_cross - pin_ramp * threshold_share(header, pin_dir)
        related_start = -related_ramp * threshold_share(header, related_dir)
        shift = now - min(pin_start, related_start)
        pin_start, related_start = pin_start + shift, related_start + shift
        points[constraint.pin] += [(pin_start, (1 - constraint.level) * vdd),
                                   (pin_start + pin_ramp, constraint.level * vdd)]
        points[related] += [(related_start, (1 - related_level) * vdd),
                            (related_start + related_ramp, related_level * vdd)]
        end = max(pin_start + pin_ramp, related_start + related_ramp)

    tail = (CAPTURE_TAIL_DELAYS if constraint.rule == CAPTURE else STEADY_TAIL_DELAYS) * base.delay
    stop = end + tail
    return Stimulus(points, start, stop, stop + MARGIN_DELAYS * base.delay)


def source_line(pin, points):
    pairs = " ".join(f"{time:.15g} {value:.12g}" for time, value in points)
    return f"v{pin.lower()} {pin.lower()} 0 pwl({pairs})"


def long_skew(constraint, header, base, constrained_slew, related_slew):
    """First long-skew trial: every edge and the output settled, with both full ramps added."""
    ramp = ramp_time(constrained_slew, header, _direction(constraint.level))
    if constraint.placement == WIDTH:
        ramp += ramp_time(constrained_slew, header, _direction(1 - constraint.level))
    else:
        ramp += ramp_time(related_slew, header, constraint.timed[1])
    return REFERENCE_DELAYS * base.delay + ramp


# Trial decks


@dataclass(frozen=True)
class Window:
    """What a trial's figures are judged on: the rule, the supply, the expected output and the window."""
    rule: str
    vdd: float
    out_dir: str | None
    rail: int | None
    start: float
    stop: float


def _template():
    text = resources.files("fivmin.sim").joinpath("decks", f"{TEMPLATE}.sp").read_text()
    return string.Template(text)


def trial_job(kit, cell, constraint, corner, base, constrained_slew, related_slew, aux_slew, skew):
    """The job of one trial and the window it is judged on."""
    vdd, header = corner.vdd, kit.header
    plan = stimulus(constraint, vdd, header, base, constrained_slew, related_slew, aux_slew, skew)
    if constraint.rule not in (CAPTURE, NO_CHANGE):
        raise SecondError(f"{constraint.name}: no second rule for {constraint.rule!r}")

    # Take a steady output's crossings away from its rail
    out_dir = constraint.out_dir or (RISE if constraint.rail == 0 else FALL)
    timed_pin, in_dir = constraint.timed
    in_sign = 1 if in_dir == RISE else -1
    out_sign = 1 if out_dir == RISE else -1
    new_rail = vdd if out_dir == RISE else 0.0
    entry = new_rail - BAND * vdd if out_dir == RISE else new_rail + BAND * vdd

    max_step = STEP_FRACTION * base.transition
    ports = " ".join({"VDD": "vdd", "VSS": "vss"}.get(port, port.lower()) for port in cell.ports)
    fields = {
        "cell": cell.name, "constraint": constraint.name, "vdd": f"{vdd:g}", "skew": f"{skew:.12g}",
        "section": corner.section, "temperature": f"{corner.temperature:g}",
        "sources": "\n".join(source_line(pin, plan.points[pin]) for pin in cell.inputs),
        "ports": ports, "loads": "\n".join(f"c{pin.lower()} {pin.lower()} 0 {LOAD:g}" for pin in cell.outputs),
        "step": f"{max_step / 10:.6g}", "stop": f"{plan.end:.15g}", "max_step": f"{max_step:.6g}",
        "timed": timed_pin.lower(), "in_sign": in_sign,
        "in_level": f"{in_sign * header.input_pct[in_dir] / 100.0 * vdd:.12g}",
        "output": constraint.output.lower(), "out_sign": out_sign,
        "out_level": f"{out_sign * header.output_pct[out_dir] / 100.0 * vdd:.12g}",
        "entry_level": f"{out_sign * entry:.12g}", "rail_level": f"{out_sign * new_rail:.12g}",
        "start": f"{plan.start:.15g}", "window_stop": f"{plan.stop:.15g}", "none": f"{NO_CROSSING:g}",
    }
    text = _template().substitute({key: str(value) for key, value in fields.items()})
    name = (f"second {cell.name} {constraint.name} {corner.name} constrained {constrained_slew:.4g} "
            f"related {related_slew:.4g} skew {skew:.12g}")
    window = Window(constraint.rule, vdd, constraint.out_dir, constraint.rail, plan.start, plan.stop)
    return Job(name, text, read_trial, {"code": code_digest()}), window


# Measurements


def parse_measurements(text):
    """The figures that the deck prints, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasurementError(f"measurement second_{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasurementError(f"measurement second_{name} = {value!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise MeasurementError(f"measurement second_{name} = {value!r} is not finite")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasurementError(f"measurement {', '.join(f'second_{name}' for name in missing)} missing")
    return {name: found[name] for name in FIGURES}


def read_trial(raw, code):
    """Figures of one trial from the log beside its raw file; code only keys the stored result."""
    log = Path(raw).with_name(LOG_NAME)
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{log}: {error}") from None
    return parse_measurements(text)


# Rule


@dataclass
class Verdict:
    passed: bool
    delay: float | None
    detail: str


def _figure(figures, name):
    value = figures.get(name) if isinstance(figures, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise SecondError(f"trial figure {name} = {value!r} is not a finite number")
    return float(value)


def judge(figures, window, reference=None, push_out=PUSH_OUT):
    """Pass or fail of one trial; reference is the long-skew delay, None for the long-skew trial itself."""
    band = BAND * window.vdd

    # Hold the rail over the whole window
    if window.rule == NO_CHANGE:
        level = window.rail * window.vdd
        worst = max(_figure(figures, "high") - level, level - _figure(figures, "low"))
        detail = f"output within {worst / window.vdd * 100:.4g} % of the supply of its rail"
        return Verdict(worst <= band, None, detail)
    if window.rule != CAPTURE:
        raise SecondError(f"unknown rule {window.rule!r}")

    # Find the timed edge, the output edge and the entry into the band
    timed = _figure(figures, "input")
    if not window.start <= timed <= window.stop:
        raise SecondError(f"the timed edge does not cross its threshold in the window ({timed!r} s)")
    output = _figure(figures, "output")
    if output > window.stop:
        return Verdict(False, None, f"output never crosses its threshold {window.out_dir}")
    delay = output - timed
    if _figure(figures, "entry") > window.stop:
        return Verdict(False, delay, "output never enters the band of its new rail")
    worst = _figure(figures, "worst")
    if worst > band:
        return Verdict(False, delay, f"output leaves the band of its new rail by {worst / window.vdd * 100:.4g} % "
                                     f"of the supply")
    if reference is None:
        return Verdict(True, delay, f"delay {delay * 1e12:.6g} ps")

    # Bound the push-out
    if not isinstance(push_out, (int, float)) or isinstance(push_out, bool) or not 0 < push_out < 1:
        raise SecondError(f"push-out {push_out!r} is not a share between 0 and 1")
    if not isinstance(reference, (int, float)) or not math.isfinite(reference) or reference <= 0:
        raise SecondError(f"long-skew delay {reference!r} is not a positive number")
    limit = (1 + push_out) * reference
    if delay > limit:
        return Verdict(False, delay, f"delay {delay * 1e12:.6g} ps is over {limit * 1e12:.6g} ps")
    return Verdict(True, delay, f"delay {delay * 1e12:.6g} ps within {limit * 1e12:.6g} ps")


# Bisection


class Bisection:
    """Smallest passing skew, with longer skews passing and shorter ones failing.

    The first bracket is centred on `centre` with half-width `half_width`;
    while both ends agree it doubles outward from the centre.  Then it halves
    until no wider than `stop`.  Call wanted() for the skews to run and give()
    with their verdicts in the same order.
    """

    def __init__(self, centre, half_width, stop=STOP_WIDTH, doublings=MAX_DOUBLINGS, floor=None):
        for name, value in (("centre", centre), ("half-width", half_width), ("stop width", stop)):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SecondError(f"bisection {name} {value!r} is not a finite number")
        if not half_width > 0 or not stop > 0:
            raise SecondError(f"bisection half-width {half_width!r} or stop width {stop!r} is not positive")
        self.centre, self.half, self.stop = centre, half_width, stop
        self.doublings, self.floor = doublings, floor
        self.doubled = self.halved = 0
        self.limit = None
        self.low, self.high = centre - half_width, centre + half_width
        if floor is not None:
            self.low = max(self.low, floor)
            if not self.low < self.high:
                raise SecondError(f"first bracket {self.low:.6g} to {self.high:.6g} s lies below the floor")
        self.low_pass = self.high_pass = None
        self.pending = [self.low, self.high]

    @property
    def done(self):
        return not self.pending

    @property
    def value(self):
        """The passing end of the final bracket."""
        if not self.done:
            raise SecondError("the bisection has not finished")
        return self.high

    def wanted(self):
        return list(self.pending)

    def give(self, verdicts):
        if (not isinstance(verdicts, (list, tuple)) or len(verdicts) != len(self.pending)
                or not all(isinstance(verdict, bool) for verdict in verdicts)):
            raise SecondError(f"expected {len(self.pending)} verdicts, got {verdicts!r}")
        asked, self.pending = self.pending, []

        # Take the middle into the bracket
        if self.limit is not None:
            if verdicts[0]:
                self.high = asked[0]
            else:
                self.low = asked[0]
            self.halved += 1
            self._halve()
            return

        # Take new bracket ends
        for skew, passed in zip(asked, verdicts):
            if skew == self.low:
                self.low_pass = passed
            if skew == self.high:
                self.high_pass = passed
        if self.low_pass and not self.high_pass:
            raise SecondError(f"the short end {self.low:.6g} s passes and the long end {self.high:.6g} s fails")

        # Double outward while both ends agree
        if self.low_pass == self.high_pass:
            if self.doubled == self.doublings:
                side = "passes" if self.low_pass else "fails"
                raise SecondError(f"no bracket after {self.doublings} doublings: every trial from {self.low:.6g} "
                                  f"to {self.high:.6g} s {side}")
            self.doubled += 1
            self.half *= 2
            if self.low_pass:
                if self.floor is not None and self.low <= self.floor:
                    raise SecondError(f"passes at the floor {self.floor:.6g} s")
                self.high, self.high_pass = self.low, True
                self.low = self.centre - self.half if self.floor is None else max(self.centre - self.half, self.floor)
                self.low_pass = None
                self.pending = [self.low]
            else:
                self.low, self.low_pass = self.high, False
                self.high, self.high_pass = self.centre + self.half, None
                self.pending = [self.high]
            return

        # Start halving with one step more than the bracket needs
        self.limit = max(0, math.ceil(math.log2((self.high - self.low) / self.stop) - ROUNDING)) + 1
        self._halve()

    def _halve(self):
        if self.high - self.low <= self.stop * (1 + ROUNDING):
            return
        if self.halved >= self.limit:
            raise SecondError(f"halving limit {self.limit} reached at {self.low:.6g} to {self.high:.6g} s")
        self.pending = [(self.low + self.high) / 2]


# Searches


@dataclass
class Point:
    """One table point: its long-skew reference, then its bisection."""
    key: tuple
    constraint: object
    constrained_slew: float
    related_slew: float | None
    centre: float
    half_width: float
    first_skew: float | None = None
    floor: float | None = None
    push_out: float = PUSH_OUT
    reference_skew: float | None = None
    reference: dict | None = None
    delays: dict = field(default_factory=dict)
    doubled: int = 0
    bisection: Bisection | None = None
    trials: int = 0
    error: str = ""

    @property
    def active(self):
        return not self.error and not (self.bisection is not None and self.bisection.done)

    @property
    def value(self):
        return None if self.error or self.bisection is None or not self.bisection.done else self.bisection.value

    def begin(self):
        """Open the reference, or go straight to the bisection where the rule needs none."""
        try:
            if self.constraint.rule == CAPTURE:
                if not isinstance(self.first_skew, (int, float)) or not self.first_skew > 0:
                    raise SecondError(f"long skew {self.first_skew!r} s is not positive")
                self.reference_skew = self.first_skew
            else:
                self._open_bisection()
        except SecondError as error:
            self.error = str(error)

    def _open_bisection(self):
        self.bisection = Bisection(self.centre, self.half_width, floor=self.floor)

    def wanted(self):
        if not self.active:
            return []
        if self.bisection is None:
            return [skew for skew in (self.reference_skew, 2 * self.reference_skew) if skew not in self.delays]
        return self.bisection.wanted()

    def take(self, runs):
        """Feed the (skew, window, result) of every trial wanted this round."""
        self.trials += len(runs)
        try:
            verdicts = [self._verdict(skew, window, result) for skew, window, result in runs]
            if self.bisection is None:
                for (skew, _, _), verdict in zip(runs, verdicts):
                    if not verdict.passed:
                        raise SecondError(f"long-skew trial at {skew:.6g} s fails: {verdict.detail}")
                    self.delays[skew] = verdict.delay
                self._settle_reference()
            else:
                self.bisection.give([verdict.passed for verdict in verdicts])
        except SecondError as error:
            self.error = str(error)

    def _verdict(self, skew, window, result):
        if result.get("status") != "ok":
            raise SecondError(f"trial at {skew:.6g} s failed: {result.get('message')}")
        reference = None if self.reference is None else self.reference["delay"]
        return judge(result.get("figures"), window, reference, self.push_out)

    def _settle_reference(self):
        skew = self.reference_skew
        delay, doubled = self.delays[skew], self.delays[2 * skew]
        try:
            change = reference_change(delay, doubled)
            converged = reference_converged(delay, doubled)
        except SearchError as error:
            raise SecondError(str(error)) from None
        if converged:
            self.reference = {"delay": delay, "skew": skew, "change": change}
            self._open_bisection()
        elif self.doubled == REFERENCE_DOUBLINGS:
            raise SecondError(f"long-skew delay still moves {100 * change:.3g} % when the skew doubles from "
                              f"{skew * 1e9:.6g} ns, after {REFERENCE_DOUBLINGS} doublings")
        else:
            self.doubled += 1
            self.reference_skew = 2 * skew


def run_points(pool, points, make_job, title, rounds=MAX_ROUNDS):
    """Run every point's reference and bisection in step, one pool run a round.

    make_job(point, skew) gives the (job, window) of one trial.
    """
    for point in points:
        if point.active and point.bisection is None and point.reference_skew is None:
            point.begin()
    pool.say(f"{title}: {len(points)} searches, stop width {STOP_WIDTH * 1e12:g} ps")
    trials, cpu_seconds = 0, 0.0

    for number in range(1, rounds + 1):
        active = [point for point in points if point.active]
        if not active:
            break

        # Gather one round of trials
        jobs, owners = [], []
        for point in active:
            try:
                made = [(skew, *make_job(point, skew)) for skew in point.wanted()]
            except SecondError as error:
                point.error = str(error)
                continue
            if not made:
                point.error = "the search asks for no trial"
            for skew, job, window in made:
                jobs.append(job)
                owners.append((point, skew, window))

        # Run it and hand each point its results
        results = pool.run(jobs, title=title, quiet=True) if jobs else []
        runs = {}
        for (point, skew, window), result in zip(owners, results):
            runs.setdefault(id(point), (point, []))[1].append((skew, window, result))
            cpu_seconds += result.get("cpu_s", 0.0)
        for point, taken in runs.values():
            point.take(taken)
        trials += len(jobs)
        done = sum(not point.active for point in points)
        pool.say(f"  {title}: round {number}, {done}/{len(points)} searches done, {trials} trials, "
                 f"{cpu_seconds:.0f} ngspice CPU s")
    for point in points:
        if point.active:
            point.error = f"unfinished after {rounds} rounds"
    return points


def _maker(kit, cell, corner, base, aux_slew):
    def make(point, skew):
        related = aux_slew if point.related_slew is None else point.related_slew
        return trial_job(kit, cell, point.constraint, corner, base, point.constrained_slew, related, aux_slew, skew)
    return make


def search_point(pool, kit, cell, constraint, corner, base, constrained_slew, related_slew, aux_slew, centre,
                 half_width, push_out=PUSH_OUT):
    """Reference and bisection of one table point on its own."""
    related = aux_slew if related_slew is None else related_slew
    point = Point((constraint.name, "point"), constraint, constrained_slew, related_slew, centre, half_width,
                  first_skew=long_skew(constraint, kit.header, base, constrained_slew, related),
                  floor=STOP_WIDTH if constraint.placement == WIDTH else None, push_out=push_out)
    run_points(pool, [point], _maker(kit, cell, corner, base, aux_slew), f"{cell.name} {constraint.name} second")
    return point


# Comparison with the tables


def grid_points(constraint, slews, kit_index, scale):
    """The first entry and the one at the kit's second and third index points."""
    def place(value):
        nearest = min(range(len(slews)), key=lambda index: abs(slews[index] - value))
        if abs(slews[nearest] - value) > INDEX_MATCH * abs(value):
            raise SecondError(f"{constraint.name}: no index point at {value:.6g} s among "
                              f"{', '.join(f'{slew:.6g}' for slew in slews)}")
        return nearest

    if len(kit_index) < 3 or not slews:
        raise SecondError(f"{constraint.name}: kit index {kit_index!r} or slews {slews!r} too short")
    row, column = place(kit_index[1] * scale), place(kit_index[2] * scale)
    if constraint.placement == WIDTH:
        return [(0,), (row,)]
    return [(0, 0), (row, column)]


def agreement(table_value, second_value, limits):
    """Difference, a tenth of the bound at the second value, and whether the difference is within it."""
    difference = table_value - second_value
    tenth = bound(second_value, limits) / 10
    return difference, tenth, abs(difference) <= tenth


def _entry(values, place):
    value = values
    for index in place:
        value = value[index]
    return float(value) if isinstance(value, (int, float)) and not isinstance(value, bool) else math.nan


def _record(kit, cell, vdd, build):
    corner = Corner(vdd, kit.header.nom_temperature)
    path = Path(build) / "lib" / f"{writer.library_name(corner)}.json"
    try:
        record = json.loads(path.read_text())[cell.name]
        tables = record["constraints"]["tables"]
        slews = tuple(float(slew) for slew in record["constraints"]["slews"])
        aux_slew = float(record["grid"]["slews"][0])
    except (OSError, KeyError, TypeError, ValueError, IndexError) as error:
        raise SecondError(f"{path}: no constraint tables of {cell.name} ({error!r})") from None
    return corner, tables, slews, aux_slew


def compare_corner(pool, kit, cell, vdd, build, limits):
    """Rows comparing the table entry with the second bisection at two grid points of every constraint table."""
    corner, tables, slews, aux_slew = _record(kit, cell, vdd, build)
    base = characterise.timebase(pool, kit, corner)
    by_name = {item.name: item for item in cell.constraints}
    rows, points = [], {}

    # Open a point at each compared entry
    for name, table in tables.items():
        if name not in by_name:
            raise SecondError(f"{cell.name} has no constraint table {name}")
        constraint = by_name[name]
        for place in grid_points(constraint, slews, kit.constraint_index, base.slew_scale):
            constrained = slews[place[0]]
            related = None if constraint.placement == WIDTH else slews[place[1]]
            try:
                entry = _entry(table["values"], place)
            except (KeyError, IndexError, TypeError):
                entry = math.nan
            row = {column: None for column in COLUMNS}
            row.update({"corner": corner.name, "table": name, "class": constraint.kind, "row": place[0],
                        "column": place[1] if len(place) > 1 else None, "constrained_ns": constrained * 1e9,
                        "related_ns": None if related is None else related * 1e9,
                        "table_ps": entry * 1e12 if math.isfinite(entry) else None, "agrees": False, "trials": 0,
                        "error": ""})
            rows.append(row)
            if constraint.lead:
                row["error"] = "the second method has no deck for a late history"
                continue
            if not math.isfinite(entry):
                row["error"] = "the table entry is not a number"
                continue
            first = long_skew(constraint, kit.header, base, constrained, aux_slew if related is None else related)
            points[len(rows) - 1] = Point((name, place), constraint, constrained, related, entry,
                                          bound(entry, limits), first_skew=first,
                                          floor=STOP_WIDTH if constraint.placement == WIDTH else None)

    run_points(pool, list(points.values()), _maker(kit, cell, corner, base, aux_slew),
               f"{cell.name} second bisection {corner.name}")

    # Fill each row from its point
    for index, point in points.items():
        row = rows[index]
        row["trials"] = point.trials
        if point.reference is not None:
            row["reference_ns"] = point.reference["delay"] * 1e9
            row["reference_skew_ns"] = point.reference["skew"] * 1e9
            row["reference_change"] = point.reference["change"]
        if point.error:
            row["error"] = point.error
            continue
        difference, tenth, agrees = agreement(point.centre, point.value, limits)
        row.update(second_ps=point.value * 1e12, difference_ps=difference * 1e12, tenth_ps=tenth * 1e12,
                   agrees=agrees)
    return rows


def write_rows(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        table = csv.DictWriter(handle, fieldnames=list(COLUMNS))
        table.writeheader()
        table.writerows(rows)
    return path


def _place(row):
    return f"({row['row']})" if row["column"] is None else f"({row['row']}, {row['column']})"


def summary(rows):
    """Both compared points of each table, one line each."""
    lines = []
    for table in dict.fromkeys(row["table"] for row in rows):
        lines.append(f"{rows[0]['corner']} {table}")
        for row in (row for row in rows if row["table"] == table):
            if row["error"]:
                lines.append(f"  {_place(row)} miss: {row['error']}")
                continue
            verdict = "agrees" if row["agrees"] else "miss"
            lines.append(f"  {_place(row)} table {row['table_ps']:.3f} ps, second {row['second_ps']:.3f} ps, "
                         f"difference {row['difference_ps']:+.3f} ps, tenth of bound {row['tenth_ps']:.3f} ps, "
                         f"{verdict}")
    return "\n".join(lines)
