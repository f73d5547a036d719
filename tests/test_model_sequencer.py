from pathlib import Path

import pytest

from model import sequencer
from model.params import load
from model.timestep import Pll

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def params():
    return load(CASES / "model_synthetic.json")


def run(params, divide, gain=None, drift=None):
    controller = params["controller"]
    return sequencer.run(Pll(params), divide, gain or controller["gain"],
                         controller["drift"] if drift is None else drift, 4000)


def test_band_search_picks_the_slowest_band_above_the_target(params):
    # at vm band 5 runs at 4.159 GHz and band 6 at 3.95 GHz
    result = run(params, 16)
    assert result.events[0][1] == "band search: band 5"
    assert result.band == 5
    # 32 cycles at 4.531 and 3.787 GHz, one count either way
    assert result.count_vl == pytest.approx(580, abs=1)
    assert result.count_vh == pytest.approx(485, abs=1)
    assert result.icp == sequencer.trim(241, 16, result.count_vl, result.count_vh)


def test_drift_margin_moves_the_band_toward_the_target(params):
    # N = 15: band 6 brackets 480 between 461 and 550, 19 counts above vh
    assert run(params, 15, drift=0).band == 6
    # a margin of 22 counts leaves too little room above vh, so band 7
    moved = run(params, 15, drift=64)
    assert moved.band == 7
    assert moved.error == 0 and moved.locked


def test_trim_arithmetic():
    assert sequencer.trim(241, 16, 579, 485) == 41
    # halves round up
    assert sequencer.trim(10, 5, 120, 20) == 1
    assert sequencer.trim(15, 10, 120, 20) == 2
    assert sequencer.trim(241, 16, 485, 485) is None
    assert sequencer.margin(579, 485, 64) == 23
    assert sequencer.accepted(579, 485, 512, 64)
    assert not sequencer.accepted(579, 485, 500, 64)


def test_ideal_gain_puts_the_crossover_at_its_aim():
    # 0.08 V span, 8 kohm and 0.3 uA: 2 pi 9 MHz 32 0.08 / (250 MHz 2.4 mV)
    assert sequencer.ideal_gain(9e6, 32, 250e6, 0.08, 8e3, 0.3e-6) == pytest.approx(241.3, abs=0.1)


def test_unreachable_band_stops_with_error_one(params):
    result = run(params, 31)
    assert result.error == sequencer.UNREACHABLE
    assert not result.locked
    # two band searches, each with a bracket and one move
    assert sum("band search" in text for _, text in result.events) == 2


def test_trim_out_of_range_stops_with_error_two(params):
    result = run(params, 16, gain=20)
    assert result.error == sequencer.TRIM_RANGE
    assert result.release_cycles == 0


def test_loss_of_lock_restarts_from_the_bracket(params):
    pll = Pll(params)
    result = sequencer.Result(divide=16)
    generator = sequencer.sequence(16, 241, 10, result)
    controls = next(generator)
    jumped = None
    for cycle in range(3000):
        controls = generator.send(pll.step(controls))
        if result.locked and jumped is None:
            # 2 % of ring frequency in one step, far beyond what the loop holds
            pll.environment(temp=params["temp"] + 200)
            jumped = cycle
        if result.losses and result.locked:
            break
    assert result.losses == 1
    assert result.locked and result.error == 0
    restart = [text for _, text in result.events if text.startswith(("band search", "bracket"))]
    # one band search at the start, none after the loss
    assert sum(text.startswith("band search") for text in restart) == 1
    assert sum(text.startswith("bracket") for text in restart) >= 2


def controls_of(params, divide, cycles):
    pll = Pll(params)
    result = sequencer.Result(divide=divide)
    generator = sequencer.sequence(divide, 241, 10, result)
    controls = next(generator)
    seen = []
    for _ in range(cycles):
        seen.append(controls)
        controls = generator.send(pll.step(controls))
    return seen, result


def test_windows_follow_the_controller(params):
    seen, result = controls_of(params, 16, 600)
    gate = [item.cnt_gate for item in seen]
    clear = [item.cnt_clr for item in seen]
    # seen[k] holds the outputs after edge k + 1 from reset release
    opened = [index + 1 for index in range(1, len(gate)) if gate[index] and not gate[index - 1]]
    closed = [index + 1 for index in range(1, len(gate)) if gate[index - 1] and not gate[index]]
    # the bias wait's 200th edge is edge 202, and each window opens 9 edges later
    assert opened[0] == 202 + 9
    assert [b - a for a, b in zip(opened, opened[1:])] == [29, 29, 29, 29, 45]
    assert [b - a for a, b in zip(opened, closed)] == [16, 16, 16, 16, 32, 32]
    # cnt_clr falls two edges after a window starts and rises on the read,
    # the third edge after the gate closes
    for start in opened:
        assert clear[start - 1 - 9] and clear[start - 1 - 8]
        assert not any(clear[start - 1 - 7:start - 1])
    for end in closed:
        assert not any(clear[end - 1:end + 2])
        assert clear[end + 2]
    # released on edge 433: the verdict, then 24 cycles of division
    assert result.release_cycles == 433
    assert [item.cal_en for item in seen[430:433]] == [1, 1, 0]


