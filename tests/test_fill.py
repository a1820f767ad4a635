import shutil
import subprocess

import klayout.db as db
import pytest

from cells import fill1, fill2, ssk_inv_x1
from ssvbb import build, characterise, draw, liberty
from ssvbb.template import nm

ROOT = liberty.ROOT
CASES = ROOT / "tests" / "cases"
SETTINGS = characterise.load_settings()
LIBRARIES = [ROOT / "lib" / f"{liberty.library_name(SETTINGS, corner)}.lib" for corner in characterise.load_corners()]
FILLERS = {"FILL1": (fill1, 1), "FILL2": (fill2, 2)}


def shapes(drawn, name):
    return db.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(*draw.LAYERS[name])))


@pytest.fixture(scope="module")
def drawn(rules):
    return {name: draw.draw(module.CIRCUIT, module.STICK, rules) for name, (module, _) in FILLERS.items()}


# outline and class

@pytest.mark.parametrize("name", FILLERS)
def test_width_in_sites(drawn, rules, name):
    sites = FILLERS[name][1]

    assert drawn[name].width == sites * nm(rules["row.site_width"])
    assert drawn[name].height == nm(rules.height)


@pytest.mark.parametrize("name", FILLERS)
def test_lef_spacer(rules, name):
    text = (ROOT / "lef" / f"{name}.lef").read_text().splitlines()
    width = FILLERS[name][1] * rules["row.site_width"]

    assert build.CLASSES[name] == "CORE SPACER"
    assert "  CLASS CORE SPACER ;" in text
    assert f"  SIZE {width:g} BY {rules.height:g} ;" in text


# layers

@pytest.mark.parametrize("name", FILLERS)
def test_rails(drawn, rules, name):
    cell = drawn[name]
    half = nm(rules["rails.width"]) // 2
    rails = db.Region()
    rails.insert(db.Box(0, -half, cell.width, half))
    rails.insert(db.Box(0, cell.height - half, cell.width, cell.height + half))

    assert (shapes(cell, "Metal1") ^ rails).is_empty()
    assert set(cell.pins) == {"VDD", "VSS"}


@pytest.mark.parametrize("name", FILLERS)
def test_row_nwell_full_width(drawn, rules, name):
    cell = drawn[name]
    band = db.Box(0, nm(rules["bands.row_nwell_bottom"]), cell.width, nm(rules["wells.nwell_top"]))

    assert (shapes(cell, "NWell") ^ db.Region(band)).is_empty()


@pytest.mark.parametrize("name", FILLERS)
def test_no_devices(drawn, name):
    for layer in ("Activ", "GatPoly", "Cont"):
        assert shapes(drawn[name], layer).is_empty(), layer
    assert FILLERS[name][0].CIRCUIT.devices == ()


@pytest.mark.parametrize("gap", [0, 1])
def test_row_nwell_joins_across_filler(rules, gap):
    # a filler joins the NWell of its neighbours, a bare site leaves two wells
    layout = db.Layout()
    inverter = draw.draw(ssk_inv_x1.CIRCUIT, ssk_inv_x1.STICK, rules, layout)
    filler = draw.draw(fill1.CIRCUIT, fill1.STICK, rules, layout)
    row = layout.create_cell("ROW")
    x = 0
    for part in (inverter, filler, inverter):
        if part is not filler or not gap:
            row.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(x, 0)))
        x += part.width
    wells = db.Region(row.begin_shapes_rec(layout.layer(*draw.LAYERS["NWell"]))).merged()

    assert wells.count() == 1 + gap


# liberty

@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
@pytest.mark.parametrize("name", FILLERS)
def test_liberty_entry(path, name):
    cell = liberty.read(path).one("cell", name)
    supplies = {group.args[0]: group.attribute("pg_type") for group in cell.all("pg_pin")}

    assert float(cell.attribute("area")) == pytest.approx(liberty.area_of(ROOT / "lef" / f"{name}.lef"), abs=1e-6)
    assert supplies == {"VDD": "primary_power", "VSS": "primary_ground"}
    assert cell.attribute("is_filler_cell") == "true"
    assert cell.all("pin") == []


# verilog

def test_models_elaborate(tmp_path):
    found = [shutil.which(tool) for tool in ("iverilog", "vvp")]
    if None in found:
        pytest.fail("iverilog or vvp is not on the PATH, so the filler models cannot be elaborated")
    compiler, runner = found
    program = tmp_path / "bench.vvp"
    models = [str(ROOT / "verilog" / f"{name}.v") for name in FILLERS]
    compiled = subprocess.run([compiler, "-o", str(program), *models, str(CASES / "fill_bench.v")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([runner, "-n", str(program)], capture_output=True, text=True)

    assert run.returncode == 0, run.stderr
    assert "fillers placed" in run.stdout
