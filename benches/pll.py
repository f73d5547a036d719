"""Closed-loop bench of sauqpll.

The bench first does what calibration does, on the ring and its bias alone:
a binary band search at vm and a bracket at vl and vh for N = 16, and a short
DC run of the pump for its LSB at this corner. The trim code follows from
those. The model bench, a second bench of this script, calibrates every
modulus from 14 to 18 and prints the range of the trim codes. The loop then runs at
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
import atexit
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bandplan  # noqa: E402
import ctrlcosim  # noqa: E402
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

MODELS = Path(__file__).resolve().parent / "models"

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 16
MODULI = (14, 15, 16, 17, 18)
PHASE_ERROR = 40e-12
# half the phase detector's lock window, and settled to 2 ps peak to peak
LOCK_BOUND = 25e-12
LOCK_CYCLES = 32
LOCK_SPREAD = 2e-12
EDGE = 20e-12
CODE_RAMP = 0.5e-9
LANE_FF = 20.0
# 83 points a 4 GHz cycle. With no shunt in the transient, 4 ps and more
# stop ngspice with "timestep too small" on the nodes of the bias core
# within 2 ns, at a cost per nanosecond no lower than 3 ps.
STEP = 3e-12

# loop filter and the aimed crossover
R1 = 8e3
C1 = 22e-12
C2 = 0.37e-12
CROSSOVER_HZ = 9e6
ICP_RANGE = (16, 127)
ICP_BITS = 7

# pump dc run
PUMP_CODE = 64
COMPLIANCE = (0.15, 0.45)

# The probe and the loop start from the state at the end of a warm-up with the
# pump code at zero and the reference held low, so that the ring, its buffers
# and vb have settled from the operating point. With the bank's off plates
# held, the ring settles within about 12 ns at tt and 25 ns at ss at a held
# vctrl, but vb still fell by 32 uV/ns at 30 ns at ss_lowrc, -820 ppm of ring
# rate over 8 ns, so the warm-up stays at 60 ns. At 30 ns ss, ss_cold and
# ss_lowrc did not lock (loop bench, schematic, commit 2f1fc3b with the
# warm-up changed). The drift still to come is taken from the warm-up's last
# two windows with a fixed time constant, and vctrl and C1 are preset for the
# ring once the drift is over; a time constant fitted to three windows is
# printed only.
# The probe runs PROBE_STOP, two feedback periods and more after
# PROBE_SETTLE. 100 ppm leaves C1 about 40 uV off lock, a tail of under 2 ps.
WARM_STOP = 60e-9
WARM_KEEP = 12e-9
DRIFT_TIME = 10e-9
PROBE_STOP = 9.5e-9
PROBE_SETTLE = 1e-9
PROBE_TOLERANCE = 1e-4
# the target feedback edge lies this far into a run at least, so that one
# reference edge resets the phase detector before the release
FIRST_EDGE = 6e-9
RETRY_SCALES = (1.0, 0.75)
# the tail-free preset brings a 40 ps step within about 2 ps of its final
# error by 60 to 70 ns at tt and ss_cold, and the lock window is the 32
# cycles after that
WHOLE_SETTLE = 200e-9
SHORT_CYCLES = 10
BEHAVIOURAL_SETTLE = 800e-9
# no 4 GHz node in the settling run; 10 ps and more stop ngspice at the
# first feedback edge
BEHAVIOURAL_STEP = 7e-12
# a kicked calibration run; 6 ns left the band search at ss with too few
# edges in a slow band
CALIBRATION_STOP_NS = 8.0


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


# trim arithmetic

def icp_code(divide, kvco, r1, lsb, crossover=CROSSOVER_HZ):
    """Pump code for the aimed crossover, as the controller computes it."""
    if kvco == 0 or r1 <= 0 or lsb <= 0:
        raise measure.MeasureError("kvco, r1 and the lsb must be non-zero and r1, lsb positive")
    return 2 * np.pi * crossover * divide / (r1 * abs(kvco) * lsb)


def tail_free_offset(phase_error, icp, kvco, r1, c1, c2, frequency, period=PERIOD):
    """Frequency offset to preset the ring at, so that a phase step of
    phase_error excites no slow closed-loop mode.

    Linear model with the pump's mean current: phase error (feedback minus
    reference, seconds), and the speed-up voltages on C2 and C1. A loop
    released exactly at lock must move C1 during the fast response and bring
    it back along the zero's slow time constant; starting the ring this far
    off lets the fast response end with C1 at lock instead."""
    gain = abs(kvco)
    if gain == 0 or icp <= 0 or min(r1, c1, c2, frequency, period) <= 0:
        raise measure.MeasureError("loop values must be positive")
    system = np.array([[0.0, -gain / frequency, 0.0],
                       [icp / (period * c2), -1 / (r1 * c2), 1 / (r1 * c2)],
                       [0.0, 1 / (r1 * c1), -1 / (r1 * c1)]])
    values, vectors = np.linalg.eig(system)
    real = np.abs(values.imag) < 1e-9 * np.abs(values)
    if not real.any():
        raise measure.MeasureError("the loop has no real slow mode")
    slow = np.flatnonzero(real)[np.argmin(np.abs(values[real]))]
    left = np.linalg.inv(vectors)[slow]
    speed = -left[0] * phase_error / (left[1] + left[2])
    return float(np.real(speed)) * gain


# calibration on the ring

class Ring:
    """Ring frequencies at a band and tap, each case run once, in batches."""

    def __init__(self, header, netlist, mro, folder, corner, bias):
        self.header, self.netlist, self.mro = header, netlist, mro
        self.folder = Path(folder)
        self.corner = corner
        self.bias = bias
        self.found = {}
        self.batches = 0

    def measure(self, keys):
        missing = sorted({key for key in keys if key not in self.found})
        if missing:
            self.batches += 1
            cases = [(f"cal_b{band:02d}_{tap}", band, self.bias[tap], self.corner.vdd)
                     for band, tap in missing]
            spicerun.run(bandplan.ring_deck(self.header, self.netlist, self.mro, cases,
                                            CALIBRATION_STOP_NS),
                         self.folder, f"cal{self.batches}", raw=False)
            for (band, tap), case in zip(missing, cases):
                try:
                    value = bandplan.ring_frequency(self.folder / f"{case[0]}.raw",
                                                    CALIBRATION_STOP_NS)
                except bandplan.NotStarting as error:
                    # the controller counts nothing from a ring that does not run
                    print(error, file=sys.stderr)
                    value = 0.0
                self.found[(band, tap)] = value
        return [self.found[key] for key in keys]


def band_search(ring, targets):
    """Binary search at vm for each target; the slowest band still above it."""
    bands = {target: 0 for target in targets}
    for bit in (8, 4, 2, 1):
        trial = {target: band | bit for target, band in bands.items()}
        values = ring.measure([(band, "vm") for band in trial.values()])
        for (target, band), value in zip(trial.items(), values):
            if value >= target:
                bands[target] = band
    return bands


def bracket(ring, target, band):
    """Band whose vl and vh runs bracket the target; one move is allowed."""
    low, high = ring.measure([(band, "vh"), (band, "vl")])
    if not low <= target <= high:
        moved = band + 1 if target < low else band - 1
        if 0 <= moved <= 15:
            band = moved
            low, high = ring.measure([(band, "vh"), (band, "vl")])
    if not (0 < low <= target <= high):
        raise measure.MeasureError(f"{target / 1e9:.2f} GHz lies in no band between vl and vh")
    return band


def calibrate(header, netlist, mro, folder, corner, moduli=MODULI):
    """Band, bracket and gain for each modulus; presets for N = 16."""
    spicerun.run(bandplan.ring_deck(header, netlist, mro, []), folder, "taps")
    bias = bandplan.taps(folder)
    ring = Ring(header, netlist, mro, folder, corner, bias)
    targets = {divide: divide * REFERENCE_HZ for divide in moduli}
    searched = band_search(ring, list(targets.values()))
    taps = np.array([bias["vl"], bias["vm"], bias["vh"]])
    result = {"taps": bias, "moduli": {}, "missing": []}
    for divide, target in targets.items():
        try:
            band = bracket(ring, target, searched[target])
        except measure.MeasureError as error:
            if divide == DIVIDE:
                raise
            print(f"modulus {divide}: {error}", file=sys.stderr)
            result["missing"].append(divide)
            continue
        frequencies = np.array(ring.measure([(band, tap) for tap in ("vl", "vm", "vh")]))
        kvco = (frequencies[2] - frequencies[0]) / (taps[2] - taps[0])
        result["moduli"][divide] = {"band": band, "kvco": kvco, "frequencies": frequencies}
    chosen = result["moduli"][DIVIDE]
    result.update(band=chosen["band"], kvco=chosen["kvco"], frequencies=chosen["frequencies"],
                  fit=np.polyfit(taps - bias["vm"], chosen["frequencies"], 2))
    return result


def vctrl_for(preset, frequency):
    """vctrl at which the quadratic through the three taps gives frequency."""
    taps = preset["taps"]
    fit = preset["fit"]
    roots = np.roots(fit - np.array([0, 0, frequency]))
    roots = roots[np.isreal(roots)].real + taps["vm"]
    roots = roots[(roots >= taps["vl"] - 0.05) & (roots <= taps["vh"] + 0.05)]
    if roots.size == 0:
        raise measure.MeasureError("no vctrl of lock between the taps")
    return float(roots[np.argmin(np.abs(roots - taps["vm"]))])


# pump dc run

def pump_deck(header, netlist, vdd, code):
    lines = ["charge pump dc", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vout out 0 0.3", "vup up 0 0", "vdn dn 0 0", "vcal cal_en 0 0",
             "Xbias iref vb vl vm vh vdd 0 bias",
             "Xcp up dn cal_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 iref out vdd 0 cp"]
    for index, bit in enumerate(bits(code, ICP_BITS)):
        lines.append(f"vicp{index} icp{index} 0 {vdd * bit:.4f}")
    sweep = f"dc vout {COMPLIANCE[0]} {COMPLIANCE[1]} 0.005"
    lines += [".control", "op", "write pumptaps.raw v(vl) v(vm) v(vh)",
              sweep, "write pumpoff.raw v(out) i(vout)",
              f"alter vup dc={vdd:.4f}", sweep, "write pumpup.raw v(out) i(vout)",
              "alter vup dc=0", f"alter vdn dc={vdd:.4f}", sweep,
              "write pumpdn.raw v(out) i(vout)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_figures(out, up, down, off, taps, code):
    """LSB, mismatch at the taps and compliance from the pump's dc sweeps.

    up and down are the currents of the source that holds out (ngspice's sign:
    into its positive node), so the up current, which sinks from out, reads
    negative and the down current positive."""
    out = np.asarray(out, dtype=float)
    sink = -np.asarray(up, dtype=float) + np.asarray(off, dtype=float)
    source = np.asarray(down, dtype=float) - np.asarray(off, dtype=float)
    if out.size < 3 or not (out.shape == sink.shape == source.shape):
        raise measure.MeasureError("the pump sweeps must be equal arrays of three points or more")
    if code <= 0:
        raise measure.MeasureError("the pump code must be positive")
    if np.any(sink <= 0) or np.any(source <= 0):
        raise measure.MeasureError("the up current must sink and the down current source")
    at = {name: (float(np.interp(value, out, sink)), float(np.interp(value, out, source)))
          for name, value in taps.items()}
    middle = at["vm"]
    lsb = (middle[0] + middle[1]) / 2 / code
    mismatch = max(abs(dn - up) / ((dn + up) / 2) for up, dn in at.values())
    droop = max(max(abs(sink[index] / middle[0] - 1), abs(source[index] / middle[1] - 1))
                for index in (0, -1))
    return {"lsb": lsb, "mismatch": mismatch, "droop": droop, "at": at,
            "leak": float(np.interp(taps["vm"], out, np.asarray(off, dtype=float)))}


def pump_dc(header, netlist, folder, corner, code=PUMP_CODE):
    spicerun.run(pump_deck(header, netlist, corner.vdd, code), folder, "pump", raw=False)
    plots = {name: rawfile.last(Path(folder) / f"pump{name}.raw")
             for name in ("taps", "off", "up", "dn")}
    taps = {name: float(plots["taps"][f"v({name})"][0]) for name in ("vl", "vm", "vh")}
    out = plots["up"]["v(out)"]
    for name in ("off", "dn"):
        if not np.allclose(plots[name]["v(out)"], out):
            raise measure.MeasureError("the pump sweeps do not share their points")
    return pump_figures(out, plots["up"]["i(vout)"], plots["dn"]["i(vout)"],
                        plots["off"]["i(vout)"], taps, code)


def print_pump(pump):
    for name, (up, down) in pump["at"].items():
        print(f"pump at {name}: up {up * 1e6:.3f} uA, dn {down * 1e6:.3f} uA", file=sys.stderr)
    print(f"pump_lsb_ua = {pump['lsb'] * 1e6:.4f}")
    print(f"pump_mismatch_pct = {100 * pump['mismatch']:.3f}")
    print(f"pump_compliance_droop_pct = {100 * pump['droop']:.3f}")
    print(f"pump_leak_na = {pump['leak'] * 1e9:.3f}")


# charge balance of the detector and pump

BALANCE_CODES = (32, 64)
BALANCE_OFFSETS = (-6e-12, 0.0, 6e-12, 12e-12)
BALANCE_CYCLES = 2
BALANCE_STEP = 1e-12
# the detector's dynamic nodes float at the operating point, so every node
# carries a shunt, and the bias and pump nodes are held at their own operating
# point through .ic; without that ngspice found none at tt for some codes
BALANCE_SHUNTS = (1e9, 1e10, 3e8)


def balance_deck(header, netlist, vdd, vctrl, code, offsets, shunt=BALANCE_SHUNTS[0],
                 bias=None):
    """Detector and pump with vctrl held, ref and fb from equal drivers, one
    run for each ref-to-fb offset (fb edge minus ref edge); without offsets,
    the operating point of the bias and pump alone."""
    lines = ["detector and pump charge balance", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vtb vtb 0 {vdd}", f"vctl vctrl 0 {vctrl:.5f}",
             "vcal cal_en 0 0", "Xbias iref vb vl vm vh vdd 0 bias",
             "Xpfd ref fb up dn lock_sample vdd 0 pfd",
             "Xcp up dn cal_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 iref vctrl vdd 0 cp"]
    for index, bit in enumerate(bits(code, ICP_BITS)):
        lines.append(f"vicp{index} icp{index} 0 {vdd * bit:.4f}")
    if not offsets:
        lines = [line for line in lines if not line.startswith("Xpfd")]
        lines += ["vup up 0 0", "vdn dn 0 0", ".control", "op", "write balanceop.raw all",
                  ".endc", ".end"]
        return "\n".join(lines) + "\n"
    lines += [f".ic v({name})={value:.7g}" for name, value in (bias or {}).items()]
    lines += edge_driver("ref", vdd, 1e-9) + edge_driver("fb", vdd, 1e-9)
    stop = 1e-9 + BALANCE_CYCLES * PERIOD
    lines += [f".options rshunt={shunt:g}", ".control"]
    for index, offset in enumerate(offsets):
        lines += [f"alter @vfbsrc[pulse] = [ 0 {vdd:.4f} {1e-9 + offset:.6e} {EDGE:.3e} "
                  f"{EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e} ]",
                  f"tran {BALANCE_STEP:.3e} {stop:.6e} 0 {BALANCE_STEP:.3e}",
                  f"write balance{index}.raw v(ref) v(fb) v(up) v(dn) i(vctl)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycle_charge(time, current, start, period=PERIOD):
    """Charge into the held vctrl over one period from start (the current of
    its source, positive where the pump raises vctrl)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.shape != current.shape or not np.all(np.diff(time) > 0):
        raise measure.MeasureError("time and current must be equal arrays, time rising")
    if start < time[0] or start + period > time[-1] + 1e-15:
        raise measure.MeasureError("the cycle lies outside the run")
    inside = (time > start) & (time < start + period)
    grid = np.concatenate([[start], time[inside], [start + period]])
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def balance_point(offsets, charges):
    """Offset (fb minus ref) where the net charge per cycle is zero, from a
    straight line through the points, and the line's slope (coulombs per
    second of offset, negative: a leading ref gives more up charge)."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape or np.ptp(offsets) <= 0:
        raise measure.MeasureError("two offsets or more, with their charges, are needed")
    if not np.all(np.isfinite(charges)):
        raise measure.MeasureError("a charge is not finite")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope >= 0:
        raise measure.MeasureError("the net charge does not fall as ref leads further")
    return float(-intercept / slope), float(slope)


def pump_balance(header, netlist, folder, corner, vctrl, code):
    spicerun.run(balance_deck(header, netlist, corner.vdd, vctrl, code, ()), folder,
                 "balanceop", raw=False)
    bias = {name: value for name, value in snapshot(rawfile.last(Path(folder) / "balanceop.raw"))
            .items() if name.startswith(("xbias.", "xcp."))}
    for shunt in BALANCE_SHUNTS:
        try:
            spicerun.run(balance_deck(header, netlist, corner.vdd, vctrl, code, BALANCE_OFFSETS,
                                      shunt, bias), folder, "balance", raw=False)
            break
        except spicerun.SimulationError as error:
            if "could not be simulated" not in str(error) or shunt == BALANCE_SHUNTS[-1]:
                raise
            print(f"balance: no operating point with a {shunt:g} ohm shunt, run again with the "
                  f"next", file=sys.stderr)
    charges = []
    for index, _ in enumerate(BALANCE_OFFSETS):
        plot = rawfile.last(Path(folder) / f"balance{index}.raw")
        reference = measure.crossings(plot["time"], plot["v(ref)"], corner.vdd / 2)
        if reference.size < BALANCE_CYCLES:
            raise measure.MeasureError("too few reference edges in the balance run")
        # the cycle around the last reference edge, the detector settled by the first
        start = reference[BALANCE_CYCLES - 1] - PERIOD / 2
        # the shunt on vctrl itself draws from the source, so its charge is added back
        charges.append(cycle_charge(plot["time"], plot["i(vctl)"], start)
                       + vctrl / shunt * PERIOD)
    return balance_point(BALANCE_OFFSETS, charges), charges


# stimulus

def static_sources(vdd, band, icp, release):
    lines = ["vdd vdd 0 {vdd}", "vtb vtb 0 {vdd}"]
    for index, bit in enumerate(bits(band, 4)):
        lines.append(f"vband{index} band{index} 0 {vdd * bit:.4f}")
    for index, bit in enumerate(bits(icp, ICP_BITS)):
        if bit and release is not None:
            # a slow ramp: a 20 ps edge into the wide dac switches stops ngspice
            lines.append(f"vicp{index} icp{index} 0 PWL(0 0 {release - CODE_RAMP:.6e} 0 "
                         f"{release:.6e} {vdd:.4f})")
        else:
            lines.append(f"vicp{index} icp{index} 0 0")
    for index, bit in enumerate(bits(DIVIDE, 5)):
        lines.append(f"vdiv{index} div_n{index} 0 {vdd * bit:.4f}")
    # loop closed from the start; the prescaler gated off and cleared
    lines += ["vcal cal_en 0 0", f"vsel0 cal_sel0 0 {vdd:.4f}", "vsel1 cal_sel1 0 0",
              "vgate cnt_gate 0 0", f"vclr cnt_clr 0 {vdd:.4f}"]
    return lines


def edge_driver(node, vdd, delay):
    # pulse source through two bench inverters on their own supply, held low
    # where delay is None. The ff run stopped with "timestep too small" on
    # refb and on ref at reference edges, so both carry wire load, ref that of
    # its route to the detector.
    source = "0" if delay is None else (f"PULSE(0 {vdd:.4f} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
                                        f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})")
    return [f"v{node}src {node}src 0 {source}",
            f"N{node}p1 {node}b {node}src vtb vtb pmos_lvt nfin=4 l=20n",
            f"N{node}n1 {node}b {node}src 0 0 nmos_lvt nfin=4 l=20n",
            f"C{node}b {node}b 0 0.15f",
            f"N{node}p2 {node} {node}b vtb vtb pmos_lvt nfin=8 l=20n",
            f"N{node}n2 {node} {node}b 0 0 nmos_lvt nfin=8 l=20n",
            f"C{node} {node} 0 1f"]


def reference_driver(vdd, delay):
    return edge_driver("ref", vdd, delay)


# decks

# ngspice finds no operating point for the loop without a shunt on every
# node, the devices' internal nodes included, because the dynamic nodes of
# the divider float at DC. The shunt serves that solution alone. The
# transient holds every node at it through .ic and then runs with no shunt,
# so nothing draws current from the filter. A -100 Mohm resistor on each
# filter node would not do: it leaves the shunt on the internal nodes of the
# devices on those nets, which drew 18 nA from vctrl at tt.
SHUNT_OHM = 1e8
OPTIONS = f".options rshunt={SHUNT_OHM:g} klu"
TRANSIENT_OPTIONS = ".options klu"
START_SHUNTS = (SHUNT_OHM, 1e7, 1e6)
FILTER_NODES = ("vctrl", "xlf.rc", "xlf.c1")
SHUNT_LADDER = (3e6, 1e7, 3e7, SHUNT_OHM)
# Held at a solution with 100 Mohm on every node, the idle pump's inner nodes
# and the bias relax once the shunt is gone, and vctrl rose by 0.18 mV over
# the last 10 ns of a 30 ns warm-up at tt (-1200 ppm of ring rate). Weaker
# shunts follow where ngspice finds them; the last solution found is kept.
FINE_SHUNTS = (1e9, 1e10)


def solve(deck, folder, shunt, guess=None):
    options = f".options rshunt={shunt:g} klu"
    if guess:
        options += "\n" + "\n".join(f".nodeset v({name})={value:.7g}"
                                     for name, value in guess.items())
    spicerun.run(deck.replace(OPTIONS, options), folder, "start")
    plot = rawfile.last(Path(folder) / "start.raw")
    values = {name[2:-1]: float(plot[name][0]) for name in plot.names
              if name.startswith("v(") and "#" not in name}
    if not values:
        raise measure.MeasureError("the operating point holds no node")
    return values


def start_values(deck, folder):
    """Every node at the operating point, solved with the shunt on every node.

    Where ngspice finds none (it did at tt and at ss, depending on vctrl), a
    stronger shunt gives a first solution, which moves vb by about 12 mV.
    That solution is the node set for the next weaker shunt of the ladder,
    and so on back to 100 Mohm; at ss_cold the direct step from 1 Mohm to
    100 Mohm found no solution."""
    for shunt in START_SHUNTS:
        try:
            values = solve(deck, folder, shunt)
            break
        except spicerun.SimulationError as error:
            if shunt == START_SHUNTS[-1]:
                raise
            print(f"no operating point with a {shunt:g} ohm shunt: "
                  f"{str(error).splitlines()[-1]}", file=sys.stderr)
    for weaker in [value for value in SHUNT_LADDER if value > shunt]:
        values = solve(deck, folder, weaker, values)
    for weaker in FINE_SHUNTS:
        try:
            values = solve(deck, folder, weaker, values)
        except spicerun.SimulationError as error:
            print(f"no operating point with a {weaker:g} ohm shunt, the last one kept: "
                  f"{str(error).splitlines()[-1]}", file=sys.stderr)
            break
    return values


def bias_values(header, netlist, folder, vdd):
    """Nodes of the bias block at its own operating point, named as in the
    loop deck.

    The shunt moves the bias's high-impedance nodes, and from that state vb
    fell from 569.3 mV at a slope of about 14 uV/ns still 60 ns into the
    warm-up at ss, which the loop read as a 43 ps static offset. The bias
    solves with no shunt on its own, loaded by a copy of the pump's
    reference diode; the ring, the filter and the taps' switches draw no DC
    current from it."""
    lines = ["bias operating point", f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {vdd:.4f}",
             "Ncpd iref iref vdd vdd pmos_lvt nfin=38 l=40n",
             "Xbias iref vb vl vm vh vdd 0 bias",
             ".options klu", ".control", "op", "write biasop.raw all", ".endc", ".end"]
    spicerun.run("\n".join(lines) + "\n", folder, "biasop")
    plot = rawfile.last(Path(folder) / "biasop.raw")
    values = {}
    for name in plot.names:
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        node = name[2:-1]
        if node.startswith("xbias.") or node in ("iref", "vb", "vl", "vm", "vh"):
            values[f"xpll.{node}"] = float(plot[name][0])
    if "xpll.vb" not in values:
        raise measure.MeasureError("the bias operating point holds no vb")
    return values


def finish(lines, names, stop, step, start, keep=None):
    """The operating point alone where start is None; else the transient,
    every node held at start, which replaces the deck's own .ic lines, and
    no shunt. With keep, every node is written over the last keep seconds."""
    if start is None:
        lines += [OPTIONS, ".control", "tran 1e-13 1e-13", "write start.raw all",
                  ".endc", ".end"]
    else:
        lines = [line for line in lines if not line.lower().startswith(".ic")]
        lines += [TRANSIENT_OPTIONS]
        lines += [f".ic v({name})={value:.7g}" for name, value in start.items()]
        lines += control(stop, names, step, keep)
    return "\n".join(lines) + "\n"


def control(stop, names, step, keep=None):
    first = 0.0 if keep is None else stop - keep
    return [".control",
            f"tran {step:.3e} {stop:.6e} {first:.6e} {step:.3e}",
            f"write loop.raw {'all' if keep else ' '.join(names)}",
            ".endc", ".end"]


def top_instance():
    """The whole PLL and the load of each output lane."""
    lines = ["Xpll ref out_i out_q out_ib out_qb band0 band1 band2 band3",
             "+ icp0 icp1 icp2 icp3 icp4 icp5 icp6 div_n0 div_n1 div_n2 div_n3 div_n4",
             "+ cal_en cal_sel0 cal_sel1 cnt_gate cnt_clr fb cnt_clk cnt_lsb0 cnt_lsb1 cnt_lsb2",
             "+ lock_sample vdd 0 sauqpll"]
    return lines + [f"Clane_{phase} out_{phase} 0 {LANE_FF}f" for phase in ("i", "q", "ib", "qb")]


def transistor_deck(header, netlist, levels, corner, preset, vlock, delay, release, stop,
                    step, start=None, keep=None, folder=None):
    """The whole loop on transistors. Once it is released, the codes come
    from the controller RTL in Icarus, compiled into folder."""
    lines = ["sauqpll closed loop", f".include {header}", f".include {netlist}"]
    lines += [f".include {level}" for level in levels]
    if release is None:
        lines += static_sources(corner.vdd, preset["band"], preset["icp"], release)
    else:
        if folder is None:
            raise measure.MeasureError("the loop run needs a folder for the controller")
        lines += ctrlcosim.sources(folder, corner.vdd, preset["band"], preset["icp"], DIVIDE,
                                   release, CODE_RAMP, EDGE)
    lines += reference_driver(corner.vdd, delay)
    lines += top_instance()
    if release is None:
        # the warm-up and probe hold vctrl: at 105 C the idle pump at code zero
        # moved it by 10 uV/ns, and the probe read that as ring drift
        lines.append(f"vhold xpll.vctrl 0 {vlock:.5f}")
    lines += [f".ic v(xpll.vctrl)={vlock:.5f} v(xpll.xlf.rc)={vlock:.5f} "
              f"v(xpll.xlf.c1)={vlock:.5f}",
              ".ic v(xpll.i)=0.4 v(xpll.ib)=0.2 v(xpll.q)=0.3 v(xpll.qb)=0.3"]
    names = ["v(ref)", "v(fb)", "v(out_i)", "v(xpll.vctrl)", "v(xpll.up)", "v(xpll.dn)",
             "v(lock_sample)", "i(vdd)"]
    if release is None:
        return finish(lines, names, stop, step, start, keep)
    return ctrlcosim.keep_step_control(finish(lines, names + ctrlcosim.names(), stop, step,
                                              start, keep))


def behavioural_deck(header, netlist, corner, preset, vlock, delay, release, stop, step,
                     start=None, keep=None):
    """Bias, phase detector, pump and filter on transistors; ring, buffers
    and divider behavioural, fitted to the calibration runs of this corner."""
    fit = preset["fit"]
    vm = preset["taps"]["vm"]
    lines = ["sauqpll settling run", f".include {header}", f".include {netlist}",
             f".include {MODELS / 'vcodiv.sp'}"]
    lines += static_sources(corner.vdd, preset["band"], preset["icp"], release)
    lines += reference_driver(corner.vdd, delay)
    lines += ["Xbias iref vb vl vm vh vdd 0 bias",
              "Xpfd ref fb up dn lock_sample vdd 0 pfd",
              "Xcp up dn cal_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 iref vctrl vdd 0 cp",
              "Xlf vctrl vl vm vh cal_en cal_sel0 cal_sel1 vdd 0 loopfilter",
              f"Xvco vctrl fb vdd 0 vcodiv fnom={DIVIDE * REFERENCE_HZ:.6e} ndiv={DIVIDE} "
              f"v0={vm:.5f} f0={fit[2]:.6e} k1={fit[1]:.6e} k2={fit[0]:.6e}"]
    # the four triode pmos gates of the ring, each behind its 5 kohm
    for index in range(4):
        lines += [f"Rrv{index} vctrl rv{index} {{5k*rscale}}",
                  f"Crv{index} rv{index} 0 {{0.5f*cscale}}"]
    lines += [f".ic v(vctrl)={vlock:.5f} v(xlf.rc)={vlock:.5f} v(xlf.c1)={vlock:.5f}"]
    return finish(lines, ["v(ref)", "v(fb)", "v(vctrl)", "v(up)", "v(dn)", "v(lock_sample)"],
                  stop, step, start, keep)


# runs

def place_reference(run, vdd, origin=0.0, stretch=1.0):
    """Reference delay, release and first reference edge for a loop run
    that starts from the state at time origin of run, a run with the pump
    code at zero and the reference source delayed by 1 ns.

    The feedback edges go on at the rate of the last ones; where the loop
    runs the ring at another rate, stretch is the measured rate over the
    loop's, and the ring phase at origin is common to both."""
    reference = measure.crossings(run["time"], run["v(ref)"], vdd / 2)
    feedback = measure.crossings(run["time"], run["v(fb)"], vdd / 2)
    late = feedback[feedback > run["time"][0] + PROBE_SETTLE]
    if late.size < 2 or reference.size == 0:
        raise measure.MeasureError("too few edges in the run before the loop")
    driver = (reference[0] - 1e-9) % PERIOD
    predicted = late[-1] + (late[-1] - late[-2])
    while (predicted - origin) * stretch < FIRST_EDGE:
        predicted += late[-1] - late[-2]
    first = (predicted - origin) * stretch - PHASE_ERROR
    delay = (first - driver) % PERIOD
    if delay < 1e-9:
        delay += PERIOD
    return delay, first - 2e-9, first


