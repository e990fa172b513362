# adapulse drawing primitives
import math
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
    "met2_label": (69, 5), "met2_pin": (69, 16),
}

# MOS rows
SD = 0.30
SD_END = 0.40
BAR_GAP = 0.25
BAR = 0.33
BAR_PITCH = 0.6
TRACK_SPACE = 0.9


def grid(value):
    return int(round(value * 200.0)) * 5


def steps(start, stop, pitch, size):
    # Centres of contacts of one size spread evenly over [start, stop]
    count = max(1, int((stop - start - size) / pitch) + 1)
    span = (count - 1) * pitch
    first = (start + stop) / 2 - span / 2
    return [first + i * pitch for i in range(count)]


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


def row_width(islands, l, sd, end=SD_END):
    total = 0.0
    for strip_nets, gate_nets in islands:
        total += 2 * end + (len(strip_nets) - 2) * sd + len(gate_nets) * l + 0.9
    return total - 0.9


def row_height(wf, levels, bars=1):
    return 0.85 + 0.6 * (levels - 1), wf + 1.23 + BAR_PITCH * (bars - 1)


def strap_levels(islands):
    nets = {n for strip_nets, _ in islands for n in strip_nets}
    drains = len(nets) - 1
    return max(1, drains + (1 if drains > 1 else 0))


