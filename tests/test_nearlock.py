"""Near-lock charge of both pumps: the lag plan, its deck and the reading of one long record."""

import re
from pathlib import Path

import numpy as np
import pytest

from model import blocks, fits, nearlock

VDD = 1.2
LAGS = (-70e-12, -20e-12, 0.0, 20e-12)
CYCLES = 2
LEAD = 1
RESET = 150e-12
STEP = 5e-12
I_UP, I_DN = 3.0e-6, 2.6e-6
P_UP, P_DN = 80e-6, 75e-6
# charge beyond the DC currents in the last cycle of each lag, in seconds of the up current
INTEGRAL_BEYOND = np.array([-90e-12, -30e-12, 10e-12, 50e-12])
PROPORTIONAL_BEYOND = np.array([-10e-12, 20e-12, 40e-12, 60e-12])
# the cycles before a lag's last one carry this much more, so that reading one of them shows
SETTLING = (0.4e-15, -3e-15)


# Synthetic record

def ramp(times, points):
    """A piecewise-linear signal through (time, value) corners that lie on the sample grid."""
    corner_times, corner_values = zip(*points)
    assert np.all(np.diff(corner_times) >= 0)
    return np.interp(times, corner_times, corner_values)


def square(start, high, cycles, lags=None):
    """Corners of a clock that rises start + k PERIOD (+ lags[k]) and stays high for half a period."""
    corners = [(0.0, 0.0)]
    for index in range(cycles):
        rise = start + index * nearlock.PERIOD + (lags[index] if lags is not None else 0.0)
        fall = rise + nearlock.PERIOD / 2
        corners += [(rise, 0.0), (rise + blocks.EDGE, high), (fall, high), (fall + blocks.EDGE, 0.0)]
    return corners


def block(start, width, level):
    """Corners of a trapezoid whose area is width times level."""
    return [(start, 0.0), (start + 20e-12, level), (start + width, level), (start + width + 20e-12, 0.0)]


def synthetic(plan=None, lags=LAGS, cycles=CYCLES, lead=LEAD):
    """A record of the near-lock run with known widths and charges in every cycle."""
    plan = plan or nearlock.schedule(lags, cycles, lead)
    ends = set(nearlock.last_cycles(plan))
    stop = nearlock.windows(len(plan))[-1][1] + 0.5e-9
    times = np.round(np.arange(0.0, stop + STEP / 2, STEP) / STEP) * STEP
    up, dn, vctrl, vbp = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for index, lag in enumerate(plan):
        ref = nearlock.FIRST_EDGE + index * nearlock.PERIOD + blocks.EDGE / 2
        fb = ref + lag
        end = max(ref, fb) + RESET
        up += block(ref, end - ref, VDD)
        dn += block(fb, end - fb, VDD)
        row = LAGS.index(lag) if lag in LAGS else 0
        integral = I_UP * (end - ref) - I_DN * (end - fb) + I_UP * INTEGRAL_BEYOND[row]
        proportional = P_UP * (end - ref) - P_DN * (end - fb) + P_UP * PROPORTIONAL_BEYOND[row]
        if index not in ends:
            integral += SETTLING[0]
            proportional += SETTLING[1]
        # vctrl's source reads the current into the node, so the pump's charge enters negated
        vctrl += block(ref + 2e-9, 1e-9, -integral / 1e-9)
        vbp += block(ref + 2e-9, 1e-9, proportional / 1e-9)
    corners = {"ref": square(nearlock.FIRST_EDGE, VDD, len(plan)),
               "fb": square(nearlock.FIRST_EDGE, VDD, len(plan), plan),
               "up": up, "dn": dn, "i_vctrl": vctrl, "i_vbp": vbp}
    table = {"time": times}
    for name, points in corners.items():
        table[name] = ramp(times, points + [(stop + 1e-9, points[-1][1])])
    return table, plan


def widths(lag):
    end = max(0.0, lag) + RESET
    return end, end - lag


# Lag plan

