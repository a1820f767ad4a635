import re

import pytest

from cells import ssk_inv_x1
from ssvbb import characterise, datasheet, liberty
from ssvbb.circuit import Circuit, Mos
from ssvbb.datasheet import DatasheetError
from ssvbb.netlist import characterised_modules

ROOT = datasheet.ROOT
SETTINGS = characterise.load_settings()
CORNERS = characterise.load_corners()
PAGES = ROOT / "doc" / "datasheets"
STATE = "A & S & !SB"


def library_file(corner):
    return f"{liberty.library_name(SETTINGS, corner)}.lib"


def without_state(text, when, cell="SSK_INV_X1"):
    """The library text with one leakage state of one cell taken out."""
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    pattern = rf'    leakage_power \(\) {{\n      value : [^;]+;\n      when : "{re.escape(when)}";\n    }}\n'
    stripped, count = re.subn(pattern, "", text[start:end])
    assert count == 1, when
    return text[:start] + stripped + text[end:]


# committed pages

def test_committed_pages_match_liberty(tmp_path):
    written = datasheet.write_all(ROOT / "lib", tmp_path, characterised_modules(), SETTINGS, CORNERS)
    committed = sorted(path.name for path in PAGES.glob("*.rst"))

    assert sorted(path.name for path in written) == committed
    for path in written:
        assert path.read_text() == (PAGES / path.name).read_text(), path.name


def test_pin_without_sites_fails():
    libraries = {corner.name: liberty.read(ROOT / "lib" / library_file(corner)) for corner in CORNERS}
    sites = {"A": [1], "S": [1, 2], "SB": [1]}

    with pytest.raises(DatasheetError, match="no Via1 sites are given for Y"):
        datasheet.page("cells.ssk_inv_x1", libraries, CORNERS, SETTINGS, sites)


def test_site_counts_on_the_page():
    text = (PAGES / "SSK_INV_X1.rst").read_text()
    rows = re.findall(r"\* - ``(\w+)``\n     - \w+\n     - [^\n]+\n     - (\d*)\n", text)

    assert dict(rows) == {"A": "1", "S": "3", "SB": "3", "Y": "1", "VDD": "", "VSS": ""}


# modes

def test_mode_of_settings_conditions():
    for mode, when in SETTINGS["library"]["modes"].items():
        assert datasheet.mode_of(when, SETTINGS) == mode


@pytest.mark.parametrize("when", ["S & SB", "!S & !SB", "A & !S & SB"])
def test_condition_without_mode_fails(when):
    with pytest.raises(DatasheetError, match="no mode"):
        datasheet.mode_of(when, SETTINGS)


def test_mode_of_ignores_term_order():
    assert datasheet.mode_of("SB & !S", SETTINGS) == "active"


# leakage states

@pytest.mark.parametrize("missing", [
    "slow_1p08V_125C",
    "typ_1p20V_25C",
])
def test_leakage_state_at_one_corner_fails(tmp_path, missing):
    assert missing in {corner.name for corner in CORNERS}
    for corner in CORNERS:
        text = (ROOT / "lib" / library_file(corner)).read_text()
        if corner.name == missing:
            text = without_state(text, STATE)
        (tmp_path / library_file(corner)).write_text(text)

    with pytest.raises(DatasheetError, match="leakage state"):
        datasheet.write_all(tmp_path, tmp_path / "pages", ["cells.ssk_inv_x1"], SETTINGS, CORNERS)


@pytest.mark.parametrize("state, mode", [("A & !S & SB", "active"), ("!A & S & !SB", "sleep"),
                                         ("A & S & SB", "neither"), ("!A & !S & !SB", "neither")])
def test_state_mode(state, mode):
    assert datasheet.state_mode(state, SETTINGS) == mode


# sleep devices

def test_sleep_devices_beside_the_rail():
    assert "bypass the rail-side halves" in datasheet.sleep_statement(ssk_inv_x1.CIRCUIT, SETTINGS)


def test_sleep_devices_beside_the_output():
    # the sleep devices of the variable body bias inverter sit in parallel with the output-side halves
    circuit = Circuit(
        name="VBB_LIKE", ports=("A", "S", "SB", "Y", "VDD", "VSS"),
        devices=(Mos("MP1", "pmos", d="XP", g="A", s="VDD", b="VDD", w=0.56),
                 Mos("MP2", "pmos", d="Y", g="A", s="XP", b="XP", w=0.56),
                 Mos("MPS", "pmos", d="Y", g="S", s="XP", b="VDD", w=0.56),
                 Mos("MN2", "nmos", d="Y", g="A", s="XN", b="VSS", w=0.37),
                 Mos("MNS", "nmos", d="Y", g="SB", s="XN", b="VSS", w=0.37),
                 Mos("MN1", "nmos", d="XN", g="A", s="VSS", b="VSS", w=0.37)),
        directions={"A": "input", "S": "input", "SB": "input", "Y": "output", "VDD": "power", "VSS": "ground"})
    text = datasheet.sleep_statement(circuit, SETTINGS)

    assert "(MPS, MNS)" in text and "bypass the output-side halves" in text
    body = datasheet.body_statement(circuit, SETTINGS)
    assert "MP2 stands in an NWell pocket tied to XP, its own source" in body
    assert "The sleep device MPS keeps its body on VDD while its source is the stack node XP" in body
    assert "Every NMOS body is tied to ground (VSS)" in body and "nBuLay" in body


def test_rail_bodies():
    assert "No body is biased in this cell" in datasheet.body_statement(ssk_inv_x1.CIRCUIT, SETTINGS)
