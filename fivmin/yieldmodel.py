# Yield of N units
import math


class YieldError(Exception):
    """A failure ratio, unit count or target yield is out of range."""


def _check_ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not 0.0 <= ratio <= 1.0:
        raise YieldError(f"failure ratio {ratio!r} is outside 0 to 1")
    return float(ratio)


def _check_units(units):
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise YieldError(f"unit count {units!r} is not a whole number of 1 or more")
    return units


def design_yield(ratio, units):
    """Share of designs of `units` units that work when one unit fails with `ratio`: (1 - Y)^N."""
    ratio, units = _check_ratio(ratio), _check_units(units)
    # Go through the logarithm so that a ratio of 1e-9 over a million units keeps its digits
    return math.exp(units * math.log1p(-ratio)) if ratio < 1.0 else 0.0


def allowed_ratio(target, units):
    """The largest failure ratio of one unit at which `units` units still meet the target yield."""
    units = _check_units(units)
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not 0.0 < target < 1.0:
        raise YieldError(f"target yield {target!r} is outside the open range 0 to 1")
    return -math.expm1(math.log(target) / units)
