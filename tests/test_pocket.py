from dataclasses import replace

import klayout.db as db
import pytest

from cells import vbb_inv_x1
from ssvbb import access, draw, template
from ssvbb.circuit import Mos
from ssvbb.draw import Column, DrawError
from ssvbb.stick import Tie

# SG13G2 layout rules, in nm, written out here so that a wrong constant in the generator shows
NW_C, NW_E, NW_F, PSD_A, ACT_B, ACT_D = 310, 240, 240, 310, 210, 0.122e6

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
    assert activ.bbox().left - pocket.left == NW_E
    assert pocket.right - activ.bbox().right == NW_C
    pieces = sorted((piece.bbox() for piece in activ.each()), key=lambda box: box.left)
    assert pieces[1].left - pieces[0].right == ACT_B


@pytest.mark.parametrize("width, fails", [(0.56, False), (0.565, True)])
def test_pocket_device_width(rules, width, fails):
    devices = tuple(replace(d, w=width) if d.name == "MP2" else d for d in CIRCUIT.devices)
    circuit = replace(CIRCUIT, devices=devices)
    if fails:
        with pytest.raises(DrawError, match="more than the pocket band holds"):
            draw.draw(circuit, STICK, rules)
    else:
        draw.draw(circuit, STICK, rules)


def test_narrow_pocket_device_keeps_tie_area(rules, pocket):
    devices = tuple(replace(d, w=0.30) if d.name == "MP2" else d for d in CIRCUIT.devices)
    narrow = draw.draw(replace(CIRCUIT, devices=devices), STICK, rules)
    activ = (shapes(narrow, "Activ") & db.Region(pocket)).merged()
    tie = min(activ.each(), key=lambda piece: piece.bbox().left)

    assert tie.area() >= ACT_D
    assert tie.bbox().top <= pocket.top - NW_E


def test_two_devices_under_one_twin(rules):
    extra = Mos("MP3", "pmos", d="Y", g="A", s="XP", b="XP", w=0.56)
    circuit = replace(CIRCUIT, devices=CIRCUIT.devices + (extra,))

    with pytest.raises(DrawError, match="two pocket devices stand under MPS"):
        draw.draw(circuit, replace(STICK, pockets=("MP2", "MP3")), rules)


def test_pocket_devices_on_two_bodies(rules):
    extra = Mos("MP3", "pmos", d="XP", g="A", s="VDD", b="VDD", w=0.56)
    circuit = replace(CIRCUIT, devices=CIRCUIT.devices + (extra,))

    with pytest.raises(DrawError, match="bodies on VDD, XP, and one pocket is one net"):
        draw.draw(circuit, replace(STICK, pockets=("MP2", "MP3")), rules)


def test_pocket_device_without_twin(rules):
    devices = tuple(replace(d, s="VDD") if d.name == "MP2" else d for d in CIRCUIT.devices)

    with pytest.raises(DrawError, match="MP2 has no row PMOS on VDD and Y to stand under"):
        draw.draw(replace(CIRCUIT, devices=devices), STICK, rules)


# substrate ring

def test_ring_keeps_nw_f(drawn, pocket, rules):
    low, high = (draw.nm(value) for value in rules["bands.guard_ring"])
    ring = (shapes(drawn, "Activ") & band(drawn, low, high)).merged()

    assert ring.count() == 1
    assert pocket.bottom - ring.bbox().top == NW_F
    sides = shapes(drawn, "Activ") & band(drawn, high, pocket.top)
    assert pocket.left - (sides & db.Region(db.Box(0, 0, pocket.left, drawn.height))).bbox().right == NW_F
    assert (sides & db.Region(db.Box(pocket.right, 0, drawn.width, drawn.height))).bbox().left - pocket.right == NW_F


