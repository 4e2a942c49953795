import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tersize.kit import avt
from tersize.spice import run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build/dac8/bench/unit.spice"
CASES = ROOT / "tests/cases/unit_figures"
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def standin_deck(deck_text):
    """The unit deck with the kit cells cut out and the second unit renamed."""
    lines = []
    inside = False
    units = 0
    for line in deck_text.splitlines():
        lower = line.strip().lower()
        if lower.startswith(".subckt dac8_"):
            inside = True
        if inside:
            if lower.startswith(".ends"):
                inside = False
            continue
        if lower.startswith((".include", ".lib")):
            continue
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == "dac8_unit":
            units += 1
            if units == 2:
                line = " ".join(words[:-1] + ["dac8_unit_b"])
        lines.append(line)
    if units != 2:
        raise ValueError(f"expected two dac8_unit instances in the deck, found {units}")
    title, body = lines[0], lines[1:]
    return "\n".join([title, ".param vdd=1.2", f".include {CASES / 'standin.spice'}"] + body) + "\n"


def run_ngspice(deck, folder):
    return read_figures(run_deck(deck, folder, timeout=120))


@pytest.fixture(scope="module")
def standin_figures(tmp_path_factory):
    if not DECK.exists():
        pytest.fail(f"{DECK} is missing: run tersize build designs/dac8 first")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return run_ngspice(standin_deck(DECK.read_text()), tmp_path_factory.mktemp("standin"))


# Hand values for the stand-in at vdd = 1.2 V
I0 = 1e-6
R_OUT = 33e6
I_B = 1.02e-6
I1 = I0 + (1.2 - 0.275) / R_OUT
I1_LOW = I0 + (1.2 - 0.325) / R_OUT


def test_standin_current(standin_figures):
    assert standin_figures["iout_ua"] == pytest.approx(1e6 * I1, rel=1e-4)


def test_standin_droop(standin_figures):
    # 100 x 50 mV / 33 MOhm / 1.028 uA = 0.1474 %
    droop = 100 * (I1 - I1_LOW) / I1
    assert droop == pytest.approx(0.1474, abs=1e-4)
    assert standin_figures["droop_pct"] == pytest.approx(droop, rel=1e-3)


def test_standin_mismatch_sign(standin_figures):
    # unit a carries more than unit b, so the figure is positive: 100 x 8.0 nA / 1.024 uA = 0.784 %
    mismatch = 100 * (I1 - I_B) / ((I1 + I_B) / 2)
    assert mismatch == pytest.approx(0.7842, abs=1e-3)
    assert standin_figures["mismatch_pct"] == pytest.approx(mismatch, rel=1e-3)


def test_standin_deck_needs_two_units():
    with pytest.raises(ValueError):
        standin_deck("* title\nx1 a b c d e f g dac8_unit\n.end\n")


def test_figures_ignore_garbled_lines():
    figures = read_figures("iout_ua = 1.0\niout_ua = nan\nmismatch_pct = \n")
    assert figures == {"iout_ua": 1.0}


# Real cells at tt_27C_1v20 on the schematic, against hand calculations from the
# small-signal parameters that tests/cases/unit_figures/hand.spice prints
SIM_LINE = re.compile(r"^(\w+) (\S+): (.*)$")
SIGMA = re.compile(r"(\w+)=\S+\(sigma ([-+0-9.eE]+)\)")


def signoff_sim(config, bench, folder):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "sim", str(config), bench, "--schematic", "--corner", "tt_27C_1v20", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"signoff sim failed:\n{result.stdout}\n{result.stderr}")
    return result.stdout


def corner_figures(stdout, bench):
    """Figures of the nominal run: 'BENCH CORNER: name=value, ...'."""
    for line in stdout.splitlines():
        match = SIM_LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == "tt_27C_1v20":
            pairs = (item.split("=") for item in match.group(3).split(", "))
            return {name: float(value) for name, value in pairs}
    raise ValueError(f"no nominal line of bench {bench} in:\n{stdout}")


def sample_sigmas(stdout, bench):
    for line in stdout.splitlines():
        if line.startswith(f"{bench} tt_27C_1v20 mismatch:"):
            return {name: float(value) for name, value in SIGMA.findall(line)}
    raise ValueError(f"no mismatch line of bench {bench} in:\n{stdout}")


@pytest.fixture(scope="module")
def cell_runs(tmp_path_factory):
    if not DECK.exists():
        pytest.fail(f"{DECK} is missing: run tersize build designs/dac8 first")
    folder = tmp_path_factory.mktemp("cells")
    hand = corner_figures(signoff_sim(CASES / "hand.toml", "hand", folder / "hand"), "hand")
    unit_out = signoff_sim(ROOT / "signoff/dac8.toml", "unit", folder / "unit")
    return hand, corner_figures(unit_out, "unit"), sample_sigmas(unit_out, "unit")


def stack_resistance(hand):
    # source, then the cascode and the switch as common-gate stages with body effect
    r_s = 1 / hand["gds_s"]
    r_c = 1 / hand["gds_c"]
    r_p = 1 / hand["gds_p"]
    below_switch = r_c + r_s + (hand["gm_c"] + hand["gmb_c"]) * r_c * r_s
    return r_p + below_switch + (hand["gm_p"] + hand["gmb_p"]) * r_p * below_switch


def test_cell_current_is_hand_bias(cell_runs):
    hand, unit, _ = cell_runs
    assert unit["iout_ua"] == pytest.approx(hand["id_ua"], rel=2e-3)


def test_cell_droop_against_output_resistance(cell_runs):
    hand, unit, _ = cell_runs
    droop = 100 * 0.05 / (stack_resistance(hand) * hand["id_ua"] * 1e-6)
    assert unit["droop_pct"] > 0
    assert 0.67 < unit["droop_pct"] / droop < 1.5


def test_cell_mismatch_against_pelgrom(cell_runs):
    hand, _, sigmas = cell_runs
    sizing = json.loads((ROOT / "designs/dac8/sizing.json").read_text())
    source = sizing["unit"]["source"]
    sigma_vt = avt(source["model"]) / math.sqrt(source["w"] * source["l"])

    # two units differ by sqrt(2) times the spread of one
    unit_spread = 100 * hand["gm_s"] / (hand["id_ua"] * 1e-6) * sigma_vt
    assert 0.7 < sigmas["mismatch_pct"] / (math.sqrt(2) * unit_spread) < 1.4


def test_stack_resistance_by_hand():
    # 1 MOhm source under two stages of gm r = 10 and 20 with no body effect
    hand = {"gds_s": 1e-6, "gds_c": 1e-6, "gm_c": 10e-6, "gmb_c": 0, "gds_p": 1e-6, "gm_p": 20e-6, "gmb_p": 0}
    below = 1e6 + 1e6 + 10 * 1e6
    assert stack_resistance(hand) == pytest.approx(1e6 + below + 20 * below)


def test_sim_lines_garbled_or_missing():
    with pytest.raises(ValueError):
        corner_figures("unit ss_m40C_1v08: iout_ua=1\n", "unit")
    with pytest.raises(ValueError):
        corner_figures("unit tt_27C_1v20: iout_ua\n", "unit")
    with pytest.raises(ValueError):
        sample_sigmas("unit tt_27C_1v20: iout_ua=1\n", "unit")
