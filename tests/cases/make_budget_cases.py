"""Writes the budget's .noise spectra in this folder, never edited by hand."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# 7 decades from 1 kHz at 20 points a decade, as the budget's .noise runs; 1 pA/rtHz white with
# a flicker corner at 1 MHz
FREQ = np.logspace(3, 10, 141)
DENSITY = 1e-12 * np.sqrt(1 + 1e6 / FREQ)


def write(name, rows, header="frequency        onoise_spectrum"):
    lines = [f" {header} "] + [f" {freq:.9e}  {value:.9e} " for freq, value in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    rows = list(zip(FREQ, DENSITY))
    write("budget_noise.txt", rows)
    write("budget_noise_truncated.txt", rows[:90])
    garbled = [(f"{freq:.9e}", f"{value:.9e}") for freq, value in rows]
    garbled[40] = ("1.000000000e+05", "nan(ind)")
    (HERE / "budget_noise_garbled.txt").write_text(
        " frequency        onoise_spectrum \n" + "".join(f" {a}  {b} \n" for a, b in garbled))
    write("budget_noise_header.txt", rows, header="frequency        inoise_spectrum")


if __name__ == "__main__":
    main()
