#!/usr/bin/env python3
"""Layout of the delay line: splitter, dummy stage, four stages and the tail load."""

import sys

import gdstk

# layers of the kit (sky130A.map)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1, MET1_LABEL, MET1_PIN = (68, 20), (68, 5), (68, 16)
VIA1 = (68, 44)
MET2, MET2_LABEL, MET2_PIN = (69, 20), (69, 5), (69, 16)
VIA2 = (69, 44)
MET3, MET3_LABEL, MET3_PIN = (70, 20), (70, 5), (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

GRID = 0.005

# row and channel heights, shared by every cell so that rails, tracks and wells join by abutment
CAP_TOP = 0.0
ROW_B = 1.1
BAND_TRACK = {"b0": 3.0, "b1": 3.44, "b2": 3.88, "b3": 4.32}
VSS_RAIL = (4.8, 5.6)
CHANNEL_N = 6.1
ROW_N = 9.6
ROW_P_TOP = 18.2
LANDING_P = 19.1
CHANNEL_P = 19.7
VDD_RAIL = (21.2, 22.0)
RAIL_MIDDLE = {"vss": sum(VSS_RAIL) / 2, "vdd": sum(VDD_RAIL) / 2}
NWELL_SPAN = (14.02, 22.1)
TRACK_PITCH = 0.44
TOP_EDGE = 22.6

# channel track of each net below the n row, and above the p row
TRACK_N = {"vbn": 0, "t": 1, "kt": 2, "ck": 3, "y_n": 3, "y_p": 4, "io_n": 5, "io_p": 6}
TRACK_P = {"vbp": 0, "h": 1, "kh": 2}

# A MIM must lie 1.34 um from any other plate, so the caps of a bank sit 1.54 um apart.
SLICE = 12.16
CAP_SIZES = [(1.0, 1.0), (1.0, 2.0), (2.0, 2.0), (2.0, 4.0)]
CAP_LEFT = [0.77, 3.31, 5.85, 9.39]
CAP_RISER = 3.0

# licon to gate, and a stripe's half width
GATE_GAP = 0.06
HALF = 0.085


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def channel_n(net):
    return CHANNEL_N + TRACK_PITCH * TRACK_N[net]


def channel_p(net):
    return CHANNEL_P + TRACK_PITCH * TRACK_P[net]


# via stack from layer `low` to layer `high` (1 met1 ... 4 met4)
PAD = {1: 0.32, 2: 0.37, 3: 0.38, 4: 0.38}


def stack(cell, x, y, low, high):
    metals = {1: MET1, 2: MET2, 3: MET3, 4: MET4}
    vias = {1: (VIA1, 0.15), 2: (VIA2, 0.2), 3: (VIA3, 0.2)}
    for level in range(low, high + 1):
        square(cell, metals[level], x, y, PAD[level])
    for level in range(low, high):
        layer, size = vias[level]
        square(cell, layer, x, y, size)


def contact_column(cell, x, y0, y1):
    """Licons up a source or drain stripe, with its li1."""
    count = max(1, int((y1 - y0 - 2 * 0.06 + 0.17) / 0.34))
    span = count * 0.17 + (count - 1) * 0.17
    start = (y0 + y1) / 2 - span / 2
    for index in range(count):
        bottom = start + index * 0.34
        box(cell, LICON, x - HALF, bottom, x + HALF, bottom + 0.17)
    box(cell, LI, x - HALF, start - 0.08, x + HALF, start + span + 0.08)
    return start + 0.085, start + span - 0.085


def transistor(cell, x, y, w, l, kind, fingers=1, pad_side="low", pad_gap=0.5, gap=GATE_GAP):
    """One transistor of `fingers` gates, stripes from x to the right, diffusion from y up.

    Returns the stripes' x, each stripe's lowest and highest licon centre, and the gate pad's centre.
    """
    pitch = 0.17 + 2 * gap + l
    stripes = [x + index * pitch for index in range(fingers + 1)]
    left, right = stripes[0] - HALF - 0.06, stripes[-1] + HALF + 0.06
    box(cell, DIFF, left, y, right, y + w)
    implant = NSDM if kind == "n" else PSDM
    box(cell, implant, left - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    contacts = [contact_column(cell, stripe, y, y + w) for stripe in stripes]

    pad_x = stripes[-1] + pad_gap
    if pad_side == "low":
        pad_y, bar = y - 0.335, (y - 0.47, y - 0.2)
        gate_span = (bar[0], y + w + 0.13)
    else:
        pad_y, bar = y + w + 0.335, (y + w + 0.2, y + w + 0.47)
        gate_span = (y - 0.13, bar[1])
    for stripe in stripes[:-1]:
        gate = stripe + HALF + gap
        box(cell, POLY, gate, gate_span[0], gate + l, gate_span[1])
    box(cell, POLY, stripes[0] + HALF + gap, bar[0], pad_x + 0.165, bar[1])
    square(cell, LICON, pad_x, pad_y, 0.17)
    square(cell, NPC, pad_x, pad_y, 0.37)
    box(cell, LI, pad_x - 0.165, pad_y - 0.085, pad_x + 0.165, pad_y + 0.085)
    square(cell, MCON, pad_x, pad_y, 0.17)
    return stripes, contacts, (pad_x, pad_y)


def stub(cell, x, y_from, y_to, via=True):
    """Met1 from a contact at y_from to a met2 track at y_to, with its mcon and via."""
    square(cell, MCON, x, y_from, 0.17)
    low, high = sorted((y_from, y_to))
    end = 0.16 if via else 0.0
    box(cell, MET1, x - 0.13, low - (end if y_to < y_from else 0.145), x + 0.13,
        high + (end if y_to > y_from else 0.145))
    if via:
        square(cell, VIA1, x, y_to, 0.15)


def track(cell, y, x0, x1):
    box(cell, MET2, x0, y - 0.13, x1, y + 0.13)


def riser_from_p(cell, x, y_from, y_track):
    """A pin of the p row taken up to its landing, then down in met3 to a track of the n channel."""
    stub(cell, x, y_from, LANDING_P, via=False)
    stack(cell, x, LANDING_P, 1, 3)
    box(cell, MET3, x - 0.19, y_track - 0.19, x + 0.19, LANDING_P + 0.25)
    square(cell, VIA2, x, y_track, 0.2)
    box(cell, MET2, x - 0.185, y_track - 0.14, x + 0.185, y_track + 0.14)


def rails(cell, width, tracks_b=True):
    """Ground and supply rails with their taps, and the well and global tracks of a cell."""
    box(cell, MET1, 0, VSS_RAIL[0], width, VSS_RAIL[1])
    box(cell, MET1, 0, VDD_RAIL[0], width, VDD_RAIL[1])
    for (low, high), implant in (((VSS_RAIL[0] + 0.15, VSS_RAIL[1] - 0.15), PSDM),
                                 ((VDD_RAIL[0] + 0.15, VDD_RAIL[1] - 0.15), NSDM)):
        box(cell, TAP, 0, low, width, high)
        box(cell, implant, 0, low - 0.125, width, high + 0.125)
        middle = (low + high) / 2
        box(cell, LI, 0, middle - 0.165, width, middle + 0.165)
        x = 0.3
        while x <= width - 0.3:
            square(cell, LICON, x, middle, 0.17)
            square(cell, MCON, x, middle, 0.17)
            x += 0.68
    box(cell, NWELL, 0, NWELL_SPAN[0], width, NWELL_SPAN[1])
    track(cell, channel_n("vbn"), 0, width)
    track(cell, channel_p("vbp"), 0, width)
    if tracks_b:
        for y in BAND_TRACK.values():
            track(cell, y, 0, width)


class Tracks:
    """Spans of the channel tracks of one cell, drawn once every pin is known."""

    def __init__(self):
        self.spans = {}

    def add(self, key, x):
        low, high = self.spans.get(key, (x, x))
        self.spans[key] = (min(low, x), max(high, x))

    def draw(self, cell):
        for (y, _), (low, high) in self.spans.items():
            track(cell, y, low - 0.16, high + 0.16)


def n_device(cell, tracks, x, w, l, source, gate, drain):
    """A transistor of the n row, its pins taken down to their channel tracks or to the ground rail."""
    stripes, contacts, pad = transistor(cell, x, ROW_N, w, l, "n")
    for stripe, (low, _), net in zip(stripes, contacts, (source, drain)):
        pin_down(cell, tracks, stripe, low, net)
    pin_down(cell, tracks, pad[0], pad[1], gate)


def pin_down(cell, tracks, x, y, net):
    if net.startswith("tie:"):
        tie_gate(cell, x, y, RAIL_MIDDLE[net[4:]])
        return
    if net == "vss":
        stub(cell, x, y, VSS_RAIL[1] - 0.2, via=False)
        return
    y_track = channel_n(net.split(":")[0])
    stub(cell, x, y, y_track)
    tracks.add((y_track, net), x)


def p_device(cell, tracks, x, w, l, source, gate, drain, fingers=1, pad_gap=0.5, gap=GATE_GAP):
    """A transistor of the p row, top-aligned, its pins taken up to the channel, the supply rail or a riser."""
    stripes, contacts, pad = transistor(cell, x, ROW_P_TOP - w, w, l, "p", fingers, "high", pad_gap, gap)
    nets = [source if index % 2 == 0 else drain for index in range(len(stripes))]
    for stripe, (_, high), net in zip(stripes, contacts, nets):
        pin_up(cell, tracks, stripe, high, net)
    pin_up(cell, tracks, pad[0], pad[1], gate)


def pin_up(cell, tracks, x, y, net):
    """A p row pin: vdd to its rail, a track of the p channel, or a riser to the n channel (net 'n:NAME')."""
    if net.startswith("tie:"):
        tie_gate(cell, x, y, RAIL_MIDDLE[net[4:]])
    elif net == "vdd":
        stub(cell, x, y, VDD_RAIL[0] + 0.2, via=False)
    elif net.startswith("n:"):
        name = net[2:]
        y_track = channel_n(name.split(":")[0])
        riser_from_p(cell, x, y, y_track)
        tracks.add((y_track, name), x)
    else:
        y_track = channel_p(net.split(":")[0])
        stub(cell, x, y, y_track)
        tracks.add((y_track, net), x)


def cap_bank(cell, tracks, origin, node, with_switches=True):
    """Four band capacitors of one node over their switches, top plates joined in met4."""
    centres = []
    for bit, ((width, length), left) in enumerate(zip(CAP_SIZES, CAP_LEFT)):
        x0 = origin + left
        centre = x0 + width / 2
        centres.append(centre)
        box(cell, CAPM, x0, CAP_TOP - length, x0 + width, CAP_TOP)
        box(cell, MET3, x0 - 0.2, CAP_TOP - length - 0.2, x0 + width + 0.2, CAP_TOP + 0.2)
        square(cell, VIA3, centre, CAP_TOP - 0.3, 0.2)

        # switch below the plate's tab, source to ground and gate to its band track
        stripes, contacts, pad = transistor(cell, centre - 0.44, ROW_B, [0.42, 0.42, 0.5, 1.0][bit], 0.15, "n",
                                            pad_side="high")
        stub(cell, stripes[0], contacts[0][1], VSS_RAIL[0] + 0.2, via=False)
        stub(cell, pad[0], pad[1], BAND_TRACK[f"b{bit}"])
        drain_y = contacts[1][0]
        square(cell, MCON, centre, drain_y, 0.17)
        stack(cell, centre, drain_y, 1, 3)
        box(cell, MET3, centre - 0.19, CAP_TOP, centre + 0.19, drain_y + 0.19)
    box(cell, MET4, centres[0] - 0.19, CAP_TOP - 0.49, centres[-1] + 0.19, CAP_TOP - 0.11)
    node_riser(cell, tracks, origin + CAP_RISER, node)


def node_riser(cell, tracks, x, node):
    """Met4 from a bank's top plates up to the node's track in the n channel."""
    y_track = channel_n(node.split(":")[0])
    box(cell, MET4, x - 0.19, CAP_TOP - 0.49, x + 0.19, y_track + 0.19)
    square(cell, VIA2, x, y_track, 0.2)
    box(cell, MET2, x - 0.185, y_track - 0.14, x + 0.185, y_track + 0.14)
    square(cell, MET3, x, y_track, 0.5)
    square(cell, VIA3, x, y_track, 0.2)
    tracks.add((y_track, node), x)


def stage_cell(library):
    """One delay stage: four starved inverters, the cross-coupled pair and four band banks."""
    cell = library.new_cell("delay_line_stage")
    width = 4 * SLICE
    tracks = Tracks()
    rails(cell, width)

    # slices a_p, a_n, b_p, b_n; io_p carries in_p to the left and out_p to the right
    sides = [("a", "p", "io_p:in", "y_p"), ("a", "n", "io_n:in", "y_n"),
             ("b", "p", "y_p", "io_p:out"), ("b", "n", "y_n", "io_n:out")]
    for index, (half, side, input_net, output_net) in enumerate(sides):
        origin = index * SLICE
        inner = f"t:{half}{side}"
        n_device(cell, tracks, origin + 1.8, 1.0, 0.15, inner, input_net, output_net)
        n_device(cell, tracks, origin + 3.5, 4.0, 0.3, "vss", "vbn", inner)
        p_device(cell, tracks, origin + 1.0, 4.0, 0.3, "vdd", "vbp", f"h:{half}{side}", fingers=4)
        pad_gap = 0.7
        start = 5.0 if half == "a" else 4.6
        p_device(cell, tracks, origin + start, 2.0, 0.15, f"h:{half}{side}", "n:" + input_net, "n:" + output_net,
                 pad_gap=pad_gap)
        cap_bank(cell, tracks, origin, output_net)

    # cross-coupled pair with its starving devices
    other = {"p": "n", "n": "p"}
    for index, side in ((2, "p"), (3, "n")):
        origin = index * SLICE
        n_device(cell, tracks, origin + 5.2, 0.5, 0.15, "kt", f"io_{other[side]}:out", f"io_{side}:out")
        p_device(cell, tracks, origin + 6.6, 1.0, 0.15, "kh", f"n:io_{other[side]}:out", f"n:io_{side}:out",
                 pad_gap=0.7)
    n_device(cell, tracks, 2 * SLICE + 6.8, 1.0, 0.3, "vss", "vbn", "kt")
    p_device(cell, tracks, SLICE + 7.0, 4.0, 0.3, "vdd", "vbp", "kh")

    # inputs from the left edge, outputs to the right edge
    for name in ("io_p", "io_n"):
        tracks.add((channel_n(name), f"{name}:in"), 0.16)
        tracks.add((channel_n(name), f"{name}:out"), width - 0.16)
    tracks.draw(cell)
    return cell, width


def load_cell(library):
    """Tail load: the input half of a stage, with MIM capacitors for the half it leaves out."""
    cell = library.new_cell("delay_line_load")
    width = 2 * SLICE
    tracks = Tracks()
    rails(cell, width, tracks_b=False)
    for index, side in enumerate("pn"):
        origin = index * SLICE
        input_net, node = f"io_{side}:in", f"y_{side}"
        n_device(cell, tracks, origin + 1.8, 1.0, 0.15, f"t:{side}", input_net, node)
        n_device(cell, tracks, origin + 3.5, 4.0, 0.3, "vss", "vbn", f"t:{side}")
        p_device(cell, tracks, origin + 1.0, 4.0, 0.3, "vdd", "vbp", f"h:{side}", fingers=4)
        p_device(cell, tracks, origin + 5.0, 2.0, 0.15, f"h:{side}", "n:" + input_net, "n:" + node, pad_gap=0.7)

        # capacitor to ground, plate tied to the rail beside the node's riser
        x0 = origin + CAP_RISER - 0.9
        box(cell, CAPM, x0, CAP_TOP - 1.8, x0 + 1.8, CAP_TOP)
        box(cell, MET3, x0 - 0.2, CAP_TOP - 2.0, x0 + 2.0, CAP_TOP + 0.2)
        square(cell, VIA3, origin + CAP_RISER, CAP_TOP - 0.3, 0.2)
        box(cell, MET4, origin + CAP_RISER - 0.19, CAP_TOP - 0.49, origin + CAP_RISER + 0.19, CAP_TOP - 0.11)
        node_riser(cell, tracks, origin + CAP_RISER, node)
        tie = x0 + 2.0 - 0.25
        rail = (VSS_RAIL[0] + VSS_RAIL[1]) / 2
        box(cell, MET3, tie - 0.25, CAP_TOP, tie + 0.25, rail + 0.25)
        stack(cell, tie, rail, 1, 3)
    for name in ("io_p", "io_n"):
        tracks.add((channel_n(name), f"{name}:in"), 0.16)
    tracks.draw(cell)
    return cell, width


def splitter_cell(library):
    """Transmission gate against an inverter, giving the dummy stage both edges of ck_in."""
    cell = library.new_cell("delay_line_splitter")
    width = 6.4
    tracks = Tracks()
    rails(cell, width)

    # pass gate: wide contacts keep its three risers a met3 pitch apart
    p_device(cell, tracks, 1.2, 2.0, 0.15, "n:ck", "tie:vss", "n:io_p:out", pad_gap=0.7, gap=0.19)
    n_device(cell, tracks, 2.36, 1.0, 0.15, "ck", "tie:vdd", "io_p:out")

    # inverter
    p_device(cell, tracks, 3.6, 2.0, 0.15, "vdd", "n:ck", "n:io_n:out", pad_gap=0.7)
    n_device(cell, tracks, 4.2, 1.0, 0.15, "vss", "ck", "io_n:out")

    tracks.add((channel_n("ck"), "ck"), 0.16)
    for name in ("io_p", "io_n"):
        tracks.add((channel_n(name), f"{name}:out"), width - 0.16)
    tracks.draw(cell)
    return cell, width


def tie_gate(cell, x, y, rail_y):
    """A gate pad taken through met3 to a supply rail."""
    square(cell, MCON, x, y, 0.17)
    stack(cell, x, y, 1, 3)
    stack(cell, x, rail_y, 1, 3)
    box(cell, MET3, x - 0.19, min(y, rail_y) - 0.19, x + 0.19, max(y, rail_y) + 0.19)



def main(path):
    library = gdstk.Library("delay_line", unit=1e-6, precision=1e-9)
    stage, stage_width = stage_cell(library)
    load, load_width = load_cell(library)
    splitter, splitter_width = splitter_cell(library)
    top = library.new_cell("delay_line")

    top.add(gdstk.Reference(splitter, (0, 0)))
    origins = [splitter_width + index * stage_width for index in range(5)]
    for origin in origins:
        top.add(gdstk.Reference(stage, (origin, 0)))
    load_origin = origins[-1] + stage_width
    top.add(gdstk.Reference(load, (load_origin, 0)))
    width = load_origin + load_width

    # well past both ends, to enclose the supply taps
    box(top, NWELL, -0.3, NWELL_SPAN[0], width + 0.3, NWELL_SPAN[1])

    # taps: a met3 strap from each stage boundary up past the supply rail
    taps = [("t0", "t0_n")] + [(f"p{index}", f"n{index}") for index in range(1, 5)]
    for origin, names in zip(origins[1:] + [load_origin], taps):
        for offset, net, name in ((0.35, "io_p", names[0]), (1.05, "io_n", names[1])):
            x, y = origin + offset, channel_n(net)
            square(top, VIA2, x, y, 0.2)
            box(top, MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
            box(top, MET3, x - 0.19, y - 0.19, x + 0.19, TOP_EDGE)
            label(top, MET3, MET3_LABEL, MET3_PIN, name, x, TOP_EDGE - 0.3, 0.38)

    # clock, bias and band straps at the left end
    for name, y in [("ck_in", channel_n("ck")), ("vbn", channel_n("vbn")), ("vbp", channel_p("vbp"))] + \
            [(name, y) for name, y in BAND_TRACK.items()]:
        label(top, MET2, MET2_LABEL, MET2_PIN, name, 0.2, y, 0.26)
    label(top, MET1, MET1_LABEL, MET1_PIN, "vss", 0.4, sum(VSS_RAIL) / 2, 0.8)
    label(top, MET1, MET1_LABEL, MET1_PIN, "vdd", 0.4, sum(VDD_RAIL) / 2, 0.8)

    library.write_gds(path)
    print(f"{path}: {width:.2f} x {TOP_EDGE + 4.2:.2f} um")


def label(cell, metal, text_layer, pin_layer, name, x, y, size):
    square(cell, pin_layer, x, y, size)
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=text_layer[0], texttype=text_layer[1]))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/delay_line.gds")
