"""vbp's share of the ring's gain: the stages' load on vbp and vbn, and the ring against vbp alone."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.ratio import STAGE_DEVICE, STAGE_DEVICES  # noqa: E402
from model import measure, spice  # noqa: E402
from model.blocks import CONTROL_SETUP, TRANSIENT_SETUP, levels  # noqa: E402

# vbp sits on about 900 ohm from its half-buffer, which swamps a few hundred fF below 100 MHz,
# and there the extracted vco against the schematic bias part gave -160 fF at ss. At 3 GHz the
# capacitance carries the admittance.
LOAD_HZ = 3e9
SENSITIVITY_STEP = 3e-3


class ShareError(RuntimeError):
    pass


# Netlists

def _subcircuit(text, name):
    """The lines of one subcircuit in a netlist's text, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    start = [index for index, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", name]]
    if len(start) != 1:
        raise ShareError(f"the netlist holds {len(start)} subcircuits {name}, not one")
    for end in range(start[0] + 1, len(lines)):
        words = lines[end].lower().split()
        if words and words[0] == ".ends":
            return lines[start[0]:end + 1]
        if words and words[0] == ".subckt":
            break
    raise ShareError(f"subcircuit {name} has no .ends")


def vco_bias(text):
    """The vco without its four ring stages, as subcircuit vco_bias without clkp and clkn.

    The stage devices are taken out by name and every one must be found. A wire-load
    capacitor left on a net that no remaining device uses goes too, since it would float.
    """
    lines = _subcircuit(text, "vco")
    ports = lines[0].split()[2:]
    if [port.lower() for port in ports] != "vctrl band0 band1 en clkp clkn vbp vbn vdd vss".split():
        raise ShareError("vco's ports are not vctrl band0 band1 en clkp clkn vbp vbn vdd vss")
    body = lines[1:-1]
    stages = [line for line in body if line.split() and STAGE_DEVICE.match(line.split()[0])]
    if len(stages) != STAGE_DEVICES:
        raise ShareError(f"found {len(stages)} stage devices in vco, expected {STAGE_DEVICES}")
    kept = [line for line in body if line not in stages and not line.startswith("*")]

    used = set()
    for line in kept:
        words = line.split()
        if words and not words[0].lower().startswith(("cw_", "*")):
            used.update(word.lower() for word in words[1:] if "=" not in word)
    loads = [line for line in kept if line.split() and line.split()[0].lower().startswith("cw_")]
    dropped = [line for line in loads if line.split()[1].lower() not in used]
    kept = [line for line in kept if line not in dropped]
    for port in ("clkp", "clkn"):
        if port in used:
            raise ShareError(f"{port} is still used in vco once its stages are out")
    header = ".subckt vco_bias vctrl band0 band1 en vbp vbn vdd vss"
    return "\n".join([header, *kept, ".ends vco_bias"]) + "\n"


# Stage load on vbp and vbn

def load_deck(at, band, swing, bias):
    bits = levels(band)
    vdd = at["vdd"]
    body = [
        bias,
        "vdd vdd 0 {vdd}",
        f"vctrl_src vctrl 0 {vdd - swing:.6f}",
        f"vband0 band0 0 {bits['band0'] * vdd}",
        f"vband1 band1 0 {bits['band1'] * vdd}",
        "ven en 0 {vdd}",
    ]
    for node in ("vbp", "vbn"):
        body += [f"xfull_{node} vctrl band0 band1 en clkp_{node} clkn_{node} vbp_full_{node} vbn_full_{node} vdd 0 vco",
                 f"xbias_{node} vctrl band0 band1 en vbp_bias_{node} vbn_bias_{node} vdd 0 vco_bias",
                 f"iprobe_full_{node} 0 {node}_full_{node} dc 0 ac 1",
                 f"iprobe_bias_{node} 0 {node}_bias_{node} dc 0 ac 1"]
    columns = [f"{part}(v({node}_{variant}_{node}))" for node in ("vbp", "vbn")
               for variant in ("full", "bias") for part in ("real", "imag")]
    body += [*CONTROL_SETUP, "option sparse", "op", "let offset = v(vctrl) - v(vbp_bias_vbp)", "echo vbp_offset $&offset",
             f"ac dec 10 {LOAD_HZ / 10:.3g} {LOAD_HZ * 10:.3g}",
             "wrdata loads.txt " + " ".join(columns), ".endc"]
    return spice.deck("ring stage load on vbp and vbn", at, "\n".join(body), top=False)


LOAD_COLUMNS = [f"{node}_{variant}_{part}" for node in ("vbp", "vbn")
                for variant in ("full", "bias") for part in ("real", "imag")]


