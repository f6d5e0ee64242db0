import numpy as np
import pytest

from dice_model.mismatch import draw_offsets, margin_sensitivity, margin_sigma, monte_carlo, threshold_sigma
from test_model_cell import make_cell


def test_pelgrom_sigma_of_the_kit():
    assert threshold_sigma(1.0, 1.0, pmos=False) == pytest.approx(3.9e-3)
    assert threshold_sigma(1.0, 1.0, pmos=True) == pytest.approx(2.2e-3)
    assert threshold_sigma(0.36, 0.13, pmos=False) == pytest.approx(3.9e-3 / np.sqrt(0.0468))


def test_sigma_halves_when_the_area_quadruples():
    assert threshold_sigma(0.36, 0.13, False) / threshold_sigma(1.44, 0.13, False) == pytest.approx(2.0)
    assert threshold_sigma(0.15, 0.3, True) / threshold_sigma(0.15, 1.2, True) == pytest.approx(2.0)


def test_a_device_of_no_area_raises():
    with pytest.raises(ValueError):
        threshold_sigma(0.0, 0.13, False)


def test_margin_sigma_follows_device_sigma():
    cell = make_cell()
    sigmas = np.full(12, 0.01)
    full = margin_sigma(cell, 1, sigmas)
    half = margin_sigma(cell, 1, sigmas / 2)
    assert 1e-3 < full < 0.05
    assert full / half == pytest.approx(2.0, rel=0.1)


def test_sensitivities_have_the_signs_of_a_read():
    cell = make_cell()
    sensitivity = dict(zip((device.name for device in cell.devices), margin_sensitivity(cell, 1, np.full(12, 0.005))))
    # a stored 1 leans on N1 and N3 to hold x1 and x3 low against their access devices
    assert sensitivity["XN1"] + sensitivity["XN3"] < 0
    assert sensitivity["XA1"] + sensitivity["XA3"] > 0


def test_monte_carlo_is_seeded_and_centred_on_the_nominal_margin():
    cell = make_cell()
    sigmas = np.full(12, 0.005)
    first = monte_carlo(cell, sigmas, 40, seed=11, chunk=16)
    again = monte_carlo(cell, sigmas, 40, seed=11, chunk=16)
    assert np.array_equal(first, again)
    nominal = min(cell.margin(1)[0], cell.margin(0)[0])
    assert abs(np.median(first) - nominal) < 3 * margin_sigma(cell, 1, sigmas)


def test_monte_carlo_takes_the_worse_stored_value_of_each_draw():
    cell = make_cell()
    offsets = draw_offsets(np.full(12, 0.01), 6, seed=5)
    worst = monte_carlo(cell, np.full(12, 0.01), 6, seed=5)
    assert np.allclose(worst, np.minimum(cell.margin(1, offsets), cell.margin(0, offsets)))
    assert np.any(cell.margin(1, offsets) < cell.margin(0, offsets))
    assert np.any(cell.margin(1, offsets) > cell.margin(0, offsets))
