"""Read-state critical charge of a storage node, from the model's node equations in time.

The cell is read with the wordline at the supply and the precharge off, so both bitlines
float on the column's load from the supply. A strike then runs against the node equations

    C_i   dx_i/dt   = I_P(i) + I_N(i) + I_A(i) + s_i I_strike(t)
    C_BL  dV_BL/dt  = -(I_A0 + I_A2)
    C_BLB dV_BLB/dt = -(I_A1 + I_A3)

where I_A is the access current from its bitline into its node and s_i is -1 on a 1-node,
+1 on a 0-node and 0 elsewhere. The strike is the specification's double exponential,

    I_strike(t) = Q / (T_fall - T_rise) * (exp(-t / T_fall) - exp(-t / T_rise))

The strike starts from the settled read state with both bitlines at the supply. The
equations are integrated by backward Euler, and the cell is upset when a storage node ends
more than 10% of the supply from its rail, or x0 has flipped, 2 ns after the strike. The
least such Q is found by a grid search refined around the first upsetting charge.

The model has no junctions, and its devices were fitted with every terminal at or above the
bulk. A struck 1-node goes well below ground, where the fitted access device conducts more
than the transistor and the pull-down and junctions less, so more of the strike is drawn
from the bitline and the estimate comes out low.
"""
import numpy as np

from cellnet import SimulationError

from .cell import levels
from .device import drain_current

STRIKE_RISE = 5e-12  # s
STRIKE_FALL = 50e-12  # s
RECOVERY = 2e-9  # s from the strike to the check
RAIL_TOLERANCE = 0.1  # of the supply
TOP_CHARGE = 200e-15  # C
GRID = 12  # charges a round
ROUNDS = 3  # 0.12 fC from 200 fC
NEWTON_STEPS = 12
NEWTON_TOLERANCE = 1e-6  # V
LARGEST_STEP = 0.3  # V per Newton step
DIFFERENCE = 1e-6  # V, for the Jacobian

# Fine steps while the strike lasts, coarser through the recovery
TIME_STEPS = ((50e-12, 0.5e-12), (400e-12, 1e-12), (RECOVERY, 10e-12))

# NETS  the six unknowns, then two fixed columns
BITLINE_NETS = {"BL": 4, "BLB": 5}
GROUND, SUPPLY = 6, 7


class QcritError(SimulationError):
    pass


def time_grid():
    times, start = [0.0], 0.0
    for end, step in TIME_STEPS:
        count = int(round((end - start) / step))
        times += list(np.linspace(start, end, count + 1)[1:])
        start = end
    return np.array(times)


def strike_charge(times, charge):
    """Charge the strike has carried by each time, for a total of charge."""
    tail = (STRIKE_FALL * np.exp(-times / STRIKE_FALL) - STRIKE_RISE * np.exp(-times / STRIKE_RISE))
    return charge * (1.0 - tail / (STRIKE_FALL - STRIKE_RISE))


def checked_capacitance(capacitance, bitline):
    """Node capacitance {stored: four values} and bitline capacitance {BL, BLB}, in farads."""
    for stored in (1, 0):
        values = np.asarray(capacitance.get(stored, ()), float)
        if values.shape != (4,) or not np.all(values > 0):
            raise QcritError(f"node capacitance for stored {stored} is {values} F, not four positive values")
    for name in BITLINE_NETS:
        value = bitline.get(name)
        if value is None or not np.isfinite(value) or value <= 0:
            raise QcritError(f"{name} capacitance is {value} F")


