"""Logic bench: Yosys check, Icarus reset test and the closed-loop cases of culsbpll_ctrl."""

import argparse
import copy
import glob
import json
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import harness  # noqa: E402
from model import tuning  # noqa: E402
import reset  # noqa: E402
from harness import REFERENCE_PERIOD_S, ctrl_word  # noqa: E402

WINDOW = 32
MARGIN = 5
TARGET = WINDOW + MARGIN
BIAS_CYCLES = 64
ACQUIRE_WINDOWS = 24
COLD_START_LIMIT_US = 20.0
COLD_START_RUN_US = 25.0
STUCK_PHASES = [index / 8 for index in range(8)]
DEFAULT_PARAMS = "tests/cases/logic_*.json"


# Reference band from the model's own curves

def search_counts(params, ratio_code, model):
    """Count each band would give in one window, with vctrl held at the preset level."""
    loop_type, controls_type, parameters = harness.load_model(model)
    params = parameters(harness.parameter_data(params))
    counts = []
    for band in range(4):
        loop = loop_type(params, start="power_up")
        rises = []
        for cycle in range(BIAS_CYCLES + 5 * WINDOW):
            controls = controls_type(en=1, preset=1, pump_en=0, band=band, ratio=ratio_code,
                                     rstb=int(cycle >= BIAS_CYCLES))
            edges = loop.advance(controls)
            if cycle >= BIAS_CYCLES + WINDOW:
                rises += [time for time, level in edges if level]
        if len(rises) >= 2:
            frequency = (len(rises) - 1) / (rises[-1] - rises[0])
            counts.append(frequency * WINDOW * REFERENCE_PERIOD_S)
        else:
            counts.append(len(rises) / 4)
    return counts


def expected_bands(counts, target=TARGET):
    """Every answer the search may give: the lowest accepted band, or CAL_FAIL.

    A count within one of the target may read either way, so both answers stand for it."""
    answers = set()
    undecided = [band for band, count in enumerate(counts) if abs(count - target) < 1.0]
    for choice in range(2 ** len(undecided)):
        accepted = [count >= target for count in counts]
        for bit, band in enumerate(undecided):
            accepted[band] = bool(choice >> bit & 1)
        answers.add(next((band for band in range(4) if accepted[band]), "CAL_FAIL"))
    return answers


# Checks on any trace

def runs(values):
    start = 0
    for index in range(1, len(values) + 1):
        if index == len(values) or values[index] != values[start]:
            yield values[start], start, index
            start = index


def invariant_misses(trace):
    misses = []
    ratio, rstb, state = trace["ratio"], trace["rstb"], trace["state"]
    for index in range(1, len(ratio)):
        if ratio[index] != ratio[index - 1] and (rstb[index] or rstb[index - 1]):
            misses.append(f"ratio changed at cycle {index} with rstb high around it")
            break
    for value, start, stop in runs(state):
        if value == "BIAS" and stop < len(state) and state[stop] in ("SEARCH", "ACQUIRE") \
                and stop - start != BIAS_CYCLES:
            misses.append(f"BIAS lasted {stop - start} cycles from cycle {start}")
    for index, locked in enumerate(trace["locked"]):
        if locked and (not trace["pump_en"][index] or trace["preset"][index] or not rstb[index]):
            misses.append(f"locked with pump_en, preset or rstb wrong at cycle {index}")
            break
    return misses


def first_index(values, predicate, start=0):
    return next((index for index in range(start, len(values)) if predicate(values[index])), None)


def band_at_search_end(trace):
    """Band in use as the search ends, or CAL_FAIL."""
    states = trace["state"]
    begin = first_index(states, lambda state: state == "SEARCH")
    if begin is None:
        return None
    end = first_index(states, lambda state: state != "SEARCH", begin)
    if end is None:
        return None
    if states[end] == "CAL_FAIL":
        return "CAL_FAIL"
    return trace["band"][end] if states[end] == "ACQUIRE" else None


# Cases

class Case:
    def __init__(self, name, run):
        self.name = name
        self.run = run


