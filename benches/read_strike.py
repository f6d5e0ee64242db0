#!/usr/bin/env python3
import os
from pathlib import Path

from cellnet import (NetlistError, SimulationError, bisect, find_subckt, initial_state, library_cell, rails,
                     run_bench, run_ngspice, stdcell_library, worst)

NODES = ("x0", "x1", "x2", "x3")
STRIKE_RISE = 5e-12
STRIKE_FALL = 50e-12
TOP_FC = 100.0
BISECTIONS = 7  # 0.78 fC
WL_EDGE = 0.5e-9
RECOVERY = 2e-9
RAIL_TOLERANCE = 0.1
MAX_STEP = 2e-12
SETTLE_MARGIN = 10e-12
# Strikes land this long after the wordline's mid-rise. The charge is lowest about 25 ps late,
# while the access devices open and the bitline has not yet sagged.
STRIKE_OFFSETS = (0.0, 25e-12, 50e-12)

# COLUMN AND ROW LOAD
# The other 15 cells of the column, the sense amplifier (isolation on while SAE is low)
# and the write driver are simulated once per run at the bench's corner, and their charge
# sets the bitline and wordline loads of the strike runs, which keep the real precharge. The bitlines are
# swept over the top 10% of the supply, where the junctions are smallest, so the load is
# the lower bound over the swing of a strike.
OTHER_CELLS = 15
LOAD_SWING = 0.1
# Wire of a schematic cell at the drawn pitch (2.995 um a row, 9.29 um a column), 0.2 fF/um, for 16 cells.
# A drawn cell carries its own metal, so the estimate is dropped when the netlist has it.
BITLINE_WIRE_FF = 0.2 * 2.995 * 16
WORDLINE_WIRE_FF = 0.2 * 9.29 * 16


def strike_line(node, charge_fc, delay, node_high):
    """Double-exponential strike carrying charge_fc: a node at 1 loses the charge
    and a node at 0 gains it."""
    amplitude = charge_fc * 1e-15 / (STRIKE_FALL - STRIKE_RISE)
    source, sink = (node, "0") if node_high else ("0", node)
    return (f"Istrike {source} {sink} "
            f"EXP(0 {amplitude:.6e} {delay:g} {STRIKE_RISE:g} {delay:g} {STRIKE_FALL:g})")


def wire_in_cell(cell):
    """True when the cell's netlist already holds capacitance on its bitlines (a drawn cell)."""
    for line in cell.body:
        words = line.split()
        if words[0][0].lower() == "c" and {"bl", "blb"} & {word.lower() for word in words[1:3]}:
            return True
    return False


def load_deck(header, netlist, blocks):
    column = "\n".join(f"Xcolumn{k} BL BLB 0 VDD 0 dice_cell" for k in range(OTHER_CELLS))
    row = "\n".join(f"Xrow{k} VDD VDD WL VDD 0 dice_cell" for k in range(OTHER_CELLS))
    states = " ".join(initial_state(k % 2, f"x{kind}{k}") for kind in ("column", "row") for k in range(OTHER_CELLS))
    return f"""* read strike loads
.include {header}
.include {netlist}
.include {stdcell_library()}
{blocks}
Vdd VDD 0 {{vdd}}

* COLUMN  bitlines swept down from the precharge level
Vbl BL 0 PWL(0 {{vdd}} 1n {{vdd}} 2n {{(1-{LOAD_SWING})*vdd}})
Vblb BLB 0 PWL(0 {{vdd}} 1n {{vdd}} 2n {{(1-{LOAD_SWING})*vdd}})
{column}
Xsense BL BLB 0 q VDD 0 sense_amp
Xwrite BL BLB 0 0 VDD 0 write_driver

* ROW  wordline raised across the other columns
Vwl WL 0 PWL(0 0 3n 0 4n {{vdd}})
{row}
.ic {states}

.tran 5p 5n 0 20p
.meas tran vdd_level find v(VDD) at=0
.meas tran charge_bl integ i(Vbl) from=0.9n to=2.5n
.meas tran charge_blb integ i(Vblb) from=0.9n to=2.5n
.meas tran charge_wl integ i(Vwl) from=2.9n to=5n
.end
"""


def load_capacitance(values):
    """Bitline and wordline loads in fF from the charge that each source delivered. A source
    that sinks the charge of a falling line reads positive current, one that charges a
    rising line negative."""
    vdd = values["vdd_level"]
    loads = {
        "bl": values["charge_bl"] / (LOAD_SWING * vdd) * 1e15,
        "blb": values["charge_blb"] / (LOAD_SWING * vdd) * 1e15,
        "wl": -values["charge_wl"] / vdd * 1e15,
    }
    for name, load in loads.items():
        if not load > 0:
            raise SimulationError(f"load: {name} load came out as {load:g} fF")
    return loads


def strike_deck(header, netlist, blocks, loads, stored, strike, stop):
    measures = "\n".join(f".meas tran {node}_end find v(xcell.{node}) at={stop:g}" for node in NODES)
    return f"""* read strike, stored {stored}
.include {header}
.include {netlist}
.include {stdcell_library()}
{blocks}
Vdd VDD 0 {{vdd}}

* WORDLINE
Vwl wl_src 0 PWL(0 0 {WL_EDGE:g} 0 {WL_EDGE + 20e-12:g} {{vdd}})
Xb_wl WL wl_src VDD 0 sg13g2_buf_2
{load_lines("WL", loads["wl"], loads["wl_wire"])}

* PRECHARGE OFF
Vpchb pchb_src 0 {{vdd}}
Xb_pchb PCHB pchb_src VDD 0 sg13g2_buf_2
Xpre BL BLB PCHB VDD precharge
{load_lines("BL", loads["bl"], loads["bl_wire"])}
{load_lines("BLB", loads["blb"], loads["bl_wire"])}

Xcell BL BLB WL VDD 0 dice_cell
.ic {initial_state(stored)} v(BL)={{vdd}} v(BLB)={{vdd}}
{strike}

* The run goes a little past the check, because ngspice's last time point can fall a
* rounding error short of the stop time, and a find there is out of interval.
.tran {MAX_STEP:g} {stop + SETTLE_MARGIN:g} 0 {MAX_STEP:g}
.meas tran vdd_level find v(VDD) at=0
.meas tran t_wordline when v(WL)={{vdd/2}} rise=1
{measures}
.end
"""


