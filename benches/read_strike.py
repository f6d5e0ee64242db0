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

# BITLINE LOAD  15 other cells x 2 access drains x 0.25 fF = 7.5 fF, plus 10.24 fF of wire
BITLINE_LOAD_FF = 17.74
# WORDLINE LOAD  15 other cells x 4 access gates x 0.36 fF = 21.6 fF, plus 12.8 fF of wire
WORDLINE_LOAD_FF = 34.4


def strike_line(node, charge_fc, delay, node_high):
    """Double-exponential strike carrying charge_fc: a node at 1 loses the charge
    and a node at 0 gains it."""
    amplitude = charge_fc * 1e-15 / (STRIKE_FALL - STRIKE_RISE)
    source, sink = (node, "0") if node_high else ("0", node)
    return (f"Istrike {source} {sink} "
            f"EXP(0 {amplitude:.6e} {delay:g} {STRIKE_RISE:g} {delay:g} {STRIKE_FALL:g})")


def strike_deck(header, netlist, precharge, stored, strike, stop):
    measures = "\n".join(f".meas tran {node}_end find v(xcell.{node}) at={stop:g}" for node in NODES)
    return f"""* read strike, stored {stored}
.include {header}
.include {netlist}
.include {stdcell_library()}
{precharge}
Vdd VDD 0 {{vdd}}

* WORDLINE
Vwl wl_src 0 PWL(0 0 {WL_EDGE:g} 0 {WL_EDGE + 20e-12:g} {{vdd}})
Xb_wl WL wl_src VDD 0 sg13g2_buf_2
Xload_wl WL 0 cparasitic c={WORDLINE_LOAD_FF}f

* PRECHARGE OFF
Vpchb pchb_src 0 {{vdd}}
Xb_pchb PCHB pchb_src VDD 0 sg13g2_buf_2
Xpre BL BLB PCHB VDD precharge
Xload_bl BL 0 cparasitic c={BITLINE_LOAD_FF}f
Xload_blb BLB 0 cparasitic c={BITLINE_LOAD_FF}f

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
    def __init__(self, folder, header, netlist, precharge):
        self.folder, self.header, self.netlist, self.precharge = folder, header, netlist, precharge
        self.names = ["vdd_level", "t_wordline"] + [f"{node}_end" for node in NODES]

    def run(self, stored, stem, strike, stop):
        deck = strike_deck(self.header, self.netlist, self.precharge, stored, strike, stop)
        return run_ngspice(deck, self.folder, stem, self.names)

    def wordline_time(self, stored):
        """Time the wordline crosses mid-rail, from a read with no strike, which must not upset."""
        values = self.run(stored, f"read{stored}", "", WL_EDGE + RECOVERY)
        if upset(values, stored):
            raise SimulationError(f"read{stored}: the read alone leaves the cell off its rails")
        return round(values["t_wordline"], 12)

    def upsets(self, stored, node, delay, charge_fc):
        strike = strike_line(f"xcell.{node}", charge_fc, delay, rails(stored)[node])
        stem = f"strike{stored}_{node}_{charge_fc:.2f}"
        return upset(self.run(stored, stem, strike, delay + RECOVERY), stored)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    netlist = Path(netlist_path).read_text()
    find_subckt(netlist, "dice_cell")
    try:
        find_subckt(netlist, "precharge")
        precharge = ""
    except NetlistError:
        precharge = library_cell("precharge").text()
    bench = StrikeBench(folder, os.environ["SIGNOFF_HEADER"], netlist_path, precharge)

    charges = {}
    for stored in (1, 0):
        delay = bench.wordline_time(stored)
        for node in NODES:
            charge, upset_seen = qcrit_search(lambda fc: bench.upsets(stored, node, delay, fc))
            charges[stored, node] = charge
            if not upset_seen:
                print(f"note: stored {stored}, node {node}: no upset at {TOP_FC:g} fC, reported as {TOP_FC:g}")

    for (stored, node), charge in charges.items():
        print(f"qcrit{stored}_{node}_fc = {charge:.1f}")
    print(f"qcrit_fc = {worst(charges.values()):.1f}")


if __name__ == "__main__":
    run_bench("read_strike", main)
