#!/usr/bin/env python3
"""Write the datasheet of the IP from the run records kept under doc/runs
and the project's own sources."""

import argparse
import csv
import fnmatch
import re
import sys
from pathlib import Path

from runrecord import RecordError, read_record
from wireload import (bench_of, check_conditions, compare, csv_table, heading, limit_text,
                      load_spec, margin, misses, number_text, source_kind, why_not_run, worst)

NOMINAL_RECORD = "doc/runs/signoff"
WIRELOAD_RECORD = "doc/runs/wireload"
POWER_RECORD = "doc/runs/power-tt"

PLOTS = [
    ("tuning.png", "Ring frequency against vctrl in each band, measured at the taps vl and vh "
                   "(oscillator bench, schematic transistors)."),
    ("lock.png", "A phase step in lock on the transistor loop against the model's response, "
                 "and the model's acquisition from reset release (loop bench, schematic "
                 "transistors, and the model)."),
    ("phase_noise.png", "Phase noise at the output by source at N = 16 "
                        "(model estimate from schematic block runs)."),
    ("phases_spread.png", "Quadrature error and duty cycle of the buffered outputs over the "
                          "mismatch seeds at each corner (phases bench, schematic transistors)."),
    ("layout.png", "The controller sauqpll_ctrl placed and routed by the stock OpenROAD flow "
                   "for ASAP7, as the flow's final report draws it (make flow, then make "
                   "layout-plot; routed layout of standard cells)."),
]

JITTER_SOURCES = [
    ("jitter_oscillator_ps", "ring, through 1 - H"),
    ("jitter_r1_ps", "R1"),
    ("jitter_pump_ps", "charge pump"),
    ("jitter_reference_ps", "reference floor (assumed)"),
    ("jitter_divider_ps", "divider floor (assumed)"),
    ("jitter_detector_ps", "detector floor (assumed)"),
    ("jitter_ps", "total"),
]

LOOP_FIGURES = [
    ("static_offset_ps", "static phase offset at the detector, ps"),
    ("ripple_tone_mv", "250 MHz tone on vctrl, mV"),
    ("spur_dbc", "reference spur estimate, dBc"),
]

BLOCKS = {
    "bias": "current reference, the ring supply vb and the calibration taps vl, vm and vh",
    "mro_cell, mro": "ring cell and the four-cell quadrature ring with its 4-bit band bank",
    "clkbuf": "buffer for one complementary pair, AC-coupled, driving the lanes",
    "div23, divider": "TSPC 2/3 cells and the divider chain, modulus 8 to 31",
    "prescaler": "gated divide-by-8 on Q for the controller's frequency count",
    "pfd": "tri-state phase detector with the lock-window sampler",
    "cp": "charge pump with a 7-bit binary current code",
    "loopfilter": "R1 of 8 kohm, C1 of 22 pF and C2 of 0.37 pF with the calibration switches",
    "clkload, cntload": "dummy loads that give every phase the same clock load",
    "sauqpll": "analog top",
}

ANALOG_PINS = {
    "ref": ("in", "reference clock, 250 MHz"),
    "out_i": ("out", "phase I, into 20 fF of lane wiring"),
    "out_q": ("out", "phase Q, 90 degrees after I"),
    "out_ib": ("out", "phase IB, the complement of I"),
    "out_qb": ("out", "phase QB, the complement of Q"),
    "fb": ("out", "divider output, the detector's feedback input"),
    "vdd": ("supply", "0.7 V nominal"),
    "vss": ("ground", ""),
}

