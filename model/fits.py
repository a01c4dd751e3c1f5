"""Fits of the block benches' results for the behavioural loop model."""

import numpy as np
from scipy.optimize import least_squares

from model import measure


class FitError(ValueError):
    pass


# Input checks

def _column(name, values, least):
    array = measure.column(name, values, FitError)
    if array.size < least:
        raise FitError(f"{name}: {array.size} points, at least {least} needed")
    return array


def _pairs(xname, x, yname, y, least):
    x = _column(xname, x, least)
    y = _column(yname, y, least)
    if x.size != y.size:
        raise FitError(f"{xname} has {x.size} points and {yname} {y.size}")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise FitError(f"{xname} repeats a value")
    return x, y


# Current against swing

def quadratic(swing, value, centre):
    """c0 + c1 (V_s - centre) + c2 (V_s - centre)^2 through the points, of either sign.

    Returns the coefficients and the worst residual in percent of the largest value."""
    swing, value = _pairs("swing", swing, "value", value, 3)
    scale = np.max(np.abs(value))
    if scale == 0:
        raise FitError("every value is zero")
    coefficients = np.polynomial.polynomial.polyfit(swing - centre, value, 2)
    residual = np.polynomial.polynomial.polyval(swing - centre, coefficients) - value
    return [float(c) for c in coefficients], float(100 * np.max(np.abs(residual)) / scale)


def evaluate(coefficients, swing, centre):
    return np.polynomial.polynomial.polyval(np.asarray(swing, dtype=float) - centre, coefficients)


# Transimpedance with one pole

LEAD_LIMIT = 0.01


def _sweep(freq, response, name):
    """An AC sweep's frequencies and complex response, checked and sorted by frequency."""
    freq = _column("frequency", freq, 3)
    response = np.asarray(response, dtype=complex)
    if response.shape != freq.shape:
        raise FitError(f"frequency has {freq.size} points and {name} {response.size}")
    if not np.all(np.isfinite(response)):
        raise FitError(f"{name} holds a non-finite value")
    order = np.argsort(freq, kind="stable")
    freq, response = freq[order], response[order]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise FitError("frequencies must be positive and distinct")
    return freq, response


def single_pole(freq, impedance):
    """Fits Z = R / (1 + j w tau); returns R, tau and the worst error in percent of R."""
    freq, impedance = _sweep(freq, impedance, "impedance")
    if np.any(impedance == 0):
        raise FitError("impedance is zero at some frequency")
    omega = 2 * np.pi * freq

    # start from the low-frequency resistance and the -3 dB point
    # The bias loop's own zero can lead the phase by a tenth of a degree below its peaking, so
    # a lead up to 1 % of the magnitude passes and the fit error shows the peaking.
    if impedance[0].real <= 0 or np.any(impedance.imag > LEAD_LIMIT * np.abs(impedance)):
        raise FitError("the impedance is not that of a resistor in parallel with a capacitor")
    magnitude = np.abs(impedance)
    below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
    corner = freq[below[0]] if below.size else np.sqrt(freq[0] * freq[-1])
    start = [np.log(magnitude[0]), np.log(1 / (2 * np.pi * corner))]

    # errors count against the low-frequency resistance, so the few ohms left above the pole
    # do not pull the resistance that sets the proportional path's gain
    scale = np.abs(impedance[0])

    def residual(params):
        error = (np.exp(params[0]) / (1 + 1j * omega * np.exp(params[1])) - impedance) / scale
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, start)
    resistance, tau = float(np.exp(result.x[0])), float(np.exp(result.x[1]))
    model = resistance / (1 + 1j * omega * tau)
    error_pct = float(100 * np.max(np.abs(model - impedance)) / resistance)
    pole_hz = 1 / (2 * np.pi * tau)
    if not freq[0] < pole_hz < freq[-1]:
        raise FitError(f"the pole at {pole_hz:.3g} Hz lies outside the sweep")
    return resistance, tau, error_pct


