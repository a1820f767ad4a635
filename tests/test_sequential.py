import json
import shutil
import subprocess
from pathlib import Path

import pytest

from ssvbb import characterise, liberty, schematic_bench, sequential

TYPICAL = characterise.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
PORTS = ("CLK", "D", "RB", "S", "SB", "Q", "VDD", "VSS")
DIRECTIONS = {"CLK": "input", "D": "input", "RB": "input", "S": "input", "SB": "input", "Q": "output",
              "VDD": "power", "VSS": "ground"}
STATE = {"clocked_on": "CLK", "next_state": "(D & SB) | (IQ & !SB)", "clear": "!RB"}
STORED = {"Q": "IQ", "sa": "IQ", "sx": "!IQ", "en": "EN", "enb": "!EN"}
MASTER = {"ma": "(CLK & IQ) | (!CLK & D)", "mb": "!(((CLK & IQ) | (!CLK & D)) & RB)", "vvdd": "1", "vvss": "0"}
NODES = ["Q", "en", "enb", "ma", "mb", "mf_p1", "sa", "sx", "vvdd", "vvss"]


@pytest.fixture(scope="module")
def settings():
    return characterise.load_settings()


@pytest.fixture
def cell():
    return characterise.Cell("SSK_DFFR_X1", PORTS, DIRECTIONS, {"Q": "IQ"}, sleep=True)


@pytest.fixture
def flop(cell):
    return sequential.describe(cell, STATE, STORED, MASTER, "EN", {"EN": "SB"})


# pin roles

def test_roles_come_from_the_state(flop):
    assert (flop.clock, flop.data, flop.enable, flop.clear, flop.output) == ("CLK", "D", "SB", "RB", "Q")


def test_enable_found_with_its_terms_swapped(cell):
    flop = sequential.describe(cell, {**STATE, "next_state": "(IQ & !SB) | (SB & D)"}, STORED, MASTER, "SB")

    assert (flop.data, flop.enable) == ("D", "SB")


@pytest.mark.parametrize("key", ["clocked_on", "next_state", "clear"])
def test_missing_state_key_fails(cell, key):
    state = {name: value for name, value in STATE.items() if name != key}

    with pytest.raises(characterise.CharacteriseError, match=key):
        sequential.describe(cell, state, STORED, MASTER, "SB")


@pytest.mark.parametrize("clear", ["RB", "!RB & !D", "!(RB)  &  RB"])
def test_clear_that_is_not_one_active_low_pin_fails(cell, clear):
    with pytest.raises(characterise.CharacteriseError, match="active-low"):
        sequential.describe(cell, {**STATE, "clear": clear}, STORED, MASTER, "SB")


@pytest.mark.parametrize("next_state", ["D", "D & SB", "D ^ SB ^ IQ"])
def test_next_state_without_one_enable_fails(cell, next_state):
    with pytest.raises(characterise.CharacteriseError, match="next_state"):
        sequential.describe(cell, {**STATE, "next_state": next_state}, STORED, MASTER, "SB")


def test_garbled_next_state_fails(cell):
    with pytest.raises(Exception, match="D &"):
        sequential.describe(cell, {**STATE, "next_state": "(D & ) | IQ"}, STORED, MASTER, "SB")


def test_no_stored_levels_fails(cell):
    with pytest.raises(characterise.CharacteriseError, match="STORED"):
        sequential.describe(cell, STATE, {}, MASTER, "SB")


# stored states

def test_stored_one_with_a_powered_master(flop):
    pins = {"CLK": 0, "D": 0, "RB": 1, "S": 0, "SB": 1}

    levels = sequential.node_levels(flop, pins, 1, 1.2)

    assert levels == {"Q": 1.2, "sa": 1.2, "sx": 0.0, "en": 1.2, "enb": 0.0, "ma": 0.0, "mb": 1.2, "vvdd": 1.2,
                      "vvss": 0.0}


def test_master_left_free_while_its_footer_is_off(flop):
    pins = {"CLK": 0, "D": 1, "RB": 1, "S": 1, "SB": 0}

    levels = sequential.node_levels(flop, pins, 0, 1.2)

    assert "ma" not in levels and "mb" not in levels
    assert levels["Q"] == 0.0 and levels["sx"] == 1.2 and levels["en"] == 0.0


