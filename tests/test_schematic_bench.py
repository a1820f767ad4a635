import random
import re

import pytest

from ssvbb import schematic_bench as bench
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
