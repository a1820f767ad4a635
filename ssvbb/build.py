"""Build every view of the library from cells/ and rules/template.toml."""

import argparse
import importlib
import sys
import time
from pathlib import Path

from . import access, draw, lef, netlist, template

ROOT = Path(__file__).resolve().parent.parent
CLASSES = {"TAP": "CORE WELLTAP", "FILL1": "CORE SPACER", "FILL2": "CORE SPACER"}


def build_cell(module_name, out, rules, python):
    module = importlib.import_module(module_name)
    circuit = module.CIRCUIT
    netlist.write(module_name, out / "netlists", python)
    drawn = draw.draw(circuit, module.STICK, rules)
    sites = access.require(access.sites(drawn, circuit, rules), circuit, drawn)
    draw.write_gds(drawn, out / "gds" / f"{circuit.name}.gds")
    text = lef.macro_text(drawn, circuit, rules, "ssvbb.build", CLASSES.get(circuit.name, "CORE"))
    (out / "lef" / f"{circuit.name}.lef").write_text(text)
    area = drawn.width * drawn.height / 1e6
    line = f"{circuit.name}: {drawn.width / 1000:g} x {drawn.height / 1000:g} um, {area:.3f} um2"
    return line + (f", Via1 sites {access.summary(sites)}" if sites else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ssvbb.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("--venv", default="build/venv-hdl21")
    parser.add_argument("cells", nargs="*", help="cell modules, default every one in cells/")
    args = parser.parse_args(argv)
    sys.path.insert(0, str(ROOT))
    out = Path(args.out)
    for folder in ("netlists", "gds", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    rules = template.load()
    python = Path(args.venv) / "bin" / "python"
    if not python.exists():
        print(f"hdl21 venv missing: plain writer used ({python})")
        python = None
    (out / "lef" / f"{rules['row.site']}.lef").write_text(lef.site_text(rules, "ssvbb.build"))
    start = time.monotonic()
    for name in args.cells or netlist.cell_modules():
        print(build_cell(name, out, rules, python and str(python)))
    print(f"built in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
