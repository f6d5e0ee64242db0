#!/usr/bin/env python3
import os
from pathlib import Path

from cellnet import (NgspiceSession, SimulationError, bisect, find_subckt, initial_state,
                     library_cell, piece_of, rails, run_bench, split_gates, stdcell_library, worst)

NOISE_TOP_MV = 1200.0
BISECTIONS = 12  # 0.3 mV
HOLD_TIME = 10e-9  # the slow escape from the fold moves the flip by under 1 mV from here to 40 ns
MAX_STEP = 50e-12

# Sources driven in each search, by sign: +1 on the 0-nodes' gates, -1 on the 1-nodes'
SEARCHES = {"": (1, -1), "_zero": (1,), "_one": (-1,)}


def margin_deck(header, cell, precharge, stored):
    noisy = split_gates(cell, tuple(rails(stored)), "DC 0", f"dice_cell_noise{stored}")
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


def source_signs(noisy, stored):
    """Sign of each noise source that aids flipping: the gates on a 0-node see the node plus
    the value, those on a 1-node see the node minus it."""
    levels = rails(stored)
    signs = {}
    for line in noisy.body:
        if not line.lower().startswith("vnoise_"):
            continue
        name, gate, piece = line.split()[:3]
        node = next(node for node in levels if piece_of(piece, node))
        signs[name] = -1 if levels[node] else 1
    return signs


def hold_flips(session, signs, stored, noise_mv):
    """Hold the cell from its stored state with each noise source at its sign times noise_mv
    and report whether x0 ends on the other side of mid-rail."""
    for source, sign in signs.items():
        session.command(f"alter v.xcell.{source.lower()} dc = {sign * noise_mv / 1000:.6f}")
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


def search_signs(signs, search):
    """Signs with the sources that a search leaves out set to 0."""
    return {source: sign if sign in SEARCHES[search] else 0 for source, sign in signs.items()}


def stored_margins(header, cell, precharge, stored, folder, searches=tuple(SEARCHES)):
    """Margin of each search for one stored value, all in one ngspice session."""
    deck, noisy = margin_deck(header, cell, precharge, stored)
    signs = source_signs(noisy, stored)
    with NgspiceSession(deck, folder, f"margin{stored}") as session:
        # Every search starts with all sources at 0, so that run is made once.
        unprovoked = hold_flips(session, dict.fromkeys(signs, 0), stored, 0.0)

        def flips(search):
            chosen = search_signs(signs, search)
            return lambda noise_mv: unprovoked if noise_mv == 0 else hold_flips(session, chosen, stored, noise_mv)

        return {search: search_margin(flips(search)) for search in searches}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    cell = find_subckt(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "dice_cell")
    precharge = library_cell("precharge")

    # A mismatch sample searches the four-source margin alone. The 0-node and 1-node records
    # come from nominal runs, because they would treble the time of the 30 samples a corner
    # that the row and its planted fault each run on one core.
    searches = tuple(SEARCHES) if not os.environ.get("SIGNOFF_SEED") else ("",)
    margins = {stored: stored_margins(header, cell, precharge, stored, folder, searches) for stored in (1, 0)}
    if len(searches) < len(SEARCHES):
        print("note: margin_zero and margin_one are searched in nominal runs only")

    for search in searches:
        for stored in (1, 0):
            print(f"margin{search}{stored}_mv = {margins[stored][search]:.1f}")
        print(f"margin{search}_mv = {worst(margins[stored][search] for stored in (1, 0)):.1f}")


if __name__ == "__main__":
    run_bench("read_margin", main)
