"""Calibration's bracket on the phases bench's seeded dice.

Each die is drawn exactly as the phases and bias benches draw it. Its bias
block gives its own vb and taps at the operating point, and its ring then
runs once with vb held there and vctrl stepped through its own vl, vm and vh
in every band of the nominal calibration's table. The ratio of each die's
frequency to that of the copy without mismatch, run the same way, scales the
nominal table, whose runs carry the buffers and their loads. The die's
counts then go through the controller's band search and bracket with the
reset DRIFT, for N = 14 to 18.
"""

import copy
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import phases  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402
from model import estimate, sequencer  # noqa: E402
from model.timestep import Pll  # noqa: E402

TAPS = ("vl", "vm", "vh")
STEP_PS = 3.0
# From the oscillator bench's kick the ring at vl still runs 0.2 % slow at
# 6 ns, and a later step of vctrl or of the band settles to 0.1 % within
# about 1.5 ns (ff, bands 15 and 14). The nominal copy runs the same steps,
# so what is left of the settling cancels in the ratio. In band 15 at ff,
# runs with vb held and runs with each die's bias block in the deck and a
# 12 ns first tap gave ratios within 0.05 % on five dice (schematic design
# runs).
FIRST_NS = 8.0
SEGMENT_NS = 2.5
MEASURE_NS = 1.2
EDGE_NS = 0.02
# the shift of a die's whole frequency that the sequence can take before it
# ends in error 1, looked for in these steps
SHIFT_STEP = 0.001
SHIFT_REACH = 0.1


def segments(bands):
    """(band, tap) in run order; the taps go back and forth, so that every
    band change keeps vctrl where it was."""
    order = []
    for index, band in enumerate(bands):
        taps = TAPS if index % 2 == 0 else TAPS[::-1]
        order += [(band, tap) for tap in taps]
    return order


def windows(count):
    """(start, stop) of each segment's measuring window, in ns."""
    ends = FIRST_NS + SEGMENT_NS * np.arange(count)
    return [(end - MEASURE_NS, end) for end in ends]


def pwl(values):
    """A piecewise-linear source text that holds each value over its segment."""
    points = [f"0n {values[0]:.5f}"]
    end = FIRST_NS
    for before, after in zip(values[:-1], values[1:]):
        points += [f"{end:.3f}n {before:.5f}", f"{end + EDGE_NS:.3f}n {after:.5f}"]
        end += SEGMENT_NS
    return f"pwl({' '.join(points)})"


def ring_lines(library, tag, seed):
    """The ring of one die, with the draws that it has in the phases bench's
    copy: the bias block and the pump's diode draw first."""
    whole = phases.copy_lines(library)
    names = [line.split()[0].lower() for line in whole[:phases.BIAS_LINES + 1]]
    if names != ["xbias", "ncpd", "xmro"]:
        raise measure.MeasureError("the phases bench's copy does not start with the bias "
                                   "block, the pump's diode and the ring")
    offsets = phases.draws(seed)
    nets = phases.copy_nets(tag)
    if offsets is not None:
        phases.flatten(whole[:phases.BIAS_LINES], library, tag, nets, offsets)
    return phases.flatten(whole[phases.BIAS_LINES:phases.BIAS_LINES + 1], library, tag, nets,
                          offsets)


