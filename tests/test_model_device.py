from pathlib import Path

import numpy as np
import pytest

from dice_model.characterise import read_sweep
from dice_model.device import DeviceParams, drain_current, thermal_voltage
from dice_model.fit import FitError, Sweep, fit_device
from dice_model.predict import checked_fit

CASES = Path(__file__).resolve().parent / "cases"
UT = thermal_voltage(27)


def grid(lifts=(0.0,)):
    vg, vd, vs = np.meshgrid(np.arange(-0.2, 1.4, 0.02), np.arange(0.05, 1.4, 0.05), lifts, indexing="ij")
    return vg.ravel(), vd.ravel() + vs.ravel(), vs.ravel()


def square_law(vg, vd, vs, beta=400e-6, vt=0.45, slope=1.4):
    """Square law in strong inversion with an exponential tail below threshold."""
    def overdrive(end):
        return 2 * slope * UT * np.logaddexp(0, (vg - vt - end) / (2 * slope * UT))
    return 0.5 * beta * (overdrive(vs) ** 2 - overdrive(vd) ** 2)


# SYNTHETIC FITS

def test_fit_reproduces_a_square_law_device():
    vg, vd, vs = grid()
    fit = fit_device(Sweep(vg, vd, vs, square_law(vg, vd, vs)), UT)

    assert fit.params.vt0 == pytest.approx(0.45, abs=0.03)
    assert fit.rms_error < 0.05
    for gate, drain in ((1.2, 1.2), (1.2, 0.1), (0.8, 1.2)):
        expected = square_law(gate, drain, 0.0)
        assert drain_current(fit.params, gate, drain, 0.0, UT) == pytest.approx(expected, rel=0.08)


def test_fit_follows_a_doubled_current():
    vg, vd, vs = grid()
    single = fit_device(Sweep(vg, vd, vs, square_law(vg, vd, vs)), UT)
    double = fit_device(Sweep(vg, vd, vs, 2 * square_law(vg, vd, vs)), UT)

    ratio = drain_current(double.params, 1.2, 1.2, 0.0, UT) / drain_current(single.params, 1.2, 1.2, 0.0, UT)
    assert ratio == pytest.approx(2.0, rel=0.05)


def test_fit_raises_past_its_bound():
    vg, vd, vs = grid()
    noisy = square_law(vg, vd, vs) * np.exp(np.random.default_rng(3).normal(scale=1.0, size=vg.size))
    with pytest.raises(FitError, match="bound"):
        checked_fit(Sweep(vg, vd, vs, noisy), UT, "access")


def test_a_device_that_never_turns_on_raises():
    vg, vd, vs = grid()
    with pytest.raises(FitError, match="never turns"):
        fit_device(Sweep(vg, vd, vs, np.full(vg.size, 1e-13)), UT)


# MODEL FORM

PARAMS = DeviceParams(vt0=0.45, n=1.2, m=1.1, log_beta=np.log(300e-6), sigma=0.03, theta=0.2, inv_vc=0.3)


def test_drain_and_source_swap_negates_the_current():
    forward = drain_current(PARAMS, 1.1, 0.9, 0.2, UT)
    assert forward > 0
    assert drain_current(PARAMS, 1.1, 0.2, 0.9, UT) == pytest.approx(-forward, rel=1e-12)


def test_a_lifted_source_cuts_the_current():
    grounded = drain_current(PARAMS, 1.0, 0.6, 0.0, UT)
    lifted = drain_current(PARAMS, 1.3, 0.9, 0.3, UT)  # same gate-source and drain-source voltages
    assert lifted < 0.9 * grounded


def test_subthreshold_slope_is_n_times_m():
    low = drain_current(PARAMS, 0.10, 1.0, 0.0, UT)
    high = drain_current(PARAMS, 0.16, 1.0, 0.0, UT)
    assert np.log(high / low) == pytest.approx(0.06 / (PARAMS.n * PARAMS.m * UT), rel=0.03)


# SWEEP FILES

def test_a_garbled_sweep_raises():
    with pytest.raises(FitError, match="eight columns|unreadable"):
        read_sweep(CASES / "model_garbled_sweep.txt", pmos=False)


def test_an_empty_sweep_raises(tmp_path):
    empty = tmp_path / "sweep.txt"
    empty.write_text("")
    with pytest.raises(FitError):
        read_sweep(empty, pmos=False)


def test_a_missing_sweep_raises(tmp_path):
    with pytest.raises(OSError):
        read_sweep(tmp_path / "none.txt", pmos=False)


def test_a_sweep_with_nan_raises():
    vg, vd, vs = grid()
    current = square_law(vg, vd, vs)
    current[5] = np.nan
    with pytest.raises(FitError, match="finite"):
        Sweep(vg, vd, vs, current)


def test_pmos_sweep_comes_out_n_type(tmp_path):
    # gate -1.0 V, drain -0.5 V, source 0 V from the bulk, 20 uA out of the drain: i(vd) = +20 uA
    rows = [f"0 {-1.0 - 0.01 * k:.3f} 0 -0.5 0 0 0 {20e-6 + 1e-7 * k:.6e}" for k in range(25)]
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(rows) + "\n")
    sweep = read_sweep(path, pmos=True)
    assert sweep.vg[0] == pytest.approx(1.0) and sweep.vd[0] == pytest.approx(0.5) and sweep.vs[0] == 0
    assert sweep.current[0] == pytest.approx(20e-6)


def test_nmos_sweep_takes_the_current_into_the_drain(tmp_path):
    rows = [f"0 {1.0 + 0.01 * k:.3f} 0 0.5 0 0 0 {-30e-6:.6e}" for k in range(25)]
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(rows) + "\n")
    assert read_sweep(path, pmos=False).current[0] == pytest.approx(30e-6)
