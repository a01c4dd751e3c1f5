from pathlib import Path

import numpy as np
import pytest

from model import fits

CENTRE = 0.575
SWINGS = np.linspace(0.5, 0.65, 4)


# Pump current against swing

def current(swing, c0=4.0e-6, c1=3.8e-5, c2=1.0e-4):
    offset = np.asarray(swing) - CENTRE
    return c0 + c1 * offset + c2 * offset ** 2


def test_quadratic_recovers_coefficients():
    coefficients, error_pct = fits.quadratic(SWINGS, current(SWINGS), CENTRE)
    assert coefficients == pytest.approx([4.0e-6, 3.8e-5, 1.0e-4], rel=1e-6)
    assert error_pct < 1e-6


def test_quadratic_keeps_a_negative_current():
    coefficients, _ = fits.quadratic(SWINGS, -current(SWINGS), CENTRE)
    assert coefficients[0] == pytest.approx(-4.0e-6, rel=1e-6)
    assert coefficients[1] == pytest.approx(-3.8e-5, rel=1e-6)


def test_quadratic_is_order_free():
    order = [2, 0, 3, 1]
    coefficients, _ = fits.quadratic(SWINGS[order], current(SWINGS)[order], CENTRE)
    assert coefficients[0] == pytest.approx(4.0e-6, rel=1e-6)
    assert coefficients[1] > 0


def test_quadratic_reports_a_point_off_the_curve():
    values = current(SWINGS)
    values[1] *= 1.1
    _, error_pct = fits.quadratic(SWINGS, values, CENTRE)
    assert 1 < error_pct < 10


def test_quadratic_evaluates_at_the_centre():
    coefficients, _ = fits.quadratic(SWINGS, current(SWINGS), CENTRE)
    assert fits.evaluate(coefficients, CENTRE, CENTRE) == pytest.approx(4.0e-6)
    assert fits.evaluate(coefficients, 0.65, CENTRE) == pytest.approx(current(0.65))


@pytest.mark.parametrize("swing, values", [
    (SWINGS[:2], current(SWINGS[:2])),
    (SWINGS, current(SWINGS)[:3]),
    (SWINGS, np.where(SWINGS > 0.6, np.nan, current(SWINGS))),
    ([0.5, 0.5, 0.6, 0.65], current(SWINGS)),
    (SWINGS, np.zeros(4)),
    (SWINGS, ["1e-6", "2e-6", "x", "4e-6"]),
])
def test_quadratic_refuses_bad_data(swing, values):
    with pytest.raises(fits.FitError):
        fits.quadratic(swing, values, CENTRE)


# Transimpedance with one pole

FREQ = np.logspace(6, 9, 31)
RESISTANCE, TAU = 2200.0, 3.5e-9


def impedance(freq, resistance=RESISTANCE, tau=TAU):
    return resistance / (1 + 2j * np.pi * np.asarray(freq) * tau)


def test_single_pole_recovers_resistance_and_pole():
    resistance, tau, error_pct = fits.single_pole(FREQ, impedance(FREQ))
    assert resistance == pytest.approx(RESISTANCE, rel=1e-4)
    assert tau == pytest.approx(TAU, rel=1e-4)
    assert error_pct < 0.01


def test_single_pole_is_order_free():
    resistance, tau, _ = fits.single_pole(FREQ[::-1], impedance(FREQ)[::-1])
    assert resistance == pytest.approx(RESISTANCE, rel=1e-4)
    assert tau == pytest.approx(TAU, rel=1e-4)


def test_single_pole_reports_a_second_pole():
    second = impedance(FREQ) / (1 + 2j * np.pi * FREQ * 0.5e-9)
    _, _, error_pct = fits.single_pole(FREQ, second)
    assert error_pct > 2


def test_single_pole_takes_a_slight_lead_and_reports_the_peaking():
    # zero at 100 MHz under a pole pair at 150 MHz (Q 0.7): a lead of 0.34 degree, 30 % peaking
    peaked = RESISTANCE * (1 + 1j * FREQ / 100e6) / (1 + 1j * FREQ / (0.7 * 150e6) - (FREQ / 150e6) ** 2)
    assert 0 < np.max(np.angle(peaked)) < np.radians(0.5)
    _, _, error_pct = fits.single_pole(FREQ, peaked)
    assert error_pct > 5


def test_single_pole_refuses_a_clear_lead():
    led = impedance(FREQ) * np.exp(2j * np.pi / 180)
    with pytest.raises(fits.FitError):
        fits.single_pole(FREQ, led)


