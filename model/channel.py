"""The channel from its parameters"""

import numpy as np

from model import noise, shaping
from model import parameters as parameters_module


def _densities(parameters, sign, frequency=None, c_det=None, tau_s=None):
    values = parameters["signs"][sign]
    frequency = noise.frequencies() if frequency is None else frequency
    celsius, ratio, units = parameters["celsius"], parameters["ratio"], parameters["units"]
    tau_s = values["tau_s"] if tau_s is None else tau_s
    extra = 0.0 if c_det is None else c_det - parameters["c_det"]
    capacitance = values["capacitance"] + extra
    gm = values["gm_in"]
    spectra = {name: np.interp(np.log(frequency), np.log(values["line_frequency"]), values[name])
               for name in parameters_module.SPECTRA}
    densities = {
        "detector shot": noise.detector_shot(frequency, parameters["r_shot"], celsius),
        "reset unit": noise.reset_unit(frequency, values["unit_white"], values["unit_flicker"]),
        "reset copy": noise.copy_units(frequency, values["unit_white"], values["unit_flicker"], units, ratio),
        "I0 unit": noise.reset_unit(frequency, values["i0_white"], values["i0_flicker"]),
        "I0 copy": noise.copy_units(frequency, values["i0_white"], values["i0_flicker"], units, ratio),
        "R_cr": noise.coupling_resistor(frequency, values["r_cr"], celsius, ratio, tau_s),
        "R1": noise.summing_node_resistor(frequency, values["r_1"], celsius, ratio, tau_s),
        "integrators 2 to 4": noise.later_integrators(
            frequency, [values["r_cr"], values["r_i2"], values["r_i3"], values["r_i4"]],
            [values["r_1"], values["r_2"], values["r_3"], values["r_4"]], celsius, ratio, tau_s),
        "first integrator's amplifier": noise.first_amplifier(
            frequency, spectra["amplifier"], values["r_1"], ratio, values["cf"], tau_s),
        "input device, white": noise.input_device_white(frequency, values["input_white"], gm, capacitance),
        "input device, 1/f": noise.input_device_flicker(frequency, values["input_flicker"], gm, capacitance),
        "input leg sinks": noise.sinks(frequency, spectra["sinks_input_leg"], gm, capacitance),
        "output leg sink": noise.sinks(frequency, spectra["sinks_output_leg"], gm, capacitance),
        "input leg bias line": noise.bias_line(frequency, spectra["line_input_leg"], spectra["feed_input_leg"],
                                               gm, capacitance),
        "output leg bias line": noise.bias_line(frequency, spectra["line_output_leg"], spectra["feed_output_leg"],
                                                gm, capacitance),
    }
    return densities, frequency, tau_s


def enc_terms(parameters, sign, **options):
    """ENC^2 in electrons^2 of every term, for the leakage sign pos or neg."""
    densities, frequency, tau_s = _densities(parameters, sign, **options)
    return {name: noise.enc_squared(frequency, density, tau_s) for name, density in densities.items()}


def input_densities(parameters, sign, frequency):
    """Input-referred current density in A^2/Hz of every term."""
    return _densities(parameters, sign, frequency=frequency)[0]


def enc(parameters, sign, **options):
    return noise.total(enc_terms(parameters, sign, **options))


def baseline(parameters, comdir, leakage):
    """Output baseline in V at a leakage in A, from the fitted line of its comdir setting."""
    points = parameters["baseline"][str(comdir)]
    slope, offset = baseline_line(points)
    return offset + slope * np.asarray(leakage, dtype=float)


def baseline_line(points):
    currents = np.array([point[0] for point in points], dtype=float)
    levels = np.array([point[1] for point in points], dtype=float)
    slope, offset = np.polyfit(currents, levels, 1)
    return float(slope), float(offset)


def pulse(parameters, sign, time, charge):
    values = parameters["signs"][sign]
    return shaping.pulse(time, charge, values["k"], values["tau_f"], values["cf"], values["tau_s"])
