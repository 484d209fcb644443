# First integrator layout

import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
SD = 0.45
TRACK = 0.6
CAP = 15.66


def snap(value):
    return round(value / GRID) * GRID


class Pen:
    """Draws rectangles in um, through an offset and an optional flip in y."""

    def __init__(self, cell, layout):
        self.cell = cell
        self.layout = layout
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.dx = 0.0
        self.dy = 0.0
        self.flip = False
        self.mirror = False
        self.net = None
        self.wires = []

    def to(self, x, y):
        return self.dx + (-x if self.mirror else x), self.dy + (-y if self.flip else y)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        xa, ya = self.to(x0, y0)
        xb, yb = self.to(x1, y1)
        box = db.Box(round(min(xa, xb) * 1000), round(min(ya, yb) * 1000),
                     round(max(xa, xb) * 1000), round(max(ya, yb) * 1000))
        self.cell.shapes(self.index[layer]).insert(box)
        net = net or self.net
        if net and layer.startswith("met"):
            self.wires.append((layer, box, net))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, x, y, text, pin=True, half=0.1):
        xa, ya = self.to(x, y)
        spec = PIN[layer] if pin else TEXT[layer]
        target = self.layout.layer(*spec)
        if pin:
            self.cell.shapes(target).insert(db.Box(
                round((xa - half) * 1000), round((ya - half) * 1000),
                round((xa + half) * 1000), round((ya + half) * 1000)))
        self.cell.shapes(target).insert(db.Text(text, db.Trans(round(xa * 1000), round(ya * 1000))))


def contacts(length, size, space, margin):
    """Centres of a row of cuts along a length, kept on the grid."""
    count = max(1, int((length - 2 * margin + space) / (size + space) + 1e-9))
    span = count * size + (count - 1) * space
    start = snap((length - span) / 2 + size / 2)
    return [snap(start + i * (size + space)) for i in range(count)]


# Vias and stacks

def via1(pen, x, y, net=None):
    pen.square("via1", x, y, 0.075)
    pen.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
    pen.rect("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15, net)


def via2(pen, x, y, net=None):
    pen.square("via2", x, y, 0.1)
    pen.rect("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15, net)
    pen.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)


def via3(pen, x, y, net=None):
    pen.square("via3", x, y, 0.1)
    pen.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)
    pen.rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)


# MOSFET with every pin on its top edge

