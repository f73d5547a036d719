import numpy as np
import pytest

import bandplan
import measure
import osc
from synthetic import write_raw


def ring(frequency=4e9, start=1e-3, rate=2e9, swing=0.3, stop=12e-9, step=1e-12):
    """Differential ring voltage that grows from `start` at `rate` (1/s) and
    limits at `swing` peak."""
    time = np.arange(0, stop, step)
    amplitude = swing / np.sqrt(1 + (swing / start) ** 2 * np.exp(-2 * rate * time))
    return time, amplitude * np.cos(2 * np.pi * frequency * time)


def steady(frequency=4e9, swing=0.3, stop=12e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, swing * np.cos(2 * np.pi * frequency * time)


def reach_time(start, rate, swing, share):
    # amplitude of the ring() model reaches share * swing here
    return np.log((swing / start) ** 2 / (1 / share ** 2 - 1)) / (2 * rate)


def test_envelope_of_a_steady_sine():
    time, signal = steady()
    times, peaks = bandplan.envelope(time, signal)
    assert peaks == pytest.approx(np.full(peaks.size, 0.3), rel=1e-4)
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, 0.125e-9), abs=2e-12)


def test_growth_time_of_a_known_start():
    time, signal = ring(rate=2e9)
    grown, swing = bandplan.growth(time, signal)
    assert grown == pytest.approx(reach_time(1e-3, 2e9, 0.3, bandplan.FULL_SWING), abs=0.15e-9)
    assert swing == pytest.approx(0.6, rel=1e-3)
    # half the rate takes twice as long
    slow, _ = bandplan.growth(*ring(rate=1e9, stop=20e-9))
    assert slow == pytest.approx(2 * reach_time(1e-3, 2e9, 0.3, bandplan.FULL_SWING), abs=0.15e-9)


def test_growth_fails_while_still_growing():
    with pytest.raises(bandplan.NotSettled):
        bandplan.growth(*ring(rate=0.5e9, stop=8e-9))


def test_growth_fails_when_decaying_or_small():
    with pytest.raises(bandplan.NotStarting):
        bandplan.growth(*ring(rate=-1e9, stop=8e-9))
    with pytest.raises(bandplan.NotStarting):
        bandplan.growth(*ring(swing=0.1))
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(bandplan.NotStarting):
        bandplan.growth(time, 1e-4 * np.exp(-time / 1e-9))


def test_growth_rejects_a_garbled_signal():
    time, signal = ring()
    signal[100] = np.nan
    with pytest.raises(measure.MeasureError):
        bandplan.growth(time, signal)
    with pytest.raises(measure.MeasureError):
        bandplan.growth(time[:10], signal[:9])


def test_settled_frequency_over_fifty_cycles():
    time, signal = steady(frequency=4e9, stop=16e-9)
    assert osc.settled_frequency(time, signal, 50, 2e-9) == pytest.approx(4e9, rel=1e-5)
    time, signal = steady(frequency=2e9, stop=30e-9)
    assert osc.settled_frequency(time, signal, 50, 2e-9) == pytest.approx(2e9, rel=1e-5)


def test_settled_frequency_fails_on_a_moving_envelope():
    time, signal = ring(frequency=4e9, rate=1e9, stop=16e-9)
    with pytest.raises(bandplan.NotSettled):
        osc.settled_frequency(time, signal, 50, 2e-9)
    time, signal = steady(frequency=4e9, stop=10e-9)
    with pytest.raises(measure.MeasureError):
        osc.settled_frequency(time, signal, 50, 2e-9)


def test_control_for_a_falling_band():
    taps = [0.15, 0.23, 0.31]
    # frequency falls by 3 GHz/V at vm, with curvature
    def band(v):
        return 4e9 - 3e9 * (v - 0.23) - 5e9 * (v - 0.23) ** 2
    frequencies = [band(v) for v in taps]
    for vctrl in (0.17, 0.23, 0.30):
        assert bandplan.control_for(band(vctrl), taps, frequencies) == pytest.approx(vctrl, abs=1e-9)
    # a band whose frequency rises with vctrl is refused
    with pytest.raises(measure.MeasureError):
        bandplan.control_for(4e9, taps, frequencies[::-1])
    # a frequency outside the band
    with pytest.raises(measure.MeasureError):
        bandplan.control_for(6e9, taps, frequencies)


