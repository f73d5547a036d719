import io
from pathlib import Path

import numpy as np
import pytest

import measure
import osc
import seedbracket
from model import params as model_params, sequencer
from synthetic import write_raw

CASES = Path(__file__).resolve().parent / "cases"


def synthetic():
    return model_params.load(CASES / "model_synthetic.json")


def die(params, scale=1.0, shift=0.0, slow=None):
    """A die as run_dice returns it: taps moved by shift, every frequency
    times scale, and the slowest band at vh times slow as well."""
    taps = {tap: params["taps"][tap] + shift for tap in seedbracket.TAPS}
    taps["vb"] = 0.6 + shift
    found = {}
    for band, values in params["ring"]["bands"].items():
        for value, tap in zip(values, seedbracket.TAPS):
            found[(band, tap)] = value * scale
    if slow is not None:
        band = max(params["ring"]["bands"])
        for tap in seedbracket.TAPS:
            found[(band, tap)] *= slow
    return taps, found


def test_segments_keep_vctrl_over_a_band_change():
    order = seedbracket.segments([3, 5, 9])
    assert order == [(3, "vl"), (3, "vm"), (3, "vh"), (5, "vh"), (5, "vm"), (5, "vl"),
                     (9, "vl"), (9, "vm"), (9, "vh")]


def test_windows_end_where_the_source_steps():
    values = [0.1, 0.2, 0.3]
    points = seedbracket.pwl(values)[len("pwl("):-1].split()
    steps = [float(points[index][:-1]) for index in range(2, len(points), 4)]
    windows = seedbracket.windows(len(values))
    assert steps == pytest.approx([stop for _, stop in windows][:-1])
    assert [stop - start for start, stop in windows] == pytest.approx(
        [seedbracket.MEASURE_NS] * len(values))


def test_die_frequencies_from_each_window(tmp_path):
    order = [(15, "vl"), (15, "vm"), (15, "vh")]
    rates = [4.2e9, 3.8e9, 3.35e9]
    stop = seedbracket.FIRST_NS + seedbracket.SEGMENT_NS * (len(order) - 1)
    time = np.arange(0, stop * 1e-9, 1e-12)
    ends = np.array([end for _, end in seedbracket.windows(len(order))]) * 1e-9
    rate = np.array(rates)[np.minimum(np.searchsorted(ends, time), len(rates) - 1)]
    phase = 2 * np.pi * np.cumsum(rate) * 1e-12
    raw = write_raw(tmp_path / "s01.raw", time, {"v(s01.i)": 0.3 + 0.3 * np.sin(phase),
                                                 "v(s01.ib)": 0.3 - 0.3 * np.sin(phase)})
    found = seedbracket.die_frequencies(raw, "s01", order)
    assert [found[key] for key in order] == pytest.approx(rates, rel=2e-3)


def test_a_window_without_edges_fails(tmp_path):
    time = np.arange(0, 20e-9, 1e-12)
    raw = write_raw(tmp_path / "s01.raw", time, {"v(s01.i)": np.zeros_like(time),
                                                 "v(s01.ib)": np.zeros_like(time)})
    with pytest.raises(measure.MeasureError):
        seedbracket.die_frequencies(raw, "s01", [(4, "vl")])


def test_die_params_scale_the_table_and_take_the_taps():
    params = synthetic()
    nominal = die(params)
    scaled = seedbracket.die_params(params, nominal, die(params, scale=1.02, shift=0.004))
    for band, values in params["ring"]["bands"].items():
        assert scaled["ring"]["bands"][band] == pytest.approx([1.02 * value for value in values])
    assert scaled["taps"]["vl"] == pytest.approx(params["taps"]["vl"] + 0.004)
    assert params["ring"]["bands"] == synthetic()["ring"]["bands"]


def test_the_nominal_die_brackets_every_modulus():
    params = synthetic()
    dice = {None: die(params), 1: die(params, scale=1.002)}
    verdicts = seedbracket.judge(params, dice, moduli=(14, 15, 16))
    assert all(item is not None and item[1] >= 0 for found in verdicts.values()
               for item in found.values())


def test_a_fast_slowest_band_fails_where_no_slower_band_is_left():
    params = synthetic()
    params["ring"]["bands"] = {band + 7: values for band, values in params["ring"]["bands"].items()}
    params["controller"]["drift"] = 40
    # a modulus just inside the slowest band's bracket: a die whose slowest
    # band runs 6 % fast has no slower band to move to
    window = sequencer.BRACKET_WINDOW / params["reference_hz"]
    count_vl, count_vh = [round(value * window) for value in params["ring"]["bands"][15][::2]]
    room = sequencer.margin(count_vl, count_vh, 40)
    divide = -(-(count_vh + room + 2) // sequencer.BRACKET_WINDOW)
    dice = {None: die(params), 1: die(params), 2: die(params, slow=1.06)}
    verdicts = seedbracket.judge(params, dice, moduli=(divide,))
    assert verdicts[1][divide] is not None
    assert verdicts[2][divide] is None
    # the nominal die fails once it runs fast by its room over the target
    band, room, shift = verdicts[None][divide]
    target = sequencer.BRACKET_WINDOW * divide
    assert band == 15 and room > 0
    assert shift == pytest.approx(room / (target - room), abs=0.005)
    assert seedbracket.report(verdicts, io.StringIO()) == [2]


def test_report_prints_the_count_and_the_least_room(capsys):
    verdicts = {None: {14: (15, 3, 0.001)}, 1: {14: (15, 9, 0.02)}, 2: {14: None},
                3: {14: (14, 5, 0.013)}}
    seedbracket.report(verdicts, io.StringIO())
    printed = capsys.readouterr().out
    assert "seed_bracket_failures = 1" in printed
    assert "seed_bracket_shift_pct = 1.3" in printed


class Table:
    def __init__(self, fast, slow):
        self.complete = sorted(fast)
        self.fast, self.slow = fast, slow


def test_bracket_range_takes_the_margin_off_both_ends():
    window = sequencer.BRACKET_WINDOW / osc.REFERENCE_HZ
    table = Table({0: 5.5e9, 15: 4.2e9}, {0: 4.3e9, 15: 3.35e9})
    low, high = osc.bracket_range(table, drift=40)
    count_vl, count_vh = round(4.2e9 * window), round(3.35e9 * window)
    assert low == pytest.approx((count_vh + sequencer.margin(count_vl, count_vh, 40)) / window)
    count_vl, count_vh = round(5.5e9 * window), round(4.3e9 * window)
    assert high == pytest.approx((count_vl - sequencer.margin(count_vl, count_vh, 40)) / window)
    assert low > 3.35e9 and high < 5.5e9


def test_bracket_range_without_an_accepted_band_fails():
    with pytest.raises(measure.MeasureError):
        osc.bracket_range(Table({3: 4.0e9}, {3: 4.0e9}), drift=40)
