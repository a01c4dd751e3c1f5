"""Closes culsbpll_ctrl, simulated in Icarus through cocotb, around the loop model."""

import importlib
import json
import math
import random
import subprocess
import sys
from collections import deque
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "culsbpll_ctrl.sv"
TOPLEVEL = "culsbpll_ctrl"
TEST_MODULE = "test_closed_loop"
SCENARIO_VARIABLE = "CULSBPLL_SCENARIO"

REFERENCE_PERIOD_PS = 20_000
REFERENCE_PERIOD_S = REFERENCE_PERIOD_PS * 1e-12
READ_DELAY_PS = 1
PHASE_LIMIT_S = 150e-12
SEED = 20261220
RESET_CYCLES = 2
FIRST_WRITE_CYCLE = 4
SIMULATION_TIMEOUT_S = 900

OUTPUTS = ("en", "preset", "pump_en", "band", "ratio", "rstb", "locked", "cal_fail", "rdata")
CONTROLS = ("en", "preset", "pump_en", "band", "ratio", "rstb")
RATIO_CODES = {0: 8, 1: 10, 2: 12}


class HarnessError(RuntimeError):
    pass


def state_name(outputs):
    """The sequencer's state as its outputs show it."""
    if outputs["cal_fail"]:
        return "CAL_FAIL"
    if not outputs["en"]:
        return "OFF"
    if outputs["locked"]:
        return "LOCKED"
    if outputs["pump_en"]:
        return "ACQUIRE"
    if outputs["rstb"]:
        return "SEARCH"
    return "BIAS"


def ctrl_word(enable=1, ratio_code=2, manual_band=0, band=0, restart_on_loss=0):
    return (enable & 1) | (ratio_code & 3) << 1 | (manual_band & 1) << 3 | (band & 3) << 4 \
        | (restart_on_loss & 1) << 6


# Inside the simulator

