"""Cell netlists, written from CIRCUIT and checked against the hdl21 schematic."""

import argparse
import importlib
import json
import os
import subprocess
import sys
from pathlib import Path

from .circuit import spice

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


def devices_of(circuit):
    # circuit.spice writes every device with ng=1 m=1
    devices = [{"name": device.name, "model": device.model,
                "d": device.d, "g": device.g, "s": device.s, "b": device.b,
                "w": device.w, "l": device.l, "ng": 1, "m": 1}
               for device in circuit.devices]
    return {"cell": circuit.name, "ports": list(circuit.ports), "devices": devices}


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
    for index, device in enumerate(devices):
        if not isinstance(device, dict):
            raise NetlistError(f"{source}: device {index} is not an object")
        for key, kind in FIELDS.items():
            value = device.get(key)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise NetlistError(f"{source}: device {index} has a missing or bad {key}")
    return data


def from_hdl21(module_name, python):
    """The structure that hdl21 netlists for `module_name`, run under the venv interpreter."""
    # keep the venv path unresolved, because resolving its symlink would leave the venv
    command = [os.path.abspath(python), "-m", "ssvbb.hdl21_export", module_name]
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    try:
        done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True,
                              timeout=EXPORT_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise NetlistError(f"{module_name}: hdl21 export did not run ({error})") from None
    if done.returncode != 0:
        raise NetlistError(f"{module_name}: hdl21 export failed with status {done.returncode}\n"
                           f"{tail(done.stderr)}")
    return parse(done.stdout, f"{module_name} hdl21 export")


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


def write(cell_module, out_dir, python=None):
    circuit = getattr(importlib.import_module(cell_module), "CIRCUIT", None)
    if circuit is None:
        raise NetlistError(f"{cell_module} has no CIRCUIT")
    if python is not None:
        differences = compare(from_hdl21(cell_module, python), devices_of(circuit), ("hdl21", "CIRCUIT"))
        if differences:
            raise NetlistError(f"{cell_module}: hdl21 schematic differs from CIRCUIT\n  "
                               + "\n  ".join(differences))

    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{circuit.name}.spice"
    path.write_text(spice(circuit, GENERATOR))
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
    parser.add_argument("--venv", default="build/venv-hdl21", help="hdl21 venv used to check each schematic")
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
            print(f"{path} ({'matches hdl21' if python else 'plain'})")
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
