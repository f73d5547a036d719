"""The controller's sequence, cycle by cycle, driving the time-stepped model."""

from collections import deque
from dataclasses import dataclass, field, replace

from model.timestep import Controls

BIAS_CYCLES = 25
SEARCH_SETTLE, SEARCH_WINDOW = 8, 16
BRACKET_SETTLE, BRACKET_WINDOW = 8, 32
# the done flag of a count window passes two flops before the read
DONE_SYNC = 2
LOCK_CLEAN = 32
LOCK_TIMEOUT = 2000
LOSS_DIRTY, LOSS_SPAN = 2, 16
ICP_RANGE = (16, 127)
SEARCH_BITS = (8, 4, 2, 1)
BANDS = 16

# cal_sel: bit 0 picks vm, else bit 1 picks vh over vl
SELECT = {"vl": 0, "vm": 1, "vh": 2}

NO_ERROR, UNREACHABLE, TRIM_RANGE, LOCK_TIMEOUT_ERROR = 0, 1, 2, 3

# Reset values of the GAIN and DRIFT registers. GAIN aims the crossover at
# 9 MHz with the taps, R1 and pump LSB of tt (285.2). DRIFT sits 6 under 46,
# the largest value with which every modulus still brackets at ff, to leave
# about three counts for the spread of the counts themselves (model bench,
# make params on commit 1a5a7de).
GAIN = 285
DRIFT = 40


@dataclass
class Result:
    divide: int
    band: int = 0
    icp: int = 0
    count_vl: int = 0
    count_vh: int = 0
    error: int = NO_ERROR
    locked: bool = False
    lock_cycles: int = 0
    release_cycles: int = 0
    losses: int = 0
    cycles: int = 0
    events: list = field(default_factory=list)


def ideal_gain(crossover, window, reference_hz, span, r1, lsb):
    """G that puts the crossover at crossover for a tap span (V), R1 and
    pump LSB: 2 pi fc window (vh - vl) / (fref R1 LSB)."""
    return 2 * 3.141592653589793 * crossover * window * span / (reference_hz * r1 * lsb)


def margin(count_vl, count_vh, drift):
    return (count_vl - count_vh) * drift // 256


def accepted(count_vl, count_vh, target, drift):
    room = margin(count_vl, count_vh, drift)
    return count_vh + room <= target <= count_vl - room


def trim(gain, divide, count_vl, count_vh):
    """icp = round(G N / (count_vl - count_vh)), halves rounded up; None when
    the counts do not fall from vl to vh."""
    span = count_vl - count_vh
    if span <= 0:
        return None
    return (2 * gain * divide + span) // (2 * span)


