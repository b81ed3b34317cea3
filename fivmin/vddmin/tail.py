# Failure points in the tail
import math
from pathlib import Path

import numpy as np

from ..liberty import characterise
from ..montecarlo import distributions
from ..montecarlo.distributions import NOMINAL, Sample, write_csv
from ..sim import deck, explicit, waveform
from . import deep, estimates, failpoints, yieldmodel
from .failpoints import NOT_RESOLVED, RESOLVED
from .yieldmodel import YieldError

MODES = yieldmodel.EDGES
SUPPLY_STEP = 0.02
DEFAULT_SUPPLIES = 8
MAX_SUPPLIES = 16
# The walk goes on while the first-order figure lies above this share of the Y that the largest N needs; in the
# pilot the sampled Y was 3 to 8 times the first-order figure
WALK_SHARE = 0.01
# Decks watch twice the longest period, so that a gradient at a failure point still sees its edges settle
WINDOW_FACTOR = 2.0
CHECK_SUPPLY = 0.50
CHECK_SAMPLES = 100
SPREAD_BAND = (0.77, 1.30)
MEAN_ERRORS = 3.0
# Seeds of the explicit check samples: a block that no sweep or deep sample uses
EXPLICIT_OFFSET = 20_000_000
NOMINAL_FAILS = "nominal fails"
STATUSES = (RESOLVED, NOT_RESOLVED, NOMINAL_FAILS)
PRINTED = "{:.6g}"
POINTS_FILE, VARIABLES_FILE, CHECKS_FILE = "tail_points.csv", "tail_variables.csv", "tail_checks.csv"
FIRST_ORDER_NOTE = ("Phi(-distance) is the first-order figure of the nearer edge: it ignores the curvature of the "
                    "failure region and is not an estimate of the failure ratio")


def deck_window(periods, unit):
    """Time the decks watch after each capture: WINDOW_FACTOR times the longest period, periods in seconds.

    The window reaches the result key through every capture time, so the order of this arithmetic is part of it."""
    return WINDOW_FACTOR * max(period / unit[1] for period in periods) * unit[1]


def check_supplies(count):
    if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= MAX_SUPPLIES:
        raise YieldError(f"--tail-supplies {count!r} is outside 1 to {MAX_SUPPLIES}")
    return count


def explicit_seed(base, cell, k):
    """Seed of explicit check sample k of a cell, in a block that no sweep or deep sample uses."""
    if not 0 <= k < deep.CELL_STRIDE:
        raise YieldError(f"explicit sample {k} lies outside its seed block")
    return base + EXPLICIT_OFFSET + deep.CELL_STRIDE * distributions.cell_index(cell) + k


# Settle rule


def edge_figure(edge):
    """Log settle time of one capture edge; inf where it fails without one, None where ngspice failed."""
    outcome = edge["outcome"]
    if outcome in (waveform.PASS, waveform.LATE):
        if edge["settle"] is None or not edge["settle"] > 0:
            raise YieldError(f"a {outcome} {edge['out_dir']} edge without a positive settle time")
        return math.log(edge["settle"])
    if outcome in (waveform.WRONG, waveform.NO_EDGE):
        return math.inf
    if outcome == waveform.ERROR:
        return None
    raise YieldError(f"unknown outcome {outcome!r}")


def figures(result):
    """{edge: log settle time} of one run of the settle rule."""
    if result["status"] != "ok":
        return {mode: None for mode in MODES}
    found = {edge["out_dir"]: edge_figure(edge) for edge in result["figures"]["captures"]}
    if sorted(found) != sorted(MODES):
        raise YieldError(f"{result.get('name', 'a run')}: edges {sorted(found)}, not one rise and one fall")
    return found


def settle_limit(cell, period):
    """The settle rule's limit at period T: T for a flop, T/2 for a latch, which is open half the period."""
    kind = cell.state_group.get("kind")
    if kind == "ff":
        return period
    if kind == "latch":
        return period / 2
    raise YieldError(f"{cell.name} is neither a flop nor a latch, so the settle rule has no limit for it")


def fails_at(limit):
    """Verdict function of each mode at a log limit: True beyond it, None without a figure."""
    def for_mode(mode):
        def verdict(found):
            value = found[mode]
            return None if value is None else value > limit
        return verdict
    return for_mode


