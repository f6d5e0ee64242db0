import math
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_FOLDER = os.path.join(ROOT, 'build', 'gds')
LIBRARY = 'SG13_dev'

# KIT RULES (um)
GRID = 0.005
ACTIV_SPACE = 0.21          # Act.b
POLY_WIDTH = 0.13           # Gat.a
POLY_SPACE = 0.18           # Gat.b
POLY_TO_ACTIV = 0.07        # Gat.d
CONT_SIZE = 0.16            # Cnt.a
CONT_ON_POLY_TO_ACTIV = 0.14  # Cnt.e
M1_WIDTH = 0.16             # M1.a
M1_SPACE = 0.18             # M1.b
M1_AREA = 0.09              # M1.d
M2_WIDTH = 0.20             # M2.a
M2_SPACE = 0.21             # M2.b
M2_AREA = 0.144             # M2.d
NWELL_OVER_PACTIV = 0.31    # NW.c
NWELL_TO_NACTIV = 0.31      # NW.d
NWELL_OVER_NTAP = 0.24      # NW.e
TAP_PSD = 0.03              # pSD.c1
PSD_SPACE = 0.31            # pSD.b
PSD_TO_NTAP = 0.03          # pSD.d1
PSD_TO_NGATE = 0.30         # pSD.j
PSD_AREA = 0.25             # pSD.k
NBULAY_WIDTH = 1.00         # NBL.a

# DRAWING CHOICES (um)
RAIL_WIDTH = 0.30
NTAP_SIZE = NBULAY_WIDTH - 2 * NWELL_OVER_NTAP          # ntap1 draws nBuLay NW.e around itself
PTAP_SIZE = math.sqrt(PSD_AREA) - 2 * TAP_PSD + 0.01    # ptap1 draws pSD pSD.c1 around itself

LAYERS = {
    'Activ': (1, 0),
    'GatPoly': (5, 0),
    'Metal1': (8, 0),
    'Metal1.text': (8, 25),
    'Metal2': (10, 0),
    'Metal2.text': (10, 25),
    'Metal3': (30, 0),
    'Metal3.text': (30, 25),
    'NWell': (31, 0),
    'pSD': (14, 0),
}


def snap(value):
    return round(value / GRID) * GRID


def snap_up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


# NETLIST SIZES

def read_devices(block):
    devices = {}
    with open(os.path.join(ROOT, 'netlist', block + '.spice')) as netlist:
        for line in netlist:
            fields = line.split(';')[0].split()
            if not fields or not fields[0].startswith('X'):
                continue
            sizes = dict(field.split('=') for field in fields if '=' in field)
            model = next(field for field in fields if field.startswith('sg13_'))
            devices[fields[0]] = {
                'kind': 'pmos' if model.endswith('pmos') else 'nmos',
                'w': float(sizes['w'].rstrip('u')),
                'l': float(sizes['l'].rstrip('u')),
            }
    return devices


# SHAPES

def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell, name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(cell, name, x1, x2, y, width=M1_WIDTH):
    rect(cell, name, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, name, x, y1, y2, width=M1_WIDTH):
    rect(cell, name, x - width / 2, y1, x + width / 2, y2)


def label(cell, name, point, text):
    cell.shapes(layer(cell, name + '.text')).insert(pya.DText(text, pya.DTrans(point.x, point.y)))


def pcell(layout, name, parameters):
    variant = layout.create_cell(name, LIBRARY, parameters)
    if variant is None:
        raise RuntimeError('no PCell %s in %s' % (name, LIBRARY))
    return variant


def local_boxes(variant, name):
    index = variant.layout().layer(*LAYERS[name])
    boxes = {shape.dbox for shape in variant.shapes(index).each() if shape.is_box()}
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


class Via:
    """A one-cut via_stack; the metal sizes are read from the kit's cell."""

    def __init__(self, layout, bottom, top):
        self.variant = pcell(layout, 'via_stack', {
            'b_layer': bottom, 't_layer': top, 'vn_columns': 1, 'vn_rows': 1})
        self.bottom = local_boxes(self.variant, bottom)[0]
        self.top = local_boxes(self.variant, top)[0]

    def place(self, cell, x, y, upright=False):
        turn = pya.DTrans.R90 if upright else pya.DTrans.R0
        cell.insert(pya.DCellInstArray(self.variant.cell_index(), pya.DTrans(turn, x, y)))


class Standing:
    """A kit MOS PCell turned upright, its gate horizontal and its width along x.

    With source_down the source strip is the bottom one. Sizes are measured on
    the turned variant, relative to the channel's centre line and the active's
    bottom edge.
    """

    def __init__(self, layout, spec, source_down):
        self.spec = spec
        self.variant = pcell(layout, spec['kind'], {'w': '%gu' % spec['w'], 'l': '%gu' % spec['l'], 'ng': 1})
        self.turn = pya.DTrans(pya.DTrans.R90 if source_down else pya.DTrans.R270)
        activ = self.turn * self.variant.dbbox_per_layer(layout.layer(*LAYERS['Activ']))
        gate = self.turn * local_boxes(self.variant, 'GatPoly')[0]
        strips = sorted((self.turn * box for box in local_boxes(self.variant, 'Metal1')), key=lambda box: box.bottom)
        self.origin = pya.DVector(gate.center().x, activ.bottom)
        self.half_activ = activ.width() / 2
        self.half_channel = spec['w'] / 2
        self.half_gate = gate.width() / 2
        self.half_strip = max(strip.width() for strip in strips) / 2
        implant = local_boxes(self.variant, 'pSD')
        self.half_implant = (self.turn * implant[0]).width() / 2 if implant else 0
        self.length = activ.height()
        self.gate_y = gate.center().y - activ.bottom
        self.bottom_y = strips[0].center().y - activ.bottom
        self.top_y = strips[-1].center().y - activ.bottom

    def place(self, cell, x, bottom):
        trans = pya.DTrans(pya.DVector(x, bottom) - self.origin) * self.turn
        cell.insert(pya.DCellInstArray(self.variant.cell_index(), trans))
        self.x = x
        self.activ = pya.DBox(x - self.half_activ, bottom, x + self.half_activ, bottom + self.length)
        self.gate = bottom + self.gate_y
        self.bottom = pya.DPoint(x, bottom + self.bottom_y)
        self.top = pya.DPoint(x, bottom + self.top_y)
        return self


