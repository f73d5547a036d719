"""Random jitter estimate of sauqpll from the ring's impulse sensitivity and
its devices' noise, shaped by the loop.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the figures here are model estimates: the impulse sensitivity
function (ISF) of each node comes from small charge kicks in a noiseless
transient, the noise of each device from .noise at the cycle's operating
points, and the two are combined by the ISF relations in model/noise.py.
"""

import argparse
import atexit
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402
from model import noise  # noqa: E402

REFERENCE_HZ = 250e6
DIVIDE = 16
KICKS = 32
# ISF decks
KICK_CHARGE = 2e-15
KICK_WIDTH = 2e-12
SPACING_CYCLES = 4
WINDOW_CYCLES = 2
# decay a cycle of the slowest mode, searched
TAIL_RATIOS = np.arange(0.05, 0.951, 0.01)
SETTLE_CYCLES = 64
# golden section of a cycle
ROTATION = (3 - 5 ** 0.5) / 2
STEPS_PER_CYCLE = 200
SUPPLY_KICK = 100e-3
SUPPLY_WIDTH = 20e-12
# the ring is aimed at N times the reference within this
AIM = 2e-3
AIM_MOVES = 2
# cells of the ring and the nodes of one cell that carry a noise source
CELL = "xi"
CELLS_IN_RING = 4
KICKED = ("out", "g", "x", "pg")
BANK = 4
NOISE_FREQUENCIES = (1e5, 1e6, 1e7, 1e8)
# floors referred to the 250 MHz reference; divider and detector are assumed, not simulated
REFERENCE_FLOOR_DBC = -150.0
DIVIDER_FLOOR_DBC = -160.0
DETECTOR_FLOOR_DBC = -160.0
RIPPLE_PP = 10e-3
RIPPLE_BAND = (1e6, 1e8)
OFFSETS_HZ = (1e6, 1e7, 1e8)


# isf measurement

def kick_shifts(time, reference, kicked, kick_times, window=WINDOW_CYCLES, ratios=None):
    """Phase shift of each kick and the phase at which it fell.

    time maps "reference" and "kicked" to the time axes of two runs from the
    same state, one without kicks. Their rising zero crossings are paired
    cycle by cycle, so a drift that both runs share cancels, and the lag of
    the kicked run steps at each kick. After its first cycle a kick's lag
    still creeps along the ring's slowest mode, a decay by a ratio r a cycle
    that is the same for every kick, so in the crossings from the second
    after a kick to the next kick the lag is A_j + B_j r^k, k the crossing's
    count from the kick. r is the one of ratios (TAIL_RATIOS by default)
    with the least squares over every window, and A_j, the settled lag, is
    taken from the fit. The phase shift of kick j
    is -2 pi (A_j - A_j-1) / T, positive where the crossings come earlier.
    Before the first kick the lag is the mean of the last window crossings.
    The phase of a kick is 2 pi (t_kick - t_edge) / T, t_edge the kicked
    run's last rising crossing before it and T the reference's cycle there.
    Returns (phases, shifts, T, r, the squares at each of ratios)."""
    edges = measure.crossings(time["reference"], reference)
    moved = measure.crossings(time["kicked"], kicked)
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise measure.MeasureError("kick times must rise")
    if edges.size < 4 or moved.size < 4:
        raise measure.MeasureError("too few rising crossings")
    period = float(np.median(np.diff(edges)))
    for spacing in (np.diff(edges), np.diff(moved)):
        if np.any(spacing < 0.5 * period) or np.any(spacing > 1.5 * period):
            raise measure.MeasureError("the crossings are not one a cycle")
    count = min(edges.size, moved.size)
    if abs(edges[count - 1] - moved[count - 1]) > period / 4:
        raise measure.MeasureError("the kicked run's crossings do not pair with the reference's")
    lag = moved[:count] - edges[:count]
    edges = edges[:count]

    # crossings of each window, clear of the kicks by a quarter cycle
    ends = np.append(kick_times, time["kicked"][-1])
    first = np.nonzero(edges < ends[0] - period / 4)[0][-window:]
    if first.size < window or edges[first[0]] < time["kicked"][0] + period:
        raise measure.MeasureError("too few crossings before the first kick")
    windows = []
    for number, (start, end) in enumerate(zip(kick_times, ends[1:])):
        inside = np.nonzero((edges > start) & (edges < end - period / 4))[0][1:]
        if inside.size < 3:
            raise measure.MeasureError(f"window {number + 1} holds too few crossings")
        windows.append((inside - inside[0] + 1, lag[inside]))

    ratios = TAIL_RATIOS if ratios is None else np.atleast_1d(ratios)
    best, squares = None, []
    for ratio in ratios:
        settled, residual = [], 0.0
        for counts, values in windows:
            basis = np.column_stack([np.ones(counts.size), ratio ** counts])
            solution = np.linalg.lstsq(basis, values, rcond=None)[0]
            settled.append(solution[0])
            residual += float(np.sum((basis @ solution - values) ** 2))
        squares.append(residual)
        if best is None or residual < best[0]:
            best = (residual, ratio, settled)
    _, ratio, settled = best
    levels = np.concatenate([[lag[first].mean()], settled])
    shifts = -2 * np.pi * np.diff(levels) / period

    before = np.searchsorted(moved, kick_times) - 1
    if np.any(before < 0) or np.any(before + 1 >= count):
        raise measure.MeasureError("a kick falls outside the crossings")
    local = edges[before + 1] - edges[before]
    phases = 2 * np.pi * np.mod((kick_times - moved[before]) / local, 1.0)
    return phases, shifts, period, float(ratio), np.array(squares)


