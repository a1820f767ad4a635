import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "block"))

import chain  # noqa: E402

INSTANCE = re.compile(r"^  (\w+) lane(\d+)_stage(\d+) \(\.A\(([^)]+)\), \.S\(S\), \.SB\(SB\), \.Y\(([^)]+)\)\);$", re.MULTILINE)


def test_default_block_spreads_over_rows():
    text = chain.netlist(8, 26)
    cells = INSTANCE.findall(text)
    assert len(cells) == 208 >= 200
    assert text.count(".S(S)") == text.count(".SB(SB)") == 208


def test_lanes_alternate_and_chain():
    cells = INSTANCE.findall(chain.netlist(2, 3))
    assert [cell[0] for cell in cells] == ["SSK_INV_X1", "VBB_INV_X1", "SSK_INV_X1"] * 2
    lane = [cell for cell in cells if cell[1] == "1"]
    assert lane[0][3] == "lane_in[1]" and lane[-1][4] == "lane_out[1]"
    assert all(previous[4] == following[3] for previous, following in zip(lane, lane[1:]))


def test_single_stage_lane():
    cells = INSTANCE.findall(chain.netlist(1, 1))
    assert cells == [("SSK_INV_X1", "0", "0", "lane_in[0]", "lane_out[0]")]


@pytest.mark.parametrize("lanes, depth", [(0, 5), (5, 0), (-1, 3)])
def test_empty_block_fails(tmp_path, lanes, depth):
    result = subprocess.run([sys.executable, str(ROOT / "block" / "chain.py"), "--lanes", str(lanes), "--depth", str(depth),
                             str(tmp_path / "chain.v")], capture_output=True, text=True)
    assert result.returncode == 1 and "at least 1" in result.stderr
    assert not (tmp_path / "chain.v").exists()
