"""EKV-style drain current, bulk-referenced and symmetric in drain and source."""
from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN_OVER_Q = 8.617333e-5  # V/K


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


@dataclass(frozen=True)
class DeviceParams:
    vt0: float  # V, threshold at zero bulk bias
    n: float  # body factor
    m: float  # subthreshold slope beyond the body factor
    log_beta: float  # ln of beta in A/V^2 for the fitted device's W/L
    sigma: float  # drain-induced barrier lowering, per volt of (vd + vs)
    theta: float  # 1/V, mobility degradation
    inv_vc: float  # 1/V, velocity saturation over the channel

    def vector(self):
        return np.array([getattr(self, field.name) for field in fields(self)])

    @classmethod
    def from_vector(cls, values):
        return cls(*map(float, values))


NAMES = [field.name for field in fields(DeviceParams)]


def softplus(x):
    return np.logaddexp(0.0, x)


def inversion_charge(vp, vt, ut):
    """Normalised charge at one end of the channel, in volts: vp - vt in strong inversion."""
    scale = 2.0 * ut
    return scale * softplus((vp - vt) / scale)


def drain_current(params, vg, vd, vs, ut, beta_scale=1.0, vt_offset=0.0):
    """Current from d to s of an n-type device, all voltages from the bulk.

    A p-type device takes the same form with every voltage and the current negated.
    """
    vd, vs = np.asarray(vd, float), np.asarray(vs, float)
    mut = params.m * ut
    vp = (vg - (params.vt0 + vt_offset) + params.sigma * (vd + vs)) / params.n
    forward = inversion_charge(vp, vs, mut)
    reverse = inversion_charge(vp, vd, mut)

    beta = np.exp(params.log_beta) * beta_scale
    lateral = np.sqrt((forward - reverse) ** 2 + (0.01 * ut) ** 2)
    degradation = (1.0 + params.theta * 0.5 * (forward + reverse)) * (1.0 + params.inv_vc * lateral)
    return 0.5 * params.n * beta * (forward ** 2 - reverse ** 2) / degradation