def enable_steps(ratio_code, lockcfg=None, **fields):
    steps = []
    if lockcfg is not None:
        steps.append({"op": "write", "address": 3, "data": lockcfg})
    steps.append({"op": "write", "address": 0, "data": ctrl_word(1, ratio_code, **fields)})
    return steps


def cold_start_case(params, ratio_code, model, answers):
    def run(workdir, build):
        result = harness.cold_start(params, ratio_code, run_us=COLD_START_RUN_US, workdir=workdir,
                                    model=model, build=build)
        misses = []
        if answers == {"CAL_FAIL"}:
            if not result["cal_fail"] or result["locked"]:
                misses.append("expected CAL_FAIL")
        else:
            if result["band"] not in answers:
                misses.append(f"band {result['band']}, expected {sorted(answers, key=str)}")
            if not result["locked"]:
                misses.append("not locked at the end")
            if result["cold_start_us"] > COLD_START_LIMIT_US:
                misses.append(f"cold start {result['cold_start_us']:.2f} us")
        return misses, f"cold_start_us {result['cold_start_us']:.2f}, band {result['band']}"
    return run


def search_case(params, model, by_band, answer, lockcfg=None):
    def run(workdir, build):
        steps = enable_steps(2, lockcfg)
        steps.insert(0, {"op": "override", "by_band": by_band, "search_only": True})
        window = 16 << (lockcfg & 3) if lockcfg is not None else WINDOW
        steps.append({"op": "run_to", "us": 2 + 6 * window * REFERENCE_PERIOD_S * 1e6})
        results = harness.run_scenario(params, steps, workdir, model=model, build=build)
        trace = results["trace"]
        chosen = band_at_search_end(trace)
        misses = invariant_misses(trace)
        if chosen != answer:
            misses.append(f"search gave {chosen}, expected {answer}")
        return misses, f"search gave {chosen}"
    return run


def stuck_case(params, model, ratio_to_ref, phase):
    def run(workdir, build):
        steps = enable_steps(2)
        steps += [{"op": "until", "output": "pump_en", "value": 1, "max_us": 8},
                  {"op": "override", "ratio_to_ref": ratio_to_ref, "phase": phase, "model": False},
                  {"op": "run", "us": ACQUIRE_WINDOWS * WINDOW * REFERENCE_PERIOD_S * 1e6 + 1}]
        results = harness.run_scenario(params, steps, workdir, model=model, build=build)
        trace = results["trace"]
        misses = invariant_misses(trace)
        if any(trace["locked"]):
            misses.append("locked went high")
        start = first_index(trace["state"], lambda state: state == "ACQUIRE")
        end = first_index(trace["state"], lambda state: state == "CAL_FAIL")
        if start is None or end is None:
            misses.append("no ACQUIRE timeout to CAL_FAIL")
        elif end - start != ACQUIRE_WINDOWS * WINDOW:
            misses.append(f"ACQUIRE lasted {end - start} cycles")
        return misses, "locked stayed low" if not any(trace["locked"]) else "locked"
    return run


def straddle_case(params, model, straddle_ps):
    def run(workdir, build):
        result = harness.cold_start(params, 2, run_us=COLD_START_RUN_US, workdir=workdir, model=model,
                                    steps_before=[{"op": "straddle", "ps": straddle_ps}], build=build)
        misses = []
        if not result["locked"] or result["cold_start_us"] > COLD_START_LIMIT_US:
            misses.append(f"cold start {result['cold_start_us']:.2f} us, locked {result['locked']}")
        return misses, f"cold_start_us {result['cold_start_us']:.2f}"
    return run


def gap_params(params):
    """The fit with bands re-scaled so that 600 MHz falls between band 0's reach less the margin
    and band 1's bottom: band 0 reaches 1.10 of the target at the preset swing and band 1 runs
    1.04 of it at vs_min."""
    data = copy.deepcopy(params)
    target = 12 * data["reference_hz"]
    swing_top, swing_bottom = data["preset"]["swing_v"], data["window"]["vs_min"]

    def scaled(band, swing, frequency):
        item = data["bands"][band]
        item["gain"] *= frequency / float(tuning.frequency(swing, item["gain"], item["threshold"], item["alpha"]))

    scaled(0, swing_top, 1.10 * target)
    for band, share in ((1, 1.04), (2, 1.04 * 1.3), (3, 1.04 * 1.7)):
        scaled(band, swing_bottom, share * target)
    return data


