"""The loop bench's two-run fallback: a behavioural ring, d2s and divider, and a lock check on transistors."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.ratio import STAGE_DEVICE, STAGE_DEVICES  # noqa: E402
from model import measure, spice  # noqa: E402
from model.blocks import CONTROL_SETUP, TRANSIENT_SETUP, levels  # noqa: E402

RATIO = 12
EDGE = 50e-12
# fb's lag behind ref at the start of the lock check
LOCK_LAG = 200e-12
LOCK_CYCLES = 10
# the ring's phase at which the behavioural divider first rises, so that fb starts low
DIVIDER_START = 3
# vbp sits on about 900 ohm from its half-buffer, which swamps a few hundred fF below 100 MHz,
# and there the extracted vco against the schematic bias part gave -160 fF at ss. At 3 GHz the
# capacitance carries the admittance.
LOAD_HZ = 3e9
SENSITIVITY_STEP = 3e-3


class FallbackError(RuntimeError):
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
        raise FallbackError(f"the netlist holds {len(start)} subcircuits {name}, not one")
    for end in range(start[0] + 1, len(lines)):
        words = lines[end].lower().split()
        if words and words[0] == ".ends":
            return lines[start[0]:end + 1]
        if words and words[0] == ".subckt":
            break
    raise FallbackError(f"subcircuit {name} has no .ends")


def vco_bias(text):
    """The vco without its four ring stages, as subcircuit vco_bias without clkp and clkn.

    The stage devices are taken out by name and every one must be found. A wire-load
    capacitor left on a net that no remaining device uses goes too, since it would float.
    """
    lines = _subcircuit(text, "vco")
    ports = lines[0].split()[2:]
    if [port.lower() for port in ports] != "vctrl band0 band1 en clkp clkn vbp vbn vdd vss".split():
        raise FallbackError("vco's ports are not vctrl band0 band1 en clkp clkn vbp vbn vdd vss")
    body = lines[1:-1]
    stages = [line for line in body if line.split() and STAGE_DEVICE.match(line.split()[0])]
    if len(stages) != STAGE_DEVICES:
        raise FallbackError(f"found {len(stages)} stage devices in vco, expected {STAGE_DEVICES}")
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
            raise FallbackError(f"{port} is still used in vco once its stages are out")
    header = ".subckt vco_bias vctrl band0 band1 en vbp vbn vdd vss"
    return "\n".join([header, *kept, ".ends vco_bias"]) + "\n"


TOP_CELLS = {"xvco": ("vco", 10), "xd2s": ("d2s", 5), "xdiv": ("divider", 7), "xbuf": ("outbuf", 4)}


def fallback_top(text):
    """The top level as culsbpll_fallback, with the ring, d2s and divider replaced by the models.

    outbuf goes as well, and with it the port clk_out. It lies outside the loop, and its 600 MHz
    edges would hold the time step down to tens of picoseconds for the whole run.
    """
    lines, nodes = [], {}
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "culsbpll"]:
            if "clk_out" not in words:
                raise FallbackError("the top level has no port clk_out")
            line = " ".join([".subckt", "culsbpll_fallback"] + [word for word in words[2:] if word != "clk_out"])
        elif words and words[0].lower() in TOP_CELLS:
            cell, count = TOP_CELLS[words[0].lower()]
            if words[-1].lower() != cell or len(words) != count + 2 or words[0].lower() in nodes:
                raise FallbackError(f"unexpected instance in the top level: {line}")
            nodes[words[0].lower()] = words[1:-1]
            continue
        elif words and words[0].lower() == ".ends":
            line = ".ends culsbpll_fallback"
            if set(nodes) != set(TOP_CELLS):
                raise FallbackError("the top level lacks " + ", ".join(sorted(set(TOP_CELLS) - set(nodes))))
            vctrl, band0, band1, en, clkp, clkn, vbp, vbn, vdd, vss = nodes["xvco"]
            clk, fb = nodes["xd2s"][2], nodes["xdiv"][4]
            if nodes["xd2s"][:2] != [clkp, clkn] or nodes["xdiv"][0] != clk or nodes["xbuf"][:2] != [clk, "clk_out"]:
                raise FallbackError("d2s, the divider and outbuf are not on the ring's clock")
            lines += ["* behavioural ring, d2s and divider",
                      f"xvco {vctrl} {band0} {band1} {en} {vbp} {vbn} {vdd} {vss} vco_bias",
                      f"xring {vctrl} {vbp} {vbn} phase {vdd} {vss} ring_model",
                      f"xdiv phase {fb} {vdd} {vss} divider_model"]
        lines.append(line)
    if not any(line.startswith(".subckt culsbpll_fallback") for line in lines):
        raise FallbackError("the top level holds no subcircuit culsbpll")
    return "\n".join(lines) + "\n"


def sharpness(frequency, edge=EDGE):
    """k in tanh(k sin(2 pi f t)) for a 10 to 90 % edge of that length."""
    return 2 * np.arctanh(0.8) / (2 * np.pi * frequency * edge)


def ring_model(params, band, bench):
    """The ring as its phase in cycles, at the band's fitted frequency.

    The fit is against V_s = vdd - vctrl. vbp's excess over its DC level (vctrl - offset) moves
    the swing by the measured ratio, since the proportional pump acts on the loads alone while
    the tails keep the current that vctrl sets through vbn.
    """
    gain, threshold, alpha = params.bands[band]
    swing = f"(v(vdd, vctrl) + {bench['ratio']:.6f} * (v(vctrl, vbp) - {bench['offset']:.6e}))"
    return "\n".join([
        ".subckt ring_model vctrl vbp vbn phase vdd vss",
        f"cload_vbp vbp vdd {bench['vbp']:.6e}",
        f"cload_vbn vbn vss {bench['vbn']:.6e}",
        # The phase is scaled by 1 nF so that the current stays near an ampere.
        f"bfrequency vss phase i = 1e-9 * {gain:.10e} * pow(max({swing} - {threshold:.10e}, 1e-12), "
        f"{alpha:.10e}) / max({swing}, 1e-3)",
        "cphase phase vss 1e-9",
        ".ends ring_model",
    ]) + "\n"


def divider_model(params, ratio=RATIO):
    """d2s and the divider: fb rises every ratio ring cycles, a divider delay after the ring's
    phase passes a whole cycle (where d2s's output would rise)."""
    target = ratio * params.reference_hz
    # A delay line would need fine steps at every edge, so the delay is taken as a phase at the target.
    start = DIVIDER_START + params.divider_delay * target
    return "\n".join([
        ".subckt divider_model phase fb vdd vss",
        f"bfb fb vss v = 0.5 * v(vdd) * (1 + tanh({ratio * sharpness(target):.6g} * "
        f"sin(2 * pi * (v(phase) - {start:.6f}) / {ratio})))",
        ".ends divider_model",
    ]) + "\n"


def phase_edges(times, phase):
    """Times at which the ring's phase passes whole cycles, where d2s's output would rise."""
    times = measure.column("time", times)
    phase = measure.column("phase", phase)
    if times.size != phase.size or times.size < 2:
        raise measure.MeasureError("time and phase differ in length or hold under two samples")
    if np.any(np.diff(times) <= 0) or np.any(np.diff(phase) <= 0):
        raise measure.MeasureError("time and phase must rise at every sample")
    cycles = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return np.interp(cycles, phase, times)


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
        raise FallbackError(f"the .ac run has no point at {at_hz:.3g} Hz")
    loads = {}
    for node in ("vbp", "vbn"):
        full, bias = (table[f"{node}_{variant}_real"][index] + 1j * table[f"{node}_{variant}_imag"][index]
                      for variant in ("full", "bias"))
        if full == 0 or bias == 0:
            raise FallbackError(f"{node} has no impedance in the .ac run")
        capacitance = (1 / full - 1 / bias).imag / (2 * np.pi * frequency)
        if not 0 < capacitance < 10e-12:
            raise FallbackError(f"the stages load {node} with {capacitance:.3g} F")
        loads[node] = float(capacitance)
    return loads


def vbp_offset(log):
    """vctrl - vbp at the DC point, as the load deck's log prints it."""
    found = [line.split() for line in log.splitlines() if line.startswith("vbp_offset")]
    if len(found) != 1 or len(found[0]) != 2:
        raise FallbackError("the load deck's log holds no single vbp offset")
    try:
        value = float(found[0][1])
    except ValueError:
        raise FallbackError(f"garbled vbp offset {found[0][1]!r}") from None
    if not abs(value) < 0.05:
        raise FallbackError(f"vbp lies {value * 1e3:.1f} mV from vctrl at the DC point")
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
        raise FallbackError("a sensitivity case has no frequency")
    vctrl = values["vctrl_low"] - values["vctrl_high"]
    vbp = values["vbp_low"] - values["vbp_high"]
    if vctrl <= 0 or vbp <= 0:
        raise FallbackError("the ring does not speed up as vctrl or vbp falls")
    ratio = vbp / vctrl
    if not 0.2 < ratio < 1.5:
        raise FallbackError(f"vbp alone moves the ring {ratio:.2f} times as much as vctrl")
    return float(ratio)


def measure_ratio(at, folder, band, swing, offset):
    cpu = spice.run(folder, "sensitivity", sensitivity_deck(at, band, swing, offset))
    frequencies = {}
    for name in SENSITIVITY_CASES:
        table = spice.read_table(Path(folder) / f"{name}.txt", ["diff"])
        rising = measure.edges(table["time"], table["diff"], 0.0, rising=True)
        frequencies[name] = measure.frequency(rising)[0]
    return vbp_ratio(frequencies), cpu


def settling_cell(params, band, netlist, top, bench, ratio=RATIO):
    """The subcircuits of the settling run, with culsbpll_fallback on top."""
    return "\n".join([vco_bias(netlist), ring_model(params, band, bench), divider_model(params, ratio),
                      fallback_top(top)])


# Lock check on transistors

def start_trim(fb_edges, reference_period, gain):
    """The ring's frequency error from open-loop fb edges, and the swing change that removes it.

    gain is the ring's d(ln f)/d(V_s) at the start swing, from the block fits; one step of it
    leaves the fit's slope error, a small part of the fit's offset."""
    fb = measure.column("fb edges", fb_edges)
    if fb.size < 3 or np.any(np.diff(fb) <= 0):
        raise measure.MeasureError("three increasing fb edges are needed")
    if not gain > 0:
        raise measure.MeasureError("the ring's gain must be positive")
    error = reference_period / (fb[-1] - fb[-2]) - 1
    return float(error), float(-error / gain)


def cycles_between(fb_edges, clock_edges):
    """Clock rising edges in each interval between consecutive fb rising edges."""
    fb = measure.column("fb edges", fb_edges)
    clock = measure.column("clock edges", clock_edges)
    if fb.size < 2 or clock.size < 2:
        raise measure.MeasureError("at least two fb edges and two clock edges are needed")
    if np.any(np.diff(fb) <= 0) or np.any(np.diff(clock) <= 0):
        raise measure.MeasureError("edge times are not strictly increasing")
    if clock[0] > fb[0] or clock[-1] < fb[-1]:
        raise measure.MeasureError("the clock edges do not span the fb edges")
    return np.diff(np.searchsorted(clock, fb))


def worst_count(counts, ratio=RATIO):
    """The count furthest from the ratio, the earlier on a tie."""
    counts = measure.column("counts", counts)
    if counts.size == 0:
        raise measure.MeasureError("no counts")
    return int(counts[np.argmax(np.abs(counts - ratio))])


def correction(ref_edges, fb_edges, times, vctrl):
    """fb's lag behind each ref edge, and whether the loop corrects it.

    vctrl is read at each ref edge, before that edge's pulses act. When fb is late the integral
    pump must lower vctrl over the run, which raises V_s and speeds the ring up (the reverse when
    fb is early), and the last lag must be smaller than the first.
    """
    ref, errors = measure.phase_error(ref_edges, fb_edges)
    times = measure.column("time", times)
    vctrl = measure.column("vctrl", vctrl)
    if times.size != vctrl.size or times.size < 2:
        raise measure.MeasureError("time and vctrl differ in length or hold under two samples")
    if ref[0] < times[0] or ref[-1] > times[-1]:
        raise measure.MeasureError("the ref edges lie outside the vctrl record")
    if errors[0] == 0:
        raise measure.MeasureError("the first phase error is zero, so no correction sign is defined")
    at_edges = np.interp(ref, times, vctrl)
    move = at_edges[-1] - at_edges[0]
    right_sign = np.sign(move) == -np.sign(errors[0])
    shrinks = abs(errors[-1]) < abs(errors[0])
    return {"errors": errors, "vctrl_move": float(move), "right_sign": bool(right_sign),
            "shrinks": bool(shrinks), "ok": bool(right_sign and shrinks)}
