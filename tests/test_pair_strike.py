import re
import shutil
from pathlib import Path

import pytest

import pair_strike as bench
import run_pair_strike as runner
import strike_map
from cellnet import SimulationError, parse_measures
from read_strike import qcrit_search
from run_crossings import printed_figures

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_1p20V_27C"
LOADS = {"bl": 30.0, "blb": 31.0, "wl": 32.0, "bl_wire": 0.0, "wl_wire": 0.0}


def case_figures(name, tmp_path):
    """Figures of a case log laid out as signoff sim leaves a command bench's output."""
    run = tmp_path / "spec" / "pair_strike" / CORNER
    run.mkdir(parents=True)
    shutil.copy(CASES / name, run / "command.log")
    return printed_figures(tmp_path, "pair_strike")


def levels(stored, vdd=1.2):
    return {"vdd_level": vdd, "x0_end": vdd * stored, "x1_end": vdd * (1 - stored),
            "x2_end": vdd * stored, "x3_end": vdd * (1 - stored)}


def recording_bench(monkeypatch, values):
    """A bench whose runs keep their decks and return the given node levels."""
    decks = []

    def run(deck, folder, stem, names):
        decks.append(deck)
        return values

    monkeypatch.setattr(strike_map, "run_ngspice", run)
    return bench.PairBench(Path("."), "header.spice", "cells.spice", "", LOADS), decks


def strikes(deck):
    return [line for line in deck.splitlines() if line.startswith("Istrike")]


# PAIR SELECTION

def test_pairs_of_a_stored_one():
    assert bench.pairs(1) == [
        ("c", (("x1", "p"), ("x2", "n"))),
        ("c", (("x3", "p"), ("x0", "n"))),
        ("a", (("x0", "n"), ("x2", "n"))),
        ("b", (("x1", "p"), ("x3", "p"))),
    ]


def test_pairs_of_a_stored_zero():
    assert bench.pairs(0) == [
        ("c", (("x0", "p"), ("x1", "n"))),
        ("c", (("x2", "p"), ("x3", "n"))),
        ("a", (("x1", "n"), ("x3", "n"))),
        ("b", (("x0", "p"), ("x2", "p"))),
    ]


@pytest.mark.parametrize("stored, node, junction, collects", [
    (1, "x0", "n", True), (1, "x0", "p", False), (1, "x1", "p", True), (1, "x1", "n", False),
    (0, "x0", "p", True), (0, "x0", "n", False), (0, "x3", "n", True), (0, "x3", "p", False),
])
def test_a_junction_collects_only_at_its_own_level(stored, node, junction, collects):
    assert bench.collects(stored, node, junction) is collects


def test_pair_names_carry_kind_value_nodes_and_junctions():
    assert bench.pair_name("c", 1, (("x3", "p"), ("x0", "n"))) == "pair_c1_x3p_x0n"


# STRIKE POLARITY AND CHARGE

def test_each_junction_strikes_with_its_own_polarity():
    assert bench.junction_strike("x1", "p", 10, 5e-10).startswith("Istrike_x1 0 xcell.x1 ")
    assert bench.junction_strike("x2", "n", 10, 5e-10).startswith("Istrike_x2 xcell.x2 0 ")


@pytest.mark.parametrize("stored, kind, pair, expected", [
    (1, "c", (("x1", "p"), ("x2", "n")), ["Istrike_x1 0 xcell.x1 ", "Istrike_x2 xcell.x2 0 "]),
    (0, "c", (("x2", "p"), ("x3", "n")), ["Istrike_x2 0 xcell.x2 ", "Istrike_x3 xcell.x3 0 "]),
    (1, "a", (("x0", "n"), ("x2", "n")), ["Istrike_x0 xcell.x0 0 ", "Istrike_x2 xcell.x2 0 "]),
    (0, "b", (("x0", "p"), ("x2", "p")), ["Istrike_x0 0 xcell.x0 ", "Istrike_x2 0 xcell.x2 "]),
])
def test_both_nodes_are_struck_together_with_equal_charge(stored, kind, pair, expected, monkeypatch):
    pair_bench, decks = recording_bench(monkeypatch, levels(stored))
    assert not pair_bench.upsets(stored, kind, pair, 9.0)

    lines = strikes(decks[0])
    assert [line[:len(prefix)] for line, prefix in zip(lines, expected)] == expected and len(lines) == 2
    parameters = [re.search(r"EXP\(([^)]*)\)", line).group(1).split() for line in lines]
    for initial, amplitude, rise_delay, rise, fall_delay, fall in parameters:
        # 9 fC over the 45 ps between the time constants
        assert float(amplitude) == pytest.approx(9e-15 / 45e-12, rel=1e-4)
        assert float(rise_delay) == float(fall_delay) == strike_map.HOLD_STRIKE
        assert (float(rise), float(fall)) == (5e-12, 50e-12)


def test_strikes_land_in_hold(monkeypatch):
    pair_bench, decks = recording_bench(monkeypatch, levels(1))
    pair_bench.upsets(1, "a", (("x0", "n"), ("x2", "n")), 9.0)
    assert "Vwl wl_src 0 0" in decks[0]
    assert "Vpchb pchb_src 0 0" in decks[0]
    assert "write_driver" not in decks[0]


# UPSET AND SEARCH

def test_a_node_off_its_rail_after_the_strike_is_an_upset(monkeypatch):
    flipped = levels(1)
    flipped["x2_end"] = 0.9  # 0.3 V below the rail, outside 10% of 1.2 V
    pair_bench, _ = recording_bench(monkeypatch, flipped)
    assert pair_bench.upsets(1, "a", (("x0", "n"), ("x2", "n")), 9.0)


