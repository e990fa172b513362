"""Parameter file of the model"""

import json
from pathlib import Path

import numpy as np

SIGN_KEYS = ("tau_s", "tau_f", "cf", "gain", "k", "capacitance", "amplifier", "r_i2", "r_2", "r_i3", "r_3", "r_i4", "r_4", "gm_in", "input_white", "input_flicker",
             "unit", "unit_white", "unit_flicker", "i0_white", "i0_flicker", "r_cr", "r_1",
             "line_frequency", "sinks_input_leg", "sinks_output_leg", "feed_input_leg", "feed_output_leg",
             "line_input_leg", "line_output_leg")
SPECTRA = ("sinks_input_leg", "sinks_output_leg", "feed_input_leg", "feed_output_leg", "line_input_leg",
           "line_output_leg", "amplifier")
TOP_KEYS = ("corner", "celsius", "ratio", "units", "r_shot", "c_det", "c_test", "c_wiring", "signs",
            "baseline")


class ParameterError(ValueError):
    pass


def save(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")


def load(path):
    """Read and check a parameter file; a missing, garbled or incomplete file fails."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(parameters, dict):
        raise ParameterError(f"{path}: not a parameter file")
    check(parameters, TOP_KEYS, str(path))
    if set(parameters["signs"]) != {"pos", "neg"}:
        raise ParameterError(f"{path}: needs the signs pos and neg")
    for sign, values in parameters["signs"].items():
        check(values, SIGN_KEYS, f"{path} {sign}")
        for key in SIGN_KEYS:
            if key in ("unit",):
                continue
            value = np.asarray(values[key], dtype=float)
            if not np.all(np.isfinite(value)):
                raise ParameterError(f"{path} {sign}: {key} is not a finite number")
        for key in ("tau_s", "tau_f", "cf", "gain", "capacitance", "gm_in", "r_cr", "r_1", "r_i2", "r_2", "r_i3",
                    "r_3", "r_i4", "r_4"):
            if values[key] <= 0:
                raise ParameterError(f"{path} {sign}: {key} must be positive")
        if any(len(values["line_frequency"]) != len(values[key]) for key in SPECTRA):
            raise ParameterError(f"{path} {sign}: the line spectra and their frequencies differ in length")
    for key in ("ratio", "units", "r_shot", "c_det", "celsius"):
        value = parameters[key]
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ParameterError(f"{path}: {key} is not a number")
    return parameters


def check(values, keys, where):
    if not isinstance(values, dict):
        raise ParameterError(f"{where}: not a table")
    missing = [key for key in keys if key not in values]
    if missing:
        raise ParameterError(f"{where}: missing {', '.join(missing)}")
