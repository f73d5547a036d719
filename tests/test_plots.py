from pathlib import Path

import numpy as np
import pytest

import plots

CASES = Path(__file__).resolve().parent / "cases" / "plots"
MODEL_TT = Path(__file__).resolve().parent / "cases" / "model_tt.json"


def log_of(name):
    return plots.Log(CASES / name)


def cut(tmp_path, name, keep):
    """A copy of a case log holding only its lines for which keep is true."""
    lines = (CASES / name).read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(line for line in lines if keep(line)) + "\n")
    return plots.Log(path)


def truncated(tmp_path, name, share=0.5):
    text = (CASES / name).read_text()
    path = tmp_path / name
    path.write_text(text[:int(share * len(text))])
    return plots.Log(path)


def test_missing_log_names_the_file(tmp_path):
    with pytest.raises(plots.PlotError, match="command.log"):
        plots.bench_log(tmp_path, "osc", "tt")


def test_failed_bench_is_refused(tmp_path):
    path = tmp_path / "command.log"
    path.write_text((CASES / "osc.log").read_text() + "osc bench failed: no band reaches\n")
    with pytest.raises(plots.PlotError, match="bench failed"):
        plots.Log(path)


def test_figure_must_be_a_number(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("vl = 0.1671\nvh = nan\nvm = 0.2x\n")
    log = plots.Log(path)
    assert log.figure("vl") == 0.1671
    for name in ("vh", "vm", "vb"):
        with pytest.raises(plots.PlotError):
            log.figure(name)


def test_tuning():
    tuning = plots.read_tuning(log_of("osc.log"))
    assert (tuning.vl, tuning.vh) == (0.1671, 0.2483)
    assert sorted(tuning.bands) == list(range(15)) and tuning.dead == [15]
    assert tuning.bands[0] == pytest.approx((9.0e9, 7.2e9))
    assert tuning.bands[14] == pytest.approx((3.358e9, 2.687e9))
    assert tuning.points[4.0] == pytest.approx((6, 0.2144, 4.0012e9))


def test_tuning_missing_band_or_point(tmp_path):
    with pytest.raises(plots.PlotError, match="band 7"):
        plots.read_tuning(cut(tmp_path, "osc.log", lambda line: not line.startswith("band07")))
    with pytest.raises(plots.PlotError, match="4.5 GHz"):
        plots.read_tuning(cut(tmp_path, "osc.log", lambda line: not line.startswith("4.5 GHz")))
    with pytest.raises(plots.PlotError):
        plots.read_tuning(truncated(tmp_path, "osc.log"))


def test_step():
    step = plots.read_step(log_of("loop.log"))
    assert step.time.size == 50 and step.model.size == plots.AGREE_CYCLES
    assert step.time[:2] == pytest.approx([0.0, 4e-9])
    assert step.error[:2] == pytest.approx([40.0e-12, 30.5e-12])
    assert step.model[1] == pytest.approx(29.22e-12)
    assert step.agree_pct == 6.44


def test_step_missing_or_foreign_lines(tmp_path):
    with pytest.raises(plots.PlotError, match="cycles"):
        plots.read_step(cut(tmp_path, "loop.log", lambda line: not line.startswith("agree  7")))
    with pytest.raises(plots.PlotError, match="loop cycles"):
        plots.read_step(cut(tmp_path, "loop.log", lambda line: not line.startswith("loop   1")))
    with pytest.raises(plots.PlotError):
        plots.read_step(truncated(tmp_path, "loop.log", 0.3))
    # agreement lines of another run
    path = tmp_path / "foreign.log"
    path.write_text((CASES / "loop.log").read_text().replace("transistors +0.7498",
                                                             "transistors +0.7100"))
    with pytest.raises(plots.PlotError, match="do not follow"):
        plots.read_step(plots.Log(path))


def test_jitter():
    found = plots.read_jitter(log_of("model.log"))
    assert (found.band, found.icp) == (5, 36)
    assert found.jitter["r1"] == 2.485 and found.jitter["total"] == 3.085
    assert found.levels["pump"] == {"1": -120.0, "10": -140.0, "100": -160.0}
    assert found.levels["free_ring"]["100"] == -140.0


def test_jitter_missing_figure(tmp_path):
    with pytest.raises(plots.PlotError, match="pn_divider_10mhz_dbc"):
        plots.read_jitter(cut(tmp_path, "model.log",
                              lambda line: not line.startswith("pn_divider_10mhz")))
    with pytest.raises(plots.PlotError, match="modulus 16"):
        plots.read_jitter(cut(tmp_path, "model.log",
                              lambda line: not line.startswith("modulus 16: band")))
    with pytest.raises(plots.PlotError):
        plots.read_jitter(truncated(tmp_path, "model.log"))


def test_fit_powers():
    offsets = np.array([1e6, 1e7, 1e8])
    values = 3e-4 / offsets ** 2 + 5e3 / offsets ** 3
    assert plots.fit_powers(offsets, values, (2, 3)) == pytest.approx([3e-4, 5e3], rel=1e-6)


def test_phases():
    spread = plots.read_phases(log_of("phases.log"))
    assert spread.seeds == 3
    assert spread.quadrature[4.0] == pytest.approx([0.95, 2.03, 0.30])
    assert spread.duty[4.0].shape == (3, 4)
    assert spread.duty[4.0][0] == pytest.approx([50.1, 49.9, 49.7, 50.8])


def test_phases_missing_or_garbled_rows(tmp_path):
    with pytest.raises(plots.PlotError, match="2 seeds at 4.0 GHz"):
        plots.read_phases(cut(tmp_path, "phases.log",
                              lambda line: not line.startswith("   2  4.0")))
    path = tmp_path / "garbled.log"
    path.write_text((CASES / "phases.log").read_text().replace("  1.98  ", "  1.9x  "))
    with pytest.raises(plots.PlotError):
        plots.read_phases(plots.Log(path))
    with pytest.raises(plots.PlotError):
        plots.read_phases(truncated(tmp_path, "phases.log", 0.6))


def test_acquisition_locks_at_the_model_lock_time():
    params, _ = plots.model_params(None, "tt", MODEL_TT.parent)
    found = plots.acquisition(params, after=10)
    assert found.release_s < found.lock_s
    # the lock edge of the model's sequence at N = 16 from a settled bias on
    # these parameters (estimate.lock with cold=False), 582 cycles
    assert found.lock_s == pytest.approx(582 / 250e6)
    assert found.vctrl[-1] == pytest.approx(found.vctrl[-2], abs=1e-3)


def test_missing_model_parameters(tmp_path):
    with pytest.raises(plots.PlotError, match="model_params.json"):
        plots.model_params(tmp_path, "tt")


def test_crashed_bench_is_refused(tmp_path):
    path = tmp_path / "command.log"
    path.write_text((CASES / "loop.log").read_text().split("agree ")[0]
                    + "Traceback (most recent call last):\n  File \"benches/loopbench.py\", line 150\n"
                    + "ModuleNotFoundError: No module named 'scipy'\n")
    with pytest.raises(plots.PlotError, match="stopped on ModuleNotFoundError"):
        plots.Log(path)
