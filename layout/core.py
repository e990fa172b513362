# adapulse core layout
import sys

from draw import SD, Drawing, row_width, strip_centre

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

PORTS = ("vdd vss in csa_out cr hold_p hold_b hold_d hold_e fast_b fast_p nb1f vc1f vc2f nbcf nb2f "
         "x y xp yp vnc vpc i0_core cd_p bst_p bst_b hd_p hd_b test_en test_out").split()

# Track order from the devices outward on the west side: a wide vss, then the high-impedance
# and moving nets, each followed by a grounded shield track
TRACK_WIDE = {"vss": 2.0, "vdd": 2.0}
# in alone has its track on the east side, so that no other net's tap crosses it. The rows
# below stand against the east side of their group, which keeps their in taps short.
EAST = {"in"}
EAST_ROWS = {"XMIN", "XHDN", "XHDP", "XHCN", "XHCP", "array_i0"}
SHIELDED = ["csa_out", "cr", "x", "xp", "y", "yp", "a", "b", "n2", "p2", "s4", "s4p",
            "rm", "rmp", "rt", "rbp", "hc"]

d = Drawing("core")
d.local = set(LOCAL)
d.east = EAST
spine_x = {}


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


def group(names, kind, tie, x0, y0):
    """Rows of the table devices stacked inside a tap ring. Returns the top edge."""
    rows = [(name, *r) for name in names for r in device_rows(name)]

    def place(name, islands, l, sd, end, width):
        if name in ALIGNED:
            return spine_x[ALIGNED[name]] - strip_centre(islands, l, ALIGNED[name])
        if name in EAST_ROWS:
            return x0 + width - row_width(islands, l, sd, end)
        return x0

    return d.group(rows, kind, tie, x0, y0, place, SHIELD_ROWS)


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
        d.mim(ux(c), uy(r), MIM_UNIT)
        if role == "dummy":
            cx = ux(c) + half
            d.rect("met4", cx - 0.3, uy(r) - 0.8, cx + 0.3, uy(r) + half)
            d.via3(cx, uy(r) - 0.8)

    # bottom plates on csa_out: one strip a column, joined along the bottom
    for c in range(cols):
        d.rect("met3", ux(c) - 0.14, uy(0) - 1.4, ux(c) + MIM_UNIT + 0.14, uy(rows - 1) + MIM_UNIT + 0.14)
    d.rect("met3", ux(0) - 0.14, uy(0) - 1.4, ux(cols - 1) + MIM_UNIT + 0.14, uy(0) + MIM_UNIT + 0.14)
    d.rect("met3", ux(0) - 6.0, uy(0) - 1.4, ux(0), uy(0) - 0.6)
    d.line("csa_out", uy(0) - 1.0, ux(0) - 5.0, "met3", 0.8)

    # top plates of C2 on cr
    for r, c0, c1 in [(1, 2, 4), (2, 1, 2), (2, 4, 5), (3, 2, 3)]:
        cy = uy(r) + half
        d.rect("met4", ux(c0) + half, cy - 0.3, ux(c1) + half, cy + 0.3)
    for c, r0, r1 in [(2, 1, 3), (4, 1, 3)]:
        cx = ux(c) + half
        d.rect("met4", cx - 0.3, uy(r0) + half, cx + 0.3, uy(r1) + half)
    gap_x = ux(2) - 0.8
    d.rect("met4", gap_x - 0.25, uy(1) + half - 0.3, ux(2) + half, uy(1) + half + 0.3)
    d.rect("met4", gap_x - 0.25, uy(0) - 3.0, gap_x + 0.25, uy(1) + half + 0.3)
    d.rect("met4", ux(0) - 3.5, uy(0) - 3.0, gap_x + 0.25, uy(0) - 2.5)
    d.via3(ux(0) - 3.2, uy(0) - 2.75)
    d.line("cr", uy(0) - 2.75, ux(0) - 3.0, "met3", 0.4)

    # top plate of Cf on in, out through the middle of the wide gap beside it
    gap_x = ux(4) - MIM_IN_GAP / 2
    cy = uy(2) + half
    d.rect("met4", ux(3) + half, cy - 0.15, gap_x + 0.15, cy + 0.15)
    top_y = uy(rows - 1) + MIM_UNIT + 2.5
    east = ux(cols - 1) + MIM_UNIT + 2.0
    d.rect("met4", gap_x - 0.15, cy - 0.15, gap_x + 0.15, top_y + 0.15)
    d.rect("met4", gap_x - 0.15, top_y - 0.15, east + 0.3, top_y + 0.15)
    d.via3(east, top_y)
    d.line("in", top_y, east - 0.2, "met3", 0.4)
    return ux(cols - 1) + MIM_UNIT, top_y + 1.0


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

track_x, x = d.track_positions(order, TRACK_WIDE)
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
    _, top_y = d.resistor(X0 + 1.0, y, w, l, net_a, net_b, RES_SEGMENT)
    y = top_y + 2.0
res_right = max(X0 + 2.0 + 2 * 2.08 + min(l, RES_SEGMENT) + 6 for _, _, l, _, _ in RES)
d.tap_strip(X0 - 2.0, res_right, ring_y0, "n")
d.tap_strip(X0 - 2.0, res_right, y, "n")
d.tap_column(X0 - 2.0, ring_y0, y + 0.5, "n")
d.tap_column(res_right - 0.5, ring_y0, y + 0.5, "n")
d.line("vss", ring_y0 + 0.25, X0 - 1.7)
print(f"resistor section up to y = {y:.1f} um")

# NMOS group and the two PMOS in wells of their own
y = group(NMOS_ORDER, "n", "vss", X0, y + 3.0)
for name, tie in OWN_WELLS:
    y = group([name], "p", tie, X0, y + 3.0)

# MIM section
right, y = mim_array(X0 + 6.0, y + 6.0)
for name, size, top_net, bottom_net in MIM_FF:
    y = d.mim_single(X0 + 6.0, y + 2.0, size, top_net, bottom_net)
print(f"MIM section up to y = {y:.1f} um")

# PMOS group, with XMC1P's well below it
for name, tie in OWN_WELLS_TOP:
    y = group([name], "p", tie, X0, y + 3.0)
y = group(PMOS_ORDER, "p", "vdd", X0, y + 3.0)
print(f"transistor groups up to y = {y:.1f} um")

# Spines of the local nets
for net in LOCAL:
    ys = sorted(d.pins[net])
    d.rect("met2", spine_x[net] - 0.16, ys[0] - 0.16, spine_x[net] + 0.16, ys[-1] + 0.16)
    for py in ys:
        d.via1(spine_x[net], py)
    print(f"spine {net}: x = {spine_x[net]:.2f} um, {len(ys)} pins from y = {ys[0]:.1f} to {ys[-1]:.1f} um")

# Tracks and their taps
east_x = d.top.dbbox().right + 3.0
for net in sorted(EAST):
    track_x[net] = east_x
    east_x += 0.82
# The supplies run the whole height: they shield in from csa_out.
span, full = d.tracks(track_x, TRACK_WIDE, list(TRACK_WIDE) + shields)

# Tie the shields to vss above and below the tracks
d.tie_shields(track_x, span, full, shields)

# Port labels at the top of their tracks
for net in PORTS:
    d.label(net, track_x[net], span[net][1])

d.guard(track_x["vss"])
d.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
