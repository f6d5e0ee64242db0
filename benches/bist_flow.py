import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "mbist"
PLATFORM = "ihp-sg13g2"

# Liberty file and RC scale of each timing corner. The kit has one set of extraction
# rules, so its RC is scaled by 1.1 at slow and 0.9 at fast, as the kit's cap corners are.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.1),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.9),
}

SLACK_LINE = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*")
DRC_LINES = (
    re.compile(r"violation type: .+"),
    re.compile(r"\tsrcs: .*"),
    re.compile(r"\tbbox = \(.+\) - \(.+\) on Layer \S+"),
)


class FlowError(Exception):
    pass


# REPORT PARSING

def path_slacks(text):
    """Slack of every path in an OpenSTA report_checks report, in ns."""
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK_LINE.fullmatch(line)
        if not match:
            raise FlowError(f"unparsed slack line: {line.strip()}")
        value = float(match[1])
        violated = match[2] == "VIOLATED"
        if match[1].startswith("-") != violated:
            raise FlowError(f"slack and verdict disagree: {line.strip()}")
        if violated and value == 0:
            # A miss that rounds to zero stays below zero by one printed step.
            value = -10.0 ** -len(match[1].split(".")[1])
        slacks.append(value)
    starts = text.count("Startpoint:")
    if starts != len(slacks):
        raise FlowError(f"{starts} paths but {len(slacks)} slack lines")
    if not slacks:
        raise FlowError("no timed path in the report")
    return slacks


def worst_slack(text):
    return min(path_slacks(text))


def time_unit(text):
    match = re.search(r"^\s*time (\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise FlowError("no time unit in the timing log")
    return match[1]


def drc_markers(text):
    """Markers in a detailed-route DRC report."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if not any(pattern.fullmatch(line) for pattern in DRC_LINES):
            raise FlowError(f"unparsed DRC report line: {line.strip()}")
        if line.startswith("violation type:"):
            count += 1
    return count


def route_violations(report_text, metrics):
    markers = drc_markers(report_text)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{key} missing from the route metrics")
    if metrics[key] != markers:
        raise FlowError(f"route metrics give {metrics[key]} violations, the DRC report {markers}")
    return markers


# FLOW AND TIMING RUNS

def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}:\n" + "\n".join(tail))


def signoff_sdc(command="signoff"):
    """sdc.tcl of the installed signoff, beside its bin folder, where the SDC's port budgets come from."""
    found = shutil.which(command)
    if not found:
        raise FlowError(f"{command} is not on PATH")
    script = Path(found).resolve().parent.parent / "sdc.tcl"
    if not script.is_file():
        raise FlowError(f"no sdc.tcl beside {Path(found).resolve()}")
    return script


def run_flow(flow_home, work):
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={orfs}",
        "NUM_CORES=2",
        "finish",
    ]
    run(command, work / "flow.log")
    return orfs


def time_corner(corner, flow_home, orfs, work):
    liberty, scale = CORNERS[corner]
    platform = flow_home / "platforms" / PLATFORM
    folder = work / f"timing_{corner}"
    folder.mkdir(exist_ok=True)
    env = dict(os.environ)
    env.update({
        "BIST_LIBERTY": str(platform / "lib" / liberty),
        "BIST_ODB": str(orfs / "results" / PLATFORM / DESIGN / "base" / "6_final.odb"),
        "BIST_RCX_RULES": str(platform / "rcx_patterns.rules"),
        "BIST_RC_SCALE": str(scale),
        "BIST_SPEF": str(folder / f"{DESIGN}.spef"),
        "BIST_SDC_FILE": str(FLOW / "constraint.sdc"),
        "BIST_REPORT_DIR": str(folder),
    })
    if not Path(env["BIST_ODB"]).is_file():
        raise FlowError(f"missing {env['BIST_ODB']}")
    log = folder / "openroad.log"
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "time_corner.tcl")], log, env)
    if time_unit(log.read_text()) != "1ns":
        raise FlowError(f"the {corner} timing run is not in ns")
    setup = worst_slack(read(folder / "setup.rpt"))
    hold = worst_slack(read(folder / "hold.rpt"))
    return setup, hold


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at an OpenROAD flow")
    flow_home = Path(flow_home)
    os.environ["SIGNOFF_SDC_TCL"] = str(signoff_sdc())
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist_flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    orfs = run_flow(flow_home, work)
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"
    reports = orfs / "reports" / PLATFORM / DESIGN / "base"
    violations = route_violations(read(reports / "5_route_drc.rpt"),
                                  json.loads(read(logs / "5_2_route.json")))
    final = json.loads(read(logs / "6_report.json"))
    print(f"{DESIGN}: {final.get('finish__design__instance__count__stdcell')} cells, "
          f"{final.get('finish__design__instance__area__stdcell')} um2", file=sys.stderr)

    figures = {"route_violations": violations}
    for corner in CORNERS:
        setup, hold = time_corner(corner, flow_home, orfs, work)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"bist_flow: {error}", file=sys.stderr)
        sys.exit(1)
