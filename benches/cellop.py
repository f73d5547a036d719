"""Operating points and DC curves of one ring cell, and the model's
predictions of the ring against schematic runs: at the lock point, at the
oscillator bench's band table, and in kicked studies at any band, vctrl and
temperature.

One cell of mro_cell sits at the ring's rest point: Cc blocks the DC at
inbuf, and at rest every ring node stands at the same level, so inbuf and
inlat are tied to out. vb comes from the bias block, vctrl from a source at
the lock point, and the band's bits sit at the supply. The devices' gm, gds
and capacitances come from ngspice's operating-point parameters and feed
model/mro.py.
"""

import argparse
import atexit
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))
import bandplan  # noqa: E402
import measure  # noqa: E402
import phases  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402
from model import mro  # noqa: E402

SUPPLY_STEP = 0.01
BITS = 4
# the calibration's kicked runs are as long
STOP_NS = 8.0
STUDY_STOP_NS = 20.0
# the check against .ac, ten points a decade
AC_POINTS = 10
AC_RANGE_HZ = (1e8, 1e11)
AC_REST_SPREAD = 1e-4

# devices of mro_cell by terminals (drain gate source bulk) and model
DEVICES = {
    "follower": (("vdd", "g", "out", "vss"), "nmos_lvt"),
    "latch": (("out", "inlat", "vss", "vss"), "nmos_lvt"),
    "triode": (("x", "pg", "g", "vdd"), "pmos_lvt"),
}
DEVICES.update({f"switch{bit}": ((f"s{bit}", f"b{bit}", "vss", "vss"), "nmos_lvt")
                for bit in range(BITS)})
# two-terminal elements by their nodes
ELEMENTS = {"rf": ("r", {"x", "g"}), "rg": ("r", {"vctrl", "pg"}), "rb": ("r", {"g", "vb"}),
            "cc": ("c", {"inbuf", "x"}), "cg": ("c", {"g", "out"})}
ELEMENTS.update({f"bank{bit}": ("c", {"g", f"s{bit}"}) for bit in range(BITS)})
WIRED = ("x", "g", "pg", "out") + tuple(f"s{bit}" for bit in range(BITS))
DEVICE_PARAMETERS = ("gm", "gds", "gmbs", "cgs", "cgd", "cgg", "cdd")


def element_lines(library, cell):
    if cell not in library:
        raise measure.MeasureError(f"no subcircuit {cell} in the netlist")
    return [line.split() for line in library[cell][1]]


def fin_count(words):
    return int(phases.fins(words))


def cell_devices(library):
    """Names of the cell's devices and elements, found by their terminals,
    because signoff renames the devices in its netlist."""
    lines = element_lines(library, "mro_cell")
    found = {}
    for role, (terminals, model) in DEVICES.items():
        matches = [words for words in lines if words[0][0].lower() == "n"
                   and tuple(node.lower() for node in words[1:5]) == terminals
                   and words[5].lower() == model]
        if len(matches) != 1:
            raise measure.MeasureError(f"{len(matches)} devices of mro_cell match the {role}")
        found[role] = (matches[0][0].lower(), fin_count(matches[0]))
    for role, (kind, nodes) in ELEMENTS.items():
        matches = [words for words in lines if words[0][0].lower() == kind
                   and {node.lower() for node in words[1:3]} == nodes]
        if len(matches) != 1:
            raise measure.MeasureError(f"{len(matches)} elements of mro_cell match {role}")
        found[role] = (matches[0][0].lower(), None)
    for node in WIRED:
        matches = [words for words in lines if words[0][0].lower() == "c"
                   and {word.lower() for word in words[1:3]} == {node, "vss"}]
        if len(matches) > 1:
            raise measure.MeasureError(f"{len(matches)} capacitors from {node} to vss in mro_cell")
        if matches:
            found[f"wire_{node}"] = (matches[0][0].lower(), None)
    return found


def buffer_input(library):
    """The buffer's coupling capacitor on its input and the devices whose
    gates it drives."""
    lines = element_lines(library, "clkbuf")
    couplings = [words for words in lines if words[0][0].lower() == "c"
                 and "in" in (words[1].lower(), words[2].lower())]
    if len(couplings) != 1:
        raise measure.MeasureError(f"{len(couplings)} capacitors on the buffer's input")
    words = couplings[0]
    inner = words[2].lower() if words[1].lower() == "in" else words[1].lower()
    gates = [words[0].lower() for words in lines
             if words[0][0].lower() == "n" and words[2].lower() == inner]
    if not gates:
        raise measure.MeasureError("no device on the buffer's coupled input")
    return couplings[0][0].lower(), gates


