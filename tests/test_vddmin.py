# VDDmin of N flops: added supplies, estimates file, VDDmin and method checks
import math

import pytest
from scipy.optimize import brentq
from scipy.stats import norm

from fivmin.vddmin import alphapower, estimates as vddmin, yieldmodel
from fivmin import cli
from fivmin.montecarlo import distributions as montecarlo
from fivmin.vddmin.yieldmodel import BOUND, NOT_MET, UNRESOLVED, VALUE, YieldError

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
           alpha=1e-6, added=False, lognormal=2e-6):
    low = yieldmodel.clopper_pearson(failed, samples)[0]
    high = yieldmodel.clopper_pearson(failed + unknown, samples)[1]
    return {"cell": CELL, "period_ns": period, "supply_v": supply, "added": added, "samples": samples,
            "failed": failed, "unknown": unknown, "ratio_low": failed / samples,
            "ratio_high": (failed + unknown) / samples, "interval_low": low, "interval_high": high,
            "gaussian": gaussian, "gaussian_log10": math.log10(gaussian), "gaussian_inside": low <= gaussian <= high,
            "lognormal": lognormal, "lognormal_log10": math.log10(lognormal),
            "lognormal_inside": low <= lognormal <= high,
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


def test_estimates_lines_are_what_the_garbling_cases_expect(tmp_path):
    # The garbling cases below edit these exact fields, so a change of layout must show here first
    lines = vddmin.write_estimates(tmp_path / "estimates.csv", sample_records()).read_text().splitlines()
    say("\n".join(lines))
    assert ",no,100,0,0,0,0,0," in lines[1] and ",1e-12,-12," in lines[1] and ",1e-06,-6," in lines[1]
    assert ",yes,100,30,0,0.3,0.3," in lines[3]


def test_gaussian_without_statistics_is_empty_and_a_miss(tmp_path):
    records = sample_records()
    records[3].update(gaussian=None, gaussian_log10=None, gaussian_inside=False)
    back = vddmin.read_estimates(vddmin.write_estimates(tmp_path / "estimates.csv", records))
    assert back[3]["gaussian"] is None and back[3]["gaussian_inside"] is False
    misses = vddmin.gaussian_misses(back)
    lines = vddmin.miss_lines(CELL, misses, [])
    say("\n".join(lines))
    assert any("0.40 V" in line and "no value" in line for line in lines)
    # It counts as failing in the walk: a target met only there stops above it
    back[3]["gaussian"], back[2]["gaussian_log10"] = None, -9.0
    assert vddmin.vddmin(back, laws(), CELL, 10.0, 1, 0.9)[vddmin.GAUSSIAN] == (VALUE, 0.45)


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
    (lambda lines: lines[:2] + lines[1:], "closing count"),
    (lambda lines: lines[:2] + lines[1:-1] + ["# rows 5"], "second row"),
    (lambda lines: [lines[0], lines[1].replace(",-12,yes,", ",-12,no,", 1)] + lines[2:], "gaussian_inside"),
    (lambda lines: lines[:3] + [lines[3].replace(",yes,100,30,0,0.3,", ",yes,100,30,0,0.2,", 1)] + lines[4:],
     "do not follow"),
    (lambda lines: lines[:3] + [lines[3].replace(",yes,100,30,0,", ",yes,100,20,0,", 1)] + lines[4:],
     "do not follow"),
    (lambda lines: [lines[0], lines[1].replace(",1e-06,-6,", ",2e-06,-6,", 1)] + lines[2:], "10 to the"),
])
def test_garbled_estimates_file_fails(tmp_path, change, message):
    path = garble(tmp_path, change)
    with pytest.raises(YieldError, match=message):
        vddmin.read_estimates(path)


