"""Area of every block, for the datasheet.

The vco is drawn, so its area is its cell's outline, and the control logic's is the routed
die of the stock flow. The other blocks are schematics, so their area is a planning
estimate from their devices:

    MOS      (ng (L + 0.5 um) + 0.5 um) x (W / ng + 0.6 um) a device, the contacted
             diffusion between fingers and at both ends, and the gate's end caps
    rppd     (w + 0.4 um) x (l + 1.0 um), the body and its two contact heads
    cap_cmim (w + 1.2 um) x (l + 1.2 um) a plate, with half the plate-to-plate space around it
    kit cell its LEF outline

and a block's estimate is twice the sum of its devices, for wells, taps and local wiring.
C1 and C2 are plates at the top level and count as plates alone.

    python model/area.py NETLIST_DIR TOP_SPICE VCO_GDS FLOW_DEF [STDCELL_LEF]
"""

import argparse
import os
import re
import sys
from pathlib import Path

FINGER_SPACE_UM = 0.5
END_CAP_UM = 0.6
RPPD_WIDTH_UM = 0.4
RPPD_HEADS_UM = 1.0
CMIM_SPACE_UM = 1.2
BLOCK_FACTOR = 2.0

SCHEMATIC_BLOCKS = ["pfd", "chargepump", "proportionalpump", "vpreset", "d2s", "divider", "outbuf"]
STDCELL_LEF = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")


class AreaError(ValueError):
    pass


def _um(value):
    """A SPICE length in um: 0.13u, 2.3u, 1.5e-6 or a bare number of metres."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u|n|m)?", value.lower())
    if not match:
        raise AreaError(f"unreadable length {value}")
    number = float(match.group(1))
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, None: 1e6}[match.group(2)]
    return number * scale


def _params(fields):
    params = {}
    for field in fields:
        if "=" in field:
            name, _, value = field.partition("=")
            params[name.lower()] = value
    return params


def mos_um2(w, l, ng):
    return (ng * (l + FINGER_SPACE_UM) + FINGER_SPACE_UM) * (w / ng + END_CAP_UM)


def rppd_um2(w, l):
    return (w + RPPD_WIDTH_UM) * (l + RPPD_HEADS_UM)


def cmim_um2(w, l):
    return (w + CMIM_SPACE_UM) * (l + CMIM_SPACE_UM)


def cell_areas(lef_text):
    """Each kit cell's outline from its LEF MACRO ... SIZE W BY H."""
    areas = {}
    for name, width, height in re.findall(
            r"MACRO\s+(\S+).*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef_text, flags=re.S):
        areas[name.lower()] = float(width) * float(height)
    if not areas:
        raise AreaError("no MACRO with a SIZE in the cell LEF")
    return areas


def device_um2(line, cells):
    """The estimate of one instance line, or None for a line that is not a device."""
    fields = line.split()
    if not fields or fields[0][0].lower() not in "xc":
        return None
    params = _params(fields)
    names = [field.lower() for field in fields[1:] if "=" not in field]
    if fields[0][0].lower() == "c":
        return 0.0  # wire-load estimate, no area of its own
    model = names[-1]
    m = float(params.get("m", "1"))
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for key in ("w", "l"):
            if key not in params:
                raise AreaError(f"{fields[0]} has no {key}")
        return m * mos_um2(_um(params["w"]), _um(params["l"]), int(params.get("ng", "1")))
    if model == "rppd":
        return m * rppd_um2(_um(params["w"]), _um(params["l"]))
    if model == "cap_cmim":
        return m * cmim_um2(_um(params["w"]), _um(params["l"]))
    if model in cells:
        return m * cells[model]
    raise AreaError(f"{fields[0]}: no area for {model}")


def block_um2(text, cells):
    """Twice the sum of a netlist's devices, from its first .subckt to .ends."""
    total, inside, devices = 0.0, False, 0
    for line in text.splitlines():
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            inside = True
            continue
        if lower.startswith(".ends"):
            break
        if not inside or not lower or lower[0] in "*+.":
            continue
        area = device_um2(line, cells)
        if area is not None:
            total += area
            devices += 1
    if not inside or devices == 0:
        raise AreaError("no device inside a .subckt")
    return BLOCK_FACTOR * total


def plates_um2(text, node):
    """cap_cmim plates from vdd to node at the top level, with their count."""
    total, count = 0.0, 0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("x") and fields[3].lower() == "cap_cmim" \
                and node in (fields[1].lower(), fields[2].lower()):
            params = _params(fields)
            total += cmim_um2(_um(params["w"]), _um(params["l"])) * float(params.get("m", "1"))
            count += 1
    if count == 0:
        raise AreaError(f"no cap_cmim plate on {node}")
    return total, count


def die_um2(def_text):
    match = re.search(r"UNITS DISTANCE MICRONS (\d+)\s*;", def_text)
    box = re.search(r"DIEAREA\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)", def_text)
    if not match or not box:
        raise AreaError("no UNITS or DIEAREA in the DEF")
    unit = int(match.group(1))
    x0, y0, x1, y1 = (int(value) for value in box.groups())
    return (x1 - x0) * (y1 - y0) / unit ** 2


def gds_um2(path):
    """The outline of a GDS file's one top cell."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{path} has {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty():
        raise AreaError(f"{path}: empty top cell")
    return box.width() * box.height()


def table(netlist_dir, top_text, vco_um2, def_text, lef_text):
    cells = cell_areas(lef_text)
    rows = [("vco", "drawn cell", vco_um2)]
    for block in SCHEMATIC_BLOCKS:
        path = Path(netlist_dir) / f"{block}.spice"
        if not path.is_file():
            raise AreaError(f"missing {path}")
        rows.append((block, "estimate from its devices", block_um2(path.read_text(), cells)))
    for name, node in (("C1", "vctrl"), ("C2", "vbp")):
        area, count = plates_um2(top_text, node)
        rows.append((name, f"{count} plates", area))
    rows.append(("culsbpll_ctrl", "routed die", die_um2(def_text)))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description="area of every block")
    parser.add_argument("netlist_dir")
    parser.add_argument("top_spice")
    parser.add_argument("vco_gds")
    parser.add_argument("flow_def")
    parser.add_argument("lef", nargs="?", default=str(STDCELL_LEF))
    args = parser.parse_args(argv)
    try:
        rows = table(args.netlist_dir, Path(args.top_spice).read_text(), gds_um2(args.vco_gds),
                     Path(args.flow_def).read_text(), Path(args.lef).read_text())
    except (AreaError, OSError, RuntimeError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    for name, source, area in rows:
        print(f"{name} | {source} | {area:.0f}")
    print(f"sum | | {sum(area for _, _, area in rows):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
