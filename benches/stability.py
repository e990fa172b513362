"""Loop-gain stability of the channel's feedback amplifiers."""

# Each loop is broken inside a copy of the cells by moving one device terminal onto a new net, with a
# zero-volt source across the cut and a current source into its driving side (Middlebrook's double
# injection). Every break stays in at once: with both sources at zero AC the channel is unchanged.
# ngspice solves the operating point again before each AC run, and that needs gmin stepping here,
# so each control state is solved once on its own (a failed solve stops the bench early) and its
# AC runs start from it as nodesets.
# The channel runs at the production trim's codes, from a trim deck run first in the same folder:
# tau_code throughout, and the Iadj code of the leakage sign that comdir serves.

import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402
from run import SPICEINIT, BenchError, environment, run_ngspice  # noqa: E402

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
EXTRA_FATAL = ["aborted", "iteration limit", "Timestep too small", "singular matrix"]
SWEEP = "dec 100 1 10g"
CDETS = ("5p", "20p", "30p")
GROUPS = {"csa": "csa", "fcs": "fcs", "fol": "fcs", "folp": "fcs", "buf": "buffer"}

# Top-level nets of the bench instance
TOP_NODES = {"xbench": ["vdd", "en", "hold", "fast", "boost", "in", "out"]}


class Subckt:
    def __init__(self, name, ports, start):
        self.name = name
        self.ports = ports
        self.start = start
        self.lines = []


