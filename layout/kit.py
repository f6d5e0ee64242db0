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
NWELL_WITHOUT_NBULAY = 2.99  # the DRC deck derives nBuLay inside any wider NWell (1.495 um in from each edge)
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
    'nBuLay': (32, 0),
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


# OUTPUT

def new_kit():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = 'sg13g2'
    return Kit(layout)


def save(cell, pictures=None):
    """Write the cell's GDS; with klayout -rd pictures=FOLDER also a PNG of it."""
    write(cell, cell.name)
    if pictures:
        picture(cell.name, pictures)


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
