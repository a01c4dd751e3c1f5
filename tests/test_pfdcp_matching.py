"""pfdcp's pump figures, run through ngspice on ratios with a known answer."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(pump_error_pct|updn_error_pct) = (\S+)$", re.MULTILINE)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def pump_block():
    """The deck's lines from the error vector to the printed figures."""
    lines = (ROOT / "benches" / "pfdcp.sp").read_text().splitlines()
    first = lines.index("let errors = vector(28)")
    last = next(k for k, line in enumerate(lines) if line.startswith('echo "updn_error_pct'))
    return [line for line in lines[first:last + 1] if "unit_ua" not in line and "stage_ua" not in line]


def figures(up, dn, tmp_path):
    """Run the block on twelve up and dn ratios (three places in each band)."""
    setup = []
    for name, values in (("up_ratio", up), ("dn_ratio", dn)):
        if values is not None:
            setup.append(f"let {name} = vector({len(values)})")
            setup += [f"let {name}[{k}] = {value}" for k, value in enumerate(values)]
    deck = ["* pump figures", ".control", *setup, *pump_block(), ".endc", ".end"]
    path = tmp_path / "figures.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def test_matching_reads_the_largest_up_against_dn(tmp_path):
    up = [1.0] * 12
    dn = [1.0] * 12
    dn[7] = 1.0 / 1.025
    printed = figures(up, dn, tmp_path)
    assert printed["updn_error_pct"] == pytest.approx(2.5, abs=1e-3)
    assert printed["pump_error_pct"] == pytest.approx(2.5, abs=1e-3)


def test_matching_ignores_a_window_slope_shared_by_up_and_dn(tmp_path):
    up = [0.9, 1.0, 1.15] * 4
    dn = [value * 0.98 for value in up]
    printed = figures(up, dn, tmp_path)
    assert printed["updn_error_pct"] == pytest.approx(100 * (1 / 0.98 - 1), abs=1e-3)
    assert printed["pump_error_pct"] == pytest.approx(15.0, abs=1e-3)


def test_matching_counts_a_short_dn_and_a_short_up_alike(tmp_path):
    up = [1.0] * 12
    dn = [1.0] * 12
    up[11] = 0.95
    assert figures(up, dn, tmp_path)["updn_error_pct"] == pytest.approx(5.0, abs=1e-3)


def test_missing_dn_ratios_fail_the_row(tmp_path):
    printed = figures([1.0] * 12, None, tmp_path)
    assert printed.get("updn_error_pct", float("inf")) > 3
