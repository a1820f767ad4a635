from dataclasses import replace

import klayout.db as db
import pytest

from cells import ssk_inv_x1, tap
from ssvbb import draw
from ssvbb.circuit import Circuit, Mos
from ssvbb.draw import DrawError
from ssvbb.stick import Stick
from ssvbb.template import KIT

DIRECTIONS = {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}


def shapes(drawn, name):
    return db.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(*draw.LAYERS[name])))


def labels(drawn):
    layer = drawn.layout.layer(*draw.LAYERS["Metal1.label"])
    return {shape.text.string: shape.text.trans.disp for shape in drawn.cell.shapes(layer).each() if shape.is_text()}


def covers(region, point):
    return any(polygon.inside(point) for polygon in region.merged().each())


def inverter(nmos=0.37, pmos=0.56):
    circuit = Circuit("INV", ("A", "Y", "VDD", "VSS"), (
        Mos("MP", "pmos", d="Y", g="A", s="VDD", b="VDD", w=pmos),
        Mos("MN", "nmos", d="Y", g="A", s="VSS", b="VSS", w=nmos),
    ), DIRECTIONS)
    return circuit, Stick(pmos=("MP",), nmos=("MN",))


@pytest.fixture(scope="module")
def drawn_tap(rules):
    return draw.draw(tap.CIRCUIT, tap.STICK, rules)


# outline

def test_sizes(drawn_tap, drawn_inverter):
    assert (drawn_tap.width, drawn_tap.height) == (960, 7560)
    assert (drawn_inverter.width, drawn_inverter.height) == (2400, 7560)


@pytest.mark.parametrize("sites, width", [(0, 480), (1, 480), (3, 1440)])
def test_tap_width_from_sites(rules, sites, width):
    assert draw.draw(tap.CIRCUIT, replace(tap.STICK, sites=sites), rules).width == width


@pytest.mark.parametrize("sites, width", [(4, 2400), (5, 2400), (6, 2880)])
def test_inverter_width_from_sites(rules, sites, width):
    drawn = draw.draw(ssk_inv_x1.CIRCUIT, replace(ssk_inv_x1.STICK, sites=sites), rules)

    assert drawn.width == width


@pytest.mark.parametrize("which", ["drawn_tap", "drawn_inverter"])
def test_boundary(request, which):
    drawn = request.getfixturevalue(which)

    assert shapes(drawn, "prBoundary").bbox() == db.Box(0, 0, drawn.width, drawn.height)


# pins and labels

@pytest.mark.parametrize("port", ssk_inv_x1.CIRCUIT.ports)
def test_port_pin_and_label(drawn_inverter, port):
    own = drawn_inverter.nets[port]
    point = labels(drawn_inverter)[port]

    assert not (shapes(drawn_inverter, "Metal1.pin") & drawn_inverter.pins[port]).is_empty()
    assert (drawn_inverter.pins[port] - own).is_empty()
    assert covers(own, point)
    for net, metal in drawn_inverter.nets.items():
        if net != port:
            assert not covers(metal, point), net


def test_internal_labels(drawn_inverter):
    found = labels(drawn_inverter)

    for net in ssk_inv_x1.STICK.labels:
        assert covers(drawn_inverter.nets[net], found[net])


def test_tap_labels(drawn_tap):
    found = labels(drawn_tap)

    assert set(found) == {"VDD", "VSS"}
    assert found["VDD"].y == 7560 and found["VSS"].y == 0


def test_pins_on_metal(drawn_inverter):
    metal = shapes(drawn_inverter, "Metal1")

    assert (shapes(drawn_inverter, "Metal1.pin") - metal).is_empty()


@pytest.mark.parametrize("net, y", [("S", 6720), ("SB", 840)])
def test_sleep_tracks(drawn_inverter, net, y):
    track = drawn_inverter.pins[net].bbox()

    assert track.center().y == y
    assert track.height() == draw.WIRE
    assert (track.left, track.right) == (90, drawn_inverter.width - 90)


@pytest.mark.parametrize("which", ["drawn_inverter", "drawn_pocket_inverter"])
def test_metal_spacing(request, which):
    drawn = request.getfixturevalue(which)
    merged = {net: region.merged() for net, region in drawn.nets.items()}
    nets = sorted(merged)

    for index, net in enumerate(nets):
        for other in nets[index + 1:]:
            assert merged[net].separation_check(merged[other], draw.SPACE).is_empty(), (net, other)


