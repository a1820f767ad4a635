"""Retention testbench of the sleep cells, run by signoff as a command bench on the extracted netlist."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cells import ssk_dffr_x1
from ssvbb import subckt

CELLS = ("SSK_INV_X1", "VBB_INV_X1", "SSK_DFFR_X1")
OUTPUT_SIDE = ("VBB_INV_X1",)
INVERTER_PORTS = ("a", "s", "sb", "y", "vdd", "vss")
FLIP_FLOP_PORTS = ("clk", "d", "rb", "s", "sb", "q", "vdd", "vss")
OUTPUT_STAGE = "out"
STATE_NETS = ("clkb", "enb", "en", "gckb", "gck", "sa", "sx", "q")

# stimulus in ns: rising CLK at FIRST_EDGE + k * PERIOD, S and SB 2 ns and D 3 ns after an edge
PERIOD = 10.0
FIRST_EDGE = 5.0
RAMP = 0.1
SLEEP_NS = 1000.0
STOP_NS = 30000.0
LOAD = "5f"

# steps: clocked runs, the stopped clock, and the hold before each operating point
RUN_STEP = "1n"
# nothing switches through the stop, and 5 ns steps gave the same Q to 7 digits at 6 times the CPU
STOP_STEP = "100n"
HOLD_US = 1000.0
HOLD_STEP = "5u"

MEASURES = "Measurements for Transient Analysis"
MEASURE = re.compile(r"^([a-z]\w*)\s*=\s*(\S+)((?:\s+(?:at|targ|trig)=\s*\S+)*)\s*$")
ECHO = re.compile(r"^(oplevel|opcurrent) (\S+) (\S+)$")
TROUBLE = re.compile(r"error|fail|abort|too small|singular|cannot|can't|not found|unknown|no such", re.IGNORECASE)
FAILED = re.compile(r"^error: measure\s+(\w+)\b|^\s*\.measure\s+\w+\s+(\w+)\b.*failed!\s*$", re.IGNORECASE)
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)


class RetentionError(RuntimeError):
    pass


# stimulus

def level_text(level):
    return "{vdd}" if level else "0"


@dataclass(frozen=True)
class Source:
    """A driven node: its level at 0 and its changes as (ns, level), each a straight ramp of ramp ns."""
    node: str
    start: int
    changes: tuple = ()
    ramp: float = RAMP

    def pwl(self):
        points = [(0.0, self.start)]
        level, free = self.start, 0.0
        for time, new in sorted(self.changes):
            if new not in (0, 1) or new == level:
                raise RetentionError(f"{self.node}: change to {new} at {time:g} ns is no edge")
            if time < free:
                raise RetentionError(f"{self.node}: edge at {time:g} ns starts inside the ramp before it")
            points += [(time, level), (time + self.ramp, new)]
            level, free = new, time + self.ramp
        return "pwl(" + " ".join(f"{time:.6g}n {level_text(value)}" for time, value in points) + ")"

    def level_at(self, time):
        """Logic level at time, switched at the middle of each ramp."""
        level = self.start
        for moment, new in sorted(self.changes):
            if moment + self.ramp / 2 <= time:
                level = new
        return level

    def line(self):
        return f"v_{self.node} {self.node} 0 {self.pwl()}"


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def clock(last, stopped=(), ramp=RAMP, node="clk"):
    """Rising edges 0 to last; stopped maps an edge to the extra periods that CLK then stays high."""
    held = dict(stopped)
    changes, index = [], 0
    while index <= last:
        extra = held.get(index, 0)
        changes += [(edge_time(index), 1), (edge_time(index) + PERIOD / 2 + extra * PERIOD, 0)]
        index += 1 + extra
    return Source(node, 0, tuple(changes), ramp)


def toggling(node, first_level, last, ramp=RAMP):
    """Data that edge k captures as first_level when k is even and its inverse when odd."""
    changes = [(edge_time(index) - PERIOD + 3.0, (first_level + index) % 2) for index in range(1, last + 1)]
    return Source(node, first_level, tuple(changes), ramp)


# ngspice

@dataclass(frozen=True)
class Bench:
    """Where and on what the runs of one corner work: signoff's header and netlist, the run folder and VDD."""
    header: Path
    netlist: Path
    folder: Path
    vdd: float

    def includes(self):
        return [f".include {self.header}", f".include {self.netlist}"]


