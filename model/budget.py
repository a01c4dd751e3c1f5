"""Random jitter estimate from the ring's impulse sensitivity function and the blocks' .noise.

The method is that of Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators", IEEE Journal of Solid-State Circuits, vol. 33, no. 2, February 1998. Each source
is shaped by a linear loop with the natural frequency and damping that the loop model settles
with at the corner, and integrated over the offsets of the specification's row.
"""

import fnmatch
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, spice, vbpshare  # noqa: E402
from model.blocks import C2, CONTROL_SETUP, PROPORTIONAL, TRANSIENT_SETUP, WIRES, levels  # noqa: E402

LOW_HZ, HIGH_HZ = 10e3, 25e6
GRID_PER_DECADE = 200

# Charge kicks into clkp: the full ones give Gamma and the halved ones after them check that the
# full ones stay linear. Each kick comes a fraction of a cycle later in the cycle than the one
# before, so that the kicks sweep the cycle whatever the ring's exact period turns out to be.
KICKS = 24
HALF_KICKS = 8
KICK_CHARGE = 4e-15
KICK_RISE = 5e-12
KICK_FLAT = 10e-12
KICK_SPACING_CYCLES = 3
SETTLE_CYCLES = 14
STEPS_PER_CYCLE = 200
# after a kick the ring's amplitude settles for this long before its phase is read
RECOVERY_CYCLES = 1.5
LINEARITY_LIMIT = 0.2

# .noise at bias points of the cycle
BIAS_POINTS = 8
NOISE_START, NOISE_STOP, NOISE_PER_DECADE = 1e3, 1e10, 20
# every stage carries stage 4's noise, with the kicked node's Gamma shifted in phase
RING_STAGES = 4
STAGE_OUTPUTS = {"clkp": "v(probe_clkp)", "clkn": "v(probe_clkn)", "difference": "v(probe_clkp, probe_clkn)"}
CAPACITANCE_AT_HZ = 1e9
# Above this the pump's and bias generator's spectra are taken as white
WHITE_FROM_HZ = 1e9

# nodes forced at each bias point: stage 4's outputs and inputs, and the bias lines
FORCED = {"clkp": "clkp", "clkn": "clkn", "outp3": "xvco.outp3", "outn3": "xvco.outn3",
          "vbp": "vbp", "vbn": "vbn"}


# vbp's noise by device group, matched in this order on the schematic's device names
VBP_GROUPS = {
    "opamp_tail_reference": ("ota_p_tail", "reference", "reference_*"),
    "opamp_pair": ("ota_p_*",),
    "opamp_mirror": ("mirror_n_*",),
    "replica": ("*_replica",),
    "half_buffer": ("*_vbp",),
}
OTHER = "other"
HALF_BUFFER = "half_buffer"
SPOT_HZ = (100e3, 1e6, 10e6)
NOISE_PLOT = "Noise Spectral Density Curves"


class BudgetError(ValueError):
    pass


def _column(name, values):
    return measure.column(name, values, BudgetError)


# Integration

def log_grid(low=LOW_HZ, high=HIGH_HZ, per_decade=GRID_PER_DECADE):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def on_grid(freq, density, grid):
    """A positive spectrum interpolated in log-log onto grid, which it must cover."""
    freq, density = _column("frequency", freq), _column("density", density)
    if freq.size != density.size or freq.size < 2:
        raise BudgetError(f"{freq.size} frequencies against {density.size} densities")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise BudgetError("frequencies must be positive and rise")
    if np.any(density < 0):
        raise BudgetError("a noise density is negative")
    if freq[0] > grid[0] * (1 + 1e-9) or freq[-1] < grid[-1] * (1 - 1e-9):
        raise BudgetError(f"the spectrum spans {freq[0]:.3g} to {freq[-1]:.3g} Hz, "
                          f"not {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    floor = np.finfo(float).tiny
    logs = np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, floor)))
    return np.exp(logs)


def rms_jitter(freq, ssb, f_out, low=LOW_HZ, high=HIGH_HZ):
    """rms jitter in seconds of single-sideband phase noise L(f) (linear, per Hz):

        sigma = sqrt(2 * integral of L(f) df from low to high) / (2 pi f_out)
    """
    grid = log_grid(low, high)
    density = on_grid(freq, ssb, grid)
    power = np.trapezoid(density * grid, np.log(grid))
    return math.sqrt(2 * power) / (2 * math.pi * f_out)


# Impulse sensitivity function

def cycle_mean(phases, values):
    """Mean over one cycle of a periodic function sampled at rising phases in [0, 2 pi)."""
    phases, values = _column("phases", phases), np.asarray(values, dtype=float)
    if values.shape[0] != phases.size or phases.size < 4:
        raise BudgetError(f"{phases.size} phases against {values.shape[0]} values")
    if np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 2 * math.pi:
        raise BudgetError("phases must rise inside one cycle")
    closed = np.concatenate([phases, [phases[0] + 2 * math.pi]])
    looped = np.concatenate([values, values[:1]], axis=0)
    return np.trapezoid(looped, closed, axis=0) / (2 * math.pi)


