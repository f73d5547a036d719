"""Waveform measurements shared by the benches."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, signal, level=0.0, edge="rise"):
    """Times where signal crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(signal, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays of two points or more")
    if not np.all(np.isfinite(value)):
        raise MeasureError("signal holds a value that is not finite")
    below = value[:-1] < 0
    above = value[1:] >= 0
    if edge == "rise":
        index = np.nonzero(below & above)[0]
    elif edge == "fall":
        index = np.nonzero(~below & ~above)[0]
        index = index[(value[index] >= 0) & (value[index + 1] < 0)]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    start, stop = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-start) / (stop - start)


def frequency(time, signal, level=0.0, cycles=8, after=0.0):
    """Mean frequency over the last `cycles` rising crossings after `after`."""
    edges = crossings(time, signal, level)
    edges = edges[edges >= after]
    if edges.size < cycles + 1:
        raise MeasureError(f"only {edges.size} rising edges, {cycles + 1} needed")
    edges = edges[-(cycles + 1):]
    return cycles / (edges[-1] - edges[0])


def phase_errors(reference_edges, feedback_edges, period):
    """Pair each reference edge with the nearest feedback edge.

    Returns (reference times, error) where error is feedback minus reference,
    so a positive error means the reference leads.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise MeasureError("no edges to pair")
    index = np.searchsorted(feedback_edges, reference_edges)
    before = np.clip(index - 1, 0, feedback_edges.size - 1)
    after = np.clip(index, 0, feedback_edges.size - 1)
    nearest = np.where(np.abs(feedback_edges[after] - reference_edges)
                       < np.abs(feedback_edges[before] - reference_edges),
                       feedback_edges[after], feedback_edges[before])
    error = nearest - reference_edges
    keep = np.abs(error) < period / 2
    return reference_edges[keep], error[keep]


def locked(reference_edges, feedback_edges, period, bound, cycles=32, spread=None):
    """Lock: the last `cycles` reference edges each have one feedback edge
    within `bound`, the edge counts over that span agree, and where `spread`
    is given the errors lie within it peak to peak (the loop has settled)."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size < cycles + 1:
        return False
    last = reference_edges[-cycles:]
    start, stop = last[0] - period / 2, last[-1] + period / 2
    window = feedback_edges[(feedback_edges >= start) & (feedback_edges < stop)]
    if window.size != cycles:
        return False
    error = window - last
    if spread is not None and np.ptp(error) > spread:
        return False
    return bool(np.all(np.abs(error) < bound))


def pushing(frequency_low, frequency_high, supply_low, supply_high):
    """Static pushing in % of frequency per % of supply (signed)."""
    if supply_high == supply_low:
        raise MeasureError("the two supplies must differ")
    middle_frequency = (frequency_low + frequency_high) / 2
    middle_supply = (supply_low + supply_high) / 2
    return ((frequency_high - frequency_low) / middle_frequency) / \
        ((supply_high - supply_low) / middle_supply)


def mean_power(time, current, supply, start, stop):
    """Mean power drawn from a supply source over [start, stop].

    ngspice reports the current of a voltage source flowing into its positive
    node, so a supply that delivers power shows a negative current.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasureError("power window holds fewer than two points")
    charge = np.trapezoid(current[keep], time[keep])
    return -supply * charge / (time[keep][-1] - time[keep][0])


def band_overlap(lower, upper):
    """Least overlap of adjacent bands as a share of the narrower band.

    lower[k] and upper[k] bound band k; bands are taken in order of their
    centre frequency. A gap gives a negative overlap.
    """
    lower = np.asarray(lower, dtype=float)
    upper = np.asarray(upper, dtype=float)
    if lower.size < 2 or lower.size != upper.size:
        raise MeasureError("need two bands or more, each with both ends")
    if np.any(upper <= lower):
        raise MeasureError("a band has no width")
    order = np.argsort((lower + upper) / 2)
    lower, upper = lower[order], upper[order]
    shared = np.minimum(upper[:-1], upper[1:]) - np.maximum(lower[:-1], lower[1:])
    narrower = np.minimum(upper[:-1] - lower[:-1], upper[1:] - lower[1:])
    return float(np.min(shared / narrower))


def phases_deg(edges, cycles=20):
    """Mean phase of each clock against the first, in degrees, over its last cycles.

    edges holds the rising-edge times of the clocks in their nominal order.
    Each clock is placed by its first edge at or after every reference edge,
    and averaged on the circle so that a phase near 0 does not split.
    """
    reference = np.asarray(edges[0], dtype=float)
    if reference.size < cycles + 1:
        raise MeasureError(f"only {reference.size} reference edges, {cycles + 1} needed")
    start = reference[-(cycles + 1):-1]
    period = np.diff(reference[-(cycles + 1):])
    result = [0.0]
    for index, clock in enumerate(edges[1:], start=1):
        clock = np.asarray(clock, dtype=float)
        after = np.searchsorted(clock, start)
        if after[-1] >= clock.size:
            raise MeasureError(f"clock {index} has no edge after the last reference edge")
        stop = start[-1] + period[-1]
        if np.count_nonzero((clock >= start[0]) & (clock < stop)) != cycles:
            raise MeasureError(f"clock {index} does not give one edge a reference cycle")
        angle = 2 * np.pi * (clock[after] - start) / period
        mean = np.angle(np.mean(np.exp(1j * angle)))
        result.append(float(np.degrees(mean) % 360))
    return np.array(result)


def quadrature_spacings(edges, cycles=20):
    """Spacings I to Q, Q to IB, IB to QB and QB to I in degrees.

    A clock that lies more than 45 degrees from its place in the order
    I, Q, IB, QB (swapped or missing phases) raises MeasureError.
    """
    if len(edges) != 4:
        raise MeasureError("quadrature needs four clocks")
    phase = phases_deg(edges, cycles)
    for index, (found, wanted) in enumerate(zip(phase[1:], (90, 180, 270)), start=1):
        if abs(found - wanted) > 45:
            raise MeasureError(f"clock {index} sits at {found:.1f} deg from the first, "
                               f"not near {wanted}: the phase order is not I, Q, IB, QB")
    return np.diff(np.append(phase, 360.0))


def quadrature_error(edges, cycles=20):
    """Largest deviation of the four rising-edge spacings from 90 degrees."""
    return float(np.max(np.abs(quadrature_spacings(edges, cycles) - 90)))


def duty_cycle(time, signal, level, cycles=20):
    """Mean high time over period across the last cycles, from rise to rise."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if rises.size < cycles + 1:
        raise MeasureError(f"only {rises.size} rising edges, {cycles + 1} needed")
    rises = rises[-(cycles + 1):]
    inside = np.searchsorted(falls, rises)
    if np.any(np.diff(inside) != 1):
        raise MeasureError("not exactly one falling edge between rising edges")
    high = falls[inside[:-1]] - rises[:-1]
    return float(np.mean(high / np.diff(rises)))
