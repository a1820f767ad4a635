"""VBB_INV_X1: sleepy-stack inverter with output-side sleep devices and MP2 in an NWell pocket on XP."""

from ssvbb.circuit import Circuit, Mos
from ssvbb.stick import BREAK, Stick, Tie

WN, WP = 0.74 / 2, 1.12 / 2

CIRCUIT = Circuit(
    name="VBB_INV_X1",
    ports=("A", "S", "SB", "Y", "VDD", "VSS"),
    devices=(
        Mos("MP1", "pmos", d="XP", g="A", s="VDD", b="VDD", w=WP),
        Mos("MP2", "pmos", d="Y", g="A", s="XP", b="XP", w=WP),
        Mos("MPS", "pmos", d="Y", g="S", s="XP", b="VDD", w=WP),
        Mos("MN2", "nmos", d="Y", g="A", s="XN", b="VSS", w=WN),
        Mos("MNS", "nmos", d="Y", g="SB", s="XN", b="VSS", w=WN),
        Mos("MN1", "nmos", d="XN", g="A", s="VSS", b="VSS", w=WN),
    ),
    directions={"A": "input", "S": "input", "SB": "input", "Y": "output", "VDD": "power", "VSS": "ground"},
)

FUNCTIONS = {"Y": "!A"}

# the Liberty has no step arcs yet (plan:models:step_arcs), so the datasheet says what the sleep arcs miss
STEP_TIMING = ("The falling output of VBB_INV_X1 is slower in the step than in sleep, so its sleep arcs do not cover "
               "the step.")

# XN has three device ends, so it takes two columns; Y stands at both row ends to let XN join over VSS
STICK = Stick(
    pmos=("MP1", "MPS"),
    nmos=("MNS", "MN1", BREAK, "MN2"),
    pockets=("MP2",),
    ties=(Tie("XP", "pocket", column=0),),
    tracks={"S": "top", "SB": "bottom"},
    labels=("XP", "XN"),
)
