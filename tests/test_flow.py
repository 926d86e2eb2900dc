import json
import pathlib

import pytest

from flow import run

CASES = pathlib.Path(__file__).parent / "cases"


def timing_log(setup="0.2152", hold="0.3813"):
    return (f"worst slack max 0.22\nsetup_ns = {setup}\nhold_ns = {hold}\n")


def test_slack_known_log():
    assert run.parse_slack(timing_log()) == {"setup_ns": 0.2152, "hold_ns": 0.3813}


def test_slack_keeps_sign():
    slack = run.parse_slack(timing_log(setup="-0.0310", hold="0.1313"))
    assert slack["setup_ns"] == -0.031
    assert slack["hold_ns"] == 0.1313


def test_slack_missing_or_repeated_fails():
    with pytest.raises(ValueError):
        run.parse_slack("setup_ns = 0.2\n")
    with pytest.raises(ValueError):
        run.parse_slack(timing_log() + "hold_ns = 0.5\n")
    with pytest.raises(ValueError):
        run.parse_slack("")


@pytest.mark.parametrize("value", ["x", "nan", "inf", "1e+30", "-1e30"])
def test_slack_garbled_or_untimed_fails(value):
    with pytest.raises(ValueError):
        run.parse_slack(timing_log(hold=value))


def test_violations_clean_route():
    assert run.route_violations(json.dumps({"detailedroute__route__drc_errors": 0}), "") == 0


def test_violations_counted_from_report():
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert run.route_violations(json.dumps({"detailedroute__route__drc_errors": 2}), report) == 2


def test_violations_disagreeing_report_fails():
    report = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(ValueError):
        run.route_violations(json.dumps({"detailedroute__route__drc_errors": 0}), report)
    with pytest.raises(ValueError):
        run.route_violations(json.dumps({"detailedroute__route__drc_errors": 3}), report)


@pytest.mark.parametrize("metrics", [
    "", "{", json.dumps({}), json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": None}),
    json.dumps({"detailedroute__route__drc_errors": False}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps([0]),
])
def test_violations_missing_or_garbled_metrics_fail(metrics):
    with pytest.raises(ValueError):
        run.route_violations(metrics, "")


def test_design_size_known():
    metrics = {"finish__design__instance__area__stdcell": 6145.37,
               "finish__design__instance__count__stdcell": 369,
               "finish__design__instance__count__class:fill_cell": 2707}
    assert run.design_size(json.dumps(metrics)) == (6145.37, 369)


def test_design_size_missing_fails():
    with pytest.raises(ValueError):
        run.design_size(json.dumps({"finish__design__instance__area__stdcell": 6145.37}))
    with pytest.raises(ValueError):
        run.design_size("")
