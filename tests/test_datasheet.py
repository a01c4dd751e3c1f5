"""Datasheet generator on the known figures of tests/cases/datasheet."""

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet"
CONFIG = CASE / "culsbpll.toml"
LABEL = "test run"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    return folder


def values_lines(run):
    return (run / "spec" / "values.csv").read_text().splitlines()


def write_values(run, lines):
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def generated(run):
    entries, values = datasheet.results(run, CONFIG)
    return datasheet.section(run, LABEL, entries, datasheet.merits(values, CONFIG), [])


def test_figure_of_merit_known_answer():
    assert datasheet.figure_of_merit(10, 2) == pytest.approx(-216.99, abs=0.005)
    assert datasheet.figure_of_merit(10, 2) - datasheet.figure_of_merit(10, 1) == pytest.approx(3.010, abs=0.001)
    assert datasheet.figure_of_merit(20, 2) - datasheet.figure_of_merit(10, 2) == pytest.approx(6.021, abs=0.001)


def test_figure_of_merit_at_every_corner(run):
    _, values = datasheet.results(run, CONFIG)
    found = {corner: fom for corner, _, _, fom in datasheet.merits(values, CONFIG)}
    assert found["tt"] == pytest.approx(10 * math.log10(1e-22 * 2), abs=1e-9)
    assert found["ss"] == pytest.approx(-216.66, abs=0.005)
    assert found["ff"] == pytest.approx(-217.96, abs=0.005)


def test_table_rows_and_corners(run):
    entries, _ = datasheet.results(run, CONFIG)
    rows = {entry["name"]: entry for entry in entries}
    assert list(rows) == ["power", "power_corners", "jitter", "range_low_temperature", "divider_delay", "cold_start"]
    assert rows["power"]["cells"] == {"tt": "2", "ss": "not run", "ff": "not run"}
    assert rows["range_low_temperature"]["cells"]["ff"] == "356.7 (-40 C), 120.2 (125 C)"
    assert rows["divider_delay"]["cells"]["ss"] == "301.2"
    assert rows["divider_delay"]["limit"] == "at most 500 ps"
    assert rows["cold_start"]["status"] == "missed"
    assert rows["power_corners"]["status"] == "met (stretch)"
    assert rows["jitter"]["source"] == "extracted vco"
    assert rows["divider_delay"]["source"] == "schematic"
    assert rows["cold_start"]["source"] == "model"


def test_row_without_a_bench_is_listed(run, tmp_path):
    config = tmp_path / "culsbpll.toml"
    config.write_text(CONFIG.read_text().replace('name = "budget"', 'name = "budget_elsewhere"'))
    entries, _ = datasheet.results(run, config)
    jitter = next(entry for entry in entries if entry["name"] == "jitter")
    assert jitter["source"] == "no bench yet"


def test_samples_and_temperatures_are_grouped():
    found = [(f"tt sample {seed}", float(seed)) for seed in range(1, 31)] + [("tt temp=125", 5.0), ("tt temp=27", 4.0)]
    assert datasheet.corner_cell(found) == "4 (27 C), 5 (125 C), 1 to 30 (30 samples)"
    assert datasheet.corner_cell([("ss, 3sigma of 30 samples", -78.3), ("ss, 3sigma of 30 samples", -8.5)]) == \
        "-78.3 and -8.5 (3sigma of 30 samples)"


def test_corners_in_either_order_give_the_same_table(run):
    before = generated(run)
    header, *lines = values_lines(run)
    write_values(run, [header, *reversed(lines)])
    assert generated(run) == before


