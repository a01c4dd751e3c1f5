"""Block benches at signoff's corner, fitted into the behavioural loop model's parameters."""

import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import fits, spice, tuning  # noqa: E402
from model import measure as waveforms  # noqa: E402

REFERENCE_HZ = 50e6
DIVIDER_RATIO = 12
BANDS = (0, 1, 2, 3)
SWING_POINTS = 4
PROPORTIONAL = "proportionalpump"
C2_PLATES = 6
C1_PLATES = 50
EDGE = 100e-12
CONTROL_SETUP = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
# A node that a switch leaves floating can stop a transient's operating point ("trouble with
# node band0" on the detector deck at ss, 1.14 V, -40 C); a 1 Tohm shunt on every node holds it.
TRANSIENT_SETUP = [".options method=trap", ".options rshunt=1e12", *CONTROL_SETUP]

# AC fit range: well above the loop bandwidth, below the ring's own poles
AC_FIT_LOW, AC_FIT_HIGH = 1e6, 1e9
C1_AT_HZ = 1e6
BIAS_LOOP_LOW, BIAS_LOOP_HIGH = 1e5, 3e9


def window(vdd):
    """The control window's ends in V_s at supply vdd; the top is a fixed share of vdd."""
    text = (spice.ROOT / "spice" / "window.spice").read_text()
    values = dict(re.findall(r"(vs_min|vs_top_share)\s*=\s*([0-9.eE+-]+)", text))
    if set(values) != {"vs_min", "vs_top_share"}:
        raise spice.SimulationError("spice/window.spice lacks vs_min or vs_top_share")
    return float(values["vs_min"]), float(values["vs_top_share"]) * vdd


def levels(band):
    return {"band0": band & 1, "band1": band >> 1 & 1}


def swings(vdd):
    vs_min, vs_max = window(vdd)
    return np.linspace(vs_min, vs_max, SWING_POINTS)


# Deck pieces

def clocked(name, source, supply="vddb", drive="5f"):
    """A bench source into a kit buffer through 50 ohm, so the block sees a real edge.

    The drive node gets the few fF of a real source's wiring: a bare 50 ohm into one gate rang
    from step to step under trap and stopped the preset bench at tt."""
    return [f"v{name}_src {name}_src 0 {source}",
            f"r{name}_src {name}_src {name}_drive 50",
            f"c{name}_drive {name}_drive 0 {drive}",
            f"x{name}_buf {name} {name}_drive {supply} 0 sg13g2_buf_1"]


def level(name, value):
    return [f"v{name}_src {name}_src 0 {value}", f"r{name}_src {name}_src {name} 1k"]


def plates(top, bottom, count, prefix="xc1"):
    return [f"{prefix}_{index} {top} {bottom} cap_cmim w=30u l=60u" for index in range(1, count + 1)]


C2 = "\n".join(plates("vdd", "vbp", C2_PLATES, prefix="xc2"))
WIRES = ["cw_vctrl vctrl 0 20f", "cw_vbn vbn 0 20f"]
VCO = "xvco vctrl band0 band1 en clkp clkn vbp vbn vdd 0 vco"


def run_table(folder, name, text, files):
    """Runs a deck and reads the tables it writes, as {file: table}."""
    cpu = spice.run(folder, name, text)
    return {stem: spice.read_table(Path(folder) / f"{stem}.txt", columns) for stem, columns in files.items()}, cpu


# Ring tuning

def tune_deck(at, runs, tag, timing=(8e-9, 25e-9, 15e-12)):
    """Runs of (band, index, swing); timing is the record's start, the stop and the largest step."""
    start, stop, step = timing
    body = [
        "vdd vdd 0 {vdd}",
        "vctrl vctrl 0 {vdd-tune_swing}",
        "vband0 band0 0 {tune_band0*vdd}",
        "vband1 band1 0 {tune_band1*vdd}",
        "ven en 0 {vdd}",
        "xvco vctrl band0 band1 en clkp clkn vbp vbn vdd 0 vco",
        "xd2s clkp clkn clk vdd 0 d2s",
        "xbuf clk clk_out vdd 0 outbuf",
        "cload clk_out 0 250f",
        ".param tune_swing=0.5 tune_band0=0 tune_band1=0",
        ".ic v(clkp)={vdd} v(clkn)={vdd-tune_swing}",
        *TRANSIENT_SETUP,
    ]
    for band, index, swing in runs:
        bits = levels(band)
        body += [
            f"alterparam tune_swing={swing:.6f}",
            f"alterparam tune_band0={bits['band0']}",
            f"alterparam tune_band1={bits['band1']}",
            "reset",
            f"tran 5p {stop:.4e} {start:.4e} {step:.4e}",
            f"wrdata {tag}_{band}_{index}.txt v(clkp)-v(clkn)",
        ]
    body += [".endc"]
    return spice.deck("ring tuning for the loop", at, "\n".join(body), top=False)


