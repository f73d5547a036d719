#!/usr/bin/env python3
import atexit
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import rawfile
import spicerun

EDGE = 20e-12
# a slow band allows a large step, and vctrl loads the taps the same in every band
BANDS = (15, 13, 11, 10)
# the ring loads vctrl through the gates of its triode pmos; 25 points a cycle
# carry that load and its ripple. At tt and ff, runs at 6 and 8 ps (41 and 25
# points a cycle at ff) gave every figure within 0.006 mV of each other.
POINTS = 25
MAX_STEP = 8e-12
PROBE_STOP = 16e-9
PROBE_STEP = 2e-12
WINDOW_PERIOD = 4e-9
SWING = 0.1
# the filter loads the taps a little, so the run can be faster than the probe
MARGIN = 1.1
# vctrl carries ring ripple, so each reading is the mean over the last ring cycles
READ_WINDOW = 1e-9

# calibration sequence from reset release, cold start with c1 and vctrl at 0
BAND_SEARCH = 484e-9
WINDOW = 160e-9
SETTLE = 64e-9
T_VL = BAND_SEARCH
T_VH = T_VL + WINDOW
T_VM = T_VH + WINDOW
T_RELEASE = T_VM + SETTLE
# c1 is read over the second nanosecond after release, so that the charge of
# the hold and series switches as they change over is in the figure
AFTER_RELEASE = 1e-9
T_STOP = T_RELEASE + AFTER_RELEASE + READ_WINDOW

# relock after a loss of lock, timed in reference cycles as the controller RTL has them
RTL = Path(__file__).resolve().parent.parent / "rtl" / "sauqpll_ctrl.sv"
CYCLE = 4e-9
T_LOSS = 2e-9
# c1 and vctrl at their lock voltage, this far from vm
RELOCK_OFFSETS = (("low", -0.085), ("high", 0.036))
RELOCK_STEP = 0.1e-9


def steps(levels):
    """PWL points for a driver source; levels are (time, high) pairs."""
    points = []
    state = levels[0][1]
    points.append(f"0 {{{'vdd' if state else 0}}}")
    for time, high in levels[1:]:
        if high == state:
            continue
        points.append(f"{time:.6e} {{{'vdd' if state else 0}}}")
        points.append(f"{time + EDGE:.6e} {{{'vdd' if high else 0}}}")
        state = high
    return " ".join(points)


def ring_block(vctrl, band):
    """The ring without its buffers. A buffer takes each phase through a 3 fF
    coupling cap, against the ring's own 1.28 pF, so it does not move what
    vctrl sees; with the buffers and their dummy loads in the deck ngspice
    stopped with 'timestep too small' at ff at every step tried."""
    bands = "".join(f"vband{bit} b{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}\n" for bit in range(4))
    return f"{bands}Xring i q ib qb vb {vctrl} b0 b1 b2 b3 vdd 0 mro\n"


def probe_deck(header, netlist, mro, band, tap):
    return f"""* cal hand-over step probe
.include {header}
.include {netlist}
.include {mro}
vdd vdd 0 {{vdd}}
Ncpd iref iref vdd vdd pmos_lvt nfin=4 l=20n
Xbias iref vb vl vm vh vdd 0 bias
{ring_block(tap, band)}.ic v(i)=0.4 v(ib)=0.2 v(q)=0.3 v(qb)=0.3
.control
tran {PROBE_STEP:g} {PROBE_STOP:g} 0 {PROBE_STEP:g}
write probe.raw v(i) v(ib)
.endc
.end
"""


