import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (ACTIV_SPACE, bridge, centred_tap, EDGE_MARGIN, extend, Flat, gate_contact, GRID, hpath, join,
                 label, landing_towards, LAYERS, M1_AREA, M1_SPACE, M2_AREA, M2_SPACE, M2_WIDTH,
                 NBULAY_TO_OTHER_NWELL, NWELL_OVER_NTAP, NWELL_OVER_PACTIV, NWELL_TO_NACTIV, NWELL_WITHOUT_NBULAY,
                 pad_geometry, PSD_OVER_PGATE, PSD_SPACE, PSD_TO_NTAP, RAIL_WIDTH, read_devices, rect, snap,
                 snap_up, TAP_LENGTH, TAP_PSD, TRACK_STEP, vpath, vwire, new_kit, save)
import dice_cell

# Device columns from left to right, NMOS under PMOS. The outer columns hold the
# enable devices of the two stacks, each with a gate of its own; the others share
# one gate between their NMOS and PMOS.
COLUMNS = (
    ('XN_bl_en', 'XP_bl_en'),
    ('XN_bl', 'XP_bl_hold'),
    ('XN_inv1', 'XP_inv1'),
    ('XN_inv2', 'XP_inv2'),
    ('XN_en', 'XP_en'),
    ('XN_blb', 'XP_blb_hold'),
    ('XN_blb_en', 'XP_blb_en'),
)


def landing(kit, cell, point, direction):
    """Metal1 under a Via1 on a gate contact, stretched up (direction +1) or down for M1.d,
    because the strips beside the contact leave no room along the row."""
    height = snap_up(M1_AREA / kit.landing_width)
    near = point.y - direction * kit.landing_height / 2
    rect(cell, 'Metal1', point.x - kit.landing_width / 2, near, point.x + kit.landing_width / 2,
         near + direction * height)


def via_stack(kit, cell, point, direction, across=False):
    """Via1 and Via2 from a gate contact (direction as for landing) or a strip (0) up to Metal3.
    Where a Metal2 track passes over or under, the Metal2 landing lies along the row."""
    kit.via1.place(cell, point.x, point.y)
    kit.via2.place(cell, point.x, point.y)
    if direction:
        landing(kit, cell, point, direction)
    if across:
        hpath(cell, 'Metal2', point.x - kit.m2_landing_length / 2 + M2_WIDTH / 2,
              point.x + kit.m2_landing_length / 2 - M2_WIDTH / 2, point.y, M2_WIDTH)
    else:
        half = snap_up(math.sqrt(M2_AREA)) / 2
        rect(cell, 'Metal2', point.x - half, point.y - half, point.x + half, point.y + half)


# WRITE DRIVER

