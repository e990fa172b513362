# adapulse shaper layout
import sys

from draw import Drawing, finger_rows

OTAS = [(1, "vg1", "out1"), (2, "vg2", "out2"), (3, "vg3", "out3"), (4, "vg4", "sh_out")]

# Trim resistors: name, a, b, lfix, lone, k
# Each is a chain of equal units of lone, so the trim steps track one another: four, two and one
# units for the switched segments, then four units and a shorter remainder for the fixed part.
TRIM = [
    ("XRCR", "vg1", "cr", 187.7, 42.6, 1.0),
    ("XRF1", "vg1", "out1", 1508.0, 347.3, 0.125),
    ("XRI2", "vg2", "out1", 98.2, 22.0, 1.9),
    ("XRF2", "vg2", "out2", 93.3, 20.8, 2.0),
    ("XRI3", "vg3", "out2", 98.3, 22.0, 1.9),
    ("XRF3", "vg3", "out3", 187.7, 42.6, 1.0),
    ("XRI4", "vg4", "out3", 197.5, 44.9, 0.95),
    ("XRF4", "vg4", "sh_out", 376.3, 86.1, 0.5),
]
HEADS = 0.9

# Plain resistors: name, l, net a, net b
RES = [
    ("XRS", 45.0, "sref", "vss"),
    ("XRVR", 20.07, "vref_raw", "mref"),
    ("XRMA", 49.94, "mref", "gref"),
    ("XRMB", 174.94, "gref", "vss"),
    ("XRFLT", 2009.1, "vref_raw", "vref"),
] + [(f"XRZ{n}", 2.0, f"xota{n}_x1", f"xota{n}_xz") for n, _, _ in OTAS]
RES_W = 0.35
RES_SEGMENT = 90.0
# The units of one chain sit at the pitch of a meander's own segments.
UNIT_GAP = 0.5

# Feedback capacitors as arrays of the 0.125 pF unit, so the four tau_s track: name, top, bottom,
# units, columns
MIM_UNIT = 7.76
MIM_GAP = 1.6
CF = [("XCF1", "vg1", "out1", 1, 1), ("XCF2", "vg2", "out2", 16, 4), ("XCF3", "vg3", "out3", 8, 4),
      ("XCF4", "vg4", "sh_out", 4, 4)]
MIM_SINGLE = [(f"XCC{n}", 31.5, f"xota{n}_xz", out) for n, _, out in OTAS] + [("XCREF", 63.1, "vref", "vss")]

PORTS = "vdd vss cr sh_out tau0 tau1 tau2 ib_shp hold boost".split()


def net(n, name):
    return f"xota{n}_{name}"


def alternate(first, other, count):
    return [first if i % 2 == 0 else other for i in range(count + 1)]


# Matched rows, dummies at both ends of each
# Input pair in pairs of fingers ABBA ABBA on one diffusion, for a common centroid against the
# offset gradients
def pair_row(n, vg):
    """Input pair XM1/XM2 of one OTA."""
    tail, d1, x1 = net(n, "tail"), net(n, "d1"), net(n, "x1")
    drains = [d1, x1, x1, d1, d1, x1, x1, d1]
    strips, gates = [tail, tail], [tail]
    for drain in drains:
        strips += [drain, tail]
        gates += [vg if drain == d1 else "vref"] * 2
    strips.append(tail)
    gates.append(tail)
    return (f"pair{n}", "n", 12, 2, [(strips, gates)], (vg, "vref"), 0.3)


# Mirror load in the same ABBA order, its mismatch adds to the pair's offset
def mirror_row(n):
    """Mirror load XM3/XM4 of one OTA."""
    d1, x1 = net(n, "d1"), net(n, "x1")
    strips, gates = ["vdd", "vdd"], ["vdd"]
    for drain in [d1, x1, x1, d1, d1, x1, x1, d1]:
        strips += [drain, "vdd"]
        gates += [d1, d1]
    strips.append("vdd")
    gates.append("vdd")
    return (f"mirror{n}", "p", 8, 2, [(strips, gates)], d1, 0.3)


