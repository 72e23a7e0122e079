#!/usr/bin/env python3
"""Route violations and the worst setup and hold slack of a flow run, as name = number lines."""

import json
import math
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^(setup|hold) (-?\d+\.\d+)$")


class FlowError(Exception):
    """A report is missing or can't be read."""


def violations(metrics_path):
    """Detailed-route DRC errors plus nets that break the antenna rule."""
    path = Path(metrics_path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    try:
        # a key written twice keeps its last value, that of the final check
        metrics = json.loads(path.read_text())
        return int(metrics["detailedroute__route__drc_errors"]) + int(metrics["detailedroute__antenna__violating__nets"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise FlowError(f"{path}: no violation counts ({error})") from None


def slacks(log_path):
    """Setup and hold slack printed by slack.tcl for one corner, in ns."""
    path = Path(log_path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = SLACK.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    for check in ("setup", "hold"):
        # an unconstrained path reports an infinite slack
        if check not in found or not math.isfinite(found[check]) or abs(found[check]) > 1e6:
            raise FlowError(f"{path}: no finite {check} slack")
    return found


def figures(work, corners):
    work = Path(work)
    if not corners:
        raise FlowError("no corner named")
    metrics = work / "logs" / "sky130hd" / "vitra_ctrl" / "base" / "5_2_route.json"
    found = [slacks(work / f"slack_{corner}.log") for corner in corners]
    return [
        ("route_violations", violations(metrics)),
        ("setup_slack_ns", min(slack["setup"] for slack in found)),
        ("hold_slack_ns", min(slack["hold"] for slack in found)),
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        rows = figures(argv[0], argv[1:]) if argv else figures("build/flow", [])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
