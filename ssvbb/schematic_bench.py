"""SSK_DFFR_X1 in ngspice at both corners, from its device table or from an extracted netlist."""

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cells import ssk_dffr_x1
from ssvbb import liberty, logic, subckt
from ssvbb.characterise import CharacteriseError, load_corners
from ssvbb.circuit import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ssk_dffr_x1_schematic.sp"
SECOND_DECK = ROOT / "benches" / "ssk_dffr_x1_clock_to_q.sp"
STOPPED_DECK = ROOT / "benches" / "ssk_dffr_x1_stopped_clock.sp"
KIT_SECOND_DECK = ROOT / "benches" / "sg13g2_dfrbp_1_clock_to_q.sp"
POWER_DECK = ROOT / "benches" / "ssk_dffr_x1_power.sp"
KIT_POWER_DECK = ROOT / "benches" / "sg13g2_dfrbp_1_power.sp"
WORK = ROOT / "build" / "schematic_bench"
EXTRACTED = ROOT / "build" / "extracted" / "SSK_DFFR_X1.spice"
KIT_EXTRACTED = ROOT / "build" / "extracted" / "sg13g2_dfrbp_1.spice"
CELL = "SSK_DFFR_X1"
NETLIST = "SSK_DFFR_X1.spice"
KIT_CELL = "sg13g2_dfrbp_1"
KIT_PORTS = ("q", "q_n", "clk", "d", "reset_b", "vdd", "vss")
TIMEOUT = 600
POLL = 0.2
PROCESSES = 3

# a level within this share of VDD of its rail counts as that rail
LIMIT = 0.10
LEAST_SLEEP = 200e-9

# clock to Q of the testbench, and of the second deck
EDGES = (("rise", "clk_q_rise"), ("fall", "clk_q_fall"))
SECOND_EDGES = (("rise", "clock_to_q_rise"), ("fall", "clock_to_q_fall"))

# layout cost: the extracted cell carries wiring capacitance on GCKB and GCK, so only a sense window applies
LEAST_RATIO, MOST_RATIO = 1.0, 2.5

# second source: each edge within this share of the testbench figure
AGREEMENT = 0.05

# aims of the architecture against the kit flip-flop, printed and never judged
KIT_AIM = 2.5
SLEEP_AIM = 0.25

# static power: node levels read this far into the power decks, the kit's mean against its Liberty
SETTLED = 1e-3
LIBERTY_AGREEMENT = 0.15
STATES = (0, 1)

HEADER = "Measurements for Transient Analysis"
MEASURE = re.compile(r"^([a-z]\w*)\s*=\s*(\S+)((?:\s+(?:at|targ|trig)=\s*\S+)*)\s*$")
STATIC = re.compile(r"^static (\w+) (\S+)$")
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)
TROUBLE = re.compile(r"error|fail|abort|too small|singular|cannot|can't|not found|unknown", re.IGNORECASE)

MEASURES = (
    "q_before_reset", "q_in_reset", "q_reset_max",
    "clk_q_rise", "q_after_rise", "clk_q_fall", "q_after_fall",
    "zero_sb_fall", "zero_s_rise", "zero_s_fall", "zero_q_sleep_max", "zero_gck_sleep_max",
    "zero_vvdd_asleep", "zero_vvss_asleep", "zero_mb_asleep",
    "zero_sb_rise", "zero_clk_at_wake", "zero_q_wake_max", "zero_gck_wake_max", "zero_clk_q_wake",
    "zero_q_after_wake",
    "one_sb_fall", "one_s_rise", "one_s_fall", "one_q_sleep_min", "one_gck_sleep_max",
    "one_vvdd_asleep", "one_vvss_asleep", "one_mb_asleep",
    "one_sb_rise", "one_clk_at_wake", "one_q_wake_min", "one_gck_wake_max", "one_clk_q_wake",
    "one_q_after_wake",
    "asleep_sb_fall", "asleep_s_rise", "asleep_rb_fall", "asleep_q_before_reset", "asleep_q_in_reset",
    "asleep_rb_rise", "asleep_q_after_max", "asleep_s_fall",
    "asleep_wake_rb_fall", "asleep_wake_q_in_reset", "asleep_wake_rb_rise", "asleep_sb_rise", "asleep_clk_at_wake",
    "asleep_q_wake_max", "asleep_gck_wake_max", "asleep_clk_q_wake", "asleep_q_after_wake",
    "waking_sb_fall", "waking_s_rise", "waking_q_sleep_min", "waking_s_fall",
    "waking_rb_fall", "waking_q_in_reset", "waking_rb_rise", "waking_sb_rise", "waking_clk_at_wake",
    "waking_q_wake_max", "waking_gck_wake_max", "waking_clk_q_wake", "waking_q_after_wake",
)
SECOND_MEASURES = tuple(name for _, name in SECOND_EDGES)
STOPPED_MEASURES = (
    "high_clk_at_sb_fall", "high_clk_min", "high_gck_min", "high_q_min", "high_mb_end", "high_ma_end",
    "high_en_fall", "high_clk_at_en_fall", "high_s_rise", "high_q_entry_min", "high_gck_entry_max",
    "low_clk_at_sb_fall", "low_clk_min", "low_gck_min", "low_q_max", "low_mb_end", "low_ma_end",
    "low_en_fall", "low_clk_at_en_fall", "low_s_rise", "low_q_entry_max", "low_gck_entry_max",
    "low_q_end",
)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Check:
    label: str
    text: str
    passed: bool


@dataclass(frozen=True)
class Verdict:
    name: str
    checks: tuple

    @property
    def passed(self):
        return all(check.passed for check in self.checks)


@dataclass(frozen=True)
class Reading:
    name: str
    figures: tuple


@dataclass(frozen=True)
class Netlist:
    kind: str
    source: str
    text: str
    cell: str = CELL

    @property
    def digest(self):
        return hashlib.sha256(self.text.encode()).hexdigest()[:12]

    @property
    def file(self):
        return f"{self.cell}.spice"


