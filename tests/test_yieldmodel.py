# Yield of N units
import math

import pytest

from fivmin.vddmin import yieldmodel
from fivmin.vddmin.yieldmodel import YieldError


def say(text):
    print(text, flush=True)


def test_sotb_example_of_ten_units():
    # The SOTB ring-oscillator study: a failure ratio of 0.072 gives about 47.3 % for ten units
    value = yieldmodel.design_yield(0.072, 10)
    say(f"yield of 10 units at a failure ratio of 0.072: {100 * value:.2f} % (study: about 47.3 %)")
    # 0.928 ** 10 = 0.47374; the study rounds it down to 47.3 %
    assert abs(value - 0.473) < 1e-3
    assert value == pytest.approx(0.928 ** 10, rel=1e-12)


def test_yield_by_hand():
    # 0.9 ** 3 = 0.729 and one unit keeps its own ratio
    assert yieldmodel.design_yield(0.1, 3) == pytest.approx(0.729, rel=1e-12)
    assert yieldmodel.design_yield(0.25, 1) == pytest.approx(0.75, rel=1e-12)
    assert yieldmodel.design_yield(0.0, 10**6) == 1.0
    assert yieldmodel.design_yield(1.0, 1) == 0.0


def test_small_ratio_keeps_its_digits():
    # (1 - 1e-9) ** 1e6 = exp(-1e-3 - 5e-13) to 12 digits
    value = yieldmodel.design_yield(1e-9, 10**6)
    say(f"yield of a million units at 1e-9: {value:.15f}")
    assert value == pytest.approx(math.exp(-1e-3), rel=1e-11)


def test_more_units_lower_yield():
    low, high = yieldmodel.design_yield(0.01, 10), yieldmodel.design_yield(0.01, 11)
    assert high < low


@pytest.mark.parametrize("target, units", [(0.99, 1), (0.99, 1000), (0.9, 10**6), (0.5, 7)])
def test_allowed_ratio_is_the_inverse(target, units):
    ratio = yieldmodel.allowed_ratio(target, units)
    say(f"target {target} over {units} units allows a failure ratio of {ratio:.6g}")
    assert yieldmodel.design_yield(ratio, units) == pytest.approx(target, rel=1e-12)


def test_allowed_ratio_by_hand():
    # One unit at 99 % may fail 1 % of the time; ten units at 0.9 ** 10 may fail 10 %
    assert yieldmodel.allowed_ratio(0.99, 1) == pytest.approx(0.01, rel=1e-12)
    assert yieldmodel.allowed_ratio(0.9 ** 10, 10) == pytest.approx(0.1, rel=1e-12)


@pytest.mark.parametrize("ratio", [-1e-12, 1.0 + 1e-12, float("nan"), "0.1", None, True])
def test_ratio_out_of_range_fails(ratio):
    with pytest.raises(YieldError):
        yieldmodel.design_yield(ratio, 10)


@pytest.mark.parametrize("units", [0, -1, 2.5, "10", None, True])
def test_unit_count_out_of_range_fails(units):
    with pytest.raises(YieldError):
        yieldmodel.design_yield(0.1, units)
    with pytest.raises(YieldError):
        yieldmodel.allowed_ratio(0.9, units)


@pytest.mark.parametrize("target", [0.0, 1.0, -0.5, 1.5, float("nan"), None])
def test_target_out_of_range_fails(target):
    with pytest.raises(YieldError):
        yieldmodel.allowed_ratio(target, 10)


# --------------------------------------------------------------------------
# Clopper-Pearson interval


def binomial_at_most(k, n, p):
    return sum(math.comb(n, i) * p ** i * (1 - p) ** (n - i) for i in range(k + 1))


def test_interval_at_zero_of_hundred_by_hand():
    # No failure: the upper limit solves (1 - p)^100 = 0.025, so p = 1 - 0.025^(1/100) = 0.036217
    low, high = yieldmodel.clopper_pearson(0, 100)
    say(f"0 of 100: {low:.6f} to {high:.6f} (by hand 0 to 0.036217)")
    assert low == 0.0
    assert high == pytest.approx(0.036217, abs=1e-6)
    assert yieldmodel.resolution(100) == high


