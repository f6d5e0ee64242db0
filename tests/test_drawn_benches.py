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