def isf(phases, shifts, charge, q_max):
    """Gamma at each kick's phase, sorted by phase: Gamma(x) = q_max dphi(x) / dq."""
    phases, shifts = _column("kick phases", phases), _column("phase shifts", shifts)
    if phases.size != shifts.size:
        raise BudgetError(f"{phases.size} kick phases against {shifts.size} phase shifts")
    if charge <= 0 or q_max <= 0:
        raise BudgetError("the kick's charge and q_max must be positive")
    phases = np.mod(phases, 2 * math.pi)
    order = np.argsort(phases)
    return phases[order], shifts[order] * q_max / charge


def isf_moments(phases, gamma):
    """Gamma's rms and dc over the cycle."""
    return float(math.sqrt(cycle_mean(phases, np.square(gamma)))), float(cycle_mean(phases, gamma))


def periodic(phases, points, values):
    """values, given at points of the cycle, interpolated at phases; values may carry a second axis."""
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        return np.interp(phases, points, values, period=2 * math.pi)
    return np.stack([np.interp(phases, points, column, period=2 * math.pi) for column in values.T], axis=1)


def ring_phase_noise(freq, phases, gamma, q_max, points, white, flicker, stages=RING_STAGES):
    """The free-running ring's L(f) from the noise currents into clkp and clkn of each stage.

    white and flicker hold the spectra of the currents into clkp and clkn and of their
    difference at each bias point, white as (points,) in A^2/Hz and flicker as (points, freq).
    The current pair into clkp and clkn of one stage is correlated, since the pair's noise
    leaves one output as it enters the other and the tail's enters both, so each stage adds
    its phase noise from the pair with their correlation, and the four stages add as
    independent sources:

        phi' ~ Gamma_p i_p + Gamma_n i_n,   Gamma_n(x) = Gamma_p(x + pi)
        L(f) = stages [ mean(Gamma_p^2 S_p + Gamma_n^2 S_n + 2 Gamma_p Gamma_n S_pn)
                        + mean(Gamma_p a + Gamma_n b)^2 + mean(Gamma_n c)^2 ] / (8 pi^2 q_max^2 f^2)

    with S_pn = (S_p + S_n - S_p-n) / 2 and (a, 0; b, c) the Cholesky factor of the flicker
    covariance at each point, whose columns are taken as coherent over the cycle."""
    freq = _column("frequency", freq)
    white = _stage_parts("white", white, (len(points),))
    flicker = _stage_parts("flicker", flicker, (len(points), freq.size))

    # clkn's Gamma is clkp's half a cycle on, since the stage is symmetric
    gamma_n = periodic(np.mod(phases + math.pi, 2 * math.pi), phases, gamma)

    p, n, pn = (periodic(phases, points, value) for value in _covariance(white))
    white_term = cycle_mean(phases, np.square(gamma) * p + np.square(gamma_n) * n + 2 * gamma * gamma_n * pn)
    if white_term < 0:
        raise BudgetError("the stage's white noise gives a negative phase noise")

    p, n, pn = _covariance(flicker)
    first = np.sqrt(p)
    with np.errstate(divide="ignore", invalid="ignore"):
        lower = np.where(first > 0, pn / first, 0.0)
    lower = np.sign(lower) * np.minimum(np.abs(lower), np.sqrt(n))
    rest = np.sqrt(np.maximum(n - np.square(lower), 0.0))
    coherent = cycle_mean(phases, gamma[:, None] * periodic(phases, points, first)
                          + gamma_n[:, None] * periodic(phases, points, lower))
    remainder = cycle_mean(phases, gamma_n[:, None] * periodic(phases, points, rest))
    flicker_term = np.square(coherent) + np.square(remainder)
    return stages * (white_term + flicker_term) / (8 * math.pi**2 * q_max**2 * freq**2)


def _stage_parts(kind, parts, shape):
    if not isinstance(parts, dict) or set(parts) != set(STAGE_OUTPUTS):
        raise BudgetError(f"the stage's {kind} noise needs " + ", ".join(STAGE_OUTPUTS))
    values = {}
    for name in STAGE_OUTPUTS:
        value = np.asarray(parts[name], dtype=float)
        if value.shape != shape or not np.all(np.isfinite(value)) or np.any(value < 0):
            raise BudgetError(f"the stage's {kind} noise of {name} is not {shape} finite non-negative values")
        values[name] = value
    return values


def _covariance(parts):
    """S_p, S_n and their cross spectrum from the spectra of clkp, clkn and their difference."""
    p, n = parts["clkp"], parts["clkn"]
    return p, n, (p + n - parts["difference"]) / 2


def check_difference(clkp, clkn, difference, tolerance=0.01):
    """The difference's spectrum must lie between (sqrt S_p - sqrt S_n)^2 and (sqrt S_p + sqrt S_n)^2,
    or the three spectra do not come from one pair of currents."""
    clkp, clkn, difference = (np.asarray(value, dtype=float) for value in (clkp, clkn, difference))
    if not clkp.shape == clkn.shape == difference.shape:
        raise BudgetError("the spectra of clkp, clkn and their difference differ in length")
    low = np.square(np.sqrt(clkp) - np.sqrt(clkn))
    high = np.square(np.sqrt(clkp) + np.sqrt(clkn))
    outside = (difference < low * (1 - tolerance)) | (difference > high * (1 + tolerance))
    if np.any(outside):
        index = int(np.flatnonzero(outside)[0])
        raise BudgetError(f"the difference's noise {difference[index]:.3g} A^2/Hz lies outside "
                          f"{low[index]:.3g} to {high[index]:.3g} A^2/Hz of clkp's and clkn's")


