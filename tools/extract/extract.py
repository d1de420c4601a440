#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys

import klayout.db as db

LABEL = 'hgp'
SUBSTRATE_NAMES = ('VSUBS', 'sub!')
# the drawn side of one cut of each via, as the kit's DRC rule values name it
CUT_RULES = {'Via1': 'V1_a', 'Via2': 'Vn_a', 'Via3': 'Vn_a', 'Via4': 'Vn_a', 'TopVia1': 'TV1_a', 'TopVia2': 'TV2_a'}


class ExtractError(Exception):
    pass


def fail(message):
    raise ExtractError(message)


def load_stack(path):
    if not os.path.isfile(path):
        fail(f'layer table missing: {path}')
    try:
        with open(path) as f:
            stack = json.load(f)
    except ValueError as error:
        fail(f'layer table {path} is not JSON: {error}')
    try:
        for metal in stack['metals']:
            metal['gds'] = tuple(metal['gds'])
            metal['text'] = tuple(metal['text'])
            float(metal['rsheet'])
        names = [m['name'] for m in stack['metals']]
        for via in stack['vias']:
            via['gds'] = tuple(via['gds'])
            float(via['rcut'])
            if via['below'] not in names or via['above'] not in names:
                fail(f'layer table: via {via["name"]} joins unknown metals')
        stack['mim']['plate'] = tuple(stack['mim']['plate'])
        stack['mim']['via'] = tuple(stack['mim']['via'])
        stack['inductor_marker'] = tuple(stack['inductor_marker'])
        stack['emitter_window'] = tuple(stack['emitter_window'])
    except (KeyError, TypeError) as error:
        fail(f'layer table {path} lacks an entry: {error}')
    return stack


def cut_areas(stack, dbu):
    """Area of one cut of each via in dbu squared, from the kit's DRC rule values."""
    path = os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'drc',
                        'rule_decks', 'sg13g2_tech_default.json')
    try:
        with open(path) as f:
            rules = json.load(f)['drc_rules']
        return {via['name']: (float(rules[CUT_RULES[via['name']]]) / dbu) ** 2 for via in stack['vias']}
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f'no cut size for the vias in the kit\'s rule values {path}: {error}')


def spiral_card(args, kind, w, s, d, turns):
    """The spiral card of hoopgain spiral (models/spiral_cards.tsv) within the LVS tolerance of the sizes."""
    command = ['tclsh', args.hoopgain, 'spiral', 'card', kind, f'{w:.6g}', f'{s:.6g}', f'{d:.6g}', str(turns)]
    if args.cards:
        command.append(args.cards)
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        fail(f'no spiral card for {kind} w {w:g} s {s:g} d {d:g} nr_r {turns}: {run.stderr.strip()}')
    card = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r'(\w+) = (\S+)', line.strip())
        if not match:
            fail(f'unread line of the spiral card: {line!r}')
        card[match.group(1)] = match.group(2)
    for key in ('c_substrate', 'c_shield'):
        if key not in card:
            fail(f'the spiral card lacks {key}')
    return card


# prepare

def interior_point(polygon):
    """The vertex mean of the largest trapezoid of a polygon: strictly inside it."""
    largest = max(db.Region(polygon).decompose_trapezoids_to_region().each(), key=lambda p: p.area())
    points = list(largest.each_point_hull())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


def find_wires(layout, top, stack):
    wires = []
    for metal in stack['metals']:
        index = layout.find_layer(*metal['gds'])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_path():
                continue
            path = shape.path
            if path.bgn_ext != 0 or path.end_ext != 0 or path.round:
                fail(f'path on {metal["name"]} at {path.bbox()} needs flush ends to be an RF wire')
            points = [p for p in path.each_point()]
            for a, b in zip(points, points[1:]):
                if a.x != b.x and a.y != b.y:
                    fail(f'path on {metal["name"]} at {path.bbox()} is not Manhattan')
            wires.append({'layer': metal['name'], 'width': path.width, 'points': points,
                          'polygon': path.polygon(), 'shape': shape})
    for index, wire in enumerate(sorted(wires, key=lambda w: (w['points'][0].x, w['points'][0].y, w['layer']))):
        wire['name'] = f'W{index + 1}'
    return sorted(wires, key=lambda w: int(w['name'][1:]))


def remove_cells(layout, top, pattern):
    removed = []
    for cell in list(layout.each_cell()):
        if re.match(pattern, cell.name):
            removed.append(cell.name)
    for name in removed:
        cell = layout.cell(name)
        if cell is not None and cell.cell_index() != top.cell_index():
            layout.delete_cell_rec(cell.cell_index())
    return removed


def metal_regions(layout, top, stack):
    regions = {}
    for metal in stack['metals']:
        index = layout.find_layer(*metal['gds'])
        regions[metal['name']] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return regions


