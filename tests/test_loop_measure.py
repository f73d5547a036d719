import numpy as np
import pytest

import measure
import pll
import rawfile

VDD = 0.7


def plot_of(time, **signals):
    names = ["time"] + [f"v({name})" for name in signals]
    data = np.column_stack([time] + list(signals.values()))
    return rawfile.Plot("test", names, data)


def square(time, period, delay, high=0.5):
    phase = ((time - delay) / period) % 1.0
    return np.where(phase < high, VDD, 0.0)


def test_feedback_rate_of_a_known_clock():
    time = np.arange(0, pll.PROBE_STOP, 1e-12)
    probe = plot_of(time, fb=square(time, 4.1e-9, 0.3e-9))
    assert pll.feedback_rate(probe, VDD) == pytest.approx(1 / 4.1e-9, rel=1e-4)
    probe = plot_of(time, fb=square(time, 2.05e-9, 0.3e-9))
    assert pll.feedback_rate(probe, VDD) == pytest.approx(1 / 2.05e-9, rel=1e-4)


def test_feedback_rate_needs_edges():
    time = np.arange(0, pll.PROBE_STOP, 1e-12)
    probe = plot_of(time, fb=np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        pll.feedback_rate(probe, VDD)


def test_reference_lands_ahead_of_the_next_feedback_edge():
    time = np.arange(0, pll.PROBE_STOP, 1e-12)
    # reference at its 1 ns delay plus 12 ps of driver delay, feedback off by 1.3 ns
    reference = square(time, pll.PERIOD, 1e-9 + 12e-12)
    feedback = square(time, pll.PERIOD, 2.3e-9, high=1 / 16)
    probe = plot_of(time, ref=reference, fb=feedback)
    delay, release, first = pll.place_reference(probe, VDD)
    edges = measure.crossings(time, feedback, VDD / 2)
    predicted = edges[-1] + pll.PERIOD
    assert first == pytest.approx(predicted - pll.PHASE_ERROR, abs=1.5e-12)
    assert release == pytest.approx(first - 2e-9)
    # a reference edge placed with that delay falls on first
    driver = 12e-12
    wrapped = ((first - (delay + driver)) / pll.PERIOD + 0.5) % 1.0 - 0.5
    assert wrapped * pll.PERIOD == pytest.approx(0, abs=1.5e-12)


def test_count_check_sees_a_wrong_modulus():
    time = np.arange(0, 80e-9, 1e-12)
    clock = square(time, 0.25e-9, 0.01e-9)
    feedback_16 = np.arange(1, 20) * 16 * 0.25e-9 + 0.005e-9
    plot = plot_of(time, out_i=clock)
    ok, counts = pll.count_check(plot, feedback_16, VDD, 10)
    assert ok and counts == [16] * 9
    feedback_15 = np.arange(1, 20) * 15 * 0.25e-9 + 0.005e-9
    ok, counts = pll.count_check(plot, feedback_15, VDD, 10)
    assert not ok and counts == [15] * 9


def test_first_correction_sign():
    time = np.linspace(0, 10e-9, 10001)
    edge = 5e-9
    falling = np.where(time < edge, 0.3, 0.29)
    rising = np.where(time < edge, 0.3, 0.31)
    reference = np.array([edge])
    assert pll.first_correction(plot_of(time, vctrl=falling), "v(vctrl)", reference, [40e-12])
    assert not pll.first_correction(plot_of(time, vctrl=rising), "v(vctrl)", reference, [40e-12])
    assert pll.first_correction(plot_of(time, vctrl=rising), "v(vctrl)", reference, [-40e-12])
    assert not pll.first_correction(plot_of(time, vctrl=falling), "v(vctrl)", reference, [-40e-12])
