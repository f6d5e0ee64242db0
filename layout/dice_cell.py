import os
import sys

import pya

LAYOUT = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LAYOUT)
sys.path.insert(0, os.path.join(os.path.dirname(LAYOUT), 'benches'))
from kit import (ACTIV_SPACE, CELL_NTAP, CELL_PTAP, CONT_ON_POLY_TO_ACTIV, CONT_SIZE, GDS_FOLDER, hpath, hwire,
                 label, M1_AREA, M1_SPACE, M1_WIDTH, M2_SPACE, M2_WIDTH, NWELL_OVER_PACTIV, NWELL_TO_NACTIV,
                 POLY_SPACE, POLY_TO_ACTIV, POLY_WIDTH, RAIL_WIDTH, read_devices, rect, snap, snap_up, Standing,
                 vpath, vwire, new_kit, save)

PAIR_SPACING = 5.0   # um between the node diffusions of the two halves, edge to edge


# DICE CELL

def draw(kit):
    devices = read_devices('dice_cell')
    layout = kit.layout
    cell = layout.create_cell('dice_cell')

    # Slot c holds A(c) and N(c) in the lower row and P(c+1) above them, so it
    # carries x(c) (A and N drains, the P gate) and x(c+1) (the P drain, the N
    # gate). Slots 0 and 1 make the left half and slots 2 and 3 the right half.
    # Every node pair that a strike on two junctions flips (p+ of x(i) with n+ of
    # x(i+1), x0 with x2, x1 with x3) has one node in each half.
    access = [Standing(layout, devices['XA%d' % c], source_down=True) for c in range(4)]
    pull_down = [Standing(layout, devices['XN%d' % c], source_down=True) for c in range(4)]
    pull_up = [Standing(layout, devices['XP%d' % i], source_down=False) for i in range(4)]
    above = [pull_up[(c + 1) % 4] for c in range(4)]

    def widest(group, attribute):
        return max(getattr(device, attribute) for device in group)

    def longest(group):
        return max(device.spec['l'] for device in group)

    a_activ, n_activ, p_activ = (widest(group, 'half_activ') for group in (access, pull_down, pull_up))
    a_gate, n_gate = (widest(group, 'half_gate') for group in (access, pull_down))
    a_strip, n_strip, p_strip = (widest(group, 'half_strip') for group in (access, pull_down, pull_up))
    half_pad = kit.pad / 2
    pad_reach = CONT_ON_POLY_TO_ACTIV + CONT_SIZE / 2    # contact centre to the active beside it
    pad_metal = kit.poly_contact.top.width() / 2        # half the height of an upright contact's Metal1
    riser_offset = a_activ + POLY_TO_ACTIV + POLY_WIDTH / 2

    # ROWS, BOTTOM UP
    # A stands higher than N until their gates clear each other, so the two fit
    # side by side and N's gate pad tucks in under the next A's gate.
    reference_a, reference_n = access[0], pull_down[0]
    a_rise = snap_up(reference_n.gate_y + longest(pull_down) / 2 + POLY_SPACE
                     - (reference_a.gate_y - longest(access) / 2))
    pad_y = snap(a_rise + reference_a.gate_y - longest(access) / 2 - POLY_SPACE - half_pad)
    n_bottom = snap_up(max(ACTIV_SPACE / 2, RAIL_WIDTH / 2 + M1_SPACE + pad_metal - pad_y))
    a_bottom = n_bottom + a_rise
    row_top = max(n_bottom + widest(pull_down, 'length'), a_bottom + widest(access, 'length'))
    # The wordline and the x0 wrap run in poly through the well gap.
    wordline_y = snap_up(row_top + POLY_TO_ACTIV + POLY_WIDTH / 2)
    wrap_y = wordline_y + POLY_WIDTH + POLY_SPACE
    p_bottom = snap_up(max(row_top + NWELL_TO_NACTIV + NWELL_OVER_PACTIV,
                           wrap_y + POLY_WIDTH / 2 + POLY_TO_ACTIV))
    height = snap_up(p_bottom + widest(pull_up, 'length') + ACTIV_SPACE / 2)

    # SLOTS
    n_offset = snap_up(max(n_strip + M1_SPACE + M1_WIDTH / 2, n_activ + pad_reach))
    p_offset = snap_up(max(p_strip + M1_SPACE + M1_WIDTH / 2, p_activ + pad_reach))
    a_to_n = snap_up(max(a_activ + POLY_TO_ACTIV + n_gate,
                         a_gate + POLY_TO_ACTIV + n_activ,
                         a_activ + ACTIV_SPACE + n_activ))
    # Each bitline via sits toward N on its strip, clear of the slot to the left.
    bitline_shift = snap(a_to_n - n_strip - M1_SPACE - kit.landing_width / 2)
    n_to_a = snap_up(max(n_offset + half_pad + POLY_TO_ACTIV + a_activ,
                         n_offset + M1_WIDTH / 2 + M1_SPACE + max(a_strip, kit.landing_width / 2 - bitline_shift),
                         n_activ + 2 * POLY_TO_ACTIV + POLY_WIDTH + a_activ))
    pitch = a_to_n + n_to_a
    span = a_to_n + n_activ + a_activ
    first = snap_up(POLY_SPACE / 2 + POLY_WIDTH + POLY_TO_ACTIV + a_activ)
    half = first + span + PAIR_SPACING
    access_x = [first, first + pitch, half, half + pitch]
    pull_down_x = [x + a_to_n for x in access_x]
    width = snap_up(pull_down_x[3] + n_offset + half_pad + POLY_SPACE / 2)
    middle = snap((pull_down_x[1] + n_offset + half_pad + access_x[2] - riser_offset - POLY_WIDTH / 2) / 2)

    # DEVICES
    for c in range(4):
        pull_down[c].place(cell, pull_down_x[c], n_bottom)
        access[c].place(cell, access_x[c], a_bottom)
        above[c].place(cell, pull_down_x[c], p_bottom)
    node_y = access[0].top.y

    # TAPS AND WELL
    kit.ptap(cell, middle - snap_up(CELL_PTAP) / 2, 0)
    kit.ntap(cell, middle - CELL_NTAP / 2, height)
    # The well covers the PMOS PCells' own wells, which reach past the row edge.
    p_top = p_bottom + widest(pull_up, 'length')
    rect(cell, 'NWell', 0, p_bottom - NWELL_OVER_PACTIV, width, p_top + NWELL_OVER_PACTIV)
    rect(cell, 'prBoundary', 0, 0, width, height)

    # RAILS
    hwire(cell, 'Metal1', 0, width, 0, RAIL_WIDTH)
    hwire(cell, 'Metal1', 0, width, height, RAIL_WIDTH)
    for device in pull_down:
        vwire(cell, 'Metal1', device.x, 0, device.bottom.y, 2 * device.half_strip)
    for device in pull_up:
        vwire(cell, 'Metal1', device.x, device.top.y, height, 2 * device.half_strip)

    # SLOT WIRING
    gate_pads = []
    for c in range(4):
        a, n, p = access[c], pull_down[c], above[c]

        # x(c): A's node strip, N's drain and P's gate pad
        hwire(cell, 'Metal1', a.x - a_strip, n.x - n.half_strip + M1_WIDTH, node_y)
        vwire(cell, 'Metal1', n.x - n.half_strip + M1_WIDTH / 2, n.top.y, node_y)
        pad = pya.DPoint(p.x - p_offset, p.gate)
        hwire(cell, 'GatPoly', pad.x, p.x, pad.y, p.spec['l'])
        kit.poly_contact.place(cell, pad.x, pad.y, upright=True)
        vwire(cell, 'Metal1', pad.x, node_y, pad.y)

        # x(c+1): P's drain and N's gate pad, which sits under the next A's gate
        gate_pad = pya.DPoint(n.x + n_offset, n_bottom + pad_y)
        hwire(cell, 'GatPoly', n.x, gate_pad.x, n.gate, n.spec['l'])
        kit.poly_contact.place(cell, gate_pad.x, gate_pad.y, upright=True)
        hwire(cell, 'Metal1', p.x, gate_pad.x + M1_WIDTH / 2, p.bottom.y)
        gate_pads.append(gate_pad)

    for c in (1, 2, 3):
        vwire(cell, 'Metal1', gate_pads[c].x, gate_pads[c].y, above[c].bottom.y)

    # LINKS BETWEEN SLOTS
    # x1, x2 and x3 run at the P drains' level to the next slot's P gate, and x0
    # goes back across the whole cell in poly along the well gap.
    for c in range(3):
        hwire(cell, 'Metal1', above[c].x, above[c + 1].x - p_offset + M1_WIDTH / 2, above[c].bottom.y)
    start = above[0].x - p_offset
    end = gate_pads[3].x
    vwire(cell, 'GatPoly', start, wrap_y - POLY_WIDTH / 2, above[0].gate, POLY_WIDTH)
    hwire(cell, 'GatPoly', start - POLY_WIDTH / 2, end + POLY_WIDTH / 2, wrap_y, POLY_WIDTH)
    vwire(cell, 'GatPoly', end, gate_pads[3].y, wrap_y + POLY_WIDTH / 2, POLY_WIDTH)

    # WORDLINE
    # Each access gate rises on its left to a poly line over the lower row, which
    # meets Metal3 in the middle of the cell.
    for device in access:
        vwire(cell, 'GatPoly', device.x - riser_offset, device.gate - device.spec['l'] / 2,
              wordline_y + POLY_WIDTH / 2, POLY_WIDTH)
    hwire(cell, 'GatPoly', access_x[0] - riser_offset - POLY_WIDTH / 2, access_x[3] - riser_offset + POLY_WIDTH / 2,
          wordline_y, POLY_WIDTH)
    wl_y = snap(wrap_y - POLY_WIDTH / 2 - POLY_SPACE - half_pad)
    kit.poly_to_m3.place(cell, middle, wl_y)
    hwire(cell, 'Metal1', middle - kit.m1_landing_length / 2, middle + kit.m1_landing_length / 2, wl_y,
          kit.landing_height)
    hwire(cell, 'Metal2', middle - kit.m2_landing_length / 2, middle + kit.m2_landing_length / 2, wl_y, M2_WIDTH)
    hwire(cell, 'Metal3', 0, width, wl_y, M2_WIDTH)

    # BITLINES
    # A0 and A3 sit under their tracks. A2 reaches BL along the lower edge, which
    # the mirrored row shares, and A1 reaches BLB over the well gap.
    vias = [pya.DPoint(device.x + bitline_shift, device.bottom.y) for device in access]
    extension = snap_up(M1_AREA / kit.landing_width)
    for via in vias:
        kit.via1.place(cell, via.x, via.y)
        rect(cell, 'Metal1', via.x - kit.landing_width / 2, via.y - kit.landing_height / 2,
             via.x + kit.landing_width / 2, via.y - kit.landing_height / 2 + extension)
    bl_x, blb_x = vias[0].x, vias[3].x
    vwire(cell, 'Metal2', bl_x, 0, height, M2_WIDTH)
    vwire(cell, 'Metal2', blb_x, 0, height, M2_WIDTH)
    vpath(cell, 'Metal2', vias[2].x, 0, vias[2].y, M2_WIDTH)
    hpath(cell, 'Metal2', bl_x, vias[2].x, 0, M2_WIDTH)
    over_y = snap_up(wl_y + M2_WIDTH + M2_SPACE)
    vpath(cell, 'Metal2', vias[1].x, vias[1].y, over_y, M2_WIDTH)
    hpath(cell, 'Metal2', vias[1].x, blb_x, over_y, M2_WIDTH)

    # N0 GATE
    # N0 listens to x1 like the other pull-downs. It is drawn on its own because the
    # interlock fault patch replaces this part.
    vwire(cell, 'Metal1', gate_pads[0].x, gate_pads[0].y, above[0].bottom.y)

    # LABELS
    for i, device in enumerate(pull_up):
        label(cell, 'Metal1', device.bottom, 'x%d' % i)
    label(cell, 'Metal2', pya.DPoint(bl_x, height / 2), 'BL')
    label(cell, 'Metal2', pya.DPoint(blb_x, height / 2), 'BLB')
    label(cell, 'Metal3', pya.DPoint(width / 2, wl_y), 'WL')
    label(cell, 'Metal1', pya.DPoint(width / 2, height), 'VDDA')
    label(cell, 'Metal1', pya.DPoint(width / 2, 0), 'VSS')

    print('dice_cell: %.3f x %.3f um, %.2f um2, BL at x %.3f, BLB at x %.3f'
          % (width, height, width * height, bl_x, blb_x))
    nodes = [device.bottom for device in pull_up]
    return cell, {'width': width, 'height': height, 'bl_x': bl_x, 'blb_x': blb_x, 'wl_y': wl_y, 'nodes': nodes}


if __name__ == '__main__':
    kit = new_kit()
    cell, _ = draw(kit)
    save(cell, globals().get('pictures'))
    import pair_distance
    figures = pair_distance.pair_distances(os.path.join(GDS_FOLDER, 'dice_cell.gds'))
    print('dice_cell: ' + ', '.join('%s %.3f' % item for item in figures.items()))
