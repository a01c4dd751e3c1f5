import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model import budget, measure, spice
from model import loop as loop_model
from model.params import load as load_parameters

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def plots(tmp_path_factory):
    """The noise plots by device, written by tests/cases/make_budget_cases.py for this run."""
    spec = importlib.util.spec_from_file_location("make_budget_cases", CASES / "make_budget_cases.py")
    cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cases)
    folder = tmp_path_factory.mktemp("noise_plots")
    cases.noise_plots(folder)
    return folder


# Integration

def test_phase_noise_of_a_over_f_squared_gives_its_jitter():
    a, f_out = 1e2, 600e6
    freq = np.logspace(3, 9, 61)
    expected = math.sqrt(2 * a * (1 / budget.LOW_HZ - 1 / budget.HIGH_HZ)) / (2 * math.pi * f_out)
    assert budget.rms_jitter(freq, a / freq**2, f_out) == pytest.approx(expected, rel=1e-4, abs=0)


def test_jitter_follows_the_output_frequency_and_the_band():
    freq = np.logspace(3, 9, 61)
    ssb = 1e-10 * np.ones_like(freq)
    wide = budget.rms_jitter(freq, ssb, 600e6)
    assert budget.rms_jitter(freq, ssb, 300e6) == pytest.approx(2 * wide, rel=1e-6, abs=0)
    narrow = budget.rms_jitter(freq, ssb, 600e6, low=1e6, high=25e6)
    assert narrow == pytest.approx(wide * math.sqrt((25e6 - 1e6) / (25e6 - 10e3)), rel=1e-3, abs=0)


def test_spectrum_short_of_the_band_or_negative_raises():
    freq = np.logspace(5, 9, 41)
    with pytest.raises(budget.BudgetError, match="spans"):
        budget.rms_jitter(freq, 1 / freq**2, 600e6)
    freq = np.logspace(3, 9, 61)
    ssb = 1 / freq**2
    ssb[10] = -1e-20
    with pytest.raises(budget.BudgetError, match="negative"):
        budget.rms_jitter(freq, ssb, 600e6)
    with pytest.raises(budget.BudgetError, match="rise"):
        budget.rms_jitter(freq[::-1], 1 / freq[::-1] ** 2, 600e6)


# Impulse sensitivity function

def gamma_of(phase):
    return 0.2 + 0.5 * np.sin(phase) + 0.1 * np.cos(3 * phase)


GAMMA_DC = 0.2
GAMMA_RMS = math.sqrt(0.2**2 + 0.5**2 / 2 + 0.1**2 / 2)


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_kicks_of_a_known_gamma_give_its_rms_and_dc(order):
    phases = 2 * np.pi * (np.arange(40) + 0.3) / 40
    if order == "falling":
        phases = phases[::-1]
    elif order == "shuffled":
        phases = np.random.default_rng(7).permutation(phases)
    charge, q_max = 4e-15, 40e-15
    sorted_phases, gamma = budget.isf(phases, gamma_of(phases) * charge / q_max, charge, q_max)
    assert np.all(np.diff(sorted_phases) > 0)
    rms, dc = budget.isf_moments(sorted_phases, gamma)
    assert rms == pytest.approx(GAMMA_RMS, rel=1e-3, abs=0)
    assert dc == pytest.approx(GAMMA_DC, rel=1e-3, abs=0)


def test_uneven_kick_phases_are_weighted_by_their_spacing():
    phases = np.sort(np.concatenate([np.linspace(0, 1, 30, endpoint=False), np.linspace(1, 2 * np.pi, 10, endpoint=False)]))
    rms, dc = budget.isf_moments(*budget.isf(phases, gamma_of(phases), 1.0, 1.0))
    assert dc == pytest.approx(GAMMA_DC, abs=0.02)
    assert rms == pytest.approx(GAMMA_RMS, rel=0.05, abs=0)


def test_a_sign_flip_shows_in_the_dc():
    phases = 2 * np.pi * np.arange(32) / 32
    _, dc = budget.isf_moments(*budget.isf(phases, -gamma_of(phases), 1.0, 1.0))
    assert dc == pytest.approx(-GAMMA_DC, rel=1e-3, abs=0)


