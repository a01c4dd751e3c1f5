import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import drift, tuning  # noqa: E402
from model.params import load as load_parameters  # noqa: E402

CASES = ROOT / "tests" / "cases"
EDGE = CASES / "drift_edge.json"
TARGET = 600e6


def record(reverse=False):
    data = json.loads(EDGE.read_text())
    if reverse:
        data["ends"].reverse()
    return data


def band1_hz(data, temp, swing):
    end = next(item for item in data["ends"] if item["temp"] == temp)
    fit = end["bands"][1]
    return float(tuning.frequency(swing, fit["gain"], fit["threshold"], fit["alpha"]))


# interpolation

@pytest.mark.parametrize("reverse", [False, True])
def test_midpoint_is_the_mean_of_the_ends(reverse):
    ring = drift.Ring(record(reverse))
    assert ring.hz(1, ring.vs_max, 50.0) == pytest.approx(600e6, rel=1e-9)
    assert ring.hz(1, ring.vs_max, 0.0) == pytest.approx(720e6, rel=1e-9)
    assert ring.hz(1, ring.vs_max, 25.0) == pytest.approx(660e6, rel=1e-9)
    data = record()
    middle = (band1_hz(data, 0.0, 0.55) + band1_hz(data, 100.0, 0.55)) / 2
    assert ring.hz(1, 0.55, 50.0) == pytest.approx(middle, rel=1e-9)


def test_swing_is_held_at_the_window():
    ring = drift.Ring(record())
    assert ring.hz(1, 0.9, 0.0) == ring.hz(1, ring.vs_max, 0.0)
    assert ring.hz(1, 0.1, 0.0) == ring.hz(1, ring.vs_min, 0.0)


def test_no_extrapolation_in_temperature():
    ring = drift.Ring(record())
    with pytest.raises(drift.DriftError):
        ring.hz(1, 0.6, 101.0)
    with pytest.raises(drift.DriftError):
        ring.hz(1, 0.6, -1.0)


def test_swing_for_meets_the_target():
    ring = drift.Ring(record())
    swing = ring.swing_for(1, TARGET, 20.0)
    assert ring.vs_min < swing < ring.vs_max
    assert ring.hz(1, swing, 20.0) == pytest.approx(TARGET, rel=1e-6)
    assert ring.swing_for(1, TARGET, 60.0) is None


# following and the window's ends

@pytest.mark.parametrize("reverse", [False, True])
def test_lock_ends_at_vs_max_when_heating(reverse):
    ring = drift.Ring(record(reverse))
    found = drift.follow(ring, 1, TARGET, 0.0, 100.0)
    assert found["last_temp"] == pytest.approx(50.0, abs=1e-3)
    assert found["edge"] == "vs_max" and found["beyond"] == "slow"
    assert found["last_swing"] == ring.vs_max
    assert found["start_swing"] == pytest.approx(ring.swing_for(1, TARGET, 0.0))


@pytest.mark.parametrize("reverse", [False, True])
def test_lock_ends_at_vs_min_when_cooling(reverse):
    data = record()
    ring = drift.Ring(record(reverse))
    target = 140e6
    cold, hot = band1_hz(data, 0.0, 0.45), band1_hz(data, 100.0, 0.45)
    expected = 100.0 * (cold - target) / (cold - hot)
    found = drift.follow(ring, 1, target, 100.0, 0.0)
    assert found["last_temp"] == pytest.approx(expected, abs=1e-3)
    assert found["edge"] == "vs_min" and found["beyond"] == "fast"


def test_whole_range_inside_the_window():
    ring = drift.Ring(record())
    found = drift.follow(ring, 2, TARGET, 0.0, 100.0)
    assert found["edge"] is None and found["last_temp"] == 100.0
    assert ring.vs_min < found["last_swing"] < ring.vs_max


def test_no_lock_at_the_start_raises():
    ring = drift.Ring(record())
    with pytest.raises(drift.DriftError):
        drift.follow(ring, 1, TARGET, 100.0, 0.0)


