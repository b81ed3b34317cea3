# Constraint search
import csv
import math
from dataclasses import dataclass, field

import numpy as np

from ..cells import AFTER, BEFORE, FALL, RISE, WIDTH
from ..sim import deck, measure, rules, waveform
from ..sim.jobs import Job
from . import characterise, tables

STOP_WIDTH = 0.5e-12
# Bracket ends carry rounding, so a width within a part in 10^9 of the stop width counts as at it
ROUNDING = 1e-9
FIRST_HALF_WIDTH = 32
MAX_DOUBLINGS = 16
# Constraint tables have no load axis, so every output carries 10 fF, the Monte Carlo point's load
LOAD = 10e-15
# A tenth of the calibration transition; at 1.20 V a twentieth gave the same results to the stop width,
# while a fifth moved them by up to 270 ps at 0.50 V
STEP_FRACTION = 0.10
# A gap of 6 calibration delays after a quiet prelude event moved the CLK high pulse width by
# 9.5 ps at 1.20 V, while 10 and 12 agree
PRELUDE_GAP_DELAYS = 10.0
# A capture must settle within 10 % of its long-skew delay, about 6 calibration delays, so its tail is
# shorter; an output that must not move is watched longer, because a late move would pass unseen.  At 0.50 V
# a removal trial near its entry flips Q long after the test edges, and the entry moved 414 ps between tails
# of 15 and 240 delays but 1.5 ps between 120 and 240 (scripts/quiet_time.py --vary tail)
CAPTURE_TAIL_DELAYS = 10.0
STEADY_TAIL_DELAYS = 120.0
# An enable close to the CLK edge leaves a clock gate's latch near balance, and at 0.50 V it can resolve to
# enabled tens of ns into the high phase, when GCLK rises.  A returning related pin stays high until the latch
# has settled: at 0.50 V the GATE and SCE hold rise entries moved up to 24 ps from 60 to 120 delays, 1.2 ps from
# 120 to 240 and none from 240 to 480 (scripts/quiet_time.py --vary high)
RETURN_HIGH_DELAYS = 240.0
# A search that no step predicts starts this many calibration delays either side, which holds the
# first entry of every table at 1.20 V and most at 0.50 V (doc/performance.md, Constraint searches)
COLD_DELAYS = 4.0
PROGRESS_ROUNDS = 5
# The long-skew trial is taken where doubling its skew moves the delay by less than this share; at 0.50 V a
# setup rise reference 1.4 % too slow moved entries by up to 217 ps (doc/results.md, Long-skew reference)
REFERENCE_CHANGE = 1e-3
# At 0.50 V the Q-rise delay at the smallest slews still falls 0.2 % a doubling at 32 times the first skew,
# because the flop's internal nodes settle over microseconds; it converges after 7 doublings (3.2 us)
REFERENCE_DOUBLINGS = 10
PWL_SEPARATION = 1e-4


class SearchError(Exception):
    """A search that cannot decide: no bracket, step limit reached or a garbled trial."""


# Bisection


def step_limit(width, stop=STOP_WIDTH):
    """Halvings allowed for a first bracket of this width: one more than it needs."""
    if not width > 0 or not stop > 0:
        raise SearchError(f"bracket width {width!r} or stop width {stop!r} is not positive")
    return max(0, math.ceil(math.log2(width / stop) - ROUNDING)) + 1


def narrow(width, stop=STOP_WIDTH):
    """A bracket no wider than the stop width, to rounding."""
    return width <= stop * (1 + ROUNDING)


def bisect(centre, stop=STOP_WIDTH, half_width=None, doublings=MAX_DOUBLINGS, floor=None, limit=None):
    """Smallest passing skew, as a generator.

    It yields a list of skews to try and takes back a list of verdicts (True
    for pass) in the same order.  Its return value is the (fail, pass) ends of
    the last bracket, which is no wider than the stop width.  Longer skews must
    pass and shorter ones fail; anything else is a SearchError.
    """
    half = FIRST_HALF_WIDTH * stop if half_width is None else half_width
    low, high = centre - half, centre + half
    if floor is not None:
        low = max(low, floor)
        if not low < high:
            raise SearchError(f"first bracket {low:.4g} to {high:.4g} s lies below the floor")

    # Simulate both ends of the first bracket
    low_pass, high_pass = _verdicts((yield [low, high]), 2)

    # Double the bracket while it does not bracket
    doubled = 0
    while low_pass == high_pass:
        if doubled == doublings:
            side = "passes" if low_pass else "fails"
            raise SearchError(f"no bracket after {doublings} doublings: {low:.4g} to {high:.4g} s every trial {side}")
        doubled += 1
        half *= 2
        if low_pass:
            if floor is not None and low <= floor:
                raise SearchError(f"passes at the floor {floor:.4g} s, so there is nothing to bracket")
            high, high_pass = low, True
            low = centre - half if floor is None else max(centre - half, floor)
            (low_pass,) = _verdicts((yield [low]), 1)
        else:
            low, low_pass = high, False
            high = centre + half
            (high_pass,) = _verdicts((yield [high]), 1)
    if low_pass and not high_pass:
        raise SearchError(f"the short end {low:.4g} s passes and the long end {high:.4g} s fails")

    # Halve until no wider than the stop width
    allowed = step_limit(high - low, stop) if limit is None else limit
    steps = 0
    while not narrow(high - low, stop):
        if steps == allowed:
            raise SearchError(f"step limit {allowed} reached with the bracket {low:.6g} to {high:.6g} s")
        steps += 1
        middle = (low + high) / 2
        (passed,) = _verdicts((yield [middle]), 1)
        if passed:
            high = middle
        else:
            low = middle
    return low, high


