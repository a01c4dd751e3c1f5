"""Behavioural loop: event-driven detector and divider around the fitted pumps, bias and ring.

Between events the state is the swing V_s on C1, the proportional pump's excess swing x at vbp
and the ring's phase in cycles:

    dV_s/dt = (i_up - i_dn) / C1  +  (V_preset - V_s) / tau_preset     (preset high only)
    tau_b dx/dt = R (i_pup - i_pdn) - x
    dphi/dt = f_b(V_s) + sigma_b (f_b(V_s + x) - f_b(V_s))

where sigma_b is vbp's share of the ring's gain, measured with charge kicks on vbp at the
band's lock point. The detector is the tri-state one: ref sets up and fb sets dn. Once both
edges are in, each pulse ends at the width that the detector bench measured for that lag (the
ideal detector clears both a reset time after the later edge), and each pump delivers the
charge that it carries beyond its DC currents times those widths, measured in the band and at
the swing where the loop locks:

    dV_s = I_int_up(b, V_s) t_s(lag) / C1                                       (each pair)
    dx = R I_prop_up(b, V_s) t_p(lag) / tau_b

The divider's output toggles every N/2 ring cycles and reaches the detector a divider delay
later.
"""

import math
from dataclasses import dataclass

RATIOS = {0: 8, 1: 10, 2: 12}
CODES = {ratio: code for code, ratio in RATIOS.items()}

# an excess swing below this moves a 600 MHz ring by well under 1 ps a reference cycle
EXCESS_FLOOR = 1e-6


@dataclass
class Controls:
    en: int = 1
    preset: int = 0
    pump_en: int = 1
    band: int = 0
    ratio: int = 2
    rstb: int = 1


