import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (ACTIV_SPACE, bridge, centred_tap, EDGE_MARGIN, extend, Flat, GRID, hpath, hwire, join, label,
                 landing_towards, M1_AREA, M1_SPACE, M1_WIDTH, M2_WIDTH, M3_SPACE, NTAP_WIDTH, NWELL_OVER_NTAP,
                 NWELL_OVER_PACTIV, pad_geometry, POLY_WIDTH, RAIL_WIDTH, read_devices, rect, snap, snap_up,
                 STRAP_WIDTH, TAP_LENGTH, TRACK_STEP, vpath, new_kit, save)

N_ROOM = 1.25    # tallest NMOS finger
P_ROOM = 2.20    # tallest PMOS finger, so SAE's PMOS takes five
M3_PITCH = 0.50  # between vertical Metal3 wires, each with a Via2 pad on it


def fingers(width, limit):
    count = max(1, math.ceil(width / limit - 1e-6))
    while abs(width / count / GRID - round(width / count / GRID)) > 1e-6:
        count += 1
    return count


# ROW
# A row has VSS at local y = 0 and VDD at its height, NMOS on VSS and PMOS under VDD. Twelve
# Metal2 levels run along it at the Metal2 pitch: 0 to 2 over the NMOS, 3 to 6 in the gap
# between the devices, where every gate contact sits, and 7 to 11 over the PMOS.