def test_interval_at_twelve_of_hundred_by_hand():
    # 12 of 100: P(X >= 12; p_low) = 0.025 and P(X <= 12; p_high) = 0.025 from the binomial sums,
    # which give 0.06357 and 0.20024
    low, high = yieldmodel.clopper_pearson(12, 100)
    say(f"12 of 100: {low:.5f} to {high:.5f} (by hand 0.06357 to 0.20024)")
    assert low == pytest.approx(0.06357, abs=1e-5)
    assert high == pytest.approx(0.20024, abs=1e-5)
    assert 1 - binomial_at_most(11, 100, low) == pytest.approx(0.025, abs=1e-9)
    assert binomial_at_most(12, 100, high) == pytest.approx(0.025, abs=1e-9)


def test_interval_at_all_failed():
    low, high = yieldmodel.clopper_pearson(100, 100)
    assert high == 1.0
    assert low == pytest.approx(0.025 ** (1 / 100), rel=1e-9)


@pytest.mark.parametrize("failed, total", [(-1, 100), (101, 100), (0, 0), (1.5, 10), (None, 10), (3, "10"), (True, 10)])
def test_interval_refuses_bad_counts(failed, total):
    with pytest.raises(YieldError):
        yieldmodel.clopper_pearson(failed, total)


# --------------------------------------------------------------------------
# Gaussian tail and combined edges


def test_gaussian_tail_by_hand():
    # Rise: mean 8 ns, sigma 1 ns; fall: mean 9 ns, sigma 0.5 ns; T = 10 ns puts both 2 sigma out.
    # Q(2) = 0.0227501, so Y = 1 - (1 - 0.0227501)^2 = 0.0449827
    log_ratio = yieldmodel.gaussian_log_ratio({"rise": (8.0, 1.0), "fall": (9.0, 0.5)}, 10.0)
    say(f"Gaussian tail at 2 sigma on both edges: {math.exp(log_ratio):.7f} (by hand 0.0449827)")
    assert math.exp(log_ratio) == pytest.approx(0.0449827, abs=1e-7)


def test_gaussian_tail_one_edge_dominates():
    # Rise 2 sigma out, fall 10 sigma out: the rise alone, 0.0227501
    log_ratio = yieldmodel.gaussian_log_ratio({"rise": (8.0, 1.0), "fall": (5.0, 0.5)}, 10.0)
    assert math.exp(log_ratio) == pytest.approx(0.0227501, abs=1e-7)


def test_gaussian_tail_far_out_keeps_its_log():
    # 50 sigma: Q(50) = 2.1e-545, far below float range; its log is -1254.8
    log_ratio = yieldmodel.gaussian_log_ratio({"rise": (0.0, 1.0), "fall": (-100.0, 1.0)}, 50.0)
    say(f"log of the tail at 50 sigma: {log_ratio:.2f}")
    assert log_ratio == pytest.approx(-1254.8, abs=0.1)
    assert yieldmodel.probit_of_log(log_ratio) == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("edges", [
    {"rise": (8.0, 1.0)},
    {"rise": (8.0, 1.0), "fall": (9.0, 0.0)},
    {"rise": (8.0, None), "fall": (9.0, 0.5)},
    {"rise": (float("nan"), 1.0), "fall": (9.0, 0.5)},
])
def test_gaussian_tail_refuses_bad_statistics(edges):
    with pytest.raises(YieldError):
        yieldmodel.gaussian_log_ratio(edges, 10.0)


# --------------------------------------------------------------------------
# Log-normal tail


def test_lognormal_tail_by_hand():
    # Rise: m = ln 100 - 0.4, s = 0.2; fall: m = ln 100 - 0.3, s = 0.1; T = 100 ns puts them 2 and 3 sigma out.
    # Q(2) = 0.0227501, Q(3) = 0.0013499, so Y = 1 - 0.9772499 x 0.9986501 = 0.0240693
    edges = {"rise": (math.log(100.0) - 0.4, 0.2), "fall": (math.log(100.0) - 0.3, 0.1)}
    ratio = math.exp(yieldmodel.lognormal_log_ratio(edges, 100.0))
    say(f"log-normal tail at 2 and 3 sigma: {ratio:.7f} (by hand 0.0240693)")
    assert ratio == pytest.approx(0.0240693, abs=2e-7)


