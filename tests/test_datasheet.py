import shutil
from pathlib import Path

import pytest

import datasheet
import runrecord
import wireload

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
ABOUT = ["--commit", "52417f1",
         "--command", "signoff sim signoff/sauqpll.toml osc pump --corner tt",
         "--machine", "eight cores"]


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    return run


def record_of(tmp_path, run):
    out = tmp_path / "record"
    return runrecord.main([str(run), str(out), *ABOUT]), out


# run records

def test_record_round_trips(tmp_path):
    status, out = record_of(tmp_path, CASES / "run")
    assert status == 0
    for name in ("rows.csv", "figures.csv", "run.txt"):
        assert (out / name).read_text() == (CASES / "record" / name).read_text()
    record = runrecord.read_record(out)
    assert record.run["verdict"] == "SIGNOFF OPEN"
    assert record.row_values("kvco_3p5") == {"tt": [(-10.743, "-10.743", "")]}
    assert record.figure("osc", "tt", "startup_growth_ns", ["tt"]) == "6.65e-01"
    assert record.benches() == {"osc", "pump"}


def test_corner_of_a_doubled_folder():
    corners = ["tt", "ss", "ss_cold"]
    assert runrecord.base_corner("ss_cold_wscale_2.0", corners) == "ss_cold"
    assert runrecord.base_corner("ss_wscale_2.0", corners) == "ss"
    assert runrecord.base_corner("ff", corners) is None


