import os
import subprocess
import sys
from pathlib import Path

import pytest

import cellnet
import read_margin
from cellnet import NetlistError, SimulationError, find_subckt, parse_mos, split_gates

ZERO_NODES = {1: ("x1", "x3"), 0: ("x0", "x2")}
ONE_NODES = {1: ("x0", "x2"), 0: ("x1", "x3")}

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(case):
    return find_subckt((CASES / case).read_text(), "dice_cell")


def devices(subckt):
    return {mos.name: mos for mos in map(parse_mos, subckt.body) if mos}


def sources(subckt):
    return [line.split() for line in subckt.body if line.lower().startswith("vnoise_")]


# GATE SPLITTING

def margin_cell(case, stored, monkeypatch):
    monkeypatch.setattr(read_margin, "stdcell_library", lambda: "stdcells.spice")
    return read_margin.margin_deck("header.spice", load(case), load("dice_cell_schematic.spice"), stored)


@pytest.mark.parametrize("case", ["dice_cell_schematic.spice", "dice_cell_flat.spice"])
@pytest.mark.parametrize("stored", [1, 0])
def test_deck_moves_the_gates_of_all_four_nodes(case, stored, monkeypatch):
    cell = load(case)
    deck, noisy = margin_cell(case, stored, monkeypatch)
    before, after = devices(cell), devices(noisy)

    assert before.keys() == after.keys() and len(before) == 12
    for name, original in before.items():
        moved = after[name]
        assert moved.nodes[0] == original.nodes[0]
        assert moved.nodes[2:] == original.nodes[2:]
        if original.nodes[1] == "WL":
            assert moved.nodes[1] == "WL"
        else:
            assert moved.nodes[1] == f"{original.nodes[1]}_gate"

    for node in ("x0", "x1", "x2", "x3"):
        models = sorted(after[name].model for name in after if after[name].nodes[1] == f"{node}_gate")
        assert models == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert f"Xcell BL BLB WL VDD 0 {noisy.name}" in deck


@pytest.mark.parametrize("case", ["dice_cell_schematic.spice", "dice_cell_flat.spice"])
@pytest.mark.parametrize("stored", [1, 0])
def test_sources_aid_flipping(case, stored, monkeypatch):
    deck, noisy = margin_cell(case, stored, monkeypatch)
    expected = {f"Vnoise_{node}": 1 for node in ZERO_NODES[stored]}
    expected.update({f"Vnoise_{node}": -1 for node in ONE_NODES[stored]})

    assert read_margin.source_signs(noisy, stored) == expected


def test_every_piece_of_a_split_node_takes_its_sign():
    text = (CASES / "dice_cell_flat.spice").read_text()
    text = text.replace("X0 VSS x2 x1", "X0 VSS x2__1 x1").replace("C0 x0 VSS", "R0 x2 x2__1 5\nC0 x0 VSS")
    noisy = split_gates(find_subckt(text, "dice_cell"), ("x0", "x1", "x2", "x3"), "DC 0", "noisy")

    signs = read_margin.source_signs(noisy, 1)
    assert signs == {"Vnoise_x0": -1, "Vnoise_x1": 1, "Vnoise_x2": -1, "Vnoise_x2__1": -1, "Vnoise_x3": 1}


def test_searches_drive_their_own_sources():
    signs = {"Vnoise_x0": -1, "Vnoise_x1": 1, "Vnoise_x2": -1, "Vnoise_x3": 1}
    assert read_margin.search_signs(signs, "") == signs
    assert read_margin.search_signs(signs, "_zero") == {"Vnoise_x0": 0, "Vnoise_x1": 1, "Vnoise_x2": 0, "Vnoise_x3": 1}
    assert read_margin.search_signs(signs, "_one") == {"Vnoise_x0": -1, "Vnoise_x1": 0, "Vnoise_x2": -1, "Vnoise_x3": 0}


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


@pytest.mark.parametrize("stored", [1, 0])
def test_node_without_gates_raises(stored, monkeypatch):
    with pytest.raises(NetlistError):
        margin_cell("no_gate_on_x1.spice", stored, monkeypatch)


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
    """Stands in for ngspice: the cell flips once the driven sources exceed the fold of
    their search, and refuses a source pushed against flipping."""

    def __init__(self, stored, folds, unprovoked=False, vdd=1.08):
        self.stored, self.folds, self.unprovoked, self.vdd = stored, folds, unprovoked, vdd
        self.levels = {f"v.xcell.vnoise_{node}": 0.0 for node in ("x0", "x1", "x2", "x3")}
        self.runs = 0

    def command(self, text):
        words = text.split()
        assert words[:1] == ["alter"] and words[2:4] == ["dc", "="] and words[1] in self.levels
        self.levels[words[1]] = float(words[4])

    def measure(self, text, names):
        self.runs += 1
        driven = {name[-2:]: volts for name, volts in self.levels.items() if volts}
        for node, volts in driven.items():
            assert (volts > 0) == (node in ZERO_NODES[self.stored]), f"{node} pushed against flipping"
        assert len({abs(volts) for volts in driven.values()}) <= 1, "sources must share one value"
        if not driven:
            flipped = self.unprovoked
        else:
            search = {(True, True): "", (True, False): "_zero", (False, True): "_one"}[
                (any(node in ZERO_NODES[self.stored] for node in driven),
                 any(node in ONE_NODES[self.stored] for node in driven))]
            flipped = abs(next(iter(driven.values()))) * 1000 > self.folds[search]
        high = bool(self.stored) != flipped
        return {"vdd_level": self.vdd, "x0_end": self.vdd if high else 0.02}

    def __enter__(self):
        return self

    def __exit__(self, *details):
        pass


