"""Extraction ratio of the drawn ring: the vco with its four stages drawn and extracted (capacitance
only) against the bare schematic (no wire-load capacitors), everything else the schematic's.

    python layout/ratio.py            after make netlist and make layout

Each case is one transient of the vco with its d2s load, at one corner, band and V_s, measured
over five periods of the d2s output. The ratio is the drawn ring's frequency over the bare
schematic's. The search counts at the preset level, which lands on the top of the control
window, so the gate is the top band at vs_max at ss against the target plus the search margin.
Runs go in build/layout/ratio/, one folder a case, one ngspice thread each, RATIO_JOBS at a time
(all cores by default).
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# (MOS, resistor and capacitor corners, temperature, supply) as in the corners of the specification
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27, 1.2),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", 125, 1.14),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", -40, 1.26),
}
# The top of the control window is a share of the supply (spice/window.spice), and the preset
# lands on it, so the search counts there at every corner (0.6498 V at ss)
VS_TOP_SHARE = 0.57
TARGET_MHZ = 600.0
SEARCH_MARGIN = 5 / 32  # five counts of a 32-cycle window: supply, temperature drift, one count, preset error

# the devices of the four stages in the schematic's netlist of vco
STAGE_DEVICE = re.compile(
    r"^XM(pair_[pn]|tail_base_|switch_base_|tail_b[01]_|switch_b[01]_|diode_base_|load_base_"
    r"|switch_load_b[01]_|diode_b[01]_|load_b[01]_|dummy_)(out[pn][1-3]|clk[pn]|[pn][1-4]|[1-4])$"
)
STAGE_DEVICES = 94
RING_PORTS = "vbn en band0 band1 vbp band0_b band1_b vss vdd outp1 outn1 outp2 outn2 outp3 outn3 clkp clkn"


class RatioError(RuntimeError):
    pass


def split_vco(text):
    """The schematic's vco netlist split into (stage device lines, other lines, without the
    wire-load capacitors). Fails unless it holds the four stages' 94 devices."""
    stages, rest = [], []
    for line in text.splitlines():
        fields = line.split()
        if fields and STAGE_DEVICE.match(fields[0]):
            stages.append(line)
        elif fields and fields[0].startswith("cw_"):
            continue
        else:
            rest.append(line)
    if len(stages) != STAGE_DEVICES:
        raise RatioError(f"found {len(stages)} stage devices in vco, expected {STAGE_DEVICES}")
    if ".ends" not in [line.strip() for line in rest]:
        raise RatioError("vco netlist has no .ends")
    return stages, rest


def ring_reference(text):
    """The schematic's four stages as the subcircuit vco_ring, for LVS of the drawn ring."""
    stages, _ = split_vco(text)
    return "\n".join([f".subckt vco_ring {RING_PORTS}", *stages, ".ends"]) + "\n"


def drawn_vco(text, pex):
    """The vco with its stages replaced by the extracted ring (pex: its netlist's text)."""
    if f".subckt vco_ring {RING_PORTS} " not in " ".join(pex.replace("\n+", " ").split()) + " ":
        raise RatioError("extracted netlist has no vco_ring with the ring's ports")
    _, rest = split_vco(text)
    end = [line.strip() for line in rest].index(".ends")
    rest.insert(end, f"xring {RING_PORTS} vco_ring")
    return pex + "\n" + "\n".join(rest) + "\n"


def stages_only(pex):
    """The extracted ring without the capacitance of the ring cell's own wiring, so that the
    four drawn stages, each as extracted, are joined by ideal wires."""
    kept, inside, dropped = [], False, 0
    for line in pex.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "vco_ring"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "Cc":
            dropped += 1
            continue
        kept.append(line)
    if dropped == 0:
        raise RatioError("the extracted ring holds no wiring capacitance of its own")
    return "\n".join(kept) + "\n"


def bare_vco(text):
    """The schematic's vco without its wire-load capacitors."""
    split_vco(text)
    return "\n".join(line for line in text.splitlines() if not line.startswith("cw_")) + "\n"


