"""Sleepy-stack and power-gated gates as device rows, for cells built from several stages.

In a sleepy stack every network is split into a rail-side and an output-side half, and one
sleep device bypasses the rail-side half. Series networks copy the whole series chain into
each half. Stack nodes are named STAGE_xp and STAGE_xn so that benches can probe them, and
series nodes inside a half STAGE_p1, STAGE_p2, STAGE_n1 and STAGE_n2.

A gated stage is plain static CMOS between the virtual rails VVDD and VVSS, which one sleep
header and one sleep footer share among all gated stages of a cell.
"""

from dataclasses import dataclass

from .circuit import Mos
from .stick import BREAK


# Each stage leaves the PMOS row with y at its left end and the NMOS row with y at its right end.
# y is then no straight Metal1 line across the channel, and a net that passes the stage changes
# track in poly at the sleep devices, whose gates leave the channel free.
@dataclass(frozen=True)
class Stage:
    name: str
    output: str
    devices: tuple
    pmos: tuple
    nmos: tuple


def _names(stage, devices):
    return tuple(f"{stage}_{name}" for name in devices)


def inverter(stage, a, y, wn, wp):
    xp, xn = f"{stage}_xp", f"{stage}_xn"
    devices = (
        Mos(f"{stage}_MP1", "pmos", d=xp, g=a, s="VDD", b="VDD", w=wp),
        Mos(f"{stage}_MPS", "pmos", d=xp, g="S", s="VDD", b="VDD", w=wp),
        Mos(f"{stage}_MP2", "pmos", d=y, g=a, s=xp, b="VDD", w=wp),
        Mos(f"{stage}_MN2", "nmos", d=y, g=a, s=xn, b="VSS", w=wn),
        Mos(f"{stage}_MNS", "nmos", d=xn, g="SB", s="VSS", b="VSS", w=wn),
        Mos(f"{stage}_MN1", "nmos", d=xn, g=a, s="VSS", b="VSS", w=wn),
    )
    return Stage(stage, y, devices, _names(stage, ("MP2", "MPS", "MP1")), _names(stage, ("MN1", "MNS", "MN2")))


def nand2(stage, a, b, y, wn, wp):
    """y = !(a & b); a is the input nearer the output in each pull-down half."""
    xp, xn = f"{stage}_xp", f"{stage}_xn"
    n1, n2 = f"{stage}_n1", f"{stage}_n2"
    devices = (
        Mos(f"{stage}_MP1A", "pmos", d=xp, g=a, s="VDD", b="VDD", w=wp),
        Mos(f"{stage}_MP1B", "pmos", d=xp, g=b, s="VDD", b="VDD", w=wp),
        Mos(f"{stage}_MPS", "pmos", d=xp, g="S", s="VDD", b="VDD", w=wp),
        Mos(f"{stage}_MP2A", "pmos", d=y, g=a, s=xp, b="VDD", w=wp),
        Mos(f"{stage}_MP2B", "pmos", d=y, g=b, s=xp, b="VDD", w=wp),
        Mos(f"{stage}_MN2A", "nmos", d=y, g=a, s=n2, b="VSS", w=wn),
        Mos(f"{stage}_MN2B", "nmos", d=n2, g=b, s=xn, b="VSS", w=wn),
        Mos(f"{stage}_MNS", "nmos", d=xn, g="SB", s="VSS", b="VSS", w=wn),
        Mos(f"{stage}_MN1A", "nmos", d=xn, g=a, s=n1, b="VSS", w=wn),
        Mos(f"{stage}_MN1B", "nmos", d=n1, g=b, s="VSS", b="VSS", w=wn),
    )
    # MP2B stands apart because every unbroken PMOS order traps y between xp columns
    return Stage(stage, y, devices,
                 _names(stage, ("MP2A", "MP1B", "MP1A", "MPS")) + (BREAK, f"{stage}_MP2B"),
                 _names(stage, ("MN1A", "MN1B", "MNS", "MN2B", "MN2A")))


def clocked_inverter(stage, a, y, clock_n, clock_p, wn, wp):
    """y = !a while clock_n is high and clock_p low, held otherwise; the clock devices sit next to y."""
    xp, xn = f"{stage}_xp", f"{stage}_xn"
    p1, p2, n1, n2 = (f"{stage}_{node}" for node in ("p1", "p2", "n1", "n2"))
    devices = (
        Mos(f"{stage}_MP1A", "pmos", d=p1, g=a, s="VDD", b="VDD", w=wp),
        Mos(f"{stage}_MP1C", "pmos", d=xp, g=clock_p, s=p1, b="VDD", w=wp),
        Mos(f"{stage}_MPS", "pmos", d=xp, g="S", s="VDD", b="VDD", w=wp),
        Mos(f"{stage}_MP2A", "pmos", d=p2, g=a, s=xp, b="VDD", w=wp),
        Mos(f"{stage}_MP2C", "pmos", d=y, g=clock_p, s=p2, b="VDD", w=wp),
        Mos(f"{stage}_MN2C", "nmos", d=y, g=clock_n, s=n2, b="VSS", w=wn),
        Mos(f"{stage}_MN2A", "nmos", d=n2, g=a, s=xn, b="VSS", w=wn),
        Mos(f"{stage}_MNS", "nmos", d=xn, g="SB", s="VSS", b="VSS", w=wn),
        Mos(f"{stage}_MN1A", "nmos", d=n1, g=a, s="VSS", b="VSS", w=wn),
        Mos(f"{stage}_MN1C", "nmos", d=xn, g=clock_n, s=n1, b="VSS", w=wn),
    )
    return Stage(stage, y, devices,
                 _names(stage, ("MP2C", "MP2A", "MPS", "MP1A", "MP1C")),
                 _names(stage, ("MN1C", "MN1A", "MNS", "MN2A", "MN2C")))


