import json
import os
import subprocess
from pathlib import Path

import pytest

from cells import fill1, fill2, ssk_inv_x1, tap
from ssvbb import characterise, liberty
from ssvbb.characterise import CharacteriseError, Cell, Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125)


@pytest.fixture(scope="module")
def settings():
    return characterise.load_settings()


@pytest.fixture
def inverter():
    return characterise.cell_of("cells.ssk_inv_x1")


def settings_with(tmp_path, old, new):
    text = (ROOT / "rules" / "liberty.toml").read_text()
    assert old in text
    path = tmp_path / "liberty.toml"
    path.write_text(text.replace(old, new))
    return path


def fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return folder


def job(name="cell.corner.arc", expected=(("r1", "delay"),)):
    return characterise.Job(name, "* deck\n.end\n", list(expected))


# settings and corners

def test_settings_load(settings):
    assert len(settings["grid"]["slew"]) == 7
    assert len(settings["grid"]["load"]) == 7
    assert settings["library"]["modes"] == {"active": "!S & SB", "sleep": "S & !SB"}


def test_settings_missing_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no such file"):
        characterise.load_settings(tmp_path / "none.toml")


def test_settings_not_toml_fails():
    with pytest.raises(CharacteriseError, match="not TOML"):
        characterise.load_settings(CASES / "template_not_toml.toml")


def test_capacitance_slew_just_past_grid_fails(tmp_path):
    path = settings_with(tmp_path, "slew = 0.0966\n", "slew = 2.5075\n")
    with pytest.raises(CharacteriseError, match="outside the grid"):
        characterise.load_settings(path)


def test_capacitance_load_just_under_grid_fails(tmp_path):
    path = settings_with(tmp_path, "load = 0.0234\n", "load = 0.0009\n")
    with pytest.raises(CharacteriseError, match="outside the grid"):
        characterise.load_settings(path)


def test_grid_that_does_not_rise_fails(tmp_path):
    path = settings_with(tmp_path, "0.0186, 0.0966, 0.174", "0.0186, 0.174, 0.0966")
    with pytest.raises(CharacteriseError, match="does not rise"):
        characterise.load_settings(path)


def test_grid_point_past_table_fails(tmp_path):
    path = settings_with(tmp_path, "[verilog]\n# the specify delays of the typical Liberty are its table entries "
                         "at these grid indices (slew, load)\npoint = [1, 1]",
                         "[verilog]\npoint = [1, 7]")
    with pytest.raises(CharacteriseError, match="verilog.point"):
        characterise.load_settings(path)


def test_mode_that_leaves_a_sleep_pin_free_fails(tmp_path):
    path = settings_with(tmp_path, 'sleep = "S & !SB"', 'sleep = "S"')
    with pytest.raises(CharacteriseError, match="does not set every sleep pin"):
        characterise.load_settings(path)


def test_corners_from_the_limits():
    corners = characterise.load_corners()
    assert [corner.name for corner in corners] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert characterise.slow_corner(corners).process == "ss"


def test_corner_with_unknown_process_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "odd"\nprocess = "xx"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(CharacteriseError, match="process"):
        characterise.load_corners(path)


def test_no_slow_corner_fails():
    with pytest.raises(CharacteriseError, match="exactly one ss corner"):
        characterise.slow_corner([TYPICAL])


# grid

def test_point_on_the_grid_edges_is_inside(settings):
    grid = settings["grid"]
    assert characterise.inside(grid["slew"][0], grid["slew"], "slew") == grid["slew"][0]
    assert characterise.inside(grid["load"][-1], grid["load"], "load") == grid["load"][-1]


@pytest.mark.parametrize("axis, value", [("slew", 0.0185), ("slew", 2.5075), ("load", 0.0009), ("load", 0.3001)])
def test_point_just_outside_the_grid_fails(settings, axis, value):
    with pytest.raises(CharacteriseError, match="outside the grid"):
        characterise.inside(value, settings["grid"][axis], axis)


# arcs and states

