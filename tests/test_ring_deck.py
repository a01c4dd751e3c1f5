"""The ring bench's supply sensitivity, over the window and over the loop's operating stretch,
on a behavioural ring whose sensitivity at each swing is known in closed form
(tests/cases/ring/vco_behavioural.spice)."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/ring/vco_behavioural.spice"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
OP_LOW, OP_HIGH = 400.0, 693.75
VS_MIN, VS_MAX = 0.45, 0.57 * 1.2


def run_deck(tmp_path, f0, step=1.35, kbase=0.1, kslope=-4.0, kref=VS_MAX, dead=-1, netlist=True):
    """Runs benches/ring.sp at 1.2 V on the behavioural ring; returns its figures and its log."""
    (tmp_path / "spice").mkdir()
    (tmp_path / "build/netlist").mkdir(parents=True)
    shutil.copy(ROOT / "spice/window.spice", tmp_path / "spice/window.spice")
    if netlist:
        text = CASE.read_text()
        for name, value in (("F0", f0), ("STEP", step), ("KBASE", kbase), ("KSLOPE", kslope),
                            ("KREF", kref), ("VNOM", 1.2), ("DEAD", dead)):
            text = re.sub(rf"=({name})\b", f"={value}", text)
        (tmp_path / "build/netlist/vco.spice").write_text(text)
    (tmp_path / "build/netlist/d2s.spice").write_text("* d2s is in the behavioural ring's file\n")
    deck = (ROOT / "benches/ring.sp").read_text().splitlines()
    (tmp_path / "ring.sp").write_text("\n".join([deck[0], ".param vdd=1.2", *deck[1:]]) + "\n")
    result = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


def k_at(swing, kbase=0.1, kslope=-4.0, kref=VS_MAX):
    return kbase + kslope * (swing - kref)


def operating_ends(figures):
    """Each band's stretch ends that the deck printed, as (band, which, MHz, swing, sensitivity)."""
    ends = []
    for band in range(4):
        for which in ("start", "end"):
            key = f"op_{which}_mhz_b{band}"
            if key not in figures:
                continue
            swing = figures[f"op_{which}_swing_b{band}"]
            inside = f"sensitivity_up_op_{which}_b{band}" in figures
            if inside:
                sens = max(figures[f"sensitivity_up_op_{which}_b{band}"],
                           figures[f"sensitivity_down_op_{which}_b{band}"])
            else:
                edge = "bottom" if which == "start" else "top"
                sens = max(figures[f"sensitivity_up_{edge}_b{band}"],
                           figures[f"sensitivity_down_{edge}_b{band}"])
            ends.append((band, which, figures[key], swing, sens))
    return ends


def test_sensitivity_falling_with_swing_is_worst_where_the_top_band_starts(tmp_path):
    figures, log = run_deck(tmp_path, f0=600)
    # every band reaches the stretch: band 0 ends at the window's top (600 MHz), the others inside
    ends = operating_ends(figures)
    assert {(band, which) for band, which, *_ in ends} == {(b, w) for b in range(4) for w in ("start", "end")}
    for band, which, mhz, swing, sens in ends:
        assert sens == pytest.approx(k_at(swing), rel=0.02)
        if which == "start":
            assert 0.95 * OP_LOW * 0.99 <= mhz <= OP_LOW * 1.01
        elif band == 0:
            assert mhz == pytest.approx(600, rel=0.01) and swing == pytest.approx(VS_MAX, abs=1e-3)
        else:
            assert OP_HIGH * 0.99 <= mhz <= 1.05 * OP_HIGH * 1.01
    # the window's figure is its bottom, k(0.45) = 1.036; the stretch's is band 3's start, near 0.75
    assert figures["supply_sensitivity"] == pytest.approx(k_at(VS_MIN), rel=0.02)
    worst = max(ends, key=lambda end: end[4])
    assert worst[:2] == (3, "start")
    assert figures["supply_sensitivity_operating"] == pytest.approx(worst[4], rel=1e-4)
    assert 0.70 < figures["supply_sensitivity_operating"] < 0.80


def test_sensitivity_rising_with_swing_is_worst_where_the_bottom_band_ends(tmp_path):
    kw = dict(kbase=0.1, kslope=4.0, kref=VS_MIN)
    figures, log = run_deck(tmp_path, f0=800, **kw)
    ends = operating_ends(figures)
    for band, which, mhz, swing, sens in ends:
        assert sens == pytest.approx(k_at(swing, **kw), rel=0.02)
    # band 0 runs 71.7 to 800 MHz, so its stretch ends inside the window near 0.665 V
    worst = max(ends, key=lambda end: end[4])
    assert worst[:2] == (0, "end")
    assert OP_HIGH * 0.99 <= worst[2] <= 1.05 * OP_HIGH * 1.01
    assert figures["supply_sensitivity_operating"] == pytest.approx(worst[4], rel=1e-4)
    assert 0.93 < figures["supply_sensitivity_operating"] < 0.99
    assert figures["supply_sensitivity"] == pytest.approx(k_at(VS_MAX, **kw), rel=0.02)


def test_a_ring_below_the_stretch_withholds_the_operating_figure(tmp_path):
    # band 3 tops out at 100 x 1.35^3 = 246 MHz
    figures, log = run_deck(tmp_path, f0=100)
    assert "supply_sensitivity" in figures
    assert "supply_sensitivity_operating" not in figures
    assert "no band reaches the operating stretch" in log


def test_a_band_that_does_not_run_withholds_every_summary_figure(tmp_path):
    figures, log = run_deck(tmp_path, f0=600, dead=1)
    assert "band 1 chain 1 gave no frequency" in log
    assert "supply_sensitivity" not in figures
    assert "supply_sensitivity_operating" not in figures


def test_a_missing_netlist_prints_no_figure(tmp_path):
    figures, log = run_deck(tmp_path, f0=600, netlist=False)
    assert "supply_sensitivity" not in figures
    assert "supply_sensitivity_operating" not in figures