def probes(devices, buffer):
    """The ngspice expressions to print, by role and parameter."""
    wanted = {}
    for role, (name, fins) in devices.items():
        if fins is not None:
            for parameter in DEVICE_PARAMETERS:
                wanted[(role, parameter)] = f"@n.xcell.{name}[{parameter}]"
        elif role in ELEMENTS and ELEMENTS[role][0] == "r":
            wanted[(role, "r")] = f"@r.xcell.{name}[resistance]"
        else:
            wanted[(role, "c")] = f"@c.xcell.{name}[capacitance]"
    coupling, gates = buffer
    wanted[("buffer", "c")] = f"@c.xbuf.{coupling}[capacitance]"
    for index, gate in enumerate(gates):
        wanted[(f"buffer_gate{index}", "cgg")] = f"@n.xbuf.{gate}[cgg]"
    for node in ("out", "vb", "xcell.g", "xcell.x"):
        wanted[(node, "v")] = f"v({node})"
    return wanted


def supply_cases(vdd, step=SUPPLY_STEP):
    """(name, cell supply, bits, bias supply): the corner's own supply, all
    three together a step under and over it, and each path alone."""
    low, high = vdd * (1 - step), vdd * (1 + step)
    cases = [("nominal", vdd, vdd, vdd), ("low", low, low, low), ("high", high, high, high)]
    for path in ("cell", "bits", "bias"):
        for label, value in (("low", low), ("high", high)):
            supplies = {"cell": vdd, "bits": vdd, "bias": vdd, path: value}
            cases.append((f"{path}_{label}", supplies["cell"], supplies["bits"], supplies["bias"]))
    return cases


