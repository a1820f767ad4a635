"""LEF abstracts written from the drawn shapes."""

import klayout.db as db

from .template import nm

DIRECTIONS = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"), "inout": ("INOUT", "SIGNAL"),
              "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND")}
HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


class LefError(ValueError):
    pass


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def rectangles(region):
    """Manhattan region as boxes, sorted so that the file does not change from run to run."""
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise LefError(f"a non-rectangular piece at {box} cannot be written as a RECT")
        boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def _rect_lines(region, indent):
    return [f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in rectangles(region)]


def site_text(template, generator):
    site = template["row.site"]
    return "\n".join([
        f"# {site}, written by {generator}; do not edit",
        HEADER.rstrip("\n"),
        f"SITE {site}",
        "  CLASS CORE ;",
        f"  SYMMETRY {template['row.symmetry']} ;",
        f"  SIZE {um(nm(template['row.site_width']))} BY {um(nm(template.height))} ;",
        f"END {site}",
        "END LIBRARY",
        "",
    ])


def macro_text(drawn, circuit, template, generator, cell_class="CORE"):
    name = circuit.name
    if drawn.width <= 0 or drawn.height != nm(template.height):
        raise LefError(f"{name}: drawn size {drawn.width} by {drawn.height} nm does not fit the row")
    if drawn.width % nm(template["row.site_width"]):
        raise LefError(f"{name}: width {um(drawn.width)} is no whole number of sites")
    lines = [
        f"# {name}, written by {generator}; do not edit",
        HEADER.rstrip("\n"),
        f"MACRO {name}",
        f"  CLASS {cell_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(drawn.width)} BY {um(drawn.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template['row.site']} ;",
    ]
    covered = db.Region()
    for port in circuit.ports:
        if port not in drawn.pins:
            raise LefError(f"{name}: port {port} has no drawn pin")
        if port not in circuit.directions:
            raise LefError(f"{name}: port {port} has no direction")
        direction, use = DIRECTIONS[circuit.directions[port]]
        region = drawn.nets.get(port, db.Region()) if use != "SIGNAL" else drawn.pins[port]
        if region.is_empty():
            raise LefError(f"{name}: port {port} has no Metal1")
        covered += region
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;", *_rect_lines(region, "        "), "    END", f"  END {port}"]
    metal = db.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(8, 0)))
    rest = metal - covered
    if not rest.is_empty():
        lines += ["  OBS", "    LAYER Metal1 ;", *_rect_lines(rest, "      "), "  END"]
    lines += [f"END {name}", "END LIBRARY", ""]
    return "\n".join(lines)
