#!/usr/bin/env python3
# ------------------------------------------------------------------
# layout_rules.py -- matched groups: centroids, dummies and rings
# ------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db

CENTROID_LIMIT = 0.1     # um, between the halves, in x and in y
WIDTH_TOLERANCE = 0.01   # total w of a half, layout against netlist
ROW_TOLERANCE = 0.01     # um, gate centres of one row
SIZE_TOLERANCE = 0.001   # um, dummy against its neighbour

# SKY130 GDS layers
LAYERS = {
    'nwell':         (64, 20),
    'diff':          (65, 20),
    'tap':           (65, 44),
    'poly':          (66, 20),
    'poly_resistor': (66, 13),
    'licon':         (66, 44),
    'li':            (67, 20),
    'mcon':          (67, 44),
    'met1':          (68, 20),
    'via':           (68, 44),
    'met2':          (69, 20),
    'via2':          (69, 44),
    'met3':          (70, 20),
    'via3':          (70, 44),
    'met4':          (71, 20),
    'capm':          (89, 44),
    'nsdm':          (93, 44),
    'psdm':          (94, 20),
}
LABELS = {
    'li':   (67, 5),
    'met1': (68, 5),
    'met2': (69, 5),
    'met3': (70, 5),
    'met4': (71, 5),
}
STACK = ['licon', 'li', 'mcon', 'met1', 'via', 'met2', 'via2', 'met3', 'via3', 'met4']


class InputError(Exception):
    pass


# ------------------------------------------------------------------
# Groups file
# ------------------------------------------------------------------

def read_groups(path):
    """Gives {group: {half: (drain, gate, source)}} in file order."""
    try:
        with open(path) as channel:
            text = channel.read()
    except OSError as error:
        raise InputError('cannot read the groups file %s (%s)' % (path, error.strerror))
    groups = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split('#')[0].split()
        if not words:
            continue
        if len(words) != 5 or words[1] not in ('a', 'b'):
            raise InputError('unparsed line %d of the groups file: %s' % (number, line.strip()))
        group, half = words[0], words[1]
        if half in groups.setdefault(group, {}):
            raise InputError('half %s of group %s is given twice in the groups file' % (half, group))
        groups[group][half] = tuple(words[2:])
    if not groups:
        raise InputError('the groups file %s names no group' % path)
    for group, halves in groups.items():
        if len(halves) != 2:
            raise InputError('group %s has one half in the groups file' % group)
    return groups


# ------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------

def value_of(text):
    return float(text[:-1] if text.lower().endswith('u') else text)


def read_netlist(path):
    """Gives the MOS devices as (drain, gate, source, w, l), nets without
    their __ piece suffix."""
    try:
        with open(path) as channel:
            text = channel.read()
    except OSError as error:
        raise InputError('cannot read the netlist %s (%s)' % (path, error.strerror))
    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith('+') and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + ' ' + line[1:])
        else:
            lines.append((line_number, line))

    devices = []
    for line_number, line in lines:
        words = line.split()
        if not words or words[0][0] in '*.RrCc':
            continue
        if words[0][0] not in 'Xx':
            raise InputError('unparsed line %d of the netlist: %s' % (line_number, line.strip()))
        positional = [word for word in words if '=' not in word]
        parameters = dict(word.lower().split('=', 1) for word in words if '=' in word)
        model = positional[-1]
        if 'fet' not in model:
            continue
        nets = [net.split('__')[0] for net in positional[1:-1]]
        try:
            if len(nets) != 4:
                raise ValueError
            devices.append((nets[0], nets[1], nets[2], value_of(parameters['w']), value_of(parameters['l'])))
        except (KeyError, ValueError):
            raise InputError('unparsed device on line %d of the netlist: %s' % (line_number, line.strip()))
    return devices


# ------------------------------------------------------------------
# Layout extraction
# ------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise InputError('no GDS at %s' % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError('KLayout cannot read the GDS %s (%s)' % (path, str(error).split('\n')[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError('the GDS %s has %d top cells, not one' % (path, len(tops)))
    tops[0].flatten(True)
    return layout, tops[0]


def centroid(region, dbu):
    """Area and area-weighted centre of a region, in um2 and um."""
    area = sx = sy = 0.0
    for polygon in region.each():
        for hull in [list(polygon.each_point_hull())] + [
                list(polygon.each_point_hole(index)) for index in range(polygon.holes())]:
            for first, second in zip(hull, hull[1:] + hull[:1]):
                cross = first.x * second.y - second.x * first.y
                area += cross
                sx += (first.x + second.x) * cross
                sy += (first.y + second.y) * cross
    area /= 2
    return abs(area) * dbu * dbu, sx / (6 * area) * dbu, sy / (6 * area) * dbu


