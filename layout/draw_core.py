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
CONT_TO_GATE = 0.11         # Cnt.f
CONT_ON_POLY_TO_ACTIV = 0.14  # Cnt.e
M1_WIDTH = 0.16             # M1.a
M1_SPACE = 0.18             # M1.b
M1_AREA = 0.09              # M1.d
M2_WIDTH = 0.20             # M2.a
M2_SPACE = 0.21             # M2.b
M2_AREA = 0.144             # M2.d
M3_SPACE = 0.21             # M3.b
NWELL_OVER_PACTIV = 0.31    # NW.c
NWELL_TO_NACTIV = 0.31      # NW.d
NWELL_OVER_NTAP = 0.24      # NW.e
NWELL_OTHER_NET = 1.80      # NW.b1
NBULAY_WIDTH = 1.00         # NBL.a
NBULAY_TO_NACTIV = 1.00     # NBL.e
NBULAY_TO_OTHER_NWELL = 2.20  # NBL.d
PSD_SPACE = 0.31            # pSD.b
PSD_OVER_PGATE = 0.30       # pSD.i
PSD_TO_NTAP = 0.03          # pSD.d1
PSD_TO_NGATE = 0.30         # pSD.j
PSD_AREA = 0.25             # pSD.k
TAP_PSD = 0.03              # pSD.c1

# DRAWING CHOICES (um)
RAIL_WIDTH = 0.30
STRAP_WIDTH = 0.30
TAP_LENGTH = 0.78           # the tap PCells' default side
NTAP_WIDTH = 1.00           # wide enough for the nBuLay that ntap1 draws (NBL.a)
CELL_NTAP = NBULAY_WIDTH - 2 * NWELL_OVER_NTAP          # the bitcell's ntap1, its nBuLay just NBL.a wide
CELL_PTAP = math.sqrt(PSD_AREA) - 2 * TAP_PSD + 0.01    # the bitcell's ptap1, its pSD just over pSD.k
TRACK_STEP = M2_WIDTH + M2_SPACE
EDGE_MARGIN = NWELL_OTHER_NET / 2   # a well of another net across any edge is then far enough
BLOCK_GAP = 0.50            # between the array and each periphery block, crossed by the bitline links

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
    'prBoundary': (189, 0),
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


