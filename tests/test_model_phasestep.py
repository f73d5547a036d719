import json
import math
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model.phasestep import Step, agreement, decay, decay_agreement, normalised, response

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ["tt", "ss", "ff", "ss_cold", "ss_lowrc"]


def row(table, name):
    rows = tomllib.loads((ROOT / "signoff" / table).read_text())["spec"]
    return next(item for item in rows if item["name"] == name)


LIMIT = row("sauqpll.limits.toml", "model_agreement")["max"]
DECAY = row("sauqpll.toml", "model_decay")


def closed_form(step, zeta, omega, times):
    """Phase error of the continuous second-order loop after a phase step."""
    damped = omega * math.sqrt(1 - zeta ** 2)
    return step * np.exp(-zeta * omega * times) * (
        np.cos(damped * times) - zeta * omega / damped * np.sin(damped * times))


@pytest.mark.parametrize("zeta", [0.5, 0.8])
def test_small_step_follows_the_second_order_loop(zeta):
    # C2 a ten-thousandth of C1 and no reset pulse: the loop is second order,
    # with omega^2 = Icp |Kvco| / (N C1) and 2 zeta omega = Icp |Kvco| R1 / N
    divide, icp, kvco, c1 = 16, 10e-6, -2e9, 22e-12
    omega = math.sqrt(abs(kvco) * icp / (divide * c1))
    r1 = 2 * zeta * omega * divide / (abs(kvco) * icp)
    step = Step(kvco=kvco, icp_a=icp, divide=divide, r1=r1, c1=c1, c2=c1 * 1e-4,
                error_s=1e-12)
    errors = response(step, 120)
    expected = closed_form(1e-12, zeta, omega, np.arange(120) / step.reference_hz)
    # omega T is 0.03, and sampling once a cycle leaves an error of that order
    assert np.max(np.abs(errors - expected)) < 0.02e-12


def test_sampling_error_falls_with_the_bandwidth():
    misses = []
    for kvco in (-2e9, -0.5e9):
        omega = math.sqrt(abs(kvco) * 10e-6 / (16 * 22e-12))
        r1 = 2 * 0.7 * omega * 16 / (abs(kvco) * 10e-6)
        step = Step(kvco=kvco, icp_a=10e-6, divide=16, r1=r1, c1=22e-12, c2=22e-16,
                    error_s=1e-12)
        cycles = int(60 * 2e9 / abs(kvco))
        expected = closed_form(1e-12, 0.7, omega, np.arange(cycles) / step.reference_hz)
        misses.append(np.max(np.abs(response(step, cycles) - expected)))
    assert misses[1] < 0.6 * misses[0]


def test_first_error_is_the_step():
    step = Step(kvco=-12e9, icp_a=9e-6, divide=16, r1=8e3, c1=22e-12, c2=0.37e-12,
                offset_hz=-1e6, reset_s=50e-12, start_s=2e-9, start_c=0.1e-15)
    assert response(step, 3)[0] == pytest.approx(40e-12, abs=1e-16)


def test_extra_up_charge_speeds_the_first_cycle():
    step = Step(kvco=-12e9, icp_a=9e-6, divide=16, r1=8e3, c1=22e-12, c2=0.37e-12,
                reset_s=50e-12)
    settled = response(step, 4)
    unsettled = response(replace(step, extra=((-0.5e-15, 0.0),)), 4)
    assert unsettled[1] < settled[1] - 1e-12
    assert unsettled[0] == pytest.approx(settled[0], abs=1e-16)


def test_negative_step_needs_an_earlier_start():
    with pytest.raises(ValueError):
        Step(kvco=-12e9, icp_a=9e-6, divide=16, r1=8e3, c1=22e-12, c2=0.37e-12,
             error_s=-40e-12)
    step = Step(kvco=-12e9, icp_a=9e-6, divide=16, r1=8e3, c1=22e-12, c2=0.37e-12,
                error_s=-40e-12, start_s=1e-9)
    errors = response(step, 20)
    assert errors[0] == pytest.approx(-40e-12, abs=1e-16)
    assert abs(errors[-1]) < 5e-12


def test_normalised_removes_the_settled_error():
    errors = np.concatenate([[42e-12, 22e-12], np.full(32, 2e-12)])
    assert normalised(errors, 32)[:2] == pytest.approx([1.0, 0.5])
    with pytest.raises(ValueError):
        normalised(np.full(40, 2e-12), 32)
    with pytest.raises(ValueError):
        normalised(np.append(errors, np.nan), 32)
    with pytest.raises(ValueError):
        agreement(errors[:20], errors)


