"""Measurement scripts against analytic CR-RC^4 inputs."""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import coupling, enc, inl, pulse, settle
from measure.waveform import MeasureError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
TAU = 375e-9
START = 2e-6


def load(name, names=("v",)):
    return read_wrdata(CASES / name, list(names))


# peaking time and amplitude
def test_peaking_time_of_crrc4_is_four_tau():
    time, values = load("crrc4_up.dat")
    assert pulse.peaking_time(time, values["v"], START) == pytest.approx(4 * TAU, rel=0.01)


def test_peak_height_is_the_analytic_amplitude():
    time, values = load("crrc4_up.dat")
    _, height = pulse.peak(time, values["v"], START)
    assert height == pytest.approx(0.08, rel=0.002)


def test_flipped_polarity_fails():
    time, values = load("crrc4_down.dat")
    with pytest.raises(MeasureError, match="polarity"):
        pulse.peaking_time(time, values["v"], START)


def test_flipped_polarity_is_read_when_asked_for():
    time, values = load("crrc4_down.dat")
    assert pulse.peaking_time(time, values["v"], START, polarity=-1) == pytest.approx(4 * TAU, rel=0.01)


def test_late_start_moves_the_peaking_time():
    time, values = load("crrc4_up.dat")
    assert pulse.peaking_time(time, values["v"], START + 0.5e-6) == pytest.approx(4 * TAU - 0.5e-6, rel=0.02)


@pytest.mark.parametrize("figures", [[1.40e-6, 1.62e-6], [1.62e-6, 1.40e-6]])
def test_farthest_peaking_in_either_order(figures):
    assert pulse.farthest(figures, 1.5e-6) == 1.62e-6


def test_farthest_below_nominal():
    assert pulse.farthest([1.45e-6, 1.30e-6], 1.5e-6) == 1.30e-6


# undershoot
def test_clean_pulse_has_no_undershoot():
    time, values = load("crrc4_up.dat")
    assert pulse.undershoot(time, values["v"], START) < 1e-4


def test_undershoot_of_known_tail():
    time, values = load("crrc4_tail.dat")
    x = np.clip(time - START, 0.0, None)
    tail = 0.015 * (1 - np.exp(-x / 1e-6)) * np.exp(-x / 20e-6)
    crrc = (x / TAU) ** 4 * np.exp(-x / TAU) / (256 * math.exp(-4))
    expected = np.max(tail - crrc)
    assert expected > 0.01
    assert pulse.undershoot(time, values["v"], START) == pytest.approx(expected, rel=0.03)


# ENC integral
def test_integrated_noise_of_crrc4_white_noise():
    frequency, values = load("crrc4_noise.dat")
    beta = math.gamma(1.5) * math.gamma(3.5) / math.gamma(5)
    expected = math.sqrt(1e-12 * 0.5 * beta / (2 * math.pi * TAU))
    assert enc.integrated_rms(frequency, values["v"]) == pytest.approx(expected, rel=0.01)


def test_enc_in_electrons():
    gain = 50e-3 / 1e-15
    assert enc.enc_electrons(1.602176634e-3, gain) == pytest.approx(200.0, rel=1e-9)


def test_enc_refuses_an_inverted_gain():
    with pytest.raises(MeasureError, match="positive"):
        enc.enc_electrons(1e-4, -50e12)


def test_shares_rank_the_largest_first_in_either_order():
    for parts in ({"a": 1.0, "b": 3.0}, {"b": 3.0, "a": 1.0}):
        ranked = enc.shares(4.0, parts)
        assert ranked[0] == ("b", pytest.approx(0.75))
        assert ranked[1] == ("a", pytest.approx(0.25))


# INL fit
def test_linear_response_has_no_inl():
    charge = np.array([1000, 2000, 5000, 10000, 20000], dtype=float)
    assert inl.inl_percent(charge, 8e-6 * charge + 0.001) < 1e-9


@pytest.mark.parametrize("where, expected", [(0, 0.6203), (-1, 0.3207)])
def test_worst_point_is_found_at_either_end(where, expected):
    charge = np.array([1000, 2000, 5000, 10000, 20000], dtype=float)
    amplitude = 8e-6 * charge
    amplitude[where] += 0.01 * amplitude[-1]
    assert inl.inl_percent(charge, amplitude) == pytest.approx(expected, rel=1e-3)
    assert inl.inl_percent(charge[::-1], amplitude[::-1]) == pytest.approx(expected, rel=1e-3)


def test_quadratic_compression_gives_known_inl():
    charge = np.linspace(1000, 20000, 9)
    amplitude = charge - 4e-6 * charge ** 2
    slope, intercept = np.polyfit(charge, amplitude, 1)
    residual = amplitude - (slope * charge + intercept)
    expected = 100 * np.max(np.abs(residual)) / (slope * 20000 + intercept)
    assert inl.inl_percent(charge, amplitude) == pytest.approx(expected, rel=1e-9)
    assert expected > 1.0


def test_inverted_amplitudes_fail():
    charge = np.array([1000, 5000, 20000], dtype=float)
    with pytest.raises(MeasureError, match="inverted"):
        inl.inl_percent(charge, -charge)


# settling time
def test_settling_of_a_known_decay():
    time, values = load("decay.dat")
    assert settle.settling_time(time, values["v"], 0.0, 5e-3) == pytest.approx(2e-6 * math.log(20), rel=0.01)


