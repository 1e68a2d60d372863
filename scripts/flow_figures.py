"""Figures of one run of the stock OpenROAD flow on the SAR logic (flow/run_flow.sh), from its final reports.

    python3 scripts/flow_figures.py WORK_HOME

violations is the sum of three counts, each from the end of the flow:
  - the detailed router's violations after its last iteration (DRT-0199 in logs/.../5_2_route.log),
  - the nets that break the antenna rule in check_antennas after routing (the last ANT-0002 there),
  - KLayout's DRC of the final GDS with the platform's deck (reports/.../6_drc_count.rpt).
setup_slack_ns and hold_slack_ns are the worst over the corners of reports/.../6_corner_slack.rpt,
which flow/corner_slack.tcl writes on the final extraction, derates included. Every corner named
there must give both checks. A missing report or a figure that can't be read fails the run.
"""

import math
import re
import sys
from pathlib import Path

PLATFORM, DESIGN, VARIANT = "sky130hd", "sar_ctrl", "base"
CORNERS = ("slow", "slow_cold", "fast")  # as CORNERS in flow/config.mk
CHECKS = ("setup", "hold")


class FlowReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_count(text, tag, pattern, what):
    """The count on the last line tagged so: a garbled last line fails, never an earlier one's count."""
    lines = [line for line in text.splitlines() if tag in line]
    if not lines:
        raise FlowReportError(f"no {what} count ({tag}) in the log")
    found = re.search(pattern, lines[-1])
    if not found:
        raise FlowReportError(f"the last {what} count reads {lines[-1].strip()!r}")
    return int(found.group(1))


def route_violations(log_text):
    return last_count(log_text, "DRT-0199", r"Number of violations = (\d+)\.$", "detailed-routing violation")


def antenna_nets(log_text):
    return last_count(log_text, "ANT-0002", r"Found (\d+) net violations\.$", "antenna net")


def drc_count(text):
    value = text.strip()
    if not re.fullmatch(r"\d+", value):
        raise FlowReportError(f"the DRC count reads {value!r}, not a count")
    return int(value)


def corner_slacks(text, corners=CORNERS):
    """{(corner, check): slack in ns} of each line 'CORNER CHECK SLACK ns'; each pair exactly once."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4 or fields[1] not in CHECKS or fields[3] != "ns":
            raise FlowReportError(f"line {number} reads {line!r}, not 'CORNER setup|hold SLACK ns'")
        corner, check, value = fields[:3]
        try:
            slack = float(value)
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack):
            raise FlowReportError(f"line {number}: no {check} slack at {corner} ({value!r})")
        if (corner, check) in slacks:
            raise FlowReportError(f"line {number}: a second {check} slack at {corner}")
        slacks[corner, check] = slack
    for corner in corners:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowReportError(f"no {check} slack at the {corner} corner")
    extra = {corner for corner, _ in slacks} - set(corners)
    if extra:
        raise FlowReportError(f"corners beyond {', '.join(corners)}: {', '.join(sorted(extra))}")
    return slacks


def worst(slacks, check):
    return min(slack for (_, c), slack in slacks.items() if c == check)


def figures(work):
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    route_log = read(logs / "5_2_route.log")
    counts = {
        "route": route_violations(route_log),
        "antenna": antenna_nets(route_log),
        "drc": drc_count(read(reports / "6_drc_count.rpt")),
    }
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    return counts, slacks


def main(argv):
    if len(argv) != 1:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        counts, slacks = figures(argv[0])
    except FlowReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"violations by source: detailed routing {counts['route']}, antenna nets {counts['antenna']}, "
          f"KLayout DRC {counts['drc']}")
    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slacks[corner, 'setup']:.4f} ns, hold slack {slacks[corner, 'hold']:.4f} ns")
    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
