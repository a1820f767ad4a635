import math
import random
import re

import pytest

from ssvbb import schematic_bench as bench
from ssvbb import subckt
from ssvbb.characterise import Corner
from ssvbb.schematic_bench import BenchError

VDD = 1.2

# measure block of the typical corner as ngspice printed it
TYPICAL = """\
q_before_reset      =  1.200000e+00
q_in_reset          =  1.048386e-07
q_reset_max         =  1.062075e-03 at=  2.102500e-08
clk_q_rise          =  5.142113e-10 targ=  2.556421e-08 trig=  2.505000e-08
q_after_rise        =  1.200000e+00
clk_q_fall          =  5.796004e-10 targ=  3.562960e-08 trig=  3.505000e-08
q_after_fall        =  1.038992e-07
zero_sb_fall        =   3.70500e-08
zero_s_rise         =   4.70500e-08
zero_s_fall         =   2.47050e-07
zero_q_sleep_max    =  7.854828e-04 at=  4.707500e-08
zero_gck_sleep_max  =  4.060739e-03 at=  4.707500e-08
zero_sb_rise        =   2.57050e-07
zero_clk_at_wake    =  1.200000e+00
zero_q_wake_max     =  5.970052e-03 at=  2.570650e-07
zero_gck_wake_max   =  1.096605e-02 at=  2.570550e-07
zero_clk_q_wake     =  5.130145e-10 targ=  2.655630e-07 trig=  2.650500e-07
zero_q_after_wake   =  1.200000e+00
one_sb_fall         =   2.67050e-07
one_s_rise          =   2.77050e-07
one_s_fall          =   4.77050e-07
one_q_sleep_min     =  1.199076e+00 at=  2.670750e-07
one_gck_sleep_max   =  3.866891e-03 at=  2.770750e-07
one_sb_rise         =   4.87050e-07
one_clk_at_wake     =  1.200000e+00
one_q_wake_min      =  1.189684e+00 at=  4.770750e-07
one_gck_wake_max    =  9.321542e-03 at=  4.870450e-07
one_clk_q_wake      =  5.807961e-10 targ=  4.956308e-07 trig=  4.950500e-07
one_q_after_wake    =  1.022445e-07
""".splitlines()

# the rail readings and the RB stretches came later, so their lines are from a later run of the same corner
TYPICAL += """\
zero_vvdd_asleep    =  1.243173e+00
zero_vvss_asleep    =  6.000245e-01
zero_mb_asleep      =  6.000304e-01
one_vvdd_asleep     =  1.249040e+00
one_vvss_asleep     =  1.910381e-01
one_mb_asleep       =  1.249040e+00
asleep_sb_fall      =   5.07050e-07
asleep_s_rise       =   5.17050e-07
asleep_rb_fall      =   5.38050e-07
asleep_q_before_reset=  1.199998e+00
asleep_q_in_reset   =  5.362034e-06
asleep_rb_rise      =   5.58050e-07
asleep_q_after_max  =  1.818295e-03 at=  5.580350e-07
asleep_s_fall       =   5.77050e-07
asleep_wake_rb_fall =   5.79050e-07
asleep_wake_q_in_reset=  1.349113e-07
asleep_wake_rb_rise =   5.84050e-07
asleep_sb_rise      =   5.87050e-07
asleep_clk_at_wake  =  1.200000e+00
asleep_q_wake_max   =  5.897463e-03 at=  5.870650e-07
asleep_gck_wake_max =  7.397267e-03 at=  5.870450e-07
asleep_clk_q_wake   =  4.887223e-10 targ=  5.955387e-07 trig=  5.950500e-07
asleep_q_after_wake =  1.200000e+00
waking_sb_fall      =   5.97050e-07
waking_s_rise       =   6.07050e-07
waking_q_sleep_min  =  1.198752e+00 at=  6.002250e-07
waking_s_fall       =   6.47050e-07
waking_rb_fall      =   6.49050e-07
waking_q_in_reset   =  1.385022e-07
waking_rb_rise      =   6.54050e-07
waking_sb_rise      =   6.57050e-07
waking_clk_at_wake  =  1.200000e+00
waking_q_wake_max   =  5.899270e-03 at=  6.570650e-07
waking_gck_wake_max =  7.396701e-03 at=  6.570450e-07
waking_clk_q_wake   =  4.886738e-10 targ=  6.655387e-07 trig=  6.650500e-07
waking_q_after_wake =  1.200000e+00
""".splitlines()


def output(lines=TYPICAL):
    return "\n".join(["", "Circuit: ssk_dffr_x1 schematic", "No. of Data Rows : 50680",
                      "  Measurements for Transient Analysis", "", *lines, "", "ngspice-45 done", ""])


def with_value(name, value, lines=TYPICAL):
    # names of 21 characters and more run into the equals sign
    edited = [f"{name:<20}=  {value:e}" if line.split("=")[0].strip() == name else line for line in lines]
    assert edited != list(lines)
    return edited


def verdicts(lines=TYPICAL):
    return {verdict.name: verdict.passed for verdict in bench.judge(bench.measures_of(output(lines)), VDD)}


def failing(lines):
    return sorted(name for name, passed in verdicts(lines).items() if not passed)


# judging

def test_typical_output_passes_every_line():
    found = verdicts()
    assert len(found) == 10
    assert all(found.values())


@pytest.mark.parametrize("name, inside, outside, line", [
    ("q_after_rise", 0.9 * VDD + 1e-4, 0.9 * VDD - 1e-4, "capture"),
    ("q_in_reset", 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4, "reset"),
    ("one_q_sleep_min", 0.9 * VDD + 1e-4, 0.9 * VDD - 1e-4, "sleep holding 1"),
    ("zero_q_wake_max", 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4, "wake from 0 with CLK high"),
    ("one_gck_wake_max", 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4, "wake from 1 with CLK high"),
    ("zero_clk_at_wake", 0.9 * VDD + 1e-4, 0.9 * VDD - 1e-4, "wake from 0 with CLK high"),
    ("asleep_q_before_reset", 0.9 * VDD + 1e-4, 0.9 * VDD - 1e-4, "RB pulse asleep"),
    ("asleep_q_in_reset", 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4, "RB pulse asleep"),
    ("asleep_q_after_max", 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4, "RB pulse asleep"),
    ("asleep_q_wake_max", 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4, "RB pulse with S and SB low and Q = 0"),
    ("asleep_q_after_wake", 0.9 * VDD + 1e-4, 0.9 * VDD - 1e-4, "RB pulse with S and SB low and Q = 0"),
    ("waking_q_sleep_min", 0.9 * VDD + 1e-4, 0.9 * VDD - 1e-4, "short sleep holding 1"),
    ("waking_q_in_reset", 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4, "RB pulse with S and SB low and Q = 1"),
    ("waking_gck_wake_max", 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4, "RB pulse with S and SB low and Q = 1"),
    ("waking_q_after_wake", 0.9 * VDD + 1e-4, 0.9 * VDD - 1e-4, "RB pulse with S and SB low and Q = 1"),
])
def test_level_just_past_the_limit_fails(name, inside, outside, line):
    assert failing(with_value(name, inside)) == []
    assert failing(with_value(name, outside)) == [line]


def test_sleep_shorter_than_200_ns_fails():
    assert failing(with_value("zero_s_fall", 47.05e-9 + 199.99e-9)) == ["sleep holding 0"]


def test_sleep_entered_in_the_wrong_order_fails():
    assert failing(with_value("one_s_rise", 266.0e-9)) == ["sleep holding 1"]


def test_reset_asleep_that_leaves_q_high_fails():
    stuck = with_value("asleep_q_after_max", 1.199998, with_value("asleep_q_in_reset", 1.199998))
    assert failing(stuck) == ["RB pulse asleep"]

    # Q that falls in reset and comes back once RB rises
    assert failing(with_value("asleep_q_after_max", 1.199998)) == ["RB pulse asleep"]


@pytest.mark.parametrize("name, value, line", [
    ("asleep_q_after_wake", 1.349113e-07, "RB pulse with S and SB low and Q = 0"),
    ("waking_q_after_wake", 1.385022e-07, "RB pulse with S and SB low and Q = 1"),
    ("asleep_clk_q_wake", -1.2e-10, "RB pulse with S and SB low and Q = 0"),
    ("waking_clk_q_wake", -1.2e-10, "RB pulse with S and SB low and Q = 1"),
])
def test_wrong_capture_after_an_rb_pulse_fails(name, value, line):
    assert failing(with_value(name, value)) == [line]


@pytest.mark.parametrize("name, value, line", [
    ("asleep_rb_fall", 516.0e-9, "RB pulse asleep"),
    ("asleep_rb_rise", 578.0e-9, "RB pulse asleep"),
    ("asleep_wake_rb_fall", 576.0e-9, "RB pulse with S and SB low and Q = 0"),
    ("waking_rb_rise", 658.0e-9, "RB pulse with S and SB low and Q = 1"),
    ("waking_s_rise", 596.0e-9, "short sleep holding 1"),
])
def test_rb_pulse_outside_its_step_fails(name, value, line):
    assert failing(with_value(name, value)) == [line]