@pytest.mark.parametrize("damage, words", [
    (lambda run: (run / "spec" / "values.csv").unlink(), "missing"),
    (lambda run: (run / "spec" / "values.csv").write_text(""), "empty"),
    (lambda run: (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"),
     "no rows"),
    (lambda run: (run / "spec" / "values.csv").write_text("row,value\nrange_low,2\n"), "header"),
    (lambda run: (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nrange_low,tt,nan,GHz,schematic\n"), "not a number"),
    (lambda run: (run / "spec" / "osc" / "tt" / "command.log").unlink(), "command.log"),
    (lambda run: (run / "spec" / "phases").mkdir(), "no run folder"),
    (lambda run: [shutil.rmtree(run / "spec" / name) for name in ("osc", "pump")],
     "no bench folder"),
    (lambda run: (run / "spec" / "osc" / "tt" / "command.log").write_text("vb = 0.58.6\n"),
     "does not give a number"),
    (lambda run: (run / "spec" / "pump" / "tt" / "command.log").write_text("lsb = 0.25 uA\n"),
     "does not give a number"),
])
def test_damaged_run_fails(tmp_path, capsys, damage, words):
    run = copy_run(tmp_path)
    damage(run)
    status, out = record_of(tmp_path, run)
    assert status == 1
    assert words in capsys.readouterr().err
    assert not (out / "rows.csv").exists()


def test_record_needs_its_run(tmp_path):
    with pytest.raises(SystemExit):
        runrecord.main([str(CASES / "run"), str(tmp_path / "record"), "--commit", "52417f1"])


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "record"
    shutil.copytree(CASES / "record", record)
    (record / "figures.csv").write_text("bench,corner,name,value\nosc,tt,vb,high\n")
    with pytest.raises(runrecord.RecordError, match="not a number"):
        runrecord.read_record(record)


# margins

def test_margin_of_a_min_row():
    row = {"name": "band_overlap", "min": 10}
    assert wireload.margin(row, 12.5) == pytest.approx(2.5)
    assert wireload.margin(row, 9.0) == pytest.approx(-1.0)
    for values in ([(12.5, "12.5", ""), (9.0, "9.0", "")], [(9.0, "9.0", ""), (12.5, "12.5", "")]):
        assert wireload.worst(row, values)[0] == 9.0


def test_margin_of_a_max_row():
    row = {"name": "range_low", "max": 3.5}
    assert wireload.margin(row, 2.0) == pytest.approx(1.5)
    assert wireload.margin(row, 3.6) == pytest.approx(-0.1)
    for values in ([(2.0, "2.0", ""), (3.6, "3.6", "")], [(3.6, "3.6", ""), (2.0, "2.0", "")]):
        assert wireload.worst(row, values)[0] == 3.6


def test_margin_of_a_two_sided_row():
    row = {"name": "kvco_3p5", "min": -14.8, "max": -4.33}
    assert wireload.margin(row, -10.0) == pytest.approx(4.8)
    assert wireload.margin(row, -5.0) == pytest.approx(0.67)
    assert wireload.margin(row, -15.1) == pytest.approx(-0.3)
    assert wireload.margin(row, -4.0) == pytest.approx(-0.33)
    for values in ([(-10.0, "", ""), (-5.0, "", "")], [(-5.0, "", ""), (-10.0, "", "")]):
        assert wireload.worst(row, values)[0] == -5.0
    for values in ([(-15.1, "", ""), (-4.0, "", "")], [(-4.0, "", ""), (-15.1, "", "")]):
        assert wireload.worst(row, values)[0] == -4.0


def test_row_without_bound_has_no_margin():
    row = {"name": "ripple_jitter", "stretch": True}
    assert wireload.margin(row, 7.3) is None
    assert wireload.worst(row, [(0.6, "0.6", ""), (7.3, "7.3", "")])[0] == 0.6


def test_source_from_about():
    assert wireload.source_kind({"name": "a", "about": "x (oscillator bench, schematic "
                                                       "transistors)"}) == "schematic"
    assert wireload.source_kind({"name": "a", "about": "x (model)"}) == "model"
    assert wireload.source_kind({"name": "a", "about": "x (model bench, controller arithmetic "
                                                       "on schematic ring runs)"}) == "model"
    assert wireload.source_kind({"name": "a", "about": "x (RTL simulation)"}) == "RTL"
    with pytest.raises(runrecord.RecordError):
        wireload.source_kind({"name": "a", "about": "no parenthesis"})


# wire-load table

def test_wireload_table(tmp_path):
    out = tmp_path / "wireload.rst"
    status = wireload.main([str(CASES / "nominal"), str(CASES / "doubled"), "--out", str(out),
                            "--root", str(CASES)])
    assert status == 0
    text = out.read_text()
    nominal = CASES / "nominal"
    assert f"generated by ``benches/wireload.py`` from the run records ``{nominal}``" in text
    assert "- range_low at ss_cold: 3.6 GHz against at most 3.5 GHz, margin -0.1" in text
    assert "- kvco_3p5 at tt: -15.1 GHz/V against -14.8 to -4.33 GHz/V, margin -0.3" in text
    assert '"band_overlap","at least 10 %","schematic","tt","45.18","44.0","35.18","34"' in text
    assert '"","","","ss","22.7","21.9","12.7","11.9"' in text
    assert '"Kvco at 3.5 GHz, GHz/V","-10.743 / -15.1","-8.776 / -8.9","-7.002 / -7.1"' in text
    assert '"band for N = 16 (loop bench)","5 / 5","4 / 4","6 / 7"' in text
    assert "- logic_bench: the logic bench simulates no transistors" in text


def drop_lines(path, start):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith(start)))


def test_wireload_takes_a_printed_figure_for_a_dropped_row(tmp_path):
    doubled = tmp_path / "doubled"
    shutil.copytree(CASES / "doubled", doubled)
    drop_lines(doubled / "rows.csv", "bandwidth_low,")
    out = tmp_path / "wireload.rst"
    status = wireload.main([str(CASES / "nominal"), str(doubled), "--out", str(out),
                            "--root", str(CASES)])
    assert status == 0
    assert '"13.4 (log)"' in out.read_text()


def test_wireload_missing_figure_fails(tmp_path, capsys):
    doubled = tmp_path / "doubled"
    shutil.copytree(CASES / "doubled", doubled)
    drop_lines(doubled / "rows.csv", "bandwidth_low,ss ")
    drop_lines(doubled / "figures.csv", "model,ss_wscale_2.0,bw_min_mhz,")
    out = tmp_path / "wireload.rst"
    status = wireload.main([str(CASES / "nominal"), str(doubled), "--out", str(out),
                            "--root", str(CASES)])
    assert status == 1
    assert "bandwidth_low at ss in doubled" in out.read_text()
    assert "figures missing" in capsys.readouterr().err


def test_wireload_refuses_swapped_records(tmp_path, capsys):
    status = wireload.main([str(CASES / "doubled"), str(CASES / "nominal"), "--out",
                            str(tmp_path / "wireload.rst"), "--root", str(CASES)])
    assert status == 1
    assert "wscale=2.0" in capsys.readouterr().err


# datasheet

def project(tmp_path):
    root = tmp_path / "root"
    root.mkdir()
    shutil.copytree(CASES / "signoff", root / "signoff")
    shutil.copytree(ROOT / "spice", root / "spice")
    shutil.copytree(ROOT / "rtl", root / "rtl")
    (root / "doc").mkdir()
    for name in ("README.md", "doc/crossings.rst", "doc/crossings_bias.rst"):
        shutil.copy(ROOT / name, root / name)
    for name in ("nominal", "doubled"):
        shutil.copytree(CASES / name, root / "doc" / "runs" / name)
    return root


def build(root, out):
    return datasheet.main(["--out", str(out), "--root", str(root), "--nominal", "doc/runs/nominal",
                           "--wireload", "doc/runs/doubled"])


def test_datasheet(tmp_path):
    root = project(tmp_path)
    out = root / "doc" / "datasheet.rst"
    assert build(root, out) == 0
    text = out.read_text()
    assert ("generated by ``benches/datasheet.py`` from the run records ``doc/runs/nominal`` and "
            "``doc/runs/doubled``") in text
    assert ('"band_overlap","at least 10 %","45.18","22.7","22.7","12.7 (ss)",'
            '"osc bench, schematic","met"') in text
    assert ('"logic_bench","at most 0","2.0","","","-2 (tt)","logic bench, RTL",'
            '"missed, pending"') in text
    assert "- logic_bench at tt: 2.0 against at most 0, margin -2. Pending: 2 of the 46 cases " \
           "miss (logic bench, held at tt): drift_rising_tt and drift_falling_tt take vctrl " \
           "outside the taps.\n" in text
    assert '"range_low","schematic","1.432 / 1.4","2.208 / 2.19","0.8099 / -0.1"' in text
    assert '"clk","in","1","Reference, 250 MHz"' in text
    assert '"2","GAIN","[15:0] G of the trim","285","read, write"' in text
    assert '"cnt_lsb0 to cnt_lsb2","out","3","Prescaler state"' in text
    assert '"total","3.113","3.085","2.117"' in text
    assert "Power by block was not run" in text
    assert "These plots are absent from doc/ and are not shown: tuning.png" in text
    assert "section biastaps" in text


def test_datasheet_row_not_in_record(tmp_path):
    root = project(tmp_path)
    rows = root / "doc" / "runs" / "nominal" / "rows.csv"
    rows.write_text("".join(line for line in rows.read_text().splitlines(keepends=True)
                            if not line.startswith("bandwidth_low,")))
    out = root / "doc" / "datasheet.rst"
    assert build(root, out) == 0
    text = out.read_text()
    assert ('"bandwidth_low","at least 10 MHz","not run","not run","not run","",'
            '"model bench, model","not run"') in text
    assert "- bandwidth_low at tt, ss, ss_cold" in text


def test_datasheet_power_and_plot(tmp_path):
    root = project(tmp_path)
    (root / "doc" / "runs" / "power-tt").mkdir()
    (root / "doc" / "runs" / "power-tt" / "power.csv").write_text(
        "block,mw\nring,6.0\nbuffers,3.0\nbias,1.0\ntotal,10.0\n")
    (root / "doc" / "runs" / "power-tt" / "run.txt").write_text(
        "Supply power by block at tt.\n\nCommand: make power CORNER=tt\nCommit: 52417f1. The "
        "tree was clean.\n")
    (root / "doc" / "lock.png").write_bytes(b"\x89PNG\r\n")
    out = root / "doc" / "datasheet.rst"
    assert build(root, out) == 0
    text = out.read_text()
    assert '"ring","6","60.0"' in text
    assert "made on commit 52417f1 with ``make power CORNER=tt``" in text
    assert ".. figure:: lock.png" in text
    assert "not shown: tuning.png, phase_noise.png, phases_spread.png, layout.png." in text


def test_datasheet_fails_on_changed_sources(tmp_path, capsys):
    root = project(tmp_path)
    rtl = root / "rtl" / "sauqpll_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("16'd285", "16'd300"))
    assert build(root, root / "doc" / "datasheet.rst") == 1
    assert "GAIN resets to 300" in capsys.readouterr().err
    shutil.copy(ROOT / "rtl" / "sauqpll_ctrl.sv", rtl)
    netlist = root / "spice" / "sauqpll.sp"
    netlist.write_text(netlist.read_text().replace("lock_sample vdd", "lock_sample probe vdd", 1))
    assert build(root, root / "doc" / "datasheet.rst") == 1
    assert "pin probe" in capsys.readouterr().err


def test_datasheet_needs_its_records(tmp_path, capsys):
    root = project(tmp_path)
    shutil.rmtree(root / "doc" / "runs" / "doubled")
    assert build(root, root / "doc" / "datasheet.rst") == 1
    assert "no run record" in capsys.readouterr().err