def test_cycle_mean_refuses_unsorted_or_short_phases():
    with pytest.raises(budget.BudgetError):
        budget.cycle_mean(np.array([0.0, 2.0, 1.0, 3.0]), np.ones(4))
    with pytest.raises(budget.BudgetError):
        budget.cycle_mean(np.array([0.0, 1.0]), np.ones(2))
    with pytest.raises(budget.BudgetError):
        budget.isf(np.arange(5.0), np.arange(4.0), 1.0, 1.0)


def ring_table(period, times, steps, swap=False):
    """A differential clock whose phase steps at each kick time."""
    time = np.arange(0, times[-1] + (budget.KICK_SPACING_CYCLES + 2) * period, period / 200)
    phase = 2 * np.pi * time / period + 0.4
    for moment, step in zip(times, steps):
        phase = phase + step * (time >= moment)
    diff = 0.3 * np.sin(phase)
    clkp, clkn = 0.9 + diff, 0.9 - diff
    if swap:
        clkp, clkn = clkn, clkp
    return {"time": time, "clkp": clkp, "clkn": clkn}


def test_kick_steps_read_back_known_steps_and_phases():
    period = 1 / 600e6
    times = budget.kick_times(period)
    steps = 0.05 * np.sin(np.arange(times.size))
    phases, found, measured = budget.kick_steps(ring_table(period, times, steps), times, period)
    assert measured == pytest.approx(period, rel=1e-6, abs=0)
    assert found == pytest.approx(steps, abs=2e-4)
    expected = np.mod(2 * np.pi * times / period + 0.4 + np.concatenate([[0], np.cumsum(steps)[:-1]]), 2 * np.pi)
    assert np.allclose(np.angle(np.exp(1j * (phases - expected))), 0, atol=2e-3)


def test_swapped_clock_lines_move_every_kick_by_half_a_cycle():
    period = 1 / 600e6
    times = budget.kick_times(period)
    steps = 0.03 * np.ones(times.size)
    straight, _, _ = budget.kick_steps(ring_table(period, times, steps), times, period)
    swapped, swapped_steps, _ = budget.kick_steps(ring_table(period, times, steps, swap=True), times, period)
    assert np.allclose(np.abs(np.angle(np.exp(1j * (swapped - straight)))), np.pi, atol=2e-3)
    assert swapped_steps == pytest.approx(steps, abs=2e-4)


def test_a_stopped_ring_raises():
    period = 1 / 600e6
    times = budget.kick_times(period)
    table = ring_table(period, times, np.zeros(times.size))
    table["clkp"] = np.where(table["time"] > times[5], 1.2, table["clkp"])
    with pytest.raises(budget.BudgetError, match="crossings between kicks"):
        budget.kick_steps(table, times, period)


# Ring's phase noise

def stage(points, clkp, clkn, difference):
    return {"clkp": clkp * np.ones(points), "clkn": clkn * np.ones(points), "difference": difference * np.ones(points)}


def stage_flicker(points, freq, clkp, clkn, difference):
    shape = np.outer(np.ones(points), 1e6 / freq)
    return {"clkp": clkp * shape, "clkn": clkn * shape, "difference": difference * shape}


def quiet(points, freq):
    return stage_flicker(points, freq, 0.0, 0.0, 0.0)


def test_independent_outputs_with_constant_gamma_give_hajimiri_lee():
    freq = np.logspace(4, 7, 31)
    phases = 2 * np.pi * np.arange(24) / 24
    points = 2 * np.pi * np.arange(8) / 8
    gamma, q_max, white = 0.3 * np.ones(24), 40e-15, 1e-23
    ssb = budget.ring_phase_noise(freq, phases, gamma, q_max, points, stage(8, white, white, 2 * white),
                                  quiet(8, freq))
    # four stages of two independent outputs each
    assert ssb == pytest.approx(8 * 0.3**2 * white / (8 * np.pi**2 * q_max**2 * freq**2), rel=1e-9, abs=0)


