"""Figures of the function bench on a wrong-way pulse, and of the operating-point bench."""

import shutil
from pathlib import Path

import pytest

from measure.__main__ import function_bench, oppoints_bench
from measure.waveform import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
START = 2e-6
CHARGE = 10000


def function_folder(tmp_path, pulse):
    shutil.copy(CASES / pulse, tmp_path / "function.dat")
    (tmp_path / "function.log").write_text(f"ready_s = 1e-06\ninject_s = {START}\ncharge_e = {CHARGE}\n")
    (tmp_path / "function_awake.txt").write_text("awake_in_v = 0.8\nawake_out_v = 0.95\n")
    return tmp_path


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split(" = ")[1])
    raise AssertionError(f"no {name} in {output!r}")


# charge gain
def test_upward_pulse_gives_its_gain(tmp_path, capsys):
    function_bench(function_folder(tmp_path, "crrc4_up.dat"))
    assert figure(capsys.readouterr().out, "gain_mv_fc") == pytest.approx(80 / 1.602176634, rel=0.005)


def test_pulse_the_wrong_way_gives_a_negative_gain(tmp_path, capsys):
    function_bench(function_folder(tmp_path, "crrc4_down.dat"))
    output = capsys.readouterr().out
    assert "wrong way" in output
    assert figure(output, "gain_mv_fc") == pytest.approx(-80 / 1.602176634, rel=0.005)


# headroom in every FCS state
def oppoints_log(states, margins):
    lines = []
    for state in states:
        lines.append(f"state {state}: V* 0.78 V, vref 0.95 V, csa_out 0.9 V")
        for device, margin in margins:
            lines.append(f"headroom {state}: m.xbench.xchannel.{device}.msky130_fd_pr__nfet_01v8 {margin} V at 1e-6 A")
    return "\n".join(lines) + "\n"


STATES = [f"{sign}{leak} comdir {direction} boost {boost}" for boost in (0, 1)
          for sign, direction in (("+", 0), ("-", 1)) for leak in ("100p", "1n")]


def test_least_headroom_of_every_state(tmp_path, capsys):
    text = oppoints_log(STATES, [("xcore.xcsa_xms2", 0.062), ("xcore.xcsa_xmin", 0.11)])
    text = text.replace("-100p comdir 1 boost 1: m.xbench.xchannel.xcore.xcsa_xms2.msky130_fd_pr__nfet_01v8 0.062",
                        "-100p comdir 1 boost 1: m.xbench.xchannel.xcore.xcsa_xms2.msky130_fd_pr__nfet_01v8 -2.04E-02")
    (tmp_path / "oppoints.log").write_text(text)
    oppoints_bench(tmp_path)
    output = capsys.readouterr().out
    assert figure(output, "headroom_mv") == pytest.approx(-20.4)
    assert "xcore.xcsa_xms2 at -100p comdir 1 boost 1" in output


def test_missing_state_fails(tmp_path):
    (tmp_path / "oppoints.log").write_text(oppoints_log(STATES[:7], [("xcore.xcsa_xmin", 0.11)]))
    with pytest.raises(MeasureError, match="7 FCS states"):
        oppoints_bench(tmp_path)


def test_broken_headroom_line_fails(tmp_path):
    text = oppoints_log(STATES, [("xcore.xcsa_xmin", 0.11)]).replace(" 0.11 V at", " V at", 1)
    (tmp_path / "oppoints.log").write_text(text)
    with pytest.raises(MeasureError, match="cannot read"):
        oppoints_bench(tmp_path)
