#!/usr/bin/env python3
import argparse
from pathlib import Path

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)

GRID = 0.005

# RULES
SD = 0.45            # source/drain strip between gates
CUT = 0.17           # licon and mcon
CUT_PITCH = 0.34     # licon
MCON_PITCH = 0.36
STRIPE = 0.29        # metal1 over a source/drain strip
BAR = 0.37           # gate bar, licon to metal2
BAR_GAP = 0.45       # diffusion to gate bar
ENDCAP = 0.13
BAND = 0.48          # metal2 net band
BAND_PITCH = 0.9
TAP_HEIGHT = 0.45
TRUNK = 0.6          # metal3 trunk
TRUNK_PITCH = 1.2
RES_HEAD = 2.16      # poly resistor head, licon.1c + li.5
RES_GAP = 0.65       # between resistor segments


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cut(cell, layer, cx, cy, size):
    cx, cy = snap(cx), snap(cy)
    rect(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    """Square cuts centred in a box, as many as fit at the pitch."""
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    xs = (x0 + x1) / 2 - ((nx - 1) * pitch) / 2
    ys = (y0 + y1) / 2 - ((ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            cut(cell, layer, xs + i * pitch, ys + j * pitch, size)


# VIA STACKS
def licon_li(cell, x0, y0, x1, y1):
    cuts(cell, LICON, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08, CUT, CUT_PITCH)
    rect(cell, LI, x0, y0, x1, y1)


def mcon_met1(cell, x0, y0, x1, y1):
    cuts(cell, MCON, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, CUT, MCON_PITCH)
    rect(cell, LI, x0, y0, x1, y1)
    rect(cell, MET1, x0, y0, x1, y1)


def via1(cell, x0, y0, x1, y1):
    cuts(cell, VIA1, x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09, 0.15, 0.32)
    rect(cell, MET1, x0, y0, x1, y1)
    rect(cell, MET2, x0, y0, x1, y1)


def via2(cell, x0, y0, x1, y1):
    cuts(cell, VIA2, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.2, 0.4)
    rect(cell, MET2, x0, y0, x1, y1)
    rect(cell, MET3, x0, y0, x1, y1)


def poly_bar(cell, x0, y0, x1, y1):
    """Gate bar from poly up to metal2."""
    rect(cell, POLY, x0, y0, x1, y1)
    rect(cell, NPC, x0, y0, x1, y1)
    licon_li(cell, x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    mcon_met1(cell, x0, y0, x1, y1)
    via1(cell, x0, y0, x1, y1)


def tap_bar(cell, x0, y0, x1, y1, well):
    """Well or substrate tie from tap up to metal1."""
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, NSDM if well else PSDM, x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
    cuts(cell, LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, CUT, CUT_PITCH)
    mcon_met1(cell, x0, y0, x1, y1)


# DEVICES
class Strip:
    """A row of gates on one diffusion; regions[i] and regions[i + 1] flank gate i."""

    def __init__(self, x, y, width, length, regions, gate, kind, dummies=True):
        self.dummies = dummies
        self.x, self.y = x, y
        self.width, self.length = width, length
        self.regions, self.gate, self.kind = regions, gate, kind
        self.gates = len(regions) - 1
        self.x1 = x + len(regions) * SD + self.gates * length

    def region_x(self, index):
        return self.x + index * (SD + self.length) + SD / 2

    def gate_x(self, index):
        return self.x + index * (SD + self.length) + SD


def draw_strip(cell, strip):
    """Diffusion, gates joined by a bar below, and one metal1 stripe per region up to the strip's top."""
    x, y, w, l = strip.x, strip.y, strip.width, strip.length
    pfet = strip.kind.startswith("pfet")
    rect(cell, DIFF, x, y, strip.x1, y + w)
    rect(cell, PSDM if pfet else NSDM, x - 0.13, y - 0.13, strip.x1 + 0.13, y + w + 0.13)
    if strip.kind.endswith("lvt"):
        rect(cell, LVTN, x - 0.2, y - 0.2, strip.x1 + 0.2, y + w + 0.2)

    bar_top = y - BAR_GAP
    for index in range(strip.gates):
        gx = strip.gate_x(index)
        rect(cell, POLY, gx, bar_top - BAR, gx + l, y + w + ENDCAP)
    first, last = (1, strip.gates - 2) if strip.dummies else (0, strip.gates - 1)
    poly_bar(cell, strip.gate_x(first), bar_top - BAR, strip.gate_x(last) + l, bar_top)

    # Each end gate is tied to its outer region, so that LVS drops it.
    if strip.dummies:
        for gate, region in ((0, 0), (strip.gates - 1, strip.gates)):
            cx = strip.region_x(region)
            gx = strip.gate_x(gate)
            rect(cell, POLY, min(cx - 0.2, gx), bar_top - BAR, max(cx + 0.2, gx + l), bar_top)
            rect(cell, NPC, cx - 0.2, bar_top - BAR, cx + 0.2, bar_top)
            cut(cell, LICON, cx, bar_top - BAR / 2, CUT)
            rect(cell, LI, cx - 0.125, bar_top - BAR + 0.02, cx + 0.125, y + 0.5)

    for index in range(len(strip.regions)):
        cx = strip.region_x(index)
        cuts(cell, LICON, cx - CUT / 2, y + 0.12, cx + CUT / 2, y + w - 0.12, CUT, CUT_PITCH)
        rect(cell, LI, cx - 0.125, y + 0.04, cx + 0.125, y + w - 0.04)
        cuts(cell, MCON, cx - CUT / 2, y + 0.1, cx + CUT / 2, y + w - 0.1, CUT, MCON_PITCH)
        rect(cell, MET1, cx - STRIPE / 2, y + 0.04, cx + STRIPE / 2, y + w - 0.04)


def draw_segment(cell, xc, y, width, length):
    """One straight res_high_po segment from y up; l as Magic reads it, heads of RES_HEAD at each end."""
    body = length - 0.16
    top = y + 2 * RES_HEAD + body
    rect(cell, POLY, xc - width / 2, y, xc + width / 2, top)
    rect(cell, POLYRES, xc - width / 2, y + RES_HEAD - 0.08, xc + width / 2, y + RES_HEAD + body + 0.08)
    slots = max(1, int((width - 0.16 + 0.35) / 0.54 + 1e-9))
    start = xc - (slots * 0.19 + (slots - 1) * 0.35) / 2
    for head in (y, top - RES_HEAD):
        for slot in range(slots):
            sx = start + slot * 0.54
            rect(cell, LICON, sx, head + 0.08, sx + 0.19, head + RES_HEAD - 0.08)
        rect(cell, LI, xc - width / 2, head, xc + width / 2, head + RES_HEAD)
        pad = max(width / 2, 0.145)
        cuts(cell, MCON, xc - CUT / 2, head + 0.1, xc + CUT / 2, head + RES_HEAD - 0.1, CUT, MCON_PITCH)
        rect(cell, MET1, xc - pad, head + 0.04, xc + pad, head + RES_HEAD - 0.04)
    return top


def resistor_implants(cell, x0, y0, x1, y1):
    rect(cell, RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(cell, PSDM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(cell, NPC, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


class Array:
    """Straight res_high_po segments side by side, with a dummy at each end and every terminal on top."""

    def __init__(self, width, length, segments, joins):
        self.x, self.y = 0.0, 0.0
        self.width, self.length = width, length
        self.segments = segments          # per segment: None for a dummy, "" or the net of its top head
        self.joins = joins                # [(index, index, "top" or "bottom", "met1", "met2" or "outer")]
        self.pitch = width + RES_GAP


def resistor_array(width, length, count, chains):
    """count segments between two dummies; chains are (positions in series order, first net, last net,
    style of the joins that skip segments)."""
    segments = [None] + [""] * count + [None]
    joins = []
    for positions, first, last, skip in chains:
        assert len(positions) % 2 == 0, "an odd chain would end on a bottom head"
        segments[positions[0] + 1] = first
        segments[positions[-1] + 1] = last
        for k in range(len(positions) - 1):
            a, b = sorted((positions[k] + 1, positions[k + 1] + 1))
            joins.append((a, b, "bottom" if k % 2 == 0 else "top", "met1" if b - a == 1 else skip))
    return Array(width, length, segments, joins)


# ROWS
class Row:
    """Devices on one baseline, gate bands below them, net bands above and a tap strip on top."""

    def __init__(self, name, items, above, below=(), tap=None, well=None):
        self.name = name
        self.items = items               # [(Strip or Array, item tap net or None)]
        self.above = list(above)         # metal2 bands over the devices, bottom up
        self.below = list(below)         # metal2 gate bands under the devices
        self.tap = tap                   # row-wide tap net
        self.well = well                 # True: n-well under the whole row


def place_rows(rows, x0):
    """Stack the rows from y = 0 and give every item its coordinates."""
    y = 0.0
    for row in rows:
        row.y0 = y
        # A second tap strip under the gate bands keeps every diffusion within the latch-up distance.
        row.foot_y = y if row.below else None
        if row.below:
            y += TAP_HEIGHT + 0.5
        row.band_below = {net: y + k * BAND_PITCH for k, net in enumerate(row.below)}
        base = y + len(row.below) * BAND_PITCH + 0.5 + BAR + BAR_GAP
        x = x0
        height = 0.0
        for item, _ in row.items:
            item.x, item.y = x, base
            if isinstance(item, Strip):
                item.x1 = x + len(item.regions) * SD + item.gates * item.length
                height = max(height, item.width)
                x = item.x1 + 3.0
            else:
                item.x1 = x + len(item.segments) * item.pitch - RES_GAP
                item.top = base + 2 * RES_HEAD + item.length - 0.16
                height = max(height, item.top - base + 1.5)
                x = item.x1 + 3.0
        row.x1 = x - 3.0
        row.device_top = base + height
        first = row.device_top + 1.0
        row.band_above = {net: first + k * BAND_PITCH for k, net in enumerate(row.above)}
        row.tap_y = first + len(row.above) * BAND_PITCH + 0.3
        y = row.tap_y + TAP_HEIGHT + 2.5
    return y


def band(cell, net, y, x1, trunks, height=BAND):
    tx = trunks[net]
    rect(cell, MET2, tx - 0.3, y, x1, y + height)
    via2(cell, tx - 0.24, y + height / 2 - 0.24, tx + 0.24, y + height / 2 + 0.24)
    return tx


def stripe_up(cell, row, net, cx, y_from, item_tap):
    """Metal1 from a device terminal up to its band, and on to the tap strip for the well's own net."""
    if net == item_tap or net == row.tap:
        top = row.tap_y + TAP_HEIGHT
    else:
        top = row.band_above[net] + BAND
    rect(cell, MET1, cx - STRIPE / 2, y_from, cx + STRIPE / 2, top)
    if net in row.band_above:
        band_y = row.band_above[net]
        cut(cell, VIA1, cx, band_y + BAND / 2, 0.15)


def draw_row(cell, row, trunks, spans):
    uses = {}
    gate_uses = {}

    for item, item_tap in row.items:
        if isinstance(item, Strip):
            draw_strip(cell, item)
            for index, net in enumerate(item.regions):
                stripe_up(cell, row, net, item.region_x(index), item.y + item.width - 0.3, item_tap)
                uses[net] = max(uses.get(net, 0), item.region_x(index))

            # gate bar down to its band
            bar_y = item.y - BAR_GAP - BAR
            first = item.gate_x(1 if item.dummies else 0)
            last = item.gate_x(item.gates - (2 if item.dummies else 1)) + item.length
            band_y = row.band_below[item.gate]
            count = max(2, int((last - first) / 15) + 2)
            for k in range(count):
                jx = snap(first + 0.2 + k * (last - first - 0.4) / (count - 1))
                rect(cell, MET1, jx - 0.175, band_y, jx + 0.175, bar_y + BAR)
                cut(cell, VIA1, jx, band_y + BAND / 2, 0.15)
            gate_uses[item.gate] = max(gate_uses.get(item.gate, 0), last)

            if item_tap is not None:
                tap_bar(cell, item.x, row.tap_y, item.x1, row.tap_y + TAP_HEIGHT, True)
                tap_bar(cell, item.x, row.foot_y, item.x1, row.foot_y + TAP_HEIGHT, True)
                for index in (0, len(item.regions) - 1):
                    if item.regions[index] == item_tap:
                        cx = item.region_x(index)
                        rect(cell, MET1, cx - STRIPE / 2, row.foot_y, cx + STRIPE / 2, item.y + 0.3)
                rect(cell, NWELL, item.x - 0.6, row.foot_y - 0.35, item.x1 + 0.6, row.tap_y + TAP_HEIGHT + 0.35)
        else:
            draw_array(cell, row, item, uses)

    for bands, used in ((row.band_above, uses), (row.band_below, gate_uses)):
        for net, x1 in used.items():
            if net in bands:
                band(cell, net, bands[net], x1 + 0.4, trunks)
                spans.setdefault(net, []).append(bands[net] + BAND / 2)

    if row.tap is not None:
        x0 = row.items[0][0].x
        for tap_y in (row.tap_y, row.foot_y):
            if tap_y is None:
                continue
            tap_bar(cell, x0, tap_y, row.x1, tap_y + TAP_HEIGHT, row.well)
            band(cell, row.tap, tap_y, row.x1, trunks, TAP_HEIGHT)
            cuts(cell, VIA1, x0 + 0.1, tap_y + 0.15, row.x1 - 0.1, tap_y + 0.3, 0.15, 4.0)
            spans.setdefault(row.tap, []).append(tap_y + TAP_HEIGHT / 2)


def draw_array(cell, row, array, uses):
    w = array.width
    centre = [array.x + index * array.pitch + w / 2 for index in range(len(array.segments))]
    for cx in centre:
        draw_segment(cell, cx, array.y, w, array.length)
    resistor_implants(cell, array.x, array.y, array.x1, array.top)
    pad = max(w / 2, 0.145)
    heads = {"bottom": (array.y + 0.04, array.y + RES_HEAD - 0.04),
             "top": (array.top - RES_HEAD + 0.04, array.top - 0.04)}

    for cx, net in zip(centre, array.segments):
        if net is None:
            # dummy: both heads to the substrate net
            rect(cell, MET1, cx - pad, heads["bottom"][0], cx + pad, heads["top"][1])
            net = "VSS"
        if net:
            stripe_up(cell, row, net, cx, heads["top"][0], None)
            uses[net] = max(uses.get(net, 0), cx)

    # JOINS
    # A join that skips segments runs in metal2 over their heads, or in metal1 beyond the ends of the array
    # where the skipped heads carry metal2 joins of their own.
    for first, second, end, style in array.joins:
        y0, y1 = heads[end]
        x0, x1 = centre[first] - pad, centre[second] + pad
        if style == "met1":
            rect(cell, MET1, x0, y0, x1, y1)
        elif style == "met2":
            for cx in (centre[first], centre[second]):
                cuts(cell, VIA1, cx - 0.1, y0 + 0.3, cx + 0.1, y1 - 0.3, 0.15, 0.4)
            rect(cell, MET2, x0, y0 + 0.2, x1, y1 - 0.2)
        else:
            outer = (array.y - 1.3, array.y - 0.9) if end == "bottom" else (array.top + 0.9, array.top + 1.3)
            rect(cell, MET1, x0, outer[0], x1, outer[1])
            for cx in (centre[first], centre[second]):
                rect(cell, MET1, cx - pad, min(outer[0], y0), cx + pad, max(outer[1], y1))


# THE CORE
PORTS = ["VDD", "VSS", "INP", "INN", "FB", "VREF", "BALP", "BALN", "VBP", "VBPC"]
R1_SEGMENT = 14.13   # l of each of the two segments of an R1 half
RS_SEGMENT = 35.84   # l of each of the two segments of R_S
RES_SEGMENT = 48.56  # l of every R2 and R_AB segment


def finger_regions(source, drain, fingers):
    """Source and drain regions for a block that starts on its source, with a dummy gate at each end."""
    regions = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return [regions[0]] + regions + [regions[-1]]


def pair_block(device, fingers, width, length, kind):
    source, drain, gate = device
    return (Strip(0, 0, width, length, finger_regions(source, drain, fingers), gate, kind), source)


def core_rows():
    m1 = ("src_p", "drain_p", "INP")
    m2 = ("src_n", "drain_n", "INN")
    m1c = ("drain_p", "BALP", "INP")
    m2c = ("drain_n", "BALN", "INN")
    m3 = ("src_fb", "BALN", "FB")
    m4 = ("src_ref", "BALP", "VREF")
    m5 = ("sink_n", "BALN", "BALN")
    m6 = ("sink_p", "BALP", "BALN")
    lvt_p, lvt_n, pfet = "pfet_01v8_lvt", "nfet_01v8_lvt", "pfet_01v8"
    rows = []

    # BALANCING SINKS
    # Four rows of 32 fingers per device, crossed row by row.
    for k in range(4):
        order = (m5, m6) if k % 2 == 0 else (m6, m5)
        items = [(pair_block(device, 32, 20, 2, lvt_n)[0], None) for device in order]
        rows.append(Row(f"sinks{k}", items, ["BALN", "BALP", "sink_n", "sink_p"], ["BALN"], tap="VSS", well=False))

    # RESISTORS
    # Each pair in common centroid (ABBA for R1's halves and the sink resistors), R2 spread evenly through
    # R_AB. R2 and R_AB segments are 0.36 wide so that Magic extracts the generic model, which makes noise.
    r1 = resistor_array(2.0, R1_SEGMENT, 4, [([0, 3], "src_p", "centre", "met2"),
                                              ([1, 2], "centre", "src_n", "met2")])
    rs = resistor_array(1.0, RS_SEGMENT, 4, [([0, 3], "sink_n", "VSS", "met2"),
                                              ([1, 2], "sink_p", "VSS", "met2")])
    r2 = [1 + 4 * k for k in range(7)] + [30 + 4 * k for k in range(7)]
    rab = [k for k in range(56) if k not in r2]
    rlong = resistor_array(0.36, RES_SEGMENT, 56, [(r2, "src_fb", "src_ref", "outer"),
                                                    (rab, "BALP", "BALN", "met2")])
    rows.append(Row("resistors", [(r1, None), (rs, None), (rlong, None)],
                    ["centre", "src_p", "src_n", "sink_n", "sink_p", "src_fb", "src_ref", "BALP", "BALN"],
                    tap="VSS", well=False))

    # FEEDBACK PAIR
    items = [pair_block(device, 5, 10, 4, lvt_p) for device in (m3, m4, m4, m3)]
    rows.append(Row("feedback", items, ["BALN", "BALP", "src_fb", "src_ref"], ["FB", "VREF"]))

    # INPUT CASCODES
    for k in range(4):
        order = (m1c, m2c, m2c, m1c) if k % 2 == 0 else (m2c, m1c, m1c, m2c)
        items = [pair_block(device, 25, 10, 1, lvt_p) for device in order]
        rows.append(Row(f"cascodes{k}", items, ["BALP", "BALN", "drain_p", "drain_n"], ["INP", "INN"]))

    # INPUT PAIR
    for k in range(2):
        order = (m1, m2) if k == 0 else (m2, m1)
        items = [pair_block(device, 20, 10, 2, lvt_p) for device in order]
        rows.append(Row(f"input{k}", items, ["drain_p", "drain_n", "src_p", "src_n"], ["INP", "INN"]))

    # TAILS
    # One n-well on VDD for all three rows. Units of the two sides alternate along each strip.
    t1, t2 = "tail_in1", "tail_in2"
    order = [t1, "VDD", t2, "VDD", t1, "VDD", t2, "VDD", t1, "VDD", t2]
    tails = Strip(0, 0, 2, 2, [t1] + order + [t2], "VBP", pfet)
    rows.append(Row("tails_in", [(tails, None)], [t1, t2], ["VBP"], tap="VDD", well=True))

    order = [t1, "centre", t2, "centre", t1, "centre", t2, "centre", t1, "centre", t2]
    cascodes = Strip(0, 0, 2, 1, [t1] + order + [t2], "VBPC", pfet)
    fb1 = Strip(0, 0, 2, 1, ["tail_fb1", "tail_fb1", "src_fb", "src_fb"], "VBPC", pfet)
    fb2 = Strip(0, 0, 2, 1, ["src_ref", "src_ref", "tail_fb2", "tail_fb2"], "VBPC", pfet)
    rows.append(Row("tail_cascodes", [(cascodes, None), (fb1, None), (fb2, None)],
                    [t1, t2, "centre", "tail_fb1", "src_fb", "tail_fb2", "src_ref"], ["VBPC"],
                    tap="VDD", well=True))

    chain1 = ["stack_fb1a", "stack_fb1b", "stack_fb1c", "tail_fb1", "stack_fb1c", "stack_fb1b", "stack_fb1a"]
    chain2 = [net.replace("fb1", "fb2") for net in chain1]
    order = ["VDD"] + chain1 + ["VDD"] + chain2 + ["VDD"] + chain2 + ["VDD"] + chain1 + ["VDD"]
    stacks = Strip(0, 0, 2, 2, ["VDD"] + order + ["VDD"], "VBP", pfet)
    rows.append(Row("tails_fb", [(stacks, None)],
                    ["stack_fb1a", "stack_fb1b", "stack_fb1c", "tail_fb1",
                     "stack_fb2a", "stack_fb2b", "stack_fb2c", "tail_fb2"], ["VBP"], tap="VDD", well=True))
    return rows


def build(path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("rovelle_ia_core")
    rows = core_rows()

    nets = list(PORTS)
    for row in rows:
        for net in row.above + row.below + ([row.tap] if row.tap else []):
            if net not in nets:
                nets.append(net)
    trunks = {net: k * TRUNK_PITCH for k, net in enumerate(nets)}
    x0 = len(nets) * TRUNK_PITCH + 2.0
    height = place_rows(rows, x0)

    spans = {}
    for row in rows:
        draw_row(cell, row, trunks, spans)

    # shared n-well of the tail rows
    wells = [row for row in rows if row.well]
    if wells:
        x1 = max(row.x1 for row in wells)
        rect(cell, NWELL, x0 - 0.6, wells[0].foot_y - 0.35, x1 + 0.6, wells[-1].tap_y + TAP_HEIGHT + 0.35)

    # TRUNKS AND PORTS
    for net, ys in spans.items():
        tx = trunks[net]
        rect(cell, MET3, tx - TRUNK / 2, min(ys) - 0.3, tx + TRUNK / 2, max(ys) + 0.3)
        if net in PORTS:
            cell.add(gdstk.Label(net, (tx, max(ys)), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    return cell


# PICTURE
PLOT_LAYERS = [(NWELL, "#d8d0a0"), (DIFF, "#40a040"), (TAP, "#208080"), (POLY, "#c03030"),
               (RPM, "#e0b0e0"), (MET1, "#4060d0"), (MET2, "#a0a0f0"), (MET3, "#909090")]


def plot(gds, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    cell = gdstk.read_gds(gds).top_level()[0]
    figure, axes = plt.subplots(figsize=(6, 10), dpi=150)
    for layer, colour in PLOT_LAYERS:
        shapes = cell.get_polygons(layer=layer[0], datatype=layer[1])
        axes.add_collection(PolyCollection([shape.points for shape in shapes], facecolors=colour,
                                           edgecolors="none", alpha=0.5))
    for label in cell.labels:
        axes.text(label.origin[0], label.origin[1], label.text, fontsize=5)
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(cell.name)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(description="Draw the input stage rovelle_ia_core as GDS, or draw a GDS as a picture.")
    parser.add_argument("--out", default="build/gds/rovelle_ia_core.gds")
    parser.add_argument("--plot", metavar="GDS", help="draw this GDS to the --out picture instead")
    args = parser.parse_args()
    if args.plot:
        plot(args.plot, args.out)
        return
    cell = build(args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {args.out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
