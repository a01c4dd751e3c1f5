"""Alpha-power tuning curve of one band: f = K (V_s - V_T)^alpha / V_s."""

import numpy as np
from scipy.optimize import brentq, least_squares


class FitError(ValueError):
    pass


def frequency(swing, gain, threshold, alpha):
    overdrive = np.maximum(np.asarray(swing, dtype=float) - threshold, 1e-12)
    return gain * overdrive ** alpha / swing


def fit(swing, freq):
    """Fits one band; returns (gain, threshold, alpha) and the worst error in percent."""
    swing = np.asarray(swing, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if swing.shape != freq.shape or swing.size < 4:
        raise FitError("a band needs at least four points of swing and frequency")
    if not (np.all(np.isfinite(swing)) and np.all(np.isfinite(freq))):
        raise FitError("non-finite point in the tuning data")
    if np.any(freq <= 0) or np.any(swing <= 0):
        raise FitError("swing and frequency must be positive")
    order = np.argsort(swing)
    swing, freq = swing[order], freq[order]
    if np.any(np.diff(swing) <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError("frequency must rise with swing at distinct points")

    def residual(params):
        gain, threshold, alpha = params
        return np.log(frequency(swing, np.exp(gain), threshold, alpha) / freq)

    best = None
    for threshold in (0.0, 0.5 * swing[0], 0.9 * swing[0]):
        for alpha in (1.0, 1.5, 2.0):
            start_gain = np.log(freq[-1] * swing[-1] / (swing[-1] - threshold) ** alpha)
            result = least_squares(residual, [start_gain, threshold, alpha],
                                   bounds=([-np.inf, -1.0, 0.3], [np.inf, swing[0] * 0.999, 4.0]))
            if best is None or result.cost < best.cost:
                best = result
    gain, threshold, alpha = best.x
    error_pct = 100 * np.max(np.abs(np.expm1(best.fun)))
    return (float(np.exp(gain)), float(threshold), float(alpha)), float(error_pct)


def swing_for(target, params, low, high):
    """The swing inside [low, high] at which the fitted band runs at target."""
    f_low, f_high = frequency(low, *params), frequency(high, *params)
    if not f_low <= target <= f_high:
        raise FitError(f"{target / 1e6:.1f} MHz lies outside {f_low / 1e6:.1f} to {f_high / 1e6:.1f} MHz")
    return brentq(lambda swing: frequency(swing, *params) - target, low, high, xtol=1e-6)


def threshold_through(low, high, alpha):
    """The threshold of the curve with the given alpha through two points (swing, frequency)."""
    (swing_low, freq_low), (swing_high, freq_high) = low, high
    values = np.array([swing_low, freq_low, swing_high, freq_high, alpha], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError("two points of positive swing and frequency and a positive alpha are needed")
    if swing_high <= swing_low:
        raise FitError("the second point must lie at the higher swing")

    # (V_s2 - V_T) / (V_s1 - V_T) = ((f2 V_s2) / (f1 V_s1))^(1/alpha)
    ratio = (freq_high * swing_high / (freq_low * swing_low)) ** (1 / alpha)
    if ratio <= 1:
        raise FitError("the frequency does not rise faster than the swing between the points")
    return float((ratio * swing_low - swing_high) / (ratio - 1))
