"""Estimate of the read-state critical charge of a storage node, from the model alone.

A strike must carry the node from its read level to mid-supply, charging the node
capacitance, while the devices on the node push back for about the strike's fall time:

    Q ~ C_node * |V_read - VDD/2| + I_restore * T_fall

I_restore is the model's net current back toward the read level with the struck node at
mid-supply and the other nodes at their read levels. The figure leaves out the bitline,
which sets most of the real read-state critical charge, and the second node that a DICE
upset needs, so it is an estimate and no substitute for the transistor strike bench.
"""
import numpy as np

from .cell import levels

FALL_TIME = 50e-12  # s, fall of the specification's double-exponential strike


def restoring_current(cell, read_state, stored, node):
    struck = read_state.copy()
    struck[:, node] = cell.vdd / 2
    zero = np.zeros(1)
    into_node = cell.node_currents(struck, zero, stored, np.zeros((1, len(cell.devices))))[0, node]
    return into_node if levels(stored)[node] else -into_node


def node_estimates(cell, capacitance):
    """Estimated charge in coulombs for every node, {stored: array of four}."""
    estimates = {}
    for stored in (1, 0):
        read_state = cell.read_levels(stored)
        charges = []
        for node in range(4):
            swing = abs(read_state[0, node] - cell.vdd / 2)
            current = max(restoring_current(cell, read_state, stored, node), 0.0)
            charges.append(capacitance[stored][node] * swing + current * FALL_TIME)
        estimates[stored] = np.array(charges)
    return estimates


def qcrit_estimate(cell, capacitance):
    """Lowest estimate over the four nodes and both stored values, in coulombs."""
    return float(min(np.min(charges) for charges in node_estimates(cell, capacitance).values()))
