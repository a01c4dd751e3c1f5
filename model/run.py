"""Bench commands at signoff's corner: the whole transistor loop (loop), the fitted model (model), the
detector with its pump units (detector) and the random jitter estimate (budget)."""

import argparse
import builtins
import json
import math
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, budget, cache, lockpoints, measure, spice, vbpshare  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model.blocks import TRANSIENT_SETUP, levels  # noqa: E402
from model.params import ParameterError, Parameters  # noqa: E402
from tb import harness  # noqa: E402

REFERENCE_HZ = 50e6
RATIO = 12
LOW_RATIO = 8
TARGET_HZ = REFERENCE_HZ * RATIO
STEP_PS = 2500.0
# The run whose figures the lock rows read lasts 2 us: at ff its tail settles after 1.7 to
# 1.9 us, which 1.5 us missed (138 ppm). The other ratios' runs last 1.5 us.
RUN_NS = 1500.0
LOCK_RUN_NS = 2000.0
BANDS = (0, 1, 2, 3)

# The whole-loop runs print from their own threads, and print writes a line's
# text and its end separately, so each line is written under one lock.
PRINT_LOCK = threading.Lock()


def print(*args, **kwargs):
    with PRINT_LOCK:
        builtins.print(*args, **kwargs)


# the logic's default search margin, 5 counts in a window of 32
LOGIC_MARGIN = 5 / 32
COLD_START_US = 40.0
MODEL_CYCLES = 75


# Transistor loop

def loop_deck(at, band, swing, ref_delay, pump_on, stop, step, ratio=RATIO):
    bits = levels(band)
    vdd = at["vdd"]
    edge = 100e-12

    def level(name, value):
        return [f"v{name}_src {name}_src 0 {value * vdd}",
                f"r{name}_src {name}_src {name} 1k"]

    lines = [
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        f"vref_src ref_src 0 pulse(0 {vdd} {ref_delay:.4e} {edge} {edge} {10e-9 - edge:.4e} 20n)",
        "rref ref_src ref_drive 50",
        "xref_buf ref ref_drive vddb 0 sg13g2_buf_1",
        f"vpump_src pump_en_src 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + edge:.6e} {vdd})",
        "xpump_buf pump_en pump_en_src vddb 0 sg13g2_buf_1",
        f"vrstb_src rstb_src 0 pwl(0 0 2n 0 {2e-9 + edge:.4e} {vdd})",
        "xrstb_buf rstb rstb_src vddb 0 sg13g2_buf_1",
    ]
    lines += level("en", 1) + level("preset", 0)
    lines += level("band0", bits["band0"]) + level("band1", bits["band1"])
    code = loop_model.CODES[ratio]
    lines += level("sel0", code & 1) + level("sel1", code >> 1)
    lines += ["xdut ref clk_out fb en preset pump_en band0 band1 sel0 sel1 rstb vdd 0 culsbpll",
              "cload clk_out 0 250f",
              f".ic v(xdut.vctrl)={vdd - swing:.6f} v(xdut.clkp)={vdd:.4f} v(xdut.clkn)={vdd - swing:.6f}"]
    probes = "v(ref) v(fb) v(clk_out) v(pump_en) v(xdut.vctrl) v(xdut.vbp) i(vdd)"
    lines += [
        # At ss, 1.14 V, -40 C at ratio 10 the operating point failed through gmin and source
        # stepping (reported on ref_drive); a 1 Tohm shunt on every node lets it converge and
        # leaks a picoampere, against microamperes of pump current.
        ".options rshunt=1e12",
        # KLU finds this deck's operating point in about 800 iterations where the default sparse
        # solver took about 5600 (2.5 s of CPU against 26 s at tt, the same node voltages within
        # 0.2 mV), while its transient took 2.5 % more CPU over 100 ns; the 70 ns placement runs
        # gain about 23 s each, and over the long runs the two about cancel.
        ".options klu",
        *TRANSIENT_SETUP,
        f"save {probes}",
        f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        f"wrdata loop.txt {probes}",
        ".endc",
    ]
    return spice.deck("culsbpll loop on transistors", at, "\n".join(lines))


LOOP_COLUMNS = ["ref", "fb", "clock", "pump_en", "vctrl", "vbp", "idd"]


