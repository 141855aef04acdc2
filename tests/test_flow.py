import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# worst slack over the corners

@pytest.mark.parametrize("name", ["corner_slack.rpt", "corner_slack_reversed.rpt"])
def test_worst_slack_in_either_order(name):
    slacks = flow.parse_corner_slack(case(name))
    assert slacks["slow"] == {"setup": 1.2345, "hold": 0.4321}
    assert slacks["fast"] == {"setup": 3.5, "hold": 0.1234}
    assert flow.worst_slack(slacks, "setup") == 1.2345
    assert flow.worst_slack(slacks, "hold") == 0.1234


def test_negative_slack_kept_with_its_sign():
    slacks = flow.parse_corner_slack(case("corner_slack_negative.rpt"))
    assert flow.worst_slack(slacks, "setup") == -0.042
    assert flow.worst_slack(slacks, "hold") == -0.01


@pytest.mark.parametrize("name", ["corner_slack_one_corner.rpt", "corner_slack_garbled.rpt"])
def test_short_or_garbled_slack_report_fails(name):
    with pytest.raises(flow.BenchError):
        flow.parse_corner_slack(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_corner_slack("")


# derate

def test_derate_of_the_final_sdc():
    assert flow.parse_derate(case("final.sdc")) == 5.0


def test_derate_takes_the_smallest_design_wide_factor():
    # the 20% early derate on one cell covers nothing else
    assert flow.parse_derate(case("final_uneven.sdc")) == 2.0


def test_derate_missing_on_one_side_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_derate(case("final_late_only.sdc"))


def test_no_derate_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_derate("current_design hatchring_logic\n")


# route violations

def test_route_violations():
    assert flow.parse_route_violations(case("route.json")) == 3


@pytest.mark.parametrize("name", ["route_no_count.json", "route_truncated.json"])
def test_route_metrics_without_a_count_fail(name):
    with pytest.raises(flow.BenchError):
        flow.parse_route_violations(case(name))


# cell count and area

def test_cell_usage_leaves_out_tap_and_fill_cells():
    assert flow.parse_cell_usage(case("report.log")) == (736, 9011.14)


def test_cell_usage_without_total_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_cell_usage(case("report_no_total.log"))


# missing reports and a failed flow

def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.figures(tmp_path)


def test_failed_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(flow.BenchError):
        flow.run_flow(tmp_path)
