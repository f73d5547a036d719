"""Band table and aim of the ring.

The ring runs with its bias block, its four buffers and their lane loads,
with vctrl held by a source at the taps that the bias block gives at this
corner. The oscillator, phases and loop benches take their band table and
the band and vctrl of each target from here.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

BANDS = 16
TARGETS_GHZ = (3.5, 4.0, 4.5)
STOP_NS = 6.0
STEP_PS = 2.0
LANE_FF = 20.0

# start from rest: the operating point with this much between i and ib
IMBALANCE = 1e-3
IMBALANCE_TOLERANCE = 0.2
# the current that measures the ring's differential resistance at rest. In
# the crossing sweep ngspice found no operating point at one vctrl of a held
# run with 1 uA (tt, 0 C, 0.665 V, R and C at +20 %; ss, 0 C, 0.735 V, R and
# C at -20 %) and did with 0.1 and 3 uA, so a deck that stops there is run
# again with the next probe
PROBES = (1e-6, 0.3e-6, 3e-6)
# full swing is this share of the settled envelope
FULL_SWING = 0.9
# the envelope has settled when its last cycles hold within this
SETTLED = 0.02
# settled differential swing, peak to peak, of a ring that has started
MIN_SWING = 0.3
# a band change is followed by 32 ns of settling before the count; a ring that
# has not reached full swing by then does not start
GROWTH_WINDOW_NS = 32.0

# band table; a case is run again with more time to grow, the last time
# over the whole window
CYCLES = 6
FIRST_GROWTH_NS = 4.0
RETRY_GROWTH_NS = (FIRST_GROWTH_NS, 12.0, GROWTH_WINDOW_NS)
SLOW_BAND_GHZ = 1.1
FAST_BAND_GHZ = 4.5
# kicked runs: settling time, cycles, and the late swing and decay that tell
# a running ring from a dying one
SETTLE_NS = 2.0
KICK_CYCLES = 8
LATE_SWING = 0.2
DECAY = 0.8

# aim
TARGET_TOLERANCE = 0.005


class NotStarting(measure.MeasureError):
    pass


class NotSettled(measure.MeasureError):
    pass


def ring_deck(header, netlist, mro, cases, stop_ns=STOP_NS, start="kick", step_ps=STEP_PS,
              probe=PROBES[0]):
    """One ngspice session; each case is (name, band, vctrl, supply[, stop_ns]).

    start="rest" begins each case at its operating point with IMBALANCE
    between i and ib, set by a current that is off from the first picosecond.
    start="kick" forces 0.3 V between i and ib, for runs that need only the
    settled ring.
    """
    if start not in ("rest", "kick"):
        raise ValueError(f"start must be rest or kick, not {start!r}")
    lines = ["oscillator bench",
             f".include {header}", f".include {netlist}", f".include {mro}",
             "vdd vdd 0 {vdd}",
             "vctl vctrl 0 0.3"]
    for bit in range(4):
        lines.append(f"vband{bit} b{bit} 0 0")
    lines += ["Xbias iref vb vl vm vh vdd 0 bias",
              "* charge pump diode on the reference output",
              "Ncpd iref iref vdd vdd pmos_lvt nfin=4 l=20n",
              "Xmro i q ib qb vb vctrl b0 b1 b2 b3 vdd 0 mro",
              "iimb ib i pulse(0 0 0 1p 1p 1 2)"]
    lines += ["Xbuf_i i ib out_i out_ib vdd 0 clkbuf",
              "Xbuf_q q qb out_q out_qb vdd 0 clkbuf"]
    # every phase carries the divider's and the prescaler's clock gates
    for phase in ("i", "q", "ib", "qb"):
        lines += [f"Xload_{phase} out_{phase} vdd 0 clkload",
                  f"Xcnt_{phase} out_{phase} vdd 0 cntload",
                  f"Clane_{phase} out_{phase} 0 {LANE_FF}f"]
    if start == "kick":
        lines.append(".ic v(i)=0.45 v(ib)=0.15 v(q)=0.3 v(qb)=0.3")
    lines += [".control", "set noaskquit",
              "op", "write taps.raw v(vb) v(vl) v(vm) v(vh) i(vdd)"]
    for name, band, vctrl, supply, *stop in cases:
        lines.append(f"echo case {name}")
        lines.append(f"alter vctl dc={vctrl:.5f}")
        lines.append(f"alter vdd dc={supply:.5f}")
        for bit in range(4):
            lines.append(f"alter vband{bit} dc={supply if band >> bit & 1 else 0:.5f}")
        run = [f"tran {step_ps:g}p {stop[0] if stop else stop_ns:.3f}n 0 {step_ps:g}p",
               f"write {name}.raw v(i) v(ib) v(q) v(qb) i(vdd)"]
        if start == "rest":
            # the ring's differential resistance at rest scales the current.
            # Where the operating point fails, the run is left out, because
            # it would start from another point and be run again anyway.
            lines += [f"alter @iimb[pulse] = [ {probe:g} 0 0 1p 1p 1 2 ]", "op",
                      "if length(v(i)) > 0",
                      f"let imbalance = {probe:g} * {IMBALANCE:g} / (v(i) - v(ib))",
                      "alter @iimb[pulse] = [ $&imbalance 0 0 1p 1p 1 2 ]"]
            lines += run + ["else", f"echo {name}: run left out without an operating point", "end"]
        else:
            lines += run
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def case_outcomes(log, cases):
    """What each case of a deck came to, from its own part of the log:
    "finished", "no operating point", "step too small" or "failed"."""
    parts = re.split(r"^case (\S+)$", log, flags=re.M)
    sections = dict(zip(parts[1::2], parts[2::2]))
    outcomes = {}
    for case in cases:
        text = sections.get(case[0], "")
        fatal = any(spicerun.FATAL.search(line) for line in text.splitlines())
        if f'binary raw file "{case[0]}.raw"' in text and not fatal:
            outcomes[case[0]] = "finished"
        elif "could not be simulated" in text:
            outcomes[case[0]] = "no operating point"
        elif re.search(r"TRAN:\s+Timestep too small", text, flags=re.I):
            outcomes[case[0]] = "step too small"
        else:
            outcomes[case[0]] = "failed"
    return outcomes


def run_rest(header, netlist, mro, cases, folder, name, step_ps=STEP_PS):
    """Run cases that start from rest. The cases where ngspice finds no
    operating point run again with the next probe current; the others keep
    their runs."""
    pending = list(cases)
    for attempt, probe in enumerate(PROBES):
        deck = name if attempt == 0 else f"{name}_probe{attempt}"
        try:
            spicerun.run(ring_deck(header, netlist, mro, pending, start="rest",
                                   step_ps=step_ps, probe=probe),
                         folder, deck, raw=False)
            return
        except spicerun.SimulationError:
            log = Path(folder) / f"{deck}.log"
            if probe == PROBES[-1] or not log.exists():
                raise
            outcomes = case_outcomes(log.read_text(errors="replace"), pending)
            failed = [case for case in pending if outcomes[case[0]] != "finished"]
            if not failed or any(outcomes[case[0]] == "failed" for case in failed):
                raise
            print(f"{deck}: no operating point with a {probe * 1e6:g} uA probe for "
                  f"{', '.join(case[0] for case in failed)}, run again with the next",
                  file=sys.stderr)
            pending = failed


def differential(raw):
    plot = rawfile.last(raw)
    return plot["time"], plot["v(i)"] - plot["v(ib)"]


def ring_frequency(raw, stop_ns=STOP_NS):
    """Frequency over the last cycles; NotStarting when the ring does not swing."""
    time, signal = differential(raw)

    # a decaying ring still crosses zero, so judge start-up by the swing in
    # the two halves of the window
    start = min(SETTLE_NS * 1e-9, 0.4 * time[-1])
    middle = (start + time[-1]) / 2
    early = signal[(time >= start) & (time < middle)]
    late = signal[time >= middle]
    swing = late.max() - late.min()
    if swing < LATE_SWING or swing < DECAY * (early.max() - early.min()):
        raise NotStarting(f"{Path(raw).stem}: the ring has not started "
                          f"({swing * 1e3:.0f} mV late swing)")
    return measure.frequency(time, signal, cycles=KICK_CYCLES,
                             after=min(SETTLE_NS * 1e-9, stop_ns * 0.4e-9))


# start-up from rest

def envelope(time, signal):
    """Peak of |signal| in each half cycle between sign changes: (times, peaks)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 3:
        raise measure.MeasureError("time and signal must be equal arrays of three points or more")
    if not np.all(np.isfinite(signal)):
        raise measure.MeasureError("signal holds a value that is not finite")
    change = np.nonzero(np.signbit(signal[:-1]) != np.signbit(signal[1:]))[0] + 1
    times, peaks = [], []
    for first, last in zip(change[:-1], change[1:]):
        index = first + np.argmax(np.abs(signal[first:last]))
        times.append(time[index])
        peaks.append(abs(signal[index]))
    return np.array(times), np.array(peaks)


