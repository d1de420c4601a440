import os
import re
import sys

import pya

TAP_W = 2.0        # ptap1 side
TAP_GAP = 10.0     # ptap1 to the spiral's outline
TEXT = {126: (126, 25), 134: (134, 25), 8: (8, 25)}
PINS = {'inductor2': ['LA', 'LB'], 'inductor3': ['LA', 'LC', 'LB']}

# parameters from -rd
kind = globals().get('kind', 'inductor3')
if kind not in PINS:
    sys.exit(f'draw_spiral: kind must be inductor2 or inductor3, not {kind}')
w = float(globals().get('w', '4'))
s = float(globals().get('s', '2.1'))
d = float(globals().get('d', '200'))
nr_r = int(globals().get('nr_r', '2'))
name = globals().get('cell', f'{kind}_w{w:g}_s{s:g}_d{d:g}_n{nr_r}'.replace('.', 'p'))
out = globals().get('out', f'build/spirals/{name}.gds')
spice = globals().get('spice', os.path.splitext(out)[0] + '.spice')

layout = pya.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell(name)


def boxes(cell, layer, datatype):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(layer, datatype)))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each_merged()]


def label(layer, text, point):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(text, pya.DTrans(pya.DVector(point.x, point.y))))


# spiral at the origin
spiral = layout.create_cell(kind, 'SG13_dev', {'w': f'{w:g}u', 's': f'{s:g}u', 'd': f'{d:g}u', 'nr_r': nr_r})
if spiral is None:
    sys.exit(f'draw_spiral: the SG13_dev library has no {kind} PCell (is KLAYOUT_PATH the kit\'s?)')
top.insert(pya.DCellInstArray(spiral.cell_index(), pya.DTrans(pya.DVector(0, 0))))

# the PCell raises a d under its least one silently (its TEXT note keeps the d asked for):
# a copy 500 um wider must be exactly 500 um wider
wider = layout.create_cell(kind, 'SG13_dev', {'w': f'{w:g}u', 's': f'{s:g}u', 'd': f'{d + 500:g}u', 'nr_r': nr_r})
raised = d + 500 - (wider.dbbox().width() - spiral.dbbox().width())
layout.delete_cell(wider.cell_index())
if raised > d + 0.002:
    print(f'draw_spiral: {name}: the PCell draws d {raised:.3f} um, not {d:g} um, for w {w:g}, s {s:g}, '
          f'nr_r {nr_r}; not drawn')
    sys.exit(3)

# pin labels over the PCell's pin shapes
pins = sorted([(box, layer) for layer in (126, 134) for box in boxes(spiral, layer, 2)], key=lambda pin: pin[0].center().x)
if len(pins) != len(PINS[kind]):
    sys.exit(f'draw_spiral: {name}: the PCell drew {len(pins)} pin shapes, not {len(PINS[kind])}')
for text, (box, layer) in zip(PINS[kind], pins):
    label(layer, text, box.center())

# substrate tie left of the spiral
outline = spiral.dbbox()
tap = layout.create_cell('ptap1', 'SG13_dev', {'w': f'{TAP_W:g}u', 'l': f'{TAP_W:g}u'})
tap_x = outline.left - TAP_GAP - TAP_W
top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(tap_x, 0))))
label(8, 'VSS', boxes(tap, 8, 0)[0].center() + pya.DVector(tap_x, 0))

os.makedirs(os.path.dirname(out) or '.', exist_ok=True)
layout.write(out)

# schematic in the kit symbols' terminal order
terminals = ' '.join(PINS[kind] + ['VSS'])
with open(spice, 'w') as file:
    file.write(f'.subckt {name} {terminals}\n'
               f'XT1 {terminals} {kind} w={w:g}e-6 s={s:g}e-6 d={d:g}e-6 nr_r={nr_r}\n'
               '.ends\n')

size = top.dbbox()
print(f'{name}: {kind} w {w:g} s {s:g} d {d:g} nr_r {nr_r}, {size.width():.2f} x {size.height():.2f} um -> {out}, {spice}')
