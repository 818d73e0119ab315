import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import encoder_flow  # noqa: E402
from encoder_flow import FlowError  # noqa: E402

REPORT = """\
worst slack 4.21
slack slow setup 3.8125
slack slow hold 0.2410
"""


def test_slacks_are_read_per_corner():
    assert encoder_flow.slacks(REPORT, "slow") == (3.8125, 0.2410)
    text = REPORT.replace("slow", "fast").replace("3.8125", "-0.5").replace("0.2410", "0.0912")
    assert encoder_flow.slacks(text, "fast") == (-0.5, 0.0912)
    # the other corner's lines are not taken
    with pytest.raises(FlowError, match="no fast setup slack"):
        encoder_flow.slacks(REPORT, "fast")


@pytest.mark.parametrize(
    "text, message",
    [
        (REPORT.replace("slack slow hold 0.2410\n", ""), "no slow hold slack"),
        (REPORT.replace("3.8125", "3.8x"), "not a number"),
        (REPORT.replace("3.8125", "INF"), "no constrained path"),
        (REPORT.replace("3.8125", "nan"), "no constrained path"),
        (REPORT.replace("3.8125", "1e+30"), "no constrained path"),
        (REPORT + "slack slow setup 1.0\n", "twice"),
    ],
)
def test_missing_or_garbled_slack_fails(text, message):
    with pytest.raises(FlowError, match=message):
        encoder_flow.slacks(text, "slow")


def test_route_violations_are_read():
    assert encoder_flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 3, "other": 1.0})) == 3
    assert encoder_flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 0})) == 0


@pytest.mark.parametrize(
    "text, message",
    [
        ("{", "route metrics"),
        (json.dumps({"globalroute__overflow": 0}), "no drc_errors"),
        (json.dumps({"detailedroute__route__drc_errors": "N/A"}), "drc_errors is"),
        (json.dumps({"detailedroute__route__drc_errors": -1}), "drc_errors is"),
    ],
)
def test_missing_or_garbled_route_metrics_fail(text, message):
    with pytest.raises(FlowError, match=message):
        encoder_flow.route_violations(text)


def test_missing_flow_home_stops_the_flow(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError, match="FLOW_HOME"):
        encoder_flow.environment()
