import os

import pytest

import make_decoder_bench as bench
from measure_expr import evaluate, meas_params

VDD = 1.08
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def levels(slot, high_lines):
    values = {"vdd": VDD}
    for line in range(bench.WORDS):
        values[f"wl{line}_s{slot}"] = VDD if line in high_lines else 0.0
    return values


@pytest.fixture(scope="module")
def params():
    return meas_params("\n".join(bench.lines()))


def test_address_five_enabled_expects_only_its_line(params):
    slot = 2 * 5 + 1
    expression = params[f"wrong_s{slot}"]
    assert evaluate(expression, levels(slot, {5})) == 0
    assert evaluate(expression, levels(slot, set())) == 1
    assert evaluate(expression, levels(slot, {4, 5})) == 1
    assert evaluate(expression, levels(slot, {4})) == 2


def test_wlen_low_expects_every_line_low(params):
    slot = 2 * 5
    expression = params[f"wrong_s{slot}"]
    assert evaluate(expression, levels(slot, set())) == 0
    assert evaluate(expression, levels(slot, {5})) == 1


def test_total_counts_every_slot(params):
    values = {f"wrong_s{slot}": 1 for slot in range(bench.SLOTS)}
    assert evaluate(params["wrong_lines"], values) == bench.SLOTS


@pytest.mark.parametrize("slot", [-1, bench.SLOTS, "11", 2.5])
def test_garbled_slot_is_refused(slot):
    with pytest.raises(ValueError):
        bench.expectation(slot)


def test_missing_output_fails():
    with pytest.raises(SystemExit):
        bench.main([])


def test_committed_deck_is_current():
    with open(os.path.join(ROOT, "benches", "row_decoder.sp")) as handle:
        assert handle.read() == "\n".join(bench.lines()) + "\n"


def test_deck_includes_the_decoder_level():
    assert ".include $ROOT/netlist/row_decoder.spice" in bench.lines()


# PREDECODER BENCH

def predecode_levels(address, high_lines):
    values = {"vdd": VDD}
    for name in bench.PREDECODE_LINES:
        values[f"{name.lower()}_a{address}"] = VDD if name in high_lines else 0.0
    return values


@pytest.fixture(scope="module")
def predecoder_params():
    return meas_params("\n".join(bench.predecoder_lines()))


def test_address_six_expects_its_pair_of_lines(predecoder_params):
    expression = predecoder_params["wrong_a6"]
    assert evaluate(expression, predecode_levels(6, {"DEC01_2", "DEC23_1"})) == 0
    assert evaluate(expression, predecode_levels(6, {"DEC01_2"})) == 1
    assert evaluate(expression, predecode_levels(6, {"DEC01_2", "DEC01_3", "DEC23_1"})) == 1


def test_predecoder_total_counts_every_address(predecoder_params):
    values = {f"wrong_a{address}": 1 for address in range(bench.WORDS)}
    assert evaluate(predecoder_params["wrong_lines"], values) == bench.WORDS


def test_predecode_sample_falls_inside_its_address():
    for address in range(1, bench.WORDS):
        change = bench.address_start(address) + bench.ADDRESS_DELAY_NS
        assert change < bench.predecode_sample(address) < bench.address_start(address + 1)


@pytest.mark.parametrize("address", [-1, bench.WORDS, "3", 1.5])
def test_garbled_address_is_refused(address):
    with pytest.raises(ValueError):
        bench.predecode_expectation(address)


def test_committed_predecoder_deck_is_current():
    with open(os.path.join(ROOT, "benches", "predecoder.sp")) as handle:
        assert handle.read() == "\n".join(bench.predecoder_lines()) + "\n"

