"""Sequential arcs of a flip-flop with a synchronous enable and an asynchronous clear."""

import importlib
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise, logic, subckt
from .characterise import CharacteriseError, Job

# constraint kinds: the pin that moves, its level before the move, the initial IQ, where the move lies
# against the clock edge, and the IQ that a pass leaves
SENSES = ("rise", "fall")


@dataclass(frozen=True)
class FlipFlop:
    """The pins of a flip-flop by role, read from its cell module."""

    cell: characterise.Cell
    clock: str
    data: str
    enable: str
    clear: str
    output: str
    stored: dict
    master: dict
    master_powered: str
    state: dict
    latched: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Search:
    """One constraint table: a pin moves before (setup, recovery) or after (hold, removal) the clock edge.

    A mirror watches the same move as the other table of its job with the pass turned round, so it is
    read from that table's runs and has no seed. With settled_before, the pin starts at the stored level
    and takes the level of the edge that many ns ahead of it.
    """

    pin: str
    kind: str
    sense: str
    before: bool
    start: dict
    iq: int
    passed: int
    seed: float = None
    mirror: bool = False
    settled_before: float = None


def flip_flop_of(module_name, cell):
    """The flip-flop description of a cell module, or None for a combinational cell."""
    module = importlib.import_module(module_name)
    state = getattr(module, "FLIP_FLOP", None)
    if state is None:
        return None
    return describe(cell, state, getattr(module, "STORED", None), getattr(module, "MASTER_LEVELS", {}),
                    getattr(module, "MASTER_POWERED", "1"), getattr(module, "LATCHED", {}))


def describe(cell, state, stored, master, master_powered, latched=None):
    """Roles of the pins from the Liberty state; refuses what the characteriser cannot take."""
    for key in ("clocked_on", "next_state", "clear"):
        if not isinstance(state.get(key), str):
            raise CharacteriseError(f"{cell.name}: FLIP_FLOP has no {key}")
    if not stored:
        raise CharacteriseError(f"{cell.name}: no STORED node levels")
    clock = state["clocked_on"]
    clear = logic.variables(state["clear"])
    if len(clear) != 1 or logic.evaluate(state["clear"], {clear[0]: 1}) or not logic.evaluate(state["clear"],
                                                                                              {clear[0]: 0}):
        raise CharacteriseError(f"{cell.name}: clear {state['clear']!r} is not one active-low pin")
    names = logic.variables(state["next_state"])
    inputs = [name for name in names if name != "IQ"]
    if len(inputs) != 2 or "IQ" not in names:
        raise CharacteriseError(f"{cell.name}: next_state {state['next_state']!r} is not data with an enable")

    def holds_when_low(name):
        others = [other for other in inputs if other != name] + ["IQ"]
        return all(bool(logic.evaluate(state["next_state"], {**values, name: 0})) == bool(values["IQ"])
                   for values in logic.states(others))

    enable = [name for name in inputs if holds_when_low(name)]
    if len(enable) != 1:
        raise CharacteriseError(f"{cell.name}: next_state {state['next_state']!r} has no single enable")
    data = [name for name in inputs if name != enable[0]][0]
    outputs = [pin for pin, function in cell.functions.items() if function == "IQ"]
    if len(outputs) != 1:
        raise CharacteriseError(f"{cell.name}: no single output with function IQ")
    for pin in (clock, data, enable[0], clear[0]):
        if pin not in cell.inputs:
            raise CharacteriseError(f"{cell.name}: {pin} is not an input")
    for name, follows in (latched or {}).items():
        if follows not in cell.inputs:
            raise CharacteriseError(f"{cell.name}: latched {name} follows {follows}, which is not an input")
    return FlipFlop(cell, clock, data, enable[0], clear[0], outputs[0], dict(stored), dict(master or {}),
                    master_powered, dict(state), dict(latched or {}))


# stored states

def node_levels(flop, pins, iq, vdd, history=False):
    """Levels of a settled stored state: storage nodes, and the master while it is powered.

    A latch inside the cell takes the level of the pin it follows. While the clock is high it can
    hold the other level, but only from a change of that pin after a rising edge to the next falling
    edge, so the settled state is the one that leaks. With history, a powered-down master starts
    from the levels it had while powered, as it does after a sleep entry.
    """
    values = {**pins, "IQ": iq}
    for name, follows in flop.latched.items():
        values[name] = pins[follows]
    nodes = dict(flop.stored)
    if history or logic.evaluate(flop.master_powered, values):
        nodes.update(flop.master)
    return {node: vdd if logic.evaluate(text, values) else 0.0 for node, text in nodes.items()}


def probe(flop, node, instance="xdut"):
    return f"v({node})" if node in flop.cell.ports else f"v({instance}.{node})"


def initial(flop, pins, iq, vdd, history=False):
    levels = node_levels(flop, pins, iq, vdd, history)
    return ".ic " + " ".join(f"{probe(flop, node)}={level:g}" for node, level in sorted(levels.items()))


def mode_state(settings, mode):
    pins = settings["library"]["sleep_pins"]
    text = settings["library"]["modes"].get(mode)
    if text is None:
        raise CharacteriseError(f"no mode {mode}")
    states = [state for state in logic.states(pins) if logic.evaluate(text, state)]
    if len(states) != 1:
        raise CharacteriseError(f"mode {mode} ({text}) must fix every sleep pin")
    return states[0]


def pins_of(flop, settings, mode="active", **levels):
    values = {pin: 0 for pin in flop.cell.inputs}
    values.update(mode_state(settings, mode))
    values[flop.clear] = 1
    values.update(levels)
    return values


# decks: every moving source is a pwl that alter reshapes before each run, because reset would read
# the model library again, which took 0.33 s of the 0.58 s of a search run

def ramp(settings, slew):
    return characterise.ramp_time(slew, settings)


def wave(start, count):
    """A placeholder pwl with count ramps from level start (0 or 1), reshaped by reshape() before each run."""
    level, other = ("{vdd}", "0") if start else ("0", "{vdd}")
    points = ["0", level]
    for index in range(count):
        points += [f"{index + 1}n", level, f"{index + 1.1:g}n", other]
        level, other = other, level
    return "pwl(" + " ".join(points) + ")"


