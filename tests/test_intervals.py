# Interval tests
import csv
import math

import numpy as np
import pytest

from fivmin.montecarlo import intervals, distributions as montecarlo

# Chi-square quantiles of 99 degrees of freedom and the Student-t quantile, from printed tables
CHI2_99_LOW, CHI2_99_HIGH = 73.361, 128.422
T_99 = 1.98422


def say(text):
    print(text, flush=True)


def normal_values(count=100, mean=9.0, sigma=0.7, seed=5):
    return np.random.default_rng(seed).normal(mean, sigma, count)


def test_sigma_interval_by_hand():
    say("chi-square interval of sigma at 100 samples against the printed quantiles")
    values = normal_values()
    sigma = float(np.std(values, ddof=1))
    low, high = intervals.sigma_interval(values)
    assert low == pytest.approx(sigma * math.sqrt(99 / CHI2_99_HIGH), rel=2e-5)
    assert high == pytest.approx(sigma * math.sqrt(99 / CHI2_99_LOW), rel=2e-5)


def test_the_spread_of_two_seed_blocks_fits_one_interval():
    say("7.5 % over 100 samples spans about 6.6 % to 8.7 %, the two seed blocks' 6.6 % and 8.5 %")
    low, high = 0.075 * math.sqrt(99 / CHI2_99_HIGH), 0.075 * math.sqrt(99 / CHI2_99_LOW)
    assert low == pytest.approx(0.0659, abs=1e-4) and high == pytest.approx(0.0871, abs=1e-4)


def test_mean_interval_by_hand():
    say("Student-t interval of the mean against the printed quantile")
    values = normal_values()
    half = T_99 * np.std(values, ddof=1) / 10.0
    low, high = intervals.mean_interval(values)
    assert low == pytest.approx(np.mean(values) - half, rel=1e-6)
    assert high == pytest.approx(np.mean(values) + half, rel=1e-6)


def test_bootstrap_agrees_with_chi_square_on_normal_values():
    say("a second calculation: on normal values the bootstrap lands near the chi-square interval")
    values = normal_values(count=200)
    _, (low, high) = intervals.bootstrap(values)
    mean = float(np.mean(values))
    chi_low, chi_high = (value / mean for value in intervals.sigma_interval(values))
    assert low == pytest.approx(chi_low, rel=0.05) and high == pytest.approx(chi_high, rel=0.05)


def test_bootstrap_repeats_with_its_seed():
    say("the bootstrap gives the same interval twice")
    values = np.random.default_rng(3).lognormal(0.0, 1.0, 100)
    assert intervals.bootstrap(values) == intervals.bootstrap(values)


@pytest.mark.parametrize("p_value, measured, method", [
    (intervals.NORMALITY_P * 0.99, 100, intervals.BOOTSTRAP),
    (intervals.NORMALITY_P * 1.01, 100, intervals.CHI_SQUARE),
    (0.5, intervals.MIN_MEASURED - 1, intervals.NONE),
    (0.5, intervals.MIN_MEASURED, intervals.CHI_SQUARE),
])
def test_method_just_past_each_limit(p_value, measured, method):
    say(f"normality p {p_value:.4g} with {measured} measured gives {method}")
    assert intervals.method_for(p_value, measured) == method


def test_far_from_normal_values_take_the_bootstrap():
    say("log-normal delays go to the bootstrap, and its sigma interval is lopsided")
    values = np.random.default_rng(3).lognormal(0.0, 1.0, 100)
    found = intervals.spread_intervals(values)
    assert found["interval"] == intervals.BOOTSTRAP and found["normality_p"] < intervals.NORMALITY_P
    ratio = np.std(values, ddof=1) / np.mean(values)
    assert found["sigma_over_mean_low"] < ratio < found["sigma_over_mean_high"]
    assert found["mean_low"] < np.mean(values) < found["mean_high"]


def test_normal_values_take_chi_square():
    say("normal delays keep the chi-square interval")
    found = intervals.spread_intervals(normal_values())
    assert found["interval"] == intervals.CHI_SQUARE and found["normality_p"] >= intervals.NORMALITY_P


def test_too_few_values_give_no_interval():
    say("seven measured samples give no interval, and say so")
    found = intervals.spread_intervals(normal_values(count=intervals.MIN_MEASURED - 1))
    assert found["interval"] == intervals.NONE and found["mean_low"] is None


