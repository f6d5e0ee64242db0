import pytest

import make_macro_benches as benches
from measure_expr import evaluate, meas_params

VDD = 1.2


def function_params():
    return meas_params("\n".join(benches.function_deck()))


def perfect_q(params):
    expected = benches.expected_q(benches.FUNCTION_CYCLES)
    values = {"vdd": VDD}
    for k, word in enumerate(expected):
        if word is None:
            continue
        for i in range(benches.BITS):
            values[f"q{i}_c{k}"] = VDD * 0.98 if (word >> i) & 1 else VDD * 0.02
    return values


def read_errors(params, values):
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
