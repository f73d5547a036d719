import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import modelblocks
import spicerun
from model import estimate, sequencer
from model.params import load
from model.timestep import Pll

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def params():
    return load(CASES / "model_synthetic.json")


def test_window_sweep_rises_through_zero():
    sweep = modelblocks.window_sweep()
    assert np.all(np.diff(sweep) > 0)
    assert 0.0 in sweep
    assert sweep[0] == pytest.approx(-95e-12) and sweep[-1] == pytest.approx(95e-12)
    assert np.sum(sweep > 0) == np.sum(sweep < 0) == 12


def test_pulse_width():
    time = np.linspace(0, 2e-9, 2001)
    signal = np.where((time > 1.0e-9) & (time < 1.05e-9), 0.7, 0.0)
    assert modelblocks.pulse_width(time, signal, 0.35, 0.9e-9, 1.2e-9) == \
        pytest.approx(50e-12, abs=2e-12)


def test_header_at_changes_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n")
    text = modelblocks.header_at(header, tmp_path, 105.0).read_text()
    assert ".temp 105\n" in text and ".temp 25" not in text
    assert ".param vdd=0.7" in text


def test_drift_span_takes_the_whole_range_on_each_side(params):
    band = 6
    vlock = Pll(params).ring.vctrl_for(band, 4e9)
    gain = abs(Pll(params).ring.gain(band, vlock))
    # 1e-4 / C over 105 C and 0.05 / V over 0.07 V
    expected = (1e-4 * 105 + 0.05 * 0.07) * 4e9 / gain
    assert modelblocks.drift_span(params, band, vlock) == pytest.approx(expected, rel=1e-6)


def test_calibrated_band_matches_the_sequence(params):
    pll = Pll(params)
    for divide in estimate.MODULI:
        result = sequencer.run(Pll(params), divide, 241, 10, 600, stop_at_lock=False)
        assert estimate.calibrated_band(pll, divide, 10) == result.band


def test_drift_limit_is_the_last_value_that_brackets_every_modulus(params):
    limit = estimate.drift_limit(params)
    pll = Pll(params)
    assert all(estimate.calibrated_band(pll, divide, limit) is not None
               for divide in estimate.MODULI)
    assert any(estimate.calibrated_band(pll, divide, limit + 1) is None
               for divide in estimate.MODULI)


def test_modulus_loop_trims_to_the_aimed_crossover(params):
    found = estimate.modulus_loop(params, 16, 5)
    # G = 241 aims at 9 MHz for the hand-written file's taps, R1 and LSB; the
    # local gain at lock differs from the secant between the taps
    assert found.icp == 41
    assert 7e6 < found.crossover_hz < 11e6
    assert 1.3 < found.bandwidth_hz / found.crossover_hz < 1.7


def test_params_cases_names_its_run(tmp_path):
    runs = tmp_path / "runs" / "synthetic" / "spec" / "model" / "synthetic"
    runs.mkdir(parents=True)
    (runs / "model_params.json").write_text((CASES / "model_synthetic.json").read_text())
    cases = tmp_path / "cases"
    cases.mkdir()
    subprocess.run([sys.executable, str(ROOT / "benches" / "params_cases.py"),
                    str(tmp_path / "runs"), "synthetic", "--cases", str(cases),
                    "--commit", "abc1234"], check=True, capture_output=True)
    written = json.loads((cases / "model_synthetic.json").read_text())
    assert "params_cases.py" in written["generated_by"]
    assert "--corner synthetic" in written["generated_by"]
    assert written["run"]["commit"] == "abc1234"
    assert written["run"]["corner"] == "synthetic"
    load(cases / "model_synthetic.json")


def test_loop_for_a_corner_file():
    params = load(CASES / "model_tt.json")
    loop = estimate.loop_for(params, 16)
    grid = np.logspace(5, 8, 31)
    assert np.allclose(loop.closed(grid) + loop.error(grid), 1)
    assert 10e6 < loop.bandwidth() < 20e6


