"""The controller's sequence, cycle by cycle, driving the time-stepped model."""

from collections import deque
from dataclasses import dataclass, field, replace

from model.timestep import Controls

# reset synchroniser: the first two edges after rst_n rises leave the
# outputs at their reset values
SYNC_CYCLES = 2
BIAS_CYCLES = 200
# the bias wait stops with error 3 when bias_rdy has not risen by then
BIAS_TIMEOUT = 1000
# cal_en high at vm before the bracket that follows a loss, so that C1 has
# come back to vm through the tap ladder
HOLD_CYCLES = 128
SETTLE_CYCLES = 8
SEARCH_WINDOW, BRACKET_WINDOW = 16, 32
# the gate's closing passes two flops, so the count is read on the third edge
READ_CYCLES = 3
# one edge to start the divider, 22 quotient bits and one edge for its done
DIVIDE_CYCLES = 24
LOCK_CLEAN = 32
LOCK_TIMEOUT = 2000
LOSS_SPAN = 16
ICP_RANGE = (16, 127)
SEARCH_BITS = (8, 4, 2, 1)
BANDS = 16

# cal_sel: bit 0 picks vm, else bit 1 picks vh over vl
SELECT = {"vl": 0, "vm": 1, "vh": 2}

NO_ERROR, UNREACHABLE, TRIM_RANGE, LOCK_TIMEOUT_ERROR = 0, 1, 2, 3

# Reset values of the GAIN and DRIFT registers. GAIN aims the crossover at
# 9 MHz with the taps, R1 and pump LSB of tt (285.2). With DRIFT at 40 every
# modulus brackets on every seeded die at the five corners; the nominal die
# brackets every modulus up to 59, at ss, the least of the corners (model
# bench on the 48 fF bank).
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
    # reference edges from reset release: the release of the loop and the
    # last declared lock
    release_cycles: int = 0
    lock_edge: int = 0
    # LOCK_CYCLES as the controller counts it, from the start of the sequence
    # or of its restart
    lock_cycles: int = 0
    losses: int = 0
    cycles: int = 0
    # error 3 came from the bias wait, STATUS[7]
    bias_timeout: bool = False
    # edges on which the band search started after a bias wait
    search_edges: list = field(default_factory=list)
    # largest distance of vctrl from its tap's settled level at the end of
    # a cycle with the count gate open
    tap_error_v: float = 0.0
    events: list = field(default_factory=list)


class BiasLost(Exception):
    """bias_rdy read low while the counts or the trim ran."""


def ideal_gain(crossover, window, reference_hz, span, r1, lsb):
    """G that puts the crossover at crossover for a tap span (V), R1 and
    pump LSB: 2 pi fc window (vh - vl) / (fref R1 LSB)."""
    return 2 * 3.141592653589793 * crossover * window * span / (reference_hz * r1 * lsb)


def margin(count_vl, count_vh, drift):
    return max(count_vl - count_vh, 0) * drift // 256


def accepted(count_vl, count_vh, target, drift):
    room = margin(count_vl, count_vh, drift)
    return count_vl > count_vh and count_vh + room <= target <= count_vl - room


def trim(gain, divide, count_vl, count_vh):
    """icp = round(G N / (count_vl - count_vh)), halves rounded up; None when
    the counts do not fall from vl to vh."""
    span = count_vl - count_vh
    if span <= 0:
        return None
    return (2 * gain * divide + span) // (2 * span)