def law_fits():
    law = alphapower.Fit(0.0, 0.3, 2.0, 0.01, 0.002, 0.03, (1.2, 1.0, 0.8, 0.6))
    return {(edge, figure): {"law": law, "sigma": 0.01, "scores": {0.55: (-0.05, 4.6), 0.45: (-0.15, 20.6)}}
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
def test_garbled_fits_file_fails_as_well(tmp_path, change, message):
    path = vddmin.write_fits(tmp_path / "alphapower.csv", CELL, law_fits())
    lines = change(path.read_text().splitlines())
    path.write_text("".join(f"{line}\n" for line in lines))
    with pytest.raises(YieldError, match=message):
        vddmin.read_fits(path)
    with pytest.raises(YieldError, match="no such file"):
        vddmin.read_fits(tmp_path / "none.csv")


def test_repeated_or_missing_fits_fail(tmp_path):
    path = vddmin.write_fits(tmp_path / "alphapower.csv", CELL, law_fits())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + lines[1:-1] + ["# rows 5"]) + "\n")
    with pytest.raises(YieldError, match="second"):
        vddmin.read_fits(path)
    delay_only = [line for line in lines[1:-1] if ",delay," in line]
    path.write_text("\n".join([lines[0]] + delay_only + [f"# rows {len(delay_only)}"]) + "\n")
    with pytest.raises(YieldError, match="settle-time fit"):
        vddmin.read_fits(path)


@pytest.mark.parametrize("error, passed", [(0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False)])
def test_scored_supply_just_inside_and_past_its_bound(error, passed):
    fits = {("rise", "settle"): {"scores": {0.45: (error, 20.0)}}}
    misses = vddmin.score_misses(CELL, fits)
    assert (misses == []) is passed
    # At 20 ps the 2 ps floor sets the bound at 10 %
    fits = {("rise", "settle"): {"scores": {0.45: (0.0999, 0.02)}}}
    assert vddmin.score_misses(CELL, fits) == []


def test_score_misses_worst_first_in_both_orders():
    scores = {0.55: (-0.06, 4.6), 0.45: (-0.17, 20.6)}
    for order in (scores, dict(reversed(list(scores.items())))):
        misses = vddmin.score_misses(CELL, {("fall", "settle"): {"scores": order}})
        assert [miss["supply_v"] for miss in misses] == [0.45, 0.55]


def test_periods_match_to_the_digits_kept():
    assert vddmin.same_period(33.3333333, 33.333333333)
    assert not vddmin.same_period(33.3333, 33.333333333)
    records = [{**item, "period_ns": 33.3333333} for item in sample_records()]
    assert vddmin.vddmin(records, laws(), CELL, 100 / 3, 1, 0.9)[vddmin.MONTE_CARLO][0] == VALUE


def test_added_supply_rounds_stop_on_the_last_sweep(monkeypatch):
    # Failures switch on from 0.733 V down to 0.635 V: from 1.20 and 0.40 V, five sweeps of midpoints find three
    # supplies with some samples failing
    def fake_rows(supplies):
        rows = []
        for supply in supplies:
            for k in range(50):
                settle = 50.0 if supply < 0.733 - 0.002 * k else 5.0
                for edge in ("rise", "fall"):
                    rows.append({"cell": CELL, "sample": str(k), "seed": 1 + k, "supply_v": supply, "edge": edge,
                                 "outcome": "pass", "settle": settle, "window": 100.0})
        return rows

    swept = []

    def fake_sweep(pool, kit, cells, supplies, count, seed, periods, out):
        swept.append(list(supplies))
        known = sorted({row["supply_v"] for row in state["rows"]} | set(supplies))
        state["rows"] = fake_rows(known)
        return state["rows"], None, None

    class Quiet:
        def say(self, text):
            say(text)

    class Cell:
        name = CELL

    state = {"rows": fake_rows([1.2, 0.4])}
    monkeypatch.setattr(montecarlo, "sweep", fake_sweep)
    monkeypatch.setattr(vddmin, "MAX_ROUNDS", 5)
    rows = vddmin.add_fine_supplies(Quiet(), None, Cell(), state["rows"], [20e-9], None, ("ns", 1e-9))
    say(f"{len(swept)} sweeps: {swept}")
    assert len(swept) == 5 and rows is state["rows"]
    monkeypatch.setattr(vddmin, "MAX_ROUNDS", 4)
    state["rows"] = fake_rows([1.2, 0.4])
    swept.clear()
    with pytest.raises(YieldError, match="4 rounds"):
        vddmin.add_fine_supplies(Quiet(), None, Cell(), state["rows"], [20e-9], None, ("ns", 1e-9))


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
    records[0]["nominal"] = "fail"
    assert vddmin.nominal_vddmin(records) == (NOT_MET, 0.60)


