"""Datasheet pages written from the Liberty files and the cell sources."""

import argparse
import importlib
import sys
from pathlib import Path

from . import access, characterise, kit, liberty, logic, sequential, template

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "ssvbb.datasheet"
KIT_FLIP_FLOP = "sg13g2_dfrbp_1"
# the command bench of signoff/ssvbb.toml that runs the order of S and SB
SLEEP_BENCH = "sleep_sequence"
# index points closer than this are taken as equal (ns, pF)
TOLERANCE = 1e-9


class DatasheetError(ValueError):
    pass


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def port_role(port, direction, settings, filler=False):
    if filler:
        return {"power": "supply", "ground": "ground"}[direction]
    if port in settings["library"]["sleep_pins"]:
        high = [mode for mode in settings["library"]["modes"] if characterise.high_in(port, mode, settings)]
        return f"sleep control, high in {high[0]} mode" if high else "sleep control"
    return {"input": "logic input", "output": "logic output", "power": "supply, also the NWell tie",
            "ground": "ground, also the substrate tie"}[direction]


def mode_of(when, settings):
    """The mode whose condition is the same function of the sleep pins as when."""
    pins = settings["library"]["sleep_pins"]
    try:
        if set(logic.variables(when)) - set(pins):
            raise DatasheetError(f"no mode has the condition {when!r}, which reads more than the sleep pins")
        for name, text in settings["library"]["modes"].items():
            if all(logic.evaluate(text, state) == logic.evaluate(when, state) for state in logic.states(pins)):
                return name
    except logic.LogicError as error:
        raise DatasheetError(f"cannot read the condition {when!r}: {error}") from None
    raise DatasheetError(f"no mode has the condition {when!r}")


def femto(value):
    return f"{value * 1000:.3g}"


def pico(value):
    return f"{value * 1000:.1f}"


def body_statement(circuit, settings):
    rails = {"pmos": "VDD", "nmos": "VSS"}
    biased = [device for device in circuit.devices if device.b != rails[device.kind]]
    if not biased:
        return ("Every body is on its rail: the PMOS bodies on VDD through the row NWell and the NMOS bodies on "
                "the substrate, which is VSS. No body is biased in this cell.")
    sentences = []
    for device in biased:
        tie = "its own source" if device.b in (device.s, device.d) else "a net that is neither of its diffusions"
        well = "an NWell pocket" if device.kind == "pmos" else "an isolated p-well"
        sentences.append(f"{device.name} stands in {well} tied to {device.b}, {tie}, so it works without body effect.")
    pins = settings["library"]["sleep_pins"]
    for device in circuit.devices:
        if device.g in pins and device.b == rails[device.kind] and rails[device.kind] not in (device.s, device.d) \
                and device.kind in {one.kind for one in biased}:
            source = device.s if device.s not in circuit.ports else device.d
            sentences.append(f"The sleep device {device.name} keeps its body on {device.b} while its source is the "
                             f"stack node {source}, which moves away from the rail when the stack turns off in sleep, "
                             "so its reverse source-body bias rises and its leakage falls.")
    if not any(device.kind == "nmos" for device in biased):
        sentences.append("Only the PMOS side is biased. Every NMOS body is tied to ground (VSS) through the substrate, "
                         "because an isolated p-well needs nBuLay, whose spacing rules (NBL.c 3.20 um to other nBuLay, "
                         "NBL.d 2.20 um to the row NWell) do not fit a row cell.")
    return " ".join(sentences)


def sleep_statement(circuit, settings, step_timing=None):
    """The modes of a sleep cell; step_timing, a cell's own sentence on its timing in the step, follows the step."""
    pins = settings["library"]["sleep_pins"]
    outputs = {port for port in circuit.ports if circuit.directions.get(port) == "output"}
    devices = [device for device in circuit.devices if device.g in pins]
    names = ", ".join(device.name for device in devices)
    side = "output-side" if any({device.d, device.s} & outputs for device in devices) else "rail-side"
    modes = settings["library"]["modes"]
    return (f"Active mode is ``{modes['active']}`` and sleep mode is ``{modes['sleep']}``. In active mode the "
            f"sleep devices ({names}) are on and bypass the {side} halves of the split stacks. "
            "In sleep mode they are off, and the cell keeps computing through its stacked halves at reduced "
            "speed, so its output stays driven. With S and SB both low, the step between the modes, the cell "
            f"computes as well. {step_timing + ' ' if step_timing else ''}S and SB both high is illegal, and the "
            "Verilog model gives X on the output there, so that a simulation shows where the sleep nets break the "
            "sleep order.")


