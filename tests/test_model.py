"""Tests of the channel model"""

import json
from math import pi

import numpy as np
import pytest

from model import channel, noise, parameters, pileup, shaping

TAU = 0.375e-6


def wide(tau=TAU):
    return noise.frequencies(1e-4 / tau, 1e4 / tau, 400)


def test_peak_of_five_poles():
    time = np.linspace(0, 40 * TAU, 400001)
    shape = shaping.impulse(time, TAU)
    assert shaping.peak(TAU) == pytest.approx(shape.max(), rel=1e-6)
    assert time[np.argmax(shape)] == pytest.approx(shaping.peaking_time(TAU), rel=1e-3)
    assert np.sum(0.5 * (shape[1:] + shape[:-1]) * np.diff(time)) == pytest.approx(1.0, rel=1e-6)


def test_parallel_white_integral():
    # integral of |h|^2 df = (1 / 2 pi tau) (pi / 2) (105 / 384)
    density = 1e-28
    expected = density * 105 / (768 * 2 * TAU) / (shaping.ELECTRON * shaping.peak(TAU)) ** 2
    frequency = wide()
    assert noise.enc_squared(frequency, density * np.ones_like(frequency), TAU) == pytest.approx(expected, rel=2e-3)


def test_series_white_integral():
    # integral of w^2 |h|^2 df = (1 / 2 pi tau^3) (15 pi / 768)
    voltage, capacitance = 1e-18, 20e-12
    expected = voltage * capacitance ** 2 * 15 / (1536 * TAU ** 3) / (shaping.ELECTRON * shaping.peak(TAU)) ** 2
    frequency = wide()
    density = noise.series(frequency, voltage, capacitance)
    assert noise.enc_squared(frequency, density, TAU) == pytest.approx(expected, rel=2e-3)


def test_series_flicker_integral_is_free_of_tau():
    # integral of w^2 / f |h|^2 df = 1 / (8 tau^2), so ENC^2 does not depend on tau
    flicker, capacitance = 1e-12, 20e-12
    values = []
    for tau in (TAU, 4 * TAU):
        frequency = wide(tau)
        density = noise.series(frequency, flicker / frequency, capacitance)
        values.append(noise.enc_squared(frequency, density, tau))
        expected = flicker * capacitance ** 2 / (8 * tau ** 2) / (shaping.ELECTRON * shaping.peak(tau)) ** 2
        assert values[-1] == pytest.approx(expected, rel=2e-3)
    assert values[0] == pytest.approx(values[1], rel=2e-3)


def test_detector_shot_near_budget():
    # 52 Mohm at 27 C behind 1.5 us peaking is about 92 e
    frequency = noise.frequencies()
    enc = np.sqrt(noise.enc_squared(frequency, noise.detector_shot(frequency, 52e6, 27.0), TAU))
    assert 85 < enc < 95


def test_white_and_flicker_fit():
    frequency = noise.frequencies(100, 10e6, 20)
    white, flicker = noise.white_and_flicker(frequency, 3e-26 + 2e-22 / frequency)
    assert white == pytest.approx(3e-26, rel=1e-6)
    assert flicker == pytest.approx(2e-22, rel=1e-6)
    with pytest.raises(ValueError):
        noise.white_and_flicker(frequency[:3], np.ones(3))


def sample_parameters():
    frequency = noise.frequencies(100, 100e6, 20)
    sign = {"tau_s": TAU, "tau_f": 25e-6, "cf": 100e-15, "gain": 5e14, "k": 0.38, "capacitance": 28e-12,
            "gm_in": 30e-3, "input_white": 4e-24, "input_flicker": 1e-19, "unit": "pull_unit",
            "unit_white": 3e-28, "unit_flicker": 1e-25, "i0_white": 3e-29, "i0_flicker": 1e-26,
            "r_cr": 375e3, "r_1": 1.5e6, "r_i2": 98.7e3, "r_2": 187.5e3, "r_i3": 197.4e3, "r_3": 375e3,
            "r_i4": 394.7e3, "r_4": 750e3, "line_frequency": frequency.tolist(),
            "line_input_leg": (1e-16 * np.ones_like(frequency)).tolist(),
            "sinks_input_leg": (1e-23 + 1e-19 / frequency).tolist(),
            "sinks_output_leg": (5e-24 + 1e-19 / frequency).tolist(),
            "feed_input_leg": (1e-3 / (1 + frequency / 1e3)).tolist(),
            "feed_output_leg": (1e-3 / (1 + frequency / 1e3)).tolist(),
            "line_output_leg": (1e-16 * np.ones_like(frequency)).tolist(),
            "amplifier": (4e-16 * np.ones_like(frequency)).tolist()}
    return {"corner": "tt", "celsius": 27.0, "ratio": 10, "units": 10, "r_shot": 52e6, "c_det": 20e-12,
            "c_test": 1e-13, "c_wiring": 1e-13, "signs": {"pos": dict(sign), "neg": dict(sign, unit="push_unit")},
            "baseline": {"0": [[1e-11, 0.95], [1e-9, 0.86]], "1": [[-1e-9, 1.04], [1e-11, 0.95]]}}


@pytest.mark.parametrize("term, key, factor", [
    ("detector shot", "r_shot", 0.5),
    ("input device, white", "input_white", 2.0),
    ("R_cr", "r_cr", 0.5),
])
def test_doubled_term_moves_enc_by_its_share(term, key, factor):
    values = sample_parameters()
    before = channel.enc_terms(values, "pos")
    changed = json.loads(json.dumps(values))
    if key == "r_shot":
        changed[key] *= factor
    else:
        changed["signs"]["pos"][key] *= factor
    after = channel.enc_terms(changed, "pos")
    assert after[term] == pytest.approx(2 * before[term], rel=1e-9)
    share = before[term] / sum(before.values())
    ratio = noise.total(after) ** 2 / noise.total(before) ** 2
    assert ratio == pytest.approx(1 + share * after[term] / before[term] - share, rel=1e-9)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    parameters.save(sample_parameters(), path)
    assert parameters.load(path)["signs"]["pos"]["r_1"] == 1.5e6


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", "celsius": ')
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def test_incomplete_parameter_file_fails(tmp_path):
    values = sample_parameters()
    del values["signs"]["neg"]["gm_in"]
    path = tmp_path / "parameters.json"
    parameters.save(values, path)
    with pytest.raises(parameters.ParameterError, match="gm_in"):
        parameters.load(path)


def test_non_numeric_parameter_fails(tmp_path):
    values = sample_parameters()
    values["signs"]["pos"]["tau_s"] = "fast"
    path = tmp_path / "parameters.json"
    parameters.save(values, path)
    with pytest.raises((parameters.ParameterError, ValueError)):
        parameters.load(path)


def test_baseline_line_both_orders():
    slope, offset = channel.baseline_line([[1e-9, 0.86], [1e-11, 0.95]])
    assert slope == pytest.approx((0.86 - 0.95) / (1e-9 - 1e-11))
    assert channel.baseline_line([[1e-11, 0.95], [1e-9, 0.86]]) == pytest.approx((slope, offset))


def test_pileup_follows_poisson_and_seed():
    values = sample_parameters()
    first = pileup.train(values, "pos", pulses=3000, seed=7)
    assert first == pileup.train(values, "pos", pulses=3000, seed=7)
    assert abs(first["fraction_pct"] - first["expected_pct"]) < 2.0
    slower = pileup.train(values, "pos", pulses=3000, seed=7, rate=2.5e3)
    assert slower["fraction_pct"] < first["fraction_pct"] / 2
