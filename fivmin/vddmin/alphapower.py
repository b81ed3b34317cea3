# Alpha-power law of mean delay
import math
from dataclasses import dataclass

import numpy as np

from .yieldmodel import YieldError, either_fails

PAPER_ALPHA = 2.0
MIN_SUPPLIES = 4


class FitError(YieldError):
    """The alpha-power law could not be fitted to the delays given."""


@dataclass(frozen=True)
class Fit:
    """t = K V / (V - V_TH)^alpha, with standard errors, over the supplies it was fitted on."""
    log_k: float
    threshold: float
    alpha: float
    log_k_error: float
    threshold_error: float
    alpha_error: float
    supplies: tuple

    @property
    def k(self):
        return math.exp(self.log_k)

    def delay(self, supply):
        supply = np.asarray(supply, dtype=float)
        if np.any(supply <= self.threshold):
            raise FitError(f"supply at or below the fitted threshold {self.threshold:.4g} V")
        return np.exp(self.log_k + np.log(supply) - self.alpha * np.log(supply - self.threshold))


def _log_law(supply, log_k, threshold, alpha):
    return log_k + np.log(supply) - alpha * np.log(supply - threshold)


def fit(supplies, delays):
    """Fit the law to mean delays on the logarithm, so that a 300-fold span weighs every supply alike."""
    from scipy.optimize import curve_fit

    supplies = np.asarray(supplies, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if supplies.shape != delays.shape or supplies.ndim != 1:
        raise FitError(f"{supplies.size} supplies against {delays.size} delays")
    if len(np.unique(supplies)) < MIN_SUPPLIES:
        raise FitError(f"{len(np.unique(supplies))} distinct supplies; the law's three parameters need at least "
                       f"{MIN_SUPPLIES}")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(delays)) and np.all(delays > 0) and np.all(supplies > 0)):
        raise FitError("supplies and delays must be finite and positive")

    # Start from alpha 2 and a threshold below the lowest supply
    lowest = float(supplies.min())
    start_threshold = 0.5 * lowest
    start_alpha = PAPER_ALPHA
    start_log_k = float(np.mean(np.log(delays) - np.log(supplies) + start_alpha * np.log(supplies - start_threshold)))
    low, high = (-np.inf, -2.0, 0.1), (np.inf, lowest - 1e-4, 10.0)
    try:
        values, covariance = curve_fit(_log_law, supplies, np.log(delays), p0=(start_log_k, start_threshold, start_alpha),
                                       bounds=(low, high), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"curve_fit did not converge: {error}") from None

    # A parameter held at its limit means the law does not describe these delays
    for name, value, floor, ceiling in zip(("V_TH", "alpha"), values[1:], low[1:], high[1:]):
        if min(value - floor, ceiling - value) <= 1e-6 * max(1.0, abs(value)):
            raise FitError(f"the fit stopped at the limit of {name} ({value:.6g}, allowed {floor:g} to {ceiling:g}), "
                           f"so the law does not describe these delays")
    errors = np.sqrt(np.diag(covariance)) if np.all(np.isfinite(covariance)) else np.full(3, np.nan)
    return Fit(float(values[0]), float(values[1]), float(values[2]), float(errors[0]), float(errors[1]),
               float(errors[2]), tuple(float(value) for value in supplies))


def threshold_sigma(law, supply, sigma_over_mean):
    """Threshold spread that gives the measured delay spread at one supply: sigma/mean = alpha sigma_VTH / (V - V_TH)."""
    if not sigma_over_mean > 0 or not math.isfinite(sigma_over_mean):
        raise FitError(f"sigma over mean {sigma_over_mean!r} at {supply:g} V is not a positive number")
    if supply <= law.threshold:
        raise FitError(f"{supply:g} V is at or below the fitted threshold {law.threshold:.4g} V")
    return sigma_over_mean * (supply - law.threshold) / law.alpha


def log_tail(law, sigma, supply, period):
    """Log chance that a flop whose threshold is shifted by N(0, sigma) takes longer than `period` at `supply`,
    a number or an array of supplies."""
    from scipy.stats import norm

    if not period > 0 or not sigma > 0:
        raise FitError(f"period {period!r} and threshold sigma {sigma!r} must be positive")
    supply = np.asarray(supply, dtype=float)
    # The delay reaches the period where V_TH = V - (K V / T)^(1 / alpha)
    limit = supply - (law.k * supply / period) ** (1.0 / law.alpha)
    tail = norm.logsf((limit - law.threshold) / sigma)
    return float(tail) if np.ndim(tail) == 0 else tail


def log_ratio(laws, period, supply):
    """Log failure ratio of a flop at `supply` (a number or an array), one (law, threshold sigma) per edge,
    edges independent."""
    return either_fails([log_tail(law, sigma, supply, period) for law, sigma in laws])