class Runner:
    """Runs the points of the searches as explicit decks, one supply a context, and counts runs and CPU s."""

    def __init__(self, pool, kit, cell, copies, window):
        self.pool, self.kit, self.cell, self.copies, self.window = pool, kit, cell, copies, window
        self.bases, self.counts = {}, {}

    def corner(self, supply):
        return deck.Corner(supply, self.kit.header.nom_temperature)

    def base(self, supply):
        if supply not in self.bases:
            self.bases[supply] = characterise.timebase(self.pool, self.kit, self.corner(supply))
        return self.bases[supply]

    def job(self, supply, z, label):
        return distributions.explicit_job(self.kit, self.cell, self.corner(supply), self.base(supply), self.window,
                                          z, self.window, self.copies, label)

    def run(self, jobs, title, tags):
        results = self.pool.run(jobs, title=title, quiet=len(jobs) < 20)
        for tag, result in zip(tags, results):
            runs, cpu = self.counts.get(tag, (0, 0.0))
            self.counts[tag] = (runs + 1, cpu + (result.get("cpu_s") or 0.0))
        return results

    def evaluate(self, title):
        """The evaluate function of failpoints.drive: points are ((supply, tag...), z) or nested tags."""
        def evaluate(points):
            jobs, tags = [], []
            for context, inner in points:
                supply, tag = context[0], context
                while isinstance(inner, tuple):
                    tag, inner = tag + (inner[0],), inner[1]
                jobs.append(self.job(supply, inner, "point"))
                tags.append(tag)
            return [figures(result) for result in self.run(jobs, title, tags)]
        return evaluate

    def spent(self, match):
        """(runs, CPU s) of every tag that starts with match."""
        chosen = [value for tag, value in self.counts.items() if tag[:len(match)] == match]
        return sum(runs for runs, _ in chosen), sum(cpu for _, cpu in chosen)


# Checks of the variables


def printed(value, scale):
    return PRINTED.format(value / scale)


def zero_check(runner, supply, unit):
    """z = 0 against the kit's mos_tt section at one supply: settle time and delay of each edge, to the printed
    digit. Returns (rows, the z = 0 figures)."""
    corner = runner.corner(supply)
    nominal = distributions.sample_job(runner.kit, runner.cell, corner, runner.base(supply), runner.window,
                                       Sample(None, None), runner.window)
    zero = runner.job(supply, np.zeros(len(explicit.variable_names(runner.kit.netlist, runner.cell.name))), "z = 0")
    results = runner.run([nominal, zero], f"{runner.cell.name} tail check of z = 0 {corner.name}",
                         [(supply, "checks")] * 2)
    for result in results:
        if result["status"] != "ok":
            raise YieldError(f"z = 0 check at {supply:.2f} V: {result['name']}: {result['message']}")
    return zero_rows(results[0]["figures"]["captures"], results[1]["figures"]["captures"], supply, unit), \
        figures(results[1])


def zero_rows(kit_edges, zero_edges, supply, unit):
    """Settle time and delay of each edge at z = 0 against mos_tt, equal when printed to PRINTED."""
    edges = [{edge["out_dir"]: edge for edge in found} for found in (kit_edges, zero_edges)]
    rows = []
    for mode in MODES:
        for figure in ("settle", "delay"):
            kit_value, zero_value = (found.get(mode, {}).get(figure) for found in edges)
            if kit_value is None or zero_value is None:
                raise YieldError(f"z = 0 check at {supply:.2f} V: no {mode} {figure} time to compare")
            kit_text, zero_text = printed(kit_value, unit[1]), printed(zero_value, unit[1])
            rows.append({"check": "z = 0", "supply_v": supply, "edge": mode, "figure": f"{figure} {unit[0]}",
                         "explicit": float(zero_text), "reference": float(kit_text), "bound": "printed digits",
                         "passed": zero_text == kit_text})
    return rows


def settle_values(rows, cell, supply, edge):
    return np.array([row["settle"] for row in rows
                     if row["cell"] == cell and estimates.supply_key(row["supply_v"]) == estimates.supply_key(supply)
                     and row["sample"] != NOMINAL and row["edge"] == edge
                     and row["outcome"] in distributions.MEASURED and row["settle"] is not None])


