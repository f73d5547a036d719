import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings

MET = """biastaps ss cscale=0.8 rscale=0.8 temp=0.0 vdd=0.665: vb=0.62052, vl_margin_v=0.025808
row tap_low_compliance, met on the schematic: 0.025808 V (at least 0) at ss cscale=0.8 rscale=0.8 temp=0.0 vdd=0.665
Not a sign-off. Schematic of bias, mro_cell, clkbuf; runs in build/crossings/biastaps/x/spec
"""

MISSED = MET + """row vb_ring_shift, missed on the schematic: 2.48375 mV (at most 2) at ss cscale=0.8 rscale=0.8 temp=0.0 vdd=0.665
"""

CRASHED = """biastaps ss cscale=0.8 rscale=0.8 temp=0.0 vdd=0.665: the command of bench biastaps exited with 1: the ring did not start; see command.log
row vb_ring_shift, not measured: 1 of 1 runs gave no value
"""


def case():
    return crossings.Case("biastaps", "ss", 0, 0.665, 0.8, 0.8)


def test_sweep_holds_every_crossing_once():
    cases = crossings.all_cases(["biastaps"])
    names = [item.name for item in cases]
    assert len(names) == len(set(names)) == 3 * 2 * 2 * 2 + 2 * 2 * 2
    assert "tt_t105_v665_r0.8_c1.2" in names and "tt_t0_v735_r1.2_c0.8" in names
    assert "ss_t0_v665_r0.8_c1.2" not in names


def test_command_sets_every_crossing():
    command = case().command(Path("out"))
    assert command[:6] == ["signoff", "sim", crossings.CONFIG, "biastaps", "--corner", "ss"]
    for setting in ("temp=0", "vdd=0.665", "rscale=0.8", "cscale=0.8"):
        assert command[command.index(setting) - 1] == "--at"


def test_met_rows_are_not_listed():
    item = case()
    crossings.parse(item, MET)
    assert item.figures == {"vb": "0.62052", "vl_margin_v": "0.025808"}
    assert crossings.missed(item) == [] and item.failure is None


def test_missed_row_is_copied_as_signoff_printed_it():
    item = case()
    crossings.parse(item, MISSED)
    assert crossings.missed(item) == [MISSED.splitlines()[-1][4:]]
    text = crossings.document([item], ["biastaps"], "commit abc1234")
    assert "vb_ring_shift, missed on the schematic: 2.48375 mV (at most 2)" in text
    assert '"0.62052"' in text


def test_crashed_bench_is_a_failure():
    item = case()
    crossings.parse(item, CRASHED)
    assert item.figures == {}
    assert "the ring did not start" in item.failure
    assert "not measured" in crossings.missed(item)[0]
    text = crossings.document([item], ["biastaps"], "commit abc1234")
    assert "failed" in text and "the ring did not start" in text


def test_reuse_reads_the_earlier_log(tmp_path, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("a reused case must not run again")

    item = case()
    (tmp_path / "biastaps").mkdir()
    (tmp_path / "biastaps" / f"{item.name}.log").write_text(MISSED)
    (tmp_path / "biastaps" / f"{item.name}.exit").write_text("1\n")
    monkeypatch.setattr(crossings.subprocess, "run", no_run)
    crossings.run(item, tmp_path, reuse=True)
    assert item.failure is None
    assert len(crossings.missed(item)) == 1
    assert item.reused
    text = crossings.document([item], ["biastaps"], "commit abc1234")
    assert "1 of the cases were taken from an earlier run" in text


def test_reuse_without_an_exit_code_runs_again(tmp_path, monkeypatch):
    class Result:
        stdout, stderr, returncode = MET, "", 0

    calls = []
    item = case()
    (tmp_path / "biastaps").mkdir()
    (tmp_path / "biastaps" / f"{item.name}.log").write_text(MISSED)
    monkeypatch.setattr(crossings.subprocess, "run", lambda *a, **k: calls.append(a) or Result())
    crossings.run(item, tmp_path, reuse=True)
    assert len(calls) == 1
    assert crossings.missed(item) == []


def test_finished_needs_log_and_exit_code(tmp_path):
    item = case()
    (tmp_path / "biastaps").mkdir()
    assert not item.finished(tmp_path)
    (tmp_path / "biastaps" / f"{item.name}.log").write_text(MET)
    assert not item.finished(tmp_path)
    (tmp_path / "biastaps" / f"{item.name}.exit").write_text("0\n")
    assert item.finished(tmp_path)


SHORTENED = """biastaps ss cscale=0.8 rscale=0.8 temp=0.0 vdd=0.665: vb=0.62052, vl_margin_v=0.025808 and 2 more
row tap_low_compliance, met on the schematic: 0.025808 V (at least 0) at ss cscale=0.8 rscale=0.8 temp=0.0 vdd=0.665
"""


def bench_log(folder, text):
    log = folder / "spec" / "biastaps" / "ss_cscale_0.8" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_shortened_line_takes_the_rest_from_the_bench_log(tmp_path):
    item = case()
    bench_log(tmp_path / "biastaps" / item.name,
              "vb = 0.62052\nseed_ring_current_pct = 9.25\nseed_vb_sigma_mv = 2.67\nbench: 60 s\n")
    (tmp_path / "biastaps" / f"{item.name}.log").write_text(SHORTENED)
    (tmp_path / "biastaps" / f"{item.name}.exit").write_text("0\n")
    crossings.run(item, tmp_path, reuse=True)
    assert item.failure is None
    assert list(item.figures) == ["vb", "vl_margin_v", "seed_ring_current_pct",
                                  "seed_vb_sigma_mv"]


def test_shortened_line_without_its_figures_fails(tmp_path):
    item = case()
    bench_log(tmp_path / "biastaps" / item.name, "vb = 0.62052\nseed_ring_current_pct = 9.25\n")
    (tmp_path / "biastaps" / f"{item.name}.log").write_text(SHORTENED)
    (tmp_path / "biastaps" / f"{item.name}.exit").write_text("0\n")
    crossings.run(item, tmp_path, reuse=True)
    assert "left out 2 figures" in item.failure