def _verdicts(values, count):
    if not isinstance(values, (list, tuple)) or len(values) != count or not all(isinstance(v, bool) for v in values):
        raise SearchError(f"expected {count} verdicts, got {values!r}")
    return values


# Trial decks


def _edge_start(t50, ramp, header, direction):
    """Start of a straight ramp whose input threshold crossing is at t50."""
    share = header.input_pct[direction] / 100.0
    return t50 - ramp * (share if direction == RISE else 1.0 - share)


def _append_edge(points, start, ramp, low, high):
    points.append((start, low))
    points.append((start + ramp, high))


def _pulse_points(points, t_first, width, ramp_first, ramp_second, header, level, vdd):
    """Two edges of a pulse whose threshold crossings are `width` apart; a short pulse is a runt triangle."""
    first_dir, second_dir = (RISE, FALL) if level else (FALL, RISE)
    home, far = (1 - level) * vdd, level * vdd
    start_first = _edge_start(t_first, ramp_first, header, first_dir)
    start_second = _edge_start(t_first + width, ramp_second, header, second_dir)
    end_first = start_first + ramp_first
    # Take a pulse within a part in 10^4 of its ramp as a runt, so that no two PWL times print alike
    if start_second >= end_first + PWL_SEPARATION * ramp_first:
        _append_edge(points, start_first, ramp_first, home, far)
        _append_edge(points, start_second, ramp_second, far, home)
        return start_second + ramp_second

    # Meet the two ramps where they cross, short of the far rail
    slope_first, slope_second = 1.0 / ramp_first, 1.0 / ramp_second
    meet = (1.0 + slope_first * start_first + slope_second * start_second) / (slope_first + slope_second)
    share = slope_first * (meet - start_first)
    # Snap a peak within rounding of the far rail onto it, so that a low pulse never ends at 1e-15 V
    if share >= 1.0 - ROUNDING:
        share = 1.0
    points.append((start_first, home))
    points.append((meet, home + share * (far - home) if share < 1.0 else far))
    points.append((start_second + ramp_second, home))
    return start_second + ramp_second


@dataclass
class TrialBlock:
    points: dict
    start: float
    stop: float


def place_test(constraint, initial_points, levels, now, vdd, header, constrained_slew, related_slew, skew, settle,
               high=None, lead=None):
    """Add the constrained and related edges at a skew after the prelude.

    Where the constraint returns, the related pin goes back to its starting
    level once its ramp and `high` more have passed, so that a clock gate's
    GCLK pulse ends.  Where it has a lead table, the pin first moves to the
    held level `lead` before the related edge, and its test edge at `skew`
    after it ends that pulse.
    """
    points = {pin: list(pairs) for pin, pairs in initial_points.items()}
    pin_dir = RISE if constraint.level else FALL
    ramp = deck.ramp_time(constrained_slew, header, pin_dir)
    start = now
    if constraint.lead:
        return _place_late(constraint, points, levels, now, vdd, header, constrained_slew, related_slew, skew, settle,
                           high, lead)
    if levels[constraint.pin] == constraint.level:
        raise SearchError(f"{constraint.name}: the prelude leaves {constraint.pin} where its test edge goes")

    if constraint.placement == WIDTH:
        if skew <= 0:
            raise SearchError(f"pulse width {skew!r} s is not positive")
        back_dir = FALL if constraint.level else RISE
        end = _pulse_points(points[constraint.pin], now + ramp, skew, ramp, deck.ramp_time(constrained_slew, header, back_dir),
                            header, constraint.level, vdd)
        return TrialBlock(points, start, end + settle)

    related_dir = constraint.related_dir
    related_level = 1 if related_dir == RISE else 0
    related_ramp = deck.ramp_time(related_slew, header, related_dir)
    if levels[constraint.related] == related_level:
        raise SearchError(f"{constraint.name}: the prelude leaves {constraint.related} where its test edge goes")
    if constraint.placement == BEFORE:
        t_related = now + max(ramp + skew, related_ramp)
        t_pin = t_related - skew
    elif constraint.placement == AFTER:
        t_related = now + max(related_ramp, ramp - skew)
        t_pin = t_related + skew
    else:
        raise SearchError(f"{constraint.name}: unknown placement {constraint.placement!r}")
    pin_start = _edge_start(t_pin, ramp, header, pin_dir)
    related_start = _edge_start(t_related, related_ramp, header, related_dir)
    _append_edge(points[constraint.pin], pin_start, ramp, (1 - constraint.level) * vdd, constraint.level * vdd)
    _append_edge(points[constraint.related], related_start, related_ramp, (1 - related_level) * vdd,
                 related_level * vdd)
    end = max(pin_start + ramp, related_start + related_ramp)
    end = _return_related(constraint, points, vdd, header, related_slew, related_start, end, high)
    return TrialBlock(points, start, end + settle)


def _return_related(constraint, points, vdd, header, related_slew, related_start, end, high):
    """Take a returning related pin back after its high time; the end of the test block."""
    if not constraint.returns:
        return end
    if high is None or not high > 0:
        raise SearchError(f"{constraint.name}: the related pin returns, but its high time {high!r} is not positive")
    related_dir = constraint.related_dir
    related_level = 1 if related_dir == RISE else 0
    back_dir = FALL if related_dir == RISE else RISE
    back_ramp = deck.ramp_time(related_slew, header, back_dir)
    back_start = related_start + deck.ramp_time(related_slew, header, related_dir) + high
    _append_edge(points[constraint.related], back_start, back_ramp, related_level * vdd, (1 - related_level) * vdd)
    return max(end, back_start + back_ramp)


