import math
import os
import sys

import pya

# the drawing helpers in tools/layout, found from this script or from the project root
here = os.path.dirname(os.path.abspath(globals().get('__file__', '')))
sys.path[:0] = [os.path.join(here, '..', '..', '..', 'tools', 'layout'), os.path.join(os.getcwd(), 'tools', 'layout')]
from drawing import GRID, PIN, Drawing, fail, schematic_sizes, size, snap, pcell_length, size_um

# every size comes from the netlisted schematic, which took it from the sizing record
netlist = globals().get('netlist', 'build/netlists/lna24_s1.spice')
out = globals().get('out', 'build/gds/lna24_s1.gds')
sizes = schematic_sizes(netlist, 'lna24_s1')

# wiring (um)
RF_W = 4.0           # TopMetal1 / TopMetal2 wires on the spirals' feeds, or the turn width if that is less
PAD_W = 4.0          # device pads: via stacks from Metal1 or Metal2 up to the wire's layer
PAD_H = 5.0
EMITTER_PAD = 6.0    # Q1's emitter pad: two columns of TopVia2
RETURN_W = 4.2       # Le's return: a column of Metal3 to TopMetal1 down to the bar, two columns of TopVia2 on top
VIA_PAD = 5.0        # TopMetal1 to TopMetal2 pad beyond a feed that meets a wire on the other layer
INSIDE = 0.5         # a wire ends this far short of the far edge of its pad
LEG = 3.0            # T1's LA and LB wires turn this far below the spiral's edge
GAP = 2.0            # pad, cap and device spacing on one layer (at least TM2.b)
SPIRAL_GAP = 5.0     # between the inductor markers
CLEAR = 2.0          # from a marker to metal beside it
EDGE = 1.5           # shield ties reach this far past their marker
GND_W = 4.0          # Metal5 ground bars along the foot of the band
TAP_W = 2.0          # ptap1 side
PIN_STUB = 8.0       # TopMetal1 stub that carries the IN label
PORT_PAD = 5.0       # square pads of the VDD, OUT and VB2 labels
TOPVIA2_PAD = 2.1    # the narrowest pad around a TopVia2

# patterned ground shield under each spiral (um)
SHIELD_STRIP = 3.0   # Metal1 strip width
SHIELD_SLOT = 1.0    # slot between strips
SHIELD_SEAM = 0.7    # strips end this far along their axis past the diagonals (seams 0.99 um wide); 10 nm grid
SHIELD_CLIP = 0.2    # the acute tip of each 45-degree strip end is cut square (M1.a)
SHIELD_REACH = 3.0   # slots run this far past the winding's outer edge
SHIELD_BAR = 5.0     # octagonal bar joining the strips at their outer ends
TIE_W = 3.0          # Metal1 ties from the bar on the feed side out of the marker

drawing = Drawing('lna24_s1')


def um(instance, key):
    return size_um(sizes, instance, key)


text = pcell_length


def single(instance):
    if abs(sizes.get(instance, {}).get('m', 1.0) - 1.0) > 1e-9:
        fail(f'lna24_s1: {instance} has m other than 1; it is drawn as one device')


def local_boxes(cell, layer, datatype=0):
    return drawing.boxes(cell, layer, datatype)


