"""Model of the adapulse channel: the sign-off bench and the recorded runs"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure import enc as measured_enc
from measure import pulse as measured_pulse
from measure.waveform import MeasureError, read_wrdata
from model import blocks, channel, noise, parameters, pileup, records, shaping

CHARGE_E = 10000
INJECT_S = 2.005e-6
C_DET = 20e-12
R_SHOT = 52e6
RATIO = 10
UNITS = 10
FIT_BAND = (10e3, 3e6)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this through signoff")
    return value


def spectrum(path, names=("onoise",)):
    frequency, columns = read_wrdata(path, list(names))
    return frequency, {name: column ** 2 for name, column in columns.items()}


def reset_decay(time, level, start):
    """tau_f and the step at `start` from the CSA output's decay between 3 and 12 us."""
    before = measured_pulse.baseline(time, level, start)
    window = (time > start + 1e-6) & (time < time[-1] - 0.1e-6)
    swing = np.abs(level[window] - before)
    if np.count_nonzero(window) < 10 or np.any(swing <= 0):
        raise MeasureError("CSA output: no decay to fit after the charge")
    slope, intercept = np.polyfit(time[window] - start, np.log(swing), 1)
    if slope >= 0:
        raise MeasureError("CSA output: the step does not decay")
    return -1.0 / slope, float(np.exp(intercept))


def fit_transfer(frequency, magnitude):
    """A and tau_s of A / |1 + j w tau_s|^5 fitted to the transfer from `in` to `out` in V/A."""
    chosen = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if np.count_nonzero(chosen) < 10 or np.any(magnitude[chosen] <= 0):
        raise MeasureError("transfer: too few points in the fit band")

    def misfit(logs):
        scale, tau_s = np.exp(logs)
        return np.log(scale * np.abs(shaping.transfer(frequency[chosen], tau_s))) - np.log(magnitude[chosen])

    start = [np.log(magnitude[chosen][0]), np.log(1 / (2 * np.pi * FIT_BAND[0] * 10))]
    result = least_squares(misfit, start)
    if not result.success:
        raise MeasureError(f"transfer: the fit did not converge ({result.message})")
    scale, tau_s = np.exp(result.x)
    return float(scale), float(tau_s), float(np.max(np.abs(result.fun)))


def build_parameters(folder, found, corner, celsius):
    """Parameter file contents from the block runs in `folder`."""
    charge = CHARGE_E * shaping.ELECTRON
    values = {"corner": corner, "celsius": celsius, "ratio": RATIO, "units": UNITS, "r_shot": R_SHOT,
              "c_det": C_DET, "c_test": blocks.TEST_CAPACITOR, "c_wiring": found["wiring_in_f"],
              "codes": found["codes"], "signs": {},
              "baseline": {str(comdir): [(float(leakage.replace("p", "e-12").replace("n", "e-9")), level)
                                         for leakage, level in points]
                           for comdir, points in found["baseline"].items()}}
    for sign, block in found["signs"].items():
        time, traces = read_wrdata(folder / f"pulse_{sign}.dat", ["out", "csa_out"])
        peak_at, height = measured_pulse.peak(time, traces["out"], INJECT_S)
        tau_f, step = reset_decay(time, traces["csa_out"], INJECT_S)
        cf = charge / step
        frequency, columns = read_wrdata(folder / f"transfer_{sign}.dat", ["out"])
        scale, tau_s, misfit = fit_transfer(frequency, columns["out"])
        gain = height / charge
        devices = block["devices"]
        unit = "pull_unit" if sign == "pos" else "push_unit"
        entry = {"tau_s": tau_s, "tau_f": tau_f, "cf": cf, "gain": gain, "k": scale * cf / tau_f,
                 "tau_s_from_peaking": shaping.tau_s_from_peaking(peak_at - INJECT_S), "transfer_misfit": misfit,
                 "gm_in": devices["input"]["gm"], "cgg_in": devices["input"]["cgg"],
                 "input_devices": block["input_devices_f"],
                 "capacitance": C_DET + blocks.TEST_CAPACITOR + cf + block["input_devices_f"] + found["wiring_in_f"],
                 "unit": unit, **block["resistors"],
                 "currents": {name: device["id"] for name, device in devices.items()}}
        for name, key in (("input", "input"), (unit, "unit"), ("i0_unit", "i0")):
            frequency, density = spectrum(folder / f"{name}_{sign}.dat", ("onoise", "inoise"))
            entry[f"{key}_white"], entry[f"{key}_flicker"] = noise.white_and_flicker(frequency, density["onoise"])
        grid = line_frequency(folder, sign)
        entry["line_frequency"] = grid.tolist()
        for group in blocks.GROUPS:
            frequency, density = spectrum(folder / f"sinks_{group}_{sign}.dat", ("onoise", "inoise"))
            entry[f"sinks_{group}"] = np.interp(grid, frequency, density["onoise"]).tolist()
            entry[f"feed_{group}"] = np.interp(grid, frequency, density["onoise"] / density["inoise"]).tolist()
            _, line = spectrum(folder / f"line_{group}_{sign}.dat")
            entry[f"line_{group}"] = line["onoise"].tolist()
        frequency, density = spectrum(folder / f"amplifier_{sign}.dat", ("inoise",))
        entry["amplifier"] = np.interp(grid, frequency, density["inoise"]).tolist()
        values["signs"][sign] = entry
    return values


