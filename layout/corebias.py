# adapulse core bias layout
import sys

from draw import SD, Drawing

# Device table
# Sizes follow analog/csa_bias.spice and analog/fcs_bias.spice. w is the total width, rows splits the
# fingers into equal rows. Inner nets keep their schematic names, and nb3 of csa_bias is nbias.
MOS = [
    # name, kind, w, l, nf, rows, drain, gate, source
    # replicas, drawn with the finger of the device each copies
    ("XMR1", "n", 12, 2, 2, 1, "nb1", "nb1", "nr1"),
    ("XMR2", "n", 64, 2, 8, 1, "nb2", "nb2", "nr2"),
    ("XMRC", "n", 16, 0.5, 2, 1, "nbc", "nbc", "nrc"),
    ("XMV1", "p", 8, 0.25, 1, 1, "vc1", "vc1", "nv1"),
    ("XMV2", "p", 16, 0.25, 2, 1, "vc2", "vc2", "nv2"),
    # line filter capacitors
    ("XCFIB", "p", 80, 20, 4, 2, "vdd", "ibf", "vdd"),
    ("XCFNB1", "n", 33, 20, 3, 1, "vss", "nb1f", "vss"),
    ("XCFVC1", "p", 67, 20, 6, 2, "vdd", "vc1f", "vdd"),
    ("XCFNBC", "n", 67, 20, 6, 2, "vss", "nbcf", "vss"),
    ("XCFVC2", "p", 33, 20, 3, 1, "vdd", "vc2f", "vdd"),
    # bypass switches, the unfiltered end as source
    ("XBNIB", "n", 2, 0.15, 1, 1, "ibf", "hold_p", "ib_core"),
    ("XBPIB", "p", 2, 0.15, 1, 1, "ibf", "hold_b", "ib_core"),
    ("XBNNB1", "n", 2, 0.15, 1, 1, "nb1f", "byp_p", "nb1"),
    ("XBPNB1", "p", 2, 0.15, 1, 1, "nb1f", "byp_b", "nb1"),
    ("XBNVC1", "n", 2, 0.15, 1, 1, "vc1f", "byp_p", "vc1"),
    ("XBPVC1", "p", 2, 0.15, 1, 1, "vc1f", "byp_b", "vc1"),
    ("XBNNB2", "n", 8, 0.15, 1, 1, "nb2f", "byp_p", "nb2"),
    ("XBPNB2", "p", 8, 0.15, 1, 1, "nb2f", "byp_b", "nb2"),
    ("XBNNBC", "n", 2, 0.15, 1, 1, "nbcf", "byp_p", "nbc"),
    ("XBPNBC", "p", 2, 0.15, 1, 1, "nbcf", "byp_b", "nbc"),
    ("XBNVC2", "n", 2, 0.15, 1, 1, "vc2f", "byp_p", "vc2"),
    ("XBPVC2", "p", 2, 0.15, 1, 1, "vc2f", "byp_b", "vc2"),
    # bypass control
    ("XBY1", "p", 4, 0.15, 1, 1, "byp_s", "hold", "vdd"),
    ("XBY2", "p", 4, 0.15, 1, 1, "byp_b", "boost", "byp_s"),
    ("XBY3", "n", 1, 0.15, 1, 1, "byp_b", "hold", "vss"),
    ("XBY4", "n", 1, 0.15, 1, 1, "byp_b", "boost", "vss"),
    ("XBY5", "n", 1, 0.15, 1, 1, "byp_p", "byp_b", "vss"),
    ("XBY6", "p", 2, 0.15, 1, 1, "byp_p", "byp_b", "vdd"),
    # cascode gate diodes and the push-mode I0
    ("XMVS", "n", 0.8, 1, 1, 1, "vpc", "nbias", "vss"),
    ("XMVN", "n", 1, 2, 1, 1, "vnc", "vnc", "vss"),
    ("XI0D", "n", 12, 1, 3, 1, "i0_core", "i0_core", "vss"),
    ("XCLI0", "n", 1, 0.15, 1, 1, "i0_core", "cd_b", "vss"),
    ("XSI0B", "p", 2, 1, 1, 1, "i0_core", "bst_b", "qi0"),
    ("XSI0C", "p", 2, 1, 1, 1, "qi0", "cd_b", "qi1"),
    ("XMI0B", "p", 80, 0.5, 20, 1, "qi1", "vpc", "vdd"),
    # Iadj switches
    ("XSD0", "n", 1, 0.15, 1, 1, "d0", "iadj0_p", "ia"),
    ("XSD1", "n", 1, 0.15, 1, 1, "d1", "iadj1_p", "ia"),
    ("XSD2", "n", 1, 0.15, 1, 1, "d2", "iadj2_p", "ia"),
    ("XSD3", "n", 1, 0.15, 1, 1, "d3", "iadj3_p", "ia"),
    ("XSNA9", "n", 1, 0.15, 1, 1, "qn9", "bst_p", "y"),
    ("XSNB", "n", 1, 0.15, 1, 1, "qnb", "bst_p", "y"),
    ("XSFB9", "n", 1, 0.15, 1, 1, "qf9", "bst_p", "x"),
    ("XSPFB9", "n", 1, 0.15, 1, 1, "qp9", "bst_p", "xp"),
]

