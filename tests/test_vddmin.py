# VDDmin of N flops: added supplies, estimates file, VDDmin and method checks
import math

import pytest
from scipy.optimize import brentq
from scipy.stats import norm

from fivmin import alphapower, cli, montecarlo, vddmin, yieldmodel
from fivmin.yieldmodel import BOUND, NOT_MET, UNRESOLVED, VALUE, YieldError

CELL = "sg13g2_dfrbp_1"


def say(text):
    print(text, flush=True)


# --------------------------------------------------------------------------
# Failure transition and added supplies


def test_transition_bounds():
    counts = {0.60: (100, 0), 0.55: (100, 0), 0.50: (100, 20), 0.45: (100, 100), 0.40: (100, 100)}
    assert vddmin.transition(counts) == (0.45, 0.55)


def test_transition_without_a_fully_failing_supply_reaches_the_lowest():
    counts = {0.50: (100, 0), 0.45: (100, 0), 0.40: (100, 3)}
    assert vddmin.transition(counts) == (0.40, 0.45)


def test_transition_with_a_failure_above_a_clean_supply():
    # A failure at 0.55 V above a clean 0.50 V keeps the transition open up to 0.60 V
    counts = {0.60: (100, 0), 0.55: (100, 1), 0.50: (100, 0), 0.45: (100, 100)}
    assert vddmin.transition(counts) == (0.45, 0.60)


def test_fine_supplies_at_the_middle_of_each_gap():
    counts = {0.60: (100, 0), 0.55: (100, 0), 0.50: (100, 97), 0.45: (100, 100), 0.40: (100, 100)}
    added = vddmin.fine_supplies(counts)
    say(f"added across 0.45 to 0.55 V: {added}")
    assert added == [0.47, 0.52]


def test_fine_supplies_ignore_the_order_given():
    counts = {0.45: (100, 100), 0.60: (100, 0), 0.50: (100, 97), 0.40: (100, 100), 0.55: (100, 0)}
    assert vddmin.fine_supplies(counts) == [0.47, 0.52]


def test_fine_supplies_stop_at_three_partial_supplies():
    counts = {0.50: (100, 0), 0.48: (100, 5), 0.46: (100, 50), 0.44: (100, 90), 0.40: (100, 100)}
    assert vddmin.fine_supplies(counts) == []
    # With two partial supplies the gaps of 20 mV are halved
    counts[0.44] = (100, 100)
    assert vddmin.fine_supplies(counts) == [0.45, 0.47, 0.49]


def test_fine_supplies_stop_at_one_step():
    counts = {0.50: (100, 0), 0.49: (100, 0), 0.48: (100, 40), 0.47: (100, 100)}
    assert vddmin.fine_supplies(counts) == []


def test_fine_supplies_just_past_one_step():
    # A gap of 20 mV gains its middle, one of 10 mV does not
    counts = {0.50: (100, 0), 0.48: (100, 40), 0.47: (100, 100)}
    assert vddmin.fine_supplies(counts) == [0.49]


def test_fine_supplies_with_no_failure_add_nothing():
    counts = {0.60: (100, 0), 0.50: (100, 0), 0.40: (100, 0)}
    assert vddmin.fine_supplies(counts) == []


def rows_of(supply, seeds, cell=CELL):
    rows = []
    for k, seed in seeds:
        for edge in ("rise", "fall"):
            rows.append({"cell": cell, "sample": str(k), "seed": seed, "supply_v": supply, "edge": edge})
    rows.append({"cell": cell, "sample": montecarlo.NOMINAL, "seed": None, "supply_v": supply, "edge": "rise"})
    return rows


def test_sweep_shape_reads_count_and_seed():
    rows = rows_of(0.5, [(0, 8), (1, 9), (2, 10)]) + rows_of(0.45, [(0, 8), (1, 9), (2, 10)])
    assert vddmin.sweep_shape(rows, CELL) == (3, 8)


