# lna24_s1 -- stage 1 of the 24 GHz LNA: transformer-coupled HBT cascode (IHP SG13G2).
#
#   XQ1 C1 IN VSS VSS npn13G2 Nx=2        common emitter
#   XQ2 OUT VB2 X VSS npn13G2 Nx=2        common base
#   XT1 C1 LC X VSS inductor3 (LA=C1, LC=centre tap, LB=X)
#   XCX LC VSS cap_cmim                   centre-tap bypass
#   XCB VB2 VSS cap_cmim                  cascode base bypass
#   XCT C1 VSS cap_cmim                   collector tuning cap
#
# Run:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -rd out=build/gds/lna24_s1.gds -r designs/lna24/layout/lna24_s1.py
#
# Floor plan: the spiral sits on top with its three feeds (LA, LC, LB) pointing
# down at y = 0; Q1 (left), the bypass cap CX (centre) and Q2 with CB (right) sit
# in a band under the spiral.  Feeds and RF wiring are on TopMetal1/TopMetal2,
# ground (VSS) is the Metal5 bottom plate of the two MIMs, joined to the
# emitter of Q1 and to a ptap1 next to each HBT.
import pya

# ---------------------------------------------------------------- sizes (um)
IND_W = 4.0        # spiral trace width
IND_S = 2.1        # spiral trace space
IND_D = 200.0      # spiral inner diameter (flat to flat, inside the inner turn)
IND_NR = 2         # turns
Q_NX = 2           # emitters per HBT (npn13G2 Nx)
CX_W = 36.5        # centre-tap bypass MIM, square side
CB_W = 26.0        # cascode base bypass MIM, square side
CT_W = 6.3         # Q1 collector tuning MIM, square side
TAP_W = 2.0        # ptap1 side

# ---------------------------------------------------------------- placement (um)
Q_DX = 35.0        # HBT centres at x = -Q_DX (Q1) and +Q_DX (Q2)
Q_Y = -20.0        # HBT centre row, below the spiral feeds
CAP_TOP = -30.0    # top edge of both MIMs
CAP_GAP = 3.0      # MIM to MIM space
RF_W = 4.0         # TopMetal1 / TopMetal2 RF wire width
PIN_STUB = 8.0     # length of the IN / OUT TopMetal1 stubs beyond the pads
GND_W = 4.0        # Metal5 ground strap width

# ---------------------------------------------------------------- kit layers
L = {
    'Activ': (1, 0), 'M1': (8, 0), 'M2': (10, 0), 'M3': (30, 0), 'M4': (50, 0),
    'M5': (67, 0), 'TM1': (126, 0), 'TM2': (134, 0),
    'V1': (19, 0), 'V2': (29, 0), 'V3': (49, 0), 'V4': (66, 0),
    'TV1': (125, 0), 'TV2': (133, 0),
}
TEXT = {'M1': (8, 25), 'M2': (10, 25), 'M5': (67, 25), 'TM1': (126, 25), 'TM2': (134, 25)}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1', 'TM2']
# via between METALS[i] and METALS[i+1]: (layer, size, space, margin inside the pad)
# (Via1..Via4 arrays over 3 x 3 need 0.29 um space, V*.b1; 0.31 used)
VIAS = [('V1', 0.19, 0.31, 0.10), ('V2', 0.19, 0.31, 0.10), ('V3', 0.19, 0.31, 0.10),
        ('V4', 0.19, 0.31, 0.10), ('TV1', 0.42, 0.42, 0.50), ('TV2', 0.90, 1.06, 0.60)]

out = globals().get('out', 'build/gds/lna24_s1.gds')

ly = pya.Layout()
ly.technology_name = 'sg13g2'
ly.dbu = 0.001
top = ly.create_cell('lna24_s1')
LIB = 'SG13_dev'