# A spiral turned about its feed centre: R0 feeds down, R90 feeds right, M0 feeds up. The PCell's
# origin is the middle of its feeds on the marker's edge, so placing it places the feeds.
class Spiral:
    def __init__(self, name, kind, turn):
        single(name)
        self.name, self.kind, self.turn = name, kind, turn
        self.w = um(name, 'w')
        self.wire_w = min(RF_W, self.w)
        params = {'w': text(self.w), 's': text(um(name, 's')), 'd': text(um(name, 'd')),
                  'nr_r': int(round(size(sizes, name, 'nr_r')))}
        self.cell = drawing.pcell(kind, params)
        if self.cell is None:
            fail(f'lna24_s1: the SG13_dev library has no {kind} PCell (is KLAYOUT_PATH the kit\'s?)')
        self.outline = pya.Region(self.cell.begin_shapes_rec(drawing.layout.layer(27, 0)))
        self.marker_local = self.outline.bbox().to_dtype(drawing.layout.dbu)
        names = ['LA', 'LB'] if kind == 'inductor2' else ['LA', 'LC', 'LB']
        pins = sorted(local_boxes(self.cell, 'TM1', PIN) + local_boxes(self.cell, 'TM2', PIN), key=lambda b: b.left)
        if len(pins) != len(names):
            fail(f'lna24_s1: {name}: the {kind} PCell drew {len(pins)} feed pins')
        tm1 = local_boxes(self.cell, 'TM1', PIN)
        self.pins = {n: (box, 'TM1' if box in tm1 else 'TM2') for n, box in zip(names, pins)}
        self.x, self.y = 0.0, 0.0

    def trans(self):
        return pya.DTrans(pya.DVector(snap(self.x), snap(self.y))) * self.turn

    def marker(self):
        return self.trans() * self.marker_local

    # the octagonal marker as placed
    def region(self):
        return self.outline.transformed(self.trans().to_itype(drawing.layout.dbu))

    def pin(self, name):
        return (self.trans() * self.pins[name][0]).center()

    def layer(self, name):
        return self.pins[name][1]

    # the local offset of a feed from the origin, as turned
    def offset(self, name):
        return self.turn * self.pins[name][0].center()

    def draw(self):
        drawing.top.insert(pya.DCellInstArray(self.cell.cell_index(), self.trans()))

    # where a wire on layer starts from a feed: the feed, or a pad just outside the marker when the feed is
    # on the other top metal
    def feed(self, name, layer):
        if self.layer(name) == layer:
            return self.pin(name)
        pin = self.pins[name][0]
        x, w = pin.center().x, self.wire_w
        pad = self.trans() * pya.DBox(x - w / 2, pin.bottom - VIA_PAD, x + w / 2, pin.bottom + INSIDE)
        drawing.stack('TM1', 'TM2', pad.left, pad.bottom, pad.right, pad.top)
        return pad.center()

    # how much farther out a wire on layer leaves a feed
    def lead(self, name, layer):
        return 0.0 if self.layer(name) == layer else VIA_PAD


# An HBT with its collector strip on top and its base strip below, or mirrored; the emitters are
# joined on Metal2 between them.
class Hbt:
    def __init__(self, name, mirror):
        single(name)
        self.cell = drawing.pcell('npn13G2L', {'Nx': int(round(size(sizes, name, 'nx'))), 'le': text(um(name, 'le'))})
        pins = sorted(local_boxes(self.cell, 'M1', PIN), key=lambda b: b.bottom)
        emitters = local_boxes(self.cell, 'M2')
        if len(pins) != 2 or len(emitters) != 1:
            fail(f'lna24_s1: {name}: the npn13G2L PCell drew {len(pins)} Metal1 pins and {len(emitters)} Metal2 emitters')
        self.base, self.collector = pins
        self.emitter = emitters[0]
        self.outline = self.cell.dbbox()
        self.mirror = mirror
        self.x, self.y = 0.0, 0.0

    def trans(self):
        return pya.DTrans(0, self.mirror, pya.DVector(snap(self.x), snap(self.y)))

    def box(self, local):
        return self.trans() * local

    def draw(self):
        drawing.top.insert(pya.DCellInstArray(self.cell.cell_index(), self.trans()))


class Mim:
    def __init__(self, name):
        single(name)
        self.w, self.l = um(name, 'w'), um(name, 'l')
        self.cell = drawing.pcell('cmim', {'w': text(self.w), 'l': text(self.l)})
        self.plate_local = local_boxes(self.cell, 'TM1')[0]
        self.bottom_local = local_boxes(self.cell, 'M5')[0]
        self.x, self.y = 0.0, 0.0

    # the Metal5 bottom plate's corner at (x, y)
    def put(self, left, top):
        self.x = snap(left - self.bottom_local.left)
        self.y = snap(top - self.bottom_local.top)

    def plate(self):
        return self.plate_local.moved(pya.DVector(self.x, self.y))

    def bottom(self):
        return self.bottom_local.moved(pya.DVector(self.x, self.y))

    def draw(self):
        drawing.place(self.cell, self.x, self.y)


# Metal1 to Metal5 drops onto the ground bars, as (left, right); those that meet or nearly meet are drawn as
# one stack, so that no two via arrays come closer than their space
drops = []


def ptap(x, y):
    cell = drawing.pcell('ptap1', {'w': text(TAP_W), 'l': text(TAP_W)})
    drawing.place(cell, x, y)
    drops.append((x, x + TAP_W))


def box_at(cx, cy, w, h):
    return cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2


