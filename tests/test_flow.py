"""The sequencer flow's figures, read from typed route and timing reports."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.py"
CASES = ROOT / "tests" / "cases"
FIGURE_NAMES = ("route_violations", "setup_slack_ns", "hold_slack_ns")


def run_figures(metrics="flow_route.json", drc="flow_route_drc.rpt",
                slow="flow_timing_slow.log", fast="flow_timing_fast.log"):
    command = [sys.executable, str(SCRIPT),
               "--metrics", str(CASES / metrics), "--drc", str(CASES / drc)]
    for corner, log in (("slow", slow), ("fast", fast)):
        command += ["--timing", f"{corner}={CASES / log}"]
    return subprocess.run(command, capture_output=True, text=True, check=False)


def figure_lines(stdout):
    return [line for line in stdout.splitlines() if line.startswith(FIGURE_NAMES)]


def assert_fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert figure_lines(result.stdout) == []


# known answer
def test_known_reports_give_the_worst_of_both_corners():
    result = run_figures()
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout) == [
        "route_violations = 2",
        "setup_slack_ns = 77.6486",
        "hold_slack_ns = -0.0412",
    ]


def test_each_corner_is_reported():
    result = run_figures()
    assert "slow corner: worst setup slack 77.6486 ns, worst hold slack 0.3931 ns" in result.stdout
    assert "fast corner: worst setup slack 79.0979 ns, worst hold slack -0.0412 ns" in result.stdout


# missing and garbled reports
def test_missing_drc_report_fails():
    assert_fails(run_figures(drc="no_such_drc.rpt"), "can't read the DRC report")


def test_missing_timing_log_fails():
    assert_fails(run_figures(fast="no_such_timing.log"), "can't read the timing log")


def test_garbled_drc_report_fails():
    assert_fails(run_figures(drc="flow_route_drc_garbled.rpt"), "unexpected line")


def test_garbled_slack_fails():
    assert_fails(run_figures(slow="flow_timing_garbled.log"), "no number for the worst")


def test_metrics_that_are_not_json_fail():
    assert_fails(run_figures(metrics="flow_timing_slow.log"), "are not JSON")


def test_metrics_without_the_count_fail(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text('{"detailedroute__route__drc_errors__iter:0": 9}\n')
    assert_fails(run_figures(metrics=metrics), "hold no count")


def test_empty_report_against_a_nonzero_count_fails(tmp_path):
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    assert_fails(run_figures(drc=empty), "lists 0 violations, the route metrics 2")


def test_log_without_hold_slack_fails(tmp_path):
    cut = tmp_path / "cut.log"
    cut.write_text("worst slack max 77.6486\n")
    assert_fails(run_figures(slow=cut), "no worst min slack")