def test_sweep_shape_refuses_unequal_supplies():
    rows = rows_of(0.5, [(0, 1), (1, 2), (2, 3)]) + rows_of(0.45, [(0, 1), (1, 2)])
    with pytest.raises(YieldError, match="differ"):
        vddmin.sweep_shape(rows, CELL)
    rows = rows_of(0.5, [(0, 1), (1, 2)]) + rows_of(0.45, [(0, 5), (1, 6)])
    with pytest.raises(YieldError, match="differ"):
        vddmin.sweep_shape(rows, CELL)
    with pytest.raises(YieldError, match="run fivmin mc"):
        vddmin.sweep_shape([], CELL)


# --------------------------------------------------------------------------
# Estimates file


def record(supply, failed, period=10.0, samples=100, unknown=0, gaussian=1e-6, nominal="pass", settle=5.0,
           alpha=1e-6, added=False):
    low = yieldmodel.clopper_pearson(failed, samples)[0]
    high = yieldmodel.clopper_pearson(failed + unknown, samples)[1]
    return {"cell": CELL, "period_ns": period, "supply_v": supply, "added": added, "samples": samples,
            "failed": failed, "unknown": unknown, "ratio_low": failed / samples,
            "ratio_high": (failed + unknown) / samples, "interval_low": low, "interval_high": high,
            "gaussian": gaussian, "gaussian_log10": math.log10(gaussian), "gaussian_inside": low <= gaussian <= high,
            "alpha_power": alpha, "alpha_power_log10": math.log10(alpha), "nominal": nominal, "nominal_settle": settle}


def sample_records():
    return [record(0.60, 0, gaussian=1e-12, settle=3.0), record(0.50, 0, gaussian=1e-5, settle=7.0),
            record(0.45, 30, gaussian=0.3, nominal="fail", settle=14.0, added=True),
            record(0.40, 100, gaussian=0.999, nominal="fail", settle=None)]


def test_estimates_round_trip(tmp_path):
    records = sample_records()
    path = vddmin.write_estimates(tmp_path / "estimates.csv", records)
    back = vddmin.read_estimates(path)
    say(f"read back {len(back)} records")
    assert len(back) == len(records)
    for written, read in zip(records, back):
        for name in vddmin.ESTIMATE_COLUMNS:
            if isinstance(written[name], float):
                assert read[name] == pytest.approx(written[name], rel=1e-8)
            else:
                assert read[name] == written[name], name


def test_missing_estimates_file_fails(tmp_path):
    with pytest.raises(YieldError, match="no such file"):
        vddmin.read_estimates(tmp_path / "estimates.csv")


def garble(tmp_path, change):
    path = vddmin.write_estimates(tmp_path / "estimates.csv", sample_records())
    lines = path.read_text().splitlines()
    lines = change(lines)
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "cut short"),
    (lambda lines: lines[:-2] + [lines[-1]], "closing count"),
    (lambda lines: lines[:-1] + ["# rows many"], "garbled"),
    (lambda lines: [lines[0].replace("gaussian_log10", "gauss_log10")] + lines[1:], "header"),
    (lambda lines: [lines[0], lines[1].replace(",100,", ",1O0,", 1)] + lines[2:], "whole number"),
    (lambda lines: [lines[0], lines[1].rsplit(",", 3)[0]] + lines[2:], "fields"),
    (lambda lines: [lines[0], lines[1].replace(",no,", ",maybe,", 1)] + lines[2:], "neither yes nor no"),
    (lambda lines: [lines[0], lines[1].replace(",pass,", ",fine,", 1)] + lines[2:], "nominal verdict"),
    (lambda lines: [lines[0], lines[1].replace("-12", "12", 1)] + lines[2:], "outside 0 to 1"),
    (lambda lines: [lines[0], lines[1].replace(",-12,", ",12,", 1)] + lines[2:], "outside 0 to 1"),
    (lambda lines: [lines[0], lines[1].replace(",0,0,", ",0,101,", 1)] + lines[2:], "do not fit"),
    (lambda lines: [lines[0], lines[1].replace("0.6,", "nan,", 1)] + lines[2:], "finite"),
    (lambda lines: [lines[0], "# rows 0"], "no estimates"),
])
def test_garbled_estimates_file_fails(tmp_path, change, message):
    path = garble(tmp_path, change)
    with pytest.raises(YieldError, match=message):
        vddmin.read_estimates(path)