def _place_late(constraint, points, levels, now, vdd, header, constrained_slew, related_slew, skew, settle, high,
                lead):
    """The pin's move to the held level at `lead` before the related edge, and its test edge `skew` after it."""
    if lead is None or not math.isfinite(lead):
        raise SearchError(f"{constraint.name}: no {constraint.lead} entry places the move of {constraint.pin}")
    if levels[constraint.pin] != constraint.level:
        raise SearchError(f"{constraint.name}: the prelude leaves {constraint.pin} at the held level before its move")
    if not lead + skew > 0:
        raise SearchError(f"{constraint.name}: the test edge at {skew:.6g} s comes before the move at "
                          f"{-lead:.6g} s")
    held = 1 - constraint.level
    move_ramp = deck.ramp_time(constrained_slew, header, RISE if held else FALL)
    back_ramp = deck.ramp_time(constrained_slew, header, RISE if constraint.level else FALL)
    related_dir = constraint.related_dir
    related_level = 1 if related_dir == RISE else 0
    related_ramp = deck.ramp_time(related_slew, header, related_dir)
    if levels[constraint.related] == related_level:
        raise SearchError(f"{constraint.name}: the prelude leaves {constraint.related} where its test edge goes")
    t_related = now + max(related_ramp, move_ramp + lead)
    end = _pulse_points(points[constraint.pin], t_related - lead, lead + skew, move_ramp, back_ramp, header, held, vdd)
    related_start = _edge_start(t_related, related_ramp, header, related_dir)
    _append_edge(points[constraint.related], related_start, related_ramp, (1 - related_level) * vdd,
                 related_level * vdd)
    end = max(end, related_start + related_ramp)
    end = _return_related(constraint, points, vdd, header, related_slew, related_start, end, high)
    return TrialBlock(points, now, end + settle)


def trial_job(kit, cell, constraint, corner, base, constrained_slew, related_slew, skew, aux_slew, high=None,
              lead=None):
    """One trial; where the related pin returns, it stays high for `high`, RETURN_HIGH_DELAYS unless given.

    lead is the setup entry that places the pin's move in a late history.
    """
    vdd, header = corner.vdd, kit.header
    points, _, now = deck.place_events(constraint.prelude, constraint.initial, vdd, header, aux_slew, LOAD, base,
                                       aux_slew, first=deck.START_DELAYS * base.delay,
                                       gap=PRELUDE_GAP_DELAYS * base.delay)
    levels = dict(constraint.initial)
    for event in constraint.prelude:
        levels[event.pin] = event.level
    watched = constraint.tail_rule or constraint.rule
    tail = (CAPTURE_TAIL_DELAYS if watched == rules.CAPTURE else STEADY_TAIL_DELAYS) * base.delay
    block = place_test(constraint, points, levels, now, vdd, header, constrained_slew, related_slew, skew, tail,
                       high=(RETURN_HIGH_DELAYS * base.delay if high is None else high) if constraint.returns else None,
                       lead=lead)

    sources = "\n".join(deck.pwl_source(pin, block.points[pin]) for pin in cell.inputs)
    max_step = STEP_FRACTION * base.transition
    pins = sorted({constraint.pin, constraint.related, constraint.timed[0], constraint.output})
    text = deck.render(
        "constraint", cell=cell.name, constraint=constraint.name, vdd=vdd, skew=f"{skew:.6g}",
        section=corner.section, temperature=corner.temperature, sources=sources,
        ports=" ".join({"VDD": "vdd", "VSS": "vss"}.get(port, deck.node(port)) for port in cell.ports),
        loads=characterise.output_loads(cell, LOAD), step=f"{max_step / 10:.6g}", stop=f"{block.stop + 0.1 * base.settle(0.0):.9g}",
        max_step=f"{max_step:.6g}", vectors=" ".join(f"v({deck.node(pin)})" for pin in pins),
    )
    name = (f"{cell.name} {constraint.name} {corner.name} constrained {constrained_slew:.3g} "
            f"related {related_slew:.3g} skew {skew:.6g}")
    args = {"vdd": vdd, "rule": constraint.rule, "output": constraint.output, "out_dir": constraint.out_dir,
            "rail": constraint.rail, "timed": list(constraint.timed), "start": block.start, "stop": block.stop,
            "limits": measure.thresholds(header)}
    return Job(name, text, measure.constraint_trial, args)


# Searches over a table


@dataclass
class Search:
    """One bisection: a table point, the long-skew figures it is judged against and the points that warm it.

    line holds the finished points before this one in its row or column as
    (key, slew) pairs, nearest last, and line_slew is this point's slew on that
    axis.  parallel holds the keys (from, to) of the same step in the row
    before.  cold is the half-width of a bracket that no step predicts.
    """
    key: tuple
    constraint: object
    constrained_slew: float
    related_slew: float
    reference: dict | None
    line: tuple = ()
    line_slew: float | None = None
    parallel: tuple | None = None
    cold: float | None = None
    push_out: float = rules.PUSH_OUT
    centre: float | None = None
    half_width: float | None = None
    step: float | None = None
    floor: float | None = None
    trials: list = field(default_factory=list)
    bracket: tuple | None = None
    error: str = ""
    lead: float | None = None

    @property
    def value(self):
        """The passing end of the last bracket."""
        return None if self.bracket is None else self.bracket[1]

    @property
    def depends(self):
        """Keys of every search this one waits for."""
        return tuple(key for key, _ in self.line) + tuple(self.parallel or ())

    @property
    def missed(self):
        """How far the result lies from a centre that a step predicted; None without a step."""
        if self.step is None or self.value is None:
            return None
        return self.value - self.centre


