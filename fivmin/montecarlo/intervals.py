# Intervals of mean and spread
import math

import numpy as np

CONFIDENCE = 0.95
# Shapiro-Wilk p below this counts as far from normal, and the bootstrap takes over
NORMALITY_P = 0.01
MIN_MEASURED = 8
RESAMPLES = 4000
SEED = 1
CHI_SQUARE, BOOTSTRAP, NONE = "chi-square", "bootstrap", "none"
METHODS = (CHI_SQUARE, BOOTSTRAP, NONE)


class IntervalError(Exception):
    """Values that no interval can be drawn from."""


def _values(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise IntervalError("values must be a flat list of finite numbers")
    return values


def mean_interval(values, confidence=CONFIDENCE):
    """Student-t interval of the mean."""
    from scipy.stats import t

    values = _values(values)
    if len(values) < 2:
        raise IntervalError(f"{len(values)} values give no interval")
    half = t.ppf(0.5 + confidence / 2.0, len(values) - 1) * np.std(values, ddof=1) / math.sqrt(len(values))
    mean = float(np.mean(values))
    return mean - float(half), mean + float(half)


def sigma_interval(values, confidence=CONFIDENCE):
    """Chi-square interval of the standard deviation of normal values."""
    from scipy.stats import chi2

    values = _values(values)
    freedom = len(values) - 1
    if freedom < 1:
        raise IntervalError(f"{len(values)} values give no interval")
    sigma = float(np.std(values, ddof=1))
    tail = (1.0 - confidence) / 2.0
    return sigma * math.sqrt(freedom / chi2.ppf(1.0 - tail, freedom)), sigma * math.sqrt(freedom / chi2.ppf(tail, freedom))


def bootstrap(values, confidence=CONFIDENCE, resamples=RESAMPLES, seed=SEED):
    """Percentile intervals of the mean and of sigma over mean from resampled values, with a fixed seed."""
    values = _values(values)
    if len(values) < 2:
        raise IntervalError(f"{len(values)} values give no interval")
    draws = values[np.random.default_rng(seed).integers(0, len(values), size=(resamples, len(values)))]
    means = draws.mean(axis=1)
    ratios = draws.std(axis=1, ddof=1) / means
    tail = 100.0 * (1.0 - confidence) / 2.0
    mean = np.percentile(means, (tail, 100.0 - tail))
    ratio = np.percentile(ratios, (tail, 100.0 - tail))
    return (float(mean[0]), float(mean[1])), (float(ratio[0]), float(ratio[1]))


def normality(values):
    """Shapiro-Wilk p value."""
    from scipy.stats import shapiro

    values = _values(values)
    if len(values) < 3:
        raise IntervalError(f"{len(values)} values are too few for a normality test")
    if np.ptp(values) == 0.0:
        return 0.0
    return float(shapiro(values).pvalue)


def method_for(p_value, measured):
    """Chi-square for normal-looking values, the bootstrap for those far from normal, none for too few."""
    if measured < MIN_MEASURED:
        return NONE
    return BOOTSTRAP if p_value < NORMALITY_P else CHI_SQUARE


def spread_intervals(values, confidence=CONFIDENCE):
    """Mean and sigma over mean intervals of one group of delays, and the method that drew them."""
    values = _values(values)
    found = {"interval": NONE, "normality_p": None, "mean_low": None, "mean_high": None,
             "sigma_over_mean_low": None, "sigma_over_mean_high": None}
    if len(values) < MIN_MEASURED:
        return found
    found["normality_p"] = normality(values)
    found["interval"] = method_for(found["normality_p"], len(values))
    mean = float(np.mean(values))
    if mean <= 0.0:
        raise IntervalError(f"mean {mean!r} is not positive, so sigma over mean has no interval")
    if found["interval"] == BOOTSTRAP:
        (found["mean_low"], found["mean_high"]), (found["sigma_over_mean_low"], found["sigma_over_mean_high"]) = \
            bootstrap(values, confidence)
        return found

    # Leave the mean's own spread out of the ratio: at 100 samples and 8 % it moves the mean by 0.8 %,
    # against 7 % for the sigma
    found["mean_low"], found["mean_high"] = mean_interval(values, confidence)
    low, high = sigma_interval(values, confidence)
    found["sigma_over_mean_low"], found["sigma_over_mean_high"] = low / mean, high / mean
    return found
