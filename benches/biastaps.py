#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile
import spicerun

RAMP = 1e-6
SETTLE = 1e-6
VSD_VTP = 0.05
IVTP = 800e-9
RING_STOP = 20e-9
RING_FROM = 3e-9
RING_STEP = 2e-12
LANE_LOAD = 20.5e-15


def deck(header, netlist, body, control):
    return "\n".join([".title biastaps", f".include {header}", f".include {netlist}",
                      body, ".control", control, ".endc", ".end", ""])


# charge-pump diode as the iref load, taps and vb unloaded apart from the filter side
LOADED = """vdd vdd 0 {vdd}
Nload pd pd vdd vdd pmos_lvt nfin=4 l=20n
vir pd iref 0
X1 iref vb vl vm vh vdd 0 bias
"""


def operating_point(header, netlist, folder):
    control = ("op\n"
               "write biasop.raw v(vb) v(vl) v(vm) v(vh) v(iref) i(vir)\n"
               "dc vdd 0.665 0.735 0.07\n"
               "write biassupply.raw v(vb) i(vir)")
    raw, _ = spicerun.run(deck(header, netlist, LOADED, control), folder, "biasop", raw=False)
    point = rawfile.last(Path(folder) / "biasop.raw")
    supply = rawfile.last(Path(folder) / "biassupply.raw")
    figures = {name: float(point[f"v({name})"][0]) for name in ("vb", "vl", "vm", "vh")}
    figures["iref_ua"] = float(point["i(vir)"][0]) * 1e6
    vb = supply["v(vb)"]
    figures["dvb_dvdd"] = float((vb[-1] - vb[0]) / 0.07)
    return figures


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


def threshold(header, netlist, folder, vb):
    # the oscillator's triode pmos, 8 fins at 40 nm, source at vb, vsd 50 mV, |vtp| at 100 nA a fin
    body = f"""vdd vdd 0 {{vdd}}
vsource s 0 {vb:.6f}
vdrain d 0 {vb - VSD_VTP:.6f}
vgate g 0 0
Nvtp d g s vdd pmos_lvt nfin=8 l=40n
"""
    control = f"dc vgate {vb:.6f} 0 -0.002\nwrite biasvtp.raw v(g) i(vdrain)"
    spicerun.run(deck(header, netlist, body, control), folder, "biasvtp", raw=False)
    sweep = rawfile.last(Path(folder) / "biasvtp.raw")
    vsg = vb - sweep["v(g)"]
    current = sweep["i(vdrain)"]
    if current.max() < IVTP:
        raise spicerun.SimulationError("pmos never reaches the threshold current")
    return float(np.interp(IVTP, current, vsg))


def startup(header, netlist, folder, final):
    body = LOADED.replace("vdd vdd 0 {vdd}", f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})")
    control = (f"tran 1n {RAMP + SETTLE + 1e-6:g} uic\n"
               "write biasstart.raw v(vdd) v(vb) i(vir)")
    spicerun.run(deck(header, netlist, body, control), folder, "biasstart", raw=False)
    wave = rawfile.last(Path(folder) / "biasstart.raw")
    time = wave["time"]
    current = wave["i(vir)"] * 1e6
    low = np.nonzero(current < 0.9 * final)[0]
    if len(low) and low[-1] == len(time) - 1:
        return {"startup_ok": 0, "startup_ns": -1.0}
    settled = time[low[-1] + 1] if len(low) else time[0]
    delay = max(0.0, settled - RAMP)
    return {"startup_ok": int(delay <= SETTLE), "startup_ns": delay * 1e9}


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
""" + "".join(f"Xbuf{phase} {phase} out{phase} vdd 0 clkbuf\nClane{phase} out{phase} 0 {LANE_LOAD:g}\n"
              for phase in ("i", "q", "ib", "qb")) + f".include {mro}\n.ic v(i)=0.4 v(ib)=0.2 v(q)=0.3 v(qb)=0.3\n"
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


def main():
    corner = spicerun.current_corner()
    folder = os.environ.get("SIGNOFF_DIR") or f"/tmp/biastaps/{corner.name}"
    header, netlist = spicerun.prepare(folder, cells=["bias", "mro_cell", "clkbuf"])
    mro = spicerun.upper_level(folder, "mro")

    figures = operating_point(header, netlist, folder)
    figures["vtp"] = threshold(header, netlist, folder, figures["vb"])
    figures["tap_headroom_v"] = (figures["vb"] - figures["vtp"] - 0.1) - figures["vh"]
    figures["vl_margin_v"] = figures["vl"] - 0.15
    figures["vh_margin_v"] = 0.45 - figures["vh"]
    figures.update(compliance(header, netlist, folder))
    figures.update(tap_resistance(header, netlist, folder))
    figures.update(startup(header, netlist, folder, figures["iref_ua"]))
    figures.update(ring_shift(header, netlist, mro, folder))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, rawfile.RawFileError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