def test_nominal_vddmin_unknown_where_ngspice_failed():
    # An errored nominal sample above the first failure is not a result
    records = sample_records()
    records[1]["nominal"] = "unknown"
    assert vddmin.nominal_vddmin(records) == (vddmin.UNKNOWN, 0.50)
    records = sample_records()
    records[0]["nominal"] = "unknown"
    assert vddmin.nominal_vddmin(records) == (vddmin.UNKNOWN, 0.60)
    # Below the first failure it does not matter
    records = sample_records()
    records[3]["nominal"] = "unknown"
    assert vddmin.nominal_vddmin(records)[0] == VALUE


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


# --------------------------------------------------------------------------
# Estimates from samples


def sample_rows(supply, settles, outcome="pass"):
    rows = []
    for label, settle in [("nominal", settles[0])] + [(str(k), value) for k, value in enumerate(settles)]:
        for edge in ("rise", "fall"):
            rows.append({"cell": CELL, "sample": label, "supply_v": supply, "edge": edge, "outcome": outcome,
                         "settle": settle if outcome == "pass" else None,
                         "delay": settle if outcome == "pass" else None, "window": 100.0})
    return rows


def statistics_entry(supply, edge, mean, sigma):
    return {"cell": CELL, "supply_v": supply, "edge": edge, "settle_mean": mean, "settle_sigma": sigma,
            "mean": mean, "sigma": sigma}


def test_estimates_with_every_sample_missing_its_edge():
    rows = sample_rows(0.50, [5.0, 6.0, 7.0]) + sample_rows(0.40, [None, None, None], outcome="no edge")
    table = [statistics_entry(0.50, edge, 6.0, 1.0) for edge in ("rise", "fall")]
    table += [statistics_entry(0.40, edge, None, None) for edge in ("rise", "fall")]
    records = vddmin.estimates(rows, table, laws(), CELL, [10.0])
    by_supply = {record["supply_v"]: record for record in records}
    say(f"0.40 V: {by_supply[0.4]['failed']} of {by_supply[0.4]['samples']}, gaussian {by_supply[0.4]['gaussian']}")
    assert by_supply[0.4]["failed"] == 3 and by_supply[0.4]["gaussian"] is None
    assert by_supply[0.4]["gaussian_inside"] is False and by_supply[0.4]["nominal"] == "fail"
    # At 0.50 V: Q(4) on both edges, 2 x 3.167e-5
    assert by_supply[0.5]["gaussian"] == pytest.approx(2 * 3.16712e-5, rel=1e-4)
    assert by_supply[0.5]["nominal_settle"] == 5.0
    # Log-normal at 0.50 V: ln 5, ln 6, ln 7 have m 1.78237 and s 0.16843, so Q(3.0886) = 1.0056e-3 per edge
    assert by_supply[0.4]["lognormal"] is None and by_supply[0.4]["lognormal_inside"] is False
    assert by_supply[0.5]["lognormal"] == pytest.approx(1 - (1 - 1.0056e-3) ** 2, rel=1e-3)


def test_fit_without_a_sigma_at_the_top_fails_clearly():
    table = []
    for supply in montecarlo.SUPPLIES:
        for edge in ("rise", "fall"):
            mean = 0.05 * supply / (supply - 0.3) ** 2
            table.append({**statistics_entry(supply, edge, mean, 0.02 * mean), "sigma_over_mean": 0.02})
    fits = vddmin.fit_laws(table, CELL)
    assert fits[("rise", "settle")]["law"].alpha == pytest.approx(2.0, rel=1e-3)
    assert fits[("rise", "settle")]["sigma"] == pytest.approx(0.02 * 0.9 / 2.0, rel=1e-3)
    table[0]["settle_sigma"] = None
    with pytest.raises(YieldError, match="sigma"):
        vddmin.fit_laws(table, CELL)


def test_ratio_text_keeps_tails_below_float_range():
    assert vddmin.ratio_text(None) == "none"
    assert vddmin.ratio_text(-3.0) == "0.001"
    assert vddmin.ratio_text(-300.0) == "1e-300"
    assert vddmin.ratio_text(-300.5) == "below 1e-300"