class Row:

    def __init__(self, kit, cell, devices, base, flipped):
        self.kit = kit
        self.cell = cell
        self.specs = devices
        self.base = base
        self.flipped = flipped
        self.devices = {}
        self.reach, self.shift = pad_geometry(kit)
        rail_clear = RAIL_WIDTH / 2 + M1_SPACE
        self.n_top = snap_up(rail_clear + N_ROOM)
        gap = snap(self.n_top + self.reach)
        self.levels = [snap(gap + (k - 3) * TRACK_STEP) for k in range(12)]
        self.p_bottom = snap(self.levels[6] + self.reach)
        self.height = snap_up(self.p_bottom + P_ROOM + rail_clear)
        self.right = 0

    # COORDINATES
    def y(self, local):
        return self.base + (self.height - local if self.flipped else local)

    def span(self, box):
        ends = sorted(self.base + self.height - y if self.flipped else y - self.base for y in (box.bottom, box.top))
        return ends

    def level(self, k):
        return self.y(self.levels[k])

    # DEVICES
    def column(self, x, n_name, p_name, align='gate'):
        """Place an NMOS under a PMOS right of x, first gates lined up, or with align='drain'
        their last strips lined up (a long NMOS under a short PMOS). Returns the next x."""
        layout = self.kit.layout
        n = Flat(layout, self.specs[n_name], fingers(self.specs[n_name]['w'], N_ROOM))
        p = Flat(layout, self.specs[p_name], fingers(self.specs[p_name]['w'], P_ROOM))
        gate = {device: device.local_gates[0].center().x for device in (n, p)}
        if align == 'gate':
            n_gate = p_gate = snap_up(x + max(gate[device] - device.local_activ.left for device in (n, p)))
        else:
            n_gate = snap_up(x + gate[n] - n.local_activ.left)
            drain = n_gate + n.local_terminals[-1].center().x - gate[n]
            p_gate = snap(drain - (p.local_terminals[-1].center().x - gate[p]))
        n.place(self.cell, n_gate, self.y(self.n_top) if self.flipped else self.y(self.n_top - n.height))
        p.place(self.cell, p_gate, self.y(self.p_bottom + p.height) if self.flipped else self.y(self.p_bottom))
        self.devices[n_name] = n
        self.devices[p_name] = p
        right = max(n.activ.right, p.activ.right)
        self.right = max(self.right, right)
        return right + ACTIV_SPACE

    def strip(self, name, k):
        return self.devices[name].terminals[k]

    def x(self, name, k):
        return self.strip(name, k).center().x

    def is_nmos(self, name):
        return self.specs[name]['kind'] == 'nmos'

    # METAL1
    def rail(self, name, *strips):
        for k in strips:
            extend(self.cell, self.strip(name, k), self.y(0 if self.is_nmos(name) else self.height))

    def reach_level(self, name, k, level):
        box = self.strip(name, k)
        low, high = self.span(box)
        target = self.levels[level]
        half = self.kit.landing_height / 2
        rect(self.cell, 'Metal1', box.left, self.y(min(low, target - half)), box.right, self.y(max(high, target + half)))
        return pya.DPoint(box.center().x, self.level(level))

    def join(self, n_name, n_strip, p_name, p_strip):
        join(self.cell, self.strip(n_name, n_strip), self.strip(p_name, p_strip))

    def jog(self, n_name, n_strip, p_name, p_strip, level):
        first = self.reach_level(n_name, n_strip, level)
        second = self.reach_level(p_name, p_strip, level)
        hpath(self.cell, 'Metal1', first.x, second.x, first.y)

    def bridge(self, first, first_strip, second, second_strip):
        bridge(self.cell, self.strip(first, first_strip), self.strip(second, second_strip))

    def m1(self, level, x1, x2):
        hpath(self.cell, 'Metal1', x1, x2, self.level(level))

    # GATES
    def pad(self, names, level):
        """Join the gates of the named devices on a level, with one contact left of the first."""
        gates = [gate for name in names for gate in self.devices[name].gates]
        x = snap(min(gate.center().x for gate in gates) - self.shift)
        target = self.levels[level]
        for gate in gates:
            low, high = self.span(gate)
            if high < target:
                rect(self.cell, 'GatPoly', gate.left, self.y(high), gate.right, self.y(target + POLY_WIDTH / 2))
            else:
                rect(self.cell, 'GatPoly', gate.left, self.y(target - POLY_WIDTH / 2), gate.right, self.y(low))
        left = min([x] + [gate.left for gate in gates])
        right = max([x] + [gate.right for gate in gates])
        hwire(self.cell, 'GatPoly', left, right, self.level(level), POLY_WIDTH)
        self.kit.poly_contact.place(self.cell, x, self.level(level))
        return x

    # VIAS AND TRACKS
    def via1(self, x, level):
        self.kit.via1.place(self.cell, x, self.level(level))

    def via2(self, x, level):
        self.kit.via2.place(self.cell, x, self.level(level))

    def pad_via(self, x, level, stack=False):
        """Via1 on a gate contact; stack adds Metal2 for M2.d under a Via2 from Metal3."""
        landing_towards(self.kit, self.cell, pya.DPoint(x, self.level(level)), -1)
        if stack:
            self.m2(level, x - self.kit.m2_landing_length / 2 + M2_WIDTH / 2,
                    x + self.kit.m2_landing_length / 2 - M2_WIDTH / 2)

    def strip_via(self, name, k, level):
        # A short strip is lengthened away from the gap, so that it meets M1.d with no other wire.
        box = self.strip(name, k)
        low, high = self.span(box)
        length = snap_up(M1_AREA / M1_WIDTH)
        if self.is_nmos(name):
            rect(self.cell, 'Metal1', box.left, self.y(min(low, high - length)), box.right, self.y(high))
        else:
            rect(self.cell, 'Metal1', box.left, self.y(low), box.right, self.y(max(high, low + length)))
        point = self.reach_level(name, k, level)
        self.kit.via1.place(self.cell, point.x, point.y)
        return point.x

    def m2(self, level, x1, x2):
        hpath(self.cell, 'Metal2', x1, x2, self.level(level), M2_WIDTH)

    def track(self, level, *strips, reach=()):
        """Metal2 along a level through a Via1 on each (device, strip) and on to each x in reach."""
        xs = [self.strip_via(name, k, level) for name, k in strips] + list(reach)
        self.m2(level, min(xs), max(xs))
        return xs


def m3(cell, x, first, second):
    """Metal3 at x between two (row, level) ends, each with a Via2."""
    for row, level in (first, second):
        row.via2(x, level)
    vpath(cell, 'Metal3', x, first[0].level(first[1]), second[0].level(second[1]), M2_WIDTH)


# FLIP-FLOPS AND CLOCK

