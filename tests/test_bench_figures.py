"""Figures of the function and wake-up benches, from run folders written here with known answers."""

from pathlib import Path

import numpy as np
import pytest

from measure.__main__ import main
from measure.waveform import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"

START = 2e-6
CHARGE = 10000
GAIN = 1e3 * 0.08 / (CHARGE * 1.602176634e-4)


def write_wrdata(path, time, value):
    path.write_text("".join(f" {t:.12e}  {v:.12e}\n" for t, v in zip(time, value)))


def function_folder(folder, awake_out, ready=1e-6):
    time, values = read_wrdata(CASES / "crrc4_up.dat", ["v"])
    write_wrdata(folder / "function.dat", time, values["v"])
    (folder / "function.log").write_text(f"ready_s = {ready:g}\ninject_s = {START:g}\ncharge_e = {CHARGE}\n")
    (folder / "function_awake.txt").write_text(f"awake_in_v = 0.8\nawake_out_v = {awake_out}\n")
    return folder


def run(folder, bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = main([bench])
    return status, capsys.readouterr()


# function bench
def test_gain_of_a_settled_baseline(tmp_path, monkeypatch, capsys):
    status, output = run(function_folder(tmp_path, 0.9505), "function", monkeypatch, capsys)
    assert status == 0
    figure = float(output.out.split("gain_mv_fc = ")[1].split()[0])
    assert figure == pytest.approx(GAIN, rel=0.003)


@pytest.mark.parametrize("awake_out", [0.9485, 0.9515])
def test_baseline_offset_is_reported_either_way(tmp_path, monkeypatch, capsys, awake_out):
    status, output = run(function_folder(tmp_path, awake_out), "function", monkeypatch, capsys)
    assert status == 0
    offset = float(output.out.split("level_offset_mv = ")[1].split()[0])
    assert offset == pytest.approx(1.5, abs=0.05)
    assert "gain_mv_fc" in output.out


def test_charge_before_ready_fails(tmp_path, monkeypatch, capsys):
    status, output = run(function_folder(tmp_path, 0.95, ready=3e-6), "function", monkeypatch, capsys)
    assert status == 1
    assert "before ready" in output.err


def test_missing_awake_level_fails(tmp_path, monkeypatch, capsys):
    folder = function_folder(tmp_path, 0.95)
    (folder / "function_awake.txt").unlink()
    status, _ = run(folder, "function", monkeypatch, capsys)
    assert status == 1


# wake-up bench
def wake_folder(folder, offsets):
    """A wake-up at both signs whose out settles to 0.95 V before ready and strays after it."""
    time = np.arange(0.0, 47e-6, 10e-9)
    for tag, offset in zip(("pos", "neg"), offsets):
        out = 0.95 - 0.3 * np.exp(-time / 1e-6)
        out[(time > 20e-6) & (time < 21e-6)] += offset
        columns = np.column_stack([time, out, time, np.full_like(time, 0.8), time, np.full_like(time, 0.8)])
        np.savetxt(folder / f"wakeup_{tag}.dat", columns)
        (folder / f"wakeup_{tag}.log").write_text("release_s = 2.01e-06\nready_s = 1.6e-05\n")
        (folder / f"wakeup_{tag}_awake.txt").write_text(f"awake_in_{tag}_v = 0.8\nawake_out_{tag}_v = 0.95\n")
    return folder


@pytest.mark.parametrize("offsets", [(2e-3, -4e-3), (-4e-3, 2e-3)])
def test_excursion_after_ready_is_the_larger_sign(tmp_path, monkeypatch, capsys, offsets):
    status, output = run(wake_folder(tmp_path, offsets), "wakeup", monkeypatch, capsys)
    assert status == 0
    assert float(output.out.split("excursion_mv = ")[1].split()[0]) == pytest.approx(4.0, rel=1e-6)
    assert float(output.out.split("wake_us = ")[1].split()[0]) == pytest.approx(13.99, abs=0.01)
