from dataclasses import replace

import klayout.db as db
import pytest

from cells import ssk_dffr_x1, tap
from ssvbb import access, draw, stacks, stick, viacheck
from ssvbb.stick import BREAK
from ssvbb.template import KIT, nm

KIT_DFFRBP_AREA = 52.6
GATED = ("db", "mi", "mf", "mb")


@pytest.fixture(scope="module")
def drawn(rules):
    return draw.draw(ssk_dffr_x1.CIRCUIT, ssk_dffr_x1.STICK, rules)


def region(drawn, layer):
    return db.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(*layer))).merged()


def test_stage_outputs_leave_the_rows_at_opposite_ends():
    for stage in ssk_dffr_x1.SLEEPY:
        circuit = ssk_dffr_x1.CIRCUIT
        first_pmos = circuit.device(stage.pmos[0])
        last_nmos = circuit.device([name for name in stage.nmos if name != BREAK][-1])

        assert stage.output in (first_pmos.d, first_pmos.s), stage.name
        assert stage.output in (last_nmos.d, last_nmos.s), stage.name


@pytest.mark.parametrize("first, second, net", [("eni", "enf", "ENB"), ("si", "sf", "SA")])
def test_stages_of_one_output_share_its_diffusion_in_both_rows(first, second, net):
    rows = stick.rows(ssk_dffr_x1.CIRCUIT, ssk_dffr_x1.STICK)

    for slots in rows.values():
        names = [slot.device.name if slot.device else BREAK for slot in slots]
        meeting = [index for index in range(1, len(slots))
                   if {names[index - 1].split("_")[0], names[index].split("_")[0]} == {first, second}]

        assert len(meeting) == 1
        assert slots[meeting[0] - 1].right == slots[meeting[0]].left == net


def test_rows_hold_61_slots():
    rows = stick.rows(ssk_dffr_x1.CIRCUIT, ssk_dffr_x1.STICK)

    assert {row: len(slots) for row, slots in rows.items()} == {"pmos": 61, "nmos": 61}


def test_one_row_reversed_keeps_the_other():
    inverter = stacks.clocked_inverter("ci", "A", "Y", "CK", "CKB", 0.3, 0.3)

    assert stacks.row((((inverter, "pmos reversed"),),), "pmos") == tuple(reversed(inverter.pmos))
    assert stacks.row((((inverter, "pmos reversed"),),), "nmos") == inverter.nmos
    assert stacks.row((((inverter, "nmos reversed"),),), "nmos") == tuple(reversed(inverter.nmos))
    assert stacks.row((((inverter, "reversed"),),), "nmos") == tuple(reversed(inverter.nmos))


@pytest.mark.parametrize("flip", ["backwards", "pmos", ""])
def test_unknown_reversal_fails(flip):
    inverter = stacks.inverter("iv", "A", "Y", 0.3, 0.3)

    with pytest.raises(ValueError, match="no way to reverse"):
        stacks.row((((inverter, flip),),), "pmos")


def test_every_sleepy_network_has_a_sleep_device():
    for stage in ssk_dffr_x1.SLEEPY:
        sleep = {device.name.split("_")[-1]: device.g for device in stage.devices if device.name.endswith("S")}

        assert sleep == {"MPS": "S", "MNS": "SB"}, stage.name


def test_gated_stages_share_one_header_and_one_footer():
    circuit = ssk_dffr_x1.CIRCUIT
    header, footer = circuit.device("pg_MPH"), circuit.device("pg_MNF")
    gated = [device for device in circuit.devices if device.name.split("_")[0] in GATED]

    assert (header.g, {header.s, header.d}, header.b) == ("S", {"VDD", "VVDD"}, "VDD")
    assert (footer.g, {footer.s, footer.d}, footer.b) == ("EN", {"VSS", "VVSS"}, "VSS")
    assert [stage.name for stage in ssk_dffr_x1.MASTER] == list(GATED)
    assert len(gated) == 14
    for device in gated:
        rail = {"pmos": "VVDD", "nmos": "VVSS"}[device.kind]
        assert "S" not in (device.g,) and "SB" not in (device.g,), device.name
        assert not {"VDD", "VSS"} & {device.s, device.d}, device.name
        assert device.b == {"pmos": "VDD", "nmos": "VSS"}[device.kind]
    for rail in ("VVDD", "VVSS"):
        users = [device.name for device in gated if rail in (device.s, device.d)]
        assert users, rail
    assert len(circuit.devices) == 100