# A regular octagon about the origin on the drawing grid, and x + y on its diagonal sides. The seams meet
# those sides on the grid when that sum is an even number of grid steps.
def octagon(half):
    flat = round(half / GRID)
    side = round(half * math.tan(math.pi / 8) / GRID)
    side += (flat + side) % 2
    flat, side = flat * GRID, side * GRID
    return [(flat, side), (side, flat), (-side, flat), (-flat, side), (-flat, -side), (-side, -flat),
            (side, -flat), (flat, -side)], flat + side


# The shield is an octagonal Metal1 plate less two diagonal seams and the slots of four groups of strips,
# each group across the sides it lies under, joined by the octagonal bar at its outer end. The seam to
# the top right is cut through the bar, so that no ring of shield metal circles the spiral. It is drawn in
# the spiral's own frame, feeds down, and turned with it; two ties leave the bar on the feed side.
def shield(spiral, reach=None):
    dbu = drawing.layout.dbu
    cell = spiral.cell
    marker = spiral.marker_local
    winding = max(local_boxes(cell, 'TM2'), key=lambda box: box.width())
    centre_x, centre_y = marker.center().x, marker.center().y
    inner, inner_diagonal = octagon(winding.width() / 2 + SHIELD_REACH)
    outer, outer_diagonal = octagon(winding.width() / 2 + SHIELD_REACH + SHIELD_BAR)
    inner_flat = inner[0][0]
    seam, pitch = SHIELD_SEAM, SHIELD_STRIP + SHIELD_SLOT

    def region(points):
        return pya.Region(pya.DPolygon([pya.DPoint(centre_x + x, centre_y + y) for x, y in points]).to_itype(dbu))

    # a seam along the rising diagonal, from x + y = low to x + y = high
    def band(low, high):
        return [((high + seam) / 2, (high - seam) / 2), ((high - seam) / 2, (high + seam) / 2),
                ((low - seam) / 2, (low + seam) / 2), ((low + seam) / 2, (low - seam) / 2)]

    plate = region(outer)
    plate -= region(band(-inner_diagonal, outer_diagonal + 2.0))   # on through the bar
    plate -= region([(x, -y) for x, y in band(-inner_diagonal, inner_diagonal)])   # the falling diagonal

    # Slots and the tips cut square, in (across, out) coordinates of the bottom group. The top and bottom
    # groups have a strip on their axis and the side groups a slot, so that at the seams a slot of one
    # group meets a strip end of the next.
    def cuts(middle):
        slots, tips = [], []
        while True:
            a0, a1 = middle - SHIELD_SLOT / 2, middle + SHIELD_SLOT / 2
            end = min(inner_flat, inner_diagonal - a1)
            if end <= middle:
                return slots, tips
            slots.append((a0, middle, a1, end))
            if a1 + seam + SHIELD_CLIP < inner_diagonal - a1 - 0.5:
                tips.append((a1, a1, a1 + SHIELD_CLIP, a1 + seam + SHIELD_CLIP))
            middle += pitch

    turns = [(lambda a, out: (a, -out), SHIELD_STRIP / 2 + SHIELD_SLOT / 2),
             (lambda a, out: (a, out), SHIELD_STRIP / 2 + SHIELD_SLOT / 2),
             (lambda a, out: (-out, a), 0.0), (lambda a, out: (out, a), 0.0)]
    for turn, first in turns:
        slots, tips = cuts(first)
        for a0, r0, a1, r1 in slots + tips:
            for sign in (1, -1):
                corners = [(sign * a0, r0), (sign * a1, r0), (sign * a1, r1), (sign * a0, r1)]
                plate -= region([turn(a, out) for a, out in corners])
    drawing.top.shapes(drawing.layer('M1')).insert(plate.transformed(spiral.trans().to_itype(dbu)))

    # ties on the bar's side at the feeds, REACH from the middle (halfway out unless given), each a
    # Metal1 strap from the bar to EDGE past the marker
    bar_inner = centre_y - outer[0][0] + SHIELD_BAR
    reach = snap(outer[0][1] / 2 if reach is None else min(reach, outer[0][1] - TIE_W))
    ends = []
    for sign in (-1, 1):
        x = centre_x + sign * reach
        strap = pya.DBox(x - TIE_W / 2, -EDGE - TIE_W, x + TIE_W / 2, bar_inner)
        placed = spiral.trans() * strap
        drawing.rect('M1', placed.left, placed.bottom, placed.right, placed.top)
        ends.append(spiral.trans() * pya.DBox(x - TIE_W / 2, -EDGE - TIE_W, x + TIE_W / 2, -EDGE))
    return ends