def split_spectrum(freq, density, white_at, grid):
    """A current spectrum's white level at white_at and its excess over it on grid."""
    white = float(on_grid(freq, density, np.array([white_at]))[0])
    return white, np.maximum(on_grid(freq, density, grid) - white, 0.0)


# Loop

@dataclass
class Loop:
    """The linear loop at the locked point, phase in radians:

        G(s) = K_v (I_i / (s C1) + I_p R / (1 + s tau)) / (s N)
    """
    ring_gain: float          # Hz per volt of swing
    integral: float           # A
    c1: float                 # F
    proportional: float       # A, every proportional unit
    transimpedance: float     # ohm, vbp over the current into it
    pole: float               # s
    ratio: int

    def _s(self, freq):
        return 2j * math.pi * np.asarray(freq, dtype=float)

    def integral_impedance(self, freq):
        return 1 / (self._s(freq) * self.c1)

    def proportional_impedance(self, freq):
        return self.transimpedance / (1 + self._s(freq) * self.pole)

    def open_gain(self, freq):
        s = self._s(freq)
        drive = self.integral * self.integral_impedance(freq) + self.proportional * self.proportional_impedance(freq)
        return self.ring_gain * drive / (s * self.ratio)

    def high_pass(self, freq):
        return 1 / (1 + self.open_gain(freq))

    def bandwidth(self):
        """-3 dB frequency of the closed loop G / (1 + G)."""
        grid = np.logspace(3, 9, 6001)
        closed = np.abs(self.open_gain(grid) * self.high_pass(grid))
        below = np.flatnonzero(closed < 1 / math.sqrt(2))
        if below.size == 0:
            raise BudgetError("the closed loop does not fall 3 dB below 1 GHz")
        return float(grid[below[0]])

    def natural(self):
        """f_n and damping, with the proportional path taken at DC:

            w_n^2 = K_v I_i / (C1 N),   2 zeta w_n = K_v I_p R / N
        """
        values = (self.ring_gain, self.integral, self.c1, self.proportional, self.transimpedance, self.ratio)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise BudgetError("the loop's gain, currents, C1, transimpedance and ratio must be positive")
        w_n = math.sqrt(self.ring_gain * self.integral / (self.c1 * self.ratio))
        zeta = self.ring_gain * self.proportional * self.transimpedance / self.ratio / (2 * w_n)
        return w_n / (2 * math.pi), zeta


def dc_loop(params, band, swing, ratio):
    """The loop from the pumps' DC currents and the bias generator's fit at the locked point."""
    def mean(name):
        return (params.pump(f"{name}_up", band, swing) + params.pump(f"{name}_dn", band, swing)) / 2

    gain = (params.ring_hz(band, swing + 1e-3) - params.ring_hz(band, swing - 1e-3)) / 2e-3
    return Loop(ring_gain=gain, integral=mean("integral"), c1=params.c1, proportional=mean("proportional"),
                transimpedance=params.transimpedance(band, swing), pole=params.pole(band, swing), ratio=ratio)


def matched_loop(loop, natural_hz, damping):
    """loop with its integral and proportional currents scaled to the given f_n and damping.

    The model's loop settles faster than its DC currents say, because the detector's pulses
    and the switching charge near lock give more charge per unit of lag. Only the currents
    that set the loop's gain change, while the ring's gain and the impedances that the pumps'
    and bias generator's noise drive stay those of the circuit."""
    if not (math.isfinite(natural_hz) and natural_hz > 0 and math.isfinite(damping) and damping > 0):
        raise BudgetError(f"the model's settling gives f_n {natural_hz!r} Hz and damping {damping!r}")
    natural, zeta = loop.natural()
    return replace(loop, integral=loop.integral * (natural_hz / natural) ** 2,
                   proportional=loop.proportional * damping * natural_hz / (zeta * natural))


def ring_closed(freq, loop, ssb):
    """The ring's own noise, high-passed by the loop."""
    return ssb * np.abs(loop.high_pass(freq)) ** 2


def pump_phase_noise(freq, loop, current_psd, path):
    """L(f) of a pump's current noise (A^2/Hz, one-sided) into C1 (integral) or vbp (proportional):

        phi_out / i_n = 2 pi K_v Z(s) / (s (1 + G(s)))
    """
    impedance = {"integral": loop.integral_impedance, "proportional": loop.proportional_impedance}[path](freq)
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    transfer = 2 * math.pi * loop.ring_gain * impedance / s * loop.high_pass(freq)
    return np.abs(transfer) ** 2 * current_psd / 2


def bias_phase_noise(freq, loop, voltage_psd):
    """L(f) of noise on vbp (V^2/Hz, one-sided), which moves the ring's frequency by K_v."""
    freq = np.asarray(freq, dtype=float)
    return (loop.ring_gain / freq) ** 2 * voltage_psd * np.abs(loop.high_pass(freq)) ** 2 / 2


