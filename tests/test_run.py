"""Loop bench deck: the divider's select lines follow the ratio."""

import pytest

from model import run


@pytest.fixture
def corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    return {"header": header, "netlist": netlist, "vdd": 1.2}


@pytest.mark.parametrize("ratio, sel0, sel1", [(8, 0.0, 0.0), (10, 1.2, 0.0), (12, 0.0, 1.2)])
def test_select_lines_follow_the_ratio(corner, ratio, sel0, sel1):
    lines = run.loop_deck(corner, 1, 0.5, 1e-9, 2e-8, 5e-8, 3e-11, ratio=ratio).splitlines()
    assert f"vsel0_src sel0_src 0 {sel0}" in lines
    assert f"vsel1_src sel1_src 0 {sel1}" in lines


def test_select_lines_default_to_ratio_12(corner):
    assert run.loop_deck(corner, 1, 0.5, 1e-9, 2e-8, 5e-8, 3e-11) == \
        run.loop_deck(corner, 1, 0.5, 1e-9, 2e-8, 5e-8, 3e-11, ratio=12)


def test_unknown_ratio_fails(corner):
    with pytest.raises(KeyError):
        run.loop_deck(corner, 1, 0.5, 1e-9, 2e-8, 5e-8, 3e-11, ratio=9)
