import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import isf
import measure
import rawfile
from model import noise
from synthetic import write_raw

FREQUENCY = 4e9
PERIOD = 1 / FREQUENCY
STEP = 0.5e-12
CHARGE = 1e-15


def shift_of(phase):
    """A known ISF times the kick, unequal in its two halves."""
    return 0.02 * np.sin(phase) + 0.006 * np.cos(2 * phase) + 0.004


def runs(sign=1.0, tail=0.0, spacing=4):
    """A reference and a kicked sine with the same slow drift; each kick
    advances the phase by sign * shift_of(its phase), all but the share tail
    of it at once and that share over a time constant of three cycles."""
    times = isf.kick_times(4.37 * PERIOD, PERIOD, kicks=isf.KICKS, spacing=spacing)
    time = np.arange(0, times[-1] + 7 * PERIOD, STEP)
    drift = 0.3 * (time / time[-1]) ** 2
    base = 2 * np.pi * FREQUENCY * time + drift
    phase = base.copy()
    kicked_at = []
    for moment in times:
        at = np.interp(moment, time, phase)
        kicked_at.append(np.mod(at, 2 * np.pi))
        after = np.clip(time - moment, 0, None)
        settling = 1 - tail * np.exp(-after / (3 * PERIOD))
        phase = phase + sign * shift_of(at) * (time >= moment) * settling
    return time, np.sin(base), np.sin(phase), times, np.array(kicked_at)


def shifts_of(time, reference, kicked, times):
    phases, shifts, period, ratio, _ = isf.kick_shifts({"reference": time, "kicked": time},
                                                       reference, kicked, times)
    return phases, shifts, period, ratio


def test_kick_shifts_recover_a_known_isf():
    time, reference, kicked, times, kicked_at = runs()
    phases, shifts, period, _ = shifts_of(time, reference, kicked, times)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert np.max(np.abs(np.angle(np.exp(1j * (phases - kicked_at))))) < 5e-3
    assert np.allclose(shifts, shift_of(kicked_at), atol=2e-4)


def test_a_slow_tail_is_followed_to_its_end():
    time, reference, kicked, times, kicked_at = runs(tail=0.4)
    _, shifts, _, ratio = shifts_of(time, reference, kicked, times)
    assert ratio == pytest.approx(np.exp(-1 / 3), abs=0.02)
    assert np.allclose(shifts, shift_of(kicked_at), atol=5e-4)


def test_a_retarding_kick_reads_negative():
    time, reference, kicked, times, kicked_at = runs(sign=-1.0)
    _, shifts, _, _ = shifts_of(time, reference, kicked, times)
    assert np.allclose(shifts, -shift_of(kicked_at), atol=2e-4)
    assert not np.allclose(shifts, shift_of(kicked_at), atol=2e-3)


def test_isf_from_raw_files_per_coulomb(tmp_path):
    time, reference, kicked, times, _ = runs()
    write_raw(tmp_path / "reference.raw", time, {"v(i)": reference / 2, "v(ib)": -reference / 2})
    write_raw(tmp_path / "kicked.raw", time, {"v(i)": kicked / 2, "v(ib)": -kicked / 2})
    (gamma,), _ = isf.isf_from_runs(tmp_path / "reference.raw", [tmp_path / "kicked.raw"], times,
                                    [CHARGE])
    grid = 2 * np.pi * np.arange(isf.KICKS) / isf.KICKS
    assert np.allclose(gamma * CHARGE, shift_of(grid), atol=1e-3)
    assert not np.allclose(gamma * CHARGE, 2 * shift_of(grid), atol=5e-3)


def test_held_nodes_have_no_isf_even_beside_the_supply_function():
    gamma = {"out": np.ones(32), "g": np.full(32, 2.0), "vdd": np.full(32, 1e9)}
    assert isf.node_isf(gamma, "vdd", 5) is None
    assert isf.node_isf(gamma, "s1", 5) is gamma["g"]
    with pytest.raises(measure.MeasureError):
        isf.node_isf(gamma, "s0", 5)


def test_missing_or_truncated_raw_file_fails(tmp_path):
    time, reference, kicked, times, _ = runs()
    write_raw(tmp_path / "reference.raw", time, {"v(i)": reference / 2, "v(ib)": -reference / 2})
    with pytest.raises(rawfile.RawFileError):
        isf.isf_from_runs(tmp_path / "reference.raw", [tmp_path / "kicked.raw"], times, [CHARGE])
    path = write_raw(tmp_path / "kicked.raw", time, {"v(i)": kicked / 2, "v(ib)": -kicked / 2})
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) * 2 // 3])
    with pytest.raises(rawfile.RawFileError):
        isf.isf_from_runs(tmp_path / "reference.raw", [path], times, [CHARGE])


def test_kicks_too_close_for_their_window_fail():
    time, reference, kicked, times, _ = runs(spacing=1)
    with pytest.raises(measure.MeasureError):
        shifts_of(time, reference, kicked, times)