def table(ends):
    bias = {"vb": 0.62, "vl": 0.15, "vm": 0.23, "vh": 0.31}
    results = {}
    for band, (fast, slow) in enumerate(ends):
        results[f"b{band:02d}_vl"] = (fast, 1e-9, 0.6)
        results[f"b{band:02d}_vh"] = (slow, 2e-9, 0.6)
    return bandplan.BandTable(bias, results, [])


def test_band_table_gain_sign_and_rising_bands():
    bands = table([(5.0e9, 4.5e9), (4.6e9, 4.1e9), (4.0e9, 4.3e9)])
    assert bands.kvco[0] == pytest.approx(-0.5e9 / 0.16)
    assert bands.kvco[2] == pytest.approx(0.3e9 / 0.16)
    assert bands.rising() == [2]
    assert table([(4.0e9, 4.3e9), (5.0e9, 4.5e9)]).rising() == [0]


def test_band_choice_nearest_the_centre():
    bands = table([(5.0e9, 4.4e9), (4.6e9, 4.0e9), (4.2e9, 3.6e9)])
    assert bands.band_for(4.45e9) == 1
    assert bands.band_for(4.55e9) == 0
    assert bands.band_for(4.7e9) == 0
    assert bands.band_for(3.7e9) == 2
    assert bands.band_for(3.5e9) is None
    # the same choice with the bands listed the other way round
    flipped = table([(4.2e9, 3.6e9), (4.6e9, 4.0e9), (5.0e9, 4.4e9)])
    assert flipped.band_for(4.7e9) == 2
    assert flipped.band_for(3.7e9) == 0


def test_slowest_start_is_the_worst_of_unequal_cases():
    bands = table([(5.0e9, 4.5e9), (4.6e9, 4.1e9)])
    bands.results["b01_vl"] = (4.6e9, 7e-9, 0.6)
    assert osc.slowest_start(bands.results) == ("b01_vl", pytest.approx(7e-9))
    bands.results["b00_vh"] = (4.5e9, 9e-9, 0.6)
    assert osc.slowest_start(bands.results) == ("b00_vh", pytest.approx(9e-9))


# band ends of the tt corner, in GHz, as the oscillator bench measured them
TT_ENDS = [(8.975, 7.109), (7.881, 6.156), (6.876, 5.347), (6.038, 4.697), (5.348, 4.169),
           (4.795, 3.747), (4.346, 3.404), (3.980, 3.124), (3.677, 2.891), (3.427, 2.698),
           (3.216, 2.535), (3.037, 2.397), (2.881, 2.277), (2.747, 2.173), (2.630, 2.083),
           (2.530, 2.004)]


def local_search(ends, targets, dead=()):
    """Runs the local band search against a known table; returns the table
    it ends with and the bands it ran."""
    whole = table([(fast * 1e9, slow * 1e9) for fast, slow in ends])
    ran = list(bandplan.LOCAL_FIRST)
    for _ in range(bandplan.LOCAL_ROUNDS + 1):
        results = {key: value for key, value in whole.results.items()
                   if int(key[1:3]) in ran and int(key[1:3]) not in dead}
        known = bandplan.BandTable(whole.bias, results, [f"b{b:02d}_vl" for b in dead if b in ran])
        more = bandplan.bands_to_run(known, targets)
        if not more:
            return whole, known, ran
        assert not set(more) & set(ran)
        ran += more
    raise AssertionError("the search did not close")


@pytest.mark.parametrize("shift", [1.0, 0.62, 1.52, 1.25, 0.8])
def test_local_band_search_picks_the_band_of_the_whole_table(shift):
    ends = [(fast * shift, slow * shift) for fast, slow in TT_ENDS]
    targets = [3.5e9, 4.0e9, 4.5e9]
    whole, known, ran = local_search(ends, targets)
    for target in targets:
        assert known.band_for(target) == whole.band_for(target)
    assert len(ran) < bandplan.BANDS


