import klayout.db as db
import pytest

from cells import ssk_inv_x1, tap, vbb_inv_x1
from ssvbb import draw, rowcheck, template


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    rules = template.load()
    for module in (ssk_inv_x1, tap, vbb_inv_x1):
        drawn = draw.draw(module.CIRCUIT, module.STICK, rules)
        draw.write_gds(drawn, folder / f"{module.CIRCUIT.name}.gds")
    return folder


def without_tie(source, target, side):
    """TAP with the Activ of one tie taken out."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell("TAP")
    activ = cell.shapes(layout.layer(1, 0))
    middle = 7560 // 2
    for shape in list(activ.each()):
        if (shape.bbox().bottom > middle) == (side == "nwell"):
            activ.erase(shape)
    cell.write(str(target))
    return target


def test_row_matches(built, tmp_path):
    passed, lines = rowcheck.run(ssk_inv_x1.CIRCUIT, built / "SSK_INV_X1.gds", built / "TAP.gds", tmp_path)
    assert passed, lines
    assert "sg13_lv_pmos bodies on VDD" in lines
    assert "sg13_lv_nmos bodies on VSS" in lines


@pytest.mark.parametrize("side", ["nwell", "substrate"])
def test_row_without_tie_fails(built, tmp_path, side):
    broken = without_tie(built / "TAP.gds", tmp_path / "TAP.gds", side)
    passed, lines = rowcheck.run(ssk_inv_x1.CIRCUIT, built / "SSK_INV_X1.gds", broken, tmp_path / "run")
    assert not passed, lines


def test_pocket_row_matches(built, tmp_path):
    passed, lines = rowcheck.run(vbb_inv_x1.CIRCUIT, built / "VBB_INV_X1.gds", built / "TAP.gds", tmp_path)
    assert passed, lines
    assert "sg13_lv_pmos bodies on VDD, XP_1, XP_2" in lines


def test_pocket_row_needs_the_nwell_tie(built, tmp_path):
    # the VDD pin on the row NWell is on 31/2, where the kit's deck reads no label, so only the TAP can tie the well
    broken = without_tie(built / "TAP.gds", tmp_path / "TAP.gds", "nwell")
    passed, lines = rowcheck.run(vbb_inv_x1.CIRCUIT, built / "VBB_INV_X1.gds", broken, tmp_path / "run")
    assert not passed, lines


def test_missing_layout_fails(built, tmp_path):
    with pytest.raises(rowcheck.RowError, match="no layout"):
        rowcheck.run(ssk_inv_x1.CIRCUIT, tmp_path / "none.gds", built / "TAP.gds", tmp_path)


def test_wrong_cell_name_fails(built, tmp_path):
    with pytest.raises(rowcheck.RowError, match="no cell"):
        rowcheck.row_layout(built / "TAP.gds", built / "TAP.gds", "SSK_INV_X1")


def test_verdict_needs_the_deck_word(tmp_path):
    with pytest.raises(rowcheck.RowError, match="no verdict"):
        rowcheck.verdict("Traceback (most recent call last):\nKeyError: 'x'\n", tmp_path)
    with pytest.raises(rowcheck.RowError):
        rowcheck.verdict("", tmp_path)
    passed, _ = rowcheck.verdict("ERROR : Netlists don't match\n", tmp_path)
    assert not passed
    with pytest.raises(rowcheck.RowError, match="status 1"):
        rowcheck.verdict("INFO : Congratulations! Netlists match.\n", tmp_path, 1)


def test_schematic_suffixes_instances():
    placed = [("TAP", 0, 960), ("SSK_INV_X1", 960, 3360), ("SSK_INV_X1", 3360, 5760), ("TAP", 5760, 6720)]
    text = rowcheck.row_schematic(ssk_inv_x1.CIRCUIT, placed)
    assert ".subckt ROW VDD VSS A_1 S_1 SB_1 Y_1 A_2 S_2 SB_2 Y_2" in text
    assert "MMP1_1 XP_1 A_1 VDD VDD sg13_lv_pmos W=0.56u L=0.13u" in text
    assert text.count("sg13_lv_nmos") == 6