def predict(slew, before, last_miss=None, parallel_step=None, cold=None, stop=STOP_WIDTH):
    """Centre, half-width and predicted step of a search's first bracket.

    before holds up to two (slew, value) pairs of finished results before the
    point in its row or column, nearest last.  The step from the nearest one
    is parallel_step, the same step in the row before, where there is one;
    otherwise two results give a step scaled by the ratio of the index
    intervals.  The half-width is twice last_miss, the miss of the previous
    prediction in the line, or a quarter of the step where there is none, and
    never less than 32 stop widths.  Without a step the bracket is centred on
    the nearest result, or on zero, with the half-width cold.
    """
    least = FIRST_HALF_WIDTH * stop
    cold = least if cold is None else max(least, cold)
    if not before:
        return 0.0, cold, None
    near_slew, near = before[-1]
    if parallel_step is not None:
        step = parallel_step
    elif len(before) >= 2:
        far_slew, far = before[-2]
        if not far_slew < near_slew < slew:
            raise SearchError(f"slews {far_slew:.4g}, {near_slew:.4g} and {slew:.4g} s do not rise along the line")
        step = (near - far) * (slew - near_slew) / (near_slew - far_slew)
    else:
        return near, cold, None
    spread = 2 * abs(last_miss) if last_miss is not None else abs(step) / 4
    return near + step, max(least, spread), step


def _first_bracket(search, finished):
    """Predict a search's first bracket from its finished neighbours; a failed one is left out."""
    if search.centre is not None:
        return search.centre, search.half_width or FIRST_HALF_WIDTH * STOP_WIDTH, None
    before = [(slew, finished[key].value) for key, slew in search.line
              if key in finished and finished[key].value is not None]
    parallel_step = None
    if search.parallel is not None:
        start, end = (finished.get(key) for key in search.parallel)
        if start is not None and end is not None and start.value is not None and end.value is not None:
            parallel_step = end.value - start.value
    last_miss = None
    if search.line and search.line[-1][0] in finished:
        last_miss = finished[search.line[-1][0]].missed
    centre, half, step = predict(search.line_slew, before, last_miss, parallel_step, search.cold)
    # A late history's test edge comes after its move, so its bracket must reach past the floor
    if search.lead is not None and search.floor is not None and centre + half <= search.floor:
        centre = search.floor + half
    return centre, half, step


def reference_change(delay, doubled):
    """Share by which the delay at twice the skew differs from the delay at the skew."""
    for value in (delay, doubled):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise SearchError(f"long-skew delay {value!r} is not a positive number")
    return abs(doubled - delay) / delay


def reference_converged(delay, doubled):
    """True when doubling the skew moves the delay by less than REFERENCE_CHANGE."""
    return reference_change(delay, doubled) < REFERENCE_CHANGE


def reference_slew(constraint, constrained, related):
    """The slew that a point's long-skew trial shares: that of the pin its capture is timed from."""
    return constrained if constraint.timed[0] == constraint.pin else related


def reference_trial_slews(constraint, slew, aux_slew):
    """(constrained, related) slews of the long-skew trial of one reference slew."""
    return (slew, aux_slew) if constraint.timed[0] == constraint.pin else (aux_slew, slew)


def long_skew(base, header, constrained_slew, related_slew):
    """A skew long enough that both edges and the output have settled before the other edge."""
    ramps = deck.ramp_time(constrained_slew, header, RISE) + deck.ramp_time(related_slew, header, RISE)
    return base.settle(LOAD) + ramps


def run_searches(pool, searches, make_job, title):
    """Run many bisections in step; each starts once the neighbours that predict it are known."""
    waiting = list(searches)
    finished, running = {}, []
    rounds = trials = 0
    cpu_seconds = 0.0
    pool.say(f"{title}: {len(searches)} searches, stop width {STOP_WIDTH * 1e12:g} ps")

    while waiting or running:
        # Start every search whose neighbours have finished, again while a start fails
        ready = [search for search in waiting if all(key in finished for key in search.depends)]
        while ready:
            for search in ready:
                waiting.remove(search)
                try:
                    search.centre, search.half_width, search.step = _first_bracket(search, finished)
                    generator = bisect(search.centre, half_width=search.half_width, floor=search.floor)
                    running.append((search, generator, next(generator)))
                except SearchError as error:
                    search.error = str(error)
                    finished[search.key] = search
            ready = [search for search in waiting if all(key in finished for key in search.depends)]
        if not running and waiting:
            raise SearchError(f"{title}: searches wait on neighbours that never run")

        # Run one round of trials
        jobs, owners = [], []
        for search, generator, skews in running:
            for skew in skews:
                try:
                    jobs.append(make_job(search, skew))
                except SearchError as error:
                    search.error = str(error)
                    break
                owners.append((search, skew))
        results = pool.run(jobs, title=title, quiet=True) if jobs else []
        rounds += 1
        trials += len(jobs)
        cpu_seconds += sum(result.get("cpu_s", 0.0) for result in results)

        # Feed each search its verdicts
        verdicts = {}
        for (search, skew), result in zip(owners, results):
            verdict = _trial_verdict(search, skew, result)
            verdicts.setdefault(search.key, []).append(verdict)
        still = []
        for search, generator, skews in running:
            answers = verdicts.get(search.key, [])
            if search.error or any(answer is None for answer in answers):
                finished[search.key] = search
                continue
            try:
                still.append((search, generator, generator.send([answer.passed for answer in answers])))
            except StopIteration as done:
                search.bracket = done.value
                finished[search.key] = search
            except SearchError as error:
                search.error = str(error)
                finished[search.key] = search
        running = still

        if rounds % PROGRESS_ROUNDS == 0 or not (waiting or running):
            average = f" ({trials / len(searches):.1f} a search)" if not (waiting or running) else ""
            pool.say(f"  {title}: round {rounds}, {len(finished)}/{len(searches)} searches done, "
                     f"{trials} trials{average}, {cpu_seconds:.0f} ngspice CPU s")
    return [finished[search.key] for search in searches]


