# adapulse core layout
import math
import os
import sys

import klayout.db as db

# Device table
# Sizes follow analog/csa.spice and analog/fcs.spice. w is the total width, rows splits the fingers
# into equal rows. Nets are the core's own (inner nets of csa and fcs keep their names).
MOS = [
    # name, kind, w, l, nf, rows, drain, gate, source
    ("XMIN", "p", 2400, 0.5, 480, 8, "a", "in", "vdd"),
    ("XMC1", "p", 960, 0.25, 96, 2, "b", "vc1f", "a"),
    ("XMC2", "p", 400, 0.25, 40, 1, "csa_out", "vc2f", "b"),
    ("XHP", "p", 20, 0.15, 4, 1, "csa_out", "hold_b", "in"),
    ("XHCP", "p", 30, 0.15, 6, 1, "hc", "hold_b", "in"),
    ("XHDP", "p", 25, 0.15, 5, 1, "in", "hold_e", "in"),
    ("XM3P", "p", 80, 2, 8, 1, "yp", "xp", "vdd"),
    ("XSB", "p", 2, 0.15, 1, 1, "rm", "bst_b", "rt"),
    ("XEN", "p", 2, 0.15, 1, 1, "rt", "cd_p", "vdd"),
    ("XCLXP", "p", 1, 0.15, 1, 1, "xp", "cd_p", "vdd"),
    ("XCLYP", "p", 1, 0.15, 1, 1, "yp", "cd_p", "vdd"),
    ("XPXP", "p", 1, 0.15, 1, 1, "xp", "hd_b", "vdd"),
    ("XPYP", "p", 1, 0.15, 1, 1, "yp", "hd_b", "vdd"),
    ("XM4", "p", 80, 0.18, 8, 1, "y", "csa_out", "s4"),
    ("XMC1P", "p", 1, 0.5, 1, 1, "in", "vpc", "p1"),
    ("XMC2P", "p", 10, 0.5, 10, 1, "cr", "vpc", "p2"),
    ("XMS1", "n", 390, 2, 26, 1, "b", "nb1f", "ns1"),
    ("XSW1F", "n", 80, 0.15, 8, 1, "b", "fast_b", "d1f"),
    ("XMS1F", "n", 180, 2, 12, 1, "d1f", "nb1f", "ns1f"),
    ("XMN2C", "n", 400, 0.5, 40, 1, "csa_out", "nbcf", "d2"),
    ("XMS2", "n", 800, 2, 40, 1, "d2", "nb2f", "ns2"),
    ("XSW2F", "n", 20, 0.15, 2, 1, "csa_out", "fast_p", "d2f"),
    ("XMS2F", "n", 480, 2, 24, 1, "d2f", "nb2f", "ns2f"),
    ("XHN", "n", 20, 0.15, 4, 1, "csa_out", "hold_p", "in"),
    ("XHCN", "n", 30, 0.15, 6, 1, "hc", "hold_p", "in"),
    ("XHCC", "n", 225, 10, 15, 3, "vss", "hc", "vss"),
    ("XHDN", "n", 25, 0.15, 5, 1, "in", "hold_d", "in"),
    ("XMF", "n", 4, 1, 1, 1, "vdd", "y", "x"),
    ("XM3", "n", 31, 2, 5, 1, "y", "x", "vss"),
    ("XMC1F", "n", 1, 0.5, 1, 1, "in", "vnc", "d1"),  # XMC1 of fcs
    ("XMC2F", "n", 10, 0.5, 10, 1, "cr", "vnc", "n2"),  # XMC2 of fcs
    ("XCLX", "n", 1, 0.15, 1, 1, "x", "cd_p", "vss"),
    ("XCLY", "n", 1, 0.15, 1, 1, "y", "cd_p", "vss"),
    ("XMFP", "n", 200, 0.15, 40, 1, "vdd", "yp", "xp"),
    ("XM4P", "n", 10, 1, 2, 1, "yp", "csa_out", "s4p"),
    ("XSBP", "n", 2, 0.15, 1, 1, "rmp", "bst_p", "rbp"),
    ("XENP", "n", 2, 0.15, 1, 1, "rbp", "cd_p", "vss"),
    ("XPX", "n", 1, 0.15, 1, 1, "x", "hd_p", "vss"),
    ("XPY", "n", 1, 0.15, 1, 1, "y", "hd_p", "vss"),
    # The join switches are drawn with d1 and p1 as their sources, so that the n2 and p2 straps
    # lie below the row, away from the gate lines, which switch at hold release.
    ("XJN1", "n", 1, 0.15, 1, 1, "n2", "hd_p", "d1"),
    ("XJN2", "n", 1, 0.15, 1, 1, "n2", "cd_p", "d1"),
    ("XJP1", "p", 1, 0.15, 1, 1, "p2", "hd_b", "p1"),
    ("XJP2", "p", 1, 0.15, 1, 1, "p2", "cd_p", "p1"),
    # trim test path
    ("XTN", "n", 10, 0.15, 2, 1, "csa_out", "test_en", "test_out"),
    ("XTP", "p", 20, 0.15, 4, 1, "csa_out", "test_b", "test_out"),
    ("XTIN", "n", 1, 0.15, 1, 1, "test_b", "test_en", "vss"),
    ("XTIP", "p", 2, 0.15, 1, 1, "test_b", "test_en", "vdd"),
]