def ring_frequency(folder, tag, band, index):
    table = spice.read_table(Path(folder) / f"{tag}_{band}_{index}.txt", ["diff"])
    rising = waveforms.edges(table["time"], table["diff"], 0.0, rising=True)
    return waveforms.frequency(rising[1:])[0]


def ring_run(at, folder, band, index, swing, low, high):
    """One tuning run, sized for a frequency between low and high: 50 steps a cycle at high,
    two and a half cycles at low to settle from the kick and four to count."""
    deck = tune_deck(at, [(band, index, swing)], "band", (2.5 / low, 6.5 / low, 1 / (50 * high)))
    cpu = spice.run(folder, f"band_{band}_{index}", deck)
    try:
        return ring_frequency(folder, "band", band, index), cpu
    except waveforms.MeasureError:
        return None, cpu


def ring_probe(at, folder, swing, low, high):
    """A short run at 20 steps a cycle that finds the frequency to about a percent, to size the
    first tuning run."""
    deck = tune_deck(at, [(0, 0, swing)], "probe", (1 / low, 5 / low, 1 / (20 * high)))
    cpu = spice.run(folder, "probe", deck)
    try:
        return ring_frequency(folder, "probe", 0, 0), cpu
    except waveforms.MeasureError:
        return None, cpu


# First guesses for the tuning runs. Every guess is checked by the run that it sizes, and a run
# that misses its range is run again around the frequency it found.
PROBE_RANGE = (40e6, 250e6)
# band 0's second point, from its first along a typical curve
TYPICAL_THRESHOLD, TYPICAL_ALPHA = 0.3, 2.5
# each band over the one below at the window's bottom (tt at -40, 27 and 125 C within 5 %)
BAND_STEPS = (1.36, 1.64, 1.115)
GUESS_MARGIN, TYPICAL_MARGIN = 1.1, 1.3


def ring_guess(points, freq, band, index):
    """The frequency expected at band and swing index from those measured before it (freq holds
    a list a band, bands and swings in order) and the factor it may be off by either way."""
    if index >= len(points) or len(freq) != band + 1 or len(freq[band]) != index:
        raise spice.SimulationError(f"band {band}, point {index}: the tuning runs before it are missing")
    if band == 0 and index == 0:
        raise spice.SimulationError("the first tuning run has nothing to be guessed from")
    if index == 0:
        return freq[band - 1][0] * BAND_STEPS[band - 1], GUESS_MARGIN
    if band > 0:
        # the same step in swing as in the band below
        below = freq[band - 1]
        return freq[band][index - 1] * below[index] / below[index - 1], GUESS_MARGIN
    own = freq[0]
    if index == 1:
        threshold, margin = TYPICAL_THRESHOLD, TYPICAL_MARGIN
    else:
        threshold = tuning.threshold_through((points[index - 2], own[index - 2]),
                                             (points[index - 1], own[index - 1]), TYPICAL_ALPHA)
        margin = GUESS_MARGIN
    step = (tuning.frequency(points[index], 1.0, threshold, TYPICAL_ALPHA)
            / tuning.frequency(points[index - 1], 1.0, threshold, TYPICAL_ALPHA))
    return own[index - 1] * float(step), margin


def bands(at, folder):
    points = swings(at["vdd"])
    result, cpu, freq = [], 0.0, []
    for band in BANDS:
        freq.append([])
        for index, swing in enumerate(points):
            if band == 0 and index == 0:
                low, high = PROBE_RANGE
                guess, seconds = ring_probe(at, folder, swing, low, high)
                cpu += seconds
                if guess is not None:
                    low, high = guess / GUESS_MARGIN, guess * GUESS_MARGIN
            else:
                guess, margin = ring_guess(points, freq, band, index)
                low, high = guess / margin, guess * margin
            for attempt in range(3):
                found, seconds = ring_run(at, folder, band, index, swing, low, high)
                cpu += seconds
                if found is None:
                    low, high = low / 3, low
                    continue
                # at most high, so that every cycle holds 50 steps
                if 0.95 * low <= found <= high:
                    break
                low, high = found / GUESS_MARGIN, found * GUESS_MARGIN
            else:
                raise spice.SimulationError(f"band {band} at {swing:.3f} V: no run brackets the ring's frequency")
            freq[band].append(found)
        (gain, threshold, alpha), error_pct = tuning.fit(points, freq[band])
        result.append({"gain": gain, "threshold": threshold, "alpha": alpha, "error_pct": error_pct,
                       "freq": freq[band]})
    return result, cpu


# Preset and start-up

