"""Figures of the adapulse benches, from what each deck wrote in its run folder."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import coupling, enc, inl, pulse, settle
from measure.waveform import MeasureError, read_wrdata

ELECTRON_FC = 1.602176634e-4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def deck_values(folder, log_name="run.log"):
    """The `name = number` lines that the deck printed into its log."""
    log = folder / log_name
    if not log.is_file():
        raise MeasureError(f"{log}: no deck log")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(rf"\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def trim_codes(folder, log_name="run.log"):
    """Print the trimmed codes that the deck ran at and the number of searches that found no code."""
    log = folder / log_name
    if not log.is_file():
        raise MeasureError(f"{log}: no deck log")
    for line in re.findall(r"^iadj trim failed: .*$", log.read_text(errors="replace"), re.MULTILINE):
        print(line)
    values = deck_values(folder, log_name)
    for name in ("tau_code", "iadj_code_pos", "iadj_code_neg", "trim_failures"):
        report(name, need(values, name))


def need(values, name):
    if name not in values:
        raise MeasureError(f"the deck printed no {name}")
    return values[name]


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


# Charge gain after wake-up
def function_bench(folder):
    values = deck_values(folder, "function.log")
    start = need(values, "inject_s")
    charge = need(values, "charge_e")
    ready = need(values, "ready_s")
    _, awake = awake_levels(folder, "function", "")
    time, traces = read_wrdata(folder / "function.dat", ["out"])
    level = pulse.baseline(time, traces["out"], start)
    print(f"ready at {1e6 * ready:.2f} us, charge at {1e6 * start:.2f} us; out {level:.4f} V before the "
          f"charge against {awake:.4f} V awake")
    if ready >= start:
        raise MeasureError("the charge enters before ready")

    # Report a pulse that goes the wrong way as a negative gain, so that a broken channel fails the row
    swing = traces["out"][time > start] - level
    if swing.size and (swing.max() <= 0 or -swing.min() > swing.max()):
        height = float(swing.min())
        print(f"the pulse at out goes the wrong way: {1e3 * height:.3f} mV")
    else:
        _, height = pulse.peak(time, traces["out"], start)
    report("gain_mv_fc", 1e3 * height / (charge * ELECTRON_FC))
    report("level_offset_mv", 1e3 * abs(level - awake))


def noise_case(folder, case, start, charge):
    """ENC in electrons of one noise run, with its charge gain in V/C."""
    time, traces = read_wrdata(folder / f"pulse_{case}.dat", ["out"])
    _, height = pulse.peak(time, traces["out"], start)
    gain = height / (charge * ELECTRON_FC * 1e-15)
    frequency, spectra = read_wrdata(folder / f"noise_{case}.dat", ["onoise"])
    rms = enc.integrated_rms(frequency, spectra["onoise"])
    return enc.enc_electrons(rms, gain), gain, rms


def noise_sources(names):
    """The names that are whole noise sources, not parts of another listed name."""
    listed = set(names)
    sources = []
    for name in names:
        cuts = [index for index, char in enumerate(name) if char in "._"]
        if not any(name[:cut] in listed for cut in cuts):
            sources.append(name)
    return sources


def device_of(source):
    """The device a noise source belongs to: a resistor's body and head count as one resistor."""
    source = re.sub(r"^m\.(.+)\.m?sky130_fd_pr__\w+$", r"\1", source)
    source = re.sub(r"^r\.(.+)\.r(?:body|head)$", r"\1", source)
    return re.sub(r"^r\.", "", source)


