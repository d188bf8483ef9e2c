import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow

ROUTE_LOG = """\
[INFO DRT-0195] Start 30th guides tiles iteration.
    Completing 100% with 1 violations.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0195] Start 31st guides tiles iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
Total wire length = 7311 um.
[INFO ANT-0002] Found 0 net violations.
"""

FINAL_REPORT = """\
report_design_area
Design area 9743 um^2 36% utilization.
finish report_design_area
Design area 10621 um^2 39% utilization.
"""

STA_OUTPUT = """\
setup_slack 95.24701297262334
hold_slack 0.31071501806499446
"""


# ROUTE VIOLATIONS

def test_route_takes_the_last_pass():
    assert flow.route_violations(ROUTE_LOG) == 0


def test_route_counts_what_is_left():
    text = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 12.")
    assert flow.route_violations(text) == 12


def test_route_unfinished_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))


def test_route_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_route_garbled_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = O."))


# AREA

def test_area_takes_the_final_report():
    assert flow.design_area(FINAL_REPORT) == pytest.approx(10621)


def test_area_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.design_area("finish report_design_area\n")


def test_area_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.design_area("Design area 10,621 um^2 39% utilization.\n")


# SLACK

def test_slack_known_answer():
    assert flow.slacks(STA_OUTPUT) == pytest.approx((95.24701297262334, 0.31071501806499446))


def test_slack_missing_hold_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks("setup_slack 95.2\n")


def test_slack_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks("setup_slack 95.2\nhold_slack 0.3.1\n")


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks("setup_slack 1e+30\nhold_slack 0.3\n")


def test_session_error_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks("sta_error: no such file\n" + STA_OUTPUT)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_2_route.log")


# WORST OF TWO CORNERS

@pytest.mark.parametrize("values", [(0.31, -0.02), (-0.02, 0.31)])
def test_worst_either_order(values):
    assert flow.worst(values) == -0.02


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst([])