def run_deck(build, folder, name, step):
    """Run a deck, and again at a smaller maximum step where ngspice stops
    with "timestep too small": ASAP7 runs stop there at some step sizes only."""
    for attempt, scale in enumerate(RETRY_SCALES):
        try:
            raw, _ = spicerun.run(build(step * scale), folder, name)
            return raw
        except spicerun.SimulationError as error:
            if "timestep too small" not in str(error).lower() or scale == RETRY_SCALES[-1]:
                raise
            where = [line for line in str(error).splitlines() if "too small" in line.lower()]
            print(f"{name}: {where[0].strip()}; run again at "
                  f"{RETRY_SCALES[attempt + 1]:.2f} of the step", file=sys.stderr)


def ring_rate(probe, vdd, after, before=np.inf):
    """Mean ring rate between `after` and `before`, from out_i where the
    deck has it, else from the feedback edges."""
    name, scale = ("v(out_i)", 1) if "v(out_i)" in probe.names else ("v(fb)", DIVIDE)
    found = measure.crossings(probe["time"], probe[name], vdd / 2)
    late = found[(found > after) & (found < before)]
    if late.size < 2:
        raise measure.MeasureError("too few edges in the probe run")
    return scale * (late.size - 1) / (late[-1] - late[0])


def snapshot(plot):
    """Every node at the last point of a run, for the next run's .ic."""
    return {name[2:-1]: float(plot[name][-1]) for name in plot.names
            if name.startswith("v(") and "#" not in name}


