import numpy as np
import pytest

import biastaps
import rawfile


def test_supply_slope_of_a_known_line():
    vdd = [0.693, 0.7, 0.707]
    vb = [0.6, 0.60014, 0.60028]
    assert biastaps.supply_slope(vdd, vb) == pytest.approx(0.02, rel=1e-9)


def test_supply_slope_keeps_its_sign():
    vdd = [0.693, 0.7, 0.707]
    assert biastaps.supply_slope(vdd, [0.6, 0.59993, 0.59986]) == pytest.approx(-0.01, rel=1e-9)
    assert biastaps.supply_slope(vdd, [0.6, 0.6007, 0.6014]) == pytest.approx(0.1, rel=1e-9)


def test_supply_slope_uses_the_outer_points():
    # a bump in the middle point must not change the centred slope
    assert biastaps.supply_slope([0.99, 1.0, 1.01], [0.5, 0.7, 0.502]) == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("vdd, vb", [
    ([0.707, 0.7, 0.693], [0.6, 0.6, 0.6]),
    ([0.693, 0.7], [0.6, 0.6]),
    ([0.693, 0.7, 0.707], [0.6, float("nan"), 0.6]),
    ([0.693, 0.7, 0.707], [0.6, 0.6]),
])
def test_supply_slope_rejects_a_bad_sweep(vdd, vb):
    with pytest.raises(rawfile.RawFileError):
        biastaps.supply_slope(vdd, vb)


LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
shunt = -1.234000e-05
tapshunt = -2.500000e-05
feed = -4.000000e-05
"""


def test_printed_reads_each_value():
    values = biastaps.printed(LOG, ("shunt", "tapshunt", "feed"))
    assert values == {"shunt": -1.234e-5, "tapshunt": -2.5e-5, "feed": -4e-5}


def test_printed_does_not_mix_names():
    assert biastaps.printed(LOG, ("feed",))["feed"] == -4e-5
    assert biastaps.printed(LOG, ("tapshunt",))["tapshunt"] == -2.5e-5


def test_printed_fails_on_a_missing_value():
    with pytest.raises(rawfile.RawFileError):
        biastaps.printed(LOG, ("shunt", "tapfeed"))


def test_printed_fails_on_a_repeated_value():
    with pytest.raises(rawfile.RawFileError):
        biastaps.printed(LOG + "shunt = -1e-06\n", ("shunt",))


def test_printed_fails_on_a_garbled_value():
    with pytest.raises(ValueError):
        biastaps.printed("shunt = nonsense\n", ("shunt",))


def die(vb=0.58, vl=0.167, vm=0.206, vh=0.248, vtp=0.214, iref=9.2e-6, iring=7.86e-3):
    return {"vb": vb, "vl": vl, "vm": vm, "vh": vh, "vtp": vtp, "iref": iref, "iring": iring}


NOMINAL = die()


def test_seed_figures_of_known_dice():
    seeded = {1: die(vl=0.160, vh=0.250, iring=8.25e-3), 2: die(vb=0.585, vm=0.206, iring=7.0e-3)}
    figures, worst = biastaps.seed_figures(NOMINAL, seeded)
    assert figures["seed_vl_margin_v"] == pytest.approx(0.010)
    assert figures["seed_vh_margin_v"] == pytest.approx(0.200)
    assert figures["seed_tap_headroom_v"] == pytest.approx(0.58 - 0.214 - 0.1 - 0.250)
    assert figures["seed_ring_current_pct"] == pytest.approx(100 * (1 - 7.0 / 7.86))
    assert figures["seed_vb_vm_shift_mv"] == pytest.approx(5.0)
    assert figures["seed_vb_min_v"] == pytest.approx(0.58)
    assert figures["seed_vb_max_v"] == pytest.approx(0.585)
    assert worst == {"seed_vl_margin_v": 1, "seed_vh_margin_v": 1, "seed_tap_headroom_v": 1,
                     "seed_ring_current_pct": 2, "seed_vb_vm_shift_mv": 2}


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_seed_figures_pick_the_worst_in_either_order(order):
    low, high = order
    seeded = {low: die(vl=0.140, vb=0.570, vm=0.203, iring=9.0e-3),
              high: die(vl=0.170, vb=0.590, vm=0.206, iring=7.5e-3)}
    figures, worst = biastaps.seed_figures(NOMINAL, seeded)
    # a vl under the floor is a negative margin, not its size
    assert figures["seed_vl_margin_v"] == pytest.approx(-0.010)
    assert worst["seed_vl_margin_v"] == low
    assert figures["seed_ring_current_pct"] == pytest.approx(100 * (9.0 / 7.86 - 1))
    assert worst["seed_ring_current_pct"] == low
    # vb - vm: 0.367 against 0.374 nominal, and 0.384
    assert figures["seed_vb_vm_shift_mv"] == pytest.approx(10.0)
    assert worst["seed_vb_vm_shift_mv"] == high
    assert figures["seed_tap_headroom_v"] == pytest.approx(0.570 - 0.214 - 0.1 - 0.248)
    assert worst["seed_tap_headroom_v"] == low


def test_seed_figures_take_the_highest_vh_and_vtp():
    seeded = {1: die(vh=0.300), 2: die(vtp=0.240), 3: die()}
    figures, worst = biastaps.seed_figures(NOMINAL, seeded)
    assert figures["seed_vh_margin_v"] == pytest.approx(0.150)
    assert figures["seed_tap_headroom_v"] == pytest.approx(0.58 - 0.214 - 0.1 - 0.300)
    assert worst["seed_tap_headroom_v"] == 1
    seeded[2] = die(vtp=0.280)
    assert biastaps.seed_figures(NOMINAL, seeded)[1]["seed_tap_headroom_v"] == 2


@pytest.mark.parametrize("nominal, seeded", [
    (NOMINAL, {}),
    (NOMINAL, {1: {key: value for key, value in die().items() if key != "vl"}}),
    (NOMINAL, {1: die(vm=float("nan"))}),
    ({key: value for key, value in die().items() if key != "iring"}, {1: die()}),
    (die(iring=0.0), {1: die()}),
])
def test_seed_figures_reject_a_missing_or_garbled_die(nominal, seeded):
    with pytest.raises(rawfile.RawFileError):
        biastaps.seed_figures(nominal, seeded)


def test_seed_figures_reject_text():
    with pytest.raises((rawfile.RawFileError, ValueError)):
        biastaps.seed_figures(NOMINAL, {1: die(vb="0.58 V")})


DECK = [
    "N.s01.xmro.xi.NMp a b c vdd pmos_lvt nfin=96 l=40n delvtrand=1.0e-03",
    "N.s01.xmro.xq.NMp a b c vdd pmos_lvt nfin=96 l=40n delvtrand=-2.5e-03",
    "N.s01.xmro.xib.NMp a b c vdd pmos_lvt nfin=96 l=40n delvtrand=3.0e-03",
    "N.s01.xmro.xqb.NMp a b c vdd pmos_lvt nfin=96 l=40n delvtrand=-1.0e-03",
    "N.s01.xbuf_i.NMp1 a b vdd vdd pmos_lvt nfin=8 l=20n delvtrand=-9.0e-03",
]


def test_triode_offset_takes_the_most_negative_draw():
    # a negative delvtrand raises |vtp| of a pmos
    assert biastaps.triode_offset(DECK, "s01") == (-2.5e-3, "xq")
    assert biastaps.triode_offset(list(reversed(DECK)), "s01") == (-2.5e-3, "xq")


def test_triode_offset_without_mismatch_is_zero():
    lines = [line.rsplit(" ", 1)[0] for line in DECK[:4]]
    assert biastaps.triode_offset(lines, "s01")[0] == 0.0


def test_triode_offset_needs_four_cells():
    with pytest.raises(rawfile.RawFileError):
        biastaps.triode_offset(DECK[1:], "s01")
    with pytest.raises(rawfile.RawFileError):
        biastaps.triode_offset(DECK, "s02")


LIBRARY_TEXT = """
.subckt bias iref vb vl vm vh vdd vss
NMa vb vb vdd vdd pmos_lvt nfin=4 l=20n
.ends bias
.subckt mro i q ib qb vb vctrl b0 b1 b2 b3 vdd vss
NMp i vctrl vb vdd pmos_lvt nfin=96 l=40n
NM1 vdd vb i vss nmos_lvt nfin=960 l=20n
.ends mro
.subckt clkbuf in inb out outb vdd vss
NMi out in vdd vdd pmos_lvt nfin=8 l=20n
.ends clkbuf
.subckt clkload in vdd vss
NMg vss in vss vss nmos_lvt nfin=2 l=20n
.ends clkload
.subckt cntload in vdd vss
NMg vss in vss vss nmos_lvt nfin=2 l=20n
.ends cntload
"""


def test_seed_lines_put_bias_and_pump_diode_on_their_own_supplies():
    library = biastaps.phases.subcircuits(LIBRARY_TEXT)
    lines = biastaps.seed_lines(library, "s01", 1)
    words = {line.split()[0]: line.split() for line in lines}
    assert words["N.s01.xbias.NMa"][1:5] == ["s01.vb", "s01.vb", "vddbias", "vddbias"]
    assert words["N.s01.Ncpd"][1:5] == ["s01.iref", "s01.iref", "vddcp", "vddcp"]
    # the ring and the buffers stay on the main supply
    assert words["N.s01.xmro.NM1"][1] == "vdd"
    assert words["N.s01.xbuf_i.NMi"][3:5] == ["vdd", "vdd"]
    assert not any("vddbias" in line or "vddcp" in line for line in lines
                   if not line.startswith(("N.s01.xbias.", "N.s01.Ncpd")))


def test_seed_lines_keep_the_phases_bench_draws():
    library = biastaps.phases.subcircuits(LIBRARY_TEXT)
    ours = [line.split()[-1] for line in biastaps.seed_lines(library, "s03", 3)
            if line.startswith("N.")]
    theirs = [line.split()[-1] for line in biastaps.phases.copy_deck(library, "s03", 3)
              if line.startswith("N.")]
    assert ours == theirs
    assert all(word.startswith("delvtrand=") for word in ours)


def test_slow_ramp_runs_fine_only_for_a_late_start(monkeypatch):
    calls = []
    slow = {}

    def startup(header, netlist, folder, final, ramp, name, step=None):
        calls.append((ramp, step))
        return (1, 300.0) if ramp == biastaps.RAMP else slow[step]

    monkeypatch.setattr(biastaps, "startup", startup)
    slow.update({biastaps.SLOW_RAMP_STEP: (1, 0.0), None: (1, 0.0)})
    assert biastaps.startups("h", "n", "f", 9.0) == {"startup_ok": 1, "startup_ns": 300.0,
                                                      "startup_slow_ns": 0.0}
    assert calls == [(biastaps.RAMP, None), (biastaps.SLOW_RAMP, biastaps.SLOW_RAMP_STEP)]

    # a late or missing start is measured again at the fine step
    for coarse, fine in (((1, 20.0), (1, 12.0)), ((0, -1.0), (0, -1.0))):
        calls.clear()
        slow.update({biastaps.SLOW_RAMP_STEP: coarse, None: fine})
        figures = biastaps.startups("h", "n", "f", 9.0)
        assert (figures["startup_ok"], figures["startup_slow_ns"]) == fine
        assert calls[-1] == (biastaps.SLOW_RAMP, None)


def startup_wave():
    time = np.arange(0, 101) * 1e-8
    settle = np.exp(-time / 2e-7)
    wave = {"i(vir)": 10e-6 * (1 - 0.5 * settle)}
    for tap, level in (("vl", 0.17), ("vm", 0.21), ("vh", 0.25)):
        wave[f"v({tap})"] = level + 0.1 * settle
    return time, wave, {"vl": 0.17, "vm": 0.21, "vh": 0.25, "iref": 10e-6}


def test_settled_at_takes_the_last_tap_or_reference():
    time, wave, settled = startup_wave()
    # 0.1 exp(-t / 200 ns) under 1 mV from 921 ns, 0.5 exp(...) under 1 % from 783 ns
    assert biastaps.settled_at(time, wave, settled) == pytest.approx(930e-9)
    wave["v(vm)"] = wave["v(vm)"] + 2e-3 * (time > 950e-9)
    assert biastaps.settled_at(time, wave, settled) is None


def test_ready_at_is_the_settling_without_a_probe(monkeypatch):
    time, wave, settled = startup_wave()
    assert biastaps.ready_at(time, wave, settled, 0.7) == biastaps.settled_at(time, wave, settled)
    monkeypatch.setattr(biastaps, "READY_PROBE", "v(rdy)")
    wave["v(rdy)"] = 0.7 * (time >= 500e-9)
    assert biastaps.ready_at(time, wave, settled, 0.7) == pytest.approx(500e-9)
    wave["v(rdy)"] = 0.0 * time
    assert biastaps.ready_at(time, wave, settled, 0.7) is None


def test_startup_table_counts_from_release():
    time = np.linspace(-1e-6, 3e-6, 4001)
    decay = np.exp(-np.clip(time, 0, None) / 1e-7)
    wave = {"i(vir)": 1e-5 * (1 - 0.5 * decay)}
    settled = {"iref": 1e-5}
    for tap, level in (("vl", 0.17), ("vm", 0.21), ("vh", 0.25)):
        wave[f"v({tap})"] = level + 0.02 * decay
        settled[tap] = level
    table = biastaps.startup_table(time, wave, settled, 600e-9, 500e-9)
    assert table["time_s"][0] == 0.0 and table["time_s"][1] == biastaps.STARTUP_STEP
    assert table["time_s"][-1] == pytest.approx(600e-9 + biastaps.STARTUP_AFTER)
    assert table["offset_v"]["vm"][0] == pytest.approx(0.02)
    assert table["iref_share"][0] == pytest.approx(0.5)
    assert table["offset_v"]["vh"][25] == pytest.approx(0.02 * np.exp(-2), abs=1e-6)
    assert (table["ready_s"], table["settled_s"]) == (600e-9, 500e-9)