def bias_sources(freq, loop, vbp_freq, power, share):
    """L(f) of vbp's noise by group powers (V^2/Hz on vbp_freq): the half-buffer's own noise moves
    vbp alone, where the ring's gain is share of the whole, and the rest moves vbn and vbp
    together and sees the whole gain."""
    if set(power) != {*VBP_GROUPS, OTHER}:
        raise BudgetError("vbp's noise needs the power of every group: " + ", ".join((*VBP_GROUPS, OTHER)))
    if not (math.isfinite(share) and 0 < share <= 2):
        raise BudgetError(f"vbp's share of the ring's gain is {share!r}")
    common = sum(value for group, value in power.items() if group != HALF_BUFFER)
    return {"bias_common": bias_phase_noise(freq, loop, on_grid(vbp_freq, common, freq)),
            "bias_half_buffer": share**2 * bias_phase_noise(freq, loop, on_grid(vbp_freq, power[HALF_BUFFER], freq))}


def switched(white, excess, duty):
    """A pump's noise averaged over the reference cycle when it conducts for duty of it: white
    noise keeps duty of its power, and flicker noise, slow against the pulses, duty squared."""
    return duty * white + duty**2 * excess


# Decks

def _ring_lines(at, band, swing):
    bits = levels(band)
    vdd = at["vdd"]
    return [
        "vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 {vdd - swing:.6f}",
        f"vband0 band0 0 {bits['band0'] * vdd}",
        f"vband1 band1 0 {bits['band1'] * vdd}",
        "ven en 0 {vdd}",
        "xvco vctrl band0 band1 en clkp clkn vbp vbn vdd 0 vco",
        "xd2s clkp clkn clk vdd 0 d2s",
    ]


def kick_times(period):
    full = SETTLE_CYCLES + np.arange(KICKS) * (KICK_SPACING_CYCLES + 1 / KICKS)
    half = full[-1] + (np.arange(HALF_KICKS) + 1) * (KICK_SPACING_CYCLES + 1 / HALF_KICKS)
    return np.concatenate([full, half]) * period


def kick_charges():
    return np.array([KICK_CHARGE] * KICKS + [KICK_CHARGE / 2] * HALF_KICKS)