# Spirals of one kind nest their octagonal markers. Those of two kinds keep their markers' bounding boxes
# apart, because the shield check names each spiral by the first marker that touches its bounding box.
def clear_of(spiral, others):
    grown = spiral.region().sized(round(SPIRAL_GAP / drawing.layout.dbu))
    for other in others:
        if other.kind != spiral.kind:
            if spiral.marker().enlarged(pya.DVector(SPIRAL_GAP, SPIRAL_GAP)).overlaps(other.marker()):
                return False
        elif not (grown & other.region()).is_empty():
            return False
    return True


# moves a spiral along one axis from start, in steps of step, to the first place where it is clear of
# the others
def push(spiral, axis, start, step, others):
    def clear_at(value):
        setattr(spiral, axis, snap(value))
        return clear_of(spiral, others)

    if clear_at(start):
        return
    near, far = start, start + step
    while not clear_at(far):
        near, far = far, far + step
    while abs(far - near) > GRID:
        middle = (near + far) / 2
        if clear_at(middle):
            far = middle
        else:
            near = middle
    clear_at(far)


# devices
t1 = Spiral('XT1', 'inductor3', pya.DTrans.R0)
lb = Spiral('XLB', 'inductor2', pya.DTrans.M45)
le = Spiral('XLE', 'inductor2', pya.DTrans.R90)
ld = Spiral('XLD', 'inductor2', pya.DTrans.M0)
q1, q2 = Hbt('XQ1', False), Hbt('XQ2', True)
cin, cx, cb, cc = (Mim(name) for name in ('XCIN', 'XCX', 'XCB', 'XCC'))
single('XRBB')
rbb = drawing.pcell('rppd', {'w': text(um('XRBB', 'w')), 'l': text(um('XRBB', 'l')),
                             'b': int(round(size(sizes, 'XRBB', 'b')))})
rbb_pins = sorted(local_boxes(rbb, 'M1', PIN), key=lambda b: b.bottom)   # VB2 below, B2 above
if len(rbb_pins) != 2:
    fail(f'lna24_s1: the rppd PCell drew {len(rbb_pins)} pins')

# The band: T1 stands on it with its feeds at y = 0 and Ld hangs from it with its feeds up, LA under Q2's
# collector; Le stands left of Q1's emitter with its feeds right, over Ld's shoulder, and Lb right of
# the band with its feeds left. Along the band: Q1, its base pad, CX under the centre tap,
# Q2, its base pad, CB, CIN. The input wire comes in on TopMetal2 just under T1 and crosses its feeds,
# so the centre tap goes down to TopMetal1 at once; Q1's emitter wire crosses Le's return on TopMetal2 too.
# Everything is placed from the spirals' feeds and markers.
la_x, lc_x, lb_x = (t1.pin(name).x for name in ('LA', 'LC', 'LB'))
leg_y = -LEG
x_w = max(min(RF_W + 1.0, t1.w), TOPVIA2_PAD)
x_pad = drawing.stack('TM1', t1.layer('LC'), *box_at(lc_x, -PAD_H / 2, x_w, PAD_H))
vb1_y = x_pad.bottom - GAP - lb.wire_w / 2
cap_top = vb1_y - lb.wire_w / 2 - GAP

# Q1's collector pad and Q2's emitter pad lie equally far beside T1's LA and LB feeds
collector_x = q1.collector.center().x
span = (q1.outline.right - collector_x + 1.0 + PAD_W + GAP + cx.bottom_local.width() + GAP
        + q2.emitter.center().x)
c1_x = snap((la_x + lb_x - span) / 2)
q1.x = c1_x - collector_x
q1.y = cap_top - PAD_H - 0.5 - q1.outline.top
right = q1.x + q1.outline.right
cx.put(right + 1.0 + PAD_W + GAP, cap_top)
q2.x = cx.bottom().right + GAP
q2.y = cap_top - PAD_H - 0.5

