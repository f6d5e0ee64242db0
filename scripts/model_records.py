#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from cellnet import SimulationError, find_subckt, run_bench  # noqa: E402
from dice_model.mismatch import device_sigmas, margin_sigma, monte_carlo  # noqa: E402
from dice_model.predict import build_cell  # noqa: E402

CONFIG = "signoff/sram16x16.toml"
CORNERS = ["tt_1p20V_27C", "ss_1p08V_m40C", "ff_1p32V_105C", "sf_1p08V_m40C", "fs_1p32V_105C"]
TEMPERATURES = {"tt_1p20V_27C": 27.0, "ss_1p08V_m40C": -40.0, "ff_1p32V_105C": 105.0,
                "sf_1p08V_m40C": -40.0, "fs_1p32V_105C": 105.0}
SUPPLIES = np.round(np.arange(1.08, 1.3201, 0.02), 2)
TRANSISTOR_SUPPLIES = "1.08,1.2,1.32"
DISTRIBUTION_CORNER = "ff_1p32V_105C"
DISTRIBUTION_VDD = 1.08
DRAWS = 10_000
SEED = 20240
TRANSISTOR_SAMPLES = 30
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def signoff_sim(bench, corner, out, *options):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), *options]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(out).parent / f"{Path(out).name}.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{' '.join(command)} exited with {result.returncode}")


def run_folders(out, bench):
    folders = sorted(path for path in (Path(out) / "spec" / bench).iterdir() if path.is_dir())
    if not folders:
        raise SimulationError(f"{out}: no run folders of {bench}")
    return folders


def printed(folder, name):
    figures = dict(FIGURE.findall((folder / "command.log").read_text()))
    if name not in figures:
        raise SimulationError(f"{folder}: no figure {name}")
    return float(figures[name])


def view_of(folder):
    """'extracted' or 'schematic', from the comment signoff writes over each cell."""
    text = (folder / "cells.spice").read_text()
    match = re.search(r"^\* dice_cell, (.+)$", text, re.MULTILINE)
    if not match:
        raise SimulationError(f"{folder}: cells.spice does not say which view of dice_cell it holds")
    return "extracted" if "extracted" in match.group(1) else "schematic"


def supply_vdd(folder):
    match = re.search(r"vdd_([0-9.]+)", folder.name)
    if not match:
        raise SimulationError(f"{folder}: no supply in the run's name")
    return float(match.group(1))


def model_cell(folder, corner, vdd, work):
    subckt = find_subckt((folder / "cells.spice").read_text(), "dice_cell")
    work.mkdir(parents=True, exist_ok=True)
    cell, _ = build_cell(folder / "header.spice", subckt, vdd, TEMPERATURES[corner], work)
    return cell


# (A) MARGIN AGAINST SUPPLY

def supply_records(runs):
    rows, views = [], set()
    for corner in CORNERS:
        out = runs / f"model_{corner}"
        supplies = TRANSISTOR_SUPPLIES if corner == "tt_1p20V_27C" else "1.08"
        signoff_sim("model", corner, out, "--at", f"vdd={supplies}", "--samples", "0", "-j", "1")
        folders = run_folders(out, "model")
        transistor = {supply_vdd(folder): printed(folder, "transistor_margin_mv") for folder in folders}
        qcrit = {supply_vdd(folder): printed(folder, "qcrit_estimate_fc") for folder in folders}
        source = folders[0]
        views.add(view_of(source))
        for vdd in SUPPLIES:
            cell = model_cell(source, corner, vdd, runs / "work" / f"{corner}_{vdd:.2f}")
            margins = {stored: float(cell.margin(stored)[0]) for stored in (1, 0)}
            weaker = min(margins, key=margins.get)
            sigma = margin_sigma(cell, weaker, device_sigmas(cell.devices))
            measured = transistor.get(round(float(vdd), 2)) if corner == "tt_1p20V_27C" else None
            estimate = qcrit.get(round(float(vdd), 2))
            rows.append([corner, f"{vdd:.2f}", f"{margins[1] * 1000:.1f}", f"{margins[0] * 1000:.1f}",
                         f"{sigma * 1000:.2f}", f"{(margins[weaker] - 3 * sigma) * 1000:.1f}",
                         "" if measured is None else f"{measured:.1f}",
                         "" if estimate is None else f"{estimate:.2f}"])
            print(",".join(rows[-1]), flush=True)
    return rows, views


