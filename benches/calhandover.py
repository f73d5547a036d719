#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile
import spicerun

EDGE = 20e-12
STEP = 5e-12
LANE_LOAD = 20.5e-15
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
T_STOP = T_RELEASE + 20e-9


def steps(levels):
    """PWL points for a driver source; levels are (time, high) pairs."""
    points = []
    state = levels[0][1]
    points.append(f"0 {{{'vdd' if state else 0}}}")
    for time, high in levels[1:]:
        if high == state:
            continue
        points.append(f"{time:.4g} {{{'vdd' if state else 0}}}")
        points.append(f"{time + EDGE:.4g} {{{'vdd' if high else 0}}}")
        state = high
    return " ".join(points)


def deck(header, netlist, mro):
    # each control input is driven by a test inverter, so its source is the inverse
    cal = steps([(0, False), (T_RELEASE, True)])
    sel0 = steps([(0, False), (T_VL, True), (T_VM, False)])
    sel1 = steps([(0, True), (T_VH, False)])
    buffers = "".join(f"Xbuf{phase} {phase} out{phase} vdd 0 clkbuf\n"
                      f"Clane{phase} out{phase} 0 {LANE_LOAD:g}\n"
                      for phase in ("i", "q", "ib", "qb"))
    text = f"""* cal hand-over
.include {header}
.include {netlist}
.include {mro}

.subckt testinv in out vdd vss
Mp out in vdd vdd pmos_lvt nfin=4 l=20n
Mn out in vss vss nmos_lvt nfin=4 l=20n
.ends testinv

vdd vdd 0 {{vdd}}
vcal dcal 0 pwl({cal})
vsel0 dsel0 0 pwl({sel0})
vsel1 dsel1 0 pwl({sel1})
Xdcal dcal cal_en vdd 0 testinv
Xdsel0 dsel0 cal_sel0 vdd 0 testinv
Xdsel1 dsel1 cal_sel1 vdd 0 testinv

* bias with the charge-pump diode on its reference output
Ncpd iref iref vdd vdd pmos_lvt nfin=4 l=20n
Xbias iref vb vl vm vh vdd 0 bias
Xfilter vctrl vl vm vh cal_en cal_sel0 cal_sel1 vdd 0 loopfilter

* ring in band 10 with its buffers and lane loads
vband0 b0 0 0
vband1 b1 0 {{vdd}}
vband2 b2 0 0
vband3 b3 0 {{vdd}}
Xring i q ib qb vb vctrl b0 b1 b2 b3 vdd 0 mro
{buffers}
.ic v(vctrl)=0 v(xfilter.c1)=0 v(i)=0.4 v(ib)=0.2 v(q)=0.3 v(qb)=0.3
.control
tran {STEP:g} {T_STOP:.4g} 0 {STEP:g}
write calhandover.raw v(vctrl) v(xfilter.c1) v(vl) v(vm) v(vh)
.endc
.end
"""
    return text.replace("\nMp ", "\nNMp ").replace("\nMn ", "\nNMn ")


def reading(time, trace, when):
    inside = (time > when - READ_WINDOW) & (time <= when)
    return float(np.mean(trace[inside]))


def main():
    corner = spicerun.current_corner()
    folder = os.environ.get("SIGNOFF_DIR") or f"/tmp/calhandover/{corner.name}"
    header, netlist = spicerun.prepare(folder, cells=["bias", "mro_cell", "clkbuf", "loopfilter"])
    try:
        mro = spicerun.upper_level(folder, "mro")
        raw, _ = spicerun.run(deck(header, netlist, mro), folder, "calhandover")
        plot = rawfile.last(raw)
    except (spicerun.SimulationError, rawfile.RawFileError) as error:
        print(error, file=sys.stderr)
        return 1

    time = plot["time"]

    # errors at the end of each settle window; c1 is read just before release
    def error(trace, tap, when):
        return abs(reading(time, plot[trace], when) - reading(time, plot[f"v({tap})"], when))

    figures = {
        "settle_vl_mv": error("v(vctrl)", "vl", T_VL + SETTLE),
        "settle_vh_mv": error("v(vctrl)", "vh", T_VH + SETTLE),
        "settle_vm_mv": error("v(vctrl)", "vm", T_VM + SETTLE),
        "c1_hold_mv": error("v(xfilter.c1)", "vm", T_RELEASE),
    }
    for name, value in figures.items():
        print(f"{name} = {1e3 * value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