def gap_case(params, model):
    def run(workdir, build):
        steps = [{"op": "write", "address": 0, "data": ctrl_word(1, 2)}, {"op": "run_to", "us": 24}]
        trace = harness.run_scenario(gap_params(params), steps, workdir, model=model, build=build)["trace"]
        misses = invariant_misses(trace)
        chosen = band_at_search_end(trace)
        if chosen != 1:
            misses.append(f"search gave {chosen}, expected 1")
        if any(trace["locked"]):
            misses.append("locked went high below the window")
        if not trace["cal_fail"][-1]:
            misses.append("no CAL_FAIL")
        return misses, f"search gave {chosen}, cal_fail {trace['cal_fail'][-1]}"
    return run


def ratio_pairs_case(params, model):
    # 8 to 10 to 12 to 8 to 12 to 10 to 8 writes every ordered pair once
    sequence = [1, 2, 0, 2, 1, 0]

    def run(workdir, build):
        steps = enable_steps(0)
        steps.append({"op": "until", "output": "locked", "value": 1, "max_us": 30})
        for code in sequence:
            steps += [{"op": "run", "us": 1},
                      {"op": "write", "address": 0, "data": ctrl_word(1, code)},
                      {"op": "until", "output": "locked", "value": 1, "max_us": 30}]
        steps.append({"op": "run", "us": 1})
        results = harness.run_scenario(params, steps, workdir, model=model, build=build)
        trace = results["trace"]
        misses = invariant_misses(trace)
        relocks = []
        writes = [write for write in results["writes"] if write["address"] == 0][1:]
        for write, code in zip(writes, sequence):
            cycle = write["cycle"]
            if not trace["locked"][cycle - 1]:
                misses.append(f"not locked before writing ratio code {code}")
            if trace["locked"][cycle] or trace["state"][cycle] != "BIAS":
                misses.append(f"writing ratio code {code} left {trace['state'][cycle]}")
            relock = first_index(trace["locked"], bool, cycle)
            if relock is None:
                misses.append(f"no relock at ratio code {code}")
                continue
            relocks.append((relock - cycle) * REFERENCE_PERIOD_S * 1e6)
            if trace["ratio"][relock] != code:
                misses.append(f"relocked with ratio {trace['ratio'][relock]}, expected {code}")
            if relocks[-1] > COLD_START_LIMIT_US:
                misses.append(f"relock at ratio code {code} took {relocks[-1]:.2f} us")
        if len(writes) != len(sequence):
            misses.append("not every ratio was written")
        return misses, "relock " + ", ".join(f"{time:.1f}" for time in relocks) + " us"
    return run


def ratio_code_3_case(params, model):
    def run(workdir, build):
        steps = enable_steps(2)
        steps += [{"op": "until", "output": "locked", "value": 1, "max_us": 30},
                  {"op": "run", "us": 1},
                  {"op": "write", "address": 0, "data": ctrl_word(1, 3)},
                  {"op": "run", "us": 2},
                  {"op": "read", "address": 1, "name": "after_illegal"},
                  {"op": "read", "address": 0, "name": "ctrl_after_illegal"},
                  {"op": "write", "address": 0, "data": ctrl_word(1, 2)},
                  {"op": "run", "us": 1},
                  {"op": "read", "address": 1, "name": "after_legal"}]
        results = harness.run_scenario(params, steps, workdir, model=model, build=build)
        trace, reads = results["trace"], results["reads"]
        misses = invariant_misses(trace)
        write = results["writes"][1]["cycle"]
        if not all(trace["locked"][write - 1:]):
            misses.append("locked dropped after writing ratio code 3")
        if any(ratio != 2 for ratio in trace["ratio"][write - 1:]):
            misses.append("ratio output moved")
        if not reads["after_illegal"] & 0x08:
            misses.append("ratio_error not set")
        if reads["ctrl_after_illegal"] >> 1 & 3 != 2:
            misses.append("CTRL ratio field changed")
        if reads["after_legal"] & 0x08:
            misses.append("ratio_error not cleared by a legal write")
        return misses, f"STATUS {reads['after_illegal']:#04x} then {reads['after_legal']:#04x}"
    return run


