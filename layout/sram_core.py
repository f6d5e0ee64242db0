import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (BLOCK_GAP, hwire, label, M2_SPACE, M2_WIDTH, RAIL_WIDTH, snap_up, STRAP_WIDTH, vpath, vwire,
                 new_kit, save)
import dice_cell
import precharge
import sense_amp


# CORE

def draw(kit, dice, frame, precharge, sense_amp):
    layout = kit.layout
    cell = layout.create_cell('sram_core')
    width, height = frame['width'], frame['height']
    rows, columns = 4, 2

    # ARRAY
    # Odd rows are mirrored, so neighbouring rows share their rails and wells.
    for row in range(rows):
        for column in range(columns):
            if row % 2:
                trans = pya.DTrans(pya.DTrans.M0, column * width, (row + 1) * height)
            else:
                trans = pya.DTrans(column * width, row * height)
            cell.insert(pya.DCellInstArray(dice.cell_index(), trans))
            # The cells' own node labels are lost in the flat extraction, so the top cell names
            # each storage node as the schematic does, for the benches' .ic and probes.
            for i, point in enumerate(frame['nodes']):
                label(cell, 'Metal1', trans * point, 'xcell_%d_%d/x%d' % (row, column, i))
        wl_y = row * height + (height - frame['wl_y'] if row % 2 else frame['wl_y'])
        label(cell, 'Metal3', pya.DPoint(width, wl_y), 'WL%d' % row)
    for column in range(columns):
        for x, name in ((frame['bl_x'], 'BL%d'), (frame['blb_x'], 'BLB%d')):
            label(cell, 'Metal2', pya.DPoint(column * width + x, rows * height / 2), name % column)

    # COLUMN 0 PERIPHERY
    # Both blocks take column 0's bitline tracks, so each link is a straight Metal2 wire.
    precharge_cell, precharge_pins = precharge
    sense_cell, sense_pins = sense_amp
    precharge_top = -BLOCK_GAP
    precharge_bottom = precharge_top - precharge_pins['height']
    sense_top = precharge_bottom - BLOCK_GAP
    sense_bottom = sense_top - sense_pins['height']
    cell.insert(pya.DCellInstArray(precharge_cell.cell_index(), pya.DTrans(0, precharge_bottom)))
    cell.insert(pya.DCellInstArray(sense_cell.cell_index(), pya.DTrans(0, sense_bottom)))
    for x in (frame['bl_x'], frame['blb_x']):
        vwire(cell, 'Metal2', x, precharge_top, 0, M2_WIDTH)
        vwire(cell, 'Metal2', x, sense_top, precharge_bottom, M2_WIDTH)

    # SUPPLY STRAPS
    # Metal2 straps right of the array tie the row rails to the periphery's rails.
    right = columns * width
    vdda_x = snap_up(right + M2_SPACE + STRAP_WIDTH / 2)
    vss_x = vdda_x + STRAP_WIDTH + M2_SPACE
    precharge_vdda_y = precharge_bottom + precharge_pins['vdda_y']
    sense_vss_y = sense_bottom + sense_pins['vss_y']
    for y in range(1, rows + 1, 2):
        hwire(cell, 'Metal1', right, vdda_x, y * height, RAIL_WIDTH)
        kit.via1.place(cell, vdda_x, y * height)
    hwire(cell, 'Metal1', precharge_pins['right'], vdda_x, precharge_vdda_y, RAIL_WIDTH)
    kit.via1.place(cell, vdda_x, precharge_vdda_y)
    vpath(cell, 'Metal2', vdda_x, precharge_vdda_y, (rows - 1) * height, STRAP_WIDTH)
    for y in range(0, rows + 1, 2):
        hwire(cell, 'Metal1', right, vss_x, y * height, RAIL_WIDTH)
        kit.via1.place(cell, vss_x, y * height)
    hwire(cell, 'Metal2', sense_pins['right'], vss_x, sense_vss_y, RAIL_WIDTH)
    vpath(cell, 'Metal2', vss_x, sense_vss_y, rows * height, STRAP_WIDTH)

    # PORT LABELS
    label(cell, 'Metal1', pya.DPoint(width / 2, height), 'VDDA')
    label(cell, 'Metal1', pya.DPoint(width / 2, 0), 'VSS')
    label(cell, 'Metal1', precharge_pins['pchb'] + pya.DVector(0, precharge_bottom), 'PCHB')
    for name, key in (('VDD', 'vdd'), ('SAE', 'sae'), ('Q0', 'q')):
        label(cell, 'Metal2', sense_pins[key] + pya.DVector(0, sense_bottom), name)
    return cell


if __name__ == '__main__':
    kit = new_kit()
    dice, frame = dice_cell.draw(kit)
    cell = draw(kit, dice, frame, precharge.draw(kit, frame), sense_amp.draw(kit, frame))
    save(cell, globals().get('pictures'))
