"""DC node equations of the DICE cell in a read, and the read margin at their fold.

With WL high, the current into storage node i is

    f_i = I_P(i) + I_A(i) - I_N(i)

where the pull-up and pull-down take their gates from other storage nodes through the
read-margin sources: a gate on a 0-node sees the node plus v, a gate on a 1-node the node
minus v. The bitlines are held by the precharge, as in the transistor bench, so they are two
more unknowns:

    f_BL  = I_PRE(BL)  - I_EQ - I_A(0) - I_A(2)
    f_BLB = I_PRE(BLB) + I_EQ - I_A(1) - I_A(3)

with the precharge pull-ups from VDDA and the equaliser from BLB into BL, all gated at 0 V.
A cell given no precharge devices has its bitlines tied to the supply. Every function here
works on a batch of cells at once (leading axis), each cell with its own twelve threshold
offsets. The precharge carries no mismatch.
"""
from dataclasses import dataclass, field

import numpy as np

from cellnet import SimulationError

from .device import drain_current
from .netlist import BITLINE_NODES, ROLES

NEWTON_STEPS = 15  # a solution from the last step converges in under 10; the rest lie past the fold
NEWTON_TOLERANCE = 1e-9  # V
LARGEST_STEP = 0.2  # V per Newton step
DIFFERENCE = 1e-6  # V, for the Jacobian
CONTINUATION_STEP = 0.02  # V
BISECTIONS = 15  # 0.6 uV from a 20 mV step


class MarginError(SimulationError):
    pass


def levels(stored):
    """Storage-node levels as 0 or 1: x0 holds the bit."""
    return np.array([stored, 1 - stored, stored, 1 - stored])


def p_type(params, gate, rail, node, ut, vdd, scale, offsets=0.0):
    """Current of a PMOS from rail into node: voltages from the bulk (VDDA) negated, and so the current."""
    return -drain_current(params, vdd - gate, vdd - rail, vdd - node, ut, scale, offsets)