# diffusion near the rails

@pytest.mark.parametrize("which", ["drawn_tap", "drawn_inverter"])
def test_activ_clear_of_rails(request, which):
    drawn = request.getfixturevalue(which)
    activ = shapes(drawn, "Activ")
    reach = 335

    assert not activ.is_empty()
    for centre in (0, drawn.height):
        band = db.Region(db.Box(-1000, centre - reach, drawn.width + 1000, centre + reach))
        assert (activ & band).is_empty(), centre
    assert (activ.bbox().bottom, drawn.height - activ.bbox().top) == (reach, reach)


# device widths

@pytest.mark.parametrize("nmos, pmos", [(0.55, 0.56), (0.505, 0.56), (0.37, 0.805)])
def test_wider_than_fold(rules, nmos, pmos):
    circuit, stick = inverter(nmos, pmos)

    with pytest.raises(DrawError, match="above the .* um fold width"):
        draw.draw(circuit, stick, rules)


ONE_SLOT_PIN = pytest.mark.xfail(strict=True, reason="listed miss test:draw:one_slot_gate_pin: the channel "
                                   "finds no Metal1 pin piece over a Metal2 crossing for the gate of a one-slot cell "
                                   "at the fold widths")

@ONE_SLOT_PIN
def test_at_fold_width(rules):
    circuit, stick = inverter(0.50, 0.80)

    assert draw.draw(circuit, stick, rules).height == 7560


def test_left_out_device(rules):
    drawn = draw.draw(ssk_inv_x1.CIRCUIT, replace(ssk_inv_x1.STICK, nmos=("MN1", "MNS")), rules)
    gates = shapes(drawn, "GatPoly") & shapes(drawn, "Activ")

    assert gates.count() == 5



# wiring conflicts

def crossed_gates():
    """A gate net B between two columns of A, so that the A poly bar would cross B's poly."""
    devices = (
        Mos("P1", "pmos", "VDD", "A", "Y", "VDD", 0.56), Mos("P2", "pmos", "Y", "B", "VDD", "VDD", 0.56),
        Mos("P3", "pmos", "VDD", "A", "Y", "VDD", 0.56), Mos("N1", "nmos", "Y", "A", "X", "VSS", 0.37),
        Mos("N2", "nmos", "X", "B", "VSS", "VSS", 0.37), Mos("N3", "nmos", "VSS", "A", "Z", "VSS", 0.37),
    )
    directions = {"A": "input", "B": "input", "Y": "output", "VDD": "power", "VSS": "ground"}
    circuit = Circuit("CROSSED", ("A", "B", "Y", "VDD", "VSS"), devices, directions)
    return circuit, Stick(pmos=("P1", "P2", "P3"), nmos=("N1", "N2", "N3"))


# the old generator stopped on both; the channel must now route them
def test_crossed_gates_through_the_channel(rules):
    drawn = draw.draw(*crossed_gates(), rules)

    assert drawn.nets["A"].merged().count() == 1


def test_unaligned_output_through_the_channel(rules):
    circuit, stick = crossed_gates()
    swapped = replace(circuit, devices=tuple(replace(d, d=d.s, s=d.d) if d.name == "P1" else d for d in circuit.devices))
    drawn = draw.draw(swapped, stick, rules)

    assert drawn.nets["Y"].merged().count() == 1

# kit

