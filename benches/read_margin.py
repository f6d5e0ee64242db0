#!/usr/bin/env python3
import os
from pathlib import Path

from cellnet import (NgspiceSession, SimulationError, bisect, find_subckt, initial_state,
                     library_cell, run_bench, split_gates, stdcell_library, worst)

ZERO_NODES = {1: ("x1", "x3"), 0: ("x0", "x2")}
NOISE_TOP_MV = 1200.0
BISECTIONS = 12  # 0.3 mV
HOLD_TIME = 10e-9  # the slow escape from the fold moves the flip by under 1 mV from here to 40 ns
MAX_STEP = 50e-12


def margin_deck(header, cell, precharge, stored):
    noisy = split_gates(cell, ZERO_NODES[stored], "DC 0", f"dice_cell_noise{stored}")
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
.ic {initial_state(stored)}
.end
""", noisy


def noise_sources(noisy):
    return [line.split()[0] for line in noisy.body if line.lower().startswith("vnoise_")]


def hold_flips(session, sources, stored, noise_mv):
    """Hold the cell from its stored state with every noise source at noise_mv and
    report whether x0 ends on the other side of mid-rail."""
    for source in sources:
        session.command(f"alter v.xcell.{source.lower()} dc = {noise_mv / 1000:.6f}")
    values = session.measure("\n".join([
        f"tran {MAX_STEP:g} {HOLD_TIME:g} 0 {MAX_STEP:g}",
        "meas tran vdd_level find v(VDD) at=0",
        f"meas tran x0_end find v(xcell.x0) at={HOLD_TIME:g}",
    ]), ["vdd_level", "x0_end"])
    return (values["x0_end"] > values["vdd_level"] / 2) != bool(stored)


def search_margin(flips, top=NOISE_TOP_MV, steps=BISECTIONS):
    """Margin in mV; a cell that flips with no noise has none."""
    if flips(0.0):
        return 0.0
    if not flips(top):
        raise SimulationError(f"cell never flipped up to {top:g} mV of noise")
    return bisect(flips, 0.0, top, steps)


def stored_margin(header, cell, precharge, stored, folder):
    deck, noisy = margin_deck(header, cell, precharge, stored)
    sources = noise_sources(noisy)
    with NgspiceSession(deck, folder, f"margin{stored}") as session:
        return search_margin(lambda noise_mv: hold_flips(session, sources, stored, noise_mv))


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
    run_bench("read_margin", main)
