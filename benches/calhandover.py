#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile
import spicerun

VL, VM, VH = 0.20, 0.28, 0.36
TAP_OHMS = 30e3
RV_LOAD = 8e-15
EDGE = 20e-12

# calibration sequence from reset release, cold start with c1 and vctrl at 0
BAND_SEARCH = 484e-9
WINDOW = 160e-9
SETTLE = 64e-9
T_VL = BAND_SEARCH
T_VH = T_VL + WINDOW
T_VM = T_VH + WINDOW
T_RELEASE = T_VM + SETTLE
T_STOP = T_RELEASE + 100e-9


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


def deck(header, netlist):
    # each control input is driven by a test inverter, so its source is the inverse
    cal = steps([(0, False), (T_RELEASE, True)])
    sel0 = steps([(0, False), (T_VL, True), (T_VM, False)])
    sel1 = steps([(0, True), (T_VH, False)])
    return f"""* cal hand-over
.include {header}
.include {netlist}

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

vtl tl 0 {VL}
vtm tm 0 {VM}
vth th 0 {VH}
Rtl tl vl {TAP_OHMS:g}
Rtm tm vm {TAP_OHMS:g}
Rth th vh {TAP_OHMS:g}

Xfilter vctrl vl vm vh cal_en cal_sel0 cal_sel1 vdd 0 loopfilter
Crv vctrl 0 {RV_LOAD:g}

.ic v(vctrl)=0 v(xfilter.c1)=0
.control
tran 1p {T_STOP:.4g} 0 5p
write calhandover.raw v(vctrl) v(xfilter.c1) v(vm) v(cal_en)
.endc
.end
""".replace("\nMp ", "\nNMp ").replace("\nMn ", "\nNMn ")


def at(time, trace, when):
    return float(np.interp(when, time, trace))


def main():
    corner = spicerun.current_corner()
    folder = os.environ.get("SIGNOFF_DIR") or f"/tmp/calhandover/{corner.name}"
    header, netlist = spicerun.prepare(folder, cells=["loopfilter"])
    try:
        raw, _ = spicerun.run(deck(header, netlist), folder, "calhandover")
        plot = rawfile.last(raw)
    except (spicerun.SimulationError, rawfile.RawFileError) as error:
        print(error, file=sys.stderr)
        return 1

    time = plot["time"]
    vctrl = plot["v(vctrl)"]
    hold = plot["v(xfilter.c1)"]

    # errors at the end of each settle window; c1 is read just before release
    figures = {
        "settle_vl_mv": abs(at(time, vctrl, T_VL + SETTLE) - VL),
        "settle_vh_mv": abs(at(time, vctrl, T_VH + SETTLE) - VH),
        "settle_vm_mv": abs(at(time, vctrl, T_VM + SETTLE) - VM),
        "c1_hold_mv": abs(at(time, hold, T_RELEASE) - VM),
    }
    for name, value in figures.items():
        print(f"{name} = {1e3 * value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
