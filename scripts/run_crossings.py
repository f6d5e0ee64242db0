#!/usr/bin/env python3
import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/sram16x16.toml"
CORES = 2

# Crossing: the corner whose process and supply it keeps, and the temperature it moves to
CROSSINGS = {
    "ss_1p08V_105C": ("ss_1p08V_m40C", 105),
    "sf_1p08V_105C": ("sf_1p08V_m40C", 105),
    "ff_1p32V_m40C": ("ff_1p32V_105C", -40),
    "fs_1p32V_m40C": ("fs_1p32V_105C", -40),
}

# Bench: its own settings beside the temperature, and the figures that go into the summary.
# --samples 0 leaves read_margin's row out, and its 1.08 V with it, so the supply is given again.
# hold_strike's row keeps its 200 fC beside --at, and it is named here too so that each log states it.
BENCHES = {
    "timer": {"figures": ["sae_write_max_v", "wden_read_max_v", "clk_to_wlen_ns", "window_ns"]},
    "row_decoder": {"figures": ["wrong_lines"]},
    "core_timing": {"flags": ["--samples", "0"],
                    "figures": ["access_ns", "write_ns", "window_ns", "bitline_split_mv", "window_over_write"]},
    "hold_strike": {"at": ["strike_fc=200"], "figures": ["upsets", "node_failures", "read_errors"]},
    "read_margin": {"flags": ["--samples", "0"], "at": ["vdd=1.08"],
                    "figures": ["margin_mv", "margin_zero_mv", "margin_one_mv"]},
    "read_strike": {"figures": ["qcrit_fc"]},
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def command(bench, corner, temp, out, schematic=False):
    """signoff sim of one bench at one crossing; a comma in --at would sweep, so each setting gets its own."""
    arguments = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for setting in [f"temp={temp}"] + BENCHES[bench].get("at", []):
        arguments += ["--at", setting]
    arguments += BENCHES[bench].get("flags", [])
    if schematic:
        arguments.append("--schematic")
    return arguments + ["-j", str(CORES), "--out", str(out)]


def printed_figures(out, bench):
    """Every name = number line that the bench printed: run.log of a deck, command.log of a command."""
    found = {}
    logs = (out / "spec" / bench).glob("*/*.log")
    for log in sorted(log for log in logs if log.name in ("run.log", "command.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = match.group(2)
    return found


def sim_figures(arguments, out, bench):
    """Run one signoff sim into the folder out, keep its output as out.log beside it, and
    return its exit code with the figures its runs printed."""
    result = subprocess.run(arguments, capture_output=True, text=True)
    out = Path(out)
    (out.parent / f"{out.name}.log").write_text(" ".join(arguments) + "\n\n" + result.stdout + result.stderr)
    return result.returncode, printed_figures(out, bench)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(bench, crossing, folder, schematic):
    corner, temp = CROSSINGS[crossing]
    out = folder / f"{bench}_{crossing}"
    arguments = command(bench, corner, temp, out, schematic)
    start = child_cpu()
    result = subprocess.run(arguments, capture_output=True, text=True)
    cpu = child_cpu() - start
    figures = printed_figures(out, bench)
    rows = [line for line in result.stdout.splitlines() if line.startswith("row ")]

    with open(folder / f"{bench}_{crossing}.log", "w") as log:
        log.write(" ".join(arguments) + "\n\n" + result.stdout + result.stderr)
        log.write(f"\nexit {result.returncode}, {cpu:.1f} CPU seconds\n\nFIGURES\n")
        log.writelines(f"{name} = {value}\n" for name, value in figures.items())

    status = "ran" if result.returncode == 0 else f"FAILED with exit {result.returncode}"
    lines = [f"  {bench}: {status}, {cpu:.0f} CPU s"]
    chosen = [f"{name} = {figures.get(name, 'missing')}" for name in BENCHES[bench]["figures"]]
    lines.append("    " + ", ".join(chosen))
    lines += [f"    {row}" for row in rows]
    if result.returncode:
        lines += [f"    {line}" for line in result.stderr.strip().splitlines()[-3:]]
    return lines, cpu, result.returncode


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="only these benches")
    parser.add_argument("--schematic", action="store_true", help="schematics even where there is a layout")
    args = parser.parse_args(argv)
    args.folder.mkdir(parents=True, exist_ok=True)

    view = "schematic" if args.schematic else "extracted where drawn, else schematic"
    summary = [f"Crossings of the supply and temperature ranges, {view}, nominal devices",
               f"Command: python3 {' '.join(['scripts/run_crossings.py', *argv])}", ""]
    total = 0.0
    failed = 0
    for crossing, (corner, temp) in CROSSINGS.items():
        summary.append(f"{crossing}  ({corner} at {temp} C)")
        for bench in args.bench or BENCHES:
            lines, cpu, code = run(bench, crossing, args.folder, args.schematic)
            print("\n".join([f"{crossing}"] + lines), flush=True)
            summary += lines
            total += cpu
            failed += code != 0
        summary.append("")
    summary.append(f"{total / 60:.1f} CPU minutes in all, {failed} runs failed")
    (args.folder / "summary.txt").write_text("\n".join(summary) + "\n")
    print(summary[-1])
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
