# Yield of N units
import math

import pytest

from fivmin import yieldmodel
from fivmin.yieldmodel import YieldError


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