def run_search(stored, cell, monkeypatch):
    monkeypatch.setattr(read_margin, "stdcell_library", lambda: "stdcells.spice")
    monkeypatch.setattr(read_margin, "NgspiceSession", lambda deck, folder, stem: cell)
    return read_margin.stored_margins("header.spice", load("dice_cell_schematic.spice"),
                                      load("dice_cell_schematic.spice"), stored, ".")


@pytest.mark.parametrize("stored", [1, 0])
@pytest.mark.parametrize("folds", [{"": 145.0, "_zero": 207.2, "_one": 612.0},
                                   {"": 95.0, "_zero": 1000.0, "_one": 312.3}])
def test_each_search_finds_its_own_fold(stored, folds, monkeypatch):
    cell = ThresholdCell(stored, folds)

    margins = run_search(stored, cell, monkeypatch)

    resolution = read_margin.NOISE_TOP_MV / 2 ** read_margin.BISECTIONS
    assert margins.keys() == folds.keys()
    for search, fold in folds.items():
        assert fold - resolution <= margins[search] <= fold
    # the run with every source at 0 is shared by the three searches
    assert cell.runs == 1 + 3 * (1 + read_margin.BISECTIONS)


def test_unprovoked_flip_leaves_no_margin(monkeypatch):
    cell = ThresholdCell(1, {"": 145.0, "_zero": 207.2, "_one": 612.0}, unprovoked=True)
    assert run_search(1, cell, monkeypatch) == {"": 0.0, "_zero": 0.0, "_one": 0.0}


def test_search_gives_zero_when_the_cell_flips_unprovoked():
    assert read_margin.search_margin(lambda noise_mv: True) == 0.0


def test_search_fails_when_the_cell_never_flips():
    with pytest.raises(SimulationError):
        read_margin.search_margin(lambda noise_mv: False)


def test_search_fails_when_one_search_never_flips(monkeypatch):
    cell = ThresholdCell(0, {"": 145.0, "_zero": 207.2, "_one": 5000.0})
    with pytest.raises(SimulationError):
        run_search(0, cell, monkeypatch)


# WORST OF THE STORED VALUES

@pytest.mark.parametrize("lower", [1, 0])
def test_printed_margins_are_the_lower_values(lower, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "dice_cell_schematic.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # the lower four-source margin and the lower 0-node margin come from different stored values
    margins = {lower: {"": 140.0, "_zero": 230.0, "_one": 590.0},
               1 - lower: {"": 150.0, "_zero": 200.0, "_one": 610.0}}
    monkeypatch.setattr(read_margin, "stored_margins", lambda *arguments: margins[arguments[3]])
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)

    read_margin.main()

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = {"margin_mv": "140.0", "margin_zero_mv": "200.0", "margin_one_mv": "590.0"}
    for search in ("", "_zero", "_one"):
        for stored in (1, 0):
            expected[f"margin{search}{stored}_mv"] = f"{margins[stored][search]:.1f}"
    assert printed == expected


def test_a_mismatch_sample_searches_only_the_four_source_margin(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "dice_cell_schematic.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    asked = []

    def margins(header, cell, precharge, stored, folder, searches):
        asked.append(searches)
        return {"": 150.0 - 20 * stored}

    monkeypatch.setattr(read_margin, "stored_margins", margins)

    read_margin.main()

    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert asked == [("",), ("",)]
    assert printed == {"margin1_mv": "130.0", "margin0_mv": "150.0", "margin_mv": "130.0"}
    assert any(line.startswith("note:") for line in lines)


def test_one_search_alone_runs_only_its_own_bisection(monkeypatch):
    cell = ThresholdCell(1, {"": 145.0, "_zero": 207.2, "_one": 612.0})
    monkeypatch.setattr(read_margin, "stdcell_library", lambda: "stdcells.spice")
    monkeypatch.setattr(read_margin, "NgspiceSession", lambda deck, folder, stem: cell)
    margins = read_margin.stored_margins("header.spice", load("dice_cell_schematic.spice"),
                                         load("dice_cell_schematic.spice"), 1, ".", ("",))
    assert margins.keys() == {""}
    assert cell.runs == 1 + 1 + read_margin.BISECTIONS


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
