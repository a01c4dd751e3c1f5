"""Plots for the datasheet, from a loop run's saved waveforms.

Usage: plots.py RUN_FOLDER OUTPUT.png   (RUN_FOLDER holds loop/loop.npz of a loop bench run)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock_transient(run_folder, output, label):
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
    figure.savefig(output, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plots.py RUN_FOLDER OUTPUT.png LABEL", file=sys.stderr)
        sys.exit(2)
    lock_transient(sys.argv[1], sys.argv[2], sys.argv[3])
