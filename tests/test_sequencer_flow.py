import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import sequencer_flow as flow  # noqa: E402

SLACK_REPORT = """\
setup slow 0.28253755690309496
hold fast 0.46152108441259043
cells 14
cell_area_um2 156.40000000000006
"""

ROUTE_METRICS = {
    "detailedroute__route__drc_errors__iter:0": 7,
    "detailedroute__route__drc_errors__iter:1": 2,
    "detailedroute__route__drc_errors": 2,
    "detailedroute__antenna__violating__nets": 0,
}


def test_slack_report():
    figures = flow.read_slack(SLACK_REPORT)
    assert figures["setup"] == pytest.approx(0.2825, abs=1e-4)
    assert figures["hold"] == pytest.approx(0.4615, abs=1e-4)
    assert figures["cells"] == 14
    assert figures["cell_area_um2"] == pytest.approx(156.4)


def test_negative_slack_is_kept():
    figures = flow.read_slack(SLACK_REPORT.replace("0.2825", "-0.2825"))
    assert figures["setup"] == pytest.approx(-0.2825, abs=1e-4)


def test_setup_at_the_fast_corner_is_not_taken():
    text = SLACK_REPORT.replace("setup slow", "setup fast")
    with pytest.raises(flow.FlowError, match="setup"):
        flow.read_slack(text)


@pytest.mark.parametrize("line", ["setup slow", "hold fast", "cells"])
def test_missing_line(line):
    text = "\n".join(row for row in SLACK_REPORT.splitlines() if not row.startswith(line + " "))
    with pytest.raises(flow.FlowError):
        flow.read_slack(text)


@pytest.mark.parametrize("text", [
    "",
    SLACK_REPORT.replace("0.46152108441259043", "0.46ns"),
    SLACK_REPORT.replace("0.28253755690309496", "nan"),
    SLACK_REPORT.replace("cells 14", "cells 0"),
])
def test_garbled_slack_report(text):
    with pytest.raises(flow.FlowError):
        flow.read_slack(text)


def test_unconstrained_slack():
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.read_slack(SLACK_REPORT.replace("0.46152108441259043", "1e+30"))


def test_violations_after_the_last_iteration():
    assert flow.read_violations(json.dumps(ROUTE_METRICS)) == 2
    assert flow.read_violations(json.dumps(dict(ROUTE_METRICS, **{"detailedroute__route__drc_errors": 0}))) == 0


@pytest.mark.parametrize("text", [
    "",
    '{"detailedroute__route__drc_errors": ',
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": 1.5}),
    json.dumps([0]),
])
def test_garbled_route_metrics(text):
    with pytest.raises(flow.FlowError):
        flow.read_violations(text)


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "WORK", tmp_path / "flow")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "missing"))
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code not in (0, None)
    assert " = " not in capsys.readouterr().out


def test_missing_report_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "WORK", tmp_path / "flow")
    monkeypatch.setattr(flow, "run", lambda command, log, environment: None)
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert "slack.rpt" in str(stop.value.code)
    assert " = " not in capsys.readouterr().out
