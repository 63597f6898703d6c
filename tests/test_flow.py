"""Tests of the flow script's readers on reports with known contents."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


def case(name):
    return (CASES / name).read_text()


# route violations

def test_route_violations_read():
    assert flow_run.route_violations(CASES / "flow_route_good.json") == 0
    assert flow_run.route_violations(CASES / "flow_route_three.json") == 3


@pytest.mark.parametrize("name", ["flow_route_missing.json", "flow_route_truncated.json",
                                  "flow_route_text.json", "no_such_file.json"])
def test_route_violations_refused(name):
    with pytest.raises(FlowError):
        flow_run.route_violations(CASES / name)


# slack and power

def test_sta_figures_read():
    setup, hold, power = flow_run.sta_figures(case("flow_sta_good.log"), "good")
    assert setup == pytest.approx(98.9205)
    assert hold == pytest.approx(0.1673)
    assert power == pytest.approx(2.4020e-07)


@pytest.mark.parametrize("name", ["flow_sta_truncated.log", "flow_sta_inf.log", "flow_sta_twice.log"])
def test_sta_figures_refused(name):
    with pytest.raises(FlowError):
        flow_run.sta_figures(case(name), name)


def test_sta_figures_empty():
    with pytest.raises(FlowError):
        flow_run.sta_figures("", "empty")


# constraints and parasitics

def test_clean_run_passes():
    flow_run.check_clean("", case("flow_annotation_good.rpt"), "good")


@pytest.mark.parametrize("checks, report", [
    ("flow_checks_unconstrained.txt", "flow_annotation_good.rpt"),
    (None, "flow_annotation_partial.rpt"),
    (None, "flow_annotation_truncated.rpt"),
])
def test_unclean_run_refused(checks, report):
    with pytest.raises(FlowError):
        flow_run.check_clean(case(checks) if checks else "", case(report), report)