def law_fits():
    law = alphapower.Fit(0.0, 0.3, 2.0, 0.01, 0.002, 0.03, (1.2, 1.0, 0.8, 0.6))
    return {(edge, figure): {"law": law, "sigma": 0.01, "scores": {0.55: -0.05, 0.45: -0.15}}
            for edge in ("rise", "fall") for figure in ("settle", "delay")}


def test_fits_round_trip(tmp_path):
    path = vddmin.write_fits(tmp_path / "alphapower.csv", CELL, law_fits())
    laws = vddmin.read_fits(path)
    assert sorted(laws) == [(CELL, "fall"), (CELL, "rise")]
    law, sigma = laws[(CELL, "rise")]
    assert (law.threshold, law.alpha, sigma) == (0.3, 2.0, 0.01)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "cut short"),
    (lambda lines: [lines[0], lines[1].replace(",rise,", ",up,", 1)] + lines[2:], "unknown edge"),
    (lambda lines: [lines[0], lines[1].replace(",2,", ",-2,", 1)] + lines[2:], "positive"),
    (lambda lines: [lines[0], lines[1].replace("1.2 1 0.8", "1.2 one 0.8", 1)] + lines[2:], "fitted supplies"),
])
def test_garbled_fits_file_fails(tmp_path, change, message):
    path = vddmin.write_fits(tmp_path / "alphapower.csv", CELL, law_fits())
    lines = change(path.read_text().splitlines())
    path.write_text("".join(f"{line}\n" for line in lines))
    with pytest.raises(YieldError, match=message):
        vddmin.read_fits(path)
    with pytest.raises(YieldError, match="no such file"):
        vddmin.read_fits(tmp_path / "none.csv")


# --------------------------------------------------------------------------
# VDDmin from the estimates


def laws():
    law = alphapower.Fit(0.0, 0.3, 2.0, 0.0, 0.0, 0.0, ())
    return {(CELL, "rise"): (law, 0.01), (CELL, "fall"): (law, 0.01)}


def test_alpha_power_vddmin_against_a_root_finder():
    # K = 1, V_TH = 0.3 V, alpha = 2, sigma 10 mV on both edges: Y = 1 - (1 - Q(d / sigma))^2 with
    # d = V - (V / T)^0.5 - 0.3; a root finder gives the supply where Y meets the target
    records = [record(supply, 0, period=20.0) for supply in (0.60, 0.55, 0.50, 0.45, 0.40)]
    for target, flops in ((0.5, 1), (0.99, 1000)):
        needed = yieldmodel.allowed_ratio(target, flops)

        def excess(supply):
            tail = norm.sf((supply - math.sqrt(supply / 20.0) - 0.3) / 0.01)
            return 1 - (1 - tail) ** 2 - needed

        by_root = brentq(excess, 0.40, 0.60, xtol=1e-12)
        kind, supply = vddmin.vddmin(records, laws(), CELL, 20.0, flops, target)[vddmin.ALPHA]
        say(f"alpha-power VDDmin at {target} for {flops}: {supply:.5f} V, root finder {by_root:.5f} V")
        assert kind == VALUE and supply == pytest.approx(by_root, abs=2e-5)


def test_vddmin_kinds_per_estimate():
    records = sample_records()
    found = vddmin.vddmin(records, laws(), CELL, 10.0, 1, 0.9)
    say(f"one flop at 90 %: {found}")
    assert found[vddmin.MONTE_CARLO] == (VALUE, 0.50)
    # Gaussian 1e-5 at 0.50 V and 0.3 at 0.45 V: the probit line meets 0.1 between them
    kind, supply = found[vddmin.GAUSSIAN]
    by_hand = yieldmodel.crossing((0.45, yieldmodel.probit(0.3)), (0.50, yieldmodel.probit(1e-5)),
                                  yieldmodel.probit(0.1))
    assert kind == VALUE and supply == pytest.approx(by_hand, abs=1e-9)
    assert vddmin.vddmin(records, laws(), CELL, 10.0, 1000, 0.99)[vddmin.MONTE_CARLO] == (UNRESOLVED, None)
    assert vddmin.vddmin(records, laws(), CELL, 10.0, 10**12, 0.99)[vddmin.GAUSSIAN] == (NOT_MET, 0.60)
    with pytest.raises(YieldError, match="no estimates"):
        vddmin.vddmin(records, laws(), CELL, 20.0, 1, 0.9)


