"""Pin access: the track crossings of each pin where the kit's Via1 lands with its Metal1 pad clean."""

import itertools
from dataclasses import dataclass

import klayout.db as db

from .template import KIT, nm, via_pad

ORIENTATIONS = ("horizontal", "vertical")
RAIL_USES = ("power", "ground")
PATTERN_LIMIT = 20000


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


def stub(x, y):
    """The Metal2 of a via in the proof: vertical, M2.a wide and of the least Metal2 area."""
    wide = nm(KIT["M2.a"])
    tall = max(-(-nm(KIT["M2.d"]) * 1000 // wide) // 10 * 10, nm(KIT["V1.a"]) + 2 * nm(KIT["M2.c1"]))
    return db.Box(x - wide // 2, y - tall // 2, x + wide // 2, y + tall // 2)


def cut(x, y):
    half = nm(KIT["V1.a"]) // 2
    return db.Box(x - half, y - half, x + half, y + half)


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
    return max(nm(KIT["M1.b"]) - end, 0)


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


def _apart(first, second, space):
    """True when two boxes keep space between them, measured as the kit's deck does (Euclidean)."""
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return dx * dx + dy * dy >= space * space and (dx > 0 or dy > 0)


def pattern(drawn, found, limit=PATTERN_LIMIT):
    """One (site, orientation) per pin whose vias stand together, or None.

    The pads must keep M1.b with all Metal1 and with each other, the cuts V1.b and the
    Metal2 stubs M2.b. The search stops after limit combinations."""
    pins = list(found)
    choices = [[(site, orientation) for site in found[pin] for orientation in site.pads] for pin in pins]
    if not pins or any(not options for options in choices):
        return None
    metal = db.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(8, 0))).merged()
    m1, v1, m2 = nm(KIT["M1.b"]), nm(KIT["V1.b"]), nm(KIT["M2.b"])
    for tried, chosen in enumerate(itertools.product(*choices)):
        if tried >= limit:
            raise AccessError(f"no Via1 pattern found in the first {limit} combinations")
        boxes = [(pad(site.x, site.y, orientation), cut(site.x, site.y), stub(site.x, site.y)) for site, orientation in chosen]
        pairs = itertools.combinations(boxes, 2)
        if not all(_apart(a[0], b[0], m1) and _apart(a[1], b[1], v1) and _apart(a[2], b[2], m2) for a, b in pairs):
            continue
        pads = db.Region([box[0] for box in boxes])
        if (metal + pads).merged().space_check(m1).is_empty():
            return dict(zip(pins, chosen))
    return None


def require(found, circuit, drawn=None):
    """Refuse a cell with a pin that the router cannot reach, or whose pins cannot all be reached at once."""
    bare = [pin for pin, listed in found.items() if not listed]
    if bare:
        raise AccessError(f"{circuit.name}: no legal Via1 site on {', '.join(bare)}")
    if drawn is not None and found and pattern(drawn, found) is None:
        raise AccessError(f"{circuit.name}: no set of Via1 sites, one on each pin, keeps the pads, cuts and Metal2 apart")
    return found


def cell_sites(module, template):
    """Draw a cell module and return its checked sites."""
    from . import draw

    drawn = draw.draw(module.CIRCUIT, module.STICK, template)
    return require(sites(drawn, module.CIRCUIT, template), module.CIRCUIT, drawn)


def summary(found):
    return ", ".join(f"{pin} {len(listed)}" for pin, listed in found.items())