# Control inverters: (output, input) of each stage, NMOS w=1 and PMOS w=2 at minimum length
INVERTERS = {
    "XIH1": ("hold_b", "hold"), "XIH3": ("hold_p", "hold_b"), "XIH5": ("hold_d", "hold_p"),
    "XIH7": ("hold_e", "hold_d"), "XIF1": ("fast_b", "fast"), "XIF3": ("fast_p", "fast_b"),
    "XICD1N": ("cd_b", "comdir"), "XICD2N": ("cd_p", "cd_b"), "XIBS1N": ("bst_b", "boost"),
    "XIBS2N": ("bst_p", "bst_b"), "XIHD1N": ("hd_b", "hold"), "XIHD2N": ("hd_p", "hd_b"),
    "XIA01N": ("iadj0_b", "iadj0"), "XIA02N": ("iadj0_p", "iadj0_b"),
    "XIA11N": ("iadj1_b", "iadj1"), "XIA12N": ("iadj1_p", "iadj1_b"),
    "XIA21N": ("iadj2_b", "iadj2"), "XIA22N": ("iadj2_p", "iadj2_b"),
    "XIA31N": ("iadj3_b", "iadj3"), "XIA32N": ("iadj3_p", "iadj3_b"),
}
for name, (output, driver) in INVERTERS.items():
    pmos = {"XIH1": "XIH2", "XIH3": "XIH4", "XIH5": "XIH6", "XIH7": "XIH8", "XIF1": "XIF2",
            "XIF3": "XIF4"}.get(name, name[:-1] + "P")
    MOS.append((name, "n", 1, 0.15, 1, 1, output, driver, "vss"))
    MOS.append((pmos, "p", 2, 0.15, 1, 1, output, driver, "vdd"))

# Rows of single-finger devices of one size, one island each, the source strip first
GATHERED = {
    "hold_n": ["XIH1", "XIH3", "XIH5", "XIH7"],
    "hold_p": ["XIH2", "XIH4", "XIH6", "XIH8"],
    "fast_n": ["XIF1", "XIF3", "XBY5"],
    "fast_p": ["XIF2", "XIF4", "XBY6"],
    "boost_n": ["XIBS1N", "XIHD1N", "XIBS2N", "XIHD2N"],
    "boost_p": ["XIBS1P", "XIHD1P", "XIBS2P", "XIHD2P"],
    "comdir_n": ["XICD1N", "XICD2N", "XCLI0"],
    "comdir_p": ["XICD1P", "XICD2P"],
    "iadj01_n": ["XIA01N", "XIA02N", "XIA11N", "XIA12N"],
    "iadj01_p": ["XIA01P", "XIA02P", "XIA11P", "XIA12P"],
    "iadj23_n": ["XIA21N", "XIA22N", "XIA31N", "XIA32N"],
    "iadj23_p": ["XIA21P", "XIA22P", "XIA31P", "XIA32P"],
    "bypass_n1": ["XBNIB", "XBNNB1"],
    "bypass_n2": ["XBNVC1", "XBNNBC"],
    "bypass_n3": ["XBNVC2"],
    "bypass_p1": ["XBPIB", "XBPNB1"],
    "bypass_p2": ["XBPVC1", "XBPNBC"],
    "bypass_p3": ["XBPVC2"],
    "dac_switch": ["XSD0", "XSD1", "XSD2", "XSD3"],
    "x_switch": ["XSFB9"],
    "xp_switch": ["XSPFB9"],
}

