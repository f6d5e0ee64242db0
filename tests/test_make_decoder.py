import os
import re

import make_decoder as decoder

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def instances():
    found = {}
    for line in decoder.lines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = fields[1:]
    return found


def test_ports_keep_their_order():
    header = next(line for line in decoder.lines() if line.startswith(".subckt"))
    expected = ["A0", "A1", "A2", "A3", "WLEN"] + [f"WL{k}" for k in range(16)] + ["VDD", "VSS"]
    assert header.split()[2:] == expected


def test_each_word_takes_its_own_predecode_pair():
    found = instances()
    for k in range(16):
        assert found[f"Xword{k}"] == [f"dec01_{k % 4}", f"dec23_{k // 4}", "WLEN", f"WL{k}", "VDD", "VSS",
                                      "row_driver"]


def test_every_pair_is_used_once():
    pairs = [tuple(pins[:2]) for name, pins in instances().items() if name.startswith("Xword")]
    assert len(set(pairs)) == 16


def test_predecoder_lines_match_its_ports():
    with open(os.path.join(ROOT, "netlist", "predecoder.spice")) as handle:
        header = next(line for line in handle if line.startswith(".subckt")).split()
    pins = instances()["Xpredecoder"]
    assert len(pins) == len(header) - 1
    assert pins[-1] == "predecoder"
    for outer, inner in zip(pins[:-1], header[2:]):
        assert outer.upper() == inner


def test_leaves_hold_only_devices():
    for block in ("predecoder", "row_driver"):
        with open(os.path.join(ROOT, "netlist", f"{block}.spice")) as handle:
            body = [line for line in handle if line.startswith("X")]
        assert body and all(re.search(r"sg13_lv_[np]mos w=\S+ l=\S+", line) for line in body)


def test_committed_netlist_is_current():
    with open(os.path.join(ROOT, "netlist", "row_decoder.spice")) as handle:
        assert handle.read() == "\n".join(decoder.lines()) + "\n"
