import copy
import re
from pathlib import Path

import pytest

from ssvbb.template import DEFAULT, KIT, Template, TemplateError, load, required_height, violations

CASES = Path(__file__).resolve().parent / "cases"
TEXT = DEFAULT.read_text()


def edited(tmp_path, old, new, *more):
    """A copy of the committed template with passages replaced, each found exactly once."""
    text, pairs = TEXT, [(old, new), *zip(more[::2], more[1::2])]
    for pattern, replacement in pairs:
        assert len(re.findall(pattern, text, re.MULTILINE)) == 1, pattern
        text = re.sub(pattern, replacement, text, flags=re.MULTILINE)
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


def changed(**values):
    """Violations of the committed values with some replaced, given as section__key=value."""
    result = copy.deepcopy(load().values)
    for name, value in values.items():
        section, key = name.split("__")
        assert key in result[section], name
        result[section][key] = value
    return violations(Template(result, DEFAULT))


def mentions(found, text):
    return any(text in line for line in found)


# committed template

def test_committed_loads():
    rules = load()

    assert rules.height == pytest.approx(7.56)
    assert required_height(rules) == pytest.approx(rules.height)
    assert violations(rules) == []


def test_tracks(rules):
    assert rules.tracks == 18
    assert rules.sb_y == pytest.approx(0.84)
    assert rules.s_y == pytest.approx(6.72)
    assert rules.contact_zone("bottom") == pytest.approx((0.335, 0.635))
    assert rules.contact_zone("top") == pytest.approx((6.925, 7.225))


# malformed files

def test_missing_file(tmp_path):
    with pytest.raises(TemplateError, match="no such rule file"):
        load(tmp_path / "absent.toml")


def test_not_toml():
    with pytest.raises(TemplateError, match="not TOML"):
        load(CASES / "template_not_toml.toml")


def test_missing_section(tmp_path):
    path = edited(tmp_path, r"^\[taps\]\nlatch_up_distance = .*\ntap_pitch = .*\n", "")
    with pytest.raises(TemplateError, match=r"missing section \[taps\]"):
        load(path)


def test_section_not_a_table(tmp_path):
    path = edited(tmp_path, r"^\[taps\]\nlatch_up_distance = .*\ntap_pitch = .*\n", "", r"^\[row\]$", "taps = 1\n\n[row]")
    with pytest.raises(TemplateError, match=r"missing section \[taps\]"):
        load(path)


def test_missing_key(tmp_path):
    path = edited(tmp_path, r"^pin_end = .*\n", "")
    with pytest.raises(TemplateError, match="missing tracks.pin_end"):
        load(path)


@pytest.mark.parametrize("old, new, message", [
    (r"^width = 0.30$", 'width = "0.30"', "rails.width must be float"),
    (r"^width = 0.30$", "width = true", "rails.width must be float"),
    (r"^sb = 2$", "sb = 2.0", "tracks.sb must be int"),
    (r'^site = "ssvbb_site"$', "site = 5", "row.site must be str"),
    (r"^nmos = \[1.10, 1.60\]$", "nmos = 1.10", "bands.nmos must be list"),
    (r"^nmos = \[1.10, 1.60\]$", "nmos = [1.10]", r"must be \[low, high\]"),
    (r"^nmos = \[1.10, 1.60\]$", 'nmos = [1.10, "1.60"]', r"must be \[low, high\]"),
    (r"^width = 0.30$", "width = -0.30", "must be a positive number"),
    (r"^width = 0.30$", "width = nan", "must be a positive number"),
])
def test_wrong_type(tmp_path, old, new, message):
    with pytest.raises(TemplateError, match=message):
        load(edited(tmp_path, old, new))


@pytest.mark.parametrize("band", ["[1.60, 1.10]", "[1.10, 1.10]"])
def test_reversed_band(tmp_path, band):
    path = edited(tmp_path, r"^nmos = \[1.10, 1.60\]$", f"nmos = {band}")
    with pytest.raises(TemplateError, match="bands.nmos is empty or reversed"):
        load(path)


