"""Datasheet plots"""

# Generates doc/pulse.png, doc/noise_spectrum.png, doc/enc_capacitance.png, doc/wakeup.png and
# doc/baseline.png from the run folders that `make datasheet-plots` fills (python3 -m records.plots RUNS DOC).

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.waveform import read_wrdata  # noqa: E402
from model import channel, noise, parameters, shaping  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 110


def finish(axes, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=7)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    print(f"wrote {target}")


def pulse_plot(model_run, values, target):
    time, traces = read_wrdata(model_run / "pulse_pos.dat", ["out", "csa_out"])
    start = 2.005e-6
    baseline = np.mean(traces["out"][(time > start - 0.2e-6) & (time < start)])
    figure, axes = plt.subplots(figsize=SIZE)
    model_time = np.linspace(0, 8e-6, 800)
    for charge_e in (1000, 10000, 20000):
        shape = channel.pulse(values, "pos", model_time, charge_e * shaping.ELECTRON)
        axes.plot(model_time * 1e6, 1e3 * shape, label=f"{charge_e} e, model")
    axes.plot((time - start) * 1e6, 1e3 * (traces["out"] - baseline), "k--", linewidth=1,
              label="10000 e, extracted core")
    axes.set_xlim(0, 8)
    finish(axes, "time after the charge (us)", "out above baseline (mV)", "Pulse at out, +1 nA, 20 pF, typical corner")
    save(figure, target)


def spectrum_plot(model_run, values, target):
    frequency, spectra = read_wrdata(model_run / "noise_pos.dat", ["onoise"])
    entry = values["signs"]["pos"]
    scale = (entry["gain"] / shaping.peak(entry["tau_s"])) ** 2 * np.abs(shaping.transfer(frequency, entry["tau_s"])) ** 2
    terms = channel.input_densities(values, "pos", frequency)
    groups = {"input device": ("input device, white", "input device, 1/f"),
              "reset unit and copy": ("reset unit", "reset copy"),
              "detector shot": ("detector shot",),
              "shaper resistors": ("R_cr", "R1", "integrators 2 to 4"),
              "sinks and bias lines": ("input leg sinks", "output leg sink", "input leg bias line",
                                       "output leg bias line")}
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, spectra["onoise"] * 1e9, "k", label="extracted core, all devices")
    for label, names in groups.items():
        density = sum(terms[name] for name in names) * scale
        axes.loglog(frequency, np.sqrt(density) * 1e9, linewidth=1, label=f"model: {label}")
    axes.set_ylim(1e-1, 1e4)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise at out (nV/sqrt(Hz))")
    axes.set_title("Output noise at +1 nA, 20 pF, typical corner", fontsize=10)
    axes.legend(fontsize=6)
    save(figure, target)


def enc_plot(noise_run, values, target):
    text = (noise_run / "post.log").read_text()
    measured = {}
    for case, capacitance in (("c5", 5), ("pos", 20), ("c30", 30)):
        match = re.search(rf"^case {case}: ENC ([\d.]+) e", text, re.MULTILINE)
        if not match:
            raise SystemExit(f"{noise_run}/post.log: no ENC for case {case}")
        measured[capacitance] = float(match.group(1))
    capacitances = np.linspace(5, 30, 26)
    modelled = [channel.enc(values, "pos", c_det=c * 1e-12) for c in capacitances]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(capacitances, modelled, label="model")
    axes.plot(list(measured), list(measured.values()), "ko", label="extracted core")
    axes.axhline(400, color="r", linewidth=0.8, label="limit at 20 pF")
    finish(axes, "detector capacitance (pF)", "ENC (e rms)", "ENC at +1 nA, typical corner")
    save(figure, target)


def wakeup_plot(wakeup_run, target):
    figure, axes = plt.subplots(figsize=SIZE)
    for sign, label in (("pos", "+1 nA, comdir low"), ("neg", "-1 nA, comdir high")):
        time, traces = read_wrdata(wakeup_run / f"wakeup_{sign}.dat", ["out", "in", "shot"])
        axes.plot(time * 1e6, traces["out"], label=label)
    finish(axes, "time (us)", "out (V)", "Wake-up on the extracted core, typical corner")
    save(figure, target)


def baseline_plot(values, target):
    figure, axes = plt.subplots(figsize=SIZE)
    for comdir, currents, label in ((0, np.linspace(0.01e-9, 1e-9, 50), "comdir low, model"),
                                    (1, np.linspace(-1e-9, 0.01e-9, 50), "comdir high, model")):
        axes.plot(currents * 1e9, channel.baseline(values, comdir, currents), label=label)
        points = np.array(values["baseline"][str(comdir)])
        axes.plot(points[:, 0] * 1e9, points[:, 1], "ko", markersize=3)
    axes.plot([], [], "ko", markersize=3, label="operating points, extracted core")
    finish(axes, "detector leakage (nA)", "baseline at out (V)", "Baseline against leakage, typical corner")
    save(figure, target)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m records.plots RUNS DOC")
    runs, doc = Path(sys.argv[1]), Path(sys.argv[2])
    model_run = runs / "model" / "spec" / "model" / "tt"
    values = parameters.load(model_run / "model_parameters.json")
    pulse_plot(model_run, values, doc / "pulse.png")
    spectrum_plot(model_run, values, doc / "noise_spectrum.png")
    enc_plot(runs / "noise" / "spec" / "noise" / "tt", values, doc / "enc_capacitance.png")
    wakeup_plot(runs / "wakeup" / "spec" / "wakeup" / "tt", doc / "wakeup.png")
    baseline_plot(values, doc / "baseline.png")


if __name__ == "__main__":
    main()
