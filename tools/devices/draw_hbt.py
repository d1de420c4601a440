import os
import sys

import pya

# sizes (um)
PAD_MIN_W = 5.0    # least pad width: the 4 um wire lands 0.5 um inside each side
PAD_H0 = 4.0       # pad height is PAD_H0 + le
PAD_GAP = 0.5      # base and collector strip to pad
RF_W = 4.0         # TopMetal1 path width
WIRE_GAP = 10.0    # pad edge to port pad edge along each wire
PORT = 8.0         # B and C port pads, square side
EMITTER_PAD = 4.0  # emitter pad, square side
TAP_W = 2.0        # ptap1 side

# kit range of each variant: Nx, le (um); npn13G2 has le fixed by the kit's DRC
VARIANTS = {
    'npn13G2': {'model': 'npn13G2', 'nx': (1, 10), 'le': (0.9, 0.9)},
    'npn13G2L': {'model': 'npn13G2l', 'nx': (1, 4), 'le': (1.0, 2.5)},
    'npn13G2V': {'model': 'npn13G2v', 'nx': (1, 8), 'le': (1.0, 5.0)},
}

L = {
    'M1': (8, 0), 'M2': (10, 0), 'M3': (30, 0), 'M4': (50, 0), 'M5': (67, 0), 'TM1': (126, 0),
    'V1': (19, 0), 'V2': (29, 0), 'V3': (49, 0), 'V4': (66, 0), 'TV1': (125, 0),
}
TEXT = {'M2': (10, 25), 'TM1': (126, 25)}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1']
# via above METALS[i]: (layer, size, space, margin inside the pad)
# Via1..Via4 arrays over 3 x 3 need 0.29 um space (V*.b1); 0.31 is used.
VIAS = [('V1', 0.19, 0.31, 0.10), ('V2', 0.19, 0.31, 0.10), ('V3', 0.19, 0.31, 0.10),
        ('V4', 0.19, 0.31, 0.10), ('TV1', 0.42, 0.42, 0.50)]

# parameters from -rd
variant = globals().get('variant', 'npn13G2')
if variant not in VARIANTS:
    sys.exit(f'draw_hbt: variant must be one of {", ".join(VARIANTS)}, not {variant}')
kind = VARIANTS[variant]
nx = int(globals().get('nx', '1'))
le = float(globals().get('le', str(kind['le'][0])))
if not kind['nx'][0] <= nx <= kind['nx'][1]:
    sys.exit(f'draw_hbt: {variant} takes Nx {kind["nx"][0]} to {kind["nx"][1]}, not {nx}')
if not kind['le'][0] - 1e-9 <= le <= kind['le'][1] + 1e-9:
    sys.exit(f'draw_hbt: {variant} takes le {kind["le"][0]:g} to {kind["le"][1]:g} um, not {le:g}')
size = f'nx{nx}' if variant == 'npn13G2' else f'nx{nx}_le{le:g}'.replace('.', 'p')
name = globals().get('cell', f'dev_{variant}_{size}')
out = globals().get('out', f'build/devices/{name}.gds')
spice = globals().get('spice', os.path.splitext(out)[0] + '.spice')

layout = pya.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell(name)


def snap(v):
    return round(v / 0.005) * 0.005


def box(x0, y0, x1, y1):
    return pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def rect(layer, x0, y0, x1, y1):
    shape = box(x0, y0, x1, y1)
    top.shapes(layout.layer(*L[layer])).insert(shape)
    return shape


# RF wires are flush-ended paths; the project's extractor reads them as resistors.
def wire(layer, points, width=RF_W):
    path = pya.DPath([pya.DPoint(snap(x), snap(y)) for x, y in points], width, 0, 0)
    top.shapes(layout.layer(*L[layer])).insert(path)
    return path


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def vias(i, x0, y0, x1, y1):
    via, side, space, margin = VIAS[i]
    pitch = side + space + 0.02
    count_x = max(1, int((x1 - x0 - 2 * margin - side) / pitch) + 1)
    count_y = max(1, int((y1 - y0 - 2 * margin - side) / pitch) + 1)
    sx = (x0 + x1) / 2 - ((count_x - 1) * pitch + side) / 2
    sy = (y0 + y1) / 2 - ((count_y - 1) * pitch + side) / 2
    for ix in range(count_x):
        for iy in range(count_y):
            vx, vy = snap(sx + ix * pitch), snap(sy + iy * pitch)
            rect(via, vx, vy, vx + side, vy + side)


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
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each_merged()]


# device, emitters centred on x = 0
params = {'Nx': nx} if variant == 'npn13G2' else {'Nx': nx, 'le': f'{le:g}u'}
npn = layout.create_cell(variant, 'SG13_dev', params)
if npn is None:
    sys.exit(f'draw_hbt: the SG13_dev library has no {variant} PCell (is KLAYOUT_PATH the kit\'s?)')
