#!/usr/bin/env python3
# ------------------------------------------------------------------
# draw.py -- small matched-pair layouts and netlists for the rules
# ------------------------------------------------------------------
#
# The GDS and netlist of every case below are written into the folder
# named on the command line, at test time, and are not committed.

import os
import sys

import klayout.db as db

LAYERS = {
    'nwell':      (64, 20),
    'diff':       (65, 20),
    'tap':        (65, 44),
    'poly':       (66, 20),
    'licon':      (66, 44),
    'li':         (67, 20),
    'mcon':       (67, 44),
    'met1':       (68, 20),
    'met1_label': (68, 5),
    'via':        (68, 44),
    'met2':       (69, 20),
    'nsdm':       (93, 44),
    'psdm':       (94, 20),
}

# Sizes in um
WIDTH = 2.0            # gate width of a unit
LENGTH = 0.5
PITCH = 2.5            # unit to unit in a row
ROW_PITCH = 3.2        # second row above the first
TRACK_PITCH = 0.8
RING_WIDTH = 0.4
NETS = {'a': ('da', 'ga', 's'), 'b': ('db', 'gb', 's')}
TRACKS = ['s', 'da', 'db', 'ga', 'gb']
MODEL = 'sky130_fd_pr__nfet_g5v0d10v5'


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y):
        self.square('licon', x, y, 0.17)
        self.square('li', x, y, 0.33)
        self.square('mcon', x, y, 0.17)
        self.square('met1', x, y, 0.34)

    def via(self, x, y):
        self.square('via', x, y, 0.15)
        self.square('met1', x, y, 0.34)
        self.square('met2', x, y, 0.34)

    def label(self, text, x, y):
        self.cell.shapes(self.layers['met1_label']).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# ------------------------------------------------------------------
# One unit
# ------------------------------------------------------------------

def unit(drawing, x0, y0, kind, width, up, implant):
    """Draws a unit whose row runs from y0 to y0 + WIDTH; gives the
    contact points of source, drain and gate."""
    side = -1 if up else 1

    def y(local):
        return y0 + WIDTH - local if up else y0 + local

    bottom = (WIDTH - width) / 2
    drawing.box('diff', x0, y(bottom), x0 + 1.7, y(bottom + width))
    drawing.box(implant, x0 - 0.125, y(bottom - 0.125), x0 + 1.825, y(bottom + width + 0.125))
    drawing.box('poly', x0 + 0.6, y(-0.9), x0 + 0.6 + LENGTH, y(WIDTH + 0.3))

    source = (x0 + 0.3, y(WIDTH / 2))
    drain = (x0 + 1.4, y(WIDTH / 2))
    gate = (x0 + 0.6 + LENGTH / 2, y(-0.6))
    for point in (source, drain, gate):
        drawing.contact(*point)

    # dummy: source, drain and gate tied in metal1
    if kind == 'dummy':
        drawing.box('met1', source[0] - 0.17, y(WIDTH / 2), source[0] + 0.17, gate[1] - side * 0.17)
        drawing.box('met1', drain[0] - 0.17, y(WIDTH / 2), drain[0] + 0.17, gate[1] - side * 0.17)
        drawing.box('met1', source[0] - 0.17, gate[1] - side * 0.17, drain[0] + 0.17, gate[1] + side * 0.17)
    return {'source': source, 'drain': drain, 'gate': gate}


# ------------------------------------------------------------------
# Ring, tracks and labels
# ------------------------------------------------------------------

def ring(drawing, inner, gap, implant):
    x1, y1, x2, y2 = inner
    outer = (x1 - RING_WIDTH, y1 - RING_WIDTH, x2 + RING_WIDTH, y2 + RING_WIDTH)
    sides = [
        (outer[0], outer[1], outer[2], y1),
        (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2),
        (x2, y1, outer[2], y2),
    ]
    for side in sides:
        for layer in ('tap', 'li', implant):
            drawing.box(layer, *side)

    # gap: cut through the right side of the ring
    if gap:
        middle = (y1 + y2) / 2
        region = db.Region(db.Box(db.DBox(x2 - 0.01, middle - 0.25, outer[2] + 0.01, middle + 0.25).to_itype(0.001)))
        for layer in ('tap', 'li'):
            shapes = drawing.cell.shapes(drawing.layers[layer])
            kept = db.Region(shapes) - region
            shapes.clear()
            shapes.insert(kept)

    # licon along bottom and top
    x = x1
    while x < x2:
        for y in (y1 - RING_WIDTH / 2, y2 + RING_WIDTH / 2):
            drawing.square('licon', x, y, 0.17)
        x += 1.0
    return outer


