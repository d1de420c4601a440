import os
import sys

# the drawing helpers in tools/layout, found from this script or from the project root
here = os.path.dirname(os.path.abspath(globals().get('__file__', '')))
sys.path[:0] = [os.path.join(here, '..', '..', 'tools', 'layout'), os.path.join(os.getcwd(), 'tools', 'layout')]
from drawing import PIN, Drawing

Q_NX = 2
TAP_W = 2.0
PAD_W = 4.0        # collector and base pads, as in lna24_s1
PAD_H = 5.0
WIRE_W = 2.0       # TopMetal1 path width
WIRE_GAP = 30.0    # pad edge to pad edge along each wire
PAD = 8.0          # B and C pads

out = globals().get('out', 'build/gds/ext_hbt.gds')

drawing = Drawing('ext_hbt')

# device centred on x = 0
npn = drawing.pcell('npn13G2', {'Nx': Q_NX})
tap = drawing.pcell('ptap1', {'w': f'{TAP_W}u', 'l': f'{TAP_W}u'})
m1pins = sorted(drawing.boxes(npn, 'M1', PIN), key=lambda b: b.bottom)
q_b, q_c = m1pins[0], m1pins[1]
q_e = drawing.boxes(npn, 'M2')[0]
qx, qy = -q_e.center().x, 0.0
drawing.place(npn, qx, qy)

# collector and base pads, Metal1 to TopMetal1
xc = qx + q_c.center().x
drawing.rect('M1', qx + q_c.left, qy + q_c.bottom, qx + q_c.right, qy + q_c.top + 0.5 + PAD_H)
collector = drawing.stack('M1', 'TM1', xc - PAD_W / 2, qy + q_c.top + 0.5, xc + PAD_W / 2, qy + q_c.top + 0.5 + PAD_H)
xb = qx + q_b.center().x
drawing.rect('M1', qx + q_b.left, qy + q_b.bottom - 2.5 - PAD_H, qx + q_b.right, qy + q_b.top)
base = drawing.stack('M1', 'TM1', xb - PAD_W / 2, qy + q_b.bottom - 2.5 - PAD_H, xb + PAD_W / 2, qy + q_b.bottom - 2.5)

# emitter pad beside the device, ptap1 under it
ye = qy + q_e.center().y
drawing.rect('M2', qx + q_e.left - 6.0, qy + q_e.bottom, qx + q_e.left, qy + q_e.top)
emitter = drawing.stack('M2', 'M5', qx + q_e.left - 6.0, ye - 2.0, qx + q_e.left - 2.0, ye + 2.0)
tap_x, tap_y = emitter.center().x - TAP_W / 2, emitter.center().y - TAP_W / 2
drawing.place(tap, tap_x, tap_y)
drawing.stack('M1', 'M2', tap_x + 0.1, tap_y + 0.1, tap_x + TAP_W - 0.1, tap_y + TAP_W - 0.1)
drawing.label('M2', 'VSS', emitter.center().x, emitter.center().y)

# base wire down and collector wire up, each from its pad centre to the far pad centre
yb = base.bottom - WIRE_GAP - PAD / 2
drawing.wire('TM1', [(xb, base.center().y), (xb, yb)], WIRE_W)
drawing.rect('TM1', xb - PAD / 2, yb - PAD / 2, xb + PAD / 2, yb + PAD / 2)
drawing.label('TM1', 'B', xb, yb)
yc = collector.top + WIRE_GAP + PAD / 2
drawing.wire('TM1', [(xc, collector.center().y), (xc, yc)], WIRE_W)
drawing.rect('TM1', xc - PAD / 2, yc - PAD / 2, xc + PAD / 2, yc + PAD / 2)
drawing.label('TM1', 'C', xc, yc)

drawing.write(out)
print(f'ext_hbt: {drawing.top.dbbox().width():.2f} x {drawing.top.dbbox().height():.2f} um -> {out}')