m1pins = sorted(boxes(npn, (8, 2)), key=lambda pin: pin.bottom)
emitters = boxes(npn, (10, 0))
if len(m1pins) != 2 or len(emitters) != 1:
    sys.exit(f'draw_hbt: {name}: the PCell drew {len(m1pins)} Metal1 pins and {len(emitters)} Metal2 emitter '
             'shapes, not 2 and 1')
q_b, q_c = m1pins                        # base strip below, collector strip above
q_e = emitters[0]
qx = -q_e.center().x
place(npn, qx, 0)
outline = npn.dbbox().moved(pya.DVector(snap(qx), 0))

# The npn13G2V PCell leaves 0.04 um of Metal1 past its last emitter Via1 at some le (3 um among
# them), under the 0.05 um endcap of V1.c1; such a strip is lengthened here over its whole width.
metal1 = pya.Region(npn.begin_shapes_rec(layout.layer(*L['M1']))).merged()
patched = 0
for via in boxes(npn, L['V1']):
    hit = metal1.interacting(pya.Region(via.to_itype(layout.dbu)))
    if hit.count() != 1:
        continue
    strip = hit.bbox().to_dtype(layout.dbu)
    ends = min(via.bottom - strip.bottom, strip.top - via.top)
    sides = min(via.left - strip.left, strip.right - via.right)
    if min(ends, sides) < 0.01 - 1e-6 or max(ends, sides) >= 0.05 - 1e-6:
        continue
    rect('M1', qx + strip.left, min(strip.bottom, via.bottom - 0.05), qx + strip.right, max(strip.top, via.top + 0.05))
    patched += 1

# base and collector pads over the whole strip, so that every finger is reached
pad_h = PAD_H0 + le
xb, xc = qx + q_b.center().x, qx + q_c.center().x
base_w = max(PAD_MIN_W, q_b.width())
collector_w = max(PAD_MIN_W, q_c.width())
y0 = q_c.top + PAD_GAP
rect('M1', qx + q_c.left, q_c.bottom, qx + q_c.right, y0)
collector = stack('M1', 'TM1', xc - collector_w / 2, y0, xc + collector_w / 2, y0 + pad_h)
y1 = q_b.bottom - PAD_GAP
rect('M1', qx + q_b.left, y1, qx + q_b.right, q_b.top)
base = stack('M1', 'TM1', xb - base_w / 2, y1 - pad_h, xb + base_w / 2, y1)

# emitters on Metal2 to a pad left of the device, the ptap1 under it
pad_right = min(qx + q_e.left - 2.0, outline.left)
ye = q_e.center().y
rect('M2', pad_right - EMITTER_PAD, q_e.bottom, qx + q_e.left, q_e.top)
emitter = stack('M2', 'M5', pad_right - EMITTER_PAD, ye - EMITTER_PAD / 2, pad_right, ye + EMITTER_PAD / 2)
tap = layout.create_cell('ptap1', 'SG13_dev', {'w': f'{TAP_W:g}u', 'l': f'{TAP_W:g}u'})
tap_x, tap_y = emitter.center().x - TAP_W / 2, emitter.center().y - TAP_W / 2
place(tap, tap_x, tap_y)
stack('M1', 'M2', tap_x + 0.1, tap_y + 0.1, tap_x + TAP_W - 0.1, tap_y + TAP_W - 0.1)
label('M2', 'VSS', emitter.center().x, emitter.center().y)

# base wire down and collector wire up, each from its pad centre to the port pad centre
yb = base.bottom - WIRE_GAP - PORT / 2
wire('TM1', [(xb, base.center().y), (xb, yb)])
rect('TM1', xb - PORT / 2, yb - PORT / 2, xb + PORT / 2, yb + PORT / 2)
label('TM1', 'B', xb, yb)
yc = collector.top + WIRE_GAP + PORT / 2
wire('TM1', [(xc, collector.center().y), (xc, yc)])
rect('TM1', xc - PORT / 2, yc - PORT / 2, xc + PORT / 2, yc + PORT / 2)
label('TM1', 'C', xc, yc)

os.makedirs(os.path.dirname(out) or '.', exist_ok=True)
layout.write(out)

# schematic in the form that signoff's LVS compares
sizes = f'Nx={nx}' if variant == 'npn13G2' else f'Nx={nx} El={le:g}'
with open(spice, 'w') as file:
    file.write(f'.subckt {name} B C VSS\n'
               f'XQ1 C B VSS VSS {kind["model"]} {sizes}\n'
               '.ends\n')

bounds = top.dbbox()
print(f'{name}: {variant} Nx {nx} le {le:g} um, pads {base_w:.2f} (B) and {collector_w:.2f} (C) x {pad_h:.2f} um, '
      f'{patched} Metal1 endcaps lengthened, {bounds.width():.2f} x {bounds.height():.2f} um -> {out}, {spice}')
