"""Bit weights of the pump's current DAC at one corner."""

import argparse
import atexit
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import phases  # noqa: E402
import pll  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

# The reference is the LSB of code 64, the one that the loop and model benches
# take. To first order a code's current then lies off code x LSB by the mean of
# its bits' errors weighted by their shares, which is what the model's
# bandwidth rests on. Most codes of the trim range measure closer to code x
# LSB than that sum (main below).
REFERENCE = 64
FULL_SCALE = 2 ** pll.ICP_BITS - 1
CODES = tuple(2 ** bit for bit in range(pll.ICP_BITS)) + (FULL_SCALE, 0)
SIDES = ("up", "dn")
RUNS = SIDES + ("off",)
SEEDS = phases.SEEDS
TAPS = ("vl", "vm", "vh")


def raw_name(code, run):
    return f"bits{run}{code}.raw"


def bits_deck(header, netlist, vdd, codes=CODES):
    lines = ["pump bit weights", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vout out 0 0.3", "vup up 0 0", "vdn dn 0 0", "vcal cal_en 0 0",
             "Xbias iref vb vl vm vh vdd 0 bias",
             "Xcp up dn cal_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 iref out vdd 0 cp"]
    lines += [f"vicp{index} icp{index} 0 0" for index in range(pll.ICP_BITS)]
    sweep = f"dc vout {pll.COMPLIANCE[0]} {pll.COMPLIANCE[1]} 0.005"
    lines += [".control", "op", "write bitstaps.raw v(vm)"]
    for code in codes:
        for index, bit in enumerate(pll.bits(code, pll.ICP_BITS)):
            lines.append(f"alter vicp{index} dc={vdd * bit:.4f}")
        lines += [sweep, f"write {raw_name(code, 'off')} v(out) i(vout)"]
        for side, source in (("up", "vup"), ("dn", "vdn")):
            lines += [f"alter {source} dc={vdd:.4f}", sweep,
                      f"write {raw_name(code, side)} v(out) i(vout)", f"alter {source} dc=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leg_currents(out, currents, vm, codes=CODES):
    """Current of each leg at each code, read at vm, from its own code 0.

    currents maps (code, run) to the current of the source that holds out over
    the sweep out, ngspice's sign, for the runs up, dn and off (both legs
    idle) of every code. The up leg sinks from out and reads negative, the dn
    leg positive. Each leg's current is its run less the idle run of the same
    code, and its value at code 0 is taken from every code."""
    out = np.asarray(out, dtype=float)
    if out.ndim != 1 or out.size < 3 or np.any(np.diff(out) <= 0):
        raise measure.MeasureError("the bit sweeps need three or more rising points")
    if not out[0] <= vm <= out[-1]:
        raise measure.MeasureError(f"vm {vm:.4f} V lies outside the sweep")
    read = {}
    for code in codes:
        for run in RUNS:
            if (code, run) not in currents:
                raise measure.MeasureError(f"no {run} run at code {code}")
            current = np.asarray(currents[code, run], dtype=float)
            if current.shape != out.shape or not np.all(np.isfinite(current)):
                raise measure.MeasureError(f"the {run} run at code {code} does not match its sweep")
            read[code, run] = float(np.interp(vm, out, current))
    return leg_shares(read, codes)


def leg_shares(read, codes=CODES):
    """leg_currents from the currents read at vm, {(code, run): amperes}."""
    if 0 not in codes:
        raise measure.MeasureError("the bit runs need code 0")
    for code in codes:
        for run in RUNS:
            if (code, run) not in read or not np.isfinite(read[code, run]):
                raise measure.MeasureError(f"no {run} reading at code {code}")
    zero = {"up": read[0, "off"] - read[0, "up"], "dn": read[0, "dn"] - read[0, "off"]}
    shares = {}
    for code in codes:
        shares[code, "up"] = read[code, "off"] - read[code, "up"] - zero["up"]
        shares[code, "dn"] = read[code, "dn"] - read[code, "off"] - zero["dn"]
    for code in codes:
        for side in SIDES:
            if code and shares[code, side] <= 0:
                raise measure.MeasureError(f"code {code} gives no {side} current over code 0")
    return shares, zero


def bit_figures(out, currents, vm):
    """Weight error of every bit against its binary share of each leg's
    code-64 LSB, and the largest of both legs."""
    return share_figures(*leg_currents(out, currents, vm))


def share_figures(shares, zero):
    figures = {"errors": {}, "full_scale": {}, "lsb": {}, "zero": zero}
    for side in SIDES:
        lsb = shares[REFERENCE, side] / REFERENCE
        figures["lsb"][side] = lsb
        figures["errors"][side] = [shares[2 ** bit, side] / (2 ** bit * lsb) - 1
                                   for bit in range(pll.ICP_BITS)]
        figures["full_scale"][side] = shares[FULL_SCALE, side] / (FULL_SCALE * lsb) - 1
    worst = [max((figures["errors"][side][bit] for side in SIDES), key=abs)
             for bit in range(pll.ICP_BITS)]
    figures["bit"] = worst
    figures["largest"] = max(abs(error) for error in worst)
    figures["worst_bit"] = int(np.argmax(np.abs(worst)))
    return figures


def code_errors(shares, figures, codes):
    """Each code's current against code x LSB, and the same predicted from the
    bits' own errors, for each leg."""
    found = {}
    for side in SIDES:
        lsb = figures["lsb"][side]
        for code in codes:
            if code <= 0:
                continue
            used = pll.bits(code, pll.ICP_BITS)
            predicted = sum(2 ** bit * figures["errors"][side][bit]
                            for bit, on in enumerate(used) if on) / code
            found[code, side] = (shares[code, side] / (code * lsb) - 1, predicted)
    return found


def run_bits(header, netlist, folder, corner, codes=CODES):
    folder = Path(folder)
    for name in ["bitstaps.raw"] + [raw_name(code, run) for code in codes for run in RUNS]:
        (folder / name).unlink(missing_ok=True)
    spicerun.run(bits_deck(header, netlist, corner.vdd, codes), folder, "bits", raw=False)
    vm = float(rawfile.last(folder / "bitstaps.raw")["v(vm)"][0])
    out = None
    currents = {}
    for code in codes:
        for run in RUNS:
            plot = rawfile.last(folder / raw_name(code, run))
            if out is None:
                out = plot["v(out)"]
            elif not np.allclose(plot["v(out)"], out):
                raise measure.MeasureError("the bit sweeps do not share their points")
            currents[code, run] = plot["i(vout)"]
    return out, currents, vm


def pump_bits(header, netlist, folder, corner):
    return bit_figures(*run_bits(header, netlist, folder, corner))


# seeded dies

def die_lines(library, seed):
    """Flat bias and pump of one die, the bias's reference output on irefb.
    The bias leads, so that its draws are those of the same seed in the
    phases and bias benches."""
    lines = ["Xbias irefb vb vl vm vh vdd 0 bias",
             "Xcp up dn cal_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 iref out vdd 0 cp"]
    return phases.flatten(lines, library, f"s{seed:02d}", str.lower, phases.draws(seed))


def pump_lines(lines, seed):
    """The pump of a die's flat lines, with its own draws."""
    bias = f".s{seed:02d}.xbias."
    return [line for line in lines if bias not in line.split()[0].lower()]


def readings(codes=CODES):
    """Order of the readings in a seed's run: for each of idle, up and dn,
    code 64 at each tap, then every code at vm."""
    order = []
    for run in ("off",) + SIDES:
        order += [(pll.PUMP_CODE, tap, run) for tap in TAPS]
        order += [(code, "vm", run) for code in codes]
    return order


def point_deck(header, lines, seed):
    """Operating point of the whole die, idle at code 0, for its taps and its
    reference current."""
    text = [f"pump operating point, seed {seed}", f".include {header}", "vdd vdd 0 {vdd}",
            "vout out 0 0.3", "vup up 0 0", "vdn dn 0 0", "vcal cal_en 0 0", "vsense iref irefb 0"]
    text += [f"vicp{index} icp{index} 0 0" for index in range(pll.ICP_BITS)]
    text += lines + [".control", "op", f"write point{seed:02d}.raw v(vl) v(vm) v(vh) i(vsense)",
                     ".endc", ".end"]
    return "\n".join(text) + "\n"


# The reference current and the taps do not move with the code, so the
# readings run on the pump alone, fed by the die's own reference current and
# held at its own taps. With the bias in the sweep, points that fell back to
# gmin stepping now and then landed on a second bias solution, the taps up to
# 30 mV off. An op for each reading took about 0.4 CPU s at tt, and a dc
# sweep with a whole step of the code a point fell back to gmin stepping at
# most points, so the sweep takes twenty points a step. A point that falls
# back can still land on a false solution of the pump (seed 15 at tt once
# read code 32 of the up leg 27 % high), so every seed is swept both ways and
# a reading on which the two differ is taken from a third sweep at another
# step, where it agrees with one of them.
SUBSTEPS = (20, 20, 16)
AGREE = 1e-3


def table(values):
    """A B-source pwl of the sweep index that gives values[k] at index k."""
    return "pwl(v(sel), " + ", ".join(f"{index}, {value:.9g}" for index, value in enumerate(values)) + ")"


def sweep_deck(header, lines, seed, vdd, reference, taps, sweeps, codes=CODES):
    """The pump of one die with each reading a whole point of a dc sweep of
    an index source, sel. B-sources set the code, up, dn and the tap that
    out is held at, and move linearly between readings. sweeps are (name,
    points a reading, rising) for each sweep of the deck."""
    order = readings(codes)
    last = len(order) - 1
    codes_at = [pll.bits(code, pll.ICP_BITS) for code, _, _ in order]
    text = [f"pump bit weights, seed {seed}", f".include {header}", "vdd vdd 0 {vdd}",
            "vcal cal_en 0 0", "vsel sel 0 0", "vout out hold 0", f"iref iref 0 {reference:.9g}"]
    text += [f"Bicp{index} icp{index} 0 V = "
             + table([vdd * used[index] for used in codes_at]) for index in range(pll.ICP_BITS)]
    for side in SIDES:
        text.append(f"B{side} {side} 0 V = " + table([vdd * (run == side) for _, _, run in order]))
    text.append("Bhold hold 0 V = " + table([taps[tap] for _, tap, _ in order]))
    text += pump_lines(lines, seed)
    text.append(".control")
    for name, points, rising in sweeps:
        span = f"0 {last} {1 / points:.12g}" if rising else f"{last} 0 {-1 / points:.12g}"
        text += [f"dc vsel {span}", f"write {name}.raw v(sel) v(out) i(vout)"]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


def sweep_readings(path, points, rising, taps, order):
    """The holding source's current at each reading of one sweep."""
    plot = rawfile.last(path)
    last = len(order) - 1
    index = np.arange(len(order)) * points
    if len(plot["v(sel)"]) != last * points + 1:
        raise measure.MeasureError(f"{path.name} holds {len(plot['v(sel)'])} points, "
                                   f"not {last * points + 1}")
    if not rising:
        index = last * points - index
    found = []
    for reading, (at, (code, tap, run)) in enumerate(zip(index, order)):
        if abs(float(plot["v(sel)"][at]) - reading) > 1e-6:
            raise measure.MeasureError(f"{path.name}: point {at} is not reading {reading}")
        if abs(float(plot["v(out)"][at]) - taps[tap]) > 1e-6:
            raise measure.MeasureError(f"{path.name}: out not held at {tap} at reading {reading}")
        found.append(float(plot["i(vout)"][at]))
    return np.array(found)


def agree(first, second):
    return np.abs(first - second) <= AGREE * np.maximum(np.abs(first), np.abs(second)) + 1e-11


def run_seed(header, library, folder, seed, vdd, codes=CODES):
    """Taps and the holding source's current at each reading of one die."""
    folder = Path(folder)
    lines = die_lines(library, seed)
    tag = f"seed{seed:02d}"
    for path in folder.glob(f"{tag}*.raw"):
        path.unlink()
    (folder / f"point{seed:02d}.raw").unlink(missing_ok=True)
    spicerun.run(point_deck(header, lines, seed), folder, f"point{seed:02d}", raw=False)
    point = rawfile.last(folder / f"point{seed:02d}.raw")
    taps = {tap: float(point[f"v({tap})"][0]) for tap in TAPS}
    reference = float(point["i(vsense)"][0])
    if not reference > 0:
        raise measure.MeasureError(f"seed {seed}: no reference current ({reference:.3e} A)")
    order = readings(codes)
    sweeps = [(f"{tag}up", SUBSTEPS[0], True), (f"{tag}down", SUBSTEPS[1], False)]
    spicerun.run(sweep_deck(header, lines, seed, vdd, reference, taps, sweeps, codes), folder,
                 tag, raw=False)
    first, second = (sweep_readings(folder / f"{name}.raw", points, rising, taps, order)
                     for name, points, rising in sweeps)
    found = first.copy()
    if not np.all(agree(first, second)):
        third = [(f"{tag}again", SUBSTEPS[2], True)]
        spicerun.run(sweep_deck(header, lines, seed, vdd, reference, taps, third, codes),
                     folder, f"{tag}again", raw=False)
        again = sweep_readings(folder / f"{tag}again.raw", SUBSTEPS[2], True, taps, order)
        for reading in np.flatnonzero(~agree(first, second)):
            if agree(again[reading], second[reading]):
                found[reading] = second[reading]
            elif not agree(again[reading], first[reading]):
                raise measure.MeasureError(f"seed {seed}: three sweeps disagree at reading "
                                           f"{order[reading]}")
            print(f"seed {seed}: the sweeps disagreed at reading {order[reading]}; "
                  f"took {found[reading]:.4e} A", file=sys.stderr)
    return taps, {key: float(value) for key, value in zip(order, found)}


def seed_figures(taps, found, codes=CODES):
    """Bit figures at vm and the up and dn mismatch at the taps of one die."""
    shares, zero = leg_shares({(code, run): found[code, "vm", run]
                               for code in codes for run in RUNS}, codes)
    bits = share_figures(shares, zero)
    levels = np.array([taps[tap] for tap in TAPS])
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("the taps do not rise from vl to vh")

    def column(run):
        return np.array([found[pll.PUMP_CODE, tap, run] for tap in TAPS])

    dc = pll.pump_figures(levels, column("up"), column("dn"), column("off"), taps, pll.PUMP_CODE)
    return bits, dc


def seeded(header, netlist, folder, vdd, seeds=SEEDS):
    """Bit and mismatch figures of every seed, {seed: (bits, dc)}."""
    library = phases.subcircuits(Path(netlist).read_text())
    return {seed: seed_figures(*run_seed(header, library, folder, seed, vdd)) for seed in seeds}


def print_seeds(nominal, pump, dies):
    """Each seed's worst bit and mismatch, and the worst over the nominal
    die (bit figures and pump dc run) and the seeds, which the rows take."""
    print("seed  worst bit  error %  code 64 up/dn mismatch %  lsb uA", file=sys.stderr)
    for seed, (bits, dc) in dies.items():
        print(f"{seed:4d}  {bits['worst_bit']:9d}  {100 * bits['bit'][bits['worst_bit']]:+7.3f}  "
              f"{100 * dc['mismatch']:24.3f}  {dc['lsb'] * 1e6:.4f}", file=sys.stderr)
    bit_seed = max(dies, key=lambda seed: dies[seed][0]["largest"])
    dc_seed = max(dies, key=lambda seed: dies[seed][1]["mismatch"])
    bits, dc = dies[bit_seed][0], dies[dc_seed][1]
    print(f"seed_bit_weight_worst_seed = {bit_seed}")
    print(f"seed_bit_weight_worst_bit = {bits['worst_bit']}")
    print(f"seed_bit_weight_err_pct = {100 * max(bits['largest'], nominal['largest']):.3f}")
    print(f"seed_mismatch_worst_seed = {dc_seed}")
    print(f"seed_mismatch_pct = {100 * max(dc['mismatch'], pump['mismatch']):.3f}")


def bench(header, netlist, folder, corner, pump):
    """The pump bench after its dc run: bits of the nominal die, then the seeds."""
    nominal = pump_bits(header, netlist, folder, corner)
    print_bits(nominal)
    print_seeds(nominal, pump, seeded(header, netlist, folder, corner.vdd))


def print_bits(figures):
    for bit in range(pll.ICP_BITS):
        up, down = (100 * figures["errors"][side][bit] for side in SIDES)
        print(f"bit {bit}: up {up:+.3f} %, dn {down:+.3f} %", file=sys.stderr)
    for side in SIDES:
        print(f"{side}: code 0 {figures['zero'][side] * 1e9:.3f} nA, "
              f"lsb {figures['lsb'][side] * 1e6:.4f} uA, code {FULL_SCALE} "
              f"{100 * figures['full_scale'][side]:+.3f} % off {FULL_SCALE} lsb", file=sys.stderr)
    for bit, error in enumerate(figures["bit"]):
        if 2 ** bit != REFERENCE:
            print(f"bit{bit}_weight_err_pct = {100 * error:.3f}")
    full = max((figures["full_scale"][side] for side in SIDES), key=abs)
    print(f"full_scale_err_pct = {100 * full:.3f}")
    print(f"bit_weight_worst = {figures['worst_bit']}")
    print(f"bit_weight_err_pct = {100 * figures['largest']:.3f}")


# the currents of chosen codes against code x LSB, outside signoff

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of the locked table")
    parser.add_argument("--codes", type=int, nargs="+", required=True)
    arguments = parser.parse_args()
    if any(not 0 < code <= FULL_SCALE for code in arguments.codes):
        parser.error(f"codes must lie in 1 to {FULL_SCALE}")
    corner = spicerun.current_corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/pumpbits/{corner.name}")
    header, netlist = spicerun.prepare(folder, corner)
    codes = tuple(dict.fromkeys(CODES + tuple(arguments.codes)))
    out, currents, vm = run_bits(header, netlist, folder, corner, codes)
    figures = bit_figures(out, {key: currents[key] for key in currents if key[0] in CODES}, vm)
    shares, _ = leg_currents(out, currents, vm, codes)
    found = code_errors(shares, figures, arguments.codes)
    print(f"corner {corner.name}, vm {vm:.4f} V, error against code x lsb, measured and "
          "from the bits' errors, in %")
    for code in arguments.codes:
        print(f"code {code:3d}: " + ", ".join(
            f"{side} {100 * found[code, side][0]:+.2f} ({100 * found[code, side][1]:+.2f})"
            for side in SIDES))


if __name__ == "__main__":
    atexit.register(spicerun.report_cpu)
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"pump bit run failed: {error}", file=sys.stderr)
        sys.exit(1)
