import numpy as np
import pytest

import bandplan
import measure
import phases
import rawfile

VDD = 0.7
FREQUENCY = 4e9
PERIOD = 1 / FREQUENCY
STEP = 1e-12
RAMP = 12e-12


def clock(time, phase_deg, duty=0.5, delay=100e-12):
    """Trapezoid clock whose edges cross vdd/2 at known times."""
    start = delay + phase_deg / 360 * PERIOD
    cycles = np.arange(-1, int(time[-1] / PERIOD) + 2)
    rise = start + cycles * PERIOD
    fall = rise + duty * PERIOD
    points = np.column_stack([rise - RAMP / 2, rise + RAMP / 2,
                              fall - RAMP / 2, fall + RAMP / 2]).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], cycles.size)
    return np.interp(time, points, levels)


def four_phases(places, duties=(0.5, 0.5, 0.5, 0.5), cycles=24):
    time = np.arange(0, cycles * PERIOD, STEP)
    return time, [clock(time, place, duty) for place, duty in zip(places, duties)]


def edges_of(time, signals):
    return [measure.crossings(time, signal, VDD / 2) for signal in signals]


def write_raw(path, time, signals, tag="nom"):
    names = ["time"] + [f"v({tag}.out_{phase})" for phase in phases.PHASES]
    header = ["Title: phases test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([time] + list(signals)).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())
    return path


# quadrature

def test_ideal_quadrature_reads_zero():
    time, signals = four_phases((0, 90, 180, 270))
    assert measure.quadrature_error(edges_of(time, signals)) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("places", [(0, 92, 180, 270), (0, 90, 178, 270),
                                    (0, 90, 180, 272), (-2, 90, 180, 270)])
def test_two_degree_skew(places):
    time, signals = four_phases(places)
    edges = edges_of(time, signals)
    assert measure.quadrature_error(edges) == pytest.approx(2.0, abs=0.05)


def test_spacings_carry_the_skew_in_order():
    time, signals = four_phases((0, 92, 180, 270))
    spacings = measure.quadrature_spacings(edges_of(time, signals))
    assert spacings == pytest.approx([92, 88, 90, 90], abs=0.05)
    assert spacings.sum() == pytest.approx(360)


@pytest.mark.parametrize("places", [(0, 91, 180, 268), (0, 88, 180, 271)])
def test_worst_spacing_is_picked_in_either_order(places):
    time, signals = four_phases(places)
    assert measure.quadrature_error(edges_of(time, signals)) == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("order", [(0, 2, 1, 3), (1, 0, 2, 3), (0, 3, 2, 1), (0, 1, 3, 2)])
def test_swapped_phases_are_refused(order):
    time, signals = four_phases((0, 92, 180, 270))
    swapped = [signals[index] for index in order]
    with pytest.raises(measure.MeasureError, match="order"):
        measure.quadrature_error(edges_of(time, swapped))


def test_a_clock_at_half_rate_is_refused():
    time, signals = four_phases((0, 90, 180, 270))
    slow = np.arange(0, time[-1], 2 * PERIOD)
    edges = edges_of(time, signals)
    edges[1] = slow + 0.25 * PERIOD
    with pytest.raises(measure.MeasureError):
        measure.quadrature_error(edges)


def test_too_few_cycles_fail():
    time, signals = four_phases((0, 90, 180, 270), cycles=12)
    with pytest.raises(measure.MeasureError):
        measure.quadrature_error(edges_of(time, signals), cycles=20)


# duty cycle

@pytest.mark.parametrize("duty", [0.40, 0.60, 0.503])
def test_known_duty_reads_back(duty):
    time, signals = four_phases((0, 90, 180, 270), duties=(duty,) * 4)
    assert measure.duty_cycle(time, signals[0], VDD / 2) == pytest.approx(duty, abs=1e-4)


def test_inverted_clock_reads_the_complement():
    time, signals = four_phases((0, 90, 180, 270), duties=(0.4,) * 4)
    assert measure.duty_cycle(time, VDD - signals[0], VDD / 2) == pytest.approx(0.6, abs=1e-4)


def test_flat_signal_has_no_duty():
    time = np.arange(0, 24 * PERIOD, STEP)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, np.full(time.size, VDD), VDD / 2)


