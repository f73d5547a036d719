"""Phase noise and jitter of sauqpll from its sources and the loop's shaping.

Every spectrum here is single sided. S_phi(f) is the phase spectrum in
rad^2/Hz and L(f) = S_phi(f) / 2 the single-sideband phase noise in 1/Hz,
printed in dBc/Hz.

The oscillator's part follows A. Hajimiri and T. H. Lee, "A General Theory of
Phase Noise in Electrical Oscillators". A current i(t) into a node moves the
phase by d(phi) = Gamma(x) dq, with Gamma in rad/C measured directly, so no
q_max appears. For a source whose white part S_w(x) and flicker part
A_f(x) / f depend on the phase x of the cycle:

    S_phi(f) = [ mean_x(Gamma_eff^2 S_w) + mean_x(Gamma_eff sqrt(A_f))^2 / f ] / (2 pi f)^2

where Gamma_eff = Gamma_d - Gamma_s over the source's two terminals.
"""

import numpy as np

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# integration band of the jitter row
LOW_HZ = 1e5
HIGH_HZ = 1e8


class NoiseError(ValueError):
    pass


def decibels(ssb):
    return 10 * np.log10(np.asarray(ssb, dtype=float))


def from_decibels(dbc):
    return 10 ** (np.asarray(dbc, dtype=float) / 10)


def effective_isf(drain, source):
    """Gamma_eff of a source between two nodes, each given as an array over
    the cycle or None for a node held by a source (Gamma = 0)."""
    shapes = [np.shape(g) for g in (drain, source) if g is not None]
    if not shapes:
        raise NoiseError("a noise source needs at least one node that is not held")
    zero = np.zeros(shapes[0])
    return (zero if drain is None else np.asarray(drain, float)) - \
        (zero if source is None else np.asarray(source, float))


def oscillator_psd(offset, gamma_eff, white, flicker):
    """S_phi(f) of one source: gamma_eff in rad/C, white in A^2/Hz and
    flicker in A^2 (the coefficient of 1/f), each over the same phases."""
    gamma_eff = np.asarray(gamma_eff, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if not gamma_eff.shape == white.shape == flicker.shape or gamma_eff.ndim != 1:
        raise NoiseError("the ISF and the noise must be given at the same phases")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a noise density cannot be negative")
    offset = np.asarray(offset, dtype=float)
    white_part = np.mean(gamma_eff ** 2 * white)
    flicker_part = np.mean(gamma_eff * np.sqrt(flicker)) ** 2
    return (white_part + flicker_part / offset) / (2 * np.pi * offset) ** 2


def white_and_flicker(frequencies, density):
    """Fit S(f) = A / f + B to a noise density read at two frequencies or
    more: (B, A), both clipped at zero."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.size < 2 or density.shape[-1] != frequencies.size:
        raise NoiseError("the density must be read at two frequencies or more")
    basis = np.column_stack([1 / frequencies, np.ones_like(frequencies)])
    # relative weights, so the low and high points count alike
    scale = 1 / np.maximum(np.abs(density), 1e-300)
    flat = density.reshape(-1, frequencies.size)
    flicker, white = np.empty(flat.shape[0]), np.empty(flat.shape[0])
    for row, (values, weights) in enumerate(zip(flat, scale.reshape(flat.shape))):
        solution = np.linalg.lstsq(basis * weights[:, None], values * weights, rcond=None)[0]
        flicker[row], white[row] = np.maximum(solution, 0.0)
    shape = density.shape[:-1]
    return white.reshape(shape), flicker.reshape(shape)


# loop shaping

def transfers(frequency, closed, divide, icp, kvco, r1, c1, c2):
    """|transfer|^2 from each source to the output phase.

    closed is H(f), the closed-loop transfer from reference phase to output
    phase over N (H = 1 at DC). Sources and units:
    oscillator    free-running phase, through 1 - H
    reference     reference, detector or divider phase, through N H
    pump          pump current (A), through 2 pi N H / Icp
    r1            R1's noise voltage (V), through Kvco / (j f) F(f) (1 - H),
                  F the divider from R1 to vctrl, Kvco in Hz/V
    """
    frequency = np.asarray(frequency, dtype=float)
    closed = np.asarray(closed, dtype=complex)
    if frequency.shape != closed.shape:
        raise NoiseError("H must be given on the frequency grid")
    if icp <= 0 or min(r1, c1, c2) <= 0 or divide <= 0:
        raise NoiseError("loop values must be positive")
    s = 2j * np.pi * frequency
    error = 1 - closed
    divider = c1 / (s * r1 * c1 * c2 + c1 + c2)
    return {"oscillator": np.abs(error) ** 2,
            "reference": np.abs(divide * closed) ** 2,
            "pump": np.abs(2 * np.pi * divide * closed / icp) ** 2,
            "r1": np.abs(abs(kvco) / (1j * frequency) * divider * error) ** 2}


def output_noise(frequency, sources, shaping):
    """L(f) at the output for each source. sources maps a name to (kind,
    S(f)) with kind a key of shaping and S the source's own single-sided
    spectrum: S_phi for oscillator and reference kinds, A^2/Hz for pump,
    V^2/Hz for r1."""
    out = {}
    for name, (kind, spectrum) in sources.items():
        spectrum = np.broadcast_to(np.asarray(spectrum, dtype=float), np.shape(frequency))
        out[name] = shaping[kind] * spectrum / 2
    return out


def resistor_noise(resistance, temperature_c):
    """4 k T R, V^2/Hz."""
    return 4 * BOLTZMANN * (temperature_c + CELSIUS) * resistance


def integrate(frequency, ssb, low=LOW_HZ, high=HIGH_HZ, points=2000):
    """Phase variance 2 * integral of L(f) from low to high, rad^2, on a
    log grid interpolated in log L against log f."""
    frequency = np.asarray(frequency, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if frequency.shape != ssb.shape or frequency.size < 2:
        raise NoiseError("L(f) must be given on its frequency grid")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("the frequency grid must rise")
    if frequency[0] > low or frequency[-1] < high:
        raise NoiseError(f"the grid must span {low:g} to {high:g} Hz")
    if np.any(ssb <= 0):
        raise NoiseError("L(f) must be positive to integrate in log")
    grid = np.geomspace(low, high, points)
    level = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(ssb)))
    return 2 * np.trapezoid(level, grid)


def rms_jitter(frequency, ssb, carrier, low=LOW_HZ, high=HIGH_HZ):
    """Integrated rms jitter in seconds at the carrier frequency."""
    return np.sqrt(integrate(frequency, ssb, low, high)) / (2 * np.pi * carrier)


# supply ripple

def ripple_jitter(frequency, error, gain, amplitude_pp, carrier):
    """Jitter from a sine on the supply at each frequency: (rms, peak to
    peak), seconds. error is 1 - H(f) on the same grid. The ripple moves
    the frequency by gain * v(t), so the free-running phase swings by
    gain * amplitude / f peak, and the loop leaves |1 - H| of it."""
    frequency = np.asarray(frequency, dtype=float)
    peak = abs(gain) * amplitude_pp / 2 / frequency * np.abs(np.asarray(error))
    return peak / np.sqrt(2) / (2 * np.pi * carrier), 2 * peak / (2 * np.pi * carrier)
