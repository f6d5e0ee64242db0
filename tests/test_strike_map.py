import pytest

import run_strike_map as runner
import strike_map as bench


def full_map(charge=50.0):
    return {f"qcrit_{state}{stored}_x{node}_fc": f"{charge:g}"
            for state in bench.STATES for stored in (0, 1) for node in range(4)}


def test_every_state_node_and_value_is_read():
    figures = full_map()
    figures["qcrit_read1_x0_fc"] = "31.2"
    figures["qcrit_read_fc"] = "31.2"  # the per-state worst is not a map entry
    rows = runner.map_rows("ff_1p32V_105C", figures)
    assert len(rows) == 32
    assert ("ff_1p32V_105C", "read", 1, "x0", 31.2) in rows
    assert {row[1] for row in rows} == set(bench.STATES)


def test_a_missing_map_entry_fails():
    figures = full_map()
    del figures["qcrit_hold0_x3_fc"]
    with pytest.raises(runner.MapError):
        runner.map_rows("tt_1p20V_27C", figures)


def test_a_garbled_map_entry_fails():
    figures = full_map()
    figures["qcrit_write_end1_x2_fc"] = "nan?"
    with pytest.raises(runner.MapError):
        runner.map_rows("tt_1p20V_27C", figures)


def test_missing_slice_figure_fails():
    with pytest.raises(runner.MapError):
        runner.figure({"upsets": "0"}, "wordline_delay_ns")


def test_slice_search_finds_a_known_charge():
    # upsets from 31.2 fC; seven halvings of 100 fC leave 0.78 fC
    charge, seen = runner.slice_search(lambda fc: fc >= 31.2)
    assert seen
    assert 31.2 - 0.79 < charge <= 31.2


def test_slice_search_reports_the_top_when_nothing_upsets():
    assert runner.slice_search(lambda fc: False) == (runner.SLICE_TOP_FC, False)


def test_slice_search_fails_when_the_read_alone_upsets():
    with pytest.raises(runner.MapError):
        runner.slice_search(lambda fc: True)


def test_cell_search_finds_a_known_charge():
    charge, seen = bench.critical_charge(lambda fc: fc > 412.0, 1000.0)
    assert seen
    assert 412.0 - 7.9 < charge <= 412.0


def test_cell_search_reports_the_top_when_nothing_upsets():
    assert bench.critical_charge(lambda fc: False, 400.0) == (400.0, False)


def values(vdd, x0, x1, x2, x3):
    return {"vdd_level": vdd, "x0_end": x0, "x1_end": x1, "x2_end": x2, "x3_end": x3}


@pytest.mark.parametrize("level, nodes, off", [
    (1, (1.2, 0.0, 1.2, 0.0), False),
    (0, (1.2, 0.0, 1.2, 0.0), True),    # a cell holding 1 judged against 0
    (1, (1.2, 0.13, 1.2, 0.0), True),   # x1 just outside 10% of 1.2 V
    (1, (1.2, 0.11, 1.2, 0.0), False),  # and just inside
    (0, (0.0, 1.2, 0.0, 1.07), True),
])
def test_band_of_ten_percent_around_each_rail(level, nodes, off):
    assert bench.off_rails(values(1.2, *nodes), level) is off


def test_write_wordline_closes_after_the_window_and_hold_stays_low():
    assert bench.wordline("hold") == "Vwl wl_src 0 0"
    write = bench.wordline("write").split("PWL(")[1].rstrip(")").split()
    times = [float(value) for value in write[0::2]]
    assert times == sorted(times)
    assert times[-1] - times[2] == pytest.approx(bench.WINDOW, rel=0.02)
    assert "PWL" in bench.wordline("read") and write[-1] == "0"


def test_write_deck_drives_the_other_value():
    loads = {"bl": 30.0, "blb": 31.0, "wl": 32.0, "bl_wire": 0.0, "wl_wire": 0.0}
    deck = bench.map_deck("header.lib", "cells.spice", "", loads, 1, "write", "", 4e-9)
    assert "Vd d_src 0 {0*vdd}" in deck
    assert "Xwrite BL BLB D WDEN VDD 0 write_driver" in deck
    hold = bench.map_deck("header.lib", "cells.spice", "", loads, 1, "hold", "", 4e-9)
    assert "Vpchb pchb_src 0 0" in hold and "write_driver" not in hold and "t_rise" not in hold
