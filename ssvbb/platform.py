"""OpenROAD-flow-scripts platform for the library, written into build/ from the kit's platform and our views."""

import argparse
import importlib
import os
import shutil
import sys
from pathlib import Path

from . import template
from .netlist import cell_modules

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "ssvbb.platform"
KIT_PLATFORM = "ihp-sg13g2"

# files taken over from the kit's platform unchanged
KIT_FILES = ("lef/sg13g2_tech.lef", "sg13g2.lyt", "sg13g2.lyp", "sg13g2.map", "setRC.tcl", "fastroute.tcl",
             "rcx_patterns.rules")
CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}
LIBRARY = "ssvbb_sg13g2"
TAP = "TAP"
FILLS = ("FILL2", "FILL1")

# power grid: the kit's ring and upper straps, which the first block's 0.1 mm core holds
RING = {"layers": "TopMetal1 TopMetal2", "width": 5.0, "spacing": 2.0, "core_offset": 4.5}
STRAP = {"width": 2.2, "rows": 5}
CORE_MARGIN = 17.5


class PlatformError(RuntimeError):
    pass


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def cell_names():
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    return [importlib.import_module(name).CIRCUIT.name for name in cell_modules()]


def kit_platform():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise PlatformError("FLOW_HOME is not set; it must point at OpenROAD-flow-scripts/flow")
    folder = Path(home, "platforms", KIT_PLATFORM)
    if not folder.is_dir():
        raise PlatformError(f"no {KIT_PLATFORM} platform at {folder}")
    return folder


def tap_distance(rules):
    """tapcell's -distance, half the TAP pitch, because its checkerboard taps interior rows only every second distance."""
    return rules["taps.tap_pitch"] / 2


def make_tracks_text(rules):
    pitch, vertical, offset = rules["tracks.pitch"], rules["tracks.vertical_pitch"], rules["tracks.vertical_offset"]
    return "\n".join([
        f"# make_tracks.tcl, written by {GENERATOR} from {rules.path.name}; do not edit",
        "# offsets follow the first row's origin, so that the tracks fall where the cells put their pins",
        "set block [ord::get_db_block]",
        "set rows [$block getRows]",
        'if { [llength $rows] == 0 } { error "make_tracks.tcl: no rows to align the tracks to" }',
        "set origin [[lindex $rows 0] getOrigin]",
        "set dbu [$block getDbUnitsPerMicron]",
        "proc track_offset { origin shift pitch dbu } {",
        "  set pitch_dbu [expr { round($pitch * $dbu) }]",
        "  set value [expr { ($origin + round($shift * $dbu)) % $pitch_dbu }]",
        "  return [expr { double($value) / $dbu }]",
        "}",
        f"set metal1_y [track_offset [lindex $origin 1] 0 {um(pitch)} $dbu]",
        f"set metal2_x [track_offset [lindex $origin 0] {um(offset)} {um(vertical)} $dbu]",
        f"make_tracks Metal1 -x_offset $metal2_x -x_pitch {um(vertical)} -y_offset $metal1_y -y_pitch {um(pitch)}",
        f"make_tracks Metal2 -x_offset $metal2_x -x_pitch {um(vertical)} -y_offset $metal1_y -y_pitch {um(pitch)}",
        # upper layers keep the kit's pitches
        "make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48",
        "make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42",
        "make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48",
        "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28",
        "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0",
        "",
    ])


def pdn_text(rules):
    strap_pitch = STRAP["rows"] * rules.height
    return "\n".join([
        f"# pdn.tcl, written by {GENERATOR} from {rules.path.name}; do not edit",
        "add_global_connection -net {VDD} -pin_pattern {^VDD$} -power",
        "add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground",
        "global_connect",
        "set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}",
        "",
        "define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}",
        f"add_pdn_ring -grid {{grid}} -layers {{{RING['layers']}}} -widths {{{um(RING['width'])}}} "
        f"-spacings {{{um(RING['spacing'])}}} -core_offsets {{{um(RING['core_offset'])}}} -connect_to_pads",
        "",
        "# rails of the template's width, so that they lie exactly on the cells' own",
        f"add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{{um(rules['rails.width'])}}} -pitch {{{um(rules.height)}}} "
        "-offset {0} -followpins -extend_to_core_ring",
        f"add_pdn_stripe -grid {{grid}} -layer {{TopMetal1}} -width {{{um(STRAP['width'])}}} -pitch {{{um(strap_pitch)}}} "
        f"-offset {{{um(strap_pitch / 2)}}} -extend_to_core_ring",
        f"add_pdn_stripe -grid {{grid}} -layer {{TopMetal2}} -width {{{um(STRAP['width'])}}} -pitch {{{um(strap_pitch)}}} "
        f"-offset {{{um(strap_pitch / 2)}}} -extend_to_core_ring",
        "add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}",
        "add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}",
        "",
    ])


