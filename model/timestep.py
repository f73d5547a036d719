"""Time-stepped model of the loop, one reference cycle a step."""

import math
from dataclasses import dataclass, field

import numpy as np

from model.params import BANDS, TAPS

# centre ratio of neighbouring bands where only one band is measured
BAND_STEP = 0.92
# the ring never runs below this share of its slowest tap frequency
FLOOR = 0.05
LAW = ("bands: 1/f is linear in the band code at each tap, fitted by least squares through "
       "the measured bands (one measured band: a ratio of 0.92 a code); vctrl: the "
       "quadratic through the band's frequencies at vl, vm and vh, continued beyond the "
       "taps along its slope at the nearer tap, never below 0.05 of the band's frequency "
       "at vh; drift: f times 1 + temp_coefficient (T - T0) + supply_coefficient "
       "(vdd - vdd0)")


@dataclass
class Controls:
    band: int = 0
    icp: int = 0
    div_n: int = 16
    cal_en: int = 1
    cal_sel: int = 1
    cnt_gate: int = 0
    cnt_clr: int = 0

    def check(self):
        limits = {"band": (0, BANDS - 1), "icp": (0, 127), "div_n": (8, 31), "cal_en": (0, 1),
                  "cal_sel": (0, 3), "cnt_gate": (0, 1), "cnt_clr": (0, 1)}
        for name, (low, high) in limits.items():
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) \
                    or not low <= value <= high:
                raise ValueError(f"{name} = {value!r} lies outside {low} to {high}")
        if self.cnt_clr and self.cnt_gate:
            raise ValueError("cnt_clr is asserted while cnt_gate is open")


@dataclass
class Observation:
    cnt_clk_edges: list = field(default_factory=list)
    cnt_lsb: int = 0
    lock_sample: int = 0
    phase_error_s: float = 0.0
    vctrl_v: float = 0.0
    c1_v: float = 0.0
    frequency_hz: float = 0.0
    # the bias's ready level at the reference edge that ends the cycle
    bias_ready: int = 1


def tap_frequencies(params):
    """Frequencies at vl, vm and vh of every band, measured or from the law."""
    measured = params["ring"]["bands"]
    codes = np.array(sorted(measured), dtype=float)
    inverse = np.array([[1 / measured[int(code)][tap] for tap in range(3)] for code in codes])
    table = {}
    for band in range(BANDS):
        if band in measured:
            table[band] = list(measured[band])
            continue
        if codes.size >= 2:
            slope, offset = np.polyfit(codes, inverse, 1)
            values = 1 / (offset + slope * band)
        else:
            values = 1 / (inverse[0] * (1 + (band - codes[0]) * (1 / BAND_STEP - 1)))
        if np.any(values <= 0) or not np.all(np.isfinite(values)):
            raise ValueError(f"the band law gives no frequency for band {band}")
        table[band] = [float(value) for value in values]
    return table


class Ring:
    """Ring frequency against band and vctrl at the corner, before drift."""

    def __init__(self, params):
        taps = params["taps"]
        self.vl, self.vm, self.vh = taps["vl"], taps["vm"], taps["vh"]
        self.taps = tap_frequencies(params)
        self.fits = {}
        for band, values in self.taps.items():
            fit = np.polyfit(np.array([self.vl, self.vm, self.vh]) - self.vm, values, 2)
            low, high = self.vl - self.vm, self.vh - self.vm
            self.fits[band] = (float(fit[0]), float(fit[1]), float(fit[2]),
                               2 * fit[0] * low + fit[1], 2 * fit[0] * high + fit[1],
                               values[0], values[2], FLOOR * values[2])

    def frequency(self, band, vctrl):
        a, b, c, slope_low, slope_high, f_low, f_high, floor = self.fits[band]
        x = vctrl - self.vm
        if vctrl < self.vl:
            value = f_low + slope_low * (vctrl - self.vl)
        elif vctrl > self.vh:
            value = f_high + slope_high * (vctrl - self.vh)
        else:
            value = (a * x + b) * x + c
        return max(value, floor)

    def gain(self, band, vctrl, delta=1e-4):
        return (self.frequency(band, vctrl + delta) - self.frequency(band, vctrl - delta)) \
            / (2 * delta)

    def vctrl_for(self, band, frequency):
        """vctrl between the taps where the band runs at frequency, or None."""
        a, b, c = self.fits[band][:3]
        roots = np.roots([a, b, c - frequency])
        roots = roots[np.abs(roots.imag) < 1e-12].real + self.vm
        roots = roots[(roots >= self.vl - 1e-9) & (roots <= self.vh + 1e-9)]
        if roots.size == 0:
            return None
        return float(roots[np.argmin(np.abs(roots - self.vm))])


