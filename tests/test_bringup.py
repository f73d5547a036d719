import ctypes
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "bringup", ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import bringup_cases  # noqa: E402
import logic_cases  # noqa: E402
import logic_check  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
HEADER = ROOT / "bringup" / "sauqpll_bringup.h"


def build_library(folder):
    subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT), "bringup-lib",
                    f"BRINGUP_OUT={folder}"], check=True)
    return folder / "libsauqpll_bringup.so"


def run_folder(tmp_path_factory, name):
    # BRINGUP_DIR keeps the run's library, logs and records for the record
    kept = os.environ.get("BRINGUP_DIR")
    if not kept:
        return tmp_path_factory.mktemp(name)
    folder = Path(kept).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


@pytest.fixture(scope="module")
def library_path(tmp_path_factory):
    return build_library(run_folder(tmp_path_factory, "lib"))


@pytest.fixture(scope="module")
def records(library_path, tmp_path_factory):
    from cocotb_tools.runner import get_runner

    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"missing tool: {tool}"
    build = run_folder(tmp_path_factory, "sim")
    records = build / "records.jsonl"
    records.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="sauqpll_ctrl", build_args=["-g2012"],
                 build_dir=build / "build", timescale=("1ns", "1ps"), always=True,
                 log_file=build / "build.log")

    # the runner stops the process itself when the simulator fails
    try:
        runner.test(test_module="bringup_cases", hdl_toplevel="sauqpll_ctrl", build_dir=build / "build",
                    test_dir=build, log_file=build / "sim.log",
                    extra_env={"BRINGUP_RECORDS": str(records), "BRINGUP_LIBRARY": str(library_path),
                               "LOGIC_CASES_DIR": str(ROOT / "tests" / "cases")})
    except SystemExit as stop:
        pytest.fail(f"the simulator stopped with code {stop.code}, see {build / 'sim.log'}")
    assert records.exists(), f"no case records, see {build / 'sim.log'}"
    return logic_check.read_records(records.read_text(), bringup_cases.case_names())


@pytest.mark.parametrize("case", bringup_cases.case_names())
def test_case(records, case):
    assert records[case]["passed"], records[case]["notes"]


# the driver against a register block written in Python, outside the simulator

class Registers:
    def __init__(self, status):
        self.status = status
        self.values = {logic_cases.DIV_N: 16}
        self.accesses = []
        self.callback = bringup_cases.ACCESS(self.access)

    def access(self, context, address, write, data):
        self.accesses.append((address, bool(write), data))
        if write:
            self.values[address] = data
            return 0
        if address == logic_cases.STATUS:
            return self.status(self)
        return self.values.get(address, 0)

    def lock(self, lib, n, polls=bringup_cases.POLLS):
        driver = bringup_cases.Driver()
        lib.sauqpll_init(ctypes.byref(driver), self.callback, None)
        return lib.sauqpll_lock(ctypes.byref(driver), n, polls)

    def polls(self):
        return sum(1 for address, write, _ in self.accesses if address == logic_cases.STATUS and not write)


@pytest.fixture(scope="module")
def lib(library_path):
    return bringup_cases.library(library_path)


def test_header_matches_registers_and_codes():
    text = HEADER.read_text()
    names = dict(re.findall(r"SAUQPLL_(\w+) = (\d+)", text))
    for name in ("CTRL", "DIV_N", "GAIN", "DRIFT", "STATUS", "BAND", "ICP", "COUNT_VL",
                 "COUNT_VH", "LOSSES", "LOCK_CYCLES"):
        assert int(names[name]) == getattr(logic_cases, name)
    codes = ("OK", "ERR_BAND", "ERR_TRIM", "ERR_LOCK", "ERR_POLL", "ERR_MODULUS", "ERR_BIAS")
    assert [int(names[name]) for name in codes] == [getattr(bringup_cases, name) for name in codes]
    polls = re.search(r"#define SAUQPLL_POLLS (\d+)u", text)
    assert polls and int(polls.group(1)) == bringup_cases.POLLS


@pytest.mark.parametrize("n", [0, 7, 32, 255])
def test_modulus_outside_register(lib, n):
    registers = Registers(lambda block: 0x08)
    assert registers.lock(lib, n) == bringup_cases.ERR_MODULUS
    assert registers.accesses == []


def test_status_in_reset_is_no_verdict(lib):
    # reg_rdata reads 0 while the controller is held in reset
    registers = Registers(lambda block: 0)
    assert registers.lock(lib, 16, polls=100) == bringup_cases.ERR_POLL
    assert registers.polls() == 100


def test_start_bit_when_n_is_in_place(lib):
    registers = Registers(lambda block: 0x0e)
    assert registers.lock(lib, 16) == bringup_cases.OK
    assert [access for access in registers.accesses if access[1]] == [(logic_cases.CTRL, True, 1)]


@pytest.mark.parametrize("error", [1, 2, 3])
def test_controller_error_passed_on(lib, error):
    registers = Registers(lambda block: error << 4)
    assert registers.lock(lib, 17) == error
    assert registers.polls() == 1


def test_bias_timeout_told_from_lock_timeout(lib):
    registers = Registers(lambda block: 0x80 | 3 << 4)
    assert registers.lock(lib, 17) == bringup_cases.ERR_BIAS
    assert registers.polls() == 1
    # STATUS[7] goes only with error 3
    registers = Registers(lambda block: 0x80 | 1 << 4)
    assert registers.lock(lib, 17) == bringup_cases.ERR_BAND


def test_verdict_after_reset_programs_n_again(lib):
    # a reset before the first verdict leaves DIV_N at its reset value
    def status(block):
        if block.polls() == 2:
            block.values[logic_cases.DIV_N] = 16
        return 0x0e if block.polls() in (2, 4) else 0x42

    registers = Registers(status)
    assert registers.lock(lib, 18) == bringup_cases.OK
    writes = [access for access in registers.accesses if access[1]]
    assert writes == [(logic_cases.DIV_N, True, 18)] * 2
    assert registers.polls() == 4
