import numpy as np
import pytest

from model import tuning

GAIN, THRESHOLD, ALPHA = 3.0e9, 0.30, 1.4
SWINGS = np.linspace(0.45, 0.75, 5)


def curve(swing):
    return tuning.frequency(swing, GAIN, THRESHOLD, ALPHA)


def test_fit_recovers_parameters():
    params, error_pct = tuning.fit(SWINGS, curve(SWINGS))
    gain, threshold, alpha = params
    assert threshold == pytest.approx(THRESHOLD, abs=0.005)
    assert alpha == pytest.approx(ALPHA, rel=0.02)
    assert error_pct < 0.1


def test_fit_is_order_free():
    order = [3, 0, 4, 1, 2]
    params, _ = tuning.fit(SWINGS[order], curve(SWINGS)[order])
    assert params[1] == pytest.approx(THRESHOLD, abs=0.005)


def test_swing_for_target():
    params, _ = tuning.fit(SWINGS, curve(SWINGS))
    target = curve(np.array([0.6]))[0]
    assert tuning.swing_for(target, params, 0.45, 0.75) == pytest.approx(0.6, abs=1e-4)


def test_swing_for_outside_window_fails():
    params, _ = tuning.fit(SWINGS, curve(SWINGS))
    with pytest.raises(tuning.FitError):
        tuning.swing_for(2 * curve(np.array([0.75]))[0], params, 0.45, 0.75)


@pytest.mark.parametrize("swing, freq", [
    (SWINGS[:3], curve(SWINGS[:3])),
    (SWINGS, curve(SWINGS)[::-1]),
    (SWINGS, np.where(SWINGS > 0.6, np.nan, curve(SWINGS))),
    (SWINGS, -curve(SWINGS)),
    (SWINGS[:4], curve(SWINGS)),
])
def test_bad_tuning_data_fails(swing, freq):
    with pytest.raises(tuning.FitError):
        tuning.fit(swing, freq)


def test_threshold_through_two_points_of_a_known_curve():
    low, high = (0.45, curve(np.array([0.45]))[0]), (0.6, curve(np.array([0.6]))[0])
    assert tuning.threshold_through(low, high, ALPHA) == pytest.approx(THRESHOLD, abs=1e-9)
    # a steeper alpha needs a lower threshold for the same rise
    assert tuning.threshold_through(low, high, 2 * ALPHA) < THRESHOLD - 0.05


@pytest.mark.parametrize("low, high, alpha", [
    ((0.6, 2e8), (0.45, 1e8), 2.0),
    ((0.45, 1e8), (0.6, 0.7e8), 2.0),
    ((0.45, 1e8), (0.6, 0.75e8), 2.0),
    ((0.45, float("nan")), (0.6, 2e8), 2.0),
    ((0.45, 1e8), (0.6, 2e8), 0.0),
    ((0.45, -1e8), (0.6, 2e8), 2.0),
])
def test_threshold_through_refuses_bad_points(low, high, alpha):
    with pytest.raises(tuning.FitError):
        tuning.threshold_through(low, high, alpha)
