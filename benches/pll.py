"""Closed-loop bench of sauqpll.

The bench first does what calibration does, on the ring and its bias alone:
a binary band search at vm and a bracket at vl and vh, from which it sets
icp for the aimed crossover and estimates the vctrl of lock. The loop then
starts with vctrl and C1 at that estimate, the pump's current code at zero,
and the reference placed so that it leads the feedback edge by the preset
phase error. The code is applied two nanoseconds before that reference edge.
A short first run with the code at zero finds the feedback edges.

Where the whole transistor run takes too long a corner, two runs serve in its
place: the settling run with a behavioural oscillator and divider fitted at
the same corner, and ten reference cycles on transistors alone.
"""

import argparse
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import osc  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

MODELS = Path(__file__).resolve().parent / "models"

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 16
PHASE_ERROR = 40e-12
# half the phase detector's lock window, and settled to 2 ps peak to peak
LOCK_BOUND = 25e-12
LOCK_SPREAD = 2e-12
LOCK_CYCLES = 32
EDGE = 20e-12
CODE_RAMP = 0.5e-9
LANE_FF = 20.0
STEP = 3e-12

# loop filter and the aimed crossover
R1 = 8e3
CROSSOVER_HZ = 9e6
ICP_LSB = 1e-6
ICP_RANGE = (16, 127)

# the first run ends here; vb and the divider have settled long before
PROBE_STOP = 24e-9
PROBES = 3
# a residual of 2e-4 leaves the loop about 3 ps of slow tail to settle
PROBE_TOLERANCE = 2e-4
RETRY_SCALES = (1.0, 0.7, 0.5)
# at ss the loop's slow tail (its zero at 0.63 MHz with R1 and C1 at +20 %)
# needs about 400 ns after release to settle inside the lock spread; the
# whole run then took 24 minutes, inside the 30 a corner, so every corner
# runs the whole loop and the two-run form stays for longer runs
SETTLE_AFTER = {"ss": 400e-9}
WHOLE_SETTLE = 200e-9
SHORT_CYCLES = 10
BEHAVIOURAL_SETTLE = 800e-9
# no 4 GHz node in the settling run; 10 ps and more stop ngspice at the
# first feedback edge
BEHAVIOURAL_STEP = 7e-12
CALIBRATION_STOP_NS = 8.0


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


# calibration on the ring

def calibrate(header, netlist, mro, folder, corner):
    """Band search at vm, bracket at vl and vh; returns the loop's presets."""
    bias = None
    target = DIVIDE * REFERENCE_HZ
    measured = {}

    def frequency(band, tap):
        key = (band, tap)
        if key not in measured:
            name = f"cal_b{band:02d}_{tap}"
            cases = [(name, band, bias[tap], corner.vdd)]
            spicerun.run(osc.ring_deck(header, netlist, mro, cases, CALIBRATION_STOP_NS),
                         folder, name)
            measured[key] = osc.ring_frequency(Path(folder) / f"{name}.raw",
                                               CALIBRATION_STOP_NS)
        return measured[key]

    spicerun.run(osc.ring_deck(header, netlist, mro, []), folder, "taps")
    bias = osc.taps(folder)

    # band 0 is the fastest; keep the slowest band still above the target at vm
    band = 0
    for bit in (8, 4, 2, 1):
        if frequency(band | bit, "vm") >= target:
            band |= bit
    if frequency(band, "vm") < target:
        raise measure.MeasureError(f"no band reaches {target / 1e9:.2f} GHz at vm")
    for candidate in (band, band + 1):
        if candidate > 15:
            continue
        if frequency(candidate, "vh") <= target <= frequency(candidate, "vl"):
            band = candidate
            break
    else:
        raise measure.MeasureError("the target lies in no band between vl and vh")

    taps = np.array([bias["vl"], bias["vm"], bias["vh"]])
    frequencies = np.array([frequency(band, tap) for tap in ("vl", "vm", "vh")])
    kvco = (frequencies[2] - frequencies[0]) / (taps[2] - taps[0])
    icp = int(round(2 * np.pi * CROSSOVER_HZ * DIVIDE / (R1 * abs(kvco)) / ICP_LSB))
    if not ICP_RANGE[0] <= icp <= ICP_RANGE[1]:
        raise measure.MeasureError(f"icp code {icp} lies outside {ICP_RANGE}")

    # vctrl of lock from the quadratic through the three taps
    fit = np.polyfit(taps - bias["vm"], frequencies, 2)
    roots = np.roots(fit - np.array([0, 0, target]))
    roots = roots[np.isreal(roots)].real + bias["vm"]
    roots = roots[(roots >= taps[0] - 0.05) & (roots <= taps[2] + 0.05)]
    if roots.size == 0:
        raise measure.MeasureError("no vctrl of lock between the taps")
    vlock = float(roots[0])
    return {"band": band, "icp": icp, "kvco": kvco, "vlock": vlock, "fit": fit,
            "taps": bias, "frequencies": frequencies}


