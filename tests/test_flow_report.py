# ==============================================================================
# tests/test_flow_report.py  Tests for the flow's report parsing
# ==============================================================================

from pathlib import Path

import pytest

from flow.run_flow import (FlowError, electrical_counts, read, route_violations, scale_capacitance,
                           unannotated_drivers, unloaded_drivers, worst_slacks)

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


# ------------------------------------------------------------------------------
# Slew, capacitance and fanout limits
# ------------------------------------------------------------------------------
def test_electrical():
    counts = electrical_counts(case("flow_limits.rpt"), case("flow_electrical.rpt"))
    assert counts == {"slew": 0, "capacitance": 0, "fanout": 2}


def test_electrical_none_over():
    limits = case("flow_limits.rpt").replace("-8 (VIOLATED)", " 0 (MET)")
    assert electrical_counts(limits, "") == {"slew": 0, "capacitance": 0, "fanout": 0}


def test_electrical_garbled():
    with pytest.raises(FlowError, match="not read"):
        electrical_counts(case("flow_limits_garbled.rpt"), case("flow_electrical.rpt"))


def test_electrical_limit_missing():
    limits = case("flow_limits.rpt").split("max capacitance")[0]
    with pytest.raises(FlowError, match="max capacitance"):
        electrical_counts(limits, case("flow_electrical.rpt"))


def test_electrical_reports_disagree():
    with pytest.raises(FlowError, match="disagree on max fanout"):
        electrical_counts(case("flow_limits.rpt"), "")


# ------------------------------------------------------------------------------
# Parasitic annotation
# ------------------------------------------------------------------------------
def test_annotation():
    drivers = unannotated_drivers(case("flow_annotation.rpt"))
    assert drivers == [f"clkload{number}/Y" for number in range(9)]
    assert unloaded_drivers(case("flow_timing.log")) == {"clkload0/Y", "clkload1/Y"}
    assert unloaded_drivers(r"unloaded_driver trim\[5\]$_DFFE_PN1P_/Q") == {"trim[5]$_DFFE_PN1P_/Q"}


def test_annotation_garbled():
    with pytest.raises(FlowError, match="counts 3 drivers but lists 2"):
        unannotated_drivers(case("flow_annotation_garbled.rpt"))


def test_annotation_missing():
    text = case("flow_annotation.rpt").replace("partially unannotated", "partial")
    with pytest.raises(FlowError, match="partially unannotated drivers 0 times"):
        unannotated_drivers(text)
    with pytest.raises(FlowError, match="0 times"):
        unannotated_drivers("")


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
