"""Both pump units' charge near lock at a lock band and swing, lag by lag in one transient."""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, fits, spice  # noqa: E402
from model import measure as waveforms  # noqa: E402
from model.blocks import EDGE, TRANSIENT_SETUP  # noqa: E402

PERIOD = 1 / blocks.REFERENCE_HZ
FIRST_EDGE = 10e-9
# dense where the loop settles (fb 7 to 95 ps ahead) and across lock
LAGS = (-100e-12, -70e-12, -50e-12, -35e-12, -20e-12, -10e-12, 0.0, 10e-12, 20e-12)
# Held for three cycles, the third differed from the second by at most 0.002 fC of integral and
# 0.07 fC of proportional charge at tt and ss (0.13 fC, 5.6 % at lag 0, at ss, 1.14 V, -40 C),
# so each lag is read from its second cycle.
CYCLES = 2
# The first lag starts from the DC point with both pumps idle, a larger step for the unit's slow
# nodes than the few ps between lags, so it is held one cycle longer.
LEAD_CYCLES = 1
# a cycle's charge is counted from 5 ns before its ref edge to 5 ns before the next one
CYCLE_OFFSET = 5e-9
# pulse widths are read from 0.2 ns before the first edge to 1 ns after the later one
WIDTH_BEFORE, WIDTH_AFTER = 0.2e-9, 1e-9
EDGE_TOLERANCE = 3e-12
NEAR = 20e-12
# ngspice restarts its step small at every breakpoint, so a source of breakpoints alone, one
# every 20 ps from 0.2 ns before each ref edge to 1.4 ns after it, holds the step fine through
# the pulses while it grows to MAX_STEP between them. At tt (band 1) and ss (band 2) both gains
# came within 0.6 % and the widths within 1.2 ps of runs at 10 ps steps throughout, which took
# 201 and 211 CPU-seconds against 80 and 76. 20 ps steps throughout took 121 at tt and were 3 %
# off in the integral gain.
GRID_STEP = 20e-12
GRID_SPAN = (-0.2e-9, 1.4e-9)
# The largest step is kept off the 10 ps grid that the edges lie on: at 20 ps, a run of full
# steps from one fb edge ended a rounding error short of the next, and ngspice stopped on a
# time step too small.
MAX_STEP = 97.319e-12
COLUMNS = ["ref", "fb", "up", "dn", "i_vctrl", "i_vbp"]


# Lag plan

def schedule(lags=LAGS, cycles=CYCLES, lead=LEAD_CYCLES):
    """fb's lag behind ref in each reference cycle of the run."""
    lags = waveforms.column("lags", lags, fits.FitError)
    if lags.size < 3:
        raise fits.FitError(f"{lags.size} lags, at least 3 needed")
    if np.any(np.diff(lags) <= 0):
        raise fits.FitError("the lags must rise from one to the next")
    if np.max(np.abs(lags)) >= PERIOD / 4:
        raise fits.FitError("a lag reaches a quarter of the reference period")
    if cycles < 2 or lead < 0 or cycles != int(cycles) or lead != int(lead):
        raise fits.FitError(f"{cycles} cycles a lag and {lead} lead cycles: 2 or more and 0 or more expected")
    plan = []
    for index, lag in enumerate(lags):
        plan += [float(lag)] * (int(cycles) + (int(lead) if index == 0 else 0))
    return plan


def last_cycles(plan):
    """The index of each lag's last cycle in the plan; a lag held once or coming back fails."""
    plan = waveforms.column("plan", plan, fits.FitError)
    if plan.size < 2:
        raise fits.FitError(f"a plan of {plan.size} cycles")
    ends = [index for index in range(plan.size) if index + 1 == plan.size or plan[index + 1] != plan[index]]
    starts = [0] + [end + 1 for end in ends[:-1]]
    if len(set(plan[ends])) != len(ends):
        raise fits.FitError("a lag comes back after another one")
    if any(end - start < 1 for start, end in zip(starts, ends)):
        raise fits.FitError("a lag is held for one cycle only, so its settling cannot be read")
    return ends


def windows(count):
    """Each reference cycle's span, from CYCLE_OFFSET before its ref edge to as much before the next."""
    return [(FIRST_EDGE + index * PERIOD - CYCLE_OFFSET, FIRST_EDGE + (index + 1) * PERIOD - CYCLE_OFFSET)
            for index in range(count)]