# Matched arrays, one string of slots a row: M the lone unit, U its ten copies, D a dummy
# M1 and M1P sit in the middle of their M2 units. The I0 units are too long for one row, so
# XI0IN sits in the middle of three rows, between two rows of five units on cr.
MATCHED = {
    # name: kind, w, l, gate, source, lone drain, copy drain, rows
    "pair_n": ("n", 1, 8, "x", "vss", "d1", "n2", ["DUUUUUMUUUUUD"]),
    "pair_p": ("p", 1, 8, "xp", "vdd", "p1", "p2", ["DUUUUUMUUUUUD"]),
    "array_i0": ("n", 0.5, 20, "i0_core", "vss", "in", "cr", ["DUUUUUD", "DDDMDDD", "DUUUUUD"]),
}

# Grounded columns over the hold switches' gates, where in and csa_out fingers alternate. The
# strips are just wide enough for a column's first metal beside theirs.
STRIP = {"XHN": 0.8, "XHP": 0.8}
SHIELD_ROWS = {"XHN", "XHP"}

RES = [
    # name, w, l, net a, net b
    ("XRS1", 5.73, 12.27, "ns1", "vss"),
    ("XRS1F", 5.73, 28.1, "ns1f", "vss"),
    ("XRS2", 5.73, 19.87, "ns2", "vss"),
    ("XRS2F", 5.73, 16.3, "ns2f", "vss"),
    ("XRSA", 0.35, 190.0, "s4", "rm"),
    ("XRSB", 0.35, 1815.155, "rm", "rt"),
    ("XRSAP", 0.35, 199.742, "s4p", "rmp"),
    ("XRSBP", 0.35, 1805.413, "rmp", "rbp"),
]
RES_SEGMENT = 90.0

# MIM units: Cf and C2 share one array, the feed-forward caps stand alone
MIM_UNIT = 6.92
MIM_IN_GAP = 4.0
MIM_FF = [("XCFF", 10, "y", "x"), ("XCFFP", 11.2, "yp", "xp")]

# Groups of rows: substrate ring for NMOS, n-well ring for PMOS
# Rows on in, csa_out and cr gather at the top of the NMOS group and near the bottom of the PMOS
# group, on either side of the MIM array, which keeps those three tracks short. M1P and its join
# switches come first in the PMOS group, right above XMC1P's well, for the short p1 spine.
NMOS_ORDER = ["XMS1", "XSW1F", "XMS1F", "XMS2", "XMS2F", "XM3", "XMF", "XPY", "XPX", "XENP", "XSBP",
              "XMFP", "XCLY", "XCLX", "XHCC", "XM4P", "XMN2C", "XSW2F", "XTN", "XTIN", "XMC2F",
              "XJN1", "XJN2", "pair_n", "XMC1F", "array_i0", "XHCN", "XHDN", "XHN"]
PMOS_ORDER = ["pair_p", "XJP1", "XJP2", "XHP", "XHDP", "XHCP", "XMC2", "XTP", "XTIP", "XMIN", "XMC1", "XM3P",
              "XSB", "XEN", "XCLXP", "XCLYP", "XPXP", "XPYP"]
OWN_WELLS = [("XM4", "s4"), ("XMC2P", "p2")]
# XMC1P's well sits just below the PMOS group, beside M1P, because p1 carries only the 1 nA of M1P:
# each 10 fF there slews for about 5 us at wake-up. Across the MIM section its track held 51 fF.
OWN_WELLS_TOP = [("XMC1P", "p1")]

# The lone cascode sources d1 and p1 carry 0.1 to 1 nA, so each femtofarad there is a pole of the
# FCS loop near 20 kHz at 0.1 nA. They get no track: a short second-metal spine joins the lone
# unit's drain strip to the rows drawn right above and below it, at the strip's own x.
LOCAL = {"d1": "pair_n", "p1": "pair_p"}
ALIGNED = {"XMC1F": "d1", "XJN1": "d1", "XJN2": "d1", "XMC1P": "p1", "XJP1": "p1", "XJP2": "p1"}
spine_x = {}
pins = {net: [] for net in LOCAL}

