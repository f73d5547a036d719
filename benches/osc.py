"""Oscillator bench: band table between the bias taps, gain at the taps, pushing.

The ring runs with its bias block, its four buffers and their lane loads.
vctrl is held by a source at the taps that the bias block gives at this
corner, so the band table covers only what calibration can use.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

BANDS = 16
TARGETS_GHZ = (3.5, 4.0, 4.5)
SUPPLY_STEP = 0.01
STOP_NS = 6.0
STEP_PS = 2.0
LANE_FF = 20.0
# divider or prescaler clock input behind each buffer
NEXT_STAGE_FF = 0.5


def ring_deck(header, netlist, mro, cases, stop_ns=STOP_NS):
    """One ngspice session; each case is (name, band, vctrl, supply)."""
    lines = ["oscillator bench",
             f".include {header}", f".include {netlist}", f".include {mro}",
             "vdd vdd 0 {vdd}",
             "vctl vctrl 0 0.3"]
    for bit in range(4):
        lines.append(f"vband{bit} b{bit} 0 0")
    lines += ["Xbias iref vb vl vm vh vdd 0 bias",
              "* charge pump diode on the reference output",
              "Ncpd iref iref vdd vdd pmos_lvt nfin=4 l=20n",
              "Xmro i q ib qb vb vctrl b0 b1 b2 b3 vdd 0 mro"]
    for phase in ("i", "q", "ib", "qb"):
        lines += [f"Xbuf_{phase} {phase} out_{phase} vdd 0 clkbuf",
                  f"Clane_{phase} out_{phase} 0 {LANE_FF + NEXT_STAGE_FF}f"]
    lines += [".ic v(i)=0.45 v(ib)=0.15 v(q)=0.3 v(qb)=0.3",
              ".control", "set noaskquit",
              "op", "write taps.raw v(vb) v(vl) v(vm) v(vh) i(vdd)"]
    for name, band, vctrl, supply in cases:
        lines.append(f"alter vctl dc={vctrl:.5f}")
        lines.append(f"alter vdd dc={supply:.5f}")
        for bit in range(4):
            lines.append(f"alter vband{bit} dc={supply if band >> bit & 1 else 0:.5f}")
        lines.append(f"tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p")
        lines.append(f"write {name}.raw v(i) v(ib) v(q) v(qb) i(vdd)")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequency(raw, stop_ns=STOP_NS):
    plot = rawfile.last(raw)
    time = plot["time"]
    return measure.frequency(time, plot["v(i)"] - plot["v(ib)"], cycles=8,
                             after=stop_ns * 0.4e-9)


def taps(folder):
    plot = rawfile.last(Path(folder) / "taps.raw")
    return {name: float(plot[f"v({name})"][0]) for name in ("vb", "vl", "vm", "vh")}


def main():
    corner = spicerun.current_corner()
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/osc/{corner.name}")
    header, netlist = spicerun.prepare(folder, corner)
    mro = spicerun.upper_level(folder, "mro")

    # tap voltages at this corner
    spicerun.run(ring_deck(header, netlist, mro, []), folder, "taps")
    bias = taps(folder)
    for name, value in bias.items():
        print(f"{name} = {value:.4f}")

    # band table at vl (fast end) and vh (slow end)
    cases = [(f"b{band:02d}_{tap}", band, bias[tap], corner.vdd)
             for band in range(BANDS) for tap in ("vl", "vh")]
    spicerun.run(ring_deck(header, netlist, mro, cases), folder, "bands", raw=False)
    fast = np.array([ring_frequency(folder / f"b{band:02d}_vl.raw") for band in range(BANDS)])
    slow = np.array([ring_frequency(folder / f"b{band:02d}_vh.raw") for band in range(BANDS)])
    kvco = (slow - fast) / (bias["vh"] - bias["vl"])
    for band in range(BANDS):
        print(f"band{band:02d}: {slow[band] / 1e9:.3f} to {fast[band] / 1e9:.3f} GHz, "
              f"kvco {kvco[band] / 1e9:.2f} GHz/V", file=sys.stderr)
    print(f"fmin_ghz = {slow.min() / 1e9:.4f}")
    print(f"fmax_ghz = {fast.max() / 1e9:.4f}")
    print(f"overlap_min_pct = {100 * measure.band_overlap(slow, fast):.2f}")
    print(f"kvco_min_ghz_v = {np.abs(kvco).min() / 1e9:.3f}")
    print(f"kvco_max_ghz_v = {np.abs(kvco).max() / 1e9:.3f}")

    # pushing with vctrl held, in the band that holds each target nearest its centre
    cases = []
    points = {}
    for target in TARGETS_GHZ:
        frequency = target * 1e9
        inside = [band for band in range(BANDS) if slow[band] <= frequency <= fast[band]]
        if not inside:
            print(f"no band reaches {target} GHz between the taps", file=sys.stderr)
            continue
        band = min(inside, key=lambda b: abs(np.log(frequency / np.sqrt(slow[b] * fast[b]))))
        vctrl = bias["vl"] + (fast[band] - frequency) / (fast[band] - slow[band]) * \
            (bias["vh"] - bias["vl"])
        tag = f"{target:.1f}".replace(".", "p")
        points[tag] = (band, vctrl)
        print(f"kvco_{tag}_ghz_v = {abs(kvco[band]) / 1e9:.3f}")
        for sign, label in ((-1, "low"), (1, "high")):
            supply = corner.vdd * (1 + sign * SUPPLY_STEP)
            cases.append((f"push_{tag}_{label}", band, vctrl, supply))
    if cases:
        spicerun.run(ring_deck(header, netlist, mro, cases), folder, "pushing", raw=False)
    for tag, (band, vctrl) in points.items():
        low = ring_frequency(folder / f"push_{tag}_low.raw")
        high = ring_frequency(folder / f"push_{tag}_high.raw")
        value = measure.pushing(low, high, corner.vdd * (1 - SUPPLY_STEP),
                                corner.vdd * (1 + SUPPLY_STEP))
        print(f"pushing {tag}: band {band}, vctrl {vctrl:.3f} V, signed {value:+.4f} %/%",
              file=sys.stderr)
        print(f"pushing_{tag}_pct = {abs(value):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
