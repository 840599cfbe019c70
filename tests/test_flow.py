# Flow report reader tests

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow"))
from run_flow import FlowError, read_route_violations, worst_slacks

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def slack_report(groups):
    """Write a slack report with the same groups and slacks in every section."""
    lines = []
    for corner in ("slow", "fast"):
        for check in ("max", "min"):
            lines += [f"== {corner} {check}", "Group      Slack", "-" * 16]
            lines += [f"{name} {slack:.4f}" for name, slack in groups]
    return "\n".join(lines) + "\n"


def test_worst_slack_of_each_corner():
    # Hold limits the slow corner, a negative setup slack the fast one
    with open(os.path.join(CASES, "flow_slack.txt")) as handle:
        slacks = worst_slacks(handle.read())
    assert slacks["slow"] == pytest.approx(1.4257, abs=1e-6)
    assert slacks["fast"] == pytest.approx(-0.25, abs=1e-6)


def test_worst_slack_in_either_order():
    # Pick the smaller of two unequal slacks, whichever group comes first
    first = worst_slacks(slack_report([("clk_int", 0.5), ("asynchronous", 2.0)]))
    second = worst_slacks(slack_report([("asynchronous", 2.0), ("clk_int", 0.5)]))
    assert first == second == {"slow": pytest.approx(0.5), "fast": pytest.approx(0.5)}


def test_missing_or_garbled_slack_fails():
    # Fail on an empty report, a missing section, a repeated one and a word in place of a number
    good = slack_report([("clk_int", 0.5)])
    with pytest.raises(FlowError):
        worst_slacks("")
    with pytest.raises(FlowError):
        worst_slacks(good.split("== fast min")[0])
    with pytest.raises(FlowError):
        worst_slacks(good + "== slow max\nclk_int 3.0\n")
    with pytest.raises(FlowError):
        worst_slacks(good.replace("0.5000", "INF?", 1))


def test_route_violations_add_drc_and_antenna():
    # Sum 3 DRC errors and 2 antenna nets, ignoring earlier iterations
    assert read_route_violations(os.path.join(CASES, "flow_route.json")) == 5


def test_missing_or_garbled_route_metrics_fail(tmp_path):
    # Fail on a missing file, broken JSON, a missing count and a negative one
    with pytest.raises(FlowError):
        read_route_violations(str(tmp_path / "absent.json"))
    broken = tmp_path / "broken.json"
    broken.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowError):
        read_route_violations(str(broken))
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(FlowError):
        read_route_violations(str(partial))
    negative = tmp_path / "negative.json"
    negative.write_text(json.dumps({"detailedroute__route__drc_errors": -1,
                                    "detailedroute__antenna__violating__nets": 0}))
    with pytest.raises(FlowError):
        read_route_violations(str(negative))
