# Push-out spread tests
import re

import pytest

from fivmin.liberty import constraint, spread
from fivmin.sim import deck
from fivmin.sim import kit as kitmod
from fivmin.cells import DFRBP_1, NO_CHANGE, WIDTH
from fivmin.liberty.constraint import STOP_WIDTH, SearchError

PS = 1e-12
BASE = deck.Timebase(delay=50e-12, transition=40e-12, nominal_transition=40e-12)
CORNER = deck.Corner(1.2)
AUX_SLEW = 100 * PS
LIMITS = (5.0, 2e-12)
JOB_NAME = re.compile(r"^(\S+) (\S+) (\S+) constrained (\S+) related (\S+) skew (\S+)$")
NAMES = [item.name for item in DFRBP_1.constraints]
# Skews pass through 6-digit job names, so results allow a femtosecond
TOLERANCE = 1e-15


def knee(name):
    """Fake skew below which the delay of a table's trial starts to grow, and the width of its growth."""
    index = NAMES.index(name)
    return (200 + 10 * index) * PS, (20 + 30 * index) * PS


class PushPool:
    """Answers each trial with a delay that grows by 20 % over a table's width below its knee."""

    def __init__(self):
        self.trials = 0

    def run(self, jobs, title="simulations", quiet=False):
        results = []
        for job in jobs:
            self.trials += 1
            name, skew = JOB_NAME.match(job.name).group(2), float(JOB_NAME.match(job.name).group(6))
            start, width = knee(name)
            if job.args["rule"] == NO_CHANGE:
                results.append({"status": "ok", "figures": {"outcome": "pass", "detail": ""}, "cpu_s": 0.0})
                continue
            delay = 100 * PS * (1 + 0.2 * max(0.0, (start - skew) / width))
            figures = {"outcome": "pass" if skew > start - width else "no edge", "delay": delay, "detail": ""}
            results.append({"status": "ok", "figures": figures, "cpu_s": 0.0})
        return results

    def say(self, text):
        print(text)


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit()


@pytest.fixture(scope="module")
def spread_run(kit):
    slews = constraint.constraint_slews(kit, BASE)
    values = {}
    for item in DFRBP_1.constraints:
        start, width = knee(item.name)
        entry = start - 0.5 * width
        values[item.name] = [entry] * len(slews) if item.placement == WIDTH else [[entry] * len(slews)] * len(slews)
    pool = PushPool()
    rows = spread.spread_rows(pool, kit, DFRBP_1, CORNER, BASE, slews, values, AUX_SLEW, LIMITS)
    print(f"{len(rows)} rows from {pool.trials} trials")
    return slews, rows


# Places and searches


def test_places_cover_three_rows_or_the_whole_pulse_table():
    slews = tuple(range(1, 10))
    setup = DFRBP_1.constraints[0]
    pulse = next(item for item in DFRBP_1.constraints if item.placement == WIDTH)
    assert sorted({place[0] for place, _, _ in spread.spread_places(setup, slews)}) == [0, 4, 8]
    assert len(spread.spread_places(setup, slews)) == 27
    assert [place for place, _, _ in spread.spread_places(pulse, slews)] == [(row,) for row in range(9)]


def test_each_point_moves_by_a_tenth_of_its_width(spread_run):
    slews, rows = spread_run
    measured = [item for item in DFRBP_1.constraints if item.rule != NO_CHANGE]
    assert {row["table"] for row in rows} == {item.name for item in measured}
    # A late history has no deck at other limits, so its rows carry the reason and fail their class
    late = [row for row in rows if row["table"].endswith("-late")]
    assert late and all(row["error"] == "a late history is not searched at other push-out limits" for row in late)
    for row in rows:
        if row in late:
            continue
        start, width = knee(row["table"])
        assert not row["error"], row
        # The delay reaches 1.09 and 1.11 times its long-skew value 0.45 and 0.55 widths below the knee
        assert start - 0.45 * width - TOLERANCE <= row["low_ps"] * PS <= start - 0.45 * width + STOP_WIDTH + TOLERANCE
        assert start - 0.55 * width - TOLERANCE <= row["high_ps"] * PS <= start - 0.55 * width + STOP_WIDTH + TOLERANCE
        assert row["spread_ps"] == pytest.approx(0.1 * width / PS, abs=STOP_WIDTH / PS + 1e-3)
    print(f"{len(rows)} points, spreads {sorted({round(row['spread_ps'], 1) for row in rows if row not in late})} ps")