def test_inverter_arcs(settings, inverter):
    arcs = characterise.arcs_of(inverter, settings)

    assert [(arc.output, arc.related, arc.mode, arc.when, arc.sense) for arc in arcs] == [
        ("Y", "A", "active", "!S & SB", "negative_unate"),
        ("Y", "A", "sleep", "S & !SB", "negative_unate")]
    assert characterise.output_edge(arcs[0], "rise") == "fall"


@pytest.mark.parametrize("module", ["cells.tap", "cells.fill1", "cells.fill2"])
def test_cell_without_inputs_has_no_jobs(settings, module):
    cell = characterise.cell_of(module)
    assert characterise.jobs_of(cell, TYPICAL, Path(f"{cell.name}.spice"), settings) == ([], [])


def test_side_states_of_an_and(settings):
    arcs = characterise.arcs_of(and2(), settings)

    assert [(arc.related, arc.side_states) for arc in arcs] == [("A", ({"B": 1},)), ("B", ({"A": 1},))]
    assert arcs[0].when == ""


def test_non_unate_arc_is_refused(settings):
    cell = Cell("XOR2", ("A", "B", "Y", "VDD", "VSS"),
                {"A": "input", "B": "input", "Y": "output", "VDD": "power", "VSS": "ground"}, {"Y": "A ^ B"})
    with pytest.raises(CharacteriseError, match="not unate"):
        characterise.arcs_of(cell, settings)