def test_rails_are_printed_not_judged():
    measures = bench.measures_of(output())
    lines = [bench.reading_line("typ_1p20V_25C", reading) for reading in bench.readings(measures)]
    assert lines == [
        "INFO typ_1p20V_25C late in the sleep holding 0: VVDD 1.243 V, VVSS 0.600 V, MB 0.600 V (printed, not judged)",
        "INFO typ_1p20V_25C late in the sleep holding 1: VVDD 1.249 V, VVSS 0.191 V, MB 1.249 V (printed, not judged)",
    ]
    assert failing(with_value("zero_vvdd_asleep", 0.0, with_value("one_vvss_asleep", 1.2))) == []


def test_lines_are_decided_by_values_not_order():
    shuffled = list(TYPICAL)
    random.Random(1).shuffle(shuffled)
    assert verdicts(shuffled) == verdicts()

    # the two captured levels swapped in place fail the capture line only
    swapped = with_value("q_after_fall", 1.2, with_value("q_after_rise", 1.038992e-07))
    assert failing(swapped) == ["capture"]


def test_clock_to_q_is_read_from_the_measure():
    measures = bench.measures_of(output())
    assert measures["clk_q_rise"] == pytest.approx(514.2113e-12)
    assert measures["clk_q_fall"] == pytest.approx(579.6004e-12)


# reading

def test_missing_measure_fails():
    lines = [line for line in TYPICAL if not line.startswith("clk_q_fall ")]
    with pytest.raises(BenchError, match="missing, first clk_q_fall"):
        bench.measures_of(output(lines))


@pytest.mark.parametrize("lines, message", [
    ([line.replace("1.048386e-07", "1.O48386e-07") for line in TYPICAL], "not a number"),
    ([line.replace("1.048386e-07", "failed") for line in TYPICAL], "failed"),
    ([line if not line.startswith("clk_q_fall") else "clk_q_fall          =" for line in TYPICAL], "unparsed line"),
    ([line.replace("1.048386e-07", "nan") for line in TYPICAL], "is nan"),
    ([*TYPICAL[:3], "Reference value :  2.505000e-08", *TYPICAL[3:]], "unparsed line"),
    ([*TYPICAL, TYPICAL[0]], "given twice"),
    ([*TYPICAL, "q_spare             =  1.0e+00"], "unexpected measure"),
])
def test_garbled_measure_block_fails(lines, message):
    with pytest.raises(BenchError, match=message):
        bench.measures_of(output(lines))


def test_output_without_a_measure_block_fails():
    text = output().replace("Measurements for Transient Analysis", "")
    with pytest.raises(BenchError, match="found 0"):
        bench.measures_of(text)


def test_ngspice_error_fails_even_with_every_measure():
    error = "Error: measure  clk_q_rise  trig(TRIG) : out of interval"
    with pytest.raises(BenchError, match="out of interval"):
        bench.measures_of(output(), error)
    with pytest.raises(BenchError, match="too small"):
        bench.measures_of("doAnalyses: TRAN:  Timestep too small\n" + output())


def test_nonzero_exit_fails():
    with pytest.raises(BenchError, match="status 1"):
        bench.measures_of(output(), "", 1)


# deck

def test_deck_measures_match_the_runner():
    names = re.findall(r"^\.measure tran (\w+)", bench.DECK.read_text(), re.MULTILINE)
    assert sorted(names) == sorted(bench.MEASURES)
    assert len(set(names)) == len(names)


def test_corner_lines_follow_the_title(tmp_path):
    library = tmp_path / "cornerMOSlv.lib"
    library.write_text(".LIB mos_ss\n.ENDL mos_ss\n")
    corner = Corner("slow_1p08V_125C", "ss", 1.08, 125)
    lines = bench.deck_text(corner, library).splitlines()
    assert lines[0].startswith("SSK_DFFR_X1 schematic:")
    assert lines[1:5] == [f".lib {library} mos_ss", f".include {bench.NETLIST}", ".param vdd=1.08", ".temp 125"]
    assert not any(line.lower().startswith((".lib", ".temp")) for line in lines[5:])

    second = bench.deck_text(corner, library, "extracted", bench.SECOND_DECK).splitlines()
    assert second[0] == "SSK_DFFR_X1 clock to Q: one capture of 1 and one of 0 after an early reset (extracted netlist)"
    assert second[1:5] == lines[1:5]

    library.write_text(".LIB mos_tt\n")
    with pytest.raises(BenchError, match="no section mos_ss"):
        bench.deck_text(corner, library)


# extracted against schematic

SCHEMATIC = {"typ_1p20V_25C": {"rise": 514e-12, "fall": 580e-12},
             "slow_1p08V_125C": {"rise": 830e-12, "fall": 934e-12}}
CORNERS = list(SCHEMATIC)


def scaled(factor, corner="typ_1p20V_25C", edge="rise"):
    figures = {name: dict(pair) for name, pair in SCHEMATIC.items()}
    figures[corner][edge] *= factor
    return figures


def compared(extracted, schematic=SCHEMATIC):
    rows = bench.ratios(schematic, extracted, CORNERS)
    orders = bench.order_checks(schematic, extracted, CORNERS)
    return ([f"{row.corner} {row.edge}" for row in rows if not row.passed],
            [check.label for check in orders if not check.passed])


# extracted figures of the layout before the clock stages were widened
OLD_LAYOUT = {"typ_1p20V_25C": {"rise": 911e-12, "fall": 1059e-12},
              "slow_1p08V_125C": {"rise": 1524e-12, "fall": 1773e-12}}


def test_slower_extracted_cell_passes():
    assert compared(SCHEMATIC) == ([], [])
    assert compared(scaled(1.2, edge="fall")) == ([], [])
    assert compared(OLD_LAYOUT) == ([], [])


@pytest.mark.parametrize("inside, outside", [(1.0 + 1e-6, 1.0 - 1e-6), (2.5 - 1e-6, 2.5 + 1e-6)])
def test_ratio_just_past_each_limit_fails(inside, outside):
    assert compared(scaled(inside, "slow_1p08V_125C", "fall")) == ([], [])
    assert compared(scaled(outside, "slow_1p08V_125C", "fall")) == (["slow_1p08V_125C fall"], [])


def test_three_times_as_slow_fails():
    tripled = {name: {edge: value * 3 for edge, value in pair.items()} for name, pair in SCHEMATIC.items()}
    failed, orders = compared(tripled)
    assert failed == [f"{corner} {edge}" for corner in CORNERS for edge in ("rise", "fall")]
    assert orders == []


@pytest.mark.parametrize("schematic_slower, extracted_slower", [
    ("fall", "fall"), ("rise", "rise"), ("fall", "rise"), ("rise", "fall"),
])
def test_slower_edge_must_agree(schematic_slower, extracted_slower):
    def pair(slower, fast, slow):
        return {"rise": slow, "fall": fast} if slower == "rise" else {"rise": fast, "fall": slow}

    # the extracted pair sits inside the ratio band in every order, so only the edge order decides
    schematic = {corner: pair(schematic_slower, 500e-12, 560e-12) for corner in CORNERS}
    extracted = {corner: pair(extracted_slower, 850e-12, 900e-12) for corner in CORNERS}
    failed, orders = compared(extracted, schematic)
    assert failed == []
    assert orders == ([] if schematic_slower == extracted_slower else CORNERS)


def test_rise_and_fall_swapped_fail():
    swapped = {name: {"rise": pair["fall"], "fall": pair["rise"]} for name, pair in SCHEMATIC.items()}
    assert compared(swapped) == (["typ_1p20V_25C fall", "slow_1p08V_125C fall"], CORNERS)

    slower = {name: {edge: value * 1.8 for edge, value in pair.items()} for name, pair in swapped.items()}
    assert compared(slower) == ([], CORNERS)


def test_missing_figure_fails():
    extracted = scaled(1.0)
    del extracted["typ_1p20V_25C"]["fall"]
    assert compared(extracted) == (["typ_1p20V_25C fall"], ["typ_1p20V_25C"])

    failed, orders = compared({"typ_1p20V_25C": SCHEMATIC["typ_1p20V_25C"]})
    assert failed == ["slow_1p08V_125C rise", "slow_1p08V_125C fall"]
    assert orders == ["slow_1p08V_125C"]

    row = bench.Ratio("typ_1p20V_25C", "rise", None, 514e-12)
    assert not row.passed
    assert "missing" in bench.ratio_line(row)


def test_figures_are_taken_from_the_capture_measures():
    measures = bench.measures_of(output())
    outcome = bench.Outcome(Corner("typ_1p20V_25C", "tt", 1.2, 25), None, "extracted", measures=measures)
    assert bench.figures_of([outcome]) == {"typ_1p20V_25C": {"rise": pytest.approx(514.2113e-12),
                                                             "fall": pytest.approx(579.6004e-12)}}
    assert bench.figures_of([bench.Outcome(outcome.corner, None, error="ngspice did not finish")]) == {}


