# ------------------------------------------------------------------------------
# test_flow.py    Parsing of the flow's slack and DRC reports
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from karto import flow
from karto.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


# slack
def test_worst_slack_per_corner():
    worst = flow.slacks(read("flow_slack.log"))
    assert worst["slow", "setup"] == pytest.approx(9.7708)
    assert worst["slow", "hold"] == pytest.approx(0.2952)
    assert worst["fast", "setup"] == pytest.approx(9.9925)
    assert worst["fast", "hold"] == pytest.approx(-0.0436)


def test_missing_corner_fails():
    text = read("flow_slack.log").split("== fast setup")[0]
    with pytest.raises(MeasurementError, match="fast"):
        flow.slacks(text)


def test_section_without_paths_fails():
    text = read("flow_slack.log").replace("0.2952 (MET)", "0.2952")
    with pytest.raises(MeasurementError, match="hold slack at the slow"):
        flow.slacks(text)


# DRC
def test_route_violations_after_last_iteration():
    assert flow.route_violations(read("flow_route.log")) == 0


def test_route_log_without_count_fails():
    with pytest.raises(MeasurementError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_report_entries():
    assert flow.drc_entries(read("flow_drc.rpt")) == 2
    assert flow.drc_entries("") == 0


# figures
def test_figures_take_the_worst():
    found = flow.figures(read("flow_slack.log"), read("flow_route.log"), read("flow_drc.rpt"))
    assert found["setup_slack_ns"] == pytest.approx(9.7708)
    assert found["hold_slack_ns"] == pytest.approx(-0.0436)
    assert found["drc_errors"] == 2


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.check_tools()