@pytest.mark.parametrize("freq, values", [
    (FREQ, -impedance(FREQ)),
    (FREQ, np.conj(impedance(FREQ))),
    (FREQ[:2], impedance(FREQ[:2])),
    (FREQ, impedance(FREQ)[:-1]),
    (FREQ, np.where(FREQ > 1e8, np.nan, impedance(FREQ))),
    (np.full(31, 1e6), impedance(FREQ)),
    (np.logspace(9, 10, 31), impedance(np.logspace(9, 10, 31))),
])
def test_single_pole_refuses_bad_data(freq, values):
    with pytest.raises(fits.FitError):
        fits.single_pole(freq, values)


# Exponential settling

TIME = np.linspace(0, 2e-6, 401)
FINAL, START, SETTLE_TAU = 0.55, 1.2, 1.5e-7


def approach(time, tau=SETTLE_TAU):
    return FINAL + (START - FINAL) * np.exp(-np.asarray(time) / tau)


def test_settling_recovers_level_and_time_constant():
    final, tau, error_pct = fits.settling(TIME, approach(TIME))
    assert final == pytest.approx(FINAL, abs=1e-6)
    assert tau == pytest.approx(SETTLE_TAU, rel=1e-3)
    assert error_pct < 0.01


def test_settling_with_a_given_level():
    final, tau, _ = fits.settling(TIME, approach(TIME), final=FINAL)
    assert final == FINAL
    assert tau == pytest.approx(SETTLE_TAU, rel=1e-3)


def test_settling_rising_and_in_any_order():
    rising = 2 * FINAL - approach(TIME)
    final, tau, _ = fits.settling(TIME[::-1], rising[::-1])
    assert final == pytest.approx(FINAL, abs=1e-6)
    assert tau == pytest.approx(SETTLE_TAU, rel=1e-3)


def test_settling_reports_a_slew():
    slewing = np.maximum(START - 2e6 * TIME, FINAL)
    _, _, error_pct = fits.settling(TIME, slewing)
    assert error_pct > 5


@pytest.mark.parametrize("time, values", [
    (TIME[:100], approach(TIME[:100], tau=1e-6)),
    (TIME[:5], approach(TIME[:5])),
    (TIME, approach(TIME)[:-3]),
    (TIME, np.where(TIME > 1e-6, np.inf, approach(TIME))),
    (np.zeros(401), approach(TIME)),
    (TIME, np.full(401, FINAL)),
])
def test_settling_refuses_bad_data(time, values):
    with pytest.raises(fits.FitError):
        fits.settling(time, values)


# Edge timing

def test_delays_from_the_latest_cause():
    clock = np.arange(0, 40e-9, 1.6667e-9)
    effect = clock[[5, 17]] + 475e-12
    assert fits.delays(clock, effect) == pytest.approx([475e-12, 475e-12])


def test_delays_with_swapped_lists_fail():
    clock = np.arange(0, 40e-9, 1.6667e-9)
    with pytest.raises(fits.FitError):
        fits.delays(clock[[5, 17]] + 475e-12, clock)


# pulse width from its area

def trapezoid(time, rise_at, width, edge, height):
    """A pulse of the given width at half height, with linear edges."""
    up = np.clip((time - (rise_at - edge / 2)) / edge, 0, 1)
    down = np.clip((time - (rise_at + width - edge / 2)) / edge, 0, 1)
    return height * (up - down)


def test_pulse_width_of_a_full_pulse_is_its_width_at_half_level():
    time = np.linspace(0.0, 4e-9, 4001)
    level = trapezoid(time, 1e-9, 350e-12, 50e-12, 1.2)
    assert fits.pulse_width(time, level, 1.2, 0.5e-9, 3e-9) == pytest.approx(350e-12, rel=0.01)
    # the level's own height, so a half-height pulse reads half as wide
    assert fits.pulse_width(time, level / 2, 1.2, 0.5e-9, 3e-9) == pytest.approx(175e-12, rel=0.01)


def test_pulse_width_counts_a_runt_in_proportion():
    time = np.linspace(0.0, 4e-9, 4001)
    runt = trapezoid(time, 1e-9, 100e-12, 50e-12, 0.4 * 1.2)
    assert fits.pulse_width(time, runt, 1.2, 0.5e-9, 3e-9) == pytest.approx(40e-12, rel=0.02)
    # outside the window nothing counts
    assert fits.pulse_width(time, runt, 1.2, 2e-9, 3e-9) == pytest.approx(0.0, abs=1e-15)


