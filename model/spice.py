"""ngspice runs for the bench command, around the header and cells that signoff hands over."""

import os
import subprocess
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner signoff set for this run, as a dict of its environment."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def subcircuits(text):
    """Subcircuit names defined in a netlist's text, in lower case."""
    return {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt")}


def kit_cells(names):
    """The kit's SPICE of the standard cells named."""
    wanted, kept, keep = {name.lower() for name in names}, [], False
    for line in KIT_CELLS.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            keep = line.split()[1].lower() in wanted
        if keep:
            kept.append(line)
        if line.lower().startswith(".ends"):
            keep = False
    found = subcircuits("\n".join(kept))
    if found != wanted:
        raise SimulationError("the kit has no cell " + ", ".join(sorted(wanted - found)))
    return "\n".join(kept)


def deck(title, at, body, top=True):
    """A deck with the corner's models and cells, the window and, if asked, the top level."""
    lines = [
        "* " + title,
        f".include {at['header']}",
        f".include {at['netlist']}",
        f".include {ROOT / 'spice' / 'window.spice'}",
    ]
    if top:
        lines.append(f".include {ROOT / 'spice' / 'culsbpll.spice'}")

    # bench drivers from the kit that no block instantiates
    used = {word.lower() for word in body.split() if word.lower().startswith("sg13g2_")}
    missing = used - subcircuits(Path(at["netlist"]).read_text())
    if missing:
        lines.append(kit_cells(missing))
    lines.append(body.strip())
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(folder, name, text, minutes=80):
    """Runs one deck in its own folder; returns the CPU seconds that ngspice took.

    The CPU is read from this run's own process, so runs in parallel threads do not count
    each other's time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        expired = threading.Event()

        def expire():
            expired.set()
            process.kill()

        timer = threading.Timer(minutes * 60, expire)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes")
    cpu = usage.ru_utime + usage.ru_stime
    output = (folder / f"{name}.log").read_text(errors="replace")
    # ngspice exits 0 after many errors in batch mode, so read its log too
    fatal = [line for line in output.splitlines()
             if line.startswith(("Error", "ERROR")) or "aborted" in line or "Timestep too small" in line]
    if process.returncode != 0 or fatal:
        raise SimulationError(f"{name}: ngspice failed ({process.returncode}): " + "; ".join(fatal[:3]))
    return cpu


def read_table(path, names):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if len(header) != len(names) + 1 or data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path.name}: expected columns time {' '.join(names)}, found {' '.join(header)}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: empty or non-finite data")
    return {"time": data[:, 0], **{name: data[:, index + 1] for index, name in enumerate(names)}}
