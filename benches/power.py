"""Supply power of the locked PLL by block, on schematic transistors.

The deck holds the blocks of spice/sauqpll.sp wired exactly as there, but the
supply pin of each group of blocks goes to its own source at the corner's
vdd, every one returned to ground.
"""

import argparse
import atexit
import csv
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import pll  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# supply group of each cell of the analog top
GROUPS = {"bias": "bias", "mro": "ring", "clkbuf": "buffers", "divider": "divider",
          "prescaler": "prescaler", "clkload": "loads", "cntload": "loads",
          "pfd": "detector_pump", "cp": "detector_pump", "loopfilter": "filter"}
BLOCKS = ["bias", "ring", "buffers", "divider", "prescaler", "loads", "detector_pump", "filter"]

# lock points from the loop bench's calibration at N = 16
LOCK_POINTS = {"tt": {"band": 5, "icp": 34, "vctrl": 0.2365, "kvco": -13.065e9}}

# the loop bench's power_mw in the sign-off run on commit c469969
LOOP_POWER_MW = {"tt": 10.079, "ss": 6.402, "ff": 13.178, "ss_cold": 7.517, "ss_lowrc": 8.675}

WARM_STOP = 20e-9
WARM_KEEP = pll.WARM_KEEP
# ring rate at the end of the warm-up
RATE_WINDOW = 4e-9
CYCLES = 8
# half a cycle past the window, so that its last edge lies inside the run
TAIL = 0.5 * pll.PERIOD


class PowerError(RuntimeError):
    pass


def supply(block):
    return f"vdd_{block}"


def source(block):
    return f"vsup_{block}"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def split_top(text):
    """sauqpll.sp as the subcircuit sauqpll_split, with the vdd pin of each
    instance taken to the supply of its group."""
    supplies = [supply(block) for block in BLOCKS]
    found = set()
    out = []
    for line in logical_lines(text):
        tokens = line.split()
        if not tokens:
            out.append(line)
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if tokens[1] != "sauqpll" or tokens.count("vdd") != 1:
                raise PowerError("the analog top must be the subcircuit sauqpll with one vdd pin")
            at = tokens.index("vdd")
            tokens = tokens[:1] + ["sauqpll_split"] + tokens[2:at] + supplies + tokens[at + 1:]
        elif head == ".ends":
            tokens = [".ends", "sauqpll_split"]
        elif head.startswith("x"):
            cell = tokens[-1]
            if cell not in GROUPS:
                raise PowerError(f"{tokens[0]}: no supply group for cell {cell}")
            if tokens.count("vdd") != 1:
                raise PowerError(f"{tokens[0]} does not have exactly one vdd pin")
            tokens[tokens.index("vdd")] = supply(GROUPS[cell])
            found.add(GROUPS[cell])
        elif not head.startswith("*"):
            raise PowerError(f"unexpected line in the analog top: {line}")
        out.append(" ".join(tokens))
    missing = [block for block in BLOCKS if block not in found]
    if missing:
        raise PowerError(f"no instance in group {', '.join(missing)}")
    return "\n".join(out) + "\n"


def split_instance():
    text = "\n".join(pll.top_instance())
    supplies = " ".join(supply(block) for block in BLOCKS)
    text, count = re.subn(r"\bvdd 0 sauqpll$", f"{supplies} 0 sauqpll_split", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise PowerError("the loop bench's instance of sauqpll has changed form")
    return text.splitlines()


def deck(header, netlist, levels, vdd, lock, delay, release, stop, step, start=None,
         keep=None):
    lines = ["sauqpll power by block", f".include {header}", f".include {netlist}"]
    lines += [f".include {level}" for level in levels]
    lines += [line for line in pll.static_sources(vdd, lock["band"], lock["icp"], release)
              if line.split()[0] != "vdd"]
    lines += [f"{source(block)} {supply(block)} 0 {{vdd}}" for block in BLOCKS]
    lines += pll.reference_driver(vdd, delay)
    lines += split_instance()
    if release is None:
        lines.append(f"vhold xpll.vctrl 0 {lock['vctrl']:.5f}")
    vctrl = lock["vctrl"]
    lines += [f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.xlf.rc)={vctrl:.5f} "
              f"v(xpll.xlf.c1)={vctrl:.5f}",
              ".ic v(xpll.i)=0.4 v(xpll.ib)=0.2 v(xpll.q)=0.3 v(xpll.qb)=0.3"]
    names = ["v(ref)", "v(fb)", "v(out_i)", "v(xpll.vctrl)"]
    names += [f"i({source(block)})" for block in BLOCKS]
    return pll.finish(lines, names, stop, step, start, keep)