def moved(state, shift):
    """state with the filter nodes, and the gates tied to vctrl through a
    resistor (pg in the ring cells, rv in the settling run), moved by shift."""
    def on_filter(name):
        return name.endswith(FILTER_NODES) or name.endswith(".pg") or re.fullmatch(r"rv\d", name)
    return {name: value + shift if on_filter(name) else value for name, value in state.items()}


def drift_left(plot, vdd, stop, keep, tau=DRIFT_TIME):
    """Rate that the ring is still to lose after stop, for a rate that
    settles as an exponential of time constant tau, from the last two of
    three equal windows of the last keep seconds; also the time constant
    fitted to all three, and the window rates."""
    width = keep / 3
    bounds = [stop - keep + index * width for index in range(4)]
    rates = [ring_rate(plot, vdd, a, b) for a, b in zip(bounds[:-1], bounds[1:])]
    first, second = rates[0] - rates[1], rates[1] - rates[2]
    if first * second <= 0:
        # no settling to extrapolate, only the spread of the edge times
        return 0.0, 0.0, rates
    fitted = width / np.log(first / second) if first != second else 0.0
    left = second * np.exp(-width / (2 * tau)) / (np.exp(width / tau) - 1)
    return left, fitted, rates


def run_loop(make_deck, folder, vdd, preset, stop_after, step, aim, record=False, bias=None):
    """Warm-up, probe and loop, each with the pump code at zero until release.

    The warm-up starts from the operating point at the vctrl that the
    bracket's fit gives for the aim; the probe and the loop start from its
    last state. Every rate is taken less the drift still to come at its
    time, so the steps aim at the settled ring. The probe measures the ring
    in the whole deck, whose loads differ a little from the calibration
    runs, after vctrl has moved by the local slope of the fit. Where the
    probe is still off, the loop runs at the secant step, and the reference
    is placed from the probe's edges stretched to the loop's rate."""
    started = clock.time()
    vlock = vctrl_for(preset, aim)
    fit = preset["fit"]
    vm = preset["taps"]["vm"]

    def run(vlock, delay, release, stop, start, name, keep=None):
        # every deck writes loop.raw; the warm-up and probe keep theirs
        raw = run_deck(lambda scale_step: make_deck(vlock, delay, release, stop, scale_step,
                                                    start, keep),
                       folder, "loop", step)
        return raw if name == "loop" else raw.rename(Path(folder) / f"{name}.raw")

    cold = start_values(make_deck(vlock, None, None, WARM_STOP, step, None), folder)
    if bias is not None:
        moved_nodes = [node for node in bias if node in cold]
        if len(moved_nodes) < len(bias) // 2:
            raise measure.MeasureError("the loop deck's operating point names few bias nodes")
        print(f"bias nodes from their own operating point: vb {cold['xpll.vb'] * 1e3:.3f} mV "
              f"under the shunt, {bias['xpll.vb'] * 1e3:.3f} mV without", file=sys.stderr)
        cold.update({node: bias[node] for node in moved_nodes})
    warm = rawfile.last(run(vlock, None, None, WARM_STOP, cold, "warm", keep=WARM_KEEP))
    state = snapshot(warm)
    left, fitted, rates = drift_left(warm, vdd, WARM_STOP, WARM_KEEP)
    tau = DRIFT_TIME
    settled = rates[-1] - left * np.exp(WARM_KEEP / (6 * tau))
    print(f"warm-up: {rates[-1] / 1e9:.5f} GHz at vctrl {vlock:.5f} V, aim {aim / 1e9:.5f} GHz, "
          f"{(rates[-1] / rates[0] - 1) * 1e6:+.0f} ppm over the last {WARM_KEEP * 2e9 / 3:.0f} "
          f"ns, {-left / aim * 1e6:+.0f} ppm to come (fitted time constant "
          f"{fitted * 1e9:.1f} ns)", file=sys.stderr)
    if record:
        print(f"warm_drift_ppm = {(rates[-1] / rates[0] - 1) * 1e6:.0f}")
    warmed = vlock

    slope = 2 * fit[0] * (vlock - vm) + fit[1]
    tried = [(vlock, settled)]
    vlock += (aim - settled) / slope
    probe = rawfile.last(run(vlock, 1e-9, None, PROBE_STOP, moved(state, vlock - warmed),
                             "probe", keep=PROBE_STOP))
    probed = vlock
    rate = ring_rate(probe, vdd, PROBE_SETTLE)
    settled = rate - left * np.exp(-(PROBE_SETTLE + PROBE_STOP) / (2 * tau))
    tried.append((vlock, settled))
    print(f"probe: {rate / 1e9:.5f} GHz at vctrl {vlock:.5f} V, {settled / 1e9:.5f} GHz settled",
          file=sys.stderr)
    stretch = 1.0
    if abs(settled / aim - 1) >= PROBE_TOLERANCE:
        # two points a fraction of a millivolt apart give a secant of either
        # sign (ss_cold moved 0.9 mV the wrong way); the fit's slope serves
        (v0, f0), (v1, f1) = tried
        secant = (f1 - f0) / (v1 - v0)
        if not 0.5 < secant / slope < 2:
            secant = slope
        vlock += (aim - settled) / secant
        stretch = rate / (rate - settled + aim)
        print(f"loop at vctrl {vlock:.5f} V, not probed", file=sys.stderr)
    # the loop goes on from the probe's last state: started again from the
    # warm-up's, moved by 4.4 mV at ss, vctrl jumped by another 0.5 mV once
    # it was free, 5 MHz of ring rate that the loop took 400 ns to take up
    delay, release, first = place_reference(probe, vdd, PROBE_STOP, stretch)
    raw = run(vlock, delay, release, first + stop_after, moved(snapshot(probe), vlock - probed),
              "loop")
    return rawfile.last(raw), release, clock.time() - started


