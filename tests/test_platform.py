import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ssvbb import platform, tapcheck, template

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "build"
CONFIG = ROOT / "block" / "config.mk"
TEXT = template.DEFAULT.read_text()


def rule_file(tmp_path, old, new):
    assert TEXT.count(old) == 1, old
    path = tmp_path / "template.toml"
    path.write_text(TEXT.replace(old, new))
    return path


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out = tmp_path_factory.mktemp("platform") / "ssvbb"
    assert platform.main(["--out", str(out), "--views", str(VIEWS)]) == 0
    return out


# values from the rule file

def test_tracks_follow_the_rule_file(generated):
    text = (generated / "make_tracks.tcl").read_text()
    assert "make_tracks Metal1 -x_offset $metal2_x -x_pitch 0.48 -y_offset $metal1_y -y_pitch 0.42" in text
    assert "set metal2_x [track_offset [lindex $origin 0] 0.24 0.48 $dbu]" in text
    assert "set metal1_y [track_offset [lindex $origin 1] 0 0.42 $dbu]" in text


def test_rails_follow_the_rule_file(generated):
    text = (generated / "pdn.tcl").read_text()
    assert "-layer {Metal1} -width {0.3} -pitch {7.56} -offset {0} -followpins" in text
    assert "-width {0.44}" not in text


def test_taps_follow_the_rule_file(generated):
    text = (generated / "tapcell.tcl").read_text()
    assert re.search(r"^tapcell -distance 19 -tapcell_master TAP -endcap_master TAP$", text, re.MULTILINE)


def test_other_rule_values_reach_the_files(tmp_path):
    rules = template.load(rule_file(tmp_path, "tap_pitch = 38.0", "tap_pitch = 30.0"))
    assert "tapcell -distance 15 " in platform.tapcell_text(rules)
    rules = template.load(rule_file(tmp_path, "width = 0.30", "width = 0.25"))
    assert "-layer {Metal1} -width {0.25} -pitch {7.56}" in platform.pdn_text(rules)


def test_tap_pitch_just_past_twice_the_latch_up_distance_fails(tmp_path, capsys):
    path = rule_file(tmp_path, "tap_pitch = 38.0", "tap_pitch = 40.005")
    assert platform.main(["--out", str(tmp_path / "out"), "--views", str(VIEWS), "--rules", str(path)]) == 1
    assert "taps further apart than twice LU.a" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_tap_pitch_of_twice_the_latch_up_distance_passes(tmp_path):
    path = rule_file(tmp_path, "tap_pitch = 38.0", "tap_pitch = 40.0")
    assert "tapcell -distance 20 " in platform.tapcell_text(template.load(path))


def test_platform_names_our_views(generated):
    text = (generated / "config.mk").read_text()
    assert "export PLACE_SITE = ssvbb_site" in text
    assert "export FILL_CELLS = FILL2 FILL1" in text
    assert "ssvbb_sg13g2_slow_1p08V_125C.lib" in text and "ssvbb_sg13g2_typ_1p20V_25C.lib" in text
    lef = (generated / "lef" / "ssvbb_sg13g2.lef").read_text()
    assert lef.count("END LIBRARY") == 1 and "SITE ssvbb_site" in lef
    for cell in ("TAP", "FILL1", "FILL2", "SSK_INV_X1", "VBB_INV_X1"):
        assert f"MACRO {cell}\n" in lef
        assert (generated / "gds" / f"{cell}.gds").is_file()


# missing views

def copied_views(tmp_path):
    views = tmp_path / "views"
    for folder in ("lef", "lib", "gds"):
        shutil.copytree(VIEWS / folder, views / folder)
    return views


@pytest.mark.parametrize("missing, message", [
    ("lef/VBB_INV_X1.lef", "missing LEF .*VBB_INV_X1.lef; run make build first"),
    ("lef/ssvbb_site.lef", "missing LEF .*ssvbb_site.lef"),
    ("lib/ssvbb_sg13g2_slow_1p08V_125C.lib", "missing Liberty .*slow_1p08V_125C.lib; run make characterise first"),
    ("gds/TAP.gds", "missing GDS .*TAP.gds"),
])
def test_missing_view_fails(tmp_path, capsys, missing, message):
    views = copied_views(tmp_path)
    (views / missing).unlink()
    assert platform.main(["--out", str(tmp_path / "out"), "--views", str(views)]) == 1
    assert re.search(message, capsys.readouterr().err)