def on_grid(phases, values, points=KICKS):
    """Values at phases spread over the cycle, interpolated onto points
    equal phases from zero, periodically."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 4:
        raise measure.MeasureError("four phases or more are needed")
    grid = 2 * np.pi * np.arange(points) / points
    return np.interp(grid, phases, values, period=2 * np.pi)


def supply_dc(sensitivity, harmonics=(4, 8, 12)):
    """DC part of the supply sensitivity function and twice its standard
    error, rad/(V s). The four cells switch alike four times a cycle, so the
    function holds the DC part and harmonics of 4; what a fit of those
    leaves is taken as the runs' numerical scatter."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    phases = 2 * np.pi * np.arange(sensitivity.size) / sensitivity.size
    columns = [np.ones_like(phases)]
    for harmonic in harmonics:
        columns += [np.cos(harmonic * phases), np.sin(harmonic * phases)]
    basis = np.column_stack(columns)
    if sensitivity.size <= basis.shape[1]:
        raise measure.MeasureError("too few phases for the supply fit")
    solution, residual = np.linalg.lstsq(basis, sensitivity, rcond=None)[:2]
    scatter = np.sqrt(residual[0] / (sensitivity.size - basis.shape[1])) if residual.size else 0.0
    return float(solution[0]), float(2 * scatter / np.sqrt(sensitivity.size))


def kick_times(start, period, kicks=KICKS, spacing=SPACING_CYCLES):
    """Kicks spacing and ROTATION cycles apart. The phases then spread
    evenly over the cycle in any number, also where the ring's period is a
    percent or two off the one they were placed with."""
    return start + period * (spacing + ROTATION) * np.arange(kicks)


def pulse_train(times, width, level, base=0.0):
    """PWL of one trapezoid pulse at each time, width between its half
    levels and edges of a quarter of that, so each holds level x width."""
    edge = width / 4
    points = [(0.0, base)]
    for moment in times:
        points += [(moment - (width + edge) / 2, base), (moment - (width - edge) / 2, base + level),
                   (moment + (width - edge) / 2, base + level), (moment + (width + edge) / 2, base)]
    return "PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


# decks

def cell_node(node):
    """Name of a node of the kicked cell in the flattened ring."""
    return "q" if node == "out" else f"xmro.{CELL}.{node}"


def saved_nodes():
    nodes = ["i", "ib", "q", "qb"] + [cell_node(node) for node in KICKED if node != "out"]
    nodes += [cell_node(f"s{bit}") for bit in range(BANK)]
    return nodes


