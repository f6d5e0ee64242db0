import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "hold_strike.sp")


def strike_lines(deck=DECK):
    with open(deck) as handle:
        lines = [line for line in handle if line.startswith("Istrike")]
    if len(lines) != 8:
        raise ValueError(f"expected eight strike sources, found {len(lines)}")
    return lines


def charge_into_one_ohm(line, tmp_path):
    """Charge through 1 ohm from the deck's own source line, with the struck node renamed probe."""
    source = re.sub(r"\bxstored[01]\.x[0-3]\b", "probe", line.strip())
    deck = "\n".join([
        "strike source charge",
        ".param strike_fc=200",
        source,
        "Rprobe probe 0 1",
        ".tran 0.1p 12n",
        ".meas tran charge integ v(probe) from=0 to=12n",
        ".meas tran low min v(probe)",
        ".meas tran high max v(probe)",
        ".end",
    ])
    path = tmp_path / "strike.sp"
    path.write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    values = dict(re.findall(r"^(charge|low|high)\s*=\s*(\S+)", result.stdout, re.M))
    if result.returncode != 0 or len(values) != 3:
        raise RuntimeError(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    return {name: float(value) for name, value in values.items()}


def test_every_strike_carries_200_fc(tmp_path):
    for line in strike_lines():
        # v(probe) integrated over 1 ohm is the charge in coulombs
        measured = abs(charge_into_one_ohm(line, tmp_path)["charge"])
        assert measured == pytest.approx(200e-15, rel=0.01)


@pytest.mark.parametrize("cell,node,level", [
    ("xstored1", 0, 1), ("xstored1", 1, 0), ("xstored1", 2, 1), ("xstored1", 3, 0),
    ("xstored0", 0, 0), ("xstored0", 1, 1), ("xstored0", 2, 0), ("xstored0", 3, 1),
])
def test_strike_pushes_each_node_towards_the_other_rail(cell, node, level, tmp_path):
    # A node at 1 loses charge, which drives a grounded 1 ohm probe negative, and a node at 0 gains it.
    line = next(line for line in strike_lines() if f" {cell}.x{node} " in f" {line} ")
    values = charge_into_one_ohm(line, tmp_path)
    if level:
        assert values["low"] < -3e-3 and values["high"] < 1e-6
    else:
        assert values["high"] > 3e-3 and values["low"] > -1e-6


def test_peak_is_not_the_amplitude():
    # I (exp(-t/50p) - exp(-t/5p)) peaks at 0.70 I, so a 200 fC strike peaks near 3.1 mA
    import math
    t_peak = math.log(50 / 5) / (1 / 5 - 1 / 50) * 1e-12
    peak = math.exp(-t_peak / 50e-12) - math.exp(-t_peak / 5e-12)
    assert peak == pytest.approx(0.70, abs=0.01)


def test_garbled_deck_is_refused(tmp_path):
    broken = tmp_path / "hold_strike.sp"
    broken.write_text("title\nIstrike0 a 0 EXP(0 1m 1n 5p 1n 50p)\n")
    with pytest.raises(ValueError):
        strike_lines(str(broken))


def test_failed_simulation_is_refused(tmp_path):
    with pytest.raises(RuntimeError):
        charge_into_one_ohm("Istrike0 xstored1.x0 0 EXP(0 {undefined_name} 1n 5p 1n 50p)", tmp_path)
