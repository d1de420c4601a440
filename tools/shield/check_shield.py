#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys

import klayout.db as db

STACK = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'extract', 'sg13g2_stack.json')
MIN_COVERAGE = 0.70   # shield area over the winding's outline
MAX_SLOT = 2.0        # um, widest gap of the shield inside the outline
MAX_ANGLE = 45.0      # degrees between a shield edge and the radius through its midpoint
CLOSE = 3.0           # um, closes the space between turns when the outline is taken
OPEN = 8              # the outline is opened by 1 / OPEN of its width, which drops the feeds
GRID = 0.005          # um, the kit's drawing grid
LABEL_DATATYPES = (0, 2, 25)
VSS = 'VSS'


class CheckError(Exception):
    pass


def load_stack(path):
    try:
        with open(path) as f:
            stack = json.load(f)
        metals = [tuple(metal['gds']) for metal in stack['metals']]
        vias = [(tuple(via['gds']), via['below'], via['above']) for via in stack['vias']]
        names = [metal['name'] for metal in stack['metals']]
        vias = [(gds, names.index(below), names.index(above)) for gds, below, above in vias]
        return metals, vias, tuple(stack['inductor_marker'])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f'layer table {path}: {error}')


def read_cell(path, name):
    if not os.path.isfile(path):
        raise CheckError(f'no GDS at {path}')
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f'cannot read {path}: {error}'.splitlines()[0])
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f'no cell {name} in {path}')
    return layout, cell


def layer_region(layout, cell, gds):
    index = layout.find_layer(*gds)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


# the winding's outline: turns closed into one ring, the ring filled, the feeds opened away
def footprint(winding, dbu):
    close = round(CLOSE / dbu)
    filled = winding.sized(close).sized(-close).hulls()
    if filled.is_empty():
        return filled
    opening = min(filled.bbox().width(), filled.bbox().height()) // OPEN
    return filled.sized(-opening).sized(opening).merged()


def coverage(shield, outline):
    return (shield & outline).area() / outline.area()


# widest gap of the shield inside the outline, by erosion: a straight slot of width w vanishes at w / 2
def widest_gap(gaps, dbu):
    if gaps.is_empty():
        return 0.0
    low, high = 0, 1
    while not gaps.sized(-high).is_empty():
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        if gaps.sized(-middle).is_empty():
            high = middle
        else:
            low = middle
    return 2 * high * dbu


# shield edges that run along the current rather than across it
def edges_along(shield, outline, centre, dbu):
    judged, along = 0, []
    for edge in shield.edges().merged().inside_part(outline).each():
        length = edge.length() * dbu
        if length <= MAX_SLOT:
            continue
        judged += 1
        dx, dy = edge.dx(), edge.dy()
        rx = (edge.p1.x + edge.p2.x) / 2 - centre.x
        ry = (edge.p1.y + edge.p2.y) / 2 - centre.y
        radius = math.hypot(rx, ry)
        if radius == 0:
            continue
        cosine = abs(dx * rx + dy * ry) / (math.hypot(dx, dy) * radius)
        if math.degrees(math.acos(min(1.0, cosine))) > MAX_ANGLE + 1e-6:
            along.append(edge)
    return judged, along


def interior_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


# nets of Metal1 to TopMetal2 and their vias in one flat cell
class Conductors:
    def __init__(self, regions, metals, vias, dbu):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.cell = self.layout.create_cell('conductors')
        for gds, region in regions.items():
            self.cell.shapes(self.layout.layer(*gds)).insert(region)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        self.layers = {gds: self.l2n.make_layer(self.layout.layer(*gds), f'{gds[0]}_{gds[1]}') for gds in regions}
        for gds in metals:
            self.l2n.connect(self.layers[gds])
        for gds, below, above in vias:
            self.l2n.connect(self.layers[gds])
            self.l2n.connect(self.layers[gds], self.layers[metals[below]])
            self.l2n.connect(self.layers[gds], self.layers[metals[above]])
        self.l2n.extract_netlist()

    def net(self, gds, point):
        net = self.l2n.probe_net(self.layers[gds], point)
        return None if net is None else net.cluster_id


# A loop of the shield's net circles the centre when it crosses a ray from the centre. With every
# conductor cut along the ray, each crossing joins the piece on the left to the piece on the right;
# the loop exists when these joins cannot be given consistent turn counts.
def loop_around(regions, metals, vias, dbu, nets, shield_nets, centre):
    top = max(region.bbox().top for region in regions.values() if not region.is_empty()) + 1
    step = max(1, round(GRID / dbu))
    x = centre.x - centre.x % step + step // 2   # off the drawing grid, so that no edge lies on a probe
    cut = db.Region(db.Box(x, centre.y, x + 1, top))
    pieces = Conductors({gds: region - cut for gds, region in regions.items()}, metals, vias, dbu)
    parent, offset = {}, {}

    def find(node):
        if parent.setdefault(node, node) == node:
            offset[node] = 0
            return node, 0
        root, distance = find(parent[node])
        offset[node] += distance
        parent[node] = root
        return root, offset[node]

    for gds, region in regions.items():
        for crossing in (region & cut).merged().each():
            y = (crossing.bbox().bottom + crossing.bbox().top) // 2
            if nets.net(gds, db.Point(x, y)) not in shield_nets:
                continue
            left, right = pieces.net(gds, db.Point(x - 1, y)), pieces.net(gds, db.Point(x + 2, y))
            if left is None or right is None:
                continue
            (root_left, to_left), (root_right, to_right) = find(left), find(right)
            if root_left == root_right:
                if to_right - to_left != 1:
                    return True
            else:
                parent[root_right] = root_left
                offset[root_right] = to_left + 1 - to_right
    return False


