"""Room for vctrl after calibration at each end of the temperature range, on
ring runs at both ends.

At each temperature the whole oscillator deck (ring, bias, buffers and
loads) runs at the corner's process, spread and supply. The controller's
arithmetic picks the band and trim of every modulus from kicked runs at that
end's taps, and the band's runs at the other end's taps give the vctrl that
holds the target there. The model bench makes the same figure from its drift
plane; this runner is for design work and is not part of CI.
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
import bandplan  # noqa: E402
import biastaps  # noqa: E402
import driftcause  # noqa: E402
import measure  # noqa: E402
import modelblocks  # noqa: E402
import pll  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402
from model import holdroom, sequencer  # noqa: E402
from model.estimate import MODULI  # noqa: E402
from model.timestep import Ring as Law  # noqa: E402

TAPS = ("vl", "vm", "vh")


def run_folder(folder):
    """A folder of its own for ngspice, which reads the OSDI model from there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {spicerun.expand(spicerun.OSDI)}\n"
                                       "set num_threads=1\n")
    return folder


class Ring(pll.Ring):
    def measure(self, keys):
        missing = sorted({key for key in keys if key not in self.found})
        if not missing:
            return [self.found[key] for key in keys]
        self.batches += 1
        cases = [(f"cal_b{band:02d}_{tap}", band, self.bias[tap], self.corner.vdd)
                 for band, tap in missing]
        spicerun.run(bandplan.ring_deck(self.header, self.netlist, self.mro, cases,
                                        pll.CALIBRATION_STOP_NS),
                     self.folder, f"cal{self.batches}", raw=False)
        again = []
        for key, case in zip(missing, cases):
            try:
                self.found[key] = bandplan.ring_frequency(self.folder / f"{case[0]}.raw",
                                                          pll.CALIBRATION_STOP_NS)
            except measure.MeasureError as error:
                print(f"{error}; run again from rest", file=sys.stderr)
                again.append((key, case))
        # a kicked ring at 0 C with R and C at +20 % can stay latched for
        # several ns, so such a case runs again from rest as the oscillator
        # bench runs its cases
        if again:
            try:
                results, _ = bandplan.start_cases(self.header, self.netlist, self.mro,
                                                  self.folder, [case[:4] for _, case in again],
                                                  f"cal{self.batches}_rest")
            except (measure.MeasureError, spicerun.SimulationError) as error:
                # a rest deck whose operating point loses the bias core counts
                # as a ring that does not run, and the log says so
                print(f"cal{self.batches}_rest: {error}; counted as not running",
                      file=sys.stderr)
                results = {}
            for key, case in again:
                # the controller counts nothing from a ring that does not run
                self.found[key] = results[case[0]][0] if case[0] in results else 0.0
        return [self.found[key] for key in keys]


class RingEnd:
    """Ring runs at one temperature and supply, made as they are asked for."""

    def __init__(self, header, netlist, mro, folder, corner, supply, taps=None):
        self.folder = Path(folder)
        run_folder(self.folder)
        self.header, self.netlist = header, netlist
        self.bias = bandplan.tap_voltages(header, netlist, mro, self.folder)
        self.vtp = biastaps.threshold(header, netlist, self.folder, self.bias["vb"])
        if taps is not None:
            self.bias.update(taps(self))
        held = spicerun.Corner(corner.name, corner.process, supply, corner.temp, corner.params)
        self.ring = Ring(header, netlist, mro, self.folder, held, self.bias)

    def conductance(self):
        """The triode pmos's channel conductance against its gate, at this end's vb."""
        return driftcause.conductance(self.header, self.netlist, self.folder, self.bias["vb"],
                                      "triode")

    def at_tap(self, vctrl):
        for tap in TAPS:
            if abs(vctrl - self.bias[tap]) < 1e-9:
                return tap
        return None

    def law(self):
        bands = {}
        for band in range(bandplan.BANDS):
            values = [self.ring.found.get((band, tap), 0.0) for tap in TAPS]
            if min(values) > 0 and values[0] > values[1] > values[2]:
                bands[band] = values
        return Law({"taps": self.bias, "ring": {"bands": bands}})

    def frequency(self, band, vctrl):
        tap = self.at_tap(vctrl)
        if tap is not None:
            return self.ring.measure([(band, tap)])[0]
        law = self.law()
        if band not in law.fits:
            raise measure.MeasureError(f"band {band} is not measured at every tap")
        return law.frequency(band, vctrl)


