"""Parsing of the flow's report and routing log, and the bench command around a stand-in flow."""

import shutil
from decimal import Decimal

import pytest

from conftest import ROOT
from tacet import flow_bench

CASES = ROOT / "tests" / "cases"


def pairs(name):
    return flow_bench.report_pairs((CASES / name).read_text())


def flow_folder(root, report, route):
    logs = root / flow_bench.LOGS
    logs.mkdir(parents=True)
    if report:
        shutil.copy(CASES / report, logs / "6_report.json")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.log")
    return root


# Known values

def test_report_values_read_back():
    report = pairs("flow_report.json")
    assert flow_bench.worst_slack(report, flow_bench.SETUP_SLACK) == Decimal("2.29718")
    assert flow_bench.worst_slack(report, flow_bench.HOLD_SLACK) == Decimal("0.143045")


def test_power_in_milliwatts():
    # slow 0.0001551 W and fast 0.00023211 W: the larger, in mW
    assert flow_bench.power_mw(pairs("flow_report.json")) == Decimal("0.23211")


def test_last_violation_count():
    # 59, then 2, then 3: neither the first, the largest nor the smallest
    assert flow_bench.route_violations((CASES / "flow_route.log").read_text()) == 3


def test_figures_of_a_flow_folder(tmp_path):
    figures = flow_bench.read_figures(flow_folder(tmp_path, "flow_report.json", "flow_route.log"))
    assert figures == {"setup_slack_ns": Decimal("2.29718"), "hold_slack_ns": Decimal("0.143045"),
                       "violations": 3, "power_mw": Decimal("0.23211")}


# Worst of two corners

@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    report = pairs("flow_report_corners.json")[::order]
    assert flow_bench.worst_slack(report, flow_bench.SETUP_SLACK) == Decimal("1.25")
    assert flow_bench.worst_slack(report, flow_bench.HOLD_SLACK) == Decimal("0.31")
    assert flow_bench.power_mw(report) == Decimal("0.4")


@pytest.mark.parametrize("order", [1, -1])
def test_repeated_power_key_in_either_order(order):
    assert flow_bench.power_mw(pairs("flow_report.json")[::order]) == Decimal("0.23211")


# Inputs that must fail

def test_missing_key_fails():
    with pytest.raises(flow_bench.FlowError, match="no finish__timing__hold__ws"):
        flow_bench.worst_slack(pairs("flow_report_no_hold.json"), flow_bench.HOLD_SLACK)


def test_text_slack_fails():
    with pytest.raises(flow_bench.FlowError, match="not a number"):
        flow_bench.worst_slack(pairs("flow_report_text_slack.json"), flow_bench.SETUP_SLACK)


def test_nan_power_fails():
    with pytest.raises(flow_bench.FlowError, match="NaN"):
        pairs("flow_report_nan_power.json")


def test_broken_number_fails():
    with pytest.raises(flow_bench.FlowError, match="not JSON"):
        pairs("flow_report_broken_number.json")


def test_garbled_violation_count_fails():
    with pytest.raises(flow_bench.FlowError, match="1O"):
        flow_bench.route_violations((CASES / "flow_route_garbled.log").read_text())


def test_unfinished_routing_log_fails():
    with pytest.raises(flow_bench.FlowError, match="no violation count"):
        flow_bench.route_violations((CASES / "flow_route_unfinished.log").read_text())


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError, match="5_2_route.log"):
        flow_bench.read_figures(flow_folder(tmp_path, "flow_report.json", None))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError, match="6_report.json"):
        flow_bench.read_figures(flow_folder(tmp_path, None, "flow_route.log"))


# The command around a stand-in flow

@pytest.fixture
def stub_flow(tmp_path, monkeypatch):
    home = tmp_path / "orfs"
    home.mkdir()
    shutil.copy(CASES / "flow_stub.mk", home / "Makefile")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("CASES", str(CASES))
    monkeypatch.delenv("FAIL", raising=False)
    return tmp_path / "work"


def test_command_prints_four_figures(stub_flow, capsys):
    stale = stub_flow / "results" / "old.odb"
    stale.parent.mkdir(parents=True)
    stale.write_text("")
    assert flow_bench.main(["--root", str(ROOT), "--work", str(stub_flow)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 2.29718", "hold_slack_ns = 0.143045", "violations = 3", "power_mw = 0.23211"]
    assert not stale.exists()


def test_command_fails_with_the_flow(stub_flow, monkeypatch, capsys):
    monkeypatch.setenv("FAIL", "1")
    assert flow_bench.main(["--root", str(ROOT), "--work", str(stub_flow)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "exited with" in output.err


def test_command_fails_without_flow_home(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow_bench.main(["--root", str(ROOT), "--work", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""
