"""Least-squares fit of the drain-current model to a DC sweep."""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from cellnet import SimulationError

from .device import DeviceParams, drain_current

# A floor well under the currents that set the read margin keeps gate leakage out of the fit.
CURRENT_FLOOR = 1e-10  # A
STRONG_FRACTION = 0.01  # points above this share of the largest current count in the error bound

LOWER = DeviceParams(vt0=-0.3, n=1.0, m=0.5, log_beta=np.log(1e-7), sigma=0.0, theta=0.0, inv_vc=0.0)
UPPER = DeviceParams(vt0=1.2, n=3.0, m=3.0, log_beta=np.log(1e-1), sigma=0.3, theta=5.0, inv_vc=10.0)


class FitError(SimulationError):
    pass


@dataclass
class Sweep:
    """DC points of one device in n-type orientation, voltages from the bulk, current from d to s."""
    vg: np.ndarray
    vd: np.ndarray
    vs: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        arrays = [np.asarray(getattr(self, name), float) for name in ("vg", "vd", "vs", "current")]
        if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 20:
            raise FitError("a sweep needs at least 20 points with equal-length columns")
        if not all(np.all(np.isfinite(array)) for array in arrays):
            raise FitError("a sweep holds a value that is not a finite number")
        self.vg, self.vd, self.vs, self.current = arrays

    def conducting(self):
        return np.abs(self.vd - self.vs) > 1e-3


@dataclass
class Fit:
    params: DeviceParams
    rms_error: float  # relative, over points above STRONG_FRACTION of the largest current
    max_error: float
    rms_log_error: float  # over every point above the floor


def log_residual(params, sweep, ut):
    model = drain_current(params, sweep.vg, sweep.vd, sweep.vs, ut)
    return np.log(np.abs(model) + CURRENT_FLOOR) - np.log(np.abs(sweep.current) + CURRENT_FLOOR)


def first_guess(sweep):
    vt0 = 0.4
    overdrive = np.max(sweep.vg - sweep.vs) - vt0
    beta = 2.6 * np.max(np.abs(sweep.current)) / overdrive ** 2
    return DeviceParams(vt0=vt0, n=1.3, m=1.1, log_beta=np.log(beta), sigma=0.02, theta=0.3, inv_vc=0.5)


def fit_device(sweep, ut):
    """Fit on the log of the current, so that weak and strong inversion both count."""
    keep = sweep.conducting()
    points = Sweep(sweep.vg[keep], sweep.vd[keep], sweep.vs[keep], sweep.current[keep])
    if np.max(np.abs(points.current)) < 100 * CURRENT_FLOOR:
        raise FitError("the sweep never turns the device on")
    if np.any(np.sign(points.current) * np.sign(points.vd - points.vs) < 0):
        # Only gate leakage may flow against the channel, and it sits under the floor.
        against = np.sign(points.current) != np.sign(points.vd - points.vs)
        if np.max(np.abs(points.current[against])) > CURRENT_FLOOR:
            raise FitError("current flows against the drain-source voltage")

    guess = np.clip(first_guess(points).vector(), LOWER.vector(), UPPER.vector())
    result = least_squares(lambda vector: log_residual(DeviceParams.from_vector(vector), points, ut),
                           guess, bounds=(LOWER.vector(), UPPER.vector()), x_scale="jac", max_nfev=4000)
    if not result.success:
        raise FitError(f"least squares stopped: {result.message}")

    params = DeviceParams.from_vector(result.x)
    model = drain_current(params, points.vg, points.vd, points.vs, ut)
    strong = np.abs(points.current) > STRONG_FRACTION * np.max(np.abs(points.current))
    relative = np.abs(model[strong] / points.current[strong] - 1.0)
    above = np.abs(points.current) > CURRENT_FLOOR
    log_error = np.abs(log_residual(params, points, ut)[above])
    return Fit(params, float(np.sqrt(np.mean(relative ** 2))), float(np.max(relative)),
               float(np.sqrt(np.mean(log_error ** 2))))