DESIGN = """\
sauqpll is a quadrature clock PLL for the forwarded clock of a die-to-die link. It
multiplies a 250 MHz reference by N = 14 to 18 and delivers four phases (I, Q, IB and
QB) at 3.5 to 4.5 GHz, 4.0 GHz nominal, each into 20 fF of lane wiring. It is designed
on the ASAP7 predictive PDK with low-threshold FinFETs at 0.7 V, as SPICE netlists for
ngspice.

The oscillator is a source-follower multiloop quadrature ring of four cells, after
*Multi-Loop-Ring-Oscillator Design and Analysis for Sub-Micron CMOS* (Pankratz), Sections
4 and 7. The NMOS follower of each cell has its drain on the supply, so supply noise
reaches the phase only through the follower's output resistance. An NMOS latch across
each complementary pair gives the ring its gain, and an RC phase-shift network ahead of
each follower gate sets the frequency. vctrl tunes the ring through a triode PMOS in
parallel with the network's fixed resistor, and a 4-bit capacitor bank on each follower
gate selects the band.

The divider on I closes the loop through a tri-state phase detector, a charge pump and
the loop filter. A prescaler on Q lets the controller count the ring's frequency. The
controller sauqpll_ctrl runs from the reference. After reset it searches for the band at
the middle tap vm, brackets the target between the taps vl and vh, sets the pump code from
the gain that the bracket measures, releases the loop and declares lock after 32 clean
samples of the detector's lock_sample.
"""


class SourceError(RecordError):
    pass


# project sources

def source_text(path):
    if not path.is_file():
        raise SourceError(f"{path}: missing")
    return path.read_text()


