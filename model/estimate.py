"""Loop figures at one corner from a parameter file: the trim as the
controller computes it, the linear loop at each modulus and the lock time of
the time-stepped model under the controller's sequence."""

import math
from dataclasses import dataclass

from model import sequencer
from model.loop import from_params
from model.timestep import Pll

MODULI = (14, 15, 16, 17, 18)
COUNT_WINDOW = 32
# cycles run from reset release before a modulus is taken as not locking;
# the sequence stops itself well before, with error 3 at the latest
RUN_CYCLES = 6000


@dataclass
class Modulus:
    divide: int
    band: int
    count_vl: int
    count_vh: int
    icp: int
    vlock: float
    kvco: float
    bandwidth_hz: float
    peaking_db: float
    crossover_hz: float


def counts(pll, band, window=COUNT_WINDOW):
    """Counts at vl and vh over the window, rounded, without drift."""
    period = 1 / pll.params["reference_hz"]
    vl, _, vh = pll.taps
    return (round(window * pll.ring.frequency(band, vl) * period),
            round(window * pll.ring.frequency(band, vh) * period))


def modulus_loop(params, divide, band):
    """Trim of one modulus in a band, and the linear loop at its lock point;
    None where no vctrl between the taps reaches the target or the code lies
    outside the controller's range."""
    pll = Pll(params)
    gain = params["controller"]["gain"]
    count_vl, count_vh = counts(pll, band)
    icp = sequencer.trim(gain, divide, count_vl, count_vh)
    target = divide * params["reference_hz"]
    vlock = pll.ring.vctrl_for(band, target)
    if icp is None or vlock is None or not sequencer.ICP_RANGE[0] <= icp <= sequencer.ICP_RANGE[1]:
        return None
    kvco = pll.ring.gain(band, vlock)
    loop = from_params(params, icp, kvco, divide)
    return Modulus(divide, band, count_vl, count_vh, icp, vlock, kvco, loop.bandwidth(),
                   loop.peaking_db(), loop.crossover())


def calibrated_band(pll, divide, drift):
    """Band that the sequence settles on, from counts rounded from the ring's
    frequencies in place of counted ones; None where it ends in error 1."""
    period = 1 / pll.params["reference_hz"]
    vm = pll.taps[1]
    band = 0
    for bit in sequencer.SEARCH_BITS:
        trial = band | bit
        found = round(sequencer.SEARCH_WINDOW * pll.ring.frequency(trial, vm) * period)
        if found >= sequencer.SEARCH_WINDOW * divide:
            band = trial
    target = sequencer.BRACKET_WINDOW * divide
    for attempt in range(2):
        count_vl, count_vh = counts(pll, band, sequencer.BRACKET_WINDOW)
        if sequencer.accepted(count_vl, count_vh, target, drift):
            return band
        room = sequencer.margin(count_vl, count_vh, drift)
        band = band + 1 if target < count_vh + room else band - 1
        if not 0 <= band < sequencer.BANDS:
            return None
    return None


def drift_limit(params, moduli=MODULI):
    """Largest DRIFT register value up to which the sequence brackets every
    modulus at this corner."""
    pll = Pll(params)
    for drift in range(256):
        if any(calibrated_band(pll, divide, drift) is None for divide in moduli):
            return drift - 1
    return 255


def loop_for(params, divide):
    """The linear loop of a modulus after calibration and trim, from rounded
    counts; None where the sequence would stop with an error."""
    pll = Pll(params)
    band = calibrated_band(pll, divide, params["controller"]["drift"])
    if band is None:
        return None
    found = modulus_loop(params, divide, band)
    if found is None:
        return None
    return from_params(params, found.icp, found.kvco, divide)


def lock(params, divide, cycles=RUN_CYCLES, cold=None):
    """The sequence from reset release; from a cold bias where the
    parameters hold its start-up, unless cold says otherwise."""
    pll = Pll(params, cold="startup" in params if cold is None else cold)
    controller = params["controller"]
    return sequencer.run(pll, divide, controller["gain"], controller["drift"], cycles)


def lock_seconds(params, result):
    """Time from reset release to the edge on which lock is declared."""
    if not result.lock_edge:
        return math.inf
    return result.lock_edge / params["reference_hz"]