def sequence(divide, gain, drift, result):
    """Generator of the controls of each reference cycle from reset release,
    the outputs after each edge as the controller gives them; each yield gets
    the observation of that cycle back. Fills result as it goes."""
    base = Controls(band=0, icp=0, div_n=divide, cal_en=1, cal_sel=SELECT["vm"], cnt_clr=1)
    # the edge whose outputs are yielded next, counted from reset release
    edge = 1
    # edge after which the controller's sequence counter restarted
    started = SYNC_CYCLES
    # lock_sample of the last three cycles; the synchroniser resets dirty
    samples = deque([1, 1, 1], maxlen=3)
    # bias_rdy at the last three edges; its synchroniser resets low and
    # takes its first sample on edge 3
    readies = deque([0, 0, 0], maxlen=3)
    # search, bracket and trim give up on a bias that is no longer ready
    watching = False
    last = base

    def note(text):
        result.events.append((edge, text))

    def tick(controls):
        nonlocal edge, last
        last = controls
        observation = yield controls
        samples.append(observation.lock_sample)
        readies.append(observation.bias_ready if edge >= SYNC_CYCLES else 0)
        edge += 1
        if watching and not readies[0]:
            raise BiasLost
        return observation

    def hold(controls, cycles):
        observation = None
        for _ in range(cycles):
            observation = yield from tick(controls)
        return observation

    def count(controls, window):
        # the edge that starts a window sets the band and tap, and the window
        # logic takes the start an edge later, so cnt_clr stays high for two
        # cycles and the tap settles for one cycle more than the settle count
        yield from hold(replace(controls, cnt_clr=1), 2)
        yield from hold(replace(controls, cnt_clr=0), SETTLE_CYCLES - 1)
        wraps = 0
        for _ in range(window):
            observation = yield from tick(replace(controls, cnt_gate=1, cnt_clr=0))
            wraps += len(observation.cnt_clk_edges)
        observation = yield from hold(replace(controls, cnt_clr=0), READ_CYCLES)
        found = 8 * wraps + observation.cnt_lsb
        # cnt_clr rises with the read, and the sequencer acts an edge later
        yield from hold(replace(controls, cnt_clr=1), 1)
        return found

    def search(band_held):
        band = 0
        for bit in SEARCH_BITS:
            trial = band | bit
            found = yield from count(replace(band_held, band=trial, cal_sel=SELECT["vm"]),
                                     SEARCH_WINDOW)
            if found >= SEARCH_WINDOW * divide:
                band = trial
        note(f"band search: band {band}")
        return band

    def bracket(band, held):
        target = BRACKET_WINDOW * divide
        for attempt in range(2):
            count_vl = yield from count(replace(held, band=band, cal_sel=SELECT["vl"]),
                                        BRACKET_WINDOW)
            count_vh = yield from count(replace(held, band=band, cal_sel=SELECT["vh"]),
                                        BRACKET_WINDOW)
            result.count_vl, result.count_vh = count_vl, count_vh
            # the counts are stored with the tap back at vm, the verdict an edge later
            yield from hold(replace(held, band=band, cal_sel=SELECT["vm"]), 1)
            note(f"bracket band {band}: {count_vh} to {count_vl} against {target}")
            if accepted(count_vl, count_vh, target, drift):
                return band
            moved = band + 1 if target < count_vh + margin(count_vl, count_vh, drift) \
                else band - 1
            if attempt == 1 or not 0 <= moved < BANDS:
                return None
            band = moved
        return None

    def calibrate(band, held):
        """Bracket from band, else a second band search with its bracket."""
        chosen = yield from bracket(band, held)
        if chosen is None:
            band = yield from search(held)
            chosen = yield from bracket(band, held)
        return chosen, band

    def bias_wait(controls, timer):
        """Edges of the bias wait from timer counts of its floor; True on
        the edge that starts the search, False on the timeout's."""
        for waited in range(BIAS_TIMEOUT):
            if timer == BIAS_CYCLES - 1 and readies[0]:
                return True
            if waited == BIAS_TIMEOUT - 1:
                return False
            timer = min(timer + 1, BIAS_CYCLES - 1)
            yield from tick(controls)
        return False

    def acquire(controls):
        """Count clean synchronised samples from the release; True on lock."""
        clean = 0
        for _ in range(LOCK_TIMEOUT):
            yield from tick(controls)
            dirty = samples[0]
            if not dirty and clean == LOCK_CLEAN - 1:
                return True
            clean = 0 if dirty else clean + 1
        return False

    def watch(controls):
        """In lock; returns at the edge that counts a loss."""
        window = 0
        while True:
            yield from tick(controls)
            dirty = samples[0]
            armed = window != 0
            if armed:
                window -= 1
            if dirty and armed:
                return
            if dirty:
                window = LOSS_SPAN - 1

    held = base
    band = 0
    waiting, timer = base, 0
    yield from hold(base, SYNC_CYCLES)
    while True:
        try:
            if waiting is not None:
                # the bias wait's last edge starts the first search window
                if not (yield from bias_wait(waiting, timer)):
                    result.error = LOCK_TIMEOUT_ERROR
                    result.bias_timeout = True
                    note("error: bias not ready")
                    break
                result.search_edges.append(edge)
                waiting = None
                watching = True
                band = yield from search(held)
            watching = True
            chosen, band = yield from calibrate(band, held)
            if chosen is None:
                result.error = UNREACHABLE
                note("error: unreachable band")
                break
            band = result.band = chosen
            icp = trim(gain, divide, result.count_vl, result.count_vh)
            yield from hold(replace(held, band=band), DIVIDE_CYCLES)
            watching = False
        except BiasLost:
            # back to the bias wait with the tap at vm and no window, the
            # floor counted again
            watching = False
            note("bias ready lost")
            waiting, timer = replace(last, cal_en=1, cal_sel=SELECT["vm"], cnt_gate=0,
                                     cnt_clr=1), 0
            band = waiting.band
            yield from tick(waiting)
            continue
        if icp is None or not ICP_RANGE[0] <= icp <= ICP_RANGE[1]:
            result.error = TRIM_RANGE
            note(f"error: trim code {icp} out of range")
            break
        result.icp = icp
        result.release_cycles = edge
        note(f"release, icp {icp}")
        released = replace(base, band=band, icp=icp, cal_en=0, cal_sel=SELECT["vm"])
        locked = yield from acquire(released)
        if not locked:
            result.error = LOCK_TIMEOUT_ERROR
            note("error: lock timeout")
            break
        result.locked = True
        result.lock_edge = edge
        result.lock_cycles = edge - 1 - started
        note("locked")
        yield from watch(released)
        result.locked = False
        result.losses += 1
        started = edge
        note("loss of lock")
        held = replace(base, icp=icp)
        yield from hold(replace(held, band=band), HOLD_CYCLES)
        if not readies[0]:
            # the hold's last edge finds the bias not ready: the bias wait
            # with its whole floor, then a band search
            note("bias not ready after the hold")
            waiting, timer = replace(held, band=band), 0
            yield from tick(waiting)
    # stopped: calibration state at vm, pump off, the last code kept
    while True:
        yield replace(held, band=band, icp=result.icp)


def run(pll, divide, gain, drift, cycles, stop_at_lock=True, hold_cycles=0):
    """Run the sequence on a Pll from reset release for at most cycles
    reference cycles; returns the Result. With stop_at_lock, the run stops
    hold_cycles after the first lock."""
    result = Result(divide=divide)
    generator = sequence(divide, gain, drift, result)
    controls = next(generator)
    locked_at = None
    taps = {SELECT["vl"]: "vl", SELECT["vm"]: "vm", SELECT["vh"]: "vh"}
    for index in range(cycles):
        observation = pll.step(controls)
        result.cycles = index + 1
        if controls.cnt_gate:
            level = pll.params["taps"][taps.get(controls.cal_sel, "vm")]
            result.tap_error_v = max(result.tap_error_v, abs(observation.vctrl_v - level))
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
