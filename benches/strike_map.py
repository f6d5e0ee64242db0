#!/usr/bin/env python3

from cellnet import SimulationError, bisect, initial_state, rails, run_bench, run_ngspice, stdcell_library, worst
from read_strike import (MAX_STEP, NODES, RAIL_TOLERANCE, RECOVERY, SETTLE_MARGIN, WL_EDGE, column_setup, load_lines,
                         strike_line)

# Strikes land at these moments: in hold with the wordline low, at the wordline's rise in a read
# and in a write of the other value, and at its fall when that write ends.
STATES = ("hold", "read", "write", "write_end")
TOP_FC = {"hold": 1000.0, "read": 400.0, "write": 400.0, "write_end": 400.0}
BISECTIONS = 7
HOLD_STRIKE = 0.5e-9

# Shortest access window measured at the five corners (core_timing, extracted core)
WINDOW = 2.19e-9
EDGE = 20e-12


def wordline(state):
    if state == "hold":
        return "Vwl wl_src 0 0"
    if state == "read":
        return f"Vwl wl_src 0 PWL(0 0 {WL_EDGE:g} 0 {WL_EDGE + EDGE:g} {{vdd}})"
    return (f"Vwl wl_src 0 PWL(0 0 {WL_EDGE:g} 0 {WL_EDGE + EDGE:g} {{vdd}} "
            f"{WL_EDGE + WINDOW:g} {{vdd}} {WL_EDGE + WINDOW + EDGE:g} 0)")


def map_deck(header, netlist, blocks, loads, stored, state, strike, stop):
    """The cell with its precharge and the column's bitline and wordline load. In hold the
    precharge is on; in a write the write driver drives the other value for the window.
    The measured bitline load already holds one write driver's drains, so a write counts
    them twice (about 1 fF of 32)."""
    written = 1 - stored if state.startswith("write") else stored
    precharge = "0" if state == "hold" else "{vdd}"
    driver = ""
    if state.startswith("write"):
        driver = "\n".join([
            f"Vd d_src 0 {{{written}*vdd}}",
            "Xb_d D d_src VDD 0 sg13g2_buf_2",
            wordline(state).replace("Vwl wl_src", "Vwden wden_src"),
            "Xb_wden WDEN wden_src VDD 0 sg13g2_buf_2",
            "Xwrite BL BLB D WDEN VDD 0 write_driver",
        ])
    measures = [f".meas tran {node}_end find v(xcell.{node}) at={stop:g}" for node in NODES]
    if state != "hold":
        measures.append(".meas tran t_rise when v(WL)={vdd/2} rise=1")
    if state.startswith("write"):
        measures.append(".meas tran t_fall when v(WL)={vdd/2} fall=1")
    measures = "\n".join(measures)
    return f"""* strike map, stored {stored}, {state}
.include {header}
.include {netlist}
.include {stdcell_library()}
{blocks}
Vdd VDD 0 {{vdd}}

* WORDLINE
{wordline(state)}
Xb_wl WL wl_src VDD 0 sg13g2_buf_2
{load_lines("WL", loads["wl"], loads["wl_wire"])}

* PRECHARGE AND COLUMN
Vpchb pchb_src 0 {precharge}
Xb_pchb PCHB pchb_src VDD 0 sg13g2_buf_2
Xpre BL BLB PCHB VDD precharge
{load_lines("BL", loads["bl"], loads["bl_wire"])}
{load_lines("BLB", loads["blb"], loads["bl_wire"])}
{driver}

Xcell BL BLB WL VDD 0 dice_cell
.ic {initial_state(stored)} v(BL)={{vdd}} v(BLB)={{vdd}}
{strike}

.tran {MAX_STEP:g} {stop + SETTLE_MARGIN:g} 0 {MAX_STEP:g}
.meas tran vdd_level find v(VDD) at=0
{measures}
.end
"""


def off_rails(values, level):
    """Any node left more than 10% of the supply from the rails of a cell holding level."""
    vdd = values["vdd_level"]
    return any(abs(values[f"{node}_end"] - (vdd if high else 0.0)) > RAIL_TOLERANCE * vdd
               for node, high in rails(level).items())


class MapBench:
    def __init__(self, folder, header, netlist, blocks, loads):
        self.folder, self.header, self.netlist, self.blocks, self.loads = folder, header, netlist, blocks, loads

    def run(self, stored, state, stem, strike, stop):
        names = ["vdd_level"] + [f"{node}_end" for node in NODES]
        if state != "hold":
            names.append("t_rise")
        if state.startswith("write"):
            names.append("t_fall")
        deck = map_deck(self.header, self.netlist, self.blocks, self.loads, stored, state, strike, stop)
        return run_ngspice(deck, self.folder, stem, names)

    def timing(self, stored, state):
        """Strike time and check time of a state, from a run with no strike, which must leave
        the cell holding the value it should."""
        level = 1 - stored if state.startswith("write") else stored
        if state == "hold":
            return HOLD_STRIKE, HOLD_STRIKE + RECOVERY
        stop = WL_EDGE + WINDOW + RECOVERY + 1e-9 if state.startswith("write") else WL_EDGE + RECOVERY
        values = self.run(stored, state, f"{state}{stored}", "", stop)
        if off_rails(values, level):
            raise SimulationError(f"{state}{stored}: the cell misses its rails with no strike")
        if state == "read":
            return round(values["t_rise"], 12), round(values["t_rise"], 12) + RECOVERY
        strike = values["t_rise"] if state == "write" else values["t_fall"]
        return round(strike, 12), round(values["t_fall"], 12) + RECOVERY

    def upsets(self, stored, state, node, strike_at, check_at, charge_fc):
        level = 1 - stored if state == "write_end" else stored
        strike = strike_line(f"xcell.{node}", charge_fc, strike_at, rails(level)[node])
        stem = f"{state}{stored}_{node}_{charge_fc:.1f}"
        values = self.run(stored, state, stem, strike, check_at)
        return off_rails(values, 1 - stored if state.startswith("write") else stored)


def critical_charge(upsets, top, steps=BISECTIONS):
    """Critical charge in fC, and whether anything up to top upset the cell."""
    if not upsets(top):
        return top, False
    return bisect(upsets, 0.0, top, steps), True


def main():
    bench = MapBench(*column_setup())

    for state in STATES:
        charges = []
        for stored in (1, 0):
            strike_at, check_at = bench.timing(stored, state)
            for node in NODES:
                charge, seen = critical_charge(
                    lambda fc: bench.upsets(stored, state, node, strike_at, check_at, fc), TOP_FC[state])
                charges.append(charge)
                bound = "" if seen else f" (no upset up to {TOP_FC[state]:g} fC)"
                print(f"qcrit_{state}{stored}_{node}_fc = {charge:.1f}")
                if bound:
                    print(f"note: {state}, stored {stored}, node {node}{bound}")
        print(f"qcrit_{state}_fc = {worst(charges):.1f}")


if __name__ == "__main__":
    run_bench("strike_map", main)
