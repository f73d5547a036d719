import copy
import math
from pathlib import Path

import pytest

from model import sequencer
from model.loop import from_params
from model.params import load
from model.timestep import Controls, Pll

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def params():
    return load(CASES / "model_synthetic.json")


def flat(params, frequency):
    """Band 6 running at exactly frequency at vm."""
    changed = copy.deepcopy(params)
    changed["ring"]["bands"][6] = [frequency * 1.02, frequency, frequency * 0.98]
    return changed


def held(**fields):
    values = dict(band=6, icp=0, div_n=16, cal_en=1, cal_sel=1)
    values.update(fields)
    return Controls(**values)


def test_prescaler_counts_a_known_number_of_cycles(params):
    pll = Pll(flat(params, 4.05e9))
    for _ in range(20):
        pll.step(held())
    pll.step(held(cnt_clr=1))
    # 16.2 cycles a reference cycle: the gate opens at phase 340.2
    wraps = 0
    for _ in range(16):
        observation = pll.step(held(cnt_gate=1))
        wraps += len(observation.cnt_clk_edges)
    assert 8 * wraps + observation.cnt_lsb == math.floor(340.2 + 259.2) - 340
    assert (wraps, observation.cnt_lsb) == (32, 3)

    # parked: no edge and a static state
    for _ in range(5):
        observation = pll.step(held())
        assert observation.cnt_clk_edges == []
        assert observation.cnt_lsb == 3
    assert pll.step(held(cnt_clr=1)).cnt_lsb == 0


def test_cnt_clk_rises_every_eight_cycles(params):
    pll = Pll(flat(params, 4.0e9))
    pll.step(held(cnt_clr=1))
    observation = pll.step(held(cnt_gate=1))
    # 16 cycles a reference cycle, 2 ns between wraps
    assert len(observation.cnt_clk_edges) == 2
    assert observation.cnt_clk_edges[1] - observation.cnt_clk_edges[0] == pytest.approx(2e-9)


def test_clear_with_the_gate_open_fails(params):
    with pytest.raises(ValueError):
        Pll(params).step(held(cnt_gate=1, cnt_clr=1))
    with pytest.raises(ValueError):
        Pll(params).step(held(band=16))


def test_calibration_ties_vctrl_to_the_tap_and_holds_c1(params):
    for select, tap in ((0, "vl"), (2, "vh"), (1, "vm"), (3, "vm")):
        pll = Pll(params)
        for _ in range(40):
            observation = pll.step(held(cal_sel=select))
        assert observation.vctrl_v == pytest.approx(params["taps"][tap], abs=1e-6)
        assert observation.c1_v == params["taps"]["vm"]
    # the tap's own source into C2 and the load beside it
    taps = params["taps"]
    for select, tap, start in ((2, "vh", "vm"), (0, "vl", "vm")):
        pll = Pll(params)
        tau = taps["source_ohm_at"][tap] * (params["filter"]["c2"] + taps["load_f"][tap])
        observation = pll.step(held(cal_sel=select))
        moved = (observation.vctrl_v - taps[start]) / (taps[tap] - taps[start])
        assert moved == pytest.approx(1 - math.exp(-4e-9 / tau), rel=1e-6)


def test_band_law_between_measured_bands():
    params = load(CASES / "model_synthetic.json")
    del params["ring"]["bands"][8]
    pll = Pll(params)
    four, six = params["ring"]["bands"][4], params["ring"]["bands"][6]
    # 1/f linear in the code: the harmonic mean of the neighbours
    for tap in range(3):
        expected = 2 / (1 / four[tap] + 1 / six[tap])
        assert pll.ring.taps[5][tap] == pytest.approx(expected, rel=1e-9)


def test_drift_moves_the_ring_by_its_coefficients(params):
    pll = Pll(params)
    before = pll.frequency(6, 0.21)
    pll.environment(temp=params["temp"] + 80, vdd=params["vdd"] - 0.035)
    expected = 1 + params["drift"]["temp_coefficient"] * 80 \
        - params["drift"]["supply_coefficient"] * 0.035
    assert pll.frequency(6, 0.21) / before == pytest.approx(expected, rel=1e-12)


def test_vctrl_falls_when_the_reference_leads(params):
    pll = Pll(params)
    band, icp = 6, 43
    pll.vctrl = pll.c1 = pll.ring.vctrl_for(band, 4e9)
    controls = held(band=band, icp=icp, cal_en=0)
    for _ in range(20):
        pll.step(controls)
    before = pll.vctrl
    # the feedback edge 40 ps late: the reference leads
    pll.next_feedback += 40e-12 * 4e9
    observation = pll.step(controls)
    # 40 ps on the static offset of about 1.2 ps
    assert observation.phase_error_s == pytest.approx(41.2e-12, abs=0.1e-12)
    assert observation.vctrl_v < before


