"""pfdcp's lock swing and lock share, run through ngspice on values with a known answer."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(lock_share|lock_swing) = (\S+)$", re.MULTILINE)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def block(first, last):
    """The deck's lines from the one starting with first to the next starting with last."""
    lines = [line.strip() for line in (ROOT / "benches" / "pfdcp.sp").read_text().splitlines()]
    start = next(k for k, line in enumerate(lines) if line.startswith(first))
    end = next(k for k in range(start, len(lines)) if lines[k].startswith(last))
    return lines[start:end + 1]


def run(setup, lines, tmp_path):
    deck = ["* pfdcp block", ".control", *setup, *lines, ".endc", ".end"]
    path = tmp_path / "block.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def lock_swing(tmp_path, ring_swing, ring_freq, top_freq, ratio=12):
    setup = [f"set ratio = {ratio}", f"set ring_swing = {ring_swing}", f"set ring_freq = {ring_freq}",
             f"set top_freq = {top_freq}", "set vs_low = 0.45", "set vs_high = 0.684"]
    lines = block("* lock swing:", "set lock_swing = $&lock_swing") + ['echo "lock_swing = $lock_swing"']
    return run(setup, lines, tmp_path)["lock_swing"]


def test_lock_swing_is_interpolated_towards_the_band_top(tmp_path):
    # 550 MHz at 0.6 V and 700 MHz at the window's top put 600 MHz a third of the way up
    assert lock_swing(tmp_path, 0.6, 550e6, 700e6) == pytest.approx(0.6 + 0.084 / 3, abs=1e-5)
    # a guess above the target moves the swing down
    assert lock_swing(tmp_path, 0.6, 650e6, 700e6) == pytest.approx(0.6 - 0.084, abs=1e-5)
    assert lock_swing(tmp_path, 0.6, 550e6, 700e6, ratio=8) == pytest.approx(0.6 - 150e6 * 0.084 / 150e6, abs=1e-5)


def test_lock_swing_outside_the_window_or_from_a_falling_curve_is_refused(tmp_path):
    assert lock_swing(tmp_path, 0.5, 200e6, 300e6) == -1
    assert lock_swing(tmp_path, 0.6, 750e6, 700e6) == -1


def share(tmp_path, sizes, sampled=0):
    setup = [f"set sampled = {sampled}", "set sizes = ( " + " ".join(str(size) for size in sizes) + " )"]
    lines = block("* lock share:", 'echo "lock_share')
    lines += ["end", "end"]
    return run(setup, lines, tmp_path).get("lock_share")


def test_share_reads_the_largest_of_each_group_in_either_order(tmp_path):
    assert share(tmp_path, [40, 60, 30, 35, 20]) == pytest.approx(35 / 60)
    assert share(tmp_path, [60, 40, 20, 30, 35]) == pytest.approx(35 / 60)
    assert share(tmp_path, [30, 30, 60, 20, 10]) == pytest.approx(2.0)


def test_share_needs_all_five_points_and_a_nominal_run(tmp_path):
    assert share(tmp_path, [40, 60]) is None
    assert share(tmp_path, [40, 60, 30, 35]) is None
    assert share(tmp_path, [40, 60, 30, 35, 20], sampled=1) is None