def flip_flop(row, x, tag, clk_buf_contacts):
    def n(stage):
        return 'XN_%s_%s' % (tag, stage)

    def p(stage):
        return 'XP_%s_%s' % (tag, stage)

    for stage in ('in', 'm', 'mkeep', 'mhold', 'pass', 'q', 'skeep', 'shold'):
        x = row.column(x, n(stage), p(stage))
    for stage in ('m', 'mkeep', 'q', 'skeep'):
        row.rail(n(stage), 0)
        row.rail(p(stage), 0)
    for stage in ('in', 'm', 'mkeep', 'mhold', 'pass', 'q', 'skeep', 'shold'):
        row.join(n(stage), 1, p(stage), 1)

    # TRANSMISSION GATE CONTACTS
    # Each gate's NMOS is contacted on level 3 or 4 and its PMOS on 5 or 6. clk_b runs along
    # levels 3 and 6, and clk_buf drops on Metal3 from level 8 to its contacts on 4 and 5,
    # because a clk_buf track beside each clk_b track made the clock buffer 2.5 times slower.
    for stage, n_level, p_level in (('in', 3, 5), ('mhold', 4, 6), ('pass', 4, 6), ('shold', 3, 5)):
        for device, level in ((n(stage), n_level), (p(stage), p_level)):
            pad = row.pad([device], level)
            clk_buf = level in (4, 5)
            row.pad_via(pad, level, stack=clk_buf)
            if clk_buf:
                clk_buf_contacts.append((pad, level))

    # INVERTERS
    for source, stage, level in (('in', 'm', 4), ('m', 'mkeep', 4), ('pass', 'q', 5), ('q', 'skeep', 5)):
        row.m1(level, row.x(n(source), 1), row.pad([n(stage), p(stage)], level))

    # KEEPER LOOPS
    for keeper, hold in (('mkeep', 'mhold'), ('skeep', 'shold')):
        row.bridge(n(keeper), 1, n(hold), 0)
        row.bridge(p(keeper), 1, p(hold), 0)

    # MASTER AND SLAVE NODES
    row.track(0, (n('in'), 1), (n('mhold'), 1))
    row.track(1, (n('m'), 1), (n('pass'), 0))
    row.track(7, (p('m'), 1), (p('pass'), 0))
    row.track(0, (n('pass'), 1), (n('shold'), 1))
    return x


def draw_flip_flops(kit, row, x, pins):
    cell = row.cell
    x = row.column(x, 'XN_clk_b', 'XP_clk_b')
    x = row.column(x, 'XN_clk_buf', 'XP_clk_buf')
    row.rail('XN_clk_b', 0)
    row.rail('XP_clk_b', 0, 2)
    row.join('XN_clk_b', 1, 'XP_clk_b', 1)
    row.rail('XN_clk_buf', 0)
    row.rail('XP_clk_buf', 0)
    row.join('XN_clk_buf', 1, 'XP_clk_buf', 1)
    clk = row.pad(['XN_clk_b', 'XP_clk_b'], 4)
    row.pad_via(clk, 4)
    row.m2(4, M2_WIDTH / 2, clk)
    pins['CLK'] = (row, 4)
    clk_b = row.x('XN_clk_b', 1)
    row.m1(3, clk_b, row.pad(['XN_clk_buf', 'XP_clk_buf'], 3))
    for level in (3, 6):
        row.via1(clk_b, level)

    clk_buf_contacts = []
    x = flip_flop(row, x, 'ce', clk_buf_contacts)
    x = flip_flop(row, x, 'we', clk_buf_contacts)

    # CLOCKS
    last = row.devices['XN_we_shold'].gates[0].center().x
    for level in (3, 6):
        row.m2(level, clk_b, last)
    clk_buf = row.track(8, ('XP_clk_buf', 1), reach=[pad for pad, _ in clk_buf_contacts])
    for pad, level in clk_buf_contacts:
        m3(cell, pad, (row, level), (row, 8))

    # INPUTS
    # CE and WE reach their input gate's NMOS over the NMOS row and its PMOS on level 7,
    # the two joined on Metal3 left of the gate's clk_buf drop.
    for tag, level in (('CE', 1), ('WE', 2)):
        n, p = 'XN_%s_in' % tag.lower(), 'XP_%s_in' % tag.lower()
        joint = snap(row.devices[n].gates[0].center().x - row.shift - M3_PITCH - GRID * 10)
        bottom = row.strip_via(n, 0, level)
        top = row.strip_via(p, 0, 7)
        row.m2(level, M2_WIDTH / 2, bottom)
        row.m2(7, joint, top)
        m3(cell, joint, (row, level), (row, 7))
        pins[tag] = (row, level)
    return x, min(clk_buf)