def tracks(drawing, first_y, step, left, right):
    """Metal1 tracks, one per net; gives the y of each."""
    found = {}
    for index, net in enumerate(TRACKS):
        y = first_y + step * index * TRACK_PITCH
        drawing.box('met1', left, y - 0.15, right, y + 0.15)
        drawing.label(net, left + 0.3, y)
        found[net] = y
    return found


def strap(drawing, point, track_y):
    x, y = point
    drawing.via(x, y)
    drawing.box('met2', x - 0.15, y, x + 0.15, track_y)
    drawing.via(x, track_y)


# ------------------------------------------------------------------
# One case
# ------------------------------------------------------------------

def draw(name, rows, folder, gap=False, pmos=False, short=None, nested=False):
    """rows: per row a list of units (kind, dx, dy, width); row 1 is
    strapped down, row 2 up."""
    drawing = Drawing(name)
    implant, tap_implant = ('psdm', 'nsdm') if pmos else ('nsdm', 'psdm')
    placed = []
    for row_index, row in enumerate(rows):
        up = row_index == 1
        for column, (kind, dx, dy, width) in enumerate(row):
            x0 = column * PITCH + dx
            y0 = row_index * ROW_PITCH + dy
            points = unit(drawing, x0, y0, kind, width, up, implant)
            placed.append((kind, up, width, points))

    # ring around the units
    extent = max(len(row) for row in rows) * PITCH
    top = (len(rows) - 1) * ROW_PITCH + WIDTH + (0.9 if len(rows) > 1 else 0.3)
    inner = (-0.6, -1.4, extent - 0.2, top + 0.5)
    outer = ring(drawing, inner, gap, tap_implant)

    # nested: a second ring around the first and a unit between the two
    if nested:
        unit(drawing, outer[2] + 1.0, 0, 'foreign', WIDTH, False, implant)
        outer = ring(drawing, (outer[0] - 1.0, outer[1] - 1.0, outer[2] + 3.3, outer[3] + 1.0), False, tap_implant)
    if pmos:
        drawing.box('nwell', outer[0] - 0.6, outer[1] - 0.6, outer[2] + 0.6, outer[3] + 0.6)

    # tracks below the ring for row 1, above it for row 2, joined by
    # metal2 columns at the left
    left = outer[0] - 1.0 - TRACK_PITCH * len(TRACKS)
    right = outer[2] + 0.5
    below = tracks(drawing, outer[1] - 1.0, -1, left, right)
    above = tracks(drawing, outer[3] + 1.0, 1, left, right) if len(rows) > 1 else None
    if above:
        for index, net in enumerate(TRACKS):
            x = outer[0] - 1.0 - TRACK_PITCH * index
            strap(drawing, (x, below[net]), above[net])

    # short: two tracks joined at the right
    if short:
        strap(drawing, (right - 0.3, below[short[0]]), below[short[1]])

    for kind, up, width, points in placed:
        if kind not in NETS:
            continue
        drain, gate, source = NETS[kind]
        lines = above if up else below
        strap(drawing, points['source'], lines[source])
        strap(drawing, points['drain'], lines[drain])
        strap(drawing, points['gate'], lines[gate])

    drawing.layout.write(os.path.join(folder, name + '.gds'))
    write_netlist(name, placed, folder, model='sky130_fd_pr__pfet_g5v0d10v5' if pmos else MODEL)


def write_netlist(name, placed, folder, change=None, model=None):
    """Written in the form Magic extracts: nets in pieces, parasitics,
    continuation lines. change(index, w, l) may alter the index-th unit
    of the pair or drop it."""
    model = model or MODEL
    bulk = 'vdd' if 'pfet' in model else 'vss'
    lines = ['* %s, generated by draw.py in the form Magic extracts' % name, '.subckt %s s da db ga gb' % name]
    index = 0
    for number, (kind, up, width, points) in enumerate(placed):
        if kind in NETS:
            drain, gate, source = NETS[kind]
            nets = ['%s__a_%d_0t%d' % (drain, number, number), '%s__label%dxt%d' % (gate, number, number),
                    '%s__a_%d_1t%d' % (source, number, number), bulk]
        else:
            own = 'net_%d_5_n2_0' % number
            nets = [own + '__a_%d_2t0' % number, own, own + '__a_%d_3t1' % number, bulk]
            if kind == 'foreign':
                nets = ['net_%d_1_n1_0' % number, 'net_%d_2_n1_0' % number, 'net_%d_3_n1_0' % number, bulk]
        w, l = width, LENGTH
        if change and kind in NETS:
            altered = change(index, w, l)
            index += 1
            if altered is None:
                continue
            w, l = altered
        lines.append('X%d %s %s ad=0.58 pd=4.29 as=0.58 ps=4.29' % (number, ' '.join(nets), model))
        lines.append('+ w=%g l=%g' % (w, l))
        lines.append('R%d %s %s 0.25' % (number, nets[0], nets[0].split('__')[0]))
        lines.append('C%d %s vss 0.12f' % (number, nets[1]))
    lines.append('.ends %s' % name)
    with open(os.path.join(folder, name + '.spice'), 'w') as channel:
        channel.write('\n'.join(lines) + '\n')


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

