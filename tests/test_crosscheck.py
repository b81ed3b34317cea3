# Monte Carlo cross-check tests
import copy
import json
from pathlib import Path

import pytest

from fivmin.montecarlo import crosscheck, intervals, distributions as montecarlo
from fivmin import pending
from fivmin.cells import FALL, RISE

FIXTURE = Path(__file__).parent / "fixtures" / "signoff_spec_report.json"
BENCH = {RISE: 0.060097767430821514, FALL: 0.06627798019066408}


def report():
    return json.loads(FIXTURE.read_text())


def entry(edge, spread, samples=100, supply=0.5, cell="sg13g2_dfrbp_1"):
    mean = 9.0
    return {"cell": cell, "supply_v": supply, "edge": edge, "samples": samples, "measured": samples,
            "mean": mean, "sigma": spread * mean, "sigma_over_mean": spread, "settle_mean": None,
            "settle_sigma": None, "nominal": None, **{outcome: 0 for outcome in montecarlo.OUTCOMES}, "pass": samples,
            "left_out": "", "interval": intervals.CHI_SQUARE, "normality_p": 0.5, "mean_low": 0.99 * mean,
            "mean_high": 1.01 * mean, "sigma_over_mean_low": 0.88 * spread, "sigma_over_mean_high": 1.16 * spread}


def table(rise_factor, fall_factor):
    return [entry(RISE, BENCH[RISE] * rise_factor), entry(FALL, BENCH[FALL] * fall_factor)]


def test_fixture_values():
    print("reading the spec rows of the fixture report", flush=True)
    for edge, row in crosscheck.SPREAD_ROWS.items():
        assert crosscheck.bench_spread(report(), row) == BENCH[edge]


@pytest.mark.parametrize("factor, passed", [(1.39, True), (1.41, False), (1 / 1.39, True), (1 / 1.41, False)])
def test_spread_factor_limit(factor, passed):
    print(f"fivmin at {factor:.4f} times the bench on one edge, each edge in turn", flush=True)
    for rise_factor, fall_factor in ((factor, 1.0), (1.0, factor)):
        checks = {check["edge"]: check for check in crosscheck.spread_checks(table(rise_factor, fall_factor), report())}
        moved = RISE if rise_factor != 1.0 else FALL
        assert checks[moved]["ratio"] == pytest.approx(factor)
        assert checks[moved]["passed"] is passed
        other = FALL if moved == RISE else RISE
        assert checks[other]["passed"]


def test_factor_two_fails():
    print("a spread twice the bench's must fail", flush=True)
    checks = crosscheck.spread_checks(table(2.0, 2.0), report())
    assert not any(check["passed"] for check in checks)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["checks"].pop("spec"), "no spec item"),
    (lambda data: data["checks"]["spec"]["figures"].pop("spec.clk_to_q_rise_spread"), "no spec item"),
    (lambda data: data["checks"]["spec"]["items"][0].update(text="0.06 somewhere"), "corner and sample count"),
    (lambda data: data["checks"]["spec"]["items"][0].update(
        text="0.06 (at most 0.2) at tt_1p20V_25C, sigma/mean of 100 samples"), "expected tt_0p50V_25C"),
    (lambda data: data["checks"]["spec"]["items"][0].update(
        text="0.06 (at most 0.2) at tt_0p50V_25C, sigma/mean of 20 samples"), "over 20 samples"),
    (lambda data: data["checks"]["spec"]["figures"]["spec.clk_to_q_rise_spread"].update(value=0.0), "no positive value"),
    (lambda data: data["checks"]["spec"]["figures"]["spec.clk_to_q_rise_spread"].update(value="0.06"),
     "no positive value"),
])
def test_garbled_report(change, message):
    data = copy.deepcopy(report())
    change(data)
    print(f"garbled report, expecting: {message}", flush=True)
    with pytest.raises(crosscheck.CrossCheckError, match=message):
        crosscheck.spread_checks(table(1.0, 1.0), data)


@pytest.mark.parametrize("rows, message", [
    ([entry(RISE, 0.06)], "0 rows"),
    ([entry(RISE, 0.06), entry(FALL, 0.06, samples=50)], "from 50 samples"),
    ([entry(RISE, 0.06), entry(FALL, 0.06, supply=1.2)], "0 rows"),
    ([entry(RISE, 0.06), entry(FALL, 0.06), entry(FALL, 0.07)], "2 rows"),
    ([entry(RISE, 0.06), {**entry(FALL, 0.06), "sigma_over_mean": None}], "no sigma over mean"),
])
def test_garbled_statistics(rows, message):
    print(f"statistics rows that the check can't use, expecting: {message}", flush=True)
    with pytest.raises(crosscheck.CrossCheckError, match=message):
        crosscheck.spread_checks(rows, report())


