import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

from flow_figures import FlowError, figures, slacks, violations  # noqa: E402

CORNERS = ["slow", "fast"]


def write_run(folder, drc=0, antenna=0, slow=(0.557, 0.295), fast=(2.18, 0.073)):
    metrics = folder / "logs" / "sky130hd" / "vitra_ctrl" / "base"
    metrics.mkdir(parents=True)
    (metrics / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    }))
    for corner, (setup, hold) in zip(CORNERS, (slow, fast)):
        (folder / f"slack_{corner}.log").write_text(f"OpenROAD banner\nsetup {setup:.4f}\nhold {hold:.4f}\n")
    return folder


def test_worst_of_both_corners_in_either_order(tmp_path):
    first = write_run(tmp_path / "a", slow=(0.5, 0.3), fast=(2.1, 0.07))
    second = write_run(tmp_path / "b", slow=(2.1, 0.07), fast=(0.5, 0.3))
    for run in (first, second):
        assert dict(figures(run, CORNERS)) == {"route_violations": 0, "setup_slack_ns": 0.5, "hold_slack_ns": 0.07}


def test_negative_slack_and_violations_are_counted(tmp_path):
    run = write_run(tmp_path, drc=3, antenna=2, slow=(-0.25, 0.3), fast=(1.0, -0.01))
    assert dict(figures(run, CORNERS)) == {"route_violations": 5, "setup_slack_ns": -0.25, "hold_slack_ns": -0.01}


def test_the_last_of_a_repeated_key_holds(tmp_path):
    path = tmp_path / "route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 4,'
                    ' "detailedroute__antenna__violating__nets": 0}')
    assert violations(path) == 0


def test_missing_or_garbled_reports_fail(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        violations(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    with pytest.raises(FlowError, match="no violation counts"):
        violations(garbled)
    partial = tmp_path / "partial.json"
    partial.write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(FlowError, match="no violation counts"):
        violations(partial)
    log = tmp_path / "slack.log"
    log.write_text("setup 0.5000\nhold INF\n")
    with pytest.raises(FlowError, match="hold"):
        slacks(log)
    log.write_text("setup 1e+30\nhold 0.1000\n")
    with pytest.raises(FlowError, match="setup"):
        slacks(log)
    with pytest.raises(FlowError, match="no corner"):
        figures(write_run(tmp_path / "run"), [])
    with pytest.raises(FlowError, match="no such file"):
        figures(write_run(tmp_path / "other"), ["slow", "typical"])