def deck(corner, variant, band, vs):
    mos, res, cap, temp, vdd = CORNERS[corner]
    bit1, bit0 = band // 2, band % 2
    middle, swing = vdd - vs / 2, 0.45 * vs
    return f"""* vco frequency, {variant}, {corner}, band {band}, V_s {vs}
.lib {MODELS}/cornerMOSlv.lib {mos}
.lib {MODELS}/cornerRES.lib {res}
.lib {MODELS}/cornerCAP.lib {cap}
.temp {temp}
.param vdd={vdd}
.include ../vco_{variant}.spice
.include {ROOT}/build/netlist/d2s.spice
vsupply vdd 0 {vdd}
vground vss 0 0
vcontrol vctrl 0 {vdd - vs}
venable en 0 {vdd}
vband0 band0 0 {bit0 * vdd}
vband1 band1 0 {bit1 * vdd}
xdut vctrl band0 band1 en clkp clkn vbp vbn vdd vss vco
vload vdd_load 0 {vdd}
xload clkp clkn clk vdd_load vss d2s
cclk clk vss 5f
.ic v(xdut.outp1)={middle + swing} v(xdut.outn1)={middle - swing}
.ic v(xdut.outp2)={middle + 0.7 * swing} v(xdut.outn2)={middle - 0.7 * swing}
.ic v(xdut.outp3)={middle} v(xdut.outn3)={middle}
.ic v(clkp)={middle - 0.7 * swing} v(clkn)={middle + 0.7 * swing}
.control
set num_threads=1
option method=trap
tran 5p 50n uic
meas tran t_first when v(clk)={vdd / 2} rise=4
meas tran t_last when v(clk)={vdd / 2} rise=9
if t_last > t_first
  let f_mhz = 5 / (t_last - t_first) / 1e6
  echo "FREQUENCY_MHZ $&f_mhz"
end
.endc
.end
"""


def frequency(log):
    """The one frequency that a case's ngspice log printed, in MHz. A missing, repeated or
    garbled figure fails."""
    found = [line.split() for line in log.splitlines() if line.startswith("FREQUENCY_MHZ")]
    if len(found) != 1 or len(found[0]) != 2:
        raise RatioError("no single frequency in the log (the oscillator may not have run)")
    try:
        value = float(found[0][1])
    except ValueError as error:
        raise RatioError(f"garbled frequency: {found[0][1]!r}") from error
    if not value > 0:
        raise RatioError(f"frequency {value} is not positive")
    return value


def vs_max(corner):
    """V_s at the top of the control window at a corner's supply."""
    if corner not in CORNERS:
        raise RatioError(f"unknown corner {corner!r}")
    return round(VS_TOP_SHARE * CORNERS[corner][4], 4)


def cases():
    for corner in CORNERS:
        vs = vs_max(corner)
        for band in (3, 0):
            for variant in ("bare", "drawn", "stages"):
                yield corner, band, vs, variant


def run_case(folder, corner, band, vs, variant):
    name = f"{corner}_b{band}_{variant}"
    case = folder / name
    case.mkdir(parents=True, exist_ok=True)
    (case / ".spiceinit").write_text(SPICEINIT.read_text())
    (case / "deck.sp").write_text(deck(corner, variant, band, vs))
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=case, env=env, capture_output=True, text=True, timeout=1800)
    (case / "deck.log").write_text(done.stdout + done.stderr)
    try:
        return name, frequency(done.stdout)
    except RatioError as error:
        raise RatioError(f"{name}: {error}") from error


def main():
    netlist = (ROOT / "build/netlist/vco.spice").read_text()
    pex = (ROOT / "build/layout/vco_ring_pex.spice").read_text()
    folder = ROOT / "build/layout/ratio"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vco_bare.spice").write_text(bare_vco(netlist))
    (folder / "vco_drawn.spice").write_text(drawn_vco(netlist, pex))
    (folder / "vco_stages.spice").write_text(drawn_vco(netlist, stages_only(pex)))
    jobs = list(cases())
    jobs_at_once = int(os.environ.get("RATIO_JOBS", os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=jobs_at_once) as pool:
        found = dict(pool.map(lambda job: run_case(folder, *job), jobs))
    failed = 0
    for corner in CORNERS:
        vs = vs_max(corner)
        for band in (3, 0):
            bare, drawn = found[f"{corner}_b{band}_bare"], found[f"{corner}_b{band}_drawn"]
            stages = found[f"{corner}_b{band}_stages"]
            print(f"{corner} band {band} V_s {vs}: bare {bare:.1f} MHz, drawn {drawn:.1f} MHz, ratio {drawn / bare:.3f}; "
                  f"drawn stages alone {stages:.1f} MHz, ratio {stages / bare:.3f}")
    need = TARGET_MHZ * (1 + SEARCH_MARGIN)
    top = found["ss_b3_drawn"]
    gate = need / found["ss_b3_bare"]
    verdict = "met" if top >= need else "missed"
    if top < need:
        failed = 1
    print(f"gate: ss top band at vs_max {top:.1f} MHz against {need:.1f} MHz "
          f"(ratio {top / found['ss_b3_bare']:.3f} against {gate:.3f}): {verdict}")
    return failed


if __name__ == "__main__":
    sys.exit(main())
