#!/usr/bin/env python3
# Usage: figures.py OUT  (the folder given to flow/run.sh)
import json
import math
import re
import sys
from pathlib import Path

STAGE = "ihp-sg13g2/iceslope_ctrl/base"
CORNERS = ("slow", "fast")


def fail(message):
    sys.exit(f"flow figures: {message}")


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text()


def metric(path, key):
    try:
        value = json.loads(read(path))[key]
    except (KeyError, json.JSONDecodeError):
        fail(f"no {key} in {path}")
    if not isinstance(value, (int, float)):
        fail(f"{key} in {path} is not a number")
    return value


def main():
    out = Path(sys.argv[1])
    reports, logs = out / "reports" / STAGE, out / "logs" / STAGE

    # SLACK AT EACH CORNER
    slack = {}
    for line in read(reports / "slack_corners.rpt").splitlines():
        match = re.fullmatch(r"(\w+) setup (\S+) hold (\S+)", line.strip())
        if not match:
            fail(f"unparsed slack line: {line}")
        try:
            slack[match[1]] = (float(match[2]), float(match[3]))
        except ValueError:
            fail(f"unparsed slack line: {line}")
        # OpenSTA gives a huge slack where no path is constrained.
        if not all(math.isfinite(value) and abs(value) < 1e3 for value in slack[match[1]]):
            fail(f"no constrained path behind: {line}")
    if set(slack) != set(CORNERS):
        fail(f"slack for corners {sorted(slack)}, expected {list(CORNERS)}")

    # ROUTING
    # The router's count and its report must agree, so an empty report can't pass unseen.
    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    listed = len(re.findall(r"violation type", read(reports / "5_route_drc.rpt")))
    if listed != violations:
        fail(f"5_route_drc.rpt lists {listed} violations, the router counted {violations}")

    cells = metric(logs / "6_report.json", "finish__design__instance__count")

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner][1]:.4f}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slack.values()):.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py OUT")
    main()
