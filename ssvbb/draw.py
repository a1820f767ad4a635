"""Layout generator: a cell's stick and schematic, drawn on the row template with klayout.db."""

import contextlib
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass, field

import klayout.db as db

from . import channel, kit
from . import stick as sticks
from .template import KIT, nm, via_pad

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25), "pSD": (14, 0), "NWell": (31, 0), "NWell.pin": (31, 2), "prBoundary": (189, 4),
}
# shapes of the device PCells that the row's own bands and pins replace
PCELL_DROPPED = [(31, 0), (14, 0), (8, 2), (5, 2), (40, 0)]

CONT, CONT_ACTIV, CONT_POLY = 160, 70, 70
WIRE, SPACE = 160, 180
POLY, ENDCAP, POLY_SPACE, POLY_ACTIV = 130, 180, 180, 70
STRIP = 160
PSD_ENCLOSURE = 180
CONT_POLY_TO_ACTIV = 140
SIDE_ACTIV, SIDE_METAL = 105, 90
RAIL_STUB = 260
PSD_REACH = CONT // 2 + CONT_ACTIV + PSD_ENCLOSURE
PSD_SPACE, PSD_SPACE_ACTIV = 310, 180
TIE_WIDTH = 440
# pocket wells and the substrate ring around them
NWELL_P, NWELL_TIE, NWELL_RING = nm(KIT["NW.c"]), nm(KIT["NW.e"]), nm(KIT["NW.f"])
PSD_TIE, PSD_WIDTH, PSD_GATE, PSD_NWELL = nm(KIT["pSD.c1"]), nm(KIT["pSD.a"]), nm(KIT["pSD.i"]), nm(KIT["pSD.d1"])
ACTIV_SPACE, ACTIV_AREA, GATE_ACTIV = nm(KIT["Act.b"]), KIT["Act.d"] * 1e6, nm(KIT["Gat.d"])
METAL_AREA = KIT["M1.d"] * 1e6
# PCell geometry: Activ from 0 to 810 nm, gate from 340 to 470 nm, contacts centred 150 and 660 nm
PCELL_GATE, PCELL_LEFT, PCELL_RIGHT, PCELL_LENGTH = 405, 150, 660, 810
# channel grid: contact columns and gates alternate, and a layer change carries Metal1 with endcaps along the track
PITCH_HALF = 255
VIA_PIECE = CONT + 2 * 50


class DrawError(ValueError):
    pass


def kit_path():
    try:
        python = str(kit.path("libs.tech", "klayout", "python", what="SG13G2 PCell library", directory=True))
    except kit.KitError as error:
        raise DrawError(str(error)) from None
    return [python, os.path.join(python, "pycell4klayout-api", "source", "python")]


_LIBRARY = []


@contextlib.contextmanager
def private_tempdir():
    """Point tempfile and TMPDIR at a new folder of this process, removed on leaving."""
    saved_tempdir, saved_env = tempfile.tempdir, os.environ.get("TMPDIR")
    folder = tempfile.mkdtemp(prefix="ssvbb-pcell-")
    tempfile.tempdir = folder
    os.environ["TMPDIR"] = folder
    try:
        yield folder
    finally:
        tempfile.tempdir = saved_tempdir
        if saved_env is None:
            os.environ.pop("TMPDIR", None)
        else:
            os.environ["TMPDIR"] = saved_env
        shutil.rmtree(folder)


def pcell_library():
    if not _LIBRARY:
        for path in reversed(kit_path()):
            if path not in sys.path:
                sys.path.insert(0, path)

        # The kit's import writes preprocessed modules under fixed names into the temporary
        # directory and deletes them again. Processes sharing that directory delete each
        # other's files, so every import gets a directory of its own.
        with private_tempdir():
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        library = db.Library.library_by_name("SG13_dev")
        if library is None:
            raise DrawError("the SG13_dev PCell library did not register")
        _LIBRARY.append(library)
    return _LIBRARY[0]


@dataclass
class Column:
    """A diffusion contact column of one row."""

    row: str
    x: int
    net: str
    bottom: int
    top: int
    railed: bool = False


@dataclass
class Drawn:
    layout: db.Layout
    cell: db.Cell
    width: int
    height: int
    pins: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.metal = {}
        self.poly = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, left, bottom, right, top, net=None):
        box = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.layer(name)).insert(box)
        if name == "Metal1" and net is not None:
            self.metal.setdefault(net, db.Region()).insert(box)
        if name == "GatPoly" and net is not None:
            self.poly.setdefault(net, db.Region()).insert(box)
        return box

    def contact(self, x, y):
        half = CONT // 2
        self.box("Cont", x - half, y - half, x + half, y + half)


