# Tail check of the estimates
import csv
import math
import re
from pathlib import Path

import pytest

from fivmin.liberty import characterise
from fivmin.montecarlo import distributions
from fivmin.sim import deck, kit as kitmod, waveform
from fivmin import cells
from fivmin.vddmin import deep, estimates, yieldmodel
from fivmin.vddmin.estimates import GAUSSIAN, LOGNORMAL
from fivmin.vddmin.yieldmodel import YieldError

CELL = "sg13g2_dfrbp_1"
DEEP_SUPPLY = 0.41


def say(text):
    print(text, flush=True)


def record(supply, failed, period=100.0, samples=100, unknown=0, gaussian=1e-6, nominal="pass", settle=5.0,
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


def deep_row(failed, samples=4000, unknown=0, period=100.0, supply=DEEP_SUPPLY, index=0, chosen_by="100",
             gaussian=2.5e-3, lognormal=4e-3, alpha=1e-6, cpu=8000.0):
    ratio = (failed + unknown) / samples
    low = yieldmodel.clopper_pearson(failed, samples)[0]
    high = yieldmodel.clopper_pearson(failed + unknown, samples)[1]
    compared = ratio < deep.COMPARED_BELOW
    row = {"cell": CELL, "supply_v": supply, "deep_index": index, "chosen_by": chosen_by, "period_ns": period,
           "samples": samples, "failed": failed, "unknown": unknown, "ratio_high": ratio, "interval_low": low,
           "interval_high": high, "compared": compared, "cpu_s": cpu}
    for name, value in (("gaussian", gaussian), ("lognormal", lognormal), ("alpha_power", alpha)):
        row[name] = value
        row[f"{name}_log10"] = None if value is None else math.log10(value)
    for name in ("gaussian", "lognormal"):
        row[f"{name}_inside"] = estimates.inside(row[name], low, high) if compared else None
    assert set(row) == set(deep.DEEP_COLUMNS)
    return row


def deep_samples(failed, unknown=0, samples=4000, supply=DEEP_SUPPLY):
    # Failures are late rise edges, unknowns are ngspice errors on both edges
    rows = []
    for k in range(samples):
        for edge in ("rise", "fall"):
            outcome, settle = "pass", 5.0
            if k < failed and edge == "rise":
                outcome, settle = "late", 150.0
            elif failed <= k < failed + unknown:
                outcome, settle = "error", None
            rows.append({"cell": CELL, "supply_v": supply, "sample": str(k), "edge": edge, "outcome": outcome,
                         "settle": settle, "window": 200.0, "cpu_s": 2.0})
    return rows


# --------------------------------------------------------------------------
# Deep supplies


def test_deep_supply_is_the_lowest_clean_one():
    counts = {100.0: {0.42: (100, 0), 0.41: (100, 0), 0.40: (100, 3), 0.39: (100, 50)}}
    chosen, unchecked = deep.deep_supplies(counts)
    say(f"100 ns: {chosen}")
    assert chosen == [{"supply": 0.41, "index": 0, "periods": [100.0]}] and unchecked == {}


def test_period_without_a_low_failure_gives_way_to_the_next():
    counts = {100.0: {0.42: (100, 0), 0.41: (100, 0), 0.40: (100, 0)},
              50.0: {0.47: (100, 0), 0.46: (100, 0), 0.45: (100, 10), 0.44: (100, 100)},
              20.0: {0.52: (100, 0), 0.51: (100, 0), 0.50: (100, 20), 0.49: (100, 100)}}
    chosen, unchecked = deep.deep_supplies(counts)
    say(f"chosen {chosen}, not checked {unchecked}")
    assert chosen == [{"supply": 0.46, "index": 0, "periods": [50.0]},
                      {"supply": 0.51, "index": 1, "periods": [20.0]}]
    assert list(unchecked) == [100.0] and "no sweep failure at the lowest supply" in unchecked[100.0]


def test_two_periods_on_one_supply_share_it():
    counts = {50.0: {0.42: (100, 0), 0.41: (100, 0), 0.40: (100, 60)},
              100.0: {0.42: (100, 0), 0.41: (100, 0), 0.40: (100, 3)}}
    chosen, _ = deep.deep_supplies(counts)
    assert chosen == [{"supply": 0.41, "index": 0, "periods": [100.0, 50.0]}]


def test_only_the_two_longest_periods_choose():
    by_period = {10.0: 0.61, 100.0: 0.41, 20.0: 0.51, 50.0: 0.46}
    counts = {period: {round(supply + 0.01, 2): (100, 0), supply: (100, 0), round(supply - 0.01, 2): (100, 40)}
              for period, supply in by_period.items()}
    for order in (counts, dict(reversed(list(counts.items())))):
        chosen, unchecked = deep.deep_supplies(order)
        assert [(item["supply"], item["periods"]) for item in chosen] == [(0.41, [100.0]), (0.46, [50.0])]
        assert unchecked == {}


def test_failure_at_the_highest_supply_is_not_checked():
    counts = {100.0: {0.42: (100, 1), 0.41: (100, 5), 0.40: (100, 50)}}
    chosen, unchecked = deep.deep_supplies(counts)
    assert chosen == [] and "a sweep failure at the highest supply" in unchecked[100.0]


# --------------------------------------------------------------------------
# Seed blocks and sample count


@pytest.mark.parametrize("base", [1, 4242])
def test_deep_seed_blocks_overlap_nothing(base):
    sweep = {distributions.sample_seed(base, cell, k)
             for cell in distributions.CELL_ORDER for k in range(distributions.MAX_SAMPLES)}
    blocks = [{deep.deep_seed(base, index, cell, k) for k in range(deep.MAX_SAMPLES)}
              for index in (0, 1) for cell in distributions.CELL_ORDER]
    union = set().union(*blocks)
    say(f"base {base}: sweep seeds {min(sweep)} to {max(sweep)}, deep seeds {min(union)} to {max(union)}")
    assert all(len(block) == deep.MAX_SAMPLES for block in blocks)
    assert len(union) == len(blocks) * deep.MAX_SAMPLES
    assert not union & sweep


@pytest.mark.parametrize("index, k", [(deep.BLOCK_OFFSET // deep.SUPPLY_STRIDE, 0), (-1, 0),
                                      (0, deep.MAX_SAMPLES), (0, -1)])
def test_deep_seed_outside_its_block_fails(index, k):
    with pytest.raises(YieldError, match="outside its seed block"):
        deep.deep_seed(1, index, CELL, k)


@pytest.mark.parametrize("count, valid", [(99, False), (100, True), (10000, True), (10001, False),
                                          (True, False), (100.0, False)])
def test_sample_count_limits(count, valid):
    if valid:
        assert deep.check_count(count) == count
    else:
        with pytest.raises(YieldError, match="outside"):
            deep.check_count(count)


# --------------------------------------------------------------------------
# Comparison


@pytest.mark.parametrize("failed, unknown, compared", [(39, 0, True), (38, 1, True), (40, 0, False),
                                                       (41, 0, False)])
def test_deep_rows_compare_below_one_percent(failed, unknown, compared):
    chosen = [{"supply": DEEP_SUPPLY, "index": 0, "periods": [100.0, 50.0]}]
    records = [record(DEEP_SUPPLY, 0, period=period, gaussian=1e-3, lognormal=9e-3) for period in (100.0, 50.0)]
    rows = deep.deep_rows(deep_samples(failed, unknown), records, CELL, chosen, [100.0, 50.0])
    say(f"{failed} failed and {unknown} unknown of 4000: ratio {rows[0]['ratio_high']:g}, compared "
        f"{rows[0]['compared']}, interval {rows[0]['interval_low']:.4g} to {rows[0]['interval_high']:.4g}")
    assert [row["period_ns"] for row in rows] == [100.0, 50.0]
    for row in rows:
        expected = deep_row(failed, unknown=unknown, period=row["period_ns"], chosen_by="100 50", gaussian=1e-3,
                            lognormal=9e-3)
        for name in deep.DEEP_COLUMNS:
            if isinstance(expected[name], float):
                assert row[name] == pytest.approx(expected[name], rel=1e-8), name
            else:
                assert row[name] == expected[name], name
    assert rows[0]["compared"] is compared
    if compared:
        assert rows[0]["gaussian_inside"] is False and rows[0]["lognormal_inside"] is True


def test_deep_rows_need_an_estimate_at_the_deep_supply():
    chosen = [{"supply": DEEP_SUPPLY, "index": 0, "periods": [100.0]}]
    with pytest.raises(YieldError, match="no sweep estimate"):
        deep.deep_rows(deep_samples(3, samples=100), [record(0.42, 0)], CELL, chosen, [100.0])


def test_deep_misses_name_each_tail():
    rows = [deep_row(10, gaussian=1e-5, lognormal=0.5), deep_row(10, period=50.0, gaussian=None),
            deep_row(40, period=20.0, gaussian=1e-9, lognormal=0.9)]
    lines = deep.deep_misses(rows)
    say("\n".join(lines))
    assert len(lines) == 3
    assert lines[0].startswith("estimate:gaussian-tail-deep:") and "below" in lines[0]
    assert lines[1].startswith("estimate:lognormal-tail-deep:") and "above" in lines[1]
    assert lines[2].startswith("estimate:gaussian-tail-deep:") and "50 ns" in lines[2] and "no value" in lines[2]
    assert not any("20 ns" in line for line in lines)
    assert "below its lower end" in lines[0] and "above its upper end" in lines[1]


# --------------------------------------------------------------------------
# Estimate to use


def sweep_records(gaussian=0.3, lognormal=0.3):
    # Alpha-power at 1e-6 lies below the interval of 30 of 100, so it never qualifies
    return [record(0.45, 30, gaussian=gaussian, lognormal=lognormal),
            record(0.50, 0, gaussian=1e-5, lognormal=1e-4)]


@pytest.mark.parametrize("gaussian, lognormal, named", [(2.5e-3, 4e-3, GAUSSIAN), (4e-3, 2.5e-3, LOGNORMAL)])
def test_estimate_with_the_better_likelihood_is_named(gaussian, lognormal, named):
    found = deep.estimate_to_use(sweep_records(), [deep_row(10, gaussian=gaussian, lognormal=lognormal)], CELL)
    say(f"Gaussian {gaussian:g}, log-normal {lognormal:g}: {found['named']} ({found['reason']})")
    assert found["kind"] == deep.NAMED and found["named"] == named
    assert found["qualified"] == [GAUSSIAN, LOGNORMAL]


def test_equal_likelihoods_tie():
    found = deep.estimate_to_use(sweep_records(), [deep_row(10, gaussian=2.5e-3, lognormal=2.5e-3)], CELL)
    assert found["kind"] == deep.TIED and found["named"] is None


def test_zero_deep_counts_do_not_discriminate():
    found = deep.estimate_to_use(sweep_records(), [deep_row(0, gaussian=1e-5, lognormal=1e-4)], CELL)
    assert found["kind"] == deep.NOT_DISCRIMINATING and found["named"] is None
    assert found["qualified"] == [GAUSSIAN, LOGNORMAL]


def test_no_qualifier_and_sweep_only():
    found = deep.estimate_to_use(sweep_records(gaussian=1e-6, lognormal=0.9), [deep_row(10)], CELL)
    assert found["kind"] == deep.NONE_QUALIFIES and found["named"] is None
    found = deep.estimate_to_use(sweep_records(lognormal=0.9), None, CELL)
    say(f"without a tail check: {found['named']} ({found['reason']})")
    assert found["kind"] == deep.SWEEP_ONLY and found["named"] == GAUSSIAN


def test_log_likelihood_by_hand():
    # ln(2.5e-4) = -8.294050 and 3999 ln(1 - 2.5e-4) = -0.999875
    row = deep_row(1, gaussian=2.5e-4)
    value = deep.log_likelihood([row], "gaussian")
    say(f"1 of 4000 at Y = 2.5e-4: log-likelihood {value:.5f}, by hand -9.29392")
    assert value == pytest.approx(-9.29392, abs=1e-5)
    row["gaussian"], row["gaussian_log10"] = 0.0, -math.inf
    assert deep.log_likelihood([row], "gaussian") == -math.inf
    row["gaussian"], row["gaussian_log10"] = None, None
    assert deep.log_likelihood([row], "gaussian") == -math.inf


def test_log_likelihood_of_a_tail_next_to_one():
    # An alpha-power law far past its threshold gives a log10 Y of about -1e-20 at a compared deep row
    row = deep_row(10)
    row["alpha_power"], row["alpha_power_log10"] = 1.0, -1e-20
    found = deep.estimate_to_use(sweep_records(), [row], CELL)
    assert found["named"] == GAUSSIAN
    log_y = -1e-20 * math.log(10)
    expected = 10 * log_y + 3990 * math.log(-math.expm1(log_y))
    assert deep.log_likelihood([row], "alpha_power") == pytest.approx(expected)


# --------------------------------------------------------------------------
# deep.csv


def deep_file_rows():
    return [deep_row(10, chosen_by="100 50"), deep_row(40, period=50.0, chosen_by="100 50", lognormal=0.5),
            deep_row(0, supply=0.46, index=1, period=20.0, chosen_by="20", gaussian=None, cpu=7421.25)]


def test_deep_file_round_trip(tmp_path):
    rows = deep_file_rows()
    back = deep.read_deep(deep.write_deep(tmp_path / deep.DEEP_FILE, rows))
    say(f"read back {len(back)} deep rows")
    assert len(back) == len(rows)
    for written, read in zip(rows, back):
        for name in deep.DEEP_COLUMNS:
            if name == "chosen_by":
                assert read[name] == tuple(float(value) for value in written[name].split())
            elif isinstance(written[name], float):
                assert read[name] == pytest.approx(written[name], rel=1e-8), name
            else:
                assert read[name] == written[name], name


def edit(line, column, value):
    fields = line.split(",")
    fields[deep.DEEP_COLUMNS.index(column)] = value
    return ",".join(fields)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "cut short"),
    (lambda lines: [lines[0], edit(lines[1], "failed", "1O")] + lines[2:], "whole number"),
    (lambda lines: [lines[0], edit(lines[1], "interval_high", "0.5")] + lines[2:], "do not follow"),
    (lambda lines: [lines[0], edit(lines[1], "compared", "no")] + lines[2:], "compared does not follow"),
    (lambda lines: [lines[0], edit(lines[1], "gaussian_inside", "no")] + lines[2:], "gaussian_inside"),
    (lambda lines: [lines[0], edit(lines[1], "lognormal_log10", "-3.5")] + lines[2:], "not 10 to the"),
])
def test_garbled_deep_file_fails(tmp_path, change, message):
    path = deep.write_deep(tmp_path / deep.DEEP_FILE, deep_file_rows())
    lines = change(path.read_text().splitlines())
    path.write_text("".join(f"{line}\n" for line in lines))
    with pytest.raises(YieldError, match=message):
        deep.read_deep(path)