def test_output_without_function_fails(settings):
    cell = Cell("INV", ("A", "Y", "VDD", "VSS"), {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"})
    with pytest.raises(CharacteriseError, match="no function"):
        characterise.arcs_of(cell, settings)


def test_leakage_states_cover_every_sleep_pin_state(settings, inverter):
    states = characterise.leakage_states(inverter, settings)

    assert [(mode, state) for mode, state in states] == [
        ("active", {"A": 0, "S": 0, "SB": 1}), ("active", {"A": 1, "S": 0, "SB": 1}),
        ("sleep", {"A": 0, "S": 1, "SB": 0}), ("sleep", {"A": 1, "S": 1, "SB": 0}),
        (None, {"A": 0, "S": 0, "SB": 0}), (None, {"A": 1, "S": 0, "SB": 0}),
        (None, {"A": 0, "S": 1, "SB": 1}), (None, {"A": 1, "S": 1, "SB": 1})]


def and2():
    return Cell("AND2", ("A", "B", "Y", "VDD", "VSS"),
                {"A": "input", "B": "input", "Y": "output", "VDD": "power", "VSS": "ground"}, {"Y": "A & B"})


def test_capacitance_runs_in_sensitising_states(settings):
    assert characterise.sensitising_states(and2(), "A", settings) == [{"B": 1}]
    assert characterise.sensitising_states(characterise.cell_of("cells.ssk_inv_x1"), "A", settings) == [{}]


def test_input_outside_every_function_keeps_the_others_low(settings):
    cell = Cell("ODD", ("A", "B", "Y", "VDD", "VSS"),
                {"A": "input", "B": "input", "Y": "output", "VDD": "power", "VSS": "ground"}, {"Y": "!A"})
    assert characterise.sensitising_states(cell, "B", settings) == [{"A": 0}]


# worst picks

def table(value):
    return [[value] * 7 for _ in range(7)]


def test_slowest_takes_delay_and_slew_of_the_slower_state():
    fast, slow = table(1.0), table(2.0)
    slow[3][4] = 0.5
    fast_slew, slow_slew = table(10.0), table(20.0)

    for delays, slews in (([fast, slow], [fast_slew, slow_slew]), ([slow, fast], [slow_slew, fast_slew])):
        delay, slew = characterise.slowest(delays, slews)
        assert delay[0][0] == 2.0 and slew[0][0] == 20.0
        assert delay[3][4] == 1.0 and slew[3][4] == 10.0


def test_slowest_with_no_tables_fails():
    with pytest.raises(CharacteriseError):
        characterise.slowest([], [])


def test_largest_in_both_orders():
    assert characterise.largest([3.0, 7.0], "leakage") == 7.0
    assert characterise.largest([7.0, 3.0], "leakage") == 7.0


def test_largest_of_nothing_fails():
    with pytest.raises(CharacteriseError, match="no leakage"):
        characterise.largest([], "leakage")


LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


def transition_table(row):
    return [list(row) for _ in range(7)]


def test_transition_limit_interpolates():
    tables = [transition_table([0.1, 0.5, 1.0, 2.0, 3.0, 4.0, 5.0])]
    # 2.5 lies halfway between 2.0 at 0.0648 pF and 3.0 at 0.108 pF
    assert characterise.transition_limit(tables, LOADS, 2.5) == pytest.approx(0.0864)


def test_transition_limit_just_past_a_point():
    tables = [transition_table([0.1, 0.5, 1.0, 2.5001, 3.0, 4.0, 5.0])]
    assert characterise.transition_limit(tables, LOADS, 2.5) < 0.0648


def test_transition_limit_takes_the_least_in_both_orders():
    early = transition_table([0.1, 0.5, 3.0, 4.0, 5.0, 6.0, 7.0])
    late = transition_table([0.1, 0.5, 1.0, 2.0, 3.0, 4.0, 5.0])
    first = characterise.transition_limit([early, late], LOADS, 2.5)
    second = characterise.transition_limit([late, early], LOADS, 2.5)

    assert first == second < 0.039


def test_transition_never_reached_gives_the_last_load():
    tables = [transition_table([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7])]
    assert characterise.transition_limit(tables, LOADS, 2.5) == 0.3


def test_transition_past_limit_at_smallest_load_fails():
    with pytest.raises(CharacteriseError, match="smallest load"):
        characterise.transition_limit([transition_table([2.6] * 7)], LOADS, 2.5)


# measurements

def test_results_are_read():
    text = "noise\nresult r1 delay 2.5E-11\nresult r1 slew 3e-11\n"
    values = characterise.parse_results(text, [("r1", "delay"), ("r1", "slew")])
    assert values == {("r1", "delay"): 2.5e-11, ("r1", "slew"): 3e-11}


@pytest.mark.parametrize("line, message", [
    ("result r1 delay ", "not a number"),
    ("result r1 delay 2.5x-11", "not a number"),
    ("result r1 delay nan", "is nan"),
])
def test_garbled_measurement_fails(line, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.parse_results(line + "\n", [("r1", "delay")])


def test_missing_measurement_fails():
    with pytest.raises(CharacteriseError, match="missing, first slew of r1"):
        characterise.parse_results("result r1 delay 1e-11\n", [("r1", "delay"), ("r1", "slew")])


def test_measurement_given_twice_fails():
    with pytest.raises(CharacteriseError, match="twice"):
        characterise.parse_results("result r1 delay 1e-11\nresult r1 delay 2e-11\n", [("r1", "delay")])


def test_unexpected_measurement_fails():
    with pytest.raises(CharacteriseError, match="unexpected"):
        characterise.parse_results("result r1 delay 1e-11\nresult r2 delay 1e-11\n", [("r1", "delay")])


def test_output_just_short_of_its_rail_fails(settings):
    within = settings["bench"]["settled_within"] * TYPICAL.vdd
    characterise.settled(TYPICAL.vdd - within * 0.99, "rise", TYPICAL, settings, "run")
    with pytest.raises(CharacteriseError, match="not settled"):
        characterise.settled(TYPICAL.vdd - within * 1.01, "rise", TYPICAL, settings, "run")
    with pytest.raises(CharacteriseError, match="not settled"):
        characterise.settled(within * 1.01, "fall", TYPICAL, settings, "run")


def test_supply_energy_sense(settings):
    # ngspice gives a source's current into its positive node, so a supply that delivers charge reads negative
    values = {("r", "charge"): -1e-15, ("r", "start"): 0.0}
    assert characterise.supply_energy(values, "r", 0.1, 0.01, TYPICAL, settings) == pytest.approx(1.2e-3)


def test_supply_energy_less_leakage(settings):
    stop = characterise.window(0.1, 0.01, settings) * 1e-9
    values = {("r", "charge"): -1e-9 * stop, ("r", "start"): -1e-9}
    assert characterise.supply_energy(values, "r", 0.1, 0.01, TYPICAL, settings) == pytest.approx(0.0, abs=1e-12)


def test_leakage_sums_every_source(settings, inverter):
    values = {}
    for index in range(8):
        for port, current in (("VDD", -10e-12), ("VSS", 25e-12), ("A", -5e-12), ("S", -1e-12), ("SB", -2e-12)):
            values[(f"state{index}", port)] = current
    figures = characterise.leakage_figures(inverter, TYPICAL, settings, values)

    # state 1 is A & !S & SB: VDD 12 pW, A 6 pW, SB 2.4 pW; VSS at 0 V and S at 0 V give nothing
    assert figures[1]["when"] == "A & !S & SB"
    assert figures[1]["value"] == pytest.approx(20.4)
    assert figures[1]["inputs_pw"] == pytest.approx(8.4)
    assert figures[0]["value"] == pytest.approx(14.4)


def test_rising_output_is_charged_to_its_final_level(settings):
    # 1.2 V for 100 fF from a supply that gave 130 fC; the output ended 1 % short of its rail
    values = {("r", "charge"): -130e-15, ("r", "start"): 0.0, ("r", "final"): 1.188}
    rise = characterise.internal_energy(values, "r", 0.1, 0.1, TYPICAL, settings, "rise")
    fall = characterise.internal_energy(values, "r", 0.1, 0.1, TYPICAL, settings, "fall")

    assert rise == pytest.approx((130e-15 - 100e-15 * 1.188) * 1.2 * 1e12)
    assert fall == pytest.approx(130e-15 * 1.2 * 1e12)


def sleep_runs(settings, pin="SB"):
    runs = []
    for state in ("nA", "A"):
        for edge in ("rise", "fall"):
            for index in range(7):
                runs.append(characterise.Run(f"sleep_{pin}_{state}_{edge}_{index}", {}, {},
                                             settings["grid"]["slew"][index], 0.0234, [],
                                             {"sleep_pin": pin, "state": state, "edge": edge, "index": index}))
    return runs


def sleep_values(runs, energies):
    values = {}
    for run in runs:
        # energy in pJ is -charge x 1.2 V x 1e12 with no leakage
        values[(run.name, "charge")] = -energies[(run.info["state"], run.info["edge"])] / 1.2e12
        values[(run.name, "start")] = 0.0
    return values


@pytest.mark.parametrize("costly", ["nA", "A"])
def test_sleep_energy_takes_both_edges_of_the_costliest_cycle(settings, inverter, costly):
    cheap = "A" if costly == "nA" else "nA"
    # the cheap state has the greater single edge, the costly one the greater cycle
    energies = {(cheap, "rise"): -1.0e-3, (cheap, "fall"): 1.4e-3, (costly, "rise"): -0.5e-3, (costly, "fall"): 1.2e-3}
    runs = sleep_runs(settings)
    energy = characterise.sleep_energy(inverter, "SB", TYPICAL, settings, sleep_values(runs, energies), runs)

    assert energy["rise_power"][0] == pytest.approx(-0.5e-3)
    assert energy["fall_power"][0] == pytest.approx(1.2e-3)


def test_sleep_energy_reads_only_its_own_pin(settings, inverter):
    energies = {("nA", "rise"): 1.0e-3, ("nA", "fall"): 1.0e-3, ("A", "rise"): 1.0e-3, ("A", "fall"): 1.0e-3}
    runs = sleep_runs(settings, "S")

    with pytest.raises(characterise.CharacteriseError, match="no SB runs"):
        characterise.sleep_energy(inverter, "SB", TYPICAL, settings, sleep_values(runs, energies), runs)


@pytest.mark.parametrize(("pin", "other", "level"), [("SB", "S", 0), ("S", "SB", 0)])
def test_each_sleep_pin_moves_with_the_other_at_its_step_level(settings, pin, other, level):
    # SB moves while S is still low, and S while SB is already low
    assert characterise.companion_level(pin, other, settings) == level


def test_sleep_order_must_name_each_sleep_pin(tmp_path):
    text = (characterise.SETTINGS.read_text()).replace('sleep_order = ["SB", "S"]', 'sleep_order = ["SB", "SB"]')
    path = tmp_path / "liberty.toml"
    path.write_text(text)

    with pytest.raises(characterise.CharacteriseError, match="sleep_order"):
        characterise.load_settings(path)


def test_ramp_spans_the_whole_swing(settings):
    # a 20 % to 80 % slew of 60 ps is a 100 ps ramp from rail to rail
    assert characterise.ramp_time(0.06, settings) == pytest.approx(0.1)


# ngspice runs

def test_spiceinit_sets_one_thread_and_a_seed():
    text = characterise.spiceinit_text()
    assert "set num_threads=1" in text
    assert f"set rndseed={characterise.SEED}" in text


def test_garbled_ngspice_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 'echo result r1 delay 1.2.3')}:{os.environ['PATH']}")
    with pytest.raises(CharacteriseError, match="not a number"):
        characterise.run_jobs([job()], tmp_path / "work", workers=1)


def test_missing_ngspice_measurement_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 'echo result r1 delay')}:{os.environ['PATH']}")
    with pytest.raises(CharacteriseError, match="not a number"):
        characterise.run_jobs([job()], tmp_path / "work", workers=1)


