import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cellnet import find_subckt
from dice_model.cell import Cell, MarginError
from dice_model.device import DeviceParams, thermal_voltage
from dice_model.netlist import cell_devices, precharge_devices

CASES = Path(__file__).resolve().parent / "cases"


def fitted():
    """Parameters fitted at tt, 27 C and 1.2 V, with the size of each fitted device."""
    data = json.loads((CASES / "model_fitted_params.json").read_text())
    params, sizes = {}, {}
    for role, values in data["roles"].items():
        sizes[role] = (values.pop("width_um"), values.pop("length_um"))
        params[role] = DeviceParams(**values)
    return params, sizes, thermal_voltage(data["temp_c"]), data["vdd"]


PRECHARGE = """.subckt precharge BL BLB PCHB VDDA
XP_bl BL PCHB VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
XP_blb VDDA PCHB BLB VDDA sg13_lv_pmos w=0.60u l=0.13u
XP_eq BL PCHB BLB VDDA sg13_lv_pmos w=0.30u l=0.13u
.ends precharge
"""


def make_cell(widths=None, case="dice_cell_schematic.spice", vdd=None, precharge_width=None):
    """The case's cell, with the devices of a role set to another width where asked. With a
    precharge width its bitlines are held by a precharge of that pull-up width, whose devices
    take the fitted pull-up's parameters."""
    params, sizes, ut, fitted_vdd = fitted()
    devices = cell_devices(find_subckt((CASES / case).read_text(), "dice_cell"))
    widths = widths or {}
    devices = [replace(device, width=widths.get(device.role, device.width)) for device in devices]
    held = []
    if precharge_width is not None:
        params["precharge"], sizes["precharge"] = params["pull_up"], sizes["pull_up"]
        held = [replace(device, width=precharge_width) if device.rail == "VDDA" else device
                for device in precharge_devices(find_subckt(PRECHARGE, "precharge"))]
    return Cell(devices, params, sizes, ut, vdd or fitted_vdd, held)


def margin_mv(cell, stored=1, offsets=None):
    return float(cell.margin(stored, offsets)[0]) * 1000


# READ STATE

def test_read_state_lifts_the_zero_nodes_only():
    cell = make_cell()
    state = cell.read_levels(1)[0]
    assert state[0] == pytest.approx(1.2, abs=0.01) and state[2] == pytest.approx(1.2, abs=0.01)
    assert 0.02 < state[1] < 0.4 and state[1] == pytest.approx(state[3], abs=1e-6)


@pytest.mark.parametrize("stored", [1, 0])
def test_held_bitline_of_the_zero_nodes_sags_and_the_other_stays_near_the_supply(stored):
    cell = make_cell(precharge_width=0.6)
    state = cell.read_levels(stored)[0]
    assert state.shape == (6,)
    # BL serves x0 and x2, BLB x1 and x3; the line on the 0-nodes carries their read current
    loaded, other = (state[5], state[4]) if stored else (state[4], state[5])
    assert 0.6 < loaded < 1.2 - 0.1
    assert 1.2 - 0.15 < other < 1.2
    assert other - loaded > 0.1


def test_weaker_precharge_lets_the_bitlines_sag_further():
    strong, weak = (min(make_cell(precharge_width=width).read_levels(1)[0][4:]) for width in (6.0, 0.3))
    assert weak < strong - 0.005


def test_a_very_strong_precharge_gives_the_margin_of_bitlines_at_the_supply():
    assert margin_mv(make_cell(precharge_width=600.0)) == pytest.approx(margin_mv(make_cell()), abs=0.5)


# MARGIN

@pytest.mark.parametrize("precharge_width", [None, 0.6])
def test_symmetric_cell_has_equal_margins_for_both_values(precharge_width):
    cell = make_cell(precharge_width=precharge_width)
    one, zero = margin_mv(cell, 1), margin_mv(cell, 0)
    assert 100 < one < 600
    assert zero == pytest.approx(one, abs=0.05)


def test_margin_falls_when_the_access_devices_widen():
    assert margin_mv(make_cell({"access": 0.48})) < margin_mv(make_cell()) - 20


def test_margin_rises_when_the_pull_downs_widen():
    assert margin_mv(make_cell({"pull_down": 0.72})) > margin_mv(make_cell()) + 20


def test_margin_rises_with_supply():
    assert margin_mv(make_cell(vdd=1.32)) > margin_mv(make_cell(vdd=1.08))


def test_a_cell_upset_by_its_own_read_has_no_margin():
    cell = make_cell({"access": 4.0})
    assert margin_mv(cell, 1) == 0.0
    with pytest.raises(MarginError):
        cell.read_levels(1)


def test_offsets_that_weaken_one_stored_value_split_the_margins():
    cell = make_cell()
    offsets = np.zeros((1, 12))
    names = [device.name for device in cell.devices]
    offsets[0, names.index("XN1")] = 0.05  # the pull-down that holds x1 low in a stored 1
    offsets[0, names.index("XN3")] = 0.05
    assert margin_mv(cell, 1, offsets) < margin_mv(cell, 0, offsets) - 5


def test_batch_margins_match_single_ones():
    cell = make_cell()
    offsets = np.random.default_rng(7).normal(scale=0.01, size=(3, 12))
    batch = cell.margin(1, offsets)
    for index in range(3):
        assert batch[index] == pytest.approx(cell.margin(1, offsets[index:index + 1])[0], abs=2e-6)


def test_extracted_cell_with_swapped_terminals_gives_the_schematic_margin():
    assert margin_mv(make_cell(case="dice_cell_flat.spice")) == pytest.approx(margin_mv(make_cell()), abs=0.05)

