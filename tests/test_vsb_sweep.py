import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "vsb_sweep.sp"
STEPS = 10
SWEEP_COUNTS = {"nmos_step_ratio": STEPS, "pmos_step_ratio": STEPS, "nmos_ioff_0mv": 1, "nmos_ioff_500mv": 1,
                "pmos_ioff_0mv": 1, "pmos_ioff_500mv": 1}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def step_limit(device):
    rows = tomllib.loads((ROOT / "signoff" / "ssvbb.toml").read_text())["spec"]
    return next(row["min"] for row in rows if row["figure"] == f"vsb_sweep.{device}_step_ratio")


def figures(log, counts):
    """{name: [values]} of the lines 'name = number'.

    Raises unless ngspice ran clean and each name came as often as counts says.
    """
    if error := re.search(r"(?im)^\s*(error|fatal)\b.*", log):
        raise ValueError(f"ngspice: {error[0].strip()}")
    found = {}
    for name, number in FIGURE.findall(log):
        value = float(number)
        if not math.isfinite(value):
            raise ValueError(f"{name} = {number} is not a finite number")
        found.setdefault(name, []).append(value)
    for name, count in counts.items():
        if len(found.get(name, [])) != count:
            raise ValueError(f"{name} printed {len(found.get(name, []))} times, not {count}")
    return found


def simulate(deck, folder):
    """Run a deck at tt, 1.2 V and 25 C, as signoff would at the typical corner, and return ngspice's output."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "\nset num_threads=1\nset rndseed=1\n")
    title, _, body = deck.partition("\n")
    header = [title, ".lib cornerMOSlv.lib mos_tt", ".temp 25", f".include {ROOT / 'netlists' / 'TAP.spice'}"]
    (folder / "deck.sp").write_text("\n".join(header) + "\n" + body)
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise ValueError(f"ngspice exit code {done.returncode}: {log[-1000:]}")
    return log


@pytest.fixture(scope="module")
def sweep_log(tmp_path_factory):
    return simulate(DECK.read_text(), tmp_path_factory.mktemp("sweep"))


# correct run

def test_every_step_falls(sweep_log):
    found = figures(sweep_log, SWEEP_COUNTS)
    for device in ("nmos", "pmos"):
        assert all(ratio > step_limit(device) for ratio in found[f"{device}_step_ratio"])
        assert found[f"{device}_ioff_0mv"][0] > found[f"{device}_ioff_500mv"][0] > 0


def current_limit(figure):
    rows = tomllib.loads((ROOT / "signoff" / "ssvbb.toml").read_text())["spec"]
    return next(row["min"] for row in rows if row["figure"] == f"vsb_sweep.{figure}")


def test_reversed_sense_fails_the_current_rows(tmp_path):
    # a ratio is blind to the sign, so only the current rows can catch a drain current read the wrong way round
    deck = DECK.read_text().replace("let nmos_drain = -i(vdn)", "let nmos_drain = i(vdn)")
    found = figures(simulate(deck, tmp_path), SWEEP_COUNTS)

    assert all(ratio > step_limit("nmos") for ratio in found["nmos_step_ratio"])
    assert found["nmos_ioff_0mv"][0] < current_limit("nmos_ioff_0mv")
    assert found["nmos_ioff_500mv"][0] < current_limit("nmos_ioff_500mv")
    assert found["pmos_ioff_0mv"][0] > current_limit("pmos_ioff_0mv")


def test_step_limit_is_just_above_one():
    for device in ("nmos", "pmos"):
        assert 1 < step_limit(device) < 1.01


# planted rise at one step

@pytest.mark.parametrize("device, source", [("nmos", "ebn bn 0 0 vsb 1"), ("pmos", "ebp bp vdd vsb 0 1")])
def test_one_rising_step_is_caught(tmp_path, device, source):
    # at 0.35 V the body goes back to 0.298 V, just short of the previous point, so exactly one step rises a little
    name, plus, minus = source.split()[:3]
    sign = "-" if device == "nmos" else ""
    wrong = f"b{name[1:]} {plus} {minus} v={sign}pwl(v(vsb), 0,0, 0.3,0.3, 0.35,0.298, 0.4,0.4, 0.5,0.5)"
    deck = DECK.read_text()
    assert deck.count(source) == 1
    found = figures(simulate(deck.replace(source, wrong), tmp_path), SWEEP_COUNTS)

    ratios = found[f"{device}_step_ratio"]
    below = [index for index, ratio in enumerate(ratios) if ratio <= step_limit(device)]
    assert below == [6]
    assert 0.95 < ratios[6] < 1
    other = "pmos" if device == "nmos" else "nmos"
    assert all(ratio > step_limit(other) for ratio in found[f"{other}_step_ratio"])


# broken output, read by the test's own parser

def test_missing_figure_line_raises(sweep_log):
    lines = sweep_log.split("\n")
    lines.remove(next(line for line in lines if line.startswith("pmos_step_ratio")))
    with pytest.raises(ValueError, match="pmos_step_ratio printed 9 times"):
        figures("\n".join(lines), SWEEP_COUNTS)


def test_garbled_figure_raises(sweep_log):
    garbled = re.sub(r"(?m)^(nmos_step_ratio = )\S+", r"\g<1>1.2e+0x", sweep_log, count=1)
    with pytest.raises(ValueError):
        figures(garbled, SWEEP_COUNTS)


def test_failed_ngspice_raises(tmp_path):
    deck = DECK.read_text().replace(" TAP\n", " NO_SUCH_CELL\n")
    with pytest.raises(ValueError, match="ngspice"):
        figures(simulate(deck, tmp_path), SWEEP_COUNTS)


def test_error_in_output_raises(sweep_log):
    with pytest.raises(ValueError, match="ngspice"):
        figures(sweep_log + "\nError: measure nmos_step_ratio failed\n", SWEEP_COUNTS)


# second route: source current at zero bias

def test_drain_figure_agrees_with_source_current(sweep_log, tmp_path):
    deck = """Source current of off devices with no body bias
vdd vdd 0 1.2
vns ns 0 0
xmn vdd 0 ns 0 sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
vps vdd ps 0
xmp 0 vdd ps vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
.control
op
let nmos_source = i(vns) * 1e12
let pmos_source = i(vps) * 1e12
print nmos_source pmos_source
.endc
.end
"""
    source = figures(simulate(deck, tmp_path), {"nmos_source": 1, "pmos_source": 1})
    drain = figures(sweep_log, SWEEP_COUNTS)

    # gate and junction leakage keep the source a few percent under the drain
    for device in ("nmos", "pmos"):
        assert source[f"{device}_source"][0] == pytest.approx(drain[f"{device}_ioff_0mv"][0], rel=0.1)
