# Nearest failure points
import math

import numpy as np

from .yieldmodel import YieldError

# Search limits, by count
DOUBLINGS = 4
HALVINGS = 7
REFINEMENTS = 2
# Central differences of one sigma at z = 0 and of half a sigma at a failure point
FIRST_STEP = 1.0
REFINE_STEP = 0.5
RESOLVED, NOT_RESOLVED = "resolved", "not resolved"
FIRST, STEP = "first", "step"


class PointError(YieldError):
    """A gradient or a search has no figure to work with."""


# Search plumbing
#
# Each search is a generator that yields a list of points to run and receives their figures, one dict of
# {mode: figure} a point, in the same order. A figure is the log settle time, math.inf where the mode failed
# without one (no edge, wrong value), and None where the run failed.


def together(searches):
    """Run several searches side by side, one batch of all their points a round; returns their results."""
    results = [None] * len(searches)
    pending = {}
    for index, search in enumerate(searches):
        try:
            pending[index] = next(search)
        except StopIteration as stop:
            results[index] = stop.value
    while pending:
        order = list(pending)
        figures = yield [point for index in order for point in pending[index]]
        if len(figures) != sum(len(pending[index]) for index in order):
            raise PointError(f"{len(figures)} figures came back for a batch of other size")
        position = 0
        for index in order:
            share = figures[position:position + len(pending[index])]
            position += len(pending[index])
            try:
                pending[index] = searches[index].send(share)
            except StopIteration as stop:
                results[index] = stop.value
                del pending[index]
    return results


def tagged(search, context):
    """A search whose points carry a context, such as the supply, as (context, z)."""
    try:
        points = next(search)
    except StopIteration as stop:
        return stop.value
    while True:
        figures = yield [(context, point) for point in points]
        try:
            points = search.send(figures)
        except StopIteration as stop:
            return stop.value


def drive(search, evaluate):
    """Run a search to its end; evaluate maps a list of points to their figures."""
    try:
        points = next(search)
        while True:
            points = search.send(evaluate(points))
    except StopIteration as stop:
        return stop.value


# Gradient


def gradient(center, step, modes, center_figures=None):
    """Central-difference gradient of each mode's figure at center, with 2·d points (one more for the centre
    where its figures are not given). Where one side has no finite figure, the difference is one-sided from the
    centre; returns ({mode: vector}, {mode: one-sided count}, runs)."""
    center = np.asarray(center, dtype=float)
    points = []
    for index in range(len(center)):
        for sign in (1.0, -1.0):
            point = center.copy()
            point[index] += sign * step
            points.append(point)
    if center_figures is None:
        figures = yield points + [center.copy()]
        center_figures = figures[-1]
        figures = figures[:-1]
        runs = len(points) + 1
    else:
        figures = yield points
        runs = len(points)
    vectors, one_sided = {}, {}
    for mode in modes:
        middle = center_figures.get(mode)
        vector, sided = np.empty(len(center)), 0
        for index in range(len(center)):
            up, down = figures[2 * index].get(mode), figures[2 * index + 1].get(mode)
            good_up, good_down = _finite(up), _finite(down)
            if good_up and good_down:
                vector[index] = (up - down) / (2 * step)
            elif _finite(middle) and (good_up or good_down):
                vector[index] = (up - middle) / step if good_up else (middle - down) / step
                sided += 1
            else:
                raise PointError(f"no {mode} figure on either side of variable {index} at step {step:g}")
        vectors[mode], one_sided[mode] = vector, sided
    return vectors, one_sided, runs


def _finite(value):
    return value is not None and math.isfinite(value)


# Searches along a direction


def _probe(direction, distance, fails):
    figures = yield [distance * direction]
    return fails(figures[0])


def bisect(direction, start, fails, doublings=DOUBLINGS, halvings=HALVINGS):
    """Distance along a unit direction at which fails() turns true, from start: doubled at most `doublings`
    times until a run fails, then halved `halvings` times. The point at distance 0 must pass.

    A search that never fails, or meets a run without a verdict, is not resolved and has no distance."""
    if not start > 0 or not math.isfinite(start):
        raise PointError(f"a search must start at a positive distance, not {start!r}")
    runs, low, high, distance = 0, 0.0, None, start
    for _ in range(doublings + 1):
        verdict = yield from _probe(direction, distance, fails)
        runs += 1
        if verdict is None:
            return {"status": NOT_RESOLVED, "reason": f"no verdict at {distance:.4g} sigma", "runs": runs}
        if verdict:
            high = distance
            break
        low, distance = distance, 2 * distance
    if high is None:
        return {"status": NOT_RESOLVED, "reason": f"no failure up to {low:.4g} sigma ({doublings} doublings)",
                "runs": runs}
    for _ in range(halvings):
        middle = (low + high) / 2
        verdict = yield from _probe(direction, middle, fails)
        runs += 1
        if verdict is None:
            return {"status": NOT_RESOLVED, "reason": f"no verdict at {middle:.4g} sigma", "runs": runs}
        low, high = (low, middle) if verdict else (middle, high)
    return {"status": RESOLVED, "distance": (low + high) / 2, "low": low, "high": high, "runs": runs}


