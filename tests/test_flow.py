# Flow bench figures
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run as flow  # noqa: E402


def lines(slow_setup, fast_setup, slow_hold=5.0, fast_hold=7.0):
    return (f"[INFO] timing\nslack slow setup {slow_setup}\nslack slow hold {slow_hold}\n"
            f"slack fast setup {fast_setup}\nslack fast hold {fast_hold}\n")


# Worst slack over both corners, in both orders

@pytest.mark.parametrize("slow, fast, expected", [(-12.5, 30.0, -12.5), (30.0, -12.5, -12.5)])
def test_worst_setup_over_both_corners(slow, fast, expected):
    slack = flow.slacks(lines(slow, fast))
    print(slack)
    assert flow.worst(slack, "setup") == expected
    assert flow.worst(slack, "hold") == 5.0


# Missing and garbled lines

def test_missing_corner_fails(capsys):
    with pytest.raises(SystemExit):
        flow.slacks("slack slow setup 10\nslack slow hold 2\n")
    assert "fast corner" in capsys.readouterr().out


@pytest.mark.parametrize("value", ["nan", "inf", "1e30", "12,5"])
def test_garbled_or_unbounded_slack_fails(value, capsys):
    with pytest.raises(SystemExit):
        flow.slacks(lines(value, 10.0))
    assert "FAILED" in capsys.readouterr().out


def test_violation_count_read(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow.route_violations(metrics) == 3


@pytest.mark.parametrize("text", ["{}", "not json", '{"detailedroute__route__drc_errors": "3"}'])
def test_bad_violation_count_fails(tmp_path, text, capsys):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(text)
    with pytest.raises(SystemExit):
        flow.route_violations(metrics)
    assert "FAILED" in capsys.readouterr().out


def test_missing_metrics_fails(tmp_path):
    with pytest.raises(SystemExit):
        flow.route_violations(tmp_path / "absent.json")
