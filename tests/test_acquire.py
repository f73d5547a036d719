from pathlib import Path

import numpy as np
import pytest

import acquire
import measure
import pll
import rawfile
import spicerun
from model import params as model_params, sequencer

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = pll.PERIOD
VDD = 0.7


def clean_after(dirty, clean=40):
    return np.concatenate([np.ones(dirty, dtype=int), np.zeros(clean, dtype=int)])


def test_controller_locks_on_the_32nd_clean_sample():
    # two samples ahead of the release pass the synchroniser first
    assert acquire.controller_lock(np.zeros(40, dtype=int)) == 32
    assert acquire.controller_lock(clean_after(2)) == 34
    assert acquire.controller_lock(clean_after(10, 31)) is None
    assert acquire.controller_lock(clean_after(10, 32)) == 42


def test_one_dirty_or_undecided_sample_starts_the_count_again():
    samples = np.zeros(80, dtype=int)
    samples[20] = 1
    assert acquire.controller_lock(samples) == 53
    samples[20] = -1
    assert acquire.controller_lock(samples) == 53


def test_controller_lock_matches_the_model_sequence():
    for name in ("model_tt.json", "model_synthetic.json"):
        params = model_params.load(CASES / name)
        model = acquire.Recorded(params)
        controller = params["controller"]
        result = sequencer.run(model, pll.DIVIDE, controller["gain"], controller["drift"], 6000)
        assert result.lock_edge
        # cycle k ends on edge k + 1, and the release edge starts the released cycles
        first = result.release_cycles - 1 - acquire.SYNC_DEPTH
        assert acquire.controller_lock(model.samples[first:]) \
            == result.lock_edge - result.release_cycles


def test_lock_sample_is_read_ahead_of_each_edge():
    time = np.arange(0, 20e-9, 1e-12)
    reference = 1e-9 + PERIOD * np.arange(4)
    level = np.where(time < 3e-9, VDD, np.where(time < 7e-9, VDD / 2, 0.0))
    assert list(acquire.lock_samples(time, level, reference, VDD)) == [1, -1, 0, 0]


def test_samples_start_one_edge_ahead_of_the_release():
    reference = 1e-9 + PERIOD * np.arange(10)
    samples = np.arange(10)
    assert list(acquire.samples_from(reference, samples, reference[4] + 3e-12)) == [3, 4, 5, 6,
                                                                                   7, 8, 9]
    with pytest.raises(measure.MeasureError):
        acquire.samples_from(reference, samples, reference[0])
    with pytest.raises(measure.MeasureError):
        acquire.samples_from(reference, samples, reference[4] + PERIOD / 2)


def edges_of(errors, before=3):
    """Reference edges from `before` cycles ahead of the release at time
    zero, and a feedback edge on each at the given error after release."""
    errors = np.asarray(errors, dtype=float)
    reference = (np.arange(before + errors.size) - before) * PERIOD
    feedback = reference + np.concatenate([np.full(before, 1e-9), errors])
    return reference, feedback


def test_settling_from_the_first_clean_cycle():
    errors = np.concatenate([np.full(10, 30e-12), np.full(40, 10e-12)])
    reference, feedback = edges_of(errors)
    index, first, last = acquire.lock_span(reference, feedback, PERIOD, 0.0)
    assert index == 3 + 10
    assert first == pytest.approx(10 * PERIOD)
    assert last == pytest.approx(41 * PERIOD)


def test_bound_and_spread_decide_the_first_settled_cycle():
    # 24 ps of either sign passes the 25 ps bound, 3 ps peak to peak fails the 2 ps spread
    settled = np.where(np.arange(40) % 2, 0.5e-12, -0.5e-12)
    errors = np.concatenate([np.full(5, 26e-12), np.full(5, -24e-12),
                             np.where(np.arange(10) % 2, 1.5e-12, -1.5e-12), settled])
    reference, feedback = edges_of(errors)
    _, first, last = acquire.lock_span(reference, feedback, PERIOD, 0.0)
    assert first == pytest.approx(20 * PERIOD)
    assert last == pytest.approx(51 * PERIOD)
    errors = np.concatenate([np.full(5, 26e-12), np.full(45, -24e-12)])
    reference, feedback = edges_of(errors)
    _, first, _ = acquire.lock_span(reference, feedback, PERIOD, 0.0)
    assert first == pytest.approx(5 * PERIOD)