# second source

SECOND_TYPICAL = """\
clock_to_q_rise     =  5.138760e-10 targ=  3.051388e-08 trig=  3.000000e-08
clock_to_q_fall     =  5.801200e-10 targ=  5.058012e-08 trig=  5.000000e-08
""".splitlines()

TESTBENCH_FIGURES = {"typ_1p20V_25C": {"rise": 514.2113e-12, "fall": 579.6004e-12}}


def second_output(lines=SECOND_TYPICAL):
    return output(lines).replace("ssk_dffr_x1 schematic", "ssk_dffr_x1 clock to q")


def agreed(second, testbench=TESTBENCH_FIGURES):
    corners = list(testbench)
    rows = bench.agreements(testbench, second, corners)
    orders = bench.order_checks(testbench, second, corners, ("the testbench", "the second deck"))
    return ([f"{row.corner} {row.edge}" for row in rows if not row.passed],
            [check.label for check in orders if not check.passed])


def second_figures(edge=None, factor=1.0, testbench=TESTBENCH_FIGURES):
    figures = {name: dict(pair) for name, pair in testbench.items()}
    if edge:
        figures["typ_1p20V_25C"][edge] *= factor
    return figures


def test_second_deck_output_is_read():
    measures = bench.measures_of(second_output(), expected=bench.SECOND_MEASURES)
    assert measures == {"clock_to_q_rise": pytest.approx(513.876e-12), "clock_to_q_fall": pytest.approx(580.12e-12)}

    outcome = bench.Outcome(Corner("typ_1p20V_25C", "tt", 1.2, 25), None, measures=measures, deck=bench.SECOND)
    assert agreed(bench.figures_of([outcome])) == ([], [])


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("inside, outside", [(1.05 - 1e-6, 1.05 + 1e-6), (0.95 + 1e-6, 0.95 - 1e-6)])
def test_second_figure_just_past_five_percent_fails(edge, inside, outside):
    assert agreed(second_figures(edge, inside)) == ([], [])
    assert agreed(second_figures(edge, outside)) == ([f"typ_1p20V_25C {edge}"], [])


def test_second_deck_with_rise_and_fall_swapped_fails():
    swapped = {name: {"rise": pair["fall"], "fall": pair["rise"]} for name, pair in TESTBENCH_FIGURES.items()}
    assert agreed(swapped) == (["typ_1p20V_25C rise", "typ_1p20V_25C fall"], ["typ_1p20V_25C"])

    # edges 3.5 % apart, as in the extracted cell at typ, stay within 5 % when swapped
    close = {"typ_1p20V_25C": {"rise": 839e-12, "fall": 869e-12}}
    assert agreed({"typ_1p20V_25C": {"rise": 869e-12, "fall": 839e-12}}, close) == ([], ["typ_1p20V_25C"])


def test_missing_second_figure_fails():
    second = second_figures()
    del second["typ_1p20V_25C"]["fall"]
    assert agreed(second) == (["typ_1p20V_25C fall"], ["typ_1p20V_25C"])
    assert agreed({}) == (["typ_1p20V_25C rise", "typ_1p20V_25C fall"], ["typ_1p20V_25C"])

    row = bench.Agreement("typ_1p20V_25C", "rise", 514e-12, None)
    assert not row.passed
    assert "missing" in bench.agreement_line(row)

    lines = [line for line in SECOND_TYPICAL if not line.startswith("clock_to_q_fall")]
    with pytest.raises(BenchError, match="missing, first clock_to_q_fall"):
        bench.measures_of(second_output(lines), expected=bench.SECOND_MEASURES)


@pytest.mark.parametrize("lines, stderr, message", [
    ([line.replace("5.138760e-10", "5.13876Oe-10") for line in SECOND_TYPICAL], "", "not a number"),
    (["clock_to_q_rise     =  failed", SECOND_TYPICAL[1]], "", "failed"),
    (["clock_to_q_rise     =", SECOND_TYPICAL[1]], "", "unparsed line"),
    ([*SECOND_TYPICAL, TYPICAL[3]], "", "unexpected measure clk_q_rise"),
    ([*SECOND_TYPICAL, SECOND_TYPICAL[0]], "", "given twice"),
    (SECOND_TYPICAL, "Error: measure  clock_to_q_fall  targ : out of interval", "out of interval"),
])
def test_garbled_second_output_fails(lines, stderr, message):
    with pytest.raises(BenchError, match=message):
        bench.measures_of(second_output(lines), stderr, expected=bench.SECOND_MEASURES)


def test_testbench_output_is_not_taken_for_the_second_deck():
    with pytest.raises(BenchError, match="unexpected measure"):
        bench.measures_of(output(), expected=bench.SECOND_MEASURES)


def test_second_report_fails_on_a_failed_run(capsys):
    corner = Corner("typ_1p20V_25C", "tt", 1.2, 25)
    testbench = bench.Outcome(corner, None, measures=bench.measures_of(output()))
    second = bench.Outcome(corner, None, measures=bench.measures_of(second_output(), expected=bench.SECOND_MEASURES),
                           deck=bench.SECOND)
    assert not bench.report_second([testbench, second], [corner])
    assert capsys.readouterr().out.count("PASS") == 3

    failed = bench.Outcome(corner, None, error="ngspice did not finish in 600 s", deck=bench.SECOND)
    assert bench.report_second([testbench, failed], [corner])
    assert "missing" in capsys.readouterr().out


def test_second_deck_measures_and_title():
    text = bench.SECOND_DECK.read_text()
    names = re.findall(r"^\.meas tran (\w+)", text, re.MULTILINE)
    assert sorted(names) == sorted(bench.SECOND_MEASURES)
    assert text.splitlines()[0].startswith("SSK_DFFR_X1 clock to Q")
    assert not re.search(r"^\.(lib|temp|include|param)\b", text, re.IGNORECASE | re.MULTILINE)
    assert bench.probes_of(text) == []


# stopped clock

STOPPED_TYPICAL = """\
high_clk_at_sb_fall =  1.200000e+00
high_clk_min        =  1.200000e+00 at=  3.001872e-05
high_gck_min        =  1.199777e+00 at=  2.093424e-08
high_q_min          =  1.199990e+00 at=  2.093424e-08
high_mb_end         =  4.160225e-06
high_ma_end         =  1.199996e+00
high_en_fall        =   3.00203e-05
high_clk_at_en_fall =  0.000000e+00
high_s_rise         =   3.00271e-05
high_q_entry_min    =  1.198887e+00 at=  3.002022e-05
high_gck_entry_max  =  3.309887e-02 at=  3.002255e-05
low_clk_at_sb_fall  =  1.200000e+00
low_clk_min         =  1.200000e+00 at=  6.007549e-05
low_gck_min         =  1.199695e+00 at=  3.008180e-05
low_q_max           =  2.042955e-05 at=  3.008549e-05
low_mb_end          =  1.200000e+00
low_ma_end          =  1.165789e-07
low_en_fall         =   6.00803e-05
low_clk_at_en_fall  =  0.000000e+00
low_s_rise          =   6.00870e-05
low_q_entry_max     =  1.113296e-03 at=  6.008035e-05
low_gck_entry_max   =  2.086307e-02 at=  6.008245e-05
low_q_end           =  6.509915e-07
""".splitlines()

# slow corner with the footer of the master on SB instead of EN
FOOTER_ON_SB = """\
high_clk_at_sb_fall =  1.080000e+00
high_clk_min        =  1.080000e+00 at=  3.001827e-05
high_gck_min        =  1.079531e+00 at=  2.074261e-08
high_q_min          =  -2.955916e-03 at=  2.643327e-05
high_mb_end         =  5.900037e-01
high_ma_end         =  1.079999e+00
high_en_fall        =   3.00205e-05
high_clk_at_en_fall =  0.000000e+00
high_s_rise         =   3.00271e-05
high_q_entry_min    =  -9.554541e-04 at=  3.002022e-05
high_gck_entry_max  =  6.389284e-02 at=  3.002214e-05
low_clk_at_sb_fall  =  1.080000e+00
low_clk_min         =  1.080000e+00 at=  6.007495e-05
low_gck_min         =  1.078668e+00 at=  3.008156e-05
low_q_max           =  9.763010e-06 at=  3.008156e-05
low_mb_end          =  1.080312e+00
low_ma_end          =  9.695859e-01
low_en_fall         =   6.00805e-05
low_clk_at_en_fall  =  0.000000e+00
low_s_rise          =   6.00870e-05
low_q_entry_max     =  1.042146e-03 at=  6.008707e-05
low_gck_entry_max   =  6.561027e-02 at=  6.008212e-05
low_q_end           =  5.470315e-06
""".splitlines()


def stopped_output(lines=STOPPED_TYPICAL):
    return output(lines).replace("ssk_dffr_x1 schematic", "ssk_dffr_x1 stopped clock")


