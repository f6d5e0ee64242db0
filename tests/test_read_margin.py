import os
import subprocess
import sys
from pathlib import Path

import pytest

import cellnet
import read_margin
from cellnet import NetlistError, SimulationError, find_subckt, parse_mos, split_gates

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(case):
    return find_subckt((CASES / case).read_text(), "dice_cell")


def devices(subckt):
    return {mos.name: mos for mos in map(parse_mos, subckt.body) if mos}


def sources(subckt):
    return [line.split() for line in subckt.body if line.lower().startswith("vnoise_")]


# GATE SPLITTING

@pytest.mark.parametrize("case", ["dice_cell_schematic.spice", "dice_cell_flat.spice"])
@pytest.mark.parametrize("stored, zero_nodes", [(1, ("x1", "x3")), (0, ("x0", "x2"))])
def test_split_moves_exactly_the_gates_of_the_zero_nodes(case, stored, zero_nodes):
    cell = load(case)
    noisy = split_gates(cell, read_margin.ZERO_NODES[stored], "DC 0", "noisy")
    before, after = devices(cell), devices(noisy)

    assert before.keys() == after.keys() and len(before) == 12
    for name, original in before.items():
        moved = after[name]
        assert moved.nodes[0] == original.nodes[0]
        assert moved.nodes[2:] == original.nodes[2:]
        if original.nodes[1] in zero_nodes:
            assert moved.nodes[1] == f"{original.nodes[1]}_gate"
        else:
            assert moved.nodes[1] == original.nodes[1]

    for node in zero_nodes:
        models = sorted(after[name].model for name in after if after[name].nodes[1] == f"{node}_gate")
        assert models == ["sg13_lv_nmos", "sg13_lv_pmos"]


@pytest.mark.parametrize("case", ["dice_cell_schematic.spice", "dice_cell_flat.spice"])
def test_noise_sources_raise_what_the_gates_see(case):
    noisy = split_gates(load(case), ("x1", "x3"), "DC 0", "noisy")
    found = sorted(sources(noisy))

    # V plus minus value: the plus terminal sits value above the minus one
    assert found == [["Vnoise_x1", "x1_gate", "x1", "DC", "0"],
                     ["Vnoise_x3", "x3_gate", "x3", "DC", "0"]]


def test_split_keeps_capacitors_and_ports():
    cell = load("dice_cell_flat.spice")
    noisy = split_gates(cell, ("x0", "x2"), "DC 0", "noisy")

    capacitors = [line for line in noisy.body if line.startswith("C")]
    assert capacitors == [line for line in cell.body if line.startswith("C")]
    assert noisy.ports == ["BL", "BLB", "WL", "VDDA", "VSS"]
    assert noisy.text().splitlines()[0] == ".subckt noisy BL BLB WL VDDA VSS"


def test_continuation_lines_join():
    devices_flat = devices(load("dice_cell_flat.spice"))
    assert devices_flat["X2"].nodes == ["x2", "x1", "VDDA", "VDDA"]


# GARBLED NETLISTS

def test_missing_cell_raises():
    with pytest.raises(NetlistError):
        find_subckt((CASES / "no_dice_cell.spice").read_text(), "dice_cell")


def test_node_without_gates_raises():
    with pytest.raises(NetlistError):
        split_gates(load("no_gate_on_x1.spice"), ("x1", "x3"), "DC 0", "noisy")


@pytest.mark.parametrize("case", ["no_dice_cell.spice", "no_gate_on_x1.spice", "absent.spice"])
def test_script_exits_non_zero_on_a_bad_netlist(case, tmp_path):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(CASES / case), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "read_margin.py")],
                            env=environment, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout


# MARGIN SEARCH

class ThresholdCell:
    """Stands in for ngspice: the cell flips once every noise source exceeds the fold."""

    def __init__(self, fold_mv, sources, stored, vdd=1.08):
        self.fold_mv, self.stored, self.vdd = fold_mv, stored, vdd
        self.levels = dict.fromkeys(sources)

    def command(self, text):
        words = text.split()
        assert words[:1] == ["alter"] and words[2:4] == ["dc", "="]
        self.levels[words[1]] = float(words[4])

    def measure(self, text, names):
        volts = set(self.levels.values())
        assert len(volts) == 1, "noise sources must be equal"
        flipped = volts.pop() * 1000 > self.fold_mv
        high = bool(self.stored) != flipped
        return {"vdd_level": self.vdd, "x0_end": self.vdd if high else 0.02}


@pytest.mark.parametrize("stored", [1, 0])
@pytest.mark.parametrize("fold_mv", [95.0, 312.3, 1000.0])
def test_search_finds_the_fold_through_the_sources(stored, fold_mv):
    cell = split_gates(load("dice_cell_schematic.spice"), read_margin.ZERO_NODES[stored], "DC 0", "noisy")
    names = [f"v.xcell.{name.lower()}" for name in read_margin.noise_sources(cell)]
    session = ThresholdCell(fold_mv, names, stored)

    margin = read_margin.search_margin(
        lambda noise_mv: read_margin.hold_flips(session, read_margin.noise_sources(cell), stored, noise_mv))

    resolution = read_margin.NOISE_TOP_MV / 2 ** read_margin.BISECTIONS
    assert fold_mv - resolution <= margin <= fold_mv


def test_search_gives_zero_when_the_cell_flips_unprovoked():
    assert read_margin.search_margin(lambda noise_mv: True) == 0.0


def test_search_fails_when_the_cell_never_flips():
    with pytest.raises(SimulationError):
        read_margin.search_margin(lambda noise_mv: False)


# WORST OF THE STORED VALUES

@pytest.mark.parametrize("margin1, margin0", [(120.0, 95.0), (95.0, 120.0)])
def test_printed_margin_is_the_lower_value(margin1, margin0, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "dice_cell_schematic.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    margins = {1: margin1, 0: margin0}
    monkeypatch.setattr(read_margin, "stored_margin", lambda *arguments: margins[arguments[3]])

    read_margin.main()

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"margin1_mv": f"{margin1:.1f}", "margin0_mv": f"{margin0:.1f}", "margin_mv": "95.0"}


# NGSPICE OUTPUT

def test_failed_measure_raises():
    with pytest.raises(SimulationError):
        cellnet.parse_measures("x0_end              =   failed\n", "run", ["x0_end"])


def test_missing_measure_raises():
    with pytest.raises(SimulationError):
        cellnet.parse_measures("vdd_level = 1.08\n", "run", ["vdd_level", "x0_end"])


def test_error_line_raises():
    log = "x0_end = 1.0\nError: no such vector v(xcell.x0)\n"
    with pytest.raises(SimulationError):
        cellnet.parse_measures(log, "run", ["x0_end"])


def test_measures_parse():
    log = "vdd_level           =  1.080000e+00\nx0_end              =  8.270350e-02\n"
    assert cellnet.parse_measures(log, "run", ["vdd_level", "x0_end"]) == {"vdd_level": 1.08, "x0_end": 0.0827035}


def test_kit_path_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KeyError):
        cellnet.kit_path("libs.ref")


def test_stored_state_puts_the_bit_on_x0_and_x2():
    assert cellnet.initial_state(1) == "v(xcell.x0)={vdd} v(xcell.x1)=0 v(xcell.x2)={vdd} v(xcell.x3)=0"
    assert cellnet.initial_state(0) == "v(xcell.x0)=0 v(xcell.x1)={vdd} v(xcell.x2)=0 v(xcell.x3)={vdd}"