def test_pair_noise_adds_in_amplitude_and_tail_noise_cancels_in_the_difference():
    freq = np.array([1e5, 1e6])
    phases = 2 * np.pi * np.arange(64) / 64
    points = 2 * np.pi * np.arange(8) / 8
    gamma = 0.5 * np.sin(phases)
    white = 1e-22
    scale = 8 * np.pi**2 * freq**2

    # the pair's current leaves one output as it enters the other, so clkp - clkn carries four times
    # either's power and the two outputs' phase add in amplitude, to twice the power of independent ones
    pair = budget.ring_phase_noise(freq, phases, gamma, 1.0, points, stage(8, white, white, 4 * white), quiet(8, freq))
    assert pair == pytest.approx(4 * 4 * 0.125 * white / scale, rel=1e-3, abs=0)
    independent = budget.ring_phase_noise(freq, phases, gamma, 1.0, points, stage(8, white, white, 2 * white),
                                          quiet(8, freq))
    assert pair == pytest.approx(2 * independent, rel=1e-3, abs=0)

    # the tail's enters both, and a Gamma of odd harmonics sees nothing of it
    tail = budget.ring_phase_noise(freq, phases, gamma, 1.0, points, stage(8, white, white, 0.0), quiet(8, freq))
    assert np.all(tail < 1e-6 * pair)


def test_tail_flicker_goes_with_gamma_dc_and_pair_flicker_cancels():
    freq = np.logspace(4, 7, 31)
    phases = 2 * np.pi * np.arange(64) / 64
    points = 2 * np.pi * np.arange(16) / 16
    gamma = 0.2 + 0.5 * np.sin(phases)
    level = 1e-20
    zero = stage(16, 0.0, 0.0, 0.0)

    # the tail's slow current enters clkp and clkn alike: phi' = (Gamma_p + Gamma_n) i, whose mean is 0.4
    tail = budget.ring_phase_noise(freq, phases, gamma, 1.0, points, zero, stage_flicker(16, freq, level, level, 0.0))
    assert tail == pytest.approx(4 * 0.4**2 * level * 1e6 / freq / (8 * np.pi**2 * freq**2), rel=1e-3, abs=0)

    # the pair's leaves one as it enters the other, and its mean over the cycle is zero
    pair = budget.ring_phase_noise(freq, phases, gamma, 1.0, points, zero,
                                   stage_flicker(16, freq, level, level, 4 * level))
    assert np.all(pair < 1e-6 * tail)


def test_noise_where_gamma_is_zero_costs_nothing():
    freq = np.array([1e5, 1e6])
    phases = 2 * np.pi * np.arange(64) / 64
    points = phases.copy()
    gamma = np.where(phases < np.pi, 0.4, 0.0)
    quiet_half = np.where(points < np.pi, 0.0, 1e-22)
    loud_half = np.where(points < np.pi, 1e-22, 0.0)
    silent = np.zeros(64)
    flicker = quiet(64, freq)
    only_quiet = {"clkp": quiet_half, "clkn": silent, "difference": quiet_half}
    only_loud = {"clkp": loud_half, "clkn": silent, "difference": loud_half}
    assert np.all(budget.ring_phase_noise(freq, phases, gamma, 1.0, points, only_quiet, flicker)
                  < 0.05 * budget.ring_phase_noise(freq, phases, gamma, 1.0, points, only_loud, flicker))


def test_stage_noise_short_of_an_output_or_of_a_point_raises():
    freq = np.array([1e5, 1e6])
    phases = 2 * np.pi * np.arange(24) / 24
    points = 2 * np.pi * np.arange(8) / 8
    white = stage(8, 1e-22, 1e-22, 2e-22)
    del white["difference"]
    with pytest.raises(budget.BudgetError, match="needs clkp, clkn, difference"):
        budget.ring_phase_noise(freq, phases, np.ones(24), 1.0, points, white, quiet(8, freq))
    with pytest.raises(budget.BudgetError, match="not"):
        budget.ring_phase_noise(freq, phases, np.ones(24), 1.0, points, stage(7, 1e-22, 1e-22, 2e-22), quiet(8, freq))