def page(module_name, libraries, corners, settings, sites, kit_libraries=None):
    """The datasheet text of one cell.

    libraries maps each corner name to its parsed Liberty, sites maps each pin to its Via1 sites, and
    kit_libraries maps each corner name to the kit's parsed Liberty, which only a flip-flop's page reads."""
    module = importlib.import_module(module_name)
    if getattr(module, "FLIP_FLOP", None) is not None:
        return flip_flop_page(module, libraries, corners, settings, sites, kit_libraries)
    circuit = module.CIRCUIT
    name = circuit.name
    cells, area = cells_of(name, libraries, corners)
    typical = cells[corners[0].name]
    filler = typical.attributes.get("is_filler_cell") == "true"
    lines = [f".. {name}, written by {GENERATOR} from the Liberty files and the layout generator; do not edit", ""]
    lines += heading(name, "=")
    lines += [summary_of(module, name), ""]
    lines += ["Every figure on this page is read from the Liberty files of the library. They were written by the "
              "characterisation run ``make characterise``, in which ``ssvbb.characterise`` simulates the netlists "
              "of ``signoff extract`` in ngspice. Delays are taken at 50 % of the supply and slews between 20 % "
              "and 80 %, with straight input ramps. The Via1 sites of each pin are the track crossings on the pin "
              "where the layout generator (``ssvbb.access``) fits the kit's Via1 pad clear of all other Metal1. "
              "The rails are reached by the power grid and have no count.", ""]

    lines += ports_section(circuit, cells, corners, sites,
                           lambda port, direction: port_role(port, direction, settings, filler))

    pins = typical.all("pin")
    outputs = [pin for pin in pins if pin.attribute("direction") == "output"]
    lines += heading("Function", "-")
    if outputs:
        for pin in outputs:
            lines.append(f"``{pin.args[0]} = {pin.attribute('function').strip(chr(34))}``")
            lines.append("")
    elif filler:
        lines += ["The cell has no logic and no devices. It carries the rails, the row NWell and the pSD band "
                  "across a gap of the row and ties neither well, which the TAP cells of the row do.", ""]
    else:
        lines += ["The cell has no logic. It ties the row NWell to VDD and the substrate to VSS, and rows rely on "
                  "it for their well ties.", ""]

    sleep = set(settings["library"]["sleep_pins"]) <= set(circuit.ports)
    lines += heading("Sleep behaviour and body bias", "-")
    if sleep:
        lines += [sleep_statement(circuit, settings, getattr(module, "STEP_TIMING", None)), ""]
    else:
        lines += ["The cell has no sleep pins and behaves the same in both modes of the row.", ""]
    if filler:
        lines += ["The cell has no devices. Its piece of the row NWell is held on VDD, and the substrate under it "
                  "on VSS, by the TAP cells of the row.", ""]
    else:
        lines += [body_statement(circuit, settings), ""]

    lines += heading("Area", "-")
    lines += [f"{area:.3f} um2. The cell's outline is taken from its LEF view and is the same at every corner.", ""]

    if outputs:
        lines += timing_section(cells, outputs, corners, settings)
    lines += leakage_section(cells, corners, settings)
    if sleep:
        lines += sleep_energy_section(cells, corners, settings)
    return "\n".join(lines).rstrip() + "\n"


def summary_of(module, name):
    summary = (module.__doc__ or name).strip().splitlines()[0].split(": ", 1)[-1]
    return summary[0].upper() + summary[1:]


def cells_of(name, libraries, corners):
    """The cell's group in each corner's Liberty, and its area, which must be the same in all."""
    cells = {corner.name: libraries[corner.name].one("cell", name) for corner in corners}
    area = float(cells[corners[0].name].attribute("area"))
    for corner in corners[1:]:
        if abs(float(cells[corner.name].attribute("area")) - area) > 1e-6:
            raise DatasheetError(f"{name}: the area differs between the Liberty files")
    return cells, area


def ports_section(circuit, cells, corners, sites, use):
    lines = heading("Ports", "-")
    header = ["Pin", "Direction", "Use", "Via1 sites"] + [f"Capacitance at {corner.name} (fF)" for corner in corners]
    rows = []
    for port in circuit.ports:
        direction = circuit.directions[port]
        if direction not in access.RAIL_USES and port not in sites:
            raise DatasheetError(f"{circuit.name}: no Via1 sites are given for {port}")
        count = str(len(sites[port])) if port in sites else ""
        row = [f"``{port}``", direction, use(port, direction), count]
        for corner in corners:
            if direction == "input":
                row.append(femto(float(cells[corner.name].one("pin", port).attribute("capacitance"))))
            else:
                row.append("")
        rows.append(row)
    return lines + list_table(header, rows, [10, 12, 30, 10] + [20] * len(corners))