def _crossing(f0, f1, dt, delta):
    """Time into a segment at which the phase, growing at a rate linear from
    f0 to f1 over dt, has advanced by delta cycles."""
    curve = (f1 - f0) / (2 * dt)
    if abs(curve * delta) < 1e-9 * f0 * f0:
        return delta / f0
    return (-f0 + math.sqrt(f0 * f0 + 4 * curve * delta)) / (2 * curve)


class Startup:
    """The bias's taps and reference after reset release, as offsets from
    their settled levels, and its ready time."""

    def __init__(self, startup):
        self.time = np.asarray(startup["time_s"], dtype=float)
        self.offsets = {name: np.asarray(startup["offset_v"][name], dtype=float) for name in TAPS}
        self.iref = np.asarray(startup["iref_share"], dtype=float)
        self.ready_s = startup["ready_s"]

    def levels(self, taps, time):
        """Tap levels at time from release; settled beyond the waveform."""
        return {name: taps[name] + float(np.interp(time, self.time, self.offsets[name],
                                                   right=0.0)) for name in TAPS}

    def iref_share(self, time):
        return float(np.interp(time, self.time, self.iref, right=1.0))

    def ready(self, time):
        return self.ready_s is not None and time >= self.ready_s


class Pll:
    def __init__(self, params, substeps=16, cold=False):
        self.params = params
        self.period = 1 / params["reference_hz"]
        self.substeps = int(substeps)
        if self.substeps < 1:
            raise ValueError("substeps must be at least 1")
        self.ring = Ring(params)
        taps = params["taps"]
        self.taps = (taps["vl"], taps["vm"], taps["vh"])
        self.r1 = params["filter"]["r1"]
        self.c1_f = params["filter"]["c1"]
        self.c2_f = params["filter"]["c2"]
        self.tau = self.r1 * self.c1_f * self.c2_f / (self.c1_f + self.c2_f)
        # calibration: each tap's source into C2 and the ring's gates on vctrl
        self.tap_tau = {name: taps["source_ohm_at"][name] * (self.c2_f + taps["load_f"][name])
                        for name in TAPS}
        # C1 on the ladder through the hold switch; the taps hang off vm on
        # current sources, so all three move by the ladder's share of C1's offset
        self.hold_tau = (taps["ladder_ohm"] + taps["hold_ohm"]) * self.c1_f
        self.ladder_share = taps["ladder_ohm"] / (taps["ladder_ohm"] + taps["hold_ohm"])
        self.lsb = params["pump"]["lsb_a"]
        self.mismatch = params["pump"]["up_down_mismatch"]
        self.window = params["pfd"]["window_s"]
        self.reset_s = params["pfd"]["reset_s"]
        self.drift = params["drift"]
        self.scale = 1.0
        self.vdd, self.temp = params["vdd"], params["temp"]

        # a cold start follows the bias's start-up from reset release, with
        # C1 and vctrl at 0 V as the hand-over bench has them
        self.startup = None
        # bias_rdy against the edge from reset release, in place of the
        # start-up's own ready time
        self.bias_plan = None
        if cold:
            if "startup" not in params:
                raise ValueError("a cold start needs the bias start-up in the parameters")
            self.startup = Startup(params["startup"])

        # filter, prescaler and oscillator phase in cycles
        self.vctrl = self.c1 = 0.0 if cold else taps["vm"]
        self.prescaler = 0
        self.phase = 0.0
        # an edge of fb falls on the first reference edge
        self.next_feedback = 0.0
        # detector: up, dn, the time of the first edge and of the reset
        self.up = self.dn = False
        self.first = 0.0
        self.reset_at = None
        self.lock_flop = 0
        self.error = 0.0
        self.cycle = 0

    def environment(self, vdd=None, temp=None):
        """Supply and temperature against the corner's own; the ring follows
        at a held vctrl."""
        if vdd is not None:
            self.vdd = float(vdd)
        if temp is not None:
            self.temp = float(temp)
        self.scale = 1 + self.drift["temp_coefficient"] * (self.temp - self.params["temp"]) \
            + self.drift["supply_coefficient"] * (self.vdd - self.params["vdd"])
        if self.scale <= 0:
            raise ValueError("the drift leaves no ring frequency")

    def frequency(self, band, vctrl):
        return self.scale * self.ring.frequency(band, vctrl)

    # filter

    def _filter(self, vctrl, c1, current, dt, tap, levels=None):
        if tap is not None:
            # calibration, pump off: C1 charges toward vm through the ladder
            # and the hold switch and drags every tap, and vctrl follows the
            # selected tap through its own source
            levels = levels or self.params["taps"]
            offset = c1 - levels["vm"]
            slow = math.exp(-dt / self.hold_tau)
            fast_tau = self.tap_tau[tap]
            if abs(self.hold_tau - fast_tau) < 1e-6 * self.hold_tau:
                fast_tau *= 1 - 1e-6
            fast = math.exp(-dt / fast_tau)
            follow = self.ladder_share * offset * self.hold_tau / (self.hold_tau - fast_tau)
            level = levels[tap]
            vctrl = level + follow * slow + (vctrl - level - follow) * fast
            return vctrl, levels["vm"] + offset * slow
        charge = self.c2_f * vctrl + self.c1_f * c1 + current * dt
        decay = math.exp(-dt / self.tau)
        difference = (vctrl - c1) * decay + current * self.tau / self.c2_f * (1 - decay)
        c1 = (charge - self.c2_f * difference) / (self.c1_f + self.c2_f)
        return c1 + difference, c1

    # phase detector

    def _edge(self, reference, time):
        if self.reset_at is not None:
            return
        if reference:
            if self.up:
                return
            self.up = True
            other = self.dn
        else:
            if self.dn:
                return
            self.dn = True
            other = self.up
        if not other:
            self.first = time
            return
        # feedback minus reference
        self.error = (time - self.first) if not reference else (self.first - time)
        negative, positive = self.window
        self.lock_flop = int(self.error > positive or self.error < negative)
        self.reset_at = time + self.reset_s

    def _current(self, controls, share=1.0):
        if controls.cal_en:
            return 0.0
        amplitude = controls.icp * self.lsb * share
        # up sinks from vctrl, dn sources into it
        current = 0.0
        if self.up:
            current -= amplitude * (1 - self.mismatch / 2)
        if self.dn:
            current += amplitude * (1 + self.mismatch / 2)
        return current

    def step(self, controls):
        controls.check()
        period = self.period
        tap = None
        if controls.cal_en:
            tap = "vm" if controls.cal_sel & 1 else "vh" if controls.cal_sel & 2 else "vl"
        if controls.cnt_clr:
            self.prescaler = 0
        edges = []

        self._edge(True, 0.0)
        if self.phase >= self.next_feedback:
            self._edge(False, 0.0)
            self.next_feedback += controls.div_n

        time = 0.0
        grid = period / self.substeps
        band = controls.band
        # the first step's reference edge is the first after reset release
        released = (self.cycle + 1) * period
        levels, share = None, 1.0
        while time < period:
            stop = min((math.floor(time / grid + 1e-9) + 1) * grid, period)
            if self.reset_at is not None and time < self.reset_at < stop:
                stop = self.reset_at
            if self.startup is not None:
                middle = released + (time + stop) / 2
                levels = self.startup.levels(self.params["taps"], middle)
                share = self.startup.iref_share(middle)
            current = self._current(controls, share)
            dt = stop - time
            vctrl, c1 = self._filter(self.vctrl, self.c1, current, dt, tap, levels)
            f0 = self.frequency(band, self.vctrl)
            f1 = self.frequency(band, vctrl)
            advance = (f0 + f1) / 2 * dt
            feedback = self.next_feedback - self.phase
            cut = feedback <= advance
            if cut:
                # cut the segment at the feedback edge
                dt = min(_crossing(f0, f1, dt, feedback), dt)
                vctrl, c1 = self._filter(self.vctrl, self.c1, current, dt, tap, levels)
                f1 = self.frequency(band, vctrl)
                advance = feedback
                stop = time + dt
            if controls.cnt_gate:
                count = math.floor(self.phase + advance) - math.floor(self.phase)
                for index in range(1, count + 1):
                    self.prescaler = (self.prescaler + 1) % 8
                    if self.prescaler == 0:
                        delta = math.floor(self.phase) + index - self.phase
                        edges.append(time + _crossing(f0, f1, dt, delta))
            self.phase += advance
            self.vctrl, self.c1 = vctrl, c1
            time = stop
            if self.reset_at is not None and self.reset_at <= time + 1e-18:
                self.up = self.dn = False
                self.reset_at = None
            if cut:
                self.phase = self.next_feedback
                self._edge(False, time)
                self.next_feedback += controls.div_n

        # times of the next cycle count from its reference edge
        self.first -= period
        if self.reset_at is not None:
            self.reset_at -= period
        self.cycle += 1
        if self.bias_plan is not None:
            ready = int(bool(self.bias_plan(self.cycle + 1)))
        elif self.startup is not None:
            ready = int(self.startup.ready(released + period))
        else:
            ready = 1
        return Observation(cnt_clk_edges=edges, cnt_lsb=self.prescaler,
                           lock_sample=self.lock_flop, phase_error_s=self.error,
                           vctrl_v=self.vctrl, c1_v=self.c1,
                           frequency_hz=self.frequency(band, self.vctrl), bias_ready=ready)