def device_shares(path):
    """Each device's share of the integrated output noise power, from ngspice's noise summary.

    Every noise source that ngspice lists counts (transistors, resistor bodies and heads, the
    bench detector's shot resistor), so the shares add up to the whole output noise power.
    """
    if not path.is_file():
        raise MeasureError(f"{path}: no noise summary")
    total, values = None, {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(rf"\s*onoise_total(?:[._](\S+))?\s*=\s*({NUMBER})\s*", line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name is None:
            total = value
        else:
            values[name] = value
    if total is None or not values:
        raise MeasureError(f"{path}: no onoise_total lines")
    parts = {}
    for source in noise_sources(list(values)):
        device = device_of(source)
        parts[device] = parts.get(device, 0.0) + values[source] ** 2
    return enc.shares(total ** 2, parts)


# ENC at both leakage signs and its slope against detector capacitance
def noise_bench(folder):
    values = deck_values(folder)
    start = need(values, "inject_s")
    charge = need(values, "charge_e")
    trim_codes(folder)
    figures = {case: noise_case(folder, case, start, charge) for case in ("pos", "neg", "c5", "c30")}
    for case, (electrons, gain, rms) in figures.items():
        print(f"case {case}: ENC {electrons:.1f} e, gain {gain * 1e-12:.2f} mV/fC, noise {rms * 1e3:.3f} mV rms")
    shares = device_shares(folder / "shares_pos.txt")
    print("shares of the output noise power at +1 nA, 20 pF, down to 0.1 %:")
    for name, share in shares:
        if share >= 1e-3:
            print(f"  {100 * share:6.2f} %  {name.removeprefix('xbench.xchannel.')}")
    rest = [share for _, share in shares if share < 1e-3]
    print(f"  {100 * sum(rest):6.2f} %  the other {len(rest)} devices")
    print(f"  {100 * sum(share for _, share in shares):6.2f} %  sum of every device")
    report("enc_e", settle.worst([figures["pos"][0], figures["neg"][0]]))
    report("slope_e_pf", (figures["c30"][0] - figures["c5"][0]) / 25.0)


def staircase_amplitudes(path, starts):
    """Pulse heights above the local baseline, one pulse starting at each of `starts`."""
    time, traces = read_wrdata(path, ["out"])
    heights = []
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else time[-1]
        window = time < end
        _, height = pulse.peak(time[window], traces["out"][window], start)
        heights.append(height)
    return heights


# Integral nonlinearity at both leakage signs
def inl_bench(folder):
    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    starts = re.search(r"^pulse starts \(s\): (.+)$", text, re.MULTILINE)
    charges = re.search(r"^pulse charges \(e\): (.+)$", text, re.MULTILINE)
    if not (starts and charges):
        raise MeasureError("run.log: the deck printed no pulse starts or charges")
    starts = [float(value) for value in starts.group(1).split()]
    charges = [float(value) for value in charges.group(1).split()]
    if len(starts) != len(charges):
        raise MeasureError("run.log: pulse starts and charges differ in number")
    trim_codes(folder)
    figures = []
    for case in ("pos", "neg"):
        heights = staircase_amplitudes(folder / f"inl_{case}.dat", starts)
        figure = inl.inl_percent(charges, heights)
        gains = ", ".join(f"{1e3 * h / (q * ELECTRON_FC):.2f}" for h, q in zip(heights, charges))
        print(f"case {case}: INL {figure:.3f} %, gain per pulse {gains} mV/fC")
        figures.append(figure)
    report("inl_pct", settle.worst(figures))


def awake_levels(folder, name, tag):
    values = deck_values(folder, f"{name}_awake.txt")
    suffix = f"_{tag}" if tag else ""
    return need(values, f"awake_in{suffix}_v"), need(values, f"awake_out{suffix}_v")


def value_at(time, value, when):
    return float(np.interp(when, time, value))


def wake_case(folder, bench, tag):
    """Release-to-settled time of one wake-up and the largest excursion of `out` once ready."""
    name = f"{bench}_{tag}" if tag else bench
    values = deck_values(folder, f"{name}.log")
    release, ready = need(values, "release_s"), need(values, "ready_s")
    v_star, settled = awake_levels(folder, name, tag)
    time, traces = read_wrdata(folder / f"{name}.dat", ["out", "in", "shot"])
    network = (value_at(time, traces["in"], ready) - value_at(time, traces["shot"], ready)) / 52e6
    try:
        settling = settle.settling_time(time, traces["out"], release, 5e-3, final=settled)
        note = ""
    except MeasureError:
        settling = time[-1] - release
        note = " (not settled by the end of the trace; the figure is the trace length, a lower bound)"
    wake = max(ready - release, settling)
    excursion = settle.excursion(time, traces["out"], ready, settled)
    print(f"case {name}: ready {1e6 * (ready - release):.2f} us after release, baseline within 5 mV "
          f"of {settled:.4f} V after {1e6 * settling:.2f} us{note}")
    print(f"case {name}: out strays at most {1e3 * excursion:.2f} mV from {settled:.4f} V once ready")
    print(f"case {name}: in starts at {traces['in'][0]:.4f} V, V* is {v_star:.4f} V")
    print(f"case {name}: detector network current at ready {1e12 * network:.2f} pA")
    if "hold_open_s" in values:
        residual = value_at(time, traces["in"], values["hold_open_s"]) - v_star
        print(f"case {name}: in minus V* at hold release {1e3 * residual:.3f} mV")
    if "i0_in_ready_a" in values:
        in_ready, in_end = values["i0_in_ready_a"], values["i0_in_end_a"]
        cr_ready, cr_end = values["i0_cr_ready_a"], values["i0_cr_end_a"]
        print(f"case {name}: I0 on in {1e12 * in_ready:.2f} pA at ready, {1e12 * in_end:.2f} pA awake "
              f"(end of trace); on cr {1e12 * cr_ready:.1f} pA at ready, {1e12 * cr_end:.1f} pA awake; "
              f"cr over in {cr_ready / in_ready:.3f} at ready")
    if "drain_m1_v" in values:
        print(f"case {name}: awake drains, M1 {values['drain_m1_v']:.4f} V against M2 "
              f"{values['drain_m2_v']:.4f} V, M1P {values['drain_m1p_v']:.4f} V against M2P "
              f"{values['drain_m2p_v']:.4f} V")
    return wake, excursion


# Wake-up at both leakage signs
def wakeup_bench(folder):
    cases = [wake_case(folder, "wakeup", tag) for tag in ("pos", "neg")]
    report("wake_us", 1e6 * settle.worst([wake for wake, _ in cases]))
    report("excursion_mv", 1e3 * settle.worst([excursion for _, excursion in cases]))


# Wake-up on the push half at its smallest currents
def wakeup_low_bench(folder):
    cases = [wake_case(folder, "wakeup", tag) for tag in ("zero", "low")]
    report("wake_us", 1e6 * settle.worst([wake for wake, _ in cases]))
    report("excursion_mv", 1e3 * settle.worst([excursion for _, excursion in cases]))


# Cold start from a supply ramp
def startup_bench(folder):
    wake, excursion = wake_case(folder, "startup", "")
    report("settle_us", 1e6 * wake)
    report("excursion_mv", 1e3 * excursion)


# Supply current asleep and awake
def power_bench(folder):
    values = deck_values(folder, "power.log")
    report("pd_ua", need(values, "pd_ua"))
    report("active_mw", need(values, "active_mw"))
    report("ref_diode_leg_ua", need(values, "ref_diode_leg_ua"))


# Peaking time after the tau trim
def pulse_bench(folder):
    values = deck_values(folder)
    start = need(values, "inject_s")
    trim_codes(folder)
    figures = []
    for case in ("pos", "neg"):
        time, traces = read_wrdata(folder / f"pulse_{case}.dat", ["out"])
        figure = pulse.peaking_time(time, traces["out"], start)
        print(f"case {case}: peaking {1e6 * figure:.3f} us")
        figures.append(figure)

    report("peaking_us", 1e6 * pulse.farthest(figures, 1.5e-6))


# Undershoot after the Iadj trim, on one mismatch draw throughout
def undershoot_bench(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no deck log")
    text = log.read_text(errors="replace")
    start = need(deck_values(folder), "inject_s")
    trim_codes(folder)

    draws = set(re.findall(r"^mismatch draw: (.+)$", text, re.MULTILINE))
    if not draws:
        raise MeasureError("run.log: no mismatch draws recorded")
    if len(draws) != 1:
        raise MeasureError(f"run.log: the mismatch draw changed between trim steps: {sorted(draws)}")
    print(f"one mismatch draw in every step: {draws.pop()}")

    trimmed = dict(re.findall(rf"^trimmed: sign (-?1) code \d+ tau_f ({NUMBER}) s$", text, re.MULTILINE))
    figures = []
    for sign, case in (("1", "pos"), ("-1", "neg")):
        if sign not in trimmed:
            raise MeasureError(f"run.log: no trimmed result for sign {sign}")
        time, traces = read_wrdata(folder / f"undershoot_{case}.dat", ["out"])
        figure = 100.0 * pulse.undershoot(time, traces["out"], start)
        level = pulse.baseline(time, traces["out"], start)
        _, height = pulse.peak(time, traces["out"], start)
        tail = 100.0 * (traces["out"][-1] - level) / height
        print(f"case {case}: tau_f {1e6 * float(trimmed[sign]):.1f} us, baseline at out {level:.4f} V, "
              f"peak {1e3 * height:.1f} mV, undershoot {figure:.3f} %, level at the end {tail:+.3f} % of peak")
        report(f"tau_f_{case}_us", 1e6 * float(trimmed[sign]))
        report(f"baseline_{case}_v", level)
        figures.append(figure)
    report("undershoot_pct", settle.worst(figures))


# Headroom of the stacked devices in every FCS state, from the operating points
def oppoints_bench(folder):
    log = folder / "oppoints.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no deck log")
    text = log.read_text(errors="replace")
    states = re.findall(r"^state (.+?): .*$", text, re.MULTILINE)
    if len(states) != 8:
        raise MeasureError(f"oppoints.log: {len(states)} FCS states, expected 8")
    for line in re.findall(r"^(?:state|drains) .*$", text, re.MULTILINE):
        print(line)
    least = {}
    for line in re.findall(r"^headroom .*$", text, re.MULTILINE):
        match = re.fullmatch(rf"headroom (.+?): m\.xbench\.xchannel\.(\S+?)\.msky130_fd_pr__[np]fet_01v8 "
                             rf"({NUMBER}) V at ({NUMBER}) A", line.strip())
        if not match:
            raise MeasureError(f"oppoints.log: cannot read '{line.strip()}'")
        state, device, margin = match.group(1), match.group(2), float(match.group(3))
        if state not in least or margin < least[state][1]:
            least[state] = (device, margin)
    missing = [state for state in states if state not in least]
    if missing:
        raise MeasureError(f"oppoints.log: no headroom lines for {missing[0]}")
    for state in states:
        device, margin = least[state]
        print(f"least headroom at {state}: {1e3 * margin:.1f} mV across {device}")
    state = min(least, key=lambda name: least[name][1])
    print(f"least of every state: {least[state][0]} at {state}")
    report("headroom_mv", 1e3 * least[state][1])


# Extracted coupling of the drawn core, which adds to Cf and C2
def coupling_bench(folder):
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise MeasureError("SIGNOFF_NETLIST is not set")
    print(f"reading the core from {path}")
    report("in_csa_out_ff", 1e15 * coupling.between(path, "core", "in", "csa_out"))
    report("cr_csa_out_ff", 1e15 * coupling.between(path, "core", "cr", "csa_out"))
    # The lone cascode sources are poles of the FCS loop at 0.1 nA (R14 of the design review)
    report("d1_ff", 1e15 * coupling.total(path, "core", "xfcs_d1"))
    report("p1_ff", 1e15 * coupling.total(path, "core", "xfcs_p1"))


BENCHES = {
    "function": function_bench,
    "pulse": pulse_bench,
    "undershoot": undershoot_bench,
    "power": power_bench,
    "startup": startup_bench,
    "wakeup": wakeup_bench,
    "wakeup_low": wakeup_low_bench,
    "inl": inl_bench,
    "noise": noise_bench,
    "coupling": coupling_bench,
    "oppoints": oppoints_bench,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](run_folder())
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
