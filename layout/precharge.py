import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (ACTIV_SPACE, bridge, centred_tap, EDGE_MARGIN, extend, Flat, gate_contact, hpath, label,
                 M2_WIDTH, nwell, NWELL_OVER_PACTIV, pad_geometry, PSD_OVER_PGATE, PSD_TO_NTAP,
                 RAIL_WIDTH, read_devices, rect, snap, snap_up, TAP_LENGTH, vwire, new_kit, save)
import dice_cell


# PRECHARGE

def draw(kit, frame):
    # BL, BLB: top and bottom edges, Metal2, on the cell's bitline tracks
    # PCHB: left and right edges, Metal1, on the bus under the devices
    # VDDA: left and right edges, Metal1, on the rail over the devices
    bl_x, blb_x = frame['bl_x'], frame['blb_x']
    devices = read_devices('precharge')
    layout = kit.layout
    cell = layout.create_cell('precharge')
    centre = snap((bl_x + blb_x) / 2)
    pad_reach, _ = pad_geometry(kit)
    pull_bl = Flat(layout, devices['XP_bl'])
    pull_blb = Flat(layout, devices['XP_blb'])
    equaliser = Flat(layout, devices['XP_eq'])

    # DEVICES
    # The pull-ups face outwards with their sources, so both bitline joins sit
    # either side of the equaliser.
    bottom = EDGE_MARGIN + NWELL_OVER_PACTIV
    offset = snap(equaliser.width / 2 + ACTIV_SPACE + pull_bl.width / 2)
    equaliser.place(cell, centre, bottom)
    pull_bl.place(cell, centre - offset, bottom)
    pull_blb.place(cell, centre + offset, bottom, mirror=True)
    top = max(pull_bl.activ.top, pull_blb.activ.top, equaliser.activ.top)

    # TAP AND WELL
    tap_y = snap(top + PSD_OVER_PGATE + PSD_TO_NTAP + TAP_LENGTH / 2)
    tap, _ = centred_tap(kit, cell, 'ntap1', centre, tap_y)
    well = nwell(cell, [pull_bl.activ, pull_blb.activ, equaliser.activ], [tap])
    # The block takes the cell's column, so that precharges abut along the row.
    left, right = 0, frame['width']
    if well.left - EDGE_MARGIN < left or well.right + EDGE_MARGIN > right:
        raise RuntimeError('precharge: its well does not fit the %.3f um column' % right)
    height = snap_up(well.top + EDGE_MARGIN)
    rect(cell, 'prBoundary', left, 0, right, height)

    # VDDA
    rect(cell, 'Metal1', left, tap_y - RAIL_WIDTH / 2, right, tap_y + RAIL_WIDTH / 2)
    extend(cell, pull_bl.terminal(-1), tap_y)
    extend(cell, pull_blb.terminal(+1), tap_y)

    # PCHB
    pchb_y = snap(bottom - pad_reach)
    for device in (pull_bl, equaliser, pull_blb):
        gate_contact(kit, cell, device, -1, 0, pchb_y)
    rect(cell, 'Metal1', left, pchb_y - M2_WIDTH / 2, right, pchb_y + M2_WIDTH / 2)

    # BITLINES
    for side, track, pull in ((-1, bl_x, pull_bl), (+1, blb_x, pull_blb)):
        near, far = pull.terminal(-side), equaliser.terminal(side)
        bridge(cell, near, far)
        via = pya.DPoint(snap((near.center().x + far.center().x) / 2), far.center().y)
        kit.via1.place(cell, via.x, via.y)
        hpath(cell, 'Metal2', via.x, track, via.y, M2_WIDTH)
        vwire(cell, 'Metal2', track, 0, height, M2_WIDTH)

    # PORT LABELS
    for track, name in ((bl_x, 'BL'), (blb_x, 'BLB')):
        label(cell, 'Metal2', pya.DPoint(track, height - M2_WIDTH / 2), name)
        label(cell, 'Metal2', pya.DPoint(track, M2_WIDTH / 2), name)
    for x in (left + RAIL_WIDTH / 2, right - RAIL_WIDTH / 2):
        label(cell, 'Metal1', pya.DPoint(x, pchb_y), 'PCHB')
        label(cell, 'Metal1', pya.DPoint(x, tap_y), 'VDDA')
    return cell, {'height': height, 'right': right, 'vdda_y': tap_y,
                  'pchb': pya.DPoint(left + RAIL_WIDTH / 2, pchb_y)}


if __name__ == '__main__':
    kit = new_kit()
    _, frame = dice_cell.draw(kit)
    cell, _ = draw(kit, frame)
    save(cell, globals().get('pictures'))
