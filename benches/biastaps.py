#!/usr/bin/env python3
import atexit
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import phases
import rawfile
import spicerun

RAMP = 1e-6
SLOW_RAMP = 100e-6
SETTLE = 1e-6
REFERENCE_PERIOD = 4e-9
# the slow ramp first runs at this largest step, and again at the 1 ns of the
# fast ramp only where the reference is not up by the end of the ramp
SLOW_RAMP_STEP = 20e-9
VSD_VTP = 0.05
IVTP = 800e-9
RING_STOP = 20e-9
RING_FROM = 3e-9
RING_STEP = 2e-12
LANE_LOAD = 20e-15
SUPPLY_STEP = 0.01
SEEDS = tuple(range(1, 21))
VL_FLOOR = 0.15
VH_CEILING = 0.45
VH_OVERDRIVE = 0.1
SEED_VCTRL = 0.3
SEED_OUTPUTS = ("vb", "vl", "vm", "vh")
SHUNT = "@n.x1.nmsh"
TAP_SHUNT = "@n.x1.nmshs"
FEED = "@n.x1.nmfeed"
TAP_FEED = "@n.x1.nmfeeds"
# the bias has no ready output yet, so its ready time is the settling of the
# taps within READY_TAP_V and of iref within READY_IREF; once the block has
# its rdy port this names the node, whose last rise through vdd/2 is taken
READY_PROBE = None
READY_TAP_V = 1e-3
READY_IREF = 0.01
STARTUP_TAPS = ("vl", "vm", "vh")


def deck(header, netlist, body, control):
    # a flat deck brings its own devices and includes no cells
    cells = [f".include {netlist}"] if netlist else []
    return "\n".join([".title biastaps", f".include {header}"] + cells
                      + [body, ".control", control, ".endc", ".end", ""])


# charge-pump diode as the iref load, taps and vb unloaded apart from the filter side
LOADED = """vdd vdd 0 {vdd}
Nload pd pd vdd vdd pmos_lvt nfin=4 l=20n
vir pd iref 0
X1 iref vb vl vm vh vdd 0 bias
"""


def supply_slope(vdd, vb):
    """dvb/dvdd from three points at vdd (1 - STEP), vdd and vdd (1 + STEP)."""
    vdd = np.asarray(vdd, dtype=float)
    vb = np.asarray(vb, dtype=float)
    if vdd.shape != (3,) or vb.shape != (3,) or not np.all(np.isfinite(vb)):
        raise rawfile.RawFileError("supply sweep needs three finite points")
    if not vdd[0] < vdd[1] < vdd[2]:
        raise rawfile.RawFileError("supply sweep is not ascending")
    return float((vb[2] - vb[0]) / (vdd[2] - vdd[0]))


def operating_point(header, netlist, folder, vdd):
    # shunt currents from the devices' own operating-point values
    low, high = vdd * (1 - SUPPLY_STEP), vdd * (1 + SUPPLY_STEP)
    step = vdd * SUPPLY_STEP
    control = ("op\n"
               "write biasop.raw v(vb) v(vl) v(vm) v(vh) v(iref) i(vir) v(vdd)\n"
               f"let shunt = {SHUNT}[ids]\nlet tapshunt = {TAP_SHUNT}[ids]\n"
               f"let feed = {FEED}[ids]\nlet tapfeed = {TAP_FEED}[ids]\n"
               "print shunt tapshunt feed tapfeed\n"
               f"dc vdd {low:.6f} {high + step / 2:.6f} {step:.6f}\n"
               "write biassupply.raw v(vdd) v(vb) i(vir)")
    _, log = spicerun.run(deck(header, netlist, LOADED, control), folder, "biasop", raw=False)
    point = rawfile.last(Path(folder) / "biasop.raw")
    supply = rawfile.last(Path(folder) / "biassupply.raw")
    figures = {name: float(point[f"v({name})"][0]) for name in ("vb", "vl", "vm", "vh")}
    figures["iref_ua"] = float(point["i(vir)"][0]) * 1e6
    figures["vb_headroom_mv"] = 1e3 * (float(point["v(vdd)"][0]) - figures["vb"])
    figures["dvb_dvdd"] = supply_slope(supply["v(vdd)"], supply["v(vb)"])
    current = printed(log, ("shunt", "tapshunt", "feed", "tapfeed"))
    # pmos ids is negative; a shunt that turned round would show as negative
    figures["shunt_ua"] = -1e6 * current["shunt"]
    figures["tap_shunt_ua"] = -1e6 * current["tapshunt"]
    figures["shunt_share"] = current["shunt"] / current["feed"]
    figures["tap_shunt_share"] = current["tapshunt"] / current["tapfeed"]
    return figures