def seconds(value):
    """A pwl time token: a number of ns, or the name of a control vector that holds seconds."""
    return f"$&{value}" if isinstance(value, str) else f"{value * 1e-9:.6g}"


def reshape(pin, start, events, vdd):
    """The alter line of a pin: ramps at each (begin, end), each a number of ns or a vector name."""
    level, other = (vdd, 0.0) if start else (0.0, vdd)
    points = ["0", f"{level:g}"]
    for begin, finish in events:
        points += [seconds(begin), f"{level:g}", seconds(finish), f"{other:g}"]
        level, other = other, level
    return f"alter @v_{pin}[pwl] = [ {' '.join(points)} ]"


def loaded(flop, load):
    return f"alter @c_{flop.output}[capacitance] = {load * 1e-12:.6g}"


# the searched table of a constraint job
TAG = "table"

# vectors made by let while a transient's plot is current die with destroy, so the search's live in const
SEARCH_VECTORS = ("ok", "t", "lo", "hi", "width", "found", "tries", "runs", "start", "move", "finish", "a2",
                  "a2end", "stopat", "last", "seed", "qend", "broken") + tuple(
    f"{TAG}_{i}_{j}" for i in range(3) for j in range(3))


def instance(flop, corner, netlist, title, sources, load=True):
    """The header, the supplies, a source on every input and the cell with a load on its outputs."""
    cell = flop.cell
    lines = characterise.header(cell, corner, netlist, title)
    lines.append(f".param vdd={corner.vdd:g}")
    for port in cell.supplies:
        level = "{vdd}" if cell.directions[port] == "power" else "0"
        lines.append(f"v_{port} {port} 0 {level}")
    for pin in cell.inputs:
        lines.append(f"v_{pin} {pin} 0 {sources[pin]}")
    if load:
        lines += [f"c_{pin} {pin} 0 1f" for pin in cell.outputs]
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    return lines


def deck(flop, corner, netlist, title, pins, iq, waves, control, start=None):
    """A deck from the settled stored state, or from the lines of start."""
    sources = {pin: waves.get(pin, "{vdd}" if pins[pin] else "0") for pin in flop.cell.inputs}
    lines = instance(flop, corner, netlist, title, sources)
    lines += start or [initial(flop, pins, iq, corner.vdd)]
    lines += [".control", "set noaskquit"] + [f"let {name} = 0" for name in SEARCH_VECTORS]
    lines += control + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def tran(settings, stop, step="max_step", load=None):
    """A transient a little past stop, because a measure at the very last point can fail.

    Under a load the output's slew sets the step, so that a fast edge at a light load is sampled
    finely enough for its 20 % to 80 % time.
    """
    sequential = settings["sequential"]
    largest = sequential[step]
    if load is not None:
        largest = min(largest, sequential["least_step"] + sequential["step_per_pf"] * load)
    return f"tran {settings['bench']['time_step']:g}n {stop + 0.05:.6g}n 0 {largest:.6g}n"


def search_tran(settings):
    """A search run's transient, to the vector last in seconds."""
    return f"tran {settings['bench']['time_step']:g}n $&last 0 {settings['sequential']['search_step']:g}n"


def measure(run, name, text):
    return [f"meas tran {name} {text}", f'echo "result {run} {name} $&{name}"']


def measured(run, measures):
    """The measure and echo lines of one run, the names that its results must hold, and the end of the run."""
    lines, names = [], []
    for name, text in measures:
        lines += measure(run, name, text)
        names.append((run, name))
    return lines + ["destroy all"], names


def settle_time(settings, load):
    sequential = settings["sequential"]
    return sequential["settle"] + sequential["settle_per_pf"] * load


def levels_at(corner, settings):
    thresholds = settings["thresholds"]
    vdd = corner.vdd
    return (thresholds["input"] / 100 * vdd, thresholds["output"] / 100 * vdd,
            thresholds["slew_lower"] / 100 * vdd, thresholds["slew_upper"] / 100 * vdd)


def delay_measures(flop, corner, settings, trigger, trigger_edge, count, edge):
    half, out, lower, upper = levels_at(corner, settings)
    first, last = (lower, upper) if edge == "rise" else (upper, lower)
    node = flop.output
    return [("delay", f"trig v({trigger}) val={half:g} {trigger_edge}={count} targ v({node}) val={out:g} {edge}=1"),
            ("slew", f"trig v({node}) val={first:g} {edge}=1 targ v({node}) val={last:g} {edge}=1")]


def judged(flop, passed, vdd, stop):
    """Control lines that leave ok at 1 when Q ends on the passing side, and count a lost measure."""
    return ["let qend = -1",
            f"meas tran qend find v({flop.output}) at={stop}",
            "if qend < -0.5", "  let broken = broken + 1", "end",
            "let ok = 0", f"if {passes('qend', passed, vdd)}", "  let ok = 1", "end", "destroy all"]


# clock to Q: a rising and then a falling capture in one run

def clock_job(flop, corner, netlist, settings, row):
    slew = settings["grid"]["slew"][row]
    length = ramp(settings, slew)
    sequential = settings["sequential"]
    vdd = corner.vdd
    pins = pins_of(flop, settings, **{flop.data: 1})
    waves = {flop.clock: wave(0, 3), flop.data: wave(1, 1)}
    control, expected, runs = [], [], []
    for column, load in enumerate(settings["grid"]["load"]):
        settle = settle_time(settings, load)
        first = sequential["lead"]
        fall = first + length + settle
        second = fall + length + sequential["reload"]
        stop = second + length + settle
        data = first + length + settle / 2
        run = f"clock_{column}"
        control += [reshape(flop.clock, 0, [(first, first + length), (fall, fall + length),
                                            (second, second + length)], vdd),
                    reshape(flop.data, 1, [(data, data + 0.05)], vdd),
                    loaded(flop, load), tran(settings, stop, load=load)]
        measures = []
        for edge, count in (("rise", 1), ("fall", 2)):
            for name, text in delay_measures(flop, corner, settings, flop.clock, "rise", count, edge):
                measures.append((f"{name}_{edge}", text))
        measures += [("charge_rise", f"integ i(v_VDD) from={first:.6g}n to={fall:.6g}n"),
                     ("charge_fall", f"integ i(v_VDD) from={second:.6g}n to={stop:.6g}n"),
                     ("start", "find i(v_VDD) at=0"),
                     ("final_rise", f"find v({flop.output}) at={fall:.6g}n"),
                     ("final_fall", f"find v({flop.output}) at={stop:.6g}n")]
        lines, names = measured(run, measures)
        control += lines
        expected += names
        runs.append({"run": run, "column": column, "load": load, "slew": slew,
                     "windows": {"rise": fall - first, "fall": stop - second}})
    text = deck(flop, corner, netlist, f"clock to {flop.output} at slew {slew:g} ns", pins, 0, waves, control)
    return Job(characterise.job_name(flop.cell, corner, f"clock{row}"), text, expected), runs