def _trial_verdict(search, skew, result):
    """Judge one trial and record it on its search; None when the trial cannot be judged."""
    if result["status"] != "ok":
        search.error = f"trial at skew {skew:.6g} s failed: {result.get('message')}"
        search.trials.append({"skew": skew, "outcome": waveform.ERROR, "detail": result.get("message", "")})
        return None
    try:
        verdict = rules.judge(search.constraint.rule, result["figures"], search.reference, search.push_out)
    except rules.RuleError as error:
        search.error = f"trial at skew {skew:.6g} s: {error}"
        return None
    search.trials.append({"skew": skew, "passed": verdict.passed, "outcome": verdict.outcome,
                          "detail": verdict.detail})
    return verdict


# Tables


# Index points added to the kit's constraint index at each corner, in seconds before the slew scale.
# The constraint survey placed them: constraints bend with the constrained slew inside the kit's first
# interval and with the related slew above 0.5 ns (doc/results.md, Constraint index)
_SURVEYED = (0.07e-9, 0.16e-9, 0.30e-9, 0.85e-9, 1.80e-9)
ADDED_SLEWS = {"tt_1p20V_25C": _SURVEYED, "tt_0p50V_25C": _SURVEYED}


def constraint_slews(kit, base, added=()):
    """The kit's constraint index with the added points, scaled to the corner."""
    points = sorted(set(kit.constraint_index) | set(added))
    if points[0] <= 0 or any(not math.isfinite(point) for point in points):
        raise SearchError(f"constraint index point {points[0]!r} s is not a positive slew")
    return tuple(value * base.slew_scale for value in points)


@dataclass
class ConstraintTable:
    constraint: object
    values: np.ndarray
    searches: list
    misses: list = field(default_factory=list)
    references: dict = field(default_factory=dict)


def merge_states(tables, left_out=()):
    """One table from the tables of each side state, entry by entry the greatest, as the cell needs the most.

    A table whose name is in left_out loses every state.  Returns the merged
    tables, in the order of their first state, and the names of the states
    dropped with a left-out table.
    """
    groups, dropped = {}, []
    for table in tables:
        name = table.constraint.table_name
        if name in left_out:
            dropped.append(table.constraint.name)
            continue
        groups.setdefault(name, []).append(table)
    merged = []
    for states in groups.values():
        shapes = {np.shape(table.values) for table in states}
        if len(shapes) != 1:
            raise SearchError(f"{states[0].constraint.table_name}: side states have tables of shapes {sorted(shapes)}")
        values = np.max([np.asarray(table.values, float) for table in states], axis=0)
        first = states[0]
        merged.append(ConstraintTable(first.constraint, values, [search for table in states for search in table.searches],
                                      [], first.references))
    return merged, dropped


@dataclass
class Place:
    """A table entry, its slews and the entries that predict its search."""
    index: tuple
    constrained: float
    related: float | None
    line: tuple
    line_slew: float
    parallel: tuple | None = None


def _points(constraint, slews):
    """Table places, each predicted from the row before where there is one, else along its row or column."""
    if constraint.placement == WIDTH:
        return [Place((row,), slews[row], None, tuple(((before,), slews[before]) for before in (row - 2, row - 1)
                                                      if before >= 0), slews[row])
                for row in range(len(slews))]
    places = []
    for row in range(len(slews)):
        for column in range(len(slews)):
            if column:
                line = tuple(((row, before), slews[before]) for before in (column - 2, column - 1) if before >= 0)
                parallel = ((row - 1, column - 1), (row - 1, column)) if row else None
                places.append(Place((row, column), slews[row], slews[column], line, slews[column], parallel))
            else:
                line = tuple(((before, 0), slews[before]) for before in (row - 2, row - 1) if before >= 0)
                places.append(Place((row, column), slews[row], slews[column], line, slews[row]))
    return places


def references(pool, kit, cell, corner, base, constraint, related_slews, aux_slew):
    """Figures of the converged long-skew trial for each related slew (each constrained slew for a pulse width).

    The first skew lets both edges and the output settle.  It is doubled
    until doubling it once more moves the delay by less than
    REFERENCE_CHANGE, at most REFERENCE_DOUBLINGS times.  The figures are
    those of that skew, with reference_skew, doubled_delay and
    reference_change added.  A slew whose trials fail, garble or never
    converge gets no figures and a miss.
    """
    if constraint.rule == rules.NO_CHANGE:
        return {slew: None for slew in related_slews}, []
    skews, runs = {}, {}
    for slew in related_slews:
        constrained, related = reference_trial_slews(constraint, slew, aux_slew)
        skews[slew] = long_skew(base, kit.header, constrained, related)
    figures, misses = {}, []
    title = f"{cell.name} {constraint.name} long-skew trials {corner.name}"

    for doubling in range(REFERENCE_DOUBLINGS + 1):
        # Run the skew and its double for every slew still open
        jobs, owners = [], []
        for slew, skew in skews.items():
            constrained, related = reference_trial_slews(constraint, slew, aux_slew)
            for trial_skew in (skew, 2 * skew):
                if (slew, trial_skew) not in runs:
                    jobs.append(trial_job(kit, cell, constraint, corner, base, constrained, related, trial_skew,
                                          aux_slew))
                    owners.append((slew, trial_skew))
        for owner, job, result in zip(owners, jobs, pool.run(jobs, title=title, quiet=True)):
            runs[owner] = (job, result)

        # Keep each slew whose delay no longer moves
        still = {}
        for slew, skew in skews.items():
            try:
                short, long = (_long_skew_figures(*runs[(slew, value)]) for value in (skew, 2 * skew))
            except SearchError as error:
                misses.append(str(error))
                continue
            try:
                change = reference_change(short.get("delay"), long.get("delay"))
            except SearchError as error:
                misses.append(f"{runs[(slew, skew)][0].name}: {error}")
                continue
            if change < REFERENCE_CHANGE:
                figures[slew] = {**short, "reference_skew": skew, "doubled_delay": long["delay"],
                                 "reference_change": change}
            elif doubling == REFERENCE_DOUBLINGS:
                misses.append(f"{runs[(slew, 2 * skew)][0].name}: long-skew delay still moves "
                              f"{100 * change:.3g} % when the skew doubles from {skew * 1e9:.6g} ns, "
                              f"after {REFERENCE_DOUBLINGS} doublings")
            else:
                still[slew] = 2 * skew
        skews = still
        if not skews:
            break

    # Report the reference skews and their change
    if figures:
        first = {slew: long_skew(base, kit.header, *reference_trial_slews(constraint, slew, aux_slew))
                 for slew in figures}
        doublings = max(round(math.log2(figures[slew]["reference_skew"] / first[slew])) for slew in figures)
        worst = max(figures[slew]["reference_change"] for slew in figures)
        pool.say(f"  {title}: {len(figures)}/{len(related_slews)} converged, at most {doublings} doublings, "
                 f"largest change {100 * worst:.3g} %")
    return figures, misses


