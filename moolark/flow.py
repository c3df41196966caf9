"""Routing violations and worst slack of the logic from the OpenROAD flow's reports."""

import argparse
import json
import math
import sys
from pathlib import Path

DRC_METRIC = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA's worst_slack gives its INF of 1e30 when no path is timed
NO_PATH = 1e29


class FlowReportError(ValueError):
    pass


def _read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise FlowReportError(f"{path}: no such file") from None
    except OSError as err:
        raise FlowReportError(f"{path}: cannot read ({err.strerror})") from None


def route_violations(metrics_path, drc_report_path):
    """The detailed router's violation count from its metrics file.

    The router also writes its markers to drc_report_path, which stays empty when it
    counts none. A clean count beside a report with markers in it is an error.
    """
    metrics_path = Path(metrics_path)
    try:
        metrics = json.loads(_read_text(metrics_path))
    except json.JSONDecodeError as err:
        raise FlowReportError(f"{metrics_path}: not JSON ({err.msg})") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowReportError(f"{metrics_path}: no {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowReportError(f"{metrics_path}: {DRC_METRIC} is {count!r}, not a count")

    markers = _read_text(Path(drc_report_path)).strip()
    if count == 0 and markers:
        raise FlowReportError(f"{drc_report_path}: markers in the report, but the router counts none")
    return count


def corner_slacks(path):
    """Setup and hold slack in ns at each corner, from lines such as `hold_fast 0.124`."""
    path = Path(path)
    wanted = {f"{check}_{corner}" for check in CHECKS for corner in CORNERS}
    slacks = {}
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in wanted:
            raise FlowReportError(f"{path}:{number}: cannot read '{line}'")
        name, text = fields
        if name in slacks:
            raise FlowReportError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowReportError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise FlowReportError(f"{path}:{number}: '{text}' is not finite")
        if abs(value) >= NO_PATH:
            raise FlowReportError(f"{path}:{number}: {name} is {text}, so no path was timed")
        slacks[name] = value
    missing = sorted(wanted - slacks.keys())
    if missing:
        raise FlowReportError(f"{path}: no {', '.join(missing)}")
    return slacks


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    result = {"drc_violations": route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")}
    for corner in CORNERS:
        result[f"worst_slack_{corner}_ns"] = min(slacks[f"{check}_{corner}"] for check in CHECKS)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moolark.flow",
                                     description="Figures of the logic's OpenROAD flow run.")
    parser.add_argument("reports", help="the flow's reports folder of the design")
    parser.add_argument("logs", help="the flow's logs folder of the design")
    options = parser.parse_args(argv)
    try:
        result = figures(options.reports, options.logs)
    except FlowReportError as err:
        sys.stderr.write(f"moolark.flow: {err}\n")
        return 1
    # Slack is rounded down to 0.1 ps, so that a miss of a few femtoseconds never prints as 0.
    for name, value in result.items():
        if isinstance(value, float):
            print(f"{name} = {math.floor(round(value * 1e4, 6)) / 1e4:.4f}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