def place_reference(at, folder, band, swing, step, lag=STEP_PS * 1e-12, ratio=RATIO):
    """Runs the loop open for three reference cycles and places ref lag ahead of an fb edge."""
    probe_delay = 19e-9
    cpu = spice.run(folder, "place", loop_deck(at, band, swing, probe_delay, 1e-6, 70e-9, step, ratio))
    table = spice.read_table(Path(folder) / "loop.txt", LOOP_COLUMNS)
    half = at["vdd"] / 2
    fb = measure.edges(table["time"], table["fb"], half, rising=True)
    ref = measure.edges(table["time"], table["ref"], half, rising=True)
    if len(fb) < 3 or len(ref) < 1:
        raise spice.SimulationError("the open-loop run gave fewer than three fb edges or no ref edge in 70 ns")

    # the ref buffer's own delay, so that the step is placed at the detector
    buffer_delay = ref[0] - (probe_delay + 50e-12)
    ref_edge = fb[2] - lag
    ref_delay = (ref_edge - buffer_delay - 50e-12) % 20e-9
    pump_on = fb[1] + 5e-9
    if pump_on >= ref_edge - 1e-9:
        raise spice.SimulationError("cannot enable the pumps between the second fb edge and the step")
    return ref_delay, pump_on, cpu


def run_loop(at, folder, band, swing, run_ns, ratio=RATIO, suffix=""):
    """The whole loop on transistors from the preset swing and the 45 degree step."""
    target = ratio * REFERENCE_HZ
    step = 1.0 / (target * 50)
    ref_delay, pump_on, place_cpu = place_reference(at, folder, band, swing, step, ratio=ratio)
    started = time.time()
    cpu = spice.run(folder, "loop", loop_deck(at, band, swing, ref_delay, pump_on, run_ns * 1e-9, step, ratio))
    wall = time.time() - started
    table = spice.read_table(Path(folder) / "loop.txt", LOOP_COLUMNS)
    half = at["vdd"] / 2
    ref = measure.edges(table["time"], table["ref"], half, rising=True)
    fb = measure.edges(table["time"], table["fb"], half, rising=True)
    out = measure.edges(table["time"], table["clock"], half, rising=True)
    # the last ref edge may come before its fb edge does
    enabled = ref[(ref > pump_on) & (ref < table["time"][-1] - 10e-9)]
    times, errors = measure.phase_error(enabled, fb)
    first_ps = errors[0] * 1e12
    print(f"band{suffix} = {band}")
    print(f"start_swing{suffix}_v = {swing:.4f}")
    print(f"first_error{suffix}_ps = {first_ps:.1f}")
    if abs(first_ps - STEP_PS) > 0.1 * STEP_PS:
        raise spice.SimulationError(f"first enabled phase error {first_ps:.0f} ps is not 2500 ps within 10 %")

    # the ring's own frequency before the pumps act, for the model's start
    before = out[(out >= fb[0]) & (out <= enabled[0])]
    start_frequency = measure.frequency(before)[0]
    frequency_error = start_frequency / target - 1
    print(f"start_frequency_error{suffix}_pct = {100 * frequency_error:.3f}")

    settle = measure.fit_settling(times - times[0], errors)
    is_locked, details = measure.locked(enabled, fb)
    last = enabled[-17]
    window_out = out[out >= last]
    spur = measure.spur_dbc(window_out, REFERENCE_HZ)
    mask = table["time"] >= last
    power = -np.trapezoid(table["idd"][mask], table["time"][mask]) / (table["time"][mask][-1] - last) * at["vdd"]
    return {
        "locked": int(is_locked),
        "bandwidth_mhz": settle["bandwidth"] / 1e6,
        "damping": settle["zeta"],
        "natural_mhz": settle["wn"] / (2 * np.pi * 1e6),
        "spur_dbc": spur,
        "power_mw": power * 1e3,
        "static_error_ps": settle["final"] * 1e12,
        "tail_mean_ps": float(np.mean(errors[-16:]) * 1e12),
        "tail_period_ppm": details["period_error_ppm"],
        "tail_wander_ps": details["wander"] * 1e12,
        "fit_rms_ps": settle["rms"] * 1e12,
        "first_error_s": float(errors[0]),
        "frequency_error": float(frequency_error),
        "band": band,
        "ratio": ratio,
        "loop_cpu_s": cpu,
        "loop_wall_s": wall,
        "place_cpu_s": place_cpu,
        "time_s": table["time"],
        "vctrl": table["vctrl"],
        "times": times,
        "errors": errors,
    }


# Model against transistors