def test_phase_step_agrees_with_the_linear_loop(params):
    params["pump"]["up_down_mismatch"] = 0.0
    pll = Pll(params, substeps=32)
    band, icp, divide = 6, 43, 16
    vlock = pll.ring.vctrl_for(band, 4e9)
    pll.vctrl = pll.c1 = vlock
    controls = held(band=band, icp=icp, cal_en=0)
    for _ in range(20):
        pll.step(controls)
    pll.next_feedback += 40e-12 * 4e9
    stepped = [pll.step(controls).phase_error_s for _ in range(80)]
    loop = from_params(params, icp, pll.ring.gain(band, vlock), divide)
    linear = loop.phase_step([index * 4e-9 for index in range(80)], 40e-12)
    # the slow tail, cycles 16 to 79
    for cycle in range(16, 80, 8):
        assert stepped[cycle] == pytest.approx(linear[cycle], rel=0.2, abs=0.2e-12)


def test_loop_locks_from_reset_release(params):
    pll = Pll(params)
    result = sequencer.run(pll, 16, params["controller"]["gain"],
                           params["controller"]["drift"], 3000, hold_cycles=100)
    assert result.error == 0
    assert result.locked
    assert result.lock_edge < 750
    # LOCK_CYCLES leaves out the reset synchroniser and the lock edge itself
    assert result.lock_cycles == result.lock_edge - 3
    observation = pll.step(held(band=result.band, icp=result.icp, cal_en=0))
    assert observation.frequency_hz == pytest.approx(16 * 250e6, rel=1e-5)
    assert abs(observation.phase_error_s) < 5e-12
    assert observation.lock_sample == 0


def test_static_offset_follows_the_pump_mismatch(params):
    # a stronger dn needs a longer up: the reference leads by mismatch x reset
    pll = Pll(params)
    band, icp = 6, 43
    pll.vctrl = pll.c1 = pll.ring.vctrl_for(band, 4e9)
    controls = held(band=band, icp=icp, cal_en=0)
    for _ in range(800):
        observation = pll.step(controls)
    expected = params["pump"]["up_down_mismatch"] * params["pfd"]["reset_s"]
    assert observation.phase_error_s == pytest.approx(expected, rel=0.05)


def test_filter_shares_charge_and_integrates_the_pump(params):
    pll = Pll(params)
    c1, c2 = params["filter"]["c1"], params["filter"]["c2"]
    # no current: both nodes settle to the charge-weighted mean
    vctrl, held = pll._filter(0.3, 0.2, 0.0, 1e-6, None)
    mean = (c2 * 0.3 + c1 * 0.2) / (c1 + c2)
    assert vctrl == pytest.approx(mean, abs=1e-9) and held == pytest.approx(mean, abs=1e-9)
    # 10 uA for 1 us onto both capacitors, and the drop on R1 at the end
    vctrl, held = pll._filter(0.2, 0.2, 10e-6, 1e-6, None)
    drop = 10e-6 * 8e3 * c1 / (c1 + c2)
    assert held == pytest.approx(0.2 + (10e-6 * 1e-6 - c2 * drop) / (c1 + c2), rel=1e-6)
    assert vctrl - held == pytest.approx(drop, rel=1e-6)


@pytest.mark.parametrize("error, expected", [(50e-12, 0), (60e-12, 1), (-50e-12, 0),
                                             (-60e-12, 1)])
def test_lock_sample_follows_the_window(params, error, expected):
    # the pump off, the ring at exactly 16 times the reference
    pll = Pll(flat(params, 4.0e9))
    controls = held(icp=0, cal_en=0)
    pll.step(controls)
    pll.next_feedback += error * 4e9
    # an early feedback edge falls in the cycle before its reference edge
    pll.step(controls)
    observation = pll.step(controls)
    assert observation.phase_error_s == pytest.approx(error, abs=1e-13)
    assert observation.lock_sample == expected