def spiceinit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def failed_measure(line):
    """The name of a measure that ngspice reports as failed on this line, else None."""
    match = FAILED.search(line)
    return match and (match.group(1) or match.group(2)).lower()


def screen(stdout, stderr, status, name, optional=()):
    if status != 0:
        raise RetentionError(f"{name}: ngspice exited with status {status}")
    for line in (stdout + "\n" + stderr).splitlines():
        if TROUBLE.search(line) and failed_measure(line) not in optional:
            raise RetentionError(f"{name}: ngspice reported: {line.strip()}")


def simulate(folder, name, text, optional=()):
    """ngspice on one deck in folder, with the kit's .spiceinit beside it; returns its output.

    Measures named in optional may fail, and every other failure raises."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copyfile(spiceinit(), folder / ".spiceinit")
    except FileNotFoundError:
        raise RetentionError(f"{spiceinit()}: the kit's .spiceinit is missing") from None
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise RetentionError("ngspice is not on the PATH") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    screen(done.stdout, done.stderr, done.returncode, name, optional)
    return done.stdout


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise RetentionError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RetentionError(f"{name} is {text}")
    return value


def measures_of(stdout, expected, optional=()):
    """Every expected measure of the one measure block as a number, and those of optional that ngspice found.

    A line of the block that is neither a measure nor the failure of an optional one ends it."""
    lines = stdout.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == MEASURES]
    if len(starts) != 1:
        raise RetentionError(f"expected one block of measures, found {len(starts)}")
    found = {}
    for line in lines[starts[0] + 1:]:
        stripped = line.strip()
        if not stripped or failed_measure(stripped) in optional:
            continue
        match = MEASURE.match(stripped)
        if not match:
            break
        name = match.group(1)
        if name in found or name not in expected and name not in optional:
            raise RetentionError(f"measure {name} is unexpected or given twice")
        found[name] = number(name, match.group(2))
    missing = [name for name in expected if name not in found]
    if missing:
        raise RetentionError(f"{len(missing)} measures missing, first {missing[0]}")
    return found


def operating_point_of(stdout, levels, currents, refuse_fallback=False):
    """Node levels and source currents echoed after op, each expected name exactly once.

    Newton from a stored state that needed gmin or source stepping started from no state, so a
    caller that set the state by .nodeset refuses it."""
    if refuse_fallback:
        for line in stdout.splitlines():
            if FALLBACK.search(line):
                raise RetentionError(f"Newton from the stored state did not converge: {line.strip()}")
    found = {"oplevel": {}, "opcurrent": {}}
    for line in stdout.splitlines():
        stripped = line.strip()
        if not stripped.startswith(("oplevel", "opcurrent")):
            continue
        match = ECHO.match(stripped)
        if not match:
            raise RetentionError(f"unparsed line of the operating point: {stripped!r}")
        kind, name, text = match.groups()
        if name in found[kind]:
            raise RetentionError(f"{kind} {name} is given twice")
        found[kind][name] = number(f"{kind} {name}", text)
    for kind, expected in (("oplevel", levels), ("opcurrent", currents)):
        missing = [name for name in expected if name not in found[kind]]
        if missing:
            raise RetentionError(f"{len(missing)} {kind} values missing, first {missing[0]}")
    return found["oplevel"], found["opcurrent"]


def nodes_of(text, cell):
    try:
        return subckt.ports_and_nodes(text, cell)
    except subckt.SubcktError as error:
        raise RetentionError(f"the netlist has {error}") from None


# figures

def distance_mv(level, rail, vdd):
    return abs(level - rail * vdd) * 1e3


def share_pct(level, rail, vdd):
    return abs(level - rail * vdd) / vdd * 100


def delivered_pw(levels, currents, sources):
    """pW that the sources deliver at their DC levels, supplies and inputs alike (gate tunnelling enters there)."""
    return sum(-levels[node] * currents[node] * 1e12 for node in sources)


@dataclass
class Figures:
    """Lines 'name = value' for signoff in the order added, and notes for the log."""
    values: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def add(self, name, value):
        if not math.isfinite(value):
            raise RetentionError(f"{name} is {value}")
        self.values.append((name, value))

    def of(self, name):
        return [value for key, value in self.values if key == name]

    def lines(self):
        return [f"{name} = {value:.6g}" for name, value in self.values]


def power_figures(power, figures):
    for state in (0, 1):
        active, asleep = power[(state, False)], power[(state, True)]
        figures.add("active_power_pw", active)
        figures.add("sleep_power_pw", asleep)
        figures.add("sleep_to_active_power", asleep / active if active > 0 else math.inf)


# stack nodes

@dataclass(frozen=True)
class Node:
    name: str
    rail: int
    role: str


def clock_nets(stage):
    devices = {device.name: device for device in stage.devices}
    low, high = devices.get(f"{stage.name}_MN2C"), devices.get(f"{stage.name}_MP2C")
    return (low.g.lower(), high.g.lower()) if low and high else None


def stage_nodes(stage, levels, asleep):
    """The two stack nodes of a sleepy stage whose sleep devices bypass the rail-side halves, each
    judged, held or on.

    Awake, every sleep device is on and both nodes are judged at their rails. Asleep, the network on
    the side away from the output has the supply across it and is judged. The output of a disabled
    clocked inverter sits at the rail of its other network, which has nothing across it and is held (X1)."""
    output = levels[stage.output.lower()]
    clocks = clock_nets(stage)
    disabled = clocks is not None and not (levels[clocks[0]] == 1 and levels[clocks[1]] == 0)
    found = []
    for node, rail in ((f"{stage.name}_xp", 1), (f"{stage.name}_xn", 0)):
        if not asleep or output != rail:
            role = "judged"
        else:
            role = "held" if disabled else "on"
        found.append(Node(node, rail, role))
    return found


def inverter_nodes(cell, level, asleep, levels, vdd, figures):
    """XP and XN of an inverter by topology: rail-side sleep devices as a one-stage sleepy stack, output-side
    ones (W6) judged on the off network only, which follows Y awake and sits near its rail asleep."""
    output = 1 - level
    off, rail = ("xn", 0) if output else ("xp", 1)
    if cell not in OUTPUT_SIDE:
        for node, node_rail in (("xp", 1), ("xn", 0)):
            if not asleep:
                figures.add("active_node_mv", distance_mv(levels[node], node_rail, vdd))
            elif node == off:
                figures.add("sleep_node_mv", distance_mv(levels[node], node_rail, vdd))
    elif asleep:
        figures.add("sleep_node_mv", distance_mv(levels[off], rail, vdd))
    else:
        figures.add("active_off_node_share", share_pct(levels[off], rail, vdd) / 100)


def flip_flop_levels(state, asleep):
    """Logic level of every net that a stage drives or reads, with CLK low, D = Q and RB released."""
    enable = 0 if asleep else 1
    return {"clk": 0, "clkb": 1, "d": state, "rb": 1, "s": int(asleep), "sb": enable,
            "enb": 1 - enable, "en": enable, "gckb": 1, "gck": 0,
            "sa": state, "sx": 1 - state, "q": state}


def flip_flop_nodes(found, state, asleep, vdd, figures, stages):
    mode = "sleep" if asleep else "active"
    levels = flip_flop_levels(state, asleep)
    for net in STATE_NETS:
        figures.add("op_level_from_rail_pct", share_pct(found[net], levels[net], vdd))
    if asleep:
        figures.add("sleep_output_from_rail_pct", share_pct(found["q"], state, vdd))

    for stage in stages:
        for node in stage_nodes(stage, levels, asleep):
            value = distance_mv(found[node.name], node.rail, vdd)
            figures.notes.append(f"Q {state} {mode} {node.name:<8} {found[node.name]:.6f} V "
                                 f"{value:10.4f} mV {node.role}")
            if node.role == "held":
                figures.add("sleep_held_node_mv", value)
            elif node.role == "judged":
                kind = "out_node" if stage.name == OUTPUT_STAGE else "node"
                figures.add(f"{mode}_{kind}_mv", value)

    for node, rail in (("vvdd", 1), ("vvss", 0)):
        figures.add(f"{mode}_rail_mv", distance_mv(found[node], rail, vdd))


# operating points

def op_text(bench, title, cell, ports, drive, probes, nodeset=None):
    """One instance at DC, every driven port on its own source, levels and currents echoed after op."""
    lines = [title, *bench.includes(), ""]
    lines += [f"v_{port} {port} 0 {level_text(drive[port])}" for port in ports if port in drive]
    lines.append(f"xdut {' '.join(ports)} {cell}")
    if nodeset:
        items = [f"v({probe})={value:.9g}" for probe, value in sorted(nodeset.items())]
        lines += [".nodeset " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f'echo "oplevel {name} $&v({node})"' for name, node in probes]
    lines += [f'echo "opcurrent {port} $&i(v_{port})"' for port in drive]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def inverter_operating_points(bench, cell, figures):
    power = {}
    for asleep in (False, True):
        mode = "sleep" if asleep else "active"
        for level in (0, 1):
            drive = {"a": level, "s": int(asleep), "sb": 1 - int(asleep), "vdd": 1, "vss": 0}
            probes = [(port, port) for port in INVERTER_PORTS] + [(node, f"xdut.{node}") for node in ("xp", "xn")]
            text = op_text(bench, f"{cell} at A = {level}, {mode}", cell, INVERTER_PORTS, drive, probes)
            levels, currents = operating_point_of(simulate(bench.folder, f"op_a{level}_{mode}", text),
                                                  [name for name, _ in probes], list(drive))
            power[(level, asleep)] = delivered_pw(levels, currents, drive)
            figures.notes.append(f"{cell} A {level} {mode}: Y {levels['y']:.4f} V, XP {levels['xp']:.4f} V, "
                                 f"XN {levels['xn']:.4f} V, {power[(level, asleep)]:.2f} pW")
            inverter_nodes(cell, level, asleep, levels, bench.vdd, figures)
            if asleep:
                figures.add("sleep_output_from_rail_pct", share_pct(levels["y"], 1 - level, bench.vdd))
    power_figures(power, figures)


def hold_sources(state, asleep):
    """Reset, two edges that store state, then asleep or awake with CLK low for good."""
    return (clock(4), Source("rb", 0, ((12.0, 1),)), Source("d", state),
            Source("sb", 1, ((37.0, 0),) if asleep else ()), Source("s", 0, ((47.0, 1),) if asleep else ()))


def hold_text(bench, state, asleep, ports, ends):
    lines = [f"SSK_DFFR_X1 holding {state} {'asleep' if asleep else 'awake'}", *bench.includes(), "",
             *(source.line() for source in hold_sources(state, asleep)), "v_vdd vdd 0 {vdd}", "v_vss vss 0 0",
             f"xdut {' '.join(ports)} SSK_DFFR_X1", ""]
    lines += [f".measure tran {key} find v({probe}) at={HOLD_US:g}u" for probe, key in ends.items()]
    # the virtual rails of a sleeping cell settle over milliseconds, and gear keeps the long steps quiet
    lines += ["", ".option method=gear", ".control", "set num_threads=1", f"tran 10n {HOLD_US + 10:g}u 0 {HOLD_STEP}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def flip_flop_point(bench, state, asleep, ports, inner):
    """The stored state held for HOLD_US, then .op from every node's level at its end."""
    mode = "sleep" if asleep else "active"
    probes = ["q"] + [f"xdut.{node}" for node in inner]
    ends = {probe: f"end_{index}" for index, probe in enumerate(probes)}
    text = hold_text(bench, state, asleep, ports, ends)
    measured = measures_of(simulate(bench.folder, f"hold_q{state}_{mode}", text), list(ends.values()))

    levels = flip_flop_levels(state, asleep)
    driven = [port for port in ports if port != "q"]
    drive = {port: levels.get(port, 1 if port == "vdd" else 0) for port in driven}
    named = [("q", "q")] + [(node, f"xdut.{node}") for node in inner] + [(port, port) for port in driven]
    nodeset = {probe: measured[key] for probe, key in ends.items()}
    text = op_text(bench, f"SSK_DFFR_X1 at Q = {state}, {mode}", "SSK_DFFR_X1", ports, drive, named, nodeset)
    return operating_point_of(simulate(bench.folder, f"op_q{state}_{mode}", text), [name for name, _ in named],
                              driven, refuse_fallback=True)


