from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

from model import measure
from model.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 50e6
T_REF = 1 / F_REF
F_OUT = 600e6


# Generators

def sine(freq, cycles=6, points=200, amplitude=0.6, offset=0.6, start=3e-9):
    t = start + np.arange(cycles * points + 1) / (freq * points)
    return t, offset + amplitude * np.sin(2 * np.pi * freq * (t - start))


def settling(f_n, zeta, error, slope, offset, count=120, spacing=T_REF):
    w_n = 2 * np.pi * f_n
    advance = expm(np.array([[0.0, 1.0], [-w_n**2, -2 * zeta * w_n]]) * spacing)
    state = np.array([error, slope])
    errors = []
    for _ in range(count):
        errors.append(state[0])
        state = advance @ state
    return np.arange(count) * spacing, np.array(errors) + offset


def clock(count, beta=0.0, f_mod=F_REF, start=1.7e-6):
    # edges where 2 pi F_OUT t + beta sin(2 pi f_mod t) reaches 2 pi k
    k = np.arange(count)
    t = k / F_OUT
    for _ in range(6):
        t = (k - beta / (2 * np.pi) * np.sin(2 * np.pi * f_mod * t)) / F_OUT
    return start + t


def ref_and_fb(cycles=40, lag=100e-12, ppm=0.0, wander=0.0):
    k = np.arange(cycles + 1)
    ref = 0.3e-6 + k * T_REF
    fb = ref[0] + lag + k * T_REF * (1 + ppm * 1e-6) + wander / 2 * (-1.0)**k
    return ref, fb


# Edges and frequency

def test_edges_of_sine_at_midline():
    t, v = sine(37e6)
    rising = measure.edges(t, v, 0.6)
    falling = measure.edges(t, v, 0.6, rising=False)
    period = 1 / 37e6
    assert rising == pytest.approx(3e-9 + np.arange(1, 6) * period, abs=1e-14)
    assert falling == pytest.approx(3e-9 + (np.arange(6) + 0.5) * period, abs=1e-14)


def test_edges_above_midline():
    # sin = 0.5 at 1/12 and 5/12 of a period
    t, v = sine(37e6)
    period = 1 / 37e6
    rising = measure.edges(t, v, 0.9)
    falling = measure.edges(t, v, 0.9, rising=False)
    assert rising == pytest.approx(3e-9 + (np.arange(6) + 1 / 12) * period, abs=1e-4 * period)
    assert falling == pytest.approx(3e-9 + (np.arange(6) + 5 / 12) * period, abs=1e-4 * period)


def test_frequency_of_sine():
    t, v = sine(37e6, cycles=20)
    freq, periods = measure.frequency(measure.edges(t, v, 0.6))
    assert freq == pytest.approx(37e6, rel=1e-6)
    assert periods == pytest.approx(np.full(19, 1 / 37e6), rel=1e-6)


def test_frequency_over_whole_periods():
    freq, periods = measure.frequency([1e-9, 2e-9, 3e-9, 4.5e-9])
    assert freq == pytest.approx(3 / 3.5e-9)
    assert periods == pytest.approx([1e-9, 1e-9, 1.5e-9])


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, np.nan, 2.0], [0.0, 0.5, 1.0]),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_edges_garbled_input_fails(t, v):
    with pytest.raises(MeasureError):
        measure.edges(t, v, 0.5)


@pytest.mark.parametrize("times", [[], [1e-9], [1e-9, np.nan, 3e-9], [1e-9, 3e-9, 2e-9]])
def test_frequency_garbled_input_fails(times):
    with pytest.raises(MeasureError):
        measure.frequency(times)


# Phase error

@pytest.mark.parametrize("lag", [100e-12, -100e-12, 2.5e-9])
def test_phase_error_sign(lag):
    ref, fb = ref_and_fb(cycles=10, lag=lag)
    times, errors = measure.phase_error(ref, fb)
    assert times == pytest.approx(ref)
    assert errors == pytest.approx(np.full(ref.size, lag), abs=1e-15)


def test_phase_error_ignores_fb_outside_reference_span():
    ref, fb = ref_and_fb(cycles=10)
    extra = np.concatenate([fb[0] - np.array([2, 1]) * T_REF, fb, [fb[-1] + T_REF]])
    _, errors = measure.phase_error(ref[2:8], extra)
    assert errors == pytest.approx(np.full(6, 100e-12), abs=1e-15)