# raw files through the bench

def test_bench_figures_from_a_raw_file(tmp_path):
    time, signals = four_phases((0, 92, 180, 270), duties=(0.48, 0.5, 0.5, 0.53))
    path = write_raw(tmp_path / "set.raw", time, signals)
    figures = phases.copy_figures(*phases.outputs(path, "nom"), VDD, settle=0.5e-9)
    assert figures["error"] == pytest.approx(2.0, abs=0.05)
    assert figures["duty"] == pytest.approx([48, 50, 50, 53], abs=0.01)
    assert figures["frequency"] == pytest.approx(FREQUENCY, rel=1e-4)
    assert figures["drift"] == pytest.approx(0, abs=0.01)


def test_a_window_inside_the_start_up_is_refused(tmp_path):
    time, signals = four_phases((0, 90, 180, 270))
    path = write_raw(tmp_path / "set.raw", time, signals)
    with pytest.raises(phases.ShortRun):
        phases.copy_figures(*phases.outputs(path, "nom"), VDD, settle=2e-9, cycles=20)


def test_drift_between_the_window_halves(tmp_path):
    time, signals = four_phases((0, 90, 180, 270))
    # q moves 1 degree later in the second half of the last 20 cycles
    late = four_phases((0, 91, 180, 270))[1][1]
    signals[1] = np.where(time > 13.1 * PERIOD, late, signals[1])
    figures = phases.copy_figures(time, signals, VDD, cycles=20)
    assert figures["drift"] == pytest.approx(1.0, abs=0.05)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        phases.outputs(tmp_path / "absent.raw", "nom")


def test_truncated_raw_file_fails(tmp_path):
    time, signals = four_phases((0, 90, 180, 270))
    path = write_raw(tmp_path / "set.raw", time, signals)
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) // 2])
    with pytest.raises(rawfile.RawFileError):
        phases.outputs(path, "nom")


def test_raw_file_without_an_output_fails(tmp_path):
    time, signals = four_phases((0, 90, 180, 270))
    path = write_raw(tmp_path / "set.raw", time, signals, tag="s01")
    with pytest.raises(rawfile.RawFileError):
        phases.outputs(path, "nom")


# deck

CELLS = """
.subckt inv a y vdd vss
NMp y a vdd vdd pmos_lvt nfin=4 l=20n ; comment
NMn y a vss vss nmos_lvt nfin=1
+ l=20n
Cw y vss {0.15f*wscale}
.ends inv
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends pair
"""


def offsets(lines):
    return {line.split()[0]: float(line.split("delvtrand=")[1])
            for line in lines if "delvtrand=" in line}


def test_each_instance_gets_its_own_draw():
    library = phases.subcircuits(CELLS)

    def nets(node):
        return node if node in ("0", "vdd") else f"s01.{node}"

    lines = phases.flatten(["Xa in out vdd 0 pair"], library, "s01", nets,
                           iter(np.arange(1.0, 5.0)))
    drawn = offsets(lines)
    assert len(drawn) == 4
    assert drawn["N.s01.xa.x1.NMp"] == pytest.approx(15e-3 / 2)
    assert drawn["N.s01.xa.x1.NMn"] == pytest.approx(2 * 15e-3)
    assert drawn["N.s01.xa.x2.NMp"] == pytest.approx(3 * 15e-3 / 2)
    assert "N.s01.xa.x2.NMn s01.out s01.xa.m 0 0 nmos_lvt nfin=1 l=20n" in lines[4]
    assert "C.s01.xa.x1.Cw s01.xa.m 0 {0.15f*wscale}" in lines


