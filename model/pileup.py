"""Pile-up in a Poisson train"""

import numpy as np

from model import shaping

RATE = 10e3
SPAN_E = (1000.0, 20000.0)


def resolving_time(tau_s, fraction=0.01):
    """Time from arrival until the pulse has fallen below `fraction` of its peak."""
    time = np.linspace(shaping.peaking_time(tau_s), 60 * tau_s, 20000)
    shape = shaping.impulse(time, tau_s) / shaping.peak(tau_s)
    below = np.nonzero(shape < fraction)[0]
    return float(time[below[0]])


def train(parameters, sign, pulses, seed, rate=RATE):
    """Piled-up fraction, amplitude error and baseline shift of a seeded train of uniform charges."""
    values = parameters["signs"][sign]
    tau_s = values["tau_s"]
    generator = np.random.default_rng(seed)
    arrivals = np.cumsum(generator.exponential(1.0 / rate, pulses))
    charges = generator.uniform(*SPAN_E, pulses) * shaping.ELECTRON
    gain = values["k"] * values["tau_f"] / values["cf"]
    height = gain * shaping.peak(tau_s)
    window = resolving_time(tau_s)
    local = np.linspace(0, 2 * shaping.peaking_time(tau_s), 400)

    errors, shifts, piled = [], [], 0
    for index, arrival in enumerate(arrivals):
        near = np.nonzero(np.abs(arrivals - arrival) < window)[0]
        if len(near) > 1:
            piled += 1
        earlier = near[arrivals[near] < arrival]
        shifts.append(sum(charges[j] * gain * shaping.impulse(arrival - arrivals[j], tau_s) for j in earlier))
        trace = sum(charges[j] * gain * shaping.impulse(arrival + local - arrivals[j], tau_s) for j in near)
        errors.append(np.max(trace) / (charges[index] * height) - 1)
    errors = np.array(errors)
    return {"fraction_pct": 100 * piled / pulses,
            "expected_pct": 100 * float(1 - np.exp(-2 * rate * window)),
            "error_rms_pct": 100 * float(np.sqrt(np.mean(errors ** 2))),
            "error_over_1pct": 100 * float(np.mean(np.abs(errors) > 0.01)),
            "baseline_shift_mv": 1e3 * float(np.mean(shifts)),
            "resolving_us": 1e6 * window}
