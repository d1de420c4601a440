import math
import os
import sys

import pya

# the drawing helpers in tools/layout, found from this script or from the project root
here = os.path.dirname(os.path.abspath(globals().get('__file__', '')))
sys.path[:0] = [os.path.join(here, '..', '..', '..', 'tools', 'layout'), os.path.join(os.getcwd(), 'tools', 'layout')]
from drawing import GRID, PIN, Drawing, fail, schematic_sizes, size, snap

# device sizes come from the netlisted schematic (um)
netlist = globals().get('netlist', 'build/netlists/lna24_s1.spice')
sizes = schematic_sizes(netlist, 'lna24_s1')
IND_W = size(sizes, 'XT1', 'w') * 1e6
IND_S = size(sizes, 'XT1', 's') * 1e6
IND_D = size(sizes, 'XT1', 'd') * 1e6
IND_NR = int(round(size(sizes, 'XT1', 'nr_r')))
Q_NX = int(round(size(sizes, 'XQ1', 'nx')))
if int(round(size(sizes, 'XQ2', 'nx'))) != Q_NX:
    fail('lna24_s1: Q1 and Q2 share one drawn device, so they need the same Nx')
CX_W, CB_W, CT_W = (size(sizes, name, 'w') * 1e6 for name in ('XCX', 'XCB', 'XCT'))
for name in ('XCX', 'XCB', 'XCT'):
    if abs(size(sizes, name, 'w') - size(sizes, name, 'l')) > 1e-9:
        fail(f'lna24_s1: {name} is drawn square, but the schematic gives w != l')
TAP_W = 2.0        # ptap1 side

# placement (um)
Q_DX = 35.0        # HBT centres at x = -Q_DX (Q1) and +Q_DX (Q2)
Q_Y = -20.0        # HBT centre row, below the spiral feeds
CAP_TOP = -30.0    # top edge of both MIMs
CAP_GAP = 3.0      # MIM to MIM space
RF_W = 4.0         # TopMetal1 / TopMetal2 RF path width
LAND = RF_W + 0.5  # RF path overlap on a landing shape
PAD_W = 4.0        # HBT collector and base pads
PAD_H = 5.0
PIN_STUB = 8.0     # length of the IN / OUT TopMetal1 stubs beyond the pads
GND_W = 4.0        # Metal5 ground strap width

# patterned ground shield under the spiral (um)
SHIELD_STRIP = 3.0   # Metal1 strip width
SHIELD_SLOT = 1.0    # slot between strips
SHIELD_SEAM = 0.7    # strips end this far along their axis past the diagonals (seams 0.99 um wide); 10 nm grid
SHIELD_CLIP = 0.2    # the acute tip of each 45-degree strip end is cut square (M1.a)
SHIELD_REACH = 3.0   # slots run this far past the winding's outer edge
SHIELD_BAR = 5.0     # octagonal bar joining the strips at their outer ends
TIE_W = 4.0          # Metal1 tie from the bottom bar down to a via stack on the Metal5 ground
TIE_Y = (-5.5, -0.5)  # the tie's via stack, just below the spiral's marker

out = globals().get('out', 'build/gds/lna24_s1.gds')

drawing = Drawing('lna24_s1')

# devices
ind = drawing.pcell('inductor3', {'w': f'{IND_W}u', 's': f'{IND_S}u', 'd': f'{IND_D}u', 'nr_r': IND_NR})
npn = drawing.pcell('npn13G2', {'Nx': Q_NX})
cx = drawing.pcell('cmim', {'w': f'{CX_W}u', 'l': f'{CX_W}u'})
cb = drawing.pcell('cmim', {'w': f'{CB_W}u', 'l': f'{CB_W}u'})
ct = drawing.pcell('cmim', {'w': f'{CT_W}u', 'l': f'{CT_W}u'})
tap = drawing.pcell('ptap1', {'w': f'{TAP_W}u', 'l': f'{TAP_W}u'})

# spiral at the origin, feeds pointing down with their pins at y = -1..1
drawing.place(ind, 0, 0)
ind_box = ind.dbbox()
la, lb = sorted(drawing.boxes(ind, 'TM1', PIN), key=lambda b: b.left)   # TopMetal1 feeds
lc = drawing.boxes(ind, 'TM2', PIN)[0]                                   # TopMetal2 centre tap

