"""The detector bench's reading of both pumps' charge per pulse pair, on recorded runs."""

import numpy as np
import pytest

from model import blocks, fits

VDD = 1.2
STEP = 5e-12
RESET = 150e-12
EDGES = (10e-9, 30e-9)
I_UP, I_DN = 3.0e-6, 2.6e-6
P_UP, P_DN = 80e-6, 75e-6


def beyond(lag):
    """Known charge beyond the DC currents, in seconds of each pump's up current."""
    return 40e-12 + 0.5 * lag, -20e-12 + 0.25 * lag


def trapezoid(start, width, level):
    return [(start, 0.0), (start + 20e-12, level), (start + width, level), (start + width + 20e-12, 0.0)]


def record(lag):
    """One lag's run: two pulse pairs, and both pumps' known charge after the second."""
    times = np.round(np.arange(0.0, 34e-9 + STEP / 2, STEP) / STEP) * STEP
    corners = {name: [(0.0, 0.0)] for name in ("ref", "fb", "up", "dn", "i_vctrl", "i_vbp")}
    for edge in EDGES:
        ref, fb = edge + blocks.EDGE / 2, edge + blocks.EDGE / 2 + lag
        end = max(ref, fb) + RESET
        corners["ref"] += trapezoid(edge, 10e-9 - blocks.EDGE, VDD)
        corners["fb"] += trapezoid(edge + lag, 10e-9 - blocks.EDGE, VDD)
        corners["up"] += trapezoid(ref, end - ref, VDD)
        corners["dn"] += trapezoid(fb, end - fb, VDD)
    up, dn = end - ref, end - fb
    integral, proportional = beyond(lag)
    # vctrl's source reads the current into the node, so the integral charge enters negated
    corners["i_vctrl"] += trapezoid(32e-9, 1e-9, -(I_UP * up - I_DN * dn + I_UP * integral) / 1e-9)
    corners["i_vbp"] += trapezoid(32e-9, 1e-9, (P_UP * up - P_DN * dn + P_UP * proportional) / 1e-9)
    table = {"time": times}
    for name, points in corners.items():
        points.append((40e-9, 0.0))
        table[name] = np.interp(times, *zip(*points))
    table["upb"], table["dnb"] = VDD - table["up"], VDD - table["dn"]
    return table


def pump_fit():
    currents = {"integral_up": I_UP, "integral_dn": I_DN, "proportional_up": P_UP, "proportional_dn": P_DN}
    return {name: [[value, 0.0, 0.0] for _ in blocks.BANDS] for name, value in currents.items()}


def recorded(tables, columns):
    def run_table(folder, name, text, files):
        assert all(names == columns for names in files.values())
        assert "vproportional vbp proportional_out 0" in text
        return {f"detector_{index}": table for index, table in enumerate(tables)}, 30.0
    return run_table


COLUMNS = ["ref", "fb", "up", "dn", "upb", "dnb", "i_vctrl", "i_vbp"]


@pytest.fixture
def quiet_deck(monkeypatch):
    monkeypatch.setattr(blocks.spice, "deck", lambda title, at, body, top=True: body)


def test_detector_reads_both_pumps_beyond_their_dc_charge(monkeypatch, tmp_path, quiet_deck):
    lags = blocks.DETECTOR_LAGS
    monkeypatch.setattr(blocks, "run_table", recorded([record(lag) for lag in lags], COLUMNS))
    reset, cpu = blocks.detector({"vdd": VDD}, tmp_path, pump_fit(), lags)
    assert cpu == 30.0
    assert reset["switching_s"] == pytest.approx([beyond(lag)[0] for lag in lags], abs=0.2e-12)
    assert reset["proportional_s"] == pytest.approx([beyond(lag)[1] for lag in lags], abs=0.2e-12)
    last = lags[-1]
    up, dn = last + RESET, RESET
    assert reset["proportional_charge_c"][-1] == pytest.approx(
        P_UP * up - P_DN * dn + P_UP * beyond(last)[1], rel=1e-6)
    assert reset["proportional_charge_c"][0] < 0 < reset["proportional_charge_c"][-1]

    # across +-20 ps: the widths' own charge plus the change in the charge beyond it
    assert reset["proportional_near_lock_gain"] == pytest.approx(1.21875, rel=1e-3)
    assert reset["near_lock_gain"] == pytest.approx(1.4333, rel=1e-3)


def test_detector_near_lock_alone_has_no_table_beyond_dc(monkeypatch, tmp_path, quiet_deck):
    lags = blocks.NEAR_LOCK_LAGS
    monkeypatch.setattr(blocks, "run_table", recorded([record(lag) for lag in lags], COLUMNS))
    reset, _ = blocks.detector({"vdd": VDD}, tmp_path, pump_fit(), lags)
    assert reset["switching_s"] is None and reset["proportional_s"] is None
    assert len(reset["proportional_charge_c"]) == 3


def test_detector_refuses_a_record_without_the_second_pair(monkeypatch, tmp_path, quiet_deck):
    lags = blocks.NEAR_LOCK_LAGS
    tables = [record(lag) for lag in lags]
    keep = tables[1]["time"] < 25e-9
    tables[1] = {name: values[keep] for name, values in tables[1].items()}
    monkeypatch.setattr(blocks, "run_table", recorded(tables, COLUMNS))
    with pytest.raises(fits.FitError):
        blocks.detector({"vdd": VDD}, tmp_path, pump_fit(), lags)