def kick_wave(times, charges):
    points = ["0 0"]
    for center, charge in zip(times, charges):
        amplitude = charge / (KICK_FLAT + KICK_RISE)
        start = center - KICK_FLAT / 2 - KICK_RISE
        points += [f"{start:.6e} 0", f"{start + KICK_RISE:.6e} {amplitude:.6e}",
                   f"{start + KICK_RISE + KICK_FLAT:.6e} {amplitude:.6e}",
                   f"{start + 2 * KICK_RISE + KICK_FLAT:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def kick_deck(at, band, swing, period):
    """The ring at its locked band and swing with charge kicks into clkp."""
    times = kick_times(period)
    stop = times[-1] + (KICK_SPACING_CYCLES + 2) * period
    step = period / STEPS_PER_CYCLE
    body = [
        *_ring_lines(at, band, swing),
        f"ikick 0 clkp {kick_wave(times, kick_charges())}",
        f".ic v(clkp)={{vdd}} v(clkn)={at['vdd'] - swing:.6f}",
        *TRANSIENT_SETUP,
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "wrdata kick.txt v(clkp) v(clkn) v(xvco.outp3) v(xvco.outn3) v(vbp) v(vbn)",
        ".endc",
    ]
    return spice.deck("charge kicks into clkp at the locked band and swing", at, "\n".join(body), top=False)


KICK_COLUMNS = ["clkp", "clkn", "outp3", "outn3", "vbp", "vbn"]


def _noise_setup():
    # The noise input is a source of its own on a resistor, since .noise refers to an input
    # with an AC value. KLU is kept out of .noise, which it breaks on this kit.
    return ["vnoise_ref noise_ref 0 dc 0 ac 1", "rnoise_ref noise_ref 0 1k", *CONTROL_SETUP, "option sparse"]


def _noise(output, name, index, devices=False):
    """One .noise run and its spectrum; the k-th .noise leaves its spectrum in plot noise(2k-1).

    With devices, every device's share is kept too and the whole plot goes to an ascii raw
    file, since the vectors of some devices' sources have spaces in their names."""
    run = f"noise {output} vnoise_ref dec {NOISE_PER_DECADE} {NOISE_START:.3g} {NOISE_STOP:.3g}"
    if devices:
        return [run + " 1", f"setplot noise{2 * index - 1}", "set filetype=ascii", f"write {name}.raw"]
    return [run, f"setplot noise{2 * index - 1}", f"wrdata {name}.txt onoise_spectrum"]


def ring_noise_deck(at, band, swing, bias, output):
    """Stage 4 held at each bias point of the cycle: the current noise into clkp, into clkn or
    into their difference, and with clkp's also clkp's capacitance at the first point. bias holds
    the forced nodes' voltages, one row a point."""
    body = [*_ring_lines(at, band, swing)]
    for name, node in FORCED.items():
        extra = " ac 1" if name == "clkp" else ""
        body.append(f"vforce_{name} {node} 0 dc {bias[name][0]:.6f}{extra}")
    body += ["hprobe_clkp probe_clkp 0 vforce_clkp 1", "hprobe_clkn probe_clkn 0 vforce_clkn 1", *_noise_setup()]
    for point in range(len(bias["clkp"])):
        body += [f"alter vforce_{name} dc={bias[name][point]:.6f}" for name in FORCED]
        body += _noise(STAGE_OUTPUTS[output], f"ring_{output}_{point}", point + 1)
    if output == "clkp":
        body += [f"alter vforce_{name} dc={bias[name][0]:.6f}" for name in FORCED]
        body += [f"ac dec 10 {CAPACITANCE_AT_HZ:.4g} {2 * CAPACITANCE_AT_HZ:.4g}",
                 "wrdata clkp_admittance.txt real(i(vforce_clkp)) imag(i(vforce_clkp))"]
    body.append(".endc")
    return spice.deck(f"stage 4's current noise into {output} at bias points of the cycle", at, "\n".join(body),
                      top=False)


def supply_noise_deck(at, band, swing):
    """Pump units with up and dn both on, their outputs held at vctrl and at vbp's level, and the
    bias generator's noise on vbp, with the ring held still and vctrl held at the locked swing."""
    bits = levels(band)
    vdd = at["vdd"]
    both_on = "vdd 0 vdd 0"
    body = [
        "vdd vdd 0 {vdd}",
        f"vctrl_src vctrl 0 {vdd - swing:.6f}",
        f"vband0 band0 0 {bits['band0'] * vdd}",
        f"vband1 band1 0 {bits['band1'] * vdd}",
        "ven en 0 {vdd}",
        "xvco vctrl band0 band1 en clkp clkn vbp vbn vdd 0 vco",
        "vring_hold clkp clkn 0",
        "xd2s clkp clkn clk vdd 0 d2s",
        C2,
        *WIRES,
        f"xintegral {both_on} vbn band0 band1 integral_out vdd 0 chargepump",
        "vintegral vctrl integral_out 0",
        "evbp_level vbp_level 0 vbp 0 1",
        f"xproportional {both_on} vbn band0 band1 proportional_out vdd 0 {PROPORTIONAL}",
        "vproportional vbp_level proportional_out 0",
        "hintegral probe_integral 0 vintegral 1",
        "hproportional probe_proportional 0 vproportional 1",
        *_noise_setup(),
        *_noise("v(probe_integral)", "integral_noise", 1),
        *_noise("v(probe_proportional)", "proportional_noise", 2),
        *_noise("v(vbp)", "vbp_devices", 3, devices=True),
        ".endc",
    ]
    return spice.deck("pump and bias generator noise at the locked swing", at, "\n".join(body), top=False)


# Reading

def read_spectrum(path):
    """An ngspice .noise spectrum written by wrdata: frequency and density, squared to per Hz."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "onoise_spectrum"]:
        raise BudgetError(f"{path.name}: no header 'frequency onoise_spectrum'")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise BudgetError(f"{path.name}: a row is not numeric") from None
    expected = int(round(math.log10(NOISE_STOP / NOISE_START) * NOISE_PER_DECADE)) + 1
    if rows.ndim != 2 or rows.shape != (expected, 2):
        raise BudgetError(f"{path.name}: {len(lines) - 1} rows of {expected} two-column rows")
    freq, density = rows[:, 0], rows[:, 1]
    if not np.all(np.isfinite(rows)) or np.any(density < 0) or np.any(np.diff(freq) <= 0):
        raise BudgetError(f"{path.name}: frequencies must rise and densities be finite and non-negative")
    return freq, density**2


def read_raw(path, plot=NOISE_PLOT):
    """An ngspice ascii raw file of one real plot: its vector names, in order, and its values as
    (points, vectors). Names may repeat, as some devices' source names do."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"{path.name} was not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError:
        raise BudgetError(f"{path.name}: no Variables or Values section") from None
    header = dict(line.split(":", 1) for line in lines[:start] if ":" in line)
    header = {key.strip(): value.strip() for key, value in header.items()}
    if header.get("Plotname") != plot or header.get("Flags") != "real":
        raise BudgetError(f"{path.name}: plot {header.get('Plotname')!r} with flags {header.get('Flags')!r}, "
                          f"not a real {plot!r}")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise BudgetError(f"{path.name}: no readable vector and point counts") from None

    names = []
    for index, line in enumerate(lines[start + 1:values_at]):
        fields = line.strip("\t ").split("\t")
        if len(fields) < 3 or fields[0] != str(index):
            raise BudgetError(f"{path.name}: vector line {index} is garbled: {line!r}")
        names.append(fields[1])
    if len(names) != count or count < 2 or names[0] != "frequency":
        raise BudgetError(f"{path.name}: {len(names)} vectors listed of {count}, frequency first")

    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != points * (count + 1):
        raise BudgetError(f"{path.name}: {len(words)} values for {points} points of {count} vectors")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise BudgetError(f"{path.name}: a value is not numeric") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise BudgetError(f"{path.name}: points out of order or values not finite")
    return names, table[:, 1:]


def device_totals(names, table):
    """Each device's total output noise density (V/rtHz) in a .noise plot written with its
    devices, by the device's name, and the plot's frequency and spectrum.

    A device's total is the vector whose name no other vector's name extends with '_'; the
    vectors that do are its sources. Both sums are checked: the sources in power to their
    device's total, and the totals to the spectrum."""
    column = {}
    for index, name in enumerate(names):
        column.setdefault(name, []).append(index)
    for name in ("frequency", "onoise_spectrum"):
        if len(column.get(name, [])) != 1:
            raise BudgetError(f"the noise plot holds {len(column.get(name, []))} vectors {name}, not one")
    unknown = [name for name in column if not name.startswith("onoise_") and name not in ("frequency", "inoise_spectrum")]
    if unknown:
        raise BudgetError(f"unknown vector {unknown[0]!r} in the noise plot")

    candidates = {name for name in column if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals, sources = {}, {}
    for name in candidates:
        owner = next((name[:index] for index in range(len("onoise_") + 1, len(name))
                      if name[index] == "_" and name[:index] in candidates), None)
        if owner is None:
            if len(column[name]) != 1:
                raise BudgetError(f"device {name} is listed {len(column[name])} times")
            totals[name[len("onoise_"):]] = table[:, column[name][0]]
        else:
            sources.setdefault(owner[len("onoise_"):], []).extend(column[name])
    if not totals:
        raise BudgetError("the noise plot holds no device's noise")

    floor = 1e-30
    for device, indices in sources.items():
        power = np.sum(np.square(table[:, indices]), axis=1)
        total = np.square(totals[device])
        if np.any(np.abs(power - total) > 1e-6 * total + floor):
            raise BudgetError(f"the sources of {device} do not add up to its total")
    freq = table[:, column["frequency"][0]]
    if freq.size < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise BudgetError("the noise plot's frequencies must be positive and rise")
    spectrum = table[:, column["onoise_spectrum"][0]]
    power = sum(np.square(density) for density in totals.values())
    if np.any(np.abs(power - np.square(spectrum)) > 1e-6 * np.square(spectrum) + floor):
        raise BudgetError("the devices' noise does not add up to the spectrum")
    return freq, spectrum, totals


def subcircuit_devices(text, cell):
    """The elements of one subcircuit in a netlist's text, continuation lines joined: their
    names in lower case and their other words without parameters, in lower case."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside, found, devices = False, 0, {}
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found += inside
        elif words[0] == ".ends":
            inside = False
        elif inside and not words[0].startswith("."):
            devices[words[0]] = [word for word in words[1:] if "=" not in word]
    if found != 1:
        raise BudgetError(f"the netlist holds {found} subcircuits {cell}, not one")
    return devices


def _signature(words):
    # a MOS device is known by its gate, bulk and model and the pair of its drain and source
    nets, model = words[:-1], words[-1]
    if len(nets) == 4:
        return model, nets[1], nets[3], frozenset((nets[0], nets[2]))
    return model, frozenset(nets)


def schematic_group(name):
    """The group of a schematic device, from its name without the x and the device's letter
    (xmpair_vbp is pair_vbp)."""
    match = re.fullmatch(r"x[a-z](\w+)", name)
    if match is None:
        raise BudgetError(f"schematic device {name} is not named x, a device letter and a name")
    for group, patterns in VBP_GROUPS.items():
        if any(fnmatch.fnmatchcase(match.group(1), pattern) for pattern in patterns):
            return group
    return OTHER


def device_groups(simulated, schematic, cell="vco"):
    """The group of every noisy element of the simulated cell (which may be the extraction, whose
    devices are renumbered), from the schematic devices on the same nets.

    Every group must hold a device. A device whose terminals are all on one net is a shorted
    dummy and goes to the other devices, and so does an element that is no subcircuit (the
    extraction's tie on a floating net)."""
    known = {}
    for name, words in subcircuit_devices(schematic, cell).items():
        if name.startswith("x"):
            known.setdefault(_signature(words), set()).add(schematic_group(name))
    groups = {}
    for name, words in subcircuit_devices(simulated, cell).items():
        if name.startswith("c"):
            continue
        if not name.startswith("x") or len(set(words[:-1])) == 1:
            groups[name] = OTHER
            continue
        found = known.get(_signature(words))
        if found is None:
            raise BudgetError(f"{cell} device {name} ({' '.join(words)}) matches no schematic device")
        if len(found) > 1:
            raise BudgetError(f"{cell} device {name} matches schematic devices of groups {', '.join(sorted(found))}")
        groups[name] = next(iter(found))
    empty = [group for group in (*VBP_GROUPS, OTHER) if group not in groups.values()]
    if empty:
        raise BudgetError(f"no {cell} device in group {', '.join(empty)}")
    return groups


def group_power(totals, groups, instance="xvco"):
    """Each group's noise power (V^2/Hz) from the devices' totals by name. A device inside the
    cell's instance takes its element's group and every other device goes to the others."""
    power = {group: 0.0 for group in (*VBP_GROUPS, OTHER)}
    counts = dict.fromkeys(power, 0)
    for device, density in totals.items():
        parts = device.split(".")
        if len(parts) == 1 and re.fullmatch(r"\w+", device):
            group = OTHER
        elif len(parts) >= 3 and re.fullmatch(r"[a-z]", parts[0]) and all(re.fullmatch(r"\w+", part) for part in parts[1:]):
            if parts[1] != instance:
                group = OTHER
            elif parts[2] in groups:
                group = groups[parts[2]]
            else:
                raise BudgetError(f"noise of {device}: {instance} has no element {parts[2]}")
        else:
            raise BudgetError(f"noise vector of {device!r} is not of a device")
        power[group] = power[group] + np.square(density)
        counts[group] += 1
    empty = [group for group, count in counts.items() if count == 0]
    if empty:
        raise BudgetError(f"no device's noise in group {', '.join(empty)}")
    return power


def steady_edges(edges, start, stop):
    """The period and first edge of a steady run of edges between start and stop, by least squares."""
    steady = edges[(edges > start) & (edges < stop)]
    if steady.size < 4:
        raise BudgetError(f"{steady.size} steady crossings before the first kick, 4 needed")
    period, first = np.polyfit(np.arange(steady.size), steady, 1)
    return period, first


def kick_steps(table, times, expected):
    """Each kick's phase (rad, from the last rising crossing of clkp - clkn before it) and the
    phase it added (rad, positive when the ring leads).

    The steady run before the first kick sets the ideal crossings. The lead over them is read
    between one kick's recovery and the next kick, so the step at each kick is the lead after
    it less the lead before it. A kick that lands on a crossing can cross back and forth while
    it lasts, so the crossings inside a kick are never counted."""
    diff = table["clkp"] - table["clkn"]
    start = times[0] - SETTLE_CYCLES * expected / 2
    stops = np.concatenate([times, [times[-1] + (KICK_SPACING_CYCLES + 1) * expected]])
    starts = np.concatenate([[start], times])
    found, rising = [], None
    for direction in (True, False):
        edges = measure.edges(table["time"], diff, 0.0, rising=direction)
        period, first = steady_edges(edges, start, times[0])
        if direction:
            rising, ideal = edges, period
        for low, high in zip(starts, stops):
            window = edges[(edges > low + RECOVERY_CYCLES * period) & (edges < high - period / 4)]
            lead = first - window + period * np.round((window - first) / period)
            found += [(edge, value, low) for edge, value in zip(window, lead)]
    found.sort()
    lead = np.unwrap(np.array([item[1] for item in found]), period=ideal)
    owner = np.array([item[2] for item in found])

    settled = []
    for low in starts:
        mine = owner == low
        if np.count_nonzero(mine) < 2:
            raise BudgetError(f"{np.count_nonzero(mine)} crossings between kicks at {low:.4e} s, 2 needed")
        settled.append(np.mean(lead[mine]))
    steps = np.diff(settled) * 2 * math.pi / ideal

    last = np.searchsorted(rising, times - KICK_FLAT / 2 - KICK_RISE) - 1
    if np.any(last < 0):
        raise BudgetError("a kick comes before the ring's first rising crossing")
    phases = 2 * math.pi * (times - rising[last]) / ideal
    return np.mod(phases, 2 * math.pi), steps, ideal


def bias_points(table, period, start, count=BIAS_POINTS):
    """The forced nodes' voltages at count phases of one cycle after start, phase 0 at a rising
    crossing of clkp - clkn."""
    rising = measure.edges(table["time"], table["clkp"] - table["clkn"], 0.0, rising=True)
    rising = rising[rising > start]
    if rising.size < 2:
        raise BudgetError("no whole cycle before the first kick to take bias points from")
    phases = 2 * math.pi * np.arange(count) / count
    moments = rising[0] + phases / (2 * math.pi) * (rising[1] - rising[0])
    return phases, {name: np.interp(moments, table["time"], table[name]) for name in FORCED}


def swing_of(table, start, stop):
    window = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(window) < 10:
        raise BudgetError("too few samples to read clkp's swing")
    return float(np.ptp(table["clkp"][window]))


# Estimate

def vbp_share(at, folder, band, swing, schematic):
    """vbp's share of the ring's gain when vbp moves alone."""
    loads, cpu = vbpshare.measure_loads(at, Path(folder) / "loads", band, swing, vbpshare.vco_bias(schematic))
    share, sensitivity_cpu = vbpshare.measure_ratio(at, Path(folder) / "sensitivity", band, swing, loads["offset"])
    return share, {"loads": cpu, "sensitivity": sensitivity_cpu}


def estimate(at, folder, params, band, swing, duty, loop):
    """Every source's L(f) at the locked point, shaped by loop, and the rms jitter that each gives."""
    folder = Path(folder)
    cpu = {}
    schematic_path = spice.ROOT / "build" / "netlist" / "vco.spice"
    if not schematic_path.exists():
        raise BudgetError(f"{schematic_path} is missing; make netlist writes it")
    schematic = schematic_path.read_text()
    groups = device_groups(Path(at["netlist"]).read_text(), schematic)

    with ThreadPoolExecutor(max_workers=4) as pool:
        share_job = pool.submit(vbp_share, at, folder, band, swing, schematic)

        expected = 1 / params.ring_hz(band, swing)
        cpu["kicks"] = spice.run(folder / "kicks", "kicks", kick_deck(at, band, swing, expected))
        table = spice.read_table(folder / "kicks" / "kick.txt", KICK_COLUMNS)
        times = kick_times(expected)
        phases, steps, period = kick_steps(table, times, expected)
        swing_clkp = swing_of(table, times[0] - 4 * period, times[0] - period)

        # bias points and the noise of stage 4, the pumps and the bias generator
        points, bias = bias_points(table, period, times[0] - 4 * period)
        jobs = {f"ring_noise_{output}": pool.submit(spice.run, folder / "ring_noise", f"ring_{output}",
                                                    ring_noise_deck(at, band, swing, bias, output))
                for output in STAGE_OUTPUTS}
        jobs["supply_noise"] = pool.submit(spice.run, folder / "supply_noise", "supply_noise",
                                           supply_noise_deck(at, band, swing))
        cpu.update({name: job.result() for name, job in jobs.items()})
        share, share_cpu = share_job.result()
        cpu.update(share_cpu)

    admittance = spice.read_table(folder / "ring_noise" / "clkp_admittance.txt", ["real", "imag"])
    # the source's current flows into its positive node, so the circuit's admittance is its negative
    capacitance = float(-admittance["imag"][0] / (2 * math.pi * admittance["time"][0]))
    if not capacitance > 0:
        raise BudgetError(f"clkp's admittance at {CAPACITANCE_AT_HZ:.3g} Hz is not capacitive")
    q_max = capacitance * swing_clkp

    # Gamma from the full kicks, checked against the halved ones at their own phases
    charges = kick_charges()
    full = charges == KICK_CHARGE
    half_phases, half_gamma = isf(phases[~full], steps[~full], KICK_CHARGE / 2, q_max)
    phases, gamma = isf(phases[full], steps[full], KICK_CHARGE, q_max)
    linearity = float(np.max(np.abs(half_gamma - periodic(half_phases, phases, gamma))) / np.max(np.abs(gamma)))
    if linearity > LINEARITY_LIMIT:
        raise BudgetError(f"halved kicks give a Gamma {100 * linearity:.1f} % of its peak away from the full kicks")
    isf_rms, isf_dc = isf_moments(phases, gamma)

    # stage 4's noise currents, white at the carrier and flicker below it
    freq = log_grid()
    white = {output: [] for output in STAGE_OUTPUTS}
    flicker = {output: [] for output in STAGE_OUTPUTS}
    for point in range(len(points)):
        spectra = {output: read_spectrum(folder / "ring_noise" / f"ring_{output}_{point}.txt")
                   for output in STAGE_OUTPUTS}
        if any(not np.array_equal(spectra["clkp"][0], value[0]) for value in spectra.values()):
            raise BudgetError(f"the stage's spectra at bias point {point} differ in frequency")
        check_difference(*(spectra[output][1] for output in STAGE_OUTPUTS))
        for output, (noise_freq, density) in spectra.items():
            level, excess = split_spectrum(noise_freq, density, 1 / period, freq)
            white[output].append(level)
            flicker[output].append(excess)
    ring_open = ring_phase_noise(freq, phases, gamma, q_max, points,
                                 {name: np.array(value) for name, value in white.items()},
                                 {name: np.array(value) for name, value in flicker.items()})

    sources = {"ring": ring_closed(freq, loop, ring_open)}
    pumps = np.zeros_like(freq)
    for path in ("integral", "proportional"):
        white_level, excess = split_spectrum(*read_spectrum(folder / "supply_noise" / f"{path}_noise.txt"),
                                             WHITE_FROM_HZ, freq)
        pumps += pump_phase_noise(freq, loop, switched(white_level, excess, duty), path)
    sources["pump"] = pumps

    # vbp's noise by device group
    vbp_freq, vbp_density, totals = device_totals(*read_raw(folder / "supply_noise" / "vbp_devices.raw"))
    vbp_power = np.square(vbp_density)
    power = group_power(totals, groups)
    bias_parts = bias_sources(freq, loop, vbp_freq, power, share)
    sources["bias"] = sum(bias_parts.values())
    spot = np.array(SPOT_HZ)
    total_spot = on_grid(vbp_freq, vbp_power, spot)
    vbp_spot = dict(zip(SPOT_HZ, np.sqrt(total_spot)))
    group_spot = {group: dict(zip(SPOT_HZ, on_grid(vbp_freq, value, spot) / total_spot)) for group, value in power.items()}

    f_out = 1 / period
    jitter = {name: rms_jitter(freq, ssb, f_out) for name, ssb in {**sources, **bias_parts}.items()}
    total = rms_jitter(freq, sum(sources.values()), f_out)
    natural, damping = loop.natural()
    np.savez(folder / "phase_noise.npz", frequency=freq, ring_open=ring_open, **sources, **bias_parts,
             isf_phase=phases, isf=gamma, half_phase=half_phases, isf_half=half_gamma)
    return {"total": total, "jitter": jitter, "isf_rms": isf_rms, "isf_dc": isf_dc, "linearity": linearity,
            "q_max": q_max, "capacitance": capacitance, "swing": swing_clkp, "f_out": f_out,
            "white": white, "loop": loop, "bandwidth": loop.bandwidth(), "natural": natural,
            "damping": damping, "cpu": cpu, "kicks": len(phases), "vbp_spot": vbp_spot,
            "vbp_groups": group_spot, "vbp_share": share}
