"""The mismatch shares' arithmetic: kit sigma, gate shifts, shares, root-sum-square and sample sigma."""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mismatch  # noqa: E402
from model.mismatch import MismatchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mismatch"
COEFFICIENTS = {"nmos": 0.0039, "pmos": 0.0022}


def cells():
    return (CASES / "cells.spice").read_text()


# kit coefficient and sigma

def test_kit_coefficients_by_type():
    assert mismatch.kit_coefficients((CASES / "moslv_mismatch.lib").read_text()) == COEFFICIENTS


def test_kit_coefficients_missing_type_fails():
    with pytest.raises(MismatchError, match="pmos"):
        mismatch.kit_coefficients((CASES / "moslv_no_pmos.lib").read_text())


def test_threshold_sigma_known_value():
    # the unit's sink, 0.75/0.26 um: 3.9 mV um over sqrt(0.195 um2)
    assert mismatch.threshold_sigma(0.0039, 0.75, 0.26) == pytest.approx(8.832e-3, rel=1e-3)


def test_threshold_sigma_halves_at_four_times_the_area():
    small = mismatch.threshold_sigma(0.0039, 1.0, 0.13)
    assert mismatch.threshold_sigma(0.0039, 2.0, 0.26) == pytest.approx(small / 2)
    assert mismatch.threshold_sigma(0.0039, 1.0, 0.13, multiplier=4) == pytest.approx(small / 2)


def test_threshold_sigma_without_area_fails():
    with pytest.raises(MismatchError):
        mismatch.threshold_sigma(0.0039, 0.0, 0.13)


# netlist copies

def test_unit_groups_name_devices_of_the_schematic():
    text = (ROOT / "blocks" / "chargepump.sch").read_text()
    drawn = {"X" + name for name in re.findall(r"\{name=(M\d+) ", text)}
    roles = [role for roles in mismatch.UNIT_GROUPS.values() for role in roles] + mismatch.CONTROLS[1]
    named = {device for role in roles for device, _ in role}
    assert named and named <= drawn, sorted(named - drawn)


def test_devices_read_type_and_size():
    found = mismatch.devices(cells(), "chargepump")
    assert found["XM1"]["kind"] == "nmos" and found["XM6"]["kind"] == "pmos"
    assert (found["XM6"]["w"], found["XM6"]["l"], found["XM6"]["m"]) == (5.4, 4.0, 2)


def test_shift_lowers_an_nmos_gate_and_raises_a_pmos_gate():
    text = mismatch.shifted(cells(), "chargepump", {"XM1": 0.01, "XM6": 0.002})
    lines = text.splitlines()
    assert "XM1 sink vbn_shift_xm1 vss vss sg13_lv_nmos w=0.75u l=0.26u ng=1 m=1" in lines
    assert "vshift_xm1 vbn_shift_xm1 vbn -0.01" in lines
    assert "XM6 mirror mirror_shift_xm6 vdd vdd sg13_lv_pmos w=5.4u l=4u ng=1 m=2" in lines
    assert "vshift_xm6 mirror_shift_xm6 mirror 0.002" in lines
    # the sources stay inside the cell, and the other cell is untouched
    start, end = mismatch.subcircuit(text, "chargepump")
    assert "vshift_xm1 vbn_shift_xm1 vbn -0.01" in lines[start:end]
    assert "XM1 ref_b ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1" in lines


def test_shift_of_an_unknown_device_fails():
    with pytest.raises(MismatchError, match="XM9"):
        mismatch.shifted(cells(), "chargepump", {"XM9": 0.01})


def test_shift_must_be_positive():
    with pytest.raises(MismatchError):
        mismatch.shifted(cells(), "chargepump", {"XM1": -0.01})


def test_missing_cell_fails():
    with pytest.raises(MismatchError, match="vco"):
        mismatch.devices(cells(), "vco")


def test_reset_lengthened_to_sixty_squares():
    assert mismatch.reset_squares(cells()) == pytest.approx(25)
    text = mismatch.lengthened_reset(cells(), 60)
    assert "XR1 delay_top delay vss rppd w=0.5u l=30u m=1 b=0" in text.splitlines()
    assert mismatch.reset_squares(text) == pytest.approx(60)


def test_two_reset_resistors_fail():
    with pytest.raises(MismatchError, match="2 rppd"):
        mismatch.lengthened_reset((CASES / "cells_two_resets.spice").read_text(), 60)


def test_role_shift_follows_the_conducting_segments():
    role = (("XM1", None), ("XM2", "band0"), ("XM4", "band1"))
    found = mismatch.devices(cells(), "chargepump")
    low = mismatch.role_shift(role, found, "b0_hi", COEFFICIENTS)
    high = mismatch.role_shift(role, found, "b3_lo", COEFFICIENTS)
    assert low["XM2"] == low["XM1"] == pytest.approx(0.0039 / math.sqrt(0.75 * 0.26))
    assert high["XM4"] == pytest.approx(0.0039 / math.sqrt(1.75 * 0.26))


def test_role_shift_uses_the_pmos_coefficient():
    found = mismatch.devices(cells(), "chargepump")
    shift = mismatch.role_shift((("XM6", None),), found, "b0_hi", COEFFICIENTS)
    assert shift["XM6"] == pytest.approx(0.0022 / math.sqrt(2 * 5.4 * 4))


# shares

def test_share_is_moved_less_nominal():
    found = mismatch.shares({"b0_hi": -40.0, "b3_lo": -60.0}, {"sink.xm1": {"b0_hi": -35.0, "b3_lo": -66.0}})
    assert found["sink.xm1"] == {"b0_hi": 5.0, "b3_lo": -6.0}


