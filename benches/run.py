"""Run a bench deck on the netlist and models that signoff hands to a command bench."""

# ngspice can run only one analysis in a deck that holds d_cosim, so for a deck that includes the
# sequencer the awake level of `in`, which the detector's shot-noise capacitor must start from, is
# found in a first run with the sequencer replaced by static awake controls.
# For the same reason such a deck cannot run the production trim itself. The trim bench runs it in a
# deck of its own and leaves the codes in its run folder, and a later bench of the same command reads
# them there with --codes. Both decks draw the same mismatch sample from the header's seed, and the
# runner checks that they did.

import argparse
import os
import resource
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""
FATAL = [
    "Unable to open",
    "mismatched XSPICE/co-simulator",
    "can not be reused",
    "Simulation interrupted due to error",
    "Transient op finished",
    "Error:",
    "ERROR",
]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRIM_INCLUDE = ".include benches/trim.inc"
CODES_FILE = "trim_codes.txt"
CODE_NAMES = ("tau_code", "iadj_code_pos", "iadj_code_neg", "trim_failures")
SEQUENCER_LINK = "sequencer.vvp"


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def split_deck(text):
    """Title, netlist body and control block of a deck."""
    lines = text.splitlines()
    title, rest = lines[0], lines[1:]
    body, control, inside = [], [], False
    for line in rest:
        lowered = line.strip().lower()
        if lowered == ".control":
            inside = True
        if lowered == ".end":
            continue
        (control if inside else body).append(line)
    if not control or control[-1].strip().lower() != ".endc":
        raise BenchError("deck has no .control ... .endc block")
    return title, body, control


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
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}; see {log}")
    for marker in FATAL:
        for path, content in ((log, text), (notes, notes.read_text(errors="replace"))):
            if marker in content:
                raise BenchError(f"{deck.name}: '{marker}' in {path}")
    return text


def set_parameters(lines, settings):
    """Replace `name=value` on the deck's .param lines, one setting at a time."""
    lines = list(lines)
    for setting in settings:
        name, _, value = setting.partition("=")
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}=\S+")
        hits = [index for index, line in enumerate(lines)
                if line.lower().startswith(".param") and pattern.search(line)]
        if len(hits) != 1:
            raise BenchError(f"parameter {name} is on {len(hits)} .param lines, expected one")
        lines[hits[0]] = pattern.sub(f"{name}={value}", lines[hits[0]])
    return lines


def trimmed_codes(log, name):
    """Codes and failed searches that benches/trim.inc printed into a log; a missing line fails the bench."""
    for line in re.findall(r"^iadj trim failed: .*$", log, re.MULTILINE):
        print(line)
    codes = {}
    for code in CODE_NAMES:
        match = re.search(rf"^{code} = (\d+)\s*$", log, re.MULTILINE)
        if not match:
            raise BenchError(f"{name}.log: the trim printed no {code}")
        codes[code] = int(match.group(1))
    return codes


def mismatch_draws(log):
    return set(re.findall(r"^mismatch draw: (.+)$", log, re.MULTILINE))


def read_codes(folder, sign):
    """Codes of the trim bench run earlier in this folder, for the leakage sign pos or neg."""
    path = folder / CODES_FILE
    if not path.is_file():
        raise BenchError(f"{path} is missing; run python3 benches/run.py trim first in the same command")
    values = dict(line.split(" = ", 1) for line in path.read_text().splitlines() if " = " in line)
    for code in CODE_NAMES + ("mismatch_draw",):
        if code not in values:
            raise BenchError(f"{path.name} holds no {code}")
    return int(values["tau_code"]), int(values[f"iadj_code_{sign}"]), values["mismatch_draw"]


def operating_levels(folder, name, preamble, body, controls, settings):
    """v(in) and v(out) at the operating point with static controls from benches/CONTROLS.spice."""
    static = [line.replace("benches/sequencer.spice", f"benches/{controls}.spice") for line in body]
    static = set_parameters(static, settings)
    log = run_ngspice(folder, name, preamble + [".param vawake=0 vsleep=0"] + static + [
        ".control", "op", "print v(in) v(out)", ".endc"])
    levels = {}
    for probe in ("in", "out"):
        match = re.search(rf"^v\({probe}\)\s*=\s*({NUMBER})", log, re.MULTILINE)
        if not match:
            raise BenchError(f"{name}.log: no v({probe})")
        levels[probe] = float(match.group(1))
    return levels


def inner_prefix(netlist, cell, instance, subckt):
    """ngspice's prefix for a net or device inside instance of cell, on the schematic or the flat
    extracted cell. A configuration that does not list the cell takes its schematic from the harness."""
    text = Path(netlist).read_text(errors="replace")
    schematic = f"xbench.xchannel.x{cell}.{instance}."
    if re.search(rf"^\.subckt\s+{subckt}\s", text, re.MULTILINE | re.IGNORECASE):
        return schematic
    if re.search(rf"\b{instance}_\w", text, re.IGNORECASE):
        return f"xbench.xchannel.x{cell}.{instance}_"
    if not re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
        return schematic
    raise BenchError(f"{netlist}: a {cell} with neither a {subckt} subckt nor flat {instance}_ names")


def fcs_prefix(netlist):
    return inner_prefix(netlist, "core", "xfcs", "fcs")


def corebias_prefix(netlist):
    return inner_prefix(netlist, "corebias", "xcsab", "csa_bias")