# clear: Q falls as the clear pin falls, in each mode and clock level

def clock_sides(flop, settings, mode):
    """Clock levels that can change a clear: both where the enable is high, only low where it gates the clock.

    With the enable low the internal clock stays low at either clock level, and the two levels gave
    the same clear delay to 0.01 %.
    """
    return (0, 1) if mode_state(settings, mode).get(flop.enable, 1) else (0,)


def clear_job(flop, corner, netlist, settings, mode, clock, row):
    slew = settings["grid"]["slew"][row]
    length = ramp(settings, slew)
    pins = pins_of(flop, settings, mode, **{flop.data: 1, flop.clock: clock})
    control, expected, runs = [], [], []
    for column, load in enumerate(settings["grid"]["load"]):
        first = settings["sequential"]["lead"]
        stop = first + length + settle_time(settings, load)
        run = f"clear_{column}"
        control += [reshape(flop.clear, 1, [(first, first + length)], corner.vdd), loaded(flop, load),
                    tran(settings, stop, load=load)]
        measures = delay_measures(flop, corner, settings, flop.clear, "fall", 1, "fall")
        measures += [("charge", f"integ i(v_VDD) from={first:.6g}n to={stop:.6g}n"),
                     ("start", "find i(v_VDD) at=0"),
                     ("final", f"find v({flop.output}) at={stop:.6g}n")]
        lines, names = measured(run, measures)
        control += lines
        expected += names
        runs.append({"run": run, "column": column, "load": load, "slew": slew, "window": stop - first})
    text = deck(flop, corner, netlist, f"clear in {mode} with {flop.clock} = {clock} at slew {slew:g} ns", pins, 1,
                {flop.clear: wave(1, 1)}, control)
    name = characterise.job_name(flop.cell, corner, f"clear.{mode}.{flop.clock}{clock}.{row}")
    return Job(name, text, expected), runs


# clocked start: after any clock edge the series nodes of the clocked inverters hold other levels than
# at the operating point for tens of ns, and a capture boundary hangs on them, so every search starts
# from the levels that a capture one cycle earlier leaves

def start_nodes(flop, netlist):
    """The nodes a search starts from: the outputs, then every node inside the cell."""
    cell = flop.cell
    try:
        ports, nodes = subckt.ports_and_nodes(Path(netlist).read_text(), cell.name)
    except OSError as error:
        raise CharacteriseError(f"{netlist}: {error.strerror}") from None
    except subckt.SubcktError as error:
        raise CharacteriseError(f"{netlist}: {error}") from None
    if ports != tuple(port.lower() for port in cell.ports):
        raise CharacteriseError(f"{netlist}: ports of {cell.name} are {' '.join(ports)}")
    return list(cell.outputs) + sorted(nodes - set(ports))


def clocked_pins(flop, pins, iq):
    """The pins at the earlier edge: where the search starts, with the data at IQ so that the edge keeps IQ.

    The enable keeps its level, because the sleep order holds SB low across at least two edges before
    it rises.
    """
    return {**pins, flop.data: iq}


def start_job(flop, corner, netlist, settings, name, pins, iq, slews, nodes):
    """At each slew, an edge that keeps IQ, the pins moving to where the search starts, and every node read."""
    if pins[flop.clock]:
        raise CharacteriseError(f"{name}: a search from a high clock has no clocked start")
    vdd = corner.vdd
    sequential = settings["sequential"]
    before = clocked_pins(flop, pins, iq)
    moving = [pin for pin in flop.cell.inputs if before[pin] != pins[pin]]
    waves = {flop.clock: wave(0, 2), **{pin: wave(before[pin], 1) for pin in moving}}
    control, expected = [], []
    for index, slew in enumerate(slews):
        length = ramp(settings, slew)
        rise = sequential["lead"]
        fall = rise + length + sequential["settle"]
        move = fall + length + sequential["settle"] / 2
        at = move + length + sequential["settle"] / 2
        control.append(reshape(flop.clock, 0, [(rise, rise + length), (fall, fall + length)], vdd))
        control += [reshape(pin, before[pin], [(move, move + length)], vdd) for pin in moving]
        control.append(tran(settings, at, step="search_step"))
        lines, names = measured(f"start{index}", [(f"n{number}", f"find {probe(flop, node)} at={at:.6g}n")
                                                  for number, node in enumerate(nodes)])
        control += lines
        expected += names
    title = f"clocked start of {name}"
    return Job(f"{name}.start", deck(flop, corner, netlist, title, before, iq, waves, control), expected)


def start_levels(flop, settings, values, index, nodes, pins, iq, vdd, what):
    """Every node's level after the earlier edge at one slew; the stored state must be the search's."""
    levels = [values[(f"start{index}", f"n{number}")] for number in range(len(nodes))]
    found = dict(zip(nodes, levels))
    for node, level in sorted(node_levels(flop, pins, iq, vdd).items()):
        if abs(found[node] - level) > settings["sequential"]["state_within"] * vdd:
            raise CharacteriseError(f"{what}: the earlier edge left {node} at {found[node]:g} V, not {level:g} V")
    return levels


def start_lines(flop, nodes, levels):
    """Every node set to its level through one parameter each, which alterparam can change."""
    lines = [f".param node{number}={level:.9g}" for number, level in enumerate(levels)]
    probes = [f"{probe(flop, node)}={{node{number}}}" for number, node in enumerate(nodes)]
    return lines + [".ic " + " ".join(probes[index:index + 6]) for index in range(0, len(probes), 6)]


