import shutil
from pathlib import Path

import pytest

from ssvbb import characterise, data_bench, liberty, schematic_bench
from ssvbb.schematic_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = characterise.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


def library(rise="-0.005", fall="-0.1375", lower="20", upper="80", kind="hold_rising", setup=("0.035", "0.21")):
    def table(middle):
        return (f'index_1 ("0.0186, 0.3294, 1.263"); index_2 ("0.0186, 0.3294, 1.263"); '
                f'values ("0, 0, 0", "0, {middle}, 0", "0, 0, 0");')

    return f"""library (case) {{
  slew_lower_threshold_pct_rise : {lower};
  slew_upper_threshold_pct_rise : {upper};
  cell (SSK_DFFR_X1) {{
    pin (D) {{
      direction : input;
      timing () {{
        related_pin : "CLK";
        timing_type : {kind};
        rise_constraint (constraint_3x3) {{ {table(rise)} }}
        fall_constraint (constraint_3x3) {{ {table(fall)} }}
      }}
      timing () {{
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {{ {table(setup[0])} }}
        fall_constraint (constraint_3x3) {{ {table(setup[1])} }}
      }}
    }}
  }}
}}
"""


# limits

@pytest.mark.parametrize(("value", "limit"), [(-0.005, 0.002), (0.039, 0.002), (0.041, 0.00205), (-0.1375, 0.006875)])
def test_limit_is_five_percent_or_two_ps(value, limit):
    assert data_bench.tolerance(value) == pytest.approx(limit)


def test_hold_cases_lie_either_side_of_the_liberty_figure():
    found = data_bench.cases(TYPICAL, library(), "hold")

    assert [(case.sense, case.captures) for case in found] == [("rise", False), ("rise", True), ("fall", False),
                                                              ("fall", True)]
    assert [case.offset_ns for case in found] == pytest.approx([-0.007, -0.003, -0.144375, -0.130625])
    assert found[0].ramp == pytest.approx(0.3294 / 0.6)


def test_setup_cases_read_the_setup_tables():
    found = data_bench.cases(TYPICAL, library(), "setup")

    assert [case.liberty_ns for case in found] == [0.035, 0.035, 0.21, 0.21]
    assert [case.offset_ns for case in found] == pytest.approx([0.033, 0.037, 0.1995, 0.2205])


def test_ramp_follows_the_slew_thresholds():
    assert data_bench.cases(TYPICAL, library(lower="10", upper="90"), "hold")[0].ramp == pytest.approx(0.3294 / 0.8)


def test_senses_are_read_from_their_own_tables():
    found = data_bench.cases(TYPICAL, library(rise="0.010", fall="-0.200", setup=("0.05", "0.03")), "hold")
    setup = data_bench.cases(TYPICAL, library(rise="0.010", fall="-0.200", setup=("0.05", "0.03")), "setup")

    assert (found[0].liberty_ns, found[2].liberty_ns) == (0.010, -0.200)
    assert (setup[0].liberty_ns, setup[2].liberty_ns) == (0.05, 0.03)


# stimulus of a case: the stored level and D's moves around the measured edge

@pytest.mark.parametrize(("kind", "sense", "stored"), [("setup", "rise", 0), ("setup", "fall", 1), ("hold", "rise", 1),
                                                       ("hold", "fall", 0)])
def test_stored_level_is_the_one_d_leaves_or_comes_back_to(kind, sense, stored):
    case = data_bench.Case(TYPICAL, kind, sense, 0.0, 0.0, 0.5, True)

    assert case.stored == stored


def test_setup_moves_d_before_the_edge_and_leaves_it():
    case = data_bench.Case(TYPICAL, "setup", "rise", 0.035, 0.037, 0.5, True)

    assert case.moves == (pytest.approx(-0.037), data_bench.SETUP_BACK_NS)


def test_hold_moves_d_early_and_back_after_the_edge():
    case = data_bench.Case(TYPICAL, "hold", "rise", 0.0075, 0.0095, 0.5, True)

    assert case.moves == (data_bench.HOLD_AWAY_NS, pytest.approx(0.0095))