def snap(v):
    return round(v / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    top.shapes(ly.layer(*L[layer])).insert(
        pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def label(layer, text, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


def vias(i, x0, y0, x1, y1):
    """An array of the via above METALS[i], centred in the box, kept `margin` inside it."""
    name, size, space, margin = VIAS[i]
    pitch = size + space + 0.02
    nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch) + 1)
    sx = (x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2
    sy = (y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2
    for ix in range(nx):
        for iy in range(ny):
            vx, vy = snap(sx + ix * pitch), snap(sy + iy * pitch)
            rect(name, vx, vy, vx + size, vy + size)


def stack(lo, hi, x0, y0, x1, y1):
    """A pad on every metal from lo to hi with via arrays between them."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for i in range(i0, i1 + 1):
        rect(METALS[i], x0, y0, x1, y1)
    for i in range(i0, i1):
        vias(i, x0, y0, x1, y1)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def boxes(cell, layer):
    r = pya.Region(cell.begin_shapes_rec(ly.layer(*layer)))
    return [p.bbox().to_dtype(ly.dbu) for p in r.each_merged()]


# ---------------------------------------------------------------- devices
ind = ly.create_cell('inductor3', LIB, {'w': f'{IND_W}u', 's': f'{IND_S}u', 'd': f'{IND_D}u',
                                        'nr_r': IND_NR})
npn = ly.create_cell('npn13G2', LIB, {'Nx': Q_NX})
cx = ly.create_cell('cmim', LIB, {'w': f'{CX_W}u', 'l': f'{CX_W}u'})
cb = ly.create_cell('cmim', LIB, {'w': f'{CB_W}u', 'l': f'{CB_W}u'})
ct = ly.create_cell('cmim', LIB, {'w': f'{CT_W}u', 'l': f'{CT_W}u'})
tap = ly.create_cell('ptap1', LIB, {'w': f'{TAP_W}u', 'l': f'{TAP_W}u'})

# spiral at the origin; its feeds are the pin boxes at y = -1..1
place(ind, 0, 0)
ind_box = ind.dbbox()
la, lb = sorted(boxes(ind, (126, 2)), key=lambda b: b.left)   # TopMetal1 feeds
lc = boxes(ind, (134, 2))[0]                                  # TopMetal2 centre tap

# HBT terminals, relative to the PCell origin
m1pins = sorted(boxes(npn, (8, 2)), key=lambda b: b.bottom)
q_b, q_c = m1pins[0], m1pins[1]          # base strip below, collector strip above
q_e = boxes(npn, (10, 0))[0]             # emitters joined on Metal2
q_mid = q_e.center().x                   # device centre line
q1x, q2x = -Q_DX - q_mid, Q_DX - q_mid   # PCell origins
qy = Q_Y
place(npn, q1x, qy)
place(npn, q2x, qy)

# MIMs under the spiral, CX centred, CB under Q2 (its top plate is TopMetal1, bottom Metal5)
cx_x0 = -CX_W / 2
place(cx, cx_x0, CAP_TOP - CX_W)
cb_x0 = max(Q_DX - CB_W / 2, CX_W / 2 + CAP_GAP)
place(cb, cb_x0, CAP_TOP - CB_W)

# ---------------------------------------------------------------- HBT pads
def collector_pad(qx):
    """M1 from the collector strip up to a Metal1..TopMetal1 pad; returns the pad box."""
    x0, x1 = qx + q_c.left, qx + q_c.right
    y0, y1 = qy + q_c.top + 2.5, qy + q_c.top + 5.5
    rect('M1', x0, qy + q_c.bottom, x1, y1)
    stack('M1', 'TM1', x0, y0, x1, y1)
    return pya.DBox(x0, y0, x1, y1)


def base_pad(qx):
    x0, x1 = qx + q_b.left, qx + q_b.right
    y0, y1 = qy + q_b.bottom - 5.5, qy + q_b.bottom - 2.5
    rect('M1', x0, y0, x1, qy + q_b.top)
    stack('M1', 'TM1', x0, y0, x1, y1)
    return pya.DBox(x0, y0, x1, y1)


def emitter_pad(qx, hi):
    """Metal2 emitters stretched left to a Metal2..hi pad 2..6 um beside the device."""
    x0, x1 = qx + q_e.left - 6.0, qx + q_e.left - 2.0
    yc = qy + q_e.center().y
    rect('M2', x0, qy + q_e.bottom, qx + q_e.left, qy + q_e.top)
    stack('M2', hi, x0, yc - 2.0, x1, yc + 2.0)
    return pya.DBox(x0, yc - 2.0, x1, yc + 2.0)


def tap_at(x, y, hi='M5'):
    """A ptap1 whose corner is at (x, y), stacked Metal1..hi; returns the pad box."""
    place(tap, x, y)
    stack('M1', hi, x + 0.1, y + 0.1, x + TAP_W - 0.1, y + TAP_W - 0.1)
    return pya.DBox(x + 0.1, y + 0.1, x + TAP_W - 0.1, y + TAP_W - 0.1)


# Q1: collector -> LA, base -> IN, emitter -> VSS with a ptap1 under the emitter pad
q1c = collector_pad(q1x)
q1b = base_pad(q1x)
q1e = emitter_pad(q1x, 'M5')
t1 = tap_at(q1e.center().x - TAP_W / 2, q1e.center().y - TAP_W / 2, 'M2')  # M2 is the emitter pad's
# Q2: collector -> OUT, base -> VB2 (CB), emitter -> LB
q2c = collector_pad(q2x)
q2b = base_pad(q2x)
q2e = emitter_pad(q2x, 'TM1')
t2 = tap_at(q2x + npn.dbbox().right + 1.5, qy - TAP_W / 2)

# ---------------------------------------------------------------- RF wiring
h = RF_W / 2
# LA (TopMetal1) down, left, and down onto Q1's collector pad
y_la = la.bottom - 6.0 - h
rect('TM1', la.left, la.bottom, la.right, y_la - h)
rect('TM1', q1c.center().x - h, y_la - h, la.right, y_la + h)
rect('TM1', q1c.center().x - h, y_la - h, q1c.center().x + h, q1c.bottom)
# LB (TopMetal1) down to the emitter row of Q2, right onto its emitter pad
y_lb = q2e.center().y
rect('TM1', lb.left, lb.bottom, lb.right, y_lb - h)
rect('TM1', lb.left, y_lb - h, q2e.right, y_lb + h)
# LC (TopMetal2) down onto a TopMetal1 tab of CX's top plate
tab = pya.DBox(-3.0, CAP_TOP - 1.0, 3.0, CAP_TOP + 5.0)
rect('TM2', lc.left, lc.bottom, lc.right, tab.top)
stack('TM1', 'TM2', tab.left, tab.bottom, tab.right, tab.top)
# Q2 base pad down onto CB's top plate (VB2)
rect('TM1', q2b.left, CAP_TOP - 1.0, q2b.right, q2b.top)
# CT hangs under the LA wire (its top plate joins it), left of CX
ct_x0 = cx_x0 - 1.2 - CT_W
ct_y0 = y_la - CT_W
place(ct, ct_x0, ct_y0)
# IN and OUT stubs on TopMetal1
rect('TM1', q1b.left - PIN_STUB, q1b.bottom, q1b.right, q1b.top)
rect('TM1', q2c.left, q2c.bottom, q2c.right + PIN_STUB, q2c.top)

# ---------------------------------------------------------------- ground (Metal5)
cap_m5_top = CAP_TOP + 0.6
# Q1 emitter/tap pad down to a strap into CX's bottom plate
y_g = CAP_TOP - CX_W / 2
rect('M5', q1e.left, y_g - GND_W / 2, q1e.right, q1e.top)
rect('M5', q1e.left, y_g - GND_W / 2, cx_x0, y_g + GND_W / 2)
# CT bottom plate down into CX's bottom plate
rect('M5', ct_x0 - 0.6, y_g - GND_W / 2, cx_x0, ct_y0 - 0.6)
# CX bottom plate to CB bottom plate
rect('M5', CX_W / 2, CAP_TOP - CB_W / 2 - GND_W / 2, cb_x0, CAP_TOP - CB_W / 2 + GND_W / 2)
# Q2 tap down into CB's bottom plate
rect('M5', t2.left, cap_m5_top - 1.0, t2.right, t2.top)

# ---------------------------------------------------------------- pin labels
label('TM1', 'IN', q1b.left - PIN_STUB / 2, q1b.center().y)
label('TM1', 'OUT', q2c.right + PIN_STUB / 2, q2c.center().y)
label('TM1', 'VB2', q2b.center().x, CAP_TOP - CB_W / 2)
label('M5', 'VSS', (CX_W / 2 + cb_x0) / 2, CAP_TOP - CB_W / 2)

ly.write(out)
bb = top.dbbox()
print(f'lna24_s1: {bb.width():.2f} x {bb.height():.2f} um, spiral {ind_box.width():.2f} x '
      f'{ind_box.height():.2f} um -> {out}')
