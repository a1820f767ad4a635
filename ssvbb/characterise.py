"""Timing, power and leakage of the extracted cells in ngspice."""

import argparse
import importlib
import json
import math
import os
import queue
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import logic

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ROOT / "rules" / "liberty.toml"
LIMITS = ROOT / "signoff" / "ssvbb.limits.toml"
PENDING = ROOT / "signoff" / "pending"
BUDGET_ROW = "plan:budget:characterisation"
GENERATOR = "ssvbb.characterise"
RESULT = re.compile(r"^result (\S+) (\S+) ?(.*)$")
NGSPICE_TIMEOUT = 1800
SEED = 1


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Cell:
    """What the characteriser needs of a cell: its ports, their directions and its functions."""

    name: str
    ports: tuple
    directions: dict
    functions: dict = field(default_factory=dict)
    sleep: bool = False
    module: str = ""

    @property
    def inputs(self):
        return [port for port in self.ports if self.directions.get(port) == "input"]

    @property
    def outputs(self):
        return [port for port in self.ports if self.directions.get(port) == "output"]

    @property
    def supplies(self):
        return [port for port in self.ports if self.directions.get(port) in ("power", "ground")]


# settings

SETTING_KEYS = {
    "library": {"name": str, "sleep_pins": list, "sleep_order": list, "legal": str, "modes": dict},
    "thresholds": {"input": (int, float), "output": (int, float), "slew_lower": (int, float),
                   "slew_upper": (int, float)},
    "grid": {"slew": list, "load": list},
    "bench": {"time_step": float, "edge_start": float, "settle": float, "settle_per_pf": float,
              "settled_within": float},
    "capacitance": {"slew": float, "load": float},
    "verilog": {"point": list},
    "second_source": {"cell": str, "point": list, "delay_percent": float, "leakage_factor": float},
    "sequential": {"constraint_slew": list, "lead": float, "settle": float, "settle_per_pf": float,
                   "reload": float, "after": float,
                   "reach": float, "settled_before": float, "bracket": float, "expansions": int, "resolution": float,
                   "seed_setup": float, "seed_pulse": float, "max_step": float, "search_step": float,
                   "least_step": float, "step_per_pf": float, "hold_us": float,
                   "hold_step_us": float, "average_us": float, "settled_share": float, "state_within": float},
    "budget": {"cpu_minutes": float},
}


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: not TOML ({error})") from None


def load_settings(path=SETTINGS):
    path = Path(path)
    values = read_toml(path)
    for section, keys in SETTING_KEYS.items():
        if not isinstance(values.get(section), dict):
            raise CharacteriseError(f"{path}: no [{section}] section")
        for key, kind in keys.items():
            value = values[section].get(key)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise CharacteriseError(f"{path}: {section}.{key} is missing or not {kind}")
    for axis in ("slew", "load"):
        points = values["grid"][axis]
        if len(points) != 7 or not all(isinstance(x, (int, float)) and x > 0 for x in points):
            raise CharacteriseError(f"{path}: grid.{axis} needs 7 positive numbers")
        if any(b <= a for a, b in zip(points, points[1:])):
            raise CharacteriseError(f"{path}: grid.{axis} does not rise")
    low, high = values["thresholds"]["slew_lower"], values["thresholds"]["slew_upper"]
    if not 0 < low < high < 100:
        raise CharacteriseError(f"{path}: slew thresholds {low} and {high} are not 0 < lower < upper < 100")
    for key in ("input", "output"):
        if not 0 < values["thresholds"][key] < 100:
            raise CharacteriseError(f"{path}: thresholds.{key} is not a percentage")
    for key in ("slew", "load"):
        inside(values["capacitance"][key], values["grid"][key], f"capacitance.{key}")
    index = values["sequential"]["constraint_slew"]
    if len(index) != 3 or any(b <= a for a, b in zip(index, index[1:])):
        raise CharacteriseError(f"{path}: sequential.constraint_slew needs 3 rising slews")
    for slew in index:
        inside(slew, values["grid"]["slew"], "sequential.constraint_slew")
    sequential = values["sequential"]
    if not 0 < sequential["resolution"] < sequential["bracket"]:
        raise CharacteriseError(f"{path}: sequential.resolution must lie between 0 and the bracket")
    if not 0 < sequential["average_us"] < sequential["hold_us"] / 2:
        raise CharacteriseError(f"{path}: sequential.average_us must lie inside the first half of the hold")
    for section in ("verilog", "second_source"):
        point = values[section]["point"]
        if len(point) != 2 or not all(isinstance(x, int) and not isinstance(x, bool) and 0 <= x < 7
                                      for x in point):
            raise CharacteriseError(f"{path}: {section}.point needs two grid indices from 0 to 6")
    if sorted(values["library"]["sleep_order"]) != sorted(values["library"]["sleep_pins"]):
        raise CharacteriseError(f"{path}: library.sleep_order must list each sleep pin once")
    for mode, text in values["library"]["modes"].items():
        try:
            names = logic.variables(text)
        except logic.LogicError as error:
            raise CharacteriseError(f"{path}: mode {mode}: {error}") from None
        if sorted(names) != sorted(values["library"]["sleep_pins"]):
            raise CharacteriseError(f"{path}: mode {mode} does not set every sleep pin")
    return values


