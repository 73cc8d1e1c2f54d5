import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STAGE = "ihp-sg13g2/iceslope_ctrl/base"
VIOLATION = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 1 ) - ( 2, 2 ) on Layer Metal2\n"


def flow_folder(tmp_path, slack="slow setup 12.6 hold 0.16\nfast setup 13.3 hold 0.12\n", violations=0, listed=0):
    reports, logs = tmp_path / "reports" / STAGE, tmp_path / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slack is not None:
        (reports / "slack_corners.rpt").write_text(slack)
    (reports / "5_route_drc.rpt").write_text(VIOLATION * listed)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__count": 229}))
    return tmp_path


def figures(folder):
    return subprocess.run([sys.executable, str(ROOT / "flow/figures.py"), str(folder)], capture_output=True, text=True)


def test_worst_of_both_corners(tmp_path):
    done = figures(flow_folder(tmp_path, slack="slow setup 12.6 hold 0.16\nfast setup 13.3 hold -0.02\n"))
    assert done.returncode == 0, done.stderr
    assert "setup_slack_ns = 12.6000" in done.stdout
    assert "hold_slack_ns = -0.0200" in done.stdout
    assert "route_violations = 0" in done.stdout


def test_violations_counted(tmp_path):
    done = figures(flow_folder(tmp_path, violations=2, listed=2))
    assert done.returncode == 0, done.stderr
    assert "route_violations = 2" in done.stdout


@pytest.mark.parametrize("case", [
    {"slack": None},
    {"slack": "slow setup 12.6 hold 0.16\n"},
    {"slack": "slow setup 12.6 hold 0.16\nfast setup nan? hold 0.1\n"},
    {"slack": "slow setup 1e+30 hold 0.16\nfast setup 13.3 hold 0.12\n"},
    {"violations": 3, "listed": 0},
])
def test_missing_or_inconsistent_report_fails(tmp_path, case):
    done = figures(flow_folder(tmp_path, **case))
    assert done.returncode != 0
    assert "_ns =" not in done.stdout