def test_source_at_pole_reads_a_known_source():
    # 5 kohm with a slow share of 1 kohm behind 40 pF, into 0.42 pF
    frequency = np.logspace(7, 10, 61)
    omega = 2j * np.pi * frequency
    source = 5e3 + 1e3 / (1 + omega * 1e3 * 40e-12)
    impedance = 1 / (1 / source + omega * 0.42e-12)
    resistance, capacitance = modelblocks.source_at_pole(frequency, impedance)
    assert resistance == pytest.approx(5e3, rel=0.01)
    assert capacitance == pytest.approx(0.42e-12, rel=0.01)


def test_source_at_pole_needs_the_pole_in_the_sweep():
    frequency = np.logspace(7, 8, 11)
    impedance = 1 / (1 / 5e3 + 2j * np.pi * frequency * 1e-15)
    with pytest.raises(modelblocks.measure.MeasureError):
        modelblocks.source_at_pole(frequency, impedance)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_tap_source_deck_measures_known_resistors(tmp_path):
    # a resistor to each tap, conducting while cal_sel picks it
    circuit = ["vtl tl 0 0.17", "vtm tm 0 0.21", "vth th 0 0.25",
               "bpick pick 0 v = 0.7 - max(v(cal_sel0), v(cal_sel1))",
               "bl vctrl tl i = v(vctrl, tl) * v(pick) / (0.7 * 3.3k)",
               "bm vctrl tm i = v(vctrl, tm) * v(cal_sel0) / (0.7 * 2.2k)",
               "bh vctrl th i = v(vctrl, th) * v(cal_sel1) / (0.7 * 6.8k)",
               "cload vctrl 0 0.45p"]
    spicerun.run(modelblocks.source_deck(circuit, 0.7), tmp_path, "tapsource", raw=False)
    found = modelblocks.source_figures(tmp_path)
    for tap, ohm in (("vl", 3.3e3), ("vm", 2.2e3), ("vh", 6.8e3)):
        assert found[tap][0] == pytest.approx(ohm, rel=1e-3)
        assert found[tap][1] == pytest.approx(0.45e-12, rel=1e-3)


def test_cold_sequence_starts_on_the_ready_bias(params):
    params = dict(params)
    params["startup"] = {"time_s": [0.0, 1200e-9],
                         "offset_v": {tap: [0.03, 0.0] for tap in ("vl", "vm", "vh")},
                         "iref_share": [0.5, 1.0], "ready_s": 1200e-9, "settled_s": 1200e-9,
                         "source": "synthetic"}
    cold = estimate.lock(params, 16)
    warm = estimate.lock(params, 16, cold=False)
    # rdy is high from edge 300 (1200 ns), which the sequencer sees on edge 302
    assert cold.search_edges == [302]
    assert warm.search_edges == [202]
    assert cold.locked and cold.release_cycles == warm.release_cycles + 302 - 202


def test_bias_wait_table(tmp_path, params):
    import biaswait
    data = dict(params)
    data["startup"] = {"time_s": [0.0, 1200e-9],
                       "offset_v": {tap: [0.03, 0.0] for tap in ("vl", "vm", "vh")},
                       "iref_share": [0.5, 1.0], "ready_s": 1200e-9, "settled_s": 1200e-9,
                       "source": "synthetic"}
    folder = tmp_path / "tt" / "spec"
    folder.mkdir(parents=True)
    from model.params import dump
    dump(data, folder / "model_params.json")
    found = subprocess.run([sys.executable, str(Path(biaswait.__file__)), str(tmp_path), "tt"],
                           capture_output=True, text=True, check=True).stdout.splitlines()
    cells = [cell.strip() for cell in found[-1].split("|")[1:-1]]
    # rdy high on edge 300 reaches the sequencer on edge 302, 1208 ns
    assert cells[:3] == ["tt", "1200", "1208"]
    assert float(cells[4]) < float(cells[6])
