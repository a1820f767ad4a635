"""The kit's Via1 on every legal pin site of every cell, in abutted rows, through the kit's KLayout DRC deck."""

import argparse
import importlib
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from . import access, draw, kit, template
from .template import nm

ROOT = Path(__file__).resolve().parent.parent
VIA1, METAL2 = (19, 0), (10, 0)
TOP = "VIAS"
# the rules that a via can break; the deck lists each that it ran, violated or not
REQUIRED_RULES = ("M1.b", "M1.c1", "M1.d", "V1.a", "V1.b", "V1.c", "M2.b", "M2.c", "M2.c1", "M2.d")
TAP = "TAP"
# a pad needs M1.b to a neighbour's Metal1, which keeps 0.09 um from its side, and neighbours carry no via or Metal2
NEIGHBOUR_REACH = 1000


class ViaCheckError(RuntimeError):
    pass


def deck():
    try:
        return kit.path("libs.tech", "klayout", "tech", "drc", "run_drc.py", what="DRC runner")
    except kit.KitError as error:
        raise ViaCheckError(str(error)) from None


def placements(found):
    """(site, orientation) for every orientation that fits at every site."""
    return [(site, orientation) for listed in found.values() for site in listed for orientation in site.pads]


def site_sets(placed, rules):
    """Placements grouped so that the vias of one set stand two Metal2 or three Metal1 pitches apart."""
    apart_x, apart_y = 2 * nm(rules["tracks.vertical_pitch"]), 3 * nm(rules["tracks.pitch"])
    sets = []
    for one in placed:
        site = one[0]
        for group in sets:
            if all(abs(site.x - other.x) >= apart_x or abs(site.y - other.y) >= apart_y for other, _ in group):
                group.append(one)
                break
        else:
            sets.append([one])
    return sets


def refused(drawn, circuit, rules, found):
    """(site, orientation) for every orientation that does not fit at a crossing on a pin."""
    left = []
    for pin, points in access.pin_crossings(drawn, circuit, rules).items():
        fits = {(site.x, site.y): site.pads for site in found.get(pin, [])}
        for x, y in points:
            left += [(access.Site(pin, x, y, (orientation,)), orientation)
                     for orientation in access.ORIENTATIONS if orientation not in fits.get((x, y), ())]
    return left


def add_via(cell, layout, x, y, orientation):
    """The kit's Via1 with its Metal1 pad and a vertical Metal2 stub of the least Metal2 area."""
    cell.shapes(layout.layer(*VIA1)).insert(access.cut(x, y))
    cell.shapes(layout.layer(8, 0)).insert(access.pad(x, y, orientation))
    cell.shapes(layout.layer(*METAL2)).insert(access.stub(x, y))


def _copy(layout, drawn, name):
    cell = layout.create_cell(name)
    cell.copy_tree(drawn.cell)
    return cell


def _new_layout(drawn_cells):
    """A layout with the top cell and a plain copy of every drawn cell."""
    if TAP not in drawn_cells:
        raise ViaCheckError("the rows need TAP for their well ties")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    return layout, top, {name: _copy(layout, drawn, name) for name, drawn in drawn_cells.items()}


def _place(top, cell, x, width, row, height, mirrored):
    """Place a cell in the given row of abutted rows, every second row flipped about its rails."""
    move = db.Trans(db.Trans.M90, x + width, 0) if mirrored else db.Trans(x, 0)
    if row % 2:
        move = db.Trans(db.Trans.M0, 0, (row + 1) * height) * move
    else:
        move = db.Trans(0, row * height) * move
    top.insert(db.CellInstArray(cell.cell_index(), move))


def proof_layout(drawn_cells, found, rules, patterns=None):
    """Abutted rows of TAP, neighbour, the cell with its vias, neighbour and TAP.

    drawn_cells maps each cell name to its Drawn, and found maps it to its sites. The site sets
    of a cell, and its pattern where patterns gives one, each take a copy of the cell. Every copy
    stands beside every cell of drawn_cells, with the neighbours and the copy each as drawn and
    mirrored, and every second row is flipped as in a block. A row whose TAPs would stand further
    apart than the TAP pitch takes its neighbour on one side at a time."""
    layout, top, plain = _new_layout(drawn_cells)
    widths = {name: drawn.width for name, drawn in drawn_cells.items()}
    height = nm(rules.height)
    pitch = nm(rules["taps.tap_pitch"])
    alone = set(lone_cells(drawn_cells, rules))
    rows, count = 0, 0
    for name in sorted(found):
        if name not in drawn_cells:
            raise ViaCheckError(f"sites are given for {name}, which is not drawn")
        groups = site_sets(placements(found[name]), rules)
        if patterns and patterns.get(name):
            groups.append(list(patterns[name].values()))
        width = widths[name]
        for index, group in enumerate(groups):
            # a via further than NEIGHBOUR_REACH from both sides meets nothing of a neighbour, so it needs one row
            inner = [one for one in group if min(one[0].x, width - one[0].x) > NEIGHBOUR_REACH or name in alone]
            if inner:
                cell = _copy(layout, drawn_cells[name], f"{name}_INNER{index}")
                for site, orientation in inner:
                    add_via(cell, layout, site.x, site.y, orientation)
                    count += 1
                _place_row(top, [(plain[TAP], TAP, False), (cell, name, False), (plain[TAP], TAP, False)],
                           widths, rows, height)
                rows += 1
            group = [one for one in group if one not in inner]
            if not group:
                continue
            cell = _copy(layout, drawn_cells[name], f"{name}_VIAS{index}")
            for site, orientation in group:
                add_via(cell, layout, site.x, site.y, orientation)
                count += 1
            for neighbour in sorted(drawn_cells):
                # two cells each wider than half the TAP pitch never abut, because a TAP stands between them
                if min(widths[neighbour], widths[name]) > pitch // 2 or neighbour in alone:
                    continue
                for flips in ((False, False), (True, False), (False, True), (True, True)):
                    side = (plain[neighbour], neighbour, flips[0])
                    middle = [side, (cell, name, flips[1]), side]
                    # a row that would hold no TAP tie within the TAP pitch takes the neighbour on one side at a time
                    if _span(widths, [TAP] + [member for _, member, _ in middle] + [TAP]) > pitch:
                        middles = [middle[:2], middle[1:]]
                    else:
                        middles = [middle]
                    for members in middles:
                        _place_row(top, [(plain[TAP], TAP, False)] + members + [(plain[TAP], TAP, False)],
                                   widths, rows, height)
                        rows += 1
    return layout, top, rows, count


