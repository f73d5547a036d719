import copy
import ctypes
import json
import os
import re
import sys
import traceback

import cocotb
from cocotb.clock import Clock
from cocotb.task import bridge, resume

import logic_check
from logic_cases import (BAND, CORNERS, CTRL, DIV_N, DRIFT, GAIN, LOCK_LIMIT, MODULI, PERIOD_PS,
                         STATE_BRACKET, STATUS, Bench, CaseFailure, bracket_windows, check,
                         check_counts, corner_params)
from model.timestep import tap_frequencies

OK, ERR_BAND, ERR_TRIM, ERR_LOCK, ERR_POLL, ERR_MODULUS, ERR_BIAS = range(7)
POLLS = 4096
HOLD_CYCLES = 64

ACCESS = ctypes.CFUNCTYPE(ctypes.c_uint16, ctypes.c_void_p, ctypes.c_uint8, ctypes.c_uint8,
                          ctypes.c_uint16)


class Driver(ctypes.Structure):
    _fields_ = [("access", ACCESS), ("context", ctypes.c_void_p)]


def library(path):
    lib = ctypes.CDLL(str(path))
    lib.sauqpll_init.argtypes = [ctypes.POINTER(Driver), ACCESS, ctypes.c_void_p]
    lib.sauqpll_init.restype = None
    lib.sauqpll_lock.argtypes = [ctypes.POINTER(Driver), ctypes.c_uint8, ctypes.c_uint32]
    lib.sauqpll_lock.restype = ctypes.c_int
    return lib


class Platform:
    """The driver's access function on the simulated register bus. The
    driver runs in a bridge thread, and each access is run in simulation
    time by the bench before the call returns."""

    def __init__(self, bench, lib):
        self.bench = bench
        self.lib = lib
        self.accesses = []
        self.failures = []
        self.hook = None
        self.callback = ACCESS(self.access)
        self.driver = Driver()
        lib.sauqpll_init(ctypes.byref(self.driver), self.callback, None)

    def access(self, context, address, write, data):
        # ctypes prints and drops an exception raised in a callback, so it
        # is kept here and raised once the driver has returned
        try:
            return resume(self.transfer)(address, write, data)
        except BaseException:
            self.failures.append(traceback.format_exc(limit=4))
            return 0

    async def transfer(self, address, write, data):
        if write:
            await self.bench.write(address, data)
            value = data
        else:
            value = await self.bench.read(address)
        self.accesses.append((address, bool(write), value))
        if self.hook:
            await self.hook(address, bool(write), value)
        return value

    async def lock(self, n, polls=POLLS):
        self.accesses = []
        call = bridge(lambda: self.lib.sauqpll_lock(ctypes.byref(self.driver), n, polls))
        code = await call()
        if self.failures:
            raise CaseFailure("access function failed: " + self.failures[0])
        return code

    def count(self, address, write):
        return sum(1 for access in self.accesses if access[:2] == (address, write))


async def check_lock(bench, platform, n, notes):
    """The lock that the driver reported, against the bench's own record of
    the sequence since the driver's last restart and the model's table."""
    returned = bench.cycle_count
    start = bench.sequence_start
    check(bench.release_cycle is not None and bench.release_cycle > start,
          f"no release after the restart in cycle {start}")
    locked = logic_check.lock_cycle(bench.driven, bench.release_cycle)
    check(locked is not None and locked <= returned,
          f"driver returned in cycle {returned}, the samples give lock in cycle {locked}")
    check(locked - start < LOCK_LIMIT, f"lock {locked - start} cycles after the restart, limit {LOCK_LIMIT}")
    polls = platform.count(STATUS, False)

    values = await bench.registers()
    check(values["div_n"] == n, f"DIV_N {values['div_n']}")
    params = bench.params
    table, fref = tap_frequencies(params), params["reference_hz"]
    brackets = [(vl[0], vh[0]) for vl, vh in bracket_windows(bench)]
    wrong = logic_check.band_verdict(table, fref, n, values["drift"], values["band"], brackets)
    check(wrong is None, wrong)
    codes = logic_check.code_candidates(table, fref, values["band"], n, values["gain"])
    check(values["icp"] in codes, f"icp {values['icp']}, the table gives {sorted(codes)}")
    check(values["icp"] == logic_check.trim_code(values["gain"], n, values["count_vl"] - values["count_vh"]),
          "icp does not follow from COUNT_VL and COUNT_VH")
    check_counts(bench, values)
    notes.append(f"n {n} band {values['band']} icp {values['icp']} lock {locked - start} cycles "
                 f"after the restart, {polls} polls")

    await bench.cycles(HOLD_CYCLES)
    check(bench.status.locked, f"lost lock within {HOLD_CYCLES} cycles: {bench.status}")
    return values


async def expect_error(bench, platform, n, code, notes, polls=POLLS):
    result = await platform.lock(n, polls)
    notes.append(f"n {n} returned {result} after {platform.count(STATUS, False)} polls")
    check(result == code, f"returned {result}, {code} expected")
    if code in (ERR_BAND, ERR_TRIM, ERR_LOCK, ERR_BIAS):
        status = await bench.read(STATUS)
        error, timeout = (ERR_LOCK, 1) if code == ERR_BIAS else (code, 0)
        check(status >> 4 & 3 == error and status >> 7 & 1 == timeout and not status >> 3 & 1,
              f"STATUS 0x{status:02x}")


# cases

