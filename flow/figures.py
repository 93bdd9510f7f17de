#!/usr/bin/env python3
"""Prints the flow's figures from the per-corner timing logs and the detailed router's results."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def one_value(text, name, source):
    """The number of the single line 'name NUMBER' in text."""
    found = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{source}: expected one '{name}' line, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"{source}: '{name} {found[0]}' is not a number")
    return float(found[0])


def corner_slacks(path, corner):
    """Setup and hold slack (ns), failing endpoints and total negative slack (ns) of one corner's timing log."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    text = path.read_text()
    libraries = re.findall(r"^corner (\S+) (\S+)$", text, re.MULTILINE)
    if libraries != [(corner, CORNERS[corner])]:
        raise FlowError(f"{path}: not a timing log of the {corner} corner ({CORNERS[corner]})")
    if re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise FlowError(f"{path}: the timing run reported an error")
    for kind in ("unannotated", "partially unannotated"):
        found = re.findall(rf"^Found (\d+) {kind} drivers\.$", text, re.MULTILINE)
        if found != ["0"]:
            raise FlowError(f"{path}: the routed wires are not all annotated ({kind}: {found or 'no count'})")
    names = ("setup_slack", "hold_slack", "setup_failing", "hold_failing", "setup_tns", "hold_tns")
    return {name: one_value(text, name, path) for name in names}


def route_violations(report, log):
    """Violations left by the detailed router, counted in its DRC report and checked against its log."""
    report, log = Path(report), Path(log)
    for path in (report, log):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not counts:
        raise FlowError(f"{log}: the router printed no count of violations")
    if "Complete detail routing" not in log.read_text():
        raise FlowError(f"{log}: detailed routing did not complete")
    if int(counts[-1]) != listed:
        raise FlowError(f"{report} lists {listed} violations, {log} ends with {counts[-1]}")
    return listed


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("slow")
    parser.add_argument("fast")
    parser.add_argument("drc_report")
    parser.add_argument("route_log")
    args = parser.parse_args(arguments)
    try:
        slow = corner_slacks(args.slow, "slow")
        fast = corner_slacks(args.fast, "fast")
        violations = route_violations(args.drc_report, args.route_log)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for corner, values in (("slow", slow), ("fast", fast)):
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {values[check + '_slack']:.4f}")
            print(f"{check}_failing_{corner} = {values[check + '_failing']:.0f}")
            print(f"{check}_tns_{corner}_ns = {values[check + '_tns']:.4f}")
    print(f"setup_slack_ns = {min(slow['setup_slack'], fast['setup_slack']):.4f}")
    print(f"hold_slack_ns = {min(slow['hold_slack'], fast['hold_slack']):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
