"""TAP distances of a placed block, read from its OpenROAD database."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import template

TAP = "TAP"
SPACER = "CORE_SPACER"
TIMEOUT = 300

DUMP = """\
if { [catch { read_db $::env(TAPCHECK_ODB) } message] } {
  puts "tapcheck error $message"
  exit 1
}
set block [ord::get_db_block]
puts "tapcheck dbu [$block getDbUnitsPerMicron]"
set rows 0
foreach row [$block getRows] {
  set box [$row getBBox]
  puts "tapcheck row [$row getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
  incr rows
}
set insts 0
foreach inst [$block getInsts] {
  set box [$inst getBBox]
  set master [$inst getMaster]
  puts "tapcheck inst [$inst getName] [$master getName] [$master getType] [$inst getPlacementStatus]\
 [$inst getOrient] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
  incr insts
}
puts "tapcheck end $rows $insts"
"""


class TapCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    left: int
    bottom: int
    right: int
    top: int


@dataclass(frozen=True)
class Inst:
    name: str
    master: str
    kind: str
    status: str
    orient: str
    left: int
    bottom: int
    right: int
    top: int


def _integers(values, line):
    try:
        return [int(value) for value in values]
    except ValueError:
        raise TapCheckError(f"unparsed line: {line!r}") from None


def parse(text):
    """(dbu, rows, insts) from the dump; every tapcheck line must parse and the counts must agree."""
    dbu, rows, insts, end = None, [], [], None
    for line in text.splitlines():
        if not line.startswith("tapcheck "):
            continue
        fields = line.split()
        if fields[1] == "error":
            raise TapCheckError(f"OpenROAD could not read the database: {line[len('tapcheck error '):]}")
        if end is not None:
            raise TapCheckError(f"line after the end of the dump: {line!r}")
        if fields[1] == "dbu" and len(fields) == 3:
            dbu = _integers(fields[2:], line)[0]
        elif fields[1] == "row" and len(fields) == 7:
            rows.append(Row(fields[2], *_integers(fields[3:], line)))
        elif fields[1] == "inst" and len(fields) == 11:
            insts.append(Inst(*fields[2:7], *_integers(fields[7:], line)))
        elif fields[1] == "end" and len(fields) == 4:
            end = _integers(fields[2:], line)
        else:
            raise TapCheckError(f"unparsed line: {line!r}")
    if end is None:
        raise TapCheckError("the dump has no end line, so it was cut off")
    if dbu is None or dbu <= 0:
        raise TapCheckError("the dump gives no database units")
    if end != [len(rows), len(insts)]:
        raise TapCheckError(f"the dump announced {end[0]} rows and {end[1]} instances but holds {len(rows)} and {len(insts)}")
    if not rows:
        raise TapCheckError("the database has no rows")
    return dbu, rows, insts


def dump(odb):
    odb = Path(odb)
    if not odb.is_file():
        raise TapCheckError(f"no database at {odb}")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise TapCheckError("openroad is not on the PATH")
    with tempfile.TemporaryDirectory(prefix="tapcheck-") as folder:
        script = Path(folder, "dump.tcl")
        script.write_text(DUMP)
        environment = dict(os.environ, TAPCHECK_ODB=str(odb.resolve()))
        try:
            result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                    text=True, env=environment, timeout=TIMEOUT, cwd=folder)
        except subprocess.TimeoutExpired:
            raise TapCheckError(f"openroad took more than {TIMEOUT} s to dump {odb}") from None
    if result.returncode != 0:
        raise TapCheckError(f"openroad exited {result.returncode}: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


ACTIV = (1, 0)
MIRRORED = ("MY", "R180")


def activ_spans(gds_folder, masters):
    """{master: (left, right)} of the Activ of each cell in um, None for a cell without Activ."""
    import klayout.db as db

    spans = {}
    for master in sorted(masters):
        path = Path(gds_folder, f"{master}.gds")
        if not path.is_file():
            raise TapCheckError(f"no layout of {master} at {path}")
        layout = db.Layout()
        layout.read(str(path))
        tops = layout.top_cells()
        if len(tops) != 1:
            raise TapCheckError(f"{path} has {len(tops)} top cells")
        box = db.Region(tops[0].begin_shapes_rec(layout.layer(*ACTIV))).bbox()
        spans[master] = None if box.empty() else (box.left * layout.dbu, box.right * layout.dbu)
    return spans


@dataclass
class Result:
    failures: list
    worst_distance: float
    worst_row_distance: float
    widest_pitch: float
    taps: int
    cells: int


def _span(inst, spans, dbu):
    """Activ of an instance in database units, mirrored with the cell."""
    left, right = (edge * dbu for edge in spans[inst.master])
    if inst.orient in MIRRORED:
        width = inst.right - inst.left
        left, right = width - right, width - left
    return inst.left + left, inst.left + right


def _farthest(low, high, ties):
    """Greatest distance from a point of [low, high] to the nearest tie interval."""
    def gap(point):
        return min(max(0.0, tie[0] - point, point - tie[1]) for tie in ties)

    points = [low, high]
    for first, second in zip(ties, ties[1:]):
        middle = (first[1] + second[0]) / 2
        if low < middle < high:
            points.append(middle)
    return max(gap(point) for point in points)


def check(dbu, rows, insts, spans, latch_up_distance, tap_pitch):
    """Every row starts and ends with a TAP, neighbouring TAP centres are at most tap_pitch apart, and no
    point of a row and no Activ of another cell lies further than latch_up_distance from a TAP's tie Activ
    in its row. Ties of neighbouring rows and the guard rings inside pocket cells are not counted."""
    failures = []
    worst, worst_row, widest, taps, cells = 0.0, 0.0, 0.0, 0, 0
    limit, pitch = latch_up_distance * dbu, tap_pitch * dbu
    if spans.get(TAP) is None:
        raise TapCheckError(f"{TAP} has no tie Activ")
    members = {row.name: [] for row in rows}
    for inst in insts:
        if inst.status not in ("PLACED", "FIRM", "LOCKED", "COVER"):
            failures.append(f"{inst.name} is not placed ({inst.status})")
            continue
        if inst.master not in spans:
            raise TapCheckError(f"no Activ span for {inst.master}")
        home = [row for row in rows if row.bottom == inst.bottom and row.left <= inst.left and inst.right <= row.right]
        if not home:
            failures.append(f"{inst.name} ({inst.master}) stands in no row")
            continue
        members[home[0].name].append(inst)
    for row in rows:
        placed = sorted(members[row.name], key=lambda inst: inst.left)
        ties = [_span(inst, spans, dbu) for inst in placed if inst.master == TAP]
        centres = [(inst.left + inst.right) / 2 for inst in placed if inst.master == TAP]
        taps += len(ties)
        if not placed or placed[0].master != TAP or placed[0].left != row.left:
            failures.append(f"{row.name} has no TAP at its left end")
        if not placed or placed[-1].master != TAP or placed[-1].right != row.right:
            failures.append(f"{row.name} has no TAP at its right end")
        if ties:
            reach = _farthest(row.left, row.right, ties)
            worst_row = max(worst_row, reach / dbu)
            if reach > limit + 1e-6:
                failures.append(f"{row.name} has points {reach / dbu:g} um from the nearest TAP tie, more than "
                                f"{latch_up_distance:g} um")
        else:
            failures.append(f"{row.name} has no TAP")
        for left, right in zip(centres, centres[1:]):
            widest = max(widest, (right - left) / dbu)
            if right - left > pitch:
                failures.append(f"{row.name}: TAPs at {left / dbu:g} and {right / dbu:g} um are more than {tap_pitch:g} um apart")
        for inst in placed:
            if inst.master == TAP or spans[inst.master] is None:
                continue
            cells += 1
            if not ties:
                failures.append(f"{inst.name} ({inst.master}) has no TAP in {row.name}")
                continue
            distance = _farthest(*_span(inst, spans, dbu), ties)
            worst = max(worst, distance / dbu)
            if distance > limit + 1e-6:
                failures.append(f"{inst.name} ({inst.master}) has Activ {distance / dbu:g} um from the nearest TAP tie "
                                f"in {row.name}, more than {latch_up_distance:g} um")
    return Result(failures, worst, worst_row, widest, taps, cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ssvbb.tapcheck")
    parser.add_argument("odb", help="placed OpenROAD database")
    parser.add_argument("--gds", default="build/gds", help="folder with the layout of every cell")
    parser.add_argument("--rules", default=str(template.DEFAULT))
    args = parser.parse_args(argv)
    try:
        rules = template.load(args.rules)
        dbu, rows, insts = parse(dump(args.odb))
        spans = activ_spans(args.gds, {inst.master for inst in insts} | {TAP})
        result = check(dbu, rows, insts, spans, rules["taps.latch_up_distance"], rules["taps.tap_pitch"])
    except (TapCheckError, template.TemplateError) as error:
        print(f"tapcheck: error: {error}", file=sys.stderr)
        return 1
    for failure in result.failures:
        print(f"tapcheck: {failure}")
    print(f"tapcheck: {result.taps} TAPs, {result.cells} cells, farthest Activ {result.worst_distance:.2f} um from a TAP tie, "
          f"farthest row point {result.worst_row_distance:.2f} um (limit {rules['taps.latch_up_distance']:g}), "
          f"widest TAP pitch {result.widest_pitch:.2f} um (limit {rules['taps.tap_pitch']:g})")
    print("tapcheck: FAIL" if result.failures else "tapcheck: PASS")
    return 1 if result.failures else 0


if __name__ == "__main__":
    sys.exit(main())