def extract(layout, top):
    """Gives the MOS devices (dicts) and the nets of every label name."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}

    # resistor bodies are cut out so that a resistor does not short its ends
    poly = layers['poly'] - layers['poly_resistor']
    l2n.register(poly, 'poly_conducting')

    # via3 on capm lands on the MiM top plate, not on met3
    via3 = layers['via3'] - layers['capm']
    l2n.register(via3, 'via3_metal')
    stack = [via3 if name == 'via3' else layers[name] for name in STACK]

    bulk = l2n.make_layer('bulk')
    terminals = []
    for kind, implant, well in (('PMOS', 'psdm', layers['nwell']), ('NMOS', 'nsdm', bulk)):
        active = layers['diff'] & layers[implant]
        gate = active & layers['poly']
        source_drain = active - gate
        l2n.register(gate, kind + '_gate')
        l2n.register(source_drain, kind + '_sd')
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(kind),
                            {'SD': source_drain, 'G': gate, 'P': poly, 'W': well})
        terminals.append(source_drain)

    for region in terminals + [poly, layers['tap'], bulk, layers['nwell']] + stack:
        l2n.connect(region)
    for region in terminals + [poly, layers['tap']]:
        l2n.connect(region, layers['licon'])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for metal, pair in LABELS.items():
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*pair), metal + '_label'))
    l2n.extract_netlist()

    circuit = l2n.netlist().top_circuit()
    names = {}
    for net in circuit.each_net():
        for name in filter(None, net.name.split(',')):
            names.setdefault(name, set()).add(net.cluster_id)

    devices = []
    for device in circuit.each_device():
        classes = device.device_class()
        nets = {}
        for terminal in 'SGD':
            net = device.net_for_terminal(classes.terminal_id(terminal))
            nets[terminal] = net.cluster_id if net else None
        gate_net = device.net_for_terminal(classes.terminal_id('G'))
        reference = [terminal for terminal in gate_net.each_terminal()
                     if terminal.device().id() == device.id() and terminal.terminal_id() == classes.terminal_id('G')]
        gate = db.Region()
        for region in l2n.shapes_of_terminal(reference[0]).values():
            gate += region
        if gate.is_empty():
            raise InputError('no gate shape found for device %s' % device.expanded_name())
        area, x, y = centroid(gate.merged(), layout.dbu)
        devices.append({'name': device.expanded_name(), 'nets': nets, 'w': device.parameter('W'),
                        'l': device.parameter('L'), 'gate': gate, 'area': area, 'x': x, 'y': y,
                        'dummy': nets['S'] == nets['G'] == nets['D'] is not None})
    return devices, names


def tap_holes(layout, top):
    """The holes of the merged tap region, as regions."""
    tap = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS['tap']))).merged()
    holes = []
    for polygon in tap.each():
        for index in range(polygon.holes()):
            holes.append(db.Region(db.Polygon(list(polygon.each_point_hole(index)))))
    return holes


# ------------------------------------------------------------------
# Checks of one group
# ------------------------------------------------------------------

def half_devices(devices, names, nets):
    drain, gate, source = (names[net] for net in nets)
    found = []
    for device in devices:
        terminals = device['nets']
        if terminals['G'] not in gate:
            continue
        if (terminals['D'] in drain and terminals['S'] in source) or \
                (terminals['S'] in drain and terminals['D'] in source):
            found.append(device)
    return found


def count(devices):
    return '%d device%s' % (devices, '' if devices == 1 else 's')


def gates(total):
    return '%d gate%s' % (total, '' if total == 1 else 's')


def cross_check(half, layout_devices, netlist_devices, nets):
    drain, gate, source = nets
    listed = [device for device in netlist_devices
              if device[1] == gate and {device[0], device[2]} == {drain, source}]
    if not listed:
        return 'half %s has no device in the netlist' % half
    if not layout_devices:
        return 'half %s has no device in the layout' % half
    if len(listed) != len(layout_devices):
        return 'half %s has %s in the netlist, %d in the layout' % (half, count(len(listed)), len(layout_devices))
    netlist_w = sum(device[3] for device in listed)
    layout_w = sum(device['w'] for device in layout_devices)
    if abs(layout_w - netlist_w) > WIDTH_TOLERANCE * netlist_w:
        return 'half %s totals w %.3f um in the netlist, %.3f um in the layout' % (half, netlist_w, layout_w)
    netlist_l = sorted({round(device[4], 3) for device in listed})
    layout_l = sorted({round(device['l'], 3) for device in layout_devices})
    if netlist_l != layout_l:
        return 'half %s has l %s um in the netlist, %s um in the layout' % (
            half, ' '.join('%g' % value for value in netlist_l), ' '.join('%g' % value for value in layout_l))
    return None


def half_centroid(devices):
    area = sum(device['area'] for device in devices)
    return (sum(device['x'] * device['area'] for device in devices) / area,
            sum(device['y'] * device['area'] for device in devices) / area)


def inside(gate, hole):
    return gate.bbox().inside(hole.bbox()) and (gate - hole).is_empty()


def ring_hole(holes, group, devices):
    """The smallest tap hole holding the whole group; None, or a hole
    holding another device's gate, when there is none."""
    found = [hole for hole in holes if all(inside(device['gate'], hole) for device in group)]
    if not found:
        return None, 'no closed guard ring around the group'
    hole = min(found, key=lambda region: region.area())
    members = {id(device) for device in group}
    others = [device for device in devices if id(device) not in members and not device['dummy']
              and hole.bbox().overlaps(device['gate'].bbox()) and not (device['gate'] & hole).is_empty()]
    if others:
        return None, 'no closed guard ring around the group alone (%s of other devices inside)' % gates(len(others))
    return hole, None


