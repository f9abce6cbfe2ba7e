# ============================================================================
# test_flow_report.py      figures read from the flow's reports
# ============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from onager import flow_report

CASE = Path(__file__).parent / "cases" / "flow"
ROOT = Path(__file__).parents[1]

SLACK_LINES = {
    ("slow", "setup"): "corner_slack slow  setup 3.2125 ns",
    ("slow", "hold"):  "corner_slack slow  hold  0.4100 ns",
    ("fast", "setup"): "corner_slack fast  setup 5.0750 ns",
    ("fast", "hold"):  "corner_slack fast  hold  0.1250 ns",
}


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def stage(work, name):
    return work / flow_report.STAGE_LOGS / name


def edit(work, name, old, new):
    path = stage(work, name)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def set_worst(work, setup, hold):
    edit(work, "6_report.json", '"finish__timing__setup__ws": 3.2125',
         f'"finish__timing__setup__ws": {setup}')
    edit(work, "6_report.json", '"finish__timing__hold__ws": 0.125',
         f'"finish__timing__hold__ws": {hold}')


def run_command(work):
    return subprocess.run([sys.executable, "-m", "onager.flow_report", str(work)],
                          capture_output=True, text=True, cwd=ROOT)


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_figures_known_answer(work):
    values = flow_report.figures(work)
    assert values["drc_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(3.2125, rel=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(0.125, rel=1e-9)
    assert values["setup_slack_slow_ns"] == pytest.approx(3.2125, rel=1e-9)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.41, rel=1e-9)
    assert values["setup_slack_fast_ns"] == pytest.approx(5.075, rel=1e-9)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.125, rel=1e-9)
    assert values["cells"] == 212
    assert values["area_um2"] == pytest.approx(3521.4, rel=1e-9)
    assert values["die_area_um2"] == pytest.approx(4010.25, rel=1e-9)


def test_command_prints_figures_first(work):
    result = run_command(work)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:3] == ["drc_violations = 0", "setup_slack_ns = 3.2125", "hold_slack_ns = 0.1250"]
    assert "cells = 212" in lines
    assert "area_um2 = 3521.40" in lines


def test_violations_left_after_routing(work):
    edit(work, "5_2_route.json", '"detailedroute__route__drc_errors": 0',
         '"detailedroute__route__drc_errors": 3')
    edit(work, "5_2_route.log", "Number of violations = 0.", "Number of violations = 3.")
    assert flow_report.figures(work)["drc_violations"] == 3


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------
def test_worst_corner_swapped_and_reordered(work):
    lines = [
        "corner_slack fast  hold  0.4100 ns",
        "corner_slack fast  setup 3.2125 ns",
        "corner_slack slow  hold  0.1250 ns",
        "corner_slack slow  setup 5.0750 ns",
    ]
    stage(work, "6_report.log").write_text("\n".join(lines) + "\n")
    values = flow_report.figures(work)
    assert values["setup_slack_ns"] == pytest.approx(3.2125, rel=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(0.125, rel=1e-9)
    assert values["setup_slack_fast_ns"] == pytest.approx(3.2125, rel=1e-9)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.125, rel=1e-9)


def test_negative_slack_keeps_its_sign(work):
    edit(work, "6_report.log", SLACK_LINES["slow", "setup"], "corner_slack slow  setup -0.0420 ns")
    edit(work, "6_report.log", SLACK_LINES["fast", "hold"], "corner_slack fast  hold  -0.0035 ns")
    set_worst(work, -0.042, -0.0035)
    values = flow_report.figures(work)
    assert values["setup_slack_ns"] == pytest.approx(-0.042, rel=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(-0.0035, rel=1e-9)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json", "6_report.log"])
def test_missing_report_fails(work, name):
    stage(work, name).unlink()
    with pytest.raises(flow_report.FlowReportError, match=name):
        flow_report.figures(work)
    result = run_command(work)
    assert result.returncode != 0
    assert name in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_missing_corner_fails(work, corner):
    for check in flow_report.CHECKS:
        edit(work, "6_report.log", SLACK_LINES[corner, check] + "\n", "")
    with pytest.raises(flow_report.FlowReportError, match=f"at {corner}"):
        flow_report.figures(work)


@pytest.mark.parametrize("line", [
    "corner_slack slow  setup 3.2125",
    "corner_slack slow  setup 3.21.25 ns",
    "corner_slack slow  setup nan ns",
    "corner_slack typical setup 3.2125 ns",
])
def test_garbled_slack_line_fails(work, line):
    edit(work, "6_report.log", SLACK_LINES["slow", "setup"], line)
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(work)
    assert run_command(work).returncode != 0


def test_repeated_slack_line_fails(work):
    line = SLACK_LINES["fast", "hold"]
    edit(work, "6_report.log", line, line + "\n" + line)
    with pytest.raises(flow_report.FlowReportError, match="twice"):
        flow_report.figures(work)


def test_garbled_route_log_fails(work):
    edit(work, "5_2_route.log", "Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(flow_report.FlowReportError, match="unreadable"):
        flow_report.figures(work)


def test_route_log_and_metrics_disagree(work):
    edit(work, "5_2_route.log", "Number of violations = 0.", "Number of violations = 2.")
    with pytest.raises(flow_report.FlowReportError, match="2 violations"):
        flow_report.figures(work)


def test_corner_lines_in_picoseconds_fail(work):
    set_worst(work, 3212.5, 125.0)
    with pytest.raises(flow_report.FlowReportError, match="worst setup slack"):
        flow_report.figures(work)


def test_garbled_metrics_fail(work):
    edit(work, "6_report.json", '"finish__design__core__area": 3521.4,',
         '"finish__design__core__area": "3521.4",')
    with pytest.raises(flow_report.FlowReportError, match="core__area"):
        flow_report.figures(work)
    edit(work, "6_report.json", "{", "")
    with pytest.raises(flow_report.FlowReportError, match="not valid JSON"):
        flow_report.figures(work)