# stimulus

def static_sources(vdd, band, icp, release):
    lines = ["vdd vdd 0 {vdd}", "vtb vtb 0 {vdd}"]
    for index, bit in enumerate(bits(band, 4)):
        lines.append(f"vband{index} band{index} 0 {vdd * bit:.4f}")
    for index, bit in enumerate(bits(icp, 7)):
        if bit and release is not None:
            # a slow ramp: a 20 ps edge into the wide dac switches stops ngspice
            lines.append(f"vicp{index} icp{index} 0 PWL(0 0 {release - CODE_RAMP:.6e} 0 "
                         f"{release:.6e} {vdd:.4f})")
        else:
            lines.append(f"vicp{index} icp{index} 0 0")
    for index, bit in enumerate(bits(DIVIDE, 5)):
        lines.append(f"vdiv{index} div_n{index} 0 {vdd * bit:.4f}")
    # loop closed from the start; the prescaler gated off and cleared
    lines += ["vcal cal_en 0 0", f"vsel0 cal_sel0 0 {vdd:.4f}", "vsel1 cal_sel1 0 0",
              "vgate cnt_gate 0 0", f"vclr cnt_clr 0 {vdd:.4f}"]
    return lines


def reference_driver(vdd, delay):
    # pulse source through two bench inverters on their own supply
    return [f"vrefsrc refsrc 0 PULSE(0 {vdd:.4f} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
            "Nrp1 refb refsrc vtb vtb pmos_lvt nfin=4 l=20n",
            "Nrn1 refb refsrc 0 0 nmos_lvt nfin=4 l=20n",
            "Nrp2 ref refb vtb vtb pmos_lvt nfin=8 l=20n",
            "Nrn2 ref refb 0 0 nmos_lvt nfin=8 l=20n"]


def control(stop, names, step=STEP):
    return [".control",
            f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
            f"write loop.raw {' '.join(names)}",
            ".endc", ".end"]


# decks

# the dynamic divider nodes leave ngspice without an operating point at ss;
# a 100 Mohm shunt on every node gives one, and draws at most 7 nA a node
OPTIONS = ".options rshunt=1e8 klu"