def preset_deck(at, ring=True):
    """With ring False, only the run with en low: the preset level and its settling."""
    vdd = at["vdd"]
    body = [
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        f".param enable_on={int(ring)}",
        # 20 fF on the drive nodes: with 5 fF the run stopped on en_drive once the ring ran
        *clocked("en", f"pulse(0 {{enable_on*vdd}} 20n {EDGE} {EDGE} 10u 20u)", drive="20f"),
        *clocked("preset", f"pulse(0 {{vdd}} 20n {EDGE} {EDGE} 10u 20u)", drive="20f"),
        *level("band0", 0), *level("band1", 0),
        *level("sel0", 0), *level("sel1", vdd), *level("rstb", 0),
        VCO,
        "xpre preset vctrl vdd 0 vpreset",
        *plates("vdd", "vctrl", C1_PLATES),
        C2,
        *WIRES,
        # en and preset run from the logic across the block; without their wire the en
        # buffer's inner node rang under trap and stopped the run at ff
        "cw_en en 0 10f",
        "cw_preset preset 0 10f",
        "xd2s clkp clkn clk vdd 0 d2s",
        "xdiv clk sel0 sel1 rstb fb vdd 0 divider",
        "cw_fb fb 0 10f",
        "xbuf clk clk_out vdd 0 outbuf",
        "cload clk_out 0 250f",
        ".ic v(vctrl)={vdd} v(vbp)={vdd}",
        # Gear, since trap stopped on a time step too small on en_drive once the ring ran, at
        # ff, 1.14 V, 125 C and at tt, 125 C
        ".options method=gear",
        *CONTROL_SETUP,
    ]
    if ring:
        body += ring_start_control(vdd)
    body += [
        "tran 1n 2.5u 0 1n",
        "wrdata preset_off.txt v(preset) v(vctrl)",
        ".endc",
    ]
    return spice.deck("power-up with vctrl at vdd, en and preset rising together", at, "\n".join(body), top=False)


def ring_start_control(vdd):
    return [
        # The ring needs fine steps, so this run stops 250 ns after the clock's first rise and fall
        # once en is high (d2s may idle high before that). At ss with C1 of 90 pF the ring is
        # still slow then, and 120 ns held only four edges. vctrl drives gates alone, so its
        # settling runs again with en low and must agree at the overlap.
        "stop when time > 25n",
        "tran 25p 1.5u 0 100p",
        "delete all",
        f"stop when v(clk) < {vdd / 2:.4f}",
        "resume",
        "delete all",
        f"stop when v(clk) > {vdd / 2:.4f}",
        "resume",
        # a fall as well, since d2s may rise once as en comes up while the ring is still off
        # (at ss, 1.14 V, -40 C it started after 320 ns)
        "delete all",
        f"stop when v(clk) < {vdd / 2:.4f}",
        "resume",
        "let t_end = time[length(time) - 1] + 250n",
        "delete all",
        "stop when time > $&t_end",
        "resume",
        "wrdata preset_on.txt v(en) v(clk) v(vctrl)",
        "alterparam enable_on=0",
        "reset",
    ]


def preset(at, folder, ring=True):
    """The preset level and its settling, and with ring the ring's start from en. Only the cold
    start reads the start, so the benches that settle from a step leave the ring's run out."""
    names = {"preset_off": ["preset", "vctrl"]}
    if ring:
        names["preset_on"] = ["en", "clk", "vctrl"]
    tables, cpu = run_table(folder, "preset", preset_deck(at, ring), names)
    off = tables["preset_off"]
    vdd = at["vdd"]
    half = vdd / 2

    # the approach is timed from en with the ring's run, and from preset without it
    table, name = (tables["preset_on"], "en") if ring else (off, "preset")
    released = waveforms.edges(table["time"], table[name], half, rising=True)
    if released.size != 1:
        raise fits.FitError(f"{name} crossed vdd/2 upward {released.size} times, once expected")

    startup = None
    if ring:
        on = tables["preset_on"]
        clock = waveforms.edges(on["time"], on["clk"], half, rising=True)
        clock = clock[clock > released[0]]
        if clock.size < 5:
            raise fits.FitError(f"the ring gave {clock.size} clock edges after en, 5 or more expected")
        if fits.stalls(clock):
            raise fits.FitError("the ring stalls after its first clock edge")
        end_on = on["time"][-1]
        overlap = abs(np.interp(end_on, off["time"], off["vctrl"]) - on["vctrl"][-1])
        if overlap > 2e-3:
            raise fits.FitError(f"the runs with and without the ring differ by {overlap * 1e3:.1f} mV on vctrl")
        startup = clock[0] - released[0]

    settled, tau, error_pct = preset_settling(off, released[0])
    return {"swing_v": vdd - settled, "tau_s": tau, "startup_s": startup, "error_pct": error_pct}, cpu


def preset_settling(off, start):
    # vctrl slews before it settles, so the exponential is fitted to the whole approach from en
    tail = off["vctrl"][off["time"] >= off["time"][-1] - 100e-9]
    if np.ptp(tail) > 1e-3:
        raise fits.FitError(f"vctrl still moves by {np.ptp(tail) * 1e3:.1f} mV at the end of the run")
    settled = np.mean(tail)
    approach = off["time"] >= start
    _, tau, error_pct = fits.settling(off["time"][approach], off["vctrl"][approach], final=settled)
    return settled, tau, error_pct


