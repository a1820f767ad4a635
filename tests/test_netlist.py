import copy
import json

import pytest

from cells import fill1, fill2, ssk_inv_x1, tap, vbb_inv_x1
from ssvbb import hdl21_export, netlist
from ssvbb.circuit import spice
from ssvbb.netlist import NetlistError, compare, devices_of, from_hdl21, write

VENV_PYTHON = netlist.ROOT / "build" / "venv-hdl21" / "bin" / "python"

INVERTER_DEVICES = [
    "XMP1 XP A VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1",
    "XMPS XP S VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1",
    "XMP2 Y A XP VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1",
    "XMN2 Y A XN VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1",
    "XMNS XN SB VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1",
    "XMN1 XN A VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1",
]


@pytest.fixture
def venv_python():
    if not VENV_PYTHON.exists():
        pytest.fail(f"{VENV_PYTHON} is missing, so the hdl21 route cannot run (make venv)")
    return VENV_PYTHON


@pytest.fixture
def inverter():
    return devices_of(ssk_inv_x1.CIRCUIT)


def changed(structure, name, **values):
    result = copy.deepcopy(structure)
    for device in result["devices"]:
        if device["name"] == name:
            device.update(values)
    return result


def fake_python(tmp_path, output):
    script = tmp_path / "python"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}\nEOF\n")
    script.chmod(0o755)
    return script


# plain writer

def test_plain_text(tmp_path):
    path = write("cells.ssk_inv_x1", tmp_path)
    lines = path.read_text().splitlines()

    assert path.name == "SSK_INV_X1.spice"
    assert lines[0].startswith("*") and "ssvbb.netlist" in lines[0]
    assert lines[1] == ".subckt SSK_INV_X1 A S SB Y VDD VSS"
    assert [line for line in lines if line.startswith("X")] == INVERTER_DEVICES
    assert lines[-1] == ".ends SSK_INV_X1"


def test_plain_text_reads_back(inverter):
    text = spice(ssk_inv_x1.CIRCUIT, "ssvbb.netlist")
    read = dict(hdl21_export.parse(text, "SSK_INV_X1"), cell="SSK_INV_X1")

    assert compare(read, inverter) == []


def test_kit_style_lengths():
    text = ".subckt INV A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1\n.ends\n"
    device = hdl21_export.parse(text, "INV")["devices"][0]

    assert (device["name"], device["w"], device["l"]) == ("N0", 0.74, 0.13)


# hdl21 route

@pytest.mark.parametrize("cell", [fill1, fill2, ssk_inv_x1, tap, vbb_inv_x1],
                         ids=["FILL1", "FILL2", "SSK_INV_X1", "TAP", "VBB_INV_X1"])
def test_hdl21_matches_circuit(cell, venv_python, tmp_path):
    exported = from_hdl21(cell.__name__, venv_python)

    assert compare(exported, devices_of(cell.CIRCUIT), ("hdl21", "CIRCUIT")) == []
    assert ".SUBCKT" in exported["spice"].upper()

    checked = write(cell.__name__, tmp_path / "hdl21", python=venv_python)
    plain = write(cell.__name__, tmp_path / "plain")
    assert checked.read_bytes() == plain.read_bytes()


def test_hdl21_mismatch_stops_write(venv_python, tmp_path, monkeypatch):
    wider = changed(devices_of(ssk_inv_x1.CIRCUIT), "MP1", w=0.565)
    monkeypatch.setattr(netlist, "devices_of", lambda circuit: wider)

    with pytest.raises(NetlistError, match="MP1 w"):
        write("cells.ssk_inv_x1", tmp_path, python=venv_python)
    assert not (tmp_path / "SSK_INV_X1.spice").exists()


def test_missing_module(venv_python):
    with pytest.raises(NetlistError, match="cells.no_such_cell"):
        from_hdl21("cells.no_such_cell", venv_python)


def test_missing_interpreter(tmp_path):
    with pytest.raises(NetlistError, match="did not run"):
        from_hdl21("cells.ssk_inv_x1", tmp_path / "absent" / "python")


@pytest.mark.parametrize("output", [
    '{"cell": "SSK_INV_X1", "ports": ["A", "S"',
    "",
    json.dumps(["SSK_INV_X1"]),
    json.dumps({"cell": "SSK_INV_X1", "ports": ["A"], "devices": [{"name": "MP1"}]}),
], ids=["garbled", "empty", "not-object", "short-device"])
def test_bad_export_output(tmp_path, output):
    with pytest.raises(NetlistError):
        from_hdl21("cells.ssk_inv_x1", fake_python(tmp_path, output))


# compare

def test_compare_same(inverter):
    assert compare(inverter, copy.deepcopy(inverter)) == []


def test_compare_width(inverter):
    wider = changed(inverter, "MP1", w=0.565)

    for a, b in ((inverter, wider), (wider, inverter)):
        differences = compare(a, b)
        assert len(differences) == 1 and differences[0].startswith("MP1 w")


def test_compare_width_below_grid(inverter):
    assert compare(inverter, changed(inverter, "MP1", w=0.5604)) == []


def test_compare_net(inverter):
    differences = compare(inverter, changed(inverter, "MN2", s="VSS"))

    assert differences == ["MN2 s: XN in first, VSS in second"]


def test_compare_port_order(inverter):
    swapped = copy.deepcopy(inverter)
    swapped["ports"] = ["A", "S", "Y", "SB", "VDD", "VSS"]

    differences = compare(inverter, swapped)
    assert len(differences) == 1 and differences[0].startswith("ports")


def test_compare_missing_device(inverter):
    fewer = copy.deepcopy(inverter)
    fewer["devices"] = [device for device in fewer["devices"] if device["name"] != "MNS"]

    assert compare(inverter, fewer) == ["device MNS only in first"]
    assert compare(fewer, inverter) == ["device MNS only in second"]


# command line

def test_cell_modules():
    assert {"cells.fill1", "cells.fill2", "cells.ssk_inv_x1", "cells.tap"} <= set(netlist.cell_modules())
    assert not any(name.startswith("cells._") for name in netlist.cell_modules())


def test_cli_without_venv(tmp_path, capsys):
    status = netlist.main(["--out", str(tmp_path), "--venv", str(tmp_path / "missing-venv"),
                           "ssk_inv_x1", "tap"])

    assert status == 0
    assert "hdl21 venv missing: plain writer used" in capsys.readouterr().out
    assert sorted(path.name for path in tmp_path.glob("*.spice")) == ["SSK_INV_X1.spice", "TAP.spice"]


def test_cli_unknown_cell(tmp_path):
    assert netlist.main(["--out", str(tmp_path), "--venv", str(tmp_path / "missing-venv"), "nosuch"]) == 1
