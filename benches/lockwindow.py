#!/usr/bin/env python3
"""Lock window of the phase detector at each corner.

The detector drives the pump at code 64, its reference current and output
held by the bench at the corner's nominal iref and a mid-range vctrl.
Reference and feedback come through bench inverters, and the feedback edge
moves by one step each reference cycle across the sweep, so one run gives
lock_sample for every offset. The window on each side is the largest offset,
counted from zero, at which lock_sample stays low.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# the detector resets within about 0.2 ns, so a 2 ns period serves
PERIOD = 2e-9
EDGE = 20e-12
SWEEP_STEP = 2e-12
SWEEP_SPAN = 100e-12
# two cycles at zero offset first, so the detector and the lock flop start clean
LEAD_IN = 2
FIRST_EDGE = 1e-9
STEP = 2e-12
IREF = 9e-6
VCTRL = 0.3
# lock_sample is read this far after each reference edge, once the second
# edge has clocked the lock flop
READ_AFTER = 0.8e-9
PUMP_CODE = 64


def offsets(span=SWEEP_SPAN, step=SWEEP_STEP):
    """Feedback minus reference, one a cycle: from -span to +span."""
    count = int(round(span / step))
    return np.arange(-count, count + 1) * step


def pwl(edges, vdd, period=PERIOD):
    """A rail-to-rail pulse of half a period at each rising edge."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {vdd:.4f}",
                   f"{edge + period / 2:.6e} {vdd:.4f}", f"{edge + period / 2 + EDGE:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def driver(name, source):
    # two bench inverters on their own supply, as the loop bench drives ref
    return [f"v{name}src {name}src 0 {source}",
            f"Np{name}1 {name}b {name}src vtb vtb pmos_lvt nfin=4 l=20n",
            f"Nn{name}1 {name}b {name}src 0 0 nmos_lvt nfin=4 l=20n",
            f"C{name}b {name}b 0 0.15f",
            f"Np{name}2 {name} {name}b vtb vtb pmos_lvt nfin=8 l=20n",
            f"Nn{name}2 {name} {name}b 0 0 nmos_lvt nfin=8 l=20n",
            f"C{name} {name} 0 1f"]


def deck(header, netlist, vdd, sweep, period=PERIOD, probes=()):
    """The sweep's deck and its reference edges; probes names more vectors
    to write."""
    cycles = np.concatenate([np.zeros(LEAD_IN), sweep])
    reference = FIRST_EDGE + period * np.arange(cycles.size)
    feedback = reference + cycles
    stop = reference[-1] + period
    icp = [f"vicp{bit} icp{bit} 0 {vdd if PUMP_CODE >> bit & 1 else 0:.4f}" for bit in range(7)]
    lines = ["lock window of the phase detector", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vtb vtb 0 {vdd}", "vcal cal_en 0 0"] + icp
    lines += driver("ref", pwl(reference, vdd, period)) + driver("fb", pwl(feedback, vdd, period))
    lines += [f"iref iref 0 {IREF:g}", f"vctrl vctrl 0 {VCTRL:g}",
              "Xpfd ref fb up dn lock_sample vdd 0 pfd",
              "Xcp up dn cal_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 iref vctrl vdd 0 cp",
              # the flops' dynamic nodes float at dc, so a shunt gives the operating point;
              # at ss_cold it is found only by gmin stepping from the start
              ".options rshunt=1e9 noopiter", ".control", "set noaskquit",
              f"tran {STEP:g} {stop:.6e} 0 {STEP:g}",
              " ".join(["write lockwindow.raw v(ref) v(fb) v(lock_sample)", *probes]),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", reference[LEAD_IN:]


def samples(time, lock_sample, reference, vdd):
    """lock_sample after each reference edge: 0 low, 1 high, -1 between 0.2
    and 0.8 of vdd. At the edge of the window the lock flop can sit
    mid-rail for a whole cycle (ff, +46 ps), so such a sample is kept as
    undecided and ends the window like a high one."""
    time = np.asarray(time, dtype=float)
    lock_sample = np.asarray(lock_sample, dtype=float)
    reference = np.asarray(reference, dtype=float)
    when = reference + READ_AFTER
    if time.size < 2 or when[-1] > time[-1]:
        raise measure.MeasureError("the run ends before the last lock sample")
    level = np.interp(when, time, lock_sample)
    sampled = (level > vdd / 2).astype(int)
    sampled[(level > 0.2 * vdd) & (level < 0.8 * vdd)] = -1
    return sampled


def window(sweep, sampled):
    """Largest offset below and above zero, counted out from zero, with the
    sample cleanly low: (feedback early, feedback late), both as positive
    numbers."""
    sweep = np.asarray(sweep, dtype=float)
    sampled = np.asarray(sampled)
    if sweep.shape != sampled.shape or sweep.size == 0:
        raise measure.MeasureError("one sample is needed for each offset")
    if np.any(np.diff(sweep) <= 0):
        raise measure.MeasureError("the offsets must rise")
    middle = int(np.argmin(np.abs(sweep)))
    if sampled[middle]:
        raise measure.MeasureError("lock_sample is high at zero offset")
    sides = []
    for direction in (-1, 1):
        index = middle
        while 0 <= index + direction < sweep.size and not sampled[index + direction]:
            index += direction
        if index + direction in (-1, sweep.size):
            raise measure.MeasureError("lock_sample stays low to the end of the sweep")
        sides.append(abs(float(sweep[index])))
    return tuple(sides)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", help="locked corners, all five by default")
    arguments = parser.parse_args()
    corners = spicerun.locked_corners()
    names = arguments.corners or list(corners)
    sweep = offsets()
    print("| Corner | Feedback early, ps | Feedback late, ps | Undecided samples, ps |")
    print("|---|---|---|---|")
    for name in names:
        corner = spicerun.current_corner(name)
        folder = ROOT / "build" / "lockwindow" / name
        header, netlist = spicerun.prepare(folder, corner, cells=["pfd", "cp"])
        text, reference = deck(header, netlist, corner.vdd, sweep)
        raw, _ = spicerun.run(text, folder, "lockwindow")
        plot = rawfile.last(raw)
        sampled = samples(plot["time"], plot["v(lock_sample)"], reference, corner.vdd)
        early, late = window(sweep, sampled)
        undecided = ", ".join(f"{offset * 1e12:+.0f}" for offset in sweep[sampled < 0]) or "none"
        print(f"| {name} | {early * 1e12:.1f} | {late * 1e12:.1f} | {undecided} |")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"lock window failed: {error}", file=sys.stderr)
        sys.exit(1)
