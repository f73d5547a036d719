import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import numpy as np
import pytest

import measure
import prescaler
import rawfile
import synthetic

VDD = 0.7
T = 1 / prescaler.INPUT_HZ
DELAY = 20e-12
STEP = 5e-12


def write_raw(path, time, signals):
    return synthetic.write_raw(path, time, signals, "prescaler test")


def counter_signals(time, tag, count, extra=(), dip=1.0, gated=None):
    """An ideal prescaler: the count steps on each gated clk edge after the
    clear, extra holds times of spurious count steps, dip the lowest level of
    the gate flop's output while parked as a share of vdd."""
    rises = (np.arange(int(time[-1] / T) + 1) + 0.5) * T + DELAY
    opened, closed = prescaler.gate_times(count if gated is None else gated, T)
    gate = np.where((time > opened + DELAY) & (time < closed + DELAY), VDD, 0.0)
    counted = rises[(rises > opened + DELAY) & (rises < closed + DELAY)]
    steps = np.sort(np.append(counted, extra))
    value = np.searchsorted(steps, time, side="right")
    signals = {f"v(gate{tag})": gate}
    for index in range(3):
        signals[f"v(lsb{index}{tag})"] = VDD * ((value >> index) & 1)
    signals[f"v(cnt_clk{tag})"] = VDD * (1 - ((value >> 2) & 1))
    hold = np.full_like(time, VDD)
    hold[time > closed + 50 * T] = VDD * dip
    hold[time > closed + 51 * T] = VDD
    signals[f"v(x{tag}.hold)"] = hold
    return signals


def run_raw(path, stop=None, **copies):
    """copies maps each tag to the keyword arguments of counter_signals."""
    time = np.arange(0, (stop or prescaler.stop_time(T)) + STEP, STEP)
    phase = (time - DELAY) / T % 1
    signals = {"v(clk)": np.where((phase >= 0.5), VDD, 0.0)}
    for tag, count in prescaler.COUNTS.items():
        signals.update(counter_signals(time, tag, count, **copies.get(tag, {})))
    return write_raw(path, time, signals)


def test_decode_known_counts():
    start, at = 1e-9, 10e-9
    assert prescaler.decode([2e-9, 4e-9, 6e-9], [VDD, 0, VDD], VDD, start, at) == 29
    assert prescaler.decode([2e-9, 4e-9], [0, VDD, 0], VDD, start, at) == 18
    assert prescaler.decode([], [0, 0, 0], VDD, start, at) == 0


def test_decode_bit_order():
    start, at = 1e-9, 10e-9
    assert prescaler.decode([], [VDD, VDD, 0], VDD, start, at) == 3
    assert prescaler.decode([], [0, VDD, VDD], VDD, start, at) == 6
    assert prescaler.decode([2e-9], [VDD, 0, 0], VDD, start, at) == 9
    assert prescaler.decode([2e-9], [0, 0, VDD], VDD, start, at) == 12


def test_decode_counts_wraps_inside_the_window():
    edges = [0.5e-9, 2e-9, 4e-9, 11e-9]
    assert prescaler.decode(edges, [0, 0, 0], VDD, 1e-9, 10e-9) == 16
    assert prescaler.decode(edges, [0, 0, 0], VDD, 1e-9, 12e-9) == 24
    with pytest.raises(measure.MeasureError):
        prescaler.decode(edges, [0, 0, 0], VDD, 10e-9, 1e-9)