def logical_lines(path, seen=()):
    """Lines of a netlist file with includes inlined, continuations joined and comments dropped."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for raw in path.read_text().splitlines():
        line = re.sub(r"(^|\s)[$;].*$", "", raw).rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + stripped[1:].strip()
            continue
        if stripped.lower().startswith(".include"):
            name = stripped.split(None, 1)[1].strip().strip("'\"")
            lines += logical_lines(resolve_include(name, path.parent), seen + (path,))
            continue
        lines.append(stripped)
    return lines


def resolve_include(name, folder):
    for candidate in (Path(name), ROOT / name, folder / name):
        if candidate.is_file():
            return candidate.resolve()
    raise BenchError(f"cannot find included file {name}")


def parse_subckts(lines):
    """Subcircuit definitions by lower-case name; nested definitions are not used in this project."""
    subckts, current = {}, None
    for index, line in enumerate(lines):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = Subckt(tokens[1].lower(), [port.lower() for port in ports], index)
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f".ends without .subckt: {line}")
            if current.name in subckts:
                raise BenchError(f"subckt {current.name} is defined twice")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(index)
    return subckts


def instance(line):
    """Name, nodes and subcircuit of an X line."""
    tokens = line.split()
    positional = [token for token in tokens[1:] if "=" not in token]
    return tokens[0].lower(), [node.lower() for node in positional[:-1]], positional[-1].lower()


def drop_repeats(lines):
    """Drop a subcircuit definition that repeats an earlier one word for word."""
    kept, blocks, block = [], set(), None
    for line in lines:
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            block = [line]
        elif block is not None:
            block.append(line)
            if keyword == ".ends":
                key = "\n".join(block)
                if key not in blocks:
                    blocks.add(key)
                    kept += block
                block = None
        else:
            kept.append(line)
    return kept


def drop_defined(lines, names):
    """Drop the subcircuits named in names, which the cells define, as signoff and ngspice do."""
    kept, dropping = [], False
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1].lower() in names:
            dropping = True
        elif not dropping:
            kept.append(line)
        elif tokens[0].lower() == ".ends":
            dropping = False
    return kept


class Netlist:
    def __init__(self, cells, bench):
        cells = drop_repeats(cells)
        # The harness includes the schematics of blocks that a configuration may not list
        bench = drop_defined(bench, {line.split()[1].lower() for line in cells if line.split()[0].lower() == ".subckt"})
        self.lines = list(cells) + list(bench)
        self.cells = len(cells)
        self.subckts = parse_subckts(self.lines)
        self.added = {}

    def children(self, subckt):
        """Project subcircuit instances and kit devices inside a subcircuit."""
        for index in self.subckts[subckt].lines:
            line = self.lines[index]
            if line[0].lower() == "x":
                name, nodes, model = instance(line)
                yield index, name, nodes, model

    def paths_to(self, target, top="harness", prefix=()):
        """Every instance path from the top subcircuit down to instances of target."""
        found = []
        for _, name, nodes, model in self.children(top):
            if model == target:
                found.append(prefix + ((name, model),))
            elif model in self.subckts:
                found += self.paths_to(target, model, prefix + ((name, model),))
        return found

    def single_path(self, target):
        paths = self.paths_to(target)
        if len(paths) != 1:
            raise BenchError(f"subckt {target} is instanced {len(paths)} times in the channel, expected once")
        return paths[0]

    def gates_on(self, subckt, net, path):
        """MOS gates on a net of a subcircuit, followed down the hierarchy: (path, subckt, line index)."""
        found = []
        for index, name, nodes, model in self.children(subckt):
            if MOS.match(model):
                if len(nodes) == 4 and nodes[1] == net:
                    found.append((path, subckt, index))
            elif model in self.subckts:
                inner = self.subckts[model]
                if len(nodes) != len(inner.ports):
                    raise BenchError(f"{name} in {subckt} has {len(nodes)} nodes, {model} has {len(inner.ports)} ports")
                for node, port in zip(nodes, inner.ports):
                    if node == net:
                        found += self.gates_on(model, port, path + ((name, model),))
        return found

    def node_name(self, path, net, ground=False):
        """ngspice's name for a net inside the instance path, resolved up through the ports.

        Ground stops a loop break; with ground set it resolves to "0" instead.
        """
        path = list(path)
        while path and net in self.subckts[path[-1][1]].ports:
            child_name, child_model = path.pop()
            parent = path[-1][1] if path else None
            port_index = self.subckts[child_model].ports.index(net)
            if parent is None:
                return TOP_NODES[child_name][port_index]
            for _, name, nodes, _ in self.children(parent):
                if name == child_name:
                    net = nodes[port_index]
                    break
        if net in ("0", "gnd"):
            if ground:
                return "0"
            raise BenchError("a loop break lands on ground")
        return ".".join([name for name, _ in path] + [net])

    def check_single_use(self, subckt):
        if subckt == "harness":
            return
        self.single_path(subckt)

    def cut(self, loop, path, subckt, index, terminal, side):
        """Move one terminal of the device on line index onto the loop's new net and add the injection.

        side is 'load' when the device receives the loop signal through that terminal (a gate) and
        'drive' when it drives the net (an amplifier output).
        """
        self.check_single_use(subckt)
        if self.subckts[subckt].start >= self.cells:
            raise BenchError(f"the {loop} break lands in {subckt}, which is not one of the cells")
        tokens = self.lines[index].split()
        original = tokens[terminal].lower()
        cut_net = f"stab_{loop}"
        tokens[terminal] = cut_net
        self.lines[index] = " ".join(tokens)
        if loop in self.added:
            if self.added[loop]["subckt"] != subckt or self.added[loop]["original"] != original:
                raise BenchError(f"the {loop} break spans more than one subckt or net")
            return
        load, drive = (cut_net, original) if side == "load" else (original, cut_net)
        self.added[loop] = {
            "subckt": subckt, "original": original,
            "lines": [f"Vstab_{loop} {load} {drive} dc 0 ac 0", f"Istab_{loop} 0 {drive} dc 0 ac 0"],
            "source": ".".join(["v"] + [name for name, _ in path] + [f"vstab_{loop}"]),
            "current": ".".join(["i"] + [name for name, _ in path] + [f"istab_{loop}"]),
            "load": self.node_name(path, load),
            "drive": self.node_name(path, drive),
        }

    def text(self):
        """Cells and harness with the injection sources placed before each broken subcircuit's .ends."""
        extra = {}
        for loop in self.added.values():
            extra.setdefault(loop["subckt"], []).extend(loop["lines"])
        out, current = [], None
        for line in self.lines:
            tokens = line.split()
            if tokens[0].lower() == ".subckt":
                current = tokens[1].lower()
            if tokens[0].lower() == ".ends":
                out += extra.get(current, [])
                current = None
            out.append(line)
        return "\n".join(out) + "\n"


