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
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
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
BAR_MIN = 0.8        # gate bar of a short gate, wide enough for its licon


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

    def bar_span(self):
        """x extent of the bar that joins the working gates, at least BAR_MIN wide for short gates."""
        x0 = self.gate_x(1 if self.dummies else 0)
        x1 = self.gate_x(self.gates - (2 if self.dummies else 1)) + self.length
        grow = max(0.0, (BAR_MIN - (x1 - x0)) / 2)
        return x0 - grow, x1 + grow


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
    bar_x0, bar_x1 = strip.bar_span()
    poly_bar(cell, bar_x0, bar_top - BAR, bar_x1, bar_top)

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
            first, last = item.bar_span()
            band_y = row.band_below[item.gate]
            count = max(2, int((last - first) / 15) + 2) if last - first > BAR_MIN + 0.01 else 1
            for k in range(count):
                jx = snap(first + 0.2 + k * (last - first - 0.4) / (count - 1)) if count > 1 else (first + last) / 2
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


def finger_regions(source, drain, fingers):
    """Source and drain regions for a block that starts on its source, with a dummy gate at each end."""
    regions = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return [regions[0]] + regions + [regions[-1]]


def device_block(device, fingers, width, length, kind, well=None):
    """One device as a strip of fingers with dummy ends; well names the net of an n-well of its own."""
    source, drain, gate = device
    return (Strip(0, 0, width, length, finger_regions(source, drain, fingers), gate, kind), well)


# MIM CAPACITORS
MIM_ENCLOSURE = 0.2   # metal3 plate around capm
MIM_VIA_MARGIN = 0.3  # capm around the via3 array
MIM_PORT = 2.0        # metal3 port pieces below the plate


class Mim:
    """A cap_mim_m3_1 of w x l above the rows: capm and its metal4 top on top_net, the metal3 plate on bottom_net."""

    def __init__(self, w, length, top_net, bottom_net):
        self.w, self.length = w, length
        self.top_net, self.bottom_net = top_net, bottom_net


def draw_mims(cell, mims, x0, y, trunks, spans):
    """MIMs side by side from (x0, y) up, each joined to its trunks by two metal2 bands of its own under them."""
    plate_y = y + (2 * len(mims) - 1) * BAND_PITCH + BAND + MIM_PORT + 0.6
    x = x0
    for index, mim in enumerate(mims):
        top_band = y + 2 * index * BAND_PITCH
        bottom_band = top_band + BAND_PITCH
        px0, px1 = x, x + mim.w + 2 * MIM_ENCLOSURE
        py1 = plate_y + mim.length + 2 * MIM_ENCLOSURE
        cx0, cy0 = px0 + MIM_ENCLOSURE, plate_y + MIM_ENCLOSURE
        rect(cell, MET3, px0, plate_y, px1, py1)
        rect(cell, CAPM, cx0, cy0, cx0 + mim.w, cy0 + mim.length)
        cuts(cell, VIA3, cx0 + MIM_VIA_MARGIN, cy0 + MIM_VIA_MARGIN, cx0 + mim.w - MIM_VIA_MARGIN,
             cy0 + mim.length - MIM_VIA_MARGIN, 0.2, 0.4)
        rect(cell, MET4, cx0 + 0.1, cy0 + 0.1, cx0 + mim.w - 0.1, cy0 + mim.length - 0.1)

        # bottom plate down to its band
        tab = px0 + 1.0
        rect(cell, MET3, tab, bottom_band, tab + 1.0, plate_y)
        via2(cell, tab + 0.26, bottom_band, tab + 0.74, bottom_band + BAND)
        band(cell, mim.bottom_net, bottom_band, tab + 1.0, trunks)
        spans.setdefault(mim.bottom_net, []).append(bottom_band + BAND / 2)

        # top plate over the edge in metal4, down to a metal3 piece clear of the plate
        post = px1 - 3.0
        rect(cell, MET4, post, top_band, post + 1.0, cy0 + 1.0)
        rect(cell, MET3, post, top_band, post + 1.0, top_band + MIM_PORT)
        cuts(cell, VIA3, post + 0.15, top_band + MIM_PORT - 0.7, post + 0.85, top_band + MIM_PORT - 0.15, 0.2, 0.4)
        via2(cell, post + 0.26, top_band, post + 0.74, top_band + BAND)
        band(cell, mim.top_net, top_band, post + 1.0, trunks)
        spans.setdefault(mim.top_net, []).append(top_band + BAND / 2)
        x = px1 + 2.0
    return plate_y


