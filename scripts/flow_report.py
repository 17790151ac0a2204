#!/usr/bin/env python3
"""Routed slack at the flow's slow and fast corners, and the detailed router's DRC count.

    python3 scripts/flow_report.py --run $SIGNOFF_DIR/flow
    python3 scripts/flow_report.py build/flow
"""
import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
STAGE_PATH = Path("sky130hd") / "sequencer" / "base"
CORNERS = {"slow": "slack_ss_ns", "fast": "slack_ff_ns"}
SIDES = ("max", "min")

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
HEADER_LINE = re.compile(r"^(Path Type|Corner):\s*(\S+)\s*$")
TIME_UNIT = re.compile(r"^\s*time\s+(\S+)\s*$", re.MULTILINE)
VIOLATION = re.compile(r"^violation type:", re.MULTILINE)
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowReportError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: unparsed number '{text}'") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: '{text}' is not a number")
    return value


def paths(text, name="slack report"):
    """(corner, side, slack) of each path in a report_checks listing."""
    found = []
    blocks = re.split(r"^(?=Startpoint:)", text, flags=re.MULTILINE)[1:]
    for index, block in enumerate(blocks, 1):
        where = f"{name}, path {index}"
        headers = {}
        slacks = []
        for line in block.splitlines():
            header = HEADER_LINE.match(line)
            if header:
                headers[header.group(1)] = header.group(2)
            match = SLACK_LINE.match(line)
            if match:
                slacks.append((number(match.group(1), where), match.group(2)))
        if "Corner" not in headers or "Path Type" not in headers:
            raise FlowReportError(f"{where}: no corner or path type")
        if headers["Path Type"] not in SIDES:
            raise FlowReportError(f"{where}: path type '{headers['Path Type']}'")
        if len(slacks) != 1:
            raise FlowReportError(f"{where}: {len(slacks)} slack lines")
        slack, verdict = slacks[0]
        if (slack < 0) != (verdict == "VIOLATED"):
            raise FlowReportError(f"{where}: slack {slack} marked {verdict}")
        found.append((headers["Corner"], headers["Path Type"], slack))
    return found


def corner_slacks(text, name="slack report"):
    """{figure: worst setup or hold slack in ns} for the slow and the fast corner."""
    units = TIME_UNIT.findall(text)
    if units != ["1ns"]:
        raise FlowReportError(f"{name}: time unit {units or 'missing'}, expected one '1ns'")
    worst = {}
    for corner, side, slack in paths(text, name):
        if corner not in CORNERS:
            raise FlowReportError(f"{name}: unknown corner '{corner}'")
        key = (corner, side)
        worst[key] = min(slack, worst.get(key, slack))
    missing = [f"{corner} {side}" for corner in CORNERS for side in SIDES if (corner, side) not in worst]
    if missing:
        raise FlowReportError(f"{name}: no paths for {', '.join(missing)}")
    return {figure: min(worst[(corner, side)] for side in SIDES) for corner, figure in CORNERS.items()}


def violations(drc_text, metrics_text, name="route"):
    """Violations in the detailed router's DRC report, which its own metric must repeat."""
    listed = len(VIOLATION.findall(drc_text))
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{name} metrics: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowReportError(f"{name} metrics: no {DRC_METRIC}")
    counted = metrics[DRC_METRIC]
    if isinstance(counted, bool) or not isinstance(counted, int) or counted < 0:
        raise FlowReportError(f"{name} metrics: {DRC_METRIC} is '{counted}'")
    if counted != listed:
        raise FlowReportError(f"{name}: the metric counts {counted} violations and the DRC report lists {listed}")
    return counted


def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE_PATH
    logs = work / "logs" / STAGE_PATH
    result = corner_slacks(read(reports / "6_corner_slack.rpt"), str(reports / "6_corner_slack.rpt"))
    result["violations"] = violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.json"), str(logs))
    return result


def run_flow(work):
    """Runs the flow into work, with its output in work.log beside it, so that only figures are printed."""
    work = Path(work).resolve()
    work.parent.mkdir(parents=True, exist_ok=True)
    log = work.parent / f"{work.name}.log"
    with log.open("w") as handle:
        status = subprocess.run([str(RUN), str(work)], stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text().splitlines()[-30:]
        raise FlowReportError(f"flow/run.sh exited with {status}; last lines of {log}:\n" + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", help="the flow's work folder")
    parser.add_argument("--run", action="store_true", help="run flow/run.sh into the work folder first")
    args = parser.parse_args(argv)
    try:
        if args.run:
            run_flow(args.work)
        result = figures(args.work)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
