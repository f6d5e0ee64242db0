from pathlib import Path

import pytest

import input_timing as timing


def option_values(arguments, option):
    return [arguments[k + 1] for k, word in enumerate(arguments) if word == option]


def test_search_finds_a_known_setup_within_a_step():
    # passes from 1.3 ns up; seven halvings of 12 ns leave 94 ps
    value, bounded = timing.least_passing(lambda ns: ns >= 1.3)
    assert bounded
    assert 1.3 <= value < 1.3 + 0.094


def test_search_keeps_a_negative_figure_negative():
    value, bounded = timing.least_passing(lambda ns: ns >= -2.6)
    assert bounded
    assert -2.6 <= value < -2.6 + 0.094


def test_search_reports_the_low_end_when_everything_passes():
    assert timing.least_passing(lambda ns: True) == (timing.SPAN_LOW_NS, False)


def test_search_fails_when_even_the_widest_margin_fails():
    with pytest.raises(timing.TimingError):
        timing.least_passing(lambda ns: False)


def test_setup_moves_only_the_on_edge_before_the_clock():
    settings = timing.edges("D0", "setup", 1.5)
    assert settings["d0_on_ns"] == -1.5
    assert settings["d0_off_ns"] == timing.PLAIN_OFF_NS
    assert settings["a0_on_ns"] == timing.PLAIN_ON_NS
    assert len(settings) == 2 * len(timing.INPUTS)


def test_hold_moves_only_the_off_edge_after_the_clock():
    settings = timing.edges("WE", "hold", 0.25)
    assert settings["we_off_ns"] == 0.25
    assert settings["we_on_ns"] == timing.PLAIN_ON_NS
    assert settings["ce_off_ns"] == timing.PLAIN_OFF_NS


def test_unknown_kind_fails():
    with pytest.raises(ValueError):
        timing.edges("A0", "recovery", 1.0)


def test_every_edge_is_its_own_setting_on_one_thread():
    arguments = timing.command("ss_1p08V_m40C", timing.edges("A0", "setup", 2.0), Path("out"))
    assert arguments[:4] == ["signoff", "sim", timing.CONFIG, "input_timing"]
    settings = option_values(arguments, "--at")
    assert "a0_on_ns=-2" in settings
    assert len(settings) == 8
    assert option_values(arguments, "--corner") == ["ss_1p08V_m40C"]
    assert not any("," in setting for setting in settings), "a comma would sweep"
    assert option_values(arguments, "-j") == ["1"]


@pytest.mark.parametrize("text, verdict", [("1.00000e+00", True), ("0", False)])
def test_write_ok_reads_the_verdict(text, verdict):
    assert timing.write_ok({"write_ok": text}) is verdict


@pytest.mark.parametrize("figures", [{}, {"write_ok": "failed"}, {"write_ok": "0.5"}])
def test_missing_or_garbled_verdict_fails(figures):
    with pytest.raises(timing.TimingError):
        timing.write_ok(figures)


# CORNER TIMING RECORD

import corner_timing


def test_corner_record_keeps_every_figure_in_order():
    figures = {"access_ns": "3.95", "write_ns": "1.16", "window_ns": "0.9", "window_write_ns": "2.6",
               "clk_to_wl_ns": "0.8", "sae_to_q_ns": "0.3", "bitline_split_mv": "1068"}
    assert corner_timing.chosen("ss_1p08V_m40C", figures) == [3.95, 1.16, 0.9, 2.6, 0.8, 0.3]


@pytest.mark.parametrize("broken", [{"write_ns": None}, {"access_ns": "failed"}])
def test_corner_record_fails_on_a_missing_or_garbled_figure(broken):
    figures = {name: "1.0" for name in corner_timing.FIGURES}
    for name, value in broken.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises(corner_timing.RecordError):
        corner_timing.chosen("tt_1p20V_27C", figures)


def test_corner_runs_are_nominal_on_one_thread():
    arguments = corner_timing.command("sf_1p08V_m40C", Path("out"))
    assert option_values(arguments, "--samples") == ["0"]
    assert option_values(arguments, "-j") == ["1"]
    assert option_values(arguments, "--corner") == ["sf_1p08V_m40C"]


def test_the_crossing_keeps_its_corner_and_moves_the_temperature():
    arguments = timing.command("ss_1p08V_105C", timing.edges("D0", "hold", 3.0), Path("out"))
    assert option_values(arguments, "--corner") == ["ss_1p08V_m40C"]
    settings = option_values(arguments, "--at")
    assert settings[0] == "temp=105"
    assert "d0_off_ns=3" in settings
