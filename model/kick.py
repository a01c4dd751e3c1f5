"""Charge kicks on vctrl and vbp of the drawn vco at the loop's band and swing.

A proportional pulse's worth of charge lands on vbp for 1 ns and decays through the vbp
half-buffer, as in the loop, and the phase that the ring gains against an unkicked run gives
vbp's share of the ring's gain at the pulses' own time scale; the lock points take that case
into the model's fits. Outside CI a kick on C1 checks the integral path's gain against the
band's fit in the same way.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, measure, spice  # noqa: E402
from model.blocks import C2, TRANSIENT_SETUP, VCO, WIRES, levels, plates  # noqa: E402
from model.params import ParameterError, Parameters  # noqa: E402

KICK_AT = 60e-9
KICK_WIDTH = 1e-9
STOP = 400e-9
# the integral kick moves vctrl by about 2 mV on C1, the proportional one vbp by about 5 mV on C2
INTEGRAL_CHARGE = 240e-15
PROPORTIONAL_CHARGE = 13.5e-15
# the integral kick's frequency step is read from the phase's slope after the bias has settled
SLOPE_FROM = 200e-9
CASES = ("base", "integral", "proportional")
# up, upb, dn and dnb of a pump unit with both switches off
PARKED = "0 vdd 0 vdd"
COLUMNS = ["diff", "vctrl", "vbp"]


def kick_deck(at, band, swing, target_hz, cases=CASES, stop=STOP, proportional_charge=PROPORTIONAL_CHARGE):
    bits = levels(band)
    vdd = at["vdd"]
    body = [
        ".param charge_integral=0 charge_proportional=0",
        "vdd vdd 0 {vdd}",
        f"vband0 band0 0 {bits['band0'] * vdd}",
        f"vband1 band1 0 {bits['band1'] * vdd}",
        "ven en 0 {vdd}",
        VCO,
        "xd2s clkp clkn clk vdd 0 d2s",
        "xbuf clk clk_out vdd 0 outbuf",
        "cload clk_out 0 250f",
        *plates("vdd", "vctrl", blocks.C1_PLATES),
        C2,
        *WIRES,
        # the pump units, parked, load vctrl and vbp as in the loop
        f"xintegral {PARKED} vbn band0 band1 vctrl vdd 0 chargepump",
        f"xproportional {PARKED} vbn band0 band1 vbp vdd 0 {blocks.PROPORTIONAL}",
        # both kicks pull charge to ground, which speeds the ring up
        f"ikick_integral vctrl 0 pulse(0 {{charge_integral/{KICK_WIDTH:g}}} {KICK_AT:g} 20p 20p {KICK_WIDTH:g} 1)",
        f"ikick_proportional vbp 0 pulse(0 {{charge_proportional/{KICK_WIDTH:g}}} {KICK_AT:g} 20p 20p "
        f"{KICK_WIDTH:g} 1)",
        f".ic v(clkp)={vdd} v(clkn)={vdd - swing:.6f} v(vctrl)={vdd - swing:.6f}",
        *TRANSIENT_SETUP,
    ]
    charges = {"base": (0, 0), "integral": (INTEGRAL_CHARGE, 0), "proportional": (0, proportional_charge)}
    for name in cases:
        integral, proportional = charges[name]
        body += [f"alterparam charge_integral={integral:.4e}", f"alterparam charge_proportional={proportional:.4e}",
                 "reset", f"tran 5p {stop:g} 0 {1 / (50 * target_hz):.4e}",
                 f"wrdata {name}.txt v(clkp)-v(clkn) v(vctrl) v(vbp)"]
    body.append(".endc")
    return spice.deck("charge kicks on vctrl and vbp", at, "\n".join(body), top=False)


# Measurement

def phase_gained(base_edges, kicked_edges, frequency_hz, start):
    """Cycles that the kicked ring gains on the unkicked one at each of the latter's edges after
    start, from edges paired by count."""
    base = measure._edge_series("base edges", base_edges)
    kicked = measure._edge_series("kicked edges", kicked_edges)
    if base.size < 3 or kicked.size < 3:
        raise measure.MeasureError("at least three edges are needed in each run")
    if not frequency_hz > 0:
        raise measure.MeasureError("the frequency must be positive")
    count = min(base.size, kicked.size)
    base, kicked = base[:count], kicked[:count]
    # a kick moves the ring by well under a cycle before start, so edges pair by count
    if abs(kicked[0] - base[0]) * frequency_hz > 0.25:
        raise measure.MeasureError("the runs' first edges lie more than a quarter cycle apart")
    after = base > start
    if np.count_nonzero(after) < 2:
        raise measure.MeasureError("fewer than two edges after the kick")
    return base[after], (base[after] - kicked[after]) * frequency_hz


def excess_area(times, kicked, base_times, base):
    """The integral over time of the unkicked run's node minus the kicked run's, in volt-seconds."""
    times = measure.column("time", times)
    base_times = measure.column("base time", base_times)
    kicked = measure.column("kicked signal", kicked)
    base = measure.column("base signal", base)
    if times.size != kicked.size or base_times.size != base.size or times.size < 2 or base_times.size < 2:
        raise measure.MeasureError("a run's time and signal differ in length or hold under two samples")
    if abs(times[-1] - base_times[-1]) > 1e-12:
        raise measure.MeasureError("the two runs end at different times")
    return float(np.trapezoid(base - np.interp(base_times, times, kicked), base_times))


def share(cycles, slope_hz_per_v, area_v_s):
    """The ring's phase gain from vbp over what the band's gain in V_s would give for the same
    excess, that is vbp's share of the gain."""
    if not slope_hz_per_v > 0 or not area_v_s > 0:
        raise measure.MeasureError("the band's slope and vbp's excess area must be positive")
    if not cycles > 0:
        raise measure.MeasureError("the proportional kick did not speed the ring up")
    return float(cycles / (slope_hz_per_v * area_v_s))