def test_lef_without_macro_fails(tmp_path):
    views = copied_views(tmp_path)
    (views / "lef" / "TAP.lef").write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(platform.PlatformError, match="holds no SITE or MACRO"):
        platform.write(tmp_path / "out", views, template.load(), platform.kit_platform())


def test_missing_flow_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(platform.PlatformError, match="FLOW_HOME is not set"):
        platform.kit_platform()


# the block's own core

def areas():
    text = CONFIG.read_text()
    return {name: re.search(rf"^export {name} = (.+)$", text, re.MULTILINE).group(1) for name in ("DIE_AREA", "CORE_AREA")}


FLOORPLAN = """\
read_lef {platform}/lef/sg13g2_tech.lef
read_lef {platform}/lef/ssvbb_sg13g2.lef
read_verilog {netlist}
link_design sleep_chain
initialize_floorplan -die_area {{{die}}} -core_area {{{core}}} -site ssvbb_site
source {platform}/make_tracks.tcl
{tapcell}
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
foreach layer {{Metal1 Metal2}} {{
  set grid [$block findTrackGrid [$tech findLayer $layer]]
  puts "grid $layer x [lrange [$grid getGridX] 0 1] y [lrange [$grid getGridY] 0 1]"
}}
set origin [[lindex [$block getRows] 0] getOrigin]
puts "origin $origin"
write_db {odb}
"""


def floorplan(tmp_path, platform_dir, tapcell):
    netlist = tmp_path / "sleep_chain.v"
    subprocess.run(["python3", str(ROOT / "block" / "chain.py"), str(netlist)], check=True, capture_output=True)
    odb = tmp_path / "floorplan.odb"
    script = tmp_path / "floorplan.tcl"
    script.write_text(FLOORPLAN.format(platform=platform_dir, netlist=netlist, odb=odb, tapcell=tapcell,
                                       die=areas()["DIE_AREA"], core=areas()["CORE_AREA"]))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=120, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return odb, result.stdout


def tap_result(odb, generated):
    rules = template.load()
    dbu, rows, insts = tapcheck.parse(tapcheck.dump(odb))
    # the logic cells are not placed yet, so only the TAPs and the rows are judged
    insts = [inst for inst in insts if inst.status != "NONE"]
    spans = tapcheck.activ_spans(generated / "gds", {inst.master for inst in insts} | {"TAP"})
    return tapcheck.check(dbu, rows, insts, spans, rules["taps.latch_up_distance"], rules["taps.tap_pitch"])


def test_block_core_gets_taps_within_reach(generated, tmp_path):
    odb, output = floorplan(tmp_path, generated, f"source {generated}/tapcell.tcl")
    result = tap_result(odb, generated)
    assert result.failures == []
    assert result.taps >= 2 * 13
    assert result.cells == 0
    assert result.worst_row_distance <= 20.0


def test_tracks_fall_on_the_pins(generated, tmp_path):
    odb, output = floorplan(tmp_path, generated, f"source {generated}/tapcell.tcl")
    x0, y0 = (int(value) for value in re.search(r"^origin (\d+) (\d+)$", output, re.MULTILINE).groups())
    grids = {match[0]: [int(value) for value in match[1:]] for match in
             re.findall(r"^grid (\w+) x (\d+) (\d+) y (\d+) (\d+)$", output, re.MULTILINE)}
    assert (grids["Metal2"][0] - x0 - 240) % 480 == 0 and grids["Metal2"][1] - grids["Metal2"][0] == 480
    assert (grids["Metal1"][2] - y0) % 420 == 0 and grids["Metal1"][3] - grids["Metal1"][2] == 420


def test_stock_tap_distance_misses_the_latch_up_rule(generated, tmp_path):
    # the pitch given straight to tapcell, without row-end TAPs (V2)
    odb, output = floorplan(tmp_path, generated, "tapcell -distance 38 -tapcell_master TAP")
    failures = tap_result(odb, generated).failures
    assert any("no TAP at its left end" in failure for failure in failures)
    assert any("has points" in failure and "from the nearest TAP tie" in failure for failure in failures)


@pytest.mark.parametrize("left_out, message", [("FILL1", "no FILL1"), ("TAP", "no TAP")])
def test_library_without_fill_or_tap_fails(left_out, message):
    cells = [cell for cell in ("TAP", "FILL1", "FILL2", "SSK_INV_X1") if cell != left_out]
    with pytest.raises(platform.PlatformError, match=message):
        platform.config_text(cells)