def quotient(top, bottom):
    """top / bottom, or None where a figure is missing or the bottom is not positive."""
    if top is None or bottom is None or bottom <= 0:
        return None
    return top / bottom


def relative(figure, reference):
    ratio = quotient(figure, reference)
    return None if ratio is None else ratio - 1


def within(figure, reference, share):
    return relative(figure, reference) is not None and abs(figure - reference) <= share * reference


@dataclass(frozen=True)
class Ratio:
    corner: str
    edge: str
    schematic: float = None
    extracted: float = None

    @property
    def value(self):
        return quotient(self.extracted, self.schematic)

    @property
    def passed(self):
        return self.value is not None and LEAST_RATIO <= self.value <= MOST_RATIO


@dataclass(frozen=True)
class Agreement:
    corner: str
    edge: str
    testbench: float = None
    second: float = None

    @property
    def difference(self):
        return relative(self.second, self.testbench)

    @property
    def passed(self):
        return within(self.second, self.testbench, AGREEMENT)


@dataclass(frozen=True)
class KitRatio:
    corner: str
    edge: str
    ours: float = None
    kit: float = None

    @property
    def value(self):
        return quotient(self.ours, self.kit)


@dataclass(frozen=True)
class LibertyAgreement:
    corner: str
    simulated: float = None
    liberty: float = None

    @property
    def difference(self):
        return relative(self.simulated, self.liberty)

    @property
    def passed(self):
        return within(self.simulated, self.liberty, LIBERTY_AGREEMENT)


@dataclass(frozen=True)
class Deck:
    name: str
    path: Path
    measures: tuple
    edges: tuple
    cell: str = CELL


TESTBENCH = Deck("testbench", DECK, MEASURES, EDGES)
SECOND = Deck("clock_to_q", SECOND_DECK, SECOND_MEASURES, SECOND_EDGES)
STOPPED = Deck("stopped_clock", STOPPED_DECK, STOPPED_MEASURES, ())
KIT_SECOND = Deck("kit_clock_to_q", KIT_SECOND_DECK, SECOND_MEASURES, SECOND_EDGES, KIT_CELL)


@dataclass(frozen=True)
class PowerRun:
    """A transient that leaves the cell in one state, settled afterwards in .op.

    outputs pairs each output port with whether it holds the complement of the state.
    """

    name: str
    path: Path
    cell: str
    outputs: tuple
    params: tuple = ()


ASLEEP = PowerRun("asleep", POWER_DECK, CELL, (("q", False),), (("asleep", 1),))
ACTIVE = PowerRun("active", POWER_DECK, CELL, (("q", False),), (("asleep", 0),))
KIT = PowerRun("kit", KIT_POWER_DECK, KIT_CELL, (("q", False), ("q_n", True)))
POWER_RUNS = (ASLEEP, ACTIVE, KIT)


@dataclass
class Outcome:
    corner: object
    folder: Path
    kind: str = "schematic"
    cpu: float = 0.0
    wall: float = 0.0
    measures: dict = None
    error: str = ""
    deck: Deck = TESTBENCH


@dataclass
class Static:
    corner: object
    run: PowerRun
    state: int
    folder: Path
    kind: str = "schematic"
    cpu: float = 0.0
    wall: float = 0.0
    delivered: dict = None
    levels: dict = None
    error: str = ""

    @property
    def label(self):
        return f"{self.kind} {self.corner.name} {self.run.name} holding {self.state}"

    @property
    def power(self):
        """pW that every source delivers to the cell, supplies and inputs alike."""
        return None if self.delivered is None else sum(self.delivered.values())


# reading ngspice output

def screen(stdout, stderr, status):
    if status != 0:
        raise BenchError(f"ngspice exited with status {status}")
    for line in (stdout + "\n" + stderr).splitlines():
        if TROUBLE.search(line):
            raise BenchError(f"ngspice reported: {line.strip()}")


def number_of(name, text, found, expected):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"measure {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"measure {name} is {text}")
    if name in found:
        raise BenchError(f"measure {name} is given twice")
    if name not in expected:
        raise BenchError(f"unexpected measure {name}")
    return value


def measures_of(stdout, stderr="", status=0, expected=MEASURES):
    """Every expected measure as a number; anything else in the measure block, or any error, raises."""
    screen(stdout, stderr, status)

    lines = stdout.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == HEADER]
    if len(starts) != 1:
        raise BenchError(f"expected one block of measures, found {len(starts)}")
    index = starts[0] + 1
    while index < len(lines) and not lines[index].strip():
        index += 1

    found = {}
    while index < len(lines) and lines[index].strip():
        line = lines[index].strip()
        match = MEASURE.match(line)
        if not match:
            raise BenchError(f"unparsed line in the measures: {line!r}")
        name, text = match.group(1), match.group(2)
        found[name] = number_of(name, text, found, expected)
        index += 1

    missing = [name for name in expected if name not in found]
    if missing:
        raise BenchError(f"{len(missing)} measures missing, first {missing[0]}")
    return found


def statics_of(stdout, stderr="", status=0, expected=()):
    """The echoed currents and levels of an .op deck, each expected name once as a number.

    gmin stepping, source stepping and the transient op start from no stored state, so an .op that
    needed any of them is refused.
    """
    screen(stdout, stderr, status)
    for line in (stdout + "\n" + stderr).splitlines():
        if FALLBACK.search(line):
            raise BenchError(f"Newton from the node levels did not converge: {line.strip()}")
    found = {}
    for line in stdout.splitlines():
        stripped = line.strip()
        if not stripped.lower().startswith("static"):
            continue
        match = STATIC.match(stripped)
        if not match:
            raise BenchError(f"unparsed line in the operating point: {stripped!r}")
        name, text = match.groups()
        found[name] = number_of(name, text, found, expected)

    missing = [name for name in expected if name not in found]
    if missing:
        raise BenchError(f"{len(missing)} measures missing, first {missing[0]}")
    return found