def edges(plot, name, vdd):
    return measure.crossings(plot["time"], plot[name], vdd / 2)


def phase_report(plot, vdd, release, label):
    reference = edges(plot, "v(ref)", vdd)
    feedback = edges(plot, "v(fb)", vdd)
    # a reference edge at the very end may have its feedback edge past the run
    reference = reference[(reference > release) & (reference < plot["time"][-1] - PERIOD / 2)]
    feedback = feedback[feedback > release - PERIOD / 2]
    at, error = measure.phase_errors(reference, feedback, PERIOD)
    for moment, value in zip(at, error):
        print(f"{label} {moment * 1e9:8.2f} ns {value * 1e12:9.2f} ps", file=sys.stderr)
    return reference, feedback, error


def first_correction(plot, vctrl_name, reference, error):
    """vctrl must fall when the reference leads (the oscillator gain is negative)."""
    time = plot["time"]
    vctrl = plot[vctrl_name]
    before = np.interp(reference[0] - 0.2e-9, time, vctrl)
    after = np.interp(reference[0] + 0.5e-9, time, vctrl)
    return (error[0] > 0 and after < before) or (error[0] < 0 and after > before)


def count_check(plot, feedback, vdd, cycles):
    last = feedback[-cycles:]
    clock_edges = edges(plot, "v(out_i)", vdd)
    counts = [int(np.count_nonzero((clock_edges > a) & (clock_edges <= b)))
              for a, b in zip(last[:-1], last[1:])]
    return len(counts) == cycles - 1 and all(count == DIVIDE for count in counts), counts