# HBT terminals, relative to the PCell origin
m1pins = sorted(drawing.boxes(npn, 'M1', PIN), key=lambda b: b.bottom)
q_b, q_c = m1pins[0], m1pins[1]          # base strip below, collector strip above
q_e = drawing.boxes(npn, 'M2')[0]        # emitters joined on Metal2
q_mid = q_e.center().x
q1x, q2x = -Q_DX - q_mid, Q_DX - q_mid   # PCell origins
qy = Q_Y
drawing.place(npn, q1x, qy)
drawing.place(npn, q2x, qy)

# MIMs under the spiral, CX centred, CB under Q2 (top plate TopMetal1, bottom plate Metal5)
cx_x0 = -CX_W / 2
drawing.place(cx, cx_x0, CAP_TOP - CX_W)
cb_x0 = max(Q_DX - CB_W / 2, CX_W / 2 + CAP_GAP)
drawing.place(cb, cb_x0, CAP_TOP - CB_W)
cb_plate = drawing.boxes(cb, 'TM1')[0].moved(pya.DVector(snap(cb_x0), snap(CAP_TOP - CB_W)))


# HBT pads
def collector_pad(qx):
    xc = qx + q_c.center().x
    y0 = qy + q_c.top + 0.5
    drawing.rect('M1', qx + q_c.left, qy + q_c.bottom, qx + q_c.right, y0 + PAD_H)
    return drawing.stack('M1', 'TM1', xc - PAD_W / 2, y0, xc + PAD_W / 2, y0 + PAD_H)


def base_pad(qx):
    xc = qx + q_b.center().x
    y1 = qy + q_b.bottom - 2.5
    drawing.rect('M1', qx + q_b.left, y1 - PAD_H, qx + q_b.right, qy + q_b.top)
    return drawing.stack('M1', 'TM1', xc - PAD_W / 2, y1 - PAD_H, xc + PAD_W / 2, y1)


def emitter_pad(qx, hi, length=4.0):
    # Metal2 emitters stretched left to a pad that ends 2 um short of the device
    x0, x1 = qx + q_e.left - 2.0 - length, qx + q_e.left - 2.0
    yc = qy + q_e.center().y
    drawing.rect('M2', x0, qy + q_e.bottom, qx + q_e.left, qy + q_e.top)
    return drawing.stack('M2', hi, x0, yc - 2.0, x1, yc + 2.0)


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
# the top right is cut through the bar, so that no ring of shield metal circles the spiral.
def shield(cell):
    dbu = drawing.layout.dbu
    marker = pya.Region(cell.begin_shapes_rec(drawing.layout.layer(27, 0))).bbox().to_dtype(dbu)   # IND
    winding = max(drawing.boxes(cell, 'TM2'), key=lambda box: box.width())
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

    count = 0
    turns = [(lambda a, out: (a, -out), SHIELD_STRIP / 2 + SHIELD_SLOT / 2),
             (lambda a, out: (a, out), SHIELD_STRIP / 2 + SHIELD_SLOT / 2),
             (lambda a, out: (-out, a), 0.0), (lambda a, out: (out, a), 0.0)]
    for turn, first in turns:
        slots, tips = cuts(first)
        count += 2 * len(slots) - (first == 0)   # a slot on the axis is one slot
        for a0, r0, a1, r1 in slots + tips:
            for sign in (1, -1):
                corners = [(sign * a0, r0), (sign * a1, r0), (sign * a1, r1), (sign * a0, r1)]
                plate -= region([turn(a, out) for a, out in corners])
    drawing.top.shapes(drawing.layer('M1')).insert(plate)
    return centre_y - outer[0][0] + SHIELD_BAR, count


def shield_tie(x0, x1, ground_top, bar_top):
    drawing.rect('M1', x0, TIE_Y[0], x1, bar_top)
    drawing.stack('M1', 'M5', x0, TIE_Y[0], x1, TIE_Y[1])
    drawing.rect('M5', x0, ground_top, x1, TIE_Y[1])


def tap_at(x, y, hi='M5'):
    drawing.place(tap, x, y)
    return drawing.stack('M1', hi, x + 0.1, y + 0.1, x + TAP_W - 0.1, y + TAP_W - 0.1)