def stage_loads(table, at_hz=LOAD_HZ):
    """Capacitance that the stages add on vbp and vbn, from each node's admittance with and
    without them at one frequency of an .ac run with the ring still."""
    index = int(np.argmin(np.abs(table["time"] - at_hz)))
    frequency = table["time"][index]
    if abs(frequency / at_hz - 1) > 0.01:
        raise ShareError(f"the .ac run has no point at {at_hz:.3g} Hz")
    loads = {}
    for node in ("vbp", "vbn"):
        full, bias = (table[f"{node}_{variant}_real"][index] + 1j * table[f"{node}_{variant}_imag"][index]
                      for variant in ("full", "bias"))
        if full == 0 or bias == 0:
            raise ShareError(f"{node} has no impedance in the .ac run")
        capacitance = (1 / full - 1 / bias).imag / (2 * np.pi * frequency)
        if not 0 < capacitance < 10e-12:
            raise ShareError(f"the stages load {node} with {capacitance:.3g} F")
        loads[node] = float(capacitance)
    return loads


def vbp_offset(log):
    """vctrl - vbp at the DC point, as the load deck's log prints it."""
    found = [line.split() for line in log.splitlines() if line.startswith("vbp_offset")]
    if len(found) != 1 or len(found[0]) != 2:
        raise ShareError("the load deck's log holds no single vbp offset")
    try:
        value = float(found[0][1])
    except ValueError:
        raise ShareError(f"garbled vbp offset {found[0][1]!r}") from None
    if not abs(value) < 0.05:
        raise ShareError(f"vbp lies {value * 1e3:.1f} mV from vctrl at the DC point")
    return value


def measure_loads(at, folder, band, swing, bias):
    """The stages' load on vbp and vbn, and vbp's offset from vctrl, at the DC point."""
    cpu = spice.run(folder, "loads", load_deck(at, band, swing, bias))
    loads = stage_loads(spice.read_table(Path(folder) / "loads.txt", LOAD_COLUMNS))
    loads["offset"] = vbp_offset((Path(folder) / "loads.log").read_text(errors="replace"))
    return loads, cpu


# Ring against vbp alone

SENSITIVITY_CASES = {"vctrl_low": (-1, 0), "vctrl_high": (1, 0), "vbp_low": (0, -1), "vbp_high": (0, 1)}


def sensitivity_deck(at, band, swing, offset, step=SENSITIVITY_STEP):
    """The ring with vctrl moved, and with vbp held by a source at its DC level moved."""
    bits = levels(band)
    vdd = at["vdd"]
    body = [
        ".param move_vctrl=0 move_vbp=0 hold=1e12",
        "vdd vdd 0 {vdd}",
        f"vctrl_src vctrl 0 {{{vdd - swing:.6f} + move_vctrl}}",
        f"vband0 band0 0 {bits['band0'] * vdd}",
        f"vband1 band1 0 {bits['band1'] * vdd}",
        "ven en 0 {vdd}",
        "xvco vctrl band0 band1 en clkp clkn vbp vbn vdd 0 vco",
        "xd2s clkp clkn clk vdd 0 d2s",
        "xbuf clk clk_out vdd 0 outbuf",
        "cload clk_out 0 250f",
        # vbp is held through 1 ohm in the vbp cases and left to its half-buffer in the others
        f"vhold vbp_hold 0 {{{vdd - swing - offset:.6f} + move_vbp}}",
        "rhold vbp vbp_hold {hold}",
        f".ic v(clkp)={vdd} v(clkn)={vdd - swing:.6f}",
        *TRANSIENT_SETUP,
    ]
    for name, (vctrl, vbp) in SENSITIVITY_CASES.items():
        body += [f"alterparam move_vctrl={vctrl * step:.4e}", f"alterparam move_vbp={vbp * step:.4e}",
                 f"alterparam hold={1 if vbp else 1e12:g}", "reset",
                 "tran 5p 40n 10n 10p", f"wrdata {name}.txt v(clkp)-v(clkn)"]
    body.append(".endc")
    return spice.deck("ring against vctrl and against vbp alone", at, "\n".join(body), top=False)


def vbp_ratio(frequencies):
    """The ring's frequency change with vbp alone over its change with vctrl, for equal steps."""
    values = {name: frequencies.get(name) for name in SENSITIVITY_CASES}
    if any(value is None or not np.isfinite(value) or value <= 0 for value in values.values()):
        raise ShareError("a sensitivity case has no frequency")
    vctrl = values["vctrl_low"] - values["vctrl_high"]
    vbp = values["vbp_low"] - values["vbp_high"]
    if vctrl <= 0 or vbp <= 0:
        raise ShareError("the ring does not speed up as vctrl or vbp falls")
    ratio = vbp / vctrl
    if not 0.2 < ratio < 1.5:
        raise ShareError(f"vbp alone moves the ring {ratio:.2f} times as much as vctrl")
    return float(ratio)


def measure_ratio(at, folder, band, swing, offset):
    cpu = spice.run(folder, "sensitivity", sensitivity_deck(at, band, swing, offset))
    frequencies = {}
    for name in SENSITIVITY_CASES:
        table = spice.read_table(Path(folder) / f"{name}.txt", ["diff"])
        rising = measure.edges(table["time"], table["diff"], 0.0, rising=True)
        frequencies[name] = measure.frequency(rising)[0]
    return vbp_ratio(frequencies), cpu