def test_loop_follows_drift_along_the_ring_gain(params):
    pll = Pll(params)
    band, icp = 6, 43
    vlock = pll.ring.vctrl_for(band, 4e9)
    pll.vctrl = pll.c1 = vlock
    controls = held(band=band, icp=icp, cal_en=0)
    for _ in range(200):
        pll.step(controls)
    # 20 C warmer: the ring slows by 0.2 %, so vctrl must fall
    pll.environment(temp=params["temp"] + 20)
    for _ in range(1500):
        observation = pll.step(controls)
    shift = 1e-4 * 20 * 4e9 / pll.ring.gain(band, vlock)
    assert observation.vctrl_v - vlock == pytest.approx(shift, rel=0.05)
    assert observation.frequency_hz == pytest.approx(4e9, rel=1e-6)
    assert observation.lock_sample == 0


def test_c1_off_vm_drags_every_tap(params):
    taps, c1 = params["taps"], params["filter"]["c1"]
    ladder, switch = taps["ladder_ohm"], taps["hold_ohm"]
    tau = (ladder + switch) * c1
    for select, tap in ((0, "vl"), (2, "vh")):
        pll = Pll(params)
        pll.c1 = taps["vm"] - 0.085
        for _ in range(10):
            observation = pll.step(held(cal_sel=select))
        # C1 decays toward vm through the ladder and the switch in series
        offset = -0.085 * math.exp(-40e-9 / tau)
        assert observation.c1_v - taps["vm"] == pytest.approx(offset, rel=1e-6)
        # vctrl follows the ladder's share of it through the tap's own
        # source, lagging by that source's time constant
        fast = taps["source_ohm_at"][tap] * (params["filter"]["c2"] + taps["load_f"][tap])
        expected = taps[tap] + ladder / (ladder + switch) * offset * tau / (tau - fast)
        assert observation.vctrl_v == pytest.approx(expected, abs=1e-6)


def startup(params, ready_s=400e-9):
    """A bias whose taps start 40 mV high and iref at half, both reaching
    their levels linearly by 400 ns."""
    changed = copy.deepcopy(params)
    changed["startup"] = {"time_s": [0.0, 400e-9],
                          "offset_v": {tap: [0.04, 0.0] for tap in ("vl", "vm", "vh")},
                          "iref_share": [0.5, 1.0], "ready_s": ready_s, "settled_s": 400e-9,
                          "source": "synthetic"}
    return load_checked(changed)


def load_checked(data):
    from model.params import check
    return check(data)


def test_cold_start_needs_the_start_up(params):
    with pytest.raises(ValueError):
        Pll(params, cold=True)


def test_cold_start_follows_the_bias_and_charges_c1(params):
    cold = startup(params)
    pll = Pll(cold, cold=True)
    assert (pll.vctrl, pll.c1) == (0.0, 0.0)
    seen = [pll.step(held(cal_sel=1)) for _ in range(150)]
    # the first step spans 4 to 8 ns after release, with C1 far under vm
    assert seen[0].c1_v < 0.5 * params["taps"]["vm"]
    # C1 charges toward the moving vm through the ladder and the hold switch,
    # 101 ns here, and drags vm, which vctrl follows
    vm = params["taps"]["vm"]
    taps = params["taps"]
    tau = (taps["ladder_ohm"] + taps["hold_ohm"]) * params["filter"]["c1"]
    # it trails the falling vm from above, by at most the lag of the ramp's
    # slope times tau, decayed over the 200 ns since the ramp's end
    assert 0 < seen[-1].c1_v - vm < 0.04 / 400e-9 * tau * math.exp(-200e-9 / tau)
    share = taps["ladder_ohm"] / (taps["ladder_ohm"] + taps["hold_ohm"])
    assert seen[-1].vctrl_v - vm == pytest.approx(share * (seen[-1].c1_v - vm), abs=1e-5)
    # bias_ready is that of the edge that ends the step, edge k + 2 at (k + 2) 4 ns
    ready = [observation.bias_ready for observation in seen]
    assert ready.index(1) == 98


def test_cold_start_scales_the_pump_with_iref(params):
    cold = startup(params)
    warm, started = Pll(cold), Pll(cold, cold=True)
    started.vctrl = started.c1 = warm.vctrl
    # the first cycle after release runs from 4 to 8 ns, iref at 0.5 to 0.505
    controls = Controls(band=6, icp=40, cal_en=0, cal_sel=1)
    moved = [pll.step(controls).vctrl_v - params["taps"]["vm"] for pll in (warm, started)]
    assert moved[1] / moved[0] == pytest.approx(0.5038, abs=0.002)


def test_bias_plan_overrides_the_start_up(params):
    pll = Pll(startup(params), cold=True)
    pll.bias_plan = lambda edge: edge >= 5
    assert [pll.step(held()).bias_ready for _ in range(5)] == [0, 0, 0, 1, 1]