def test_limits_must_lie_either_side_of_the_tables(kit):
    for limits in ((0.11, 0.09), (0.10, 0.11), (0.09, 0.10), (0.0, 0.11)):
        with pytest.raises(SearchError):
            spread.spread_rows(PushPool(), kit, DFRBP_1, CORNER, BASE, (1e-11,), {}, AUX_SLEW, LIMITS, limits)


def test_missing_entry_and_unknown_table_fail(kit):
    slews = constraint.constraint_slews(kit, BASE)
    setup = DFRBP_1.constraints[0]
    table = [[float("nan")] * len(slews) for _ in slews]
    rows = spread.spread_rows(PushPool(), kit, DFRBP_1, CORNER, BASE, slews, {setup.name: table}, AUX_SLEW, LIMITS)
    assert rows and all(row["error"] == "the table has no entry here" for row in rows)
    assert not spread.class_spreads(rows, {"setup"}, LIMITS)["setup"]["passed"]
    with pytest.raises(SearchError):
        spread.spread_rows(PushPool(), kit, DFRBP_1, CORNER, BASE, slews, {"D/nokit/rise": table}, AUX_SLEW, LIMITS)


# Class verdicts


def row(kind, table_ps, low_ps, high_ps, error=""):
    return {"class": kind, "table": f"{kind} table", "row": 0, "column": 0, "table_ps": table_ps, "low_ps": low_ps,
            "high_ps": high_ps, "error": error}


@pytest.mark.parametrize("low, high", [(120.0, 100.0), (100.0, 120.0)])
def test_spread_is_the_same_in_both_orders(low, high):
    verdict = spread.class_spreads([row("hold", 110.0, low, high)], {"hold"}, LIMITS)["hold"]
    assert verdict["spread_ps"] == pytest.approx(20.0)
    assert verdict["bound_ps"] == pytest.approx(5.5)
    assert not verdict["passed"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_is_picked_in_either_order(order):
    # 3 ps of a 2 ps floor outranks 40 ps of a 50 ps bound
    rows = [row("setup", 1000.0, 1020.0, 980.0), row("setup", 10.0, 11.5, 8.5)][::order]
    verdict = spread.class_spreads(rows, {"setup"}, LIMITS)["setup"]
    assert verdict["spread_ps"] == pytest.approx(3.0)
    assert verdict["of_bound"] == pytest.approx(1.5)
    assert verdict["passed"]


@pytest.mark.parametrize("spread_ps, passed", [(4.0 * 1.0001, False), (4.0 * 0.9999, True)])
def test_spread_just_past_twice_the_bound_misses(spread_ps, passed):
    verdict = spread.class_spreads([row("removal", 20.0, 30.0 + spread_ps, 30.0)], {"removal"}, LIMITS)["removal"]
    assert verdict["passed"] is passed
    if not passed:
        assert "move more than 2 bounds" in verdict["reason"]


@pytest.mark.parametrize("bad", [
    row("hold", 50.0, None, 40.0, "push-out 0.09: no bracket"),
    row("hold", 50.0, 45.0, None),
    row("hold", None, 45.0, 40.0, "the table has no entry here"),
])
def test_failed_point_fails_its_class(bad):
    verdicts = spread.class_spreads([row("hold", 50.0, 45.0, 44.0), bad], {"hold"}, LIMITS)
    assert not verdicts["hold"]["passed"] and verdicts["hold"]["reason"]


def test_garbled_row_and_missing_class_fail():
    with pytest.raises(SearchError):
        spread.class_spreads([{"class": "hold", "table": "hold", "low_ps": 1.0}], {"hold"}, LIMITS)
    verdicts = spread.class_spreads([row("hold", 50.0, 45.0, 44.0)], {"hold", "setup"}, LIMITS)
    assert verdicts["hold"]["passed"]
    assert not verdicts["setup"]["passed"] and "no point" in verdicts["setup"]["reason"]


def test_rows_write_every_column(tmp_path, spread_run):
    _, rows = spread_run
    path = spread.write_rows(tmp_path / "spread.csv", rows)
    lines = path.read_text().splitlines()
    assert lines[0].split(",") == spread.COLUMNS
    assert len(lines) == len(rows) + 1