@pytest.mark.parametrize("values", [[1.0, float("nan"), 2.0], [[1.0, 2.0], [3.0, 4.0]], [1.0]])
def test_garbled_values_fail(values):
    say(f"values {values!r} must fail")
    with pytest.raises(intervals.IntervalError):
        intervals.sigma_interval(values)


def test_statistics_carry_the_intervals():
    say("the statistics of 100 samples carry both intervals around their own figures")
    rows = [{"cell": "sg13g2_dfrbp_1", "supply_v": 0.5, "sample": str(k), "edge": edge, "outcome": "pass",
             "delay": delay, "settle": delay * 1.2, "detail": ""}
            for edge in ("rise", "fall") for k, delay in enumerate(normal_values())]
    for entry in montecarlo.statistics(rows):
        assert entry["interval"] == intervals.CHI_SQUARE
        assert entry["mean_low"] < entry["mean"] < entry["mean_high"]
        assert entry["sigma_over_mean_low"] < entry["sigma_over_mean"] < entry["sigma_over_mean_high"]


def written_statistics(tmp_path):
    rows = [{"cell": "sg13g2_dfrbp_1", "supply_v": 0.5, "sample": str(k), "edge": edge, "outcome": "pass",
             "delay": delay, "settle": delay * 1.2, "detail": ""}
            for edge in ("rise", "fall") for k, delay in enumerate(normal_values())]
    return montecarlo.write_statistics(tmp_path / "statistics.csv", montecarlo.statistics(rows), "ns")


def test_statistics_round_trip_with_intervals(tmp_path):
    say("statistics.csv reads back with its intervals")
    table = montecarlo.read_statistics(written_statistics(tmp_path), "ns")
    assert [entry["interval"] for entry in table] == [intervals.CHI_SQUARE] * 2


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("chi-square", "guess"), "interval method"),
    (lambda text: text.replace(",chi-square,", ",none,", 1), "no interval"),
    (lambda text: text.replace(",chi-square,", ",bootstrap,", 1), "calls for another interval"),
    (lambda text: text.rsplit("\n", 2)[0] + "\n", "row count"),
    (lambda text: text.replace("# rows 2", "# rows 3"), "closing count"),
])
def test_garbled_statistics_intervals_fail(tmp_path, change, message):
    say(f"a garbled statistics file must fail with '{message}'")
    path = written_statistics(tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        montecarlo.read_statistics(path, "ns")


def test_interval_that_misses_its_own_mean_fails(tmp_path):
    say("a mean outside its own interval must fail")
    path = written_statistics(tmp_path)
    table = montecarlo.read_statistics(path, "ns")
    entry = table[0]
    text = path.read_text().replace(f"{entry['mean_low']:.9g}", f"{entry['mean'] * 1.01:.9g}", 1)
    path.write_text(text)
    with pytest.raises(montecarlo.MonteCarloError, match="its own figure"):
        montecarlo.read_statistics(path, "ns")


def edit_first_row(path, changes):
    """Set columns of the first data row by header name."""
    lines = path.read_text().splitlines()
    header = lines[0].split(",")
    fields = next(csv.reader([lines[1]]))
    for name, value in changes.items():
        fields[header.index(name)] = value
    lines[1] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("changes, message", [
    ({"normality_p": ""}, "bounds disagree"),
    ({"normality_p": "7.5"}, "bounds disagree"),
    ({"mean_ns": ""}, "does not fit"),
    ({"measured": "3"}, "calls for another interval"),
    ({"measured": "999"}, "do not fit the outcome counts"),
    ({"samples": "99"}, "do not fit the outcome counts"),
    ({"sigma_over_mean_low": "-0.01"}, "its own figure"),
    ({"pass": "-1"}, "negative"),
])
def test_statistics_rows_that_do_not_fit_together_fail(tmp_path, changes, message):
    say(f"statistics row changed by {changes}: must fail with '{message}'")
    path = written_statistics(tmp_path)
    edit_first_row(path, changes)
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        montecarlo.read_statistics(path, "ns")


def test_repeated_statistics_row_fails(tmp_path):
    say("a second row of one cell, supply and edge must fail")
    path = written_statistics(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], lines[1], lines[1], lines[2], "# rows 3"]) + "\n")
    with pytest.raises(montecarlo.MonteCarloError, match="a second row"):
        montecarlo.read_statistics(path, "ns")