def deck(header, netlist, mro, band, step):
    # each control line follows vdd minus its source, so the source is the inverse
    cal = steps([(0, False), (T_RELEASE, True)])
    sel0 = steps([(0, False), (T_VL, True), (T_VM, False)])
    sel1 = steps([(0, True), (T_VH, False)])
    text = f"""* cal hand-over
.include {header}
.include {netlist}
.include {mro}

vdd vdd 0 {{vdd}}
vcal dcal 0 pwl({cal})
vsel0 dsel0 0 pwl({sel0})
vsel1 dsel1 0 pwl({sel1})

* ideal drivers with 20 ps edges; behind 4-fin test inverters, ngspice stopped
* with "timestep too small" on cal_en at every step of 3 ps and more at ff
Ecal cal_en 0 vdd dcal 1
Esel0 cal_sel0 0 vdd dsel0 1
Esel1 cal_sel1 0 vdd dsel1 1

* bias with the charge-pump diode on its reference output
Ncpd iref iref vdd vdd pmos_lvt nfin=4 l=20n
Xbias iref vb vl vm vh vdd 0 bias
Xfilter vctrl vl vm vh cal_en cal_sel0 cal_sel1 vdd 0 loopfilter

* ring with its buffers and lane loads
* the operating point holds the cold vctrl and c1 at 0 V with the switches
* closed, the state just after reset release. Solving it with the switches
* open and closing them 0.2 ns later stopped ngspice with 'timestep too small'
* within 50 ns at tt, ss_cold and ff at every step tried from 3 ps.
{ring_block("vctrl", band)}.ic v(vctrl)=0 v(xfilter.c1)=0 v(i)=0.4 v(ib)=0.2 v(q)=0.3 v(qb)=0.3
.options klu
.control
tran {step:g} {T_STOP:.6e} 0 {step:g}
write calhandover.raw v(vctrl) v(xfilter.c1) v(vl) v(vm) v(vh) v(i) v(ib)
.endc
.end
"""
    return text


def controller_cycles(text=None):
    """HOLD_CYCLES, SETTLE_CYCLES and BRACKET_WINDOW of the controller RTL."""
    text = RTL.read_text() if text is None else text
    found = {}
    for name in ("HOLD_CYCLES", "SETTLE_CYCLES", "BRACKET_WINDOW"):
        values = re.findall(rf"\b{name}\s*=\s*(\d+)\s*[;,)]", text)
        if len(values) != 1:
            raise measure.MeasureError(f"{name} is set {len(values)} times in the controller RTL")
        found[name] = int(values[0])
    return found


def relock_times(hold_cycles, settle_cycles, window_cycles):
    """Times of a relock from the loss: vl and vh selected, and the count
    window of each. A window's logic starts one edge after the tap is
    selected, and the count is read three edges after the gate closes,
    through a two-flop synchroniser, so the next tap comes one edge later."""
    t_vl = T_LOSS + hold_cycles * CYCLE
    span = (1 + settle_cycles + window_cycles + 3 + 1) * CYCLE
    t_vh = t_vl + span

    def gate(start):
        return (start + (1 + settle_cycles) * CYCLE,
                start + (1 + settle_cycles + window_cycles) * CYCLE)

    return t_vl, t_vh, gate(t_vl), gate(t_vh)


def ring_at_rest(vctrl, band):
    """The ring's load on vctrl at rest, each cell with both inputs on its own
    output. The ring itself starts from the noise of a long run and then needs
    picosecond steps, so the relock runs hold it still."""
    bands = "".join(f"vband{bit} b{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}\n" for bit in range(4))
    cells = "".join(f"Xrest{phase} {phase} {phase} {phase} vb {vctrl} b0 b1 b2 b3 vdd 0 mro_cell\n"
                    for phase in ("i", "q", "ib", "qb"))
    return bands + cells


BIAS = ["Ncpd iref iref vdd vdd pmos_lvt nfin=4 l=20n", "Xbias iref vb vl vm vh vdd 0 bias"]


def relock_circuit(header, netlist, band, bias=BIAS, drivers=("dc 0", "dc 0", "dc 0")):
    """Bias, filter and the ring at rest, with each control line behind a
    bench inverter from its source; drivers are the source values of cal_en,
    cal_sel0 and cal_sel1, each the inverse of its line."""
    lines = [f".include {header}", f".include {netlist}", "", "vdd vdd 0 {vdd}"]
    for line, driver in zip(("cal_en", "cal_sel0", "cal_sel1"), drivers):
        lines += [f"v{line} d{line} 0 {driver}",
                  f"Nd{line}p {line} d{line} vdd vdd pmos_lvt nfin=4 l=20n",
                  f"Nd{line}n {line} d{line} 0 0 nmos_lvt nfin=4 l=20n"]
    lines += ["", *bias, "Xfilter vctrl vl vm vh cal_en cal_sel0 cal_sel1 vdd 0 loopfilter"]
    return "\n".join(lines) + "\n" + ring_at_rest("vctrl", band)


def held_deck(header, netlist, band, bias=BIAS):
    """Operating points with cal_en high and vl, then vh, selected: the
    settled taps, with c1 at vm and the leakage of the switches and the ring's
    gates in them."""
    circuit = relock_circuit(header, netlist, band, bias, ("dc 0", "dc {vdd}", "dc {vdd}"))
    return held_text("* cal hand-over, settled taps", circuit)