def restart_lines(levels):
    """Control lines that move the start to other levels; reset reads the deck again with them."""
    return [f"alterparam node{number}={level:.9g}" for number, level in enumerate(levels)] + ["reset"]


def clocked_job(flop, corner, netlist, settings, name, title, pins, iq, waves, slews, parts, first, expected, nodes):
    """A search job after its start job: part i of the control lines runs from the clocked start at slews[i]."""
    before = start_job(flop, corner, netlist, settings, name, pins, iq, slews, nodes)

    def write(values):
        levels = [start_levels(flop, settings, values, index, nodes, pins, iq, corner.vdd, f"{title} at {corner.name}")
                  for index in range(len(slews))]
        control = list(first)
        for index, part in enumerate(parts):
            if index:
                control += restart_lines(levels[index])
            control += part
        return deck(flop, corner, netlist, title, pins, iq, waves, control, start_lines(flop, nodes, levels[0]))

    return Job(name, write, expected, before=before)


# constraints: a bisection in one ngspice process per table, each point seeded from its neighbours

def searches(flop, settings):
    """Groups of tables that share their runs: a setup and its hold, the recovery and the removal, and
    each data hold from the other stored level alone.

    A data hold from the other stored level must also switch the slave, so its boundary can lie later,
    and each data hold table takes the worse of the two.
    """
    sequential = settings["sequential"]
    seed = sequential["seed_setup"]
    groups = []
    for sense in SENSES:
        rising = sense == "rise"
        # data: a captured move shows because IQ starts at the level the data leaves
        start, iq = {flop.data: int(not rising)}, int(not rising)
        groups.append((Search(flop.data, "setup_rising", sense, True, start, iq, int(rising), seed),
                       Search(flop.data, "hold_rising", sense, False, start, iq, iq, mirror=True)))
        # data at the level of the edge after a change, as in a path that switches every cycle
        other = {flop.data: 1 - iq}
        groups.append((Search(flop.data, "hold_rising", sense, False, other, 1 - iq, iq, -seed,
                              settled_before=sequential["settled_before"]),))
        # enable: data differs from IQ, so a capture shows; a falling enable passes its setup when IQ is kept
        start = {flop.enable: int(not rising), flop.data: 1}
        groups.append((Search(flop.enable, "setup_rising", sense, True, start, 0, int(rising), seed),
                       Search(flop.enable, "hold_rising", sense, False, start, 0, int(not rising), mirror=True)))
    start = {flop.clear: 0, flop.data: 1}
    groups.append((Search(flop.clear, "recovery_rising", "rise", True, start, 0, 1, seed),
                   Search(flop.clear, "removal_rising", "rise", False, start, 0, 0, mirror=True)))
    return groups


def passes(node, passed, vdd):
    return f"{node} {'>' if passed else '<'} {vdd / 2:g}"


def bisection(sample, settings, seed_vector, run_lines, floor=None):
    """Control lines that find the least offset that passes, from seed_vector, and echo it with the
    greatest that fails.

    Passing is taken to be monotonic in the offset. The first trial is the seed, then the bracket
    grows by doubling away from it until it holds a pass and a fail, then it halves down to the
    resolution. run_lines(offset_vector) must leave 'ok' as 1 for a pass and 0 for a fail. Below
    floor nothing can be tried, so a pass there ends the search at floor.
    """
    sequential = settings["sequential"]
    step = sequential["bracket"]
    resolution = sequential["resolution"]
    limit = sequential["expansions"]
    least = f"{floor:.6g}" if floor is not None else None
    lines = [f"let t = {seed_vector}"]
    if least is not None:
        lines += [f"if t < {least}", f"  let t = {least}", "end"]
    lines += ["let runs = 0"] + run_lines("t") + ["let runs = runs + 1"]
    lines += ["if ok = 1", "  let hi = t", f"  let lo = t - {step:g}",
              "else", "  let lo = t", f"  let hi = t + {step:g}", "end",
              f"let width = {step:g}", "let found = 0", "let tries = 0"]
    if least is not None:
        lines += ["if ok = 1", f"  if t <= {least}", "    let found = 1", "    let lo = hi", "  end", "end",
                  f"if lo < {least}", f"  let lo = {least}", "end"]
    lines += [f"while found = 0 and tries < {limit}",
              "  if ok = 1", "    let t = lo", "  else", "    let t = hi", "  end"]
    lines += ["  " + line for line in run_lines("t")] + ["  let runs = runs + 1"]
    lines += ["  if ok = 1",
              "    if t = lo",
              "      let hi = lo",
              "      let width = width * 2",
              "      let lo = lo - width"]
    if least is not None:
        lines += ["      if hi <= " + least, "        let found = 1", "        let lo = hi", "      end",
                  "      if lo < " + least, "        let lo = " + least, "      end"]
    lines += ["    else",
              "      let found = 1",
              "    end",
              "  else",
              "    if t = hi",
              "      let lo = hi",
              "      let width = width * 2",
              "      let hi = hi + width",
              "    else",
              "      let found = 1",
              "    end",
              "  end",
              "  let tries = tries + 1",
              "end",
              f"while found = 1 and hi - lo > {resolution * 1.001:g}",
              "  let t = (lo + hi) / 2"]
    lines += ["  " + line for line in run_lines("t")] + ["  let runs = runs + 1"]
    lines += ["  if ok = 1", "    let hi = t", "  else", "    let lo = t", "  end", "end",
              f'echo "result {sample} value $&hi"',
              f'echo "result {sample} low $&lo"',
              f'echo "result {sample} runs $&runs"',
              f'echo "result {sample} found $&found"',
              f'echo "result {sample} broken $&broken"',
              f"let {seed_vector} = hi"]
    return lines


def seed_of(i, j):
    """The start of a table point's search: the plane through its searched neighbours."""
    if i == 0 and j == 0:
        return "seed"
    if i == 0:
        return f"{TAG}_0_{j - 1}" if j == 1 else f"2 * {TAG}_0_{j - 1} - {TAG}_0_{j - 2}"
    if j == 0:
        return f"{TAG}_{i - 1}_0" if i == 1 else f"2 * {TAG}_{i - 1}_0 - {TAG}_{i - 2}_0"
    return f"{TAG}_{i - 1}_{j} + {TAG}_{i}_{j - 1} - {TAG}_{i - 1}_{j - 1}"


