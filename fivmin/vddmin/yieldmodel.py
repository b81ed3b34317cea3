# Yield of N units
import math

from ..sim.waveform import ERROR, FALL, LATE, NO_EDGE, PASS, RISE, WRONG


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


# Failure ratio with its interval

CONFIDENCE = 0.95
SMALL_LOG_TAIL = -30.0


def clopper_pearson(failed, total, confidence=CONFIDENCE):
    """Two-sided Clopper-Pearson interval of a failure ratio from `failed` of `total`."""
    from scipy.stats import beta

    if isinstance(total, bool) or not isinstance(total, int) or total < 1:
        raise YieldError(f"sample count {total!r} is not a whole number of 1 or more")
    if isinstance(failed, bool) or not isinstance(failed, int) or not 0 <= failed <= total:
        raise YieldError(f"failed count {failed!r} is outside 0 to {total}")
    tail = (1.0 - confidence) / 2.0
    low = 0.0 if failed == 0 else float(beta.ppf(tail, failed, total - failed + 1))
    high = 1.0 if failed == total else float(beta.ppf(1.0 - tail, failed + 1, total - failed))
    return low, high


def resolution(total, confidence=CONFIDENCE):
    """The smallest upper limit that `total` samples can give: the limit at zero failures."""
    return clopper_pearson(0, total, confidence)[1]


# Probit scale


def probit(ratio):
    """The normal deviate z with a tail of `ratio` above it; 0 and 1 give +inf and -inf."""
    from scipy.special import ndtri

    ratio = _check_ratio(ratio)
    return float(-ndtri(ratio))


def either_fails(log_tails):
    """Log of the chance that any of several independent edges fails, from the log of each edge's tail. Each
    tail may be a number, or an array over supplies, and the result follows it."""
    import numpy as np
    from scipy.special import logsumexp

    tails = np.asarray(log_tails, dtype=float)
    if tails.ndim == 0 or tails.shape[0] == 0:
        raise YieldError("no edge to combine")
    if not np.all(tails <= 0.0):
        raise YieldError(f"log tails {log_tails!r} are not logs of ratios")

    worst = tails.max(axis=0)
    with np.errstate(divide="ignore"):
        combined = _log_one_minus_exp(np.sum(_log_one_minus_exp(tails), axis=0))
    # Below 1e-13 a tail is summed in log form, because exp() of a tail of 1e-400 is zero
    result = np.where(worst == 0.0, 0.0, np.where(worst < SMALL_LOG_TAIL, logsumexp(tails, axis=0), combined))
    return float(result) if result.ndim == 0 else result


def _log_one_minus_exp(values):
    """log(1 - exp(value)) for value < 0, accurate at both ends."""
    import numpy as np

    return np.where(values > -math.log(2.0), np.log(-np.expm1(values)), np.log1p(-np.exp(values)))


def probit_of_log(log_ratio):
    """probit() of a ratio given as its logarithm, which keeps tails far below float range."""
    from scipy.special import ndtri_exp

    if not log_ratio <= 0.0:
        raise YieldError(f"log ratio {log_ratio!r} is not the log of a ratio")
    return float(-ndtri_exp(log_ratio))


# Samples judged at a period

EDGES = (RISE, FALL)


def edge_fails(row, period):
    """Whether one edge of a sample fails at `period` (in the rows' time unit); None when ngspice failed."""
    outcome = row["outcome"]
    if outcome == ERROR:
        return None
    if outcome == WRONG:
        return True
    if outcome == NO_EDGE:
        # A missing edge counts only inside the window that looked for it
        if period > row["window"]:
            raise YieldError(f"{row['cell']} sample {row['sample']} at {row['supply_v']:g} V had no {row['edge']} "
                             f"edge in a {row['window']:g} window, shorter than the period {period:g}; run "
                             f"fivmin mc with this period")
        return True
    if outcome in (PASS, LATE):
        if row["settle"] is None:
            raise YieldError(f"{row['cell']} sample {row['sample']} at {row['supply_v']:g} V: {outcome} "
                             f"{row['edge']} edge without a settle time")
        return row["settle"] > period
    raise YieldError(f"{row['cell']} sample {row['sample']}: unknown outcome {outcome!r}")


def sample_fails(edges, period):
    """A sample fails when either edge fails; it is unknown when no edge failed and one errored."""
    found = sorted(row["edge"] for row in edges)
    if found != sorted(EDGES):
        first = edges[0] if edges else {}
        raise YieldError(f"{first.get('cell', 'a cell')} sample {first.get('sample', '?')} at "
                         f"{first.get('supply_v', '?')} V has edges {found}, not one rise and one fall")
    verdicts = [edge_fails(row, period) for row in edges]
    if True in verdicts:
        return True
    return None if None in verdicts else False


