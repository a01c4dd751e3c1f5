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


def test_the_first_ratio_runs_until_lock_and_the_others_the_usual_length():
    assert run.run_lengths([12, 8]) == {12: run.LOCK_RUN_NS, 8: run.RUN_NS}
    assert run.run_lengths([8, 12]) == {8: run.LOCK_RUN_NS, 12: run.RUN_NS}
    assert run.LOCK_RUN_NS > run.RUN_NS


def test_given_run_lengths_apply_to_all_or_each_ratio():
    assert run.run_lengths([12, 8], [3000.0]) == {12: 3000.0, 8: 3000.0}
    assert run.run_lengths([12, 8], [2000.0, 1000.0]) == {12: 2000.0, 8: 1000.0}
    with pytest.raises(run.ParameterError):
        run.run_lengths([12, 8], [2000.0, 1000.0, 500.0])
    with pytest.raises(run.ParameterError):
        run.run_lengths([12], [-5.0])