def test_difference_beyond_its_outputs_raises():
    budget.check_difference(np.array([1.0, 4.0]), np.array([1.0, 1.0]), np.array([4.0, 1.0]))
    with pytest.raises(budget.BudgetError, match="outside"):
        budget.check_difference(np.array([1.0]), np.array([1.0]), np.array([4.5]))
    with pytest.raises(budget.BudgetError, match="outside"):
        budget.check_difference(np.array([4.0]), np.array([1.0]), np.array([0.5]))


def test_spectrum_splits_into_white_and_excess():
    freq = np.logspace(3, 10, 141)
    density = 1e-24 * (1 + 1e6 / freq)
    grid = budget.log_grid()
    white, excess = budget.split_spectrum(freq, density, 1e9, grid)
    assert white == pytest.approx(1e-24 * (1 + 1e-3), rel=1e-6, abs=0)
    assert excess == pytest.approx(1e-24 * 1e6 / grid - 1e-27, rel=5e-3, abs=0)


def test_a_switched_pump_keeps_duty_of_white_and_duty_squared_of_flicker():
    assert budget.switched(1.0, 0.0, 0.01) == pytest.approx(0.01)
    assert budget.switched(0.0, 1.0, 0.01) == pytest.approx(1e-4)


# Loop

LOOP = budget.Loop(ring_gain=3e9, integral=5e-6, c1=100e-12, proportional=35e-6,
                   transimpedance=800.0, pole=1e-13, ratio=12)


def test_loop_bandwidth_follows_its_natural_frequency_and_damping():
    natural, zeta = LOOP.natural()
    assert natural == pytest.approx(math.sqrt(3e9 * 5e-6 / (100e-12 * 12)) / (2 * math.pi), rel=1e-9, abs=0)
    assert zeta == pytest.approx(3e9 * 35e-6 * 800 / 12 / (2 * 2 * math.pi * natural), rel=1e-9, abs=0)
    expected = measure.closed_loop_bandwidth(2 * math.pi * natural, zeta)
    assert LOOP.bandwidth() == pytest.approx(expected, rel=0.01, abs=0)


def test_pump_noise_inside_the_loop_is_two_pi_n_over_the_current():
    freq = np.array([100.0])
    ssb = budget.pump_phase_noise(freq, LOOP, 1e-24, "integral")
    assert ssb[0] == pytest.approx((2 * math.pi * 12 / 5e-6) ** 2 * 1e-24 / 2, rel=1e-3, abs=0)
    assert budget.pump_phase_noise(np.array([1e9]), LOOP, 1e-24, "integral")[0] < 1e-6 * ssb[0]


def test_ring_and_bias_noise_pass_only_above_the_bandwidth():
    high, low = np.array([1e9]), np.array([1e3])
    assert budget.bias_phase_noise(high, LOOP, 1e-16)[0] == pytest.approx((3e9 / 1e9) ** 2 * 1e-16 / 2, rel=1e-3, abs=0)
    assert budget.ring_closed(high, LOOP, 1.0)[0] == pytest.approx(1.0, rel=1e-3, abs=0)
    assert budget.ring_closed(low, LOOP, 1.0)[0] < 1e-4


def test_matched_loop_takes_the_models_natural_frequency_and_damping():
    natural, zeta = LOOP.natural()
    matched = budget.matched_loop(LOOP, 2 * natural, 0.8)
    assert matched.natural() == pytest.approx((2 * natural, 0.8), rel=1e-9, abs=0)
    # w_n^2 goes with the integral current and 2 zeta w_n with the proportional one
    assert matched.integral == pytest.approx(4 * LOOP.integral, rel=1e-9, abs=0)
    assert matched.proportional == pytest.approx(LOOP.proportional * 2 * 0.8 / zeta, rel=1e-9, abs=0)
    assert (matched.ring_gain, matched.c1, matched.transimpedance, matched.pole) == \
        (LOOP.ring_gain, LOOP.c1, LOOP.transimpedance, LOOP.pole)
    expected = measure.closed_loop_bandwidth(2 * math.pi * 2 * natural, 0.8)
    assert matched.bandwidth() == pytest.approx(expected, rel=0.01, abs=0)


