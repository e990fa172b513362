"""Capacitance between two nets of an extracted netlist."""

import re
from pathlib import Path

from measure.waveform import MeasureError

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3}


def farads(text):
    """A SPICE value such as 2.3e-15, 2.3f or 2.3fF, in farads."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk])?f?", text.lower())
    if not match:
        raise MeasureError(f"{text!r} is not a capacitance")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuit(path, name):
    """Element lines of one subcircuit, with continuation lines joined, and its ports."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, body = None, []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports, body = fields[2:], []
        elif keyword == ".ends" and ports is not None:
            return ports, body
        elif ports is not None:
            body.append(fields)
    raise MeasureError(f"{path}: no subcircuit {name}")


def capacitors(path, cell, *names):
    """Capacitor lines of one subcircuit, after checking that each named net is there."""
    ports, body = subcircuit(path, cell)
    nets = set(ports)
    for fields in body:
        nets.update(fields[1:3])
    for net in names:
        if net not in nets:
            raise MeasureError(f"{path}: no net {net} in {cell}")
    found = [fields for fields in body if fields[0][0].lower() == "c" and len(fields) >= 4]
    if not found:
        raise MeasureError(f"{path}: {cell} holds no capacitors, so it is not an extracted netlist")
    return found


def total(path, cell, net):
    """Sum of the extracted capacitors on one net to every other net, in farads."""
    return sum(farads(fields[3]) for fields in capacitors(path, cell, net) if net in fields[1:3])


def between(path, cell, net_a, net_b):
    """Sum of the capacitors from net_a to net_b in one subcircuit, in farads.

    Both nets must be there, and the subcircuit must hold capacitors, or it is no extraction.
    """
    found = capacitors(path, cell, net_a, net_b)
    return sum(farads(fields[3]) for fields in found if {fields[1], fields[2]} == {net_a, net_b})
