# Long-skew reference tests
import dataclasses
import math
import re

import numpy as np
import pytest

from fivmin.liberty import constraint
from fivmin.sim import deck, rules
from fivmin.sim import kit as kitmod
from fivmin.cells import DFRBP_1, WIDTH
from fivmin.liberty.constraint import REFERENCE_CHANGE, REFERENCE_DOUBLINGS

PS = 1e-12
BASE = deck.Timebase(delay=50e-12, transition=40e-12, nominal_transition=40e-12)
CORNER = deck.Corner(1.2)
AUX_SLEW = 100 * PS
SETUP = DFRBP_1.constraints[0]
SKEW = re.compile(r" skew (\S+)$")


class DelayPool:
    """Answers long-skew trials with a delay that is a function of the skew; records the skews run."""

    def __init__(self, delay_of):
        self.delay_of = delay_of
        self.skews = []

    def run(self, jobs, title="simulations", quiet=False):
        results = []
        for job in jobs:
            skew = float(SKEW.search(job.name).group(1))
            self.skews.append(skew)
            results.append(self.delay_of(skew))
        return results

    def say(self, text):
        print(text)


def passing(delay):
    return {"status": "ok", "figures": {"outcome": "pass", "delay": delay, "detail": ""}, "cpu_s": 0.0}


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit()


def first_skew(kit, slew=30 * PS):
    return float(f"{constraint.long_skew(BASE, kit.header, AUX_SLEW, slew):.6g}")


def reference(kit, delay_of, slews=(30 * PS,)):
    pool = DelayPool(delay_of)
    figures, misses = constraint.references(pool, kit, DFRBP_1, CORNER, BASE, SETUP, list(slews), AUX_SLEW)
    print(f"skews run: {', '.join(f'{skew * 1e9:.4g}' for skew in pool.skews)} ns; misses {misses}")
    return pool, figures, misses


# Convergence rule


@pytest.mark.parametrize("change, converged", [(REFERENCE_CHANGE * 1.001, False), (REFERENCE_CHANGE * 0.999, True)])
def test_change_just_past_the_limit_extends_the_skew(kit, change, converged):
    start = first_skew(kit)

    # Let the delay move by the change at the first doubling, then stay
    def delay_of(skew):
        return passing(100 * PS if skew < 1.5 * start else 100 * PS * (1 - change))
    pool, figures, misses = reference(kit, delay_of)

    assert not misses
    chosen = figures[30 * PS]
    if converged:
        assert pool.skews == pytest.approx([start, 2 * start])
        assert chosen["reference_skew"] == pytest.approx(start)
        assert chosen["delay"] == pytest.approx(100 * PS)
    else:
        assert pool.skews == pytest.approx([start, 2 * start, 4 * start])
        assert chosen["reference_skew"] == pytest.approx(2 * start)
        assert chosen["delay"] == pytest.approx(100 * PS * (1 - change))
    assert chosen["reference_change"] < REFERENCE_CHANGE


@pytest.mark.parametrize("delay, doubled", [(100 * PS, 100.2 * PS), (100.2 * PS, 100 * PS)])
def test_change_is_the_same_share_in_both_orders(delay, doubled):
    change = constraint.reference_change(delay, doubled)
    assert change == pytest.approx(0.2 * PS / delay)
    assert not constraint.reference_converged(delay, doubled)


def test_delay_that_never_settles_is_a_miss(kit):
    # A delay falling 1 % at every doubling never converges
    def delay_of(skew):
        return passing(100 * PS * 0.99 ** round(math.log2(skew / first_skew(kit))))
    pool, figures, misses = reference(kit, delay_of)

    assert figures == {}
    assert len(misses) == 1 and "still moves 1 %" in misses[0] and f"{REFERENCE_DOUBLINGS} doublings" in misses[0]
    assert len(pool.skews) == REFERENCE_DOUBLINGS + 2


def test_each_slew_converges_on_its_own(kit):
    slow = first_skew(kit, 2000 * PS)

    # Let only the 2 ns slew move at its first doubling
    def delay_of(skew):
        return passing(95 * PS if skew > 1.5 * slow else 100 * PS)
    _, figures, misses = reference(kit, delay_of, (30 * PS, 2000 * PS))

    assert first_skew(kit, 30 * PS) * 2 < 1.5 * slow
    assert not misses
    assert figures[30 * PS]["reference_skew"] == pytest.approx(first_skew(kit, 30 * PS))
    assert figures[2000 * PS]["reference_skew"] == pytest.approx(2 * slow)
    assert figures[2000 * PS]["delay"] == pytest.approx(95 * PS)