def tapcell_text(rules):
    return "\n".join([
        f"# tapcell.tcl, written by {GENERATOR} from {rules.path.name}; do not edit",
        f"# TAP pitch {um(rules['taps.tap_pitch'])} um, latch-up distance {um(rules['taps.latch_up_distance'])} um",
        "# tapcell puts its first tap one distance from the row start and, in alternate rows, one only every",
        "# second distance, so the distance is half the pitch and every row end gets a TAP of its own",
        f"tapcell -distance {um(tap_distance(rules))} -tapcell_master {TAP} -endcap_master {TAP}",
        "",
    ])


def merged_lef(site_lef, cell_lefs):
    """One LEF with the site and every macro, for SC_LEF."""
    pieces = []
    for path in [site_lef, *cell_lefs]:
        if not path.is_file():
            raise PlatformError(f"missing LEF {path}; run make build first")
        lines = path.read_text().splitlines()
        body = [line for line in lines if not line.startswith("#") and line.strip() not in
                ("VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "END LIBRARY")]
        if not any(line.startswith(("SITE ", "MACRO ")) for line in body):
            raise PlatformError(f"{path} holds no SITE or MACRO")
        pieces += body
    return "\n".join([f"# {LIBRARY}.lef, written by {GENERATOR}; do not edit", "VERSION 5.8 ;",
                      'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', *pieces, "END LIBRARY", ""])


def config_text(cells):
    missing = [fill for fill in FILLS if fill not in cells]
    if missing:
        raise PlatformError(f"the library has no {', '.join(missing)}, which the flow needs to fill every row gap")
    if TAP not in cells:
        raise PlatformError(f"the library has no {TAP}")
    fills = " ".join(FILLS)
    return "\n".join([
        f"# config.mk, written by {GENERATOR}; do not edit",
        f"export PROCESS = {KIT_PLATFORM}",
        "export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef",
        f"export SC_LEF = $(PLATFORM_DIR)/lef/{LIBRARY}.lef",
        f"export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/{LIBRARY}_{CORNERS['typ']}.lib",
        f"export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/{LIBRARY}_{CORNERS['slow']}.lib",
        "export LIB_FILES = $(TYP_LIB_FILES)",
        "export GDS_FILES = " + " ".join(f"$(PLATFORM_DIR)/gds/{cell}.gds" for cell in cells),
        f"export FILL_CELLS = {fills}",
        f"export DONT_USE_CELLS = {TAP} {fills}",
        "export PLACE_SITE = ssvbb_site",
        "export IO_PLACER_V = Metal2",
        "export IO_PLACER_H = Metal3",
        "export MIN_ROUTING_LAYER = Metal2",
        "export MAX_ROUTING_LAYER = Metal5",
        f"export CORE_MARGIN ?= {um(CORE_MARGIN)}",
        "export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl",
        "export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl",
        "export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl",
        "export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl",
        "export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt",
        "export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules",
        "export PLACE_DENSITY ?= 0.60",
        "export PWR_NETS_VOLTAGES = VDD 1.2",
        "export GND_NETS_VOLTAGES = VSS 0.0",
        "export IR_DROP_LAYER = Metal1",
        "",
    ])


def write(out, views, rules, kit):
    cells = cell_names()
    libs = {corner: Path(views, "lib", f"{LIBRARY}_{name}.lib") for corner, name in CORNERS.items()}
    for path in libs.values():
        if not path.is_file():
            raise PlatformError(f"missing Liberty {path}; run make characterise first")
    gds = {cell: Path(views, "gds", f"{cell}.gds") for cell in cells}
    for path in gds.values():
        if not path.is_file():
            raise PlatformError(f"missing GDS {path}; run make build first")
    lef = merged_lef(Path(views, "lef", f"{rules['row.site']}.lef"), [Path(views, "lef", f"{cell}.lef") for cell in cells])
    for name in KIT_FILES:
        if not (kit / name).is_file():
            raise PlatformError(f"the kit's platform lacks {name}")

    if out.exists():
        shutil.rmtree(out)
    for folder in ("lef", "lib", "gds"):
        (out / folder).mkdir(parents=True)
    for name in KIT_FILES:
        shutil.copyfile(kit / name, out / name)
    (out / "lef" / f"{LIBRARY}.lef").write_text(lef)
    for path in libs.values():
        shutil.copyfile(path, out / "lib" / path.name)
    for cell, path in gds.items():
        shutil.copyfile(path, out / "gds" / f"{cell}.gds")
    (out / "config.mk").write_text(config_text(cells))
    (out / "make_tracks.tcl").write_text(make_tracks_text(rules))
    (out / "pdn.tcl").write_text(pdn_text(rules))
    (out / "tapcell.tcl").write_text(tapcell_text(rules))
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ssvbb.platform")
    parser.add_argument("--out", default="build/platform/ssvbb")
    parser.add_argument("--views", default="build", help="folder with lef/, lib/ and gds/ of the library")
    parser.add_argument("--rules", default=str(template.DEFAULT))
    args = parser.parse_args(argv)
    try:
        rules = template.load(args.rules)
        cells = write(Path(args.out), args.views, rules, kit_platform())
    except (PlatformError, template.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}: {len(cells)} cells, TAP distance {um(tap_distance(rules))} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