def layer_region(layout, top, gds):
    index = layout.find_layer(*gds)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def trace(layout, top, stack):
    """Metal pieces of a flat layout, joined by vias; inductor-marker metal is no conductor."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    marker = l2n.make_polygon_layer(layout.layer(*stack['inductor_marker']), 'ind')
    mim = l2n.make_polygon_layer(layout.layer(*stack['mim']['plate']), 'mim')
    conductors = {}
    for metal in stack['metals']:
        if metal['name'].startswith('Top'):
            raw = l2n.make_polygon_layer(layout.layer(*metal['gds']), metal['name'] + '_drawn')
            conductor = raw - marker
            l2n.register(conductor, metal['name'])
        else:
            conductor = l2n.make_polygon_layer(layout.layer(*metal['gds']), metal['name'])
        conductors[metal['name']] = conductor
        l2n.connect(conductor)
    l2n.connect(mim)
    mim_via = l2n.make_polygon_layer(layout.layer(*stack['mim']['via']), 'vmim')
    l2n.connect(mim_via)
    l2n.connect(mim_via, mim)
    l2n.connect(mim_via, conductors['TopMetal1'])
    for via in stack['vias']:
        drawn = l2n.make_polygon_layer(layout.layer(*via['gds']), via['name'] + '_drawn')
        if via['name'] == 'TopVia1':
            on_mim = drawn & mim
            l2n.register(on_mim, 'TopVia1_mim')
            l2n.connect(on_mim)
            l2n.connect(on_mim, mim)
            l2n.connect(on_mim, conductors['TopMetal1'])
            cut = drawn - mim
            l2n.register(cut, via['name'])
        else:
            cut = drawn
        l2n.connect(cut)
        l2n.connect(cut, conductors[via['below']])
        l2n.connect(cut, conductors[via['above']])
    l2n.extract_netlist()
    return l2n, conductors


def arc_position(points, point):
    """Distance along a polyline to the foot of a point on it."""
    best, travelled = None, 0.0
    for a, b in zip(points, points[1:]):
        length = a.distance(b)
        if length == 0:
            continue
        t = ((point.x - a.x) * (b.x - a.x) + (point.y - a.y) * (b.y - a.y)) / (length * length)
        t = min(1.0, max(0.0, t))
        foot = db.DPoint(a.x + t * (b.x - a.x), a.y + t * (b.y - a.y))
        distance = math.hypot(point.x - foot.x, point.y - foot.y)
        if best is None or distance < best[0]:
            best = (distance, travelled + t * length)
        travelled += length
    return best[1]


def via_walk(landing, layer, regions, cuts, stack, unit):
    """Resistance of the via arrays under a landing polygon, level by level down to Metal1. A via larger
    than one cut, such as the Via1 bars of an HBT, counts as its area in cuts."""
    below = {v['above']: v for v in stack['vias']}
    metal_below = {v['above']: v['below'] for v in stack['vias']}
    resistance, levels = 0.0, []
    area = db.Region(landing)
    while layer in below:
        via = below[layer]
        inside = cuts[via['name']].interacting(area)
        count = inside.count()
        if count == 0:
            break
        equal = sum(max(1.0, polygon.area() / unit[via['name']]) for polygon in inside.each())
        resistance += via['rcut'] / equal
        levels.append(f'{via["name"]} {count}' + (f' as {equal:.1f} cuts' if equal > count + 1e-6 else ''))
        layer = metal_below[layer]
        area = regions[layer].interacting(inside)
    return resistance, levels


def prepare(args, stack):
    source = db.Layout()
    try:
        source.read(args.gds)
    except RuntimeError as error:
        fail(f'cannot read {args.gds}: {error}')
    top = source.cell(args.cell)
    if top is None:
        fail(f'{args.gds} has no cell {args.cell}')
    dbu = source.dbu
    wires = find_wires(source, top, stack)

    # wire bodies: each path less all other metal of its layer
    bodies = {m['name']: db.Region() for m in stack['metals']}
    for wire in wires:
        path_region = db.Region(wire['polygon'])
        others = db.Region()
        index = source.find_layer(*next(m['gds'] for m in stack['metals'] if m['name'] == wire['layer']))
        for shape in top.shapes(index).each():
            if shape.is_path() and shape.path == wire['shape'].path:
                continue
            if shape.is_text():
                continue
            others.insert(shape.polygon)
        iterator = db.RecursiveShapeIterator(source, top, index)
        iterator.min_depth = 1
        others.insert(iterator)
        body = path_region - others
        if body.is_empty():
            fail(f'wire {wire["name"]} on {wire["layer"]} lies wholly on other metal')
        wire['body'] = body
        bodies[wire['layer']] += body

    # cut copy: metal minus wire bodies, plus one label per piece
    cut = db.Layout()
    cut.dbu = dbu
    cut_top = cut.create_cell(args.cell)
    cut_top.copy_tree(top)
    cut_top.flatten(True)
    labels_original = []
    for layer_index in cut.layer_indexes():
        for shape in cut_top.shapes(layer_index).each():
            if shape.is_text():
                labels_original.append((cut.get_info(layer_index), shape.text))
    for metal in stack['metals']:
        index = cut.find_layer(*metal['gds'])
        if index is None or bodies[metal['name']].is_empty():
            continue
        remaining = db.Region(cut_top.shapes(index)) - bodies[metal['name']]
        cut_top.shapes(index).clear()
        cut_top.shapes(index).insert(remaining)
    l2n, conductors = trace(cut, cut_top, stack)
    circuit = l2n.netlist().circuit_by_name(args.cell)
    order = [m['name'] for m in reversed(stack['metals'])]
    pieces = []
    for net in circuit.each_net():
        for name in order:
            shapes = l2n.shapes_of_net(net, conductors[name], True)
            if shapes.is_empty():
                continue
            polygon = max(shapes.each_merged(), key=lambda p: p.area())
            point = interior_point(polygon)
            pieces.append({'label': f'{LABEL}{len(pieces) + 1}', 'layer': name,
                           'point': [point.x, point.y], 'net': net})
            break
    piece_of_net = {p['net'].cluster_id: p for p in pieces}
    text_of = {m['name']: m['text'] for m in stack['metals']}

    # wire parts and the pieces at their ends
    cuts = {v['name']: layer_region(cut, cut_top, v['gds']) for v in stack['vias']}
    cut_regions = metal_regions(cut, cut_top, stack)
    cut_regions = {k: (v - layer_region(cut, cut_top, stack['inductor_marker']) if k.startswith('Top') else v)
                   for k, v in cut_regions.items()}
    cuts['TopVia1'] = cuts['TopVia1'] - layer_region(cut, cut_top, stack['mim']['plate'])
    unit = cut_areas(stack, dbu)
    parts = []
    rsheet = {m['name']: m['rsheet'] for m in stack['metals']}
    for wire in wires:
        width = wire['width']
        corners = wire['points'][1:-1]
        segments = []
        for count, polygon in enumerate(wire['body'].each_merged()):
            grown = db.Region(polygon).sized(1)
            touching = []
            for piece in pieces:
                shapes = l2n.shapes_of_net(piece['net'], conductors[wire['layer']], True)
                landing = shapes.interacting(grown)
                if not landing.is_empty():
                    contact = (landing & grown).bbox().center()
                    touching.append((arc_position(wire['points'], contact), piece, landing))
            if len(touching) < 2:
                where = ', '.join(f'{db.Point(*p["point"]).to_dtype(dbu)}' for _, p, _ in touching)
                fail(f'wire {wire["name"]} part {count + 1} on {wire["layer"]} touches {len(touching)} '
                     f'metal pieces, not 2 or more (part at {polygon.bbox().to_dtype(dbu)}; pieces at {where})')
            touching.sort(key=lambda t: t[0])
            bends = sum(1 for c in corners if polygon.inside(c))
            squares = polygon.area() / float(width * width) - 0.44 * bends
            span = touching[-1][0] - touching[0][0]
            via = []
            for position, (_, piece, landing) in enumerate(touching):
                landing_polygon = max(cut_regions[wire['layer']].interacting(landing).each_merged(),
                                      key=lambda p: p.area())
                resistance, levels = via_walk(landing_polygon, wire['layer'], cut_regions, cuts, stack, unit)
                if 0 < position < len(touching) - 1 and resistance > 0:
                    fail(f'wire {wire["name"]}: a tap along it lands on a via stack, which is not handled')
                via.append((resistance, levels))
            for k in range(len(touching) - 1):
                share = (touching[k + 1][0] - touching[k][0]) / span if span > 0 else 1.0
                end_resistance = (via[0][0] if k == 0 else 0.0) + (via[-1][0] if k == len(touching) - 2 else 0.0)
                segments.append({'layer': wire['layer'], 'width_um': width * dbu,
                                 'length_um': polygon.area() / float(width) * dbu * share,
                                 'squares': squares * share, 'bends': bends,
                                 'r_metal': squares * share * rsheet[wire['layer']], 'r_vias': end_resistance,
                                 'vias': [via[0][1] if k == 0 else [], via[-1][1] if k == len(touching) - 2 else []],
                                 'ends': [touching[k][1]['label'], touching[k + 1][1]['label']]})
        for k, segment in enumerate(segments):
            segment['name'] = wire['name'] + (f'_{k + 1}' if len(segments) > 1 else '')
            parts.append(segment)

    # port labels onto pieces
    ports = []
    for info, text in labels_original:
        metal = next((m for m in stack['metals'] if tuple(m['text']) == (info.layer, info.datatype)), None)
        if metal is None:
            continue
        point = text.trans.disp
        net = l2n.probe_net(conductors[metal['name']], point)
        if net is None:
            fail(f'label {text.string} on {metal["name"]} lies on no metal piece')
        ports.append({'name': text.string, 'label': piece_of_net[net.cluster_id]['label']})

    def add_labels(layout, cell):
        for piece in pieces:
            index = layout.layer(*text_of[piece['layer']])
            cell.shapes(index).insert(db.Text(piece['label'], db.Trans(db.Point(*piece['point']))))

    def drop_texts(layout, cell):
        for metal in stack['metals']:
            index = layout.find_layer(*metal['text'])
            if index is not None:
                cell.shapes(index).clear()

    drop_texts(cut, cut_top)
    add_labels(cut, cut_top)
    os.makedirs(args.work, exist_ok=True)
    cut.write(os.path.join(args.work, 'cut.gds'))

    # KPEX copy: no spirals, no emitter window, the same labels
    bare = db.Layout()
    bare.read(args.gds)
    bare_top = bare.cell(args.cell)
    spirals = remove_cells(bare, bare_top, r'^inductor[23]')
    bare_top.flatten(True)
    marker = bare.find_layer(*stack['inductor_marker'])
    if marker is not None and not bare_top.shapes(marker).is_empty():
        fail('inductor marker left after removing the spiral cells: a spiral not drawn by its PCell')
    if not args.keep_emitter_window:
        window = bare.find_layer(*stack['emitter_window'])
        if window is not None:
            bare_top.shapes(window).clear()
    drop_texts(bare, bare_top)
    add_labels(bare, bare_top)
    bare.write(os.path.join(args.work, 'kpex.gds'))

    markers = layer_region(cut, cut_top, stack['inductor_marker']).merged()
    metal1 = layer_region(cut, cut_top, next(m['gds'] for m in stack['metals'] if m['name'] == 'Metal1'))
    shielded = [not (metal1 & db.Region(marker)).is_empty() for marker in markers.each()]
    if len(set(shielded)) > 1:
        fail('some spirals have a Metal1 shield and some have none: not handled')
    record = {'cell': args.cell, 'dbu': dbu, 'spirals_removed': spirals,
              'shielded': bool(shielded and shielded[0]),
              'emitter_window_removed': not args.keep_emitter_window,
              'pieces': [{k: v for k, v in p.items() if k != 'net'} for p in pieces],
              'parts': parts, 'ports': ports}
    with open(os.path.join(args.work, 'pieces.json'), 'w') as f:
        json.dump(record, f, indent=1)

    run_lvs(args, os.path.join(args.work, 'cut.gds'), os.path.join(args.work, 'cut.cir'))
    run_kpex(args, os.path.join(args.work, 'kpex.gds'))


def own_tmpdir(args):
    # KLayout runs of parallel extractions would otherwise share the kit's fixed temporary file names
    folder = os.path.abspath(os.path.join(args.work, 'tmp'))
    os.makedirs(folder, exist_ok=True)
    return dict(os.environ, TMPDIR=folder)


def run_lvs(args, gds, netlist):
    deck = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'lvs', 'sg13g2.lvs')
    if os.path.exists(netlist):
        os.remove(netlist)
    gds, netlist = os.path.abspath(gds), os.path.abspath(netlist)
    command = ['klayout', '-b', '-r', deck, '-rd', f'input={gds}', '-rd', f'topcell={args.cell}',
               '-rd', f'target_netlist={netlist}', '-rd', 'run_mode=flat', '-rd', 'thr=1',
               '-rd', 'net_only=true', '-rd', 'no_simplify=true', '-rd', 'top_lvl_pins=true',
               '-rd', f'log={os.path.abspath(os.path.join(args.work, "lvs.log"))}']
    with open(os.path.join(args.work, 'lvs.out'), 'w') as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=own_tmpdir(args)).returncode
    if status != 0 or not os.path.isfile(netlist):
        fail(f'the kit LVS deck failed on {gds} (see {args.work}/lvs.out)')


def run_kpex(args, gds):
    folder = os.path.join(args.work, 'kpex')
    command = [args.kpex, 'extract', '--pdk', 'ihp-sg13g2', '--gds', gds, '--cell', args.cell,
               '--2.5D', '--mode', 'CC', '--blackbox', 'true', '--threads', '1', '--out-dir', folder,
               '--cache-lvs', 'false']
    stale = os.path.join(args.work, 'kpex.csv')
    if os.path.exists(stale):
        os.remove(stale)
    with open(os.path.join(args.work, 'kpex.out'), 'w') as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=own_tmpdir(args)).returncode
    if status != 0:
        fail(f'KPEX exited with {status} (see {args.work}/kpex.out)')
    stem = os.path.splitext(os.path.basename(gds))[0]
    table = os.path.join(folder, f'{stem}__{args.cell}', f'{args.cell}_k25d_pex_netlist.csv')
    if not os.path.isfile(table):
        fail(f'KPEX wrote no capacitance table (see {args.work}/kpex.out)')
    with open(table) as source, open(os.path.join(args.work, 'kpex.csv'), 'w') as target:
        target.write(source.read())


# assemble

def read_spice(path):
    if not os.path.isfile(path):
        fail(f'netlist missing: {path}')
    lines = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip('\n')
            if line.startswith('+'):
                if not lines:
                    fail(f'{path}: continuation line before any card')
                lines[-1] += ' ' + line[1:]
            else:
                lines.append(line)
    return [l for l in lines if l.strip() and not l.lstrip().startswith('*')]


def parse_value(text):
    match = re.fullmatch(r'([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt]?)', text.strip(), re.I)
    if not match:
        fail(f'not a number: {text!r}')
    scale = {'': 1, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6,
             'g': 1e9, 't': 1e12}[match.group(2).lower()]
    return float(match.group(1)) * scale


DEVICES = {
    'npn13g2': (4, 'npn'), 'npn13g2l': (4, 'npn'), 'npn13g2v': (4, 'npn'),
    'cap_cmim': (2, 'mim'), 'inductor2': (3, 'spiral'), 'inductor3': (4, 'spiral'), 'rppd': (3, 'res'),
    'ptap1': (2, 'tap'), 'ntap1': (2, 'tap'),
}


def parse_devices(lines, cell, path, layout):
    """Devices of one .subckt: list of dict(name, model, nets, params)."""
    header = None
    devices = []
    ended = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == '.subckt':
            if header is not None:
                fail(f'{path}: a second .subckt')
            if len(words) < 2 or words[1] != cell:
                fail(f'{path}: .subckt is not {cell}')
            header = words[2:]
            continue
        if keyword in ('.ends', '.end'):
            if header is not None:
                ended = True
            continue
        if keyword.startswith('.'):
            continue
        if header is None or ended:
            fail(f'{path}: device outside the .subckt: {line}')
        params = {}
        plain = []
        for word in words[1:]:
            if '=' in word:
                key, value = word.split('=', 1)
                params[key] = value
            else:
                plain.append(word)
        if not plain:
            fail(f'{path}: unreadable device line: {line}')
        model = plain[-1]
        if model.lower() == 'inductor':
            # the kit's deck names inductor2 'inductor'
            model = 'inductor2'
        nets = [n.replace('\\', '') for n in plain[:-1]]
        if model.lower() not in DEVICES:
            fail(f'{path}: device class {model} is not handled: {line}')
        if len(nets) != DEVICES[model.lower()][0]:
            fail(f'{path}: {model} with {len(nets)} terminals: {line}')
        numbers = {}
        for key, value in params.items():
            numbers[key.lower()] = parse_value(value) if layout else value
        devices.append({'name': words[0], 'model': model, 'kind': DEVICES[model.lower()][1], 'nets': nets,
                        'params': numbers})
    if header is None or not ended:
        fail(f'{path}: no complete .subckt {cell} (truncated?)')
    return header, devices


def read_kpex(path):
    if not os.path.isfile(path):
        fail(f'KPEX table missing: {path}')
    rows = []
    with open(path) as f:
        head = f.readline().strip()
        if not head.startswith('Device;Net1;Net2;Capacitance'):
            fail(f'{path}: unexpected header {head!r}')
        for line in f:
            if not line.strip():
                continue
            fields = line.rstrip('\n').split(';')
            if len(fields) < 4 or not fields[3].strip():
                fail(f'{path}: unreadable row {line.strip()!r}')
            try:
                value = float(fields[3])
            except ValueError:
                fail(f'{path}: unreadable capacitance {fields[3]!r}')
            if value < 0 or math.isnan(value):
                fail(f'{path}: bad capacitance {fields[3]!r}')
            rows.append((fields[1], fields[2], value * 1e-15))
    return rows


def own_labels(name):
    found = {part for part in re.split(r'[|,]', name) if re.fullmatch(LABEL + r'\d+', part)}
    return sorted(found, key=lambda l: int(l[len(LABEL):]))


class Nets:
    """Union of node names."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