def loss_case(params, model, restart_on_loss):
    def run(workdir, build):
        steps = enable_steps(2, restart_on_loss=restart_on_loss)
        steps += [{"op": "until", "output": "locked", "value": 1, "max_us": 30},
                  {"op": "run", "us": 1},
                  {"op": "override", "ratio_to_ref": 1.03},
                  {"op": "until", "output": "locked", "value": 0, "max_us": 10},
                  {"op": "override", "off": True},
                  {"op": "until", "output": "locked", "value": 1, "max_us": 30},
                  {"op": "run", "us": 1},
                  {"op": "read", "address": 1, "name": "lost"},
                  {"op": "write", "address": 1, "data": 0x04},
                  {"op": "read", "address": 1, "name": "cleared"}]
        results = harness.run_scenario(params, steps, workdir, model=model, build=build)
        trace, reads = results["trace"], results["reads"]
        misses = invariant_misses(trace)
        locked_at = first_index(trace["locked"], bool)
        lost_at = first_index(trace["locked"], lambda value: not value, locked_at or 0)
        if locked_at is None or lost_at is None:
            return misses + ["no lock followed by a loss"], ""
        relock = first_index(trace["locked"], bool, lost_at)
        states = set(trace["state"][lost_at:relock])
        if restart_on_loss and "BIAS" not in states:
            misses.append("no restart from BIAS after the loss")
        if not restart_on_loss and states != {"ACQUIRE"}:
            misses.append(f"states {sorted(states)} after the loss, expected ACQUIRE alone")
        if relock is None:
            misses.append("no relock")
        if not reads["lost"] & 0x04:
            misses.append("lost not set")
        if reads["cleared"] & 0x04:
            misses.append("lost not cleared by writing 1")
        relock_us = (relock - lost_at) * REFERENCE_PERIOD_S * 1e6 if relock else float("nan")
        return misses, f"states after loss {sorted(states)}, relock {relock_us:.1f} us"
    return run


def manual_case(params, model, band):
    def run(workdir, build):
        steps = enable_steps(2, manual_band=1, band=band)
        steps.append({"op": "run_to", "us": 30})
        results = harness.run_scenario(params, steps, workdir, model=model, build=build)
        trace = results["trace"]
        misses = invariant_misses(trace)
        if "SEARCH" in trace["state"]:
            misses.append("searched in manual mode")
        bias = first_index(trace["state"], lambda state: state == "BIAS")
        if any(value != band for value in trace["band"][bias:]):
            misses.append("band left the manual value")
        if not trace["locked"][-1]:
            misses.append("not locked at the end")
        return misses, f"band {trace['band'][-1]}, locked {trace['locked'][-1]}"
    return run