def test_ngspice_error_exit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 'echo result r1 delay 1e-11; exit 1')}:"
                               f"{os.environ['PATH']}")
    with pytest.raises(CharacteriseError, match="exited with 1"):
        characterise.run_jobs([job()], tmp_path / "work", workers=1)


def test_no_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(CharacteriseError, match="not on the PATH"):
        characterise.run_jobs([job()], tmp_path / "work", workers=1)


def test_each_worker_keeps_its_folder(tmp_path, monkeypatch):
    log = tmp_path / "folders.txt"
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, f'pwd >> {log}; echo result r1 delay 1e-11')}:"
                               f"{os.environ['PATH']}")
    jobs = [job(f"cell.corner.arc{index}") for index in range(6)]
    results = characterise.run_jobs(jobs, tmp_path / "work", workers=2)

    folders = {Path(line) for line in log.read_text().split()}
    assert len(results) == 6
    assert folders <= {(tmp_path / "work" / f"worker{index}").resolve() for index in range(2)}
    for folder in folders:
        assert "num_threads=1" in (folder / ".spiceinit").read_text()


def test_job_after_its_before_job_is_written_from_its_results(tmp_path, monkeypatch):
    script = "if grep -q first \"$2\"; then echo result s1 level 0.5; else echo result r1 delay 1e-11; fi"
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, script)}:{os.environ['PATH']}")
    first = characterise.Job("cell.corner.arc.start", "* first\n.end\n", [("s1", "level")])
    later = characterise.Job("cell.corner.arc", lambda values: f"* level {values[('s1', 'level')]:g}\n.end\n",
                             [("r1", "delay")], before=first)

    results = characterise.run_jobs([later], tmp_path / "work", workers=1)

    assert results == {"cell.corner.arc": {("r1", "delay"): 1e-11}}
    assert (tmp_path / "work" / "worker0" / "cell.corner.arc.sp").read_text() == "* level 0.5\n.end\n"


