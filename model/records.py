"""Recorded runs of the model, too long for the sign-off"""

import numpy as np

from model import channel, noise, pileup, shaping

CAPACITANCES_PF = (5, 10, 15, 20, 25, 30)
PEAKING_US = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0)
TRAIN_PULSES = 10000
TRAIN_SEED = 2026


def enc_against_capacitance(parameters, sign="pos"):
    rows = [(c, channel.enc(parameters, sign, c_det=c * 1e-12)) for c in CAPACITANCES_PF]
    slope = np.polyfit([row[0] for row in rows], [row[1] for row in rows], 1)[0]
    return rows, float(slope)


def enc_against_peaking(parameters, sign="pos"):
    """ENC with every time constant of the shaper scaled to the peaking time, the rest held."""
    return [(peaking, channel.enc(parameters, sign, tau_s=shaping.tau_s_from_peaking(peaking * 1e-6)))
            for peaking in PEAKING_US]


def baseline_curve(parameters):
    rows = []
    for comdir, currents in ((0, np.linspace(0.01e-9, 1e-9, 6)), (1, np.linspace(-1e-9, 0.01e-9, 6))):
        rows += [(comdir, current, float(channel.baseline(parameters, comdir, current))) for current in currents]
    return rows


def report(parameters):
    print(f"Every figure below comes from the model, with parameters from the block runs at {parameters['corner']}.")
    rows, slope = enc_against_capacitance(parameters)
    print("ENC at +1 nA against detector capacitance:")
    for capacitance, value in rows:
        print(f"  {capacitance:4.0f} pF  {value:6.1f} e")
    print(f"model_enc_slope_e_pf = {slope:.4g}")
    print("ENC at +1 nA, 20 pF, against peaking time:")
    for peaking, value in enc_against_peaking(parameters):
        print(f"  {peaking:4.2f} us  {value:6.1f} e")
    print("Baseline at out against leakage:")
    for comdir, current, level in baseline_curve(parameters):
        print(f"  comdir {comdir}  {current * 1e9:+6.3f} nA  {level:.4f} V")
    train = pileup.train(parameters, "pos", pulses=TRAIN_PULSES, seed=TRAIN_SEED)
    print(f"Pile-up in a {pileup.RATE / 1e3:g} kHz Poisson train of {TRAIN_PULSES} pulses, "
          f"{pileup.SPAN_E[0]:g} to {pileup.SPAN_E[1]:g} e, seed {TRAIN_SEED}:")
    for name, value in train.items():
        print(f"model_pileup_{name} = {value:.4g}")