# top-cell labels, read before the cell is flattened
def vss_labels(layout, cell, metals):
    found = []
    for gds in metals:
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(gds[0], datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                if shape.text_string == VSS:
                    found.append((gds, shape.text_pos))
    return found


def spiral_name(layout, cell, marker_gds, polygon):
    index = layout.find_layer(*marker_gds)
    shapes = cell.begin_shapes_rec_touching(index, polygon.bbox())
    while not shapes.at_end():
        if shapes.cell() != cell:
            return shapes.cell().basic_name()
        shapes.next()
    return 'spiral'


def check(path, name, stack_path=STACK):
    metals, vias, marker_gds = load_stack(stack_path)
    layout, cell = read_cell(path, name)
    dbu = layout.dbu
    markers = layer_region(layout, cell, marker_gds)
    if markers.is_empty():
        raise CheckError(f'{name} has no spiral (nothing on the inductor marker {marker_gds[0]}/{marker_gds[1]})')
    titles = [spiral_name(layout, cell, marker_gds, polygon) for polygon in markers.each()]
    labels = vss_labels(layout, cell, metals)
    cell.flatten(-1, True)
    regions = {gds: layer_region(layout, cell, gds) for gds in metals + [gds for gds, _, _ in vias]}
    nets = Conductors(regions, metals, vias, dbu)
    vss = {nets.net(gds, point) for gds, point in labels} - {None}
    results = []
    for polygon, title in zip(markers.each(), titles):
        marker = db.Region(polygon)
        winding = ((regions[metals[-2]] + regions[metals[-1]]) & marker).merged()
        outline = footprint(winding, dbu)
        centre = (outline.bbox() if not outline.is_empty() else marker.bbox()).center()
        where = f'{name} {title} at ({centre.x * dbu:.2f}, {centre.y * dbu:.2f})'
        shield = (regions[metals[0]] & marker).merged()
        if outline.is_empty():
            results.append((False, f'{where}: FAIL: no winding on {metals[-2][0]}/{metals[-1][0]} inside the marker'))
            continue
        if shield.is_empty():
            results.append((False, f'{where}: FAIL: no shield (no Metal1 inside the marker)'))
            continue
        faults, figures = [], []
        covered = coverage(shield, outline)
        figures.append(f'coverage {covered:.3f} of the winding outline (min {MIN_COVERAGE:.2f})')
        if covered < MIN_COVERAGE:
            faults.append(f'coverage {covered:.3f} below {MIN_COVERAGE:.2f}')
        widest = widest_gap(outline - shield, dbu)
        figures.append(f'widest slot {widest:.2f} um (max {MAX_SLOT:.2f})')
        if widest > MAX_SLOT + dbu / 2:
            faults.append(f'slot {widest:.2f} um wider than {MAX_SLOT:.2f} um')
        judged, along = edges_along(shield, outline, centre, dbu)
        figures.append(f'{judged} edges across the current')
        if along:
            longest = max(along, key=lambda edge: edge.length())
            faults.append(f'{len(along)} slot edges along the current (longest {longest.length() * dbu:.2f} um at '
                          f'{longest.p1.x * dbu:.2f}, {longest.p1.y * dbu:.2f})')
        pieces = [nets.net(metals[0], interior_point(piece)) for piece in shield.each()]
        floating = sum(1 for net in pieces if net not in vss)
        figures.append(f'{len(pieces)} piece{"s" if len(pieces) != 1 else ""} tied to {VSS}')
        if not vss:
            faults.append(f'no {VSS} label on metal in the top cell')
        elif floating:
            faults.append(f'{floating} of {len(pieces)} shield pieces not tied to {VSS}')
        if loop_around(regions, metals, vias, dbu, nets, set(pieces) - {None}, centre):
            faults.append('a closed loop of shield metal circles the spiral')
        if faults:
            results.append((False, f'{where}: FAIL: {"; ".join(faults)}'))
        else:
            results.append((True, f'{where}: pass: {", ".join(figures)}, no loop'))
    return results


def main():
    parser = argparse.ArgumentParser(description='Patterned ground shield check of the spirals in a GDS cell.')
    parser.add_argument('gds')
    parser.add_argument('cell')
    parser.add_argument('--stack', default=STACK, help='layer table (default: the extractor\'s)')
    options = parser.parse_args()
    try:
        results = check(options.gds, options.cell, options.stack)
    except CheckError as error:
        print(f'shield check: {error}')
        print('shield check: 0 spirals, 0 pass')
        return 2
    for _, line in results:
        print(line)
    passed = sum(1 for ok, _ in results if ok)
    print(f'shield check: {len(results)} spirals, {passed} pass')
    return 0 if passed == len(results) else 1


if __name__ == '__main__':
    sys.exit(main())
