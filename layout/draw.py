#!/usr/bin/env python3
"""Draws bs_csa and bs_shaper on SKY130 from the sizes in their schematics."""
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES
CONTACT = 0.17           # licon and mcon
SD = 0.29                # source or drain strip between gates
DIFF_LICON = 0.06
POLY_ENDCAP = 0.13
BAR_GAP = 0.2            # diffusion to the gate contact bar
BAR = 0.33
NPC_MARGIN = 0.1
IMPLANT = 0.125
NWELL_MARGIN = 0.18
MET1 = 0.23
VIA1 = 0.15
TRACK = 0.3              # met2 track width
TRACK_PITCH = 0.6
VIA2 = 0.2
SPINE = 0.4              # met3 spine width
SPINE_PITCH = 0.8


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def _cut_starts(low, high, size, pitch, margin):
    """Start of each square cut that fills low..high less margin, centred."""
    count = max(1, int(math.floor((high - low - 2 * margin - size) / pitch + 1e-9)) + 1)
    first = snap(low + (high - low - size - (count - 1) * pitch) / 2)
    return [first + k * pitch for k in range(count)]


def contact_row(cell, layer, x_center, y0, y1, size=CONTACT, pitch=0.34, margin=0.0):
    """A column of square cuts centred on x_center, filling y0..y1 less margin."""
    starts = _cut_starts(y0, y1, size, pitch, margin)
    for y in starts:
        rect(cell, layer, x_center - size / 2, y, x_center + size / 2, y + size)
    return len(starts)


def contact_line(cell, layer, y_center, x0, x1, size=CONTACT, pitch=0.34, margin=0.0):
    starts = _cut_starts(x0, x1, size, pitch, margin)
    for x in starts:
        rect(cell, layer, x, y_center - size / 2, x + size, y_center + size / 2)
    return len(starts)