def port(netlist, subckt, name):
    ports = netlist.subckts[subckt].ports
    if name not in ports:
        raise BenchError(f"subckt {subckt} has no port {name}")
    return name


def cut_gates(netlist, loop, subckt, port_name, path):
    """Cut every MOS gate on one port of a subckt onto the load side of the loop's break."""
    gates = netlist.gates_on(subckt, port(netlist, subckt, port_name), path)
    if not gates:
        raise BenchError(f"{loop} break: no MOS gate on the {subckt}'s {port_name}")
    for gate_path, owner, index in gates:
        netlist.cut(loop, gate_path, owner, index, 2, "load")


def ota_outputs(output):
    """Each OTA instance of the shaper's schematic with its output net, in order."""
    found = []
    for line in logical_lines(ROOT / "analog" / "shaper.spice"):
        tokens = line.split()
        if tokens[0].lower().startswith("xota") and tokens[-1].lower() == "ota":
            found.append((tokens[0].lower(), tokens[1 + output].lower()))
    if len(found) != 4:
        raise BenchError(f"shaper break: {len(found)} ota instances in analog/shaper.spice, expected 4")
    return found


def cut_terminals(netlist, loop, path, subckt, prefix, net):
    """Move every terminal on net of the devices whose names start with prefix onto the drive side."""
    moved = 0
    for index in list(netlist.subckts[subckt].lines):
        tokens = netlist.lines[index].split()
        if not tokens[0].lower().startswith(prefix):
            continue
        for terminal, token in enumerate(tokens[1:], 1):
            if "=" in token:
                break
            if token.lower() == net:
                netlist.cut(loop, path, subckt, index, terminal, "drive")
                tokens = netlist.lines[index].split()
                moved += 1
    if moved == 0:
        raise BenchError(f"{loop} break: no device named {prefix}* on {net} in {subckt}")


def make_breaks(netlist):
    """Cut the CSA, FCS, follower, integrator and buffer loops; returns the loop names in order."""
    for name in ("harness", "core", "shaper", "buffer", "ota"):
        if name not in netlist.subckts:
            raise BenchError(f"subckt {name} not found in the netlist")

    # Cut the CSA at its input gates and the FCS at its csa_out sensing gates
    core_path = (("xbench", "harness"),) + netlist.single_path("core")
    cut_gates(netlist, "csa", "core", "in", core_path)
    cut_gates(netlist, "fcs", "core", "csa_out", core_path)

    # Cut each FCS follower loop at the follower's gate
    # On the core's ports y and yp the followers XMF and XMFP hold the only gates, in the schematic
    # and in the flat extracted core alike.
    cut_gates(netlist, "fol", "core", "y", core_path)
    cut_gates(netlist, "folp", "core", "yp", core_path)

    # Cut each integrator at its OTA output
    shaper_path = (("xbench", "harness"),) + netlist.single_path("shaper")
    output = netlist.subckts["ota"].ports.index(port(netlist, "ota", "out"))
    otas = [index for index, _, _, model in netlist.children("shaper") if model == "ota"]
    loops = ["csa", "fcs", "fol", "folp"]
    if otas:
        if len(otas) != 4:
            raise BenchError(f"shaper break: {len(otas)} ota instances directly in shaper, expected 4")
        for number, index in enumerate(otas, 1):
            netlist.cut(f"int{number}", shaper_path, "shaper", index, 1 + output, "drive")
            loops.append(f"int{number}")
    else:
        # The drawn shaper is one flat subckt: move each OTA's own devices off its output net
        for number, (name, net) in enumerate(ota_outputs(output), 1):
            cut_terminals(netlist, f"int{number}", shaper_path, "shaper", f"{name}_", net)
            loops.append(f"int{number}")

    # Cut the buffer at its feedback gate
    buffer_path = (("xbench", "harness"),) + netlist.single_path("buffer")
    cut_gates(netlist, "buf", "buffer", "out", buffer_path)
    loops.append("buf")
    return loops


