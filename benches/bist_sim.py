#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (
    "benches/bist/sram16x16_model.sv",
    "benches/bist/bist_case.sv",
    "benches/bist/bist_tb.sv",
    "rtl/mbist.sv",  # last, so that it takes the benches' timescale
)
TOP = "bist_tb"
FIGURES = ("failures", "unknown_outputs")
FINISHED = "bist bench finished"

# The controller against the integrator's view, with its specify block's delays
VIEW_SOURCES = (
    "views/sram16x16.v",
    "benches/bist/view_tb.sv",
    "rtl/mbist.sv",
)
VIEW_TOP = "view_tb"
VIEW_FIGURES = ("view_failures",)
VIEW_FINISHED = "view bench finished"

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def parse_figures(text, names=FIGURES, finish_line=FINISHED):
    """Read the bench's figures from its log. The finish line must follow them, so a run
    that stopped early never reads as a pass."""
    figures = {}
    finished = False
    for line in text.splitlines():
        if line.strip() == finish_line:
            finished = True
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if finished:
            raise BenchError(f"{name} printed after the finish line")
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"[0-9]+", value):
            raise BenchError(f"{name} has the value {value!r}, not a count")
        figures[name] = int(value)

    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("no line for " + ", ".join(missing))
    if not finished:
        raise BenchError("the bench did not reach its finish line")
    return figures


def run_tool(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def run_bench(work, sources=None, top=TOP, names=FIGURES, finish_line=FINISHED, flags=()):
    sources = SOURCES if sources is None else sources
    # The tools run inside the work folder, so a relative one must be made absolute first.
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    paths = [str(ROOT / source) for source in sources]
    run_tool(["iverilog", "-g2012", *flags, "-s", top, "-o", str(image), *paths],
             work / f"{top}_iverilog.log", work)
    output = run_tool(["vvp", "-n", str(image)], work / f"{top}_vvp.log", work)
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    return parse_figures(output, names, finish_line)


def run_view_bench(work):
    # Icarus applies the specify block's path delays but not its timing checks.
    return run_bench(work, VIEW_SOURCES, VIEW_TOP, VIEW_FIGURES, VIEW_FINISHED, flags=("-gspecify",))


def main(argv):
    work = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not work:
        print("bist_sim: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = run_bench(work)
        figures.update(run_view_bench(work))
    except BenchError as error:
        print(f"bist_sim: {error}", file=sys.stderr)
        return 1
    for name in FIGURES + VIEW_FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