def test_local_band_search_runs_only_the_holders_either_side_of_each_centre():
    whole, known, ran = local_search(TT_ENDS, [3.5e9, 4.0e9, 4.5e9])
    assert sorted(ran) == [4, 5, 6, 7, 8]
    # the first holder centred below the target is run too
    whole, known, ran = local_search(TT_ENDS, [3.0e9])
    assert known.band_for(3.0e9) == whole.band_for(3.0e9) == 9
    assert 10 in ran


def test_a_search_from_one_band_steps_along_the_usual_centre_ratio():
    whole = table([(fast * 1e9, slow * 1e9) for fast, slow in TT_ENDS])
    known = bandplan.BandTable(whole.bias, {key: value for key, value in whole.results.items()
                                            if key.startswith("b07")}, [])
    target = known.centre(7) / bandplan.CENTRE_STEP ** 3
    assert bandplan.bands_to_run(known, [target]) == [4]


def test_local_band_search_unreachable_target_and_dead_band():
    whole, known, ran = local_search(TT_ENDS, [20e9])
    assert known.band_for(20e9) is None and whole.band_for(20e9) is None
    # a band that does not start is passed over, and the choice is still that
    # of the whole table without it
    ends = TT_ENDS
    whole, known, ran = local_search(ends, [4.0e9], dead=(6,))
    assert known.band_for(4.0e9) in (5, 7)


def test_rest_run_takes_the_next_probe_where_no_operating_point(monkeypatch, tmp_path):
    decks = []

    def fake_run(text, folder, name, raw=True):
        decks.append(text)
        if len(decks) == 1:
            (folder / f"{name}.log").write_text(
                "case held_4p0\nError: The operating point could not be simulated "
                "successfully.\n")
            raise bandplan.spicerun.SimulationError(
                "held.sp failed (exit 0):\nError: The operating point could not be simulated "
                "successfully.")
        return tmp_path / f"{name}.raw", ""

    monkeypatch.setattr(bandplan.spicerun, "run", fake_run)
    bandplan.run_rest("h", "n", "m", [("held_4p0", 5, 0.2, 0.7, 10.0)], tmp_path, "held")
    assert len(decks) == 2
    assert f"[ {bandplan.PROBES[0]:g} 0 0" in decks[0]
    assert f"[ {bandplan.PROBES[1]:g} 0 0" in decks[1]


def test_rest_run_keeps_other_failures(monkeypatch, tmp_path):
    def fake_run(text, folder, name, raw=True):
        raise bandplan.spicerun.SimulationError("held.sp failed (exit 0):\ntimestep too small")

    monkeypatch.setattr(bandplan.spicerun, "run", fake_run)
    with pytest.raises(bandplan.spicerun.SimulationError):
        bandplan.run_rest("h", "n", "m", [("held_4p0", 5, 0.2, 0.7, 10.0)], tmp_path, "held")


class _Corner:
    vdd = 0.7


def test_pushing_runs_move_a_missed_aim_once(monkeypatch, tmp_path):
    runs = []
    answers = iter([3.90e9, 3.92e9, 3.999e9, 4.001e9])

    def fake_rest(header, netlist, mro, cases, folder, name, step_ps=bandplan.STEP_PS):
        runs.append((name, [case[2] for case in cases]))

    monkeypatch.setattr(bandplan, "run_rest", fake_rest)
    monkeypatch.setattr(osc, "held_frequency", lambda folder, name: next(answers))
    found = osc.pushing_runs("h", "n", "m", tmp_path, _Corner(), {4.0: (5, 0.2, -10e9)})
    assert [name for name, _ in runs] == ["pushing", "pushing_again1"]
    # 4.0 GHz missed by 2.25 %: vctrl moves by (4.0 - 3.91) GHz / -10 GHz/V
    assert runs[1][1] == [pytest.approx(0.191)] * 2
    band, vctrl, frequency, value = found[4.0]
    assert (band, vctrl, frequency) == (5, pytest.approx(0.191), pytest.approx(4.0e9))
    assert value == pytest.approx(measure.pushing(3.999e9, 4.001e9, 0.693, 0.707))


