"""Block runs that give the model its parameters"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()

def sibling(path):
    """A script of the project that is not a package, loaded by its path."""
    spec = importlib.util.spec_from_file_location(Path(path).stem, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RUNNER = sibling("benches/run.py")
logical_lines = sibling("layout/fingers.py").logical_lines
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SWEEP = "dec 20 100 100meg"
SIGNS = {"pos": ("1n", 0, "iadj_pos"), "neg": ("-1n", 1, "iadj_neg")}

# Leakage points of the baseline curve for each comdir setting
BASELINE_POINTS = {0: ("10p", "100p", "300p", "1n"), 1: ("-1n", "-300p", "-100p", "10p")}

# Devices copied from the schematic, with the nets of the channel that bias them
# name: (cell file, instance, drain, gate, source, bulk, source resistor)
DEVICES = {
    "input": ("analog/csa.spice", "XMIN", "$CSA/a", "in", "vdd", "vdd", None),
    "pull_unit": ("analog/fcs.spice", "XM1", "$FCS/d1", "xbench.xchannel.x", "0", "0", None),
    "push_unit": ("analog/fcs.spice", "XM1P", "$FCS/p1", "xbench.xchannel.xp", "vdd", "vdd", None),
    "i0_unit": ("analog/fcs.spice", "XI0IN", "in", "xbench.xchannel.i0_core", "0", "0", None),
}
RESISTORS = {
    "r_cr": ("XRCR", "xbench.xchannel.xshaper.vg1", "xbench.xchannel.cr"),
    "r_1": ("XRF1", "xbench.xchannel.xshaper.vg1", "xbench.xchannel.xshaper.out1"),
    "r_i2": ("XRI2", "xbench.xchannel.xshaper.vg2", "xbench.xchannel.xshaper.out1"),
    "r_2": ("XRF2", "xbench.xchannel.xshaper.vg2", "xbench.xchannel.xshaper.out2"),
    "r_i3": ("XRI3", "xbench.xchannel.xshaper.vg3", "xbench.xchannel.xshaper.out2"),
    "r_3": ("XRF3", "xbench.xchannel.xshaper.vg3", "xbench.xchannel.xshaper.out3"),
    "r_i4": ("XRI4", "xbench.xchannel.xshaper.vg4", "xbench.xchannel.xshaper.out3"),
    "r_4": ("XRF4", "xbench.xchannel.xshaper.vg4", "xbench.xchannel.sh_out"),
}
AMPLIFIER = ("XOTA1", "xbench.xchannel.xshaper.vref", "xbench.xchannel.xshaper.nbias")
CELLS = {"analog/csa.spice": ("csa", "$CSA/"), "analog/fcs.spice": ("fcs", "$FCS/")}

# CSA sinks with the filtered gate line that they share, fed from the line's unfiltered end. The
# line's impedance weakens each sink's degeneration above the filter corner, so the sinks are taken
# together with it. Each sink: instance, its source resistor, its drain net, and whether its drain
# current reaches the CSA (the output leg's START sink is switched off).
GROUPS = {
    "input_leg": {"line": "XRFNB1", "cap": "XCFNB1", "feed": "$CSB/nb1",
                  "sinks": (("XMS1", "XRS1", "$CSA/b", True), ("XMS1F", "XRS1F", "$CSA/b", True))},
    "output_leg": {"line": "XRFNB2", "cap": None, "feed": "$CSB/nb2",
                   "sinks": (("XMS2", "XRS2", "$CSA/d2", True), ("XMS2F", "XRS2F", "$CSA/d2f", False))},
}
LINES = {f"line_{name}": group["feed"] for name, group in GROUPS.items()}
TEST_CAPACITOR = 100e-15


class BlockError(RuntimeError):
    pass


def instance_line(path, name):
    """The schematic line of one instance, without its comment."""
    for line in logical_lines((ROOT / path).read_text()):
        tokens = re.sub(r"\$.*$", "", line).split()
        if tokens and tokens[0].upper() == name.upper():
            return tokens
    raise BlockError(f"{path}: no instance {name}")


def channel_net(net, ports, prefix):
    """ngspice's name of a net of the csa or fcs cell, as seen from the bench."""
    net = net.lower()
    if net not in ports:
        return prefix + net
    return {"vdd": "vdd", "vss": "0", "in": "in"}.get(net, "xbench.xchannel." + net)


