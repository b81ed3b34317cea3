# Alpha-power law fit
import math

import numpy as np
import pytest

from fivmin.vddmin import alphapower
from fivmin.vddmin.alphapower import FitError

SWEEP = np.array([1.20, 1.00, 0.90, 0.80, 0.70, 0.60, 0.55, 0.50, 0.45, 0.40])


def say(text):
    print(text, flush=True)


def law_delays(supplies, k, threshold, alpha):
    return k * supplies / (supplies - threshold) ** alpha


@pytest.mark.parametrize("k, threshold, alpha", [(0.05, 0.32, 1.7), (2.0e-3, 0.25, 2.9), (0.4, 0.10, 1.2)])
def test_fit_recovers_the_law(k, threshold, alpha):
    law = alphapower.fit(SWEEP, law_delays(SWEEP, k, threshold, alpha))
    say(f"K {law.k:.6g} (given {k}), V_TH {law.threshold:.6f} V (given {threshold}), alpha {law.alpha:.6f} "
        f"(given {alpha})")
    assert law.k == pytest.approx(k, rel=0.01)
    assert law.threshold == pytest.approx(threshold, rel=0.01)
    assert law.alpha == pytest.approx(alpha, rel=0.01)
    assert law.delay(0.65) == pytest.approx(law_delays(np.array(0.65), k, threshold, alpha), rel=1e-6)


def test_fit_weighs_every_supply_on_the_log():
    # A 1 % error at the lowest supply moves alpha far less than a plain least-squares fit would let it
    delays = law_delays(SWEEP, 0.05, 0.32, 1.7)
    delays[-1] *= 1.01
    law = alphapower.fit(SWEEP, delays)
    assert law.alpha == pytest.approx(1.7, rel=0.05)


def test_fit_on_four_supplies_works():
    supplies = np.array([1.2, 0.8, 0.6, 0.45])
    law = alphapower.fit(supplies, law_delays(supplies, 0.05, 0.32, 1.7))
    assert law.alpha == pytest.approx(1.7, rel=0.01)


@pytest.mark.parametrize("supplies", [[1.2, 0.8, 0.6], [1.2, 0.8, 0.8, 0.6], [1.2]])
def test_fit_fails_on_fewer_than_four_supplies(supplies):
    supplies = np.array(supplies)
    with pytest.raises(FitError, match="at least 4"):
        alphapower.fit(supplies, law_delays(supplies, 0.05, 0.32, 1.7))


@pytest.mark.parametrize("delays", [
    [1.0, 2.0, 3.0, float("nan"), 5.0],
    [1.0, 2.0, 3.0, -4.0, 5.0],
    [1.0, 2.0, 3.0, 4.0],
])
def test_fit_refuses_garbled_delays(delays):
    with pytest.raises(FitError):
        alphapower.fit(np.array([1.2, 1.0, 0.8, 0.6, 0.5]), np.array(delays))


def test_threshold_sigma_by_hand():
    # sigma/mean = alpha sigma_VTH / (V - V_TH): 2 % at 1.2 V with V_TH 0.4 V and alpha 2 is 8 mV
    law = alphapower.Fit(0.0, 0.4, 2.0, 0.0, 0.0, 0.0, ())
    assert alphapower.threshold_sigma(law, 1.2, 0.02) == pytest.approx(0.008, rel=1e-12)
    with pytest.raises(FitError):
        alphapower.threshold_sigma(law, 0.3, 0.02)
    with pytest.raises(FitError):
        alphapower.threshold_sigma(law, 1.2, 0.0)


def test_tail_by_hand():
    # K = 1, V_TH = 0.3 V, alpha = 2 at 0.5 V: t = 0.5 / 0.04 = 12.5. With T = 12.5 the limit is V_TH itself,
    # so half the flops fail; with T = 0.5 / 0.15^2 = 22.22 the limit is 0.5 - 0.15 = 0.35 V, 50 mV above V_TH,
    # 2 sigma of 25 mV
    law = alphapower.Fit(0.0, 0.3, 2.0, 0.0, 0.0, 0.0, ())
    assert math.exp(alphapower.log_tail(law, 0.025, 0.5, 12.5)) == pytest.approx(0.5, abs=1e-9)
    assert math.exp(alphapower.log_tail(law, 0.025, 0.5, (0.5 / 0.15 ** 2))) == pytest.approx(0.0227501, abs=1e-7)
    # A longer period fails fewer flops, a lower supply more
    assert alphapower.log_tail(law, 0.025, 0.5, 30.0) < alphapower.log_tail(law, 0.025, 0.5, (0.5 / 0.15 ** 2))
    assert alphapower.log_tail(law, 0.025, 0.45, (0.5 / 0.15 ** 2)) > alphapower.log_tail(law, 0.025, 0.5, (0.5 / 0.15 ** 2))


def test_log_ratio_combines_edges():
    law = alphapower.Fit(0.0, 0.3, 2.0, 0.0, 0.0, 0.0, ())
    both = alphapower.log_ratio([(law, 0.025), (law, 0.025)], (0.5 / 0.15 ** 2), 0.5)
    assert math.exp(both) == pytest.approx(1 - (1 - 0.0227501) ** 2, abs=1e-7)


def test_tail_refuses_bad_inputs():
    law = alphapower.Fit(0.0, 0.3, 2.0, 0.0, 0.0, 0.0, ())
    with pytest.raises(FitError):
        alphapower.log_tail(law, 0.0, 0.5, 10.0)
    with pytest.raises(FitError):
        alphapower.log_tail(law, 0.02, 0.5, 0.0)
    with pytest.raises(FitError):
        law.delay(0.25)


def test_fit_held_at_a_limit_fails():
    # Delays growing as exp((1.2 - V) / 60 mV), far from the law: alpha runs to its limit of 10
    supplies = np.array([1.2, 1.0, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4])
    with pytest.raises(FitError, match="limit"):
        alphapower.fit(supplies, 0.3 * np.exp((1.2 - supplies) / 0.06))


def test_scan_of_many_supplies_matches_one_at_a_time():
    print("log_ratio over an array of supplies from 1.20 to 0.20 V against one supply at a time, tails from 0 to "
          "far below 1e-13", flush=True)
    laws = [(alphapower.Fit(-1.9, 0.318, 2.8, 0.0, 0.0, 0.0, ()), 0.0043),
            (alphapower.Fit(-2.08, 0.319, 2.95, 0.0, 0.0, 0.0, ()), 0.0037)]
    supplies = np.round(np.arange(1.2, 0.199, -0.01), 6)
    for period in (10.0, 100.0):
        scanned = alphapower.log_ratio(laws, period, supplies)
        single = [alphapower.log_ratio(laws, period, float(supply)) for supply in supplies]
        assert min(single) < -1000 and max(single) == 0.0
        assert scanned == pytest.approx(single, rel=1e-12, abs=1e-300)
