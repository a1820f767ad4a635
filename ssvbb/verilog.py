"""Verilog models written from the typical Liberty, with specify delays and the sleep pins."""

import argparse
import sys
from pathlib import Path

from . import characterise, liberty, logic

GENERATOR = "ssvbb.verilog"


class VerilogError(ValueError):
    pass


def specify_delay(timing, edge, point):
    """The table entry of one edge that the model's delay is: cell_rise or cell_fall at the grid point."""
    index_1, index_2, rows = liberty.lookup_table(timing.one(f"cell_{edge}"))
    i, j = point
    if not (0 <= i < len(index_1) and 0 <= j < len(index_2)):
        raise VerilogError(f"grid point {point} is outside the {len(index_1)} x {len(index_2)} table")
    return rows[i][j]


def condition(text):
    return logic.verilog(text)


def module_text(cell, library_name, settings):
    name = cell.args[0]
    pins = [pin for pin in cell.all("pin")]
    inputs = [pin.args[0] for pin in pins if pin.attribute("direction") == "input"]
    outputs = [pin.args[0] for pin in pins if pin.attribute("direction") == "output"]
    sleep_pins = settings["library"]["sleep_pins"]
    sleep = set(sleep_pins) <= set(inputs)
    ports = inputs + outputs
    lines = [f"// {name}, written by {GENERATOR} from {library_name}; do not edit",
             "`timescale 1ns / 1ps",
             "`celldefine",
             f"module {name} ({', '.join(ports)});"]
    lines += [f"  input {pin};" for pin in inputs]
    lines += [f"  output {pin};" for pin in outputs]
    if sleep:
        first, second = sleep_pins
        lines += ["", f"  // the cell computes in both modes, and {first} equal to {second} is neither"]
    for pin in pins:
        if pin.attribute("direction") != "output":
            continue
        output = pin.args[0]
        function = logic.verilog(pin.attribute("function").strip('"'))
        if sleep:
            first, second = sleep_pins
            lines.append(f"  assign {output} = ({first} ^ {second}) ? {function} : 1'bx;")
        else:
            lines.append(f"  assign {output} = {function};")
    paths = []
    for pin in pins:
        if pin.attribute("direction") != "output":
            continue
        for timing in pin.all("timing"):
            related = timing.attribute("related_pin").strip('"')
            rise = specify_delay(timing, "rise", settings["verilog"]["point"])
            fall = specify_delay(timing, "fall", settings["verilog"]["point"])
            when = timing.attributes.get("when", "").strip('"')
            path = f"({related} => {pin.args[0]}) = ({rise:.4f}, {fall:.4f});"
            paths.append(f"    if ({condition(when)}) {path}" if when else f"    {path}")
    if paths:
        lines += ["", "  specify"] + paths + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def typical_corner():
    typical = [corner for corner in characterise.load_corners() if corner.process == "tt"]
    if len(typical) != 1:
        raise VerilogError(f"need exactly one tt corner, found {len(typical)}")
    return typical[0]


def write_all(lib_path, out, settings):
    library = liberty.read(lib_path)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in library.all("cell"):
        path = out / f"{cell.args[0]}.v"
        path.write_text(module_text(cell, library.args[0], settings))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ssvbb.verilog")
    parser.add_argument("--lib", default=None, help="the typical Liberty file, default the one in build/lib")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)
    try:
        settings = characterise.load_settings()
        lib = args.lib or Path("build/lib") / f"{liberty.library_name(settings, typical_corner())}.lib"
        for path in write_all(lib, args.out, settings):
            print(f"wrote {path}")
    except (liberty.LibertyError, VerilogError, characterise.CharacteriseError, logic.LogicError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