def test_unknown_key(tmp_path):
    path = edited(tmp_path, r"^width = 0.30$", "width = 0.30\ncolour = 1")
    with pytest.raises(TemplateError, match=r"unknown keys in \[rails\]: colour"):
        load(path)


def test_unknown_section(tmp_path):
    path = edited(tmp_path, r"^\[rails\]$", "[spare]\npitch = 1.0\n\n[rails]")
    with pytest.raises(TemplateError, match="unknown sections: spare"):
        load(path)


# row height

def test_height_not_smallest(tmp_path):
    with pytest.raises(TemplateError, match="not the smallest multiple"):
        load(edited(tmp_path, r"^height = 7.56$", "height = 7.98"))
    assert mentions(changed(row__height=7.98), "height 7.98 is not the smallest multiple of 0.42")
    assert not mentions(changed(row__height=7.56), "smallest multiple")


def test_height_below_bands(tmp_path):
    with pytest.raises(TemplateError, match="below the 7.56 that the bands need"):
        load(edited(tmp_path, r"^height = 7.56$", "height = 7.14"))
    assert mentions(changed(row__height=7.14), "height 7.14 is below the 7.56 that the bands need")
    assert not mentions(changed(row__height=7.56), "that the bands need")


def test_height_off_pitch(tmp_path):
    with pytest.raises(TemplateError, match="no multiple of the Metal1 pitch"):
        load(edited(tmp_path, r"^height = 7.56$", "height = 7.50"))
    assert mentions(changed(row__height=7.50), "height 7.5 is no multiple of the Metal1 pitch 0.42")
    assert not mentions(changed(row__height=7.56), "no multiple")


def test_height_against_kit_row():
    assert mentions(changed(row__kit_height=7.56), "is not above the kit's")
    assert not mentions(changed(row__kit_height=7.555), "is not above the kit's")


def test_required_height_follows_guard_ring():
    rules = load()
    wider = copy.deepcopy(rules.values)
    wider["bands"]["guard_ring"] = [1.93, 2.55]

    assert required_height(Template(wider, DEFAULT)) == pytest.approx(required_height(rules) + 0.42)


def test_required_height_follows_nmos_to_pocket(monkeypatch):
    # no real guard ring lets NW.d win, so a larger NW.d stands in for that order
    rules = load()
    before = required_height(rules)
    monkeypatch.setitem(KIT, "NW.d", 0.90)

    assert required_height(rules) == pytest.approx(before + 0.13)


def test_sleep_tracks_mirrored():
    assert mentions(changed(tracks__s=15), "must mirror the SB track")
    assert mentions(changed(tracks__sb=0, tracks__s=18), "must lie inside")
    assert not mentions(changed(tracks__sb=2, tracks__s=16), "mirror")


# band stack

def test_pocket_to_row_nwell(tmp_path):
    with pytest.raises(TemplateError, match="less than NW.b1 1.8"):
        load(edited(tmp_path, r"^row_nwell_bottom = 5.35$", "row_nwell_bottom = 5.345"))
    assert not mentions(changed(bands__row_nwell_bottom=5.35), "NW.b1")


@pytest.mark.parametrize("pocket_pmos, band, fails", [
    (0.56, [2.37, 3.545], True),
    (0.56, [2.37, 3.55], False),
    (0.0, [2.37, 2.985], True),
    (0.0, [2.37, 2.99], False),
])
def test_pocket_holds_device(pocket_pmos, band, fails):
    # a 0.56 um pocket PMOS with NW.c on both sides needs 1.18 um, and with no PMOS the band falls back to NW.a
    found = changed(devices__pocket_pmos_width=pocket_pmos, bands__pocket=band)

    assert mentions(found, "pocket band cannot hold its PMOS") == fails


def test_pmos_to_row_nwell():
    assert mentions(changed(bands__pmos=[5.655, 6.46]), "PMOS band is nearer than NW.c")
    assert not mentions(changed(bands__pmos=[5.66, 6.46]), "nearer than NW.c")