def test_missing_deep_file_fails(tmp_path):
    with pytest.raises(YieldError, match="no such file"):
        deep.read_deep(tmp_path / deep.DEEP_FILE)


def test_chosen_by_keeps_the_digits_of_its_period(tmp_path):
    period = 33.3333333
    chosen = [{"supply": DEEP_SUPPLY, "index": 0, "periods": [period]}]
    rows = deep.deep_rows(deep_samples(0, samples=100), [record(DEEP_SUPPLY, 0, period=period)], CELL, chosen,
                          [period])
    back = deep.read_deep(deep.write_deep(tmp_path / deep.DEEP_FILE, rows))
    say(f"period {back[0]['period_ns']!r}, chosen by {back[0]['chosen_by']}")
    assert estimates.same_period(back[0]["chosen_by"][0], back[0]["period_ns"])


# --------------------------------------------------------------------------
# Deep rows against estimates.csv


def test_deep_rows_must_match_the_estimates():
    rows = [deep_row(10, gaussian=2.5e-3, lognormal=4e-3, alpha=1e-6)]
    deep.match_estimates(rows, [record(DEEP_SUPPLY, 0, gaussian=2.5e-3, lognormal=4e-3, alpha=1e-6)])
    with pytest.raises(YieldError, match="run fivmin vddmin --deep again"):
        deep.match_estimates(rows, [record(DEEP_SUPPLY, 0, gaussian=3e-3, lognormal=4e-3, alpha=1e-6)])
    with pytest.raises(YieldError, match="has no estimate"):
        deep.match_estimates(rows, [record(0.42, 0, gaussian=2.5e-3, lognormal=4e-3, alpha=1e-6)])