def spread_rows(explicit_values, sweep_values, supply, unit):
    """Sigma over mean of the settle time, explicit against the sweep, inside the 99 % band; means within three
    standard errors of their difference."""
    rows = []
    for mode in MODES:
        first, second = explicit_values[mode], sweep_values[mode]
        if len(first) < 2 or len(second) < 2:
            raise YieldError(f"spread check at {supply:.2f} V: {len(first)} explicit and {len(second)} sweep "
                             f"{mode} settle times, too few to compare")
        mean_x, mean_s = float(np.mean(first)), float(np.mean(second))
        sd_x, sd_s = float(np.std(first, ddof=1)), float(np.std(second, ddof=1))
        ratio = (sd_x / mean_x) / (sd_s / mean_s)
        error = math.sqrt(sd_x ** 2 / len(first) + sd_s ** 2 / len(second))
        rows.append({"check": "spread", "supply_v": supply, "edge": mode, "figure": "settle sigma over mean",
                     "explicit": sd_x / mean_x, "reference": sd_s / mean_s,
                     "bound": f"ratio {ratio:.4g} inside {SPREAD_BAND[0]:g} to {SPREAD_BAND[1]:g}",
                     "passed": SPREAD_BAND[0] <= ratio <= SPREAD_BAND[1]})
        rows.append({"check": "spread", "supply_v": supply, "edge": mode, "figure": f"settle mean {unit[0]}",
                     "explicit": mean_x, "reference": mean_s,
                     "bound": f"difference {abs(mean_x - mean_s):.4g} within {MEAN_ERRORS:g} standard errors "
                              f"({MEAN_ERRORS * error:.4g})",
                     "passed": abs(mean_x - mean_s) <= MEAN_ERRORS * error})
    return rows


def spread_check(runner, samples, supply, base_seed, count, unit):
    """count explicit samples at one supply against the sweep's samples there."""
    cell = runner.cell.name
    size = len(explicit.variable_names(runner.kit.netlist, cell))
    seeds = [explicit_seed(base_seed, cell, k) for k in range(count)]
    jobs = [runner.job(supply, explicit.draw(seed, size), f"check sample {k} seed {seed}")
            for k, seed in enumerate(seeds)]
    runner.pool.say(f"tail check {cell}: {count} explicit samples at {supply:.2f} V, NumPy seeds {seeds[0]} to "
                    f"{seeds[-1]}, against the sweep's samples there")
    results = runner.run(jobs, f"{cell} tail check of the variables {runner.corner(supply).name}",
                         [(supply, "checks")] * len(jobs))
    values = {mode: [] for mode in MODES}
    for result in results:
        if result["status"] != "ok":
            raise YieldError(f"spread check at {supply:.2f} V: {result['name']}: {result['message']}")
        for mode, value in figures(result).items():
            if value is None:
                raise YieldError(f"spread check at {supply:.2f} V: {result['name']} has no {mode} verdict")
            if math.isfinite(value):
                values[mode].append(math.exp(value) / unit[1])
    sweep = {mode: settle_values(samples, cell, supply, mode) for mode in MODES}
    # A sample that captures the wrong value or has no edge has no settle time, on either side
    runner.pool.say(f"  spread check at {supply:.2f} V: settle times of " + ", ".join(
        f"{mode} {len(values[mode])} of {count} explicit and {len(sweep[mode])} sweep samples" for mode in MODES))
    return spread_rows({mode: np.array(found) for mode, found in values.items()}, sweep, supply, unit)


# Walk over supplies


def starts(records, cell):
    """{period: its deep supply} of the checked periods, from the sweep's counts."""
    chosen, unchecked = deep.deep_supplies(deep.counts_from_records(records, cell))
    return {period: item["supply"] for item in chosen for period in item["periods"]}, unchecked


def walk_goes_on(entry, need):
    """Whether a period's walk goes on above a supply: while the nearer edge's first-order figure lies above
    WALK_SHARE of the Y that the largest N needs. A supply without a resolved point ends it."""
    if entry is None:
        return False
    return failpoints.first_order(entry["distance"]) > WALK_SHARE * need


def gradients(runner, supplies, zero_figures, cell):
    """{supply: ({edge: gradient}, {edge: log t0})} of the log settle time at z = 0, one sigma central differences."""
    size = len(explicit.variable_names(runner.kit.netlist, cell))
    searches = [failpoints.tagged(failpoints.gradient(np.zeros(size), failpoints.FIRST_STEP, MODES,
                                                      zero_figures[supply]), (supply, "gradient"))
                for supply in supplies]
    found = failpoints.drive(failpoints.together(searches), runner.evaluate(f"{cell} tail gradient"))
    return {supply: vectors for supply, (vectors, _, _) in zip(supplies, found)}


