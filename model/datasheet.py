"""Results section and plots of doc/datasheet.rst, and the results table of README.md, from one signoff
run's spec/table.md and spec/values.csv.

    datasheet.py RUN_FOLDER "CI run of commit abc1234" [--allow-missing-budget]
"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import plots, tuning  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
BEGIN = ".. generated results begin"
END = ".. generated results end"
README_BEGIN = "<!-- generated results begin -->"
README_END = "<!-- generated results end -->"
JITTER = "budget.rj_ps"
POWER = "loop.power_mw"
MISSING = "missing"
DPI = 100

SOURCES = {
    "loop": "whole transistor loop, extracted vco",
    "model": "model",
    "logic": "RTL on the model",
    "flow": "routed logic",
}
LAYOUT_SOURCE = "extracted vco"
SCHEMATIC_SOURCE = "schematic"
NO_BENCH = "no bench yet"


class DatasheetError(RuntimeError):
    pass


# Configuration

def load_config(path):
    """The spec rows and benches of a signoff configuration, with its includes."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    rows, benches = [], {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_rows, more_benches = load_config(ROOT / name)
        rows += more_rows
        benches.update(more_benches)
    rows += data.get("spec", [])
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    return rows, benches


def bench_cells(bench):
    cells = bench.get("cell", [])
    if isinstance(cells, str):
        cells = [cells]
    if "deck" in bench:
        deck = (ROOT / bench["deck"]).read_text()
        cells = [line.split()[-1].lower() for line in deck.splitlines() if line[:1].lower() == "x"]
    return set(cells)


def source(bench_name, benches):
    if bench_name in SOURCES:
        return SOURCES[bench_name]
    if bench_name not in benches:
        return NO_BENCH
    return LAYOUT_SOURCE if "vco" in bench_cells(benches[bench_name]) else SCHEMATIC_SOURCE


# Run folder

def read_values(run):
    """values.csv as a list of (row, where, value, unit); any line that does not parse is an error."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5 or not line[0] or not line[1]:
            raise DatasheetError(f"{path}:{number}: expected five fields, got {line!r}")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {line[2]!r} is not finite")
        values.append((line[0], line[1], value, line[3]))
    return values


def read_table(run):
    """table.md as {row text: (limit, status)}."""
    path = Path(run) / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise DatasheetError(f"{path}: the header is not signoff's")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}:{number}: expected eight columns, got {len(cells)}")
        table[cells[0]] = (cells[1], cells[7])
    return table


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def qualifier(where):
    text = where[len(corner_of(where)):].lstrip(", ")
    for pattern, replacement in ((r"temp=(\S+)", r"\1 C"), (r"vdd=(\S+)", r"\1 V"), (r"sample \d+", "samples")):
        text = re.sub(pattern, replacement, text)
    return text


# Results table

def number(value):
    return f"{value:.4g}"


def order(key):
    """The corner's own figure first, then temperatures and supplies by value, then the rest."""
    start = re.match(r"-?[0-9.]+", key)
    return key != "", float(start.group()) if start else math.inf, key


def corner_cell(found):
    """The figures of one row at one corner; temperature ends and samples get their own group."""
    groups = {}
    for where, value in found:
        groups.setdefault(qualifier(where), []).append(value)
    parts = []
    for key in sorted(groups, key=order):
        group = groups[key]
        if len(group) > 4:
            parts.append(f"{number(min(group))} to {number(max(group))} ({len(group)} {key or 'values'})")
            continue
        text = " and ".join(number(value) for value in group)
        parts.append(f"{text} ({key})" if key else text)
    return ", ".join(parts)