def turn_degrees(first, second):
    """Angle between two directions, in degrees."""
    cosine = float(np.dot(first, second) / (np.linalg.norm(first) * np.linalg.norm(second)))
    return math.degrees(math.acos(min(1.0, max(-1.0, cosine))))


def refine(point, mode, fails, step=REFINE_STEP):
    """One Hasofer-Lind and Rackwitz-Fiessler step: the gradient again at the point, the point projected onto
    its direction, and the distance along that direction found again by bisection."""
    point = np.asarray(point, dtype=float)
    runs = 2 * len(point) + 1
    # Near the failure point a variable can leave no settle time on either side; the step then ends unresolved
    try:
        vectors, one_sided, gradient_runs = yield from gradient(point, step, [mode])
    except PointError as error:
        return {"status": NOT_RESOLVED, "reason": f"no gradient at the point: {error}", "runs": runs}
    vector = vectors[mode]
    length = float(np.linalg.norm(vector))
    if not length > 0:
        return {"status": NOT_RESOLVED, "reason": "the gradient at the point is zero", "runs": gradient_runs}
    direction = vector / length
    start = float(np.dot(direction, point))
    turn = turn_degrees(point, direction)
    if not start > 0:
        return {"status": NOT_RESOLVED, "reason": f"the point projects to {start:.4g} on the new direction",
                "runs": gradient_runs, "turn": turn}
    found = yield from bisect(direction, start, fails)
    found.update(turn=turn, start=start, direction=direction, one_sided=one_sided[mode],
                 runs=found["runs"] + gradient_runs)
    return found


def period_points(logs, vectors, limit, fails, refinements=REFINEMENTS):
    """The failure point of each mode of one period: bisection along its gradient from the linear distance
    (limit - log t0) / |g|, then `refinements` steps for the nearest mode. logs holds log t0 and vectors the
    gradient of each mode; fails(mode) gives the verdict function of a mode. The nominal point must pass."""
    modes = list(vectors)
    found = {}
    for mode in modes:
        length = float(np.linalg.norm(vectors[mode]))
        if not length > 0:
            raise PointError(f"the {mode} gradient is zero")
        linear = (limit - logs[mode]) / length
        if not linear > 0:
            raise PointError(f"the nominal {mode} figure {logs[mode]:.4g} is not below the limit {limit:.4g}")
        found[mode] = {"mode": mode, "linear": linear, "direction": vectors[mode] / length,
                       "gradient_length": length, "steps": []}
    # Points come out as (mode, (part, z)), so that a runner can count each edge's runs
    firsts = yield from together([tagged(tagged(bisect(found[mode]["direction"], found[mode]["linear"], fails(mode)),
                                                FIRST), mode) for mode in modes])
    for mode, first in zip(modes, firsts):
        found[mode]["first"] = first
        found[mode]["runs"] = first["runs"]
    resolved = [mode for mode in modes if found[mode]["first"]["status"] == RESOLVED]
    nearer = min(resolved, key=lambda mode: found[mode]["first"]["distance"]) if resolved else None
    if nearer is not None:
        entry = found[nearer]
        entry["nearer"] = True
        direction, distance = entry["direction"], entry["first"]["distance"]
        for _ in range(refinements):
            step = yield from tagged(tagged(refine(distance * direction, nearer, fails(nearer)), STEP), nearer)
            entry["steps"].append(step)
            entry["runs"] += step["runs"]
            if step["status"] != RESOLVED:
                break
            direction, distance = step["direction"], step["distance"]
    # The point is the last one resolved; a step that is not resolved is reported and leaves it
    for mode in modes:
        entry = found[mode]
        entry["status"] = entry["first"]["status"]
        if entry["status"] == RESOLVED:
            last = [entry["first"]] + [step for step in entry["steps"] if step["status"] == RESOLVED]
            entry["distance"] = last[-1]["distance"]
            entry["point"] = last[-1]["distance"] * last[-1].get("direction", entry["direction"])
    return found


def first_order(distance):
    """Phi(-distance), the first-order figure of a failure point; it ignores the curvature."""
    return 0.5 * math.erfc(distance / math.sqrt(2.0))