def test_failed_before_job_fails_its_job(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 'echo result r1 delay 1e-11')}:{os.environ['PATH']}")
    first = characterise.Job("cell.corner.arc.start", "* first\n.end\n", [("s1", "level")])
    later = characterise.Job("cell.corner.arc", lambda values: "* later\n.end\n", [("r1", "delay")], before=first)

    with pytest.raises(CharacteriseError, match="arc.start: 1 measurements missing"):
        characterise.run_jobs([later], tmp_path / "work", workers=1)


# figures against a second simulation

def slow_transition(netlist, mode, input_edge, slew, load, folder):
    """Output 20 % to 80 % transition of SSK_INV_X1 at ss, 1.08 V, 125 C, from a deck written here."""
    s, sb = (0, 1.08) if mode == "active" else (1.08, 0)
    start, end = (0, 1.08) if input_edge == "rise" else (1.08, 0)
    ramp = slew / 0.6
    edge = "fall" if input_edge == "rise" else "rise"
    low, high = (0.216, 0.864) if edge == "rise" else (0.864, 0.216)
    deck = f"""* max_capacitance check of SSK_INV_X1
.lib cornerMOSlv.lib mos_ss
.include {netlist}
.temp 125
vdd vdd 0 1.08
vss vss 0 0
vs s 0 {s}
vsb sb 0 {sb}
va a 0 pwl(0 {start} 0.2n {start} {0.2 + ramp}n {end})
cload y 0 {load}p
xdut a s sb y vdd vss SSK_INV_X1
.control
tran 10p {0.2 + ramp + 30}n
meas tran transition trig v(y) val={low} {edge}=1 targ v(y) val={high} {edge}=1
echo "result check transition $&transition"
.endc
.end
"""
    (folder / "check.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    return characterise.parse_results(done.stdout, [("check", "transition")])[("check", "transition")] * 1e9


def test_max_capacitance_against_a_second_simulation(tmp_path, settings):
    netlist = ROOT / "build" / "extracted" / "SSK_INV_X1.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing: run make characterise first")
    (tmp_path / ".spiceinit").write_text(characterise.spiceinit_text())
    cell = liberty.read(ROOT / "lib" / "ssvbb_sg13g2_slow_1p08V_125C.lib").one("cell", "SSK_INV_X1")
    limit = float(cell.one("pin", "Y").attribute("max_capacitance"))
    slew = settings["grid"]["slew"][-1]

    worst = max(slow_transition(netlist, mode, edge, slew, limit, tmp_path)
                for mode in ("active", "sleep") for edge in ("rise", "fall"))

    # at max_capacitance the slowest output transition meets the largest slew of the tables
    assert worst == pytest.approx(slew, rel=0.03)