# Matched arrays of single-finger units, one island a unit: D a dummy, the other letters units.
# The DAC bits sit in one common-centroid row around the lone LSB unit, mirrored about it, with the
# ten units of the diode spread over the row. The diodes of the pull-half mirrors take the middle.
UNITS = {
    # name: kind, w, l, source, {slot: (drain, gate)}, slots
    "dac": ("n", 1, 1, "vss", {"U": ("iu_core", "iu_core"), "0": ("d0", "iu_core"), "1": ("d1", "iu_core"),
                               "2": ("d2", "iu_core"), "3": ("d3", "iu_core")},
            "DU32U3U32U3U101U3U23U3U23UD"),
    "pull_mirror": ("n", 1, 1, "vss", {"Q": ("qn9", "na"), "Y": ("y", "na"), "A": ("na", "na")},
                    "DQQQQYAQQQQQD"),
    "push_mirror": ("p", 1, 1, "vdd", {"Y": ("yp", "ia"), "A": ("ia", "ia"), "N": ("na", "ia")}, "DYAND"),
}

# Mirrors of two-finger slots around a drain strip, with shared source strips between the slots and
# a dummy at each end. Slots mirror about the middle, so each copy shares the diode's centroid.
PAIRED = {
    # name: kind, finger width, l, source, gate nets (bar order), {slot: (drain, gate)}, slots
    "bias_mirror": ("p", 10, 1, "vdd", ("ibf", "ib_core"),
                    {"0": ("ib_core", "ib_core"), "1": ("nb1", "ibf"), "2": ("nb2", "ibf"), "3": ("nbias", "ibf"),
                     "4": ("nbc", "ibf")}, "12312044021321"),
    "cascode_mirror": ("n", 8, 1, "vss", ("nbias",),
                       {"3": ("nbias", "nbias"), "4": ("vc1", "nbias"), "5": ("vc2", "nbias")}, "453354"),
}

# Copies of the 10 nA unit on iu_core, plain rows of the unit finger with dummies at the ends.
# boost_floor holds XMNB and XMFB1 in one row, the others take a row an island.
COPIES = {
    # name: list of (fingers, drain) islands
    "boost_floor": [(5, "qnb"), (2, "x")],
    "XMFB9": [(54, "qf9")],
    "XMPFB1": [(30, "xp")],
    "XMPFB9": [(54, "qp9")] * 4,
}

# Poly resistors
RES = [
    # name, w, l, net a, net b
    ("XRFIB", 0.35, 24085, "ib_core", "ibf"),
    ("XRFNB1", 0.35, 24085, "nb1", "nb1f"),
    ("XRFVC1", 0.35, 6018.366, "vc1", "vc1f"),
    ("XRFNB2", 0.35, 6018.366, "nb2", "nb2f"),
    ("XRFVC2", 0.35, 2006.122, "vc2", "vc2f"),
    ("XRFNBC", 0.35, 1002.578, "nbc", "nbcf"),
    ("XRV1", 0.35, 22.11, "vdd", "nv1"),
    ("XRV2", 0.35, 43.19, "vdd", "nv2"),
]
RES_REPLICA = [
    ("XRR1", 0.35, 24.12, "nr1", "vss"),
    ("XRR2", 0.35, 14.08, "nr2", "vss"),
    ("XRRC", 0.35, 44.29, "nrc", "vss"),
]
# Fold the filters at 150 um, which holds each 24 Mohm line to about 140 um of height
RES_SEGMENT = 150.0

MIMS = [("XCY", 9, "y", "vss"), ("XCYP", 15.8, "yp", "vdd")]

# Groups of rows, from the bottom up
# The PMOS replicas stand right above their resistors, the NMOS replicas right above theirs. The
# Iadj rows close the NMOS group next to XCY and the push mirror opens the PMOS group next to XCYP,
# which keeps x, xp, y and yp to a few rows each. The control inverters stand above the span of the
# filtered lines' tracks, so that their gate lines do not cross those tracks.
CSA_PMOS = ["XMV1", "XMV2", "bypass_p1", "bypass_p2", "bypass_p3", "XBPNB2", "XCFVC2", "XCFVC1", "XCFIB",
            "bias_mirror"]
NMOS = ["XMR1", "XMR2", "XMRC", "bypass_n1", "bypass_n2", "bypass_n3", "XBNNB2", "XCFNB1", "XCFNBC",
        "cascode_mirror", "hold_n", "fast_n", "bypass_nor", "XMVS", "XMVN", "XI0D", "comdir_n", "boost_n",
        "iadj01_n", "iadj23_n", "XMPFB9", "xp_switch", "XMPFB1", "XMFB9", "x_switch", "boost_floor", "dac",
        "dac_switch", "y_switch", "pull_mirror"]
