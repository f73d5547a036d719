import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lockwindow  # noqa: E402
import measure  # noqa: E402


def test_window_each_side():
    sweep = np.arange(-5, 6) * 2e-12
    sampled = np.array([1, 1, 0, 0, 0, 0, 0, 0, 0, 1, 1])
    early, late = lockwindow.window(sweep, sampled)
    assert early == pytest.approx(6e-12)
    assert late == pytest.approx(6e-12)


def test_window_unequal_sides_both_orders():
    sweep = np.arange(-5, 6) * 2e-12
    sampled = np.array([1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1])
    assert lockwindow.window(sweep, sampled) == pytest.approx((8e-12, 2e-12))
    assert lockwindow.window(sweep, sampled[::-1]) == pytest.approx((2e-12, 8e-12))


def test_window_ends_at_an_undecided_sample():
    sweep = np.arange(-3, 4) * 1e-12
    sampled = np.array([1, 1, 0, 0, -1, 0, 1])
    assert lockwindow.window(sweep, sampled) == pytest.approx((1e-12, 0.0))


def test_window_stops_at_first_high_sample():
    # a stray low sample beyond the edge is not part of the window
    sweep = np.arange(-3, 4) * 1e-12
    sampled = np.array([0, 1, 0, 0, 0, 1, 0])
    assert lockwindow.window(sweep, sampled) == pytest.approx((1e-12, 1e-12))


def test_window_refuses_open_or_bad_sweeps():
    sweep = np.arange(-3, 4) * 1e-12
    with pytest.raises(measure.MeasureError):
        lockwindow.window(sweep, np.zeros(7, dtype=int))
    with pytest.raises(measure.MeasureError):
        lockwindow.window(sweep, np.array([1, 1, 1, 1, 1, 1, 1]))
    with pytest.raises(measure.MeasureError):
        lockwindow.window(sweep[::-1], np.array([1, 0, 0, 0, 0, 0, 1]))
    with pytest.raises(measure.MeasureError):
        lockwindow.window(sweep, np.array([1, 0, 0, 1]))


def test_samples_read_levels_and_mark_mid_rail():
    time = np.linspace(0, 10e-9, 1001)
    reference = np.array([1e-9, 3e-9, 5e-9])
    high = np.where((time > 3.5e-9) & (time < 4.5e-9), 0.7, 0.0)
    assert list(lockwindow.samples(time, high, reference, 0.7)) == [0, 1, 0]
    middle = np.where((time > 3.5e-9) & (time < 4.5e-9), 0.35, 0.0)
    assert list(lockwindow.samples(time, middle, reference, 0.7)) == [0, -1, 0]
    with pytest.raises(measure.MeasureError):
        lockwindow.samples(time[:300], high[:300], reference, 0.7)


def test_offsets_are_symmetric_about_zero():
    sweep = lockwindow.offsets(10e-12, 2e-12)
    assert sweep[0] == pytest.approx(-10e-12)
    assert sweep[-1] == pytest.approx(10e-12)
    assert np.count_nonzero(sweep == 0) == 1
