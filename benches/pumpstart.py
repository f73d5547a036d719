"""The detector and pump in the cycles after the code is applied.

At code zero the dac carries no current, so the mirrors' gates bn and bp
stand near their rails and settle only after the code's ramp. The loop
bench's step comes 2 ns after that ramp, before the dn mirror has settled,
so its first pulses carry more up charge than a settled pump would. The
bias, detector and pump run with vctrl held at the loop's value and the
code ramped as in the loop bench, once with ref and fb together and once
with fb the step's 40 ps late, and the charge into vctrl is read for each
reference cycle.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import pll  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

RAMP_AT = 1e-9
STEP = 5e-12
CYCLES = 8
OFFSETS = (0.0, pll.PHASE_ERROR)
# the detector's dynamic nodes float at the operating point, so every node
# carries a shunt, as in the balance deck; at ff ngspice found no operating
# point with 1 Gohm and KLU, and without KLU the run stopped on the bias
# core with "timestep too small". KLU goes first at both shunts, because
# that run without KLU took 19 CPU s at ff before it stopped.
SHUNTS = ((1e9, "klu"), (1e8, "klu"), (1e9, ""), (1e8, ""))
# the last two cycles must agree within this share of the step's charge
SETTLED = 0.01
# a cycle's charge is read from this long before its reference edge
BEFORE = 1e-9


def deck(header, netlist, vdd, vctrl, code, lead, shunt=SHUNTS[0], guess=None):
    release = RAMP_AT + pll.CODE_RAMP
    first = release + lead
    stop = first + CYCLES * pll.PERIOD
    lines = ["detector and pump after the code", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vtb vtb 0 {vdd}", f"vctl vctrl 0 {vctrl:.5f}",
             "vcal cal_en 0 0", "Xbias iref vb vl vm vh vdd 0 bias",
             "Xpfd ref fb up dn lock_sample vdd 0 pfd",
             "Xcp up dn cal_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 iref vctrl vdd 0 cp"]
    for index, bit in enumerate(pll.bits(code, pll.ICP_BITS)):
        lines.append(f"vicp{index} icp{index} 0 PWL(0 0 {RAMP_AT:.4e} 0 {release:.4e} "
                     f"{vdd * bit:.4f})")
    lines += pll.edge_driver("ref", vdd, first) + pll.edge_driver("fb", vdd, first)
    lines.append(f".options {shunt[1]} rshunt={shunt[0]:g}")
    lines += [f".nodeset v({name})={value:.7g}" for name, value in (guess or {}).items()]
    lines.append(".control")
    for index, offset in enumerate(OFFSETS):
        lines += [f"alter @vfbsrc[pulse] = [ 0 {vdd:.4f} {first + offset:.6e} {pll.EDGE:.3e} "
                  f"{pll.EDGE:.3e} {pll.PERIOD / 2 - pll.EDGE:.6e} {pll.PERIOD:.6e} ]",
                  f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
                  f"write pumpstart{index}.raw v(ref) v(up) v(dn) i(vctl)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def charges(plot, vdd, vctrl, shunt):
    """Charge into vctrl before the first cycle (from the ramp) and in each
    reference cycle; the source's current is positive where the pump
    raises vctrl, and the shunt's own current is added back."""
    time, current = plot["time"], plot["i(vctl)"] + vctrl / shunt
    reference = measure.crossings(time, plot["v(ref)"], vdd / 2)
    if reference.size < CYCLES:
        raise measure.MeasureError("too few reference edges in the pump's run")
    starts = reference[:CYCLES] - BEFORE
    inside = (time > RAMP_AT) & (time < starts[0])
    grid = np.concatenate([[RAMP_AT], time[inside], [starts[0]]])
    before = float(np.trapezoid(np.interp(grid, time, current), grid))
    return before, np.array([pll.cycle_charge(time, current, start) for start in starts]), \
        reference


def reset_width(plot, vdd):
    """Mean width of up and dn in the last cycle with ref and fb together."""
    return float(np.mean([
        measure.crossings(plot["time"], plot[name], vdd / 2, "fall")[-1]
        - measure.crossings(plot["time"], plot[name], vdd / 2, "rise")[-1]
        for name in ("v(up)", "v(dn)")]))


def figures(folder, vdd, vctrl, shunt):
    """Settled pump and detector, the charge before the first cycle and each
    cycle's extra charge (at zero error, and its slope against the error)."""
    plots = [rawfile.last(Path(folder) / f"pumpstart{index}.raw")
             for index, _ in enumerate(OFFSETS)]
    found = [charges(plot, vdd, vctrl, shunt) for plot in plots]
    together, late = found[0][1], found[1][1]
    slope = (together - late) / OFFSETS[1]
    if abs(together[-1] - together[-2]) > SETTLED * abs(late[-1]) \
            or abs(late[-1] - late[-2]) > SETTLED * abs(late[-1]):
        raise measure.MeasureError(f"the pump has not settled {CYCLES} cycles after its code")
    reset = reset_width(plots[0], vdd)
    if slope[-1] <= 0 or reset <= 0:
        raise measure.MeasureError("a late feedback edge does not give up charge")
    # extra charge into vctrl: the slope reads up current, so it enters negative
    extra = [(float(together[cycle] - together[-1]), float(slope[-1] - slope[cycle]))
             for cycle in range(CYCLES - 1)]
    return {"icp_a": float(slope[-1]), "mismatch": float(together[-1] / (slope[-1] * reset)),
            "reset_s": reset, "before_c": found[0][0], "extra": extra,
            "together_c": together.tolist(), "late_c": late.tolist()}


def bias_guess(folder):
    """The bias block's own operating point, as node sets of this deck, from
    the loop bench's bias run in the same folder; empty without it."""
    path = Path(folder) / "biasop.raw"
    if not path.exists():
        return {}
    plot = rawfile.last(path)
    guess = {}
    for name in plot.names:
        node = name[2:-1]
        if name.startswith("v(") and "#" not in name and \
                (node.startswith("xbias.") or node in ("iref", "vb", "vl", "vm", "vh")):
            guess[node] = float(plot[name][0])
    return guess


def run(header, netlist, folder, corner, vctrl, code, lead):
    # with the fast bias start at ff the deck lost the bias core at every
    # shunt, so a second pass starts the bias from its own operating point
    attempts = [(shunt, None) for shunt in SHUNTS]
    guess = bias_guess(folder)
    if guess:
        attempts += [(shunt, guess) for shunt in SHUNTS]
    for shunt, start in attempts:
        try:
            spicerun.run(deck(header, netlist, corner.vdd, vctrl, code, lead, shunt, start),
                         folder, "pumpstart", raw=False)
            return figures(folder, corner.vdd, vctrl, shunt[0])
        except spicerun.SimulationError as error:
            text = str(error).lower()
            if not ("could not be simulated" in text or "timestep too small" in text) \
                    or (shunt, start) == attempts[-1]:
                raise
            print(f"pump after its code: stopped with {shunt[0]:g} ohm "
                  f"{shunt[1] or 'without klu'}{' from the bias point' if start else ''}, "
                  "run again with the next", file=sys.stderr)
