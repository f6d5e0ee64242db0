import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model
from cellnet import SimulationError, find_subckt, run_bench
from dice_model.characterise import node_capacitance
from dice_model.fit import FitError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# FIGURES

def sigma_by_value(stored):
    return {1: 10.0, 0: 4.0}[stored]


@pytest.mark.parametrize("model_margins, weaker", [({1: 200.0, 0: 250.0}, 1), ({1: 250.0, 0: 200.0}, 0)])
def test_model_figures_take_the_weaker_stored_value(model_margins, weaker):
    results = model.figures(model_margins, {1: 180.0, 0: 180.0}, sigma_by_value)
    assert results["model_margin_mv"] == 200.0
    assert results["margin_sigma_mv"] == sigma_by_value(weaker)
    assert results["margin_3sigma_mv"] == 200.0 - 3 * sigma_by_value(weaker)


@pytest.mark.parametrize("transistor", [{1: 160.0, 0: 240.0}, {1: 240.0, 0: 160.0}])
def test_error_is_against_the_worse_transistor_margin(transistor):
    results = model.figures({1: 200.0, 0: 200.0}, transistor, sigma_by_value)
    assert results["transistor_margin_mv"] == 160.0
    assert results["margin_error_pct"] == pytest.approx(25.0)


def test_error_counts_a_model_below_the_transistors():
    results = model.figures({1: 120.0, 0: 150.0}, {1: 160.0, 0: 160.0}, sigma_by_value)
    assert results["margin_error_pct"] == pytest.approx(25.0)


# FAILURES

def bench_environment(monkeypatch, tmp_path, netlist):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


@pytest.mark.parametrize("netlist", [
    "missing.spice", "no_dice_cell.spice", "model_no_access.spice", "no_gate_on_x1.spice"])
def test_bench_fails_without_a_dice_cell(netlist, monkeypatch, tmp_path):
    bench_environment(monkeypatch, tmp_path, CASES / netlist)
    with pytest.raises(SystemExit) as stop:
        run_bench("model", model.main)
    assert stop.value.code == 1


def test_bench_fails_when_a_fit_fails(monkeypatch, tmp_path):
    bench_environment(monkeypatch, tmp_path, CASES / "dice_cell_schematic.spice")

    def failed_fit(*arguments):
        raise FitError("access fit misses its bound")
    monkeypatch.setattr(model, "build_cell", failed_fit)
    with pytest.raises(SystemExit) as stop:
        run_bench("model", model.main)
    assert stop.value.code == 1


# NGSPICE

KNOWN_CELL = """.subckt dice_cell BL BLB WL VDDA VSS
C0 x0 VSS 2f
C1 x1 BL 1f
C2 x0 x1 0.5f
C3 x2 VDDA 1.5f
C4 x3 WL 3f
.ends dice_cell
"""


def test_node_capacitance_of_known_capacitors(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    cell = find_subckt(KNOWN_CELL, "dice_cell")
    states = {1: np.array([1.2, 0.1, 1.2, 0.1]), 0: np.array([0.1, 1.2, 0.1, 1.2])}
    capacitance = node_capacitance(header, cell, states, 1.2, tmp_path)
    for stored in (1, 0):
        assert capacitance[stored] * 1e15 == pytest.approx([2.5, 1.5, 1.5, 3.0], rel=1e-3)


def test_node_with_no_capacitance_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    cell = find_subckt(KNOWN_CELL.replace("C4 x3 WL 3f", "R4 x3 WL 1k"), "dice_cell")
    states = {1: np.array([1.2, 0.1, 1.2, 0.1])}
    with pytest.raises(SimulationError):
        node_capacitance(header, cell, states, 1.2, tmp_path)


def test_schematic_cell_at_tt_agrees_with_its_transistors(tmp_path):
    """The whole bench on the schematic cell at tt, 1.2 V and 27 C, in about 20 s."""
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models / 'cornerMOSlv.lib'} mos_tt\n"
                      ".option method=gear reltol=1e-4\n.temp 27\n.param vdd=1.2\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(ROOT / "netlist" / "dice_cell.spice"),
                       SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert float(printed["margin_error_pct"]) <= 15
    assert 100 < float(printed["transistor_margin_mv"]) < 500
    assert 0 < float(printed["margin_sigma_mv"]) < 30
    assert float(printed["qcrit_estimate_fc"]) > 0
    assert "estimate" in result.stdout.splitlines()[-1]
