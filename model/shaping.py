"""Pulse shaping of the channel"""

# From the CSA output the channel is H(s) = K (1 + s tau_f) / (1 + s tau_s)^5. The CSA turns an
# input current into V = I R_f / (1 + s tau_f) with R_f = tau_f / Cf, so the copy's zero cancels
# the reset pole and a charge Q gives Q R_f K h(t) at the output, where h is the unit-area impulse
# response of five equal real poles.

from math import e, factorial, pi

import numpy as np

ORDER = 5
ELECTRON = 1.602176634e-19


def transfer(frequency, tau_s):
    """Unit-DC transfer of the five poles, 1 / (1 + j w tau_s)^5."""
    return 1.0 / (1.0 + 2j * pi * np.asarray(frequency, dtype=float) * tau_s) ** ORDER


def impulse(time, tau_s):
    """Unit-area impulse response t^4 exp(-t / tau_s) / (4! tau_s^5)."""
    time = np.asarray(time, dtype=float)
    shape = np.where(time > 0, time ** (ORDER - 1) * np.exp(-np.clip(time, 0, None) / tau_s), 0.0)
    return shape / (factorial(ORDER - 1) * tau_s ** ORDER)


def peaking_time(tau_s):
    return (ORDER - 1) * tau_s


def peak(tau_s):
    """Peak of the unit-area impulse response, (n-1)^(n-1) e^-(n-1) / ((n-1)! tau_s)."""
    n = ORDER - 1
    return n ** n * e ** -n / (factorial(n) * tau_s)


def tau_s_from_peaking(peaking):
    return peaking / (ORDER - 1)


def charge_gain(k, tau_f, cf, tau_s):
    """Output peak per coulomb, K R_f times the peak of h."""
    return k * tau_f / cf * peak(tau_s)


def baseline_per_ampere(k, tau_f, cf):
    """DC shift at the output for each ampere of leakage, K R_f."""
    return k * tau_f / cf


def pulse(time, charge, k, tau_f, cf, tau_s):
    """Output for a charge in coulombs arriving at time 0."""
    return charge * k * tau_f / cf * impulse(time, tau_s)
