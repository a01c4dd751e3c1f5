import numpy as np
import pytest

from model import lockpoints, measure
from model.loop import Controls, Loop
from model.params import ParameterError
from test_loop import C1, INTEGRAL, PROPORTIONAL, TRANSIMPEDANCE, synthetic

LAGS = [-100e-12, -20e-12, 0.0, 20e-12]


def point(band=1, swing=0.58, share=0.8, switching=None, proportional=None):
    return {"band": band, "swing_v": swing, "vbp_share": share, "vbp_ohm": TRANSIMPEDANCE, "lag_s": list(LAGS),
            "up_width_s": [200e-12] * 4, "dn_width_s": [300e-12, 220e-12, 200e-12, 200e-12],
            "switching_s": switching or [0.0] * 4, "proportional_s": proportional or [0.0] * 4}


def with_points(*points, **changes):
    return synthetic(lock_points=list(points), **changes)


# parameters

def test_share_from_the_nearest_point_in_the_band():
    for order in ([point(swing=0.55, share=0.7), point(swing=0.62, share=1.2)],
                  [point(swing=0.62, share=1.2), point(swing=0.55, share=0.7)]):
        params = with_points(*order)
        assert params.vbp_share(1, 0.56) == pytest.approx(0.7)
        assert params.vbp_share(1, 0.61) == pytest.approx(1.2)
    # a band without a point gives vbp's excess the swing's whole gain
    assert with_points(point()).vbp_share(2, 0.58) == 1.0


def test_near_lock_table_inside_its_lags_only():
    params = with_points(point(switching=[40e-12, 10e-12, 0.0, -10e-12]),
                         **{"detector.lag_s": [-3e-9, 0.0, 3e-9], "detector.up_width_s": [200e-12, 200e-12, 3.2e-9],
                            "detector.dn_width_s": [3.2e-9, 200e-12, 200e-12],
                            "detector.switching_s": [1e-12, 2e-12, 3e-12]})
    assert params.switching(-60e-12, 1, 0.58) == pytest.approx(25e-12)
    assert params.pulse_widths(-100e-12, 1, 0.58) == pytest.approx((200e-12, 300e-12))
    # outside the point's lags, and in another band, the wide table stands
    assert params.switching(-150e-12, 1, 0.58) == pytest.approx(np.interp(-150e-12, [-3e-9, 0.0, 3e-9],
                                                                          [1e-12, 2e-12, 3e-12]))
    assert params.switching(-60e-12, 0, 0.58) == pytest.approx(np.interp(-60e-12, [-3e-9, 0.0, 3e-9],
                                                                         [1e-12, 2e-12, 3e-12]))
    assert params.proportional_switching(-60e-12, 0, 0.58) == 0.0


def test_transimpedance_from_the_kick_in_the_band():
    fitted = synthetic(**{"bias.transimpedance_ohm": [[TRANSIMPEDANCE, 2000.0]] * 4})
    entry = point(swing=0.58)
    entry["vbp_ohm"] = 1.2 * fitted.transimpedance(1, 0.58)
    params = with_points(entry, **{"bias.transimpedance_ohm": [[TRANSIMPEDANCE, 2000.0]] * 4})
    for swing in (0.56, 0.58, 0.6):
        assert params.transimpedance(1, swing) == pytest.approx(1.2 * fitted.transimpedance(1, swing))
        assert params.transimpedance(2, swing) == pytest.approx(fitted.transimpedance(2, swing))


@pytest.mark.parametrize("change", [
    {"band": 4}, {"swing_v": -0.1}, {"vbp_share": 0.0}, {"vbp_ohm": -5.0}, {"lag_s": [0.0, -1e-12, 1e-12, 2e-12]},
    {"switching_s": [0.0, 0.0]}, {"up_width_s": [-1e-12] * 4}, {"proportional_s": [0.0, "x", 0.0, 0.0]}])
def test_garbled_lock_point_fails(change):
    entry = point()
    entry.update(change)
    with pytest.raises(ParameterError):
        with_points(entry)


def test_missing_lock_point_key_fails():
    entry = point()
    del entry["proportional_s"]
    with pytest.raises(ParameterError):
        with_points(entry)


# loop

def frequency_step(share):
    params = with_points(point(band=1, swing=0.58, share=share))
    loop = Loop(params, start="running", band=1, swing=0.58)
    return loop._frequency(0.58, 5e-3) - loop._frequency(0.58, 0.0)


def test_share_scales_vbp_excess():
    params = synthetic()
    whole = params.ring_hz(1, 0.585) - params.ring_hz(1, 0.58)
    assert frequency_step(1.0) == pytest.approx(whole)
    assert frequency_step(0.5) == pytest.approx(0.5 * whole)
    assert frequency_step(1.3) == pytest.approx(1.3 * whole)


