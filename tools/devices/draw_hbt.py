import os
import sys

import pya

# the drawing helpers in tools/layout, found from this script or from the project root
here = os.path.dirname(os.path.abspath(globals().get('__file__', '')))
sys.path[:0] = [os.path.join(here, '..', 'layout'), os.path.join(os.getcwd(), 'tools', 'layout')]
from drawing import PIN, Drawing, fail, snap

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

# parameters from -rd
variant = globals().get('variant', 'npn13G2')
if variant not in VARIANTS:
    fail(f'draw_hbt: variant must be one of {", ".join(VARIANTS)}, not {variant}')
kind = VARIANTS[variant]
nx = int(globals().get('nx', '1'))
le = float(globals().get('le', str(kind['le'][0])))
if not kind['nx'][0] <= nx <= kind['nx'][1]:
    fail(f'draw_hbt: {variant} takes Nx {kind["nx"][0]} to {kind["nx"][1]}, not {nx}')
if not kind['le'][0] - 1e-9 <= le <= kind['le'][1] + 1e-9:
    fail(f'draw_hbt: {variant} takes le {kind["le"][0]:g} to {kind["le"][1]:g} um, not {le:g}')
size = f'nx{nx}' if variant == 'npn13G2' else f'nx{nx}_le{le:g}'.replace('.', 'p')
name = globals().get('cell', f'dev_{variant}_{size}')
out = globals().get('out', f'build/devices/{name}.gds')
spice = globals().get('spice', os.path.splitext(out)[0] + '.spice')

drawing = Drawing(name)

# device, emitters centred on x = 0
params = {'Nx': nx} if variant == 'npn13G2' else {'Nx': nx, 'le': f'{le:g}u'}
npn = drawing.pcell(variant, params)
if npn is None:
    fail(f'draw_hbt: the SG13_dev library has no {variant} PCell (is KLAYOUT_PATH the kit\'s?)')
m1pins = sorted(drawing.boxes(npn, 'M1', PIN), key=lambda pin: pin.bottom)
emitters = drawing.boxes(npn, 'M2')
if len(m1pins) != 2 or len(emitters) != 1:
    fail(f'draw_hbt: {name}: the PCell drew {len(m1pins)} Metal1 pins and {len(emitters)} Metal2 emitter '
             'shapes, not 2 and 1')
q_b, q_c = m1pins                        # base strip below, collector strip above
q_e = emitters[0]
qx = -q_e.center().x
drawing.place(npn, qx, 0)
outline = npn.dbbox().moved(pya.DVector(snap(qx), 0))

# The npn13G2V PCell leaves 0.04 um of Metal1 past its last emitter Via1 at some le (3 um among
# them), under the 0.05 um endcap of V1.c1; such a strip is lengthened here over its whole width.
metal1 = pya.Region(npn.begin_shapes_rec(drawing.layer('M1'))).merged()
patched = 0
for via in drawing.boxes(npn, 'V1'):
    hit = metal1.interacting(pya.Region(via.to_itype(drawing.layout.dbu)))
    if hit.count() != 1:
        continue
    strip = hit.bbox().to_dtype(drawing.layout.dbu)
    ends = min(via.bottom - strip.bottom, strip.top - via.top)
    sides = min(via.left - strip.left, strip.right - via.right)
    if min(ends, sides) < 0.01 - 1e-6 or max(ends, sides) >= 0.05 - 1e-6:
        continue
    drawing.rect('M1', qx + strip.left, min(strip.bottom, via.bottom - 0.05), qx + strip.right,
                 max(strip.top, via.top + 0.05))
    patched += 1

# base and collector pads over the whole strip, so that every finger is reached
pad_h = PAD_H0 + le
xb, xc = qx + q_b.center().x, qx + q_c.center().x
base_w = max(PAD_MIN_W, q_b.width())
collector_w = max(PAD_MIN_W, q_c.width())
y0 = q_c.top + PAD_GAP
drawing.rect('M1', qx + q_c.left, q_c.bottom, qx + q_c.right, y0)
collector = drawing.stack('M1', 'TM1', xc - collector_w / 2, y0, xc + collector_w / 2, y0 + pad_h)
y1 = q_b.bottom - PAD_GAP
drawing.rect('M1', qx + q_b.left, y1, qx + q_b.right, q_b.top)
base = drawing.stack('M1', 'TM1', xb - base_w / 2, y1 - pad_h, xb + base_w / 2, y1)

# emitters on Metal2 to a pad left of the device, the ptap1 under it
pad_right = min(qx + q_e.left - 2.0, outline.left)
ye = q_e.center().y
drawing.rect('M2', pad_right - EMITTER_PAD, q_e.bottom, qx + q_e.left, q_e.top)
emitter = drawing.stack('M2', 'M5', pad_right - EMITTER_PAD, ye - EMITTER_PAD / 2, pad_right,
                        ye + EMITTER_PAD / 2)
tap = drawing.pcell('ptap1', {'w': f'{TAP_W:g}u', 'l': f'{TAP_W:g}u'})
tap_x, tap_y = emitter.center().x - TAP_W / 2, emitter.center().y - TAP_W / 2
drawing.place(tap, tap_x, tap_y)
drawing.stack('M1', 'M2', tap_x + 0.1, tap_y + 0.1, tap_x + TAP_W - 0.1, tap_y + TAP_W - 0.1)
drawing.label('M2', 'VSS', emitter.center().x, emitter.center().y)

# base wire down and collector wire up, each from its pad centre to the port pad centre
yb = base.bottom - WIRE_GAP - PORT / 2
drawing.wire('TM1', [(xb, base.center().y), (xb, yb)], RF_W)
drawing.rect('TM1', xb - PORT / 2, yb - PORT / 2, xb + PORT / 2, yb + PORT / 2)
drawing.label('TM1', 'B', xb, yb)
yc = collector.top + WIRE_GAP + PORT / 2
drawing.wire('TM1', [(xc, collector.center().y), (xc, yc)], RF_W)
drawing.rect('TM1', xc - PORT / 2, yc - PORT / 2, xc + PORT / 2, yc + PORT / 2)
drawing.label('TM1', 'C', xc, yc)

drawing.write(out)

# schematic in the form that signoff's LVS compares
sizes = f'Nx={nx}' if variant == 'npn13G2' else f'Nx={nx} El={le:g}'
with open(spice, 'w') as file:
    file.write(f'.subckt {name} B C VSS\n'
               f'XQ1 C B VSS VSS {kind["model"]} {sizes}\n'
               '.ends\n')

bounds = drawing.top.dbbox()
print(f'{name}: {variant} Nx {nx} le {le:g} um, pads {base_w:.2f} (B) and {collector_w:.2f} (C) x {pad_h:.2f} um, '
      f'{patched} Metal1 endcaps lengthened, {bounds.width():.2f} x {bounds.height():.2f} um -> {out}, {spice}')