class ReadColumn:
    """The cell's node equations with the bitlines as two more nodes."""

    def __init__(self, cell, node_capacitance, bitline):
        self.cell = cell
        self.vdd = cell.vdd
        self.node_capacitance = np.asarray(node_capacitance, float)
        self.bitline = np.array([bitline["BL"], bitline["BLB"]], float)
        self.rail = np.array([GROUND if device.rail == "VSS" else SUPPLY if device.rail == "VDDA"
                              else BITLINE_NETS[device.rail] for device in cell.devices])
        self.gate = np.array([SUPPLY if device.gate is None else device.gate for device in cell.devices])

        # Every device's current runs from its rail into its node
        self.incidence = np.zeros((len(cell.devices), 6))
        self.incidence[np.arange(len(cell.devices)), cell.node] = 1.0
        on_bitline = self.rail < GROUND
        self.incidence[np.flatnonzero(on_bitline), self.rail[on_bitline]] = -1.0

    def capacitance(self):
        return np.concatenate([self.node_capacitance, self.bitline])

    def currents(self, nets):
        """Current into each of the six nets, shape (batch, 6)."""
        count = len(nets)
        full = np.concatenate([nets, np.zeros((count, 1)), np.full((count, 1), self.vdd)], axis=1)
        gates, nodes, rails = full[:, self.gate], full[:, self.cell.node], full[:, self.rail]
        currents = np.empty_like(nodes)
        for role, members in self.cell.groups.items():
            params, scale = self.cell.params[role], self.cell.beta_scale[members]
            gate, rail, node = gates[:, members], rails[:, members], nodes[:, members]
            if role == "pull_up":
                # p-type: voltages from the bulk (VDDA) negated, and so the current
                currents[:, members] = -drain_current(params, self.vdd - gate, self.vdd - rail, self.vdd - node,
                                                      self.cell.ut, scale)
            else:
                currents[:, members] = drain_current(params, gate, rail, node, self.cell.ut, scale)
        return currents @ self.incidence

    def step(self, previous, step, injected):
        """One backward Euler step of length step, with charge injected into each net."""
        capacitance = self.capacitance()
        nets = previous.copy()
        count = len(nets)
        shifts = np.concatenate([np.zeros((1, 6)), np.eye(6) * DIFFERENCE])
        for _ in range(NEWTON_STEPS):
            shifted = (nets[None, :, :] + shifts[:, None, :]).reshape(7 * count, 6)
            currents = self.currents(shifted).reshape(7, count, 6)
            residual = capacitance * (nets - previous) - step * currents[0] - injected
            conductance = np.transpose(currents[1:] - currents[0], (1, 2, 0)) / DIFFERENCE
            jacobian = np.diag(capacitance)[None] - step * conductance
            change = -np.linalg.solve(jacobian, residual[..., None])[..., 0]
            largest = np.max(np.abs(change), axis=1)
            nets = nets + change * np.minimum(1.0, LARGEST_STEP / np.maximum(largest, 1e-30))[:, None]
            if np.all(largest < NEWTON_TOLERANCE):
                return nets
        raise QcritError(f"backward Euler step of {step * 1e12:.1f} ps did not converge")

    def read_state(self, stored):
        """Storage nodes at their read levels, bitlines at the supply."""
        return np.concatenate([self.cell.read_levels(stored)[0, :4], [self.vdd, self.vdd]])

    def run(self, stored, nodes, charges):
        """The six nets after a strike of each charge on each node, RECOVERY later. A strike
        takes charge from a 1-node and gives it to a 0-node."""
        sign = np.where(levels(stored)[nodes] == 1, -1.0, 1.0)
        target = np.zeros((len(nodes), 6))
        target[np.arange(len(nodes)), nodes] = sign

        nets = np.tile(self.read_state(stored), (len(nodes), 1))
        times = time_grid()
        carried = strike_charge(times[:, None], np.asarray(charges, float)[None, :])
        for index in range(1, len(times)):
            injected = target * (carried[index] - carried[index - 1])[:, None]
            nets = self.step(nets, times[index] - times[index - 1], injected)
        return nets

    def upsets(self, stored, nodes, charges):
        """A storage node more than RAIL_TOLERANCE of the supply from its rail, or x0 flipped."""
        storage = self.run(stored, nodes, charges)[:, :4]
        off_rail = np.any(np.abs(storage - levels(stored) * self.vdd) > RAIL_TOLERANCE * self.vdd, axis=1)
        flipped = (storage[:, 0] > self.vdd / 2) != bool(stored)
        return off_rail | flipped


def critical_charges(column, stored, top=TOP_CHARGE):
    """Least upsetting charge on each of the four nodes, in coulombs, and whether any charge
    up to top upset it. Every round runs a grid from the last charge that held to the first
    that upset, for all four nodes in one batch."""
    nodes = np.arange(4)
    fractions = np.arange(GRID + 1) / GRID
    low, high = np.zeros(4), np.full(4, top)
    seen = np.zeros(4, bool)
    for _ in range(ROUNDS):
        charges = low[:, None] + (high - low)[:, None] * fractions[None, :]
        upset = column.upsets(stored, np.repeat(nodes, GRID + 1), charges.ravel()).reshape(4, GRID + 1)
        if np.any(upset[:, 0]):
            raise QcritError(f"stored {stored}: the read leaves the cell off its rails below "
                             f"{np.min(charges[upset[:, 0], 0]) * 1e15:.2f} fC")
        seen |= upset.any(axis=1)
        first = np.argmax(upset, axis=1)
        low = np.where(seen, charges[nodes, first - 1], high)
        high = np.where(seen, charges[nodes, first], high)
    return high, seen


def node_estimates(cell, capacitance, bitline):
    """Critical charge in coulombs and whether it upset, for every node: {stored: (four
    charges, four flags)}. A node that held up to TOP_CHARGE is given TOP_CHARGE."""
    checked_capacitance(capacitance, bitline)
    return {stored: critical_charges(ReadColumn(cell, capacitance[stored], bitline), stored) for stored in (1, 0)}


def qcrit_estimate(cell, capacitance, bitline):
    """Lowest estimate over the four nodes and both stored values in coulombs, and whether
    that node was upset at all below TOP_CHARGE."""
    estimates = node_estimates(cell, capacitance, bitline)
    charges = np.concatenate([estimates[stored][0] for stored in (1, 0)])
    seen = np.concatenate([estimates[stored][1] for stored in (1, 0)])
    worst = int(np.argmin(charges))
    return float(charges[worst]), bool(seen[worst])
