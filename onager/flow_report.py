# ============================================================================
# flow_report.py           figures of the SAR logic's routed layout
# ============================================================================
import json
import math
import os
import re
import sys

STAGE_LOGS = os.path.join("logs", "sky130hd", "sar_logic", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

CORNER_SLACK = re.compile(r"^corner_slack\s+(\w+)\s+(\w+)\s+(\S+)\s+ns\s*$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")

# 6_report.json gives each figure to six digits, the corner lines to 0.1 ps
AGREEMENT_NS = 1e-3


class FlowReportError(ValueError):
    pass


def read_text(path):
    try:
        with open(path) as report:
            return report.read()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    """A metrics file as name -> list of values, since ORFS repeats some names."""
    def collect(pairs):
        values = {}
        for name, value in pairs:
            values.setdefault(name, []).append(value)
        return values
    try:
        metrics = json.loads(read_text(path), object_pairs_hook=collect)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no metrics object")
    return metrics


def metric(metrics, name, path):
    """One number of a metrics file, given exactly once and finite."""
    values = metrics.get(name)
    if values is None:
        raise FlowReportError(f"{path} has no {name}")
    if len(values) != 1:
        raise FlowReportError(f"{path} gives {name} {len(values)} times")
    value = values[0]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path} gives {name} as {value!r}, not a finite number")
    return value


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------
def route_violations(folder):
    """Violations left by detailed routing, from the metrics and, if kept, the log."""
    json_path = os.path.join(folder, STAGE_LOGS, "5_2_route.json")
    count = metric(read_metrics(json_path), "detailedroute__route__drc_errors", json_path)
    if count != int(count) or count < 0:
        raise FlowReportError(f"{json_path} gives {count} violations")
    count = int(count)

    log_path = os.path.join(folder, STAGE_LOGS, "5_2_route.log")
    if os.path.exists(log_path):
        counts = []
        for line in read_text(log_path).splitlines():
            if "DRT-0199" not in line:
                continue
            match = ROUTE_VIOLATIONS.search(line)
            if not match:
                raise FlowReportError(f"{log_path} has an unreadable line: {line.strip()}")
            counts.append(int(match.group(1)))
        if not counts:
            raise FlowReportError(f"{log_path} has no DRT-0199 line")
        if counts[-1] != count:
            raise FlowReportError(f"{log_path} ends with {counts[-1]} violations, "
                                  f"{json_path} gives {count}")
    return count


# ----------------------------------------------------------------------------
# Slack and size
# ----------------------------------------------------------------------------
def corner_slacks(folder):
    """(corner, check) -> worst slack in ns, from the corner_slack lines of 6_report.log."""
    path = os.path.join(folder, STAGE_LOGS, "6_report.log")
    slacks = {}
    for line in read_text(path).splitlines():
        if not line.startswith("corner_slack"):
            continue
        match = CORNER_SLACK.match(line)
        if not match:
            raise FlowReportError(f"{path} has an unreadable line: {line.strip()}")
        corner, check, text = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise FlowReportError(f"{path} has an unknown corner or check: {line.strip()}")
        if (corner, check) in slacks:
            raise FlowReportError(f"{path} gives {check} slack at {corner} twice")
        try:
            slack = float(text)
        except ValueError:
            raise FlowReportError(f"{path} has an unreadable slack: {line.strip()}") from None
        if not math.isfinite(slack):
            raise FlowReportError(f"{path} gives {check} slack at {corner} as {text}")
        slacks[corner, check] = slack
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowReportError(f"{path} has no slack for {', '.join(missing)}")
    return slacks


def figures(folder):
    """Every figure of a flow work folder, in print order, or FlowReportError."""
    values = {"drc_violations": route_violations(folder)}

    slacks = corner_slacks(folder)
    report_path = os.path.join(folder, STAGE_LOGS, "6_report.json")
    report = read_metrics(report_path)
    for check in CHECKS:
        worst = min(slacks[corner, check] for corner in CORNERS)
        flow_worst = metric(report, f"finish__timing__{check}__ws", report_path)
        if abs(worst - flow_worst) > AGREEMENT_NS:
            raise FlowReportError(f"worst {check} slack is {worst} ns over the corners "
                                  f"but {flow_worst} ns in {report_path}")
        values[f"{check}_slack_ns"] = worst
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slacks[corner, check]

    cells = metric(report, "finish__design__instance__count__stdcell", report_path)
    if cells != int(cells) or cells <= 0:
        raise FlowReportError(f"{report_path} gives {cells} cells")
    values["cells"] = int(cells)
    values["area_um2"] = metric(report, "finish__design__core__area", report_path)
    values["die_area_um2"] = metric(report, "finish__design__die__area", report_path)
    return values


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m onager.flow_report FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(arguments[0])
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"drc_violations = {values['drc_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print("note: both corners are timed on one extraction with the platform's RC rules")
    for corner in CORNERS:
        for check in CHECKS:
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {values[name]:.4f}")
    print(f"cells = {values['cells']}")
    print(f"area_um2 = {values['area_um2']:.2f}")
    print(f"die_area_um2 = {values['die_area_um2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
