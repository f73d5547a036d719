import copy
import json
import os
import re
import sys
import traceback
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

import logic_check
from model.params import load
from model import sequencer
from model.sequencer import BIAS_CYCLES, BIAS_TIMEOUT, HOLD_CYCLES
from model.timestep import Controls, Pll, Ring, tap_frequencies

CORNERS = ("tt", "ss", "ff", "ss_cold", "ss_lowrc")
MODULI = (14, 15, 16, 17, 18)
PERIOD_PS = 4000
LOCK_SAMPLE_PS = 200
LSB_PS = 3800
END_PS = 3900
EDGE_WIDTH_PS = 400

# register addresses
CTRL, DIV_N, GAIN, DRIFT, STATUS, BAND, ICP = range(7)
COUNT_VL, COUNT_VH, LOSSES, LOCK_CYCLES = range(7, 11)
STATE_STOP = 0
STATE_BIAS = 1
STATE_SEARCH = 2
STATE_BRACKET = 3
STATE_LOCK = 6
STATE_HOLD = 7
# the bias wait's first edge after reset release, and the edges that a
# bias_rdy sample takes through its synchroniser to the sequencer
BIAS_FIRST_EDGE = 3
READY_DELAY = 2
# a late rdy, and the span over which it drops
LATE_READY_EDGE = 300
DROP_EDGES = 20

# limits by count of reference cycles
LOCK_LIMIT = 750
WAIT_LIMIT = 4000
LOCK_TIMEOUT = 2000
# the drift is spread over 80 us so that the loop follows it as it would a
# slow change; a faster ramp pushes the phase error out of the lock window
# by itself
DRIFT_CYCLES = 20000
DRIFT_HOLD = 200

# supply and temperature ranges of the drift cases
SUPPLIES = (0.665, 0.735)
TEMPERATURES = (0.0, 105.0)


class CaseFailure(Exception):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


class Status:
    def __init__(self, word):
        self.state = word & 7
        self.locked = bool(word >> 3 & 1)
        self.error = word >> 4 & 3
        self.busy = bool(word >> 6 & 1)
        self.bias_timeout = bool(word >> 7 & 1)

    def __repr__(self):
        return (f"state {self.state} locked {int(self.locked)} error {self.error} busy {int(self.busy)}"
                f" bias timeout {int(self.bias_timeout)}")


