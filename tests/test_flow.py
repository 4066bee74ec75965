import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def timing_runs(slow="flow_sta_slow.log", fast="flow_sta_negative.log"):
    return {"slow": case(slow), "fast": case(fast)}


# route_violations

def test_route_clean_takes_last_counts():
    assert flow.route_violations(case("flow_route_clean.log")) == 0


def test_route_dirty_adds_router_and_antenna():
    assert flow.route_violations(case("flow_route_dirty.log")) == 5


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_no_antenna.log",
                                  "flow_route_garbled.log"])
def test_route_bad_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(name))


def test_route_empty_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("")


# worst_slacks

def test_slacks_known_answer():
    assert flow.worst_slacks(case("flow_sta_slow.log")) == (15.1857, 0.3782)


def test_slacks_negative_and_exponent():
    assert flow.worst_slacks(case("flow_sta_negative.log")) == (-0.125, -0.0421)


@pytest.mark.parametrize("name", ["flow_sta_warning.log", "flow_sta_unconstrained.log", "flow_sta_no_hold.log",
                                  "flow_sta_infinite.log"])
def test_slacks_bad_run_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(case(name))


# power_uw

def test_power_known_answer():
    power = flow.power_uw(case("flow_finish.rpt"))
    assert power == pytest.approx({"slow": 55.6, "fast": 84.2})


def test_power_missing_total_fails():
    with pytest.raises(flow.FlowError):
        flow.power_uw(case("flow_finish_no_total.rpt"))


def test_power_missing_section_fails():
    with pytest.raises(flow.FlowError):
        flow.power_uw(case("flow_finish.rpt").replace("report_power", "report_area"))


# figures: worst over corners, in both orders

def test_figures_worst_over_corners():
    result = flow.figures(case("flow_route_clean.log"), timing_runs(), case("flow_finish.rpt"))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == -0.125
    assert result["hold_slack_ns"] == -0.0421
    assert result["power_uw"] == pytest.approx(84.2)
    assert result["corners"]["slow"] == pytest.approx((15.1857, 0.3782, 55.6))


def test_figures_worst_over_corners_swapped():
    report = case("flow_finish.rpt").replace("Corner: slow", "Corner: X").replace(
        "Corner: fast", "Corner: slow").replace("Corner: X", "Corner: fast")
    result = flow.figures(case("flow_route_clean.log"),
                          timing_runs(slow="flow_sta_negative.log", fast="flow_sta_slow.log"), report)
    assert result["setup_slack_ns"] == -0.125
    assert result["hold_slack_ns"] == -0.0421
    assert result["power_uw"] == pytest.approx(84.2)
    assert result["corners"]["fast"] == pytest.approx((15.1857, 0.3782, 55.6))


def test_figures_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.figures(case("flow_route_clean.log"), {"slow": case("flow_sta_slow.log")}, case("flow_finish.rpt"))


# the script itself

def test_script_without_flow_fails():
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py")], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "= " not in run.stdout