def constraint_job(flop, corner, netlist, settings, group, nodes):
    """The searched 3 x 3 table (constrained slew by clock slew) of a group, in one process, each clock
    slew's column from the clocked start at that slew."""
    vdd = corner.vdd
    sequential = settings["sequential"]
    index = sequential["constraint_slew"]
    search = group[0]
    pins = pins_of(flop, settings, **search.start)
    level = search.start[search.pin]
    settled = search.settled_before
    lead = sequential["lead"] + (sequential["reach"] if settled is None else settled)
    columns, expected = [], []
    for j, clock_slew in enumerate(index):
        column = []
        for i, pin_slew in enumerate(index):
            pin_ramp, clock_ramp = ramp(settings, pin_slew), ramp(settings, clock_slew)
            edge = lead + pin_ramp / 2 + clock_ramp / 2
            stop = edge + clock_ramp / 2 + sequential["after"]
            sample = f"{TAG}_{i}_{j}"
            settling = [] if settled is None else [(edge - settled - pin_ramp / 2, edge - settled + pin_ramp / 2)]
            # the searched move starts once the pin has settled
            earliest = settling[-1][1] if settling else 0.0

            def run_lines(offset, edge=edge, pin_ramp=pin_ramp, clock_ramp=clock_ramp, stop=stop,
                          settling=settling, earliest=earliest):
                sign = "-" if search.before else "+"
                lines = [f"let move = {edge:.6g} {sign} {offset} - {pin_ramp / 2:.6g}",
                         f"if move < {earliest:.6g}", f"  let move = {earliest:.6g}", "end"]
                # nothing moves before the first ramp, so that time is cut down to the lead
                if settling:
                    lines.append("let start = 0")
                else:
                    lines += ["let start = move", f"if start > {edge - clock_ramp / 2:.6g}",
                              f"  let start = {edge - clock_ramp / 2:.6g}", "end",
                              f"let start = start - {sequential['lead']:.6g}", "if start < 0", "  let start = 0", "end"]
                lines += [f"let finish = (move - start + {pin_ramp:.6g}) * 1e-9",
                          "let move = (move - start) * 1e-9",
                          f"let a2 = ({edge - clock_ramp / 2:.6g} - start) * 1e-9",
                          f"let a2end = ({edge + clock_ramp / 2:.6g} - start) * 1e-9",
                          f"let stopat = ({stop:.6g} - start) * 1e-9",
                          f"let last = ({stop + 0.05:.6g} - start) * 1e-9",
                          reshape(flop.clock, 0, [("a2", "a2end")], vdd),
                          reshape(search.pin, level, settling + [("move", "finish")], vdd),
                          search_tran(settings)]
                return lines + judged(flop, search.passed, vdd, "$&stopat")

            column.append(f"let seed = {seed_of(i, j)}")
            column += bisection(sample, settings, "seed", run_lines)
            column.append(f"let {sample} = hi")
            expected += [(sample, name) for name in ("value", "low", "runs", "found", "broken")]
        columns.append(column)
    waves = {flop.clock: wave(0, 1), search.pin: wave(level, 1 if settled is None else 2)}
    title = " and ".join(f"{member.kind} of {member.pin} {member.sense}" for member in group)
    name = characterise.job_name(flop.cell, corner, f"{search.kind}.{search.pin}.{search.sense}.q{search.iq}")
    return clocked_job(flop, corner, netlist, settings, name, title, pins, search.iq, waves, index, columns,
                       [f"let seed = {search.seed:g}"], expected, nodes)


# pulse widths: the least high or low pulse that still does its work

def pulses(flop):
    """(pin, sense of the pulse, starting pins, initial IQ, IQ that a pass leaves), for both captured levels."""
    found = []
    for level in (1, 0):
        found.append((flop.clock, "rise", {flop.data: level}, 1 - level, level))
        found.append((flop.clock, "fall", {flop.data: level}, 1 - level, level))
        found.append((flop.clear, "fall", {flop.data: level}, 1, 0))
    return found


def pulse_job(flop, corner, netlist, settings, pin, sense, start, iq, passed, nodes):
    """A clock high pulse must capture, a clock low pulse must reload the master, a clear pulse must clear.

    A pulse narrower than its own ramps never reaches the other rail, so the least width tried is
    the ramp time, as in the kit's tables.
    """
    vdd = corner.vdd
    sequential = settings["sequential"]
    pins = pins_of(flop, settings, **start)
    lead = sequential["lead"]
    low_clock = pin == flop.clock and sense == "fall"
    if low_clock:
        # capture the opposite level first, then move the data while the clock is high
        pins[flop.data] = 1 - passed
        pins[pin] = 0
        waves = {pin: wave(0, 3), flop.data: wave(1 - passed, 1)}
    else:
        pins[pin] = 0 if sense == "rise" else 1
        waves = {pin: wave(pins[pin], 2)}
    parts, expected = [], []
    slews = sequential["constraint_slew"]
    for i, slew in enumerate(slews):
        length = ramp(settings, slew)
        opened = lead + length + sequential["settle"] if low_clock else lead
        sample = f"point_{i}"

        def run_lines(offset, length=length, opened=opened):
            lines = [f"let a2 = {opened:.6g} + {offset}",
                     f"if a2 < {opened + length:.6g}", f"  let a2 = {opened + length:.6g}", "end",
                     f"let a2end = (a2 + {length:.6g}) * 1e-9",
                     f"let stopat = (a2 + {length + sequential['after']:.6g}) * 1e-9",
                     "let last = stopat + 0.05e-9",
                     "let a2 = a2 * 1e-9"]
            if low_clock:
                data = lead + length + sequential["settle"] / 2
                lines += [reshape(pin, 0, [(lead, lead + length), (opened, opened + length), ("a2", "a2end")], vdd),
                          reshape(flop.data, 1 - passed, [(data, data + 0.05)], vdd)]
            else:
                lines.append(reshape(pin, pins[pin], [(opened, opened + length), ("a2", "a2end")], vdd))
            lines.append(search_tran(settings))
            return lines + judged(flop, passed, vdd, "$&stopat")

        parts.append(bisection(sample, settings, "seed", run_lines, floor=length))
        expected += [(sample, name) for name in ("value", "low", "runs", "found", "broken")]
    name = characterise.job_name(flop.cell, corner, f"pulse.{pin}.{sense}.d{start[flop.data]}")
    return clocked_job(flop, corner, netlist, settings, name, f"{sense} pulse of {pin}", pins, iq, waves, slews, parts,
                       [f"let seed = {sequential['seed_pulse']:g}"], expected, nodes)