# --------------------------------------------------------------------------
# Deep count against the samples file


def test_deep_count_against_a_count_by_hand(tmp_path):
    # The case holds samples 0 to 39 of the 0.41 V tail check and the four that fail at 100 ns. In the case file each
    # of those four has a falling Q that stops between the rails inside the 100 ns window (no edge): samples 1656,
    # 2151, 2686 and 3745, so 4 of 44 fail at 100 ns.
    case = Path(__file__).parent / "cases" / "deep_samples_0p41V.csv"
    text = case.read_text()
    path = tmp_path / "deep_samples.csv"
    path.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("# Generated")))
    rows = distributions.read_samples(path, "ns")
    chosen = [{"supply": 0.41, "index": 0, "periods": [100.0]}]
    records = [record(0.41, 0, period=period) for period in (100.0, 70.0)]
    found = {row["period_ns"]: row for row in deep.deep_rows(rows, records, CELL, chosen, [100.0, 70.0])}
    say(f"tail check case: {found[100.0]['failed']} of {found[100.0]['samples']} fail at 100 ns, "
        f"{found[70.0]['failed']} at 70 ns")
    assert (found[100.0]["samples"], found[100.0]["failed"], found[100.0]["unknown"]) == (44, 4, 0)

    # Count again from the text at 70 ns: a sample fails when an edge is wrong, has no edge or settles after 70 ns
    failing = set()
    for fields in csv.DictReader(line for line in text.splitlines() if not line.startswith("#")):
        if fields["outcome"] in ("wrong", "no edge") or float(fields["settle_ns"]) > 70.0:
            failing.add(fields["sample"])
    assert {"1656", "2151", "2686", "3745"} <= failing
    assert found[70.0]["failed"] == len(failing)


