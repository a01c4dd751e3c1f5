import importlib.util
import json
from fractions import Fraction
from pathlib import Path

import pytest

from model import tuning

PATH = Path(__file__).resolve().parent / "cases" / "make_logic_cases.py"
SPEC = importlib.util.spec_from_file_location("make_logic_cases", PATH)
cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cases)

SWING = 0.63
THRESHOLD, ALPHA = 0.3, 2.3


def params(tops_mhz):
    """A fit whose bands run at the given frequencies at the preset swing."""
    unit = float(tuning.frequency(SWING, 1.0, THRESHOLD, ALPHA))
    return {"corner": "tt", "reference_hz": 50e6, "preset": {"swing_v": SWING},
            "bands": [{"gain": top * 1e6 / unit, "threshold": THRESHOLD, "alpha": ALPHA, "error_pct": 0.1}
                      for top in tops_mhz]}


def test_lowest_band_that_reaches_the_target_with_margin():
    fit = params([500, 600, 700, 800])
    # targets with 5/32 of margin: 462.5, 578.1 and 693.75 MHz
    assert cases.answers(fit, Fraction(5, 32)) == {8: 0, 10: 1, 12: 2}
    assert cases.answers(fit, Fraction(0)) == {8: 0, 10: 0, 12: 1}


def test_band_order_in_the_file_matters():
    fit = params([800, 700, 600, 500])
    assert cases.answer(fit, 12, Fraction(5, 32)) == 0
    assert cases.answer(params([500, 600, 650, 680]), 12, Fraction(5, 32)) == "cal_fail"


def test_scale_lets_every_answer_occur():
    typical = params([668, 859, 1026, 1177])
    others = [params([560, 710, 840, 960]), params([800, 1050, 1250, 1450])]
    scale = cases.slow_scale(typical, others, Fraction(5, 32))
    assert scale is not None
    seen = set(cases.answers(typical, Fraction(5, 32), scale).values())
    seen |= {value for fit in others for value in cases.answers(fit, Fraction(5, 32)).values()}
    assert seen == set(cases.ANSWERS)


def test_no_scale_when_the_others_miss_band_0():
    typical = params([668, 859, 1026, 1177])
    others = [params([300, 400, 500, 700])]
    assert cases.slow_scale(typical, others, Fraction(5, 32)) is None


@pytest.mark.parametrize("broken", [
    {"corner": "tt", "reference_hz": 50e6, "preset": {"swing_v": SWING}},
    {**params([500, 600, 700, 800]), "bands": params([500, 600, 700, 800])["bands"][:3]},
])
def test_incomplete_fits_are_refused(tmp_path, broken):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(ValueError):
        cases.load(path)