# Pump currents

def pump_deck(at):
    points = swings(at["vdd"])
    vdd = at["vdd"]
    step = points[1] - points[0]
    on_up = "vdd 0 0 vdd"
    on_dn = "0 vdd vdd 0"
    body = [
        "vdd vdd 0 {vdd}",
        f"vctrl_src vctrl 0 {vdd - points[-1]:.6f}",
        "vband0 band0 0 0",
        "vband1 band1 0 0",
        "ven en 0 {vdd}",
        VCO,
        # held units: up on and dn off, or the reverse; each output held at its node's level
        f"xintegral_up {on_up} vbn band0 band1 integral_up vdd 0 chargepump",
        "vintegral_up vctrl integral_up 0",
        f"xintegral_dn {on_dn} vbn band0 band1 integral_dn vdd 0 chargepump",
        "vintegral_dn vctrl integral_dn 0",
        "evbp_level vbp_level 0 vbp 0 1",
    ]
    body += [f"xproportional_up {on_up} vbn band0 band1 proportional_up vdd 0 {PROPORTIONAL}",
             f"xproportional_dn {on_dn} vbn band0 band1 proportional_dn vdd 0 {PROPORTIONAL}"]
    body += [
        "vproportional_up vbp_level proportional_up 0",
        "vproportional_dn vbp_level proportional_dn 0",
        *CONTROL_SETUP,
    ]
    for band in BANDS:
        bits = levels(band)
        body += [
            f"alter vband0 dc={bits['band0'] * vdd}",
            f"alter vband1 dc={bits['band1'] * vdd}",
            # the sweep's end is padded by a quarter step so that rounding cannot drop the last point
            f"dc vctrl_src {vdd - points[-1]:.6f} {vdd - points[0] + step / 4:.6f} {step:.6f}",
            f"wrdata pumps_{band}.txt v(vctrl) v(vbp) i(vintegral_up) i(vintegral_dn)"
            " i(vproportional_up) i(vproportional_dn)",
        ]
    body += [".endc"]
    return spice.deck("pump units held on, into vctrl and the vbp level", at, "\n".join(body), top=False)


PUMP_NAMES = ("integral_up", "integral_dn", "proportional_up", "proportional_dn")


def pumps(at, folder):
    columns = ["vctrl", "vbp", *PUMP_NAMES]
    tables, cpu = run_table(folder, "pumps", pump_deck(at), {f"pumps_{band}": columns for band in BANDS})
    vs_min, vs_max = window(at["vdd"])
    centre = (vs_min + vs_max) / 2
    result = {name: [] for name in PUMP_NAMES}
    error_pct = 0.0
    for band in BANDS:
        table = tables[f"pumps_{band}"]
        swing = at["vdd"] - table["vctrl"]
        if swing.size != SWING_POINTS or np.max(np.abs(np.sort(swing) - swings(at["vdd"]))) > 1e-4:
            raise fits.FitError(f"band {band}: the pump sweep gave swings {np.round(swing, 4)}")
        for name in PUMP_NAMES:
            # the held source reads the current into the pump; a dn pump sources into the node
            current = table[name] if name.endswith("_up") else -table[name]
            coefficients, error = fits.quadratic(swing, current, centre)
            result[name].append(coefficients)
            error_pct = max(error_pct, error)
    result["error_pct"] = error_pct
    return result, cpu


# Bias generator's transimpedance at vbp and C1

# The .ac runs at the DC point with the ring still. Checked once at tt against a 10 uA step
# into vbp with the ring running, the resistance agreed within the ring's ripple (about 5 %).

