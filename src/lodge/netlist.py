"""Small SPICE netlist reader: the devices of a subcircuit, for stress checks, datasheets and LVS."""
from dataclasses import dataclass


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