class ClosedLoop:
    """One ref period at a time: read the RTL's outputs, advance the model, drive fb."""

    def __init__(self, dut, loop, controls_type, seed=SEED):
        self.dut = dut
        self.loop = loop
        self.controls_type = controls_type
        self.random = random.Random(seed)
        self.cycle_index = 0
        self.first_edge_ps = None
        self.bus = None
        self.outputs = {}
        self.fb_queue = deque()
        self.fb_last_ps = -1
        self.override = None
        self.override_phase = 0.0
        self.model_running = True
        self.straddle_ps = 0
        self.trace = {name: [] for name in ("time_s", "state", "swing_v", "model_band",
                                            "phase_error_s", *OUTPUTS)}
        self.writes = []
        self.events = []

    async def start(self):
        import cocotb
        from cocotb.clock import Clock
        from cocotb.triggers import Event, Timer

        dut = self.dut
        dut.clk.value = 0
        dut.fb.value = 0
        dut.rst_n.value = 0
        self.idle_bus()
        self.fb_event = Event()
        await Timer(1, unit="ns")

        # Edge k of ref is at first_edge_ps + k * 20 ns in the simulator and at k * 20 ns in the model
        start_ps = self.now_ps()
        Clock(dut.clk, REFERENCE_PERIOD_PS, unit="step").start(start_high=False)
        self.first_edge_ps = start_ps + REFERENCE_PERIOD_PS // 2
        cocotb.start_soon(self.drive_fb())

        for _ in range(RESET_CYCLES):
            await self.cycle()
        dut.rst_n.value = 1
        while self.cycle_index < FIRST_WRITE_CYCLE:
            await self.cycle()

    @staticmethod
    def now_ps():
        from cocotb.utils import get_sim_time
        return int(get_sim_time("step"))

    def idle_bus(self):
        self.dut.sel.value = 0
        self.dut.wr.value = 0
        self.dut.addr.value = 0
        self.dut.wdata.value = 0

    def read_outputs(self):
        outputs = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise HarnessError(f"{name} is {value} at ref edge {self.cycle_index}")
            outputs[name] = int(value)
        return outputs

    async def cycle(self):
        from cocotb.triggers import RisingEdge, Timer

        await RisingEdge(self.dut.clk)
        edge_ps = self.first_edge_ps + self.cycle_index * REFERENCE_PERIOD_PS
        if self.now_ps() != edge_ps:
            raise HarnessError(f"ref edge {self.cycle_index} at {self.now_ps()} ps, expected {edge_ps} ps")
        await Timer(READ_DELAY_PS, unit="step")

        outputs = self.read_outputs()
        self.outputs = outputs

        # Bus for the next edge
        if self.bus is None:
            self.idle_bus()
        else:
            select, write, address, data = self.bus
            self.dut.sel.value = select
            self.dut.wr.value = write
            self.dut.addr.value = address
            self.dut.wdata.value = data
            if write:
                self.writes.append({"cycle": self.cycle_index + 1, "address": address, "data": data})
            self.bus = None

        # A scenario may drop the model while synthetic fb stands in for it
        if self.model_running:
            controls = self.controls_type(**{name: outputs[name] for name in CONTROLS})
            edges = self.loop.advance(controls)
        else:
            edges = []
        self.queue_edges(edges)

        self.trace["time_s"].append(self.cycle_index * REFERENCE_PERIOD_S)
        self.trace["state"].append(state_name(outputs))
        for name in OUTPUTS:
            self.trace[name].append(outputs[name])
        self.trace["swing_v"].append(float(self.loop.swing_v))
        self.trace["model_band"].append(int(self.loop.band))
        error = self.loop.phase_error_s
        self.trace["phase_error_s"].append(None if error is None else float(error))
        self.cycle_index += 1

    async def cycles(self, count):
        for _ in range(count):
            await self.cycle()

    async def write(self, address, data):
        self.bus = (1, 1, address, data)
        await self.cycle()

    async def read(self, address):
        self.bus = (1, 0, address, 0)
        await self.cycle()
        await self.cycle()
        return self.outputs["rdata"]

    # fb edges

    def queue_edges(self, edges):
        if self.override is not None:
            ratios, only_search = self.override
            if not only_search or state_name(self.outputs) == "SEARCH":
                edges = self.synthetic_edges(ratios[self.outputs["band"]] if len(ratios) == 4
                                             else ratios[0])
        for time_s, level in edges:
            time_ps = self.first_edge_ps + round(time_s * 1e12)
            if level and self.straddle_ps:
                time_ps = self.straddle(time_ps)
            self.fb_queue.append((time_ps, int(level)))
        self.fb_event.set()

    def straddle(self, time_ps):
        # A rising edge near a ref edge is moved to a random side of it, so that the counter's
        # crossing sees it early or late as a real flip-flop would
        offset = (time_ps - self.first_edge_ps) % REFERENCE_PERIOD_PS
        if offset > REFERENCE_PERIOD_PS // 2:
            offset -= REFERENCE_PERIOD_PS
        if abs(offset) > self.straddle_ps:
            return time_ps
        reference_ps = time_ps - offset
        side = self.random.choice((-1, 1))
        return reference_ps + side * self.random.randint(1, self.straddle_ps)

    def synthetic_edges(self, ratio_to_ref):
        # fb from a ring held at a fixed ratio to ref, in place of the model's edges
        start_s = self.cycle_index * REFERENCE_PERIOD_S
        old = self.override_phase
        new = old + ratio_to_ref
        edges = []
        for boundary in range(math.floor(old * 2) + 1, math.floor(new * 2) + 1):
            time_s = start_s + (boundary / 2 - old) / ratio_to_ref * REFERENCE_PERIOD_S
            edges.append((time_s, 1 if boundary % 2 == 0 else 0))
        self.override_phase = new
        return edges

    async def drive_fb(self):
        from cocotb.triggers import Timer

        while True:
            while not self.fb_queue:
                self.fb_event.clear()
                await self.fb_event.wait()
            time_ps, level = self.fb_queue.popleft()

            # An edge already due goes out at once, and two edges never share a time step
            now = self.now_ps()
            target = max(time_ps, now, self.fb_last_ps + 1)
            if target > now:
                await Timer(target - now, unit="step")
            self.dut.fb.value = level
            self.fb_last_ps = self.now_ps()

    # Scenario steps

    async def until(self, name, value, max_cycles, hold_cycles=0):
        run = 0
        for _ in range(max_cycles):
            await self.cycle()
            run = run + 1 if self.outputs[name] == value else 0
            if run > hold_cycles:
                return True
        return False

    async def step(self, step, reads):
        operation = step["op"]
        if operation == "write":
            await self.write(step["address"], step["data"])
        elif operation == "read":
            reads[step["name"]] = await self.read(step["address"])
        elif operation == "run":
            await self.cycles(cycles_of(step["us"]))
        elif operation == "run_to":
            await self.cycles(cycles_of(step["us"]) - self.cycle_index)
        elif operation == "until":
            met = await self.until(step["output"], step["value"], cycles_of(step["max_us"]),
                                   cycles_of(step.get("hold_us", 0)))
            self.events.append({"until": step["output"], "value": step["value"], "met": met,
                                "cycle": self.cycle_index})
        elif operation == "override":
            if step.get("off"):
                self.override = None
            else:
                ratios = step["by_band"] if "by_band" in step else [step["ratio_to_ref"]]
                self.override = (ratios, step.get("search_only", False))
                self.override_phase = step.get("phase", 0.0)
                self.model_running = step.get("model", True)
        elif operation == "straddle":
            self.straddle_ps = int(step["ps"])
        else:
            raise HarnessError(f"unknown scenario step {operation}")