def block_power(plot, vdd, start, cycles, period=pll.PERIOD):
    """Mean power in watts from each block's source over `cycles` whole
    periods from start. The sources' currents read negative where they
    deliver power."""
    if int(cycles) != cycles or cycles < 1:
        raise measure.MeasureError("the window must hold one whole cycle or more")
    power = {}
    for block in BLOCKS:
        name = f"i({source(block)})"
        if name not in plot:
            raise measure.MeasureError(f"the run holds no {name}")
        window = cycles * period
        charge = pll.cycle_charge(plot["time"], plot[name], start, window)
        power[block] = -vdd * charge / window
    return power


def calibrated_lock(header, netlist, mro, folder, corner):
    pump = pll.pump_dc(header, netlist, folder, corner)
    preset = pll.calibrate(header, netlist, mro, folder, corner, moduli=(pll.DIVIDE,))
    r1 = pll.R1 * corner.params["rscale"]
    code = int(round(pll.icp_code(pll.DIVIDE, preset["kvco"], r1, pump["lsb"])))
    return {"band": preset["band"], "icp": code, "kvco": preset["kvco"],
            "vctrl": pll.vctrl_for(preset, pll.DIVIDE * pll.REFERENCE_HZ)}


def lock_point(arguments, corner, header, netlist, mro, folder):
    given = {"band": arguments.band, "icp": arguments.icp, "vctrl": arguments.vctrl,
             "kvco": None if arguments.kvco is None else arguments.kvco * 1e9}
    if arguments.calibrate or (corner.name not in LOCK_POINTS
                               and None in given.values()):
        lock = calibrated_lock(header, netlist, mro, folder, corner)
    else:
        lock = dict(LOCK_POINTS.get(corner.name, {}))
    lock.update({key: value for key, value in given.items() if value is not None})
    return lock


def run(make, folder, name, step):
    # every deck writes loop.raw, so each run's files are renamed after it
    raw = pll.run_deck(make, folder, "loop", step)
    for suffix in (".sp", ".log"):
        (Path(folder) / f"loop{suffix}").rename(Path(folder) / f"{name}{suffix}")
    return rawfile.last(raw.rename(Path(folder) / f"{name}.raw"))


def check_reached(plot, stop):
    if plot["time"][-1] < stop * (1 - 1e-6):
        raise PowerError(f"the run ended at {plot['time'][-1] * 1e9:.3f} ns of "
                         f"{stop * 1e9:.3f} ns")