def _long_skew_figures(job, result):
    """Figures of a passing long-skew trial; a failed or garbled one is a SearchError."""
    if result.get("status") != "ok":
        raise SearchError(f"{job.name}: ngspice error: {result.get('message')}")
    figures = result.get("figures")
    if not isinstance(figures, dict) or figures.get("outcome") != waveform.PASS:
        outcome = figures.get("outcome") if isinstance(figures, dict) else figures
        detail = figures.get("detail") if isinstance(figures, dict) else ""
        raise SearchError(f"{job.name}: long-skew trial {outcome}: {detail}")
    return figures


def job_maker(kit, cell, corner, base, aux_slew):
    def make(search, skew):
        related = search.related_slew if search.related_slew is not None else aux_slew
        return trial_job(kit, cell, search.constraint, corner, base, search.constrained_slew, related, skew, aux_slew,
                         lead=search.lead)
    return make


def lead_references(pool, kit, cell, corner, base, constraint, places, aux_slew):
    """Figures of the setup trial at each place's lead, which a late history is judged against.

    places holds (key, constrained, related, lead).  The trial is the one
    that ended the setup search there, so the store usually holds it.
    Returns figures by key, None under the no-change rule, and the reason
    where the trial failed or did not pass.
    """
    setups = {item.name: item for item in cell.constraints}
    if constraint.lead not in setups:
        raise SearchError(f"{cell.name} {constraint.name}: no setup table {constraint.lead}")
    setup = setups[constraint.lead]
    if constraint.rule == rules.NO_CHANGE:
        return {key: None for key, *_ in places}, {}
    jobs = [trial_job(kit, cell, setup, corner, base, constrained, aux_slew if related is None else related, lead,
                      aux_slew) for _, constrained, related, lead in places]
    title = f"{cell.name} constraints {corner.name}: setup trials at the leads of {constraint.name}"
    figures, reasons = {}, {}
    for (key, *_), job, result in zip(places, jobs, pool.run(jobs, title=title, quiet=True) if jobs else []):
        try:
            figures[key] = _long_skew_figures(job, result)
        except SearchError as error:
            reasons[key] = f"setup trial at its entry: {error}"
    return figures, reasons


def late_search(key, constraint, constrained, related, reference, lead, base, **extra):
    """A search of a late history: its test edge never comes before the pin's move."""
    return Search(key, constraint, constrained, related, reference, floor=-lead + STOP_WIDTH, lead=lead,
                  cold=COLD_DELAYS * base.delay, **extra)


def constraint_tables(pool, kit, cell, corner, base, slews, aux_slew):
    """Every constraint table of a cell at a corner, each point found by bisection.

    A late history waits for the setup table whose entries place its move,
    so it is searched after every other table.
    """
    found = {}
    for late in (False, True):
        chosen = [item for item in cell.constraints if bool(item.lead) == late]
        if chosen:
            _search_tables(pool, kit, cell, corner, base, slews, aux_slew, chosen, found)
    return found