def growth(time, signal, min_swing=MIN_SWING):
    """Time from the start to full swing, and the settled swing peak to peak.

    NotStarting when the ring settles below min_swing or does not oscillate,
    NotSettled when its envelope still moves at the end of the run.
    """
    times, peaks = envelope(time, signal)
    if peaks.size < 8:
        tail = np.abs(np.asarray(signal)[np.asarray(time) >= 0.75 * time[-1]])
        if 2 * tail.max() < min_swing / 2:
            raise NotStarting(f"no oscillation, {2 * tail.max() * 1e3:.1f} mV at the end")
        raise NotSettled(f"only {peaks.size} half cycles")
    # whole cycles, because the two halves of a cycle may peak differently
    last = peaks[-4:].mean()
    before = peaks[-8:-4].mean()
    swing = 2 * last
    if swing < min_swing and last <= before * (1 + SETTLED):
        raise NotStarting(f"settles at {swing * 1e3:.1f} mV")
    if abs(last / before - 1) > SETTLED:
        raise NotSettled(f"envelope moves by {100 * (last / before - 1):+.1f} % a cycle pair")
    reached = np.nonzero(peaks >= FULL_SWING * last)[0]
    return float(times[reached[0]]), float(swing)


def band_stop_ns(band):
    """First run of a band: the growth allowance and its cycles, from 1/f
    growing linearly with the bank code."""
    period_ns = 1 / FAST_BAND_GHZ + (1 / SLOW_BAND_GHZ - 1 / FAST_BAND_GHZ) * band / (BANDS - 1)
    return FIRST_GROWTH_NS + (CYCLES + 2) * period_ns


