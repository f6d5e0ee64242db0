"""ngspice runs behind the model: DC sweeps of one device of each role, and node capacitance."""
from pathlib import Path

import numpy as np

from cellnet import SimulationError, Subckt, run_ngspice

from .fit import FitError, Sweep
from .netlist import STORAGE, representative

GATE_STEP = 0.02  # V
DRAIN_STEP = 0.05  # V
HEADROOM = 0.2  # V beyond the supply, since the read-margin sources lift gates past the rails
SOURCE_LIFTS = {"pull_up": (0.0,), "pull_down": (0.0,), "access": (0.0, 0.2, 0.4, 0.6), "precharge": (0.0,)}
PROBE_FREQUENCY = 1e9  # Hz


def fitted_device_line(device):
    """The device's own line with its gate on g and its channel on d and s. The access
    device's rail (a bitline) is its drain in a read, the other rails are sources."""
    words = device.line.split()
    rail, node = ("d", "s") if device.role == "access" else ("s", "d")
    terminals = [node, "g", node, "b"]
    terminals[device.rail_position] = rail
    words[0] = "Xfit"
    words[1:5] = terminals
    return " ".join(words)


def sweep_deck(header, device, top, data_file):
    """p-type devices run with every voltage negated, so that the data come out n-type."""
    polarity = -1 if device.pmos else 1
    lifts = SOURCE_LIFTS[device.role]
    runs = []
    for lift in lifts:
        runs += [f"alter vs dc = {polarity * lift:g}",
                 f"dc vg {polarity * -0.2:g} {polarity * top:g} {polarity * GATE_STEP:g} "
                 f"vd {polarity * DRAIN_STEP:g} {polarity * top:g} {polarity * DRAIN_STEP:g}",
                 f"wrdata {data_file} v(g) v(d) v(s) i(vd)",
                 "set appendwrite"]
    body = "\n".join(runs)
    return f"""* {device.role} sweep of {device.name}
.include {Path(header).resolve()}
{fitted_device_line(device)}
Vg g 0 0
Vd d 0 0
Vs s 0 0
Vb b 0 0
.control
{body}
.endc
.end
"""


def read_sweep(path, pmos):
    """Columns of wrdata: each vector after its own copy of the sweep variable."""
    try:
        rows = [[float(word) for word in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    except ValueError as error:
        raise FitError(f"{path}: unreadable sweep ({error})") from None
    if not rows or any(len(row) != 8 for row in rows):
        raise FitError(f"{path}: a sweep row without its eight columns")
    data = np.array(rows)
    polarity = -1.0 if pmos else 1.0
    # The current into d is -i(vd); negating the voltages negates it once more for a p-type device.
    return Sweep(polarity * data[:, 1], polarity * data[:, 3], polarity * data[:, 5], -polarity * data[:, 7])


def sweep_devices(header, devices, vdd, folder):
    """One sweep a role, through the run's header, so at its corner and temperature."""
    folder = Path(folder)
    sweeps = {}
    for role in dict.fromkeys(device.role for device in devices):
        device = representative(devices, role)
        data_file = folder / f"sweep_{role}.txt"
        data_file.unlink(missing_ok=True)
        run_ngspice(sweep_deck(header, device, vdd + HEADROOM, data_file.name), folder, f"sweep_{role}", [])
        if not data_file.exists():
            raise SimulationError(f"sweep_{role}: ngspice wrote no data")
        sweeps[role] = read_sweep(data_file, device.pmos)
    return sweeps


# NODE CAPACITANCE

def capacitance_deck(header, cell, levels, vdd):
    """Every storage node held at its read level and excited in turn; the imaginary part of
    the source current is the node's whole capacitance with the other nodes held."""
    ports = " ".join(STORAGE)
    probe = Subckt("dice_probe", cell.ports + list(STORAGE),
                   " ".join([".subckt dice_probe", *cell.head.split()[2:], ports]), cell.body)
    lines = []
    for stored, state in levels.items():
        for excited in range(4):
            tag = f"s{stored}e{excited}"
            nets = " ".join(f"{tag}_{node}" for node in STORAGE)
            lines.append(f"X{tag} VDD VDD VDD VDD 0 {nets} dice_probe")
            for index, node in enumerate(STORAGE):
                ac = " AC 1" if index == excited else ""
                lines.append(f"V{tag}_{node} {tag}_{node} 0 DC {state[index]:.6f}{ac}")
    measures = [f"let c_{stored}_{excited} = -imag(i(vs{stored}e{excited}_{STORAGE[excited]})) / {2 * np.pi * PROBE_FREQUENCY:.6e}"
                for stored in levels for excited in range(4)]
    prints = [f"print c_{stored}_{excited}" for stored in levels for excited in range(4)]
    newline = "\n"
    return f"""* node capacitance of dice_cell in the read state
.include {Path(header).resolve()}
{probe.text()}
Vdd VDD 0 {vdd:.6f}
{newline.join(lines)}
.control
ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
{newline.join(measures)}
{newline.join(prints)}
.endc
.end
"""


def node_capacitance(header, cell, levels, vdd, folder):
    """Farads on each storage node, by stored value: {stored: array of four}."""
    names = [f"c_{stored}_{excited}" for stored in levels for excited in range(4)]
    values = run_ngspice(capacitance_deck(header, cell, levels, vdd), folder, "node_capacitance", names)
    capacitance = {stored: np.array([values[f"c_{stored}_{excited}"] for excited in range(4)]) for stored in levels}
    for stored, array in capacitance.items():
        if np.any(array <= 0) or np.any(array > 1e-12):
            raise SimulationError(f"node_capacitance: stored {stored} gave {array} F")
    return capacitance
