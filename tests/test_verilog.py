import re
import shutil
import subprocess

import pytest

from ssvbb import characterise, liberty, verilog
from ssvbb.verilog import VerilogError

ROOT = liberty.ROOT
SETTINGS = characterise.load_settings()
TYPICAL = ROOT / "lib" / f"{liberty.library_name(SETTINGS, verilog.typical_corner())}.lib"
MODEL = ROOT / "verilog" / "SSK_INV_X1.v"
PATH = re.compile(r"^\s*if \((.+)\) \((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+)\);$")

# specify condition of each path of SSK_INV_X1, and the when of the timing group it is read from
ENTRIES = {
    "~S & SB": "!S & SB",
    "S & ~SB": "S & !SB",
}

BENCH = """`timescale 1ns / 1ps
module bench;
  reg A, S, SB;
  wire Y;
  integer mode, a;

  SSK_INV_X1 inverter (.A(A), .S(S), .SB(SB), .Y(Y));

  initial begin
    for (mode = 0; mode < 4; mode = mode + 1)
      for (a = 0; a < 2; a = a + 1) begin
        S = mode[1];
        SB = mode[0];
        A = a;
        #5 $display("state S=%b SB=%b A=%b Y=%b", S, SB, A, Y);
      end
    $finish;
  end
endmodule
"""


def timing_of(library, output, when):
    pin = library.one("cell", "SSK_INV_X1").one("pin", output)
    found = [group for group in pin.all("timing") if group.attribute("when").strip('"') == when]
    assert len(found) == 1, when
    return found[0]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH, so the Verilog model cannot be simulated")
    return path


# specify delays

def test_specify_lines_are_table_entries():
    library = liberty.read(TYPICAL)
    i, j = SETTINGS["verilog"]["point"]
    lines = [line for line in MODEL.read_text().splitlines() if "=>" in line]

    assert sorted(PATH.match(line).group(1) for line in lines) == sorted(ENTRIES)
    for line in lines:
        when, related, output, rise, fall = PATH.match(line).groups()
        timing = timing_of(library, output, ENTRIES[when])
        assert timing.attribute("related_pin").strip('"') == related
        assert rise == f"{liberty.lookup_table(timing.one('cell_rise'))[2][i][j]:.4f}", line
        assert fall == f"{liberty.lookup_table(timing.one('cell_fall'))[2][i][j]:.4f}", line


@pytest.mark.parametrize("point", [(7, 1), (1, 7), (-1, 0)])
def test_point_outside_table_fails(point):
    timing = timing_of(liberty.read(TYPICAL), "Y", "!S & SB")

    with pytest.raises(VerilogError, match="outside"):
        verilog.specify_delay(timing, "rise", point)


# committed views

def test_committed_models_match_liberty(tmp_path):
    written = verilog.write_all(TYPICAL, tmp_path, SETTINGS)
    committed = sorted(path.name for path in (ROOT / "verilog").glob("*.v"))

    assert sorted(path.name for path in written) == committed
    for path in written:
        assert path.read_text() == (ROOT / "verilog" / path.name).read_text(), path.name


# simulation

def test_icarus_inverter_modes(tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    program = tmp_path / "bench.vvp"
    compiled = subprocess.run([tool("iverilog"), "-gspecify", "-o", str(program), str(MODEL), str(bench)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr

    found = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"state S=(\w) SB=(\w) A=(\w) Y=(\w)", line)
        if match:
            s, sb, a, y = match.groups()
            found[(s, sb, a)] = y

    assert len(found) == 8, run.stdout
    for (s, sb, a), y in found.items():
        if s != sb:
            assert y == ("1" if a == "0" else "0"), (s, sb, a, y)
        else:
            assert y == "x", (s, sb, a, y)