def results(run, config=ROOT / "signoff" / "culsbpll.toml", corners=CORNERS):
    """One entry for each row that the run's table holds, in the table's order."""
    rows, benches = load_config(config)
    values = read_values(run)
    table = read_table(run)
    by_text = {row.get("about") or row["name"]: row for row in rows}
    names = {row["name"] for row in rows}
    for name, *_ in values:
        if name not in names:
            raise DatasheetError(f"values.csv holds row {name}, which the configuration lacks")

    entries = []
    for text, (limit, status) in table.items():
        if text not in by_text:
            raise DatasheetError(f"table.md holds row {text!r}, which the configuration lacks")
        row = by_text[text]
        bench_name = row["figure"].split(".")[0]
        found = [(where, value) for name, where, value, _ in values if name == row["name"]]
        cells = {}
        for corner in corners:
            here = [(where, value) for where, value in found if corner_of(where) == corner]
            if here:
                cells[corner] = corner_cell(here)
            elif corner not in row.get("corners", ["tt"] if "samples" in row else corners):
                # mismatch samples run at the typical corner unless the row names others
                cells[corner] = "not run"
            else:
                cells[corner] = MISSING
        unit = row.get("unit", "")
        entries.append({"name": row["name"], "limit": f"{limit} {unit}".strip(), "cells": cells,
                        "status": status, "source": source(bench_name, benches), "figure": row["figure"]})
    return entries, values


def figure_at(values, rows, figure, corner):
    """One figure at a corner's own conditions, from any row that judges it, or None."""
    names = {row["name"] for row in rows if row["figure"] == figure}
    found = {value for name, where, value, _ in values if name in names and where == corner}
    if len(found) > 1:
        raise DatasheetError(f"{figure} has {len(found)} different figures at {corner}")
    return found.pop() if found else None


def figure_of_merit(rj_ps, power_mw):
    """10 log10 of the rms jitter squared in s^2 times the power in mW, in dB."""
    if rj_ps is None or power_mw is None:
        return None
    if rj_ps <= 0 or power_mw <= 0:
        raise DatasheetError(f"jitter {rj_ps} ps and power {power_mw} mW must both be positive")
    return 10 * math.log10((rj_ps * 1e-12) ** 2 * power_mw)


def merits(values, config=ROOT / "signoff" / "culsbpll.toml", corners=CORNERS):
    rows, _ = load_config(config)
    out = []
    for corner in corners:
        rj_ps = figure_at(values, rows, JITTER, corner)
        power_mw = figure_at(values, rows, POWER, corner)
        out.append((corner, rj_ps, power_mw, figure_of_merit(rj_ps, power_mw)))
    return out


# reStructuredText

def list_table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *body]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def section(run, label, entries, merit_rows, figures, corners=CORNERS):
    lines = [
        BEGIN,
        f".. Written by model/datasheet.py from the {label}; make datasheet rewrites it.",
        "",
        f"The table and plots below are written by ``model/datasheet.py`` from spec/table.md and spec/values.csv of "
        f"the {label}. Every row gives signoff's limit and status. Where a corner holds more than one figure, "
        f"those at the temperature ends or over the mismatch samples follow in their own group. In the source "
        f"column, extracted vco means the vco simulated from its layout's extraction with the other blocks as "
        f"schematics (the loop bench runs the whole loop on transistors), and model means the "
        f"behavioural loop fitted to that corner's block benches.",
        "",
    ]
    header = ["Row", "Limit", *corners, "Status", "Source"]
    body = [[f"``{entry['name']}``", entry["limit"], *(entry["cells"][corner] for corner in corners),
             entry["status"], entry["source"]] for entry in entries]
    lines += list_table(f"Results of the {label}", header, body)
    lines += [
        "",
        "The figure of merit is 10 log10 of the rms jitter squared in s^2 times the power in mW, from the rows "
        f"on {JITTER} and {POWER} at each corner's own conditions. A figure that the run lacks is printed as missing.",
        "",
    ]
    body = [[corner, MISSING if rj_ps is None else f"{rj_ps:.4g}", MISSING if power_mw is None else f"{power_mw:.4g}",
             MISSING if fom is None else f"{fom:.2f}"] for corner, rj_ps, power_mw, fom in merit_rows]
    lines += list_table(f"Figure of merit, {label}", ["Corner", "Jitter (ps)", "Power (mW)", "FOM (dB)"], body)
    for name, caption in figures:
        lines += ["", f".. figure:: {name}", "", f"   {caption}"]
    lines += ["", END]
    return "\n".join(lines) + "\n"