def stopped_failing(lines, vdd=VDD):
    measures = bench.measures_of(stopped_output(lines), expected=bench.STOPPED_MEASURES)
    return sorted(verdict.name for verdict in bench.judge_stopped(measures, vdd) if not verdict.passed)


def test_stopped_clock_output_passes_every_line():
    measures = bench.measures_of(stopped_output(), expected=bench.STOPPED_MEASURES)
    found = bench.judge_stopped(measures, VDD)
    assert len(found) == 4
    assert all(verdict.passed for verdict in found)


@pytest.mark.parametrize("name, inside, outside, line", [
    ("high_q_min", 0.9 * VDD + 1e-4, 0.9 * VDD - 1e-4, "stopped clock holding 1"),
    ("low_q_max", 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4, "stopped clock holding 0"),
    ("high_gck_min", 0.9 * VDD + 1e-4, 0.9 * VDD - 1e-4, "stopped clock holding 1"),
    ("low_clk_min", 0.9 * VDD + 1e-4, 0.9 * VDD - 1e-4, "stopped clock holding 0"),
    ("high_clk_at_en_fall", 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4, "sleep entry after the stop holding 1"),
    ("high_q_entry_min", 0.9 * VDD + 1e-4, 0.9 * VDD - 1e-4, "sleep entry after the stop holding 1"),
    ("low_gck_entry_max", 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4, "sleep entry after the stop holding 0"),
    ("low_q_end", 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4, "sleep entry after the stop holding 0"),
])
def test_stopped_clock_level_just_past_the_limit_fails(name, inside, outside, line):
    assert stopped_failing(with_value(name, inside, STOPPED_TYPICAL)) == []
    assert stopped_failing(with_value(name, outside, STOPPED_TYPICAL)) == [line]


def test_footer_on_sb_fails_the_stop_holding_1():
    assert stopped_failing(FOOTER_ON_SB, 1.08) == ["sleep entry after the stop holding 1", "stopped clock holding 1"]


def test_sleep_entry_before_en_falls_fails():
    early = with_value("low_s_rise", 60.08e-6, STOPPED_TYPICAL)
    assert stopped_failing(early) == ["sleep entry after the stop holding 0"]


def test_master_is_printed_not_judged():
    measures = bench.measures_of(stopped_output(), expected=bench.STOPPED_MEASURES)
    lines = [bench.reading_line("typ_1p20V_25C", reading) for reading in bench.stopped_readings(measures)]
    assert lines == [
        "INFO typ_1p20V_25C end of the stop holding 1: MB 0.000 V, MA 1.200 V (printed, not judged)",
        "INFO typ_1p20V_25C end of the stop holding 0: MB 1.200 V, MA 0.000 V (printed, not judged)",
    ]
    assert stopped_failing(with_value("high_mb_end", 0.6, STOPPED_TYPICAL)) == []


def test_missing_stopped_clock_measure_fails():
    lines = [line for line in STOPPED_TYPICAL if not line.startswith("high_q_min ")]
    with pytest.raises(BenchError, match="missing, first high_q_min"):
        bench.measures_of(stopped_output(lines), expected=bench.STOPPED_MEASURES)


@pytest.mark.parametrize("lines, stderr, message", [
    ([line.replace("1.199990e+00", "1.19999Oe+00") for line in STOPPED_TYPICAL], "", "not a number"),
    ([line.replace("2.042955e-05", "failed") for line in STOPPED_TYPICAL], "", "failed"),
    ([line if not line.startswith("low_q_max") else "low_q_max           =" for line in STOPPED_TYPICAL], "",
     "unparsed line"),
    ([*STOPPED_TYPICAL, TYPICAL[0]], "", "unexpected measure q_before_reset"),
    ([*STOPPED_TYPICAL, STOPPED_TYPICAL[3]], "", "given twice"),
    (STOPPED_TYPICAL, "Error: measure  low_q_end  find : out of interval", "out of interval"),
])
def test_garbled_stopped_clock_output_fails(lines, stderr, message):
    with pytest.raises(BenchError, match=message):
        bench.measures_of(stopped_output(lines), stderr, expected=bench.STOPPED_MEASURES)


def test_stopped_clock_deck_measures_and_title():
    text = bench.STOPPED_DECK.read_text()
    names = re.findall(r"^\.measure tran (\w+)", text, re.MULTILINE)
    assert sorted(names) == sorted(bench.STOPPED_MEASURES)
    assert len(set(names)) == len(names)
    assert text.splitlines()[0].startswith("SSK_DFFR_X1 stopped clock")
    assert not re.search(r"^\.(lib|temp|include|param)\b", text, re.IGNORECASE | re.MULTILINE)
    assert re.search(r"^set num_threads=1$", text, re.MULTILINE)


def seconds(text):
    return float(text.rstrip("pnu")) * {"p": 1e-12, "n": 1e-9, "u": 1e-6}.get(text[-1], 1)


@pytest.mark.parametrize("deck", [bench.DECK, bench.STOPPED_DECK])
def test_last_measure_is_a_find_after_every_window(deck):
    measures = re.findall(r"^\.measure tran .*$", deck.read_text(), re.MULTILINE)
    last = re.fullmatch(r"\.measure tran \w+ find v\(q\) at=(\S+)", measures[-1])
    assert last
    ends = [seconds(end) for measure in measures for end in re.findall(r"\b(?:to|at)=(\S+)", measure)]
    stop = seconds(re.search(r"^tran \S+ (\S+)", deck.read_text(), re.MULTILINE).group(1))
    assert max(ends) == seconds(last.group(1)) < stop


def test_report_runs_both_judged_decks(capsys, tmp_path):
    corner = Corner("typ_1p20V_25C", "tt", 1.2, 25)
    testbench = bench.Outcome(corner, tmp_path, measures=bench.measures_of(output()))
    stopped = bench.Outcome(corner, tmp_path, deck=bench.STOPPED,
                            measures=bench.measures_of(stopped_output(), expected=bench.STOPPED_MEASURES))
    assert not bench.report([testbench, stopped])
    printed = capsys.readouterr().out
    assert printed.count("\nPASS ") == 14
    assert printed.count("\nINFO ") == 4
    assert "FAIL" not in printed

    failed = bench.Outcome(corner, tmp_path, error="3 measures missing, first high_q_min", deck=bench.STOPPED)
    assert bench.report([testbench, failed])
    assert "FAIL schematic typ_1p20V_25C ssk_dffr_x1_stopped_clock.sp: 3 measures missing" in capsys.readouterr().out


def test_comparison_reads_the_testbench_only(capsys):
    corner = Corner("typ_1p20V_25C", "tt", 1.2, 25)
    stopped = bench.measures_of(stopped_output(), expected=bench.STOPPED_MEASURES)
    outcomes = [bench.Outcome(corner, None, kind, measures=measures, deck=deck)
                for kind in ("schematic", "extracted")
                for measures, deck in ((bench.measures_of(output()), bench.TESTBENCH), (stopped, bench.STOPPED))]
    assert not bench.report_comparison(outcomes, [corner])
    assert "missing" not in capsys.readouterr().out


# netlist checks

EXTRACTED = """\
* SSK_DFFR_X1, extracted
.subckt SSK_DFFR_X1 CLK D RB S SB Q VDD VSS
X0 gck gckb VDD VDD sg13_lv_pmos ad=57f pd=0.68u w=0.3u l=0.13u
X1 Q sx
+ VSS VSS sg13_lv_nmos w=0.37u l=0.13u
X2 MB MA VVDD VDD sg13_lv_pmos w=0.3u l=0.13u
X3 VVSS EN VSS VSS sg13_lv_nmos w=0.45u l=0.13u
Cw0 gck VSS 1.2e-15
.ends SSK_DFFR_X1
"""


def netlist(text):
    return bench.Netlist("extracted", "SSK_DFFR_X1.spice", text)


def test_nodes_and_ports_are_read_across_continuations():
    ports, nodes = bench.subckt_of(EXTRACTED)
    assert ports == ("clk", "d", "rb", "s", "sb", "q", "vdd", "vss")
    assert {"gck", "gckb", "sx"} <= nodes
    assert "sg13_lv_nmos" not in nodes


def test_schematic_and_extracted_pass_the_netlist_check():
    ports, _ = bench.subckt_of(bench.schematic_netlist().text)
    for decks in [(bench.TESTBENCH,), (bench.TESTBENCH, bench.STOPPED),
                  (bench.TESTBENCH, bench.STOPPED, bench.SECOND)]:
        bench.check_netlist(bench.schematic_netlist(), ports, decks)
        bench.check_netlist(netlist(EXTRACTED), ports, decks)