def inside(value, points, what):
    if not points[0] <= value <= points[-1]:
        raise CharacteriseError(f"{what} {value:g} is outside the grid {points[0]:g} to {points[-1]:g}")
    return value


def load_corners(path=LIMITS):
    path = Path(path)
    values = read_toml(path)
    corners = []
    for entry in values.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{path}: a corner lacks name, process, vdd or temp") from None
        if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise CharacteriseError(f"{path}: corner {corner.name} has process {corner.process!r}")
        corners.append(corner)
    if not corners:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return corners


def slow_corner(corners):
    slow = [corner for corner in corners if corner.process == "ss"]
    if len(slow) != 1:
        raise CharacteriseError(f"need exactly one ss corner, found {len(slow)}")
    return slow[0]


def cell_of(module_name):
    module = importlib.import_module(module_name)
    circuit = module.CIRCUIT
    functions = getattr(module, "FUNCTIONS", {})
    return Cell(circuit.name, tuple(circuit.ports), dict(circuit.directions), dict(functions),
                sleep={"S", "SB"} <= set(circuit.ports), module=module_name)


# arcs and states

def modes_of(cell, settings):
    """(mode name, assignment of the sleep pins) for each mode, or one unnamed mode for a cell without them."""
    if not cell.sleep:
        return [(None, {})]
    pins = settings["library"]["sleep_pins"]
    found = []
    for name, text in settings["library"]["modes"].items():
        states = [state for state in logic.states(pins) if logic.evaluate(text, state)]
        if len(states) != 1:
            raise CharacteriseError(f"mode {name} ({text}) must fix every sleep pin")
        found.append((name, states[0]))
    return found


def high_in(pin, mode, settings):
    """Whether a sleep pin is high in the named mode."""
    pins = settings["library"]["sleep_pins"]
    states = [state for state in logic.states(pins) if logic.evaluate(settings["library"]["modes"][mode], state)]
    if len(states) != 1:
        raise CharacteriseError(f"mode {mode} must fix every sleep pin")
    return bool(states[0][pin])


def signal_inputs(cell, settings):
    sleep = set(settings["library"]["sleep_pins"]) if cell.sleep else set()
    return [pin for pin in cell.inputs if pin not in sleep]


@dataclass(frozen=True)
class Run:
    """One transient: input levels before and after the edge, its slew and load, and its measures."""

    name: str
    start: dict
    end: dict
    slew: float
    load: float
    measures: list
    info: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    mode: str
    mode_state: dict
    sense: str
    side_states: tuple

    @property
    def when(self):
        return logic.condition(self.mode_state) if self.mode_state else ""

    @property
    def key(self):
        return f"{self.output}.{self.related}.{self.mode or 'all'}"


def arcs_of(cell, settings):
    found = []
    inputs = signal_inputs(cell, settings)
    for output in cell.outputs:
        function = cell.functions.get(output)
        if function is None:
            raise CharacteriseError(f"{cell.name}: output {output} has no function")
        support = logic.variables(function)
        for name in support:
            if name not in inputs:
                raise CharacteriseError(f"{cell.name}: {output} = {function} reads {name}, no signal input")
        for related in support:
            sense = logic.unateness(function, related, support)
            if sense == "non_unate":
                raise CharacteriseError(f"{cell.name}: {output} is not unate in {related}, which is not handled yet")
            if sense is None:
                continue
            others = [name for name in support if name != related]
            sensitive = tuple(state for state in logic.states(others)
                              if logic.evaluate(function, {**state, related: 0})
                              != logic.evaluate(function, {**state, related: 1}))
            for mode, mode_state in modes_of(cell, settings):
                found.append(Arc(output, related, mode, mode_state, sense, sensitive))
    return found


def output_edge(arc, input_edge):
    rising = input_edge == "rise"
    if arc.sense == "negative_unate":
        rising = not rising
    return "rise" if rising else "fall"


