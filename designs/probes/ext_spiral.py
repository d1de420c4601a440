import pya

IND_W = 4.0
IND_S = 2.1
IND_D = 200.0
IND_NR = 2
WIRE_W = 4.0       # TopMetal1 and TopMetal2 path width
FEED_DROP = 40.0   # LA and LB wires, pin centre to pad centre
CT_DROP = 20.0     # LC wire, pin centre to pad centre
PAD = 8.0
TAP_W = 2.0

L = {'M1': (8, 0), 'TM1': (126, 0), 'TM2': (134, 0)}
TEXT = {'M1': (8, 25), 'TM1': (126, 25), 'TM2': (134, 25)}

out = globals().get('out', 'build/gds/ext_spiral.gds')

layout = pya.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('ext_spiral')
LIB = 'SG13_dev'


def snap(v):
    return round(v / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*L[layer])).insert(
        pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def wire(layer, points, width):
    path = pya.DPath([pya.DPoint(snap(x), snap(y)) for x, y in points], width, 0, 0)
    top.shapes(layout.layer(*L[layer])).insert(path)
    return path


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def pins(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return [p.bbox().to_dtype(layout.dbu) for p in region.each_merged()]


# spiral with its feeds pointing down at y = 0
ind = layout.create_cell('inductor3', LIB, {'w': f'{IND_W}u', 's': f'{IND_S}u', 'd': f'{IND_D}u',
                                            'nr_r': IND_NR})
top.insert(pya.DCellInstArray(ind.cell_index(), pya.DTrans(pya.DVector(0, 0))))
la, lb = sorted(pins(ind, (126, 2)), key=lambda b: b.left)
lc = pins(ind, (134, 2))[0]

# feed wires and pads
for name, pin, layer, drop in (('LA', la, 'TM1', FEED_DROP), ('LB', lb, 'TM1', FEED_DROP),
                               ('LC', lc, 'TM2', CT_DROP)):
    x, y = pin.center().x, pin.center().y
    wire(layer, [(x, y), (x, y - drop)], WIRE_W)
    rect(layer, x - PAD / 2, y - drop - PAD / 2, x + PAD / 2, y - drop + PAD / 2)
    label(layer, name, x, y - drop)

# substrate tap beside the feeds
tap = layout.create_cell('ptap1', LIB, {'w': f'{TAP_W}u', 'l': f'{TAP_W}u'})
tap_x, tap_y = 20.0, -20.0
top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(tap_x, tap_y))))
rect('M1', tap_x + 0.1, tap_y + 0.1, tap_x + TAP_W - 0.1, tap_y + TAP_W - 0.1)
label('M1', 'VSS', tap_x + TAP_W / 2, tap_y + TAP_W / 2)

layout.write(out)
print(f'ext_spiral: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um -> {out}')