# Tails of all four OTAs beside their bias diode, so the tail currents track
def tail_row():
    """Tails XM5 of the four OTAs with the bias diode XMN0."""
    strips, gates = ["vss", "vss"], ["vss"]
    for n, _, _ in OTAS:
        for _ in range(2):
            strips += [net(n, "tail"), "vss"]
            gates += ["nbias", "nbias"]
    strips += ["nbias", "nbias"]
    gates += ["nbias", "nbias"]
    return ("tails", "n", 8, 2, [(strips, gates)], "nbias", 0.3)


# Output sinks of all four OTAs on one diffusion with the same bias
def sink_row():
    """Output sinks XM7 of the four OTAs."""
    strips, gates = ["vss", "vss"], ["vss"]
    for _, _, out in OTAS:
        for _ in range(3):
            strips += [out, "vss"]
            gates += ["nbias", "nbias"]
    strips.append("vss")
    gates.append("vss")
    return ("sinks", "n", 10, 2, [(strips, gates)], "nbias", 0.3)


# Input mirror interdigitated ABBA, XMP2 beside it on the same diffusion
def bias_row():
    """Bias mirror XMP0/XMP1, with XMP2 at the end."""
    strips = ["vdd", "vdd", "ib_shp", "vdd", "nbias", "vdd", "nbias", "vdd", "ib_shp", "vdd", "ng", "ng"]
    gates = ["vdd"] + ["ib_shp"] * 9 + ["ng"]
    return ("bias", "p", 8, 1, [(strips, gates)], "ib_shp", 0.3)


# The vref leg's mirror: XMR4 in the middle of XMR5, which sets the 4x leg current
def reference_mirror_row():
    """XMR4 in the middle of its 4x copy XMR5."""
    strips = ["vdd", "vdd", "vref_raw", "vdd", "vref_raw", "vdd", "pref", "vdd", "vref_raw", "vdd",
              "vref_raw", "vdd", "vdd"]
    gates = ["vdd"] + ["pref"] * 10 + ["vdd"]
    return ("refmirror", "p", 8, 2, [(strips, gates)], "pref", 0.3)


def reference_pair_row():
    """XMR2 with XMR1 beside it."""
    strips = ["sref", "sref"] + alternate("pref", "sref", 7)
    return ("refpair", "n", 10, 2, [(strips, ["sref"] + ["ng"] * 8), (["vss", "ng", "ng"], ["ng", "ng"])],
            "ng", 0.3)


def switch_rows(kind):
    """Transmission gates of every trim resistor, one row each."""
    rows = []
    for name, a, _, _, _, k in TRIM:
        n4, n2, n1 = (f"{name.lower()}_{node}" for node in ("n4", "n2", "n1"))
        if kind == "n":
            islands = [([a, n4, n2, n1], ["t2n", "t1n", "t0n"])]
            rows.append((f"{name}_n", "n", 4 * k, 0.15, islands, ("t2n", "t1n", "t0n"), 0.3))
        else:
            islands = [(alternate(n4, a, 4), ["t2p"] * 4), (alternate(n2, n4, 4), ["t1p"] * 4),
                       (alternate(n1, n2, 4), ["t0p"] * 4)]
            # Widen the strips: n1 and n2 both drop through vias on neighbouring strips.
            rows.append((f"{name}_p", "p", 10 * k, 0.15, islands, ("t2p", "t1p", "t0p"), 0.35))
    return rows