# judging

def volts(value):
    return f"{value:.3f} V"


def picoseconds(value):
    return f"{value * 1e12:.0f} ps"


def high(label, value, vdd):
    return Check(label, volts(value), value >= (1 - LIMIT) * vdd)


def low(label, value, vdd):
    return Check(label, volts(value), value <= LIMIT * vdd)


def delay(label, value):
    return Check(label, picoseconds(value), value > 0)


def level(label, value, vdd, state):
    return high(label, value, vdd) if state else low(label, value, vdd)


def order(label, first, second):
    return Check(label, f"{(second - first) * 1e9:.1f} ns apart", first < second)


def sleep_checks(measures, stretch, state, vdd):
    """Entry in the legal order, at least LEAST_SLEEP of sleep, Q and GCK steady throughout."""
    length = measures[f"{stretch}_s_fall"] - measures[f"{stretch}_s_rise"]
    extreme = f"{stretch}_q_sleep_max" if state == 0 else f"{stretch}_q_sleep_min"
    return (
        order("SB falls before S rises", measures[f"{stretch}_sb_fall"], measures[f"{stretch}_s_rise"]),
        # whole picoseconds, the resolution of the printed crossing times
        Check("sleep", f"{length * 1e9:.1f} ns", round(length * 1e12) >= round(LEAST_SLEEP * 1e12)),
        level("Q", measures[extreme], vdd, state),
        low("GCK", measures[f"{stretch}_gck_sleep_max"], vdd),
    )


def wake_checks(measures, stretch, state, vdd):
    """Wake in the legal order with SB rising while CLK is high, Q steady up to the next edge, which captures."""
    extreme = f"{stretch}_q_wake_max" if state == 0 else f"{stretch}_q_wake_min"
    return (
        order("S falls before SB rises", measures[f"{stretch}_s_fall"], measures[f"{stretch}_sb_rise"]),
        high("CLK as SB rises", measures[f"{stretch}_clk_at_wake"], vdd),
        level("Q up to the next edge", measures[extreme], vdd, state),
        low("GCK up to the next edge", measures[f"{stretch}_gck_wake_max"], vdd),
        level("Q after it", measures[f"{stretch}_q_after_wake"], vdd, 1 - state),
        delay("clock to Q", measures[f"{stretch}_clk_q_wake"]),
    )


def reset_asleep_checks(measures, vdd):
    """Q = 1 through the sleep entry, cleared by RB while asleep, and still 0 after RB rises."""
    return (
        order("SB falls before S rises", measures["asleep_sb_fall"], measures["asleep_s_rise"]),
        order("S rises before RB falls", measures["asleep_s_rise"], measures["asleep_rb_fall"]),
        order("RB rises before S falls", measures["asleep_rb_rise"], measures["asleep_s_fall"]),
        high("Q before RB falls", measures["asleep_q_before_reset"], vdd),
        low("Q in reset", measures["asleep_q_in_reset"], vdd),
        low("Q after RB rises", measures["asleep_q_after_max"], vdd),
    )


def reset_wake_checks(measures, stretch, pulse, vdd):
    """RB pulsed while S and SB are both low, the wake with CLK high, and a capture of D = 1 on the next edge."""
    return (
        order("S falls before RB falls", measures[f"{stretch}_s_fall"], measures[f"{pulse}_rb_fall"]),
        order("RB rises before SB rises", measures[f"{pulse}_rb_rise"], measures[f"{stretch}_sb_rise"]),
        low("Q in reset", measures[f"{pulse}_q_in_reset"], vdd),
        high("CLK as SB rises", measures[f"{stretch}_clk_at_wake"], vdd),
        low("Q up to the next edge", measures[f"{stretch}_q_wake_max"], vdd),
        low("GCK up to the next edge", measures[f"{stretch}_gck_wake_max"], vdd),
        high("Q after it", measures[f"{stretch}_q_after_wake"], vdd),
        delay("clock to Q", measures[f"{stretch}_clk_q_wake"]),
    )


def judge(measures, vdd):
    return [
        Verdict("reset", (
            high("Q before RB falls", measures["q_before_reset"], vdd),
            low("Q in reset", measures["q_in_reset"], vdd),
            low("Q through the edge with D = 1", measures["q_reset_max"], vdd),
        )),
        Verdict("capture", (
            high("Q after D = 1", measures["q_after_rise"], vdd),
            delay("clock to Q rise", measures["clk_q_rise"]),
            low("Q after D = 0", measures["q_after_fall"], vdd),
            delay("clock to Q fall", measures["clk_q_fall"]),
        )),
        Verdict("sleep holding 0", sleep_checks(measures, "zero", 0, vdd)),
        Verdict("wake from 0 with CLK high", wake_checks(measures, "zero", 0, vdd)),
        Verdict("sleep holding 1", sleep_checks(measures, "one", 1, vdd)),
        Verdict("wake from 1 with CLK high", wake_checks(measures, "one", 1, vdd)),
        Verdict("RB pulse asleep", reset_asleep_checks(measures, vdd)),
        Verdict("RB pulse with S and SB low and Q = 0", reset_wake_checks(measures, "asleep", "asleep_wake", vdd)),
        Verdict("short sleep holding 1", (
            order("SB falls before S rises", measures["waking_sb_fall"], measures["waking_s_rise"]),
            high("Q", measures["waking_q_sleep_min"], vdd),
        )),
        Verdict("RB pulse with S and SB low and Q = 1", reset_wake_checks(measures, "waking", "waking", vdd)),
    ]


def readings(measures):
    return [Reading(f"late in the sleep holding {state}", (
                ("VVDD", volts(measures[f"{stretch}_vvdd_asleep"])),
                ("VVSS", volts(measures[f"{stretch}_vvss_asleep"])),
                ("MB", volts(measures[f"{stretch}_mb_asleep"])),
            )) for stretch, state in (("zero", 0), ("one", 1))]