# DELAYED CLOCK, ACCESS START, WINDOW CHAIN AND PRECHARGE

def draw_chain(kit, row, x):
    inverters = ['clk_d1', 'clk_d2', 'clk_d3', 'clk_d']
    for stage in inverters:
        x = row.column(x, 'XN_' + stage, 'XP_' + stage)
    x = row.column(x, 'XN_start_b1', 'XP_start_b1')
    x = row.column(x, 'XN_start_b2', 'XP_start_b2')
    x = row.column(x, 'XN_pchb', 'XP_pchb')
    x = row.column(x, 'XN_start', 'XP_start')
    x = row.column(x, 'XN_slow1', 'XP_slow1', align='drain')
    x = row.column(x, 'XN_read_late', 'XP_read_late')
    x = row.column(x, 'XN_slow2', 'XP_slow2', align='drain')
    x = row.column(x, 'XN_slow3', 'XP_slow3', align='drain')
    x = row.column(x, 'XN_late', 'XP_late', align='drain')
    singles = inverters + ['start', 'slow1', 'read_late', 'slow2', 'slow3', 'late']
    for stage in singles:
        row.rail('XN_' + stage, 0)
        row.rail('XP_' + stage, 0)
        row.join('XN_' + stage, 1, 'XP_' + stage, 1)
    contacts = {}

    # DELAYED CLOCK
    contacts['clk_d1'] = row.pad(['XN_clk_d1', 'XP_clk_d1'], 4)
    row.pad_via(contacts['clk_d1'], 4)
    for source, stage in zip(inverters, inverters[1:]):
        row.m1(5, row.x('XN_' + source, 1), row.pad(['XN_' + stage, 'XP_' + stage], 5))

    # ACCESS START
    # start_b crosses the second NAND column on Metal1 to the precharge driver, and the
    # driver on level 6 to the start inverter.
    row.rail('XP_start_b1', 0)
    row.join('XN_start_b1', 1, 'XP_start_b1', 1)
    row.rail('XN_start_b2', 1)
    row.rail('XP_start_b2', 1)
    row.bridge('XN_start_b1', 2, 'XN_start_b2', 0)
    row.bridge('XP_start_b1', 1, 'XP_start_b2', 0)
    row.track(1, ('XN_start_b1', 0), ('XN_start_b1', 2), ('XN_start_b2', 2))
    row.m1(5, row.x('XN_clk_d', 1), row.pad(['XN_start_b1', 'XP_start_b1'], 5))
    contacts['start_b2'] = row.pad(['XN_start_b2', 'XP_start_b2'], 4)
    start_b = row.x('XN_start_b1', 1)
    row.m1(3, start_b, row.pad(['XN_pchb', 'XP_pchb'], 3))
    start = row.pad(['XN_start', 'XP_start'], 6)
    row.pad_via(start, 6)
    row.via1(start_b, 6)
    row.m2(6, start_b, start)

    # PRECHARGE DRIVER
    row.rail('XN_pchb', 0, 2)
    row.rail('XP_pchb', 0, 2, 4)
    row.join('XN_pchb', 1, 'XP_pchb', 1)

    # WINDOW CHAIN
    # slow1 reaches read_late on Metal1 and slow2 on level 4 across it.
    row.m1(3, row.x('XN_start', 1), row.pad(['XN_slow1', 'XP_slow1'], 3))
    slow1 = row.x('XN_slow1', 1)
    row.m1(5, slow1, row.pad(['XN_read_late', 'XP_read_late'], 5))
    row.via1(slow1, 4)
    slow2 = row.pad(['XN_slow2', 'XP_slow2'], 4)
    row.pad_via(slow2, 4)
    row.m2(4, slow1, slow2)
    row.m1(3, row.x('XN_slow2', 1), row.pad(['XN_slow3', 'XP_slow3'], 3))
    row.m1(3, row.x('XN_slow3', 1), row.pad(['XN_late', 'XP_late'], 3))

    return x, contacts


# WINDOW END, ENABLE GATES AND OUTPUT DRIVERS

