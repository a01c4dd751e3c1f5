import copy
import math

import numpy as np
import pytest

from model import measure
from model.loop import Controls, Loop, step_response
from model.params import ParameterError, Parameters
from tb import harness

# synthetic corner: flat pumps, so the linear loop gives the answer
INTEGRAL = 7e-6
PROPORTIONAL = 35e-6
TRANSIMPEDANCE = 1000.0
C1 = 60e-12


def synthetic(**changes):
    data = {
        "generator": "tests/test_loop.py", "corner": "tt", "vdd": 1.2, "temp": 27, "reference_hz": 5e7,
        "window": {"vs_min": 0.5, "vs_max": 0.65},
        "bands": [{"gain": 2.05e9 * scale, "threshold": 0.40, "alpha": 1.3, "error_pct": 0.0}
                  for scale in (1.0, 1.5, 2.2, 3.2)],
        "preset": {"swing_v": 0.645, "tau_s": 120e-9, "startup_s": 300e-9},
        "pumps": {"integral_up": [[INTEGRAL]] * 4, "integral_dn": [[INTEGRAL]] * 4,
                  "proportional_up": [[PROPORTIONAL]] * 4, "proportional_dn": [[PROPORTIONAL]] * 4,
                  "error_pct": 0.0},
        "bias": {"transimpedance_ohm": [[TRANSIMPEDANCE]] * 4, "pole_s": [[1e-9]] * 4, "error_pct": 0.0},
        "c1_f": C1,
        "detector": {"reset_s": 200e-12},
        "divider": {"delay_s": 300e-12},
    }
    for path, value in changes.items():
        table = data
        keys = path.split(".")
        for key in keys[:-1]:
            table = table[key]
        table[keys[-1]] = value
    return Parameters(data)


def linear_loop(params, band, ratio):
    """w_n and zeta of the continuous-time loop at the target swing."""
    swing = params.swing_for(band, ratio * params.reference_hz)
    gain = (params.ring_hz(band, swing + 1e-4) - params.ring_hz(band, swing - 1e-4)) / 2e-4
    w_n = math.sqrt(gain * INTEGRAL / (ratio * C1))
    zeta = gain * TRANSIMPEDANCE * PROPORTIONAL / ratio / (2 * w_n)
    return w_n, zeta


def free_running(params, band, swing, ratio_code, periods):
    loop = Loop(params, start="running", band=band, swing=swing)
    loop.start_divider(3.0)
    controls = Controls(pump_en=0, band=band, ratio=ratio_code)
    rises = []
    for _ in range(periods):
        rises += [time for time, level in loop.advance(controls) if level]
    return loop, np.array(rises)


# divider and ring

@pytest.mark.parametrize("code, ratio", [(0, 8), (1, 10), (2, 12)])
def test_divider_period(code, ratio):
    params = synthetic()
    swing = 0.6
    _, rises = free_running(params, 1, swing, code, 20)
    expected = ratio / params.ring_hz(1, swing)
    assert np.diff(rises) == pytest.approx(expected, rel=1e-9)


def test_divider_held_in_reset():
    params = synthetic()
    loop = Loop(params, start="running", band=1, swing=0.6)
    transitions = []
    for _ in range(5):
        transitions += loop.advance(Controls(pump_en=0, band=1, rstb=0))
    assert transitions == []


def test_illegal_ratio_code():
    loop = Loop(synthetic(), start="running", band=1, swing=0.6)
    with pytest.raises(ValueError):
        loop.advance(Controls(ratio=3))


# detector

def test_detector_charge_fb_late():
    params = synthetic(**{"pumps.integral_dn": [[2 * INTEGRAL]] * 4, "bias.transimpedance_ohm": [[0.0]] * 4})
    swing, lag, reset = 0.6, 1.5e-9, params.reset
    loop = Loop(params, start="running", band=1, swing=swing, pump_en=True)
    loop.start_divider(params.ring_hz(1, swing) * (lag - params.divider_delay))
    loop.advance(Controls(pump_en=1, band=1))
    loop.advance(Controls(pump_en=0, band=1))
    # up from ref to fb plus the reset, dn for the reset alone
    charge = INTEGRAL * (lag + reset) - 2 * INTEGRAL * reset
    assert charge > 0
    assert loop.swing - swing == pytest.approx(charge / C1, rel=0.02)


