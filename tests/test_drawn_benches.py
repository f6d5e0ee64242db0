from pathlib import Path

import pytest

from measure_expr import evaluate, meas_params

BENCHES = Path(__file__).resolve().parent.parent / "benches"
VDD = 1.2


def params(deck):
    return meas_params((BENCHES / deck).read_text())


# CORE READ

def read_values(q_read1, q_read0):
    return {"vdd": VDD, "vdd_level": VDD, "q_read1": q_read1, "q_read0": q_read0}


def test_core_read_counts_no_error_on_right_reads():
    assert evaluate(params("core_read.sp")["read_errors"], read_values(VDD, 0.0)) == 0


@pytest.mark.parametrize("q_read1, q_read0, errors", [(0.0, 0.0, 1), (VDD, VDD, 1), (0.0, VDD, 2)])
def test_core_read_counts_each_wrong_read(q_read1, q_read0, errors):
    assert evaluate(params("core_read.sp")["read_errors"], read_values(q_read1, q_read0)) == errors


@pytest.mark.parametrize("weak", ["read1", "read0"])
def test_core_read_split_is_the_smaller_of_the_two_reads(weak):
    values = {"bl0_read1": 1.2, "blb0_read1": 0.0, "bl0_read0": 0.0, "blb0_read0": 1.2}
    if weak == "read1":
        values["blb0_read1"] = 1.0
    else:
        values["bl0_read0"] = 1.0
    assert evaluate(params("core_read.sp")["split_mv"], values) == pytest.approx(200.0)


def test_core_read_split_goes_negative_on_a_swapped_read():
    values = {"bl0_read1": 0.0, "blb0_read1": 1.2, "bl0_read0": 0.0, "blb0_read0": 1.2}
    assert evaluate(params("core_read.sp")["split_mv"], values) == pytest.approx(-1200.0)


def test_core_read_fails_without_its_measures():
    with pytest.raises(KeyError):
        evaluate(params("core_read.sp")["read_errors"], {"vdd": VDD})


# CELL LEAKAGE

def test_cell_leakage_adds_supply_and_bitline_currents_in_na():
    # Sources deliver current into the cell, which ngspice reports as negative.
    values = {"vdda_current": -3.6e-9, "bl_current": -0.1e-9, "blb_current": -1.8e-9}
    found = params("cell_leakage.sp")
    assert evaluate(found["cell_na"], values) == pytest.approx(5.5)
    assert evaluate(found["vdda_na"], values) == pytest.approx(3.6)


def test_cell_leakage_fails_without_a_current():
    with pytest.raises(KeyError):
        evaluate(params("cell_leakage.sp")["cell_na"], {"vdda_current": -3.6e-9, "bl_current": 0.0})


# WRITE DRIVER

def write_values(write0_last=2.0e-9, write1_last=7.0e-9):
    values = {"wl_write0": 1.3e-9, "wl_write1": 6.3e-9}
    for node in range(4):
        values["write0_x%d" % node] = 1.8e-9
        values["write1_x%d" % node] = 6.8e-9
    values["write0_x3"] = write0_last
    values["write1_x1"] = write1_last
    return values


def write_figures(values):
    found = params("write_driver.sp")
    values = dict(values)
    for name in ("write0_ns", "write1_ns", "write_ns"):
        values[name] = evaluate(found[name], values)
    return values


def test_write_driver_write_ends_at_the_last_node():
    figures = write_figures(write_values())
    assert figures["write0_ns"] == pytest.approx(0.7)
    assert figures["write1_ns"] == pytest.approx(0.7)


@pytest.mark.parametrize("write0_last, write1_last, slower", [(2.5e-9, 7.0e-9, 1.2), (2.0e-9, 7.4e-9, 1.1)])
def test_write_driver_write_is_the_slower_of_the_two(write0_last, write1_last, slower):
    assert write_figures(write_values(write0_last, write1_last))["write_ns"] == pytest.approx(slower)


def test_write_driver_bitline_fall_is_the_slower_of_the_two():
    values = {"wden_write0": 1.3e-9, "bl_low": 1.9e-9, "wden_write1": 6.3e-9, "blb_low": 6.8e-9}
    assert evaluate(params("write_driver.sp")["bitline_fall_ns"], values) == pytest.approx(0.6)


def test_write_driver_held_level_is_the_lower_of_the_two():
    values = {"blb_held_min": 0.68, "bl_held_min": 0.61}
    assert evaluate(params("write_driver.sp")["held_min_v"], values) == pytest.approx(0.61)


def test_write_driver_write_fails_without_a_node():
    values = write_values()
    del values["write1_x2"]
    with pytest.raises(KeyError):
        write_figures(values)