@pytest.mark.parametrize("natural, damping", [(0.0, 0.8), (-1e6, 0.8), (1e6, -0.8), (math.nan, 0.8), (1e6, math.inf)])
def test_matched_loop_refuses_a_bad_fit(natural, damping):
    with pytest.raises(budget.BudgetError, match="settling"):
        budget.matched_loop(LOOP, natural, damping)


def test_a_loop_with_a_current_of_the_wrong_sign_raises():
    with pytest.raises(budget.BudgetError, match="positive"):
        budget.matched_loop(budget.Loop(**{**LOOP.__dict__, "integral": -5e-6}), 1e6, 0.8)


def test_noise_loop_settles_as_the_model_at_tt():
    params = load_parameters(CASES / "blocks_tt.json")
    band, ratio = 1, 12
    swing = params.swing_for(band, ratio * params.reference_hz)
    times, errors = loop_model.step_response(params, ratio, band, 2.5e-9, 0.0, 75)
    fit = measure.fit_settling(np.array(times), np.array(errors))
    dc = budget.dc_loop(params, band, swing, ratio)
    matched = budget.matched_loop(dc, fit["wn"] / (2 * math.pi), fit["zeta"])
    # the detector and switching charge near lock give the model a wider loop than the DC currents
    assert fit["bandwidth"] > 1.2 * dc.bandwidth()
    assert matched.natural() == pytest.approx((fit["wn"] / (2 * math.pi), fit["zeta"]), rel=1e-9, abs=0)
    # vbp's pole, which the fit leaves out, widens the noise loop a little
    assert matched.bandwidth() == pytest.approx(fit["bandwidth"], rel=0.05, abs=0)


def test_half_buffer_noise_sees_vbp_share_of_the_gain():
    freq = np.array([1e9])
    vbp_freq = np.logspace(3, 10, 15)
    power = {group: np.zeros(15) for group in (*budget.VBP_GROUPS, budget.OTHER)}
    power["opamp_pair"] = np.full(15, 1e-16)
    power["half_buffer"] = np.full(15, 3e-16)
    parts = budget.bias_sources(freq, LOOP, vbp_freq, power, 0.8)
    assert parts["bias_common"][0] == pytest.approx((3e9 / 1e9) ** 2 * 1e-16 / 2, rel=1e-3, abs=0)
    assert parts["bias_half_buffer"][0] == pytest.approx(0.8**2 * (3e9 / 1e9) ** 2 * 3e-16 / 2, rel=1e-3, abs=0)
    whole = budget.bias_phase_noise(freq, LOOP, 4e-16)[0]
    assert sum(parts.values())[0] == pytest.approx(whole - 0.36 * 0.75 * whole, rel=1e-3, abs=0)


def test_bias_split_refuses_a_missing_group_or_share():
    vbp_freq = np.logspace(3, 10, 15)
    power = {group: np.full(15, 1e-16) for group in budget.VBP_GROUPS}
    with pytest.raises(budget.BudgetError, match="every group"):
        budget.bias_sources(np.array([1e6]), LOOP, vbp_freq, power, 0.8)
    power[budget.OTHER] = np.zeros(15)
    for share in (0.0, -0.8, math.nan):
        with pytest.raises(budget.BudgetError, match="share"):
            budget.bias_sources(np.array([1e6]), LOOP, vbp_freq, power, share)


# Reading ngspice's output

def test_noise_spectrum_is_read_and_squared():
    freq, density = budget.read_spectrum(CASES / "budget_noise.txt")
    assert freq.size == 141
    assert freq[0] == pytest.approx(1e3)
    assert density[-1] == pytest.approx(1e-24 * (1 + 1e-4), rel=1e-6, abs=0)