def nand3(row, columns):
    """Three columns of two-finger NMOS in series, the output on the first and VSS on the last."""
    (n1, p1), (n2, p2), (n3, p3) = columns
    row.join(n1, 1, p1, 1)
    row.rail(p1, 0)
    row.rail(p2, 1)
    row.rail(p3, 1)
    row.rail(n3, 0, 2)
    row.bridge(n1, 2, n2, 0)
    row.bridge(p1, 1, p2, 0)
    row.track(0, (n1, 0), (n1, 2), (n2, 2))
    row.track(1, (n2, 1), (n3, 1))
    row.track(7, (p1, 1), (p3, 0))


def driver(row, n, p, input_x, level=5):
    row.rail(n, *range(0, len(row.devices[n].terminals), 2))
    row.rail(p, *range(0, len(row.devices[p].terminals), 2))
    for k in range(1, min(len(row.devices[n].terminals), len(row.devices[p].terminals)), 2):
        row.join(n, k, p, k)
    row.m1(level, input_x, row.pad([n, p], level))


def draw_enables(kit, row, x):
    groups = {
        'window': [('XN_we_qb', 'XP_we_qb'), ('XN_end_we', 'XP_end_we'), ('XN_end_read', 'XP_end_read'),
                   ('XN_end_write', 'XP_end_write')],
        'wlen': [('XN_wlen_b1', 'XP_wlen_b1'), ('XN_wlen_b2', 'XP_wlen_b2'), ('XN_wlen_b3', 'XP_wlen_b3')],
        'wden': [('XN_wden_b1', 'XP_wden_b1'), ('XN_wden_b2', 'XP_wden_b2'), ('XN_wden_b3', 'XP_wden_b3')],
        # The SAE stack runs read_late, we_qb, start from its output; each PMOS stands over
        # the NMOS with its gate.
        'sae': [('XN_sae_b1', 'XP_sae_b3'), ('XN_sae_b2', 'XP_sae_b2'), ('XN_sae_b3', 'XP_sae_b1')],
    }
    for n, p in groups['window']:
        x = row.column(x, n, p)
    for name in ('wlen', 'wden', 'sae'):
        for n, p in groups[name]:
            x = row.column(x, n, p)
        x = row.column(x, 'XN_' + name, 'XP_' + name)
    contacts = {}

    # WE COMPLEMENT
    row.rail('XN_we_qb', 0)
    row.rail('XP_we_qb', 0)
    row.join('XN_we_qb', 1, 'XP_we_qb', 1)
    contacts['we_qb'] = row.pad(['XN_we_qb', 'XP_we_qb'], 4)
    we_qb = row.x('XN_we_qb', 1)
    row.m1(5, we_qb, row.pad(['XN_end_we', 'XP_end_we'], 5))
    row.via1(we_qb, 6)

    # WINDOW END
    # late_b leaves the NMOS at end_read's drain and steps on Metal1 to end_we's PMOS drain.
    row.rail('XN_end_we', 0)
    row.bridge('XN_end_we', 1, 'XN_end_read', 0)
    row.bridge('XP_end_we', 1, 'XP_end_read', 0)
    row.bridge('XN_end_read', 1, 'XN_end_write', 0)
    row.bridge('XP_end_read', 1, 'XP_end_write', 0)
    row.rail('XN_end_write', 1)
    row.rail('XP_end_write', 1)
    row.track(7, ('XP_end_we', 0), ('XP_end_read', 1))
    row.jog('XN_end_read', 1, 'XP_end_we', 1, 4)
    late_b = row.x('XN_end_read', 1)
    row.via1(late_b, 3)
    contacts['end_read'] = row.pad(['XN_end_read', 'XP_end_read'], 5)
    contacts['end_write'] = row.pad(['XN_end_write', 'XP_end_write'], 5)

    # ENABLE GATES
    # Each gate's first two inputs come up on Metal3 to level 4 and late_b runs on level 3;
    # SAE's stack takes we_qb on level 6 instead.
    outputs = {}
    late_b_contacts = []
    for name, inputs in (('wlen', ('clk_d', 'ce_q')), ('wden', ('start', 'we_q')), ('sae', ('read_late', None))):
        columns = groups[name]
        nand3(row, columns)
        for (n, p), net in zip(columns[:2], inputs):
            if net:
                contacts['%s_%s' % (name, net)] = row.pad([n, p], 4)
        if name == 'sae':
            we_qb_pad = row.pad(list(columns[1]), 6)
            row.pad_via(we_qb_pad, 6)
            row.m2(6, we_qb, we_qb_pad)
            contacts['sae_start'] = row.pad(list(columns[2]), 4)
        else:
            late_b_contacts.append(row.pad(list(columns[2]), 3))
        driver(row, 'XN_' + name, 'XP_' + name, row.x(columns[0][0], 1))
        outputs[name] = row.devices['XP_' + name]
    for pad in late_b_contacts:
        row.pad_via(pad, 3)
    row.m2(3, late_b, max(late_b_contacts))
    return x, contacts, outputs


