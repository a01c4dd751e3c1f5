import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import bench  # noqa: E402
import harness  # noqa: E402

PERIOD = harness.REFERENCE_PERIOD_S


def trace_of(states, locked=None, errors=None, ratio=None):
    count = len(states)
    outputs = {"state": states, "time_s": [index * PERIOD for index in range(count)]}
    outputs["locked"] = locked if locked is not None else [int(state == "LOCKED") for state in states]
    outputs["cal_fail"] = [int(state == "CAL_FAIL") for state in states]
    outputs["phase_error_s"] = errors if errors is not None else [0.0] * count
    outputs["pump_en"] = [int(state in ("ACQUIRE", "LOCKED")) for state in states]
    outputs["preset"] = [int(state in ("BIAS", "SEARCH", "CAL_FAIL")) for state in states]
    outputs["rstb"] = [int(state in ("SEARCH", "ACQUIRE", "LOCKED")) for state in states]
    outputs["ratio"] = ratio if ratio is not None else [2] * count
    outputs["band"] = [1] * count
    return outputs


# settled time

def test_settled_time_takes_the_later_of_lock_and_phase():
    states = ["ACQUIRE"] * 10 + ["LOCKED"] * 30
    errors = [1e-9] * 25 + [100e-12, -140e-12] + [20e-12] * 13
    trace = trace_of(states, errors=errors)
    assert harness.settled_time_s(trace, 40 * PERIOD) == pytest.approx(25 * PERIOD)
    errors = [1e-9] * 5 + [0.0] * 35
    assert harness.settled_time_s(trace_of(states, errors=errors), 40 * PERIOD) == pytest.approx(10 * PERIOD)


def test_settled_time_is_the_run_length_without_lock_at_the_end():
    run = 40 * PERIOD
    assert harness.settled_time_s(trace_of(["LOCKED"] * 30 + ["ACQUIRE"] * 10), run) == run
    assert harness.settled_time_s(trace_of(["ACQUIRE"] * 20 + ["CAL_FAIL"] * 20), run) == run
    unsettled = trace_of(["LOCKED"] * 40, errors=[0.0] * 39 + [200e-12])
    assert harness.settled_time_s(unsettled, run) == run
    missing = trace_of(["LOCKED"] * 40, errors=[0.0] * 39 + [None])
    assert harness.settled_time_s(missing, run) == run
    assert harness.settled_time_s(trace_of([]), run) == run


def test_settled_time_counts_a_relock_from_its_own_start():
    states = ["LOCKED"] * 10 + ["ACQUIRE"] * 5 + ["LOCKED"] * 25
    assert harness.settled_time_s(trace_of(states), 40 * PERIOD) == pytest.approx(15 * PERIOD)


# expected band

def test_expected_band_is_the_lowest_accepted():
    assert bench.expected_bands([20.0, 30.0, 40.0, 50.0]) == {2}
    assert bench.expected_bands([50.0, 40.0, 60.0, 70.0]) == {0}
    assert bench.expected_bands([10.0, 20.0, 30.0, 36.0 - 0.01]) == {"CAL_FAIL"}


def test_expected_band_allows_both_answers_within_one_count():
    assert bench.expected_bands([20.0, 36.5, 45.0, 50.0]) == {1, 2}
    assert bench.expected_bands([20.0, 30.0, 33.0, 37.4]) == {3, "CAL_FAIL"}


# traces

def test_state_name_follows_the_outputs():
    base = {"en": 1, "preset": 0, "pump_en": 0, "rstb": 0, "locked": 0, "cal_fail": 0}
    assert harness.state_name({**base, "en": 0}) == "OFF"
    assert harness.state_name({**base, "preset": 1}) == "BIAS"
    assert harness.state_name({**base, "preset": 1, "rstb": 1}) == "SEARCH"
    assert harness.state_name({**base, "pump_en": 1, "rstb": 1}) == "ACQUIRE"
    assert harness.state_name({**base, "pump_en": 1, "rstb": 1, "locked": 1}) == "LOCKED"
    assert harness.state_name({**base, "preset": 1, "cal_fail": 1}) == "CAL_FAIL"


def test_invariants_catch_a_ratio_change_with_the_divider_running():
    states = ["BIAS"] * 64 + ["SEARCH"] * 10
    clean = trace_of(states, ratio=[0] * 3 + [2] * 71)
    assert bench.invariant_misses(clean) == []
    late = trace_of(states, ratio=[0] * 64 + [2] * 10)
    assert any("ratio" in miss for miss in bench.invariant_misses(late))
    early = trace_of(states, ratio=[0] * 65 + [2] * 9)
    assert any("ratio" in miss for miss in bench.invariant_misses(early))


def test_invariants_catch_a_short_bias():
    assert any("BIAS" in miss for miss in bench.invariant_misses(trace_of(["BIAS"] * 63 + ["SEARCH"] * 5)))
    assert bench.invariant_misses(trace_of(["OFF"] * 2 + ["BIAS"] * 64 + ["ACQUIRE"] * 5)) == []


def test_search_end_reads_band_or_cal_fail():
    assert bench.band_at_search_end(trace_of(["BIAS", "SEARCH", "SEARCH", "ACQUIRE"])) == 1
    assert bench.band_at_search_end(trace_of(["BIAS", "SEARCH", "CAL_FAIL"])) == "CAL_FAIL"
    assert bench.band_at_search_end(trace_of(["BIAS", "SEARCH", "SEARCH"])) is None
    assert bench.band_at_search_end(trace_of(["BIAS", "ACQUIRE"])) is None


def test_word_fields():
    assert harness.ctrl_word(1, 2) == 0x05
    assert harness.ctrl_word(1, 3, manual_band=1, band=2, restart_on_loss=1) == 0x6F
