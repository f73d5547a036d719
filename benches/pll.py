"""Closed-loop bench of sauqpll on transistors.

The loop starts as calibration leaves it: band and charge-pump code set,
vctrl held at the vm tap and C1 held at vm. vctrl is released two
nanoseconds before a reference edge that leads its feedback edge by the
preset phase error, and the run goes on until the error has settled.
A first short run with the charge pump off finds the feedback edges, so the
reference can be placed against them.
"""

import argparse
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 16
PHASE_ERROR = 40e-12
LOCK_BOUND = 10e-12
LOCK_CYCLES = 32
EDGE = 20e-12
LANE_FF = 20.0
# vb settles after the ring starts; the loop is released after this
SETTLE_BIAS = 40e-9
PROBE_STOP = 46e-9
# loop filter values and the aimed crossover
R1 = 8e3
CROSSOVER_HZ = 9e6


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def supply_sources(vdd, band, icp, divide, release):
    lines = ["vdd vdd 0 {vdd}", "vtb vtb 0 {vdd}"]
    for index, bit in enumerate(bits(band, 4)):
        lines.append(f"vband{index} band{index} 0 {vdd * bit:.4f}")
    for index, bit in enumerate(bits(icp, 7)):
        lines.append(f"vicp{index} icp{index} 0 {vdd * bit:.4f}")
    for index, bit in enumerate(bits(divide, 5)):
        lines.append(f"vdiv{index} div_n{index} 0 {vdd * bit:.4f}")
    if release is None:
        lines.append(f"vcal cal_en 0 {vdd:.4f}")
    else:
        lines.append(f"vcal cal_en 0 PWL(0 {vdd:.4f} {release:.6e} {vdd:.4f} "
                     f"{release + EDGE:.6e} 0)")
    # vm tap during calibration, prescaler gated off and cleared
    lines += [f"vsel0 cal_sel0 0 {vdd:.4f}", "vsel1 cal_sel1 0 0",
              "vgate cnt_gate 0 0", f"vclr cnt_clr 0 {vdd:.4f}"]
    return lines


def reference_driver(vdd, delay):
    # pulse source through two bench inverters on their own supply
    return [f"vrefsrc refsrc 0 PULSE(0 {vdd:.4f} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
            "Nrp1 refb refsrc vtb vtb pmos_lvt nfin=4 l=20n",
            "Nrn1 refb refsrc 0 0 nmos_lvt nfin=4 l=20n",
            "Nrp2 ref refb vtb vtb pmos_lvt nfin=8 l=20n",
            "Nrn2 ref refb 0 0 nmos_lvt nfin=8 l=20n"]


