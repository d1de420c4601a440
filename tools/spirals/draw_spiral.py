import os
import sys

import pya

# the drawing helpers in tools/layout, found from this script or from the project root
here = os.path.dirname(os.path.abspath(globals().get('__file__', '')))
sys.path[:0] = [os.path.join(here, '..', 'layout'), os.path.join(os.getcwd(), 'tools', 'layout')]
from drawing import PIN, Drawing, fail

TAP_W = 2.0        # ptap1 side
TAP_GAP = 10.0     # ptap1 to the spiral's outline
PINS = {'inductor2': ['LA', 'LB'], 'inductor3': ['LA', 'LC', 'LB']}

# parameters from -rd
kind = globals().get('kind', 'inductor3')
if kind not in PINS:
    fail(f'draw_spiral: kind must be inductor2 or inductor3, not {kind}')
w = float(globals().get('w', '4'))
s = float(globals().get('s', '2.1'))
d = float(globals().get('d', '200'))
nr_r = int(globals().get('nr_r', '2'))
name = globals().get('cell', f'{kind}_w{w:g}_s{s:g}_d{d:g}_n{nr_r}'.replace('.', 'p'))
out = globals().get('out', f'build/spirals/{name}.gds')
spice = globals().get('spice', os.path.splitext(out)[0] + '.spice')

# no snapping: the labels sit at the PCell's pin centres and the tie follows its outline
drawing = Drawing(name, grid=None)

# spiral at the origin
spiral = drawing.pcell(kind, {'w': f'{w:g}u', 's': f'{s:g}u', 'd': f'{d:g}u', 'nr_r': nr_r})
if spiral is None:
    fail(f'draw_spiral: the SG13_dev library has no {kind} PCell (is KLAYOUT_PATH the kit\'s?)')
drawing.place(spiral, 0, 0)

# the PCell raises a d under its least one silently (its TEXT note keeps the d asked for):
# a copy 500 um wider must be exactly 500 um wider
wider = drawing.pcell(kind, {'w': f'{w:g}u', 's': f'{s:g}u', 'd': f'{d + 500:g}u', 'nr_r': nr_r})
raised = d + 500 - (wider.dbbox().width() - spiral.dbbox().width())
drawing.layout.delete_cell(wider.cell_index())
if raised > d + 0.002:
    print(f'draw_spiral: {name}: the PCell draws d {raised:.3f} um, not {d:g} um, for w {w:g}, s {s:g}, '
          f'nr_r {nr_r}; not drawn')
    sys.exit(3)

# pin labels over the PCell's pin shapes
pins = sorted([(box, layer) for layer in ('TM1', 'TM2') for box in drawing.boxes(spiral, layer, PIN)],
              key=lambda pin: pin[0].center().x)
if len(pins) != len(PINS[kind]):
    fail(f'draw_spiral: {name}: the PCell drew {len(pins)} pin shapes, not {len(PINS[kind])}')
for text, (box, layer) in zip(PINS[kind], pins):
    drawing.label(layer, text, box.center().x, box.center().y)

# substrate tie left of the spiral
outline = spiral.dbbox()
tap = drawing.pcell('ptap1', {'w': f'{TAP_W:g}u', 'l': f'{TAP_W:g}u'})
tap_x = outline.left - TAP_GAP - TAP_W
drawing.place(tap, tap_x, 0)
tie = drawing.boxes(tap, 'M1')[0].center() + pya.DVector(tap_x, 0)
drawing.label('M1', 'VSS', tie.x, tie.y)

drawing.write(out)

# schematic in the kit symbols' terminal order
terminals = ' '.join(PINS[kind] + ['VSS'])
with open(spice, 'w') as file:
    file.write(f'.subckt {name} {terminals}\n'
               f'XT1 {terminals} {kind} w={w:g}e-6 s={s:g}e-6 d={d:g}e-6 nr_r={nr_r}\n'
               '.ends\n')

size = drawing.top.dbbox()
print(f'{name}: {kind} w {w:g} s {s:g} d {d:g} nr_r {nr_r}, {size.width():.2f} x {size.height():.2f} um -> {out}, {spice}')
