"""The preset fit without the ring's start, for the benches that settle from a step."""

import numpy as np
import pytest

from model import blocks, fits
from model.loop import Controls, Loop
from tests.test_loop import synthetic

AT = {"vdd": 1.2, "header": "header.spice", "netlist": "cells.spice", "name": "tt", "temp": 27.0}


def approach(final=0.514, tau=200e-9, start=20e-9, stop=2.5e-6):
    time = np.linspace(0, stop, 2501)
    vctrl = np.where(time < start, 1.2, final + (1.2 - final) * np.exp(-(time - start) / tau))
    return {"time": time, "vctrl": vctrl}


def test_settling_gives_the_level_and_time_constant():
    settled, tau, error_pct = blocks.preset_settling(approach(), 20e-9)
    assert settled == pytest.approx(0.514, abs=1e-4)
    assert tau == pytest.approx(200e-9, rel=0.01)
    assert error_pct < 1

    # twice the time constant reads twice
    assert blocks.preset_settling(approach(tau=100e-9), 20e-9)[1] == pytest.approx(100e-9, rel=0.01)


def test_a_level_still_moving_fails():
    with pytest.raises(fits.FitError, match="still moves"):
        blocks.preset_settling(approach(tau=1e-6), 20e-9)


def test_the_deck_without_the_ring_keeps_en_low_and_runs_once(monkeypatch):
    monkeypatch.setattr(blocks.spice, "deck", lambda title, at, body, top=True: body)
    alone = blocks.preset_deck(AT, ring=False)
    whole = blocks.preset_deck(AT)
    assert ".param enable_on=0" in alone and ".param enable_on=1" in whole
    assert alone.count("tran ") == 1 and whole.count("tran ") == 2
    assert "preset_on.txt" not in alone and "preset_on.txt" in whole
    assert "wrdata preset_off.txt v(preset) v(vctrl)" in alone


def test_a_fit_without_start_up_settles_but_cannot_start_cold():
    params = synthetic(**{"preset.startup_s": None})
    assert params.startup is None
    loop = Loop(params, start="running", band=1, swing=0.6)
    loop.advance(Controls(en=1, preset=0, pump_en=0, band=1, ratio=0, rstb=1))

    cold = Loop(params)
    with pytest.raises(ValueError, match="no start-up"):
        cold.advance(Controls(en=1, preset=1, pump_en=0, band=1, ratio=0, rstb=0))


def test_a_fit_missing_its_start_up_field_fails():
    data_error = pytest.raises(Exception, match="startup_s is missing")
    with data_error:
        synthetic(**{"preset": {"swing_v": 0.645, "tau_s": 120e-9}})
