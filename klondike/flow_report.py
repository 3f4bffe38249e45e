"""Slack and routing figures of the trim search's routed layout, read from the flow's reports.

Each corner's log comes from one OpenSTA session on the final layout (flow/slack.tcl). The route
metrics are the detailed router's own JSON. Run as
`python3 -m klondike.flow_report --slow SLOW.log --fast FAST.log --route 5_2_route.json`.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
# check_setup's findings, such as unclocked registers or unconstrained endpoints
SETUP_WARNING = re.compile(r"^Warning: There (is|are) \d+ ")


class FlowReportError(ValueError):
    """A report that is missing, garbled or incomplete."""


def parse_slack(text):
    """Setup and hold slack (ns) from one corner's session log."""
    found = {}
    for line in text.splitlines():
        if SETUP_WARNING.match(line):
            raise FlowReportError(f"the constraints leave paths out: {line.strip()}")
        if line.startswith("worst slack"):
            match = SLACK_LINE.match(line)
            if not match:
                raise FlowReportError(f"unreadable slack line: {line.strip()}")
            check = CHECKS[match.group(1)]
            if check in found:
                raise FlowReportError(f"{check} slack is reported twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise FlowReportError(f"{check} slack is not a number: {match.group(2)}") from None
            # OpenSTA reports INF or 1e30 where no path is constrained
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowReportError(f"{check} slack {match.group(2)} means that no path was timed")
            found[check] = value
    missing = [check for check in CHECKS.values() if check not in found]
    if missing:
        raise FlowReportError(f"no {' or '.join(missing)} slack in the log")
    return found


def worst_slack(slacks):
    """The lowest slack over every corner and check, with where it was found."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowReportError(f"no slack for the {' and '.join(missing)} corner")
    candidates = [(slacks[corner][check], corner, check) for corner in CORNERS for check in CHECKS.values()]
    return min(candidates, key=lambda item: item[0])


def route_violations(text):
    """Detailed-route DRC violations plus nets that still break the antenna rule."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError("route metrics are not a table")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowReportError(f"route metric {key} is missing or not a count: {value!r}")
        total += value
    return total


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--slow", required=True, help="slack log at the slow corner")
    parser.add_argument("--fast", required=True, help="slack log at the fast corner")
    parser.add_argument("--route", required=True, help="detailed route metrics (JSON)")
    args = parser.parse_args(argv)

    try:
        slacks = {"slow": parse_slack(_read(args.slow)), "fast": parse_slack(_read(args.fast))}
        value, corner, check = worst_slack(slacks)
        violations = route_violations(_read(args.route))
    except FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    for name in CORNERS:
        print(f"{name}: setup {slacks[name]['setup']:.4f} ns, hold {slacks[name]['hold']:.4f} ns", file=sys.stderr)
    print(f"worst is {check} at the {corner} corner", file=sys.stderr)
    print(f"worst_slack_ns = {value:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
