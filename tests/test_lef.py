import copy
from dataclasses import replace

import klayout.db as db
import pytest

from cells import ssk_inv_x1
from ssvbb.lef import LefError, macro_text, rectangles, site_text

CIRCUIT = ssk_inv_x1.CIRCUIT
GENERATOR = "tests.lef"


def pin_blocks(text):
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if name is None and len(words) == 2 and words[0] == "PIN":
            name = words[1]
            found[name] = []
        elif name is not None and words == ["END", name]:
            name = None
        elif name is not None:
            found[name].append(line.strip())
    return found


def obstruction_lines(text):
    lines = text.splitlines()
    start = lines.index("  OBS")
    return [line.strip() for line in lines[start + 1:lines.index("  END", start)]]


def rect_region(lines):
    region = db.Region()
    for line in lines:
        if line.startswith("RECT"):
            left, bottom, right, top = (round(float(word) * 1000) for word in line.split()[1:5])
            region.insert(db.Box(left, bottom, right, top))
    return region


@pytest.fixture(scope="module")
def text(drawn_inverter, rules):
    return macro_text(drawn_inverter, CIRCUIT, rules, GENERATOR)


# macro

def test_header(text):
    lines = text.splitlines()

    assert lines[0].startswith("#") and GENERATOR in lines[0]
    assert "MACRO SSK_INV_X1" in lines
    assert "  SIZE 2.4 BY 7.56 ;" in lines
    assert "  SITE ssvbb_site ;" in lines
    assert "  CLASS CORE ;" in lines
    assert text.endswith("END SSK_INV_X1\nEND LIBRARY\n")


def test_cell_class(drawn_inverter, rules):
    text = macro_text(drawn_inverter, CIRCUIT, rules, GENERATOR, "CORE WELLTAP")

    assert "  CLASS CORE WELLTAP ;" in text.splitlines()


def test_pin_directions(text):
    pins = pin_blocks(text)
    expected = {"input": "INPUT", "output": "OUTPUT", "power": "INOUT", "ground": "INOUT"}

    assert set(pins) == set(CIRCUIT.ports)
    for port, direction in CIRCUIT.directions.items():
        assert f"DIRECTION {expected[direction]} ;" in pins[port], port
        assert "LAYER Metal1 ;" in pins[port]
        assert not rect_region(pins[port]).is_empty()


@pytest.mark.parametrize("port, use", [("VDD", "POWER"), ("VSS", "GROUND")])
def test_supply_pins(text, port, use):
    pin = pin_blocks(text)[port]

    assert f"USE {use} ;" in pin
    assert "SHAPE ABUTMENT ;" in pin


@pytest.mark.parametrize("port", ["A", "S", "SB", "Y"])
def test_signal_pins(text, port):
    pin = pin_blocks(text)[port]

    assert "USE SIGNAL ;" in pin
    assert "SHAPE ABUTMENT ;" not in pin


@pytest.mark.parametrize("port, y", [("S", "6.64 2.31 6.8"), ("SB", "0.76 2.31 0.92")])
def test_sleep_pins_end_short_of_edges(text, port, y):
    # each pin stops 0.09 um short of the cell edge because abutted cells need M1.b between their pins
    rects = [line for line in pin_blocks(text)[port] if line.startswith("RECT")]

    assert rects == [f"RECT 0.09 {y} ;"]


def test_supply_pins_cover_rails(text):
    pins = pin_blocks(text)

    assert "RECT 0 7.41 2.4 7.71 ;" in pins["VDD"]
    assert "RECT 0 -0.15 2.4 0.15 ;" in pins["VSS"]


def test_obstruction_holds_internal_nets(text, drawn_inverter):
    obs = rect_region(obstruction_lines(text))

    for net in ("XP", "XN"):
        assert not drawn_inverter.nets[net].is_empty()
        assert (drawn_inverter.nets[net] - obs).is_empty(), net
    for port in ("A", "Y", "S", "SB"):
        assert (drawn_inverter.pins[port] & obs).is_empty(), port


# bad input

def test_width_off_site_grid(drawn_inverter, rules):
    drawn = copy.copy(drawn_inverter)
    drawn.width += 5

    with pytest.raises(LefError, match="no whole number of sites"):
        macro_text(drawn, CIRCUIT, rules, GENERATOR)


def test_width_one_more_site(drawn_inverter, rules):
    drawn = copy.copy(drawn_inverter)
    drawn.width += 480

    assert "  SIZE 2.88 BY 7.56 ;" in macro_text(drawn, CIRCUIT, rules, GENERATOR).splitlines()


@pytest.mark.parametrize("field, value", [("width", 0), ("height", 7565), ("height", 7555)])
def test_size_off_row(drawn_inverter, rules, field, value):
    drawn = copy.copy(drawn_inverter)
    setattr(drawn, field, value)

    with pytest.raises(LefError, match="does not fit the row"):
        macro_text(drawn, CIRCUIT, rules, GENERATOR)


def test_port_without_direction(drawn_inverter, rules):
    circuit = replace(CIRCUIT, directions={k: v for k, v in CIRCUIT.directions.items() if k != "Y"})

    with pytest.raises(LefError, match="port Y has no direction"):
        macro_text(drawn_inverter, circuit, rules, GENERATOR)


def test_port_without_pin(drawn_inverter, rules):
    drawn = copy.copy(drawn_inverter)
    drawn.pins = {k: v for k, v in drawn_inverter.pins.items() if k != "A"}

    with pytest.raises(LefError, match="port A has no drawn pin"):
        macro_text(drawn, CIRCUIT, rules, GENERATOR)


def test_supply_without_metal(drawn_inverter, rules):
    drawn = copy.copy(drawn_inverter)
    drawn.nets = {k: v for k, v in drawn_inverter.nets.items() if k != "VSS"}

    with pytest.raises(LefError, match="port VSS has no Metal1"):
        macro_text(drawn, CIRCUIT, rules, GENERATOR)


# rectangles

def test_l_shape():
    region = db.Region(db.Polygon([db.Point(0, 0), db.Point(300, 0), db.Point(300, 100),
                                   db.Point(100, 100), db.Point(100, 400), db.Point(0, 400)]))
    boxes = rectangles(region)

    assert len(boxes) == 2
    assert sum(box.area() for box in boxes) == region.area() == 60000
    assert (db.Region(boxes) ^ region).is_empty()


def test_rectangles_sorted():
    low, high = db.Box(500, 0, 600, 100), db.Box(0, 200, 100, 300)

    assert rectangles(db.Region([low, high])) == [low, high]
    assert rectangles(db.Region([high, low])) == [low, high]


def test_rectangles_merge_overlaps():
    assert rectangles(db.Region([db.Box(0, 0, 200, 100), db.Box(100, 0, 300, 100)])) == [db.Box(0, 0, 300, 100)]


def test_rectangles_empty():
    assert rectangles(db.Region()) == []


def test_not_manhattan():
    triangle = db.Region(db.Polygon([db.Point(0, 0), db.Point(400, 0), db.Point(0, 400)]))

    with pytest.raises(LefError, match="non-rectangular"):
        rectangles(triangle)


# site

def test_site(rules):
    text = site_text(rules, GENERATOR)
    lines = text.splitlines()

    assert lines[0].startswith("#") and GENERATOR in lines[0]
    assert "SITE ssvbb_site" in lines
    assert "  SIZE 0.48 BY 7.56 ;" in lines
    assert "  SYMMETRY Y ;" in lines
    assert "  CLASS CORE ;" in lines
    assert text.endswith("END ssvbb_site\nEND LIBRARY\n")