def op_deck(header, netlist, vctrl, band, cases, expressions):
    bits = " ".join("vbits" if band >> bit & 1 else "0" for bit in range(BITS))
    lines = ["ring cell operating point", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}", "vbit vbits 0 {vdd}",
             f"vctl vctrl 0 {vctrl:.5f}",
             "Xbias iref vb vl vm vh vddb 0 bias",
             "* charge pump diode on the reference output, as in the ring runs",
             "Ncpd iref iref vddb vddb pmos_lvt nfin=4 l=20n",
             f"Xcell out out out vb vctrl {bits} vdd 0 mro_cell",
             "* the buffer is coupled through its capacitor, so it draws no DC",
             "Xbuf out out bo bob vdd 0 clkbuf",
             ".control", "set noaskquit"]
    for name, cell, bits_supply, bias in cases:
        lines += [f"echo case {name}", f"alter vdd dc={cell:.6f}", f"alter vbit dc={bits_supply:.6f}",
                  f"alter vddb dc={bias:.6f}", "op"]
        expressions = list(expressions)
        for start in range(0, len(expressions), 8):
            lines.append("print " + " ".join(expressions[start:start + 8]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


PRINTED = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


def parse_op(log, cases, expressions):
    """{case: {expression: value}} from the printed values; fails when a
    case or a value is missing or not a finite number."""
    parts = re.split(r"^case (\S+)\s*$", log, flags=re.M)
    sections = dict(zip(parts[1::2], parts[2::2]))
    found = {}
    for case in cases:
        if case not in sections:
            raise measure.MeasureError(f"the operating-point log holds no case {case}")
        printed = {}
        for line in sections[case].splitlines():
            match = PRINTED.match(line)
            if match:
                printed[match.group(1).lower()] = match.group(2)
        values = {}
        for expression in expressions:
            text = printed.get(expression.lower())
            if text is None:
                raise measure.MeasureError(f"{case}: {expression} is not in the log")
            try:
                value = float(text)
            except ValueError as error:
                raise measure.MeasureError(f"{case}: {expression} = {text} is not a number") \
                    from error
            if not np.isfinite(value):
                raise measure.MeasureError(f"{case}: {expression} is not finite")
            values[expression] = value
        found[case] = values
    return found


def series(first, second):
    return first * second / (first + second) if first + second > 0 else 0.0


def cell_values(values, wanted):
    """model.mro.Cell from one case's printed values."""
    def get(role, parameter):
        return values[wanted[(role, parameter)]]

    def wire(node):
        return get(f"wire_{node}", "c") if (f"wire_{node}", "c") in wanted else 0.0

    gates = sum(values[expression] for (role, parameter), expression in wanted.items()
                if role.startswith("buffer_gate"))
    bank = tuple((get(f"bank{bit}", "c"), get(f"switch{bit}", "gds"),
                  get(f"switch{bit}", "cdd") + wire(f"s{bit}")) for bit in range(BITS))
    return mro.Cell(
        gm1=get("follower", "gm"), gds1=get("follower", "gds"),
        gmb1=abs(get("follower", "gmbs")),
        cgs1=get("follower", "cgs"), cgd1=get("follower", "cgd"), cgg1=get("follower", "cgg"),
        gm2=get("latch", "gm"), gds2=get("latch", "gds"),
        cgs2=get("latch", "cgs"), cgd2=get("latch", "cgd"), cgg2=get("latch", "cgg"),
        gp=get("triode", "gds"), cgs_p=get("triode", "cgs"), cgd_p=get("triode", "cgd"),
        cgg_p=get("triode", "cgg"),
        rf=get("rf", "r"), rb=get("rb", "r"), rg=get("rg", "r"), cc=get("cc", "c"),
        cg=get("cg", "c"), bank=bank,
        wires={node: wire(node) for node in ("x", "g", "pg", "out")},
        cload=series(get("buffer", "c"), gates),
        gate_level=get("xcell.g", "v"), out_level=get("out", "v")).check()


def operating_points(header, netlist, folder, corner, band, vctrl):
    """The cell's values at each supply case, and the printed node voltages."""
    library = phases.subcircuits(Path(netlist).read_text())
    devices = cell_devices(library)
    wanted = probes(devices, buffer_input(library))
    cases = supply_cases(corner.vdd)
    expressions = list(dict.fromkeys(wanted.values()))
    _, log = spicerun.run(op_deck(header, netlist, vctrl, band, cases, expressions), folder,
                          "cellop", raw=False)
    found = parse_op(log, [case[0] for case in cases], expressions)
    cells = {name: cell_values(values, wanted) for name, values in found.items()}
    nodes = {name: {node: values[wanted[(node, "v")]] for node in ("out", "vb", "xcell.g")}
             for name, values in found.items()}
    return cells, nodes, {case[0]: case[1:] for case in cases}, devices


# grid of the device curves; the follower's gate rises above the supply in
# the slow bands
CURVE_GATE = (-0.2, 1.0)
CURVE_NODE = (-0.1, 0.8)
CURVE_STEP = 0.01
LATCH_CAPACITANCES = ("cgg", "cgd", "cdd", "cdg")


def curves_deck(header, library):
    """The follower and the latch of mro_cell alone, out and the gate swept
    over the grid, the follower's drain at the supply."""
    lines = {words[0].lower(): words for words in element_lines(library, "mro_cell")}
    devices = cell_devices(library)
    follower = lines[devices["follower"][0]][5:]
    latch = lines[devices["latch"][0]][5:]
    saved = " ".join(["i(vdd) i(vlatch)"]
                     + [f"@nlatch[{name}]" for name in LATCH_CAPACITANCES])
    return "\n".join([
        "ring cell device curves", f".include {header}",
        "vdd vdd 0 {vdd}", "vgate gate 0 0", "vout out 0 0", "vlatch out drain 0",
        "Nfollower vdd gate out 0 " + " ".join(follower),
        "Nlatch drain gate 0 0 " + " ".join(latch),
        ".control", "set noaskquit", f"save {saved}",
        f"dc vout {CURVE_NODE[0]:g} {CURVE_NODE[1]:g} {CURVE_STEP:g} "
        f"vgate {CURVE_GATE[0]:g} {CURVE_GATE[1]:g} {CURVE_STEP:g}",
        f"write curves.raw {saved}", ".endc", ".end"]) + "\n"


def device_curves(header, netlist, folder):
    """model.mro.Curves from one DC sweep of the follower and the latch."""
    library = phases.subcircuits(Path(netlist).read_text())
    spicerun.run(curves_deck(header, library), folder, "curves")
    plot = rawfile.last(Path(folder) / "curves.raw")
    gate = np.arange(CURVE_GATE[0], CURVE_GATE[1] + CURVE_STEP / 2, CURVE_STEP)
    node = np.arange(CURVE_NODE[0], CURVE_NODE[1] + CURVE_STEP / 2, CURVE_STEP)
    shape = (gate.size, node.size)
    follower = -np.real(plot["i(vdd)"])
    latch = np.real(plot["i(vlatch)"])
    if follower.size != gate.size * node.size or not np.all(np.isfinite(follower)) \
            or not np.all(np.isfinite(latch)):
        raise measure.MeasureError("the device curves are incomplete")
    capacitances = {name: np.real(plot[f"@nlatch[{name}]"]) for name in LATCH_CAPACITANCES}
    if any(values.size != follower.size or not np.all(np.isfinite(values))
           for values in capacitances.values()):
        raise measure.MeasureError("the latch's capacitances are incomplete")
    return mro.Curves(gate, node, follower.reshape(shape), latch.reshape(shape),
                      **{name: values.reshape(shape) for name, values in capacitances.items()})


def triode_deck(header, library, controls):
    """The triode PMOS of mro_cell alone with its gate at each vctrl, x and g
    swept over the grid."""
    lines = {words[0].lower(): words for words in element_lines(library, "mro_cell")}
    triode = lines[cell_devices(library)["triode"][0]][5:]
    low, high = CURVE_GATE
    deck = ["ring cell triode curves", f".include {header}",
            "vdd vdd 0 {vdd}", "vctl pg 0 0", "vx x 0 0", "vg g 0 0",
            "Ntriode x pg g vdd " + " ".join(triode),
            ".control", "set noaskquit"]
    for index, vctrl in enumerate(controls):
        deck += [f"alter vctl dc={vctrl:.5f}",
                 f"dc vx {low:g} {high:g} {CURVE_STEP:g} vg {low:g} {high:g} {CURVE_STEP:g}",
                 f"write triode{index}.raw i(vx)"]
    return "\n".join(deck + [".endc", ".end"]) + "\n"


def triode_curves(header, netlist, folder, controls):
    """{vctrl: model.mro.Triode} from one DC sweep of the triode PMOS at each
    vctrl."""
    library = phases.subcircuits(Path(netlist).read_text())
    controls = sorted(set(controls))
    spicerun.run(triode_deck(header, library, controls), folder, "triode", raw=False)
    grid = np.arange(CURVE_GATE[0], CURVE_GATE[1] + CURVE_STEP / 2, CURVE_STEP)
    found = {}
    for index, vctrl in enumerate(controls):
        current = -np.real(rawfile.last(Path(folder) / f"triode{index}.raw")["i(vx)"])
        if current.size != grid.size ** 2 or not np.all(np.isfinite(current)):
            raise measure.MeasureError(f"the triode curve at {vctrl:.4f} V is incomplete")
        found[vctrl] = mro.Triode(grid, current.reshape(grid.size, grid.size))
    return found


def points_deck(header, netlist, points, expressions, vdd):
    """The operating-point deck of one cell at the corner's supply, one case
    for each (band, vctrl)."""
    lines = ["ring cell operating points", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vctl vctrl 0 0.2",
             *[f"vbit{bit} b{bit} 0 0" for bit in range(BITS)],
             "Xbias iref vb vl vm vh vdd 0 bias",
             "Ncpd iref iref vdd vdd pmos_lvt nfin=4 l=20n",
             "Xcell out out out vb vctrl b0 b1 b2 b3 vdd 0 mro_cell",
             "Xbuf out out bo bob vdd 0 clkbuf",
             ".control", "set noaskquit"]
    for index, (band, vctrl) in enumerate(points):
        lines += [f"echo case p{index}", f"alter vctl dc={vctrl:.5f}"]
        lines += [f"alter vbit{bit} dc={vdd if band >> bit & 1 else 0:.5f}" for bit in range(BITS)]
        lines.append("op")
        for start in range(0, len(expressions), 8):
            lines.append("print " + " ".join(expressions[start:start + 8]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_inputs(header, netlist, folder, corner, points):
    """One cell's values at each (band, vctrl) at the corner's supply, the
    follower's and latch's curves and the triode's curve at each vctrl."""
    folder = Path(folder)
    points = sorted(set(points))
    library = phases.subcircuits(Path(netlist).read_text())
    wanted = probes(cell_devices(library), buffer_input(library))
    expressions = list(dict.fromkeys(wanted.values()))
    _, log = spicerun.run(points_deck(header, netlist, points, expressions, corner.vdd), folder,
                          "cellpoints", raw=False)
    found = parse_op(log, [f"p{index}" for index in range(len(points))], expressions)
    cells = {point: cell_values(found[f"p{index}"], wanted) for index, point in enumerate(points)}
    return (cells, device_curves(header, netlist, folder),
            triode_curves(header, netlist, folder, [vctrl for _, vctrl in points]))


def ring_model(header, netlist, folder, corner, points):
    """{(band, vctrl): model.mro.State} of the ring's periodic steady state
    at each point."""
    cells, curves, triodes = model_inputs(header, netlist, folder, corner, points)
    states = {}
    for (band, vctrl), cell in cells.items():
        try:
            states[(band, vctrl)] = mro.periodic_state(cell, curves, triodes[vctrl])
        except ValueError as error:
            raise measure.MeasureError(f"band {band} at {vctrl:.4f} V: {error}") from error
    return states


def measured_frequency(header, netlist, mro_level, folder, corner, band, vctrl,
                       stop_ns=STOP_NS):
    """One kicked ring run at the band and vctrl, as calibration runs them."""
    case = ("mro_lock", band, vctrl, corner.vdd)
    spicerun.run(bandplan.ring_deck(header, netlist, mro_level, [case], stop_ns), folder,
                 "mro_ring", raw=False)
    return bandplan.ring_frequency(Path(folder) / "mro_lock.raw", stop_ns)


def with_latch_fins(text, name, fins):
    """The netlist with the latch of mro_cell at another fin count."""
    block = re.search(r"(?ims)^\.subckt\s+mro_cell\b.*?^\.ends\b", text)
    if block is None:
        raise measure.MeasureError("no subcircuit mro_cell in the netlist")
    body, count = re.subn(rf"(?im)^({re.escape(name)}\s.*?\bnfin=)\S+", rf"\g<1>{fins}",
                          block.group(0))
    if count != 1:
        raise measure.MeasureError(f"{count} lines of mro_cell name the latch {name}")
    return text[:block.start()] + body + text[block.end():]


def ac_deck(header, netlist, mro_level, vctrl, band):
    """The ring at rest with its bias and buffers, a unit AC current into i."""
    lines = bandplan.ring_deck(header, netlist, mro_level, []).split("\n")
    body = [line for line in lines[:lines.index(".control")]
            if not line.startswith(("vctl", "vband", "iimb", ".ic"))]
    body[0] = "ring at rest, ac"
    body += [f"vctl vctrl 0 {vctrl:.5f}"]
    body += [f"vband{bit} b{bit} 0 {'{vdd}' if band >> bit & 1 else 0}" for bit in range(BITS)]
    body += ["iac 0 i dc 0 ac 1", ".control", "set noaskquit", "op",
             "write ringop.raw v(i) v(q) v(ib) v(qb)",
             f"ac dec {AC_POINTS} {AC_RANGE_HZ[0]:g} {AC_RANGE_HZ[1]:g}",
             "write ringac.raw v(i)", ".endc", ".end"]
    return "\n".join(body) + "\n"


def ac_check(header, netlist, mro_level, folder, corner, band, vctrl):
    """The model's impedance of a ring node against ngspice's .ac of the
    ring at rest: (largest magnitude error, largest phase error in degrees,
    frequency of the largest magnitude error)."""
    spicerun.prepare(folder, corner)
    cells, _, _, _ = operating_points(header, netlist, folder, corner, band, vctrl)
    spicerun.run(ac_deck(header, netlist, mro_level, vctrl, band), folder, "ringac", raw=False)
    rest = rawfile.last(Path(folder) / "ringop.raw")
    levels = [float(rest[f"v({node})"][0]) for node in ("i", "q", "ib", "qb")]
    if np.ptp(levels) > AC_REST_SPREAD:
        raise measure.MeasureError(f"the ring's operating point is not at rest: {levels}")
    plot = rawfile.last(Path(folder) / "ringac.raw")
    frequencies = np.real(plot["frequency"])
    simulated = plot["v(i)"]
    model = np.array([mro.node_impedance(cells["nominal"], 2j * np.pi * value)
                      for value in frequencies])
    magnitude = np.abs(model / simulated - 1)
    phase = np.abs(np.degrees(np.angle(model / simulated)))
    worst = int(np.argmax(magnitude))
    return float(magnitude[worst]), float(phase.max()), float(frequencies[worst])


def latch_study(header, netlist, corner, folder, band, vctrl, fin_counts):
    """Model against schematic with the latch at other fin counts, each on a
    copy of the netlist in its own folder. A weak latch swings little, so the
    ring there is nearly linear; the runs are longer, to let it grow."""
    text = Path(netlist).read_text()
    name = cell_devices(phases.subcircuits(text))["latch"][0]
    for fins in fin_counts:
        copy = Path(folder) / f"latch{fins}"
        copy.mkdir(parents=True, exist_ok=True)
        spicerun.prepare(copy, corner)
        copied = copy / "cells_latch.spice"
        copied.write_text(with_latch_fins(text, name, fins))
        cells, _, _, _ = operating_points(header, copied, copy, corner, band, vctrl)
        predicted, share = mro.loop_condition(cells["nominal"])
        pole_hz, growth = mro.growing_pole(cells["nominal"])
        measured = measured_frequency(header, copied, spicerun.upper_level(copy, "mro"), copy,
                                      corner, band, vctrl, STUDY_STOP_NS)
        print(f"latch {fins} fins: model {predicted / 1e9:.3f} GHz (share {share:.3f}, "
              f"start-up gain {mro.startup_gain(cells['nominal']):.3f}), schematic "
              f"{measured / 1e9:.3f} GHz, {100 * (predicted / measured - 1):+.1f} %, "
              f"growing pole at rest {pole_hz / 1e9:.3f} GHz at {growth * 1e-9:+.1f}/ns",
              file=sys.stderr)


def ring_study(header, netlist, mro_level, folder, corner, bands, controls):
    """The ring model against kicked schematic runs of the bands at each
    vctrl: {(band, vctrl): (schematic, model by step)} in Hz, the steps
    being the small-signal steady state, the fundamental alone, harmonics
    with the triode linear, and the whole balance. A run that gives no
    frequency (a band that does not start, or too few cycles) is left out."""
    folder = Path(folder)
    cases = [(f"study_b{band:02d}_{index}", band, vctrl, corner.vdd, bandplan.kick_stop_ns(band))
             for band in bands for index, vctrl in enumerate(controls)]
    bandplan.kicked_runs(header, netlist, mro_level, folder, cases, "study", bandplan.STEP_PS)
    measured = {}
    for name, band, vctrl, _, stop_ns in cases:
        try:
            measured[(band, vctrl)] = bandplan.ring_frequency(folder / f"{name}.raw", stop_ns)
        except measure.MeasureError as error:
            print(f"{name} left out: {error}", file=sys.stderr)
    if not measured:
        raise measure.MeasureError("no study run gave a frequency")
    cells, curves, triodes = model_inputs(header, netlist, folder, corner, measured)
    found = {}
    for point, cell in cells.items():
        steps = (mro.frequency(cell),
                 mro.periodic_state(cell, curves, orders=1).frequency,
                 mro.periodic_state(cell, curves).frequency,
                 mro.periodic_state(cell, curves, triodes[point[1]]).frequency)
        found[point] = (measured[point], steps)
    return found


# every other point of the curves goes into a test case
CASE_STRIDE = 2


def write_case(path, header, netlist, mro_level, folder, corner, band, vctrl):
    """A unit-test case of the ring model: one cell's values at (band,
    vctrl), its curves on a coarser grid, the model's frequency on the full
    grid and a kicked schematic run there."""
    cells, curves, triodes = model_inputs(header, netlist, folder, corner, [(band, vctrl)])
    cell = cells[(band, vctrl)]
    state = mro.periodic_state(cell, curves, triodes[vctrl])
    measured = measured_frequency(header, netlist, mro_level, folder, corner, band, vctrl)
    step = slice(None, None, CASE_STRIDE)

    def listed(values):
        values = np.asarray(values)
        values = values[step, step] if values.ndim == 2 else values[step]
        return np.vectorize(lambda value: float(f"{value:.6g}"))(values).tolist()

    case = {"corner": corner.name, "band": band, "vctrl": vctrl,
            "model_hz": state.frequency, "schematic_hz": measured,
            "amplitude_v": state.amplitude,
            "cell": {name: value for name, value in vars(cell).items()},
            "curves": {name: listed(getattr(curves, name)) for name in
                       ("gate", "node", "follower", "latch", "cgg", "cgd", "cdd", "cdg")},
            "triode": {"grid": listed(triodes[vctrl].grid),
                       "current": listed(triodes[vctrl].current)}}
    Path(path).write_text(json.dumps(case) + "\n")
    return state.frequency, measured


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def print_figures(found):
    print(f"mro_f_pred_ghz = {found['f_pred_hz'] / 1e9:.4f}")
    print(f"mro_f_meas_ghz = {found['f_meas_hz'] / 1e9:.4f}")
    print(f"mro_f_err_pct = {found['f_err_pct']:.2f}")
    print(f"mro_startup_gain = {found['startup_gain']:.4f}")
    print(f"mro_pushing_pred_pct = {found['pushing_pred_pct']:.4f}")


def mro_predictions(header, netlist, levels, folder, corner, band, vctrl, bias):
    """The model's frequency, start-up margin and pushing at a band and vctrl,
    and the ring's frequency there from a schematic run.

    levels holds the upper-level netlists with the ring's first; bias holds
    the taps from calibration (vb, vl, vm, vh). Frequencies are in Hz,
    pushing in %/% (signed)."""
    folder = Path(folder)
    started = children_cpu()
    cells, nodes, supplies, devices = operating_points(header, netlist, folder, corner,
                                                       band, vctrl)
    nominal = cells["nominal"]
    small, share = mro.loop_condition(nominal)
    state = mro.periodic_state(nominal, device_curves(header, netlist, folder),
                               triode_curves(header, netlist, folder, [vctrl])[vctrl])
    predicted = state.frequency
    pole_hz, growth = mro.growing_pole(nominal)
    step = (supplies["low"][0], supplies["high"][0])
    total = mro.pushing((cells["low"], cells["high"]), step)
    paths = {path: mro.pushing((cells[f"{path}_low"], cells[f"{path}_high"]), step)
             for path in ("cell", "bits", "bias")}
    paths["follower"] = mro.path_pushing(nominal, cells["cell_low"], cells["cell_high"], step,
                                         mro.FOLLOWER)
    paths["triode"] = mro.path_pushing(nominal, cells["cell_low"], cells["cell_high"], step,
                                       mro.TRIODE)
    measured = measured_frequency(header, netlist, levels[0], folder, corner, band, vctrl)
    vb = nodes["nominal"]["vb"]
    taps_vb = bias.get("vb", bias.get("xpll.vb"))
    return {"f_pred_hz": predicted, "f_meas_hz": measured,
            "f_err_pct": 100 * (predicted / measured - 1),
            "amplitude_v": state.amplitude, "level_v": state.level,
            "f_small_hz": small,
            "startup_gain": abs(mro.loop_gain(nominal, small)),
            "latch_share": share,
            "latch_lag_deg": float(np.degrees(np.angle(mro.latch_share(nominal, measured)))),
            "pole_hz": pole_hz, "growth_per_ns": growth * 1e-9,
            "latch_dc_gain": mro.latch_gain(nominal),
            "relative_latch": mro.relative_latch(nominal), "rv_ohm": mro.rv(nominal),
            "pushing_pred_pct": total, "pushing_paths": paths,
            "out_v": nodes["nominal"]["out"], "vb_v": vb,
            "vb_taps_mv": None if taps_vb is None else 1e3 * (vb - taps_vb),
            "fins": {role: fins for role, (_, fins) in devices.items() if fins},
            "cpu_s": children_cpu() - started}


def main():
    import pll

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a locked corner, outside signoff")
    parser.add_argument("--latch-fins", type=int, nargs="+",
                        help="model against schematic on copies with the latch at these fin "
                             "counts, at --band and --vctrl, in place of the lock point")
    parser.add_argument("--ac-check", action="store_true",
                        help="the model's node impedance against .ac of the ring at rest, at "
                             "--band and --vctrl")
    parser.add_argument("--study", type=int, nargs="+", metavar="BAND",
                        help="the ring model against kicked ring runs of these bands at each "
                             "--controls, or at the corner's vl, vm and vh")
    parser.add_argument("--controls", type=float, nargs="+", metavar="VCTRL")
    parser.add_argument("--temp", type=float, help="the corner at another temperature")
    parser.add_argument("--case", type=Path,
                        help="write a unit-test case of the ring model at --band and --vctrl")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    arguments = parser.parse_args()
    corner = spicerun.current_corner(arguments.corner)
    if arguments.temp is not None:
        corner = spicerun.Corner(corner.name, corner.process, corner.vdd, arguments.temp,
                                 corner.params)
    name = corner.name if arguments.temp is None else f"{corner.name}_{arguments.temp:g}c"
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "cellop" / name)
    header, netlist = spicerun.prepare(folder, corner)
    levels = [spicerun.upper_level(folder, level) for level in spicerun.LEVELS]

    if arguments.case:
        if arguments.band is None or arguments.vctrl is None:
            raise measure.MeasureError("a test case needs --band and --vctrl")
        predicted, measured = write_case(arguments.case, header, netlist, levels[0], folder,
                                         corner, arguments.band, arguments.vctrl)
        print(f"ring model {predicted / 1e9:.4f} GHz, schematic {measured / 1e9:.4f} GHz",
              file=sys.stderr)
        return
    if arguments.study:
        controls = arguments.controls
        if not controls:
            taps = bandplan.tap_voltages(header, netlist, levels[0], folder)
            controls = [taps[tap] for tap in ("vl", "vm", "vh")]
        found = ring_study(header, netlist, levels[0], folder, corner, arguments.study, controls)
        print("band vctrl schematic_ghz small_signal_pct fundamental_pct harmonics_pct model_pct "
              "model_ghz")
        for (band, vctrl), (measured, steps) in sorted(found.items()):
            errors = " ".join(f"{100 * (step / measured - 1):+.1f}" for step in steps)
            print(f"{band} {vctrl:.4f} {measured / 1e9:.4f} {errors} {steps[-1] / 1e9:.4f}")
        worst = max(abs(steps[-1] / measured - 1) for measured, steps in found.values())
        print(f"ring_study_err_pct = {100 * worst:.2f}")
        return

    if arguments.ac_check:
        if arguments.band is None or arguments.vctrl is None:
            raise measure.MeasureError("the check against .ac needs --band and --vctrl")
        magnitude, phase, where = ac_check(header, netlist, levels[0], folder / "ac", corner,
                                           arguments.band, arguments.vctrl)
        print(f"model against .ac of the ring: magnitude within {100 * magnitude:.2f} % "
              f"(largest at {where / 1e9:.3f} GHz), phase within {phase:.2f} deg", file=sys.stderr)
        print(f"mro_ac_magnitude_err_pct = {100 * magnitude:.3f}")
        print(f"mro_ac_phase_err_deg = {phase:.3f}")
        return
    if arguments.latch_fins:
        if arguments.band is None or arguments.vctrl is None:
            raise measure.MeasureError("the latch study needs --band and --vctrl")
        latch_study(header, netlist, corner, folder / "latch", arguments.band, arguments.vctrl,
                    arguments.latch_fins)
        return

    preset = pll.calibrate(header, netlist, levels[0], folder, corner)
    vctrl = pll.vctrl_for(preset, pll.DIVIDE * pll.REFERENCE_HZ)
    print(f"lock point: band {preset['band']}, vctrl {vctrl:.4f} V", file=sys.stderr)

    found = mro_predictions(header, netlist, levels, folder, corner, preset["band"], vctrl,
                            preset["taps"])
    print(f"cell: out {found['out_v']:.4f} V, vb {found['vb_v']:.4f} V "
          f"({found['vb_taps_mv']:+.2f} mV from the taps run), rv {found['rv_ohm']:.1f} ohm, "
          f"gm2/gm1 {found['relative_latch']:.3f}, latch gain at DC {found['latch_dc_gain']:.3f}",
          file=sys.stderr)
    print(f"harmonic balance: out {found['amplitude_v']:.3f} V about {found['level_v']:.3f} V; "
          f"small-signal steady state {found['f_small_hz'] / 1e9:.3f} GHz", file=sys.stderr)
    print(f"latch share of gm2 in steady state {found['latch_share']:.3f}, latch lag that would "
          f"put the model at the measured frequency {found['latch_lag_deg']:+.1f} deg", file=sys.stderr)
    print(f"growing pole at rest {found['pole_hz'] / 1e9:.3f} GHz, "
          f"{found['growth_per_ns']:+.2f}/ns", file=sys.stderr)
    for path, value in found["pushing_paths"].items():
        print(f"pushing through {path}: {value:+.4f} %/%", file=sys.stderr)
    print(f"predictions: {found['cpu_s']:.1f} CPU s", file=sys.stderr)
    print_figures(found)


if __name__ == "__main__":
    atexit.register(spicerun.report_cpu)
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"cellop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