def test_lognormal_tail_shows_a_doubled_sigma_and_swapped_edges():
    # Twice the rise s puts it 1 sigma out: Q(1) = 0.1586553 alone is more than six times the right answer
    doubled = {"rise": (math.log(100.0) - 0.4, 0.4), "fall": (math.log(100.0) - 0.3, 0.1)}
    assert math.exp(yieldmodel.lognormal_log_ratio(doubled, 100.0)) > 0.158
    # The rise m with the fall s and the other way round: Q(4) and Q(1.5), 0.0668367 in all
    swapped = {"rise": (math.log(100.0) - 0.4, 0.1), "fall": (math.log(100.0) - 0.3, 0.2)}
    ratio = math.exp(yieldmodel.lognormal_log_ratio(swapped, 100.0))
    say(f"swapped: {ratio:.7f}")
    assert ratio == pytest.approx(1 - (1 - 3.16712e-5) * (1 - 0.0668072), abs=2e-7)


def test_lognormal_tail_is_heavier_than_the_gaussian_one():
    # Settle times 1.0, 1.2 and 1.6 of 1: the same three points as a Gaussian and as a log-normal, judged at 2.5
    times = [1.0, 1.2, 1.6]
    mean = sum(times) / 3
    sigma = math.sqrt(sum((value - mean) ** 2 for value in times) / 2)
    logs = [math.log(value) for value in times]
    m = sum(logs) / 3
    s = math.sqrt(sum((value - m) ** 2 for value in logs) / 2)
    gaussian = yieldmodel.gaussian_log_ratio({"rise": (mean, sigma), "fall": (mean, sigma)}, 2.5)
    lognormal = yieldmodel.lognormal_log_ratio({"rise": (m, s), "fall": (m, s)}, 2.5)
    say(f"Gaussian {math.exp(gaussian):.3g}, log-normal {math.exp(lognormal):.3g}")
    assert lognormal > gaussian


@pytest.mark.parametrize("edges, period", [
    ({"rise": (1.0, 0.1)}, 10.0),
    ({"rise": (1.0, 0.1), "fall": (1.0, 0.0)}, 10.0),
    ({"rise": (1.0, None), "fall": (1.0, 0.1)}, 10.0),
    ({"rise": (float("inf"), 0.1), "fall": (1.0, 0.1)}, 10.0),
    ({"rise": (1.0, 0.1), "fall": (1.0, 0.1)}, 0.0),
    ({"rise": (1.0, 0.1), "fall": (1.0, 0.1)}, -5.0),
])
def test_lognormal_tail_refuses_bad_statistics(edges, period):
    with pytest.raises(YieldError):
        yieldmodel.lognormal_log_ratio(edges, period)


def test_either_fails_by_hand():
    # 0.1 and 0.2: 1 - 0.9 * 0.8 = 0.28
    assert math.exp(yieldmodel.either_fails([math.log(0.1), math.log(0.2)])) == pytest.approx(0.28, rel=1e-12)
    # Both tiny: the sum, 3e-20
    assert yieldmodel.either_fails([math.log(1e-20), math.log(2e-20)]) == pytest.approx(math.log(3e-20), rel=1e-12)
    # One certain failure
    assert yieldmodel.either_fails([0.0, math.log(0.5)]) == 0.0
    with pytest.raises(YieldError):
        yieldmodel.either_fails([])
    with pytest.raises(YieldError):
        yieldmodel.either_fails([0.1])


def test_probit_signs():
    # A tail of 2.275 % lies 2 sigma out, and a ratio over one half has a negative deviate
    assert yieldmodel.probit(0.0227501) == pytest.approx(2.0, abs=1e-5)
    assert yieldmodel.probit(1 - 0.0227501) == pytest.approx(-2.0, abs=1e-5)
    assert yieldmodel.probit_of_log(math.log(0.0227501)) == pytest.approx(2.0, abs=1e-5)
    with pytest.raises(YieldError):
        yieldmodel.probit_of_log(0.5)


# --------------------------------------------------------------------------
# Samples judged at a period


def edge(sample, direction, outcome="pass", settle=5.0, supply=0.5, window=100.0, cell="sg13g2_dfrbp_1"):
    return {"cell": cell, "sample": sample, "supply_v": supply, "edge": direction, "outcome": outcome,
            "settle": settle if outcome in ("pass", "late") else None, "window": window}


def both(sample, rise=("pass", 5.0), fall=("pass", 5.0), **changes):
    return [edge(sample, "rise", rise[0], rise[1], **changes), edge(sample, "fall", fall[0], fall[1], **changes)]