def test_flat_phase_noise_integrates_to_its_jitter():
    # -100 dBc/Hz from 100 kHz to 100 MHz: 2e-10 x 99.9e6 rad^2, 0.1414 rad,
    # 5.62 ps at 4 GHz
    frequency = np.geomspace(1e4, 1e9, 301)
    ssb = noise.from_decibels(np.full(frequency.size, -100.0))
    jitter = noise.rms_jitter(frequency, ssb, FREQUENCY)
    assert jitter == pytest.approx(np.sqrt(2e-10 * 99.9e6) / (2 * np.pi * FREQUENCY), rel=1e-4)
    assert jitter == pytest.approx(5.624e-12, rel=1e-3)
    lower = noise.rms_jitter(frequency, ssb / 10, FREQUENCY)
    assert lower == pytest.approx(jitter / np.sqrt(10), rel=1e-6)


def test_falling_phase_noise_integrates_in_closed_form():
    # L = a / f^2 integrates to a (1/f1 - 1/f2)
    frequency = np.geomspace(1e4, 1e9, 301)
    jitter = noise.rms_jitter(frequency, 1e2 / frequency ** 2, FREQUENCY)
    expected = np.sqrt(2 * 1e2 * (1 / 1e5 - 1 / 1e8)) / (2 * np.pi * FREQUENCY)
    assert jitter == pytest.approx(expected, rel=1e-4)


def test_a_grid_short_of_the_band_fails():
    frequency = np.geomspace(1e6, 1e9, 31)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(frequency, np.full(31, 1e-10), FREQUENCY)


def test_white_noise_takes_the_rms_and_flicker_the_dc_of_the_isf():
    phases = 2 * np.pi * np.arange(32) / 32
    white = np.full(32, 1e-22)
    flicker = np.full(32, 1e-16)
    offset = np.array([1e6])
    odd = 3e13 * np.sin(phases)
    assert noise.oscillator_psd(offset, odd, white, np.zeros(32))[0] == pytest.approx(
        0.5 * 9e26 * 1e-22 / (2 * np.pi * 1e6) ** 2, rel=1e-9)
    assert noise.oscillator_psd(offset, odd, np.zeros(32), flicker)[0] == pytest.approx(0, abs=1e-30)
    level = np.full(32, 1e13)
    assert noise.oscillator_psd(offset, level, np.zeros(32), flicker)[0] == pytest.approx(
        1e26 * 1e-16 / 1e6 / (2 * np.pi * 1e6) ** 2, rel=1e-9)


def test_white_and_flicker_parts_of_a_density():
    frequencies = np.array([1e5, 1e6, 1e7, 1e8])
    white, flicker = noise.white_and_flicker(frequencies, 3e-23 + 2e-17 / frequencies)
    assert white == pytest.approx(3e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-17, rel=1e-6)


def test_loop_shaping_at_its_ends():
    frequency = np.geomspace(1e4, 1e9, 301)
    closed = isf.type2_loop(frequency, 16, 34 * 0.26e-6, -13e9, 8e3, 22e-12, 0.37e-12)
    shaping = noise.transfers(frequency, closed, 16, 34 * 0.26e-6, -13e9, 8e3, 22e-12,
                              0.37e-12)
    assert shaping["reference"][0] == pytest.approx(256, rel=1e-3)
    assert shaping["oscillator"][0] < 1e-4
    assert shaping["oscillator"][-1] == pytest.approx(1, rel=1e-2)
    assert shaping["reference"][-1] < 1e-2


def test_ripple_jitter_of_a_known_gain():
    # 1 MHz/V, 10 mV peak to peak at 10 MHz: 5 mV x 1e6 / 1e7 = 5e-4 rad peak
    rms, peak = noise.ripple_jitter(np.array([1e7]), np.array([1.0]), -1e6, 10e-3, FREQUENCY)
    assert peak[0] == pytest.approx(2 * 5e-4 / (2 * np.pi * FREQUENCY), rel=1e-9)
    assert rms[0] == pytest.approx(5e-4 / np.sqrt(2) / (2 * np.pi * FREQUENCY), rel=1e-9)


def test_supply_dc_part_and_its_floor():
    phases = 2 * np.pi * np.arange(32) / 32
    shape = 5e9 * np.sin(4 * phases) + 2e9 * np.cos(8 * phases)
    dc, floor = isf.supply_dc(2 * np.pi * 1e6 + shape)
    assert dc == pytest.approx(2 * np.pi * 1e6, rel=1e-6)
    assert floor == pytest.approx(0, abs=1.0)
    scatter = np.random.default_rng(1).normal(0, 1e8, 32)
    dc, floor = isf.supply_dc(-2 * np.pi * 1e6 + shape + scatter)
    assert dc < 0
    assert floor == pytest.approx(2 * 1e8 / np.sqrt(32), rel=0.5)