def test_a_missing_feedback_edge_breaks_the_settled_run():
    reference, feedback = edges_of(np.full(80, 5e-12))
    feedback = np.delete(feedback, 3 + 20)
    _, first, _ = acquire.lock_span(reference, feedback, PERIOD, 0.0)
    assert first == pytest.approx(21 * PERIOD)


def test_no_lock_is_reported_as_a_miss():
    errors = np.where(np.arange(200) % 2, 1.5e-12, -1.5e-12)
    reference, feedback = edges_of(errors)
    samples = np.where(np.arange(202) % 20 == 0, 1, 0)
    lines, found = acquire.lock_figures("transistor", reference, feedback, samples, PERIOD, 0.0)
    assert found is None
    figures = dict(line.split(" = ") for line in lines)
    assert figures["transistor_locked"] == "0"
    assert "transistor_lock_ns" not in figures
    assert figures["transistor_cycles_run"] == "200"
    assert figures["transistor_dirty_last_32"] == "2"
    assert float(figures["transistor_last_error_7_ps"]) == pytest.approx(1.5)
    assert float(figures["transistor_last_spread_ps"]) == pytest.approx(3.0)


def test_lock_figures_count_from_the_release():
    errors = np.concatenate([np.full(12, -60e-12), np.full(60, 3e-12)])
    reference, feedback = edges_of(errors)
    # the sample of the first clean comparison is taken on the edge after it
    samples = clean_after(2 + 12, 60)
    lines, found = acquire.lock_figures("model", reference, feedback, samples, PERIOD, 0.0)
    figures = dict(line.split(" = ") for line in lines)
    assert found == 46
    assert figures["model_locked"] == "1"
    assert float(figures["model_release_error_ps"]) == pytest.approx(-60.0)
    assert figures["model_lock_cycles"] == "46"
    assert float(figures["model_lock_ns"]) == pytest.approx(184.0)
    assert float(figures["model_settled_ns"]) == pytest.approx(48.0)


def test_settling_needs_an_edge_before_the_release():
    reference, feedback = edges_of(np.full(40, 0.0), before=0)
    with pytest.raises(measure.MeasureError):
        acquire.lock_span(reference, feedback, PERIOD, 0.0)


def test_transistor_lock_from_a_recorded_run():
    time = np.arange(0, 300e-9, 2e-12)
    phase = ((time - 1e-9) / PERIOD) % 1.0
    reference = np.where((time >= 1e-9) & (phase < 0.5), VDD, 0.0)
    late = ((time - 1.005e-9) / PERIOD) % 1.0
    feedback = np.where((time >= 1.005e-9) & (late < 0.5), VDD, 0.0)
    release = 1e-9 + 5 * PERIOD + acquire.RELEASE_LAG
    # dirty until 20 ns after the release edge
    lock_sample = np.where(time < 1e-9 + 5 * PERIOD + 20e-9, VDD, 0.0)
    plot = rawfile.Plot("test", ["time", "v(ref)", "v(fb)", "v(lock_sample)"],
                        np.column_stack([time, reference, feedback, lock_sample]))
    moment, _, _, samples, cycles = acquire.transistor_lock(plot, VDD, release)
    assert moment == pytest.approx(1e-9 + 5 * PERIOD, abs=1e-11)
    # the first clean sample is taken on the sixth edge after the release, the
    # eighth sample counted from the edge ahead of it
    assert list(samples[:8]) == [1] * 7 + [0]
    assert cycles == 7 + 32
    assert acquire.lock_reached(plot, VDD, release)
    lock_sample = np.full(time.size, VDD)
    plot = rawfile.Plot("test", ["time", "v(ref)", "v(fb)", "v(lock_sample)"],
                        np.column_stack([time, reference, feedback, lock_sample]))
    assert acquire.transistor_lock(plot, VDD, release)[4] is None
    assert not acquire.lock_reached(plot, VDD, release)


