#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cellnet import find_subckt, library_cell, run_bench, worst
from dice_model.mismatch import device_sigmas, margin_sigma
from dice_model.predict import build_cell, read_capacitance
from dice_model.qcrit import qcrit_estimate
from read_margin import stored_margins
from read_strike import column_blocks, measure_loads


def figures(model, transistor, sigma_of):
    """Margins in mV by stored value. The model's sigma is taken for its weaker stored value
    and the error is against the transistors' worse one."""
    weaker = min(model, key=model.get)
    transistor_margin = worst(transistor.values())
    sigma = sigma_of(weaker)
    return {
        "model_margin_mv": model[weaker],
        "transistor_margin_mv": transistor_margin,
        "margin_error_pct": 100 * abs(model[weaker] - transistor_margin) / transistor_margin,
        "margin_sigma_mv": sigma,
        "margin_3sigma_mv": model[weaker] - 3 * sigma,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    netlist = Path(netlist_path).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    subckt = find_subckt(netlist, "dice_cell")

    # MODEL  bitlines held by the precharge, as the read-margin bench holds them
    precharge = library_cell("precharge")
    cell, fits = build_cell(header, subckt, vdd, temp, folder, precharge)
    model = {stored: float(cell.margin(stored)[0]) * 1000 for stored in (1, 0)}
    sigmas = device_sigmas(cell.devices)

    # CRITICAL CHARGE  the model's cell on the column's measured bitline load
    loads = measure_loads(folder, header, netlist_path, column_blocks(netlist), subckt)
    bitline = {"BL": (loads["bl"] + loads["bl_wire"]) * 1e-15, "BLB": (loads["blb"] + loads["bl_wire"]) * 1e-15}
    qcrit, upset_seen = qcrit_estimate(cell, read_capacitance(header, subckt, cell, folder), bitline)

    # TRANSISTORS  the four-source search of the read-margin bench on the same netlist
    transistor = {stored: stored_margins(header, subckt, precharge, stored, folder, ("",))[""] for stored in (1, 0)}

    for role, fit in fits.items():
        print(f"fit_{role}_rms_pct = {100 * fit.rms_error:.2f}")
    for stored in (1, 0):
        print(f"model_margin{stored}_mv = {model[stored]:.1f}")
        print(f"transistor_margin{stored}_mv = {transistor[stored]:.1f}")
    results = figures(model, transistor, lambda stored: margin_sigma(cell, stored, sigmas) * 1000)
    for name, value in results.items():
        print(f"{name} = {value:.2f}")
    print(f"qcrit_estimate_fc = {qcrit * 1e15:.2f}")
    if not upset_seen:
        print(f"note: no upset up to {qcrit * 1e15:.0f} fC in the model, reported as that charge")
    print("note: qcrit_estimate_fc is an estimate from the model's node equations with the bitlines "
          "floating on the column's measured load, not a transistor strike")


if __name__ == "__main__":
    run_bench("model", main)