# passive edges: a pin rises and falls and the output keeps its level

def passive_cases(flop, settings):
    """(pin, mode, starting pins, IQ) in which that pin moves while Q stays."""
    cases = []
    for iq in (0, 1):
        cases.append((flop.clock, "active", {flop.data: iq}, iq))
        cases.append((flop.data, "active", {}, iq))
        cases.append((flop.enable, "active", {flop.data: iq}, iq))
    cases.append((flop.clear, "active", {}, 0))
    # the other sleep pin moves with the enable low, which the sleep order makes the only legal way
    for name in settings["library"]["sleep_pins"]:
        if name != flop.enable:
            for iq in (0, 1):
                cases.append((name, "step", {flop.data: iq}, iq))
    return cases


def passive_job(flop, corner, netlist, settings, pin, mode, start, iq):
    vdd = corner.vdd
    if mode == "step":
        pins = pins_of(flop, settings, **start, **{flop.enable: 0})
    else:
        pins = pins_of(flop, settings, mode, **start)
    first_level = pins[pin]
    control, expected, runs = [], [], []
    capacitance_slew = settings["capacitance"]["slew"]
    sequential = settings["sequential"]
    for i, slew in enumerate(settings["grid"]["slew"]):
        length = ramp(settings, slew)
        first = sequential["lead"]
        second = first + length + sequential["settle"]
        stop = second + length + sequential["settle"]
        run = f"edge_{i}"
        control += [reshape(pin, first_level, [(first, first + length), (second, second + length)], vdd),
                    loaded(flop, settings["capacitance"]["load"]), tran(settings, stop)]
        measures = [("charge_first", f"integ i(v_VDD) from={first:.6g}n to={second:.6g}n"),
                    ("charge_second", f"integ i(v_VDD) from={second:.6g}n to={stop:.6g}n"),
                    ("pin_first", f"integ i(v_{pin}) from={first:.6g}n to={second:.6g}n"),
                    ("pin_second", f"integ i(v_{pin}) from={second:.6g}n to={stop:.6g}n"),
                    ("start", "find i(v_VDD) at=0"),
                    ("final", f"find v({flop.output}) at={stop:.6g}n")]
        lines, names = measured(run, measures)
        control += lines
        expected += names
        runs.append({"run": run, "slew": slew, "windows": (second - first, stop - second),
                     "capacitance": abs(slew - capacitance_slew) < 1e-12})
    text = deck(flop, corner, netlist, f"{pin} edges in {mode} with IQ = {iq}", pins, iq,
                {pin: wave(first_level, 2)}, control)
    tag = "".join(f"{name}{value}" for name, value in sorted(start.items()))
    name = characterise.job_name(flop.cell, corner, f"passive.{pin}.{mode}.{tag}.q{iq}")
    return Job(name, text, expected), {"pin": pin, "mode": mode, "iq": iq, "first": first_level, "runs": runs}


# leakage: every stored state held for a settled sleep, read at the end of a gear transient

def leakage_states(flop, settings):
    """(mode or None, pins, IQ) of every stored state: every legal sleep pin pair, clock and data level, and IQ.

    With S and SB both high the master floats between a header that is off and a footer that is on, and
    its leakage had not settled after the hold, so that illegal pair has no state.
    """
    states = []
    sleep_pins = settings["library"]["sleep_pins"]
    modes = {tuple(sorted(state.items())): name
             for name, state in characterise.modes_of(flop.cell, settings)}
    for sleep_state in logic.states(sleep_pins):
        if not logic.evaluate(settings["library"]["legal"], sleep_state):
            continue
        mode = modes.get(tuple(sorted(sleep_state.items())))
        for clock in (0, 1):
            for data in (0, 1):
                for clear in (1, 0):
                    for iq in ((0, 1) if clear else (0,)):
                        pins = {flop.clock: clock, flop.data: data, flop.clear: clear, **sleep_state}
                        states.append((mode, pins, iq))
    return states


def hold_job(flop, corner, netlist, settings, index, pins, iq):
    """A stored state held under gear until it settles, with every source's mean current over two windows.

    The operating point from the levels of a 1 ms hold left Newton in some states, and the stepping
    that ngspice then falls back on lost the stored state, while the supply current of a held state
    moved by under 0.01 % from 1 to 10 ms. Each state has its own process, because one slow node in a
    shared deck holds every state's steps.
    """
    cell = flop.cell
    vdd = corner.vdd
    sequential = settings["sequential"]
    hold, window = sequential["hold_us"], sequential["average_us"]
    sources = {pin: f"{vdd if pins[pin] else 0:g}" for pin in cell.inputs}
    lines = instance(flop, corner, netlist, f"leakage of state {index}", sources, load=False)
    # a floating master settled at other levels from a free start (320 pW against 226 pW, typical corner,
    # asleep with Q = 0), so it starts where a sleep entry leaves it
    lines.append(initial(flop, pins, iq, vdd, history=True))
    # long steps where nothing moves ring under the default trapezoidal method
    lines.append(".option method=gear")
    control = [f"tran 10p {hold:g}u 0 {sequential['hold_step_us']:g}u"]
    run = f"state{index}"
    expected = []
    for part, end in (("", hold), ("half_", hold / 2)):
        for port in cell.supplies + cell.inputs:
            control += measure(run, f"{part}{port}", f"avg i(v_{port}) from={end - window:g}u to={end:g}u")
            expected.append((run, f"{part}{port}"))
    for node in sorted(flop.stored):
        control += measure(run, f"node_{node}", f"find {probe(flop, node)} at={hold:g}u")
        expected.append((run, f"node_{node}"))
    lines += [".control", "set noaskquit"] + control + ["quit", ".endc", ".end", ""]
    return Job(characterise.job_name(cell, corner, f"leakage{index}"), "\n".join(lines), expected)


# plan and figures