def model_settling(params, ratio, band, first_error_s, frequency_error, cycles):
    """The model's settling from a phase step; returns the fit and the CPU seconds it took."""
    started = time.process_time()
    times, errors = loop_model.step_response(params, ratio, band, first_error_s, frequency_error, cycles)
    cpu = time.process_time() - started
    return measure.fit_settling(np.array(times), np.array(errors)), times, errors, cpu


def compare(params, result, suffix=""):
    cycles = len(result["times"])
    fit, _, _, cpu = model_settling(params, result["ratio"], result["band"], result["first_error_s"],
                                    result["frequency_error"], cycles)
    model_bandwidth = fit["bandwidth"] / 1e6
    print(f"model_bandwidth{suffix}_mhz = {model_bandwidth:.4f}")
    print(f"model_damping{suffix} = {fit['zeta']:.4f}")
    print(f"bandwidth_error{suffix}_pct = {100 * abs(model_bandwidth / result['bandwidth_mhz'] - 1):.2f}")
    print(f"damping_error{suffix}_pct = {100 * abs(fit['zeta'] / result['damping'] - 1):.2f}")
    print(f"model_cpu{suffix}_s = {cpu:.3f}")
    print(f"model_speedup{suffix} = {result['loop_cpu_s'] / cpu:.0f}")


# Model bench

def search_band(params, ratio):
    """The lowest band that the logic's search accepts at the preset level, or None."""
    target = ratio * params.reference_hz * (1 + LOGIC_MARGIN)
    for band in BANDS:
        if params.ring_hz(band, params.preset_swing) >= target:
            return band
    return None


LOCK_POINT_ERRORS = (spice.SimulationError, measure.MeasureError, blocks.fits.FitError, ParameterError)


def block_fits(at, folder, ring_start=True):
    """The block fits at this corner, measured in folder or read from the run of another bench
    at this corner that measured them alike (model/cache.py); blocks_read says which."""
    digest = cache.key(at, ["blocks", ring_start], kit_cells=spice.KIT_CELLS)
    (data, extra), read = cache.cached(
        "blocks", digest, lambda: blocks.measure_blocks(at, folder / "blocks", ring_start=ring_start))
    if read:
        # the CPU was spent by the run that measured them
        extra["cpu"] = {name: 0.0 for name in extra["cpu"]}
    print(f"blocks_read = {int(read)}")
    return data, extra


def lock_point_job(at, folder, data, ratios):
    """Measures the lock points of ratios on the fits in data; returns their entries and figures."""
    params = Parameters(data)
    found = lockpoints.points(params, ratios, search_band, REFERENCE_HZ)
    return lockpoints.measure_points(at, folder / "lock", params, data["pumps"], found)


def add_lock_points(data, entries, lines):
    """Puts the lock points into the fits, prints their figures and returns the parameters."""
    data["lock_points"] = entries
    for name, value in lines:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return Parameters(data)


def with_lock_points(at, folder, data, ratios):
    return add_lock_points(data, *lock_point_job(at, folder, data, ratios))


def model_bench(at, folder):
    data, extra = block_fits(at, folder)
    for name, value in blocks.figures(data, extra):
        print(f"{name} = {value:.6g}")
    params = with_lock_points(at, folder, data, (8, 10, 12))
    (folder / "params.json").write_text(json.dumps(data, indent=2) + "\n")

    # the ring's tuning points beside their fits, for the datasheet's curves
    points = {"generator": "model/run.py model", "corner": data["corner"], "vdd": data["vdd"], "temp": data["temp"],
              "swing_v": [float(swing) for swing in blocks.swings(at["vdd"])],
              "freq_hz": [[float(value) for value in row] for row in extra["band_freq"]]}
    (folder / "tuning.json").write_text(json.dumps(points, indent=2) + "\n")

    # settling from the 45 degree step at each ratio
    for ratio in (8, 10, 12):
        band = search_band(params, ratio)
        if band is None:
            print(f"settled_n{ratio} = 0")
            print(f"ratio {ratio}: no band reaches the target with the search margin", file=sys.stderr)
            continue
        print(f"band_n{ratio} = {band}")
        # A loop that runs away gives no settling to fit. Its rows then get no figure and fail,
        # and the cold start below still runs and prints its whole length.
        try:
            fit, _, _, cpu = model_settling(params, ratio, band, STEP_PS * 1e-12, 0.0, MODEL_CYCLES)
        except ValueError as error:
            print(f"settled_n{ratio} = 0")
            print(f"ratio {ratio}: no settling: {error}", file=sys.stderr)
            continue
        print(f"settled_n{ratio} = 1")
        print(f"bandwidth_n{ratio}_mhz = {fit['bandwidth'] / 1e6:.4f}")
        print(f"damping_n{ratio} = {fit['zeta']:.4f}")
        print(f"settling_cpu_n{ratio}_s = {cpu:.3f}")

    # cold start with the logic, worst of the three ratios
    worst = 0.0
    traces = {}
    for code, ratio in loop_model.RATIOS.items():
        started = time.time()
        result = harness.cold_start(params, code, run_us=COLD_START_US, workdir=folder / f"cold_start_n{ratio}")
        print(f"lock_time_n{ratio}_us = {result['cold_start_us']:.3f}")
        print(f"cold_band_n{ratio} = {result['band']}")
        print(f"cold_locked_n{ratio} = {int(result['locked'])}")
        print(f"cold_wall_n{ratio}_s = {time.time() - started:.1f}")
        worst = max(worst, result["cold_start_us"])
        traces[ratio] = result["trace"]
    print(f"cold_start_us = {worst:.3f}")
    (folder / "cold_start.json").write_text(json.dumps(traces) + "\n")
    return 0