def loop_gain(v_drive, v_load, i_branch):
    """True loop gain from Middlebrook's double injection.

    v_drive and v_load are the two sides of the cut in the voltage run (source + at the load side,
    - at the drive side); i_branch is that source's branch current in the current run, with 1 A
    injected into the drive side.
    """
    t_voltage = -np.asarray(v_drive) / np.asarray(v_load)
    i_branch = np.asarray(i_branch)
    t_current = (1 + i_branch) / (-i_branch)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def margins(frequency, gain):
    """Unity crossings of a loop gain: (frequency, phase margin in degrees) for each."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    crossings = []
    for k in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        x = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        at = frequency[k] * (frequency[k + 1] / frequency[k]) ** x
        crossings.append((at, 180 + phase[k] + x * (phase[k + 1] - phase[k])))
    return crossings


def read_wrdata(path, count):
    """Frequency and complex vectors from a single-scale wrdata file."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 1 + 2 * count:
        raise BenchError(f"{path.name}: {data.shape[1]} columns, expected {1 + 2 * count}")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def cases(iadj_pos, iadj_neg):
    """Control states, each with the loops measured at it: (label, loop, cdet, figure).

    Each state runs the FCS reset loop and the follower loop of the half that comdir selects. The
    other half's follower is clamped off and has no loop gain.
    """
    states = []
    for comdir, sign in ((0, ""), (1, "-")):
        half = ("pull", "fol") if comdir == 0 else ("push", "folp")
        # The push half also runs at zero leakage, on the I0 floor sink alone, its smallest current.
        for ileak in ("1n", "0.1n") + (("0",) if comdir else ()):
            for boost in (0, 1):
                leak = sign + ileak if ileak != "0" else "0"
                state = {"hold": 0, "fast": 0, "boost": boost, "comdir": comdir, "ileak": leak,
                         "iadj": iadj_neg if comdir else iadj_pos}
                where = f"comdir={comdir} ileak={leak} boost={boost}"
                measurements = [(f"fcs {where}", "fcs", "20p", f"fcs_{half[0]}"),
                                (f"follower {where}", half[1], "20p", f"follower_{half[0]}")]
                if (ileak, boost) == ("1n", 0):
                    measurements = [(f"csa hold=0 fast=0 comdir={comdir} cdet={c}", "csa", c, f"csa_{half[0]}")
                                    for c in CDETS] + measurements
                if (comdir, ileak, boost) == (0, "1n", 0):
                    measurements += [(f"shaper int={k}", f"int{k}", "20p", f"int{k}") for k in range(1, 5)]
                    measurements += [("buffer cload=5p", "buf", "20p", "buf")]
                states.append((state, measurements))
    for fast in (0, 1):
        states.append(({"hold": 1, "fast": fast, "boost": 0, "comdir": 0, "ileak": "1n", "iadj": iadj_pos},
                       [(f"csa hold=1 fast={fast} comdir=0 cdet={c}", "csa", c, "csa_hold") for c in CDETS]))
    return states


# Devices of the active FCS half that need headroom, by their name in the FCS bias cell, and whether
# each carries current only while boosted. The Iadj source on y or yp shares its drain and rail with
# the mirror output XM3 or XM3P, so its drop is theirs as well.
HEADROOM = {
    0: [("XM3 and XMNA1", "XMNA1", 0), ("XMNA9", "XMNA9", 1), ("XMNB", "XMNB", 1)],
    1: [("XM3P and XMPA1", "XMPA1", 0), ("XMI0B", "XMI0B", 1)],
}
HEADROOM_MIN = 0.1


def device_nodes(netlist, subckt, device):
    """Drain and source nets of a named MOS in a subckt."""
    for index in netlist.subckts[subckt].lines:
        tokens = netlist.lines[index].split()
        if tokens[0].lower() == device.lower():
            _, nodes, model = instance(netlist.lines[index])
            if not MOS.match(model) or len(nodes) != 4:
                raise BenchError(f"{device} in {subckt} is not a MOS")
            return nodes[0], nodes[2]
    raise BenchError(f"no device {device} in subckt {subckt}")