def plan(flop, corner, netlist, settings):
    """Every job of one flip-flop at one corner, the longest first, and where its figures lie."""
    states = leakage_states(flop, settings)
    holds = [hold_job(flop, corner, netlist, settings, index, pins, iq) for index, (_, pins, iq) in enumerate(states)]
    jobs = list(holds)
    nodes = start_nodes(flop, netlist)
    constraints = []
    for group in searches(flop, settings):
        job = constraint_job(flop, corner, netlist, settings, group, nodes)
        jobs.append(job)
        constraints += [(search, job.name) for search in group]
    widths = []
    for pin, sense, start, iq, passed in pulses(flop):
        job = pulse_job(flop, corner, netlist, settings, pin, sense, start, iq, passed, nodes)
        jobs.append(job)
        widths.append((pin, sense, job.name))
    clock, clear, passive = {}, {}, []
    for row in range(len(settings["grid"]["slew"])):
        job, runs = clock_job(flop, corner, netlist, settings, row)
        jobs.append(job)
        clock[row] = (job.name, runs)
        for mode in ("active", "sleep"):
            for level in clock_sides(flop, settings, mode):
                job, runs = clear_job(flop, corner, netlist, settings, mode, level, row)
                jobs.append(job)
                clear[(mode, level, row)] = (job.name, runs)
    for case in passive_cases(flop, settings):
        job, info = passive_job(flop, corner, netlist, settings, *case)
        jobs.append(job)
        passive.append((job.name, info))
    return jobs, {"clock": clock, "clear": clear, "constraints": constraints, "pulses": widths,
                  "passive": passive,
                  "leakage": [(job.name, state) for job, state in zip(holds, states)]}


def checked_delay(value, what):
    if value <= 0:
        raise CharacteriseError(f"{what}: {value * 1e9:g} ns is not positive")
    return value * 1e9


def energy_pj(charge, start_current, window_ns, vdd):
    """Supply energy over a window less the leakage at the operating point, in pJ."""
    return (-charge * vdd + start_current * vdd * window_ns * 1e-9) * 1e12


def clock_tables(flop, corner, settings, results, clock):
    size = len(settings["grid"]["slew"])
    tables = {name: [[0.0] * size for _ in range(size)]
              for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power",
                           "fall_power")}
    for row, (job_name, runs) in clock.items():
        values = results[job_name]
        for info in runs:
            run, column, load = info["run"], info["column"], info["load"]
            what = f"{flop.cell.name} clock to {flop.output} slew {row} load {column} at {corner.name}"
            characterise.settled(values[(run, "final_rise")], "rise", corner, settings, what + " rising")
            characterise.settled(values[(run, "final_fall")], "fall", corner, settings, what + " falling")
            for edge in ("rise", "fall"):
                tables[f"cell_{edge}"][row][column] = checked_delay(values[(run, f"delay_{edge}")], what)
                tables[f"{edge}_transition"][row][column] = checked_delay(values[(run, f"slew_{edge}")], what)
                energy = energy_pj(values[(run, f"charge_{edge}")], values[(run, "start")],
                                   info["windows"][edge], corner.vdd)
                if edge == "rise":
                    energy -= load * corner.vdd * values[(run, "final_rise")]
                tables[f"{edge}_power"][row][column] = energy
    return {"output": flop.output, "related": flop.clock, "type": "rising_edge", "sense": "non_unate",
            "mode": None, "when": "", **tables}


def clear_tables(flop, corner, settings, results, clear):
    """Per mode, the slower clock level at every point."""
    size = len(settings["grid"]["slew"])
    arcs = []
    for mode in ("active", "sleep"):
        sides = []
        for level in clock_sides(flop, settings, mode):
            delay = [[0.0] * size for _ in range(size)]
            slew = [[0.0] * size for _ in range(size)]
            energy = [[0.0] * size for _ in range(size)]
            for row in range(size):
                job_name, runs = clear[(mode, level, row)]
                values = results[job_name]
                for info in runs:
                    run, column = info["run"], info["column"]
                    what = (f"{flop.cell.name} clear in {mode} with {flop.clock} = {level}, slew {row} "
                            f"load {column} at {corner.name}")
                    characterise.settled(values[(run, "final")], "fall", corner, settings, what)
                    delay[row][column] = checked_delay(values[(run, "delay")], what)
                    slew[row][column] = checked_delay(values[(run, "slew")], what)
                    energy[row][column] = energy_pj(values[(run, "charge")], values[(run, "start")],
                                                    info["window"], corner.vdd)
            sides.append((delay, slew, energy))
        delay, slew = characterise.slowest([side[0] for side in sides], [side[1] for side in sides])
        power = [[characterise.largest([side[2][i][j] for side in sides], "clear energy") for j in range(size)]
                 for i in range(size)]
        state = mode_state(settings, mode)
        arcs.append({"output": flop.output, "related": flop.clear, "type": "clear", "sense": "positive_unate",
                     "mode": mode, "when": logic.condition(state), "cell_fall": delay, "fall_transition": slew,
                     "fall_power": power})
    return arcs


def search_value(values, sample, what):
    if values[(sample, "broken")] != 0:
        raise CharacteriseError(f"{what}: a run of the search lost its measure")
    if values[(sample, "found")] != 1:
        raise CharacteriseError(f"{what}: no pass and fail found within the search")
    return values[(sample, "value")]


def constraint_tables(flop, corner, settings, results, constraints):
    """Per pin and kind, the rise and fall tables; where two searches fill one table, the later boundary
    at each point.

    A mirror passes where its searched table fails, so its least passing offset lies between the
    mirrored ends of that table's bracket, and the failing end, turned round, is taken.
    """
    size = len(settings["sequential"]["constraint_slew"])
    tables = {}
    runs = 0
    for search, job_name in constraints:
        values = results[job_name]
        table = [[0.0] * size for _ in range(size)]
        for i in range(size):
            for j in range(size):
                sample = f"{TAG}_{i}_{j}"
                what = (f"{flop.cell.name} {search.kind} of {search.pin} {search.sense} from IQ = {search.iq} "
                        f"at {corner.name}, {sample}")
                value = search_value(values, sample, what)
                if search.mirror:
                    table[i][j] = -values[(sample, "low")]
                else:
                    table[i][j] = value
                    runs += values[(sample, "runs")]
        entry = tables.setdefault((search.pin, search.kind), {"pin": search.pin, "related": flop.clock,
                                                              "type": search.kind})
        key = f"{search.sense}_constraint"
        if key in entry:
            table = [[max(old, new) for old, new in zip(old_row, new_row)]
                     for old_row, new_row in zip(entry[key], table)]
        entry[key] = table
    return list(tables.values()), runs