def input_devices():
    """Every MOS of the CSA and the FCS with a terminal on `in`, with its nets as seen from the bench."""
    found = []
    for path, (cell, prefix) in CELLS.items():
        lines = logical_lines((ROOT / path).read_text())
        ports, inside = [], False
        for line in lines:
            tokens = re.sub(r"\$.*$", "", line).split()
            if not tokens:
                continue
            if tokens[0].lower() == ".subckt" and tokens[1].lower() == cell:
                ports, inside = [token.lower() for token in tokens[2:]], True
            elif tokens[0].lower() == ".ends":
                inside = False
            elif inside and len(tokens) > 5 and re.match(r"sky130_fd_pr__[np]fet", tokens[5], re.IGNORECASE) \
                    and "in" in [token.lower() for token in tokens[1:5]]:
                nets = [channel_net(net, ports, prefix) for net in tokens[1:5]]
                found.append((tokens[0], nets, tokens[5], tokens[6:]))
    if not found:
        raise BlockError("no device on `in` in the CSA and FCS cells")
    return found


def prefixes(netlist):
    """ngspice's prefixes for the nets inside the core's csa and fcs, schematic or flat extraction."""
    try:
        fcs = RUNNER.fcs_prefix(netlist)
        csb = RUNNER.corebias_prefix(netlist)
    except RUNNER.BenchError as error:
        raise BlockError(str(error)) from None
    return {"$CSA/": fcs.replace("xfcs", "xcsa"), "$FCS/": fcs, "$CSB/": csb}


def wiring_on_input(netlist):
    """Capacitance in farads of the capacitors on `in` inside the core's netlist."""
    total, inside = 0.0, False
    for line in logical_lines(Path(netlist).read_text(errors="replace")):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            inside = tokens[1].lower() == "core"
        elif tokens[0].lower() == ".ends":
            inside = False
        elif inside and tokens[0][0] in "cC" and "in" in (tokens[1].lower(), tokens[2].lower()):
            value = tokens[3].lower()
            match = re.fullmatch(rf"({NUMBER})(f|p|n|u)?", value)
            if not match:
                raise BlockError(f"{netlist}: cannot read capacitor {tokens[0]} = {value}")
            total += float(match.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, None: 1.0}[match.group(2)]
    return total


def run_ngspice(folder, name, lines):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n.end\n")
    print(f"running {deck.name}", file=sys.stderr)
    # Keep ngspice's notes apart, because they can land inside an echoed line
    notes = folder / f"{name}.notes"
    with open(log, "w") as handle, open(notes, "w") as note_handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=note_handle, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace") + notes.read_text(errors="replace")
    if result.returncode != 0:
        raise BlockError(f"{deck.name}: ngspice exited with {result.returncode}; see {log}")
    for marker in RUNNER.FATAL:
        if marker in text:
            raise BlockError(f"{deck.name}: '{marker}' in {log}")
    return text


def printed(log, pattern, what):
    match = re.search(pattern, log, re.MULTILINE)
    if not match:
        raise BlockError(f"the block run printed no {what}")
    return match


