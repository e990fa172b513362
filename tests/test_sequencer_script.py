"""The sequencer script's figure lines, against stand-in tools and the real ones."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "verify" / "sequencer.sh"
GOOD_BENCH = "default  wake-up dwell  470 checks  0 failed\nfailures = 0\n"
GOOD_RESET = "after reset: 800 cycles\nunknown_outputs = 0\n"
BASIC_TOOLS = ("sh", "grep", "sed", "mkdir", "dirname", "cat")

STAND_INS = {
    "iverilog": 'exit "${COMPILE_STATUS:-0}"\n',
    "yosys": 'exit "${LINT_STATUS:-0}"\n',
    "vvp": (
        'case "$2" in\n'
        '    *sequencer_tb.vvp) printf "%s" "$BENCH_LOG"; exit "${BENCH_STATUS:-0}" ;;\n'
        '    *) printf "%s" "$RESET_LOG"; exit "${RESET_STATUS:-0}" ;;\n'
        "esac\n"
    ),
}


def stand_in_path(folder, leave_out=()):
    """A PATH of the basic tools and stand-ins for the simulators."""
    folder.mkdir()
    for tool in BASIC_TOOLS:
        (folder / tool).symlink_to(shutil.which(tool))
    for tool, body in STAND_INS.items():
        if tool in leave_out:
            continue
        script = folder / tool
        script.write_text("#!/bin/sh\n" + body)
        script.chmod(0o755)
    return str(folder)


def run_script(tmp_path, leave_out=(), **settings):
    environment = {
        "PATH": stand_in_path(tmp_path / "bin", leave_out),
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "BENCH_LOG": GOOD_BENCH,
        "RESET_LOG": GOOD_RESET,
    }
    environment.update(settings)
    return subprocess.run(["sh", str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                          text=True)


def figure_lines(result):
    return [line for line in result.stdout.splitlines() if " = " in line]


# good logs
def test_good_logs_give_both_figures(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure_lines(result) == ["failures = 0", "unknown_outputs = 0"]


def test_failed_checks_are_a_figure_not_an_error(tmp_path):
    result = run_script(tmp_path, BENCH_LOG="FAIL default dwell\nfailures = 7\n")
    assert result.returncode == 0, result.stderr
    assert figure_lines(result) == ["failures = 7", "unknown_outputs = 0"]


# missing or garbled figures
@pytest.mark.parametrize("bench_log", [
    "summary\n",
    "failures = \n",
    "failures = nan\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = 2\nfailures = 0\n",
])
def test_missing_or_garbled_failures_fail(tmp_path, bench_log):
    result = run_script(tmp_path, BENCH_LOG=bench_log)
    assert result.returncode != 0
    assert figure_lines(result) == []


def test_missing_reset_figure_fails(tmp_path):
    result = run_script(tmp_path, RESET_LOG="after reset: 800 cycles\nunknown_outputs = x\n")
    assert result.returncode != 0
    assert figure_lines(result) == []


# tools that fail or are absent
@pytest.mark.parametrize("setting", ["COMPILE_STATUS", "LINT_STATUS", "BENCH_STATUS", "RESET_STATUS"])
def test_a_failing_step_fails_without_figures(tmp_path, setting):
    result = run_script(tmp_path, **{setting: "1"})
    assert result.returncode != 0
    assert figure_lines(result) == []


@pytest.mark.parametrize("tool", ["iverilog", "vvp", "yosys"])
def test_a_missing_tool_fails(tmp_path, tool):
    result = run_script(tmp_path, leave_out=(tool,))
    assert result.returncode != 0
    assert figure_lines(result) == []


# real tools on the committed RTL
def test_real_run_passes(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(["sh", str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert figure_lines(result) == ["failures = 0", "unknown_outputs = 0"]
