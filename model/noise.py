"""Equivalent noise charge of the channel, term by term"""

# Each source is referred to the input as a current density and weighted by the five poles:
# ENC^2 = integral of S_in(f) |h(f)|^2 df / (q P)^2, with P the peak of the unit-area response.
# A series voltage S_v on the input capacitance C is the current (2 pi f C)^2 S_v. A current at
# the copy node cr enters the shaper as it would from the input, scaled by 1 / N with N = C2 / Cf.
# A current at the first integrator's summing node skips the CR pole, so it carries |1 + j w tau_s|^2 too.
# R_cr's own noise current is blocked by C2 below the CR corner, so it carries (w tau_s)^2 instead.

from math import pi

import numpy as np

from model import shaping

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15


def frequencies(low=100.0, high=100e6, per_decade=200):
    count = int(round(np.log10(high / low) * per_decade)) + 1
    return np.logspace(np.log10(low), np.log10(high), count)


def enc_squared(frequency, input_density, tau_s):
    """ENC^2 in electrons^2 of an input-referred current density in A^2/Hz."""
    weight = np.abs(shaping.transfer(frequency, tau_s)) ** 2
    power = input_density * weight
    integral = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))
    return float(integral) / (shaping.ELECTRON * shaping.peak(tau_s)) ** 2


def thermal(resistance, celsius):
    """Current density 4kT/R of a resistor."""
    return 4 * BOLTZMANN * (celsius + CELSIUS) / resistance


def white_and_flicker(frequency, density, low=100.0, high=10e6):
    """Fit density = white + flicker / f between low and high, weighting every point alike."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    chosen = (frequency >= low) & (frequency <= high)
    if chosen.sum() < 4:
        raise ValueError("too few points to fit a white and a 1/f part")
    basis = np.vstack([np.ones(chosen.sum()), 1.0 / frequency[chosen]]).T / density[chosen, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(chosen.sum()), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


# Parallel sources on the input
def detector_shot(frequency, resistance, celsius):
    return thermal(resistance, celsius) * np.ones_like(frequency)


def reset_unit(frequency, white, flicker):
    """The FCS unit that carries the leakage on the input."""
    return white + flicker / frequency


def copy_units(frequency, white, flicker, units, ratio):
    """Units at cr, each like the one on the input, referred by 1 / N^2."""
    return units * (white + flicker / frequency) / ratio ** 2


def summing_node_resistor(frequency, resistance, celsius, ratio, tau_s):
    """Thermal current at the first integrator's summing node, referred through the CR pole."""
    return thermal(resistance, celsius) * np.abs(1 + 2j * pi * frequency * tau_s) ** 2 / ratio ** 2


def coupling_resistor(frequency, resistance, celsius, ratio, tau_s):
    """Thermal current of R_cr, which C2 blocks below the CR corner."""
    return thermal(resistance, celsius) * (2 * pi * frequency * tau_s) ** 2 / ratio ** 2


def later_integrators(frequency, inputs, feedbacks, celsius, ratio, tau_s):
    """Thermal currents at the summing nodes of integrators 2 to 4, referred back stage by stage.

    A current at stage k's summing node stands for stage k-1's output over R_in,k, which stage k-1
    makes from R_in,k / Z_f,k-1 times its own input current, with Z_f = R_f / (1 + s tau_s).
    """
    pole = np.abs(1 + 2j * pi * frequency * tau_s) ** 2
    total, gain = np.zeros_like(frequency), np.ones_like(frequency) * pole / ratio ** 2
    for stage in range(1, len(inputs)):
        gain = gain * (inputs[stage] / feedbacks[stage - 1]) ** 2 * pole
        current = thermal(inputs[stage], celsius) + thermal(feedbacks[stage], celsius)
        total = total + current * gain
    return total


def first_amplifier(frequency, voltage_density, feedback, ratio, cf, tau_s):
    """Input noise of the first integrator's amplifier, which drives both R_cr with C2 and R1."""
    s = 2j * pi * frequency
    return voltage_density * np.abs((1 + s * tau_s) ** 2 / (ratio * feedback) + s * cf) ** 2


# Series sources, as input current through the input capacitance
def series(frequency, voltage_density, capacitance):
    return (2 * pi * frequency * capacitance) ** 2 * voltage_density


def input_device_white(frequency, white, gm, capacitance):
    return series(frequency, white / gm ** 2, capacitance)


def input_device_flicker(frequency, flicker, gm, capacitance):
    return series(frequency, flicker / frequency / gm ** 2, capacitance)


def sinks(frequency, current_density, gm, capacitance):
    """CSA current sources: their drain current noise reaches the output as if on the input device."""
    return series(frequency, current_density / gm ** 2, capacitance)


def bias_line(frequency, feed_density, feed_gain, gm, capacitance):
    """Noise voltage at the unfiltered end of a sink gate line, through the filter and the sinks."""
    return series(frequency, feed_gain ** 2 * feed_density / gm ** 2, capacitance)


def total(terms):
    """ENC in electrons of a dict of ENC^2 terms."""
    return float(np.sqrt(sum(terms.values())))
