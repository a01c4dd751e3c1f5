"""The flow script's reading of the final ORFS report and the router's log."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def read(report, route_log="route.log", gray="gray_met.rpt"):
    run = subprocess.run(
        ["tclsh", str(ROOT / "flow" / "flow.tcl"), str(CASES / report), str(CASES / route_log),
         str(CASES / gray)],
        capture_output=True, text=True, timeout=30,
    )
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return run.returncode, figures, run.stderr


def test_known_report():
    status, figures, _ = read("finish_met.rpt")
    assert status == 0
    # worst of three path groups in each section, not the first, and nothing from later sections
    assert figures == {"setup_slack_ns": 1.64, "hold_slack_ns": 0.11, "route_violations": 0,
                       "gray_slack_ns": 2.9414}


def test_negative_setup_keeps_its_sign():
    status, figures, _ = read("finish_violated.rpt")
    assert status == 0
    assert figures["setup_slack_ns"] == -0.35
    assert figures["hold_slack_ns"] == 0.11


@pytest.mark.parametrize("report", ["finish_slow_first.rpt", "finish_fast_first.rpt"])
def test_worst_corner_in_either_order(report):
    status, figures, _ = read(report)
    assert status == 0
    assert figures["setup_slack_ns"] == 1.64  # slow
    assert figures["hold_slack_ns"] == 0.11  # fast


def test_last_router_count_counts():
    assert read("finish_met.rpt", "route.log")[1]["route_violations"] == 0
    assert read("finish_met.rpt", "route_rerouted.log")[1]["route_violations"] == 2


@pytest.mark.parametrize("gray", ["gray_worst_first.rpt", "gray_met.rpt", "gray_worst_last.rpt"])
def test_gray_worst_endpoint_in_any_place(gray):
    status, figures, _ = read("finish_met.rpt", gray=gray)
    assert status == 0
    assert figures["gray_slack_ns"] == 2.9414


def test_negative_gray_slack_keeps_its_sign():
    status, figures, _ = read("finish_met.rpt", gray="gray_violated.rpt")
    assert status == 0
    assert figures["gray_slack_ns"] == -0.215


@pytest.mark.parametrize("gray, message", [
    ("missing.rpt", "missing"),
    ("gray_short.rpt", "times 9 of its 10 endpoints"),
    ("gray_no_count.rpt", "no count of endpoints"),
    ("gray_zero.rpt", "no count of endpoints"),
    ("gray_garbled.rpt", "unparsed line"),
    ("gray_twice.rpt", "twice"),
])
def test_bad_gray_report_fails(gray, message):
    status, figures, errors = read("finish_met.rpt", gray=gray)
    assert status != 0
    assert message in errors
    assert not figures


@pytest.mark.parametrize("report, route_log, message", [
    ("missing.rpt", "route.log", "missing"),
    ("finish_met.rpt", "missing.log", "missing"),
    ("finish_truncated.rpt", "route.log", "-path_delay max"),
    ("finish_rounded.rpt", "route.log", "marked VIOLATED"),
    ("finish_one_corner.rpt", "route.log", "no fast corner"),
    ("finish_met.rpt", "route_garbled.log", "no violation count"),
])
def test_bad_input_fails(report, route_log, message):
    status, figures, errors = read(report, route_log)
    assert status != 0
    assert message in errors
    assert not figures
