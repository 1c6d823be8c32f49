#!/usr/bin/env python3
"""Layout of the delay line: splitter, dummy stage, four stages and the tail load."""

import sys

import gdstk

# layers of the PDK (sky130A.map)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1, MET1_LABEL, MET1_PIN = (68, 20), (68, 5), (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3, MET3_LABEL, MET3_PIN = (70, 20), (70, 5), (70, 16)
VIA3 = (70, 44)
MET4, MET4_LABEL, MET4_PIN = (71, 20), (71, 5), (71, 16)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

GRID = 0.005
HALF = 0.085
GATE_GAP = 0.06

# Every cell holds two lanes mirrored about the ground rail at y = 0: the p side above and the
# n side below. Heights are distances from that rail.
VBN_LINE = 1.265
N_TOP = 5.6
CROSS_PAD = 6.05
WIRE = 6.7
H_LINK = 7.05
P_BOTTOM = 7.4
VBP_LINE = 11.735
VDD_RAIL = (12.2, 13.0)
NWELL_SPAN = (7.22, 13.2)
GRID_RAIL = (29.4, 30.2)
TAP_END = 14.2

# Band capacitors, one row a bit, each switch under its plate's tab. A plate must keep 1.34 um
# from any other capacitor, so rows are 1.5 um apart, and the band line runs between the plates
# rather than under them, where it would load the open plate of an unselected bit.
CAP_ROWS = [14.6, 17.1, 20.6, 24.1]
CAP_SIZES = [(1.0, 1.0), (1.0, 2.0), (2.0, 2.0), (2.0, 4.0)]
SWITCH_WIDTHS = [0.42, 0.42, 0.5, 1.0]
BAND_LINE = [row + length + 0.75 for row, (_, length) in zip(CAP_ROWS, CAP_SIZES)]
PLATE = 0.14
TAB = 0.45
GROUND_COLUMN = 2.89
STRAP = 0.5

# stage columns
STAGE_WIDTH = 13.2
INV_A, INV_B, CROSS = 0.9, 5.3, 9.4
CROSS_PAD_X = {1: 11.5, -1: 7.9}
KH_X, KT_X = 10.4, 12.5
TAP_X = 12.5
BANK_X = {"y": 1.0, "out": 6.5}

# straps at the left end, beyond the splitter
LEFT_STRAPS = {"vss": -0.8, "vdd": -1.6, "vbn": -2.4, "vbp": -3.2, "b0": -4.0, "b1": -4.8, "b2": -5.6, "b3": -6.4}
LEFT_END = -7.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# via stack between layers: 0 li1, 1 met1, 2 met2, 3 met3, 4 met4
METALS = {0: LI, 1: MET1, 2: MET2, 3: MET3, 4: MET4}
VIAS = {0: (MCON, 0.17), 1: (VIA1, 0.15), 2: (VIA2, 0.2), 3: (VIA3, 0.2)}
PADS = {0: 0.33, 1: 0.32, 2: 0.37, 3: 0.38, 4: 0.38}


def stack(cell, x, y, low, high):
    for level in range(low, high + 1):
        square(cell, METALS[level], x, y, PADS[level])
    for level in range(low, high):
        layer, size = VIAS[level]
        square(cell, layer, x, y, size)