def start_cases(header, netlist, mro, folder, cases, name, step_ps=STEP_PS):
    """Start each case from rest; returns ({name: (frequency, growth time,
    swing)}, dead). A case still growing at the end of its run is run again
    longer, the last time over the whole growth window."""
    results, dead = {}, []
    pending = list(cases)
    for attempt in range(len(RETRY_GROWTH_NS)):
        if not pending:
            break
        run_rest(header, netlist, mro, pending, folder,
                 name if attempt == 0 else f"{name}_retry{attempt}", step_ps)
        retry = []
        for case in pending:
            time, signal = differential(folder / f"{case[0]}.raw")
            if abs(signal[0] / IMBALANCE - 1) > IMBALANCE_TOLERANCE:
                raise measure.MeasureError(f"{case[0]}: starts {signal[0] * 1e3:.2f} mV "
                                           f"from balance, not {IMBALANCE * 1e3:g} mV")
            try:
                grown, swing = growth(time, signal)
                if grown > GROWTH_WINDOW_NS * 1e-9:
                    raise NotSettled(f"full swing only after {grown * 1e9:.1f} ns")
                frequency = measure.frequency(time, signal, cycles=CYCLES, after=grown)
                results[case[0]] = (frequency, grown, swing)
            except NotStarting as error:
                print(f"{case[0]}: the ring does not start: {error}", file=sys.stderr)
                dead.append(case[0])
            except measure.MeasureError as error:
                if attempt == len(RETRY_GROWTH_NS) - 1:
                    print(f"{case[0]}: no full swing within {GROWTH_WINDOW_NS:g} ns: {error}",
                          file=sys.stderr)
                    dead.append(case[0])
                    continue
                edges = measure.crossings(time, signal)
                period_ns = np.median(np.diff(edges)) * 1e9 if edges.size > 4 \
                    else 1 / SLOW_BAND_GHZ
                longer = RETRY_GROWTH_NS[attempt + 1] + (CYCLES + 2) * period_ns
                retry.append(case[:4] + (longer,))
        pending = retry
    return results, dead


