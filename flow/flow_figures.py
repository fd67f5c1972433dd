#!/usr/bin/env python3
"""The figures of one run of flow/run.sh, read from ORFS's reports.

usage: flow_figures.py LOG_DIR REPORT_DIR

Reads
  REPORT_DIR/6_corner_slack.txt  "setup|hold CORNER SLACK_NS" lines (flow/corner_slack.tcl,
                                 in the final report's session)
  LOG_DIR/6_report.json          the final report's metrics: finish__timing__setup__ws,
                                 finish__timing__hold__ws, finish__design__core__area
  LOG_DIR/5_2_route.json         the detailed router's metrics: detailedroute__route__drc_errors
and prints "name = number" lines: setup_slack_ns and hold_slack_ns (the worst of the slow
and fast corners), route_violations, core_area_um2.

Fails (exit 1, a reason on stderr, no figure on stdout) when a file is missing, a line or
a value can't be read, a corner or a check is missing or given twice, a slack is not a
finite number (an unconstrained design gives a huge one), or the worst of the per-corner
slacks differs by more than 1 ps from the flow's own worst (finish__timing__*__ws).
"""
import json
import math
import os
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
AGREE_NS = 0.001      # the per-corner worst against the flow's own worst
LARGEST_NS = 1000.0   # a slack beyond this is no path's (OpenSTA's "infinite")


class ReportError(Exception):
    pass


def read_corner_slack(path):
    """{(check, corner): slack_ns} from 6_corner_slack.txt, every check at every corner."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise ReportError(f"{path}: {e.strerror}")
    found = {}
    for n, line in enumerate(lines, 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 3 or parts[0] not in CHECKS or parts[1] not in CORNERS:
            raise ReportError(f"{path}:{n}: not 'setup|hold slow|fast SLACK': {line!r}")
        key = (parts[0], parts[1])
        if key in found:
            raise ReportError(f"{path}:{n}: {parts[0]} at {parts[1]} given twice")
        found[key] = finite(parts[2], f"{path}:{n}")
    missing = [f"{c} at {k}" for c in CHECKS for k in CORNERS if (c, k) not in found]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return found


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value) or abs(value) > LARGEST_NS:
        raise ReportError(f"{where}: {text!r} is no path's slack")
    return value


def read_metrics(path, keys):
    try:
        with open(path) as f:
            data = json.load(f)
    except OSError as e:
        raise ReportError(f"{path}: {e.strerror}")
    except ValueError as e:
        raise ReportError(f"{path}: not JSON ({e})")
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a JSON object")
    values = {}
    for key in keys:
        if key not in data:
            raise ReportError(f"{path}: no {key}")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{path}: {key} is {value!r}, not a number")
        if not math.isfinite(value):
            raise ReportError(f"{path}: {key} is {value!r}")
        values[key] = value
    return values


def figures(log_dir, report_dir):
    """[(name, value)] in the order printed."""
    slack = read_corner_slack(os.path.join(report_dir, "6_corner_slack.txt"))
    final = read_metrics(os.path.join(log_dir, "6_report.json"),
                         ("finish__timing__setup__ws", "finish__timing__hold__ws",
                          "finish__design__core__area"))
    route = read_metrics(os.path.join(log_dir, "5_2_route.json"),
                         ("detailedroute__route__drc_errors",))
    out = []
    for check in CHECKS:
        worst = min(slack[(check, corner)] for corner in CORNERS)
        flow_ws = final[f"finish__timing__{check}__ws"]
        if abs(worst - flow_ws) > AGREE_NS:
            raise ReportError(f"worst {check} slack {worst} ns of the corners differs from the "
                              f"final report's finish__timing__{check}__ws {flow_ws} ns")
        out.append((f"{check}_slack_ns", worst))
    violations = route["detailedroute__route__drc_errors"]
    if violations < 0 or violations != int(violations):
        raise ReportError(f"detailedroute__route__drc_errors is {violations}, not a count")
    out.append(("route_violations", int(violations)))
    area = final["finish__design__core__area"]
    if area <= 0:
        raise ReportError(f"finish__design__core__area is {area}, not an area")
    out.append(("core_area_um2", area))
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        result = figures(argv[1], argv[2])
    except ReportError as e:
        print(f"flow figures: {e}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
