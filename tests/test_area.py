"""The datasheet's area estimate on made-up netlists with known answers."""

from pathlib import Path

import pytest

from model import area

CASES = Path(__file__).resolve().parent / "cases" / "area"


def cells():
    return area.cell_areas((CASES / "cells.lef").read_text())


def test_device_rules():
    # two fingers of 2 um at 0.13 um: (2 x 0.63 + 0.5) x (2 + 0.6)
    assert area.mos_um2(4.0, 0.13, 2) == pytest.approx(1.76 * 2.6)
    # rppd is not symmetric in w and l, so a swap shows
    assert area.rppd_um2(2.0, 2.3) == pytest.approx(2.4 * 3.3)
    assert area.rppd_um2(2.3, 2.0) != pytest.approx(area.rppd_um2(2.0, 2.3))
    assert area.cmim_um2(30.0, 60.0) == pytest.approx(31.2 * 61.2)


def test_block_is_twice_its_devices_inside_the_subckt():
    devices = 1.76 * 2.6 + 2.4 * 3.3 + 1.44 * 3.78
    # the 400 um device after .ends and the wire capacitor add nothing
    assert area.block_um2((CASES / "block.spice").read_text(), cells()) == pytest.approx(2 * devices)


def test_plates_by_node():
    top = (CASES / "top.spice").read_text()
    assert area.plates_um2(top, "vctrl") == (pytest.approx(2 * 31.2 * 61.2), 2)
    assert area.plates_um2(top, "vbp") == (pytest.approx(2 * 11.2 * 21.2), 1)


def test_die_in_microns():
    assert area.die_um2((CASES / "die.def").read_text()) == pytest.approx(200 * 150)


@pytest.mark.parametrize("case, message", [
    ("no_subckt.spice", "no device inside"),
    ("no_width.spice", "has no w"),
    ("unknown_model.spice", "no area for npn13g2"),
    ("garbled_length.spice", "unreadable length"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(area.AreaError, match=message):
        area.block_um2((CASES / case).read_text(), cells())


def test_bad_inputs_fail():
    with pytest.raises(area.AreaError, match="DIEAREA"):
        area.die_um2((CASES / "die_no_area.def").read_text())
    with pytest.raises(area.AreaError, match="no MACRO"):
        area.cell_areas("")
    with pytest.raises(area.AreaError, match="no cap_cmim plate on vss"):
        area.plates_um2((CASES / "top.spice").read_text(), "vss")


def test_missing_netlist_fails(tmp_path):
    top = (CASES / "top.spice").read_text()
    with pytest.raises(area.AreaError, match="missing"):
        area.table(tmp_path, top, 100.0, (CASES / "die.def").read_text(), (CASES / "cells.lef").read_text())


def test_gds_outline(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("made_up")
    top.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 30.0, 4.0))
    path = tmp_path / "made_up.gds"
    layout.write(str(path))
    assert area.gds_um2(path) == pytest.approx(120.0)
    with pytest.raises(RuntimeError):
        area.gds_um2(tmp_path / "missing.gds")