def cycles_of(microseconds):
    return max(0, round(microseconds * 1e-6 / REFERENCE_PERIOD_S))


def load_model(name):
    """The model's Loop and Controls, and what turns a case file's data into its parameters."""
    module = importlib.import_module(name)
    package = name.rpartition(".")[0]
    parameters = getattr(module, "Parameters", None)
    if parameters is None and package:
        parameters = importlib.import_module(f"{package}.params").Parameters
    return module.Loop, module.Controls, parameters or dict


def parameter_data(params):
    """A case file's data, from a loaded parameter set or from the data itself."""
    return getattr(params, "data", params)


async def simulate(dut, scenario):
    """The cocotb side: runs one scenario and returns what it recorded."""
    loop_type, controls_type, parameters = load_model(scenario["model"])
    loop = loop_type(parameters(scenario["params"]), start=scenario.get("start", "power_up"))
    period = getattr(loop, "period", REFERENCE_PERIOD_S)
    if abs(period - REFERENCE_PERIOD_S) > 1e-15:
        raise HarnessError(f"the model's reference period is {period} s, the bench's {REFERENCE_PERIOD_S} s")
    bench = ClosedLoop(dut, loop, controls_type, seed=scenario.get("seed", SEED))
    await bench.start()
    reads = {}
    for step in scenario["steps"]:
        await bench.step(step, reads)
    return {"trace": bench.trace, "reads": reads, "writes": bench.writes, "events": bench.events,
            "run_s": bench.cycle_index * REFERENCE_PERIOD_S}


# Outside the simulator