def line_frequency(folder, sign):
    frequency, _ = read_wrdata(folder / f"{next(iter(blocks.LINES))}_{sign}.dat", ["onoise"])
    return frequency


def transistor_enc(folder, sign):
    """ENC of the transistors in the same run, as the noise bench takes it."""
    time, traces = read_wrdata(folder / f"pulse_{sign}.dat", ["out", "csa_out"])
    _, height = measured_pulse.peak(time, traces["out"], INJECT_S)
    frequency, spectra = read_wrdata(folder / f"noise_{sign}.dat", ["onoise"])
    rms = measured_enc.integrated_rms(frequency, spectra["onoise"])
    return measured_enc.enc_electrons(rms, height / (CHARGE_E * shaping.ELECTRON))


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    celsius = float(environment("SIGNOFF_TEMP"))
    print("model: block runs for the parameters", flush=True)
    found = blocks.run(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    values = build_parameters(folder, found, corner, celsius)
    parameters.save(values, folder / "model_parameters.json")
    values = parameters.load(folder / "model_parameters.json")
    codes = values["codes"]
    print(f"codes: tau {codes['tau']}, Iadj {codes['pos']} (+1 nA) and {codes['neg']} (-1 nA)")

    print("Every figure below comes from the model, with its parameters from the block runs above,")
    print("except the transistor ENC, which is the transistors' own from the same run.")
    print("Left out of the ENC: the FCS cascodes, the cascode gate lines, the amplifiers of integrators 2 to 4")
    print("and the buffer.")
    errors = []
    for sign, label in (("pos", "+1 nA"), ("neg", "-1 nA")):
        terms = channel.enc_terms(values, sign)
        modelled = noise.total(terms)
        simulated = transistor_enc(folder, sign)
        errors.append(100 * abs(modelled - simulated) / simulated)
        print(f"model ENC at {label}, 20 pF: {modelled:.1f} e against {simulated:.1f} e on the transistors")
        for name, square in sorted(terms.items(), key=lambda item: -item[1]):
            print(f"  {100 * square / modelled ** 2:6.2f} %  {np.sqrt(square):6.1f} e  {name}")
        report(f"model_enc_{sign}_e", modelled)
        report(f"transistor_enc_{sign}_e", simulated)
        entry = values["signs"][sign]
        report(f"model_tau_s_{sign}_us", entry["tau_s"] * 1e6)
        report(f"model_tau_f_{sign}_us", entry["tau_f"] * 1e6)
        report(f"model_k_{sign}", entry["k"])
        report(f"model_gain_{sign}_mv_fc", 1e-12 * shaping.charge_gain(entry["k"], entry["tau_f"], entry["cf"], entry["tau_s"]))
        report(f"transistor_gain_{sign}_mv_fc", 1e-12 * entry["gain"])
        report(f"model_baseline_{sign}_mv_na", -1e-6 * shaping.baseline_per_ampere(entry["k"], entry["tau_f"], entry["cf"]))
    for comdir in ("0", "1"):
        slope, _ = channel.baseline_line(values["baseline"][comdir])
        report(f"block_baseline_comdir{comdir}_mv_na", slope * 1e-6)
    train = pileup.train(values, "pos", pulses=2000, seed=1)
    for name, value in train.items():
        report(f"model_pileup_{name}", value)
    report("enc_error_pct", max(errors))
    return 0


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("command", choices=("bench", "record"))
    parser.add_argument("parameters", nargs="?", help="parameter file of a model bench run, for record")
    arguments = parser.parse_args()
    try:
        if arguments.command == "record":
            if not arguments.parameters:
                raise MeasureError("record needs the parameter file of a model bench run")
            records.report(parameters.load(arguments.parameters))
            return 0
        return bench()
    except (MeasureError, blocks.BlockError, parameters.ParameterError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