def draw(kit, frame):
    # BL, BLB: top and bottom edges, Metal2, on the cell's bitline tracks
    # D: bottom edge, Metal2, under the data inverter's gate contact
    # WDEN: left and right edges, Metal3, on the bus over the NMOS gate contacts
    # VDD: left and right edges, Metal1, on the rail over the PMOS row
    # VSS: left and right edges, Metal1, on the rail under the NMOS row
    bl_x, blb_x, width = frame['bl_x'], frame['blb_x'], frame['width']
    devices = read_devices('write_driver')
    layout = kit.layout
    cell = layout.create_cell('write_driver')
    centre = snap((bl_x + blb_x) / 2)
    pad_reach, shift = pad_geometry(kit)
    columns = [(Flat(layout, devices[n]), Flat(layout, devices[p])) for n, p in COLUMNS]
    (n_bl_en, p_bl_en), (n_bl, p_bl_hold), inv1, inv2, enable, (n_blb, p_blb_hold), (n_blb_en, p_blb_en) = columns

    # ROWS, BOTTOM UP
    # All gate contacts sit in the gap between the rows, on a lower and an upper
    # line with one Metal2 track between them. Only the PMOS enable gates use the
    # upper line.
    n_height = max(n.height for n, _ in columns)
    p_height = max(p.height for _, p in columns)
    vss_y = snap_up(max(PSD_SPACE / 2 + TAP_PSD + TAP_LENGTH / 2, M1_SPACE / 2 + RAIL_WIDTH / 2))
    n_top = snap_up(vss_y + RAIL_WIDTH / 2 + M1_SPACE + n_height)
    lower_y = snap(n_top + pad_reach)
    middle_y = lower_y + TRACK_STEP
    upper_y = middle_y + TRACK_STEP
    p_bottom = snap_up(max(upper_y + pad_reach, n_top + NWELL_TO_NACTIV + NWELL_OVER_PACTIV))
    p_top = p_bottom + p_height
    tap_y = snap(p_top + PSD_OVER_PGATE + PSD_TO_NTAP + TAP_LENGTH / 2)
    well_top = tap_y + TAP_LENGTH / 2 + NWELL_OVER_NTAP
    if well_top - (p_bottom - NWELL_OVER_PACTIV) > NWELL_WITHOUT_NBULAY:
        raise RuntimeError('write_driver: the N-well is tall enough to get derived nBuLay')
    # The tap's buried layer keeps NBL.d from a VDDA well that keeps its own
    # EDGE_MARGIN beyond the top edge.
    height = snap_up(well_top + max(EDGE_MARGIN, NBULAY_TO_OTHER_NWELL - EDGE_MARGIN))

    # COLUMNS, CENTRED BETWEEN THE BITLINES
    # The N-well runs from edge to edge and joins the next column's, so only the
    # PMOS implant keeps clear of the edges. What room is left spreads the columns.
    leads = [max(device.local_gates[0].center().x - device.local_activ.left for device in pair) for pair in columns]
    tails = [max(device.local_activ.right - device.local_gates[0].center().x for device in pair)
             for pair in columns]
    implant = max(p.local_activ.left - p.variant.dbbox_per_layer(layout.layer(*LAYERS['pSD'])).left
                  for _, p in columns)
    room = 2 * min(centre, width - centre) - 2 * (implant + PSD_SPACE / 2)
    spread = sum(leads) + sum(tails)
    space = math.floor((room - spread) / (len(columns) - 1) / GRID) * GRID
    if space < ACTIV_SPACE:
        raise RuntimeError('write_driver: seven columns do not fit the %.3f um column' % width)
    x = snap(centre - (spread + space * (len(columns) - 1)) / 2)
    for lead, tail, (n, p) in zip(leads, tails, columns):
        n.place(cell, x + lead, n_top - n.height)
        p.place(cell, x + lead, p_bottom)
        x += lead + tail + space

    # WELL, TAPS AND RAILS
    # One implant covers the PMOS row, so that the short devices leave no notch.
    rect(cell, 'NWell', 0, p_bottom - NWELL_OVER_PACTIV, width, well_top)
    implant_box = pya.DBox()
    for _, p in columns:
        implant_box += p.activ.enlarged(implant, 0)
    rect(cell, 'pSD', implant_box.left, p_bottom - PSD_OVER_PGATE, implant_box.right, p_top + PSD_OVER_PGATE)
    centred_tap(kit, cell, 'ntap1', centre, tap_y)
    centred_tap(kit, cell, 'ptap1', centre, vss_y)
    rect(cell, 'Metal1', 0, tap_y - RAIL_WIDTH / 2, width, tap_y + RAIL_WIDTH / 2)
    rect(cell, 'Metal1', 0, vss_y - RAIL_WIDTH / 2, width, vss_y + RAIL_WIDTH / 2)
    rect(cell, 'prBoundary', 0, 0, width, height)

    # STACKS
    # Each bitline has an NMOS stack to VSS and a PMOS stack to VDD, with the data
    # device at the bitline's end of one and at VDD's end of the other.
    enable_pads = []
    for side, n_data, n_enable, p_hold, p_enable in ((-1, n_bl, n_bl_en, p_bl_hold, p_bl_en),
                                                     (+1, n_blb, n_blb_en, p_blb_hold, p_blb_en)):
        outer, inner = side, -side
        extend(cell, n_enable.terminal(outer), vss_y)
        bridge(cell, n_enable.terminal(inner), n_data.terminal(outer))
        extend(cell, p_hold.terminal(inner), tap_y)
        bridge(cell, p_hold.terminal(outer), p_enable.terminal(inner))

        # BITLINE
        track = bl_x if side < 0 else blb_x
        for strip in (n_data.terminal(inner), p_enable.terminal(outer)):
            via = pya.DPoint(strip.center().x, snap(strip.center().y))
            kit.via1.place(cell, via.x, via.y)
            hpath(cell, 'Metal2', via.x, track, via.y, M2_WIDTH)

        # ENABLE GATES
        # The NMOS gate meets WDEN on Metal3 over the lower line and the PMOS gate
        # meets wden_b over the upper line, each through a via stack that stands
        # in from the gate, clear of the bitline track.
        clearance = M2_WIDTH / 2 + M2_SPACE + snap_up(math.sqrt(M2_AREA)) / 2
        offset = snap_up(max(shift, clearance - inner * (n_enable.gates[0].center().x - track)))
        for device, edge, y in ((n_enable, +1, lower_y), (p_enable, -1, upper_y)):
            gate = device.gates[0]
            pad = gate_contact(kit, cell, device, edge, inner * offset, y)
            rect(cell, 'GatPoly', gate.left if side < 0 else gate.right, y - kit.pad / 2, pad.x, y + kit.pad / 2)
            via_stack(kit, cell, pad, edge)
            enable_pads.append(pad)

    # INVERTERS
    # Sources face left and drains right. Each gate contact sits left of its gate,
    # clear of the drains.
    pads = {}
    for name, (n, p) in (('inv1', inv1), ('inv2', inv2), ('enable', enable)):
        extend(cell, n.terminal(-1), vss_y)
        extend(cell, p.terminal(-1), tap_y)
        join(cell, n.terminal(+1), p.terminal(+1))
        rect(cell, 'GatPoly', p.gates[0].left, n.gates[0].top, p.gates[0].right, p.gates[0].bottom)
        pads[name] = gate_contact(kit, cell, n, +1, -shift, lower_y)
    for n, p in ((n_bl, p_bl_hold), (n_blb, p_blb_hold)):
        rect(cell, 'GatPoly', p.gates[0].left, n.gates[0].top, p.gates[0].right, p.gates[0].bottom)
    left_pad = gate_contact(kit, cell, n_bl, +1, -shift, lower_y)
    right_pad = gate_contact(kit, cell, n_blb, +1, shift, lower_y)

    # D
    d_pad = pads['inv1']
    landing_towards(kit, cell, d_pad, -1)
    vwire(cell, 'Metal2', d_pad.x, 0, d_pad.y, M2_WIDTH)

    # DATA LINES
    # dn reaches the second inverter on Metal1 along the lower line, and dn and dp
    # reach the stacks' data gates over the middle track.
    dn = inv1[0].terminal(+1).center().x
    dp = inv2[0].terminal(+1).center().x
    hpath(cell, 'Metal1', dn, pads['inv2'].x, lower_y)
    for drain, pad in ((dn, left_pad), (dp, right_pad)):
        kit.via1.place(cell, drain, middle_y)
        hpath(cell, 'Metal2', drain, pad.x, middle_y, M2_WIDTH)
        vpath(cell, 'Metal2', pad.x, middle_y, lower_y, M2_WIDTH)
        kit.via1.place(cell, pad.x, pad.y)
        landing(kit, cell, pad, +1)

    # ENABLE LINES
    via_stack(kit, cell, pads['enable'], +1, across=True)
    wden_b = pya.DPoint(enable[0].terminal(+1).center().x, upper_y)
    via_stack(kit, cell, wden_b, 0, across=True)
    rect(cell, 'Metal3', 0, lower_y - M2_WIDTH / 2, width, lower_y + M2_WIDTH / 2)
    hpath(cell, 'Metal3', min(pad.x for pad in enable_pads), max(pad.x for pad in enable_pads), upper_y, M2_WIDTH)

    # BITLINE TRACKS
    for track in (bl_x, blb_x):
        vwire(cell, 'Metal2', track, 0, height, M2_WIDTH)

    # PORT LABELS
    for track, name in ((bl_x, 'BL'), (blb_x, 'BLB')):
        label(cell, 'Metal2', pya.DPoint(track, height - M2_WIDTH / 2), name)
        label(cell, 'Metal2', pya.DPoint(track, M2_WIDTH / 2), name)
    label(cell, 'Metal2', pya.DPoint(d_pad.x, M2_WIDTH / 2), 'D')
    for x in (RAIL_WIDTH / 2, width - RAIL_WIDTH / 2):
        label(cell, 'Metal3', pya.DPoint(x, lower_y), 'WDEN')
        label(cell, 'Metal1', pya.DPoint(x, tap_y), 'VDD')
        label(cell, 'Metal1', pya.DPoint(x, vss_y), 'VSS')
    print('write_driver: %.3f x %.3f um, D at x %.3f, WDEN at y %.3f' % (width, height, d_pad.x, lower_y))
    return cell, {'height': height, 'd_x': d_pad.x, 'wden_y': lower_y, 'vdd_y': tap_y, 'vss_y': vss_y}


if __name__ == '__main__':
    kit = new_kit()
    _, frame = dice_cell.draw(kit)
    cell, _ = draw(kit, frame)
    save(cell, globals().get('pictures'))