def point_rows(cell, supply, period, found, zero, vectors, log_sigma, runner, unit):
    """One row per edge of a period (in the header's unit) at a supply, and the variables of each resolved point."""
    rows = []
    gradient_runs, gradient_cpu = runner.spent((supply, "gradient"))
    for mode in MODES:
        entry = found.get(mode) if found else None
        row = {"cell": cell, "supply_v": supply, "period_ns": period, "edge": mode,
               "status": NOMINAL_FAILS if entry is None else entry["status"],
               "nearer": bool(entry and entry.get("nearer")),
               "nominal_settle": math.exp(zero[mode]) / unit[1] if zero[mode] is not None
               and math.isfinite(zero[mode]) else None,
               "gradient_length": float(np.linalg.norm(vectors[mode])) if vectors else None,
               "log_sigma": log_sigma.get(mode), "linear_distance": None, "distance_first": None,
               "distance_step1": None, "turn_step1": None, "distance_step2": None, "turn_step2": None,
               "distance": None, "first_order": None, "one_sided": None, "runs": 0, "cpu_s": 0.0,
               "gradient_runs": gradient_runs, "gradient_cpu_s": gradient_cpu, "reason": "", "point": None}
        if entry is not None:
            row["linear_distance"] = entry["linear"]
            first = entry["first"]
            row["distance_first"] = first.get("distance")
            reasons = [f"first search: {first['reason']}"] if first["status"] != RESOLVED else []
            for number, step in enumerate(entry["steps"], start=1):
                row[f"distance_step{number}"] = step.get("distance")
                row[f"turn_step{number}"] = step.get("turn")
                if step["status"] != RESOLVED:
                    reasons.append(f"step {number}: {step['reason']}")
            if entry["steps"]:
                row["one_sided"] = sum(step.get("one_sided", 0) for step in entry["steps"])
            if entry["status"] == RESOLVED:
                row["distance"] = entry["distance"]
                row["first_order"] = failpoints.first_order(entry["distance"])
                row["point"] = entry["point"]
            row["reason"] = "; ".join(reasons)
            row["runs"], row["cpu_s"] = runner.spent((supply, period, mode))
        else:
            row["reason"] = "the nominal sample fails the period, so the sweep's count stands"
        rows.append(row)
    return rows


def supply_of(state, period):
    return estimates.supply_key(state[period]["supply"])


def walk(runner, samples, cell, begin, periods, need, count, unit):
    """Failure points of each checked period from its deep supply upward, SUPPLY_STEP apart."""
    sigmas = estimates.log_settles(samples, cell)
    state = {period: {"supply": begin[period], "visited": 0} for period in periods}
    zero_figures, vectors, checks, rows = {}, {}, [], []
    active = list(periods)
    while active:
        supplies = sorted({supply_of(state, period) for period in active})
        fresh = [supply for supply in supplies if supply not in zero_figures]
        for supply in fresh:
            found, zero_figures[supply] = zero_check(runner, supply, unit)
            checks += found
            missed = [row for row in found if not row["passed"]]
            if missed:
                return rows, checks, f"z = 0 differs from mos_tt at {supply:.2f} V ({_check_text(missed[0])})"
        # A gradient only where some period's nominal sample passes
        limits = {period: math.log(settle_limit(runner.cell, period * unit[1])) for period in active}
        passes = {period: all(zero_figures[supply_of(state, period)][mode] is not None
                              and zero_figures[supply_of(state, period)][mode] < limits[period] for mode in MODES)
                  for period in active}
        wanted = sorted({supply_of(state, period) for period in active if passes[period]} - set(vectors))
        vectors.update(gradients(runner, wanted, zero_figures, cell))
        for supply in wanted:
            runs, cpu = runner.spent((supply, "gradient"))
            sweep = {mode: sigmas.get((supply, mode), (None, None))[1] for mode in MODES}
            runner.pool.say(f"  {supply:.2f} V gradient: " + ", ".join(
                f"{mode} |g| {np.linalg.norm(vectors[supply][mode]):.4f} against the sweep's log-sigma "
                + ("(no sweep samples)" if sweep[mode] is None else f"{sweep[mode]:.4f}") for mode in MODES)
                + f"; {runs} runs, {cpu:.0f} CPU s")

        # Searches of every active period, side by side
        searches, order = [], []
        for period in active:
            supply, limit = supply_of(state, period), limits[period]
            if not passes[period]:
                order.append((period, supply, None))
                continue
            searches.append(failpoints.tagged(failpoints.period_points(zero_figures[supply], vectors[supply], limit,
                                                                       fails_at(limit)), (supply, period)))
            order.append((period, supply, len(searches) - 1))
        found = failpoints.drive(failpoints.together(searches), runner.evaluate(f"{cell} tail points"))

        still = []
        for period, supply, index in order:
            entries = None if index is None else found[index]
            sweep = {mode: sigmas.get((supply, mode), (None, None))[1] for mode in MODES}
            new = point_rows(cell, supply, period, entries, zero_figures[supply], vectors.get(supply), sweep, runner,
                             unit)
            rows += new
            for row in new:
                runner.pool.say(f"  {supply:.2f} V, T = {period:g} {unit[0]}, {row['edge']}: " + describe(row))
            state[period]["visited"] += 1
            nearer = next((entries[mode] for mode in MODES if entries and entries[mode].get("nearer")), None)
            if index is not None and not walk_goes_on(nearer, need):
                continue
            if state[period]["visited"] >= count:
                runner.pool.say(f"  T = {period:g} {unit[0]}: the walk stops at its limit of {count} "
                                f"suppl{'y' if count == 1 else 'ies'}")
                continue
            state[period]["supply"] = supply + SUPPLY_STEP
            still.append(period)
        active = still
    return rows, checks, None