def test_nominal_vddmin_interpolates_the_settle_time():
    # Settle 7 ns at 0.50 V and 14 ns at 0.45 V: log 10 lies at 0.50 - 0.05 * log(10/7) / log(2)
    kind, supply = vddmin.nominal_vddmin(sample_records())
    by_hand = 0.50 - 0.05 * math.log(10 / 7) / math.log(2)
    say(f"nominal flop VDDmin at 10 ns: {supply:.5f} V (by hand {by_hand:.5f} V)")
    assert kind == VALUE and supply == pytest.approx(by_hand, abs=1e-12)


def test_nominal_vddmin_without_a_settle_time_stays_on_the_grid():
    records = sample_records()
    records[2]["nominal_settle"] = None
    assert vddmin.nominal_vddmin(records) == (VALUE, 0.50)


def test_nominal_vddmin_bound_and_not_met():
    records = sample_records()
    for item in records:
        item["nominal"] = "pass"
    assert vddmin.nominal_vddmin(records) == (BOUND, 0.40)
    records[0]["nominal"] = "unknown"
    assert vddmin.nominal_vddmin(records)[0] == NOT_MET


# --------------------------------------------------------------------------
# Method checks


@pytest.mark.parametrize("alpha, passed", [(0.4599, True), (0.4399, False), (0.4401, True), (0.4601, False)])
def test_alpha_bound_just_inside_and_past_both_ways(alpha, passed):
    # Monte Carlo 0.450 V, nominal 0.420 V: the shift of 30 mV exceeds the 10 mV bound
    check = vddmin.judge_alpha((VALUE, 0.450), (VALUE, alpha), (VALUE, 0.420))
    say(f"alpha-power {alpha} V against 0.450 V: {check['passed']} {check['reason']}")
    assert check["passed"] is passed


@pytest.mark.parametrize("nominal, passed", [(0.4399, True), (0.4401, False), (0.4601, True), (0.4599, False)])
def test_mismatch_shift_must_exceed_the_bound(nominal, passed):
    check = vddmin.judge_alpha((VALUE, 0.450), (VALUE, 0.452), (VALUE, nominal))
    assert check["passed"] is passed
    assert ("shift" in check["reason"]) is not passed


def test_alpha_check_not_compared_against_a_bound():
    check = vddmin.judge_alpha((BOUND, 0.40), (VALUE, 0.401), (VALUE, 0.39))
    assert check["passed"] is False and check["reason"].startswith("not compared")
    check = vddmin.judge_alpha((UNRESOLVED, None), (VALUE, 0.401), (VALUE, 0.39))
    assert check["passed"] is False and "not resolved" in check["reason"]


def test_gaussian_misses_worst_first_in_both_orders():
    near = record(0.47, 20, gaussian=0.1)
    far = record(0.46, 50, gaussian=1e-6)
    above = record(0.48, 0, gaussian=0.5)
    inside = record(0.50, 0, gaussian=0.01)
    for order in ([near, far, above, inside], [inside, above, far, near]):
        misses = vddmin.gaussian_misses(order)
        assert {miss["supply_v"] for miss in misses} == {0.46, 0.47, 0.48}
        lines = vddmin.miss_lines(CELL, misses, [])
        say("\n".join(lines))
        assert "0.46 V" in lines[0] and "below" in lines[0]
        assert any("0.48 V" in line and "above" in line for line in lines)


# --------------------------------------------------------------------------
# Command


@pytest.mark.parametrize("argv", [
    ["vddmin", "--target", "1"], ["vddmin", "--target", "0"], ["vddmin", "--target", "high"],
    ["vddmin", "--flops", "0"], ["vddmin", "--flops", "2.5"], ["vddmin", "--period", "-10"],
])
def test_command_refuses_bad_values(argv):
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    assert stop.value.code == 2


def test_command_without_samples_fails(tmp_path, capsys):
    status = cli.main(["--build", str(tmp_path), "-j", "1", "vddmin"])
    error = capsys.readouterr().err
    say(error.strip())
    assert status == 1 and "run fivmin mc first" in error