def stop_checks(measures, stretch, state, vdd):
    """SB falls while CLK is high, CLK and GCK then stay high, and Q keeps its level throughout."""
    extreme = f"{stretch}_q_min" if state else f"{stretch}_q_max"
    return (
        high("CLK as SB falls", measures[f"{stretch}_clk_at_sb_fall"], vdd),
        high("CLK through the stop", measures[f"{stretch}_clk_min"], vdd),
        high("GCK through the stop", measures[f"{stretch}_gck_min"], vdd),
        level("Q through the stop", measures[extreme], vdd, state),
    )


def entry_checks(measures, stretch, state, vdd):
    """Once CLK falls, EN falls while CLK is low before S rises, Q keeps its level and GCK stays low."""
    extreme = f"{stretch}_q_entry_min" if state else f"{stretch}_q_entry_max"
    return (
        low("CLK as EN falls", measures[f"{stretch}_clk_at_en_fall"], vdd),
        order("EN falls before S rises", measures[f"{stretch}_en_fall"], measures[f"{stretch}_s_rise"]),
        level("Q", measures[extreme], vdd, state),
        low("GCK", measures[f"{stretch}_gck_entry_max"], vdd),
    )


def judge_stopped(measures, vdd):
    return [
        Verdict("stopped clock holding 1", stop_checks(measures, "high", 1, vdd)),
        Verdict("sleep entry after the stop holding 1", entry_checks(measures, "high", 1, vdd)),
        Verdict("stopped clock holding 0", stop_checks(measures, "low", 0, vdd)),
        Verdict("sleep entry after the stop holding 0", entry_checks(measures, "low", 0, vdd)
                + (low("Q at the end", measures["low_q_end"], vdd),)),
    ]


def stopped_readings(measures):
    return [Reading(f"end of the stop holding {state}", (("MB", volts(measures[f"{stretch}_mb_end"])),
                                                         ("MA", volts(measures[f"{stretch}_ma_end"]))))
            for stretch, state in (("high", 1), ("low", 0))]


# verdicts and printed figures of the judged decks
JUDGES = {TESTBENCH: (judge, readings), STOPPED: (judge_stopped, stopped_readings)}


def line_of(corner_name, verdict):
    details = ", ".join(f"{check.label} {check.text}" + ("" if check.passed else " (out of limit)")
                        for check in verdict.checks)
    return f"{'PASS' if verdict.passed else 'FAIL'} {corner_name} {verdict.name}: {details}"


def reading_line(corner_name, reading):
    figures = ", ".join(f"{label} {text}" for label, text in reading.figures)
    return f"INFO {corner_name} {reading.name}: {figures} (printed, not judged)"


# netlists

def subckt_of(text, name=CELL):
    try:
        return subckt.ports_and_nodes(text, name)
    except subckt.SubcktError as error:
        raise BenchError(str(error)) from None


def probes_of(deck):
    return sorted(set(word.lower() for word in re.findall(r"\bxdut\.(\w+)", deck, re.IGNORECASE)))


def check_netlist(netlist, ports, decks=(TESTBENCH, STOPPED)):
    """The decks connect by position and probe internal nodes by name, so both must hold."""
    try:
        found, nodes = subckt_of(netlist.text, netlist.cell)
    except BenchError as error:
        raise BenchError(f"{netlist.source}: {error}") from None
    if found != ports:
        raise BenchError(f"{netlist.source}: ports of {netlist.cell} are {' '.join(found)}, "
                         f"the testbench expects {' '.join(ports)}")
    for deck in decks:
        for node in probes_of(deck.path.read_text()):
            if node not in nodes:
                raise BenchError(f"{netlist.source}: {deck.path.name} probes v(xdut.{node}), "
                                 f"but {netlist.cell} has no node {node}")


def schematic_netlist():
    return Netlist("schematic", "device table of cells/ssk_dffr_x1.py", spice(ssk_dffr_x1.CIRCUIT, "ssvbb.circuit"))


def extracted_netlist(path, cell=CELL):
    # read once, so every corner simulates the same text even if the file is rewritten meanwhile
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    return Netlist("extracted", str(path), text, cell)


# comparison

def figures_of(outcomes):
    return {outcome.corner.name: {edge: outcome.measures[name] for edge, name in outcome.deck.edges}
            for outcome in outcomes if outcome.measures}


def ratios(schematic, extracted, corners):
    return [Ratio(corner, edge, schematic.get(corner, {}).get(edge), extracted.get(corner, {}).get(edge))
            for corner in corners for edge, _ in EDGES]


def order_checks(first, second, corners, sides=("the schematic", "the extracted cell")):
    """A rise and fall swapped on one side can still fit the band, so the slower edge must agree too."""
    checks = []
    for corner in corners:
        pairs = [first.get(corner, {}), second.get(corner, {})]
        if any(pair.get(edge) is None for pair in pairs for edge, _ in EDGES):
            checks.append(Check(corner, "a figure is missing", False))
            continue
        slower = ["fall" if pair["fall"] > pair["rise"] else "rise" for pair in pairs]
        checks.append(Check(corner, f"{slower[0]} slower in {sides[0]}, {slower[1]} in {sides[1]}",
                            slower[0] == slower[1]))
    return checks


def agreements(testbench, second, corners):
    return [Agreement(corner, edge, testbench.get(corner, {}).get(edge), second.get(corner, {}).get(edge))
            for corner in corners for edge, _ in EDGES]


def shown(value):
    return "missing" if value is None else picoseconds(value)


# against the kit flip-flop

def slower_of(pair):
    if pair.get("rise") is None or pair.get("fall") is None:
        return None
    return max(pair["rise"], pair["fall"])


def kit_ratios(ours, kit, corners):
    """Each edge, then the slower edge of each cell, which need not be the same edge."""
    rows = []
    for corner in corners:
        mine, theirs = ours.get(corner, {}), kit.get(corner, {})
        rows += [KitRatio(corner, edge, mine.get(edge), theirs.get(edge)) for edge, _ in EDGES]
        rows.append(KitRatio(corner, "slower", slower_of(mine), slower_of(theirs)))
    return rows