# Q1: collector pad above, base pad to the right on a Metal1 block under the base strip, emitter pad
# to the left on the emitter's Metal2
collector = q1.box(q1.collector)
q1_collector = drawing.stack('M1', t1.layer('LA'), *box_at(c1_x, cap_top - PAD_H / 2, PAD_W, PAD_H))
drawing.rect('M1', collector.left, collector.bottom, collector.right, q1_collector.bottom + 0.5)
base = q1.box(q1.base)
q1_base = drawing.stack('M1', 'TM2', right + 1.0, base.top - PAD_H, right + 1.0 + PAD_W, base.top)
drawing.rect('M1', base.left, q1_base.bottom, q1_base.right, base.top)
emitter = q1.box(q1.emitter)
e1_y = emitter.center().y
q1_emitter = drawing.stack('M2', 'TM2', *box_at(q1.x - 1.0 - EMITTER_PAD / 2, e1_y, EMITTER_PAD, PAD_H))
drawing.rect('M2', q1_emitter.right - 0.5, emitter.bottom, emitter.left + 0.5, emitter.top)
return_left = q1_emitter.left - GAP - RETURN_W

# Q2, mirrored: emitter pad above, base pad to the right on a Metal1 block over the base strip,
# collector pad below, up to the layer of Ld's feeds
emitter = q2.box(q2.emitter)
e2_x = emitter.center().x
q2_emitter = drawing.stack('M2', t1.layer('LB'), *box_at(e2_x, cap_top - PAD_H / 2, PAD_W, PAD_H))
drawing.rect('M2', q2_emitter.left, emitter.bottom, q2_emitter.right, q2_emitter.bottom + 0.5)
base = q2.box(q2.base)
right = q2.x + q2.outline.right
q2_base = drawing.stack('M1', 'TM1', right + 1.0, base.bottom, right + 1.0 + PAD_W, base.bottom + PAD_H)
drawing.rect('M1', base.left, base.bottom, q2_base.right, q2_base.top)
collector = q2.box(q2.collector)
c2_x = collector.center().x
q2_collector = drawing.stack('M1', ld.layer('LA'),
                             *box_at(c2_x, q2.y - q2.outline.top - 0.5 - PAD_H / 2, PAD_W, PAD_H))
drawing.rect('M1', collector.left, q2_collector.top - 0.5, collector.right, collector.top)

# CB right of Q2's base pad, RBB under the pad with its B2 pin up and a pad for VB2 under it
cb.put(q2_base.right + GAP, cap_top)
rbb_x = q2_base.center().x - rbb_pins[1].center().x
rbb_y = q2_base.bottom - GAP - rbb_pins[1].top
drawing.place(rbb, rbb_x, rbb_y)
b2_pin = rbb_pins[1].moved(pya.DVector(snap(rbb_x), snap(rbb_y)))
vb2_pin = rbb_pins[0].moved(pya.DVector(snap(rbb_x), snap(rbb_y)))
drawing.rect('M1', b2_pin.left, b2_pin.bottom, b2_pin.right, q2_base.bottom + 0.5)
vb2 = drawing.stack('M1', 'M2', *box_at(vb2_pin.center().x, vb2_pin.bottom - 1.0 - PORT_PAD / 2, PORT_PAD, PORT_PAD))
drawing.rect('M1', vb2_pin.left, vb2.top - 0.5, vb2_pin.right, vb2_pin.top)

# CC under Q2's collector pad, its top plate joined to the pad on TopMetal1; OUT beside it on its
# bottom plate
cc.put(c2_x - cc.bottom_local.width() / 2, q2_collector.bottom - GAP)
drawing.rect('TM1', cc.plate().left, cc.plate().top - 0.5, cc.plate().right, q2_collector.bottom + 0.5)
out_x = max(cc.bottom().right, c2_x + ld.wire_w / 2) + GAP
out_pad = drawing.stack('M5', 'TM1', out_x, cc.bottom().center().y - PORT_PAD / 2,
                        out_x + PORT_PAD, cc.bottom().center().y + PORT_PAD / 2)
drawing.rect('M5', cc.bottom().right - 0.5, cc.bottom().bottom, out_pad.left + 0.5, cc.bottom().top)

# Metal5 ground bars along the foot of the band, left and right of C2's wire; Ld hangs under them
bar_top = min(cx.bottom().bottom, cb.bottom().bottom, cc.bottom().bottom, out_pad.bottom, vb2.bottom,
              q1_base.bottom) - GAP
bar_bottom = bar_top - GND_W
ld.x = c2_x - ld.offset('LA').x
ld.y = bar_bottom - CLEAR

