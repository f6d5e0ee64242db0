import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS_MODEL = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NGSPICE_ERROR = re.compile(r"error|timestep too small|singular matrix|aborted", re.IGNORECASE)


class NetlistError(Exception):
    pass


class SimulationError(Exception):
    pass


# NETLIST PARSING

def strip_comment(line):
    line = line.split(";", 1)[0]
    return re.split(r"(?:^|\s)\$\s", line, maxsplit=1)[0].rstrip()


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = strip_comment(raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@dataclass
class Subckt:
    name: str
    ports: list
    head: str  # the .subckt line as written
    body: list

    def text(self):
        return "\n".join([self.head, *self.body, f".ends {self.name}"]) + "\n"


def find_subckt(text, name):
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() != ".subckt" or len(words) < 2 or words[1].lower() != name.lower():
            continue
        ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
        body = []
        for inner in lines[index + 1:]:
            keyword = inner.split()[0].lower()
            if keyword == ".subckt":
                raise NetlistError(f"nested subcircuit inside {name}")
            if keyword == ".ends":
                return Subckt(words[1], ports, line, body)
            body.append(inner)
        raise NetlistError(f"subcircuit {name} has no .ends")
    raise NetlistError(f"no subcircuit {name} in the netlist")


@dataclass
class Mos:
    name: str
    nodes: list  # drain gate source bulk
    model: str
    gate_index: int  # position of the gate among the line's words


def parse_mos(line):
    words = line.split()
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word)
    kind = words[0][0].lower()
    if kind == "x" and len(positional) == 5 and MOS_MODEL.match(positional[-1]):
        return Mos(words[0], positional[:4], positional[-1], 2)
    if kind == "m" and len(positional) >= 5:
        return Mos(words[0], positional[:4], positional[4], 2)
    return None


def piece_of(net, node):
    """True when net is node itself or one of its resistor-split pieces (node__N)."""
    net, node = net.lower(), node.lower()
    return net == node or net.startswith(node + "__")


# STORED STATE  x0 holds the bit

def rails(stored):
    return {"x0": stored, "x1": 1 - stored, "x2": stored, "x3": 1 - stored}


def initial_state(stored, instance="xcell"):
    return " ".join(f"v({instance}.{node})={'{vdd}' if high else '0'}" for node, high in rails(stored).items())


# GATE SPLITTING

def split_gates(cell, nodes, value, name):
    """Copy of cell in which every MOS gate on one of nodes moves to a new net
    PIECE_gate, with a source Vnoise_PIECE PIECE_gate PIECE value in series."""
    nets = {word.lower() for line in cell.body for word in line.split()[1:] if "=" not in word}
    moved = {}
    kinds = {node: set() for node in nodes}
    body = []
    for line in cell.body:
        mos = parse_mos(line)
        owner = mos and next((node for node in nodes if piece_of(mos.nodes[1], node)), None)
        if owner:
            piece = mos.nodes[1]
            gate_net = moved.setdefault(piece, f"{piece}_gate")
            if gate_net.lower() in nets:
                raise NetlistError(f"net {gate_net} already exists in {cell.name}")
            words = line.split()
            words[mos.gate_index] = gate_net
            line = " ".join(words)
            kinds[owner].add("p" if "pmos" in mos.model.lower() else "n")
        body.append(line)

    for node in nodes:
        if kinds[node] != {"n", "p"}:
            raise NetlistError(f"node {node} of {cell.name} drives no {'NMOS and PMOS' if not kinds[node] else 'complementary'} gates")

    sources = [f"Vnoise_{piece} {gate_net} {piece} {value}" for piece, gate_net in moved.items()]
    head = " ".join([".subckt", name, *cell.head.split()[2:]])
    return Subckt(name, cell.ports, head, body + sources)


# SEARCH

def bisect(fails, low, high, steps):
    """Largest tested value that passes, given fails(high) and not fails(low)."""
    for _ in range(steps):
        middle = (low + high) / 2
        if fails(middle):
            high = middle
        else:
            low = middle
    return low


def worst(values):
    values = list(values)
    if not values:
        raise ValueError("no values to compare")
    return min(values)


# SIMULATION

def kit_path(*parts):
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2", *parts)  # KeyError when the kit is not set up


def stdcell_library():
    return kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def library_cell(name):
    """A cell from $SIGNOFF_NETLIST when signoff supplied it, else the project's schematic."""
    try:
        return find_subckt(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), name)
    except NetlistError:
        return find_subckt((ROOT / "netlist" / f"{name}.spice").read_text(), name)


def prepare_folder(folder):
    folder = Path(folder)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        kit_init = kit_path("libs.tech", "ngspice", ".spiceinit").read_text()
        spiceinit.write_text(kit_init + "\nset num_threads=1\n")
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def run_ngspice(deck, folder, stem, names):
    """Run one deck in batch mode on one thread and return the named measures."""
    environment = prepare_folder(folder)
    path = Path(folder) / f"{stem}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{stem}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{stem}: ngspice exited with {result.returncode}")
    return parse_measures(log, stem, names)


def parse_measures(log, stem, names):
    for line in log.splitlines():
        if NGSPICE_ERROR.search(line):
            raise SimulationError(f"{stem}: {line.strip()}")
    printed = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match:
            printed[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in printed:
            raise SimulationError(f"{stem}: no measure {name}")
        try:
            values[name] = float(printed[name])
        except ValueError:
            raise SimulationError(f"{stem}: measure {name} gave {printed[name]}") from None
    return values


class NgspiceSession:
    """One circuit loaded once in pipe mode, so that a search reruns it with altered
    sources and keeps the mismatch drawn when the deck was parsed."""

    def __init__(self, deck, folder, stem):
        environment = prepare_folder(folder)
        self.stem = stem
        self.log = open(Path(folder) / f"{stem}.log", "w")
        (Path(folder) / f"{stem}.sp").write_text(deck)
        self.process = subprocess.Popen(["ngspice", "-p", f"{stem}.sp"], cwd=folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.command("set num_threads=1")

    def command(self, text):
        self.count += 1
        marker = f"end_of_command_{self.count}"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"{self.stem}: ngspice stopped")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        for line in lines:
            if NGSPICE_ERROR.search(line):
                raise SimulationError(f"{self.stem}: {line.strip()}")
        return "".join(lines)

    def measure(self, text, names):
        return parse_measures(self.command(text), self.stem, names)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            try:
                self.process.wait(timeout=10)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *details):
        self.close()


# ENTRY

def run_bench(name, main):
    """Run a command bench, exiting non-zero with one line when it can't finish."""
    try:
        main()
    except (NetlistError, SimulationError, KeyError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
