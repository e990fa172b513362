# adapulse buffer layout
import sys

from draw import SD, Drawing


def slots(pattern, parts, dummy):
    """Islands of a row from a string of slots, each D a dummy finger shorted to the dummy net."""
    return [([dummy, dummy], [dummy]) if slot == "D" else parts[slot] for slot in pattern]


# Input pair, interleaved A B B A A B B A A B B A: XM1 (A) owns the fb strips, XM2 (B) the fa strips,
# and each tail strip lies between one finger of each.
PAIR_STRIPS = ["fb", "tail", "fa", "tail"] * 3 + ["fb"]
PAIR_GATES = ["sh_out" if "fb" in pair else "out" for pair in zip(PAIR_STRIPS, PAIR_STRIPS[1:])]

# Device rows, bottom to top in each group: (name, kind, wf, l, islands, gate, sd)
# Sizes follow analog/buffer.spice. Units of one mirror share one finger width, so the narrower bias
# devices are drawn with more fingers of 4 um than the schematic's nf.
NMOS = [
    # z mirror
    ("mirror_z", "n", 2, 1, slots("DMD", {"M": (["z", "vss", "xd", "vss"], ["z"] * 3)}, "vss"), "z", SD),
    # XMN's twenty units in islands of one finger, XMNS as the middle island
    ("pull_down", "n", 2, 1,
     slots("D" + "U" * 10 + "R" + "U" * 10 + "D",
           {"U": (["vss", "out"], ["y"]), "R": (["vss", "z"], ["y"])}, "vss"), "y", SD),
    # XMMA and XMMB on one shared source strip
    ("mirror", "n", 4, 8, slots("DMD", {"M": (["da", "vss", "y"], ["da", "da"])}, "vss"), "da", SD),
    # input pair, common centroid
    ("pair", "n", 10, 2, slots("DMD", {"M": (PAIR_STRIPS, PAIR_GATES)}, "tail"), ("sh_out", "out"), SD),
    # XMNF, XM5, XMNB and XMNC as 5, 6, 2 and 1 fingers on shared vss strips
    ("bias_n", "n", 4, 1,
     slots("DMD", {"M": (["pfold", "vss"] * 3 + ["tail", "vss"] * 3 + ["nbias", "vss", "vcas"],
                         ["nbias"] * 14)}, "vss"), "nbias", SD),
]

PMOS = [
    ("cascode_bias", "p", 1, 8, slots("DMD", {"M": (["vdd", "vcas"], ["vcas"])}, "vdd"), "vcas", SD),
    # XMPI, XMPB and XMPN as 3, 4 and 2 fingers on shared vdd strips
    ("bias_p", "p", 8, 1,
     slots("DMD", {"M": (["z", "vdd"] * 2 + ["ib_buf", "vdd"] * 2 + ["nbias", "vdd"], ["ib_buf"] * 9)}, "vdd"),
     "ib_buf", SD),
    # cascodes, common centroid in islands of two fingers
    ("cascode", "p", 8, 1,
     slots("DABBAD", {"A": (["fa", "da", "fa"], ["vcas"] * 2), "B": (["fb", "y", "fb"], ["vcas"] * 2)}, "vdd"),
     "vcas", SD),
    # XMTA and XMTB mirrored about their replica XMPF
    ("source", "p", 8, 2,
     slots("DAFBD", {"A": (["fa", "sa"] * 3, ["pfold"] * 5), "F": (["pfold", "sf"] * 3, ["pfold"] * 5),
                     "B": (["sb", "fb"] * 3, ["pfold"] * 5)}, "vdd"), "pfold", SD),
    # XMP's twelve units in islands of one finger, XMPD as the middle island
    ("pull_up", "p", 10, 0.5,
     slots("D" + "U" * 6 + "R" + "U" * 6 + "D",
           {"U": (["vdd", "out"], ["x"]), "R": (["vdd", "xd"], ["xd"])}, "vdd"), ("x", "xd"), SD),
]

