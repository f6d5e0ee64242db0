import pytest

import make_slice_benches as benches
from measure_expr import evaluate, meas_params

VDD = 1.08


def hold_values(deviation=None):
    values = {"vdd": VDD}
    for stored, (cell, row) in benches.STRUCK_CELLS.items():
        for k in range(4):
            for n in range(4):
                level = stored if n % 2 == 0 else 1 - stored
                values[f"{cell}_x{n}_after{k}"] = level * VDD
    if deviation:
        name, volts = deviation
        values[name] += volts
    return values


def upsets(params, values, q_word4, q_word5):
    values = dict(values, q_word4=q_word4, q_word5=q_word5)
    for cell, row in benches.STRUCK_CELLS.values():
        values[f"{cell}_node_failures"] = evaluate(params[f"{cell}_node_failures"], values)
    values["node_failures"] = evaluate(params["node_failures"], values)
    values["read_errors"] = evaluate(params["read_errors"], values)
    return evaluate(params["upsets"], values)


def hold_params():
    return meas_params("\n".join(benches.hold_strike_deck()))


def test_recovered_cells_have_no_upset():
    # word 4 holds 1 and word 5 holds 0
    assert upsets(hold_params(), hold_values(), VDD, 0.0) == 0


@pytest.mark.parametrize("name,shift", [("xstored1_x1_after2", 0.15 * VDD), ("xstored0_x1_after2", -0.15 * VDD)])
def test_node_short_of_its_rail_fails(name, shift):
    # x1 is a 0-node in the cell that holds 1 and a 1-node in the cell that holds 0
    assert upsets(hold_params(), hold_values((name, shift)), VDD, 0.0) == 1


@pytest.mark.parametrize("q_word4,q_word5", [(0.0, 0.0), (VDD, VDD)])
def test_wrong_read_is_an_upset(q_word4, q_word5):
    assert upsets(hold_params(), hold_values(), q_word4, q_word5) == 1


def test_upsets_count_bits_not_nodes():
    values = hold_values(("xstored1_x1_after2", 0.5 * VDD))
    values["xstored1_x3_after3"] += 0.5 * VDD
    values["xstored0_x0_after1"] += 0.5 * VDD
    assert upsets(hold_params(), values, 0.0, VDD) == 2


def test_small_excursion_inside_the_band_passes():
    assert upsets(hold_params(), hold_values(("xstored0_x3_after0", -0.05 * VDD)), VDD, 0.0) == 0


def timing_values(**times_ns):
    return {name: value * 1e-9 for name, value in times_ns.items()}


@pytest.mark.parametrize("order", [(0.4, 0.9), (0.9, 0.4)])
def test_write_time_is_the_slower_write(order):
    params = meas_params("\n".join(benches.core_timing_deck()))
    values = {}
    for tag, last in zip(("write0", "write1"), order):
        values[f"wl_{tag}"] = 10e-9
        for n in range(4):
            values[f"{tag}_x{n}"] = 10e-9 + (last if n == 2 else last / 2) * 1e-9
        values[f"{tag}_ns"] = evaluate(params[f"{tag}_ns"], values)
    assert evaluate(params["write_ns"], values) == pytest.approx(0.9)


@pytest.mark.parametrize("rise,fall", [(3.1, 2.2), (2.2, 3.1)])
def test_access_is_the_slower_edge(rise, fall):
    params = meas_params("\n".join(benches.core_timing_deck()))
    values = timing_values(clk_c1=25.0, q_rise=25.0 + rise, clk_c3=65.0, q_fall=65.0 + fall)
    values["access_rise_ns"] = evaluate(params["access_rise_ns"], values)
    values["access_fall_ns"] = evaluate(params["access_fall_ns"], values)
    assert evaluate(params["access_ns"], values) == pytest.approx(3.1)


def test_unknown_stored_value_name_is_refused():
    with pytest.raises(KeyError):
        evaluate("abs(q_read - stored)", {"q_read": 1.0})


@pytest.mark.parametrize("first,second", [(0.30, 0.12), (0.12, 0.30)])
def test_bitline_split_is_the_smaller_read(first, second):
    # read 1 leaves BL high and BLB low, read 0 the other way round
    params = meas_params("\n".join(benches.core_timing_deck()))
    values = {"bl0_read1": 1.0, "blb0_read1": 1.0 - first, "bl0_read0": 1.0 - second, "blb0_read0": 1.0}
    assert evaluate(params["bitline_split_mv"], values) == pytest.approx(120.0)


@pytest.mark.parametrize("order", [(0.5, 0.35), (0.35, 0.5)])
def test_window_over_write_uses_the_slower_write(order):
    params = meas_params("\n".join(benches.core_timing_deck()))
    values = {"window_write_ns": 1.4, "write0_ns": order[0], "write1_ns": order[1]}
    values["write_ns"] = evaluate(params["write_ns"], values)
    assert evaluate(params["window_over_write"], values) == pytest.approx(2.8)


@pytest.mark.parametrize("windows", [(1.4, 2.0), (2.0, 1.4)])
def test_write_window_is_the_shorter_write(windows):
    params = meas_params("\n".join(benches.core_timing_deck()))
    values = timing_values(wlen_rise_write0=45.5, wlen_fall_write0=45.5 + windows[0],
                           wlen_rise_write1=85.5, wlen_fall_write1=85.5 + windows[1])
    assert evaluate(params["window_write_ns"], values) == pytest.approx(1.4)


def test_window_over_write_ignores_the_read_window():
    params = meas_params("\n".join(benches.core_timing_deck()))
    with pytest.raises(KeyError):
        evaluate(params["window_over_write"], {"window_ns": 1.4, "write_ns": 0.5})


def test_window_over_write_needs_the_write_time():
    params = meas_params("\n".join(benches.core_timing_deck()))
    with pytest.raises(KeyError):
        evaluate(params["window_over_write"], {"window_write_ns": 1.4})
