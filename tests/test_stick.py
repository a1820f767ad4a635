from dataclasses import replace

import pytest

from cells import ssk_inv_x1, tap, vbb_inv_x1
from ssvbb.stick import Stick, StickError, Tie, rows, validate

CIRCUIT, STICK = ssk_inv_x1.CIRCUIT, ssk_inv_x1.STICK


def sequence(slots):
    """A row written as nets and devices from left to right, with a diffusion break shown as break."""
    parts = []
    for slot in slots:
        if slot.device is None:
            parts.append("break")
            continue
        if not parts or parts[-1] == "break":
            parts.append(slot.left)
        parts += [slot.device.name, slot.right]
    return "|".join(parts)


def test_inverter_orientation():
    found = rows(CIRCUIT, STICK)

    assert sequence(found["pmos"]) == "XP|MP1|VDD|MPS|XP|MP2|Y"
    assert sequence(found["nmos"]) == "XN|MN1|VSS|MNS|XN|MN2|Y"


def test_tap_has_no_rows():
    assert rows(tap.CIRCUIT, tap.STICK) == {"pmos": [], "nmos": []}


def test_break_between_groups():
    found = rows(CIRCUIT, replace(STICK, pmos=("MP1", "MP2", "|", "MPS")))

    assert [slot.device and slot.device.name for slot in found["pmos"]] == ["MP1", "MP2", None, "MPS"]
    assert sequence(found["pmos"]) == "VDD|MP1|XP|MP2|Y|break|VDD|MPS|XP"


def test_left_out_device_is_accepted():
    found = rows(CIRCUIT, replace(STICK, nmos=("MN1", "MNS")))

    assert [slot.device.name for slot in found["nmos"]] == ["MN1", "MNS"]
    assert "MN2" not in {slot.device.name for slot in found["pmos"] + found["nmos"]}


# devices in the rows

def test_unknown_device():
    with pytest.raises(StickError, match="the nmos row names MN9, which is no device of the schematic"):
        validate(CIRCUIT, replace(STICK, nmos=("MN1", "MNS", "MN9")))


def test_pmos_in_nmos_row():
    with pytest.raises(StickError, match="MP2 is pmos but stands in the nmos row"):
        validate(CIRCUIT, replace(STICK, pmos=("MP1", "MPS"), nmos=("MN1", "MNS", "MN2", "|", "MP2")))


def test_device_twice():
    with pytest.raises(StickError, match="a device stands twice"):
        validate(CIRCUIT, replace(STICK, pmos=("MP1", "MPS", "MP1")))


def test_device_twice_after_break():
    with pytest.raises(StickError, match="a device stands twice"):
        validate(CIRCUIT, replace(STICK, nmos=("MN1", "MNS", "MN2", "|", "MN1")))


def test_no_shared_diffusion():
    with pytest.raises(StickError, match="MP1 MP2 MPS share no diffusion in that order; add a break"):
        rows(CIRCUIT, replace(STICK, pmos=("MP1", "MP2", "MPS")))


@pytest.mark.parametrize("order", [("|", "MN1", "MNS", "MN2"), ("MN1", "MNS", "MN2", "|")])
def test_row_edge_break(order):
    with pytest.raises(StickError, match="the nmos row starts or ends with a break"):
        validate(CIRCUIT, replace(STICK, nmos=order))


# sleep tracks

def test_track_net_unknown():
    with pytest.raises(StickError, match="track net Q is no net"):
        validate(CIRCUIT, replace(STICK, tracks={"Q": "top"}))


def test_track_net_not_a_port():
    with pytest.raises(StickError, match="track net XP is no port"):
        validate(CIRCUIT, replace(STICK, tracks={"XP": "top"}))


@pytest.mark.parametrize("side", ["left", "Top", ""])
def test_track_side(side):
    with pytest.raises(StickError, match="not top or bottom"):
        validate(CIRCUIT, replace(STICK, tracks={"S": side, "SB": "bottom"}))


