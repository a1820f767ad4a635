import copy

import klayout.db as db
import pytest

from ssvbb import access, template, viacheck
from ssvbb.netlist import cell_modules
from ssvbb.template import Template
from ssvbb.viacheck import ViaCheckError

FINISHED = "INFO | Total DRC Run time: 20 seconds"
# the flip-flop's rows take the deck several minutes, and make viacheck checks it in CI
CELLS = [name for name in cell_modules() if name != "cells.ssk_dffr_x1"]


@pytest.fixture(scope="module")
def library(rules):
    return viacheck.drawn_library(CELLS, rules)


@pytest.fixture(scope="module")
def found(rules, library):
    return {name: access.require(access.sites(drawn, module.CIRCUIT, rules), module.CIRCUIT)
            for name, (module, drawn) in library.items()}


def drawn_only(library):
    return {name: drawn for name, (_, drawn) in library.items()}


def old_clearance(rules):
    values = copy.deepcopy(rules.values)
    values["bands"]["metal_from_sleep_track"] = 0.26
    return Template(values, rules.path)


# kit deck on every site

def test_every_site_clean(rules, library, found, tmp_path):
    patterns = {name: access.pattern(drawn, found[name]) for name, (_, drawn) in library.items()}
    layout, _, rows, count = viacheck.proof_layout(drawn_only(library), found, rules, patterns)

    placed = sum(len(viacheck.placements(sites)) for sites in found.values())
    assert (placed, count) == (32, 32 + 8)
    assert rows > 0
    assert viacheck.run_drc(layout, tmp_path) == {}


def test_old_clearance_breaks_m1b(rules, library, found, tmp_path):
    """The sites of the committed cells, one via to a row, on the cells drawn as before the cut."""
    old_rules = old_clearance(rules)
    old = viacheck.drawn_library(CELLS, old_rules)
    vias = {name: viacheck.placements(sites) for name, sites in found.items()}
    layout, _, rows = viacheck.single_layout(drawn_only(old), vias, rules)
    accepted = {(name, site.pin, site.x, site.y, orientation) for name, (module, drawn) in old.items()
                for site, orientation in viacheck.placements(access.sites(drawn, module.CIRCUIT, old_rules))}

    reported = viacheck.rows_reported(viacheck.run_drc_items(layout, tmp_path, flat=True), rules, len(rows))

    refused = [index for index, (name, site, orientation) in enumerate(rows)
               if (name, site.pin, site.x, site.y, orientation) not in accepted]
    assert sorted(reported) == refused
    assert {rows[index][1].pin for index in refused} == {"S", "SB"}
    assert set().union(*reported.values()) == {"M1.b"}


def test_every_refused_crossing_breaks_m1b(rules, library, found, tmp_path):
    refusals = {name: viacheck.refused(drawn, module.CIRCUIT, rules, found[name]) for name, (module, drawn) in library.items()}
    layout, _, rows = viacheck.single_layout(drawn_only(library), refusals, rules)

    reported = viacheck.rows_reported(viacheck.run_drc_items(layout, tmp_path, flat=True), rules, len(rows))

    assert len(rows) == 36
    assert [rows[index] for index in range(len(rows)) if index not in reported] == []
    assert set().union(*reported.values()) == {"M1.b"}


# the proof layout

def test_refused_complements_sites(rules, library, found):
    module, drawn = library["SSK_INV_X1"]
    refusals = viacheck.refused(drawn, module.CIRCUIT, rules, found["SSK_INV_X1"])
    on_s = sorted((site.x, orientation) for site, orientation in refusals if site.pin == "S")

    assert on_s == [(240, "vertical"), (720, "horizontal"), (720, "vertical"), (1200, "horizontal"),
                    (1200, "vertical"), (1680, "vertical"), (2160, "vertical")]


@pytest.mark.parametrize("y, row", [(0.0, 0), (7.5, 0), (11.4, 1), (-3.9, None), (30.3, None)])
def test_rows_reported_by_height(rules, y, row):
    items = [("M1.b", db.DBox(1, y - 0.1, 2, y + 0.1))]

    if row is None:
        with pytest.raises(ViaCheckError, match="lies in no row"):
            viacheck.rows_reported(items, rules, 2)
    else:
        assert viacheck.rows_reported(items, rules, 2) == {row: {"M1.b"}}

def test_sets_keep_vias_apart(rules, found):
    placed = viacheck.placements(found["VBB_INV_X1"])
    sets = viacheck.site_sets(placed, rules)

    assert sorted(one for group in sets for one in group) == sorted(placed)
    for group in sets:
        for index, (site, _) in enumerate(group):
            for other, _ in group[index + 1:]:
                assert abs(site.x - other.x) >= 960 or abs(site.y - other.y) >= 1260