def transistor_deck(header, netlist, levels, corner, preset, vlock, delay, release, stop,
                    scale=1.0):
    lines = ["sauqpll closed loop", f".include {header}", f".include {netlist}"]
    lines += [f".include {level}" for level in levels]
    lines += static_sources(corner.vdd, preset["band"], preset["icp"], release)
    lines += reference_driver(corner.vdd, delay)
    lines += ["Xpll ref out_i out_q out_ib out_qb band0 band1 band2 band3",
              "+ icp0 icp1 icp2 icp3 icp4 icp5 icp6 div_n0 div_n1 div_n2 div_n3 div_n4",
              "+ cal_en cal_sel0 cal_sel1 cnt_gate cnt_clr fb cnt_clk cnt_lsb0 cnt_lsb1 cnt_lsb2",
              "+ lock_sample vdd 0 sauqpll"]
    for phase in ("i", "q", "ib", "qb"):
        lines.append(f"Clane_{phase} out_{phase} 0 {LANE_FF}f")
    lines += [OPTIONS,
              f".ic v(xpll.vctrl)={vlock:.5f} v(xpll.xlf.rc)={vlock:.5f} v(xpll.xlf.c1)={vlock:.5f}",
              ".ic v(xpll.i)=0.4 v(xpll.ib)=0.2 v(xpll.q)=0.3 v(xpll.qb)=0.3"]
    lines += control(stop, ["v(ref)", "v(fb)", "v(out_i)", "v(xpll.vctrl)", "v(xpll.up)",
                            "v(xpll.dn)", "v(lock_sample)", "i(vdd)"], STEP * scale)
    return "\n".join(lines) + "\n"


def behavioural_deck(header, netlist, corner, preset, vlock, delay, release, stop,
                     scale=1.0):
    """Bias, phase detector, pump and filter on transistors; ring, buffers
    and divider behavioural, fitted to the calibration runs of this corner."""
    fit = preset["fit"]
    vm = preset["taps"]["vm"]
    lines = ["sauqpll settling run", f".include {header}", f".include {netlist}",
             f".include {MODELS / 'vcodiv.sp'}"]
    lines += static_sources(corner.vdd, preset["band"], preset["icp"], release)
    lines += reference_driver(corner.vdd, delay)
    lines += ["Xbias iref vb vl vm vh vdd 0 bias",
              "Xpfd ref fb up dn lock_sample vdd 0 pfd",
              "Xcp up dn cal_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 iref vctrl vdd 0 cp",
              "Xlf vctrl vl vm vh cal_en cal_sel0 cal_sel1 vdd 0 loopfilter",
              f"Xvco vctrl fb vdd 0 vcodiv fnom={DIVIDE * REFERENCE_HZ:.6e} ndiv={DIVIDE} "
              f"v0={vm:.5f} f0={fit[2]:.6e} k1={fit[1]:.6e} k2={fit[0]:.6e}"]
    # the four triode pmos gates of the ring, each behind its 5 kohm
    for index in range(4):
        lines += [f"Rrv{index} vctrl rv{index} {{5k*rscale}}",
                  f"Crv{index} rv{index} 0 {{0.5f*cscale}}"]
    lines += [OPTIONS,
              f".ic v(vctrl)={vlock:.5f} v(xlf.rc)={vlock:.5f} v(xlf.c1)={vlock:.5f}"]
    lines += control(stop, ["v(ref)", "v(fb)", "v(vctrl)", "v(up)", "v(dn)",
                            "v(lock_sample)"], BEHAVIOURAL_STEP * scale)
    return "\n".join(lines) + "\n"


# runs

def place_reference(probe, vdd):
    """Reference delay and release time from the feedback edges of a probe.

    The pump code is zero in the probe, so the ring runs at the preset vctrl
    and the next feedback edge follows the probe's last one by one period."""
    reference = measure.crossings(probe["time"], probe["v(ref)"], vdd / 2)
    feedback = measure.crossings(probe["time"], probe["v(fb)"], vdd / 2)
    late = feedback[feedback > PROBE_STOP / 2]
    if late.size < 2 or reference.size == 0:
        raise measure.MeasureError("too few edges in the probe run")
    predicted = late[-1] + (late[-1] - late[-2])
    first = predicted - PHASE_ERROR
    delay = 1e-9 + (first - reference[0]) % PERIOD
    return delay, first - 2e-9, first