def slowest(delays, slews):
    """Per grid point, the delay and slew of the side state with the greatest delay.

    delays and slews hold one 7 x 7 table per side state, in the same order.
    """
    if not delays or len(delays) != len(slews):
        raise CharacteriseError("slowest side state: no tables, or delays and slews differ in count")
    rows, columns = len(delays[0]), len(delays[0][0])
    delay = [[0.0] * columns for _ in range(rows)]
    slew = [[0.0] * columns for _ in range(rows)]
    for i in range(rows):
        for j in range(columns):
            worst = max(range(len(delays)), key=lambda k: delays[k][i][j])
            delay[i][j] = delays[worst][i][j]
            slew[i][j] = slews[worst][i][j]
    return delay, slew


def largest(values, what):
    if not values:
        raise CharacteriseError(f"no {what} to choose from")
    return max(values)


# decks

def ramp_time(slew, settings):
    thresholds = settings["thresholds"]
    return slew * 100.0 / (thresholds["slew_upper"] - thresholds["slew_lower"])


def window(slew, load, settings):
    bench = settings["bench"]
    return bench["edge_start"] + ramp_time(slew, settings) + bench["settle"] + bench["settle_per_pf"] * load


def spiceinit_text():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = kit.read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{kit}: the kit's .spiceinit is missing") from None
    # one thread for each ngspice process, and a fixed seed
    return text + f"\nset num_threads=1\nset rndseed={SEED}\n"


def header(cell, corner, netlist, title):
    return [f"* {cell.name} {title} at {corner.name}, written by {GENERATOR}",
            f".lib cornerMOSlv.lib mos_{corner.process}",
            f".include {Path(netlist).resolve()}",
            f".temp {corner.temp:g}",
            f".option temp={corner.temp:g}"]


def bench(cell, corner, settings):
    """A testbench around one instance: a ramp source on every input, a load on every output."""
    lines = [f".param vdd={corner.vdd:g} slew=0.1n cl=1f tr={{slew*100/"
             f"{settings['thresholds']['slew_upper'] - settings['thresholds']['slew_lower']:g}}}"
             f" t0={settings['bench']['edge_start']:g}n"]
    for pin in cell.inputs:
        lines.append(f".param v0_{pin}=0 v1_{pin}=0")
    for port in cell.supplies:
        level = "{vdd}" if cell.directions[port] == "power" else "0"
        lines.append(f"v_{port} {port} 0 {level}")
    for pin in cell.inputs:
        lines.append(f"v_{pin} {pin} 0 pwl(0 {{v0_{pin}}} {{t0}} {{v0_{pin}}} {{t0+tr}} {{v1_{pin}}})")
    for pin in cell.outputs:
        lines.append(f"c_{pin} {pin} 0 {{cl}}")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    return lines


def levels(state, vdd):
    return {pin: vdd if value else 0.0 for pin, value in state.items()}


def run_lines(run, corner, settings, start, end, slew, load, measures):
    """One transient from the operating point: input levels before and after, then its measures."""
    lines = [f"alterparam slew={slew:g}n", f"alterparam cl={load:g}p"]
    for pin in sorted(start):
        lines.append(f"alterparam v0_{pin}={start[pin]:g}")
        lines.append(f"alterparam v1_{pin}={end[pin]:g}")
    stop = window(slew, load, settings)
    # run a little past the window, because a measure exactly at the last point can fail
    lines += ["reset", f"tran {settings['bench']['time_step']:g}n {stop + 0.05:g}n"]
    for name, text in measures:
        lines.append(f"meas tran {name} {text.format(stop=f'{stop:g}n')}")
        lines.append(f'echo "result {run} {name} $&{name}"')
    lines.append("destroy all")
    return lines


def crossing(node, fraction, vdd, edge):
    return f"v({node}) val={fraction * vdd:g} {edge}=1"


def timing_measures(arc, cell, corner, settings, input_edge):
    thresholds = settings["thresholds"]
    edge = output_edge(arc, input_edge)
    vdd = corner.vdd
    lower, upper = thresholds["slew_lower"] / 100, thresholds["slew_upper"] / 100
    first, last = (lower, upper) if edge == "rise" else (upper, lower)
    measures = [
        ("delay", f"trig {crossing(arc.related, thresholds['input'] / 100, vdd, input_edge)} "
                  f"targ {crossing(arc.output, thresholds['output'] / 100, vdd, edge)}"),
        ("slew", f"trig {crossing(arc.output, first, vdd, edge)} targ {crossing(arc.output, last, vdd, edge)}"),
        ("charge", "integ i(v_VDD) from=0 to={stop}"),
        ("start", "find i(v_VDD) at=0"),
        ("final", f"find v({arc.output}) at={{stop}}"),
    ]
    return measures


