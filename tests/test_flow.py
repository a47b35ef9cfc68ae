"""The flow bench's report parsing, on report and log text with known answers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import flow  # noqa: E402

SLACK_REPORT = """\
# worst slack of each check at its own corner, ns
setup slow 0.4123 reg_rdata[4]
hold fast 0.0071 bb_pipe[1]$_DFF_PN0_/D
setup_fast fast 0.6190 reg_rdata[4]
hold_slow slow 0.0432 bb_pipe[1]$_DFF_PN0_/D
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def test_slack_is_taken_at_each_checks_own_corner():
    slacks = flow.parse_corner_slack(SLACK_REPORT)
    assert slacks["setup"] == (pytest.approx(0.4123), "reg_rdata[4]")
    assert slacks["hold"] == (pytest.approx(0.0071), "bb_pipe[1]$_DFF_PN0_/D")


def test_negative_slack_keeps_its_sign():
    text = SLACK_REPORT.replace("setup slow 0.4123", "setup slow -0.0250")
    assert flow.parse_corner_slack(text)["setup"][0] == pytest.approx(-0.025)


def test_slack_order_of_lines_does_not_matter():
    lines = SLACK_REPORT.splitlines()
    shuffled = "\n".join([lines[0]] + lines[:0:-1]) + "\n"
    assert flow.parse_corner_slack(shuffled) == flow.parse_corner_slack(SLACK_REPORT)


@pytest.mark.parametrize("text", [
    "",
    "# worst slack of each check at its own corner, ns\n",
    SLACK_REPORT.replace("hold fast 0.0071 bb_pipe[1]$_DFF_PN0_/D\n", ""),
    SLACK_REPORT.replace("hold fast 0.0071", "hold slow 0.0071").replace("hold_slow slow", "hold_fast fast"),
    SLACK_REPORT.replace("setup slow 0.4123", "setup slow none"),
    SLACK_REPORT.replace("setup slow 0.4123", "setup slow 0.41.23"),
    SLACK_REPORT + "setup slow 0.5000 trim[0]\n",
    SLACK_REPORT + "Error: find_timing_paths failed\n",
])
def test_slack_report_that_is_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_corner_slack(text)


def test_route_violations_are_the_last_iterations_count():
    assert flow.parse_route_violations(ROUTE_LOG) == 0
    assert flow.parse_route_violations(ROUTE_LOG.replace("violations = 0.", "violations = 2.")) == 2


@pytest.mark.parametrize("text", [
    "",
    ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "[INFO DRT-0198] Complete detail routing.\n",
    ROUTE_LOG.replace("violations = 0.", "violations = none."),
])
def test_route_log_that_is_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(text)


def finished_run(folder):
    for kind, name, text in (("reports", "6_corner_slack.rpt", SLACK_REPORT), ("logs", "5_2_route.log", ROUTE_LOG),
                             ("results", "6_final.spef", "*SPEF \"IEEE 1481-1998\"\n")):
        path = flow.stage_path(folder, kind, name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_figures_are_read_from_a_finished_run(tmp_path):
    finished_run(tmp_path)
    slacks, violations = flow.read_figures(tmp_path)
    assert slacks["setup"][0] == pytest.approx(0.4123)
    assert slacks["hold"][0] == pytest.approx(0.0071)
    assert violations == 0


@pytest.mark.parametrize("kind, name", [("reports", "6_corner_slack.rpt"), ("logs", "5_2_route.log"),
                                        ("results", "6_final.spef")])
def test_a_run_missing_a_report_fails(tmp_path, kind, name):
    finished_run(tmp_path)
    flow.stage_path(tmp_path, kind, name).unlink()
    with pytest.raises(flow.FlowError):
        flow.read_figures(tmp_path)
