#!/usr/bin/env python3

from cellnet import SimulationError, rails, run_bench, worst
from read_strike import NODES, RECOVERY, column_setup, qcrit_search, strike_line
from strike_map import HOLD_STRIKE, MapBench, off_rails

# JUNCTION PAIRS
# An n+ drain collects at a node held at 1 and pulls it down, a p+ drain collects at a node
# held at 0 and pushes it up. A junction on a node at the other level collects nothing, so
# a candidate counts for a stored value only when both of its nodes sit at their junction's level.
KINDS = ("c", "a", "b")
CANDIDATES = {
    "c": [((NODES[i], "p"), (NODES[(i + 1) % len(NODES)], "n")) for i in range(len(NODES))],
    "a": [(("x0", "n"), ("x2", "n")), (("x1", "n"), ("x3", "n"))],
    "b": [(("x0", "p"), ("x2", "p")), (("x1", "p"), ("x3", "p"))],
}

# SEARCH
# Tops sit four to six times above the charges in the design review's finding 17 (c 4.9 to 6.9,
# a 8.8 to 9.8, b 19.5 to 21.5 fC at tt and ff), so the longer node wires of a redrawn cell
# stay inside. Eight halvings give 0.125, 0.25 and 0.5 fC.
TOP_FC = {"c": 32.0, "a": 64.0, "b": 128.0}
BISECTIONS = 8


def collects(stored, node, junction):
    return bool(rails(stored)[node]) == (junction == "n")


def pairs(stored):
    """(kind, pair) for every junction pair that collects in a cell holding stored."""
    return [(kind, pair) for kind in KINDS for pair in CANDIDATES[kind]
            if all(collects(stored, node, junction) for node, junction in pair)]


def pair_name(kind, stored, pair):
    return f"pair_{kind}{stored}_" + "_".join(f"{node}{junction}" for node, junction in pair)


def junction_strike(node, junction, charge_fc, delay):
    """Strike source on one node with the polarity of its junction, named after the node so
    that two can share a deck."""
    line = strike_line(f"xcell.{node}", charge_fc, delay, junction == "n")
    return line.replace("Istrike", f"Istrike_{node}", 1)


def kind_worst(charges):
    """Smallest charge of each kind, from {(kind, stored, pair): fC}."""
    return {kind: worst(charge for (each, _, _), charge in charges.items() if each == kind) for kind in KINDS}


class PairBench:
    def __init__(self, folder, header, netlist, blocks, loads):
        self.hold = MapBench(folder, header, netlist, blocks, loads)

    def check_unstruck(self, stored):
        values = self.hold.run(stored, "hold", f"hold{stored}", "", HOLD_STRIKE + RECOVERY)
        if off_rails(values, stored):
            raise SimulationError(f"hold{stored}: the cell misses its rails with no strike")

    def upsets(self, stored, kind, pair, charge_fc):
        strike = "\n".join(junction_strike(node, junction, charge_fc, HOLD_STRIKE) for node, junction in pair)
        stem = f"{pair_name(kind, stored, pair)}_{charge_fc:.3f}"
        values = self.hold.run(stored, "hold", stem, strike, HOLD_STRIKE + RECOVERY)
        return off_rails(values, stored)


def main():
    bench = PairBench(*column_setup())

    charges = {}
    for stored in (1, 0):
        bench.check_unstruck(stored)
        for kind, pair in pairs(stored):
            charge, seen = qcrit_search(lambda fc: bench.upsets(stored, kind, pair, fc), TOP_FC[kind], BISECTIONS)
            charges[kind, stored, pair] = charge
            print(f"{pair_name(kind, stored, pair)}_fc = {charge:.2f}")
            if not seen:
                print(f"note: {pair_name(kind, stored, pair)}: no upset up to {TOP_FC[kind]:g} fC")

    kinds = kind_worst(charges)
    for kind in KINDS:
        print(f"pair_{kind}_fc = {kinds[kind]:.2f}")
    print(f"pair_worst_fc = {worst(kinds.values()):.2f}")


if __name__ == "__main__":
    run_bench("pair_strike", main)