def bad_pulse_inputs():
    """A pulse record and the bad calls of a pulse measure on it, as (time, level, high, start, stop)."""
    time = np.linspace(0.0, 4e-9, 401)
    level = trapezoid(time, 1e-9, 350e-12, 50e-12, 1.2)
    return [
        (time, level, 0.0, 0.5e-9, 3e-9),
        (time, level, 1.2, 0.5e-9, 5e-9),
        (time, level, 1.2, 3e-9, 1e-9),
        (time, level[:-1], 1.2, 0.5e-9, 3e-9),
        (["x"] * 401, level, 1.2, 0.5e-9, 3e-9),
        (time, [], 1.2, 0.5e-9, 3e-9),
        (time, None, 1.2, 0.5e-9, 3e-9),
    ]


@pytest.mark.parametrize("measure", [fits.pulse_width, fits.pulse_height])
def test_pulse_measure_bad_input_fails(measure):
    for arguments in bad_pulse_inputs():
        with pytest.raises(fits.FitError):
            measure(*arguments)


def test_pulse_height_window_without_a_sample_fails():
    time = np.linspace(0.0, 4e-9, 401)
    level = trapezoid(time, 1e-9, 350e-12, 50e-12, 1.2)
    with pytest.raises(fits.FitError):
        fits.pulse_height(time, level, 1.2, 1.001e-9, 1.002e-9)


def test_pulse_height_of_a_full_and_a_runt_pulse():
    time = np.linspace(0.0, 4e-9, 4001)
    full = trapezoid(time, 1e-9, 350e-12, 50e-12, 1.2)
    assert fits.pulse_height(time, full, 1.2, 0.5e-9, 3e-9) == pytest.approx(100.0, abs=0.1)
    runt = trapezoid(time, 1e-9, 100e-12, 50e-12, 0.45 * 1.2)
    assert fits.pulse_height(time, runt, 1.2, 0.5e-9, 3e-9) == pytest.approx(45.0, abs=0.1)
    # a runt peaks within one edge, so a short window still finds it
    assert fits.pulse_height(time, runt, 1.2, 1.0e-9, 1.1e-9) == pytest.approx(45.0, abs=0.1)
    assert fits.pulse_height(time, runt, 1.2, 2e-9, 3e-9) == pytest.approx(0.0, abs=0.1)


def test_pulse_height_of_a_low_going_pulse():
    time = np.linspace(0.0, 4e-9, 4001)
    trough = 1.2 - trapezoid(time, 1e-9, 350e-12, 50e-12, 0.8 * 1.2)
    assert fits.pulse_height(time, trough, 1.2, 0.5e-9, 3e-9, low_going=True) == pytest.approx(80.0, abs=0.1)
    # read the wrong way up it is the idle level, not the pulse
    assert fits.pulse_height(time, trough, 1.2, 0.5e-9, 3e-9) == pytest.approx(100.0, abs=0.1)


# charge in a window

def test_charge_of_a_known_pulse():
    time = np.linspace(0.0, 10e-9, 1001)
    current = np.where((time >= 2e-9) & (time < 4e-9), 3e-6, 0.0)
    assert fits.charge(time, current, 1e-9, 9e-9) == pytest.approx(6e-15, rel=0.01)
    assert fits.charge(time, -current, 1e-9, 9e-9) == pytest.approx(-6e-15, rel=0.01)
    # only the part inside the window counts
    assert fits.charge(time, current, 3e-9, 9e-9) == pytest.approx(3e-15, rel=0.01)


def test_charge_refuses_bad_records():
    time = np.linspace(0.0, 10e-9, 11)
    current = np.ones(11) * 1e-6
    with pytest.raises(fits.FitError):
        fits.charge(time[::-1], current, 1e-9, 9e-9)
    with pytest.raises(fits.FitError):
        fits.charge(time, current[:-1], 1e-9, 9e-9)
    with pytest.raises(fits.FitError):
        fits.charge(time, current, 1e-9, 12e-9)
    with pytest.raises(fits.FitError):
        fits.charge(time, np.where(time > 5e-9, np.nan, 1e-6), 1e-9, 9e-9)


# switching charge of a pulse pair

LAGS = np.array([-600e-12, -60e-12, 0.0, 60e-12, 600e-12])
UP = np.array([150e-12, 160e-12, 195e-12, 260e-12, 800e-12])
DN = np.array([800e-12, 260e-12, 195e-12, 160e-12, 150e-12])
KNOWN = np.array([-160e-12, -100e-12, 5e-12, 80e-12, 130e-12])


def pair_charge(i_up=3.0e-6, i_dn=2.8e-6):
    return i_up * UP - i_dn * DN + i_up * KNOWN


