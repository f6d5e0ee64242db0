import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (ACTIV_SPACE, bridge, EDGE_MARGIN, extend, Flat, hpath, hwire, label, landing_towards, M1_SPACE,
                 M2_WIDTH, M3_SPACE, NBULAY_TO_NACTIV, NWELL_OVER_NTAP, NWELL_OVER_PACTIV, NWELL_TO_NACTIV,
                 pad_geometry, POLY_WIDTH, RAIL_WIDTH, read_devices, rect, ROOT, snap, snap_up, vpath, new_kit, save)
from row_driver import gate_column

TRACK_PITCH = M2_WIDTH + M3_SPACE


def gate_nets(block):
    nets = {}
    with open(os.path.join(ROOT, 'netlist', block + '.spice')) as netlist:
        for line in netlist:
            fields = line.split(';')[0].split()
            if fields and fields[0].startswith('X'):
                nets[fields[0]] = fields[2]
    return nets


# PREDECODER

def draw(kit):
    # One row with VSS under the NMOS, VDD over the PMOS and the gate contacts on the
    # gap's line, as in the row driver. The address lines and their complements run on
    # Metal3 tracks under the row and drop on Metal2 to the gates. The eight outputs
    # leave on Metal2 at the top edge.
    devices = read_devices('predecoder')
    nets = gate_nets('predecoder')
    layout = kit.layout
    cell = layout.create_cell('predecoder')
    pad_reach, shift = pad_geometry(kit)
    groups = (('dec01', (0, 1)), ('dec23', (2, 3)))

    # TRACKS, BOTTOM UP
    # The true address lines run from the left edge, each group's complements from its inverters.
    order = ['A3', 'A2', 'A1_b', 'A0_b', 'A1', 'A0']
    level = {name: snap(M2_WIDTH + k * TRACK_PITCH) for k, name in enumerate(order)}
    level['A3_b'], level['A2_b'] = level['A1_b'], level['A0_b']

    # ROWS
    gap = snap_up(max(NWELL_OVER_PACTIV + NWELL_TO_NACTIV, 2 * pad_reach))
    mid = snap_up(max(level.values()) + kit.m2_landing_length - M2_WIDTH)
    n_top = snap(mid - gap / 2)
    p_bottom = n_top + gap
    nmos = {name: Flat(layout, spec) for name, spec in devices.items() if spec['kind'] == 'nmos'}
    pmos = {name: Flat(layout, spec) for name, spec in devices.items() if spec['kind'] == 'pmos'}
    n_bottom = n_top - max(device.height for device in nmos.values())
    p_top = p_bottom + max(device.height for device in pmos.values())
    vss_y = snap(n_bottom - M1_SPACE - RAIL_WIDTH / 2)
    vdd_y = snap_up(p_top + M1_SPACE + RAIL_WIDTH / 2)

    # The inverter's gate contact just meets its gate on the left, so that the input's
    # Metal2 drop clears the output's.
    inverter_offset = kit.pad / 2 + POLY_WIDTH / 2
    x = EDGE_MARGIN
    taps = []
    drops = {name: [] for name in level}

    def drop(name, point):
        vpath(cell, 'Metal2', point.x, level[name], point.y, M2_WIDTH)
        kit.via2.place(cell, point.x, level[name])
        drops[name].append(point.x)

    def to_rails(n, p, n_strips, p_strips):
        for strip in n_strips:
            extend(cell, strip, vss_y)
        for strip in p_strips:
            extend(cell, strip, vdd_y)

    outputs = {}
    for group, bits in groups:
        # TAPS  one pair a group keeps every PMOS within the latch-up distance
        # The taps keep the nBuLay that ntap1 draws clear of every PMOS drain.
        ntap = kit.ntap(cell, x + NWELL_OVER_NTAP, vdd_y)
        ptap = kit.ptap(cell, x + NWELL_OVER_NTAP, vss_y)
        if vdd_y - ntap.height() / 2 - NWELL_OVER_NTAP - NBULAY_TO_NACTIV < n_top:
            raise RuntimeError('predecoder: the NMOS row is too close to the N-well tap')
        taps.append(ntap)
        x = max(ntap.right + NWELL_OVER_NTAP, ptap.right) + ACTIV_SPACE

        # ADDRESS COMPLEMENTS
        for bit in bits:
            n, p = nmos['XN_a%d' % bit], pmos['XP_a%d' % bit]
            pad, x = gate_column(kit, cell, n, p, x, n_top, p_bottom, mid, -inverter_offset)
            landing_towards(kit, cell, pad, -1)
            drop(nets['XN_a%d' % bit], pad)
            to_rails(n, p, [n.terminal(-1)], [p.terminal(-1)])
            output = p.terminal(+1).center()
            extend(cell, n.terminal(+1), mid)
            extend(cell, p.terminal(+1), mid)
            kit.via1.place(cell, output.x, output.y)
            drop('A%d_b' % bit, output)

        # NOR2
        # The first input drives the PMOS at VDD and the left NMOS, the second the PMOS
        # at the output and the right NMOS; the two NMOS share their drain.
        for k in range(4):
            name = '%s_%d' % (group, k)
            n1, p1 = nmos['XN_%sa' % name], pmos['XP_%sa' % name]
            n2, p2 = nmos['XN_%sb' % name], pmos['XP_%sb' % name]
            first, x = gate_column(kit, cell, n1, p1, x, n_top, p_bottom, mid, -shift)
            second, x = gate_column(kit, cell, n2, p2, x, n_top, p_bottom, mid, shift)
            for pad, direction, device in ((first, +1, 'XN_%sa' % name), (second, -1, 'XN_%sb' % name)):
                landing_towards(kit, cell, pad, direction)
                drop(nets[device], pad)
            to_rails(n1, p1, [n1.terminal(-1), n2.terminal(+1)], [p1.terminal(-1)])
            bridge(cell, n1.terminal(+1), n2.terminal(-1))
            bridge(cell, p1.terminal(+1), p2.terminal(-1))
            shared = pya.DPoint(snap((n1.terminal(+1).center().x + n2.terminal(-1).center().x) / 2),
                                n1.terminal(+1).center().y)
            output = p2.terminal(+1).center()
            kit.via1.place(cell, shared.x, shared.y)
            kit.via1.place(cell, output.x, output.y)
            vpath(cell, 'Metal2', shared.x, shared.y, output.y, M2_WIDTH)
            hpath(cell, 'Metal2', shared.x, output.x, output.y, M2_WIDTH)
            outputs[name.upper()] = output

    # WELL AND OUTLINE
    well = pya.DBox()
    for device in pmos.values():
        well += device.activ.enlarged(NWELL_OVER_PACTIV, NWELL_OVER_PACTIV)
    for ntap in taps:
        well += ntap.enlarged(NWELL_OVER_NTAP, NWELL_OVER_NTAP)
    rect(cell, 'NWell', well.left, well.bottom, well.right, well.top)
    right = snap_up(max(well.right + EDGE_MARGIN, x - ACTIV_SPACE / 2))
    top = snap_up(well.top + EDGE_MARGIN)
    rect(cell, 'prBoundary', 0, 0, right, top)

    # RAILS
    for y, name in ((vss_y, 'VSS'), (vdd_y, 'VDD')):
        hwire(cell, 'Metal1', 0, right, y, RAIL_WIDTH)
        label(cell, 'Metal1', pya.DPoint(RAIL_WIDTH / 2, y), name)

    # ADDRESS TRACKS
    for name, xs in drops.items():
        start = M2_WIDTH / 2 if not name.endswith('_b') else min(xs)
        hpath(cell, 'Metal3', start, max(xs), level[name], M2_WIDTH)
        if not name.endswith('_b'):
            label(cell, 'Metal3', pya.DPoint(M2_WIDTH / 2, level[name]), name)

    # OUTPUTS
    for name, point in outputs.items():
        vpath(cell, 'Metal2', point.x, point.y, top - M2_WIDTH / 2, M2_WIDTH)
        label(cell, 'Metal2', pya.DPoint(point.x, top - M2_WIDTH / 2), name)
    print('predecoder: %.3f x %.3f um, outputs on Metal2 at the top edge, x %s'
          % (right, top, ' '.join('%.3f' % point.x for point in outputs.values())))
    return cell, {'width': right, 'height': top, 'outputs': {name: pya.DPoint(point.x, top)
                                                             for name, point in outputs.items()}}


if __name__ == '__main__':
    kit = new_kit()
    cell, _ = draw(kit)
    save(cell, globals().get('pictures'))