def test_powered_down_master_starts_from_its_powered_levels_in_a_hold(flop):
    pins = {"CLK": 0, "D": 0, "RB": 1, "S": 1, "SB": 0}

    levels = sequential.node_levels(flop, pins, 0, 1.2, history=True)

    assert levels["ma"] == 0.0 and levels["mb"] == 1.2 and levels["vvdd"] == 1.2 and levels["vvss"] == 0.0
    assert "v(xdut.vvss)=0" in sequential.hold_job(flop, TYPICAL, "cell.spice", {"sequential": {
        "hold_us": 10.0, "average_us": 1.0, "hold_step_us": 1.0}}, 0, pins, 0).text


def test_master_holds_iq_while_the_clock_is_high(flop):
    pins = {"CLK": 1, "D": 0, "RB": 1, "S": 0, "SB": 1}

    levels = sequential.node_levels(flop, pins, 1, 1.2)

    assert levels["ma"] == 1.2 and levels["mb"] == 0.0


def test_initial_conditions_reach_inner_nodes_through_the_instance(flop):
    line = sequential.initial(flop, {"CLK": 0, "D": 0, "RB": 1, "S": 1, "SB": 0}, 1, 1.2)

    assert line.startswith(".ic ")
    assert "v(Q)=1.2" in line and "v(xdut.sx)=0" in line and "v(xdut.en)=0" in line


def test_leakage_states_cover_every_legal_sleep_pair_and_cleared_state(flop, settings):
    states = sequential.leakage_states(flop, settings)

    # 3 legal sleep pairs x 2 clock x 2 data x (2 stored levels with RB high, 1 cleared)
    assert len(states) == 36
    assert not any(pins["S"] and pins["SB"] for _, pins, _ in states)
    assert all(iq == 0 for _, pins, iq in states if pins["RB"] == 0)
    assert {mode for mode, _, _ in states} == {"active", "sleep", None}


def test_latched_enable_follows_its_pin_with_the_clock_high(flop):
    levels = sequential.node_levels(flop, {"CLK": 1, "D": 1, "RB": 1, "S": 0, "SB": 1}, 0, 1.2)

    assert levels["en"] == 1.2 and levels["enb"] == 0.0 and levels["ma"] == 0.0


def test_latch_that_follows_no_input_fails(cell):
    with pytest.raises(characterise.CharacteriseError, match="follows"):
        sequential.describe(cell, STATE, STORED, MASTER, "EN", {"EN": "SBX"})


# waveforms

def test_placeholder_wave_alternates_from_its_start():
    assert sequential.wave(0, 2) == "pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0)"
    assert sequential.wave(1, 1) == "pwl(0 {vdd} 1n {vdd} 1.1n 0)"


def test_reshape_takes_ns_or_vectors_of_seconds():
    line = sequential.reshape("D", 1, [(0.5, 0.6), ("move", "finish")], 1.2)

    assert line == "alter @v_D[pwl] = [ 0 1.2 5e-10 1.2 6e-10 0 $&move 0 $&finish 1.2 ]"


@pytest.mark.parametrize(("i", "j", "seed"), [
    (0, 0, "seed"), (0, 1, "table_0_0"), (0, 2, "2 * table_0_1 - table_0_0"), (1, 0, "table_0_0"),
    (2, 0, "2 * table_1_0 - table_0_0"), (1, 1, "table_0_1 + table_1_0 - table_0_0")])
def test_seed_from_the_neighbouring_points(i, j, seed):
    assert sequential.seed_of(i, j) == seed


def test_pairs_share_their_start_and_watch_the_same_move(flop, settings):
    groups = sequential.searches(flop, settings)
    pairs = [group for group in groups if len(group) == 2]

    assert [(first.kind, second.kind) for first, second in pairs] == (
        [("setup_rising", "hold_rising")] * 4 + [("recovery_rising", "removal_rising")])
    for first, second in pairs:
        assert (first.pin, first.sense, first.start, first.iq) == (second.pin, second.sense, second.start, second.iq)
        assert first.before and not second.before
        assert not first.mirror and second.mirror
    # a rising D is captured past its setup and not captured past its hold
    data_rise = pairs[0]
    assert data_rise[0].iq == 0 and data_rise[0].passed == 1 and data_rise[1].passed == 0


@pytest.mark.parametrize(("sense", "edge_level"), [("rise", 0), ("fall", 1)])
def test_data_hold_from_the_other_stored_level_starts_with_d_equal_to_q(flop, settings, sense, edge_level):
    alone = [group[0] for group in sequential.searches(flop, settings)
             if len(group) == 1 and group[0].sense == sense]

    assert len(alone) == 1
    search = alone[0]
    assert (search.pin, search.kind, search.before) == ("D", "hold_rising", False)
    assert search.start == {"D": 1 - edge_level} and search.iq == 1 - edge_level
    assert search.passed == edge_level and search.settled_before == settings["sequential"]["settled_before"]