def bias_deck(at):
    points = swings(at["vdd"])
    vdd = at["vdd"]
    vs_min, vs_max = window(at["vdd"])
    idle = "0 vdd 0 vdd"
    body = [
        "vdd vdd 0 {vdd}",
        f"vctrl_src vctrl 0 {vdd - points[0]:.6f}",
        "vband0 band0 0 0",
        "vband1 band1 0 0",
        "ven en 0 {vdd}",
        VCO,
        C2,
        *WIRES,
        f"xproportional {idle} vbn band0 band1 vbp vdd 0 {PROPORTIONAL}",
        "xd2s clkp clkn clk vdd 0 d2s",
        "iprobe 0 vbp dc 0 ac 1",
        f"vc1 c1_bottom 0 dc {vdd - (vs_min + vs_max) / 2:.6f} ac 1",
        *plates("vdd", "c1_bottom", C1_PLATES),
        *CONTROL_SETUP,
        # KLU is kept out of small-signal analyses, since it breaks .noise on this kit
        "option sparse",
    ]
    for band in BANDS:
        bits = levels(band)
        for index, swing in enumerate(points):
            body += [
                f"alter vband0 dc={bits['band0'] * vdd}",
                f"alter vband1 dc={bits['band1'] * vdd}",
                f"alter vctrl_src dc={vdd - swing:.6f}",
                f"ac dec 10 {AC_FIT_LOW:.3g} {AC_FIT_HIGH:.3g}",
                f"wrdata bias_{band}_{index}.txt real(v(vbp)) imag(v(vbp)) real(i(vc1)) imag(i(vc1))",
            ]

    # vbp's response to vctrl at the window's middle: the bias loop's pole and peaking
    body += ["alter @iprobe[acmag]=0", "alter @vctrl_src[acmag]=1",
             f"alter vctrl_src dc={vdd - (vs_min + vs_max) / 2:.6f}"]
    for band in BANDS:
        bits = levels(band)
        body += [
            f"alter vband0 dc={bits['band0'] * vdd}",
            f"alter vband1 dc={bits['band1'] * vdd}",
            f"ac dec 20 {BIAS_LOOP_LOW:.3g} {BIAS_LOOP_HIGH:.3g}",
            f"wrdata bias_loop_{band}.txt real(v(vbp)) imag(v(vbp))",
        ]
    body += [".endc"]
    return spice.deck("vbp transimpedance of the bias generator, and C1", at, "\n".join(body), top=False)


def bias(at, folder):
    points = swings(at["vdd"])
    names = [f"bias_{band}_{index}" for band in BANDS for index in range(len(points))]
    files = {name: ["zr", "zi", "cr", "ci"] for name in names}
    files.update({f"bias_loop_{band}": ["gr", "gi"] for band in BANDS})
    tables, cpu = run_table(folder, "bias", bias_deck(at), files)
    vs_min, vs_max = window(at["vdd"])
    centre = (vs_min + vs_max) / 2
    transimpedance, pole, error_pct = [], [], 0.0
    for band in BANDS:
        resistance, tau = [], []
        for index in range(len(points)):
            table = tables[f"bias_{band}_{index}"]
            r, t, error = fits.single_pole(table["time"], table["zr"] + 1j * table["zi"])
            resistance.append(r)
            tau.append(t)
            error_pct = max(error_pct, error)
        coefficients, error = fits.quadratic(points, resistance, centre)
        transimpedance.append(coefficients)
        error_pct = max(error_pct, error)
        coefficients, error = fits.quadratic(points, tau, centre)
        pole.append(coefficients)
        error_pct = max(error_pct, error)

    # C1 from its current at one frequency, which must be that of a capacitor
    table = tables["bias_0_0"]
    at_c1 = np.argmin(np.abs(table["time"] - C1_AT_HZ))
    current = table["cr"][at_c1] + 1j * table["ci"][at_c1]
    if abs(current.real) > 0.05 * abs(current.imag):
        raise fits.FitError(f"C1's current at {C1_AT_HZ:.3g} Hz is not that of a capacitor: {current:.3g}")
    c1 = abs(current.imag) / (2 * np.pi * table["time"][at_c1])
    loop = [fits.bias_loop(tables[f"bias_loop_{band}"]["time"],
                           tables[f"bias_loop_{band}"]["gr"] + 1j * tables[f"bias_loop_{band}"]["gi"])
            for band in BANDS]
    return {"transimpedance_ohm": transimpedance, "pole_s": pole, "error_pct": error_pct,
            "loop_pole_hz": [item[0] for item in loop], "loop_peaking_pct": [item[1] for item in loop]}, c1, cpu


# Detector pulses and the integral pump's charge per pulse pair

# Close to lock in fine steps, where the loop settles; out to the 2.5 ns of a 45 degree step
DETECTOR_LAGS = (-2500e-12, -600e-12, -150e-12, -60e-12, -20e-12, 0.0,
                 20e-12, 60e-12, 150e-12, 600e-12, 2500e-12)
# the detector bench's rows read lock and 20 ps either side only
NEAR_LOCK_LAGS = (-20e-12, 0.0, 20e-12)
# The second pair of edges comes at 30 ns; its charge is counted from 20 ns to the run's end
CHARGE_FROM = 20e-9


def pumps_on_detector(vdd, band, swing, ref, fb):
    """The detector driving both pump units, vctrl held at vdd - swing and the ring held still,
    with ref and fb from the sources given; i(vctrl_src) and i(vproportional) read the charge."""
    bits = levels(band)
    return [
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        f"vctrl_src vctrl 0 {vdd - swing:.6f}",
        *level("band0", bits["band0"] * vdd), *level("band1", bits["band1"] * vdd),
        "ven en 0 {vdd}",
        VCO,
        # the ring is held still: vbn comes from the replica alone
        "vring_hold clkp clkn 0",
        C2,
        *WIRES,
        *clocked("ref", ref),
        *clocked("fb", fb),
        *clocked("pump_en", f"pwl(0 0 2n 0 {2e-9 + EDGE:.4e} {vdd})"),
        "xpfd ref fb pump_en up upb dn dnb vdd 0 pfd",
        "xintegral up upb dn dnb vbn band0 band1 vctrl vdd 0 chargepump",
        f"xproportional up upb dn dnb vbn band0 band1 proportional_out vdd 0 {PROPORTIONAL}",
        # reads the proportional cell's current into its output from vbp
        "vproportional vbp proportional_out 0",
    ]


