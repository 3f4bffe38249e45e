from pathlib import Path

import pytest

from klondike import flow_report
from klondike.flow_report import FlowReportError

CASES = Path(__file__).parent / "cases" / "flow_report"


def text(name):
    return (CASES / name).read_text()


def run(capsys, slow, fast, route):
    code = flow_report.main(["--slow", str(CASES / slow), "--fast", str(CASES / fast), "--route", str(CASES / route)])
    return code, capsys.readouterr().out


# Slack of one corner

def test_slack_from_a_session_log():
    assert flow_report.parse_slack(text("fast_hold_worst.log")) == {"setup": 28.5661, "hold": 0.1129}


def test_negative_slack_keeps_its_sign():
    assert flow_report.parse_slack(text("slow_setup_worst.log"))["setup"] == -0.0825


@pytest.mark.parametrize("name", ["no_hold.log", "garbled.log", "unconstrained.log", "no_clock.log"])
def test_incomplete_slack_log_fails(name):
    with pytest.raises(FlowReportError):
        flow_report.parse_slack(text(name))


def test_empty_slack_log_fails():
    with pytest.raises(FlowReportError):
        flow_report.parse_slack("")


def test_slack_reported_twice_fails():
    with pytest.raises(FlowReportError):
        flow_report.parse_slack(text("slow_met.log") + "worst slack min 0.2000\n")


# Worst of the corners, each way round

def test_slow_setup_worse_than_fast_hold():
    slacks = {"slow": {"setup": -0.0825, "hold": 0.4014}, "fast": {"setup": 28.5661, "hold": 0.1129}}
    assert flow_report.worst_slack(slacks) == (-0.0825, "slow", "setup")


def test_fast_hold_worse_than_slow():
    slacks = {"slow": {"setup": 26.1468, "hold": 0.4014}, "fast": {"setup": 28.5661, "hold": -0.2310}}
    assert flow_report.worst_slack(slacks) == (-0.2310, "fast", "hold")


def test_slow_hold_worse_than_fast_hold():
    slacks = {"slow": {"setup": 26.1468, "hold": 0.0500}, "fast": {"setup": 28.5661, "hold": 0.1129}}
    assert flow_report.worst_slack(slacks) == (0.0500, "slow", "hold")


def test_missing_corner_fails():
    with pytest.raises(FlowReportError):
        flow_report.worst_slack({"slow": {"setup": 26.1468, "hold": 0.4014}})


# Route metrics

def test_clean_route():
    assert flow_report.route_violations(text("route_clean.json")) == 0


def test_route_counts_drc_and_antenna():
    assert flow_report.route_violations(text("route_violations.json")) == 5


@pytest.mark.parametrize("name", ["route_no_count.json", "route_cut.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(FlowReportError):
        flow_report.route_violations(text(name))


# Whole command

def test_figures_of_a_met_layout(capsys):
    code, out = run(capsys, "slow_met.log", "fast_hold_worst.log", "route_clean.json")
    assert code == 0
    assert out.splitlines() == ["worst_slack_ns = 0.1129", "route_violations = 0"]


def test_figures_in_both_orders(capsys):
    code, out = run(capsys, "slow_setup_worst.log", "fast_hold_worst.log", "route_violations.json")
    assert code == 0
    assert out.splitlines() == ["worst_slack_ns = -0.0825", "route_violations = 5"]
    code, out = run(capsys, "slow_met.log", "fast_hold_violated.log", "route_clean.json")
    assert code == 0
    assert out.splitlines()[0] == "worst_slack_ns = -0.2310"


@pytest.mark.parametrize(
    "slow, fast, route",
    [
        ("missing.log", "fast_hold_worst.log", "route_clean.json"),
        ("slow_met.log", "garbled.log", "route_clean.json"),
        ("slow_met.log", "fast_hold_worst.log", "route_cut.json"),
    ],
)
def test_command_fails_without_printing_figures(capsys, slow, fast, route):
    code, out = run(capsys, slow, fast, route)
    assert code != 0
    assert out == ""
