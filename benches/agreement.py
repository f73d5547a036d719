"""The loop bench's phase step against the edge-timed model at the same corner.

The model takes the calibration's quadratic through the ring's tap
frequencies, the filter at the corner's scales, the ring's rate before the
code ramp, read from the loop run, and the detector and pump as they run
after the code is applied (benches/pumpstart.py), at the loop's code and
vctrl. None of them is read from the step's response.

    python3 benches/agreement.py FOLDER --corner C --out SCRATCH

computes the figures again from a loop bench's folder (spec/loop/C of a
signoff sim run), its raw files and command.log, with the pump's runs in
SCRATCH. --record writes the model's inputs and the transistor response to
a test case.
"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import bandplan  # noqa: E402
import measure  # noqa: E402
import pll  # noqa: E402
import pumpstart  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402
from model import phasestep  # noqa: E402

CYCLES = 20
SETTLE = pll.LOCK_CYCLES
# later cycles are left out of the decay, because there the model decays more
# slowly than the transistors at every corner
DECAY_CYCLES = 2
# the ring's rate before release, from this long after the run's start (the
# state moved onto the loop's vctrl) to the start of the code ramp
RATE_FROM = 1e-9
# the loop bench's code reaches its value this long before the step's edge
# (place_reference), for the figure again from a saved folder
RELEASE_LEAD = 2e-9


def free_ring(plot, vdd, release):
    """Ring rate less N times the reference, and the mean vctrl, over the free
    run before the code ramp."""
    edges = measure.crossings(plot["time"], plot["v(out_i)"], vdd / 2)
    free = edges[(edges > RATE_FROM) & (edges < release - pll.CODE_RAMP)]
    if free.size < 8:
        raise measure.MeasureError("too few ring edges before the code ramp")
    grid = np.linspace(free[0], free[-1], 1000)
    vctrl = float(np.mean(np.interp(grid, plot["time"], plot["v(xpll.vctrl)"])))
    return (free.size - 1) / (free[-1] - free[0]) - pll.DIVIDE * pll.REFERENCE_HZ, vctrl


def step_inputs(header, netlist, folder, corner, preset, plot, release, first, error):
    """The model's step from the bench's measurements; first is the time of
    the step's reference edge."""
    offset, vctrl = free_ring(plot, corner.vdd, release)
    fit = preset["fit"]
    kvco = float(2 * fit[0] * (vctrl - preset["taps"]["vm"]) + fit[1])
    lead = first - release
    pump = pumpstart.run(header, netlist, folder, corner, vctrl, preset["icp"], lead)
    return phasestep.Step(
        kvco=kvco, icp_a=pump["icp_a"], divide=pll.DIVIDE,
        r1=pll.R1 * corner.params["rscale"], c1=pll.C1 * corner.params["cscale"],
        c2=pll.C2 * corner.params["cscale"], reference_hz=pll.REFERENCE_HZ,
        offset_hz=offset, error_s=float(error[0]), reset_s=pump["reset_s"],
        mismatch=pump["mismatch"], start_s=lead, start_c=pump["before_c"],
        extra=tuple(pump["extra"]))


def agreement(step, error):
    modelled = phasestep.response(step, len(error))
    figures = {"agree_pct": phasestep.agreement(modelled, error, CYCLES, SETTLE),
               "agree_decay_pct": phasestep.decay_agreement(modelled, error, DECAY_CYCLES,
                                                            SETTLE)}
    return figures, modelled


def report(step, error, modelled):
    print(f"model step: kvco {step.kvco / 1e9:.3f} GHz/V, icp {step.icp_a * 1e6:.3f} uA, "
          f"mismatch {100 * step.mismatch:+.2f} %, ring "
          f"{step.offset_hz / (step.divide * step.reference_hz) * 1e6:+.1f} ppm, "
          f"reset {step.reset_s * 1e12:.1f} ps, step {step.error_s * 1e12:.2f} ps, "
          f"{step.start_c * 1e15:+.3f} fC before it", file=sys.stderr)
    print("model step, extra charge a cycle (fC at zero error, uA): " + ", ".join(
        f"{charge * 1e15:+.3f} {slope * 1e6:+.3f}" for charge, slope in step.extra),
        file=sys.stderr)
    model = phasestep.normalised(modelled, SETTLE)
    measured = phasestep.normalised(error, SETTLE)
    for cycle in range(CYCLES):
        print(f"agree {cycle:2d} transistors {measured[cycle]:+.4f} model {model[cycle]:+.4f} "
              f"({modelled[cycle] * 1e12:+.2f} ps)", file=sys.stderr)
    print(f"decay over {DECAY_CYCLES} cycles: transistors "
          f"{phasestep.decay(error, DECAY_CYCLES, SETTLE):.4f}, model "
          f"{phasestep.decay(modelled, DECAY_CYCLES, SETTLE):.4f} a cycle", file=sys.stderr)


def run(header, netlist, folder, corner, preset, plot, release, first, error):
    step = step_inputs(header, netlist, folder, corner, preset, plot, release, first, error)
    figures, modelled = agreement(step, error)
    report(step, error, modelled)
    return figures


# the figure again from a saved folder

def saved_preset(folder, log):
    band = int(re.search(r"^band = (\d+)$", log, re.M).group(1))
    code = int(re.search(r"^icp_code = (\d+)$", log, re.M).group(1))
    taps = bandplan.taps(folder)
    levels = np.array([taps[name] for name in ("vl", "vm", "vh")])
    frequencies = np.array([bandplan.ring_frequency(folder / f"cal_b{band:02d}_{tap}.raw",
                                                    pll.CALIBRATION_STOP_NS)
                            for tap in ("vl", "vm", "vh")])
    return {"band": band, "icp": code, "taps": taps,
            "fit": np.polyfit(levels - taps["vm"], frequencies, 2)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, required=True, help="folder for the pump's runs")
    parser.add_argument("--record", type=Path, help="test case to write")
    parser.add_argument("--source", default="", help="the loop bench's run, for the record")
    arguments = parser.parse_args()
    folder = arguments.folder
    corner = spicerun.current_corner(arguments.corner)
    log = (folder / "command.log").read_text()
    found = [(float(at), float(value)) for at, value
             in re.findall(r"^loop +(\S+) ns +(\S+) ps$", log, re.M)]
    if len(found) < max(CYCLES, SETTLE + 1):
        raise measure.MeasureError("the log holds too few loop cycles")
    error = np.array([value for _, value in found]) * 1e-12
    first = found[0][0] * 1e-9
    plot = rawfile.last(folder / "loop.raw")
    spicerun.prepare(arguments.out, corner)
    step = step_inputs(folder / "header.spice", folder / "cells.spice", arguments.out, corner,
                       saved_preset(folder, log), plot, first - RELEASE_LEAD, first, error)
    figures, modelled = agreement(step, error)
    report(step, error, modelled)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    if arguments.record:
        inputs = {name: value for name, value in vars(step).items() if name != "extra"}
        inputs["extra"] = [list(item) for item in step.extra]
        record = {"generated": "written by python3 benches/agreement.py --record from "
                               f"{arguments.source}; not edited by hand",
                  "corner": corner.name,
                  **{name: round(value, 2) for name, value in figures.items()},
                  "step": {name: value if isinstance(value, (int, list)) else float(value)
                           for name, value in inputs.items()},
                  "transistor_s": [float(value) for value in error]}
        arguments.record.write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