def match_names(layout_devices, layout_ports, schematic_devices, schematic_ports):
    """Schematic net name of each layout net, by colour refinement with tie breaking."""
    def graph(devices):
        nets = sorted({n for d in devices for n in d['nets']})
        return nets

    def signature(device):
        return device['model'].lower()

    layout_nets = graph(layout_devices)
    schematic_nets = graph(schematic_devices)
    if len(layout_nets) != len(schematic_nets):
        fail(f'layout has {len(layout_nets)} nets on devices, schematic {len(schematic_nets)}: '
             'the layout does not match the schematic')
    colour_l = {n: ('port', layout_ports[n]) if n in layout_ports else ('net',) for n in layout_nets}
    colour_s = {n: ('port', schematic_ports[n]) if n in schematic_ports else ('net',) for n in schematic_nets}
    tie = 0
    while True:
        for _ in range(len(layout_nets) + 2):
            new_l, new_s = {}, {}
            for devices, colour, new in ((layout_devices, colour_l, new_l), (schematic_devices, colour_s, new_s)):
                neighbours = {n: [] for n in colour}
                for device in devices:
                    terminals = tuple(colour[n] for n in device['nets'])
                    for position, net in enumerate(device['nets']):
                        neighbours[net].append((signature(device), position, terminals))
                for net in colour:
                    new[net] = (colour[net], tuple(sorted(neighbours[net], key=repr)))
            table = {}
            for value in sorted(set(new_l.values()) | set(new_s.values()), key=repr):
                table[value] = ('c', len(table))
            new_l = {n: table[v] for n, v in new_l.items()}
            new_s = {n: table[v] for n, v in new_s.items()}
            stable = len(set(new_l.values())) == len(set(colour_l.values()))
            colour_l, colour_s = new_l, new_s
            if stable:
                break
        classes_l, classes_s = {}, {}
        for n, c in colour_l.items():
            classes_l.setdefault(c, []).append(n)
        for n, c in colour_s.items():
            classes_s.setdefault(c, []).append(n)
        if sorted((c, len(v)) for c, v in classes_l.items()) != sorted((c, len(v)) for c, v in classes_s.items()):
            fail('the layout does not match the schematic: nets cannot be named')
        ambiguous = sorted((c for c, v in classes_l.items() if len(v) > 1), key=repr)
        if not ambiguous:
            break
        tie += 1
        first = ambiguous[0]
        colour_l[sorted(classes_l[first])[0]] = ('tie', tie)
        colour_s[sorted(classes_s[first])[0]] = ('tie', tie)
    by_colour = {c: n for n, c in colour_s.items()}
    return {n: by_colour[c] for n, c in colour_l.items()}


