# adapulse bias layout
import sys

from draw import SD, Drawing, finger_rows

PORTS = "vdd vss iref en ib_core ib_shp ib_buf iu_core i0_core".split()

# Plain devices of analog/bias.spice
MOS = {
    # name: kind, w, l, nf, drain, gate, source
    "XMsleepp": ("p", 0.84, 0.5, 1, "sleep", "en", "vdd"),
    "XMsleepn": ("n", 0.42, 0.5, 1, "sleep", "en", "vss"),
    "XMawakep": ("p", 0.84, 0.5, 1, "awake", "sleep", "vdd"),
    "XMawaken": ("n", 0.42, 0.5, 1, "awake", "sleep", "vss"),
    "XMgate": ("n", 4, 0.5, 1, "iref", "awake", "ngate"),
    "XMpark": ("p", 0.42, 0.5, 1, "iref", "awake", "vdd"),
    "XMclamp": ("n", 0.42, 0.5, 1, "ngate", "sleep", "vss"),
    "XMdivide": ("n", 0.42, 11.6, 1, "pgate", "ngate", "vss"),
    "XMpark_pgate": ("p", 0.42, 0.5, 1, "pgate", "awake", "vdd"),
}


def mirror(kind, wf, l, gate, rail, slots, drains, unit):
    """One row of mirror units between dummies. A unit of one finger is its own island, a unit of
    two shares its drain between the fingers."""
    islands = []
    for slot in slots:
        net = drains.get(slot)
        if unit == 1:
            islands.append(([rail, net], [gate]) if net else ([rail, rail], [rail]))
        else:
            islands.append(([rail, net, rail], [gate, gate]) if net else ([rail, rail, rail], [rail, rail]))
    return (kind, wf, l, islands, gate, SD)


# The four 10 uA sinks, one finger each side of the middle, so that a gradient along the row moves
# all four alike, with dummies at the ends
SINKS = mirror("n", 4, 2, "ngate", "vss", "XABCEECBAX",
               {"A": "ngate", "B": "ib_core", "C": "ib_shp", "E": "ib_buf"}, 1)

# The 100 nA sources in units of two fingers, five a device, in mirrored groups of three
SOURCES = mirror("p", 0.56, 2, "pgate", "vdd", "XABCCBAABCCBAABCX",
                 {"A": "pgate", "B": "iu_core", "C": "i0_core"}, 2)

NMOS = [("sinks", *SINKS), ("XMdivide",), ("XMgate",), ("XMclamp",), ("XMsleepn",), ("XMawaken",)]
PMOS = [("sources", *SOURCES), ("XMpark_pgate",), ("XMpark",), ("XMsleepp",), ("XMawakep",)]

d = Drawing("bias")


def rows_of(entries):
    rows = []
    for entry in entries:
        if len(entry) > 1:
            rows.append(entry)
            continue
        kind, w, l, nf, drain, gate, source = MOS[entry[0]]
        rows += [(entry[0], *row) for row in finger_rows(kind, w, l, nf, 1, drain, gate, source)]
    return rows


# Tracks on the west side
order = ["vss", "ngate", "iref", "awake", "sleep", "en", "ib_core", "ib_shp", "ib_buf", "pgate",
         "iu_core", "i0_core", "vdd"]
wide = {"vss": 2.0, "vdd": 2.0}
track_x, x = d.track_positions(order, wide)
X0 = x + 3.0

# NMOS then PMOS
y = d.group(rows_of(NMOS), "n", "vss", X0, 2.0)
y = d.group(rows_of(PMOS), "p", "vdd", X0, y + 3.0)

span, _ = d.tracks(track_x, wide, ["vss", "vdd"])
d.guard(track_x["vss"])
for net in PORTS:
    d.label(net, track_x[net], span[net][1])
d.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias.gds")