def finger_rows(kind, w, l, nf, rows, drain, gate, source, sd=SD):
    """Rows of a plain multi-finger device, source strips at both ends of each row."""
    per_row = nf // rows
    nets = [source if i % 2 == 0 else drain for i in range(per_row + 1)]
    return [(kind, w / nf, l, [(nets, [gate] * per_row)], gate, sd)] * rows


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*pair) for layer, pair in LAYERS.items()}
        # Connections to the tracks, drawn once the tracks are placed
        self.lines = []
        # Nets joined by a local spine instead of a track: their strips collect in pins
        self.local = set()
        self.pins = {}
        # Nets whose straps and gate lines leave a row on its east side
        self.east = set()

    def rect(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.Box(grid(min(x0, x1)), grid(min(y0, y1)),
                                                         grid(max(x0, x1)), grid(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.rect("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, 0.32)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.37)
        self.square("met3", x, y, 0.4)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, 0.4)
        self.square("met4", x, y, 0.4)

    def line(self, net, y, x_end, layer="met1", width=0.4):
        self.lines.append((net, y, x_end, layer, width))

    def mos_row(self, x0, y0, kind, wf, l, islands, gate, sd=SD, shield_to=None):
        """Islands of fingers of one width and length, each island a list of strip nets and gate nets.
        Gates on the row's gate nets (one net, or a tuple of them) join poly bars above, one level a
        net; the others are dummies, tied below to a strip of their own net. Returns the right edge."""
        bars = (gate,) if isinstance(gate, str) else tuple(gate)
        implant = "psdm" if kind == "p" else "nsdm"
        strips, gates, spans = strips_of(x0, islands, l, sd, shield_to)
        for left, x in spans:
            self.rect("diff", left, y0, x, y0 + wf)
            self.rect(implant, left - 0.125, y0 - 0.125, x + 0.125, y0 + wf + 0.125)
        right = spans[-1][1]

        # Nets of the straps: source on top, the rest below in levels
        top_net = islands[0][0][0]
        bottom_nets = []
        for _, _, net in strips:
            if net != top_net and net not in bottom_nets:
                bottom_nets.append(net)
        # The net with the fewest strips takes the strap next to the row, and a strap of the source
        # net shields it from the next one.
        bottom_nets.sort(key=lambda n: sum(1 for s in strips if s[2] == n))
        if len(bottom_nets) > 1:
            bottom_nets.insert(1, top_net)
        bar_y0 = y0 + wf + BAR_GAP
        top_y0 = bar_y0 + BAR_PITCH * (len(bars) - 1) + BAR + 0.25
        top_y1 = top_y0 + 0.4

        # Strips: contacts, li and first metal
        ys = steps(y0 + 0.06, y0 + wf - 0.06, 0.34, 0.17) if wf >= 0.29 else [y0 + wf / 2]
        for sx0, sx1, net in strips:
            cx = (sx0 + sx1) / 2
            for cy in ys:
                self.square("licon", cx, cy, 0.17)
            self.rect("li", cx - 0.085, ys[0] - 0.165, cx + 0.085, ys[-1] + 0.165)
            mcys = steps(ys[0] - 0.085, ys[-1] + 0.085, 0.36, 0.17)
            for cy in mcys:
                self.square("mcon", cx, cy, 0.17)
            low, high = mcys[0] - 0.145, mcys[-1] + 0.145
            if net in self.local:
                self.pins.setdefault(net, []).append((low + high) / 2)
            elif net == top_net:
                high = top_y1
            else:
                level = bottom_nets.index(net)
                if level == 0:
                    low = y0 - 0.85
                else:
                    strap = y0 - 0.65 - 0.6 * level
                    self.via1(cx, mcys[0])
                    self.rect("met2", cx - 0.16, strap, cx + 0.16, mcys[0])
                    self.via1(cx, strap)
            self.rect("met1", cx - 0.145, low, cx + 0.145, high)

        # Straps
        def strap(net, y_low, y_high):
            first = min(s[0] for s in strips if s[2] == net) + 0.05
            last = max(s[1] for s in strips if s[2] == net) - 0.05
            if net in self.east:
                self.rect("met1", first, y_low, last, y_high)
                self.line(net, (y_low + y_high) / 2, last - 0.1)
            else:
                self.rect("met1", x0, y_low, last, y_high)
                self.line(net, (y_low + y_high) / 2, x0 + 0.1)

        if top_net not in self.local:
            strap(top_net, top_y0, top_y1)
        for level, net in enumerate(bottom_nets):
            y_strap = y0 - 0.65 - 0.6 * level
            if net not in self.local:
                strap(net, y_strap - 0.2, y_strap + 0.2)

        # Gates: poly fingers up to the bar of their net, pads below for dummies
        for gx, net, left_strip in gates:
            if net in bars:
                level = bars.index(net)
                self.rect("poly", gx, y0 - 0.13, gx + l, bar_y0 + BAR_PITCH * level)
            else:
                self.rect("poly", gx, y0 - 0.58, gx + l, y0 + wf + 0.13)
                pad = max(l, 0.27)
                cx = gx + l / 2
                self.rect("poly", cx - pad / 2, y0 - 0.58, cx + pad / 2, y0 - 0.25)
                self.square("licon", cx, y0 - 0.415, 0.17)
                self.rect("npc", cx - 0.185, y0 - 0.6, cx + 0.185, y0 - 0.23)
                owner = left_strip if left_strip[2] == net else next(
                    s for s in strips if s[0] >= gx + l - 0.001)
                ox = (owner[0] + owner[1]) / 2
                self.rect("li", min(ox, cx) - 0.085, y0 - 0.58, max(ox, cx) + 0.085, y0 - 0.25)
                self.rect("li", ox - 0.085, y0 - 0.58, ox + 0.085, y0 + 0.2)

        # Bars: one level a gate net, cut where a finger of a higher level passes through
        npc_x = []
        for level, net in enumerate(bars):
            y_bar0 = bar_y0 + BAR_PITCH * level
            y_bar1 = y_bar0 + BAR
            pieces = [[]]
            for g in gates:
                if g[1] == net:
                    pieces[-1].append(g)
                elif g[1] in bars[level + 1:] and pieces[-1]:
                    pieces.append([])
            pieces = [piece for piece in pieces if piece]
            centres_all = []
            for piece in pieces:
                centres = []
                for gx, _, _ in piece:
                    centres += steps(gx, gx + l, 0.34, 0.27) if l >= 0.6 else [gx + l / 2]
                bx0 = min(piece[0][0], centres[0] - 0.135)
                bx1 = max(piece[-1][0] + l, centres[-1] + 0.135)
                self.rect("poly", bx0, y_bar0, bx1, y_bar1)
                for cx in centres:
                    self.square("licon", cx, (y_bar0 + y_bar1) / 2, 0.17)
                npc_x += [bx0, bx1]
                centres_all += centres
            if not centres_all:
                continue
            bar_y = (y_bar0 + y_bar1) / 2
            if net in self.east:
                self.rect("li", centres_all[0] - 0.085, y_bar0, right + 1.0, y_bar1)
                self.mcon(right + 0.9, bar_y)
                self.line(net, bar_y, right + 0.8)
            else:
                self.rect("li", x0 - 1.0, y_bar0, centres_all[-1] + 0.085, y_bar1)
                self.mcon(x0 - 0.9, bar_y)
                self.line(net, bar_y, x0 - 0.8)
        if npc_x:
            self.rect("npc", min(npc_x) - 0.1, bar_y0 - 0.02, max(npc_x) + 0.1,
                      bar_y0 + BAR_PITCH * (len(bars) - 1) + BAR + 0.02)

        # Shield each finger from its neighbours with a grounded column over the gate, tied to the
        # tap strip below
        if shield_to is not None:
            for gx, net, _ in gates:
                if net not in bars:
                    continue
                cx = gx + l / 2
                self.rect("li", cx - 0.085, shield_to - 0.4, cx + 0.085, y0 + wf + 0.08)
                self.rect("met1", cx - 0.145, y0 - 0.31, cx + 0.145, y0 + wf + 0.69)
                for cy in steps(y0 - 0.2, y0 + wf - 0.1, 0.5, 0.17):
                    self.square("mcon", cx, cy, 0.17)
        return right

    # Taps
    def tap_strip(self, x0, x1, y0, kind):
        implant = "nsdm" if kind == "p" else "psdm"
        self.rect("tap", x0, y0, x1, y0 + 0.5)
        self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.625)
        self.rect("li", x0, y0 + 0.085, x1, y0 + 0.415)
        self.rect("met1", x0, y0 + 0.085, x1, y0 + 0.415)
        # Keep the strip's contacts clear of the ring's columns, which carry their own.
        for cx in steps(x0 + 0.7, x1 - 0.7, 0.5, 0.17):
            self.square("licon", cx, y0 + 0.25, 0.17)
            self.square("mcon", cx, y0 + 0.25, 0.17)

    def tap_column(self, x0, y0, y1, kind):
        implant = "nsdm" if kind == "p" else "psdm"
        self.rect("tap", x0, y0, x0 + 0.5, y1)
        self.rect(implant, x0 - 0.125, y0 - 0.125, x0 + 0.625, y1 + 0.125)
        self.rect("li", x0 + 0.085, y0, x0 + 0.415, y1)
        for cy in steps(y0, y1, 0.5, 0.17):
            self.square("licon", x0 + 0.25, cy, 0.17)

    def ring(self, x0, y0, x1, y1, kind, tie):
        """Tap ring: strips along the bottom and top edges at y0 and y1, columns up the sides."""
        self.tap_strip(x0, x1, y0, kind)
        self.tap_strip(x0, x1, y1, kind)
        self.tap_column(x0, y0, y1 + 0.5, kind)
        self.tap_column(x1 - 0.5, y0, y1 + 0.5, kind)
        if tie in self.local:
            self.pins.setdefault(tie, []).append(y0 + 0.25)
        else:
            self.line(tie, y0 + 0.25, x0 + 0.3)

    def group(self, rows, kind, tie, x0, y0, place=None, shield=()):
        """Rows (name, kind, wf, l, islands, gate, sd) stacked with tap strips between them inside a
        tap ring. place(name, islands, l, sd, end, width) may move a row from the west edge.
        Returns the top edge."""
        print(f"group {tie}: {len(rows)} rows")
        ends = [sd if name in shield else SD_END for name, _, _, _, _, _, sd in rows]
        width = max(row_width(r[4], r[3], r[6], end) for r, end in zip(rows, ends))
        y = y0 + 0.5 + 0.3
        placed = []
        extent = []
        for index_row, ((name, rkind, wf, l, islands, gate, sd), end) in enumerate(zip(rows, ends)):
            bars = 1 if isinstance(gate, str) else len(gate)
            below, above = row_height(wf, strap_levels(islands), bars)
            y += below
            shield_to = y - below - 0.3 if name in shield else None
            x_row = x0 if place is None else place(name, islands, l, sd, end, width)
            extent.append((x_row, x_row + row_width(islands, l, sd, end)))
            self.mos_row(x_row, y, rkind, wf, l, islands, gate, sd, shield_to)
            y += above + 0.3
            placed.append(y)
            if index_row < len(rows) - 1:
                y += 0.5 + 0.3
        ring_x0 = min(low for low, _ in extent) - 2.0
        ring_x1 = max(high for _, high in extent) + 2.5
        for ys in placed[:-1]:
            self.tap_strip(ring_x0, ring_x1, ys, kind)
        self.ring(ring_x0, y0, ring_x1, y, kind, tie)
        if kind == "p":
            self.rect("nwell", ring_x0 - 0.2, y0 - 0.2, ring_x1 + 0.2, y + 0.7)
        return y + 0.5

    # Poly resistors of res_high_po
    def resistor(self, x0, y0, w, l, net_a, net_b, segment=90.0):
        """Straight bar for short or wide bodies, else a meander of horizontal segments
        with both heads on the left. Returns (right edge, top edge)."""
        head = 2.08
        count = 1 if (l <= segment or w > 1) else 2 * math.ceil(l / segment / 2)
        gap = 0.5
        pitch = w + gap
        # Magic counts each bend as one pitch of length: take the bends off the segments.
        length = (l - (count - 1) * pitch) / count if count > 1 else l
        xb0 = x0 + head
        xb1 = xb0 + length
        for i in range(count):
            yy = y0 + i * pitch
            self.rect("poly", xb0, yy, xb1, yy + w)
            self.rect("polyres", xb0, yy, xb1, yy + w)
            if i < count - 1:
                bx = xb1 if i % 2 == 0 else xb0 - w
                self.rect("poly", bx, yy, bx + w, yy + pitch + w)
                self.rect("polyres", bx, yy, bx + w, yy + pitch + w)
        top_y = y0 + (count - 1) * pitch + w

        def terminal(hx0, hx1, ty, net, route_up):
            self.rect("poly", hx0, ty, hx1, ty + w)
            lx0 = hx0 + 0.08 if hx1 <= xb0 + 0.001 else hx0
            for cy in steps(ty + 0.08, ty + w - 0.08, 0.36, 0.19):
                self.rect("licon", lx0, cy - 0.095, lx0 + 2.0, cy + 0.095)
            self.rect("li", lx0 - 0.08, ty + 0.08, lx0 + 2.08, ty + w - 0.08)
            mys = steps(ty + 0.08, ty + w - 0.08, 0.36, 0.17)
            for cx in steps(lx0, lx0 + 2.0, 0.36, 0.17):
                for cy in mys:
                    self.square("mcon", cx, cy, 0.17)
            self.rect("met1", lx0 - 0.05, min(mys) - 0.145, lx0 + 2.05, max(mys) + 0.145)
            cy = ty + w / 2
            if route_up is None:
                self.line(net, cy, lx0 + 1.0)
            else:
                self.rect("met1", lx0 + 0.8, cy, lx0 + 1.2, route_up)
                self.line(net, route_up, lx0 + 1.2)

        terminal(x0, xb0, y0, net_a, None)
        if count == 1:
            terminal(xb1, xb1 + head, y0, net_b, y0 + w + 1.0)
            top_y = y0 + w + 1.2
        else:
            terminal(x0, xb0, y0 + (count - 1) * pitch, net_b, None)
        x_right = max(xb1 + w, xb1 + (head if count == 1 else 0))
        for layer, grow in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.1)):
            self.rect(layer, x0 - grow, y0 - grow, x_right + grow, y0 + (count - 1) * pitch + w + grow)
        return x_right, top_y

    # MIM units on third metal
    def mim(self, x, y, size):
        # Contact each top plate through a small pad in its middle, the same on every unit, so that
        # the fringe from fourth metal to the bottom plate stays small and alike on every unit.
        self.rect("met3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
        self.rect("capm", x, y, x + size, y + size)
        cx, cy = x + size / 2, y + size / 2
        self.rect("met4", cx - 0.8, cy - 0.8, cx + 0.8, cy + 0.8)
        for dx in (-0.45, 0.0, 0.45):
            for dy in (-0.45, 0.0, 0.45):
                self.square("via3", cx + dx, cy + dy, 0.2)

    def mim_single(self, x0, y0, size, top_net, bottom_net):
        """One MIM with both plates led west to the tracks. Returns the top edge."""
        self.mim(x0, y0, size)
        self.rect("met3", x0 - 3.0, y0 - 0.14, x0, y0 + 1.0)
        self.line(bottom_net, y0 + 0.4, x0 - 2.5, "met3", 0.8)
        top_y = y0 + size + 1.8
        self.rect("met4", x0 + size / 2 - 0.5, y0 + size / 2, x0 + size / 2 + 0.5, top_y + 0.25)
        self.rect("met4", x0 - 3.5, top_y - 0.25, x0 + size / 2 + 0.5, top_y + 0.25)
        self.via3(x0 - 3.2, top_y)
        self.line(top_net, top_y, x0 - 3.0, "met3", 0.4)
        return top_y + 1.0

    # Tracks on second metal, one a net, and their taps
    def track_positions(self, order, wide, x=0.0):
        """x of each track, the first net of order furthest east. Returns the positions and the
        east edge."""
        track_x = {}
        for net in reversed(order):
            width = wide.get(net, 0.32)
            track_x[net] = x + width / 2
            x += width + TRACK_SPACE
        return track_x, x

    def tracks(self, track_x, wide, full=()):
        """Each track as far as its own taps reach, so that long neighbours do not couple, or the
        whole height for the nets in full. Returns each track's span."""
        span = {}
        for net, y_line, _, _, width in self.lines:
            low, high = span.get(net, (y_line, y_line))
            span[net] = (min(low, y_line - width / 2 - 0.3), max(high, y_line + width / 2 + 1.3))
        whole = (min(low for low, _ in span.values()), max(high for _, high in span.values()))
        for net in full:
            span[net] = whole
        for net, x in track_x.items():
            if net not in span:
                raise SystemExit(f"{self.name}: track {net} has no tap")
            width = wide.get(net, 0.32)
            low, high = span[net]
            self.rect("met2", x - width / 2, low, x + width / 2, high)
        for net, y_line, x_end, layer, width in self.lines:
            tx = track_x[net]
            overhang = 0.2 if tx > x_end else -0.2
            self.rect(layer, tx + overhang, y_line - width / 2, x_end, y_line + width / 2)
            if layer == "met1":
                for vy in steps(y_line - width / 2, y_line + width / 2, 0.32, 0.32):
                    self.via1(tx, vy)
            else:
                self.via2(tx, y_line)
        return span, whole

    def tie_shields(self, track_x, span, full, shields, ground="vss"):
        """Join the shield tracks to the ground track by first-metal bars above and below the bus."""
        for bar_y in (full[0] - 0.6, full[1] + 0.4):
            self.rect("met1", track_x[shields[-1]] - 0.2, bar_y - 0.2, track_x[ground] + 0.2, bar_y + 0.2)
            for net in shields + [ground]:
                low, high = span[net]
                self.rect("met2", track_x[net] - 0.16, min(low, bar_y - 0.2), track_x[net] + 0.16,
                          max(high, bar_y + 0.2))
                self.via1(track_x[net], bar_y)

    def guard(self, x_tie, tie="vss", margin=2.0):
        """Substrate guard ring around everything drawn so far, tied at the top and bottom to the
        track of tie at x_tie. Returns the ring's box."""
        box = self.top.dbbox()
        # Keep the corners on a 10 nm grid, so that the contacts centred between them stay on 5 nm.
        x0, y0 = [round(v - margin - 0.5, 2) for v in (box.left, box.bottom)]
        x1, y1 = round(box.right + margin + 0.5, 2), round(box.top + margin, 2)
        self.tap_strip(x0, x1, y0, "n")
        self.tap_strip(x0, x1, y1, "n")
        self.tap_column(x0, y0, y1 + 0.5, "n")
        self.tap_column(x1 - 0.5, y0, y1 + 0.5, "n")
        self.rect("met2", x_tie - 0.16, y0 + 0.09, x_tie + 0.16, y1 + 0.41)
        for y in (y0 + 0.25, y1 + 0.25):
            self.via1(x_tie, y)
        print(f"guard ring on {tie}: {x1 - x0:.1f} x {y1 + 0.5 - y0:.1f} um")
        return x0, y0, x1, y1 + 0.5

    def label(self, net, x, y_high):
        """Port pin and label on second metal, below y_high on a track at x."""
        self.rect("met2_pin", x - 0.16, y_high - 0.9, x + 0.16, y_high - 0.1)
        self.top.shapes(self.index["met2_label"]).insert(db.Text(net, db.Trans(grid(x), grid(y_high - 0.5))))

    def write(self, output):
        bbox = self.top.dbbox()
        print(f"cell {self.name}: {bbox.width():.1f} x {bbox.height():.1f} um")
        os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
        self.layout.write(output)
        print(f"wrote {output}")