def format_value(value):
    return f'{value:.6g}'


def assemble(args, stack):
    recorded = os.path.join(args.work, 'pieces.json')
    if not os.path.isfile(recorded):
        fail(f'record of the prepare stage missing: {recorded}')
    try:
        with open(recorded) as f:
            record = json.load(f)
        labels = {p['label'] for p in record['pieces']}
        for part in record['parts']:
            float(part['r_metal']), float(part['r_vias'])
            if len(part['ends']) != 2:
                fail(f'{recorded}: wire {part["name"]} without two ends')
        for port in record['ports']:
            port['name'], port['label']
    except (ValueError, KeyError, TypeError) as error:
        fail(f'{recorded} is unreadable: {error}')
    pins, devices = parse_devices(read_spice(os.path.join(args.work, 'cut.cir')), args.cell,
                                  os.path.join(args.work, 'cut.cir'), True)
    schematic_ports, schematic_devices = parse_devices(read_spice(args.schematic), args.cell, args.schematic, False)
    rows = read_kpex(os.path.join(args.work, 'kpex.csv'))

    # deck nets: each is one or more of our pieces, or a net with none (substrate, device inside)
    node_of_label = {}
    deck_nets = sorted({n.replace('\\', '') for n in pins} | {n for d in devices for n in d['nets']})
    for net in deck_nets:
        for label in own_labels(net):
            if label not in labels:
                fail(f'cut.cir names {label}, which prepare never placed')
            if label in node_of_label:
                fail(f'piece {label} on two deck nets')
            node_of_label[label] = net
    for label in sorted(labels):
        if label not in node_of_label:
            node_of_label[label] = label
            deck_nets.append(label)

    # taps are wires; wire parts join pieces into the schematic's nets
    whole = Nets()
    for net in deck_nets:
        whole.find(net)
    for device in devices:
        if device['kind'] == 'tap':
            whole.join(*device['nets'])
    tap_join = Nets()
    for device in devices:
        if device['kind'] == 'tap':
            tap_join.join(*device['nets'])
    for part in record['parts']:
        a, b = (node_of_label[l] for l in part['ends'])
        if a is None or b is None:
            fail(f'wire {part["name"]} ends on a piece that no device reaches')
        if a == b:
            fail(f'wire {part["name"]} is shorted: both ends on one net')
        whole.join(a, b)

    # ports
    port_of_node = {}
    for port in record['ports']:
        node = node_of_label.get(port['label'])
        if node is None:
            fail(f'port label {port["name"]} lies on a piece that no device reaches')
        port_of_node.setdefault(whole.find(node), set()).add(port['name'])
    layout_ports = {}
    for node, names in port_of_node.items():
        if len(names) > 1:
            fail(f'ports {sorted(names)} are shorted in the layout')
        layout_ports[node] = names.pop()
    merged = [dict(d, nets=[whole.find(n) for n in d['nets']]) for d in devices if d['kind'] != 'tap']
    schematic_named = {n: n for n in schematic_ports}
    names = match_names(merged, layout_ports, schematic_devices, schematic_named)

    # one node per piece group that taps join; a port piece, else the one with most terminals, keeps the plain name
    members = {}
    for net in deck_nets:
        members.setdefault(whole.find(net), set()).add(tap_join.find(net))
    port_labels = {p['label'] for p in record['ports']}
    node_name = {}
    for root, nodes in members.items():
        base = names.get(root)
        if base is None:
            fail(f'net {root} reaches no device terminal that the schematic has')
        group = {node: [n for n in deck_nets if tap_join.find(n) == node] for node in nodes}
        has_port = {node: any(l in port_labels for n in group[node] for l in own_labels(n)) for node in nodes}
        terminals = {node: sum(d['nets'].count(n) for n in group[node] for d in devices if d['kind'] != 'tap')
                     for node in nodes}
        first_label = {node: min([int(l[len(LABEL):]) for n in group[node] for l in own_labels(n)] or [0])
                       for node in nodes}
        ordered = sorted(nodes, key=lambda node: (not has_port[node], -terminals[node], first_label[node]))
        for index, node in enumerate(ordered):
            for n in group[node]:
                node_name[n] = base if index == 0 else f'{base}__{index}'
    main = {}
    for n, name in node_name.items():
        if '__' not in name:
            main[names[whole.find(n)]] = name

    # capacitances from KPEX onto the schematic nets
    substrate = None
    for device in devices:
        if device['model'] == 'ptap1':
            substrate = names[whole.find(device['nets'][0])]
    for device in devices:
        if substrate is None and device['kind'] in ('npn', 'spiral'):
            substrate = names[whole.find(device['nets'][-1])]
    capacitors = {}
    for net1, net2, value in rows:
        ends = []
        for net in (net1, net2):
            if net in SUBSTRATE_NAMES:
                if substrate is None:
                    fail(f'KPEX net {net} with no substrate terminal in the cell')
                ends.append(substrate)
                continue
            found = {names[whole.find(node_of_label[l])] for l in own_labels(net)
                     if node_of_label.get(l) is not None}
            if len(found) != 1:
                fail(f'KPEX net {net} maps onto {len(found)} nets of the layout, not 1')
            ends.append(found.pop())
        if ends[0] == ends[1]:
            continue
        key = tuple(sorted(ends))
        capacitors[key] = capacitors.get(key, 0.0) + value

    # spiral substrate capacitance at both outer ends
    spirals = []
    for device in devices:
        if device['kind'] != 'spiral':
            continue
        p = device['params']
        for key in ('w', 's', 'd', 'nr_r'):
            if key not in p:
                fail(f'{device["name"]} lacks {key}')
        card = spiral_card(args, device['model'].lower(), p['w'] * 1e6, p['s'] * 1e6, p['d'] * 1e6, int(round(p['nr_r'])))
        value = parse_value(card['c_shield' if record.get('shielded') else 'c_substrate'])
        outer = [device['nets'][0], device['nets'][-2]]
        spirals.append((device, value))
        for net in outer:
            key = (node_name[net], names[whole.find(device['nets'][-1])])
            capacitors.setdefault(('spiral',) + key, 0.0)
            capacitors[('spiral',) + key] += value / 2

    # netlist
    kind_prefix = {'npn': 'XQ', 'mim': 'XC', 'spiral': 'XL', 'res': 'XR'}
    lines = [f'* {args.cell}: generated by hoopgain extract (tools/extract/extract.py); do not edit',
             '* method:',
             '*  devices and connectivity: the kit KLayout LVS deck (sg13g2.lvs, net_only) on a copy whose',
             '*   RF wires (top-cell paths) are cut out; taps are wires; net names by matching to the schematic',
             f'*  wiring capacitance: KPEX {args.kpex_version} 2.5D engine, C mode, MIM caps black-boxed, on a copy',
             '*   without the spiral cells' + (' and without the emitter window' if record['emitter_window_removed'] else '') + ';',
             '*   each KPEX net is mapped to a layout net by labels placed on every metal piece, and its',
             '*   capacitance sits on the first piece of that net',
             '*  RF wire resistance: squares (area / w^2, 0.56 square per bend) times the sheet resistance,',
             '*   plus the via arrays under each landing pad down to Metal1 (cuts in parallel per level)',
             '*  spiral capacitance to ' + ('its Metal1 shield' if record.get('shielded') else 'the substrate') +
             ': the spiral card of hoopgain spiral (models/spiral_cards.tsv),',
             '*   half at each outer terminal, as top-level capacitors',
             f'.subckt {args.cell} ' + ' '.join(schematic_ports)]
    used = set()
    schematic_by_nets = {}
    for device in schematic_devices:
        schematic_by_nets.setdefault((device['model'].lower(), tuple(device['nets'])), []).append(device['name'])
    count = {}
    for device in devices:
        if device['kind'] == 'tap':
            continue
        nets = [node_name[n] for n in device['nets']]
        key = (device['model'].lower(), tuple(names[whole.find(n)] for n in device['nets']))
        candidates = [n for n in schematic_by_nets.get(key, []) if n not in used]
        if candidates:
            name = candidates[0]
            used.add(name)
        else:
            count[device['kind']] = count.get(device['kind'], 0) + 1
            name = f'{kind_prefix[device["kind"]]}{count[device["kind"]]}_extracted'
        p = device['params']
        if device['kind'] == 'npn':
            params = f'Nx={int(round(p.get("nx", 1)))}'
            if device['model'].lower() != 'npn13g2':
                params += f' le={format_value(p["le"])}'
        elif device['kind'] == 'mim':
            params = f'w={format_value(p["w"])} l={format_value(p["l"])}'
        elif device['kind'] == 'res':
            params = f'w={format_value(p["w"])} l={format_value(p["l"])} b={int(round(p.get("b", 0)))}'
        else:
            params = ' '.join(f'{k}={format_value(p[k])}' for k in ('w', 's', 'd')) + f' nr_r={int(round(p["nr_r"]))}'
        lines.append(f'{name} {" ".join(nets)} {device["model"]} {params}')
    wires = []
    for part in record['parts']:
        a, b = (node_name[node_of_label[l]] for l in part['ends'])
        value = part['r_metal'] + part['r_vias']
        lines.append(f'R{part["name"]} {a} {b} {format_value(value)}')
        wires.append((part, a, b, value))
    for index, (key, value) in enumerate(sorted(capacitors.items())):
        if key[0] == 'spiral':
            a, b = key[1], key[2]
        else:
            a, b = main.get(key[0], key[0]), main.get(key[1], key[1])
        if value > 0:
            prefix = 'CS' if key[0] == 'spiral' else 'C'
            lines.append(f'{prefix}{index + 1} {a} {b} {format_value(value)}')
    lines += ['.ends', '']
    text = '\n'.join(lines)

    wire_lines = [f'# {args.cell}: generated by hoopgain extract; RF wires of the extracted netlist',
                  '# resistor node_a node_b ohm layer length_um width_um squares metal_ohm via_ohm']
    for part, a, b, value in wires:
        wire_lines.append(f'R{part["name"]} {a} {b} {format_value(value)} {part["layer"]} {part["length_um"]:.3f} '
                          f'{part["width_um"]:.3f} {part["squares"]:.3f} {format_value(part["r_metal"])} '
                          f'{format_value(part["r_vias"])}')
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out + '.part', 'w') as f:
        f.write(text)
    with open(os.path.splitext(args.out)[0] + '.wires', 'w') as f:
        f.write('\n'.join(wire_lines) + '\n')
    os.replace(args.out + '.part', args.out)
    summary = {'wiring_ff': sum(v for k, v in capacitors.items() if k[0] != 'spiral') * 1e15,
               'spiral_ff': sum(v for k, v in capacitors.items() if k[0] == 'spiral') * 1e15,
               'wires': {p['name']: round(v, 6) for p, a, b, v in wires}}
    print(json.dumps(summary))