# Le with its LA feed level with Q1's emitter pad, beyond the column of its return and its ties' rail, as
# near as T1 and Ld let it; Lb with its LB feed on the input wire, beyond its ties' rail, the pad of the
# NI wire and CIN
le.y = e1_y - le.offset('LA').y
push(le, 'x', return_left - GAP - TIE_W - EDGE - le.lead('LA', 'TM2') - (le.turn * le.marker_local).right, -SPIRAL_GAP,
     [t1, ld])
cin_width = cin.bottom_local.width()
pocket = EDGE + TIE_W + GAP + PAD_W + GAP + cin_width + GAP
lb.y = vb1_y - lb.offset('LB').y
push(lb, 'x', cb.bottom().right + pocket - (lb.turn * lb.marker_local).left, SPIRAL_GAP, [t1, ld])
rail_x = lb.marker().left - EDGE - TIE_W
ni_x = rail_x - GAP - PAD_W / 2
cin.put(ni_x - PAD_W / 2 - GAP - cin_width, cap_top)

for part in (t1, lb, le, ld, q1, q2, cin, cx, cb, cc):
    part.draw()

# RF wires
# T1's LA and LB wires turn below the spiral to the pads of Q1's collector and Q2's emitter; the centre
# tap drops from its pad onto CX's top plate
drawing.wire(t1.layer('LA'), [(la_x, 0), (la_x, leg_y), (c1_x, leg_y), (c1_x, q1_collector.bottom + INSIDE)], t1.wire_w)
drawing.wire(t1.layer('LB'), [(lb_x, 0), (lb_x, leg_y), (e2_x, leg_y), (e2_x, q2_emitter.bottom + INSIDE)], t1.wire_w)
plate = cx.plate()
if not plate.left + RF_W <= lc_x <= plate.right - RF_W:
    fail('lna24_s1: T1\'s centre tap does not fall on CX\'s top plate')
drawing.wire('TM1', [(lc_x, x_pad.bottom + INSIDE), (lc_x, plate.top - 1.0)], t1.wire_w)

# the input: Lb's LB feed along under T1 and down to Q1's base pad, its LA feed to CIN's bottom plate
vb1 = lb.feed('LB', 'TM2')
base_x = q1_base.center().x
drawing.wire('TM2', [(vb1.x, vb1.y), (base_x, vb1.y), (base_x, q1_base.bottom + INSIDE)], lb.wire_w)
ni = lb.pin('LA')
ni_pad = drawing.stack('M5', lb.layer('LA'), *box_at(ni_x, cin.bottom().center().y, PAD_W, PAD_H))
drawing.rect('M5', cin.bottom().right - 0.5, ni_pad.bottom, ni_pad.left + 0.5, ni_pad.top)
drawing.wire(lb.layer('LA'), [(ni.x, ni.y), (ni_x, ni.y), (ni_x, ni_pad.bottom + INSIDE)], lb.wire_w)
in_stub = drawing.rect('TM1', cin.plate().center().x - RF_W / 2, max(cin.plate().bottom - PIN_STUB, bar_bottom),
                       cin.plate().center().x + RF_W / 2, cin.plate().bottom + 1.0)

# Le's LA feed straight over its return's column to Q1's emitter pad; its LB feed, above, straight onto
# the column's top
e1 = le.feed('LA', 'TM2')
drawing.wire('TM2', [(e1.x, e1.y), (q1_emitter.right - INSIDE, e1.y)], le.wire_w)
ret = le.pin('LB')
ground = drawing.stack('M3', 'TM1', return_left, bar_bottom, return_left + RETURN_W, ret.y + le.wire_w / 2 + PAD_H)
drawing.stack('TM1', le.layer('LB'), return_left, ret.y - le.wire_w / 2, ground.right, ground.top)
drawing.wire(le.layer('LB'), [(ret.x, ret.y), (ground.right - INSIDE, ret.y)], le.wire_w)

# Q2's base to CB's top plate
drawing.wire('TM1', [(q2_base.left + INSIDE, q2_base.center().y), (cb.plate().left + 1.0, q2_base.center().y)], RF_W)

# Q2's collector pad straight down to Ld's LA feed, over CC
c2 = ld.pin('LA')
drawing.wire(ld.layer('LA'), [(c2.x, c2.y), (c2.x, q2_collector.top - INSIDE)], ld.wire_w)