def _check_text(row):
    return f"{row['edge']} {row['figure']}: {row['explicit']:.6g} against {row['reference']:.6g}, {row['bound']}"


def step_text(row, number):
    """Distance and turn of one refinement step of a row, or nothing where the step did not run."""
    distance, turn = row[f"distance_step{number}"], row[f"turn_step{number}"]
    if distance is None and turn is None:
        return ""
    return ("not resolved" if distance is None else f"{distance:.3f}") + ("" if turn is None else f" ({turn:.1f} deg)")


def describe(row):
    """One line of a point row."""
    if row["status"] == NOMINAL_FAILS:
        return "nominal sample fails, not sampled"
    parts = [f"linear {row['linear_distance']:.3f}"]
    parts.append("first " + ("not resolved" if row["distance_first"] is None else f"{row['distance_first']:.3f}"))
    for number in (1, 2):
        text = step_text(row, number)
        if text:
            parts.append(f"step {number} {text}")
    if row["first_order"] is not None:
        parts.append(f"Phi(-d) {row['first_order']:.3g}")
    parts.append(f"{row['runs']} runs, {row['cpu_s']:.0f} CPU s")
    if row["reason"]:
        parts.append(row["reason"])
    return ", ".join(parts)


# Files


POINT_COLUMNS = ("cell", "supply_v", "period_ns", "edge", "status", "nearer", "nominal_settle", "gradient_length",
                 "log_sigma", "linear_distance", "distance_first", "distance_step1", "turn_step1", "distance_step2",
                 "turn_step2", "distance", "first_order", "one_sided", "runs", "cpu_s", "gradient_runs",
                 "gradient_cpu_s", "reason")
POINT_FLOATS = ("supply_v", "period_ns", "nominal_settle", "gradient_length", "log_sigma", "linear_distance",
                "distance_first", "distance_step1", "turn_step1", "distance_step2", "turn_step2", "distance",
                "first_order", "cpu_s", "gradient_cpu_s")
POINT_WHOLE = ("one_sided", "runs", "gradient_runs")
VARIABLE_COLUMNS = ("cell", "supply_v", "period_ns", "edge", "variable", "z")
CHECK_COLUMNS = ("cell", "check", "supply_v", "edge", "figure", "explicit", "reference", "bound", "passed")


def _point_header(unit):
    return [f"{name}_{unit}" if name == "nominal_settle" else name for name in POINT_COLUMNS]


def write_points(path, rows, unit):
    table = [[("yes" if row[name] else "no") if name == "nearer" else row[name] for name in POINT_COLUMNS]
             for row in rows]
    return write_csv(path, _point_header(unit), table, f"{distributions.FOOTER} {len(table)}\n")


def _lines(path, what):
    try:
        return distributions.read_counted(path, what)
    except distributions.MonteCarloError as error:
        raise YieldError(str(error)) from None


def _table(path, names, what):
    lines = _lines(path, what)
    try:
        return distributions.read_csv(path, names, what, lines=lines)
    except distributions.MonteCarloError as error:
        raise YieldError(str(error)) from None


