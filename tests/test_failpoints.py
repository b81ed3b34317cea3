# Nearest failure points without ngspice
import math

import numpy as np
import pytest

from fivmin.vddmin import failpoints as fp

D = 136


def say(text):
    print(text, flush=True)


def unit(index, size=D):
    vector = np.zeros(size)
    vector[index] = 1.0
    return vector


def plain(rule):
    """evaluate() of a rule z -> {mode: figure}, for points with or without tags."""
    def evaluate(points):
        found = []
        for point in points:
            while isinstance(point, tuple):
                point = point[1]
            found.append(rule(point))
        return found
    return evaluate


def beyond(limit, mode="fall"):
    return lambda found: None if found[mode] is None else found[mode] > limit


# Bisection


@pytest.mark.parametrize("true, start", [(3.7, 4.01), (6.12, 7.99), (5.0, 1.2), (2.0, 2.0 + 1e-9)])
def test_bisection_finds_a_known_distance_within_the_last_halving(true, start):
    direction = unit(3)
    rule = lambda z: {"fall": float(z[3])}
    found = fp.drive(fp.bisect(direction, start, beyond(true)), plain(rule))
    say(f"true {true}, start {start}: {found['distance']:.5f} in [{found['low']:.5f}, {found['high']:.5f}], "
        f"{found['runs']} runs")
    assert found["status"] == fp.RESOLVED
    assert found["low"] <= true <= found["high"]
    assert abs(found["distance"] - true) <= found["high"] - found["low"]
    assert found["runs"] <= 1 + fp.DOUBLINGS + fp.HALVINGS


def test_a_rule_that_never_fails_within_the_doublings_is_not_resolved():
    direction = unit(0)
    start = 1.0
    # Fails just past the last doubling, 16 times the start
    rule = lambda z: {"fall": float(z[0])}
    found = fp.drive(fp.bisect(direction, start, beyond(16.0 * start + 1e-9)), plain(rule))
    say(f"never fails: {found}")
    assert found["status"] == fp.NOT_RESOLVED and "distance" not in found
    assert found["runs"] == fp.DOUBLINGS + 1
    # At the last doubling itself it is found
    found = fp.drive(fp.bisect(direction, start, beyond(16.0 * start - 1e-9)), plain(rule))
    assert found["status"] == fp.RESOLVED


def test_a_run_without_a_verdict_leaves_the_search_unresolved():
    rule = lambda z: {"fall": None if z[0] > 2.5 else float(z[0])}
    found = fp.drive(fp.bisect(unit(0), 2.0, beyond(3.0)), plain(rule))
    say(f"no verdict: {found}")
    assert found["status"] == fp.NOT_RESOLVED and "distance" not in found


@pytest.mark.parametrize("start", [0.0, -1.0, math.inf, math.nan])
def test_a_search_must_start_at_a_positive_distance(start):
    with pytest.raises(fp.PointError):
        fp.drive(fp.bisect(unit(0), start, beyond(1.0)), plain(lambda z: {"fall": 0.0}))


# Gradient


def test_central_differences_of_a_quadratic_are_exact():
    a = np.linspace(-1, 1, 5)
    rule = lambda z: {"rise": float(a @ z + 0.5 * z @ z), "fall": float(-a @ z)}
    center = np.full(5, 0.3)
    vectors, sided, runs = fp.drive(fp.gradient(center, 0.5, ["rise", "fall"]), plain(rule))
    assert runs == 11 and sided == {"rise": 0, "fall": 0}
    assert np.allclose(vectors["rise"], a + center) and np.allclose(vectors["fall"], -a)


def test_a_side_without_a_figure_gives_a_one_sided_difference_and_none_on_both_sides_fails():
    a = np.array([1.0, 2.0, -0.5])
    # Variable 1 above 0.2 has no edge in the window
    rule = lambda z: {"fall": math.inf if z[1] > 0.2 else float(a @ z)}
    vectors, sided, runs = fp.drive(fp.gradient(np.zeros(3), 0.5, ["fall"], {"fall": 0.0}), plain(rule))
    say(f"one-sided: {vectors['fall']}, {sided}")
    assert runs == 6 and sided == {"fall": 1}
    assert np.allclose(vectors["fall"], a)
    rule = lambda z: {"fall": math.inf if abs(z[1]) > 0.2 else float(a @ z)}
    with pytest.raises(fp.PointError):
        fp.drive(fp.gradient(np.zeros(3), 0.5, ["fall"], {"fall": 0.0}), plain(rule))


# Searches side by side


def test_searches_side_by_side_get_their_own_figures_back():
    rules = [lambda z: {"fall": float(z[0])}, lambda z: {"fall": float(3 * z[0])}]
    calls = []

    def evaluate(points):
        calls.append(len(points))
        return [rules[tag](z) for tag, z in points]
    searches = [fp.tagged(fp.bisect(unit(0, 2), 1.0, beyond(2.0)), 0),
                fp.tagged(fp.bisect(unit(0, 2), 1.0, beyond(2.0)), 1)]
    first, second = fp.drive(fp.together(searches), evaluate)
    say(f"side by side: {first['distance']:.4f}, {second['distance']:.4f}, batches {calls}")
    assert abs(first["distance"] - 2.0) < 0.02 and abs(second["distance"] - 2.0 / 3) < 0.02
    assert max(calls) == 2


# A curved failure region


A = np.zeros(D)
A[0], A[1] = 1.0, 0.3
KAPPA = 0.4
LIMIT = 4.0