def test_switching_width_recovers_the_extra_charge():
    lags, extra = fits.switching_width(LAGS, pair_charge(), UP, DN, 3.0e-6, 2.8e-6)
    assert lags == pytest.approx(LAGS)
    assert extra == pytest.approx(KNOWN, abs=1e-15)


def test_switching_width_of_a_pump_of_the_wrong_sign():
    lags, extra = fits.switching_width(LAGS, pair_charge(-3.0e-6, -2.8e-6), UP, DN, -3.0e-6, -2.8e-6)
    assert extra == pytest.approx(KNOWN, abs=1e-15)


def test_switching_width_is_order_free():
    order = [3, 0, 4, 2, 1]
    lags, extra = fits.switching_width(LAGS[order], pair_charge()[order], UP[order], DN[order], 3.0e-6, 2.8e-6)
    assert lags == pytest.approx(LAGS)
    assert extra == pytest.approx(KNOWN, abs=1e-15)


def test_switching_width_sees_a_swapped_sign_or_current():
    _, flipped = fits.switching_width(LAGS, -pair_charge(), UP, DN, 3.0e-6, 2.8e-6)
    assert abs(flipped[-1] - KNOWN[-1]) > 500e-12
    _, swapped = fits.switching_width(LAGS, pair_charge(), UP, DN, 2.8e-6, 3.0e-6)
    assert abs(swapped[0] - KNOWN[0]) > 40e-12


@pytest.mark.parametrize("lags, charge, up_current", [
    (LAGS[:4], pair_charge(), 3.0e-6),
    (LAGS, pair_charge(), 0.0),
    (LAGS, pair_charge(), np.nan),
    (np.array([0.0, 0.0, 60e-12, 1e-10, 2e-10]), pair_charge(), 3.0e-6),
    (LAGS, list(pair_charge()[:4]) + ["x"], 3.0e-6),
])
def test_switching_width_refuses_bad_data(lags, charge, up_current):
    with pytest.raises(fits.FitError):
        fits.switching_width(lags, charge, UP, DN, up_current, 2.8e-6)


# Integral gain near lock

GAIN_LAGS = np.array([-600e-12, -20e-12, 0.0, 20e-12, 600e-12])


def gain_charge(gain, current=2.0e-6, offset=-0.1e-15):
    """A pump whose charge grows gain times as fast with lag as its current alone would give
    near lock, and at the current's own rate far from it."""
    near = np.clip(GAIN_LAGS, -20e-12, 20e-12)
    return offset + current * (gain * near + (GAIN_LAGS - near))


def test_near_lock_gain_of_an_ideal_and_a_steep_pump():
    assert fits.near_lock_gain(GAIN_LAGS, gain_charge(1.0), 2.0e-6) == pytest.approx(1.0, rel=1e-9)
    assert fits.near_lock_gain(GAIN_LAGS, gain_charge(2.7), 2.0e-6) == pytest.approx(2.7, rel=1e-9)


def test_near_lock_gain_is_order_free():
    order = [4, 1, 3, 0, 2]
    assert fits.near_lock_gain(GAIN_LAGS[order], gain_charge(0.3)[order], 2.0e-6) == pytest.approx(0.3, rel=1e-9)


def test_near_lock_gain_sees_a_swapped_sign_or_a_doubled_current():
    assert fits.near_lock_gain(GAIN_LAGS, -gain_charge(1.2), 2.0e-6) == pytest.approx(-1.2, rel=1e-9)
    assert fits.near_lock_gain(GAIN_LAGS, gain_charge(1.2), 4.0e-6) == pytest.approx(0.6, rel=1e-9)


@pytest.mark.parametrize("lags, charge, current", [
    (GAIN_LAGS[[0, 2, 3, 4]], gain_charge(1.0)[[0, 2, 3, 4]], 2.0e-6),
    (GAIN_LAGS, gain_charge(1.0)[:4], 2.0e-6),
    (GAIN_LAGS, gain_charge(1.0), 0.0),
    (GAIN_LAGS, gain_charge(1.0), np.nan),
    (GAIN_LAGS, list(gain_charge(1.0)[:4]) + ["x"], 2.0e-6),
    (np.array([-20e-12, -20e-12, 0.0, 20e-12, 600e-12]), gain_charge(1.0), 2.0e-6),
])
def test_near_lock_gain_refuses_bad_data(lags, charge, current):
    with pytest.raises(fits.FitError):
        fits.near_lock_gain(lags, charge, current)


# Width slope near lock

CASES = Path(__file__).parent / "cases"


def width_table(name):
    table = np.loadtxt(CASES / name, delimiter=",", skiprows=1)
    return table[:, 0] * 1e-12, table[:, 1] * 1e-12, table[:, 2] * 1e-12


