#!/usr/bin/env python3
import os
import sys
from pathlib import Path

from cellnet import (NetlistError, SimulationError, find_subckt, library_cell, run_ngspice,
                     split_gates, stdcell_library)

ZERO_NODES = {1: ("x1", "x3"), 0: ("x0", "x2")}
RAMP_START = 0.5e-9
RAMP_TIME = 120e-9  # 10 mV/ns: the lag behind the fold stays well under 1 mV
RAMP_TOP = 1.2
MAX_STEP = 50e-12


def noise_ramp():
    return f"PWL(0 0 {RAMP_START:g} 0 {RAMP_START + RAMP_TIME:g} {RAMP_TOP:g})"


def noisy_cell(cell, stored):
    return split_gates(cell, ZERO_NODES[stored], noise_ramp(), f"dice_cell_noise{stored}")


def margin_deck(header, cell, precharge, stored):
    noisy = noisy_cell(cell, stored)
    rails = {"x0": stored, "x1": 1 - stored, "x2": stored, "x3": 1 - stored}
    initial = " ".join(f"v(xcell.{node})={'{vdd}' if high else '0'}" for node, high in rails.items())
    edge = "fall" if stored else "rise"
    end = RAMP_START + RAMP_TIME
    return f"""* read margin, stored {stored}
.include {header}
.include {stdcell_library()}

{precharge.text()}
{noisy.text()}
* SUPPLY AND WORDLINE
Vdd VDD 0 {{vdd}}
Vwl wl_src 0 {{vdd}}
Xb_wl WL wl_src VDD 0 sg13g2_buf_2

* BITLINES HELD BY PRECHARGE
Vpchb PCHB 0 0
Xpre BL BLB PCHB VDD precharge

Xcell BL BLB WL VDD 0 {noisy.name}
.ic {initial}

.tran {MAX_STEP:g} {end:g} 0 {MAX_STEP:g}
.meas tran x0_held find v(xcell.x0) at={RAMP_START:g}
.meas tran t_flip when v(xcell.x0)={{vdd/2}} {edge}=1
.meas tran x0_end find v(xcell.x0) at={end:g}
.meas tran vdd_level find v(VDD) at=0
.end
"""


def stored_margin(header, cell, precharge, stored, folder):
    stem = f"margin{stored}"
    deck = margin_deck(header, cell, precharge, stored)
    values = run_ngspice(deck, folder, stem, ["x0_held", "t_flip", "x0_end", "vdd_level"])
    return margin_from_run(values, stored, stem)


def margin_from_run(values, stored, stem):
    """Noise source at the flip, in mV. A cell that flips before the ramp has none."""
    half = values["vdd_level"] / 2
    if (values["x0_end"] > half) == bool(stored):
        raise SimulationError(f"{stem}: cell never flipped up to {RAMP_TOP} V of noise")
    if (values["x0_held"] > half) != bool(stored):
        return 0.0
    return max(0.0, (values["t_flip"] - RAMP_START) / RAMP_TIME * RAMP_TOP * 1000)


def worst(margins):
    if not margins:
        raise ValueError("no margins to compare")
    return min(margins)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    cell = find_subckt(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "dice_cell")
    precharge = library_cell("precharge")

    margins = {stored: stored_margin(header, cell, precharge, stored, folder) for stored in (1, 0)}

    print(f"margin1_mv = {margins[1]:.1f}")
    print(f"margin0_mv = {margins[0]:.1f}")
    print(f"margin_mv = {worst(margins.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, SimulationError, KeyError, OSError) as error:
        print(f"read_margin: {error}", file=sys.stderr)
        sys.exit(1)
