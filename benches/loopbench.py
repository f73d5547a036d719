"""Closed-loop bench of sauqpll.

The bench first does what calibration does, on the ring and its bias alone:
a binary band search at vm and a bracket at vl and vh for N = 16, and a short
DC run of the pump for its LSB at this corner. The trim code follows from
those. The model bench (benches/modelbench.py) calibrates every modulus
from 14 to 18 and prints the range of the trim codes. The loop then runs at
N = 16, with vctrl and C1 preset where the ring runs a little slow of lock, by
the offset that lets the phase step excite no slow closed-loop mode, and the
pump's current code at zero. A warm-up run lets the ring, its buffers and vb
settle, and every later run starts from its last state. The reference is
placed so that it leads the feedback edge by the preset phase error, and the
code is applied two nanoseconds before that reference edge.

Where the whole transistor run takes too long a corner, two runs serve in its
place: the settling run with a behavioural oscillator and divider fitted at
the same corner, and ten reference cycles on transistors alone.
"""

import argparse
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agreement  # noqa: E402
import ctrlcosim  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from pll import (BEHAVIOURAL_SETTLE, BEHAVIOURAL_STEP, C1, C2, DIVIDE, ICP_RANGE,  # noqa: E402
                 LOCK_BOUND, LOCK_CYCLES, LOCK_SPREAD, PERIOD, PHASE_ERROR, R1, REFERENCE_HZ,
                 SHORT_CYCLES, STEP, WHOLE_SETTLE, behavioural_deck, bias_values, calibrate,
                 count_check, first_correction, icp_code, open_bench, phase_report, print_pump,
                 pump_dc, ripple, run_bench, run_loop, spur_dbc, tail_free_offset,
                 transistor_deck, vctrl_for)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--form", choices=["whole", "two"], default="whole",
                        help="the whole transistor run, or the settling run with a behavioural "
                             "ring and divider and ten cycles on transistors")
    parser.add_argument("--corner", help="a corner of the locked table, outside signoff")
    parser.add_argument("--settle", type=float,
                        help="seconds the whole run goes on after release")
    parser.add_argument("--step", type=float, default=STEP,
                        help="largest time step of the loop runs, seconds")
    parser.add_argument("--no-preset", action="store_true",
                        help="release with the ring at N times the reference, without the "
                             "offset that cancels the slow tail")
    arguments = parser.parse_args()

    corner, folder, header, netlist = open_bench(arguments.corner)
    vdd = corner.vdd
    r1 = R1 * corner.params["rscale"]

    # pump lsb at this corner
    started = clock.time()
    pump = pump_dc(header, netlist, folder, corner)
    print_pump(pump)
    levels = [spicerun.upper_level(folder, level) for level in spicerun.LEVELS]

    # calibration and trim at the loop's modulus; the model bench trims every
    # modulus of the range and prints the code rows
    preset = calibrate(header, netlist, levels[0], folder, corner, moduli=(DIVIDE,))
    found = preset["moduli"][DIVIDE]
    exact = icp_code(DIVIDE, found["kvco"], r1, pump["lsb"])
    print(f"modulus {DIVIDE}: band {found['band']}, kvco {found['kvco'] / 1e9:.3f} GHz/V, "
          f"icp {exact:.2f}", file=sys.stderr)
    preset["icp"] = int(round(exact))
    if not ICP_RANGE[0] <= preset["icp"] <= ICP_RANGE[1]:
        raise measure.MeasureError(f"icp code {preset['icp']} lies outside {ICP_RANGE}")
    icp = preset["icp"] * pump["lsb"]
    c1 = C1 * corner.params["cscale"]
    c2 = C2 * corner.params["cscale"]
    target = DIVIDE * REFERENCE_HZ
    offset = 0.0 if arguments.no_preset else tail_free_offset(
        PHASE_ERROR, icp, preset["kvco"], r1, c1, c2, target)
    aim = target + offset
    print(f"calibration: {clock.time() - started:.0f} s, band {preset['band']}, "
          f"icp {preset['icp']}, kvco {preset['kvco'] / 1e9:.3f} GHz/V, taps {preset['taps']}, "
          f"preset {offset / target * 1e6:+.1f} ppm", file=sys.stderr)
    print(f"band = {preset['band']}")
    print(f"icp_code = {preset['icp']}")
    print(f"kvco_ghz_v = {preset['kvco'] / 1e9:.3f}")
    print(f"vlock_v = {vctrl_for(preset, target):.4f}")

    bias = bias_values(header, netlist, folder, vdd)

    def transistors(vlock, delay, release, stop, step, start, keep=None):
        return transistor_deck(header, netlist, levels, corner, preset, vlock, delay, release,
                               stop, step, start, keep, folder)

    def behavioural(vlock, delay, release, stop, step, start, keep=None):
        return behavioural_deck(header, netlist, corner, preset, vlock, delay, release, stop,
                                step, start, keep)

    if arguments.form == "whole":
        settle = arguments.settle or WHOLE_SETTLE
        plot, release, seconds = run_loop(transistors, folder, vdd, preset, settle,
                                          arguments.step, aim, record=True, bias=bias)
        print(f"whole transistor run: {seconds:.0f} s", file=sys.stderr)
        reference, feedback, error = phase_report(plot, vdd, release, "loop")
        is_locked = measure.locked(reference, feedback, PERIOD, LOCK_BOUND, LOCK_CYCLES,
                                   LOCK_SPREAD)
        offset = float(np.mean(error[-LOCK_CYCLES:]))
        count_ok, counts = count_check(plot, feedback, vdd, LOCK_CYCLES)
        sign_ok = first_correction(plot, "v(xpll.vctrl)", reference, error)
        start = reference[-LOCK_CYCLES]
        spread, tone = ripple(plot["time"], plot["v(xpll.vctrl)"],
                              reference[-1] - LOCK_CYCLES * PERIOD, LOCK_CYCLES)
        print("whole_run = 1")
        print(f"ripple_mv = {spread * 1e3:.4f}")
        print(f"ripple_tone_mv = {tone * 1e3:.4f}")
        print(f"spur_dbc = {spur_dbc(tone, preset['kvco']):.2f}")
        print(f"settle_spread_ps = {np.ptp(error[-LOCK_CYCLES:]) * 1e12:.3f}")
        ctrlcosim.report(plot, reference, vdd, is_locked)
        figures = agreement.run(header, netlist, folder, corner, preset, plot, release,
                                reference[0], error)
        for name, value in figures.items():
            print(f"{name} = {value:.2f}")
    else:
        plot, release, seconds = run_loop(behavioural, folder, vdd, preset,
                                          BEHAVIOURAL_SETTLE, BEHAVIOURAL_STEP, aim)
        print(f"settling run, behavioural ring and divider: {seconds:.0f} s", file=sys.stderr)
        reference, feedback, error = phase_report(plot, vdd, release, "settling")
        is_locked = measure.locked(reference, feedback, PERIOD, LOCK_BOUND, LOCK_CYCLES,
                                   LOCK_SPREAD)
        offset = float(np.mean(error[-LOCK_CYCLES:]))
        print(f"settling_final_error_ps = {error[-1] * 1e12:.2f}")

        plot, release, seconds = run_loop(transistors, folder, vdd, preset,
                                          SHORT_CYCLES * PERIOD + 1e-9, arguments.step, aim, bias=bias)
        print(f"ten-cycle transistor run: {seconds:.0f} s", file=sys.stderr)
        reference, feedback, error = phase_report(plot, vdd, release, "short")
        count_ok, counts = count_check(plot, feedback, vdd, SHORT_CYCLES)
        sign_ok = first_correction(plot, "v(xpll.vctrl)", reference, error)
        start = reference[0]
        print("whole_run = 0")

    print(f"feedback counts {counts}", file=sys.stderr)
    power = measure.mean_power(plot["time"], plot["i(vdd)"], vdd, start, reference[-1])
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print(f"first_error_ps = {error[0] * 1e12:.2f}")
    print(f"final_error_ps = {error[-1] * 1e12:.2f}")
    print(f"locked = {int(is_locked)}")
    print(f"count_ok = {int(count_ok)}")
    print(f"sign_ok = {int(sign_ok)}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"bench: {clock.time() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    run_bench(main, "loop")
