"""Oscillator bench.

The ring runs with its bias block, its four buffers and their lane loads.
vctrl is held by a source at the taps that the bias block gives at this
corner, so the band table covers only what calibration can use.
"""

import argparse
import atexit
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import bandplan  # noqa: E402
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402
from model import sequencer  # noqa: E402

REFERENCE_HZ = 250e6

# pushing is the slope at the corner's own supply, so at 0.665 V the low case
# runs 1 % under the supply range
SUPPLY_STEP = 0.01
PUSH_CYCLES = 50
# the pushing runs start from rest, as the ring does: at tt, 0 C,
# R +20 % and C -20 % a kick held it latched for 2.7 ns. 4 ns covers the
# growth (1.1 ns at most) and the amplitude's settling
PUSH_SETTLE_NS = 4.0
# the envelope may move this much over the pushing window
PUSH_DRIFT = 0.01
# a pair whose envelope still moves runs again this much longer; at tt, 105 C,
# 0.735 V, R and C at +20 % it moved by 1.00 % over the window after 4 ns
PUSH_LONGER_NS = 12.0


def settled_frequency(time, signal, cycles, after):
    """Mean frequency over the last `cycles` cycles after `after`, whose
    envelope must hold within PUSH_DRIFT."""
    frequency = measure.frequency(time, signal, cycles=cycles, after=after)
    times, peaks = bandplan.envelope(time, signal)
    window = peaks[times >= time[-1] - cycles / frequency]
    if window.size < 8:
        raise measure.MeasureError("too few half cycles in the window")
    fifth = max(2, window.size // 5) // 2 * 2
    drift = window[-fifth:].mean() / window[:fifth].mean() - 1
    if abs(drift) > PUSH_DRIFT:
        raise bandplan.NotSettled(f"the envelope moves by {100 * drift:+.2f} % over the window")
    return frequency


def pushing_stop_ns(frequency, cycles=PUSH_CYCLES):
    # a run aims at its target from a fit that missed by 2 % at a crossing,
    # so it runs a tenth more cycles than it measures
    return PUSH_SETTLE_NS + (1.1 * cycles + 2) / frequency * 1e9


def held_frequency(folder, name, cycles=PUSH_CYCLES):
    time, signal = bandplan.differential(folder / f"{name}.raw")
    return settled_frequency(time, signal, cycles, PUSH_SETTLE_NS * 1e-9)


def pushing_runs(header, netlist, mro, folder, corner, points, step_ps=bandplan.STEP_PS):
    """Pushing at each aimed point, with the supply SUPPLY_STEP under and
    over the corner's own: {target_ghz: (band, vctrl, frequency, pushing)}.
    The mean of the two frequencies stands for the ring at the corner's
    supply; a target missed by more than TARGET_TOLERANCE has its vctrl moved
    once along the band's gain, and both its runs are made again. A pair
    whose envelope still moves runs again once, PUSH_LONGER_NS longer."""
    if not points:
        return {}
    points = dict(points)
    found = {}
    pending = list(points)
    moved, longer = set(), set()
    for attempt in range(3):
        cases = []
        for target in pending:
            band, vctrl, _ = points[target]
            stop = pushing_stop_ns(target * 1e9) + (PUSH_LONGER_NS if target in longer else 0.0)
            for sign, label in ((-1, "low"), (1, "high")):
                cases.append((f"push_{bandplan.tag_of(target)}_{label}", band, vctrl,
                              corner.vdd * (1 + sign * SUPPLY_STEP), stop))
        bandplan.run_rest(header, netlist, mro, cases, folder,
                          "pushing" if attempt == 0 else f"pushing_again{attempt}", step_ps)
        again = []
        for target in pending:
            band, vctrl, _ = points[target]
            try:
                low = held_frequency(folder, f"push_{bandplan.tag_of(target)}_low")
                high = held_frequency(folder, f"push_{bandplan.tag_of(target)}_high")
            except bandplan.NotSettled as error:
                if target in longer:
                    raise
                print(f"pushing at {target} GHz: {error}, run again {PUSH_LONGER_NS:g} ns longer",
                      file=sys.stderr)
                longer.add(target)
                again.append(target)
                continue
            frequency = (low + high) / 2
            value = measure.pushing(low, high, corner.vdd * (1 - SUPPLY_STEP),
                                    corner.vdd * (1 + SUPPLY_STEP))
            found[target] = (band, vctrl, frequency, value)
            if target not in moved and bandplan.missed_by(frequency, target):
                points[target] = bandplan.moved_aim(points[target], frequency, target)
                moved.add(target)
                again.append(target)
        pending = again
        if not pending:
            break
    if pending:
        raise measure.MeasureError(f"pushing at {pending} GHz not measured in {attempt + 1} runs")
    return found


def bracket_range(table, drift=sequencer.DRIFT):
    """Lowest and highest frequency that the controller's bracket accepts in
    some band, from the counts at vl and vh over its window."""
    window = sequencer.BRACKET_WINDOW / REFERENCE_HZ
    low, high = [], []
    for band in table.complete:
        count_vl, count_vh = round(table.fast[band] * window), round(table.slow[band] * window)
        room = sequencer.margin(count_vl, count_vh, drift)
        if count_vl > count_vh and count_vh + room <= count_vl - room:
            low.append(count_vh + room)
            high.append(count_vl - room)
    if not low:
        raise measure.MeasureError("the bracket accepts no band")
    return min(low) / window, max(high) / window


def slowest_start(results):
    """The case that takes longest to full swing: (name, growth time)."""
    if not results:
        raise measure.MeasureError("no case started")
    name = max(results, key=lambda key: results[key][1])
    return name, results[name][1]


def ring_model_error(header, netlist, folder, corner, table):
    """The ring model against every band table run and every vm run of the
    aim: the largest |model / schematic - 1| and the point where it falls."""
    import cellop
    measured = {}
    for key, (frequency, _, _) in table.results.items():
        band, tap = key.split("_")
        measured[(int(band[1:]), table.bias[tap])] = (key, frequency)
    for band, frequency in table.middle.items():
        measured[(band, table.bias["vm"])] = (f"b{band:02d}_vm", frequency)
    if not measured:
        raise measure.MeasureError("no schematic run to set the ring model against")
    started = time.process_time() + cellop.children_cpu()
    states = cellop.ring_model(header, netlist, folder, corner, measured)
    print(f"ring model: {len(states)} points, "
          f"{time.process_time() + cellop.children_cpu() - started:.1f} CPU s", file=sys.stderr)
    errors = {}
    for point, (key, frequency) in sorted(measured.items()):
        predicted = states[point].frequency
        errors[key] = predicted / frequency - 1
        print(f"ring model {key}: {predicted / 1e9:.3f} GHz against {frequency / 1e9:.3f} GHz, "
              f"{100 * errors[key]:+.1f} %", file=sys.stderr)
    worst = max(errors, key=lambda key: abs(errors[key]))
    return 100 * abs(errors[worst]), worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a locked corner, outside signoff")
    parser.add_argument("--step-scale", type=float, default=1.0,
                        help="scales the largest time step, for the convergence check")
    args = parser.parse_args()
    corner = spicerun.current_corner(args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/osc/{corner.name}")
    header, netlist = spicerun.prepare(folder, corner)
    mro = spicerun.upper_level(folder, "mro")
    step_ps = bandplan.STEP_PS * args.step_scale

    bias = bandplan.tap_voltages(header, netlist, mro, folder)
    for name, value in bias.items():
        print(f"{name} = {value:.4f}")

    # band table at vl (fast end) and vh (slow end), each started from rest
    table = bandplan.band_table(header, netlist, mro, folder, corner, bias, step_ps)
    print(f"bands_not_starting = {len(table.dead)}")
    if not table.results:
        raise measure.MeasureError("the ring starts in no band")
    slowest, grown = slowest_start(table.results)
    print(f"slowest start: {slowest}", file=sys.stderr)
    print(f"startup_growth_ns = {grown * 1e9:.3f}")
    print(f"swing_min_v = {min(value[2] for value in table.results.values()):.4f}")
    for band in range(bandplan.BANDS):
        if band in table.complete:
            growth_ns = max(table.results[f"b{band:02d}_{tap}"][1] for tap in ("vl", "vh")) * 1e9
            print(f"band{band:02d}: {table.slow[band] / 1e9:.3f} to {table.fast[band] / 1e9:.3f} GHz, "
                  f"kvco {table.kvco[band] / 1e9:+.2f} GHz/V, growth {growth_ns:.2f} ns",
                  file=sys.stderr)
        else:
            print(f"band{band:02d}: not starting at every tap", file=sys.stderr)
    measured = np.array([value[0] for value in table.results.values()])
    print(f"fmin_ghz = {measured.min() / 1e9:.4f}")
    print(f"fmax_ghz = {measured.max() / 1e9:.4f}")
    low, high = bracket_range(table)
    print(f"bracket_low_ghz = {low / 1e9:.4f}")
    print(f"bracket_high_ghz = {high / 1e9:.4f}")

    # crossed band ends fail the overlap as well as the gain's sign
    rising = table.rising()
    for band in rising:
        print(f"band{band:02d}: frequency rises with vctrl", file=sys.stderr)
    print(f"kvco_rising_bands = {len(rising)}")
    if len(table.complete) >= 2 and not rising:
        overlap = measure.band_overlap([table.slow[b] for b in table.complete],
                                       [table.fast[b] for b in table.complete])
    else:
        overlap = -1.0
    print(f"overlap_min_pct = {100 * overlap:.2f}")

    # operating points and pushing with vctrl held
    points = bandplan.aim(header, netlist, mro, folder, corner, table, bandplan.TARGETS_GHZ,
                          step_ps)
    for target, (band, vctrl, gain) in points.items():
        print(f"kvco_{bandplan.tag_of(target)}_ghz_v = {gain / 1e9:.3f}")
    for target, (band, vctrl, frequency, value) in pushing_runs(
            header, netlist, mro, folder, corner, points, step_ps).items():
        gain = table.kvco[band]
        print(f"{target} GHz: band {band}, vctrl {vctrl:.4f} V, {frequency / 1e9:.4f} GHz, "
              f"kvco {gain / 1e9:+.3f} GHz/V, T x |kvco| {(corner.temp + 273.15) * abs(gain) / 1e9:.0f}",
              file=sys.stderr)
        print(f"pushing {bandplan.tag_of(target)}: signed {value:+.4f} %/%", file=sys.stderr)
        print(f"pushing_{bandplan.tag_of(target)}_pct = {abs(value):.4f}")

    # ring model against the runs above
    error, worst = ring_model_error(header, netlist, folder, corner, table)
    print(f"ring model: largest error at {worst}", file=sys.stderr)
    print(f"ring_model_err_pct = {error:.2f}")


if __name__ == "__main__":
    atexit.register(spicerun.report_cpu)
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
