import sys

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvi": (75, 20), "lvtn": (125, 44), "hvntm": (125, 20), "lvid": (81, 60),
}
LABEL = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
FILL = {(22, 24): ("diff", "tap", "poly"), (62, 24): ("met1",), (105, 52): ("met2",), (107, 24): ("met3",), (112, 4): ("met4",),
        (117, 4): ()}  # fill-block layers, and the drawn layers each one leaves clear

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("core")


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def rect(name, x1, y1, x2, y2):
    box(LAYERS[name], x1, y1, x2, y2)


def label(name, text, x, y):
    cell.shapes(layout.layer(*LABEL[name])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def port(name, text, x, y, edge, width=0.5):
    """A run from x out to the block's side at x = edge, with the pin and label on its last micron."""
    rect(name, x, y - width / 2, edge, y + width / 2)
    inner = edge + 1.0 if edge < x else edge - 1.0
    box(PIN[name], edge, y - width / 2, inner, y + width / 2)
    label(name, text, (edge + inner) / 2, y)


def ring(name, x1, y1, x2, y2, width):
    rect(name, x1, y1, x2, y1 + width)
    rect(name, x1, y2 - width, x2, y2)
    rect(name, x1, y1, x1 + width, y2)
    rect(name, x2 - width, y1, x2, y2)


def cuts(name, x1, y1, x2, y2, size, space):
    """Square cuts in a centred array that stays inside the box."""
    pitch = size + space
    nx, ny = max(1, int((x2 - x1 + space) / pitch + 1e-6)), max(1, int((y2 - y1 + space) / pitch + 1e-6))
    x0 = (x1 + x2 - nx * pitch + space) / 2
    y0 = (y1 + y2 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            rect(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


# CONTACTS AND VIAS

def licons(x1, y1, x2, y2):
    cuts("licon", x1, y1, x2, y2, 0.17, 0.17)


def mcons(x1, y1, x2, y2):
    cuts("mcon", x1, y1, x2, y2, 0.17, 0.19)


def via1(x, y):
    rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(x, y):
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    rect("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def track(x1, x2, y, width=0.5):
    rect("met2", min(x1, x2) - 0.25, y - width / 2, max(x1, x2) + 0.25, y + width / 2)


def vertical(x, y1, y2, width=1.0):
    rect("met3", x - width / 2, min(y1, y2) - 0.25, x + width / 2, max(y1, y2) + 0.25)


def stub(x, y1, y2, width=0.23):
    """A met1 riser from a device to a met2 track at y2, with its via."""
    rect("met1", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))
    via1(x, y2)


def tap_strip(kind, x1, y1, x2, y2):
    """A contacted strip of p-tap or n-tap with its implant and li."""
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    rect("li", x1, y1, x2, y2)
    if x2 - x1 > y2 - y1:
        licons(x1 + 0.12, y1 + 0.06, x2 - 0.12, y2 - 0.06)
    else:
        licons(x1 + 0.06, y1 + 0.12, x2 - 0.06, y2 - 0.12)


# TRANSISTORS

def contact_span(y0, w):
    """The extent of a column of diffusion contacts, on the 5 nm grid."""
    count = int((w - 0.12 + 0.17) / 0.34 + 1e-6)
    low = y0 + round((w - count * 0.34 + 0.17) / 2 * 200) / 200
    return low, low + count * 0.34 - 0.17


class Mos:
    """A row of fingers on one diffusion, with a gate contact above each finger.

    Columns are numbered from the left; column i lies between fingers i - 1 and i.
    """

    def __init__(self, x0, y0, w, l, nf, pad=True, gap=0.19):
        self.x0, self.y0, self.w, self.l, self.nf = x0, y0, w, l, nf
        self.pitch = l + 0.29
        self.x1 = x0 + nf * self.pitch + 0.29
        self.top = y0 + w
        self.gap = gap  # poly contact to diffusion, 0.235 to p+
        self.pad_top = self.top + gap + 0.25
        self.columns = [x0 + 0.145 + i * self.pitch for i in range(nf + 1)]
        self.fingers = [x0 + 0.29 + j * self.pitch + l / 2 for j in range(nf)]
        rect("diff", x0, y0, self.x1, self.top)
        for x in self.fingers:
            rect("poly", x - l / 2, y0 - 0.13, x + l / 2, self.pad_top if pad else self.top + 0.13)
        self.contacts = contact_span(y0, w)
        for x in self.columns:
            licons(x - 0.085, self.contacts[0], x + 0.085, self.contacts[1])
            rect("li", x - 0.085, self.contacts[0] - 0.08, x + 0.085, self.contacts[1] + 0.08)
        if pad:
            rect("npc", x0, self.top + gap - 0.1, self.x1, self.top + gap + 0.27)

    def implant(self, name):
        rect(name, self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125, self.top + 0.125)

    def metal(self, i):
        """mcon and met1 over column i; returns the met1 span."""
        x = self.columns[i]
        mcons(x - 0.085, self.y0 + 0.06, x + 0.085, self.top - 0.06)
        count = int((self.w - 0.12 + 0.19) / 0.36 + 1e-6)
        low = self.y0 + (self.w - count * 0.36 + 0.19) / 2 - 0.06
        high = low + count * 0.36 - 0.19 + 0.12
        rect("met1", x - 0.115, low, x + 0.115, high)
        return low, high

    def to_track(self, i, y):
        low, high = self.metal(i)
        stub(self.columns[i], high if y > high else low, y)

    def gate(self, j, y=None):
        """Contact on the pad of finger j, and a met1 riser to the track at y."""
        x, low = self.fingers[j], self.top + self.gap
        licons(x - 0.085, low, x + 0.085, low + 0.17)
        rect("li", x - 0.115, low - 0.08, x + 0.115, low + 0.25)
        if y is not None:
            mcons(x - 0.085, low, x + 0.085, low + 0.17)
            stub(x, low - 0.06, y, 0.32)

    def to_strip(self, i, y):
        """li from column i down or up to a tap strip whose near edge is at y."""
        x = self.columns[i]
        rect("li", x - 0.085, y, x + 0.085, self.contacts[0] if y < self.y0 else self.contacts[1])


# ISOLATED P-WELL ROW
# units: each a pair of fingers on a shared drain, sources between the pairs, one shorted dummy at each end

def well_row(x0, y0, units, nets, gate_tracks, drain_tracks):
    w, l = 16, 2
    row = Mos(x0, y0, w, l, 2 * len(units) + 2)
    row.implant("nsdm")
    inner = (x0 - 0.4, y0 - 0.3, row.x1 + 0.4, row.pad_top + 0.17)
    outer = (inner[0] - 0.29, inner[1] - 0.29, inner[2] + 0.29, inner[3] + 0.29)

    # p-taps, the body tie to the source node
    tap_strip("p", outer[0], outer[1], outer[2], inner[1])
    tap_strip("p", outer[0], inner[3], outer[2], outer[3])
    tap_strip("p", outer[0], inner[1], inner[0], inner[3])
    tap_strip("p", inner[2], inner[1], outer[2], inner[3])

    sources = [0, 1, row.nf - 1, row.nf] + [2 * k + 3 for k in range(len(units))]
    for i in sources:
        row.to_strip(i, inner[1])
        row.to_strip(i, inner[3])
    for k, unit in enumerate(units):
        gate, drain = nets[unit]
        row.to_track(2 * k + 2, drain_tracks[drain])
        row.gate(2 * k + 1, gate_tracks[gate])
        row.gate(2 * k + 2, gate_tracks[gate])
    for j in (0, row.nf - 1):
        row.gate(j)
        x = row.fingers[j]
        rect("li", x - 0.115, row.pad_top, x + 0.115, inner[3])

    # source node out of the middle of the bottom strip
    middle = row.columns[row.nf // 2]
    mcons(middle - 0.085, outer[1] + 0.06, middle + 0.085, inner[1] - 0.06)
    rect("met1", middle - 0.16, outer[1], middle + 0.16, inner[1])

    # n-well ring on VDD over the deep n-well edge
    hole = (outer[0] - 0.3, outer[1] - 0.3, outer[2] + 0.3, outer[3] + 0.3)
    rect("dnwell", hole[0] - 1.5, hole[1] - 1.5, hole[2] + 1.5, hole[3] + 1.5)
    ring("nwell", hole[0] - 2.0, hole[1] - 2.0, hole[2] + 2.0, hole[3] + 2.0, 2.0)
    ntap = (hole[0] - 0.79, hole[1] - 0.79, hole[2] + 0.79, hole[3] + 0.79)
    tap_strip("n", ntap[0], ntap[1], ntap[2], ntap[1] + 0.29)
    tap_strip("n", ntap[0], ntap[3] - 0.29, ntap[2], ntap[3])
    tap_strip("n", ntap[0], ntap[1] + 0.29, ntap[0] + 0.29, ntap[3] - 0.29)
    tap_strip("n", ntap[2] - 0.29, ntap[1] + 0.29, ntap[2], ntap[3] - 0.29)
    return dict(row=row, middle=middle, ntap=ntap, bottom=outer[1])


def well_supply(well, side, x_supply):
    """mcon row on one side of the n-tap ring, and a met2 run out to the VDD riser."""
    ntap = well["ntap"]
    x = ntap[0] + 0.145 if side < 0 else ntap[2] - 0.145
    y1, y2 = ntap[1] + 1.0, ntap[3] - 1.0
    mcons(x - 0.085, y1, x + 0.085, y2)
    rect("met1", x - 0.16, y1 - 0.06, x + 0.16, y2 + 0.06)
    y = (y1 + y2) / 2
    via1(x, y)
    track(x, x_supply, y)
    via2(x_supply, y)
    return y


# NATIVE GATE CAPACITOR
# rows of thick-oxide native fingers, gate bar on top, source and drain on the p-tap strip below

def gate_cap(x0, y0, rows, nf, w, l, side, x_gate, x_ground):
    pitch = l + 0.29
    x1 = x0 + nf * pitch + 0.29
    period = w + 1.29
    strips = [y0 + r * period for r in range(rows + 1)]
    for y in strips:
        tap_strip("p", x0 - 0.4, y, x1 + 0.4, y + 0.29)
        mcons(x0, y + 0.06, x1, y + 0.23)
        rect("met1", x_ground, y + 0.03, x1 if side > 0 else x0, y + 0.26)
    rect("met1", x_ground - 0.25, y0 - 0.5, x_ground + 0.25, strips[-1] + 0.79)
    for r in range(rows):
        bottom = strips[r] + 0.69
        top = bottom + w
        rect("diff", x0, bottom, x1, top)
        rect("nsdm", x0 - 0.125, bottom - 0.125, x1 + 0.125, top + 0.125)
        rect("lvtn", x0 - 0.18, bottom - 0.18, x1 + 0.18, top + 0.18)
        rect("lvid", x0 - 0.1, bottom - 0.1, x1 + 0.1, top + 0.1)
        rect("hvntm", x0 - 0.185, bottom - 0.185, x1 + 0.185, top + 0.185)
        bar = top + 0.13
        contact = top + 0.19
        rect("poly", x0 + 0.29, bar, x1 - 0.29, bar + 0.28)
        rect("npc", x0 + 0.29, contact - 0.1, x1 - 0.29, contact + 0.27)
        for j in range(nf):
            x = x0 + 0.29 + j * pitch
            rect("poly", x, bottom - 0.13, x + l, bar)
            licons(x + l / 2 - 0.085, contact, x + l / 2 + 0.085, contact + 0.17)
            mcons(x + l / 2 - 0.085, contact, x + l / 2 + 0.085, contact + 0.17)
        first, last = x0 + 0.29 + l / 2, x0 + 0.29 + (nf - 1) * pitch + l / 2
        rect("li", first - 0.165, contact, last + 0.165, contact + 0.17)
        rect("met1", first - 0.145 if side > 0 else x_gate, contact - 0.06, x_gate if side > 0 else last + 0.145, contact + 0.23)
        low, high = contact_span(bottom, w)
        for i in range(nf + 1):
            x = x0 + 0.145 + i * pitch
            licons(x - 0.085, low, x + 0.085, high)
            rect("li", x - 0.085, strips[r] + 0.29, x + 0.085, high + 0.08)
    rect("met1", x_gate - 0.25, strips[0], x_gate + 0.25, strips[-1])
    rect("hvi", x0 - 0.7, y0 - 0.3, x1 + 0.7, strips[-1] + 0.59)
    return strips


# MIM UNITS
# the top plate is the node, the met3 plate under every unit is VSS

def straps(x1, size):
    count = int((size - 1.0) / 5.0) + 1
    return [x1 + 0.5 + k * (size - 1.0) / (count - 1) for k in range(count)]


def mim(x1, y1, size):
    """One unit, its top plate taken up on met4 straps and a bar along the bottom edge.

    Straps rather than a full met4 plate, because Magic counts met4 over capm as coupling
    to the met3 plate, which capm shields in silicon.
    """
    rect("capm", x1, y1, x1 + size, y1 + size)
    for x in straps(x1, size):
        cuts("via3", x - 0.1, y1 + 1.4, x + 0.1, y1 + size - 0.4, 0.2, 0.8)
        rect("met4", x - 0.25, y1 + 0.2, x + 0.25, y1 + size - 0.2)
    cuts("via3", x1 + 0.4, y1 + 0.4, x1 + size - 0.4, y1 + 0.6, 0.2, 0.8)
    rect("met4", x1 + 0.2, y1 + 0.2, x1 + size - 0.2, y1 + 0.8)


def main(path):
    # NODE ROWS, common centroid, the four reference units of each node around the middle
    units_1 = "RARBRCR" + "RCRBRAR"
    units_2 = "RARRBR" + "RBRRAR"
    nets_1 = {"R": ("VBP", "IB1"), "A": ("VIN", "D1"), "B": ("VREF", "D2"), "C": ("VLP", "VBP")}
    nets_2 = {"R": ("VLP", "IB2"), "A": ("VBP", "D4"), "B": ("VREF", "VLP")}
    gates = {"VBP": -1.75, "VLP": -3.75, "VREF": -4.75, "VIN": -5.75}
    y_shield = -2.75  # VSS between the two states
    drains_1 = {"IB1": -28.5, "VBP": -29.5, "D1": -30.5, "D2": -31.5}
    drains_2 = {"IB2": -28.5, "VLP": -29.5, "D4": -30.5}
    span_1 = (2 * len(units_1) + 2) * 2.29 + 0.29
    well_1 = well_row(-6.49 - span_1, -24.59, units_1, nets_1, gates, drains_1)
    well_2 = well_row(6.49, -24.59, units_2, nets_2, gates, drains_2)
    row_1, row_2 = well_1["row"], well_2["row"]
    middle_1, middle_2 = well_1["middle"], well_2["middle"]

    # RISERS: the states beside the middle gap, bias and supply at the sides
    x_vbp, x_vlp = -5.5, 5.5
    x_ib1, x_ib2 = -80.5, 80.5
    x_vdd_1, x_vdd_2 = -82.5, 82.5
    x_left, x_right = x_vdd_1 - 0.5, x_vdd_2 + 0.5  # the block's sides, where the ports come out

    # GATE TRACKS ABOVE THE WELLS
    def ends(row, units, nets, net, of_gate=True):
        found = []
        for k, unit in enumerate(units):
            if nets[unit][0 if of_gate else 1] == net:
                found += [row.fingers[2 * k + 1], row.fingers[2 * k + 2]] if of_gate else [row.columns[2 * k + 2]]
        return found

    for net, edge in (("VBP", x_left), ("VLP", x_right), ("VREF", x_left)):
        found = ends(row_1, units_1, nets_1, net) + ends(row_2, units_2, nets_2, net)
        track(min(found), max(found), gates[net])
        port("met2", net, min(found) if edge < 0 else max(found), gates[net], edge)
    port("met2", "VIN", max(ends(row_1, units_1, nets_1, "VIN")), gates["VIN"], x_left)

    # VSS shield, clear of the ports at the sides
    track(x_left + 2.0, x_right - 2.0, y_shield)
    via2(0.0, y_shield)

    # DRAIN TRACKS BELOW THE WELLS
    for row, units, nets, drains, risers in ((row_1, units_1, nets_1, drains_1, {"IB1": x_ib1, "VBP": x_vbp}),
                                             (row_2, units_2, nets_2, drains_2, {"IB2": x_ib2, "VLP": x_vlp})):
        for net, y in drains.items():
            found = ends(row, units, nets, net, of_gate=False) + ([risers[net]] if net in risers else [])
            track(min(found), max(found), y)

    # NFET ROW: follower sinks, cascodes, reference diode
    y_nfet = -48.5

    def four_fingers(device, outer_y, gate_y):
        """Outer and middle columns to a track, the other two to the substrate strip, gates to gate_y."""
        device.implant("nsdm")
        for i in (0, 2, 4):
            device.to_track(i, outer_y)
        for i in (1, 3):
            device.to_strip(i, y_nfet - 0.3)
        for j in range(4):
            device.gate(j, gate_y)

    source_track, gate_track, vcn_track = -32.5, -33.5, -34.5
    for well, source_net, gate_net in ((well_1, "S1", "G1"), (well_2, "S2", "G2")):
        middle = well["middle"]
        sink = Mos(middle - 2 * 2.29 - 0.145, y_nfet, 13, 2, 4)
        four_fingers(sink, source_track, gate_track)
        track(sink.columns[0], sink.columns[4], source_track)
        track(sink.fingers[0], sink.fingers[3], gate_track)
        outer = 0 if middle < 0 else -1
        port("met2", source_net, sink.columns[outer], source_track, x_left if middle < 0 else x_right)
        port("met2", gate_net, sink.fingers[outer], gate_track, x_left if middle < 0 else x_right)

        # source node straight down from the p-well strip
        rect("met1", middle - 0.16, sink.top - 0.1, middle + 0.16, well["bottom"] + 0.1)

    cascodes = []
    for middle, sign, sources in ((middle_1, 1, (("D1", 2), ("D2", 3))), (middle_2, -1, (("D4", 2),))):
        for net, k in sources:
            x_source = middle + sign * k * 4.58  # on a source column of the row above, where no drain comes down
            device = Mos(x_source - 0.145 if sign > 0 else x_source - 1.435, y_nfet, 8, 1, 1)
            device.implant("nsdm")
            source, drain = (0, 1) if sign > 0 else (1, 0)
            device.to_track(source, (drains_1 | drains_2)[net])
            device.gate(0, vcn_track)
            cascodes.append((device, drain, middle))
    vcn_ends = [one.fingers[0] for one, *_ in cascodes]
    track(min(vcn_ends), max(vcn_ends), vcn_track)
    port("met2", "VCN", min(vcn_ends), vcn_track, x_left)

    diode = Mos(-2 * 4.29 - 0.145, y_nfet, 8, 4, 4)
    four_fingers(diode, gate_track, gate_track)
    track(diode.columns[0], diode.columns[4], gate_track)
    x_vref = -3.2
    via2(x_vref, gate_track)
    vertical(x_vref, gate_track, gates["VREF"])
    via2(x_vref, gates["VREF"])

    # substrate ties under the nfet row
    tap_strip("p", middle_1 - 6.0, y_nfet - 0.59, middle_2 + 6.0, y_nfet - 0.3)
    mcons(-1.0, y_nfet - 0.53, 1.0, y_nfet - 0.36)
    rect("met1", -1.2, y_nfet - 1.2, 1.2, y_nfet - 0.33)
    via1(-0.5, y_nfet - 0.9)
    rect("met2", -0.7, y_nfet - 1.1, 0.7, y_nfet - 0.7)
    via2(0.3, y_nfet - 0.9)

    # PFET ROW: E+ mirrors and their output cascodes
    # Node 2's mirror sets f0 and Q, so each side is four fingers on shared drains, AABBBBAA about the
    # middle, with a shorted dummy at each end. Node 1's mirror scales only the BP gain and stays one finger a side.
    y_pfet = -62.5
    p_track, vcp_track, q_track, out_track = -50.5, -51.5, -52.5, -53.5
    vcp_ends, span = [], []
    for middle, sign, x_out_riser in ((middle_1, 1, x_vbp), (middle_2, -1, x_vlp)):
        if sign > 0:
            pair = Mos(middle + 3.0, y_pfet, 8, 4, 2, gap=0.235)
            p_columns, q_columns, supply_columns, active = (0,), (2,), (1,), (0, 1)
        else:
            pair = Mos(middle - 3.0 - 8.87, y_pfet, 8, 4, 10, gap=0.235)
            p_columns, q_columns, supply_columns, active = (2, 8), (4, 6), (0, 1, 3, 5, 7, 9, 10), range(1, 9)

            # dummy gates tied in li to their outer columns
            for j, i in ((0, 0), (9, 10)):
                pair.gate(j)
                x, low = pair.columns[i], pair.top + pair.gap
                rect("li", x - 0.085, pair.contacts[1], x + 0.085, low + 0.25)
                rect("li", min(x, pair.fingers[j]) - 0.085, low - 0.08, max(x, pair.fingers[j]) + 0.085, low + 0.25)
        pair.implant("psdm")
        for i in p_columns:
            pair.to_track(i, p_track)
        for i in q_columns:
            pair.to_track(i, q_track)
        for i in supply_columns:
            pair.to_strip(i, y_pfet - 0.3)
        for j in active:
            pair.gate(j, p_track)
        out = Mos(pair.x1 + 2.0 if sign > 0 else pair.x0 - 2.0 - 1.58, y_pfet, 8, 1, 1, gap=0.235)
        out.implant("psdm")
        rect("lvtn", out.x0 - 0.18, y_pfet - 0.18, out.x1 + 0.18, out.top + 0.18)
        out_source, out_drain = (0, 1) if sign > 0 else (1, 0)
        out.to_track(out_source, q_track)
        out.to_track(out_drain, out_track)
        out.gate(0, vcp_track)
        vcp_ends.append(out.fingers[0])
        p_ends = [pair.columns[i] for i in p_columns] + [pair.fingers[j] for j in active]
        for device, drain, node in cascodes:
            if node == middle:
                device.to_track(drain, p_track)
                p_ends.append(device.columns[drain])
        track(min(p_ends), max(p_ends), p_track)
        q_ends = [pair.columns[i] for i in q_columns] + [out.columns[out_source]]
        track(min(q_ends), max(q_ends), q_track)
        track(out.columns[out_drain], x_out_riser, out_track)
        span += [pair.x0, pair.x1, out.x0, out.x1]
    track(vcp_ends[0], vcp_ends[1], vcp_track)
    port("met2", "VCP", vcp_ends[0], vcp_track, x_left)

    # n-well and its taps on VDD
    left, right = min(span), max(span)
    rect("nwell", left - 1.0, y_pfet - 1.0, right + 1.0, y_pfet + 8.6)
    tap_strip("n", left - 0.4, y_pfet - 0.59, right + 0.4, y_pfet - 0.3)
    mcons(left - 0.3, y_pfet - 0.53, right + 0.3, y_pfet - 0.36)
    rect("met1", left - 0.4, y_pfet - 1.4, right + 0.4, y_pfet - 0.33)
    y_vdd = y_pfet - 1.1
    for x in (left, (left + right) / 2, right):
        via1(x, y_vdd)
    track(x_vdd_1, x_vdd_2, y_vdd, 0.6)
    box(PIN["met2"], -2.0, y_vdd - 0.3, 2.0, y_vdd + 0.3)
    label("met2", "VDD", 0.0, y_vdd)
    for x, well, side in ((x_vdd_1, well_1, -1), (x_vdd_2, well_2, 1)):
        via2(x, y_vdd)
        vertical(x, y_vdd, well_supply(well, side, x))

    # STATE RISERS
    for x, net, drains in ((x_vbp, "VBP", drains_1), (x_vlp, "VLP", drains_2)):
        vertical(x, out_track, gates[net])
        for y in (out_track, drains[net], gates[net]):
            via2(x, y)

    # GATE CAPACITORS UNDER THE MIM PLATE
    rows, fingers, width, length = 5, 54, 26, 0.9
    span_g = fingers * (length + 0.29) + 0.29
    strips = gate_cap(-2.5 - span_g, 0, rows, fingers, width, length, 1, -1.65, -68.35)
    gate_cap(2.5, 0, rows, fingers, width, length, -1, 1.65, 68.35)
    for x, net in ((-1.65, "VBP"), (1.65, "VLP")):
        rect("met1", x - 0.25, gates[net] - 0.16, x + 0.25, 0)
        via1(x, gates[net])

    # ground stacks from the outer tap strips to the plate; no via2 may sit under capm
    top_strip = strips[-1]
    for sign in (-1, 1):
        for k in range(12):
            x = sign * (6.0 + k * 5.5)
            for strip, y in ((0, -0.3), (top_strip, top_strip + 0.59)):
                rect("met1", x - 0.16, min(y - 0.16, strip + 0.03), x + 0.16, max(y + 0.16, strip + 0.26))
                via1(x, y)
                rect("met2", x - 0.16, y - 0.16, x + 0.6, y + 0.16)
                via2(x + 0.45, y)

    # MIM UNITS, C1 and C2 side by side, the follower compensation outside them
    # one square a node, low on the plate where the node drops reach it
    unit, gap, y_mim = 28.0, 2.0, 4.2
    for sign in (-1, 1):
        mim(gap / 2 if sign > 0 else -gap / 2 - unit, y_mim, unit)
        mim(34.0 if sign > 0 else -70.0, y_mim, 36.0)

    # plate, and the node drops below it
    rect("met3", -70.5, -0.5, 70.5, top_strip + 0.9)
    vertical(0.0, y_nfet - 0.9, -0.5)
    box(PIN["met3"], -2.0, top_strip - 0.1, 2.0, top_strip + 0.9)
    label("met3", "VSS", 0.0, top_strip + 0.4)

    # VSS between the nodes' gate risers and between their MIM squares
    rect("met1", -0.25, 0, 0.25, top_strip)
    via1(0.0, 1.0)
    rect("met2", 0.0, 0.84, 0.45, 1.16)
    via2(0.45, 1.0)
    rect("met4", -0.25, y_mim, 0.25, y_mim + unit)
    for y in (y_mim + 1.0, y_mim + unit / 2, y_mim + unit - 1.0):
        via3(0.0, y)
    for sign, net in ((-1, "VBP"), (1, "VLP")):
        rect("met3", sign * 1.6, gates[net] - 0.25, sign * 3.8, -1.0)
        via2(sign * 2.2, gates[net])
        via3(sign * 3.2, -1.6)
        rect("met4", sign * 3.2 - 0.6, -2.0, sign * 3.2 + 0.6, y_mim + 1.0)
    for sign, x, net in ((-1, x_ib1, "IB1"), (1, x_ib2, "IB2")):
        y = y_mim + 1.2
        rect("met4", x + 0.5 * sign, y - 0.5, sign * 68.0, y + 0.5)
        via3(x, y)
        vertical(x, y, drains_1["IB1"])
        via2(x, drains_1["IB1"])
        port("met4", net, x, y, x_left if sign < 0 else x_right, 1.0)

    # FILL BLOCKS over the whole block, since all of it is matched devices or high-impedance nodes
    # Magic reads each block onto the plane of the layers it blocks and replaces what it covers there
    # (devices came apart, and wiring lost its capacitance), so each one leaves its own layers clear,
    # grown by 0.5 um, where no fill could go anyway. Magic's DRC counts them as metal, so slivers go.
    # Its extraction still takes them as a shield between the layers above and below them.
    outline = db.Region(cell.bbox())
    for layer, names in FILL.items():
        drawn = db.Region()
        for name in names:
            drawn += db.Region(cell.shapes(layout.layer(*LAYERS[name])))
        cell.shapes(layout.layer(*layer)).insert((outline - drawn.sized(nm(0.5))).sized(-nm(0.2)).sized(nm(0.2)))

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