async def case_lock(bench, platform, notes, corner, n):
    bench.new_model(corner_params(corner))
    await bench.reset()
    result = await platform.lock(n)
    check(result == OK, f"returned {result}")
    await check_lock(bench, platform, n, notes)


def unreachable_choice(drift):
    for corner in CORNERS:
        params = corner_params(corner)
        for n in (8, 31):
            bands, unreachable = logic_check.expected_bands(
                tap_frequencies(params), params["reference_hz"], n, drift)
            if unreachable and not bands:
                return corner, params, n
    raise CaseFailure("no corner's table leaves N = 8 or 31 out of reach")


async def case_unreachable(bench, platform, notes):
    await bench.reset()
    corner, params, n = unreachable_choice(await bench.read(DRIFT))
    notes.append(corner)
    bench.new_model(params)
    await bench.reset()
    await expect_error(bench, platform, n, ERR_BAND, notes)


async def case_trim(bench, platform, notes):
    bench.new_model(corner_params("tt"))
    await bench.reset()
    await bench.write(GAIN, 8)
    await expect_error(bench, platform, 16, ERR_TRIM, notes)


async def case_lock_timeout(bench, platform, notes):
    # a detector window of 1 fs a side leaves lock_sample dirty on every comparison
    params = copy.deepcopy(corner_params("tt"))
    params["pfd"]["window_s"] = [-1e-15, 1e-15]
    bench.new_model(params)
    await bench.reset()
    await expect_error(bench, platform, 16, ERR_LOCK, notes)


async def case_bias_timeout(bench, platform, notes):
    # bias_rdy never rises, so the bias wait runs out
    bench.new_model(corner_params("tt"))
    bench.bias_plan = lambda edge: False
    await bench.reset()
    await expect_error(bench, platform, 16, ERR_BIAS, notes)


async def case_poll_timeout(bench, platform, notes):
    bench.new_model(corner_params("tt"))
    await bench.reset()
    await expect_error(bench, platform, 17, ERR_POLL, notes, polls=64)
    check(platform.count(STATUS, False) == 64, "poll count not kept")
    result = await platform.lock(17)
    check(result == OK, f"second call returned {result}")
    await check_lock(bench, platform, 17, notes)


async def case_change_n(bench, platform, notes):
    bench.new_model(corner_params("tt"))
    await bench.reset()
    result = await platform.lock(14)
    check(result == OK, f"returned {result} at n 14")
    await check_lock(bench, platform, 14, notes)

    # a new N while locked, then the same N again through the start bit
    for n, register, other in ((18, DIV_N, CTRL), (18, CTRL, DIV_N)):
        check(bench.status.locked, f"not locked before the call: {bench.status}")
        result = await platform.lock(n)
        check(result == OK, f"returned {result} at n {n}")
        writes = [access for access in platform.accesses if access[1]]
        check(platform.count(register, True) == 1 and platform.count(other, True) == 0,
              f"writes {writes}")
        await check_lock(bench, platform, n, notes)


async def case_reset(bench, platform, notes):
    bench.new_model(corner_params("tt"))
    await bench.reset()
    resets = []

    async def reset_in_bracket(address, write, value):
        if address == STATUS and not write and value & 7 == STATE_BRACKET and not resets:
            resets.append(bench.cycle_count)
            await bench.reset()

    platform.hook = reset_in_bracket
    result = await platform.lock(18)
    platform.hook = None
    check(resets, "the bracket was never read")
    check(result == OK, f"returned {result}")
    writes = platform.count(DIV_N, True)
    check(writes == 2, f"{writes} writes of DIV_N, one before the reset and one after")
    notes.append(f"reset {resets[0]} cycles after the first release, in the bracket")
    await check_lock(bench, platform, 18, notes)


def case_list():
    cases = []
    for corner in CORNERS:
        for n in MODULI:
            cases.append((f"lock_{corner}_n{n}", case_lock, (corner, n)))
    cases += [
        ("unreachable_band", case_unreachable, ()),
        ("trim_low", case_trim, ()),
        ("lock_timeout", case_lock_timeout, ()),
        ("bias_timeout", case_bias_timeout, ()),
        ("poll_timeout", case_poll_timeout, ()),
        ("change_n_locked", case_change_n, ()),
        ("reset_in_calibration", case_reset, ()),
    ]
    return cases


def case_names():
    return [name for name, _, _ in case_list()]


@cocotb.test()
async def bringup_cases(dut):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    pattern = re.compile(os.environ.get("BRINGUP_ONLY", ".*"))
    records = open(os.environ["BRINGUP_RECORDS"], "w")
    bench = Bench(dut, corner_params("tt"))
    lib = library(os.environ["BRINGUP_LIBRARY"])
    for name, function, arguments in case_list():
        if not pattern.fullmatch(name):
            continue
        notes = []
        bench.forced_dirty = set()
        bench.bias_plan = None
        platform = Platform(bench, lib)
        try:
            await function(bench, platform, notes, *arguments)
            passed = True
        except CaseFailure as failure:
            notes.append(str(failure))
            passed = False
        except Exception:
            notes.append(traceback.format_exc(limit=4))
            passed = False
        print(f"{name}: {'pass' if passed else 'FAIL'}; " + "; ".join(notes), file=sys.stderr)
        records.write(json.dumps({"case": name, "passed": passed, "notes": "; ".join(notes)}) + "\n")
        records.flush()
    records.close()