def via1(cell, x, y):
    """met1 to met2 at (x, y), with the landing pads on both metals."""
    rect(cell, "via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(cell, x, y):
    """met2 to met3 at (x, y)."""
    rect(cell, "via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
    rect(cell, "met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    rect(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(cell, x, y):
    """met3 to met4 at (x, y)."""
    rect(cell, "via3", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
    rect(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, "met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(cell, layer, text, x, y):
    number, texttype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


# DEVICES

@dataclass
class Finger:
    device: str
    gate: str
    left: str
    right: str
    length: float


@dataclass
class Pin:
    net: str
    x: float
    y: float
    side: str                # "down" to the channel below, "up" to the one above
    layer: str = "met1"      # of the stub: met1 lands by via1, met3 by via2


@dataclass
class Row:
    pins: list = field(default_factory=list)
    x1: float = 0.0
    top: float = 0.0
    bottom: float = 0.0


def sd_column(cell, x_center, width_finger, tap=False):
    """Contacts, li and met1 of one source, drain or tap strip from y = 0 to the finger width."""
    margin = 0.12 if tap else DIFF_LICON
    count = contact_row(cell, "licon", x_center, 0, width_finger, margin=margin)
    used = CONTACT + (count - 1) * 0.34
    y0 = (width_finger - used) / 2
    rect(cell, "li", x_center - CONTACT / 2, min(0.0, y0 - 0.08),
         x_center + CONTACT / 2, max(width_finger, y0 + used + 0.08))
    contact_row(cell, "mcon", x_center, 0, width_finger, pitch=0.36, margin=0.06)
    rect(cell, "met1", x_center - MET1 / 2, 0, x_center + MET1 / 2, width_finger)


def draw_strip(cell, x, fingers, width_finger):
    """One diffusion of fingers from x; returns its right edge, pins and gate runs."""
    pins = []
    start = x
    cursor = x
    gates = []
    for index, finger in enumerate(fingers):
        if index == 0:
            sd_column(cell, cursor + SD / 2, width_finger)
            pins.append(Pin(finger.left, cursor + SD / 2, 0.0, "down"))
        cursor += SD
        gates.append((finger.gate, cursor, cursor + finger.length))
        cursor += finger.length
        sd_column(cell, cursor + SD / 2, width_finger)
        pins.append(Pin(finger.right, cursor + SD / 2, 0.0, "down"))
        cursor += SD
    rect(cell, "diff", start, 0, cursor, width_finger)

    # gate bars: one for each run of fingers on the same gate net
    bar_y0 = width_finger + BAR_GAP
    bar_y1 = bar_y0 + BAR
    runs = []
    for net, g0, g1 in gates:
        rect(cell, "poly", g0, -POLY_ENDCAP, g1, bar_y0)
        if runs and runs[-1][0] == net:
            runs[-1][2] = g1
        else:
            runs.append([net, g0, g1])
    for net, g0, g1 in runs:
        if g1 - g0 < 0.27:
            middle = (g0 + g1) / 2
            g0, g1 = middle - 0.135, middle + 0.135
        rect(cell, "poly", g0, bar_y0, g1, bar_y1)
        middle_y = (bar_y0 + bar_y1) / 2
        count = contact_line(cell, "licon", middle_y, g0, g1, margin=0.05)
        used = CONTACT + (count - 1) * 0.34
        c0 = (g0 + g1 - used) / 2
        rect(cell, "li", c0 - 0.08, middle_y - CONTACT / 2, c0 + used + 0.08, middle_y + CONTACT / 2)
        rect(cell, "npc", c0 - NPC_MARGIN, middle_y - CONTACT / 2 - NPC_MARGIN,
             c0 + used + NPC_MARGIN, middle_y + CONTACT / 2 + NPC_MARGIN)
        mcount = contact_line(cell, "mcon", middle_y, c0 - 0.08, c0 + used + 0.08, pitch=0.36,
                              margin=0.0)
        mused = CONTACT + (mcount - 1) * 0.36
        m0 = (g0 + g1 - mused) / 2
        rect(cell, "met1", m0 - 0.06, middle_y - 0.145, m0 + mused + 0.06, middle_y + 0.145)
        pins.append(Pin(net, (g0 + g1) / 2, middle_y + 0.145, "up"))
    return cursor, pins, bar_y1


def draw_tap(cell, x, width_finger, kind):
    """A tap column of the body beside a strip; returns its right edge and centre."""
    rect(cell, "tap", x, 0, x + SD, width_finger)
    sd_column(cell, x + SD / 2, width_finger, tap=True)
    implant = "psdm" if kind == "n" else "nsdm"
    rect(cell, implant, x - IMPLANT, -IMPLANT, x + SD + IMPLANT, width_finger + IMPLANT)
    return x + SD, x + SD / 2


STRIP_GAP = 0.6


def draw_row(library, name, strips, kind, body):
    """Strips of one device type side by side, with a body tap at each end and between.

    Each strip is (finger width, fingers)."""
    cell = library.new_cell(name)
    pins = []
    tap_width = min(1.0, max(width for width, _ in strips))
    x = 0.0
    taps = []
    x, centre = draw_tap(cell, x, tap_width, kind)
    taps.append(centre)
    top = 0.0
    for width_finger, strip in strips:
        x += STRIP_GAP
        x_left = x
        x, strip_pins, bar_top = draw_strip(cell, x, strip, width_finger)
        top = max(top, bar_top)
        pins += strip_pins
        implant = "nsdm" if kind == "n" else "psdm"
        rect(cell, implant, x_left - IMPLANT, -IMPLANT, x + IMPLANT, width_finger + IMPLANT)
        x += STRIP_GAP
        x, centre = draw_tap(cell, x, tap_width, kind)
        taps.append(centre)
    for centre in taps:
        pins.append(Pin(body, centre, 0.0, "down"))
    if kind == "p":
        rect(cell, "nwell", -NWELL_MARGIN, -NWELL_MARGIN - POLY_ENDCAP, x + NWELL_MARGIN,
             top + NWELL_MARGIN)
    return cell, Row(pins=pins, x1=x, top=top, bottom=0.0)


# ROUTING
# Each row has a channel of met2 tracks above it for its gates and one below for its
# sources, drains and taps; met1 stubs drop to the tracks. A net met in two or more
# channels, or a port, gets a met3 spine left of the rows.

CHANNEL_MARGIN = 0.5


class Block:
    def __init__(self, library, name, ports):
        self.library = library
        self.cell = library.new_cell(name)
        self.name = name
        self.ports = ports
        self.y = 0.0
        self.tracks = []     # (net, y, x0, x1)
        self.x_right = 0.0

    def channel(self, pins, direction):
        """Tracks for pins that enter from above (direction "down") or below; returns height."""
        nets = sorted({pin.net for pin in pins})
        return nets, len(nets) * TRACK_PITCH + 2 * CHANNEL_MARGIN

    def place(self, row_cell, row, x=0.0):
        ups = [pin for pin in row.pins if pin.side == "up"]
        downs = [pin for pin in row.pins if pin.side == "down"]
        up_nets, up_height = self.channel(ups, "up")
        down_nets, down_height = self.channel(downs, "down")

        # gate channel, then the row, then the channel under it
        track_y = {}
        for index, net in enumerate(up_nets):
            track_y[net] = self.y - CHANNEL_MARGIN - TRACK_PITCH * index - TRACK / 2
        origin_y = self.y - up_height - row.top
        self.cell.add(gdstk.Reference(row_cell, (snap(x), snap(origin_y))))
        self._connect(ups, track_y, x, origin_y)

        bottom = origin_y - POLY_ENDCAP - 0.4
        track_y = {}
        for index, net in enumerate(down_nets):
            track_y[net] = bottom - CHANNEL_MARGIN - TRACK_PITCH * index - TRACK / 2
        self._connect(downs, track_y, x, origin_y)
        self.y = bottom - down_height
        self.x_right = max(self.x_right, x + row.x1)

    def _connect(self, pins, track_y, x, origin_y):
        spans = {}
        for pin in pins:
            px, py = x + pin.x, origin_y + pin.y
            ty = track_y[pin.net]
            width = MET1 if pin.layer == "met1" else SPINE
            reach = -0.1 if pin.side == "up" else 0.1
            rect(self.cell, pin.layer, px - width / 2, py + reach, px + width / 2, ty)
            if pin.layer == "met1":
                via1(self.cell, px, ty)
            else:
                via2(self.cell, px, ty)
            low, high = spans.get(pin.net, (px, px))
            spans[pin.net] = (min(low, px), max(high, px))
        for net, (x0, x1) in spans.items():
            self.tracks.append([net, track_y[net], x0, x1])

    def finish(self, outer=()):
        """Spines, with the nets of outer farthest from the rows, the first one outermost."""
        count = {}
        for net, *_ in self.tracks:
            count[net] = count.get(net, 0) + 1
        spined = sorted(net for net in count
                        if (count[net] > 1 or net in self.ports) and net not in outer)
        spined += [net for net in reversed(outer) if net in count]
        spine_x = {net: -1.0 - SPINE_PITCH * index for index, net in enumerate(spined)}
        reach = {}
        named = set()
        for net, y, x0, x1 in self.tracks:
            if net in spine_x:
                x0 = spine_x[net]
                via2(self.cell, x0, y)
                low, high = reach.get(net, (y, y))
                reach[net] = (min(low, y), max(high, y))
            rect(self.cell, "met2", x0 - 0.185, y - TRACK / 2, x1 + 0.16, y + TRACK / 2)
            # an inner net keeps its schematic name in the extracted netlist, where the
            # finger merge looks for it
            if net not in self.ports and net not in named:
                named.add(net)
                label(self.cell, "met2", net, (x0 + x1) / 2, y)
        for net, (y0, y1) in reach.items():
            sx = spine_x[net]
            rect(self.cell, "met3", sx - SPINE / 2, min(y0 - 0.2, y1 - 0.4), sx + SPINE / 2,
                 max(y1 + 0.2, y0 + 0.4))
            if net in self.ports:
                label(self.cell, "met3", net, sx, (y0 + y1) / 2)
        self.guard_ring(spine_x.get("vss"), reach.get("vss"))

        # a port that the block leaves open still gets its pin
        left = -1.0 - SPINE_PITCH * len(spined)
        for index, port in enumerate(p for p in self.ports if p not in reach):
            px = left - SPINE_PITCH * index
            rect(self.cell, "met3", px - SPINE / 2, self.y, px + SPINE / 2, self.y + 1.0)
            label(self.cell, "met3", port, px, self.y + 0.5)
        return spine_x


    def guard_ring(self, vss_x, vss_reach):
        """A substrate tap ring around the block, tied to the vss spine at its top."""
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        x0, y0, x1, y1 = x0 - 2.0, y0 - 2.0, x1 + 2.0, y1 + 2.0
        width = 0.41
        sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
        for sx0, sy0, sx1, sy1 in sides:
            rect(self.cell, "tap", sx0, sy0, sx1, sy1)
            rect(self.cell, "li", sx0, sy0, sx1, sy1)
            rect(self.cell, "met1", sx0, sy0, sx1, sy1)
            horizontal = sx1 - sx0 > sy1 - sy0
            middle = (sy0 + sy1) / 2 if horizontal else (sx0 + sx1) / 2
            low, high = (sx0, sx1) if horizontal else (sy0, sy1)
            for layer, pitch in (("licon", 0.34), ("mcon", 0.36)):
                if horizontal:
                    contact_line(self.cell, layer, middle, low, high, pitch=pitch, margin=0.5)
                else:
                    contact_row(self.cell, layer, middle, low, high, pitch=pitch, margin=0.5)
        rect(self.cell, "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + width + IMPLANT)
        rect(self.cell, "psdm", x0 - IMPLANT, y1 - width - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        rect(self.cell, "psdm", x0 - IMPLANT, y0 - IMPLANT, x0 + width + IMPLANT, y1 + IMPLANT)
        rect(self.cell, "psdm", x1 - width - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        if vss_x is None:
            raise LayoutError(f"{self.name}: no vss spine for the guard ring")
        ring_y = y1 - width / 2
        rect(self.cell, "met3", vss_x - SPINE / 2, vss_reach[1], vss_x + SPINE / 2, ring_y + 0.2)
        via2(self.cell, vss_x, ring_y)
        via1(self.cell, vss_x, ring_y)


class LayoutError(RuntimeError):
    pass


# FINGER CHAINS

def chain(sequence):
    """Fingers in order, each turned so that it shares a terminal with the one before.

    sequence holds (device, gate, drain, source, length). Returns a list of strips, a new
    strip wherever no turn lets two neighbours share a net."""
    strips = [[]]
    for device, gate, drain, source, length in sequence:
        current = strips[-1]
        if not current:
            current.append(Finger(device, gate, source, drain, length))
            continue
        shared = current[-1].right
        if shared == source:
            current.append(Finger(device, gate, source, drain, length))
        elif shared == drain:
            current.append(Finger(device, gate, drain, source, length))
        elif len(current) == 1 and current[0].left in (source, drain):
            first = current[0]
            current[0] = Finger(first.device, first.gate, first.right, first.left, first.length)
            other = drain if first.left == source else source
            current.append(Finger(device, gate, first.left, other, length))
        else:
            strips.append([Finger(device, gate, source, drain, length)])
    return strips


# RESISTORS
# res_high_po bodies stand upright side by side. The heads follow the kit's device: 2.08 um
# of poly past the body with a 2 um licon slot.

HEAD = 2.08
RES_GAP = 1.2


def draw_resistor(cell, x, y, width, length):
    """Body from y to y + length, centred on x + width / 2; returns the two head pins' y."""
    cx = x + width / 2
    top = y + length
    rect(cell, "poly", x, y - HEAD, x + width, top + HEAD)
    rect(cell, "polyres", x, y, x + width, top)
    slots = max(1, int((width - 0.49) / 0.6) + 1)
    for end_low, end_high in ((y - 2.0, y), (top, top + 2.0)):
        for k in range(slots):
            sx = cx + (k - (slots - 1) / 2) * 0.6
            rect(cell, "licon", sx - 0.095, end_low, sx + 0.095, end_high)
        rect(cell, "li", x, end_low - 0.08, x + width, end_high + 0.08)
        columns = max(1, int((width - 0.23) / 0.36) + 1)
        for k in range(columns):
            mx = cx + (k - (columns - 1) / 2) * 0.36
            contact_row(cell, "mcon", mx, end_low, end_high, pitch=0.36, margin=0.01)
        rect(cell, "met1", min(x, cx - 0.125), end_low - 0.055, max(x + width, cx + 0.125),
             end_high + 0.05)
    return y - 2.0, top + 2.0


def resistor_cell(library, width, length, cache={}):
    """One upright resistor, body from y = 0 to its length, drawn once for each size."""
    key = (id(library), width, length)
    if key not in cache:
        cell = library.new_cell(f"res_high_po_w{width:g}_l{length:g}".replace(".", "p"))
        draw_resistor(cell, 0.0, 0.0, width, length)
        rect(cell, "rpm", -0.46, -HEAD - 0.2, width + 0.46, length + HEAD + 0.2)
        rect(cell, "psdm", -0.11, -HEAD - 0.11, width + 0.11, length + HEAD + 0.11)
        rect(cell, "npc", -0.095, -HEAD - 0.095, width + 0.095, length + HEAD + 0.095)
        cache[key] = cell
    return cache[key]


def draw_resistor_row(library, name, resistors):
    """resistors holds (net at r0, net at r1, width, length), laid end to end on their side.

    Each body runs along x; both heads drop their pins to the channel below."""
    cell = library.new_cell(name)
    pins = []
    x = 0.0
    widest = max(width for _, _, width, _ in resistors)
    for first_net, second_net, width, length in resistors:
        unit = resistor_cell(library, width, length)
        # turned a quarter clockwise: the r1 head (top) lands on the right
        x_body = x + HEAD + 0.3
        cell.add(gdstk.Reference(unit, (snap(x_body), snap(width)), rotation=-math.pi / 2))
        pins.append(Pin(second_net, x_body + length + 1.0, 0.1, "down"))
        pins.append(Pin(first_net, x_body - 1.0, 0.1, "down"))
        x = x_body + length + HEAD + 0.3 + RES_GAP
    x -= RES_GAP
    return cell, Row(pins=pins, x1=x, top=widest + 0.5, bottom=0.0)


# CAPACITORS
# cap_mim_m3_1: the top plate (capm) is reached through via3 from met4, the bottom plate
# is the met3 under it.

CAP_ENCLOSURE = 0.2
CAP_TAB = 1.2


def draw_capacitor(cell, x, y, width, length):
    """capm from (x, y); returns the top plate's tab point and the bottom plate's."""
    rect(cell, "capm", x, y, x + width, y + length)
    rect(cell, "met3", x - CAP_ENCLOSURE, y - CAP_ENCLOSURE, x + width + CAP_ENCLOSURE,
         y + length + CAP_ENCLOSURE)
    # The top plate is reached by met4 strips over columns of via3, joined by a bar along
    # the top. A full met4 sheet would add Magic's met4 to met3 overlap, some 4.5% of the
    # capacitor, although capm shields it.
    pitch = 4.0
    columns = max(1, int((width - 0.8) / pitch) + 1)
    rows = max(1, int((length - 0.8) / 2.0) + 1)
    top_bar = y + length - 0.4
    for i in range(columns):
        vx = x + width / 2 + (i - (columns - 1) / 2) * pitch
        rect(cell, "met4", vx - 0.25, y + 0.2, vx + 0.25, top_bar + 0.25)
        for j in range(rows):
            vy = y + length / 2 + (j - (rows - 1) / 2) * 2.0
            rect(cell, "via3", vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
    rect(cell, "met4", x + 0.2, top_bar - 0.25, x + width - 0.2, top_bar + 0.25)
    cx = x + width / 2
    # top plate: a met4 tab up past the met3 plate, down to met3 by via3
    tab_y = y + length + 1.8
    rect(cell, "met4", cx - 0.3, top_bar, cx + 0.3, tab_y + 0.3)
    rect(cell, "via3", cx - 0.1, tab_y - 0.1, cx + 0.1, tab_y + 0.1)
    rect(cell, "met3", cx - 0.2, tab_y - 0.2, cx + 0.2, tab_y + 0.3)
    return (cx, tab_y), (cx, y - CAP_ENCLOSURE)


CAP_GAP = 1.5


def draw_capacitor_row(library, name, capacitors):
    """capacitors holds (top net, bottom net, width, length), side by side on one baseline."""
    cell = library.new_cell(name)
    pins = []
    x = CAP_ENCLOSURE
    tallest = max(length for *_, length in capacitors)
    for top_net, bottom_net, width, length in capacitors:
        (tx, ty), (bx, by) = draw_capacitor(cell, x, 0.0, width, length)
        pins.append(Pin(top_net, tx, ty, "up", "met3"))
        pins.append(Pin(bottom_net, bx, by + 0.1, "down", "met3"))
        x += width + 2 * CAP_ENCLOSURE + CAP_GAP
    x -= CAP_GAP + CAP_ENCLOSURE
    return cell, Row(pins=pins, x1=x, top=tallest + 2.1, bottom=-CAP_ENCLOSURE)


# SCHEMATIC

@dataclass
class Device:
    name: str
    kind: str                # "n", "p", "res" or "cap"
    nets: list
    width: float = 0.0
    length: float = 0.0
    fingers: int = 1
    copies: int = 1

    @property
    def finger_width(self):
        return snap(self.width / self.fingers)

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    @property
    def body(self):
        return self.nets[3]


MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p",
          "sky130_fd_pr__res_high_po": "res", "sky130_fd_pr__cap_mim_m3_1": "cap"}


def read_schematic(path, name):
    """Ports and devices of subcircuit name; wire-load capacitors are left out."""
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
            continue
        if head == ".ends" and inside:
            break
        if not inside or head.startswith("c"):
            continue
        if not head.startswith("x"):
            raise LayoutError(f"{path}: unexpected element '{words[0]}' in {name}")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        terminals = [word for word in words[1:] if "=" not in word]
        model = terminals.pop()
        if model not in MODELS:
            raise LayoutError(f"{path}: {words[0]} is not a kit device ({model})")
        kind = MODELS[model]
        copies = int(params.get("m", 1))
        if copies != 1 and kind in ("res", "cap"):
            raise LayoutError(f"{path}: {words[0]} has m = {copies}")
        device = Device(words[0], kind, terminals, float(params["w"]) * copies,
                        float(params["l"]), int(params.get("nf", 1)) * copies, copies)
        devices[device.name] = device
    if ports is None:
        raise LayoutError(f"{path}: no subcircuit {name}")
    return ports, devices


# FLOORPLAN

MAX_ROW = 130.0


def finger_list(device):
    return [(device.name, device.gate, device.drain, device.source, device.length)] * device.fingers


def with_dummies(strips):
    """A shorted dummy finger at both ends of each strip, on the net that the end exposes.

    Channels longer than 3 um get none, since their edge effects are small and a dummy of
    their length would push the diffusion past its tap distance."""
    padded = []
    for strip in strips:
        if strip[0].length > 3.0:
            padded.append(strip)
            continue
        left, right = strip[0], strip[-1]
        head = Finger("dummy", left.left, left.left, left.left, left.length)
        tail = Finger("dummy", right.right, right.right, right.right, right.length)
        padded.append([head] + strip + [tail])
    return padded


def interleave(devices, pattern, rows):
    """Fingers of matched devices in a repeated pattern such as ABBA, split over rows.

    Every other row runs the pattern mirrored, so the group's centroid is shared."""
    letters = sorted(set(pattern))
    pools = {letter: finger_list(device) for letter, device in zip(letters, devices)}
    total = sum(len(pool) for pool in pools.values())
    order = []
    while len(order) < total:
        for letter in pattern:
            if pools[letter]:
                order.append(pools[letter].pop())
    per_row = math.ceil(total / rows)
    sequences = [order[k:k + per_row] for k in range(0, total, per_row)]
    result = []
    for index, sequence in enumerate(sequences):
        if index % 2:
            sequence = sequence[::-1]
        length = max(finger[4] for finger in sequence)
        limit = MAX_STRIP - 2 * (SD + length) if length <= 3.0 else MAX_STRIP
        result.append(with_dummies(split(chain(sequence), limit)))
    return result


def strip_length(strip):
    return (len(strip) + 1) * SD + sum(finger.length for finger in strip) + 2 * STRIP_GAP + SD


# Every diffusion must lie within 15 um of a tap, and taps stand between strips.
MAX_STRIP = 22.0


def split(strips, limit=MAX_STRIP):
    pieces = []
    for strip in strips:
        piece = []
        for finger in strip:
            piece.append(finger)
            if len(piece) > 1 and strip_length(piece) > limit:
                pieces.append(piece[:-1])
                piece = [finger]
        pieces.append(piece)
    return pieces


def pack(items, max_row=MAX_ROW):
    """Unmatched devices of one type filled into rows by finger width.

    Each item is a device, or a list of devices of one finger width to chain together
    (a stack, or devices that share a node)."""
    groups = {}
    for item in items:
        item = item if isinstance(item, list) else [item]
        sequence = [finger for device in item for finger in finger_list(device)]
        width = item[0].finger_width
        for strip in split(chain(sequence)):
            groups.setdefault(width, []).append(strip)
    rows = []
    for width in sorted(groups):
        row, used = [], 0.0
        for strip in groups[width]:
            length = strip_length(strip)
            if row and used + length > max_row:
                rows.append(row)
                row, used = [], 0.0
            row.append((width, strip))
            used += length
        if row:
            rows.append(row)
    return rows


# Longer resistors are drawn as equal segments in series, one a row; each extra head
# adds about 0.2 to 0.7 kOhm, which the extracted netlist carries.
RES_MAX = 120.0


def resistor_rows(devices, max_row=MAX_ROW):
    """Resistors sorted by length, filled end to end into rows."""
    pieces = []
    for device in sorted(devices, key=lambda d: (-d.length, d.name)):
        count = max(1, math.ceil(device.length / RES_MAX - 1e-9))
        step = snap(device.length / count)
        lengths = [step] * (count - 1) + [snap(device.length - step * (count - 1))]
        nets = [device.nets[0]] + [f"{device.name}_{k}" for k in range(1, count)] + [device.nets[1]]
        for k, length in enumerate(lengths):
            pieces.append((nets[k], nets[k + 1], device.width, length))
    rows, row, used = [], [], 0.0
    for piece in pieces:
        step = piece[3] + 2 * HEAD + 0.6 + RES_GAP
        if row and used + step > max_row:
            rows.append(row)
            row, used = [], 0.0
        row.append(piece)
        used += step
    if row:
        rows.append(row)
    return rows


def capacitor_rows(devices, max_row=MAX_ROW + 60):
    rows, row, used = [], [], 0.0
    for device in sorted(devices, key=lambda d: (-d.length, d.name)):
        step = device.width + 2 * CAP_ENCLOSURE + CAP_GAP
        if row and used + step > max_row:
            rows.append(row)
            row, used = [], 0.0
        row.append((device.nets[0], device.nets[1], device.width, device.length))
        used += step
    if row:
        rows.append(row)
    return rows


def unit_array(devices, bases):
    """Rows of (top net, bottom net) for the units of the capacitors named by bases.

    The units of all bases share one size and one array, spread through each other, and a
    ring of dummy units on vss closes the array."""
    groups = {base: sorted((d for d in devices.values()
                            if d.kind == "cap" and re.fullmatch(rf"{base}_\d+", d.name)),
                           key=lambda d: d.name) for base in bases}
    units = [d for group in groups.values() for d in group]
    if not units or any(not group for group in groups.values()):
        raise LayoutError(f"capacitor units missing for {', '.join(bases)}")
    size = {(d.width, d.length) for d in units}
    if len(size) != 1:
        raise LayoutError(f"units of {', '.join(bases)} differ in size: {sorted(size)}")
    width, length = size.pop()

    # spread: each unit goes where its group is furthest behind its share
    total = len(units)
    taken = {base: 0 for base in bases}
    order = []
    for k in range(total):
        base = min((b for b in bases if taken[b] < len(groups[b])),
                   key=lambda b: (taken[b] + 0.5) / len(groups[b]))
        order.append(groups[base][taken[base]])
        taken[base] += 1
    columns = max(1, math.ceil(math.sqrt(total)))
    rows = math.ceil(total / columns)
    dummy = ("vss", "vss", width, length)
    grid = [[dummy] * (columns + 2)]
    for r in range(rows):
        line = [dummy]
        for c in range(columns):
            k = r * columns + c
            line.append((order[k].nets[0], order[k].nets[1], width, length) if k < total else dummy)
        grid.append(line + [dummy])
    grid.append([dummy] * (columns + 2))
    return [d.name for d in units], grid


def build(library, name, schematic, matched, stacks, outer=(), arrays=()):
    """Draws one block: matched groups first, then the rest packed by type and body."""
    ports, devices = read_schematic(schematic, name)
    block = Block(library, name, ports)
    placed = set()
    count = 0

    def put(rows, kind, body):
        nonlocal count
        for strips in rows:
            count += 1
            cell, row = draw_row(library, f"{name}_row{count}", strips, kind, body)
            block.place(cell, row)

    for kind, body, names, pattern, rows in matched:
        group = [devices[n] for n in names]
        for device in group:
            if device.kind != kind or device.body != body:
                raise LayoutError(f"{name}: {device.name} is not a {kind} device on {body}")
        placed.update(names)
        layout_rows = interleave(group, pattern, rows)
        while rows < 64 and max(sum(strip_length(s) for s in line) for line in layout_rows) > MAX_ROW:
            rows += 2 if rows > 1 else 1
            layout_rows = interleave(group, pattern, rows)
        for strips in layout_rows:
            put([[(group[0].finger_width, strip) for strip in strips]], kind, body)

    chained = {}
    for names in stacks:
        placed.update(names)
        chained.setdefault(devices[names[0]].kind + "/" + devices[names[0]].body, []).append(
            [devices[n] for n in names])
    loose = {}
    for device in devices.values():
        if device.name in placed or device.kind in ("res", "cap"):
            continue
        loose.setdefault(device.kind + "/" + device.body, []).append(device)
    for key in sorted(set(chained) | set(loose), key=lambda k: (k[0] != "p", k)):
        kind, body = key.split("/")
        put(pack(chained.get(key, []) + loose.get(key, [])), kind, body)

    for resistors in resistor_rows([d for d in devices.values() if d.kind == "res"]):
        count += 1
        cell, row = draw_resistor_row(library, f"{name}_row{count}", resistors)
        block.place(cell, row)
    for bases in arrays:
        names, grid = unit_array(devices, bases)
        placed.update(names)
        for line in grid:
            count += 1
            cell, row = draw_capacitor_row(library, f"{name}_row{count}", line)
            block.place(cell, row, x=2.0)
    for capacitors in capacitor_rows([d for d in devices.values()
                                      if d.kind == "cap" and d.name not in placed]):
        count += 1
        cell, row = draw_capacitor_row(library, f"{name}_row{count}", capacitors)
        block.place(cell, row, x=2.0)
    block.finish(outer)
    return block


CSA_MATCHED = [
    ("p", "tail", ["xpair_in", "xpair_ref"], "ABBA", 2),
    ("p", "vdd", ["xload_out", "xload_mirror"], "ABBA", 1),
    ("p", "vdd", ["xpcascode_out", "xpcascode_mirror"], "ABBA", 1),
    ("n", "vss", ["xsink_out", "xsink_mirror"], "ABBA", 2),
    ("n", "vss", ["xcascode_out", "xcascode_mirror"], "ABBA", 1),
    # the sink reference with its four FS boost copies around it
    ("n", "vss", ["xsink_diode"] + [f"xsink_boost_diode_{k}" for k in range(1, 5)],
     "BCADEEDACB", 1),
]
CSA_STACKS = [
    [f"xreplica_source_{k}" for k in range(1, 11)],
    [f"xtap_{k}" for k in range(1, 7)],
    [f"xtap_boost_{k}" for k in range(1, 5)],
]

# IN sits outermost with vss beside it, away from csa_out, because every femtofarad
# between them adds to Cf.
CSA_OUTER = ["in", "vss"]

SHAPER_MATCHED = [
    ("n", "vss", ["xpair_x", "xpair_ref"], "ABBA", 2),
    ("p", "vdd", ["xload_diode", "xload"], "ABBA", 1),
    # demagnifier: the output unit sits between the six diode units
    ("n", "vss", [f"xout_diode{k}" for k in range(6)] + ["xout"],
     "AAAABBBBCCCCGGGGDDDDEEEEFFFF", 1),
    # standing-current units: the add source's two among the common gate's six
    ("n", "vss", [f"xfvf_sink{k}" for k in range(6)] + ["xadd_sink0", "xadd_sink1"],
     "AAAABBBBGGGGCCCCDDDDHHHHEEEEFFFF", 1),
    # add diode on both sides of the add source, the fold's source and the cancelling
    # copy in the middle
    ("p", "vdd", ["xadd_diode", "xadd", "xcancel", "xfvf_source"],
     "A" * 12 + "B" * 12 + "D" * 6 + "C" * 6 + "D" * 6 + "B" * 12 + "A" * 12, 1),
]
SHAPER_STACKS = []
SHAPER_OUTER = ["x", "vss"]
# C1 and C2 with their TS parts in one array, so the gain C1/C2 rests on matched units
SHAPER_ARRAYS = [["xc1", "xc2", "xc1_ts", "xc2_ts"]]
CSA_ARRAYS = [["xcf"]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("cells", nargs="*", default=["bs_csa"])
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plans = {"bs_csa": (CSA_MATCHED, CSA_STACKS, CSA_OUTER, CSA_ARRAYS),
             "bs_shaper": (SHAPER_MATCHED, SHAPER_STACKS, SHAPER_OUTER, SHAPER_ARRAYS)}
    for name in args.cells:
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        matched, stacks, outer, arrays = plans[name]
        build(library, name, ROOT / "spice" / f"{name}.spice", matched, stacks, outer, arrays)
        library.write_gds(out / f"{name}.gds")
        print(f"wrote {out / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
