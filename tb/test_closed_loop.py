"""cocotb test: one scenario of culsbpll_ctrl closed around the loop model."""

import json
import os
from pathlib import Path

import cocotb

import harness


@cocotb.test()
async def closed_loop(dut):
    scenario = json.loads(Path(os.environ[harness.SCENARIO_VARIABLE]).read_text())
    results = await harness.simulate(dut, scenario)
    Path(scenario["results"]).write_text(json.dumps(results))