def logic_rows(kind):
    """Inverters of hold, boost and the tau bits, and the vref filter bypass."""
    rail = "vss" if kind == "n" else "vdd"
    wide = 0.42 if kind == "n" else 0.84
    bypass = ("hold_p", "boost_p") if kind == "n" else ("hold_b", "boost_b")
    rows = [
        ("inverters", kind, wide, 0.15, [(["hold_b", rail, "hold_p"], ["hold", "hold_b"]),
                                         (["boost_b", rail, "boost_p"], ["boost", "boost_b"])],
         ("hold", "hold_b", "boost", "boost_b"), 0.3),
        ("bypass", kind, 2, 0.15, [(["vref", "vref_raw", "vref"], list(bypass))], bypass, 0.3),
    ]
    for bit in range(3):
        rows.append((f"tau{bit}", kind, 1 if kind == "n" else 2, 0.15,
                     [([f"t{bit}n", rail, f"t{bit}p"], [f"tau{bit}", f"t{bit}n"])], (f"tau{bit}", f"t{bit}n"), 0.3))
    return rows


d = Drawing("shaper")
X0 = 0.0
internal = set()


def chain(x0, y0, pieces, segment):
    """Pieces (l, net a, net b) in series, stacked upwards, each head joined to the next by a
    first-metal jumper. Returns the top edge."""
    y = y0
    joints = []
    right = x0
    for l, net_a, net_b in pieces:
        piece_segment = segment if l > segment else l / 2 + 0.01
        count = 2 * int(-(-l // (2 * piece_segment)))
        right = max(right, d.resistor(x0, y, RES_W, l, net_a, net_b, piece_segment)[0])
        joints.append((y, y + (count - 1) * (RES_W + 0.5)))
        y += (count - 1) * (RES_W + 0.5) + RES_W + UNIT_GAP
    for (_, top), (bottom, _) in zip(joints, joints[1:]):
        d.rect("met1", x0 + 0.6, top + RES_W / 2, x0 + 1.5, bottom + RES_W / 2)

    # Cover the chain with one implant box: the pieces' own boxes leave notches between them
    top = y - UNIT_GAP
    for layer, grow in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.1)):
        d.rect(layer, x0 - grow, y0 - grow, right + grow, top + grow)
    return top


def trim_pieces(name, a, b, lfix, lone):
    """Units of lone: four, two and one from a, then the fixed part of four units and a remainder."""
    prefix = name.lower()
    nodes = [a]
    lengths = [lone] * 11 + [lfix - 4 * (lone + HEADS)]
    stops = {4: f"{prefix}_n4", 6: f"{prefix}_n2", 7: f"{prefix}_n1", 12: b}
    for index in range(1, 13):
        if index in stops:
            nodes.append(stops[index])
        else:
            nodes.append(f"{prefix}_u{index}")
            internal.add(nodes[-1])
    return [(l, nodes[i], nodes[i + 1]) for i, l in enumerate(lengths)]


# Resistor section, inside a substrate ring
y = 2.0
ring_y0 = y
y += 2.0
for name, a, b, lfix, lone, k in TRIM:
    y = chain(X0 + 1.0, y, trim_pieces(name, a, b, lfix, lone), RES_SEGMENT) + 2.0
for name, l, net_a, net_b in RES:
    right, top_y = d.resistor(X0 + 1.0, y, RES_W, l, net_a, net_b, RES_SEGMENT)
    # Widen the implant box of a straight bar to the minimum rpm width
    if l <= RES_SEGMENT:
        for layer in ("rpm", "psdm", "npc"):
            d.rect(layer, X0 + 0.8, y - 0.46, right + 0.2, y + RES_W + 0.46)
    y = top_y + 2.0
d.lines = [line for line in d.lines if line[0] not in internal]
res_right = X0 + 2.0 + 2 * 2.08 + RES_SEGMENT + 6
d.tap_strip(X0 - 2.0, res_right, ring_y0, "n")
d.tap_strip(X0 - 2.0, res_right, y, "n")
d.tap_column(X0 - 2.0, ring_y0, y + 0.5, "n")
d.tap_column(res_right - 0.5, ring_y0, y + 0.5, "n")
d.line("vss", ring_y0 + 0.25, X0 - 1.7)
print(f"resistor section up to y = {y:.1f} um")

