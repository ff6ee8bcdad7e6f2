import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "flow_figures.py"

spec = importlib.util.spec_from_file_location("flow_figures", TOOL)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)

STA_OUTPUT = """\
Warning: a message that is not a figure
setup_slack = 10.5325
hold_slack = -0.0420
"""


# ROUTE METRICS

def write_metrics(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    return path


def test_route_violations_read_from_metrics(tmp_path):
    metrics = {"detailedroute__route__drc_errors__iter:0": 5, "detailedroute__route__drc_errors": 3}
    assert flow_figures.route_violations(write_metrics(tmp_path, json.dumps(metrics))) == 3


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 0",
    "{\"detailedroute__route__drc_errors__iter:0\": 0}",
    "{\"detailedroute__route__drc_errors\": \"0\"}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "[0]",
])
def test_garbled_route_metrics_fail(tmp_path, text):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations(write_metrics(tmp_path, text))


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations(tmp_path / "5_2_route.json")


# SLACK FROM OPENSTA

def test_slacks_read_with_their_sign():
    assert flow_figures.read_slacks(STA_OUTPUT) == {"setup": 10.5325, "hold": -0.042}


@pytest.mark.parametrize("text", [
    "setup_slack = 10.5325\n",
    "hold_slack = 0.2\n",
    "setup_slack = 10.5325\nhold_slack = 1e+30\n",
    "setup_slack = INF\nhold_slack = 0.2\n",
    "setup_slack = nan\nhold_slack = 0.2\n",
    "setup_slack = 10.5325\nhold_slack = 0.2\nhold_slack = 0.3\n",
    "",
])
def test_missing_or_unconstrained_slack_fails(text):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.read_slacks(text)
