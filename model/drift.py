"""Temperature drift of a loop whose band was taken at one end of the temperature range."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import tuning  # noqa: E402
from model.loop import CODES, Controls, Loop  # noqa: E402
from model.params import BANDS, ParameterError, Parameters  # noqa: E402
from model.params import load as load_parameters  # noqa: E402

RATIOS = (8, 10, 12)

# the logic's search margin, 5 counts in a window of 32, as in the model bench
SEARCH_MARGIN = 5 / 32

# A phase error beyond this is a slip, not tracking: a loop that holds its phase stays far below.
SLIP_LIMIT_S = 1e-9

# A few MHz of loop bandwidth settles in well under a microsecond, so the swing follows a ramp
# over hundreds of microseconds within a fraction of a degree. The type-2 loop still lags in
# phase in proportion to the ramp rate: at tt, ratio 8, legs of 100 us (1.65 C/us) slipped past
# 1 ns and legs of 400 us held it within about 210 ps. A die warms far more slowly, so lock is
# judged here against a slip and not against the logic's 150 ps lock window.
HOLD_US = 4.0
LEG_US = 400.0
STEP_C = 0.5


class DriftError(ValueError):
    pass


# Recorded ring fits

def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DriftError(f"{where} is not a finite number")
    return float(value)


def _end(entry, index):
    where = f"ends[{index}]"
    if not isinstance(entry, dict):
        raise DriftError(f"{where} is not a table")
    for key in ("temp", "bands"):
        if key not in entry:
            raise DriftError(f"{where}.{key} is missing")
    bands = entry["bands"]
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise DriftError(f"{where}.bands needs {BANDS} entries")
    fits = []
    for band, item in enumerate(bands):
        if not isinstance(item, dict):
            raise DriftError(f"{where}.bands[{band}] is not a table")
        values = []
        for key in ("gain", "threshold", "alpha"):
            if key not in item:
                raise DriftError(f"{where}.bands[{band}].{key} is missing")
            values.append(_number(f"{where}.bands[{band}].{key}", item[key]))
        if values[0] <= 0 or values[2] <= 0:
            raise DriftError(f"{where}.bands[{band}]: gain and alpha must be positive")
        fits.append(tuple(values))
    measured = [item.get("freq") for item in bands]
    for band, points in enumerate(measured):
        if points is not None and (not isinstance(points, list) or len(points) < 2):
            raise DriftError(f"{where}.bands[{band}].freq is not a list of measured frequencies")
        for point in points or []:
            _number(f"{where}.bands[{band}].freq", point)
    preset = entry.get("preset_swing_v")
    return {"temp": _number(f"{where}.temp", entry["temp"]), "bands": fits, "freq": measured,
            "preset_swing_v": None if preset is None else _number(f"{where}.preset_swing_v", preset)}


class Ring:
    """The bands' tuning curves at any temperature between the fitted ones."""

    def __init__(self, record):
        if not isinstance(record, dict):
            raise DriftError("the ring record is not a table")
        for key in ("corner", "vdd", "window", "ends"):
            if key not in record:
                raise DriftError(f"the ring record lacks {key}")
        self.corner = str(record["corner"])
        self.vdd = _number("vdd", record["vdd"])
        window = record["window"]
        if not isinstance(window, dict) or not {"vs_min", "vs_max"} <= set(window):
            raise DriftError("window needs vs_min and vs_max")
        self.vs_min = _number("window.vs_min", window["vs_min"])
        self.vs_max = _number("window.vs_max", window["vs_max"])
        if not 0 < self.vs_min < self.vs_max:
            raise DriftError("window.vs_max must lie above vs_min, both positive")
        ends = record["ends"]
        if not isinstance(ends, list) or len(ends) < 2:
            raise DriftError("the ring needs fits at two temperatures or more")
        self.ends = sorted((_end(entry, index) for index, entry in enumerate(ends)), key=lambda end: end["temp"])
        temps = [end["temp"] for end in self.ends]
        if any(later <= earlier for earlier, later in zip(temps, temps[1:])):
            raise DriftError("two fits share a temperature")
        self.low, self.high = temps[0], temps[-1]

        # a loop starts only at the ends of the range, so only they need the preset level
        for end in (self.ends[0], self.ends[-1]):
            if end["preset_swing_v"] is None:
                raise DriftError(f"the fit at {end['temp']:g} C lacks preset_swing_v")

    def end(self, temp):
        for end in self.ends:
            if end["temp"] == temp:
                return end
        raise DriftError(f"no fit at {temp:g} C")

    def hz(self, band, swing, temp):
        # Linear in temperature between the two fits around temp, each at the same swing, which
        # is clamped to the window as Parameters.ring_hz does.
        if not self.low <= temp <= self.high:
            raise DriftError(f"{temp:g} C lies outside the fitted {self.low:g} to {self.high:g} C")
        swing = min(max(swing, self.vs_min), self.vs_max)
        upper = next(index for index, end in enumerate(self.ends) if end["temp"] >= temp)
        lower = max(upper - 1, 0)
        values = []
        for end in (self.ends[lower], self.ends[upper]):
            gain, threshold, alpha = end["bands"][band]
            values.append(0.0 if swing <= threshold else float(tuning.frequency(swing, gain, threshold, alpha)))
        if upper == lower:
            return values[0]
        share = (temp - self.ends[lower]["temp"]) / (self.ends[upper]["temp"] - self.ends[lower]["temp"])
        return values[0] + share * (values[1] - values[0])

    def reach(self, band, temp):
        return self.hz(band, self.vs_min, temp), self.hz(band, self.vs_max, temp)

    def swing_for(self, band, target, temp):
        """The swing in the window at which the band runs at target, or None beyond it."""
        low, high = self.reach(band, temp)
        if not low <= target <= high:
            return None
        return brentq(lambda swing: self.hz(band, swing, temp) - target, self.vs_min, self.vs_max, xtol=1e-7)