def held_text(title, circuit):
    return f"""{title}
{circuit}.control
op
write held_vl.raw v(vl) v(vm) v(vh)
alter vcal_sel1 dc=0
op
write held_vh.raw v(vl) v(vm) v(vh)
.endc
.end
"""


def relock_deck(header, netlist, band, lock, cycles, bias=BIAS):
    """In lock with c1 and vctrl at LOCK, then the loss: cal_en rises with vm
    selected, and the bracket follows after the hold."""
    t_vl, t_vh, _, (_, stop) = relock_times(*cycles)
    drivers = [f"pwl({steps(levels)})" for levels in (
        [(0, True), (T_LOSS, False)], [(0, False), (t_vl, True)], [(0, True), (t_vh, False)])]
    return f"""* cal hand-over after a loss of lock
{relock_circuit(header, netlist, band, bias, drivers)}.ic v(vctrl)={lock:.6f} v(xfilter.c1)={lock:.6f} v(xfilter.rc)={lock:.6f}
.options klu
.control
tran {RELOCK_STEP:g} {stop + CYCLE:.6e} 0 {RELOCK_STEP:g}
write relock.raw v(vctrl) v(xfilter.c1) v(vl) v(vm) v(vh)
.endc
.end
"""


def relock_errors(header, netlist, band, folder, cycles, bias=BIAS, tag=""):
    """Largest error of vl and vh from their settled levels over their count
    windows, for c1 under and over vm at the loss (V). cycles are the hold,
    settle and window lengths in reference cycles."""
    return window_errors(folder, tag, held_deck(header, netlist, band, bias),
                         lambda c1: relock_deck(header, netlist, band, c1, cycles, bias),
                         cycles, RELOCK_OFFSETS)


def window_errors(folder, tag, held, relock, cycles, offsets):
    """Largest tap errors over the count windows: held is the deck of the
    settled taps, relock(c1) the relock deck with c1 at that level."""
    spicerun.run(held, folder, f"held{tag}", raw=False)
    settled = {tap: float(rawfile.last(Path(folder) / f"held_{tap}.raw")[f"v({tap})"][0])
               for tap in ("vl", "vh")}
    vm = float(rawfile.last(Path(folder) / "held_vl.raw")["v(vm)"][0])
    windows = relock_times(*cycles)[2:]
    errors = {}
    for label, offset in offsets:
        raw, _ = spicerun.run(relock(vm + offset), folder, f"relock{tag}")
        plot = rawfile.last(raw)
        time = plot["time"]
        for tap, (start, stop) in zip(("vl", "vh"), windows):
            inside = (time >= start) & (time <= stop)
            if inside.sum() < 2:
                raise measure.MeasureError(f"no time points in the count window at {tap}")
            errors[f"relock_{label}_{tap}"] = float(np.max(np.abs(plot[f"v({tap})"][inside]
                                                                   - settled[tap])))
    return errors


# relock under the threshold draw
# a seed's held deck and two relock runs take about 16 CPU s at tt, so the
# first four seeds of the phases bench's draw keep the bench within about a
# minute more a corner, with the worst of them again at half the hold
SEEDS = tuple(range(1, 5))


def plain_library(netlist):
    """Subcircuits of the netlist with the filter's parameters written into
    its body, so that the phases bench's flattener takes it."""
    import phases
    library = phases.subcircuits(Path(netlist).read_text())
    ports, body = library["loopfilter"]
    values = dict(port.split("=", 1) for port in ports if "=" in port)
    if set(values) != {"r1", "c1", "c2"}:
        raise measure.MeasureError(f"the filter's parameters are {sorted(values)}, not r1, c1, c2")

    def fill(match):
        return re.sub(r"\b(r1|c1|c2)\b", lambda name: values[name.group(1)], match.group(0))

    library["loopfilter"] = ([port for port in ports if "=" not in port],
                             [re.sub(r"\{[^}]*\}", fill, line) for line in body])
    return library