def test_a_cell_off_its_rails_with_no_strike_fails(monkeypatch):
    pair_bench, decks = recording_bench(monkeypatch, levels(0))
    with pytest.raises(SimulationError):
        pair_bench.check_unstruck(1)
    assert strikes(decks[0]) == []


def test_a_garbled_run_log_fails(monkeypatch):
    log = "x0_end = 1.2\nx1_end = 0\nx2_end = 1.2O\nx3_end = 0\nvdd_level = 1.2\n"
    monkeypatch.setattr(strike_map, "run_ngspice", lambda deck, folder, stem, names: parse_measures(log, stem, names))
    pair_bench = bench.PairBench(Path("."), "header.spice", "cells.spice", "", LOADS)
    with pytest.raises(SimulationError):
        pair_bench.upsets(1, "a", (("x0", "n"), ("x2", "n")), 9.0)


@pytest.mark.parametrize("kind, flips_at", [("c", 5.4), ("a", 9.3), ("b", 19.6)])
def test_search_finds_a_known_charge_to_a_fraction_of_a_fc(kind, flips_at):
    charge, seen = qcrit_search(lambda fc: fc >= flips_at, bench.TOP_FC[kind], bench.BISECTIONS)
    resolution = bench.TOP_FC[kind] / 2 ** bench.BISECTIONS
    assert seen and resolution <= 0.5
    assert flips_at - resolution < charge <= flips_at


def test_search_reports_the_top_when_nothing_upsets():
    assert qcrit_search(lambda fc: False, bench.TOP_FC["b"], bench.BISECTIONS) == (128.0, False)


# WORST OF A KIND

@pytest.mark.parametrize("first, second", [(5.5, 5.38), (5.38, 5.5)])
def test_kind_worst_is_the_smaller_in_either_order(first, second):
    charges = {
        ("c", 1, (("x1", "p"), ("x2", "n"))): first,
        ("c", 0, (("x0", "p"), ("x1", "n"))): second,
        ("a", 1, (("x0", "n"), ("x2", "n"))): 9.25,
        ("a", 0, (("x1", "n"), ("x3", "n"))): 9.0,
        ("b", 1, (("x1", "p"), ("x3", "p"))): 19.0,
        ("b", 0, (("x0", "p"), ("x2", "p"))): 19.5,
    }
    assert bench.kind_worst(charges) == {"c": 5.38, "a": 9.0, "b": 19.0}


@pytest.mark.parametrize("first, second", [(4.0, 6.0), (6.0, 4.0)])
def test_record_summary_takes_the_smaller_in_either_order(first, second, tmp_path):
    figures = case_figures("pair_strike_tt.log", tmp_path)
    figures["pair_c1_x1p_x2n_fc"] = f"{first}"
    figures["pair_c0_x2p_x3n_fc"] = f"{second}"
    figures["pair_c_fc"] = "4.00"
    summary = runner.kind_summary(runner.pair_rows(CORNER, figures))
    assert summary[CORNER, "c"] == 4.0


# RUN OUTPUT

def test_a_full_run_gives_every_pair_of_both_values(tmp_path):
    rows = runner.pair_rows(CORNER, case_figures("pair_strike_tt.log", tmp_path))
    assert len(rows) == 8
    assert (CORNER, "c", 0, (("x0", "p"), ("x1", "n")), 5.38) in rows
    assert runner.kind_summary(rows) == {(CORNER, "c"): 5.38, (CORNER, "a"): 9.25, (CORNER, "b"): 19.5}


def test_record_lines_name_the_junctions_and_flag_a_search_without_upset():
    pair = (("x3", "p"), ("x0", "n"))
    assert runner.record_line(CORNER, "c", 1, pair, 5.5) == f"{CORNER},c,1,x3,p+,x0,n+,5.50,1"
    assert runner.record_line(CORNER, "b", 0, (("x0", "p"), ("x2", "p")), 128.0).endswith(",128.00,0")


def test_a_run_cut_short_fails(tmp_path):
    with pytest.raises(runner.MapError, match="pair_c0_x2p_x3n_fc"):
        runner.pair_rows(CORNER, case_figures("pair_strike_cut.log", tmp_path))


def test_a_garbled_figure_fails(tmp_path):
    with pytest.raises(runner.MapError, match="pair_a0_x1n_x3n_fc"):
        runner.pair_rows(CORNER, case_figures("pair_strike_garbled.log", tmp_path))


@pytest.mark.parametrize("text", ["nan", "-5.5", "0"])
def test_a_charge_that_is_not_a_positive_number_fails(text, tmp_path):
    figures = case_figures("pair_strike_tt.log", tmp_path)
    figures["pair_b1_x1p_x3p_fc"] = text
    with pytest.raises(runner.MapError):
        runner.pair_rows(CORNER, figures)


def test_a_kind_figure_that_disagrees_with_its_pairs_fails(tmp_path):
    figures = case_figures("pair_strike_tt.log", tmp_path)
    figures["pair_a_fc"] = "18.50"  # twice the pairs' worst
    with pytest.raises(runner.MapError, match="pair_a_fc"):
        runner.pair_rows(CORNER, figures)


def test_no_run_output_fails(tmp_path):
    with pytest.raises(runner.MapError):
        runner.pair_rows(CORNER, printed_figures(tmp_path, "pair_strike"))
