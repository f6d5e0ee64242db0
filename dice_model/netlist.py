"""The cell's devices, classified by how they are wired rather than by name."""
import re
from dataclasses import dataclass

from cellnet import NetlistError, parse_mos, piece_of

STORAGE = ("x0", "x1", "x2", "x3")
ROLES = ("pull_up", "pull_down", "access")
BITLINES = ("BL", "BLB")
BITLINE_NODES = {"BL": 4, "BLB": 5}  # unknowns after the four storage nodes when the bitlines are held
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a SPICE number: {text}")
    value, suffix = match.groups()
    return float(value) * SUFFIX.get((suffix or "").lower(), 1.0)


def storage_index(net):
    return next((index for index, node in enumerate(STORAGE) if piece_of(net, node)), None)


def on(net, rail):
    return piece_of(net, rail)


@dataclass
class CellDevice:
    name: str
    role: str
    node: int  # storage node on its channel
    gate: int  # storage node on its gate, or None for WL
    rail: str  # VDDA, VSS, BL or BLB at the channel's other end
    width: float  # um
    length: float  # um
    line: str  # the netlist line as written
    rail_position: int  # 0 or 2: where the rail sits among drain and source

    @property
    def pmos(self):
        return self.role in ("pull_up", "precharge")


def classify(line):
    mos = parse_mos(line)
    if mos is None:
        return None
    drain, gate, source, _ = mos.nodes
    pmos = "pmos" in mos.model.lower()
    rails = ("VDDA",) if pmos else ("VSS", *BITLINES)
    for rail in rails:
        for position, (near, far) in ((0, (drain, source)), (2, (source, drain))):
            if on(near, rail) and storage_index(far) is not None:
                role = "pull_up" if pmos else "pull_down" if rail == "VSS" else "access"
                gate_node = storage_index(gate)
                if role == "access" and not on(gate, "WL"):
                    raise NetlistError(f"access device {mos.name} has its gate on {gate}, not WL")
                if role != "access" and gate_node is None:
                    raise NetlistError(f"{mos.name} has its gate on {gate}, not a storage node")
                return CellDevice(mos.name, role, storage_index(far), gate_node, rail,
                                  device_size(line, "w"), device_size(line, "l"), line, position)
    raise NetlistError(f"{mos.name} joins {drain} and {source}, which fits no role in a DICE cell")


def device_size(line, key):
    for word in line.split():
        name, _, value = word.partition("=")
        if value and name.lower() == key:
            return spice_number(value) * 1e6
    raise NetlistError(f"no {key} on {line.split()[0]}")


def cell_devices(subckt):
    """The twelve devices of a DICE cell, checked against its topology: on every storage node
    one pull-up, one pull-down and one access device, and its own gates on one PMOS and one NMOS."""
    devices = [device for device in map(classify, subckt.body) if device]
    for index, node in enumerate(STORAGE):
        for role in ROLES:
            count = sum(device.node == index and device.role == role for device in devices)
            if count != 1:
                raise NetlistError(f"node {node} of {subckt.name} has {count} {role.replace('_', '-')} devices")
        gated = sorted(device.pmos for device in devices if device.gate == index)
        if gated != [False, True]:
            raise NetlistError(f"node {node} of {subckt.name} drives {len(gated)} gates, not one NMOS and one PMOS")
    bitlines = {device.rail for device in devices if device.role == "access"}
    if bitlines != set(BITLINES):
        raise NetlistError(f"access devices of {subckt.name} reach {sorted(bitlines)}, not BL and BLB")
    return devices


def representative(devices, role):
    return next(device for device in devices if device.role == role)


def precharge_devices(subckt):
    """The precharge's PMOS as devices of the read: each pull-up from VDDA into a bitline, and
    the equaliser from BLB into BL, every gate on PCHB."""
    devices = []
    for line in subckt.body:
        mos = parse_mos(line)
        if mos is None:
            continue
        drain, gate, source, _ = mos.nodes
        if "pmos" not in mos.model.lower() or not on(gate, "PCHB"):
            raise NetlistError(f"{mos.name} of {subckt.name} is not a PMOS on PCHB")
        lines = [name for net in (drain, source) for name in BITLINES if on(net, name)]
        supplied = on(drain, "VDDA") or on(source, "VDDA")
        if sorted(lines) == ["BL", "BLB"]:
            node, rail = "BL", "BLB"
        elif len(lines) == 1 and supplied:
            node, rail = lines[0], "VDDA"
        else:
            raise NetlistError(f"{mos.name} joins {drain} and {source}, which is no precharge device")
        position = 0 if on(drain, rail) else 2
        devices.append(CellDevice(mos.name, "precharge", BITLINE_NODES[node], None, rail,
                                  device_size(line, "w"), device_size(line, "l"), line, position))
    pulls = sorted(device.node for device in devices if device.rail == "VDDA")
    if pulls != [4, 5] or len(devices) != 3:
        raise NetlistError(f"{subckt.name} is not one pull-up on each bitline and one equaliser")
    return devices