def timing_runs(arc, cell, corner, settings, side):
    """Every grid point and input edge of one arc in one side state."""
    runs = []
    grid = settings["grid"]
    for input_edge in ("rise", "fall"):
        for i, slew in enumerate(grid["slew"]):
            for j, load in enumerate(grid["load"]):
                state = {**levels(arc.mode_state, corner.vdd), **levels(side, corner.vdd)}
                for pin in signal_inputs(cell, settings):
                    state.setdefault(pin, 0.0)
                start = {**state, arc.related: 0.0 if input_edge == "rise" else corner.vdd}
                end = {**state, arc.related: corner.vdd if input_edge == "rise" else 0.0}
                runs.append(Run(f"{input_edge}_{i}_{j}", start, end, slew, load,
                                timing_measures(arc, cell, corner, settings, input_edge)))
    return runs


def deck(cell, corner, netlist, settings, title, runs):
    lines = header(cell, corner, netlist, title) + bench(cell, corner, settings)
    lines += [".control", "set noaskquit"]
    for run in runs:
        lines += run_lines(run.name, corner, settings, run.start, run.end, run.slew, run.load, run.measures)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(cell, corner, netlist, states):
    """One instance for each state, each with its own sources, solved in a single .op."""
    lines = header(cell, corner, netlist, "leakage")
    lines.append(f".param vdd={corner.vdd:g}")
    nodesets = []
    prints = []
    for index, state in enumerate(states):
        nets = {port: f"{port}_{index}" for port in cell.ports}
        for port in cell.supplies:
            level = "{vdd}" if cell.directions[port] == "power" else "0"
            lines.append(f"v_{port}_{index} {nets[port]} 0 {level}")
            prints.append((index, port))
        for pin in cell.inputs:
            lines.append(f"v_{pin}_{index} {nets[pin]} 0 {corner.vdd if state[pin] else 0:g}")
            prints.append((index, pin))
        for output in cell.outputs:
            value = logic.evaluate(cell.functions[output], state)
            nodesets.append(f"v({nets[output]})={corner.vdd if value else 0:g}")
        lines.append(f"x{index} {' '.join(nets[port] for port in cell.ports)} {cell.name}")
    if nodesets:
        lines.append(".nodeset " + " ".join(nodesets))
    lines += [".control", "set noaskquit", "op"]
    for index, port in prints:
        lines.append(f'echo "result state{index} {port} $&i(v_{port}_{index})"')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# running

