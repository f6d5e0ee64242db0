import numpy as np
import pytest

from dice_model import qcrit
from dice_model.qcrit import (STRIKE_FALL, STRIKE_RISE, QcritError, ReadColumn, critical_charges, node_estimates,
                              qcrit_estimate, strike_charge)
from test_model_cell import make_cell

BITLINE = {"BL": 30e-15, "BLB": 30e-15}
NODES = {stored: np.full(4, 4e-15) for stored in (1, 0)}


def idle_cell():
    """The case's cell with every device scaled to a billionth, so nothing restores a node."""
    cell = make_cell()
    cell.beta_scale = cell.beta_scale * 1e-9
    return cell


def worst_on_x0(cell, bitline, top=200e-15):
    charges, seen = critical_charges(ReadColumn(cell, NODES[1], bitline), 1, top)
    assert seen[0]
    return charges[0]


# STRIKE

def test_strike_carries_its_whole_charge_and_peaks_at_0_70_of_charge_over_45_ps():
    times = np.linspace(0, 1e-9, 200001)
    carried = strike_charge(times, 10e-15)
    assert carried[0] == 0.0
    assert carried[-1] == pytest.approx(10e-15, rel=1e-6)
    peak = np.max(np.diff(carried) / np.diff(times))
    assert peak == pytest.approx(0.70 * 10e-15 / (STRIKE_FALL - STRIKE_RISE), rel=0.01)


# KNOWN ANSWERS

@pytest.mark.parametrize("node, stored, sign", [(0, 1, -1.0), (1, 1, 1.0), (1, 0, -1.0)])
def test_idle_node_moves_by_charge_over_capacitance_towards_the_other_rail(node, stored, sign):
    cell = idle_cell()
    capacitance = np.array([2e-15, 3e-15, 5e-15, 7e-15])
    column = ReadColumn(cell, capacitance, {"BL": 1e-18, "BLB": 1e-18})
    start = column.read_state(stored)
    nets = column.run(stored, np.array([node]), [0.3e-15])[0]
    assert nets[node] - start[node] == pytest.approx(sign * 0.3e-15 / capacitance[node], rel=0.01)
    others = [index for index in range(4) if index != node]
    assert nets[others] == pytest.approx(start[others], abs=1e-3)


def test_idle_one_node_upsets_at_its_capacitance_times_the_rail_tolerance():
    """100 fF taken 10% of 1.2 V from its rail is 12 fC."""
    cell = idle_cell()
    column = ReadColumn(cell, np.array([100e-15, 4e-15, 4e-15, 4e-15]), {"BL": 1e-18, "BLB": 1e-18})
    # An idle cell would keep its 0-nodes at their lifted read level, so it starts on its rails.
    column.read_state = lambda stored: np.array([1.2, 0.0, 1.2, 0.0, 1.2, 1.2])
    charges, seen = critical_charges(column, 1, top=20e-15)
    assert seen[0]
    assert charges[0] == pytest.approx(12e-15, abs=0.02e-15)


# SIGNS

def test_estimate_rises_with_the_bitline_capacitance():
    cell = make_cell()
    light = worst_on_x0(cell, {"BL": 15e-15, "BLB": 15e-15})
    heavy = worst_on_x0(cell, {"BL": 40e-15, "BLB": 40e-15})
    assert heavy > 1.5 * light


def test_estimate_falls_with_a_weaker_pull_down():
    strong = worst_on_x0(make_cell({"pull_down": 0.72}), BITLINE)
    weak = worst_on_x0(make_cell(), BITLINE)
    assert weak < strong


@pytest.mark.parametrize("lower", [1, 0])
def test_estimate_is_the_lowest_node_of_both_stored_values(lower, monkeypatch):
    higher = 1 - lower
    estimates = {lower: (np.array([60e-15, 30e-15, 61e-15, 200e-15]), np.array([True, True, True, False])),
                 higher: (np.array([45e-15, 200e-15, 44e-15, 90e-15]), np.array([True, False, True, True]))}
    monkeypatch.setattr(qcrit, "node_estimates", lambda *arguments: estimates)
    assert qcrit_estimate(make_cell(), NODES, BITLINE) == (30e-15, True)


def test_estimate_flags_a_worst_node_that_never_upset(monkeypatch):
    estimates = {1: (np.full(4, 200e-15), np.zeros(4, bool)), 0: (np.full(4, 200e-15), np.zeros(4, bool))}
    monkeypatch.setattr(qcrit, "node_estimates", lambda *arguments: estimates)
    assert qcrit_estimate(make_cell(), NODES, BITLINE) == (200e-15, False)


def test_fitted_cell_on_a_30_ff_bitline_gives_tens_of_femtocoulombs():
    """The tt fit of the schematic cell, whose transistors need 17.5 fC at 17.7 fF and 30 fC at 40 fF."""
    estimates = node_estimates(make_cell(), NODES, BITLINE)
    worst_one_node = min(estimates[1][0][0], estimates[1][0][2], estimates[0][0][1], estimates[0][0][3])
    assert 10e-15 < worst_one_node < 40e-15
    assert np.all(estimates[1][0][[1, 3]] > worst_one_node)


# FAILURES

@pytest.mark.parametrize("capacitance, bitline", [
    ({1: NODES[1]}, BITLINE),
    ({1: NODES[1], 0: np.array([4e-15, 0.0, 4e-15, 4e-15])}, BITLINE),
    ({1: NODES[1], 0: np.array([4e-15, -1e-15, 4e-15, 4e-15])}, BITLINE),
    ({1: NODES[1], 0: np.array([4e-15, 4e-15, 4e-15])}, BITLINE),
    ({1: NODES[1], 0: np.array([4e-15, np.nan, 4e-15, 4e-15])}, BITLINE),
    (NODES, {"BL": 30e-15}),
    (NODES, {"BL": 30e-15, "BLB": 0.0}),
    (NODES, {"BL": -30e-15, "BLB": 30e-15}),
    (NODES, {"BL": float("nan"), "BLB": 30e-15}),
])
def test_missing_or_non_positive_capacitance_raises(capacitance, bitline):
    with pytest.raises(QcritError):
        qcrit_estimate(make_cell(), capacitance, bitline)


def test_a_read_that_leaves_the_cell_off_its_rails_raises():
    """An idle cell never brings its lifted 0-nodes back within 10% of ground."""
    cell = idle_cell()
    column = ReadColumn(cell, NODES[1], {"BL": 1e-18, "BLB": 1e-18})
    assert column.read_state(1)[1] > 0.1 * cell.vdd
    with pytest.raises(QcritError):
        critical_charges(column, 1)
