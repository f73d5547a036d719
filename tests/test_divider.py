import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import numpy as np
import pytest

import divider
import measure
import rawfile
import synthetic

VDD = 0.7
T = divider.PERIOD


def pulses(time, rises, width):
    signal = np.zeros_like(time)
    for rise in rises:
        signal[(time >= rise) & (time < rise + width)] = VDD
    return signal


def edges_of(modulus, count, offset=0.45):
    """Clock edges and feedback edges of a divider that counts right."""
    clock = (np.arange(count * modulus + modulus) + 0.1) * T
    feedback = (np.arange(1, count + 1) * modulus + offset) * T
    return clock, feedback


def write_raw(path, time, **signals):
    return synthetic.write_raw(path, time, {f"v({name})": value for name, value in signals.items()},
                               "divider test")


def run_raw(path, modulus, drop_clock=None):
    time = np.arange(0, divider.stop_time(modulus) + 5e-12, 1e-12)
    rises = list((np.arange(int(time[-1] / T) + 1) + 0.1) * T)
    if drop_clock is not None:
        rises.pop(drop_clock)
    frames = np.arange(1, int(time[-1] / (modulus * T)) + 1)
    feedback = (frames * modulus + 0.45) * T + divider.RAMP
    return write_raw(path, time, clk=pulses(time, rises, T / 2),
                     fb=pulses(time, feedback, 2 * T))


def test_known_count_reads_back():
    for modulus in (8, 16, 31):
        clock, feedback = edges_of(modulus, 6)
        wrong, counts = divider.count_errors(clock, feedback, modulus, 0, 4)
        assert wrong == 0 and counts == [modulus] * 4


def test_half_or_double_modulus_is_wrong():
    clock, feedback = edges_of(16, 6)
    assert divider.count_errors(clock, feedback, 8, 0, 4)[0] == 4
    clock, feedback = edges_of(8, 12)
    assert divider.count_errors(clock, feedback, 16, 0, 4)[0] == 4


def test_one_missing_clock_edge_is_one_error():
    clock, feedback = edges_of(16, 6)
    missing = np.delete(clock, 16 * 2 + 5)
    wrong, counts = divider.count_errors(missing, feedback, 16, 0, 4)
    assert wrong == 1 and counts == [16, 15, 16, 16]


def test_unequal_counts_in_either_order():
    # one interval short and the next long keeps the mean at 16
    clock, feedback = edges_of(16, 6)
    early = feedback.copy()
    early[1] -= T
    wrong, counts = divider.count_errors(clock, early, 16, 0, 4)
    assert wrong == 2 and counts == [15, 17, 16, 16]
    late = feedback.copy()
    late[1] += T
    wrong, counts = divider.count_errors(clock, late, 16, 0, 4)
    assert wrong == 2 and counts == [17, 15, 16, 16]
    # a single wrong count first or last
    last = feedback.copy()
    last[4] += T
    assert divider.count_errors(clock, last, 16, 0, 4) == (1, [16, 16, 16, 17])


def test_counting_starts_after_start_up():
    clock, feedback = edges_of(16, 6)
    glitch = np.sort(np.append(feedback, 5.3 * T))
    assert divider.count_errors(clock, glitch, 16, 8 * T, 4)[0] == 0
    assert divider.count_errors(clock, glitch, 16, 0, 4)[0] == 1


def test_missing_feedback_intervals_are_errors():
    clock, feedback = edges_of(16, 6)
    assert divider.count_errors(clock, feedback[:3], 16, 0, 4) == (2, [16, 16])
    assert divider.count_errors(clock, [], 16, 0, 4) == (4, [])
    with pytest.raises(measure.MeasureError):
        divider.count_errors(clock, feedback, 0, 0, 4)


def test_raw_file_reads_back(tmp_path):
    raw = run_raw(tmp_path / "div16.raw", 16)
    assert divider.measure_run(raw, VDD, 16) == (0, [16] * 4)
    assert divider.measure_run(raw, VDD, 15)[0] == 4


def test_raw_file_with_a_missing_clock_edge(tmp_path):
    raw = run_raw(tmp_path / "div16.raw", 16, drop_clock=16 * 2 + 5)
    assert divider.measure_run(raw, VDD, 16)[0] == 1


def test_missing_or_truncated_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        divider.measure_run(tmp_path / "none.raw", VDD, 16)
    raw = run_raw(tmp_path / "div16.raw", 16)
    blob = raw.read_bytes()
    raw.write_bytes(blob[:len(blob) // 2])
    with pytest.raises(rawfile.RawFileError):
        divider.measure_run(raw, VDD, 16)


def test_short_run_fails(tmp_path):
    time = np.arange(0, divider.stop_time(16) / 2, 1e-12)
    raw = write_raw(tmp_path / "div16.raw", time, clk=np.zeros_like(time),
                    fb=np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        divider.measure_run(raw, VDD, 16)
