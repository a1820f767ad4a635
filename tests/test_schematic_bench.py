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


def output(lines=TYPICAL):
    return "\n".join(["", "Circuit: ssk_dffr_x1 schematic", "No. of Data Rows : 50680",
                      "  Measurements for Transient Analysis", "", *lines, "", "ngspice-45 done", ""])


def with_value(name, value, lines=TYPICAL):
    edited = [f"{name:<20}=  {value:e}" if line.split()[0] == name else line for line in lines]
    assert edited != list(lines)
    return edited


def verdicts(lines=TYPICAL):
    return {verdict.name: verdict.passed for verdict in bench.judge(bench.measures_of(output(lines)), VDD)}


def failing(lines):
    return sorted(name for name, passed in verdicts(lines).items() if not passed)


# judging

def test_typical_output_passes_every_line():
    found = verdicts()
    assert len(found) == 6
    assert all(found.values())


@pytest.mark.parametrize("name, inside, outside, line", [
    ("q_after_rise", 0.9 * VDD + 1e-4, 0.9 * VDD - 1e-4, "capture"),
    ("q_in_reset", 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4, "reset"),
    ("one_q_sleep_min", 0.9 * VDD + 1e-4, 0.9 * VDD - 1e-4, "sleep holding 1"),
    ("zero_q_wake_max", 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4, "wake from 0 with CLK high"),
    ("one_gck_wake_max", 0.1 * VDD - 1e-4, 0.1 * VDD + 1e-4, "wake from 1 with CLK high"),
    ("zero_clk_at_wake", 0.9 * VDD + 1e-4, 0.9 * VDD - 1e-4, "wake from 0 with CLK high"),
])
def test_level_just_past_the_limit_fails(name, inside, outside, line):
    assert failing(with_value(name, inside)) == []
    assert failing(with_value(name, outside)) == [line]


def test_sleep_shorter_than_200_ns_fails():
    assert failing(with_value("zero_s_fall", 47.05e-9 + 199.99e-9)) == ["sleep holding 0"]


def test_sleep_entered_in_the_wrong_order_fails():
    assert failing(with_value("one_s_rise", 266.0e-9)) == ["sleep holding 1"]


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


# netlist checks

EXTRACTED = """\
* SSK_DFFR_X1, extracted
.subckt SSK_DFFR_X1 CLK D RB S SB Q VDD VSS
X0 gck gckb VDD VDD sg13_lv_pmos ad=57f pd=0.68u w=0.3u l=0.13u
X1 Q sx
+ VSS VSS sg13_lv_nmos w=0.37u l=0.13u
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
    for decks in [(bench.TESTBENCH,), (bench.TESTBENCH, bench.SECOND)]:
        bench.check_netlist(bench.schematic_netlist(), ports, decks)
        bench.check_netlist(netlist(EXTRACTED), ports, decks)


def test_missing_probe_node_is_named():
    ports, _ = bench.subckt_of(EXTRACTED)
    renamed = EXTRACTED.replace("gck ", "n12 ")
    message = r"ssk_dffr_x1_schematic.sp probes v\(xdut.gck\), but SSK_DFFR_X1 has no node gck"
    with pytest.raises(BenchError, match=message):
        bench.check_netlist(netlist(renamed), ports)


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