def start_results(job, flop, levels=None):
    """Made-up results of a start job: the stored state of the search at every node, 0.6 V elsewhere."""
    values = {}
    for index in range(3):
        for number, node in enumerate(NODES):
            values[(f"start{index}", f"n{number}")] = (levels or {}).get((index, node), 0.6)
    return values


def settled_levels(flop, pins, iq):
    found = sequential.node_levels(flop, pins, iq, 1.2)
    return {(index, node): level for index in range(3) for node, level in found.items()}


def test_data_hold_from_the_other_stored_level_moves_d_twice(flop, settings):
    group = [group for group in sequential.searches(flop, settings) if len(group) == 1][0]

    job = sequential.constraint_job(flop, TYPICAL, "cell.spice", settings, group, NODES)
    pins = sequential.pins_of(flop, settings, **group[0].start)
    text = job.text(start_results(job.before, flop, settled_levels(flop, pins, 1)))

    assert "v(Q)=1.2" in job.before.text and "v(xdut.ma)=1.2" in job.before.text
    assert "v_D D 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd})" in text
    # D reaches 0 settled_before ahead of the middle entry's clock edge, then the searched move follows
    ramp = characterise.ramp_time(0.3294, settings)
    edge = settings["sequential"]["lead"] + settings["sequential"]["settled_before"] + ramp
    settled = edge - settings["sequential"]["settled_before"]
    line = f"alter @v_D[pwl] = [ 0 1.2 {(settled - ramp / 2) * 1e-9:.6g} 1.2 {(settled + ramp / 2) * 1e-9:.6g} 0 "
    assert line + "$&move 0 $&finish 1.2 ]" in text
    assert job.name.endswith("hold_rising.D.rise.q1")


def test_setup_run_starts_its_first_ramp_after_the_lead(flop, settings):
    pair = sequential.searches(flop, settings)[0]

    job = sequential.constraint_job(flop, TYPICAL, "cell.spice", settings, pair, NODES)
    text = job.text(start_results(job.before, flop, settled_levels(flop, sequential.pins_of(flop, settings), 0)))

    lead = settings["sequential"]["lead"]
    assert f"let start = start - {lead:g}" in text
    assert "alter @v_CLK[pwl] = [ 0 0 $&a2 0 $&a2end 1.2 ]" in text
    assert {name for _, name in job.expected} == {"value", "low", "runs", "found", "broken"}
    assert len(job.expected) == 45


# clocked start

@pytest.mark.parametrize(("index", "pin", "moving"), [(0, "D", []), (1, "D", []), (2, "SB", ["D"]), (3, "D", []),
                                                      (5, "SB", ["D"]), (6, "RB", ["D"])])
def test_earlier_edge_keeps_iq_with_the_other_pins_where_the_search_starts(flop, settings, index, pin, moving):
    search = sequential.searches(flop, settings)[index][0]
    pins = sequential.pins_of(flop, settings, **search.start)

    before = sequential.clocked_pins(flop, pins, search.iq)

    assert search.pin == pin
    assert before["D"] == search.iq
    assert [name for name in flop.cell.inputs if before[name] != pins[name]] == moving
    # a rising SB search sees the earlier edge with SB low, and a recovery search with RB low
    assert (before["SB"], before["RB"]) == (pins["SB"], pins["RB"])


def test_start_job_clocks_once_per_slew_and_reads_every_node(flop, settings):
    pins = sequential.pins_of(flop, settings, **{"SB": 0, "D": 1})

    job = sequential.start_job(flop, TYPICAL, "cell.spice", settings, "job", pins, 0, [0.0186, 0.3294], NODES)

    assert job.name == "job.start" and len(job.expected) == 2 * len(NODES)
    # the enable latch holds SB low and the master is off, so only the storage nodes are set
    assert "v(xdut.en)=0" in job.text and "v(xdut.ma)=" not in job.text
    assert job.text.count("alter @v_CLK[pwl]") == 2 and job.text.count("alter @v_D[pwl]") == 2
    assert "alter @v_SB[pwl]" not in job.text
    ramp = characterise.ramp_time(0.3294, settings)
    lead, settle = settings["sequential"]["lead"], settings["sequential"]["settle"]
    at = lead + 3 * ramp + 2 * settle
    assert f"find v(xdut.mf_p1) at={at:.6g}n" in job.text
    assert f"tran 0.01n {at + 0.05:.6g}n 0 0.01n" in job.text


