import math
import os
import sys

import pya

# the drawing helpers in tools/layout, found from this script or from the project root
here = os.path.dirname(os.path.abspath(globals().get('__file__', '')))
sys.path[:0] = [os.path.join(here, '..', '..', '..', 'tools', 'layout'), os.path.join(os.getcwd(), 'tools', 'layout')]
from drawing import Drawing, fail, schematic_sizes, size, snap, pcell_length, size_um

netlist = globals().get('netlist', 'build/netlists/lna24_bias.spice')
out = globals().get('out', 'build/gds/lna24_bias.gds')
sizes = schematic_sizes(netlist, 'lna24_bias')

# front-end layers (layer, datatype)
POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)

# pmosHV row, left to right: instance, gate, even strips (the sources), odd strips
PMOS = [('XMPI', 'EN', 'VDD', 'ENB'), ('XMPG', 'EN', 'VDD', 'PG'), ('XMP1', 'PG', 'VDD', 'A'),
        ('XMP2', 'PG', 'VDD', 'PG'), ('XMP4', 'PG', 'VDD', 'NG'), ('XMP3', 'PG', 'VDD', 'D1'),
        ('XMS2', 'PG', 'VDD', 'SU'), ('XMSS', 'ENB', 'VDD', 'SK'), ('XMS1', 'SU', 'SK', 'A'),
        ('XMPS', 'ENB', 'VDD', 'T'), ('XMPP', 'ENB', 'VDD', 'T2')]
# nMOS row, left to right: instance, PCell, gate, even strips, odd strips; the pMOS clamps of PX and PS
# stand in it too, their drains on the VSS rail
NMOS = [('XMNI', 'nmosHV', 'EN', 'VSS', 'ENB'), ('XMSB', 'nmosHV', 'EN', 'VSS', 'MB'),
        ('XMDA', 'nmosHV', 'ENB', 'VSS', 'A'),
        ('XMS3', 'nmosHV', 'VDD', 'VSS', 'SU'), ('XMDS', 'nmosHV', 'ENB', 'VSS', 'SU'),
        ('XMDN', 'nmosHV', 'ENB', 'VSS', 'NG'),
        ('XMN0', 'nmos', 'NG', 'VSS', 'NG'), ('XMNS', 'nmos', 'NG', 'VSS', 'F'),
        ('XMNF', 'nmosHV', 'D1', 'F', 'VDD'), ('XMC', 'nmosHV', 'VB2', 'ER', 'D1'),
        ('XMDD', 'nmosHV', 'ENB', 'VSS', 'D1'), ('XMDF', 'nmosHV', 'ENB', 'VSS', 'F'),
        ('XMDG', 'nmosHV', 'ENB', 'VSS', 'DG'), ('XMMD', 'nmosHV', 'ENB', 'VSS', 'M'),
        ('XMR', 'nmosHV', 'G', 'P', 'G'), ('XMK', 'nmosHV', 'G', 'VB2', 'G'),
        ('XMFX', 'nmosHV', 'G', 'PX', 'VDD'), ('XMCX', 'pmosHV', 'VB2', 'VSS', 'PX'),
        ('XMFS', 'nmosHV', 'G', 'PS', 'VDD'), ('XMCS', 'pmosHV', 'VB2', 'VSS', 'PS')]
# clamps in an n-well of their own, which an ntap1 on their left ties to their source: instance, well
WELLS = {'XMCX': 'PX', 'XMCS': 'PS'}
# HBT row, QA in the middle of QB1..QB8: instance, PCell, collector, base, emitter
NPN = [(f'XQB{i}', 'npn13G2V', 'PG', 'A', 'B') for i in range(1, 5)] + [('XQA', 'npn13G2V', 'A', 'A', 'VSS')] + \
      [(f'XQB{i}', 'npn13G2V', 'PG', 'A', 'B') for i in range(5, 9)] + \
      [('XQR', 'npn13G2L', 'ER', 'BR', 'E0'), ('XQD', 'npn13G2', 'VQ', 'VQ', 'M')]
