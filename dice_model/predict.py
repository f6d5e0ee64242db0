"""The model of one cell at one corner and supply, built from ngspice sweeps."""
from .cell import Cell
from .characterise import node_capacitance, sweep_devices
from .device import thermal_voltage
from .fit import FitError, fit_device
from .netlist import cell_devices, precharge_devices, representative

# Fit bounds over the points that carry at least 1% of the largest current
FIT_RMS_BOUND = 0.15
FIT_LOG_BOUND = 0.25  # rms of ln(I_model / I_ngspice) over every point above the floor


def checked_fit(sweep, ut, role):
    fit = fit_device(sweep, ut)
    if fit.rms_error > FIT_RMS_BOUND or fit.rms_log_error > FIT_LOG_BOUND:
        raise FitError(f"{role} fit misses its bound: rms error {fit.rms_error:.3f} (bound {FIT_RMS_BOUND}), "
                       f"rms log error {fit.rms_log_error:.3f} (bound {FIT_LOG_BOUND})")
    return fit


def build_cell(header, subckt, vdd, temp_c, folder, precharge=None):
    """Fit each device role through header and return the cell's model and the fits. With the
    precharge's subcircuit the bitlines are held through its devices, as in the read-margin bench."""
    devices = cell_devices(subckt)
    held = precharge_devices(precharge) if precharge is not None else []
    ut = thermal_voltage(temp_c)
    sweeps = sweep_devices(header, devices + held, vdd, folder)
    fits = {role: checked_fit(sweep, ut, role) for role, sweep in sweeps.items()}
    sizes = {role: (representative(devices + held, role).width, representative(devices + held, role).length)
             for role in fits}
    return Cell(devices, {role: fit.params for role, fit in fits.items()}, sizes, ut, vdd, held), fits


def read_capacitance(header, subckt, cell, folder):
    states = {stored: cell.read_levels(stored)[0, :4] for stored in (1, 0)}
    return node_capacitance(header, subckt, states, cell.vdd, folder)
