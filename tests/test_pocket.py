from dataclasses import replace

import klayout.db as db
import pytest

from cells import vbb_inv_x1
from ssvbb import draw
from ssvbb.circuit import Mos
from ssvbb.draw import DrawError
from ssvbb.stick import Tie

CIRCUIT, STICK = vbb_inv_x1.CIRCUIT, vbb_inv_x1.STICK


def shapes(drawn, name):
    return db.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(*draw.LAYERS[name])))


def texts(drawn, name):
    layer = drawn.layout.layer(*draw.LAYERS[name])
    return {shape.text.string: shape.text.trans.disp for shape in drawn.cell.shapes(layer).each() if shape.is_text()}


def band(drawn, low, high):
    return db.Region(db.Box(0, low, drawn.width, high))


def covers(region, point):
    return any(polygon.inside(point) for polygon in region.merged().each())


@pytest.fixture(scope="module")
def drawn(drawn_pocket_inverter):
    return drawn_pocket_inverter


@pytest.fixture(scope="module")
def pocket(drawn, rules):
    low, high = (draw.nm(value) for value in rules["bands.pocket"])
    return (shapes(drawn, "NWell") & band(drawn, low, high)).bbox()


# pocket

def test_width(drawn):
    assert (drawn.width, drawn.height) == (3840, 7560)


def test_pocket_clear_of_sides(drawn, pocket, rules):
    clearance = draw.nm(rules["wells.pocket_side_clearance"])

    assert pocket.left >= clearance and drawn.width - pocket.right >= clearance
    assert (pocket.bottom, pocket.top) == (2370, 3550)


@pytest.mark.parametrize("left, right, fails", [
    (900, 2940, False), (895, 2940, True), (900, 2945, True), (1000, 2000, False),
])
def test_pocket_clearance(left, right, fails):
    if fails:
        with pytest.raises(DrawError, match="nearer than 900 nm to a cell side"):
            draw._pocket_clearance(left, right, 3840, 900)
    else:
        draw._pocket_clearance(left, right, 3840, 900)


def test_pocket_holds_its_device_and_tie(drawn, pocket):
    activ = (shapes(drawn, "Activ") & db.Region(pocket)).merged()

    # MP2 with NW.c and the XP tie with NW.e
    assert activ.count() == 2
    assert activ.bbox().left - pocket.left == draw.NWELL_TIE
    assert pocket.right - activ.bbox().right == draw.NWELL_P


@pytest.mark.parametrize("width, fails", [(0.56, False), (0.565, True)])
def test_pocket_device_width(rules, width, fails):
    devices = tuple(replace(d, w=width) if d.name == "MP2" else d for d in CIRCUIT.devices)
    circuit = replace(CIRCUIT, devices=devices)
    if fails:
        with pytest.raises(DrawError, match="more than the pocket band holds"):
            draw.draw(circuit, STICK, rules)
    else:
        draw.draw(circuit, STICK, rules)


def test_pocket_device_without_twin(rules):
    devices = tuple(replace(d, s="VDD") if d.name == "MP2" else d for d in CIRCUIT.devices)

    with pytest.raises(DrawError, match="MP2 has no row PMOS on VDD and Y to stand under"):
        draw.draw(replace(CIRCUIT, devices=devices), STICK, rules)


# substrate ring

def test_ring_keeps_nw_f(drawn, pocket, rules):
    low, high = (draw.nm(value) for value in rules["bands.guard_ring"])
    ring = (shapes(drawn, "Activ") & band(drawn, low, high)).merged()

    assert ring.count() == 1
    assert pocket.bottom - ring.bbox().top == draw.NWELL_RING
    sides = shapes(drawn, "Activ") & band(drawn, high, pocket.top)
    assert pocket.left - (sides & db.Region(db.Box(0, 0, pocket.left, drawn.height))).bbox().right == draw.NWELL_RING
    assert (sides & db.Region(db.Box(pocket.right, 0, drawn.width, drawn.height))).bbox().left - pocket.right == draw.NWELL_RING


