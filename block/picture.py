#!/usr/bin/env python3
"""Draw the top cell of a routed block as a PNG in the kit's layer colours."""

import argparse
import os
import struct
import sys
import time
import zlib
from pathlib import Path

import klayout.lay as lay

WIDTH = 800
MARGIN = 0.02
BACKGROUND = 0xFFFFFFFF
LAYER_PROPERTIES = ("libs.tech", "klayout", "tech", "sg13g2.lyp")
GDS_HEADER = b"\x00\x06\x00\x02"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# grid and scale bar are left out so that an empty drawing stays all background.
# labels are hidden because every cell instance repeats its own and they cover the block.
VIEW_CONFIG = {
    "background-color": "#ffffff",
    "grid-visible": "false",
    "grid-show-ruler": "false",
    "text-visible": "false",
}


class PictureError(RuntimeError):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the layer properties file cannot be found")
    path = Path(root, "ihp-sg13g2", *LAYER_PROPERTIES)
    if not path.is_file():
        raise PictureError(f"no layer properties file at {path}")
    return path


def check_gds(gds):
    if not gds.is_file():
        raise PictureError(f"no GDS file at {gds}")
    with gds.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise PictureError(f"{gds} is not a GDS file (no HEADER record at the start)")


def top_cell(layout, gds):
    tops = layout.top_cells()
    if not tops:
        raise PictureError(f"{gds} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise PictureError(f"{gds} has {len(tops)} top cells ({names}), exactly one is needed")
    if tops[0].bbox().empty():
        raise PictureError(f"top cell {tops[0].name} of {gds} is empty")
    return tops[0]


def show_every_layer(view):
    node = view.begin_layers()
    while not node.at_end():
        node.current().visible = True
        node.next()


def render(gds, properties, width=WIDTH):
    # view
    view = lay.LayoutView()
    for key, value in VIEW_CONFIG.items():
        view.set_config(key, value)

    # layout and top cell
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds} cannot be read: {error}") from None
    cellview = view.cellview(index)
    cell = top_cell(cellview.layout(), gds)
    cellview.cell = cell

    # layers missing from the kit file are added in default colours so that nothing is hidden
    try:
        view.load_layer_props(str(properties), True)
    except RuntimeError as error:
        raise PictureError(f"{properties} cannot be read: {error}") from None
    show_every_layer(view)
    view.max_hier()

    # drawing
    box = cell.dbbox()
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))
    pixels = view.get_pixels_with_options(width, height, 1, 1, 1.0, box)

    blank = lay.PixelBuffer(width, height)
    blank.fill(BACKGROUND)
    if pixels == blank:
        raise PictureError(f"nothing was drawn for {cell.name}")
    return pixels.to_png_data(), cell.name


def png_chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))


def with_text(png, keyword, text):
    if png[:8] != PNG_SIGNATURE or png[12:16] != b"IHDR":
        raise PictureError("KLayout returned data that is not a PNG")
    (length,) = struct.unpack(">I", png[8:12])
    end = 8 + 12 + length
    body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1", errors="replace")
    return png[:end] + png_chunk(b"tEXt", body) + png[end:]


def write(path, data):
    staged = path.with_name(path.name + ".part")
    try:
        staged.write_bytes(data)
        os.replace(staged, path)
    except OSError as error:
        staged.unlink(missing_ok=True)
        raise PictureError(f"cannot write {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 block/picture.py")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        check_gds(args.gds)
        png, name = render(args.gds, layer_properties())
        png = with_text(png, "Software", f"written by block/picture.py from {args.gds.name}; do not edit")
        write(args.png, png)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {name}, {len(png)} bytes in {time.monotonic() - start:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