def test_mid_rail_or_missing_bit_fails():
    with pytest.raises(measure.MeasureError):
        prescaler.decode([], [VDD, VDD / 2, 0], VDD, 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        prescaler.decode([], [VDD, 0], VDD, 0, 1e-9)


def test_raw_file_reads_back(tmp_path):
    raw = run_raw(tmp_path / "prescaler.raw")
    results = prescaler.measure_run(raw, VDD, prescaler.INPUT_HZ)
    for tag, count in prescaler.COUNTS.items():
        errors, edges, lowest, reads = results[tag]
        assert (errors, edges) == (0, 0)
        assert reads == {"closed": count, "end": count}
        assert lowest == pytest.approx(1.0)
    assert prescaler.summary(results) == (0, 0, pytest.approx(1.0))


def test_count_lost_while_parked(tmp_path):
    # one step of copy a half way through the park, none of copy b
    closed = prescaler.gate_times(prescaler.COUNTS["a"], T)[1]
    raw = run_raw(tmp_path / "prescaler.raw", a={"extra": [closed + 100e-9]})
    results = prescaler.measure_run(raw, VDD, prescaler.INPUT_HZ)
    assert results["a"][3] == {"closed": 29, "end": 30}
    assert results["a"][:2] == (1, 0)
    assert results["b"][:2] == (0, 0)


def test_spurious_wraps_while_parked(tmp_path):
    # three steps from 29 reach 32, a wrap; 15 from 18 reach 33, two wraps
    closed = prescaler.gate_times(prescaler.COUNTS["a"], T)[1]
    times = closed + 100e-9 + np.arange(15) * 1e-9
    raw = run_raw(tmp_path / "prescaler.raw", a={"extra": times[:3]}, b={"extra": times})
    results = prescaler.measure_run(raw, VDD, prescaler.INPUT_HZ)
    assert results["a"][:2] == (1, 1)
    assert results["b"][:2] == (1, 2)
    assert prescaler.summary(results)[:2] == (2, 3)


def test_wrong_count_is_two_errors(tmp_path):
    # a step after the clear and before the gate opens
    raw = run_raw(tmp_path / "prescaler.raw", b={"extra": [5 * T]})
    results = prescaler.measure_run(raw, VDD, prescaler.INPUT_HZ)
    assert results["b"][3] == {"closed": 19, "end": 19}
    assert prescaler.summary(results)[:2] == (2, 0)


def test_lowest_gate_output_in_either_order(tmp_path):
    raw = run_raw(tmp_path / "prescaler.raw", a={"dip": 0.4}, b={"dip": 0.9})
    results = prescaler.measure_run(raw, VDD, prescaler.INPUT_HZ)
    assert results["a"][2] == pytest.approx(0.4)
    assert prescaler.summary(results)[2] == pytest.approx(0.4)
    raw = run_raw(tmp_path / "prescaler.raw", a={"dip": 0.9}, b={"dip": 0.4})
    assert prescaler.summary(prescaler.measure_run(raw, VDD, prescaler.INPUT_HZ))[2] == \
        pytest.approx(0.4)


def test_gate_at_the_wrong_number_of_edges_fails(tmp_path):
    raw = run_raw(tmp_path / "prescaler.raw", a={"gated": 28})
    with pytest.raises(measure.MeasureError):
        prescaler.measure_run(raw, VDD, prescaler.INPUT_HZ)


def test_missing_or_truncated_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        prescaler.measure_run(tmp_path / "none.raw", VDD, prescaler.INPUT_HZ)
    raw = run_raw(tmp_path / "prescaler.raw")
    blob = raw.read_bytes()
    raw.write_bytes(blob[:len(blob) // 2])
    with pytest.raises(rawfile.RawFileError):
        prescaler.measure_run(raw, VDD, prescaler.INPUT_HZ)


def test_short_run_fails(tmp_path):
    raw = run_raw(tmp_path / "prescaler.raw", stop=prescaler.stop_time(T) / 2)
    with pytest.raises(measure.MeasureError):
        prescaler.measure_run(raw, VDD, prescaler.INPUT_HZ)


def decode_raw(path, swapped=False, missed=None, stop=None):
    """An ideal prescaler through the decoding frames. swapped exchanges lsb0
    and lsb2; missed is the count of the frame whose cnt_clk is held low from
    its gate's opening to half a cycle after its read, so its wrap makes no edge."""
    stop = stop or prescaler.decode_stop(T)
    time = np.arange(0, stop + STEP, STEP)
    phase = (time - DELAY) / T % 1
    rises = (np.arange(int(time[-1] / T) + 1) + 0.5) * T + DELAY
    tag = prescaler.DECODE_TAG
    gate = np.zeros_like(time)
    value = np.zeros(time.size, dtype=int)
    held = np.zeros(time.size, dtype=bool)
    schedule = prescaler.frames(T)
    for index, (count, asserted, opened, closed, read) in enumerate(schedule):
        gate[(time > opened + DELAY) & (time < closed + DELAY)] = VDD
        counted = rises[(rises > opened + DELAY) & (rises < closed + DELAY)]
        end = schedule[index + 1][1] + DELAY if index + 1 < len(schedule) else np.inf
        inside = (time >= asserted + DELAY) & (time < end)
        value[inside] = np.searchsorted(counted, time[inside], side="right")
        if count == missed:
            held |= (time > opened) & (time <= read + T / 2)
    bits = [VDD * ((value >> index) & 1) for index in range(3)]
    if swapped:
        bits = bits[::-1]
    cnt_clk = np.where(held, 0.0, VDD * (1 - ((value >> 2) & 1)))
    signals = {"v(clk)": np.where(phase >= 0.5, VDD, 0.0), f"v(gate{tag})": gate,
               f"v(cnt_clk{tag})": cnt_clk}
    signals.update({f"v(lsb{index}{tag})": bit for index, bit in enumerate(bits)})
    return write_raw(path, time, signals)


def test_decoding_frames_read_every_count(tmp_path):
    # clears from 4 to 7 raise cnt_clk before their release, which is no wrap
    errors, reads = prescaler.measure_decode(decode_raw(tmp_path / "decode.raw"), VDD,
                                             prescaler.INPUT_HZ)
    assert reads == list(range(24))
    assert errors == 0


def test_decoding_catches_swapped_bits(tmp_path):
    errors, reads = prescaler.measure_decode(decode_raw(tmp_path / "decode.raw", swapped=True),
                                             VDD, prescaler.INPUT_HZ)
    # lsb0 and lsb2 differ for the residues 1, 3, 4 and 6
    assert errors == 12
    assert reads[1] == 4 and reads[12] == 9


def test_decoding_catches_a_missed_wrap(tmp_path):
    errors, reads = prescaler.measure_decode(decode_raw(tmp_path / "decode.raw", missed=9),
                                             VDD, prescaler.INPUT_HZ)
    assert errors == 1
    assert reads[9] == 1
    assert reads[10] == 10


def test_decoding_frames_follow_each_other():
    schedule = prescaler.frames(T)
    assert [count for count, *_ in schedule] == list(range(24))
    for (_, asserted, released, closed, read), following in zip(schedule, schedule[1:]):
        assert asserted < released <= closed < read == following[1]


def test_decoding_needs_the_whole_run(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        prescaler.measure_decode(tmp_path / "none.raw", VDD, prescaler.INPUT_HZ)
    raw = decode_raw(tmp_path / "decode.raw")
    blob = raw.read_bytes()
    raw.write_bytes(blob[:len(blob) // 2])
    with pytest.raises(rawfile.RawFileError):
        prescaler.measure_decode(raw, VDD, prescaler.INPUT_HZ)
    raw = decode_raw(tmp_path / "decode.raw", stop=prescaler.decode_stop(T) / 2)
    with pytest.raises(measure.MeasureError):
        prescaler.measure_decode(raw, VDD, prescaler.INPUT_HZ)