def row(kinds, shift=None, widths=None):
    """Units of one row; shift = (column, dx, dy), widths = {column: w}."""
    units = []
    for column, kind in enumerate(kinds):
        dx, dy = (shift[1], shift[2]) if shift and shift[0] == column else (0, 0)
        w = (widths or {}).get(column, WIDTH)
        units.append(({'D': 'dummy', 'A': 'a', 'B': 'b', 'X': 'foreign'}[kind], dx, dy, w))
    return units


def main():
    if len(sys.argv) != 2:
        sys.exit('usage: draw.py FOLDER')
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    draw('correct', [row('DABBAD')], folder)
    draw('side_by_side', [row('DAABBD')], folder)
    draw('missing_left', [row('ABBAD')], folder)
    draw('missing_right', [row('DABBA')], folder)
    draw('ring_gap', [row('DABBAD')], folder, gap=True)
    draw('foreign_inside', [row('DABBAXD')], folder)
    draw('nested', [row('DABBAD')], folder, nested=True)
    draw('nested_inside', [row('DABBAXD')], folder, nested=True)
    draw('drains_shorted', [row('DABBAD')], folder, short=('da', 'db'))
    draw('dummy_narrow', [row('DABBAD', widths={0: 1.5})], folder)
    draw('dummy_narrow_right', [row('DABBAD', widths={5: 1.5})], folder)

    # one unit moved; half the move shows in the centroid
    draw('offset_inside', [row('DABBAD', shift=(1, 0.18, 0))], folder)
    draw('offset_past', [row('DABBAD', shift=(1, 0.22, 0))], folder)
    draw('offset_past_b', [row('DABBAD', shift=(2, 0.22, 0))], folder)

    # two rows of p units
    draw('two_rows', [row('DABD'), row('DBAD')], folder, pmos=True)
    draw('two_rows_missing', [row('DABD'), row('DBA')], folder, pmos=True)

    # A unit moved in y would leave its row, so the y offset comes from
    # widths: the wider units of one half sit in the lower row, those of
    # the other half in the upper row. The rows' gate centres are 3.2 um apart, and the offset is
    # 3.2 um (2 - w) / (2 + w).
    for name, narrow in (('offset_y_inside', 1.890), ('offset_y_past', 1.868)):
        draw(name, [row('DABD', widths={2: narrow, 3: narrow}),
                    row('DBAD', widths={2: narrow, 3: narrow})], folder, pmos=True)
    draw('offset_y_past_b', [row('DABD', widths={0: 1.868, 1: 1.868}),
                             row('DBAD', widths={0: 1.868, 1: 1.868})], folder, pmos=True)

    # netlists that disagree with the correct layout; the first unit of
    # half a widened or narrowed moves the half's total w by half as much
    placed = [(kind, False, WIDTH, None) for kind in ('dummy', 'a', 'b', 'b', 'a', 'dummy')]
    write_netlist('count_short', placed, folder, lambda index, w, l: None if index == 3 else (w, l))
    write_netlist('count_extra', placed + [('a', False, WIDTH, None)], folder)
    for name, factor in (('width_inside', 1.018), ('width_past', 1.022),
                         ('width_inside_low', 0.982), ('width_past_low', 0.978)):
        write_netlist(name, placed, folder, lambda index, w, l, factor=factor: (w * factor, l) if index == 0 else (w, l))
    write_netlist('length_differs', placed, folder, lambda index, w, l: (w, 0.6) if index == 1 else (w, l))
    with open(os.path.join(folder, 'netlist_garbled.spice'), 'w') as channel:
        channel.write('* garbled, generated by draw.py\nX0 da ga s vss sky130_fd_pr__nfet_g5v0d10v5 w=two l=0.5\n')

    # a few junk bytes where a GDS should be
    with open(os.path.join(folder, 'garbled.gds'), 'wb') as channel:
        channel.write(b'\x00\x06\x00\x02\xff\x17junk')


if __name__ == '__main__':
    main()
