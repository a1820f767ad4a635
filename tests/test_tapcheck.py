import pytest

from ssvbb import tapcheck
from ssvbb.tapcheck import Inst, Row, TapCheckError

DBU = 1000
# tie Activ of TAP and device Activ of an inverter, as drawn
SPANS = {"TAP": (0.26, 0.70), "INV": (0.285, 2.115), "FILL1": None}
ROW = Row("ROW_0", 0, 0, 30000, 7560)
WIDE = [Row("ROW_0", 0, 0, 120000, 7560)]


def inst(name, master, left, width, orient="R0", status="PLACED"):
    return Inst(name, master, "CORE_SPACER" if master.startswith("FILL") else "CORE", status, orient, left, 0,
                left + width, 7560)


def tapped(*middle, right_end=30000):
    """A row with TAPs at both ends and the given instances between them."""
    return [inst("left", "TAP", 0, 960), *middle, inst("right", "TAP", right_end - 960, 960)]


def run(insts, rows=(ROW,), distance=20.0, pitch=38.0):
    return tapcheck.check(DBU, list(rows), insts, SPANS, distance, pitch)


def test_inverter_near_a_tap_passes():
    result = run(tapped(inst("a", "INV", 960, 2400)))
    assert result.failures == []
    assert result.cells == 1 and result.taps == 2


def test_farthest_activ_matches_a_hand_calculation():
    # TAPs 37.44 um apart: their ties stand 37.44 - 0.44 = 37.00 um apart, so the midpoint is 18.50 um from each
    insts = [inst("left", "TAP", 0, 960), inst("middle", "TAP", 37440, 960), inst("right", "TAP", 59040, 960),
             inst("a", "INV", 18000, 2400)]
    result = run(insts, rows=[Row("ROW_0", 0, 0, 60000, 7560)])
    assert result.failures == []
    assert result.worst_distance == pytest.approx(18.50)
    assert result.widest_pitch == pytest.approx(37.44)


def cell_failures(result):
    return [failure for failure in result.failures if failure.startswith("a ")]


def test_activ_just_past_the_latch_up_distance_fails():
    # right Activ edge at left + 2.115 um; the tie ends at 0.70 um. The wide row fails on its own points too.
    at_limit = inst("a", "INV", 20000 + 700 - 2115, 2400)
    assert cell_failures(run(tapped(at_limit, right_end=120000), rows=WIDE, pitch=200.0)) == []
    past = inst("a", "INV", 20005 + 700 - 2115, 2400)
    failures = cell_failures(run(tapped(past, right_end=120000), rows=WIDE, pitch=200.0))
    assert any("20.005 um from the nearest TAP tie" in failure for failure in failures), failures


def test_row_point_just_past_the_latch_up_distance_fails():
    # ties of TAPs 40.44 um apart end 40.00 um apart, so the midpoint lies exactly 20 um from both
    row = [Row("ROW_0", 0, 0, 41400, 7560)]
    insts = [inst("left", "TAP", 0, 960), inst("right", "TAP", 40440, 960)]
    assert run(insts, rows=row, pitch=100.0).failures == []
    row = [Row("ROW_0", 0, 0, 41410, 7560)]
    insts = [inst("left", "TAP", 0, 960), inst("right", "TAP", 40450, 960)]
    result = run(insts, rows=row, pitch=100.0)
    assert result.worst_row_distance == pytest.approx(20.005)
    assert any("has points 20.005 um" in failure for failure in result.failures)


def test_mirrored_cell_is_measured_from_its_mirrored_activ():
    # mirrored, the Activ runs from 0.285 to 2.115 um measured from the right side
    left = 20000 + 700 - (2400 - 285)
    assert cell_failures(run(tapped(inst("a", "INV", left, 2400, "MY"), right_end=120000), rows=WIDE, pitch=200.0)) == []
    assert cell_failures(run(tapped(inst("a", "INV", left + 5, 2400, "MY"), right_end=120000), rows=WIDE, pitch=200.0))