def run_deck(build, folder, name):
    """Run a deck, and again at a smaller maximum step where ngspice stops
    with "timestep too small": ASAP7 runs stop there at some step sizes only."""
    for attempt, scale in enumerate(RETRY_SCALES):
        try:
            raw, _ = spicerun.run(build(scale), folder, name)
            return raw
        except spicerun.SimulationError as error:
            if "timestep too small" not in str(error).lower() or scale == RETRY_SCALES[-1]:
                raise
            print(f"{name}: timestep too small, run again at "
                  f"{RETRY_SCALES[attempt + 1]:.2f} of the step", file=sys.stderr)


def feedback_rate(probe, vdd):
    feedback = measure.crossings(probe["time"], probe["v(fb)"], vdd / 2)
    late = feedback[feedback > PROBE_STOP / 2]
    if late.size < 3:
        raise measure.MeasureError("too few feedback edges in the probe run")
    return (late.size - 1) / (late[-1] - late[0])


def run_loop(make_deck, folder, vdd, preset, stop_after):
    """Probes with the pump code at zero, then the loop.

    A probe measures the ring at the preset vctrl in the whole deck, whose
    loads differ a little from the calibration runs, and vctrl is moved by
    the local slope of the bracket's fit toward N times the reference; the
    last probe also gives the feedback edges."""
    started = clock.time()
    vlock = preset["vlock"]
    fit = preset["fit"]
    vm = preset["taps"]["vm"]
    target = DIVIDE * REFERENCE_HZ
    for attempt in range(PROBES):
        raw = run_deck(lambda scale: make_deck(vlock, 1e-9, None, PROBE_STOP, scale),
                       folder, "loop")
        probe = rawfile.last(raw)
        rate = DIVIDE * feedback_rate(probe, vdd)
        print(f"probe {attempt + 1}: {rate / 1e9:.5f} GHz at vctrl {vlock:.5f} V",
              file=sys.stderr)
        if abs(rate / target - 1) < PROBE_TOLERANCE or attempt == PROBES - 1:
            break
        slope = 2 * fit[0] * (vlock - vm) + fit[1]
        vlock += (target - rate) / slope
    delay, release, first = place_reference(probe, vdd)
    raw.rename(Path(folder) / "probe.raw")
    raw = run_deck(lambda scale: make_deck(vlock, delay, release, first + stop_after, scale),
                   folder, "loop")
    return rawfile.last(raw), release, clock.time() - started


def edges(plot, name, vdd):
    return measure.crossings(plot["time"], plot[name], vdd / 2)


def phase_report(plot, vdd, release, label):
    reference = edges(plot, "v(ref)", vdd)
    feedback = edges(plot, "v(fb)", vdd)
    # a reference edge at the very end may have its feedback edge past the run
    reference = reference[(reference > release) & (reference < plot["time"][-1] - PERIOD / 2)]
    feedback = feedback[feedback > release - PERIOD / 2]
    at, error = measure.phase_errors(reference, feedback, PERIOD)
    for moment, value in zip(at, error):
        print(f"{label} {moment * 1e9:8.2f} ns {value * 1e12:9.2f} ps", file=sys.stderr)
    return reference, feedback, error


def first_correction(plot, vctrl_name, reference, error):
    """vctrl must fall when the reference leads (the oscillator gain is negative)."""
    time = plot["time"]
    vctrl = plot[vctrl_name]
    before = np.interp(reference[0] - 0.2e-9, time, vctrl)
    after = np.interp(reference[0] + 0.5e-9, time, vctrl)
    return (error[0] > 0 and after < before) or (error[0] < 0 and after > before)