def detector_deck(at, lags=DETECTOR_LAGS):
    vdd = at["vdd"]
    vs_min, vs_max = window(at["vdd"])
    edges = f"pulse(0 {{vdd}} 10n {EDGE} {EDGE} {10e-9 - EDGE:.4e} 20n)"
    late = f"pulse(0 {{vdd}} {{10n + lag}} {EDGE} {EDGE} {10e-9 - EDGE:.4e} 20n)"
    body = [".param lag=0", *pumps_on_detector(vdd, 0, (vs_min + vs_max) / 2, edges, late), *TRANSIENT_SETUP]
    for index, lag in enumerate(lags):
        body += [f"alterparam lag={lag:.4e}", "reset", "tran 5p 34n 0 20p",
                 f"wrdata detector_{index}.txt v(ref) v(fb) v(up) v(dn) v(upb) v(dnb) i(vctrl_src)"
                 " i(vproportional)"]
    body.append(".endc")
    return spice.deck("detector pulses and both pumps' charge against the lag of fb behind ref", at,
                      "\n".join(body), top=False)


def detector(at, folder, pump, lags=DETECTOR_LAGS):
    """Against fb's lag behind ref, in the second cycle: the up and dn pulse widths, and the
    integral pump's charge into vctrl (held at the middle of the window, band 0) beyond its DC
    currents times those widths, as a time at the up current (model.fits.switching_width). The
    proportional cell's charge into vbp gives proportional_s in the same way, at its own up
    current. With lags near lock alone there is no switching width, and switching_s and
    proportional_s are None."""
    names = {f"detector_{index}": ["ref", "fb", "up", "dn", "upb", "dnb", "i_vctrl", "i_vbp"]
             for index in range(len(lags))}
    tables, cpu = run_table(folder, "detector", detector_deck(at, lags), names)
    half = at["vdd"] / 2
    up, dn, charge, proportional_charge = [], [], [], []
    for index, lag in enumerate(lags):
        table = tables[f"detector_{index}"]
        # the source holding vctrl reads the current into the node; an up pulse draws it out
        charge.append(-fits.charge(table["time"], table["i_vctrl"], CHARGE_FROM, table["time"][-1]))
        # the series source reads the current that the proportional cell draws from vbp
        proportional_charge.append(fits.charge(table["time"], table["i_vbp"], CHARGE_FROM, table["time"][-1]))
        ref_edges, fb_edges = (waveforms.edges(table["time"], table[name], half, rising=True) for name in ("ref", "fb"))
        if ref_edges.size != 2 or fb_edges.size != 2 or abs(fb_edges[1] - ref_edges[1] - lag) > 3e-12:
            raise fits.FitError(f"ref and fb do not rise twice {lag * 1e12:.0f} ps apart")
        start = min(ref_edges[1], fb_edges[1]) - 0.2e-9
        stop = max(ref_edges[1], fb_edges[1]) + 1e-9
        # At ss the late side's reset pulse is a runt that stays under half level yet still
        # switches its pump partly on, so widths are taken from the pulse's area.
        up.append(fits.pulse_width(table["time"], table["up"], at["vdd"], start, stop))
        dn.append(fits.pulse_width(table["time"], table["dn"], at["vdd"], start, stop))
        if lag == 0.0:
            # the pass gates need both polarities, so the lowest of the four sets the swing
            height = min(fits.pulse_height(table["time"], table[name], at["vdd"], start, stop,
                                           low_going=name.endswith("b"))
                         for name in ("up", "dn", "upb", "dnb"))
    middle = lags.index(0.0)
    if up[middle] <= 0 or dn[middle] <= 0:
        raise fits.FitError("up and dn do not both pulse with ref and fb together")
    vs_min, vs_max = window(at["vdd"])
    centre = (vs_min + vs_max) / 2
    currents = [fits.evaluate(pump[name][0], centre, centre) for name in ("integral_up", "integral_dn")]
    proportional_currents = [fits.evaluate(pump[name][0], centre, centre)
                             for name in ("proportional_up", "proportional_dn")]
    gain = fits.near_lock_gain(lags, charge, currents[0], 20e-12)
    proportional_gain = fits.near_lock_gain(lags, proportional_charge, proportional_currents[0], 20e-12)
    slope = fits.width_slope_near_lock(lags, up, dn, 20e-12)
    switching = proportional = None
    if lags != NEAR_LOCK_LAGS:
        _, proportional = fits.switching_width(lags, proportional_charge, up, dn, *proportional_currents)
        lags, switching = fits.switching_width(lags, charge, up, dn, *currents)
        switching = [float(value) for value in switching]
        proportional = [float(value) for value in proportional]
    return {"up_s": up[middle], "dn_s": dn[middle], "reset_s": (up[middle] + dn[middle]) / 2,
            "lag_s": list(lags), "up_width_s": up, "dn_width_s": dn,
            "switching_s": switching, "charge_c": charge,
            "proportional_s": proportional, "proportional_charge_c": proportional_charge,
            "near_lock_gain": float(gain), "proportional_near_lock_gain": float(proportional_gain),
            "width_slope": slope, "pulse_height_pct": height}, cpu