def rows_in(hole, devices):
    held = sorted((device for device in devices if inside(device['gate'], hole)), key=lambda device: device['y'])
    rows = []
    for device in held:
        if rows and device['y'] - rows[-1][0]['y'] <= ROW_TOLERANCE:
            rows[-1].append(device)
        else:
            rows.append([device])
    return [sorted(row, key=lambda device: device['x']) for row in rows]


def end_fault(row, row_number, end):
    index, neighbour = (0, 1) if end == 'left' else (-1, -2)
    device = row[index]
    if not device['dummy']:
        return 'no dummy at the %s end of row %d' % (end, row_number)
    if len(row) > 1:
        other = row[neighbour]
        if abs(device['w'] - other['w']) > SIZE_TOLERANCE or abs(device['l'] - other['l']) > SIZE_TOLERANCE:
            return 'the dummy at the %s end of row %d is w %g l %g um, its neighbour w %g l %g um' % (
                end, row_number, device['w'], device['l'], other['w'], other['l'])
    return None


def check_group(group, halves, devices, names, holes, netlist_devices):
    """Gives the figures and the failure reasons of one group."""
    unlabelled = sorted({net for nets in halves.values() for net in nets if net not in names})
    if unlabelled:
        return '', ['no label in the GDS for net %s' % ', '.join(unlabelled)]

    found = {half: half_devices(devices, names, nets) for half, nets in sorted(halves.items())}
    reasons = [reason for reason in (cross_check(half, found[half], netlist_devices, halves[half])
                                     for half in sorted(halves)) if reason]
    figures = ['units %d+%d' % (len(found['a']), len(found['b']))]
    if not found['a'] or not found['b']:
        return '  '.join(figures), reasons

    (ax, ay), (bx, by) = half_centroid(found['a']), half_centroid(found['b'])
    dx, dy = round(ax - bx, 6) + 0.0, round(ay - by, 6) + 0.0
    figures.append('centroid dx %.3f um dy %.3f um' % (dx, dy))
    for axis, value in (('x', dx), ('y', dy)):
        if abs(value) > CENTROID_LIMIT:
            reasons.append('centroids differ by %.3f um in %s' % (abs(value), axis))

    group_devices = found['a'] + found['b']
    hole, reason = ring_hole(holes, group_devices, devices)
    if reason:
        figures += ['dummies -', 'ring open']
        return '  '.join(figures), reasons + [reason]

    ends = []
    for end in ('left', 'right'):
        faults = [end_fault(row, row_number, end) for row_number, row in enumerate(rows_in(hole, devices), 1)]
        faults = [fault for fault in faults if fault]
        reasons += faults
        if not faults:
            ends.append(end)
    figures += ['dummies %s' % (' '.join(ends) or 'none'), 'ring closed']
    return '  '.join(figures), reasons


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def run(arguments):
    groups = read_groups(arguments.groups)
    netlist_devices = read_netlist(arguments.netlist)
    layout, top = read_layout(arguments.gds)
    devices, names = extract(layout, top)
    holes = tap_holes(layout, top)

    # two group nets on one layout net would let a shorted device match
    labelled = sorted({net for halves in groups.values() for nets in halves.values() for net in nets} & set(names))
    for index, net in enumerate(labelled):
        for other in labelled[index + 1:]:
            if names[net] & names[other]:
                raise InputError('labels %s and %s are on one net in the GDS' % (net, other))

    width = max(len(group) for group in groups)
    failed = 0
    for group, halves in groups.items():
        figures, reasons = check_group(group, halves, devices, names, holes, netlist_devices)
        verdict = 'fail: ' + '; '.join(reasons) if reasons else 'pass'
        print('  '.join(part for part in (group.ljust(width), figures, verdict) if part))
        failed += bool(reasons)
    if failed:
        print('layout rules failed: %d of %d groups fail' % (failed, len(groups)))
        return 1
    print('layout rules: %d groups pass' % len(groups))
    return 0


def main():
    parser = argparse.ArgumentParser(description='Checks the matched groups of a layout.')
    parser.add_argument('--gds', required=True)
    parser.add_argument('--netlist', required=True)
    parser.add_argument('--groups', required=True)
    try:
        arguments = parser.parse_args()
    except SystemExit as stop:
        return 1 if stop.code else 0
    try:
        return run(arguments)
    except InputError as error:
        print('layout rules failed: %s' % error)
        return 1


if __name__ == '__main__':
    sys.exit(main())
