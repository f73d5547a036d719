"""Linear phase-domain model of the loop."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

# the detector samples once a reference cycle: half a 250 MHz period of delay
SAMPLING_DELAY = 2e-9
GRID = np.logspace(4, 9, 2001)
HALF_POWER_DB = 10 * np.log10(0.5)


@dataclass
class Loop:
    """Charge-pump loop: pump current icp_a (A), oscillator gain kvco (Hz/V,
    either sign), modulus divide, filter r1 in series with c1, c2 in shunt."""
    icp_a: float
    kvco: float
    divide: float
    r1: float
    c1: float
    c2: float
    delay: float = SAMPLING_DELAY

    def __post_init__(self):
        if min(self.icp_a, abs(self.kvco), self.divide, self.r1, self.c1, self.c2) <= 0:
            raise ValueError("loop values must be positive (kvco non-zero)")
        if self.delay < 0:
            raise ValueError("the delay must not be negative")

    def impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        total = self.c1 + self.c2
        series = self.r1 * self.c1 * self.c2 / total
        return (1 + s * self.r1 * self.c1) / (s * total * (1 + s * series))

    def open(self, frequency):
        """Open-loop gain: (Icp / 2 pi) Z (2 pi |Kvco| / s) / N, with the delay."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return (self.icp_a * abs(self.kvco) * self.impedance(frequency) / (self.divide * s)
                * np.exp(-s * self.delay))

    def closed(self, frequency):
        """Output phase over reference phase times N, unity at DC."""
        gain = self.open(frequency)
        return gain / (1 + gain)

    def error(self, frequency):
        return 1 / (1 + self.open(frequency))

    def magnitude_db(self, frequency):
        return 20 * np.log10(np.abs(self.closed(frequency)))

    def crossover(self):
        """Frequency where the open-loop gain falls to one."""
        level = np.abs(self.open(GRID)) - 1
        index = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
        if index.size == 0:
            raise ValueError("the open-loop gain does not cross one on the grid")
        low, high = GRID[index[0]], GRID[index[0] + 1]
        return brentq(lambda f: abs(self.open(f)) - 1, low, high, xtol=1e-3)

    def phase_margin(self):
        return 180 + np.degrees(np.angle(self.open(self.crossover())))

    def peak(self):
        """Frequency and height (dB) of the closed-loop peak."""
        level = self.magnitude_db(GRID)
        index = int(np.argmax(level))
        if index in (0, GRID.size - 1):
            return float(GRID[index]), float(level[index])
        low, high = GRID[index - 1], GRID[index + 1]
        found = minimize_scalar(lambda x: -self.magnitude_db(np.exp(x)),
                                bounds=(np.log(low), np.log(high)), method="bounded",
                                options={"xatol": 1e-7})
        return float(np.exp(found.x)), float(max(-found.fun, level[index]))

    def peaking_db(self):
        return max(self.peak()[1], 0.0)

    def bandwidth(self):
        """Closed-loop -3 dB (half power) frequency: the first fall through it
        above the peak."""
        start = self.peak()[0]
        grid = GRID[GRID >= start]
        level = self.magnitude_db(grid) - HALF_POWER_DB
        index = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
        if index.size == 0:
            raise ValueError("the closed loop does not fall through -3 dB on the grid")
        low, high = grid[index[0]], grid[index[0] + 1]
        return brentq(lambda f: self.magnitude_db(f) - HALF_POWER_DB, low, high, xtol=1e-3)

    def phase_step(self, times, step=1.0, order=6):
        """Phase error (feedback minus reference, in the unit of step) after
        the reference moves ahead of the feedback by step at time 0, from
        1 / (1 + L) with the delay as a Pade approximant."""
        import control

        # in nanoseconds, so that the polynomials stay well scaled
        unit = 1e-9
        total = self.c1 + self.c2
        series = self.r1 * self.c1 * self.c2 / total / unit
        gain = self.icp_a * abs(self.kvco) / (self.divide * total) * unit ** 2
        opened = control.tf([gain * self.r1 * self.c1 / unit, gain], [series, 1, 0, 0])
        if self.delay > 0:
            opened = opened * control.tf(*control.pade(self.delay / unit, order))
        response = control.step_response(control.feedback(1, opened),
                                         np.asarray(times, dtype=float) / unit)
        return step * np.asarray(response.outputs, dtype=float).ravel()


def from_params(params, icp_code, kvco, divide):
    """The loop at a parameter file's corner for a pump code and a gain."""
    flt = params["filter"]
    return Loop(icp_a=icp_code * params["pump"]["lsb_a"], kvco=kvco, divide=divide,
                r1=flt["r1"], c1=flt["c1"], c2=flt["c2"])