def kit_ratio_line(row):
    value = "-" if row.value is None else f"{row.value:.3f}"
    return f"{row.corner:<18} {row.edge:<6} {shown(row.ours):>10} {shown(row.kit):>10} {value:>6}"


def aim_met(value, aim):
    return value is not None and value <= aim


def kit_aim_line(row, kind):
    if row.value is None:
        return f"FAIL {row.corner}: a clock to Q figure is missing, so the aim against the kit is undecided"
    met = aim_met(row.value, KIT_AIM)
    line = (f"AIM {'met' if met else 'not met'} {row.corner}: slower clock to Q {picoseconds(row.ours)} "
            f"over the kit's {picoseconds(row.kit)} is {row.value:.3f}, "
            f"aim at most {KIT_AIM:g} on the extracted netlist")
    if kind != "extracted":
        line += f", figure from the {kind}"
    return line


# static power

def probe(node, ports):
    return node if node in ports else f"xdut.{node}"


def end_measures(nodes):
    return tuple(f"end_{node}" for node in sorted(nodes))


def static_expected(run, ports):
    outputs = [port for port, _ in run.outputs]
    return tuple(f"i_{port}" for port in ports if port not in outputs) + tuple(f"v_{port}" for port in outputs)


def delivered_of(values, ends, ports, run):
    """pW that each source delivers at its DC level, -V * I."""
    outputs = [port for port, _ in run.outputs]
    return {port: -ends[f"end_{port}"] * values[f"i_{port}"] * 1e12 for port in ports if port not in outputs}


def static_checks(static, vdd):
    checks = [level(port.upper(), static.levels[port], vdd, 1 - static.state if inverted else static.state)
              for port, inverted in static.run.outputs]
    power = static.power
    checks.append(Check("power", f"{power:.1f} pW", math.isfinite(power) and power > 0))
    return tuple(checks)


def mean_of(values):
    if not values or any(value is None for value in values):
        return None
    return sum(values) / len(values)


def picowatts(text):
    """pW in one leakage_power_unit such as 1pW or 10nW."""
    match = re.fullmatch(r"(\d+(?:\.\d*)?)?([fpnum]?W)", text.strip())
    if not match:
        raise BenchError(f"leakage_power_unit {text!r} is not a unit of power")
    scale = {"f": 1e-3, "p": 1.0, "n": 1e3, "u": 1e6, "m": 1e9, "": 1e12}[match.group(2)[:-1]]
    return float(match.group(1) or 1) * scale