RES = [
    # name, w, l, net a, net b, segment
    ("XRX", 0.35, 300.0, "xd", "x", 20.0),
    ("XRZ", 0.35, 0.51, "y", "yz", 90.0),
    # source resistors with their replica in the middle, three alike bars
    ("XRTA", 0.35, 15.0, "vdd", "sa", 90.0),
    ("XRF", 0.35, 15.0, "vdd", "sf", 90.0),
    ("XRTB", 0.35, 15.0, "vdd", "sb", 90.0),
]

# MIMs: name, size, top plate, bottom plate. XCX stands beside the resistor section.
MIM_MILLER = ("XCC", 63.0, "yz", "out")
MIM_FILTER = ("XCX", 30.0, "x", "vdd")

PORTS = ["vdd", "vss", "sh_out", "out", "ib_buf"]

# Track order from the devices outward. The high-impedance nodes y and x lie next to vss between
# grounded shields, and out and yz, which swing with the output, lie at the far side.
TRACK_WIDE = {"vss": 2.0, "vdd": 2.0}
ORDER = ["vss", "y", "shield0", "x", "shield1", "da", "fa", "fb", "sa", "sb", "sf", "pfold", "nbias", "tail",
         "vcas", "z", "xd", "ib_buf", "sh_out", "shield2", "yz", "out", "vdd"]
SHIELDS = [net for net in ORDER if net.startswith("shield")]

d = Drawing("buffer")
track_x, x = d.track_positions(ORDER, TRACK_WIDE)
X0 = x + 3.0
print(f"{len(ORDER)} tracks, blocks start at x = {X0:.2f} um")

# NMOS group
y = d.group(NMOS, "n", "vss", X0, 2.0)

# Miller MIM
name, size, top_net, bottom_net = MIM_MILLER
y = d.mim_single(X0 + 6.0, y + 6.0, size, top_net, bottom_net)
print(f"{name} up to y = {y:.1f} um")

# PMOS group
y = d.group(PMOS, "p", "vdd", X0, y + 3.0)

# Resistor section, inside a substrate ring
ring_y0 = y + 3.0
y = ring_y0 + 2.0
res_right = X0
bars = {}
for name, w, l, net_a, net_b, segment in RES:
    right, top_y = d.resistor(X0 + 1.0, y, w, l, net_a, net_b, segment)
    bars[name] = (y, y + w, right)
    res_right = max(res_right, right)
    y = top_y + 2.0

# Widen the resist mask of the straight bars to its minimum width: one window over the three
# alike bars, and one over XRZ
for names in (["XRZ"], ["XRTA", "XRF", "XRTB"]):
    low = min(bars[name][0] for name in names)
    high = max(bars[name][1] for name in names)
    middle = (low + high) / 2
    half = max(high - low + 0.4, 1.3) / 2
    d.rect("rpm", X0 + 0.8, middle - half, max(bars[name][2] for name in names) + 0.2, middle + half)
res_right += 2.5
d.tap_strip(X0 - 2.0, res_right, ring_y0, "n")
d.tap_strip(X0 - 2.0, res_right, y, "n")
d.tap_column(X0 - 2.0, ring_y0, y + 0.5, "n")
d.tap_column(res_right - 0.5, ring_y0, y + 0.5, "n")
d.line("vss", ring_y0 + 0.25, X0 - 1.7)
print(f"resistor section up to y = {y:.1f} um")

# Filter MIM east of the resistor ring, its leads passing over the ring
name, size, top_net, bottom_net = MIM_FILTER
top_y = d.mim_single(res_right + 4.0, ring_y0 + 1.0, size, top_net, bottom_net)
print(f"{name} up to y = {top_y:.1f} um")

# Tracks and their taps
span, full = d.tracks(track_x, TRACK_WIDE, list(TRACK_WIDE) + SHIELDS)

# Tie the shields to vss above and below the tracks
d.tie_shields(track_x, span, full, SHIELDS)

# Port labels at the top of their tracks
for net in PORTS:
    d.label(net, track_x[net], span[net][1])

d.guard(track_x["vss"])
d.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/buffer.gds")