class Mos:
    """A MOSFET of nf fingers of width w, pins reached from above.

    Diffusion sits on y = 0..w. Gates of the first gate net join on a poly
    bar above the diffusion, those of a second one on a bar below it. Each
    source or drain net gets a met2 bus above the top bar, and one of its
    met1 strips continues to the top edge as its pin.
    """

    def __init__(self, kind, w, l, sd_nets, gate_nets, lvt=True):
        self.kind, self.w, self.l = kind, w, l
        self.sd_nets, self.gate_nets = sd_nets, gate_nets
        self.lvt = lvt
        self.nf = len(gate_nets)
        self.pitch = l + SD
        self.diff_width = snap(self.nf * l + (self.nf + 1) * SD)
        self.buses = list(dict.fromkeys(sd_nets))
        self.gates = list(dict.fromkeys(gate_nets))
        self.left = -0.9
        self.right = snap(self.diff_width + (0.9 if len(self.gates) > 1 else 0.0))
        self.top = snap(w + 1.1 + len(self.buses) * 0.6 + 0.1)

    def bus_y(self, net):
        return snap(self.w + 1.1 + self.buses.index(net) * 0.6)

    def draw(self, pen):
        """Draws at the pen's origin; returns {net: [local x of its pins]}."""
        w, l = self.w, self.l
        pins = {}
        pen.rect("diff", 0, 0, self.diff_width, w)

        # gate fingers and bars
        top_bar = (w + 0.35, w + 0.8)
        bottom_bar = (-0.8, -0.35)
        starts = [SD + i * self.pitch for i in range(self.nf)]
        for gx, net in zip(starts, self.gate_nets):
            if net == self.gates[0]:
                pen.rect("poly", gx, -0.13, gx + l, top_bar[1])
            else:
                pen.rect("poly", gx, bottom_bar[0], gx + l, w + 0.13)
        first = [gx for gx, n in zip(starts, self.gate_nets) if n == self.gates[0]]
        pen.rect("poly", -0.75, top_bar[0], first[-1] + l, top_bar[1])
        pins[self.gates[0]] = [self.gate_contact(pen, -0.525, w + 0.575, self.gates[0])]
        if len(self.gates) > 1:
            second = [gx for gx, n in zip(starts, self.gate_nets) if n == self.gates[1]]
            xr = self.diff_width
            pen.rect("poly", second[0], bottom_bar[0], xr + 0.75, bottom_bar[1])
            pins.setdefault(self.gates[1], []).append(self.gate_contact(pen, xr + 0.525, -0.575, self.gates[1]))

        # source and drain strips
        licons = contacts(w, 0.17, 0.17, 0.1) if w >= 0.5 else [snap(w / 2)]
        mcons = contacts(w, 0.17, 0.19, 0.1) if w >= 0.5 else [snap(w / 2)]
        extent = {}
        pinned = set()
        for index, net in enumerate(self.sd_nets):
            xc = snap(SD / 2 + index * self.pitch)
            pen.rect("li", xc - 0.085, 0, xc + 0.085, w)
            for y in licons:
                pen.square("licon", xc, y, 0.085)
            for y in mcons:
                pen.square("mcon", xc, y, 0.085)
            by = self.bus_y(net)
            top = by + 0.31 if net in pinned else self.top
            pen.rect("met1", xc - 0.13, min(mcons) - 0.145, xc + 0.13, top, net)
            pen.square("via1", xc, by + 0.15, 0.075)
            if net not in pinned:
                pinned.add(net)
                pins.setdefault(net, []).append(xc)
            lo, hi = extent.get(net, (xc, xc))
            extent[net] = (min(lo, xc), max(hi, xc))
        for net, (lo, hi) in extent.items():
            by = self.bus_y(net)
            pen.rect("met2", lo - 0.16, by, hi + 0.16, by + 0.3, net)
        return pins

    def gate_contact(self, pen, x, y, net):
        pen.rect("poly", x - 0.225, y - 0.225, x + 0.225, y + 0.225)
        pen.square("licon", x, y, 0.085)
        pen.rect("npc", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        pen.rect("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        pen.square("mcon", x, y, 0.085)
        pen.rect("met1", x - 0.145, y - 0.145, x + 0.145, self.top, net)
        return x


def fingers(d, s, nf):
    """Source and drain nets of nf fingers, sources at both ends when nf is even."""
    return [s if i % 2 == 0 else d for i in range(nf + 1)]


def switch(kind, w, l, d, g, s, nf=1):
    return Mos(kind, snap(w / nf), l, fingers(d, s, nf), [g] * nf)


# Rows

class Row:
    """MOSFETs side by side over a tap strip, pins toward the channel.

    A row that faces down is drawn flipped about its base line. Devices
    listed as mirrored are drawn flipped in x about their own origin.
    """

    def __init__(self, kind, base=0.0, down=False, rail_span=None):
        self.kind, self.base, self.down = kind, base, down
        self.rail_span = rail_span
        self.rail = "vss" if kind == "n" else "vdd"
        self.items = []

    def add(self, x, mos, mirror=False):
        self.items.append((snap(x), mos, mirror))

    def pack(self, x, devices, gap=0.6, mirror=False):
        """Places devices left to right from x; returns the x after them."""
        for mos in devices:
            if mirror:
                origin = x + mos.right
                self.add(origin, mos, True)
                x = origin - mos.left + gap
            else:
                origin = x - mos.left
                self.add(origin, mos)
                x = origin + mos.right + gap
        return x

    def extent(self, mos, x, mirror):
        return (x - mos.right, x - mos.left) if mirror else (x + mos.left, x + mos.right)

    def edge(self):
        return max(m.top for _, m, _ in self.items)

    def channel_edge(self):
        return self.base - self.edge() if self.down else self.base + self.edge()

    def draw(self, pen):
        """Draws the row; returns its pins as (net, x)."""
        pen.dy, pen.flip = self.base, self.down
        pins = []
        spans = [self.extent(m, x, mi) for x, m, mi in self.items]
        x_lo = min(a for a, _ in spans) - 0.3
        x_hi = max(b for _, b in spans) + 0.3
        edge = self.edge()
        w_max = max(m.w for _, m, _ in self.items)
        for x, mos, mirror in self.items:
            pen.dx, pen.mirror = x, mirror
            for net, xs in mos.draw(pen).items():
                for xp in xs:
                    pen.rect("met1", xp - 0.13, mos.top - 0.1, xp + 0.13, edge, net)
                    pins.append((net, x - xp if mirror else x + xp))
            if mos.lvt and not self.all_lvt():
                pen.rect("lvtn", -0.3, -0.3, mos.diff_width + 0.3, mos.w + 0.3)
        pen.dx, pen.mirror = 0.0, False

        # implants and threshold
        implant = "nsdm" if self.kind == "n" else "psdm"
        pen.rect(implant, x_lo, -0.2, x_hi, w_max + 0.2)
        if self.all_lvt():
            pen.rect("lvtn", x_lo, -0.3, x_hi, w_max + 0.35)

        # tap strip and rail
        tap_implant = "psdm" if self.kind == "n" else "nsdm"
        pen.rect("tap", x_lo, -1.55, x_hi, -1.1)
        pen.rect(tap_implant, x_lo - 0.125, -1.675, x_hi + 0.125, -0.975)
        pen.rect("li", x_lo, -1.55, x_hi, -1.1)
        for xc in contacts(x_hi - x_lo, 0.17, 0.33, 0.1):
            pen.square("licon", x_lo + xc, -1.325, 0.085)
            pen.square("mcon", x_lo + xc, -1.325, 0.085)
        lo, hi = self.rail_span or (x_lo - 0.2, x_hi + 0.2)
        pen.rect("met1", min(lo, x_lo - 0.2), -1.7, max(hi, x_hi + 0.2), -0.95, self.rail)
        if self.kind == "p":
            pen.rect("nwell", x_lo - 0.4, -2.0, x_hi + 0.4, w_max + 0.45)
        pen.dy, pen.flip = 0.0, False
        self.x_lo, self.x_hi = x_lo, x_hi
        self.rail_y = self.base + (1.325 if self.down else -1.325)
        return pins

    def all_lvt(self):
        return all(m.lvt for _, m, _ in self.items)


# Channels

class Channel:
    """Horizontal met2 tracks between two rows; each entry of tracks is one
    track, shared by nets whose spans do not overlap."""

    def __init__(self, bottom, tracks):
        self.bottom = snap(bottom)
        self.tracks = tracks
        self.row_of = {}
        for index, entry in enumerate(tracks):
            for net in entry:
                self.row_of[net] = index
        self.top = snap(self.bottom + 1.2 + (len(tracks) - 1) * TRACK)
        self.points = {}
        self.vias = {}

    def y(self, net):
        return snap(self.bottom + 0.6 + self.row_of[net] * TRACK)

    def attach(self, net, x):
        self.points.setdefault(net, []).append(x)

    def stub(self, pen, net, x, edge):
        ty = self.y(net)
        lo, hi = sorted((edge, ty))
        pen.rect("met1", x - 0.13, lo - (0.16 if ty == lo else 0), x + 0.13, hi + (0.16 if ty == hi else 0), net)
        near = [v for v in self.vias.get(net, []) if abs(v - x) < 0.5]
        if near:
            pen.rect("met1", min(x, near[0]) - 0.13, ty - 0.16, max(x, near[0]) + 0.13, ty + 0.16, net)
        else:
            via1(pen, x, ty, net)
            self.vias.setdefault(net, []).append(x)
        self.attach(net, x)

    def draw(self, pen):
        spans = {}
        for net, xs in self.points.items():
            lo, hi = min(xs) - 0.3, max(xs) + 0.3
            ty = self.y(net)
            pen.rect("met2", lo, ty - 0.15, hi, ty + 0.15, net)
            spans.setdefault(self.row_of[net], []).append((lo, hi, net))
        for index, entry in spans.items():
            entry.sort()
            for (a0, a1, an), (b0, b1, bn) in zip(entry, entry[1:]):
                if b0 < a1 + 0.3:
                    print(f"integrator: error: {an} and {bn} overlap on one track", file=sys.stderr)


def trunk(pen, net, x, low, high):
    """A met3 riser from the track of net in one channel to another."""
    ya, yb = low.y(net), high.y(net)
    pen.rect("met3", x - 0.2, ya - 0.2, x + 0.2, yb + 0.2, net)
    via2(pen, x, ya, net)
    via2(pen, x, yb, net)
    low.attach(net, x)
    high.attach(net, x)


def drop(pen, net, x, y_from, channel, width=0.6):
    """A met4 wire from y_from down to the track of net, with its via stack."""
    ty = channel.y(net)
    pen.rect("met4", x - width / 2, ty - 0.2, x + width / 2, y_from, net)
    via3(pen, x, ty, net)
    via2(pen, x, ty, net)
    channel.attach(net, x)


def rows_channel(pen, below, channel, above):
    """Draws a channel with its two rows and their stubs."""
    for row in (below, above):
        for net, x in row.draw(pen):
            channel.stub(pen, net, x, row.channel_edge())


def stack(pen, x, y, net, low="met1", high="met3"):
    """Vias from one metal up to another at a point."""
    order = ["met1", "met2", "met3", "met4"]
    for layer in order[order.index(low):order.index(high)]:
        {"met1": via1, "met2": via2, "met3": via3}[layer](pen, x, y, net)


def mim(pen, x, y, width, height, top_net, bottom_net, grow=(0.14, 0.14, 0.14, 0.14)):
    """A cap_mim_m3_1 with its plate grown (left, bottom, right, top) and via3 over the top plate."""
    pen.rect("capm", x, y, x + width, y + height)
    pen.rect("met3", x - grow[0], y - grow[1], x + width + grow[2], y + height + grow[3], bottom_net)


def via3_field(pen, x0, y0, x1, y1, net, pitch=0.8):
    """Via3 cuts over a top plate, inside the box given."""
    for x in contacts(x1 - x0, 0.2, pitch - 0.2, 0.1):
        for y in contacts(y1 - y0, 0.2, pitch - 0.2, 0.1):
            pen.square("via3", x0 + x, y0 + y, 0.1)
    pen.rect("met4", x0, y0, x1, y1, net)


SPACING = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}


def check_shorts(pen):
    """Reports wires of different nets that touch or come closer than the spacing."""
    found = 0
    for layer, space in SPACING.items():
        nets = {}
        for lay, box, net in pen.wires:
            if lay == layer:
                nets.setdefault(net, db.Region()).insert(box)
        for net, region in nets.items():
            region.merge()
            others = db.Region()
            for other, r in nets.items():
                if other != net:
                    others += r
            hits = region.sized(round(space * 1000) - 1).interacting(others)
            for poly in hits.each():
                names = sorted({o for o, r in nets.items() if o != net and not r.interacting(db.Region(poly)).is_empty()})
                box = poly.bbox()
                print(f"integrator: short: {layer} {net} near {names} at ({box.left/1000:.2f}, {box.bottom/1000:.2f})", file=sys.stderr)
                found += 1
    return found


# Nets of each side; the negative side mirrors the positive one about the centre

SIDES = {
    "p": dict(inp="inp", sum="sumn", res="resp", dpref="vrefp", dnref="vrefn", levela="vrefp",
              levelb="vcm", top="top_p", ha="half_a_p", hb="half_b_p", tap="tap_p", out="outp",
              vo="vop", shift="shift_p", share="share_p", ctrl="ctrl_p", fold="foldp", sink="sinkp"),
    "n": dict(inp="inn", sum="sump", res="resn", dpref="vrefn", dnref="vrefp", levela="vcm",
              levelb="vrefn", top="top_n", ha="half_a_n", hb="half_b_n", tap="tap_n", out="outn",
              vo="von", shift="shift_n", share="share_n", ctrl="ctrl_n", fold="foldn", sink="sinkn"),
}
PAIRS = [(SIDES["p"][key], SIDES["n"][key]) for key in SIDES["p"] if SIDES["p"][key] != SIDES["n"][key]]
ARRAY_X = 7.0
PITCH_X = CAP + 1.48
CENTRE = snap(ARRAY_X + (4 * PITCH_X - 1.48) / 2)


def mirrored(x):
    return snap(2 * CENTRE - x)


def pack_both(rows, x, slots, gap=0.6):
    """Places slots left to right on the positive side and mirrors them onto the negative one.

    A slot maps a row to a function of the side's nets that returns a device.
    """
    for slot in slots:
        built = {row: make(SIDES["p"]) for row, make in slot.items()}
        left = min(m.left for m in built.values())
        width = max(m.right for m in built.values()) - left
        origin = x - left
        for row, make in slot.items():
            row.add(origin, built[row])
            row.add(mirrored(origin), make(SIDES["n"]), True)
        x = origin + left + width + gap
    return x


def pack_leftward(row, x_right, devices, gap=0.6):
    """Places mirrored devices from x_right toward the left."""
    for mos in devices:
        origin = x_right + mos.left
        row.add(origin, mos, True)
        x_right = origin - mos.right - gap
    return x_right


def nmos(w, l, sd, g, lvt=False):
    return Mos("n", w, l, sd, g, lvt)


def pmos(w, l, sd, g):
    return Mos("p", w, l, sd, g)


def tg(wn, wp, d, s, gate, gate_b, nf=1):
    """Slot of an NMOS and a PMOS switch in parallel."""
    return (lambda nets: switch("n", wn, 0.15, nets.get(d, d), nets.get(gate, gate), nets.get(s, s), nf),
            lambda nets: switch("p", wp, 0.35, nets.get(d, d), nets.get(gate_b, gate_b), nets.get(s, s), nf))


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("integrator")
    pen = Pen(cell, layout)

    # OTA rows
    ota_n = Row("n", base=11.0)
    x = ota_n.pack(0.5, [nmos(5, 0.5, ["vss", "refn_mid"], ["ibias"]), nmos(4, 0.5, ["refn_mid", "ibias"], ["vcn"]),
                         nmos(3.125, 0.5, ["vss", "mirp_mid"], ["ibias"]), nmos(2, 0.5, ["mirp_mid", "vbp"], ["vcn"])],
                   gap=0.5)
    pack_leftward(ota_n, mirrored(0.5), [nmos(1.25, 0.5, ["vss", "vcp"], ["ibias"]),
                                         nmos(0.42, 3, ["vss", "vcn"], ["vcn"]),
                                         nmos(0.42, 1, ["vcn", "ibias"], ["ibias"])], gap=0.5)
    units = "ABBAABBA"
    pair = nmos(5, 0.5, ["tail" if i % 2 == 0 else ("foldp" if units[i // 2] == "A" else "foldn") for i in range(17)],
                ["sumn" if units[i // 2] == "A" else "sump" for i in range(16)], lvt=True)
    pair_x = snap(CENTRE - pair.diff_width / 2)
    ota_n.add(pair_x, pair)
    group = [
        {ota_n: lambda nets: nmos(13.3, 2, fingers(nets["sink"], "vss", 3), ["cmc"] * 3)},
        {ota_n: lambda nets: nmos(4, 0.5, fingers(nets["vo"], nets["sink"], 4), ["vcn"] * 4)},
        {ota_n: lambda nets: nmos(5, 0.5, fingers("tail", "vss", 4), ["ibias"] * 4)},
    ]

    # pack the long sinks closer to the pair
    # Their fingers stay at 13.3 um, because one over 13.9 um leaves diffusion more than 15 um from the tap strip (LU.2).
    gap = 0.3
    width = sum(make(SIDES["p"]).right - make(SIDES["p"]).left + gap for slot in group for make in slot.values())
    pack_both([ota_n], pair_x - 1.1 - width, group, gap=gap)

    channel_ota = Channel(ota_n.channel_edge() + 0.2, [
        ("sumn", "sump"), ("vss",), ("ibias",), ("cmc",), ("tail",), ("sinkp", "sinkn"), ("refn_mid",),
        ("mirp_mid",), ("share_p", "share_n"), ("ctrl_p", "ctrl_n"), ("vcn",), ("vbp",), ("vcp",),
        ("foldp", "foldn"), ("vop", "von"), ("refp_mid",), ("vdd",)])

    ota_p = Row("p", down=True)
    ota_p.pack(0.5, [pmos(8, 0.5, ["vdd", "refp_mid"], ["vbp"]), pmos(7.5, 0.35, ["refp_mid", "vbp"], ["vcp"])])
    pack_leftward(ota_p, mirrored(0.5), [pmos(1, 1, ["vdd", "vcp"], ["vcp"]), pmos(2, 0.5, ["vdd", "vcn"], ["vbp"])])
    group = [
        {ota_p: lambda nets: pmos(8, 0.5, fingers(nets["fold"], "vdd", 16), ["vbp"] * 16)},
        {ota_p: lambda nets: pmos(7.5, 0.35, fingers(nets["vo"], nets["fold"], 4), ["vcp"] * 4)},
    ]
    pack_both([ota_p], CENTRE - 25.5, group)
    ota_p.base = snap(channel_ota.top + 0.2 + ota_p.edge())

    # feedback and CMFB switches
    sw2_p = Row("p", base=snap(ota_p.base + 2.65))
    sw2_n = Row("n", down=True, rail_span=(0.0, mirrored(0.0)))
    slots = [tg(4, 8, "vo", "out", "trk", "trkb", 2), tg(4, 8, "shift", "vcm", "trk", "trkb", 2),
             tg(4, 8, "vo", "shift", "ser", "serb", 2), tg(0.5, 1, "share", "vcm", "p2", "p2b"),
             tg(0.5, 1, "share", "vo", "p1", "p1b"),
             (lambda nets: switch("n", 0.5, 0.15, nets["ctrl"], "p2", "ibias"), None),
             (lambda nets: switch("n", 0.5, 0.15, nets["ctrl"], "p1", "cmc"), None)]
    pack_both([sw2_n, sw2_p], 4.5, [{row: make for row, make in zip((sw2_n, sw2_p), slot) if make} for slot in slots])
    channel_sw2 = Channel(sw2_p.channel_edge() + 0.2, [
        ("trkb",), ("serb",), ("p1b",), ("p2b",), ("vcm",), ("vop", "von"), ("outp", "outn"),
        ("shift_p", "shift_n"), ("share_p", "share_n"), ("ctrl_p", "ctrl_n"), ("cmc",), ("ibias",),
        ("trk",), ("ser",), ("p1",), ("p2",)])
    sw2_n.base = snap(channel_sw2.top + 0.2 + sw2_n.edge())

    # sampling switches
    sw1_n = Row("n", base=snap(sw2_n.base + 2.65))
    sw1_p = Row("p", down=True, rail_span=(0.0, mirrored(0.0)))
    slots = [tg(0.42, 0.42, "tap", "res", "p1d", "p1db"), tg(0.42, 0.42, "tap", "vcm", "p2d", "p2db"),
             tg(4, 8, "top", "vcm", "p1", "p1b", 2), tg(4, 8, "top", "sum", "p2", "p2b", 2),
             tg(2, 4, "ha", "inp", "smp", "smpb"), tg(2, 4, "ha", "levela", "tst", "tstb"),
             tg(2, 4, "ha", "dpref", "dp", "dpb"), tg(2, 4, "ha", "dnref", "dn", "dnb"),
             tg(2, 4, "hb", "inp", "smp", "smpb"), tg(2, 4, "hb", "levelb", "tst", "tstb"),
             tg(2, 4, "hb", "dpref", "dp", "dpb"), tg(2, 4, "hb", "dnref", "dn", "dnb")]
    pack_both([sw1_n, sw1_p], 6.0, [dict(zip((sw1_n, sw1_p), slot)) for slot in slots])

    # reset switch of Cg's middle node, ahead of the others where the row has room
    pack_both([sw1_p], 3.2, [{sw1_p: lambda nets: switch("p", 0.42, 0.35, cg_mid(nets), "p1b", "vcm")}])
    channel_sw1 = Channel(sw1_n.channel_edge() + 0.2, [
        ("p1",), ("p2",), ("smp",), ("tst",), ("dp",), ("dn",), ("p1d",), ("p2d",),
        ("vcm",), ("vrefp",), ("vrefn",), ("sumn", "sump"), ("top_p", "top_n"), ("half_a_p", "half_a_n"),
        ("half_b_p", "half_b_n"), ("tap_p", "tap_n"), ("inp", "inn"), ("resp", "resn"),
        ("p1b",), ("p2b",), ("smpb",), ("tstb",), ("dpb",), ("dnb",), ("p1db",), ("p2db",), ("mid_p", "mid_n")])
    sw1_p.base = snap(channel_sw1.top + 0.2 + sw1_p.edge())

    # rows and their channels
    rows_channel(pen, ota_n, channel_ota, ota_p)
    rows_channel(pen, sw2_p, channel_sw2, sw2_n)
    rows_channel(pen, sw1_n, channel_sw1, sw1_p)

    parts = dict(layout=layout, cell=cell, pen=pen, rows=(ota_n, ota_p, sw2_p, sw2_n, sw1_n, sw1_p),
                channels=(channel_ota, channel_sw2, channel_sw1), pair=(pair_x, pair))
    capacitors(parts)
    risers(parts)
    return parts

def riser(pen, net, x, y_from, channel, taps=()):
    """A met3 wire from y_from to the track of net, with via2 at the track and at each tap."""
    ty = channel.y(net)
    ys = [y_from, ty] + list(taps)
    pen.rect("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2, net)
    via2(pen, x, ty, net)
    for y in taps:
        via2(pen, x, y, net)
    channel.attach(net, x)


# Array of 0.5 pF units: one kind a row, each side's nets leave on its own edge
ARRAY_ROWS = [
    [("cs", "ha", "p"), ("cs", "hb", "n"), ("cs", "ha", "n"), ("cs", "hb", "p")],
    [("ls", "", "p"), ("ls", "", "n"), ("ls", "", "n"), ("ls", "", "p")],
    [("ls", "", "n"), ("ls", "", "p"), ("ls", "", "p"), ("ls", "", "n")],
    [("cf", "", "p"), ("cf", "", "n"), ("cf", "", "n"), ("cf", "", "p")],
    [("cf", "", "n"), ("cf", "", "p"), ("cf", "", "p"), ("cf", "", "n")],
]
TAB = (6.0, 9.66)
VERTICAL_M4 = {"top": 6.6, "out": 4.6, "sum": 3.4}
VERTICAL_M3 = {"ha": 5.35, "hb": 4.2, "shift": 2.4, "out": 1.2}
Y_JOG = 12.0

# Extra space under the first Cf row. The strap of outn above the last C_LS row faces the strap
# of sumn below it, and at the usual spacing that coupling (10.7 fF against 3.9 fF from outp to
# sump) cost the drawn integrator 5 to 6 dB of gain with the long output sinks.
CF_SPACE = 3.0


def unit_nets(kind, half, side):
    nets = SIDES[side]
    if kind == "cs":
        return nets["top"], nets[half], "top", half
    if kind == "ls":
        return nets["out"], nets["shift"], "out", "shift"
    return nets["sum"], nets["out"], "sum", "out"


def side_x(x, side):
    return x if side == "p" else mirrored(x)


def cg_mid(nets):
    return nets["tap"].replace("tap", "mid")


def capacitors(parts):
    pen = parts["pen"]
    channel_ota, channel_sw2, channel_sw1 = parts["channels"]
    sw1_p = parts["rows"][5]

    # CMFB capacitors under the OTA
    cap_x = [snap(CENTRE - 0.74 - 8.5 - 1.48 - 8.5), snap(CENTRE - 0.74 - 8.5)]
    for x, (top, bottom) in zip(cap_x, (("ctrl", "share"), ("cmc", "vo"))):
        for side in "pn":
            nets = SIDES[side]
            top_net, bottom_net = nets.get(top, top), nets.get(bottom, bottom)
            x0 = x if side == "p" else mirrored(x + 8.5)
            mim(pen, x0, 0.0, 8.5, 8.5, top_net, bottom_net)
            via3_field(pen, x0 + 0.3, 0.3, x0 + 8.2, 8.2, top_net)
            leg = side_x(x + 2.0, side)
            riser(pen, bottom_net, leg, 8.5, channel_ota)
            lift = side_x(x + 6.0, side)
            pen.rect("met4", lift - 0.3, 4.0, lift + 0.3, 10.4, top_net)
            via3(pen, lift, 10.2, top_net)
            riser(pen, top_net, lift, 10.2, channel_ota)

    # Cg beside each side's Cs, under the Cs row
    # Cg is two MIMs in series on one met3 bottom plate, the node between them. The tap side is
    # then a top plate, so it goes down to its track on met4.
    y_cg = snap(sw1_p.base + 1.7 + 1.3)
    size = 1.2
    half = size / 2
    for side in "pn":
        nets = SIDES[side]
        mid = cg_mid(nets)
        x0 = side_x(ARRAY_X + 0.5, side) - (size if side == "n" else 0.0)
        x1 = side_x(ARRAY_X + 0.5 + size + 0.9, side) - (size if side == "n" else 0.0)
        mim(pen, x0, y_cg, size, size, nets["top"], mid)
        mim(pen, x1, y_cg, size, size, nets["tap"], mid)
        pen.rect("met3", min(x0, x1) + size, y_cg - 0.14, max(x0, x1), y_cg + size + 0.14, mid)
        riser(pen, mid, snap((x0 + x1 + size) / 2), y_cg, channel_sw1)

        # top plates
        for x, net in ((x0, nets["top"]), (x1, nets["tap"])):
            via3_field(pen, x + half - 0.2, y_cg + half - 0.2, x + half + 0.2, y_cg + half + 0.2, net)
        xv = side_x(VERTICAL_M4["top"], side)
        pen.rect("met4", min(xv, x0 + half) - 0.3, y_cg + half - 0.3, max(xv, x0 + half) + 0.3, y_cg + half + 0.3,
                 nets["top"])
        drop(pen, nets["tap"], x1 + half, y_cg + half + 0.2, channel_sw1)

    # unit rows
    y = y_cg + 1.1 + 0.14 + 1.2
    array_right = ARRAY_X + 4 * PITCH_X - 1.48
    tops = {}
    strips_at = {}
    kind = None
    for row in ARRAY_ROWS:
        if row[0][0] == "cf" and kind == "ls":
            y += CF_SPACE
        kind = row[0][0]
        strips = list(dict.fromkeys(unit_nets(*unit)[1] for unit in row if unit[2] == "p"))
        strips += list(dict.fromkeys(unit_nets(*unit)[1] for unit in row if unit[2] == "n"))
        extension = 0.45 + (len(strips) - 1) * 0.7 + 0.3
        uy = snap(y + extension)
        for column, (kind, half, side) in enumerate(row):
            top, bottom, _, _ = unit_nets(kind, half, side)
            ux = snap(ARRAY_X + column * PITCH_X)
            index = strips.index(bottom)
            sy = snap(uy - 0.45 - index * 0.7)
            mim(pen, ux, uy, CAP, CAP, top, bottom)

            # bottom plate: a narrow tab down to its own strip, to keep off the others
            pen.rect("met3", ux + TAB[0], sy - 0.3, ux + TAB[1], uy, bottom)
            for xc in contacts(TAB[1] - TAB[0], 0.2, 0.6, 0.2):
                pen.square("via2", ux + TAB[0] + xc, sy, 0.1)

            # top plate: covered by its own met4 only, with a tab to the strap beside the row
            via3_field(pen, ux + 0.3, uy + 0.3, ux + 15.36, uy + 15.36, top)
            if side == "p":
                pen.rect("met4", ux + TAB[0], uy - 1.1, ux + TAB[1], uy + 0.3, top)
            else:
                pen.rect("met4", ux + TAB[0], uy + 15.36, ux + TAB[1], uy + 16.6, top)

        # straps beside the row and strips under it, out to each side's verticals
        for side in "pn":
            units = [u for u in row if u[2] == side]
            top, _, top_key, _ = unit_nets(*units[0])
            band = (uy - 1.1, uy - 0.3) if side == "p" else (uy + 15.8, uy + 16.6)
            xv = side_x(VERTICAL_M4[top_key], side)
            lo, hi = (xv - 0.3, array_right - 0.3) if side == "p" else (ARRAY_X + 0.3, xv + 0.3)
            pen.rect("met4", lo, band[0], hi, band[1], top)
            tops.setdefault((side, top_key), []).append(snap(sum(band) / 2))
            for unit in units:
                _, bottom, _, bottom_key = unit_nets(*unit)
                sy = snap(uy - 0.45 - strips.index(bottom) * 0.7)
                if (side, bottom_key, sy) in strips_at:
                    continue
                strips_at[(side, bottom_key, sy)] = bottom
                xv = side_x(VERTICAL_M3[bottom_key], side)
                lo, hi = (xv - 0.3, array_right - 0.3) if side == "p" else (ARRAY_X + 0.3, xv + 0.3)
                pen.rect("met2", lo, sy - 0.2, hi, sy + 0.2, bottom)
        y = uy + CAP + 0.14 + 1.2
    parts["array"] = (ARRAY_X, y_cg, array_right, y - 1.2)

    # verticals down each edge
    for side in "pn":
        nets = SIDES[side]
        for key, target in (("ha", channel_sw1), ("hb", channel_sw1), ("shift", channel_sw2), ("out", channel_sw2)):
            ys = [sy for (s, k, sy) in strips_at if s == side and k == key]
            riser(pen, nets[key], side_x(VERTICAL_M3[key], side), max(ys), target, taps=ys)
        drop(pen, nets["top"], side_x(VERTICAL_M4["top"], side), max(tops[(side, "top")]), channel_sw1)
        drop(pen, nets["out"], side_x(VERTICAL_M4["out"], side), max(tops[(side, "out")]), channel_sw2)

        # summing node: down the edge over a shield, under the OTA rows to the input pair
        xs = side_x(VERTICAL_M4["sum"], side)
        drop(pen, nets["sum"], xs, max(tops[(side, "sum")]), channel_sw1)
        pen.rect("met4", xs - 0.3, Y_JOG - 0.3, xs + 0.3, channel_sw1.y(nets["sum"]), nets["sum"])
        pair_x, pair = parts["pair"]
        xg = pair_x - 0.525 if side == "p" else pair_x + pair.diff_width + 0.525
        xd = xg - 1.0 if side == "p" else xg + 1.0
        pen.rect("met4", min(xs, xd) - 0.3, Y_JOG - 0.3, max(xs, xd) + 0.3, Y_JOG + 0.3, nets["sum"])
        drop(pen, nets["sum"], xd, Y_JOG, channel_ota)
        pen.rect("met3", xs - 0.3, Y_JOG + 0.7, xs + 0.3, channel_sw1.bottom, "vss")
        stack(pen, xs, parts["rows"][3].rail_y, "vss")
        via2(pen, xs, channel_ota.y("vss"), "vss")
        channel_ota.attach("vss", xs)


def risers(parts):
    pen = parts["pen"]
    channel_ota, channel_sw2, channel_sw1 = parts["channels"]
    ota_n, ota_p, sw2_p, sw2_n, sw1_n, sw1_p = parts["rows"]

    # nets shared between channels
    for net, x in (("vcm", 10.0), ("p1", 10.9), ("p1b", 11.8), ("p2", 12.7), ("p2b", 13.6)):
        trunk(pen, net, x, channel_sw2, channel_sw1)
    for key, x in (("vo", 14.5), ("share", 17.2), ("ctrl", 18.1)):
        for side in "pn":
            trunk(pen, SIDES[side][key], side_x(x, side), channel_ota, channel_sw2)
    for net, x in (("cmc", 15.4), ("ibias", 16.3)):
        trunk(pen, net, x, channel_ota, channel_sw2)

    # supplies
    x = 0.3
    pen.rect("met3", x - 0.2, ota_n.rail_y - 0.2, x + 0.2, sw2_n.rail_y + 0.2, "vss")
    stack(pen, x, ota_n.rail_y, "vss")
    stack(pen, x, sw2_n.rail_y, "vss")
    via2(pen, x, channel_ota.y("vss"), "vss")
    channel_ota.attach("vss", x)
    x = mirrored(0.3)
    pen.rect("met3", x - 0.2, channel_ota.y("vdd") - 0.2, x + 0.2, sw1_p.rail_y + 0.2, "vdd")
    stack(pen, x, ota_p.rail_y, "vdd")
    stack(pen, x, sw1_p.rail_y, "vdd")
    via2(pen, x, channel_ota.y("vdd"), "vdd")
    channel_ota.attach("vdd", x)


PORTS = {
    "sw1": ["inp", "inn", "resp", "resn", "vrefp", "vrefn", "vcm", "p1", "p1b", "p1d", "p1db", "p2", "p2b",
            "p2d", "p2db", "dp", "dpb", "dn", "dnb", "smp", "smpb", "tst", "tstb"],
    "sw2": ["outp", "outn", "trk", "trkb", "ser", "serb"],
    "ota": ["ibias"],
}


def labels(parts):
    """Labels every port on its metal in the top cell."""
    pen = parts["pen"]
    channel_ota, channel_sw2, channel_sw1 = parts["channels"]
    for name, channel in (("sw1", channel_sw1), ("sw2", channel_sw2), ("ota", channel_ota)):
        for net in PORTS[name]:
            xs = channel.points[net]
            x = max(xs) if net in ("inn", "resn", "outn") else min(xs)
            pen.label("met2", x, channel.y(net), net)
    ota_n, sw1_p = parts["rows"][0], parts["rows"][5]
    pen.label("met1", CENTRE, ota_n.rail_y, "vss")
    pen.label("met1", CENTRE, sw1_p.rail_y, "vdd")


def main():
    parts = build()
    pen = parts["pen"]
    for channel in parts["channels"]:
        channel.draw(pen)
    labels(parts)
    shorts = check_shorts(pen)
    path = os.path.join("build", "gds", "integrator.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    parts["layout"].write(path)
    print(f"integrator: wrote {path}, {shorts} shorts")


if __name__ == "__main__":
    main()
