import sys

import klayout.db as db

gds, cell_name, close_um = sys.argv[1], sys.argv[2], float(sys.argv[3])
layout = db.Layout()
layout.read(gds)
cell = layout.cell(cell_name)
if cell is None:
    sys.exit(f'no cell {cell_name} in {gds}')


def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


marker = region(27, 0)
if marker.is_empty():
    sys.exit('no inductor marker')
winding = (region(134, 0) & marker).merged()
close = int(round(close_um / layout.dbu))
outline = winding.sized(close).sized(-close)
print(f'area_um2 = {winding.area() * layout.dbu ** 2:.3f}')
print(f'outline_um = {outline.perimeter() * layout.dbu:.3f}')