def test_pushing_pair_still_settling_runs_again_longer_once(monkeypatch, tmp_path):
    runs = []
    answers = iter([bandplan.NotSettled("the envelope moves by -1.00 %"), 3.999e9, 4.001e9])

    def held(folder, name):
        answer = next(answers)
        if isinstance(answer, Exception):
            raise answer
        return answer

    def fake_rest(header, netlist, mro, cases, folder, name, step_ps=bandplan.STEP_PS):
        runs.append((name, [case[4] for case in cases], [case[2] for case in cases]))

    monkeypatch.setattr(bandplan, "run_rest", fake_rest)
    monkeypatch.setattr(osc, "held_frequency", held)
    found = osc.pushing_runs("h", "n", "m", tmp_path, _Corner(), {4.0: (5, 0.2, -10e9)})
    assert [name for name, _, _ in runs] == ["pushing", "pushing_again1"]
    first, second = runs[0][1][0], runs[1][1][0]
    assert second == pytest.approx(first + osc.PUSH_LONGER_NS)
    assert runs[1][2] == [0.2, 0.2]
    assert found[4.0][2] == pytest.approx(4.0e9)


def test_pushing_pair_unsettled_twice_fails(monkeypatch, tmp_path):
    def held(folder, name):
        raise bandplan.NotSettled("the envelope moves by -1.50 %")

    monkeypatch.setattr(bandplan, "run_rest", lambda *args, **kwargs: None)
    monkeypatch.setattr(osc, "held_frequency", held)
    with pytest.raises(bandplan.NotSettled):
        osc.pushing_runs("h", "n", "m", tmp_path, _Corner(), {4.0: (5, 0.2, -10e9)})


def test_pushing_runs_keep_an_aim_within_tolerance(monkeypatch, tmp_path):
    runs = []
    answers = iter([3.995e9, 3.997e9])
    monkeypatch.setattr(bandplan, "run_rest", lambda *args, **kwargs: runs.append(args[5]))
    monkeypatch.setattr(osc, "held_frequency", lambda folder, name: next(answers))
    found = osc.pushing_runs("h", "n", "m", tmp_path, _Corner(), {4.0: (5, 0.2, -10e9)})
    assert runs == ["pushing"]
    assert found[4.0][1] == 0.2


