import klayout.db as db
import pytest

from cells import ssk_dffr_x1
from ssvbb import access, draw, stacks
from ssvbb.stick import BREAK
from ssvbb.template import KIT, nm

KIT_DFFRBP_AREA = 52.6


@pytest.fixture(scope="module")
def drawn(rules):
    return draw.draw(ssk_dffr_x1.CIRCUIT, ssk_dffr_x1.STICK, rules)


def region(drawn, layer):
    return db.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(*layer))).merged()


def test_stage_outputs_leave_the_rows_at_opposite_ends():
    for stage in ssk_dffr_x1.STAGES:
        circuit = ssk_dffr_x1.CIRCUIT
        first_pmos = circuit.device(stage.pmos[0])
        last_nmos = circuit.device([name for name in stage.nmos if name != BREAK][-1])

        assert stage.output in (first_pmos.d, first_pmos.s), stage.name
        assert stage.output in (last_nmos.d, last_nmos.s), stage.name


def test_every_network_has_a_sleep_device():
    for stage in ssk_dffr_x1.STAGES:
        sleep = {device.name.split("_")[-1]: device.g for device in stage.devices if device.name.endswith("S")}

        assert sleep == {"MPS": "S", "MNS": "SB"}, stage.name


def test_no_metal2(drawn):
    assert region(drawn, (10, 0)).is_empty()


def test_metal_and_poly_keep_their_spacing(drawn):
    assert region(drawn, (8, 0)).space_check(nm(KIT["M1.b"])).is_empty()
    assert region(drawn, (5, 0)).space_check(180).is_empty()
    assert region(drawn, (6, 0)).space_check(180).is_empty()


def test_every_metal_piece_meets_the_least_area(drawn):
    small = [piece.bbox() for piece in region(drawn, (8, 0)).each() if piece.area() < KIT["M1.d"] * 1e6]

    assert small == []


def test_series_nodes_have_no_contact(drawn):
    contacts = db.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(6, 0)))
    inner = [net for net in ssk_dffr_x1.CIRCUIT.nets if net.endswith(("_n1", "_n2", "_p1", "_p2"))]

    assert inner and all(net not in drawn.nets for net in inner)
    assert contacts.count() > 0


def test_stack_nodes_are_labelled(drawn):
    labels = {text.text_string for text in drawn.cell.shapes(drawn.layout.layer(8, 25)).each() if text.is_text()}

    assert set(stacks.stack_nodes(ssk_dffr_x1.STAGES)) <= labels
    assert "out_xn" in labels


def test_every_pin_offers_a_via_site(drawn, rules):
    sites = access.require(access.sites(drawn, ssk_dffr_x1.CIRCUIT, rules), ssk_dffr_x1.CIRCUIT, drawn)

    assert set(sites) == {"CLK", "D", "RB", "S", "SB", "Q"}


def test_area_against_the_kit(drawn):
    area = drawn.width * drawn.height / 1e6

    assert drawn.width == 39360
    assert area / KIT_DFFRBP_AREA == pytest.approx(5.66, abs=0.01)
