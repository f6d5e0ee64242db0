#!/usr/bin/env python3
import os
import sys
from pathlib import Path

from cellnet import (NetlistError, SimulationError, find_subckt, library_cell, run_ngspice,
                     split_gates, stdcell_library)

ZERO_NODES = {1: ("x1", "x3"), 0: ("x0", "x2")}
RAMP_START = 0.5e-9
RAMP_TIME = 60e-9
RAMP_TOP = 1.2
HOLD_TIME = 10e-9  # the fold's slow escape moves the flip by under 1 mV from here to 40 ns
BRACKET_MV = 64.0
BISECTIONS = 7
MAX_STEP = 50e-12


def margin_deck(header, cell, precharge, stored, noise, stop, measures):
    noisy = split_gates(cell, ZERO_NODES[stored], noise, f"dice_cell_noise{stored}")
    rails = {"x0": stored, "x1": 1 - stored, "x2": stored, "x3": 1 - stored}
    initial = " ".join(f"v(xcell.{node})={'{vdd}' if high else '0'}" for node, high in rails.items())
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

.tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}
.meas tran vdd_level find v(VDD) at=0
.meas tran x0_end find v(xcell.x0) at={stop:g}
{measures}
.end
"""


def flipped(values, stored, name="x0_end"):
    return (values[name] > values["vdd_level"] / 2) != bool(stored)


def ramp_bound(header, cell, precharge, stored, folder):
    """Noise at which a ramp flips the cell, in mV: the fold lies below it, as the
    cell lags the ramp."""
    stem = f"ramp{stored}"
    noise = f"PWL(0 0 {RAMP_START:g} 0 {RAMP_START + RAMP_TIME:g} {RAMP_TOP:g})"
    edge = "fall" if stored else "rise"
    measures = "\n".join([f".meas tran x0_held find v(xcell.x0) at={RAMP_START:g}",
                          f".meas tran t_flip when v(xcell.x0)={{vdd/2}} {edge}=1"])
    deck = margin_deck(header, cell, precharge, stored, noise, RAMP_START + RAMP_TIME, measures)
    values = run_ngspice(deck, folder, stem, ["vdd_level", "x0_end", "x0_held", "t_flip"])
    if not flipped(values, stored):
        raise SimulationError(f"{stem}: cell never flipped up to {RAMP_TOP} V of noise")
    if flipped(values, stored, "x0_held"):
        return 0.0
    return max(0.0, (values["t_flip"] - RAMP_START) / RAMP_TIME * RAMP_TOP * 1000)


def hold_flips(header, cell, precharge, stored, folder, noise_mv):
    stem = f"hold{stored}_{noise_mv:.2f}"
    deck = margin_deck(header, cell, precharge, stored, f"{noise_mv / 1000:.6f}", HOLD_TIME, "")
    return flipped(run_ngspice(deck, folder, stem, ["vdd_level", "x0_end"]), stored)


def bisect(flips, low, high, steps):
    """Largest tested value that does not flip, given flips(high) and not flips(low)."""
    for _ in range(steps):
        middle = (low + high) / 2
        if flips(middle):
            high = middle
        else:
            low = middle
    return low


def search_margin(flips, bound, bracket=BRACKET_MV, steps=BISECTIONS):
    """Margin in mV from an upper bound where the cell is known to flip."""
    high = bound
    low = max(0.0, bound - bracket)
    while flips(low):
        if low == 0.0:
            return 0.0
        high, low = low, max(0.0, low - 2 * bracket)
    return bisect(flips, low, high, steps)


def stored_margin(header, cell, precharge, stored, folder):
    bound = ramp_bound(header, cell, precharge, stored, folder)
    if bound == 0.0:
        return 0.0
    return search_margin(lambda noise_mv: hold_flips(header, cell, precharge, stored, folder, noise_mv), bound)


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
