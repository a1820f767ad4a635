"""Cell schematics as plain Python: transistors on named nets."""

import re
from dataclasses import dataclass, field

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


class CircuitError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float = 0.13

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def nets(self):
        return (self.d, self.g, self.s, self.b)


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    devices: tuple = field(default_factory=tuple)
    directions: dict = field(default_factory=dict)

    def __post_init__(self):
        object.__setattr__(self, "ports", tuple(self.ports))
        object.__setattr__(self, "devices", tuple(self.devices))
        check(self)

    @property
    def nets(self):
        return sorted({net for device in self.devices for net in device.nets} | set(self.ports))

    def device(self, name):
        for one in self.devices:
            if one.name == name:
                return one
        raise CircuitError(f"{self.name} has no device {name}")


def check(circuit):
    if not NAME.match(circuit.name):
        raise CircuitError(f"bad cell name {circuit.name!r}")
    if len(set(circuit.ports)) != len(circuit.ports):
        raise CircuitError(f"{circuit.name}: a port is listed twice")
    for port in circuit.ports:
        if not NAME.match(port):
            raise CircuitError(f"{circuit.name}: bad port name {port!r}")
    names = [device.name for device in circuit.devices]
    if len(set(names)) != len(names):
        raise CircuitError(f"{circuit.name}: a device name is used twice")
    for device in circuit.devices:
        if device.kind not in MODELS:
            raise CircuitError(f"{circuit.name}: {device.name} is {device.kind!r}, not nmos or pmos")
        if not NAME.match(device.name) or not all(NAME.match(net) for net in device.nets):
            raise CircuitError(f"{circuit.name}: {device.name} has a bad net name")
        if not 0.15 <= device.w <= 100 or round(device.w * 1000) % 5:
            raise CircuitError(f"{circuit.name}: {device.name} width {device.w} um is off the kit's range or 5 nm grid")
        if not 0.13 <= device.l <= 10 or round(device.l * 1000) % 5:
            raise CircuitError(f"{circuit.name}: {device.name} length {device.l} um is off the kit's range or 5 nm grid")
    for port in set(circuit.directions) - set(circuit.ports):
        raise CircuitError(f"{circuit.name}: direction given for {port}, which is no port")


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def device_line(device):
    return (f"X{device.name} {device.d} {device.g} {device.s} {device.b} {device.model} "
            f"w={um(device.w)} l={um(device.l)} ng=1 m=1")


def spice(circuit, generator):
    """The netlist text of one cell. generator names what wrote it, for the first line."""
    lines = [f"* {circuit.name}, written by {generator}; do not edit",
             f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    lines += [device_line(device) for device in circuit.devices]
    lines += [f".ends {circuit.name}", ""]
    return "\n".join(lines)
