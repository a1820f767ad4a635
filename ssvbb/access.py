"""Pin access: the track crossings of each pin where the kit's Via1 lands with its Metal1 pad clean."""

from dataclasses import dataclass

import klayout.db as db

from .template import KIT, nm, via_pad

ORIENTATIONS = ("horizontal", "vertical")
RAIL_USES = ("power", "ground")


class AccessError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Site:
    pin: str
    x: int
    y: int
    pads: tuple


def pad(x, y, orientation):
    """Metal1 pad of the kit's Via1 at a crossing, long side along x for "horizontal"."""
    long, short = (nm(value) for value in via_pad())
    if orientation not in ORIENTATIONS:
        raise AccessError(f"no Via1 orientation {orientation!r}")
    across, up = (long, short) if orientation == "horizontal" else (short, long)
    return db.Box(x - across // 2, y - up // 2, x + across // 2, y + up // 2)


def crossings(template, width):
    """Metal1 and Metal2 track crossings inside a cell of this width, in nm."""
    pitch, vertical = nm(template["tracks.pitch"]), nm(template["tracks.vertical_pitch"])
    xs = range(nm(template["tracks.vertical_offset"]), width, vertical)
    ys = range(0, nm(template.height) + 1, pitch)
    return [(x, y) for y in ys for x in xs]


def _rails(template, width):
    half = nm(template["rails.width"]) // 2
    height = nm(template.height)
    return db.Region([db.Box(0, -half, width, half), db.Box(0, height - half, width, height + half)])


def _side_margin(metal, template, width):
    """Room that a pad keeps from each side, after checking the cell's own Metal1 against the same rule.

    An abutted cell may have Metal1 pin_end from the shared side, so a pad keeps M1.b less that."""
    end = nm(template["tracks.pin_end"])
    strips = db.Region([db.Box(0, -10 ** 6, end, 10 ** 6), db.Box(width - end, -10 ** 6, width, 10 ** 6)])
    inside = (metal - _rails(template, width)) & strips
    if not inside.is_empty():
        raise AccessError(f"Metal1 other than the rails comes within {end} nm of a side at {inside.bbox()}")
    return nm(KIT["M1.b"]) - end


def pin_crossings(drawn, circuit, template):
    """{pin: [(x, y)]} of the track crossings that lie on each pin other than the rails."""
    found = {}
    for port in circuit.ports:
        if circuit.directions.get(port) in RAIL_USES:
            continue
        if port not in drawn.pins:
            raise AccessError(f"{circuit.name}: port {port} has no drawn pin")
        pin = drawn.pins[port].merged()
        found[port] = [(x, y) for x, y in crossings(template, drawn.width)
                       if any(polygon.inside(db.Point(x, y)) for polygon in pin.each())]
    return found


def sites(drawn, circuit, template):
    """{pin: [Site]} for every port that is not a rail."""
    space = nm(KIT["M1.b"])
    metal = db.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(8, 0))).merged()
    if not metal.space_check(space).is_empty():
        raise AccessError(f"{circuit.name}: the cell's own Metal1 breaks M1.b")
    margin = _side_margin(metal, template, drawn.width)
    found = {}
    for port, points in pin_crossings(drawn, circuit, template).items():
        found[port] = []
        for x, y in points:
            fits = []
            # the pad's corners lie within M1.b of its centre, so a pad that reached another net
            # would already break the space check below
            for orientation in ORIENTATIONS:
                box = pad(x, y, orientation)
                if box.left < margin or box.right > drawn.width - margin:
                    continue
                if not (metal + db.Region(box)).merged().space_check(space).is_empty():
                    continue
                fits.append(orientation)
            if fits:
                found[port].append(Site(port, x, y, tuple(fits)))
    return found


def require(found, circuit):
    """Refuse a cell with a pin that the router cannot reach."""
    bare = [pin for pin, listed in found.items() if not listed]
    if bare:
        raise AccessError(f"{circuit.name}: no legal Via1 site on {', '.join(bare)}")
    return found


def cell_sites(module, template):
    """Draw a cell module and return its checked sites."""
    from . import draw

    drawn = draw.draw(module.CIRCUIT, module.STICK, template)
    return require(sites(drawn, module.CIRCUIT, template), module.CIRCUIT)


def summary(found):
    return ", ".join(f"{pin} {len(listed)}" for pin, listed in found.items())
