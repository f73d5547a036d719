"""Block runs for the loop models at one corner, and the model bench.

The ring's band table, its taps and the pump's LSB come from the loop
bench's own calibration and pump runs. The detector's lock window and reset
pulse come from a short form of the lock-window sweep, and the ring's drift
from kicked runs at a held vctrl in the band of N = 16, with the whole deck
at the ends of the temperature and supply ranges.
"""

import math
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import bandplan  # noqa: E402
import biastaps  # noqa: E402
import lockwindow  # noqa: E402
import measure  # noqa: E402
import pll  # noqa: E402
import rawfile  # noqa: E402
import seedbracket  # noqa: E402
import spicerun  # noqa: E402
from model import estimate, holdroom, params as model_params, sequencer  # noqa: E402
from model.loop import from_params  # noqa: E402
from model.timestep import LAW, Pll, Ring  # noqa: E402

TAPS = ("vl", "vm", "vh")

# lock window: a 1 ns cycle, 5 ps steps from 40 to 95 ps on each side. The
# whole sweep of benches/lockwindow.py (2 ps steps, 2 ns cycles) took 105 CPU
# seconds at tt, most of this bench's allowance. At tt steps of 5 ps from 40
# to 90 ps gave 55 ps on both sides and a 50.4 ps reset pulse in 16 CPU
# seconds, where the whole sweep gave 56 and 54 ps; a 5 ps time step gave 55
# and 50 ps and 52.9 ps (schematic, this deck run alone on the tree that
# became commit 68e1e14).
WINDOW_PERIOD = 1e-9
WINDOW_STEP = 5e-12
WINDOW_FROM = 40e-12
WINDOW_TO = 95e-12
# with every wire load doubled the window at ss and ss_lowrc passed 95 ps, so
# a sweep that stays low to its end runs again out to this offset
WINDOW_WIDE_TO = 195e-12

# drift: three kicked runs at the ends of the temperature and supply ranges,
# a plane through them, taken against the N = 16 target at the corner. The
# runs are as long as the calibration's, because a kicked ring at 0 C still
# speeds up: at tt it read 4.013 GHz after 4 ns (commit 11c5d8e), 4.116 after
# 5 ns (commit 68e1e14) and 4.177 after 8 ns (a first form of this bench, not
# committed), schematic.
TEMPERATURES = (0.0, 105.0)
SUPPLIES = (0.665, 0.735)
DRIFT_POINTS = ((0.0, 0.665), (105.0, 0.665), (0.0, 0.735))
DRIFT_STOP_NS = pll.CALIBRATION_STOP_NS
# the sweep's deck puts 1 Gohm on every node for its operating point. ngspice
# found none at ff (singular at the internal nodes of the pump's gate
# capacitor) and did with 100 Mohm; at ss_cold it found one only with KLU.
WINDOW_OPTIONS = (".options rshunt=1e9 noopiter", ".options rshunt=1e9 noopiter klu",
                  ".options rshunt=1e8 noopiter", ".options rshunt=1e8 noopiter klu")


# tap source: 1 A of ac current into vctrl with cal_en high and each tap
# selected, read where the resistance and capacitance seen there form their
# pole. Below about 5 MHz the tap regulator adds a slow share to the
# resistance (4.6 against 3.5 kohm at vl at tt), but its charge is small: a
# step from vl to vh on the bias and filter alone settled with 2.1 ns, and
# 14 ns after the step it stood within 0.06 mV of vh (schematic design runs at
# tt on commit 5bd6300).
SOURCE_FROM = 1e7
SOURCE_TO = 1e10
SOURCE_POINTS = 20
SELECTS = {"vl": (0, 0), "vm": (1, 0), "vh": (0, 1)}


