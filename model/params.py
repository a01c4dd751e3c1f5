"""Model parameters of one corner, as the block benches fitted them."""

import json
import math
from pathlib import Path

import numpy as np

from model import tuning

BANDS = 4
CURVES = ("integral_up", "integral_dn", "proportional_up", "proportional_dn")


class ParameterError(ValueError):
    pass


def _number(where, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} is not a finite number")
    if positive and value <= 0:
        raise ParameterError(f"{where} must be positive")
    return float(value)


def _field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ParameterError(f"{where}{key} is missing")
    return table[key]


def _polynomials(table, key, where):
    rows = _field(table, key, where)
    if not isinstance(rows, list) or len(rows) != BANDS:
        raise ParameterError(f"{where}{key} needs one polynomial for each of {BANDS} bands")
    out = []
    for band, row in enumerate(rows):
        if not isinstance(row, list) or not 1 <= len(row) <= 4:
            raise ParameterError(f"{where}{key}[{band}] is not a list of 1 to 4 coefficients")
        out.append([_number(f"{where}{key}[{band}]", value) for value in row])
    return out


class Parameters:
    """One corner's fitted blocks, with the curves evaluated as the model needs them.

    Swing is V_s = vdd - vctrl (or vdd - vbp for the ring). Pump currents are signed so that
    an up current raises the swing and a dn current lowers it.
    """

    def __init__(self, data):
        self.data = data
        self.corner = str(_field(data, "corner", ""))
        self.vdd = _number("vdd", _field(data, "vdd", ""), positive=True)
        self.reference_hz = _number("reference_hz", _field(data, "reference_hz", ""), positive=True)

        window = _field(data, "window", "")
        self.vs_min = _number("window.vs_min", _field(window, "vs_min", "window."), positive=True)
        self.vs_max = _number("window.vs_max", _field(window, "vs_max", "window."), positive=True)
        if self.vs_max <= self.vs_min:
            raise ParameterError("window.vs_max must lie above vs_min")
        self.vs_mid = (self.vs_min + self.vs_max) / 2

        bands = _field(data, "bands", "")
        if not isinstance(bands, list) or len(bands) != BANDS:
            raise ParameterError(f"bands needs {BANDS} entries")
        self.bands = []
        for band, entry in enumerate(bands):
            where = f"bands[{band}]."
            self.bands.append((_number(where + "gain", _field(entry, "gain", where), positive=True),
                               _number(where + "threshold", _field(entry, "threshold", where)),
                               _number(where + "alpha", _field(entry, "alpha", where), positive=True)))

        preset = _field(data, "preset", "")
        self.preset_swing = _number("preset.swing_v", _field(preset, "swing_v", "preset."), positive=True)
        self.preset_tau = _number("preset.tau_s", _field(preset, "tau_s", "preset."), positive=True)
        # a fit made for the step's settling alone measures no start-up, and cannot start cold
        started = _field(preset, "startup_s", "preset.")
        self.startup = None if started is None else _number("preset.startup_s", started)

        pumps = _field(data, "pumps", "")
        self.pumps = {name: _polynomials(pumps, name, "pumps.") for name in CURVES}
        bias = _field(data, "bias", "")
        self.transimpedance_curve = _polynomials(bias, "transimpedance_ohm", "bias.")
        self.pole_curve = _polynomials(bias, "pole_s", "bias.")

        self.c1 = _number("c1_f", _field(data, "c1_f", ""), positive=True)
        detector = _field(data, "detector", "")
        self.reset = _number("detector.reset_s", _field(detector, "reset_s", "detector."))
        self.pulse_table = None
        if "lag_s" in detector:
            columns = [_field(detector, key, "detector.") for key in ("lag_s", "up_width_s", "dn_width_s")]
            if not all(isinstance(column, list) and len(column) == len(columns[0]) >= 3 for column in columns):
                raise ParameterError("detector.lag_s, up_width_s and dn_width_s need three or more equal entries")
            lags, ups, dns = ([_number(f"detector[{index}]", value) for index, value in enumerate(column)]
                              for column in columns)
            if any(later <= earlier for earlier, later in zip(lags, lags[1:])) or min(ups + dns) < 0:
                raise ParameterError("detector lags must rise and its widths cannot be negative")
            self.pulse_table = (lags, ups, dns)
        self.switching_table = self._lag_column(detector, "switching_s")
        self.proportional_table = self._lag_column(detector, "proportional_s")
        self.lock_points = [self._lock_point(index, entry)
                            for index, entry in enumerate(data.get("lock_points") or [])]
        self.divider_delay = _number("divider.delay_s",
                                     _field(_field(data, "divider", ""), "delay_s", "divider."))
        if self.reset < 0 or self.divider_delay < 0 or (self.startup or 0) < 0:
            raise ParameterError("reset, divider delay and start-up time cannot be negative")

    def _lag_column(self, detector, key):
        """A column of the detector's table over the pulse table's lags, or None without one."""
        if key not in detector:
            return None
        if self.pulse_table is None:
            raise ParameterError(f"detector.{key} needs the lags of the pulse table")
        column = _field(detector, key, "detector.")
        if not isinstance(column, list) or len(column) != len(self.pulse_table[0]):
            raise ParameterError(f"detector.{key} needs one entry for each lag")
        return [_number(f"detector.{key}[{index}]", value) for index, value in enumerate(column)]

    def _lock_point(self, index, entry):
        """One lock point: its band and swing, vbp's share of the ring's gain there and vbp's
        transimpedance with the ring running, and the detector's table near lock with both pumps'
        charge beyond DC, as times at each pump's up current in that band and swing."""
        where = f"lock_points[{index}]."
        band = _field(entry, "band", where)
        if band not in range(BANDS):
            raise ParameterError(f"{where}band must be 0 to {BANDS - 1}")
        point = {"band": band,
                 "swing": _number(where + "swing_v", _field(entry, "swing_v", where), positive=True),
                 "share": _number(where + "vbp_share", _field(entry, "vbp_share", where), positive=True),
                 "ohm": _number(where + "vbp_ohm", _field(entry, "vbp_ohm", where), positive=True)}
        columns = {}
        for key in ("lag_s", "up_width_s", "dn_width_s", "switching_s", "proportional_s"):
            column = _field(entry, key, where)
            if not isinstance(column, list) or len(column) < 3:
                raise ParameterError(f"{where}{key} needs three or more entries")
            columns[key] = [_number(f"{where}{key}[{item}]", value) for item, value in enumerate(column)]
        if len({len(column) for column in columns.values()}) != 1:
            raise ParameterError(f"{where}tables differ in length")
        lags = columns["lag_s"]
        if any(later <= earlier for earlier, later in zip(lags, lags[1:])):
            raise ParameterError(f"{where}lag_s must rise")
        if min(columns["up_width_s"] + columns["dn_width_s"]) < 0:
            raise ParameterError(f"{where}widths cannot be negative")
        point.update(columns)
        return point

    def lock_point(self, band, swing):
        """The lock point measured in this band nearest to swing, or None."""
        points = [point for point in self.lock_points if point["band"] == band]
        return min(points, key=lambda point: abs(point["swing"] - swing)) if points else None

    # curves

    def _poly(self, coefficients, swing):
        offset = swing - self.vs_mid
        return sum(value * offset**power for power, value in enumerate(coefficients))

    def ring_hz(self, band, swing):
        """The band's frequency at swing. Beyond the window the ring is held at the window's end,
        because the tails run out of headroom above vs_max and the fit was never measured
        outside, so a lock that needs a swing outside the window does not happen here."""
        gain, threshold, alpha = self.bands[band]
        swing = min(max(swing, self.vs_min), self.vs_max)
        if swing <= threshold:
            return 0.0
        return float(tuning.frequency(swing, gain, threshold, alpha))

    def pump(self, name, band, swing):
        return self._poly(self.pumps[name][band], swing)

    def transimpedance(self, band, swing):
        """vbp over the current into it. The bias bench's fit holds the ring still, so in a band
        with a lock point the curve is scaled to the transimpedance that the kick measured there
        with the ring running."""
        fitted = self._poly(self.transimpedance_curve[band], swing)
        point = self.lock_point(band, swing)
        if point is None:
            return fitted
        return fitted * point["ohm"] / self._poly(self.transimpedance_curve[band], point["swing"])

    def pole(self, band, swing):
        # a fit can bend below zero far outside the window; the pole stays a pole
        return max(self._poly(self.pole_curve[band], swing), 1e-12)

    def vbp_share(self, band, swing):
        """vbp's share of the ring's gain, as measured at the band's lock point. A band without
        one gives vbp's excess the swing's whole gain."""
        point = self.lock_point(band, swing)
        return 1.0 if point is None else point["share"]

    def _near(self, band, swing, lag):
        """The band's lock point when lag lies inside its table, else None."""
        point = self.lock_point(band, swing)
        if point is not None and point["lag_s"][0] <= lag <= point["lag_s"][-1]:
            return point
        return None

    def pulse_widths(self, lag, band=None, swing=None):
        """The detector's up and dn widths for fb lagging ref by lag (negative when fb leads).

        Near lock the band's lock point gives them, further out the wide table. Without a
        measured table the detector is the ideal tri-state one. Beyond the table the leading
        side's pulse grows one for one with the lag and the other keeps its last width.
        """
        point = self._near(band, swing, lag)
        if point is not None:
            return (float(np.interp(lag, point["lag_s"], point["up_width_s"])),
                    float(np.interp(lag, point["lag_s"], point["dn_width_s"])))
        if self.pulse_table is None:
            return max(lag, 0.0) + self.reset, max(-lag, 0.0) + self.reset
        lags, ups, dns = self.pulse_table
        if lag > lags[-1]:
            return ups[-1] + lag - lags[-1], dns[-1]
        if lag < lags[0]:
            return ups[0], dns[0] + lags[0] - lag
        return float(np.interp(lag, lags, ups)), float(np.interp(lag, lags, dns))

    def switching(self, lag, band=None, swing=None):
        """The integral pump's charge per pulse pair beyond its DC current times the widths, as a
        time at the up current, for fb lagging ref by lag: from the band's lock point near lock,
        else from the wide table, held at its ends beyond it, and zero without one."""
        return self._beyond("switching_s", self.switching_table, lag, band, swing)

    def proportional_switching(self, lag, band=None, swing=None):
        """As switching, for the proportional cell's charge into vbp at its up current."""
        return self._beyond("proportional_s", self.proportional_table, lag, band, swing)

    def _beyond(self, key, wide, lag, band, swing):
        point = self._near(band, swing, lag)
        if point is not None:
            return float(np.interp(lag, point["lag_s"], point[key]))
        if wide is None:
            return 0.0
        return float(np.interp(lag, self.pulse_table[0], wide))

    def swing_for(self, band, target_hz):
        """The swing inside the window at which a band runs at target_hz."""
        return tuning.swing_for(target_hz, self.bands[band], self.vs_min, self.vs_max)


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path} does not exist") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return Parameters(data)