@pytest.mark.parametrize("side", ["top", "bottom"])
def test_two_nets_on_one_track(side):
    with pytest.raises(StickError, match="two nets on one sleep track"):
        validate(CIRCUIT, replace(STICK, tracks={"S": side, "SB": side}))


# body ties

def test_tie_on_unknown_net():
    with pytest.raises(StickError, match="a tie names VBN, which is no net"):
        validate(CIRCUIT, replace(STICK, ties=(Tie("VBN", "substrate"),)))


def test_tie_on_no_well():
    with pytest.raises(StickError, match="is on 'pocket', which is no well of this cell"):
        validate(CIRCUIT, replace(STICK, ties=(Tie("VDD", "pocket"),)))


def test_tie_on_pocket_of_pocket_cell():
    validate(CIRCUIT, replace(STICK, pmos=("MPS", "MP2"), ties=(Tie("VDD", "pocket"),), pockets=("MP1",)))


# pockets

def test_vbb_rows():
    found = rows(vbb_inv_x1.CIRCUIT, vbb_inv_x1.STICK)

    assert sequence(found["pmos"]) == "VDD|MP1|XP|MPS|Y"
    # Y at both ends lets XN join over the VSS column, which leaves downward
    assert sequence(found["nmos"]) == "Y|MNS|XN|MN1|VSS|break|XN|MN2|Y"


def test_pocket_device_unknown():
    with pytest.raises(StickError, match="the pocket names MPX, which is no device"):
        validate(vbb_inv_x1.CIRCUIT, replace(vbb_inv_x1.STICK, pockets=("MPX",)))


def test_pocket_device_nmos():
    stick = replace(vbb_inv_x1.STICK, nmos=("MNS", "MN1"), pockets=("MN2",))
    with pytest.raises(StickError, match="MN2 is nmos, and only a PMOS can stand in a pocket"):
        validate(vbb_inv_x1.CIRCUIT, stick)


@pytest.mark.parametrize("ties", [(), (Tie("XP", "pocket", 0), Tie("XP", "pocket", 1))])
def test_pocket_needs_one_tie(ties):
    with pytest.raises(StickError, match=f"the pocket needs exactly one tie, and the stick gives {len(ties)}"):
        validate(vbb_inv_x1.CIRCUIT, replace(vbb_inv_x1.STICK, ties=ties))


def test_pocket_tie_net_is_not_checked_against_the_body():
    # a misplaced tie must reach lvs, so the stick does not compare it with the schematic
    validate(vbb_inv_x1.CIRCUIT, replace(vbb_inv_x1.STICK, ties=(Tie("VDD", "pocket", 0),)))


def test_pocket_device_also_in_row():
    with pytest.raises(StickError, match="a device stands twice"):
        validate(vbb_inv_x1.CIRCUIT, replace(vbb_inv_x1.STICK, pockets=("MP2", "MPS")))


@pytest.mark.parametrize("column", [-1, 4])
def test_tie_outside(column):
    with pytest.raises(StickError, match=f"stands at column {column}, outside the cell"):
        validate(CIRCUIT, replace(STICK, ties=(Tie("VSS", "substrate", column),)))


@pytest.mark.parametrize("column", [0, 3])
def test_tie_at_edge_column(column):
    validate(CIRCUIT, replace(STICK, ties=(Tie("VSS", "substrate", column),)))


def test_tap_tie_columns():
    validate(tap.CIRCUIT, replace(tap.STICK, ties=(Tie("VDD", "nwell", 1),)))
    with pytest.raises(StickError, match="outside the cell"):
        validate(tap.CIRCUIT, replace(tap.STICK, ties=(Tie("VDD", "nwell", 2),)))


# labels and width

def test_label_unknown():
    with pytest.raises(StickError, match="label XQ is no net"):
        validate(CIRCUIT, replace(STICK, labels=("XP", "XQ")))


def test_negative_sites():
    validate(tap.CIRCUIT, replace(tap.STICK, sites=0))
    with pytest.raises(StickError, match="negative width"):
        validate(tap.CIRCUIT, replace(tap.STICK, sites=-1))


def test_empty_stick():
    assert rows(CIRCUIT, Stick()) == {"pmos": [], "nmos": []}
