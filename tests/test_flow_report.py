import json
import re
from pathlib import Path

import pytest

import flow_report
from flow_report import FlowReportError

CASES = Path(__file__).resolve().parent / "cases"
SLACK = (CASES / "flow_slack.rpt").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
METRICS = (CASES / "flow_route.json").read_text()


def split(text):
    head, *blocks = re.split(r"^(?=Startpoint:)", text, flags=re.MULTILINE)
    return head, blocks


def work_tree(root, slack=SLACK, drc=DRC, metrics=METRICS):
    reports = root / "reports" / flow_report.STAGE_PATH
    logs = root / "logs" / flow_report.STAGE_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(slack)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.json").write_text(metrics)
    return root


def test_known_answer():
    result = flow_report.corner_slacks(SLACK)
    assert result["slack_ss_ns"] == pytest.approx(0.6423, abs=1e-6)
    assert result["slack_ff_ns"] == pytest.approx(0.1200, abs=1e-6)


def test_worst_in_any_order():
    head, blocks = split(SLACK)
    for order in (blocks[::-1], blocks[2:] + blocks[:2], blocks[4:] + blocks[:4]):
        result = flow_report.corner_slacks(head + "".join(order))
        assert result == pytest.approx({"slack_ss_ns": 0.6423, "slack_ff_ns": 0.1200}, abs=1e-6)


def test_setup_or_hold_wins():
    swapped = SLACK.replace("0.6423   slack", "1497.6423   slack").replace("1497.7363   slack", "0.4363   slack")
    assert flow_report.corner_slacks(swapped)["slack_ss_ns"] == pytest.approx(0.4363, abs=1e-6)
    swapped = SLACK.replace("0.1200   slack", "2.1200   slack")
    assert flow_report.corner_slacks(swapped)["slack_ff_ns"] == pytest.approx(0.3500, abs=1e-6)


def test_negative_slack_kept():
    violated = SLACK.replace("0.3500   slack (MET)", "-0.0520   slack (VIOLATED)")
    assert flow_report.corner_slacks(violated)["slack_ff_ns"] == pytest.approx(-0.0520, abs=1e-6)
    assert flow_report.corner_slacks(violated)["slack_ss_ns"] == pytest.approx(0.6423, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    SLACK.replace(" time 1ns\n", ""),
    SLACK.replace(" time 1ns", " time 1ps"),
    SLACK.replace("0.6423   slack", "0.64x3   slack"),
    SLACK.replace("0.6423   slack (MET)", "-0.6423   slack (MET)"),
    SLACK.replace("0.3500   slack (MET)", "nan   slack (MET)"),
    SLACK.replace("Corner: fast", "Corner: typical"),
    SLACK.replace("Corner: slow\n", "", 1),
    SLACK.replace("Path Type: min", "Path Type: minimum", 1),
    SLACK.rsplit("slack (MET)", 1)[0],
    split(SLACK)[0] + "".join(split(SLACK)[1][:4]) + "No paths found.\n",
    split(SLACK)[0] + "".join(split(SLACK)[1][:5]),
])
def test_garbled_slack_fails(text):
    with pytest.raises(FlowReportError):
        flow_report.corner_slacks(text)


def test_violations_counted():
    assert flow_report.violations(DRC, METRICS) == 3
    assert flow_report.violations("", json.dumps({flow_report.DRC_METRIC: 0})) == 0


@pytest.mark.parametrize("drc, metrics", [
    (DRC, METRICS.replace('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 0')),
    ("", METRICS),
    (DRC, METRICS.replace('"detailedroute__route__drc_errors": 3,', "")),
    (DRC, METRICS.replace('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"')),
    (DRC, METRICS.replace('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": -3')),
    (DRC, METRICS[:40]),
    (DRC, "[]"),
])
def test_garbled_route_fails(drc, metrics):
    with pytest.raises(FlowReportError):
        flow_report.violations(drc, metrics)


def test_command(tmp_path, capsys):
    assert flow_report.main([str(work_tree(tmp_path / "flow"))]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["slack_ss_ns = 0.6423", "slack_ff_ns = 0.1200", "violations = 3"]


@pytest.mark.parametrize("missing", ["reports/sky130hd/sequencer/base/6_corner_slack.rpt",
                                     "reports/sky130hd/sequencer/base/5_route_drc.rpt",
                                     "logs/sky130hd/sequencer/base/5_2_route.json"])
def test_command_missing_report_fails(tmp_path, capsys, missing):
    root = work_tree(tmp_path / "flow")
    (root / missing).unlink()
    assert flow_report.main([str(root)]) == 1
    assert capsys.readouterr().out == ""


def test_command_failed_flow(tmp_path, capsys, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\necho 'RSZ-0090 stopped'\nexit 3\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow_report, "RUN", script)
    assert flow_report.main(["--run", str(tmp_path / "flow")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "exited with 3" in captured.err and "RSZ-0090" in captured.err