class Kit:
    """The via and tap variants that every cell shares."""

    def __init__(self, layout):
        self.layout = layout
        self.poly_contact = Via(layout, 'GatPoly', 'Metal1')
        self.via1 = Via(layout, 'Metal1', 'Metal2')
        self.via2 = Via(layout, 'Metal2', 'Metal3')
        self.poly_to_m3 = Via(layout, 'GatPoly', 'Metal3')
        self.landing_width = self.via1.bottom.width()
        self.landing_height = self.via1.bottom.height()
        self.pad = self.poly_contact.bottom.width()
        self.m1_landing_length = 2 * snap_up(M1_AREA / self.landing_height / 2)
        self.m2_landing_length = 2 * snap_up(M2_AREA / M2_WIDTH / 2)

    def landing(self, cell, point):
        """Via1 on a strip that has no other Metal1, widened for M1.d."""
        self.via1.place(cell, point.x, point.y)
        hwire(cell, 'Metal1', point.x - self.m1_landing_length / 2, point.x + self.m1_landing_length / 2,
              point.y, self.landing_height)

    def ntap(self, cell, left, y):
        variant = pcell(self.layout, 'ntap1', {'w': '%gu' % NTAP_SIZE, 'l': '%gu' % NTAP_SIZE})
        return self._tap(cell, variant, left, y)

    def ptap(self, cell, left, y):
        size = snap_up(PTAP_SIZE)
        variant = pcell(self.layout, 'ptap1', {'w': '%gu' % size, 'l': '%gu' % size})
        return self._tap(cell, variant, left, y)

    def _tap(self, cell, variant, left, y):
        activ = variant.dbbox_per_layer(self.layout.layer(*LAYERS['Activ']))
        trans = pya.DTrans(left - activ.left, y - activ.center().y)
        cell.insert(pya.DCellInstArray(variant.cell_index(), trans))
        return trans * activ


# DICE CELL

def draw_dice_cell(kit):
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
        p_offset + half_pad + POLY_SPACE + p_gate,
        n_offset + half_pad + POLY_SPACE + n_gate,
        M2_WIDTH + M2_SPACE + kit.via1.top.width() / 2,   # a bitline or the wordline stack between straps
        a_strip + M1_SPACE + kit.landing_width / 2,
        a_activ + POLY_TO_ACTIV + half_pad,
        p_implant + PSD_SPACE / 2,
    ) / 2)
    ntap_left = NWELL_OVER_NTAP
    ptap_left = ACTIV_SPACE / 2
    ptap_size = snap_up(PTAP_SIZE)
    first = snap_up(max(
        ntap_left + NTAP_SIZE + max(ACTIV_SPACE + p_activ, PSD_TO_NTAP + p_implant),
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
        n_drain + kit.landing_height + 2 * M1_SPACE + M1_WIDTH - access[0].bottom_y,   # room for the BLB join
    ))
    a_top = a_bottom + widest(access, 'length')
    p_bottom = snap_up(max(
        a_top + NWELL_TO_NACTIV + NWELL_OVER_PACTIV,
        a_top + 2 * pad_reach,
        a_bottom + access[1].top_y + kit.landing_height + 2 * M1_SPACE + M1_WIDTH - pull_up[0].bottom_y,   # room for the BL join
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

    # TAPS AND WELLS
    ntap = kit.ntap(cell, ntap_left, height)
    kit.ptap(cell, ptap_left, 0)
    rect(cell, 'NWell', 0, p_bottom - NWELL_OVER_PACTIV, width, ntap.top + NWELL_OVER_NTAP)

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

    # The planted interlock fault replaces this call, so N0's gate wiring stays apart
    n_gate_from_right(0)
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
    return cell, {'width': width, 'height': height, 'bl_x': bl_x, 'blb_x': blb_x, 'wl_y': wl_y}


# OUTPUT

def write(cell, name):
    os.makedirs(GDS_FOLDER, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    path = os.path.join(GDS_FOLDER, name + '.gds')
    cell.layout().write(path, options)
    box = cell.dbbox()
    print('%s: %.3f x %.3f um drawn, x %.3f to %.3f -> %s' % (name, box.width(), box.height(), box.left, box.right, path))


def picture(name, folder, pixels=600):
    view = pya.LayoutView()
    view.load_layout(os.path.join(GDS_FOLDER, name + '.gds'), True)
    view.load_layer_props(os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp'))
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(os.path.join(folder, name + '.png'), pixels, round(pixels * box.height() / box.width()))


# klayout -rd pictures=doc also renders each cell into that folder
PICTURES = globals().get('pictures')

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
kit = Kit(layout)
dice, frame = draw_dice_cell(kit)
write(dice, 'dice_cell')
if PICTURES:
    picture('dice_cell', PICTURES)