# Divider clock to output

def divider_deck(at):
    vdd = at["vdd"]
    fast = 1 / (DIVIDER_RATIO * REFERENCE_HZ)
    body = [
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        ".param clock_period=3n",
        *clocked("clk", f"pulse(0 {{vdd}} 1n {EDGE} {EDGE} {{clock_period/2-{EDGE}}} {{clock_period}})"),
        *level("sel0", 0), *level("sel1", vdd),
        *clocked("rstb", f"pwl(0 0 3n 0 {3e-9 + EDGE:.4e} {vdd})"),
        "xdiv clk sel0 sel1 rstb fb vdd 0 divider",
        "xbuf clk clk_out vdd 0 outbuf",
        "cload clk_out 0 250f",
        "cw_fb fb 0 10f",
        *level("ref", 0), *level("pump_en", vdd),
        "xpfd ref fb pump_en up upb dn dnb vdd 0 pfd",
        *TRANSIENT_SETUP,
        # A slow clock first: its delay cannot pass a clock period, which places the fast one's.
        "tran 10p 85n 0 100p",
        "wrdata divider_slow.txt v(clk) v(fb)",
        f"alterparam clock_period={fast:.6e}",
        "reset",
        "tran 5p 45n 0 20p",
        "wrdata divider_fast.txt v(clk) v(fb)",
        ".endc",
    ]
    return spice.deck("divider clock to output at ratio 12", at, "\n".join(body), top=False)


def divider(at, folder):
    tables, cpu = run_table(folder, "divider", divider_deck(at),
                            {"divider_slow": ["clk", "fb"], "divider_fast": ["clk", "fb"]})
    half = at["vdd"] / 2
    found = {}
    for name in ("slow", "fast"):
        table = tables[f"divider_{name}"]
        clock = waveforms.edges(table["time"], table["clk"], half, rising=True)
        fb = waveforms.edges(table["time"], table["fb"], half, rising=True)
        if fb.size < 2:
            raise fits.FitError(f"{name} clock: {fb.size} fb edges, at least 2 expected")
        period = np.median(np.diff(clock))
        ratio = np.diff(fb) / period
        if np.max(np.abs(ratio - DIVIDER_RATIO)) > 0.01:
            raise fits.FitError(f"{name} clock: fb comes every {np.round(ratio, 2)} clock periods, not 12")
        delay = fits.delays(clock, fb)
        if np.ptp(delay) > 2e-12:
            raise fits.FitError(f"{name} clock: the delay moves by {np.ptp(delay) * 1e12:.1f} ps between edges")
        found[name] = (float(np.mean(delay)), period)
    slow, (fast, period) = found["slow"][0], found["fast"]
    fast += period * round((slow - fast) / period)
    if abs(fast - slow) > 0.2 * period:
        raise fits.FitError(f"the delay is {fast * 1e12:.0f} ps at 600 MHz and {slow * 1e12:.0f} ps slow")
    return {"delay_s": fast, "slow_delay_s": slow}, cpu


# Bench

def measure_blocks(at, folder, ring_start=True):
    """Every block's fit at one corner. Without ring_start the preset fit leaves out the ring's
    start from en, which only the cold start reads."""
    folder = Path(folder)
    vs_min, vs_max = window(at["vdd"])
    cpu = {}

    # three streams of runs, each run in its own folder
    def pump_and_detector():
        pump, pump_cpu = pumps(at, folder / "pumps")
        return pump, pump_cpu, detector(at, folder / "detector", pump)

    def bias_block():
        return preset(at, folder / "preset", ring_start), bias(at, folder / "bias"), divider(at, folder / "divider")

    with ThreadPoolExecutor(max_workers=3) as pool:
        streams = [pool.submit(bands, at, folder / "bands"), pool.submit(pump_and_detector), pool.submit(bias_block)]
        (band_fits, cpu["bands"]), pumped, biased = [stream.result() for stream in streams]
    pump, cpu["pumps"], (reset, cpu["detector"]) = pumped
    (start, cpu["preset"]), (transimpedance, c1, cpu["bias"]), (delay, cpu["divider"]) = biased
    params = {
        "generator": "model/blocks.py",
        "corner": at["name"],
        "vdd": at["vdd"],
        "temp": at["temp"],
        "reference_hz": REFERENCE_HZ,
        "window": {"vs_min": vs_min, "vs_max": vs_max},
        "bands": [{name: item[name] for name in ("gain", "threshold", "alpha", "error_pct")}
                  for item in band_fits],
        "preset": {name: start[name] for name in ("swing_v", "tau_s", "startup_s")},
        "pumps": pump,
        "bias": transimpedance,
        "c1_f": c1,
        "detector": {name: reset[name]
                     for name in ("reset_s", "lag_s", "up_width_s", "dn_width_s", "switching_s", "proportional_s")},
        "divider": {"delay_s": delay["delay_s"]},
    }
    extra = {"band_freq": [item["freq"] for item in band_fits], "preset_fit_error_pct": start["error_pct"],
             "up_s": reset["up_s"], "dn_s": reset["dn_s"], "near_lock_gain": reset["near_lock_gain"],
             "slow_delay_s": delay["slow_delay_s"], "cpu": cpu}
    return params, extra


