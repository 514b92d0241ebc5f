# ==============================================================================
# tests/test_flow_report.py  Tests for the flow's report parsing
# ==============================================================================

from pathlib import Path

import pytest

from flow.run_flow import FlowError, electrical_violations, read, route_violations, scale_capacitance, worst_slacks

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def test_route_last_iteration():
    assert route_violations(case("flow_route.log")) == 2


def test_route_garbled():
    with pytest.raises(FlowError, match="violation count"):
        route_violations(case("flow_route_garbled.log"))


def test_route_empty():
    with pytest.raises(FlowError, match="violation count"):
        route_violations("")


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def test_slacks():
    assert worst_slacks(case("flow_timing.log")) == (134.6959, -0.042)


def test_slacks_garbled():
    with pytest.raises(FlowError, match="no constrained path"):
        worst_slacks(case("flow_timing_garbled.log"))


def test_slack_not_a_number():
    text = case("flow_timing.log").replace("-0.0420", "0.39x")
    with pytest.raises(FlowError, match="not a number"):
        worst_slacks(text)


def test_slack_missing():
    text = case("flow_timing.log").replace("worst slack min", "worst hold")
    with pytest.raises(FlowError, match="no min slack"):
        worst_slacks(text)


def test_slack_twice():
    with pytest.raises(FlowError, match="twice"):
        worst_slacks(case("flow_timing.log") * 2)


def test_electrical():
    assert electrical_violations(case("flow_electrical.rpt")) == 2
    assert electrical_violations("") == 0


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def test_missing_report(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        read(tmp_path / "5_2_route.log", "routing log")


def test_capacitance_scale():
    scaled = scale_capacitance(case("flow_nominal.spef"), 1.12)
    assert "*C_UNIT 1.12 PF" in scaled
    assert "*C_UNIT 1 PF" not in scaled


def test_spef_without_nets():
    header = case("flow_nominal.spef").split("*D_NET")[0]
    with pytest.raises(FlowError, match="no routed net"):
        scale_capacitance(header, 0.88)
