"""Cell netlists from CIRCUIT, written by hdl21 and checked against the plain writer."""

import argparse
import dataclasses
import importlib
import json
import os
import subprocess
import sys
from pathlib import Path

from .circuit import spice
from .hdl21_export import ExportError
from .hdl21_export import parse as read_spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
GENERATOR = "ssvbb.netlist"
TERMINALS = ("d", "g", "s", "b")
FIELDS = {"name": str, "model": str, "d": str, "g": str, "s": str, "b": str,
          "w": (int, float), "l": (int, float), "ng": int, "m": int}
EXPORT_TIMEOUT = 300


class NetlistError(RuntimeError):
    pass


def cell_modules():
    return sorted(f"cells.{path.stem}" for path in CELLS.glob("*.py") if not path.stem.startswith("_"))


def characterised_modules():
    """Cells with Liberty views; a cell sets CHARACTERISED = False until its arcs can be characterised."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    return [name for name in cell_modules() if getattr(importlib.import_module(name), "CHARACTERISED", True)]


def header(circuit):
    return f"* {circuit.name}, written by {GENERATOR} through hdl21; do not edit\n"


def plain(circuit):
    """The plain writer's text of `circuit`, read back with the parser used for hdl21's text."""
    try:
        read = read_spice(spice(circuit, GENERATOR), circuit.name)
    except ExportError as error:
        raise NetlistError(f"{circuit.name}: plain writer's text does not read back ({error})") from None
    return {"cell": circuit.name, **read}


def tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def parse(text, source):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{source}: output is not JSON ({error}): {text.strip()[:200]!r}") from None
    if not isinstance(data, dict):
        raise NetlistError(f"{source}: output is not a JSON object")
    if not isinstance(data.get("cell"), str):
        raise NetlistError(f"{source}: no cell name")
    ports = data.get("ports")
    if not isinstance(ports, list) or not all(isinstance(port, str) for port in ports):
        raise NetlistError(f"{source}: ports are not a list of names")
    devices = data.get("devices")
    if not isinstance(devices, list):
        raise NetlistError(f"{source}: devices are not a list")
    if not isinstance(data.get("spice"), str):
        raise NetlistError(f"{source}: no SPICE text")
    for index, device in enumerate(devices):
        if not isinstance(device, dict):
            raise NetlistError(f"{source}: device {index} is not an object")
        for key, kind in FIELDS.items():
            value = device.get(key)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise NetlistError(f"{source}: device {index} has a missing or bad {key}")
    return data


def from_hdl21(circuit, python):
    """What hdl21 netlists for `circuit`, read back, with its SPICE text under "spice"."""
    # keep the venv path unresolved, because resolving its symlink would leave the venv
    command = [os.path.abspath(python), "-m", "ssvbb.hdl21_export", "-"]
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    table = json.dumps(dataclasses.asdict(circuit))
    try:
        done = subprocess.run(command, cwd=ROOT, env=env, input=table, capture_output=True, text=True,
                              timeout=EXPORT_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise NetlistError(f"{circuit.name}: hdl21 export did not run ({error})") from None
    if done.returncode != 0:
        raise NetlistError(f"{circuit.name}: hdl21 export failed with status {done.returncode}\n"
                           f"{tail(done.stderr)}")
    return parse(done.stdout, f"{circuit.name} hdl21 export")


def number(value):
    return f"{value:g}"


def compare(a, b, labels=("first", "second")):
    first, second = labels
    differences = []
    if a["cell"] != b["cell"]:
        differences.append(f"cell name: {a['cell']} in {first}, {b['cell']} in {second}")
    if list(a["ports"]) != list(b["ports"]):
        differences.append(f"ports: {' '.join(a['ports'])} in {first}, {' '.join(b['ports'])} in {second}")

    ours = {device["name"]: device for device in a["devices"]}
    theirs = {device["name"]: device for device in b["devices"]}
    for name in sorted(set(ours) - set(theirs)):
        differences.append(f"device {name} only in {first}")
    for name in sorted(set(theirs) - set(ours)):
        differences.append(f"device {name} only in {second}")

    for name in sorted(set(ours) & set(theirs)):
        one, other = ours[name], theirs[name]
        for key in ("model", *TERMINALS):
            if one[key] != other[key]:
                differences.append(f"{name} {key}: {one[key]} in {first}, {other[key]} in {second}")
        for key in ("w", "l"):
            if round(one[key] * 1000) != round(other[key] * 1000):
                differences.append(f"{name} {key}: {number(one[key])} um in {first}, "
                                   f"{number(other[key])} um in {second}")
        for key in ("ng", "m"):
            if one[key] != other[key]:
                differences.append(f"{name} {key}: {one[key]} in {first}, {other[key]} in {second}")
    return differences


def text_of(circuit, python=None):
    """hdl21's netlist of `circuit`, or the plain writer's where no venv python is given."""
    if python is None:
        return spice(circuit, GENERATOR)

    exported = from_hdl21(circuit, python)
    differences = compare(exported, plain(circuit), ("hdl21", "plain writer"))
    if differences:
        raise NetlistError(f"{circuit.name}: hdl21 netlist differs from the plain writer's\n  "
                           + "\n  ".join(differences))
    return header(circuit) + exported["spice"]


def write(cell_module, out_dir, python=None):
    circuit = getattr(importlib.import_module(cell_module), "CIRCUIT", None)
    if circuit is None:
        raise NetlistError(f"{cell_module} has no CIRCUIT")
    text = text_of(circuit, python)

    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{circuit.name}.spice"
    path.write_text(text)
    return path


def module_name(text):
    stem = Path(text).stem if text.endswith(".py") else text
    stem = stem.removeprefix("cells.").lower()
    name = f"cells.{stem}"
    if name not in cell_modules():
        raise NetlistError(f"no cell module {text} in {CELLS}")
    return name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ssvbb.netlist")
    parser.add_argument("--out", required=True, help="directory for CELL.spice files")
    parser.add_argument("--venv", default="build/venv-hdl21", help="hdl21 venv that writes each netlist")
    parser.add_argument("cells", nargs="*", help="cell modules (default: every cell in cells/)")
    args = parser.parse_args(argv)

    python = Path(args.venv) / "bin" / "python"
    if not python.exists():
        print("hdl21 venv missing: plain writer used")
        python = None

    try:
        if args.cells:
            names = [module_name(text) for text in args.cells]
        else:
            names = [name for name in cell_modules() if hasattr(importlib.import_module(name), "CIRCUIT")]
        for name in names:
            path = write(name, args.out, python)
            print(f"{path} ({'hdl21, equal to the plain writer' if python else 'plain writer'})")
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