# Deck

def fb_source(vdd, plan):
    """fb as a PWL source: a rise plan[k] after ref's in every cycle k, high for half a period."""
    points = ["0 0"]
    for index, lag in enumerate(plan):
        rise = FIRST_EDGE + index * PERIOD + lag
        fall = rise + PERIOD / 2
        for moment, value in ((rise, 0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)):
            points.append(f"{moment * 1e12:.3f}p {value}")
    return "pwl(" + " ".join(points) + ")"


def grid_source(plan):
    """A PWL source of 0 V whose only purpose is its breakpoints around each ref edge."""
    points = ["0 0"]
    before, after = GRID_SPAN
    count = int(round((after - before) / GRID_STEP))
    for index in range(len(plan)):
        edge = FIRST_EDGE + index * PERIOD
        points += [f"{(edge + before + step * GRID_STEP) * 1e12:.3f}p 0" for step in range(count + 1)]
    return "pwl(" + " ".join(points) + ")"


def deck(at, band, swing, plan, step=MAX_STEP):
    vdd = at["vdd"]
    ref = f"pulse(0 {{vdd}} {FIRST_EDGE:.4e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})"
    stop = windows(len(plan))[-1][1] + 0.5e-9
    body = [
        *blocks.pumps_on_detector(vdd, band, swing, ref, fb_source(vdd, plan)),
        f"vgrid grid 0 {grid_source(plan)}",
        "rgrid grid 0 1meg",
        *TRANSIENT_SETUP,
        f"tran 5p {stop:.6e} 0 {step * 1e12:.3f}p",
        "wrdata nearlock.txt v(ref) v(fb) v(up) v(dn) i(vctrl_src) i(vproportional)",
        ".endc",
    ]
    return spice.deck(f"both pumps' charge near lock in band {band} at a swing of {swing:.3f} V, "
                      "fb stepped over its lags behind ref", at, "\n".join(body), top=False)


# Reading the run

def lag_table(table, plan, vdd):
    """From each lag's last cycle: the up and dn widths and both pumps' charge, signed so that
    an up pulse's charge is positive, and each charge's change from the cycle before."""
    for name in ("time", *COLUMNS):
        if name not in table:
            raise fits.FitError(f"the record lacks {name}")
    ends = last_cycles(plan)
    time_s = table["time"]
    half = vdd / 2
    ref, fb = (waveforms.edges(time_s, table[name], half, rising=True) for name in ("ref", "fb"))
    if ref.size != len(plan) or fb.size != len(plan):
        raise fits.FitError(f"ref rose {ref.size} times and fb {fb.size}, {len(plan)} expected")
    if abs(ref[0] - FIRST_EDGE) > 1e-9 or np.any(np.abs(np.diff(ref) - PERIOD) > EDGE_TOLERANCE):
        raise fits.FitError("ref does not rise once every reference period from the first edge")
    lag_found = fb - ref
    wrong = np.flatnonzero(np.abs(lag_found - np.asarray(plan)) > EDGE_TOLERANCE)
    if wrong.size:
        index = wrong[0]
        raise fits.FitError(f"cycle {index}: fb rises {lag_found[index] * 1e12:.1f} ps after ref, "
                            f"{plan[index] * 1e12:.1f} ps expected")
    spans = windows(len(plan))

    def charges(index):
        start, stop = spans[index]
        # the source holding vctrl reads the current into the node; an up pulse draws it out
        return (-fits.charge(time_s, table["i_vctrl"], start, stop),
                fits.charge(time_s, table["i_vbp"], start, stop))

    result = {name: [] for name in ("up_width_s", "dn_width_s", "integral_c", "proportional_c",
                                    "integral_settle_c", "proportional_settle_c")}
    for end in ends:
        start = min(ref[end], fb[end]) - WIDTH_BEFORE
        stop = max(ref[end], fb[end]) + WIDTH_AFTER
        result["up_width_s"].append(fits.pulse_width(time_s, table["up"], vdd, start, stop))
        result["dn_width_s"].append(fits.pulse_width(time_s, table["dn"], vdd, start, stop))
        (integral, proportional), (integral_before, proportional_before) = charges(end), charges(end - 1)
        result["integral_c"].append(integral)
        result["proportional_c"].append(proportional)
        result["integral_settle_c"].append(integral - integral_before)
        result["proportional_settle_c"].append(proportional - proportional_before)
    return {"lag_s": [plan[end] for end in ends], **result}