# VDD from Ld's LB feed up into a pad beside it
vdd_pin = ld.pin('LB')
vdd_y = ld.y + CLEAR + PORT_PAD / 2
if ld.w > ld.wire_w:
    vdd_y = max(vdd_y, (ld.trans() * ld.pins['LB'][0]).top + GAP + ld.wire_w / 2)   # no notch over the wider feed
vdd_pad = drawing.rect(ld.layer('LB'), *box_at(vdd_pin.x + ld.w / 2 + GAP + PORT_PAD / 2, vdd_y, PORT_PAD, PORT_PAD))
drawing.wire(ld.layer('LB'), [(vdd_pin.x, vdd_pin.y), (vdd_pin.x, vdd_y), (vdd_pad.right - INSIDE, vdd_y)], ld.wire_w)

# ground: the left bar from Le's ties to CX, the right bar from CB to Lb's ties, both under the bypass
# caps' bottom plates, and a Metal5 strap between those plates across Q2, between its collector and
# base pads; a ptap beside each HBT, and the shields' ties
ties_le = shield(le)
rail_le = drawing.rect('M1', ties_le[0].left, min(bar_bottom, *(t.bottom for t in ties_le)), ties_le[0].right,
                       max(t.top for t in ties_le))
bar_left = min(ground.left, rail_le.left)
drawing.rect('M5', bar_left, bar_bottom, cx.bottom().right, bar_top)
drawing.rect('M5', cb.bottom().left, bar_bottom, rail_x + TIE_W, bar_top)
for cap in (cx, cb):
    drawing.rect('M5', cap.bottom().left, bar_top - 0.5, cap.bottom().right, cap.bottom().bottom + 0.5)
drawing.rect('M5', cx.bottom().right - 0.5, q2_collector.top + GAP / 2, cb.bottom().left + 0.5,
             q2_base.bottom - GAP / 2)
ptap(q1.x + q1.outline.right - TAP_W, bar_bottom + (GND_W - TAP_W) / 2)
ptap(cx.bottom().right - TAP_W, bar_bottom + (GND_W - TAP_W) / 2)
drops.append((rail_le.left, rail_le.right))

# T1's ties run down under CX to the left bar
for tie in shield(t1, min(lc_x - cx.bottom().left, cx.bottom().right - lc_x) - TIE_W / 2 - GAP):
    drawing.rect('M1', tie.left, bar_bottom, tie.right, tie.top)
    drops.append((tie.left, tie.right))

# Ld's ties rise onto the bars, one each side of C2's wire
middle = ld.x + ld.offset('LA').x / 2 + ld.offset('LB').x / 2
reach = max(middle - cx.bottom().right + TIE_W / 2 + GAP, cb.bottom().left + TIE_W / 2 + GAP - middle)
for tie in shield(ld, reach):
    drawing.rect('M1', tie.left, tie.bottom, tie.right, bar_top)
    drops.append((tie.left, tie.right))

# Lb's ties join on a Metal1 rail beside its feeds, which runs down to the right bar
ties = shield(lb)
rail = drawing.rect('M1', rail_x, min(bar_bottom, *(t.bottom for t in ties)), rail_x + TIE_W,
                    max(bar_top, *(t.top for t in ties)))
drops.append((rail.left, rail.right))

joined = []
for left, right in sorted(drops):
    if joined and left < joined[-1][1] + 1.0:
        joined[-1][1] = max(joined[-1][1], right)
    else:
        joined.append([left, right])
for left, right in joined:
    drawing.stack('M1', 'M5', left, bar_bottom, right, bar_top)

# pin labels
drawing.label('TM1', 'IN', in_stub.center().x, in_stub.center().y)
drawing.label('TM1', 'OUT', out_pad.center().x, out_pad.center().y)
drawing.label('TM2', 'VB1', q1_base.center().x, q1_base.center().y)
drawing.label('M2', 'VB2', vb2.center().x, vb2.center().y)
drawing.label(t1.layer('LC'), 'X', x_pad.center().x, x_pad.center().y)
drawing.label(ld.layer('LB'), 'VDD', vdd_pad.center().x, vdd_pad.center().y)
drawing.label('M5', 'VSS', cx.bottom().center().x, (bar_top + bar_bottom) / 2)

drawing.write(out)
bounds = drawing.top.dbbox()
print(f'lna24_s1: {bounds.width():.2f} x {bounds.height():.2f} um -> {out}')
