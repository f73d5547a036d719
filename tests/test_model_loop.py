import math

import numpy as np
import pytest

from model.loop import Loop


def second_order(icp, kvco, divide, r1, c1):
    """Natural frequency (rad/s) and damping of the loop without C2 and delay."""
    natural = math.sqrt(icp * kvco / (divide * c1))
    return natural, r1 * c1 * natural / 2


def test_bandwidth_and_peaking_of_a_second_order_loop():
    icp, kvco, divide, r1, c1 = 50e-6, 2e9, 16, 10e3, 20e-12
    loop = Loop(icp, -kvco, divide, r1, c1, 1e-18, delay=0.0)
    natural, damping = second_order(icp, kvco, divide, r1, c1)
    # by hand: natural 17.68 Mrad/s, damping 1.768
    assert natural == pytest.approx(1.7678e7, rel=1e-4)
    term = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(term + math.sqrt(term ** 2 + 1)) / (2 * math.pi)
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=1e-3)
    assert bandwidth == pytest.approx(10.739e6, rel=1e-3)
    # peak of (1 + 4 z^2 x) / ((1 - x)^2 + 4 z^2 x), x = (w / wn)^2
    z2 = damping ** 2
    x = (math.sqrt(1 + 8 * z2) - 1) / (4 * z2)
    peak = 10 * math.log10((1 + 4 * z2 * x) / ((1 - x) ** 2 + 4 * z2 * x))
    assert loop.peaking_db() == pytest.approx(peak, rel=1e-3)
    assert peak == pytest.approx(0.494, abs=2e-3)


def test_crossover_of_the_design_loop():
    # above the zero and below the pole |L| = Icp R1 Kvco / (2 pi f N)
    loop = Loop(55e-6, -2.1e9, 16, 8e3, 22e-12, 0.37e-12)
    assert loop.crossover() == pytest.approx(55e-6 * 8e3 * 2.1e9 / (2 * math.pi * 16), rel=0.03)


def test_sampling_delay_adds_peaking_and_loses_phase():
    undelayed = Loop(55e-6, -2.1e9, 16, 8e3, 22e-12, 0.37e-12, delay=0.0)
    delayed = Loop(55e-6, -2.1e9, 16, 8e3, 22e-12, 0.37e-12)
    lost = undelayed.phase_margin() - delayed.phase_margin()
    assert lost == pytest.approx(360 * delayed.crossover() * 2e-9, rel=0.05)
    assert delayed.peaking_db() > undelayed.peaking_db()


def test_error_transfer_is_one_minus_the_closed_loop():
    loop = Loop(40e-6, -5e9, 14, 8e3, 22e-12, 0.37e-12)
    grid = np.logspace(5, 8, 50)
    assert np.allclose(loop.error(grid), 1 - loop.closed(grid))
    assert abs(loop.closed(1e4)) == pytest.approx(1, abs=1e-3)
    assert abs(loop.error(1e4)) < 1e-2


def test_phase_step_decays_from_its_step():
    loop = Loop(55e-6, -2.1e9, 16, 8e3, 22e-12, 0.37e-12)
    times = np.linspace(0, 1e-6, 501)
    error = loop.phase_step(times, 40e-12)
    assert error[0] == pytest.approx(40e-12)
    assert abs(error[-1]) < 0.5e-12
    # fast part of the response within a few crossover periods
    assert abs(error[np.searchsorted(times, 50e-9)]) < 8e-12


def test_bad_values_fail():
    with pytest.raises(ValueError):
        Loop(0, -2e9, 16, 8e3, 22e-12, 0.37e-12)
    with pytest.raises(ValueError):
        Loop(55e-6, 0, 16, 8e3, 22e-12, 0.37e-12)