# Garbled and missing long-skew results


@pytest.mark.parametrize("result, words", [
    ({"status": "error", "figures": None, "message": "ngspice failed"}, "ngspice error"),
    ({"status": "ok", "figures": {"outcome": "no edge", "delay": None, "detail": "Q never moves"}}, "no edge"),
    ({"status": "ok", "figures": {"outcome": "pass", "detail": ""}}, "not a positive number"),
    ({"status": "ok", "figures": {"outcome": "pass", "delay": float("nan"), "detail": ""}}, "not a positive number"),
    ({"status": "ok", "figures": {"outcome": "pass", "delay": -1e-10, "detail": ""}}, "not a positive number"),
    ({"status": "ok", "figures": "garbage"}, "long-skew trial"),
    ({"status": "ok"}, "long-skew trial"),
])
@pytest.mark.parametrize("which", ["first", "doubled"])
def test_garbled_long_skew_trial_fails_the_slew(kit, result, words, which):
    start = first_skew(kit)

    def delay_of(skew):
        bad = skew < 1.5 * start if which == "first" else skew > 1.5 * start
        return result if bad else passing(100 * PS)
    _, figures, misses = reference(kit, delay_of)

    assert figures == {}
    assert len(misses) == 1 and words in misses[0]


def test_table_without_reference_has_no_entries(kit):
    slews = constraint.constraint_slews(kit, BASE)
    broken = f"related {slews[1]:.3g} "

    # Break the long-skew trials of one related slew only
    class OnePool(DelayPool):
        def run(self, jobs, title="simulations", quiet=False):
            results = []
            for job in jobs:
                skew = float(SKEW.search(job.name).group(1))
                if "long-skew" in title and broken in job.name:
                    results.append({"status": "error", "figures": None, "message": "ngspice failed"})
                elif "long-skew" in title or skew >= 0:
                    results.append(passing(100 * PS))
                else:
                    results.append({"status": "ok", "figures": {"outcome": "no edge", "delay": None, "detail": ""},
                                    "cpu_s": 0.0})
            return results

    cell = dataclasses.replace(DFRBP_1, constraints=(SETUP,))
    found = constraint.constraint_tables(OnePool(None), kit, cell, CORNER, BASE, slews, AUX_SLEW)
    table = found[SETUP.name]
    print(f"misses: {table.misses[:2]}")
    assert np.isnan(table.values[:, 1]).all()
    assert not np.isnan(np.delete(table.values, 1, axis=1)).any()
    assert any("ngspice error" in miss for miss in table.misses)
    assert sum("no long-skew figures" in miss for miss in table.misses) == len(slews)


def test_pulse_width_reference_runs_at_each_constrained_slew(kit):
    pulse = next(item for item in DFRBP_1.constraints if item.placement == WIDTH)
    pool = DelayPool(lambda skew: passing(100 * PS))
    figures, misses = constraint.references(pool, kit, DFRBP_1, CORNER, BASE, pulse, [30 * PS, 60 * PS], AUX_SLEW)
    assert not misses and sorted(figures) == [30 * PS, 60 * PS]
    assert len(pool.skews) == 4


# Push-out limit


@pytest.mark.parametrize("push_out, passed", [(0.09, False), (0.11, True)])
def test_push_out_limit_moves_the_verdict(push_out, passed):
    figures = {"outcome": "pass", "delay": 110 * PS, "detail": ""}
    verdict = rules.judge(SETUP.rule, figures, {"delay": 100 * PS}, push_out)
    assert verdict.passed is passed


@pytest.mark.parametrize("push_out", [0.0, 1.0, -0.1, "0.1", None, True])
def test_garbled_push_out_limit_fails(push_out):
    with pytest.raises(rules.RuleError):
        rules.judge(SETUP.rule, {"outcome": "pass", "delay": 1e-10, "detail": ""}, {"delay": 1e-10}, push_out)