def test_detector_charge_fb_early():
    params = synthetic(**{"pumps.integral_dn": [[2 * INTEGRAL]] * 4, "bias.transimpedance_ohm": [[0.0]] * 4})
    swing, lead, reset = params.swing_for(1, 600e6), 1.5e-9, params.reset
    loop = Loop(params, start="running", band=1, swing=swing)
    loop.start_divider(params.ring_hz(1, swing) * (20e-9 - lead - params.divider_delay))
    loop.advance(Controls(pump_en=1, band=1))
    loop.advance(Controls(pump_en=1, band=1))
    # dn from fb to ref plus the reset, up for the reset, and the next fb's dn to the period's end
    charge = INTEGRAL * reset - 2 * INTEGRAL * (lead + reset) - 2 * INTEGRAL * lead
    assert loop.swing - swing == pytest.approx(charge / C1, rel=0.02)


# closed loop

@pytest.mark.parametrize("ratio, band", [(8, 0), (12, 1)])
def test_step_matches_linear_loop(ratio, band):
    params = synthetic()
    times, errors = step_response(params, ratio, band, 2.5e-9, cycles=120)
    assert errors[0] == pytest.approx(2.5e-9, abs=2e-12)
    fit = measure.fit_settling(np.array(times), np.array(errors))
    w_n, zeta = linear_loop(params, band, ratio)
    assert fit["wn"] == pytest.approx(w_n, rel=0.12)
    assert fit["zeta"] == pytest.approx(zeta, rel=0.12)
    assert abs(errors[-1]) < 20e-12


def test_step_with_frequency_error_settles():
    params = synthetic()
    times, errors = step_response(params, 12, 1, 1.0e-9, frequency_error=0.01, cycles=120)
    assert abs(errors[-1]) < 20e-12


def swapped_pump():
    """The synthetic corner with every pump current's sign swapped."""
    return synthetic(**{f"pumps.{name}": [[-value]] * 4 for name, value in
                        (("integral_up", INTEGRAL), ("integral_dn", INTEGRAL),
                         ("proportional_up", PROPORTIONAL), ("proportional_dn", PROPORTIONAL))})


def test_swapped_pump_runs_away():
    params = swapped_pump()
    loop = Loop(params, start="running", band=1, swing=params.swing_for(1, 600e6))
    loop.start_divider(params.ring_hz(1, loop.swing) * 1e-9)
    errors = []
    for _ in range(40):
        loop.advance(Controls(pump_en=1, band=1))
        errors.append(loop.phase_error_s)
    assert None in errors or max(abs(error) for error in errors[-5:]) > 5e-9


# window ends

def test_ring_held_at_window_ends():
    params = synthetic()
    for band in range(4):
        top, bottom = params.ring_hz(band, 0.65), params.ring_hz(band, 0.5)
        assert params.ring_hz(band, 0.70) == top
        assert params.ring_hz(band, 0.45) == bottom
        assert params.ring_hz(band, 0.60) < top
        assert params.ring_hz(band, 0.55) > bottom


def test_no_lock_beyond_window_top():
    # band 0 tops out 3 % under the target, so the loop drifts instead of locking past vs_max
    params = synthetic()
    top = params.ring_hz(0, params.vs_max)
    loop = Loop(params, start="running", band=0, swing=params.vs_max)
    loop.start_divider(0.5)
    ratio = 12
    params.reference_hz = top * 1.03 / ratio
    errors = []
    for _ in range(200):
        loop.advance(Controls(pump_en=1, band=0, ratio=2))
        if loop.phase_error_s is not None:
            errors.append(loop.phase_error_s)
    assert loop.swing > params.vs_max
    assert max(abs(error) for error in errors[-10:]) > 1e-9