def count_check(plot, feedback, vdd, cycles):
    last = feedback[-cycles:]
    clock_edges = edges(plot, "v(out_i)", vdd)
    counts = [int(np.count_nonzero((clock_edges > a) & (clock_edges <= b)))
              for a, b in zip(last[:-1], last[1:])]
    return len(counts) == cycles - 1 and all(count == DIVIDE for count in counts), counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--form", choices=["whole", "two"], default="whole",
                        help="the whole transistor run, or the settling run with a behavioural "
                             "ring and divider and ten cycles on transistors")
    parser.add_argument("--corner", help="a corner of the locked table, outside signoff")
    parser.add_argument("--settle", type=float,
                        help="seconds the whole run goes on after release")
    arguments = parser.parse_args()

    corner = spicerun.current_corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/pll/{corner.name}")
    header, netlist = spicerun.prepare(folder, corner)
    levels = [spicerun.upper_level(folder, level) for level in spicerun.LEVELS]
    vdd = corner.vdd

    preset = calibrate(header, netlist, levels[0], folder, corner)
    print(f"calibration: band {preset['band']}, icp {preset['icp']}, "
          f"kvco {preset['kvco'] / 1e9:.3f} GHz/V, vlock {preset['vlock']:.4f} V, "
          f"taps {preset['taps']}", file=sys.stderr)
    print(f"band = {preset['band']}")
    print(f"icp_code = {preset['icp']}")
    print(f"kvco_ghz_v = {abs(preset['kvco']) / 1e9:.3f}")
    print(f"vlock_v = {preset['vlock']:.4f}")

    def transistors(vlock, delay, release, stop, scale):
        return transistor_deck(header, netlist, levels, corner, preset, vlock, delay, release,
                               stop, scale)

    def behavioural(vlock, delay, release, stop, scale):
        return behavioural_deck(header, netlist, corner, preset, vlock, delay, release, stop,
                                scale)

    if arguments.form == "whole":
        settle = arguments.settle or SETTLE_AFTER.get(corner.name, WHOLE_SETTLE)
        plot, release, seconds = run_loop(transistors, folder, vdd, preset, settle)
        print(f"whole transistor run: {seconds:.0f} s", file=sys.stderr)
        reference, feedback, error = phase_report(plot, vdd, release, "loop")
        is_locked = measure.locked(reference, feedback, PERIOD, LOCK_BOUND, LOCK_CYCLES,
                                   LOCK_SPREAD)
        offset = float(np.mean(error[-LOCK_CYCLES:]))
        count_ok, counts = count_check(plot, feedback, vdd, LOCK_CYCLES)
        sign_ok = first_correction(plot, "v(xpll.vctrl)", reference, error)
        start = reference[-LOCK_CYCLES]
        print("whole_run = 1")
    else:
        plot, release, seconds = run_loop(behavioural, folder, vdd, preset,
                                          BEHAVIOURAL_SETTLE)
        print(f"settling run, behavioural ring and divider: {seconds:.0f} s", file=sys.stderr)
        reference, feedback, error = phase_report(plot, vdd, release, "settling")
        is_locked = measure.locked(reference, feedback, PERIOD, LOCK_BOUND, LOCK_CYCLES,
                                   LOCK_SPREAD)
        offset = float(np.mean(error[-LOCK_CYCLES:]))
        print(f"settling_final_error_ps = {error[-1] * 1e12:.2f}")

        plot, release, seconds = run_loop(transistors, folder, vdd, preset,
                                          SHORT_CYCLES * PERIOD + 1e-9)
        print(f"ten-cycle transistor run: {seconds:.0f} s", file=sys.stderr)
        reference, feedback, error = phase_report(plot, vdd, release, "short")
        count_ok, counts = count_check(plot, feedback, vdd, SHORT_CYCLES)
        sign_ok = first_correction(plot, "v(xpll.vctrl)", reference, error)
        start = reference[0]
        print("whole_run = 0")

    print(f"feedback counts {counts}", file=sys.stderr)
    power = measure.mean_power(plot["time"], plot["i(vdd)"], vdd, start, reference[-1])
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print(f"first_error_ps = {error[0] * 1e12:.2f}")
    print(f"final_error_ps = {error[-1] * 1e12:.2f}")
    print(f"locked = {int(is_locked)}")
    print(f"count_ok = {int(count_ok)}")
    print(f"sign_ok = {int(sign_ok)}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