def read_operating_point(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*([\w.]+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise BenchError(f"{path.name}: no node voltages")
    return values


def headroom(netlist, state, values):
    """Drain-source drop of each device that the state's active half runs: (label, volts)."""
    # The drawn core bias cell is one flat subckt, where the FCS bias devices carry xfcsb_ before their names
    if netlist.paths_to("fcs_bias"):
        subckt, prefix = "fcs_bias", ""
    else:
        subckt, prefix = "corebias", "xfcsb_"
    path = (("xbench", "harness"),) + netlist.single_path(subckt)
    drops = []
    for label, device, boosted in HEADROOM[state["comdir"]]:
        if boosted and not state["boost"]:
            continue
        volts = []
        for net in device_nodes(netlist, subckt, prefix + device):
            name = netlist.node_name(path, net, ground=True)
            if name != "0" and name not in values:
                raise BenchError(f"the operating point has no node {name}")
            volts.append(values.get(name, 0.0))
        drops.append((label, abs(volts[0] - volts[1])))
    return drops


def preamble(header, cells, tau, iadj):
    return ["stability: loop gains of the channel", f".include {header}", f".include {cells}",
            ".csparam supply={vdd}", ".option itl1=1000", "",
            "* Awake channel with static controls",
            "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Vhold hold 0 0", "Vfast fast 0 0", "Vboost boost 0 0",
            f"Xbench vdd en hold fast boost in out harness ileak=1n comdir=0 iadj={iadj} tau={tau} cdet=20p"]


def set_state(state):
    lines = [f"alter v{name} dc={'$&supply' if state[name] else 0}" for name in ("hold", "fast", "boost")]
    lines.append(f"alter v.xbench.vcomdir dc={'$&supply' if state['comdir'] else 0}")
    lines.append(f"alter i.xbench.xdetector.ileak dc={state['ileak']}")
    return lines


def operating_point(header, cells, tau, state, number):
    """A deck that prints every node of one state's operating point."""
    return preamble(header, cells, tau, state["iadj"]) + [".control"] + set_state(state) + [
        "op", f"print all > stab_op_{number}.txt", ".endc"]


def nodesets(path):
    """Nodeset lines from a printed operating point, so that each AC run converges without gmin stepping."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*([\w.]+)\s*=\s*(\S+)\s*$", line)
        if match and "#" not in match.group(1):
            lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not lines:
        raise BenchError(f"{path.name}: no node voltages")
    return lines


def ac_deck(header, cells, tau, netlist, state, measurements, seeds, runs):
    """One state's deck: each loop's voltage and current injections after the nodesets."""
    lines = preamble(header, cells, tau, state["iadj"]) + seeds + [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += set_state(state)
    for label, loop, cdet, figure in measurements:
        added = netlist.added[loop]
        stem = f"stab_{len(runs):02d}"
        lines += ["", f"* Inject into the {loop} loop",
                  f"alter c.xbench.xdetector.cdet {cdet}",
                  f"alter {added['source']} acmag=1", f"ac {SWEEP}",
                  f"wrdata {stem}_v.dat v({added['drive']}) v({added['load']})", "destroy all",
                  f"alter {added['source']} acmag=0", f"alter {added['current']} acmag=1", f"ac {SWEEP}",
                  f"wrdata {stem}_i.dat {added['source']}#branch", "destroy all",
                  f"alter {added['current']} acmag=0"]
        runs.append((label, loop, stem, figure))
    return lines + [".endc"]


def simulate(folder, name, lines):
    log = run_ngspice(folder, name, lines)
    for marker in EXTRA_FATAL:
        if marker in log:
            raise BenchError(f"{name}.sp: '{marker}' in {folder / name}.log")


def engineering(frequency):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:.3g} {unit}"
    return f"{frequency:.3g} Hz"


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    cells = environment("SIGNOFF_NETLIST")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    for old in folder.glob("stab_*.dat"):
        old.unlink()

    # Trim the channel as production would
    run.main("trim")
    tau, iadj_pos, _ = run.read_codes(folder, "pos")
    _, iadj_neg, _ = run.read_codes(folder, "neg")

    # Break every loop in one copy of the cells and the harness, so that every run sees the same circuit
    netlist = Netlist(logical_lines(cells), logical_lines(ROOT / "benches" / "harness.spice"))
    loops = make_breaks(netlist)
    broken = folder / "stability_cells.spice"
    broken.write_text("* channel with loop breaks\n" + netlist.text())
    for loop in loops:
        added = netlist.added[loop]
        print(f"break {loop}: in subckt {added['subckt']}, net {added['original']}, "
              f"load {added['load']}, drive {added['drive']}")

    # Solve every state, then run its injections from its own operating point
    states = cases(iadj_pos, iadj_neg)
    for old in folder.glob("stab_op_*.txt"):
        old.unlink()
    runs, least = [], np.inf
    for number, (state, measurements) in enumerate(states):
        simulate(folder, f"stability_op_{number}", operating_point(header, broken, tau, state, number))
        seeds = nodesets(folder / f"stab_op_{number}.txt")

        # Check the active FCS half's headroom
        if not state["hold"]:
            drops = headroom(netlist, state, read_operating_point(folder / f"stab_op_{number}.txt"))
            where = f"comdir={state['comdir']} ileak={state['ileak']} boost={state['boost']}"
            listed = ", ".join(f"{label} {volts:.3f} V" for label, volts in drops)
            short = [label for label, volts in drops if volts < HEADROOM_MIN]
            flag = f" (under {HEADROOM_MIN} V: {', '.join(short)})" if short else ""
            print(f"headroom {where}: {listed}{flag}")
            least = min([least] + [volts for _, volts in drops])
        simulate(folder, f"stability_{number}", ac_deck(header, broken, tau, netlist, state, measurements, seeds, runs))

    # Reduce each loop to its worst crossing
    worst, loop_worst, crossover = {}, {}, {}
    for label, loop, stem, figure in runs:
        frequency, (v_drive, v_load) = read_wrdata(folder / f"{stem}_v.dat", 2)
        frequency_i, (i_branch,) = read_wrdata(folder / f"{stem}_i.dat", 1)
        if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i):
            raise BenchError(f"{stem}: voltage and current runs have different sweeps")
        gain = loop_gain(v_drive, v_load, i_branch)
        if not np.all(np.isfinite(gain)) or np.any(gain == 0):
            raise BenchError(f"case {label}: the loop gain is not finite everywhere")
        crossings = margins(frequency, gain)
        if not crossings:
            raise BenchError(f"case {label}: the loop gain has no unity crossing")
        at, margin = min(crossings, key=lambda crossing: crossing[1])
        extra = f" ({len(crossings)} crossings)" if len(crossings) > 1 else ""
        print(f"case {label}: {margin:.1f} deg at {engineering(at)}{extra}")
        if loop == "fcs":
            crossover[label] = at
        group = "shaper" if loop.startswith("int") else GROUPS[loop]
        worst[group] = min(worst.get(group, np.inf), margin)
        loop_worst[figure] = min(loop_worst.get(figure, np.inf), margin)

    # Print each reset loop's crossover, each loop's worst margin, then each block's
    for label, at in crossover.items():
        fields = dict(field.split("=") for field in label.split()[1:])
        half = "push" if fields["comdir"] == "1" else "pull"
        leak = fields["ileak"].lstrip("-").replace(".", "p")
        mode = "boost" if fields["boost"] == "1" else "nominal"
        print(f"fcs_{half}_{leak}_{mode}_khz = {at / 1e3:.4g}")
    for figure, margin in loop_worst.items():
        print(f"{figure}_pm_deg = {margin:.2f}")
    for group in ("csa", "fcs", "shaper", "buffer"):
        print(f"{group}_pm_deg = {worst[group]:.2f}")
    print(f"fcs_headroom_v = {least:.4f}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
        sys.exit(status)
    except BenchError as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