def test_start_from_a_high_clock_fails(flop, settings):
    pins = sequential.pins_of(flop, settings, CLK=1)

    with pytest.raises(characterise.CharacteriseError, match="high clock"):
        sequential.start_job(flop, TYPICAL, "cell.spice", settings, "job", pins, 0, [0.0186], NODES)


@pytest.mark.parametrize(("sa", "lost"), [(1.081, False), (1.079, True)])
def test_start_that_lost_the_stored_state_fails(flop, settings, sa, lost):
    pins = sequential.pins_of(flop, settings, D=1)
    levels = settled_levels(flop, pins, 1)
    levels[(1, "sa")] = sa
    values = start_results(None, flop, levels)

    if lost:
        with pytest.raises(characterise.CharacteriseError, match="earlier edge left sa at 1.079 V"):
            sequential.start_levels(flop, settings, values, 1, NODES, pins, 1, 1.2, "test")
    else:
        found = sequential.start_levels(flop, settings, values, 1, NODES, pins, 1, 1.2, "test")
        assert found[NODES.index("sa")] == sa and found[NODES.index("mf_p1")] == 0.6


def test_missing_start_level_fails(flop, settings):
    pins = sequential.pins_of(flop, settings)
    values = start_results(None, flop, settled_levels(flop, pins, 0))
    del values[("start0", "n3")]

    with pytest.raises(KeyError):
        sequential.start_levels(flop, settings, values, 0, NODES, pins, 0, 1.2, "test")


def test_search_deck_starts_each_column_from_its_own_slew(flop, settings):
    pair = sequential.searches(flop, settings)[0]
    job = sequential.constraint_job(flop, TYPICAL, "cell.spice", settings, pair, NODES)
    levels = settled_levels(flop, sequential.pins_of(flop, settings), 0)
    for index in range(3):
        levels[(index, "mf_p1")] = 0.7 + index / 10

    text = job.text(start_results(job.before, flop, levels))

    number = NODES.index("mf_p1")
    assert f".param node{number}=0.7\n" in text and f"v(xdut.mf_p1)={{node{number}}}" in text
    # each later column moves every node before its reset, and its first point follows the reset
    for index in (1, 2):
        restart = text.index(f"alterparam node{number}={0.7 + index / 10:g}\n")
        assert text.index("reset", restart) < text.index(f"result table_0_{index} value")
        assert text.index(f"result table_2_{index - 1} value") < restart
    assert text.count("reset\n") == 2


def test_start_nodes_are_the_outputs_and_the_inner_nodes(flop, tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt SSK_DFFR_X1 CLK D RB S SB Q VDD VSS\nX0 sa CLK mf_p1 VDD sg13_lv_pmos w=1u\n"
                    "C0 Q sa 1f\n.ends\n")

    assert sequential.start_nodes(flop, path) == ["Q", "mf_p1", "sa"]


@pytest.mark.parametrize(("text", "message"), [
    (".subckt SSK_DFF CLK D RB S SB Q VDD VSS\n.ends\n", "no .subckt SSK_DFFR_X1"),
    (".subckt SSK_DFFR_X1 D CLK RB S SB Q VDD VSS\n.ends\n", "ports of SSK_DFFR_X1 are d clk"),
    (None, "No such file"),
])
def test_start_nodes_of_a_wrong_or_missing_netlist_fail(flop, tmp_path, text, message):
    path = tmp_path / "cell.spice"
    if text is not None:
        path.write_text(text)

    with pytest.raises(characterise.CharacteriseError, match=message):
        sequential.start_nodes(flop, path)


# searches in ngspice's control language, on a made-up pass threshold

def run_search(settings, threshold, seed, floor=None, monotonic=True):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")

    def run_lines(offset):
        test = f"{offset} >= {threshold}" if monotonic else f"{offset} < 0"
        return ["let ok = 0", f"if {test}", "  let ok = 1", "end"]

    lines = ["* search test", "v1 a 0 0", "r1 a 0 1k", ".control"]
    lines += [f"let {name} = 0" for name in sequential.SEARCH_VECTORS]
    lines += [f"let seed = {seed:g}"] + sequential.bisection("table_0_0", settings, "seed", run_lines, floor)
    lines += ["quit", ".endc", ".end", ""]
    done = subprocess.run(["ngspice", "-b"], input="\n".join(lines), capture_output=True, text=True, timeout=60)
    expected = [("table_0_0", name) for name in ("value", "low", "runs", "found", "broken")]
    return characterise.parse_results(done.stdout, expected)