def test_pdk_root_unset(rules, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(draw, "_LIBRARY", [])

    with pytest.raises(DrawError, match="PDK_ROOT is not set"):
        draw.draw(*inverter(), rules)


def test_pdk_root_without_kit(rules, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(draw, "_LIBRARY", [])

    with pytest.raises(DrawError, match="no SG13G2 PCell library"):
        draw.draw(*inverter(), rules)


# band metal beside the sleep tracks

def band_windows(rules, width):
    sb, s = round(rules.sb_y * 1000), round(rules.s_y * 1000)
    return db.Region([db.Box(0, sb + 80, width, sb + 285), db.Box(0, s - 285, width, s - 80)])


@pytest.mark.parametrize("which", ["drawn_inverter", "drawn_pocket_inverter"])
def test_band_metal_clear_of_sleep_tracks(rules, request, which):
    drawn = request.getfixturevalue(which)
    metal = shapes(drawn, "Metal1")

    assert (metal & band_windows(rules, drawn.width)).is_empty()


def test_band_metal_limits(drawn_inverter):
    band = shapes(drawn_inverter, "Metal1") & db.Region(db.Box(0, 1000, 2400, 6600))

    assert band.bbox().top == 6435
    assert band.bbox().bottom == 1125


@ONE_SLOT_PIN
def test_wide_devices_keep_contact_endcaps(rules):
    circuit, stick = inverter(nmos=0.50, pmos=0.80)
    drawn = draw.draw(circuit, stick, rules)
    metal = shapes(drawn, "Metal1").merged()

    assert (metal & band_windows(rules, drawn.width)).is_empty()
    for contact in shapes(drawn, "Cont").each():
        box = contact.bbox()
        along_y = (db.Region(box.enlarged(0, 50)) - metal).is_empty()
        along_x = (db.Region(box.enlarged(50, 0)) - metal).is_empty()
        assert along_x or along_y, box


@pytest.mark.parametrize("nmos, fails", [(0.30, False), (0.295, True)])
def test_narrowest_device(rules, nmos, fails):
    circuit, stick = inverter(nmos=nmos)

    if fails:
        with pytest.raises(DrawError, match="under the 0.30 um of one contact"):
            draw.draw(circuit, stick, rules)
    else:
        draw.draw(circuit, stick, rules)


def canvas_with(boxes, layer="Metal1", net="A"):
    layout = db.Layout()
    canvas = draw.Canvas(layout, layout.create_cell("T"))
    for box in boxes:
        canvas.box(layer, *box, net)
    return canvas


def test_clearing_that_cuts_a_net(rules):
    # two wires joined only inside the band below the S track
    canvas = canvas_with([(200, 5800, 360, 6600), (800, 5800, 960, 6600), (200, 6460, 960, 6600)])
    circuit = Circuit("T", ("A",), (), {"A": "input"})

    with pytest.raises(DrawError, match="cuts the Metal1 of A"):
        draw._clear_sleep_tracks(canvas, rules, circuit, 1440, {})


@pytest.mark.parametrize("top, fails", [(6435, False), (6440, True)])
def test_contact_beside_the_cut(rules, top, fails):
    canvas = canvas_with([(200, 5800, 360, 6600)])
    canvas.contact(280, top - 80)
    circuit = Circuit("T", ("A",), (), {"A": "input"})

    if fails:
        with pytest.raises(DrawError, match="too near a sleep track"):
            draw._clear_sleep_tracks(canvas, rules, circuit, 1440, {})
    else:
        draw._clear_sleep_tracks(canvas, rules, circuit, 1440, {})
        metal = db.Region(canvas.cell.shapes(canvas.layer("Metal1")))
        assert (db.Region(db.Box(150, top - 160, 410, top)) - metal).is_empty()


@pytest.mark.parametrize("top, fails", [(1285, False), (1280, True)])
def test_rail_stub_height(rules, top, fails):
    canvas = canvas_with([])
    column = draw.Column("nmos", 600, "VSS", 1100, top)

    if fails:
        with pytest.raises(DrawError, match="under M1.a"):
            draw._rail_stub(canvas, rules, [column], column)
    else:
        draw._rail_stub(canvas, rules, [column], column)


@pytest.mark.parametrize("neighbour, fails", [(1040, False), (1035, True)])
def test_rail_stub_width(rules, neighbour, fails):
    # 1.125 to 1.30 um is 175 nm of stub, widened to 520 nm for M1.d
    canvas = canvas_with([(neighbour, 1100, neighbour + 160, 1300)])
    column = draw.Column("nmos", 600, "VSS", 1100, 1300)

    if fails:
        with pytest.raises(DrawError, match="comes within M1.b of its neighbours"):
            draw._rail_stub(canvas, rules, [column], column)
    else:
        draw._rail_stub(canvas, rules, [column], column)
        stub = db.Region(canvas.cell.shapes(canvas.layer("Metal1"))).interacting(db.Region(db.Box(599, 1200, 601, 1201)))
        assert stub.bbox() == db.Box(340, 1125, 860, 1300)
        assert stub.area() >= 90000


# sleep nets in the channel and pin bars

def sleep_gates():
    """SB as the input of a PMOS and the NMOS below it, and as the gate of one sleep NMOS further on."""
    pmos = Mos("P1", "pmos", "Y", "SB", "VDD", "VDD", 0.30)
    partner = Mos("N1", "nmos", "Y", "SB", "VSS", "VSS", 0.30)
    sleep = Mos("N2", "nmos", "X", "SB", "VSS", "VSS", 0.30)
    far = Mos("N3", "nmos", "Z", "SB", "VSS", "VSS", 0.30)
    return [("pmos", pmos, 405, 6160, 6460), ("nmos", partner, 405, 1100, 1400),
            ("nmos", sleep, 915, 1100, 1400), ("nmos", far, 3465, 1100, 1400)]


def test_sleep_net_in_both_rows_joins_through_the_channel():
    bridges = draw._track_bridges(replace(ssk_inv_x1.CIRCUIT, name="T"), Stick(tracks={"SB": "bottom"}), sleep_gates(), [])

    assert bridges["channel"] == {("pmos", 405), ("nmos", 405)}
    assert bridges["bridge"] == {"SB": ("nmos", 915)}


def test_sleep_net_with_no_free_gate_of_its_own_row_stops():
    gates = sleep_gates()[:2]

    with pytest.raises(DrawError, match="no gate of its own row is free"):
        draw._track_bridges(replace(ssk_inv_x1.CIRCUIT, name="T"), Stick(tracks={"SB": "bottom"}), gates, [])


def strips(row, *xs):
    return [draw.Column(row, x, "VSS", 1100, 1400, railed=True) for x in xs]


def test_gate_between_two_rail_strips_joins_through_the_channel():
    gates = sleep_gates()[2:]
    bridges = draw._track_bridges(replace(ssk_inv_x1.CIRCUIT, name="T"), Stick(tracks={"SB": "bottom"}), gates,
                                  strips("nmos", 915 - 255, 915 + 255))

    assert bridges["channel"] == {("nmos", 915)}
    assert bridges["bridge"] == {"SB": ("nmos", 3465)}


def test_gate_beside_one_rail_strip_reaches_its_track():
    gates = sleep_gates()[2:]
    bridges = draw._track_bridges(replace(ssk_inv_x1.CIRCUIT, name="T"), Stick(tracks={"SB": "bottom"}), gates,
                                  strips("nmos", 915 - 255, 3465 + 255))

    assert bridges == {"channel": set(), "bridge": {}}


def test_only_gates_between_rail_strips_stop():
    gates = sleep_gates()[2:3]

    with pytest.raises(DrawError, match="no gate of its own row is free"):
        draw._track_bridges(replace(ssk_inv_x1.CIRCUIT, name="T"), Stick(tracks={"SB": "bottom"}), gates,
                            strips("nmos", 915 - 255, 915 + 255))


@pytest.mark.parametrize("x, fits", [(720 + 145, True), (720 + 150, False), (720 - 145, True), (720 - 150, False)])
def test_pin_bar_reach(rules, x, fits):
    bar = draw._pin_bar(rules, 5000, x, 2520)

    assert (bar is not None) == fits
    if fits:
        assert bar.left <= 720 - 105 and bar.right >= 720 + 105
        assert bar.width() * bar.height() >= KIT["M1.d"] * 1e6
        assert max(x - bar.left, bar.right - x) <= 2 * draw.PITCH_HALF - 80 - 180


def test_pin_bar_keeps_from_the_sides(rules):
    assert draw._pin_bar(rules, 5000, 245, 2520) is None
    assert draw._pin_bar(rules, 5000, 250, 2520).left == 90


# virtual rails

def gated_inverter(rows=("MPH", "|", "MP"), nmos=("MNF", "|", "MN"), header=0.56, footer=0.45):
    devices = (
        Mos("MPH", "pmos", d="VV", g="S", s="VDD", b="VDD", w=header),
        Mos("MP", "pmos", d="Y", g="A", s="VV", b="VDD", w=0.30),
        Mos("MN", "nmos", d="Y", g="A", s="VG", b="VSS", w=0.30),
        Mos("MNF", "nmos", d="VG", g="EN", s="VSS", b="VSS", w=footer),
    )
    directions = dict(DIRECTIONS, S="input", EN="input")
    circuit = Circuit("GATED", ("A", "S", "EN", "Y", "VDD", "VSS"), devices, directions)
    return circuit, Stick(pmos=tuple(rows), nmos=tuple(nmos), tracks={"S": "top"}, straps={"VV": "top", "VG": "bottom"})


def test_devices_of_unequal_width_sharing_diffusion_stop(rules):
    with pytest.raises(DrawError, match="joins devices of 0.56 and 0.3 um; put a break between them"):
        draw.draw(*gated_inverter(rows=("MPH", "MP")), rules)


def test_rail_column_between_strap_columns_stops(rules):
    devices = (
        Mos("MP1", "pmos", d="Y", g="A", s="VV", b="VDD", w=0.30),
        Mos("MPH", "pmos", d="VV", g="S", s="VDD", b="VDD", w=0.30),
        Mos("MP2", "pmos", d="VDD", g="A", s="VV", b="VDD", w=0.30),
        Mos("MN", "nmos", d="Y", g="A", s="VSS", b="VSS", w=0.30),
    )
    circuit = Circuit("STRAPPED", ("A", "S", "Y", "VDD", "VSS"), devices, dict(DIRECTIONS, S="input"))
    stick = Stick(pmos=("MP1", "MPH", "MP2"), nmos=("MN",), tracks={"S": "top"}, straps={"VV": "top"})

    with pytest.raises(DrawError, match="the VV strap .* may stand between its columns"):
        draw.draw(circuit, stick, rules)


@pytest.mark.parametrize("net, side", [("VVDD", "middle"), ("S", "top"), ("A", "top")])
def test_garbled_strap_stops(net, side):
    from ssvbb.stick import StickError, validate
    circuit, stick = gated_inverter()
    straps = {net: side}

    with pytest.raises(StickError, match="strap"):
        validate(circuit, replace(stick, straps=straps))


# fills beside pads and pin bars

def at(column, track):
    return column * draw.PITCH_HALF, track * 420


@pytest.mark.parametrize("turn", [1, -1])
def test_pad_fill_only_on_the_side_of_the_turn(turn):
    turns = {(("poly", 6, 3), ("poly", 6, 3 + turn))}
    boxes = draw._pad_fills({(5, 3)}, turns, at)
    y = 3 * 420

    assert len(boxes) == 1
    box = boxes[0]
    assert (box.left, box.right) == (5 * 255 + 150, 6 * 255 - 65)
    assert (box.bottom, box.top) == ((y - 65, y + 150) if turn == 1 else (y - 150, y + 65))


def test_no_pad_fill_beside_straight_poly():
    turns = {(("poly", 6, 3), ("poly", 7, 3))}

    assert draw._pad_fills({(5, 3)}, turns, at) == []


@pytest.mark.parametrize("step, turn", [(-2, 1), (-2, -1), (2, 1), (2, -1)])
def test_bar_fill_beside_a_turn_two_columns_away(step, turn):
    y = 3 * 420
    bar = db.Box(5 * 255 - 335, y - 145, 5 * 255 + 335, y + 145)
    state = ("metal", 5 + step, 3)
    boxes = draw._bar_fills(bar, 5, 3, {(state, ("metal", 5 + step, 3 + turn))}, at)

    assert len(boxes) == 1
    box = boxes[0]
    wire = (5 + step) * 255 + (80 if step < 0 else -80)
    assert (box.left, box.right) == ((wire, bar.left) if step < 0 else (bar.right, wire))
    assert (box.bottom, box.top) == ((y + 80, y + 145) if turn == 1 else (y - 145, y - 80))


def test_no_bar_fill_beside_a_straight_wire():
    y = 3 * 420
    bar = db.Box(5 * 255 - 335, y - 145, 5 * 255 + 335, y + 145)

    assert draw._bar_fills(bar, 5, 3, {(("metal", 3, 3), ("metal", 2, 3))}, at) == []
