"""Phase-step response of the loop, the pump switched at the detector's edges."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


@dataclass
class Step:
    """The loop released with the reference error_s ahead of the feedback.

    kvco is the ring's local gain (Hz/V, negative: up lowers vctrl and speeds
    the ring), icp_a the pump's settled mean current at the code, offset_hz
    the free ring less N times the reference before the code is applied, and
    mismatch (dn - up) over their mean. load_f sits on vctrl beside C2.

    The model starts start_s before the first reference edge, as the code
    is applied, with start_c put onto vctrl. While the pump settles, the
    pulses of cycle k carry extra[k] = (charge, slope) beyond those of the
    settled pump: charge + slope x error into vctrl, spread over the
    cycle's reset overlap."""
    kvco: float
    icp_a: float
    divide: int
    r1: float
    c1: float
    c2: float
    reference_hz: float = 250e6
    offset_hz: float = 0.0
    error_s: float = 40e-12
    reset_s: float = 0.0
    mismatch: float = 0.0
    load_f: float = 0.0
    start_s: float = 0.0
    start_c: float = 0.0
    extra: tuple = ()

    def __post_init__(self):
        if self.kvco == 0 or min(self.icp_a, self.divide, self.r1, self.c1, self.c2,
                                 self.reference_hz) <= 0:
            raise ValueError("loop values must be positive (kvco non-zero)")
        if self.reset_s < 0 or self.load_f < 0 or self.start_s < 0 or abs(self.mismatch) >= 1:
            raise ValueError("reset pulse, load and start must not be negative, "
                             "|mismatch| under 1")
        if abs(self.error_s) >= 0.5 / self.reference_hz:
            raise ValueError("the initial error must lie within half a reference period")
        if self.error_s < 0 and self.start_s < -self.error_s:
            raise ValueError("a feedback edge ahead of the reference needs an earlier start")
        if self.extra and self.reset_s <= 0:
            raise ValueError("extra charge needs the reset pulse")
        if any(len(item) != 2 or not all(math.isfinite(value) for value in item)
               for item in self.extra):
            raise ValueError("each extra charge is a pair of finite numbers")


class Filter:
    """vctrl on C2, R1 in series with C1, for a current constant over a segment.

    With the charge Q = C2 v + C1 c and the difference d = v - c,

        dQ/dt = i,   dd/dt = i / C2 - d / tau,   tau = R1 C1 C2 / (C1 + C2)

    and the ring's phase in cycles is phi = phi0 + f s + Kvco integral(v ds)."""

    def __init__(self, step):
        self.c1 = step.c1
        self.c2 = step.c2 + step.load_f
        self.total = self.c1 + self.c2
        self.tau = step.r1 * self.c1 * self.c2 / self.total
        self.kvco = step.kvco
        self.frequency = step.divide * step.reference_hz + step.offset_hz

    def advance(self, state, current, s):
        v, c, phase = state
        charge = self.c2 * v + self.c1 * c
        difference = v - c
        final = current * self.tau / self.c2
        decay = math.exp(-s / self.tau)
        moved = final + (difference - final) * decay
        integral = (charge * s + current * s * s / 2
                    + self.c1 * (final * s + (difference - final) * self.tau * (1 - decay))) \
            / self.total
        charge += current * s
        return ((charge + self.c1 * moved) / self.total, (charge - self.c2 * moved) / self.total,
                phase + self.frequency * s + self.kvco * integral)