def seeded_circuit(header, library, band, seed, drivers):
    """relock_circuit for one die of the phases bench's draw: the bias and the
    pump's diode first, as that bench orders them, then the filter and the
    ring at rest. The bench inverters keep nominal devices."""
    import phases
    lines = [f".include {header}", "", "vdd vdd 0 {vdd}"]
    for line, driver in zip(("cal_en", "cal_sel0", "cal_sel1"), drivers):
        lines += [f"v{line} d{line} 0 {driver}",
                  f"Nd{line}p {line} d{line} vdd vdd pmos_lvt nfin=4 l=20n",
                  f"Nd{line}n {line} d{line} 0 0 nmos_lvt nfin=4 l=20n"]
    lines += [f"vband{bit} b{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}" for bit in range(4)]
    die = [BIAS[1], BIAS[0], "Xfilter vctrl vl vm vh cal_en cal_sel0 cal_sel1 vdd 0 loopfilter"]
    die += [f"Xrest{phase} {phase} {phase} {phase} vb vctrl b0 b1 b2 b3 vdd 0 mro_cell"
            for phase in ("i", "q", "ib", "qb")]
    lines += phases.flatten(die, library, f"s{seed:02d}", str.lower, phases.draws(seed))
    return "\n".join(lines) + "\n"


def seeded_held_deck(header, library, band, seed):
    circuit = seeded_circuit(header, library, band, seed, ("dc 0", "dc {vdd}", "dc {vdd}"))
    return held_text(f"* cal hand-over, settled taps, seed {seed}", circuit)


def seeded_relock_deck(header, library, band, seed, lock, cycles):
    """relock_deck for one die of the draw."""
    t_vl, t_vh, _, (_, stop) = relock_times(*cycles)
    drivers = [f"pwl({steps(levels)})" for levels in (
        [(0, True), (T_LOSS, False)], [(0, False), (t_vl, True)], [(0, True), (t_vh, False)])]
    filter_nodes = " ".join(f"v(s{seed:02d}.xfilter.{node})={lock:.6f}" for node in ("c1", "rc"))
    return f"""* cal hand-over after a loss of lock, seed {seed}
{seeded_circuit(header, library, band, seed, drivers)}.ic v(vctrl)={lock:.6f} {filter_nodes}
.options klu
.control
tran {RELOCK_STEP:g} {stop + CYCLE:.6e} 0 {RELOCK_STEP:g}
write relock_s{seed:02d}.raw v(vctrl) v(s{seed:02d}.xfilter.c1) v(vl) v(vm) v(vh)
.endc
.end
"""


def seeded_errors(header, library, band, folder, seed, cycles, offsets=RELOCK_OFFSETS):
    """relock_errors of one die of the draw (V)."""
    return window_errors(folder, f"_s{seed:02d}", seeded_held_deck(header, library, band, seed),
                         lambda c1: seeded_relock_deck(header, library, band, seed, c1, cycles),
                         cycles, offsets)


