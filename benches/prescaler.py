#!/usr/bin/env python3
import argparse
import atexit
import itertools
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

# 10 % above the top of the 3.5 to 4.5 GHz range
INPUT_HZ = 4.95e9
LANE_FF = 20.0
# the divider bench's step at the same input, and its retries
STEP = 4.5e-12
RETRY_SCALES = (1.0, 0.7, 0.5)
RAMP = 100e-12
EDGE = 20e-12

# two copies on one taper; the counts leave complementary residues (5 and 2),
# so every bit parks both high and low
COUNTS = {"a": 8 * 3 + 5, "b": 8 * 2 + 2}
CLEAR_CYCLES = 4
# the gate opens and closes on sine rising crossings, which are clk falling
# edges after the taper's three inversions, so it is sampled half a cycle later
OPEN_CYCLE = 6
PARK = 200e-9
# the count is read twice: a few cycles after the gate closes, and at the end
SETTLE_CYCLES = 3
LEVEL_MARGIN = 0.2

# decoding run: one copy, a clear, k gated edges and a read in each frame. The
# gate opens as the clear is released, half a cycle before its first sample.
DECODE_COUNTS = tuple(range(24))
DECODE_TAG = "d"
FRAME_CLEAR_CYCLES = 1


def stop_time(period):
    return (OPEN_CYCLE + max(COUNTS.values()) + SETTLE_CYCLES) * period + PARK


def gate_times(count, period):
    return OPEN_CYCLE * period, (OPEN_CYCLE + count) * period


def frames(period, counts=DECODE_COUNTS):
    """(count, clear asserted, clear released and gate opened, gate closed,
    read) of every decoding frame. The first clear also covers the supply ramp."""
    schedule = []
    cycle = 0
    for index, count in enumerate(counts):
        released = cycle + (CLEAR_CYCLES if index == 0 else FRAME_CLEAR_CYCLES)
        closed = released + count
        read = closed + SETTLE_CYCLES
        schedule.append((count,) + tuple(value * period
                                         for value in (cycle, released, closed, read)))
        cycle = read
    return schedule


def decode_stop(period, counts=DECODE_COUNTS):
    return frames(period, counts)[-1][-1] + period


def pulse(name, node, points):
    wave = " ".join(f"{time:.6e} {value:.4f}" for time, value in points)
    return [f"v{name} {node} 0 PWL({wave})"]


def taper():
    """The clock buffer's output stage into its lane, as the divider bench has it."""
    return ["Ncp c src vdd vdd pmos_lvt nfin=4 l=20n",
            "Ncn c src 0 0 nmos_lvt nfin=4 l=20n",
            "Cwc c 0 {0.15f*wscale}",
            "Ndp d c vdd vdd pmos_lvt nfin=9 l=20n",
            "Ndn d c 0 0 nmos_lvt nfin=8 l=20n",
            "Cwd d 0 {0.15f*wscale}",
            "Nop clk d vdd vdd pmos_lvt nfin=28 l=20n",
            "Non clk d 0 0 nmos_lvt nfin=24 l=20n",
            f"Clane clk 0 {LANE_FF}f"]


def vectors(tag):
    return [f"v(gate{tag})", f"v(cnt_clk{tag})",
            f"v(lsb0{tag})", f"v(lsb1{tag})", f"v(lsb2{tag})", f"v(x{tag}.hold)"]


def pin_nets(tag):
    return f"clk gate{tag} clr cnt_clk{tag} lsb0{tag} lsb1{tag} lsb2{tag} vdd 0"