def test_width_slope_of_a_table_with_a_known_slope():
    # 185 - 152 ps either side, so 66 ps over 40 ps of lag
    lags, up, dn = width_table("detector_widths.csv")
    assert fits.width_slope_near_lock(lags, up, dn) == pytest.approx(1.65, rel=1e-9)
    assert fits.width_slope_near_lock(lags, dn, up) == pytest.approx(-1.65, rel=1e-9)


def test_width_slope_of_an_ideal_detector_is_one():
    lags = GAIN_LAGS
    assert fits.width_slope_near_lock(lags, 170e-12 + np.maximum(lags, 0), 170e-12 - np.minimum(lags, 0)) == \
        pytest.approx(1.0, rel=1e-9)


def test_width_slope_refuses_a_table_without_the_lags_near_lock():
    with pytest.raises(fits.FitError):
        fits.width_slope_near_lock(*width_table("detector_widths_no_lock.csv"))


@pytest.mark.parametrize("lags, up, dn", [
    (GAIN_LAGS, GAIN_LAGS[:4], GAIN_LAGS),
    (GAIN_LAGS, GAIN_LAGS, list(GAIN_LAGS[:4]) + ["x"]),
    (np.array([-20e-12, -20e-12, 0.0, 20e-12, 600e-12]), GAIN_LAGS, GAIN_LAGS),
])
def test_width_slope_refuses_bad_data(lags, up, dn):
    with pytest.raises(fits.FitError):
        fits.width_slope_near_lock(lags, up, dn)


# Clock stall check

def test_stalls_passes_a_ring_that_speeds_up_after_a_short_first_period():
    # the ff preset run of the CI run of a38c8b4: 9.54 ns, then about 14 ns and falling
    edges = np.cumsum([69.3, 9.54, 14.54, 14.26, 14.13, 13.79, 13.4, 12.7]) * 1e-9
    assert not fits.stalls(edges)


def test_stalls_catches_a_period_that_doubles():
    edges = np.cumsum([50.0, 9.0, 14.0, 14.0, 28.5, 14.0]) * 1e-9
    assert fits.stalls(edges)


def test_stalls_refuses_unsorted_short_or_garbled_edges():
    edges = np.cumsum([50.0, 9.0, 14.0, 14.0, 28.5, 14.0]) * 1e-9
    with pytest.raises(fits.FitError):
        fits.stalls(edges[::-1])
    with pytest.raises(fits.FitError):
        fits.stalls(edges[:3])
    with pytest.raises(fits.FitError):
        fits.stalls([1e-9, float("nan"), 3e-9, 4e-9, 5e-9])


# Bias loop: vbp's response to vctrl

def _second_order(freq, pole_hz, q):
    s = 1j * freq / pole_hz
    return 1 / (s * s + s / q + 1)


def test_bias_loop_reads_a_single_pole():
    freq = np.logspace(5, 9.5, 91)
    pole, peaking = fits.bias_loop(freq, 1 / (1 + 1j * freq / 50e6))
    assert pole == pytest.approx(50e6, rel=0.01)
    assert peaking == 0.0


def test_bias_loop_reads_the_peaking_of_a_second_order_loop():
    freq = np.logspace(5, 9.5, 451)
    # Q of 1: a peak of Q / sqrt(1 - 1 / (4 Q^2)) = 1.1547, and -3 dB at 1.2720 times the natural frequency
    pole, peaking = fits.bias_loop(freq, _second_order(freq, 80e6, 1.0))
    assert peaking == pytest.approx(15.47, abs=0.1)
    assert pole == pytest.approx(1.2720 * 80e6, rel=0.01)


def test_bias_loop_takes_the_points_in_either_order():
    freq = np.logspace(5, 9.5, 91)
    gain = 1 / (1 + 1j * freq / 30e6)
    assert fits.bias_loop(freq[::-1], gain[::-1]) == pytest.approx(fits.bias_loop(freq, gain))


@pytest.mark.parametrize("case", ["inverted", "no_fall", "nan", "short", "mismatch"])
def test_bias_loop_refuses_a_bad_sweep(case):
    freq = np.logspace(5, 9.5, 91)
    gain = 1 / (1 + 1j * freq / 30e6)
    if case == "inverted":
        gain = -gain
    elif case == "no_fall":
        gain = 1 / (1 + 1j * freq / 30e12)
    elif case == "nan":
        gain[5] = np.nan
    elif case == "short":
        freq, gain = freq[:2], gain[:2]
    elif case == "mismatch":
        gain = gain[:-1]
    with pytest.raises(fits.FitError):
        fits.bias_loop(freq, gain)