@pytest.mark.parametrize("seed", [0.0, 0.04, 0.5, -0.6])
def test_search_ends_within_the_resolution_above_the_threshold(settings, seed):
    values = run_search(settings, 0.0375, seed)

    assert values[("table_0_0", "found")] == 1
    assert 0.0375 <= values[("table_0_0", "value")] <= 0.0375 + settings["sequential"]["resolution"]
    # the failing end lies below the threshold, to the six digits that are echoed, and within the resolution
    assert values[("table_0_0", "low")] <= 0.0375
    assert values[("table_0_0", "value")] - values[("table_0_0", "low")] <= settings["sequential"]["resolution"] * 1.001


def test_search_from_a_near_seed_takes_five_runs(settings):
    values = run_search(settings, 0.0375, 0.04)

    assert values[("table_0_0", "runs")] <= 5


def test_search_past_its_expansions_is_not_found(settings):
    values = run_search(settings, 0.0, 0.0, monotonic=False)

    assert values[("table_0_0", "found")] == 0
    with pytest.raises(characterise.CharacteriseError, match="no pass and fail"):
        sequential.search_value(values, "table_0_0", "test")


def test_search_that_passes_at_its_floor_ends_there(settings):
    values = run_search(settings, 0.1, 0.5, floor=0.3)

    assert values[("table_0_0", "found")] == 1
    assert values[("table_0_0", "value")] == pytest.approx(0.3)


def test_search_above_its_floor_still_halves(settings):
    values = run_search(settings, 0.45, 0.5, floor=0.3)

    assert 0.45 <= values[("table_0_0", "value")] <= 0.45 + settings["sequential"]["resolution"]


def test_search_with_a_lost_measure_fails():
    values = {("p", "found"): 1.0, ("p", "value"): 0.1, ("p", "broken"): 1.0, ("p", "runs"): 4.0}

    with pytest.raises(characterise.CharacteriseError, match="lost its measure"):
        sequential.search_value(values, "p", "test")


# tables

def constraint_results(job, setup, low, hold=None):
    """Made-up search results: every point of the setup table at (setup, low), and of a searched hold at hold."""
    values = {}
    for i in range(3):
        for j in range(3):
            for name, value in (("value", setup), ("low", low), ("runs", 5.0), ("found", 1.0), ("broken", 0.0)):
                values[(f"table_{i}_{j}", name)] = value
    results = {job: values}
    if hold is not None:
        results["alone"] = {key: (hold if key[1] == "value" else value) for key, value in values.items()}
    return results


def data_rise_layout(flop, settings):
    groups = sequential.searches(flop, settings)
    pair, alone = groups[0], groups[1]
    return [(pair[0], "pair"), (pair[1], "pair")], [(alone[0], "alone")]


def test_mirrored_hold_is_the_setup_failing_end_turned_round(flop, settings):
    pair, _ = data_rise_layout(flop, settings)

    tables, runs = sequential.constraint_tables(flop, TYPICAL, settings, constraint_results("pair", 0.0075, 0.00625),
                                                pair)

    by_type = {table["type"]: table for table in tables}
    assert by_type["setup_rising"]["rise_constraint"][1][1] == 0.0075
    assert by_type["hold_rising"]["rise_constraint"][1][1] == -0.00625
    # the mirror shares the setup's runs, which are counted once
    assert runs == 45


@pytest.mark.parametrize(("mirrored_low", "alone"), [(0.00625, 0.0073), (-0.0073, -0.00625)])
def test_data_hold_takes_the_later_of_the_two_stored_levels(flop, settings, mirrored_low, alone):
    pair, other = data_rise_layout(flop, settings)
    results = constraint_results("pair", mirrored_low + 0.00125, mirrored_low, hold=alone)

    for order in (pair + other, other + pair):
        tables, _ = sequential.constraint_tables(flop, TYPICAL, settings, results, order)

        hold = [table for table in tables if table["type"] == "hold_rising"][0]
        assert hold["rise_constraint"][1][1] == max(-mirrored_low, alone)


def test_mirror_of_a_search_that_found_no_bracket_fails(flop, settings):
    pair, _ = data_rise_layout(flop, settings)
    results = constraint_results("pair", 0.0075, 0.00625)
    results["pair"][("table_2_2", "found")] = 0.0

    with pytest.raises(characterise.CharacteriseError, match="no pass and fail"):
        sequential.constraint_tables(flop, TYPICAL, settings, results, pair[1:])