def test_share_moved_by_three_sigma_is_a_third():
    found = mismatch.shares({"b0_hi": -40.0}, {"sink.xm1": {"b0_hi": -34.0}}, sigmas=3)
    assert found["sink.xm1"]["b0_hi"] == pytest.approx(2.0)


def test_share_with_its_own_sigmas_for_each_role():
    moved = {"sink.xm1": {"b0_hi": -34.0}, "up_input.xm20": {"b0_hi": -34.0}}
    found = mismatch.shares({"b0_hi": -40.0}, moved, {"sink.xm1": 3, "up_input.xm20": 1})
    assert found["sink.xm1"]["b0_hi"] == pytest.approx(2.0)
    assert found["up_input.xm20"]["b0_hi"] == pytest.approx(6.0)


def test_share_without_nominal_fails():
    with pytest.raises(MismatchError, match="b3_lo"):
        mismatch.shares({"b0_hi": -40.0}, {"sink.xm1": {"b3_lo": -66.0}})


def test_group_share_is_root_sum_square_of_its_roles():
    roles = {"switches.xm16": {"b0_hi": 3.0, "b3_lo": -1.0}, "switches.xm17": {"b0_hi": -4.0, "b3_lo": 0.0},
             "sink.xm1": {"b0_hi": 2.0, "b3_lo": -2.0}}
    found = mismatch.group_shares(roles, {"switches": ["switches.xm16", "switches.xm17"], "sink": ["sink.xm1"]})
    assert found["switches"] == {"b0_hi": 5.0, "b3_lo": 1.0}
    assert found["sink"] == {"b0_hi": 2.0, "b3_lo": 2.0}


def test_group_share_with_a_missing_point_fails():
    with pytest.raises(MismatchError, match="b3_lo"):
        mismatch.group_shares({"sink.xm1": {"b0_hi": 2.0}}, {"sink": ["sink.xm1"]})


def test_rss_of_nothing_fails():
    with pytest.raises(MismatchError):
        mismatch.rss([])


@pytest.mark.parametrize("order", [("dummy_sink", "sink"), ("sink", "dummy_sink")])
def test_leading_group_in_both_orders(order):
    values = {"dummy_sink": {"b0_hi": 1.0, "b3_lo": 9.0}, "sink": {"b0_hi": 4.0, "b3_lo": 2.0}}
    ordered = {name: values[name] for name in order}
    assert mismatch.leading(ordered, "b0_hi") == "sink"
    assert mismatch.leading(ordered, "b3_lo") == "dummy_sink"


def test_leading_of_no_groups_fails():
    with pytest.raises(MismatchError):
        mismatch.leading({}, "b0_hi")


def test_cases_of_an_unknown_group_fail():
    with pytest.raises(MismatchError, match="sinks"):
        mismatch.cases(cells(), COEFFICIENTS, ("sinks",))


# the samples' sigma and the logs

def test_sample_sigma_known_value():
    assert mismatch.sample_sigma([-40.0, -36.0, -38.0]) == pytest.approx(2.0)


def test_sample_sigma_of_one_sample_fails():
    with pytest.raises(MismatchError):
        mismatch.sample_sigma([-40.0])


def test_sigma_from_spread_is_a_sixth_of_it():
    # the CI run's static_phase_error at tt: -122.6 and -4.77 ps
    assert mismatch.sigma_from_spread(-122.6, -4.77) == pytest.approx(19.64, abs=0.01)


def test_sigma_from_spread_in_the_wrong_order_fails():
    with pytest.raises(MismatchError, match="above"):
        mismatch.sigma_from_spread(-4.77, -122.6)


def test_recorded_sigma_at_each_point():
    sigma, count = mismatch.recorded_sigma(CASES / "samples", "tt")
    assert count == 3
    assert sigma["b0_hi"] == pytest.approx(2.0)
    assert sigma["b3_lo"] == pytest.approx(5.0)


def test_recorded_sigma_with_a_garbled_log_fails():
    with pytest.raises(MismatchError, match="nan"):
        mismatch.recorded_sigma(CASES / "samples_garbled", "tt")


def test_recorded_sigma_without_logs_fails(tmp_path):
    with pytest.raises(MismatchError, match="no pfdcp sample logs"):
        mismatch.recorded_sigma(tmp_path, "tt")


def test_recorded_sigma_of_one_sample_fails():
    with pytest.raises(MismatchError, match="1 samples"):
        mismatch.recorded_sigma(CASES / "samples", "ss")


def test_read_errors_of_one_point():
    text = "spe_b3_lo_ps = -63.0258\npulse_b3_lo_ps = 197.275\n"
    assert mismatch.read_errors(text, ("b3_lo",)) == {"b3_lo": -63.0258}
    with pytest.raises(MismatchError, match="b0_hi"):
        mismatch.read_errors(text)


def test_fatal_lines_pass_the_search_measures_only():
    log = ("Error: measure  up_rise  when(WHEN) : out of interval\n"
           "Error: measure  at2  find(AT) : out of interval\n"
           "spe_b0_hi_ps = -30.7\n"
           "doAnalyses: TRAN:  Timestep too small\n")
    assert mismatch.fatal_lines(log) == ["Error: measure  at2  find(AT) : out of interval",
                                         "doAnalyses: TRAN:  Timestep too small"]


# the deck

def test_bench_body_runs_the_given_point_as_a_sample():
    body = mismatch.bench_body(("b3_lo",))
    assert "let sampled = 1" in body
    assert "set point_names = ( b3_lo )" in body
    assert "set point_bands = ( 3 )" in body
    assert "set point_places = ( 0 )" in body
    assert ".include" not in body and "\n.end\n" not in body + "\n"