def sequence(divide, gain, drift, result):
    """Generator of the controls of each reference cycle; each yield gets the
    observation of that cycle back. Fills result as it goes."""
    base = Controls(band=0, icp=0, div_n=divide, cal_en=1, cal_sel=SELECT["vm"])
    cycle = 0
    # lock_sample through two flops: the oldest entry is the one used
    synchroniser = deque([0, 0], maxlen=2)

    def note(text):
        result.events.append((cycle, text))

    def tick(controls):
        nonlocal cycle
        observation = yield controls
        cycle += 1
        sample = synchroniser[0]
        synchroniser.append(observation.lock_sample)
        return observation, sample

    def hold(controls, cycles):
        observation = None
        for _ in range(cycles):
            observation, _ = yield from tick(controls)
        return observation

    def count(controls, settle, window):
        # the clear goes out in the last settle cycle, with the gate low
        yield from hold(controls, settle - 1)
        yield from hold(replace(controls, cnt_clr=1), 1)
        wraps = 0
        for _ in range(window):
            observation, _ = yield from tick(replace(controls, cnt_gate=1))
            wraps += len(observation.cnt_clk_edges)
        observation = yield from hold(controls, DONE_SYNC)
        return 8 * wraps + observation.cnt_lsb

    def search():
        band = 0
        for bit in SEARCH_BITS:
            trial = band | bit
            found = yield from count(replace(base, band=trial, cal_sel=SELECT["vm"]),
                                     SEARCH_SETTLE, SEARCH_WINDOW)
            if found >= SEARCH_WINDOW * divide:
                band = trial
        note(f"band search: band {band}")
        return band

    def bracket(band):
        target = BRACKET_WINDOW * divide
        for attempt in range(2):
            count_vl = yield from count(replace(base, band=band, cal_sel=SELECT["vl"]),
                                        BRACKET_SETTLE, BRACKET_WINDOW)
            count_vh = yield from count(replace(base, band=band, cal_sel=SELECT["vh"]),
                                        BRACKET_SETTLE, BRACKET_WINDOW)
            result.count_vl, result.count_vh = count_vl, count_vh
            note(f"bracket band {band}: {count_vh} to {count_vl} against {target}")
            if accepted(count_vl, count_vh, target, drift):
                return band
            moved = band + 1 if target < count_vh + margin(count_vl, count_vh, drift) \
                else band - 1
            if attempt == 1 or not 0 <= moved < BANDS:
                return None
            band = moved
        return None

    def calibrate(band):
        """Bracket from band, else a second band search with its bracket."""
        chosen = yield from bracket(band)
        if chosen is None:
            band = yield from search()
            chosen = yield from bracket(band)
        return chosen

    def acquire():
        """Release and count clean samples; returns True on lock."""
        controls = replace(base, band=result.band, icp=result.icp, cal_en=0)
        clean = 0
        for _ in range(LOCK_TIMEOUT):
            _, sample = yield from tick(controls)
            clean = 0 if sample else clean + 1
            if clean >= LOCK_CLEAN:
                return True
        return False

    def watch():
        """In lock; returns on a loss of lock."""
        controls = replace(base, band=result.band, icp=result.icp, cal_en=0)
        dirty = deque()
        while True:
            _, sample = yield from tick(controls)
            if sample:
                dirty.append(cycle)
            while dirty and dirty[0] <= cycle - LOSS_SPAN:
                dirty.popleft()
            if len(dirty) >= LOSS_DIRTY:
                return

    yield from hold(base, BIAS_CYCLES)
    band = yield from search()
    while True:
        band = yield from calibrate(band)
        if band is None:
            result.error = UNREACHABLE
            note("error: unreachable band")
            break
        result.band = band
        icp = trim(gain, divide, result.count_vl, result.count_vh)
        yield from hold(replace(base, band=band, cal_sel=SELECT["vm"]), 1)
        if icp is None or not ICP_RANGE[0] <= icp <= ICP_RANGE[1]:
            result.error = TRIM_RANGE
            note(f"error: trim code {icp} out of range")
            break
        result.icp = icp
        result.release_cycles = cycle
        note(f"release, icp {icp}")
        locked = yield from acquire()
        if not locked:
            result.error = LOCK_TIMEOUT_ERROR
            note("error: lock timeout")
            break
        result.locked = True
        result.lock_cycles = cycle
        note("locked")
        yield from watch()
        result.locked = False
        result.losses += 1
        note("loss of lock")
    # stopped: calibration state, pump off
    while True:
        yield replace(base, band=result.band)


def run(pll, divide, gain, drift, cycles, stop_at_lock=True, hold_cycles=0):
    """Run the sequence on a Pll from reset release for at most cycles
    reference cycles; returns the Result. With stop_at_lock, the run stops
    hold_cycles after the first lock."""
    result = Result(divide=divide)
    generator = sequence(divide, gain, drift, result)
    controls = next(generator)
    locked_at = None
    for index in range(cycles):
        observation = pll.step(controls)
        result.cycles = index + 1
        if result.error:
            break
        controls = generator.send(observation)
        if result.locked and locked_at is None:
            locked_at = index
        if stop_at_lock and locked_at is not None and index - locked_at >= hold_cycles:
            break
        if result.error:
            break
    return result
