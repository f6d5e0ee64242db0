import subprocess
from pathlib import Path

import pytest

import run_crossings as crossings


def option_values(arguments, option):
    return [arguments[k + 1] for k, word in enumerate(arguments) if word == option]


def test_crossings_are_the_uncovered_ends_of_the_ranges():
    # a corner name reads process_supply_temperature
    seen = set()
    for name, (corner, temp) in crossings.CROSSINGS.items():
        process, supply, corner_temp = corner.split("_")
        assert name == f"{process}_{supply}_{'m40C' if temp == -40 else '105C'}"
        assert corner_temp != name.split("_")[2]
        seen.add((process, supply, temp))
    assert seen == {("ss", "1p08V", 105), ("sf", "1p08V", 105), ("ff", "1p32V", -40), ("fs", "1p32V", -40)}


@pytest.mark.parametrize("bench", sorted(crossings.BENCHES))
def test_every_run_has_its_corner_temperature_and_folder(bench):
    arguments = crossings.command(bench, "ff_1p32V_105C", -40, Path("build/crossings/run"))
    assert arguments[:4] == ["signoff", "sim", crossings.CONFIG, bench]
    assert option_values(arguments, "--corner") == ["ff_1p32V_105C"]
    assert option_values(arguments, "-j") == ["2"]
    assert option_values(arguments, "--out") == ["build/crossings/run"]
    settings = option_values(arguments, "--at")
    assert settings[0] == "temp=-40"
    assert not any("," in setting for setting in settings), "a comma would sweep"


def test_read_margin_runs_nominal_at_its_own_supply():
    arguments = crossings.command("read_margin", "fs_1p32V_105C", -40, Path("out"))
    assert option_values(arguments, "--at") == ["temp=-40", "vdd=1.08"]
    assert option_values(arguments, "--samples") == ["0"]


def test_core_timing_runs_nominal_and_the_schematic_is_optional():
    arguments = crossings.command("core_timing", "ss_1p08V_m40C", 105, Path("out"))
    assert option_values(arguments, "--samples") == ["0"]
    assert "--schematic" not in arguments
    assert "--schematic" in crossings.command("core_timing", "ss_1p08V_m40C", 105, Path("out"), True)


def test_figures_come_from_the_bench_output_only(tmp_path):
    run = tmp_path / "spec" / "read_margin" / "ss_1p08V_m40C_temp_105.0_vdd_1.08"
    run.mkdir(parents=True)
    (run / "command.log").write_text("margin1_mv = 244.6\nmargin_mv = 238.5\n")
    (run / "margin1.log").write_text("x0_end = 1.08\n")
    assert crossings.printed_figures(tmp_path, "read_margin") == {"margin1_mv": "244.6", "margin_mv": "238.5"}


def test_failed_run_is_counted_and_its_figures_are_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", lambda arguments, **options: subprocess.CompletedProcess(
        arguments, 1, "", "ngspice: Error: .ic syntax error\n"))

    status = crossings.main([str(tmp_path), "--bench", "hold_strike"])

    summary = (tmp_path / "summary.txt").read_text()
    assert status == 1
    assert summary.count("hold_strike: FAILED with exit 1") == 4
    assert "upsets = missing" in summary
    assert summary.rstrip().endswith("4 runs failed")


def test_a_run_keeps_its_output_and_returns_its_code_and_figures(tmp_path):
    out = tmp_path / "run"
    log = out / "spec" / "core_timing" / "tt_1p20V_27C" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("access_ns           =  3.10000e+00\nnot a figure\n")
    code, figures = crossings.sim_figures(["sh", "-c", "echo said; exit 3"], out, "core_timing")
    assert code == 3
    assert figures == {"access_ns": "3.10000e+00"}
    assert "said" in (tmp_path / "run.log").read_text()
