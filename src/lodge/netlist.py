"""Small SPICE netlist reader: the devices of a subcircuit, for stress checks, datasheets and LVS."""
import re
from dataclasses import dataclass

# Magic's extresist names a net's device terminals and inner points net.tN and net.nN (lodge.layout.pex)
_EXTRACTED_SUFFIX = re.compile(r"\.[tn]\d+$")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    pins: tuple  # d g s b for FETs, top bottom for capacitors
    params: dict


def _joined_lines(text: str):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_devices(text: str, name: str) -> tuple[list[str], list[Device]]:
    """(ports, devices) of `.subckt name`; devices are the X instances of kit models inside it."""
    ports, devices, inside = [], [], False
    for line in _joined_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
            continue
        if inside and head == ".ends":
            return ports, devices
        if inside and head.startswith("x"):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            devices.append(Device(words[0], plain[-1], tuple(plain[:-1]), params))
    raise ValueError(f"subckt {name} not found or not closed")


def is_fet(device: Device) -> bool:
    return "fet" in device.model


def instance_node(node: str, ports: list[str], instance: str, port_map: dict) -> str:
    """Name ngspice gives a subcircuit node seen from the top level: a port maps to the net it is tied to,
    an internal node becomes instance.node."""
    if node in ports:
        return port_map[node]
    return f"{instance}.{node}"


def net_of(node: str) -> str:
    """The net a node belongs to: an extracted terminal or inner point (net.tN, net.nN) is on net; a
    schematic node is its own net."""
    return _EXTRACTED_SUFFIX.sub("", node)


def probe_nodes(text: str, name: str, instance: str = "x1", skip: tuple = ()) -> list[str]:
    """Every port of `.subckt name` (but `skip`) and every inner node a device of it touches, as the top level
    names them: what a bench writes so that each device terminal can be read."""
    ports, devices = subckt_devices(text, name)
    inner = sorted({n for dev in devices for n in dev.pins if n not in ports})
    return [p for p in ports if p not in skip] + [f"{instance}.{n}" for n in inner]


def _fet_key(dev: Device) -> tuple:
    d, g, s, b = (net_of(n) for n in dev.pins)
    return dev.model, g, b, frozenset((d, s))


def schematic_names(devices: list[Device], schematic: list[Device]) -> dict:
    """{FET name: the schematic FET it is}: an extracted FET is the one schematic FET of the same model on the
    same nets (source and drain either way round), so that the fingers of one device report as that device; a
    FET of the schematic itself, or one that matches no single schematic FET, is its own."""
    by_key = {}
    for dev in filter(is_fet, schematic):
        by_key.setdefault(_fet_key(dev), []).append(dev.name)
    names = {}
    for dev in filter(is_fet, devices):
        match = by_key.get(_fet_key(dev), [])
        names[dev.name] = match[0] if len(match) == 1 else dev.name
    return names


def device_label(name: str, schematic_name: str) -> str:
    """How a report names a device: the schematic's name, the extracted instance after it ("MBI (X17)")."""
    return name if name == schematic_name else f"{schematic_name} ({name})"
