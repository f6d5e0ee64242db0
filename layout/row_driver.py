import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (ACTIV_SPACE, bridge, EDGE_MARGIN, extend, Flat, GRID, hpath, hwire, label, landing_towards,
                 layer, M1_SPACE, M2_WIDTH, M3_SPACE, NBULAY_TO_NACTIV, NBULAY_TO_OTHER_NWELL, NWELL_OTHER_NET,
                 NWELL_OVER_NTAP, NWELL_OVER_PACTIV, NWELL_TO_NACTIV, NWELL_WITHOUT_NBULAY, pad_geometry,
                 POLY_WIDTH, RAIL_WIDTH, read_devices, rect, snap, snap_up, vpath, vwire, new_kit, save)
import dice_cell

PINS = ('DEC01', 'DEC23', 'WLEN')   # NAND3 inputs from the VSS end of the stack


# THE ROW AS THE CELL DRAWS IT

def row_frame(dice, frame):
    """Pitch, wordline height, rail sides and well insets of the drawn cell."""
    rails = {}
    for name in ('Metal1', 'Metal2', 'Metal3'):
        for shape in dice.shapes(layer(dice, name + '.text')).each():
            if shape.is_text() and shape.text_string in ('VDDA', 'VSS'):
                rails[shape.text_string] = shape.dtext.y
    height = frame['height']
    if sorted(round(y, 3) for y in rails.values()) != [0, round(height, 3)]:
        raise RuntimeError('dice_cell rails are not on its row edges: %s' % rails)
    boundary = dice.dbbox_per_layer(layer(dice, 'prBoundary'))
    edge = 0 if boundary.empty() else boundary.left
    well = dice.dbbox_per_layer(layer(dice, 'NWell'))
    buried = dice.dbbox_per_layer(layer(dice, 'nBuLay'))
    flipped = rails['VSS'] > rails['VDDA']
    return {
        'height': height,
        'wl_y': height - frame['wl_y'] if flipped else frame['wl_y'],
        'flipped': flipped,
        'well_inset': math.inf if well.empty() else well.left - edge,
        'buried_inset': math.inf if buried.empty() else buried.left - edge,
    }


def fingers(width, limit):
    count = max(1, math.ceil(width / limit - 1e-6))
    while abs(width / count / GRID - round(width / count / GRID)) > 1e-6:
        count += 1
    return count


def gate_column(kit, cell, n, p, x, n_top, p_bottom, mid, offset):
    """Place n under p with their first gates lined up right of x, and join every gate on the
    line mid with one contact at offset from the first gate. Returns the contact and the next x."""
    lead = max(device.local_gates[0].center().x - device.local_activ.left for device in (n, p))
    gate_x = snap_up(x + lead)
    n.place(cell, gate_x, n_top - n.height)
    p.place(cell, gate_x, p_bottom)
    pad = pya.DPoint(snap(gate_x + offset), mid)
    for gate in n.gates:
        rect(cell, 'GatPoly', gate.left, gate.top, gate.right, mid + POLY_WIDTH / 2)
    for gate in p.gates:
        rect(cell, 'GatPoly', gate.left, mid - POLY_WIDTH / 2, gate.right, gate.bottom)
    gates = n.gates + p.gates
    left = min(pad.x, min(gate.left for gate in gates))
    right = max(pad.x, max(gate.right for gate in gates))
    hwire(cell, 'GatPoly', left, right, mid, POLY_WIDTH)
    kit.poly_contact.place(cell, pad.x, pad.y)
    return pad, max(n.activ.right, p.activ.right) + ACTIV_SPACE


# ROW DRIVER

