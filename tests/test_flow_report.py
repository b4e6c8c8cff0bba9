from pathlib import Path

import pytest

from sarcap import flow_report

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# Known answer

def test_clean_run_gives_its_figures(capsys):
    assert flow_report.main([str(CASES / "run")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0", "setup_slack_ns = 0.312", "hold_slack_ns = 0.099"]


def test_router_and_antenna_counts_add_up():
    assert flow_report.drc_count(text("drc_two.rpt")) == 2
    assert flow_report.violations(text("drc_two.rpt"), text("route_two_one.log")) == 3


# Worst over the corners

@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_in_either_order(order):
    lines = text("slack_hold_slow.rpt").splitlines()[::order]
    assert flow_report.worst_slacks("\n".join(lines)) == (0.5, -0.02)


def test_worst_setup_and_hold_from_different_corners():
    setup, hold = flow_report.worst_slacks(text("run/reports/sky130hd/sarcap_ctrl/base/6_corner_slack.rpt"))
    assert (setup, hold) == (0.312, 0.099)


# Reports that must fail

def test_garbled_slack_fails():
    with pytest.raises(flow_report.ReportError, match="unreadable"):
        flow_report.worst_slacks(text("slack_garbled.rpt"))


def test_missing_corner_fails():
    with pytest.raises(flow_report.ReportError, match="fast"):
        flow_report.worst_slacks(text("slack_no_fast.rpt"))


def test_drc_report_against_another_count_fails():
    with pytest.raises(flow_report.ReportError, match="router logged 2"):
        flow_report.violations("", text("route_two_one.log"))


def test_unknown_drc_report_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_count("[ERROR DRT-0305] Net clk has no routes.\n")


def test_missing_reports_fail(tmp_path, capsys):
    assert flow_report.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