class Loop:
    def __init__(self, params, start="power_up", band=0, swing=None, ratio=12, pump_en=False):
        self.p = params
        self.period = 1.0 / params.reference_hz
        self.time = 0.0
        self.ref_index = 0
        self.band = band
        self.ratio = ratio
        if start == "power_up":
            # vctrl at vdd, bias off
            self.swing = 0.0
            self.enabled = False
            self.bias_ready = math.inf
        elif start == "running":
            if swing is None:
                raise ValueError("a running start needs its swing")
            self.swing = float(swing)
            self.enabled = True
            self.bias_ready = -math.inf
        else:
            raise ValueError(f"unknown start {start!r}")
        self.excess = 0.0
        self.phase = 0.0
        self.preset = False
        self.pump_en = pump_en

        # divider
        self.divider_on = False
        self.next_toggle = math.inf
        self.next_level = 1
        self.fb_level = 0
        self.pending = []

        # detector
        self.up = False
        self.dn = False
        self.ref_time = None
        self.fb_time = None
        self.up_end = math.inf
        self.dn_end = math.inf
        self.fb_rises = []
        self.phase_error_s = None
        self.emitted = []

    @property
    def time_s(self):
        return self.time

    @property
    def swing_v(self):
        return self.swing

    # divider

    def start_divider(self, first_toggle_phase):
        """Releases the divider so that its next rising edge comes at that ring phase."""
        self.divider_on = True
        self.next_toggle = first_toggle_phase
        self.next_level = 1

    def _hold_divider(self):
        self.divider_on = False
        self.next_toggle = math.inf
        self.pending = []
        if self.fb_level:
            self.pending.append((self.time + self.p.divider_delay, 0))

    # controls

    def _apply(self, controls):
        if controls.ratio not in RATIOS:
            raise ValueError(f"ratio code {controls.ratio} is illegal")
        if not 0 <= controls.band < 4:
            raise ValueError(f"band {controls.band} does not exist")
        self.ratio = RATIOS[controls.ratio]
        self.band = controls.band
        self.preset = bool(controls.preset)

        if controls.en and not self.enabled:
            if self.p.startup is None:
                raise ValueError("the fit holds no start-up time, so en cannot rise")
            self.enabled = True
            self.bias_ready = self.time + self.p.startup
        elif not controls.en:
            self.enabled = False
            self.bias_ready = math.inf

        if not controls.rstb and (self.divider_on or self.fb_level):
            self._hold_divider()
        elif controls.rstb and not self.divider_on:
            self.start_divider(self.phase + self.ratio)

        self.pump_en = bool(controls.pump_en)
        if not self.pump_en:
            self._clear_detector()

    # continuous part

    def _running(self):
        return self.enabled and self.time >= self.bias_ready

    def _currents(self):
        p, band, swing = self.p, self.band, self.swing
        integral = proportional = 0.0
        if self.up:
            integral += p.pump("integral_up", band, swing)
            proportional += p.pump("proportional_up", band, swing)
        if self.dn:
            integral -= p.pump("integral_dn", band, swing)
            proportional -= p.pump("proportional_dn", band, swing)
        return integral, proportional

    def _state_after(self, h, integral, proportional):
        p = self.p
        if self.preset:
            decay = math.exp(-h / p.preset_tau)
            swing = (p.preset_swing + (self.swing - p.preset_swing) * decay
                     + integral / p.c1 * p.preset_tau * (1 - decay))
        else:
            swing = self.swing + integral / p.c1 * h
        swing = min(max(swing, 0.0), p.vdd)
        target = p.transimpedance(self.band, self.swing) * proportional
        excess = target + (self.excess - target) * math.exp(-h / p.pole(self.band, self.swing))
        return swing, excess

    def _frequency(self, swing, excess):
        p, band = self.p, self.band
        base = p.ring_hz(band, swing)
        if excess == 0.0:
            return base
        return base + p.vbp_share(band, swing) * (p.ring_hz(band, min(swing + excess, p.vdd)) - base)

    def _step(self, h):
        """Swing, excess and phase after h, with the detector's outputs held."""
        integral, proportional = self._currents()
        middle = self._state_after(h / 2, integral, proportional)
        end = self._state_after(h, integral, proportional)
        if self._running():
            start = self._frequency(self.swing, self.excess)
            phase = self.phase + h / 6 * (start + 4 * self._frequency(*middle) + self._frequency(*end))
        else:
            phase = self.phase
        return end[0], end[1], phase

    def _max_step(self):
        p = self.p
        limit = math.inf
        if self.up or self.dn or abs(self.excess) > EXCESS_FLOOR:
            limit = min(limit, p.pole(self.band, self.swing) / 4)
        if self.preset:
            limit = min(limit, p.preset_tau / 8)
        if self._running() and self.divider_on:
            frequency = self._frequency(self.swing, self.excess)
            if frequency > 0:
                # at most one divider toggle a step
                limit = min(limit, 0.45 * self.ratio / frequency)
        return limit

    # events

    def _clear_detector(self):
        self.up = self.dn = False
        self.ref_time = self.fb_time = None
        self.up_end = self.dn_end = math.inf

    def _pair(self):
        # both edges are in, so the lag sets both pulse widths
        p, band, swing = self.p, self.band, self.swing
        lag = self.fb_time - self.ref_time
        up_width, dn_width = p.pulse_widths(lag, band, swing)
        self.up_end = max(self.ref_time + up_width, self.time)
        self.dn_end = max(self.fb_time + dn_width, self.time)
        extra = p.pump("integral_up", band, swing) * p.switching(lag, band, swing)
        self.swing = min(max(swing + extra / p.c1, 0.0), p.vdd)
        extra = p.pump("proportional_up", band, swing) * p.proportional_switching(lag, band, swing)
        self.excess += p.transimpedance(band, swing) * extra / p.pole(band, swing)

    def _fb_event(self, level):
        self.fb_level = level
        self.emitted.append((self.time, level))
        if level:
            self.fb_rises.append(self.time)
            del self.fb_rises[:-8]
            if self.pump_en and self.fb_time is None:
                self.fb_time = self.time
                self.dn = True
                if self.ref_time is not None:
                    self._pair()

    def _ref_event(self):
        if self.pump_en and self.ref_time is None:
            self.ref_time = self.time
            self.up = True
            if self.fb_time is not None:
                self._pair()

    def _due_events(self):
        while True:
            if self.up_end <= self.time:
                self.up = False
                self.up_end = math.inf
            if self.dn_end <= self.time:
                self.dn = False
                self.dn_end = math.inf
            if (self.ref_time is not None and self.fb_time is not None
                    and not self.up and not self.dn):
                self.ref_time = self.fb_time = None
            due = [item for item in self.pending if item[0] <= self.time]
            if not due:
                return
            first = min(due)
            self.pending.remove(first)
            self._fb_event(first[1])

    def _next_event(self, end):
        times = [end, self.up_end, self.dn_end] + [time for time, _ in self.pending]
        if self.enabled and self.bias_ready > self.time:
            times.append(self.bias_ready)
        return min(times)

    # one reference period

    def advance(self, controls):
        """Runs from ref edge k to k + 1 under the RTL's outputs; returns fb's transitions.

        The RTL's outputs change just after the ref edge that clocks them, so the detector
        takes edge k with the controls of the period before.
        """
        self.emitted = []
        start = self.ref_index * self.period
        end = start + self.period
        self.time = start
        self._due_events()
        self._ref_event()
        self._apply(controls)

        while self.time < end:
            self._due_events()
            h = min(self._next_event(end) - self.time, self._max_step())
            if h <= 0:
                continue
            swing, excess, phase = self._step(h)
            if self.divider_on and phase >= self.next_toggle > self.phase:
                fraction = (self.next_toggle - self.phase) / (phase - self.phase)
                crossing = self.time + fraction * h
                arrival = crossing + self.p.divider_delay
                self.pending.append((arrival, self.next_level))
                self.next_toggle += self.ratio / 2
                self.next_level ^= 1
                if arrival < self.time + h:
                    h = arrival - self.time
                    swing, excess, phase = self._step(h)
            self.swing, self.excess, self.phase = swing, excess, phase
            if abs(self.excess) < EXCESS_FLOOR and not (self.up or self.dn):
                self.excess = 0.0
            self.time += h
        self.time = end
        self._due_events()
        self.ref_index += 1

        near = [rise for rise in self.fb_rises if abs(rise - start) < self.period / 2]
        self.phase_error_s = min(near, key=lambda rise: abs(rise - start)) - start if near else None
        return list(self.emitted)