@pytest.mark.parametrize("name, match", [
    ("budget_noise_truncated.txt", "rows"),
    ("budget_noise_garbled.txt", "not numeric"),
    ("budget_noise_header.txt", "header"),
    ("budget_noise_missing.txt", "not written"),
])
def test_bad_noise_spectra_raise(name, match):
    with pytest.raises(budget.BudgetError, match=match):
        budget.read_spectrum(CASES / name)


def test_kick_table_short_of_a_column_raises(tmp_path):
    path = tmp_path / "kick.txt"
    path.write_text(" time v(clkp) v(clkn)\n 0 1 2\n 1e-12 1 2\n")
    with pytest.raises(spice.SimulationError, match="expected columns"):
        spice.read_table(path, budget.KICK_COLUMNS)


def test_noise_plot_by_device_gives_each_device_total(plots):
    freq, spectrum, totals = budget.device_totals(*budget.read_raw(plots / "budget_devices.raw"))
    assert freq == pytest.approx(np.logspace(3, 7, 5))
    assert len(totals) == 11
    assert totals["n.xvco.x1.nsg13_lv_nmos"] == pytest.approx(np.full(5, math.sqrt(13e-18)), rel=1e-9, abs=0)
    assert totals["n.xvco.x6.nr1"] == pytest.approx(np.full(5, 1e-9), rel=1e-9, abs=0)
    assert spectrum**2 == pytest.approx(np.full(5, 45e-18 + 2e-24), rel=1e-9, abs=0)


@pytest.mark.parametrize("name, match", [
    ("budget_devices_truncated.raw", "values for"),
    ("budget_devices_garbled.raw", "not numeric"),
    ("budget_devices_missing.raw", "not written"),
])
def test_bad_noise_plots_raise(plots, name, match):
    with pytest.raises(budget.BudgetError, match=match):
        budget.read_raw(plots / name)


def test_noise_spectrum_read_as_a_noise_plot_raises():
    with pytest.raises(budget.BudgetError, match="Variables"):
        budget.read_raw(CASES / "budget_noise.txt")


def test_noise_plot_whose_devices_miss_the_spectrum_raises(plots):
    with pytest.raises(budget.BudgetError, match="add up to the spectrum"):
        budget.device_totals(*budget.read_raw(plots / "budget_devices_spectrum.raw"))


@pytest.mark.parametrize("name, group", [
    ("xmota_p_tail", "opamp_tail_reference"), ("xrreference", "opamp_tail_reference"),
    ("xmreference_diode", "opamp_tail_reference"), ("xmota_p_replica", "opamp_pair"),
    ("xmmirror_n_in", "opamp_mirror"), ("xmtail_b0_replica", "replica"), ("xmswitch_load_b1_vbp", "half_buffer"),
    ("xmpair_n4", "other"), ("xcfilter_vbn", "other"),
])
def test_schematic_devices_fall_in_the_first_group_that_names_them(name, group):
    assert budget.schematic_group(name) == group


@pytest.mark.parametrize("name", ["mpair_vbp", "xm", "xmpair.vbp"])
def test_schematic_device_of_another_name_raises(name):
    with pytest.raises(budget.BudgetError, match="not named"):
        budget.schematic_group(name)


def extracted_groups():
    return budget.device_groups((CASES / "budget_vco_extracted.spice").read_text(),
                                (CASES / "budget_vco_schematic.spice").read_text())


def test_extracted_devices_take_the_group_of_the_schematic_device_on_their_nets():
    groups = extracted_groups()
    assert groups == {"x1": "half_buffer", "x2": "replica", "x3": "opamp_pair", "x4": "opamp_mirror",
                      "x5": "opamp_tail_reference", "x6": "opamp_tail_reference", "x7": "other", "x8": "other",
                      "x9": "opamp_pair", "x10": "other", "rfloat0": "other"}


