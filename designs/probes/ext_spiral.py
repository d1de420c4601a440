import os
import sys

# the drawing helpers in tools/layout, found from this script or from the project root
here = os.path.dirname(os.path.abspath(globals().get('__file__', '')))
sys.path[:0] = [os.path.join(here, '..', '..', 'tools', 'layout'), os.path.join(os.getcwd(), 'tools', 'layout')]
from drawing import PIN, Drawing

IND_W = 4.0
IND_S = 2.1
IND_D = 200.0
IND_NR = 2
WIRE_W = 4.0       # TopMetal1 and TopMetal2 path width
FEED_DROP = 40.0   # LA and LB wires, pin centre to pad centre
CT_DROP = 20.0     # LC wire, pin centre to pad centre
PAD = 8.0
TAP_W = 2.0

out = globals().get('out', 'build/gds/ext_spiral.gds')

drawing = Drawing('ext_spiral')

# spiral with its feeds pointing down at y = 0
ind = drawing.pcell('inductor3', {'w': f'{IND_W}u', 's': f'{IND_S}u', 'd': f'{IND_D}u', 'nr_r': IND_NR})
drawing.place(ind, 0, 0)
la, lb = sorted(drawing.boxes(ind, 'TM1', PIN), key=lambda b: b.left)
lc = drawing.boxes(ind, 'TM2', PIN)[0]

# feed wires and pads
for name, pin, layer, drop in (('LA', la, 'TM1', FEED_DROP), ('LB', lb, 'TM1', FEED_DROP),
                               ('LC', lc, 'TM2', CT_DROP)):
    x, y = pin.center().x, pin.center().y
    drawing.wire(layer, [(x, y), (x, y - drop)], WIRE_W)
    drawing.rect(layer, x - PAD / 2, y - drop - PAD / 2, x + PAD / 2, y - drop + PAD / 2)
    drawing.label(layer, name, x, y - drop)

# substrate tap beside the feeds
tap = drawing.pcell('ptap1', {'w': f'{TAP_W}u', 'l': f'{TAP_W}u'})
tap_x, tap_y = 20.0, -20.0
drawing.place(tap, tap_x, tap_y)
drawing.rect('M1', tap_x + 0.1, tap_y + 0.1, tap_x + TAP_W - 0.1, tap_y + TAP_W - 0.1)
drawing.label('M1', 'VSS', tap_x + TAP_W / 2, tap_y + TAP_W / 2)

drawing.write(out)
print(f'ext_spiral: {drawing.top.dbbox().width():.2f} x {drawing.top.dbbox().height():.2f} um -> {out}')