class Bench:
    """The controller closed around the time-stepped model, one reference
    cycle a step."""

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.reference_hz = params["reference_hz"]
        self.pll = Pll(params)
        self.cycle_count = 0
        self.read_address = STATUS
        self.status = None
        self.forced_dirty = set()
        self.driven = {}
        self.window_cycles = 0.0
        self.window_wraps = 0
        self.windows = []
        self.gate_was_open = False
        self.lock_sample = None
        # C1's level on the model when cal_en next rises, to start a hold off vm
        self.c1_on_hold = None
        self.reset_release = None
        self.sequence_start = 0
        self.calibrating = True
        self.release_cycle = None
        # bias_rdy against the edge from reset release; None follows the model
        self.bias_plan = None

    def bias_level(self, edge, observation=None):
        if self.bias_plan is not None:
            return int(bool(self.bias_plan(edge)))
        return 1 if observation is None else observation.bias_ready

    def new_model(self, params=None):
        self.params = params or self.params
        self.reference_hz = self.params["reference_hz"]
        self.pll = Pll(self.params)

    async def cycle(self):
        dut = self.dut
        await RisingEdge(dut.clk)
        await ReadOnly()
        out = {name: int(getattr(dut, name).value) for name in (
            "band", "icp", "div_n", "cal_en", "cal_sel", "cnt_gate", "cnt_clr", "reg_rdata")}
        if self.read_address == STATUS:
            self.status = Status(out["reg_rdata"])
        self.cycle_count += 1
        if self.calibrating and not out["cal_en"]:
            self.release_cycle = self.cycle_count
        if out["cal_en"] and not self.calibrating and self.c1_on_hold is not None:
            self.pll.c1 = self.c1_on_hold
            self.c1_on_hold = None
        self.calibrating = bool(out["cal_en"])

        controls = Controls(band=out["band"], icp=out["icp"], div_n=out["div_n"],
                            cal_en=out["cal_en"], cal_sel=out["cal_sel"],
                            cnt_gate=out["cnt_gate"], cnt_clr=out["cnt_clr"])
        observation = self.pll.step(controls)

        # the model's own cycles over each count window, and its count as
        # the prescaler outputs give it
        if out["cnt_gate"]:
            self.window_cycles += observation.frequency_hz / self.reference_hz
            self.window_wraps += len(observation.cnt_clk_edges)
        elif self.gate_was_open:
            count = logic_check.decode_count(self.window_wraps, observation.cnt_lsb)
            self.windows.append((out["cal_sel"], self.window_cycles, count))
        if not out["cnt_gate"]:
            self.window_cycles = 0.0
            self.window_wraps = 0
        self.gate_was_open = bool(out["cnt_gate"])

        dirty = int(observation.lock_sample or self.cycle_count in self.forced_dirty)
        self.driven[self.cycle_count] = dirty
        events = [(LOCK_SAMPLE_PS, "bias_rdy", self.bias_level(self.cycle_count + 1, observation))]
        if dirty != self.lock_sample:
            events.append((LOCK_SAMPLE_PS, "lock_sample", dirty))
            self.lock_sample = dirty
        rises = sorted(min(max(round(edge * 1e12), 1), END_PS - 100) for edge in observation.cnt_clk_edges)
        for index, rise in enumerate(rises):
            following = rises[index + 1] if index + 1 < len(rises) else END_PS
            events.append((rise, "cnt_clk", 1))
            events.append((min(rise + EDGE_WIDTH_PS, (rise + following) // 2), "cnt_clk", 0))
        events.append((LSB_PS, "cnt_lsb", observation.cnt_lsb))
        events.sort(key=lambda event: event[0])
        now = 0
        for at, name, value in events:
            if at > now:
                await Timer(at - now, unit="ps")
                now = at
            getattr(dut, name).value = value
        await Timer(END_PS - now, unit="ps")
        return out, observation

    async def cycles(self, count):
        for _ in range(count):
            await self.cycle()

    async def read(self, address):
        self.dut.reg_addr.value = address
        self.read_address = address
        out, _ = await self.cycle()
        self.dut.reg_addr.value = STATUS
        self.read_address = STATUS
        await self.cycle()
        return out["reg_rdata"]

    async def write(self, address, data):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await self.cycle()
        if address == DIV_N or (address == CTRL and data & 1):
            self.sequence_start = self.cycle_count
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS
        await self.cycle()

    async def reset(self, cycles=3):
        dut = self.dut
        dut.rst_n.value = 0
        dut.bias_rdy.value = self.bias_level(1)
        dut.reg_addr.value = STATUS
        dut.reg_write.value = 0
        dut.reg_wdata.value = 0
        dut.cnt_clk.value = 0
        dut.cnt_lsb.value = 0
        dut.lock_sample.value = 1
        self.lock_sample = 1
        await self.cycles(cycles)
        dut.rst_n.value = 1
        dut.bias_rdy.value = self.bias_level(1)
        self.cycle_count = 0
        self.reset_release = 0
        self.sequence_start = 0
        self.windows = []
        self.driven = {}
        self.c1_on_hold = None
        self.calibrating = True
        self.release_cycle = None

        # the register bus works once the reset synchroniser has released
        await self.cycles(3)

    async def wait_lock(self, limit=WAIT_LIMIT):
        """Cycles until STATUS reads locked or an error, or None at the limit."""
        start = self.cycle_count
        while self.cycle_count - start < limit:
            await self.cycle()
            if self.status and (self.status.locked or self.status.error):
                return self.cycle_count - start
        return None

    async def registers(self):
        values = {}
        for name, address in (("band", BAND), ("icp", ICP), ("count_vl", COUNT_VL),
                              ("count_vh", COUNT_VH), ("losses", LOSSES),
                              ("lock_cycles", LOCK_CYCLES), ("gain", GAIN), ("drift", DRIFT),
                              ("div_n", DIV_N)):
            values[name] = await self.read(address)
        return values


def corner_params(corner):
    directory = Path(os.environ.get("LOGIC_CASES_DIR", "tests/cases"))
    return load(str(directory / f"model_{corner}.json"))


def controller_values(params):
    return params["controller"]["gain"], params["controller"]["drift"]


async def lock_and_check(bench, n, notes, lock_limit=LOCK_LIMIT):
    """Lock at modulus n and check band, code, counts and lock time against
    the model's table, with the GAIN and DRIFT that the registers hold."""
    params = bench.params
    cycles = await bench.wait_lock()
    check(cycles is not None, f"no lock and no error within {WAIT_LIMIT} cycles")
    check(bench.status.locked and bench.status.error == 0, f"ended with {bench.status}")
    check(bench.release_cycle is not None, "locked with no release seen")
    expected = logic_check.lock_cycle(bench.driven, bench.release_cycle)
    check(bench.cycle_count == expected,
          f"STATUS reads locked in cycle {bench.cycle_count}, the samples give {expected}")
    since_start = bench.cycle_count - bench.sequence_start
    cycles = bench.cycle_count - bench.reset_release if bench.reset_release is not None else since_start
    values = await bench.registers()
    gain, drift = values["gain"], values["drift"]
    released = bench.release_cycle - bench.sequence_start if bench.release_cycle else None
    notes.append(f"n {n} band {values['band']} icp {values['icp']} count_vl {values['count_vl']} "
                 f"count_vh {values['count_vh']} release {released} lock {cycles} cycles")

    table, fref = tap_frequencies(params), params["reference_hz"]
    brackets = [(vl[0], vh[0]) for vl, vh in bracket_windows(bench)]
    wrong = logic_check.band_verdict(table, fref, n, drift, values["band"], brackets)
    check(wrong is None, wrong)
    codes = logic_check.code_candidates(table, fref, values["band"], n, gain)
    check(values["icp"] in codes, f"icp {values['icp']}, the table gives {sorted(codes)}")
    check(values["icp"] == logic_check.trim_code(gain, n, values["count_vl"] - values["count_vh"]),
          "icp does not follow from COUNT_VL and COUNT_VH")
    check(cycles < lock_limit, f"lock after {cycles} cycles, limit {lock_limit}")
    # the reset synchroniser and the registered read put the bench 2 to 4 cycles ahead
    check(2 <= since_start - values["lock_cycles"] <= 4,
          f"LOCK_CYCLES {values['lock_cycles']} against {since_start} counted by the bench")
    check_counts(bench, values)
    return values, cycles


def bracket_windows(bench):
    """(cycles, count) at vl and at vh of every bracket since the last
    search, from the model's own cycles and its prescaler outputs."""
    last_search = max((index for index, (select, *_) in enumerate(bench.windows) if select == 1),
                      default=-1)
    windows = bench.windows[last_search + 1:]
    vl = [window[1:] for window in windows if window[0] == 0]
    vh = [window[1:] for window in windows if window[0] == 2]
    return list(zip(vl, vh))


def check_counts(bench, values):
    """COUNT_VL and COUNT_VH against the last bracket: equal to the count
    that the model's cnt_clk edges and cnt_lsb give, and within one of the
    model's own cycles."""
    brackets = bracket_windows(bench)
    check(brackets, "no bracket window seen")
    (cycles_vl, count_vl), (cycles_vh, count_vh) = brackets[-1]
    check(values["count_vl"] == count_vl and values["count_vh"] == count_vh,
          f"COUNT_VL and COUNT_VH {values['count_vl']} and {values['count_vh']}, "
          f"the prescaler outputs give {count_vl} and {count_vh}")
    check(abs(values["count_vl"] - cycles_vl) <= 1,
          f"COUNT_VL {values['count_vl']} against {cycles_vl:.2f} model cycles")
    check(abs(values["count_vh"] - cycles_vh) <= 1,
          f"COUNT_VH {values['count_vh']} against {cycles_vh:.2f} model cycles")


# cases

async def case_lock(bench, notes, corner, n):
    bench.new_model(corner_params(corner))
    await bench.reset()
    if n != 16:
        await bench.write(DIV_N, n)
    await lock_and_check(bench, n, notes)
    await bench.cycles(64)
    check(bench.status.locked, f"lost lock within 64 cycles: {bench.status}")


async def case_unreachable(bench, notes):
    await bench.reset()
    drift = await bench.read(DRIFT)
    for corner in CORNERS:
        params = corner_params(corner)
        for n in (8, 31):
            bands, unreachable = logic_check.expected_bands(
                tap_frequencies(params), params["reference_hz"], n, drift)
            if unreachable and not bands:
                break
        else:
            continue
        break
    else:
        raise CaseFailure("no corner's table leaves N = 8 or 31 out of reach")
    notes.append(f"{corner} n {n}")
    bench.new_model(params)
    await bench.reset()
    await bench.write(DIV_N, n)
    cycles = await bench.wait_lock()
    check(cycles is not None, "no verdict")
    check(bench.status.error == 1 and not bench.status.locked, f"ended with {bench.status}")
    searches = sum(1 for select, *_ in bench.windows if select == 1)
    check(searches == 8, f"{searches} search windows, two band searches give 8")


async def case_bracket_move(bench, notes):
    """A DRIFT that surely moves the band found at vm, with the moved band
    surely accepted, so both brackets run."""
    params = corner_params("tt")
    table, fref = tap_frequencies(params), params["reference_hz"]
    choice = None
    for drift in (32, 48, 64, 80, 96, 112):
        for n in MODULI:
            found = logic_check.search_bands(table, fref, n)
            if len(found) != 1:
                continue
            start = found.pop()
            verdicts = logic_check.bracket_verdicts(table, fref, start, n, drift)
            bands, unreachable = logic_check.expected_bands(table, fref, n, drift)
            if "accept" not in verdicts and len(verdicts) == 1 and len(bands) == 1 and not unreachable:
                choice = (drift, n, start, bands.pop())
                break
        if choice:
            break
    check(choice is not None, "no DRIFT of 32 to 112 surely moves a band at tt")
    drift, n, start, moved = choice
    notes.append(f"DRIFT {drift}, band {start} found at vm, {moved} expected")
    bench.new_model(params)
    await bench.reset()
    await bench.write(DRIFT, drift)
    await bench.write(DIV_N, n)
    await lock_and_check(bench, n, notes)
    brackets = sum(1 for select, *_ in bench.windows if select == 0)
    check(brackets == 2, f"{brackets} bracket windows at vl, a move gives 2")


async def case_trim(bench, notes, gain):
    bench.new_model(corner_params("tt"))
    await bench.reset()
    await bench.write(GAIN, gain)
    cycles = await bench.wait_lock()
    check(cycles is not None, "no verdict")
    check(bench.status.error == 2 and not bench.status.locked, f"ended with {bench.status}")
    values = await bench.registers()
    code = logic_check.trim_code(gain, 16, values["count_vl"] - values["count_vh"])
    notes.append(f"gain {gain} code {code}")
    check(not logic_check.ICP_MIN <= code <= logic_check.ICP_MAX, f"code {code} is in range")


async def case_timeout(bench, notes):
    # a detector window of 1 fs a side leaves lock_sample dirty on every comparison
    params = copy.deepcopy(corner_params("tt"))
    params["pfd"]["window_s"] = [-1e-15, 1e-15]
    bench.new_model(params)
    await bench.reset()
    released = None
    while bench.cycle_count < WAIT_LIMIT:
        out, _ = await bench.cycle()
        if released is None and out["cal_en"] == 0:
            released = bench.cycle_count
        if bench.status and bench.status.error:
            break
    check(released is not None, "the loop was never released")
    waited = bench.cycle_count - released
    notes.append(f"error after {waited} cycles from release")
    check(bench.status.error == 3, f"ended with {bench.status}")
    check(LOCK_TIMEOUT <= waited <= LOCK_TIMEOUT + 3, f"timeout after {waited} cycles")


async def case_counts(bench, notes, corner, n):
    bench.new_model(corner_params(corner))
    await bench.reset()
    await bench.write(DIV_N, n)
    cycles = await bench.wait_lock()
    check(cycles is not None and bench.status.locked, f"no lock: {bench.status}")
    values = await bench.registers()
    check_counts(bench, values)
    notes.append(f"count_vl {values['count_vl']} count_vh {values['count_vh']}, model "
                 + " ".join(f"{window[1]:.2f}" for window in bench.windows[-2:]))


async def case_loss(bench, notes):
    bench.new_model(corner_params("tt"))
    await bench.reset()
    first, _ = await lock_and_check(bench, 16, notes)

    # one dirty sample, and two 16 cycles apart, keep the lock
    now = bench.cycle_count
    bench.forced_dirty = {now + 5, now + 40, now + 56}
    await bench.cycles(80)
    check(bench.status.locked, f"lost lock on samples 16 cycles apart: {bench.status}")
    check(await bench.read(LOSSES) == 0, "LOSSES counted a loss")

    # two within 16 cycles lose it, and the hold comes first
    held, seen_bracket, cycles = await relock(bench)
    check(seen_bracket, "no restart from the bracket")
    check(held == HOLD_CYCLES, f"STATUS read the hold for {held} cycles, not {HOLD_CYCLES}")
    check(bench.status.locked, f"no relock: {bench.status}")
    searches = sum(1 for select, *_ in bench.windows if select == 1)
    check(searches == 0, f"{searches} band search windows after a loss")
    values = await bench.registers()
    notes.append(f"relock {cycles} cycles, band {values['band']}, losses {values['losses']}")
    check(values["losses"] == 1, f"LOSSES {values['losses']}")
    check(abs(values["band"] - first["band"]) <= 1, f"band {values['band']} after {first['band']}")


async def relock(bench):
    """Two dirty samples within the loss window, then cycles until the
    relock or an error; the cycles that STATUS read the hold, and whether
    the bracket was seen."""
    now = bench.cycle_count
    bench.forced_dirty = {now + 5, now + 20}
    bench.windows = []
    held = 0
    seen_bracket = False
    start = bench.cycle_count
    out = None
    while bench.cycle_count - start < WAIT_LIMIT:
        # STATUS reads the state after the previous edge, as do that cycle's outputs
        previous, (out, _) = out, await bench.cycle()
        if bench.status.state == STATE_HOLD:
            held += 1
            check(previous["cal_en"] == 1 and previous["cal_sel"] == 1 and not previous["cnt_gate"],
                  f"cal_en {previous['cal_en']} cal_sel {previous['cal_sel']} in the hold")
        if bench.status.state == STATE_BRACKET:
            seen_bracket = True
        if seen_bracket and (bench.status.locked or bench.status.error):
            break
    return held, seen_bracket, bench.cycle_count - start


async def case_relock_c1(bench, notes, corner, offset, n):
    """A loss of lock with C1 set off vm as the hold starts: the trim code
    of the relock within 2 % of the first calibration's."""
    params = corner_params(corner)
    bench.new_model(params)
    await bench.reset()
    await bench.write(DIV_N, n)
    first, _ = await lock_and_check(bench, n, notes)
    bench.c1_on_hold = params["taps"]["vm"] + offset
    held, seen_bracket, cycles = await relock(bench)
    check(seen_bracket, "no restart from the bracket")
    check(held == HOLD_CYCLES, f"STATUS read the hold for {held} cycles, not {HOLD_CYCLES}")
    check(bench.status.locked, f"no relock: {bench.status}")
    values = await bench.registers()
    notes.append(f"C1 {offset * 1e3:+.0f} mV from vm: relock {cycles} cycles, band "
                 f"{values['band']}, icp {values['icp']} against {first['icp']}, counts "
                 f"{values['count_vh']} to {values['count_vl']} against {first['count_vh']} to "
                 f"{first['count_vl']}")
    check(values["band"] == first["band"], f"band {values['band']} after {first['band']}")
    check(abs(values["icp"] - first["icp"]) <= 0.02 * first["icp"],
          f"icp {values['icp']} against {first['icp']}, more than 2 % apart")


async def case_change_n(bench, notes):
    bench.new_model(corner_params("tt"))
    await bench.reset()
    await lock_and_check(bench, 16, notes)
    for n in (18, 16):
        await bench.write(DIV_N, n)
        bench.windows = []
        await bench.cycle()
        check(bench.status.busy and not bench.status.locked, f"no restart on DIV_N: {bench.status}")
        bench.reset_release = None
        await lock_and_check(bench, n, notes)
        check(await bench.read(DIV_N) == n, "DIV_N lost")


def nearest_tap_modulus(params, drift):
    """The modulus of 14 to 18 whose lock point lies nearest a tap in a band
    that calibration can pick, where drift leaves the least room."""
    ring = Ring(params)
    table, fref = tap_frequencies(params), params["reference_hz"]
    taps = (params["taps"]["vl"], params["taps"]["vh"])
    best = None
    for n in MODULI:
        bands, _ = logic_check.expected_bands(table, fref, n, drift)
        for band in bands:
            vctrl = ring.vctrl_for(band, n * fref)
            if vctrl is None:
                continue
            room = min(abs(vctrl - tap) for tap in taps)
            if best is None or room < best[0]:
                best = (room, n)
    return best[1] if best else 16


async def case_drift(bench, notes, corner, rising):
    params = corner_params(corner)
    slow, fast = logic_check.drift_ends(params, SUPPLIES, TEMPERATURES)
    start, end = (slow, fast) if rising else (fast, slow)
    bench.new_model(params)
    bench.pll.environment(vdd=start[0], temp=start[1])
    await bench.reset()
    n = nearest_tap_modulus(params, await bench.read(DRIFT))
    await bench.write(DIV_N, n)
    cycles = await bench.wait_lock()
    check(cycles is not None and bench.status.locked, f"no lock at {start}: {bench.status}")
    _, observation = await bench.cycle()
    locked_at = observation.vctrl_v
    low, high = params["taps"]["vl"], params["taps"]["vh"]
    widest = (locked_at, locked_at)
    for step in range(1, DRIFT_CYCLES + 1):
        share = step / DRIFT_CYCLES
        bench.pll.environment(vdd=start[0] + share * (end[0] - start[0]),
                              temp=start[1] + share * (end[1] - start[1]))
        _, observation = await bench.cycle()
        widest = (min(widest[0], observation.vctrl_v), max(widest[1], observation.vctrl_v))
        check(bench.status.locked, f"lost lock at cycle {step} of the drift: {bench.status}")
    for _ in range(DRIFT_HOLD):
        _, observation = await bench.cycle()
        widest = (min(widest[0], observation.vctrl_v), max(widest[1], observation.vctrl_v))
    check(bench.status.locked, f"lost lock after the drift: {bench.status}")
    losses = await bench.read(LOSSES)
    notes.append(f"n {n}, {start[0]} V {start[1]:g} C to {end[0]} V {end[1]:g} C: vctrl "
                 f"{locked_at:.4f} to {observation.vctrl_v:.4f} V, taps {low:.4f} to {high:.4f} V")
    check(losses == 0, f"LOSSES {losses}")

    # the bracket left the drift span between the taps
    check(low <= widest[0] and widest[1] <= high,
          f"vctrl spans {widest[0]:.4f} to {widest[1]:.4f} V, outside the taps")


async def case_reset(bench, notes):
    bench.new_model(corner_params("tt"))
    await bench.reset()
    gain = await bench.read(GAIN)
    await bench.write(GAIN, gain + 15)
    await bench.write(DIV_N, 18)
    while bench.cycle_count < WAIT_LIMIT and bench.status.state != STATE_BRACKET:
        await bench.cycle()
    await bench.cycles(20)
    check(bench.status.state == STATE_BRACKET, f"bracket not reached: {bench.status}")

    # reset between two edges: the outputs take their reset values at once
    dut = bench.dut
    await RisingEdge(dut.clk)
    await Timer(1000, unit="ps")
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    await ReadOnly()
    check(int(dut.cal_en.value) == 1 and int(dut.cnt_gate.value) == 0 and int(dut.cnt_clr.value) == 1
          and int(dut.cal_sel.value) == 1 and int(dut.div_n.value) == 16,
          "outputs did not reset before the next edge")
    await RisingEdge(dut.clk)
    bench.new_model()
    await bench.reset()
    values = await bench.registers()
    check(values["gain"] == gain, f"GAIN {values['gain']} after reset, {gain} before")
    check(values["div_n"] == 16, f"DIV_N {values['div_n']} after reset")
    await lock_and_check(bench, 16, notes)


def mirror(params, plan, divide=16, cycles=3000):
    """The model's sequencer on its own copy of the model, with the same
    bias_rdy against the edges from reset release."""
    pll = Pll(params)
    pll.bias_plan = plan
    gain, drift = controller_values(params)
    return sequencer.run(pll, divide, gain, drift, cycles)


async def states_until(bench, last, limit=WAIT_LIMIT):
    """STATUS state of every cycle up to cycle last, with the outputs."""
    seen = {}
    while bench.cycle_count < min(last, limit):
        out, _ = await bench.cycle()
        seen[bench.cycle_count] = (bench.status.state, out)
    return seen


def check_held_at_vm(seen, first, last):
    for cycle in range(first, last + 1):
        out = seen[cycle][1]
        check(out["cal_en"] == 1 and out["cal_sel"] == 1 and not out["cnt_gate"],
              f"cal_en {out['cal_en']} cal_sel {out['cal_sel']} cnt_gate {out['cnt_gate']} in "
              f"cycle {cycle} of the bias wait")


async def case_bias_late(bench, notes):
    """rdy rises 1.2 us after reset release, long after the floor."""
    params = corner_params("tt")
    bench.new_model(params)
    bench.bias_plan = lambda edge: edge >= LATE_READY_EDGE
    await bench.reset()
    # STATUS and the outputs of cycle k show the state after edges k - 1 and k;
    # the reset leaves the bench at cycle 3
    start = LATE_READY_EDGE + READY_DELAY
    seen = await states_until(bench, start + 12)
    check_held_at_vm(seen, BIAS_FIRST_EDGE + 1, start - 1)
    waiting = [cycle for cycle in range(BIAS_FIRST_EDGE + 1, start + 1) if seen[cycle][0] != STATE_BIAS]
    check(not waiting, f"STATUS left the bias wait in cycle {waiting[:1]}, rdy reached the "
                       f"sequencer on edge {start}")
    check(seen[start + 1][0] == STATE_SEARCH, f"STATUS {seen[start + 1][0]} after edge {start}")
    gate = next((cycle for cycle in sorted(seen) if seen[cycle][1]["cnt_gate"]), None)
    check(gate == start + 9, f"first gate in cycle {gate}, the search started on edge {start}")
    model = mirror(params, bench.bias_plan)
    check(model.search_edges == [start], f"the model's search starts on edges {model.search_edges}")
    values, cycles = await lock_and_check(bench, 16, notes,
                                          LOCK_LIMIT + start - (BIAS_FIRST_EDGE + BIAS_CYCLES - 1))
    check(bench.release_cycle == model.release_cycles,
          f"released on edge {bench.release_cycle}, the model on {model.release_cycles}")
    notes.append(f"search from edge {start}, release on edge {bench.release_cycle}, "
                 f"LOCK_CYCLES {values['lock_cycles']}")


async def case_bias_missing(bench, notes):
    """rdy never rises: error 3 with STATUS[7], and a restart once it has."""
    params = corner_params("tt")
    bench.new_model(params)
    bench.bias_plan = lambda edge: False
    await bench.reset()
    last = BIAS_FIRST_EDGE + BIAS_TIMEOUT - 1
    seen = await states_until(bench, last + 40)
    check_held_at_vm(seen, BIAS_FIRST_EDGE + 1, last + 40)
    stopped = next((cycle for cycle in sorted(seen) if seen[cycle][0] != STATE_BIAS
                    and cycle > BIAS_FIRST_EDGE), None)
    check(stopped == last + 1, f"STATUS left the bias wait in cycle {stopped}, the timeout is "
                               f"edge {last}")
    status = bench.status
    check(status.state == STATE_STOP and status.error == 3 and status.bias_timeout
          and not status.busy and not status.locked, f"ended with {status}")
    model = mirror(params, bench.bias_plan)
    check(model.error == 3 and model.bias_timeout and model.events[-1][0] == last,
          f"the model ends with error {model.error} on edge {model.events[-1][0]}")

    # a ready bias does not restart a stopped sequence
    bench.bias_plan = None
    await bench.cycles(40)
    check(bench.status.state == STATE_STOP and bench.status.bias_timeout,
          f"{bench.status} after rdy rose")
    await bench.write(CTRL, 1)
    check(not bench.status.bias_timeout, f"STATUS[7] kept over the restart: {bench.status}")
    bench.reset_release = None
    await lock_and_check(bench, 16, notes)
    notes.append(f"error 3 with STATUS[7] in cycle {stopped}")


async def case_bias_drop(bench, notes):
    """rdy falls for 20 edges while the bracket counts, and again in lock."""
    params = corner_params("tt")
    bench.new_model(params)
    await bench.reset()
    out = None
    while bench.cycle_count < WAIT_LIMIT and not (bench.status.state == STATE_BRACKET
                                                 and out and out["cnt_gate"]):
        out, _ = await bench.cycle()
    check(out["cnt_gate"], f"no bracket window: {bench.status}")
    # this cycle has already driven the sample of the next edge
    drop = bench.cycle_count + 2
    bench.bias_plan = lambda edge: not drop <= edge < drop + DROP_EDGES
    lost = drop + READY_DELAY
    again = lost + BIAS_CYCLES
    seen = await states_until(bench, again + 2)
    check(seen[lost - 1][1]["cnt_gate"] and seen[lost - 1][0] == STATE_BRACKET,
          f"the bracket window was not open up to edge {lost - 1}")
    check_held_at_vm(seen, lost, again - 1)
    check(all(seen[cycle][0] == STATE_BIAS for cycle in range(lost + 1, again + 1)),
          "STATUS did not read the bias wait from the edge after the low sample arrived to "
          f"the floor's end: {[seen[cycle][0] for cycle in range(lost + 1, again + 1)]}")
    check(seen[again + 1][0] == STATE_SEARCH, f"no band search after edge {again}")
    model = mirror(params, bench.bias_plan)
    check(model.search_edges == [BIAS_FIRST_EDGE + BIAS_CYCLES - 1, again],
          f"the model's search starts on edges {model.search_edges}")
    values, _ = await lock_and_check(bench, 16, notes, LOCK_LIMIT + again)
    check(bench.release_cycle == model.release_cycles,
          f"released on edge {bench.release_cycle}, the model on {model.release_cycles}")

    # in lock a drop is left to the loss detector
    dropped = bench.cycle_count + 2
    bench.bias_plan = lambda edge: not dropped <= edge < dropped + DROP_EDGES
    seen = await states_until(bench, dropped + DROP_EDGES + 64)
    check(all(state == STATE_LOCK for state, _ in seen.values()), "lock left while rdy was low")
    check(await bench.read(LOSSES) == 0, "LOSSES counted a loss")
    notes.append(f"rdy low from edge {drop}: bias wait from edge {lost}, search from {again}, "
                 f"release on edge {bench.release_cycle}; in lock from edge {dropped}, kept")


async def case_bias_hold(bench, notes):
    """A loss of lock while rdy is low: the hold, then the bias wait and a
    band search once rdy is back."""
    bench.new_model(corner_params("tt"))
    await bench.reset()
    await lock_and_check(bench, 16, notes)
    now = bench.cycle_count
    bench.forced_dirty = {now + 5, now + 20}
    low = now + 2
    span = HOLD_CYCLES + BIAS_CYCLES + 64
    bench.bias_plan = lambda edge: not low <= edge < low + span
    seen = await states_until(bench, low + span + 40)
    runs = []
    for cycle in sorted(seen):
        state = seen[cycle][0]
        if not runs or runs[-1][0] != state:
            runs.append([state, cycle, 0])
        runs[-1][2] += 1
    states = [state for state, _, _ in runs]
    check(states[:4] == [STATE_LOCK, STATE_HOLD, STATE_BIAS, STATE_SEARCH],
          f"STATUS ran through {states}")
    check(runs[1][2] == HOLD_CYCLES, f"the hold lasted {runs[1][2]} cycles")
    search = runs[3][1]
    check(search == low + span + READY_DELAY + 1,
          f"the search started in cycle {search}, rdy was back on edge {low + span}")
    bench.windows = [window for window in bench.windows if window[0] == 1][-1:]
    cycles = await bench.wait_lock()
    check(cycles is not None and bench.status.locked, f"no relock: {bench.status}")
    notes.append(f"hold from cycle {runs[1][1]}, bias wait from {runs[2][1]}, search from "
                 f"{search}, relock {cycles} cycles later")


async def case_defaults(bench, notes):
    """The reset values of GAIN and DRIFT against the values that every
    corner's parameter file names."""
    await bench.reset()
    gain, drift = await bench.read(GAIN), await bench.read(DRIFT)
    notes.append(f"GAIN {gain} DRIFT {drift}")
    for corner in CORNERS:
        named = controller_values(corner_params(corner))
        check(named == (gain, drift), f"{corner} names GAIN and DRIFT {named}")


def case_list():
    cases = [("register_defaults", case_defaults, ())]
    for corner in CORNERS:
        for n in MODULI:
            cases.append((f"lock_{corner}_n{n}", case_lock, (corner, n)))
    cases += [
        ("unreachable_band", case_unreachable, ()),
        ("bracket_move", case_bracket_move, ()),
        ("trim_low", case_trim, (8,)),
        ("trim_high", case_trim, (0xffff,)),
        ("lock_timeout", case_timeout, ()),
        ("count_known_ss_n14", case_counts, ("ss", 14)),
        ("count_known_ff_n18", case_counts, ("ff", 18)),
        ("loss_and_relock", case_loss, ()),
        # N = 18, where one count either way leaves the band and the code of
        # the tt bracket as they are
        ("relock_c1_low_ss", case_relock_c1, ("ss", -0.085, 18)),
        ("relock_c1_high_tt", case_relock_c1, ("tt", 0.036, 18)),
        ("change_n", case_change_n, ()),
        ("reset_in_sequence", case_reset, ()),
        ("bias_ready_late", case_bias_late, ()),
        ("bias_ready_missing", case_bias_missing, ()),
        ("bias_ready_drop", case_bias_drop, ()),
        ("bias_ready_hold", case_bias_hold, ()),
    ]
    for corner in CORNERS:
        cases.append((f"drift_rising_{corner}", case_drift, (corner, True)))
        cases.append((f"drift_falling_{corner}", case_drift, (corner, False)))
    return cases


def case_names():
    return [name for name, _, _ in case_list()]


@cocotb.test()
async def logic_cases(dut):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    pattern = re.compile(os.environ.get("LOGIC_ONLY", ".*"))
    records = open(os.environ.get("LOGIC_RECORDS", "logic_records.jsonl"), "w")
    bench = Bench(dut, corner_params("tt"))
    for name, function, arguments in case_list():
        if not pattern.fullmatch(name):
            continue
        notes = []
        bench.forced_dirty = set()
        bench.bias_plan = None
        try:
            await function(bench, notes, *arguments)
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