def conductance_taps(reference):
    """Taps of an end from those of the reference end: vm gives the reference's
    Rv, and vl and vh keep their overdrive as a share of vm's."""
    gate, siemens = reference.conductance()
    held = float(np.interp(reference.bias["vm"], gate, siemens))
    top = reference.bias["vb"] - reference.vtp
    share = {tap: (top - reference.bias[tap]) / (top - reference.bias["vm"]) for tap in TAPS}

    def taps(end):
        gate, siemens = end.conductance()
        vm = float(np.interp(held, siemens[::-1], gate[::-1]))
        top = end.bias["vb"] - end.vtp
        return {tap: top - (top - vm) * share[tap] for tap in TAPS}
    return taps


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of the locked table, outside signoff")
    parser.add_argument("--temps", default="0,105")
    parser.add_argument("--supplies", help="supplies of the ends; the corner's own if left out")
    parser.add_argument("--drift", type=int, default=sequencer.DRIFT)
    parser.add_argument("--tap-law", choices=["bias", "conductance"], default="bias",
                        help="the bias block's taps, or taps that hold the first end's Rv "
                             "at vm and the overdrive shares of vl and vh, as a replica "
                             "triode against a resistor would give")
    arguments = parser.parse_args()
    started = clock.time()

    corner = spicerun.current_corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/tempends/{corner.name}")
    header, netlist = spicerun.prepare(folder, corner)
    mro = spicerun.upper_level(folder, "mro")
    temps = [float(value) for value in arguments.temps.split(",")]
    supplies = [float(value) for value in arguments.supplies.split(",")] \
        if arguments.supplies else [corner.vdd]

    # every end's search and bracket first, in batches
    runs, ends, law = {}, [], None
    targets = [divide * pll.REFERENCE_HZ for divide in MODULI]
    for temp in temps:
        warm = modelblocks.header_at(header, folder, temp)
        for supply in supplies:
            name = f"{temp:g} C, {supply:.3f} V"
            run = RingEnd(warm, netlist, mro, folder / f"{temp:g}c_{supply * 1e3:.0f}mv",
                          corner, supply, law)
            if arguments.tap_law == "conductance" and law is None:
                law = conductance_taps(run)
            searched = pll.band_search(run.ring, targets)
            run.ring.measure([(band + step, tap) for band in set(searched.values())
                              for step in (-1, 0, 1) for tap in ("vl", "vh")
                              if 0 <= band + step < bandplan.BANDS])
            runs[name] = run
            ends.append(holdroom.End(name, run.bias, run.frequency, run.bias["vb"], run.vtp,
                                     pll.REFERENCE_HZ))
            print(f"{name}: taps " + ", ".join(f"{key} {value:.4f}"
                                               for key, value in run.bias.items())
                  + f" V, vtp {run.vtp:.4f} V, top of the triode's range {ends[-1].ceiling:.4f} V",
                  file=sys.stderr)

    # each picked band at every tap of every end, then the hold
    picked = set()
    for end in ends:
        for divide in MODULI:
            found = holdroom.calibrate(end, divide, sequencer.GAIN, arguments.drift)
            if not found.error:
                picked.add(found.band)
    for run in runs.values():
        run.ring.measure([(band, tap) for band in sorted(picked) for tap in TAPS])
    for name, run in runs.items():
        for band in sorted(picked):
            values = run.ring.measure([(band, tap) for tap in TAPS])
            print(f"{name}: band {band}: " + ", ".join(f"{value / 1e9:.4f}" for value in values)
                  + " GHz at vl, vm, vh", file=sys.stderr)

    held = holdroom.room(ends, sequencer.GAIN, arguments.drift)
    holdroom.report(held, sys.stderr)
    worst = held.worst()
    if worst is not None:
        print(f"worst: N = {worst.calibration.divide}, calibrated at {worst.calibration.end}, "
              f"held at {worst.end}, vctrl {worst.vctrl:.4f} V", file=sys.stderr)
    print(f"drift_hold_failures = {len(held.failures)}")
    if held.smallest is not None:
        print(f"drift_hold_mv = {held.smallest * 1e3:.2f}")
    elif worst is not None:
        print(f"smallest room of the holds that ran: {worst.room * 1e3:.2f} mV", file=sys.stderr)
    print(f"tempends: {clock.time() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    atexit.register(spicerun.report_cpu)
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"tempends failed: {error}", file=sys.stderr)
        sys.exit(1)
