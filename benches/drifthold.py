"""The whole transistor loop at one end of the temperature range with the
band and trim that calibration picks at the other end. Not part of CI.

Calibration is the controller's arithmetic on ring runs at the calibration
end (benches/tempends.py). The picked band is then run at the taps of the
loop's end for the quadratic that places vctrl and C1 before release, and the
loop runs as the loop bench's whole form does, with the controller RTL in
the loop, at N = 16 and the corner's process, spread and supply.
"""

import argparse
import atexit
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import modelblocks  # noqa: E402
import pll  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402
import tempends  # noqa: E402
from model import holdroom, sequencer  # noqa: E402

TAPS = ("vl", "vm", "vh")


def calibrated(run, name, divide):
    end = holdroom.End(name, run.bias, run.frequency, run.bias["vb"], run.vtp,
                       pll.REFERENCE_HZ)
    found = holdroom.calibrate(end, divide, sequencer.GAIN, sequencer.DRIFT)
    if found.error:
        raise measure.MeasureError(f"calibration at {name}: {found.error}")
    return found


def hold(header, netlist, levels, folder, corner, run, band, icp, settle, step):
    """Loop run at run's end in band with code icp; its verdict and figures."""
    frequencies = np.array(run.ring.measure([(band, tap) for tap in TAPS]))
    taps = np.array([run.bias[tap] for tap in TAPS])
    fit = np.polyfit(taps - run.bias["vm"], frequencies, 2)
    kvco = (frequencies[2] - frequencies[0]) / (taps[2] - taps[0])
    # the loop bench's root search keeps to the taps; here the lock point may
    # lie beyond them, so the search runs over the whole supply
    preset = {"taps": {"vl": 0.0, "vm": run.bias["vm"], "vh": corner.vdd}, "band": band,
              "icp": icp, "kvco": kvco, "frequencies": frequencies, "fit": fit}
    target = pll.DIVIDE * pll.REFERENCE_HZ
    vlock = pll.vctrl_for(preset, target)
    r1 = pll.R1 * corner.params["rscale"]
    c1 = pll.C1 * corner.params["cscale"]
    c2 = pll.C2 * corner.params["cscale"]
    # the code is the controller's, so the preset takes its current from the lsb at vm
    lsb = pll.pump_dc(header, netlist, folder, corner)["lsb"]
    offset = pll.tail_free_offset(pll.PHASE_ERROR, icp * lsb, kvco, r1, c1, c2, target)
    print(f"band {band} at the loop's end: "
          + ", ".join(f"{value / 1e9:.4f}" for value in frequencies)
          + f" GHz at the taps, lock point {vlock:.4f} V, kvco {kvco / 1e9:.3f} GHz/V",
          file=sys.stderr)
    bias = pll.bias_values(header, netlist, folder, corner.vdd)

    def transistors(vctrl, delay, release, stop, step, start, keep=None):
        return pll.transistor_deck(header, netlist, levels, corner, preset, vctrl, delay,
                                   release, stop, step, start, keep, folder)

    plot, release, seconds = pll.run_loop(transistors, folder, corner.vdd, preset, settle,
                                          step, target + offset, bias=bias)
    reference, feedback, error = pll.phase_report(plot, corner.vdd, release, "loop")
    locked = measure.locked(reference, feedback, pll.PERIOD, pll.LOCK_BOUND, pll.LOCK_CYCLES,
                            pll.LOCK_SPREAD)
    count_ok, _ = pll.count_check(plot, feedback, corner.vdd, pll.LOCK_CYCLES)
    vctrl = plot["v(xpll.vctrl)"]
    return {"locked": int(locked and count_ok), "vlock_v": vlock,
            "vctrl_end_v": float(vctrl[-1]), "vctrl_min_v": float(np.min(vctrl)),
            "vctrl_max_v": float(np.max(vctrl)),
            "static_offset_ps": float(np.mean(error[-pll.LOCK_CYCLES:])) * 1e12,
            "spread_ps": float(np.ptp(error[-pll.LOCK_CYCLES:])) * 1e12, "seconds": seconds}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--temps", default="0,105")
    parser.add_argument("--only", choices=["rising", "falling"],
                        help="one direction: rising calibrates at the cold end")
    parser.add_argument("--settle", type=float, default=pll.WHOLE_SETTLE)
    parser.add_argument("--step", type=float, default=pll.STEP,
                        help="largest time step of the loop runs, seconds")
    arguments = parser.parse_args()
    started = clock.time()

    corner = spicerun.current_corner(arguments.corner)
    root = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/drifthold/{corner.name}")
    header, netlist = spicerun.prepare(root, corner)
    cold, hot = [float(value) for value in arguments.temps.split(",")]
    directions = {"rising": (cold, hot), "falling": (hot, cold)}
    if arguments.only:
        directions = {arguments.only: directions[arguments.only]}

    runs, headers = {}, {}
    for temp in (cold, hot):
        folder = tempends.run_folder(root / f"{temp:g}c")
        headers[temp] = modelblocks.header_at(header, folder, temp)
        mro = spicerun.upper_level(folder, "mro")
        runs[temp] = tempends.RingEnd(headers[temp], netlist, mro, folder / "ring", corner,
                                      corner.vdd)

    verdicts = []
    for direction, (source, destination) in directions.items():
        name = f"{source:g} C"
        found = calibrated(runs[source], name, pll.DIVIDE)
        print(f"{direction}: calibrated at {name}, band {found.band}, icp {found.icp}",
              file=sys.stderr)
        folder = tempends.run_folder(root / direction)
        levels = [spicerun.upper_level(folder, level) for level in spicerun.LEVELS]
        result = hold(headers[destination], netlist, levels, folder, corner, runs[destination],
                      found.band, found.icp, arguments.settle, arguments.step)
        print(f"{direction}: held at {destination:g} C: " + ", ".join(
            f"{key} {value:.4f}" for key, value in result.items()), file=sys.stderr)
        print(f"drifthold_{direction}_locked = {result['locked']}")
        print(f"drifthold_{direction}_vctrl_v = {result['vctrl_end_v']:.4f}")
        verdicts.append(result["locked"])
    print(f"drifthold_failures = {len(verdicts) - sum(verdicts)}")
    print(f"drifthold: {clock.time() - started:.0f} s", file=sys.stderr)
    return 0 if all(verdicts) else 1


if __name__ == "__main__":
    atexit.register(spicerun.report_cpu)
    try:
        sys.exit(main())
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"drifthold failed: {error}", file=sys.stderr)
        sys.exit(1)