def test_figures_exist_for_every_cell_with_inputs():
    for module in (ssk_inv_x1, tap, fill1, fill2):
        path = ROOT / "build" / "char" / "typ_1p20V_25C" / f"{module.CIRCUIT.name}.json"
        if not characterise.cell_of(module.__name__).inputs:
            assert not path.exists()
        elif not path.exists():
            pytest.fail(f"{path} is missing: run make characterise first")
        else:
            figures = json.loads(path.read_text())
            assert figures["cell"] == "SSK_INV_X1" and len(figures["arcs"]) == 2


def test_budget_just_past_fails(capsys):
    assert characterise.report_budget(30 * 60, 30.0, False) == 0
    assert characterise.report_budget(30 * 60 + 1, 30.0, False) == 1
    assert "over its budget" in capsys.readouterr().err


def test_budget_past_with_its_pending_row_passes(capsys):
    assert characterise.report_budget(30 * 60 + 1, 30.0, True) == 0
    assert "listed as plan:budget:characterisation" in capsys.readouterr().out


def test_pending_row_within_the_budget_is_noted(capsys):
    assert characterise.report_budget(30 * 60, 30.0, True) == 0
    assert "may go" in capsys.readouterr().out


@pytest.mark.parametrize(("text", "listed"), [
    ("plan:budget:characterisation   over\nplan:cell:X  y\n", True),
    ("plan:cell:X  names plan:budget:characterisation\n", False),
    ("plan:budget:characterisation_extra  z\n", False),
    ("", False)])
def test_budget_row_is_read_from_the_pending_list(tmp_path, text, listed):
    path = tmp_path / "pending"
    path.write_text(text)

    assert characterise.budget_listed(path) is listed


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no pending list"):
        characterise.budget_listed(tmp_path / "pending")


def test_sleep_pin_levels_by_mode(settings):
    assert characterise.high_in("S", "sleep", settings) and not characterise.high_in("SB", "sleep", settings)
    assert characterise.high_in("SB", "active", settings) and not characterise.high_in("S", "active", settings)