def die_deck(header, library, tag, seed, taps, order, supply):
    lines = [f"seeded bracket {tag}", f".include {header}", "vdd vdd 0 {vdd}",
             f"vbias {tag}.vb 0 {taps['vb']:.5f}",
             f"vctl vctrl 0 {pwl([taps[tap] for _, tap in order])}"]
    for bit in range(4):
        levels = [supply if band >> bit & 1 else 0.0 for band, _ in order]
        lines.append(f"vband{bit} b{bit} 0 {pwl(levels)}")
    lines += ring_lines(library, tag, seed) + phases.start_lines(tag)
    stop = FIRST_NS + SEGMENT_NS * (len(order) - 1)
    lines += [".options klu", ".control", "set noaskquit",
              f"tran {STEP_PS:g}p {stop:.3f}n 0 {STEP_PS:g}p",
              f"write {tag}.raw v({tag}.i) v({tag}.ib)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def die_frequencies(raw, tag, order):
    plot = rawfile.last(raw)
    edges = measure.crossings(plot["time"], plot[f"v({tag}.i)"] - plot[f"v({tag}.ib)"])
    found = {}
    for key, (start, stop) in zip(order, windows(len(order))):
        inside = edges[(edges >= start * 1e-9) & (edges <= stop * 1e-9)]
        if inside.size < 3:
            raise measure.MeasureError(f"{tag}: band {key[0]} at {key[1]} gives "
                                       f"{inside.size} edges in its window")
        found[key] = (inside.size - 1) / (inside[-1] - inside[0])
    return found


def run_dice(header, netlist, mro, folder, corner, bands, seeds=phases.SEEDS):
    """{seed: (taps, {(band, tap): Hz})}, seed None the copy without mismatch."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = phases.subcircuits(Path(netlist).read_text(), Path(mro).read_text())
    taps = phases.seed_taps(header, library, folder, corner.vdd, seeds)
    order = segments(bands)
    dice = {}
    for seed in (None,) + tuple(seeds):
        tag = "nom" if seed is None else f"s{seed:02d}"
        spicerun.run(die_deck(header, library, tag, seed, taps[seed], order, corner.vdd),
                     folder, tag)
        dice[seed] = (taps[seed], die_frequencies(folder / f"{tag}.raw", tag, order))
    return dice


def die_params(params, nominal, die):
    """The model's parameters of one die: its own taps and the nominal table
    scaled by its ratio to the nominal copy at each band and tap."""
    taps, found = die
    _, reference = nominal
    scaled = copy.deepcopy(params)
    for tap in TAPS:
        scaled["taps"][tap] = taps[tap]
    for band, values in params["ring"]["bands"].items():
        scaled["ring"]["bands"][band] = [value * found[(band, tap)] / reference[(band, tap)]
                                         for value, tap in zip(values, TAPS)]
    return scaled


def room(pll, divide, band, drift):
    """Counts between the bracket's edges and the target, the smaller side."""
    count_vl, count_vh = estimate.counts(pll, band, sequencer.BRACKET_WINDOW)
    margin = sequencer.margin(count_vl, count_vh, drift)
    target = sequencer.BRACKET_WINDOW * divide
    return min(target - count_vh - margin, count_vl - margin - target)


class Scaled:
    """A die whose ring runs faster or slower by one factor at every band
    and vctrl."""

    def __init__(self, pll, factor):
        self.params, self.taps = pll.params, pll.taps
        self.ring = self
        self.inner, self.factor = pll.ring, factor

    def frequency(self, band, vctrl):
        return self.factor * self.inner.frequency(band, vctrl)


def shift_margin(pll, divide, drift):
    """Smallest shift of the die's whole frequency, in steps of SHIFT_STEP up
    to SHIFT_REACH, that ends its sequence for this modulus in error 1;
    SHIFT_REACH where none does."""
    for step in range(1, round(SHIFT_REACH / SHIFT_STEP) + 1):
        for sign in (1, -1):
            if estimate.calibrated_band(Scaled(pll, 1 + sign * step * SHIFT_STEP), divide,
                                        drift) is None:
                return step * SHIFT_STEP
    return SHIFT_REACH


def judge(params, dice, moduli=estimate.MODULI):
    """{seed: {N: (band, room, shift margin) or None}} for every die, None
    where the sequence ends in error 1."""
    drift = params["controller"]["drift"]
    nominal = dice[None]
    verdicts = {}
    for seed, die in dice.items():
        pll = Pll(die_params(params, nominal, die))
        verdicts[seed] = {}
        for divide in moduli:
            band = estimate.calibrated_band(pll, divide, drift)
            verdicts[seed][divide] = None if band is None else (
                band, room(pll, divide, band, drift), shift_margin(pll, divide, drift))
    return verdicts


def report(verdicts, stream=sys.stderr):
    """Print each die's verdicts on stream and the bench's figures."""
    for seed, found in verdicts.items():
        name = "nominal" if seed is None else f"seed {seed}"
        text = ", ".join(f"N = {divide} " + ("no band" if item is None else
                                            f"band {item[0]} room {item[1]} shift "
                                            f"{100 * item[2]:.1f} %")
                         for divide, item in found.items())
        print(f"bracket, {name}: {text}", file=stream)
    seeded = {seed: found for seed, found in verdicts.items() if seed is not None}
    failing = [seed for seed, found in seeded.items() if None in found.values()]
    print(f"seed_bracket_failures = {len(failing)}")
    shifts = [item[2] for found in seeded.values() for item in found.values() if item is not None]
    if shifts:
        print(f"seed_bracket_shift_pct = {100 * min(shifts):.1f}")
    return failing