def parse_results(text, expected):
    """Values of the result lines, by run and name. Every expected pair must be there as a number."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        run, name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CharacteriseError(f"measurement {name} of {run} is not a number: {value.strip()!r}") from None
        if not math.isfinite(number):
            raise CharacteriseError(f"measurement {name} of {run} is {value.strip()}")
        if (run, name) in found:
            raise CharacteriseError(f"measurement {name} of {run} is given twice")
        found[(run, name)] = number
    missing = [f"{name} of {run}" for run, name in expected if (run, name) not in found]
    if missing:
        raise CharacteriseError(f"{len(missing)} measurements missing, first {missing[0]}")
    extra = set(found) - set(expected)
    if extra:
        run, name = sorted(extra)[0]
        raise CharacteriseError(f"unexpected measurement {name} of {run}")
    return found


@dataclass
class Job:
    """One ngspice process. With before, that job runs first in the same folder and text is a function
    that writes this deck from its results."""

    name: str
    text: object
    expected: list
    before: "Job" = None


def ngspice(job, folder):
    text = job.text if job.before is None else job.text(ngspice(job.before, folder))
    path = folder / f"{job.name}.sp"
    path.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{job.name}: ngspice did not finish in {NGSPICE_TIMEOUT} s") from None
    (folder / f"{job.name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CharacteriseError(f"{job.name}: ngspice exited with {done.returncode}, see {folder / job.name}.log")
    try:
        return parse_results(done.stdout, job.expected)
    except CharacteriseError as error:
        raise CharacteriseError(f"{job.name}: {error}, see {folder / job.name}.log") from None


def worker_count():
    return len(os.sched_getaffinity(0))


def run_jobs(jobs, work, workers=None):
    """Run every job in a pool; each worker keeps one run folder for all its jobs."""
    workers = workers or worker_count()
    folders = queue.Queue()
    for index in range(workers):
        folder = Path(work) / f"worker{index}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit_text())
        folders.put(folder)

    def one(job):
        folder = folders.get()
        try:
            return ngspice(job, folder)
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        results, errors = {}, []
        for job, future in zip(jobs, futures):
            try:
                results[job.name] = future.result()
            except CharacteriseError as error:
                errors.append(str(error))
    if errors:
        raise CharacteriseError("\n".join(errors))
    return results


# jobs and tables of one cell at one corner

def job_name(cell, corner, what):
    return f"{cell.name}.{corner.name}.{what}"


def timing_jobs(cell, corner, netlist, settings):
    jobs = []
    for arc in arcs_of(cell, settings):
        for index, side in enumerate(arc.side_states):
            runs = timing_runs(arc, cell, corner, settings, side)
            name = job_name(cell, corner, f"{arc.key}.side{index}")
            jobs.append(Job(name, deck(cell, corner, netlist, settings, f"arc {arc.key} side {index}", runs),
                            expected_of(runs)))
    return jobs


def leakage_states(cell, settings):
    """(mode or None, state) for every input state, the modes first and then S equal to SB.

    Listing the states where S equals SB as well leaves no state to cell_leakage_power, which a
    power tool would otherwise weigh in whatever the sleep pins do.
    """
    inputs = signal_inputs(cell, settings)
    states = []
    modes = modes_of(cell, settings)
    for mode, mode_state in modes:
        for state in logic.states(inputs):
            states.append((mode, {**state, **mode_state}))
    if cell.sleep:
        fixed = [mode_state for _, mode_state in modes]
        for sleep_state in logic.states(settings["library"]["sleep_pins"]):
            if sleep_state not in fixed:
                for state in logic.states(inputs):
                    states.append((None, {**state, **sleep_state}))
    return states


def leakage_job(cell, corner, netlist, settings):
    states = [state for _, state in leakage_states(cell, settings)]
    expected = [(f"state{index}", port) for index in range(len(states))
                for port in cell.supplies + cell.inputs]
    return Job(job_name(cell, corner, "leakage"), leakage_deck(cell, corner, netlist, states), expected)


def sensitising_states(cell, pin, settings):
    """States of the other signal inputs in which some output follows pin, or all low where none does."""
    others = [name for name in signal_inputs(cell, settings) if name != pin]
    found = []
    for state in logic.states(others):
        for output in cell.outputs:
            function = cell.functions.get(output, "")
            if pin in logic.variables(function) and (logic.evaluate(function, {**state, pin: 0})
                                                     != logic.evaluate(function, {**state, pin: 1})):
                found.append(state)
                break
    return found or [{name: 0 for name in others}]


def tag(state):
    return "".join(name if value else f"n{name}" for name, value in state.items()) or "all"


def pin_runs(cell, corner, settings):
    """Charge runs of every signal input in every mode and sensitising state, and the sleep pair over the slews."""
    runs = []
    vdd = corner.vdd
    capacitance = settings["capacitance"]
    inputs = signal_inputs(cell, settings)
    sleep_pins = settings["library"]["sleep_pins"]
    supply = [("charge", "integ i(v_VDD) from=0 to={stop}"), ("start", "find i(v_VDD) at=0")]
    for mode, mode_state in modes_of(cell, settings):
        for pin in inputs:
            for side in sensitising_states(cell, pin, settings):
                base = {**levels(side, vdd), **levels(mode_state, vdd)}
                for edge in ("rise", "fall"):
                    start = {**base, pin: 0.0 if edge == "rise" else vdd}
                    end = {**base, pin: vdd if edge == "rise" else 0.0}
                    runs.append(Run(f"{pin}_{mode or 'all'}_{tag(side)}_{edge}", start, end, capacitance["slew"],
                                    capacitance["load"], [(f"q_{pin}", f"integ i(v_{pin}) from=0 to={{stop}}")],
                                    {"pin": pin, "edge": edge}))
    if cell.sleep:
        for pin in sleep_pins:
            companions = {other: companion_level(pin, other, settings) for other in sleep_pins if other != pin}
            for state in logic.states(inputs):
                side = {**levels(state, vdd), **levels(companions, vdd)}
                for edge in ("rise", "fall"):
                    for i, slew in enumerate(settings["grid"]["slew"]):
                        start = {**side, pin: 0.0 if edge == "rise" else vdd}
                        end = {**side, pin: vdd if edge == "rise" else 0.0}
                        runs.append(Run(f"sleep_{pin}_{tag(state)}_{edge}_{i}", start, end, slew, capacitance["load"],
                                        [(f"q_{pin}", f"integ i(v_{pin}) from=0 to={{stop}}")] + supply,
                                        {"sleep_pin": pin, "state": tag(state), "edge": edge, "index": i}))
    return runs


def companion_level(pin, other, settings):
    """The level that another sleep pin holds while pin moves: asleep if it moves earlier into sleep, else awake."""
    order = settings["library"]["sleep_order"]
    mode = "sleep" if order.index(other) < order.index(pin) else "active"
    return int(high_in(other, mode, settings))


def expected_of(runs):
    return [(run.name, measure) for run in runs for measure, _ in run.measures]


def pin_job(cell, corner, netlist, settings):
    runs = pin_runs(cell, corner, settings)
    return Job(job_name(cell, corner, "pins"), deck(cell, corner, netlist, settings, "pins", runs),
               expected_of(runs)), runs


def flip_flop(cell):
    from . import sequential

    return sequential.flip_flop_of(cell.module, cell) if cell.module else None


def jobs_of(cell, corner, netlist, settings):
    """The ngspice jobs of one cell at one corner, and the runs of its pin job or a flip-flop's plan."""
    if not cell.inputs:
        return [], []
    flop = flip_flop(cell)
    if flop is not None:
        from . import sequential

        return sequential.plan(flop, corner, netlist, settings)
    jobs = timing_jobs(cell, corner, netlist, settings)
    jobs.append(leakage_job(cell, corner, netlist, settings))
    pins, runs = pin_job(cell, corner, netlist, settings)
    jobs.append(pins)
    return jobs, runs