def test_settling_against_an_explicit_final_value():
    time, values = load("decay.dat")
    assert settle.settling_time(time, values["v"], 0.0, 5e-3, final=0.9) == pytest.approx(
        2e-6 * math.log(20), rel=0.01)


def test_unsettled_trace_fails():
    time, values = load("decay.dat")
    with pytest.raises(MeasureError, match="still outside"):
        settle.settling_time(time, values["v"], 0.0, 5e-3, final=0.8)


def test_excursion_of_a_known_decay():
    time, values = load("decay.dat")
    assert settle.excursion(time, values["v"], 1e-6, 0.9) == pytest.approx(0.1 * math.exp(-0.5), rel=1e-3)


@pytest.mark.parametrize("steps", [(3e-3, -7e-3), (-7e-3, 3e-3)])
def test_excursion_takes_the_larger_side_in_either_order(steps):
    time = np.linspace(0.0, 10e-6, 1001)
    value = np.full_like(time, 0.95)
    value[(time > 2e-6) & (time < 3e-6)] += steps[0]
    value[(time > 6e-6) & (time < 7e-6)] += steps[1]
    assert settle.excursion(time, value, 1e-6, 0.95) == pytest.approx(7e-3, rel=1e-9)


def test_excursion_before_start_is_ignored():
    time, values = load("decay.dat")
    late = settle.excursion(time, values["v"], 4e-6, 0.9)
    assert late == pytest.approx(0.1 * math.exp(-2.0), rel=1e-3)
    assert late < 0.5 * settle.excursion(time, values["v"], 0.0, 0.9)


def test_excursion_from_outside_the_trace_fails():
    time, values = load("decay.dat")
    with pytest.raises(MeasureError, match="outside"):
        settle.excursion(time, values["v"], time[-1] + 1e-6, 0.9)


def test_excursion_of_a_garbled_trace_fails():
    time, values = load("decay.dat")
    garbled = values["v"].copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        settle.excursion(time, garbled, 0.0, 0.9)


@pytest.mark.parametrize("figures", [[3.0, 7.0], [7.0, 3.0]])
def test_worst_of_two_in_either_order(figures):
    assert settle.worst(figures) == 7.0


# waveform files
def test_two_probes_share_one_scale():
    time, values = load("two_probes.dat", ("a", "b"))
    _, high = pulse.peak(time, values["a"], START)
    _, low = pulse.peak(time, values["b"], START)
    assert high == pytest.approx(2 * low, rel=1e-3)


def test_missing_file_fails():
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(CASES / "absent.dat", ["v"])


def test_garbled_file_fails(tmp_path):
    text = (CASES / "crrc4_up.dat").read_text().splitlines()
    text[50] = "0.0 nan?"
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not a number"):
        read_wrdata(garbled, ["v"])


def test_wrong_column_count_fails():
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(CASES / "two_probes.dat", ["v"])


# extracted coupling
EXTRACTED = """* core, extracted
.subckt core vdd vss in csa_out cr
X0 csa_out hold_p in vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
Cw0 in csa_out 2.0e-15
Cw1 csa_out in 0.5f
Cw2 cr csa_out 20f
Cw3 in
+ vss 100f
.ends core
.subckt other in csa_out
C0 in csa_out 7p
.ends other
"""


def write_netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_coupling_adds_both_orders_in_its_own_cell(tmp_path):
    path = write_netlist(tmp_path, EXTRACTED)
    assert coupling.between(path, "core", "in", "csa_out") == pytest.approx(2.5e-15)
    assert coupling.between(path, "core", "csa_out", "cr") == pytest.approx(20e-15)


def test_total_capacitance_counts_every_neighbour_once(tmp_path):
    path = write_netlist(tmp_path, EXTRACTED)
    assert coupling.total(path, "core", "in") == pytest.approx(102.5e-15)
    assert coupling.total(path, "core", "cr") == pytest.approx(20e-15)


def test_total_capacitance_of_an_absent_net_fails(tmp_path):
    path = write_netlist(tmp_path, EXTRACTED)
    with pytest.raises(MeasureError, match="no net xfcs_d1"):
        coupling.total(path, "core", "xfcs_d1")


def test_coupling_reads_continued_lines(tmp_path):
    path = write_netlist(tmp_path, EXTRACTED)
    assert coupling.between(path, "core", "vss", "in") == pytest.approx(100e-15)


def test_coupling_without_a_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such netlist"):
        coupling.between(tmp_path / "absent.spice", "core", "in", "csa_out")


def test_coupling_to_an_absent_net_fails(tmp_path):
    path = write_netlist(tmp_path, EXTRACTED)
    with pytest.raises(MeasureError, match="no net hc"):
        coupling.between(path, "core", "in", "hc")


def test_coupling_of_a_schematic_fails(tmp_path):
    schematic = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("C", "+")))
    path = write_netlist(tmp_path, schematic)
    with pytest.raises(MeasureError, match="not an extracted netlist"):
        coupling.between(path, "core", "in", "csa_out")


def test_garbled_capacitance_fails(tmp_path):
    path = write_netlist(tmp_path, EXTRACTED.replace("0.5f", "half"))
    with pytest.raises(MeasureError, match="not a capacitance"):
        coupling.between(path, "core", "in", "csa_out")