VIRTUAL_VDD, VIRTUAL_VSS = "VVDD", "VVSS"


def gated_inverter(stage, a, y, wn, wp):
    devices = (
        Mos(f"{stage}_MP", "pmos", d=y, g=a, s=VIRTUAL_VDD, b="VDD", w=wp),
        Mos(f"{stage}_MN", "nmos", d=y, g=a, s=VIRTUAL_VSS, b="VSS", w=wn),
    )
    return Stage(stage, y, devices, _names(stage, ("MP",)), _names(stage, ("MN",)))


def gated_clocked_inverter(stage, a, y, clock_n, clock_p, wn, wp):
    """y = !a while clock_n is high and clock_p low, held otherwise; the clock devices sit next to y."""
    p1, n1 = f"{stage}_p1", f"{stage}_n1"
    devices = (
        Mos(f"{stage}_MPA", "pmos", d=p1, g=a, s=VIRTUAL_VDD, b="VDD", w=wp),
        Mos(f"{stage}_MPC", "pmos", d=y, g=clock_p, s=p1, b="VDD", w=wp),
        Mos(f"{stage}_MNC", "nmos", d=y, g=clock_n, s=n1, b="VSS", w=wn),
        Mos(f"{stage}_MNA", "nmos", d=n1, g=a, s=VIRTUAL_VSS, b="VSS", w=wn),
    )
    return Stage(stage, y, devices, _names(stage, ("MPC", "MPA")), _names(stage, ("MNA", "MNC")))


def gated_nand2(stage, a, b, y, wn, wp):
    """y = !(a & b); a is the input nearer the output in the pull-down."""
    n1 = f"{stage}_n1"
    devices = (
        Mos(f"{stage}_MPA", "pmos", d=y, g=a, s=VIRTUAL_VDD, b="VDD", w=wp),
        Mos(f"{stage}_MPB", "pmos", d=y, g=b, s=VIRTUAL_VDD, b="VDD", w=wp),
        Mos(f"{stage}_MNA", "nmos", d=y, g=a, s=n1, b="VSS", w=wn),
        Mos(f"{stage}_MNB", "nmos", d=n1, g=b, s=VIRTUAL_VSS, b="VSS", w=wn),
    )
    return Stage(stage, y, devices, _names(stage, ("MPA", "MPB")), _names(stage, ("MNB", "MNA")))


def power_gate(stage, stages, header_gate, footer_gate, wn, wp, pmos, nmos):
    """Gated stages with their shared sleep header and footer, as one group of the rows.

    pmos and nmos give the device order of the whole group, by name and with breaks, because
    the stages share their virtual-rail diffusion across stage boundaries."""
    devices = sum((gated.devices for gated in stages), ()) + (
        Mos(f"{stage}_MPH", "pmos", d=VIRTUAL_VDD, g=header_gate, s="VDD", b="VDD", w=wp),
        Mos(f"{stage}_MNF", "nmos", d=VIRTUAL_VSS, g=footer_gate, s="VSS", b="VSS", w=wn),
    )
    names = {device.name for device in devices}
    for order in (pmos, nmos):
        unknown = [name for name in order if name != BREAK and name not in names]
        if unknown:
            raise ValueError(f"{stage}: the row order names {unknown[0]}, which is no device of the group")
    return Stage(stage, stages[-1].output, devices, tuple(pmos), tuple(nmos))


FLIPS = (None, "reversed", "pmos reversed", "nmos reversed")


def row(groups, kind):
    """Device names of one row: stages within a group share their end diffusion, groups are split by breaks.

    A group lists stages, each given as it is or as (stage, FLIP), where FLIP is "reversed" for both
    rows, or "pmos reversed" or "nmos reversed" for one."""
    names = []
    for group in groups:
        if names:
            names.append(BREAK)
        for part in group:
            stage, flip = part if isinstance(part, tuple) else (part, None)
            if flip not in FLIPS:
                raise ValueError(f"{stage.name}: {flip!r} is no way to reverse a stage, "
                                 f"use one of {', '.join(FLIPS[1:])}")
            chain = getattr(stage, kind)
            names += list(reversed(chain)) if flip in ("reversed", f"{kind} reversed") else list(chain)
    return tuple(names)


def stack_nodes(stages):
    return tuple(node for stage in stages for node in (f"{stage.name}_xp", f"{stage.name}_xn"))