@pytest.mark.parametrize("change", ["missing", "extra", "short", "late"])
def test_phase_error_ambiguous_pairing_fails(change):
    ref, fb = ref_and_fb(cycles=10)
    if change == "missing":
        fb = np.delete(fb, 5)
    elif change == "extra":
        fb = np.sort(np.append(fb, fb[5] + 0.4 * T_REF))
    elif change == "short":
        fb = fb[:-1]
    else:
        fb = fb[1:]
    with pytest.raises(MeasureError):
        measure.phase_error(ref, fb)


# Settling fit

@pytest.mark.parametrize("f_n", [0.5e6, 1e6])
@pytest.mark.parametrize("zeta", [0.5, 0.8, 1.0, 1.5, 2.5])
def test_fit_settling_recovers_loop(f_n, zeta):
    rng = np.random.default_rng(int(f_n / 1e5) + int(10 * zeta))
    w_n = 2 * np.pi * f_n
    step = 2.5e-9 * rng.choice([-1, 1])
    slope = -2 * zeta * w_n * step + rng.uniform(-0.5, 0.5) * w_n * abs(step)
    offset = rng.uniform(-100e-12, 100e-12)
    t, e = settling(f_n, zeta, step, slope, offset)
    e = e + rng.normal(0.0, 2.5e-12, e.size)

    fit = measure.fit_settling(1.2e-6 + t, e)
    assert fit["zeta"] == pytest.approx(zeta, rel=0.05)
    assert fit["wn"] == pytest.approx(w_n, rel=0.05)
    assert fit["rms"] == pytest.approx(2.5e-12, rel=0.3)
    assert fit["final"] == pytest.approx(offset, abs=3e-12)


def slow_tail(offset, count=75):
    """ref and fb edges of a loop with damping 1.33 whose tail still moves when the record ends."""
    w_n = 2 * np.pi * 0.67e6
    _, lags = settling(0.67e6, 1.33, 2.5e-9, -2 * 1.33 * w_n * 2.5e-9, offset, count=count)
    ref = 0.3e-6 + np.arange(count) * T_REF
    return ref, ref + lags


@pytest.mark.parametrize("offset", [-60e-12, 45e-12])
def test_fit_settling_final_value_of_a_moving_tail(offset):
    ref, fb = slow_tail(offset)
    times, errors = measure.phase_error(ref, fb)
    fit = measure.fit_settling(times, errors)
    assert fit["final"] == pytest.approx(offset, abs=2e-12)
    # the mean of the last 16 cycles still sits well away from it
    assert abs(np.mean(errors[-16:]) - offset) > 10e-12


def test_fit_settling_final_value_with_swapped_edges():
    ref, fb = slow_tail(-60e-12)
    times, errors = measure.phase_error(fb, ref)
    # fb's edges move with the lag, so the samples fall up to 2.5 ns off the reference grid
    assert measure.fit_settling(times, errors)["final"] == pytest.approx(60e-12, abs=6e-12)


def test_fit_settling_final_value_of_a_truncated_record_fails():
    ref, fb = slow_tail(-60e-12)
    times, errors = measure.phase_error(ref[:12], fb[:12])
    with pytest.raises(MeasureError):
        measure.fit_settling(times, errors)


def test_bandwidth_is_minus_3_db():
    w_n, zeta = 2 * np.pi * 1e6, 1.0
    bandwidth = measure.closed_loop_bandwidth(w_n, zeta)
    assert bandwidth == pytest.approx(1e6 * np.sqrt(3 + np.sqrt(10)))
    s = 2j * np.pi * bandwidth
    gain = (2 * zeta * w_n * s + w_n**2) / (s**2 + 2 * zeta * w_n * s + w_n**2)
    assert 20 * np.log10(abs(gain)) == pytest.approx(-3.0103, abs=1e-3)


def test_fit_settling_of_case_file():
    table = measure.read_csv(CASES / "settling.csv")
    fit = measure.fit_settling(table["time"], table["error"])
    assert fit["zeta"] == pytest.approx(0.9, rel=0.05)
    assert fit["wn"] / (2 * np.pi) == pytest.approx(1.2e6, rel=0.05)
    expected = measure.closed_loop_bandwidth(2 * np.pi * 1.2e6, 0.9)
    assert fit["bandwidth"] == pytest.approx(expected, rel=0.05)