def source_deck(circuit, vdd):
    """One ngspice session over the three taps; circuit holds the lines that
    give vctrl, cal_sel0 and cal_sel1 their loads."""
    lines = ["tap source", *circuit,
             "vsel0 cal_sel0 0 0", "vsel1 cal_sel1 0 0", "itest 0 vctrl dc 0 ac 1",
             ".control", "set noaskquit"]
    for tap, (sel0, sel1) in SELECTS.items():
        lines += [f"alter vsel0 dc={vdd * sel0:g}", f"alter vsel1 dc={vdd * sel1:g}", "op",
                  f"ac dec {SOURCE_POINTS} {SOURCE_FROM:g} {SOURCE_TO:g}",
                  f"write source_{tap}.raw v(vctrl)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def source_at_pole(frequency, impedance, rounds=8):
    """Parallel resistance and capacitance of an impedance at the frequency
    where they form their pole."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = 1 / np.asarray(impedance, dtype=complex)
    if np.any(admittance.real <= 0) or np.any(admittance.imag <= 0):
        raise measure.MeasureError("vctrl does not load the tap as a resistance and a capacitance")
    resistance = 1 / admittance.real
    capacitance = admittance.imag / (2 * np.pi * frequency)
    scale = np.log(frequency)
    pole = frequency[-1]
    for _ in range(rounds):
        found = (float(np.interp(np.log(pole), scale, resistance)),
                 float(np.interp(np.log(pole), scale, capacitance)))
        pole = 1 / (2 * np.pi * found[0] * found[1])
    if not frequency[0] <= pole <= frequency[-1]:
        raise measure.MeasureError(f"the pole at {pole:.3g} Hz lies outside the sweep")
    return found


def source_figures(folder):
    """Resistance and capacitance at vctrl for each tap, from source_deck's runs."""
    found = {}
    for tap in SELECTS:
        plot = rawfile.last(Path(folder) / f"source_{tap}.raw")
        found[tap] = source_at_pole(np.real(plot["frequency"]), plot["v(vctrl)"])
    return found


def tap_source(header, netlist, mro, folder, corner):
    """The taps through the bias's regulator and the filter's tap tree, with
    the ring at rest on vctrl: its four triode gates behind Rg and the wires."""
    circuit = [f".include {header}", f".include {netlist}", f".include {mro}",
               "vdd vdd 0 {vdd}", "vcal cal_en 0 {vdd}",
               "Ncpd iref iref vdd vdd pmos_lvt nfin=4 l=20n",
               "Xbias iref vb vl vm vh vdd 0 bias",
               "Xfilter vctrl vl vm vh cal_en cal_sel0 cal_sel1 vdd 0 loopfilter",
               "Xmro i q ib qb vb vctrl b0 b1 b2 b3 vdd 0 mro"]
    circuit += [f"vband{bit} b{bit} 0 0" for bit in range(4)]
    spicerun.run(source_deck(circuit, corner.vdd), folder, "tapsource", raw=False)
    return source_figures(folder)


# hold path: C1 set 85 mV under vm with the hold switch open, then cal_en
# rises with vm selected. C1's decay gives the ladder and the switch in series
# on C1, and vm's move against C1's offset the ladder's share of them.
HOLD_OFFSET = -0.085
HOLD_CLOSE = 1e-9
HOLD_STOP = 600e-9
HOLD_STEP = 0.2e-9
# the fit spans C1's offset from 80 % down to 10 % of its start
HOLD_FIT = (0.8, 0.1)


def hold_deck(header, netlist, corner, vm):
    lines = ["hold path", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}",
             f"vcal cal_en 0 pwl(0 0 {HOLD_CLOSE:g} 0 {HOLD_CLOSE + 20e-12:g} {{vdd}})",
             "vsel0 cal_sel0 0 {vdd}", "vsel1 cal_sel1 0 0",
             "Ncpd iref iref vdd vdd pmos_lvt nfin=4 l=20n",
             "Xbias iref vb vl vm vh vdd 0 bias",
             "Xfilter vctrl vl vm vh cal_en cal_sel0 cal_sel1 vdd 0 loopfilter",
             f".ic v(xfilter.c1)={vm + HOLD_OFFSET:.6f}",
             ".control", "set noaskquit",
             f"tran {HOLD_STEP:g} {HOLD_STOP:g} 0 {HOLD_STEP:g}",
             "write hold.raw v(vm) v(vl) v(vh) v(xfilter.c1) v(cal_en)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_fit(time, c1, vm, close, c1_farad):
    """Ladder and switch resistance from C1's decay toward vm and vm's move
    against C1's offset after the switch closes at close."""
    time, c1, vm = (np.asarray(values, dtype=float) for values in (time, c1, vm))
    before = time < close
    if not np.any(before):
        raise measure.MeasureError("the hold run has no point before the switch closes")
    level = float(vm[before][-1])
    offset = c1 - level
    start = float(offset[np.nonzero(before)[0][-1]])
    if abs(start) < 1e-3:
        raise measure.MeasureError(f"C1 starts {start * 1e3:.2f} mV from vm")
    share = offset / start
    span = (time > close) & (share <= HOLD_FIT[0]) & (share >= HOLD_FIT[1])
    if np.count_nonzero(span) < 10:
        raise measure.MeasureError("C1 does not decay through the fit span in the hold run")
    slope, _ = np.polyfit(time[span], np.log(share[span]), 1)
    if slope >= 0:
        raise measure.MeasureError("C1 does not move toward vm in the hold run")
    tau = -1 / slope
    moved = vm[span] - level
    ladder_share = float(np.dot(moved, offset[span]) / np.dot(offset[span], offset[span]))
    if not 0 < ladder_share < 1:
        raise measure.MeasureError(f"vm moves by {ladder_share:.3f} of C1's offset")
    total = tau / c1_farad
    return {"ladder_ohm": ladder_share * total, "hold_ohm": (1 - ladder_share) * total,
            "tau_s": tau, "start_v": start, "ladder_share": ladder_share}


def hold_path(header, netlist, folder, corner, vm):
    spicerun.run(hold_deck(header, netlist, corner, vm), folder, "hold", raw=False)
    plot = rawfile.last(Path(folder) / "hold.raw")
    return hold_fit(plot["time"], plot["v(xfilter.c1)"], plot["v(vm)"], HOLD_CLOSE + 10e-12,
                    pll.C1 * corner.params["cscale"])


# calibration, as the loop bench does it, keeping every ring run

def calibration(header, netlist, mro, folder, corner):
    """Taps, the band bracketed for each modulus and the frequencies at the
    three taps of each of those bands."""
    spicerun.run(bandplan.ring_deck(header, netlist, mro, []), folder, "taps")
    bias = bandplan.taps(folder)
    ring = pll.Ring(header, netlist, mro, folder, corner, bias)
    targets = {divide: divide * pll.REFERENCE_HZ for divide in pll.MODULI}
    searched = pll.band_search(ring, list(targets.values()))
    bands = {}
    for divide, target in targets.items():
        try:
            bands[divide] = pll.bracket(ring, target, searched[target])
        except measure.MeasureError as error:
            print(f"modulus {divide}: {error}", file=sys.stderr)
    ring.measure([(band, tap) for band in sorted(set(bands.values())) for tap in TAPS])
    table = {}
    for band in range(bandplan.BANDS):
        values = [ring.found.get((band, tap), 0.0) for tap in TAPS]
        if min(values) > 0 and values[0] > values[1] > values[2]:
            table[band] = values
    return bias, bands, table


# detector

def window_sweep(reach=WINDOW_TO):
    side = np.arange(WINDOW_FROM, reach + WINDOW_STEP / 2, WINDOW_STEP)
    return np.concatenate([-side[::-1], [0.0], side])


def pulse_width(time, signal, level, after, before):
    rise = measure.crossings(time, signal, level, "rise")
    fall = measure.crossings(time, signal, level, "fall")
    rise = rise[(rise > after) & (rise < before)]
    if rise.size == 0:
        raise measure.MeasureError("no pulse in the window")
    fall = fall[fall > rise[0]]
    if fall.size == 0:
        raise measure.MeasureError("the pulse does not end")
    return float(fall[0] - rise[0])


def detector(header, netlist, folder, corner):
    """Lock window (feedback early, feedback late) and reset pulse, seconds.

    The reset pulse is the mean width of up and dn in the second cycle at
    zero offset, where both edges arrive together."""
    try:
        return detector_sweep(header, netlist, folder, corner, WINDOW_TO)
    except measure.MeasureError as error:
        if "stays low to the end" not in str(error):
            raise
        print(f"lock window: {error} at {WINDOW_TO * 1e12:.0f} ps, run again to "
              f"{WINDOW_WIDE_TO * 1e12:.0f} ps", file=sys.stderr)
    return detector_sweep(header, netlist, folder, corner, WINDOW_WIDE_TO)


def detector_sweep(header, netlist, folder, corner, reach):
    sweep = window_sweep(reach)
    text, reference = lockwindow.deck(header, netlist, corner.vdd, sweep, WINDOW_PERIOD,
                                      probes=("v(up)", "v(dn)"))
    if WINDOW_OPTIONS[0] not in text:
        raise measure.MeasureError("the lock-window deck's options have changed")
    for options in WINDOW_OPTIONS:
        try:
            raw, _ = spicerun.run(text.replace(WINDOW_OPTIONS[0], options), folder,
                                  "lockwindow")
            break
        except spicerun.SimulationError as error:
            if "could not be simulated" not in str(error) or options == WINDOW_OPTIONS[-1]:
                raise
            print(f"lock window: no operating point with {options!r}, run again with the "
                  f"next", file=sys.stderr)
    plot = rawfile.last(raw)
    sampled = lockwindow.samples(plot["time"], plot["v(lock_sample)"], reference, corner.vdd)
    early, late = lockwindow.window(sweep, sampled)
    undecided = sweep[sampled < 0]
    if undecided.size:
        print("lock window: undecided at " + ", ".join(f"{value * 1e12:+.0f} ps"
                                                        for value in undecided), file=sys.stderr)
    start = reference[0] - WINDOW_PERIOD - 0.1e-9
    widths = [pulse_width(plot["time"], plot[name], corner.vdd / 2, start,
                          start + WINDOW_PERIOD / 2) for name in ("v(up)", "v(dn)")]
    return early, late, float(np.mean(widths))


# drift at a held vctrl

def header_at(header, folder, temp):
    """The corner's header at another temperature."""
    text = Path(header).read_text()
    line = f".temp {temp:g}"
    text, found = re.subn(r"(?im)^\.temp\s+\S+[ \t]*$", line, text)
    if not found:
        text += line + "\n"
    path = Path(folder) / f"header_{temp:g}c.spice"
    path.write_text(text)
    return path


def drift(header, netlist, mro, folder, corner, band, vctrl, frequency, others=()):
    """Fractional frequency per C and per V at a held vctrl, from a plane
    through the runs at DRIFT_POINTS, against frequency; the runs; the
    taps of each temperature at the corner's supply, with |Vtp| at its vb;
    and the temperature coefficient of each band, where others adds
    (band, vctrl, frequency) points run at the low supply alone."""
    found, taps, bands = {}, {}, {}
    low = DRIFT_POINTS[0][1]
    for temp in sorted({temp for temp, _ in DRIFT_POINTS}):
        cases = [(f"drift_{temp:g}c_{index}", band, vctrl, supply, DRIFT_STOP_NS)
                 for index, (at, supply) in enumerate(DRIFT_POINTS) if at == temp]
        cases += [(f"drift_{temp:g}c_b{other:02d}", other, held, low, DRIFT_STOP_NS)
                  for other, held, _ in others]
        warm = header_at(header, folder, temp)
        spicerun.run(bandplan.ring_deck(warm, netlist, mro, cases, DRIFT_STOP_NS), folder,
                     f"drift_{temp:g}c", raw=False)
        for name, case_band, _, supply, _ in cases:
            value = bandplan.ring_frequency(folder / f"{name}.raw", DRIFT_STOP_NS)
            if "_b" in name:
                bands.setdefault(case_band, {})[temp] = value
            else:
                found[(temp, supply)] = value
        taps[temp] = bandplan.taps(folder)
        taps[temp]["vtp"] = biastaps.threshold(warm, netlist, folder, taps[temp]["vb"])
    (cold, low), (hot, _), (_, high) = DRIFT_POINTS
    temp_coefficient = (found[(hot, low)] - found[(cold, low)]) / ((hot - cold) * frequency)
    supply_coefficient = (found[(cold, high)] - found[(cold, low)]) / ((high - low) * frequency)
    by_band = {band: temp_coefficient}
    for other, _, at in others:
        by_band[other] = (bands[other][hot] - bands[other][cold]) / ((hot - cold) * at)
    return temp_coefficient, supply_coefficient, found, taps, by_band


def hold_ends(params, taps, by_band):
    """The corner's ring scaled by the drift plane to each end of the
    temperature and supply ranges, with the taps measured at each
    temperature. The supply moves the taps by under a mV, so both supplies
    take the taps of their temperature. The faster bands drift more, so the
    temperature coefficient is a straight line in the band code through the
    bands run, continued beyond them, since calibration at the hot end picks
    faster bands than the corner's."""
    ring = Ring(params)
    drift = params["drift"]
    codes = sorted(by_band)
    line = np.polyfit(codes, [by_band[code] for code in codes], 1) if len(codes) > 1 \
        else np.array([0.0, by_band[codes[0]]])
    ends = []
    for temp in TEMPERATURES:
        for supply in SUPPLIES:
            def frequency(band, vctrl, temp=temp, supply=supply):
                slope = float(np.polyval(line, band))
                scale = 1 + slope * (temp - params["temp"]) \
                    + drift["supply_coefficient"] * (supply - params["vdd"])
                return scale * ring.frequency(band, vctrl)
            ends.append(holdroom.End(f"{temp:g} C, {supply:.3f} V", taps[temp], frequency,
                                     taps[temp]["vb"], taps[temp]["vtp"],
                                     params["reference_hz"]))
    return ends


def drift_span(params, band, vlock):
    """vctrl that the loop needs to hold its frequency from any temperature
    and supply of the ranges to any other: the whole drift on each side."""
    ring = Ring(params)
    frequency = ring.frequency(band, vlock)
    share = abs(params["drift"]["temp_coefficient"]) * (TEMPERATURES[1] - TEMPERATURES[0]) \
        + abs(params["drift"]["supply_coefficient"]) * (SUPPLIES[1] - SUPPLIES[0])
    return share * frequency / abs(ring.gain(band, vlock))


# the model bench

def run(corner, folder, header, netlist, pump):
    started = clock.time()
    folder = Path(folder)
    mro = spicerun.upper_level(folder, "mro")
    rscale, cscale = corner.params["rscale"], corner.params["cscale"]

    bias, bands, table = calibration(header, netlist, mro, folder, corner)
    print(f"calibration: {clock.time() - started:.0f} s, bands {bands}", file=sys.stderr)
    if pll.DIVIDE not in bands:
        raise measure.MeasureError(f"no band brackets N = {pll.DIVIDE}")
    early, late, reset = detector(header, netlist, folder, corner)
    print(f"detector: window -{early * 1e12:.0f} to +{late * 1e12:.0f} ps, reset pulse "
          f"{reset * 1e12:.1f} ps", file=sys.stderr)
    print(f"window_min_ps = {min(early, late) * 1e12:.1f}")
    print(f"reset_pulse_ps = {reset * 1e12:.1f}")

    sources = tap_source(header, netlist, mro, folder, corner)
    c2 = pll.C2 * cscale
    for tap, (ohm, farad) in sources.items():
        print(f"tap source at {tap}: {ohm / 1e3:.3f} kohm, {farad * 1e15:.1f} fF on vctrl "
              f"({(farad - c2) * 1e15:+.1f} fF beside C2), {ohm * farad * 1e9:.3f} ns",
              file=sys.stderr)
    hold = hold_path(header, netlist, folder, corner, bias["vm"])
    print(f"hold path: C1 from {hold['start_v'] * 1e3:+.1f} mV, {hold['tau_s'] * 1e9:.1f} ns, "
          f"ladder {hold['ladder_ohm'] / 1e3:.3f} kohm, switch {hold['hold_ohm'] / 1e3:.3f} kohm",
          file=sys.stderr)
    print(f"hold_ladder_kohm = {hold['ladder_ohm'] / 1e3:.3f}")
    print(f"hold_switch_kohm = {hold['hold_ohm'] / 1e3:.3f}")

    up, down = pump["at"]["vm"]
    params = {
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "rscale": rscale, "cscale": cscale, "reference_hz": pll.REFERENCE_HZ,
        "taps": {"vl": bias["vl"], "vm": bias["vm"], "vh": bias["vh"],
                 "source_ohm": max(ohm for ohm, _ in sources.values()),
                 "source_ohm_at": {tap: ohm for tap, (ohm, _) in sources.items()},
                 "load_f": {tap: max(farad - c2, 0.0) for tap, (_, farad) in sources.items()},
                 "ladder_ohm": hold["ladder_ohm"], "hold_ohm": hold["hold_ohm"]},
        "ring": {"bands": table, "law": LAW},
        "pump": {"lsb_a": pump["lsb"], "up_down_mismatch": (down - up) / ((down + up) / 2)},
        "filter": {"r1": pll.R1 * rscale, "c1": pll.C1 * cscale, "c2": pll.C2 * cscale},
        "pfd": {"window_s": [-early, late], "reset_s": reset},
        # filled in below, from the drift runs
        "drift": {"temp_coefficient": 0.0, "supply_coefficient": 0.0},
        "controller": {"gain": sequencer.GAIN, "drift": sequencer.DRIFT},
        "run": {"bench": "model", "corner": corner.name},
    }
    band = bands[pll.DIVIDE]
    vlock = Ring(model_params.check(params)).vctrl_for(band, pll.DIVIDE * pll.REFERENCE_HZ)
    if vlock is None:
        raise measure.MeasureError(f"band {band} holds no vctrl of lock for N = {pll.DIVIDE}")
    # the bands of the ends of the modulus range, each at its lock point
    law = Ring(model_params.check(params))
    others = []
    for divide in (min(pll.MODULI), max(pll.MODULI)):
        other = bands.get(divide)
        held = None if other is None else law.vctrl_for(other, divide * pll.REFERENCE_HZ)
        if other is not None and other != band and held is not None:
            others.append((other, held, divide * pll.REFERENCE_HZ))
    temp_coefficient, supply_coefficient, found, ends, by_band = drift(
        header, netlist, mro, folder, corner, band, vlock, pll.DIVIDE * pll.REFERENCE_HZ,
        others)
    for (temp, supply), value in sorted(found.items()):
        print(f"drift run: {temp:g} C, {supply:.3f} V: {value / 1e9:.5f} GHz", file=sys.stderr)
    for code, value in sorted(by_band.items()):
        print(f"drift in band {code}: {value * 1e6:+.1f} ppm/C", file=sys.stderr)
    for temp, values in sorted(ends.items()):
        print(f"taps at {temp:g} C: " + ", ".join(f"{name} {value:.4f}"
                                                  for name, value in values.items())
              + " V", file=sys.stderr)
    params["drift"] = {"temp_coefficient": temp_coefficient,
                       "supply_coefficient": supply_coefficient}
    params["startup"] = biastaps.startup_parameters(header, netlist, folder, corner.vdd)
    print(f"bias start-up: ready {params['startup']['ready_s'] * 1e9:.0f} ns, settled "
          f"{params['startup']['settled_s'] * 1e9:.0f} ns after the ramp", file=sys.stderr)
    params = model_params.check(params)
    model_params.dump(params, folder / "model_params.json")
    print(f"block runs: {clock.time() - started:.0f} s", file=sys.stderr)

    # calibration's bracket on the phases bench's seeded dice
    dice = seedbracket.run_dice(header, netlist, mro, folder / "bracket", corner,
                                sorted(params["ring"]["bands"]))
    seedbracket.report(seedbracket.judge(params, dice))
    print(f"seeded bracket: {clock.time() - started:.0f} s", file=sys.stderr)

    span = drift_span(params, band, vlock)
    taps = params["taps"]
    tap_span = taps["vh"] - taps["vl"]
    print(f"drift: {temp_coefficient * 1e6:+.1f} ppm/C, {supply_coefficient * 1e2:+.3f} %/V "
          f"at {vlock:.4f} V in band {band}", file=sys.stderr)
    print(f"drift_span_mv = {span * 1e3:.3f}")
    print(f"drift_code = {math.ceil(256 * span / tap_span)}")
    print(f"drift_code_limit = {estimate.drift_limit(params)}")
    # temperature swing on each side that the DRIFT register's margin holds
    per_c = span / (TEMPERATURES[1] - TEMPERATURES[0]
                    + abs(supply_coefficient / temp_coefficient) * (SUPPLIES[1] - SUPPLIES[0]))
    print(f"drift_covered_c = {sequencer.DRIFT / 256 * tap_span / per_c:.1f}")

    # room for vctrl after calibration at each end; a calibration or hold
    # that fails leaves the figure unprinted, so its row fails
    held = holdroom.room(hold_ends(params, ends, by_band), params["controller"]["gain"],
                         params["controller"]["drift"])
    holdroom.report(held, sys.stderr)
    print(f"drift_hold_failures = {len(held.failures)}")
    if held.smallest is not None:
        print(f"drift_hold_mv = {held.smallest * 1e3:.2f}")
    gain = sequencer.ideal_gain(pll.CROSSOVER_HZ, estimate.COUNT_WINDOW, pll.REFERENCE_HZ,
                                taps["vh"] - taps["vl"], params["filter"]["r1"],
                                params["pump"]["lsb_a"])
    print(f"gain_code = {gain:.1f}")

    loops, times, failures, waits, warm, tap_errors = [], [], [], [], [], []
    settle = params["startup"]["settled_s"]
    for divide in estimate.MODULI:
        result = estimate.lock(params, divide)
        if result.search_edges:
            waits.append(result.search_edges[0] / pll.REFERENCE_HZ - settle)
        tap_errors.append(result.tap_error_v)
        settled_start = estimate.lock(params, divide, cold=False)
        if settled_start.locked:
            warm.append(estimate.lock_seconds(params, settled_start))
        events = "; ".join(f"{cycle}: {text}" for cycle, text in result.events)
        print(f"modulus {divide}: {events}", file=sys.stderr)
        if not result.locked:
            failures.append(divide)
            continue
        times.append(estimate.lock_seconds(params, result))
        found = estimate.modulus_loop(params, divide, result.band)
        if found is None:
            failures.append(divide)
            continue
        loops.append(found)
        print(f"modulus {divide}: band {found.band}, counts {found.count_vh} to "
              f"{found.count_vl} (sequence {result.count_vh} to {result.count_vl}), icp "
              f"{found.icp} (sequence {result.icp}), vctrl {found.vlock:.4f} V, kvco "
              f"{found.kvco / 1e9:.3f} GHz/V, crossover {found.crossover_hz / 1e6:.2f} MHz, "
              f"bandwidth {found.bandwidth_hz / 1e6:.2f} MHz, peaking {found.peaking_db:.3f} dB, "
              f"lock {times[-1] * 1e6:.3f} us ({result.lock_edge} cycles from reset release)",
              file=sys.stderr)
    print(f"model_failures = {len(failures)}")

    # trim codes as the controller computes them, in the band its sequence
    # accepts, or else the band the calibration bracketed without the margin
    ring_model = Pll(params)
    codes, missing = {}, []
    for divide in estimate.MODULI:
        chosen = estimate.calibrated_band(ring_model, divide, params["controller"]["drift"])
        chosen = bands.get(divide) if chosen is None else chosen
        if chosen is None:
            missing.append(divide)
            continue
        count_vl, count_vh = estimate.counts(ring_model, chosen)
        codes[divide] = sequencer.trim(params["controller"]["gain"], divide, count_vl, count_vh)
        print(f"modulus {divide}: trim in band {chosen}, counts {count_vh} to {count_vl}, "
              f"icp {codes[divide]}", file=sys.stderr)
    print(f"icp_moduli_missing = {len(missing)}")
    if codes and None not in codes.values():
        print(f"icp_code_min = {min(codes.values())}")
        print(f"icp_code_max = {max(codes.values())}")
    # a modulus that neither trims nor locks leaves the figures unprinted,
    # so their rows fail
    if not failures:
        print(f"bw_min_mhz = {min(item.bandwidth_hz for item in loops) / 1e6:.3f}")
        print(f"bw_max_mhz = {max(item.bandwidth_hz for item in loops) / 1e6:.3f}")
        print(f"peaking_db = {max(item.peaking_db for item in loops):.3f}")
        print(f"lock_us = {max(times) * 1e6:.3f}")
    # the sequence against the bias's start-up, and lock from a settled bias
    print(f"bias_ready_ns = {params['startup']['ready_s'] * 1e9:.1f}")
    print(f"bias_settled_ns = {settle * 1e9:.1f}")
    if len(waits) == len(estimate.MODULI):
        print(f"bias_wait_ns = {min(waits) * 1e9:.1f}")
    print(f"count_tap_error_mv = {max(tap_errors) * 1e3:.3f}")
    if len(warm) == len(estimate.MODULI):
        print(f"lock_settled_bias_us = {max(warm) * 1e6:.3f}")

    # jitter at N = 16, in the band and with the code that the sequence gives
    import isf
    levels = [spicerun.upper_level(folder, level) for level in spicerun.LEVELS]
    chosen = next((item for item in loops if item.divide == pll.DIVIDE), None)
    if chosen is None:
        raise measure.MeasureError(f"N = {pll.DIVIDE} has no trimmed loop for the jitter estimate")
    grid = np.geomspace(1e4, 1e9, 601)
    linear = from_params(params, chosen.icp, chosen.kvco, pll.DIVIDE)
    figures = isf.jitter_figures(header, netlist, levels, folder / "jitter", corner, chosen.band,
                                 chosen.vlock,
                                 {"kvco": chosen.kvco, "code": chosen.icp,
                                  "icp": chosen.icp * params["pump"]["lsb_a"],
                                  "divide": pll.DIVIDE, "r1": params["filter"]["r1"],
                                  "c1": params["filter"]["c1"], "c2": params["filter"]["c2"],
                                  "frequency": grid, "closed": linear.closed(grid),
                                  "reset_s": params["pfd"]["reset_s"]})
    # the reset pulse is the detector's, printed above
    for name, value in figures.items():
        if name != "reset_pulse_ps":
            print(f"{name} = {value:.4g}")

    # ring model at the lock point of N = 16, against a schematic run there
    import cellop
    ring = cellop.mro_predictions(header, netlist, levels, folder, corner, band, vlock, bias)
    print(f"ring model at band {band}, vctrl {vlock:.4f} V: latch share {ring['latch_share']}, "
          f"pushing by path {ring['pushing_paths']}", file=sys.stderr)
    cellop.print_figures(ring)
    print(f"model bench: {clock.time() - started:.0f} s", file=sys.stderr)
