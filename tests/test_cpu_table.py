import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cpu_table


def bench_log(root, *parts, seconds):
    log = root.joinpath(*parts, "command.log")
    log.parent.mkdir(parents=True)
    log.write_text(f"osc = 1\nbench: {seconds} s\nbench cpu: {seconds} s\n")


def test_minutes_by_bench_and_corner(tmp_path):
    bench_log(tmp_path, "spec", "osc", "tt", seconds=300)
    bench_log(tmp_path, "spec", "osc", "ss", seconds=420)
    bench_log(tmp_path, "spec", "loop", "tt", seconds=900)
    found = cpu_table.bench_seconds(tmp_path)
    assert found == {("osc", None): {"tt": 300, "ss": 420}, ("loop", None): {"tt": 900}}
    text = cpu_table.table(found)
    assert "| osc | 12.0 | 7.0 (ss) |" in text
    assert "| all benches | 27.0 | |" in text


def test_fault_rerun_is_a_row_of_its_own(tmp_path):
    bench_log(tmp_path, "spec", "divider", "tt", seconds=60)
    bench_log(tmp_path, "faults", "divider_n4_polarity", "run", "spec", "divider", "tt",
              seconds=66)
    found = cpu_table.bench_seconds(tmp_path)
    assert found[("divider", "divider_n4_polarity")] == {"tt": 66}
    assert "| divider, rerun for the planted fault divider_n4_polarity | 1.1 |" in \
        cpu_table.table(found)


def test_log_without_a_cpu_line_is_left_out(tmp_path):
    log = tmp_path / "spec" / "osc" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("osc bench failed: no operating point\n")
    assert cpu_table.bench_seconds(tmp_path) == {}


def test_cpu_line_outside_a_bench_folder_is_refused(tmp_path):
    (tmp_path / "command.log").write_text("bench cpu: 5 s\n")
    with pytest.raises(SystemExit):
        cpu_table.bench_seconds(tmp_path)