@pytest.mark.parametrize("text, message", [
    (library(kind="removal_rising"), "0 hold_rising groups"),
    (library(lower="80", upper="20"), "not in order"),
    (library().replace("slew_upper_threshold_pct_rise : 80;", ""), "slew thresholds"),
    (library().replace('"0, -0.005, 0", ', ""), "Liberty"),
    (library()[:-40], "Liberty"),
    (library().replace("0.3294", "0.33"), "no entry at a slew of 0.3294"),
])
def test_garbled_or_missing_liberty_fails(text, message):
    with pytest.raises(BenchError, match=message):
        data_bench.cases(TYPICAL, text, "hold")


def test_setup_without_its_table_fails():
    with pytest.raises(BenchError, match="0 setup_rising groups"):
        data_bench.cases(TYPICAL, library().replace("timing_type : setup_rising;", "timing_type : recovery_rising;"),
                         "setup")


def test_unknown_kind_fails():
    with pytest.raises(BenchError, match="no D constraint 'removal'"):
        data_bench.cases(TYPICAL, library(), "removal")


# judgement of one run

@pytest.mark.parametrize(("kind", "sense", "q_end", "captured"), [
    ("hold", "rise", 0.119, True), ("hold", "rise", 0.121, False), ("hold", "rise", 1.2, False),
    ("hold", "fall", 1.081, True), ("hold", "fall", 1.079, False), ("hold", "fall", 0.0, False),
    ("setup", "rise", 1.081, True), ("setup", "rise", 1.079, False), ("setup", "rise", 0.0, False),
    ("setup", "fall", 0.119, True), ("setup", "fall", 0.121, False), ("setup", "fall", 1.2, False)])
def test_captured_within_a_tenth_of_the_supply(kind, sense, q_end, captured):
    case = data_bench.Case(TYPICAL, kind, sense, 0.0, 0.0, 0.5, True)

    assert data_bench.captured({"q_end": q_end, "q_stored": case.stored * 1.2}, case, 1.2) is captured


@pytest.mark.parametrize(("kind", "sense", "q_stored"), [("hold", "rise", 1.079), ("hold", "fall", 0.121),
                                                         ("setup", "rise", 0.121), ("setup", "fall", 1.079)])
def test_lost_first_capture_fails(kind, sense, q_stored):
    case = data_bench.Case(TYPICAL, kind, sense, 0.0, 0.0, 0.5, True)

    with pytest.raises(BenchError, match="first edge"):
        data_bench.captured({"q_end": 0.6, "q_stored": q_stored}, case, 1.2)


def test_missing_measure_fails():
    output = f"{schematic_bench.HEADER}\n\nq_end = 1.0e-01\n\n"

    with pytest.raises(BenchError, match="measures missing, first q_stored"):
        schematic_bench.measures_of(output, expected=data_bench.DECK.measures)


# the extracted cell against the committed Liberty at each corner

def run_corner(tmp_path, corner, kind):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    netlist = schematic_bench.extracted_netlist(ROOT / "build" / "extracted" / "SSK_DFFR_X1.spice")
    text = (ROOT / "lib" / f"{liberty.library_name(characterise.load_settings(), corner)}.lib").read_text()
    found = data_bench.cases(corner, text, kind)

    results = data_bench.run_all(found, netlist, tmp_path)

    return [case.label for case, captured in zip(found, results) if captured != case.captures]


@pytest.mark.parametrize("corner", characterise.load_corners(), ids=lambda corner: corner.name)
def test_hold_from_the_other_stored_level_within_the_limit(tmp_path, corner):
    wrong = run_corner(tmp_path, corner, "hold")

    assert not wrong, "wrong side of the boundary: " + "; ".join(wrong)


@pytest.mark.parametrize("corner", characterise.load_corners(), ids=lambda corner: corner.name)
def test_setup_after_an_earlier_edge_within_the_limit(tmp_path, corner):
    wrong = run_corner(tmp_path, corner, "setup")

    assert not wrong, "wrong side of the boundary: " + "; ".join(wrong)