def read_points(path, unit):
    """Rows of tail_points.csv; a missing, cut or garbled file is an error, and so is a row whose status and
    distances disagree."""
    rows, seen = [], set()
    for where, fields in _table(path, _point_header(unit), "tail points"):
        row = dict(zip(POINT_COLUMNS, fields))
        for name in POINT_FLOATS:
            row[name] = estimates.parse_float(row[name], where, allow_empty=True)
        for name in POINT_WHOLE:
            try:
                row[name] = None if row[name] == "" else int(row[name])
            except ValueError:
                raise YieldError(f"{where}: {name} {row[name]!r} is not a whole number") from None
        if row["status"] not in STATUSES or row["edge"] not in MODES or row["nearer"] not in ("yes", "no"):
            raise YieldError(f"{where}: status {row['status']!r}, edge {row['edge']!r} or nearer "
                             f"{row['nearer']!r} is not known")
        row["nearer"] = row["nearer"] == "yes"
        if row["supply_v"] is None or row["period_ns"] is None:
            raise YieldError(f"{where}: no supply or period")
        resolved = row["status"] == RESOLVED
        if resolved != (row["distance"] is not None) or resolved != (row["first_order"] is not None):
            raise YieldError(f"{where}: status {row['status']} does not fit its distance and first-order figure")
        if resolved and not (row["distance"] > 0 and estimates.stored_agrees(
                row["first_order"], estimates.as_stored(failpoints.first_order(row["distance"])))):
            raise YieldError(f"{where}: the first-order figure does not follow from the distance")
        if row["status"] != NOMINAL_FAILS and row["linear_distance"] is None:
            raise YieldError(f"{where}: a searched edge without its linear distance")
        key = (row["cell"], row["supply_v"], row["period_ns"], row["edge"])
        if key in seen:
            raise YieldError(f"{where}: a second row of {key}")
        seen.add(key)
        rows.append(row)
    if not rows:
        raise YieldError(f"{path}: no rows")
    return rows


def write_variables(path, rows, names):
    table = []
    for row in rows:
        if row["point"] is None:
            continue
        table += [[row["cell"], row["supply_v"], row["period_ns"], row["edge"], name, explicit.z_text(value)]
                  for name, value in zip(names, row["point"])]
    return write_csv(path, VARIABLE_COLUMNS, table, f"{distributions.FOOTER} {len(table)}\n")


def read_variables(path):
    """{(cell, supply, period, edge): [(variable, z)]} of tail_variables.csv; a missing, cut or garbled file is an
    error, and so is a variable given twice for one point."""
    points = {}
    for where, fields in _table(path, VARIABLE_COLUMNS, "tail variables"):
        cell, supply, period, edge, name, value = fields
        key = (cell, estimates.parse_float(supply, where), estimates.parse_float(period, where), edge)
        if edge not in MODES or ":" not in name:
            raise YieldError(f"{where}: edge {edge!r} or variable {name!r} is garbled")
        found = points.setdefault(key, [])
        if any(known == name for known, _ in found):
            raise YieldError(f"{where}: variable {name} given twice for one point")
        found.append((name, estimates.parse_float(value, where)))
    return points


def write_checks(path, rows, cell):
    table = [[cell, row["check"], row["supply_v"], row["edge"], row["figure"], row["explicit"], row["reference"],
              row["bound"], "yes" if row["passed"] else "no"] for row in rows]
    return write_csv(path, CHECK_COLUMNS, table, f"{distributions.FOOTER} {len(table)}\n")


def read_checks(path):
    rows = []
    for where, fields in _table(path, CHECK_COLUMNS, "tail checks"):
        row = dict(zip(CHECK_COLUMNS, fields))
        for name in ("supply_v", "explicit", "reference"):
            row[name] = estimates.parse_float(row[name], where)
        if row["check"] not in ("z = 0", "spread") or row["passed"] not in ("yes", "no") or row["edge"] not in MODES:
            raise YieldError(f"{where}: check {row['check']!r}, edge {row['edge']!r} or verdict {row['passed']!r} "
                             f"is not known")
        row["passed"] = row["passed"] == "yes"
        rows.append(row)
    if not rows:
        raise YieldError(f"{path}: no rows")
    return rows


# Leading variables


