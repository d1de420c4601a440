import os
import sys

import pya

GRID = 0.005
LIBRARY = 'SG13_dev'
PIN = 2
TEXT = 25

# kit layers
LAYERS = {
    'M1': 8, 'M2': 10, 'M3': 30, 'M4': 50, 'M5': 67, 'TM1': 126, 'TM2': 134,
    'V1': 19, 'V2': 29, 'V3': 49, 'V4': 66, 'TV1': 125, 'TV2': 133,
}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1', 'TM2']
# via above METALS[i]: (layer, side, space, margin inside the pad)
# Via1..Via4 arrays over 3 x 3 need 0.29 um space (V*.b1); 0.31 is used.
VIAS = [('V1', 0.19, 0.31, 0.10), ('V2', 0.19, 0.31, 0.10), ('V3', 0.19, 0.31, 0.10),
        ('V4', 0.19, 0.31, 0.10), ('TV1', 0.42, 0.42, 0.50), ('TV2', 0.90, 1.06, 0.60)]


def snap(value, grid=GRID):
    return round(value / grid) * grid if grid else value


class Drawing:
    # grid None leaves every coordinate as given
    def __init__(self, name, grid=GRID):
        self.layout = pya.Layout()
        self.layout.technology_name = 'sg13g2'
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.grid = grid

    def snap(self, value):
        return snap(value, self.grid)

    def layer(self, name, datatype=0):
        return self.layout.layer(LAYERS[name], datatype)

    def box(self, x0, y0, x1, y1):
        return pya.DBox(self.snap(min(x0, x1)), self.snap(min(y0, y1)), self.snap(max(x0, x1)), self.snap(max(y0, y1)))

    def rect(self, layer, x0, y0, x1, y1):
        shape = self.box(x0, y0, x1, y1)
        self.top.shapes(self.layer(layer)).insert(shape)
        return shape

    # RF wires are flush-ended paths; the project's extractor reads them as resistors.
    def wire(self, layer, points, width):
        path = pya.DPath([pya.DPoint(self.snap(x), self.snap(y)) for x, y in points], width, 0, 0)
        self.top.shapes(self.layer(layer)).insert(path)
        return path

    def label(self, layer, text, x, y):
        position = pya.DTrans(pya.DVector(self.snap(x), self.snap(y)))
        self.top.shapes(self.layer(layer, TEXT)).insert(pya.DText(text, position))

    def vias(self, i, x0, y0, x1, y1):
        via, side, space, margin = VIAS[i]
        pitch = side + space + 0.02
        count_x = max(1, int((x1 - x0 - 2 * margin - side) / pitch) + 1)
        count_y = max(1, int((y1 - y0 - 2 * margin - side) / pitch) + 1)
        start_x = (x0 + x1) / 2 - ((count_x - 1) * pitch + side) / 2
        start_y = (y0 + y1) / 2 - ((count_y - 1) * pitch + side) / 2
        for ix in range(count_x):
            for iy in range(count_y):
                x, y = self.snap(start_x + ix * pitch), self.snap(start_y + iy * pitch)
                self.rect(via, x, y, x + side, y + side)

    # metal from lo to hi over the same box, with the vias between
    def stack(self, lo, hi, x0, y0, x1, y1):
        i0, i1 = METALS.index(lo), METALS.index(hi)
        for i in range(i0, i1 + 1):
            self.rect(METALS[i], x0, y0, x1, y1)
        for i in range(i0, i1):
            self.vias(i, x0, y0, x1, y1)
        return self.box(x0, y0, x1, y1)

    def pcell(self, name, parameters):
        return self.layout.create_cell(name, LIBRARY, parameters)

    def place(self, cell, x, y):
        shift = pya.DTrans(pya.DVector(self.snap(x), self.snap(y)))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), shift))

    # merged shapes of a cell on one layer, as boxes relative to its origin
    def boxes(self, cell, layer, datatype=0):
        region = pya.Region(cell.begin_shapes_rec(self.layer(layer, datatype)))
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each_merged()]

    def write(self, path):
        os.makedirs(os.path.dirname(path) or '.', exist_ok=True)
        self.layout.write(path)


def fail(message):
    # under klayout -zz, sys.exit with a text exits 0 and prints nothing: print and exit with a code
    print(message, file=sys.stderr)
    sys.exit(1)


def schematic_sizes(path, cell):
    """Instance name -> {parameter: value in SI} of one .subckt of a netlisted schematic."""
    scale = {'': 1.0, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6, 'g': 1e9}
    if not os.path.isfile(path):
        fail(f'schematic netlist missing: {path} (make netlists)')
    sizes, inside = {}, False
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words or words[0].startswith('*'):
                continue
            if words[0].lower() == '.subckt':
                inside = len(words) > 1 and words[1] == cell
                continue
            if words[0].lower().startswith('.ends'):
                inside = False
                continue
            if not inside:
                continue
            values = {}
            for word in words[1:]:
                if '=' not in word:
                    continue
                key, text = word.split('=', 1)
                number = text.lower()
                suffix = next((s for s in ('meg', 'f', 'p', 'n', 'u', 'm', 'k', 'g') if number.endswith(s)), '')
                try:
                    values[key.lower()] = float(number[:len(number) - len(suffix)]) * scale[suffix]
                except ValueError:
                    fail(f'{path}: unreadable size {word} of {words[0]}')
            sizes[words[0].upper()] = values
    if not sizes:
        fail(f'{path}: no instances in .subckt {cell}')
    return sizes


def size(sizes, instance, key):
    if instance not in sizes or key not in sizes[instance]:
        fail(f'the schematic gives no {key} for {instance}')
    return sizes[instance][key]


# a schematic size in um, and a length as the kit's PCells take it ('2.5u')
def size_um(sizes, instance, key):
    return size(sizes, instance, key) * 1e6


def pcell_length(value):
    return f'{round(value, 4):g}u'