def test_seeds_are_reproducible_and_differ():
    library = phases.subcircuits(CELLS)
    library["clkbuf"] = (["in", "inb", "out", "outb", "vdd", "vss"],
                         ["Xi in out vdd vss inv", "Xib inb outb vdd vss inv"])
    library["clkload"] = (["in", "vdd", "vss"], ["Xi in x vdd vss inv"])
    library["cntload"] = (["in", "vdd", "vss"], ["Xi in x vdd vss inv"])
    library["bias"] = (["iref", "vb", "vl", "vm", "vh", "vdd", "vss"], ["Xi vb vl vdd vss inv"])
    library["mro"] = (["i", "q", "ib", "qb", "vb", "vctrl", "b0", "b1", "b2", "b3", "vdd", "vss"],
                      ["Xi i q vdd vss inv"])
    first = offsets(phases.copy_deck(library, "s01", 1))
    again = offsets(phases.copy_deck(library, "s01", 1))
    other = offsets(phases.copy_deck(library, "s01", 2))
    assert first == again
    assert first.keys() == other.keys()
    assert first != other
    assert len(set(first.values())) == len(first)
    assert not offsets(phases.copy_deck(library, "nom", None))


def test_operating_point_draws_match_the_whole_copy(monkeypatch, tmp_path):
    library = phases.subcircuits(CELLS)
    for cell, ports in (("clkbuf", ["in", "inb", "out", "outb", "vdd", "vss"]),
                        ("clkload", ["in", "vdd", "vss"]), ("cntload", ["in", "vdd", "vss"])):
        library[cell] = (ports, ["Xi in x vdd vss inv"])
    library["bias"] = (["iref", "vb", "vl", "vm", "vh", "vdd", "vss"],
                       ["Xi vb vl vdd vss inv", "Xj vm vh vdd vss pair"])
    library["mro"] = (["i", "q", "ib", "qb", "vb", "vctrl", "b0", "b1", "b2", "b3", "vdd", "vss"],
                      ["Xi i q vdd vss inv"])
    decks = []

    def run(text, folder, name):
        decks.append(text)
        raise phases.spicerun.SimulationError("stop here")

    monkeypatch.setattr(phases.spicerun, "run", run)
    with pytest.raises(phases.spicerun.SimulationError):
        phases.seed_taps("h", library, tmp_path, 0.7, (3, 7))
    drawn = offsets(decks[0].splitlines())
    whole = offsets(phases.copy_deck(library, "s07", 7))
    assert len([name for name in drawn if ".s07." in name]) == 7
    for name, value in drawn.items():
        if ".s07." in name:
            assert whole[name] == value
    assert not [name for name in drawn if ".nom." in name and drawn[name]]


PAIR = {"clkbuf": (["in", "inb", "out", "outb", "vdd", "vss"], []),
        "clkload": (["in", "vdd", "vss"], []), "cntload": (["in", "vdd", "vss"], [])}


def test_pair_buffers_and_equal_loads():
    lines = phases.buffer_lines(PAIR)
    assert "Xbuf_i i ib out_i out_ib vdd 0 clkbuf" in lines
    assert "Xbuf_q q qb out_q out_qb vdd 0 clkbuf" in lines
    assert sum(line.endswith("clkbuf") for line in lines) == 2
    for phase in phases.PHASES:
        assert f"Xload_{phase} out_{phase} vdd 0 clkload" in lines
        assert f"Xcnt_{phase} out_{phase} vdd 0 cntload" in lines
        assert f"Clane_{phase} out_{phase} 0 20f" in lines


@pytest.mark.parametrize("cell, ports", [("clkbuf", ["in", "out", "vdd", "vss"]),
                                         ("clkload", ["in", "inb", "vdd", "vss"]),
                                         ("cntload", ["in", "en", "vdd", "vss"])])
def test_unknown_ports_fail(cell, ports):
    library = dict(PAIR)
    library[cell] = (ports, [])
    with pytest.raises(measure.MeasureError):
        phases.buffer_lines(library)


def test_missing_load_cell_fails():
    library = dict(PAIR)
    del library["cntload"]
    with pytest.raises(measure.MeasureError, match="cntload"):
        phases.buffer_lines(library)


# saved state