def test_loss_of_lock_holds_c1_before_the_bracket(params):
    pll = Pll(params)
    result = sequencer.Result(divide=16)
    generator = sequencer.sequence(16, 241, 10, result)
    controls = next(generator)
    for _ in range(3000):
        observation = pll.step(controls)
        if result.locked:
            observation.lock_sample = 1
        controls = generator.send(observation)
        if result.losses:
            break
    hold = []
    for _ in range(sequencer.HOLD_CYCLES + 1):
        hold.append(controls)
        controls = generator.send(pll.step(controls))
    assert all(item.cal_en == 1 and item.cal_sel == 1 and item.cnt_clr == 1 and not item.cnt_gate
               for item in hold[:sequencer.HOLD_CYCLES])
    assert hold[sequencer.HOLD_CYCLES].cal_sel == sequencer.SELECT["vl"]


def planned(params, divide, plan, cycles=4000):
    pll = Pll(params)
    pll.bias_plan = plan
    result = sequencer.Result(divide=divide)
    generator = sequencer.sequence(divide, 241, 10, result)
    controls = next(generator)
    seen = []
    for _ in range(cycles):
        seen.append(controls)
        observation = pll.step(controls)
        controls = generator.send(observation)
        if result.error:
            break
    return seen, result


def test_late_bias_ready_moves_the_whole_sequence(params):
    # rdy first sampled high on edge 300 passes two flops and starts the
    # search on edge 302
    seen, result = planned(params, 16, lambda edge: edge >= 300, 700)
    assert result.search_edges == [302]
    gate = [item.cnt_gate for item in seen]
    assert gate.index(1) + 1 == 302 + 9
    assert all(item.cal_en == 1 and item.cal_sel == 1 for item in seen[:301])
    assert result.release_cycles == 433 + 302 - 202


def test_early_bias_ready_keeps_the_floor(params):
    _, result = planned(params, 16, lambda edge: edge >= 3, 600)
    assert result.search_edges == [202]
    assert result.release_cycles == 433


def test_missing_bias_ready_stops_with_error_three(params):
    seen, result = planned(params, 16, lambda edge: False, 1500)
    assert result.error == sequencer.LOCK_TIMEOUT_ERROR and result.bias_timeout
    assert result.events == [(3 + sequencer.BIAS_TIMEOUT - 1, "error: bias not ready")]
    assert not any(item.cnt_gate for item in seen)
    assert all(item.cal_en == 1 and item.cal_sel == 1 for item in seen)


def test_bias_ready_dropping_in_the_search_starts_it_again(params):
    # the third search window is open on edge 277, where the low sample of
    # edge 275 arrives; the floor then runs from edge 278
    seen, result = planned(params, 16, lambda edge: not 275 <= edge < 295, 1400)
    assert result.search_edges == [202, 477]
    assert (277, "bias ready lost") in result.events
    # seen[k] holds the outputs after edge k + 1
    assert seen[275].cnt_gate == 1
    after = seen[276]
    assert (after.cnt_gate, after.cnt_clr, after.cal_en, after.cal_sel) == (0, 1, 1, 1)
    assert not any(item.cnt_gate for item in seen[276:477 + 9 - 1])
    assert result.locked and result.release_cycles == 433 + 275


def test_bias_ready_dropping_in_lock_is_left_to_the_loss_detector(params):
    _, first = planned(params, 16, None, 1000)
    locked_at = first.lock_edge
    plan = lambda edge: not locked_at + 10 <= edge < locked_at + 40  # noqa: E731
    seen, result = planned(params, 16, plan, locked_at + 100)
    assert result.locked and result.losses == 0
    assert all(item.cal_en == 0 for item in seen[locked_at:])


def test_bias_not_ready_after_a_hold_runs_the_band_search(params):
    pll = Pll(params)
    result = sequencer.Result(divide=16)
    generator = sequencer.sequence(16, 241, 10, result)
    controls = next(generator)
    lost = None
    for _ in range(3000):
        observation = pll.step(controls)
        if result.locked:
            observation.lock_sample = 1
        if lost is not None and pll.cycle < lost + 150:
            observation.bias_ready = 0
        controls = generator.send(observation)
        if result.losses and lost is None:
            lost = pll.cycle
        if result.losses and result.locked:
            break
    texts = [text for _, text in result.events]
    assert "bias not ready after the hold" in texts
    assert sum(text.startswith("band search") for text in texts) == 2
    assert len(result.search_edges) == 2
    assert result.locked