def markdown_table(text, header, where):
    """Rows of the markdown table whose first line starts with header."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        if line.startswith(header):
            break
    else:
        raise SourceError(f"{where}: no table starting {header!r}")
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    if not rows:
        raise SourceError(f"{where}: the table starting {header!r} is empty")
    return rows


def check_blocks(readme, root):
    rows = markdown_table(readme, "| Block | File | Content |", "README.md, Block diagram")
    named = {row[0]: row[1] for row in rows}
    if set(named) != set(BLOCKS):
        raise SourceError(f"README.md's block table names {sorted(named)}, the datasheet "
                          f"describes {sorted(BLOCKS)}")
    for block, files in named.items():
        for name in files.split(", "):
            if not (root / name).is_file():
                raise SourceError(f"README.md's block table names {name}, which is missing")
    return [[block, named[block], BLOCKS[block]] for block in BLOCKS]


def subckt_pins(netlist, where):
    match = re.search(r"(?im)^\.subckt\s+sauqpll\s+((?:.*\n\+.*)*.*)$", netlist)
    if not match:
        raise SourceError(f"{where}: no .subckt sauqpll line")
    return re.sub(r"\n\+", " ", match[1]).split()


def rtl_ports(text, where):
    match = re.search(r"module\s+sauqpll_ctrl\s*#\s*\((.*?)\)\s*\((.*?)\);", text, re.S)
    if not match:
        raise SourceError(f"{where}: no module sauqpll_ctrl with a parameter and port list")
    ports = []
    for line in match[2].split(","):
        found = re.fullmatch(r"\s*(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*", line)
        if not found:
            raise SourceError(f"{where}: port declaration {line.strip()!r} is not "
                              "'input|output logic [N:0] name'")
        direction, top, name = found.groups()
        ports.append((name, "in" if direction == "input" else "out",
                      int(top) + 1 if top else 1))
    parameters = dict(re.findall(r"parameter\s+logic\s*(?:\[\d+:0\])?\s*(\w+)\s*=\s*\d+'d(\d+)",
                                 match[1]))
    return ports, {name: int(value) for name, value in parameters.items()}


def controller_ports(readme, rtl, where):
    rows = markdown_table(readme, "| Port | Direction | Width | Function |",
                          "README.md, Controller")
    described = {}
    for names, direction, widths, function in rows:
        names, widths = names.split(", "), widths.split(", ")
        if len(names) != len(widths):
            raise SourceError(f"README.md, Controller: port row {names} has widths {widths}")
        for name, width in zip(names, widths):
            described[name] = (direction, int(width), function)
    ports, _ = rtl_ports(rtl, where)
    table = []
    for name, direction, width in ports:
        if name not in described:
            raise SourceError(f"{where}: port {name} is not in README.md's port table")
        if described[name][:2] != (direction, width):
            raise SourceError(f"{where}: port {name} is {direction} [{width}], README.md "
                              f"says {described[name][0]} [{described[name][1]}]")
        table.append([name, direction, str(width), described[name][2]])
    extra = set(described) - {name for name, _, _ in ports}
    if extra:
        raise SourceError(f"README.md's port table names {sorted(extra)}, which {where} lacks")
    return table


def analog_pins(pins, controller, where):
    widths = {name: (direction, int(width), function)
              for name, direction, width, function in controller}
    table, seen = [], set()
    for pin in pins:
        bus = re.fullmatch(r"(\w+?)(\d+)", pin)
        if pin in ANALOG_PINS:
            direction, function = ANALOG_PINS[pin]
            table.append([pin, direction, "1", function])
        elif pin in widths and widths[pin][1] == 1:
            direction, _, function = widths[pin]
            table.append([pin, "out" if direction == "in" else "in", "1", function])
        elif bus and bus[1] in widths and widths[bus[1]][1] > 1:
            name = bus[1]
            if name in seen:
                continue
            seen.add(name)
            direction, width, function = widths[name]
            members = [f"{name}{bit}" for bit in range(width)]
            if [one for one in pins if re.fullmatch(rf"{name}\d+", one)] != members:
                raise SourceError(f"{where}: the bits of {name} are not {members[0]} to "
                                  f"{members[-1]} in order")
            table.append([f"{name}0 to {name}{width - 1}", "out" if direction == "in" else "in",
                          str(width), function])
        else:
            raise SourceError(f"{where}: pin {pin} is neither an analog pin the datasheet "
                              "describes nor a controller port")
    return table


def registers(readme, rtl, where):
    rows = markdown_table(readme, "| Address | Name | Bits | Reset | Access |",
                          "README.md, Registers")
    read = {int(address) for address in re.findall(r"4'd(\d+):\s*reg_rdata\s*<=", rtl)}
    writes = dict((int(address), variable) for address, variable in
                  re.findall(r"4'd(\d+):\s*(\w+)\s*<=\s*reg_wdata", rtl))
    slices = dict((int(address), bits) for address, bits in
                  re.findall(r"4'd(\d+):\s*\w+\s*<=\s*reg_wdata(\[\d+:\d+\])?", rtl))
    restart = {int(address) for address in
               re.findall(r"reg_addr\s*==\s*4'd(\d+)\s*&&\s*reg_wdata\[0\]", rtl)}
    _, parameters = rtl_ports(rtl, where)
    if not read or not writes or not restart:
        raise SourceError(f"{where}: no register read case, write case or start bit found")
    for address, name, bits, reset, access in rows:
        address = int(address)
        readable, writable = "read" in access, "write" in access
        if readable != (address in read):
            raise SourceError(f"{where}: register {name} at {address} is "
                              f"{'' if address in read else 'not '}read, README.md says {access}")
        if writable != (address in writes or address in restart):
            raise SourceError(f"{where}: register {name} at {address} is "
                              f"{'' if address in writes else 'not '}written, README.md says "
                              f"{access}")
        if address in writes:
            variable = writes[address]
            given = re.search(rf"\b{variable}\s*<=\s*(\w+)\s*;", rtl)
            if not given or given[1] not in parameters:
                raise SourceError(f"{where}: {variable} has no reset parameter")
            if parameters[given[1]] != int(reset, 0):
                raise SourceError(f"{where}: {name} resets to {parameters[given[1]]}, "
                                  f"README.md says {reset}")
            width = slices[address] or "[15:0]"
            if not bits.startswith(width):
                raise SourceError(f"{where}: {name} takes reg_wdata{width}, README.md says "
                                  f"{bits.split()[0]}")
    return rows


def status_codes(readme, rtl, where):
    rows = markdown_table(readme, "| STATUS[2:0] | State |", "README.md, Registers")
    states = [(row[0], row[1]) for row in rows if row[0]]
    errors = [(row[3], row[4]) for row in rows if len(row) > 4 and row[3]]
    for prefix, found in (("ST_", states), ("ERR_", errors)):
        codes = sorted(int(value) for value in re.findall(rf"localparam\s+logic\s*\[\d+:0\]\s*"
                                                          rf"{prefix}\w+\s*=\s*\d+'d(\d+)", rtl))
        if codes != sorted(int(code) for code, _ in found):
            raise SourceError(f"{where}: {prefix}* codes {codes} differ from README.md's "
                              f"{[code for code, _ in found]}")
    return states, errors


def pending_rows(path):
    found = {}
    for line in source_text(path).splitlines():
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise SourceError(f"{path}: line {line[:60]!r} has no reason")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            found[parts[2]] = first_sentence(reason.strip())
    return found


def first_sentence(text):
    sentence = re.split(r"(?<=[.)])\s+(?=[A-Z])", text, maxsplit=1)[0].rstrip()
    return sentence if sentence.endswith(".") else sentence + "."


def pending_reason(pending, name):
    for pattern, reason in pending.items():
        if fnmatch.fnmatchcase(name, pattern):
            return reason
    return None


# crossings

CASE = re.compile(r"(\w+?)_t(-?\d+)_v(\d+)_r([\d.]+)_c([\d.]+)")


def case_words(name, where):
    match = CASE.fullmatch(name)
    if not match:
        raise SourceError(f"{where}: case {name!r} is not DEVICES_tT_vMV_rR_cC")
    devices, temperature, supply, rscale, cscale = match.groups()
    return (f"{devices} devices, {temperature} C, {int(supply) / 1000:g} V, rscale {rscale}, "
            f"cscale {cscale}")


def crossings(path):
    where = path.name
    if not path.is_file():
        raise SourceError(f"{path}: missing")
    text = path.read_text()
    made = re.search(r"^The runs were made on (.+?)\.$", text, re.M)
    if not made:
        raise SourceError(f"{where}: no line 'The runs were made on ...'")
    reused = re.search(r"^(\d+) of the cases were taken from an earlier run", text, re.M)
    sections = list(re.finditer(r"^(\w+)\n-+\n", text, re.M))
    if not sections:
        raise SourceError(f"{where}: no bench section")
    benches = []
    for index, section in enumerate(sections):
        end = sections[index + 1].start() if index + 1 < len(sections) else len(text)
        body = text[section.end():end]
        bench = section[1]
        table = [line.strip() for line in body.splitlines() if line.startswith('   "')]
        if ".. csv-table::" not in body or not table:
            raise SourceError(f"{where}: section {bench} has no csv-table of cases")
        cases = list(csv.reader(table, skipinitialspace=True))
        if any(len(case) < 6 for case in cases):
            raise SourceError(f"{where}: a case of {bench} has fewer than six fields")
        failed_cases = [case for case in cases if all(value == "failed" for value in case[5:])]
        missed, failed = [], []
        for line in body.splitlines():
            item = re.fullmatch(r"- (\S+): (\w+), missed on the schematic: (.*?\)) at .*", line)
            if item:
                missed.append((case_words(item[1], where), item[2], item[3]))
                continue
            item = re.fullmatch(r"- (\S+): ([^,]*?)(?:; see .*)?", line)
            if item and "not measured" not in line:
                failed.append((case_words(item[1], where), item[2]))
        if len(failed) != len(failed_cases):
            raise SourceError(f"{where}: {len(failed_cases)} cases of {bench} read failed in "
                              f"the table, {len(failed)} are listed as failed runs")
        benches.append((bench, len(cases), missed, failed))
    return made[1], int(reused[1]) if reused else 0, benches


def crossings_text(paths, root):
    text = []
    for path, title in paths:
        made, reused, benches = crossings(root / path)
        for bench, count, missed, failed in benches:
            words = (f"In *Corner crossings*, section {bench}, the {title} bench was run at "
                     f"{count} crossings of process, supply, temperature and passives "
                     f"(schematic transistors, nominal wire load). The document was made on "
                     f"{made}")
            if reused:
                words += (f", and {reused} of its cases were taken from an earlier run rather "
                          "than run on that tree")
            words += "."
            if failed:
                words += f" {len(failed)} of the runs gave no figures:"
                text.append(words + "\n")
                text.append("\n".join(f"- {case}: {reason}" for case, reason in failed) + "\n")
            else:
                text.append(words + " Every run gave its figures.\n")
            if missed:
                text.append(f"Rows missed at the crossings of the {bench} bench, "
                            f"{len(missed)} in all:\n")
                text.append("\n".join(f"- {row} at {case}: {value}"
                                      for case, row, value in missed) + "\n")
            else:
                text.append(f"Every row of the {bench} bench was met at the crossings that "
                            "gave figures.\n")
    return text


# power by block

def power_blocks(folder):
    path = folder / "power.csv"
    if not path.is_file():
        return None
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["block", "mw"]:
        raise SourceError(f"{path}: header is not block,mw")
    blocks = []
    for line, fields in enumerate(rows[1:], start=2):
        if len(fields) != 2:
            raise SourceError(f"{path}:{line}: not two fields")
        try:
            blocks.append((fields[0], float(fields[1])))
        except ValueError:
            raise SourceError(f"{path}:{line}: {fields[1]!r} is not a number") from None
    total = [value for name, value in blocks if name == "total"]
    blocks = [(name, value) for name, value in blocks if name != "total"]
    if not blocks:
        raise SourceError(f"{path}: no block")
    whole = sum(value for _, value in blocks)
    if total and abs(total[0] - whole) > 1e-3 * max(1.0, whole):
        raise SourceError(f"{path}: the blocks add to {whole:.4f} mW, its total is {total[0]}")
    return blocks, whole


def power_run(folder):
    """Commit and command of the power record, whose run.txt is prose."""
    path = folder / "run.txt"
    if not path.is_file():
        return ""
    text = path.read_text()
    commit = re.search(r"(?im)^commit:\s*(\w+)", text)
    command = re.search(r"(?im)^command:\s*(.+?)\s*$", text)
    if not commit or not command:
        raise SourceError(f"{path}: no 'Commit:' or no 'Command:' line")
    return f", made on commit {commit[1]} with ``{command[1]}``"


# tables from the records

def corner_cells(spec, row, found):
    cells, margins, absent = [], [], []
    for corner in spec.corners:
        if corner not in spec.row_corners(row):
            cells.append("")
        elif corner not in found:
            cells.append("not run")
            absent.append(corner)
        else:
            value, text, _ = worst(row, found[corner])
            cells.append(text)
            distance = margin(row, value)
            if distance is not None:
                margins.append((distance, corner, text))
    return cells, margins, absent


def spec_section(spec, rows, nominal, pending):
    lines, not_met, not_run = [], [], []
    for row in rows:
        found = nominal.row_values(row["name"])
        cells, margins, absent = corner_cells(spec, row, found)
        least = min(margins) if margins else None
        reason = pending_reason(pending, row["name"])
        if absent and len(absent) == len(spec.row_corners(row)):
            status = "not run"
        elif least is not None and least[0] < 0:
            status = "missed"
        elif "min" not in row and "max" not in row:
            status = "recorded"
        else:
            status = "met"
        if absent and status != "not run":
            status += f", not run at {', '.join(absent)}"
        if reason:
            status += ", pending"
        least_text = f"{number_text(least[0])} ({least[1]})" if least else ""
        lines.append([row["name"], limit_text(row), *cells, least_text,
                      f"{bench_of(row)} bench, {source_kind(row)}", status])
        unit = f" {row['unit']}" if row.get("unit") else ""
        for distance, corner, text in margins:
            if distance < 0:
                not_met.append(f"{row['name']}{' (stretch)' if row.get('stretch') else ''} at "
                               f"{corner}: {text}{unit} against {limit_text(row)}, margin "
                               f"{number_text(distance)}" + (f". Pending: {reason}" if reason
                                                             else ""))
        if absent:
            not_run.append(f"{row['name']} at {', '.join(absent)}"
                           + (f". Pending: {reason}" if reason else ""))
    return lines, not_met, not_run


def wireload_section(spec, nominal, doubled):
    lines, left_out, missing = compare(spec, nominal, doubled)
    by_row = {}
    for line in lines:
        by_row.setdefault(line.row["name"], (line.row, {}))[1][line.corner] = line
    table = []
    for name, (row, corners) in by_row.items():
        cells = []
        for corner in spec.corners:
            line = corners.get(corner)
            if line is None:
                cells.append("")
                continue
            pair = []
            for found in (line.nominal, line.doubled):
                distance = None if found is None else margin(row, found[0])
                pair.append("not run" if found is None else
                            found[1] if distance is None else number_text(distance))
            cells.append(" / ".join(pair))
        table.append([name, source_kind(row), *cells])
    return table, misses(lines), left_out, missing


def figure_table(spec, record, bench, names):
    table, missing = [], []
    for name, label in names:
        cells = [label]
        for corner in spec.corners:
            value = record.figure(bench, corner, name, spec.corners)
            if value is None:
                missing.append(f"{bench}.{name} at {corner}")
            cells.append("not run" if value is None else value)
        table.append(cells)
    return table, missing


def runs_table(records):
    return csv_table(["Record", "Commit", "Command", "Machine", "Verdict"],
                     [[label, record.run["commit"], record.run["command"], record.run["machine"],
                       record.run.get("verdict", "")] for label, record in records])


# the document

def document(root, out, nominal, doubled, nominal_name, doubled_name):
    spec = load_spec(root)
    readme = source_text(root / "README.md")
    rtl = source_text(root / "rtl" / "sauqpll_ctrl.sv")
    netlist = source_text(root / "spice" / "sauqpll.sp")
    blocks = check_blocks(readme, root)
    controller = controller_ports(readme, rtl, "rtl/sauqpll_ctrl.sv")
    pins = analog_pins(subckt_pins(netlist, "spice/sauqpll.sp"), controller, "spice/sauqpll.sp")
    register_rows = registers(readme, rtl, "rtl/sauqpll_ctrl.sv")
    states, errors = status_codes(readme, rtl, "rtl/sauqpll_ctrl.sv")
    pending = pending_rows(root / "signoff" / "pending")
    check_conditions(nominal, "")
    check_conditions(doubled, "wscale=2.0")

    text = [heading("sauqpll datasheet", "="),
            ".. generated by benches/datasheet.py; edit the generator, not this file\n",
            f"This file is generated by ``benches/datasheet.py`` from the run records "
            f"``{nominal_name}`` and ``{doubled_name}``.\n",
            heading("Design", "-"), DESIGN,
            csv_table(["Block", "Schematic", "Content"], blocks),
            "No analog block is drawn on ASAP7, so no figure of this datasheet is extracted "
            "from a layout. Each figure comes from schematic transistor runs in ngspice, from "
            "the phase-domain model built on those runs, or from RTL simulation of the "
            "controller in Icarus, and each table says which. Only the controller's timing "
            "rows come from a routed layout, that of its standard cells.\n"]

    # conditions
    text.append(heading("Operating conditions", "-"))
    text.append(f"The specification holds at the {len(spec.corners)} corners below. rscale "
                "and cscale scale every resistor and capacitor of the blocks, and wscale "
                "scales the wire load of each local net.\n")
    corners = []
    for name in spec.corners:
        corner = spec.corner_params[name]
        params = corner.get("params", {})
        corners.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                        f"{params.get('rscale', 1):g}", f"{params.get('cscale', 1):g}",
                        f"{params.get('wscale', 1):g}"])
    text.append(csv_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "rscale",
                           "cscale", "wscale"], corners))

    # pins and registers
    text.append(heading("Pins", "-"))
    text.append("The analog top ``sauqpll`` (spice/sauqpll.sp) has the pins below. Its codes "
                "and count outputs connect to the controller's ports of the same name.\n")
    text.append(csv_table(["Pin", "Direction", "Width", "Function"], pins))
    text.append("The controller ``sauqpll_ctrl`` (rtl/sauqpll_ctrl.sv) has these ports.\n")
    text.append(csv_table(["Port", "Direction", "Width", "Function"], controller))
    text.append(heading("Registers", "-"))
    text.append("reg_rdata holds the register that reg_addr named at the previous clock "
                "edge, and unused addresses read 0. Writes to read-only registers are "
                "ignored. Only rst_n clears the registers.\n")
    text.append(csv_table(["Address", "Name", "Bits", "Reset", "Access"], register_rows))
    text.append("STATUS[2:0] gives the state and STATUS[5:4] the error code.\n")
    text.append(csv_table(["STATUS[2:0]", "State"], states))
    text.append(csv_table(["STATUS[5:4]", "Error"], errors))

    # specification
    text.append(heading("Specification", "-"))
    text.append(f"The first table holds the rows of the specification, the second the "
                f"project's own rows. Every figure is from the run {nominal.label}, made on "
                f"{nominal.describe()}. A corner cell gives the value nearest the bound where "
                "the run printed several, a blank cell is a corner that the row does not name, "
                "and the least margin is the distance to the nearer bound in the row's unit, "
                "negative where the row is missed. Stretch rows are marked in their limit and "
                "gate nothing. The source gives the bench and whether the figure comes from "
                "the model, the schematic or RTL.\n")
    header = ["Row", "Limit", *spec.corners, "Least margin", "Source", "Status"]
    not_met, not_run = [], []
    for origin in ("specification", "own"):
        lines, missed, absent = spec_section(
            spec, [row for row in spec.rows if row["origin"] == origin], nominal, pending)
        text.append(csv_table(header, lines))
        not_met += missed
        not_run += absent
    text.append("Rows not met:\n")
    text.append("\n".join(f"- {item}" for item in not_met) + "\n" if not_met
                else "Every row with a figure is met.\n")
    if not_run:
        text.append("Rows without a figure in the run:\n")
        text.append("\n".join(f"- {item}" for item in not_run) + "\n")
    standing = [(row["name"], pending_reason(pending, row["name"])) for row in spec.rows]
    standing = [(name, reason) for name, reason in standing if reason]
    if standing:
        text.append("Rows that stand pending, with the first sentence of their reason:\n")
        text.append("\n".join(f"- {name}: {reason}" for name, reason in standing) + "\n")

    # doubled wire load
    table, doubled_misses, left_out, missing = wireload_section(spec, nominal, doubled)
    text.append(heading("Doubled wire load", "-"))
    text.append(f"The run {doubled.label}, made on {doubled.describe()}, repeats every "
                "transistor bench with the wire load of each local net doubled (wscale = 2). "
                "Each cell gives the margin at wscale 1 and at wscale 2 in the row's unit, or "
                "for a row with no bound its two values. The figures behind the margins are in "
                "*Doubled wire load*.\n")
    text.append(csv_table(["Row", "Source", *spec.corners], table))
    if doubled_misses:
        text.append("Rows missed at wscale 2:\n")
        text.append("\n".join(f"- {item}" for item in doubled_misses) + "\n")
    else:
        text.append("Every row that the doubled run holds is met at wscale 2.\n")
    if left_out:
        reasons = {}
        for row in left_out:
            reasons.setdefault(why_not_run(spec, row, doubled), []).append(row["name"])
        text.append("Rows not run at wscale 2:\n")
        text.append("\n".join(f"- {', '.join(names)}: {reason}"
                              for reason, names in reasons.items()) + "\n")

    # power
    text.append(heading("Power", "-"))
    power, power_missing = figure_table(spec, nominal, "loop", [("power_mw", "wscale 1")])
    power_two, two_missing = figure_table(spec, doubled, "loop", [("power_mw", "wscale 2")])
    missing += power_missing + [f"{item} in {doubled.label}" for item in two_missing]
    text.append("The locked loop's supply power in mW, buffers, dummy loads and lane wiring "
                "included and the bench's reference driver left out (loop bench, schematic "
                "transistors).\n")
    text.append(csv_table(["Wire load", *spec.corners], power + power_two))
    blocks_found = power_blocks(root / POWER_RECORD)
    if blocks_found is None:
        text.append("Power by block was not run: there is no power record "
                    f"({POWER_RECORD}/power.csv).\n")
    else:
        shares, whole = blocks_found
        text.append(f"Power by block at tt in mW, from one transistor run of the locked loop "
                    f"(power bench, schematic transistors){power_run(root / POWER_RECORD)}.\n")
        text.append(csv_table(["Block", "Power (mW)", "Share (%)"],
                              [[name, f"{value:.4g}", f"{100 * value / whole:.1f}"]
                               for name, value in shares] + [["total", f"{whole:.4g}", "100"]]))

    # loop figures
    text.append(heading("Loop in lock", "-"))
    text.append("The loop bench records these figures over the last 32 reference cycles of "
                "the locked transistor loop at N = 16, and no row gates them. The spur is "
                "estimated from the 250 MHz tone on vctrl by narrow-band FM, so it is an upper "
                "estimate (loop bench, schematic transistors).\n")
    loop, loop_missing = figure_table(spec, nominal, "loop", LOOP_FIGURES)
    missing += loop_missing
    text.append(csv_table(["Figure", *spec.corners], loop))

    # jitter
    text.append(heading("Jitter budget", "-"))
    text.append("Random jitter from 100 kHz to 100 MHz at N = 16 through the closed loop, by "
                "source, in ps rms. The sources add in power to the total. The reference, "
                "divider and detector floors are assumed levels, not simulated (model bench, "
                "model estimate from schematic block runs).\n")
    jitter, jitter_missing = figure_table(spec, nominal, "model", JITTER_SOURCES)
    missing += jitter_missing
    text.append(csv_table(["Source", *spec.corners], jitter))

    # crossings
    text.append(heading("Crossings", "-"))
    text.append("Outside the corners above, the short benches were run at the crossings of "
                "process, supply, temperature and passives. These runs are recorded and gate "
                "nothing.\n")
    text += crossings_text([("doc/crossings.rst", "oscillator"),
                            ("doc/crossings_bias.rst", "bias")], root)

    # plots
    text.append(heading("Plots", "-"))
    absent = []
    for name, caption in PLOTS:
        image = root / "doc" / name
        if not image.is_file():
            absent.append(name)
            continue
        # the datasheet is read from doc/, beside its plots, wherever it was written
        text.append(f".. figure:: {name}\n\n   {caption}\n")
    if absent:
        text.append(f"These plots are absent from doc/ and are not shown: "
                    f"{', '.join(absent)}.\n")

    # runs
    text.append(heading("Runs", "-"))
    text.append(runs_table([(nominal.label, nominal), (doubled.label, doubled)]))
    return "\n".join(text), missing


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--nominal", default=NOMINAL_RECORD, help="run record at wscale 1")
    parser.add_argument("--wireload", default=WIRELOAD_RECORD, help="run record at wscale 2")
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root")
    arguments = parser.parse_args(argv)
    root = arguments.root.resolve()
    try:
        nominal = read_record(root / arguments.nominal)
        doubled = read_record(root / arguments.wireload)
        text, missing = document(root, arguments.out.resolve(), nominal, doubled,
                                 arguments.nominal, arguments.wireload)
    except RecordError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    if missing:
        print(f"datasheet: {len(missing)} figures are not in the records, first "
              f"{missing[0]}; {arguments.out} reads not run there", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
