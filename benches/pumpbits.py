"""Bit weights of the pump's current DAC at one corner."""

import argparse
import atexit
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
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
    if 0 not in codes:
        raise measure.MeasureError("the bit runs need code 0")
    read = {}
    for code in codes:
        for run in RUNS:
            if (code, run) not in currents:
                raise measure.MeasureError(f"no {run} run at code {code}")
            current = np.asarray(currents[code, run], dtype=float)
            if current.shape != out.shape or not np.all(np.isfinite(current)):
                raise measure.MeasureError(f"the {run} run at code {code} does not match its sweep")
            read[code, run] = float(np.interp(vm, out, current))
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
    shares, zero = leg_currents(out, currents, vm)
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
