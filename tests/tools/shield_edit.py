import os
import sys

import klayout.db as db

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, '..', '..', 'tools', 'shield'))
import check_shield  # noqa: E402

METAL1 = (8, 0)
MARKER = (27, 0)
WINDING = ((126, 0), (134, 0))

# the first spiral of one kind is edited: inductor3 unless --kind=KIND comes first
arguments = sys.argv[1:]
kind = 'inductor3'
if arguments and arguments[0].startswith('--kind='):
    kind = arguments.pop(0).split('=', 1)[1]
source, cell_name, target, operation = arguments[:4]
values = arguments[4:]
layout = db.Layout()
layout.read(source)
cell = layout.cell(cell_name)
if cell is None:
    sys.exit(f'no cell {cell_name} in {source}')
dbu = layout.dbu


def um(value):
    return round(float(value) / dbu)


def region(gds):
    return db.Region(cell.begin_shapes_rec(layout.layer(*gds))).merged()


spirals = [instance for instance in cell.each_inst() if instance.cell.basic_name() == kind]
if not spirals:
    sys.exit(f'no {kind} in {cell_name}')
marker = db.Region(spirals[0].cell.begin_shapes_rec(layout.layer(*MARKER))).transformed(spirals[0].cplx_trans)
outline = check_shield.footprint((region(WINDING[0]) + region(WINDING[1])) & marker, dbu)
centre = outline.bbox().center()
half = outline.bbox().width() // 2
shapes = cell.shapes(layout.layer(*METAL1))
drawn = db.Region(shapes).merged()


def covered(metal):
    return check_shield.coverage(metal & marker, outline)


# every shield edge pulled back by the least step that takes the coverage below the target, or by the
# step before it
def thin(goal, side):
    def thinned(step):
        return (drawn - marker) + (drawn.sized(-step) & marker)

    low, high = 0, 1
    while covered(thinned(high)) >= goal:
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        if covered(thinned(middle)) >= goal:
            low = middle
        else:
            high = middle
    step = high if side == 'below' else low
    print(f'thinned by {step * dbu:.3f} um: coverage {covered(thinned(step)):.5f}')
    return thinned(step)


# the first slot of the bottom group right of a fifth of the outline, widened over half its length
def widen(width):
    y, start = centre.y - half * 6 // 10, centre.x + half // 5
    line = db.Region(db.Box(start, y, centre.x + half, y + 1))
    slots = sorted((piece for piece in ((outline - drawn) & line).each() if piece.bbox().left > start),
                   key=lambda piece: piece.bbox().left)
    if not slots:
        sys.exit('no slot found in the bottom group')
    left, right = slots[0].bbox().left, slots[0].bbox().right
    print(f'slot at x {left * dbu:.3f} to {right * dbu:.3f} um widened to {width * dbu:.3f} um')
    cut = db.Box(right, centre.y - half * 9 // 10, left + width, centre.y - half * 4 // 10)
    return drawn - db.Region(cut)


# the bottom group's strips turned along the current: stripes parallel to the bottom side
def along():
    reach = half * 9 // 10
    triangle = db.Region(db.Polygon([db.Point(centre.x, centre.y - um(1)),
                                     db.Point(centre.x + reach, centre.y - um(1) - reach),
                                     db.Point(centre.x - reach, centre.y - um(1) - reach)]))
    stripes = db.Region()
    for y in range(centre.y - um(1) - reach, centre.y, um(4)):
        stripes.insert(db.Box(centre.x - reach, y, centre.x + reach, y + um(3)))
    return (drawn - triangle) + (stripes & triangle)


# a Metal1 band over the shield's outer edge, closing its open corner
def ring():
    shield = drawn & marker
    filled = shield.sized(um(2)).sized(-um(2))
    return drawn + (filled - filled.sized(-um(2)))


if operation == 'thin':
    edited = thin(float(values[0]), values[1])
elif operation == 'widen':
    edited = widen(um(values[0]))
elif operation == 'untie':
    edited = drawn - (marker - marker.sized(-um(1)))
elif operation == 'strip':
    edited = drawn - marker
elif operation == 'along':
    edited = along()
elif operation == 'ring':
    edited = ring()
else:
    sys.exit(f'unknown operation {operation}')
shapes.clear()
shapes.insert(edited)
os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
layout.write(target)