def write_csv(path, power):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "mw"])
        for block in BLOCKS:
            writer.writerow([block, f"{power[block] * 1e3:.5g}"])
        writer.writerow(["total", f"{sum(power.values()) * 1e3:.5g}"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of the locked table, outside signoff")
    parser.add_argument("--band", type=int, help="band of the lock point")
    parser.add_argument("--icp", type=int, help="pump current code of the lock point")
    parser.add_argument("--vctrl", type=float, help="vctrl of the lock point, volts")
    parser.add_argument("--kvco", type=float, help="ring gain at the lock point, GHz/V")
    parser.add_argument("--calibrate", action="store_true",
                        help="take the lock point from the loop bench's calibration")
    parser.add_argument("--step", type=float, default=pll.STEP,
                        help="largest time step, seconds")
    arguments = parser.parse_args()

    corner = spicerun.current_corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "power" / corner.name)
    header, netlist = spicerun.prepare(folder, corner)
    vdd = corner.vdd
    mro = spicerun.upper_level(folder, "mro")
    top = folder / "sauqpll_split.spice"
    top.write_text(split_top((ROOT / "spice" / "sauqpll.sp").read_text()))
    levels = [mro, top]

    lock = lock_point(arguments, corner, header, netlist, mro, folder)
    print(f"lock point: band {lock['band']}, icp {lock['icp']}, vctrl {lock['vctrl']:.4f} V, "
          f"kvco {lock['kvco'] / 1e9:.3f} GHz/V",
          file=sys.stderr)

    # operating point with the bias from its own solution, as in the loop bench
    bias = pll.bias_values(header, netlist, folder, vdd)
    cold = pll.start_values(deck(header, netlist, levels, vdd, lock, 1e-9, None, WARM_STOP,
                                 arguments.step), folder)
    cold.update({node: value for node, value in bias.items() if node in cold})

    # warm-up with vctrl held and the pump code at zero
    warm = run(lambda step: deck(header, netlist, levels, vdd, lock, 1e-9, None, WARM_STOP,
                                 step, cold, WARM_KEEP), folder, "warm", arguments.step)
    check_reached(warm, WARM_STOP)
    target = pll.DIVIDE * pll.REFERENCE_HZ
    rate = pll.ring_rate(warm, vdd, WARM_STOP - RATE_WINDOW)
    shift = (target - rate) / lock["kvco"]
    print(f"warm-up: ring at {rate / 1e9:.5f} GHz, vctrl moved by {shift * 1e3:+.3f} mV",
          file=sys.stderr)

    # The loop bench leads the feedback edge by its phase step; here the
    # reference meets the feedback edge, so the loop runs on at lock.
    delay, release, first = pll.place_reference(warm, vdd, WARM_STOP, rate / target)
    delay += pll.PHASE_ERROR
    stop = first + pll.PHASE_ERROR + CYCLES * pll.PERIOD + TAIL
    state = pll.moved(pll.snapshot(warm), shift)
    plot = run(lambda step: deck(header, netlist, levels, vdd, lock, delay, release, stop, step,
                                 state), folder, "power", arguments.step)
    check_reached(plot, stop)

    reference = pll.edges(plot, "v(ref)", vdd)
    reference = reference[reference > release]
    feedback = pll.edges(plot, "v(fb)", vdd)
    if reference.size < CYCLES + 1:
        raise PowerError(f"{reference.size} reference edges after release, {CYCLES + 1} needed")
    start = reference[0]
    at, error = measure.phase_errors(reference[:CYCLES + 1], feedback, pll.PERIOD)
    if at.size != CYCLES + 1:
        raise PowerError("a reference edge in the window has no feedback edge")
    count_ok, counts = pll.count_check(plot, at + error, vdd, CYCLES + 1)
    print(f"phase error over the window: {error.min() * 1e12:+.2f} to "
          f"{error.max() * 1e12:+.2f} ps, feedback counts {counts}", file=sys.stderr)
    if not count_ok:
        raise PowerError(f"the divider does not count {pll.DIVIDE} in every cycle: {counts}")

    power = block_power(plot, vdd, start, CYCLES)
    total = sum(power.values())
    for block in BLOCKS:
        print(f"{block}_mw = {power[block] * 1e3:.5g}")
    print(f"total_mw = {total * 1e3:.5g}")
    if corner.name in LOOP_POWER_MW:
        loop = LOOP_POWER_MW[corner.name]
        print(f"loop_power_mw = {loop:.3f}")
        print(f"total_vs_loop_pct = {(total * 1e3 / loop - 1) * 100:+.2f}")
    write_csv(folder / "power.csv", power)


if __name__ == "__main__":
    atexit.register(spicerun.report_cpu)
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError,
            PowerError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