def deck(header, netlist, vdd, frequency, step=STEP, flat=None):
    """flat, when given, maps each copy's tag to its flattened device lines."""
    period = 1 / frequency
    lines = [f"prescaler bench at {frequency / 1e9:.3f} GHz", f".include {header}",
             f".include {netlist}",
             f"vdd vdd 0 PWL(0 0 {RAMP:.3e} {{vdd}})",
             f"vsrc src 0 SIN({vdd / 2:.4f} {vdd / 2:.4f} {frequency:.6e})"]

    # clear while parked, released well before the gate opens
    clear_end = CLEAR_CYCLES * period
    lines += pulse("clr", "clr", [(0, vdd), (clear_end, vdd), (clear_end + EDGE, 0)])
    lines += taper()

    for tag, count in COUNTS.items():
        opened, closed = gate_times(count, period)
        lines += pulse(f"gate{tag}", f"gate{tag}",
                       [(0, 0), (opened, 0), (opened + EDGE, vdd), (closed, vdd), (closed + EDGE, 0)])
        lines += copy_lines(tag, flat)

    saved = "v(clk) " + " ".join(vector for tag in COUNTS for vector in vectors(tag))
    lines += [".control",
              f"tran {step:.3e} {stop_time(period):.6e} 0 {step:.3e} uic",
              f"write prescaler.raw {saved}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def copy_lines(tag, flat=None):
    lines = [f"X{tag} {pin_nets(tag)} prescaler"] if flat is None else list(flat[tag])
    # the controller's input on every output
    for pin in ("cnt_clk", "lsb0", "lsb1", "lsb2"):
        lines.append(f"Cin{pin}{tag} {pin}{tag} 0 0.5f")
    return lines


def decode_deck(header, netlist, vdd, frequency, step=STEP, flat=None):
    period = 1 / frequency
    schedule = frames(period)
    tag = DECODE_TAG
    lines = [f"prescaler decoding at {frequency / 1e9:.3f} GHz", f".include {header}",
             f".include {netlist}",
             f"vdd vdd 0 PWL(0 0 {RAMP:.3e} {{vdd}})",
             f"vsrc src 0 SIN({vdd / 2:.4f} {vdd / 2:.4f} {frequency:.6e})"]

    # a clear in every frame, the first one from the start
    clear, gate = [(0, vdd)], [(0, 0)]
    for index, (count, asserted, released, closed, _) in enumerate(schedule):
        if index:
            clear += [(asserted, 0), (asserted + EDGE, vdd)]
        clear += [(released, vdd), (released + EDGE, 0)]
        if count:
            gate += [(released, 0), (released + EDGE, vdd), (closed, vdd), (closed + EDGE, 0)]
    lines += pulse("clr", "clr", clear)
    lines += pulse(f"gate{tag}", f"gate{tag}", gate)
    lines += taper()
    lines += copy_lines(tag, flat)

    saved = "v(clk) " + " ".join(vectors(tag)[:-1])
    lines += [".control",
              f"tran {step:.3e} {decode_stop(period):.6e} 0 {step:.3e} uic",
              f"write decode.raw {saved}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flat_copies(netlist, seed, tags=tuple(COUNTS)):
    """Each copy flattened with its own threshold offsets from one seeded generator."""
    import phases
    library = phases.subcircuits(Path(netlist).read_text())
    if "prescaler" not in library:
        raise measure.MeasureError("no prescaler in the netlist")
    ports, body = library["prescaler"]
    generator = np.random.default_rng(seed)
    offsets = (generator.standard_normal() for _ in itertools.count())
    flat = {}
    for tag in tags:
        pins = dict(zip(ports, pin_nets(tag).split()))

        def nets(node, pins=pins, tag=tag):
            node = node.lower()
            if node in ("0", "gnd"):
                return "0"
            return pins.get(node, f"x{tag}.{node}")
        flat[tag] = phases.flatten(body, library, f"x{tag}", nets, offsets)
    return flat


def run(build, folder, name):
    """build gives the deck at a step; a run that stops on the time step goes again smaller."""
    for scale in RETRY_SCALES:
        try:
            raw, _ = spicerun.run(build(STEP * scale), folder, name)
            return raw
        except spicerun.SimulationError as error:
            if "timestep too small" not in str(error).lower() or scale == RETRY_SCALES[-1]:
                raise
            print(f"{name}: timestep too small at {scale:.2f} of the step", file=sys.stderr)


def bit(value, vdd):
    """Logic level of a settled output; a level between the margins is no bit."""
    if value > (1 - LEVEL_MARGIN) * vdd:
        return 1
    if value < LEVEL_MARGIN * vdd:
        return 0
    raise measure.MeasureError(f"output at {value:.3f} V is no logic level")


def decode(wrap_edges, lsb_levels, vdd, start, at):
    """The count read at `at`: eight times the cnt_clk rising edges after
    `start` up to `at`, plus the three count bits (lsb0 first) at `at`."""
    if at <= start:
        raise measure.MeasureError("the read must follow the start of the count")
    if len(lsb_levels) != 3:
        raise measure.MeasureError("three count bits are needed")
    wrap_edges = np.asarray(wrap_edges, dtype=float)
    wraps = int(np.count_nonzero((wrap_edges > start) & (wrap_edges <= at)))
    bits = [bit(level, vdd) for level in lsb_levels]
    return 8 * wraps + bits[0] + 2 * bits[1] + 4 * bits[2]


def level_at(time, signal, at):
    if at < time[0] or at > time[-1]:
        raise measure.MeasureError(f"no sample at {at * 1e9:.3f} ns")
    return float(np.interp(at, time, signal))


def measure_copy(plot, tag, count, vdd, period):
    """Count errors of the two reads, cnt_clk edges while parked and the lowest
    level of the gate flop's output (as a share of vdd) while parked."""
    time = plot["time"]
    stop = stop_time(period)
    if time[-1] < 0.999 * stop:
        raise measure.MeasureError(f"run ends at {time[-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")
    clear_end = CLEAR_CYCLES * period
    opened, closed = gate_times(count, period)

    # the gate must be high at exactly `count` rising clk edges
    clock_edges = measure.crossings(time, plot["v(clk)"], vdd / 2)
    gate = plot[f"v(gate{tag})"]
    sampled = int(np.count_nonzero(np.interp(clock_edges, time, gate) > vdd / 2))
    if sampled != count:
        raise measure.MeasureError(f"copy {tag}: the gate is high at {sampled} clk edges, "
                                   f"not {count}")

    wrap_edges = measure.crossings(time, plot[f"v(cnt_clk{tag})"], vdd / 2)
    parked = closed + SETTLE_CYCLES * period
    reads = {}
    errors = 0
    for name, at in (("closed", parked), ("end", time[-1])):
        levels = [level_at(time, plot[f"v(lsb{index}{tag})"], at) for index in range(3)]
        try:
            reads[name] = decode(wrap_edges, levels, vdd, clear_end, at)
        except measure.MeasureError as error:
            reads[name] = str(error)
        errors += reads[name] != count

    edges = int(np.count_nonzero(wrap_edges > parked))
    keep = time >= parked
    lowest = float(np.min(plot[f"v(x{tag}.hold)"][keep])) / vdd
    return errors, edges, lowest, reads


def measure_run(raw, vdd, frequency):
    plot = rawfile.last(raw)
    period = 1 / frequency
    return {tag: measure_copy(plot, tag, count, vdd, period) for tag, count in COUNTS.items()}


def measure_decode(raw, vdd, frequency):
    """Decoding errors over the frames, and each frame's read (a count, or
    the reason that it is none)."""
    plot = rawfile.last(raw)
    period = 1 / frequency
    time = plot["time"]
    stop = decode_stop(period)
    if time[-1] < 0.999 * stop:
        raise measure.MeasureError(f"decoding run ends at {time[-1] * 1e9:.3f} ns, "
                                   f"short of {stop * 1e9:.3f} ns")
    tag = DECODE_TAG
    clock_edges = measure.crossings(time, plot["v(clk)"], vdd / 2)
    gated = np.interp(clock_edges, time, plot[f"v(gate{tag})"]) > vdd / 2
    wrap_edges = measure.crossings(time, plot[f"v(cnt_clk{tag})"], vdd / 2)

    errors, reads = 0, []
    for count, _, released, _, read in frames(period):
        inside = (clock_edges > released) & (clock_edges <= read)
        sampled = int(np.count_nonzero(gated & inside))
        if sampled != count:
            raise measure.MeasureError(f"frame of {count}: the gate is high at {sampled} "
                                       f"clk edges")
        levels = [level_at(time, plot[f"v(lsb{index}{tag})"], read) for index in range(3)]
        try:
            reads.append(decode(wrap_edges, levels, vdd, released, read))
        except measure.MeasureError as error:
            reads.append(str(error))
        errors += reads[-1] != count
    return errors, reads


def summary(results):
    """Count errors and parked edges over the copies, and the lowest gate flop output."""
    return (sum(result[0] for result in results.values()),
            sum(result[1] for result in results.values()),
            min(result[2] for result in results.values()))


def main():
    global PARK
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of the locked table, outside signoff")
    parser.add_argument("--input-ghz", type=float, default=INPUT_HZ / 1e9)
    parser.add_argument("--park-ns", type=float, default=PARK * 1e9,
                        help="a shorter park for speed runs by hand")
    parser.add_argument("--seed", type=int, help="threshold mismatch on every device, "
                        "for runs by hand")
    arguments = parser.parse_args()

    PARK = arguments.park_ns * 1e-9
    corner = spicerun.current_corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/prescaler/{corner.name}")
    header, netlist = spicerun.prepare(folder, corner, cells=["prescaler"])
    frequency = arguments.input_ghz * 1e9
    flat = None if arguments.seed is None else flat_copies(netlist, arguments.seed)

    started = clock.time()
    raw = run(lambda step: deck(header, netlist, corner.vdd, frequency, step, flat),
              folder, "prescaler")
    results = measure_run(raw, corner.vdd, frequency)
    for tag, (errors, edges, lowest, reads) in results.items():
        print(f"copy {tag}, count {COUNTS[tag]}: read {reads['closed']} after the gate closes, "
              f"{reads['end']} after the park; {edges} cnt_clk edges parked, "
              f"gate flop output down to {lowest:.3f} of vdd", file=sys.stderr)
    print(f"run {clock.time() - started:.1f} s", file=sys.stderr)

    started = clock.time()
    flat = None if arguments.seed is None else flat_copies(netlist, arguments.seed, [DECODE_TAG])
    raw = run(lambda step: decode_deck(header, netlist, corner.vdd, frequency, step, flat),
              folder, "decode")
    decode_errors, reads = measure_decode(raw, corner.vdd, frequency)
    print("decoded after k edges, k = 0 to 23: " + " ".join(map(str, reads)), file=sys.stderr)
    print(f"decoding run {clock.time() - started:.1f} s", file=sys.stderr)

    errors, edges, lowest = summary(results)
    print(f"count_errors = {errors}")
    print(f"parked_edges = {edges}")
    print(f"gate_parked_low_vdd = {lowest:.4f}")
    print(f"decode_errors = {decode_errors}")


if __name__ == "__main__":
    atexit.register(spicerun.report_cpu)
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"prescaler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
