import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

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
    path = folder / "deck.spice"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    return read_figures(result.stdout)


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