def readme_section(label, entries, corners=CORNERS):
    """The README's results table in Markdown, between its markers."""
    lines = [
        README_BEGIN,
        f"<!-- Written by model/datasheet.py from the {label}; make datasheet rewrites it. -->",
        "",
        f"| Row | Limit | {' | '.join(corners)} | Status | Source |",
        "|" + "---|" * (len(corners) + 4),
    ]
    for entry in entries:
        cells = [entry["name"], entry["limit"], *(entry["cells"][corner] for corner in corners),
                 entry["status"], entry["source"]]
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    lines += ["", README_END]
    return "\n".join(lines) + "\n"


def replace_section(document, text, begin=BEGIN, end=END):
    """document with the marked section replaced by text; both markers must be there once."""
    if document.count(begin) != 1 or document.count(end) != 1:
        raise DatasheetError(f"the document needs exactly one '{begin}' and one '{end}'")
    start = document.index(begin)
    stop = document.index(end) + len(end)
    if stop < start:
        raise DatasheetError(f"'{end}' comes before '{begin}'")
    if document[stop:stop + 1] == "\n":
        stop += 1
    return document[:start] + text + document[stop:]


# Plots

def bench_folder(run, bench, corner):
    return Path(run) / "spec" / bench / corner


def tuning_curves(run, output, label, corners=CORNERS):
    figure, axes = plt.subplots(1, len(corners), figsize=(7, 3.6), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        folder = bench_folder(run, "model", corner)
        for name in ("tuning.json", "params.json"):
            if not (folder / name).is_file():
                raise DatasheetError(f"{folder / name} is missing; the model bench at {corner} writes it")
        points = json.loads((folder / "tuning.json").read_text())
        params = json.loads((folder / "params.json").read_text())
        swing = np.array(points["swing_v"])
        fine = np.linspace(swing[0], swing[-1], 60)
        for band, (freq, fit) in enumerate(zip(points["freq_hz"], params["bands"])):
            line, = axis.plot(swing, np.array(freq) / 1e6, "o", markersize=3.5)
            curve = tuning.frequency(fine, fit["gain"], fit["threshold"], fit["alpha"])
            axis.plot(fine, curve / 1e6, "-", linewidth=0.9, color=line.get_color(), label=f"band {band}")
        for target in (400, 600):
            axis.axhline(target, color="grey", linewidth=0.5, linestyle=":")
        axis.set_title(f"{corner}, {params['vdd']:g} V, {params['temp']:g} C", fontsize=8)
        axis.set_xlabel("V_s (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("ring frequency (MHz)", fontsize=8)
    axes[0][0].legend(fontsize=6, loc="upper left")
    figure.suptitle(f"Ring tuning, model bench points (extracted vco) and fits\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def lock_transient(run, output, label):
    folder = bench_folder(run, "loop", "tt")
    if not (folder / "loop" / "loop.npz").is_file():
        raise DatasheetError(f"{folder / 'loop' / 'loop.npz'} is missing; the loop bench at tt writes it")
    plots.lock_transient(folder, output, f"Whole transistor loop at tt, ratio 12, on the extracted vco\n{label}",
                         dpi=DPI)


BUDGET_SOURCES = {"ring": "ring", "pump": "pumps", "bias": "bias generator"}


def budget_curves(run, corner="tt"):
    """The jitter budget's phase noise by source: (offset in Hz, {source: dBc/Hz}), or None.

    The budget bench leaves budget/phase_noise.npz in its run folder, with the offsets in frequency
    and each source's single-sideband noise (ring, pump, bias) as a plain ratio per hertz."""
    path = bench_folder(run, "budget", corner) / "budget" / "phase_noise.npz"
    if not path.is_file():
        return None
    data = dict(np.load(path))
    missing = [name for name in ("frequency", *BUDGET_SOURCES) if name not in data]
    if missing:
        raise DatasheetError(f"{path} lacks " + ", ".join(missing))
    offset = np.asarray(data["frequency"], dtype=float)
    curves = {}
    for name, title in BUDGET_SOURCES.items():
        curve = np.asarray(data[name], dtype=float)
        if curve.shape != offset.shape or not np.all(np.isfinite(curve)) or np.any(curve <= 0):
            raise DatasheetError(f"the budget's {name} curve is not {offset.size} positive values")
        curves[title] = 10 * np.log10(curve)
    curves["total"] = 10 * np.log10(sum(10 ** (curve / 10) for curve in curves.values()))
    return offset, curves


def phase_noise(run, output, label, corner="tt"):
    found = budget_curves(run, corner)
    if found is None:
        return False
    offset, curves = found
    figure, axis = plt.subplots(figsize=(6, 4))
    for name, curve in curves.items():
        axis.semilogx(offset, curve, linewidth=1.4 if name == "total" else 0.9, label=name)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Phase noise by source at {corner}, jitter budget\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    return True


def vco_layout(gds, output):
    if not Path(gds).is_file():
        raise DatasheetError(f"{gds} is missing; make draw writes it")
    subprocess.run([sys.executable, str(ROOT / "layout" / "png.py"), str(gds), str(output)], check=True)


# Command

def main(argv):
    parser = argparse.ArgumentParser(description="datasheet results and plots from one signoff run")
    parser.add_argument("run", help="signoff's run folder, holding spec/table.md and spec/values.csv")
    parser.add_argument("label", help='the run as the datasheet names it, e.g. "CI run of commit abc1234"')
    parser.add_argument("--config", default=str(ROOT / "signoff" / "culsbpll.toml"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--layout", default=str(ROOT / "build" / "layout" / "vco.gds"))
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners of the table and the tuning plot, for a run of fewer corners")
    parser.add_argument("--allow-missing-budget", action="store_true",
                        help="exit 0 when the run holds no phase noise curves of the jitter budget")
    args = parser.parse_args(argv[1:])
    run = Path(args.run)
    corners = tuple(args.corners.split(","))
    doc = Path(args.datasheet).parent

    # figures first, so that nothing is written from a run that does not read
    entries, values = results(run, args.config, corners)
    merit_rows = merits(values, args.config, corners)
    document = Path(args.datasheet).read_text()
    replace_section(document, "")
    readme = Path(args.readme).read_text()
    replace_section(readme, "", README_BEGIN, README_END)

    figures = []
    tuning_curves(run, doc / "tuning_curves.png", label=args.label, corners=corners)
    figures.append(("tuning_curves.png", f"Ring tuning of every band at {', '.join(corners)}: the model bench's "
                    f"points on the extracted vco and its alpha-power fits ({args.label})."))
    lock_transient(run, doc / "lock_transient_tt.png", args.label)
    figures.append(("lock_transient_tt.png", f"The whole transistor loop's settling at tt, ratio 12, on the "
                    f"extracted vco ({args.label})."))
    # hook for the jitter budget's curves
    has_budget = phase_noise(run, doc / "phase_noise_tt.png", args.label)
    if has_budget:
        figures.append(("phase_noise_tt.png", f"Phase noise by source at tt, from the jitter budget ({args.label})."))
    else:
        print(f"phase noise by source: the budget's curves are missing from {bench_folder(run, 'budget', 'tt')}, "
              f"so {doc / 'phase_noise_tt.png'} was not drawn")
    vco_layout(args.layout, doc / "vco_layout.png")
    figures.append(("vco_layout.png", f"The drawn vco, from {args.layout} as make draw left it when the datasheet "
                    f"was written from the {args.label}. The benches simulate it from its extraction."))

    text = section(run, args.label, entries, merit_rows, figures, corners)
    Path(args.datasheet).write_text(replace_section(document, text))
    Path(args.readme).write_text(replace_section(readme, readme_section(args.label, entries, corners),
                                                 README_BEGIN, README_END))
    print(f"{args.datasheet}: {len(entries)} rows from {run}, figure of merit "
          + ", ".join(f"{corner} {MISSING if fom is None else f'{fom:.2f} dB'}" for corner, _, _, fom in merit_rows))
    if not has_budget and not args.allow_missing_budget:
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
