from pathlib import Path

import pytest

from cellnet import NetlistError, find_subckt
from dice_model.characterise import fitted_device_line, sweep_deck
from dice_model.netlist import cell_devices, precharge_devices, spice_number

CASES = Path(__file__).resolve().parent / "cases"

# role, storage node, gate node (None for WL), rail
SCHEMATIC = {
    "XP0": ("pull_up", 0, 3, "VDDA"), "XP1": ("pull_up", 1, 0, "VDDA"),
    "XP2": ("pull_up", 2, 1, "VDDA"), "XP3": ("pull_up", 3, 2, "VDDA"),
    "XN0": ("pull_down", 0, 1, "VSS"), "XN1": ("pull_down", 1, 2, "VSS"),
    "XN2": ("pull_down", 2, 3, "VSS"), "XN3": ("pull_down", 3, 0, "VSS"),
    "XA0": ("access", 0, None, "BL"), "XA1": ("access", 1, None, "BLB"),
    "XA2": ("access", 2, None, "BL"), "XA3": ("access", 3, None, "BLB"),
}
# the flat case renames every device and swaps drain and source on some
FLAT = {
    "X0": ("pull_down", 1, 2, "VSS"), "X1": ("access", 3, None, "BLB"), "X2": ("pull_up", 2, 1, "VDDA"),
    "X3": ("pull_up", 0, 3, "VDDA"), "X4": ("pull_down", 0, 1, "VSS"), "X5": ("access", 0, None, "BL"),
    "X6": ("pull_up", 1, 0, "VDDA"), "X7": ("pull_down", 2, 3, "VSS"), "X8": ("access", 2, None, "BL"),
    "X9": ("pull_down", 3, 0, "VSS"), "X10": ("access", 1, None, "BLB"), "X11": ("pull_up", 3, 2, "VDDA"),
}


def load(case):
    return find_subckt((CASES / case).read_text(), "dice_cell")


@pytest.mark.parametrize("case, expected", [("dice_cell_schematic.spice", SCHEMATIC), ("dice_cell_flat.spice", FLAT)])
def test_devices_are_classified_by_topology(case, expected):
    found = {device.name: (device.role, device.node, device.gate, device.rail) for device in cell_devices(load(case))}
    assert found == expected


def test_sizes_come_from_the_line():
    devices = {device.name: device for device in cell_devices(load("dice_cell_flat.spice"))}
    assert (devices["X2"].width, devices["X2"].length) == pytest.approx((0.15, 0.3))
    assert (devices["X0"].width, devices["X0"].length) == pytest.approx((0.36, 0.13))


def test_test_device_keeps_the_rail_end_and_the_sizes():
    devices = {device.name: device for device in cell_devices(load("dice_cell_flat.spice"))}
    # X0 is VSS x2 x1 VSS: its source sits where its drain is usually written
    assert fitted_device_line(devices["X0"]).startswith("Xfit s g d b sg13_lv_nmos ad=0.0684p")
    # X1 is x3 WL BLB VSS: the bitline end becomes the drain
    assert fitted_device_line(devices["X1"]).split()[1:5] == ["s", "g", "d", "b"]
    assert fitted_device_line(devices["X3"]).split()[1:5] == ["s", "g", "d", "b"]


@pytest.mark.parametrize("case, message", [
    ("model_no_access.spice", "access"),
    ("no_gate_on_x1.spice", "x1"),
])
def test_a_cell_that_is_not_dice_raises(case, message):
    with pytest.raises(NetlistError, match=message):
        cell_devices(load(case))


def test_a_netlist_with_no_cell_raises():
    with pytest.raises(NetlistError, match="no subcircuit"):
        load("no_dice_cell.spice")


def test_spice_numbers():
    assert spice_number("0.45u") == pytest.approx(0.45e-6)
    assert spice_number("1.58u") == pytest.approx(1.58e-6)
    assert spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(NetlistError):
        spice_number("wide")


def test_sweep_deck_includes_the_header_by_a_clean_path():
    device = cell_devices(load("dice_cell_schematic.spice"))[0]
    deck = sweep_deck("/tmp//runs/header.spice", device, 1.4, "sweep.txt")
    assert ".include /tmp/runs/header.spice" in deck


# PRECHARGE

PRECHARGE = (Path(__file__).resolve().parent.parent / "netlist" / "precharge.spice").read_text()


def test_precharge_devices_by_topology():
    devices = precharge_devices(find_subckt(PRECHARGE, "precharge"))
    found = {device.name: (device.node, device.rail, device.width, device.pmos) for device in devices}
    assert found == {"XP_bl": (4, "VDDA", 0.6, True), "XP_blb": (5, "VDDA", 0.6, True),
                     "XP_eq": (4, "BLB", 0.3, True)}


@pytest.mark.parametrize("old, new", [
    ("XP_eq BL PCHB BLB VDDA", "XP_eq BL VSS BLB VDDA"),     # gate off PCHB
    ("XP_blb BLB PCHB VDDA VDDA", "XP_blb BL PCHB VDDA VDDA"),  # two pull-ups on BL
    ("XP_eq BL PCHB BLB VDDA sg13_lv_pmos w=0.30u l=0.13u", ""),  # no equaliser
])
def test_a_precharge_that_is_not_one_raises(old, new):
    assert old in PRECHARGE
    with pytest.raises(NetlistError):
        precharge_devices(find_subckt(PRECHARGE.replace(old, new), "precharge"))