# TIMER

def draw(kit):
    devices = read_devices('timer')
    layout = kit.layout
    cell = layout.create_cell('timer')
    base = snap_up(TAP_LENGTH / 2 + 0.1)
    rows = []
    for k in range(3):
        row = Row(kit, cell, devices, base, k == 1)
        rows.append(row)
        base += row.height
    flops, chain, enables = rows
    height = rows[0].height

    # COLUMNS
    # Taps stand at both ends of every rail, clear of the PMOS by the N-tap's own nBuLay.
    tap_left = EDGE_MARGIN + NWELL_OVER_NTAP
    tap_centre = tap_left + NTAP_WIDTH / 2
    start = tap_left + NTAP_WIDTH + NWELL_OVER_NTAP + NWELL_OVER_PACTIV
    pins = {}
    _, clk_buf_left = draw_flip_flops(kit, flops, start, pins)
    _, chain_contacts = draw_chain(kit, chain, start)
    _, enable_contacts, outputs = draw_enables(kit, enables, start)
    right_tap = snap_up(max(row.right for row in rows) + NWELL_OVER_PACTIV + NWELL_OVER_NTAP + NTAP_WIDTH / 2)

    # TAPS, WELLS AND RAILS
    # The rows under the shared VDD rail take their N-tap on it. The top row's N-well is
    # wider than 2.99 um, so the DRC deck derives nBuLay 1 um inside it, and its N-tap stands
    # at the well's middle height, so that the tap's own nBuLay lies within that band (NBL.a).
    rails = [flops.y(0), flops.y(height), chain.y(0), enables.y(height)]
    shared = pya.DBox(tap_left, flops.y(flops.p_bottom) - NWELL_OVER_PACTIV,
                      right_tap + NTAP_WIDTH / 2, chain.y(chain.p_bottom) + NWELL_OVER_PACTIV)
    top_well = pya.DBox(tap_left, enables.y(enables.p_bottom) - NWELL_OVER_PACTIV,
                        right_tap + NTAP_WIDTH / 2, rails[3] + TAP_LENGTH / 2 + NWELL_OVER_NTAP)
    for well in (shared, top_well):
        rect(cell, 'NWell', well.left - NWELL_OVER_NTAP, well.bottom, well.right + NWELL_OVER_NTAP, well.top)
    top_tap_y = snap((top_well.bottom + top_well.top) / 2)
    for x in (tap_centre, right_tap):
        centred_tap(kit, cell, 'ptap1', x, rails[0])
        centred_tap(kit, cell, 'ntap1', x, rails[1])
        centred_tap(kit, cell, 'ptap1', x, rails[2])
        _, metal = centred_tap(kit, cell, 'ntap1', x, top_tap_y)
        rect(cell, 'Metal1', metal.left, metal.bottom, metal.right, rails[3])
    width = snap_up(top_well.right + NWELL_OVER_NTAP + EDGE_MARGIN)
    top = snap_up(top_well.top + EDGE_MARGIN)
    rect(cell, 'prBoundary', 0, 0, width, top)
    for y in rails:
        hwire(cell, 'Metal1', 0, width, y, RAIL_WIDTH)

    # SUPPLY STRAPS
    # Metal3 straps right of the devices tie the two VSS rails and the two VDD rails.
    vss_x = snap(right_tap - NTAP_WIDTH / 2 - STRAP_WIDTH / 2)
    vdd_x = snap(right_tap + NTAP_WIDTH / 2 + STRAP_WIDTH / 2)
    for x, ends in ((vss_x, rails[0::2]), (vdd_x, rails[1::2])):
        for y in ends:
            kit.via13.place(cell, x, y)
            hwire(cell, 'Metal2', x - kit.m2_landing_length / 2, x + kit.m2_landing_length / 2, y, M2_WIDTH)
        vpath(cell, 'Metal3', x, ends[0], ends[1], STRAP_WIDTH)

    # CLOCK BUFFER TO DELAYED CLOCK
    clk_buf_x = snap(chain_contacts['clk_d1'] - M3_PITCH - GRID * 20)
    flops.m2(8, clk_buf_x, clk_buf_left)
    chain.m2(4, clk_buf_x, chain_contacts['clk_d1'])
    m3(cell, clk_buf_x, (flops, 8), (chain, 4))

    # FLIP-FLOP OUTPUTS
    # ce_q rises on one Metal3 wire through start_b's second gate to wlen_b's.
    ce_q_x = chain_contacts['start_b2']
    if abs(enable_contacts['wlen_ce_q'] - ce_q_x) > GRID / 2:
        raise RuntimeError('timer: the ce_q gates of start_b and wlen_b are not lined up')
    flops.track(11, ('XP_ce_q', 1), reach=[ce_q_x])
    chain.pad_via(ce_q_x, 4, stack=True)
    chain.via2(ce_q_x, 4)
    enables.pad_via(ce_q_x, 4, stack=True)
    m3(cell, ce_q_x, (flops, 11), (enables, 4))
    we_q = [enable_contacts['we_qb'], enable_contacts['wden_we_q']]
    flops.track(10, ('XP_we_q', 1), reach=we_q)
    for x in we_q:
        enables.pad_via(x, 4, stack=True)
        m3(cell, x, (flops, 10), (enables, 4))

    # CHAIN OUTPUTS
    # start runs two levels clear of start_b, which falls as it rises.
    for level, source, targets in ((7, 'XP_clk_d', ['wlen_clk_d']), (9, 'XP_start', ['wden_start', 'sae_start']),
                                   (11, 'XP_read_late', ['end_read', 'sae_read_late']), (10, 'XP_late', ['end_write'])):
        xs = [enable_contacts[target] for target in targets]
        chain.track(level, (source, 1), reach=xs)
        for x, target in zip(xs, targets):
            level_at = 5 if target.startswith('end') else 4
            enables.pad_via(x, level_at, stack=True)
            m3(cell, x, (chain, level), (enables, level_at))

    # OUTPUTS
    chain.track(7, ('XP_pchb', 1), ('XP_pchb', 3), reach=[width - M2_WIDTH / 2])
    pins['PCHB'] = (chain, 7)
    enables.track(8, ('XP_wlen', 1), ('XP_wlen', 3))
    wlen_x = enables.x('XP_wlen', 3)
    enables.via2(wlen_x, 8)
    vpath(cell, 'Metal3', wlen_x, enables.level(8), top - M2_WIDTH / 2, M2_WIDTH)
    enables.track(8, ('XP_wden', 1), ('XP_wden', 3), reach=[width - M2_WIDTH / 2])
    pins['WDEN'] = (enables, 8)
    # SAE keeps two empty levels from WDEN, which must stay low while SAE rises in a read.
    enables.track(11, *[('XP_sae', k) for k in range(1, len(outputs['sae'].terminals), 2)], reach=[width - M2_WIDTH / 2])
    pins['SAE'] = (enables, 11)

    # PORT LABELS
    for name, (row, level) in pins.items():
        x = M2_WIDTH / 2 if name in ('CLK', 'CE', 'WE') else width - M2_WIDTH / 2
        label(cell, 'Metal2', pya.DPoint(x, row.level(level)), name)
    label(cell, 'Metal3', pya.DPoint(wlen_x, top - M2_WIDTH / 2), 'WLEN')
    label(cell, 'Metal1', pya.DPoint(RAIL_WIDTH, rails[0]), 'VSS')
    label(cell, 'Metal1', pya.DPoint(RAIL_WIDTH, rails[1]), 'VDD')
    points = {name: pya.DPoint(0 if name in ('CLK', 'CE', 'WE') else width, row.level(level))
              for name, (row, level) in pins.items()}
    points['WLEN'] = pya.DPoint(wlen_x, top)
    print('timer: %.3f x %.3f um, rows %.3f um; %s' % (width, top, height, ', '.join(
        '%s (%.3f, %.3f)' % (name, point.x, point.y) for name, point in sorted(points.items()))))
    return cell, {'width': width, 'height': top, 'pins': points}


if __name__ == '__main__':
    kit = new_kit()
    cell, _ = draw(kit)
    save(cell, globals().get('pictures'))
