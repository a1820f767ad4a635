import shutil
from pathlib import Path

import pytest

from ssvbb import characterise, hold_bench, liberty, schematic_bench
from ssvbb.schematic_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = characterise.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


def library(rise="-0.005", fall="-0.1375", lower="20", upper="80", kind="hold_rising"):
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
    }}
  }}
}}
"""


# limits

@pytest.mark.parametrize(("value", "limit"), [(-0.005, 0.002), (0.039, 0.002), (0.041, 0.00205), (-0.1375, 0.006875)])
def test_limit_is_five_percent_or_two_ps(value, limit):
    assert hold_bench.tolerance(value) == pytest.approx(limit)


def test_cases_lie_either_side_of_the_liberty_figure():
    found = hold_bench.cases(TYPICAL, library())

    assert [(case.sense, case.keeps) for case in found] == [("rise", False), ("rise", True), ("fall", False),
                                                           ("fall", True)]
    assert [case.offset_ns for case in found] == pytest.approx([-0.007, -0.003, -0.144375, -0.130625])
    assert found[0].ramp == pytest.approx(0.3294 / 0.6)


def test_ramp_follows_the_slew_thresholds():
    assert hold_bench.cases(TYPICAL, library(lower="10", upper="90"))[0].ramp == pytest.approx(0.3294 / 0.8)


def test_senses_are_read_from_their_own_tables():
    found = hold_bench.cases(TYPICAL, library(rise="0.010", fall="-0.200"))

    assert (found[0].liberty_ns, found[2].liberty_ns) == (0.010, -0.200)


@pytest.mark.parametrize("text, message", [
    (library(kind="setup_rising"), "0 hold_rising groups"),
    (library(lower="80", upper="20"), "not in order"),
    (library().replace("slew_upper_threshold_pct_rise : 80;", ""), "slew thresholds"),
    (library().replace('"0, -0.005, 0", ', ""), "Liberty"),
    (library()[:-40], "Liberty"),
    (library().replace("0.3294", "0.33"), "no entry at a slew of 0.3294"),
])
def test_garbled_or_missing_liberty_fails(text, message):
    with pytest.raises(BenchError, match=message):
        hold_bench.cases(TYPICAL, text)


# judgement of one run

@pytest.mark.parametrize(("sense", "q_end", "kept"), [
    ("rise", 0.119, True), ("rise", 0.121, False), ("rise", 1.2, False),
    ("fall", 1.081, True), ("fall", 1.079, False), ("fall", 0.0, False)])
def test_kept_within_a_tenth_of_the_supply(sense, q_end, kept):
    stored = 1.2 if sense == "rise" else 0.0

    assert hold_bench.kept({"q_end": q_end, "q_stored": stored}, sense, 1.2) is kept


@pytest.mark.parametrize(("sense", "q_stored"), [("rise", 1.079), ("fall", 0.121)])
def test_lost_first_capture_fails(sense, q_stored):
    with pytest.raises(BenchError, match="first edge"):
        hold_bench.kept({"q_end": 0.6, "q_stored": q_stored}, sense, 1.2)


def test_missing_measure_fails():
    output = f"{schematic_bench.HEADER}\n\nq_end = 1.0e-01\n\n"

    with pytest.raises(BenchError, match="measures missing, first q_stored"):
        schematic_bench.measures_of(output, expected=hold_bench.DECK.measures)


# the extracted cell against the committed Liberty at each corner

@pytest.mark.parametrize("corner", characterise.load_corners(), ids=lambda corner: corner.name)
def test_hold_from_the_other_stored_level_within_the_limit(tmp_path, corner):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    netlist = schematic_bench.extracted_netlist(ROOT / "build" / "extracted" / "SSK_DFFR_X1.spice")
    text = (ROOT / "lib" / f"{liberty.library_name(characterise.load_settings(), corner)}.lib").read_text()
    found = hold_bench.cases(corner, text)

    results = hold_bench.run_all(found, netlist, tmp_path)

    wrong = [case.label for case, kept in zip(found, results) if kept != case.keeps]
    assert not wrong, "wrong side of the boundary: " + "; ".join(wrong)
