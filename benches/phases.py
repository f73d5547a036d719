"""Phases bench: quadrature error and duty cycle at the buffer outputs, with mismatch.

At 3.5, 4.0 and 4.5 GHz the ring runs with its bias, its two buffer pairs,
and on every phase the lane and the clock gates of the divider and of the
prescaler. Each seeded copy gives every device a threshold offset (delvtrand)
drawn from a Gaussian of 15 mV over the square root of its fin count, and
runs at the band and vctrl that its own calibration picks between its own
taps. The deck is flattened so that each instance of a subcircuit gets its
own draw.
"""

import atexit
import itertools
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bandplan  # noqa: E402
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

TARGETS_GHZ = (3.5, 4.0, 4.5)
SEEDS = tuple(range(1, 21))
SIGMA_ONE_FIN = 15e-3
PHASES = ("i", "q", "ib", "qb")
LANE_FF = 20.0
# run length. The nominal copy starts from the oscillator bench's kick, and
# its quadrature rings down to 0.05 deg only after about 15 ns. Every seeded
# copy starts from the nominal copy's last state instead, so it settles from
# its own mismatch alone. That error decays by e in about 1.2 ns. Against
# 8 ns and 12 cycles at tt, 2.5 ns moved single seeds by up to 0.5 deg and
# 5 ns by up to 0.22 deg, mostly in seeds whose ring still slows down.
NOMINAL_STEP_PS = 3.0
NOMINAL_SETTLE_NS = 18.0
NOMINAL_CYCLES = 12
# a nominal copy that missed its aim runs again from its own last state. A
# step in vctrl moves every stage of a ring without mismatch alike, so only
# the frequency has to settle, not the quadrature. At ss, where all three
# nominal copies missed by 1.0 to 1.6 %, the runs again read 0.01 deg and
# drifted by 0.005 deg at most (schematic, commit 62e87bf).
NOMINAL_RERUN_SETTLE_NS = 5.0
STEP_PS = 3.0
SETTLE_NS = 5.0
CYCLES = 6
# each seed runs in a session of its own: copies that share a session share
# every time step, which cost a quarter more
SPARE_CYCLES = 1.5
RETRY_MARGIN = 1.1
DRIFT_LIMIT_DEG = 0.2

# each seed runs at its own band and vctrl, within this of the target; a
# quarter inside the 2 % that the seed_frequency row allows
SEED_TOLERANCE = 0.015
SEED_RUNS = 6
# a seed runs again from its own last state, which holds its own mismatch, so
# only the step in vctrl has to settle. A band change leaves the switched
# branches' bottom plates to settle too: at tt seed 6 read 3.28 deg 3 ns after
# one and 2.00 deg 10 ns after it, with little drift over either window.
RERUN_SETTLE_NS = 3.0
BAND_SETTLE_NS = 10.0
# a run is long enough for a ring this much slower than its aim; a seed
# further off runs again anyway
SLOW_RATIO = 0.9
# a run at a tap sits within this of it
AT_TAP_V = 1e-4
# two runs this far apart in one band give its gain
SECANT_V = 1e-3
# step of the band search's kicked runs. Against 2 ps the bands around the
# targets ran up to 0.33 % fast at tt and 0.07 % at ss_cold, and the bands
# and vctrl picked for the targets stayed the same. From 4 ps up the bias
# block stops on the time step, and at 3 ps it stopped once in band 14 at vl
# at ff (schematic, commit 829c183), which then ran alone at 2 ps.
KICK_STEP_PS = 3.0