FCS_PMOS = ["push_mirror", "cascode_gates", "XMI0B", "i0_switch", "comdir_p", "boost_p", "iadj01_p",
            "iadj23_p", "bypass_control", "hold_p", "fast_p"]

PORTS = ("vdd vss hold fast boost comdir iadj0 iadj1 iadj2 iadj3 ib_core iu_core csa_out cr hold_p hold_b "
         "hold_d hold_e fast_b fast_p nb1f vc1f vc2f nbcf nb2f x y xp yp vnc vpc i0_core cd_p bst_p bst_b "
         "hd_p hd_b").split()
# csa_out and cr pass by the cell: they get a labelled stub and no track
UNUSED = ["csa_out", "cr"]

# Track order from the devices outward on the west side: a wide vss, then the loop nodes, the
# filtered lines and the bypass controls, each followed by a grounded shield track
# The bypass and hold controls get shields as well: beside nb1 and nbc over 190 um, byp_b put 8 fF
# on each, and the wake-up excursion at tt doubled.
TRACK_WIDE = {"vss": 2.0, "vdd": 2.0}
SHIELDED = ["x", "xp", "y", "yp", "ibf", "nb1f", "vc1f", "nb2f", "nbcf", "vc2f", "byp_b", "byp_p", "hold_b",
            "hold_p"]


def device(name):
    return next(m for m in MOS if m[0] == name)


def plain(count, source, drain):
    """Strip nets of a row of count fingers, source strips first."""
    return [source if i % 2 == 0 else drain for i in range(count + 1)]


def dummy(source):
    return ([source, source], [source])


def rows_of(name):
    """Rows (kind, wf, l, islands, gate, sd) of one entry."""
    if name in GATHERED:
        entries = [device(n) for n in GATHERED[name]]
        _, kind, w, l = entries[0][:4]
        islands = [([source, drain], [gate]) for _, _, _, _, _, _, drain, gate, source in entries]
        gates = tuple(dict.fromkeys(entry[7] for entry in entries))
        return [(kind, w, l, islands, gates, SD)]
    if name == "bypass_nor":
        # XBY3 and XBY4 share their drain
        return [("n", 1, 0.15, [(["vss", "byp_b", "vss"], ["hold", "boost"])], ("hold", "boost"), SD)]
    if name == "bypass_control":
        # the series pair of the NOR
        return [("p", 4, 0.15, [(["vdd", "byp_s", "byp_b"], ["hold", "boost"])], ("hold", "boost"), SD)]
    if name == "i0_switch":
        # stacked boost and push-mode switches
        return [("p", 2, 1, [(["i0_core", "qi0", "qi1"], ["bst_b", "cd_b"])], ("bst_b", "cd_b"), SD)]
    if name == "y_switch":
        # both boost switches on y share its strip
        return [("n", 1, 0.15, [(["qn9", "y", "qnb"], ["bst_p", "bst_p"])], "bst_p", SD)]
    if name == "cascode_gates":
        # XMVR and XMVP drawn ABBA, the drain strips of XMVR at the island's ends
        islands = [dummy("vdd"), (["vpc", "vdd", "vnc", "vdd", "vpc"], ["vpc"] * 4), dummy("vdd")]
        return [("p", 4, 0.5, islands, "vpc", SD)]
    if name in UNITS:
        kind, w, l, source, units, slots = UNITS[name]
        islands = [dummy(source) if slot == "D" else ([source, units[slot][0]], [units[slot][1]])
                   for slot in slots]
        gates = tuple(dict.fromkeys(gate for _, gate in units.values()))
        return [(kind, w, l, islands, gates, SD)]
    if name in PAIRED:
        kind, wf, l, source, gates, units, slots = PAIRED[name]
        strips, fingers = [source], []
        for slot in slots:
            drain, gate = units[slot]
            strips += [drain, source]
            fingers += [gate, gate]
        islands = [dummy(source), (strips, fingers), dummy(source)]
        return [(kind, wf, l, islands, gates, SD)]
    if name in COPIES:
        islands = [(plain(count, "vss", drain), ["iu_core"] * count) for count, drain in COPIES[name]]
        if name == "boost_floor":
            islands = [islands]
        else:
            islands = [[island] for island in islands]
        return [("n", 1, 1, [dummy("vss")] + row + [dummy("vss")], "iu_core", SD) for row in islands]
    _, kind, w, l, nf, rows, drain, gate, source = device(name)
    per_row = nf // rows
    return [(kind, w / nf, l, [(plain(per_row, source, drain), [gate] * per_row)], gate, SD)] * rows


