"""A short co-simulation of the sequencer alone, run from a folder whose path has capitals."""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sequencer_cosim.sp"
COUNTS = {"START_CYCLES": 2, "ALIGN_CYCLES": 3, "BOOST_CYCLES": 5, "SETTLE_CYCLES": 4}
CLOCK = 100e-9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def bench_runner():
    spec = importlib.util.spec_from_file_location("bench_runner", ROOT / "benches" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.ROOT = ROOT
    return module


def compile_sequencer(folder):
    """Compile the RTL with short counts into FOLDER."""
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    vvp = folder / "Sequencer.vvp"
    overrides = [f"-Psequencer.{name}={value}" for name, value in COUNTS.items()]
    result = subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(vvp), str(ROOT / "rtl" / "sequencer.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return vvp


def test_cosimulation_runs_under_a_path_with_capitals(tmp_path):
    folder = tmp_path / "Wake" / "CoSim"
    folder.mkdir(parents=True)
    assert any(char.isupper() for char in str(folder))
    runner = bench_runner()

    # Run the deck through the bench runner's sequencer path
    print(f"co-simulating the sequencer in {folder}")
    title, body, control = runner.split_deck(DECK.read_text())
    lines = runner.with_sequencer(body, folder, compile_sequencer(folder))
    log = runner.run_ngspice(folder, "cosim", [title] + lines + control)

    # Check each edge against the counts, from the first edge of en
    edges = {name: float(value) for name, value in re.findall(rf"^(\w+_s) = ({NUMBER})\s*$", log, re.MULTILINE)}
    expected = {
        "fast_fall_s": COUNTS["START_CYCLES"],
        "hold_fall_s": COUNTS["START_CYCLES"] + COUNTS["ALIGN_CYCLES"],
        "boost_rise_s": COUNTS["START_CYCLES"] + COUNTS["ALIGN_CYCLES"],
        "boost_fall_s": COUNTS["START_CYCLES"] + COUNTS["ALIGN_CYCLES"] + COUNTS["BOOST_CYCLES"],
        "ready_rise_s": sum(COUNTS.values()),
    }
    assert "en_rise_s" in edges, log[-2000:]
    assert 0.5e-6 < edges["en_rise_s"] < 0.5e-6 + 4 * CLOCK
    for name, cycles in expected.items():
        assert name in edges, f"the co-simulation printed no {name}"
        print(f"{name}: {1e6 * (edges[name] - edges['en_rise_s']):.3f} us after en")
        assert edges[name] - edges["en_rise_s"] == pytest.approx(cycles * CLOCK, abs=5e-9)


def test_a_missing_sequencer_fails(tmp_path):
    folder = tmp_path / "NoSequencer"
    folder.mkdir()
    runner = bench_runner()
    _, body, _ = runner.split_deck(DECK.read_text())
    with pytest.raises(runner.BenchError, match="missing"):
        runner.with_sequencer(body, folder, folder / "sequencer.vvp")
