"""Reset test of culsbpll_ctrl in Icarus, and the Yosys no-latch check."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "culsbpll_ctrl.sv"
TESTBENCH = ROOT / "tb" / "reset_tb.sv"
SYNTH_SCRIPT = ROOT / "tb" / "synth.tcl"
TIMEOUT_S = 300


class CheckError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise CheckError(f"missing tool: {name}")
    return path


def run(command, log, cwd=ROOT):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise CheckError(f"{Path(command[0]).name} timed out after {TIMEOUT_S} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def figure(name, text):
    values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise CheckError(f"expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def reset_unknowns(workdir):
    """Builds and runs the reset testbench and returns its count of unknown output bits."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "reset_tb.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), str(TESTBENCH), str(RTL)],
        workdir / "reset_build.log")
    output = run([tool("vvp"), "-n", str(image)], workdir / "reset_run.log", cwd=workdir)
    if figure("reset_checks", output) == 0:
        raise CheckError("the reset testbench checked nothing")
    return figure("reset_unknowns", output)


def synth_cells(workdir):
    """Synthesises the RTL in Yosys; fails on any latch or error, returns the cell count."""
    (ROOT / "build" / "logic").mkdir(parents=True, exist_ok=True)
    output = run([tool("yosys"), "-q", "-c", str(SYNTH_SCRIPT)], Path(workdir) / "synth.log")
    if figure("synth_latches", output) != 0:
        raise CheckError("latches in the synthesised logic")
    return figure("synth_cells", output)


def main():
    workdir = ROOT / "build" / "logic"
    try:
        cells = synth_cells(workdir)
        unknowns = reset_unknowns(workdir)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"synthesised without latches, {cells} cells")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