def settled(value, edge, corner, settings, what):
    target = corner.vdd if edge == "rise" else 0.0
    if abs(value - target) > settings["bench"]["settled_within"] * corner.vdd:
        raise CharacteriseError(f"{what}: output at {value:g} V at the end of the window, not settled at {target:g} V")


def supply_energy(values, run, slew, load, corner, settings):
    """Energy in pJ from the supply over one window, less the leakage at the operating point."""
    stop = window(slew, load, settings) * 1e-9
    delivered = -values[(run, "charge")] * corner.vdd
    leakage = -values[(run, "start")] * corner.vdd * stop
    return (delivered - leakage) * 1e12


def internal_energy(values, run, slew, load, corner, settings, edge):
    """Supply energy in pJ beyond leakage and, on a rising output, the charge put on the load.

    The load is charged to where the output stands at the end of the window, so an output a little
    short of its rail does not take energy from the cell.
    """
    total = supply_energy(values, run, slew, load, corner, settings)
    charged = load * corner.vdd * values[(run, "final")] if edge == "rise" else 0.0
    return total - charged


def timing_tables(cell, corner, settings, results):
    grid = settings["grid"]
    arcs = []
    for arc in arcs_of(cell, settings):
        per_side = {"rise": ([], [], []), "fall": ([], [], [])}
        for index in range(len(arc.side_states)):
            values = results[job_name(cell, corner, f"{arc.key}.side{index}")]
            for input_edge in ("rise", "fall"):
                edge = output_edge(arc, input_edge)
                delay = [[0.0] * 7 for _ in range(7)]
                slew = [[0.0] * 7 for _ in range(7)]
                energy = [[0.0] * 7 for _ in range(7)]
                for i, input_slew in enumerate(grid["slew"]):
                    for j, load in enumerate(grid["load"]):
                        run = f"{input_edge}_{i}_{j}"
                        what = f"{cell.name} {arc.key} side {index} {run} at {corner.name}"
                        settled(values[(run, "final")], edge, corner, settings, what)
                        delay[i][j] = values[(run, "delay")] * 1e9
                        slew[i][j] = values[(run, "slew")] * 1e9
                        if delay[i][j] <= 0 or slew[i][j] <= 0:
                            raise CharacteriseError(f"{what}: delay {delay[i][j]:g} ns or slew {slew[i][j]:g} ns "
                                                    "is not positive")
                        energy[i][j] = internal_energy(values, run, input_slew, load, corner, settings, edge)
                for table, part in zip(per_side[edge], (delay, slew, energy)):
                    table.append(part)
        entry = {"output": arc.output, "related": arc.related, "mode": arc.mode, "when": arc.when,
                 "sense": arc.sense}
        for edge in ("rise", "fall"):
            delays, slews, energies = per_side[edge]
            delay, slew = slowest(delays, slews)
            entry[f"cell_{edge}"] = delay
            entry[f"{edge}_transition"] = slew
            entry[f"{edge}_power"] = [[largest([table[i][j] for table in energies], "energy") for j in range(7)]
                                      for i in range(7)]
        arcs.append(entry)
    return arcs