def test_guard_ring_to_nmos():
    assert mentions(changed(bands__guard_ring=[1.925, 2.13]), "nearer than pSD.j to the NMOS gates")
    assert not mentions(changed(bands__guard_ring=[1.93, 2.13]), "pSD.j")


# pins, rails and grid

def test_pin_end(tmp_path):
    with pytest.raises(TemplateError, match="closer than M1.b"):
        load(edited(tmp_path, r"^pin_end = 0.09$", "pin_end = 0.085"))
    assert not mentions(changed(tracks__pin_end=0.09), "M1.b")


def test_rail_too_wide(tmp_path):
    with pytest.raises(TemplateError, match="rail wider than 0.30 um"):
        load(edited(tmp_path, r"^width = 0.30$", "width = 0.305"))
    assert not mentions(changed(rails__width=0.30), "rail wider")


def test_rail_too_narrow():
    assert mentions(changed(rails__width=0.155), "rail narrower than M1.a")
    assert not mentions(changed(rails__width=0.16), "rail narrower")


def test_contact_zone_from_rail(tmp_path):
    with pytest.raises(TemplateError, match="nearer than pSD.b to a mirrored row"):
        load(edited(tmp_path, r"^activ_from_rail = 0.335$", "activ_from_rail = 0.33"))


@pytest.mark.parametrize("near, top, fails", [
    (0.335, 7.555, True),
    (0.335, 7.56, False),
    (0.10, 7.695, True),
    (0.10, 7.70, False),
])
def test_nwell_top(near, top, fails):
    # a contact zone nearer the rail than NW.e makes the tie, not the row edge, set the NWell top
    found = changed(contact_zone__activ_from_rail=near, wells__nwell_top=top)

    assert mentions(found, "row NWell does not enclose the NWell tie") == fails


def test_off_grid(tmp_path):
    with pytest.raises(TemplateError, match="pocket_side_clearance = 0.902 is off the 5 nm grid"):
        load(edited(tmp_path, r"^pocket_side_clearance = 0.90$", "pocket_side_clearance = 0.902"))
    assert mentions(changed(wells__psd=[5.36, 6.762]), "wells.psd = 6.762 is off the 5 nm grid")
    assert not mentions(changed(wells__pocket_side_clearance=0.905), "grid")


def test_tap_pitch():
    assert mentions(changed(taps__tap_pitch=40.005), "taps further apart")
    assert not mentions(changed(taps__tap_pitch=40.0), "taps further apart")


# pocket clearance from the cell sides

@pytest.mark.parametrize("clearance, fails", [(0.90, False), (0.895, True)])
def test_abutted_pockets_keep_nw_b1(clearance, fails):
    assert mentions(changed(wells__pocket_side_clearance=clearance), "less than NW.b1") == fails


@pytest.mark.parametrize("clearance, fails", [(0.675, False), (0.67, True)])
def test_ring_implant_clear_of_abutted_ring(clearance, fails):
    # the ring stands NW.f and a 0.25 um side outside the pocket, and its pSD another 0.03 um
    assert mentions(changed(wells__pocket_side_clearance=clearance), "nearer than pSD.b to an abutted ring") == fails


# band metal beside the sleep tracks

@pytest.mark.parametrize("clearance, fails", [(0.285, False), (0.28, True)])
def test_band_metal_leaves_room_for_via(clearance, fails):
    found = changed(bands__metal_from_sleep_track=clearance)

    assert mentions(found, "beside the kit's Via1 pad on the track") == fails


def test_band_metal_clearance_in_file(tmp_path):
    path = edited(tmp_path, r"^metal_from_sleep_track = 0.285$", "metal_from_sleep_track = 0.26")

    with pytest.raises(TemplateError, match="leaves less than M1.b beside the kit's Via1 pad"):
        load(path)


@pytest.mark.parametrize("clearance, fails", [(0.33, False), (0.335, True)])
def test_band_metal_reaches_the_outer_contacts(clearance, fails):
    found = changed(bands__metal_from_sleep_track=clearance)

    assert mentions(found, "stops below the top PMOS contact") == fails
    assert mentions(found, "starts above the bottom NMOS contact") == fails