# --------------------------------------------------------------------------
# Whole tail check with a stand-in pool

NS = 1e-9
PLANTED_FAILURES = (3, 57)


def planted_settle(k, edge):
    """Settle time in s that the stand-in pool gives edge `edge` of deep sample k; two samples rise after 100 ns."""
    if edge == waveform.RISE:
        return (150.0 + k) * NS if k in PLANTED_FAILURES else (5.0 + 0.01 * k) * NS
    return (6.0 + 0.02 * k) * NS


class SamplePool:
    """Answers each sample deck from its seed, without ngspice."""

    def __init__(self, first_seed):
        self.first_seed = first_seed
        self.decks = 0

    def say(self, text):
        say(text)

    def run(self, jobs, title="simulations", quiet=False):
        say(f"stand-in pool: {title}, {len(jobs)} decks")
        results = []
        for job in jobs:
            k = int(re.search(r"\.option seed=(\d+)", job.deck).group(1)) - self.first_seed
            captures = []
            for edge in (waveform.RISE, waveform.FALL):
                settle = planted_settle(k, edge)
                captures.append({"out_dir": edge, "outcome": waveform.PASS if settle < 100 * NS else waveform.LATE,
                                 "detail": "stand-in", "delay": 0.5 * settle, "settle": settle,
                                 "transition": 0.25 * settle, "final": job.args["vdd"] if edge == waveform.RISE else 0.0,
                                 "captured": 1 if edge == waveform.RISE else 0})
            results.append({"status": "ok", "figures": {"captures": captures}, "cpu_s": 1.0 + 0.001 * k})
            self.decks += 1
        return results


