import json
import sys
from pathlib import Path

import numpy as np
import pytest

import agreement
import measure
import pll
import pumpstart
import rawfile
from model import phasestep
from synthetic import write_raw

VDD = 0.7
VCTRL = 0.23
LEAD = 2e-9


def test_free_ring_before_the_code_ramp():
    time = np.arange(0, 8e-9, 0.5e-12)
    rate = 4e9 * (1 - 200e-6)
    ring = VDD / 2 + 0.3 * np.sin(2 * np.pi * rate * (time - 0.1e-9))
    plot = rawfile.Plot("test", ["time", "v(out_i)", "v(xpll.vctrl)"],
                        np.column_stack([time, ring,
                                         np.full_like(time, VCTRL)]))
    offset, vctrl = agreement.free_ring(plot, VDD, 6e-9)
    assert offset == pytest.approx(-800e3, abs=10e3)
    assert vctrl == pytest.approx(VCTRL)
    with pytest.raises(measure.MeasureError):
        agreement.free_ring(plot, VDD, 2e-9)


def pump_runs(folder, together, late, before=0.05e-15, width=50e-12):
    """Two runs whose charge into vctrl in cycle k is together[k] and late[k],
    each as a pulse at its reference edge, and before the first cycle."""
    first = pumpstart.RAMP_AT + pll.CODE_RAMP + LEAD
    stop = first + pumpstart.CYCLES * pll.PERIOD
    time = np.arange(0, stop + 1e-12, 1e-12)
    edges = first + np.arange(pumpstart.CYCLES) * pll.PERIOD
    reference = np.zeros_like(time)
    pulses = np.zeros_like(time)
    for edge in edges:
        reference[(time >= edge) & (time < edge + pll.PERIOD / 2)] = VDD
        pulses[(time >= edge) & (time < edge + width)] = VDD
    shunt = VCTRL / pumpstart.SHUNTS[0][0]
    for index, charges in enumerate((together, late)):
        current = np.full_like(time, -shunt)
        ramp = (time >= pumpstart.RAMP_AT) & (time < pumpstart.RAMP_AT + 1e-9)
        current[ramp] += before / 1e-9
        for edge, charge in zip(edges, charges):
            current[(time >= edge + 10e-12) & (time < edge + 110e-12)] += charge / 100e-12
        write_raw(folder / f"pumpstart{index}.raw", time,
                  {"v(ref)": reference, "v(up)": pulses, "v(dn)": pulses, "i(vctl)": current})


def test_pump_after_its_code(tmp_path):
    icp, settled = 9e-6, -0.004e-15
    slopes = np.array([6e-6, 8.5e-6] + [icp] * (pumpstart.CYCLES - 2))
    together = np.array([-0.5e-15, -0.07e-15] + [settled] * (pumpstart.CYCLES - 2))
    late = together - slopes * pll.PHASE_ERROR
    pump_runs(tmp_path, together, late)
    found = pumpstart.figures(tmp_path, VDD, VCTRL, pumpstart.SHUNTS[0][0])
    assert found["icp_a"] == pytest.approx(icp, rel=2e-2)
    assert found["reset_s"] == pytest.approx(50e-12, abs=2e-12)
    assert found["mismatch"] == pytest.approx(settled / (icp * found["reset_s"]), rel=2e-2)
    assert found["before_c"] == pytest.approx(0.05e-15, rel=2e-2)
    charge, slope = found["extra"][0]
    assert charge == pytest.approx(-0.5e-15 - settled, rel=2e-2)
    assert slope == pytest.approx(icp - 6e-6, abs=0.15e-6)
    charge, slope = found["extra"][2]
    assert abs(charge) < 1e-18 and abs(slope) < 1e-9


def test_pump_that_has_not_settled(tmp_path):
    together = np.linspace(-0.5e-15, -0.1e-15, pumpstart.CYCLES)
    pump_runs(tmp_path, together, together - 9e-6 * pll.PHASE_ERROR)
    with pytest.raises(measure.MeasureError):
        pumpstart.figures(tmp_path, VDD, VCTRL, pumpstart.SHUNTS[0][0])


def test_both_figures_from_one_response():
    case = json.loads((Path(__file__).resolve().parent / "cases" / "phasestep_ss.json").read_text())
    values = dict(case["step"])
    values["extra"] = tuple(tuple(item) for item in values["extra"])
    figures, modelled = agreement.agreement(phasestep.Step(**values),
                                            np.array(case["transistor_s"]))
    assert figures == pytest.approx({"agree_pct": case["agree_pct"],
                                     "agree_decay_pct": case["agree_decay_pct"]}, abs=0.01)
    assert modelled.size == len(case["transistor_s"])


def saved_folder(folder, cycles):
    lines = [f"loop {100 + 4 * cycle:.3f} ns {40 * 0.7 ** cycle:.2f} ps" for cycle in range(cycles)]
    (folder / "command.log").write_text("\n".join(["band = 5", "icp_code = 34", *lines]) + "\n")


def test_saved_folder_with_a_short_log_fails(tmp_path, monkeypatch):
    saved_folder(tmp_path, agreement.SETTLE)
    monkeypatch.setattr(sys, "argv", ["agreement.py", str(tmp_path), "--corner", "tt",
                                      "--out", str(tmp_path / "out")])
    with pytest.raises(measure.MeasureError, match="too few loop cycles"):
        agreement.main()


def test_saved_folder_without_its_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["agreement.py", str(tmp_path), "--corner", "tt",
                                      "--out", str(tmp_path / "out")])
    with pytest.raises(FileNotFoundError):
        agreement.main()