def test_missing_probe_node_is_named():
    ports, _ = bench.subckt_of(EXTRACTED)
    renamed = EXTRACTED.replace("gck ", "n12 ")
    message = r"ssk_dffr_x1_schematic.sp probes v\(xdut.gck\), but SSK_DFFR_X1 has no node gck"
    with pytest.raises(BenchError, match=message):
        bench.check_netlist(netlist(renamed), ports)

    message = r"ssk_dffr_x1_stopped_clock.sp probes v\(xdut.en\), but SSK_DFFR_X1 has no node en"
    with pytest.raises(BenchError, match=message):
        bench.check_netlist(netlist(EXTRACTED.replace(" EN ", " n7 ")), ports)


def test_other_port_order_fails():
    ports, _ = bench.subckt_of(EXTRACTED)
    with pytest.raises(BenchError, match="ports of SSK_DFFR_X1 are d clk"):
        bench.check_netlist(netlist(EXTRACTED.replace("CLK D RB", "D CLK RB")), ports)
    with pytest.raises(BenchError, match="no .subckt SSK_DFFR_X1"):
        bench.check_netlist(netlist(EXTRACTED.replace("SSK_DFFR_X1 CLK", "SSK_DFF CLK")), ports)


def test_corners_are_chosen_by_name():
    corners = [Corner("typ_1p20V_25C", "tt", 1.2, 25), Corner("slow_1p08V_125C", "ss", 1.08, 125)]
    assert bench.chosen(corners, None) == corners
    assert bench.chosen(corners, "slow_1p08V_125C") == corners[1:]
    with pytest.raises(BenchError, match="unknown corner fast"):
        bench.chosen(corners, "typ_1p20V_25C,fast")


# against the kit flip-flop

KIT_SECOND_TYPICAL = """\
clock_to_q_rise     =  1.918834e-10 targ=  3.019188e-08 trig=  3.000000e-08
clock_to_q_fall     =  1.901265e-10 targ=  5.019013e-08 trig=  5.000000e-08
""".splitlines()

OURS = {"typ_1p20V_25C": {"rise": 830e-12, "fall": 828e-12}, "slow_1p08V_125C": {"rise": 1376e-12, "fall": 1369e-12}}
KIT_FIGURES = {"typ_1p20V_25C": {"rise": 192e-12, "fall": 190e-12},
               "slow_1p08V_125C": {"rise": 292e-12, "fall": 294e-12}}


def kit_rows(ours=OURS, kit=KIT_FIGURES):
    return {(row.corner, row.edge): row for row in bench.kit_ratios(ours, kit, list(ours))}


def kit_outcomes(ours_lines=SECOND_TYPICAL, kit_lines=KIT_SECOND_TYPICAL, kit_error=""):
    corner = Corner("typ_1p20V_25C", "tt", 1.2, 25)
    ours = bench.Outcome(corner, None, "extracted", deck=bench.SECOND,
                         measures=bench.measures_of(second_output(ours_lines), expected=bench.SECOND_MEASURES))
    if kit_error:
        kit = bench.Outcome(corner, None, "extracted", error=kit_error, deck=bench.KIT_SECOND)
    else:
        kit = bench.Outcome(corner, None, "extracted", deck=bench.KIT_SECOND,
                            measures=bench.measures_of(second_output(kit_lines), expected=bench.SECOND_MEASURES))
    return [ours, kit], [corner]


def test_kit_ratios_of_each_edge_and_of_the_slower_edges():
    rows = kit_rows()
    assert rows["typ_1p20V_25C", "rise"].value == pytest.approx(830 / 192)
    assert rows["typ_1p20V_25C", "fall"].value == pytest.approx(828 / 190)
    assert rows["typ_1p20V_25C", "slower"].value == pytest.approx(830 / 192)

    # rise is slower in ours and fall in the kit, so each cell gives its own slower edge
    assert rows["slow_1p08V_125C", "slower"].ours == pytest.approx(1376e-12)
    assert rows["slow_1p08V_125C", "slower"].kit == pytest.approx(294e-12)
    assert rows["slow_1p08V_125C", "slower"].value == pytest.approx(1376 / 294)


@pytest.mark.parametrize("rise, fall", [(500e-12, 600e-12), (600e-12, 500e-12)])
def test_slower_edge_is_picked_in_either_order(rise, fall):
    assert bench.slower_of({"rise": rise, "fall": fall}) == 600e-12
    ours = {"typ_1p20V_25C": {"rise": rise, "fall": fall}}
    kit = {"typ_1p20V_25C": {"rise": fall / 4, "fall": rise / 4}}
    assert kit_rows(ours, kit)["typ_1p20V_25C", "slower"].value == pytest.approx(4.0)


def test_missing_edge_leaves_no_slower_edge():
    assert bench.slower_of({"rise": 500e-12}) is None
    assert bench.slower_of({}) is None
    rows = kit_rows(OURS, {"typ_1p20V_25C": {"rise": 192e-12}})
    assert rows["typ_1p20V_25C", "rise"].value == pytest.approx(830 / 192)
    assert rows["typ_1p20V_25C", "fall"].value is None
    assert rows["typ_1p20V_25C", "slower"].value is None
    assert rows["slow_1p08V_125C", "slower"].value is None
    assert "missing" in bench.kit_ratio_line(rows["typ_1p20V_25C", "fall"])


@pytest.mark.parametrize("value, met", [(2.5 - 1e-6, True), (2.5 + 1e-6, False)])
def test_aim_of_two_and_a_half_just_past(value, met):
    assert bench.aim_met(value, bench.KIT_AIM) is met
    row = bench.KitRatio("typ_1p20V_25C", "slower", value * 200e-12, 200e-12)
    line = bench.kit_aim_line(row, "extracted")
    assert line.startswith("AIM met " if met else "AIM not met ")
    assert "figure from" not in line


def test_aim_line_names_a_schematic_figure_and_a_missing_one():
    row = bench.KitRatio("typ_1p20V_25C", "slower", 514e-12, 192e-12)
    assert bench.kit_aim_line(row, "schematic").endswith(", figure from the schematic")
    assert bench.aim_met(None, bench.KIT_AIM) is False
    missing = bench.kit_aim_line(bench.KitRatio("typ_1p20V_25C", "slower", 514e-12, None), "extracted")
    assert missing.startswith("FAIL typ_1p20V_25C: a clock to Q figure is missing")


def test_unmet_aim_leaves_the_run_passing(capsys):
    outcomes, corners = kit_outcomes()
    assert not bench.report_kit(outcomes, corners, "extracted")
    printed = capsys.readouterr().out
    assert "AIM not met typ_1p20V_25C: slower clock to Q 580 ps over the kit's 192 ps is 3.023" in printed
    assert "(extracted netlist)" in printed


def test_missing_kit_figure_fails_the_run(capsys):
    outcomes, corners = kit_outcomes(kit_error="ngspice did not finish in 600 s")
    assert bench.report_kit(outcomes, corners, "extracted")
    printed = capsys.readouterr().out
    assert "FAIL typ_1p20V_25C: a clock to Q figure is missing" in printed
    assert "AIM" not in printed

    assert bench.report_kit(outcomes[:1], corners, "schematic")


def test_missing_or_garbled_kit_measure_fails():
    lines = [line for line in KIT_SECOND_TYPICAL if not line.startswith("clock_to_q_fall")]
    with pytest.raises(BenchError, match="missing, first clock_to_q_fall"):
        bench.measures_of(second_output(lines), expected=bench.KIT_SECOND.measures)
    with pytest.raises(BenchError, match="not a number"):
        bench.measures_of(second_output([line.replace("1.901265e-10", "1.9O1265e-10") for line in KIT_SECOND_TYPICAL]),
                          expected=bench.KIT_SECOND.measures)


def sources(text):
    return {words[0]: " ".join(words[1:]) for words in (line.split() for line in subckt.logical_lines(text))
            if words[0].lower().startswith(("v_", "c_"))}


def test_kit_deck_has_the_stimulus_of_the_second_deck():
    ours, kit = bench.SECOND_DECK.read_text(), bench.KIT_SECOND_DECK.read_text()
    expected = sources(ours)
    del expected["v_s"], expected["v_sb"]
    expected["v_reset_b"] = expected.pop("v_rb").replace("rb 0", "reset_b 0")
    assert sources(kit) == expected

    assert re.findall(r"^\.meas tran .*$", kit, re.MULTILINE) == re.findall(r"^\.meas tran .*$", ours, re.MULTILINE)
    assert re.findall(r"^tran .*$", kit, re.MULTILINE) == re.findall(r"^tran .*$", ours, re.MULTILINE)
    assert re.search(r"^xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1$", kit, re.MULTILINE)
    assert kit.splitlines()[0].startswith("sg13g2_dfrbp_1 clock to Q")
    assert not re.search(r"^\.(lib|temp|include|param)\b", kit, re.IGNORECASE | re.MULTILINE)
    assert re.search(r"^set num_threads=1$", kit, re.MULTILINE)


# kit netlist

KIT_NETLIST = """\
* sg13g2_dfrbp_1, extracted
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
X5 clkneg CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X8 Q_N net5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X15 Q net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X17 net10 D db VSS sg13_lv_nmos w=0.42u l=0.13u
X24 net2 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ends
"""