def test_settle_time_against_the_period():
    # Just past the period fails, exactly at it passes
    assert yieldmodel.sample_fails(both("0", rise=("pass", 10.000001)), 10.0) is True
    assert yieldmodel.sample_fails(both("0", rise=("pass", 10.0)), 10.0) is False
    assert yieldmodel.sample_fails(both("0", fall=("late", 10.5)), 10.0) is True
    # A late edge passes a longer period
    assert yieldmodel.sample_fails(both("0", fall=("late", 10.5)), 20.0) is False


def test_wrong_and_missing_edges_fail():
    assert yieldmodel.sample_fails(both("0", rise=("wrong", None)), 100.0) is True
    assert yieldmodel.sample_fails(both("0", fall=("no edge", None)), 100.0) is True


def test_missing_edge_beyond_its_window_is_an_error():
    with pytest.raises(YieldError, match="window"):
        yieldmodel.sample_fails(both("0", fall=("no edge", None), window=50.0), 100.0)


def test_error_is_unknown_unless_the_other_edge_fails():
    assert yieldmodel.sample_fails(both("0", rise=("error", None), fall=("error", None)), 10.0) is None
    assert yieldmodel.sample_fails(both("0", rise=("error", None), fall=("pass", 20.0)), 10.0) is True
    assert yieldmodel.sample_fails(both("0", rise=("pass", 20.0), fall=("error", None)), 10.0) is True


@pytest.mark.parametrize("rows", [
    [edge("0", "rise")],
    [edge("0", "rise"), edge("0", "rise")],
    [edge("0", "rise"), edge("0", "fall"), edge("0", "fall")],
    [],
])
def test_sample_needs_one_rise_and_one_fall(rows):
    with pytest.raises(YieldError):
        yieldmodel.sample_fails(rows, 10.0)


def test_measured_edge_without_settle_is_garbled():
    rows = both("0")
    rows[0]["settle"] = None
    with pytest.raises(YieldError, match="settle"):
        yieldmodel.sample_fails(rows, 10.0)


def test_failure_counts_per_supply():
    rows = both("nominal", rise=("pass", 9.0))
    rows += both("0") + both("1", rise=("pass", 12.0)) + both("2", fall=("error", None), rise=("error", None))
    rows += both("nominal", supply=0.6) + both("0", supply=0.6) + both("1", supply=0.6)
    counts = yieldmodel.failure_counts(rows, 10.0)
    say(f"counts at 10 ns: {counts}")
    assert counts[("sg13g2_dfrbp_1", 0.5)] == {"n": 3, "k": 1, "u": 1, "nominal": False}
    assert counts[("sg13g2_dfrbp_1", 0.6)] == {"n": 2, "k": 0, "u": 0, "nominal": False}
    assert yieldmodel.failure_counts(rows, 8.0)[("sg13g2_dfrbp_1", 0.5)]["nominal"] is True


# --------------------------------------------------------------------------
# Lowest supply


def points(pairs):
    return [(supply, math.log(ratio) if ratio > 0 else -math.inf) for supply, ratio in pairs]


def test_crossing_off_the_grid_and_in_the_last_interval():
    # z = 2 at 0.50 V and z = -1 at 0.40 V: z = 0 lies at 0.4333 V
    assert yieldmodel.crossing((0.40, -1.0), (0.50, 2.0), 0.0) == pytest.approx(0.4 + 0.1 / 3, abs=1e-12)
    assert yieldmodel.crossing((0.50, 2.0), (0.40, -1.0), 0.0) == pytest.approx(0.4 + 0.1 / 3, abs=1e-12)
    with pytest.raises(YieldError):
        yieldmodel.crossing((0.40, 1.0), (0.50, 1.0), 0.0)
    with pytest.raises(YieldError):
        yieldmodel.crossing((0.40, -math.inf), (0.50, 1.0), 0.0)


def test_lowest_supply_interpolates_the_probit():
    # Q(1) = 0.158655 at 0.45 V and Q(3) = 0.0013499 at 0.50 V; Y = Q(2) lies half way
    pairs = points([(0.60, 1e-9), (0.50, 0.0013499), (0.45, 0.158655), (0.40, 0.9)])
    kind, supply = yieldmodel.lowest_supply(pairs, 0.0227501, lambda value: True)
    say(f"probit interpolation: {kind} {supply:.5f} V (by hand 0.47500)")
    assert kind == yieldmodel.VALUE and supply == pytest.approx(0.475, abs=1e-5)


