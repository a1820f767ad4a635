"""Body ties of an abutted row, checked with the kit's KLayout LVS deck.

A cell's own LVS takes the bodies of a tapless cell as tied, and sign-off judges TAP's
ties only in a routed block. This check places TAP, the cell, the cell mirrored and TAP
in one row and compares the flat extraction with a flat schematic of the cells' own bodies,
so that a TAP whose tie misses its well fails here.
"""

import argparse
import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from . import kit

ROOT = Path(__file__).resolve().parent.parent
LABEL = (8, 25)


class RowError(RuntimeError):
    pass


def deck():
    try:
        return kit.path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py", what="LVS runner")
    except kit.KitError as error:
        raise RowError(str(error)) from None


def row_layout(cell_gds, tap_gds, cell, tap="TAP"):
    """(layout, top cell, instance names in order) of TAP, cell, mirrored cell, TAP."""
    layout = db.Layout()
    layout.dbu = 0.001
    for path in (cell_gds, tap_gds):
        if not Path(path).is_file():
            raise RowError(f"no layout at {path}")
        layout.read(str(path))
    for name in (cell, tap):
        if not layout.has_cell(name):
            raise RowError(f"the layouts hold no cell {name}")
    top = layout.create_cell("ROW")
    boundary = layout.layer(189, 4)
    widths = {}
    for name in (cell, tap):
        box = db.Region(layout.cell(name).shapes(boundary)).bbox()
        if box.empty():
            raise RowError(f"{name} has no boundary on 189/4")
        widths[name] = box.width()
    x = 0
    placed = []
    for index, name in enumerate((tap, cell, cell, tap)):
        mirrored = index == 2
        move = db.Trans(db.Trans.M90, x + widths[name], 0) if mirrored else db.Trans(x, 0)
        top.insert(db.CellInstArray(layout.cell(name).cell_index(), move))
        placed.append((name, x, x + widths[name]))
        x += widths[name]
    top.flatten(True)
    label = layout.layer(*LABEL)
    for shape in list(top.shapes(label).each()):
        text = shape.text
        if text.string in ("VDD", "VSS"):
            continue
        instance = next(n for n, (_, left, right) in enumerate(placed) if left <= text.x < right)
        shape.text = db.Text(f"{text.string}_{instance}", text.trans)
    return layout, top, placed


def row_schematic(circuit, placed):
    """Flat netlist of the row: every instance's devices on nets suffixed with its position."""
    ports = ["VDD", "VSS"]
    lines = []
    for index, (name, _, _) in enumerate(placed):
        if name != circuit.name:
            continue

        def net(name):
            return name if name in ("VDD", "VSS") else f"{name}_{index}"

        ports += [net(port) for port in circuit.ports if port not in ("VDD", "VSS")]
        for device in circuit.devices:
            lines.append(f"M{device.name}_{index} {net(device.d)} {net(device.g)} {net(device.s)} {net(device.b)} "
                         f"{device.model} W={device.w:g}u L={device.l:g}u")
    return "\n".join([f".subckt ROW {' '.join(ports)}", *lines, ".ends ROW", ""])


def run(circuit, cell_gds, tap_gds, folder, python=None):
    """Compare the row and return (passed, lines of the deck's verdict)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout, top, placed = row_layout(cell_gds, tap_gds, circuit.name)
    gds = folder / "row.gds"
    top.write(str(gds))
    netlist = folder / "row.spice"
    netlist.write_text(row_schematic(circuit, placed))
    command = [python or os.environ.get("PYTHON_EXE") or sys.executable, str(deck()), f"--layout={gds}",
               f"--netlist={netlist}", "--topcell=ROW", f"--run_dir={folder / 'lvs'}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise RowError("the LVS deck did not finish in 600 s") from None
    log = done.stdout + done.stderr
    (folder / "lvs.txt").write_text(log)
    return verdict(log, folder / "lvs", done.returncode)


def verdict(log, run_dir, status=0):
    """Read the deck's own word and its extracted netlist. Anything else is an error, never a pass."""
    if status != 0:
        raise RowError(f"the LVS deck exited with status {status}: {' | '.join(log.strip().splitlines()[-3:])[:300]}")
    if re.search(r"Netlists don't match", log):
        return False, ["the row does not match its schematic"] + _bodies(run_dir)
    if not re.search(r"Congratulations! Netlists match", log):
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise RowError(f"the LVS deck gave no verdict: {tail[:300]}")
    return True, ["the row matches its schematic"] + _bodies(run_dir)


def _bodies(run_dir):
    """Body nets of the extracted transistors, for the message."""
    found = sorted(Path(run_dir).glob("*_extracted.cir"))
    if not found:
        return ["no extracted netlist was written"]
    text = re.sub(r"\n\+", " ", found[0].read_text())
    bodies = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("M") and len(words) > 5:
            bodies.setdefault(words[5], set()).add(words[4])
    return [f"{model} bodies on {', '.join(sorted(nets))}" for model, nets in sorted(bodies.items())]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ssvbb.rowcheck")
    parser.add_argument("cells", nargs="+", help="cell modules, for example cells.ssk_inv_x1")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/rowcheck")
    args = parser.parse_args(argv)
    sys.path.insert(0, str(ROOT))
    failed = 0
    for name in args.cells:
        circuit = importlib.import_module(name).CIRCUIT
        try:
            passed, lines = run(circuit, Path(args.gds) / f"{circuit.name}.gds", Path(args.gds) / "TAP.gds",
                                Path(args.out) / circuit.name)
        except RowError as error:
            passed, lines = False, [f"cannot run: {error}"]
        print(f"{'PASS' if passed else 'FAIL'}  row TAP {circuit.name} {circuit.name} (mirrored) TAP: {'; '.join(lines)}")
        failed += not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