# rppd row: instance, net of the first pin (bottom left), net of the other
RES = [('XRP', 'VSS', 'B'), ('XRE', 'E0', 'VSS'), ('XRX', 'F', 'BR'), ('XRM', 'M', 'MB'), ('XRT', 'T', 'VB2'), ('XRQ', 'VQ', 'VB2'),
       ('XRDG', 'VB2', 'DG'), ('XRB1A', 'F', 'H1'), ('XRB1B', 'VB1', 'H1'), ('XRB3A', 'F', 'H3'), ('XRB3B', 'VB3', 'H3'),
       ('XRB4', 'VB4', 'VB2'), ('XRPT', 'T2', 'P'), ('XRG', 'T2', 'G'), ('XRPB', 'P', 'VSS')]
# turned over, pins up: RPB's current returns through N4's VSS, not through N3's, which is the delta-VBE loop's
TURNED = {'XRPB'}
# MIMs, left to right: instance, net of the top plate (the bottom plate is VSS)
CAPS = [('XCH1', 'H1'), ('XCH3', 'H3'), ('XC2', 'VB2')]

# wiring (um)
STUB = 0.2           # Metal1 stub from a pin to its track
STUB_MAX = 1.0       # widest stub, from wide HBT and resistor pins
PAD = 0.3            # Metal1 pad of a Via1 on a track
TRACK = 0.3          # Metal2 track
TRACK_SPACE = 0.32
TRACK_EDGE = 0.35    # channel edge to the nearest track edge
TRUNK = 0.3          # Metal3 trunk between channels
TRUNK_WIDE = 1.0     # supply trunks
TRUNK_SPACE = 0.5
PIN_CLEAR = 0.6      # least distance of stubs that enter a channel from opposite sides
RAIL = 2.0           # VDD and VSS rails, Metal1 and Metal2
TAP = 1.0            # ntap1 and ptap1 strips in the rails
HEAD = 0.48          # gate poly past the active edge, with its contact
WELL = 0.62          # n-well past the active of a clamp's well tap, as the pmosHV PCell draws it
TAP_WIDTH = 1.0      # a clamp's well tap
BAR = (0.70, 0.98)   # Metal1 bar joining drains, past the active edge
MOS_GAP = 1.5        # between MOS PCell outlines
HBT_GAP = 1.0
RES_GAP = 2.5         # wide enough for a supply trunk between two resistors
# MIM units (um)
UNIT_GAP = 1.0       # MIM to MIM, so that the Metal5 plates of a cap merge
STACK = 2.2          # TopMetal1/Metal5 to Metal3 stack under each cap
TAB = 2.0            # TopMetal1 and Metal5 tabs from a plate down to its stack
CAP_GAP = 2.0        # between the caps


def um(instance, key):
    return size_um(sizes, instance, key)


text = pcell_length


def single(instance):
    if abs(sizes.get(instance, {}).get('m', 1.0) - 1.0) > 1e-9:
        fail(f'lna24_bias: {instance} has m other than 1; only a cap_cmim is drawn as m units')


drawing = Drawing('lna24_bias')
layout = drawing.layout


def put(layer, box):
    drawing.top.shapes(layout.layer(*layer)).insert(box)


def local_boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each_merged()]


# Each device keeps its geometry in the PCell's own coordinates until it is placed; pins are the
# Metal1 shapes that a stub starts from, with the local direction (+1 up, -1 down) it leaves in.
class Pin:
    def __init__(self, device, net, box, toward, width):
        self.device, self.net, self.box, self.toward = device, net, box, toward
        self.width = snap(min(width, box.width()))

    def x(self):
        return snap(self.device.x + self.box.center().x)

    def channel(self):
        return self.device.channels[self.toward if not self.device.mirror else -self.toward]

    # the pin's edge that faces its channel, in top coordinates
    def edge(self):
        box = self.device.to_top(self.box)
        return box.top if self.toward * (-1 if self.device.mirror else 1) > 0 else box.bottom


class Device:
    def __init__(self, name, pcell, params):
        self.name = name
        self.cell = drawing.pcell(pcell, params)
        if self.cell is None:
            fail(f'lna24_bias: the SG13_dev library has no {pcell} PCell (is KLAYOUT_PATH the kit\'s?)')
        self.outline = self.cell.dbbox()
        self.x, self.y, self.mirror = 0.0, 0.0, False
        self.pins, self.shapes = [], []
        self.channels = {}

    def to_top(self, box):
        return pya.DTrans(0, self.mirror, pya.DVector(self.x, self.y)) * box

    # the outline's lowest edge at y (top coordinates)
    def stand_on(self, y):
        self.y = snap(self.y + y - self.to_top(self.outline).bottom)

    def add(self, layer, box):
        self.shapes.append((layer, box))

    def draw(self):
        trans = pya.DTrans(0, self.mirror, pya.DVector(snap(self.x), snap(self.y)))
        drawing.top.insert(pya.DCellInstArray(self.cell.cell_index(), trans))
        for layer, box in self.shapes:
            put(layer, self.to_top(box))