def flip_flop_netlist(text):
    ports, nodes = nodes_of(text, "SSK_DFFR_X1")
    if ports != FLIP_FLOP_PORTS:
        raise RetentionError(f"SSK_DFFR_X1 has ports {' '.join(ports)}, the bench expects {' '.join(FLIP_FLOP_PORTS)}")
    needed = {f"{stage.name}_{side}" for stage in ssk_dffr_x1.SLEEPY for side in ("xp", "xn")} | {"vvdd", "vvss"}
    missing = sorted(needed - nodes)
    if missing:
        raise RetentionError(f"SSK_DFFR_X1 has no node {missing[0]}, which must carry a Metal1 label")
    return ports, sorted(nodes - set(ports))


def flip_flop_operating_points(bench, figures):
    ports, inner = flip_flop_netlist(bench.netlist.read_text())
    power = {}
    for asleep in (False, True):
        mode = "sleep" if asleep else "active"
        for state in (0, 1):
            found, currents = flip_flop_point(bench, state, asleep, ports, inner)
            power[(state, asleep)] = delivered_pw(found, currents, currents)
            figures.notes.append(f"SSK_DFFR_X1 Q {state} {mode}: Q {found['q']:.4f} V, VVDD {found['vvdd']:.4f} V, "
                                 f"VVSS {found['vvss']:.4f} V, {power[(state, asleep)]:.2f} pW")
            flip_flop_nodes(found, state, asleep, bench.vdd, figures, ssk_dffr_x1.SLEEPY)
    power_figures(power, figures)