def measure_cases(header, netlist, mro, folder, cases, name):
    """Frequencies of the cases that start from rest; missing cases are left out."""
    results, dead = start_cases(header, netlist, mro, folder, cases, name)
    return {key: value[0] for key, value in results.items()}, dead


def taps(folder):
    plot = rawfile.last(Path(folder) / "taps.raw")
    return {name: float(plot[f"v({name})"][0]) for name in ("vb", "vl", "vm", "vh")}


def tap_voltages(header, netlist, mro, folder):
    spicerun.run(ring_deck(header, netlist, mro, []), folder, "taps")
    return taps(folder)


# band table and operating points

class BandTable:
    def __init__(self, bias, results, dead):
        self.bias = bias
        self.results = results
        self.dead = dead
        self.complete = [band for band in range(BANDS)
                         if f"b{band:02d}_vl" in results and f"b{band:02d}_vh" in results]
        self.fast = {band: results[f"b{band:02d}_vl"][0] for band in self.complete}
        self.slow = {band: results[f"b{band:02d}_vh"][0] for band in self.complete}
        span = bias["vh"] - bias["vl"]
        self.kvco = {band: (self.slow[band] - self.fast[band]) / span for band in self.complete}
        # frequencies at vm, where the aim has run them
        self.middle = {}

    def centre(self, band):
        return np.sqrt(self.slow[band] * self.fast[band])

    def rising(self):
        return [band for band in self.complete if self.slow[band] >= self.fast[band]]

    def band_for(self, frequency):
        """The band that holds the frequency nearest its centre, or None."""
        inside = [band for band in self.complete
                  if self.slow[band] <= frequency <= self.fast[band]]
        if not inside:
            return None
        return min(inside, key=lambda band: abs(np.log(frequency / self.centre(band))))


def band_table(header, netlist, mro, folder, corner, bias, step_ps=STEP_PS):
    cases = [(f"b{band:02d}_{tap}", band, bias[tap], corner.vdd, band_stop_ns(band))
             for band in range(BANDS) for tap in ("vl", "vh")]
    results, dead = start_cases(header, netlist, mro, folder, cases, "bands", step_ps)
    return BandTable(bias, results, dead)


def kick_stop_ns(band):
    """Length of a kicked run of a band."""
    return SETTLE_NS + (KICK_CYCLES + 2) * (band_stop_ns(band) - FIRST_GROWTH_NS) / (CYCLES + 2)


def run_kicked(header, netlist, mro, folder, corner, bias, bands, name, step_ps=STEP_PS):
    """Kicked runs of the bands at vl and vh; returns (results, dead) keyed
    as in the band table."""
    cases = [(f"kick_b{band:02d}_{tap}", band, bias[tap], corner.vdd, kick_stop_ns(band))
             for band in bands for tap in ("vl", "vh")]
    kicked_runs(header, netlist, mro, folder, cases, name, step_ps)
    results, dead = {}, []
    for case, band, _, _, stop_ns in cases:
        key = case.removeprefix("kick_")
        try:
            results[key] = (ring_frequency(folder / f"{case}.raw", stop_ns), 0.0, 0.0)
        except NotStarting as error:
            print(error, file=sys.stderr)
            dead.append(key)
    return results, dead


def kicked_runs(header, netlist, mro, folder, cases, name, step_ps):
    """Run kicked cases; the cases of a deck that stop on the time step run
    again once, at STEP_PS from a longer step, else at half the step."""
    try:
        return spicerun.run(ring_deck(header, netlist, mro, cases, start="kick",
                                      step_ps=step_ps), folder, name, raw=False)
    except spicerun.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    # ngspice goes on to the next case after one stops, so only the stopped
    # ones run again
    outcomes = case_outcomes((Path(folder) / f"{name}.log").read_text(errors="replace"), cases)
    stopped = [case for case in cases if outcomes[case[0]] != "finished"]
    if any(outcomes[case[0]] != "step too small" for case in stopped):
        raise spicerun.SimulationError(f"{name}: cases failed otherwise than on the time step")
    stopped = stopped or list(cases)
    again = STEP_PS if step_ps > STEP_PS else step_ps / 2
    print(f"{name}: time step too small at {step_ps:g} ps in "
          f"{', '.join(case[0] for case in stopped)}, run again at {again:g} ps",
          file=sys.stderr)
    return spicerun.run(ring_deck(header, netlist, mro, stopped, start="kick", step_ps=again),
                        folder, f"{name}_again", raw=False)