class MimArray:
    """Rows of MIM units at one pitch. caps maps a key to (w, top net, bottom net), and its key None to the
    dummy unit (w, "VSS", "VSS"); plan lists the rows bottom up, each slot a key of caps."""

    def __init__(self, plan, caps, pitch, line_order=()):
        self.plan, self.caps, self.pitch = plan, caps, pitch
        self.line_order = list(line_order)

    def row_nets(self, row):
        found = []
        for key in row:
            for net in self.caps[key][1:]:
                if net not in found:
                    found.append(net)
        return found

    def nets(self):
        return [net for row in self.plan for net in self.row_nets(row)]

    def row_lines(self, row):
        """The row's metal2 lines from the plates down. With a line order, the row's nets follow it, and each VSS
        of the order stays as a shield only where it parts two lines of the row."""
        nets = self.row_nets(row)
        if not self.line_order:
            return nets
        missing = [net for net in nets if net not in self.line_order]
        if missing:
            raise SystemExit(f"the line order leaves out {', '.join(missing)}")
        kept = [net for net in self.line_order if net in nets or net == "VSS"]
        lines = []
        for index, net in enumerate(kept):
            if net == "VSS":
                before = [other for other in kept[:index] if other != "VSS"]
                after = [other for other in kept[index + 1:] if other != "VSS"]
                if not (before and after) or (lines and lines[-1] == "VSS"):
                    continue
            lines.append(net)
        if "VSS" in nets and "VSS" not in lines:
            lines.append("VSS")
        return lines

    def draw(self, cell, x0, y, trunks, spans):
        """Each row's units over a channel of metal2 lines, one line a net of that row. Each unit's bottom
        plate comes down in metal3 and its top plate in metal4 to a metal3 piece, both onto their own line."""
        for row in self.plan:
            order = self.row_lines(row)
            heights = [y + 0.6 + k * BAND_PITCH for k in range(len(order))][::-1]
            lines = {}
            for net, line in zip(order, heights):
                lines.setdefault(net, line)      # a unit's plate goes to the first line of its net
            plate_y = y + 0.6 + (len(order) - 1) * BAND_PITCH + BAND + MIM_LINE_GAP
            ends = {net: 0 for net in order}
            for index, key in enumerate(row):
                w, top_net, bottom_net = self.caps[key]
                px0 = x0 + index * self.pitch
                px1 = px0 + w + 2 * MIM_ENCLOSURE
                cx0, cy0 = px0 + MIM_ENCLOSURE, plate_y + MIM_ENCLOSURE
                rect(cell, MET3, px0, plate_y, px1, plate_y + w + 2 * MIM_ENCLOSURE)
                rect(cell, CAPM, cx0, cy0, cx0 + w, cy0 + w)
                cuts(cell, VIA3, cx0 + MIM_VIA_MARGIN, cy0 + MIM_VIA_MARGIN, cx0 + w - MIM_VIA_MARGIN,
                     cy0 + w - MIM_VIA_MARGIN, 0.2, 0.4)
                rect(cell, MET4, cx0 + 0.1, cy0 + 0.1, cx0 + w - 0.1, cy0 + w - 0.1)

                # bottom plate down to its line
                tab, line = px0 + 1.0, lines[bottom_net]
                rect(cell, MET3, tab, line, tab + 1.0, plate_y)
                via2(cell, tab + 0.26, line, tab + 0.74, line + BAND)

                # top plate over the edge in metal4, down to a metal3 piece on its line
                post, line = px1 - 3.0, lines[top_net]
                rect(cell, MET4, post, line, post + 1.0, cy0 + 1.0)
                rect(cell, MET3, post, line, post + 1.0, line + MIM_PORT)
                cuts(cell, VIA3, post + 0.15, line + MIM_PORT - 0.7, post + 0.85, line + MIM_PORT - 0.15, 0.2, 0.4)
                via2(cell, post + 0.26, line, post + 0.74, line + BAND)
                ends[bottom_net] = max(ends.get(bottom_net, 0), tab + 1.0)
                ends[top_net] = max(ends.get(top_net, 0), post + 1.0)
            last = max(ends.values())
            for net, line in zip(order, heights):
                # a shield runs the length of the row's longest line
                band(cell, net, line, ends[net] if lines[net] == line and ends[net] else last, trunks)
                spans.setdefault(net, []).append(line + BAND / 2)
            y = plate_y + self.caps[None][0] + 2 * MIM_ENCLOSURE + 1.0
        return y


