#!/usr/bin/env python3
import argparse
import atexit
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

# 10 % above the top of the 3.5 to 4.5 GHz range
INPUT_HZ = 4.95e9
PERIOD = 1 / INPUT_HZ
MODULI = (8, 14, 15, 16, 17, 18, 31)
LANE_FF = 20.0
# 5 ps stops ngspice at ff with "timestep too small", which ASAP7 runs hit at
# some step sizes only; such a run is repeated at a smaller step
STEP = 4.5e-12
RETRY_SCALES = (1.0, 0.7, 0.5)

# the dynamic nodes of the chain float at dc, and ngspice finds no operating
# point at ss for some moduli, so every run starts from a supply ramp
RAMP = 100e-12

# the first feedback edge, about one frame after the ramp, ends the start-up
# cycle; the intervals after it are counted
FIRST_EDGE_AFTER = 0.5
COUNTED_CYCLES = 4
STOP_FRAMES = 1 + COUNTED_CYCLES + 0.3


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def stop_time(modulus):
    return RAMP + STOP_FRAMES * modulus * PERIOD


def deck(header, netlist, modulus, vdd, step=STEP):
    frame = modulus * PERIOD
    lines = [f"divider bench, modulus {modulus}", f".include {header}", f".include {netlist}",
             f"vdd vdd 0 PWL(0 0 {RAMP:.3e} {{vdd}})"]

    # the clock buffer's taper into its lane, driven by a sine like the ring's phase
    lines += [f"vsrc src 0 SIN({vdd / 2:.4f} {vdd / 2:.4f} {INPUT_HZ:.6e})",
              "Ncp c src vdd vdd pmos_lvt nfin=4 l=20n",
              "Ncn c src 0 0 nmos_lvt nfin=4 l=20n",
              "Cwc c 0 {0.15f*wscale}",
              "Ndp d c vdd vdd pmos_lvt nfin=9 l=20n",
              "Ndn d c 0 0 nmos_lvt nfin=8 l=20n",
              "Cwd d 0 {0.15f*wscale}",
              "Nop clk d vdd vdd pmos_lvt nfin=28 l=20n",
              "Non clk d 0 0 nmos_lvt nfin=24 l=20n",
              f"Clane clk 0 {LANE_FF}f"]

    # modulus pins
    for index, bit in enumerate(bits(modulus, 5)):
        lines.append(f"vn{index} n{index} 0 {vdd * bit:.4f}")
    lines.append("Xdiv clk n0 n1 n2 n3 n4 fb vdd 0 divider")

    # phase detector on fb, its reference at the feedback rate
    lines += [f"vrefsrc refsrc 0 SIN({vdd / 2:.4f} {vdd / 2:.4f} {1 / frame:.6e} {frame / 2:.6e})",
              "Nrp1 refb refsrc vdd vdd pmos_lvt nfin=4 l=20n",
              "Nrn1 refb refsrc 0 0 nmos_lvt nfin=4 l=20n",
              "Nrp2 ref refb vdd vdd pmos_lvt nfin=4 l=20n",
              "Nrn2 ref refb 0 0 nmos_lvt nfin=4 l=20n",
              "Xpfd ref fb up dn lock_sample vdd 0 pfd"]

    lines += [".control",
              f"tran {step:.3e} {stop_time(modulus):.6e} 0 {step:.3e} uic",
              f"write div{modulus:02d}.raw v(clk) v(fb)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_modulus(header, netlist, folder, modulus, vdd):
    name = f"div{modulus:02d}"
    for scale in RETRY_SCALES:
        try:
            raw, _ = spicerun.run(deck(header, netlist, modulus, vdd, STEP * scale), folder, name)
            return raw
        except spicerun.SimulationError as error:
            if "timestep too small" not in str(error).lower() or scale == RETRY_SCALES[-1]:
                raise
            print(f"{name}: timestep too small at {scale:.2f} of the step", file=sys.stderr)


def count_errors(clock_edges, feedback_edges, modulus, start, cycles):
    """Wrong counts among the first `cycles` feedback intervals after `start`.

    Each interval between successive feedback rising edges must hold exactly
    `modulus` clock rising edges. An interval that the run does not reach
    counts as wrong too, so a dead or slow feedback fails.
    """
    if modulus < 1 or cycles < 1:
        raise measure.MeasureError("modulus and cycles must be positive")
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    feedback_edges = np.sort(np.asarray(feedback_edges, dtype=float))
    feedback_edges = feedback_edges[feedback_edges >= start][:cycles + 1]
    counts = [int(np.count_nonzero((clock_edges > first) & (clock_edges <= second)))
              for first, second in zip(feedback_edges[:-1], feedback_edges[1:])]
    wrong = sum(count != modulus for count in counts) + (cycles - len(counts))
    return wrong, counts


def measure_run(raw, vdd, modulus):
    plot = rawfile.last(raw)
    time = plot["time"]
    if time[-1] < 0.999 * stop_time(modulus):
        raise measure.MeasureError(f"{Path(raw).name} ends at {time[-1] * 1e9:.3f} ns, "
                                   f"short of {stop_time(modulus) * 1e9:.3f} ns")
    clock_edges = measure.crossings(time, plot["v(clk)"], vdd / 2)
    feedback_edges = measure.crossings(time, plot["v(fb)"], vdd / 2)
    start = RAMP + FIRST_EDGE_AFTER * modulus * PERIOD
    return count_errors(clock_edges, feedback_edges, modulus, start, COUNTED_CYCLES)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of the locked table, outside signoff")
    parser.add_argument("--moduli", type=int, nargs="+", default=MODULI)
    parser.add_argument("--check", action="store_true",
                        help="exit non-zero where a count is wrong, as an own test")
    arguments = parser.parse_args()

    corner = spicerun.current_corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/divider/{corner.name}")
    header, netlist = spicerun.prepare(folder, corner, cells=["div23", "divider", "pfd"])

    errors = {}
    for modulus in arguments.moduli:
        started = clock.time()
        raw = run_modulus(header, netlist, folder, modulus, corner.vdd)
        errors[modulus], counts = measure_run(raw, corner.vdd, modulus)
        print(f"modulus {modulus}: counts {counts}, {clock.time() - started:.1f} s",
              file=sys.stderr)

    print(f"count_errors = {sum(errors.values())}")
    for modulus, wrong in errors.items():
        print(f"errors_n{modulus:02d} = {wrong}")
    if arguments.check and sum(errors.values()):
        print("divider counts wrong")
        sys.exit(1)


if __name__ == "__main__":
    atexit.register(spicerun.report_cpu)
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