def test_group_power_sums_each_group_of_the_noise_plot(plots):
    _, spectrum, totals = budget.device_totals(*budget.read_raw(plots / "budget_devices.raw"))
    power = budget.group_power(totals, extracted_groups())
    expected = {"half_buffer": 13e-18, "replica": 18e-18, "opamp_pair": 8e-18, "opamp_mirror": 2e-18,
                "opamp_tail_reference": 1e-18, "other": 3e-18 + 2e-24}
    for group, value in expected.items():
        assert power[group] == pytest.approx(np.full(5, value), rel=1e-9, abs=0), group
    assert sum(power.values()) == pytest.approx(spectrum**2, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, match", [
    ("budget_devices_unknown.raw", "has no element x99"),
    ("budget_devices_unparsed.raw", "not of a device"),
])
def test_noise_vector_of_no_known_device_raises(plots, name, match):
    _, _, totals = budget.device_totals(*budget.read_raw(plots / name))
    with pytest.raises(budget.BudgetError, match=match):
        budget.group_power(totals, extracted_groups())


def test_group_without_noise_raises(plots):
    _, _, totals = budget.device_totals(*budget.read_raw(plots / "budget_devices.raw"))
    del totals["n.xvco.x4.nsg13_lv_nmos"]
    with pytest.raises(budget.BudgetError, match="opamp_mirror"):
        budget.group_power(totals, extracted_groups())


def test_device_of_no_schematic_device_or_group_of_no_device_raises():
    schematic = (CASES / "budget_vco_schematic.spice").read_text()
    with pytest.raises(budget.BudgetError, match="x8 .* matches no schematic device"):
        budget.device_groups((CASES / "budget_vco_orphan.spice").read_text(), schematic)
    without = (CASES / "budget_vco_no_mirror.spice").read_text()
    with pytest.raises(budget.BudgetError, match="no vco device in group opamp_mirror"):
        budget.device_groups(without, without)
    with pytest.raises(budget.BudgetError, match="0 subcircuits vco"):
        budget.device_groups("* empty\n", schematic)


# Decks

def corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco vctrl band0 band1 en clkp clkn vbp vbn vdd vss\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    return {"header": header, "netlist": netlist, "vdd": 1.2}


def test_noise_decks_keep_klu_out_and_read_each_spectrum_from_its_own_plot(tmp_path):
    text = budget.supply_noise_deck(corner(tmp_path), 2, 0.6)
    assert "option sparse" in text
    assert "set num_threads=1" in text
    plots = [line for line in text.splitlines() if line.startswith("setplot")]
    assert plots == ["setplot noise1", "setplot noise3", "setplot noise5"]
    # vbp's run keeps every device's share and writes its whole plot
    assert "noise v(vbp) vnoise_ref dec 20 1e+03 1e+10 1" in text
    lines = text.splitlines()
    assert lines[lines.index("setplot noise5") + 1:][:2] == ["set filetype=ascii", "write vbp_devices.raw"]
    assert "vband1 band1 0 1.2" in text and "vband0 band0 0 0" in text


@pytest.mark.parametrize("output, probe", [("clkp", "v(probe_clkp)"), ("clkn", "v(probe_clkn)"),
                                           ("difference", "v(probe_clkp, probe_clkn)")])
def test_ring_noise_deck_reads_its_output_at_every_bias_point(tmp_path, output, probe):
    bias = {name: np.linspace(0.5, 0.9, 8) for name in budget.FORCED}
    text = budget.ring_noise_deck(corner(tmp_path), 1, 0.6, bias, output)
    runs = [line for line in text.splitlines() if line.startswith("noise ")]
    assert len(runs) == 8 and all(line.startswith(f"noise {probe} vnoise_ref") for line in runs)
    assert "hprobe_clkp probe_clkp 0 vforce_clkp 1" in text and "hprobe_clkn probe_clkn 0 vforce_clkn 1" in text
    assert ("clkp_admittance.txt" in text) == (output == "clkp")


def test_kicks_carry_their_charge(tmp_path):
    text = budget.kick_deck(corner(tmp_path), 1, 0.6, 1 / 600e6)
    wave = next(line for line in text.splitlines() if line.startswith("ikick"))
    values = [float(word) for word in wave.split("(")[1].rstrip(")").split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    charge = np.trapezoid(current, time)
    expected = budget.KICK_CHARGE * (budget.KICKS + budget.HALF_KICKS / 2)
    assert charge == pytest.approx(expected, rel=1e-3, abs=0)