# power-up

def test_power_up_and_preset():
    params = synthetic()
    loop = Loop(params)
    assert loop.swing == 0.0
    controls = Controls(en=1, preset=1, pump_en=0, band=3, rstb=0)
    loop.advance(controls)
    assert loop.phase == 0.0
    for _ in range(60):
        loop.advance(controls)
    assert loop.swing == pytest.approx(params.preset_swing, abs=1e-4)
    # the ring runs once the bias has started
    assert loop.phase > 0
    expected = params.preset_swing * (1 - math.exp(-20e-9 / params.preset_tau))
    fresh = Loop(params)
    fresh.advance(controls)
    assert fresh.swing == pytest.approx(expected, rel=1e-3)


# parameters

def test_missing_parameter_fails():
    params = synthetic()
    data = copy.deepcopy(params.data)
    del data["bias"]["pole_s"]
    with pytest.raises(ParameterError):
        Parameters(data)


def test_garbled_parameter_fails():
    data = copy.deepcopy(synthetic().data)
    data["c1_f"] = float("nan")
    with pytest.raises(ParameterError):
        Parameters(data)
    data = copy.deepcopy(synthetic().data)
    data["bands"] = data["bands"][:3]
    with pytest.raises(ParameterError):
        Parameters(data)
    data = copy.deepcopy(synthetic().data)
    data["pumps"]["integral_up"] = [["7e-6"]] * 4
    with pytest.raises(ParameterError):
        Parameters(data)


# band choice of the model bench

def test_search_band_takes_lowest_with_margin():
    from model.run import LOGIC_MARGIN, search_band
    params = synthetic()
    preset = params.preset_swing
    # band 1 runs just above 600 MHz times the margin at the preset level, band 0 below it
    target = 600e6 * (1 + LOGIC_MARGIN)
    assert params.ring_hz(0, preset) < target < params.ring_hz(1, preset)
    assert search_band(params, 12) == 1
    assert search_band(params, 8) == 0


def test_search_band_none_when_top_band_short():
    from model.run import search_band
    params = synthetic(**{"preset.swing_v": 0.45})
    assert search_band(params, 12) is None


# measured detector widths

def test_pulse_table_matches_ideal_detector():
    lags = [-1e-9, -200e-12, 0.0, 200e-12, 1e-9]
    reset = 200e-12
    table = {"detector.lag_s": lags,
             "detector.up_width_s": [reset, reset, reset, 200e-12 + reset, 1e-9 + reset],
             "detector.dn_width_s": [1e-9 + reset, 200e-12 + reset, reset, reset, reset]}
    measured, ideal = synthetic(**table), synthetic()
    for lag in (-2e-9, -500e-12, -50e-12, 0.0, 70e-12, 800e-12, 3e-9):
        assert measured.pulse_widths(lag) == pytest.approx(ideal.pulse_widths(lag), abs=1e-15)


def test_vanishing_dn_pulse_adds_up_charge():
    # dn vanishes once fb lags by 300 ps or more, so each late cycle gains a reset's worth of up charge
    reset = 200e-12
    table = {"detector.lag_s": [-1e-9, 0.0, 300e-12, 1e-9],
             "detector.up_width_s": [reset, reset, 300e-12 + reset, 1e-9 + reset],
             "detector.dn_width_s": [1e-9 + reset, reset, 0.0, 0.0],
             "bias.transimpedance_ohm": [[0.0]] * 4}
    params = synthetic(**table)
    swing, lag = 0.6, 1.5e-9
    assert params.pulse_widths(lag) == pytest.approx((lag + reset, 0.0))
    loop = Loop(params, start="running", band=1, swing=swing, pump_en=True)
    loop.start_divider(params.ring_hz(1, swing) * (lag - params.divider_delay))
    loop.advance(Controls(pump_en=1, band=1))
    loop.advance(Controls(pump_en=0, band=1))
    assert loop.swing - swing == pytest.approx(INTEGRAL * (lag + reset) / C1, rel=0.02)