def isf_deck(name, header, netlist, mro, band, vctrl, vb, vdd, period, state=None,
             node=None, charge=0.0, supply_kick=0.0, kicks=KICKS, spacing=SPACING_CYCLES,
             settle=SETTLE_CYCLES):
    """The ring alone at its lock point with vb and vctrl held, kicked by
    charge into one node of the cell xi over KICK_WIDTH or by supply_kick
    volts on vdd for SUPPLY_WIDTH. The on bits of the bank follow vdd, as
    the controller's outputs do. A run named settle has no kicks and keeps
    its last cycles, every node; it starts from state or from a forced
    swing. The others start from state. Returns (deck, kick times)."""
    if name == "settle":
        stop = settle * period
        times = np.array([])
    else:
        times = kick_times((WINDOW_CYCLES + 1.5) * period, period, kicks, spacing)
        stop = times[-1] + (spacing + 0.6) * period
    step = period / STEPS_PER_CYCLE
    bits = " ".join("vdd" if band >> bit & 1 else "0" for bit in range(BANK))
    supply = pulse_train(times, SUPPLY_WIDTH, supply_kick, vdd) if supply_kick else f"{vdd:.5f}"
    lines = ["ring impulse sensitivity",
             f".include {header}", f".include {netlist}", f".include {mro}",
             f"vdd vdd 0 {supply}",
             f"vctl vctrl 0 {vctrl:.5f}",
             f"vvb vb 0 {vb:.5f}",
             f"Xmro i q ib qb vb vctrl {bits} vdd 0 mro"]
    if state is None:
        lines.append(".ic v(i)=0.45 v(ib)=0.15 v(q)=0.3 v(qb)=0.3")
    else:
        lines += [f".ic v({node_name})={value:.9g}" for node_name, value in state.items()
                  if node_name not in ("vdd", "vctrl", "vb")]
    if node is not None:
        lines.append(f"ikick 0 {cell_node(node)} "
                     f"{pulse_train(times, KICK_WIDTH, charge / KICK_WIDTH)}")
    saved = " ".join(f"v({name})" for name in saved_nodes())
    if name == "settle":
        run = [f"tran {step:.4e} {stop:.6e} {stop - 6 * period:.6e} {step:.4e}",
               f"write {name}.raw all"]
    else:
        run = [f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"write {name}.raw {saved}"]
    lines += [".control", "set noaskquit"] + run + [".endc", ".end"]
    return "\n".join(lines) + "\n", times


