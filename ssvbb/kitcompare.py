"""The characteriser on the kit's sg13g2_inv_1, compared with the kit's own Liberty."""

import argparse
import os
import shutil
import sys
from pathlib import Path

from . import characterise, liberty, logic

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
KEY = "plan:second_source"


class CompareError(RuntimeError):
    pass


def kit_liberty(corner):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner.name}.lib"


def subckt_ports(netlist, name):
    try:
        lines = Path(netlist).read_text().splitlines()
    except FileNotFoundError:
        raise CompareError(f"{netlist} is missing: run signoff extract for {name} first") from None
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return tuple(words[2:])
    raise CompareError(f"{netlist} has no .subckt {name}")


def inverter(name, netlist):
    """The kit inverter as the characteriser sees it: ports in the order of its extracted netlist."""
    ports = subckt_ports(netlist, name)
    directions = {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}
    if sorted(ports) != sorted(directions):
        raise CompareError(f"{name} has ports {' '.join(ports)}, not A Y VDD VSS")
    return characterise.Cell(name, ports, directions, {"Y": "!A"})


def kit_cell(path, name):
    library = liberty.read(path)
    return library.one("cell", name)


def kit_leakage(cell, state, function):
    """The kit's leakage_power whose when holds for the input state and the output it gives."""
    values = {**state, "Y": int(logic.evaluate(function, state))}
    found = [group for group in cell.all("leakage_power")
             if logic.evaluate(group.attribute("when").strip('"'), values)]
    if len(found) != 1:
        raise CompareError(f"{len(found)} kit leakage states hold for {logic.condition(state)}")
    return float(found[0].attribute("value"))


def kit_delay(cell, edge, point):
    timing = cell.one("pin", "Y").one("timing")
    index_1, index_2, rows = liberty.lookup_table(timing.one(f"cell_{edge}"))
    i, j = point
    return index_1[i], index_2[j], rows[i][j]


def rows_of(ours, kit, corner, settings):
    """(item, ours, kit's, measure of difference, limit, within) for one corner."""
    second = settings["second_source"]
    grid = settings["grid"]
    point = second["point"]
    rows = []
    arc = ours["arcs"]
    if len(arc) != 1:
        raise CompareError(f"expected one arc in our figures of {ours['cell']}, found {len(arc)}")
    for edge in ("rise", "fall"):
        slew, load, theirs = kit_delay(kit, edge, point)
        if abs(slew - grid["slew"][point[0]]) > 1e-9 or abs(load - grid["load"][point[1]]) > 1e-9:
            raise CompareError(f"the kit's grid point {point} is {slew:g} ns, {load:g} pF, not ours")
        mine = arc[0][f"cell_{edge}"][point[0]][point[1]]
        difference = (mine - theirs) / theirs * 100.0
        rows.append((f"{corner.name}/delay/{edge}", mine * 1000, theirs * 1000, f"{difference:+.1f} %",
                     f"{second['delay_percent']:g} %", abs(difference) <= second["delay_percent"], "ps"))
    for state in ours["leakage"]:
        values = logic.assignment(state["when"])
        theirs = kit_leakage(kit, values, ours["functions"]["Y"])
        mine = state["value"]
        if mine <= 0 or theirs <= 0:
            raise CompareError(f"leakage {state['when']}: ours {mine:g} pW, kit's {theirs:g} pW, not both positive")
        ratio = max(mine / theirs, theirs / mine)
        rows.append((f"{corner.name}/leakage/{state['when'].replace(' ', '')}", mine, theirs,
                     f"x {mine / theirs:.2f}", f"x {second['leakage_factor']:g}",
                     ratio <= second["leakage_factor"], "pW"))
    return rows


def listed_misses(path=PENDING):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CompareError(f"{path}: no such file") from None
    keys = set()
    for line in lines:
        words = line.split()
        if words and words[0].startswith(KEY + ":"):
            keys.add(words[0][len(KEY) + 1:])
    return keys


def judge(rows, listed):
    """Misses must be listed, and a listed item must still miss. Returns the problems."""
    problems = []
    for item, *_, within, _unit in rows:
        if not within and item not in listed:
            problems.append(f"{item} misses its limit and is not listed as {KEY}:{item} in signoff/pending")
        if within and item in listed:
            problems.append(f"{item} is within its limit: remove {KEY}:{item} from signoff/pending")
    known = {row[0] for row in rows}
    for item in sorted(listed - known):
        problems.append(f"{KEY}:{item} in signoff/pending names no compared item")
    return problems


def table(rows):
    lines = [f"{'item':40} {'ours':>10} {'kit':>10} {'difference':>11} {'limit':>8}  verdict"]
    for item, mine, theirs, difference, limit, within, unit in rows:
        lines.append(f"{item:40} {mine:10.4g} {theirs:10.4g} {difference:>11} {limit:>8}  "
                     f"{'within' if within else 'MISS'} ({unit})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ssvbb.kitcompare")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/kitcompare")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        settings = characterise.load_settings()
        corners = characterise.load_corners()
        name = settings["second_source"]["cell"]
        netlist = Path(args.extracted) / f"{name}.spice"
        cell = inverter(name, netlist)
        out = Path(args.out)
        if out.exists():
            shutil.rmtree(out)
        figures, usage = characterise.characterise([cell], corners, {name: netlist}, settings, out / "work",
                                                   args.workers)
        rows = []
        for corner in corners:
            rows += rows_of(figures[corner.name][name], kit_cell(kit_liberty(corner), name), corner, settings)
        problems = judge(rows, listed_misses())
    except (CompareError, characterise.CharacteriseError, liberty.LibertyError, logic.LogicError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = table(rows)
    print(text)
    (out / "table.txt").write_text(text + "\n")
    print(f"{name} characterised in {usage['cpu_s']:.1f} s CPU, {usage['wall_s']:.1f} s wall")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