def test_calibration_takes_the_lowest_band():
    ring = drift.Ring(record())
    assert drift.calibration_band(ring, 12, 0.0, 50e6) == 1
    assert drift.calibration_band(ring, 12, 100.0, 50e6) == 2
    assert drift.calibration_band(ring, 8, 100.0, 50e6) == 1


# time domain

def test_lock_record_finds_loss_and_return():
    rows = [(index * 20e-9, float(index), 0.6, 10e-12) for index in range(10)]
    rows[5] = (rows[5][0], 5.0, 0.7, 10e-12)
    rows[6] = (rows[6][0], 6.0, 0.6, None)
    found = drift.lock_record(rows, 2, 4, 0.45, 0.684)
    assert found["lost"] == 5.0 and found["regained"] == 7.0
    assert found["worst_error_s"] == pytest.approx(10e-12)
    rows[1] = (rows[1][0], 1.0, 0.6, 2e-9)
    with pytest.raises(drift.DriftError):
        drift.lock_record(rows, 2, 4, 0.45, 0.684)


def test_ramp_loses_lock_at_the_window_end():
    ring = drift.Ring(record())
    params = drift.DriftParameters(load_parameters(CASES / "blocks_tt.json").data, ring, 45.0)
    rows, hold, leg = drift.ramp(params, 1, 12, 45.0, 55.0, hold_us=1.0, leg_us=10.0)
    found = drift.lock_record(rows, hold, leg, ring.vs_min, ring.vs_max)
    assert found["lost"] == pytest.approx(50.0, abs=1.0)
    assert found["far_swing"] > ring.vs_max
    assert found["worst_error_s"] < drift.SLIP_LIMIT_S


# inputs

@pytest.mark.parametrize("name", ["drift_missing.json", "drift_truncated.json", "drift_absent.json"])
def test_bad_records_raise(name):
    with pytest.raises(drift.DriftError):
        drift.load_ring(CASES / name)


def test_record_from_bench_files():
    fits = [CASES / "drift_fit_100.json", CASES / "drift_fit_0.json"]
    logs = [CASES / "drift_startup_100.log", CASES / "drift_startup_0.log"]
    data = drift.record(fits, logs, "tt")
    assert [end["temp"] for end in data["ends"]] == [0.0, 100.0]
    assert data["ends"][0]["preset_swing_v"] == pytest.approx(0.684 + 2.5e-3)
    ring = drift.Ring(data)
    assert ring.hz(1, ring.vs_max, 50.0) == pytest.approx(600e6, rel=1e-9)
    with pytest.raises(drift.DriftError):
        drift.record(fits, [logs[1], logs[1]], "tt")
    with pytest.raises(drift.DriftError):
        drift.record(fits, [CASES / "drift_startup_garbled.log", logs[1]], "tt")
    with pytest.raises(drift.DriftError):
        drift.record(fits, logs, "nokit")


def test_middle_fit_without_preset():
    data = record()
    middle = json.loads(json.dumps(data["ends"][0]))
    middle["temp"] = 50.0
    del middle["preset_swing_v"]
    for band in middle["bands"]:
        band["gain"] *= 700 / 720
    data["ends"].insert(1, middle)
    ring = drift.Ring(data)
    assert ring.hz(1, ring.vs_max, 25.0) == pytest.approx(710e6, rel=1e-9)
    assert ring.hz(1, ring.vs_max, 75.0) == pytest.approx(590e6, rel=1e-9)
    assert drift.follow(ring, 1, TARGET, 0.0, 100.0)["last_temp"] == pytest.approx(50.0 + 50.0 * 100 / 220, abs=1e-3)


def test_one_end_or_shared_temperature_raises():
    data = record()
    data["ends"] = data["ends"][:1]
    with pytest.raises(drift.DriftError):
        drift.Ring(data)
    data = record()
    data["ends"][1]["temp"] = 0.0
    with pytest.raises(drift.DriftError):
        drift.Ring(data)


def test_window_mismatch_raises():
    data = record()
    data["window"]["vs_max"] = 0.7
    with pytest.raises(drift.DriftError):
        drift.DriftParameters(load_parameters(CASES / "blocks_tt.json").data, drift.Ring(data), 0.0)