MIM_LINE_GAP = 3.5    # from the plate down to its first metal2 line, so that a metal3 piece on it keeps capm.2b


# PNP ARRAY
PNP_KIT_GDS = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_PITCH = 7.5       # the 6.7 um cell with 0.8 um between cells
PNP_EMITTER = (1.825, 4.875)   # the emitter's metal1 square in the cell
PNP_RINGS = (0.13, 1.285)      # from the collector ring's outer edge to the base ring's inner edge, in li


class PnpArray:
    """The kit's fixed pnp cell, read from the kit's GDS library at build time, in a square array. plan lists
    the rows bottom up, each slot the emitter's net; collector and base go to VSS. The emitters of main_net
    join row by row in metal2 lines; any other emitter drops in metal3 to a line of its own under the array,
    and a run of main_net cut off by it climbs in metal3 to the next row's line."""

    def __init__(self, cell_name, plan, main_net):
        self.cell_name, self.plan, self.main_net = cell_name, plan, main_net

    def nets(self):
        return ["VSS"] + [net for row in self.plan for net in row]

    def kit_cell(self):
        import os
        import warnings
        with warnings.catch_warnings():
            # the kit's library holds NODE records, which gdstk skips
            warnings.simplefilter("ignore", RuntimeWarning)
            kit = gdstk.read_gds(os.path.join(os.environ["PDK_ROOT"], PNP_KIT_GDS))
        found = [cell for cell in kit.cells if cell.name == self.cell_name]
        if not found:
            raise SystemExit(f"the kit's GDS has no cell {self.cell_name}")
        return found[0]

    def draw(self, cell, x0, y, trunks, spans):
        kit = self.kit_cell()
        others = [net for row in self.plan for net in row if net != self.main_net]
        under = {net: y + 0.6 + k * BAND_PITCH for k, net in enumerate(dict.fromkeys(others))}
        for net, line in under.items():
            spans.setdefault(net, []).append(line + BAND / 2)
        base = y + 0.6 + len(under) * BAND_PITCH + 1.0
        e0, e1 = PNP_EMITTER
        middle = (e0 + e1) / 2
        for r, row in enumerate(self.plan):
            ry = base + r * PNP_PITCH
            # collector and base rings to VSS along the bottom of the row
            r0, r1 = PNP_RINGS
            x_end = x0 + (len(row) - 1) * PNP_PITCH + 6.7
            rect(cell, MET1, x0 + 0.13, ry + r0, x_end - 0.13, ry + r1)
            for c in range(len(row)):
                cx = x0 + c * PNP_PITCH
                cuts(cell, MCON, cx + 0.3, ry + 0.2, cx + 6.4, ry + 0.53, CUT, MCON_PITCH * 2)
                cuts(cell, MCON, cx + 1.2, ry + 1.03, cx + 5.5, ry + 1.2, CUT, MCON_PITCH * 2)
            band(cell, "VSS", ry + r0 + 0.2, x_end - 0.13, trunks)
            cuts(cell, VIA1, x0 + 0.3, ry + r0 + 0.3, x_end - 0.3, ry + r0 + 0.58, 0.15, 2.0)
            spans.setdefault("VSS", []).append(ry + r0 + 0.2 + BAND / 2)

            runs, current = [], []
            for c, net in enumerate(row):
                cell.add(gdstk.Reference(kit, (x0 + c * PNP_PITCH, ry)))
                ex0, ey0 = x0 + c * PNP_PITCH + e0, ry + e0
                via1(cell, ex0 + 0.2, ey0 + 0.2, ex0 + e1 - e0 - 0.2, ey0 + e1 - e0 - 0.2)
                if net == self.main_net:
                    current.append(c)
                    continue
                if current:
                    runs.append(current)
                current = []
                # this emitter down in metal3 to its line under the array
                mx = x0 + c * PNP_PITCH + middle
                via2(cell, mx - 0.5, ry + middle - 0.5, mx + 0.5, ry + middle + 0.5)
                rect(cell, MET3, mx - 0.3, under[net], mx + 0.3, ry + middle)
                via2(cell, mx - 0.24, under[net], mx + 0.24, under[net] + BAND)
                band(cell, net, under[net], mx + 0.3, trunks)
            if current:
                runs.append(current)
            line = ry + middle - BAND / 2
            for k, run in enumerate(runs):
                end = x0 + run[-1] * PNP_PITCH + e1 - 0.2
                start = x0 + run[0] * PNP_PITCH + e0 + 0.2
                if k == 0 and run[0] == 0:
                    band(cell, self.main_net, line, end, trunks)
                    spans.setdefault(self.main_net, []).append(line + BAND / 2)
                    continue
                rect(cell, MET2, start, line, end, line + BAND)
                # climb to the next row's line, which must be whole
                mx = start + 0.5
                via2(cell, mx - 0.24, line, mx + 0.24, line + BAND)
                rect(cell, MET3, mx - 0.3, line, mx + 0.3, line + PNP_PITCH + BAND)
                via2(cell, mx - 0.24, line + PNP_PITCH, mx + 0.24, line + PNP_PITCH + BAND)
        return base + len(self.plan) * PNP_PITCH + 1.0


