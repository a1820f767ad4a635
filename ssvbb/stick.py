"""Stick diagrams: device order in each row, diffusion breaks, sleep tracks and body ties."""

import itertools
from dataclasses import dataclass, field

from .circuit import Circuit

BREAK = "|"
WELLS = {"nwell": "pmos", "substrate": "nmos", "pocket": "pmos"}
TRACK_SIDES = {"top": "pmos", "bottom": "nmos"}
RAILS = {"pmos": "VDD", "nmos": "VSS"}


class StickError(ValueError):
    pass


@dataclass(frozen=True)
class Tie:
    net: str
    well: str
    column: int = 0


@dataclass(frozen=True)
class Stick:
    pmos: tuple = ()
    nmos: tuple = ()
    tracks: dict = field(default_factory=dict)
    ties: tuple = ()
    pockets: tuple = ()
    sites: int = 0
    labels: tuple = ()
    # virtual rails, each joined by a Metal1 strap in the contact zone of its side
    straps: dict = field(default_factory=dict)


def rail_nets(stick, row):
    """The rail of a row and the virtual rails strapped beside it."""
    side = {row: side for side, row in TRACK_SIDES.items()}[row]
    return {RAILS[row]} | {net for net, where in stick.straps.items() if where == side}


@dataclass(frozen=True)
class Slot:
    """One place along a row: a device with its left and right diffusion nets, or a break."""

    device: object
    left: str
    right: str


def _orientations(circuit, row, names):
    """Left and right diffusion nets for each device, so that neighbours without a break share one."""
    groups, current = [], []
    for name in names:
        if name == BREAK:
            groups.append(current)
            current = []
        else:
            current.append(circuit.device(name))
    groups.append(current)
    slots = []
    for group in groups:
        found = None
        for flips in itertools.product((False, True), repeat=len(group)):
            ends = [(d.d, d.s) if flip else (d.s, d.d) for d, flip in zip(group, flips)]
            if all(a[1] == b[0] for a, b in zip(ends, ends[1:])):
                found = ends
                break
        if found is None:
            chain = " ".join(d.name for d in group)
            raise StickError(f"{circuit.name}: the {row} devices {chain} share no diffusion in that order; add a break")
        if slots:
            slots.append(Slot(None, "", ""))
        slots += [Slot(d, left, right) for d, (left, right) in zip(group, found)]
    return slots


def rows(circuit, stick):
    """{"pmos": [Slot], "nmos": [Slot]} after checking the stick against the schematic."""
    validate(circuit, stick)
    return {row: _orientations(circuit, row, getattr(stick, row)) if getattr(stick, row) else [] for row in ("pmos", "nmos")}


def validate(circuit: Circuit, stick: Stick):
    nets = set(circuit.nets)
    # a schematic device that the stick leaves out is simply not drawn, so that lvs reports it
    placed = [name for row in ("pmos", "nmos", "pockets") for name in getattr(stick, row) if name != BREAK]
    for row in ("pmos", "nmos"):
        names = getattr(stick, row)
        if names and (names[0] == BREAK or names[-1] == BREAK):
            raise StickError(f"{circuit.name}: the {row} row starts or ends with a break")
        for name in names:
            if name == BREAK:
                continue
            device = circuit.device(name) if name in {d.name for d in circuit.devices} else None
            if device is None:
                raise StickError(f"{circuit.name}: the {row} row names {name}, which is no device of the schematic")
            if device.kind != row:
                raise StickError(f"{circuit.name}: {name} is {device.kind} but stands in the {row} row")
    for name in stick.pockets:
        if name not in {d.name for d in circuit.devices}:
            raise StickError(f"{circuit.name}: the pocket names {name}, which is no device of the schematic")
        if circuit.device(name).kind != "pmos":
            raise StickError(f"{circuit.name}: {name} is {circuit.device(name).kind}, and only a PMOS can stand in a pocket")
    if len(placed) != len(set(placed)):
        raise StickError(f"{circuit.name}: a device stands twice in the stick")
    for net, side in stick.tracks.items():
        if net not in nets:
            raise StickError(f"{circuit.name}: track net {net} is no net of the schematic")
        if side not in TRACK_SIDES:
            raise StickError(f"{circuit.name}: track {net} is on {side!r}, not top or bottom")
        if net not in circuit.ports:
            raise StickError(f"{circuit.name}: track net {net} is no port")
    if len(set(stick.tracks.values())) != len(stick.tracks):
        raise StickError(f"{circuit.name}: two nets on one sleep track")
    for net, side in stick.straps.items():
        if net not in nets:
            raise StickError(f"{circuit.name}: strap net {net} is no net of the schematic")
        if side not in TRACK_SIDES:
            raise StickError(f"{circuit.name}: strap {net} is on {side!r}, not top or bottom")
        if net in circuit.ports or net in stick.tracks:
            raise StickError(f"{circuit.name}: strap net {net} is a port, and only an internal rail is strapped")
    if len(set(stick.straps.values())) != len(stick.straps):
        raise StickError(f"{circuit.name}: two straps on one side")
    wells = {"nwell", "substrate"} | ({"pocket"} if stick.pockets else set())
    pocket_ties = sum(tie.well == "pocket" for tie in stick.ties)
    if stick.pockets and pocket_ties != 1:
        raise StickError(f"{circuit.name}: the pocket needs exactly one tie, and the stick gives {pocket_ties}")
    columns = max(len(stick.pmos), len(stick.nmos), 1)
    for tie in stick.ties:
        if tie.net not in nets:
            raise StickError(f"{circuit.name}: a tie names {tie.net}, which is no net of the schematic")
        if tie.well not in wells:
            raise StickError(f"{circuit.name}: the tie of {tie.net} is on {tie.well!r}, which is no well of this cell")
        if not 0 <= tie.column <= columns:
            raise StickError(f"{circuit.name}: the tie of {tie.net} stands at column {tie.column}, outside the cell")
    for net in stick.labels:
        if net not in nets:
            raise StickError(f"{circuit.name}: label {net} is no net of the schematic")
    if stick.sites < 0:
        raise StickError(f"{circuit.name}: negative width in sites")