def test_missing_values_fail(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        datasheet.results(run, CONFIG)


def test_missing_table_fails(run):
    (run / "spec" / "table.md").unlink()
    with pytest.raises(datasheet.DatasheetError, match="table.md is missing"):
        datasheet.results(run, CONFIG)


@pytest.mark.parametrize("line", ["jitter,tt,ten,ps,configured", "jitter,tt,10,ps", "jitter,tt,nan,ps,configured",
                                  ",tt,10,ps,configured"])
def test_garbled_values_fail(run, line):
    write_values(run, values_lines(run) + [line])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results(run, CONFIG)


def test_garbled_header_fails(run):
    write_values(run, ["row;where;value;unit;netlist", *values_lines(run)[1:]])
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.results(run, CONFIG)


def test_garbled_table_fails(run):
    path = run / "spec" / "table.md"
    path.write_text(path.read_text() + "| jitter | at most 15 |\n")
    with pytest.raises(datasheet.DatasheetError, match="eight columns"):
        datasheet.results(run, CONFIG)


def test_unknown_row_fails(run):
    write_values(run, values_lines(run) + ["bandwidth,tt,2.5,MHz,configured"])
    with pytest.raises(datasheet.DatasheetError, match="bandwidth"):
        datasheet.results(run, CONFIG)


def test_missing_jitter_is_missing_never_zero(run):
    write_values(run, [line for line in values_lines(run) if not line.startswith("jitter,")])
    entries, values = datasheet.results(run, CONFIG)
    merit_rows = datasheet.merits(values, CONFIG)
    assert [(rj_ps, fom) for _, rj_ps, _, fom in merit_rows] == [(None, None)] * 3
    text = datasheet.section(run, LABEL, entries, merit_rows, [])
    merit_table = text[text.index("Figure of merit, "):]
    for corner, power in (("tt", "2"), ("ss", "1.5"), ("ff", "2.5")):
        assert f"   * - {corner}\n     - missing\n     - {power}\n     - missing\n" in merit_table
    assert "- 0\n" not in merit_table and "0.00" not in merit_table
    jitter = next(entry for entry in entries if entry["name"] == "jitter")
    assert set(jitter["cells"].values()) == {"missing"}


def test_section_replaces_only_the_marked_text():
    document = "Title\n=====\n\nprose\n\n.. generated results begin\nold\n.. generated results end\n\nmore prose\n"
    text = datasheet.BEGIN + "\nnew\n" + datasheet.END + "\n"
    assert datasheet.replace_section(document, text) == \
        "Title\n=====\n\nprose\n\n.. generated results begin\nnew\n.. generated results end\n\nmore prose\n"


@pytest.mark.parametrize("document", ["no markers\n", f"{datasheet.END}\n{datasheet.BEGIN}\n",
                                      f"{datasheet.BEGIN}\n{datasheet.END}\n{datasheet.BEGIN}\n"])
def test_markers_must_be_there_once_and_in_order(document):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_section(document, "")


# Whole command, with the layout's picture left out: klayout and the GDS are not needed here

@pytest.fixture
def whole(run, tmp_path, monkeypatch):
    folder = run / "spec" / "loop" / "tt" / "loop"
    folder.mkdir(parents=True)
    time = np.linspace(0, 1.5e-6, 400)
    times = np.arange(1, 70) * 20e-9
    np.savez(folder / "loop.npz", time=time, vctrl=0.6 - 0.05 * np.exp(-time / 2e-7),
             times=times, errors=2.5e-9 * np.exp(-times / 2e-7) * np.cos(times / 1e-7))
    doc = tmp_path / "doc"
    doc.mkdir()
    sheet = doc / "datasheet.rst"
    sheet.write_text(f"Results\n-------\n\nprose\n\n{datasheet.BEGIN}\n{datasheet.END}\n")
    readme = tmp_path / "README.md"
    readme.write_text(f"# IP\n\n## Results\n\n{datasheet.README_BEGIN}\nold\n{datasheet.README_END}\n\n## Use\n")
    pictures = []
    monkeypatch.setattr(datasheet, "vco_layout", lambda gds, output: pictures.append(output))
    argv = ["datasheet.py", str(run), LABEL, "--config", str(CONFIG), "--datasheet", str(sheet),
            "--readme", str(readme)]
    return argv, doc, pictures


def test_command_fails_without_the_budget_curves(whole, capsys):
    argv, doc, _ = whole
    assert datasheet.main(argv) == 1
    assert "the budget's curves are missing" in capsys.readouterr().out
    assert not (doc / "phase_noise_tt.png").exists()


def test_command_writes_section_and_plots(whole):
    argv, doc, pictures = whole
    assert datasheet.main(argv + ["--allow-missing-budget"]) == 0
    text = (doc / "datasheet.rst").read_text()
    assert text.startswith("Results\n-------\n\nprose\n\n.. generated results begin\n")
    assert f"the {LABEL}" in text and "-216.99" in text
    assert pictures == [doc / "vco_layout.png"]
    for name in ("tuning_curves.png", "lock_transient_tt.png"):
        assert 0 < (doc / name).stat().st_size < 150_000
        assert f".. figure:: {name}" in text


def test_command_writes_the_readme_table(whole):
    argv, doc, _ = whole
    assert datasheet.main(argv + ["--allow-missing-budget"]) == 0
    text = (doc.parent / "README.md").read_text()
    assert text.startswith(f"# IP\n\n## Results\n\n{datasheet.README_BEGIN}\n")
    assert text.endswith(f"{datasheet.README_END}\n\n## Use\n")
    assert "\nold\n" not in text and f"from the {LABEL}" in text
    assert "| divider_delay | at most 500 ps |" in text
    assert "| cold_start |" in text and "| missed | model |" in text


def test_command_fails_before_writing_without_the_readme_markers(whole):
    argv, doc, _ = whole
    (doc.parent / "README.md").write_text("# IP\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.main(argv + ["--allow-missing-budget"])
    assert ".. generated results begin\n.. generated results end" in (doc / "datasheet.rst").read_text()


def test_readme_table_has_a_column_for_each_corner_in_the_given_order(run):
    entries, _ = datasheet.results(run, CONFIG)
    lines = datasheet.readme_section(LABEL, entries).splitlines()
    assert lines[3] == "| Row | Limit | tt | ss | ff | Status | Source |"
    power = next(line for line in lines if line.startswith("| power |"))
    assert power.split(" | ")[2:5] == ["2", "not run", "not run"]
    swapped = datasheet.readme_section(LABEL, entries, ("ff", "tt")).splitlines()
    assert swapped[3] == "| Row | Limit | ff | tt | Status | Source |"
    assert next(line for line in swapped if line.startswith("| power |")).split(" | ")[2:4] == ["not run", "2"]


def test_command_draws_the_budget_curves(whole):
    argv, doc, _ = whole
    offset = np.logspace(4, 7.4, 30)
    folder = Path(argv[1], "spec", "budget", "tt", "budget")
    folder.mkdir(parents=True)
    ring = 10 ** ((-80 - 20 * np.log10(offset / 1e4)) / 10)
    np.savez(folder / "phase_noise.npz", frequency=offset, ring=ring, pump=ring / 100, bias=ring * 10)
    assert datasheet.main(argv) == 0
    assert 0 < (doc / "phase_noise_tt.png").stat().st_size < 150_000
    assert ".. figure:: phase_noise_tt.png" in (doc / "datasheet.rst").read_text()


def test_missing_tuning_points_fail(whole):
    argv, _, _ = whole
    (Path(argv[1]) / "spec" / "model" / "ss" / "tuning.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="tuning.json"):
        datasheet.main(argv + ["--allow-missing-budget"])


def test_budget_curves_add_to_the_total(whole):
    argv, _, _ = whole
    offset = np.logspace(4, 7.4, 30)
    folder = Path(argv[1], "spec", "budget", "tt", "budget")
    folder.mkdir(parents=True)
    ring = np.full(offset.size, 1e-9)
    np.savez(folder / "phase_noise.npz", frequency=offset, ring=ring, pump=ring * 2, bias=ring * 7)
    _, curves = datasheet.budget_curves(argv[1])
    assert curves["ring"] == pytest.approx(np.full(offset.size, -90.0))
    assert curves["total"] == pytest.approx(np.full(offset.size, -80.0))


def test_budget_curves_missing_a_source_fail(whole):
    argv, _, _ = whole
    folder = Path(argv[1], "spec", "budget", "tt", "budget")
    folder.mkdir(parents=True)
    offset = np.logspace(4, 7.4, 30)
    np.savez(folder / "phase_noise.npz", frequency=offset, ring=np.ones(30), pump=np.ones(30))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.budget_curves(argv[1])