def integral_frequency(times, cycles, start=SLOPE_FROM):
    """The frequency step after an integral kick, from the slope of the phase gained after start."""
    times = measure.column("time", times)
    cycles = measure.column("cycles", cycles)
    late = times > start
    if np.count_nonzero(late) < 10:
        raise measure.MeasureError("fewer than ten edges after the bias has settled")
    return float(np.polyfit(times[late], cycles[late], 1)[0])


def kick(at, folder, params, band, swing, target_hz):
    cpu = spice.run(folder, "kick", kick_deck(at, band, swing, target_hz))
    tables = {name: spice.read_table(Path(folder) / f"{name}.txt", COLUMNS) for name in CASES}
    edges = {name: measure.edges(table["time"], table["diff"], 0.0, rising=True) for name, table in tables.items()}
    base = tables["base"]
    slope = (params.ring_hz(band, swing + 1e-3) - params.ring_hz(band, swing - 1e-3)) / 2e-3

    # integral: the step in V_s is the charge over C1, read back from vctrl itself
    times, cycles = phase_gained(edges["base"], edges["integral"], target_hz, KICK_AT)
    step = integral_frequency(times, cycles)
    moved = base["vctrl"][-1] - tables["integral"]["vctrl"][-1]
    integral_ratio = step / (slope * moved)

    # proportional: vbp's excess over vctrl's, since vbp follows vctrl through its half-buffer
    times, cycles = phase_gained(edges["base"], edges["proportional"], target_hz, KICK_AT)
    kicked = tables["proportional"]
    area = (excess_area(kicked["time"], kicked["vbp"], base["time"], base["vbp"])
            - excess_area(kicked["time"], kicked["vctrl"], base["time"], base["vctrl"]))
    found = share(cycles[-1], slope, area)
    return {"band": band, "swing": swing, "slope": slope, "integral_ratio": integral_ratio, "share": found,
            "ohm": area / PROPORTIONAL_CHARGE, "model_ohm": params.transimpedance(band, swing), "cpu": cpu}


def main():
    from model import run
    at = spice.corner()
    folder = at["dir"]
    data, _ = blocks.measure_blocks(at, folder / "blocks")
    params = Parameters(data)
    points = {}
    for ratio in (run.RATIO, run.LOW_RATIO):
        band = run.search_band(params, ratio)
        if band is None:
            raise ParameterError(f"no band reaches ratio {ratio} at the preset level")
        points[ratio] = (band, params.swing_for(band, ratio * run.REFERENCE_HZ))
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {ratio: pool.submit(kick, at, folder / f"n{ratio}", params, band, swing, ratio * run.REFERENCE_HZ)
                   for ratio, (band, swing) in points.items()}
        results = {ratio: future.result() for ratio, future in futures.items()}
    for ratio, found in results.items():
        print(f"band_n{ratio} = {found['band']}")
        print(f"swing_n{ratio}_v = {found['swing']:.4f}")
        print(f"ring_gain_n{ratio}_mhz_per_v = {found['slope'] / 1e6:.1f}")
        print(f"integral_ratio_n{ratio} = {found['integral_ratio']:.4f}")
        print(f"vbp_share_n{ratio} = {found['share']:.4f}")
        print(f"vbp_excess_ohm_n{ratio} = {found['ohm']:.1f}")
        print(f"model_transimpedance_ohm_n{ratio} = {found['model_ohm']:.1f}")
        print(f"model_over_kick_n{ratio} = {found['model_ohm'] / (found['ohm'] * found['share']):.4f}")
        print(f"kick_cpu_n{ratio}_s = {found['cpu']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ParameterError, ValueError) as error:
        print(f"kick bench failed: {error}", file=sys.stderr)
        sys.exit(1)