def test_virtual_rails_reach_only_the_gated_stages():
    for device in ssk_dffr_x1.CIRCUIT.devices:
        if {"VVDD", "VVSS"} & {device.s, device.d}:
            assert device.name.split("_")[0] in GATED + ("pg",), device.name


def test_gated_stage_generator_puts_the_header_and_footer_on_their_nets():
    stages = (stacks.gated_inverter("a", "IN", "MID", 0.3, 0.3), stacks.gated_nand2("b", "MID", "R", "OUT", 0.3, 0.3))
    group = stacks.power_gate("pg", stages, "SLEEP", "WAKE", 0.45, 0.56,
                              pmos=("pg_MPH", BREAK, "a_MP", "b_MPA", "b_MPB"), nmos=("pg_MNF", BREAK, "a_MN", "b_MNB", "b_MNA"))
    header = [device for device in group.devices if device.name == "pg_MPH"][0]
    footer = [device for device in group.devices if device.name == "pg_MNF"][0]

    assert (header.g, header.d, header.s, header.w) == ("SLEEP", "VVDD", "VDD", 0.56)
    assert (footer.g, footer.d, footer.s, footer.w) == ("WAKE", "VVSS", "VSS", 0.45)
    assert group.output == "OUT"
    assert len(group.devices) == 8


def test_garbled_gated_stage_fails():
    stages = (stacks.gated_inverter("a", "IN", "OUT", 0.3, 0.3),)

    with pytest.raises(ValueError, match="a_MQ, which is no device of the group"):
        stacks.power_gate("pg", stages, "S", "EN", 0.45, 0.56, pmos=("pg_MPH", BREAK, "a_MQ"), nmos=("pg_MNF", BREAK, "a_MN"))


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

    assert set(stacks.stack_nodes(ssk_dffr_x1.SLEEPY)) <= labels
    assert {"out_xn", "VVDD", "VVSS"} <= labels


@pytest.mark.parametrize("rail, side, columns", [("VVDD", "top", 4), ("VVSS", "bottom", 3)])
def test_virtual_rails_are_strapped_in_their_contact_zone(drawn, rules, rail, side, columns):
    low, high = (nm(value) for value in rules.contact_zone(side))
    metal = drawn.nets[rail].merged()
    zone = metal & db.Region(db.Box(0, low, drawn.width, high))

    contacts = db.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(6, 0))) & db.Region(db.Box(0, low, drawn.width, high))

    assert metal.count() == 1
    assert zone.count() == 1
    assert contacts.interacting(zone).count() == columns


def test_every_pin_offers_a_via_site(drawn, rules):
    sites = access.require(access.sites(drawn, ssk_dffr_x1.CIRCUIT, rules), ssk_dffr_x1.CIRCUIT, drawn)

    assert set(sites) == {"CLK", "D", "RB", "S", "SB", "Q"}


def test_area_against_the_kit(drawn):
    area = drawn.width * drawn.height / 1e6

    assert drawn.width == 31680
    assert area / KIT_DFFRBP_AREA == pytest.approx(4.55, abs=0.01)


def tap_gap(rules):
    tap_width = draw.draw(tap.CIRCUIT, tap.STICK, rules).width
    return nm(rules["taps.tap_pitch"]) - tap_width


def test_drawn_width_fits_between_two_taps(drawn, rules):
    assert tap_gap(rules) == 37040
    assert drawn.width <= tap_gap(rules)
    assert "SSK_DFFR_X1" not in viacheck.lone_cells({"TAP": draw.draw(tap.CIRCUIT, tap.STICK, rules),
                                                     "SSK_DFFR_X1": drawn}, rules)


@pytest.mark.parametrize("width, lone", [(37040, False), (37045, True), (36960, False), (37440, True)])
def test_width_just_past_the_tap_gap_is_lone(rules, drawn, width, lone):
    cells = {"TAP": draw.draw(tap.CIRCUIT, tap.STICK, rules), "WIDE": replace(drawn, width=width)}

    assert ("WIDE" in viacheck.lone_cells(cells, rules)) == lone