def ripple(time, signal, start, cycles, frequency=REFERENCE_HZ, points=64):
    """Peak-to-peak and the amplitude at `frequency` over `cycles` periods
    from `start`, on a uniform grid of `points` a period."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    stop = start + cycles / frequency
    if time.size < 2 or time.shape != signal.shape:
        raise measure.MeasureError("time and signal must be equal arrays of two points or more")
    if start < time[0] or stop > time[-1] + 1e-15:
        raise measure.MeasureError("the ripple window lies outside the run")
    grid = start + np.arange(cycles * points) / (points * frequency)
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * (grid - start)
    tone = 2 * abs(np.mean(values * np.exp(-1j * phase)))
    inside = signal[(time >= start) & (time <= stop)]
    return float(np.ptp(np.concatenate([values, inside]))), float(tone)


def spur_dbc(amplitude, kvco, frequency=REFERENCE_HZ):
    """Reference sidebands from a tone of `amplitude` volts on vctrl, by
    narrow-band FM: each sideband is beta / 2 of the carrier."""
    if amplitude <= 0 or kvco == 0:
        raise measure.MeasureError("the tone and the oscillator gain must be non-zero")
    beta = abs(kvco) * amplitude / frequency
    return 20 * np.log10(beta / 2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop", "model", "pump", "balance"])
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

    corner = spicerun.current_corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/pll/{corner.name}")
    header, netlist = spicerun.prepare(folder, corner)
    vdd = corner.vdd
    r1 = R1 * corner.params["rscale"]

    # pump lsb at this corner
    started = clock.time()
    pump = pump_dc(header, netlist, folder, corner)
    print_pump(pump)
    if arguments.bench == "pump":
        import pumpbits
        pumpbits.bench(header, netlist, folder, corner, pump)
        return
    if arguments.bench == "model":
        import modelblocks
        return modelblocks.run(corner, folder, header, netlist, pump)
    if arguments.bench == "balance":
        plot = rawfile.last(folder / "pumptaps.raw")
        for tap in ("vm",):
            vctrl = float(plot[f"v({tap})"][0])
            for code in BALANCE_CODES:
                (offset, slope), charges = pump_balance(header, netlist, folder, corner,
                                                        vctrl, code)
                print(f"balance at {tap} ({vctrl:.4f} V), code {code}: "
                      + ", ".join(f"{q * 1e15:+.3f} fC" for q in charges), file=sys.stderr)
                print(f"balance_{tap}_code{code}_ps = {offset * 1e12:.2f}")
        return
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
        import agreement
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
    atexit.register(spicerun.report_cpu)
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