def build_cases(param_files, model):
    cases = []
    nominal = None
    # The typical fit, where named, carries the cases that need a loop that locks
    param_files = sorted(param_files, key=lambda path: "tt" not in Path(path).stem)
    for path in param_files:
        params = json.loads(Path(path).read_text())
        label = Path(path).stem
        for ratio_code in (0, 1, 2):
            answers = expected_bands(search_counts(params, ratio_code, model))
            cases.append(Case(f"cold_start_{label}_n{harness.RATIO_CODES[ratio_code]}",
                              cold_start_case(params, ratio_code, model, answers)))
            if nominal is None and len(answers) == 1 and "CAL_FAIL" not in answers and ratio_code == 2:
                nominal = (label, params, min(answers))
    if nominal is None:
        raise harness.HarnessError("no case file locks at ratio 12, so the other cases have no loop")
    label, params, band = nominal

    # Search patterns as fb per ref cycle in bands 0 to 3, against the default target of 37 in 32
    patterns = {
        "search_band0": ([1.30, 1.60, 2.00, 2.50], 0),
        "search_band1": ([1.00, 1.30, 1.70, 2.20], 1),
        "search_band2": ([0.70, 1.00, 1.30, 1.70], 2),
        "search_band3": ([0.50, 0.70, 1.00, 1.30], 3),
        "search_top_short": ([0.40, 0.60, 0.80, 1.00], "CAL_FAIL"),
        "search_inside_margin": ([0.90, 1.09, 1.25, 1.60], 2),
        "search_top_inside_margin": ([0.50, 0.70, 0.90, 1.10], "CAL_FAIL"),
    }
    for name, (by_band, answer) in patterns.items():
        cases.append(Case(name, search_case(params, model, by_band, answer)))

    # A 128-cycle window with the default margin field needs 148 counts, so band 1 at 1.14 is refused
    cases.append(Case("search_margin_scales", search_case(params, model, [1.00, 1.14, 1.20, 1.50], 2,
                                                          lockcfg=0x17)))

    for phase in STUCK_PHASES:
        cases.append(Case(f"stuck_slow_phase{phase:.3f}", stuck_case(params, model, 0.985, phase)))
    cases.append(Case("acquire_timeout_fast", stuck_case(params, model, 1.30, 0.0)))
    cases.append(Case("acquire_timeout_dead", stuck_case(params, model, 0.0, 0.0)))
    cases.append(Case("straddle_100ps", straddle_case(params, model, 100)))
    cases.append(Case("band_gap", gap_case(params, model)))
    cases.append(Case("ratio_pairs", ratio_pairs_case(params, model)))
    cases.append(Case("ratio_code_3", ratio_code_3_case(params, model)))
    cases.append(Case("loss_restart", loss_case(params, model, 1)))
    cases.append(Case("loss_acquire", loss_case(params, model, 0)))
    cases.append(Case(f"manual_band{band}", manual_case(params, model, band)))
    return cases


def run_case(case, workdir, build):
    try:
        misses, detail = case.run(workdir / case.name, build)
    except Exception as error:  # a case that can't run is a failure
        misses, detail = [f"{type(error).__name__}: {error}"], traceback.format_exc(limit=3)
    return case.name, misses, detail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", nargs="*", help="loop parameter case files")
    parser.add_argument("--model", default="model.loop")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--workdir", default="build/logic/bench")
    parser.add_argument("--only", help="run the cases whose name contains this")
    arguments = parser.parse_args()
    workdir = Path(arguments.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    status = 0

    # Reset test and synthesis
    try:
        print(f"reset_unknowns = {reset.reset_unknowns(workdir / 'reset')}")
    except reset.CheckError as error:
        print(f"reset test failed to run: {error}")
        status = 1
    failures = 0
    try:
        cells = reset.synth_cells(workdir)
        print(f"PASS synthesis: {cells} cells, no latch")
    except reset.CheckError as error:
        print(f"FAIL synthesis: {error}")
        failures += 1

    # Closed-loop cases
    files = arguments.params if arguments.params else sorted(glob.glob(str(harness.ROOT / DEFAULT_PARAMS)))
    try:
        if not files:
            raise harness.HarnessError(f"no loop parameter files ({DEFAULT_PARAMS})")
        cases = build_cases(files, arguments.model)
    except Exception as error:  # no cases means the bench could not run
        print(f"FAIL cases: {type(error).__name__}: {error}")
        print(f"failures = {failures + 1}")
        return 1
    if arguments.only:
        cases = [case for case in cases if arguments.only in case.name]

    # One compiled RTL serves every case
    build = workdir / "sim_build"
    try:
        harness.build_rtl(build)
    except (RuntimeError, SystemExit, OSError) as error:
        print(f"FAIL cases: the RTL did not compile for cocotb: {error}")
        print(f"failures = {failures + 1}")
        return 1
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        outcomes = list(pool.map(lambda case: run_case(case, workdir, build), cases))
    for name, misses, detail in outcomes:
        if misses:
            failures += 1
            print(f"FAIL {name}: {'; '.join(misses)} ({detail.strip()})")
        else:
            print(f"PASS {name}: {detail}")
    print(f"failures = {failures}")
    return status


if __name__ == "__main__":
    sys.exit(main())