def printed(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if len(found) != 1:
            raise rawfile.RawFileError(f"{name} printed {len(found)} times in the log")
        values[name] = float(found[0])
    return values


def compliance(header, netlist, folder):
    body = """vdd vdd 0 {vdd}
vnode node 0 0.4
X1 node vb vl vm vh vdd 0 bias
"""
    control = "dc vnode 0.4 0.65 0.01\nwrite biasnode.raw v(node) i(vnode)"
    spicerun.run(deck(header, netlist, body, control), folder, "biasnode", raw=False)
    current = -rawfile.last(Path(folder) / "biasnode.raw")["i(vnode)"] * 1e6
    return {"iref_min_ua": float(current.min()), "iref_max_ua": float(current.max())}


def tap_resistance(header, netlist, folder):
    # 1 uA pulled from each tap in turn; the shift gives the source resistance
    worst = 0.0
    for tap in ("vl", "vm", "vh"):
        body = f"""vdd vdd 0 {{vdd}}
Nload pd pd vdd vdd pmos_lvt nfin=4 l=20n
X1 pd vb vl vm vh vdd 0 bias
itest {tap} 0 0
"""
        control = f"dc itest 0 1u 1u\nwrite biasrout.raw v({tap})"
        spicerun.run(deck(header, netlist, body, control), folder, "biasrout", raw=False)
        level = rawfile.last(Path(folder) / "biasrout.raw")[f"v({tap})"]
        worst = max(worst, float(level[0] - level[1]) / 1e-6)
    return {"tap_rout_kohm": worst / 1e3}


def threshold(header, netlist, folder, vb, offset=0.0):
    # the oscillator's triode pmos, 8 fins at 40 nm, source at vb, vsd 50 mV, |vtp| at 100 nA a fin
    mismatch = f" delvtrand={offset:.6e}" if offset else ""
    body = f"""vdd vdd 0 {{vdd}}
vsource s 0 {vb:.6f}
vdrain d 0 {vb - VSD_VTP:.6f}
vgate g 0 0
Nvtp d g s vdd pmos_lvt nfin=8 l=40n{mismatch}
"""
    control = f"dc vgate {vb:.6f} 0 -0.002\nwrite biasvtp.raw v(g) i(vdrain)"
    spicerun.run(deck(header, netlist, body, control), folder, "biasvtp", raw=False)
    sweep = rawfile.last(Path(folder) / "biasvtp.raw")
    vsg = vb - sweep["v(g)"]
    current = sweep["i(vdrain)"]
    if current.max() < IVTP:
        raise spicerun.SimulationError("pmos never reaches the threshold current")
    return float(np.interp(IVTP, current, vsg))


def startup_run(header, netlist, folder, ramp, stop, name, step=None):
    """The bias from a supply ramped from 0 V over ramp, run to stop."""
    body = LOADED.replace("vdd vdd 0 {vdd}", f"vdd vdd 0 pwl(0 0 {ramp:g} {{vdd}})")
    largest = "" if step is None else f"0 {step:g} "
    probes = " ".join(f"v({tap})" for tap in STARTUP_TAPS)
    if READY_PROBE:
        probes += f" {READY_PROBE}"
    control = (f"tran 1n {stop:g} {largest}uic\n"
               f"write {name}.raw v(vdd) v(vb) i(vir) {probes}")
    spicerun.run(deck(header, netlist, body, control), folder, name, raw=False)
    return rawfile.last(Path(folder) / f"{name}.raw")


def settled_at(time, wave, settled):
    """First time from which the taps stay within READY_TAP_V and iref
    within READY_IREF of their settled values; None when they never do."""
    off = np.abs(wave["i(vir)"] / settled["iref"] - 1) > READY_IREF
    for tap in STARTUP_TAPS:
        off |= np.abs(wave[f"v({tap})"] - settled[tap]) > READY_TAP_V
    late = np.nonzero(off)[0]
    if not len(late):
        return float(time[0])
    if late[-1] == len(time) - 1:
        return None
    return float(time[late[-1] + 1])


def ready_at(time, wave, settled, vdd):
    """The bias's ready time: READY_PROBE's last rise through vdd/2, or
    without it the settling of taps and iref."""
    if not READY_PROBE:
        return settled_at(time, wave, settled)
    level = np.asarray(wave[READY_PROBE], dtype=float)
    if level[-1] < vdd / 2:
        return None
    low = np.nonzero(level < vdd / 2)[0]
    return float(time[low[-1] + 1]) if len(low) else float(time[0])


def startup(header, netlist, folder, final, ramp, name, step=None):
    wave = startup_run(header, netlist, folder, ramp, ramp + SETTLE + 1e-6, name, step)
    time = wave["time"]
    current = wave["i(vir)"] * 1e6
    low = np.nonzero(current < 0.9 * final)[0]
    if len(low) and low[-1] == len(time) - 1:
        return 0, -1.0
    settled = time[low[-1] + 1] if len(low) else time[0]
    delay = max(0.0, settled - ramp)
    return int(delay <= SETTLE), delay * 1e9


# the model's start-up: the deck above with reset released at the ramp's end.
# The taps and iref go into its parameters as offsets from their operating
# point, from the release to STARTUP_AFTER past the later of the ready and
# settling times, every STARTUP_STEP.
STARTUP_RAMP = RAMP
STARTUP_RUN = 4e-6
STARTUP_STEP = 8e-9
STARTUP_AFTER = 400e-9


def startup_table(time, wave, settled, ready, settle):
    """The parameters' start-up section from a run whose time counts from
    reset release; settled holds the taps and iref (A) of the operating point."""
    end = min(max(ready, settle) + STARTUP_AFTER, float(time[-1]))
    grid = np.arange(0.0, end + STARTUP_STEP / 2, STARTUP_STEP)
    return {
        "time_s": [round(float(value), 12) for value in grid],
        "offset_v": {tap: [round(float(value), 7) for value in
                           np.interp(grid, time, wave[f"v({tap})"]) - settled[tap]]
                     for tap in STARTUP_TAPS},
        "iref_share": [round(float(value), 6) for value in
                       np.interp(grid, time, wave["i(vir)"]) / settled["iref"]],
        "ready_s": ready, "settled_s": settle,
        "source": f"bias bench start-up deck, {STARTUP_RAMP * 1e6:g} us ramp, ready by "
                  + (READY_PROBE or "taps within 1 mV and iref within 1 %"),
    }


def startup_parameters(header, netlist, folder, vdd):
    """The model's start-up section: the start-up deck at the corner, time
    counted from the end of its ramp, against the operating point."""
    point = operating_point(header, netlist, folder, vdd)
    settled = {tap: point[tap] for tap in STARTUP_TAPS}
    settled["iref"] = point["iref_ua"] * 1e-6
    wave = startup_run(header, netlist, folder, STARTUP_RAMP, STARTUP_RAMP + STARTUP_RUN,
                       "modelstart")
    time = wave["time"] - STARTUP_RAMP
    settle = settled_at(time, wave, settled)
    ready = ready_at(time, wave, settled, vdd)
    if settle is None or ready is None:
        missing = "settled" if settle is None else "ready"
        raise spicerun.SimulationError(f"the bias is not {missing} {STARTUP_RUN * 1e6:g} us "
                                       "after the ramp")
    return startup_table(time, wave, settled, max(ready, 0.0), max(settle, 0.0))


def startups(header, netlist, folder, final):
    # the fast ramp and a slow one, where a start-up that keys on dv/dt would stay off
    fast_ok, fast_ns = startup(header, netlist, folder, final, RAMP, "biasstart")
    slow_ok, slow_ns = startup(header, netlist, folder, final, SLOW_RAMP, "biasslow",
                               SLOW_RAMP_STEP)
    if slow_ns != 0:
        slow_ok, slow_ns = startup(header, netlist, folder, final, SLOW_RAMP, "biasslow")
    return {"startup_ok": fast_ok * slow_ok, "startup_ns": fast_ns, "startup_slow_ns": slow_ns}


def bias_floor_s():
    """The controller's bias floor, BIAS_CYCLES reference cycles of the RTL."""
    text = (Path(__file__).resolve().parents[1] / "rtl" / "sauqpll_ctrl.sv").read_text()
    found = re.search(r"localparam int unsigned BIAS_CYCLES = (\d+);", text)
    if not found:
        raise spicerun.SimulationError("no BIAS_CYCLES in the controller RTL")
    return int(found.group(1)) * REFERENCE_PERIOD


def floor_margin(folder, point):
    """Settling of the taps within 1 mV and iref within 1 % after each ramp
    of the start-up runs, and the controller's floor less twice the later."""
    settled = {tap: point[tap] for tap in STARTUP_TAPS}
    settled["iref"] = point["iref_ua"] * 1e-6
    figures = {}
    for name, ramp, label in (("biasstart", RAMP, "settle_ns"),
                              ("biasslow", SLOW_RAMP, "settle_slow_ns")):
        wave = rawfile.last(Path(folder) / f"{name}.raw")
        settle = settled_at(wave["time"] - ramp, wave, settled)
        if settle is None:
            raise spicerun.SimulationError(f"taps and iref not settled at the end of {name}")
        figures[label] = max(settle, 0.0) * 1e9
    figures["bias_floor_ns"] = bias_floor_s() * 1e9
    figures["bias_floor_margin_ns"] = (figures["bias_floor_ns"]
                                       - 2 * max(figures["settle_ns"], figures["settle_slow_ns"]))
    return figures


# buffer pairs, each phase with the divider's and the prescaler's clock gates and its lane
BUFFERS = "Xbufi i ib outi outib vdd 0 clkbuf\nXbufq q qb outq outqb vdd 0 clkbuf\n" + "".join(
    f"Xload{phase} out{phase} vdd 0 clkload\nXcnt{phase} out{phase} vdd 0 cntload\n"
    f"Clane{phase} out{phase} 0 {LANE_LOAD:g}\n" for phase in ("i", "q", "ib", "qb"))


def ring_shift(header, netlist, mro, folder):
    # band 10, vctrl at vm; vb_final is the mean over the last 2 ns
    body = f"""vdd vdd 0 {{vdd}}
Nload pd pd vdd vdd pmos_lvt nfin=4 l=20n
X1 pd vb vl vm vh vdd 0 bias
vband0 b0 0 0
vband1 b1 0 {{vdd}}
vband2 b2 0 0
vband3 b3 0 {{vdd}}
Xring i q ib qb vb vm b0 b1 b2 b3 vdd 0 mro
""" + BUFFERS + f".include {mro}\n.ic v(i)=0.4 v(ib)=0.2 v(q)=0.3 v(qb)=0.3\n"
    control = (f"tran {RING_STEP:g} {RING_STOP:g} 0 {RING_STEP:g}\n"
               "write biasring.raw v(vb) v(i) v(ib)")
    spicerun.run(deck(header, netlist, body, control), folder, "biasring", raw=False)
    wave = rawfile.last(Path(folder) / "biasring.raw")
    time = wave["time"]
    vb = wave["v(vb)"]
    if np.ptp(wave["v(i)"][time > RING_STOP / 2]) < 0.1:
        raise spicerun.SimulationError("the ring did not start")
    final = float(np.mean(vb[time >= RING_STOP - 2e-9]))
    return {"vb_ring_shift_mv": 1e3 * float(np.max(np.abs(vb[time >= RING_FROM] - final)))}


def seed_lines(library, tag, seed):
    """The phases bench's copy of one die, with the bias block and the pump's
    diode on supplies of their own, so that the main supply carries the ring
    and the buffers alone. The draws and their order are the phases bench's."""
    own = {f"n.{tag}.xbias.": "vddbias", f"n.{tag}.ncpd": "vddcp"}
    lines = []
    for line in phases.copy_deck(library, tag, seed):
        words = line.split()
        for prefix, supply in own.items():
            if words[0].lower().startswith(prefix):
                words = [words[0]] + [supply if word == "vdd" else word for word in words[1:]]
        lines.append(" ".join(words))
    return lines


def triode_offset(lines, tag):
    """delvtrand of the oscillator's triode pmos that raises |vtp| most, and
    the cell that carries it (0 V without mismatch)."""
    found = {}
    for line in lines:
        words = line.split()
        match = re.fullmatch(rf"n\.{re.escape(tag)}\.xmro\.(x\w+)\.nmp", words[0].lower())
        if not match:
            continue
        values = [word.split("=", 1)[1] for word in words if word.lower().startswith("delvtrand=")]
        found[match.group(1)] = float(values[0]) if values else 0.0
    if len(found) != 4:
        raise rawfile.RawFileError(f"{len(found)} triode pmos in copy {tag}, not 4")
    # a positive delvtrand lowers |vtp| of a pmos, as it lowers vtn
    cell = min(found, key=found.get)
    return found[cell], cell


def seed_deck(header, library, tag, seed, vdd):
    body = ["vdd vdd 0 {vdd}", "vbias vddbias 0 {vdd}", "vcp vddcp 0 {vdd}",
            f"vctl vctrl 0 {SEED_VCTRL:g}"] + [f"vband{bit} b{bit} 0 0" for bit in range(4)]
    lines = seed_lines(library, tag, seed)
    vectors = " ".join(f"v({tag}.{net})" for net in SEED_OUTPUTS)
    control = f"op\nwrite {tag}.raw {vectors} i(vdd) i(vbias) i(vcp)"
    return deck(header, None, "\n".join(body + lines), control), lines


def seed_point(header, library, folder, seed, vdd):
    """Operating point of one die; seed None is the copy without mismatch.
    |vtp| is the threshold() sweep at the die's own vb, with the delvtrand
    of the die's triode pmos that raises |vtp| most."""
    tag = "nom" if seed is None else f"s{seed:02d}"
    text, lines = seed_deck(header, library, tag, seed, vdd)
    spicerun.run(text, folder, tag, raw=False)
    point = rawfile.last(Path(folder) / f"{tag}.raw")
    figures = {net: float(point[f"v({tag}.{net})"][0]) for net in SEED_OUTPUTS}
    figures["iref"] = -float(point["i(vcp)"][0])
    figures["iring"] = -float(point["i(vdd)"][0])
    figures["ibias"] = -float(point["i(vbias)"][0])
    offset, _ = triode_offset(lines, tag)
    figures["vtp"] = threshold(header, None, folder, figures["vb"], offset)
    return figures


def seed_figures(nominal, seeded):
    """Worst seed of each row, and the spread of vb and iref.

    nominal and each value of seeded hold vb, vl, vm, vh, vtp (V), iref and
    iring (A); seeded is keyed by seed."""
    names = SEED_OUTPUTS + ("vtp", "iref", "iring")
    if not seeded:
        raise rawfile.RawFileError("no seeded operating point")
    for label, point in [("nominal", nominal)] + list(seeded.items()):
        missing = [name for name in names if name not in point]
        if missing:
            raise rawfile.RawFileError(f"seed {label} lacks {', '.join(missing)}")
        values = np.array([point[name] for name in names], dtype=float)
        if not np.all(np.isfinite(values)):
            raise rawfile.RawFileError(f"seed {label} has a value that is not finite")
    if nominal["iring"] <= 0 or nominal["iref"] <= 0:
        raise rawfile.RawFileError("the nominal copy draws no current")

    seeds = sorted(seeded)
    column = {name: np.array([seeded[seed][name] for seed in seeds]) for name in names}
    margins = {
        "seed_vl_margin_v": column["vl"] - VL_FLOOR,
        "seed_vh_margin_v": VH_CEILING - column["vh"],
        "seed_tap_headroom_v": column["vb"] - column["vtp"] - VH_OVERDRIVE - column["vh"],
    }
    shifts = {
        "seed_ring_current_pct": 100 * np.abs(column["iring"] / nominal["iring"] - 1),
        "seed_vb_vm_shift_mv": 1e3 * np.abs(column["vb"] - column["vm"]
                                            - (nominal["vb"] - nominal["vm"])),
    }
    figures, worst = {}, {}
    for name, values in margins.items():
        figures[name] = float(values.min())
        worst[name] = seeds[int(np.argmin(values))]
    for name, values in shifts.items():
        figures[name] = float(values.max())
        worst[name] = seeds[int(np.argmax(values))]
    for name, scale, unit in (("vb", 1.0, "v"), ("iref", 1e6, "ua")):
        values = scale * column[name]
        figures[f"seed_{name}_min_{unit}"] = float(values.min())
        figures[f"seed_{name}_max_{unit}"] = float(values.max())
    figures["seed_vb_sigma_mv"] = 1e3 * float(column["vb"].std(ddof=1)) if len(seeds) > 1 else 0.0
    figures["seed_iref_sigma_pct"] = (100 * float(column["iref"].std(ddof=1)) / nominal["iref"]
                                      if len(seeds) > 1 else 0.0)
    return figures, worst


def seeded_points(header, netlist, mro, folder, vdd):
    library = phases.subcircuits(Path(netlist).read_text(), Path(mro).read_text())
    nominal = seed_point(header, library, folder, None, vdd)
    seeded = {seed: seed_point(header, library, folder, seed, vdd) for seed in SEEDS}
    print("seed      vb      vl      vm      vh     vtp   iref uA  ring mA  bias uA", file=sys.stderr)
    for label, point in [("nom", nominal)] + list(seeded.items()):
        print(f"{label:>4}  " + "  ".join(f"{point[net]:.4f}" for net in SEED_OUTPUTS + ("vtp",))
              + f"  {point['iref'] * 1e6:7.3f}  {point['iring'] * 1e3:7.3f}"
              f"  {point['ibias'] * 1e6:7.2f}", file=sys.stderr)
    figures, worst = seed_figures(nominal, seeded)
    print("worst seeds: " + ", ".join(f"{name} {seed}" for name, seed in worst.items()),
          file=sys.stderr)
    figures["seed_ring_ma"] = nominal["iring"] * 1e3
    return figures


def main():
    corner = spicerun.current_corner()
    folder = os.environ.get("SIGNOFF_DIR") or f"/tmp/biastaps/{corner.name}"
    header, netlist = spicerun.prepare(folder, cells=["bias", "mro_cell", "clkbuf", "clkload", "cntload"])
    mro = spicerun.upper_level(folder, "mro")

    figures = operating_point(header, netlist, folder, corner.vdd)
    figures["vtp"] = threshold(header, netlist, folder, figures["vb"])
    figures["tap_headroom_v"] = (figures["vb"] - figures["vtp"] - 0.1) - figures["vh"]
    figures["vl_margin_v"] = figures["vl"] - 0.15
    figures["vh_margin_v"] = 0.45 - figures["vh"]
    figures.update(compliance(header, netlist, folder))
    figures.update(tap_resistance(header, netlist, folder))
    figures.update(startups(header, netlist, folder, figures["iref_ua"]))
    figures.update(floor_margin(folder, figures))
    figures.update(ring_shift(header, netlist, mro, folder))
    figures.update(seeded_points(header, netlist, mro, folder, corner.vdd))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    atexit.register(spicerun.report_cpu)
    try:
        main()
    except (spicerun.SimulationError, rawfile.RawFileError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