# A MOS keeps its gate contact and drains on the local top side (the channel) and its sources below.
# Every gate gets a poly head past the active edge with one contact over the first finger; several
# fingers are joined by a poly bar, which the drain strips cross on Metal1.
class Mos(Device):
    def __init__(self, name, pcell, gate, even, odd, rail):
        single(name)
        w, l, ng = um(name, 'w'), um(name, 'l'), int(round(size(sizes, name, 'ng')))
        super().__init__(name, pcell, {'w': text(w), 'l': text(l), 'ng': ng})
        top = local_boxes(self.cell, (1, 0))[0].top
        strips = sorted(local_boxes(self.cell, (8, 0)), key=lambda box: box.left)
        fingers = sorted(local_boxes(self.cell, POLY), key=lambda box: box.left)
        if len(fingers) != ng or len(strips) != ng + 1:
            fail(f'lna24_bias: {name}: the PCell drew {len(fingers)} fingers and {len(strips)} strips for ng={ng}')
        self.reach = max(top + HEAD, self.outline.top)
        self.far = 0.0

        # gate head
        self.add(POLY, pya.DBox(fingers[0].left, top, fingers[0].right, top + HEAD))
        if ng > 1:
            self.add(POLY, pya.DBox(fingers[0].left, top + 0.18, fingers[-1].right, top + HEAD))
        cx = snap(fingers[0].center().x)
        self.add(CONT, pya.DBox(cx - 0.08, top + 0.25, cx + 0.08, top + 0.41))
        pad = pya.DBox(cx - 0.13, top + 0.20, cx + 0.13, top + 0.46)
        self.add((8, 0), pad)
        self.pins.append(Pin(self, gate, pad, 1, STUB))

        # strips: sources to the rail below, drains to the channel above
        self.rail_strips = []
        for parity, net in ((0, even), (1, odd)):
            group = strips[parity::2]
            if net == rail:
                self.rail_strips += group
            elif len(group) == 1:
                self.pins.append(Pin(self, net, group[0], 1, group[0].width()))
            elif parity == 1:
                bar = pya.DBox(group[0].left, top + BAR[0], group[-1].right, top + BAR[1])
                for strip in group:
                    self.add((8, 0), pya.DBox(strip.left, top, strip.right, top + BAR[1]))
                self.add((8, 0), bar)
                middle = group[len(group) // 2]
                self.pins.append(Pin(self, net, pya.DBox(middle.left, bar.bottom, middle.right, bar.top), 1, STUB))
                self.reach = max(self.reach, bar.top)
            else:
                # even strips that are not sources (a follower): joined on the far side, the last one a pin
                for strip in group:
                    self.add((8, 0), pya.DBox(strip.left, -BAR[1], strip.right, strip.bottom))
                self.add((8, 0), pya.DBox(group[0].left, -BAR[1], group[-1].right, -BAR[0]))
                self.pins.append(Pin(self, net, group[-1], 1, group[-1].width()))
                self.far = BAR[1]

    # strips to the rail edge at y (top coordinates)
    def draw_rail(self, y):
        for strip in self.rail_strips:
            box = self.to_top(strip)
            put((8, 0), pya.DBox(box.left, min(box.bottom, y - 0.1), box.right, max(box.top, y + 0.1)))


class Hbt(Device):
    def __init__(self, name, pcell, collector, base, emitter):
        single(name)
        nx = int(round(size(sizes, name, 'nx')))
        params = {'Nx': nx}
        if pcell != 'npn13G2':
            params['le'] = text(um(name, 'le'))
        super().__init__(name, pcell, params)
        pins = sorted(local_boxes(self.cell, (8, 2)), key=lambda box: box.bottom)
        emitters = local_boxes(self.cell, (10, 0))
        if len(pins) != 2 or len(emitters) != 1:
            fail(f'lna24_bias: {name}: the PCell drew {len(pins)} Metal1 pins and {len(emitters)} Metal2 emitters, '
                 'not 2 and 1')
        self.pins.append(Pin(self, base, pins[0], -1, STUB_MAX))
        self.pins.append(Pin(self, collector, pins[1], 1, STUB_MAX))
        self.emitter, self.emitter_net = emitters[0], emitter

    def emitter_point(self):
        return self.to_top(self.emitter).center()


# An ntap1 that ties the n-well of a clamp to the clamp's source; its outline is the n-well's edge.
class WellTap(Device):
    def __init__(self, net, height):
        super().__init__(f'{net} well tap', 'ntap1', {'w': text(TAP_WIDTH), 'l': text(height)})
        active = local_boxes(self.cell, (1, 0))[0]
        metal = local_boxes(self.cell, (8, 0))[0]
        self.outline = active.enlarged(WELL, WELL)
        self.reach, self.far = self.outline.top, 0.0
        self.pins.append(Pin(self, net, metal, 1, metal.width()))


class Resistor(Device):
    def __init__(self, name, first, second):
        single(name)
        w, l, bends = um(name, 'w'), um(name, 'l'), int(round(size(sizes, name, 'b')))
        super().__init__(name, 'rppd', {'w': text(w), 'l': text(l), 'b': bends})
        self.mirror = name in TURNED
        pins = sorted(local_boxes(self.cell, (8, 2)), key=lambda box: (round(box.bottom, 3), box.left))
        if len(pins) != 2:
            fail(f'lna24_bias: {name}: the rppd PCell drew {len(pins)} pins')
        middle = self.outline.center().y
        for net, box in zip((first, second), pins):
            self.pins.append(Pin(self, net, box, 1 if box.center().y > middle else -1, STUB_MAX))


# devices
pmos = [Mos(name, 'pmosHV', gate, even, odd, 'VDD') for name, gate, even, odd in PMOS]
nmos = [Mos(name, pcell, gate, even, odd, 'VSS') for name, pcell, gate, even, odd in NMOS]
hbts = [Hbt(*row) for row in NPN]
resistors = [Resistor(*row) for row in RES]
by_name = {device.name: device for device in pmos + nmos + hbts + resistors}
drawn = set(by_name) | {name for name, _ in CAPS}
missing = sorted(set(sizes) - drawn)
if missing:
    fail(f'lna24_bias: the schematic has instances that this layout does not draw: {" ".join(missing)}')

# each clamp's well tap, as tall as the clamp's active
well_taps, nmos_row = {}, []
for device in nmos:
    if device.name in WELLS:
        height = local_boxes(device.cell, (1, 0))[0].height()
        well_taps[device.name] = WellTap(WELLS[device.name], height)
        nmos_row.append(well_taps[device.name])
    nmos_row.append(device)


# channels: Metal1 stubs from the pins, Metal2 tracks along, Metal3 trunks between channels
class Channel:
    def __init__(self, level):
        self.level = level
        self.pins, self.taps, self.reach, self.widths = [], [], {}, {}
        self.y0 = 0.0

    def spans(self):
        spans = {}
        for x, net, width in [(pin.x(), pin.net, max(pin.width, PAD)) for pin in self.pins] + self.taps:
            x0, x1 = spans.get(net, (x, x))
            spans[net] = (min(x0, x - width / 2), max(x1, x + width / 2))
        for net, x in self.reach.items():
            x0, x1 = spans[net]
            spans[net] = (min(x0, x), max(x1, x))
        return {net: (x0 - 0.1, x1 + 0.1) for net, (x0, x1) in spans.items()}

    # left-edge assignment of nets to tracks
    def assign(self):
        self.span = self.spans()
        rights, self.track = [], {}
        for net in sorted(self.span, key=lambda net: self.span[net][0]):
            x0, x1 = self.span[net]
            for index, right in enumerate(rights):
                if x0 >= right + TRACK_SPACE:
                    rights[index] = x1
                    self.track[net] = index
                    break
            else:
                self.track[net] = len(rights)
                rights.append(x1)
        self.count = len(rights)
        widths = [TRACK] * self.count
        for net, index in self.track.items():
            widths[index] = max(widths[index], self.widths.get(net, TRACK))
        self.offsets, y = [], TRACK_EDGE
        for width in widths:
            self.offsets.append((y + width / 2, width))
            y += width + TRACK_SPACE
        self.height = snap(y - TRACK_SPACE + TRACK_EDGE)

    def y(self, net):
        return snap(self.y0 + self.offsets[self.track[net]][0])

    def width(self, net):
        return self.offsets[self.track[net]][1]

    def draw(self):
        for net, (x0, x1) in self.span.items():
            y, width = self.y(net), self.width(net)
            drawing.rect('M2', x0, y - width / 2, x1, y + width / 2)
        pads = {}
        for pin in self.pins:
            x, y = pin.x(), self.y(pin.net)
            edge = pin.edge()
            inside = min(0.1, pin.box.height())
            start = edge - inside if y > edge else edge + inside
            drawing.rect('M1', x - pin.width / 2, start, x + pin.width / 2, y)
            pad = max(pin.width, PAD)
            pads.setdefault(pin.net, []).append([x - pad / 2, x + pad / 2])
        # pads of one net closer than a Metal1 space become one pad
        for net, intervals in pads.items():
            y, width = self.y(net), self.width(net)
            merged = []
            for x0, x1 in sorted(intervals):
                if merged and x0 < merged[-1][1] + 0.4:
                    merged[-1][1] = max(merged[-1][1], x1)
                else:
                    merged.append([x0, x1])
            for x0, x1 in merged:
                drawing.rect('M1', x0, y - width / 2, x1, y + width / 2)
                drawing.vias(0, x0, y - width / 2, x1, y + width / 2)


# main between the pMOS and nMOS rows, N2 under the HBTs, N3 between HBTs and resistors, N4 above these
main, n2, n3, n4 = Channel(2), Channel(5), Channel(7), Channel(9)
for device in pmos:
    device.channels = {1: main}
for device in nmos_row:
    device.mirror = True
    device.channels = {-1: main}
for device in hbts:
    device.channels = {-1: n2, 1: n3}
for device in resistors:
    device.channels = {-1: n3, 1: n4}


# rows, left to right from x = 0; a device whose stubs would meet those from the opposite side of
# its channel moves right until they are PIN_CLEAR apart
def row(devices, gap, opposite=()):
    cursor = 0.0
    for device in devices:
        device.x = snap(cursor - device.outline.left)
        while any(pin.net != other.net and abs(pin.x() - other.x()) < PIN_CLEAR + (pin.width + other.width) / 2
                  for pin in device.pins for other in opposite if other.channel() is pin.channel()):
            device.x = snap(device.x + 0.05)
        cursor = device.x + device.outline.right + gap
    return cursor - gap


pmos_right = row(pmos, MOS_GAP)
nmos_right = row(nmos_row, MOS_GAP, [pin for device in pmos for pin in device.pins])
npn_right = row(hbts, HBT_GAP)
res_right = row(resistors, RES_GAP, [pin for device in hbts for pin in device.pins])
rows_right = snap(max(pmos_right, nmos_right, npn_right, res_right))


# MIM regions: m units of w x l on a grid of about square shape, the Metal5 plates merged
class Cap:
    def __init__(self, name, net, x0):
        self.name, self.net = name, net
        self.w, self.l = um(name, 'w'), um(name, 'l')
        self.m = int(round(sizes[name].get('m', 1.0)))
        if self.m < 1 or abs(sizes[name].get('m', 1.0) - self.m) > 1e-9:
            fail(f'lna24_bias: {name} needs a whole m of at least 1')
        if self.w < 2 * TAB + 4.0:
            fail(f'lna24_bias: {name} is too narrow ({self.w:g} um) for its two tabs')
        self.cell = drawing.pcell('cmim', {'w': text(self.w), 'l': text(self.l)})
        self.columns = math.ceil(math.sqrt(self.m))
        self.rows = math.ceil(self.m / self.columns)
        self.x0 = x0
        self.width = snap(self.columns * self.w + (self.columns - 1) * UNIT_GAP + 1.2)
        # unit (0, 0) at the bottom left: the top-plate tab at its left, the bottom-plate tab at its right
        self.tab_top = snap(x0 + 0.6 + 1.0 + TAB / 2)
        self.tab_bottom = snap(x0 + 0.6 + self.w - 1.0 - TAB / 2)

    def units(self):
        for index in range(self.m):
            row, column = divmod(index, self.columns)
            yield row, column, snap(self.x0 + 0.6 + column * (self.w + UNIT_GAP)), \
                snap(self.y0 + 0.6 + row * (self.l + UNIT_GAP))

    def stack_box(self, x):
        return pya.DBox(x - STACK / 2, self.stack_y, x + STACK / 2, self.stack_y + STACK)

    def draw(self):
        origins = {}
        for row, column, x, y in self.units():
            drawing.place(self.cell, x, y)
            origins[row, column] = (x, y)
        for (row, column), (x, y) in origins.items():
            middle_x, middle_y = x + self.w / 2, y + self.l / 2
            if (row, column + 1) in origins:
                drawing.rect('TM1', middle_x, middle_y - 1.0, middle_x + self.w + UNIT_GAP, middle_y + 1.0)
            if column == 0 and (row + 1, 0) in origins:
                drawing.rect('TM1', middle_x - 1.0, middle_y, middle_x + 1.0, middle_y + self.l + UNIT_GAP)
        x, y = origins[0, 0]
        drawing.rect('TM1', self.tab_top - TAB / 2, self.stack_y + STACK / 2, self.tab_top + TAB / 2, y + 1.4)
        box = self.stack_box(self.tab_top)
        drawing.stack('M3', 'TM1', box.left, box.bottom, box.right, box.top)
        drawing.rect('M5', self.tab_bottom - TAB / 2, self.stack_y + STACK / 2, self.tab_bottom + TAB / 2, y)
        box = self.stack_box(self.tab_bottom)
        drawing.stack('M3', 'M5', box.left, box.bottom, box.right, box.top)


caps, cursor = [], 0.0
for name, net in CAPS:
    caps.append(Cap(name, net, cursor))
    cursor += caps[-1].width + CAP_GAP
caps_right = snap(cursor - CAP_GAP)
right = max(rows_right, caps_right)


# Metal3 trunks: each reserves its column over the levels it spans (0 VDD rail, 1 pMOS, 2 main,
# 3 nMOS, 4 VSS rail, 5 N2, 6 HBTs, 7 N3, 8 resistors, 9 N4, 10 MIM stacks)
reserved = []


def free(x, width, low, high):
    return not any(low <= high_ and low_ <= high and x - width / 2 < x1 + TRUNK_SPACE and x0 < x + width / 2 + TRUNK_SPACE
                   for x0, x1, low_, high_ in reserved)


def reserve(x, width, low, high):
    reserved.append((x - width / 2, x + width / 2, low, high))


class Trunk:
    # ends: (level, kind, where) with kind 'rail' or 'pad' (where gives a box) or 'via2' or 'via3' (where
    # gives the via's y); where is a function, since the rows get their heights only once the tracks are
    # assigned
    def __init__(self, net, x, width, channels, ends=(), bounds=None, fixed=False):
        self.net, self.width, self.channels, self.ends = net, width, channels, ends
        levels = [channel.level for channel in channels] + [level for level, _, _ in ends]
        self.low, self.high = min(levels), max(levels)
        low_x, high_x = bounds or (-1e9, 1e9)
        if fixed:
            self.x = snap(x)
        else:
            for step in range(2000):
                candidate = snap(x + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
                if low_x <= candidate <= high_x and free(candidate, width, self.low, self.high):
                    self.x = candidate
                    break
            else:
                fail(f'lna24_bias: no free Metal3 column for the {net} trunk near x = {x:.2f}')
        reserve(self.x, width, self.low, self.high)
        for channel in channels:
            channel.taps.append((self.x, net, width))

    def draw(self):
        x0, x1, ys = self.x - self.width / 2, self.x + self.width / 2, []
        for channel in self.channels:
            y, width = channel.y(self.net), channel.width(self.net)
            drawing.vias(1, x0, y - width / 2, x1, y + width / 2)
            ys += [y - width / 2, y + width / 2]
        for _, kind, where in self.ends:
            place = where()
            if kind == 'rail':
                drawing.vias(1, x0, place.bottom + 0.1, x1, place.top - 0.1)
                ys += [place.bottom + 0.1, place.top - 0.1]
            elif kind == 'pad':
                ys += [place.center().y]
            else:
                drawing.vias(1 if kind == 'via2' else 2, self.x - 0.1, place - 0.1, self.x + 0.1, place + 0.1)
                ys += [place - 0.2, place + 0.2]
        drawing.rect('M3', x0, min(ys), x1, max(ys))


def hbt(name):
    return next(device for device in hbts if device.name == name)


def pin_x(name, net):
    return next(pin.x() for pin in by_name[name].pins if pin.net == net)


rails = {}
trunks = []

# fixed columns first: the resistor bodies, which no trunk crosses, the MIM stacks, the QB emitter pads
# and the single emitters
for device in resistors:
    reserve(device.x + device.outline.center().x, device.outline.width(), 8, 8)
for cap in caps:
    for x, net in ((cap.tab_top, cap.net), (cap.tab_bottom, 'VSS')):
        reserve(x, STACK, 10, 10)
        trunks.append(Trunk(net, x, TRUNK, [n4], [(10, 'pad', lambda cap=cap, x=x: cap.stack_box(x))], fixed=True))
quads = [device for device in hbts if device.emitter_net == 'B']
for device in quads:
    reserve(device.x + device.emitter.center().x, 0.4, 6, 6)
for device in hbts:
    if device.emitter_net != 'B':
        trunks.append(Trunk(device.emitter_net, device.x + device.emitter.center().x, TRUNK, [n3],
                            [(6, 'via2', lambda device=device: device.emitter_point().y)], fixed=True))

# the QB emitters meet on a Metal4 bar; its trunk rises to RP in N4
bar_x = (quads[0].x + quads[0].emitter.center().x, quads[-1].x + quads[-1].emitter.center().x)
bar = Trunk('B', pin_x('XRP', 'B'), TRUNK, [n4], [(6, 'via3', lambda: quads[0].emitter_point().y)], bounds=bar_x)
trunks.append(bar)

# Supplies. RP and QA's emitter share N3's VSS track and its own trunk to the rail, so that the currents
# of RE and RPB, which return through N4, drop nothing inside the delta-VBE loop. The followers of PX and
# PS have a VDD trunk of their own.
trunks.append(Trunk('VDD', pin_x('XMNF', 'VDD'), TRUNK_WIDE, [main], [(0, 'rail', lambda: rails['VDD'])]))
trunks.append(Trunk('VDD', pin_x('XMFS', 'VDD'), TRUNK_WIDE, [main], [(0, 'rail', lambda: rails['VDD'])]))
trunks.append(Trunk('VSS', pin_x('XRP', 'VSS'), TRUNK_WIDE, [n3], [(4, 'rail', lambda: rails['VSS'])]))
trunks.append(Trunk('VSS', pin_x('XRE', 'VSS'), TRUNK_WIDE, [n4], [(4, 'rail', lambda: rails['VSS'])]))
n3.widths['VSS'] = n4.widths['VSS'] = TRUNK_WIDE

# signals
quad_a = hbt('XQA').x + hbt('XQA').emitter.center().x
trunks.append(Trunk('A', quad_a + 2.0, TRUNK, [main, n2, n3]))
trunks.append(Trunk('PG', pin_x('XQB8', 'PG') + 2.0, TRUNK, [main, n3]))
trunks.append(Trunk('ER', pin_x('XMC', 'ER'), TRUNK, [main, n3]))
trunks.append(Trunk('F', pin_x('XRX', 'F'), TRUNK, [main, n3]))
trunks.append(Trunk('T', pin_x('XRT', 'T'), TRUNK, [main, n3]))
trunks.append(Trunk('VB2', pin_x('XRQ', 'VB2'), TRUNK, [main, n3, n4]))
trunks.append(Trunk('VQ', pin_x('XQD', 'VQ'), TRUNK, [n2, n3]))
trunks.append(Trunk('BR', pin_x('XQR', 'BR'), TRUNK, [n2, n3]))
trunks.append(Trunk('M', pin_x('XMMD', 'M'), TRUNK, [main, n3]))
trunks.append(Trunk('MB', pin_x('XRM', 'MB'), TRUNK, [main, n4]))
trunks.append(Trunk('DG', pin_x('XRDG', 'DG'), TRUNK, [main, n3]))
trunks.append(Trunk('T2', pin_x('XRPT', 'T2'), TRUNK, [main, n3]))
trunks.append(Trunk('G', pin_x('XRG', 'G'), TRUNK, [main, n3]))
trunks.append(Trunk('P', pin_x('XRPT', 'P'), TRUNK, [main, n3, n4]))

# tracks; the port EN reaches the left edge, VB1..VB4, PX and PS the right edge
for device in pmos + nmos_row + hbts + resistors:
    for pin in device.pins:
        pin.channel().pins.append(pin)
main.reach['EN'] = 0.0
for net in ('VB1', 'VB2', 'VB3', 'VB4'):
    n3.reach[net] = right
for net in ('PX', 'PS'):
    main.reach[net] = right
for channel in (main, n2, n3, n4):
    channel.assign()


# heights, from the VDD rail up
rails['VDD'] = pya.DBox(0, 0, rows_right, RAIL)
y = RAIL + 1.2
for device in pmos:
    device.y = snap(y)
main.y0 = snap(max(device.y + device.reach for device in pmos) + 0.3)
nmos_bottom = main.y0 + main.height + 0.3
for device in nmos_row:
    device.y = snap(nmos_bottom + device.reach)
vss_bottom = snap(max(device.y - min(device.outline.bottom, -device.far) for device in nmos_row) + 1.0)
rails['VSS'] = pya.DBox(0, vss_bottom, rows_right, vss_bottom + RAIL)
n2.y0 = snap(vss_bottom + RAIL + 0.3)
for device in hbts:
    device.y = snap(n2.y0 + n2.height + 0.3 - device.outline.bottom)
n3.y0 = snap(max(device.y + device.outline.top for device in hbts) + 0.3)
for device in resistors:
    device.stand_on(n3.y0 + n3.height + 0.3)
n4.y0 = snap(max(pin.edge() for device in resistors for pin in device.pins if pin.channel() is n4) + 0.3)
stack_y = snap(n4.y0 + n4.height + 0.5)
plate_y = max(stack_y + STACK + 1.0, max(device.to_top(device.outline).top for device in resistors) + 0.5)
for cap in caps:
    cap.stack_y = stack_y
    cap.y0 = snap(plate_y)


# drawing
for device in pmos + nmos_row + hbts + resistors:
    device.draw()
for device in pmos:
    device.draw_rail(RAIL)
for device in nmos:
    device.draw_rail(vss_bottom)
for channel in (main, n2, n3, n4):
    channel.draw()
for trunk in trunks:
    trunk.draw()
for cap in caps:
    cap.draw()

# QB emitters: Via2, a Metal3 pad and Via3 to the Metal4 bar
for device in quads:
    point = device.emitter_point()
    drawing.vias(1, point.x - 0.1, point.y - 0.1, point.x + 0.1, point.y + 0.1)
    drawing.rect('M3', point.x - 0.2, point.y - 0.2, point.x + 0.2, point.y + 0.2)
    drawing.vias(2, point.x - 0.1, point.y - 0.1, point.x + 0.1, point.y + 0.1)
bar_y = quads[0].emitter_point().y
drawing.rect('M4', min(bar_x[0], bar.x) - 0.5, bar_y - 0.5, max(bar_x[1], bar.x) + 0.5, bar_y + 0.5)

# rails with their taps: ntap1 inside one NWell with the pMOS row, ptap1 under the VSS rail
for net, box in rails.items():
    drawing.rect('M1', box.left, box.bottom, box.right, box.top)
    drawing.rect('M2', box.left, box.bottom, box.right, box.top)
    drawing.vias(0, box.left, box.bottom, box.right, box.top)
    tap = drawing.pcell('ntap1' if net == 'VDD' else 'ptap1', {'w': text(box.width() - 1.0), 'l': text(TAP)})
    drawing.place(tap, box.left + 0.5, box.center().y - TAP / 2)
nwell_top = max(device.y + device.outline.top for device in pmos)
put(NWELL, pya.DBox(-0.5, -0.5, rows_right + 0.5, nwell_top))

# each clamp's n-well, over the clamp and its tap
for name, tap in well_taps.items():
    put(NWELL, tap.to_top(tap.outline) + by_name[name].to_top(by_name[name].outline))

# port labels on Metal2
drawing.label('M2', 'EN', main.span['EN'][0] + 0.2, main.y('EN'))
for net in ('VB1', 'VB2', 'VB3', 'VB4'):
    drawing.label('M2', net, n3.span[net][1] - 0.2, n3.y(net))
for net in ('PX', 'PS'):
    drawing.label('M2', net, main.span[net][1] - 0.2, main.y(net))
drawing.label('M2', 'VDD', rails['VDD'].center().x, rails['VDD'].center().y)
drawing.label('M2', 'VSS', rails['VSS'].center().x, rails['VSS'].center().y)

drawing.write(out)
bounds = drawing.top.dbbox()
units = ', '.join(f'{cap.name[1:]} {cap.m} x {cap.w:g} x {cap.l:g} um' for cap in caps)
print(f'lna24_bias: {bounds.width():.2f} x {bounds.height():.2f} um, {len(sizes)} instances, MIMs {units} -> {out}')