PORTS = ("vdd vss in csa_out cr hold_p hold_b hold_d hold_e fast_b fast_p nb1f vc1f vc2f nbcf nb2f "
         "x y xp yp vnc vpc i0_core cd_p bst_p bst_b hd_p hd_b test_en test_out").split()

# Track order from the devices outward on the west side: a wide vss, then the high-impedance
# and moving nets, each followed by a grounded shield track
TRACK_WIDE = {"vss": 2.0, "vdd": 2.0}
# in alone has its track on the east side, so that no other net's tap crosses it. The rows
# below stand against the east side of their group, which keeps their in taps short.
EAST = {"in"}
EAST_ROWS = {"XMIN", "XHDN", "XHDP", "XHCN", "XHCP", "array_i0"}
TRACK_SPACE = 0.9
SHIELDED = ["csa_out", "cr", "x", "xp", "y", "yp", "a", "b", "n2", "p2", "s4", "s4p",
            "rm", "rmp", "rt", "rbp", "hc"]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
    "met2_label": (69, 5), "met2_pin": (69, 16),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def grid(value):
    return int(round(value * 200.0)) * 5


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.Box(grid(min(x0, x1)), grid(min(y0, y1)),
                                           grid(max(x0, x1)), grid(max(y0, y1))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mcon(x, y):
    square("mcon", x, y, 0.17)
    rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    rect("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via1(x, y):
    square("via1", x, y, 0.15)
    square("met1", x, y, 0.32)
    square("met2", x, y, 0.32)


def via2(x, y):
    square("via2", x, y, 0.2)
    square("met2", x, y, 0.37)
    square("met3", x, y, 0.4)


def via3(x, y):
    square("via3", x, y, 0.2)
    square("met3", x, y, 0.4)
    square("met4", x, y, 0.4)


def steps(start, stop, pitch, size):
    # Centres of contacts of one size spread evenly over [start, stop]
    count = max(1, int((stop - start - size) / pitch) + 1)
    span = (count - 1) * pitch
    first = (start + stop) / 2 - span / 2
    return [first + i * pitch for i in range(count)]


# Connections to the tracks, drawn once the tracks are placed
lines = []


def line(net, y, x_end, layer="met1", width=0.4):
    lines.append((net, y, x_end, layer, width))


# Multi-finger MOS row
SD = 0.30
SD_END = 0.40
BAR_GAP = 0.25
BAR = 0.33


def row_height(wf, levels):
    return 0.85 + 0.6 * (levels - 1), wf + 1.23


def strips_of(x0, islands, l, sd=SD, shield_to=None):
    """Source and drain strips (x0, x1, net), gates (x, net, left strip) and islands (x0, x1) of a row."""
    strips = []
    gates = []
    spans = []
    x = x0
    for strip_nets, gate_nets in islands:
        left = x
        for i, net in enumerate(strip_nets):
            width = SD_END if i in (0, len(strip_nets) - 1) and shield_to is None else sd
            strips.append((x, x + width, net))
            x += width
            if i < len(gate_nets):
                gates.append((x, gate_nets[i], strips[-1]))
                x += l
        spans.append((left, x))
        x += 0.9
    return strips, gates, spans


def strip_centre(islands, l, net, x0=0.0):
    strip = next(s for s in strips_of(x0, islands, l)[0] if s[2] == net)
    return (strip[0] + strip[1]) / 2


def mos_row(x0, y0, kind, wf, l, islands, gate, sd=SD, shield_to=None):
    """Islands of fingers of one width and length, each island a list of strip nets and gate nets.
    Gates on the row's gate join a poly bar above; the others are dummies, tied below to the
    outer strip of their own net. Returns the right edge."""
    implant = "psdm" if kind == "p" else "nsdm"
    strips, gates, spans = strips_of(x0, islands, l, sd, shield_to)
    for left, x in spans:
        rect("diff", left, y0, x, y0 + wf)
        rect(implant, left - 0.125, y0 - 0.125, x + 0.125, y0 + wf + 0.125)
    right = spans[-1][1]

    # nets of the straps: source on top, the rest below in levels
    top_net = islands[0][0][0]
    bottom_nets = []
    for _, _, net in strips:
        if net != top_net and net not in bottom_nets:
            bottom_nets.append(net)
    # The lone drain of a matched row takes the strap next to the row, where its strip needs no
    # jumper, and a strap of the source net shields it from the copy's (M1 beside M2).
    bottom_nets.sort(key=lambda n: sum(1 for s in strips if s[2] == n))
    if len(bottom_nets) > 1:
        bottom_nets.insert(1, top_net)
    bar_y0 = y0 + wf + BAR_GAP
    bar_y1 = bar_y0 + BAR
    top_y0 = bar_y1 + 0.25
    top_y1 = top_y0 + 0.4

    # strips: contacts, li and first metal
    ys = steps(y0 + 0.06, y0 + wf - 0.06, 0.34, 0.17) if wf >= 0.29 else [y0 + wf / 2]
    for sx0, sx1, net in strips:
        cx = (sx0 + sx1) / 2
        for cy in ys:
            square("licon", cx, cy, 0.17)
        rect("li", cx - 0.085, ys[0] - 0.165, cx + 0.085, ys[-1] + 0.165)
        mcys = steps(ys[0] - 0.085, ys[-1] + 0.085, 0.36, 0.17)
        for cy in mcys:
            square("mcon", cx, cy, 0.17)
        low, high = mcys[0] - 0.145, mcys[-1] + 0.145
        if net in LOCAL:
            pins[net].append((low + high) / 2)
        elif net == top_net:
            high = top_y1
        else:
            level = bottom_nets.index(net)
            if level == 0:
                low = y0 - 0.85
            else:
                strap = y0 - 0.65 - 0.6 * level
                via1(cx, mcys[0])
                rect("met2", cx - 0.16, strap, cx + 0.16, mcys[0])
                via1(cx, strap)
        rect("met1", cx - 0.145, low, cx + 0.145, high)

    # straps
    def strap(net, y_low, y_high):
        first = min(s[0] for s in strips if s[2] == net) + 0.05
        last = max(s[1] for s in strips if s[2] == net) - 0.05
        if net in EAST:
            rect("met1", first, y_low, last, y_high)
            line(net, (y_low + y_high) / 2, last - 0.1)
        else:
            rect("met1", x0, y_low, last, y_high)
            line(net, (y_low + y_high) / 2, x0 + 0.1)

    if top_net not in LOCAL:
        strap(top_net, top_y0, top_y1)
    for level, net in enumerate(bottom_nets):
        y_strap = y0 - 0.65 - 0.6 * level
        if net not in LOCAL:
            strap(net, y_strap - 0.2, y_strap + 0.2)

    # gates: poly fingers, bar above for the row gate, pads below for dummies
    main = [g for g in gates if g[1] == gate]
    for gx, net, left_strip in gates:
        if net == gate:
            rect("poly", gx, y0 - 0.13, gx + l, bar_y0)
        else:
            rect("poly", gx, y0 - 0.58, gx + l, y0 + wf + 0.13)
            pad = max(l, 0.27)
            cx = gx + l / 2
            rect("poly", cx - pad / 2, y0 - 0.58, cx + pad / 2, y0 - 0.25)
            square("licon", cx, y0 - 0.415, 0.17)
            rect("npc", cx - 0.185, y0 - 0.6, cx + 0.185, y0 - 0.23)
            owner = left_strip if left_strip[2] == net else next(
                s for s in strips if s[0] >= gx + l - 0.001)
            ox = (owner[0] + owner[1]) / 2
            rect("li", min(ox, cx) - 0.085, y0 - 0.58, max(ox, cx) + 0.085, y0 - 0.25)
            rect("li", ox - 0.085, y0 - 0.58, ox + 0.085, y0 + 0.2)
    if main:
        centres = []
        for gx, _, _ in main:
            centres += steps(gx, gx + l, 0.34, 0.27) if l >= 0.6 else [gx + l / 2]
        bx0 = min(main[0][0], centres[0] - 0.135)
        bx1 = max(main[-1][0] + l, centres[-1] + 0.135)
        rect("poly", bx0, bar_y0, bx1, bar_y1)
        for cx in centres:
            square("licon", cx, (bar_y0 + bar_y1) / 2, 0.17)
        rect("npc", bx0 - 0.1, bar_y0 - 0.02, bx1 + 0.1, bar_y1 + 0.02)
        bar_y = (bar_y0 + bar_y1) / 2
        if gate in EAST:
            rect("li", centres[0] - 0.085, bar_y0, right + 1.0, bar_y1)
            mcon(right + 0.9, bar_y)
            line(gate, bar_y, right + 0.8)
        else:
            rect("li", x0 - 1.0, bar_y0, centres[-1] + 0.085, bar_y1)
            mcon(x0 - 0.9, bar_y)
            line(gate, bar_y, x0 - 0.8)

    # Shield each finger from its neighbours with a grounded column over the gate, tied to the tap strip
    # below. Without it the in and csa_out fingers of the hold switch add about 1.7 fF to Cf each.
    if shield_to is not None:
        for gx, _, _ in main:
            cx = gx + l / 2
            rect("li", cx - 0.085, shield_to - 0.4, cx + 0.085, y0 + wf + 0.08)
            rect("met1", cx - 0.145, y0 - 0.31, cx + 0.145, y0 + wf + 0.69)
            for cy in steps(y0 - 0.2, y0 + wf - 0.1, 0.5, 0.17):
                square("mcon", cx, cy, 0.17)
    return right


def device_rows(name):
    """Rows of one table device: list of (kind, wf, l, islands, gate)."""
    if name in MATCHED:
        kind, w, l, gate, source, lone, copy, rows = MATCHED[name]
        drains = {"M": lone, "U": copy}
        result = []
        for slots in rows:
            islands = [([source, drains[slot]], [gate]) if slot in drains else ([source, source], [source])
                       for slot in slots]
            result.append((kind, w, l, islands, gate, SD))
        return result
    entry = next(m for m in MOS if m[0] == name)
    _, kind, w, l, nf, rows, drain, gate, source = entry
    per_row = nf // rows
    result = []
    for _ in range(rows):
        nets = [source if i % 2 == 0 else drain for i in range(per_row + 1)]
        gates = [gate] * per_row
        if name == "XMIN":
            nets = [nets[0]] + nets + [nets[-1]]
            gates = [nets[0]] + gates + [nets[-1]]
        result.append((kind, w / nf, l, [(nets, gates)], gate, STRIP.get(name, SD)))
    return result


def tap_strip(x0, x1, y0, kind):
    implant = "nsdm" if kind == "p" else "psdm"
    rect("tap", x0, y0, x1, y0 + 0.5)
    rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.625)
    rect("li", x0, y0 + 0.085, x1, y0 + 0.415)
    rect("met1", x0, y0 + 0.085, x1, y0 + 0.415)
    # Keep the strip's contacts clear of the ring's columns, which carry their own.
    for cx in steps(x0 + 0.7, x1 - 0.7, 0.5, 0.17):
        square("licon", cx, y0 + 0.25, 0.17)
        square("mcon", cx, y0 + 0.25, 0.17)


def tap_column(x0, y0, y1, kind):
    implant = "nsdm" if kind == "p" else "psdm"
    rect("tap", x0, y0, x0 + 0.5, y1)
    rect(implant, x0 - 0.125, y0 - 0.125, x0 + 0.625, y1 + 0.125)
    rect("li", x0 + 0.085, y0, x0 + 0.415, y1)
    for cy in steps(y0, y1, 0.5, 0.17):
        square("licon", x0 + 0.25, cy, 0.17)


def row_width(islands, l, sd, end=SD_END):
    total = 0.0
    for strip_nets, gate_nets in islands:
        total += 2 * end + (len(strip_nets) - 2) * sd + len(gate_nets) * l + 0.9
    return total - 0.9


def group(names, kind, tie, x0, y0):
    """Rows stacked with tap strips between them inside a tap ring. Returns the top edge."""
    rows = [(name, r) for name in names for r in device_rows(name)]
    print(f"group {tie}: {len(rows)} rows")
    width = max(row_width(r[3], r[2], r[5], r[5] if name in SHIELD_ROWS else SD_END) for name, r in rows)
    y = y0 + 0.5 + 0.3
    placed = []
    extent = []
    for index_row, (name, (rkind, wf, l, islands, gate, sd)) in enumerate(rows):
        nets = {n for strip_nets, _ in islands for n in strip_nets}
        drains = len(nets) - 1
        levels = max(1, drains + (1 if drains > 1 else 0))
        below, above = row_height(wf, levels)
        y += below
        shield_to, end = (y - below - 0.3, sd) if name in SHIELD_ROWS else (None, SD_END)
        x_row = x0 + width - row_width(islands, l, sd, end) if name in EAST_ROWS else x0
        if name in ALIGNED:
            x_row = spine_x[ALIGNED[name]] - strip_centre(islands, l, ALIGNED[name])
        extent.append((x_row, x_row + row_width(islands, l, sd, end)))
        mos_row(x_row, y, rkind, wf, l, islands, gate, sd, shield_to)
        y += above + 0.3
        placed.append(y)
        if index_row < len(rows) - 1:
            y += 0.5 + 0.3
    ring_x0 = min(low for low, _ in extent) - 2.0
    ring_x1 = max(high for _, high in extent) + 2.5
    for ys in placed[:-1]:
        tap_strip(ring_x0, ring_x1, ys, kind)
    tap_strip(ring_x0, ring_x1, y0, kind)
    tap_strip(ring_x0, ring_x1, y, kind)
    tap_column(ring_x0, y0, y + 0.5, kind)
    tap_column(ring_x1 - 0.5, y0, y + 0.5, kind)
    if tie in LOCAL:
        pins[tie].append(y0 + 0.25)
    else:
        line(tie, y0 + 0.25, ring_x0 + 0.3)
    if kind == "p":
        rect("nwell", ring_x0 - 0.2, y0 - 0.2, ring_x1 + 0.2, y + 0.7)
    return y + 0.5


# Poly resistors of res_high_po
def resistor(x0, y0, w, l, net_a, net_b):
    """Straight bar for short or wide bodies, else a meander of horizontal segments
    with both heads on the left. Returns (right edge, top edge)."""
    head = 2.08
    count = 1 if (l <= RES_SEGMENT or w > 1) else 2 * math.ceil(l / RES_SEGMENT / 2)
    gap = 0.5
    pitch = w + gap
    # Magic counts each bend as one pitch of length: take the bends off the segments.
    segment = (l - (count - 1) * pitch) / count if count > 1 else l
    xb0 = x0 + head
    xb1 = xb0 + segment
    for i in range(count):
        yy = y0 + i * pitch
        rect("poly", xb0, yy, xb1, yy + w)
        rect("polyres", xb0, yy, xb1, yy + w)
        if i < count - 1:
            bx = xb1 if i % 2 == 0 else xb0 - w
            rect("poly", bx, yy, bx + w, yy + pitch + w)
            rect("polyres", bx, yy, bx + w, yy + pitch + w)
    top_y = y0 + (count - 1) * pitch + w

    def terminal(hx0, hx1, ty, net, route_up):
        rect("poly", hx0, ty, hx1, ty + w)
        lx0, lx1 = (hx0 + 0.08, hx1) if hx1 <= xb0 + 0.001 else (hx0, hx1 - 0.08)
        ys = steps(ty + 0.08, ty + w - 0.08, 0.36, 0.19)
        for cy in ys:
            rect("licon", lx0, cy - 0.095, lx0 + 2.0, cy + 0.095)
        rect("li", lx0 - 0.08, ty + 0.08 - 0.0, lx0 + 2.08, ty + w - 0.08)
        mys = steps(ty + 0.08, ty + w - 0.08, 0.36, 0.17)
        for cx in steps(lx0, lx0 + 2.0, 0.36, 0.17):
            for cy in mys:
                square("mcon", cx, cy, 0.17)
        rect("met1", lx0 - 0.05, min(mys) - 0.145, lx0 + 2.05, max(mys) + 0.145)
        cy = ty + w / 2
        if route_up is None:
            line(net, cy, lx0 + 1.0)
        else:
            rect("met1", lx0 + 0.8, cy, lx0 + 1.2, route_up)
            line(net, route_up, lx0 + 1.2)

    terminal(x0, xb0, y0, net_a, None)
    if count == 1:
        terminal(xb1, xb1 + head, y0, net_b, y0 + w + 1.0)
        top_y = y0 + w + 1.2
    else:
        terminal(x0, xb0, y0 + (count - 1) * pitch, net_b, None)
    x_right = max(xb1 + w, xb1 + (head if count == 1 else 0))
    for layer, grow in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.1)):
        rect(layer, x0 - grow, y0 - grow, x_right + grow, y0 + (count - 1) * pitch + w + grow)
    return x_right, top_y