# first band of the local search, near the middle of the targets at every
# corner; the search reaches the same choice from any start
LOCAL_FIRST = (7,)
LOCAL_ROUNDS = 8
# ratio of the centres of neighbouring bands, for a search that has measured
# one band. The phases bench's kicked runs on the schematic gave 0.89 to 0.94
# at tt (bands 3 to 10, commit 2f1fc3b) and 0.93 to 0.96 at ff (bands 7 to
# 15, commit 1052ad4).
CENTRE_STEP = 0.92


def bands_to_run(table, targets_hz, bands=BANDS):
    """Bands still to run before band_for gives, for every target, the band
    that the whole table gives.

    Both ends of a band fall as the code rises, so the bands that hold a
    target run contiguous and their centres fall along the run. band_for
    takes the holder centred nearest the target, so only the last holder
    centred above the target and the first centred below it count. The
    choice is settled once both are measured, or where the holders all lie
    on one side, once the band beyond them on the other side is measured,
    does not start or lies past the end of the bank. A target that no
    measured band holds gets the unmeasured band whose centre the nearest
    measured bands point to. A band that does not start counts as measured
    and as holding nothing.
    """
    measured = set(table.complete)
    done = measured | {int(key[1:3]) for key in table.dead}
    wanted = set()
    for target in targets_hz:
        inside = [b for b in sorted(measured) if table.slow[b] <= target <= table.fast[b]]
        if inside:
            above = [b for b in inside if table.centre(b) >= target]
            below = [b for b in inside if table.centre(b) < target]
            first = max(above) + 1 if above else min(below) - 1
            last = min(below) - 1 if below else max(above) + 1
            wanted.update(b for b in range(min(first, last), max(first, last) + 1)
                          if 0 <= b < bands and b not in done)
            continue
        # measured bands wholly above the target lie below its band, and those
        # wholly below it lie above
        above = [b for b in measured if table.slow[b] > target]
        below = [b for b in measured if table.fast[b] < target]
        low = max(above) + 1 if above else 0
        high = min(below) - 1 if below else bands - 1
        gap = [b for b in range(low, high + 1) if b not in done]
        if gap:
            guess = gap_guess(table, target, low, high)
            wanted.add(min(gap, key=lambda b: abs(b - guess)))
    return sorted(wanted)


def gap_guess(table, target, low, high):
    """Band of a target between low and high, along the log of the centres of
    the two measured bands nearest that gap, or from the one measured band at
    CENTRE_STEP a band."""
    near = sorted(table.complete, key=lambda b: min(abs(b - low), abs(b - high)))[:2]
    if not near:
        return (low + high) / 2
    step = np.log(CENTRE_STEP)
    if len(near) == 2:
        first, second = near
        slope = np.log(table.centre(second) / table.centre(first)) / (second - first)
        if slope < 0:
            step = slope
    return near[0] + np.log(target / table.centre(near[0])) / step


def local_table(header, netlist, mro, folder, corner, bias, targets_hz, step_ps=STEP_PS):
    """Band table from kicked runs of only the bands around the targets.

    It holds the bands that decide band_for's pick for every target
    (bands_to_run), so band_for picks the same band as from the whole table,
    and it skips the bands that no target needs.
    """
    results, dead = run_kicked(header, netlist, mro, folder, corner, bias, LOCAL_FIRST,
                               "kicked", step_ps)
    for attempt in range(LOCAL_ROUNDS):
        table = BandTable(bias, results, dead)
        more = bands_to_run(table, targets_hz)
        if not more:
            return table
        found, failed = run_kicked(header, netlist, mro, folder, corner, bias, more,
                                   f"kicked{attempt + 2}", step_ps)
        results.update(found)
        dead += failed
    raise measure.MeasureError(f"the local band search did not close in {LOCAL_ROUNDS} rounds")