def failure_counts(rows, period, nominal="nominal"):
    """Per cell and supply: samples n, failed k, unknown u, and the nominal sample's verdict at `period`."""
    grouped = {}
    for row in rows:
        key = (row["cell"], round(row["supply_v"], 6))
        grouped.setdefault(key, {}).setdefault(row["sample"], []).append(row)
    counts = {}
    for key, by_sample in grouped.items():
        entry = {"n": 0, "k": 0, "u": 0, "nominal": None}
        for label, edges in by_sample.items():
            verdict = sample_fails(edges, period)
            if label == nominal:
                entry["nominal"] = verdict
                continue
            entry["n"] += 1
            entry["k"] += verdict is True
            entry["u"] += verdict is None
        if entry["n"] == 0:
            raise YieldError(f"{key[0]} at {key[1]:g} V has no mismatch sample")
        counts[key] = entry
    return counts


# Gaussian tail


def gaussian_log_ratio(edges, period):
    """Log failure ratio from each edge's settle-time mean and sigma, edges independent: 1 - prod(1 - Q((T - mu) / sigma))."""
    return _edge_tails(edges, period, "the Gaussian tail", "settle-time")


# Log-normal tail


def lognormal_log_ratio(edges, period):
    """Log failure ratio from each edge's mean m and sigma s of the log settle time, edges independent:
    1 - prod(1 - Q((ln T - m) / s))."""
    if not period > 0:
        raise YieldError(f"period {period!r} has no logarithm")
    return _edge_tails(edges, math.log(period), "the log-normal tail", "log settle-time")


def _edge_tails(edges, limit, what, figure):
    """Log of the chance that either edge lies beyond limit, each edge a normal (mean, sigma)."""
    from scipy.stats import norm

    if sorted(edges) != sorted(EDGES):
        raise YieldError(f"{what} needs a rise and a fall edge, got {sorted(edges)}")
    tails = []
    for edge in EDGES:
        mean, sigma = edges[edge]
        if mean is None or sigma is None or not math.isfinite(mean) or not math.isfinite(sigma) or not sigma > 0:
            raise YieldError(f"{edge} edge: {figure} mean {mean!r} and sigma {sigma!r} do not give a tail")
        tails.append(float(norm.logsf((limit - mean) / sigma)))
    return either_fails(tails)


# Interpolation between supplies


def crossing(low, high, target):
    """Supply where a straight line through (supply, z) points low and high reaches z = target."""
    (v_low, z_low), (v_high, z_high) = low, high
    if not (math.isfinite(z_low) and math.isfinite(z_high)) or z_low == z_high:
        raise YieldError(f"no straight line through z = {z_low} at {v_low} V and {z_high} at {v_high} V")
    return v_low + (target - z_low) * (v_high - v_low) / (z_high - z_low)


VALUE, BOUND, UNRESOLVED, NOT_MET = "value", "bound", "not resolved", "not met"


def lowest_supply(points, needed, interpolable):
    """Lowest supply of a walk down from the highest at which a ratio meets `needed`.

    points are (supply, log ratio) pairs, interpolable(supply) says whether the probit may be drawn
    through that supply; returns (kind, supply) with kind VALUE, BOUND (met at the lowest supply) or
    NOT_MET (missed at the highest)."""
    if not points:
        raise YieldError("no supply to search")
    ordered = sorted(points, key=lambda point: -point[0])
    supplies = [point[0] for point in ordered]
    if len(set(round(value, 9) for value in supplies)) != len(supplies):
        raise YieldError(f"supplies {supplies} repeat")
    log_needed = math.log(needed)

    if ordered[0][1] > log_needed:
        return NOT_MET, ordered[0][0]
    for above, below in zip(ordered, ordered[1:]):
        if below[1] <= log_needed:
            continue
        if interpolable(above[0]) and interpolable(below[0]):
            target = probit_of_log(log_needed)
            return VALUE, crossing((below[0], probit_of_log(below[1])), (above[0], probit_of_log(above[1])), target)
        return VALUE, above[0]
    return BOUND, ordered[-1][0]


def monte_carlo_vddmin(counts, needed, confidence=CONFIDENCE):
    """VDDmin from counts {supply: (n, failed, unknown)}, on the upper limit of each interval, unknown samples
    counted as failed; the probit is drawn only through supplies with some but not all samples failed."""
    if not counts:
        raise YieldError("no Monte Carlo supply")
    for supply, (total, failed, unknown) in counts.items():
        if not (total >= 1 and failed >= 0 and unknown >= 0 and failed + unknown <= total):
            raise YieldError(f"counts {failed} failed and {unknown} unknown of {total} at {supply:g} V do not fit")

    # A miss at the highest supply that even the lower limit shows is an error, whatever n resolves
    top = max(counts)
    if clopper_pearson(counts[top][1], counts[top][0], confidence)[0] > needed:
        return NOT_MET, top
    largest = max(total for total, _, _ in counts.values())
    if needed < resolution(largest, confidence):
        return UNRESOLVED, None
    points = []
    for supply, (total, failed, unknown) in counts.items():
        points.append((supply, math.log(clopper_pearson(failed + unknown, total, confidence)[1])))
    inside = {round(supply, 9) for supply, (total, failed, unknown) in counts.items()
              if 0 < failed and failed + unknown < total}
    return lowest_supply(points, needed, lambda supply: round(supply, 9) in inside)
