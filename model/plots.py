"""Plots for the datasheet, from the saved results of a loop or model bench run.

Usage: plots.py lock RUN_FOLDER OUTPUT.png LABEL   (RUN_FOLDER holds loop/loop.npz of a loop bench run)
       plots.py cold RUN_FOLDER OUTPUT.png LABEL   (RUN_FOLDER holds cold_start.json and params.json of a model bench run)
       plots.py noise RUN_FOLDER OUTPUT.png LABEL  (RUN_FOLDER holds budget/phase_noise.npz of a budget bench run)
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock_transient(run_folder, output, label, dpi=110):
    data = np.load(Path(run_folder) / "loop" / "loop.npz")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(data["time"] * 1e6, data["vctrl"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.grid(True, alpha=0.3)
    bottom.plot(data["times"] * 1e6, data["errors"] * 1e12, ".", markersize=3)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("fb lag (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    top.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=dpi)
    plt.close(figure)


STATES = ["OFF", "BIAS", "SEARCH", "ACQUIRE", "LOCKED", "CAL_FAIL"]


def cold_start(run_folder, output, label, ratio="12"):
    folder = Path(run_folder)
    trace = json.loads((folder / "cold_start.json").read_text())[ratio]
    vdd = json.loads((folder / "params.json").read_text())["vdd"]
    time_us = np.array(trace["time_us"])
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5.5), sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 1, 1]})
    top.plot(time_us, vdd - np.array(trace["swing_v"]), linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    middle.step(time_us, trace["band"], where="post", linewidth=0.8)
    middle.set_ylabel("band")
    middle.set_yticks(range(4))
    bottom.step(time_us, [STATES.index(state) for state in trace["state"]], where="post", linewidth=0.8)
    bottom.set_yticks(range(len(STATES)))
    bottom.set_yticklabels(STATES, fontsize=7)
    bottom.set_xlabel("time (us)")
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
    top.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def phase_noise(run_folder, output, label):
    data = np.load(Path(run_folder) / "budget" / "phase_noise.npz")
    freq = data["frequency"]
    figure, axis = plt.subplots(figsize=(6, 4))
    total = sum(data[name] for name in ("ring", "pump", "bias"))
    for name, title in (("ring", "ring"), ("pump", "pumps"), ("bias", "bias generator")):
        axis.semilogx(freq, 10 * np.log10(data[name]), linewidth=0.9, label=title)
    axis.semilogx(freq, 10 * np.log10(data["ring_open"]), ":", linewidth=0.8, label="ring, free-running")
    axis.semilogx(freq, 10 * np.log10(total), "k", linewidth=1.2, label="total")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


if __name__ == "__main__":
    plots = {"lock": lock_transient, "cold": cold_start, "noise": phase_noise}
    if len(sys.argv) != 5 or sys.argv[1] not in plots:
        print("usage: plots.py lock|cold|noise RUN_FOLDER OUTPUT.png LABEL", file=sys.stderr)
        sys.exit(2)
    plots[sys.argv[1]](sys.argv[2], sys.argv[3], sys.argv[4])