def _place_row(top, members, widths, row, height):
    """Place (cell, name, mirrored) members side by side from x = 0 in the given row."""
    x = 0
    for target, member, mirrored in members:
        _place(top, target, x, widths[member], row, height, mirrored)
        x += widths[member]


def lone_cells(drawn_cells, rules):
    """Cells so wide that TAPs on both sides already stand further apart than the TAP pitch.

    No legal row puts a neighbour beside them, so their vias are placed between two TAPs only."""
    widths = {name: drawn.width for name, drawn in drawn_cells.items()}
    pitch = nm(rules["taps.tap_pitch"])
    return sorted(name for name in drawn_cells if _span(widths, [TAP, name, TAP]) > pitch)


def _span(widths, members):
    """Distance between the centres of the first and the last cell of a row."""
    return sum(widths[member] for member in members) - (widths[members[0]] + widths[members[-1]]) // 2


def single_layout(drawn_cells, refusals, rules):
    """One row per via, so that every report of the deck falls in the row of one via.

    refusals maps each cell name to its (site, orientation) list. Each row reads TAP, the cell,
    the cell with the via, the cell mirrored and TAP. Returns the layout, its top cell and
    (cell, site, orientation) for each row from the bottom up."""
    layout, top, plain = _new_layout(drawn_cells)
    widths = {name: drawn.width for name, drawn in drawn_cells.items()}
    height = nm(rules.height)
    pitch = nm(rules["taps.tap_pitch"])
    rows = []
    for name in sorted(refusals):
        # a cell too wide for three copies within the TAP pitch stands alone between its TAPs
        alone = _span(widths, [TAP, name, name, name, TAP]) > pitch
        for site, orientation in refusals[name]:
            cell = _copy(layout, drawn_cells[name], f"{name}_ROW{len(rows)}")
            add_via(cell, layout, site.x, site.y, orientation)
            members = [(plain[TAP], TAP, False), (plain[name], name, False), (cell, name, False),
                       (plain[name], name, True), (plain[TAP], TAP, False)]
            if alone:
                members = [members[0], members[2], members[4]]
            # every second row stays empty, so the rows do not meet
            _place_row(top, members, widths, 2 * len(rows), height)
            rows.append((name, site, orientation))
    return layout, top, rows