def devices(netlist_paths):
    """Transistors and passives of the loop, counted through the hierarchy."""
    cells, body = {}, None
    for path in netlist_paths:
        for raw in Path(path).read_text().splitlines():
            line = raw.strip().lower()
            if line.startswith(".subckt"):
                body = cells.setdefault(line.split()[1], [])
            elif line.startswith(".ends"):
                body = None
            elif body is not None and line[:1] == "x":
                words = [word for word in line.split() if "=" not in word]
                body.append(words[-1])
    leaves = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd")
    kit = Path(spice.os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    def count(cell):
        if cell in leaves:
            return 1
        if cell.startswith("sg13g2_") and cell not in cells:
            return kit_count(cell)
        return sum(count(child) for child in cells.get(cell, []))

    kit_cells = {}

    def kit_count(cell):
        if not kit_cells:
            name = None
            for raw in kit.read_text().splitlines():
                line = raw.strip().lower()
                if line.startswith(".subckt"):
                    name = line.split()[1]
                    kit_cells[name] = 0
                elif line.startswith(".ends"):
                    name = None
                elif name and line[:1] in ("m", "x"):
                    kit_cells[name] += 1
        return kit_cells.get(cell, 0)

    return count("culsbpll")


def detector_bench(at, folder):
    """The detector and pump units alone, at lock and 20 ps either side: the integral pump's
    gain near lock over the unit's DC current, as in the model bench's fit, and the pulses."""
    pump, pump_cpu = blocks.pumps(at, folder / "pumps")
    reset, detector_cpu = blocks.detector(at, folder / "detector", pump, blocks.NEAR_LOCK_LAGS)
    print(f"integral_gain_near_lock = {reset['near_lock_gain']:.6g}")
    print(f"proportional_gain_near_lock = {reset['proportional_near_lock_gain']:.6g}")
    print(f"reset_up_ps = {reset['up_s'] * 1e12:.6g}")
    print(f"reset_dn_ps = {reset['dn_s'] * 1e12:.6g}")
    print(f"pulse_height_pct = {reset['pulse_height_pct']:.6g}")
    print(f"width_slope_near_lock = {reset['width_slope']:.6g}")
    for lag, charge, proportional in zip(blocks.NEAR_LOCK_LAGS, reset["charge_c"], reset["proportional_charge_c"]):
        name = f"{'lead' if lag < 0 else 'lag'}{abs(lag) * 1e12:.0f}"
        print(f"charge_{name}_fc = {charge * 1e15:.6g}")
        print(f"proportional_charge_{name}_fc = {proportional * 1e15:.6g}")
    print(f"detector_cpu_s = {pump_cpu + detector_cpu:.1f}")
    return 0


def budget_bench(at, folder):
    """Random jitter at ratio 12 in the band and swing that the loop locks at, as an estimate."""
    started = time.process_time()
    data, extra = block_fits(at, folder, ring_start=False)
    params = with_lock_points(at, folder, data, (RATIO,))
    (folder / "params.json").write_text(json.dumps(data, indent=2) + "\n")
    band = search_band(params, RATIO)
    if band is None:
        raise ParameterError(f"no band reaches ratio {RATIO} with the search margin at the preset level")
    swing = params.swing_for(band, TARGET_HZ)

    # The noise is shaped by the loop that the model settles with from the 45 degree step, whose
    # detector and switching charge near lock give more gain than the pumps' DC currents.
    fit, _, _, model_cpu = model_settling(params, RATIO, band, STEP_PS * 1e-12, 0.0, MODEL_CYCLES)
    dc = budget.dc_loop(params, band, swing, RATIO)
    loop = budget.matched_loop(dc, fit["wn"] / (2 * math.pi), fit["zeta"])

    # both pumps conduct for the detector's reset pulse in every reference cycle at lock
    duty = params.reset * params.reference_hz
    result = budget.estimate(at, folder / "budget", params, band, swing, duty, loop)

    # a line without a value, so that signoff reads no figure from it
    print("estimate: rj_ps comes from the ISF and .noise, not from a noisy transient")
    print(f"band = {band}")
    print(f"swing_v = {swing:.4f}")
    print(f"ring_mhz = {result['f_out'] / 1e6:.3f}")
    print(f"rj_ps = {result['total'] * 1e12:.4g}")
    for name in ("ring", "pump", "bias", "bias_common", "bias_half_buffer"):
        value = result["jitter"][name]
        print(f"rj_{name}_ps = {value * 1e12:.4g}")
        print(f"rj_{name}_share_pct = {100 * value**2 / result['total']**2:.1f}")
    print(f"isf_rms = {result['isf_rms']:.4f}")
    print(f"isf_dc = {result['isf_dc']:.4f}")
    print(f"isf_kicks = {result['kicks']}")
    print(f"isf_halving_pct = {100 * result['linearity']:.1f}")
    print(f"clkp_capacitance_ff = {result['capacitance'] * 1e15:.2f}")
    print(f"clkp_swing_v = {result['swing']:.4f}")
    print(f"q_max_fc = {result['q_max'] * 1e15:.2f}")
    for offset, density in result["vbp_spot"].items():
        print(f"vbp_noise_{offset / 1e3:.0f}khz_nv = {density * 1e9:.4g}")
    for group, shares in result["vbp_groups"].items():
        for offset, share in shares.items():
            print(f"vbp_power_{group}_{offset / 1e3:.0f}khz_pct = {100 * share:.3g}")
    print(f"vbp_share = {result['vbp_share']:.4f}")
    print(f"ring_gain_mhz_per_v = {loop.ring_gain / 1e6:.1f}")
    print(f"pump_duty = {duty:.5f}")
    dc_natural, dc_damping = dc.natural()
    print(f"dc_loop_bandwidth_mhz = {dc.bandwidth() / 1e6:.3f}")
    print(f"dc_loop_natural_mhz = {dc_natural / 1e6:.3f}")
    print(f"dc_loop_damping = {dc_damping:.3f}")
    print(f"noise_loop_integral_scale = {loop.integral / dc.integral:.3f}")
    print(f"noise_loop_proportional_scale = {loop.proportional / dc.proportional:.3f}")
    print(f"noise_loop_bandwidth_mhz = {result['bandwidth'] / 1e6:.3f}")
    print(f"noise_loop_natural_mhz = {result['natural'] / 1e6:.3f}")
    print(f"noise_loop_damping = {result['damping']:.3f}")
    print(f"model_bandwidth_mhz = {fit['bandwidth'] / 1e6:.3f}")
    print(f"model_natural_mhz = {fit['wn'] / (2 * math.pi) / 1e6:.3f}")
    print(f"model_damping = {fit['zeta']:.3f}")
    print(f"model_cpu_s = {model_cpu:.3f}")
    for name, seconds in list(extra["cpu"].items()) + list(result["cpu"].items()):
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"blocks_cpu_s = {sum(extra['cpu'].values()):.1f}")
    print(f"budget_cpu_s = {sum(extra['cpu'].values()) + sum(result['cpu'].values()) + time.process_time() - started:.1f}")
    return 0


