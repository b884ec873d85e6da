# ==============================================================================
# test_flow_reports.py   report readers of the sequencer flow script
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def test_reads_each_figure_once():
    text = "setup_slack_ns = 24413.1\nhold_slack_ns = -0.25\nelectrical_violations = 0\n"
    figures = flow_run.read_figures(text, ("setup_slack_ns", "hold_slack_ns"), "slack.log")
    assert figures == {"setup_slack_ns": 24413.1, "hold_slack_ns": -0.25}


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 1.0\n",                                   # hold missing
    "setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nhold_slack_ns = 0.3\n",   # repeated
    "setup_slack_ns = 1.0\nhold_slack_ns = nan\n",              # not a number
    "setup_slack_ns = 1.0\nhold_slack_ns = 0.2.1\n",            # garbled
])
def test_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(flow_run.FlowError):
        flow_run.read_figures(text, ("setup_slack_ns", "hold_slack_ns"), "slack.log")


def test_metric_must_be_a_number(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 3}')
    assert flow_run.read_metric(metrics, "detailedroute__route__drc_errors") == 3
    metrics.write_text('{"detailedroute__route__drc_errors": "3"}')
    with pytest.raises(flow_run.FlowError):
        flow_run.read_metric(metrics, "detailedroute__route__drc_errors")
    metrics.write_text('{"detailedroute__route')
    with pytest.raises(flow_run.FlowError):
        flow_run.read_metric(metrics, "detailedroute__route__drc_errors")
    with pytest.raises(flow_run.FlowError):
        flow_run.read_metric(tmp_path / "absent.json", "detailedroute__route__drc_errors")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError):
        flow_run.require(tmp_path / "6_final.spef")