def seeded_relock(header, netlist, band, folder, cycles, nominal, seeds=SEEDS):
    """Relock errors of every seed, printed with the worst seed of each case
    and of all four. nominal is the nominal die's relock_errors. The worst
    seed runs again with half the hold, which shows whether the hold keeps
    its margin of two in time under the draw."""
    library = plain_library(netlist)
    found = {seed: seeded_errors(header, library, band, folder, seed, cycles) for seed in seeds}
    print("seed  " + "  ".join(nominal), file=sys.stderr)
    for seed, errors in found.items():
        print(f"{seed:4d}  " + "  ".join(f"{1e3 * errors[name]:.3f}" for name in nominal),
              file=sys.stderr)
    for name in nominal:
        worst = max(found, key=lambda seed: found[seed][name])
        print(f"seed_{name}_err_mv = {1e3 * max(found[worst][name], nominal[name]):.3f}")
    worst = max(found, key=lambda seed: max(found[seed].values()))
    print(f"seed_relock_worst_seed = {worst}")
    print(f"seed_relock_err_mv = {1e3 * max(max(found[worst].values()), max(nominal.values())):.3f}")
    half = (cycles[0] // 2,) + tuple(cycles[1:])
    short = seeded_errors(header, library, band, folder, worst, half)
    print(f"seed_relock_half_hold_err_mv = {1e3 * max(short.values()):.3f}")


def shortest_period(time, plus, minus, window=WINDOW_PERIOD):
    """Shortest mean ring period over the windows where the ring swings SWING or more."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    edges = measure.crossings(time, differential)
    periods = []
    for start in np.arange(time[0], time[-1], window):
        inside = edges[(edges >= start) & (edges < start + window)]
        swing = differential[(time >= start) & (time < start + window)]
        if len(inside) >= 3 and np.ptp(swing) >= SWING:
            periods.append((inside[-1] - inside[0]) / (len(inside) - 1))
    if not periods:
        raise measure.MeasureError("the ring does not run")
    return float(min(periods))


def running(time, plus, minus, stop):
    late = time > stop - WINDOW_PERIOD
    return np.ptp(np.asarray(plus)[late] - np.asarray(minus)[late]) >= SWING


def probe(header, netlist, mro, folder):
    """The first band of BANDS that runs with vctrl at 0 V, else at vl, else at vm, and its step.

    vctrl starts at 0 V and vm sags while c1 charges, so a band that runs at 0 V
    gives the fastest cycle of the whole run.
    """
    for tap in ("0", "vl", "vm"):
        for band in BANDS:
            raw, _ = spicerun.run(probe_deck(header, netlist, mro, band, tap), folder, "probe")
            wave = rawfile.last(raw)
            time = wave["time"]
            if running(time, wave["v(i)"], wave["v(ib)"], PROBE_STOP):
                late = time > PROBE_STOP / 2
                period = shortest_period(time[late], wave["v(i)"][late], wave["v(ib)"][late])
                return band, step_for(period)
    raise measure.MeasureError(f"the ring runs at 0 V, vl or vm in none of the bands {BANDS}")


def step_for(period):
    """Largest step, in whole tenths of a picosecond, that gives POINTS a period with MARGIN."""
    if not period > 0:
        raise measure.MeasureError("the ring period must be positive")
    return min(np.floor(period / (POINTS * MARGIN) * 1e13) / 1e13, MAX_STEP)


def reading(time, trace, when):
    inside = (time > when - READ_WINDOW) & (time <= when)
    return float(np.mean(trace[inside]))


def main():
    corner = spicerun.current_corner()
    folder = os.environ.get("SIGNOFF_DIR") or f"/tmp/calhandover/{corner.name}"
    header, netlist = spicerun.prepare(folder, cells=["bias", "mro_cell", "loopfilter"])
    try:
        mro = spicerun.upper_level(folder, "mro")
        band, step = probe(header, netlist, mro, folder)
        # vm sags below vl while c1 charges, so the ring can run faster than the probe;
        # the run is then repeated once at the step its own shortest period gives
        for _ in range(2):
            raw, _ = spicerun.run(deck(header, netlist, mro, band, step), folder, "calhandover")
            plot = rawfile.last(raw)
            time = plot["time"]
            shortest = shortest_period(time, plot["v(i)"], plot["v(ib)"])
            if shortest >= POINTS * step:
                break
            step = step_for(shortest)
        else:
            raise measure.MeasureError(f"fewer than {POINTS} points a ring cycle at a {step:g} s step")
        cycles = controller_cycles()
        relock = relock_errors(header, netlist, band, folder, (cycles["HOLD_CYCLES"],
                               cycles["SETTLE_CYCLES"], cycles["BRACKET_WINDOW"]))
        seeded_relock(header, netlist, band, folder, (cycles["HOLD_CYCLES"],
                      cycles["SETTLE_CYCLES"], cycles["BRACKET_WINDOW"]), relock)
    except (spicerun.SimulationError, rawfile.RawFileError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        return 1

    # errors at the end of each settle window
    def error(trace, tap, when, tap_when=None):
        tap_when = when if tap_when is None else tap_when
        return abs(reading(time, plot[trace], when) - reading(time, plot[f"v({tap})"], tap_when))

    figures = {
        "settle_vl_mv": error("v(vctrl)", "vl", T_VL + SETTLE),
        "settle_vh_mv": error("v(vctrl)", "vh", T_VH + SETTLE),
        "settle_vm_mv": error("v(vctrl)", "vm", T_VM + SETTLE),
        # c1 after release against the vm that it was held at
        "c1_hold_mv": error("v(xfilter.c1)", "vm", T_STOP, T_RELEASE),
    }
    figures.update({f"{name}_err_mv": value for name, value in relock.items()})
    for name, value in figures.items():
        print(f"{name} = {1e3 * value:.3f}")
    print(f"hold_cycles = {cycles['HOLD_CYCLES']}")
    print(f"band = {band}")
    print(f"step_ps = {step * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    atexit.register(spicerun.report_cpu)
    sys.exit(main())