def run_scenario(params, steps, workdir, model="model.loop", seed=SEED, start="power_up", build=None):
    """Runs a scenario in a cocotb subprocess and returns its recorded results.

    build names a folder where the RTL was already compiled; without it each run compiles its own."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    scenario_path = workdir / "scenario.json"
    results_path = workdir / "results.json"
    results_path.unlink(missing_ok=True)
    scenario_path.write_text(json.dumps({"params": parameter_data(params), "steps": steps, "model": model,
                                         "seed": seed, "start": start,
                                         "results": str(results_path),
                                         "build": str(Path(build).resolve()) if build else None}))
    command = [sys.executable, str(Path(__file__).resolve()), "simulate", str(scenario_path)]
    log_path = workdir / "simulation.log"
    try:
        with open(log_path, "w") as log:
            status = subprocess.run(command, cwd=workdir, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=SIMULATION_TIMEOUT_S).returncode
    except subprocess.TimeoutExpired as error:
        raise HarnessError(f"simulation timed out after {SIMULATION_TIMEOUT_S} s, see {log_path}") from error
    if status != 0:
        raise HarnessError(f"simulation failed with status {status}, see {log_path}")
    if not results_path.exists():
        raise HarnessError(f"simulation left no results, see {log_path}")
    return json.loads(results_path.read_text())


def build_rtl(build_dir):
    """Compiles the RTL for cocotb in Icarus."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel=TOPLEVEL, build_dir=Path(build_dir).resolve(),
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True)
    return runner


def simulate_in_subprocess(scenario_path):
    """Builds the RTL unless built, and runs the cocotb test; exits non-zero unless it passed."""
    from cocotb_tools.runner import get_results, get_runner

    scenario_path = Path(scenario_path).resolve()
    workdir = scenario_path.parent
    build = json.loads(scenario_path.read_text()).get("build")
    for path in (str(ROOT), str(ROOT / "tb")):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        if build:
            runner = get_runner("icarus")
            build_dir = Path(build)
        else:
            build_dir = workdir / "sim_build"
            runner = build_rtl(build_dir)
        results = runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                              test_dir=workdir, build_dir=build_dir, seed=SEED,
                              extra_env={SCENARIO_VARIABLE: str(scenario_path),
                                         # cocotb would otherwise rewrite the asserts of numpy and scipy too
                                         "COCOTB_REWRITE_ASSERTION_FILES": f"{TEST_MODULE}.py"})
        tests, failed = get_results(results)
    except (RuntimeError, SystemExit, OSError) as error:
        print(f"cocotb run failed: {error}", file=sys.stderr)
        return 1
    if tests != 1 or failed:
        print(f"cocotb ran {tests} tests, {failed} failed", file=sys.stderr)
        return 1
    return 0


def settled_time_s(trace, run_s):
    """When locked goes high for good and |phase error| stays within 150 ps, else the run length."""
    locked = trace["locked"]
    if not locked or not locked[-1] or any(trace["cal_fail"]):
        return run_s
    lock_index = len(locked)
    while lock_index > 0 and locked[lock_index - 1]:
        lock_index -= 1
    errors = trace["phase_error_s"]
    phase_index = len(errors)
    while phase_index > 0 and errors[phase_index - 1] is not None \
            and abs(errors[phase_index - 1]) <= PHASE_LIMIT_S:
        phase_index -= 1
    if phase_index == len(errors):
        return run_s
    return trace["time_s"][max(lock_index, phase_index)]


def cold_start(params, ratio_code, run_us=40, workdir="build/logic/cold_start", model="model.loop",
               steps_before=(), build=None):
    """Cold start with the logic: power-up, enable at the given ratio, run for run_us."""
    steps = [*steps_before, {"op": "write", "address": 0, "data": ctrl_word(1, ratio_code)},
             {"op": "run_to", "us": run_us}]
    results = run_scenario(params, steps, workdir, model=model, build=build)
    trace = results["trace"]
    run_s = results["run_s"]
    return {
        "cold_start_us": settled_time_s(trace, run_s) * 1e6,
        "run_us": run_s * 1e6,
        "locked": bool(trace["locked"][-1]),
        "cal_fail": bool(trace["cal_fail"][-1]),
        "band": trace["band"][-1],
        "trace": {"time_us": [t * 1e6 for t in trace["time_s"]], "state": trace["state"],
                  "band": trace["band"], "swing_v": trace["swing_v"],
                  "phase_error_ps": [None if e is None else e * 1e12 for e in trace["phase_error_s"]]},
    }


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "simulate":
        sys.exit(simulate_in_subprocess(sys.argv[2]))
    print("usage: harness.py simulate SCENARIO.json", file=sys.stderr)
    sys.exit(2)