def write_state_raw(path, names, values):
    header = ["Title: phases test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", "No. Points: 2", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.array([[0.0] * len(names), values], dtype="<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())
    return path


def test_state_is_the_last_point_without_the_bias(tmp_path):
    names = ["time", "nom.i", "v(nom.xbuf_i.a)", "nom.xbias.x", "nom.vb", "nom.out_i",
             "n.nom.xmro.xi.nm1#dp", "s01.i", "vdd"]
    path = write_state_raw(tmp_path / "state.raw", names, [1e-9, 0.4, 0.35, 0.2, 0.62, 0.7,
                                                           0.1, 0.3, 0.7])
    state = phases.last_state(path, "nom")
    assert state == {"i": 0.4, "xbuf_i.a": 0.35, "out_i": 0.7}


def test_state_without_outputs_fails(tmp_path):
    path = write_state_raw(tmp_path / "state.raw", ["time", "s01.out_i"], [1e-9, 0.7])
    with pytest.raises(rawfile.RawFileError):
        phases.last_state(path, "nom")


def test_state_moves_onto_a_seeded_copy():
    lines = phases.state_lines("s03", {f"n{index}": 0.1 * index for index in range(10)})
    assert len(lines) == 2
    assert lines[0].startswith(".ic v(s03.n0)=0 v(s03.n1)=0.1")
    assert lines[1] == ".ic v(s03.n8)=0.8 v(s03.n9)=0.9"


# each seed at its own target

TAPS = {"vb": 0.58, "vl": 0.15, "vm": 0.2, "vh": 0.25}


def band_table(bands=range(16)):
    results = {}
    for band in bands:
        fast = 6e9 * 0.85 ** band
        results[f"b{band:02d}_vl"] = (fast, 0.0, 0.0)
        results[f"b{band:02d}_vh"] = (0.8 * fast, 0.0, 0.0)
    return bandplan.BandTable(TAPS, results, [])


def scaled(model, band, vctrl, ratio, shift=0.0):
    """A seed's frequency: the nominal band scaled, with vctrl shift above the nominal."""
    return ratio * model.frequency(band, vctrl - shift)


@pytest.mark.parametrize("ratio", [0.96, 1.04])
def test_a_missed_seed_moves_vctrl_the_right_way(ratio):
    model = phases.BandModel(band_table())
    band, vctrl = 5, 0.2
    target = model.frequency(band, vctrl)
    moved = phases.next_aim(band, vctrl, ratio * target, target, 0.15, 0.25, 0.0, model, {})
    assert moved[0] == band
    # slow seeds need a lower vctrl, because the band falls as vctrl rises
    assert (moved[1] < vctrl) == (ratio < 1)
    assert scaled(model, *moved, ratio) == pytest.approx(target, rel=1e-9)


def test_a_seed_on_target_stays():
    model = phases.BandModel(band_table())
    target = model.frequency(5, 0.2)
    inside = 0.9 * phases.SEED_TOLERANCE
    for ratio in (1 + inside, 1 - inside):
        assert phases.next_aim(5, 0.2, ratio * target, target, 0.15, 0.25, 0.0, model, {}) is None
    for ratio in (1.021, 1 + 1.1 * phases.SEED_TOLERANCE, 1 - 1.1 * phases.SEED_TOLERANCE):
        assert phases.next_aim(5, 0.2, ratio * target, target, 0.15, 0.25, 0.0, model,
                               {}) is not None


def test_the_move_follows_the_seed_taps():
    model = phases.BandModel(band_table())
    target = model.frequency(5, 0.2)
    # taps 20 mV higher and the ring 3 % slow
    band, vctrl = phases.next_aim(5, 0.22, 0.97 * target, target, 0.17, 0.27, 0.02, model, {})
    assert band == 5
    assert vctrl < 0.22
    assert scaled(model, band, vctrl, 0.97, 0.02) == pytest.approx(target, rel=1e-9)


def test_two_runs_in_a_band_give_its_gain():
    model = phases.BandModel(band_table())
    target = model.frequency(5, 0.2)

    # a seed with twice the nominal gain
    def seed(vctrl):
        return target + 2 * (model.frequency(5, vctrl) - target) + 0.2e9

    first, second = 0.2, 0.205
    moved = phases.next_aim(5, second, seed(second), target, 0.15, 0.25, 0.0, model, {},
                            previous=(5, first, seed(first)))
    assert moved[0] == 5
    assert seed(moved[1]) == pytest.approx(target, rel=1e-3)
    # a run in another band gives no gain
    other = phases.next_aim(5, second, seed(second), target, 0.15, 0.25, 0.0, model, {},
                            previous=(4, first, seed(first)))
    assert other[1] != pytest.approx(moved[1], abs=1e-4)


@pytest.mark.parametrize("ratio, band", [(0.85, 4), (1.3, 6)])
def test_a_move_past_a_tap_takes_the_next_band(ratio, band):
    model = phases.BandModel(band_table())
    target = model.frequency(5, 0.2)
    left = {}
    moved = phases.next_aim(5, 0.2, ratio * target, target, 0.15, 0.25, 0.0, model, left)
    assert moved[0] == band
    assert 0.15 <= moved[1] <= 0.25
    assert left == {5: band - 5}


@pytest.mark.parametrize("ratio, band", [(0.6, 2), (1.9, 9)])
def test_bands_that_the_scaled_table_rules_out_are_skipped(ratio, band):
    model = phases.BandModel(band_table())
    target = model.frequency(5, 0.2)
    left = {}
    moved = phases.next_aim(5, 0.2, ratio * target, target, 0.15, 0.25, 0.0, model, left)
    assert moved[0] == band
    assert scaled(model, *moved, ratio) == pytest.approx(target, rel=1e-9)
    assert left == {5: 1 if band > 5 else -1}


def test_the_next_band_is_measured_where_the_table_lacks_it():
    asked = []

    def more(band):
        asked.append(band)
        return 6e9 * 0.85 ** band, 4.8e9 * 0.85 ** band

    model = phases.BandModel(band_table(bands=[5]), more)
    target = model.frequency(5, 0.2)
    assert phases.next_aim(5, 0.2, 1.3 * target, target, 0.15, 0.25, 0.0, model, {})[0] == 6
    assert asked == [6]


def test_a_band_that_does_not_start_is_unreachable():
    model = phases.BandModel(band_table(bands=[5]), lambda band: None)
    target = model.frequency(5, 0.2)
    with pytest.raises(phases.Unreachable):
        phases.next_aim(5, 0.2, 1.3 * target, target, 0.15, 0.25, 0.0, model, {})


@pytest.mark.parametrize("band, tap, ratio", [(0, 0.15, 0.5), (15, 0.25, 2.0)])
def test_past_the_end_of_the_bank_runs_at_the_tap_then_is_unreachable(band, tap, ratio):
    model = phases.BandModel(band_table())
    target = model.frequency(band, 0.2)
    assert phases.next_aim(band, 0.2, ratio * target, target, 0.15, 0.25, 0.0, model,
                           {}) == (band, tap)
    with pytest.raises(phases.Unreachable):
        phases.next_aim(band, tap, ratio * target, target, 0.15, 0.25, 0.0, model, {})


def test_a_gap_between_two_bands_is_unreachable():
    model = phases.BandModel(band_table())
    target = model.frequency(5, 0.25) * 0.97
    # band 5 was left as too fast at vh; band 6 runs too slow at its vl
    with pytest.raises(phases.Unreachable):
        phases.next_aim(6, 0.15, 0.9 * target, target, 0.15, 0.25, 0.0, model, {5: 1})


def test_crossed_seed_taps_are_unreachable():
    model = phases.BandModel(band_table())
    with pytest.raises(phases.Unreachable):
        phases.next_aim(5, 0.2, 3e9, 4e9, 0.25, 0.15, 0.0, model, {})


def test_unreachable_seeds_are_counted(monkeypatch):
    def run_seed(*args):
        if args[8] == 3:
            raise phases.Unreachable("seed 3 at 4.0 GHz: beyond the bank")
        return {"frequency": 4e9}, [(5, 0.2, 4e9)]

    monkeypatch.setattr(phases, "run_seed", run_seed)
    taps = {seed: TAPS for seed in (None, 1, 2, 3, 4)}
    found, unreachable = phases.run_seeds("h", {}, "f", 4.0, (5, 0.2, -1e10), 4e9, 0.7, {},
                                          (1, 2, 3, 4), taps, None)
    assert unreachable == [3]
    assert sorted(found) == [1, 2, 4]


@pytest.mark.parametrize("lead", [0.97, 1.03])
def test_a_lead_beyond_the_tolerance_moves_the_first_run(monkeypatch, tmp_path, lead):
    model = phases.BandModel(band_table())
    target = model.frequency(5, 0.2) / 1e9
    fake = FakeSeed(monkeypatch, model, lead)
    figures, runs = phases.run_seed("h", {}, tmp_path, target, (5, 0.2, -1e10), target * 1e9,
                                    0.7, ({"i": 0.4}, TAPS["vb"]), 3, TAPS, TAPS, model,
                                    lead=lead)
    assert len(fake.runs) == 1
    assert (fake.runs[0][2] < 0.2) == (lead < 1)
    assert fake.runs[0][3] == phases.SETTLE_NS
    assert figures["frequency"] == pytest.approx(target * 1e9, rel=1e-9)


def test_a_lead_within_the_tolerance_keeps_the_first_aim(monkeypatch, tmp_path):
    model = phases.BandModel(band_table())
    target = model.frequency(5, 0.2) / 1e9
    fake = FakeSeed(monkeypatch, model, 1.01)
    phases.run_seed("h", {}, tmp_path, target, (5, 0.2, -1e10), target * 1e9, 0.7,
                    ({"i": 0.4}, TAPS["vb"]), 3, TAPS, TAPS, model, lead=1.01)
    assert fake.runs[0][1:3] == (5, 0.2)


def test_a_lead_past_a_tap_keeps_the_first_aim():
    model = phases.BandModel(band_table())
    target = model.frequency(5, 0.2)
    # a band change would start the seed's plates from the nominal band
    assert phases.carried_aim((5, 0.2), 0.8 * target, target, TAPS, 0.0, model) == (5, 0.2)


def test_leads_come_from_plain_first_runs(monkeypatch):
    def run_seed(*args):
        seed, lead = args[8], args[12]
        vctrl = 0.2 if lead is None else 0.19
        return {"frequency": 4e9}, [(5, vctrl, 4e9 * (1 + seed / 100))]

    monkeypatch.setattr(phases, "run_seed", run_seed)
    taps = {seed: TAPS for seed in (None, 1, 2)}
    leads = {2: 0.9}
    phases.run_seeds("h", {}, "f", 4.0, (5, 0.2, -1e10), 4e9, 0.7, {}, (1, 2), taps, None,
                     leads)
    # seed 1 ran at the plain first aim, seed 2 at its carried one
    assert leads == {1: pytest.approx(1.01), 2: 0.9}


def test_first_aim_moves_with_the_taps():
    own = {"vl": 0.17, "vm": 0.225, "vh": 0.29}
    assert phases.first_aim((5, 0.21, -1e10), TAPS, own) == (5, pytest.approx(0.235))
    assert phases.first_aim((5, 0.27, -1e10), TAPS, own) == (5, pytest.approx(0.29))
    assert phases.first_aim((5, 0.1, -1e10), TAPS, own) == (5, pytest.approx(0.17))


def test_band_model_inverts_through_the_middle_tap():
    table = band_table(bands=[5])
    table.middle[5] = 0.85 * table.fast[5]
    model = phases.BandModel(table)
    assert model.frequency(5, 0.2) == pytest.approx(0.85 * table.fast[5])
    assert model.frequency(5, 0.175) == pytest.approx(0.925 * table.fast[5])
    for vctrl in (0.12, 0.175, 0.22, 0.3):
        assert model.control(5, model.frequency(5, vctrl)) == pytest.approx(vctrl)


def test_band_model_refuses_a_rising_band():
    table = band_table(bands=[5])
    table.middle[5] = 1.1 * table.fast[5]
    with pytest.raises(measure.MeasureError):
        phases.BandModel(table)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_deviation_in_either_order(order):
    runs = list({(1, 4.0): 4.04e9, (2, 3.5): 3.43e9, (3, 4.5): 4.49e9}.items())[::order]
    deviation, key = phases.worst_deviation(dict(runs))
    assert key == (2, 3.5)
    assert deviation == pytest.approx(0.02)


def test_worst_deviation_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        phases.worst_deviation({})


def test_run_frequency_of_a_slow_seed():
    time, signals = four_phases((0, 90, 180, 270), cycles=24)
    rising = measure.crossings(time, signals[0], VDD / 2)
    assert phases.run_frequency(time, signals[0], VDD / 2, 1e-9) == pytest.approx(FREQUENCY)
    # fewer than three edges after the settling time: the half settling counts
    late = rising[-2] - 1e-12
    assert phases.run_frequency(time, signals[0], VDD / 2, late) == pytest.approx(FREQUENCY)
    with pytest.raises(phases.ShortRun):
        phases.run_frequency(time, signals[0], VDD / 2, 2 * time[-1])


def test_a_state_moves_with_the_seed_vb():
    state = {"i": 0.4, "xmro.xi.g": 0.58, "xmro.xi.pg": 0.2, "xmro.xq.s3": 0.05,
             "xbuf_i.a": 0.35, "out_i": 0.7}
    moved = phases.moved_state(state, -0.1, 0.48)
    assert moved == {"i": pytest.approx(0.3), "xmro.xi.g": pytest.approx(0.48),
                     "xmro.xq.s3": pytest.approx(-0.05), "xbuf_i.a": 0.35, "out_i": 0.7,
                     "vb": 0.48}
    assert state["i"] == 0.4


def test_a_nominal_copy_that_misses_runs_again_from_its_own_state(monkeypatch, tmp_path):
    runs = []
    frequencies = iter([3.9e9, 4.0e9])

    def simulate(header, library, folder, name, copies, band, vctrl, supply, stop_ns, step_ps,
                 state, window_ns):
        runs.append((name, vctrl, state, stop_ns - window_ns))

    monkeypatch.setattr(phases, "simulate", simulate)
    monkeypatch.setattr(phases, "outputs", lambda raw, tag: (None, [None] * 4))
    monkeypatch.setattr(phases, "copy_figures",
                        lambda *args: {"frequency": next(frequencies), "drift": 0.0})
    monkeypatch.setattr(phases, "saved", lambda raw, tag: ({"i": 0.4, "out_i": 0.7}, 0.59))
    figures, state, point = phases.run_nominal("h", {}, tmp_path, 4.0, (5, 0.2, -10e9), 0.7,
                                               0.58)
    assert [run[0] for run in runs] == ["nom_4p0", "nom_4p0_1"]
    assert runs[0][2] is None and runs[0][3] == pytest.approx(phases.NOMINAL_SETTLE_NS)
    # the ring's nodes follow vb down to its operating point
    assert runs[1][2] == {"i": pytest.approx(0.39), "out_i": 0.7, "vb": 0.58}
    assert runs[1][3] == pytest.approx(phases.NOMINAL_RERUN_SETTLE_NS)
    assert point[1] == pytest.approx(0.19) and runs[1][1] == point[1]
    assert figures["frequency"] == 4.0e9


def test_a_nominal_copy_on_target_runs_once(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(phases, "simulate", lambda *args: runs.append(args[3]))
    monkeypatch.setattr(phases, "outputs", lambda raw, tag: (None, [None] * 4))
    monkeypatch.setattr(phases, "copy_figures", lambda *args: {"frequency": 3.99e9})
    monkeypatch.setattr(phases, "saved", lambda raw, tag: ({"i": 0.4}, 0.59))
    phases.run_nominal("h", {}, tmp_path, 4.0, (5, 0.2, -10e9), 0.7, 0.58)
    assert runs == ["nom_4p0"]


class FakeSeed:
    """A seed whose ring runs at the nominal band scaled by `ratio`, for run_seed."""

    def __init__(self, monkeypatch, model, ratio, settled=True):
        self.runs = []
        self.model, self.ratio, self.settled = model, ratio, settled
        monkeypatch.setattr(phases, "simulate", self.simulate)
        monkeypatch.setattr(phases, "outputs", lambda raw, tag: (None, [None] * 4))
        monkeypatch.setattr(phases, "saved", lambda raw, tag: ({"i": 0.4}, TAPS["vb"]))
        monkeypatch.setattr(phases, "run_frequency", lambda *args: self.frequency)
        monkeypatch.setattr(phases, "copy_figures", self.figures)

    def simulate(self, header, library, folder, name, copies, band, vctrl, supply, stop_ns,
                 step_ps, state, window_ns):
        self.runs.append((name, band, vctrl, stop_ns - window_ns))
        self.frequency = self.ratio * self.model.frequency(band, vctrl)

    def figures(self, *args):
        return {"frequency": self.frequency, "drift": 0.0 if self.settled else 0.5}


def test_a_slow_seed_runs_again_at_a_lower_vctrl(monkeypatch, tmp_path):
    model = phases.BandModel(band_table())
    target = model.frequency(5, 0.2) / 1e9
    fake = FakeSeed(monkeypatch, model, 0.95)
    figures, runs = phases.run_seed("h", {}, tmp_path, target, (5, 0.2, -1e10), target * 1e9,
                                    0.7, ({"i": 0.4}, TAPS["vb"]), 3, TAPS, TAPS, model)
    assert [run[0] for run in fake.runs] == [f"s03_{phases.tag_of(target)}",
                                             f"s03_{phases.tag_of(target)}_1"]
    assert fake.runs[1][2] < 0.2
    assert [run[3] for run in fake.runs] == [phases.SETTLE_NS, phases.RERUN_SETTLE_NS]
    assert figures["frequency"] == pytest.approx(target * 1e9, rel=1e-9)
    assert len(runs) == 2


def test_a_band_change_settles_longer(monkeypatch, tmp_path):
    model = phases.BandModel(band_table())
    target = model.frequency(5, 0.2) / 1e9
    fake = FakeSeed(monkeypatch, model, 0.8)
    phases.run_seed("h", {}, tmp_path, target, (5, 0.2, -1e10), target * 1e9, 0.7,
                    ({"i": 0.4}, TAPS["vb"]), 3, TAPS, TAPS, model)
    assert [run[1] for run in fake.runs] == [5, 4]
    assert fake.runs[1][3] == phases.BAND_SETTLE_NS


def test_a_drifting_seed_runs_again_once(monkeypatch, tmp_path):
    model = phases.BandModel(band_table())
    target = model.frequency(5, 0.2) / 1e9
    fake = FakeSeed(monkeypatch, model, 1.0, settled=False)
    figures, runs = phases.run_seed("h", {}, tmp_path, target, (5, 0.2, -1e10), target * 1e9,
                                    0.7, ({"i": 0.4}, TAPS["vb"]), 3, TAPS, TAPS, model)
    assert len(fake.runs) == 2
    assert fake.runs[0][1:3] == fake.runs[1][1:3]
    assert figures["drift"] == 0.5


def test_a_spent_count_leaves_the_last_run(monkeypatch, tmp_path):
    model = phases.BandModel(band_table())
    target = model.frequency(5, 0.2) / 1e9
    fake = FakeSeed(monkeypatch, model, 1.0)
    # a seed whose frequency swings between two runs at the same point
    swings = iter([0.9, 1.1] * phases.SEED_RUNS)
    monkeypatch.setattr(phases, "run_frequency", lambda *args: next(swings) * fake.frequency)
    figures, runs = phases.run_seed("h", {}, tmp_path, target, (5, 0.2, -1e10), target * 1e9,
                                    0.7, ({"i": 0.4}, TAPS["vb"]), 3, TAPS, TAPS, model)
    assert len(fake.runs) == phases.SEED_RUNS
    assert len(runs) == phases.SEED_RUNS


@pytest.mark.parametrize("ratio, band", [(0.9, 4), (1.1, 6)])
def test_a_band_that_does_not_tune_is_left(ratio, band):
    model = phases.BandModel(band_table())
    target = model.frequency(5, 0.2)
    # two runs 10 mV apart at the same frequency
    moved = phases.next_aim(5, 0.21, ratio * target, target, 0.15, 0.25, 0.0, model, {},
                            previous=(5, 0.2, ratio * target))
    assert moved[0] == band