def timing_section(cells, outputs, corners, settings):
    grid = settings["grid"]
    i = settings["verilog"]["point"][0]
    loads = [0, settings["verilog"]["point"][1]]
    slew = grid["slew"][i]
    lines = heading("Delay, slew and energy", "-")
    lines += [f"At an input slew of {slew * 1000:.1f} ps. The energy is ``rise_power`` plus ``fall_power``, the "
              "energy that the supply gives for one rising and one falling output beyond leakage and the CV2 of "
              "the load. The second load is the grid point of the Verilog model's delays.", ""]
    header = ["Corner", "Mode", "Load (fF)", "tpLH (ps)", "tpHL (ps)", "Rise slew (ps)", "Fall slew (ps)",
              "Energy (fJ)"]
    rows = []
    for corner in corners:
        for output in outputs:
            pin = cells[corner.name].one("pin", output.args[0])
            energies = {group.attributes.get("when", "").strip('"'): group for group in pin.all("internal_power")}
            for timing in pin.all("timing"):
                when = timing.attributes.get("when", "").strip('"')
                mode = mode_of(when, settings) if when else "any"
                for j in loads:
                    values = [liberty.lookup_table(timing.one(name))[2][i][j]
                              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
                    energy = energies[when]
                    total = sum(liberty.lookup_table(energy.one(name))[2][i][j]
                                for name in ("rise_power", "fall_power"))
                    rows.append([corner.name, mode, f"{grid['load'][j] * 1000:g}"]
                                + [pico(value) for value in values] + [femto(total)])
    lines += list_table(header, rows, [18, 8, 8, 10, 10, 12, 12, 10])
    for output in outputs:
        limit = float(output.attribute("max_capacitance"))
        lines += [f"``max_capacitance`` of ``{output.args[0]}`` is {limit * 1000:.1f} fF, the load at which its "
                  f"transition at the {characterise.slow_corner(corners).name} corner reaches {grid['slew'][-1]:g} ns, the largest "
                  "slew of the tables, taken over every mode, edge and input slew.", ""]
    return lines


def leakage_section(cells, corners, settings):
    lines = heading("Leakage", "-")
    lines += ["Leakage is the power that every source delivers in ``.op`` with the state set, the supply and the "
              "inputs alike, which is the definition that sign-off simulates again. The inputs' share is gate "
              "current. The inverter study defines its static power per mode and input state by the same sum. "
              "The states where S equals SB are listed as well, so that a power tool never falls back on "
              "``cell_leakage_power``, which is the greatest state.", ""]
    states = []
    for corner in corners:
        for group in cells[corner.name].all("leakage_power"):
            state = group.attribute("when").strip('"')
            if state not in states:
                states.append(state)
    if not states:
        lines += ["The cell has no device, so its leakage is zero in the Liberty files. Leakage of the well "
                  "junctions is not modelled.", ""]
        return lines
    header = ["State", "Mode"] + [f"{corner.name} (pW)" for corner in corners]
    rows = []
    for state in states:
        row = [f"``{state}``", state_mode(state, settings)]
        for corner in corners:
            found = [group for group in cells[corner.name].all("leakage_power")
                     if group.attribute("when").strip('"') == state]
            if len(found) != 1:
                raise DatasheetError(f"leakage state {state} is not once in {corner.name}")
            row.append(f"{float(found[0].attribute('value')):.3g}")
        rows.append(row)
    lines += list_table(header, rows, [34, 12] + [27] * len(corners))
    return lines


def state_mode(state, settings):
    """The mode that a leakage state lies in, or 'neither' where it sets S equal to SB."""
    pins = settings["library"]["sleep_pins"]
    values = logic.assignment(state)
    if not set(pins) <= set(values):
        return "any"
    sleep_state = {pin: values[pin] for pin in pins}
    for name, text in settings["library"]["modes"].items():
        if logic.evaluate(text, sleep_state):
            return name
    return "neither"


def sleep_energy_section(cells, corners, settings):
    i = settings["verilog"]["point"][0]
    slew = settings["grid"]["slew"][i]
    lines = heading("Mode change", "-")
    lines += [f"Energy that the supply gives, beyond leakage, when the sleep pins switch at a slew of "
              f"{slew * 1000:.1f} ps. Into sleep SB falls and S rises a clock period later, and out of sleep S falls "
              "and SB rises a clock period later. Each pin is characterised alone with the other at the level it "
              "holds in that step, and each figure below is the sum of the two pins' edges. A negative figure is "
              "charge that the gates of the sleep devices couple back into the supply. The S and SB drivers spend "
              "more than that on the pin capacitances.", ""]
    header = ["Corner", "Into sleep (fJ)", "Out of sleep (fJ)"]
    rows = []
    for corner in corners:
        cell = cells[corner.name]
        into = out = 0.0
        for pin_name in settings["library"]["sleep_pins"]:
            power = cell.one("pin", pin_name).one("internal_power")
            into_edge, out_edge = (("rise_power", "fall_power") if characterise.high_in(pin_name, "sleep", settings)
                                   else ("fall_power", "rise_power"))
            into += liberty.lookup_table(power.one(into_edge))[2][i]
            out += liberty.lookup_table(power.one(out_edge))[2][i]
        rows.append([corner.name, femto(into), femto(out)])
    lines += list_table(header, rows, [30, 35, 35])
    return lines


# flip-flops

def flip_flop_page(module, libraries, corners, settings, sites, kit_libraries):
    circuit = module.CIRCUIT
    name = circuit.name
    if kit_libraries is None:
        raise DatasheetError(f"{name}: the page needs the kit's Liberty of {KIT_FLIP_FLOP} at each corner")
    cells, area = cells_of(name, libraries, corners)
    kit_cells = {corner.name: kit_figures(kit_libraries[corner.name], corner.name) for corner in corners}
    state = ff_state(module, cells, corners)
    flop = roles_of(module, state, cells, corners)

    lines = [f".. {name}, written by {GENERATOR} from the Liberty files, the kit's Liberty and the layout generator; "
             "do not edit", ""]
    lines += heading(name, "=")
    lines += [summary_of(module, name), ""]
    lines += [f"Every figure on this page is read from the Liberty files of the library, except those of the kit's "
              f"``{KIT_FLIP_FLOP}``, which come from the kit's Liberty of the same corner. The library's files were "
              "written by the characterisation run ``make characterise``, in which ``ssvbb.characterise`` simulates "
              "the netlist of ``signoff extract`` in ngspice. Delays are taken at 50 % of the supply and slews "
              "between 20 % and 80 %, with straight input ramps. Setup, hold, recovery, removal and pulse widths "
              "are found by bisection on the level at which Q settles. These are capture boundaries. Near them "
              "clock to Q is longer than its table, so a path that starts at a flip-flop whose input only just "
              "meets one of them needs that margin. The Via1 sites of each pin are the track "
              "crossings on the pin where the layout generator (``ssvbb.access``) fits the kit's Via1 pad clear of "
              "all other Metal1. The rails are reached by the power grid and have no count.", ""]

    lines += ports_section(circuit, cells, corners, sites,
                           lambda port, direction: flip_flop_use(port, direction, flop, settings))
    lines += function_section(flop, state)
    lines += sequence_section(module, flop, settings)

    kit_areas = {figures[0] for figures in kit_cells.values()}
    if len(kit_areas) != 1:
        raise DatasheetError(f"{KIT_FLIP_FLOP}: the area differs between the kit's Liberty files")
    kit_area = kit_areas.pop()
    lines += heading("Area", "-")
    lines += [f"{area:.3f} um2, {area / kit_area:.2f} times the {kit_area:g} um2 of the kit's ``{KIT_FLIP_FLOP}``. "
              "The cell's outline is taken from its LEF view and is the same at every corner.", ""]

    lines += delay_section(flop, cells, corners, settings)
    lines += constraint_section(flop, cells, corners, settings)
    lines += flip_flop_leakage(flop, cells, corners, settings, kit_cells)
    lines += energy_section(flop, circuit, cells, corners, settings)
    return "\n".join(lines).rstrip() + "\n"


def number_of(group, name, where):
    text = group.attribute(name).strip('"')
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {name} {text!r} is not a number") from None


def kit_figures(library, where):
    """Area in um2 and cell_leakage_power in pW of the kit's flip-flop."""
    unit = library.attributes.get("leakage_power_unit", "").strip('"')
    if unit != "1pW":
        raise DatasheetError(f"the kit's Liberty of {where}: leakage_power_unit {unit!r} is not 1pW")
    cells = library.all("cell")
    found = [cell for cell in cells if cell.args and cell.args[0] == KIT_FLIP_FLOP]
    if len(found) != 1:
        raise DatasheetError(f"the kit's Liberty of {where} has {len(found)} cells {KIT_FLIP_FLOP}")
    where = f"{KIT_FLIP_FLOP} in the kit's Liberty of {where}"
    return number_of(found[0], "area", where), number_of(found[0], "cell_leakage_power", where)


def kit_liberty(corner):
    return kit.path("libs.ref", "sg13g2_stdcell", "lib", f"sg13g2_stdcell_{corner.name}.lib",
                    what=f"standard-cell Liberty of {corner.name}")


def ff_state(module, cells, corners):
    """clocked_on, next_state and clear of the ff group, the same at every corner and in the cell source."""
    name = module.CIRCUIT.name
    found = None
    for corner in corners:
        groups = cells[corner.name].all("ff")
        if len(groups) != 1:
            raise DatasheetError(f"{name}: the Liberty of {corner.name} has {len(groups)} ff groups, not one")
        state = {}
        for key in ("clocked_on", "next_state", "clear"):
            if key not in groups[0].attributes:
                raise DatasheetError(f"{name}: the ff group of {corner.name} has no {key}")
            state[key] = groups[0].attributes[key].strip('"')
        if found is not None and state != found:
            raise DatasheetError(f"{name}: the ff group differs between the Liberty files")
        found = state
    if any(module.FLIP_FLOP.get(key) != text for key, text in found.items()):
        raise DatasheetError(f"{name}: the ff group of the Liberty files differs from FLIP_FLOP of the cell source")
    return found


def roles_of(module, state, cells, corners):
    """Clock, data, enable, clear and output, read from the ff group as the characteriser reads it."""
    name = module.CIRCUIT.name
    try:
        flop = sequential.describe(characterise.cell_of(module.__name__), state, getattr(module, "STORED", None),
                                   {}, "1")
    except (characterise.CharacteriseError, logic.LogicError) as error:
        raise DatasheetError(f"the ff group of the Liberty files: {error}") from None
    for corner in corners:
        function = cells[corner.name].one("pin", flop.output).attribute("function").strip('"')
        if function != "IQ":
            raise DatasheetError(f"{name}: {flop.output} has the function {function!r} at {corner.name}, not IQ")
    return flop


def flip_flop_use(port, direction, flop, settings):
    uses = {flop.clock: "rising-edge clock", flop.data: "data", flop.clear: "asynchronous clear, active low",
            flop.output: "output, the stored state"}
    if port in uses:
        return uses[port]
    use = port_role(port, direction, settings)
    return f"{use}, also the synchronous enable" if port == flop.enable else use


def function_section(flop, state):
    for values in logic.states([flop.data, "IQ"]):
        if logic.evaluate(state["next_state"], {**values, flop.enable: 1}) != bool(values[flop.data]):
            raise DatasheetError(f"{flop.cell.name}: next_state {state['next_state']!r} does not take {flop.data} "
                                 f"while {flop.enable} is 1")
    lines = heading("Function", "-")
    lines += [f"The cell stores IQ at the rising edge of {flop.clock} while {flop.enable} is 1 and keeps it while "
              f"{flop.enable} is 0, so {flop.enable} acts as a synchronous enable. {flop.clear} at 0 clears IQ at "
              f"once, whatever the clock and the mode. {flop.output} follows IQ. The ``ff`` group of the Liberty "
              "files reads as follows.", ""]
    lines += [".. code-block:: text", "",
              f'   clocked_on : "{state["clocked_on"]}";',
              f'   next_state : "{state["next_state"]}";',
              f'   clear      : "{state["clear"]}";', ""]
    rows = [["0", "any", "any", "0, at once"],
            ["1", "1", "rising edge", f"{flop.data}"],
            ["1", "0", "rising edge", "IQ, held"],
            ["1", "any", "no rising edge", "IQ, held"]]
    lines += list_table([flop.clear, flop.enable, flop.clock, "IQ after"], rows, [20, 20, 30, 30])
    return lines


def sequence_section(module, flop, settings):
    pins = settings["library"]["sleep_pins"]
    first, second = settings["library"]["sleep_order"]
    clock, data = flop.clock, flop.data

    def moves(pin, mode):
        return "rises" if characterise.high_in(pin, mode, settings) else "falls"

    lines = heading("Sleep and wake sequence", "-")
    parts = (module.__doc__ or "").strip().split("\n\n", 1)
    design = " ".join(parts[1].split()) if len(parts) > 1 else ""
    lines += [f"{design} {body_statement(module.CIRCUIT, settings)}".strip(), ""]
    lines += [f"Into sleep {first} {moves(first, 'sleep')} first, and {second} {moves(second, 'sleep')} at the "
              f"next rising edge of {clock}. Out of sleep {second} {moves(second, 'active')} first, and {first} "
              f"{moves(first, 'active')} at the next rising edge. Between the two edges the pins stand in the step "
              f"of the table below. {pins[0]} and {pins[1]} never change together, and "
              f"``{settings['library']['legal']}`` must hold at all times.", ""]
    modes = list(settings["library"]["modes"])
    order = modes[:1] + ["step"] + modes[1:] + ["illegal"]
    rows = []
    for values in logic.states(pins):
        if not logic.evaluate(settings["library"]["legal"], values):
            state, action = "illegal", "must not occur"
        else:
            state = flip_flop_mode(values, settings, f"the pair {logic.condition(values)}")
            action = (f"captures {data} at the rising edge of {clock}" if values.get(flop.enable)
                      else f"holds {flop.output} and obeys {flop.clear}")
        rows.append([str(values[pin]) for pin in pins] + [state, action])
    rows.sort(key=lambda row: order.index(row[len(pins)]))
    lines += list_table(pins + ["State", "The cell"], rows, [10, 10, 20, 60])
    lines += [f"The order matters because {second} has no setup boundary to {clock}. In the schematic of the "
              f"earlier cell, whose master was a sleepy stack as well, a capture with {second} = 1 was 13 to 31 % "
              f"slow however early {second} rose (finding X2 of the architecture's design review). On this cell "
              f"{second} raised one edge early also turns the master's header off, and the sleep-sequence "
              "testbench found a rising capture 24 % slow and a falling capture that never happened (Testbenches, "
              f"section Sleep-sequence testbench). {second} therefore has no constraint and no Liberty table, and "
              f"the order keeps it at 0 whenever {first} is 1 or changes.", ""]
    lines += [f"The arcs check of ``signoff run signoff/ssvbb.toml`` simulates the setup and hold of {data} and "
              f"{flop.enable}, the recovery and removal of {flop.clear} and the pulse widths of {clock} and "
              f"{flop.clear} again at one grid point. The cell must work at each figure and must be disturbed 30 % "
              f"short of it. The order of {pins[0]} and {pins[1]} is no Liberty constraint, so sign-off does not "
              f"simulate it. The project's own command bench ``{SLEEP_BENCH}`` runs the order at both corners on "
              f"the extracted cell and compares {flop.output} with the Verilog model and clock to {flop.output} "
              "with the Liberty files.", ""]
    return lines


def position(index, value, where):
    for k, point in enumerate(index):
        if abs(point - value) <= TOLERANCE:
            return k
    raise DatasheetError(f"{where} has no entry at {value:g} (index {', '.join(f'{point:g}' for point in index)})")


def table_of(group, kind, where):
    found = group.all(kind)
    if len(found) != 1:
        raise DatasheetError(f"{where} has {len(found)} {kind} tables, not one")
    try:
        return liberty.lookup_table(found[0])
    except liberty.LibertyError as error:
        raise DatasheetError(f"{where}: {error}") from None


def entry(group, kind, where, slew, load=None):
    """The entry of a table at points of its index: at slew and load, or at slew for a table of one index."""
    index_1, index_2, values = table_of(group, kind, where)
    if (index_2 is None) != (load is None):
        found, wanted = (1 if index_2 is None else 2), (1 if load is None else 2)
        raise DatasheetError(f"{where}: {kind} has {found} indices, not {wanted}")
    row = position(index_1, slew, f"{where}, {kind}")
    return values[row] if load is None else values[row][position(index_2, load, f"{where}, {kind}")]


def middle_entry(group, kind, where, settings, dimensions):
    """The middle entry of a constraint or pulse-width table, whose indices must be the constraint grid."""
    grid = settings["sequential"]["constraint_slew"]
    index_1, index_2, values = table_of(group, kind, where)
    indices = [index for index in (index_1, index_2) if index is not None]
    if len(indices) != dimensions:
        raise DatasheetError(f"{where}: {kind} has {len(indices)} indices, not {dimensions}")
    for index in indices:
        if len(index) != len(grid) or any(abs(a - b) > TOLERANCE for a, b in zip(index, grid)):
            raise DatasheetError(f"{where}: the index of {kind} is not the constraint grid {grid}")
    middle = len(grid) // 2
    return values[middle][middle] if dimensions == 2 else values[middle]


def output_timing(flop, cell, corner, settings):
    """(arc, mode, timing group) of each timing group of the output: clock to Q, then clear per mode."""
    arcs = []
    for timing in cell.one("pin", flop.output).all("timing"):
        kind = timing.attributes.get("timing_type", "combinational")
        related = timing.attributes.get("related_pin", "").strip('"')
        when = timing.attributes.get("when", "").strip('"')
        if kind == "rising_edge" and related == flop.clock and not when:
            arcs.append((f"{flop.clock} to {flop.output}", "any", timing))
        elif kind == "clear" and related == flop.clear and when:
            arcs.append((f"{flop.clear} to {flop.output}", mode_of(when, settings), timing))
        else:
            raise DatasheetError(f"{flop.cell.name} at {corner.name}: the {kind} arc of {flop.output} from "
                                 f"{related or 'no pin'} is not a clock arc or a clear arc of one mode")
    modes = sorted(mode for _, mode, _ in arcs)
    if modes != sorted(["any"] + list(settings["library"]["modes"])):
        raise DatasheetError(f"{flop.cell.name} at {corner.name}: {flop.output} needs one clock arc and one clear "
                             f"arc in each mode, not {', '.join(modes)}")
    return arcs


def delay_section(flop, cells, corners, settings):
    grid = settings["grid"]
    i, j = settings["verilog"]["point"]
    slew, loads = grid["slew"][i], [grid["load"][0], grid["load"][j]]
    lines = heading("Delay and slew", "-")
    lines += [f"At an input slew of {slew * 1000:.1f} ps on {flop.clock} and {flop.clear}. The second load is the "
              f"grid point of the Verilog model's delays. The clear arcs give the fall of {flop.output} after "
              f"{flop.clear} falls, one for each mode named in their ``when``.", ""]
    header = ["Corner", "Arc", "Mode", "Load (fF)", "tpLH (ps)", "tpHL (ps)", "Rise slew (ps)", "Fall slew (ps)"]
    required = {"any": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                "clear": ("cell_fall", "fall_transition")}
    rows = []
    for corner in corners:
        for arc, mode, timing in output_timing(flop, cells[corner.name], corner, settings):
            where = f"{flop.cell.name} at {corner.name}, {arc} in {mode}"
            needed = required["any" if mode == "any" else "clear"]
            for load in loads:
                row = [corner.name, arc, mode, f"{load * 1000:g}"]
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    present = kind in needed or timing.all(kind)
                    row.append(pico(entry(timing, kind, where, slew, load)) if present else "")
                rows.append(row)
    lines += list_table(header, rows, [18, 12, 8, 8, 10, 10, 12, 12])
    limit = number_of(cells[corners[0].name].one("pin", flop.output), "max_capacitance", flop.cell.name)
    lines += [f"``max_capacitance`` of ``{flop.output}`` is {limit * 1000:.1f} fF, the load at which its transition "
              f"at the {characterise.slow_corner(corners).name} corner reaches {grid['slew'][-1]:g} ns, the largest "
              "slew of the tables, taken over both arcs, every edge and every input slew.", ""]
    return lines


def constraint_checks(flop):
    """(pin, timing_type, check, tables with their edge names) in the order of the page."""
    both = (("rise_constraint", "rise"), ("fall_constraint", "fall"))
    return [(flop.data, "setup_rising", "setup", both),
            (flop.data, "hold_rising", "hold", both),
            (flop.enable, "setup_rising", "setup", both),
            (flop.enable, "hold_rising", "hold", both),
            (flop.clear, "recovery_rising", "recovery", (("rise_constraint", "rise"),)),
            (flop.clear, "removal_rising", "removal", (("rise_constraint", "rise"),)),
            (flop.clock, "min_pulse_width", "pulse width", (("rise_constraint", "high"), ("fall_constraint", "low"))),
            (flop.clear, "min_pulse_width", "pulse width", (("fall_constraint", "low"),))]


def constraint_section(flop, cells, corners, settings):
    grid = settings["sequential"]["constraint_slew"]
    middle = grid[len(grid) // 2]
    lines = heading("Constraints", "-")
    lines += [f"Each figure is the middle entry of its {len(grid)} x {len(grid)} table, with the pin and {flop.clock} "
              f"both at a slew of {middle * 1000:.1f} ps, and a pulse width is the middle entry of its list at the "
              f"same slew. Setup and recovery are taken before the rising edge of {flop.clock}, hold and removal "
              "after it, so a negative hold lets the pin change before the edge. The edge column gives the edge of "
              f"the pin, or the level of the pulse. Every search starts from the state that a {flop.clock} edge one "
              "cycle earlier leaves, as in a clocked block.", ""]
    lines += [f"A {flop.data} hold is the later of two searches. In one {flop.output} already holds the level that "
              f"{flop.data} has across the edge, and in the other {flop.output} holds the other level and "
              f"{flop.data} takes its level {settings['sequential']['settled_before']:g} ns before the edge.", ""]
    lines += [f"The {flop.enable} tables are taken with {settings['library']['sleep_order'][1]} held at 0, which "
              "the sleep order guarantees, and from a powered-down master, because the footer is off while "
              f"{flop.enable} is low. A rising {flop.enable} setup therefore includes the power-up of the master. "
              f"The {flop.enable} tables are searched for a capture of {flop.data} = 1 from IQ = 0 only, and a capture "
              "of 0 can need a longer setup (``plan:models:sb_tables_data_level`` in ``signoff/pending``).", ""]
    header = ["Pin", "Check", "Edge"] + [f"{corner.name} (ps)" for corner in corners]
    rows = []
    for pin, kind, check, tables in constraint_checks(flop):
        for table, edge in tables:
            row = [f"``{pin}``", check, edge]
            for corner in corners:
                where = f"{flop.cell.name} at {corner.name}, {kind} of {pin}"
                found = [timing for timing in cells[corner.name].one("pin", pin).all("timing")
                         if timing.attributes.get("timing_type") == kind]
                if len(found) != 1:
                    raise DatasheetError(f"{where}: {len(found)} timing groups, not one")
                related = found[0].attributes.get("related_pin", "").strip('"')
                expected = pin if kind == "min_pulse_width" else flop.clock
                if related != expected:
                    raise DatasheetError(f"{where}: related to {related or 'no pin'}, not {expected}")
                dimensions = 1 if kind == "min_pulse_width" else 2
                row.append(pico(middle_entry(found[0], table, where, settings, dimensions)))
            rows.append(row)
    lines += list_table(header, rows, [10, 16, 10] + [32] * len(corners))
    return lines


def flip_flop_mode(values, settings, where):
    """active, sleep, or step for the legal pair that is neither; the illegal pair is refused."""
    pins = settings["library"]["sleep_pins"]
    if not set(pins) <= set(values):
        raise DatasheetError(f"{where} does not set {' and '.join(pins)}")
    pair = {pin: values[pin] for pin in pins}
    for name, text in settings["library"]["modes"].items():
        if logic.evaluate(text, pair):
            return name
    if not logic.evaluate(settings["library"]["legal"], pair):
        raise DatasheetError(f"{where} lies in the illegal pair {logic.condition(pair)}")
    return "step"


def mean(values):
    return sum(values) / len(values)


def leakage_by_mode(flop, cell, where, settings):
    """{mode: [(Q, pW)]} over the leakage states of one corner."""
    by_mode = {mode: [] for mode in list(settings["library"]["modes"]) + ["step"]}
    for group in cell.all("leakage_power"):
        when = group.attribute("when").strip('"')
        state = f"{where}: leakage state {when}"
        try:
            values = logic.assignment(when)
        except logic.LogicError as error:
            raise DatasheetError(f"{state}: {error}") from None
        if flop.output not in values:
            raise DatasheetError(f"{state} does not set {flop.output}")
        by_mode[flip_flop_mode(values, settings, state)].append((values[flop.output], number_of(group, "value", state)))
    for mode, states in by_mode.items():
        for level in (0, 1):
            if not any(stored == level for stored, _ in states):
                raise DatasheetError(f"{where}: no leakage state in {mode} with {flop.output} = {level}")
    return by_mode


def flip_flop_leakage(flop, cells, corners, settings, kit_cells):
    hold, window = settings["sequential"]["hold_us"], settings["sequential"]["average_us"]
    pins = settings["library"]["sleep_pins"]
    lines = heading("Leakage", "-")
    lines += [f"Leakage is the power that every source delivers, the supply and the inputs alike, averaged over "
              f"the last {window:g} us of a {hold / 1000:g} ms hold of the stored state, because the master's "
              "virtual rails settle over milliseconds. Where the held state's ``.op`` converges, the two agree to "
              "four digits. A state whose storage nodes leave their levels, or whose power at the end of the "
              "hold differs from the power halfway, fails the characterisation. The step is the "
              f"legal pair between the modes, with {' and '.join(pins)} both low. The illegal pair has no state. "
              f"``{KIT_FLIP_FLOP}`` gives the ``cell_leakage_power`` of the kit's Liberty, and the last column "
              "divides the mean by it.", ""]
    header = ["Corner", "Mode", "States", "Mean (pW)", "Greatest (pW)", f"Mean, {flop.output} = 0 (pW)",
              f"Mean, {flop.output} = 1 (pW)", f"``{KIT_FLIP_FLOP}`` (pW)", "Mean over the kit cell's"]
    rows = []
    greatest = []
    for corner in corners:
        cell = cells[corner.name]
        by_mode = leakage_by_mode(flop, cell, f"{flop.cell.name} at {corner.name}", settings)
        kit_leakage = kit_cells[corner.name][1]
        for mode, states in by_mode.items():
            values = [value for _, value in states]
            rows.append([corner.name, mode, str(len(states)), f"{mean(values):.1f}", f"{max(values):.1f}",
                         f"{mean([value for stored, value in states if stored == 0]):.1f}",
                         f"{mean([value for stored, value in states if stored == 1]):.1f}",
                         f"{kit_leakage:.1f}", f"{mean(values) / kit_leakage:.3f}"])
        greatest.append(f"{number_of(cell, 'cell_leakage_power', flop.cell.name):.1f} pW at {corner.name}")
    lines += list_table(header, rows, [16, 8, 8, 10, 10, 12, 12, 12, 12])
    lines += [f"``cell_leakage_power`` of the cell is its greatest state, {' and '.join(greatest)}, so that a "
              "block's leakage is not understated where a tool falls back on it.", ""]
    return lines


def energy_section(flop, circuit, cells, corners, settings):
    grid = settings["grid"]
    i, j = settings["verilog"]["point"]
    slew, loads = grid["slew"][i], [grid["load"][0], grid["load"][j]]
    sleep_pins = settings["library"]["sleep_pins"]
    lines = heading("Energy", "-")
    lines += [f"Energy that the supply gives beyond leakage at an input slew of {slew * 1000:.1f} ps, and for a "
              f"rising {flop.output} also beyond the CV2 of the load. A passive figure is one edge of the pin "
              f"that leaves {flop.output} where it is. {' and '.join(sleep_pins)} are moved in the order of the "
              "sleep sequence, each with the other at the level it holds in that step. A negative figure is "
              "charge that the gates couple back into the supply.", ""]
    header = ["Pin"] + [f"{edge} at {corner.name} (fJ)" for corner in corners for edge in ("Rise", "Fall")]
    rows = []
    inputs = [port for port in circuit.ports if circuit.directions[port] == "input"]
    for pin in inputs:
        row = [f"``{pin}``"]
        for corner in corners:
            where = f"{flop.cell.name} at {corner.name}, the internal power of {pin}"
            groups = cells[corner.name].one("pin", pin).all("internal_power")
            if len(groups) != 1:
                raise DatasheetError(f"{where}: {len(groups)} groups, not one")
            row += [femto(entry(groups[0], kind, where, slew)) for kind in ("rise_power", "fall_power")]
        rows.append(row)
    lines += list_table(header, rows, [12] + [22] * (2 * len(corners)))

    header = ["Corner", "Arc", "Mode", "Load (fF)", f"{flop.output} rising (fJ)", f"{flop.output} falling (fJ)"]
    rows = []
    for corner in corners:
        cell = cells[corner.name]
        powers = {}
        for group in cell.one("pin", flop.output).all("internal_power"):
            key = (group.attributes.get("related_pin", "").strip('"'), group.attributes.get("when", "").strip('"'))
            if key in powers:
                raise DatasheetError(f"{flop.cell.name} at {corner.name}: two internal power groups of "
                                     f"{flop.output} from {key[0]} when {key[1] or 'always'}")
            powers[key] = group
        for arc, mode, timing in output_timing(flop, cell, corner, settings):
            related = timing.attributes["related_pin"].strip('"')
            when = timing.attributes.get("when", "").strip('"')
            where = f"{flop.cell.name} at {corner.name}, the internal power of {arc} in {mode}"
            if (related, when) not in powers:
                raise DatasheetError(f"{where}: no group")
            group = powers[(related, when)]
            kinds = ("rise_power", "fall_power") if mode == "any" else ("fall_power",)
            for load in loads:
                values = {kind: femto(entry(group, kind, where, slew, load)) for kind in kinds}
                rows.append([corner.name, arc, mode, f"{load * 1000:g}", values.get("rise_power", ""),
                             values.get("fall_power", "")])
    lines += list_table(header, rows, [18, 14, 8, 10, 25, 25])
    return lines


def write_all(lib_folder, out, modules, settings, corners, kit_libraries=None):
    """The page of every module; a flip-flop's reads the kit's Liberty of each corner unless kit_libraries is given."""
    libraries = {corner.name: liberty.read(Path(lib_folder) / f"{liberty.library_name(settings, corner)}.lib")
                 for corner in corners}
    if kit_libraries is None and any(getattr(importlib.import_module(name), "FLIP_FLOP", None) is not None
                                     for name in modules):
        kit_libraries = {corner.name: liberty.read(kit_liberty(corner)) for corner in corners}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    rules = template.load()
    written = []
    for module_name in modules:
        module = importlib.import_module(module_name)
        path = out / f"{module.CIRCUIT.name}.rst"
        path.write_text(page(module_name, libraries, corners, settings, access.cell_sites(module, rules),
                             kit_libraries))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ssvbb.datasheet")
    parser.add_argument("--lib", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--out", default="build/datasheets")
    parser.add_argument("cells", nargs="*", help="cell modules, default every one in cells/")
    args = parser.parse_args(argv)
    sys.path.insert(0, str(ROOT))
    from .netlist import characterised_modules

    try:
        settings = characterise.load_settings()
        corners = characterise.load_corners()
        for path in write_all(args.lib, args.out, args.cells or characterised_modules(), settings, corners):
            print(f"wrote {path}")
    except (DatasheetError, liberty.LibertyError, characterise.CharacteriseError, logic.LogicError,
            access.AccessError, template.TemplateError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