def _sites(width, site):
    return -(-width // site) * site


def _device_params(device):
    return {"w": f"{device.w:g}u", "l": f"{device.l:g}u", "ng": "1"}


def draw(circuit, stick, template, layout=None):
    """Draw the cell into layout (a new one by default) and return Drawn."""
    rows = sticks.rows(circuit, stick)
    pocket = _pocket_slots(circuit, stick, rows)
    layout = layout or db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(circuit.name)
    canvas = Canvas(layout, cell)
    pitch, height = nm(template["devices.column_pitch"]), nm(template.height)
    site = nm(template["row.site_width"])

    slots = max(len(rows["pmos"]), len(rows["nmos"]))
    content = (slots - 1) * pitch + PCELL_LENGTH if slots else 0
    left, right = _margins(rows, stick)
    if pocket:
        left, right = _pocket_margins(template, stick, pocket, left, right, pitch)
    width = max(_sites(content + left + right, site), stick.sites * site, site)
    x0 = (left + (width - content - left - right) // 2) // 5 * 5

    # the PCell moves its contacts out of line below one contact with Cnt.c, which the columns do not follow
    narrowest = KIT["Cnt.a"] + 2 * KIT["Cnt.c"]
    for device in circuit.devices:
        fold = template[f"devices.{device.kind}_fold_above"]
        if device.w > fold + 1e-9:
            raise DrawError(f"{circuit.name}: {device.name} is {device.w} um wide, above the {fold} um fold width; give it fingers")
        if device.w < narrowest - 1e-9:
            raise DrawError(f"{circuit.name}: {device.name} is {device.w} um wide, under the {narrowest:.2f} um "
                            "of one contact with Cnt.c")

    columns, gates = _place_devices(canvas, dict(rows, pocket=pocket), template, x0, pitch)
    _wells(canvas, template, width)
    _rails(canvas, template, width)
    _rail_columns(canvas, template, columns, stick)
    ring = None
    if pocket:
        ring = _pocket(canvas, template, stick, pocket, columns, width, x0, pitch)
        _row_well_pin(canvas, template, width)
    pins = {}
    if pocket:
        _track_gates(canvas, template, stick, gates, columns, width, pins)
        _diffusion_nets(canvas, template, circuit, stick, columns, pins)
        _pocket_gate_nets(canvas, template, stick, gates, columns, width, pins, ring)
    else:
        bridges = _track_bridges(circuit, stick, gates, columns)
        _track_gates(canvas, template, stick, gates, columns, width, pins, bridges)
        _channel(canvas, template, circuit, stick, columns, gates, width, x0, slots, bridges)
    for tie in stick.ties:
        if tie.well == "pocket":
            _pocket_tie(canvas, template, circuit, tie, columns, x0, pitch, ring)
        else:
            _tie(canvas, template, tie, width, x0, pitch, slots)
    _boundary(canvas, width, height)
    for port in circuit.ports:
        if pocket and port not in pins and port not in ("VDD", "VSS") and port in canvas.metal:
            _reach_track(canvas, template, port, width, circuit)
    _clear_sleep_tracks(canvas, template, circuit, width, pins)
    _check_metal(canvas, circuit)
    for net in stick.labels:
        _label(canvas, net, canvas.metal.get(net), circuit)
    for port in circuit.ports:
        shapes = pins.get(port) or canvas.metal.get(port)
        if shapes is None:
            raise DrawError(f"{circuit.name}: port {port} has no Metal1 to carry its pin")
        pins[port] = shapes
        canvas.cell.shapes(canvas.layer("Metal1.pin")).insert(shapes)
        _label(canvas, port, shapes, circuit)
    return Drawn(layout, cell, width, height, pins, canvas.metal)


def _margins(rows, stick):
    """Room from each cell side to the content, wider where rail diffusion stands at the end of a row."""
    # rail pSD patches keep half of pSD.b from the side, and rail Activ in the PWell keeps pSD.d from a TAP's pSD
    need = {"pmos": PSD_REACH - PCELL_LEFT + PSD_SPACE // 2, "nmos": CONT // 2 + CONT_ACTIV - PCELL_LEFT + PSD_SPACE_ACTIV}
    left = right = SIDE_ACTIV
    for row, slots in rows.items():
        rails = sticks.rail_nets(stick, row)
        if slots and slots[0].device is not None and slots[0].left in rails:
            left = max(left, need[row])
        if slots and slots[-1].device is not None and slots[-1].right in rails:
            right = max(right, need[row])
    return left, right


def _place_devices(canvas, rows, template, x0, pitch):
    library = pcell_library()
    columns, gates = [], []
    band = {"pmos": template["bands.pmos"], "nmos": template["bands.nmos"], "pocket": template["bands.pocket"]}
    for row, slots in rows.items():
        for index, slot in enumerate(slots):
            if slot.device is None:
                continue
            device = slot.device
            width = nm(device.w)
            bottom = nm(band[row][1]) - width if row == "pmos" else nm(band[row][0])
            if row == "pocket":
                bottom = nm(band[row][0]) + NWELL_P
                if bottom + width + NWELL_P > nm(band[row][1]):
                    raise DrawError(f"{device.name} is {device.w} um wide, more than the pocket band holds with NW.c")
            origin = x0 + index * pitch
            variant = canvas.layout.create_cell(device.kind, "SG13_dev", _device_params(device))
            if variant is None:
                raise DrawError(f"the SG13_dev {device.kind} PCell could not be made")
            instance = canvas.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(origin, bottom)))
            instance.flatten()
            columns.append(Column(row, origin + PCELL_LEFT, slot.left, bottom, bottom + width))
            columns.append(Column(row, origin + PCELL_RIGHT, slot.right, bottom, bottom + width))
            gate = origin + PCELL_GATE
            gates.append((row, device, gate, bottom, bottom + width))
            canvas.poly.setdefault(device.g, db.Region()).insert(db.Box(gate - POLY // 2, bottom - ENDCAP, gate + POLY // 2, bottom + width + ENDCAP))
    for layer in PCELL_DROPPED:
        canvas.cell.shapes(canvas.layout.layer(*layer)).clear()
    merged = {}
    for column in columns:
        key = (column.row, column.x)
        if key in merged and merged[key].net != column.net:
            raise DrawError(f"diffusion at {column.x} nm in the {column.row} row joins {merged[key].net} and {column.net}")
        # the PCells' contacts would overlap in the shared column, and the narrower gate would come within Gat.d
        # of the wider Activ
        if key in merged and (merged[key].bottom, merged[key].top) != (column.bottom, column.top):
            raise DrawError(f"diffusion of {column.net} at {column.x} nm in the {column.row} row joins devices of "
                            f"{(merged[key].top - merged[key].bottom) / 1000:g} and "
                            f"{(column.top - column.bottom) / 1000:g} um; put a break between them")
        if key in merged:
            merged[key].bottom = min(merged[key].bottom, column.bottom)
            merged[key].top = max(merged[key].top, column.top)
        else:
            merged[key] = column
    return list(merged.values()), gates


def _wells(canvas, template, width):
    canvas.box("NWell", 0, nm(template["bands.row_nwell_bottom"]), width, nm(template["wells.nwell_top"]))
    low, high = template["wells.psd"]
    canvas.box("pSD", 0, nm(low), width, nm(high))


def _rails(canvas, template, width):
    half = nm(template["rails.width"]) // 2
    height = nm(template.height)
    canvas.box("Metal1", 0, -half, width, half, "VSS")
    canvas.box("Metal1", 0, height - half, width, height + half, "VDD")


def _zone(template, row):
    low, high = template.contact_zone("top" if row == "pmos" else "bottom")
    return nm(low), nm(high)


def _zone_contact(canvas, template, row, x, net, activ=CONT + 2 * CONT_ACTIV, to_rail=True):
    """Contact in the zone beside the rail, with Metal1 up or down to the rail, or over the contact alone."""
    low, high = _zone(template, row)
    half_rail = nm(template["rails.width"]) // 2
    height = nm(template.height)
    canvas.box("Activ", x - activ // 2, low, x + activ // 2, high)
    if row == "pmos":
        y = low + CONT_ACTIV + CONT // 2
        top = height - half_rail if to_rail else y + CONT // 2
        canvas.contact(x, y)
        canvas.box("Metal1", x - CONT // 2 - 50, y - CONT // 2, x + CONT // 2 + 50, top, net)
    else:
        y = high - CONT_ACTIV - CONT // 2
        bottom = half_rail if to_rail else y - CONT // 2
        canvas.contact(x, y)
        canvas.box("Metal1", x - CONT // 2 - 50, bottom, x + CONT // 2 + 50, y + CONT // 2, net)
    return low, high


def _rail_columns(canvas, template, columns, stick):
    """Rail-side diffusion runs under the sleep track to a contact beside the rail.

    A virtual rail's columns run the same way to contacts that a Metal1 strap joins along the
    contact zone, clear of the rail and of the sleep track's Via1 pads."""
    strapped = {}
    for column in columns:
        if column.row not in sticks.RAILS or column.net not in sticks.rail_nets(stick, column.row):
            continue
        real = column.net == sticks.RAILS[column.row]
        low, high = _zone_contact(canvas, template, column.row, column.x, column.net, to_rail=real)
        if column.row == "pmos":
            canvas.box("Activ", column.x - STRIP // 2, column.top, column.x + STRIP // 2, high)
            canvas.box("pSD", column.x - PSD_REACH, nm(template["wells.psd"][1]) - 10, column.x + PSD_REACH, high + PSD_ENCLOSURE)
        else:
            canvas.box("Activ", column.x - STRIP // 2, low, column.x + STRIP // 2, column.bottom)
        _rail_stub(canvas, template, columns, column)
        column.railed = True
        if not real:
            strapped.setdefault((column.row, column.net), []).append(column.x)
    for (row, net), xs in sorted(strapped.items()):
        _strap(canvas, template, row, net, xs)


def _other_metal(canvas, net):
    others = db.Region()
    for name, region in canvas.metal.items():
        if name != net:
            others += region
    return others


def _strap(canvas, template, row, net, xs):
    half_rail = nm(template["rails.width"]) // 2
    clearance = nm(template["bands.metal_from_sleep_track"])
    half = CONT // 2 + 50
    if row == "pmos":
        bottom, top = nm(template.s_y) + clearance, nm(template.height) - half_rail - SPACE
    else:
        bottom, top = half_rail + SPACE, nm(template.sb_y) - clearance
    strap = db.Box(min(xs) - half, bottom, max(xs) + half, top)
    others = _other_metal(canvas, net)
    if not others.interacting(db.Region(strap.enlarged(SPACE - 1, SPACE - 1))).is_empty():
        raise DrawError(f"the {net} strap from {strap.left} to {strap.right} nm comes within M1.b of other Metal1; "
                        f"a rail column of the {row} row may stand between its columns")
    canvas.box("Metal1", strap.left, strap.bottom, strap.right, strap.top, net)


def _rail_stub(canvas, template, columns, column):
    """Metal1 over a rail column's contacts, large enough for M1.d on its own.

    The PCell's stub is too small once nothing else joins it, and the cut at the sleep track
    shortens it further. It grows away from the track as far as the row's diffusion reaches,
    where the channel wires keep their distance, and then widens."""
    bottom, top = _band_metal(template, column.bottom, column.top)
    # only the neighbouring devices count, so that one wide device does not lift every stub into the channel
    row = [c for c in columns if c.row == column.row and abs(c.x - column.x) <= PCELL_RIGHT - PCELL_LEFT]
    tall = -(-int(METAL_AREA) // (5 * RAIL_STUB)) * 5
    if column.row == "pmos":
        bottom = min(bottom, max(min(c.bottom for c in row), top - tall))
    else:
        top = max(top, min(max(c.top for c in row), bottom + tall))
    if top - bottom < WIRE:
        raise DrawError(f"the {column.net} column at {column.x} nm keeps {top - bottom} nm of Metal1 after the sleep-track cut, under M1.a")
    half = max(RAIL_STUB // 2, -(-int(METAL_AREA) // (10 * (top - bottom))) * 5)
    stub = db.Box(column.x - half, bottom, column.x + half, top)
    metal = db.Region(canvas.cell.shapes(canvas.layer("Metal1")))
    others = metal.not_interacting(db.Region(db.Box(column.x - 1, bottom, column.x + 1, top)))
    if not others.interacting(db.Region(stub.enlarged(SPACE - 1, SPACE - 1))).is_empty():
        raise DrawError(f"the {column.net} column at {column.x} nm needs a {2 * half} nm wide stub for M1.d, "
                        "which comes within M1.b of its neighbours")
    canvas.box("Metal1", stub.left, stub.bottom, stub.right, stub.top)


def _band_metal(template, bottom, top):
    """A column's span clipped to the band Metal1 that keeps clear of both sleep tracks."""
    clearance = nm(template["bands.metal_from_sleep_track"])
    return max(bottom, nm(template.sb_y) + clearance), min(top, nm(template.s_y) - clearance)


def _strip_sides(columns, row, x):
    near = [c.x for c in columns if c.row == row and c.railed and abs(c.x - x) < 400]
    return [c - x for c in near]


def _track_gates(canvas, template, stick, gates, columns, width, pins, bridges=None):
    end = nm(template["tracks.pin_end"])
    joined = bridges["channel"] if bridges else set()
    for net, side in stick.tracks.items():
        row = sticks.TRACK_SIDES[side]
        y = nm(template.s_y if side == "top" else template.sb_y)
        track = canvas.box("Metal1", end, y - WIRE // 2, width - end, y + WIRE // 2, net)
        pins[net] = db.Region(track)
        for gate_row, device, x, bottom, top in gates:
            if device.g != net or (gate_row, x) in joined:
                continue
            if gate_row != row:
                raise DrawError(f"{device.name} has its gate on {net}, whose track is on the other side")
            sides = _strip_sides(columns, row, x)
            if any(offset < 0 for offset in sides) and any(offset > 0 for offset in sides):
                raise DrawError(f"{device.name}: rail diffusion on both sides leaves no room for its {net} contact")
            shift = 0
            if sides:
                shift = 115 if sides[0] < 0 else -115
            edge = top + ENDCAP if row == "pmos" else bottom - ENDCAP
            canvas.box("GatPoly", x - POLY // 2, edge, x + POLY // 2, y, net)
            pad = CONT // 2 + CONT_POLY
            canvas.box("GatPoly", x + shift - pad, y - pad, x + shift + pad, y + pad, net)
            canvas.contact(x + shift, y)


def _diffusion_nets(canvas, template, circuit, stick, columns, pins):
    rails = {"pmos": "VDD", "nmos": "VSS"}
    nets = {}
    for column in columns:
        if column.net == rails.get(column.row):
            continue
        nets.setdefault(column.net, {"pmos": [], "nmos": [], "pocket": []})[column.row].append(column)
    p_edge = min((c.bottom for c in columns if c.row == "pmos"), default=0)
    n_edge = max((c.top for c in columns if c.row == "nmos"), default=0)
    level = {"pmos": 0, "nmos": 0}
    for net, sides in sorted(nets.items()):
        pocket = sides["pocket"]
        # a net with a pocket column runs through the pocket, so the rows need not line up
        both = sides["pmos"] and sides["nmos"] and not pocket
        aligned = sorted({c.x for c in sides["pmos"]} & {c.x for c in sides["nmos"]})
        channel = None
        for column in pocket:
            canvas.box("Metal1", column.x - WIRE // 2, column.bottom, column.x + WIRE // 2, column.top, net)
        for row in ("pmos", "nmos"):
            found = sides[row]
            if not found:
                continue
            for column in found:
                canvas.box("Metal1", column.x - WIRE // 2, column.bottom, column.x + WIRE // 2, column.top, net)
            needs_channel = len(found) > 1 or (both and not aligned) or (row == "nmos" and pocket)
            if not needs_channel:
                continue
            step = level[row] * (WIRE + SPACE)
            if row == "pmos":
                top = p_edge - SPACE - step
                bottom = top - WIRE
                for column in found:
                    canvas.box("Metal1", column.x - WIRE // 2, bottom, column.x + WIRE // 2, column.bottom, net)
            else:
                bottom = n_edge + SPACE + step
                top = bottom + WIRE
                channel = top
                for column in found:
                    canvas.box("Metal1", column.x - WIRE // 2, column.top, column.x + WIRE // 2, top, net)
            xs = [c.x for c in found] + ([aligned[0]] if both and aligned else [])
            if row == "nmos":
                xs += [c.x for c in pocket]
            canvas.box("Metal1", min(xs) - WIRE // 2, bottom, max(xs) + WIRE // 2, top, net)
            level[row] += 1
        for column in pocket:
            # the twin's column, which may be a rail column
            above = [c for c in columns if c.row == "pmos" and c.x == column.x and c.net == net]
            if not above:
                raise DrawError(f"{circuit.name}: {net} in the pocket has no PMOS column straight above it")
            canvas.box("Metal1", column.x - WIRE // 2, column.top, column.x + WIRE // 2, above[0].bottom, net)
            if channel is not None:
                canvas.box("Metal1", column.x - WIRE // 2, channel, column.x + WIRE // 2, column.bottom, net)
        if both:
            if not aligned:
                raise DrawError(f"{circuit.name}: {net} has no PMOS and NMOS column in line; reorder the stick")
            x = aligned[0]
            low = max(c.top for c in sides["nmos"] if c.x == x)
            high = min(c.bottom for c in sides["pmos"] if c.x == x)
            canvas.box("Metal1", x - WIRE // 2, low, x + WIRE // 2, high, net)


def _track_bridges(circuit, stick, gates, columns):
    """Gates of S or SB that the channel joins, where a sleep net also drives a gate in the other row,
    or an own-row gate stands between two rail strips that leave no room for its contact.

    An own-row gate straight below or above such a gate joins it in the channel only. One more
    own-row gate, the one nearest to them, runs to the track as usual and into the channel as well."""
    channel, bridge = set(), {}
    for net, side in stick.tracks.items():
        row = sticks.TRACK_SIDES[side]
        other = [(g[0], g[2]) for g in gates if g[1].g == net and g[0] != row]
        own = [(g[0], g[2]) for g in gates if g[1].g == net and g[0] == row]
        boxed = [key for key in own if _boxed(columns, row, key[1])]
        if not other and not boxed:
            continue
        xs = {x for _, x in other}
        partners = [key for key in own if key[1] in xs or key in boxed]
        rest = [key for key in own if key not in partners]
        if not rest:
            raise DrawError(f"{circuit.name}: {net} drives gates that reach no track but no gate of its own row "
                            "is free to reach its track")
        joined = xs | {x for _, x in boxed}
        centre = sum(joined) / len(joined)
        bridge[net] = min(rest, key=lambda key: (abs(key[1] - centre), key[1]))
        channel |= set(other) | set(partners)
    return {"channel": channel, "bridge": bridge}


def _boxed(columns, row, x):
    sides = _strip_sides(columns, row, x)
    return any(offset < 0 for offset in sides) and any(offset > 0 for offset in sides)


def _channel_terminals(circuit, stick, columns, gates, origin, bridges):
    """Terminal groups of every net that the channel must join, with the shape each terminal leaves its row from."""
    half = PITCH_HALF
    groups, shapes = {}, {}

    def column_of(x):
        offset = x - origin
        if offset % half:
            raise DrawError(f"{circuit.name}: a terminal at {x} nm is off the channel grid")
        return offset // half

    for column in columns:
        if column.net in sticks.rail_nets(stick, column.row):
            continue
        terminal = channel.Terminal(column.net, column_of(column.x), column.row, channel.METAL)
        groups.setdefault(column.net, []).append([terminal])
        shapes[terminal] = column
    for row, device, x, bottom, top in gates:
        net = device.g
        bridge = bridges["bridge"].get(net)
        if net in stick.tracks and (row, x) not in bridges["channel"] and bridge != (row, x):
            continue
        terminal = channel.Terminal(net, column_of(x), row, channel.POLY)
        shapes[terminal] = (row, x, bottom, top)
        if bridge == (row, x):
            groups.setdefault(net, []).insert(0, [terminal])
        else:
            groups.setdefault(net, []).append([terminal])
    for net in [net for net, found in groups.items() if len(found) == 1 and net not in circuit.ports]:
        del groups[net]
    shapes = {terminal: shape for terminal, shape in shapes.items() if terminal.net in groups}
    return groups, shapes


def _channel_grid(canvas, template, width, origin, count, shapes):
    """Nodes of the channel that clear the rows, the shapes of the terminals aside."""
    if nm(template["devices.column_pitch"]) != 2 * PITCH_HALF:
        raise DrawError("the channel grid assumes the PCell's 0.51 um column pitch")
    cell = canvas.cell
    metal = db.Region(cell.begin_shapes_rec(canvas.layer("Metal1"))).merged()
    poly = db.Region(cell.begin_shapes_rec(canvas.layer("GatPoly"))).merged()
    activ = db.Region(cell.begin_shapes_rec(canvas.layer("Activ"))).merged()
    own = {}
    for terminal, shape in shapes.items():
        if terminal.layer == channel.METAL:
            probe = db.Box(shape.x - 1, shape.bottom + 1, shape.x + 1, shape.top - 1)
            own[terminal] = metal - metal.interacting(db.Region(probe))
        else:
            _, x, bottom, top = shape
            own[terminal] = poly - poly.interacting(db.Region(db.Box(x - 1, bottom + 1, x + 1, top - 1)))
    pitch = nm(template["tracks.pitch"])
    low, high = template["tracks.sb"] + 1, template["tracks.s"] - 1
    usable, vias = set(), set()

    def clear(region, box, space):
        return region.interacting(db.Region(box.enlarged(space - 1, space - 1))).is_empty()

    for column in range(count):
        x = origin + column * PITCH_HALF
        for track in range(low, high + 1):
            y = track * pitch
            wire, line = _square(x, y, WIRE), _square(x, y, POLY)
            pad = db.Box(x - CONT // 2 - CONT_POLY, y - CONT // 2 - CONT_POLY, x + CONT // 2 + CONT_POLY, y + CONT // 2 + CONT_POLY)
            piece = db.Box(x - VIA_PIECE // 2, y - WIRE // 2, x + VIA_PIECE // 2, y + WIRE // 2)
            cut = db.Box(x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
            inside = piece.left >= SIDE_METAL and piece.right <= width - SIDE_METAL
            if inside and clear(metal, wire, SPACE):
                usable.add((channel.METAL, column, track))
            if inside and clear(poly, line, POLY_SPACE) and clear(activ, line, GATE_ACTIV):
                usable.add((channel.POLY, column, track))
            if (inside and pad.left >= POLY_SPACE // 2 and pad.right <= width - POLY_SPACE // 2
                    and clear(poly, pad, POLY_SPACE) and clear(activ, pad, GATE_ACTIV)
                    and clear(activ, cut, CONT_POLY_TO_ACTIV) and clear(metal, piece, SPACE)):
                vias.add((column, track))

    # a terminal may enter beside its own shape, where the grid is closed to every other net
    private = {}
    for terminal, others in own.items():
        x = origin + terminal.column * PITCH_HALF
        order = range(low, high + 1) if terminal.row == "nmos" else range(high, low - 1, -1)
        for track in order:
            state = (terminal.layer, terminal.column, track)
            if state in usable:
                break
            y = track * pitch
            if terminal.layer == channel.METAL:
                fits = clear(others, _square(x, y, WIRE), SPACE)
            else:
                line = _square(x, y, POLY)
                fits = clear(others, line, POLY_SPACE) and clear(activ, line, GATE_ACTIV)
            # the entry stays outside the row's band, so that a wire leaving it along the track meets no device
            shape = shapes[terminal]
            bottom, top = (shape.bottom, shape.top) if terminal.layer == channel.METAL else shape[2:]
            inside = (terminal.row == "nmos" and y - WIRE // 2 < top) or (terminal.row == "pmos" and y + WIRE // 2 > bottom)
            if fits and not inside:
                private[state] = terminal
                break

    # a pin bar round a Metal1 node holds the whole upright Via1 pad over a Metal2 crossing
    pin_nodes = set()
    for column in range(count):
        x = origin + column * PITCH_HALF
        for track in range(low, high + 1):
            bar = _pin_bar(template, width, x, track * pitch)
            if bar is not None and clear(metal, bar, SPACE):
                pin_nodes.add((column, track))
    return channel.Grid(count, high + 1, usable, vias, pin_nodes, private)


def _square(x, y, side):
    return db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def _pin_bar(template, width, x, y):
    """The Metal1 bar round the node at (x, y) that holds an upright Via1 pad over a Metal2 crossing, or None.

    The bar keeps within 0.25 um of the node, so that it stays M1.b from a wire two columns away, and
    is at least 0.32 um long for M1.d."""
    vertical, offset = nm(template["tracks.vertical_pitch"]), nm(template["tracks.vertical_offset"])
    short, long_side = (nm(side) for side in sorted(via_pad()))
    reach = 2 * PITCH_HALF - WIRE // 2 - SPACE
    least = -(-int(METAL_AREA) // (10 * long_side)) * 5
    for crossing in range(offset, width, vertical):
        half = max(least, abs(crossing - x) + short // 2, WIRE // 2)
        if half <= reach and x - half >= SIDE_METAL and x + half <= width - SIDE_METAL:
            return db.Box(x - half, y - long_side // 2, x + half, y + long_side // 2)
    return None


def _channel(canvas, template, circuit, stick, columns, gates, width, x0, slots, bridges):
    """Join every net of the rows through the channel in poly and Metal1."""
    # the node between two series devices lives in their shared diffusion and needs no contact, whose
    # lone Metal1 would fall under M1.d
    counts = {}
    for column in columns:
        counts[column.net] = counts.get(column.net, 0) + 1
    gated = {gate[1].g for gate in gates}
    inner = [c for c in columns if counts[c.net] == 1 and c.net not in circuit.ports and c.net not in gated
             and c.net not in stick.labels and c.net not in sticks.rail_nets(stick, c.row)]
    for column in inner:
        area = db.Region(db.Box(column.x - CONT, column.bottom - 1, column.x + CONT, column.top + 1))
        for name in ("Cont", "Metal1"):
            layer_shapes = canvas.cell.shapes(canvas.layer(name))
            for shape in list(layer_shapes.each()):
                if area.interacting(db.Region(shape.polygon)).count() and db.Region(shape.polygon).inside(area).count():
                    layer_shapes.erase(shape)
    columns = [c for c in columns if c not in inner]
    for column in columns:
        if column.net not in sticks.rail_nets(stick, column.row):
            canvas.box("Metal1", column.x - WIRE // 2, column.bottom, column.x + WIRE // 2, column.top, column.net)
    # the grid reaches past the devices into the cell's margins where a wire still keeps from the sides
    reach = PITCH_HALF + VIA_PIECE // 2 + SIDE_METAL
    left = max(0, (x0 + PCELL_LEFT - reach) // PITCH_HALF + 1)
    right = max(0, (width - (x0 + PCELL_LEFT + 2 * slots * PITCH_HALF) - reach) // PITCH_HALF + 1)
    origin = x0 + PCELL_LEFT - left * PITCH_HALF
    groups, shapes = _channel_terminals(circuit, stick, columns, gates, origin, bridges)
    if not groups:
        return
    grid = _channel_grid(canvas, template, width, origin, 2 * slots + 1 + left + right, shapes)
    pins = [port for port in circuit.ports if port in groups and port not in stick.tracks]
    try:
        found = channel.route(grid, groups, pins)
    except channel.ChannelError as error:
        raise DrawError(f"{circuit.name}: {error}") from None
    pitch = nm(template["tracks.pitch"])

    def at(column, track):
        return origin + column * PITCH_HALF, track * pitch

    # terminal branches from the row to the entry node
    for terminal, track in found.entries.items():
        x, y = at(terminal.column, track)
        shape = shapes[terminal]
        if terminal.layer == channel.METAL:
            low, high = (shape.top, y + WIRE // 2) if terminal.row == "nmos" else (y - WIRE // 2, shape.bottom)
            canvas.box("Metal1", x - WIRE // 2, low, x + WIRE // 2, high, terminal.net)
        else:
            _, _, bottom, top = shape
            low, high = (top, y + POLY // 2) if terminal.row == "nmos" else (y - POLY // 2, bottom)
            canvas.box("GatPoly", x - POLY // 2, low, x + POLY // 2, high, terminal.net)

    for net in found.order:
        nodes = set(found.nodes[net])
        risers = set()
        for terminal, track in found.entries.items():
            if terminal.net == net:
                span = range(track + 1) if terminal.row == "nmos" else range(track, grid.tracks)
                nodes |= {(terminal.layer, terminal.column, step) for step in span}
                risers |= {((terminal.layer, terminal.column, step), (terminal.layer, terminal.column, step + 1))
                           for step in span}
        edges = set(found.edges[net])
        # pieces of one net one column apart would leave a notch under the spacing rules, so they are joined
        for layer, column, track in nodes:
            if (layer, column + 1, track) in nodes:
                edges.add(((layer, column, track), (layer, column + 1, track)))
        # vertical pieces of one net in neighbouring columns are filled between, to leave no narrow hole
        for before, after in list(edges):
            if before[1] == after[1] and before[2] != after[2]:
                low, high = sorted((before[2], after[2]))
                pair = ((before[0], before[1] + 1, low), (before[0], before[1] + 1, high))
                if pair in edges or pair[::-1] in edges:
                    edges.add(((before[0], before[1], low), (before[0], before[1] + 1, high)))
        for before, after in edges:
            layer = before[0]
            (x1, y1), (x2, y2) = at(*before[1:]), at(*after[1:])
            half = WIRE // 2 if layer == channel.METAL else POLY // 2
            name = "Metal1" if layer == channel.METAL else "GatPoly"
            canvas.box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)
        for column, track in found.vias[net]:
            x, y = at(column, track)
            pad = CONT // 2 + CONT_POLY
            canvas.box("GatPoly", x - pad, y - pad, x + pad, y + pad, net)
            canvas.box("Metal1", x - VIA_PIECE // 2, y - WIRE // 2, x + VIA_PIECE // 2, y + WIRE // 2, net)
            canvas.contact(x, y)
        turns = edges | risers
        # one bar is enough, and bars of one net on neighbouring tracks would leave a notch
        if net in pins:
            column, track = found.pins[net]
            bar = _pin_bar(template, width, *at(column, track))
            # the bar covers the net's wires in both neighbouring columns, to leave no notch beside them
            left, right = at(column - 1, track)[0] - WIRE // 2, at(column + 1, track)[0] + WIRE // 2
            bar = db.Box(min(left, bar.left), bar.bottom, max(right, bar.right), bar.top)
            for box in [bar] + _bar_fills(bar, column, track, turns, at):
                canvas.box("Metal1", box.left, box.bottom, box.right, box.top, net)
        for box in _pad_fills(found.vias[net], turns, at):
            canvas.box("GatPoly", box.left, box.bottom, box.right, box.top, net)
        for column, track in found.vias[net]:
            if (column, track + 1) in found.vias[net]:
                x, y = at(column, track)
                pad = CONT // 2 + CONT_POLY
                canvas.box("GatPoly", x - pad, y, x + pad, y + pitch, net)


def _turns(turns, state, step):
    """Whether the net's wire leaves state for the next track up (step 1) or down (step -1)."""
    bend = (state, (state[0], state[1], state[2] + step))
    return bool({bend, bend[::-1]} & turns)


def _bar_fills(bar, column, track, turns, at):
    """Metal1 between a pin bar and a wire of its net that turns up or down two columns away.

    The bar is taller than a wire, so the turn would otherwise leave a notch beside its end."""
    boxes = []
    y = at(column, track)[1]
    for step, edge in ((-2, bar.left), (2, bar.right)):
        state = (channel.METAL, column + step, track)
        x = at(column + step, track)[0] - (step // 2) * (WIRE // 2)
        for turn, low, high in ((1, y + WIRE // 2, bar.top), (-1, bar.bottom, y - WIRE // 2)):
            if _turns(turns, state, turn):
                boxes.append(db.Box(min(x, edge), low, max(x, edge), high))
    return boxes


def _pad_fills(vias, turns, at):
    """Poly between a layer change's pad and its own poly turning up or down in the next column.

    Only the side of the turn is filled. The gap would be a notch there, and a fill on the other
    side would come within Gat.b of a pad on the neighbouring track."""
    pad = CONT // 2 + CONT_POLY
    boxes = []
    for column, track in vias:
        for step in (-1, 1):
            state = (channel.POLY, column + step, track)
            x, y = at(column, track)
            edge = at(column + step, track)[0] - step * (POLY // 2)
            for turn, low, high in ((1, y - POLY // 2, y + pad), (-1, y - pad, y + POLY // 2)):
                if _turns(turns, state, turn):
                    boxes.append(db.Box(min(x + step * pad, edge), low, max(x + step * pad, edge), high))
    return boxes


def _free_spots(template, width, low, high):
    pitch, vertical = nm(template["tracks.pitch"]), nm(template["tracks.vertical_pitch"])
    offset = nm(template["tracks.vertical_offset"])
    ys = [y for y in range(0, nm(template.height), pitch) if low <= y <= high]
    xs = list(range(offset, width, vertical))
    return xs, ys


def _pin_spot(template, width, occupied, xs, low, high, middle, poly=None):
    """The free track crossing nearest the gates' centre and the middle height.

    With poly given, the contact pad must also keep Gat.b from it, even where it is of its own net,
    whose gate drops would otherwise leave a notch beside the pad."""
    candidates = []
    track_xs, track_ys = _free_spots(template, width, low, high)
    centre = sum(xs) / len(xs)
    pad = CONT // 2 + CONT_POLY
    for x in track_xs:
        for y in track_ys:
            box = db.Box(x - WIRE // 2 - SPACE, y - 320 - SPACE, x + WIRE // 2 + SPACE, y + 320 + SPACE)
            if x - WIRE // 2 < SIDE_METAL or x + WIRE // 2 > width - SIDE_METAL:
                continue
            if poly is not None:
                square = db.Box(x - pad, y - pad, x + pad, y + pad).enlarged(POLY_SPACE - 1, POLY_SPACE - 1)
                if x + pad + POLY_SPACE // 2 > width or not poly.interacting(db.Region(square)).is_empty():
                    continue
            if occupied.interacting(db.Region(box)).is_empty():
                candidates.append((abs(x - centre) + abs(y - middle), x, y))
    if not candidates:
        return None
    _, x, y = min(candidates)
    return x, y


def _pin_piece(canvas, template, occupied, net, x, y):
    """Metal1 of a gate pin over its contact, reaching the next track crossing above or below where it is free.

    Two crossings give the router two Via1 sites. Where neither neighbour is free the piece covers
    the contact's crossing alone, 0.64 um tall for M1.d."""
    pitch, endcap = nm(template["tracks.pitch"]), CONT // 2 + nm(KIT["M1.c1"])
    low, high = _band_metal(template, 0, nm(template.height))
    for other in (y + pitch, y - pitch):
        piece = db.Box(x - WIRE // 2, min(y, other) - endcap, x + WIRE // 2, max(y, other) + endcap)
        inside = low <= piece.bottom and piece.top <= high
        if inside and occupied.interacting(db.Region(piece.enlarged(SPACE - 1, SPACE - 1))).is_empty():
            return canvas.box("Metal1", piece.left, piece.bottom, piece.right, piece.top, net)
    return canvas.box("Metal1", x - WIRE // 2, y - 320, x + WIRE // 2, y + 320, net)


def _reach_track(canvas, template, net, width, circuit):
    """A stub from a diffusion net's wire to the nearest track crossing, so that the router sees an on-grid pin."""
    own = canvas.metal[net].merged()
    others = _other_metal(canvas, net)
    xs, ys = _free_spots(template, width, 0, nm(template.height))
    best = None
    for piece in own.each():
        box = piece.bbox()
        for y in ys:
            if not box.bottom + WIRE // 2 <= y <= box.top - WIRE // 2:
                continue
            for x in xs:
                if x - WIRE // 2 < SIDE_METAL or x + WIRE // 2 > width - SIDE_METAL:
                    continue
                stub = db.Box(min(x, box.center().x) - WIRE // 2, y - WIRE // 2, max(x, box.center().x) + WIRE // 2, y + WIRE // 2)
                if not others.interacting(db.Region(stub.enlarged(SPACE - 1, SPACE - 1))).is_empty():
                    continue
                cost = (abs(x - box.center().x), abs(y - nm(template.height) // 2))
                if best is None or cost < best[0]:
                    best = (cost, stub, x, y)
    if best is None:
        raise DrawError(f"{circuit.name}: no free track crossing next to {net}")
    _, stub, x, y = best
    canvas.box("Metal1", stub.left, stub.bottom, stub.right, stub.top, net)

    # a second crossing on the same Metal2 track gives the router a second Via1 site
    pitch = nm(template["tracks.pitch"])
    low, high = _band_metal(template, 0, nm(template.height))
    for other in (y + pitch, y - pitch):
        # filled back to the wire, because a lone strip beside it would leave a notch under M1.b
        piece = db.Box(stub.left, min(y, other) - WIRE // 2, stub.right, max(y, other) + WIRE // 2)
        if not (low <= piece.bottom and piece.top <= high):
            continue
        clear = others.interacting(db.Region(piece.enlarged(SPACE - 1, SPACE - 1))).is_empty()
        if clear and (own + db.Region(stub) + db.Region(piece)).merged().space_check(SPACE).is_empty():
            canvas.box("Metal1", piece.left, piece.bottom, piece.right, piece.top, net)
            break


def _tie(canvas, template, tie, width, x0, pitch, slots):
    rails = {"nwell": "pmos", "substrate": "nmos"}
    if tie.well not in rails:
        raise DrawError(f"ties on the {tie.well} are not drawn by this generator yet")
    row = rails[tie.well]
    x = width // 2 if slots == 0 else x0 + tie.column * pitch + PCELL_LEFT
    x = x // 5 * 5
    # a lone contact's Activ is below Act.d, so the tie is drawn wider than its contact
    low, high = _zone_contact(canvas, template, row, x, tie.net, TIE_WIDTH)
    if tie.well == "substrate":
        canvas.box("pSD", 0, low - 30, width, high + 30)


def _pocket_slots(circuit, stick, rows):
    """Pocket devices, each under the row PMOS with the same diffusion nets, so that both drop straight down."""
    if not stick.pockets:
        return []
    slots = [sticks.Slot(None, "", "")] * len(rows["pmos"])
    for name in stick.pockets:
        device = circuit.device(name)
        twins = [index for index, slot in enumerate(rows["pmos"])
                 if slot.device is not None and {slot.left, slot.right} == {device.s, device.d}]
        if not twins:
            raise DrawError(f"{circuit.name}: pocket device {name} has no row PMOS on {device.s} and {device.d} to stand under")
        index = twins[0]
        if slots[index].device is not None:
            raise DrawError(f"{circuit.name}: two pocket devices stand under {rows['pmos'][index].device.name}")
        slots[index] = sticks.Slot(device, rows["pmos"][index].left, rows["pmos"][index].right)
    bodies = sorted({circuit.device(name).b for name in stick.pockets})
    if len(bodies) > 1:
        raise DrawError(f"{circuit.name}: the pocket devices have their bodies on {', '.join(bodies)}, and one pocket is one net")
    return slots


def _pocket_extent(stick, pocket, pitch):
    """Left and right edge of the pocket NWell, from the origin of the rows."""
    edges = []
    for index, slot in enumerate(pocket):
        if slot.device is not None:
            edges += [index * pitch - NWELL_P, index * pitch + PCELL_LENGTH + NWELL_P]
    for tie in stick.ties:
        if tie.well == "pocket":
            x = tie.column * pitch + PCELL_LEFT
            edges += [x - CONT // 2 - CONT_ACTIV - NWELL_TIE, x + CONT // 2 + CONT_ACTIV + NWELL_TIE]
    return min(edges), max(edges)


def _pocket_clearance(left, right, width, clearance):
    if left < clearance or right > width - clearance:
        raise DrawError(f"the pocket from {left} to {right} nm is nearer than {clearance} nm to a cell side")


def _pocket_margins(template, stick, pocket, left, right, pitch):
    # the pocket keeps its clearance from the left side, and the gate poly detour needs Gat.d and half of Gat.b on the right
    low, _ = _pocket_extent(stick, pocket, pitch)
    clearance = nm(template["wells.pocket_side_clearance"])
    return max(left, clearance - low), max(right, GATE_ACTIV + POLY + POLY_SPACE // 2)


def _pocket(canvas, template, stick, pocket, columns, width, x0, pitch):
    """NWell pocket, its implant and the substrate ring around it, tied to VSS through the contact zone."""
    low, high = _pocket_extent(stick, pocket, pitch)
    left, right = x0 + low, x0 + high
    _pocket_clearance(left, right, width, nm(template["wells.pocket_side_clearance"]))
    bottom, top = (nm(value) for value in template["bands.pocket"])
    canvas.box("NWell", left, bottom, right, top)

    # ring: a strip in the guard ring band and one up each side, open at the top for the gate poly
    ring_bottom, ring_top = (nm(value) for value in template["bands.guard_ring"])
    side = PSD_WIDTH - 2 * PSD_TIE
    outer_left, outer_right = left - NWELL_RING - side, right + NWELL_RING + side
    pieces = [db.Box(outer_left, ring_bottom, outer_right, ring_top),
              db.Box(outer_left, ring_bottom, outer_left + side, top),
              db.Box(outer_right - side, ring_bottom, outer_right, top)]

    # the left side runs down under the SB track to a contact beside the VSS rail
    x = outer_left + side // 2
    zone_low, zone_high = _zone_contact(canvas, template, "nmos", x, "VSS")
    pieces.append(db.Box(outer_left, zone_low, outer_left + side, ring_bottom))
    nmos_left = min((c.x - PCELL_LEFT for c in columns if c.row == "nmos"), default=width)
    if nmos_left - (outer_left + side + PSD_TIE) < PSD_SPACE_ACTIV:
        raise DrawError("the substrate ring's tie to VSS comes nearer than pSD.d to the NMOS diffusion")
    for piece in pieces:
        canvas.box("Activ", piece.left, piece.bottom, piece.right, piece.top)

    # pSD: the ring's strip grows upward to pSD.a, and the pocket PMOS implant joins it
    half = CONT // 2 + CONT_ACTIV
    canvas.box("pSD", x - half - PSD_TIE, zone_low - PSD_TIE, x + half + PSD_TIE, zone_high + PSD_TIE)
    canvas.box("pSD", outer_left - PSD_TIE, zone_low, outer_left + side + PSD_TIE, top + PSD_TIE)
    canvas.box("pSD", outer_right - side - PSD_TIE, ring_bottom - PSD_TIE, outer_right + PSD_TIE, top + PSD_TIE)
    canvas.box("pSD", outer_left - PSD_TIE, ring_bottom - PSD_TIE, outer_right + PSD_TIE, ring_bottom - PSD_TIE + PSD_WIDTH)
    device_top = max(c.top for c in columns if c.row == "pocket")
    for index, slot in enumerate(pocket):
        if slot.device is not None:
            device_left = x0 + index * pitch
            canvas.box("pSD", device_left - PSD_ENCLOSURE, ring_bottom - PSD_TIE,
                       device_left + PCELL_LENGTH + PSD_ENCLOSURE, device_top + PSD_GATE)
    return {"right": outer_right, "top": top, "nwell": (left, right)}


def _row_well_pin(canvas, template, width):
    """Label the row NWell with the PMOS rail, whose TAP ties it in the row.

    A pocket puts a second net under the PMOS bodies, so the well of the row is named here
    rather than left for LVS to infer from the bodies."""
    rail = sticks.RAILS["pmos"]
    box = canvas.box("NWell.pin", 0, nm(template["bands.row_nwell_bottom"]), width, nm(template["wells.nwell_top"]))
    canvas.cell.shapes(canvas.layer("NWell.pin")).insert(db.Text(rail, box.center().x, box.center().y))


def _pocket_tie(canvas, template, circuit, tie, columns, x0, pitch, ring):
    """N+ tie in the pocket, joined to its net's pocket column, or else to that net's PMOS column straight above."""
    pocket = [c for c in columns if c.row == "pocket"]
    x = x0 + tie.column * pitch + PCELL_LEFT
    half = CONT // 2 + CONT_ACTIV
    bottom, device_top = min(c.bottom for c in pocket), max(c.top for c in pocket)
    # a narrow pocket device would leave the tie under Act.d, so the tie grows upward
    top = max(device_top, bottom + -(-int(ACTIV_AREA) // (10 * half)) * 5)
    activ = db.Box(x - half, bottom, x + half, top)
    band = db.Box(ring["nwell"][0], nm(template["bands.pocket"][0]), ring["nwell"][1], nm(template["bands.pocket"][1]))
    devices = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("Activ"))) & db.Region(band)
    # the device implant stands pSD.c outside its Activ and must keep pSD.d1 from the tie
    reach = max(ACTIV_SPACE, PSD_ENCLOSURE + PSD_NWELL)
    if not devices.interacting(db.Region(activ.enlarged(reach - 1, reach - 1))).is_empty():
        raise DrawError(f"{circuit.name}: the pocket tie at column {tie.column} comes nearer than Act.b to the pocket device")
    canvas.box("Activ", activ.left, activ.bottom, activ.right, activ.top)
    y = (bottom + device_top) // 2 // 5 * 5
    canvas.contact(x, y)
    pad = canvas.box("Metal1", x - WIRE // 2, y - CONT // 2 - 50, x + WIRE // 2, y + CONT // 2 + 50, tie.net)
    same = [c for c in pocket if c.net == tie.net]
    above = [c for c in columns if c.row == "pmos" and c.x == x and c.net == tie.net]
    if same:
        column = min(same, key=lambda c: abs(c.x - x))
        canvas.box("Metal1", min(x, column.x) - WIRE // 2, pad.bottom, max(x, column.x) + WIRE // 2, pad.top, tie.net)
    elif above:
        canvas.box("Metal1", x - WIRE // 2, pad.bottom, x + WIRE // 2, above[0].bottom, tie.net)
    else:
        raise DrawError(f"{circuit.name}: the pocket tie on {tie.net} has no column of its net to join")


def _pocket_gate_nets(canvas, template, stick, gates, columns, width, pins, ring):
    """The one ordinary gate net of a pocket cell, run in poly round the right side of the ring."""
    by_net = {}
    for gate in gates:
        if gate[1].g not in stick.tracks:
            by_net.setdefault(gate[1].g, []).append(gate)
    if len(by_net) > 1:
        raise DrawError(f"a pocket cell routes one gate net round its ring, not {', '.join(sorted(by_net))}")
    if not by_net:
        return
    (net, found), = by_net.items()
    nmos = [g for g in found if g[0] == "nmos"]
    upper = [g for g in found if g[0] != "nmos"]
    nmos_right = max(c.x for c in columns if c.row == "nmos") + PCELL_LENGTH - PCELL_RIGHT
    x = (max(nmos_right, ring["right"]) + GATE_ACTIV + POLY // 2 + 4) // 5 * 5
    if x + POLY // 2 + POLY_SPACE // 2 > width:
        raise DrawError(f"no room for the {net} poly beside the ring")
    pad = CONT // 2 + CONT_POLY

    # upper horizontal on a track between the ring and the PMOS gate ends
    others = [g for g in gates if g[1].g != net and g[0] == "pmos"]
    lowest = min((g[3] for g in others), default=nm(template["bands.pmos"][0])) - ENDCAP - POLY_SPACE - pad
    highest = ring["top"] + GATE_ACTIV + pad
    _, ys = _free_spots(template, width, highest, lowest)
    if not ys:
        raise DrawError(f"no track for the {net} poly between the pocket and the PMOS row")
    y = min(ys, key=lambda value: (abs(value - (highest + lowest) // 2), value))

    if nmos:
        n_top = max(g[4] for g in nmos)
        start = min(g[2] for g in nmos)
        for gate in gates:
            if gate[0] == "nmos" and gate[1].g != net and start <= gate[2] <= x:
                raise DrawError(f"{gate[1].name} stands between the {net} gates and the poly beside the ring")
        canvas.box("GatPoly", start - POLY // 2, n_top + GATE_ACTIV, x + POLY // 2, n_top + GATE_ACTIV + POLY, net)
        canvas.box("GatPoly", x - POLY // 2, n_top + GATE_ACTIV, x + POLY // 2, y + POLY // 2, net)
    for row, device, gate_x, bottom, top in upper:
        if row == "pmos":
            canvas.box("GatPoly", gate_x - POLY // 2, y - POLY // 2, gate_x + POLY // 2, bottom - ENDCAP, net)
        else:
            canvas.box("GatPoly", gate_x - POLY // 2, top + ENDCAP, gate_x + POLY // 2, y + POLY // 2, net)
    start = min([g[2] for g in upper] + [x])

    # pin on a free track crossing of that horizontal
    occupied, poly = db.Region(), db.Region()
    for region in canvas.metal.values():
        occupied += region
    for region in canvas.poly.values():
        poly += region
    found = _pin_spot(template, width, occupied, [width // 2], y, y, y, poly)
    if found is None:
        raise DrawError(f"no free track crossing for the pin of {net}")
    spot = found[0]
    canvas.box("GatPoly", min(start, spot) - POLY // 2, y - POLY // 2, max(x, spot) + POLY // 2, y + POLY // 2, net)
    canvas.box("GatPoly", spot - pad, y - pad, spot + pad, y + pad, net)
    canvas.contact(spot, y)
    pins[net] = db.Region(_pin_piece(canvas, template, occupied, net, spot, y))


def _clear_sleep_tracks(canvas, template, circuit, width, pins):
    """Cut band Metal1 back from both sleep tracks, so that the kit's Via1 pad fits on a track."""
    clearance = nm(template["bands.metal_from_sleep_track"])
    windows = db.Region()
    for y, sign in ((nm(template.sb_y), 1), (nm(template.s_y), -1)):
        edge = y + sign * (WIRE // 2)
        windows.insert(db.Box(0, edge, width, y + sign * clearance))
    shapes = canvas.cell.shapes(canvas.layer("Metal1"))
    for shape in list(shapes.each()):
        if shape.is_text() or not windows.interacting(db.Region(shape.polygon)).count():
            continue
        kept = db.Region(shape.polygon) - windows
        shapes.erase(shape)
        shapes.insert(kept)
    for net, region in canvas.metal.items():
        pieces = region.merged().count()
        canvas.metal[net] = region - windows
        if canvas.metal[net].merged().count() != pieces:
            raise DrawError(f"{circuit.name}: clearing the sleep tracks cuts the Metal1 of {net}")
    for net, region in pins.items():
        pins[net] = region - windows

    # a contact whose endcap the cut took keeps M1.c1 on its sides instead
    endcap = nm(KIT["M1.c1"])
    metal = db.Region(shapes)
    near = windows.sized(endcap)
    for contact in db.Region(canvas.cell.begin_shapes_rec(canvas.layer("Cont"))).interacting(near).each():
        box = contact.bbox()
        if (db.Region(box.enlarged(0, endcap)) - metal).is_empty():
            continue
        sides = box.enlarged(endcap, 0)
        if not (db.Region(sides) & windows).is_empty():
            raise DrawError(f"{circuit.name}: the contact at {box} lies too near a sleep track for its Metal1 endcap")
        owner = [net for net, region in canvas.metal.items() if region.interacting(db.Region(box)).count()]
        canvas.box("Metal1", sides.left, sides.bottom, sides.right, sides.top, owner[0] if owner else None)


def _boundary(canvas, width, height):
    canvas.box("prBoundary", 0, 0, width, height)


def _check_metal(canvas, circuit):
    """Wires of different nets must keep their spacing, so that a stick the router cannot serve stops here."""
    for layer, shapes, space in (("Metal1", canvas.metal, SPACE), ("GatPoly", canvas.poly, POLY_SPACE)):
        nets = sorted(shapes)
        merged = {net: shapes[net].merged() for net in nets}
        for index, net in enumerate(nets):
            for other in nets[index + 1:]:
                if not merged[net].separation_check(merged[other], space).is_empty() or merged[net].interacting(merged[other]).count():
                    raise DrawError(f"{circuit.name}: {layer} of {net} and {other} come closer than {space} nm")


def _label(canvas, net, region, circuit):
    if region is None or region.is_empty():
        raise DrawError(f"{circuit.name}: {net} has no Metal1 to label")
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    box = max((piece.bbox() for piece in pieces.each()), key=lambda box: (box.area(), -box.bottom, -box.left))
    point = box.center()
    canvas.cell.shapes(canvas.layer("Metal1.label")).insert(db.Text(net, point.x, point.y))


def write_gds(drawn, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    drawn.cell.write(str(path), options)
