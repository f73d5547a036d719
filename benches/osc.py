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

# measurement window
SETTLE_NS = 2.0
CYCLES = 8
# a ring that has started swings about 0.6 V differential at every corner
MIN_SWING = 0.2
DECAY = 0.8
# the run of each band is sized for these ends, which lie below the slowest
# corner; a case that oscillates but is still short of edges is run again longer
SLOW_BAND_GHZ = 1.1
FAST_BAND_GHZ = 4.5
RETRY_FACTOR = 2.0


class NotStarting(measure.MeasureError):
    pass


def ring_deck(header, netlist, mro, cases, stop_ns=STOP_NS):
    """One ngspice session; each case is (name, band, vctrl, supply[, stop_ns])."""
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
    for name, band, vctrl, supply, *stop in cases:
        lines.append(f"alter vctl dc={vctrl:.5f}")
        lines.append(f"alter vdd dc={supply:.5f}")
        for bit in range(4):
            lines.append(f"alter vband{bit} dc={supply if band >> bit & 1 else 0:.5f}")
        lines.append(f"tran {STEP_PS}p {stop[0] if stop else stop_ns:.3f}n 0 {STEP_PS}p")
        lines.append(f"write {name}.raw v(i) v(ib) v(q) v(qb) i(vdd)")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequency(raw, stop_ns=STOP_NS):
    """Frequency over the last cycles; NotStarting when the ring does not swing."""
    plot = rawfile.last(raw)
    time = plot["time"]
    signal = plot["v(i)"] - plot["v(ib)"]

    # a decaying ring still crosses zero, so judge start-up by the swing in
    # the two halves of the window
    start = min(SETTLE_NS * 1e-9, 0.4 * time[-1])
    middle = (start + time[-1]) / 2
    early = signal[(time >= start) & (time < middle)]
    late = signal[time >= middle]
    swing = late.max() - late.min()
    if swing < MIN_SWING or swing < DECAY * (early.max() - early.min()):
        raise NotStarting(f"{Path(raw).stem}: the ring has not started "
                          f"({swing * 1e3:.0f} mV late swing)")
    return measure.frequency(time, signal, cycles=CYCLES,
                             after=min(SETTLE_NS * 1e-9, stop_ns * 0.4e-9))


def band_stop_ns(band):
    """Run length for a band, from 1/f growing linearly with the bank code."""
    period_ns = 1 / FAST_BAND_GHZ + (1 / SLOW_BAND_GHZ - 1 / FAST_BAND_GHZ) * band / (BANDS - 1)
    return SETTLE_NS + (CYCLES + 2) * period_ns


def measure_cases(header, netlist, mro, folder, cases, name):
    """Frequencies of the cases that start; missing cases are left out."""
    spicerun.run(ring_deck(header, netlist, mro, cases), folder, name, raw=False)
    found, retry, dead = {}, [], []
    for case in cases:
        try:
            found[case[0]] = ring_frequency(folder / f"{case[0]}.raw", case[4])
        except NotStarting as error:
            print(error, file=sys.stderr)
            dead.append(case[0])
        except measure.MeasureError:
            retry.append(case[:4] + (case[4] * RETRY_FACTOR,))
    if retry:
        spicerun.run(ring_deck(header, netlist, mro, retry), folder, name + "_retry", raw=False)
        for case in retry:
            try:
                found[case[0]] = ring_frequency(folder / f"{case[0]}.raw", case[4])
            except NotStarting as error:
                print(error, file=sys.stderr)
                dead.append(case[0])
    return found, dead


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
    cases = [(f"b{band:02d}_{tap}", band, bias[tap], corner.vdd, band_stop_ns(band))
             for band in range(BANDS) for tap in ("vl", "vh")]
    found, dead = measure_cases(header, netlist, mro, folder, cases, "bands")
    print(f"bands_not_starting = {len(dead)}")
    if not found:
        raise measure.MeasureError("the ring starts in no band")

    # a band enters the table only with both ends
    complete = [band for band in range(BANDS)
                if f"b{band:02d}_vl" in found and f"b{band:02d}_vh" in found]
    fast = {band: found[f"b{band:02d}_vl"] for band in complete}
    slow = {band: found[f"b{band:02d}_vh"] for band in complete}
    kvco = {band: (slow[band] - fast[band]) / (bias["vh"] - bias["vl"]) for band in complete}
    for band in range(BANDS):
        if band in complete:
            print(f"band{band:02d}: {slow[band] / 1e9:.3f} to {fast[band] / 1e9:.3f} GHz, "
                  f"kvco {kvco[band] / 1e9:.2f} GHz/V", file=sys.stderr)
        else:
            print(f"band{band:02d}: not starting at every tap", file=sys.stderr)
    measured = np.array(list(found.values()))
    print(f"fmin_ghz = {measured.min() / 1e9:.4f}")
    print(f"fmax_ghz = {measured.max() / 1e9:.4f}")
    # a band whose ends cross still spans the range between them
    lower = [min(slow[b], fast[b]) for b in complete]
    upper = [max(slow[b], fast[b]) for b in complete]
    for band in complete:
        if slow[band] >= fast[band]:
            print(f"band{band:02d}: frequency rises with vctrl", file=sys.stderr)
    if len(complete) >= 2 and all(high > low for low, high in zip(lower, upper)):
        overlap = measure.band_overlap(lower, upper)
    else:
        overlap = -1.0
    print(f"overlap_min_pct = {100 * overlap:.2f}")
    if complete:
        gains = np.abs(list(kvco.values()))
        print(f"kvco_min_ghz_v = {gains.min() / 1e9:.3f}")
        print(f"kvco_max_ghz_v = {gains.max() / 1e9:.3f}")

    # pushing with vctrl held, in the band that holds each target nearest its centre
    cases = []
    points = {}
    for target in TARGETS_GHZ:
        frequency = target * 1e9
        inside = [band for band in complete if slow[band] <= frequency <= fast[band]]
        if not inside:
            print(f"no band reaches {target} GHz between the taps", file=sys.stderr)
            continue
        band = min(inside, key=lambda b: abs(np.log(frequency / np.sqrt(slow[b] * fast[b]))))
        vctrl = bias["vl"] + (fast[band] - frequency) / (fast[band] - slow[band]) * \
            (bias["vh"] - bias["vl"])
        tag = f"{target:.1f}".replace(".", "p")
        points[tag] = (band, vctrl)
        print(f"kvco_{tag}_ghz_v = {abs(kvco[band]) / 1e9:.3f}")
        stop = SETTLE_NS + (CYCLES + 2) / target
        for sign, label in ((-1, "low"), (1, "high")):
            supply = corner.vdd * (1 + sign * SUPPLY_STEP)
            cases.append((f"push_{tag}_{label}", band, vctrl, supply, stop))
    if not cases:
        return
    found, dead = measure_cases(header, netlist, mro, folder, cases, "pushing")
    if dead:
        raise measure.MeasureError(f"the ring stops in a pushing case: {', '.join(dead)}")
    for tag, (band, vctrl) in points.items():
        low = found[f"push_{tag}_low"]
        high = found[f"push_{tag}_high"]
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