def with_sequencer(body, folder, vvp):
    """The deck's lines with benches/sequencer.spice inlined, its d_cosim reading VVP through a link in FOLDER.

    ngspice lowercases the sim_args path, so the model names the link by its bare file name, which
    ngspice opens from the run folder (its working directory) wherever that folder lies.
    """
    vvp = Path(vvp)
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing; run make rtl")
    link = folder / SEQUENCER_LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp.resolve())
    model = (ROOT / "benches" / "sequencer.spice").read_text()
    if "$SEQUENCER" not in model:
        raise BenchError("benches/sequencer.spice names no $SEQUENCER path")
    lines = []
    for line in body:
        if line.strip().lower() == ".include benches/sequencer.spice":
            lines += model.replace("$SEQUENCER", SEQUENCER_LINK).splitlines()
        else:
            lines.append(line)
    return lines


def main(bench, tag="", settings=(), codes=""):
    """Run benches/BENCH.sp, after an awake operating-point pass where it includes the sequencer.

    TAG replaces $TAG in the deck (to name its output files), and each NAME=VALUE of settings
    replaces that parameter's value (prefixed awake:, in the awake pass alone). CODES (pos or neg)
    sets tau and iadj to the trim bench's codes for that leakage sign, or tau alone where the settings
    name iadj. $FCS/ and $CSA/ in the deck name the nets and devices inside the core's fcs and csa
    instances, and so do the schematic's paths (xbench.xchannel.xcore.xfcs.), which the finger merge
    keeps on the extracted core.
    """
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))

    text = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$TAG", tag)
    if any(token in text for token in ("$FCS/", "$CSA/", "xbench.xchannel.xcore.")):
        prefix = fcs_prefix(netlist)
        for cell in ("fcs", "csa"):
            flat = prefix.replace("xfcs", f"x{cell}")
            text = text.replace(f"${cell.upper()}/", flat).replace(f"xbench.xchannel.xcore.x{cell}.", flat)
    if "xbench.xchannel.xcorebias." in text:
        prefix = corebias_prefix(netlist)
        for cell in ("xcsab", "xfcsb"):
            text = text.replace(f"xbench.xchannel.xcorebias.{cell}.", prefix.replace("xcsab", cell))
    title, body, control = split_deck(text)
    name = f"{bench}_{tag}" if tag else bench
    suffix = f"_{tag}" if tag else ""
    draw = None
    if codes:
        tau, iadj, draw = read_codes(folder, codes)
        # An iadj setting given beside --codes holds the Iadj code there (the DR11 runs at its ends).
        fixed = [setting for setting in settings if setting.startswith("iadj=")]
        if fixed:
            iadj = int(fixed[-1].split("=", 1)[1])
        settings = [setting for setting in settings if not setting.startswith("iadj=")] + [f"tau={tau}", f"iadj={iadj}"]
        print(f"tau_code{suffix} = {tau}")
        print(f"iadj_code{suffix} = {iadj}")
    awake_settings = [setting[len("awake:"):] for setting in settings if setting.startswith("awake:")]
    body = set_parameters(body, [setting for setting in settings if not setting.startswith("awake:")])
    temperature = float(environment("SIGNOFF_TEMP"))
    preamble = [title, f".include {header}", f".include {netlist}", f".param corner_temp={temperature:g}"]

    if not any(line.strip().lower() == ".include benches/sequencer.spice" for line in body):
        trimmed = any(line.strip().lower() == TRIM_INCLUDE for line in control)
        if bench == "trim":
            (folder / CODES_FILE).unlink(missing_ok=True)
        log = run_ngspice(folder, name, preamble + body + control)
        if trimmed:
            found = trimmed_codes(log, name)
            for code, value in found.items():
                print(f"{code} = {value}")
            draws = mismatch_draws(log)
            if len(draws) != 1:
                raise BenchError(f"{name}.log: {len(draws)} different mismatch draws in the trim steps")
            if bench == "trim":
                lines = [f"{code} = {value}" for code, value in found.items()] + [f"mismatch_draw = {draws.pop()}"]
                (folder / CODES_FILE).write_text("\n".join(lines) + "\n")
        return 0

    # Find the awake level, and where a deck asks for it the long-sleep level, with static controls
    levels = operating_levels(folder, f"{name}_awake", preamble, body, "awake", awake_settings)
    lines = [f"awake_in{suffix}_v = {levels['in']:.9g}", f"awake_out{suffix}_v = {levels['out']:.9g}"]
    parameters = [f".param vawake={levels['in']:.9g}"]
    if any("{vsleep}" in line for line in body):
        asleep = operating_levels(folder, f"{name}_asleep", preamble, body, "asleep", [])
        lines.append(f"asleep_in{suffix}_v = {asleep['in']:.9g}")
        parameters.append(f".param vsleep={asleep['in']:.9g}")
    (folder / f"{name}_awake.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    # Wake with the sequencer
    wake_body = with_sequencer(body, folder, ROOT / "build" / "rtl" / "sequencer.vvp")
    log = run_ngspice(folder, name, preamble + parameters + wake_body + control)
    if draw is not None and mismatch_draws(log) != {draw}:
        raise BenchError(f"{name}.log: mismatch draw {sorted(mismatch_draws(log))} differs from the trim's {draw}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 benches/run.py")
    parser.add_argument("bench")
    parser.add_argument("--tag", default="")
    parser.add_argument("--codes", choices=("pos", "neg"), default="",
                        help="run at the codes of the trim bench for this leakage sign")
    parser.add_argument("settings", nargs="*", metavar="NAME=VALUE")
    arguments = parser.parse_intermixed_args()
    try:
        status = main(arguments.bench, arguments.tag, arguments.settings, arguments.codes)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        label = f"{arguments.bench}_{arguments.tag}" if arguments.tag else arguments.bench
        print(f"cpu_{label}_s = {used.ru_utime + used.ru_stime:.1f}")
        sys.exit(status)
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        sys.exit(1)