def main():
    parser = argparse.ArgumentParser(prog='extract.py')
    parser.add_argument('stage', choices=['prepare', 'assemble', 'all'])
    parser.add_argument('--cell', required=True)
    parser.add_argument('--gds')
    parser.add_argument('--schematic')
    parser.add_argument('--stack', required=True)
    parser.add_argument('--work', required=True)
    parser.add_argument('--out')
    parser.add_argument('--kpex', default='kpex')
    parser.add_argument('--kpex-version', default='')
    parser.add_argument('--keep-emitter-window', action='store_true')
    parser.add_argument('--cards', default='')
    parser.add_argument('--hoopgain', default=os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..',
                                                           'hoopgain', 'bin', 'hoopgain'))
    args = parser.parse_args()
    try:
        if args.out and os.path.exists(args.out):
            os.remove(args.out)
        stack = load_stack(args.stack)
        if args.stage in ('prepare', 'all'):
            if not args.gds:
                fail('prepare needs --gds')
            prepare(args, stack)
        if args.stage in ('assemble', 'all'):
            if not args.schematic or not args.out:
                fail('assemble needs --schematic and --out')
            assemble(args, stack)
    except ExtractError as error:
        print(f'extract: {error}', file=sys.stderr)
        sys.exit(1)


if __name__ == '__main__':
    main()