def channel_deck(header, netlist, names):
    """Trim, then per leakage sign the pulse, the operating point, the output noise and the bias lines."""
    probes = [f"v({node})" for node in sorted(nodes_to_probe(names))]
    lines = [
        "model: channel runs for the model",
        f".include {header}",
        f".include {netlist}",
        ".include benches/harness.spice",
        ".include benches/awake.spice",
        ".param tau=3 iadj=8 ileak=1n comdir=0 cdet=20p charge=10000",
        ".option itl1=1000",
        "Vdd vdd 0 dc {vdd} ac 1",
        "Iac 0 in dc 0 ac 1",
        "Xlogic 0 0 0 en hold fast boost ready wakeup_logic",
        "Xbench vdd en hold fast boost in out harness ileak={ileak} comdir={comdir} iadj={iadj} tau={tau} "
        "cdet={cdet} step={charge*1.602176634e-19/100f} tstart=2u",
        ".control",
        "echo \"inject_s = 2e-6\"",
        ".include benches/trim.inc",
        "save " + " ".join(sorted({"out", "in", "vdd", "xbench.xchannel.csa_out"} | nodes_to_probe(names))),
    ]
    for sign, (leakage, comdir, code) in SIGNS.items():
        lines += [
            f"* Take leakage {leakage}",
            f"alterparam ileak={leakage}", f"alterparam comdir={comdir}", f"alterparam iadj=${code}",
            "alterparam charge=10000", "reset",
            "tran 5n 12u",
            f"wrdata pulse_{sign}.dat v(out) v(xbench.xchannel.csa_out)",
            f"ac {SWEEP}",
            f"wrdata transfer_{sign}.dat vm(out)",
            "op",
        ]
        for index, probe in enumerate(probes):
            lines += [f"let probe{index} = {probe}", f"echo \"op {sign} {probe} = $&probe{index}\""]
        lines += [f"noise v(out) vdd {SWEEP}", "setplot previous", f"wrdata noise_{sign}.dat onoise_spectrum"]
        for line, node in LINES.items():
            lines += [f"noise v({resolve(node, names)}) vdd {SWEEP}", "setplot previous",
                      f"wrdata {line}_{sign}.dat onoise_spectrum"]

    # Baseline at out against leakage, each comdir at its own Iadj code
    lines += ["alterparam charge=0"]
    for comdir, points in BASELINE_POINTS.items():
        code = "iadj_pos" if comdir == 0 else "iadj_neg"
        lines += [f"alterparam comdir={comdir}", f"alterparam iadj=${code}"]
        for leakage in points:
            lines += [f"alterparam ileak={leakage}", "reset", "op", "let base = v(out)",
                      f"echo \"baseline comdir {comdir} leakage {leakage} = $&base\""]
    lines += [".endc"]
    return lines


def nodes_to_probe(names):
    nodes = {"in", "vdd", AMPLIFIER[1], AMPLIFIER[2]}
    for drain, gate, source in ((d[2], d[3], d[4]) for d in DEVICES.values()):
        nodes |= {net for net in (drain, gate, source) if net and net != "0"}
    for _, a, b in RESISTORS.values():
        nodes |= {a, b}
    for _, nets, _, _ in input_devices():
        nodes |= {net for net in nets if net != "0"}
    for group in GROUPS.values():
        nodes |= {group["feed"]} | {sink[2] for sink in group["sinks"]}
    return {resolve(node, names) for node in nodes}


def resolve(node, names):
    return names.get(node[:5], "") + node[5:] if node.startswith("$") else node


