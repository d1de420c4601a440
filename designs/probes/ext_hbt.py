import pya

Q_NX = 2
TAP_W = 2.0
PAD_W = 4.0        # collector and base pads, as in lna24_s1
PAD_H = 5.0
WIRE_W = 2.0       # TopMetal1 path width
WIRE_GAP = 30.0    # pad edge to pad edge along each wire
PAD = 8.0          # B and C pads

L = {
    'M1': (8, 0), 'M2': (10, 0), 'M3': (30, 0), 'M4': (50, 0), 'M5': (67, 0),
    'TM1': (126, 0), 'TM2': (134, 0),
    'V1': (19, 0), 'V2': (29, 0), 'V3': (49, 0), 'V4': (66, 0), 'TV1': (125, 0), 'TV2': (133, 0),
}
TEXT = {'M2': (10, 25), 'TM1': (126, 25)}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1', 'TM2']
# via above METALS[i]: (layer, size, space, margin inside the pad)
VIAS = [('V1', 0.19, 0.31, 0.10), ('V2', 0.19, 0.31, 0.10), ('V3', 0.19, 0.31, 0.10),
        ('V4', 0.19, 0.31, 0.10), ('TV1', 0.42, 0.42, 0.50), ('TV2', 0.90, 1.06, 0.60)]

out = globals().get('out', 'build/gds/ext_hbt.gds')

layout = pya.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('ext_hbt')
LIB = 'SG13_dev'


def snap(v):
    return round(v / 0.005) * 0.005


def box(x0, y0, x1, y1):
    return pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def rect(layer, x0, y0, x1, y1):
    shape = box(x0, y0, x1, y1)
    top.shapes(layout.layer(*L[layer])).insert(shape)
    return shape


def wire(layer, points, width):
    path = pya.DPath([pya.DPoint(snap(x), snap(y)) for x, y in points], width, 0, 0)
    top.shapes(layout.layer(*L[layer])).insert(path)
    return path


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def vias(i, x0, y0, x1, y1):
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
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for i in range(i0, i1 + 1):
        rect(METALS[i], x0, y0, x1, y1)
    for i in range(i0, i1):
        vias(i, x0, y0, x1, y1)
    return box(x0, y0, x1, y1)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))


def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return [p.bbox().to_dtype(layout.dbu) for p in region.each_merged()]


# device centred on x = 0
npn = layout.create_cell('npn13G2', LIB, {'Nx': Q_NX})
tap = layout.create_cell('ptap1', LIB, {'w': f'{TAP_W}u', 'l': f'{TAP_W}u'})
m1pins = sorted(boxes(npn, (8, 2)), key=lambda b: b.bottom)
q_b, q_c = m1pins[0], m1pins[1]
q_e = boxes(npn, (10, 0))[0]
qx, qy = -q_e.center().x, 0.0
place(npn, qx, qy)

# collector and base pads, Metal1 to TopMetal1
xc = qx + q_c.center().x
rect('M1', qx + q_c.left, qy + q_c.bottom, qx + q_c.right, qy + q_c.top + 0.5 + PAD_H)
collector = stack('M1', 'TM1', xc - PAD_W / 2, qy + q_c.top + 0.5, xc + PAD_W / 2,
                  qy + q_c.top + 0.5 + PAD_H)
xb = qx + q_b.center().x
rect('M1', qx + q_b.left, qy + q_b.bottom - 2.5 - PAD_H, qx + q_b.right, qy + q_b.top)
base = stack('M1', 'TM1', xb - PAD_W / 2, qy + q_b.bottom - 2.5 - PAD_H, xb + PAD_W / 2,
             qy + q_b.bottom - 2.5)

# emitter pad beside the device, ptap1 under it
ye = qy + q_e.center().y
rect('M2', qx + q_e.left - 6.0, qy + q_e.bottom, qx + q_e.left, qy + q_e.top)
emitter = stack('M2', 'M5', qx + q_e.left - 6.0, ye - 2.0, qx + q_e.left - 2.0, ye + 2.0)
tap_x, tap_y = emitter.center().x - TAP_W / 2, emitter.center().y - TAP_W / 2
place(tap, tap_x, tap_y)
stack('M1', 'M2', tap_x + 0.1, tap_y + 0.1, tap_x + TAP_W - 0.1, tap_y + TAP_W - 0.1)
label('M2', 'VSS', emitter.center().x, emitter.center().y)

# base wire down and collector wire up, each from its pad centre to the far pad centre
yb = base.bottom - WIRE_GAP - PAD / 2
wire('TM1', [(xb, base.center().y), (xb, yb)], WIRE_W)
rect('TM1', xb - PAD / 2, yb - PAD / 2, xb + PAD / 2, yb + PAD / 2)
label('TM1', 'B', xb, yb)
yc = collector.top + WIRE_GAP + PAD / 2
wire('TM1', [(xc, collector.center().y), (xc, yc)], WIRE_W)
rect('TM1', xc - PAD / 2, yc - PAD / 2, xc + PAD / 2, yc + PAD / 2)
label('TM1', 'C', xc, yc)

layout.write(out)
print(f'ext_hbt: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um -> {out}')