def group(names, kind, tie, y0):
    rows = [(name, *row) for name in names for row in rows_of(name)]
    return d.group(rows, kind, tie, X0, y0)


def resistors(entries, y0):
    """Resistors in a substrate ring. Returns the top edge."""
    y = y0 + 2.0
    right = X0
    for name, w, l, net_a, net_b in entries:
        # Fold the short bars into two legs: one leg's rpm would stay under its 1.27 um width.
        segment = RES_SEGMENT if l > RES_SEGMENT else 0.6 * l
        x_right, top_y = d.resistor(X0 + 1.0, y, w, l, net_a, net_b, segment)
        right = max(right, x_right)
        y = top_y + 2.0
    right += 3.0
    d.tap_strip(X0 - 2.0, right, y0, "n")
    d.tap_strip(X0 - 2.0, right, y, "n")
    d.tap_column(X0 - 2.0, y0, y + 0.5, "n")
    d.tap_column(right - 0.5, y0, y + 0.5, "n")
    d.line("vss", y0 + 0.25, X0 - 1.7)
    print(f"resistors {' '.join(entry[0] for entry in entries)} up to y = {y:.1f} um")
    return y + 0.5


# Check that every device of the table is placed
drawn = [n for names in GATHERED.values() for n in names] + ["XBY1", "XBY2", "XBY3", "XBY4", "XSI0B", "XSI0C",
                                                             "XSNA9", "XSNB"]
drawn += [name for name in CSA_PMOS + NMOS + FCS_PMOS if any(m[0] == name for m in MOS)]
missing = [m[0] for m in MOS if m[0] not in drawn]
if missing:
    raise SystemExit(f"corebias: devices not placed: {' '.join(missing)}")

# Floorplan: tracks on the left, one column of sections beside them
d = Drawing("corebias")
nets = []
for name in CSA_PMOS + NMOS + FCS_PMOS:
    for kind, wf, l, islands, gate, sd in rows_of(name):
        for strips, gates in islands:
            nets += strips + gates
for entry in RES + RES_REPLICA:
    nets += [entry[3], entry[4]]
for entry in MIMS:
    nets += [entry[2], entry[3]]
nets += [p for p in PORTS if p not in UNUSED]
# The boost switches' inner nodes hang on x, xp and y while boosted, and take the tracks next to
# the rows: with long lines across the bus, 62 fF on qn9 and 39 fF on qnb cost the boosted pull
# loop at 0.1 nA 3 degrees of margin.
order = ["vss", "qn9", "qnb", "qf9", "qp9"]
shields = []
for net in SHIELDED:
    shields.append(f"shield{len(shields)}")
    order += [net, shields[-1]]
for net in nets:
    if net not in order and net != "vdd":
        order.append(net)
order.append("vdd")
track_x, x = d.track_positions(order, TRACK_WIDE)
X0 = x + 3.0
print(f"{len(order)} tracks, sections start at x = {X0:.2f} um")

# Filter resistors and the PMOS replicas' own
y = resistors(RES, 2.0)
y = group(CSA_PMOS, "p", "vdd", y + 3.0)

# NMOS replicas' resistors and the NMOS group
y = resistors(RES_REPLICA, y + 3.0)
y = group(NMOS, "n", "vss", y + 3.0)

# Loop load capacitors
for name, size, top_net, bottom_net in MIMS:
    y = d.mim_single(X0 + 6.0, y + 4.0, size, top_net, bottom_net)
print(f"MIM section up to y = {y:.1f} um")

# FCS PMOS group
y = group(FCS_PMOS, "p", "vdd", y + 3.0)
print(f"transistor groups up to y = {y:.1f} um")

# Tracks and their taps; the supplies and shields run the whole height
span, full = d.tracks(track_x, TRACK_WIDE, list(TRACK_WIDE) + shields)

# Tie the shields to vss above and below the tracks
d.tie_shields(track_x, span, full, shields)

# Port labels at the top of their tracks, stubs for the unused ports west of the bus
for net in PORTS:
    if net not in UNUSED:
        d.label(net, track_x[net], span[net][1])
for index, net in enumerate(UNUSED):
    stub_x = track_x["vdd"] - 3.0 - 1.5 * index
    d.rect("met2", stub_x - 0.16, full[1] - 3.0, stub_x + 0.16, full[1])
    d.label(net, stub_x, full[1])

d.guard(track_x["vss"])
d.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/corebias.gds")