LOOP_FIGURES = [("locked", ""), ("bandwidth", "_mhz"), ("damping", ""), ("natural", "_mhz"), ("spur", "_dbc"),
                ("power", "_mw"), ("static_error", "_ps"), ("tail_mean", "_ps"), ("tail_period", "_ppm"),
                ("tail_wander", "_ps"), ("fit_rms", "_ps"), ("loop_cpu", "_s"), ("loop_wall", "_s"),
                ("place_cpu", "_s")]


def run_lengths(ratios, run_ns=None):
    """Each ratio's run in ns: the first ratio's LOCK_RUN_NS and the others' RUN_NS, or the
    lengths given, one for all or one for each ratio."""
    if not run_ns:
        return {ratio: LOCK_RUN_NS if ratio == ratios[0] else RUN_NS for ratio in ratios}
    if len(run_ns) == 1:
        run_ns = run_ns * len(ratios)
    if len(run_ns) != len(ratios):
        raise ParameterError(f"{len(run_ns)} run lengths for {len(ratios)} ratios")
    if min(run_ns) <= 0:
        raise ParameterError("a run length must be positive")
    return dict(zip(ratios, run_ns))


def loop_bench(at, folder, ratios, run_ns):
    """The whole loop on transistors at each ratio side by side, after the block fits, with the
    model from the same step. The first ratio's figures and folder carry plain names, the others _nN."""
    data, extra = block_fits(at, folder, ring_start=False)
    params = Parameters(data)
    print(f"fit_error_pct = {max(item['error_pct'] for item in data['bands']):.2f}")
    print(f"blocks_cpu_s = {sum(extra['cpu'].values()):.1f}")
    print(f"devices = {devices([at['netlist'], spice.ROOT / 'spice' / 'culsbpll.spice'])}")

    # the band as the logic's search takes it, and the swing for the target from the same fit
    points = {}
    for ratio in ratios:
        band = search_band(params, ratio)
        if band is None:
            raise ParameterError(f"no band reaches ratio {ratio} with the search margin at the preset level")
        points[ratio] = band, params.swing_for(band, ratio * REFERENCE_HZ)
    suffixes = {ratio: "" if ratio == ratios[0] else f"_n{ratio}" for ratio in ratios}
    folders = {ratio: folder / f"loop{suffixes[ratio]}" for ratio in ratios}

    # the lock points are measured beside the whole-loop runs, which do not read them
    with ThreadPoolExecutor(max_workers=len(ratios) + 1) as pool:
        runs = {ratio: pool.submit(run_loop, at, folders[ratio], *points[ratio], run_ns[ratio], ratio,
                                   suffixes[ratio]) for ratio in ratios}
        locks = pool.submit(lock_point_job, at, folder, data, ratios)
    failure = None
    try:
        params = add_lock_points(data, *locks.result())
        (folder / "params.json").write_text(json.dumps(data, indent=2) + "\n")
    except LOCK_POINT_ERRORS as error:
        # the whole loop's own figures still print; the model's get none and fail
        print(f"lock points: {error}", file=sys.stderr)
        failure, params = error, None
    for ratio in ratios:
        try:
            result = runs[ratio].result()
        except (spice.SimulationError, measure.MeasureError) as error:
            print(f"ratio {ratio}: {error}", file=sys.stderr)
            failure = failure or error
            continue
        suffix = suffixes[ratio]
        print(f"settling_run{suffix} = transistors")
        print(f"ratio{suffix} = {ratio}")
        print(f"run{suffix}_ns = {run_ns[ratio]:.0f}")
        for name, unit in LOOP_FIGURES:
            value = result[name + unit]
            print(f"{name}{suffix}{unit} = {value:.6g}" if isinstance(value, float) else f"{name}{suffix}{unit} = {value}")
        np.savez(folders[ratio] / "loop.npz", time=result["time_s"], vctrl=result["vctrl"],
                 times=result["times"], errors=result["errors"])
        if params is not None:
            compare(params, result, suffix)
    if failure is not None:
        raise failure
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description="loop bench on transistors at signoff's corner")
    parser.add_argument("bench", choices=["loop", "model", "detector", "budget"])
    parser.add_argument("--run-ns", type=float, nargs="+",
                        help="length of the settling runs, one for all ratios or one for each (default: "
                             f"{LOCK_RUN_NS:.0f} for the first ratio, {RUN_NS:.0f} for the others)")
    parser.add_argument("--ratios", type=int, nargs="+", choices=sorted(loop_model.CODES), default=[RATIO, LOW_RATIO],
                        help="ratios of the whole transistor loop, run side by side; the first gives the plain figures")
    args = parser.parse_args(argv[1:])
    at = spice.corner()
    folder = at["dir"]
    if args.bench == "model":
        return model_bench(at, folder)
    if args.bench == "detector":
        return detector_bench(at, folder)
    if args.bench == "budget":
        return budget_bench(at, folder)
    if len(set(args.ratios)) != len(args.ratios):
        raise ParameterError("a ratio is given twice")
    return loop_bench(at, folder, args.ratios, run_lengths(args.ratios, args.run_ns))


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SimulationError, harness.HarnessError, ParameterError, ValueError, vbpshare.ShareError) as error:
        name = sys.argv[1] if len(sys.argv) > 1 else "run.py"
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
