"""SSK_INV_X1: sleepy-stack inverter with rail-side sleep devices."""

from ssvbb.circuit import Circuit, Mos
from ssvbb.stick import Stick

WN, WP = 0.74 / 2, 1.12 / 2

CIRCUIT = Circuit(
    name="SSK_INV_X1",
    ports=("A", "S", "SB", "Y", "VDD", "VSS"),
    devices=(
        Mos("MP1", "pmos", d="XP", g="A", s="VDD", b="VDD", w=WP),
        Mos("MPS", "pmos", d="XP", g="S", s="VDD", b="VDD", w=WP),
        Mos("MP2", "pmos", d="Y", g="A", s="XP", b="VDD", w=WP),
        Mos("MN2", "nmos", d="Y", g="A", s="XN", b="VSS", w=WN),
        Mos("MNS", "nmos", d="XN", g="SB", s="VSS", b="VSS", w=WN),
        Mos("MN1", "nmos", d="XN", g="A", s="VSS", b="VSS", w=WN),
    ),
    directions={"A": "input", "S": "input", "SB": "input", "Y": "output", "VDD": "power", "VSS": "ground"},
)

FUNCTIONS = {"Y": "!A"}

STICK = Stick(
    pmos=("MP1", "MPS", "MP2"),
    nmos=("MN1", "MNS", "MN2"),
    tracks={"S": "top", "SB": "bottom"},
    labels=("XP", "XN"),
)
