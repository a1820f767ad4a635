"""Datasheet pages written from the Liberty files and the cell sources."""

import argparse
import importlib
import sys
from pathlib import Path

from . import access, characterise, liberty, logic, template

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "ssvbb.datasheet"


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


def sleep_statement(circuit, settings):
    pins = settings["library"]["sleep_pins"]
    outputs = {port for port in circuit.ports if circuit.directions.get(port) == "output"}
    devices = [device for device in circuit.devices if device.g in pins]
    names = ", ".join(device.name for device in devices)
    side = "output-side" if any({device.d, device.s} & outputs for device in devices) else "rail-side"
    modes = settings["library"]["modes"]
    return (f"Active mode is ``{modes['active']}`` and sleep mode is ``{modes['sleep']}``. In active mode the "
            f"sleep devices ({names}) are on and bypass the {side} halves of the split stacks. "
            "In sleep mode they are off, and the cell keeps computing through its stacked halves at reduced "
            "speed, so its output stays driven. S equal to SB is neither mode. The transistors still compute "
            "the function there, but the Verilog model gives X on the output, so that a simulation shows where "
            "the two sleep nets disagree.")


def page(module_name, libraries, corners, settings, sites):
    """The datasheet text of one cell.

    libraries maps each corner name to its parsed Liberty, and sites maps each pin to its Via1 sites."""
    module = importlib.import_module(module_name)
    circuit = module.CIRCUIT
    name = circuit.name
    cells = {corner.name: libraries[corner.name].one("cell", name) for corner in corners}
    typical = cells[corners[0].name]
    area = float(typical.attribute("area"))
    for corner in corners[1:]:
        if abs(float(cells[corner.name].attribute("area")) - area) > 1e-6:
            raise DatasheetError(f"{name}: the area differs between the Liberty files")
    filler = typical.attributes.get("is_filler_cell") == "true"
    summary = (module.__doc__ or name).strip().splitlines()[0]
    lines = [f".. {name}, written by {GENERATOR} from the Liberty files and the layout generator; do not edit", ""]
    lines += heading(name, "=")
    lines += [summary.split(": ", 1)[-1][0].upper() + summary.split(": ", 1)[-1][1:], ""]
    lines += ["Every figure on this page is read from the Liberty files of the library. They were written by the "
              "characterisation run ``make characterise``, in which ``ssvbb.characterise`` simulates the netlists "
              "of ``signoff extract`` in ngspice. Delays are taken at 50 % of the supply and slews between 20 % "
              "and 80 %, with straight input ramps. The Via1 sites of each pin are the track crossings on the pin "
              "where the layout generator (``ssvbb.access``) fits the kit's Via1 pad clear of all other Metal1. "
              "The rails are reached by the power grid and have no count.", ""]

    lines += heading("Ports", "-")
    header = ["Pin", "Direction", "Use", "Via1 sites"] + [f"Capacitance at {corner.name} (fF)" for corner in corners]
    rows = []
    for port in circuit.ports:
        direction = circuit.directions[port]
        if direction not in access.RAIL_USES and port not in sites:
            raise DatasheetError(f"{name}: no Via1 sites are given for {port}")
        count = str(len(sites[port])) if port in sites else ""
        row = [f"``{port}``", direction, port_role(port, direction, settings, filler), count]
        for corner in corners:
            if direction == "input":
                row.append(femto(float(cells[corner.name].one("pin", port).attribute("capacitance"))))
            else:
                row.append("")
        rows.append(row)
    lines += list_table(header, rows, [10, 12, 30, 10] + [20] * len(corners))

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
        lines += [sleep_statement(circuit, settings), ""]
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
    lines += [f"Energy that the supply gives, beyond leakage, when S and SB switch together at a slew of "
              f"{slew * 1000:.1f} ps. Liberty splits it evenly between ``S`` and ``SB``, so that a power tool that "
              "toggles both nets counts it once. A negative figure is charge that the gates of the sleep devices "
              "couple back into the supply. The sum of the two is the supply's share of one sleep period. The "
              "S and SB drivers spend more than that on the pin capacitances.", ""]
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


def write_all(lib_folder, out, modules, settings, corners):
    libraries = {corner.name: liberty.read(Path(lib_folder) / f"{liberty.library_name(settings, corner)}.lib")
                 for corner in corners}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    rules = template.load()
    written = []
    for module_name in modules:
        module = importlib.import_module(module_name)
        path = out / f"{module.CIRCUIT.name}.rst"
        path.write_text(page(module_name, libraries, corners, settings, access.cell_sites(module, rules)))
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
            access.AccessError, template.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