# BLOCKS
def build_block(name, rows, ports, path, mims=(), arrays=(), trunk_order=()):
    """Place the rows over each other beside one metal3 trunk per net, MIMs on top, ports labelled on the trunks."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)

    nets = list(ports)
    for row in rows:
        for net in row.above + row.below + ([row.tap] if row.tap else []):
            if net not in nets:
                nets.append(net)
    for mim in mims:
        for net in (mim.top_net, mim.bottom_net):
            if net not in nets:
                nets.append(net)
    for array in arrays:
        for net in array.nets():
            if net not in nets:
                nets.append(net)
    # trunk_order, where given, sets the order of the trunks from the left, so that quiet nets sit apart
    missing = [net for net in nets if net not in trunk_order] if trunk_order else []
    if missing:
        raise SystemExit(f"trunk_order leaves out {', '.join(missing)}")
    nets = [net for net in trunk_order if net in nets] if trunk_order else nets
    trunks = {net: k * TRUNK_PITCH for k, net in enumerate(nets)}
    x0 = len(nets) * TRUNK_PITCH + 2.0
    height = place_rows(rows, x0)

    spans = {}
    for row in rows:
        draw_row(cell, row, trunks, spans)
    for array in arrays:
        height = array.draw(cell, x0, height, trunks, spans)
    if mims:
        draw_mims(cell, mims, x0, height, trunks, spans)

    # one n-well over each run of adjacent well rows
    runs, previous = [], False
    for row in rows:
        if row.well:
            if previous:
                runs[-1].append(row)
            else:
                runs.append([row])
        previous = row.well
    for run in runs:
        x1 = max(row.x1 for row in run)
        rect(cell, NWELL, x0 - 0.6, run[0].foot_y - 0.35, x1 + 0.6, run[-1].tap_y + TAP_HEIGHT + 0.35)

    # TRUNKS AND PORTS
    for net, ys in spans.items():
        tx = trunks[net]
        rect(cell, MET3, tx - TRUNK / 2, min(ys) - 0.3, tx + TRUNK / 2, max(ys) + 0.3)
        if net in ports:
            cell.add(gdstk.Label(net, (tx, max(ys)), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    # cells placed by reference (the kit's fixed devices) are written with the block
    lib.add(*cell.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    return cell


# PICTURE
PLOT_LAYERS = [(NWELL, "#d8d0a0"), (DIFF, "#40a040"), (TAP, "#208080"), (POLY, "#c03030"),
               (RPM, "#e0b0e0"), (MET1, "#4060d0"), (MET2, "#a0a0f0"), (MET3, "#909090"), (CAPM, "#f0a040"),
               (MET4, "#606060")]


def plot(gds, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    cell = gdstk.read_gds(gds).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    scale = 10 / max(x1 - x0, y1 - y0)
    figure, axes = plt.subplots(figsize=(max(3, (x1 - x0) * scale), max(3, (y1 - y0) * scale)), dpi=150)
    for layer, colour in PLOT_LAYERS:
        shapes = cell.get_polygons(layer=layer[0], datatype=layer[1])
        axes.add_collection(PolyCollection([shape.points for shape in shapes], facecolors=colour,
                                           edgecolors="none", alpha=0.5))
    for label in cell.labels:
        axes.text(label.origin[0], label.origin[1], label.text, fontsize=5)
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(cell.name)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)


def main(name, build, description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=f"build/gds/{name}.gds")
    parser.add_argument("--plot", metavar="GDS", help="draw this GDS to the --out picture instead")
    args = parser.parse_args()
    if args.plot:
        plot(args.plot, args.out)
        return
    cell = build(args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {args.out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