# NMOS group
nmos = [pair_row(n, vg) for n, vg, _ in OTAS] + [tail_row(), sink_row(), reference_pair_row()]
nmos += [("XMR3", *row) for row in finger_rows("n", 16, 4, 4, 1, "mref", "gref", "vss")]
nmos += switch_rows("n") + logic_rows("n")
y = d.group(nmos, "n", "vss", X0, y + 3.0)


def cap_array(x0, y0, units, columns, top, bottom):
    """Unit MIMs of one capacitor on a shared bottom plate, top plates joined row by row and
    along the first column. Returns the top edge."""
    pitch = MIM_UNIT + MIM_GAP
    rows = -(-units // columns)
    half = MIM_UNIT / 2
    for index in range(units):
        d.mim(x0 + (index % columns) * pitch, y0 + (index // columns) * pitch, MIM_UNIT)
    width = min(units, columns) * pitch - MIM_GAP
    d.rect("met3", x0 - 0.14, y0 - 0.14, x0 + width + 0.14, y0 + rows * pitch - MIM_GAP + 0.14)
    for r in range(rows):
        in_row = min(columns, units - r * columns)
        cy = y0 + r * pitch + half
        d.rect("met4", x0 + half - 0.3, cy - 0.3, x0 + (in_row - 1) * pitch + half + 0.3, cy + 0.3)
    d.rect("met3", x0 - 3.0, y0 - 0.14, x0, y0 + 1.0)
    d.line(bottom, y0 + 0.4, x0 - 2.5, "met3", 0.8)
    top_y = y0 + rows * pitch - MIM_GAP + 1.8
    d.rect("met4", x0 + half - 0.5, y0 + half, x0 + half + 0.5, top_y + 0.25)
    d.rect("met4", x0 - 3.5, top_y - 0.25, x0 + half + 0.5, top_y + 0.25)
    d.via3(x0 - 3.2, top_y)
    d.line(top, top_y, x0 - 3.0, "met3", 0.4)
    return top_y + 1.0


# MIM section
y += 4.0
for name, top, bottom, units, columns in CF:
    y = cap_array(X0 + 6.0, y + 2.0, units, columns, top, bottom)
for name, size, top, bottom in MIM_SINGLE:
    y = d.mim_single(X0 + 6.0, y + 2.0, size, top, bottom)
print(f"MIM section up to y = {y:.1f} um")

# PMOS group
pmos = [mirror_row(n) for n, _, _ in OTAS]
for n, _, out in OTAS:
    pmos += [(f"XM6_{n}", *row) for row in finger_rows("p", 160, 1, 16, 1, out, net(n, "x1"), "vdd")]
pmos += [bias_row(), reference_mirror_row()] + switch_rows("p") + logic_rows("p")
y = d.group(pmos, "p", "vdd", X0, y + 3.0)
print(f"transistor groups up to y = {y:.1f} um")

# Tracks west of the sections, a grounded shield beside each virtual ground and vref
TRACK_WIDE = {"vss": 2.0, "vdd": 2.0}
SHIELDED = ["vg1", "vg2", "vg3", "vg4", "vref"]
order = ["vss"]
shields = []
for name in SHIELDED:
    shields.append(f"shield{len(shields)}")
    order += [name, shields[-1]]
for entry in d.lines:
    if entry[0] not in order and entry[0] != "vdd":
        order.append(entry[0])
for name in PORTS:
    if name not in order and name != "vdd":
        order.append(name)
order.append("vdd")
width = sum(TRACK_WIDE.get(name, 0.32) + 0.9 for name in order)
track_x, _ = d.track_positions(order, TRACK_WIDE, X0 - 4.0 - width)
print(f"{len(order)} tracks")
span, full = d.tracks(track_x, TRACK_WIDE, list(TRACK_WIDE) + shields)

# Tie the shields to vss above and below the tracks
d.tie_shields(track_x, span, full, shields)

# Port labels at the top of their tracks
for name in PORTS:
    d.label(name, track_x[name], span[name][1])

d.guard(track_x["vss"])
d.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/shaper.gds")