def loop_deck(header, netlist, levels, corner, band, icp, delay, release, stop, step):
    lines = ["sauqpll closed loop", f".include {header}", f".include {netlist}"]
    lines += [f".include {level}" for level in levels]
    lines += supply_sources(corner.vdd, band, icp, DIVIDE, release)
    lines += reference_driver(corner.vdd, delay)
    lines += ["Xpll ref out_i out_q out_ib out_qb band0 band1 band2 band3",
              "+ icp0 icp1 icp2 icp3 icp4 icp5 icp6 div_n0 div_n1 div_n2 div_n3 div_n4",
              "+ cal_en cal_sel0 cal_sel1 cnt_gate cnt_clr fb cnt_clk cnt_lsb0 cnt_lsb1 cnt_lsb2",
              "+ lock_sample vdd 0 sauqpll"]
    for phase in ("i", "q", "ib", "qb"):
        lines.append(f"Clane_{phase} out_{phase} 0 {LANE_FF}f")
    # the divider and phase-detector flops leave ngspice without an operating
    # point unless gmin and a shunt on every node help source stepping
    lines += [".options gmin=1e-10 rshunt=1e10 klu",
              ".ic v(xpll.i)=0.4 v(xpll.ib)=0.2 v(xpll.q)=0.3 v(xpll.qb)=0.3"]
    lines += [".control",
              f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
              "write loop.raw v(ref) v(fb) v(out_i) v(xpll.vctrl) v(xpll.up) v(xpll.dn) "
              "v(lock_sample) i(vdd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edges(plot, name, vdd):
    return measure.crossings(plot["time"], plot[f"v({name})"], vdd / 2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--icp", type=int, default=47)
    parser.add_argument("--settle", type=float, default=500e-9)
    parser.add_argument("--step", type=float, default=3e-12)
    arguments = parser.parse_args()

    corner = spicerun.current_corner()
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/pll/{corner.name}")
    header, netlist = spicerun.prepare(folder, corner)
    levels = [spicerun.upper_level(folder, level) for level in spicerun.LEVELS]

    # first run: charge pump off, feedback edges against a reference at 1 ns
    started = clock.time()
    probe_stop = PROBE_STOP
    deck = loop_deck(header, netlist, levels, corner, arguments.band, arguments.icp,
                     1e-9, None, probe_stop, arguments.step)
    raw, _ = spicerun.run(deck, folder, "loop")
    plot = rawfile.last(raw)
    reference = edges(plot, "ref", corner.vdd)
    feedback = edges(plot, "fb", corner.vdd)
    print(f"probe run {clock.time() - started:.0f} s, {feedback.size} feedback edges",
          file=sys.stderr)
    late = feedback[feedback > SETTLE_BIAS]
    if late.size == 0:
        raise measure.MeasureError("no feedback edge late in the probe run")
    target = late[0]
    shift = (target - PHASE_ERROR - reference[0]) % PERIOD
    delay = 1e-9 + shift
    first_reference = reference[0] + shift
    while first_reference + PERIOD < target - PHASE_ERROR / 2:
        first_reference += PERIOD
    release = first_reference - 2e-9

    # closed-loop run
    started = clock.time()
    stop = release + arguments.settle
    deck = loop_deck(header, netlist, levels, corner, arguments.band, arguments.icp,
                     delay, release, stop, arguments.step)
    raw, _ = spicerun.run(deck, folder, "loop")
    print(f"loop run {clock.time() - started:.0f} s", file=sys.stderr)
    plot = rawfile.last(raw)
    report(plot, corner, release)


def report(plot, corner, release):
    time = plot["time"]
    reference = edges(plot, "ref", corner.vdd)
    feedback = edges(plot, "fb", corner.vdd)
    reference = reference[reference > release]
    feedback = feedback[feedback > release - PERIOD / 2]
    at, error = measure.phase_errors(reference, feedback, PERIOD)
    for moment, value in zip(at, error):
        print(f"  {moment * 1e9:8.2f} ns  {value * 1e12:8.2f} ps", file=sys.stderr)

    is_locked = measure.locked(reference, feedback, PERIOD, LOCK_BOUND, LOCK_CYCLES)

    # one feedback edge per reference edge, N oscillator cycles between them
    last = feedback[-LOCK_CYCLES:]
    clock_edges = edges(plot, "out_i", corner.vdd)
    counts = [np.count_nonzero((clock_edges > a) & (clock_edges <= b))
              for a, b in zip(last[:-1], last[1:])]
    count_ok = bool(counts) and all(count == DIVIDE for count in counts) and \
        len(last) == LOCK_CYCLES

    # first correction: vctrl must fall when the reference leads
    first = reference[0]
    vctrl = plot["v(xpll.vctrl)"]
    before = np.interp(first - 0.2e-9, time, vctrl)
    after = np.interp(first + 0.5e-9, time, vctrl)
    sign_ok = (error[0] > 0 and after < before) or (error[0] < 0 and after > before)

    start = reference[-LOCK_CYCLES]
    power = measure.mean_power(time, plot["i(vdd)"], corner.vdd, start, reference[-1])

    print(f"first_error_ps = {error[0] * 1e12:.2f}")
    print(f"final_error_ps = {error[-1] * 1e12:.2f}")
    print(f"locked = {int(is_locked)}")
    print(f"count_ok = {int(count_ok)}")
    print(f"sign_ok = {int(sign_ok)}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
