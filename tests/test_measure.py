import numpy as np
import pytest

import measure


def sine(frequency, delay=0.0, stop=10e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * frequency * (time - delay))


def test_crossings_of_a_known_sine():
    time, signal = sine(1e9, delay=0.1e-9)
    rising = measure.crossings(time, signal)
    falling = measure.crossings(time, signal, edge="fall")
    assert rising[0] == pytest.approx(0.1e-9, abs=1e-15)
    assert falling[0] == pytest.approx(0.6e-9, abs=1e-15)
    assert np.diff(rising) == pytest.approx(1e-9, abs=1e-15)


def test_crossing_level_is_respected():
    time = np.linspace(0, 1, 101)
    ramp = time * 0.7
    assert measure.crossings(time, ramp, 0.35)[0] == pytest.approx(0.5)


def test_frequency_catches_a_factor_of_two():
    time, signal = sine(4e9, stop=5e-9)
    assert measure.frequency(time, signal) == pytest.approx(4e9, rel=1e-6)
    time, signal = sine(2e9, stop=5e-9)
    assert measure.frequency(time, signal) == pytest.approx(2e9, rel=1e-6)


def test_frequency_needs_enough_edges():
    time, signal = sine(1e9, stop=3e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, signal, cycles=8)


def test_non_finite_signal_fails():
    time, signal = sine(1e9)
    signal[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, signal)


def test_phase_error_sign_and_size():
    period = 4e-9
    reference = np.arange(10) * period
    late = reference + 40e-12
    at, error = measure.phase_errors(reference, late, period)
    assert error == pytest.approx(np.full(10, 40e-12))
    # swapped edges give the opposite sign
    at, error = measure.phase_errors(late, reference, period)
    assert error == pytest.approx(np.full(10, -40e-12))


def test_phase_error_pairs_the_nearest_edge():
    period = 4e-9
    reference = np.array([4e-9, 8e-9, 12e-9])
    feedback = np.array([3.99e-9, 8.02e-9, 15.9e-9])
    at, error = measure.phase_errors(reference, feedback, period)
    assert at == pytest.approx(reference[:2])
    assert error == pytest.approx([-10e-12, 20e-12])


def test_lock_decision():
    period = 4e-9
    reference = np.arange(40) * period
    assert measure.locked(reference, reference + 5e-12, period, 10e-12)
    assert not measure.locked(reference, reference + 15e-12, period, 10e-12)
    # one edge past the bound in the window
    feedback = reference + 5e-12
    feedback[-3] += 20e-12
    assert not measure.locked(reference, feedback, period, 10e-12)
    # an extra feedback edge breaks the count
    extra = np.sort(np.append(reference + 5e-12, reference[-5] + period / 3))
    assert not measure.locked(reference, extra, period, 10e-12)
    # a missing feedback edge too
    assert not measure.locked(reference, np.delete(reference + 5e-12, -4), period, 10e-12)
    # too short a run
    assert not measure.locked(reference[:20], reference[:20], period, 10e-12)


def test_lock_needs_a_settled_error():
    period = 4e-9
    reference = np.arange(40) * period
    offset = reference - 12e-12
    assert measure.locked(reference, offset, period, 25e-12, spread=2e-12)
    # still moving by 0.2 ps a cycle: 6.2 ps over the window
    drifting = reference + 5e-12 + 0.2e-12 * np.arange(40)
    assert not measure.locked(reference, drifting, period, 25e-12, spread=2e-12)
    assert measure.locked(reference, drifting, period, 25e-12)


def test_pushing_sign_and_size():
    # 1 % more frequency for 2 % more supply is 0.5 %/%
    value = measure.pushing(3.98e9, 4.02e9, 0.693, 0.707)
    assert value == pytest.approx(0.5, rel=1e-3)
    assert measure.pushing(4.02e9, 3.98e9, 0.693, 0.707) == pytest.approx(-0.5, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.pushing(4e9, 4e9, 0.7, 0.7)


def test_mean_power_from_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    # ngspice: a supply delivering 1 mA reads -1 mA
    current = np.full_like(time, -1e-3)
    assert measure.mean_power(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(0.7e-3)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert measure.mean_power(time, current, 0.7, 0, 10e-9) == pytest.approx(1.4e-3, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, current, 0.7, 20e-9, 30e-9)


def test_band_overlap_in_both_orders():
    lower = np.array([4.0, 3.7])
    upper = np.array([4.4, 4.1])
    # shared 4.0 to 4.1 of a 0.4 wide band
    assert measure.band_overlap(lower, upper) == pytest.approx(0.25)
    assert measure.band_overlap(lower[::-1], upper[::-1]) == pytest.approx(0.25)


def test_band_overlap_takes_the_worst_pair_and_sees_gaps():
    lower = np.array([3.0, 3.3, 3.8])
    upper = np.array([3.5, 3.9, 4.2])
    # pairs: 0.2 of 0.5 and 0.1 of 0.4
    assert measure.band_overlap(lower, upper) == pytest.approx(0.25)
    lower = np.array([3.0, 3.6])
    upper = np.array([3.5, 4.0])
    assert measure.band_overlap(lower, upper) < 0
    with pytest.raises(measure.MeasureError):
        measure.band_overlap([3.0, 3.6], [2.9, 4.0])
