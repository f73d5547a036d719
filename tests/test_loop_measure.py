import numpy as np
import pytest

import measure
import pll
import rawfile

VDD = 0.7


def plot_of(time, **signals):
    names = ["time"] + [f"v({name})" for name in signals]
    data = np.column_stack([time] + list(signals.values()))
    return rawfile.Plot("test", names, data)


def square(time, period, delay, high=0.5):
    phase = ((time - delay) / period) % 1.0
    return np.where(phase < high, VDD, 0.0)


def test_ring_rate_of_a_known_clock():
    time = np.arange(0, pll.PROBE_STOP, 0.5e-12)
    probe = plot_of(time, out_i=square(time, 250e-12, 0.3e-9), fb=np.zeros_like(time))
    assert pll.ring_rate(probe, VDD, 1e-9) == pytest.approx(4e9, rel=1e-4)
    assert pll.ring_rate(probe, VDD, 1e-9, 4e-9) == pytest.approx(4e9, rel=1e-4)
    probe = plot_of(time, fb=square(time, 1.6e-9, 0.3e-9))
    assert pll.ring_rate(probe, VDD, 0.0) == pytest.approx(pll.DIVIDE / 1.6e-9, rel=1e-4)


def test_ring_rate_needs_edges():
    time = np.arange(0, pll.PROBE_STOP, 1e-12)
    probe = plot_of(time, out_i=np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        pll.ring_rate(probe, VDD, 0.0)


def test_reference_lands_ahead_of_the_next_feedback_edge():
    time = np.arange(0, pll.PROBE_STOP, 1e-12)
    # reference at its 1 ns delay plus 12 ps of driver delay, feedback off by 1.3 ns
    reference = square(time, pll.PERIOD, 1e-9 + 12e-12)
    feedback = square(time, pll.PERIOD, 2.3e-9, high=1 / 16)
    probe = plot_of(time, ref=reference, fb=feedback)
    delay, release, first = pll.place_reference(probe, VDD)
    edges = measure.crossings(time, feedback, VDD / 2)
    predicted = edges[-1] + pll.PERIOD
    assert first == pytest.approx(predicted - pll.PHASE_ERROR, abs=1.5e-12)
    assert release == pytest.approx(first - 2e-9)
    # a reference edge placed with that delay falls on first
    driver = 12e-12
    wrapped = ((first - (delay + driver)) / pll.PERIOD + 0.5) % 1.0 - 0.5
    assert wrapped * pll.PERIOD == pytest.approx(0, abs=1.5e-12)


def test_reference_follows_a_faster_loop():
    time = np.arange(0, pll.PROBE_STOP, 1e-12)
    reference = square(time, pll.PERIOD, 1e-9)
    feedback = square(time, pll.PERIOD, 2.3e-9, high=1 / 16)
    probe = plot_of(time, ref=reference, fb=feedback)
    _, _, first = pll.place_reference(probe, VDD)
    _, _, stretched = pll.place_reference(probe, VDD, stretch=1 - 2e-4)
    edges = measure.crossings(time, feedback, VDD / 2)
    predicted = edges[-1] + pll.PERIOD
    assert first - stretched == pytest.approx(2e-4 * predicted, abs=1e-13)


def test_reference_after_a_warm_up():
    # the loop starts at 9.5 ns of a warm-up; its first target edge lies
    # FIRST_EDGE or more into the loop run, on the warm-up's feedback grid
    time = np.arange(0, 14e-9, 1e-12)
    probe = plot_of(time, ref=square(time, pll.PERIOD, 1e-9 + 12e-12),
                    fb=square(time, pll.PERIOD, 2.3e-9, high=1 / 16))
    delay, release, first = pll.place_reference(probe, VDD, origin=9.5e-9)
    assert first == pytest.approx(18.3e-9 - 9.5e-9 - pll.PHASE_ERROR, abs=3e-12)
    assert first + pll.PHASE_ERROR >= pll.FIRST_EDGE
    assert release == pytest.approx(first - 2e-9)
    assert 1e-9 <= delay < 1e-9 + pll.PERIOD
    wrapped = ((first - (delay + 12e-12)) / pll.PERIOD + 0.5) % 1.0 - 0.5
    assert wrapped * pll.PERIOD == pytest.approx(0, abs=1.5e-12)


def test_snapshot_moves_the_filter_alone():
    state = {"xpll.vctrl": 0.25, "xpll.xlf.rc": 0.25, "xpll.xlf.c1": 0.2501,
             "xpll.xmro.xi.pg": 0.25, "xpll.vb": 0.56, "xpll.xcp.upc": 0.25, "rv2": 0.25}
    shifted = pll.moved(state, 0.01)
    assert shifted["xpll.xlf.c1"] == pytest.approx(0.2601)
    assert shifted["xpll.xmro.xi.pg"] == pytest.approx(0.26)
    assert shifted["rv2"] == pytest.approx(0.26)
    assert shifted["xpll.vb"] == 0.56 and shifted["xpll.xcp.upc"] == 0.25


def test_count_check_sees_a_wrong_modulus():
    time = np.arange(0, 80e-9, 1e-12)
    clock = square(time, 0.25e-9, 0.01e-9)
    feedback_16 = np.arange(1, 20) * 16 * 0.25e-9 + 0.005e-9
    plot = plot_of(time, out_i=clock)
    ok, counts = pll.count_check(plot, feedback_16, VDD, 10)
    assert ok and counts == [16] * 9
    feedback_15 = np.arange(1, 20) * 15 * 0.25e-9 + 0.005e-9
    ok, counts = pll.count_check(plot, feedback_15, VDD, 10)
    assert not ok and counts == [15] * 9


def test_first_correction_sign():
    time = np.linspace(0, 10e-9, 10001)
    edge = 5e-9
    falling = np.where(time < edge, 0.3, 0.29)
    rising = np.where(time < edge, 0.3, 0.31)
    reference = np.array([edge])
    assert pll.first_correction(plot_of(time, vctrl=falling), "v(vctrl)", reference, [40e-12])
    assert not pll.first_correction(plot_of(time, vctrl=rising), "v(vctrl)", reference, [40e-12])
    assert pll.first_correction(plot_of(time, vctrl=rising), "v(vctrl)", reference, [-40e-12])
    assert not pll.first_correction(plot_of(time, vctrl=falling), "v(vctrl)", reference, [-40e-12])


def test_icp_code_follows_the_controller():
    # tt of the first cut: 8 kohm, 1.02 uA, 4.44 GHz/V at N = 16 gave code 25
    assert pll.icp_code(16, -4.44e9, 8e3, 1.02e-6) == pytest.approx(24.97, abs=0.01)
    assert pll.icp_code(18, -4.44e9, 8e3, 1.02e-6) == pytest.approx(24.97 * 18 / 16, abs=0.01)
    assert pll.icp_code(16, -4.44e9, 8e3 * 1.2, 1.02e-6) == pytest.approx(24.97 / 1.2, abs=0.01)
    with pytest.raises(measure.MeasureError):
        pll.icp_code(16, -4.44e9, 8e3, 0.0)
    with pytest.raises(measure.MeasureError):
        pll.icp_code(16, 0.0, 8e3, 1e-6)


def linear_loop(phase_error, speed, icp, kvco, r1, c1, c2, frequency, stop, step=0.1e-9):
    """Euler run of the pump's mean-current model; returns time and phase error."""
    theta, fast, slow = phase_error, speed / abs(kvco), speed / abs(kvco)
    times, errors = [], []
    for index in range(int(stop / step)):
        into = icp * theta / pll.PERIOD
        theta, fast, slow = (theta - abs(kvco) * fast / frequency * step,
                             fast + (into - (fast - slow) / r1) / c2 * step,
                             slow + (fast - slow) / r1 / c1 * step)
        times.append(index * step)
        errors.append(theta)
    return np.array(times), np.array(errors)


def test_tail_free_offset_removes_the_slow_tail():
    values = dict(icp=17e-6, kvco=-5.4e9, r1=9.6e3, c1=26.4e-12, c2=0.444e-12, frequency=4e9)
    offset = pll.tail_free_offset(40e-12, **values)
    # the ring starts slow when the reference leads, by a few hundred ppm
    assert -600e-6 < offset / 4e9 < -50e-6
    assert pll.tail_free_offset(-40e-12, **values) == pytest.approx(-offset)
    assert pll.tail_free_offset(80e-12, **values) == pytest.approx(2 * offset)
    time, plain = linear_loop(40e-12, 0.0, stop=400e-9, **values)
    time, preset = linear_loop(40e-12, offset, stop=400e-9, **values)
    late = (time > 150e-9) & (time < 278e-9)
    assert np.ptp(plain[late]) > 0.3e-12
    assert np.ptp(preset[late]) < 0.1 * np.ptp(plain[late])
    with pytest.raises(measure.MeasureError):
        pll.tail_free_offset(40e-12, **dict(values, icp=0.0))


def test_ripple_finds_the_reference_tone():
    time = np.linspace(0, 200e-9, 200001)
    vctrl = 0.3 + 0.2e-3 * np.sin(2 * np.pi * 250e6 * time + 0.4) \
        + 0.1e-3 * np.sin(2 * np.pi * 500e6 * time)
    spread, tone = pll.ripple(time, vctrl, 50e-9, 32)
    assert tone == pytest.approx(0.2e-3, rel=1e-3)
    assert 0.4e-3 < spread < 0.6e-3
    _, tone = pll.ripple(time, 0.3 + 0.1e-3 * np.sin(2 * np.pi * 500e6 * time), 50e-9, 32)
    assert tone < 1e-7
    with pytest.raises(measure.MeasureError):
        pll.ripple(time, vctrl, 100e-9, 32)
    with pytest.raises(measure.MeasureError):
        pll.ripple(time, vctrl[:-1], 50e-9, 32)


def test_spur_of_a_known_tone():
    # 0.2 mV at 250 MHz through 4.44 GHz/V: beta = 3.55e-3, sidebands at -55 dBc
    assert pll.spur_dbc(0.2e-3, -4.44e9) == pytest.approx(-55.01, abs=0.02)
    assert pll.spur_dbc(0.4e-3, 4.44e9) == pytest.approx(-55.01 + 6.02, abs=0.02)
    with pytest.raises(measure.MeasureError):
        pll.spur_dbc(0.0, -4.44e9)


def pump_sweep(up, down, leak=0.0):
    out = np.linspace(0.15, 0.45, 61)
    slope = np.linspace(-0.01, 0.01, 61)
    return out, -(up * (1 + slope)) + leak, down * (1 - slope) + leak, np.full(61, leak)


def test_pump_figures_of_known_currents():
    taps = {"vl": 0.2, "vm": 0.3, "vh": 0.4}
    out, up, down, off = pump_sweep(46e-6, 47e-6, leak=2e-9)
    figures = pll.pump_figures(out, up, down, off, taps, 64)
    assert figures["lsb"] == pytest.approx(46.5e-6 / 64, rel=1e-6)
    assert figures["leak"] == pytest.approx(2e-9)
    sink, source = figures["at"]["vm"]
    assert sink == pytest.approx(46e-6, rel=1e-6) and source == pytest.approx(47e-6, rel=1e-6)
    # mismatch is worst at vl, where up has fallen and down has risen
    slope = -0.01 + 0.02 * (0.2 - 0.15) / 0.3
    sink, source = 46e-6 * (1 + slope), 47e-6 * (1 - slope)
    assert figures["mismatch"] == pytest.approx((source - sink) / ((source + sink) / 2), rel=1e-3)
    assert figures["droop"] == pytest.approx(0.01, rel=1e-3)
    # the same currents the other way round give the same mismatch
    out, up, down, off = pump_sweep(47e-6, 46e-6)
    assert pll.pump_figures(out, up, down, off, taps, 64)["lsb"] == pytest.approx(46.5e-6 / 64)


def test_pump_figures_reject_swapped_or_short_sweeps():
    taps = {"vl": 0.2, "vm": 0.3, "vh": 0.4}
    out, up, down, off = pump_sweep(46e-6, 47e-6)
    with pytest.raises(measure.MeasureError):
        pll.pump_figures(out, down, up, off, taps, 64)
    with pytest.raises(measure.MeasureError):
        pll.pump_figures(out[:2], up[:2], down[:2], off[:2], taps, 64)
    with pytest.raises(measure.MeasureError):
        pll.pump_figures(out, up, down, off, taps, 0)


def test_only_the_operating_point_has_a_shunt():
    point = pll.finish(["loop"], ["v(fb)"], 10e-9, 4e-12, None)
    assert pll.OPTIONS in point
    transient = pll.finish(["loop"], ["v(fb)"], 10e-9, 4e-12, {"xpll.vctrl": 0.25, "fb": 0.0})
    assert "rshunt" not in transient
    assert ".ic v(xpll.vctrl)=0.25" in transient
    assert not any(line.lower().startswith("r") for line in transient.splitlines())


class FakeRing:
    """Frequencies that fall with the band and from vl to vh."""

    def __init__(self, dead=()):
        self.dead = dead

    def measure(self, keys):
        tap = {"vl": 1.05, "vm": 1.0, "vh": 0.95}
        return [0.0 if band in self.dead else 6e9 / (1 + 0.1 * band) * tap[name]
                for band, name in keys]


def test_band_search_and_bracket():
    ring = FakeRing()
    bands = pll.band_search(ring, [4.0e9, 3.5e9])
    # slowest band at or above the target at vm: 6 / (1 + 0.1 b) >= 4 gives b = 5
    assert bands[4.0e9] == 5 and bands[3.5e9] == 7
    assert pll.bracket(ring, 4.0e9, bands[4.0e9]) == 5
    # a target just above a band's vl end moves to the faster band
    assert pll.bracket(ring, 6e9 / 1.5 * 1.051, 5) == 4
    with pytest.raises(measure.MeasureError):
        pll.bracket(ring, 9e9, 0)
    # a band that does not start counts nothing and reads as too slow
    assert pll.band_search(FakeRing(dead=(8,)), [1e9])[1e9] == 7


def test_drift_left_of_a_settling_clock():
    time = np.arange(40e-9, 60e-9, 0.25e-12)
    rate = 4e9 + 200e6 * np.exp(-time / 17e-9)
    phase = np.cumsum(rate) * 0.25e-12
    probe = plot_of(time, out_i=VDD / 2 * (1 + np.sin(2 * np.pi * phase)))
    left, fitted, rates = pll.drift_left(probe, VDD, 60e-9, 12e-9, 17e-9)
    assert fitted == pytest.approx(17e-9, rel=0.05)
    assert left == pytest.approx(200e6 * np.exp(-60e-9 / 17e-9), rel=0.05)
    assert rates[0] > rates[1] > rates[2]


def test_cycle_charge_of_a_known_pulse():
    time = np.arange(0, 8e-9, 1e-12)
    # 10 uA for 50 ps from 1 ns, and -10 uA for 60 ps from 2 ns
    current = np.where((time >= 1e-9) & (time < 1.05e-9), 10e-6, 0.0)
    current += np.where((time >= 2e-9) & (time < 2.06e-9), -10e-6, 0.0)
    assert pll.cycle_charge(time, current, 0.5e-9) == pytest.approx(-0.1e-15, abs=0.02e-15)
    assert pll.cycle_charge(time, current, 0.5e-9, 1.0e-9) == pytest.approx(0.5e-15, rel=0.05)


def test_cycle_charge_outside_the_run_fails():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        pll.cycle_charge(time, np.zeros_like(time), 1e-9)
    with pytest.raises(measure.MeasureError):
        pll.cycle_charge(time, np.zeros(3), 0.0, 1e-9)


def test_balance_point_of_a_known_line():
    # 12 uA of pump current, balanced at +5 ps
    offsets = [-6e-12, 0.0, 6e-12, 12e-12]
    charges = [-12e-6 * (offset - 5e-12) for offset in offsets]
    offset, slope = pll.balance_point(offsets, charges)
    assert offset == pytest.approx(5e-12, abs=1e-15)
    assert slope == pytest.approx(-12e-6)
    # the same points in the other order
    offset, _ = pll.balance_point(offsets[::-1], charges[::-1])
    assert offset == pytest.approx(5e-12, abs=1e-15)
    charges = [-12e-6 * (offset + 3e-12) for offset in offsets]
    assert pll.balance_point(offsets, charges)[0] == pytest.approx(-3e-12, abs=1e-15)


def test_balance_point_needs_a_falling_line():
    with pytest.raises(measure.MeasureError):
        pll.balance_point([0.0, 1e-12], [0.0, 1e-18])
    with pytest.raises(measure.MeasureError):
        pll.balance_point([1e-12], [0.0])
    with pytest.raises(measure.MeasureError):
        pll.balance_point([0.0, 1e-12], [0.0, float("nan")])


def test_drift_left_of_a_clock_that_does_not_settle():
    # windows of 4 ns at 4.0004, 3.9996 and 4.0004 GHz, no exponential in them
    time = np.arange(48e-9, 60e-9, 0.25e-12)
    rate = np.where((time >= 52e-9) & (time < 56e-9), 3.9996e9, 4.0004e9)
    phase = np.cumsum(rate) * 0.25e-12
    probe = plot_of(time, out_i=VDD / 2 * (1 + np.sin(2 * np.pi * phase)))
    left, fitted, rates = pll.drift_left(probe, VDD, 60e-9, 12e-9)
    assert left == 0.0 and fitted == 0.0
    assert rates[1] < rates[0] and rates[1] < rates[2]