def leading(variables, count=5):
    """The count variables with the largest share z² / |z|² of a failure point: (device, parameter, sign, share)."""
    total = sum(value ** 2 for _, value in variables)
    if not total > 0:
        raise YieldError("a failure point at z = 0 has no leading variable")
    ranked = sorted(variables, key=lambda item: (-abs(item[1]), item[0]))[:count]
    found = []
    for name, value in ranked:
        device, variable = name.split(":", 1)
        parameter = explicit.PARAMETERS.get(variable)
        if parameter is None:
            raise YieldError(f"variable {name} names no kit parameter")
        found.append((device, parameter, "+" if value > 0 else "-", value ** 2 / total))
    return found


def leading_text(variables, count=5):
    return ", ".join(f"{device} {parameter} {sign} ({100 * share:.0f} %)"
                     for device, parameter, sign, share in leading(variables, count))


# Whole run


def run(pool, kit, cell, records, samples, periods, flops_list, target, build, count=DEFAULT_SUPPLIES,
        check_supply=CHECK_SUPPLY):
    """Checks of the explicit variables, then the failure points of each checked period's walk; writes and reads
    back tail_checks.csv, tail_points.csv and tail_variables.csv. A failed check stops the run."""
    check_supplies(count)
    unit = distributions.time_unit(kit.header)
    out = Path(build) / "yield"
    copies = explicit.write_copies(kit, build)
    names = explicit.variable_names(kit.netlist, cell.name)
    _, base_seed = estimates.sweep_shape(samples, cell.name)
    begin, unchecked = starts(records, cell.name)
    for period, reason in sorted(unchecked.items(), reverse=True):
        pool.say(f"tail points {cell.name}: T = {period:g} {unit[0]} not walked: {reason}")
    if not begin:
        raise YieldError(f"{cell.name}: no checked period has a deep supply, so the tail has no walk")
    need = yieldmodel.allowed_ratio(target, max(flops_list))
    window = deck_window(periods, unit)
    runner = Runner(pool, kit, cell, copies, window)
    pool.say(f"tail points {cell.name}: {len(names)} variables, decks watch {window / unit[1]:g} {unit[0]}; walks "
             + "; ".join(f"T = {period:g} {unit[0]} from {supply:.2f} V" for period, supply in sorted(begin.items()))
             + f"; each goes on while Phi(-d) > {WALK_SHARE:g} x {need:.3g}, at most {count} supplies")

    # Checks of the variables before any use
    checks, _ = zero_check(runner, check_supply, unit)
    checks += spread_check(runner, samples, check_supply, base_seed, CHECK_SAMPLES, unit)
    stop = next((row for row in checks if not row["passed"]), None)
    if stop is None:
        rows, more, reason = walk(runner, samples, cell.name, begin, sorted(begin), need, count, unit)
        checks += more
    else:
        rows, reason = [], f"the explicit variables miss a check at {stop['supply_v']:.2f} V ({_check_text(stop)})"
    for row in checks:
        pool.say(f"  check {row['check']} {row['supply_v']:.2f} V {_check_text(row)}: "
                 f"{'passed' if row['passed'] else 'MISSED'}")
    found = read_checks(write_checks(out / CHECKS_FILE, checks, cell.name))
    if reason is not None:
        pool.say("  runs before the stop: " + ", ".join(f"{part} {runs} runs {cpu:.0f} CPU s"
                                                      for part, (runs, cpu) in costs(runner).items()))
        raise YieldError(f"{cell.name}: tail run stopped: {reason}")
    write_variables(out / VARIABLES_FILE, rows, names)
    points = read_points(write_points(out / POINTS_FILE, rows, unit[0]), unit[0])
    variables = read_variables(out / VARIABLES_FILE)
    return points, variables, found, costs(runner)


def costs(runner):
    """{part: (runs, CPU s)} of the checks, the gradients at z = 0, the first searches and the refinement steps."""
    parts = {"checks": (0, 0.0), "gradients": (0, 0.0), "first searches": (0, 0.0), "refinement steps": (0, 0.0)}
    for tag, (runs, cpu) in runner.counts.items():
        if tag[1] == "checks":
            part = "checks"
        elif tag[1] == "gradient":
            part = "gradients"
        elif len(tag) == 4 and tag[3] in (failpoints.FIRST, failpoints.STEP):
            part = "first searches" if tag[3] == failpoints.FIRST else "refinement steps"
        else:
            raise YieldError(f"a run with the tag {tag!r} belongs to no part")
        parts[part] = (parts[part][0] + runs, parts[part][1] + cpu)
    return parts
