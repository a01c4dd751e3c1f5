"""Lock points: vbp's share of the ring's gain and both pumps' charge near lock, where each ratio locks."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import cache, kick, measure, nearlock, spice  # noqa: E402

# vbp's excess is over within 60 ns of the kick. The kicked and unkicked runs take their own
# time steps, so their phases drift apart by about 0.001 cycle in 100 ns (band 1 at tt, two
# runs whose start differed by 1 uV read shares of 0.92 and 1.05). Four times the proportional
# kick of kick.py, 54 fC for a vbp excess of about 20 mV, keeps that drift to a few per cent,
# and the share is taken against the band's own curve at that excess, not its slope.
SHARE_STOP = 160e-9
SHARE_CHARGE = 4 * kick.PROPORTIONAL_CHARGE
SHARE_CASES = ("base", "proportional")
# two ratios whose swings in one band lie closer than this share one lock point
SAME_SWING = 5e-3


def points(params, ratios, search_band, reference_hz):
    """Each ratio's lock point as (band, swing, target), the band as the search takes it and
    the swing from the band's fit. Ratios locking in one band at nearly one swing share the
    point of the first ratio given."""
    found = {}
    for ratio in ratios:
        band = search_band(params, ratio)
        if band is None:
            continue
        target = ratio * reference_hz
        swing = params.swing_for(band, target)
        shared = [key for key, (other, other_swing, _) in found.items()
                  if other == band and abs(other_swing - swing) < SAME_SWING]
        found[shared[0] if shared else ratio] = (band, swing, target)
    return found


def share_from_runs(base, kicked, frequency_step, target_hz):
    """vbp's share of the ring's gain and vbp's excess area, from an unkicked and a vbp-kicked run
    (tables of time, diff = clkp - clkn, vctrl and vbp): the cycles that the kicked ring gains over
    the integral of frequency_step(x) dt, where x is vbp's excess over vctrl's and frequency_step
    the band's frequency change for that excess on the swing."""
    edges = {name: measure.edges(table["time"], table["diff"], 0.0, rising=True)
             for name, table in (("base", base), ("kicked", kicked))}
    _, cycles = kick.phase_gained(edges["base"], edges["kicked"], target_hz, kick.KICK_AT)
    # vbp's excess over vctrl's, since vbp follows vctrl through its half-buffer
    area = (kick.excess_area(kicked["time"], kicked["vbp"], base["time"], base["vbp"])
            - kick.excess_area(kicked["time"], kicked["vctrl"], base["time"], base["vctrl"]))
    excess = ((base["vbp"] - np.interp(base["time"], kicked["time"], kicked["vbp"]))
              - (base["vctrl"] - np.interp(base["time"], kicked["time"], kicked["vctrl"])))
    expected = float(np.trapezoid(frequency_step(excess), base["time"]))
    if not expected > 0 or not area > 0:
        raise measure.MeasureError("the kick did not raise vbp's excess swing")
    if not cycles[-1] > 0:
        raise measure.MeasureError("the proportional kick did not speed the ring up")
    return float(cycles[-1] / expected), area


def vbp_share(at, folder, params, band, swing, target_hz):
    deck = kick.kick_deck(at, band, swing, target_hz, SHARE_CASES, SHARE_STOP, SHARE_CHARGE)
    cpu = spice.run(folder, "share", deck)
    tables = {name: spice.read_table(Path(folder) / f"{name}.txt", kick.COLUMNS) for name in SHARE_CASES}
    base = params.ring_hz(band, swing)

    def frequency_step(excess):
        return np.array([params.ring_hz(band, swing + value) - base for value in excess])

    found, area = share_from_runs(tables["base"], tables["proportional"], frequency_step, target_hz)
    return {"share": found, "ohm": area / SHARE_CHARGE, "cpu": cpu}


def measure_point(at, folder, params, pump, key, band, swing, target):
    """One lock point's share run and near-lock table, measured side by side, or read from the
    run of another bench at this corner that measured the same point (model/cache.py). Returns
    the share, the table and whether they were read."""
    digest = cache.key(at, ["lock_point", band, swing, target, list(params.bands[band]), pump],
                       kit_cells=spice.KIT_CELLS)

    def both():
        with ThreadPoolExecutor(max_workers=2) as pool:
            share = pool.submit(vbp_share, at, folder / f"share_n{key}", params, band, swing, target)
            table = pool.submit(nearlock.measure, at, folder / f"nearlock_n{key}", pump, band, swing)
            return {"share": share.result(), "table": table.result()}

    value, read = cache.cached("lock_point", digest, both)
    if read:
        # the CPU was spent by the run that measured the point
        value["share"]["cpu"] = 0.0
        value["table"]["cpu_s"] = 0.0
    return value["share"], value["table"], read


def measure_points(at, folder, params, pump, found):
    """The lock points' tables in the model's parameter form, with the figures for the log."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=max(len(found), 1)) as pool:
        jobs = {key: pool.submit(measure_point, at, folder, params, pump, key, *point) for key, point in found.items()}
        results = {key: job.result() for key, job in jobs.items()}
    entries, lines = [], []
    for key, (share, table, read) in results.items():
        band, swing, _ = found[key]
        entries.append({"band": band, "swing_v": swing, "vbp_share": share["share"], "vbp_ohm": share["ohm"],
                        **{name: [float(value) for value in table[name]]
                           for name in ("lag_s", "up_width_s", "dn_width_s", "switching_s", "proportional_s")}})
        lines += [(f"lock_band_n{key}", band), (f"lock_swing_n{key}_v", swing),
                  (f"vbp_share_n{key}", share["share"]),
                  (f"vbp_ohm_n{key}", share["ohm"]),
                  (f"vbp_ohm_fit_n{key}", params.transimpedance(band, swing)),
                  (f"integral_gain_lock_n{key}", table["integral_gain"]),
                  (f"proportional_gain_lock_n{key}", table["proportional_gain"]),
                  (f"share_cpu_n{key}_s", share["cpu"]),
                  (f"nearlock_cpu_n{key}_s", table["cpu_s"]),
                  (f"lock_point_read_n{key}", int(read))]
    if not all(np.isfinite(value) for _, value in lines):
        raise measure.MeasureError("a lock point's figure is not finite")
    return entries, lines