def device_lines(netlist):
    """Element lines of the cell mro_cell, devices and resistors, as
    (name, nodes, rest) with the cell's own node names."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+mro_cell\b(.*?)^\.ends", text)
    if not match:
        raise spicerun.SimulationError(f"no mro_cell in {netlist}")
    devices = []
    for line in match.group(1).splitlines()[1:]:
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        parts = line.split()
        kind = parts[0][0].lower()
        if kind == "n":
            devices.append((parts[0], parts[1:5], " ".join(parts[5:])))
        elif kind == "r" and not parts[0].lower().startswith("rw"):
            devices.append((parts[0], parts[1:3], " ".join(parts[3:])))
    return devices


def cell_voltages(plot, band, vdd, vb, vctrl, points=KICKS):
    """Node voltages of the cell xi at points equal phases of one cycle from
    a rising crossing of i - ib in the middle of an unkicked run."""
    time = plot["time"]
    edges = measure.crossings(time, plot["v(i)"] - plot["v(ib)"])
    if edges.size < 3:
        raise measure.MeasureError("too few cycles to read the operating points")
    first = edges[edges.size // 2 - 1]
    period = edges[edges.size // 2] - first
    at = first + period * np.arange(points) / points
    held = {"vdd": vdd, "vss": 0.0, "vb": vb, "vctrl": vctrl}
    held.update({f"b{bit}": vdd if band >> bit & 1 else 0.0 for bit in range(BANK)})
    names = {"out": "q", "inbuf": "i", "inlat": "qb"}
    voltages = {name: np.full(points, value) for name, value in held.items()}
    for node in ("out", "inbuf", "inlat", "g", "x", "pg") + tuple(f"s{b}" for b in range(BANK)):
        vector = names.get(node) or cell_node(node)
        voltages[node] = np.interp(at, time, plot[f"v({vector})"])
    return voltages


def noise_deck(name, header, netlist, devices, voltages):
    """Every device of the cell alone, its terminals held by sources and its
    drain current read through a 0 V source by a noiseless current-controlled
    voltage source. The sources are moved to each operating point in turn
    and each device gets its own .noise there. The resistors are read once,
    at the first point."""
    points = len(next(iter(voltages.values())))
    lines = ["cell device noise", f".include {header}", f".include {netlist}",
             "vin in 0 dc 0 ac 1", "rin in 0 1k"]
    held = {}
    for device, nodes, rest in devices:
        tag = device.lower()
        wired = []
        for index, node in enumerate(nodes):
            source = f"vt{index}_{tag}"
            lines.append(f"{source} t{index}_{tag} 0 {voltages[node][0]:.6f}")
            held[source] = node
            wired.append(f"t{index}_{tag}")
        lines += [f"vi_{tag} t0_{tag} d_{tag} 0", f"hn_{tag} o_{tag} 0 vi_{tag} 1"]
        wired[0] = f"d_{tag}"
        lines.append(f"{device} {' '.join(wired)} {rest}")
    low, high = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    lines += [".control", "set noaskquit", "set appendwrite"]
    outputs = []
    for point in range(points):
        lines += [f"alter {source} dc={voltages[node][point]:.6f}"
                  for source, node in held.items()]
        for device, _, _ in devices:
            if device[0].lower() == "r" and point:
                continue
            lines += [f"noise v(o_{device.lower()}) vin dec 1 {low:g} {high:g}",
                      "setplot noise1", f"write {name}.raw onoise_spectrum", "destroy all"]
            outputs.append((device, point, f"o_{device.lower()}"))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


def device_noise(raw, outputs, points=KICKS):
    """{device: (white A^2/Hz, flicker A^2)} at every point; a resistor's
    single reading stands for every point."""
    plots = rawfile.read(raw)
    if len(plots) != len(outputs):
        raise measure.MeasureError(f"{raw} holds {len(plots)} noise runs of {len(outputs)}")
    readings = {}
    for (device, point, _), plot in zip(outputs, plots):
        frequency = np.real(plot["frequency"])
        density = np.abs(plot["onoise_spectrum"]) ** 2
        readings.setdefault(device, {})[point] = (frequency, density)
    result = {}
    for device, table in readings.items():
        frequency = table[0][0]
        density = np.array([table[min(point, len(table) - 1)][1] for point in range(points)])
        result[device] = noise.white_and_flicker(frequency, density)
    return result


def bias_deck(header, netlist):
    lines = ["bias operating point", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "Xbias iref vb vl vm vh vdd 0 bias",
             "Ncpd iref iref vdd vdd pmos_lvt nfin=4 l=20n",
             ".control", "op", "write bias.raw v(vb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise_deck(header, netlist, vdd, code, vctrl):
    """The pump at its code with up and dn both on, as during the detector's
    reset pulse, its output held at the lock point's vctrl."""
    lines = ["charge pump noise", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vin in 0 dc 0 ac 1", "rin in 0 1k",
             f"vout hold 0 {vctrl:.5f}", "vi hold out 0", "hn o 0 vi 1",
             f"vup up 0 {vdd:.4f}", f"vdn dn 0 {vdd:.4f}", "vcal cal_en 0 0",
             "Xbias iref vb vl vm vh vdd 0 bias",
             "Xcp up dn cal_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 iref out vdd 0 cp"]
    for bit in range(7):
        lines.append(f"vicp{bit} icp{bit} 0 {vdd * (code >> bit & 1):.4f}")
    low, high = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    lines += [".control", "set noaskquit", f"noise v(o) vin dec 1 {low:g} {high:g}",
              "setplot noise1", "write pumpnoise.raw onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# loop

def type2_loop(frequency, divide, icp, kvco, r1, c1, c2, delay=2e-9):
    """Closed-loop H(f) of the charge-pump loop with its second-order filter
    and the detector's sampling delay, H = 1 at DC."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    gain = icp / (2 * np.pi) * impedance * 2 * np.pi * abs(kvco) / s / divide * np.exp(-s * delay)
    return gain / (1 + gain)


# run and combine

def state_of(plot):
    return {name[2:-1]: float(plot[name][-1]) for name in plot.names
            if name.startswith("v(") and "#" not in name}


def own_folder(folder):
    """A run folder of its own, with the OSDI models loaded as spicerun.prepare does."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {spicerun.expand(spicerun.OSDI)}\n"
                                       "set num_threads=1\n")
    return folder


def run_all(jobs, folder):
    """Run (deck, name) pairs one after the other."""
    for deck, name in jobs:
        spicerun.run(deck, folder, name)


def kicked_nodes(band):
    return list(KICKED) + [f"s{bit}" for bit in range(BANK) if band >> bit & 1]