def clock_results(settings, delay_rise=0.7e-9, final_fall=0.0, loads=None):
    results, clock = {}, {}
    for row in range(7):
        values, runs = {}, []
        for column, load in enumerate(loads or settings["grid"]["load"]):
            run = f"clock_{column}"
            values.update({(run, "delay_rise"): delay_rise, (run, "delay_fall"): 0.75e-9,
                           (run, "slew_rise"): 0.1e-9, (run, "slew_fall"): 0.1e-9,
                           (run, "charge_rise"): -20e-15, (run, "charge_fall"): -10e-15,
                           (run, "start"): 0.0, (run, "final_rise"): 1.2, (run, "final_fall"): final_fall})
            runs.append({"run": run, "column": column, "load": load, "windows": {"rise": 5.0, "fall": 5.0}})
        results[f"clock{row}"] = values
        clock[row] = (f"clock{row}", runs)
    return results, clock


def test_clock_tables_take_delays_in_ns_and_energy_less_the_load(flop, settings):
    results, clock = clock_results(settings)

    arc = sequential.clock_tables(flop, TYPICAL, settings, results, clock)

    assert arc["type"] == "rising_edge" and arc["cell_rise"][0][0] == pytest.approx(0.7)
    # 20 fC from 1.2 V, less 1 fF charged to 1.2 V: (24 - 1.44) fJ
    assert arc["rise_power"][0][0] == pytest.approx(0.02256)
    assert arc["fall_power"][0][0] == pytest.approx(0.012)


def test_unsettled_capture_fails(flop, settings):
    results, clock = clock_results(settings, final_fall=0.2)

    with pytest.raises(characterise.CharacteriseError, match="not settled"):
        sequential.clock_tables(flop, TYPICAL, settings, results, clock)


def test_negative_clock_to_q_fails(flop, settings):
    results, clock = clock_results(settings, delay_rise=-1e-12)

    with pytest.raises(characterise.CharacteriseError, match="not positive"):
        sequential.clock_tables(flop, TYPICAL, settings, results, clock)


def test_energy_less_leakage_by_hand():
    # 10 fC from 1.2 V is 12 fJ; 1 uA of leakage over 2 ns at 1.2 V is 2.4 fJ of it
    assert sequential.energy_pj(-10e-15, -1e-6, 2.0, 1.2) == pytest.approx(0.0096)


def test_clock_is_no_side_state_of_a_clear_while_the_enable_is_low(flop, settings):
    assert sequential.clock_sides(flop, settings, "active") == (0, 1)
    assert sequential.clock_sides(flop, settings, "sleep") == (0,)


@pytest.mark.parametrize("slower", [0, 1])
def test_clear_takes_the_slower_clock_level(flop, settings, slower):
    results, clear = {}, {}
    for mode in ("active", "sleep"):
        for level in sequential.clock_sides(flop, settings, mode):
            for row in range(7):
                values, runs = {}, []
                for column, load in enumerate(settings["grid"]["load"]):
                    run = f"clear_{column}"
                    delay = 0.5e-9 if level == slower else 0.4e-9
                    values.update({(run, "delay"): delay, (run, "slew"): 0.2e-9, (run, "charge"): -1e-15,
                                   (run, "start"): 0.0, (run, "final"): 0.0})
                    runs.append({"run": run, "column": column, "load": load, "window": 3.0})
                name = f"clear.{mode}.{level}.{row}"
                results[name] = values
                clear[(mode, level, row)] = (name, runs)

    arcs = sequential.clear_tables(flop, TYPICAL, settings, results, clear)

    assert [arc["when"] for arc in arcs] == ["!S & SB", "S & !SB"]
    assert arcs[0]["cell_fall"][3][3] == pytest.approx(0.5)
    assert arcs[1]["cell_fall"][3][3] == pytest.approx(0.5 if slower == 0 else 0.4)
    assert arcs[0]["sense"] == "positive_unate" and arcs[0]["type"] == "clear"


def passive_layout(settings, energies, final=0.0):
    results, passive = {}, []
    for case, energy in enumerate(energies):
        values, runs = {}, []
        for i, slew in enumerate(settings["grid"]["slew"]):
            run = f"edge_{i}"
            values.update({(run, "charge_first"): -energy / 1.2e12, (run, "charge_second"): -energy / 2.4e12,
                           (run, "pin_first"): -1.2e-15 * (case + 1), (run, "pin_second"): 1.2e-15,
                           (run, "start"): 0.0, (run, "final"): final})
            runs.append({"run": run, "slew": slew, "windows": (3.0, 3.0),
                         "capacitance": slew == settings["capacitance"]["slew"]})
        results[f"case{case}"] = values
        passive.append((f"case{case}", {"pin": "D", "mode": "active", "iq": 0, "first": 0, "runs": runs}))
    return results, passive


