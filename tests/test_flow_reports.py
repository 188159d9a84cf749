"""Report parsing of the stock-flow script."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def test_violations_counted():
    assert flow.count_violations(CASES / "flow_drc_two.rpt", CASES / "flow_route_two.log") == 2


def test_clean_route_is_zero():
    assert flow.count_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_clean.log") == 0


@pytest.mark.parametrize("report, log", [
    ("flow_drc_missing.rpt", "flow_route_clean.log"),
    ("flow_drc_clean.rpt", "flow_route_missing.log"),
    ("flow_drc_garbled.rpt", "flow_route_clean.log"),
    ("flow_drc_clean.rpt", "flow_route_two.log"),
    ("flow_drc_two.rpt", "flow_route_clean.log"),
    ("flow_drc_clean.rpt", "flow_slack.rpt"),
])
def test_bad_route_reports_fail(report, log):
    with pytest.raises(flow.ReportError):
        flow.count_violations(CASES / report, CASES / log)


def test_worst_slack_over_corners():
    setup, hold = flow.worst_slack(CASES / "flow_slack.rpt")
    assert setup == pytest.approx(0.2459)
    assert hold == pytest.approx(-0.0125)


@pytest.mark.parametrize("report", ["flow_slack_missing.rpt", "flow_slack_garbled.rpt", "flow_slack_unconstrained.rpt", "flow_drc_two.rpt"])
def test_bad_slack_reports_fail(report):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(CASES / report)