def _search_tables(pool, kit, cell, corner, base, slews, aux_slew, constraints, found):
    searches = []
    for constraint in constraints:
        shape = (len(slews),) if constraint.placement == WIDTH else (len(slews), len(slews))
        places = _points(constraint, slews)
        if constraint.lead:
            figures, misses = {}, []
            setup = found.get(constraint.lead)
            leads = {place.index: np.nan if setup is None else setup.values[place.index] for place in places}
            ready = [((constraint.name, place.index), place.constrained, place.related, leads[place.index])
                     for place in places if math.isfinite(leads[place.index])]
            point_figures, reasons = lead_references(pool, kit, cell, corner, base, constraint, ready, aux_slew)
        else:
            figures, misses = references(pool, kit, cell, corner, base, constraint, slews, aux_slew)
        found[constraint.name] = ConstraintTable(constraint, np.full(shape, np.nan), [], misses, figures)
        floor = STOP_WIDTH if constraint.placement == WIDTH else None
        for place in places:
            key = (constraint.name, place.index)
            neighbours = dict(line=tuple(((constraint.name, index), slew) for index, slew in place.line),
                              line_slew=place.line_slew,
                              parallel=None if place.parallel is None else tuple((constraint.name, index)
                                                                                 for index in place.parallel))
            if constraint.lead:
                lead = leads[place.index]
                if not math.isfinite(lead):
                    found[constraint.name].misses.append(f"{constraint.name} {place.index}: no {constraint.lead} "
                                                         f"entry places the move")
                    continue
                if key in reasons:
                    found[constraint.name].misses.append(f"{constraint.name} {place.index}: {reasons[key]}")
                    continue
                search = late_search(key, constraint, place.constrained, place.related, point_figures[key], lead,
                                      base, **neighbours)
                # The first entry starts from the greatest of the table's other histories, after the move
                if not place.line:
                    others = [table.values[place.index] for table in found.values()
                              if table.constraint.table_name == constraint.table_name and table.constraint is not constraint]
                    search.centre = max([value for value in others if math.isfinite(value)] + [search.floor])
                    search.half_width = max(FIRST_HALF_WIDTH * STOP_WIDTH, search.cold)
            else:
                point_slew = reference_slew(constraint, place.constrained, place.related)
                if constraint.rule != rules.NO_CHANGE and point_slew not in figures:
                    found[constraint.name].misses.append(f"{constraint.name} {place.index}: no long-skew figures")
                    continue
                search = Search(key, constraint, place.constrained, place.related, figures.get(point_slew),
                                cold=COLD_DELAYS * base.delay, floor=floor, **neighbours)
            searches.append(search)
            found[constraint.name].searches.append(search)

    # Let a search whose neighbours were never made go without them
    keys = {search.key for search in searches}
    for search in searches:
        search.line = tuple((key, slew) for key, slew in search.line if key in keys)
        if search.parallel is not None and not set(search.parallel) <= keys:
            search.parallel = None

    late = " after a late move" if any(constraint.lead for constraint in constraints) else ""
    run_searches(pool, searches, job_maker(kit, cell, corner, base, aux_slew),
                 f"{cell.name} constraints {corner.name}{late}")
    for constraint in constraints:
        table = found[constraint.name]
        for search in table.searches:
            place = search.key[1]
            if search.error:
                table.misses.append(f"{search.constraint.name} {place}: {search.error}")
            else:
                table.values[place] = search.value


# Points between grid points


def _centre(slews, interval):
    return (slews[interval] + slews[interval + 1]) / 2


def unseen_places(constraint, slews):
    """Centres of every diagonal grid cell and of the two off-diagonal corner cells; of every interval for a pulse width."""
    last = len(slews) - 2
    if constraint.placement == WIDTH:
        return [((interval, 0), _centre(slews, interval), None) for interval in range(last + 1)]
    cells = [(interval, interval) for interval in range(last + 1)]
    cells += [cell for cell in ((0, last), (last, 0)) if cell not in cells]
    return [(cell, _centre(slews, cell[0]), _centre(slews, cell[1])) for cell in cells]


def survey_places(constraint, slews):
    """Centres of every grid cell; of every interval for a pulse width."""
    intervals = range(len(slews) - 1)
    if constraint.placement == WIDTH:
        return [((interval, 0), _centre(slews, interval), None) for interval in intervals]
    return [((row, column), _centre(slews, row), _centre(slews, column)) for row in intervals for column in intervals]


def interpolate(table, slews, constrained, related):
    """The table's value at a point, as an STA tool reads it (bilinear, linear for a pulse width)."""
    values = np.asarray(table, float)
    if values.ndim == 1:
        return tables.linear(slews, values, constrained)
    return tables.bilinear(slews, slews, values, constrained, related)


def bound(value, limits):
    """The specification's bound at a compared value: a share of its magnitude or a floor, the larger."""
    percent, floor = limits
    return max(percent / 100 * abs(value), floor)


def direct_points(pool, kit, cell, corner, base, slews, found, place_maker, aux_slew, limits, title):
    """A direct bisection at each place between grid points of every complete table, against its interpolation.

    place_maker gives a table's ((row, column), constrained, related) places.
    Each search starts at the interpolated value, with a half-width of the
    bound there.
    """
    searches, predicted, unplaced = [], {}, {}
    # A late history takes its lead from the direct setup value at the same place, so it comes second
    for late in (False, True):
        leads = {search.key: search.value for search in searches if not search.error}
        chosen = []
        for name, table in found.items():
            constraint = table.constraint
            if table.misses or bool(constraint.lead) != late:
                continue
            places = place_maker(constraint, slews)
            if late:
                ready = []
                for cell_index, constrained, related in places:
                    lead = leads.get((constraint.lead, cell_index))
                    if lead is None:
                        unplaced[(name, cell_index)] = (constraint, constrained, related,
                                                        f"no direct {constraint.lead} value places the move")
                    else:
                        ready.append(((name, cell_index), constrained, related, lead))
                point_figures, reasons = lead_references(pool, kit, cell, corner, base, constraint, ready, aux_slew)
                for key, constrained, related, lead in ready:
                    predicted[key] = interpolate(table.values, slews, constrained, related)
                    if key in reasons:
                        unplaced[key] = (constraint, constrained, related, reasons[key])
                        continue
                    search = late_search(key, constraint, constrained, related, point_figures[key], lead, base,
                                          half_width=max(FIRST_HALF_WIDTH * STOP_WIDTH, bound(predicted[key], limits)))
                    search.centre = max(predicted[key], search.floor)
                    chosen.append(search)
                continue
            reference_slews = sorted({reference_slew(constraint, constrained, related)
                                      for _, constrained, related in places})
            figures, misses = references(pool, kit, cell, corner, base, constraint, reference_slews, aux_slew)
            if misses:
                table.misses += [f"{title}: {miss}" for miss in misses]
                continue
            for cell_index, constrained, related in places:
                key = (name, cell_index)
                predicted[key] = interpolate(table.values, slews, constrained, related)
                chosen.append(Search(key, constraint, constrained, related,
                                     figures.get(reference_slew(constraint, constrained, related)),
                                     centre=predicted[key],
                                     half_width=max(FIRST_HALF_WIDTH * STOP_WIDTH, bound(predicted[key], limits)),
                                     floor=STOP_WIDTH if constraint.placement == WIDTH else None))
        if chosen:
            extra = " after a late move" if late else ""
            run_searches(pool, chosen, job_maker(kit, cell, corner, base, aux_slew),
                         f"{cell.name} {title} {corner.name}{extra}")
        searches += chosen

    # A late place without its lead or reference is a failed row
    for key, (constraint, constrained, related, reason) in unplaced.items():
        searches.append(Search(key, constraint, constrained, related, None, error=reason))
        predicted.setdefault(key, interpolate(found[key[0]].values, slews, constrained, related))

    rows = []
    for search in searches:
        name, (row_index, column_index) = search.key
        row = {"corner": corner.name, "table": name, "class": search.constraint.kind, "row": row_index,
               "column": column_index, "constrained_ns": search.constrained_slew * 1e9,
               "related_ns": None if search.related_slew is None else search.related_slew * 1e9,
               "table_ps": predicted[search.key] * 1e12, "direct_ps": None, "error_ps": None, "bound_ps": None,
               "of_bound": None, "trials": len(search.trials), "error": search.error}
        if not search.error:
            row["direct_ps"] = search.value * 1e12
            row["error_ps"] = row["table_ps"] - row["direct_ps"]
            row["bound_ps"] = bound(search.value, limits) * 1e12
            row["of_bound"] = abs(row["error_ps"]) / row["bound_ps"]
        rows.append(row)
    return rows


