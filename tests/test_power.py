import numpy as np
import pytest

import measure
import pll
import power
import rawfile

VDD = 0.7


def supplies(time, currents):
    names = ["time"] + [f"i({power.source(block)})" for block in currents]
    data = np.column_stack([time] + list(currents.values()))
    return rawfile.Plot("test", names, data)


def square(time, low, high=0.0):
    # low (drawn) over the first half of every reference cycle
    phase = (time / pll.PERIOD) % 1.0
    return np.where(phase < 0.5, low, high)


def test_square_current_gives_its_mean_power():
    time = np.arange(0, 4 * pll.PERIOD, 0.5e-12)
    currents = {block: square(time, -1e-3 * (index + 1))
                for index, block in enumerate(power.BLOCKS)}
    found = power.block_power(supplies(time, currents), VDD, 0.3 * pll.PERIOD, 3)
    for index, block in enumerate(power.BLOCKS):
        assert found[block] == pytest.approx(VDD * 0.5e-3 * (index + 1), rel=1e-3)


def test_partial_cycles_do_not_bias_the_mean():
    time = np.arange(0, 4 * pll.PERIOD, 0.5e-12)
    currents = {block: square(time, -2e-3, -1e-3) for block in power.BLOCKS}
    found = power.block_power(supplies(time, currents), VDD, 0.1 * pll.PERIOD, 2)
    assert found["ring"] == pytest.approx(VDD * 1.5e-3, rel=1e-3)


def test_missing_supply_current_fails():
    time = np.arange(0, 2 * pll.PERIOD, 1e-12)
    currents = {block: np.full_like(time, -1e-3) for block in power.BLOCKS if block != "filter"}
    with pytest.raises(measure.MeasureError):
        power.block_power(supplies(time, currents), VDD, 0.0, 1)


@pytest.mark.parametrize("cycles", [0, 0.5])
def test_window_under_one_cycle_fails(cycles):
    time = np.arange(0, 2 * pll.PERIOD, 1e-12)
    currents = {block: np.full_like(time, -1e-3) for block in power.BLOCKS}
    with pytest.raises(measure.MeasureError):
        power.block_power(supplies(time, currents), VDD, 0.0, cycles)


def test_window_past_the_run_fails():
    time = np.arange(0, 0.8 * pll.PERIOD, 1e-12)
    currents = {block: np.full_like(time, -1e-3) for block in power.BLOCKS}
    with pytest.raises(measure.MeasureError):
        power.block_power(supplies(time, currents), VDD, 0.0, 1)