def pulse_tables(flop, corner, settings, results, widths):
    """Per pin and sense, the wider pulse of the two captured levels at each slew."""
    size = len(settings["sequential"]["constraint_slew"])
    tables = {}
    runs = 0
    for pin, sense, job_name in widths:
        values = results[job_name]
        points = []
        for i in range(size):
            sample = f"point_{i}"
            value = search_value(values, sample, f"{flop.cell.name} {sense} pulse of {pin} at {corner.name}")
            if value <= 0:
                raise CharacteriseError(f"{flop.cell.name} {sense} pulse of {pin}: width {value:g} ns")
            points.append(value)
            runs += values[(sample, "runs")]
        entry = tables.setdefault(pin, {"pin": pin, "type": "min_pulse_width"})
        key = f"{sense}_constraint"
        entry[key] = [max(old, new) for old, new in zip(entry[key], points)] if key in entry else points
    return list(tables.values()), runs


def passive_figures(flop, corner, settings, results, passive):
    """Per pin, the larger energy of each edge over its states, and its capacitance as charge over swing."""
    pins = {}
    for job_name, info in passive:
        values = results[job_name]
        pin = info["pin"]
        entry = pins.setdefault(pin, {"rise": [[] for _ in settings["grid"]["slew"]],
                                      "fall": [[] for _ in settings["grid"]["slew"]],
                                      "rise_charge": [], "fall_charge": []})
        for index, run in enumerate(info["runs"]):
            name = run["run"]
            level = values[(name, "final")]
            kept = corner.vdd if info["iq"] else 0.0
            if abs(level - kept) > settings["bench"]["settled_within"] * corner.vdd:
                raise CharacteriseError(f"{flop.cell.name} {pin} edges with IQ = {info['iq']} at {corner.name}: "
                                        f"{flop.output} moved to {level:g} V")
            first_edge = "rise" if info["first"] == 0 else "fall"
            second_edge = "fall" if first_edge == "rise" else "rise"
            for edge, part, window in ((first_edge, "first", run["windows"][0]),
                                       (second_edge, "second", run["windows"][1])):
                entry[edge][index].append(energy_pj(values[(name, f"charge_{part}")], values[(name, "start")],
                                                    window, corner.vdd))
                if run["capacitance"]:
                    entry[f"{edge}_charge"].append(abs(values[(name, f"pin_{part}")]) / corner.vdd * 1e12)
    figures = {}
    for pin, entry in pins.items():
        rise = characterise.largest(entry["rise_charge"], f"{pin} rise capacitance")
        fall = characterise.largest(entry["fall_charge"], f"{pin} fall capacitance")
        figures[pin] = {"rise_capacitance": rise, "fall_capacitance": fall,
                        "capacitance": characterise.largest([rise, fall], f"{pin} capacitance"),
                        "rise_power": [characterise.largest(values, f"{pin} rise energy") for values in entry["rise"]],
                        "fall_power": [characterise.largest(values, f"{pin} fall energy") for values in entry["fall"]]}
    return figures


def leakage_figures(flop, corner, settings, results, leakage):
    """Leakage in pW of each stored state, the power that every source delivers, and the inputs' share.

    The state must keep its storage nodes, and the power at the end of the hold must agree with the
    power halfway through it.
    """
    cell = flop.cell
    sequential = settings["sequential"]
    figures = []
    for index, (job_name, (mode, pins, iq)) in enumerate(leakage):
        values = results[job_name]
        run = f"state{index}"
        what = f"{cell.name} leakage state {index} at {corner.name}"
        for node, level in sorted(node_levels(flop, pins, iq, corner.vdd).items()):
            found = values[(run, f"node_{node}")] if node in flop.stored else level
            if abs(found - level) > sequential["state_within"] * corner.vdd:
                raise CharacteriseError(f"{what}: {node} at {found:g} V has lost its level {level:g} V")
        totals = {}
        for part in ("", "half_"):
            delivered = {}
            for port in cell.supplies + cell.inputs:
                if port in cell.supplies:
                    supply = corner.vdd if cell.directions[port] == "power" else 0.0
                else:
                    supply = corner.vdd if pins[port] else 0.0
                delivered[port] = -values[(run, f"{part}{port}")] * supply * 1e12
            totals[part] = delivered
        end, half = sum(totals[""].values()), sum(totals["half_"].values())
        if abs(end - half) > sequential["settled_share"] * abs(end):
            raise CharacteriseError(f"{what}: {end:g} pW at the end of the hold against {half:g} pW halfway, "
                                    "not settled")
        when = logic.condition({**{pin: pins[pin] for pin in cell.inputs}, flop.output: iq})
        figures.append({"mode": mode, "when": when, "value": end,
                        "inputs_pw": sum(totals[""][pin] for pin in cell.inputs)})
    return figures


def figures(flop, corner, settings, results, layout):
    """The figures of one flip-flop at one corner, in the form the Liberty writer takes."""
    cell = flop.cell
    arcs = [clock_tables(flop, corner, settings, results, layout["clock"])]
    arcs += clear_tables(flop, corner, settings, results, layout["clear"])
    constraints, constraint_runs = constraint_tables(flop, corner, settings, results, layout["constraints"])
    widths, pulse_runs = pulse_tables(flop, corner, settings, results, layout["pulses"])
    return {
        "cell": cell.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
        "temp": corner.temp, "functions": cell.functions, "sleep": cell.sleep, "ports": list(cell.ports),
        "directions": cell.directions,
        "flip_flop": {key: flop.state[key] for key in ("clocked_on", "next_state", "clear")},
        "arcs": arcs,
        "constraints": constraints,
        "pulse_widths": widths,
        "search_runs": {"constraints": constraint_runs, "pulses": pulse_runs},
        "leakage": leakage_figures(flop, corner, settings, results, layout["leakage"]),
        "pins": passive_figures(flop, corner, settings, results, layout["passive"]),
    }