def unseen_points(pool, kit, cell, corner, base, slews, found, aux_slew, limits):
    return direct_points(pool, kit, cell, corner, base, slews, found, unseen_places, aux_slew, limits,
                         "unseen constraint points")


def class_verdicts(rows, kinds, limits):
    """Worst unseen point of each class against the specification's bound at that point.

    rows are direct_points rows; kinds names every class that must be judged;
    limits is the specification's (percent, floor in s).  The bound of each
    point is taken from its direct value here, not from the row.  A class
    with a failed search, a garbled row or no row fails.
    """
    for row in rows:
        missing = [key for key in ("class", "table", "direct_ps", "error_ps", "error") if key not in row]
        if missing:
            raise SearchError(f"unseen row {row!r} lacks {', '.join(missing)}")
    verdicts = {}
    for kind in sorted({row["class"] for row in rows} | set(kinds)):
        chosen = [row for row in rows if row["class"] == kind]
        verdict = {"class": kind, "worst_ps": None, "bound_ps": None, "table": "", "points": len(chosen),
                   "passed": False}
        verdicts[kind] = verdict
        if not chosen:
            verdict["reason"] = "no unseen point was compared"
            continue
        failed = [row for row in chosen if row["error"] or row["error_ps"] is None or row["direct_ps"] is None]
        if failed:
            verdict["reason"] = f"{failed[0]['table']}: {failed[0]['error'] or 'no direct value'}"
            continue
        judged = [(row, bound(row["direct_ps"] * 1e-12, limits) * 1e12) for row in chosen]
        worst, worst_bound = max(judged, key=lambda pair: abs(pair[0]["error_ps"]) / pair[1])
        verdict.update(worst_ps=worst["error_ps"], bound_ps=worst_bound, table=worst["table"],
                       place=[worst.get("row"), worst.get("column")])
        over = [row for row, limit in judged if abs(row["error_ps"]) > limit]
        if over:
            verdict["reason"] = (f"{len(over)} of {len(chosen)} points over the bound, worst {worst['table']} "
                                 f"cell {worst.get('row')},{worst.get('column')}: {worst['error_ps']:+.3f} ps "
                                 f"against {worst_bound:.3f} ps")
        else:
            verdict["passed"] = True
            verdict["reason"] = ""
    return verdicts


def write_points(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = ["corner", "table", "class", "row", "column", "constrained_ns", "related_ns", "table_ps", "direct_ps",
               "error_ps", "bound_ps", "of_bound", "trials", "error"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)
    return path


# Push-out curve


def push_out_crossing(skews, delays, limit):
    """Skew where the delay, read from the longest skew toward shorter ones, first rises through limit.

    delays holds None where the output did not capture.  The crossing is
    linear between the two sweep points around it; where the capture fails
    outright after a point under the limit, it is the middle of that step.
    """
    if len(skews) != len(delays) or len(skews) < 2:
        raise SearchError(f"a push-out curve needs matching skews and delays, got {len(skews)} and {len(delays)}")
    if not limit > 0:
        raise SearchError(f"push-out limit {limit!r} is not positive")
    curve = sorted(zip(skews, delays), key=lambda pair: pair[0], reverse=True)
    if len({skew for skew, _ in curve}) != len(curve):
        raise SearchError("the sweep repeats a skew")
    longest, longest_delay = curve[0]
    if longest_delay is None or longest_delay > limit:
        raise SearchError(f"the longest skew {longest:.6g} s does not capture within the limit")

    for (long_skew, long_delay), (short_skew, short_delay) in zip(curve, curve[1:]):
        if short_delay is None:
            return (long_skew + short_skew) / 2
        if short_delay > limit:
            return long_skew + (limit - long_delay) * (short_skew - long_skew) / (short_delay - long_delay)
    raise SearchError(f"the sweep down to {curve[-1][0]:.6g} s never crosses the limit")
