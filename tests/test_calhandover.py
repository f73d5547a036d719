import numpy as np
import pytest

import calhandover
import measure


def ring(pieces, step=1e-12):
    """Differential ring phases made of (frequency, amplitude, duration) pieces."""
    time, plus = [], []
    start = 0.0
    for frequency, amplitude, duration in pieces:
        local = np.arange(0, duration, step)
        time.append(start + local)
        plus.append(amplitude / 2 * np.sin(2 * np.pi * frequency * local))
        start += duration
    time = np.concatenate(time)
    plus = np.concatenate(plus)
    return time, 0.3 + plus, 0.3 - plus


def test_shortest_period_finds_the_faster_piece():
    time, plus, minus = ring([(1e9, 0.4, 20e-9), (2e9, 0.4, 20e-9)])
    assert calhandover.shortest_period(time, plus, minus) == pytest.approx(0.5e-9, rel=1e-3)
    time, plus, minus = ring([(2e9, 0.4, 20e-9), (1e9, 0.4, 20e-9)])
    assert calhandover.shortest_period(time, plus, minus) == pytest.approx(0.5e-9, rel=1e-3)


def test_shortest_period_skips_a_ring_that_does_not_swing():
    time, plus, minus = ring([(4e9, 0.02, 20e-9), (1e9, 0.4, 20e-9)])
    assert calhandover.shortest_period(time, plus, minus) == pytest.approx(1e-9, rel=1e-3)


def test_shortest_period_fails_without_a_running_ring():
    time, plus, minus = ring([(2e9, 0.02, 40e-9)])
    with pytest.raises(measure.MeasureError):
        calhandover.shortest_period(time, plus, minus)


def test_shortest_period_fails_on_a_garbled_trace():
    time, plus, minus = ring([(2e9, 0.4, 40e-9)])
    plus[100] = np.nan
    with pytest.raises(measure.MeasureError):
        calhandover.shortest_period(time, plus, minus)


def test_step_keeps_the_points_a_cycle():
    step = calhandover.step_for(120e-12)
    assert step == pytest.approx(4.3e-12, abs=1e-16)
    assert 120e-12 / step >= calhandover.POINTS * calhandover.MARGIN


def test_step_is_capped():
    assert calhandover.step_for(600e-12) == calhandover.MAX_STEP


@pytest.mark.parametrize("period", [0.0, -600e-12, float("nan")])
def test_step_rejects_a_bad_period(period):
    with pytest.raises(measure.MeasureError):
        calhandover.step_for(period)


def test_running_needs_the_swing_at_the_end():
    time, plus, minus = ring([(2e9, 0.4, 10e-9), (2e9, 0.02, 10e-9)])
    assert not calhandover.running(time, plus, minus, time[-1])
    time, plus, minus = ring([(2e9, 0.02, 10e-9), (2e9, 0.4, 10e-9)])
    assert calhandover.running(time, plus, minus, time[-1])


def test_controller_cycles_read_from_the_rtl():
    text = ("localparam int unsigned HOLD_CYCLES = 96;\n"
            "localparam int unsigned SETTLE_CYCLES = 8;\n"
            "localparam int unsigned BRACKET_WINDOW = 32;\n")
    assert calhandover.controller_cycles(text) == {"HOLD_CYCLES": 96, "SETTLE_CYCLES": 8,
                                                   "BRACKET_WINDOW": 32}


def test_controller_cycles_need_each_constant_once():
    with pytest.raises(calhandover.measure.MeasureError):
        calhandover.controller_cycles("localparam int unsigned SETTLE_CYCLES = 8;\n"
                                      "localparam int unsigned BRACKET_WINDOW = 32;\n")


def test_relock_windows_follow_the_bracket():
    t_vl, t_vh, vl_gate, vh_gate = calhandover.relock_times(128, 8, 32)
    assert t_vl == pytest.approx(calhandover.T_LOSS + 512e-9)
    assert t_vh - t_vl == pytest.approx(45 * 4e-9)
    assert vl_gate == pytest.approx((t_vl + 36e-9, t_vl + 164e-9))
    assert vh_gate == pytest.approx((t_vh + 36e-9, t_vh + 164e-9))


def test_plain_library_writes_the_filter_parameters(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt loopfilter vctrl vss r1=8k c1=22p c2=0.37p\n"
                       "C2 vctrl vss {c2*cscale}\nR1 vctrl rc {r1*rscale}\nC1 c1 vss {c1*cscale}\n"
                       "NMrn rc calb c1 vss nmos_lvt nfin=32 l=20n\n.ends loopfilter\n")
    ports, body = calhandover.plain_library(netlist)["loopfilter"]
    assert ports == ["vctrl", "vss"]
    assert body[:3] == ["C2 vctrl vss {0.37p*cscale}", "R1 vctrl rc {8k*rscale}",
                        "C1 c1 vss {22p*cscale}"]
    assert body[3].startswith("NMrn rc calb c1 vss")


def test_plain_library_needs_the_three_parameters(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt loopfilter vctrl vss r1=8k\nR1 vctrl vss {r1}\n.ends loopfilter\n")
    with pytest.raises(measure.MeasureError):
        calhandover.plain_library(netlist)