def positive(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{what} is {text}, not a positive number")
    return value


def kit_leakage(library, cell=KIT_CELL, states=STATES):
    """cell_leakage_power and the leakage_power of each stored state with CLK low and D = Q, in pW."""
    try:
        scale = picowatts(library.attribute("leakage_power_unit"))
        group = library.one("cell", cell)
        total = positive(group.attribute("cell_leakage_power"), f"{cell} cell_leakage_power") * scale
        by_state = {}
        for state in states:
            values = {"CLK": 0, "D": state, "RESET_B": 1, "Q": state, "Q_N": 1 - state}
            found = [entry for entry in group.all("leakage_power")
                     if logic.evaluate(entry.attribute("when"), values)]
            if len(found) != 1:
                raise BenchError(f"{cell}: {len(found)} leakage_power groups hold for {logic.condition(values)}")
            by_state[state] = positive(found[0].attribute("value"), f"{cell} leakage_power of Q = {state}") * scale
    except (liberty.LibertyError, logic.LogicError) as error:
        raise BenchError(str(error)) from None
    return total, by_state


def kit_liberty(corner):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    return root / f"sg13g2_stdcell_{corner.name}.lib"


def read_kit_leakage(path):
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise BenchError(str(error)) from None
    try:
        return kit_leakage(library)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


def watts(value):
    return "missing" if value is None else f"{value:.1f}"


def ratio_line(ratio):
    value = "-" if ratio.value is None else f"{ratio.value:.3f}"
    return (f"{ratio.corner:<18} {ratio.edge:<5} {shown(ratio.schematic):>10} {shown(ratio.extracted):>10} "
            f"{value:>6}  {'PASS' if ratio.passed else 'FAIL'}")


def agreement_line(agreement):
    value = "-" if agreement.difference is None else f"{agreement.difference * 100:+.1f} %"
    return (f"{agreement.corner:<18} {agreement.edge:<5} {shown(agreement.testbench):>10} "
            f"{shown(agreement.second):>10} {value:>8}  {'PASS' if agreement.passed else 'FAIL'}")


# running

def model_library():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    return root / ".spiceinit", root / "models" / "cornerMOSlv.lib"


def model_section(corner, library):
    section = f"mos_{corner.process}"
    try:
        text = library.read_text()
    except FileNotFoundError:
        raise BenchError(f"{library}: the kit's model library is missing") from None
    if not re.search(rf"^\.lib\s+{section}\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{library} has no section {section}")
    return section


def deck_text(corner, library, kind="schematic", path=DECK, include=NETLIST, params=()):
    title, _, body = path.read_text().partition("\n")
    if kind != "schematic":
        title += f" ({kind} netlist)"
    return "\n".join([title,
                      f".lib {library} {model_section(corner, library)}",
                      f".include {include}",
                      f".param vdd={corner.vdd:g}",
                      *(f".param {name}={value:g}" for name, value in params),
                      f".temp {corner.temp:g}",
                      body])


def power_text(corner, library, netlist, run, state, ports, nodes):
    """The run's transient with a find of every node of the cell at SETTLED, placed ahead of .control."""
    params = (("state", state),) + run.params
    lines = deck_text(corner, library, netlist.kind, run.path, netlist.file, params).splitlines()
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise BenchError(f"{run.path.name}: expected one .control line, found {len(controls)}")
    finds = [f".meas tran end_{node} find v({probe(node, ports)}) at={SETTLED:.6g}" for node in sorted(nodes)]
    at = controls[0]
    return "\n".join(lines[:at] + ["* every node of the cell at the end of the run", *finds, ""] + lines[at:])


def op_text(corner, library, netlist, run, state, ports, nodes, ends):
    """Sources at their levels at the end of the transient, and every other node set to its level there."""
    outputs = [port for port, _ in run.outputs]
    driven = [port for port in ports if port not in outputs]
    title = f"{run.cell} static power: {run.name} holding {state}, settled from the end of its transient"
    if netlist.kind != "schematic":
        title += f" ({netlist.kind} netlist)"
    levels = [f"v({probe(node, ports)})={ends[f'end_{node}']:.9g}" for node in sorted(nodes) if node not in driven]

    lines = [title, f".lib {library} {model_section(corner, library)}", f".include {netlist.file}",
             f".temp {corner.temp:g}", "", "* sources"]
    lines += [f"v_{port} {port} 0 {ends[f'end_{port}']:.9g}" for port in driven]
    lines += [f"xdut {' '.join(ports)} {run.cell}", "", "* node levels"]
    lines += [".nodeset " + " ".join(levels[index:index + 6]) for index in range(0, len(levels), 6)]
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f'echo "static i_{port} $&i(v_{port})"' for port in driven]
    lines += [f'echo "static v_{port} $&v({port})"' for port in outputs]
    lines += ["quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


def prepare(corner, netlist, folder, deck=TESTBENCH, text=None):
    spiceinit, library = model_library()
    if text is None:
        text = deck_text(corner, library, netlist.kind, deck.path, netlist.file)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        shutil.copyfile(spiceinit, folder / ".spiceinit")
    except FileNotFoundError:
        raise BenchError(f"{spiceinit}: the kit's .spiceinit is missing") from None
    (folder / netlist.file).write_text(netlist.text)
    (folder / "bench.sp").write_text(text)
    return folder


def simulate(corner, folder, kind="schematic", timeout=TIMEOUT, deck=TESTBENCH, expected=None, reader=measures_of):
    """ngspice on the corner's deck in its own folder; its own CPU time comes from wait4."""
    outcome = Outcome(corner, folder, kind, deck=deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    start = time.monotonic()
    with open(folder / "bench.log", "w") as stdout, open(folder / "bench.err", "w") as stderr:
        try:
            process = subprocess.Popen(["ngspice", "-b", "bench.sp"], cwd=folder, env=env,
                                       stdout=stdout, stderr=stderr)
        except FileNotFoundError:
            outcome.error = "ngspice is not on the PATH"
            return outcome
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - start > timeout:
                process.kill()
                _, status, usage = os.wait4(process.pid, 0)
                outcome.error = f"ngspice did not finish in {timeout} s"
                break
            time.sleep(POLL)
    process.returncode = os.waitstatus_to_exitcode(status)
    outcome.cpu = usage.ru_utime + usage.ru_stime
    outcome.wall = time.monotonic() - start
    if not outcome.error:
        try:
            outcome.measures = reader((folder / "bench.log").read_text(), (folder / "bench.err").read_text(),
                                      process.returncode, deck.measures if expected is None else expected)
        except BenchError as error:
            outcome.error = str(error)
    return outcome


def run_corner(corner, netlist, folder, deck=TESTBENCH):
    try:
        prepare(corner, netlist, folder, deck)
    except BenchError as error:
        return Outcome(corner, folder, netlist.kind, error=str(error), deck=deck)
    return simulate(corner, folder, netlist.kind, deck=deck)


def run_static(corner, run, state, netlist, folder):
    """The run's transient, then .op from its end in a second ngspice process."""
    static = Static(corner, run, state, folder, netlist.kind)

    # transient
    try:
        ports, nodes = subckt_of(netlist.text, run.cell)
        _, library = model_library()
        text = power_text(corner, library, netlist, run, state, ports, nodes)
        prepare(corner, netlist, folder / "transient", text=text)
    except BenchError as error:
        static.error = str(error)
        return static
    transient = simulate(corner, folder / "transient", netlist.kind, expected=end_measures(nodes))
    static.cpu, static.wall = transient.cpu, transient.wall
    if transient.error:
        static.error = f"transient: {transient.error}"
        return static

    # operating point
    try:
        text = op_text(corner, library, netlist, run, state, ports, nodes, transient.measures)
        prepare(corner, netlist, folder / "op", text=text)
    except BenchError as error:
        static.error = str(error)
        return static
    settled = simulate(corner, folder / "op", netlist.kind, expected=static_expected(run, ports), reader=statics_of)
    static.cpu += settled.cpu
    static.wall += settled.wall
    if settled.error:
        static.error = f".op: {settled.error}"
        return static
    static.delivered = delivered_of(settled.measures, transient.measures, ports, run)
    static.levels = {port: settled.measures[f"v_{port}"] for port, _ in run.outputs}
    return static


def chosen(corners, names):
    if names is None:
        return corners
    known = {corner.name: corner for corner in corners}
    wanted = [name.strip() for name in names.split(",") if name.strip()]
    if not wanted:
        raise BenchError("--corners names no corner")
    unknown = [name for name in wanted if name not in known]
    if unknown:
        raise BenchError(f"unknown corner {unknown[0]}, known: {', '.join(known)}")
    return [known[name] for name in dict.fromkeys(wanted)]


def where(folder):
    try:
        return folder.relative_to(ROOT)
    except ValueError:
        return folder


def report(outcomes):
    failed = False
    for outcome in outcomes:
        name = f"{outcome.kind} {outcome.corner.name}"
        if outcome.deck != TESTBENCH:
            name += f" {outcome.deck.path.name}"
        folder = where(outcome.folder)
        print(f"{name}: ngspice {outcome.cpu:.1f} s CPU, {outcome.wall:.1f} s wall, in {folder}")
        if outcome.error:
            print(f"FAIL {name}: {outcome.error}, see {folder / 'bench.log'}")
            failed = True
            continue
        if outcome.deck not in JUDGES:
            figures = ", ".join(f"{edge} {picoseconds(outcome.measures[measure])}"
                                for edge, measure in outcome.deck.edges)
            print(f"{name}: clock to Q {figures}")
            continue
        verdicts_of, readings_of = JUDGES[outcome.deck]
        for verdict in verdicts_of(outcome.measures, outcome.corner.vdd):
            print(line_of(name, verdict))
            failed |= not verdict.passed
        for reading in readings_of(outcome.measures):
            print(reading_line(name, reading))
    return failed


def report_comparison(outcomes, corners):
    figures = {kind: figures_of([outcome for outcome in outcomes
                                 if outcome.kind == kind and outcome.deck == TESTBENCH])
               for kind in ("schematic", "extracted")}
    names = [corner.name for corner in corners]
    rows = ratios(figures["schematic"], figures["extracted"], names)
    orders = order_checks(figures["schematic"], figures["extracted"], names)

    print(f"layout cost: clock to Q of the extracted cell over the schematic, sense window "
          f"{LEAST_RATIO:g} to {MOST_RATIO:g}")
    print("this reports what the wiring adds and is not a second source of the figures (see --second)")
    print(f"{'corner':<18} {'edge':<5} {'schematic':>10} {'extracted':>10} {'ratio':>6}")
    for row in rows:
        print(ratio_line(row))
    for check in orders:
        print(f"{'PASS' if check.passed else 'FAIL'} {check.label} edge order: {check.text}")
    return not all(row.passed for row in rows) or not all(check.passed for check in orders)


def report_second(outcomes, corners):
    figures = {deck.name: figures_of([outcome for outcome in outcomes if outcome.deck == deck])
               for deck in (TESTBENCH, SECOND)}
    names = [corner.name for corner in corners]
    rows = agreements(figures[TESTBENCH.name], figures[SECOND.name], names)
    orders = order_checks(figures[TESTBENCH.name], figures[SECOND.name], names,
                          ("the testbench", SECOND_DECK.name))

    print(f"second source: clock to Q of {SECOND_DECK.name} against the testbench, "
          f"limit {AGREEMENT * 100:g} % an edge")
    print(f"{'corner':<18} {'edge':<5} {'testbench':>10} {'second':>10} {'diff':>8}")
    for row in rows:
        print(agreement_line(row))
    for check in orders:
        print(f"{'PASS' if check.passed else 'FAIL'} {check.label} edge order: {check.text}")
    return not all(row.passed for row in rows) or not all(check.passed for check in orders)


def report_kit(outcomes, corners, kind):
    """Missing figures fail the run. The aim against the kit is printed and never judged."""
    figures = {deck.name: figures_of([outcome for outcome in outcomes if outcome.deck == deck])
               for deck in (SECOND, KIT_SECOND)}
    rows = kit_ratios(figures[SECOND.name], figures[KIT_SECOND.name], [corner.name for corner in corners])

    print(f"against the kit: clock to Q of {CELL} ({kind} netlist) and of {KIT_CELL} under the stimulus "
          f"of {SECOND_DECK.name}")
    print(f"{'corner':<18} {'edge':<6} {'ours':>10} {'kit':>10} {'ratio':>6}")
    for row in rows:
        print(kit_ratio_line(row))
    for row in rows:
        if row.edge == "slower":
            print(kit_aim_line(row, kind))
    return any(row.value is None for row in rows)


def report_power(statics, corners, kind):
    failed = False
    for static in statics:
        folder = where(static.folder)
        print(f"{static.label}: ngspice {static.cpu:.1f} s CPU, {static.wall:.1f} s wall, in {folder}")
        if static.error:
            print(f"FAIL {static.label}: {static.error}, see {folder}")
            failed = True
            continue
        verdict = Verdict(f"{static.run.name} holding {static.state}", static_checks(static, static.corner.vdd))
        print(line_of(f"{static.kind} {static.corner.name}", verdict))
        failed |= not verdict.passed
        print(f"INFO {static.label}: VDD delivers {static.delivered['vdd']:.1f} pW of {static.power:.1f} pW "
              f"(printed, not judged)")

    for corner in corners:
        failed |= report_power_corner(corner, [static for static in statics if static.corner == corner], kind)
    return failed


def report_power_corner(corner, statics, kind):
    powers = {run.name: {state: None for state in STATES} for run in POWER_RUNS}
    for static in statics:
        powers[static.run.name][static.state] = static.power
    means = {name: mean_of(list(by_state.values())) for name, by_state in powers.items()}
    failed = False
    try:
        total, listed = read_kit_leakage(kit_liberty(corner))
    except BenchError as error:
        print(f"FAIL {corner.name} kit Liberty: {error}")
        total, listed, failed = None, {}, True

    # table
    print(f"static power at {corner.name} in pW, each from .op with every node set to its level "
          f"{SETTLED * 1e3:g} ms into its transient ({CELL} {kind}, {KIT_CELL} extracted)")
    print(f"{'state':<6} {'asleep':>9} {'active':>9} {'kit':>9} {'Liberty':>9}")
    for state in STATES:
        print(f"{'Q = ' + str(state):<6} {watts(powers['asleep'][state]):>9} {watts(powers['active'][state]):>9} "
              f"{watts(powers['kit'][state]):>9} {watts(listed.get(state)):>9}")
    print(f"{'mean':<6} {watts(means['asleep']):>9} {watts(means['active']):>9} {watts(means['kit']):>9} "
          f"{watts(mean_of([listed.get(state) for state in STATES])):>9}")
    asleep, active = quotient(means["asleep"], means["kit"]), quotient(means["active"], means["kit"])
    if asleep is None or active is None:
        print(f"FAIL {corner.name}: a mean is missing or the kit mean is not positive")
        return True
    print(f"INFO {corner.name}: asleep mean over the kit mean {asleep:.3f}, active mean over the kit mean "
          f"{active:.3f} (printed, not judged)")

    # second source
    agreement = LibertyAgreement(corner.name, means["kit"], total)
    if total is not None:
        print(f"{'PASS' if agreement.passed else 'FAIL'} {corner.name} kit against its Liberty: mean "
              f"{means['kit']:.1f} pW, cell_leakage_power {total:.1f} pW, {agreement.difference * 100:+.1f} %, "
              f"limit {LIBERTY_AGREEMENT * 100:g} %")
    failed |= not agreement.passed

    # aim
    if corner.process == "ss":
        met = aim_met(asleep, SLEEP_AIM)
        line = (f"AIM {'met' if met else 'not met'} {corner.name}: asleep mean {means['asleep']:.1f} pW is "
                f"{asleep:.3f} of the kit mean, aim at most {SLEEP_AIM:g}")
        print(line if kind == "extracted" else f"{line}, figure from the {kind}")
    return failed


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ssvbb.schematic_bench",
                                     description="SSK_DFFR_X1 testbench in ngspice")
    parser.add_argument("--netlist", metavar="PATH",
                        help="extracted netlist to simulate instead of the schematic from the device table; "
                             f"with --compare the default is {EXTRACTED.relative_to(ROOT)}")
    parser.add_argument("--corners", metavar="NAME,...", help="corners to run, all of them by default")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--compare", action="store_true",
                      help="run the schematic and the extracted netlist and report the layout's cost in clock to Q")
    mode.add_argument("--second", action="store_true",
                      help=f"run {SECOND_DECK.relative_to(ROOT)} beside the testbench on the same netlist "
                           f"and require clock to Q to agree within {AGREEMENT * 100:g} %%, and run "
                           f"{KIT_SECOND_DECK.relative_to(ROOT)} to compare clock to Q with {KIT_CELL}")
    mode.add_argument("--power", action="store_true",
                      help=f"static power of each stored state asleep and awake, and of {KIT_CELL}, each from .op "
                           f"at the end of a transient; the kit's mean must lie within "
                           f"{LIBERTY_AGREEMENT * 100:g} %% of its Liberty")
    parser.add_argument("--kit-netlist", metavar="PATH",
                        help=f"extracted netlist of {KIT_CELL} for --second and --power, "
                             f"{KIT_EXTRACTED.relative_to(ROOT)} by default")
    parser.add_argument("--work", metavar="FOLDER",
                        help=f"folder for the runs, {WORK.relative_to(ROOT)} by default")
    options = parser.parse_args(argv)
    if options.kit_netlist is not None and not (options.second or options.power):
        parser.error("--kit-netlist needs --second or --power")
    return options