def leakage_figures(cell, corner, settings, values):
    """Leakage in pW of each state: the power that every source delivers, supplies and inputs alike.

    The inputs' share is gate current, kept apart as inputs_pw.
    """
    figures = []
    for index, (mode, state) in enumerate(leakage_states(cell, settings)):
        delivered = {}
        for port in cell.supplies + cell.inputs:
            if port in cell.supplies:
                level = corner.vdd if cell.directions[port] == "power" else 0.0
            else:
                level = corner.vdd if state[port] else 0.0
            delivered[port] = -values[(f"state{index}", port)] * level * 1e12
        figures.append({"mode": mode, "when": logic.condition(state), "value": sum(delivered.values()),
                        "inputs_pw": sum(delivered[pin] for pin in cell.inputs)})
    return figures


def pin_figures(cell, corner, settings, values, runs):
    """Capacitance in pF of every input, as charge over swing, and the sleep pair's energy in pJ."""
    charges = {}
    for run in runs:
        if "pin" in run.info:
            charge = abs(values[(run.name, f"q_{run.info['pin']}")]) / corner.vdd * 1e12
            charges.setdefault(run.info["pin"], {"rise": [], "fall": []})[run.info["edge"]].append(charge)
    for run in runs:
        if "sleep_pin" in run.info and run.slew == settings["capacitance"]["slew"]:
            pin = run.info["sleep_pin"]
            charge = abs(values[(run.name, f"q_{pin}")]) / corner.vdd * 1e12
            charges.setdefault(pin, {"rise": [], "fall": []})[run.info["edge"]].append(charge)
    pins = {}
    for pin, by_edge in charges.items():
        rise = largest(by_edge["rise"], f"{pin} rise capacitance")
        fall = largest(by_edge["fall"], f"{pin} fall capacitance")
        pins[pin] = {"rise_capacitance": rise, "fall_capacitance": fall,
                     "capacitance": largest([rise, fall], f"{pin} capacitance")}
    if cell.sleep:
        for pin in settings["library"]["sleep_pins"]:
            pins[pin].update(sleep_energy(cell, pin, corner, settings, values, runs))
    return pins


def sleep_energy(cell, pin, corner, settings, values, runs):
    """One sleep pin's rise and fall energy for each input slew, both from the input state whose cycle costs most."""
    by_state = {}
    for run in runs:
        if run.info.get("sleep_pin") == pin:
            energy = supply_energy(values, run.name, run.slew, run.load, corner, settings)
            by_state.setdefault(run.info["state"], {})[(run.info["edge"], run.info["index"])] = energy
    energy = {"rise_power": [], "fall_power": []}
    for i in range(len(settings["grid"]["slew"])):
        cycles = [(table[("rise", i)] + table[("fall", i)], state) for state, table in sorted(by_state.items())]
        if not cycles:
            raise CharacteriseError(f"{cell.name}: no {pin} runs")
        _, worst = max(cycles, key=lambda item: item[0])
        energy["rise_power"].append(by_state[worst][("rise", i)])
        energy["fall_power"].append(by_state[worst][("fall", i)])
    return energy


def cell_figures(cell, corner, settings, results, runs):
    flop = flip_flop(cell)
    if flop is not None:
        from . import sequential

        return sequential.figures(flop, corner, settings, results, runs)
    leakage = leakage_figures(cell, corner, settings, results[job_name(cell, corner, "leakage")])
    return {
        "cell": cell.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
        "temp": corner.temp, "functions": cell.functions, "sleep": cell.sleep,
        "ports": list(cell.ports), "directions": cell.directions,
        "arcs": timing_tables(cell, corner, settings, results),
        "leakage": leakage,
        "pins": pin_figures(cell, corner, settings, results[job_name(cell, corner, "pins")], runs),
    }


# whole library

def transition_limit(tables, loads, limit):
    """The largest load at which every row of every table stays at or below limit, by linear interpolation."""
    if not tables:
        raise CharacteriseError("no transition tables for max_capacitance")
    best = loads[-1]
    for table in tables:
        for row in table:
            if row[0] > limit:
                raise CharacteriseError(f"transition {row[0]:g} ns exceeds {limit:g} ns at the smallest load")
            for j in range(1, len(loads)):
                if row[j] > limit:
                    fraction = (limit - row[j - 1]) / (row[j] - row[j - 1])
                    best = min(best, loads[j - 1] + fraction * (loads[j] - loads[j - 1]))
                    break
    return best


