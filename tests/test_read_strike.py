import re
import subprocess
from pathlib import Path

import numpy
import pytest

import read_strike
from cellnet import SimulationError, run_ngspice
from read_strike import qcrit_search, strike_line, upset

CASES = Path(__file__).resolve().parent / "cases"
RESOLUTION = read_strike.TOP_FC / 2 ** read_strike.BISECTIONS
LOADS = {"bl": 9.5, "blb": 9.5, "wl": 20.0, "bl_wire": 10.24, "wl_wire": 12.8}


def exp_parameters(line):
    return [float(value) for value in re.search(r"EXP\(([^)]*)\)", line).group(1).split()]


def charge_into_one_ohm(line, folder):
    deck = "\n".join(["strike into one ohm", line, "Rprobe probe 0 1", ".tran 0.1p 2n",
                      ".meas tran charge integ v(probe) from=0 to=2n", ".end", ""])
    (folder / "strike.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "strike.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    match = re.search(r"^charge\s*=\s*(\S+)", result.stdout, re.M)
    assert result.returncode == 0 and match, result.stdout + result.stderr
    return float(match.group(1))


# STRIKE SOURCE

def test_strike_waveform_integrates_to_its_charge():
    initial, amplitude, rise_delay, rise, fall_delay, fall = exp_parameters(strike_line("probe", 200, 1e-10, False))
    time = numpy.linspace(0, 2e-9, 400001)
    current = numpy.where(time >= rise_delay,
                          amplitude * (numpy.exp(-(time - fall_delay) / fall) - numpy.exp(-(time - rise_delay) / rise)), 0)

    assert initial == 0 and rise_delay == fall_delay
    assert numpy.trapezoid(current, time) * 1e15 == pytest.approx(200, rel=0.01)
    assert current.max() == pytest.approx(0.70 * amplitude, rel=0.01)


@pytest.mark.parametrize("node_high, sign", [(True, -1), (False, 1)])
def test_strike_line_carries_200_fc_in_ngspice(node_high, sign, tmp_path):
    charge = charge_into_one_ohm(strike_line("probe", 200, 1e-10, node_high), tmp_path)
    # a node at 1 loses charge and a node at 0 gains it
    assert charge * 1e15 == pytest.approx(sign * 200, rel=0.01)


@pytest.mark.parametrize("stored, node, expected", [
    (1, "x0", "Istrike xcell.x0 0 "), (1, "x1", "Istrike 0 xcell.x1 "),
    (0, "x0", "Istrike 0 xcell.x0 "), (0, "x3", "Istrike xcell.x3 0 "),
])
def test_bench_strikes_with_the_polarity_of_the_stored_level(stored, node, expected, monkeypatch):
    decks = []
    bench = read_strike.StrikeBench(Path("."), "header.spice", "cells.spice", "", LOADS)
    monkeypatch.setattr(bench, "run", lambda *arguments: decks.append(arguments[2]) or {
        "vdd_level": 1.2, "x0_end": 1.2 * stored, "x1_end": 1.2 * (1 - stored),
        "x2_end": 1.2 * stored, "x3_end": 1.2 * (1 - stored)})

    assert not bench.upsets(stored, node, 6e-10, 20)
    assert decks[0].startswith(expected)


# UPSET

def levels(x0, x1, x2, x3, vdd=1.2):
    return {"vdd_level": vdd, "x0_end": x0, "x1_end": x1, "x2_end": x2, "x3_end": x3}


def test_recovered_cell_is_not_upset():
    assert not upset(levels(1.19, 0.02, 1.15, 0.1), 1)
    assert not upset(levels(0.05, 1.1, 0.0, 1.2), 0)


def test_node_off_its_rail_is_upset():
    assert upset(levels(1.19, 0.13, 1.2, 0.0), 1)
    assert upset(levels(0.0, 1.2, 0.0, 1.05), 0)


def test_flipped_cell_is_upset():
    assert upset(levels(0.0, 1.2, 0.0, 1.2), 1)
    assert upset(levels(1.2, 0.0, 1.2, 0.0), 0)


# CRITICAL CHARGE SEARCH

@pytest.mark.parametrize("threshold", [0.5, 17.3, 37.3, 99.9])
def test_search_brackets_a_known_threshold(threshold):
    charge, upset_seen = qcrit_search(lambda fc: fc >= threshold)
    assert upset_seen
    assert threshold - RESOLUTION <= charge < threshold


def test_search_reports_the_top_when_nothing_upsets():
    assert qcrit_search(lambda fc: False) == (read_strike.TOP_FC, False)


@pytest.mark.parametrize("weak_value", [1, 0])
def test_printed_qcrit_is_the_worst_of_eight(weak_value, monkeypatch, tmp_path, capsys):
    thresholds = {(stored, node): 60.0 for stored in (1, 0) for node in read_strike.NODES}
    thresholds[weak_value, "x2"] = 23.4
    thresholds[1 - weak_value, "x1"] = 31.0
    thresholds[1, "x3"] = 1000.0
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "dice_cell_schematic.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(read_strike, "measure_loads", lambda *arguments: LOADS)
    monkeypatch.setattr(read_strike.StrikeBench, "wordline_time", lambda self, stored: 6e-10)
    monkeypatch.setattr(read_strike.StrikeBench, "upsets",
                        lambda self, stored, node, delay, fc: fc >= thresholds[stored, node])

    read_strike.main()

    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert len(printed) == 12
    assert 23.4 - RESOLUTION <= float(printed["qcrit_fc"]) < 23.4
    assert printed["qcrit1_x3_fc"] == "100.0"
    assert any(line.startswith("note:") and "x3" in line for line in lines)


@pytest.mark.parametrize("late", [0.0, 25e-12, 50e-12])
def test_printed_qcrit_is_the_worst_strike_time(late, monkeypatch, tmp_path, capsys):
    rise = 6e-10
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "dice_cell_schematic.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(read_strike, "measure_loads", lambda *arguments: LOADS)
    monkeypatch.setattr(read_strike.StrikeBench, "wordline_time", lambda self, stored: rise)
    monkeypatch.setattr(read_strike.StrikeBench, "upsets",
                        lambda self, stored, node, delay, fc:
                        fc >= (29.3 if abs(delay - rise - late) < 1e-13 and node == "x0" else 45.0))

    read_strike.main()

    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert 29.3 - RESOLUTION <= float(printed["qcrit_fc"]) < 29.3
    assert 45.0 - RESOLUTION <= float(printed["qcrit0_x1_fc"]) < 45.0
    assert any(f"{late * 1e12:.0f} ps after" in line and "x0" in line for line in lines)


# NGSPICE OUTPUT

def test_run_fails_on_a_measure_that_cannot_be_made(tmp_path):
    deck = "\n".join(["garbled", "V1 a 0 1", "R1 a 0 1k", ".tran 1n 10n",
                      ".meas tran x0_end find v(b) at=5n", ".end", ""])
    with pytest.raises(SimulationError):
        run_ngspice(deck, tmp_path, "garbled", ["x0_end"])


# COLUMN AND ROW LOAD

KNOWN_BLOCKS = """.subckt dice_cell BL BLB WL VDDA VSS
C1 BL VSS 1f
C2 BLB VSS 0.5f
C3 WL VSS 2f
R0 x0 VSS 1g
R1 x1 VSS 1g
R2 x2 VSS 1g
R3 x3 VSS 1g
.ends dice_cell
.subckt sense_amp BL BLB SAE Q VDD VSS
C1 BL VSS 3f
.ends sense_amp
.subckt write_driver BL BLB D WDEN VDD VSS
C1 BLB VSS 4f
.ends write_driver
"""


def test_load_deck_measures_known_capacitors(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(KNOWN_BLOCKS)
    deck = read_strike.load_deck(header, cells, "")
    values = run_ngspice(deck, tmp_path, "load", ["vdd_level", "charge_bl", "charge_blb", "charge_wl"])
    loads = read_strike.load_capacitance(values)

    # 15 cells of 1 fF plus the sense amplifier's 3 fF, 15 of 0.5 fF plus the driver's 4 fF, 15 of 2 fF
    assert loads["bl"] == pytest.approx(18.0, rel=0.02)
    assert loads["blb"] == pytest.approx(11.5, rel=0.02)
    assert loads["wl"] == pytest.approx(30.0, rel=0.02)


@pytest.mark.parametrize("name", ["charge_bl", "charge_blb", "charge_wl"])
def test_load_of_the_wrong_sign_fails(name):
    values = {"vdd_level": 1.2, "charge_bl": 2.4e-15, "charge_blb": 2.4e-15, "charge_wl": -3.6e-14}
    values[name] = -values[name]
    with pytest.raises(SimulationError):
        read_strike.load_capacitance(values)


def test_wire_estimate_only_for_a_cell_without_its_own_metal():
    from cellnet import find_subckt
    schematic = find_subckt((CASES / "dice_cell_schematic.spice").read_text(), "dice_cell")
    flat = find_subckt((CASES / "dice_cell_flat.spice").read_text(), "dice_cell")
    assert not read_strike.wire_in_cell(schematic)
    assert read_strike.wire_in_cell(flat)


def test_device_load_undoes_the_capacitance_corner_and_wire_scales():
    lines = read_strike.load_lines("BL", 9.5, 10.24).splitlines()
    assert lines == ["Xload_bl BL 0 cparasitic c={9.500f/cap_cpara}",
                     "Xwire_bl BL 0 cparasitic c=10.24f"]
    assert read_strike.load_lines("WL", 30.0, 0.0) == "Xload_wl WL 0 cparasitic c={30.000f/cap_cpara}"