def test_model_feedback_edges_follow_the_ring_while_held():
    params = model_params.load(CASES / "model_synthetic.json")
    model = acquire.Recorded(params)
    band = 4
    frequency = model.frequency(band, params["taps"]["vm"])
    held = acquire.Controls(band=band, icp=40, div_n=16, cal_en=1, cal_sel=1, cnt_clr=1)
    for _ in range(40):
        model.step(held)
    spacing = np.diff(model.feedback)
    assert model.feedback[0] == 0.0
    assert spacing == pytest.approx(np.full(spacing.size, 16 / frequency), rel=1e-9)


def test_model_release_starts_at_the_given_phase():
    params = model_params.load(CASES / "model_synthetic.json")
    band = 4
    frequency = acquire.Recorded(params).frequency(band, params["taps"]["vm"])
    reference, feedback, samples = acquire.model_release(params, band, 40, 1.3e-9, 10, lead=2)
    assert reference[0] == pytest.approx(-2 * PERIOD)
    assert reference[2] == 0.0
    assert feedback[0] == pytest.approx(1.3e-9 - 2 * PERIOD, abs=1e-15)
    assert feedback[1] - feedback[0] == pytest.approx(16 / frequency, rel=1e-9)
    assert samples.size == 12
    with pytest.raises(measure.MeasureError):
        acquire.model_release(params, band, 40, 1.3e-9, 10, lead=1)


def test_deck_holds_cal_en_until_the_release():
    corner = spicerun.current_corner("tt")
    deck = acquire.acquire_deck("header.sp", "cells.sp", [], corner, 5, 34, 0.206, 1e-9,
                                61.06e-9, 100e-9, 3e-12, start={"vdd": 0.7},
                                pauses=[80e-9, 90e-9])
    lines = deck.splitlines()
    cal = [line for line in lines if line.startswith("vcal ")]
    assert cal == ["vcal cal_en 0 PWL(0 0.7000 6.106000e-08 0.7000 6.108000e-08 0)"]
    assert "vsel0 cal_sel0 0 0.7000" in lines
    assert [line for line in lines if line.startswith("stop when")] == [
        "stop when time = 8.000000e-08", "stop when time = 9.000000e-08"]
    assert lines.count("resume") == 2
    assert ".ic v(vdd)=0.7" in lines
    # band 5 and code 34 from the model, the code ramped in before the release
    assert "vband0 band0 0 0.7000" in lines and "vband1 band1 0 0.0000" in lines
    assert any(line.startswith("vicp1 icp1 0 PWL(") for line in lines)
    assert "vicp0 icp0 0 0" in lines


def test_pauses_are_not_failures():
    text = "3 : condition met: stop  when time = 8e-08\ntran simulation interrupted\n" \
           "simulation interrupted\n"
    assert acquire.failures(text) == []
    assert acquire.failures(text + "Error: timestep too small\n")


def test_release_edge_is_the_reference_edge_before_cal_en_falls():
    time = np.arange(0, 20e-9, 1e-12)
    reference = np.where(((time - 1.012e-9) / PERIOD) % 1.0 < 0.5, VDD, 0.0)
    plot = rawfile.Plot("test", ["time", "v(ref)"], np.column_stack([time, reference]))
    assert acquire.release_edge(plot, VDD, 1e-9 + 3 * PERIOD + 60e-12) \
        == pytest.approx(1.012e-9 + 3 * PERIOD, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        acquire.release_edge(plot, VDD, 1e-9 + 3 * PERIOD + 2.5e-9)