def max_capacitance(figures, settings):
    """Per output, from the slow corner: where its transition stays within the slew grid."""
    limits = {}
    for output in figures["ports"]:
        tables = [arc[f"{edge}_transition"] for arc in figures["arcs"] if arc["output"] == output
                  for edge in ("rise", "fall") if f"{edge}_transition" in arc]
        if tables:
            limits[output] = transition_limit(tables, settings["grid"]["load"], settings["grid"]["slew"][-1])
    return limits


def characterise(cells, corners, netlists, settings, work, workers=None):
    """figures[corner name][cell name] for every cell with inputs, and the CPU and wall time taken."""
    jobs, pin_plans = [], {}
    # flip-flops first, because their searches are the longest jobs
    for cell in sorted(cells, key=lambda cell: flip_flop(cell) is None):
        for corner in corners:
            cell_jobs, pin_plans[(cell.name, corner.name)] = jobs_of(cell, corner, netlists[cell.name], settings)
            jobs += cell_jobs
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    results = run_jobs(jobs, work, workers)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    figures = {corner.name: {} for corner in corners}
    for corner in corners:
        for cell in cells:
            if cell.inputs:
                figures[corner.name][cell.name] = cell_figures(cell, corner, settings, results,
                                                               pin_plans[(cell.name, corner.name)])
    slow = slow_corner(corners)
    for cell in cells:
        if cell.inputs:
            limits = max_capacitance(figures[slow.name][cell.name], settings)
            for corner in corners:
                figures[corner.name][cell.name]["max_capacitance"] = limits
    processes = len(jobs) + sum(1 for job in jobs if job.before is not None)
    return figures, {"processes": processes, "cpu_s": cpu, "wall_s": time.monotonic() - start,
                     "workers": workers or worker_count()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ssvbb.characterise")
    parser.add_argument("--extracted", default="build/extracted", help="netlists written by signoff extract")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--workers", type=int, default=None, help="default: nproc")
    parser.add_argument("cells", nargs="*", help="cell modules, default every one in cells/")
    args = parser.parse_args(argv)
    sys.path.insert(0, str(ROOT))
    from .netlist import characterised_modules

    try:
        settings = load_settings()
        corners = load_corners()
        listed = budget_listed()
        cells = [cell_of(name) for name in (args.cells or characterised_modules())]
        netlists = {}
        for cell in cells:
            path = Path(args.extracted) / f"{cell.name}.spice"
            if cell.inputs and not path.exists():
                raise CharacteriseError(f"{path} is missing: run signoff extract first")
            netlists[cell.name] = path
        out = Path(args.out)
        if out.exists():
            shutil.rmtree(out)
        figures, usage = characterise(cells, corners, netlists, settings, out / "work", args.workers)
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner, by_cell in figures.items():
        for name, values in by_cell.items():
            path = out / corner / f"{name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(values, indent=1) + "\n")
    (out / "usage.json").write_text(json.dumps(usage, indent=1) + "\n")
    print(f"characterised {len(cells)} cells at {len(corners)} corners: {usage['processes']} ngspice processes on "
          f"{usage['workers']} workers, {usage['wall_s']:.1f} s wall")
    return report_budget(usage["cpu_s"], settings["budget"]["cpu_minutes"], listed)


def budget_listed(path=PENDING):
    """Whether the pending list holds the characterisation's budget as an unmet figure."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no pending list") from None
    return any(line.split()[:1] == [BUDGET_ROW] for line in lines)


def report_budget(cpu_s, budget_minutes, listed):
    """0 within the budget or past it with the pending row, else 1; a row within the budget is noted."""
    minutes = cpu_s / 60.0
    print(f"characterisation budget: {minutes:.2f} CPU min of {budget_minutes:g}, "
          f"about {minutes / 2:.2f} min wall on 2 cores")
    if minutes > budget_minutes:
        if listed:
            print(f"characterisation is over its budget, listed as {BUDGET_ROW} in signoff/pending")
            return 0
        print(f"error: characterisation took {minutes:.2f} CPU min, over its budget of {budget_minutes:g}",
              file=sys.stderr)
        return 1
    if listed:
        print(f"note: characterisation is within its budget in this run, {BUDGET_ROW} in signoff/pending "
              "may go if every run stays within it")
    return 0


if __name__ == "__main__":
    # the package's own module, so that the errors raised by ssvbb.sequential are the ones main catches
    from ssvbb import characterise as package

    sys.exit(package.main())