def test_schedule_holds_each_lag_in_order_with_a_longer_first():
    plan = nearlock.schedule(LAGS, 3, 1)
    assert plan == [LAGS[0]] * 4 + [LAGS[1]] * 3 + [LAGS[2]] * 3 + [LAGS[3]] * 3
    assert nearlock.last_cycles(plan) == [3, 6, 9, 12]
    assert len(nearlock.schedule()) == len(nearlock.LAGS) * nearlock.CYCLES + nearlock.LEAD_CYCLES


@pytest.mark.parametrize("lags, cycles, lead", [
    ((0.0, -20e-12, 20e-12), 3, 1),
    ((-20e-12, 0.0, 0.0, 20e-12), 3, 1),
    ((-20e-12, 20e-12), 3, 1),
    ((-20e-12, 0.0, 6e-9), 3, 1),
    (LAGS, 1, 1),
    (LAGS, 3, -1),
    ((-20e-12, np.nan, 20e-12), 3, 1),
])
def test_schedule_refuses_a_bad_plan(lags, cycles, lead):
    with pytest.raises(fits.FitError):
        nearlock.schedule(lags, cycles, lead)


@pytest.mark.parametrize("plan", [[0.0, 0.0, 1e-11, 1e-11, 0.0, 0.0], [0.0, 0.0, 1e-11], [0.0]])
def test_last_cycles_refuses_a_lag_that_comes_back_or_is_held_once(plan):
    with pytest.raises(fits.FitError):
        nearlock.last_cycles(plan)


def test_windows_tile_the_run_around_each_ref_edge():
    spans = nearlock.windows(3)
    assert spans[0] == pytest.approx((5e-9, 25e-9))
    assert spans[2] == pytest.approx((45e-9, 65e-9))
    assert all(stop == start for (_, stop), (start, _) in zip(spans, spans[1:]))


# Deck text

def fb_rises(text):
    """The times at which the fb source's PWL leaves 0 V, in order."""
    source = re.search(r"^vfb_src fb_src 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    points = [(float(time.rstrip("p")) * 1e-12 if time.endswith("p") else float(time), float(value))
              for time, value in zip(source[::2], source[1::2])]
    return [time for (time, value), (_, after) in zip(points, points[1:]) if value == 0 and after > 0]


def test_fb_steps_through_the_lags_in_order():
    plan = nearlock.schedule(LAGS, 3, 1)
    rises = fb_rises("vfb_src fb_src 0 " + nearlock.fb_source(VDD, plan))
    expected = [nearlock.FIRST_EDGE + index * nearlock.PERIOD + lag for index, lag in enumerate(plan)]
    assert rises == pytest.approx(expected, abs=1e-15)
    offsets = np.array(rises) - nearlock.FIRST_EDGE - nearlock.PERIOD * np.arange(len(rises))
    assert list(dict.fromkeys(np.round(offsets * 1e12))) == [round(lag * 1e12) for lag in LAGS]


def test_grid_source_packs_breakpoints_around_each_ref_edge_only():
    plan = nearlock.schedule(LAGS, 3, 1)
    tokens = nearlock.grid_source(plan)[4:-1].split()
    times = np.array([float(time.rstrip("p")) * 1e-12 for time in tokens[2::2]])
    assert set(tokens[1::2]) == {"0"}
    assert np.all(np.diff(times) > 0)
    edges = nearlock.FIRST_EDGE + nearlock.PERIOD * np.arange(len(plan))
    for edge in edges:
        near = times[(times > edge - 1e-9) & (times < edge + 2e-9)]
        assert near[0] == pytest.approx(edge - 0.2e-9, abs=1e-15)
        assert near[-1] == pytest.approx(edge + 1.4e-9, abs=1e-15)
        assert np.diff(near) == pytest.approx(np.full(near.size - 1, 20e-12), abs=1e-15)
    assert times.size == len(plan) * 81