def test_fit_settling_bad_input_fails():
    t, e = settling(1e6, 1.0, 2.5e-9, -2 * 2 * np.pi * 1e6 * 2.5e-9, 0.0)
    with pytest.raises(MeasureError):
        measure.fit_settling(t[:19], e[:19])
    with pytest.raises(MeasureError):
        measure.fit_settling(t, np.where(t > 1e-6, np.nan, e))
    with pytest.raises(MeasureError):
        measure.fit_settling(t[::-1], e)
    with pytest.raises(MeasureError):
        measure.fit_settling(t, np.zeros_like(e))


def test_fit_settling_of_noise_fails():
    noise = np.random.default_rng(3).normal(0.0, 1e-9, 120)
    with pytest.raises(MeasureError):
        measure.fit_settling(np.arange(120) * T_REF, noise)


def test_fit_settling_with_cycle_slip_fails():
    t, e = settling(1e6, 1.0, 2.5e-9, -2 * 2 * np.pi * 1e6 * 2.5e-9, 0.0)
    with pytest.raises(MeasureError, match="residual"):
        measure.fit_settling(t, e + np.where(t > 1.2e-6, 1 / F_OUT, 0.0))


@pytest.mark.parametrize("name", ["settling_garbled.csv", "settling_truncated.csv"])
def test_bad_case_file_fails(name):
    with pytest.raises(MeasureError):
        measure.read_csv(CASES / name)


@pytest.mark.parametrize("text", [
    "",
    "time,error\n",
    "time,error\n0,1e-9\n2e-8,nan\n",
    "time,error\n0,1e-9\n\n2e-8,1e-9\n",
])
def test_bad_csv_fails(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_csv(path)


# Reference spur

@pytest.mark.parametrize("beta", [0.05, 0.005])
def test_spur_of_phase_modulation(beta):
    edges = clock(198, beta)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


def test_spur_of_clean_clock():
    assert measure.spur_dbc(clock(198), F_REF) < -80


def test_spur_ignores_twice_reference():
    assert measure.spur_dbc(clock(198, 0.05, f_mod=2 * F_REF), F_REF) < -60


@pytest.mark.parametrize("change", ["gap", "short", "nan", "unsorted"])
def test_spur_bad_edges_fail(change):
    edges = clock(198, 0.05)
    if change == "gap":
        edges = np.delete(edges, 100)
    elif change == "short":
        edges = edges[:42]
    elif change == "nan":
        edges[50] = np.nan
    else:
        edges[[50, 51]] = edges[[51, 50]]
    with pytest.raises(MeasureError):
        measure.spur_dbc(edges, F_REF)


# Lock

def test_clean_loop_is_locked():
    is_locked, details = measure.locked(*ref_and_fb())
    assert is_locked
    assert details["phase_error"] == pytest.approx(100e-12, abs=1e-15)
    assert details["wander"] == pytest.approx(0.0, abs=1e-15)


# 130 ppm drifts only 42 ps over 16 cycles, so the period alone must refuse it
@pytest.mark.parametrize("ppm, expected", [(200.0, False), (-200.0, False), (130.0, False),
                                           (50.0, True)])
def test_lock_period_limit(ppm, expected):
    is_locked, details = measure.locked(*ref_and_fb(ppm=ppm))
    assert is_locked == expected
    assert details["period_error_ppm"] == pytest.approx(ppm, abs=0.1)


@pytest.mark.parametrize("wander, expected", [(60e-12, False), (40e-12, True)])
def test_lock_wander_limit(wander, expected):
    is_locked, details = measure.locked(*ref_and_fb(wander=wander))
    assert is_locked == expected
    assert details["wander"] == pytest.approx(wander, abs=1e-15)
    assert details["period_error_ppm"] == pytest.approx(0.0, abs=1e-6)


def test_lock_needs_sixteen_cycles():
    ref, fb = ref_and_fb(cycles=15)
    with pytest.raises(MeasureError):
        measure.locked(ref, fb)


# Worst case

@pytest.mark.parametrize("values", [
    {"tt": 1.0, "ss": 3.0, "ff": 2.0},
    {"ff": 2.0, "ss": 3.0, "tt": 1.0},
    {"ss": 3.0, "tt": 1.0},
    {"tt": 1.0, "ss": 3.0},
])
def test_worst_in_either_order(values):
    assert measure.worst(values) == ("ss", 3.0)
    assert measure.worst(values, largest=False) == ("tt", 1.0)


@pytest.mark.parametrize("values", [{}, {"tt": np.nan, "ss": 3.0}, {"ss": 3.0, "tt": np.nan}])
def test_worst_bad_input_fails(values):
    with pytest.raises(MeasureError):
        measure.worst(values)
