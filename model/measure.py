"""Measurements on the loop run's waveforms."""

import csv

import numpy as np
from scipy.ndimage import minimum_filter
from scipy.optimize import least_squares

MIN_SETTLING_SAMPLES = 20
RESIDUAL_LIMIT = 0.05
MIN_SPUR_PERIODS = 4
LOCK_PERIOD_PPM = 100.0
LOCK_WANDER = 50e-12


class MeasureError(ValueError):
    pass


# Input checks

def column(name, values, error=None):
    """values as a finite numeric column, or the error (MeasureError by default) naming them."""
    error = error or MeasureError
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise error(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise error(f"{name} is not a single column")
    if not np.all(np.isfinite(array)):
        raise error(f"{name} holds a non-finite value")
    return array



def _edge_series(name, values):
    times = column(name, values)
    if times.size < 2:
        raise MeasureError(f"{name}: {times.size} edges, at least 2 needed")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} are not strictly increasing")
    return times


def read_csv(path):
    """Columns of a CSV file by header name; '#' lines before the header are skipped."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = None
        rows = []
        for row in reader:
            if header is None:
                if row and row[0].lstrip().startswith("#"):
                    continue
                header = [name.strip() for name in row]
                continue
            if len(row) != len(header):
                raise MeasureError(f"{path}, line {reader.line_num}: "
                                   f"{len(row)} fields, not {len(header)}")
            try:
                rows.append([float(field) for field in row])
            except ValueError:
                raise MeasureError(f"{path}, line {reader.line_num}: not a number") from None
    if header is None or not rows:
        raise MeasureError(f"{path}: no header or no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: table[:, index] for index, name in enumerate(header)}


# Edges and frequency

def edges(t, v, level, rising=True):
    """Times at which v crosses level, interpolated linearly between samples."""
    t = column("time", t)
    v = column("signal", v)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} samples and signal {v.size}")
    if t.size < 2:
        raise MeasureError(f"{t.size} samples, at least 2 needed")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    if not np.isfinite(level):
        raise MeasureError("level is not finite")

    if not rising:
        v, level = -v, -level
    index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(edge_times):
    """Mean frequency over the whole periods from first to last edge, and the periods."""
    times = _edge_series("edge times", edge_times)
    return (times.size - 1) / (times[-1] - times[0]), np.diff(times)


# Phase error

def phase_error(ref_edges, fb_edges):
    """Each reference edge's time and fb's lag behind it (positive when fb is late), in seconds.

    Every reference edge must have its own fb edge within half a period. fb edges before the
    first pair or after the last are ignored.
    """
    ref = _edge_series("reference edges", ref_edges)
    fb = _edge_series("feedback edges", fb_edges)
    period = np.median(np.diff(ref))

    after = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    nearest = np.where(ref - fb[after - 1] <= fb[after] - ref, after - 1, after)
    errors = fb[nearest] - ref

    far = np.flatnonzero(np.abs(errors) >= period / 2)
    if far.size:
        raise MeasureError(f"no fb edge within half a period of the ref edge at {ref[far[0]]:.4e} s")
    skipped = np.flatnonzero(np.diff(nearest) != 1)
    if skipped.size:
        at = ref[skipped[0]]
        raise MeasureError(f"fb edges do not pair one to one after the ref edge at {at:.4e} s")
    return ref, errors


# Settling fit

def _shrink(x):
    # (1 - exp(-x)) / x, which is 1 at x = 0
    out = np.ones_like(x)
    positive = x > 0
    out[positive] = -np.expm1(-x[positive]) / x[positive]
    return out


def _settling_basis(t, w_n, zeta):
    # These columns span the same responses as A cos + B sin below critical damping and
    # A exp(s1 t) + B exp(s2 t) above it, and meet at zeta = 1, so the search can cross it
    # smoothly. Only decaying exponentials appear, because cosh overflows on a long record.
    if zeta < 1:
        w_d = w_n * np.sqrt(1 - zeta**2)
        decay = np.exp(-zeta * w_n * t)
        first = decay * np.cos(w_d * t)
        second = decay * w_n * t * np.sinc(w_d * t / np.pi)
    else:
        q = w_n * np.sqrt(zeta**2 - 1)
        slow = np.exp(-(zeta * w_n - q) * t)
        first = slow * (1 + np.exp(-2 * q * t)) / 2
        second = slow * w_n * t * _shrink(2 * q * t)
    return np.column_stack([np.ones_like(t), first, second])


def closed_loop_bandwidth(w_n, zeta):
    """-3 dB frequency in Hz of (2 zeta w_n s + w_n^2) / (s^2 + 2 zeta w_n s + w_n^2)."""
    spread = 1 + 2 * zeta**2
    return w_n * np.sqrt(spread + np.sqrt(spread**2 + 1)) / (2 * np.pi)


def fit_settling(times, errors, limit=RESIDUAL_LIMIT):
    """Fits a second-order settling with free final value and initial state.

    Returns wn (rad/s), zeta, rms (residual, in the unit of errors), final (the value that the
    fitted response settles to, in the unit of errors) and bandwidth (Hz). Fails when the
    residual rms exceeds limit times the step (the errors' peak to peak).
    """
    t = column("times", times)
    e = column("errors", errors)
    if t.size != e.size:
        raise MeasureError(f"{t.size} times and {e.size} errors")
    if t.size < MIN_SETTLING_SAMPLES:
        raise MeasureError(f"{t.size} settling samples, at least {MIN_SETTLING_SAMPLES} needed")
    spacing = np.diff(t)
    if np.any(spacing <= 0):
        raise MeasureError("settling times are not strictly increasing")
    step = np.ptp(e)
    if step == 0:
        raise MeasureError("the errors do not move")
    t = t - t[0]
    scaled = (e - e.mean()) / step

    def residual(params):
        w_n, zeta = np.exp(params)
        basis = _settling_basis(t, w_n, zeta)
        coefficients = np.linalg.lstsq(basis, scaled, rcond=None)[0]
        return basis @ coefficients - scaled

    # search space
    lower = np.log([0.5 / t[-1], 0.15])
    upper = np.log([1.0 / np.median(spacing), 6.0])
    grid_wn = np.linspace(lower[0], upper[0], 24)
    grid_zeta = np.linspace(lower[1], upper[1], 16)

    # coarse grid, then refine from its best local minima
    cost = np.array([[np.sum(residual((x, y))**2) for y in grid_zeta] for x in grid_wn])
    minima = np.argwhere(cost == minimum_filter(cost, size=3, mode="nearest"))
    minima = sorted(minima, key=lambda ij: cost[tuple(ij)])[:4]
    fits = [least_squares(residual, [grid_wn[i], grid_zeta[j]], bounds=(lower, upper))
            for i, j in minima]
    best = min(fits, key=lambda fit: fit.cost)

    if not best.success:
        raise MeasureError(f"settling fit did not converge: {best.message}")
    margin = 1e-3 * (upper - lower)
    if np.any(best.x <= lower + margin) or np.any(best.x >= upper - margin):
        raise MeasureError("settling fit ended on a bound of natural frequency or damping")
    w_n, zeta = np.exp(best.x)
    rms = np.sqrt(np.mean(best.fun**2)) * step
    if rms > limit * step:
        raise MeasureError(f"settling fit residual {rms:.3e} exceeds {limit:g} of the step {step:.3e}")

    # the constant column is where the fitted response settles
    coefficients = np.linalg.lstsq(_settling_basis(t, w_n, zeta), scaled, rcond=None)[0]
    final = e.mean() + coefficients[0] * step
    return {"wn": float(w_n), "zeta": float(zeta), "rms": float(rms), "final": float(final),
            "bandwidth": float(closed_loop_bandwidth(w_n, zeta))}


# Reference spur

def spur_dbc(edge_times, f_ref):
    """Reference spur in dBc of a clock, from its rising edges over the last whole reference periods."""
    times = _edge_series("clock edges", edge_times)
    if not (np.isfinite(f_ref) and f_ref > 0):
        raise MeasureError("reference frequency must be positive")
    periods = np.diff(times)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.25):
        raise MeasureError("clock edges have a gap or an extra edge")

    # last whole number of reference periods
    period = np.polyfit(np.arange(times.size), times, 1)[0]
    cycles = int(np.floor(times.size * period * f_ref + 1e-6))
    if cycles < MIN_SPUR_PERIODS:
        raise MeasureError(f"{cycles} reference periods of edges, at least {MIN_SPUR_PERIODS} needed")
    count = int(round(cycles / (period * f_ref)))
    window = times[-count:]

    # excess phase against a straight line
    k = np.arange(count)
    slope, intercept = np.polyfit(k, window, 1)
    phase = 2 * np.pi * (window - (slope * k + intercept)) / slope

    # single-bin DFT at f_ref
    beta = 2 * np.abs(np.mean(phase * np.exp(-2j * np.pi * f_ref * slope * k)))
    return float(20 * np.log10(beta / 2))


# Lock

def locked(ref_edges, fb_edges, cycles=16):
    """Lock over the last cycles reference cycles; returns (locked, details)."""
    ref = _edge_series("reference edges", ref_edges)
    if ref.size < cycles + 1:
        raise MeasureError(f"{ref.size - 1} reference cycles, at least {cycles} needed")
    window, errors = phase_error(ref[-(cycles + 1):], fb_edges)
    fb = window + errors

    ref_period = (window[-1] - window[0]) / cycles
    fb_period = (fb[-1] - fb[0]) / cycles
    period_error_ppm = 1e6 * (fb_period / ref_period - 1)
    wander = np.ptp(errors)
    details = {"period_error_ppm": float(period_error_ppm), "wander": float(wander),
               "phase_error": float(np.mean(errors))}
    return bool(abs(period_error_ppm) <= LOCK_PERIOD_PPM and wander < LOCK_WANDER), details


# Worst case

def worst(values_by_name, largest=True):
    """The name and value of the largest (or smallest) value."""
    if not values_by_name:
        raise MeasureError("no values to compare")
    # A NaN compares false both ways, so max() would pick by order; refuse it instead.
    for name, value in values_by_name.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    pick = max if largest else min
    name = pick(values_by_name, key=values_by_name.get)
    return name, values_by_name[name]