# transients

def run_text(bench, title, instances, sources, measures, step, stop):
    lines = [title, *bench.includes(), "", "v_vdd vdd 0 {vdd}", "v_vss vss 0 0",
             *(source.line() for source in sources), *instances, "", *measures, "",
             ".control", "set num_threads=1", f"tran 10p {stop:g}n 0 {step}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def window(name, node, start, end, sense):
    """max or min of node over [start, end] ns, with a find at end that fails a run stopping short of it.

    A max or min whose window passes the end of the run reads 0 without an error."""
    return ([f".measure tran {name}_{sense} {sense} v({node}) from={start:g}n to={end:g}n",
             f".measure tran {name}_end find v({node}) at={end:g}n"], [f"{name}_{sense}", f"{name}_end"])


def sense_for(level):
    """The measure that finds the worst level of a node held at level."""
    return "min" if level else "max"


# inverters: A = 0 and A = 1 held through entry, 1 us asleep and the wake, then two input edges
INVERTER_ENTRY = 17.0
INVERTER_WAKE = INVERTER_ENTRY + 10.0 + SLEEP_NS + 10.0
INVERTER_TOGGLES = (INVERTER_WAKE + 8.0, INVERTER_WAKE + 18.0)
INVERTER_STOP = INVERTER_TOGGLES[1] + 10.0
INVERTER_SAMPLES = tuple(time - 1.0 for time in INVERTER_TOGGLES + (INVERTER_STOP,))


def inverter_transient_text(bench, cell):
    sources = [Source("sb", 1, ((INVERTER_ENTRY, 0), (INVERTER_WAKE, 1))),
               Source("s", 0, ((INVERTER_ENTRY + 10.0, 1), (INVERTER_WAKE - 10.0, 0)))]
    instances, measures, expected = [], [], []
    for level in (0, 1):
        sources.append(Source(f"a{level}", level, ((INVERTER_TOGGLES[0], 1 - level), (INVERTER_TOGGLES[1], level))))
        instances += [f"xa{level} a{level} s sb y{level} vdd vss {cell}", f"c_y{level} y{level} 0 {LOAD}"]
        lines, names = window(f"hold{level}", f"y{level}", INVERTER_ENTRY, INVERTER_TOGGLES[0], sense_for(1 - level))
        measures += lines
        expected += names
        for index, moment in enumerate(INVERTER_SAMPLES):
            measures.append(f".measure tran wake{level}_{index} find v(y{level}) at={moment:g}n")
            expected.append(f"wake{level}_{index}")
    text = run_text(bench, f"{cell}: inputs held through 1 us of sleep, then two edges after the wake",
                    instances, sources, measures, RUN_STEP, INVERTER_STOP)
    return text, expected


def inverter_transient_figures(found, vdd, figures):
    for level in (0, 1):
        output = 1 - level
        figures.add("hold_output_from_rail_pct", share_pct(found[f"hold{level}_{sense_for(output)}"], output, vdd))
        for index, wanted in enumerate((output, level, output)):
            figures.add("wake_output_from_rail_pct", share_pct(found[f"wake{level}_{index}"], wanted, vdd))


# flip-flop: Q = 1 and Q = 0 stored by edge 1, SB low after it and S after edge 2, 1 us asleep with CLK
# running, S low after edge SLEEP_EDGE and SB high after the next, with CLK high for Q = 1 and low for Q = 0
ENTRY = edge_time(1) + 2.0
SLEEP = edge_time(2) + 2.0
SLEEP_EDGE = 2 + int(SLEEP_NS / PERIOD)
WAKE_EDGE = SLEEP_EDGE + 1
WAKES = {1: edge_time(WAKE_EDGE) + 2.0, 0: edge_time(WAKE_EDGE) + 7.0}
CAPTURE_EDGES = (0, 1, WAKE_EDGE + 1, WAKE_EDGE + 2)
RUN_STOP = edge_time(CAPTURE_EDGES[-1]) + 7.0


def flip_flop_transient_text(bench):
    last = CAPTURE_EDGES[-1]
    sources = [clock(last), Source("rb", 0, ((2.0, 1),))]
    instances, measures, expected = [], [], []
    for state in (1, 0):
        tag = f"hold{state}"
        sources += [toggling(f"d{state}", 1 - state, last),
                    Source(f"sb{state}", 1, ((ENTRY, 0), (WAKES[state], 1))),
                    Source(f"s{state}", 0, ((SLEEP, 1), (SLEEP + SLEEP_NS, 0)))]
        instances += [f"x{tag} clk d{state} rb s{state} sb{state} q{state} vdd vss SSK_DFFR_X1",
                      f"c_q{state} q{state} 0 {LOAD}"]
        for lines, names in (window(f"{tag}_q", f"q{state}", edge_time(1) + 3.0, edge_time(WAKE_EDGE + 1),
                                    sense_for(state)),
                             window(f"{tag}_gck", f"x{tag}.gck", edge_time(2) - 4.0, edge_time(WAKE_EDGE + 1) - 0.1,
                                    "max")):
            measures += lines
            expected += names
        for edge in CAPTURE_EDGES:
            measures.append(f".measure tran {tag}_capture{edge} find v(q{state}) at={edge_time(edge) + 6.0:g}n")
            expected.append(f"{tag}_capture{edge}")
    title = "SSK_DFFR_X1: Q = 1 and Q = 0 through 1 us of sleep with CLK running, woken with CLK high and low"
    return run_text(bench, title, instances, sources, measures, RUN_STEP, RUN_STOP), expected


def flip_flop_transient_figures(found, vdd, figures):
    for state in (1, 0):
        tag = f"hold{state}"
        data = toggling("d", 1 - state, CAPTURE_EDGES[-1])
        figures.add("hold_q_from_rail_pct", share_pct(found[f"{tag}_q_{sense_for(state)}"], state, vdd))
        figures.add("sleep_gck_from_rail_pct", share_pct(found[f"{tag}_gck_max"], 0, vdd))
        for edge in CAPTURE_EDGES:
            figures.add("capture_q_from_rail_pct", share_pct(found[f"{tag}_capture{edge}"],
                                                             data.level_at(edge_time(edge)), vdd))


# stopped clock (F1): SB falls 2 ns after edge 1 and CLK stays high for STOP_NS, then runs on into sleep
STOP_PERIODS = int(STOP_NS / PERIOD)
RESUME_EDGE = 2 + STOP_PERIODS
STOP_END = edge_time(RESUME_EDGE + 2) + 5.0


def stopped_clock_text(bench):
    sources = [clock(RESUME_EDGE + 2, stopped=((1, STOP_PERIODS),)), Source("rb", 0, ((2.0, 1),))]
    instances, measures, expected = [], [], []
    for state in (1, 0):
        tag = f"stop{state}"
        sources += [Source(f"d{state}", 1 - state, ((edge_time(0) + 3.0, state), (edge_time(1) + 3.0, 1 - state))),
                    Source(f"sb{state}", 1, ((ENTRY, 0),)),
                    Source(f"s{state}", 0, ((edge_time(RESUME_EDGE) + 2.0, 1),))]
        instances += [f"x{tag} clk d{state} rb s{state} sb{state} q{state} vdd vss SSK_DFFR_X1",
                      f"c_q{state} q{state} 0 {LOAD}"]
        lines, names = window(f"{tag}_q", f"q{state}", edge_time(1) + 3.0, STOP_END - 0.5, sense_for(state))
        measures += lines
        expected += names
    title = "SSK_DFFR_X1: CLK stopped high for 30 us after SB falls, then sleep with CLK running"
    return run_text(bench, title, instances, sources, measures, STOP_STEP, STOP_END), expected


def stopped_clock_figures(found, vdd, figures):
    for state in (1, 0):
        figures.add("stop_q_from_rail_pct", share_pct(found[f"stop{state}_q_{sense_for(state)}"], state, vdd))


# command

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RetentionError(f"{missing[0]} is not set; signoff runs this bench as a command")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise RetentionError(f"{name} names no file: {os.environ[name]}")
    return Bench(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                 Path(os.environ["SIGNOFF_DIR"]), number("SIGNOFF_VDD", os.environ["SIGNOFF_VDD"]))


def run(cell, bench):
    figures = Figures()
    if cell == "SSK_DFFR_X1":
        flip_flop_operating_points(bench, figures)
        text, expected = flip_flop_transient_text(bench)
        found = measures_of(simulate(bench.folder, "transient", text), expected)
        flip_flop_transient_figures(found, bench.vdd, figures)
        text, expected = stopped_clock_text(bench)
        found = measures_of(simulate(bench.folder, "stopped_clock", text), expected)
        stopped_clock_figures(found, bench.vdd, figures)
        return figures

    ports, _ = nodes_of(bench.netlist.read_text(), cell)
    if ports != INVERTER_PORTS:
        raise RetentionError(f"{cell} has ports {' '.join(ports)}, the bench expects {' '.join(INVERTER_PORTS)}")
    inverter_operating_points(bench, cell, figures)
    text, expected = inverter_transient_text(bench, cell)
    inverter_transient_figures(measures_of(simulate(bench.folder, "transient", text), expected), bench.vdd, figures)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ssvbb.retention")
    parser.add_argument("cell", choices=CELLS)
    args = parser.parse_args(argv)
    try:
        figures = run(args.cell, environment())
    except RetentionError as error:
        print(f"retention {args.cell}: {error}", file=sys.stderr)
        return 1
    for line in figures.notes + figures.lines():
        print(line)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