@pytest.mark.parametrize("band", blocks.BANDS)
def test_deck_sets_the_band_the_swing_and_both_sense_points(band, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    at = {"vdd": VDD, "header": Path("header.spice"), "netlist": netlist}
    plan = nearlock.schedule()
    text = nearlock.deck(at, band, 0.625, plan)
    assert f"vband0_src band0_src 0 {(band & 1) * VDD}" in text
    assert f"vband1_src band1_src 0 {(band >> 1) * VDD}" in text
    assert "vctrl_src vctrl 0 0.575000" in text
    assert "xproportional up upb dn dnb vbn band0 band1 proportional_out vdd 0 proportionalpump" in text
    assert "vproportional vbp proportional_out 0" in text
    assert f"vgrid grid 0 {nearlock.grid_source(plan)}" in text
    assert re.search(r"^wrdata \S+ " + " ".join(["\\S+"] * len(nearlock.COLUMNS)) + "$", text, re.MULTILINE)
    stop = float(re.search(r"^tran \S+ (\S+) ", text, re.MULTILINE).group(1))
    assert stop > nearlock.windows(len(plan))[-1][1]
    assert fb_rises(text)[-1] < stop
    assert len(fb_rises(text)) == len(plan)


# Reading the record

def test_lag_table_reads_each_lag_from_its_last_cycle():
    table, plan = synthetic()
    found = nearlock.lag_table(table, plan, VDD)
    assert found["lag_s"] == pytest.approx(list(LAGS))
    for index, lag in enumerate(LAGS):
        up, dn = widths(lag)
        assert found["up_width_s"][index] == pytest.approx(up, abs=0.5e-12)
        assert found["dn_width_s"][index] == pytest.approx(dn, abs=0.5e-12)
        assert found["integral_c"][index] == pytest.approx(
            I_UP * up - I_DN * dn + I_UP * INTEGRAL_BEYOND[index], rel=1e-6, abs=1e-21)
        assert found["proportional_c"][index] == pytest.approx(
            P_UP * up - P_DN * dn + P_UP * PROPORTIONAL_BEYOND[index], rel=1e-6, abs=1e-21)
    assert found["integral_settle_c"][1] == pytest.approx(-SETTLING[0], rel=1e-6)
    assert found["proportional_settle_c"][1] == pytest.approx(-SETTLING[1], rel=1e-6)


def test_lag_table_keeps_up_and_dn_apart():
    table, plan = synthetic()
    table["up"], table["dn"] = table["dn"], table["up"]
    found = nearlock.lag_table(table, plan, VDD)
    assert found["up_width_s"][-1] < found["dn_width_s"][-1]
    assert found["up_width_s"][0] > found["dn_width_s"][0]


def test_lag_table_signs_the_charge_as_an_up_pulse():
    table, plan = synthetic()
    found = nearlock.lag_table(table, plan, VDD)
    assert found["integral_c"][-1] > 0 and found["proportional_c"][-1] > 0
    assert found["integral_c"][0] < 0 and found["proportional_c"][0] < 0


def truncated():
    table, plan = synthetic()
    keep = table["time"] < table["time"][-1] - 8e-9
    return {name: values[keep] for name, values in table.items()}, plan


def swapped_edges():
    table, plan = synthetic()
    table["ref"], table["fb"] = table["fb"], table["ref"]
    return table, plan


def stuck_fb():
    table, plan = synthetic()
    table["fb"] = np.where(table["time"] > 60e-9, 0.0, table["fb"])
    return table, plan


def missing_column():
    table, plan = synthetic()
    del table["i_vbp"]
    return table, plan


def other_plan():
    table, plan = synthetic()
    return table, nearlock.schedule((-50e-12, -20e-12, 0.0, 20e-12), CYCLES, LEAD)


def garbled():
    table, plan = synthetic()
    table["i_vctrl"] = table["i_vctrl"].copy()
    table["i_vctrl"][len(table["time"]) // 2] = np.nan
    return table, plan


@pytest.mark.parametrize("case", [truncated, swapped_edges, stuck_fb, missing_column, other_plan, garbled])
def test_lag_table_refuses_a_record_that_does_not_fit_the_plan(case):
    table, plan = case()
    with pytest.raises((fits.FitError, ValueError)):
        nearlock.lag_table(table, plan, VDD)


# Beyond the DC currents, and the gain across lock

CURRENTS = {"integral_up": I_UP, "integral_dn": I_DN, "proportional_up": P_UP, "proportional_dn": P_DN}


def test_beyond_dc_recovers_both_pumps_and_their_gains():
    table, plan = synthetic()
    found = nearlock.lag_table(table, plan, VDD)
    result = nearlock.beyond_dc(found["lag_s"], found, CURRENTS)
    assert result["switching_s"] == pytest.approx(list(INTEGRAL_BEYOND), abs=0.2e-12)
    assert result["proportional_s"] == pytest.approx(list(PROPORTIONAL_BEYOND), abs=0.2e-12)

    # across +-20 ps: the widths' DC charge over I_up plus the change in the charge beyond it
    up = [widths(lag)[0] for lag in (-20e-12, 20e-12)]
    dn = [widths(lag)[1] for lag in (-20e-12, 20e-12)]
    for pump, beyond, (i_up, i_dn) in (("integral", INTEGRAL_BEYOND, (I_UP, I_DN)),
                                       ("proportional", PROPORTIONAL_BEYOND, (P_UP, P_DN))):
        dc = (i_up * (up[1] - up[0]) - i_dn * (dn[1] - dn[0])) / i_up
        expected = (dc + beyond[3] - beyond[1]) / 40e-12
        assert result[f"{pump}_gain"] == pytest.approx(expected, rel=1e-3)
    assert result["integral_gain"] == pytest.approx(2.933, rel=1e-3)
    assert result["proportional_gain"] == pytest.approx(1.969, rel=1e-3)


def test_beyond_dc_sees_the_pumps_swapped():
    table, plan = synthetic()
    found = nearlock.lag_table(table, plan, VDD)
    swapped = {"integral_up": P_UP, "integral_dn": P_DN, "proportional_up": I_UP, "proportional_dn": I_DN}
    result = nearlock.beyond_dc(found["lag_s"], found, swapped)
    assert abs(result["switching_s"][-1] - INTEGRAL_BEYOND[-1]) > 50e-12
    assert abs(result["proportional_gain"] - 1.969) > 1
    crossed = dict(CURRENTS, integral_up=I_DN, integral_dn=I_UP)
    result = nearlock.beyond_dc(found["lag_s"], found, crossed)
    assert abs(result["switching_s"][0] - INTEGRAL_BEYOND[0]) > 20e-12


def test_beyond_dc_refuses_lags_without_both_sides_of_lock():
    table, plan = synthetic()
    found = nearlock.lag_table(table, plan, VDD)
    with pytest.raises(fits.FitError):
        nearlock.beyond_dc([-70e-12, -20e-12, 0.0, 10e-12], found, CURRENTS)


# The whole measurement on a recorded run

def pump_fit(scale):
    """Constant currents over swing, band b at (b + 1) times the given ones."""
    return {name: [[value * (band + 1), 0.0, 0.0] for band in blocks.BANDS] for name, value in scale.items()}


def test_measure_uses_the_band_own_currents(monkeypatch, tmp_path):
    table, plan = synthetic(lags=nearlock.LAGS, cycles=nearlock.CYCLES, lead=nearlock.LEAD_CYCLES)
    decks = []

    def recorded(folder, name, text, files):
        decks.append(text)
        return {"nearlock": table}, 12.5

    monkeypatch.setattr(blocks, "run_table", recorded)
    monkeypatch.setattr(nearlock.spice, "deck", lambda title, at, body, top=True: body)
    scale = {name: value / 3 for name, value in CURRENTS.items()}
    result = nearlock.measure({"vdd": VDD}, tmp_path, pump_fit(scale), 2, 0.6)
    assert "vband1_src band1_src 0 1.2" in decks[0]
    assert result["currents_a"]["integral_up"] == pytest.approx(I_UP)
    assert result["band"] == 2 and result["swing_v"] == 0.6 and result["cpu_s"] == 12.5
    assert result["lag_s"] == pytest.approx(list(nearlock.LAGS))
    assert len(result["switching_s"]) == len(result["proportional_s"]) == len(nearlock.LAGS)
    with pytest.raises(fits.FitError):
        nearlock.measure({"vdd": VDD}, tmp_path, pump_fit(scale), 4, 0.6)
