"""Why the ring at a held vctrl slows with temperature: kicked ring runs of
one band at both ends of the temperature range, against the triode PMOS's
conductance from a DC sweep of that device alone. Design runs, not in CI.

At each temperature the bench prints the band's frequency over a vctrl
sweep, the triode's conductance and Rv there, and the vctrl at the hot end
that gives the cold end's Rv. A ring run at that vctrl leaves the part of the
drift that Rv does not carry (the followers, the latch and the fixed
resistors).
"""

import argparse
import atexit
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bandplan  # noqa: E402
import biastaps  # noqa: E402
import measure  # noqa: E402
import modelblocks  # noqa: E402
import pll  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

SWEEP = (0.15, 0.20, 0.25, 0.30, 0.35)
# the cell's triode pmos; drain 1 mV under its source for the conductance at vsd = 0
TRIODE_FINS = 96
RF_OHM = 1e3
VSD = 1e-3


def conductance(header, netlist, folder, vb, name):
    body = f"""vdd vdd 0 {{vdd}}
vsource s 0 {vb:.6f}
vdrain d 0 {vb - VSD:.6f}
vgate g 0 0
Nmp d g s vdd pmos_lvt nfin={TRIODE_FINS} l=40n
"""
    control = f"dc vgate 0 0.5 0.002\nwrite {name}.raw v(g) i(vdrain)"
    spicerun.run(biastaps.deck(header, netlist, body, control), folder, name, raw=False)
    sweep = rawfile.last(Path(folder) / f"{name}.raw")
    return np.array(sweep["v(g)"]), np.abs(np.array(sweep["i(vdrain)"])) / VSD


def ring(header, netlist, mro, folder, band, points, supply, name):
    cases = [(f"{name}_{index}", band, vctrl, supply, pll.CALIBRATION_STOP_NS)
             for index, vctrl in enumerate(points)]
    spicerun.run(bandplan.ring_deck(header, netlist, mro, cases, pll.CALIBRATION_STOP_NS),
                 folder, name, raw=False)
    return [bandplan.ring_frequency(Path(folder) / f"{case[0]}.raw", pll.CALIBRATION_STOP_NS)
            for case in cases]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True, help="held vctrl at the cold end")
    parser.add_argument("--temps", default="0,105")
    arguments = parser.parse_args()

    corner = spicerun.current_corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/driftcause/{corner.name}")
    header, netlist = spicerun.prepare(folder, corner)
    mro = spicerun.upper_level(folder, "mro")
    rf = RF_OHM * corner.params["rscale"]
    cold, hot = [float(value) for value in arguments.temps.split(",")]

    found = {}
    for temp in (cold, hot):
        warm = modelblocks.header_at(header, folder, temp)
        taps = bandplan.tap_voltages(warm, netlist, mro, folder)
        gate, siemens = conductance(warm, netlist, folder, taps["vb"], f"triode_{temp:g}c")
        found[temp] = {"taps": taps, "warm": warm, "gate": gate, "siemens": siemens}
        print(f"{temp:g} C: " + ", ".join(f"{key} {value:.4f}" for key, value in taps.items())
              + " V", file=sys.stderr)

    # band over the sweep at both ends
    for temp in (cold, hot):
        item = found[temp]
        values = ring(item["warm"], netlist, mro, folder, arguments.band, SWEEP, corner.vdd,
                      f"sweep_{temp:g}c")
        for vctrl, value in zip(SWEEP, values):
            siemens = float(np.interp(vctrl, item["gate"], item["siemens"]))
            print(f"{temp:g} C, band {arguments.band}, vctrl {vctrl:.3f} V: {value / 1e9:.4f} GHz, "
                  f"triode {1 / siemens:.0f} ohm, rv {1 / (siemens + 1 / rf):.0f} ohm",
                  file=sys.stderr)
        item["sweep"] = values

    # the cold end's rv and the taps' move, at the hot end
    held = arguments.vctrl
    cold_siemens = float(np.interp(held, found[cold]["gate"], found[cold]["siemens"]))
    gate, siemens = found[hot]["gate"], found[hot]["siemens"]
    same_rv = float(np.interp(cold_siemens, siemens[::-1], gate[::-1]))
    moved = held + found[hot]["taps"]["vm"] - found[cold]["taps"]["vm"]
    base = ring(found[cold]["warm"], netlist, mro, folder, arguments.band, [held], corner.vdd,
                "held_cold")[0]
    values = ring(found[hot]["warm"], netlist, mro, folder, arguments.band,
                  [held, same_rv, moved], corner.vdd, "held_hot")
    for label, vctrl, value in zip(("same vctrl", "same rv", "moved with vm"),
                                   (held, same_rv, moved), values):
        print(f"{hot:g} C against {cold:g} C at {held:.4f} V, {label}: vctrl {vctrl:.4f} V, "
              f"{value / 1e9:.4f} against {base / 1e9:.4f} GHz, {100 * (value / base - 1):+.2f} %",
              file=sys.stderr)
    hot_sweep = np.array(found[hot]["sweep"])
    order = np.argsort(hot_sweep)
    needed = float(np.interp(base, hot_sweep[order], np.array(SWEEP)[order]))
    print(f"vctrl that holds {base / 1e9:.4f} GHz at {hot:g} C: {needed:.4f} V "
          f"({1e3 * (needed - held):+.1f} mV), vm moved {1e3 * (moved - held):+.1f} mV, "
          f"tap span {1e3 * (found[cold]['taps']['vh'] - found[cold]['taps']['vl']):.1f} and "
          f"{1e3 * (found[hot]['taps']['vh'] - found[hot]['taps']['vl']):.1f} mV",
          file=sys.stderr)


if __name__ == "__main__":
    atexit.register(spicerun.report_cpu)
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"driftcause failed: {error}", file=sys.stderr)
        sys.exit(1)