def test_nearest_tap_is_taken_on_either_side():
    near_right = [inst("left", "TAP", 0, 960), inst("right", "TAP", 29040, 960), inst("a", "INV", 20000, 2400)]
    near_left = [inst("left", "TAP", 0, 960), inst("right", "TAP", 29040, 960), inst("a", "INV", 7000, 2400)]
    assert run(near_right).worst_distance == pytest.approx(29.30 - 20.285)
    assert run(near_left).worst_distance == pytest.approx(9.115 - 0.70)
    assert run(list(reversed(near_right))).worst_distance == run(near_right).worst_distance


def test_worst_of_two_cells_in_both_orders():
    near, far = inst("near", "INV", 960, 2400), inst("far", "INV", 25000, 2400)
    rows = [Row("ROW_0", 0, 0, 120000, 7560)]
    one = run(tapped(near, far, right_end=120000), rows=rows, pitch=200.0)
    two = run(tapped(far, near, right_end=120000), rows=rows, pitch=200.0)
    assert one.worst_distance == two.worst_distance == pytest.approx(25 + 2.115 - 0.70)
    assert one.failures == two.failures


def test_pitch_just_past_the_limit_fails():
    row = [Row("ROW_0", 0, 0, 60000, 7560)]
    insts = [inst("left", "TAP", 0, 960), inst("middle", "TAP", 38000, 960), inst("right", "TAP", 59040, 960)]
    assert run(insts, rows=row, distance=30.0).failures == []
    insts[1] = inst("middle", "TAP", 38005, 960)
    assert any("more than 38 um apart" in failure for failure in run(insts, rows=row, distance=30.0).failures)


@pytest.mark.parametrize("end", ["left", "right"])
def test_row_without_an_end_tap_fails(end):
    insts = tapped(inst("a", "INV", 5000, 2400))
    insts = [item for item in insts if item.name != end] + [inst("fill", "FILL1", 0 if end == "left" else 29520, 480)]
    assert any(f"no TAP at its {end} end" in failure for failure in run(insts).failures)


def test_fill_is_not_judged():
    result = run(tapped(inst("fill", "FILL1", 15000, 480)))
    assert result.cells == 0 and result.failures == []


def test_unplaced_and_rowless_cells_fail():
    assert any("not placed" in failure for failure in run(tapped(inst("a", "INV", 5000, 2400, status="UNPLACED"))).failures)
    stray = Inst("a", "INV", "CORE", "PLACED", "R0", 5000, 100, 7400, 7660)
    assert any("stands in no row" in failure for failure in run(tapped(stray)).failures)


def test_unknown_master_fails():
    with pytest.raises(TapCheckError, match="no Activ span"):
        run(tapped(inst("a", "NAND", 5000, 2400)))


# dump parser

GOOD = """OpenROAD banner
tapcheck dbu 1000
tapcheck row ROW_0 0 0 30000 7560
tapcheck inst left TAP CORE_WELLTAP LOCKED R0 0 0 960 7560
tapcheck end 1 1
"""


def test_dump_parses():
    dbu, rows, insts = tapcheck.parse(GOOD)
    assert dbu == 1000 and rows == [ROW] and insts[0].master == "TAP" and insts[0].orient == "R0"


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("tapcheck end 1 1\n", ""), "no end line"),
    (GOOD.replace("end 1 1", "end 1 2"), "announced"),
    (GOOD.replace("0 0 960 7560", "0 0 960"), "unparsed"),
    (GOOD.replace("30000", "3e4"), "unparsed"),
    (GOOD.replace("tapcheck dbu 1000\n", ""), "database units"),
    (GOOD + "tapcheck row ROW_1 0 0 1 1\n", "after the end"),
    ("tapcheck error cannot open\n", "could not read"),
    ("", "no end line"),
])
def test_garbled_dump_fails(text, message):
    with pytest.raises(TapCheckError, match=message):
        tapcheck.parse(text)


def test_missing_database_fails(tmp_path):
    with pytest.raises(TapCheckError, match="no database"):
        tapcheck.dump(tmp_path / "missing.odb")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(TapCheckError, match="no layout of TAP"):
        tapcheck.activ_spans(tmp_path, {"TAP"})
