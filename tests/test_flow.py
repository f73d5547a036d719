from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# slacks

def test_slacks_read():
    slacks = flow.read_slacks(case("slacks_met.txt"))
    assert slacks["setup_slack_slow_ps"] == pytest.approx(984.152)
    assert slacks["hold_slack_fast_ps"] == pytest.approx(17.7187)
    assert set(slacks) == set(flow.SLACKS)


def test_unconstrained_corner_fails():
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.read_slacks(case("slacks_unconstrained.txt"))


def test_missing_slack_fails():
    text = "\n".join(line for line in case("slacks_met.txt").splitlines() if "hold_slack_slow" not in line)
    with pytest.raises(flow.FlowError, match="hold_slack_slow_ps"):
        flow.read_slacks(text)


def test_negative_slack_kept():
    text = case("slacks_met.txt").replace("984.152", "-35.5")
    assert flow.read_slacks(text)["setup_slack_slow_ps"] == pytest.approx(-35.5)


@pytest.mark.parametrize("line", ["setup_slack_slow_ps: 12", "Error: no design", "setup_slack_typ_ps = 3"])
def test_stray_line_fails(line):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(case("slacks_met.txt") + line + "\n")


def test_repeated_slack_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.read_slacks(case("slacks_met.txt") + "hold_slack_fast_ps = 3\n")


# router

def test_router_violations_read():
    assert flow.router_violations(case("route_metrics.json"), case("route.log")) == 7


def test_router_disagreement_fails():
    log = case("route.log").replace("violations = 7.", "violations = 0.")
    with pytest.raises(flow.FlowError, match="metrics say 7"):
        flow.router_violations(case("route_metrics.json"), log)


def test_router_metric_missing_fails():
    with pytest.raises(flow.FlowError, match="drc_errors"):
        flow.router_violations('{"detailedroute__route__wirelength": 5123}', case("route.log"))


def test_router_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.router_violations(case("route_metrics.json"), "[INFO DRT-0198] Complete detail routing.\n")


# layout

def test_layout_figures():
    figures = flow.layout_figures(case("final_metrics.json"))
    assert figures["cells"] == 3362
    assert figures["utilisation_pct"] == pytest.approx(100 * 359.514 / 779.403)


def test_synthesis_cells():
    assert flow.synthesis_cells(case("synth_stat.txt")) == 2585


def test_synthesis_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.synthesis_cells("       16        - ports\n")