# MIM units on third metal
def mim(x, y, size):
    # Contact each top plate through a small pad in its middle, the same on every unit, so that
    # the fringe from fourth metal to the bottom plate stays small and alike on Cf and C2.
    rect("met3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    rect("capm", x, y, x + size, y + size)
    cx, cy = x + size / 2, y + size / 2
    rect("met4", cx - 0.8, cy - 0.8, cx + 0.8, cy + 0.8)
    for dx in (-0.45, 0.0, 0.45):
        for dy in (-0.45, 0.0, 0.45):
            square("via3", cx + dx, cy + dy, 0.2)


def mim_array(x0, y0):
    """Cf in the middle of the ten C2 units, a ring of dummies on csa_out around them."""
    cols, rows = 7, 5
    # Widen the two gaps beside the middle column: the in lead of Cf leaves through one of them.
    gaps = [1.6, 1.6, MIM_IN_GAP, MIM_IN_GAP, 1.6, 1.6]
    column_x = [x0]
    for gap in gaps:
        column_x.append(column_x[-1] + MIM_UNIT + gap)
    pitch = MIM_UNIT + 1.6
    roles = {}
    for r in range(rows):
        for c in range(cols):
            roles[r, c] = "dummy"
    for r, c in [(1, 2), (1, 3), (1, 4), (2, 1), (2, 2), (2, 4), (2, 5), (3, 2), (3, 3), (3, 4)]:
        roles[r, c] = "c2"
    roles[2, 3] = "cf"
    ux = lambda c: column_x[c]
    uy = lambda r: y0 + r * pitch
    half = MIM_UNIT / 2
    for (r, c), role in roles.items():
        mim(ux(c), uy(r), MIM_UNIT)
        if role == "dummy":
            cx = ux(c) + half
            rect("met4", cx - 0.3, uy(r) - 0.8, cx + 0.3, uy(r) + half)
            via3(cx, uy(r) - 0.8)

    # bottom plates on csa_out: one strip a column, joined along the bottom
    for c in range(cols):
        rect("met3", ux(c) - 0.14, uy(0) - 1.4, ux(c) + MIM_UNIT + 0.14, uy(rows - 1) + MIM_UNIT + 0.14)
    rect("met3", ux(0) - 0.14, uy(0) - 1.4, ux(cols - 1) + MIM_UNIT + 0.14, uy(0) + MIM_UNIT + 0.14)
    rect("met3", ux(0) - 6.0, uy(0) - 1.4, ux(0), uy(0) - 0.6)
    line("csa_out", uy(0) - 1.0, ux(0) - 5.0, "met3", 0.8)

    # top plates of C2 on cr
    for r, c0, c1 in [(1, 2, 4), (2, 1, 2), (2, 4, 5), (3, 2, 3)]:
        cy = uy(r) + half
        rect("met4", ux(c0) + half, cy - 0.3, ux(c1) + half, cy + 0.3)
    for c, r0, r1 in [(2, 1, 3), (4, 1, 3)]:
        cx = ux(c) + half
        rect("met4", cx - 0.3, uy(r0) + half, cx + 0.3, uy(r1) + half)
    gap_x = ux(2) - 0.8
    rect("met4", gap_x - 0.25, uy(1) + half - 0.3, ux(2) + half, uy(1) + half + 0.3)
    rect("met4", gap_x - 0.25, uy(0) - 3.0, gap_x + 0.25, uy(1) + half + 0.3)
    rect("met4", ux(0) - 3.5, uy(0) - 3.0, gap_x + 0.25, uy(0) - 2.5)
    via3(ux(0) - 3.2, uy(0) - 2.75)
    line("cr", uy(0) - 2.75, ux(0) - 3.0, "met3", 0.4)

    # top plate of Cf on in, out through the middle of the wide gap beside it
    gap_x = ux(4) - MIM_IN_GAP / 2
    cy = uy(2) + half
    rect("met4", ux(3) + half, cy - 0.15, gap_x + 0.15, cy + 0.15)
    top_y = uy(rows - 1) + MIM_UNIT + 2.5
    east = ux(cols - 1) + MIM_UNIT + 2.0
    rect("met4", gap_x - 0.15, cy - 0.15, gap_x + 0.15, top_y + 0.15)
    rect("met4", gap_x - 0.15, top_y - 0.15, east + 0.3, top_y + 0.15)
    via3(east, top_y)
    line("in", top_y, east - 0.2, "met3", 0.4)
    return ux(cols - 1) + MIM_UNIT, top_y + 1.0


def mim_single(x0, y0, size, top_net, bottom_net):
    mim(x0, y0, size)
    rect("met3", x0 - 3.0, y0 - 0.14, x0, y0 + 1.0)
    line(bottom_net, y0 + 0.4, x0 - 2.5, "met3", 0.8)
    top_y = y0 + size + 1.8
    rect("met4", x0 + size / 2 - 0.5, y0 + size / 2, x0 + size / 2 + 0.5, top_y + 0.25)
    rect("met4", x0 - 3.5, top_y - 0.25, x0 + size / 2 + 0.5, top_y + 0.25)
    via3(x0 - 3.2, top_y)
    line(top_net, top_y, x0 - 3.0, "met3", 0.4)
    return top_y + 1.0


# Floorplan: tracks on the left, one column of blocks beside them
nets = []
for entry in MOS:
    nets += [entry[6], entry[7], entry[8]]
for entry in MATCHED.values():
    nets += [entry[3], entry[4], entry[5], entry[6]]
for entry in RES:
    nets += [entry[3], entry[4]]
for entry in MIM_FF:
    nets += [entry[2], entry[3]]
nets += PORTS
order = ["vss"]
shields = []
for net in SHIELDED:
    shields.append(f"shield{len(shields)}")
    order += [net, shields[-1]]
for net in nets:
    if net not in order and net not in EAST and net not in LOCAL and net != "vdd":
        order.append(net)
order.append("vdd")

track_x = {}
x = 0.0
for net in reversed(order):
    width = TRACK_WIDE.get(net, 0.32)
    track_x[net] = x + width / 2
    x += width + TRACK_SPACE
X0 = x + 3.0
for net, matched in LOCAL.items():
    kind, wf, l, islands, gate, sd = device_rows(matched)[0]
    spine_x[net] = strip_centre(islands, l, net, X0)
print(f"{len(order)} tracks, blocks start at x = {X0:.2f} um")

# Resistor section, inside a substrate ring
y = 2.0
ring_y0 = y
y += 2.0
for name, w, l, net_a, net_b in RES:
    _, top_y = resistor(X0 + 1.0, y, w, l, net_a, net_b)
    y = top_y + 2.0
res_right = max(X0 + 2.0 + 2 * 2.08 + min(l, RES_SEGMENT) + 6 for _, _, l, _, _ in RES)
tap_strip(X0 - 2.0, res_right, ring_y0, "n")
tap_strip(X0 - 2.0, res_right, y, "n")
tap_column(X0 - 2.0, ring_y0, y + 0.5, "n")
tap_column(res_right - 0.5, ring_y0, y + 0.5, "n")
line("vss", ring_y0 + 0.25, X0 - 1.7)
print(f"resistor section up to y = {y:.1f} um")

# NMOS group and the two PMOS in wells of their own
y = group(NMOS_ORDER, "n", "vss", X0, y + 3.0)
for name, tie in OWN_WELLS:
    y = group([name], "p", tie, X0, y + 3.0)

# MIM section
right, y = mim_array(X0 + 6.0, y + 6.0)
for name, size, top_net, bottom_net in MIM_FF:
    y = mim_single(X0 + 6.0, y + 2.0, size, top_net, bottom_net)
print(f"MIM section up to y = {y:.1f} um")

# PMOS group, with XMC1P's well below it
for name, tie in OWN_WELLS_TOP:
    y = group([name], "p", tie, X0, y + 3.0)
y = group(PMOS_ORDER, "p", "vdd", X0, y + 3.0)
print(f"transistor groups up to y = {y:.1f} um")

# Spines of the local nets
for net in LOCAL:
    ys = sorted(pins[net])
    rect("met2", spine_x[net] - 0.16, ys[0] - 0.16, spine_x[net] + 0.16, ys[-1] + 0.16)
    for py in ys:
        via1(spine_x[net], py)
    print(f"spine {net}: x = {spine_x[net]:.2f} um, {len(ys)} pins from y = {ys[0]:.1f} to {ys[-1]:.1f} um")

# Tracks and their taps
east_x = top.dbbox().right + 3.0
for net in sorted(EAST):
    track_x[net] = east_x
    east_x += 0.82
# Run each track only as far as its own taps reach, so that long neighbours do not couple.
span = {}
for net, y_line, _, _, width in lines:
    low, high = span.get(net, (y_line, y_line))
    span[net] = (min(low, y_line - width / 2 - 0.3), max(high, y_line + width / 2 + 1.3))
# The supplies run the whole height: they shield in from csa_out.
full = (min(low for low, _ in span.values()), max(high for _, high in span.values()))
for net in list(TRACK_WIDE) + shields:
    span[net] = full
for net in order + sorted(EAST):
    width = TRACK_WIDE.get(net, 0.32)
    low, high = span[net]
    rect("met2", track_x[net] - width / 2, low, track_x[net] + width / 2, high)
for net, y_line, x_end, layer, width in lines:
    tx = track_x[net]
    overhang = 0.2 if tx > x_end else -0.2
    rect(layer, tx + overhang, y_line - width / 2, x_end, y_line + width / 2)
    if layer == "met1":
        for vy in steps(y_line - width / 2, y_line + width / 2, 0.32, 0.32):
            via1(tx, vy)
    else:
        via2(tx, y_line)

# Tie the shields to vss above and below the tracks
for bar_y in (full[0] - 0.6, full[1] + 0.4):
    rect("met1", track_x[shields[-1]] - 0.2, bar_y - 0.2, track_x["vss"] + 0.2, bar_y + 0.2)
    for net in shields + ["vss"]:
        low, high = span[net]
        rect("met2", track_x[net] - 0.16, min(low, bar_y - 0.2), track_x[net] + 0.16, max(high, bar_y + 0.2))
        via1(track_x[net], bar_y)

# Port labels at the top of their tracks
for net in PORTS:
    tx = track_x[net]
    high = span[net][1]
    rect("met2_pin", tx - 0.16, high - 0.9, tx + 0.16, high - 0.1)
    top.shapes(index["met2_label"]).insert(db.Text(net, db.Trans(grid(tx), grid(high - 0.5))))

bbox = top.dbbox()
print(f"cell core: {bbox.width():.1f} x {bbox.height():.1f} um")
output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
print(f"wrote {output}")