# Q1: collector -> LA, base -> IN, emitter -> VSS with a ptap1 under the emitter pad
q1c = collector_pad(q1x)
q1b = base_pad(q1x)
q1e = emitter_pad(q1x, 'M5')
t1 = tap_at(q1e.center().x - TAP_W / 2, q1e.center().y - TAP_W / 2, 'M2')  # M2 is the emitter pad's
# Q2: collector -> OUT, base -> VB2 (CB), emitter -> LB on a pad long enough to land RF_W
q2c = collector_pad(q2x)
q2b = base_pad(q2x)
q2e = emitter_pad(q2x, 'TM1', RF_W + 2.0)
t2 = tap_at(q2x + npn.dbbox().right + 1.5, qy - TAP_W / 2)

# RF wires
# The spiral's three wires start at its pin centres, as in designs/probes/ext_spiral.py, so they
# overlap the feeds by only 1 um, less than their width.
y_la = la.bottom - 6.0 - RF_W / 2
drawing.wire('TM1', [(la.center().x, la.center().y), (la.center().x, y_la), (q1c.center().x, y_la),
                     (q1c.center().x, q1c.top - LAND)], RF_W)
y_lb = q2e.center().y
drawing.wire('TM1', [(lb.center().x, lb.center().y), (lb.center().x, y_lb), (q2e.left + LAND, y_lb)], RF_W)
tab = drawing.stack('TM1', 'TM2', -3.0, CAP_TOP - 1.0, 3.0, CAP_TOP + 5.0)   # on CX's top plate
drawing.wire('TM2', [(lc.center().x, lc.center().y), (lc.center().x, tab.top - LAND)], RF_W)
drawing.wire('TM1', [(q2b.center().x, q2b.bottom + LAND), (q2b.center().x, cb_plate.top - LAND)], RF_W)

# CT hangs on the LA wire, left of CX; its top plate spans the whole wire width, so that it
# splits the wire in two
ct_x0 = cx_x0 - 1.2 - CT_W
ct_y0 = y_la + RF_W / 2 - CT_W
drawing.place(ct, ct_x0, ct_y0)

# IN and OUT stubs on TopMetal1
drawing.rect('TM1', q1b.left - PIN_STUB, q1b.bottom, q1b.right, q1b.top)
drawing.rect('TM1', q2c.left, q2c.bottom, q2c.right + PIN_STUB, q2c.top)

# ground on Metal5
cap_m5_top = CAP_TOP + 0.6
y_g = CAP_TOP - CX_W / 2
drawing.rect('M5', q1e.left, y_g - GND_W / 2, q1e.right, q1e.top)         # Q1 emitter and tap down
drawing.rect('M5', q1e.left, y_g - GND_W / 2, cx_x0, y_g + GND_W / 2)     # into CX's bottom plate
drawing.rect('M5', ct_x0 - 0.6, y_g - GND_W / 2, cx_x0, ct_y0 - 0.6)      # CT bottom plate down
drawing.rect('M5', CX_W / 2, CAP_TOP - CB_W / 2 - GND_W / 2, cb_x0, CAP_TOP - CB_W / 2 + GND_W / 2)
drawing.rect('M5', t2.left, cap_m5_top - 1.0, t2.right, t2.top)           # Q2 tap into CB

# ground shield under the spiral, tied at both ends of its bottom bar to the Q1 and Q2 grounds
bar_top, shield_slots = shield(ind)
shield_tie(q1e.left, q1e.right, q1e.top, bar_top)
shield_tie(t2.left, t2.left + TIE_W, t2.top, bar_top)

# pin labels
drawing.label('TM1', 'IN', q1b.left - PIN_STUB / 2, q1b.center().y)
drawing.label('TM1', 'OUT', q2c.right + PIN_STUB / 2, q2c.center().y)
drawing.label('TM1', 'VB2', q2b.center().x, CAP_TOP - CB_W / 2)
drawing.label('M5', 'VSS', (CX_W / 2 + cb_x0) / 2, CAP_TOP - CB_W / 2)

drawing.write(out)
bounds = drawing.top.dbbox()
print(f'lna24_s1: {bounds.width():.2f} x {bounds.height():.2f} um, spiral {ind_box.width():.2f} x '
      f'{ind_box.height():.2f} um, shield of {shield_slots} slots -> {out}')