def test_lowest_supply_in_the_last_interval():
    pairs = points([(0.60, 1e-9), (0.50, 1e-9), (0.45, 0.0013499), (0.40, 0.158655)])
    kind, supply = yieldmodel.lowest_supply(pairs, 0.0227501, lambda value: True)
    assert kind == yieldmodel.VALUE and supply == pytest.approx(0.425, abs=1e-5)


def test_lowest_supply_keeps_a_grid_point_where_not_interpolable():
    pairs = points([(0.60, 1e-9), (0.50, 0.0013499), (0.45, 0.158655)])
    kind, supply = yieldmodel.lowest_supply(pairs, 0.0227501, lambda value: value > 0.46)
    assert (kind, supply) == (yieldmodel.VALUE, 0.50)


def test_lowest_supply_bound_and_not_met():
    pairs = points([(0.60, 1e-9), (0.40, 1e-6)])
    assert yieldmodel.lowest_supply(pairs, 1e-3, lambda value: True) == (yieldmodel.BOUND, 0.40)
    assert yieldmodel.lowest_supply(pairs, 1e-10, lambda value: True) == (yieldmodel.NOT_MET, 0.60)


def test_lowest_supply_meets_a_ratio_equal_to_the_need():
    # (1 - Y)^N equals the target when Y is exactly the allowed ratio, so the target is met there
    needed = 1e-3
    exact = [(0.60, math.log(needed)), (0.40, math.log(0.5))]
    say(f"Y at 0.60 V equal to the allowed {needed:g}: {yieldmodel.lowest_supply(exact, needed, lambda value: False)}")
    assert yieldmodel.lowest_supply(exact, needed, lambda value: False) == (yieldmodel.VALUE, 0.60)
    past = [(0.60, math.nextafter(math.log(needed), 0.0)), (0.40, math.log(0.5))]
    assert yieldmodel.lowest_supply(past, needed, lambda value: False) == (yieldmodel.NOT_MET, 0.60)

    # Repeat at a supply below the highest
    lower = [(0.60, math.log(1e-9)), (0.50, math.log(needed)), (0.40, math.log(0.5))]
    assert yieldmodel.lowest_supply(lower, needed, lambda value: False) == (yieldmodel.VALUE, 0.50)
    lower[1] = (0.50, math.nextafter(math.log(needed), 0.0))
    assert yieldmodel.lowest_supply(lower, needed, lambda value: False) == (yieldmodel.VALUE, 0.60)


def test_lowest_supply_stops_at_the_first_miss_walking_down():
    # Met again at 0.40 V after a miss at 0.45 V: the walk stops at 0.50 V
    pairs = points([(0.60, 1e-9), (0.50, 1e-9), (0.45, 0.5), (0.40, 1e-9)])
    assert yieldmodel.lowest_supply(pairs, 1e-3, lambda value: False) == (yieldmodel.VALUE, 0.50)


def test_lowest_supply_ignores_the_order_given():
    pairs = points([(0.40, 0.9), (0.60, 1e-9), (0.45, 0.158655), (0.50, 0.0013499)])
    forward = yieldmodel.lowest_supply(pairs, 0.0227501, lambda value: True)
    backward = yieldmodel.lowest_supply(list(reversed(pairs)), 0.0227501, lambda value: True)
    assert forward == backward
    assert forward[1] == pytest.approx(0.475, abs=1e-5)


def test_lowest_supply_refuses_repeats_and_nothing():
    with pytest.raises(YieldError):
        yieldmodel.lowest_supply(points([(0.5, 0.1), (0.5, 0.2)]), 0.1, lambda value: True)
    with pytest.raises(YieldError):
        yieldmodel.lowest_supply([], 0.1, lambda value: True)


# --------------------------------------------------------------------------
# Monte Carlo VDDmin


def test_zero_failures_next_to_failures():
    # 0 of 100 at 0.45 V, 12 of 100 at 0.40 V: the probit of 0 is never drawn through, so VDDmin stays at 0.45 V
    counts = {0.50: (100, 0, 0), 0.45: (100, 0, 0), 0.40: (100, 12, 0)}
    assert yieldmodel.monte_carlo_vddmin(counts, 0.1) == (yieldmodel.VALUE, 0.45)
    # A ratio the 12 failures meet at their upper limit of 0.200: the lowest supply, as a bound
    assert yieldmodel.monte_carlo_vddmin(counts, 0.25) == (yieldmodel.BOUND, 0.40)


