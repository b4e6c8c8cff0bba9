"""Figures of the control block's OpenROAD run, read from the flow's reports."""
import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"(\w+) (setup|hold)_slack_ns (-?\d+(?:\.\d+)?)")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def drc_count(text):
    """Violations in the detailed router's DRC report. An empty report is a clean route."""
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if count == 0 and text.strip():
        raise ReportError("the DRC report holds no violation entries but is not empty")
    return count


def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise ReportError(f"the route log has no {what}")
    return int(found[-1])


def violations(drc_text, route_log):
    """Routing DRC and antenna violations of the final route.

    The router's own last count must agree with its report, so that a report left over from
    an earlier run or cut short is caught.
    """
    drc = drc_count(drc_text)
    logged = last_count(ROUTER_COUNT, route_log, "router violation count")
    if logged != drc:
        raise ReportError(f"the DRC report lists {drc} violations but the router logged {logged}")
    return drc + last_count(ANTENNA_NETS, route_log, "antenna check")


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack in ns over the corners, from the per-corner slack report."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"unreadable slack line: {line.strip()!r}")
        corner, check, value = match.groups()
        if (corner, check) in slacks:
            raise ReportError(f"{check} slack at {corner} is given twice")
        slacks[corner, check] = float(value)

    worst = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in corners if (corner, check) not in slacks]
        if missing:
            raise ReportError(f"no {check} slack at {', '.join(missing)}")
        worst[check] = min(slacks[corner, check] for corner in corners)
    return worst["setup"], worst["hold"]


def figures(work):
    """The bench's three figures from a flow run under WORK_HOME work."""
    work = Path(work)
    reports = work / "reports/sky130hd/sarcap_ctrl/base"
    logs = work / "logs/sky130hd/sarcap_ctrl/base"
    count = violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    setup, hold = worst_slacks(read(reports / "6_corner_slack.rpt"))
    return {"violations": count, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