def test_ring_implant_width(drawn, rules):
    low, high = (draw.nm(value) for value in rules["bands.guard_ring"])
    implant = shapes(drawn, "pSD") & band(drawn, 0, draw.nm(rules["bands.row_nwell_bottom"]))

    # pSD.a holds everywhere, and the pocket PMOS implant is one piece with the ring's, to avoid pSD.b between them
    assert implant.width_check(draw.PSD_WIDTH).is_empty()
    assert implant.merged().count() == 1


def test_ring_tied_to_vss_beside_the_rail(drawn, rules):
    zone = band(drawn, *(draw.nm(value) for value in (rules.contact_zone("bottom"))))
    contacts = shapes(drawn, "Cont") & zone

    assert (contacts & drawn.nets["VSS"]).count() == contacts.count() == 2


@pytest.mark.parametrize("limit, fails", [(450, False), (455, True)])
def test_ring_tie_to_nmos(rules, monkeypatch, limit, fails):
    # the ring's pSD stands 450 nm from the first NMOS diffusion of VBB_INV_X1
    monkeypatch.setattr(draw, "PSD_SPACE_ACTIV", limit)
    if fails:
        with pytest.raises(DrawError, match="nearer than pSD.d"):
            draw.draw(CIRCUIT, STICK, rules)
    else:
        draw.draw(CIRCUIT, STICK, rules)


# ties and wells

def test_row_well_named_vdd(drawn, rules):
    pin = shapes(drawn, "NWell.pin").bbox()
    found = texts(drawn, "NWell.pin")

    assert set(found) == {"VDD"}
    assert pin.bottom == draw.nm(rules["bands.row_nwell_bottom"]) and pin.width() == drawn.width
    assert pin.contains(found["VDD"])


def test_pocket_tie_on_xp(drawn, pocket):
    contacts = shapes(drawn, "Cont") & db.Region(pocket)

    assert contacts.count() == 3
    assert (contacts - drawn.nets["XP"]).count() == 1


def test_tie_moved_to_vdd(rules, pocket):
    moved = draw.draw(CIRCUIT, replace(STICK, ties=(Tie("VDD", "pocket", column=0),)), rules)
    tie = (shapes(moved, "Cont") & db.Region(pocket)).bbox()
    tie = db.Box(tie.left, tie.bottom, tie.left + draw.CONT, tie.bottom + draw.CONT)

    assert covers(moved.nets["VDD"], tie.center())
    assert not covers(moved.nets["XP"], tie.center())


def test_tie_without_its_net(rules):
    with pytest.raises(DrawError, match="the pocket tie on VSS has no column of its net to join"):
        draw.draw(CIRCUIT, replace(STICK, ties=(Tie("VSS", "pocket", column=0),)), rules)


# wiring

def test_labels(drawn):
    found = texts(drawn, "Metal1.label")

    for net in ("XP", "XN", "A", "Y", "S", "SB"):
        assert covers(drawn.nets[net], found[net]), net


def test_gate_pin_on_track_crossing(drawn, rules):
    centre = drawn.pins["A"].bbox().center()

    assert centre.y % draw.nm(rules["tracks.pitch"]) == 0
    assert (centre.x - draw.nm(rules["tracks.vertical_offset"])) % draw.nm(rules["tracks.vertical_pitch"]) == 0


def test_second_gate_net_stops(rules):
    devices = tuple(replace(d, g="B") if d.name == "MP2" else d for d in CIRCUIT.devices)
    circuit = replace(CIRCUIT, ports=CIRCUIT.ports + ("B",), devices=devices,
                      directions=dict(CIRCUIT.directions, B="input"))

    with pytest.raises(DrawError, match="one gate net round its ring, not A, B"):
        draw.draw(circuit, STICK, rules)


def test_other_gate_in_the_way_stops(rules):
    stick = replace(STICK, nmos=("MN1", "MNS", "|", "MN2"))
    devices = tuple(replace(d, d="XN", s="VSS") if d.name == "MN1" else d for d in CIRCUIT.devices)

    with pytest.raises(DrawError, match="between the A gates and the poly beside the ring"):
        draw.draw(replace(CIRCUIT, devices=devices), stick, rules)