def beyond_dc(lags, found, currents):
    """Each pump's charge beyond its DC currents times the widths, as time at its up current,
    and its charge per second of lag across lock over that current."""
    result = {}
    for pump, key in (("integral", "switching_s"), ("proportional", "proportional_s")):
        up, dn = currents[f"{pump}_up"], currents[f"{pump}_dn"]
        _, extra = fits.switching_width(lags, found[f"{pump}_c"], found["up_width_s"], found["dn_width_s"], up, dn)
        result[key] = [float(value) for value in extra]
        result[f"{pump}_gain"] = float(fits.near_lock_gain(lags, found[f"{pump}_c"], up, NEAR))
    return result


def measure(at, folder, pump, band, swing, lags=LAGS):
    """Both pumps' charge against fb's lag behind ref, in band with vctrl held at vdd - swing,
    from one transient that holds each lag for CYCLES reference cycles."""
    if band not in blocks.BANDS:
        raise fits.FitError(f"band {band} is not one of {blocks.BANDS}")
    vs_min, vs_max = blocks.window(at["vdd"])
    if not 0 < swing < at["vdd"]:
        raise fits.FitError(f"a swing of {swing} V lies outside the supply")
    plan = schedule(lags)
    tables, cpu = blocks.run_table(folder, "nearlock", deck(at, band, swing, plan), {"nearlock": COLUMNS})
    found = lag_table(tables["nearlock"], plan, at["vdd"])
    centre = (vs_min + vs_max) / 2
    currents = {name: float(fits.evaluate(pump[name][band], swing, centre)) for name in blocks.PUMP_NAMES}
    return {"band": band, "swing_v": swing, **found, **beyond_dc(found["lag_s"], found, currents),
            "currents_a": currents, "cpu_s": cpu}


# Bench

def point_name(band, swing):
    return f"b{band}_{swing * 1e3:.0f}mv"


def lag_name(lag):
    return f"{'lead' if lag < 0 else 'lag'}{abs(lag) * 1e12:.0f}"


def figures(result):
    prefix = point_name(result["band"], result["swing_v"])
    lines = []
    for index, lag in enumerate(result["lag_s"]):
        name = f"{prefix}_{lag_name(lag)}"
        lines += [(f"{name}_up_ps", result["up_width_s"][index] * 1e12),
                  (f"{name}_dn_ps", result["dn_width_s"][index] * 1e12),
                  (f"{name}_integral_fc", result["integral_c"][index] * 1e15),
                  (f"{name}_proportional_fc", result["proportional_c"][index] * 1e15),
                  (f"{name}_integral_beyond_ps", result["switching_s"][index] * 1e12),
                  (f"{name}_proportional_beyond_ps", result["proportional_s"][index] * 1e12),
                  (f"{name}_integral_settle_fc", result["integral_settle_c"][index] * 1e15),
                  (f"{name}_proportional_settle_fc", result["proportional_settle_c"][index] * 1e15)]
    lines += [(f"{prefix}_integral_gain", result["integral_gain"]),
              (f"{prefix}_proportional_gain", result["proportional_gain"]),
              (f"{prefix}_cpu_s", result["cpu_s"])]
    return lines


def point(text):
    try:
        band, swing = text.split(":")
        return int(band), float(swing)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not band:swing, as 1:0.625") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", nargs="+", type=point, help="band:swing in V, as 1:0.625")
    args = parser.parse_args(argv)
    at = spice.corner()
    started = time.process_time()
    pump, pump_cpu = blocks.pumps(at, at["dir"] / "pumps")
    results = []
    for band, swing in args.points:
        results.append(measure(at, at["dir"] / f"nearlock_{point_name(band, swing)}", pump, band, swing))
    (at["dir"] / "nearlock.json").write_text(json.dumps(results, indent=2) + "\n")
    lines = [line for result in results for line in figures(result)]
    lines += [("pumps_cpu_s", pump_cpu), ("python_cpu_s", time.process_time() - started)]
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, fits.FitError, waveforms.MeasureError) as error:
        print(f"near-lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