def curved(z):
    """Log settle time over the nominal one: linear in z0 and z1, bent in z1."""
    return {"rise": float(0.5 * z[2]), "fall": float(A @ z + 0.5 * KAPPA * z[1] ** 2)}


def nearest():
    """Nearest point of z0 + 0.3 z1 + 0.2 z1² = 4, by a fine scan over z1."""
    z1 = np.linspace(0.0, 4.0, 400001)
    z0 = LIMIT - A[1] * z1 - 0.5 * KAPPA * z1 ** 2
    distance = np.hypot(z0, z1)
    best = int(np.argmin(distance))
    return float(distance[best]), np.array([z0[best], z1[best]])


def test_refinement_moves_the_point_toward_the_nearest_one_by_the_turn_a_hand_calculation_gives():
    vectors, _, _ = fp.drive(fp.gradient(np.zeros(D), 1.0, ["rise", "fall"], {"rise": 0.0, "fall": 0.0}),
                             plain(curved))
    found = fp.drive(fp.period_points({"rise": 0.0, "fall": 0.0}, vectors, LIMIT, lambda mode: beyond(LIMIT, mode)),
                     plain(curved))
    true, point = nearest()
    fall = found["fall"]
    distances = [fall["first"]["distance"]] + [step["distance"] for step in fall["steps"]]
    say(f"curved rule: linear {fall['linear']:.4f}, distances {[round(d, 4) for d in distances]}, turns "
        f"{[round(step['turn'], 3) for step in fall['steps']]}, nearest {true:.4f} at {point}")
    assert fall["nearer"] and not found["rise"].get("nearer")
    assert found["rise"]["status"] == fp.RESOLVED and found["rise"]["distance"] > fall["distance"]
    assert len(fall["steps"]) == fp.REFINEMENTS
    # Each step brings the distance and the point closer to the nearest one
    assert distances[0] > distances[1] > distances[2] >= true - 0.02
    errors = [np.linalg.norm(fall["first"]["distance"] * fall["direction"] - _full(point))]
    errors += [np.linalg.norm(step["distance"] * step["direction"] - _full(point)) for step in fall["steps"]]
    assert errors[0] > errors[1] > errors[2]

    # Turn of the first step by hand: the gradient of the fall figure at the point on the first direction
    start = fall["first"]["distance"] * fall["direction"]
    by_hand = A.copy()
    by_hand[1] += KAPPA * start[1]
    cosine = by_hand @ fall["direction"] / np.linalg.norm(by_hand)
    assert fall["steps"][0]["turn"] == pytest.approx(math.degrees(math.acos(cosine)), abs=1e-6)
    # And of the second step, from the first step's point
    start = fall["steps"][0]["distance"] * fall["steps"][0]["direction"]
    by_hand = A.copy()
    by_hand[1] += KAPPA * start[1]
    cosine = by_hand @ fall["steps"][0]["direction"] / np.linalg.norm(by_hand)
    assert fall["steps"][1]["turn"] == pytest.approx(math.degrees(math.acos(cosine)), abs=1e-6)


def _full(point):
    vector = np.zeros(D)
    vector[:2] = point
    return vector


@pytest.mark.parametrize("rise_limit, nearer", [(3.0, "rise"), (5.0, "fall")])
def test_the_nearer_edge_is_refined_whichever_order_the_edges_come_in(rise_limit, nearer):
    # rise fails beyond z2 = rise_limit, fall beyond z0 = 4.5
    rule = lambda z: {"rise": float(z[2] / rise_limit), "fall": float(z[0] / 4.5)}
    vectors = {"rise": unit(2) / rise_limit, "fall": unit(0) / 4.5}
    found = fp.drive(fp.period_points({"rise": 0.0, "fall": 0.0}, vectors, 1.0, lambda mode: beyond(1.0, mode),
                                      refinements=1), plain(rule))
    other = "fall" if nearer == "rise" else "rise"
    say(f"rise at {rise_limit}: {nearer} {found[nearer]['distance']:.4f}, {other} {found[other]['distance']:.4f}")
    assert found[nearer].get("nearer") and len(found[nearer]["steps"]) == 1
    assert not found[other].get("nearer") and not found[other]["steps"]


def test_a_nominal_point_that_fails_is_never_searched():
    with pytest.raises(fp.PointError):
        fp.drive(fp.period_points({"fall": 4.0}, {"fall": unit(0)}, 4.0, lambda mode: beyond(4.0, mode)),
                 plain(lambda z: {"fall": 4.0}))


@pytest.mark.parametrize("distance, figure", [(3.0, 1.3498980316301e-3), (5.6, 1.0717590258310887e-8)])
def test_first_order_figure(distance, figure):
    assert fp.first_order(distance) == pytest.approx(figure, rel=1e-9)


def test_a_refinement_without_a_gradient_at_the_point_is_not_resolved():
    # Above z0 = 3.9 variable 5 has no settle time on either side of the half-sigma step
    rule = lambda z: {"fall": math.inf if z[0] > 3.9 and abs(z[5]) > 0.1 else float(z[0])}
    found = fp.drive(fp.refine(4.0 * unit(0), "fall", beyond(4.0)), plain(rule))
    say(f"no gradient at the point: {found}")
    assert found["status"] == fp.NOT_RESOLVED and "distance" not in found
    assert "no gradient at the point" in found["reason"] and found["runs"] == 2 * D + 1