def control_for(frequency, taps_v, frequencies):
    """vctrl of a frequency from the quadratic through the three taps."""
    taps_v = np.asarray(taps_v, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if not np.all(np.diff(frequencies) < 0):
        raise measure.MeasureError("the band does not fall monotonically from vl to vh")
    middle = taps_v[1]
    fit = np.polyfit(taps_v - middle, frequencies, 2)
    roots = np.roots(fit - np.array([0, 0, frequency]))
    roots = roots[np.abs(roots.imag) < 1e-12].real + middle
    margin = 0.1 * (taps_v[-1] - taps_v[0])
    roots = roots[(roots >= taps_v[0] - margin) & (roots <= taps_v[-1] + margin)]
    if roots.size != 1:
        raise measure.MeasureError(f"no single vctrl for {frequency / 1e9:.3f} GHz in the band")
    return float(roots[0])


def tag_of(target):
    return f"{target:.1f}".replace(".", "p")


def aim(header, netlist, mro, folder, corner, table, targets_ghz=TARGETS_GHZ,
        step_ps=STEP_PS):
    """Band and vctrl for each reachable target: {target_ghz: (band, vctrl,
    kvco)}, vctrl from a quadratic through the band's frequencies at vl, vm
    and vh. The runs made there check the aim (missed_by, moved_aim)."""
    bias = table.bias
    chosen = {}
    for target in targets_ghz:
        band = table.band_for(target * 1e9)
        if band is None:
            print(f"no band reaches {target} GHz between the taps", file=sys.stderr)
        else:
            chosen[target] = band
    if not chosen:
        return {}

    # middle tap of each chosen band, started from rest: at ss, 0 C and R and
    # C at +20 % the kick latched the ring in band 4 at vm for 4 ns
    bands = sorted(set(chosen.values()))
    cases = [(f"mid_b{band:02d}", band, bias["vm"], corner.vdd, band_stop_ns(band))
             for band in bands]
    results, dead = start_cases(header, netlist, mro, folder, cases, "middle", step_ps)
    if dead:
        raise measure.MeasureError(f"the ring does not start at vm in {', '.join(dead)}")
    middle = {case[1]: results[case[0]][0] for case in cases}
    table.middle.update(middle)
    return {target: (band,
                     control_for(target * 1e9, [bias["vl"], bias["vm"], bias["vh"]],
                                 [table.fast[band], middle[band], table.slow[band]]),
                     table.kvco[band])
            for target, band in chosen.items()}


def missed_by(frequency, target_ghz):
    """True where a run at the aimed vctrl misses its target by more than
    TARGET_TOLERANCE."""
    return abs(frequency / (target_ghz * 1e9) - 1) > TARGET_TOLERANCE


def moved_aim(point, frequency, target_ghz):
    """The aimed (band, vctrl, kvco) with vctrl moved once along the band's
    gain from where the ring ran at frequency towards the target."""
    band, vctrl, kvco = point
    return band, vctrl + (target_ghz * 1e9 - frequency) / kvco, kvco


def operating_points(header, netlist, mro, folder, corner, targets_ghz=TARGETS_GHZ,
                     kicked=False):
    """{target_ghz: (band, vctrl_volts, kvco)} as the oscillator bench's
    pushing cases aim them; fails when a target is out of reach.

    kicked=True takes the band table from kicked runs of the bands around the
    targets, which give the same settled frequencies and the same choice of
    band without the growth time and retries of a start from rest."""
    return aimed_table(header, netlist, mro, folder, corner, targets_ghz, kicked)[1]


def aimed_table(header, netlist, mro, folder, corner, targets_ghz=TARGETS_GHZ, kicked=False,
                kick_step_ps=STEP_PS):
    """The band table and the operating points of operating_points; the
    kicked runs go at kick_step_ps."""
    folder = Path(folder)
    bias = tap_voltages(header, netlist, mro, folder)
    if kicked:
        table = local_table(header, netlist, mro, folder, corner, bias,
                            [target * 1e9 for target in targets_ghz], kick_step_ps)
    else:
        table = band_table(header, netlist, mro, folder, corner, bias)
    points = aim(header, netlist, mro, folder, corner, table, targets_ghz)
    missing = [target for target in targets_ghz if target not in points]
    if missing:
        raise measure.MeasureError(f"no band reaches {missing} GHz between the taps")
    return table, points