def kit_netlist(text=KIT_NETLIST):
    return bench.Netlist("extracted", "sg13g2_dfrbp_1.spice", text, bench.KIT_CELL)


def test_kit_netlist_passes_with_its_ports():
    bench.check_netlist(kit_netlist(), bench.KIT_PORTS, (bench.KIT_SECOND,))
    assert kit_netlist().file == "sg13g2_dfrbp_1.spice"


@pytest.mark.parametrize("text, message", [
    (KIT_NETLIST.replace("Q Q_N CLK", "Q_N Q CLK"), "ports of sg13g2_dfrbp_1 are q_n q clk"),
    (KIT_NETLIST.replace("RESET_B VDD VSS\n", "RESET_B VDD\n"), "ports of sg13g2_dfrbp_1 are q q_n clk d reset_b vdd,"),
    (KIT_NETLIST.replace(".subckt sg13g2_dfrbp_1", ".subckt sg13g2_dfrbp_2"), "no .subckt sg13g2_dfrbp_1"),
    ("", "no .subckt sg13g2_dfrbp_1"),
])
def test_kit_netlist_with_other_ports_or_cell_fails(text, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        bench.check_netlist(kit_netlist(text), bench.KIT_PORTS, (bench.KIT_SECOND,))


def test_missing_kit_netlist_fails_before_any_run(tmp_path, capsys):
    missing = tmp_path / "sg13g2_dfrbp_1.spice"
    with pytest.raises(BenchError, match="No such file"):
        bench.extracted_netlist(missing, bench.KIT_CELL)
    for mode in ("--second", "--power"):
        assert bench.main([mode, "--kit-netlist", str(missing), "--work", str(tmp_path / "work")]) == 1
        assert f"{missing}: No such file" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


def test_kit_netlist_with_wrong_ports_fails_before_any_run(tmp_path, capsys):
    wrong = tmp_path / "kit.spice"
    wrong.write_text(KIT_NETLIST.replace("Q Q_N CLK", "Q_N Q CLK"))
    assert bench.main(["--power", "--kit-netlist", str(wrong), "--work", str(tmp_path / "work")]) == 1
    assert "ports of sg13g2_dfrbp_1 are q_n q clk" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("argv", [
    ["--kit-netlist", "kit.spice"], ["--compare", "--kit-netlist", "kit.spice"],
    ["--power", "--second"], ["--power", "--compare"],
])
def test_options_that_do_not_go_together_fail(argv):
    with pytest.raises(SystemExit):
        bench.arguments(argv)


# static power

TYPICAL_PORTS = ("clk", "d", "rb", "s", "sb", "q", "vdd", "vss")

# .op of the extracted cell asleep holding 0 at typ_1p20V_25C, and the levels at the end of its transient
ASLEEP_OP = """\
static i_clk 2.61039E-11
static i_d 1.86817E-12
static i_rb -8.07453E-12
static i_s -3.46251E-14
static i_sb 5.97191E-12
static i_vdd -1.80357E-10
static i_vss 1.54523E-10
static v_q 7.37581E-08
""".splitlines()
ASLEEP_ENDS = {"end_clk": 0.0, "end_d": 0.0, "end_q": 7.375807e-08, "end_rb": 1.2, "end_s": 1.2, "end_sb": 0.0,
               "end_vdd": 1.2, "end_vss": 0.0}

# .op of the kit holding 0 at slow_1p08V_125C
KIT_OP = """\
static i_clk 5.09335E-12
static i_d 1.6459E-12
static i_reset_b -5.07962E-12
static i_vdd -2.17811E-09
static i_vss 2.17645E-09
static v_q 6.54335E-07
static v_q_n 1.08
""".splitlines()
KIT_ENDS = {"end_clk": 0.0, "end_d": 0.0, "end_q": 6.5e-07, "end_q_n": 1.08, "end_reset_b": 1.08, "end_vdd": 1.08,
            "end_vss": 0.0}


def op_output(lines=ASLEEP_OP):
    return "\n".join(["", "Circuit: ssk_dffr_x1 static power", "No. of Data Rows : 1", *lines, "ngspice-45 done", ""])


def statics(lines=ASLEEP_OP, stderr="", run=bench.ASLEEP, ports=TYPICAL_PORTS):
    return bench.statics_of(op_output(lines), stderr, 0, bench.static_expected(run, ports))


def settled(run=bench.ASLEEP, state=0, lines=ASLEEP_OP, ends=None, ports=TYPICAL_PORTS, vdd=1.2):
    corner = Corner("typ_1p20V_25C" if vdd == 1.2 else "slow_1p08V_125C", "tt" if vdd == 1.2 else "ss", vdd,
                    25 if vdd == 1.2 else 125)
    values = statics(lines, run=run, ports=ports)
    static = bench.Static(corner, run, state, None, "extracted")
    static.delivered = bench.delivered_of(values, ASLEEP_ENDS if ends is None else ends, ports, run)
    static.levels = {port: values[f"v_{port}"] for port, _ in run.outputs}
    return static


def test_operating_point_is_read():
    values = statics()
    assert values["i_vdd"] == pytest.approx(-1.80357e-10)
    assert values["v_q"] == pytest.approx(7.37581e-08)
    assert sorted(values) == sorted(["i_clk", "i_d", "i_rb", "i_s", "i_sb", "i_vdd", "i_vss", "v_q"])

    kit = statics(KIT_OP, run=bench.KIT, ports=bench.KIT_PORTS)
    assert kit["v_q_n"] == 1.08


def test_power_is_what_every_source_delivers():
    static = settled()
    assert static.delivered["vdd"] == pytest.approx(216.43, abs=0.01)
    assert static.delivered["rb"] == pytest.approx(9.69, abs=0.01)
    assert static.delivered["s"] == pytest.approx(0.04155, abs=1e-4)
    # sources at 0 V deliver nothing, whatever their current
    assert static.delivered["clk"] == static.delivered["vss"] == static.delivered["d"] == 0.0
    assert static.power == pytest.approx(226.16, abs=0.01)
    assert all(check.passed for check in bench.static_checks(static, 1.2))

    kit = settled(bench.KIT, 0, KIT_OP, KIT_ENDS, bench.KIT_PORTS, 1.08)
    assert kit.power == pytest.approx(1.08 * (2.17811e-9 + 5.07962e-12) * 1e12)
    assert [check.label for check in bench.static_checks(kit, 1.08)] == ["Q", "Q_N", "power"]
    assert all(check.passed for check in bench.static_checks(kit, 1.08))


def with_static(name, value, lines=ASLEEP_OP):
    assert any(line.split()[1] == name for line in lines)
    return [f"static {name} {value:g}" if line.split()[1] == name else line for line in lines]


def failed_labels(static, vdd=1.2):
    return [check.label for check in bench.static_checks(static, vdd) if not check.passed]


@pytest.mark.parametrize("state, inside, outside", [(0, 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4),
                                                    (1, 0.9 * VDD + 1e-4, 0.9 * VDD - 1e-4)])
def test_settled_q_just_past_ten_percent_fails(state, inside, outside):
    assert failed_labels(settled(state=state, lines=with_static("v_q", inside))) == []
    assert failed_labels(settled(state=state, lines=with_static("v_q", outside))) == ["Q"]


@pytest.mark.parametrize("state, q, q_n", [(0, 6.5e-7, 1.08), (1, 1.08, 6.5e-7)])
def test_kit_q_n_must_hold_the_complement(state, q, q_n):
    lines = with_static("v_q_n", q_n, with_static("v_q", q, KIT_OP))
    kit = settled(bench.KIT, state, lines, KIT_ENDS, bench.KIT_PORTS, 1.08)
    assert failed_labels(kit, 1.08) == []

    # both outputs at the level of Q
    lines = with_static("v_q_n", q, with_static("v_q", q, KIT_OP))
    kit = settled(bench.KIT, state, lines, KIT_ENDS, bench.KIT_PORTS, 1.08)
    assert failed_labels(kit, 1.08) == ["Q_N"]

    # Q and Q_N swapped
    lines = with_static("v_q_n", q, with_static("v_q", q_n, KIT_OP))
    kit = settled(bench.KIT, state, lines, KIT_ENDS, bench.KIT_PORTS, 1.08)
    assert failed_labels(kit, 1.08) == ["Q", "Q_N"]


@pytest.mark.parametrize("current", [1.80357e-10, 0.0])
def test_power_that_is_not_positive_fails(current):
    lines = [line for line in ASLEEP_OP if line.split()[1] in ("i_vdd", "v_q")]
    lines += [f"static i_{port} 0" for port in ("clk", "d", "rb", "s", "sb", "vss")]
    static = settled(lines=with_static("i_vdd", current, lines))
    assert failed_labels(static) == ["power"]


def test_power_that_is_not_finite_fails():
    static = settled()
    static.delivered = dict(static.delivered, vdd=math.inf)
    assert failed_labels(static) == ["power"]
    static.delivered = dict(static.delivered, vdd=math.nan)
    assert failed_labels(static) == ["power"]


@pytest.mark.parametrize("lines, stderr, message", [
    ([line for line in ASLEEP_OP if not line.startswith("static i_vdd")], "", "missing, first i_vdd"),
    ([line for line in ASLEEP_OP if not line.startswith("static v_q")], "", "missing, first v_q"),
    ([line.replace("-1.80357E-10", "$&i(v_vdd)") for line in ASLEEP_OP], "", "not a number"),
    ([line.replace("-1.80357E-10", "nan") for line in ASLEEP_OP], "", "is nan"),
    ([*ASLEEP_OP, "static i_vdd"], "", "unparsed line"),
    ([*ASLEEP_OP, "static i_vdd -1.8e-10 A"], "", "unparsed line"),
    ([*ASLEEP_OP, ASLEEP_OP[0]], "", "given twice"),
    ([*ASLEEP_OP, "static v_q_n 1.2"], "", "unexpected measure v_q_n"),
    (ASLEEP_OP, "Error: no such vector i(v_vdd)", "no such vector"),
    (ASLEEP_OP, "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed", "did not converge"),
    (ASLEEP_OP, "Note: Starting source stepping", "did not converge"),
    (ASLEEP_OP, "Note: Transient op started", "did not converge"),
])
def test_garbled_or_doubtful_operating_point_fails(lines, stderr, message):
    with pytest.raises(BenchError, match=message):
        statics(lines, stderr)


def test_operating_point_of_a_failed_run_fails():
    with pytest.raises(BenchError, match="status 1"):
        bench.statics_of(op_output(), "", 1, bench.static_expected(bench.ASLEEP, TYPICAL_PORTS))
    with pytest.raises(BenchError, match="missing"):
        statics([])


@pytest.mark.parametrize("first, second", [(226.2, 213.3), (213.3, 226.2)])
def test_mean_of_two_states_in_either_order(first, second):
    assert bench.mean_of([first, second]) == pytest.approx(219.75)


def test_mean_with_a_missing_state_is_missing():
    assert bench.mean_of([226.2, None]) is None
    assert bench.mean_of([None, 226.2]) is None
    assert bench.mean_of([]) is None


@pytest.mark.parametrize("factor, passed", [(1.15 - 1e-6, True), (1.15 + 1e-6, False),
                                            (0.85 + 1e-6, True), (0.85 - 1e-6, False)])
def test_kit_mean_just_past_fifteen_percent_of_its_liberty_fails(factor, passed):
    assert bench.LibertyAgreement("typ_1p20V_25C", 567.01 * factor, 567.01).passed is passed


def test_kit_mean_or_liberty_figure_missing_fails():
    assert not bench.LibertyAgreement("typ_1p20V_25C", None, 567.01).passed
    assert not bench.LibertyAgreement("typ_1p20V_25C", 515.0, None).passed
    assert not bench.LibertyAgreement("typ_1p20V_25C", math.nan, 567.01).passed


@pytest.mark.parametrize("value, met", [(0.25 - 1e-6, True), (0.25 + 1e-6, False)])
def test_sleep_aim_of_a_quarter_just_past(value, met):
    assert bench.aim_met(value, bench.SLEEP_AIM) is met


# kit Liberty

LIBERTY = """\
library (sg13g2_stdcell_typ_1p20V_25C) {
  leakage_power_unit : "1pW";
  cell (sg13g2_dfrbp_1) {
    area : 48.9888;
    cell_leakage_power : 567.01;
    leakage_power () {
      value : 652.115;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 517.585;
      when : "!CLK&!D&RESET_B&!Q*Q_N";
    }
    leakage_power () {
      value : 630.512;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 637.229;
      when : "!CLK&D&RESET_B&!Q*Q_N";
    }
    leakage_power () {
      value : 638.576;
      when : "CLK&!D&RESET_B&Q*!Q_N";
    }
  }
}
"""


def liberty_file(tmp_path, text=LIBERTY):
    path = tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib"
    path.write_text(text)
    return path


def test_kit_leakage_of_each_stored_state(tmp_path):
    total, by_state = bench.read_kit_leakage(liberty_file(tmp_path))
    assert total == pytest.approx(567.01)
    # the groups with D unlike Q, and the one with CLK high, are not the stored states
    assert by_state == {0: pytest.approx(517.585), 1: pytest.approx(630.512)}


def test_kit_leakage_unit_is_applied(tmp_path):
    total, by_state = bench.read_kit_leakage(liberty_file(tmp_path, LIBERTY.replace('"1pW"', '"1nW"')))
    assert total == pytest.approx(567010)
    assert by_state[1] == pytest.approx(630512)
    assert bench.picowatts("10fW") == pytest.approx(0.01)
    assert bench.picowatts("1uW") == pytest.approx(1e6)


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "0 cell groups named sg13g2_dfrbp_1"),
    ("cell_leakage_power : 567.01;", "", "has no cell_leakage_power"),
    ("567.01", "5.67.01", "cell_leakage_power '5.67.01' is not a number"),
    ("567.01", "nan", "not a positive number"),
    ("567.01", "-567.01", "not a positive number"),
    ("630.512", "6E0.512", "leakage_power of Q = 1 '6E0.512' is not a number"),
    ('  leakage_power_unit : "1pW";\n', "", "has no leakage_power_unit"),
    ('"1pW"', '"1 picowatt"', "is not a unit of power"),
    ('when : "CLK&!D&RESET_B&Q*!Q_N"', 'when : "!CLK&D&Q"', "2 leakage_power groups hold for"),
    ('when : "!CLK&D&RESET_B&Q&!Q_N"', 'when : "CLK&D&RESET_B&Q&!Q_N"', "0 leakage_power groups hold for"),
    ('when : "!CLK&!D&RESET_B&!Q*Q_N"', 'when : "!CLK&!D&RESET_B&!Q*"', "expected a name"),
    ('when : "!CLK&!D&RESET_B&!Q*Q_N"', 'when : "!CLK&!D&RB&!Q&Q_N"', "no value for RB"),
    ("      value : 517.585;\n", "", "has no value"),
    ("  }\n}\n", "", "expected '}', found 'the end'"),
])
def test_garbled_kit_liberty_fails(tmp_path, old, new, message):
    assert old in LIBERTY
    with pytest.raises(BenchError, match=re.escape(message)):
        bench.read_kit_leakage(liberty_file(tmp_path, LIBERTY.replace(old, new)))


