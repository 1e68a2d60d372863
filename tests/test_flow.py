"""Tests of scripts/flow_figures.py on report texts typed into tests/cases/ and written here."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import flow_figures  # noqa: E402
from flow_figures import FlowReportError  # noqa: E402

ROUTE_LOG = (CASES / "flow_route.log").read_text()
CORNER_SLACK = (CASES / "flow_corner_slack.rpt").read_text()


def write_run(work, route_log=ROUTE_LOG, drc="4\n", slack=CORNER_SLACK):
    logs = work / "logs" / "sky130hd" / "sar_ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "sar_ctrl" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route_log is not None:
        (logs / "5_2_route.log").write_text(route_log)
    if drc is not None:
        (reports / "6_drc_count.rpt").write_text(drc)
    if slack is not None:
        (reports / "6_corner_slack.rpt").write_text(slack)
    return work


def figures_printed(capsys, work):
    assert flow_figures.main([str(work)]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: value for name, value in lines}


# KNOWN ANSWER
def test_known_run(tmp_path, capsys):
    # router 0 after its last iteration, antenna 1 net at the last check, KLayout 4
    # setup worst at slow_cold, hold worst at fast
    printed = figures_printed(capsys, write_run(tmp_path))
    assert printed == {"violations": "5", "setup_slack_ns": "0.5127", "hold_slack_ns": "0.1196"}


def test_last_count_of_each_log_line():
    assert flow_figures.route_violations(ROUTE_LOG) == 0
    assert flow_figures.antenna_nets(ROUTE_LOG) == 1
    rerouted = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 3.\n"
    assert flow_figures.route_violations(rerouted) == 3


# WORST OF UNEQUAL VALUES, BOTH ORDERS
@pytest.mark.parametrize("slow_worse", [True, False])
def test_worst_corner_either_order(slow_worse):
    low, high = ("-0.2500", "2.0000") if slow_worse else ("2.0000", "-0.2500")
    text = f"slow setup {low} ns\nslow hold {low} ns\nfast setup {high} ns\nfast hold {high} ns\n"
    slacks = flow_figures.corner_slacks(text, corners=("slow", "fast"))
    assert flow_figures.worst(slacks, "setup") == -0.25
    assert flow_figures.worst(slacks, "hold") == -0.25
    assert flow_figures.corner_slacks("\n".join(reversed(text.splitlines())), corners=("slow", "fast")) == slacks


def test_worst_setup_and_hold_apart():
    text = "fast hold 0.3 ns\nslow setup 5.0 ns\nfast setup 0.7 ns\nslow hold 0.05 ns\n"
    slacks = flow_figures.corner_slacks(text, corners=("slow", "fast"))
    assert flow_figures.worst(slacks, "setup") == 0.7
    assert flow_figures.worst(slacks, "hold") == 0.05


# MISSING OR GARBLED REPORTS FAIL
@pytest.mark.parametrize("missing", ["route_log", "drc", "slack"])
def test_missing_report_fails(tmp_path, capsys, missing):
    write_run(tmp_path, **{missing: None})
    assert flow_figures.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert " = " not in out


@pytest.mark.parametrize("route_log", [
    "",
    "[INFO DRT-0199]   Number of violations = 0.\n",                     # no antenna check
    "[INFO ANT-0002] Found 0 net violations.\n",                         # no router count
    ROUTE_LOG.replace("violations = 0.", "violations = none."),          # earlier counts must not stand in
    ROUTE_LOG.replace("Found 1 net", "Found -1 net"),
])
def test_route_log_without_a_count_fails(tmp_path, route_log):
    with pytest.raises(FlowReportError):
        flow_figures.figures(write_run(tmp_path, route_log=route_log))


@pytest.mark.parametrize("drc", ["", "0 0\n", "-1\n", "zero\n", "2.5\n"])
def test_garbled_drc_count_fails(drc):
    with pytest.raises(FlowReportError):
        flow_figures.drc_count(drc)


@pytest.mark.parametrize("text", [
    "",                                                                  # empty
    CORNER_SLACK.replace("fast hold 0.1196 ns\n", ""),                   # a check missing
    CORNER_SLACK.replace("slow_cold", "typical"),                       # a corner missing
    CORNER_SLACK.replace("0.6310", "none"),                             # no path found
    CORNER_SLACK.replace("0.6310", "nan"),
    CORNER_SLACK.replace("1.1888 ns", "1.1888"),                        # unit lost
    CORNER_SLACK.replace("1.1888 ns", "1.1888 ps"),
    CORNER_SLACK + "slow setup 0.5 ns\n",                               # a second value
    CORNER_SLACK.replace("fast setup", "fast max"),
    CORNER_SLACK + "tt setup 9.0 ns\ntt hold 9.0 ns\n",                  # a corner not asked for
])
def test_garbled_corner_slack_fails(text):
    with pytest.raises(FlowReportError):
        flow_figures.corner_slacks(text)
