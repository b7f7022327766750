# Flow result parsing tests

import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

FLOW_CASES = CASES / "flow"


def test_clean_route():
    assert run_flow.route_violations(FLOW_CASES / "clean") == 0


def test_route_violations_left():
    assert run_flow.route_violations(FLOW_CASES / "violations") == 3


def test_slow_setup_fast_hold():
    slacks = run_flow.worst_slacks(FLOW_CASES / "clean")
    assert slacks["setup"] == pytest.approx(1995.6033)
    assert slacks["hold"] == pytest.approx(0.3162)


def test_fast_setup_slow_hold():
    slacks = run_flow.worst_slacks(FLOW_CASES / "violations")
    assert slacks["setup"] == pytest.approx(1996.125)
    assert slacks["hold"] == pytest.approx(-0.042)


def test_all_figures():
    assert run_flow.measure(FLOW_CASES / "clean") == {
        "route_violations": 0,
        "setup_slack_ns": pytest.approx(1995.6033),
        "hold_slack_ns": pytest.approx(0.3162),
    }


def test_missing_route_log(tmp_path):
    shutil.copy(FLOW_CASES / "clean" / "slack.log", tmp_path)
    with pytest.raises(FlowError, match="5_2_route.log is missing"):
        run_flow.measure(tmp_path)


def test_missing_slack_log(tmp_path):
    shutil.copytree(FLOW_CASES / "clean" / "logs", tmp_path / "logs")
    with pytest.raises(FlowError, match="slack.log is missing"):
        run_flow.measure(tmp_path)


def test_garbled_route_count():
    with pytest.raises(FlowError, match="unreadable violation count"):
        run_flow.route_violations(FLOW_CASES / "route_garbled")


def test_truncated_route():
    with pytest.raises(FlowError, match="before detailed routing completed"):
        run_flow.route_violations(FLOW_CASES / "route_truncated")


def test_route_log_without_count(tmp_path):
    log = tmp_path / run_flow.ROUTE_LOG
    log.parent.mkdir(parents=True)
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="no violation count"):
        run_flow.route_violations(tmp_path)


def test_missing_corner():
    with pytest.raises(FlowError, match="no slack for fast setup, fast hold"):
        run_flow.worst_slacks(FLOW_CASES / "slack_missing_corner")


def test_garbled_slack():
    with pytest.raises(FlowError, match="'-nan' is not a number"):
        run_flow.worst_slacks(FLOW_CASES / "slack_garbled")


def test_unconstrained_slack():
    with pytest.raises(FlowError, match="no path is constrained"):
        run_flow.worst_slacks(FLOW_CASES / "slack_unconstrained")


@pytest.mark.parametrize("line", [
    "corner_slack typical setup 1.0",
    "corner_slack slow recovery 1.0",
    "corner_slack slow setup",
])
def test_unreadable_slack_line(tmp_path, line):
    text = (FLOW_CASES / "clean" / "slack.log").read_text()
    (tmp_path / "slack.log").write_text(text + line + "\n")
    with pytest.raises(FlowError, match="unreadable slack line"):
        run_flow.worst_slacks(tmp_path)


def test_slack_given_twice(tmp_path):
    text = (FLOW_CASES / "clean" / "slack.log").read_text()
    (tmp_path / "slack.log").write_text(text + "corner_slack fast hold 0.5\n")
    with pytest.raises(FlowError, match="given twice"):
        run_flow.worst_slacks(tmp_path)
