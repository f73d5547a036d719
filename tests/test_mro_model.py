import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import cellop  # noqa: E402
import measure  # noqa: E402
from model import mro  # noqa: E402


def ideal_cell(latch=0.7):
    """A follower of gm1 into 1 pF and a phase network of 10 kohm into 1 fF,
    both at 1e11 rad/s, with every parasitic and Rb out of the way."""
    return mro.Cell(gm1=0.1, gds1=0.0, gmb1=0.0, cgs1=0.0, cgd1=0.0, cgg1=0.0,
                    gm2=0.1 * latch, gds2=0.0, cgs2=0.0, cgd2=0.0, cgg2=0.0,
                    gp=0.0, cgs_p=0.0, cgd_p=0.0, cgg_p=0.0,
                    rf=10e3, rb=1e12, rg=1e12, cc=1e-9, cg=0.0,
                    bank=((1e-15, 1e3, 0.0),), wires={"out": 1e-12})


def test_hand_frequency():
    # with both poles at wc the condition 1 = j Hbuf + Hlat gives
    # x (1 + x^2) = 1 for x = w / wc, so x = 0.6823 and 10.86 GHz, and the
    # latch's share times gm2 / gm1 is 1 - x / (1 + x^2) = 0.534
    frequency, share = mro.loop_condition(ideal_cell())
    assert frequency == pytest.approx(0.6823e11 / (2 * np.pi), rel=0.02)
    assert 0.5 < frequency / 10.86e9 < 2
    assert share * 0.7 == pytest.approx(0.534, rel=0.02)


def test_pole_on_the_axis_at_the_steady_share():
    cell = ideal_cell()
    frequency, share = mro.loop_condition(cell)
    pole_hz, growth = mro.growing_pole(replace(cell, gm2=cell.gm2 * share))
    assert pole_hz == pytest.approx(frequency, rel=0.01)
    assert abs(growth) < 1e-3 * 2 * np.pi * frequency


def test_stronger_latch_starts_harder_and_slows_the_growing_pole():
    weak, strong = ideal_cell(0.8), ideal_cell(1.2)
    assert mro.startup_gain(strong) > mro.startup_gain(weak) > 1
    assert mro.growing_pole(strong)[0] < mro.growing_pole(weak)[0]


def test_higher_rv_lowers_the_frequency():
    # vctrl up raises rv, and the loop needs a falling frequency
    cell = ideal_cell()
    assert mro.frequency(replace(cell, rf=12e3)) < mro.frequency(cell)


def test_pushing_sign_follows_the_frequency():
    cell = ideal_cell()
    faster = replace(cell, gm1=cell.gm1 * 1.01, gm2=cell.gm2 * 1.01)
    assert mro.pushing((cell, faster), (0.693, 0.707)) > 0
    assert mro.pushing((faster, cell), (0.693, 0.707)) < 0


def test_bad_cell_values_fail():
    with pytest.raises(ValueError):
        replace(ideal_cell(), gds1=float("nan")).check()
    with pytest.raises(ValueError):
        replace(ideal_cell(), cc=0.0).check()


EXPRESSIONS = ["@n.xcell.nm1[gm]", "@n.xcell.nm1[gds]", "v(out)"]
LOG = """Circuit: ring cell operating point
case nominal
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
@n.xcell.nm1[gm] = 4.115808e-02
@n.xcell.nm1[gds] = 7.981551e-04
v(out) = 3.028310e-01
case low
@n.xcell.nm1[gm] = 4.1e-02
@n.xcell.nm1[gds] = 7.9e-04
v(out) = 3.01e-01
"""


def test_parse_op_reads_each_case():
    found = cellop.parse_op(LOG, ["nominal", "low"], EXPRESSIONS)
    assert found["nominal"]["@n.xcell.nm1[gm]"] == pytest.approx(0.04115808)
    assert found["low"]["v(out)"] == pytest.approx(0.301)


@pytest.mark.parametrize("log, cases", [
    (LOG.replace("@n.xcell.nm1[gds] = 7.9e-04\n", ""), ["nominal", "low"]),
    (LOG.replace("7.981551e-04", "garbage"), ["nominal", "low"]),
    (LOG.replace("3.01e-01", "nan"), ["nominal", "low"]),
    (LOG, ["nominal", "low", "high"]),
    ("", ["nominal"]),
])
def test_parse_op_fails_on_missing_or_garbled_output(log, cases):
    with pytest.raises(measure.MeasureError):
        cellop.parse_op(log, cases, EXPRESSIONS)


