"""SSK_DFFR_X1: positive-edge flip-flop with active-low reset RB, SB as clock enable, every network a sleepy stack."""

from ssvbb import stacks
from ssvbb.circuit import Circuit
from ssvbb.stick import Stick

# halves of the internal stages at the narrowest device the generator draws; the output stage as SSK_INV_X1
WN, WP = 0.30, 0.30
WN_OUT, WP_OUT = 0.74 / 2, 1.12 / 2
# the internal clock drives eight clock gates and the channel's longest wires
WN_CLOCK, WP_CLOCK = 0.45, 0.56

# clock gate: SB is latched while CLK is low, and GCK = CLK & latched SB
# master: transparent while GCK is low, MB = !D; slave: transparent while GCK is high, SX = !Q
STAGES = (
    stacks.inverter("ckb", "CLK", "CLKB", WN, WP),
    stacks.clocked_inverter("eni", "SB", "ENB", "CLKB", "CLK", WN, WP),
    stacks.clocked_inverter("enf", "EN", "ENB", "CLK", "CLKB", WN, WP),
    stacks.inverter("en", "ENB", "EN", WN, WP),
    stacks.nand2("gckb", "CLK", "EN", "GCKB", WN_CLOCK, WP_CLOCK),
    stacks.inverter("gck", "GCKB", "GCK", WN_CLOCK, WP_CLOCK),
    stacks.inverter("db", "D", "DB", WN, WP),
    stacks.clocked_inverter("mi", "DB", "MA", "GCKB", "GCK", WN, WP),
    stacks.clocked_inverter("mf", "MB", "MA", "GCK", "GCKB", WN, WP),
    stacks.nand2("mb", "MA", "RB", "MB", WN, WP),
    stacks.clocked_inverter("si", "MB", "SA", "GCK", "GCKB", WN, WP),
    stacks.clocked_inverter("sf", "SX", "SA", "GCKB", "GCK", WN, WP),
    stacks.nand2("sx", "SA", "RB", "SX", WN, WP),
    stacks.inverter("out", "SX", "Q", WN_OUT, WP_OUT),
)

CIRCUIT = Circuit(
    name="SSK_DFFR_X1",
    ports=("CLK", "D", "RB", "S", "SB", "Q", "VDD", "VSS"),
    devices=tuple(device for stage in STAGES for device in stage.devices),
    directions={"CLK": "input", "D": "input", "RB": "input", "S": "input", "SB": "input", "Q": "output",
                "VDD": "power", "VSS": "ground"},
)

# Liberty arcs, the retention bench and the S-for-SB fault follow with the constraint characteriser
CHARACTERISED = False

ROWS = tuple((stage,) for stage in STAGES)

STICK = Stick(
    pmos=stacks.row(ROWS, "pmos"),
    nmos=stacks.row(ROWS, "nmos"),
    tracks={"S": "top", "SB": "bottom"},
    labels=stacks.stack_nodes(STAGES),
)
