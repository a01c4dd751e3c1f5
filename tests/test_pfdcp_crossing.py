"""pfdcp's zero-charge step, run through ngspice on charges with a known crossing."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LABEL = "* zero charge between neighbours"
RESULT = re.compile(r"^(found|pass|middle|crossing) = (\S+)$", re.MULTILINE)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def crossing_block():
    """The deck's lines from the zero-charge label to the end of its branch."""
    lines = (ROOT / "benches" / "pfdcp.sp").read_text().splitlines()
    first = next(k for k, line in enumerate(lines) if line.strip().startswith(LABEL))
    indent = len(lines[first]) - len(lines[first].lstrip())
    block = []
    for line in lines[first:]:
        if line.strip() and len(line) - len(line.lstrip()) < indent:
            break
        block.append(line)
    return block


def step(offsets_ps, charges, tmp_path, middle_ps=-50.0):
    """Run the block on three offsets and charges; returns found, pass, middle and crossing in ps."""
    setup = ["set found = 0", "set pass = 0", f"set middle = {middle_ps}e-12"]
    for name, values in (("offsets", offsets_ps and [value * 1e-12 for value in offsets_ps]), ("charges", charges)):
        if values is not None:
            setup.append(f"let {name} = vector(3)")
            setup += [f"let {name}[{k}] = {value}" for k, value in enumerate(values)]
    report = ['echo "found = $found"', 'echo "pass = $pass"', 'echo "middle = $middle"',
              "let value = crossing*1e12", 'echo "crossing = $&value"']
    deck = ["* zero charge step", ".control", *setup, *crossing_block(), *report, ".endc", ".end"]
    path = tmp_path / "step.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    values = {}
    for name, value in RESULT.findall(result.stdout):
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = value
    return values


def linear(offsets_ps, zero_ps, slope=-2e-18):
    """Charge falling 2 aC a ps of offset, zero at zero_ps."""
    return [slope * (offset - zero_ps) for offset in offsets_ps]


def test_bracketed_crossing_is_interpolated(tmp_path):
    offsets = [-90.0, -50.0, -10.0]
    printed = step(offsets, linear(offsets, -65.0), tmp_path)
    assert printed["found"] == 1
    assert printed["crossing"] == pytest.approx(-65.0, abs=0.01)
    # the next point starts on this crossing
    assert printed["middle"] == pytest.approx(-65e-12, abs=1e-14)


def test_crossing_between_the_upper_pair(tmp_path):
    offsets = [-90.0, -50.0, -10.0]
    printed = step(offsets, linear(offsets, -20.0), tmp_path)
    assert printed["found"] == 1
    assert printed["crossing"] == pytest.approx(-20.0, abs=0.01)


@pytest.mark.parametrize("zero_ps", [-65.0, 70.0])
def test_unbracketed_pass_centres_the_next_on_the_extrapolated_crossing(zero_ps, tmp_path):
    # the measured offsets sit 30 ps later than the placed ones
    offsets = [-60.0, -20.0, 20.0]
    printed = step(offsets, linear(offsets, zero_ps), tmp_path)
    assert printed["found"] == 0
    assert printed["pass"] == 1
    assert printed["middle"] == pytest.approx((-50.0 + zero_ps + 20.0) * 1e-12, abs=1e-14)


def test_far_crossing_moves_the_next_pass_at_most_240_ps(tmp_path):
    offsets = [-40.0, 0.0, 40.0]
    printed = step(offsets, linear(offsets, -700.0), tmp_path)
    assert printed["found"] == 0
    assert printed["middle"] == pytest.approx(-290e-12, abs=1e-14)


def test_charge_rising_with_offset_ends_the_search(tmp_path):
    offsets = [-40.0, 0.0, 40.0]
    printed = step(offsets, linear(offsets, -100.0, slope=2e-18), tmp_path)
    assert printed["found"] == 0
    assert printed["pass"] == 9


def test_missing_offsets_find_no_crossing(tmp_path):
    printed = step(None, [1e-16, -1e-16, -3e-16], tmp_path)
    assert printed.get("found", 0) == 0


def test_offsets_out_of_order_find_no_crossing(tmp_path):
    offsets = [-10.0, -50.0, -90.0]
    printed = step(offsets, [1e-16, -1e-16, -3e-16], tmp_path)
    assert printed["found"] == 0
    assert printed["pass"] == 9