def bias_loop(freq, gain):
    """The -3 dB point and the peaking in percent of vbp's response to vctrl, from its AC sweep.

    The response is taken against its value at the lowest frequency, which must be near one,
    since the replica and the half-buffer copy vctrl to vbp."""
    freq, gain = _sweep(freq, gain, "gain")
    if not 0.5 < gain[0].real < 2:
        raise FitError(f"vbp does not follow vctrl at {freq[0]:.3g} Hz (gain {gain[0]:.3g})")
    magnitude = np.abs(gain) / abs(gain[0])
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if not below.size:
        raise FitError("the response does not fall 3 dB within the sweep")

    # log-log between the points either side of the -3 dB level
    k = below[0]
    x0, x1 = np.log(freq[k - 1]), np.log(freq[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    pole = float(np.exp(x0 + (np.log(1 / np.sqrt(2)) - y0) * (x1 - x0) / (y1 - y0)))
    peaking = float(100 * (np.max(magnitude[:k]) - 1))
    return pole, max(peaking, 0.0)


# Exponential settling

def settling(time, value, final=None):
    """Fits v = final + (v0 - final) exp(-(t - t0) / tau), with the end level free or given;
    returns final, tau and the worst error in percent of the step."""
    time, value = _pairs("time", time, "value", value, 8)
    start = time[0]
    span = time[-1] - start
    step = value[0] - value[-1]
    if step == 0:
        raise FitError("the value does not move")

    # the time at which the distance to the end value has fallen to 1/e, for a start
    distance = np.abs(value - value[-1]) / abs(step)
    below = np.nonzero(distance < np.exp(-1))[0]
    guess = time[below[0]] - start if below.size else span / 3
    guess = max(guess, span / 1000)

    def curve(end, amplitude, log_tau):
        return end + amplitude * np.exp(-(time - start) / np.exp(log_tau)) - value

    if final is None:
        result = least_squares(lambda p: curve(*p), [value[-1], step, np.log(guess)],
                               x_scale=[abs(step), abs(step), 1.0])
        final, amplitude, tau = float(result.x[0]), float(result.x[1]), float(np.exp(result.x[2]))
    else:
        final = float(final)
        if not np.isfinite(final):
            raise FitError("the given end level is not finite")
        result = least_squares(lambda p: curve(final, *p), [value[0] - final, np.log(guess)],
                               x_scale=[abs(step), 1.0])
        amplitude, tau = float(result.x[0]), float(np.exp(result.x[1]))
    if not np.isfinite(tau) or tau <= 0:
        raise FitError("no time constant fits the record")
    if span < 4 * tau:
        raise FitError(f"the record lasts {span / tau:.1f} time constants, at least 4 needed")
    error_pct = float(100 * np.max(np.abs(result.fun)) / abs(amplitude))
    return final, tau, error_pct


# Edge timing

def _edges(name, values):
    edges = _column(name, values, 1)
    if np.any(np.diff(edges) <= 0):
        raise FitError(f"{name} are not strictly increasing")
    return edges


def stalls(edges, ratio=1.5):
    """True when a clock period is over ratio times the one before it.

    The first interval is left out: d2s starts from its idle level, so its first edge after the
    ring starts comes early and the first period reads short.
    """
    edges = _edges("clock edges", edges)
    if edges.size < 4:
        raise FitError(f"clock edges: {edges.size} edges, at least 4 needed")
    periods = np.diff(edges)[1:]
    return bool(np.any(periods[1:] > ratio * periods[:-1]))


def _window(time, name, values, start, stop):
    """A sampled record as arrays, checked, with the window start to stop inside it."""
    time = _column("time", time, 2)
    values = _column(name, values, 2)
    if time.size != values.size:
        raise FitError(f"time has {time.size} points and {name} {values.size}")
    if np.any(np.diff(time) <= 0):
        raise FitError("time does not rise from sample to sample")
    if not (time[0] <= start < stop <= time[-1]):
        raise FitError(f"the window {start:.4g} to {stop:.4g} s is not inside the record")
    return time, values


def pulse_width(time, level, high, start, stop):
    """Width of the pulse between start and stop as its area over the full level.

    A full pulse gives its width at half level, and a runt that never reaches half level counts
    in proportion to its height, as the pump switch that it drives conducts."""
    if not np.isfinite(high) or high <= 0:
        raise FitError(f"the full level must be a positive number, not {high}")
    return charge(time, level, start, stop) / high


def pulse_height(time, level, high, start, stop, low_going=False):
    """Peak of the pulse between start and stop in per cent of the full level. A pulse that goes
    low (a switch's complement) reads its depth below the full level."""
    if not np.isfinite(high) or high <= 0:
        raise FitError(f"the full level must be a positive number, not {high}")
    time, level = _window(time, "level", level, start, stop)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise FitError(f"no sample between {start:.4g} and {stop:.4g} s")
    if low_going:
        return float(100 * (1 - np.min(level[inside]) / high))
    return float(100 * np.max(level[inside]) / high)


# Charge per cycle

def charge(time, current, start, stop):
    """Charge that a sampled current carries from start to stop (trapezoids between samples)."""
    time, current = _window(time, "current", current, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


def switching_width(lags, charge_c, up_width, dn_width, up_current, dn_current):
    """The charge a pulse pair carries beyond the DC currents times the pulse widths, in seconds
    of the up current:

        t_s(lag) = (Q(lag) - I_up w_up(lag) + I_dn w_dn(lag)) / I_up

    Q is signed as the up current is. Returns the lags rising and t_s at each."""
    lags = _column("lags", lags, 3)
    columns = [_column(name, values, 3) for name, values in
               (("charge", charge_c), ("up widths", up_width), ("dn widths", dn_width))]
    if any(column.size != lags.size for column in columns):
        raise FitError("lags, charge and widths differ in length")
    # a pump with its switches swapped gives currents of the wrong sign, which still divide
    for name, value in (("up current", up_current), ("dn current", dn_current)):
        if not np.isfinite(value) or value == 0:
            raise FitError(f"the {name} must be a nonzero number, not {value}")
    if np.any(columns[1] < 0) or np.any(columns[2] < 0):
        raise FitError("a pulse width is negative")
    order = np.argsort(lags, kind="stable")
    lags = lags[order]
    if np.any(np.diff(lags) <= 0):
        raise FitError("lags repeat a value")
    q, up, dn = (column[order] for column in columns)
    return lags, (q - up_current * up + dn_current * dn) / up_current


def _slope_across_lock(lags, values, near):
    """The slope of values against the lag between the lags -near and +near, each found once."""
    found = [np.flatnonzero(np.isclose(lags, lag, rtol=0, atol=1e-15)) for lag in (-near, near)]
    if any(index.size != 1 for index in found):
        raise FitError(f"the lags lack {near * 1e12:g} ps on one side of lock, or repeat it")
    return float((values[found[1][0]] - values[found[0][0]]) / (2 * near))


def near_lock_gain(lags, charge_c, up_current, near=20e-12):
    """The integral pump's charge per second of lag between the lags -near and +near, over its
    DC up current: 1 for an ideal detector and pump, whose charge is I_up times the lag.

        g = (Q(+near) - Q(-near)) / (2 near I_up)"""
    lags, charge = _pairs("lags", lags, "charge", charge_c, 2)
    if not np.isfinite(up_current) or up_current == 0:
        raise FitError(f"the up current must be a nonzero number, not {up_current}")
    if not np.isfinite(near) or near <= 0:
        raise FitError(f"the lag either side of lock must be positive, not {near}")
    return _slope_across_lock(lags, charge, near) / up_current


def width_slope_near_lock(lags, up_width, dn_width, near=20e-12):
    """The slope of the up width less the dn width against the lag, between the lags -near and
    +near: 1 for a detector that clears both pulses a fixed time after the later edge."""
    lags = _column("lags", lags, 2)
    columns = [_column(name, values, 2) for name, values in (("up widths", up_width), ("dn widths", dn_width))]
    if any(column.size != lags.size for column in columns):
        raise FitError("lags and widths differ in length")
    if not np.isfinite(near) or near <= 0:
        raise FitError(f"the lag either side of lock must be positive, not {near}")
    return _slope_across_lock(lags, columns[0] - columns[1], near)


def delays(cause, effect):
    """For each effect edge, the time since the latest cause edge before it."""
    cause = _edges("cause edges", cause)
    effect = _edges("effect edges", effect)
    if effect[0] <= cause[0]:
        raise FitError("an effect edge comes before every cause edge")
    latest = cause[np.searchsorted(cause, effect, side="left") - 1]
    return effect - latest
