import pytest

from ssvbb import characterise, kitcompare, liberty
from ssvbb.kitcompare import CompareError

TYPICAL = characterise.Corner("typ_1p20V_25C", "tt", 1.2, 25)


@pytest.fixture(scope="module")
def settings():
    return characterise.load_settings()


@pytest.fixture(scope="module")
def kit():
    return kitcompare.kit_cell(kitcompare.kit_liberty(TYPICAL), "sg13g2_inv_1")


def figures(rise, fall, leakage_low, leakage_high):
    table = lambda value: [[value] * 7 for _ in range(7)]
    return {"cell": "sg13g2_inv_1", "functions": {"Y": "!A"},
            "arcs": [{"cell_rise": table(rise), "cell_fall": table(fall)}],
            "leakage": [{"when": "!A", "value": leakage_low}, {"when": "A", "value": leakage_high}]}


def kit_figures(kit, point):
    rise = kitcompare.kit_delay(kit, "rise", point)[2]
    fall = kitcompare.kit_delay(kit, "fall", point)[2]
    low = kitcompare.kit_leakage(kit, {"A": 0}, "!A")
    high = kitcompare.kit_leakage(kit, {"A": 1}, "!A")
    return rise, fall, low, high


def verdicts(rows):
    return {item.split("/", 1)[1]: within for item, *_, within, _unit in rows}


def test_kit_leakage_follows_the_input_state(kit):
    # the kit lists A & !Y at 82.469 pW and !A & Y at 43.5374 pW
    assert kitcompare.kit_leakage(kit, {"A": 1}, "!A") == pytest.approx(82.469)
    assert kitcompare.kit_leakage(kit, {"A": 0}, "!A") == pytest.approx(43.5374)


def test_equal_figures_are_within(settings, kit):
    point = settings["second_source"]["point"]
    rows = kitcompare.rows_of(figures(*kit_figures(kit, point)), kit, TYPICAL, settings)
    assert all(verdicts(rows).values())
    assert len(rows) == 4


@pytest.mark.parametrize("scale, within", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_delay_limit_either_side(settings, kit, scale, within):
    point = settings["second_source"]["point"]
    rise, fall, low, high = kit_figures(kit, point)
    rows = kitcompare.rows_of(figures(rise * scale, fall, low, high), kit, TYPICAL, settings)

    assert verdicts(rows)["delay/rise"] is within
    assert verdicts(rows)["delay/fall"] is True


@pytest.mark.parametrize("scale, within", [(1.349, True), (1.351, False), (1 / 1.349, True), (1 / 1.351, False)])
def test_leakage_factor_either_side(settings, kit, scale, within):
    point = settings["second_source"]["point"]
    rise, fall, low, high = kit_figures(kit, point)
    rows = kitcompare.rows_of(figures(rise, fall, low, high * scale), kit, TYPICAL, settings)

    assert verdicts(rows)["leakage/A"] is within
    assert verdicts(rows)["leakage/!A"] is True


def test_swapped_input_states_are_caught(settings, kit):
    point = settings["second_source"]["point"]
    rise, fall, low, high = kit_figures(kit, point)
    rows = kitcompare.rows_of(figures(rise, fall, high, low), kit, TYPICAL, settings)

    # 82.5 against 43.5 pW is a factor of 1.9 in both states
    assert not verdicts(rows)["leakage/A"]
    assert not verdicts(rows)["leakage/!A"]


def test_zero_leakage_fails(settings, kit):
    point = settings["second_source"]["point"]
    rise, fall, low, high = kit_figures(kit, point)
    with pytest.raises(CompareError, match="not both positive"):
        kitcompare.rows_of(figures(rise, fall, 0.0, high), kit, TYPICAL, settings)


ROWS = [("typ/delay/rise", 1, 1, "", "", True, "ps"), ("typ/delay/fall", 1, 1, "", "", False, "ps")]


def test_listed_miss_is_accepted():
    assert kitcompare.judge(ROWS, {"typ/delay/fall"}) == []


def test_unlisted_miss_is_a_problem():
    problems = kitcompare.judge(ROWS, set())
    assert len(problems) == 1 and "not listed" in problems[0]


def test_listed_item_that_no_longer_misses_is_a_problem():
    problems = kitcompare.judge(ROWS, {"typ/delay/fall", "typ/delay/rise"})
    assert len(problems) == 1 and "remove" in problems[0]


def test_listed_item_that_names_nothing_is_a_problem():
    problems = kitcompare.judge(ROWS, {"typ/delay/fall", "typ/energy"})
    assert len(problems) == 1 and "names no compared item" in problems[0]


def test_pending_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("ssvbb:routed  no block\nplan:second_source:typ/delay/fall  slower kit waveform\n")
    assert kitcompare.listed_misses(path) == {"typ/delay/fall"}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(CompareError, match="no such file"):
        kitcompare.listed_misses(tmp_path / "pending")


def test_inverter_ports_from_the_netlist(tmp_path):
    path = tmp_path / "sg13g2_inv_1.spice"
    path.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    assert kitcompare.inverter("sg13g2_inv_1", path).ports == ("Y", "A", "VDD", "VSS")


def test_inverter_with_other_ports_fails(tmp_path):
    path = tmp_path / "sg13g2_inv_1.spice"
    path.write_text(".subckt sg13g2_inv_1 Y A B VDD VSS\n.ends\n")
    with pytest.raises(CompareError, match="not A Y VDD VSS"):
        kitcompare.inverter("sg13g2_inv_1", path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CompareError, match="signoff extract"):
        kitcompare.inverter("sg13g2_inv_1", tmp_path / "none.spice")


def test_missing_kit_liberty_fails():
    corner = characterise.Corner("nokit_corner", "tt", 1.2, 25)
    with pytest.raises(liberty.LibertyError, match="no such file"):
        kitcompare.kit_cell(kitcompare.kit_liberty(corner), "sg13g2_inv_1")