def replica_deck(header, netlist, sign, levels, tau_code):
    """Copies of the named devices and resistors, biased at the channel's operating point."""
    # The shaper's schematic gives trim_res and ota where the cells hold the flat drawn shaper, whose
    # own copy comes first and is the one ngspice keeps
    lines = ["model: device runs for the model", f".include {header}", f".include {netlist}",
             ".include analog/shaper.spice"]
    control = [".control"]
    vdd = levels["vdd"]
    bits = [(tau_code >> bit) & 1 for bit in range(3)]
    lines += [f"Vcode_vdd code_vdd 0 {vdd:.9g}"]
    for bit, value in enumerate(bits):
        lines += [f"Vcode_t{bit}n code_t{bit}n 0 {(1 - value) * vdd:.9g}",
                  f"Vcode_t{bit}p code_t{bit}p 0 {value * vdd:.9g}"]
    for name, (path, instance, drain, gate, source, bulk, resistor) in DEVICES.items():
        tokens = instance_line(path, instance)
        model, sizes = tokens[5], tokens[6:]
        level = lambda net: 0.0 if net == "0" else levels[net]
        lines += [
            f"Vg_{name} g_{name} 0 dc {level(gate):.9g} ac 1",
            f"Vd_{name} dd_{name} 0 dc {level(drain):.9g}",
            f"Vi_{name} d_{name} dd_{name} dc 0",
            f"H_{name} h_{name} 0 Vi_{name} 1",
            f"Vb_{name} b_{name} 0 dc {level(bulk):.9g}",
        ]
        if resistor:
            rtokens = instance_line(path, resistor)
            lines += [f"X{name}_r s_{name} 0 0 {rtokens[4]} {' '.join(rtokens[5:])}"]
        else:
            lines += [f"Vs_{name} s_{name} 0 dc {level(source):.9g}"]
        lines += [f"X{name} d_{name} g_{name} s_{name} b_{name} {model} {' '.join(sizes)}"]
        control += [f"noise v(h_{name}) vg_{name} {SWEEP}", "setplot previous",
                    f"wrdata {name}_{sign}.dat onoise_spectrum inoise_spectrum"]
    for name, group in GROUPS.items():
        line = instance_line("analog/csa_bias.spice", group["line"])
        lines += [f"Vfeed_{name} feed_{name} 0 dc {levels[group['feed']]:.9g} ac 1",
                  f"X{name}_line feed_{name} gate_{name} 0 {line[4]} {' '.join(line[5:])}"]
        if group["cap"]:
            cap = instance_line("analog/csa_bias.spice", group["cap"])
            lines += [f"X{name}_cap 0 gate_{name} 0 0 {cap[5]} {' '.join(cap[6:])}"]
        sensed = [sink for sink in group["sinks"] if sink[3]]
        lines += [f"Vd_{name} dd_{name} 0 dc {levels[sensed[0][2]]:.9g}",
                  f"Vi_{name} d_{name} dd_{name} dc 0", f"H_{name} h_{name} 0 Vi_{name} 1"]
        for index, (instance, resistor, drain, reaches) in enumerate(group["sinks"]):
            device, rtokens = instance_line("analog/csa.spice", instance), instance_line("analog/csa.spice", resistor)
            if reaches:
                node = f"d_{name}"
            else:
                node = f"off_{name}{index}"
                lines += [f"Voff_{name}{index} {node} 0 dc {levels[drain]:.9g}"]
            lines += [f"X{name}_r{index} s_{name}{index} 0 0 {rtokens[4]} {' '.join(rtokens[5:])}",
                      f"X{name}_m{index} {node} gate_{name} s_{name}{index} 0 {device[5]} {' '.join(device[6:])}"]
        control += [f"noise v(h_{name}) vfeed_{name} {SWEEP}", "setplot previous",
                    f"wrdata sinks_{name}_{sign}.dat onoise_spectrum inoise_spectrum"]

    for name, (instance, node_a, node_b) in RESISTORS.items():
        tokens = instance_line("analog/shaper.spice", instance)
        middle = (levels[node_a] + levels[node_b]) / 2
        lines += [
            f"Va_{name} a_{name} 0 dc {middle + 0.005:.9g}",
            f"Vb_{name} b_{name} 0 dc {middle - 0.005:.9g}",
            f"X{name} a_{name} b_{name} code_t0n code_t0p code_t1n code_t1p code_t2n code_t2p code_vdd 0 "
            + " ".join(tokens[11:]),
        ]

    # First integrator's amplifier as a follower, for its input noise
    reference, bias = levels[AMPLIFIER[1]], levels[AMPLIFIER[2]]
    lines += [f"Vamp_in amp_in 0 dc {reference:.9g} ac 1", f"Vamp_bias amp_bias 0 dc {bias:.9g}",
              "Xamplifier code_vdd 0 amp_in amp_out amp_out amp_bias ota"]
    control += [f"noise v(amp_out) vamp_in {SWEEP}", "setplot previous",
                f"wrdata amplifier_{sign}.dat inoise_spectrum"]

    # Every device on the input, its other terminals held at their levels, for the input capacitance
    lines += [f"Vcin cin 0 dc {levels['in']:.9g} ac 1"]
    held = {}
    for index, (instance, nets, model, sizes) in enumerate(input_devices()):
        terminals = []
        for net in nets:
            if net == "in":
                terminals.append("cin")
            elif net == "0":
                terminals.append("0")
            else:
                if net not in held:
                    held[net] = f"held{len(held)}"
                    lines.append(f"Vheld{len(held) - 1} {held[net]} 0 dc {levels[net]:.9g}")
                terminals.append(held[net])
        lines.append(f"Xon_input{index} {' '.join(terminals)} {model} {' '.join(sizes)}")
    control += ["ac lin 1 100k 100k", "let value = abs(imag(i(vcin))) / (2 * pi * 100e3)",
                "echo \"input devices = $&value\"", "setplot const"]
    control += ["op"]
    for name, (path, instance, *_rest) in DEVICES.items():
        kind = instance_line(path, instance)[5]
        device = f"@m.x{name}.m{kind}"
        for quantity in ("gm", "cgg", "id"):
            control += [f"let value = {device}[{quantity}]", f"echo \"device {name} {quantity} = $&value\""]
    for name in RESISTORS:
        control += [f"let value = 0.01 / abs(i(va_{name}))", f"echo \"resistor {name} = $&value\""]
    control += [".endc"]
    return lines + control


