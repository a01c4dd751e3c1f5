"""Charge kicks: phase gained against an unkicked ring, vbp's excess and its share of the gain."""

import numpy as np
import pytest

from model import kick
from model.measure import MeasureError

F_RING = 600e6


def ring_edges(gain_cycles=0.0, at=100e-9, stop=400e-9, frequency=F_RING):
    """Edges of a ring that jumps ahead by gain_cycles at time at."""
    edges = np.arange(1, int(stop * frequency)) / frequency
    return np.where(edges > at, edges - gain_cycles / frequency, edges)


# Phase gained

def test_phase_gained_reads_a_known_jump():
    times, cycles = kick.phase_gained(ring_edges(), ring_edges(0.04), F_RING, 110e-9)
    assert cycles == pytest.approx(0.04, abs=1e-9)
    assert times[0] > 110e-9


def test_phase_gained_has_the_sign_of_the_kick():
    _, ahead = kick.phase_gained(ring_edges(), ring_edges(0.04), F_RING, 110e-9)
    _, behind = kick.phase_gained(ring_edges(), ring_edges(-0.04), F_RING, 110e-9)
    assert ahead[-1] > 0 > behind[-1]


def test_phase_gained_rejects_runs_that_do_not_pair():
    late = ring_edges() + 0.4 / F_RING
    with pytest.raises(MeasureError):
        kick.phase_gained(ring_edges(), late, F_RING, 110e-9)


def test_phase_gained_rejects_short_or_garbled_edges():
    with pytest.raises(MeasureError):
        kick.phase_gained(ring_edges()[:2], ring_edges(), F_RING, 0)
    garbled = ring_edges()
    garbled[5] = garbled[3]
    with pytest.raises(MeasureError):
        kick.phase_gained(ring_edges(), garbled, F_RING, 0)
    with pytest.raises(MeasureError):
        kick.phase_gained(ring_edges(), ring_edges(0.04), F_RING, 1.0)


# Integral step

def test_integral_frequency_reads_a_known_step():
    times = np.linspace(0, 400e-9, 241)
    cycles = np.where(times > 60e-9, (times - 60e-9) * 7.25e6, 0.0)
    assert kick.integral_frequency(times, cycles) == pytest.approx(7.25e6, rel=1e-6)


def test_integral_frequency_needs_edges_after_the_bias_settles():
    times = np.linspace(0, 190e-9, 100)
    with pytest.raises(MeasureError):
        kick.integral_frequency(times, times * 1e6)


# vbp's excess and share

def test_excess_area_of_a_decaying_step():
    times = np.linspace(0, 400e-9, 40001)
    base = np.full_like(times, 0.6)
    kicked = base - 5e-3 * np.exp(-np.clip(times - 60e-9, 0, None) / 3e-9) * (times >= 60e-9)
    assert kick.excess_area(times, kicked, times, base) == pytest.approx(5e-3 * 3e-9, rel=1e-3)
    assert kick.excess_area(times, base, times, kicked) == pytest.approx(-5e-3 * 3e-9, rel=1e-3)


def test_excess_area_rejects_runs_of_other_lengths():
    times = np.linspace(0, 400e-9, 11)
    with pytest.raises(MeasureError):
        kick.excess_area(times, np.zeros(10), times, np.zeros(11))
    with pytest.raises(MeasureError):
        kick.excess_area(times, np.zeros(11), times * 0.5, np.zeros(11))


def test_share_of_a_known_gain():
    # 3.6 GHz/V over 11.6 V ps gives 41.8 mcycles for the whole gain
    assert kick.share(0.0376, 3.6e9, 11.6e-12) == pytest.approx(0.9004, rel=1e-3)
    assert kick.share(0.0752, 3.6e9, 11.6e-12) == pytest.approx(1.8008, rel=1e-3)


def test_share_rejects_a_kick_that_slows_the_ring():
    with pytest.raises(MeasureError):
        kick.share(-0.0376, 3.6e9, 11.6e-12)
    with pytest.raises(MeasureError):
        kick.share(0.0376, 3.6e9, -11.6e-12)
