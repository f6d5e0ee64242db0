"""Threshold mismatch of the cell's devices and what it does to the read margin."""
import numpy as np

# Pelgrom coefficients of sg13_lv devices, the kit's figures, in V um
PELGROM_NMOS = 3.9e-3
PELGROM_PMOS = 2.2e-3


def threshold_sigma(width_um, length_um, pmos):
    """sigma(Vth) = A / sqrt(W L), in volts."""
    if width_um <= 0 or length_um <= 0:
        raise ValueError(f"device of {width_um} by {length_um} um")
    coefficient = PELGROM_PMOS if pmos else PELGROM_NMOS
    return coefficient / np.sqrt(width_um * length_um)


def device_sigmas(devices):
    return np.array([threshold_sigma(device.width, device.length, device.pmos) for device in devices])


def margin_sensitivity(cell, stored, sigmas):
    """dM/dVth of each device by central differences one sigma each side, all 24 shifted
    cells in one batch. One sigma rather than a tiny step keeps the figure meaningful where
    the margin is not smooth in an offset."""
    count = len(sigmas)
    offsets = np.concatenate([np.diag(sigmas), -np.diag(sigmas)])
    margins = cell.margin(stored, offsets)
    return (margins[:count] - margins[count:]) / (2 * sigmas)


def margin_sigma(cell, stored, sigmas):
    """sigma(M)^2 = sum over devices of (dM/dVth_i)^2 sigma_i^2."""
    sensitivity = margin_sensitivity(cell, stored, sigmas)
    return float(np.sqrt(np.sum((sensitivity * sigmas) ** 2)))


def draw_offsets(sigmas, count, seed):
    return np.random.default_rng(seed).normal(size=(count, len(sigmas))) * sigmas


def monte_carlo(cell, sigmas, count, seed, chunk=1000):
    """Worst-of-two-stored-values margin of count seeded draws, by the full nonlinear solve."""
    offsets = draw_offsets(sigmas, count, seed)
    worst = np.empty(count)
    for start in range(0, count, chunk):
        part = offsets[start:start + chunk]
        worst[start:start + chunk] = np.minimum(cell.margin(1, part), cell.margin(0, part))
    return worst