def test_via_shapes(rules):
    layout = db.Layout()
    cell = layout.create_cell("V")
    viacheck.add_via(cell, layout, 240, 6720, "horizontal")

    def boxes(layer):
        return [shape.box for shape in cell.shapes(layout.layer(*layer)).each()]

    assert boxes(viacheck.VIA1) == [db.Box(145, 6625, 335, 6815)]
    assert boxes((8, 0)) == [db.Box(95, 6615, 385, 6825)]
    # Metal2 of the least area, 0.20 x 0.72 um
    assert boxes(viacheck.METAL2) == [db.Box(140, 6360, 340, 7080)]


def test_rows_need_tap(rules, library, found):
    cells = {name: drawn for name, drawn in drawn_only(library).items() if name != "TAP"}

    with pytest.raises(ViaCheckError, match="need TAP"):
        viacheck.proof_layout(cells, found, rules)


def test_sites_of_an_undrawn_cell(rules, library, found):
    with pytest.raises(ViaCheckError, match="NOCELL, which is not drawn"):
        viacheck.proof_layout(drawn_only(library), {**found, "NOCELL": {}}, rules)


# the deck's results

def write_rdb(folder, items, leave_out=None):
    import klayout.rdb as rdb

    database = rdb.ReportDatabase("vias")
    cell = database.create_cell("VIAS")
    category = database.create_category("M1.b")
    for rule in viacheck.REQUIRED_RULES:
        if rule != "M1.b" and rule != leave_out:
            database.create_category(rule)
    for _ in range(items):
        database.create_item(cell.rdb_id(), category.rdb_id()).add_value(db.DBox(0, 0, 1, 1))
    folder.mkdir(parents=True, exist_ok=True)
    database.save(str(folder / "vias_VIAS_full.lyrdb"))


def test_results_counted(tmp_path):
    write_rdb(tmp_path, 3)

    assert viacheck.read_results(tmp_path, 1, FINISHED) == {"M1.b": 3}


def test_results_clean(tmp_path):
    write_rdb(tmp_path, 0)

    assert viacheck.read_results(tmp_path, 0, FINISHED) == {}


@pytest.mark.parametrize("status, log", [(2, FINISHED), (1, "ERROR | deck stopped"), (0, "")])
def test_deck_that_did_not_finish(tmp_path, status, log):
    write_rdb(tmp_path, 0)

    with pytest.raises(ViaCheckError, match="did not finish"):
        viacheck.read_results(tmp_path, status, log)


def test_report_without_shape(tmp_path):
    import klayout.rdb as rdb

    database = rdb.ReportDatabase("vias")
    cell = database.create_cell("VIAS")
    categories = {rule: database.create_category(rule) for rule in viacheck.REQUIRED_RULES}
    database.create_item(cell.rdb_id(), categories["M1.b"].rdb_id())
    database.save(str(tmp_path / "vias_VIAS_full.lyrdb"))

    with pytest.raises(ViaCheckError, match="has no shape"):
        viacheck.read_results(tmp_path, 1, FINISHED)


def test_rule_not_run(tmp_path):
    write_rdb(tmp_path, 0, leave_out="M2.b")

    with pytest.raises(ViaCheckError, match="no category for M2.b"):
        viacheck.read_results(tmp_path, 0, FINISHED)


def test_missing_database(tmp_path):
    with pytest.raises(ViaCheckError, match="found 0"):
        viacheck.read_results(tmp_path, 0, FINISHED)


def test_garbled_database(tmp_path):
    (tmp_path / "vias_VIAS_full.lyrdb").write_text("<report-database><categories>")

    with pytest.raises(ViaCheckError, match="cannot read|has no category"):
        viacheck.read_results(tmp_path, 0, FINISHED)


def test_missing_deck(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(ViaCheckError, match="no DRC runner"):
        viacheck.deck()


def test_template_loads(rules):
    assert template.load().values == rules.values


# cells wider than the TAP pitch allows

def test_lone_cells_by_width(rules, library):
    drawn = drawn_only(library)
    tap = drawn["TAP"].width
    pitch = int(round(rules["taps.tap_pitch"] * 1000))

    assert viacheck.lone_cells(drawn, rules) == []
    drawn["WIDE"] = type(drawn["TAP"])(None, None, pitch - tap + 5, 7560)
    drawn["EDGE"] = type(drawn["TAP"])(None, None, pitch - tap, 7560)
    assert viacheck.lone_cells(drawn, rules) == ["WIDE"]


def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("viacheck:X:neighbours   reason\n\nplan:cell:Y   other reason\n")

    assert viacheck.pending_keys(path) == {"viacheck:X:neighbours", "plan:cell:Y"}


def test_missing_pending_list(tmp_path):
    with pytest.raises(ViaCheckError, match="no pending list"):
        viacheck.pending_keys(tmp_path / "pending")