def rows_reported(items, rules, rows):
    """{row index: set of rules} from the deck's items of a flat run, by the height at which each lies.

    Only the rules that a via can break count. Any other report means that the rows themselves
    are not clean, so that a via's row would report for another reason, and it is an error."""
    pitch = 2 * rules.height
    found = {}
    others = sorted({rule for rule, _ in items if rule not in REQUIRED_RULES})
    if others:
        raise ViaCheckError(f"the rows of single vias break {', '.join(others)}, which no via causes")
    for rule, box in items:
        index = int((box.center().y + rules.height / 2) // pitch)
        if not 0 <= index < rows:
            raise ViaCheckError(f"{rule} at {box} lies in no row")
        found.setdefault(index, set()).add(rule)
    return found


def run_drc(layout, folder, python=None, timeout=1200, flat=False):
    """Run the kit's deck on the layout and return {rule: count} of what it reports."""
    return _count(run_drc_items(layout, folder, python, timeout, flat))


def _count(items):
    counts = {}
    for rule, _ in items:
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def run_drc_items(layout, folder, python=None, timeout=1200, flat=False):
    """Run the kit's deck on the layout and return (rule, box in um) for each of its reports."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "vias.gds"
    layout.write(str(gds))
    command = [python or os.environ.get("PYTHON_EXE") or sys.executable, str(deck()), f"--path={gds}",
               f"--topcell={TOP}", f"--run_dir={folder / 'drc'}", "--no_density", "--density_thr=1"]
    if flat:
        command.append("--run_mode=flat")
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ViaCheckError(f"the DRC deck did not finish in {timeout} s") from None
    (folder / "drc.txt").write_text(done.stdout + done.stderr)
    return read_items(folder / "drc", done.returncode, done.stdout + done.stderr)


def read_results(run_dir, status=0, log=""):
    """Rule counts from the deck's result database."""
    return _count(read_items(run_dir, status, log))


def read_items(run_dir, status=0, log=""):
    """(rule, box in um) of every report in the deck's result database.

    A missing or unreadable database is an error, never a pass."""
    # the deck exits with 1 when it found violations, and its closing line says that it ran to the end
    finished = "Total DRC Run time" in log
    if status not in (0, 1) or not finished:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise ViaCheckError(f"the DRC deck exited with status {status} and did not finish: {tail[:300]}")
    found = sorted(Path(run_dir).glob("*.lyrdb"))
    if len(found) != 1:
        raise ViaCheckError(f"expected one result database in {run_dir}, found {len(found)}")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(found[0]))
    except RuntimeError as error:
        raise ViaCheckError(f"cannot read {found[0]}: {error}") from None
    ran = {category.name() for category in database.each_category()}
    if missing := sorted(set(REQUIRED_RULES) - ran):
        raise ViaCheckError(f"{found[0]} has no category for {', '.join(missing)}, so the deck did not check them")
    items = []
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        box = db.DBox()
        for value in item.each_value():
            if value.is_polygon():
                box += value.polygon().bbox()
            elif value.is_edge_pair():
                box += value.edge_pair().bbox()
            elif value.is_box():
                box += value.box()
            elif value.is_edge():
                box += value.edge().bbox()
        if box.empty():
            raise ViaCheckError(f"the report of {rule} in {found[0]} has no shape")
        items.append((rule, box))
    return items


def pending_keys(path=ROOT / "signoff" / "pending"):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ViaCheckError(f"no pending list at {path}") from None
    return {line.split()[0] for line in lines if line.strip()}


def drawn_library(modules, rules):
    drawn = {}
    for name in modules:
        module = importlib.import_module(name)
        drawn[module.CIRCUIT.name] = (module, draw.draw(module.CIRCUIT, module.STICK, rules))
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ssvbb.viacheck")
    parser.add_argument("--out", default="build/viacheck")
    parser.add_argument("cells", nargs="*", help="cell modules, default every one in cells/")
    args = parser.parse_args(argv)
    sys.path.insert(0, str(ROOT))
    from .netlist import cell_modules

    rules = template.load()
    library = drawn_library(args.cells or cell_modules(), rules)
    found, patterns = {}, {}
    for name, (module, drawn) in library.items():
        found[name] = access.require(access.sites(drawn, module.CIRCUIT, rules), module.CIRCUIT, drawn)
        patterns[name] = access.pattern(drawn, found[name])
        print(f"{name}: Via1 sites {access.summary(found[name]) or 'none, no signal pins'}")
    cells = {name: drawn for name, (_, drawn) in library.items()}
    refusals = {name: refused(drawn, module.CIRCUIT, rules, found[name]) for name, (module, drawn) in library.items()}
    try:
        layout, _, rows, count = proof_layout(cells, found, rules, patterns)
        counts = run_drc(layout, Path(args.out) / "sites")
        single, _, listed = single_layout(cells, refusals, rules)
        pending = pending_keys()
        reported = rows_reported(run_drc_items(single, Path(args.out) / "refused", flat=True), rules, len(listed))
    except ViaCheckError as error:
        print(f"FAIL  cannot run: {error}")
        return 1
    failed = 0
    for name in lone_cells(cells, rules):
        key = f"viacheck:{name}:neighbours"
        if key in pending:
            print(f"MISS  {name} is wider than the TAP pitch allows, so its vias meet no neighbour ({key} in signoff/pending)")
        else:
            print(f"FAIL  {name} is wider than the TAP pitch allows, so its vias meet no neighbour, and {key} is not in signoff/pending")
            failed = 1
    if counts:
        print(f"FAIL  {count} vias on the sites and patterns in {rows} rows: " + ", ".join(f"{rule} {number}" for rule, number in sorted(counts.items())))
        failed = 1
    else:
        print(f"PASS  {count} vias on the sites and patterns in {rows} rows: the kit's DRC deck reports nothing")
    quiet = [listed[index] for index in range(len(listed)) if index not in reported]
    if quiet:
        print(f"FAIL  {len(quiet)} of {len(listed)} refused vias pass the kit's DRC deck: "
              + ", ".join(f"{name} {site.pin} ({site.x}, {site.y}) {orientation}" for name, site, orientation in quiet))
        failed = 1
    else:
        rules_seen = ", ".join(sorted(set().union(*reported.values()))) if reported else "nothing"
        print(f"PASS  {len(listed)} refused vias, one per row: the kit's DRC deck reports each ({rules_seen})")
    return failed


if __name__ == "__main__":
    sys.exit(main())