@dataclass
class Cell:
    devices: list  # CellDevice, twelve
    params: dict  # DeviceParams by role
    reference_size: dict  # (width, length) of the fitted device by role
    ut: float  # V
    vdd: float  # V
    precharge: list = field(default_factory=list)  # CellDevice, three, or none for bitlines at the supply

    def __post_init__(self):
        self.nets = 6 if self.precharge else 4
        self.node = np.array([device.node for device in self.devices])
        self.gate = np.array([-1 if device.gate is None else device.gate for device in self.devices])
        self.pmos = np.array([device.pmos for device in self.devices])
        self.rail = np.array([0.0 if device.rail == "VSS" else self.vdd for device in self.devices])
        self.beta_scale = self.scales(self.devices)
        self.groups = {role: np.array([device.role == role for device in self.devices]) for role in ROLES}
        self.incidence = np.zeros((len(self.devices), self.nets))
        self.incidence[np.arange(len(self.devices)), self.node] = 1.0

        # HELD BITLINES
        self.rail_net = np.full(len(self.devices), -1)
        if self.precharge:
            self.rail_net = np.array([BITLINE_NODES.get(device.rail, -1) for device in self.devices])
            on_line = np.flatnonzero(self.rail_net >= 0)
            self.incidence[on_line, self.rail_net[on_line]] = -1.0
            self.precharge_node = np.array([device.node for device in self.precharge])
            self.precharge_rail = np.array([BITLINE_NODES.get(device.rail, -1) for device in self.precharge])
            self.precharge_scale = self.scales(self.precharge)
            self.precharge_incidence = np.zeros((len(self.precharge), self.nets))
            self.precharge_incidence[np.arange(len(self.precharge)), self.precharge_node] = 1.0
            held = np.flatnonzero(self.precharge_rail >= 0)
            self.precharge_incidence[held, self.precharge_rail[held]] = -1.0

    def scales(self, devices):
        return np.array([
            (device.width / device.length) / (self.reference_size[device.role][0] / self.reference_size[device.role][1])
            for device in devices])

    def start(self, stored, count):
        """Rail levels of the stored value, with any held bitline at the supply."""
        rails = np.concatenate([levels(stored), np.ones(self.nets - 4)]) * self.vdd
        return np.tile(rails, (count, 1))

    # NODE EQUATIONS

    def gate_voltages(self, x, v, stored):
        """Gate of every device: WL at the supply, or its storage node through the aiding source."""
        aiding = np.where(levels(stored) == 1, -1.0, 1.0)
        through_source = x[:, :4] + aiding * v[:, None]
        gates = np.take(through_source, np.maximum(self.gate, 0), axis=1)
        return np.where(self.gate < 0, self.vdd, gates)

    def device_currents(self, x, v, stored, offsets):
        """Current of every device from its rail into its storage node, shape (batch, 12)."""
        gates = self.gate_voltages(x, v, stored)
        nodes = np.take(x, self.node, axis=1)
        rails = np.where(self.rail_net >= 0, np.take(x, np.maximum(self.rail_net, 0), axis=1), self.rail)
        currents = np.empty_like(nodes)
        for role, members in self.groups.items():
            if role == "pull_up":
                current = p_type(self.params[role], gates[:, members], rails[:, members], nodes[:, members],
                                 self.ut, self.vdd, self.beta_scale[members], offsets[:, members])
            else:
                current = drain_current(self.params[role], gates[:, members], rails[:, members], nodes[:, members],
                                        self.ut, self.beta_scale[members], offsets[:, members])
            currents[:, members] = current
        return currents

    def precharge_currents(self, x):
        """Current of each precharge device from its rail into its bitline, gates at 0 V."""
        nodes = np.take(x, self.precharge_node, axis=1)
        rails = np.where(self.precharge_rail >= 0, np.take(x, np.maximum(self.precharge_rail, 0), axis=1), self.vdd)
        return p_type(self.params["precharge"], 0.0, rails, nodes, self.ut, self.vdd, self.precharge_scale)

    def node_currents(self, x, v, stored, offsets):
        currents = self.device_currents(x, v, stored, offsets) @ self.incidence
        if self.precharge:
            currents = currents + self.precharge_currents(x) @ self.precharge_incidence
        return currents

    def jacobian(self, x, v, stored, offsets):
        """Central differences, every shifted copy of the batch in one evaluation."""
        count, nets = len(x), self.nets
        steps = np.concatenate([np.eye(nets), -np.eye(nets)]) * DIFFERENCE
        shifted = (x[None, :, :] + steps[:, None, :]).reshape(2 * nets * count, nets)
        currents = self.node_currents(shifted, np.tile(v, 2 * nets), stored,
                                      np.tile(offsets, (2 * nets, 1))).reshape(2 * nets, count, nets)
        return np.transpose(currents[:nets] - currents[nets:], (1, 2, 0)) / (2 * DIFFERENCE)

    # SOLUTION

    def solve(self, start, v, stored, offsets):
        """Damped Newton from start, iterating only the cells not yet converged. Returns the
        levels and which cells converged."""
        x = start.copy()
        converged = np.zeros(len(x), bool)
        for _ in range(NEWTON_STEPS):
            active = np.flatnonzero(~converged)
            if active.size == 0:
                break
            here, level, shift = x[active], v[active], offsets[active]
            residual = self.node_currents(here, level, stored, shift)
            jacobian = self.jacobian(here, level, stored, shift)
            # A singular Jacobian would stop the whole batch, so it gets a trace of conductance
            # and its cell simply fails to converge.
            singular = np.abs(np.linalg.det(jacobian)) < 1e-300
            jacobian[singular] += np.eye(self.nets) * 1e-12
            step = -np.linalg.solve(jacobian, residual[..., None])[..., 0]
            largest = np.max(np.abs(step), axis=1)
            step *= np.minimum(1.0, LARGEST_STEP / np.maximum(largest, 1e-30))[:, None]
            x[active] = here + step
            converged[active] = largest < NEWTON_TOLERANCE
        return x, converged & np.all(np.isfinite(x), axis=1)

    def holds(self, x, converged, v, stored, offsets):
        """Converged, still the stored value, and stable: every eigenvalue of the node
        equations' Jacobian negative. Node capacitance is taken as equal on all four nodes,
        which moves no real eigenvalue's zero crossing, and the fold is such a crossing."""
        pattern = levels(stored)
        storage = x[:, :4]
        high, low = storage[:, pattern == 1], storage[:, pattern == 0]
        same_value = np.all(high[:, :, None] > low[:, None, :], axis=(1, 2))
        eigenvalues = np.linalg.eigvals(self.jacobian(x, v, stored, offsets))
        stable = np.max(eigenvalues.real, axis=1) < 0
        return converged & same_value & stable

    def read_levels(self, stored, offsets=None, v=0.0):
        offsets = np.zeros((1, len(self.devices))) if offsets is None else offsets
        start = self.start(stored, len(offsets))
        values = np.full(len(offsets), v)
        x, converged = self.solve(start, values, stored, offsets)
        if not np.all(self.holds(x, converged, values, stored, offsets)):
            raise MarginError(f"no stable read state for stored {stored} at {v * 1000:.1f} mV")
        return x

    def margin(self, stored, offsets=None):
        """Largest source value, in volts, at which the stored state still holds on its own
        branch: continuation in v from the last solution, then bisection to the fold."""
        offsets = np.zeros((1, len(self.devices))) if offsets is None else np.atleast_2d(offsets)
        count = len(offsets)
        good_v = np.zeros(count)
        good_x = self.start(stored, count)
        x, converged = self.solve(good_x, good_v, stored, offsets)
        alive = self.holds(x, converged, good_v, stored, offsets)
        good_x = np.where(alive[:, None], x, good_x)
        failed_v = np.where(alive, np.inf, 0.0)

        # CONTINUATION
        while np.any(np.isinf(failed_v)):
            walking = np.isinf(failed_v)
            trial = good_v + CONTINUATION_STEP
            if np.any(trial[walking] > self.vdd):
                raise MarginError(f"the cell still holds {stored} with the sources at the supply")
            x, converged = self.solve(good_x, trial, stored, offsets)
            held = self.holds(x, converged, trial, stored, offsets) & walking
            good_v = np.where(held, trial, good_v)
            good_x = np.where(held[:, None], x, good_x)
            failed_v = np.where(walking & ~held, trial, failed_v)

        # BISECTION
        for _ in range(BISECTIONS):
            middle = 0.5 * (good_v + failed_v)
            x, converged = self.solve(good_x, middle, stored, offsets)
            held = self.holds(x, converged, middle, stored, offsets)
            good_v = np.where(held, middle, good_v)
            good_x = np.where(held[:, None], x, good_x)
            failed_v = np.where(held, failed_v, middle)
        return np.where(alive, good_v, 0.0)
