import re

import pytest

import make_macro_benches as benches
from measure_expr import evaluate, meas_params

VDD = 1.2


def function_deck():
    return "\n".join(benches.function_deck())


def function_params():
    return meas_params(function_deck())


def perfect_q(params):
    expected = benches.expected_q(benches.FUNCTION_CYCLES)
    values = {"vdd": VDD}
    for k, word in enumerate(expected):
        if word is None:
            continue
        for i in range(benches.BITS):
            values[f"q{i}_c{k}"] = VDD * 0.98 if (word >> i) & 1 else VDD * 0.02
    for address, word in benches.write_presets(benches.FUNCTION_CYCLES).items():
        for c in range(benches.BITS):
            for n, level in enumerate(benches.node_levels((word >> c) & 1)):
                values[f"w{address}_b{c}_x{n}"] = VDD * 0.97 if level else VDD * 0.03
    return values


def read_errors(params, values):
    for name in params:
        if name.startswith("lost_w") and "_b" in name:
            values[name] = evaluate(params[name], values)
    for address in (5, 10):
        values[f"lost_w{address}"] = evaluate(params[f"lost_w{address}"], values)
    values["preset_errors"] = evaluate(params["preset_errors"], values)
    for name in [f"errors_c{k}" for k in range(1, 6)]:
        values[name] = evaluate(params[name], values)
    return evaluate(params["read_errors"], values)


def test_expected_words_of_the_sequence():
    assert benches.expected_q(benches.FUNCTION_CYCLES) == [None, 0x5555, 0x5555, 0x5555, 0xAAAA, 0x5555]


def test_perfect_readback_counts_no_error():
    params = function_params()
    assert read_errors(params, perfect_q(params)) == 0


def test_each_wrong_bit_counts_once():
    params = function_params()
    values = perfect_q(params)
    values["q0_c4"] = VDD - values["q0_c4"]
    values["q15_c1"] = VDD - values["q15_c1"]
    assert read_errors(params, values) == 2


def test_q_following_a_write_is_caught():
    # Q taking 0xAAAA at the end of the write cycle (finding 1) must count 16 errors.
    params = function_params()
    values = perfect_q(params)
    for i in range(benches.BITS):
        values[f"q{i}_c2"] = VDD * 0.98 if (0xAAAA >> i) & 1 else VDD * 0.02
    assert read_errors(params, values) == 16


def test_read_before_write_is_refused():
    with pytest.raises(ValueError):
        benches.expected_q([(1, 0, 3, 0)])


def test_garbled_cycle_is_refused():
    with pytest.raises(ValueError):
        benches.expected_q([(1, 1, 16, 0)])
    with pytest.raises(ValueError):
        benches.expected_q([(1, 1, 2, 0x10000)])


def test_missing_measure_fails():
    params = function_params()
    values = perfect_q(params)
    del values["q7_c3"]
    with pytest.raises(KeyError):
        read_errors(params, values)


def test_energy_reads_a_word_that_toggles_every_q():
    assert benches.checkerboard_word(5) ^ benches.checkerboard_word(6) == 0xFFFF


def test_energy_sign_and_scale():
    # 1 pJ at 1.2 V is 0.833 pC drawn from the supplies (negative source current).
    params = meas_params("\n".join(benches.energy_deck()))
    values = {"vdd": VDD, "charge_vdd": -0.5e-12, "charge_vdda": -0.3333e-12}
    assert evaluate(params["energy_pj"], values) == pytest.approx(1.0, rel=1e-3)


def test_leakage_sign_and_scale():
    params = meas_params("\n".join(benches.leakage_deck()))
    assert evaluate(params["array_ua"], {"array_current": -1.5e-6}) == pytest.approx(1.5)


# PRESETS

def test_each_written_word_starts_as_the_complement_of_its_write():
    assert benches.write_presets(benches.FUNCTION_CYCLES) == {5: 0xAAAA, 10: 0x5555}


def test_preset_ic_puts_the_bit_on_x0():
    lines = [line for line in function_deck().splitlines() if line.startswith(".ic")]
    assert len(lines) == 32
    # word 5 holds 0xAAAA: bit 0 is 0 and bit 1 is 1
    assert lines[0] == (".ic v(xdut.xarray.xcell_5_0.x0)={0*vdd} v(xdut.xarray.xcell_5_0.x1)={1*vdd} "
                        "v(xdut.xarray.xcell_5_0.x2)={0*vdd} v(xdut.xarray.xcell_5_0.x3)={1*vdd}")
    assert lines[1].startswith(".ic v(xdut.xarray.xcell_5_1.x0)={1*vdd} v(xdut.xarray.xcell_5_1.x1)={0*vdd}")
    assert lines[16].startswith(".ic v(xdut.xarray.xcell_10_0.x0)={1*vdd} v(xdut.xarray.xcell_10_0.x1)={0*vdd}")


def test_presets_are_checked_after_the_ramp_and_before_their_write():
    # rising edges at 10 ns (write of word 5) and 50 ns (write of word 10); supplies ramp in 2 ns
    times = dict(re.findall(r"^\.meas tran (w\d+_b15_x3) find v\(\S+\) at=(\S+)n$", function_deck(), re.M))
    assert times == {"w5_b15_x3": "9.5", "w10_b15_x3": "49.5"}


def test_intact_presets_count_no_error():
    params = function_params()
    values = perfect_q(params)
    read_errors(params, values)
    assert values["preset_errors"] == 0


@pytest.mark.parametrize("name", ["w5_b0_x1", "w5_b1_x0", "w10_b0_x2", "w10_b15_x3"])
def test_lost_preset_node_counts_one_read_error(name):
    params = function_params()
    values = perfect_q(params)
    values[name] = VDD - values[name]
    assert read_errors(params, values) == 1


def test_lost_preset_counts_bits_not_nodes():
    params = function_params()
    values = perfect_q(params)
    for n in range(4):
        values[f"w10_b7_x{n}"] = VDD - values[f"w10_b7_x{n}"]
    values["w5_b3_x2"] = VDD - values["w5_b3_x2"]
    assert read_errors(params, values) == 2


def test_write_that_keeps_a_bit_is_refused():
    with pytest.raises(ValueError):
        benches.write_presets([(1, 1, 5, 0x5555), (1, 1, 5, 0x5555)])
    with pytest.raises(ValueError):
        benches.write_presets([(1, 1, 5, 0x5555), (1, 1, 5, 0xAAAB)])


def test_missing_preset_measure_fails():
    params = function_params()
    values = perfect_q(params)
    del values["w10_b4_x1"]
    with pytest.raises(KeyError):
        read_errors(params, values)


def test_second_write_may_overturn_the_first():
    assert benches.write_presets([(1, 1, 5, 0x5555), (1, 0, 5, 0), (1, 1, 5, 0xAAAA)]) == {5: 0xAAAA}


def test_decks_include_the_decoder_level():
    header = benches.header("title")
    assert header.index(".include $ROOT/netlist/row_decoder.spice") < header.index(
        ".include $ROOT/netlist/sram16x16.spice")