def test_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        bench.read_kit_leakage(tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib")


def test_kit_liberty_of_the_typical_corner():
    path = bench.kit_liberty(Corner("typ_1p20V_25C", "tt", 1.2, 25))
    assert path.name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    total, by_state = bench.read_kit_leakage(path)
    assert total == pytest.approx(567.01)
    assert by_state == {0: pytest.approx(517.585), 1: pytest.approx(630.512)}


# static power table

def power_statics(corner, powers, folder):
    """Statics whose only source is VDD, delivering the given pW by run and state."""
    found = []
    for run in bench.POWER_RUNS:
        for state in bench.STATES:
            static = bench.Static(corner, run, state, folder / f"{run.name}_{state}", "extracted")
            if powers.get((run.name, state)) is not None:
                static.delivered = {"vdd": powers[run.name, state]}
                static.levels = {port: corner.vdd * (1 - state if inverted else state)
                                 for port, inverted in run.outputs}
            else:
                static.error = "transient: ngspice did not finish in 600 s"
            found.append(static)
    return found


SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125)
SLOW_POWERS = {("asleep", 0): 704.0, ("asleep", 1): 549.5, ("active", 0): 1399.7, ("active", 1): 1321.1,
               ("kit", 0): 2357.8, ("kit", 1): 2895.6}
SLOW_LIBERTY = LIBERTY.replace("567.01", "2633.71").replace("517.585", "2393.31").replace("630.512", "2937.79")


def power_report(tmp_path, monkeypatch, capsys, powers=SLOW_POWERS, text=SLOW_LIBERTY, corner=SLOW):
    path = liberty_file(tmp_path, text)
    monkeypatch.setattr(bench, "kit_liberty", lambda corner: path)
    failed = bench.report_power(power_statics(corner, powers, tmp_path), [corner], "extracted")
    return failed, capsys.readouterr().out


def test_power_table_at_the_slow_corner(tmp_path, monkeypatch, capsys):
    failed, printed = power_report(tmp_path, monkeypatch, capsys)
    assert not failed
    assert "state     asleep    active       kit   Liberty\n" in printed
    assert "Q = 0      704.0    1399.7    2357.8    2393.3\n" in printed
    assert "Q = 1      549.5    1321.1    2895.6    2937.8\n" in printed
    assert "mean       626.8    1360.4    2626.7    2665.6\n" in printed
    assert "asleep mean over the kit mean 0.239, active mean over the kit mean 0.518" in printed
    assert "PASS slow_1p08V_125C kit against its Liberty: mean 2626.7 pW, cell_leakage_power 2633.7 pW" in printed
    assert "AIM met slow_1p08V_125C: asleep mean 626.8 pW is 0.239 of the kit mean" in printed
    assert printed.count("\nPASS extracted slow_1p08V_125C") == 6
    assert printed.count("\nINFO extracted slow_1p08V_125C") == 6


