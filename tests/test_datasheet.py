import re

import pytest

from ssvbb import characterise, datasheet, liberty
from ssvbb.datasheet import DatasheetError
from ssvbb.netlist import cell_modules

ROOT = datasheet.ROOT
SETTINGS = characterise.load_settings()
CORNERS = characterise.load_corners()
PAGES = ROOT / "doc" / "datasheets"
STATE = "A & S & !SB"


def library_file(corner):
    return f"{liberty.library_name(SETTINGS, corner)}.lib"


def without_state(text, when):
    pattern = rf'    leakage_power \(\) {{\n      value : [^;]+;\n      when : "{re.escape(when)}";\n    }}\n'
    stripped, count = re.subn(pattern, "", text)
    assert count == 1, when
    return stripped


# committed pages

def test_committed_pages_match_liberty(tmp_path):
    written = datasheet.write_all(ROOT / "lib", tmp_path, cell_modules(), SETTINGS, CORNERS)
    committed = sorted(path.name for path in PAGES.glob("*.rst"))

    assert sorted(path.name for path in written) == committed
    for path in written:
        assert path.read_text() == (PAGES / path.name).read_text(), path.name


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