def run(folder, header, netlist):
    """Run the channel and replica decks and return what the model needs from them."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(RUNNER.SPICEINIT.format(root=ROOT))
    names = prefixes(netlist)
    log = run_ngspice(folder, "channel", channel_deck(header, netlist, names))
    tau_code = int(printed(log, r"^tau_code = (\d+)\s*$", "tau code").group(1))
    codes = {"tau": tau_code}
    for sign in SIGNS:
        codes[sign] = int(printed(log, rf"^iadj_code_{sign} = (\d+)\s*$", f"Iadj code {sign}").group(1))

    blocks = {"codes": codes, "signs": {}, "wiring_in_f": wiring_on_input(netlist), "baseline": {}}
    for sign in SIGNS:
        levels = {}
        for node in nodes_to_probe(names):
            match = printed(log, rf"^op {sign} v\({re.escape(node)}\) = ({NUMBER})", f"level of {node}")
            levels[node] = float(match.group(1))
        # Key the levels by the names the device table uses
        keyed = {net: levels[resolve(net, names)] for entry in DEVICES.values() for net in entry[2:5]
                 if net and net != "0"}
        keyed.update({net: levels[net] for entry in RESISTORS.values() for net in entry[1:]})
        keyed.update({net: levels[resolve(net, names)] for _, nets, _, _ in input_devices()
                      for net in nets if net != "0"})
        keyed.update({net: levels[net] for net in AMPLIFIER[1:]})
        keyed.update({net: levels[resolve(net, names)] for group in GROUPS.values()
                      for net in [group["feed"]] + [sink[2] for sink in group["sinks"]]})
        keyed["vdd"] = levels["vdd"]
        replica = run_ngspice(folder, f"devices_{sign}", replica_deck(header, netlist, sign, keyed, tau_code))
        devices = {}
        for name in DEVICES:
            devices[name] = {quantity: float(printed(replica, rf"^device {name} {quantity} = ({NUMBER})",
                                                     f"{quantity} of {name}").group(1))
                             for quantity in ("gm", "cgg", "id")}
        resistors = {name: float(printed(replica, rf"^resistor {name} = ({NUMBER})", f"value of {name}").group(1))
                     for name in RESISTORS}
        on_input = float(printed(replica, rf"^input devices = ({NUMBER})", "input device capacitance").group(1))
        blocks["signs"][sign] = {"levels": keyed, "devices": devices, "resistors": resistors,
                                 "input_devices_f": on_input}
    for comdir, points in BASELINE_POINTS.items():
        blocks["baseline"][comdir] = [
            (leakage, float(printed(log, rf"^baseline comdir {comdir} leakage {re.escape(leakage)} = ({NUMBER})",
                                    f"baseline at {leakage}").group(1)))
            for leakage in points]
    return blocks