def hpath(cell, name, x1, x2, y, width=M1_WIDTH):
    """Horizontal wire between two points with square ends, so that bends close."""
    half = width / 2
    rect(cell, name, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def vpath(cell, name, x, y1, y2, width=M1_WIDTH):
    half = width / 2
    rect(cell, name, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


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


class Kit:
    """The via and tap variants that every cell shares."""

    def __init__(self, layout):
        self.layout = layout
        self.poly_contact = Via(layout, 'GatPoly', 'Metal1')
        self.via1 = Via(layout, 'Metal1', 'Metal2')
        self.via2 = Via(layout, 'Metal2', 'Metal3')
        self.via13 = Via(layout, 'Metal1', 'Metal3')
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
        """The bitcell's taps are the smallest that the rules take, placed by their left edge."""
        variant = pcell(self.layout, 'ntap1', {'w': '%gu' % CELL_NTAP, 'l': '%gu' % CELL_NTAP})
        return self._tap(cell, variant, left, y)

    def ptap(self, cell, left, y):
        size = snap_up(CELL_PTAP)
        variant = pcell(self.layout, 'ptap1', {'w': '%gu' % size, 'l': '%gu' % size})
        return self._tap(cell, variant, left, y)

    def _tap(self, cell, variant, left, y):
        activ = variant.dbbox_per_layer(self.layout.layer(*LAYERS['Activ']))
        trans = pya.DTrans(left - activ.left, y - activ.center().y)
        cell.insert(pya.DCellInstArray(variant.cell_index(), trans))
        return trans * activ


# CELL DEVICES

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
        implant = self.turn * self.variant.dbbox_per_layer(layout.layer(*LAYERS['pSD']))
        self.half_implant = implant.width() / 2
        self.implant_y = (implant.bottom - activ.bottom, implant.top - activ.bottom)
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


# PERIPHERY DEVICES

class Flat:
    """A kit MOS PCell lying flat, its gates vertical; terminals are its Metal1 strips."""

    def __init__(self, layout, spec, fingers=1):
        self.spec = spec
        self.variant = pcell(layout, spec['kind'], {'w': '%gu' % spec['w'], 'l': '%gu' % spec['l'], 'ng': fingers})
        self.local_activ = self.variant.dbbox_per_layer(layout.layer(*LAYERS['Activ']))
        self.local_terminals = local_boxes(self.variant, 'Metal1')
        self.local_gates = local_boxes(self.variant, 'GatPoly')
        self.width = self.local_activ.width()
        self.height = self.local_activ.height()
        self.reach = self.local_terminals[1].center().x - self.local_gates[0].center().x  # gate to next strip

    def place(self, cell, gate_x, bottom, mirror=False):
        """Put the first gate at gate_x and the active's bottom edge at bottom."""
        gate = self.local_gates[0].center().x
        if mirror:
            trans = pya.DTrans(pya.DTrans.M90, gate_x + gate, bottom - self.local_activ.bottom)
        else:
            trans = pya.DTrans(gate_x - gate, bottom - self.local_activ.bottom)
        cell.insert(pya.DCellInstArray(self.variant.cell_index(), trans))
        self.activ = trans * self.local_activ
        self.terminals = sorted((trans * box for box in self.local_terminals), key=lambda box: box.left)
        self.gates = sorted((trans * box for box in self.local_gates), key=lambda box: box.left)
        return self

    def terminal(self, side):
        """The end strip on the left (side -1) or right (side +1)."""
        return self.terminals[0] if side < 0 else self.terminals[-1]


def pad_geometry(kit):
    """Where a gate contact goes so that a Via1 landing on it clears both terminal strips."""
    reach = snap_up(M1_SPACE + kit.landing_height / 2)     # off the active edge
    shift = snap_up(kit.landing_width / 2 + M1_SPACE - POLY_WIDTH / 2 - CONT_TO_GATE)   # off the gate's centre
    return reach, shift


def gate_contact(kit, cell, device, side, shift, y, finger=0):
    """Poly contact past the gate's top (side +1) or bottom (side -1) end, at height y."""
    gate = device.gates[finger]
    x = snap(gate.center().x + shift)
    end = gate.top if side > 0 else gate.bottom
    rect(cell, 'GatPoly', gate.left, end, gate.right, y)
    kit.poly_contact.place(cell, x, y)
    return pya.DPoint(x, y)


def landing_towards(kit, cell, point, direction):
    """Via1 with enough Metal1 for M1.d, stretched towards direction."""
    kit.via1.place(cell, point.x, point.y)
    start = point.x - direction * kit.landing_width / 2
    length = snap_up(M1_AREA / kit.landing_height)
    rect(cell, 'Metal1', start, point.y - kit.landing_height / 2, start + direction * length,
         point.y + kit.landing_height / 2)


def centred_tap(kit, cell, kind, x, y):
    """An ntap1 or ptap1 centred on (x, y); returns its active and Metal1 boxes."""
    width = NTAP_WIDTH if kind == 'ntap1' else TAP_LENGTH
    variant = pcell(kit.layout, kind, {'w': '%gu' % width, 'l': '%gu' % TAP_LENGTH})
    activ = variant.dbbox_per_layer(kit.layout.layer(*LAYERS['Activ']))
    metal = variant.dbbox_per_layer(kit.layout.layer(*LAYERS['Metal1']))
    trans = pya.DTrans(x - activ.center().x, y - activ.center().y)
    cell.insert(pya.DCellInstArray(variant.cell_index(), trans))
    return trans * activ, trans * metal


def join(cell, first, second):
    """Metal1 between two strips stacked in y, as wide as both together."""
    lower, upper = sorted((first, second), key=lambda box: box.bottom)
    rect(cell, 'Metal1', min(upper.left, lower.left), lower.top, max(upper.right, lower.right), upper.bottom)


def bridge(cell, first, second):
    """Metal1 between two strips side by side, over their common height."""
    rect(cell, 'Metal1', min(first.left, second.left), max(first.bottom, second.bottom),
         max(first.right, second.right), min(first.top, second.top))


def extend(cell, strip, y):
    """Carry a terminal strip on up or down to y."""
    rect(cell, 'Metal1', strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))


def nwell(cell, activs, taps):
    box = pya.DBox()
    for activ in activs:
        box += activ.enlarged(NWELL_OVER_PACTIV, NWELL_OVER_PACTIV)
    for tap in taps:
        box += tap.enlarged(NWELL_OVER_NTAP, NWELL_OVER_NTAP)
    rect(cell, 'NWell', box.left, box.bottom, box.right, box.top)
    return box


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


# PRECHARGE

def draw_precharge(kit, bl_x, blb_x):
    # BL, BLB: top and bottom edges, Metal2, x = bl_x and blb_x
    # PCHB: left and right edges, Metal1, on the bus under the devices
    # VDDA: left and right edges, Metal1, on the rail over the devices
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
    half = snap_up(max(centre - well.left + EDGE_MARGIN, abs(bl_x - centre) + M2_WIDTH / 2 + M2_SPACE / 2))
    left, right = centre - half, centre + half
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


# SENSE AMPLIFIER

def draw_sense_amp(kit, bl_x, blb_x):
    # BL, BLB: top edge, Metal2, x = bl_x and blb_x
    # SAE: left and right edges, Metal2, on the bus over the isolation pair
    # VDD: left and right edges, Metal2, on the rail between the isolation and latch rows
    # VSS: left and right edges, Metal2, on the rail under the latch's NMOS row
    # Q: right edge, Metal2, one track over the output driver's gate contact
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
    left, right = centre - half, centre + half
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
        # The two wires must cross once. The true side's runs one track over the
        # gate contacts and the complement's one track under them, so each node
        # carries the same lengths of Metal1 and Metal2, the same two vias and
        # mirror-image neighbours in the gap.
        track_y = latch_pad_y - side * TRACK_STEP
        far_pad_x = 2 * centre - latch_pad.x
        kit.via1.place(cell, latch_drain.center().x, track_y)
        hpath(cell, 'Metal2', latch_drain.center().x, far_pad_x, track_y, M2_WIDTH)
        vpath(cell, 'Metal2', far_pad_x, track_y, latch_pad_y, M2_WIDTH)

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
    # The lower bus runs under the VSS rail, so that no SAE wire runs along
    # the latch's lower crossing track without one along the upper.
    enable_x = enable_gate - shift
    hpath(cell, 'Metal2', at(-1, enable_x), at(+1, enable_x), stack_pad_y, M2_WIDTH)
    rect(cell, 'Metal2', left, sae_y - M2_WIDTH / 2, right, sae_y + M2_WIDTH / 2)
    kit.via2.place(cell, centre, stack_pad_y)
    kit.via2.place(cell, centre, sae_y)
    vpath(cell, 'Metal3', centre, stack_pad_y, sae_y, M2_WIDTH)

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


# CORE

def draw_sram_core(kit, dice, frame, precharge, sense_amp):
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
    box = view.active_cellview().cell.dbbox()
    view.save_image(os.path.join(folder, name + '.png'), pixels, round(pixels * box.height() / box.width()))


# klayout -rd pictures=doc also renders each cell into that folder
PICTURES = globals().get('pictures')

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
kit = Kit(layout)
dice, frame = draw_dice_cell(kit)
precharge = draw_precharge(kit, frame['bl_x'], frame['blb_x'])
sense_amp = draw_sense_amp(kit, frame['bl_x'], frame['blb_x'])
core = draw_sram_core(kit, dice, frame, precharge, sense_amp)
for cell in (dice, precharge[0], sense_amp[0], core):
    write(cell, cell.name)
    if PICTURES and cell.name in ('dice_cell', 'sram_core'):
        picture(cell.name, PICTURES)