def test_tail_check_samples_round_trip_through_its_own_path(tmp_path, monkeypatch):
    kit = kitmod.load_kit()
    cell = cells.CELLS[CELL]
    base = 1
    sweep = [{"cell": CELL, "supply_v": supply, "sample": str(k), "edge": "rise",
              "seed": base + k + distributions.SEED_STRIDE * distributions.cell_index(CELL)}
             for supply in (0.42, 0.41, 0.40) for k in range(100)]
    records = [record(0.42, 0), record(0.41, 0), record(0.40, 3, gaussian=0.02, lognormal=0.03, alpha=0.01)]
    monkeypatch.setattr(characterise, "timebase",
                        lambda pool, kit, corner: deck.Timebase(delay=0.2 * NS, transition=0.3 * NS,
                                                                nominal_transition=0.03 * NS))
    pool = SamplePool(deep.deep_seed(base, 0, CELL, 0))

    found, chosen, unchecked = deep.run(pool, kit, cell, records, sweep, [100 * NS], 100, tmp_path)
    say(f"tail check: {chosen}, {found[0]['failed']} of {found[0]['samples']} failed")
    assert chosen == [{"supply": 0.41, "index": 0, "periods": [100.0]}] and unchecked == {}
    assert pool.decks == 100
    assert [(row["supply_v"], row["period_ns"], row["samples"], row["failed"], row["unknown"]) for row in found] == [
        (0.41, 100.0, 100, len(PLANTED_FAILURES), 0)]
    assert found[0]["cpu_s"] == pytest.approx(sum(1.0 + 0.001 * k for k in range(100)), rel=1e-8)

    # Compare the samples file with the planted values, in ns
    written = distributions.read_samples(tmp_path / "yield" / deep.SAMPLES_FILE, "ns")
    assert len(written) == 200
    for row in written:
        k = int(row["sample"])
        settle = planted_settle(k, row["edge"])
        assert row["supply_v"] == 0.41 and row["window"] == pytest.approx(100.0, rel=1e-9)
        assert row["seed"] == deep.deep_seed(base, 0, CELL, k)
        assert row["settle"] == pytest.approx(settle / NS, rel=1e-9), (k, row["edge"])
        assert row["delay"] == pytest.approx(0.5 * settle / NS, rel=1e-9)
        assert row["transition"] == pytest.approx(0.25 * settle / NS, rel=1e-9)
        assert row["outcome"] == (waveform.LATE if settle > 100 * NS else waveform.PASS)