def test_every_sample_failing():
    counts = {0.50: (100, 0, 0), 0.45: (100, 40, 0), 0.40: (100, 100, 0)}
    # 40 of 100 reads 0.503 at its upper limit, under 0.6
    kind, supply = yieldmodel.monte_carlo_vddmin(counts, 0.6)
    say(f"with every sample failing at 0.40 V: {kind} {supply}")
    assert (kind, supply) == (yieldmodel.VALUE, 0.45)


def test_interpolation_between_partly_failing_supplies():
    counts = {0.50: (100, 0, 0), 0.46: (100, 5, 0), 0.44: (100, 30, 0), 0.40: (100, 100, 0)}
    kind, supply = yieldmodel.monte_carlo_vddmin(counts, 0.2)
    high_46 = yieldmodel.clopper_pearson(5, 100)[1]
    high_44 = yieldmodel.clopper_pearson(30, 100)[1]
    by_hand = yieldmodel.crossing((0.44, yieldmodel.probit(high_44)), (0.46, yieldmodel.probit(high_46)),
                                  yieldmodel.probit(0.2))
    say(f"between 5 and 30 failures of 100: {supply:.5f} V (straight probit line {by_hand:.5f} V)")
    assert kind == yieldmodel.VALUE and 0.44 < supply < 0.46
    assert supply == pytest.approx(by_hand, abs=1e-12)


def test_target_just_past_what_the_samples_resolve():
    counts = {0.50: (100, 0, 0), 0.45: (100, 0, 0), 0.40: (100, 50, 0)}
    limit = yieldmodel.resolution(100)
    assert yieldmodel.monte_carlo_vddmin(counts, limit * 0.999) == (yieldmodel.UNRESOLVED, None)
    assert yieldmodel.monte_carlo_vddmin(counts, limit * 1.001) == (yieldmodel.VALUE, 0.45)


def test_monte_carlo_target_not_met_at_the_top():
    counts = {0.50: (100, 20, 0), 0.40: (100, 50, 0)}
    assert yieldmodel.monte_carlo_vddmin(counts, 0.1) == (yieldmodel.NOT_MET, 0.50)


def test_unknown_samples_count_at_the_upper_end():
    # 0 failed and 3 unknown at 0.45 V reads as 3 failing
    assert yieldmodel.monte_carlo_vddmin({0.50: (100, 0, 0), 0.45: (100, 0, 3)}, 0.05) == (yieldmodel.VALUE, 0.50)


def test_no_line_through_a_supply_whose_failures_are_all_unknown():
    # 0 failed and 3 unknown at 0.46 V is not a supply with 0 < k < n, so VDDmin stays on it
    counts = {0.50: (100, 0, 0), 0.46: (100, 0, 3), 0.44: (100, 30, 0)}
    assert yieldmodel.monte_carlo_vddmin(counts, 0.1) == (yieldmodel.VALUE, 0.46)
    # With one known failure there it is drawn through
    counts[0.46] = (100, 1, 2)
    kind, supply = yieldmodel.monte_carlo_vddmin(counts, 0.1)
    assert kind == yieldmodel.VALUE and 0.44 < supply < 0.46


def test_miss_at_the_top_is_not_met_even_beyond_resolution():
    # 60 of 100 at the highest supply: its lower limit 0.497 is far above 0.01, so the target is missed
    counts = {0.50: (100, 60, 0), 0.45: (100, 100, 0)}
    assert yieldmodel.monte_carlo_vddmin(counts, 0.01) == (yieldmodel.NOT_MET, 0.50)
    # 0 of 100 at the top: unresolved
    counts[0.50] = (100, 0, 0)
    assert yieldmodel.monte_carlo_vddmin(counts, 0.01) == (yieldmodel.UNRESOLVED, None)


@pytest.mark.parametrize("counts", [{0.5: (100, 101, 0)}, {0.5: (100, 50, 51)}, {0.5: (0, 0, 0)}, {0.5: (100, -1, 0)}, {}])
def test_monte_carlo_vddmin_refuses_bad_counts(counts):
    with pytest.raises(YieldError):
        yieldmodel.monte_carlo_vddmin(counts, 0.1)


def test_either_fails_near_certain_failure():
    # A tail of 1 - 1e-17 rounds to 1 in exp(); both edges near certain still give a log ratio near 0
    value = yieldmodel.either_fails([-1e-17, -1e-17])
    assert value <= 0.0 and value == pytest.approx(0.0, abs=1e-15)