def vertical(cell, layer, x, y0, y1, width=0.38):
    box(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def horizontal(cell, layer, y, x0, x1, width=0.26):
    box(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def contacts(cell, x, y0, y1):
    """Licons up a source or drain stripe with its li1; returns the lowest and highest licon centre."""
    count = max(1, int((y1 - y0 - 2 * 0.06 + 0.17) / 0.34))
    span = count * 0.34 - 0.17
    start = (y0 + y1) / 2 - span / 2
    for index in range(count):
        box(cell, LICON, x - HALF, start + index * 0.34, x + HALF, start + index * 0.34 + 0.17)
    box(cell, LI, x - HALF, start - 0.08, x + HALF, start + span + 0.08)
    return start + HALF, start + span - HALF


def gate_pad(cell, x, y):
    square(cell, LICON, x, y, 0.17)
    square(cell, NPC, x, y, 0.37)
    box(cell, POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    box(cell, LI, x - 0.165, y - HALF, x + 0.165, y + HALF)
    square(cell, MCON, x, y, 0.17)


class Lane:
    """Drawing in one lane: heights v from the ground rail become y = sign * v."""

    def __init__(self, cell, sign):
        self.cell, self.sign = cell, sign

    def y(self, v):
        return self.sign * v

    def box(self, layer, x0, v0, x1, v1):
        box(self.cell, layer, x0, self.y(v0), x1, self.y(v1))

    def fet(self, x, v0, v1, l, kind, fingers=1, pad="rail", pad_gap=0.5):
        """Stripes from x to the right over heights v0..v1; gates joined by a bar on the rail side or away.

        Returns the stripes' x, each stripe's licon centres (rail end, far end) as y, and the pad's centre.
        """
        pitch = 0.17 + 2 * GATE_GAP + l
        stripes = [x + index * pitch for index in range(fingers + 1)]
        left, right = stripes[0] - HALF - 0.06, stripes[-1] + HALF + 0.06
        self.box(DIFF, left, v0, right, v1)
        self.box(NSDM if kind == "n" else PSDM, left - 0.125, v0 - 0.125, right + 0.125, v1 + 0.125)
        ends = []
        for stripe in stripes:
            low, high = contacts(self.cell, stripe, min(self.y(v0), self.y(v1)), max(self.y(v0), self.y(v1)))
            ends.append((low, high) if self.sign > 0 else (high, low))
        pad_x = stripes[-1] + pad_gap
        if pad == "rail":
            pad_v, bar, span = v0 - 0.335, (v0 - 0.47, v0 - 0.2), (v0 - 0.47, v1 + 0.13)
        else:
            pad_v, bar, span = v1 + 0.335, (v1 + 0.2, v1 + 0.47), (v0 - 0.13, v1 + 0.47)
        for stripe in stripes[:-1]:
            gate = stripe + HALF + GATE_GAP
            self.box(POLY, gate, span[0], gate + l, span[1])
        self.box(POLY, stripes[0] + HALF + GATE_GAP, bar[0], pad_x + 0.165, bar[1])
        gate_pad(self.cell, pad_x, self.y(pad_v))
        return stripes, ends, (pad_x, self.y(pad_v))

    def pair(self, x, wp, wn, pad_x, pad_v, l=0.15):
        """P and N transistors on one gate, drains joined across the gap; the gate is taken to a pad in the gap."""
        self.box(DIFF, x - 0.145, N_TOP - wn, x + 0.585, N_TOP)
        self.box(NSDM, x - 0.27, N_TOP - wn - 0.125, x + 0.71, N_TOP + 0.125)
        self.box(DIFF, x - 0.145, P_BOTTOM, x + 0.585, P_BOTTOM + wp)
        self.box(PSDM, x - 0.27, P_BOTTOM - 0.125, x + 0.71, P_BOTTOM + wp + 0.125)
        ends = {}
        for name, v0, v1 in (("n", N_TOP - wn, N_TOP), ("p", P_BOTTOM, P_BOTTOM + wp)):
            low, high = sorted((self.y(v0), self.y(v1)))
            ends[name] = [contacts(self.cell, stripe, low, high) for stripe in (x, x + 0.44)]
        self.box(LI, x - HALF, N_TOP - wn + 0.04, x + HALF, P_BOTTOM + wp - 0.04)
        gate = x + HALF + GATE_GAP
        self.box(POLY, gate, N_TOP - wn - 0.13, gate + l, P_BOTTOM + wp + 0.13)
        self.box(POLY, pad_x - 0.165, pad_v - 0.135, gate + l, pad_v + 0.135)
        gate_pad(self.cell, pad_x, self.y(pad_v))
        square(self.cell, MCON, x, self.y(WIRE), 0.17)
        return ends

    def to_rail(self, x, y, rail_y):
        """Met1 from a contact at y to a rail."""
        square(self.cell, MCON, x, y, 0.17)
        box(self.cell, MET1, x - 0.13, y - 0.145 * self.sign * (1 if abs(rail_y) > abs(y) else -1), x + 0.13, rail_y)

    def via_down(self, x, y):
        """A met1 pad on a contact, with a via to the met2 line through it."""
        square(self.cell, MCON, x, y, 0.17)
        box(self.cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        square(self.cell, VIA1, x, y, 0.15)

    def li_link(self, v, x0, x1):
        self.box(LI, x0 - HALF, v - HALF, x1 + HALF, v + HALF)

    def starved(self, x, wp, wn, pad_x, fingers=4):
        """A starved inverter: the pair on its input, the starving transistors to its right."""
        ends = self.pair(x, wp, wn, pad_x, WIRE)
        start = x + 1.0
        stripes, far, pad = self.fet(start, P_BOTTOM, P_BOTTOM + 4.0, 0.3, "p", fingers, pad="away")
        for index, stripe in enumerate(stripes):
            if index % 2:
                self.to_rail(stripe, far[index][1], self.y(VDD_RAIL[0] + 0.2))
            else:
                self.box(LI, stripe - HALF, H_LINK - HALF, stripe + HALF, P_BOTTOM + 0.3)
        self.li_link(H_LINK, x + 0.44, stripes[-2 if len(stripes) % 2 == 0 else -1])
        self.box(LI, x + 0.44 - HALF, H_LINK - HALF, x + 0.44 + HALF, P_BOTTOM + 0.3)
        self.via_down(*pad)

        stripes, near, pad = self.fet(start, N_TOP - 4.0, N_TOP, 0.3, "n", pad="rail")
        self.to_rail(stripes[1], near[1][0], 0.0)
        self.li_link(5.3, x + 0.44, stripes[0])
        self.via_down(*pad)
        return ends

    def bank(self, x):
        """Band capacitors of one node in a column, top plates on a met4 strap down to the node's wire."""
        ground = x + GROUND_COLUMN
        for bit, (row, (width, length), switch) in enumerate(zip(CAP_ROWS, CAP_SIZES, SWITCH_WIDTHS)):
            tab = x + width + TAB
            self.box(CAPM, x, row, x + width, row + length)
            self.box(MET3, x - PLATE, row - PLATE, tab + 0.25, row + length + PLATE)
            square(self.cell, VIA3, x + STRAP, self.y(row + length / 2), 0.2)

            # switch under the plate's tab, source to the ground column, gate to its band line
            stripes, ends, pad = self.fet(tab, row, row + switch, 0.15, "n", pad="away")
            square(self.cell, MCON, stripes[0], ends[0][0], 0.17)
            stack(self.cell, stripes[0], ends[0][0], 1, 3)
            square(self.cell, MCON, stripes[1], ends[1][1], 0.17)
            box(self.cell, MET1, stripes[1] - 0.13, ends[1][1] - 0.145, ground, ends[1][1] + 0.145)
            self.box(MET1, pad[0] - 0.13, row + switch + 0.175, pad[0] + 0.13, BAND_LINE[bit] + 0.16)
            square(self.cell, VIA1, pad[0], self.y(BAND_LINE[bit]), 0.15)
            self.box(TAP, ground - 0.205, row - 0.755, ground + 0.205, row - 0.345)
            self.box(PSDM, ground - 0.33, row - 0.88, ground + 0.33, row - 0.22)
            square(self.cell, LICON, ground, self.y(row - 0.55), 0.17)
            self.box(LI, ground - HALF, row - 0.715, ground + HALF, row - 0.385)
            square(self.cell, MCON, ground, self.y(row - 0.55), 0.17)
        self.box(MET1, ground - 0.13, CAP_ROWS[0] - 0.8, ground + 0.13, GRID_RAIL[0] + 0.1)
        self.strap(x + STRAP, CAP_ROWS[-1] + CAP_SIZES[-1][1] / 2)

    def strap(self, x, top):
        stack(self.cell, x, self.y(WIRE), 1, 2)
        square(self.cell, MET3, x, self.y(WIRE), 0.5)
        square(self.cell, VIA2, x, self.y(WIRE), 0.2)
        square(self.cell, VIA3, x, self.y(WIRE), 0.2)
        square(self.cell, MET4, x, self.y(WIRE), 0.38)
        vertical(self.cell, MET4, x, self.y(WIRE), self.y(top))

    def wire(self, x0, x1):
        horizontal(self.cell, MET1, self.y(WIRE), x0, x1, 0.29)


# rails with a tap row under each, and the tap's implant
RAILS = ((-0.4, 0.4, PSDM), (GRID_RAIL[0], GRID_RAIL[1], PSDM), (-GRID_RAIL[1], -GRID_RAIL[0], PSDM),
         (VDD_RAIL[0], VDD_RAIL[1], NSDM), (-VDD_RAIL[1], -VDD_RAIL[0], NSDM))
IMPLANT_ENCLOSURE = 0.125
TAP_HALF = 0.25


def tap_implant(cell, implant, middle, x0, x1):
    box(cell, implant, x0, middle - TAP_HALF - IMPLANT_ENCLOSURE, x1, middle + TAP_HALF + IMPLANT_ENCLOSURE)


def rails(cell, width, bands=True):
    """Ground rails with their taps, supply rails, bias and band lines of both lanes."""
    for v0, v1, implant in RAILS:
        box(cell, MET1, 0, v0, width, v1)
        middle = (v0 + v1) / 2
        box(cell, TAP, 0, middle - TAP_HALF, width, middle + TAP_HALF)
        tap_implant(cell, implant, middle, 0, width)
        box(cell, LI, 0, middle - 0.165, width, middle + 0.165)
        x = 0.3
        while x <= width - 0.3:
            square(cell, LICON, x, middle, 0.17)
            square(cell, MCON, x, middle, 0.17)
            x += 0.68
    for sign in (1, -1):
        box(cell, NWELL, 0, sign * NWELL_SPAN[0], width, sign * NWELL_SPAN[1])
        box(cell, NSDM, 0, sign * (N_TOP - 4.125), width, sign * (N_TOP + 0.125))
        box(cell, PSDM, 0, sign * (P_BOTTOM - 0.125), width, sign * (P_BOTTOM + 4.125))
        horizontal(cell, MET2, sign * VBN_LINE, 0, width)
        horizontal(cell, MET2, sign * VBP_LINE, 0, width)
        if bands:
            for v in BAND_LINE:
                horizontal(cell, MET2, sign * v, 0, width)


def stage_cell(library):
    """One delay stage: a lane for each side, the cross-coupled pair between them and the band banks."""
    cell = library.new_cell("delay_line_stage")
    rails(cell, STAGE_WIDTH)
    lanes = {sign: Lane(cell, sign) for sign in (1, -1)}
    for sign, lane in lanes.items():
        lane.starved(INV_A, 3.0, 1.5, INV_A - 0.55)
        lane.starved(INV_B, 3.0, 1.5, INV_B - 0.55)
        lane.wire(INV_A, INV_B - 0.55)
        lane.wire(INV_B, STAGE_WIDTH + 0.35)
        lane.bank(BANK_X["y"])
        lane.bank(BANK_X["out"])

        # cross-coupled pair, its gate taken to the other lane's output
        lane.pair(CROSS, 1.0, 0.5, CROSS_PAD_X[sign], CROSS_PAD)
        stack(cell, CROSS_PAD_X[sign], lane.y(CROSS_PAD), 1, 3)
        stack(cell, CROSS_PAD_X[sign], -lane.y(WIRE), 1, 3)
        vertical(cell, MET3, CROSS_PAD_X[sign], lane.y(CROSS_PAD), -lane.y(WIRE))
        lane.li_link(7.9, CROSS + 0.44, KH_X)
        lane.li_link(5.35, CROSS + 0.44, KT_X)

    # shared starving transistors of the pair, kh over the p lane and kt under the n lane
    upper, lower = lanes[1], lanes[-1]
    stripes, far, pad = upper.fet(KH_X, P_BOTTOM, P_BOTTOM + 4.0, 0.3, "p", pad="away")
    upper.to_rail(stripes[1], far[1][1], VDD_RAIL[0] + 0.2)
    upper.via_down(*pad)
    stripes, near, pad = lower.fet(KT_X, N_TOP - 1.0, N_TOP, 0.3, "n", pad="rail")
    lower.to_rail(stripes[1], near[1][0], 0.0)
    box(cell, MET1, pad[0] - 0.13, pad[1] - 0.145, pad[0] + 0.13, -VBN_LINE + 0.16)
    square(cell, VIA1, pad[0], -VBN_LINE, 0.15)
    for x, v in ((KH_X, 7.9), (KT_X, 5.35)):
        stack(cell, x, v, 0, 3)
        stack(cell, x, -v, 0, 3)
        vertical(cell, MET3, x, v, -v)
    return cell


def load_cell(library):
    """Tail load: the input inverter of a stage, with a MIM capacitor for the half it leaves out."""
    cell = library.new_cell("delay_line_load")
    width = 5.4
    rails(cell, width, bands=False)
    for sign in (1, -1):
        lane = Lane(cell, sign)
        lane.starved(INV_A, 3.0, 1.5, INV_A - 0.55)
        lane.wire(INV_A, INV_A + STRAP + 0.1)

        # capacitor to ground, its plate taken to the ground column
        x = BANK_X["y"]
        row = CAP_ROWS[0]
        tab = x + 1.8 + TAB
        lane.box(CAPM, x, row, x + 1.8, row + 1.8)
        lane.box(MET3, x - PLATE, row - PLATE, tab + 0.25, row + 1.8 + PLATE)
        square(cell, VIA3, x + STRAP, lane.y(row + 0.9), 0.2)
        lane.strap(x + STRAP, row + 0.9)
        stack(cell, tab, lane.y(row + 0.3), 1, 3)
        lane.box(MET1, tab - 0.13, row + 0.3, tab + 0.13, GRID_RAIL[0] + 0.1)
    return cell, width


def splitter_cell(library):
    """Pass gate to the p lane and inverter to the n lane, so the dummy stage gets both edges of ck_in."""
    cell = library.new_cell("delay_line_splitter")
    width = 4.2
    rails(cell, width)
    upper, lower = Lane(cell, 1), Lane(cell, -1)

    # pass gate, always on: p gate tied to ground and n gate to the supply
    source, drain = 1.6, 2.04
    upper.fet(source, P_BOTTOM, P_BOTTOM + 2.0, 0.15, "p", pad="away")
    upper.fet(source, N_TOP - 1.0, N_TOP, 0.15, "n", pad="rail", pad_gap=1.2)
    for x in (source, drain):
        upper.box(LI, x - HALF, N_TOP - 0.5, x + HALF, P_BOTTOM + 0.5)
        square(cell, MCON, x, WIRE, 0.17)
    for x, v_pad, rail in ((drain + 0.5, P_BOTTOM + 2.335, 0.0), (drain + 1.2, N_TOP - 1.335, sum(VDD_RAIL) / 2)):
        stack(cell, x, v_pad, 1, 3)
        stack(cell, x, rail, 1, 3)
        vertical(cell, MET3, x, v_pad, rail)
    upper.wire(drain, width + 0.35)
    horizontal(cell, MET1, WIRE, LEFT_END, source, 0.29)

    # inverter, input taken down from the clock wire
    ck = 0.9
    ends = lower.pair(ck + 0.55, 2.0, 1.0, ck, WIRE)
    lower.to_rail(ck + 0.99, ends["p"][1][0], -(VDD_RAIL[0] + 0.2))
    lower.to_rail(ck + 0.99, ends["n"][1][1], 0.0)
    lower.wire(ck + 0.55, width + 0.35)
    stack(cell, ck, WIRE, 1, 3)
    stack(cell, ck, -WIRE, 1, 3)
    vertical(cell, MET3, ck, WIRE, -WIRE)
    return cell, width


def label(cell, text_layer, pin_layer, name, x, y, size):
    square(cell, pin_layer, x, y, size)
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=text_layer[0], texttype=text_layer[1]))


def main(path):
    library = gdstk.Library("delay_line", unit=1e-6, precision=1e-9)
    stage = stage_cell(library)
    load, load_width = load_cell(library)
    splitter, splitter_width = splitter_cell(library)
    top = library.new_cell("delay_line")

    top.add(gdstk.Reference(splitter, (0, 0)))
    origins = [splitter_width + index * STAGE_WIDTH for index in range(5)]
    for origin in origins:
        top.add(gdstk.Reference(stage, (origin, 0)))
    load_origin = origins[-1] + STAGE_WIDTH
    top.add(gdstk.Reference(load, (load_origin, 0)))
    width = load_origin + load_width
    for sign in (1, -1):
        box(top, NWELL, -0.3, sign * NWELL_SPAN[0], width + 0.3, sign * NWELL_SPAN[1])

    # Each cell's tap rows end flush with its edges, so the implants reach past the line's two ends.
    for v0, v1, implant in RAILS:
        tap_implant(top, implant, (v0 + v1) / 2, -IMPLANT_ENCLOSURE, width + IMPLANT_ENCLOSURE)

    # Taps: a met4 strap from each output past its lane's supply rail, where the level above
    # reaches it down the gap between capacitor columns. Each output leaves on its own lane's
    # side, so the two straps of a stage never run beside each other.
    names = [("t0", "t0_n")] + [(f"p{index}", f"n{index}") for index in range(1, 5)]
    for origin, (name_p, name_n) in zip(origins, names):
        for sign, name in ((1, name_p), (-1, name_n)):
            x, y = origin + TAP_X, sign * WIRE
            stack(top, x, y, 1, 2)
            square(top, MET3, x, y, 0.5)
            square(top, VIA2, x, y, 0.2)
            square(top, VIA3, x, y, 0.2)
            vertical(top, MET4, x, y, sign * TAP_END)
            label(top, MET4_LABEL, MET4_PIN, name, x, sign * TAP_END, 0.38)

    # straps at the left end joining each net's lines in both lanes
    lines = {"vss": [0.0, sum(GRID_RAIL) / 2, -sum(GRID_RAIL) / 2], "vdd": [sum(VDD_RAIL) / 2, -sum(VDD_RAIL) / 2],
             "vbn": [VBN_LINE, -VBN_LINE], "vbp": [VBP_LINE, -VBP_LINE]}
    lines.update({f"b{bit}": [v, -v] for bit, v in enumerate(BAND_LINE)})
    for name, x in LEFT_STRAPS.items():
        metal = MET1 if name in ("vss", "vdd") else MET2
        for y in lines[name]:
            box(top, metal, x - 0.25, y - (0.4 if metal == MET1 else 0.13), 0, y + (0.4 if metal == MET1 else 0.13))
            stack(top, x, y, 1 if metal == MET1 else 2, 3)
        box(top, MET3, x - 0.25, min(lines[name]) - 0.25, x + 0.25, max(lines[name]) + 0.25)
        label(top, MET3_LABEL, MET3_PIN, name, x, max(lines[name]), 0.5)
    label(top, MET1_LABEL, MET1_PIN, "ck_in", LEFT_END + 0.2, WIRE, 0.26)

    library.write_gds(path)
    print(f"{path}: {width - LEFT_END:.2f} x {2 * GRID_RAIL[1]:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/delay_line.gds")