# nets that every copy shares with the bench's sources
SHARED = {"0", "vdd", "vctrl", "b0", "b1", "b2", "b3"}
# outputs of the bias block in each copy
BIAS_NETS = {"iref", "vb", "vl", "vm", "vh"}
TAP_NETS = ("vb", "vl", "vm", "vh")
RING_NETS = {"i", "q", "ib", "qb"}


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise measure.MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(*texts):
    """Subcircuit definitions: name -> (ports, body lines)."""
    library = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise measure.MeasureError(f"nested subcircuit in {current[0]}")
                ports = [word.lower() for word in words[2:]]
                current = (words[1].lower(), ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise measure.MeasureError(".ends without .subckt")
                library[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(line)
    if current is not None:
        raise measure.MeasureError(f"subcircuit {current[0]} has no .ends")
    return library


def port_count(library, name):
    if name not in library:
        raise measure.MeasureError(f"no subcircuit {name} in the netlist")
    return len(library[name][0])


def fins(words):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == "nfin":
            try:
                count = float(value)
            except ValueError as error:
                raise measure.MeasureError(f"nfin is not a number in {' '.join(words)}") from error
            if count < 1:
                raise measure.MeasureError(f"nfin below one in {' '.join(words)}")
            return count
    raise measure.MeasureError(f"device without nfin: {' '.join(words)}")


def flatten(lines, library, path, nets, offsets=None):
    """Expand instance lines into flat device lines.

    nets maps the names seen at this level to flat names. offsets, when given,
    is a generator of unit Gaussian draws, one for each device in netlist order.
    """
    flat = []
    for line in lines:
        words = line.split()
        name = words[0]
        kind = name[0].lower()
        if kind == "x":
            cell = words[-1].lower()
            if cell not in library:
                raise measure.MeasureError(f"no subcircuit {cell} for {name}")
            ports, body = library[cell]
            if any("=" in port or port == "params:" for port in ports):
                raise measure.MeasureError(f"{cell} has parameters, which the flattener "
                                           "does not handle")
            outer = words[1:-1]
            if len(outer) != len(ports):
                raise measure.MeasureError(f"{name} has {len(outer)} nodes, {cell} {len(ports)} ports")
            inner_path = f"{path}.{name.lower()}"
            inner = {port: nets(node) for port, node in zip(ports, outer)}

            def inner_nets(node, inner=inner, inner_path=inner_path):
                node = node.lower()
                if node in inner:
                    return inner[node]
                if node in ("0", "gnd"):
                    return "0"
                return f"{inner_path}.{node}"

            flat += flatten(body, library, inner_path, inner_nets, offsets)
        elif kind in "rc":
            flat.append(" ".join([f"{name[0]}.{path}.{name}", nets(words[1]), nets(words[2])]
                                 + words[3:]))
        elif kind == "n":
            nodes = [nets(node) for node in words[1:5]]
            device = [f"N.{path}.{name}"] + nodes + words[5:]
            if offsets is not None:
                device.append(f"delvtrand={SIGMA_ONE_FIN * next(offsets) / np.sqrt(fins(words)):.6e}")
            flat.append(" ".join(device))
        else:
            raise measure.MeasureError(f"the flattener does not handle {name}")
    return flat


def buffer_lines(library):
    """The two buffer pairs, and on every output the divider's and the
    prescaler's clock-gate loads (real or dummy) and the lane."""
    for cell, ports in (("clkbuf", "in inb out outb vdd vss"), ("clkload", "in vdd vss"),
                        ("cntload", "in vdd vss")):
        count = port_count(library, cell)
        if count != len(ports.split()):
            raise measure.MeasureError(f"{cell} has {count} ports; expected "
                                       f"{len(ports.split())} ({ports})")
    lines = [f"Xbuf_{phase} {phase} {other} out_{phase} out_{other} vdd 0 clkbuf"
             for phase, other in (("i", "ib"), ("q", "qb"))]
    for phase in PHASES:
        lines += [f"Xload_{phase} out_{phase} vdd 0 clkload",
                  f"Xcnt_{phase} out_{phase} vdd 0 cntload",
                  f"Clane_{phase} out_{phase} 0 {LANE_FF:g}f"]
    return lines


# the bias block and the pump's diode lead every copy, so their draws come first
BIAS_LINES = 2


def copy_lines(library):
    lines = ["Xbias iref vb vl vm vh vdd 0 bias",
             "Ncpd iref iref vdd vdd pmos_lvt nfin=4 l=20n",
             "Xmro i q ib qb vb vctrl b0 b1 b2 b3 vdd 0 mro"]
    return lines + buffer_lines(library)


def copy_deck(library, tag, seed):
    """Flat lines of one copy; seed None is the copy with no mismatch."""
    return flatten(copy_lines(library), library, tag, copy_nets(tag), draws(seed))


def draws(seed):
    """Unit Gaussian draws of a seed, one for each device in netlist order."""
    if seed is None:
        return None
    generator = np.random.default_rng(seed)
    return (generator.standard_normal() for _ in itertools.count())


def copy_nets(tag):
    def nets(node):
        node = node.lower()
        return node if node in SHARED else f"{tag}.{node}"
    return nets


def start_lines(tag):
    """The kicked start of the oscillator bench's settled runs (its .ic lines),
    moved onto this copy's nets."""
    text = bandplan.ring_deck("header", "netlist", "mro", [], start="kick")
    found = [line for line in text.splitlines() if line.lower().startswith(".ic")]
    if not found:
        raise measure.MeasureError("the oscillator bench starts its ring with no .ic line, "
                                   "so this bench cannot start the ring the same way")
    nets = copy_nets(tag)
    return [re.sub(r"v\((\w+)\)", lambda match: f"v({nets(match.group(1))})", line)
            for line in found]


def sources(band, vctrl, supply):
    lines = ["vdd vdd 0 {vdd}", f"vctl vctrl 0 {vctrl:.5f}"]
    return lines + [f"vband{bit} b{bit} 0 {supply if band >> bit & 1 else 0:.5f}"
                    for bit in range(4)]


def state_lines(tag, state):
    """.ic lines that put a copy in a saved state of the nominal copy."""
    nets = [(f"v({tag}.{node})", value) for node, value in sorted(state.items())]
    return [".ic " + " ".join(f"{net}={value:.6g}" for net, value in nets[first:first + 8])
            for first in range(0, len(nets), 8)]


def deck(header, library, copies, name, band, vctrl, supply, stop_ns, step_ps, state=None,
         window_ns=None, klu=True):
    """One session of one or more copies at one operating point.

    copies are (tag, seed) pairs. Without state the copies start from the
    oscillator bench's kick, else from the saved state. Only the last
    window_ns is kept, with every node voltage, so that the end of the run
    can start the next.
    """
    lines = ["phases bench", f".include {header}"] + sources(band, vctrl, supply)
    for tag, seed in copies:
        lines += copy_deck(library, tag, seed)
        lines += start_lines(tag) if state is None else state_lines(tag, state)
    start = 0.0 if window_ns is None else max(0.0, stop_ns - window_ns)
    lines += [".options klu" if klu else "* sparse solver", ".control", "set noaskquit",
              f"tran {step_ps:g}p {stop_ns:.3f}n {start:.3f}n {step_ps:g}p",
              f"write {name}.raw all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def outputs(raw, tag):
    """Time and the four buffer outputs of one copy."""
    plot = rawfile.last(raw)
    return plot["time"], [plot[f"v({tag}.out_{phase})"] for phase in PHASES]


def last_state(raw, tag):
    """Node voltages of a copy at the end of its run, without the tag.

    The bias block and its outputs are left out, so that each seeded copy
    starts with its own bias from the operating point; the bias settles over
    tens of nanoseconds from another copy's state. The devices' internal
    nodes are left to the operating point too.
    """
    plot = rawfile.last(raw)
    state = {}
    for index, name in enumerate(plot.names):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if not node.startswith(f"{tag}.") or "#" in node:
            continue
        node = node[len(tag) + 1:]
        if node.startswith("xbias.") or node in BIAS_NETS:
            continue
        state[node] = float(plot.data[-1, index])
    if not any(node.startswith("out_") for node in state):
        raise rawfile.RawFileError(f"{raw} holds no node voltages of {tag}")
    return state


def saved(raw, tag):
    """The state of a copy at the end of its run (last_state) and its vb there."""
    return last_state(raw, tag), float(rawfile.last(raw)[f"v({tag}.vb)"][-1])


def moved_state(state, shift, vb):
    """A saved state for a copy whose vb is `vb`, `shift` from the saved one.

    The ring's nodes follow vb through Rb, so they move with it, and vb is held
    at its own operating point for the start. Left at the saved level, vb would
    take tens of nanoseconds through the regulator to settle on 48 pF, and the
    ring would slow down or speed up through the run. The pmos gates are left
    to vctrl.
    """
    moved = {}
    for node, value in state.items():
        if node.startswith("xmro.") and node.endswith(".pg"):
            continue
        if node.startswith("xmro.") or node in RING_NETS:
            value += shift
        moved[node] = value
    moved["vb"] = vb
    return moved


class ShortRun(measure.MeasureError):
    pass


def copy_figures(time, signals, supply, settle=0.0, cycles=CYCLES):
    """Quadrature error (deg), duty cycles (%), frequency and settling drift (deg)
    over the last cycles, which must all lie after settle."""
    level = supply / 2
    edges = [measure.crossings(time, signal, level) for signal in signals]
    for phase, rising in zip(PHASES, edges):
        if rising.size < cycles + 1 or rising[-(cycles + 1)] < settle:
            raise ShortRun(f"out_{phase} has fewer than {cycles} cycles after "
                           f"{settle * 1e9:.1f} ns")
    error = measure.quadrature_error(edges, cycles)
    duty = [100 * measure.duty_cycle(time, signal, level, cycles) for signal in signals]
    frequency = cycles / (edges[0][-1] - edges[0][-(cycles + 1)])

    # drift between the two halves of the window shows a start-up not yet settled
    half = cycles // 2
    middle = edges[0][-(half + 1)]
    earlier = measure.quadrature_error([rising[rising <= middle] for rising in edges], half)
    later = measure.quadrature_error(edges, half)
    return {"error": error, "duty": duty, "frequency": frequency, "drift": later - earlier}


def run_nominal(header, library, folder, target, point, supply, vb):
    """Figures of the copy without mismatch, and its state at the end of the
    run with its vb (saved). The copy checks the oscillator bench's aim: where
    it misses the target by more than that bench's tolerance, vctrl moves once
    along the band's gain and the copy runs again from its own last state,
    with vb held at its operating point (vb). Returns (figures, (state, vb),
    point)."""
    figures, state = nominal_run(header, library, folder, target, point, supply)
    if bandplan.missed_by(figures["frequency"], target):
        point = bandplan.moved_aim(point, figures["frequency"], target)
        print(f"{target} GHz: the nominal copy ran at {figures['frequency'] / 1e9:.4f} GHz; "
              f"again at vctrl {point[1]:.4f} V", file=sys.stderr)
        start = moved_state(state[0], vb - state[1], vb)
        figures, state = nominal_run(header, library, folder, target, point, supply, start)
    return figures, state, point


def nominal_run(header, library, folder, target, point, supply, start=None):
    """One run of the nominal copy, from the kick or else from the state `start`."""
    band, vctrl, _ = point
    name = f"nom_{tag_of(target)}" + ("" if start is None else "_1")
    settle_ns = NOMINAL_SETTLE_NS if start is None else NOMINAL_RERUN_SETTLE_NS
    window_ns = (NOMINAL_CYCLES + SPARE_CYCLES) / target
    stop_ns = settle_ns + window_ns
    simulate(header, library, folder, name, [("nom", None)], band, vctrl, supply, stop_ns,
             NOMINAL_STEP_PS, start, window_ns)
    raw = folder / f"{name}.raw"
    figures = copy_figures(*outputs(raw, "nom"), supply, settle_ns * 1e-9, NOMINAL_CYCLES)
    return figures, saved(raw, "nom")


def seed_taps(header, library, folder, supply, seeds):
    """vb and the taps of every copy at its operating point, {seed: {net: volts}},
    with None for the copy without mismatch.

    The ring draws no DC current from vb (its followers' gates), so only the
    bias block and the pump's diode run, each device with the draw that it has
    in the whole copy; the buffers' AC-coupled nodes would slow the solution
    down. One session holds every copy.
    """
    whole = copy_lines(library)
    if [line.split()[0].lower() for line in whole[:BIAS_LINES]] != ["xbias", "ncpd"]:
        raise measure.MeasureError("the copy does not start with the bias block and the "
                                   "pump's diode")
    lines = ["phases bench operating points", f".include {header}", "vdd vdd 0 {vdd}"]
    for tag, seed in [("nom", None)] + [(f"s{seed:02d}", seed) for seed in seeds]:
        lines += flatten(whole[:BIAS_LINES], library, tag, copy_nets(tag), draws(seed))
    copies = ["nom"] + [f"s{seed:02d}" for seed in seeds]
    vectors = " ".join(f"v({tag}.{net})" for tag in copies for net in TAP_NETS)
    lines += [".options klu", ".control", "set noaskquit", "op",
              f"write seed_taps.raw {vectors}", ".endc", ".end"]
    spicerun.run("\n".join(lines) + "\n", folder, "seed_taps")
    plot = rawfile.last(Path(folder) / "seed_taps.raw")
    return {seed: {net: float(plot[f"v({tag}.{net})"][0]) for net in TAP_NETS}
            for tag, seed in zip(copies, (None,) + tuple(seeds))}


class Unreachable(measure.MeasureError):
    pass


def along(x, xs, ys):
    """Piecewise-linear through (xs, ys), xs rising, extended along the end segments."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if x < xs[0]:
        return ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
    if x > xs[-1]:
        return ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return float(np.interp(x, xs, ys))


class BandModel:
    """The nominal ring's frequency against vctrl in each band, through the band
    table's runs at vl and vh (and vm where the aim ran it), extended beyond the
    taps along the end segments' gain. A band that the table lacks is asked of
    `more` (band -> (fast, slow), or None where it does not start)."""

    def __init__(self, table, more=None):
        self.low = table.bias["vl"]
        self.high = table.bias["vh"]
        self.middle_tap = table.bias["vm"]
        self.points = {}
        for band in table.complete:
            self.add(band, table.fast[band], table.middle.get(band), table.slow[band])
        self.more = more

    def add(self, band, fast, middle, slow):
        taps, frequencies = [self.low], [fast]
        if middle is not None:
            taps.append(self.middle_tap)
            frequencies.append(middle)
        taps.append(self.high)
        frequencies.append(slow)
        if not np.all(np.diff(frequencies) < 0):
            raise measure.MeasureError(f"band {band} does not fall from vl to vh")
        self.points[band] = (np.array(taps), np.array(frequencies))

    def band(self, band):
        if band not in self.points:
            found = self.more(band) if self.more else None
            if found is None:
                raise Unreachable(f"the nominal ring does not run in band {band}")
            self.add(band, found[0], None, found[1])
        return self.points[band]

    def frequency(self, band, vctrl):
        taps, frequencies = self.band(band)
        return along(vctrl, taps, frequencies)

    def control(self, band, frequency):
        taps, frequencies = self.band(band)
        return along(frequency, frequencies[::-1], taps[::-1])


def next_aim(band, vctrl, frequency, target_hz, seed_low, seed_high, shift, model, left,
             previous=None, bands=bandplan.BANDS):
    """Band and vctrl of a seed's next run after it ran at `frequency`, or None
    where that is within SEED_TOLERANCE of the target.

    The seed is taken as the nominal ring scaled by the ratio at which it ran,
    with vctrl `shift` above the nominal ring's. vctrl moves to where the
    scaled band meets the target, or along the gain between this run and the
    previous one where both ran in the band (beyond the tap where that gain
    is not negative). Where that lies beyond the seed's
    own taps, the search moves on in that direction, as calibration does, to
    the first band that the scaled table says reaches the target, and `left`
    records the way each band that ran was left. Unreachable where the search
    would pass the end of the bank or return to a band that it left the other
    way, once the seed has run at the tap on that side.
    """
    if abs(frequency / target_hz - 1) <= SEED_TOLERANCE:
        return None
    if not seed_high > seed_low:
        raise Unreachable(f"vh {seed_high:.4f} V is not above vl {seed_low:.4f} V")
    goal = target_hz * model.frequency(band, vctrl - shift) / frequency
    wanted = model.control(band, goal) + shift
    if previous is not None and previous[0] == band and abs(previous[1] - vctrl) > SECANT_V:
        gain = (frequency - previous[2]) / (vctrl - previous[1])
        if gain < 0:
            wanted = vctrl + (target_hz - frequency) / gain
        else:
            # the band does not tune here, so the tap on that side cannot reach
            wanted = seed_high + 1 if frequency > target_hz else seed_low - 1
    if seed_low <= wanted <= seed_high:
        return band, float(wanted)

    # slower is a higher code
    way = 1 if wanted > seed_high else -1
    edge = seed_high if way > 0 else seed_low
    turn = band + way
    if not 0 <= turn < bands or left.get(turn) == -way:
        if abs(vctrl - edge) > AT_TAP_V:
            return band, edge
        side = "slow" if way > 0 else "fast"
        raise Unreachable(f"{target_hz / 1e9:.2f} GHz lies beyond the {side} end of band "
                          f"{band} and no further band reaches it")
    left[band] = way

    # on to the first band that the scaled table says reaches the target, each
    # run costing more than a count of the controller
    while True:
        wanted = model.control(turn, goal) + shift
        beyond = wanted > seed_high if way > 0 else wanted < seed_low
        further = turn + way
        if not beyond or not 0 <= further < bands or further in left:
            return turn, float(np.clip(wanted, seed_low, seed_high))
        turn = further


def first_aim(point, nominal_taps, taps):
    """The nominal copy's band, with its vctrl moved with the seed's middle tap."""
    band, vctrl, _ = point
    moved = vctrl + taps["vm"] - nominal_taps["vm"]
    return band, float(np.clip(moved, taps["vl"], taps["vh"]))


def carried_aim(aim, expected_hz, target_hz, taps, shift, model):
    """The first aim moved in its band where the seed, expected at
    expected_hz there, would miss the target; else the first aim."""
    band, vctrl = aim
    try:
        move = next_aim(band, vctrl, expected_hz, target_hz, taps["vl"], taps["vh"], shift,
                        model, {})
    except Unreachable:
        return aim
    if move is None or move[0] != band:
        return aim
    return move


def run_frequency(time, signal, level, settle, cycles=CYCLES):
    """Frequency over the last `cycles` cycles, or over the cycles after half
    the settling time where a slow ring left fewer after it."""
    rising = measure.crossings(time, signal, level)
    after = rising[rising >= settle]
    if after.size < 3:
        after = rising[rising >= settle / 2]
    if after.size < 3:
        raise ShortRun(f"{after.size} rising edges after {settle * 1e9 / 2:.1f} ns")
    after = after[-(cycles + 1):]
    return (after.size - 1) / (after[-1] - after[0])


def run_seed(header, library, folder, target, point, frequency, supply, state, seed, taps,
             nominal_taps, model, lead=None):
    """Figures of one seed at one target at its own band and vctrl.

    The first run starts from the nominal copy's state at the nominal band
    with vctrl moved with the seed's taps. lead, where given, is the ratio of
    the seed's first run to the nominal copy at an earlier target; where it
    says that this first aim would miss the target, vctrl moves first
    (carried_aim). A run that misses the target moves
    vctrl or the band (next_aim) and the seed runs again from its own last
    state. A run on target whose window is short or still drifts runs again
    longer, and once longer it stands even where it still drifts. Returns
    (figures, [(band, vctrl, frequency)]); Unreachable where no band reaches
    the target between the seed's taps.
    """
    tag = f"s{seed:02d}"
    target_hz = target * 1e9
    band, vctrl = first_aim(point, nominal_taps, taps)
    shift = taps["vm"] - nominal_taps["vm"]
    if lead is not None:
        plain = vctrl
        band, vctrl = carried_aim((band, vctrl), lead * frequency, target_hz, taps, shift,
                                  model)
        if vctrl != plain:
            print(f"{tag}_{tag_of(target)}: expected at {lead * frequency / 1e9:.3f} GHz, "
                  f"first run at vctrl {vctrl:.4f} V", file=sys.stderr)
    settle_ns, expected, left, runs = SETTLE_NS, SLOW_RATIO * frequency, {}, []
    drifted = False
    for attempt in range(SEED_RUNS):
        name = f"{tag}_{tag_of(target)}" + (f"_{attempt}" if attempt else "")
        stop_ns = settle_ns + (CYCLES + SPARE_CYCLES) / (expected * 1e-9)
        start = moved_state(state[0], taps["vb"] - state[1], taps["vb"])
        simulate(header, library, folder, name, [(tag, seed)], band, vctrl, supply, stop_ns,
                 STEP_PS, start, stop_ns - settle_ns)
        raw = folder / f"{name}.raw"
        time, signals = outputs(raw, tag)
        after = settle_ns * 1e-9
        ran = run_frequency(time, signals[0], supply / 2, after)
        previous = runs[-1] if runs else None
        runs.append((band, vctrl, ran))
        state = saved(raw, tag)
        try:
            move = next_aim(band, vctrl, ran, target_hz, taps["vl"], taps["vh"], shift, model,
                            left, previous)
        except Unreachable as error:
            raise Unreachable(f"seed {seed} at {target} GHz: {error}") from error
        if move is None:
            try:
                figures = copy_figures(time, signals, supply, after)
                # a seed that still drifts after a longer run at the same point stands
                if abs(figures["drift"]) <= DRIFT_LIMIT_DEG or drifted:
                    return figures, runs
                drifted = True
            except ShortRun:
                pass
            # on target but not settled over a whole window
            settle_ns, expected = SETTLE_NS, ran / RETRY_MARGIN
        else:
            settle_ns = RERUN_SETTLE_NS if move[0] == band else BAND_SETTLE_NS
            band, vctrl = move
            expected, drifted = SLOW_RATIO * target_hz, False
        if attempt < SEED_RUNS - 1:
            print(f"{name}: {ran / 1e9:.3f} GHz, again in band {band} at vctrl {vctrl:.4f} V",
                  file=sys.stderr)

    # the count is spent: the last run stands, and the deviation row shows a miss
    print(f"seed {seed} at {target} GHz: not on target and settled after {SEED_RUNS} runs; "
          f"the last, at {runs[-1][2] / 1e9:.3f} GHz, stands", file=sys.stderr)
    return copy_figures(time, signals, supply, after), runs


def run_seeds(header, library, folder, target, point, frequency, supply, state, seeds, taps,
              model, leads=None):
    """Figures of each seeded copy at one target, ({seed: (figures, runs)},
    [unreachable seeds]). frequency is the nominal copy's.

    leads holds each seed's first run over the nominal copy at an earlier
    target; a first run here at the plain first aim replaces it.
    """
    leads = {} if leads is None else leads
    found, unreachable = {}, []
    for seed in seeds:
        try:
            found[seed] = run_seed(header, library, folder, target, point, frequency, supply,
                                   state, seed, taps[seed], taps[None], model, leads.get(seed))
        except Unreachable as error:
            print(error, file=sys.stderr)
            unreachable.append(seed)
            continue
        band, vctrl, ran = found[seed][1][0]
        if (band, vctrl) == first_aim(point, taps[None], taps[seed]):
            leads[seed] = ran / frequency
    return found, unreachable


def worst_deviation(frequencies):
    """Largest |f / target - 1| over {(seed, target_ghz): frequency}:
    (deviation, key)."""
    if not frequencies:
        raise measure.MeasureError("no seed ran at its target")
    key = max(frequencies, key=lambda item: abs(frequencies[item] / (item[1] * 1e9) - 1))
    return abs(frequencies[key] / (key[1] * 1e9) - 1), key


def simulate(header, library, folder, name, copies, band, vctrl, supply, stop_ns, step_ps,
             state, window_ns):
    """Run a session. A run that stops on the time step goes again at half the
    step. Where KLU finds no operating point at the first time point, the
    run goes again with the sparse solver: at ss the nominal copy at 4.5 GHz
    in band 1 failed there on the bias core with KLU at 3 and 1.5 ps and
    solved without it (schematic, commit a10f60d)."""
    attempts = [(step_ps, True), (step_ps / 2, True)]
    while attempts:
        step, klu = attempts.pop(0)
        try:
            spicerun.run(deck(header, library, copies, name, band, vctrl, supply, stop_ns, step,
                              state, window_ns, klu), folder, name)
            return
        except spicerun.SimulationError as error:
            text = str(error).lower()
            if klu and "initial timepoint" in text:
                attempts = [(step, False)]
                print(f"{name}: no operating point with KLU, run again without it",
                      file=sys.stderr)
            elif "timestep too small" not in text or not attempts:
                raise
            else:
                print(f"{name}: time step too small at {step:g} ps, run again at {step / 2:g} ps",
                      file=sys.stderr)


def tag_of(target):
    return f"{target:.1f}".replace(".", "p")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    atexit.register(spicerun.report_cpu)
    corner = spicerun.current_corner()
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/phases/{corner.name}")
    header, netlist = spicerun.prepare(folder, corner)
    mro = spicerun.upper_level(folder, "mro")

    # band and vctrl of each target, as the oscillator bench finds them
    table, points = bandplan.aimed_table(header, netlist, mro, folder, corner,
                                         targets_ghz=TARGETS_GHZ, kicked=True,
                                         kick_step_ps=KICK_STEP_PS)
    search_cpu = cpu_seconds()
    for target, (band, vctrl, kvco) in points.items():
        print(f"{target} GHz: band {band}, vctrl {vctrl:.4f} V aimed as in the oscillator "
              f"bench, kvco {kvco / 1e9:+.3f} GHz/V", file=sys.stderr)

    def more(band):
        found, dead = bandplan.run_kicked(header, netlist, mro, folder, corner, table.bias,
                                          [band], f"kicked_b{band:02d}", KICK_STEP_PS)
        if dead:
            return None
        return found[f"b{band:02d}_vl"][0], found[f"b{band:02d}_vh"][0]

    model = BandModel(table, more)

    # each copy's own vb and taps
    library = subcircuits(Path(netlist).read_text(), Path(mro).read_text())
    taps = seed_taps(header, library, folder, corner.vdd, SEEDS)
    for net in TAP_NETS:
        spread = np.array([taps[seed][net] for seed in SEEDS])
        print(f"{net}: nominal copy {taps[None][net]:.4f} V, seeds {spread.min():.4f} to "
              f"{spread.max():.4f} V", file=sys.stderr)

    # nominal copy, then the seeded copies at their own band and vctrl
    nominal, seeded, unreachable = {}, {seed: {} for seed in SEEDS}, set()
    leads, nominal_cpu = {}, 0.0
    for target in TARGETS_GHZ:
        before = cpu_seconds()
        nominal[target], state, points[target] = run_nominal(header, library, folder, target,
                                                             points[target], corner.vdd,
                                                             taps[None]["vb"])
        nominal_cpu += cpu_seconds() - before
        found, missed = run_seeds(header, library, folder, target, points[target],
                                  nominal[target]["frequency"], corner.vdd, state, SEEDS, taps,
                                  model, leads)
        unreachable.update(missed)
        for seed, value in found.items():
            seeded[seed][target] = value
    runs_cpu = cpu_seconds()
    reached = {target: [seed for seed in SEEDS if target in seeded[seed]] for target in TARGETS_GHZ}

    print("seed  GHz    freq  band  vctrl  runs  quad   duty i, q, ib, qb  drift",
          file=sys.stderr)
    rows = [("nom", target, nominal[target], [(points[target][0], points[target][1], 0)])
            for target in TARGETS_GHZ]
    rows += [(str(seed), target, *seeded[seed][target])
             for seed in SEEDS for target in TARGETS_GHZ if target in seeded[seed]]
    for label, target, figures, runs in rows:
        band, vctrl, _ = runs[-1]
        print(f"{label:>4}  {target:.1f}  {figures['frequency'] / 1e9:6.3f}  {band:4d}  "
              f"{vctrl:.4f}  {len(runs) if label != 'nom' else '-':>4}  "
              f"{figures['error']:5.2f}  " + " ".join(f"{d:6.2f}" for d in figures["duty"])
              + f"  {figures['drift']:+.3f}", file=sys.stderr)

    # each seed at its own target
    print(f"seeds_unreachable = {len(unreachable)}")
    deviation, (seed, target) = worst_deviation(
        {(seed, target): seeded[seed][target][0]["frequency"]
         for target in TARGETS_GHZ for seed in reached[target]})
    print(f"largest deviation: seed {seed} at {target} GHz", file=sys.stderr)
    print(f"freq_dev_max_pct = {100 * deviation:.2f}")
    reruns = sum(len(seeded[seed][target][1]) - 1
                 for target in TARGETS_GHZ for seed in reached[target])
    print(f"seed_reruns = {reruns}")
    short = [target for target in TARGETS_GHZ if len(reached[target]) < 2]
    if short:
        raise measure.MeasureError(f"fewer than two seeds reach {short} GHz")

    # quadrature over the seeds that reach each target
    for target in TARGETS_GHZ:
        errors = np.array([seeded[seed][target][0]["error"] for seed in reached[target]])
        tag = tag_of(target)
        print(f"quad_err_{tag}_deg = {errors.max():.3f}")
        print(f"quad_mean_{tag}_deg = {errors.mean():.3f}")
        print(f"quad_sigma_{tag}_deg = {errors.std(ddof=1):.3f}")
    print(f"quad_nominal_deg = {max(nominal[t]['error'] for t in TARGETS_GHZ):.3f}")

    # duty cycle over every output, seed and target
    duty = np.array([seeded[seed][target][0]["duty"]
                     for target in TARGETS_GHZ for seed in reached[target]])
    print(f"duty_min_pct = {duty.min():.3f}")
    print(f"duty_max_pct = {duty.max():.3f}")
    print(f"duty_mean_pct = {duty.mean():.3f}")
    print(f"duty_sigma_pct = {duty.std(ddof=1):.3f}")
    nominal_duty = np.array([nominal[target]["duty"] for target in TARGETS_GHZ])
    print(f"duty_nominal_err_pct = {np.abs(nominal_duty - 50).max():.3f}")

    # the conditions of the run
    for target in TARGETS_GHZ:
        print(f"freq_{tag_of(target)}_ghz = {nominal[target]['frequency'] / 1e9:.4f}")
    drifts = [abs(nominal[t]["drift"]) for t in TARGETS_GHZ]
    drifts += [abs(seeded[seed][t][0]["drift"]) for t in TARGETS_GHZ for seed in reached[t]]
    print(f"settle_drift_deg = {max(drifts):.3f}")
    print(f"seeds = {len(SEEDS)}")
    total = cpu_seconds()
    print(f"cpu: {total:.0f} s, of which {search_cpu:.0f} s in the band search, "
          f"{nominal_cpu:.0f} s in the nominal copies and "
          f"{runs_cpu - search_cpu - nominal_cpu:.0f} s in the seeded runs; {len(SEEDS)} seeds, "
          f"{SIGMA_ONE_FIN * 1e3:g} mV for one fin", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
