import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (ACTIV_SPACE, bridge, centred_tap, EDGE_MARGIN, extend, Flat, gate_contact, hpath, join,
                 label, landing_towards, M1_SPACE, M1_WIDTH, M2_AREA, M2_SPACE, M2_WIDTH, M3_SPACE,
                 NBULAY_TO_NACTIV, NBULAY_TO_OTHER_NWELL, nwell, NWELL_OVER_NTAP, NWELL_OVER_PACTIV,
                 NWELL_TO_NACTIV, pad_geometry, POLY_TO_ACTIV, PSD_OVER_PGATE, PSD_TO_NTAP, RAIL_WIDTH,
                 read_devices, rect, snap, snap_up, STRAP_WIDTH, TAP_LENGTH, TRACK_STEP, vpath, vwire,
                 new_kit, save)
import dice_cell


# SENSE AMPLIFIER

def draw(kit, frame):
    # BL, BLB: top edge, Metal2, on the cell's bitline tracks
    # SAE: left and right edges, Metal2, on the bus over the isolation pair
    # VDD: left and right edges, Metal2, on the rail between the isolation and latch rows
    # VSS: left and right edges, Metal2, on the rail under the latch's NMOS row
    # Q: right edge, Metal2, one track over the output driver's gate contact
    bl_x, blb_x = frame['bl_x'], frame['blb_x']
    devices = read_devices('sense_amp')
    layout = kit.layout
    cell = layout.create_cell('sense_amp')
    centre = snap((bl_x + blb_x) / 2)
    pad_reach, shift = pad_geometry(kit)

    def at(side, offset):
        return snap(centre + side * offset)

    def pair(true_name, complement_name):
        return {-1: Flat(layout, devices[true_name]), +1: Flat(layout, devices[complement_name])}

    iso = pair('XP_iso_t', 'XP_iso_c')
    p_latch = pair('XP_latch_t', 'XP_latch_c')
    n_latch = pair('XN_latch_t', 'XN_latch_c')
    p_out = pair('XP_out_t', 'XP_out_c')
    n_out = pair('XN_out_t', 'XN_out_c')
    data = pair('XN_reset_data', 'XN_set_data')
    enable = pair('XN_reset_en', 'XN_set_en')
    p_keep = pair('XP_keep', 'XP_keep_b')
    n_keep = pair('XN_keep', 'XN_keep_b')
    tail = Flat(layout, devices['XN_tail'], fingers=2)   # two fingers, so it is its own mirror image
    p_q = Flat(layout, devices['XP_q'])
    n_q = Flat(layout, devices['XN_q'])

    # COLUMNS, AS OFFSETS FROM THE CENTRE LINE
    # Each half has a latch column beside an output inverter column. The
    # isolation device's drain sits over the latch drains, the data device's
    # gate contact under the inverter's drain, and the keeper's drain under the
    # enable device's drain, so those nets run straight up and down.
    latch_width = max(p_latch[-1].width, n_latch[-1].width)
    out_width = max(p_out[-1].width, n_out[-1].width)
    latch_gate = snap(tail.width / 2 + ACTIV_SPACE + latch_width / 2)
    out_gate = snap(latch_gate + latch_width / 2 + ACTIV_SPACE + out_width / 2)
    iso_gate = snap(latch_gate + p_latch[-1].reach + iso[-1].reach)
    data_gate = snap(out_gate + n_out[-1].reach + shift)
    enable_gate = snap(data_gate - data[-1].width / 2 - ACTIV_SPACE - enable[-1].width / 2)
    keep_gate = snap(enable_gate - enable[-1].reach - n_keep[-1].reach)
    q_gate = snap(keep_gate + n_keep[-1].width / 2 + ACTIV_SPACE + n_q.width / 2)

    # ROWS, BOTTOM UP
    low_tap_y = snap(EDGE_MARGIN + NWELL_OVER_NTAP + TAP_LENGTH / 2)
    keep_p_bottom = snap(low_tap_y + TAP_LENGTH / 2 + PSD_OVER_PGATE + PSD_TO_NTAP)
    keep_p_top = keep_p_bottom + max(p_keep[-1].height, p_q.height)
    # The gap between a PMOS and an NMOS row holds the gate contacts with one
    # crossing track over them and one under, both clear of the rows.
    crossing_gap = max(NWELL_OVER_PACTIV + NWELL_TO_NACTIV, 2 * pad_reach, 2 * TRACK_STEP + M2_WIDTH)
    keep_pad_y = snap(keep_p_top + crossing_gap / 2)
    keep_n_bottom = snap(keep_p_top + crossing_gap)
    low_vss_y = snap(keep_pad_y + TRACK_STEP + M2_WIDTH / 2 + M2_SPACE + RAIL_WIDTH / 2)
    stack_bottom = snap(low_vss_y + kit.landing_height / 2 + M1_SPACE)
    stack_top = stack_bottom + max(data[-1].height, enable[-1].height)
    stack_pad_y = snap(stack_top + pad_reach)
    vss_y = snap(stack_pad_y + max(kit.poly_contact.top.height() / 2 + M1_SPACE + kit.landing_height / 2,
                                   M2_WIDTH / 2 + M2_SPACE + RAIL_WIDTH / 2))
    tail_pad_y = snap(vss_y + RAIL_WIDTH / 2 + M2_SPACE + M2_WIDTH / 2)
    latch_n_top = snap(tail_pad_y + pad_reach + max(n_latch[-1].height, n_out[-1].height, tail.height))
    latch_pad_y = snap(latch_n_top + crossing_gap / 2)
    latch_p_bottom = snap(latch_n_top + crossing_gap)
    vdd_y = snap(max(latch_pad_y + TRACK_STEP + M2_WIDTH / 2 + M2_SPACE + RAIL_WIDTH / 2,
                     latch_n_top + NBULAY_TO_NACTIV + NWELL_OVER_NTAP + TAP_LENGTH / 2))
    iso_bottom = snap(vdd_y + kit.landing_height / 2 + M1_SPACE)
    sae_y = snap(iso_bottom + iso[-1].height + pad_reach)
    bitline_y = snap(sae_y + TRACK_STEP)

    # DEVICES
    # The true half is drawn on the left and the complement half as its mirror
    # image; each device turns its drain outwards.
    for side in (-1, +1):
        flip = side > 0
        iso[side].place(cell, at(side, iso_gate), iso_bottom, flip)
        p_latch[side].place(cell, at(side, latch_gate), latch_p_bottom, flip)
        p_out[side].place(cell, at(side, out_gate), latch_p_bottom, flip)
        n_latch[side].place(cell, at(side, latch_gate), latch_n_top - n_latch[side].height, flip)
        n_out[side].place(cell, at(side, out_gate), latch_n_top - n_out[side].height, flip)
        data[side].place(cell, at(side, data_gate), stack_bottom, flip)
        enable[side].place(cell, at(side, enable_gate), stack_bottom, flip)
        p_keep[side].place(cell, at(side, keep_gate), keep_p_bottom, flip)
        n_keep[side].place(cell, at(side, keep_gate), keep_n_bottom, flip)
    tail_gate = tail.local_gates[0].center().x - tail.local_activ.center().x
    tail.place(cell, snap(centre + tail_gate), latch_n_top - tail.height)
    p_q.place(cell, at(+1, q_gate), keep_p_bottom)
    n_q.place(cell, at(+1, q_gate), keep_n_bottom)

    # TAPS AND WELLS
    # The substrate tap sits under the VSS rail, clear of the tail's gate contacts.
    vdd_tap, _ = centred_tap(kit, cell, 'ntap1', centre, vdd_y)
    low_tap, low_tap_metal = centred_tap(kit, cell, 'ntap1', centre, low_tap_y)
    vss_tap_y = snap(tail_pad_y - kit.pad / 2 - POLY_TO_ACTIV - TAP_LENGTH / 2)
    centred_tap(kit, cell, 'ptap1', centre, vss_tap_y)
    upper_well = nwell(cell, [device.activ for group in (iso, p_latch, p_out) for device in group.values()], [vdd_tap])
    lower_well = nwell(cell, [device.activ for device in p_keep.values()] + [p_q.activ], [low_tap])

    # OUTLINE
    extent = max(centre - upper_well.left, upper_well.right - centre, centre - lower_well.left,
                 lower_well.right - centre) + EDGE_MARGIN
    for device in data.values():
        extent = max(extent, abs(device.activ.center().x - centre) + device.width / 2 + ACTIV_SPACE / 2)
    half = snap_up(max(extent, abs(bl_x - centre) + M2_WIDTH / 2 + M2_SPACE / 2))
    # The block takes the cell's column, so that amplifiers abut along the row.
    left, right = 0, frame['width']
    if centre - half < left or centre + half > right:
        raise RuntimeError('sense_amp: %.3f um does not fit the %.3f um column' % (2 * half, right))
    # The top margin also keeps the VDD tap's nBuLay NBL.d clear of a VDDA well
    # that keeps its own EDGE_MARGIN above the edge.
    nbulay_top = vdd_y + TAP_LENGTH / 2 + NWELL_OVER_NTAP
    height = snap_up(max(upper_well.top + EDGE_MARGIN, bitline_y + M2_WIDTH / 2 + M2_SPACE / 2,
                         nbulay_top + NBULAY_TO_OTHER_NWELL - EDGE_MARGIN))
    rect(cell, 'prBoundary', left, 0, right, height)

    # RAILS AND STRAPS
    # Both VDD rails and both VSS rails are tied by Metal3 straps down each side.
    for y, name in ((vdd_y, 'Metal2'), (vss_y, 'Metal2'), (low_vss_y, 'Metal2'), (low_tap_y, 'Metal1')):
        rect(cell, name, left, y - RAIL_WIDTH / 2, right, y + RAIL_WIDTH / 2)
    kit.via1.place(cell, centre, vdd_y)
    kit.via1.place(cell, centre, vss_y)
    patch = snap_up(M2_AREA / STRAP_WIDTH) / 2
    for side in (-1, +1):
        vdd_strap = at(side, half - STRAP_WIDTH / 2 - M3_SPACE / 2)
        vss_strap = at(side, half - 1.5 * STRAP_WIDTH - 1.5 * M3_SPACE)
        vpath(cell, 'Metal3', vdd_strap, low_tap_y, vdd_y, STRAP_WIDTH)
        vpath(cell, 'Metal3', vss_strap, low_vss_y, vss_y, STRAP_WIDTH)
        kit.via2.place(cell, vdd_strap, vdd_y)
        kit.via13.place(cell, vdd_strap, low_tap_y)
        vwire(cell, 'Metal2', vdd_strap, low_tap_y - patch, low_tap_y + patch, STRAP_WIDTH)
        kit.via2.place(cell, vss_strap, vss_y)
        kit.via2.place(cell, vss_strap, low_vss_y)

    # HALVES
    bridge_end = snap_up(M2_WIDTH / 2 + M2_SPACE + kit.via2.bottom.width() / 2)
    for side in (-1, +1):
        outer, inner = side, -side

        # LATCH COLUMN
        latch_drain = p_latch[side].terminal(outer)
        join(cell, latch_drain, n_latch[side].terminal(outer))
        rect(cell, 'GatPoly', p_latch[side].gates[0].left, n_latch[side].gates[0].top,
             p_latch[side].gates[0].right, p_latch[side].gates[0].bottom)
        latch_pad = gate_contact(kit, cell, p_latch[side], -1, inner * shift, latch_pad_y)
        landing_towards(kit, cell, latch_pad, inner)

        # OUTPUT INVERTER COLUMN
        join(cell, p_out[side].terminal(outer), n_out[side].terminal(outer))
        rect(cell, 'GatPoly', p_out[side].gates[0].left, n_out[side].gates[0].top,
             p_out[side].gates[0].right, p_out[side].gates[0].bottom)
        out_pad = gate_contact(kit, cell, p_out[side], -1, inner * shift, latch_pad_y)
        hpath(cell, 'Metal1', out_pad.x, latch_drain.center().x, latch_pad_y)

        # CROSS-COUPLING
        # Each wire leaves its drain on the track over the gate contacts and reaches
        # the far gate on the track under them, so the two are mirror images that
        # see the PMOS and the NMOS side alike. They change tracks at the centre
        # line, where the true side's wire stays on Metal2 and the complement's
        # bridges it on Metal3.
        upper, lower = latch_pad_y + TRACK_STEP, latch_pad_y - TRACK_STEP
        far_pad_x = 2 * centre - latch_pad.x
        kit.via1.place(cell, latch_drain.center().x, upper)
        vpath(cell, 'Metal2', far_pad_x, lower, latch_pad_y, M2_WIDTH)
        if side < 0:
            hpath(cell, 'Metal2', latch_drain.center().x, centre, upper, M2_WIDTH)
            vpath(cell, 'Metal2', centre, upper, lower, M2_WIDTH)
            hpath(cell, 'Metal2', centre, far_pad_x, lower, M2_WIDTH)
        else:
            hpath(cell, 'Metal2', latch_drain.center().x, at(+1, bridge_end), upper, M2_WIDTH)
            hpath(cell, 'Metal2', at(-1, bridge_end), far_pad_x, lower, M2_WIDTH)
            for x, y in ((at(+1, bridge_end), upper), (at(-1, bridge_end), lower)):
                kit.via2.place(cell, x, y)
            hpath(cell, 'Metal3', at(+1, bridge_end), centre, upper, M2_WIDTH)
            vpath(cell, 'Metal3', centre, upper, lower, M2_WIDTH)
            hpath(cell, 'Metal3', centre, at(-1, bridge_end), lower, M2_WIDTH)

        # ISOLATION
        extend(cell, iso[side].terminal(inner), latch_drain.top)
        source = iso[side].terminal(outer)
        extend(cell, source, bitline_y)
        kit.via1.place(cell, source.center().x, bitline_y)
        track = bl_x if side < 0 else blb_x
        hpath(cell, 'Metal2', source.center().x, track, bitline_y, M2_WIDTH)
        vwire(cell, 'Metal2', track, bitline_y, height, M2_WIDTH)
        sae_pad = gate_contact(kit, cell, iso[side], +1, inner * shift, sae_y)
        landing_towards(kit, cell, sae_pad, inner)

        # SUPPLIES AND TAIL
        for device in (p_latch[side], p_out[side]):
            extend(cell, device.terminal(inner), vdd_y)
            kit.via1.place(cell, device.terminal(inner).center().x, vdd_y)
        extend(cell, n_out[side].terminal(inner), vss_y)
        kit.via1.place(cell, n_out[side].terminal(inner).center().x, vss_y)
        bridge(cell, n_latch[side].terminal(inner), tail.terminal(side))
        tail_pad = gate_contact(kit, cell, tail, -1, outer * shift, tail_pad_y, finger=0 if side < 0 else 1)

        # SET OR RESET STACK
        low = n_out[side].terminal(outer)
        data_pad = gate_contact(kit, cell, data[side], +1, inner * shift, stack_pad_y)
        vpath(cell, 'Metal1', low.center().x, data_pad.y, low.bottom)
        ground = data[side].terminal(outer)
        extend(cell, ground, vss_y)
        kit.via1.place(cell, ground.center().x, vss_y)
        bridge(cell, data[side].terminal(inner), enable[side].terminal(outer))
        enable_pad = gate_contact(kit, cell, enable[side], +1, inner * shift, stack_pad_y)
        landing_towards(kit, cell, enable_pad, inner)
        vpath(cell, 'Metal1', enable_pad.x, enable_pad.y, tail_pad_y)
        hpath(cell, 'Metal1', tail_pad.x, enable_pad.x, tail_pad_y)

        # OUTPUT LATCH, CROSSED LIKE THE SENSE LATCH
        keep_drain = p_keep[side].terminal(outer)
        join(cell, enable[side].terminal(inner), keep_drain)
        rect(cell, 'GatPoly', p_keep[side].gates[0].left, p_keep[side].gates[0].top,
             p_keep[side].gates[0].right, n_keep[side].gates[0].bottom)
        keep_pad = gate_contact(kit, cell, n_keep[side], -1, inner * shift, keep_pad_y)
        landing_towards(kit, cell, keep_pad, inner)
        track_y = keep_pad_y - side * TRACK_STEP
        far_pad_x = 2 * centre - keep_pad.x
        kit.via1.place(cell, keep_drain.center().x, track_y)
        hpath(cell, 'Metal2', keep_drain.center().x, far_pad_x, track_y, M2_WIDTH)
        vpath(cell, 'Metal2', far_pad_x, track_y, keep_pad_y, M2_WIDTH)
        supply = p_keep[side].terminal(inner)
        extend(cell, supply, low_tap_y)
        rect(cell, 'Metal1', supply.left if side < 0 else low_tap_metal.left, low_tap_metal.bottom,
             low_tap_metal.right if side < 0 else supply.right, low_tap_metal.top)
        extend(cell, n_keep[side].terminal(inner), low_vss_y)
        kit.via1.place(cell, n_keep[side].terminal(inner).center().x, low_vss_y)

    # TAIL GROUND
    # The tail's two outer strips are joined over its top, clear of the ground strip.
    ground = tail.terminals[1]
    extend(cell, ground, vss_y)
    tie_y = ground.top + M1_SPACE + M1_WIDTH / 2
    for strip in (tail.terminals[0], tail.terminals[-1]):
        extend(cell, strip, tie_y + M1_WIDTH / 2)
    hpath(cell, 'Metal1', tail.terminals[0].center().x, tail.terminals[-1].center().x, tie_y)

    # SAE
    # The lower bus runs under the VSS rail, so that no SAE wire runs along the
    # latch's crossing tracks. The two buses are tied by Metal3 straps just inside
    # the VSS straps. Straps over the latch, either side of the crossing, coupled
    # twice as much SAE into the bridging node as into the other.
    strap_x = snap(half - 2 * STRAP_WIDTH - 2.5 * M3_SPACE - kit.via2.top.width() / 2)
    hpath(cell, 'Metal2', at(-1, strap_x), at(+1, strap_x), stack_pad_y, M2_WIDTH)
    rect(cell, 'Metal2', left, sae_y - M2_WIDTH / 2, right, sae_y + M2_WIDTH / 2)
    for side in (-1, +1):
        kit.via2.place(cell, at(side, strap_x), stack_pad_y)
        kit.via2.place(cell, at(side, strap_x), sae_y)
        vpath(cell, 'Metal3', at(side, strap_x), stack_pad_y, sae_y, M2_WIDTH)

    # Q DRIVER
    held_b = p_keep[+1].terminal(+1)
    join(cell, p_q.terminal(+1), n_q.terminal(+1))
    rect(cell, 'GatPoly', p_q.gates[0].left, p_q.gates[0].top, p_q.gates[0].right, n_q.gates[0].bottom)
    q_pad = gate_contact(kit, cell, n_q, -1, -shift, keep_pad_y)
    hpath(cell, 'Metal1', held_b.center().x, q_pad.x, keep_pad_y)
    extend(cell, p_q.terminal(-1), low_tap_y)
    extend(cell, n_q.terminal(-1), low_vss_y)
    kit.via1.place(cell, n_q.terminal(-1).center().x, low_vss_y)
    q_via = pya.DPoint(n_q.terminal(+1).center().x, keep_pad_y + TRACK_STEP)
    kit.via1.place(cell, q_via.x, q_via.y)  # Q output via, the driver's only link to the Q pin
    rect(cell, 'Metal2', q_via.x - kit.via1.top.width() / 2, q_via.y - M2_WIDTH / 2, right, q_via.y + M2_WIDTH / 2)

    # PORT LABELS
    for track, name in ((bl_x, 'BL'), (blb_x, 'BLB')):
        label(cell, 'Metal2', pya.DPoint(track, height - M2_WIDTH / 2), name)
    for x in (left + RAIL_WIDTH / 2, right - RAIL_WIDTH / 2):
        label(cell, 'Metal2', pya.DPoint(x, sae_y), 'SAE')
        label(cell, 'Metal2', pya.DPoint(x, vdd_y), 'VDD')
        label(cell, 'Metal2', pya.DPoint(x, vss_y), 'VSS')
    label(cell, 'Metal2', pya.DPoint(right - RAIL_WIDTH / 2, q_via.y), 'Q')
    return cell, {'height': height, 'right': right, 'vss_y': vss_y,
                  'vdd': pya.DPoint(left + RAIL_WIDTH / 2, vdd_y), 'sae': pya.DPoint(left + RAIL_WIDTH / 2, sae_y),
                  'q': pya.DPoint(right - RAIL_WIDTH / 2, q_via.y)}


if __name__ == '__main__':
    kit = new_kit()
    _, frame = dice_cell.draw(kit)
    cell, _ = draw(kit, frame)
    save(cell, globals().get('pictures'))