def measure(at, folder):
    """The loop model's parameters at one corner, measured in folder."""
    return measure_blocks(at, folder)[0]


def figures(params, extra):
    lines = []
    for band, item in enumerate(params["bands"]):
        lines += [(f"fit_error_band{band}_pct", item["error_pct"]),
                  (f"band{band}_low_mhz", extra["band_freq"][band][0] / 1e6),
                  (f"band{band}_high_mhz", extra["band_freq"][band][-1] / 1e6),
                  (f"band{band}_alpha", item["alpha"]),
                  (f"band{band}_threshold_v", item["threshold"])]
    start = params["preset"]
    lines += [("preset_swing_v", start["swing_v"]), ("preset_tau_ns", start["tau_s"] * 1e9),
              ("preset_startup_ns", start["startup_s"] * 1e9),
              ("preset_fit_error_pct", extra["preset_fit_error_pct"])]
    pump = params["pumps"]
    for band in BANDS:
        for name in PUMP_NAMES:
            lines.append((f"{name}_b{band}_ua", pump[name][band][0] * 1e6))
    lines.append(("pump_fit_error_pct", pump["error_pct"]))
    bias_fit = params["bias"]
    for band in BANDS:
        lines += [(f"transimpedance_b{band}_kohm", bias_fit["transimpedance_ohm"][band][0] / 1e3),
                  (f"bias_pole_b{band}_ns", bias_fit["pole_s"][band][0] * 1e9)]
    for band in BANDS:
        lines += [(f"bias_loop_pole_b{band}_mhz", bias_fit["loop_pole_hz"][band] / 1e6),
                  (f"bias_loop_peaking_b{band}_pct", bias_fit["loop_peaking_pct"][band])]
    lines += [("bias_loop_pole_mhz", min(bias_fit["loop_pole_hz"]) / 1e6),
              ("bias_loop_peaking_pct", max(bias_fit["loop_peaking_pct"]))]
    detector_table = params["detector"]
    lines += [("bias_fit_error_pct", bias_fit["error_pct"]),
              ("c1_pf", params["c1_f"] * 1e12),
              ("reset_ps", params["detector"]["reset_s"] * 1e12),
              ("reset_up_ps", extra["up_s"] * 1e12),
              ("reset_dn_ps", extra["dn_s"] * 1e12),
              ("switching_lead_ps", detector_table["switching_s"][0] * 1e12),
              ("switching_lag_ps", detector_table["switching_s"][-1] * 1e12),
              ("proportional_switching_lead_ps", detector_table["proportional_s"][0] * 1e12),
              ("proportional_switching_lag_ps", detector_table["proportional_s"][-1] * 1e12),
              ("integral_gain_near_lock", extra["near_lock_gain"]),
              ("divider_delay_ps", params["divider"]["delay_s"] * 1e12),
              ("divider_delay_slow_clock_ps", extra["slow_delay_s"] * 1e12)]
    for name, seconds in extra["cpu"].items():
        lines.append((f"{name}_cpu_s", seconds))
    lines.append(("blocks_cpu_s", sum(extra["cpu"].values())))
    return lines


def main():
    at = spice.corner()
    started = time.process_time()
    params, extra = measure_blocks(at, at["dir"] / "blocks")
    values = [value for item in params["bands"] for value in item.values()]
    values += [value for name in PUMP_NAMES for row in params["pumps"][name] for value in row]
    values += [value for row in params["bias"]["transimpedance_ohm"] + params["bias"]["pole_s"] for value in row]
    if not np.all(np.isfinite(values)):
        raise fits.FitError("a fitted parameter is not finite")
    (at["dir"] / "params.json").write_text(json.dumps(params, indent=2) + "\n")
    extra["cpu"]["python"] = time.process_time() - started
    lines = figures(params, extra)
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, tuning.FitError, fits.FitError, waveforms.MeasureError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