def measure_isf(header, netlist, mro, folder, corner, band, vctrl, vb, charge=KICK_CHARGE,
                nodes=None, supply_kick=SUPPLY_KICK, kvco=None, spacing=SPACING_CYCLES,
                ratio=None):
    """ISF of every kicked node (rad/C) and of the supply (rad/(V s)) on
    KICKS equal phases, with the reference run's plot, the ring's period and
    the vctrl it ran at. With kvco, a ring settled more than AIM off N times
    the reference is moved once along the gain and settled again."""
    folder = own_folder(folder)
    vdd = corner.vdd
    target = DIVIDE * REFERENCE_HZ
    state = None
    for attempt in range(AIM_MOVES + 1):
        deck, _ = isf_deck("settle", header, netlist, mro, band, vctrl, vb, vdd, 1 / target,
                           state, settle=SETTLE_CYCLES if state is None else SETTLE_CYCLES // 2)
        spicerun.run(deck, folder, "settle")
        settled = rawfile.last(folder / "settle.raw")
        edges = measure.crossings(settled["time"], settled["v(i)"] - settled["v(ib)"])
        period = float(np.mean(np.diff(edges)))
        state = state_of(settled)
        if kvco is None or abs(target * period - 1) < AIM or attempt == AIM_MOVES:
            break
        shift = (target - 1 / period) / kvco
        vctrl += shift
        state = {node: value + shift if node.endswith(".pg") else value
                 for node, value in state.items()}

    jobs, times = [], None
    common = (header, netlist, mro, band, vctrl, vb, vdd, period, state)
    nodes = kicked_nodes(band) if nodes is None else nodes
    cases = [("reference", None, 0.0, 0.0)] + [(f"kick_{node}", node, charge, 0.0)
                                               for node in nodes]
    if supply_kick:
        cases.append(("kick_vdd", None, 0.0, supply_kick))
    for name, node, size, volts in cases:
        deck, times = isf_deck(name, *common, node, size, volts, spacing=spacing)
        jobs.append((deck, name))
    run_all(jobs, folder)

    kicked = cases[1:]
    gammas, ratio = isf_from_runs(folder / "reference.raw",
                                  [folder / f"{name}.raw" for name, *_ in kicked], times,
                                  [size if node else volts * SUPPLY_WIDTH
                                   for _, node, size, volts in kicked], ratio)
    found = {node or "vdd": gamma for (_, node, _, _), gamma in zip(kicked, gammas)}
    found["tail_ratio"] = ratio
    return found, rawfile.last(folder / "reference.raw"), period, vctrl


def isf_from_runs(reference_raw, kicked_raws, times, sizes, ratio=None):
    """ISF on KICKS equal phases from a reference run and kicked runs, per
    unit of kick (coulomb, or volt second on the supply), and the decay
    ratio of the slowest mode. Every run kicks the same ring, so one ratio,
    the best over all of them together unless one is given, serves them all."""
    reference = rawfile.last(reference_raw)
    signal = reference["v(i)"] - reference["v(ib)"]
    runs = []
    for raw in kicked_raws:
        kicked = rawfile.last(raw)
        runs.append(({"reference": reference["time"], "kicked": kicked["time"]},
                     kicked["v(i)"] - kicked["v(ib)"]))
    if ratio is None:
        squares = sum(kick_shifts(axes, signal, moved, times)[4] for axes, moved in runs)
        ratio = TAIL_RATIOS[int(np.argmin(squares))]
    found = []
    for (axes, moved), size in zip(runs, sizes):
        phases, shifts = kick_shifts(axes, signal, moved, times, ratios=ratio)[:2]
        found.append(on_grid(phases, shifts / size))
    return found, float(ratio)


def node_isf(gamma, node, band):
    """ISF of a device terminal; None for a node held by a source. An off
    bank switch's plate floats on its capacitor, so its ISF is taken as the
    follower gate's."""
    if node in ("vdd", "vss", "vb", "vctrl"):
        return None
    if node in gamma:
        return gamma[node]
    if re.fullmatch(r"s\d", node) and not band >> int(node[1]) & 1:
        return gamma["g"]
    raise measure.MeasureError(f"no ISF for node {node}")


def oscillator_sources(gamma, devices, noise_of, band):
    """{device: (Gamma_eff, white, flicker)}, drain and source of a
    transistor, both ends of a resistor."""
    sources = {}
    for device, nodes, _ in devices:
        ends = (nodes[0], nodes[2]) if device[0].lower() == "n" else (nodes[0], nodes[1])
        gamma_eff = noise.effective_isf(node_isf(gamma, ends[0], band),
                                        node_isf(gamma, ends[1], band))
        white, flicker = noise_of[device]
        sources[device] = (gamma_eff, white, flicker)
    return sources



def reset_pulse(header, netlist, folder, vdd):
    """Width of the up and dn pulses at vdd/2 with reference and feedback
    edges together, the lock window bench's detector and pump (mean of the
    two over the last cycle)."""
    import lockwindow
    deck, _ = lockwindow.deck(header, netlist, vdd, np.zeros(0))
    deck = deck.replace("write lockwindow.raw v(ref) v(fb) v(lock_sample)",
                        "write pulse.raw v(up) v(dn)")
    reference = lockwindow.FIRST_EDGE + lockwindow.PERIOD * np.arange(lockwindow.LEAD_IN)
    # a 4 ps step holds the 50 ps pulse to about a picosecond at half the
    # cost. At ff ngspice found no operating point for this deck (singular
    # at the pump's gate capacitor) and did with a 100 Mohm shunt. With the
    # shunt the pulse there was 42.1 ps at 4 ps steps and 40.7 ps at 2 ps.
    step = f"{lockwindow.STEP:g}"
    deck = deck.replace(f"tran {step} ", "tran 4e-12 ").replace(f" 0 {step}\n", " 0 4e-12\n")
    try:
        spicerun.run(deck, folder, "pulse")
    except spicerun.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        spicerun.run(deck.replace("rshunt=1e9", "rshunt=1e8"), folder, "pulse")
    plot = rawfile.last(Path(folder) / "pulse.raw")
    widths = []
    for name in ("v(up)", "v(dn)"):
        rise = measure.crossings(plot["time"], plot[name], vdd / 2)
        fall = measure.crossings(plot["time"], plot[name], vdd / 2, edge="fall")
        rise = rise[rise >= reference[-1] - lockwindow.EDGE]
        fall = fall[fall > rise[0]] if rise.size else fall[:0]
        if rise.size == 0 or fall.size == 0:
            raise measure.MeasureError(f"no {name} pulse on the last reference edge")
        widths.append(fall[0] - rise[0])
    return float(np.mean(widths))


def loop_values(loop, corner):
    """H(f) on the model's grid, or built from the loop's values."""
    values = dict(loop)
    values.setdefault("divide", DIVIDE)
    values.setdefault("r1", 8e3 * corner.params["rscale"])
    values.setdefault("c1", 22e-12 * corner.params["cscale"])
    values.setdefault("c2", 0.37e-12 * corner.params["cscale"])
    if "icp" not in values:
        values["icp"] = values["code"] * values["lsb"]
    if "closed" not in values:
        values["frequency"] = np.geomspace(1e4, 1e9, 601)
        values["closed"] = type2_loop(values["frequency"], values["divide"], values["icp"],
                                      values["kvco"], values["r1"], values["c1"], values["c2"])
    return values


def jitter_figures(header, netlist, levels, folder, corner, band, vctrl, loop):
    """Random jitter and ripple jitter estimates at the lock point.

    loop holds kvco (Hz/V), the pump code and either icp (A) or the pump's
    lsb, with divide, r1, c1 and c2 where they differ from N = 16 and the
    filter's; with frequency and closed (H(f), complex) the model's own H is
    used; reset_s, the detector's reset pulse, serves in place of this
    function's own pulse run. folder must be a run folder of its own.
    Returns {name: value}:
    jitter_ps, ripple_jitter_ps and L(f) by source at 1, 10 and 100 MHz."""
    folder = own_folder(folder)
    mro = next(Path(level) for level in levels if Path(level).stem == "mro")
    values = loop_values(loop, corner)
    frequency, closed = np.asarray(values["frequency"]), np.asarray(values["closed"])
    carrier = values["divide"] * REFERENCE_HZ
    figures = {}

    spicerun.run(bias_deck(header, netlist), folder, "bias")
    vb = float(rawfile.last(folder / "bias.raw")["v(vb)"][0])

    # oscillator
    gamma, reference, period, vctrl = measure_isf(header, netlist, mro, folder, corner, band,
                                                  vctrl, vb, kvco=values["kvco"])
    devices = device_lines(netlist)
    voltages = cell_voltages(reference, band, corner.vdd, vb, vctrl)
    deck, outputs = noise_deck("devices", header, netlist, devices, voltages)
    spicerun.run(deck, folder, "devices")
    noise_of = device_noise(folder / "devices.raw", outputs)
    sources = oscillator_sources(gamma, devices, noise_of, band)
    free = {device: CELLS_IN_RING * noise.oscillator_psd(frequency, *source)
            for device, source in sources.items()}

    # loop sources
    spicerun.run(pump_noise_deck(header, netlist, corner.vdd, values["code"], vctrl),
                 folder, "pumpnoise")
    pump = rawfile.last(folder / "pumpnoise.raw")
    pump_white, pump_flicker = noise.white_and_flicker(np.real(pump["frequency"]),
                                                       np.abs(pump["onoise_spectrum"]) ** 2)
    # the model bench measures the detector's reset pulse once, for the model
    pulse = loop["reset_s"] if "reset_s" in loop else reset_pulse(header, netlist, folder,
                                                                      corner.vdd)
    duty = pulse * REFERENCE_HZ
    pump_psd = duty * (pump_white + pump_flicker / frequency)
    floor = {name: 2 * noise.from_decibels(level) for name, level in
             (("reference", REFERENCE_FLOOR_DBC), ("divider", DIVIDER_FLOOR_DBC),
              ("detector", DETECTOR_FLOOR_DBC))}
    shaping = noise.transfers(frequency, closed, values["divide"], values["icp"],
                              values["kvco"], values["r1"], values["c1"], values["c2"])
    spectra = {"oscillator": ("oscillator", sum(free.values())),
               "pump": ("pump", pump_psd),
               "r1": ("r1", noise.resistor_noise(values["r1"], corner.temp))}
    spectra.update({name: ("reference", level) for name, level in floor.items()})
    output = noise.output_noise(frequency, spectra, shaping)
    total = sum(output.values())
    output["total"] = total
    figures["jitter_ps"] = noise.rms_jitter(frequency, total, carrier) * 1e12
    for name, level in output.items():
        if name != "total":
            figures[f"jitter_{name}_ps"] = noise.rms_jitter(frequency, level, carrier) * 1e12
        for offset in OFFSETS_HZ:
            value = np.exp(np.interp(np.log(offset), np.log(frequency), np.log(level)))
            figures[f"pn_{name}_{offset / 1e6:g}mhz_dbc"] = float(noise.decibels(value))
    for offset in OFFSETS_HZ:
        value = np.exp(np.interp(np.log(offset), np.log(frequency),
                                 np.log(sum(free.values()) / 2)))
        figures[f"pn_free_ring_{offset / 1e6:g}mhz_dbc"] = float(noise.decibels(value))

    # supply ripple, its DC part raised by its numerical floor
    dc, floor = supply_dc(gamma["vdd"])
    gain = (abs(dc) + floor) / (2 * np.pi)
    band_grid = np.geomspace(*RIPPLE_BAND, 201)
    error = np.interp(np.log(band_grid), np.log(frequency), 1 - closed.real) + 1j * \
        np.interp(np.log(band_grid), np.log(frequency), -closed.imag)
    rms, peak = noise.ripple_jitter(band_grid, error, gain, RIPPLE_PP, carrier)
    worst = int(np.argmax(rms))
    figures["ripple_jitter_ps"] = float(rms[worst] * 1e12)
    figures["ripple_jitter_pp_ps"] = float(peak[worst] * 1e12)
    figures["ripple_worst_mhz"] = float(band_grid[worst] / 1e6)
    figures["supply_gain_mhz_v"] = dc / 2 / np.pi / 1e6
    figures["supply_floor_mhz_v"] = floor / 2 / np.pi / 1e6
    figures["reset_pulse_ps"] = pulse * 1e12
    figures["ring_ghz"] = 1 / period / 1e9
    figures["tail_ratio"] = gamma["tail_ratio"]
    figures["isf_vctrl_v"] = vctrl
    figures["isf_out_rms_per_fc"] = float(np.sqrt(np.mean(gamma["out"] ** 2)) * 1e-15)
    for device, (gamma_eff, white, flicker) in sources.items():
        share = noise.oscillator_psd(np.array([1e6]), gamma_eff, white, flicker)[0]
        figures[f"ring_share_{device.lower()}_pct"] = float(
            100 * CELLS_IN_RING * share / (sum(free.values())[np.argmin(abs(frequency - 1e6))]))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of the locked table, outside signoff")
    parser.add_argument("--checks", action="store_true",
                        help="also kick at half the size, and with the kicks 12 cycles apart")
    arguments = parser.parse_args()

    import pll
    corner = spicerun.current_corner(arguments.corner)
    root = Path(__file__).resolve().parent.parent
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / f"isf_{corner.name}")
    header, netlist = spicerun.prepare(folder, corner)
    levels = [spicerun.upper_level(folder, level) for level in spicerun.LEVELS]

    # calibration, as the model bench does it
    pump = pll.pump_dc(header, netlist, folder, corner)
    preset = pll.calibrate(header, netlist, levels[0], folder, corner)
    r1 = pll.R1 * corner.params["rscale"]
    code = int(round(pll.icp_code(DIVIDE, preset["kvco"], r1, pump["lsb"])))
    vctrl = pll.vctrl_for(preset, DIVIDE * REFERENCE_HZ)
    before = spent()
    print(f"calibration: band {preset['band']}, vctrl {vctrl:.4f} V, "
          f"kvco {preset['kvco'] / 1e9:.3f} GHz/V, code {code}, cpu {before:.0f} s",
          file=sys.stderr)

    loop = {"kvco": preset["kvco"], "code": code, "lsb": pump["lsb"], "divide": DIVIDE}
    figures = jitter_figures(header, netlist, levels, folder / "jitter", corner,
                             preset["band"], vctrl, loop)
    print(f"jitter cpu: {spent() - before:.0f} s", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    if arguments.checks:
        checks(header, netlist, levels[0], folder, corner, preset["band"], vctrl, preset["kvco"])


def stored_isf(folder, names, sizes, spacing=SPACING_CYCLES):
    """isf_from_runs over the runs already in folder, at the period of its
    last settling run."""
    settled = rawfile.last(Path(folder) / "settle.raw")
    edges = measure.crossings(settled["time"], settled["v(i)"] - settled["v(ib)"])
    period = float(np.mean(np.diff(edges)))
    times = kick_times((WINDOW_CYCLES + 1.5) * period, period, KICKS, spacing)
    gammas, ratio = isf_from_runs(Path(folder) / "reference.raw",
                                  [Path(folder) / f"kick_{name}.raw" for name in names],
                                  times, sizes)
    return dict(zip(names, gammas)), ratio


def checks(header, netlist, mro, folder, corner, band, vctrl, kvco):
    """The follower output and the supply kicked at half the size, read with
    the bench's own decay ratio, and the follower output and pg with the
    kicks 12 cycles apart; prints the rms and the DC part of each against
    the bench's own."""
    vb = float(rawfile.last(folder / "jitter" / "bias.raw")["v(vb)"][0])
    names = kicked_nodes(band) + ["vdd"]
    sizes = [KICK_CHARGE] * (len(names) - 1) + [SUPPLY_KICK * SUPPLY_WIDTH]
    bench, ratio = stored_isf(folder / "jitter", names, sizes)
    half = measure_isf(header, netlist, mro, folder / "half", corner, band, vctrl, vb,
                       KICK_CHARGE / 2, nodes=["out"], supply_kick=SUPPLY_KICK / 2, kvco=kvco,
                       ratio=ratio)[0]
    spaced = measure_isf(header, netlist, mro, folder / "spaced", corner, band, vctrl, vb,
                         nodes=["out", "pg"], supply_kick=0.0, kvco=kvco, spacing=12)[0]
    for label, found in (("half", half), ("spaced", spaced)):
        print(f"check_{label}_tail_ratio = {found.pop('tail_ratio'):.3g}")
        for node, gamma in found.items():
            own = bench[node]
            if node == "vdd":
                own, gamma = own - np.mean(own), gamma - np.mean(gamma)
            print(f"check_{label}_{node}_rms_ratio = "
                  f"{np.sqrt(np.mean(gamma ** 2) / np.mean(own ** 2)):.4g}")
            if node != "vdd":
                print(f"check_{label}_{node}_dc_ratio = {np.mean(gamma) / np.mean(own):.4g}")
    dc, floor = supply_dc(half["vdd"])
    print(f"check_half_supply_gain_mhz_v = {dc / 2 / np.pi / 1e6:.4g}")
    print(f"check_half_supply_floor_mhz_v = {floor / 2 / np.pi / 1e6:.4g}")


def spent():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    atexit.register(spicerun.report_cpu)
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError,
            noise.NoiseError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