def nominal(edge, passed, corner="tt_0p50V_25C", figure="delay"):
    return {"cell": "sg13g2_dfrbp_1", "supply_v": 0.5, "corner": corner, "edge": edge, "figure": figure, "sample": 9.0,
            "direct": 9.0, "error": 0.0 if passed else 1.0, "bound": 0.45, "passed": passed}


def test_nominal_pending_rows():
    print("nominal misses against the pending list", flush=True)
    key = "mc:nominal:sg13g2_dfrbp_1/tt_0p50V_25C/rise/delay"
    listed = [pending.Row(key, "misses by 1 ns", 1)]
    assert crosscheck.nominal_findings([nominal(RISE, False)], []) == [f"{key}: misses and is not on the pending list"]
    assert crosscheck.nominal_findings([nominal(RISE, False)], listed) == []
    assert crosscheck.nominal_findings([nominal(RISE, True)], listed) == [
        f"{key}: passes, so its pending row must be removed"]
    assert crosscheck.nominal_findings([nominal(RISE, True), nominal(FALL, True)], []) == []


def write_inputs(folder, rows, checks, pending_text=""):
    montecarlo.write_statistics(folder / "statistics.csv", rows, "ns")
    montecarlo.write_nominal(folder / "nominal.csv", checks)
    (folder / "pending").write_text(pending_text)


def run_main(folder, report_path=FIXTURE):
    return crosscheck.main(["--report", str(report_path), "--mc", str(folder), "--pending", str(folder / "pending")])


def test_main_passes_and_fails(tmp_path):
    print("the command on good inputs, then with a spread miss", flush=True)
    write_inputs(tmp_path, table(1.0, 1.0), [nominal(RISE, True), nominal(FALL, True)])
    assert run_main(tmp_path) == 0
    write_inputs(tmp_path, table(1.0, 1.5), [nominal(RISE, True), nominal(FALL, True)])
    assert run_main(tmp_path) == 1


def test_main_nominal_miss(tmp_path):
    print("a nominal miss fails until the pending list names it", flush=True)
    write_inputs(tmp_path, table(1.0, 1.0), [nominal(RISE, False), nominal(FALL, True)])
    assert run_main(tmp_path) == 1
    write_inputs(tmp_path, table(1.0, 1.0), [nominal(RISE, False), nominal(FALL, True)],
                 "mc:nominal:sg13g2_dfrbp_1/tt_0p50V_25C/rise/delay  misses by 1 ns\n")
    assert run_main(tmp_path) == 0


def test_main_missing_inputs(tmp_path):
    print("missing report, statistics or nominal file", flush=True)
    write_inputs(tmp_path, table(1.0, 1.0), [nominal(RISE, True), nominal(FALL, True)])
    assert run_main(tmp_path, tmp_path / "no_report.json") == 2
    (tmp_path / "statistics.csv").unlink()
    assert run_main(tmp_path) == 2
    write_inputs(tmp_path, table(1.0, 1.0), [])
    assert run_main(tmp_path) == 2
    (tmp_path / "nominal.csv").unlink()
    assert run_main(tmp_path) == 2


@pytest.mark.parametrize("name, garble", [
    ("statistics.csv", lambda text: text.replace("mean_ns", "mean_ps")),
    ("statistics.csv", lambda text: text.rsplit(",", 3)[0] + "\n"),
    ("statistics.csv", lambda text: text.replace(",100,100,", ",100,x,", 1)),
    ("nominal.csv", lambda text: text.replace(",yes", ",maybe", 1)),
    ("nominal.csv", lambda text: text.replace(",delay,", ",settle,", 1)),
    ("nominal.csv", lambda text: text.rsplit(",", 2)[0] + "\n"),
])
def test_main_garbled_inputs(tmp_path, name, garble):
    print(f"garbled {name}", flush=True)
    write_inputs(tmp_path, table(1.0, 1.0), [nominal(RISE, True), nominal(FALL, True)])
    path = tmp_path / name
    path.write_text(garble(path.read_text()))
    assert run_main(tmp_path) == 2
