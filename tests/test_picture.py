import os
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "block" / "picture.py"
WHITE = 0xFFFFFFFF


def run(gds, png, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), str(png)],
                          capture_output=True, text=True, env=env, timeout=120)


def chunks(data):
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    found, position = [], 8
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        (crc,) = struct.unpack(">I", data[position + 8 + length:position + 12 + length])
        assert crc == zlib.crc32(kind + body), kind
        found.append((kind, body))
        position += 12 + length
    assert found[-1][0] == b"IEND"
    return found


def write_layout(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, boxes in cells.items():
        cell = layout.create_cell(name)
        for (layer, datatype), box in boxes:
            cell.shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(str(path))
    return path


@pytest.fixture
def small_gds(tmp_path):
    # 10 x 5 um drawing, 0.2 um margin each side, so 800 x 415 pixels
    return write_layout(tmp_path / "small.gds", {"SMALL": [
        ((1, 0), db.Box(0, 0, 10000, 5000)),
        ((8, 0), db.Box(1000, 1000, 4000, 4000)),
        ((8, 0), db.Box(6000, 500, 9000, 4500)),
    ]})


@pytest.fixture
def picture(small_gds, tmp_path):
    png = tmp_path / "small.png"
    result = run(small_gds, png)
    assert result.returncode == 0, result.stderr
    return png


# picture

def test_size_and_chunks(picture):
    found = chunks(picture.read_bytes())
    kinds = [kind for kind, _ in found]

    assert kinds[:2] == [b"IHDR", b"tEXt"]
    assert struct.unpack(">II", found[0][1][:8]) == (800, 415)
    assert picture.stat().st_size < 300_000


def test_generator_text(picture):
    keyword, text = chunks(picture.read_bytes())[1][1].split(b"\0")

    assert keyword == b"Software"
    assert text == b"written by block/picture.py from small.gds; do not edit"


def test_layers_drawn(picture):
    pixels = lay.PixelBuffer.read_png(str(picture))
    colours = {pixels.pixel(x, y) for x in range(0, pixels.width(), 4) for y in range(0, pixels.height(), 4)}

    assert pixels.pixel(0, 0) == WHITE
    assert len(colours - {WHITE}) >= 2


def test_same_bytes(small_gds, picture, tmp_path):
    again = tmp_path / "again.png"

    assert run(small_gds, again).returncode == 0
    assert again.read_bytes() == picture.read_bytes()


# failures

def assert_fails(result, png, words):
    assert result.returncode != 0
    assert words in result.stderr
    assert not png.exists()


def test_missing_gds(tmp_path):
    png = tmp_path / "out.png"
    assert_fails(run(tmp_path / "absent.gds", png), png, "no GDS file")


def test_not_gds(tmp_path):
    text = tmp_path / "notes.gds"
    text.write_text("not a stream file\n")
    png = tmp_path / "out.png"

    assert_fails(run(text, png), png, "not a GDS file")


def test_truncated_gds(small_gds, tmp_path):
    cut = tmp_path / "cut.gds"
    cut.write_bytes(small_gds.read_bytes()[:60])
    png = tmp_path / "out.png"

    assert_fails(run(cut, png), png, "cannot be read")


def test_no_top_cell(tmp_path):
    png = tmp_path / "out.png"
    assert_fails(run(write_layout(tmp_path / "none.gds", {}), png), png, "no top cell")


def test_two_top_cells(tmp_path):
    box = ((8, 0), db.Box(0, 0, 1000, 1000))
    gds = write_layout(tmp_path / "two.gds", {"LEFT": [box], "RIGHT": [box]})
    png = tmp_path / "out.png"

    assert_fails(run(gds, png), png, "2 top cells")


def test_empty_top_cell(tmp_path):
    png = tmp_path / "out.png"
    assert_fails(run(write_layout(tmp_path / "empty.gds", {"EMPTY": []}), png), png, "is empty")


def test_pdk_root_unset(small_gds, tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    png = tmp_path / "out.png"

    assert_fails(run(small_gds, png, env), png, "PDK_ROOT is not set")


def test_layer_properties_missing(small_gds, tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "kit"))
    png = tmp_path / "out.png"

    assert_fails(run(small_gds, png, env), png, "no layer properties file")
