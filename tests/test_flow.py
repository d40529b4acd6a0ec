from pathlib import Path

import pytest

from measure import flow
from measure.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def sta(name):
    return (CASES / name).read_text()


# SLACK AND COUNTS

def test_worst_slack_is_taken_over_both_corners():
    violations, setup, hold = flow.figures(CASES / "flow_logs", sta("flow_sta.log"))
    assert (setup, hold) == (0.3335, 0.1182)
    assert violations == 3


def test_worst_slack_with_the_corners_swapped():
    violations, setup, hold = flow.figures(CASES / "flow_logs", sta("flow_sta_swapped.log"))
    assert (setup, hold) == (0.3335, 0.1182)
    assert violations == 4


def test_negative_slack_is_kept():
    assert flow.figures(CASES / "flow_logs", sta("flow_sta_negative.log"))[2] == -0.042


def test_flow_violations_are_added():
    counts = flow.flow_violations(CASES / "flow_logs_drc")
    assert counts == {"detailedplace__design__violations": 2, "detailedroute__route__drc_errors": 3,
                      "detailedroute__antenna__violating__nets": 1}
    assert flow.figures(CASES / "flow_logs_drc", sta("flow_sta.log"))[0] == 9


@pytest.mark.parametrize("name", ["flow_sta_no_fast_hold.log", "flow_sta_unconstrained.log",
                                  "flow_sta_garbled.log", "logic_pass.log"])
def test_bad_timing_report_fails(name):
    with pytest.raises(FlowError):
        flow.read_sta(sta(name))


def test_missing_flow_metric_fails(tmp_path):
    with pytest.raises(FlowError, match="antenna"):
        flow.flow_violations(CASES / "flow_logs_missing")
    with pytest.raises(FlowError, match="no flow metrics"):
        flow.flow_violations(tmp_path)


def test_missing_flow_home_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--out", str(tmp_path)]) == 1
