import os
import subprocess
import sys
from pathlib import Path

import pytest

import bist_sim
from bist_sim import BenchError, parse_figures, run_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def finished_log():
    return (CASES / "bist_log_finished.txt").read_text()


# PARSING

def test_figures_of_a_finished_run():
    assert parse_figures(finished_log()) == {"failures": 3, "unknown_outputs": 17}


def test_figures_keep_their_names_in_either_order():
    log = finished_log().replace("failures = 3\nunknown_outputs = 17",
                                 "unknown_outputs = 3\nfailures = 17")
    assert parse_figures(log) == {"failures": 17, "unknown_outputs": 3}


def test_run_stopped_before_the_finish_line_fails():
    with pytest.raises(BenchError, match="finish"):
        parse_figures((CASES / "bist_log_stopped.txt").read_text())


@pytest.mark.parametrize("name", ["failures", "unknown_outputs"])
def test_missing_figure_fails(name):
    log = "\n".join(line for line in finished_log().splitlines()
                    if not line.startswith(name + " ="))
    with pytest.raises(BenchError, match=name):
        parse_figures(log)


@pytest.mark.parametrize("value", ["", "x", "-1", "2.5", "3 checks", "0x10"])
def test_garbled_value_fails(value):
    log = finished_log().replace("failures = 3", f"failures = {value}")
    with pytest.raises(BenchError):
        parse_figures(log)


def test_repeated_figure_fails():
    log = finished_log().replace("failures = 3", "failures = 0\nfailures = 3")
    with pytest.raises(BenchError, match="twice"):
        parse_figures(log)


def test_figure_after_the_finish_line_fails():
    log = finished_log().replace("failures = 3\n", "") + "failures = 0\n"
    with pytest.raises(BenchError, match="after"):
        parse_figures(log)


def test_empty_log_fails():
    with pytest.raises(BenchError):
        parse_figures("")


# RUNNING

def test_bench_that_stops_early_fails(tmp_path):
    with pytest.raises(BenchError, match="finish"):
        run_bench(tmp_path, sources=[CASES / "bist_stops_early.sv"])


def test_bench_that_dies_fails(tmp_path):
    with pytest.raises(BenchError, match="vvp exited"):
        run_bench(tmp_path, sources=[CASES / "bist_fatal.sv"])


def test_source_that_does_not_compile_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog exited"):
        run_bench(tmp_path, sources=[CASES / "bist_syntax_error.sv"])


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog exited"):
        run_bench(tmp_path, sources=[CASES / "bist_no_such_file.sv"])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="did not start"):
        run_bench(tmp_path, sources=[CASES / "bist_stops_early.sv"])


def test_script_exits_nonzero_on_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(bist_sim, "SOURCES", (str(CASES / "bist_fatal.sv"),))
    assert bist_sim.main(["bist_sim.py", str(tmp_path)]) != 0


def test_script_needs_a_work_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bist_sim.main(["bist_sim.py"]) != 0


def test_real_bench_passes(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "bist_sim.py")], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0", "view_failures = 0"]


def test_real_bench_runs_in_a_relative_work_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "bist_sim.py"), "build/bist_sim"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build" / "bist_sim" / "bist_tb.vvp").exists()


# INTEGRATOR'S VIEW

def view_copy(tmp_path, old, new):
    text = (ROOT / "views" / "sram16x16.v").read_text()
    assert old in text
    path = tmp_path / "sram16x16.v"
    path.write_text(text.replace(old, new))
    return (str(path), *bist_sim.VIEW_SOURCES[1:])


def test_view_log_figures():
    log = "FAIL view: word 3 reads 0000\nview_failures = 1\nview bench finished\n"
    assert parse_figures(log, bist_sim.VIEW_FIGURES, bist_sim.VIEW_FINISHED) == {"view_failures": 1}


def test_view_log_without_its_figure_fails():
    with pytest.raises(BenchError, match="view_failures"):
        parse_figures("view bench finished\n", bist_sim.VIEW_FIGURES, bist_sim.VIEW_FINISHED)


def test_view_with_its_clock_to_q_passes(tmp_path):
    assert bist_sim.run_view_bench(tmp_path) == {"view_failures": 0}


@pytest.mark.parametrize("old, new", [
    ("(CLK *> Q) = (t_clk_q, t_clk_q);", ""),
    ("specparam t_clk_q      = 0.77:1.67:2.81;", "specparam t_clk_q      = 0.5;"),
])
def test_view_whose_q_changes_at_the_edge_fails(tmp_path, old, new):
    sources = view_copy(tmp_path, old, new)
    figures = run_bench(tmp_path, sources, bist_sim.VIEW_TOP, bist_sim.VIEW_FIGURES,
                        bist_sim.VIEW_FINISHED, flags=("-gspecify",))
    assert figures["view_failures"] == 16


def test_view_that_stores_nothing_fails(tmp_path):
    sources = view_copy(tmp_path, "else             memory[A] = D;", "else             ;")
    figures = run_bench(tmp_path, sources, bist_sim.VIEW_TOP, bist_sim.VIEW_FIGURES,
                        bist_sim.VIEW_FINISHED, flags=("-gspecify",))
    assert figures["view_failures"] > 0