def recorded(corner):
    case = json.loads((CASES / f"phasestep_{corner}.json").read_text())
    values = dict(case["step"])
    values["extra"] = tuple(tuple(item) for item in values["extra"])
    return case, Step(**values), np.array(case["transistor_s"])


def decay_passes(figure):
    return DECAY["min"] <= figure <= DECAY["max"]


@pytest.mark.parametrize("corner", CORNERS)
def test_recorded_step_agrees(corner):
    case, step, measured = recorded(corner)
    modelled = response(step, measured.size)
    assert agreement(modelled, measured) == pytest.approx(case["agree_pct"], abs=0.01)
    assert agreement(modelled, measured) < LIMIT
    assert decay_agreement(modelled, measured) == pytest.approx(case["agree_decay_pct"],
                                                                abs=0.01)
    assert decay_passes(decay_agreement(modelled, measured))


@pytest.mark.parametrize("corner", CORNERS)
def test_gain_low_by_30_percent_fails(corner):
    _, step, measured = recorded(corner)
    wrong = response(replace(step, kvco=0.7 * step.kvco), measured.size)
    assert agreement(wrong, measured) > LIMIT
    assert decay_agreement(wrong, measured) < DECAY["min"]


@pytest.mark.parametrize("corner", CORNERS)
def test_gain_high_by_30_percent_escapes_the_shape(corner):
    # 30 % more gain moves the model's own response by less than the limit
    _, step, measured = recorded(corner)
    right = response(step, measured.size)
    wrong = response(replace(step, kvco=1.3 * step.kvco), measured.size)
    assert agreement(wrong, right) < LIMIT
    assert agreement(wrong, measured) < LIMIT


@pytest.mark.parametrize("corner", ["tt", "ss", "ss_lowrc"])
def test_gain_high_by_30_percent_fails_the_decay(corner):
    _, step, measured = recorded(corner)
    wrong = response(replace(step, kvco=1.3 * step.kvco), measured.size)
    assert decay_agreement(wrong, measured) > DECAY["max"]


@pytest.mark.parametrize("corner", ["ff", "ss_cold"])
def test_gain_high_by_30_percent_passes_the_decay_where_the_model_is_slow(corner):
    # the measured model already decays 19 to 20 % slower here, so 30 % more
    # gain lands close to the transistors
    _, step, measured = recorded(corner)
    right = response(step, measured.size)
    wrong = response(replace(step, kvco=1.3 * step.kvco), measured.size)
    assert decay_agreement(right, measured) < -15
    assert decay_passes(decay_agreement(wrong, measured))


def geometric(ratio, settled=1e-12, step=40e-12, cycles=50):
    index = np.arange(cycles)
    return settled + step * np.where(index < cycles - 32, ratio ** index, 0.0)


def test_decay_of_a_known_response():
    assert decay(geometric(0.6)) == pytest.approx(-math.log(0.6), rel=1e-9)
    assert decay(geometric(0.6), cycles=4) == pytest.approx(-math.log(0.6), rel=1e-9)
    assert decay(-geometric(0.6)) == pytest.approx(-math.log(0.6), rel=1e-9)


def test_decay_agreement_in_both_orders():
    # twice the rate is +100 %, half of it -50 %
    assert decay_agreement(geometric(0.25), geometric(0.5)) == pytest.approx(100, abs=1e-6)
    assert decay_agreement(geometric(0.5), geometric(0.25)) == pytest.approx(-50, abs=1e-6)
    assert decay_agreement(geometric(0.7), geometric(0.7)) == pytest.approx(0, abs=1e-9)


def test_decay_of_a_bad_response_fails():
    good = geometric(0.6)
    with pytest.raises(ValueError):
        decay_agreement(good[:32], good)
    with pytest.raises(ValueError):
        decay_agreement(good, good[:20])
    with pytest.raises(ValueError):
        decay_agreement(good, np.array([]))
    with pytest.raises(ValueError):
        decay_agreement(good, np.append(good[:-1], np.nan))
    # crosses its settled error by the second cycle
    crossed = good.copy()
    crossed[2] = good[-1] - 2e-12
    with pytest.raises(ValueError):
        decay_agreement(good, crossed)
    with pytest.raises(ValueError):
        decay_agreement(crossed, good)
    # moves away from its settled error
    grown = good.copy()
    grown[1:3] = good[0] + 5e-12
    with pytest.raises(ValueError):
        decay_agreement(good, grown)