def main(argv=None):
    options = arguments(argv)
    work = Path(options.work).resolve() if options.work else WORK
    if options.power:
        decks = ()
    elif options.second:
        decks = (TESTBENCH, STOPPED, SECOND)
    else:
        decks = (TESTBENCH, STOPPED)
    kit = None
    try:
        corners = chosen(load_corners(), options.corners)
        schematic = schematic_netlist()
        ports, _ = subckt_of(schematic.text)
        netlists = []
        if options.compare or options.netlist is None:
            netlists.append(schematic)
        if options.compare or options.netlist is not None:
            netlists.append(extracted_netlist(options.netlist or EXTRACTED))
        for netlist in netlists:
            check_netlist(netlist, ports, decks)
        if options.second or options.power:
            kit = extracted_netlist(options.kit_netlist or KIT_EXTRACTED, KIT_CELL)
            check_netlist(kit, KIT_PORTS, (KIT_SECOND,) if options.second else ())
    except (CharacteriseError, BenchError) as error:
        print(f"schematic bench: FAIL {error}", file=sys.stderr)
        return 1

    for netlist in netlists:
        print(f"{netlist.kind} netlist: {netlist.source}, sha256 {netlist.digest}")
    if kit is not None:
        print(f"kit netlist: {kit.source}, sha256 {kit.digest}")

    if options.power:
        return power(netlists[0], kit, corners, work)

    # every ngspice process on one thread, one per corner, or the decks of one corner side by side
    if options.second:
        jobs = [(corner, netlist, work / "second" / netlist.kind / corner.name / deck.name, deck)
                for netlist in netlists for corner in corners for deck in decks]
        jobs += [(corner, kit, work / "second" / kit.kind / corner.name / KIT_SECOND.name, KIT_SECOND)
                 for corner in corners]
        workers = PROCESSES
    else:
        jobs = [(corner, netlist, work / netlist.kind / corner.name / deck.name, deck)
                for netlist in netlists for corner in corners for deck in decks]
        workers = len(corners)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(lambda job: run_corner(*job), jobs))

    failed = report(outcomes)
    for netlist in netlists:
        for deck in decks:
            cpu = sum(outcome.cpu for outcome in outcomes if outcome.kind == netlist.kind and outcome.deck == deck)
            print(f"{netlist.kind} {deck.path.name}: {cpu:.1f} s ngspice CPU in all")
    if options.second:
        cpu = sum(outcome.cpu for outcome in outcomes if outcome.deck == KIT_SECOND)
        print(f"kit {KIT_SECOND.path.name}: {cpu:.1f} s ngspice CPU in all")
    if options.compare:
        failed |= report_comparison(outcomes, corners)
    if options.second:
        failed |= report_second(outcomes, corners)
        failed |= report_kit(outcomes, corners, netlists[0].kind)
    return 1 if failed else 0


def power(netlist, kit, corners, work):
    jobs = []
    for corner in corners:
        for run in POWER_RUNS:
            for state in STATES:
                chosen_netlist = kit if run == KIT else netlist
                folder = work / "power" / chosen_netlist.kind / corner.name / f"{run.name}_{state}"
                jobs.append((corner, run, state, chosen_netlist, folder))
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        statics = list(pool.map(lambda job: run_static(*job), jobs))
    failed = report_power(statics, corners, netlist.kind)
    print(f"static power: {sum(static.cpu for static in statics):.1f} s ngspice CPU in all")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