def load_ring(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise DriftError(f"{path} does not exist") from None
    except json.JSONDecodeError as error:
        raise DriftError(f"{path} is not JSON: {error}") from None
    return Ring(record)


class DriftParameters(Parameters):
    """The loop's blocks as fitted at one temperature, around a ring at self.temp."""

    def __init__(self, data, ring, temp):
        super().__init__(data)
        if abs(self.vs_min - ring.vs_min) > 1e-6 or abs(self.vs_max - ring.vs_max) > 1e-6:
            raise DriftError("the loop's blocks and the ring fits have different windows")
        self.ring = ring
        self.temp = temp

    def ring_hz(self, band, swing):
        return self.ring.hz(band, swing, self.temp)

    def swing_for(self, band, target_hz):
        swing = self.ring.swing_for(band, target_hz, self.temp)
        if swing is None:
            raise DriftError(f"band {band} cannot reach {target_hz / 1e6:.1f} MHz at {self.temp:g} C")
        return swing


# Calibration and quasi-static following

def calibration_band(ring, ratio, temp, reference_hz):
    """The lowest band that the logic's search accepts at the preset level of the fit at temp."""
    target = ratio * reference_hz * (1 + SEARCH_MARGIN)
    preset = ring.end(temp)["preset_swing_v"]
    for band in range(BANDS):
        if ring.hz(band, preset, temp) >= target:
            return band
    return None


def follow(ring, band, target, start, stop, step=STEP_C):
    """Walks the temperature from start toward stop with the band held.

    Returns the last temperature at which the band reaches target inside the window (stop if it
    always does), the swing there and at start, and the window's end that was met."""
    first = ring.swing_for(band, target, start)
    if first is None:
        raise DriftError(f"band {band} cannot reach {target / 1e6:.1f} MHz at the start, {start:g} C")
    count = max(1, int(math.ceil(abs(stop - start) / step)))
    temps = np.linspace(start, stop, count + 1)
    previous = start
    for temp in temps[1:]:
        low, high = ring.reach(band, temp)
        if low <= target <= high:
            previous = temp
            continue
        edge = "vs_max" if target > high else "vs_min"
        swing = ring.vs_max if edge == "vs_max" else ring.vs_min
        lost = brentq(lambda t: ring.hz(band, swing, t) - target, previous, temp, xtol=1e-4)
        return {"start_swing": first, "last_temp": lost, "last_swing": swing, "edge": edge,
                "beyond": "slow" if edge == "vs_max" else "fast"}
    return {"start_swing": first, "last_temp": stop, "last_swing": ring.swing_for(band, target, stop),
            "edge": None, "beyond": None}


# Time domain

def placed_loop(params, band, ratio, lead_s=100e-12):
    """A running loop at the target with fb leading ref by lead_s at the detector.

    The pumps are held off for the first reference period, so neither ref edge 0 nor an fb edge
    before the next one starts a pulse."""
    target = ratio * params.reference_hz
    swing = params.swing_for(band, target)
    loop = Loop(params, start="running", band=band, swing=swing, ratio=ratio, pump_en=False)
    frequency = params.ring_hz(band, swing)
    loop.start_divider(frequency * (loop.period - lead_s - params.divider_delay))
    loop.advance(Controls(en=1, preset=0, pump_en=0, band=band, ratio=CODES[ratio], rstb=1))
    return loop


def ramp(params, band, ratio, start, stop, hold_us=HOLD_US, leg_us=LEG_US):
    """Holds start for hold_us, ramps to stop over leg_us and back over leg_us; one row a
    reference period of time, temperature, swing and phase error (None without an fb edge)."""
    params.temp = start
    loop = placed_loop(params, band, ratio)
    controls = Controls(en=1, preset=0, pump_en=1, band=band, ratio=CODES[ratio], rstb=1)
    hold = round(hold_us * 1e-6 * params.reference_hz)
    leg = round(leg_us * 1e-6 * params.reference_hz)
    rows = []
    for index in range(hold + 2 * leg):
        if index < hold:
            temp = start
        elif index < hold + leg:
            temp = start + (stop - start) * (index - hold) / leg
        else:
            temp = stop + (start - stop) * (index - hold - leg) / leg
        params.temp = temp
        loop.advance(controls)
        rows.append((loop.time_s, temp, loop.swing_v, loop.phase_error_s))
    return rows, hold, leg


def lock_record(rows, hold, leg, vs_min, vs_max, limit=SLIP_LIMIT_S):
    """Where the time-domain run lost lock on the way out and regained it on the way back.

    Lock is a phase error within limit with the swing inside the window. The run must be
    locked at the end of the hold."""
    locked = [error is not None and abs(error) <= limit and vs_min <= swing <= vs_max
              for _, _, swing, error in rows]
    if not locked[hold - 1]:
        raise DriftError("the loop is not locked at the end of the hold at the start temperature")
    out = next((index for index in range(hold, hold + leg) if not locked[index]), None)
    tracked = rows[hold:out if out is not None else hold + leg]
    result = {"lost": None, "regained": None, "locked_at_end": locked[-1], "far_swing": rows[hold + leg - 1][2],
              "worst_error_s": max(abs(error) for _, _, _, error in tracked)}
    if out is None:
        return result
    unlocked = [index for index in range(out, len(rows)) if not locked[index]]
    back = unlocked[-1] + 1
    result.update(lost=rows[out][1], regained=rows[back][1] if back < len(rows) else None)
    return result


# Report

def case(data, ring, ratio, start, stop, leg_us=None):
    """One start temperature and ratio: the band taken, the quasi-static range and, with leg_us,
    the time-domain ramp."""
    reference_hz = data["reference_hz"]
    target = ratio * reference_hz
    band = calibration_band(ring, ratio, start, reference_hz)
    result = {"ratio": ratio, "start": start, "stop": stop, "band": band, "target": target}
    if band is None:
        return result
    result["static"] = follow(ring, band, target, start, stop)
    result["far_reach"] = ring.reach(band, stop)
    result["far_measured"] = next((end["freq"][band] for end in ring.ends if end["temp"] == stop), None)
    if leg_us:
        params = DriftParameters(data, ring, start)
        rows, hold, leg = ramp(params, band, ratio, start, stop, leg_us=leg_us)
        result["timed"] = lock_record(rows, hold, leg, ring.vs_min, ring.vs_max)
    return result


def report(result, corner):
    ratio, start, stop = result["ratio"], result["start"], result["stop"]
    name = f"{corner} n{ratio} from {start:g} C"
    if result["band"] is None:
        print(f"{name}: no band passes the search at the preset level (CAL_FAIL)")
        return
    static = result["static"]
    print(f"{name}: band {result['band']}")
    print(f"  quasi-static: locked from {start:g} to {static['last_temp']:.1f} C, "
          f"V_s {static['start_swing']:.4f} to {static['last_swing']:.4f} V")
    low, high = result["far_reach"]
    reach = f"the band spans {low / 1e6:.1f} to {high / 1e6:.1f} MHz over the window at {stop:g} C"
    measured = result["far_measured"]
    if measured:
        reach += f" (measured {measured[0] / 1e6:.1f} to {measured[-1] / 1e6:.1f} MHz)"
    if static["edge"] is None:
        print(f"  the window holds {result['target'] / 1e6:.0f} MHz over the whole ramp, {reach}")
    else:
        print(f"  beyond {static['last_temp']:.1f} C V_s would pass {static['edge']}, where the ring holds its "
              f"window-end frequency, so the loop loses lock and runs {static['beyond']}; {reach}")
    timed = result.get("timed")
    if timed is None:
        return
    print(f"  time domain: phase error within {timed['worst_error_s'] * 1e12:.0f} ps while locked on the way out")
    if timed["lost"] is None:
        print(f"  time domain: locked over the whole ramp, V_s {timed['far_swing']:.4f} V at {stop:g} C")
    else:
        regained = "not regained" if timed["regained"] is None else f"regained at {timed['regained']:.1f} C"
        print(f"  time domain: lock lost at {timed['lost']:.1f} C on the way out, {regained} on the way back, "
              f"V_s {timed['far_swing']:.3f} V at {stop:g} C")


def record(fits, startups, corner, fits_only=()):
    """The ring record from the fit bench's ring.json files and the startup bench's logs; the
    fits in fits_only get no preset level."""
    ends = []
    window = None
    vdd = None
    for fit_path, startup_path in [*zip(fits, startups), *((path, None) for path in fits_only)]:
        fit = json.loads(Path(fit_path).read_text())
        if fit.get("corner") != corner:
            raise DriftError(f"{fit_path} is not at corner {corner}")
        window, vdd = fit["window"], fit["vdd"]
        end = {"temp": fit["temp"],
               "bands": [{key: item[key] for key in ("gain", "threshold", "alpha", "error_pct", "freq")}
                         for item in fit["bands"]]}
        if startup_path is not None:
            text = Path(startup_path).read_text()
            found = re.findall(r"startup " + re.escape(corner) + r" temp=([-0-9.]+):.*?preset_error_mv=([-+0-9.eE]+)(?=,|\s|$)",
                               text)
            if len(found) != 1:
                raise DriftError(f"{startup_path} holds no single preset_error_mv at corner {corner}")
            temp, error_mv = float(found[0][0]), float(found[0][1])
            if temp != fit["temp"]:
                raise DriftError(f"{startup_path} is at {temp:g} C, the fit at {fit['temp']:g} C")
            end["preset_swing_v"] = window["vs_max"] - error_mv / 1e3
        ends.append(end)
    if len(ends) < 2:
        raise DriftError("a record needs fits at two temperatures or more")
    ends.sort(key=lambda end: end["temp"])
    return {"generator": "model/drift.py record", "corner": corner, "vdd": vdd, "window": window, "ends": ends}


def main(argv):
    parser = argparse.ArgumentParser(description="temperature drift after calibration, on the loop model")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("--ring", action="append", required=True, help="ring record of a corner")
    run.add_argument("--blocks", action="append", required=True, help="the same corner's block fits, in order")
    run.add_argument("--ratio", type=int, action="append", choices=RATIOS)
    run.add_argument("--timed-ratio", type=int, action="append", choices=RATIOS,
                     help="ratios that also get the time-domain ramp (default 12)")
    run.add_argument("--leg-us", type=float, default=LEG_US)
    write = commands.add_parser("record")
    write.add_argument("--corner", required=True)
    write.add_argument("--fit", action="append", required=True)
    write.add_argument("--startup", action="append", required=True)
    write.add_argument("--fit-only", action="append", default=[], help="a fit inside the range, without a preset level")
    write.add_argument("--out", required=True)
    args = parser.parse_args(argv[1:])

    if args.command == "record":
        if len(args.fit) != len(args.startup):
            raise DriftError("give one startup log for each fit")
        Path(args.out).write_text(json.dumps(record(args.fit, args.startup, args.corner, args.fit_only), indent=2) + "\n")
        return 0

    if len(args.ring) != len(args.blocks):
        raise DriftError("give one block fit for each ring record")
    for ring_path, blocks_path in zip(args.ring, args.blocks):
        ring = load_ring(ring_path)
        params = load_parameters(blocks_path)
        if params.corner != ring.corner:
            raise DriftError(f"{blocks_path} is at {params.corner}, {ring_path} at {ring.corner}")
        temps = ", ".join(f"{end['temp']:g}" for end in ring.ends)
        print(f"corner {ring.corner}: ring fitted at {temps} C, "
              f"the other blocks at {params.data.get('temp', 'an unrecorded temperature')} C, "
              f"window {ring.vs_min:.3f} to {ring.vs_max:.3f} V, ramp legs of {args.leg_us:g} us")
        for start, stop in ((ring.low, ring.high), (ring.high, ring.low)):
            for ratio in args.ratio or RATIOS:
                leg_us = args.leg_us if ratio in (args.timed_ratio or [12]) else None
                report(case(params.data, ring, ratio, start, stop, leg_us), ring.corner)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (DriftError, ParameterError, tuning.FitError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