def step_response(params, ratio, band, first_error_s, frequency_error=0.0, cycles=75):
    """Settling from a phase step: each ref edge's time and fb's lag behind it.

    The ring starts at (1 + frequency_error) times the target in that band, and the divider is
    placed so that the first fb edge lags the first ref edge by first_error_s at the detector.
    """
    target = ratio * params.reference_hz * (1 + frequency_error)
    swing = params.swing_for(band, target)
    controls = Controls(en=1, preset=0, pump_en=1, band=band, ratio=CODES[ratio], rstb=1)

    # place the first divider edge by secant, since the first up pulse speeds the ring
    def first_lag(toggle):
        trial = Loop(params, start="running", band=band, swing=swing, ratio=ratio, pump_en=True)
        trial.start_divider(toggle)
        trial.advance(controls)
        return trial.phase_error_s

    frequency = params.ring_hz(band, swing)
    guesses = [frequency * (first_error_s - params.divider_delay)]
    lags = [first_lag(guesses[0])]
    guesses.append(guesses[0] + frequency * (first_error_s - lags[0]))
    for _ in range(4):
        lags.append(first_lag(guesses[-1]))
        if lags[-1] is None or lags[-2] is None:
            raise ValueError("the first fb edge does not fall within half a period of ref")
        if abs(lags[-1] - first_error_s) < 0.1e-12 or lags[-1] == lags[-2]:
            break
        slope = (lags[-1] - lags[-2]) / (guesses[-1] - guesses[-2])
        guesses.append(guesses[-1] + (first_error_s - lags[-1]) / slope)

    loop = Loop(params, start="running", band=band, swing=swing, ratio=ratio, pump_en=True)
    loop.start_divider(guesses[len(lags) - 1])
    times, errors = [], []
    for index in range(cycles):
        loop.advance(controls)
        if loop.phase_error_s is None:
            raise ValueError(f"no fb edge near ref edge {index} of the step response")
        times.append(index * loop.period)
        errors.append(loop.phase_error_s)
    return times, errors