def test_unmet_sleep_aim_leaves_the_run_passing(tmp_path, monkeypatch, capsys):
    powers = {**SLOW_POWERS, ("asleep", 0): 1000.0}
    failed, printed = power_report(tmp_path, monkeypatch, capsys, powers)
    assert not failed
    assert "AIM not met slow_1p08V_125C" in printed


def test_sleep_aim_is_printed_at_the_slow_corner_only(tmp_path, monkeypatch, capsys):
    typical = Corner("typ_1p20V_25C", "tt", 1.2, 25)
    powers = {key: value / 5 for key, value in SLOW_POWERS.items()}
    failed, printed = power_report(tmp_path, monkeypatch, capsys, powers, LIBERTY, typical)
    assert not failed
    assert "AIM" not in printed


def test_kit_mean_away_from_its_liberty_fails(tmp_path, monkeypatch, capsys):
    powers = {**SLOW_POWERS, ("kit", 0): 1500.0}
    failed, printed = power_report(tmp_path, monkeypatch, capsys, powers)
    assert failed
    assert "FAIL slow_1p08V_125C kit against its Liberty: mean 2197.8 pW" in printed


def test_liberty_that_cannot_be_read_fails_the_power_run(tmp_path, monkeypatch, capsys):
    failed, printed = power_report(tmp_path, monkeypatch, capsys, text=SLOW_LIBERTY.replace("sg13g2_dfrbp_1", "x"))
    assert failed
    assert "FAIL slow_1p08V_125C kit Liberty:" in printed
    assert "Q = 0      704.0    1399.7    2357.8   missing\n" in printed


@pytest.mark.parametrize("missing", [("asleep", 1), ("kit", 0)])
def test_missing_static_power_fails(tmp_path, monkeypatch, capsys, missing):
    powers = {**SLOW_POWERS, missing: None}
    failed, printed = power_report(tmp_path, monkeypatch, capsys, powers)
    assert failed
    name, state = missing
    assert f"FAIL extracted slow_1p08V_125C {name} holding {state}: transient: ngspice did not finish" in printed
    assert "FAIL slow_1p08V_125C: a mean is missing" in printed


def test_settled_state_lost_fails_the_power_run(tmp_path, monkeypatch, capsys):
    path = liberty_file(tmp_path, SLOW_LIBERTY)
    monkeypatch.setattr(bench, "kit_liberty", lambda corner: path)
    found = power_statics(SLOW, SLOW_POWERS, tmp_path)
    found[1].levels = {"q": 0.0}
    assert bench.report_power(found, [SLOW], "extracted")
    assert "FAIL extracted slow_1p08V_125C asleep holding 1: Q 0.000 V (out of limit)" in capsys.readouterr().out


# power decks

def test_power_transient_reads_every_node_before_control(tmp_path):
    library = tmp_path / "cornerMOSlv.lib"
    library.write_text(".LIB mos_tt\n.ENDL mos_tt\n")
    corner = Corner("typ_1p20V_25C", "tt", 1.2, 25)
    ports, nodes = bench.subckt_of(EXTRACTED)
    text = bench.power_text(corner, library, netlist(EXTRACTED), bench.ASLEEP, 1, ports, nodes)
    lines = text.splitlines()
    assert lines[0].endswith("(extracted netlist)")
    assert lines[1:7] == [f".lib {library} mos_tt", ".include SSK_DFFR_X1.spice", ".param vdd=1.2", ".param state=1",
                          ".param asleep=1", ".temp 25"]

    finds = re.findall(r"^\.meas tran (\w+) find v\(([\w.]+)\) at=0\.001$", text, re.MULTILINE)
    assert [name for name, _ in finds] == list(bench.end_measures(nodes))
    probes = dict(finds)
    assert probes["end_q"] == "q" and probes["end_vdd"] == "vdd"
    assert probes["end_gck"] == "xdut.gck" and probes["end_vvss"] == "xdut.vvss"
    assert max(index for index, line in enumerate(lines) if line.startswith(".meas")) < lines.index(".control")

    kit = bench.power_text(corner, library, kit_netlist(), bench.KIT, 0, *bench.subckt_of(KIT_NETLIST, bench.KIT_CELL))
    assert ".param asleep" not in kit
    assert ".include sg13g2_dfrbp_1.spice" in kit
    assert ".meas tran end_net5 find v(xdut.net5) at=0.001" in kit


@pytest.mark.parametrize("body, count", [("v_vdd vdd 0 1\n.end\n", 0),
                                         ("v_vdd vdd 0 1\n.control\n.endc\n.control\n", 2)])
def test_power_deck_without_one_control_block_fails(tmp_path, body, count):
    deck = tmp_path / "power.sp"
    deck.write_text("SSK_DFFR_X1 static power\n" + body)
    library = tmp_path / "cornerMOSlv.lib"
    library.write_text(".lib mos_tt\n")
    run = bench.PowerRun("asleep", deck, bench.CELL, (("q", False),))
    ports, nodes = bench.subckt_of(EXTRACTED)
    with pytest.raises(BenchError, match=f"expected one .control line, found {count}"):
        bench.power_text(Corner("typ_1p20V_25C", "tt", 1.2, 25), library, netlist(EXTRACTED), run, 0, ports, nodes)


def test_operating_point_deck_sets_sources_and_nodes(tmp_path):
    library = tmp_path / "cornerMOSlv.lib"
    library.write_text(".lib mos_ss\n")
    corner = Corner("slow_1p08V_125C", "ss", 1.08, 125)
    ports, nodes = bench.subckt_of(KIT_NETLIST, bench.KIT_CELL)
    ends = {f"end_{node}": 0.5 for node in nodes}
    ends.update(KIT_ENDS)
    text = bench.op_text(corner, library, kit_netlist(), bench.KIT, 0, ports, nodes, ends)
    lines = text.splitlines()
    assert lines[0].startswith("sg13g2_dfrbp_1 static power: kit holding 0")
    assert [line for line in lines if line.startswith("v_")] == [
        "v_clk clk 0 0", "v_d d 0 0", "v_reset_b reset_b 0 1.08", "v_vdd vdd 0 1.08", "v_vss vss 0 0"]
    assert "xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1" in lines

    levels = dict(re.findall(r"v\(([\w.]+)\)=(\S+)", " ".join(line for line in lines if line.startswith(".nodeset"))))
    assert levels == {"q": "6.5e-07", "q_n": "1.08", **{f"xdut.{node}": "0.5" for node in ("clkneg", "db", "net1",
                                                                                            "net10", "net2", "net5")}}
    echoed = re.findall(r'^echo "static (\w+) \$&[iv]\((\w+)\)"$', text, re.MULTILINE)
    assert [name for name, _ in echoed] == list(bench.static_expected(bench.KIT, ports))
    assert ("i_vdd", "v_vdd") in echoed and ("v_q_n", "q_n") in echoed
    assert re.search(r"^set num_threads=1$", text, re.MULTILINE)


@pytest.mark.parametrize("deck, cell, ports", [(bench.POWER_DECK, bench.CELL, TYPICAL_PORTS),
                                               (bench.KIT_POWER_DECK, bench.KIT_CELL, bench.KIT_PORTS)])
def test_power_decks_drive_each_input_port_by_name(deck, cell, ports):
    text = deck.read_text()
    assert text.splitlines()[0].startswith(f"{cell} static power")
    assert re.search(rf"^xdut {' '.join(ports)} {cell}$", text, re.MULTILINE)
    outputs = {"q"} if cell == bench.CELL else {"q", "q_n"}
    driven = {words[0]: words[1] for words in (line.split() for line in subckt.logical_lines(text))
              if words[0].startswith("v_")}
    assert driven == {f"v_{port}": port for port in ports if port not in outputs}
    assert not re.search(r"^\.(lib|temp|include|param|meas)", text, re.IGNORECASE | re.MULTILINE)
    assert bench.probes_of(text) == []
    assert re.search(r"^set num_threads=1$", text, re.MULTILINE)
    stop = seconds(re.search(r"^tran \S+ (\S+)", text, re.MULTILINE).group(1))
    assert stop > bench.SETTLED


def test_power_decks_share_their_clock_reset_and_data():
    ours, kit = sources(bench.POWER_DECK.read_text()), sources(bench.KIT_POWER_DECK.read_text())
    assert kit["v_clk"] == ours["v_clk"] and kit["v_d"] == ours["v_d"]
    assert kit["v_reset_b"] == ours["v_rb"].replace("rb 0", "reset_b 0")
    assert re.findall(r"^tran .*$", bench.POWER_DECK.read_text(), re.MULTILINE) == \
        re.findall(r"^tran .*$", bench.KIT_POWER_DECK.read_text(), re.MULTILINE)
