"""The hand-written decks carry the same C1 as the model's block benches."""

import re
from pathlib import Path

import pytest

from model import blocks

ROOT = Path(__file__).resolve().parent.parent
PLATE = re.compile(r"^xc1_(\d+)\s+vdd\s+vctrl\s+cap_cmim\s+w=30u\s+l=60u\s*$", re.IGNORECASE)


def plates(text):
    """The C1 plate numbers of a deck; a C1 line of another shape fails."""
    numbers = []
    for line in text.splitlines():
        if line.lower().startswith("xc1_"):
            match = PLATE.match(line.strip())
            if not match:
                raise ValueError(f"a C1 line of another shape: {line!r}")
            numbers.append(int(match.group(1)))
    return numbers


@pytest.mark.parametrize("deck", ["benches/startup.sp", "spice/culsbpll.spice"])
def test_deck_holds_the_model_c1(deck):
    numbers = plates((ROOT / deck).read_text())
    assert sorted(numbers) == list(range(1, blocks.C1_PLATES + 1))


def test_plates_reads_a_known_count_and_refuses_a_garbled_line():
    assert plates("\n".join(blocks.plates("vdd", "vctrl", 3))) == [1, 2, 3]
    assert plates("* C1\nxc1_2 vdd vctrl cap_cmim w=30u l=60u\nxc1_1 vdd vctrl cap_cmim w=30u l=60u") == [2, 1]
    with pytest.raises(ValueError):
        plates("xc1_1 vdd vctrl cap_cmim w=30u l=30u")
    assert plates("xc2_1 vdd vbp cap_cmim w=30u l=30u") == []


C2_LINE = re.compile(r"^xc2_(\d+)\s+vdd\s+vbp\s+cap_cmim\s+w=30u\s+l=60u\s*$", re.IGNORECASE)


@pytest.mark.parametrize("deck", ["benches/startup.sp", "benches/search.sp", "spice/culsbpll.spice"])
def test_deck_holds_the_model_c2(deck):
    lines = [line.strip() for line in (ROOT / deck).read_text().splitlines() if line.lower().startswith("xc2_")]
    assert all(C2_LINE.match(line) for line in lines)
    assert sorted(int(C2_LINE.match(line).group(1)) for line in lines) == list(range(1, blocks.C2_PLATES + 1))
    assert "\n".join(lines) == blocks.C2


def test_ring_bench_holds_one_plate_of_the_model_c2():
    lines = [line.strip() for line in (ROOT / "benches/ring.sp").read_text().splitlines() if line.lower().startswith("xc2_")]
    assert lines == blocks.C2.splitlines()[:1]
