import copy
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from cells import fill1, fill2, ssk_inv_x1, tap, vbb_inv_x1
from ssvbb import access, draw
from ssvbb.access import AccessError
from ssvbb.circuit import Circuit
from ssvbb.draw import Drawn
from ssvbb.template import Template

TECH_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
TRACK = Circuit("T", ("S", "VDD"), (), {"S": "input", "VDD": "power"})


def counts(found):
    return {pin: len(listed) for pin, listed in found.items()}


def kit_pad(via):
    """Metal1 rectangle of one of the kit's Via1 definitions, in nm."""
    text = TECH_LEF.read_text()
    body = re.search(rf"^Via\s+{via}\s.*?END {via}", text, re.MULTILINE | re.DOTALL)
    assert body, via
    rect = re.search(r"LAYER Metal1 ;\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", body.group(0))
    return db.Box(*(round(float(value) * 1000) for value in rect.groups()))


def track_cell(rules, other_bottom=None, others=(), width=2400, pins=None):
    """A cell with the S track, Metal1 of another net starting other_bottom nm up, and more pins as {name: box}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("T")
    metal = layout.layer(8, 0)
    y = round(rules.s_y * 1000)
    track = db.Box(90, y - 80, width - 90, y + 80)
    cell.shapes(metal).insert(track)
    boxes = list(others)
    if other_bottom is not None:
        boxes.append(db.Box(200, other_bottom, width - 200, other_bottom + 300))
    for box in boxes + list((pins or {}).values()):
        cell.shapes(metal).insert(box)
    shapes = {"S": db.Region(track), **{name: db.Region(box) for name, box in (pins or {}).items()}}
    return Drawn(layout, cell, width, 7560, shapes, {})


# the kit's via

def test_pads_are_the_kits():
    assert access.pad(0, 0, "horizontal") == kit_pad("Via1_XX")
    assert access.pad(0, 0, "vertical") == kit_pad("Via1_YX")


def test_unknown_orientation():
    with pytest.raises(AccessError, match="no Via1 orientation"):
        access.pad(0, 0, "diagonal")


# committed cells

def test_site_counts(rules, drawn_inverter, drawn_pocket_inverter):
    inverter = access.sites(drawn_inverter, ssk_inv_x1.CIRCUIT, rules)
    pocket = access.sites(drawn_pocket_inverter, vbb_inv_x1.CIRCUIT, rules)
    drawn_tap = draw.draw(tap.CIRCUIT, tap.STICK, rules)

    assert counts(inverter) == {"A": 1, "S": 3, "SB": 3, "Y": 1}
    assert counts(pocket) == {"A": 2, "S": 7, "SB": 4, "Y": 3}
    assert access.sites(drawn_tap, tap.CIRCUIT, rules) == {}
    for filler in (fill1, fill2):
        assert access.sites(draw.draw(filler.CIRCUIT, filler.STICK, rules), filler.CIRCUIT, rules) == {}


def test_sleep_sites_between_stubs(rules, drawn_inverter):
    found = access.sites(drawn_inverter, ssk_inv_x1.CIRCUIT, rules)

    assert [site.x for site in found["S"]] == [240, 1680, 2160]
    assert [site.x for site in found["SB"]] == [240, 1680, 2160]
    assert all(site.pads == ("horizontal",) for site in found["S"] + found["SB"])


def test_sites_lie_on_their_pins(rules, drawn_inverter, drawn_pocket_inverter):
    for drawn, circuit in ((drawn_inverter, ssk_inv_x1.CIRCUIT), (drawn_pocket_inverter, vbb_inv_x1.CIRCUIT)):
        for pin, listed in access.sites(drawn, circuit, rules).items():
            for site in listed:
                assert drawn.pins[pin].interacting(db.Region(db.Box(site.x - 1, site.y - 1, site.x + 1, site.y + 1))).count()


def test_old_clearance_refused(rules):
    values = copy.deepcopy(rules.values)
    values["bands"]["metal_from_sleep_track"] = 0.26
    old = Template(values, rules.path)
    drawn = draw.draw(ssk_inv_x1.CIRCUIT, ssk_inv_x1.STICK, old)
    found = access.sites(drawn, ssk_inv_x1.CIRCUIT, old)

    assert counts(found) == {"A": 1, "S": 0, "SB": 0, "Y": 1}
    with pytest.raises(AccessError, match="no legal Via1 site on S, SB"):
        access.require(found, ssk_inv_x1.CIRCUIT)


# limits

@pytest.mark.parametrize("above, fits", [(285, True), (280, False)])
def test_other_metal_above_the_pad(rules, above, fits):
    y = round(rules.s_y * 1000)
    drawn = track_cell(rules, other_bottom=y + above)

    found = access.sites(drawn, TRACK, rules)

    assert bool(found["S"]) == fits
    if fits:
        assert all(site.pads == ("horizontal",) for site in found["S"])


@pytest.mark.parametrize("below, fits", [(285, True), (280, False)])
def test_other_metal_below_the_pad(rules, below, fits):
    y = round(rules.s_y * 1000)
    drawn = track_cell(rules, others=[db.Box(200, y - below - 300, 2200, y - below)])

    assert bool(access.sites(drawn, TRACK, rules)["S"]) == fits


@pytest.mark.parametrize("offset, pads", [(0.235, ("horizontal", "vertical")), (0.23, ("vertical",))])
def test_pad_to_cell_side(rules, offset, pads):
    values = copy.deepcopy(rules.values)
    values["tracks"]["vertical_offset"] = offset
    shifted = Template(values, rules.path)
    drawn = track_cell(shifted, width=2400)

    first = access.sites(drawn, TRACK, shifted)["S"][0]

    assert (first.x, first.pads) == (round(offset * 1000), pads)


@pytest.mark.parametrize("left, fails", [(85, True), (90, False)])
def test_metal_near_side(rules, left, fails):
    drawn = track_cell(rules, others=[db.Box(left, 3000, left + 200, 3500)])

    if fails:
        with pytest.raises(AccessError, match="within 90 nm of a side"):
            access.sites(drawn, TRACK, rules)
    else:
        access.sites(drawn, TRACK, rules)


def test_own_metal_breaking_space(rules):
    drawn = track_cell(rules, others=[db.Box(200, 3000, 400, 3500), db.Box(570, 3000, 800, 3500)])

    with pytest.raises(AccessError, match="own Metal1 breaks M1.b"):
        access.sites(drawn, TRACK, rules)


def test_port_without_pin(rules):
    drawn = track_cell(rules)
    circuit = Circuit("T", ("S", "A", "VDD"), (), {"S": "input", "A": "input", "VDD": "power"})

    with pytest.raises(AccessError, match="port A has no drawn pin"):
        access.sites(drawn, circuit, rules)


def test_require_names_every_bare_pin():
    circuit = Circuit("T", ("A", "B", "C"), (), {})
    found = {"A": [], "B": [access.Site("B", 240, 840, ("horizontal",))], "C": []}

    with pytest.raises(AccessError, match="no legal Via1 site on A, C"):
        access.require(found, circuit)
    assert access.summary(found) == "A 0, B 1, C 0"


# sites taken together

def gate_pin_below_s(rules, width):
    """Pin A on the Metal2 track at 0.24 um, over the crossing one track below S only."""
    y = round(rules.s_y * 1000) - 420
    return track_cell(rules, width=width, pins={"A": db.Box(160, y - 130, 320, y + 130)})


@pytest.mark.parametrize("ports", [("A", "S", "VDD"), ("S", "A", "VDD")])
def test_pattern_on_another_track(rules, ports):
    circuit = Circuit("T", ports, (), {"A": "input", "S": "input", "VDD": "power"})
    drawn = gate_pin_below_s(rules, 960)
    found = access.sites(drawn, circuit, rules)

    chosen = access.pattern(drawn, found)

    assert set(chosen) == {"A", "S"}
    assert chosen["A"][0].x == 240 and chosen["S"][0].x == 720


@pytest.mark.parametrize("ports", [("A", "S", "VDD"), ("S", "A", "VDD")])
def test_no_pattern_on_one_track(rules, ports):
    circuit = Circuit("T", ports, (), {"A": "input", "S": "input", "VDD": "power"})
    drawn = gate_pin_below_s(rules, 480)
    found = access.sites(drawn, circuit, rules)

    # both sites are legal alone, but their Metal2 stubs on the one track overlap
    assert [(site.x, site.y) for site in found["A"]] == [(240, 6300)]
    assert [(site.x, site.y) for site in found["S"]] == [(240, 6720)]
    assert access.pattern(drawn, found) is None
    with pytest.raises(AccessError, match="no set of Via1 sites"):
        access.require(found, circuit, drawn)


def test_pattern_refuses_close_pads(rules):
    # a vertical pad one track below S reaches 6.445 um, 0.17 um from a horizontal pad on S
    drawn = gate_pin_below_s(rules, 960)
    below = access.Site("A", 240, 6300, ("vertical",))

    assert access.pattern(drawn, {"A": [below], "S": [access.Site("S", 240, 6720, ("horizontal",))]}) is None
    assert access.pattern(drawn, {"A": [below], "S": [access.Site("S", 720, 6720, ("horizontal",))]}) is not None


def test_pattern_search_limit(rules):
    drawn = gate_pin_below_s(rules, 480)
    found = {"A": [access.Site("A", 240, 6300, ("vertical",))], "S": [access.Site("S", 240, 6720, ("horizontal",))]}

    with pytest.raises(AccessError, match="first 0 combinations"):
        access.pattern(drawn, found, limit=0)


@pytest.mark.parametrize("gap, apart", [(210, True), (205, False)])
def test_apart_across(gap, apart):
    first = db.Box(0, 0, 200, 720)

    assert access._apart(first, first.moved(200 + gap, 0), 210) == apart
    assert access._apart(first.moved(200 + gap, 0), first, 210) == apart


def test_apart_at_corners():
    first = db.Box(0, 0, 100, 100)

    # 150 nm each way is 212 nm across the corner
    assert access._apart(first, first.moved(250, 250), 210)
    assert not access._apart(first, first.moved(240, 240), 210)
    assert not access._apart(first, first.moved(100, 0), 10)