def test_pulse_table_garbled_fails():
    with pytest.raises(ParameterError):
        synthetic(**{"detector.lag_s": [0.0, -1e-10, 1e-10], "detector.up_width_s": [1e-10] * 3,
                     "detector.dn_width_s": [1e-10] * 3})
    with pytest.raises(ParameterError):
        synthetic(**{"detector.lag_s": [-1e-10, 0.0, 1e-10], "detector.up_width_s": [1e-10] * 2,
                     "detector.dn_width_s": [1e-10] * 3})


# measured switching charge of the integral pump

IDEAL_TABLE = {"detector.lag_s": [-3e-9, 0.0, 3e-9],
               "detector.up_width_s": [200e-12, 200e-12, 3.2e-9],
               "detector.dn_width_s": [3.2e-9, 200e-12, 200e-12],
               "bias.transimpedance_ohm": [[0.0]] * 4}


def one_pair(params, lag):
    """The swing's change over one pulse pair with fb lagging ref by lag, the ring on target."""
    swing = params.swing_for(1, 600e6)
    loop = Loop(params, start="running", band=1, swing=swing, pump_en=True)
    loop.start_divider(params.ring_hz(1, swing) * (lag - params.divider_delay))
    loop.advance(Controls(pump_en=1, band=1))
    loop.advance(Controls(pump_en=0, band=1))
    return loop.swing - swing


@pytest.mark.parametrize("lag", [1.5e-9, 700e-12])
def test_switching_charge_adds_to_each_pair(lag):
    extra = [-150e-12, 10e-12, 120e-12]
    plain = one_pair(synthetic(**IDEAL_TABLE), lag)
    charged = one_pair(synthetic(**IDEAL_TABLE, **{"detector.switching_s": extra}), lag)
    expected = INTEGRAL * float(np.interp(lag, [-3e-9, 0.0, 3e-9], extra)) / C1
    assert charged - plain == pytest.approx(expected, rel=0.02)
    # the opposite sign takes charge away
    opposite = one_pair(synthetic(**IDEAL_TABLE, **{"detector.switching_s": [-value for value in extra]}), lag)
    assert opposite - plain == pytest.approx(-expected, rel=0.02)


def test_switching_charge_held_beyond_the_table():
    params = synthetic(**IDEAL_TABLE, **{"detector.switching_s": [-150e-12, 10e-12, 120e-12]})
    assert params.switching(5e-9) == pytest.approx(120e-12)
    assert params.switching(-5e-9) == pytest.approx(-150e-12)
    assert synthetic().switching(1e-9) == 0.0


def test_switching_table_garbled_fails():
    with pytest.raises(ParameterError):
        synthetic(**{"detector.switching_s": [0.0, 0.0, 0.0]})
    with pytest.raises(ParameterError):
        synthetic(**IDEAL_TABLE, **{"detector.switching_s": [0.0, 0.0]})
    with pytest.raises(ParameterError):
        synthetic(**IDEAL_TABLE, **{"detector.switching_s": [0.0, "x", 0.0]})


def test_cold_start_with_swapped_pump_prints_whole_run(tmp_path):
    """Design review, finding 19: with the pump's sign swapped the loop never locks, and the cold
    start prints the run's whole length, not the time at which the logic gave up."""
    result = harness.cold_start(swapped_pump(), 2, run_us=40, workdir=tmp_path / "cold_start")
    assert not result["locked"]
    assert result["cold_start_us"] == pytest.approx(40.0, rel=1e-3)


def test_cold_start_locks_with_the_right_pump(tmp_path):
    result = harness.cold_start(synthetic(), 2, run_us=40, workdir=tmp_path / "cold_start")
    assert result["locked"]
    assert result["cold_start_us"] < 20.0