@pytest.mark.parametrize("step, again", [(3.0, 2.0), (2.0, 1.0), (1.0, 0.5)])
def test_a_kicked_deck_that_stops_on_the_step_runs_once_more(monkeypatch, tmp_path, step, again):
    steps = []

    def run(deck, folder, name, raw=True):
        steps.append(float(deck.split("\ntran ")[1].split("p")[0]))
        if len(steps) < 3:
            (folder / f"{name}.log").write_text(
                "case kick_b05_vl\ndoAnalyses: TRAN:  Timestep too small\n")
            raise bandplan.spicerun.SimulationError("doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(bandplan.spicerun, "run", run)
    cases = [("kick_b05_vl", 5, 0.15, 0.7, 4.0)]
    with pytest.raises(bandplan.spicerun.SimulationError):
        bandplan.kicked_runs("h", "n", "m", tmp_path, cases, "kicked", step)
    assert steps == [step, again]
    bandplan.kicked_runs("h", "n", "m", tmp_path, cases, "kicked", step)
    assert steps == [step, again, step]


def test_only_the_kicked_cases_that_stop_run_again(monkeypatch, tmp_path):
    decks = []
    cases = [("kick_b10_vl", 10, 0.15, 0.7, 4.0), ("kick_b14_vl", 14, 0.15, 0.7, 5.0),
             ("kick_b14_vh", 14, 0.25, 0.7, 5.0)]

    def run(deck, folder, name, raw=True):
        decks.append((name, deck))
        if len(decks) == 1:
            # the middle case stops at the first step
            (folder / f"{name}.log").write_text(
                'case kick_b10_vl\nbinary raw file "kick_b10_vl.raw"\n'
                "case kick_b14_vl\ndoAnalyses: TRAN:  Timestep too small; trouble with node\n"
                'binary raw file "kick_b14_vl.raw"\n'
                'case kick_b14_vh\nbinary raw file "kick_b14_vh.raw"\n')
            raise bandplan.spicerun.SimulationError("doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(bandplan.spicerun, "run", run)
    bandplan.kicked_runs("h", "n", "m", tmp_path, cases, "kicked3", 3.0)
    assert [name for name, _ in decks] == ["kicked3", "kicked3_again"]
    again = decks[1][1]
    assert "write kick_b14_vl.raw" in again and "\ntran 2p" in again
    assert "kick_b10_vl" not in again and "kick_b14_vh" not in again


def test_a_kicked_deck_that_fails_otherwise_is_not_run_again(monkeypatch, tmp_path):
    calls = []

    def run(deck, folder, name, raw=True):
        calls.append(name)
        raise bandplan.spicerun.SimulationError("Error: unknown subckt: mro")

    monkeypatch.setattr(bandplan.spicerun, "run", run)
    with pytest.raises(bandplan.spicerun.SimulationError):
        bandplan.kicked_runs("h", "n", "m", tmp_path, [("kick_b05_vl", 5, 0.15, 0.7, 4.0)],
                             "kicked", 3.0)
    assert calls == ["kicked"]


REST_LOG = """binary raw file "taps.raw"
case b00_vl
binary raw file "b00_vl.raw"
case b00_vh
Warning: singular matrix
Error: The operating point could not be simulated successfully.
Error during 'write': no writable vector found.
case b01_vl
binary raw file "b01_vl.raw"
"""


def test_case_outcomes_reads_each_case_from_its_own_part_of_the_log():
    cases = [("b00_vl", 0, 0.2, 0.7), ("b00_vh", 0, 0.25, 0.7), ("b01_vl", 1, 0.2, 0.7),
             ("b01_vh", 1, 0.25, 0.7)]
    assert bandplan.case_outcomes(REST_LOG, cases) == {
        "b00_vl": "finished", "b00_vh": "no operating point", "b01_vl": "finished",
        "b01_vh": "failed"}


def test_rest_deck_runs_again_only_the_cases_without_an_operating_point(tmp_path, monkeypatch):
    cases = [("b00_vl", 0, 0.2, 0.7), ("b00_vh", 0, 0.25, 0.7), ("b01_vl", 1, 0.2, 0.7)]
    decks = []

    def run(text, folder, name, raw=True):
        decks.append((name, text))
        if len(decks) == 1:
            (folder / f"{name}.log").write_text(REST_LOG)
            raise bandplan.spicerun.SimulationError("no operating point")
        return None, ""

    monkeypatch.setattr(bandplan.spicerun, "run", run)
    bandplan.run_rest("h", "n", "m", cases, tmp_path, "bands")
    assert [name for name, _ in decks] == ["bands", "bands_probe1"]
    again = decks[1][1]
    assert "echo case b00_vh" in again and "echo case b00_vl" not in again
    assert f"[ {bandplan.PROBES[1]:g} 0 0" in again


def test_rest_deck_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    cases = [("b00_vl", 0, 0.2, 0.7), ("b01_vh", 1, 0.25, 0.7)]

    def run(text, folder, name, raw=True):
        (folder / f"{name}.log").write_text(REST_LOG)
        raise bandplan.spicerun.SimulationError("stopped")

    monkeypatch.setattr(bandplan.spicerun, "run", run)
    with pytest.raises(bandplan.spicerun.SimulationError):
        bandplan.run_rest("h", "n", "m", cases, tmp_path, "bands")


def test_a_rest_case_runs_only_from_an_operating_point():
    cases = [("b00_vl", 0, 0.2, 0.7, 5.0), ("b00_vh", 0, 0.25, 0.7, 5.0)]
    lines = bandplan.ring_deck("h", "n", "m", cases, start="rest").splitlines()
    for name, *_ in cases:
        case = lines[lines.index(f"echo case {name}"):]
        case = case[:case.index("destroy all")]
        guard = case.index("if length(v(i)) > 0")
        assert case.index("op") < guard < case.index("tran 2p 5.000n 0 2p") < case.index("else")
        assert case[-1] == "end"


def test_a_kicked_case_runs_unguarded():
    text = bandplan.ring_deck("h", "n", "m", [("kick_b00_vl", 0, 0.2, 0.7, 5.0)])
    assert "if length" not in text and "tran 2p 5.000n 0 2p" in text