NETLIST = """.subckt mro_cell inbuf inlat out vb vctrl b0 b1 b2 b3 vdd vss
Cc inbuf x {1280f*cscale}
Rf x g {1k*rscale}
N7 x pg g vdd pmos_lvt nfin=96 l=40n
Rg vctrl pg {625*rscale}
Rb g vb {388*rscale}
Cg g out {480f*cscale}
N3 vdd g out vss nmos_lvt nfin=960 l=20n
N4 out inlat vss vss nmos_lvt nfin=672 l=20n
Cb0 g s0 {44f*cscale}
N5 s0 b0 vss vss nmos_lvt nfin=40 l=20n
Cb1 g s1 {88f*cscale}
N6 s1 b1 vss vss nmos_lvt nfin=80 l=20n
Cb2 g s2 {176f*cscale}
N8 s2 b2 vss vss nmos_lvt nfin=160 l=20n
Cb3 g s3 {352f*cscale}
N9 s3 b3 vss vss nmos_lvt nfin=320 l=20n
Cwo out vss {0.15f*wscale}
.ends mro_cell
"""


def test_devices_found_by_terminals_after_renaming():
    library = cellop.phases.subcircuits(NETLIST)
    devices = cellop.cell_devices(library)
    assert devices["follower"] == ("n3", 960)
    assert devices["latch"] == ("n4", 672)
    assert devices["triode"] == ("n7", 96)
    assert devices["switch2"] == ("n8", 160)
    assert devices["wire_out"] == ("cwo", None)


def test_missing_device_fails():
    library = cellop.phases.subcircuits(NETLIST.replace("N4 out inlat vss vss", "N4 out inlat q vss"))
    with pytest.raises(measure.MeasureError):
        cellop.cell_devices(library)


def test_latch_copy_changes_only_the_latch():
    changed = cellop.with_latch_fins(NETLIST, "n4", 300)
    assert "N4 out inlat vss vss nmos_lvt nfin=300 l=20n" in changed
    assert changed.replace("nfin=300", "nfin=672") == NETLIST
    with pytest.raises(measure.MeasureError):
        cellop.with_latch_fins(NETLIST, "n99", 300)


def tanh_curves(cell, width=0.1, level=0.3, threshold=0.25, current=0.01):
    """A linear follower, and a latch whose current limits as a tanh of its
    gate, with no drain dependence; gate_level puts the mean of out at level."""
    gate = np.linspace(-0.5, 1.5, 201)
    node = np.linspace(-0.5, 1.0, 151)
    follower = cell.gm1 * (gate[:, None] - node[None, :] - threshold)
    latch = current + cell.gm2 * width * np.tanh((gate[:, None] - level) / width) \
        + 0 * node[None, :]
    return mro.Curves(gate, node, follower, latch)


def test_limiting_latch_meets_the_small_signal_steady_state():
    # with every device linear but the latch, the balance is the small-signal
    # condition with the latch at its describing-function gain. For the ideal
    # cell the share is 0.763 (test_hand_frequency), and a tanh of width a
    # falls to 0.763 of its slope at an amplitude of 1.17 a
    cell = replace(ideal_cell(), gate_level=0.3 + 0.25 + 0.01 / 0.1, out_level=0.3)
    state = mro.periodic_state(cell, tanh_curves(cell), orders=1)
    assert state.frequency == pytest.approx(mro.frequency(cell), rel=0.01)
    assert state.amplitude == pytest.approx(1.17 * 0.1, rel=0.03)
    assert state.level == pytest.approx(0.3, abs=1e-3)


def test_latch_charges_of_constant_capacitances():
    # with fixed capacitances the charges are linear: Qg = cgg vg - cgd vd and
    # Qd = cdd vd - cdg vg, taken from the grid's first corner
    gate = np.linspace(-0.2, 1.0, 13)
    node = np.linspace(-0.1, 0.8, 10)
    ones = np.ones((gate.size, node.size))
    curves = mro.Curves(gate, node, 0 * ones, 0 * ones, cgg=30e-15 * ones, cgd=8e-15 * ones,
                        cdd=9e-15 * ones, cdg=11e-15 * ones)
    charge_gate, charge_drain = curves.latch_charges()
    assert charge_gate[-1, -1] == pytest.approx(30e-15 * 1.2 - 8e-15 * 0.9)
    assert charge_drain[-1, -1] == pytest.approx(9e-15 * 0.9 - 11e-15 * 1.2)


RING_CASES = sorted((Path(__file__).resolve().parent / "cases").glob("mro_ring_*.json"))


@pytest.mark.parametrize("path", RING_CASES, ids=[path.stem for path in RING_CASES])
def test_ring_case_against_the_schematic(path):
    # a cell and its curves written by benches/cellop.py --case, the curves at
    # every other grid point, with the model's frequency on the full grid and
    # a kicked schematic ring run at the same band and vctrl
    case = json.loads(path.read_text())
    cell = mro.Cell(**case["cell"]).check()
    curves = mro.Curves(**{name: np.array(values) for name, values in case["curves"].items()})
    triode = mro.Triode(case["triode"]["grid"], case["triode"]["current"])
    state = mro.periodic_state(cell, curves, triode)
    assert state.frequency == pytest.approx(case["model_hz"], rel=0.02)
    assert state.frequency == pytest.approx(case["schematic_hz"], rel=0.10)
    assert state.amplitude == pytest.approx(case["amplitude_v"], rel=0.05)


def test_ring_cases_present():
    assert {json.loads(path.read_text())["corner"] for path in RING_CASES} >= {"tt", "ss"}
