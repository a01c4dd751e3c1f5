"""First guesses for the ring tuning runs of the model's block benches."""

import numpy as np
import pytest

from model import blocks, spice, tuning

POINTS = np.linspace(0.45, 0.684, 4)
# three bands' tuning points, each band steeper at the bottom than the one above it
MEASURED = [[88.7e6, 221.1e6, 414.7e6, 658.3e6],
            [122.3e6, 294.2e6, 535.4e6, 828.9e6],
            [203.8e6, 468.0e6, 819.6e6, 1230.4e6]]


def known(band, index):
    return [row[:] for row in MEASURED[:band]] + [MEASURED[band][:index]]


def test_a_band_above_steps_as_the_band_below():
    guess, margin = blocks.ring_guess(POINTS, known(1, 2), 1, 2)
    assert guess == pytest.approx(294.2e6 * 414.7 / 221.1)
    assert margin == blocks.GUESS_MARGIN


def test_a_band_starts_from_the_band_below_times_its_step():
    assert blocks.ring_guess(POINTS, known(2, 0), 2, 0)[0] == pytest.approx(122.3e6 * blocks.BAND_STEPS[1])
    assert blocks.ring_guess(POINTS, known(1, 0), 1, 0)[0] == pytest.approx(88.7e6 * blocks.BAND_STEPS[0])


def test_band_zero_follows_a_curve_through_its_own_points():
    gain, threshold, alpha = 2e10, 0.31, blocks.TYPICAL_ALPHA
    freq = tuning.frequency(POINTS, gain, threshold, alpha)
    guess, margin = blocks.ring_guess(POINTS, [list(freq[:3])], 0, 3)
    assert guess == pytest.approx(freq[3], rel=1e-9)
    assert margin == blocks.GUESS_MARGIN

    # the second point has only the typical curve and the wider margin
    guess, margin = blocks.ring_guess(POINTS, [[freq[0]]], 0, 1)
    typical = tuning.frequency(POINTS[:2], 1.0, blocks.TYPICAL_THRESHOLD, alpha)
    assert guess == pytest.approx(freq[0] * typical[1] / typical[0])
    assert margin == blocks.TYPICAL_MARGIN


def test_the_guesses_bracket_a_measured_set_of_bands():
    for band in range(len(MEASURED)):
        for index in range(len(POINTS)):
            if band == 0 and index == 0:
                continue
            guess, margin = blocks.ring_guess(POINTS, known(band, index), band, index)
            assert guess / margin < MEASURED[band][index] < guess * margin


@pytest.mark.parametrize("freq, band, index", [
    ([[]], 0, 0),
    ([[88.7e6]], 0, 2),
    ([[88.7e6, 221.1e6]], 1, 0),
    ([MEASURED[0]], 0, 4),
])
def test_a_guess_without_the_runs_before_it_fails(freq, band, index):
    with pytest.raises(spice.SimulationError):
        blocks.ring_guess(POINTS, freq, band, index)