def draw(kit, row):
    # VSS and VDD take the edges where the cell has VSS and VDDA. The NMOS row sits on
    # VSS and the PMOS row under VDD. Every gate is contacted on one line in the gap
    # between them, where each stage's drains also meet.
    devices = read_devices('row_driver')
    layout = kit.layout
    cell = layout.create_cell('row_driver')
    height = row['height']
    pad_reach, shift = pad_geometry(kit)

    # ROWS
    rail_clear = RAIL_WIDTH / 2 + M1_SPACE
    gap = snap_up(max(NWELL_OVER_PACTIV + NWELL_TO_NACTIV, 2 * pad_reach))
    room = height - 2 * rail_clear - gap
    stages = ['sel' + tag for tag in 'cba'] + ['drive' + tag for tag in 'abc']
    n_fingers = {stage: fingers(devices['XN_' + stage]['w'], room / 2) for stage in stages}
    nmos = {stage: Flat(layout, devices['XN_' + stage], n_fingers[stage]) for stage in stages}
    n_top = snap_up(rail_clear + max(device.height for device in nmos.values()))
    # In a tall row the PMOS row moves up, so that this block's own N-well stays narrow
    # enough to get no derived nBuLay, which would come too close to the tap's.
    p_bottom = max(n_top + gap, snap_up(height - NWELL_WITHOUT_NBULAY + NWELL_OVER_PACTIV + GRID))
    p_fingers = {stage: fingers(devices['XP_' + stage]['w'], height - rail_clear - p_bottom) for stage in stages}
    if any(n_fingers['sel' + tag] > 1 or p_fingers['sel' + tag] > 1 for tag in 'abc'):
        raise RuntimeError('row_driver: a NAND3 device does not fit the row in one finger')
    pmos = {stage: Flat(layout, devices['XP_' + stage], p_fingers[stage]) for stage in stages}
    if p_bottom + max(device.height for device in pmos.values()) > height - rail_clear + 1e-6:
        raise RuntimeError('row_driver: devices do not fit a %.3f um row' % height)
    mid = snap(n_top + (p_bottom - n_top) / 2)

    # TAPS
    # Both taps sit on the row edges, shared with the mirrored neighbour row.
    tap_left = EDGE_MARGIN + NWELL_OVER_NTAP
    ntap = kit.ntap(cell, tap_left, height)
    ptap = kit.ptap(cell, tap_left, 0)
    if height - ntap.height() / 2 - NWELL_OVER_NTAP - NBULAY_TO_NACTIV < n_top:
        raise RuntimeError('row_driver: the NMOS row is too close to the N-well tap')
    x = max(ntap.right + NWELL_OVER_NTAP, ptap.right) + ACTIV_SPACE   # clear of the tap's nBuLay

    def place(stage):
        nonlocal x
        pad, x = gate_column(kit, cell, nmos[stage], pmos[stage], x, n_top, p_bottom, mid, -shift)
        return nmos[stage], pmos[stage], pad

    # NAND3
    # Three NMOS in series from VSS (DEC01, DEC23, then WLEN at the output) and three
    # PMOS in parallel. Each input comes in on Metal3 from the left edge and drops on
    # Metal2 to its gate contact. sel_b crosses the parallel PMOS on Metal2.
    # WLEN takes the lowest track, away from DEC23, because every word's stub loads the
    # timer's WLEN. A short row has only two tracks below the gap's line, so DEC01 then
    # enters above it, left of the sel_b crossing.
    step = M2_WIDTH + M3_SPACE
    top = snap(mid - (kit.m2_landing_length - M2_WIDTH))
    lowest = snap_up(step / 2)    # clear of the mirrored row's tracks
    above = snap(mid + kit.m2_landing_length - M2_WIDTH)
    if top - 2 * step >= lowest - 1e-6:
        levels = [top, top - step, lowest]
    elif top - step >= lowest - 1e-6 and above <= height - lowest + 1e-6:
        levels = [above, top, lowest]
    else:
        raise RuntimeError('row_driver: no room for the input tracks')
    nand = []
    for k, stage in enumerate(stages[:3]):
        n, p, pad = place(stage)
        nand.append((n, p))
        landing_towards(kit, cell, pad, -1)
        vpath(cell, 'Metal2', pad.x, levels[k], pad.y, M2_WIDTH)
        kit.via2.place(cell, pad.x, levels[k])
        hpath(cell, 'Metal3', M2_WIDTH / 2, pad.x, levels[k], M2_WIDTH)
        label(cell, 'Metal3', pya.DPoint(M2_WIDTH / 2, levels[k]), PINS[k])
    (n0, p0), (n1, p1), (n2, p2) = nand
    extend(cell, n0.terminal(-1), 0)
    bridge(cell, n0.terminal(+1), n1.terminal(-1))
    bridge(cell, n1.terminal(+1), n2.terminal(-1))
    for strip in (p0.terminal(-1), p1.terminal(+1), p2.terminal(-1)):
        extend(cell, strip, height)
    bridge(cell, p0.terminal(+1), p1.terminal(-1))
    cross_y = p0.terminal(+1).center().y
    shared = pya.DPoint(snap((p0.terminal(+1).center().x + p1.terminal(-1).center().x) / 2), cross_y)
    kit.via1.place(cell, shared.x, shared.y)
    kit.via1.place(cell, p2.terminal(+1).center().x, cross_y)
    hpath(cell, 'Metal2', shared.x, p2.terminal(+1).center().x, cross_y, M2_WIDTH)
    extend(cell, n2.terminal(+1), mid)
    extend(cell, p2.terminal(+1), mid)
    output_x = min(n2.terminal(+1).center().x, p2.terminal(+1).center().x)

    # TAPERED DRIVER
    # Each stage's drains meet on the gap's line, which runs on to the next gate contact.
    for stage in stages[3:]:
        n, p, pad = place(stage)
        hpath(cell, 'Metal1', output_x, pad.x, mid)
        for device, rail in ((n, 0), (p, height)):
            for strip in device.terminals[0::2]:
                extend(cell, strip, rail)
            for strip in device.terminals[1::2]:
                extend(cell, strip, mid)
        drains = [strip.center().x for device in (n, p) for strip in device.terminals[1::2]]
        output_x = min(drains)
        hpath(cell, 'Metal1', output_x, max(drains), mid)
    wl_x = max(drains) + kit.landing_width / 2    # clear of the gate contact when there is one drain
    hpath(cell, 'Metal1', output_x, wl_x, mid)

    # WELL
    well = pya.DBox()
    for device in pmos.values():
        well += device.activ.enlarged(NWELL_OVER_PACTIV, NWELL_OVER_PACTIV)
    well += ntap.enlarged(NWELL_OVER_NTAP, NWELL_OVER_NTAP)
    rect(cell, 'NWell', well.left, p_bottom - NWELL_OVER_PACTIV, well.right, height)

    # OUTLINE
    # The array's wells are on VDDA, so this block's N-well and buried layer keep the
    # spacing to another net's well, less whatever the cell keeps from its own edge.
    buried_right = ntap.right + NWELL_OVER_NTAP
    n_right = max(device.activ.right for device in nmos.values())
    right = snap_up(max(well.right + EDGE_MARGIN,
                        well.right + NWELL_OTHER_NET - row['well_inset'],
                        well.right + NBULAY_TO_OTHER_NWELL - row['buried_inset'],
                        buried_right + NBULAY_TO_OTHER_NWELL - row['well_inset'],
                        n_right + NBULAY_TO_NACTIV - row['buried_inset'],
                        x - ACTIV_SPACE / 2))
    rect(cell, 'prBoundary', 0, 0, right, height)

    # RAILS
    hwire(cell, 'Metal1', 0, right, 0, RAIL_WIDTH)
    hwire(cell, 'Metal1', 0, well.right, height, RAIL_WIDTH)

    # WORDLINE
    kit.via13.place(cell, wl_x, mid)
    vwire(cell, 'Metal2', wl_x, mid - kit.m2_landing_length / 2, mid + kit.m2_landing_length / 2, M2_WIDTH)
    vpath(cell, 'Metal3', wl_x, mid, row['wl_y'], M2_WIDTH)
    hpath(cell, 'Metal3', wl_x, right - M2_WIDTH / 2, row['wl_y'], M2_WIDTH)

    # PORT LABELS
    label(cell, 'Metal3', pya.DPoint(right - M2_WIDTH / 2, row['wl_y']), 'WL')
    label(cell, 'Metal1', pya.DPoint(RAIL_WIDTH / 2, height), 'VDD')
    label(cell, 'Metal1', pya.DPoint(RAIL_WIDTH / 2, 0), 'VSS')

    pins = {name: pya.DPoint(0, y) for name, y in zip(PINS, levels)}
    pins['WL'] = pya.DPoint(right, row['wl_y'])
    if row['flipped']:
        mirror = pya.DTrans(pya.DTrans.M0, 0, height)
        cell.transform(mirror)
        pins = {name: mirror * point for name, point in pins.items()}
    print('row_driver: %.3f x %.3f um, %.3f um from the N-well to the array edge, PMOS in %d fingers'
          % (right, height, right - well.right, p_fingers['drivec']))
    return cell, {'width': right, 'height': height, 'pins': pins}


if __name__ == '__main__':
    kit = new_kit()
    dice, frame = dice_cell.draw(kit)
    cell, _ = draw(kit, row_frame(dice, frame))
    save(cell, globals().get('pictures'))
