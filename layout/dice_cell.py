import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (ACTIV_SPACE, CELL_NTAP, CELL_PTAP, CONT_ON_POLY_TO_ACTIV, CONT_SIZE, hwire, label, M1_AREA,
                 M1_SPACE, M1_WIDTH, M2_SPACE, M2_WIDTH, NWELL_OVER_NTAP, NWELL_OVER_PACTIV, NWELL_TO_NACTIV,
                 POLY_SPACE, POLY_TO_ACTIV, POLY_WIDTH, PSD_TO_NGATE, PSD_TO_NTAP, RAIL_WIDTH, read_devices,
                 rect, snap, snap_up, Standing, TAP_PSD, vwire, new_kit, save)


# DICE CELL

def draw(kit):
    devices = read_devices('dice_cell')
    layout = kit.layout
    cell = layout.create_cell('dice_cell')

    # Node i owns column i: pull-up P(i) on top, access A(i) in the middle and
    # pull-down N(i) at the bottom, joined by a Metal2 strap down the column.
    # P(i) is gated from column i-1 and N(i) from column i+1, so each gate contact
    # faces the column it listens to. The two wrap-around gates (P0 from x3, N3
    # from x0) run in poly along the gaps between the rows. A0 and A2 put BL on
    # top and A1 and A3 put BLB at the bottom, so BL is joined above the access
    # row and BLB below it.
    pull_up = [Standing(layout, devices['XP%d' % i], source_down=False) for i in range(4)]
    pull_down = [Standing(layout, devices['XN%d' % i], source_down=True) for i in range(4)]
    access = [Standing(layout, devices['XA%d' % i], source_down=i % 2 == 0) for i in range(4)]

    def widest(group, attribute):
        return max(getattr(device, attribute) for device in group)

    p_activ, n_activ, a_activ = (widest(group, 'half_activ') for group in (pull_up, pull_down, access))
    p_gate, n_gate, a_gate = (widest(group, 'half_gate') for group in (pull_up, pull_down, access))
    p_strip, n_strip, a_strip = (max(widest(group, 'half_strip'), kit.landing_width / 2)
                                 for group in (pull_up, pull_down, access))
    p_implant = widest(pull_up, 'half_implant')
    half_pad = kit.pad / 2
    pad_reach = CONT_ON_POLY_TO_ACTIV + CONT_SIZE / 2    # contact centre to the active beside it

    # COLUMNS
    p_offset = snap_up(max(p_strip + M1_SPACE + M1_WIDTH / 2, p_activ + pad_reach))
    n_offset = snap_up(max(n_strip + M1_SPACE + M1_WIDTH / 2, n_activ + pad_reach))
    pitch = 2 * snap_up(max(
        (p_offset + half_pad + POLY_SPACE + p_gate) / 2,
        (n_offset + half_pad + POLY_SPACE + n_gate) / 2,
        # a bitline or the wordline stack halfway between two straps
        kit.via1.top.width() / 2 + M2_SPACE + M2_WIDTH / 2,
        a_strip + M1_SPACE + kit.landing_width / 2,
        a_activ + POLY_TO_ACTIV + half_pad,
    ))
    ntap_left = NWELL_OVER_NTAP
    ptap_left = ACTIV_SPACE / 2
    ptap_size = snap_up(CELL_PTAP)
    first = snap_up(max(
        ntap_left + CELL_NTAP + max(ACTIV_SPACE + p_activ, PSD_TO_NTAP + p_implant),
        ptap_left + ptap_size + ACTIV_SPACE + n_activ,
        ptap_left + ptap_size + TAP_PSD + PSD_TO_NGATE + widest(pull_down, 'half_channel'),
        POLY_SPACE / 2 + half_pad + pad_reach + max(n_activ, a_activ),
    ))
    column = [first + i * pitch for i in range(4)]
    bl_x = column[0] + pitch / 2
    wl_x = column[1] + pitch / 2
    blb_x = column[2] + pitch / 2
    wrap_x = snap_up(column[3] + n_activ + POLY_TO_ACTIV + POLY_WIDTH / 2)
    width = snap_up(max(wrap_x + POLY_WIDTH / 2 + POLY_SPACE / 2,
                        column[3] + max(p_gate, a_gate) + POLY_SPACE / 2,
                        column[3] + max(n_activ, a_activ) + ACTIV_SPACE / 2,
                        column[3] + p_activ + NWELL_OVER_PACTIV))

    # ROWS, BOTTOM UP
    n_bottom = ACTIV_SPACE / 2
    n_length = widest(pull_down, 'length')
    n_drain = n_bottom + pull_down[0].top_y
    a_bottom = snap_up(max(
        n_bottom + n_length + ACTIV_SPACE,
        n_bottom + n_length + 2 * POLY_TO_ACTIV + POLY_WIDTH,
        # room for the BLB join
        n_drain + kit.landing_height + 2 * M1_SPACE + M1_WIDTH - access[0].bottom_y,
    ))
    a_top = a_bottom + widest(access, 'length')
    p_bottom = snap_up(max(
        a_top + NWELL_TO_NACTIV + NWELL_OVER_PACTIV,
        a_top + 2 * pad_reach,
        # room for the BL join
        a_bottom + access[1].top_y + kit.landing_height + 2 * M1_SPACE + M1_WIDTH - pull_up[0].bottom_y,
    ))
    height = snap_up(p_bottom + widest(pull_up, 'length') + ACTIV_SPACE / 2)

    # DEVICES
    for i in range(4):
        pull_down[i].place(cell, column[i], n_bottom)
        access[i].place(cell, column[i], a_bottom)
        pull_up[i].place(cell, column[i], p_bottom)
    node = [access[i].bottom if i % 2 == 0 else access[i].top for i in range(4)]
    blb_join_y = snap((n_drain + access[0].bottom.y) / 2)
    bl_join_y = snap((access[1].top.y + pull_up[0].bottom.y) / 2)
    low_wrap_y = snap((n_bottom + n_length + a_bottom) / 2)
    high_wrap_y = snap((a_top + p_bottom) / 2)

    # TAPS, WELL AND IMPLANT
    ntap = kit.ntap(cell, ntap_left, height)
    kit.ptap(cell, ptap_left, 0)
    rect(cell, 'NWell', 0, p_bottom - NWELL_OVER_PACTIV, width, ntap.top + NWELL_OVER_NTAP)
    implant_y = [p_bottom + y for y in pull_up[0].implant_y]
    rect(cell, 'pSD', column[0] - p_implant, implant_y[0], column[3] + p_implant, implant_y[1])

    # RAILS
    hwire(cell, 'Metal1', 0, width, 0, RAIL_WIDTH)
    hwire(cell, 'Metal1', 0, width, height, RAIL_WIDTH)
    for device in pull_up:
        vwire(cell, 'Metal1', device.x, device.top.y, height, 2 * device.half_strip)
    for device in pull_down:
        vwire(cell, 'Metal1', device.x, 0, device.bottom.y, 2 * device.half_strip)

    # STORAGE NODE STRAPS
    strap_end = kit.via1.top.width() / 2
    for i in range(4):
        for point in (pull_up[i].bottom, pull_down[i].top):
            kit.via1.place(cell, point.x, point.y)
        kit.landing(cell, node[i])
        vwire(cell, 'Metal2', column[i], pull_down[i].top.y - strap_end, pull_up[i].bottom.y + strap_end, M2_WIDTH)
        label(cell, 'Metal1', pull_up[i].bottom, 'x%d' % i)

    # landing pads on the N drains, deep enough for M1.d without the gate links
    for device in pull_down:
        depth = snap_up(M1_AREA / (2 * device.half_strip))
        top = device.top.y + M1_WIDTH / 2
        rect(cell, 'Metal1', device.x - device.half_strip, top - depth, device.x + device.half_strip, top)

    # PULL-UP GATES
    # P(i) is contacted on its left and wired back to the drain of P(i-1)
    for i in range(1, 4):
        device, previous = pull_up[i], pull_up[i - 1]
        pad = pya.DPoint(device.x - p_offset, device.gate)
        hwire(cell, 'GatPoly', pad.x, device.x, pad.y, device.spec['l'])
        kit.poly_contact.place(cell, pad.x, pad.y, upright=True)
        vwire(cell, 'Metal1', pad.x, previous.bottom.y - M1_WIDTH / 2, pad.y)
        hwire(cell, 'Metal1', previous.x, pad.x + M1_WIDTH / 2, previous.bottom.y)

    # PULL-DOWN GATES
    # N(i) is contacted on its right and wired on to the drain of N(i+1)
    def n_gate_from_right(i):
        device, source = pull_down[i], pull_down[i + 1].top
        pad = pya.DPoint(device.x + n_offset, device.gate)
        hwire(cell, 'GatPoly', device.x, pad.x, pad.y, device.spec['l'])
        kit.poly_contact.place(cell, pad.x, pad.y, upright=True)
        vwire(cell, 'Metal1', pad.x, pad.y, source.y + M1_WIDTH / 2)
        hwire(cell, 'Metal1', pad.x - M1_WIDTH / 2, source.x, source.y)

    n_gate_from_right(1)
    n_gate_from_right(2)

    # WRAP-AROUND GATES
    # P0 from x3: down P0's left side, along the upper gap, contact under P3's drain
    device = pull_up[0]
    riser_x = snap(device.x - device.half_activ - POLY_TO_ACTIV - POLY_WIDTH / 2)
    hwire(cell, 'GatPoly', riser_x - POLY_WIDTH / 2, device.x, device.gate, device.spec['l'])
    vwire(cell, 'GatPoly', riser_x, high_wrap_y - POLY_WIDTH / 2, device.gate, POLY_WIDTH)
    hwire(cell, 'GatPoly', riser_x - POLY_WIDTH / 2, column[3], high_wrap_y, POLY_WIDTH)
    kit.poly_contact.place(cell, column[3], high_wrap_y)
    vwire(cell, 'Metal1', column[3], node[3].y, pull_up[3].bottom.y, kit.landing_width)

    # N3 from x0: up N3's right side, along the lower gap, contact left of column 0
    device = pull_down[3]
    hwire(cell, 'GatPoly', device.x, wrap_x + POLY_WIDTH / 2, device.gate, device.spec['l'])
    vwire(cell, 'GatPoly', wrap_x, device.gate, low_wrap_y + POLY_WIDTH / 2, POLY_WIDTH)
    contact_x = snap(column[0] - max(n_activ, a_activ) - pad_reach)
    hwire(cell, 'GatPoly', contact_x, wrap_x + POLY_WIDTH / 2, low_wrap_y, POLY_WIDTH)
    kit.poly_contact.place(cell, contact_x, low_wrap_y)
    hwire(cell, 'Metal1', contact_x, column[0], low_wrap_y)
    vwire(cell, 'Metal1', column[0], pull_down[0].top.y, node[0].y, kit.landing_width)

    # N0 GATE
    # N0 listens to x1 like the other pull-downs. It is drawn on its own because the
    # interlock fault patch replaces this part.
    n_gate_from_right(0)

    # WORDLINE
    wl_y = access[0].gate
    hwire(cell, 'GatPoly', column[0] - a_gate, column[3] + a_gate, wl_y, access[0].spec['l'])
    kit.poly_to_m3.place(cell, wl_x, wl_y)
    landing = 2 * snap_up(M1_AREA / kit.landing_width / 2)
    vwire(cell, 'Metal1', wl_x, wl_y - landing / 2, wl_y + landing / 2, kit.landing_width)
    vwire(cell, 'Metal2', wl_x, wl_y - kit.m2_landing_length / 2, wl_y + kit.m2_landing_length / 2, M2_WIDTH)
    hwire(cell, 'Metal3', 0, width, wl_y, M2_WIDTH)

    # BITLINES
    for i in (0, 2):
        vwire(cell, 'Metal1', column[i], access[i].top.y, bl_join_y, 2 * a_strip)
    hwire(cell, 'Metal1', column[0] - a_strip, column[2] + a_strip, bl_join_y)
    for i in (1, 3):
        vwire(cell, 'Metal1', column[i], blb_join_y, access[i].bottom.y, 2 * a_strip)
    hwire(cell, 'Metal1', column[1] - a_strip, column[3] + a_strip, blb_join_y)
    kit.via1.place(cell, bl_x, bl_join_y)
    kit.via1.place(cell, blb_x, blb_join_y)
    vwire(cell, 'Metal2', bl_x, 0, height, M2_WIDTH)
    vwire(cell, 'Metal2', blb_x, 0, height, M2_WIDTH)

    # PORT LABELS
    label(cell, 'Metal2', pya.DPoint(bl_x, height / 2), 'BL')
    label(cell, 'Metal2', pya.DPoint(blb_x, height / 2), 'BLB')
    label(cell, 'Metal3', pya.DPoint(width / 2, wl_y), 'WL')
    label(cell, 'Metal1', pya.DPoint(width / 2, height), 'VDDA')
    label(cell, 'Metal1', pya.DPoint(width / 2, 0), 'VSS')

    # PAIR SPACING
    drains = [[pull_up[i].bottom, node[i], pull_down[i].top] for i in range(4)]
    for a, b in ((0, 2), (1, 3)):
        spacing = min(p.distance(q) for p in drains[a] for q in drains[b])
        print('dice_cell: drains of x%d and x%d %.3f um apart' % (a, b, spacing))
    print('dice_cell: %.3f x %.3f um, BL at x %.3f, BLB at x %.3f' % (width, height, bl_x, blb_x))
    nodes = [pull_up[i].bottom for i in range(4)]
    return cell, {'width': width, 'height': height, 'bl_x': bl_x, 'blb_x': blb_x, 'wl_y': wl_y, 'nodes': nodes}


if __name__ == '__main__':
    kit = new_kit()
    cell, _ = draw(kit)
    save(cell, globals().get('pictures'))
