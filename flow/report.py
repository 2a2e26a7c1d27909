# =============================================================================
# report.py -- slack, violations and size of the routed controller
# =============================================================================

import argparse
import json
import math
import os
import re
import sys

PLATFORM = "sky130hd"
DESIGN   = "pleolum_ctrl"
VARIANT  = "base"

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(ValueError):
    pass


# ----------------------------------------------------------------- path reports
def read_slacks(text, corner, path_type):
    """Slack of every path in an OpenSTA report_checks listing, in ns."""
    if "No paths found" in text:
        raise ReportError("the report holds no paths")

    starts = text.count("Startpoint:")
    corners = re.findall(r"^Corner: (\S+)\s*$", text, re.MULTILINE)
    types = re.findall(r"^Path Type: (\S+)\s*$", text, re.MULTILINE)
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"unreadable slack line: {line.strip()!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise ReportError(f"unreadable slack line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"slack is not a number: {line.strip()!r}")
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"slack sign disagrees with its verdict: {line.strip()!r}")
        slacks.append(value)

    if not slacks:
        raise ReportError("the report holds no slack")
    if not (starts == len(corners) == len(types) == len(slacks)):
        raise ReportError(f"{starts} paths, {len(corners)} corners, {len(types)} path types "
                          f"and {len(slacks)} slacks do not match")
    if set(corners) != {corner}:
        raise ReportError(f"paths at corner {', '.join(sorted(set(corners)))}, expected {corner}")
    if set(types) != {path_type}:
        raise ReportError(f"{', '.join(sorted(set(types)))} paths, expected {path_type}")
    return slacks


def worst_slack(path, corner, path_type):
    with open(path) as handle:
        return min(read_slacks(handle.read(), corner, path_type))


def check_setup_issues(path):
    """Lines that OpenSTA's check_setup wrote; the file is empty when clean."""
    with open(path) as handle:
        return [line.rstrip() for line in handle if line.strip()]


# ----------------------------------------------------------------- metrics
def read_metrics(path):
    with open(path) as handle:
        try:
            metrics = json.load(handle)
        except json.JSONDecodeError as error:
            raise ReportError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def count(metrics, key):
    if key not in metrics:
        raise ReportError(f"metric {key} is missing")
    value = metrics[key]
    if not number(value) or value != int(value) or value < 0:
        raise ReportError(f"metric {key} is not a count: {value!r}")
    return int(value)


def area(metrics, key):
    if key not in metrics:
        raise ReportError(f"metric {key} is missing")
    value = metrics[key]
    if not number(value) or value <= 0:
        raise ReportError(f"metric {key} is not an area: {value!r}")
    return float(value)


def route_violations(metrics):
    """Detailed-route DRC errors and nets that break the antenna rule."""
    drc = count(metrics, "detailedroute__route__drc_errors")
    antenna = count(metrics, "detailedroute__antenna__violating__nets")
    return drc, antenna


def size(metrics):
    """Cells without taps and fill, their area and the core area."""
    cells = count(metrics, "finish__design__instance__count__stdcell")
    taps = count(metrics, "finish__design__instance__count__class:tap_cell")
    if taps > cells:
        raise ReportError(f"{taps} tap cells in {cells} cells")
    return (cells - taps,
            area(metrics, "finish__design__instance__area__stdcell"),
            area(metrics, "finish__design__core__area"))


# ----------------------------------------------------------------- figures
def figures(work):
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)

    issues = check_setup_issues(os.path.join(reports, "6_check_setup.rpt"))
    if issues:
        raise ReportError("check_setup is not clean:\n  " + "\n  ".join(issues))

    setup = worst_slack(os.path.join(reports, "6_slow_setup.rpt"), "slow", "max")
    hold = worst_slack(os.path.join(reports, "6_fast_hold.rpt"), "fast", "min")
    drc, antenna = route_violations(read_metrics(os.path.join(logs, "5_2_route.json")))
    cells, cell_area, core_area = size(read_metrics(os.path.join(logs, "6_report.json")))

    return [
        ("setup_slack_ns",  f"{setup:.3f}"),
        ("hold_slack_ns",   f"{hold:.3f}"),
        ("violations",      f"{drc + antenna}"),
        ("drc_errors",      f"{drc}"),
        ("antenna_nets",    f"{antenna}"),
        ("cells",           f"{cells}"),
        ("cell_area_um2",   f"{cell_area:.1f}"),
        ("core_area_um2",   f"{core_area:.1f}"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the controller's flow run")
    parser.add_argument("work", help="the flow's WORK_HOME")
    arguments = parser.parse_args(argv)

    try:
        found = figures(arguments.work)
    except (OSError, ReportError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