def load_lines(net, devices_ff, wire_ff):
    """The measured device load is already at the bench's corner, so it is divided by the
    kit's capacitance corner factor, which cparasitic applies. The wire estimate scales."""
    lines = [f"Xload_{net.lower()} {net} 0 cparasitic c={{{devices_ff:.3f}f/cap_cpara}}"]
    if wire_ff:
        lines.append(f"Xwire_{net.lower()} {net} 0 cparasitic c={wire_ff:.2f}f")
    return "\n".join(lines)


def upset(values, stored):
    """Any node left more than 10% of the supply from its rail, or x0 flipped."""
    vdd = values["vdd_level"]
    for node, high in rails(stored).items():
        if abs(values[f"{node}_end"] - (vdd if high else 0.0)) > RAIL_TOLERANCE * vdd:
            return True
    return (values["x0_end"] > vdd / 2) != bool(stored)


def qcrit_search(upsets, top=TOP_FC, steps=BISECTIONS):
    """Critical charge in fC and whether any charge up to top upset the cell."""
    if not upsets(top):
        return top, False
    return bisect(upsets, 0.0, top, steps), True


class StrikeBench:
    def __init__(self, folder, header, netlist, blocks, loads):
        self.folder, self.header, self.netlist, self.blocks, self.loads = folder, header, netlist, blocks, loads
        self.names = ["vdd_level", "t_wordline"] + [f"{node}_end" for node in NODES]

    def run(self, stored, stem, strike, stop):
        deck = strike_deck(self.header, self.netlist, self.blocks, self.loads, stored, strike, stop)
        return run_ngspice(deck, self.folder, stem, self.names)

    def wordline_time(self, stored):
        """Time the wordline crosses mid-rail, from a read with no strike, which must not upset."""
        values = self.run(stored, f"read{stored}", "", WL_EDGE + RECOVERY)
        if upset(values, stored):
            raise SimulationError(f"read{stored}: the read alone leaves the cell off its rails")
        return round(values["t_wordline"], 12)

    def upsets(self, stored, node, delay, charge_fc):
        strike = strike_line(f"xcell.{node}", charge_fc, delay, rails(stored)[node])
        stem = f"strike{stored}_{node}_{delay * 1e12:.0f}ps_{charge_fc:.2f}"
        return upset(self.run(stored, stem, strike, delay + RECOVERY), stored)


def measure_loads(folder, header, netlist_path, blocks, cell):
    deck = load_deck(header, netlist_path, blocks)
    values = run_ngspice(deck, folder, "load", ["vdd_level", "charge_bl", "charge_blb", "charge_wl"])
    loads = load_capacitance(values)
    drawn = wire_in_cell(cell)
    loads["bl_wire"] = 0.0 if drawn else BITLINE_WIRE_FF
    loads["wl_wire"] = 0.0 if drawn else WORDLINE_WIRE_FF
    return loads


def column_blocks(netlist):
    """The column's blocks that signoff's netlist lacks, from the project's schematics."""
    blocks = []
    for name in ("precharge", "sense_amp", "write_driver"):
        try:
            find_subckt(netlist, name)
        except NetlistError:
            blocks.append(library_cell(name).text())
    return "\n".join(blocks)


def column_setup():
    """Run folder, header, netlist path, the column's blocks and its measured loads, for a
    strike bench that signoff runs on dice_cell."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    netlist = Path(netlist_path).read_text()
    blocks = column_blocks(netlist)
    loads = measure_loads(folder, header, netlist_path, blocks, find_subckt(netlist, "dice_cell"))
    return folder, header, netlist_path, blocks, loads


def main():
    folder, header, netlist_path, blocks, loads = column_setup()
    for name in ("bl", "blb", "wl"):
        print(f"load_{name}_ff = {loads[name] + loads[name[:2] + '_wire']:.2f}")
    bench = StrikeBench(folder, header, netlist_path, blocks, loads)

    charges = {}
    for stored in (1, 0):
        rise = bench.wordline_time(stored)
        for node in NODES:
            by_offset = {}
            for offset in STRIKE_OFFSETS:
                delay = rise + offset
                by_offset[offset], upset_seen = qcrit_search(lambda fc: bench.upsets(stored, node, delay, fc))
                if not upset_seen:
                    print(f"note: stored {stored}, node {node}, {offset * 1e12:.0f} ps: "
                          f"no upset at {TOP_FC:g} fC, reported as {TOP_FC:g}")
            charges[stored, node] = worst(by_offset.values())
            late = min(by_offset, key=by_offset.get)
            print(f"note: stored {stored}, node {node}: lowest {by_offset[late]:.1f} fC "
                  f"{late * 1e12:.0f} ps after the wordline's mid-rise")

    for (stored, node), charge in charges.items():
        print(f"qcrit{stored}_{node}_fc = {charge:.1f}")
    print(f"qcrit_fc = {worst(charges.values()):.1f}")


if __name__ == "__main__":
    run_bench("read_strike", main)
