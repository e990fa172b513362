"""Merge the fingers of an extracted block."""

# Magic writes every finger of a MOS array as its own device, 936 of them in the core, and the
# channel benches then run four to five times slower than on the schematic. Fingers that share
# gate, bulk, length and the same pair of diffusion nets become one device with nf fingers and
# the summed width and junctions, where the schematic has exactly one device on those nets. Matched
# units that the schematic draws as separate instances (M2, I0, C2) stay separate, so each keeps its
# own mismatch draw. Every parasitic capacitor and every other device is kept.
#
# Each device takes the name of its schematic instance, with the path below the core flattened as
# Magic flattens nets (xcsa_xmin for XMIN in XCSA), so probes and noise share lists read the same on
# the extraction. Matched units are named in the schematic's order, which is free because they are
# alike. Shorted dummies, which the schematic does not hold, keep Magic's names.

import re
import sys
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
RESISTOR = re.compile(r"^(sky130_fd_pr__res_\w+?)(?:_\d+p\d+)?$", re.IGNORECASE)
MIM = re.compile(r"^sky130_fd_pr__cap_mim_\w+$", re.IGNORECASE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", text.strip().lower())
    if not match:
        raise SystemExit(f"fingers: cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def signature(model, drain, gate, source, bulk, length):
    return (model.lower(), gate.lower(), bulk.lower(), frozenset((drain.lower(), source.lower())),
            round(length, 6))


def passive_signature(tokens, net=str.lower):
    """Signature of a resistor (both ends and body) or a MIM (top plate first and size), or None."""
    if len(tokens) > 4 and RESISTOR.match(tokens[4]):
        return ("res", RESISTOR.match(tokens[4]).group(1).lower(), frozenset((net(tokens[1]), net(tokens[2]))),
                net(tokens[3]))
    if len(tokens) > 3 and MIM.match(tokens[3]):
        params = dict(token.lower().split("=", 1) for token in tokens[4:] if "=" in token)
        return ("mim", tokens[3].lower(), net(tokens[1]), net(tokens[2]),
                round(number(params["w"]), 3), round(number(params["l"]), 3))
    return None


def schematic_devices(path, top):
    """Schematic devices of the top cell by signature, each with its instance names as seen flat."""
    text = []
    for name in [path] + re.findall(r"^\.include\s+(\S+)", Path(path).read_text(), re.MULTILINE):
        text += logical_lines(Path(name).read_text())
    subckts, current = {}, None
    for line in text:
        tokens = re.sub(r"\$.*$", "", line).split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            current = subckts.setdefault(tokens[1].lower(), {"ports": [t.lower() for t in tokens[2:]], "lines": []})
        elif tokens[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(tokens)
    if top not in subckts:
        raise SystemExit(f"fingers: no subckt {top} in {path}")
    devices = {}
    # The top cell's own devices, then those of the subcircuits it holds
    parts = [("", {}, subckts[top]["lines"])]
    for tokens in subckts[top]["lines"]:
        # The subcircuit's name is the last token that is not a parameter
        child = next((token.lower() for token in reversed(tokens) if "=" not in token), "")
        if child in subckts:
            mapping = dict(zip(subckts[child]["ports"], [t.lower() for t in tokens[1:-1]]))
            parts.append((tokens[0].lower() + "_", mapping, subckts[child]["lines"]))
    for prefix, mapping, lines in parts:
        net = lambda name: mapping.get(name.lower(), prefix + name.lower())
        for device in lines:
            if len(device) > 5 and MOS.match(device[5]):
                params = dict(token.lower().split("=", 1) for token in device[6:] if "=" in token)
                key = signature(device[5], net(device[1]), net(device[2]), net(device[3]), net(device[4]),
                                number(params["l"]))
            else:
                key = passive_signature(device, net)
                if key is None:
                    continue
            devices.setdefault(key, []).append(prefix + device[0].lower())
    return devices


def rename(lines, devices):
    """Give every extracted resistor and MIM, and every unmerged MOS unit, its schematic name."""
    found = {}
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("X"):
            continue
        if len(tokens) > 6 and MOS.match(tokens[5]):
            params = dict(token.lower().split("=", 1) for token in tokens[6:] if "=" in token)
            key = signature(tokens[5], *tokens[1:5], number(params["l"]))
        else:
            key = passive_signature(tokens)
        if key in devices:
            found.setdefault(key, []).append(index)
    lines = list(lines)
    for key, indices in found.items():
        names = devices[key]
        if len(indices) != len(names):
            continue
        for index, name in zip(indices, names):
            tokens = lines[index].split(None, 1)
            lines[index] = f"{name} {tokens[1]}"
    return lines


def merge(lines, devices):
    groups, order, kept = {}, [], []
    for line in lines:
        tokens = line.split()
        if len(tokens) < 6 or not tokens[0].upper().startswith("X") or not MOS.match(tokens[5]):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = tokens[1:6]
        params = {}
        for token in tokens[6:]:
            if "=" not in token:
                raise SystemExit(f"fingers: unexpected token {token!r} in {tokens[0]}")
            key, value = token.split("=", 1)
            params[key.lower()] = number(value)
        if "m" in params and params["m"] != 1:
            raise SystemExit(f"fingers: {tokens[0]} has m={params['m']:g}")
        key = signature(model, drain, gate, source, bulk, params["l"])
        if len(devices.get(key, ())) != 1:
            kept.append(line)
            continue
        if key not in groups:
            groups[key] = {"name": devices[key][0], "nets": (drain, gate, source, bulk), "model": model,
                           "l": params["l"], "nf": 0, **{name: 0.0 for name in SUMMED}}
            order.append(key)
            kept.append(key)
        group = groups[key]
        group["nf"] += int(round(params.get("nf", 1)))
        for name in SUMMED:
            group[name] += params.get(name, 0.0)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        values = " ".join(f"{name}={group[name]:.6g}" for name in SUMMED[1:])
        out.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {values} "
                   f"w={group['w']:.6g} l={group['l']:.6g} nf={group['nf']}")
    return out, len(order)


def lump(lines, smallest, ground="vss"):
    """Move every coupling capacitor under smallest farads to ground at both its ends, and give each
    net one capacitor to ground. Returns the lines and the number of couplings moved."""
    kept, to_ground, moved = [], {}, 0
    for line in lines:
        tokens = line.split()
        if len(tokens) != 4 or not tokens[0].upper().startswith("C"):
            kept.append(line)
            continue
        a, b, value = tokens[1].lower(), tokens[2].lower(), number(tokens[3])
        if ground in (a, b) or value < smallest:
            for net in (a, b):
                if net != ground:
                    to_ground[net] = to_ground.get(net, 0.0) + value
            moved += ground not in (a, b)
        else:
            kept.append(line)
    end = next((i for i in range(len(kept) - 1, -1, -1) if kept[i].lower().startswith(".ends")), len(kept))
    grounded = [f"Cg{index} {net} {ground} {value:.6g}" for index, (net, value) in enumerate(to_ground.items())]
    return kept[:end] + grounded + kept[end:], moved


def main():
    arguments = sys.argv[1:]
    smallest = None
    if len(arguments) == 5 and arguments[3] == "--lump":
        smallest = number(arguments[4])
        arguments = arguments[:3]
    if len(arguments) != 3:
        raise SystemExit("usage: fingers.py SCHEMATIC.spice EXTRACTED.spice MERGED.spice [--lump FARADS]")
    schematic, source, target = arguments[0], Path(arguments[1]), Path(arguments[2])
    if not source.is_file():
        raise SystemExit(f"fingers: {source} not found; run signoff extract first")
    lines = logical_lines(source.read_text())
    extracted = sum(1 for line in lines if len(line.split()) > 5 and MOS.match(line.split()[5])
                    and line.upper().startswith("X"))
    if extracted == 0:
        raise SystemExit(f"fingers: no MOS device in {source}")

    # Merge the fingers, then name the devices
    devices = schematic_devices(schematic, Path(schematic).stem)
    merged, count = merge(lines, devices)
    merged = rename(merged, devices)

    # Drop the dummies whose four terminals share one net, which carry no current and no charge
    inert = [line for line in merged if len(line.split()) > 5 and MOS.match(line.split()[5])
             and len({net.lower() for net in line.split()[1:5]}) == 1]
    merged = [line for line in merged if line not in inert]
    print(f"fingers: {len(inert)} dummies with all four terminals on one net dropped")
    header = f"* generated by layout/fingers.py from {source.name}: parallel fingers merged, schematic names"
    if smallest is not None:
        couplings = sum(1 for line in merged if len(line.split()) == 4 and line.upper().startswith("C"))
        merged, moved = lump(merged, smallest)
        header += f", couplings under {smallest:g} F to ground"
        print(f"fingers: {moved} of {couplings} capacitors under {smallest:g} F moved to ground, "
              f"{sum(1 for line in merged if line.upper().startswith('C'))} capacitors left")
    header += ", inert dummies dropped\n"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + "\n".join(merged) + "\n")

    # Report what was merged and what kept Magic's name
    left = sum(1 for line in merged if len(line.split()) > 5 and MOS.match(line.split()[5]))
    schematic_names = {name for names in devices.values() for name in names}
    unnamed = [line.split()[0] for line in merged if line.upper().startswith("X")
               and line.split()[0].lower() not in schematic_names]
    missing = schematic_names - {line.split()[0].lower() for line in merged if line.strip()}
    print(f"fingers: {extracted} MOS devices in {source}, {left} in {target} ({count} of them merged)")
    print(f"fingers: {len(schematic_names) - len(missing)} of {len(schematic_names)} schematic devices named, "
          f"{len(unnamed)} devices keep Magic's names ({' '.join(unnamed)})")


if __name__ == "__main__":
    main()