@pytest.mark.parametrize("sign", [1, -1])
def test_proportional_charge_beyond_dc_kicks_vbp(sign):
    extra = [sign * value for value in (30e-12, 30e-12, 30e-12, 30e-12)]
    # the point sits at the loop's own swing, so that its table applies
    swing = synthetic().swing_for(1, 600e6)
    plain = synthetic(lock_points=[point(swing=swing)])
    charged = synthetic(lock_points=[point(swing=swing, proportional=extra)])
    lag = -20e-12
    loops = []
    for params in (plain, charged):
        loop = Loop(params, start="running", band=1, swing=swing, pump_en=True)
        loop.fb_time, loop.ref_time, loop.time = 10e-9 + lag, 10e-9, 10e-9 + max(lag, 0.0)
        loop.excess = 0.0
        loop._pair()
        loops.append(loop)
    jump = loops[1].excess - loops[0].excess
    assert jump == pytest.approx(sign * TRANSIMPEDANCE * PROPORTIONAL * 30e-12 / 1e-9, rel=1e-6)
    # the integral charge is the same in both
    assert loops[1].swing == pytest.approx(loops[0].swing)


def test_integral_charge_from_the_lock_point():
    swing = synthetic().swing_for(1, 600e6)
    params = synthetic(lock_points=[point(swing=swing, switching=[50e-12] * 4)])
    loop = Loop(params, start="running", band=1, swing=swing, pump_en=True)
    loop.fb_time, loop.ref_time, loop.time = 10e-9, 10e-9, 10e-9
    loop._pair()
    assert loop.swing - swing == pytest.approx(INTEGRAL * 50e-12 / C1, rel=1e-6)


# lock points

def search(params, ratio):
    return {8: 0, 10: 0, 12: 1}[ratio]


def test_points_share_one_band_and_swing():
    params = synthetic()
    found = lockpoints.points(params, (12, 8, 10), search, 50e6)
    assert sorted(found) == [8, 10, 12]
    assert found[12][0] == 1 and found[8][0] == 0
    assert found[8][1] < found[10][1]
    # two ratios a hair apart in one band share the first one's point
    close = lockpoints.points(params, (8, 8), search, 50e6)
    assert list(close) == [8]


def ring_table(frequency, start, stop, gained=0.0, area=0.0):
    """A ring that gains `gained` cycles at 100 ns over its base, with vbp's excess area."""
    times = np.arange(start, stop, 1e-11)
    phase = frequency * times + gained * np.clip((times - 60e-9) / 40e-9, 0.0, 1.0)
    vbp = np.where((times > 60e-9) & (times < 80e-9), -area / 20e-9, 0.0) + 0.6
    return {"time": times, "diff": np.sin(2 * np.pi * phase), "vctrl": np.full(times.size, 0.6), "vbp": vbp}


def linear(excess):
    return 2e9 * excess


def test_share_known_answer():
    base = ring_table(600e6, 0.0, 200e-9)
    # the kick lowers vbp by 1e-11 V s; a band slope of 2 GHz/V gives 0.02 cycles at share 1
    for gained, expected in ((0.016, 0.8), (0.032, 1.6)):
        kicked = ring_table(600e6, 0.0, 200e-9, gained=gained, area=1e-11)
        found, area = lockpoints.share_from_runs(base, kicked, linear, 600e6)
        assert area == pytest.approx(1e-11, rel=0.01)
        assert found == pytest.approx(expected, rel=0.02)


def test_share_against_the_curve_at_the_excess():
    # a curve twice as steep at the excess halves the share for the same gain
    base = ring_table(600e6, 0.0, 200e-9)
    kicked = ring_table(600e6, 0.0, 200e-9, gained=0.016, area=1e-11)
    found, _ = lockpoints.share_from_runs(base, kicked, lambda excess: 4e9 * excess, 600e6)
    assert found == pytest.approx(0.4, rel=0.02)


def test_share_wrong_sign_fails():
    base = ring_table(600e6, 0.0, 200e-9)
    slowed = ring_table(600e6, 0.0, 200e-9, gained=-0.016, area=1e-11)
    with pytest.raises(measure.MeasureError):
        lockpoints.share_from_runs(base, slowed, linear, 600e6)
    # vbp raised instead of lowered
    raised = ring_table(600e6, 0.0, 200e-9, gained=0.016, area=-1e-11)
    with pytest.raises(measure.MeasureError):
        lockpoints.share_from_runs(base, raised, linear, 600e6)


def test_share_truncated_run_fails():
    base = ring_table(600e6, 0.0, 200e-9)
    short = ring_table(600e6, 0.0, 150e-9, gained=0.016, area=1e-11)
    with pytest.raises(measure.MeasureError):
        lockpoints.share_from_runs(base, short, linear, 600e6)