def test_ring_implant_width(drawn, rules):
    low, high = (draw.nm(value) for value in rules["bands.guard_ring"])
    implant = shapes(drawn, "pSD") & band(drawn, 0, draw.nm(rules["bands.row_nwell_bottom"]))

    # pSD.a holds everywhere, and the pocket PMOS implant is one piece with the ring's, to avoid pSD.b between them
    assert implant.width_check(PSD_A).is_empty()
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


@pytest.mark.parametrize("limit, fails", [(210, False), (215, True)])
def test_tie_to_pocket_device(rules, monkeypatch, limit, fails):
    # the tie Activ stands Act.b (210 nm) from MP2's, and MP2's implant pSD.d1 from the tie
    monkeypatch.setattr(draw, "ACTIV_SPACE", limit)
    if fails:
        with pytest.raises(DrawError, match="the pocket tie at column 0 comes nearer than Act.b"):
            draw.draw(CIRCUIT, STICK, rules)
    else:
        draw.draw(CIRCUIT, STICK, rules)


def test_tie_on_the_pocket_device(rules):
    stick = replace(STICK, pmos=("MPS", "MP1"), ties=(Tie("XP", "pocket", column=1),))

    with pytest.raises(DrawError, match="the pocket tie at column 1 comes nearer than Act.b"):
        draw.draw(CIRCUIT, stick, rules)


def test_tie_without_its_net(rules):
    with pytest.raises(DrawError, match="the pocket tie on VSS has no column of its net to join"):
        draw.draw(CIRCUIT, replace(STICK, ties=(Tie("VSS", "pocket", column=0),)), rules)


# wiring

def test_labels(drawn):
    found = texts(drawn, "Metal1.label")

    for net in ("XP", "XN", "A", "Y", "S", "SB"):
        assert covers(drawn.nets[net], found[net]), net


def test_gate_pin_on_track_crossing(drawn, rules):
    contacts = db.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(*draw.LAYERS["Cont"]))) & drawn.pins["A"]
    centre = contacts.bbox().center()

    assert contacts.count() == 1
    assert centre.y % draw.nm(rules["tracks.pitch"]) == 0
    assert (centre.x - draw.nm(rules["tracks.vertical_offset"])) % draw.nm(rules["tracks.vertical_pitch"]) == 0
    assert len(access.pin_crossings(drawn, CIRCUIT, rules)["A"]) == 2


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


def test_no_room_beside_the_ring(rules, monkeypatch):
    # margins that keep the pocket clear of both sides but leave 200 nm beside the NMOS row
    monkeypatch.setattr(draw, "_pocket_margins", lambda template, stick, pocket, left, right, pitch: (1250, 200))

    with pytest.raises(DrawError, match="no room for the A poly beside the ring"):
        draw.draw(CIRCUIT, STICK, rules)


def test_no_track_above_the_ring(rules):
    # a pocket band that reaches 0.40 um under the PMOS gate ends leaves no track for the A poly
    values = {section: dict(keys) for section, keys in rules.values.items()}
    values["bands"]["pocket"] = [2.37, 5.10]
    with pytest.raises(DrawError, match="no track for the A poly between the pocket and the PMOS row"):
        draw.draw(CIRCUIT, STICK, template.Template(values, rules.path))


def test_no_free_crossing_for_the_gate_pin(rules, monkeypatch):
    monkeypatch.setattr(draw, "SIDE_METAL", 2000)

    with pytest.raises(DrawError, match="no free track crossing for the pin of A"):
        draw.draw(CIRCUIT, STICK, rules)


def test_pocket_column_without_twin_column():
    layout = db.Layout()
    canvas = draw.Canvas(layout, layout.create_cell("X"))
    columns = [Column("pocket", 1000, "Y", 2680, 3240), Column("pmos", 1510, "Y", 5900, 6460)]

    with pytest.raises(DrawError, match="Y in the pocket has no PMOS column straight above it"):
        draw._diffusion_nets(canvas, None, CIRCUIT, STICK, columns, {})