# (B) MISMATCH DISTRIBUTION

def distribution_records(runs):
    out = runs / "read_margin_samples"
    signoff_sim("read_margin", DISTRIBUTION_CORNER, out, "--at", f"vdd={DISTRIBUTION_VDD}",
                "--samples", str(TRANSISTOR_SAMPLES), "-j", "2")
    folders = run_folders(out, "read_margin")
    sample = re.compile(r"sample_(\d+)$")
    transistor = sorted((int(sample.search(folder.name).group(1)), printed(folder, "margin_mv"))
                        for folder in folders if sample.search(folder.name))
    if len(transistor) != TRANSISTOR_SAMPLES:
        raise SimulationError(f"{out}: {len(transistor)} samples, not {TRANSISTOR_SAMPLES}")

    model_out = runs / f"model_{DISTRIBUTION_CORNER}"
    source = next(folder for folder in run_folders(model_out, "model") if supply_vdd(folder) == DISTRIBUTION_VDD)
    cell = model_cell(source, DISTRIBUTION_CORNER, DISTRIBUTION_VDD, runs / "work" / "distribution")
    draws = monte_carlo(cell, device_sigmas(cell.devices), DRAWS, SEED)
    rows = [["transistor", str(index), f"{margin:.1f}"] for index, margin in transistor]
    rows += [["model", str(index + 1), f"{margin * 1000:.2f}"] for index, margin in enumerate(draws)]
    print(f"model: mean {draws.mean() * 1000:.1f} mV, sigma {draws.std() * 1000:.2f} mV, "
          f"lowest {draws.min() * 1000:.1f} mV; transistors: lowest {min(m for _, m in transistor):.1f} mV", flush=True)
    return rows, view_of(source)


def write_csv(path, comment, header, rows):
    lines = [f"# {comment}", ",".join(header), *(",".join(row) for row in rows)]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "model_records")
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records")
    arguments = parser.parse_args()
    runs = arguments.runs.resolve()
    runs.mkdir(parents=True, exist_ok=True)
    arguments.records.mkdir(parents=True, exist_ok=True)

    rows, views = supply_records(runs)
    write_csv(arguments.records / "model_margin_supply.csv",
              f"Generated by scripts/model_records.py from signoff sim runs of the model bench at each corner "
              f"({' and '.join(sorted(views))} dice_cell); model margins by stored value, sigma and margin less "
              f"three sigma for the weaker value; transistor margin from the bench's four-source search at tt; "
              f"critical charge estimate from the model bench's own runs, so only at the supplies it ran",
              ["corner", "vdd_v", "model_margin1_mv", "model_margin0_mv", "margin_sigma_mv", "margin_3sigma_mv",
               "transistor_margin_mv", "qcrit_estimate_fc"], rows)

    rows, view = distribution_records(runs)
    write_csv(arguments.records / "model_margin_distribution.csv",
              f"Generated by scripts/model_records.py at {DISTRIBUTION_CORNER} and {DISTRIBUTION_VDD} V ({view} "
              f"dice_cell): {DRAWS} model draws of Pelgrom threshold offsets (seed {SEED}), worse stored value, "
              f"and the {TRANSISTOR_SAMPLES} mismatch samples of signoff sim's read_margin bench",
              ["source", "sample", "margin_mv"], rows)


if __name__ == "__main__":
    run_bench("model_records", main)