@pytest.mark.parametrize("energies", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_passive_energy_is_the_larger_state(flop, settings, energies):
    results, passive = passive_layout(settings, energies)

    pins = sequential.passive_figures(flop, TYPICAL, settings, results, passive)

    assert pins["D"]["rise_power"][0] == pytest.approx(2e-3)
    assert pins["D"]["fall_power"][0] == pytest.approx(1e-3)
    # 2.4 fC over 1.2 V is 2 fF on the rising edge of the second state
    assert pins["D"]["rise_capacitance"] == pytest.approx(0.002)
    assert pins["D"]["fall_capacitance"] == pytest.approx(0.001)


def test_passive_edge_that_moves_q_fails(flop, settings):
    results, passive = passive_layout(settings, (1e-3,), final=0.2)

    with pytest.raises(characterise.CharacteriseError, match="moved"):
        sequential.passive_figures(flop, TYPICAL, settings, results, passive)


def leakage_results(level, half_vdd=-100e-12):
    pins = {"CLK": 0, "D": 0, "RB": 1, "S": 0, "SB": 1}
    values = {("state0", "node_Q"): level, ("state0", "node_sa"): 1.2, ("state0", "node_sx"): 0.0,
              ("state0", "node_en"): 1.2, ("state0", "node_enb"): 0.0}
    for part, vdd_current in (("", -100e-12), ("half_", half_vdd)):
        values.update({("state0", f"{part}VDD"): vdd_current, ("state0", f"{part}VSS"): 100e-12,
                       ("state0", f"{part}CLK"): 0.0, ("state0", f"{part}D"): 0.0,
                       ("state0", f"{part}RB"): -10e-12, ("state0", f"{part}S"): 0.0,
                       ("state0", f"{part}SB"): -5e-12})
    return {"leak0": values}, [("leak0", ("active", pins, 1))]


def test_leakage_sums_every_source(flop, settings):
    results, leakage = leakage_results(1.2)

    figures = sequential.leakage_figures(flop, TYPICAL, settings, results, leakage)

    # 120 pW from VDD, 12 pW through RB and 6 pW through SB, all at 1.2 V
    assert figures[0]["value"] == pytest.approx(138.0)
    assert figures[0]["inputs_pw"] == pytest.approx(18.0)
    assert figures[0]["when"] == "!CLK & !D & RB & !S & SB & Q"


@pytest.mark.parametrize(("level", "lost"), [(1.081, False), (1.079, True)])
def test_leakage_of_a_lost_state_fails(flop, settings, level, lost):
    # 10 % of the swing is the limit, 1.08 V at 1.2 V
    results, leakage = leakage_results(level)

    if lost:
        with pytest.raises(characterise.CharacteriseError, match="lost its level"):
            sequential.leakage_figures(flop, TYPICAL, settings, results, leakage)
    else:
        sequential.leakage_figures(flop, TYPICAL, settings, results, leakage)


@pytest.mark.parametrize(("half", "settled"), [(-101.1e-12, True), (-98.9e-12, True), (-101.2e-12, False),
                                               (-98.8e-12, False)])
def test_leakage_that_still_moves_halfway_fails(flop, settings, half, settled):
    # 1 % of the 138 pW total is 1.38 pW, 1.15 pA at 1.2 V, either way
    results, leakage = leakage_results(1.2, half)

    if settled:
        sequential.leakage_figures(flop, TYPICAL, settings, results, leakage)
    else:
        with pytest.raises(characterise.CharacteriseError, match="not settled"):
            sequential.leakage_figures(flop, TYPICAL, settings, results, leakage)


# Liberty

def flip_flop_figures(settings):
    grid = [[0.5] * 7 for _ in range(7)]
    three = [[0.1, 0.0, -0.1]] * 3
    pin = {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.0015,
           "rise_power": [0.001] * 7, "fall_power": [0.001] * 7}
    return {
        "cell": "SSK_DFFR_X1", "functions": {"Q": "IQ"}, "sleep": True, "ports": list(PORTS),
        "directions": DIRECTIONS, "flip_flop": STATE,
        "arcs": [{"output": "Q", "related": "CLK", "type": "rising_edge", "sense": "non_unate", "when": "",
                  "cell_rise": grid, "rise_transition": grid, "cell_fall": grid, "fall_transition": grid,
                  "rise_power": grid, "fall_power": grid},
                 {"output": "Q", "related": "RB", "type": "clear", "sense": "positive_unate", "when": "!S & SB",
                  "cell_fall": grid, "fall_transition": grid, "fall_power": grid}],
        "constraints": [{"pin": "D", "related": "CLK", "type": "setup_rising", "rise_constraint": three,
                         "fall_constraint": three},
                        {"pin": "RB", "related": "CLK", "type": "recovery_rising", "rise_constraint": three}],
        "pulse_widths": [{"pin": "CLK", "type": "min_pulse_width", "rise_constraint": [0.3, 0.6, 2.1],
                          "fall_constraint": [0.2, 0.6, 2.1]}],
        "leakage": [{"mode": "active", "when": "!CLK & !D & RB & !S & SB & !Q", "value": 200.0, "inputs_pw": 1.0},
                    {"mode": "sleep", "when": "!CLK & !D & RB & S & !SB & !Q", "value": 100.0, "inputs_pw": 1.0}],
        "pins": {name: pin for name in ("CLK", "D", "RB", "S", "SB")},
        "max_capacitance": {"Q": 0.3},
    }


def test_flip_flop_cell_reads_back(settings):
    cells = [characterise.Cell("SSK_DFFR_X1", PORTS, DIRECTIONS, {"Q": "IQ"}, sleep=True)]
    text = liberty.write(cells, {"SSK_DFFR_X1": flip_flop_figures(settings)}, {"SSK_DFFR_X1": 239.5}, settings,
                         TYPICAL)

    cell = liberty.parse(text).one("cell", "SSK_DFFR_X1")
    ff = cell.one("ff")
    assert ff.args == ["IQ", "IQN"]
    assert ff.attribute("next_state").strip('"') == "(D & SB) | (IQ & !SB)"
    assert cell.one("pin", "CLK").attribute("clock") == "true"
    setup = [group for group in cell.one("pin", "D").all("timing")
             if group.attribute("timing_type") == "setup_rising"][0]
    index_1, index_2, rows = liberty.lookup_table(setup.one("rise_constraint"))
    assert index_1 == settings["sequential"]["constraint_slew"] and rows[0] == [0.1, 0.0, -0.1]
    pulse = cell.one("pin", "CLK").one("timing")
    assert pulse.attribute("timing_type") == "min_pulse_width"
    assert liberty.lookup_table(pulse.one("fall_constraint"))[2] == [0.2, 0.6, 2.1]
    clear = [group for group in cell.one("pin", "Q").all("timing") if group.attribute("timing_type") == "clear"][0]
    assert clear.attribute("when").strip('"') == "!S & SB"
    assert "cell_rise" not in [group.kind for group in clear.groups]
    assert cell.attribute("cell_leakage_power") == "200"


def test_hold_reads_every_source_twice_and_the_storage_nodes(flop, settings):
    pins = {"CLK": 0, "D": 0, "RB": 1, "S": 1, "SB": 0}

    job = sequential.hold_job(flop, TYPICAL, "cell.spice", settings, 3, pins, 1)

    assert ".option method=gear" in job.text
    assert {name for _, name in job.expected} == (
        {f"{part}{port}" for part in ("", "half_") for port in ("VDD", "VSS", "CLK", "D", "RB", "S", "SB")}
        | {f"node_{node}" for node in STORED})


# second simulation of the leakage

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize(("run", "state", "when"), [
    ("ASLEEP", 0, "!CLK & !D & RB & S & !SB & !Q"), ("ACTIVE", 1, "!CLK & D & RB & !S & SB & Q")])
def test_leakage_against_the_operating_point_after_a_sleep_entry(tmp_path, run, state, when):
    # the power bench reaches the state by a capture and the sleep order, holds it 1 ms and takes .op
    slow = characterise.slow_corner(characterise.load_corners())
    netlist = schematic_bench.extracted_netlist(ROOT / "build" / "extracted" / "SSK_DFFR_X1.spice")

    static = schematic_bench.run_static(slow, getattr(schematic_bench, run), state, netlist, tmp_path)

    assert not static.error
    figures = json.loads((ROOT / "build" / "char" / slow.name / "SSK_DFFR_X1.json").read_text())
    found = [entry["value"] for entry in figures["leakage"] if entry["when"] == when]
    assert found == [pytest.approx(static.power, rel=0.01)]