def response(step, cycles):
    """Phase error (feedback edge minus reference edge, seconds) at the first
    `cycles` reference edges, the first at time 0.

    vctrl and C1 start at the free ring's point (deviations of zero, and
    start_c on vctrl) at -start_s, and the ring's phase is set so that the
    first feedback edge falls at error_s. Feedback edge j falls where the
    phase reaches j N cycles. The detector is tri-state: the first edge
    raises up (reference) or dn (feedback), the second the other, and both
    fall reset_s after the second."""
    if cycles < 1:
        raise ValueError("at least one cycle")
    period = 1 / step.reference_hz
    flt = Filter(step)
    up_a = step.icp_a * (1 - step.mismatch / 2)
    down_a = step.icp_a * (1 + step.mismatch / 2)
    start = (step.start_c / flt.c2, 0.0, 0.0)

    # the phase at the start puts the first feedback edge at error_s
    if step.error_s >= 0:
        at_reference = flt.advance(start, 0.0, step.start_s)
        reached = flt.advance(at_reference, -up_a, step.error_s)[2]
    else:
        reached = flt.advance(start, 0.0, step.start_s + step.error_s)[2]
    state = (start[0], start[1], -reached)

    time = -step.start_s
    up = down = False
    reset_at = None
    overlap = 0.0
    references, feedbacks = [], []

    def both_on():
        # the cycle's error is known at its second edge
        nonlocal reset_at, overlap
        reset_at = time + step.reset_s
        cycle = len(references) - 1
        overlap = 0.0
        if cycle < len(step.extra):
            charge, slope = step.extra[cycle]
            overlap = (charge + slope * (feedbacks[-1] - references[-1])) / step.reset_s

    while len(references) < cycles or len(feedbacks) < cycles:
        current = (down_a if down else 0.0) - (up_a if up else 0.0)
        if up and down:
            current += overlap
        next_reference = len(references) * period
        stop = next_reference if reset_at is None else min(next_reference, reset_at)
        target = len(feedbacks) * step.divide
        end = flt.advance(state, current, stop - time)
        if end[2] >= target:
            begin = state
            span = brentq(lambda s: flt.advance(begin, current, s)[2] - target, 0.0,
                          stop - time, xtol=1e-18, rtol=1e-15)
            state = flt.advance(state, current, span)
            time += span
            feedbacks.append(time)
            if reset_at is None and not down:
                down = True
                if up:
                    both_on()
            continue
        state, time = end, stop
        if reset_at is not None and time >= reset_at:
            up = down = False
            reset_at = None
        if time >= next_reference:
            references.append(time)
            if reset_at is None and not up:
                up = True
                if down:
                    both_on()
    return np.array(feedbacks[:cycles]) - np.array(references[:cycles])


def normalised(errors, settle):
    """Response less its settled error, over its first error less that; the
    settled error is the mean of the last `settle` values."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < settle + 1 or settle < 1:
        raise ValueError(f"a response needs more than {settle} values")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a response holds a value that is not finite")
    final = float(np.mean(errors[-settle:]))
    span = errors[0] - final
    if span == 0:
        raise ValueError("the response does not move from its first value")
    return (errors - final) / span


def agreement(model, measured, cycles=20, settle=32):
    """Largest difference of two normalised responses over the first
    `cycles` reference edges, percent of the step."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if min(model.size, measured.size) < max(cycles, settle + 1):
        raise ValueError(f"each response needs {max(cycles, settle + 1)} reference edges")
    difference = normalised(model, settle)[:cycles] - normalised(measured, settle)[:cycles]
    return float(100 * np.max(np.abs(difference)))


def decay(errors, cycles=2, settle=32):
    """Mean decay per reference cycle of the normalised response over its
    first `cycles` cycles, -ln(n[cycles]) / cycles."""
    normal = normalised(errors, settle)
    if cycles < 1 or normal.size <= cycles:
        raise ValueError(f"a decay over {cycles} cycles needs more values")
    if normal[cycles] <= 0:
        raise ValueError(f"the response crosses its settled error within {cycles} cycles")
    return -math.log(normal[cycles]) / cycles


def decay_agreement(model, measured, cycles=2, settle=32):
    """The model's decay over the first `cycles` reference cycles against the
    measured one, model / measured - 1 in percent."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if min(model.size, measured.size) < max(cycles + 1, settle + 1):
        raise ValueError(f"each response needs {max(cycles + 1, settle + 1)} reference edges")
    rate = decay(measured, cycles, settle)
    if rate <= 0:
        raise ValueError("the measured response does not decay")
    return float(100 * (decay(model, cycles, settle) / rate - 1))
