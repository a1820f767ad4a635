"""D setup and hold of the extracted SSK_DFFR_X1 after an earlier capture, against its Liberty."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise, liberty, schematic_bench
from .schematic_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
DECK = schematic_bench.Deck("data", ROOT / "benches" / "ssk_dffr_x1_data.sp", ("q_end", "q_stored"), ())
CELL = "SSK_DFFR_X1"
SLEW = 0.3294
# the specification's agreement of a re-simulated Liberty figure
SHARE = 0.05
LEAST_NS = 0.002
# Q must end within this share of the supply of the level that D had across the edge
WITHIN = 0.1
# a hold moves D away 3 ns before the edge, from the other stored level; a setup move stays past the run
HOLD_AWAY_NS = -3.0
SETUP_BACK_NS = 10.0
KINDS = ("setup", "hold")


@dataclass(frozen=True)
class Case:
    corner: object
    kind: str
    sense: str
    liberty_ns: float
    offset_ns: float
    ramp: float
    captures: bool

    @property
    def stored(self):
        """The level Q holds from the first edge: the one that a setup's D leaves or a hold's D comes back to."""
        rising = self.sense == "rise"
        return int(rising == (self.kind == "hold"))

    @property
    def moves(self):
        """The times in ns of D leaving the stored level and coming back, from the measured edge."""
        if self.kind == "setup":
            return -self.offset_ns, SETUP_BACK_NS
        return HOLD_AWAY_NS, self.offset_ns

    @property
    def label(self):
        side = "plus" if self.captures else "less"
        return (f"{self.corner.name} {self.kind} {self.sense}, Liberty {self.liberty_ns * 1e3:+.1f} ps {side} its "
                f"limit ({self.offset_ns * 1e3:+.1f} ps)")


def tolerance(value_ns):
    return max(SHARE * abs(value_ns), LEAST_NS)


def library_of(text):
    try:
        return liberty.parse(text)
    except liberty.LibertyError as error:
        raise BenchError(f"Liberty: {error}") from None


def liberty_entry(library, kind, sense, slew=SLEW):
    """The D setup_rising or hold_rising entry of one sense where D and CLK both have the given slew, in ns."""
    timing_type = f"{kind}_rising"
    try:
        timings = [group for group in library.one("cell", CELL).one("pin", "D").all("timing")
                   if group.attribute("timing_type") == timing_type]
        if len(timings) != 1:
            raise BenchError(f"{CELL} pin D has {len(timings)} {timing_type} groups")
        index_1, index_2, rows = liberty.lookup_table(timings[0].one(f"{sense}_constraint"))
    except liberty.LibertyError as error:
        raise BenchError(f"Liberty: {error}") from None
    if index_2 is None or slew not in index_1 or slew not in index_2:
        raise BenchError(f"{CELL} D {kind} {sense} has no entry at a slew of {slew:g} ns")
    return rows[index_1.index(slew)][index_2.index(slew)]


def ramp_ns(library, slew=SLEW):
    """The full length of a straight ramp with the Liberty's slew, from its rising slew thresholds."""
    try:
        lower = float(library.attribute("slew_lower_threshold_pct_rise"))
        upper = float(library.attribute("slew_upper_threshold_pct_rise"))
    except (liberty.LibertyError, ValueError) as error:
        raise BenchError(f"Liberty slew thresholds: {error}") from None
    if not 0 <= lower < upper <= 100:
        raise BenchError(f"Liberty slew thresholds {lower:g} and {upper:g} % are not in order")
    return slew * 100 / (upper - lower)


def cases(corner, text, kind):
    """Each sense at the Liberty figure less and plus its limit: the first must miss the capture, the second make it."""
    if kind not in KINDS:
        raise BenchError(f"no D constraint {kind!r}")
    library = library_of(text)
    ramp = ramp_ns(library)
    found = []
    for sense in ("rise", "fall"):
        value = liberty_entry(library, kind, sense)
        limit = tolerance(value)
        found += [Case(corner, kind, sense, value, value - limit, ramp, False),
                  Case(corner, kind, sense, value, value + limit, ramp, True)]
    return found


def captured(measures, case, vdd):
    """Whether Q ends at the level D had across the measured edge; the first capture must hold."""
    if abs(measures["q_stored"] - case.stored * vdd) > WITHIN * vdd:
        raise BenchError(f"the first edge left Q at {measures['q_stored']:.3f} V, not at {case.stored}")
    return abs(measures["q_end"] - (1 - case.stored) * vdd) <= WITHIN * vdd


def run(case, netlist, folder):
    """One case in its own folder; an ngspice error or a lost first capture raises."""
    _, library = schematic_bench.model_library()
    away, back = case.moves
    params = (("stored", case.stored), ("away", away * 1e-9), ("back", back * 1e-9), ("ramp", case.ramp * 1e-9))
    text = schematic_bench.deck_text(case.corner, library, netlist.kind, DECK.path, netlist.file, params)
    schematic_bench.prepare(case.corner, netlist, folder, DECK, text)
    outcome = schematic_bench.simulate(case.corner, folder, netlist.kind, deck=DECK)
    if outcome.error:
        raise BenchError(f"{case.label}: {outcome.error}, see {folder}")
    return captured(outcome.measures, case, case.corner.vdd)


def run_all(found, netlist, work, workers=None):
    """Whether each case captured D's level across the edge, in order, with one ngspice process and folder each."""
    workers = workers or characterise.worker_count()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, case, netlist, Path(work) / f"case{index}") for index, case in enumerate(found)]
        return [future.result() for future in futures]
